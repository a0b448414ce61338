/* bx336 standard cells on a 3.36 um row, IHP SG13G2, corner slow_1p08V_125C
   (mos_ss models, 1.08 V, 125 C). Written by char/liberty.py from ngspice runs of
   char/characterise.py on each cell's extracted netlist; do not edit.
   Definitions:
   - input edges are straight ramps from rail to rail lasting slew / 0.6;
   - delay from input at 50 % to output at 50 % of vdd; transition is the 20-80 % time;
   - internal_power (pJ): energy drawn from VDD over the output edge's window, less the
     leakage over that window and, where the output rises, less C_load * vdd^2;
   - capacitance: charge that the input source delivers over a whole edge, over vdd
     (rise: input rising; fall: input falling); capacitance is their mean;
   - leakage_power: VDD current times vdd at the DC point of each input state;
     cell_leakage_power is their mean.
   Where side inputs can be set several ways, each table is that of the slowest side state
   at the middle grid point (slew 0.16 ns, load 0.012 pF). */
library (bx336_slow_1p08V_125C) {
  comment : "bx336 standard cells, corner slow_1p08V_125C";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.1;
  default_max_transition : 1.1;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (bx336_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : bx336_slow_1p08V_125C;
  lu_table_template (bx336_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
    index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
  }
  power_lut_template (bx336_energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
    index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
  }
  cell (bx_inv_x1) {
    area : 4.8384;
    cell_leakage_power : 297.126;
    leakage_power () {
      value : 131.811;
      when : "!A";
    }
    leakage_power () {
      value : 462.442;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00291312;
      rise_capacitance : 0.00290933;
      fall_capacitance : 0.0029169;
      max_transition : 1.1;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0272939, 0.040959, 0.0766631, 0.177879, 0.463254", \
            "0.0444749, 0.0590025, 0.0947172, 0.196268, 0.481847", \
            "0.0707711, 0.096963, 0.140212, 0.241804, 0.527592", \
            "0.106639, 0.153885, 0.232701, 0.360965, 0.64667", \
            "0.151394, 0.230603, 0.369974, 0.602918, 0.959399" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0198446, 0.0380649, 0.0883012, 0.232687, 0.641198", \
            "0.0260185, 0.0406363, 0.088147, 0.232716, 0.641181", \
            "0.048826, 0.0635179, 0.0977461, 0.232725, 0.641201", \
            "0.0906486, 0.117485, 0.161084, 0.259855, 0.641205", \
            "0.167251, 0.216515, 0.297405, 0.426303, 0.708479" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0249924, 0.036538, 0.0661886, 0.150642, 0.388913", \
            "0.041965, 0.0550048, 0.084866, 0.169608, 0.407997", \
            "0.0687666, 0.092652, 0.131706, 0.216425, 0.454947", \
            "0.107952, 0.151165, 0.222855, 0.338819, 0.57718", \
            "0.162797, 0.236828, 0.365134, 0.577256, 0.898963" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0157424, 0.0300047, 0.0691745, 0.182261, 0.502191", \
            "0.0224334, 0.0330307, 0.0692024, 0.182288, 0.502216", \
            "0.0437874, 0.0555916, 0.080522, 0.182298, 0.502197", \
            "0.0842812, 0.106899, 0.142755, 0.214666, 0.502273", \
            "0.160599, 0.204104, 0.272831, 0.378929, 0.583535" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00309516, 0.00323134, 0.00332111, 0.0033696, 0.00338926", \
            "0.00303178, 0.0031022, 0.00321644, 0.00330899, 0.00335684", \
            "0.00307374, 0.00309257, 0.00314025, 0.00324836, 0.00333519", \
            "0.00333389, 0.00326381, 0.00321086, 0.00321345, 0.00328754", \
            "0.00429128, 0.0040604, 0.00378109, 0.0035166, 0.00337144" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000243075, -0.000132883, -6.39351e-05, -2.79931e-05, -1.36559e-05", \
            "-0.000369423, -0.000282864, -0.000168377, -8.56749e-05, -4.65717e-05", \
            "-0.000371691, -0.000342488, -0.000268137, -0.000158395, -8.32488e-05", \
            "-9.97375e-05, -0.00016909, -0.000218772, -0.000197353, -0.000124323", \
            "0.000898005, 0.000674821, 0.000391138, 0.000118934, -2.26651e-05" \
          );
        }
      }
    }
  }
  cell (bx_tie_x1) {
    area : 6.4512;
    cell_leakage_power : 4.42222;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (HI) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
    pin (LO) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
    }
  }
  cell (bx_tap) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}

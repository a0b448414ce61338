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
      capacitance : 0.00291072;
      rise_capacitance : 0.00290694;
      fall_capacitance : 0.0029145;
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
            "0.0270443, 0.0407259, 0.0764224, 0.177639, 0.463012", \
            "0.0441324, 0.0587547, 0.0944821, 0.196026, 0.481607", \
            "0.0701639, 0.0965834, 0.139977, 0.241564, 0.527353", \
            "0.105652, 0.153188, 0.232287, 0.360728, 0.646432", \
            "0.149765, 0.229451, 0.369248, 0.602508, 0.959163" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0195847, 0.0376714, 0.087981, 0.232374, 0.640878", \
            "0.0258758, 0.0403816, 0.0878553, 0.232391, 0.640862", \
            "0.0483928, 0.0632799, 0.0974631, 0.232406, 0.640879", \
            "0.0901028, 0.117136, 0.160887, 0.259615, 0.640885", \
            "0.166215, 0.215827, 0.297009, 0.426077, 0.708223" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0247663, 0.0363352, 0.0659869, 0.150442, 0.388712", \
            "0.0416692, 0.0548025, 0.0846683, 0.169407, 0.407796", \
            "0.068228, 0.0923218, 0.131492, 0.216227, 0.454746", \
            "0.107039, 0.150539, 0.222478, 0.338612, 0.576981", \
            "0.161257, 0.235738, 0.364462, 0.576882, 0.898761" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0153806, 0.029686, 0.0689053, 0.182016, 0.501944", \
            "0.0223127, 0.0328498, 0.0689668, 0.182034, 0.501966", \
            "0.0435427, 0.0554605, 0.0803185, 0.182054, 0.501949", \
            "0.0837998, 0.106556, 0.14259, 0.214487, 0.502023", \
            "0.159604, 0.203523, 0.272504, 0.378762, 0.583359" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00302802, 0.00316711, 0.0032575, 0.0033061, 0.00332554", \
            "0.00296928, 0.00303796, 0.00315283, 0.00324549, 0.00329312", \
            "0.00301071, 0.00303014, 0.00307696, 0.00318496, 0.00327147", \
            "0.00327336, 0.00320203, 0.00314833, 0.00315049, 0.0032249", \
            "0.00423436, 0.0040008, 0.00371974, 0.00345417, 0.0033088" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000244007, -0.000131738, -6.2329e-05, -2.63048e-05, -1.19763e-05", \
            "-0.000368212, -0.000281841, -0.000166704, -8.38823e-05, -4.48103e-05", \
            "-0.000368905, -0.000340208, -0.000266145, -0.000156443, -8.1395e-05", \
            "-9.50882e-05, -0.000165528, -0.00021601, -0.000195046, -0.000122285", \
            "0.000906125, 0.000680578, 0.000395144, 0.000121903, -2.02638e-05" \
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

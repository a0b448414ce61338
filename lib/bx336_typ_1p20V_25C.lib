/* bx336 standard cells on a 3.36 um row, IHP SG13G2, corner typ_1p20V_25C
   (mos_tt models, 1.2 V, 25 C). Written by char/liberty.py from ngspice runs of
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
library (bx336_typ_1p20V_25C) {
  comment : "bx336 standard cells, corner typ_1p20V_25C";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (bx336_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : bx336_typ_1p20V_25C;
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
    cell_leakage_power : 45.1909;
    leakage_power () {
      value : 37.1212;
      when : "!A";
    }
    leakage_power () {
      value : 53.2605;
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
      capacitance : 0.00302961;
      rise_capacitance : 0.00302543;
      fall_capacitance : 0.00303378;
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
            "0.0198207, 0.0287359, 0.0514533, 0.116209, 0.29839", \
            "0.0330005, 0.0455895, 0.0689001, 0.133686, 0.316046", \
            "0.0499526, 0.0720641, 0.109161, 0.177178, 0.359617", \
            "0.0716544, 0.108257, 0.172884, 0.282313, 0.473228", \
            "0.0971995, 0.154783, 0.260523, 0.449741, 0.752638" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0144738, 0.0246501, 0.0570349, 0.150341, 0.414695", \
            "0.0237529, 0.0313214, 0.0580949, 0.150419, 0.414675", \
            "0.0414547, 0.0544979, 0.077561, 0.153556, 0.414672", \
            "0.0729734, 0.0966695, 0.136555, 0.204971, 0.421915", \
            "0.133178, 0.172556, 0.242392, 0.360257, 0.552149" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0181712, 0.0251362, 0.0429132, 0.0934509, 0.235907", \
            "0.0311153, 0.0420729, 0.0612621, 0.111922, 0.254462", \
            "0.0494247, 0.0690405, 0.101748, 0.157634, 0.300195", \
            "0.0751403, 0.108627, 0.166638, 0.262873, 0.419428", \
            "0.110612, 0.165053, 0.262879, 0.433169, 0.699611" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0109079, 0.0187781, 0.0419482, 0.109819, 0.30263", \
            "0.0207938, 0.0251594, 0.0435507, 0.109853, 0.302674", \
            "0.0367449, 0.0467601, 0.0644513, 0.114891, 0.302662", \
            "0.0674495, 0.0871256, 0.11885, 0.170696, 0.315213", \
            "0.128018, 0.162545, 0.220706, 0.314311, 0.458241" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00378351, 0.00392836, 0.00411066, 0.00420906, 0.0042525", \
            "0.00389707, 0.00381312, 0.00394362, 0.00408858, 0.0041781", \
            "0.00403501, 0.00399363, 0.00395081, 0.00403025, 0.00414689", \
            "0.00488155, 0.00466837, 0.00442203, 0.00421779, 0.00416607", \
            "0.00755684, 0.0070555, 0.00634774, 0.00552706, 0.00483202" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000489756, -0.000367579, -0.000234582, -0.000164503, -0.000135218", \
            "-0.000568061, -0.000529715, -0.000392443, -0.000260607, -0.000188852", \
            "-0.000438744, -0.000473041, -0.000453737, -0.000349628, -0.00024282", \
            "0.000383886, 0.000171351, -6.17993e-05, -0.000220273, -0.000234515", \
            "0.00304078, 0.00252574, 0.00180063, 0.000991955, 0.000360904" \
          );
        }
      }
    }
  }
  cell (bx_tie_x1) {
    area : 6.4512;
    cell_leakage_power : 21.0519;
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

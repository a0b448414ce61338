/* bx336 standard cells on a 3.36 um row, IHP SG13G2, corner slow_1p08V_125C
   (mos_ss models, 1.08 V, 125 C). Written by char/write_liberty.py from ngspice runs of
   char/characterise.py on each cell's extracted netlist; do not edit.
   Definitions:
   - input edges are straight ramps from rail to rail lasting slew / 0.6;
   - delay from input at 50 % to output at 50 % of vdd; transition is the 20-80 % time;
   - internal_power (pJ): energy drawn from VDD over the output edge's window, less the
     VDD leakage over that window and, where the output rises, less C_load * vdd^2;
   - capacitance: charge that the input source delivers over a whole edge, over vdd
     (rise: input rising; fall: input falling); capacitance is their mean;
   - leakage_power: power that VDD and the input sources deliver at the DC point of each
     input state; cell_leakage_power is their mean.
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
    cell_leakage_power : 299.273;
    leakage_power () {
      value : 131.811;
      when : "!A";
    }
    leakage_power () {
      value : 466.735;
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
      capacitance : 0.00290095;
      rise_capacitance : 0.00290068;
      fall_capacitance : 0.00290123;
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
            "0.0270916, 0.0409819, 0.0766934, 0.177969, 0.463371", \
            "0.0439773, 0.0585974, 0.0944202, 0.195995, 0.48159", \
            "0.0697647, 0.0963728, 0.139786, 0.241386, 0.527205", \
            "0.104779, 0.152633, 0.231966, 0.360503, 0.646231", \
            "0.148305, 0.228422, 0.368601, 0.602156, 0.95894" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0183375, 0.0371815, 0.0874615, 0.232019, 0.640566", \
            "0.0247182, 0.0390821, 0.0874626, 0.232018, 0.640566", \
            "0.0475699, 0.0624492, 0.0969764, 0.232019, 0.640566", \
            "0.0893077, 0.116528, 0.160405, 0.259243, 0.640566", \
            "0.165042, 0.215021, 0.296546, 0.425798, 0.70795" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0249605, 0.0365606, 0.0663263, 0.150842, 0.389122", \
            "0.0417971, 0.0547462, 0.0846567, 0.169407, 0.407819", \
            "0.0679858, 0.0920987, 0.131349, 0.216097, 0.454632", \
            "0.106279, 0.150077, 0.222206, 0.338467, 0.576816", \
            "0.159914, 0.23481, 0.363898, 0.576563, 0.898581" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0143369, 0.0290962, 0.0684776, 0.181702, 0.501701", \
            "0.0212117, 0.0315299, 0.0684776, 0.181702, 0.501701", \
            "0.0424491, 0.0546552, 0.0798057, 0.181715, 0.501701", \
            "0.0829764, 0.106006, 0.142156, 0.214161, 0.501745", \
            "0.158665, 0.202866, 0.272103, 0.378525, 0.583169" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00306538, 0.00316766, 0.00325069, 0.00329627, 0.00331474", \
            "0.00296858, 0.00304558, 0.00315563, 0.00324905, 0.00329744", \
            "0.0029869, 0.0030027, 0.00306357, 0.00317006, 0.00325743", \
            "0.00324959, 0.00317754, 0.00312133, 0.00312878, 0.0032033", \
            "0.004215, 0.00397891, 0.00369609, 0.00342933, 0.00328504" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000289653, -0.000189721, -0.000117339, -8.01572e-05, -6.55075e-05", \
            "-0.000408455, -0.000317337, -0.000204515, -0.000121677, -8.27203e-05", \
            "-0.000400483, -0.000375911, -0.00029898, -0.00018955, -0.000114745", \
            "-0.000124316, -0.000195436, -0.000246706, -0.000225924, -0.000153592", \
            "0.000881799, 0.00065411, 0.000367016, 9.27081e-05, -5.02113e-05" \
          );
        }
      }
    }
  }
  cell (bx_tie_x1) {
    area : 6.4512;
    cell_leakage_power : 4.42223;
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
  cell (bx_c2_x1) {
    area : 12.9024;
    cell_leakage_power : 877.829;
    leakage_power () {
      value : 1208.28;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 1259.35;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 530.524;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 1270.16;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 633.82;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 364.844;
      when : "A&B&Q";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (A) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245726;
      rise_capacitance : 0.00246012;
      fall_capacitance : 0.00245441;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00279153;
      rise_capacitance : 0.00280037;
      fall_capacitance : 0.00278269;
      max_transition : 1.1;
    }
    pin (Q) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      internal_node : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.212941, 0.23607, 0.291812, 0.440048, 0.846827", \
            "0.229456, 0.252549, 0.308277, 0.456516, 0.863238", \
            "0.269275, 0.292173, 0.3478, 0.496299, 0.903305", \
            "0.369741, 0.392329, 0.447544, 0.596175, 1.00383", \
            "0.570777, 0.595229, 0.65253, 0.802327, 1.21022" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0996121, 0.124013, 0.191034, 0.388091, 0.949643", \
            "0.0995758, 0.123975, 0.190981, 0.388018, 0.949563", \
            "0.0996439, 0.124041, 0.191, 0.387987, 0.949512", \
            "0.102589, 0.126026, 0.191724, 0.388035, 0.949484", \
            "0.123932, 0.144417, 0.20458, 0.393847, 0.950601" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.350838, 0.382075, 0.451879, 0.622219, 1.07008", \
            "0.366287, 0.397506, 0.467325, 0.63764, 1.08539", \
            "0.404196, 0.435197, 0.50508, 0.675958, 1.1241", \
            "0.517049, 0.547612, 0.617639, 0.790241, 1.24011", \
            "0.826514, 0.859463, 0.933442, 1.11073, 1.56519" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.127445, 0.149643, 0.208231, 0.377375, 0.860833", \
            "0.127384, 0.149578, 0.208155, 0.377278, 0.86072", \
            "0.127373, 0.149573, 0.208145, 0.377235, 0.860648", \
            "0.127512, 0.149732, 0.20827, 0.377247, 0.860608", \
            "0.138787, 0.159495, 0.214558, 0.378787, 0.860613" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.216502, 0.239738, 0.295644, 0.443829, 0.850313", \
            "0.232619, 0.255801, 0.311742, 0.460065, 0.866507", \
            "0.274009, 0.296892, 0.352593, 0.501309, 0.908237", \
            "0.382817, 0.405202, 0.460256, 0.60894, 1.01678", \
            "0.595399, 0.619789, 0.676387, 0.825389, 1.23313" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0996519, 0.124047, 0.191071, 0.388138, 0.949682", \
            "0.0996067, 0.124004, 0.191016, 0.38808, 0.949634", \
            "0.099657, 0.124055, 0.191013, 0.388008, 0.949547", \
            "0.102851, 0.126148, 0.191721, 0.388028, 0.949469", \
            "0.13108, 0.1494, 0.206673, 0.394568, 0.950869" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.355089, 0.386472, 0.45637, 0.626469, 1.07409", \
            "0.36936, 0.400742, 0.47076, 0.640909, 1.08837", \
            "0.410573, 0.441565, 0.511564, 0.682581, 1.13059", \
            "0.541144, 0.571492, 0.641281, 0.814099, 1.2644", \
            "0.915993, 0.947794, 1.01963, 1.19549, 1.64959" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.127502, 0.149697, 0.208285, 0.377436, 0.860888", \
            "0.127427, 0.149621, 0.208203, 0.377346, 0.860804", \
            "0.12738, 0.149582, 0.208156, 0.377252, 0.860677", \
            "0.127475, 0.149708, 0.208263, 0.377236, 0.860584", \
            "0.135726, 0.155954, 0.211371, 0.377771, 0.860563" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0094536, 0.00972994, 0.0102032, 0.0109757, 0.0125594", \
            "0.00939743, 0.00966984, 0.0101432, 0.0109199, 0.0125032", \
            "0.0093354, 0.00958417, 0.0100466, 0.0108555, 0.0124739", \
            "0.00946305, 0.00968091, 0.0101192, 0.0109705, 0.0126734", \
            "0.0102291, 0.0104247, 0.0108363, 0.0116972, 0.0134965" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0179461, 0.0186536, 0.0200701, 0.0229381, 0.0296638", \
            "0.0179053, 0.0186116, 0.0200296, 0.022899, 0.0296229", \
            "0.0179961, 0.0186829, 0.0200918, 0.0229913, 0.0297468", \
            "0.0190167, 0.0196531, 0.0210278, 0.0240106, 0.0308965", \
            "0.0230976, 0.0237456, 0.025162, 0.0282955, 0.03545" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00998555, 0.0102733, 0.0107638, 0.0115281, 0.0130767", \
            "0.0099451, 0.0102274, 0.0107239, 0.0115072, 0.0130551", \
            "0.00986451, 0.0101123, 0.0105842, 0.0114186, 0.0130279", \
            "0.0100036, 0.0102145, 0.0106501, 0.0115207, 0.0132533", \
            "0.0108972, 0.0110878, 0.0114941, 0.0123561, 0.0141769" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0177986, 0.0185151, 0.0199405, 0.0227932, 0.0294953", \
            "0.0177264, 0.0184426, 0.0198762, 0.0227372, 0.0294337", \
            "0.0177934, 0.0184789, 0.0198938, 0.0228036, 0.0295474", \
            "0.0190342, 0.019655, 0.0210064, 0.0239922, 0.0309066", \
            "0.02427, 0.0248877, 0.0262466, 0.0293076, 0.0364409" \
          );
        }
      }
    }
  }
}

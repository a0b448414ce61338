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
      capacitance : 0.00309189;
      rise_capacitance : 0.00308796;
      fall_capacitance : 0.00309581;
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
            "0.0289147, 0.0426927, 0.0784086, 0.179661, 0.465062", \
            "0.0464349, 0.0606421, 0.0964358, 0.198034, 0.483632", \
            "0.0739892, 0.0993019, 0.141852, 0.243498, 0.52935", \
            "0.111951, 0.157679, 0.235226, 0.362582, 0.648369", \
            "0.159729, 0.236734, 0.374049, 0.605424, 0.961018" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0209135, 0.03983, 0.0897776, 0.234193, 0.642719", \
            "0.0269496, 0.0415895, 0.0897958, 0.234249, 0.64273", \
            "0.0504237, 0.0643698, 0.0989297, 0.234226, 0.642734", \
            "0.0934135, 0.119183, 0.161863, 0.260817, 0.642726", \
            "0.171995, 0.219639, 0.299167, 0.427156, 0.709543" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.026461, 0.0379746, 0.0676748, 0.152151, 0.390433", \
            "0.0438427, 0.0563706, 0.0863269, 0.171095, 0.409511", \
            "0.0718366, 0.0946718, 0.133117, 0.217855, 0.456435", \
            "0.112851, 0.154691, 0.225143, 0.340243, 0.578624", \
            "0.170624, 0.242479, 0.368876, 0.579516, 0.900359" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0172219, 0.0314376, 0.0704324, 0.183406, 0.503404", \
            "0.022841, 0.0336935, 0.0702789, 0.183488, 0.503407", \
            "0.0446144, 0.0561251, 0.0812718, 0.183443, 0.503398", \
            "0.0864164, 0.10815, 0.143313, 0.215315, 0.503452", \
            "0.164868, 0.2068, 0.274185, 0.379513, 0.584253" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00341185, 0.00354269, 0.00363809, 0.00369079, 0.00371218", \
            "0.00331501, 0.00340178, 0.00352402, 0.00362533, 0.0036776", \
            "0.00335611, 0.00337429, 0.00343487, 0.00355519, 0.00365163", \
            "0.00360035, 0.00353827, 0.0034935, 0.00350732, 0.00359534", \
            "0.00453944, 0.00432196, 0.00405357, 0.0037988, 0.00366628" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000186627, -7.59714e-05, -2.22234e-06, 3.6739e-05, 5.24455e-05", \
            "-0.000335708, -0.000238368, -0.000115484, -2.51532e-05, 1.78768e-05", \
            "-0.000349582, -0.000313663, -0.0002282, -0.000106128, -2.25945e-05", \
            "-9.02296e-05, -0.000152034, -0.000192484, -0.000158113, -7.16742e-05", \
            "0.000889801, 0.000678619, 0.000405789, 0.000144623, 1.70321e-05" \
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
  cell (bx_c2_x1) {
    area : 16.128;
    cell_leakage_power : 875.497;
    leakage_power () {
      value : 1208.29;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 1259.39;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 527.619;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 1267.46;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 630.994;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 359.231;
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
      capacitance : 0.00213007;
      rise_capacitance : 0.00213257;
      fall_capacitance : 0.00212757;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00311708;
      rise_capacitance : 0.00312069;
      fall_capacitance : 0.00311348;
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
            "0.178988, 0.201066, 0.255188, 0.401779, 0.80756", \
            "0.196726, 0.218801, 0.272883, 0.419518, 0.8253", \
            "0.2372, 0.259144, 0.313267, 0.460138, 0.866162", \
            "0.334775, 0.356731, 0.41065, 0.557609, 0.964035", \
            "0.522694, 0.546743, 0.603106, 0.751694, 1.15879" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0897996, 0.114431, 0.181991, 0.379658, 0.941534", \
            "0.0896188, 0.11447, 0.181954, 0.379671, 0.941515", \
            "0.0898749, 0.114561, 0.182023, 0.379664, 0.941511", \
            "0.0940102, 0.117446, 0.183139, 0.379738, 0.94151", \
            "0.114447, 0.134911, 0.195142, 0.385232, 0.942685" \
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
            "0.293688, 0.322823, 0.388957, 0.555256, 1.00038", \
            "0.310966, 0.340087, 0.406257, 0.572615, 1.01777", \
            "0.350454, 0.379467, 0.445826, 0.612711, 1.05823", \
            "0.465625, 0.494484, 0.561386, 0.729918, 1.1768", \
            "0.769055, 0.801238, 0.873683, 1.04866, 1.50071" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.11059, 0.132662, 0.191243, 0.36105, 0.845389", \
            "0.110501, 0.132629, 0.191327, 0.361044, 0.845368", \
            "0.110606, 0.132685, 0.191258, 0.361049, 0.845363", \
            "0.110871, 0.132896, 0.191419, 0.361078, 0.845362", \
            "0.123443, 0.144042, 0.199192, 0.36338, 0.845385" \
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
            "0.185856, 0.208152, 0.262458, 0.408928, 0.814284", \
            "0.202545, 0.224759, 0.279178, 0.425803, 0.831116", \
            "0.244631, 0.266596, 0.320889, 0.46805, 0.873877", \
            "0.350037, 0.371978, 0.425741, 0.572838, 0.979437", \
            "0.545994, 0.57002, 0.625823, 0.774151, 1.18184" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0897645, 0.11438, 0.181964, 0.379722, 0.941634", \
            "0.0897953, 0.114436, 0.181989, 0.379684, 0.941573", \
            "0.0899264, 0.114468, 0.182006, 0.37965, 0.941524", \
            "0.0949376, 0.117863, 0.18336, 0.379721, 0.941499", \
            "0.12081, 0.139102, 0.197052, 0.38669, 0.943537" \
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
            "0.300948, 0.330316, 0.396501, 0.562347, 1.00709", \
            "0.315787, 0.345164, 0.411521, 0.577479, 1.02211", \
            "0.358199, 0.387237, 0.453833, 0.620873, 1.06612", \
            "0.493044, 0.521701, 0.588461, 0.757343, 1.20466", \
            "0.863269, 0.894772, 0.965699, 1.13884, 1.59033" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.110526, 0.132608, 0.191314, 0.361055, 0.845465", \
            "0.11057, 0.132635, 0.19123, 0.36104, 0.845405", \
            "0.110554, 0.132618, 0.19129, 0.361029, 0.845373", \
            "0.110654, 0.132844, 0.191487, 0.361048, 0.845362", \
            "0.121632, 0.141714, 0.196519, 0.361853, 0.845368" \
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
            "0.00800048, 0.00822809, 0.00861894, 0.00931166, 0.010852", \
            "0.00796006, 0.0081803, 0.00856802, 0.00926354, 0.0108065", \
            "0.00793089, 0.00814161, 0.00853419, 0.00925984, 0.0108291", \
            "0.00812922, 0.00831914, 0.0087047, 0.00947538, 0.0111074", \
            "0.00894947, 0.00912368, 0.00949574, 0.0102907, 0.0120115" \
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
            "0.0152532, 0.0158848, 0.017155, 0.0198576, 0.0264754", \
            "0.0152549, 0.0158845, 0.0171539, 0.0198586, 0.0264788", \
            "0.015402, 0.0160181, 0.0172894, 0.0200244, 0.0266725", \
            "0.0165465, 0.0171281, 0.018396, 0.0212223, 0.0279782", \
            "0.0206199, 0.021238, 0.0225909, 0.0256206, 0.0326565" \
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
            "0.00822428, 0.00847312, 0.00888579, 0.00955852, 0.0110463", \
            "0.00817879, 0.00841993, 0.00884286, 0.00953816, 0.0110268", \
            "0.0081043, 0.0083187, 0.00873321, 0.00949288, 0.0110418", \
            "0.0082881, 0.00847441, 0.00886386, 0.00966338, 0.0113233", \
            "0.00918648, 0.0093579, 0.00972759, 0.0105269, 0.0122739" \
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
            "0.015619, 0.0162681, 0.0175485, 0.0202232, 0.0268063", \
            "0.0155425, 0.0161912, 0.0174827, 0.0201681, 0.0267465", \
            "0.0156617, 0.0162791, 0.0175653, 0.0203156, 0.0269454", \
            "0.0171011, 0.0176665, 0.0189151, 0.0217556, 0.0285431", \
            "0.0223635, 0.0229649, 0.0242781, 0.0272472, 0.0342617" \
          );
        }
      }
    }
  }
}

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
      capacitance : 0.00309004;
      rise_capacitance : 0.00308611;
      fall_capacitance : 0.00309396;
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
            "0.0285625, 0.0423199, 0.078068, 0.179321, 0.46472", \
            "0.0460054, 0.0602907, 0.0960834, 0.197691, 0.483292", \
            "0.0731951, 0.0987475, 0.141503, 0.243156, 0.529008", \
            "0.110484, 0.156699, 0.234626, 0.362241, 0.648027", \
            "0.157344, 0.23501, 0.372969, 0.604823, 0.960678" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0205655, 0.0393142, 0.0893129, 0.233688, 0.642235", \
            "0.0265651, 0.0412392, 0.0892811, 0.233765, 0.64224", \
            "0.0499639, 0.0640681, 0.0985226, 0.233749, 0.642247", \
            "0.0925863, 0.118614, 0.16151, 0.260435, 0.642242", \
            "0.170423, 0.218562, 0.298547, 0.426816, 0.70915" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0261522, 0.0376868, 0.0673895, 0.151864, 0.390149", \
            "0.0434055, 0.0560804, 0.0860341, 0.17081, 0.409226", \
            "0.0710615, 0.0941901, 0.13282, 0.217572, 0.45615", \
            "0.111493, 0.15376, 0.224595, 0.339944, 0.578339", \
            "0.168409, 0.2409, 0.367889, 0.578976, 0.900069" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.016827, 0.0310322, 0.0700455, 0.183039, 0.503019", \
            "0.0225903, 0.0334345, 0.0699305, 0.183109, 0.503028", \
            "0.0442993, 0.0558803, 0.0809804, 0.183074, 0.503011", \
            "0.0857207, 0.107708, 0.14302, 0.215042, 0.503074", \
            "0.163504, 0.205899, 0.273668, 0.379227, 0.583964" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0033799, 0.00351615, 0.00361282, 0.00366585, 0.00368734", \
            "0.00328879, 0.0033745, 0.00349832, 0.00360027, 0.00365276", \
            "0.00332972, 0.00334958, 0.00340928, 0.00353002, 0.00362679", \
            "0.00357815, 0.00351445, 0.00346876, 0.00348237, 0.0035705", \
            "0.00452243, 0.00430129, 0.00403035, 0.00377439, 0.00364144" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000256309, -0.000143208, -6.82922e-05, -2.89796e-05, -1.3201e-05", \
            "-0.000403103, -0.000305773, -0.000181671, -9.0862e-05, -4.77489e-05", \
            "-0.000415712, -0.000380148, -0.000294453, -0.00017195, -8.82494e-05", \
            "-0.000153363, -0.000216637, -0.00025802, -0.00022386, -0.000137342", \
            "0.000831621, 0.000617205, 0.000341945, 7.94751e-05, -4.85256e-05" \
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
      capacitance : 0.00218171;
      rise_capacitance : 0.00219447;
      fall_capacitance : 0.00216895;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00271894;
      rise_capacitance : 0.0027201;
      fall_capacitance : 0.00271778;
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
            "0.170515, 0.192459, 0.246301, 0.392564, 0.798088", \
            "0.188351, 0.210267, 0.264075, 0.410403, 0.815929", \
            "0.228857, 0.250684, 0.30456, 0.451164, 0.856939", \
            "0.325135, 0.347014, 0.400768, 0.547446, 0.953633", \
            "0.508598, 0.53256, 0.588695, 0.737129, 1.14423" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0866808, 0.111391, 0.179146, 0.376999, 0.938957", \
            "0.0865035, 0.111451, 0.179119, 0.377022, 0.938934", \
            "0.0867327, 0.111523, 0.179176, 0.377006, 0.938924", \
            "0.0914059, 0.114722, 0.18046, 0.377079, 0.938921", \
            "0.111786, 0.131946, 0.192284, 0.382781, 0.940262" \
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
            "0.279226, 0.307902, 0.373096, 0.53822, 0.982538", \
            "0.296419, 0.32508, 0.390304, 0.555499, 0.99983", \
            "0.335936, 0.364505, 0.430001, 0.595783, 1.04049", \
            "0.451779, 0.480265, 0.546405, 0.713899, 1.15997", \
            "0.753044, 0.785154, 0.85732, 1.03191, 1.48348" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.105897, 0.127955, 0.186803, 0.35681, 0.841442", \
            "0.105949, 0.128041, 0.186738, 0.356766, 0.841394", \
            "0.105908, 0.127971, 0.186808, 0.35678, 0.841389", \
            "0.106245, 0.128326, 0.186972, 0.356785, 0.841375", \
            "0.119178, 0.139829, 0.195187, 0.359411, 0.841402" \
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
            "0.174275, 0.19641, 0.250403, 0.396598, 0.80186", \
            "0.191075, 0.213127, 0.267221, 0.413565, 0.818775", \
            "0.233366, 0.255179, 0.309193, 0.456092, 0.861778", \
            "0.336844, 0.358625, 0.412197, 0.558935, 0.965284", \
            "0.527466, 0.551341, 0.606774, 0.754668, 1.16213" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0865145, 0.111461, 0.179163, 0.377112, 0.939093", \
            "0.0866749, 0.111356, 0.179099, 0.377037, 0.938999", \
            "0.0867568, 0.111507, 0.179089, 0.377018, 0.938941", \
            "0.0922261, 0.115307, 0.180759, 0.377101, 0.938924", \
            "0.118032, 0.136191, 0.193977, 0.383873, 0.940949" \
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
            "0.282516, 0.311365, 0.376538, 0.541311, 0.985404", \
            "0.29762, 0.326484, 0.39184, 0.556716, 1.0007", \
            "0.340741, 0.369308, 0.434988, 0.600965, 1.04556", \
            "0.477071, 0.505329, 0.571287, 0.739108, 1.18565", \
            "0.845122, 0.876509, 0.947194, 1.11971, 1.57055" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.105957, 0.128044, 0.186767, 0.35682, 0.841498", \
            "0.105954, 0.128067, 0.18674, 0.356768, 0.841413", \
            "0.105977, 0.128094, 0.18676, 0.356758, 0.84137", \
            "0.106222, 0.12831, 0.186901, 0.356796, 0.841377", \
            "0.117474, 0.137679, 0.192346, 0.357669, 0.84137" \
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
            "0.00775809, 0.00798034, 0.00835769, 0.00902978, 0.0105506", \
            "0.00771536, 0.00793341, 0.00830915, 0.00898587, 0.0105106", \
            "0.00768744, 0.00789483, 0.0082805, 0.00899244, 0.010545", \
            "0.0078852, 0.00807419, 0.00845532, 0.00921618, 0.0108341", \
            "0.00869598, 0.00886805, 0.00923546, 0.0100222, 0.0117329" \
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
            "0.0144084, 0.0150303, 0.0162712, 0.0189301, 0.0255147", \
            "0.0144009, 0.0150203, 0.0162613, 0.0189233, 0.02551", \
            "0.0145453, 0.0151513, 0.0163975, 0.0190953, 0.0257118", \
            "0.015723, 0.0162964, 0.0175447, 0.02034, 0.0270668", \
            "0.0197858, 0.0204015, 0.0217444, 0.0247581, 0.0317776" \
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
            "0.00814471, 0.00838596, 0.00878113, 0.00943799, 0.0109232", \
            "0.00810044, 0.00833623, 0.00874242, 0.0094212, 0.0109059", \
            "0.00803267, 0.00824332, 0.00864854, 0.00939395, 0.0109371", \
            "0.00823628, 0.00842063, 0.00880284, 0.00958876, 0.0112369", \
            "0.00914589, 0.00931492, 0.00967855, 0.0104663, 0.0121983" \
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
            "0.0144326, 0.0150671, 0.0163122, 0.0189453, 0.0255038", \
            "0.0143697, 0.0150041, 0.0162603, 0.0189035, 0.0254581", \
            "0.0145184, 0.0151215, 0.0163775, 0.0190884, 0.0256941", \
            "0.0160284, 0.0165837, 0.0178103, 0.0206149, 0.0273719", \
            "0.0212854, 0.0218829, 0.0231865, 0.0261349, 0.0331225" \
          );
        }
      }
    }
  }
}

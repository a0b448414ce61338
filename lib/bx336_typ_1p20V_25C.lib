/* bx336 standard cells on a 3.36 um row, IHP SG13G2, corner typ_1p20V_25C
   (mos_tt models, 1.2 V, 25 C). Written by char/write_liberty.py from ngspice runs of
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
    cell_leakage_power : 57.4249;
    leakage_power () {
      value : 37.1212;
      when : "!A";
    }
    leakage_power () {
      value : 77.7286;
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
      capacitance : 0.00304522;
      rise_capacitance : 0.00304105;
      fall_capacitance : 0.00304939;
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
            "0.0197862, 0.028717, 0.0514456, 0.116208, 0.298393", \
            "0.032914, 0.0455552, 0.0688829, 0.133679, 0.316046", \
            "0.0497559, 0.0719616, 0.109119, 0.177163, 0.359611", \
            "0.0713034, 0.108035, 0.172766, 0.282272, 0.473214", \
            "0.0966129, 0.154382, 0.260285, 0.449627, 0.7526" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0143657, 0.024515, 0.0569163, 0.150223, 0.41458", \
            "0.0236777, 0.0312217, 0.0579798, 0.150305, 0.414562", \
            "0.0413091, 0.0543783, 0.0774692, 0.153441, 0.414559", \
            "0.0727126, 0.0964828, 0.136433, 0.204873, 0.421801", \
            "0.132728, 0.172236, 0.242186, 0.360134, 0.552053" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0181499, 0.0251251, 0.0429109, 0.0934532, 0.235911", \
            "0.0310404, 0.0420401, 0.0612523, 0.11192, 0.254464", \
            "0.0492461, 0.0689423, 0.101713, 0.157626, 0.300194", \
            "0.0748154, 0.108425, 0.166535, 0.262837, 0.41942", \
            "0.11007, 0.164676, 0.262659, 0.433066, 0.699578" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0108407, 0.0186948, 0.0418647, 0.109734, 0.302548", \
            "0.0207273, 0.0250802, 0.043471, 0.109771, 0.302591", \
            "0.036607, 0.0466645, 0.0643819, 0.11481, 0.302579", \
            "0.0672006, 0.0869475, 0.118736, 0.17062, 0.31513", \
            "0.12762, 0.162256, 0.22053, 0.314202, 0.458168" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00371686, 0.00386354, 0.00404994, 0.00415026, 0.0041937", \
            "0.00382901, 0.00374471, 0.00387774, 0.00402594, 0.0041169", \
            "0.00396493, 0.00392417, 0.00388289, 0.00396485, 0.00408449", \
            "0.00481371, 0.00459975, 0.00435315, 0.00415011, 0.00410127", \
            "0.00749222, 0.00698866, 0.00627946, 0.00545842, 0.00476362" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000458401, -0.000332449, -0.000196768, -0.000125186, -9.53264e-05", \
            "-0.000537193, -0.000496264, -0.000355987, -0.000221326, -0.000148138", \
            "-0.000406729, -0.000440501, -0.000419588, -0.000312398, -0.000202958", \
            "0.000418057, 0.000204356, -2.87801e-05, -0.000185592, -0.000196791", \
            "0.0030779, 0.00256069, 0.00183402, 0.0010252, 0.00039589" \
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
  cell (bx_c2_x1) {
    area : 14.5152;
    cell_leakage_power : 232.241;
    leakage_power () {
      value : 191.962;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 187.793;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 284.933;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 205.239;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 265.632;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 257.885;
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
      capacitance : 0.00225888;
      rise_capacitance : 0.00225192;
      fall_capacitance : 0.00226583;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00317709;
      rise_capacitance : 0.00317781;
      fall_capacitance : 0.00317638;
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
            "0.122111, 0.136351, 0.17107, 0.26491, 0.524148", \
            "0.137882, 0.15203, 0.186789, 0.280739, 0.540042", \
            "0.174825, 0.188796, 0.223554, 0.317756, 0.577409", \
            "0.251955, 0.266455, 0.301643, 0.396082, 0.655957", \
            "0.385864, 0.402631, 0.440706, 0.537391, 0.799678" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0618079, 0.0776059, 0.121104, 0.248839, 0.612403", \
            "0.0618028, 0.0774627, 0.121031, 0.248832, 0.612331", \
            "0.0620579, 0.0779761, 0.121185, 0.248801, 0.612347", \
            "0.0695965, 0.0838488, 0.124719, 0.249797, 0.612351", \
            "0.0894174, 0.10166, 0.137625, 0.256553, 0.61565" \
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
            "0.221372, 0.241719, 0.287593, 0.399399, 0.690781", \
            "0.23622, 0.256535, 0.3025, 0.414477, 0.705978", \
            "0.27549, 0.295618, 0.341724, 0.454511, 0.746775", \
            "0.395928, 0.41606, 0.462542, 0.576943, 0.871275", \
            "0.69468, 0.71881, 0.772672, 0.898293, 1.20286" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0798267, 0.0935483, 0.129891, 0.233961, 0.530735", \
            "0.0797504, 0.0935974, 0.129817, 0.23397, 0.530751", \
            "0.0798777, 0.0936079, 0.129971, 0.233963, 0.53073", \
            "0.0807669, 0.0943149, 0.130231, 0.234065, 0.530759", \
            "0.0930291, 0.106074, 0.140492, 0.239853, 0.531107" \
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
            "0.125776, 0.140033, 0.174879, 0.268491, 0.527361", \
            "0.142005, 0.156158, 0.191035, 0.284901, 0.543845", \
            "0.182976, 0.196915, 0.231641, 0.32595, 0.58551", \
            "0.268016, 0.282331, 0.317273, 0.411779, 0.671651", \
            "0.410598, 0.427775, 0.465836, 0.561943, 0.824407" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0617644, 0.0775304, 0.121076, 0.248973, 0.612562", \
            "0.0616474, 0.0776788, 0.121113, 0.248827, 0.612444", \
            "0.0621962, 0.0778387, 0.12111, 0.248828, 0.612349", \
            "0.070985, 0.0847815, 0.12525, 0.250204, 0.612331", \
            "0.095936, 0.106623, 0.140071, 0.257204, 0.616405" \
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
            "0.224787, 0.245082, 0.290602, 0.401606, 0.692767", \
            "0.239503, 0.259763, 0.305486, 0.41677, 0.707886", \
            "0.285265, 0.305205, 0.351034, 0.463548, 0.755611", \
            "0.431338, 0.451098, 0.496997, 0.610843, 0.905057", \
            "0.811416, 0.834711, 0.886832, 1.00843, 1.30929" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0796433, 0.0936696, 0.129822, 0.234048, 0.530872", \
            "0.0797099, 0.0936256, 0.129883, 0.233997, 0.530794", \
            "0.0798759, 0.0935989, 0.129981, 0.233989, 0.530751", \
            "0.0802031, 0.0939434, 0.130174, 0.234028, 0.530736", \
            "0.090922, 0.103668, 0.137355, 0.236471, 0.530781" \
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
            "0.010911, 0.0112153, 0.0117384, 0.0126636, 0.0147119", \
            "0.0108363, 0.0111224, 0.011658, 0.0126109, 0.0146758", \
            "0.0108246, 0.0110862, 0.0116068, 0.0126258, 0.0147646", \
            "0.011313, 0.0115434, 0.0120396, 0.0131062, 0.0153657", \
            "0.0128734, 0.013082, 0.0135604, 0.0146359, 0.0170155" \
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
            "0.0221927, 0.0231612, 0.0252006, 0.0295514, 0.0399066", \
            "0.0221957, 0.0231653, 0.0252084, 0.029577, 0.0399498", \
            "0.0228375, 0.0237589, 0.0257851, 0.0302347, 0.0407135", \
            "0.0264041, 0.0272797, 0.0292667, 0.0338275, 0.044564", \
            "0.0363717, 0.0373728, 0.039619, 0.0446876, 0.0561746" \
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
            "0.0115255, 0.0118419, 0.0123848, 0.0132576, 0.0152158", \
            "0.0114309, 0.0117296, 0.0122725, 0.0132134, 0.0151966", \
            "0.011342, 0.0115967, 0.0121287, 0.013175, 0.015301", \
            "0.0118443, 0.0120728, 0.0125561, 0.0136269, 0.0159141", \
            "0.0136545, 0.0138504, 0.0143024, 0.0153463, 0.0177187" \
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
            "0.0224338, 0.0233999, 0.0253903, 0.0296139, 0.0398672", \
            "0.0223322, 0.0232919, 0.025301, 0.0295653, 0.0398237", \
            "0.0230371, 0.023944, 0.025925, 0.0303149, 0.0407098", \
            "0.0274486, 0.0282828, 0.0301918, 0.0346608, 0.0453252", \
            "0.0403073, 0.0412692, 0.0434118, 0.048261, 0.0594161" \
          );
        }
      }
    }
  }
}

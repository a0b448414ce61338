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
      capacitance : 0.00292874;
      rise_capacitance : 0.00292495;
      fall_capacitance : 0.00293252;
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
            "0.0272529, 0.0409384, 0.0766577, 0.177881, 0.463259", \
            "0.0443982, 0.0589666, 0.0946994, 0.196264, 0.481849", \
            "0.0705623, 0.0968652, 0.140182, 0.241788, 0.527589", \
            "0.106224, 0.153629, 0.232589, 0.360937, 0.646657", \
            "0.150629, 0.230101, 0.369701, 0.602808, 0.959372" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0196922, 0.0378676, 0.0881257, 0.232512, 0.641021", \
            "0.0258858, 0.0404656, 0.0879791, 0.232538, 0.641003", \
            "0.0485659, 0.0633625, 0.0975698, 0.232548, 0.641023", \
            "0.0902811, 0.117258, 0.160927, 0.259685, 0.641029", \
            "0.166667, 0.216112, 0.297153, 0.426137, 0.708306" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0249614, 0.0365266, 0.0661886, 0.150647, 0.38892", \
            "0.0418959, 0.0549788, 0.0848558, 0.169609, 0.408003", \
            "0.0685776, 0.0925644, 0.131682, 0.216417, 0.454948", \
            "0.107565, 0.150932, 0.222751, 0.338796, 0.577174", \
            "0.162072, 0.23635, 0.364879, 0.577154, 0.898943" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.015577, 0.0298517, 0.0690323, 0.182124, 0.502054", \
            "0.0223252, 0.0329028, 0.0690681, 0.182149, 0.502078", \
            "0.0436183, 0.055461, 0.0803768, 0.182159, 0.502059", \
            "0.0839822, 0.106674, 0.142613, 0.214527, 0.502134", \
            "0.160036, 0.203748, 0.272602, 0.378784, 0.583398" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00304081, 0.00318096, 0.00327283, 0.00332241, 0.00334282", \
            "0.00297586, 0.00304756, 0.0031646, 0.00325921, 0.00330716", \
            "0.00301711, 0.00303711, 0.00308614, 0.00319684, 0.00328551", \
            "0.00327812, 0.00320785, 0.00315546, 0.00315978, 0.00323678", \
            "0.00423718, 0.00400512, 0.00372536, 0.00346141, 0.00331852" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000216301, -0.000103436, -3.26302e-05, 4.1266e-06, 1.87564e-05", \
            "-0.000343453, -0.000254838, -0.000137687, -5.31963e-05, -1.33203e-05", \
            "-0.000345729, -0.000315833, -0.000239404, -0.000127107, -5.03352e-05", \
            "-7.32689e-05, -0.000142684, -0.00019163, -0.00016815, -9.26963e-05", \
            "0.000926087, 0.000701892, 0.000417829, 0.000146354, 6.83566e-06" \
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
    area : 14.5152;
    cell_leakage_power : 877.839;
    leakage_power () {
      value : 1208.29;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 1259.39;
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
      value : 633.826;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 364.846;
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
      capacitance : 0.00217451;
      rise_capacitance : 0.00217006;
      fall_capacitance : 0.00217896;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00309436;
      rise_capacitance : 0.00310368;
      fall_capacitance : 0.00308504;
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
            "0.194953, 0.217215, 0.271525, 0.418283, 0.824065", \
            "0.212476, 0.234692, 0.289074, 0.435853, 0.841611", \
            "0.252626, 0.274721, 0.329059, 0.476164, 0.882193", \
            "0.351652, 0.373764, 0.427944, 0.575216, 0.981814", \
            "0.545497, 0.569742, 0.626522, 0.775558, 1.18294" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0935876, 0.118019, 0.185389, 0.382826, 0.944733", \
            "0.0935338, 0.118148, 0.185372, 0.382782, 0.944606", \
            "0.093697, 0.118114, 0.185392, 0.382725, 0.944542", \
            "0.0972889, 0.120754, 0.186422, 0.38282, 0.944528", \
            "0.117586, 0.138106, 0.198506, 0.388321, 0.945674" \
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
            "0.318265, 0.348093, 0.415615, 0.583504, 1.02907", \
            "0.335054, 0.364884, 0.432477, 0.600437, 1.04604", \
            "0.373734, 0.403426, 0.471209, 0.639803, 1.08593", \
            "0.487868, 0.517304, 0.585419, 0.755674, 1.20359", \
            "0.793912, 0.82639, 0.899518, 1.07553, 1.5286" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.116634, 0.138755, 0.197238, 0.366638, 0.850561", \
            "0.116605, 0.138736, 0.197292, 0.366593, 0.850504", \
            "0.116597, 0.13873, 0.197252, 0.366609, 0.850498", \
            "0.11683, 0.138922, 0.197445, 0.366637, 0.850491", \
            "0.129194, 0.149829, 0.204905, 0.368741, 0.850516" \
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
            "0.200872, 0.223276, 0.277707, 0.424069, 0.829262", \
            "0.21732, 0.239665, 0.294158, 0.440747, 0.845851", \
            "0.258913, 0.281006, 0.335411, 0.482582, 0.888202", \
            "0.366174, 0.388113, 0.442128, 0.589431, 0.996027", \
            "0.568795, 0.59307, 0.649408, 0.798159, 1.20593" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0935265, 0.118242, 0.185504, 0.383065, 0.945", \
            "0.0935983, 0.118081, 0.185403, 0.382906, 0.944833", \
            "0.0936251, 0.11824, 0.185366, 0.382797, 0.944639", \
            "0.098055, 0.121205, 0.186461, 0.382815, 0.944506", \
            "0.123618, 0.142456, 0.200398, 0.389488, 0.94631" \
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
            "0.3246, 0.35437, 0.421372, 0.588312, 1.03393", \
            "0.339062, 0.368863, 0.43608, 0.603094, 1.04847", \
            "0.38043, 0.409936, 0.477435, 0.645538, 1.09141", \
            "0.512822, 0.541966, 0.609699, 0.77982, 1.22784", \
            "0.884861, 0.916565, 0.987867, 1.162, 1.61422" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.116663, 0.138741, 0.197419, 0.366794, 0.850797", \
            "0.1166, 0.138679, 0.197296, 0.36667, 0.850643", \
            "0.116581, 0.138723, 0.197334, 0.366614, 0.850519", \
            "0.116895, 0.139032, 0.197449, 0.366629, 0.850472", \
            "0.127082, 0.147174, 0.20201, 0.367382, 0.850473" \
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
            "0.00867614, 0.00890493, 0.00930021, 0.00998946, 0.0115151", \
            "0.00861174, 0.00883597, 0.00923276, 0.00992882, 0.0114556", \
            "0.00854865, 0.00875786, 0.00915595, 0.00988786, 0.0114468", \
            "0.00869318, 0.00888084, 0.00926792, 0.0100458, 0.0116798", \
            "0.0094692, 0.00964457, 0.0100203, 0.0108217, 0.0125493" \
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
            "0.0163256, 0.0169709, 0.0182794, 0.0210348, 0.0276805", \
            "0.0162964, 0.016942, 0.0182542, 0.0210147, 0.0276658", \
            "0.0164057, 0.0170351, 0.0183472, 0.021145, 0.0278383", \
            "0.0174878, 0.0180792, 0.0193746, 0.0222608, 0.0290928", \
            "0.021565, 0.0221847, 0.0235543, 0.0266203, 0.033742" \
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
            "0.00911215, 0.00935321, 0.00975411, 0.0103948, 0.0118444", \
            "0.00905197, 0.00928836, 0.00970178, 0.0103712, 0.0118196", \
            "0.0089487, 0.00915527, 0.00956006, 0.0103016, 0.0118162", \
            "0.00906861, 0.00925136, 0.00963552, 0.0104282, 0.0120729", \
            "0.009933, 0.0101026, 0.0104705, 0.0112687, 0.0130126" \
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
            "0.0165808, 0.0172218, 0.0184921, 0.0211544, 0.0277325", \
            "0.0164781, 0.0171222, 0.0184084, 0.0210828, 0.0276521", \
            "0.0165342, 0.0171506, 0.0184377, 0.021182, 0.0277987", \
            "0.0178424, 0.0184109, 0.0196677, 0.0225164, 0.0293001", \
            "0.0230813, 0.02368, 0.0249952, 0.0279703, 0.0349914" \
          );
        }
      }
    }
  }
}

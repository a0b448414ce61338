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
      capacitance : 0.00289706;
      rise_capacitance : 0.0028933;
      fall_capacitance : 0.00290083;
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
            "0.0268107, 0.0405076, 0.0761955, 0.177412, 0.462784", \
            "0.0438164, 0.0585234, 0.0942618, 0.195799, 0.48138", \
            "0.0696093, 0.0962336, 0.139757, 0.241339, 0.527128", \
            "0.104739, 0.152553, 0.231906, 0.360507, 0.646208", \
            "0.148295, 0.228409, 0.368587, 0.602132, 0.958942" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0193465, 0.037308, 0.0876924, 0.232094, 0.640591", \
            "0.0257457, 0.0401516, 0.0875936, 0.2321, 0.64058", \
            "0.048152, 0.0630612, 0.0972093, 0.23212, 0.640591", \
            "0.0896584, 0.116819, 0.160713, 0.259404, 0.640599", \
            "0.165252, 0.215199, 0.296658, 0.425891, 0.707996" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0245526, 0.0361446, 0.0657964, 0.150253, 0.388521", \
            "0.0413965, 0.0546138, 0.0844827, 0.169217, 0.407605", \
            "0.0677364, 0.0920176, 0.131291, 0.21604, 0.454557", \
            "0.106211, 0.149969, 0.222132, 0.338418, 0.576793", \
            "0.159867, 0.234753, 0.363852, 0.576538, 0.898573" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0150312, 0.0293898, 0.0686618, 0.181797, 0.501723", \
            "0.0222006, 0.0326879, 0.0687554, 0.181806, 0.501742", \
            "0.0433146, 0.0553434, 0.080137, 0.181837, 0.501728", \
            "0.0833612, 0.106279, 0.142446, 0.21433, 0.5018", \
            "0.158783, 0.202996, 0.272223, 0.378618, 0.583205" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00299953, 0.00314177, 0.00323244, 0.00328093, 0.0033007", \
            "0.00294399, 0.00301116, 0.00312669, 0.00321935, 0.00326612", \
            "0.0029857, 0.00300557, 0.00305137, 0.00315915, 0.00324555", \
            "0.0032506, 0.00317807, 0.0031236, 0.00312522, 0.00319898", \
            "0.00421492, 0.0039789, 0.00369609, 0.00342966, 0.00328288" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.00027612, -0.000164128, -9.42499e-05, -5.81541e-05, -4.38326e-05", \
            "-0.00039875, -0.00031251, -0.000197437, -0.000114747, -7.58044e-05", \
            "-0.000397692, -0.000370125, -0.000296204, -0.000186818, -0.000112022", \
            "-0.000122402, -0.000193857, -0.000245178, -0.000224808, -0.000152528", \
            "0.000882019, 0.000654308, 0.000367246, 9.29558e-05, -4.9936e-05" \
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
      capacitance : 0.00245446;
      rise_capacitance : 0.00246024;
      fall_capacitance : 0.00244869;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00278825;
      rise_capacitance : 0.00279982;
      fall_capacitance : 0.00277669;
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
            "0.21241, 0.23554, 0.291252, 0.439484, 0.846256", \
            "0.229452, 0.252516, 0.308233, 0.456457, 0.86318", \
            "0.269335, 0.292229, 0.347829, 0.496327, 0.903328", \
            "0.369793, 0.392367, 0.447574, 0.596191, 1.00384", \
            "0.570759, 0.595191, 0.652495, 0.80229, 1.21017" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0998578, 0.124129, 0.191146, 0.388136, 0.949663", \
            "0.0997596, 0.124164, 0.191062, 0.388068, 0.949577", \
            "0.0998958, 0.12416, 0.191115, 0.388037, 0.949536", \
            "0.102804, 0.126259, 0.191843, 0.388088, 0.949497", \
            "0.124264, 0.144613, 0.204751, 0.393914, 0.950616" \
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
            "0.350177, 0.381383, 0.451173, 0.621514, 1.06937", \
            "0.366118, 0.397292, 0.46711, 0.637445, 1.08522", \
            "0.404078, 0.435049, 0.504939, 0.67584, 1.124", \
            "0.516955, 0.547481, 0.617515, 0.790137, 1.24002", \
            "0.826367, 0.859309, 0.933305, 1.11063, 1.56512" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.127648, 0.149771, 0.208309, 0.37744, 0.860847", \
            "0.127648, 0.14981, 0.208314, 0.377336, 0.860745", \
            "0.127665, 0.149766, 0.208272, 0.377326, 0.860687", \
            "0.127807, 0.149969, 0.208436, 0.377321, 0.860649", \
            "0.139014, 0.159697, 0.214713, 0.378863, 0.860655" \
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
            "0.216136, 0.239347, 0.295239, 0.443403, 0.849887", \
            "0.232534, 0.255682, 0.311624, 0.459932, 0.866366", \
            "0.27405, 0.296901, 0.352604, 0.501306, 0.908221", \
            "0.382859, 0.405235, 0.460303, 0.608973, 1.0168", \
            "0.595383, 0.619777, 0.676392, 0.825404, 1.23315" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0998334, 0.124236, 0.191142, 0.388187, 0.949697", \
            "0.0997409, 0.124143, 0.191088, 0.388094, 0.949649", \
            "0.0997699, 0.12424, 0.191067, 0.388046, 0.949555", \
            "0.103094, 0.126325, 0.191776, 0.388051, 0.949487", \
            "0.131278, 0.149729, 0.206836, 0.394594, 0.950896" \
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
            "0.354533, 0.385877, 0.455768, 0.625884, 1.07353", \
            "0.369071, 0.400418, 0.470435, 0.640599, 1.08808", \
            "0.410406, 0.441359, 0.511362, 0.6824, 1.13042", \
            "0.541061, 0.571379, 0.641179, 0.814023, 1.26434", \
            "0.915932, 0.947732, 1.01961, 1.19549, 1.64961" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.127818, 0.14994, 0.208452, 0.377493, 0.860923", \
            "0.127747, 0.149848, 0.208354, 0.377424, 0.860843", \
            "0.12768, 0.149826, 0.208325, 0.377309, 0.860715", \
            "0.127759, 0.149916, 0.208403, 0.377322, 0.860604", \
            "0.135994, 0.1562, 0.211476, 0.377821, 0.86059" \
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
            "0.00945388, 0.00972994, 0.0102038, 0.0109766, 0.0125605", \
            "0.0094044, 0.00967405, 0.0101456, 0.0109218, 0.0125054", \
            "0.00934009, 0.00958816, 0.0100509, 0.0108601, 0.0124782", \
            "0.00946432, 0.00968026, 0.0101181, 0.0109692, 0.0126723", \
            "0.0102308, 0.0104242, 0.0108353, 0.0116955, 0.0134943" \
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
            "0.0179429, 0.0186473, 0.0200626, 0.0229305, 0.0296563", \
            "0.0178957, 0.0185996, 0.0200162, 0.0228856, 0.0296099", \
            "0.0179934, 0.0186773, 0.0200853, 0.022985, 0.029741", \
            "0.0190166, 0.0196502, 0.0210239, 0.0240072, 0.0308933", \
            "0.0230945, 0.0237406, 0.0251573, 0.028292, 0.0354472" \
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
            "0.00998847, 0.0102754, 0.0107651, 0.011529, 0.0130778", \
            "0.00994543, 0.0102262, 0.0107221, 0.0115049, 0.0130529", \
            "0.00986732, 0.0101147, 0.0105869, 0.0114215, 0.0130312", \
            "0.0100027, 0.0102139, 0.0106493, 0.0115196, 0.0132522", \
            "0.0108986, 0.011088, 0.0114945, 0.0123561, 0.0141769" \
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
            "0.0177969, 0.0185104, 0.019934, 0.0227871, 0.0294902", \
            "0.0177171, 0.0184305, 0.0198622, 0.0227223, 0.0294188", \
            "0.0177891, 0.0184718, 0.0198858, 0.0227956, 0.0295395", \
            "0.0190343, 0.0196526, 0.0210031, 0.0239894, 0.0309041", \
            "0.0242671, 0.0248851, 0.0262447, 0.0293066, 0.0364405" \
          );
        }
      }
    }
  }
}

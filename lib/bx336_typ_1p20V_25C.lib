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
      value : 77.7285;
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
      capacitance : 0.00301813;
      rise_capacitance : 0.00301777;
      fall_capacitance : 0.00301849;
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
            "0.019886, 0.028732, 0.051633, 0.116388, 0.298611", \
            "0.0327297, 0.0452907, 0.0686293, 0.133542, 0.315935", \
            "0.049197, 0.0715046, 0.108858, 0.176912, 0.359381", \
            "0.0703112, 0.107317, 0.172286, 0.281967, 0.472944", \
            "0.0949817, 0.153202, 0.259471, 0.449109, 0.752283" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0121824, 0.0238241, 0.056356, 0.14989, 0.41425", \
            "0.0217728, 0.0298567, 0.057164, 0.14989, 0.41425", \
            "0.0398013, 0.0534134, 0.0767254, 0.152937, 0.41425", \
            "0.0715019, 0.0956241, 0.135901, 0.204507, 0.421445", \
            "0.13134, 0.171301, 0.241527, 0.359776, 0.551789" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0183224, 0.0252789, 0.0431594, 0.0937529, 0.236231", \
            "0.0311573, 0.0421052, 0.0611245, 0.111844, 0.254427", \
            "0.0488452, 0.0687008, 0.101473, 0.157448, 0.300025", \
            "0.0738298, 0.107809, 0.166123, 0.262595, 0.419206", \
            "0.108536, 0.163591, 0.261943, 0.432631, 0.699307" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00922705, 0.0173977, 0.0411344, 0.109394, 0.302316", \
            "0.0181421, 0.0241434, 0.042584, 0.109393, 0.302315", \
            "0.0351386, 0.0458725, 0.063649, 0.11446, 0.302316", \
            "0.0663495, 0.0862879, 0.118244, 0.170333, 0.314866", \
            "0.126387, 0.16144, 0.219989, 0.313897, 0.458014" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00376118, 0.00389158, 0.00402954, 0.00411978, 0.0041601", \
            "0.00371826, 0.00377075, 0.00388794, 0.00403098, 0.0041217", \
            "0.00392851, 0.00387697, 0.00386405, 0.00393989, 0.00405689", \
            "0.00478355, 0.00456459, 0.00431427, 0.00411303, 0.00406407", \
            "0.00747061, 0.00696082, 0.00624598, 0.00542098, 0.00472522" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000566603, -0.000426222, -0.000302018, -0.000230682, -0.000200728", \
            "-0.000653259, -0.000575417, -0.000437187, -0.000304785, -0.000232673", \
            "-0.000472274, -0.000509871, -0.000491852, -0.000388369, -0.000281799", \
            "0.000359558, 0.00014118, -9.49739e-05, -0.000255179, -0.000270298", \
            "0.00302985, 0.00250629, 0.0017739, 0.000960803, 0.000327509" \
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
    area : 12.9024;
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
      capacitance : 0.00253953;
      rise_capacitance : 0.00254086;
      fall_capacitance : 0.0025382;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00287396;
      rise_capacitance : 0.00287808;
      fall_capacitance : 0.00286983;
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
            "0.132538, 0.14727, 0.182929, 0.277724, 0.537604", \
            "0.147695, 0.162363, 0.197998, 0.292877, 0.552799", \
            "0.184721, 0.199191, 0.234696, 0.329839, 0.590155", \
            "0.264468, 0.279231, 0.314933, 0.410055, 0.670562", \
            "0.405076, 0.421765, 0.459851, 0.556756, 0.819191" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0652173, 0.0809882, 0.124358, 0.251897, 0.615297", \
            "0.0652204, 0.0809896, 0.124344, 0.251863, 0.615252", \
            "0.0654954, 0.081194, 0.124426, 0.251861, 0.615234", \
            "0.0728342, 0.0870813, 0.127944, 0.252864, 0.615234", \
            "0.0942934, 0.106025, 0.141683, 0.26032, 0.618746" \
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
            "0.243315, 0.264558, 0.312113, 0.425849, 0.718883", \
            "0.257277, 0.278473, 0.326049, 0.439903, 0.732964", \
            "0.29599, 0.316919, 0.364506, 0.47917, 0.772979", \
            "0.415674, 0.436405, 0.484112, 0.600313, 0.896238", \
            "0.718539, 0.742802, 0.79714, 0.92335, 1.22836" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0869361, 0.100835, 0.137211, 0.241282, 0.537806", \
            "0.0869096, 0.100809, 0.137181, 0.241237, 0.537743", \
            "0.0869163, 0.100823, 0.137198, 0.24123, 0.537717", \
            "0.0874518, 0.101247, 0.13746, 0.241295, 0.537709", \
            "0.0999065, 0.113095, 0.147422, 0.246609, 0.537967" \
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
            "0.134888, 0.149695, 0.185487, 0.280293, 0.540014", \
            "0.150789, 0.165489, 0.201237, 0.296221, 0.55602", \
            "0.191735, 0.206169, 0.241669, 0.336953, 0.597352", \
            "0.280512, 0.294995, 0.330318, 0.425229, 0.685767", \
            "0.431334, 0.44849, 0.486557, 0.582517, 0.844627" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0652407, 0.0810084, 0.124381, 0.251931, 0.615328", \
            "0.065225, 0.0809947, 0.124351, 0.251885, 0.615283", \
            "0.0654817, 0.0811928, 0.124427, 0.25186, 0.615234", \
            "0.0744279, 0.0880444, 0.128317, 0.252986, 0.615226", \
            "0.10219, 0.112485, 0.145065, 0.26094, 0.61916" \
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
            "0.245886, 0.267224, 0.314849, 0.428409, 0.721266", \
            "0.260365, 0.281629, 0.329323, 0.443102, 0.735954", \
            "0.305491, 0.326339, 0.373865, 0.488656, 0.782521", \
            "0.44975, 0.470175, 0.517402, 0.633323, 0.929517", \
            "0.83429, 0.857598, 0.909783, 1.03162, 1.33345" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0869753, 0.100875, 0.137253, 0.24133, 0.537854", \
            "0.0869206, 0.100821, 0.137193, 0.241258, 0.537776", \
            "0.0869132, 0.100823, 0.137198, 0.241229, 0.537714", \
            "0.087083, 0.101006, 0.137351, 0.24127, 0.537699", \
            "0.0975551, 0.110196, 0.143674, 0.243083, 0.537733" \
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
            "0.0118491, 0.0122082, 0.0128358, 0.0138683, 0.0159863", \
            "0.0117849, 0.0121285, 0.0127522, 0.013807, 0.0159406", \
            "0.0117785, 0.0120819, 0.0126857, 0.0138065, 0.0160282", \
            "0.0122335, 0.0124954, 0.0130531, 0.0142074, 0.0165621", \
            "0.0138445, 0.0140655, 0.0145698, 0.0156975, 0.0181579" \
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
            "0.0243332, 0.0253747, 0.0275618, 0.032095, 0.0425828", \
            "0.0243341, 0.025368, 0.0275528, 0.0320995, 0.0425971", \
            "0.0249157, 0.0259042, 0.0280569, 0.0326761, 0.0432753", \
            "0.0283921, 0.0293131, 0.0313905, 0.0361017, 0.0469593", \
            "0.0384638, 0.0394843, 0.041774, 0.04693, 0.0584817" \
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
            "0.0125755, 0.0129506, 0.0136058, 0.0146354, 0.0167146", \
            "0.0125113, 0.0128625, 0.0135116, 0.0145878, 0.0166918", \
            "0.0124706, 0.0127678, 0.0133744, 0.0145316, 0.0167746", \
            "0.013003, 0.013253, 0.0137987, 0.01496, 0.0173565", \
            "0.0148717, 0.0150808, 0.0155708, 0.0166856, 0.0191527" \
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
            "0.0241159, 0.0251681, 0.0273674, 0.0318808, 0.042334", \
            "0.024057, 0.0250989, 0.0273008, 0.0318432, 0.042306", \
            "0.0247242, 0.025703, 0.027844, 0.0324733, 0.0430756", \
            "0.0289618, 0.029851, 0.0318711, 0.0365344, 0.0474162", \
            "0.0419572, 0.0429329, 0.0451157, 0.05004, 0.0613301" \
          );
        }
      }
    }
  }
}

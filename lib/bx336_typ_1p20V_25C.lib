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
      capacitance : 0.0032064;
      rise_capacitance : 0.003202;
      fall_capacitance : 0.00321081;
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
            "0.0206518, 0.0295359, 0.0523535, 0.117121, 0.299316", \
            "0.0343045, 0.0464782, 0.0697292, 0.134554, 0.316963", \
            "0.0519095, 0.0734027, 0.110145, 0.177996, 0.360503", \
            "0.0745175, 0.110346, 0.174369, 0.283288, 0.474058", \
            "0.101296, 0.157928, 0.262716, 0.451194, 0.753589" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0147676, 0.0255631, 0.0577659, 0.15106, 0.415374", \
            "0.0239901, 0.0316645, 0.0585292, 0.151089, 0.415333", \
            "0.0420611, 0.055063, 0.0778239, 0.154092, 0.41533", \
            "0.0745311, 0.0975782, 0.1371, 0.205327, 0.42249", \
            "0.135749, 0.174358, 0.243485, 0.360795, 0.552484" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0188053, 0.0258372, 0.0436396, 0.0941851, 0.236646", \
            "0.0322005, 0.042898, 0.0619244, 0.112624, 0.255189", \
            "0.0512094, 0.070307, 0.10256, 0.158294, 0.300905", \
            "0.0776428, 0.110521, 0.167912, 0.263727, 0.420099", \
            "0.114521, 0.168008, 0.26489, 0.434463, 0.700436" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0112561, 0.0192747, 0.0424286, 0.110341, 0.303124", \
            "0.0208361, 0.0254345, 0.0438005, 0.110318, 0.303165", \
            "0.0371676, 0.0471052, 0.0645708, 0.115249, 0.303144", \
            "0.0688856, 0.0880205, 0.11928, 0.170897, 0.315586", \
            "0.13016, 0.164071, 0.221526, 0.314689, 0.458387" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00410225, 0.00427695, 0.00446514, 0.00457206, 0.0046185", \
            "0.00420126, 0.00413335, 0.00428202, 0.00444174, 0.0045405", \
            "0.00434603, 0.0043087, 0.00427241, 0.00436805, 0.00450089", \
            "0.00517387, 0.00496919, 0.00473259, 0.00453987, 0.00450447", \
            "0.0078273, 0.00734086, 0.0066469, 0.0058375, 0.00515482" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000522004, -0.000384877, -0.000243876, -0.000167486, -0.000135337", \
            "-0.000622713, -0.000569258, -0.000416731, -0.000271466, -0.000192212", \
            "-0.000497881, -0.000526829, -0.000495705, -0.000374353, -0.000253353", \
            "0.000305777, 0.00010439, -0.000118094, -0.000262368, -0.000258442", \
            "0.00294164, 0.00244174, 0.00173136, 0.000935479, 0.000319573" \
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
    area : 16.128;
    cell_leakage_power : 218.704;
    leakage_power () {
      value : 191.962;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 187.792;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 268.448;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 189.285;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 249.312;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 225.423;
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
      capacitance : 0.00226952;
      rise_capacitance : 0.00228257;
      fall_capacitance : 0.00225647;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00280876;
      rise_capacitance : 0.0028079;
      fall_capacitance : 0.00280963;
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
            "0.108023, 0.121988, 0.156505, 0.250062, 0.509158", \
            "0.1239, 0.137906, 0.17239, 0.266059, 0.525234", \
            "0.160393, 0.174244, 0.20865, 0.302603, 0.562073", \
            "0.233311, 0.247641, 0.282492, 0.376626, 0.636219", \
            "0.35862, 0.375192, 0.412755, 0.508899, 0.771073" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0573557, 0.0732771, 0.117023, 0.245214, 0.608792", \
            "0.0571599, 0.0734407, 0.117152, 0.245168, 0.608807", \
            "0.0581656, 0.0738359, 0.117318, 0.245179, 0.608808", \
            "0.0658315, 0.0800394, 0.12082, 0.246269, 0.608825", \
            "0.0856503, 0.0976179, 0.133239, 0.25276, 0.612283" \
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
            "0.195308, 0.214894, 0.259091, 0.368565, 0.658422", \
            "0.21057, 0.230121, 0.274394, 0.384029, 0.673995", \
            "0.250872, 0.270272, 0.314776, 0.425262, 0.715873", \
            "0.371907, 0.391562, 0.436872, 0.549259, 0.841819", \
            "0.665835, 0.689751, 0.743051, 0.867825, 1.17195" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0726918, 0.0864731, 0.122748, 0.227087, 0.524361", \
            "0.0726354, 0.0863882, 0.122728, 0.227074, 0.524354", \
            "0.072723, 0.0865133, 0.122763, 0.227088, 0.524355", \
            "0.0744629, 0.0875695, 0.123163, 0.227203, 0.524352", \
            "0.0858526, 0.0990176, 0.133291, 0.23326, 0.524824" \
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
            "0.110166, 0.124313, 0.158917, 0.252425, 0.511351", \
            "0.126642, 0.140707, 0.175309, 0.269104, 0.528112", \
            "0.167283, 0.181103, 0.215564, 0.309661, 0.569205", \
            "0.246872, 0.260914, 0.29537, 0.389561, 0.649192", \
            "0.380061, 0.396932, 0.434259, 0.529627, 0.791842" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0571221, 0.0734169, 0.117146, 0.245198, 0.608852", \
            "0.0574424, 0.0734002, 0.117194, 0.245175, 0.608821", \
            "0.0579003, 0.0738416, 0.117264, 0.245167, 0.60881", \
            "0.0674985, 0.0809169, 0.121475, 0.246673, 0.608819", \
            "0.0918021, 0.102321, 0.135465, 0.253204, 0.612989" \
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
            "0.197004, 0.216704, 0.26091, 0.370075, 0.659715", \
            "0.212462, 0.232092, 0.276474, 0.385971, 0.675696", \
            "0.260204, 0.279506, 0.323998, 0.434713, 0.725434", \
            "0.408443, 0.42766, 0.472336, 0.584365, 0.877093", \
            "0.783486, 0.806693, 0.858331, 0.979371, 1.27954" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.072649, 0.0863951, 0.122733, 0.227093, 0.52438", \
            "0.0726144, 0.0863581, 0.122645, 0.22711, 0.524343", \
            "0.0727161, 0.0864938, 0.122748, 0.22709, 0.524352", \
            "0.0732335, 0.0869201, 0.122984, 0.22711, 0.52434", \
            "0.0841357, 0.0966577, 0.130181, 0.229926, 0.524378" \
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
            "0.0097912, 0.0100791, 0.0105914, 0.0114996, 0.0135419", \
            "0.00975189, 0.0100488, 0.0105514, 0.0114879, 0.0135502", \
            "0.00978093, 0.0100307, 0.0105464, 0.0115386, 0.013663", \
            "0.0102906, 0.01053, 0.0110208, 0.0120666, 0.0143049", \
            "0.0119143, 0.012114, 0.0125746, 0.0136176, 0.0159667" \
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
            "0.0196548, 0.0205991, 0.0225413, 0.0267338, 0.0369668", \
            "0.0196993, 0.0206335, 0.0225801, 0.0267902, 0.037038", \
            "0.0204225, 0.0213211, 0.0232623, 0.02756, 0.0378999", \
            "0.0241067, 0.024971, 0.0269041, 0.0313493, 0.0419311", \
            "0.0339615, 0.0349539, 0.0371714, 0.0421806, 0.0535759" \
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
            "0.0103385, 0.010653, 0.011191, 0.0120838, 0.0140842", \
            "0.0102759, 0.0105753, 0.0111192, 0.0120732, 0.0140998", \
            "0.0102639, 0.0105083, 0.0110331, 0.0120723, 0.0142162", \
            "0.0108352, 0.0110519, 0.0115335, 0.0125921, 0.0148725", \
            "0.0126637, 0.0128565, 0.0133005, 0.0143299, 0.0166843" \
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
            "0.0196231, 0.0205852, 0.0225352, 0.0266933, 0.0368863", \
            "0.0196149, 0.0205563, 0.022522, 0.0267203, 0.0369287", \
            "0.0205063, 0.0213935, 0.0233278, 0.0276481, 0.0379974", \
            "0.0251602, 0.0259848, 0.0278487, 0.0322383, 0.0428361", \
            "0.0378846, 0.0388454, 0.0409723, 0.0457906, 0.0569135" \
          );
        }
      }
    }
  }
}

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
      capacitance : 0.0030136;
      rise_capacitance : 0.00300947;
      fall_capacitance : 0.00301772;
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
            "0.0195138, 0.0284452, 0.0511664, 0.11591, 0.298092", \
            "0.0324487, 0.0452455, 0.0686029, 0.133393, 0.315746", \
            "0.0490108, 0.0714513, 0.108777, 0.176888, 0.35932", \
            "0.0701913, 0.107242, 0.172223, 0.281934, 0.472936", \
            "0.094932, 0.153153, 0.259449, 0.449096, 0.752271" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0141712, 0.0241104, 0.0566064, 0.149929, 0.4143", \
            "0.02359, 0.0310358, 0.0577706, 0.150025, 0.414289", \
            "0.0409913, 0.054112, 0.0773268, 0.153204, 0.414286", \
            "0.0720914, 0.0960637, 0.136183, 0.204703, 0.421555", \
            "0.131608, 0.171512, 0.241713, 0.359896, 0.551894" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0179309, 0.0248875, 0.0426719, 0.093215, 0.235673", \
            "0.0306526, 0.0417562, 0.0610313, 0.11169, 0.254229", \
            "0.0485768, 0.0684811, 0.101409, 0.157406, 0.299962", \
            "0.0737434, 0.107705, 0.166068, 0.262541, 0.419198", \
            "0.108514, 0.163522, 0.261892, 0.432592, 0.699293" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.010773, 0.0184713, 0.0416585, 0.109518, 0.302351", \
            "0.0206433, 0.0249668, 0.0433455, 0.109575, 0.302388", \
            "0.0363176, 0.0464937, 0.0643033, 0.114657, 0.302379", \
            "0.0666217, 0.0866057, 0.118526, 0.170512, 0.314973", \
            "0.126677, 0.161584, 0.220164, 0.314021, 0.458082" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00367686, 0.00381438, 0.0040011, 0.00409974, 0.0041421", \
            "0.00379528, 0.00370457, 0.0038331, 0.00397806, 0.0040677", \
            "0.00392697, 0.00388551, 0.00384269, 0.00392069, 0.00403649", \
            "0.00478338, 0.00456607, 0.00431607, 0.00410991, 0.00405687", \
            "0.00747076, 0.00696094, 0.00624634, 0.00542146, 0.00472402" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000529933, -0.000405486, -0.000271955, -0.00020167, -0.000172436", \
            "-0.000604004, -0.000564381, -0.000427826, -0.000296249, -0.000224821", \
            "-0.00046931, -0.000504956, -0.000487271, -0.000384211, -0.000278084", \
            "0.000362406, 0.000144048, -9.25949e-05, -0.000253203, -0.00026878", \
            "0.00303046, 0.00250696, 0.00177458, 0.000961503, 0.000328138" \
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
      capacitance : 0.00253611;
      rise_capacitance : 0.00254023;
      fall_capacitance : 0.002532;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00286967;
      rise_capacitance : 0.00287569;
      fall_capacitance : 0.00286366;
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
            "0.132355, 0.14712, 0.182735, 0.277526, 0.537393", \
            "0.147737, 0.162397, 0.198012, 0.29287, 0.55279", \
            "0.184811, 0.199241, 0.234748, 0.329855, 0.590158", \
            "0.264505, 0.27929, 0.31497, 0.410105, 0.670595", \
            "0.404998, 0.421708, 0.459838, 0.556753, 0.819182" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0655529, 0.0810786, 0.124385, 0.251966, 0.61532", \
            "0.065424, 0.0811909, 0.12447, 0.251906, 0.615287", \
            "0.0658304, 0.0814966, 0.124602, 0.251932, 0.615259", \
            "0.0732894, 0.0872953, 0.128048, 0.252952, 0.61526", \
            "0.0946566, 0.106454, 0.142016, 0.260391, 0.618784" \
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
            "0.24286, 0.264117, 0.311721, 0.425461, 0.718505", \
            "0.257062, 0.278275, 0.325902, 0.439776, 0.732868", \
            "0.295793, 0.316763, 0.364377, 0.479078, 0.772904", \
            "0.415512, 0.436253, 0.483994, 0.600219, 0.896166", \
            "0.718328, 0.74254, 0.796977, 0.923255, 1.2283" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0872374, 0.101084, 0.137475, 0.241359, 0.537844", \
            "0.0872739, 0.101016, 0.137434, 0.241323, 0.537802", \
            "0.0871419, 0.101173, 0.137385, 0.241387, 0.537764", \
            "0.087718, 0.101578, 0.137743, 0.241384, 0.53778", \
            "0.100273, 0.113352, 0.147727, 0.246777, 0.538013" \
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
            "0.134581, 0.149373, 0.185144, 0.279914, 0.539634", \
            "0.150774, 0.165425, 0.201187, 0.296139, 0.555934", \
            "0.191803, 0.206215, 0.241699, 0.336947, 0.597329", \
            "0.28055, 0.295037, 0.330391, 0.425273, 0.685805", \
            "0.431238, 0.448436, 0.486547, 0.582536, 0.844642" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0654302, 0.0812246, 0.124523, 0.251965, 0.615365", \
            "0.0654333, 0.0812706, 0.124526, 0.251951, 0.615313", \
            "0.0656632, 0.0814263, 0.124568, 0.251888, 0.615273", \
            "0.074956, 0.0884912, 0.128586, 0.253037, 0.615257", \
            "0.102484, 0.112821, 0.145375, 0.261079, 0.619176" \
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
            "0.245322, 0.266692, 0.314363, 0.427949, 0.720839", \
            "0.260025, 0.28133, 0.329067, 0.442876, 0.735752", \
            "0.305243, 0.326132, 0.373694, 0.488528, 0.782408", \
            "0.449561, 0.470019, 0.5173, 0.63325, 0.929461", \
            "0.834048, 0.857451, 0.909692, 1.03157, 1.33343" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0873731, 0.101078, 0.137437, 0.241449, 0.537925", \
            "0.0872916, 0.10111, 0.13737, 0.241411, 0.537848", \
            "0.0871815, 0.101163, 0.137372, 0.241391, 0.537761", \
            "0.0874743, 0.1012, 0.13756, 0.241429, 0.537746", \
            "0.0978224, 0.110567, 0.143956, 0.243263, 0.537801" \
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
            "0.0118553, 0.012206, 0.0128377, 0.0138707, 0.0159899", \
            "0.0117753, 0.0121275, 0.012751, 0.013807, 0.015943", \
            "0.0117712, 0.012069, 0.0126754, 0.0137962, 0.0160186", \
            "0.0122341, 0.0125017, 0.0130525, 0.0142082, 0.0165633", \
            "0.0138448, 0.0140671, 0.0145695, 0.0156975, 0.0181579" \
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
            "0.0243264, 0.0253657, 0.0275516, 0.032085, 0.0425735", \
            "0.0243185, 0.0253531, 0.0275375, 0.0320832, 0.0425814", \
            "0.0249089, 0.0258968, 0.0280489, 0.0326677, 0.0432673", \
            "0.0283829, 0.029306, 0.0313847, 0.0360965, 0.0469548", \
            "0.0384549, 0.039475, 0.0417662, 0.0469237, 0.0584774" \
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
            "0.0125878, 0.012955, 0.0136098, 0.0146383, 0.0167206", \
            "0.0125077, 0.0128648, 0.0135139, 0.0145892, 0.0166942", \
            "0.0124658, 0.012758, 0.0133701, 0.0145296, 0.0167734", \
            "0.0130191, 0.0132572, 0.0137989, 0.0149614, 0.0173577", \
            "0.0148726, 0.0150826, 0.0155707, 0.0166862, 0.0191539" \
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
            "0.0241137, 0.0251638, 0.0273616, 0.0318757, 0.0423315", \
            "0.0240352, 0.0250802, 0.0272823, 0.0318232, 0.0422861", \
            "0.0247133, 0.0256914, 0.0278326, 0.0324622, 0.0430648", \
            "0.0289555, 0.0298461, 0.031866, 0.0365298, 0.0474123", \
            "0.0419562, 0.0429203, 0.045109, 0.0500364, 0.0613282" \
          );
        }
      }
    }
  }
}

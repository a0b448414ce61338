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
      capacitance : 0.00320823;
      rise_capacitance : 0.0032038;
      fall_capacitance : 0.00321266;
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
            "0.0208874, 0.029751, 0.0525823, 0.117339, 0.299533", \
            "0.0347341, 0.046733, 0.069949, 0.134769, 0.317182", \
            "0.0525584, 0.0738553, 0.110435, 0.178212, 0.360721", \
            "0.07562, 0.11114, 0.174881, 0.283576, 0.474275", \
            "0.103007, 0.159186, 0.263559, 0.451694, 0.753866" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0149512, 0.0259298, 0.0580891, 0.151386, 0.415689", \
            "0.0242344, 0.0318607, 0.0587809, 0.151399, 0.415642", \
            "0.0423637, 0.0553307, 0.078002, 0.154372, 0.41564", \
            "0.0752739, 0.0980726, 0.137391, 0.205539, 0.42278", \
            "0.136959, 0.175226, 0.244012, 0.361106, 0.552693" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0189834, 0.0260165, 0.0438148, 0.0943566, 0.236816", \
            "0.0325616, 0.0431388, 0.0620949, 0.112793, 0.25536", \
            "0.0518437, 0.0707408, 0.1028, 0.158466, 0.301076", \
            "0.0786476, 0.111244, 0.168354, 0.26398, 0.420268", \
            "0.116173, 0.169183, 0.265666, 0.434911, 0.700677" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0116245, 0.0194886, 0.0426495, 0.110577, 0.30336", \
            "0.0209075, 0.0255862, 0.0440219, 0.110538, 0.303393", \
            "0.0373839, 0.0473086, 0.0646896, 0.11547, 0.30337", \
            "0.0695563, 0.0884372, 0.119524, 0.171045, 0.315793", \
            "0.131297, 0.164795, 0.22195, 0.314922, 0.458525" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00413476, 0.00431246, 0.00449658, 0.0046029, 0.0046497", \
            "0.00422782, 0.00416521, 0.00431394, 0.00447282, 0.0045717", \
            "0.00437668, 0.00433991, 0.00430325, 0.00439913, 0.00453089", \
            "0.00519769, 0.00499603, 0.00476187, 0.00457035, 0.00453567", \
            "0.00784198, 0.00736162, 0.00667294, 0.00586654, 0.00518482" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000437227, -0.000301828, -0.000162118, -8.63162e-05, -5.42874e-05", \
            "-0.000539303, -0.000487415, -0.000335023, -0.000190321, -0.000111198", \
            "-0.000417326, -0.000446067, -0.000414425, -0.000293107, -0.000172293", \
            "0.000379293, 0.000181709, -3.83583e-05, -0.000181537, -0.000177421", \
            "0.00300621, 0.00251252, 0.00180757, 0.00101488, 0.000400207" \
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
      capacitance : 0.00221765;
      rise_capacitance : 0.00221998;
      fall_capacitance : 0.00221533;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00320697;
      rise_capacitance : 0.0032077;
      fall_capacitance : 0.00320623;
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
            "0.112849, 0.126993, 0.161579, 0.255373, 0.514613", \
            "0.128766, 0.142812, 0.177446, 0.271301, 0.53062", \
            "0.16548, 0.179376, 0.213987, 0.30805, 0.567672", \
            "0.240241, 0.254608, 0.289603, 0.383806, 0.643531", \
            "0.369227, 0.385846, 0.423569, 0.519872, 0.781989" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0593861, 0.0752827, 0.118966, 0.246845, 0.610434", \
            "0.0594329, 0.075157, 0.118908, 0.246875, 0.610414", \
            "0.0597625, 0.0756755, 0.119021, 0.246855, 0.610432", \
            "0.0673332, 0.0816994, 0.122508, 0.247879, 0.610438", \
            "0.0877017, 0.0995911, 0.135244, 0.254516, 0.613762" \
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
            "0.20511, 0.225007, 0.269913, 0.380356, 0.670956", \
            "0.220409, 0.240271, 0.285234, 0.395815, 0.686522", \
            "0.260373, 0.280068, 0.325192, 0.436564, 0.727902", \
            "0.38107, 0.400913, 0.446688, 0.559828, 0.853071", \
            "0.677235, 0.701135, 0.754633, 0.879604, 1.18374" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0757013, 0.0895964, 0.125785, 0.230011, 0.527121", \
            "0.0757146, 0.0895354, 0.12576, 0.230081, 0.527132", \
            "0.0756973, 0.0896243, 0.125803, 0.230004, 0.527117", \
            "0.077203, 0.0903819, 0.126256, 0.230174, 0.527124", \
            "0.0888657, 0.102029, 0.136258, 0.23595, 0.527521" \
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
            "0.117082, 0.131266, 0.166107, 0.259802, 0.518799", \
            "0.133441, 0.147588, 0.1824, 0.276346, 0.535439", \
            "0.174378, 0.18822, 0.222894, 0.317172, 0.576838", \
            "0.256363, 0.270536, 0.305228, 0.399641, 0.659441", \
            "0.393681, 0.410667, 0.448267, 0.543932, 0.806314" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0593347, 0.0751705, 0.118842, 0.246891, 0.610453", \
            "0.0592118, 0.0753565, 0.11895, 0.24681, 0.610441", \
            "0.0598389, 0.0755799, 0.118957, 0.246872, 0.61043", \
            "0.0692311, 0.0827162, 0.123336, 0.248357, 0.610433", \
            "0.0938951, 0.104427, 0.13761, 0.255175, 0.614702" \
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
            "0.209197, 0.229243, 0.274186, 0.384277, 0.674558", \
            "0.224385, 0.244348, 0.289422, 0.399838, 0.690201", \
            "0.271285, 0.290908, 0.33606, 0.44766, 0.739042", \
            "0.418811, 0.438264, 0.483473, 0.596313, 0.889768", \
            "0.796259, 0.819492, 0.871277, 0.992542, 1.29299" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0758153, 0.0893742, 0.125831, 0.230118, 0.527164", \
            "0.0757563, 0.0894616, 0.125815, 0.230097, 0.527147", \
            "0.0757158, 0.0896365, 0.125815, 0.230041, 0.527119", \
            "0.0761192, 0.0899737, 0.126012, 0.230138, 0.527145", \
            "0.0871608, 0.0998178, 0.133257, 0.232798, 0.527158" \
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
            "0.0100811, 0.0103802, 0.0109014, 0.0118337, 0.0138971", \
            "0.0100464, 0.0103323, 0.0108614, 0.0118132, 0.0138934", \
            "0.0100847, 0.0103355, 0.0108562, 0.0118637, 0.0140062", \
            "0.0106177, 0.0108477, 0.0113421, 0.0124, 0.0146529", \
            "0.0122558, 0.0124546, 0.0129186, 0.0139729, 0.0163351" \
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
            "0.0207824, 0.0217384, 0.023725, 0.0279889, 0.0382807", \
            "0.0208451, 0.0217851, 0.0237704, 0.0280479, 0.0383535", \
            "0.0215283, 0.0224428, 0.0244209, 0.0287774, 0.0391711", \
            "0.0251637, 0.0260399, 0.0279954, 0.0324845, 0.0431141", \
            "0.035073, 0.0360739, 0.0383035, 0.0433334, 0.0547437" \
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
            "0.0104299, 0.0107636, 0.0113145, 0.0122311, 0.0142366", \
            "0.0103504, 0.0106484, 0.0112284, 0.0122007, 0.014233", \
            "0.0103292, 0.01059, 0.0111222, 0.0121827, 0.014341", \
            "0.0108881, 0.0111133, 0.0115978, 0.0126749, 0.0149745", \
            "0.0127176, 0.0129061, 0.0133594, 0.0144031, 0.0167755" \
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
            "0.0211595, 0.0221311, 0.0241331, 0.0283609, 0.038602", \
            "0.0211227, 0.0220827, 0.0240926, 0.0283577, 0.0386133", \
            "0.0219562, 0.0228482, 0.0248216, 0.0292027, 0.0396011", \
            "0.0265111, 0.0273467, 0.0292391, 0.0336802, 0.0443329", \
            "0.0393014, 0.0402721, 0.0424097, 0.0472496, 0.0584009" \
          );
        }
      }
    }
  }
}

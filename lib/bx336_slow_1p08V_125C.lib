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
      capacitance : 0.00302471;
      rise_capacitance : 0.00302079;
      fall_capacitance : 0.00302864;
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
            "0.0272509, 0.0409574, 0.076696, 0.177929, 0.46331", \
            "0.0443715, 0.0589705, 0.0947223, 0.196305, 0.481896", \
            "0.0704323, 0.096822, 0.14019, 0.241815, 0.52763", \
            "0.105925, 0.153463, 0.232537, 0.360949, 0.646685", \
            "0.150045, 0.229733, 0.36952, 0.602757, 0.959386" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0195636, 0.0377111, 0.0879818, 0.232368, 0.640876", \
            "0.0257592, 0.0403146, 0.0878388, 0.232392, 0.640857", \
            "0.048346, 0.0632257, 0.0974179, 0.232403, 0.640878", \
            "0.0900127, 0.117058, 0.160782, 0.259532, 0.640883", \
            "0.166176, 0.215771, 0.296934, 0.425986, 0.708152" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0249666, 0.0365507, 0.0662259, 0.150691, 0.388966", \
            "0.0418702, 0.054986, 0.0848806, 0.169647, 0.408047", \
            "0.068458, 0.0925239, 0.131693, 0.216445, 0.454987", \
            "0.107285, 0.150779, 0.2227, 0.338808, 0.577203", \
            "0.161518, 0.235999, 0.364708, 0.577105, 0.898957" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.01545, 0.0297329, 0.0689176, 0.182011, 0.501941", \
            "0.0222218, 0.032788, 0.0689564, 0.182035, 0.501965", \
            "0.0434663, 0.0553336, 0.0802462, 0.182043, 0.501946", \
            "0.0837235, 0.106475, 0.142479, 0.2144, 0.502019", \
            "0.15956, 0.203442, 0.272402, 0.378647, 0.583271" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00307285, 0.00321721, 0.00331161, 0.00336237, 0.00338278", \
            "0.00300746, 0.00308109, 0.00320132, 0.0032983, 0.0033482", \
            "0.00304821, 0.00306944, 0.00312038, 0.00323389, 0.00332439", \
            "0.00330977, 0.00323949, 0.00318796, 0.00319434, 0.0032735", \
            "0.00427007, 0.00403713, 0.00375722, 0.00349402, 0.00335308" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000267695, -0.0001523, -7.93739e-05, -4.16738e-05, -2.66977e-05", \
            "-0.000397833, -0.000306755, -0.000186666, -0.000100126, -5.93508e-05", \
            "-0.000400845, -0.000370126, -0.000291195, -0.000175927, -9.72548e-05", \
            "-0.000128348, -0.000197634, -0.000245584, -0.000219631, -0.000141318", \
            "0.000872181, 0.000647244, 0.000363062, 9.26232e-05, -4.43794e-05" \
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
    cell_leakage_power : 877.876;
    leakage_power () {
      value : 1208.32;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 1259.58;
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
      capacitance : 0.00250128;
      rise_capacitance : 0.00257958;
      fall_capacitance : 0.00242298;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00249673;
      rise_capacitance : 0.00249869;
      fall_capacitance : 0.00249478;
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
            "0.20122, 0.223745, 0.2785, 0.425585, 0.831373", \
            "0.220003, 0.242488, 0.297291, 0.444473, 0.850262", \
            "0.261616, 0.283976, 0.338755, 0.486319, 0.892436", \
            "0.362157, 0.384366, 0.438929, 0.586731, 0.993593", \
            "0.559273, 0.583543, 0.640519, 0.789924, 1.19753" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0961179, 0.120722, 0.187921, 0.385319, 0.947048", \
            "0.0961669, 0.120736, 0.187987, 0.385294, 0.94698", \
            "0.0962867, 0.12074, 0.18801, 0.385271, 0.946952", \
            "0.0994879, 0.123135, 0.188871, 0.385348, 0.946941", \
            "0.12091, 0.141631, 0.201765, 0.391307, 0.948211" \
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
            "0.32319, 0.352979, 0.420326, 0.587927, 1.03369", \
            "0.339818, 0.369637, 0.437109, 0.604821, 1.05059", \
            "0.378385, 0.408039, 0.475727, 0.644157, 1.09042", \
            "0.49227, 0.521684, 0.589799, 0.760064, 1.20808", \
            "0.798866, 0.831148, 0.904077, 1.07998, 1.53304" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.119518, 0.141628, 0.200272, 0.369636, 0.853608", \
            "0.119509, 0.141607, 0.20017, 0.369655, 0.853554", \
            "0.11958, 0.141687, 0.200278, 0.369613, 0.853527", \
            "0.119836, 0.141919, 0.20039, 0.369656, 0.853525", \
            "0.131946, 0.152551, 0.20769, 0.371722, 0.853544" \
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
            "0.198998, 0.221564, 0.276401, 0.423385, 0.829111", \
            "0.215736, 0.238285, 0.293155, 0.440307, 0.845964", \
            "0.257707, 0.279993, 0.334773, 0.48244, 0.888601", \
            "0.365009, 0.387008, 0.441266, 0.588955, 0.995984", \
            "0.568729, 0.592725, 0.648755, 0.797282, 1.20489" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0960967, 0.120791, 0.188016, 0.38543, 0.947203", \
            "0.0961874, 0.120683, 0.187968, 0.385313, 0.947067", \
            "0.0962318, 0.120843, 0.187946, 0.385283, 0.946973", \
            "0.100449, 0.123659, 0.189021, 0.385344, 0.946923", \
            "0.126803, 0.145385, 0.203169, 0.391948, 0.948625" \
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
            "0.324023, 0.353882, 0.421173, 0.588564, 1.03433", \
            "0.339292, 0.36916, 0.436618, 0.604116, 1.04983", \
            "0.381812, 0.411393, 0.479081, 0.647581, 1.09392", \
            "0.514995, 0.544156, 0.611997, 0.782413, 1.23092", \
            "0.88774, 0.919158, 0.990116, 1.16422, 1.61672" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.119461, 0.141573, 0.20024, 0.369603, 0.85354", \
            "0.119473, 0.141579, 0.200181, 0.369639, 0.853532", \
            "0.119444, 0.141605, 0.200239, 0.369642, 0.853524", \
            "0.119764, 0.141898, 0.200428, 0.36964, 0.853522", \
            "0.129547, 0.149524, 0.204577, 0.370343, 0.853526" \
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
            "0.00901976, 0.009265, 0.00968361, 0.0103849, 0.0118985", \
            "0.00896347, 0.00920663, 0.00963053, 0.0103444, 0.0118606", \
            "0.00893689, 0.00916264, 0.00958568, 0.01034, 0.0118929", \
            "0.00909081, 0.00929405, 0.00970618, 0.0105149, 0.0121615", \
            "0.0098556, 0.0100403, 0.0104349, 0.0112687, 0.0130289" \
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
            "0.0165688, 0.0172232, 0.0185367, 0.0212818, 0.0279178", \
            "0.0165117, 0.0171665, 0.0184858, 0.0212392, 0.0278793", \
            "0.0166034, 0.0172409, 0.0185618, 0.0213579, 0.0280376", \
            "0.0176656, 0.0182632, 0.0195698, 0.0224646, 0.0292815", \
            "0.0217411, 0.0223627, 0.0237385, 0.026814, 0.0339202" \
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
            "0.00953708, 0.00978877, 0.0102102, 0.0108953, 0.0123942", \
            "0.00948515, 0.00973213, 0.0101638, 0.0108712, 0.0123693", \
            "0.00939548, 0.00961384, 0.0100375, 0.0108093, 0.0123702", \
            "0.00954331, 0.0097351, 0.010135, 0.0109524, 0.0126312", \
            "0.0104375, 0.0106126, 0.0109918, 0.0118095, 0.0135796" \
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
            "0.0162754, 0.0169329, 0.0182408, 0.02096, 0.0275783", \
            "0.0162214, 0.0168797, 0.0181982, 0.0209274, 0.0275442", \
            "0.0163437, 0.0169743, 0.0182892, 0.0210788, 0.0277467", \
            "0.0176964, 0.0182758, 0.0195537, 0.0224367, 0.0292687", \
            "0.02295, 0.0235503, 0.0248719, 0.0278644, 0.0349217" \
          );
        }
      }
    }
  }
}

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
      capacitance : 0.0031412;
      rise_capacitance : 0.00313688;
      fall_capacitance : 0.00314551;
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
            "0.0197777, 0.0287226, 0.0514641, 0.116236, 0.298424", \
            "0.032866, 0.0455482, 0.0688914, 0.1337, 0.316074", \
            "0.0496192, 0.0719001, 0.109107, 0.177173, 0.359633", \
            "0.071039, 0.107878, 0.172693, 0.282261, 0.473225", \
            "0.0961543, 0.154077, 0.260113, 0.449557, 0.752591" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0142684, 0.0244098, 0.0568207, 0.150128, 0.414487", \
            "0.0236075, 0.0311339, 0.0578782, 0.150211, 0.414468", \
            "0.0411831, 0.0542769, 0.0773859, 0.153342, 0.414466", \
            "0.072494, 0.096324, 0.136327, 0.204787, 0.421705", \
            "0.132353, 0.171981, 0.242014, 0.360028, 0.551967" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0181483, 0.0251359, 0.0429312, 0.0934784, 0.235938", \
            "0.0309983, 0.0420326, 0.0612631, 0.11194, 0.254489", \
            "0.0491217, 0.0688829, 0.101702, 0.157638, 0.300214", \
            "0.07456, 0.10828, 0.166472, 0.262827, 0.419433", \
            "0.109646, 0.16439, 0.262501, 0.433002, 0.69957" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0107764, 0.0186277, 0.0417962, 0.109665, 0.302479", \
            "0.0206637, 0.0250107, 0.043399, 0.109703, 0.302522", \
            "0.0364835, 0.0465797, 0.0643161, 0.11474, 0.302511", \
            "0.0669919, 0.0868062, 0.118635, 0.17055, 0.315056", \
            "0.127285, 0.162014, 0.220378, 0.314105, 0.458099" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00375592, 0.00390549, 0.00409626, 0.00419886, 0.0042441", \
            "0.00386911, 0.00378456, 0.00392094, 0.00407274, 0.0041661", \
            "0.00400303, 0.00396305, 0.00392345, 0.00400865, 0.00413129", \
            "0.00485349, 0.00463899, 0.00439251, 0.00419103, 0.00414567", \
            "0.00753452, 0.00702922, 0.00631882, 0.0054979, 0.00480562" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000524566, -0.000393876, -0.000255436, -0.000182124, -0.000151589", \
            "-0.000606575, -0.000561825, -0.000418107, -0.000280213, -0.000205363", \
            "-0.000474847, -0.000508005, -0.000485136, -0.000374319, -0.000261795", \
            "0.000351176, 0.000136635, -9.61453e-05, -0.000250842, -0.000258414", \
            "0.00301328, 0.00249435, 0.00176656, 0.000958018, 0.000330928" \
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
      capacitance : 0.00259084;
      rise_capacitance : 0.0026711;
      fall_capacitance : 0.00251058;
      max_transition : 1.1;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00258134;
      rise_capacitance : 0.00257783;
      fall_capacitance : 0.00258485;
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
            "0.126579, 0.140918, 0.176029, 0.270158, 0.529482", \
            "0.143454, 0.157795, 0.19288, 0.287167, 0.546579", \
            "0.180898, 0.195078, 0.230088, 0.32468, 0.584502", \
            "0.259432, 0.273992, 0.309398, 0.404153, 0.664255", \
            "0.395601, 0.412369, 0.450529, 0.547338, 0.809739" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0631612, 0.0791602, 0.122644, 0.250309, 0.613807", \
            "0.0633904, 0.0792247, 0.122665, 0.250317, 0.613783", \
            "0.0636874, 0.0792413, 0.122635, 0.250333, 0.613775", \
            "0.0710556, 0.0855188, 0.126416, 0.251371, 0.613795", \
            "0.09265, 0.104622, 0.140332, 0.258732, 0.617383" \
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
            "0.224667, 0.245012, 0.290851, 0.402456, 0.693828", \
            "0.239434, 0.259757, 0.305699, 0.417509, 0.709006", \
            "0.278691, 0.298788, 0.344846, 0.457588, 0.749859", \
            "0.398998, 0.419116, 0.465635, 0.580069, 0.874465", \
            "0.698554, 0.722401, 0.776131, 0.901574, 1.20607" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0816287, 0.0955128, 0.13175, 0.235953, 0.532736", \
            "0.0816314, 0.0955143, 0.131808, 0.235935, 0.532733", \
            "0.0817664, 0.0955523, 0.131833, 0.235967, 0.53272", \
            "0.0826516, 0.0962156, 0.132166, 0.236006, 0.532711", \
            "0.0950019, 0.108091, 0.142323, 0.241833, 0.533073" \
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
            "0.124695, 0.139096, 0.174176, 0.268191, 0.527402", \
            "0.14115, 0.155414, 0.190546, 0.28477, 0.544078", \
            "0.182232, 0.196298, 0.231236, 0.325851, 0.585742", \
            "0.267411, 0.281664, 0.316578, 0.411124, 0.671178", \
            "0.411115, 0.428033, 0.46571, 0.561451, 0.82362" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0632834, 0.0790557, 0.122581, 0.250371, 0.613861", \
            "0.0632043, 0.0792281, 0.122674, 0.250284, 0.613812", \
            "0.0637081, 0.0794134, 0.122702, 0.250323, 0.613785", \
            "0.0726445, 0.0864038, 0.126745, 0.251642, 0.613781", \
            "0.0984267, 0.108905, 0.142031, 0.258896, 0.617789" \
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
            "0.224906, 0.245275, 0.291036, 0.402377, 0.693682", \
            "0.240393, 0.26072, 0.306636, 0.418269, 0.709655", \
            "0.286855, 0.306845, 0.352804, 0.465601, 0.75799", \
            "0.432969, 0.452715, 0.498659, 0.612724, 0.907292", \
            "0.813903, 0.837033, 0.88881, 1.01009, 1.31101" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0816314, 0.0955121, 0.131746, 0.235951, 0.532725", \
            "0.0817034, 0.0955002, 0.131841, 0.235938, 0.53273", \
            "0.0818, 0.0956098, 0.131893, 0.235951, 0.532709", \
            "0.0820853, 0.0958786, 0.132083, 0.236005, 0.532726", \
            "0.092833, 0.105378, 0.138934, 0.238271, 0.532742" \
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
            "0.0113347, 0.0116592, 0.0122324, 0.0131929, 0.0152399", \
            "0.0112848, 0.0115995, 0.0121616, 0.013152, 0.0152182", \
            "0.0112578, 0.0115413, 0.012104, 0.0131655, 0.0153202", \
            "0.0117225, 0.0119743, 0.0124956, 0.0136095, 0.0159069", \
            "0.013268, 0.0134804, 0.0139747, 0.0150831, 0.0175075" \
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
            "0.0224833, 0.0234665, 0.0255166, 0.029861, 0.040206", \
            "0.0224655, 0.0234431, 0.0254982, 0.0298656, 0.0402289", \
            "0.0230829, 0.0240163, 0.0260564, 0.0305153, 0.0409876", \
            "0.0266393, 0.0275192, 0.0295185, 0.0340993, 0.0448365", \
            "0.0366226, 0.0376228, 0.0398706, 0.0449479, 0.0564336" \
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
            "0.0120402, 0.0123724, 0.0129399, 0.0138678, 0.0158854", \
            "0.0119606, 0.0122724, 0.0128428, 0.0138291, 0.0158722", \
            "0.0118953, 0.012163, 0.0127166, 0.0137974, 0.0159742", \
            "0.0124375, 0.0126742, 0.0131753, 0.0142748, 0.0166017", \
            "0.0142831, 0.014482, 0.0149449, 0.0160099, 0.0184135" \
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
            "0.022102, 0.0230884, 0.0251299, 0.0294343, 0.039745", \
            "0.0220955, 0.0230726, 0.0251256, 0.029466, 0.0397911", \
            "0.0228738, 0.0237974, 0.0258166, 0.0302698, 0.0407345", \
            "0.0272915, 0.028137, 0.030069, 0.0345862, 0.0453195", \
            "0.040183, 0.041141, 0.0432839, 0.048143, 0.0593368" \
          );
        }
      }
    }
  }
}

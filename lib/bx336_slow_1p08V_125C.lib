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
      capacitance : 0.00309189;
      rise_capacitance : 0.00308796;
      fall_capacitance : 0.00309581;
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
            "0.0289147, 0.0426927, 0.0784086, 0.179661, 0.465062", \
            "0.0464349, 0.0606421, 0.0964358, 0.198034, 0.483632", \
            "0.0739892, 0.0993019, 0.141852, 0.243498, 0.52935", \
            "0.111951, 0.157679, 0.235226, 0.362582, 0.648369", \
            "0.159729, 0.236734, 0.374049, 0.605424, 0.961018" \
          );
        }
        rise_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0209135, 0.03983, 0.0897776, 0.234193, 0.642719", \
            "0.0269496, 0.0415895, 0.0897958, 0.234249, 0.64273", \
            "0.0504237, 0.0643698, 0.0989297, 0.234226, 0.642734", \
            "0.0934135, 0.119183, 0.161863, 0.260817, 0.642726", \
            "0.171995, 0.219639, 0.299167, 0.427156, 0.709543" \
          );
        }
        cell_fall (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.026461, 0.0379746, 0.0676748, 0.152151, 0.390433", \
            "0.0438427, 0.0563706, 0.0863269, 0.171095, 0.409511", \
            "0.0718366, 0.0946718, 0.133117, 0.217855, 0.456435", \
            "0.112851, 0.154691, 0.225143, 0.340243, 0.578624", \
            "0.170624, 0.242479, 0.368876, 0.579516, 0.900359" \
          );
        }
        fall_transition (bx336_delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0172219, 0.0314376, 0.0704324, 0.183406, 0.503404", \
            "0.022841, 0.0336935, 0.0702789, 0.183488, 0.503407", \
            "0.0446144, 0.0561251, 0.0812718, 0.183443, 0.503398", \
            "0.0864164, 0.10815, 0.143313, 0.215315, 0.503452", \
            "0.164868, 0.2068, 0.274185, 0.379513, 0.584253" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00341185, 0.00354269, 0.00363809, 0.00369079, 0.00371218", \
            "0.00331501, 0.00340178, 0.00352402, 0.00362533, 0.0036776", \
            "0.00335611, 0.00337429, 0.00343487, 0.00355519, 0.00365163", \
            "0.00360035, 0.00353827, 0.0034935, 0.00350732, 0.00359534", \
            "0.00453944, 0.00432196, 0.00405357, 0.0037988, 0.00366628" \
          );
        }
        fall_power (bx336_energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.42, 1.1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000186627, -7.59714e-05, -2.22234e-06, 3.6739e-05, 5.24455e-05", \
            "-0.000335708, -0.000238368, -0.000115484, -2.51532e-05, 1.78768e-05", \
            "-0.000349582, -0.000313663, -0.0002282, -0.000106128, -2.25945e-05", \
            "-9.02296e-05, -0.000152034, -0.000192484, -0.000158113, -7.16742e-05", \
            "0.000889801, 0.000678619, 0.000405789, 0.000144623, 1.70321e-05" \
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
}

/* Liberty of DFFHQNx3_ASAP7_75t_R at tt (0.70 V, 25 C), written by tocsin run (tocsin/cli.py)
   run 20261220T204951Z-ab70f0d9-669df49a: every figure is from ngspice 45 binary a99b287a8975aacd on the kit's .sp netlist */
library (tocsin_DFFHQNx3_ASAP7_75t_R_tt) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_operating_conditions : PVT_0P70V_25C;
  default_max_transition : 320.0;
  operating_conditions (PVT_0P70V_25C) {
    process : 1;
    temperature : 25.0;
    voltage : 0.7;
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "5, 10, 20, 40, 80, 160, 320" \
    );
    index_2 ( \
      "0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08" \
    );
  }
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "5, 10, 20, 40, 80, 160, 320" \
    );
    index_2 ( \
      "5, 10, 20, 40, 80, 160, 320" \
    );
  }
  cell (DFFHQNx3_ASAP7_75t_R) {
    area : 0.32076;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.4001;
      rise_capacitance : 0.4001;
      fall_capacitance : 0.3891;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.512;
      rise_capacitance : 0.512;
      fall_capacitance : 0.5005;
    }
    pin (QN) {
      direction : output;
      max_capacitance : 46.08;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ( \
            "5, 10, 20, 40, 80, 160, 320" \
          );
          index_2 ( \
            "0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08" \
          );
          values ( \
            "59.392, 62.463, 67.481, 75.267, 87.398, 106.596, 140.071", \
            "60.878, 63.949, 68.965, 76.751, 88.883, 108.081, 141.555", \
            "63.892, 66.963, 71.979, 79.765, 91.897, 111.095, 144.570", \
            "69.567, 72.638, 77.655, 85.441, 97.573, 116.772, 150.246", \
            "78.386, 81.457, 86.475, 94.263, 106.396, 125.594, 159.069", \
            "90.888, 93.958, 98.977, 106.764, 118.896, 138.093, 171.568", \
            "108.256, 111.328, 116.351, 124.140, 136.278, 155.478, 188.954" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ( \
            "5, 10, 20, 40, 80, 160, 320" \
          );
          index_2 ( \
            "0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08" \
          );
          values ( \
            "20.795, 24.191, 29.967, 39.874, 56.979, 89.538, 155.183", \
            "20.821, 24.172, 29.951, 39.886, 56.989, 89.538, 155.183", \
            "20.806, 24.186, 29.960, 39.881, 56.985, 89.540, 155.184", \
            "20.824, 24.175, 29.955, 39.888, 56.991, 89.540, 155.184", \
            "20.816, 24.201, 29.974, 39.889, 56.992, 89.546, 155.188", \
            "20.840, 24.217, 29.995, 39.900, 57.002, 89.548, 155.189", \
            "20.879, 24.232, 30.001, 39.932, 57.027, 89.571, 155.201" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ( \
            "5, 10, 20, 40, 80, 160, 320" \
          );
          index_2 ( \
            "0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08" \
          );
          values ( \
            "66.805, 69.983, 75.256, 83.602, 96.026, 114.429, 144.767", \
            "68.312, 71.491, 76.764, 85.109, 97.534, 115.936, 146.274", \
            "71.371, 74.549, 79.822, 88.166, 100.591, 118.994, 149.333", \
            "77.207, 80.385, 85.656, 93.999, 106.425, 124.829, 155.168", \
            "86.195, 89.372, 94.642, 102.983, 115.408, 133.813, 164.154", \
            "98.935, 102.115, 107.394, 115.733, 128.157, 146.563, 176.906", \
            "116.531, 119.713, 124.982, 133.320, 145.747, 164.161, 194.512" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ( \
            "5, 10, 20, 40, 80, 160, 320" \
          );
          index_2 ( \
            "0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08" \
          );
          values ( \
            "25.596, 28.452, 33.683, 42.114, 55.997, 81.628, 131.947", \
            "25.586, 28.443, 33.674, 42.103, 56.005, 81.625, 131.950", \
            "25.595, 28.449, 33.677, 42.108, 56.004, 81.626, 131.951", \
            "25.596, 28.460, 33.676, 42.117, 56.010, 81.629, 131.952", \
            "25.595, 28.458, 33.676, 42.117, 56.014, 81.631, 131.954", \
            "25.656, 28.508, 33.737, 42.159, 56.055, 81.657, 131.966", \
            "25.626, 28.486, 33.719, 42.169, 56.072, 81.691, 131.994" \
          );
        }
      }
    }
  }
}

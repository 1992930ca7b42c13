/* Liberty of DFFHQNx3_ASAP7_75t_R at tt (0.70 V, 25 C), written by tocsin run (tocsin/cli.py)
   run 20261220T001324Z-8c13eb1e: every figure is from ngspice 45 binary a99b287a8975aacd on the kit's .sp netlist */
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
            "59.466, 62.539, 67.559, 75.359, 87.510, 106.704, 140.178", \
            "60.951, 64.023, 69.043, 76.844, 88.995, 108.188, 141.662", \
            "63.966, 67.038, 72.058, 79.858, 92.009, 111.203, 144.677", \
            "69.641, 72.714, 77.734, 85.534, 97.685, 116.880, 150.353", \
            "78.460, 81.533, 86.554, 94.355, 106.507, 125.701, 159.175", \
            "90.959, 94.032, 99.053, 106.853, 119.003, 138.198, 171.672", \
            "108.320, 111.394, 116.419, 124.222, 136.377, 155.573, 189.048" \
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
            "20.825, 24.214, 30.015, 39.927, 57.023, 89.570, 155.184", \
            "20.850, 24.202, 30.014, 39.935, 57.029, 89.570, 155.182", \
            "20.840, 24.206, 30.005, 39.932, 57.026, 89.570, 155.184", \
            "20.853, 24.205, 30.017, 39.937, 57.030, 89.571, 155.184", \
            "20.849, 24.220, 30.019, 39.940, 57.032, 89.576, 155.188", \
            "20.860, 24.245, 30.048, 39.942, 57.037, 89.579, 155.189", \
            "20.905, 24.257, 30.056, 39.977, 57.063, 89.599, 155.200" \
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
            "66.807, 69.984, 75.257, 83.600, 96.026, 114.430, 144.768", \
            "68.314, 71.492, 76.765, 85.106, 97.533, 115.936, 146.275", \
            "71.372, 74.550, 79.823, 88.164, 100.591, 118.995, 149.334", \
            "77.208, 80.386, 85.657, 93.997, 106.425, 124.829, 155.169", \
            "86.196, 89.373, 94.643, 102.981, 115.408, 133.813, 164.155", \
            "98.936, 102.116, 107.395, 115.732, 128.157, 146.563, 176.907", \
            "116.532, 119.714, 124.982, 133.319, 145.747, 164.162, 194.513" \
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
            "25.596, 28.451, 33.678, 42.113, 55.996, 81.628, 131.949", \
            "25.585, 28.443, 33.669, 42.101, 56.005, 81.625, 131.952", \
            "25.595, 28.448, 33.672, 42.106, 56.004, 81.627, 131.952", \
            "25.595, 28.459, 33.672, 42.115, 56.009, 81.629, 131.954", \
            "25.594, 28.457, 33.673, 42.116, 56.014, 81.631, 131.955", \
            "25.657, 28.507, 33.734, 42.158, 56.055, 81.657, 131.967", \
            "25.625, 28.485, 33.717, 42.168, 56.072, 81.691, 131.995" \
          );
        }
      }
    }
  }
}

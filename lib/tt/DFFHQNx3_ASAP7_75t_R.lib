/* Liberty of DFFHQNx3_ASAP7_75t_R at tt (0.70 V, 25 C), written by tocsin run (tocsin/cli.py)
   run 20261219T215321Z-a365bcb9: every figure is from ngspice 45 binary a99b287a8975aacd on the kit's .sp netlist */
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
      capacitance : 0.4698;
      rise_capacitance : 0.4698;
      fall_capacitance : 0.4688;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5449;
      rise_capacitance : 0.5449;
      fall_capacitance : 0.5424;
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
            "59.466, 62.539, 67.559, 75.359, 87.510, 106.703, 140.178", \
            "60.951, 64.023, 69.043, 76.843, 88.994, 108.188, 141.661", \
            "63.966, 67.038, 72.057, 79.857, 92.008, 111.203, 144.677", \
            "69.641, 72.713, 77.733, 85.533, 97.685, 116.879, 150.353", \
            "78.459, 81.531, 86.552, 94.354, 106.506, 125.700, 159.174", \
            "90.957, 94.030, 99.051, 106.851, 119.001, 138.196, 171.670", \
            "108.317, 111.391, 116.416, 124.219, 136.373, 155.570, 189.046" \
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
            "20.853, 24.205, 30.016, 39.937, 57.030, 89.571, 155.183", \
            "20.849, 24.220, 30.019, 39.940, 57.032, 89.576, 155.188", \
            "20.860, 24.245, 30.048, 39.942, 57.037, 89.579, 155.189", \
            "20.908, 24.260, 30.070, 39.976, 57.062, 89.599, 155.199" \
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
            "66.806, 69.984, 75.257, 83.600, 96.026, 114.429, 144.768", \
            "68.313, 71.491, 76.765, 85.106, 97.532, 115.936, 146.274", \
            "71.371, 74.549, 79.822, 88.163, 100.590, 118.994, 149.333", \
            "77.206, 80.384, 85.655, 93.996, 106.423, 124.827, 155.167", \
            "86.193, 89.371, 94.641, 102.979, 115.405, 133.811, 164.152", \
            "98.934, 102.114, 107.393, 115.730, 128.155, 146.561, 176.905", \
            "116.534, 119.712, 124.986, 133.321, 145.749, 164.163, 194.514" \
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
            "25.656, 28.507, 33.733, 42.158, 56.055, 81.657, 131.967", \
            "25.615, 28.479, 33.711, 42.163, 56.076, 81.691, 131.996" \
          );
        }
      }
    }
  }
}

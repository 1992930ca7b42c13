/* Liberty of DFFHQNx1_ASAP7_75t_R at tt (0.70 V, 25 C), written by tocsin run (tocsin/cli.py)
   run 20261220T054527Z-99b8b357-735acd92: every figure is from ngspice 45 binary a99b287a8975aacd on the kit's .sp netlist */
library (tocsin_DFFHQNx1_ASAP7_75t_R_tt) {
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
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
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
      capacitance : 0.4003;
      rise_capacitance : 0.4003;
      fall_capacitance : 0.3893;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5119;
      rise_capacitance : 0.5119;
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
            "48.849, 53.910, 62.096, 75.763, 100.047, 146.992, 240.340", \
            "50.330, 55.391, 63.577, 77.245, 101.528, 148.473, 241.821", \
            "53.329, 58.390, 66.577, 80.244, 104.528, 151.472, 244.820", \
            "58.976, 64.038, 72.225, 85.892, 110.175, 157.120, 250.468", \
            "67.726, 72.792, 80.982, 94.649, 118.932, 165.877, 259.226", \
            "80.094, 85.165, 93.357, 107.024, 131.304, 178.249, 271.599", \
            "97.240, 102.315, 110.510, 124.185, 148.471, 195.417, 288.766" \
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
            "18.453, 25.482, 38.076, 62.161, 110.956, 210.628, 413.038", \
            "18.445, 25.479, 38.077, 62.161, 110.953, 210.627, 413.037", \
            "18.449, 25.478, 38.078, 62.160, 110.956, 210.628, 413.038", \
            "18.443, 25.479, 38.078, 62.162, 110.955, 210.629, 413.038", \
            "18.465, 25.493, 38.087, 62.172, 110.963, 210.631, 413.039", \
            "18.475, 25.508, 38.095, 62.182, 110.962, 210.628, 413.039", \
            "18.493, 25.527, 38.119, 62.212, 110.984, 210.641, 413.038" \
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
            "48.162, 53.689, 62.411, 75.384, 96.981, 137.062, 215.855", \
            "49.664, 55.190, 63.912, 76.885, 98.482, 138.562, 217.356", \
            "52.683, 58.209, 66.932, 79.906, 101.503, 141.584, 220.378", \
            "58.423, 63.949, 72.673, 85.651, 107.249, 147.331, 226.126", \
            "67.382, 72.901, 81.622, 94.603, 116.205, 156.290, 235.086", \
            "80.103, 85.618, 94.341, 107.333, 128.948, 169.038, 247.837", \
            "97.943, 103.437, 112.145, 125.135, 146.755, 186.850, 265.659" \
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
            "19.656, 26.079, 36.408, 55.200, 92.327, 168.855, 326.345", \
            "19.674, 26.059, 36.408, 55.204, 92.328, 168.858, 326.345", \
            "19.670, 26.079, 36.416, 55.207, 92.330, 168.857, 326.346", \
            "19.713, 26.097, 36.433, 55.222, 92.336, 168.862, 326.346", \
            "19.724, 26.111, 36.449, 55.230, 92.340, 168.863, 326.347", \
            "19.773, 26.177, 36.513, 55.277, 92.371, 168.879, 326.353", \
            "19.820, 26.226, 36.539, 55.289, 92.375, 168.878, 326.359" \
          );
        }
      }
    }
  }
}

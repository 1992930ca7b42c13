/* Liberty of DFFHQNx1_ASAP7_75t_R at tt (0.70 V, 25 C), written by tocsin run (tocsin/cli.py)
   run 20261220T001324Z-8c13eb1e: every figure is from ngspice 45 binary a99b287a8975aacd on the kit's .sp netlist */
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
            "48.894, 53.962, 62.183, 75.847, 100.130, 147.074, 240.422", \
            "50.375, 55.443, 63.664, 77.329, 101.611, 148.555, 241.904", \
            "53.375, 58.443, 66.664, 80.328, 104.610, 151.555, 244.903", \
            "59.021, 64.091, 72.312, 85.977, 110.258, 157.203, 250.551", \
            "67.771, 72.844, 81.068, 94.733, 119.015, 165.959, 259.308", \
            "80.138, 85.216, 93.442, 107.106, 131.385, 178.329, 271.680", \
            "97.278, 102.362, 110.590, 124.262, 148.547, 195.493, 288.842" \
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
            "18.473, 25.535, 38.124, 62.198, 110.980, 210.625, 413.038", \
            "18.471, 25.540, 38.122, 62.201, 110.977, 210.624, 413.037", \
            "18.468, 25.531, 38.124, 62.200, 110.980, 210.625, 413.038", \
            "18.470, 25.540, 38.123, 62.202, 110.979, 210.625, 413.038", \
            "18.485, 25.546, 38.134, 62.209, 110.988, 210.628, 413.039", \
            "18.497, 25.563, 38.138, 62.220, 110.986, 210.625, 413.039", \
            "18.512, 25.579, 38.165, 62.246, 111.009, 210.637, 413.038" \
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
            "48.141, 53.666, 62.384, 75.360, 96.958, 137.039, 215.833", \
            "49.643, 55.166, 63.885, 76.861, 98.458, 138.540, 217.334", \
            "52.662, 58.187, 66.906, 79.882, 101.480, 141.562, 220.357", \
            "58.405, 63.929, 72.650, 85.630, 107.230, 147.312, 226.107", \
            "67.371, 72.888, 81.606, 94.589, 116.192, 156.278, 235.074", \
            "80.100, 85.613, 94.334, 107.328, 128.944, 169.034, 247.832", \
            "97.947, 103.440, 112.146, 125.138, 146.759, 186.853, 265.663" \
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
            "19.646, 26.070, 36.401, 55.196, 92.330, 168.857, 326.345", \
            "19.661, 26.048, 36.403, 55.201, 92.331, 168.859, 326.346", \
            "19.656, 26.071, 36.410, 55.204, 92.334, 168.859, 326.346", \
            "19.702, 26.086, 36.428, 55.219, 92.340, 168.864, 326.347", \
            "19.715, 26.102, 36.446, 55.228, 92.343, 168.864, 326.347", \
            "19.766, 26.171, 36.510, 55.276, 92.374, 168.881, 326.354", \
            "19.816, 26.222, 36.537, 55.289, 92.378, 168.880, 326.359" \
          );
        }
      }
    }
  }
}

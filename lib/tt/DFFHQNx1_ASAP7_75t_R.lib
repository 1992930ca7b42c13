/* Liberty of DFFHQNx1_ASAP7_75t_R at tt (0.70 V, 25 C), written by tocsin run (tocsin/cli.py)
   run 20261219T215321Z-a365bcb9: every figure is from ngspice 45 binary a99b287a8975aacd on the kit's .sp netlist */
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
      capacitance : 0.4698;
      rise_capacitance : 0.4698;
      fall_capacitance : 0.4688;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5446;
      rise_capacitance : 0.5446;
      fall_capacitance : 0.5422;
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
            "50.375, 55.443, 63.663, 77.329, 101.610, 148.555, 241.904", \
            "53.374, 58.443, 66.664, 80.328, 104.610, 151.555, 244.903", \
            "59.021, 64.090, 72.312, 85.977, 110.258, 157.203, 250.551", \
            "67.771, 72.843, 81.067, 94.733, 119.014, 165.959, 259.307", \
            "80.137, 85.215, 93.441, 107.105, 131.384, 178.329, 271.679", \
            "97.277, 102.361, 110.589, 124.261, 148.545, 195.491, 288.840" \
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
            "18.497, 25.563, 38.137, 62.220, 110.986, 210.625, 413.039", \
            "18.512, 25.579, 38.165, 62.246, 111.008, 210.637, 413.038" \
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
            "48.141, 53.666, 62.383, 75.360, 96.957, 137.039, 215.833", \
            "49.643, 55.166, 63.885, 76.861, 98.458, 138.539, 217.334", \
            "52.662, 58.186, 66.905, 79.881, 101.480, 141.561, 220.356", \
            "58.404, 63.928, 72.649, 85.629, 107.229, 147.311, 226.106", \
            "67.369, 72.886, 81.604, 94.588, 116.191, 156.276, 235.072", \
            "80.099, 85.612, 94.333, 107.327, 128.943, 169.033, 247.831", \
            "97.949, 103.441, 112.147, 125.139, 146.760, 186.855, 265.664" \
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
            "19.661, 26.048, 36.402, 55.201, 92.331, 168.859, 326.346", \
            "19.656, 26.071, 36.410, 55.204, 92.333, 168.859, 326.346", \
            "19.702, 26.086, 36.428, 55.219, 92.339, 168.864, 326.347", \
            "19.715, 26.101, 36.445, 55.228, 92.343, 168.864, 326.347", \
            "19.765, 26.171, 36.509, 55.276, 92.374, 168.881, 326.354", \
            "19.816, 26.221, 36.536, 55.288, 92.377, 168.880, 326.359" \
          );
        }
      }
    }
  }
}

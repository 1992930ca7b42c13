/* Clock arc ahead of two made-up arcs on QN, one with another timing_type and one with another related_pin */
library (arcs_clock_first) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1.44, 2.88, 5.76");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1.44, 2.88, 5.76");
          values ("51.1, 52.3, 54.7", \
            "55.2, 56.8, 59.9", \
            "60.4, 62.6, 66.5");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1.44, 2.88, 5.76");
          values ("47.3, 48.1, 50.6", \
            "49.9, 51.4, 53.8", \
            "55.6, 57.2, 60.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1.44, 2.88, 5.76");
          values ("66.2, 67.9, 70.3", \
            "69.5, 71.8, 74.6", \
            "75.1, 77.4, 81.9");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1.44, 2.88, 5.76");
          values ("68.8, 70.1, 72.5", \
            "71.3, 73.4, 76.2", \
            "77.7, 79.6, 83.3");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1.44, 2.88, 5.76");
          values ("81.4, 83.0, 85.9", \
            "84.1, 86.2, 89.5", \
            "90.3, 92.8, 96.4");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1.44, 2.88, 5.76");
          values ("83.9, 85.7, 88.2", \
            "86.4, 88.7, 91.6", \
            "92.5, 94.9, 98.8");
        }
      }
    }
  }
}

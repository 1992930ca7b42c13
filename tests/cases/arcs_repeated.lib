/* Two clock arcs on the QN pin of DFFHQNx1, and one clock arc that states its timing_type twice on DFFHQNx3 */
library (arcs_repeated) {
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
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1.44, 2.88, 5.76");
          values ("91.2, 92.4, 94.8", \
            "95.3, 96.9, 99.1", \
            "100.5, 102.7, 106.6");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1.44, 2.88, 5.76");
          values ("93.4, 94.2, 96.7", \
            "96.1, 97.5, 99.9", \
            "101.7, 103.3, 107.2");
        }
      }
    }
  }
  cell (DFFHQNx3_ASAP7_75t_R) {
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
    }
  }
}

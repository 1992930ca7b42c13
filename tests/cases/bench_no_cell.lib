/* bench_no_cell: a library header whose cell group is missing; cell_rise and cell_fall are no cells */
library (bench_no_cell) {
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  nom_voltage : 0.7;
  nom_temperature : 25;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  /* cell (COMMENTED_OUT) is not at the start of a line */
  cell_rise (delay_template_7x7) {
    values ("1, 2, 3, 4, 5, 6, 7");
  }
  cell_fall(delay_template_7x7) {
    values ("1, 2, 3, 4, 5, 6, 7");
  }
}

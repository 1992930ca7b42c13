/* Liberty (CI sample, first, middle and last index of each axis) of DFFHQNx3_ASAP7_75t_R at tt (0.70 V, 25 C), written by tocsin run (tocsin/cli.py)
   run 20261221T005909Z-dcc7696f-b6d70112: every figure is from ngspice 45 binary a99b287a8975aacd on the kit's .sp netlist */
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
            "5, 40, 320" \
          );
          index_2 ( \
            "0.72, 5.76, 46.08" \
          );
          values ( \
            "59.392, 75.267, 140.071", \
            "69.567, 85.441, 150.246", \
            "108.256, 124.140, 188.954" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ( \
            "5, 40, 320" \
          );
          index_2 ( \
            "0.72, 5.76, 46.08" \
          );
          values ( \
            "20.795, 39.874, 155.183", \
            "20.824, 39.888, 155.184", \
            "20.879, 39.932, 155.201" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ( \
            "5, 40, 320" \
          );
          index_2 ( \
            "0.72, 5.76, 46.08" \
          );
          values ( \
            "66.805, 83.602, 144.767", \
            "77.207, 93.999, 155.168", \
            "116.531, 133.320, 194.512" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ( \
            "5, 40, 320" \
          );
          index_2 ( \
            "0.72, 5.76, 46.08" \
          );
          values ( \
            "25.596, 42.114, 131.947", \
            "25.596, 42.117, 131.952", \
            "25.626, 42.169, 131.994" \
          );
        }
      }
    }
  }
}

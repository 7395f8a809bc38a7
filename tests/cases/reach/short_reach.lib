library (reach) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          index_1 ("0.12, 3.5");
          index_2 ("0.001, 0.024, 0.24");
          values ( \
            "0.07, 0.08, 0.22", \
            "-0.79, -0.77, -0.62" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.12, 3.5");
          index_2 ("0.001, 0.024, 0.24");
          values ( \
            "0.05, 0.056, 0.36", \
            "0.11, 0.12, 0.39" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.12, 3.5");
          index_2 ("0.001, 0.024, 0.24");
          values ( \
            "0.42, 0.43, 0.59", \
            "2.2, 2.23, 2.39" \
          );
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.12, 3.5");
          index_2 ("0.001, 0.024, 0.24");
          values ( \
            "0.12, 0.123, 0.317", \
            "0.13, 0.132, 0.32" \
          );
        }
      }
    }
  }
}

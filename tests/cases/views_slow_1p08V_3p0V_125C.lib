/* Test case of check-views: sg13g2_IOPadInOut30mA at slow_1p08V_3p0V_125C. The entries at the
   reference points differ from each other and from those of the other two corners. */
library (ilpadcorner_slow_1p08V_3p0V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (delay_3) {
    variable_1 : input_net_transition;
  }
  cell (sg13g2_IOPadInOut30mA) {
    pin (c2p) {
      direction : input;
      capacitance : 0.0328104;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.0301146;
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.229702;
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("1, 4, 10");
          values ( \
            "1.4431, 1.61146, 1.77983", \
            "2.16465, 2.40517, 2.50138", \
            "2.88621, 3.05457, 3.22293" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("1, 4, 10");
          values ( \
            "1.35013, 1.50764, 1.66516", \
            "2.02519, 2.25021, 2.34022", \
            "2.70026, 2.85777, 3.01529" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("1, 4, 10");
          values ( \
            "1.68056, 1.87663, 2.0727", \
            "2.52085, 2.80094, 2.91298", \
            "3.36113, 3.5572, 3.75326" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("1, 4, 10");
          values ( \
            "1.63144, 1.82177, 2.01211", \
            "2.44716, 2.71906, 2.82782", \
            "3.26287, 3.45321, 3.64354" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_disable;
        cell_rise (delay_3) {
          index_1 ("0.02, 0.1, 0.33");
          values ("0.760094, 0.950118, 1.23515");
        }
        cell_fall (delay_3) {
          index_1 ("0.02, 0.1, 0.33");
          values ("0.728699, 0.910874, 1.18414");
        }
      }
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        when : "!c2p_en";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.12, 0.24, 0.48");
          index_2 ("0.024, 0.048, 0.096");
          values ( \
            "0.0793098, 0.0885626, 0.0978154", \
            "0.118965, 0.132183, 0.13747", \
            "0.15862, 0.167872, 0.177125" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.12, 0.24, 0.48");
          index_2 ("0.024, 0.048, 0.096");
          values ( \
            "0.446601, 0.498704, 0.550808", \
            "0.669901, 0.744335, 0.774108", \
            "0.893202, 0.945305, 0.997409" \
          );
        }
      }
    }
  }
}

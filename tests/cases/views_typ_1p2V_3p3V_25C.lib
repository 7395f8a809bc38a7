/* Test case of check-views: sg13g2_IOPadInOut30mA at typ_1p2V_3p3V_25C. The entries at the
   reference points differ from each other and from those of the other two corners. */
library (ilpadcorner_typ_1p2V_3p3V_25C) {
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
      capacitance : 0.0331623;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.030486;
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.236014;
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("1, 4, 10");
          values ( \
            "0.98047, 1.09486, 1.20925", \
            "1.47071, 1.63412, 1.69948", \
            "1.96094, 2.07533, 2.18972" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("1, 4, 10");
          values ( \
            "0.906557, 1.01232, 1.11809", \
            "1.35984, 1.51093, 1.57137", \
            "1.81311, 1.91888, 2.02464" \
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
            "1.14112, 1.27425, 1.40739", \
            "1.71169, 1.90187, 1.97795", \
            "2.28225, 2.41538, 2.54851" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("1, 4, 10");
          values ( \
            "1.10641, 1.23549, 1.36457", \
            "1.65962, 1.84402, 1.91778", \
            "2.21282, 2.3419, 2.47099" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_disable;
        cell_rise (delay_3) {
          index_1 ("0.02, 0.1, 0.33");
          values ("0.488633, 0.610791, 0.794028");
        }
        cell_fall (delay_3) {
          index_1 ("0.02, 0.1, 0.33");
          values ("0.470611, 0.588264, 0.764743");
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
            "0.0482166, 0.0538419, 0.0594671", \
            "0.0723249, 0.080361, 0.0835754", \
            "0.0964332, 0.102058, 0.107684" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.12, 0.24, 0.48");
          index_2 ("0.024, 0.048, 0.096");
          values ( \
            "0.302983, 0.338331, 0.373679", \
            "0.454474, 0.504971, 0.52517", \
            "0.605965, 0.641313, 0.676661" \
          );
        }
      }
    }
  }
}

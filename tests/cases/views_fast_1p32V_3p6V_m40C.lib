/* Test case of check-views: sg13g2_IOPadInOut30mA at fast_1p32V_3p6V_m40C. The entries at the
   reference points differ from each other and from those of the other two corners. */
library (ilpadcorner_fast_1p32V_3p6V_m40C) {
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
      capacitance : 0.0335917;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.0309251;
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.241873;
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("1, 4, 10");
          values ( \
            "0.547105, 0.610934, 0.674763", \
            "0.820658, 0.911842, 0.948316", \
            "1.09421, 1.15804, 1.22187" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("1, 4, 10");
          values ( \
            "0.522638, 0.583613, 0.644587", \
            "0.783958, 0.871064, 0.905907", \
            "1.04528, 1.10625, 1.16723" \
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
            "0.662537, 0.739833, 0.817129", \
            "0.993805, 1.10423, 1.1484", \
            "1.32507, 1.40237, 1.47967" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("1, 4, 10");
          values ( \
            "0.631306, 0.704958, 0.77861", \
            "0.946958, 1.05218, 1.09426", \
            "1.26261, 1.33626, 1.40992" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_disable;
        cell_rise (delay_3) {
          index_1 ("0.02, 0.1, 0.33");
          values ("0.24133, 0.301662, 0.392161");
        }
        cell_fall (delay_3) {
          index_1 ("0.02, 0.1, 0.33");
          values ("0.224906, 0.281133, 0.365473");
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
            "0.0367644, 0.0410536, 0.0453428", \
            "0.0551466, 0.061274, 0.063725", \
            "0.0735288, 0.077818, 0.0821072" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.12, 0.24, 0.48");
          index_2 ("0.024, 0.048, 0.096");
          values ( \
            "0.206515, 0.230609, 0.254702", \
            "0.309773, 0.344192, 0.35796", \
            "0.41303, 0.437124, 0.461217" \
          );
        }
      }
    }
  }
}

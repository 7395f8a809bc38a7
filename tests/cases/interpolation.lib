library (interp) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (table_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 2");
    index_2 ("1, 4, 10");
  }
  cell (pad_buffer) {
    area : 1;
    pin (a) {
      direction : input;
      capacitance : 0;
    }
    pin (y) {
      direction : output;
      function : "a";
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("1, 4, 10");
          values ("1.1, 1.9, 3.7", "1.3, 2.25, 4.2", "2.05, 3.1, 5.6");
        }
        rise_transition (table_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("1, 4, 10");
          values ("0.9, 2.6, 6.1", "0.95, 2.7, 6.3", "1.2, 2.95, 6.8");
        }
        cell_fall (table_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("1, 4, 10");
          values ("1.0, 1.8, 3.5", "1.2, 2.1, 4.0", "1.9, 2.9, 5.3");
        }
        fall_transition (table_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("1, 4, 10");
          values ("0.8, 2.4, 5.8", "0.85, 2.5, 6.0", "1.1, 2.8, 6.5");
        }
      }
    }
  }
}

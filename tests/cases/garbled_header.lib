library (garbled) {
  time_unit : "1ns";
  input_threshold_pct_rise : 50;
  cell (sg13g2_IOPadOut4mA) {
    pin (pad) {
      direction : output

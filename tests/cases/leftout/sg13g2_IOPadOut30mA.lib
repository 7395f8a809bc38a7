  cell (sg13g2_IOPadOut30mA) {
    area : 1;
  }

  cell (sg13g2_IOPadIn) {
    area : 1;
  }

library (capcheck_three_state) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut16mA) {
    pin (pad) {
      direction : "output";
      three_state : "c2p_en'";
      capacitance : 0.16;
      rise_capacitance : 0.16;
      fall_capacitance : 0.16;
    }
    pin (c2p) {
      direction : "input";
      capacitance : 0.033;
      rise_capacitance : 0.033;
      fall_capacitance : 0.033;
    }
    pin (c2p_en) {
      direction : "input";
      capacitance : 0.027;
      rise_capacitance : 0.027;
      fall_capacitance : 0.028;
    }
  }
}

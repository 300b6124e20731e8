library ("garbled") {
  time_unit : "1ns";
  voltage_unit : "1V";
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pin ("A") {
      direction : "input";
      capacitance : 0.0023;
      rise_capacitance = 0.0024;
    }
  }
}

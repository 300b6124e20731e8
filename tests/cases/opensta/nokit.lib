/* A Liberty library cut off inside its first pin, which OpenSTA must refuse */
library ("nokit") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1.0000000, "pf");
  cell ("nokit_1") {
    area : 1.0000000;
    pin ("A") {
      direction : "input";
      capacitance : 0.0017000;

/* A library cut off inside a pin group, with a stray token */
library (garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sky130_fd_io__top_xres4v2) {
    pin (PAD) {
      direction : inout
      capacitance : 0.5;
    }
    pin (XRES_H_N) {
      direction : output;
      timing () {
        related_pin : "PAD";

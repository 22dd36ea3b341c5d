/* a written library cut down to the PAD capacitance, for the pull-up check's tests */
library (pullup_case) {
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  cell (sky130_fd_io__top_gpiov2) {
    pin (PAD) {
      direction : inout;
      capacitance : 0.612;
    }
    pin (OUT) {
      direction : input;
    }
  }
}

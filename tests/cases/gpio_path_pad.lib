/* A made-up GPIO pad with two OUT to PAD arcs: the strong push-pull mode and a much slower decoy.
   Every table is flat in OUT's slew and linear in PAD's total load, so delays follow by hand:
   strong rise 2.0 + 0.5 (C - 1.0), strong fall 3.0 + 1.0 (C - 1.0), in ns with C in pF. */
library (gpio_path_pad) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  default_fanout_load : 1.0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  lu_table_template (pad_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("1.0, 5.0");
  }
  type (dm_bus) {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
    downto : true;
  }
  cell (sky130_fd_io__top_gpiov2) {
    area : 1.0;
    bus (DM) {
      bus_type : dm_bus;
      direction : input;
      capacitance : 0.002;
    }
    pin (OE_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SLOW) {
      direction : input;
      capacitance : 0.002;
    }
    pin (INP_DIS) {
      direction : input;
      capacitance : 0.002;
    }
    pin (IB_MODE_SEL) {
      direction : input;
      capacitance : 0.002;
    }
    pin (VTRIP_SEL) {
      direction : input;
      capacitance : 0.002;
    }
    pin (OUT) {
      direction : input;
      capacitance : 0.04;
    }
    pin (PAD) {
      direction : inout;
      capacitance : 1.0;
      function : "OUT";
      timing () {
        related_pin : "OUT";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "( !OE_N & DM[2] & DM[1] & !DM[0] & SLOW )";
        cell_rise (pad_delay) {
          values ("20.0, 40.0", "20.0, 40.0");
        }
        rise_transition (pad_delay) {
          values ("5.0, 10.0", "5.0, 10.0");
        }
        cell_fall (pad_delay) {
          values ("30.0, 50.0", "30.0, 50.0");
        }
        fall_transition (pad_delay) {
          values ("5.0, 10.0", "5.0, 10.0");
        }
      }
      timing () {
        related_pin : "OUT";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
        cell_rise (pad_delay) {
          values ("2.0, 4.0", "2.0, 4.0");
        }
        rise_transition (pad_delay) {
          values ("0.5, 2.5", "0.5, 2.5");
        }
        cell_fall (pad_delay) {
          values ("3.0, 7.0", "3.0, 7.0");
        }
        fall_transition (pad_delay) {
          values ("0.5, 2.5", "0.5, 2.5");
        }
      }
    }
  }
}

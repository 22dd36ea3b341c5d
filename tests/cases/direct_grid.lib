/* direct_cell with round table values whose corners all differ, for the interpolation */
library (direct_cell_tt) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_lower_threshold_pct_fall : 10 ;
  slew_upper_threshold_pct_fall : 90 ;
  slew_derate_from_library : 0.8 ;
  lu_table_template (direct_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2, 3") ;
  }
  cell ("direct_cell") {
    pin ("OUT") {
      direction : "input" ;
      related_power_pin : "VCCD" ;
      related_ground_pin : "VSSIO" ;
      capacitance : 0.01 ;
      rise_capacitance : 0.01 ;
      fall_capacitance : 0.01 ;
    }
    pin ("OE_N") {
      direction : "input" ;
      related_power_pin : "VCCD" ;
      related_ground_pin : "VSSIO" ;
      capacitance : 0.01 ;
      rise_capacitance : 0.01 ;
      fall_capacitance : 0.01 ;
    }
    pin ("SLOW") {
      direction : "input" ;
      related_power_pin : "VCCD" ;
      related_ground_pin : "VSSIO" ;
      capacitance : 0.01 ;
      rise_capacitance : 0.01 ;
      fall_capacitance : 0.01 ;
    }
    pin ("PAD") {
      direction : "inout" ;
      related_power_pin : "VDDIO" ;
      related_ground_pin : "VSSIO" ;
      function : "(OUT)" ;
      three_state : "OE_N" ;
      is_pad : true ;
      capacitance : 0.5 ;
      rise_capacitance : 0.5 ;
      fall_capacitance : 0.5 ;
      timing () {
        related_pin : "OUT" ;
        timing_type : "combinational" ;
        timing_sense : "positive_unate" ;
        when : "( !OE_N )" ;
        cell_rise (direct_3x3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.0, 3.0, 10.0") ;
          values ( \
            "1.0, 2.0, 6.0", \
            "1.5, 2.9, 7.1", \
            "2.2, 4.0, 9.5" \
          ) ;
        }
        rise_transition (direct_3x3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.0, 3.0, 10.0") ;
          values ( \
            "0.5, 1.2, 4.0", \
            "0.7, 1.5, 4.4", \
            "1.1, 2.0, 5.2" \
          ) ;
        }
        cell_fall (direct_3x3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.0, 3.0, 10.0") ;
          values ( \
            "1.2, 2.3, 6.6", \
            "1.6, 3.1, 7.7", \
            "2.5, 4.3, 9.9" \
          ) ;
        }
        fall_transition (direct_3x3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.0, 3.0, 10.0") ;
          values ( \
            "0.4, 1.0, 3.5", \
            "0.6, 1.3, 3.9", \
            "0.9, 1.8, 4.8" \
          ) ;
        }
      }
    }
  }
}

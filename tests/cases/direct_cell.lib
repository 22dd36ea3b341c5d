/* direct_cell at tt. Each table is the closed-form response of an RC to a straight ramp, with
   the total net capacitance (external capacitor and the pad's own 0.5 pF) as the load. */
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
          index_1 ("0.05, 0.3, 1.0") ;
          index_2 ("0.8, 1.6, 4.0") ;
          values ( \
            "1.109101, 2.218104, 5.54519", \
            "1.111379, 2.219243, 5.545646", \
            "1.134993, 2.231081, 5.550385" \
          ) ;
        }
        rise_transition (direct_3x3) {
          index_1 ("0.05, 0.3, 1.0") ;
          index_2 ("0.8, 1.6, 4.0") ;
          values ( \
            "4.394449, 8.788898, 21.97225", \
            "4.394449, 8.788898, 21.97225", \
            "4.51127, 8.808142, 21.97225" \
          ) ;
        }
        cell_fall (direct_3x3) {
          index_1 ("0.05, 0.3, 1.0") ;
          index_2 ("0.8, 1.6, 4.0") ;
          values ( \
            "0.6655298, 1.330897, 3.327128", \
            "0.6693244, 1.332795, 3.327888", \
            "0.7084382, 1.352495, 3.335784" \
          ) ;
        }
        fall_transition (direct_3x3) {
          index_1 ("0.05, 0.3, 1.0") ;
          index_2 ("0.8, 1.6, 4.0") ;
          values ( \
            "2.636669, 5.273339, 13.18335", \
            "2.642443, 5.273339, 13.18335", \
            "2.849117, 5.359667, 13.18335" \
          ) ;
        }
      }
    }
  }
}

/* A small Liberty header with one cell, written for the kit-header reader's tests. */
library ("small") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_derate_from_library : 0.5;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0.0);
  lu_table_template ("del_1_3_2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ("0.01, 1.5");
    index_2 ("0.0, 1.0");
    driver_waveform_name : "ramp";
    values ("0.0, 0.0166667", "0.0, 2.5");
  }
  cell ("small_inv") {
    area : 99.0;
    pin ("A") { direction : "input"; capacitance : 99.0; }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise ("del_1_3_2") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01");
          values ("9, 9", "9, 9", "9, 9");
        }
      }
    }
  }
}

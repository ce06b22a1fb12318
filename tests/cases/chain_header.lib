library (chain_header) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 48;
  output_threshold_pct_rise : 52;
  output_threshold_pct_fall : 47;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 21;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 79;
  nom_voltage : 1.2;
}

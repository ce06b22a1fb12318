/* Kit-shaped library with one buffer, for the datasheet tests */
library (kit_buf_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04");
    index_2 ("0.001, 0.004, 0.016");
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 2500;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.080, 0.100, 0.180", \
"0.088, 0.108, 0.188", \
"0.104, 0.124, 0.204");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.090, 0.110, 0.190", \
"0.098, 0.118, 0.198", \
"0.114, 0.134, 0.214");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0023;
    }
  }
}

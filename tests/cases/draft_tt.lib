library (mcml_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  operating_conditions (mcml_tt) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  default_operating_conditions : mcml_tt;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
  }
  cell (mcml_buf_1) {
    area : 45.36;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    cell_leakage_power : 30000000;
    leakage_power () { when : "SLEEPB"; value : 58000000; }
    leakage_power () { when : "!SLEEPB"; value : 10; }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (A_N) { direction : input; capacitance : 0.002; }
    pin (SLEEPB) { direction : input; capacitance : 0.002; }
    pin (VRFP) { direction : input; capacitance : 0.001; }
    pin (VRFN) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "A & SLEEPB";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0500, 0.0600, 0.0700, 0.0800, 0.0900", \
"0.0550, 0.0650, 0.0750, 0.0850, 0.0950", \
"0.0600, 0.0700, 0.0800, 0.0900, 0.1000", \
"0.0650, 0.0750, 0.0850, 0.0950, 0.1050", \
"0.0700, 0.0800, 0.0900, 0.1000, 0.1100");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0400, 0.0480, 0.0560, 0.0640, 0.0720", \
"0.0440, 0.0520, 0.0600, 0.0680, 0.0760", \
"0.0480, 0.0560, 0.0640, 0.0720, 0.0800", \
"0.0520, 0.0600, 0.0680, 0.0760, 0.0840", \
"0.0560, 0.0640, 0.0720, 0.0800, 0.0880");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0500, 0.0600, 0.0700, 0.0800, 0.0900", \
"0.0550, 0.0650, 0.0750, 0.0850, 0.0950", \
"0.0600, 0.0700, 0.0800, 0.0900, 0.1000", \
"0.0650, 0.0750, 0.0850, 0.0950, 0.1050", \
"0.0700, 0.0800, 0.0900, 0.1000, 0.1100");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0400, 0.0480, 0.0560, 0.0640, 0.0720", \
"0.0440, 0.0520, 0.0600, 0.0680, 0.0760", \
"0.0480, 0.0560, 0.0640, 0.0720, 0.0800", \
"0.0520, 0.0600, 0.0680, 0.0760, 0.0840", \
"0.0560, 0.0640, 0.0720, 0.0800, 0.0880");
        }
      }
      timing () {
        related_pin : "SLEEPB";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0500, 0.0600, 0.0700, 0.0800, 0.0900", \
"0.0550, 0.0650, 0.0750, 0.0850, 0.0950", \
"0.0600, 0.0700, 0.0800, 0.0900, 0.1000", \
"0.0650, 0.0750, 0.0850, 0.0950, 0.1050", \
"0.0700, 0.0800, 0.0900, 0.1000, 0.1100");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0400, 0.0480, 0.0560, 0.0640, 0.0720", \
"0.0440, 0.0520, 0.0600, 0.0680, 0.0760", \
"0.0480, 0.0560, 0.0640, 0.0720, 0.0800", \
"0.0520, 0.0600, 0.0680, 0.0760, 0.0840", \
"0.0560, 0.0640, 0.0720, 0.0800, 0.0880");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0500, 0.0600, 0.0700, 0.0800, 0.0900", \
"0.0550, 0.0650, 0.0750, 0.0850, 0.0950", \
"0.0600, 0.0700, 0.0800, 0.0900, 0.1000", \
"0.0650, 0.0750, 0.0850, 0.0950, 0.1050", \
"0.0700, 0.0800, 0.0900, 0.1000, 0.1100");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0400, 0.0480, 0.0560, 0.0640, 0.0720", \
"0.0440, 0.0520, 0.0600, 0.0680, 0.0760", \
"0.0480, 0.0560, 0.0640, 0.0720, 0.0800", \
"0.0520, 0.0600, 0.0680, 0.0760, 0.0840", \
"0.0560, 0.0640, 0.0720, 0.0800, 0.0880");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A & SLEEPB";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0500, 0.0600, 0.0700, 0.0800, 0.0900", \
"0.0550, 0.0650, 0.0750, 0.0850, 0.0950", \
"0.0600, 0.0700, 0.0800, 0.0900, 0.1000", \
"0.0650, 0.0750, 0.0850, 0.0950, 0.1050", \
"0.0700, 0.0800, 0.0900, 0.1000, 0.1100");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0400, 0.0480, 0.0560, 0.0640, 0.0720", \
"0.0440, 0.0520, 0.0600, 0.0680, 0.0760", \
"0.0480, 0.0560, 0.0640, 0.0720, 0.0800", \
"0.0520, 0.0600, 0.0680, 0.0760, 0.0840", \
"0.0560, 0.0640, 0.0720, 0.0800, 0.0880");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0500, 0.0600, 0.0700, 0.0800, 0.0900", \
"0.0550, 0.0650, 0.0750, 0.0850, 0.0950", \
"0.0600, 0.0700, 0.0800, 0.0900, 0.1000", \
"0.0650, 0.0750, 0.0850, 0.0950, 0.1050", \
"0.0700, 0.0800, 0.0900, 0.1000, 0.1100");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0400, 0.0480, 0.0560, 0.0640, 0.0720", \
"0.0440, 0.0520, 0.0600, 0.0680, 0.0760", \
"0.0480, 0.0560, 0.0640, 0.0720, 0.0800", \
"0.0520, 0.0600, 0.0680, 0.0760, 0.0840", \
"0.0560, 0.0640, 0.0720, 0.0800, 0.0880");
        }
      }
      timing () {
        related_pin : "SLEEPB";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0500, 0.0600, 0.0700, 0.0800, 0.0900", \
"0.0550, 0.0650, 0.0750, 0.0850, 0.0950", \
"0.0600, 0.0700, 0.0800, 0.0900, 0.1000", \
"0.0650, 0.0750, 0.0850, 0.0950, 0.1050", \
"0.0700, 0.0800, 0.0900, 0.1000, 0.1100");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0400, 0.0480, 0.0560, 0.0640, 0.0720", \
"0.0440, 0.0520, 0.0600, 0.0680, 0.0760", \
"0.0480, 0.0560, 0.0640, 0.0720, 0.0800", \
"0.0520, 0.0600, 0.0680, 0.0760, 0.0840", \
"0.0560, 0.0640, 0.0720, 0.0800, 0.0880");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0500, 0.0600, 0.0700, 0.0800, 0.0900", \
"0.0550, 0.0650, 0.0750, 0.0850, 0.0950", \
"0.0600, 0.0700, 0.0800, 0.0900, 0.1000", \
"0.0650, 0.0750, 0.0850, 0.0950, 0.1050", \
"0.0700, 0.0800, 0.0900, 0.1000, 0.1100");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.0400, 0.0480, 0.0560, 0.0640, 0.0720", \
"0.0440, 0.0520, 0.0600, 0.0680, 0.0760", \
"0.0480, 0.0560, 0.0640, 0.0720, 0.0800", \
"0.0520, 0.0600, 0.0680, 0.0760, 0.0840", \
"0.0560, 0.0640, 0.0720, 0.0800, 0.0880");
        }
      }
    }
  }
}

/* Slow-corner library of the buffer, for the datasheet tests */
library (mcml_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125.0;
  nom_voltage : 1.08;
  operating_conditions (mcml_ss) {
    process : 1;
    temperature : 125.0;
    voltage : 1.08;
  }
  default_operating_conditions : mcml_ss;
  cell (mcml_buf_1) {
    area : 45.36;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) { direction : input; capacitance : 0.005; }
    pin (A_N) { direction : input; capacitance : 0.005; }
    pin (SLEEPB) { direction : input; capacitance : 0.002; }
    pin (VRFP) { direction : input; capacitance : 0.001; }
    pin (VRFN) { direction : input; capacitance : 0.001; }
    pin (Y) { direction : output; function : "A & SLEEPB"; }
    pin (Y_N) { direction : output; function : "!A & SLEEPB"; }
  }
}

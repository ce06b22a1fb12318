/* Typical-corner library of the bias cell, for the datasheet tests */
library (mcml_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  cell (mcml_bias_1) {
    area : 228.614;
    dont_use : true;
    dont_touch : true;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IREF) { direction : input; capacitance : 0.01; }
    pin (SLEEPB) { direction : input; capacitance : 0.02; }
    pin (VRFP) { direction : output; }
    pin (VRFN) { direction : output; }
  }
}

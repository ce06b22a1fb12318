/* Kit-shaped library with one XOR2 whose arcs carry side states, for the datasheet tests */
library (kit_xor_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04");
    index_2 ("0.001, 0.016");
  }
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_leakage_power : 185;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.500, 0.500", "0.500, 0.500");
        }
        cell_fall (delay_2x2) {
          values ("0.500, 0.500", "0.500, 0.500");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.060, 0.090", "0.060, 0.090");
        }
        cell_fall (delay_2x2) {
          values ("0.050, 0.080", "0.050, 0.080");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.400, 0.400", "0.400, 0.400");
        }
        cell_fall (delay_2x2) {
          values ("0.400, 0.400", "0.400, 0.400");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.070, 0.100", "0.070, 0.100");
        }
        cell_fall (delay_2x2) {
          values ("0.040, 0.070", "0.040, 0.070");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}

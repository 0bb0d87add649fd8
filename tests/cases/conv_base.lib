/* Case of tests/convergence.test: the library the other cases differ from */
library (conv_base) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.64");
    index_2 ("0.001, 0.16");
  }
  cell (conv_inv_1) {
    area : 5.4432;
    cell_leakage_power : 50;
    leakage_power () {
      when : "A";
      value : 60;
    }
    leakage_power () {
      when : "!A";
      value : 40;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.64");
          index_2 ("0.001, 0.16");
          values ( \
            "0.01, 0.5", \
            "0.04, 0.6" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.02, 0.64");
          index_2 ("0.001, 0.16");
          values ( \
            "0.01, 0.8", \
            "0.2, 1" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.64");
          index_2 ("0.001, 0.16");
          values ( \
            "0.02, 0.4", \
            "0.05, 0.45" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.02, 0.64");
          index_2 ("0.001, 0.16");
          values ( \
            "0.008, 0.6", \
            "0.15, 0.7" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_2x2) {
          index_1 ("0.02, 0.64");
          index_2 ("0.001, 0.16");
          values ( \
            "0.0015, 0.002", \
            "0.004, 0.000001" \
          );
        }
        fall_power (energy_template_2x2) {
          index_1 ("0.02, 0.64");
          index_2 ("0.001, 0.16");
          values ( \
            "0.0014, 0.0019", \
            "0.0038, 0.005" \
          );
        }
      }
    }
  }
}

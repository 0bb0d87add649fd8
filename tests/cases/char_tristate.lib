/* Three-state and conditional arcs for tests/char.test. Entry (row r, column c) of table t is 0.trc ns.
   The tables of char_tbuf_1 are indexed by the load plus the capacitance of Z, as in our Liberty. */
library (char_tristate) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.2");
    index_2 ("0.001, 0.003, 0.008, 0.02");
  }
  cell (char_tbuf_1) {
    area : 4.8;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "!EN";
      capacitance : 0.0025;
      rise_capacitance : 0.003;
      fall_capacitance : 0.002;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.004, 0.006, 0.011, 0.023");
          values ( \
            "0.100, 0.101, 0.102, 0.103", \
            "0.110, 0.111, 0.112, 0.113", \
            "0.120, 0.121, 0.122, 0.123" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.003, 0.005, 0.01, 0.022");
          values ( \
            "0.200, 0.201, 0.202, 0.203", \
            "0.210, 0.211, 0.212, 0.213", \
            "0.220, 0.221, 0.222, 0.223" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.004, 0.006, 0.011, 0.023");
          values ( \
            "0.300, 0.301, 0.302, 0.303", \
            "0.310, 0.311, 0.312, 0.313", \
            "0.320, 0.321, 0.322, 0.323" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.003, 0.005, 0.01, 0.022");
          values ( \
            "0.400, 0.401, 0.402, 0.403", \
            "0.410, 0.411, 0.412, 0.413", \
            "0.420, 0.421, 0.422, 0.423" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.004, 0.006, 0.011, 0.023");
          values ( \
            "0.500, 0.501, 0.502, 0.503", \
            "0.510, 0.511, 0.512, 0.513", \
            "0.520, 0.521, 0.522, 0.523" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.003, 0.005, 0.01, 0.022");
          values ( \
            "0.600, 0.601, 0.602, 0.603", \
            "0.610, 0.611, 0.612, 0.613", \
            "0.620, 0.621, 0.622, 0.623" \
          );
        }
      }
    }
  }
  cell (char_half_1) {
    area : 4.8;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "!EN";
      capacitance : 0.003;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.003, 0.008, 0.02");
          values ( \
            "0.100, 0.101, 0.102, 0.103", \
            "0.110, 0.111, 0.112, 0.113", \
            "0.120, 0.121, 0.122, 0.123" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.003, 0.008, 0.02");
          values ( \
            "0.200, 0.201, 0.202, 0.203", \
            "0.210, 0.211, 0.212, 0.213", \
            "0.220, 0.221, 0.222, 0.223" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.003, 0.008, 0.02");
          values ( \
            "0.300, 0.301, 0.302, 0.303", \
            "0.310, 0.311, 0.312, 0.313", \
            "0.320, 0.321, 0.322, 0.323" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.003, 0.008, 0.02");
          values ( \
            "0.400, 0.401, 0.402, 0.403", \
            "0.410, 0.411, 0.412, 0.413", \
            "0.420, 0.421, 0.422, 0.423" \
          );
        }
      }
    }
  }
  cell (char_mux2_1) {
    area : 4.8;
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.003, 0.008, 0.02");
          values ( \
            "0.900, 0.901, 0.902, 0.903", \
            "0.910, 0.911, 0.912, 0.913", \
            "0.920, 0.921, 0.922, 0.923" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.003, 0.008, 0.02");
          values ( \
            "0.300, 0.301, 0.302, 0.303", \
            "0.310, 0.311, 0.312, 0.313", \
            "0.320, 0.321, 0.322, 0.323" \
          );
        }
      }
      timing () {
        related_pin : "S";
        when : "A0&!A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.003, 0.008, 0.02");
          values ( \
            "0.400, 0.401, 0.402, 0.403", \
            "0.410, 0.411, 0.412, 0.413", \
            "0.420, 0.421, 0.422, 0.423" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.003, 0.008, 0.02");
          values ( \
            "0.800, 0.801, 0.802, 0.803", \
            "0.810, 0.811, 0.812, 0.813", \
            "0.820, 0.821, 0.822, 0.823" \
          );
        }
      }
    }
  }
}

/* char_small.lib with its last two closing braces cut off, for tests/char.test */
library (char_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.2");
    index_2 ("0.001, 0.003, 0.008, 0.02");
  }
  cell (char_nand2_1) {
    area : 4.8;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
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
        related_pin : "B";
        timing_sense : negative_unate;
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

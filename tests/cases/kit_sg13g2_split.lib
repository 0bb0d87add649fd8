/* Test library for tests/kit_comparison.test, made up in the kit's style under its cell names. Every delay and slew equals the load at which its table is read (ns for pF), so a figure in ps gives back that load in fF. Z of sg13g2_ebufn_2 counts its own capacitance in index_2, 7 fF in the rise tables and 3 fF in the fall tables. Z's energies from A are a tenth of the load in pJ, and the own group of A adds 0.5 fJ to its rise and 0.2 fJ to its fall. In sg13g2_mux2_1, part of X's energy of an S edge lies on S, whose groups with a when cover only states in which X stays still. Other energies are constants in pJ. */
library (sg13g2_split) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.16, 1.28");
    index_2 ("0.001, 0.1, 0.5");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.16, 1.28");
    index_2 ("0.001, 0.1, 0.5");
  }
  power_lut_template (passive_3x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.16, 1.28");
  }
  cell (sg13g2_mux2_1) {
    area : 18.144;
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "S";
        when : "(!A0 * A1)";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "S";
        when : "(A0 * !A1)";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5", \
            "0.001, 0.1, 0.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.001, 0.001", \
            "0.001, 0.001, 0.001", \
            "0.001, 0.001, 0.001" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.001, 0.001", \
            "0.001, 0.001, 0.001", \
            "0.001, 0.001, 0.001" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.001, 0.001", \
            "0.001, 0.001, 0.001", \
            "0.001, 0.001, 0.001" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.001, 0.001, 0.001", \
            "0.001, 0.001, 0.001", \
            "0.001, 0.001, 0.001" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "(A0 * !A1)";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.005, 0.005, 0.005", \
            "0.005, 0.005, 0.005", \
            "0.005, 0.005, 0.005" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.007, 0.007, 0.007", \
            "0.007, 0.007, 0.007", \
            "0.007, 0.007, 0.007" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "(!A0 * A1)";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.004, 0.004, 0.004", \
            "0.004, 0.004, 0.004", \
            "0.004, 0.004, 0.004" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.004, 0.004, 0.004", \
            "0.004, 0.004, 0.004", \
            "0.004, 0.004, 0.004" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.005, 0.005, 0.005", \
            "0.005, 0.005, 0.005", \
            "0.005, 0.005, 0.005" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.001, 0.1, 0.5");
          values ( \
            "0.007, 0.007, 0.007", \
            "0.007, 0.007, 0.007", \
            "0.007, 0.007, 0.007" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0028;
      internal_power () {
        when : "S";
        rise_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.009, 0.009, 0.009");
        }
        fall_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.009, 0.009, 0.009");
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (S) {
      direction : input;
      capacitance : 0.005;
      internal_power () {
        when : "(A0 * A1)";
        rise_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.02, 0.02, 0.02");
        }
        fall_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.02, 0.02, 0.02");
        }
      }
      internal_power () {
        when : "(!A0 * !A1)";
        rise_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.03, 0.03, 0.03");
        }
        fall_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.03, 0.03, 0.03");
        }
      }
      internal_power () {
        rise_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.002, 0.002, 0.002");
        }
        fall_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.003, 0.003, 0.003");
        }
      }
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.005;
      rise_capacitance : 0.007;
      fall_capacitance : 0.003;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.008, 0.107, 0.507");
          values ( \
            "0.008, 0.107, 0.507", \
            "0.008, 0.107, 0.507", \
            "0.008, 0.107, 0.507" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.008, 0.107, 0.507");
          values ( \
            "0.008, 0.107, 0.507", \
            "0.008, 0.107, 0.507", \
            "0.008, 0.107, 0.507" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.004, 0.103, 0.503");
          values ( \
            "0.004, 0.103, 0.503", \
            "0.004, 0.103, 0.503", \
            "0.004, 0.103, 0.503" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.004, 0.103, 0.503");
          values ( \
            "0.004, 0.103, 0.503", \
            "0.004, 0.103, 0.503", \
            "0.004, 0.103, 0.503" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.008, 0.107, 0.507");
          values ( \
            "0.008, 0.107, 0.507", \
            "0.008, 0.107, 0.507", \
            "0.008, 0.107, 0.507" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.004, 0.103, 0.503");
          values ( \
            "0.004, 0.103, 0.503", \
            "0.004, 0.103, 0.503", \
            "0.004, 0.103, 0.503" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.008, 0.107, 0.507");
          values ( \
            "0.0008, 0.0107, 0.0507", \
            "0.0008, 0.0107, 0.0507", \
            "0.0008, 0.0107, 0.0507" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.004, 0.103, 0.503");
          values ( \
            "0.0004, 0.0103, 0.0503", \
            "0.0004, 0.0103, 0.0503", \
            "0.0004, 0.0103, 0.0503" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.008, 0.107, 0.507");
          values ( \
            "0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.004, 0.103, 0.503");
          values ( \
            "0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0026;
      internal_power () {
        rise_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.0005, 0.0005, 0.0005");
        }
        fall_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.0002, 0.0002, 0.0002");
        }
      }
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0064;
      internal_power () {
        rise_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.05, 0.05, 0.05");
        }
        fall_power (passive_3x1) {
          index_1 ("0.0186, 0.16, 1.28");
          values ("0.05, 0.05, 0.05");
        }
      }
    }
  }
}

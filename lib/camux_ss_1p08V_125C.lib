/* Made by: tclsh char/characterise.tcl -corner ss -cells "camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2" -out build/lib/camux_ss_1p08V_125C.lib */
library (camux_ss_1p08V_125C) {
  comment : "camux, characterised with ngspice at process ss, 1.08 V, 125 C. The internal energy of an edge is the mean of the energy that VDD gives and the charge that VSS takes times VDD, less half the load's C*V^2 where the output moves. Rise and fall add up to the energy that a cycle draws, less the load's C*V^2 and leakage. From the VDD current alone, the whole C*V^2 would lie in the rise and some falls would come out slightly negative. A three_state_disable delay runs from the enable pin's 50% until the current that the output drives into a hold at VDD/2 has fallen to 10% of its enabled value. The load index of a three-state output's rise tables is the load plus its rise_capacitance, and that of its fall tables the load plus its fall_capacitance, because OpenSTA adds that capacitance to the net and the simulated cell already holds it. The C*V^2 taken out of its energy is that of the index.";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (camux_ss_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : camux_ss_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  default_max_transition : 1.28;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
    index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  power_lut_template (energy_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
    index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  cell (camux_inv_1) {
    area : 4.8384;
    /* netlist build/extracted/camux_inv_1.spice */
    cell_leakage_power : 303.455;
    leakage_power () {
      when : "!A";
      value : 131.915;
    }
    leakage_power () {
      when : "A";
      value : 474.996;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00307522;
      rise_capacitance : 0.00307523;
      fall_capacitance : 0.0030752;
      max_transition : 1.28;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0258052, 0.0395488, 0.0659742, 0.109387, 0.19581, 0.368406, 0.713463", \
            "0.0352055, 0.0487931, 0.0753331, 0.118896, 0.20545, 0.378129, 0.723229", \
            "0.0493352, 0.0667679, 0.0931945, 0.136831, 0.223517, 0.396315, 0.741487", \
            "0.0677776, 0.0947964, 0.129355, 0.17312, 0.259846, 0.432755, 0.778026", \
            "0.0907496, 0.132153, 0.185546, 0.244754, 0.332985, 0.505869, 0.851202", \
            "0.117928, 0.179202, 0.260763, 0.352091, 0.475124, 0.652729, 0.997917", \
            "0.148135, 0.235449, 0.355969, 0.495043, 0.684566, 0.935619, 1.29219" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0171114, 0.0356421, 0.0727053, 0.134477, 0.258003, 0.505061, 0.999184", \
            "0.0191696, 0.0356442, 0.0727013, 0.134478, 0.258024, 0.505077, 0.999193", \
            "0.0292137, 0.0412544, 0.0733533, 0.134478, 0.258019, 0.505107, 0.999215", \
            "0.0463018, 0.0613417, 0.085531, 0.137461, 0.258016, 0.505104, 0.999216", \
            "0.0730818, 0.0961599, 0.125812, 0.165224, 0.266113, 0.505116, 0.999209", \
            "0.113964, 0.150377, 0.195952, 0.246442, 0.325043, 0.5236, 0.999216", \
            "0.177951, 0.233121, 0.304967, 0.383055, 0.487555, 0.644814, 1.03868" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.024034, 0.0357189, 0.0581318, 0.0949848, 0.168394, 0.315033, 0.608217", \
            "0.0336659, 0.0452788, 0.0678282, 0.10481, 0.178316, 0.325017, 0.61823", \
            "0.0476387, 0.0634967, 0.0862459, 0.123299, 0.196909, 0.343694, 0.63695", \
            "0.0668294, 0.0914485, 0.122902, 0.160661, 0.234264, 0.381109, 0.674423", \
            "0.092224, 0.130152, 0.178892, 0.232821, 0.309534, 0.45621, 0.749485", \
            "0.124922, 0.181757, 0.256662, 0.340116, 0.45224, 0.607305, 0.900089", \
            "0.166405, 0.248667, 0.360694, 0.488635, 0.661982, 0.890853, 1.20286" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0136002, 0.0283696, 0.057911, 0.107147, 0.205611, 0.402527, 0.796364", \
            "0.0158886, 0.0285363, 0.0579101, 0.107146, 0.205616, 0.402556, 0.796382", \
            "0.0253764, 0.0345842, 0.0590292, 0.107145, 0.205613, 0.402555, 0.796403", \
            "0.0415304, 0.054015, 0.0721933, 0.11135, 0.205619, 0.402556, 0.796398", \
            "0.0674627, 0.0870353, 0.111549, 0.141137, 0.216481, 0.402561, 0.796401", \
            "0.108028, 0.139673, 0.17816, 0.219913, 0.279509, 0.426976, 0.79641", \
            "0.172216, 0.221945, 0.284121, 0.349999, 0.436492, 0.556467, 0.848022" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00130664, 0.00142118, 0.00149734, 0.0015361, 0.00155959, 0.00157221, 0.00157839", \
            "0.00122385, 0.0013275, 0.00142636, 0.00148959, 0.00153201, 0.00155748, 0.00157063", \
            "0.00118809, 0.00125455, 0.00134587, 0.00142497, 0.00148962, 0.00153211, 0.00155756", \
            "0.0012177, 0.00123533, 0.00128559, 0.00135333, 0.00142975, 0.00149249, 0.00153461", \
            "0.0013701, 0.001326, 0.00131014, 0.00132778, 0.00137814, 0.00144367, 0.00150087", \
            "0.00178389, 0.00164779, 0.00153113, 0.00145763, 0.00142154, 0.00143316, 0.00147519", \
            "0.00276584, 0.00248152, 0.00219702, 0.00196629, 0.00176026, 0.00161425, 0.00154804" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00132647, 0.00143947, 0.00150731, 0.00153998, 0.00155901, 0.00156848, 0.00157372", \
            "0.00123111, 0.00134674, 0.00144401, 0.00150069, 0.00153703, 0.00155796, 0.00156771", \
            "0.00118237, 0.0012643, 0.00136584, 0.00144342, 0.00150155, 0.00153816, 0.001558", \
            "0.00120749, 0.00123398, 0.0012987, 0.00137473, 0.00144979, 0.00150566, 0.00153955", \
            "0.001367, 0.0013254, 0.00131653, 0.00134506, 0.00140329, 0.00146651, 0.00151357", \
            "0.00180102, 0.00166708, 0.00154944, 0.00147803, 0.0014495, 0.00146608, 0.00150054", \
            "0.00281503, 0.0025455, 0.002261, 0.0020233, 0.00181086, 0.00166455, 0.00159423" \
          );
        }
      }
    }
  }
  cell (camux_mux2_1) {
    area : 14.5152;
    /* netlist build/extracted/camux_mux2_1.spice */
    cell_leakage_power : 1021.25;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 728.208;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 972.79;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 806.319;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 1443.64;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 1199.05;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 1050.8;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 862.284;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 1106.88;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00349369;
      rise_capacitance : 0.00350282;
      fall_capacitance : 0.00348455;
      max_transition : 1.28;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00314918;
      rise_capacitance : 0.00315367;
      fall_capacitance : 0.00314469;
      max_transition : 1.28;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00495773;
      rise_capacitance : 0.00499008;
      fall_capacitance : 0.00492537;
      max_transition : 1.28;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.111713, 0.129797, 0.1598, 0.205306, 0.292437, 0.465251, 0.810406", \
            "0.119894, 0.137965, 0.167697, 0.213217, 0.300381, 0.473217, 0.81859", \
            "0.135359, 0.153376, 0.182915, 0.228447, 0.31568, 0.488586, 0.834022", \
            "0.167335, 0.185187, 0.2145, 0.259941, 0.347257, 0.520272, 0.865887", \
            "0.222656, 0.241771, 0.271896, 0.316922, 0.40428, 0.577666, 0.923347", \
            "0.298399, 0.321027, 0.353105, 0.399815, 0.488117, 0.661512, 1.00666", \
            "0.396167, 0.425383, 0.463239, 0.514308, 0.603751, 0.777069, 1.12328" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0367252, 0.0527409, 0.0846797, 0.142406, 0.263628, 0.510299, 1.00429", \
            "0.0367204, 0.0527629, 0.0847037, 0.142413, 0.26364, 0.510329, 1.0043", \
            "0.0367276, 0.0528636, 0.0847836, 0.142441, 0.263631, 0.510327, 1.00432", \
            "0.0375304, 0.0535282, 0.0851053, 0.142555, 0.263612, 0.510345, 1.00433", \
            "0.0469151, 0.0609948, 0.0893447, 0.144481, 0.26377, 0.510287, 1.00429", \
            "0.0642333, 0.0777947, 0.100998, 0.151506, 0.267561, 0.511572, 1.0043", \
            "0.090153, 0.106349, 0.12527, 0.166961, 0.274192, 0.514385, 1.0068" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.1482, 0.16805, 0.197876, 0.239453, 0.315911, 0.464619, 0.758856", \
            "0.154824, 0.17465, 0.204463, 0.246043, 0.322337, 0.471028, 0.765255", \
            "0.168653, 0.188448, 0.218219, 0.259793, 0.336292, 0.484973, 0.779191", \
            "0.198713, 0.21842, 0.248117, 0.289685, 0.366791, 0.515471, 0.809699", \
            "0.257221, 0.277778, 0.307854, 0.349541, 0.42586, 0.574281, 0.868511", \
            "0.338909, 0.362448, 0.395248, 0.438855, 0.516915, 0.665823, 0.959922", \
            "0.444209, 0.473275, 0.511317, 0.557967, 0.638526, 0.789626, 1.08603" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0405176, 0.0567244, 0.0841822, 0.128824, 0.220978, 0.412997, 0.806129", \
            "0.0407265, 0.0568846, 0.0842618, 0.128857, 0.220987, 0.413023, 0.806147", \
            "0.0410038, 0.0571549, 0.0844288, 0.12893, 0.221008, 0.413033, 0.80617", \
            "0.0415752, 0.0577613, 0.0848245, 0.129119, 0.221063, 0.413032, 0.806172", \
            "0.0489051, 0.0635675, 0.0883514, 0.130874, 0.221729, 0.413195, 0.806163", \
            "0.0650846, 0.0792932, 0.101482, 0.14124, 0.228649, 0.416198, 0.806276", \
            "0.0901024, 0.105637, 0.125122, 0.15927, 0.239742, 0.423316, 0.810745" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.106264, 0.124094, 0.153362, 0.198425, 0.285399, 0.458257, 0.803633", \
            "0.114353, 0.132166, 0.161415, 0.206336, 0.293347, 0.46636, 0.811732", \
            "0.129985, 0.147735, 0.176916, 0.221773, 0.30887, 0.481971, 0.827363", \
            "0.162263, 0.179911, 0.209014, 0.253751, 0.341032, 0.514237, 0.859706", \
            "0.216504, 0.235542, 0.265505, 0.310492, 0.397698, 0.570926, 0.916452", \
            "0.290215, 0.31292, 0.344987, 0.390664, 0.478425, 0.651967, 0.997344", \
            "0.384809, 0.414228, 0.452286, 0.501142, 0.58988, 0.762979, 1.10896" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0338244, 0.0497206, 0.0829076, 0.141513, 0.263253, 0.510013, 1.00405", \
            "0.0338268, 0.0497424, 0.0829262, 0.14152, 0.263268, 0.510036, 1.00406", \
            "0.0338844, 0.0498526, 0.0829978, 0.141546, 0.263273, 0.510063, 1.00408", \
            "0.0349467, 0.0505357, 0.0833104, 0.14166, 0.263264, 0.510049, 1.00407", \
            "0.0437585, 0.0571881, 0.0872271, 0.143508, 0.26348, 0.510022, 1.00406", \
            "0.0599139, 0.0720951, 0.0973267, 0.149526, 0.266777, 0.511262, 1.0041", \
            "0.0840212, 0.0979633, 0.119102, 0.163388, 0.272597, 0.513797, 1.00635" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.141157, 0.161047, 0.190888, 0.232409, 0.309161, 0.45742, 0.751421", \
            "0.1481, 0.167967, 0.197799, 0.239328, 0.315966, 0.464213, 0.758205", \
            "0.162188, 0.182015, 0.211803, 0.253335, 0.330122, 0.478369, 0.772357", \
            "0.192339, 0.21206, 0.241779, 0.283322, 0.360557, 0.508832, 0.80283", \
            "0.249536, 0.270186, 0.300453, 0.342181, 0.418781, 0.567081, 0.861108", \
            "0.328748, 0.352411, 0.385281, 0.428856, 0.507128, 0.656402, 0.950272", \
            "0.430541, 0.459811, 0.498055, 0.544784, 0.626272, 0.776494, 1.07236" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0394416, 0.0547322, 0.0820233, 0.12695, 0.219737, 0.412572, 0.805737", \
            "0.0395903, 0.0548283, 0.0820694, 0.126963, 0.219749, 0.412599, 0.805749", \
            "0.039793, 0.0550091, 0.0821817, 0.127011, 0.219755, 0.412603, 0.805783", \
            "0.0402887, 0.0554869, 0.0824775, 0.127152, 0.219799, 0.412604, 0.805781", \
            "0.0470861, 0.0608035, 0.0857905, 0.128851, 0.220434, 0.412694, 0.80577", \
            "0.0623216, 0.0750637, 0.0975323, 0.138123, 0.226724, 0.415486, 0.805917", \
            "0.0856765, 0.0992376, 0.119208, 0.154621, 0.236584, 0.421658, 0.810033" \
          );
        }
      }
      timing () {
        related_pin : "S";
        when : "A0&!A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.185455, 0.204454, 0.234303, 0.279548, 0.367177, 0.540634, 0.886372", \
            "0.195419, 0.213718, 0.243458, 0.288667, 0.376278, 0.549733, 0.895467", \
            "0.213283, 0.231456, 0.261116, 0.306277, 0.393859, 0.5673, 0.913034", \
            "0.24852, 0.266639, 0.296232, 0.34134, 0.42889, 0.602318, 0.948037", \
            "0.305889, 0.324008, 0.353562, 0.398636, 0.486186, 0.659633, 1.00538", \
            "0.385127, 0.40345, 0.433121, 0.478231, 0.56579, 0.739282, 1.08507", \
            "0.489128, 0.508056, 0.538145, 0.583458, 0.671103, 0.844595, 1.19039" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.030416, 0.0472053, 0.0815765, 0.141284, 0.263625, 0.510288, 1.00426", \
            "0.030415, 0.0472061, 0.0815786, 0.141286, 0.263641, 0.510323, 1.00429", \
            "0.0304161, 0.0472074, 0.0815829, 0.14128, 0.263631, 0.510332, 1.00432", \
            "0.0304249, 0.0472148, 0.08159, 0.141286, 0.263649, 0.510353, 1.00432", \
            "0.0306484, 0.0473756, 0.0816807, 0.141329, 0.263659, 0.510323, 1.00433", \
            "0.0314649, 0.0480719, 0.08215, 0.141559, 0.26375, 0.510379, 1.00434", \
            "0.0335293, 0.0498254, 0.0833868, 0.142302, 0.26403, 0.510387, 1.00431" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.216939, 0.236808, 0.266679, 0.308247, 0.384306, 0.532085, 0.82588", \
            "0.226337, 0.246207, 0.276082, 0.317658, 0.393732, 0.541536, 0.835364", \
            "0.244143, 0.264011, 0.29388, 0.335454, 0.411534, 0.559356, 0.853204", \
            "0.279716, 0.299578, 0.329437, 0.371008, 0.447093, 0.594927, 0.888785", \
            "0.337903, 0.357749, 0.387589, 0.429161, 0.505264, 0.653114, 0.946985", \
            "0.421661, 0.44157, 0.471465, 0.513088, 0.589247, 0.737137, 1.03103", \
            "0.539133, 0.559373, 0.589577, 0.631445, 0.707761, 0.855683, 1.14955" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0352744, 0.050133, 0.0776215, 0.123401, 0.217956, 0.412447, 0.805543", \
            "0.0352845, 0.0501458, 0.077639, 0.123424, 0.217998, 0.412533, 0.805641", \
            "0.0352893, 0.0501518, 0.0776481, 0.123436, 0.218015, 0.412566, 0.805704", \
            "0.0352915, 0.0501572, 0.0776573, 0.123445, 0.218021, 0.41258, 0.805728", \
            "0.0353239, 0.0501924, 0.0776889, 0.123466, 0.21803, 0.412588, 0.805748", \
            "0.0356754, 0.0505261, 0.0779548, 0.123638, 0.218125, 0.412633, 0.805762", \
            "0.0369814, 0.0517184, 0.0789333, 0.124328, 0.218445, 0.412625, 0.805714" \
          );
        }
      }
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.105215, 0.122978, 0.152216, 0.196961, 0.284132, 0.457202, 0.802588", \
            "0.114661, 0.132416, 0.161647, 0.2064, 0.293583, 0.466663, 0.812042", \
            "0.131007, 0.148702, 0.177887, 0.222642, 0.309854, 0.482965, 0.828364", \
            "0.162103, 0.179664, 0.208781, 0.253553, 0.340838, 0.514027, 0.859485", \
            "0.214528, 0.233147, 0.262936, 0.30794, 0.395298, 0.568576, 0.914112", \
            "0.289032, 0.310512, 0.342353, 0.38823, 0.475948, 0.649393, 0.994922", \
            "0.386135, 0.413432, 0.450401, 0.498735, 0.586993, 0.760445, 1.10626" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0289315, 0.0460162, 0.0807464, 0.14071, 0.263224, 0.509973, 1.00398", \
            "0.0289325, 0.046019, 0.0807497, 0.140711, 0.263224, 0.51, 1.004", \
            "0.028876, 0.0459994, 0.0807474, 0.140706, 0.263243, 0.510028, 1.00402", \
            "0.0289535, 0.0460586, 0.080782, 0.140729, 0.263255, 0.510023, 1.00404", \
            "0.0327263, 0.0490577, 0.0826419, 0.141616, 0.263508, 0.510107, 1.00408", \
            "0.0414196, 0.0568361, 0.0882544, 0.145035, 0.265253, 0.510891, 1.00428", \
            "0.0574397, 0.0731124, 0.101462, 0.153376, 0.26909, 0.512822, 1.00561" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.136548, 0.156514, 0.186468, 0.228174, 0.304551, 0.452787, 0.747065", \
            "0.145039, 0.164969, 0.194914, 0.236637, 0.313046, 0.461322, 0.755637", \
            "0.15955, 0.179395, 0.209276, 0.250991, 0.327427, 0.475748, 0.770112", \
            "0.18748, 0.20714, 0.236891, 0.278571, 0.355028, 0.503391, 0.797797", \
            "0.237152, 0.257561, 0.2879, 0.329841, 0.406441, 0.554881, 0.849354", \
            "0.308589, 0.331379, 0.364046, 0.407772, 0.485601, 0.634577, 0.92905", \
            "0.403266, 0.430566, 0.467769, 0.51476, 0.59457, 0.744097, 1.03916" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.034805, 0.0497328, 0.0773962, 0.123408, 0.218229, 0.412905, 0.806054", \
            "0.0347907, 0.0497249, 0.0773927, 0.123407, 0.218235, 0.412936, 0.806072", \
            "0.0347092, 0.0496806, 0.0773754, 0.123398, 0.218233, 0.412938, 0.806097", \
            "0.0345651, 0.0496204, 0.0773556, 0.123388, 0.218234, 0.412952, 0.806122", \
            "0.0375601, 0.0522197, 0.0791678, 0.124422, 0.218667, 0.413099, 0.806179", \
            "0.0452613, 0.0598299, 0.0861395, 0.130121, 0.22243, 0.414834, 0.806663", \
            "0.0595373, 0.074436, 0.0995612, 0.140944, 0.229367, 0.418785, 0.809135" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00635811, 0.00649001, 0.00663116, 0.00673084, 0.00680033, 0.00684383, 0.006873", \
            "0.00630182, 0.00641764, 0.00654966, 0.00664853, 0.00671992, 0.00676531, 0.00679495", \
            "0.00622419, 0.00632254, 0.00643731, 0.00653258, 0.00661037, 0.0066622, 0.00669704", \
            "0.00615252, 0.00622594, 0.006321, 0.00641092, 0.00649722, 0.00656333, 0.00660907", \
            "0.00619306, 0.00623744, 0.00630843, 0.00638592, 0.00647189, 0.0065491, 0.00660838", \
            "0.0064872, 0.00649513, 0.00653508, 0.00659233, 0.00666738, 0.00674651, 0.00681626", \
            "0.00729787, 0.00725287, 0.00724938, 0.00727588, 0.00732853, 0.00739784, 0.00746944" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00539265, 0.00568677, 0.00584777, 0.00594913, 0.00602177, 0.00606816, 0.00609985", \
            "0.00546708, 0.00560787, 0.00574364, 0.00584282, 0.00591572, 0.00596354, 0.00599396", \
            "0.00541897, 0.00551332, 0.00563116, 0.00572655, 0.00580178, 0.00585276, 0.00588668", \
            "0.00536485, 0.00543583, 0.00553433, 0.00562546, 0.00570768, 0.00576844, 0.00580925", \
            "0.00542563, 0.00546372, 0.00553604, 0.00561678, 0.00570244, 0.0057744, 0.00582558", \
            "0.00572898, 0.00572438, 0.00576061, 0.00582013, 0.00589759, 0.00597427, 0.00603509", \
            "0.00652122, 0.00645644, 0.00644226, 0.00646693, 0.00652171, 0.0065912, 0.00665543" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00550316, 0.00561783, 0.00574035, 0.00581983, 0.00586893, 0.00589528, 0.00591077", \
            "0.00544478, 0.00555121, 0.00566797, 0.00574917, 0.00580126, 0.00582939, 0.00584482", \
            "0.0053664, 0.00545776, 0.00556094, 0.00564259, 0.0057039, 0.00573914, 0.00575943", \
            "0.00529066, 0.00535979, 0.00544777, 0.00552873, 0.00560262, 0.00565413, 0.00568567", \
            "0.00532719, 0.00536966, 0.0054369, 0.00550911, 0.00558688, 0.00565265, 0.00569828", \
            "0.00561697, 0.0056249, 0.0056634, 0.00571801, 0.00578831, 0.00585977, 0.00591879", \
            "0.00642154, 0.00637935, 0.00637666, 0.00640263, 0.00645332, 0.00651856, 0.00658302" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00582366, 0.00613708, 0.00628793, 0.00637718, 0.00643806, 0.0064758, 0.00650176", \
            "0.00593445, 0.00607299, 0.00620053, 0.0062889, 0.00635035, 0.0063892, 0.00641369", \
            "0.00589988, 0.00599155, 0.00610327, 0.00618993, 0.00625473, 0.0062967, 0.00632402", \
            "0.00585487, 0.00592337, 0.00601777, 0.00610328, 0.0061775, 0.00622978, 0.00626353", \
            "0.00592047, 0.00595736, 0.00602761, 0.00610535, 0.00618586, 0.00625077, 0.00629479", \
            "0.00622694, 0.0062224, 0.006258, 0.00631625, 0.00639103, 0.00646301, 0.00651715", \
            "0.00702099, 0.00695815, 0.0069449, 0.00696973, 0.0070239, 0.00709123, 0.00715114" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0102427, 0.0104486, 0.0106437, 0.0107942, 0.0109153, 0.0110034, 0.0110715", \
            "0.0102459, 0.0103933, 0.0105662, 0.0107067, 0.0108213, 0.0109064, 0.0109736", \
            "0.0102053, 0.0103262, 0.0104771, 0.0106058, 0.0107134, 0.0107932, 0.0108589", \
            "0.0101535, 0.0102554, 0.0103867, 0.0105021, 0.0106015, 0.0106766, 0.010739", \
            "0.0101576, 0.0102451, 0.0103585, 0.0104612, 0.0105536, 0.0106258, 0.0106854", \
            "0.010306, 0.0103804, 0.0104783, 0.0105702, 0.0106572, 0.0107272, 0.0107847", \
            "0.0107787, 0.010838, 0.0109206, 0.0110035, 0.0110876, 0.0111575, 0.011214" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00933137, 0.0106363, 0.0108852, 0.0110025, 0.0110805, 0.0111237, 0.0111485", \
            "0.0103289, 0.0106215, 0.0107863, 0.0108999, 0.0109783, 0.0110242, 0.0110501", \
            "0.0104103, 0.0105216, 0.0106611, 0.0107687, 0.0108454, 0.0108922, 0.0109207", \
            "0.0103134, 0.0104071, 0.0105336, 0.0106343, 0.0107081, 0.0107542, 0.0107835", \
            "0.0102851, 0.0103701, 0.0104857, 0.0105802, 0.0106519, 0.0106979, 0.0107274", \
            "0.0104154, 0.0104912, 0.0105963, 0.0106862, 0.0107577, 0.0108047, 0.0108348", \
            "0.0108765, 0.0109386, 0.0110314, 0.0111179, 0.0111926, 0.0112434, 0.0112758" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00908603, 0.00921611, 0.00935365, 0.00944915, 0.0095179, 0.00956275, 0.0095929", \
            "0.0089736, 0.00909555, 0.00922785, 0.0093225, 0.0093911, 0.0094365, 0.00946625", \
            "0.00885788, 0.00896762, 0.009089, 0.0091813, 0.00925275, 0.00930025, 0.00933305", \
            "0.00876191, 0.00885065, 0.00895755, 0.00904925, 0.00912855, 0.0091858, 0.0092255", \
            "0.00877492, 0.00883847, 0.00892575, 0.00901215, 0.0090981, 0.0091676, 0.00921845", \
            "0.0090635, 0.00909615, 0.00915645, 0.009228, 0.0093123, 0.0093918, 0.00945585", \
            "0.0100511, 0.010043, 0.0100664, 0.0101116, 0.0101796, 0.0102587, 0.0103325" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00863916, 0.00886832, 0.009043, 0.00916945, 0.00927175, 0.00935035, 0.00941425", \
            "0.00861608, 0.00875949, 0.00891815, 0.0090403, 0.0091406, 0.00921915, 0.0092812", \
            "0.00854511, 0.00865965, 0.00880155, 0.0089171, 0.00901535, 0.00909335, 0.0091566", \
            "0.00850457, 0.00859544, 0.0087167, 0.00882505, 0.0089238, 0.0090044, 0.0090693", \
            "0.00856919, 0.00863077, 0.00872665, 0.0088249, 0.00892445, 0.00901015, 0.00907965", \
            "0.00890173, 0.00892775, 0.0089909, 0.00907045, 0.0091641, 0.00925315, 0.00932675", \
            "0.00993877, 0.009918, 0.0099384, 0.0099876, 0.0100627, 0.0101472, 0.0102223" \
          );
        }
      }
    }
  }
  cell (camux_ebufn_2) {
    area : 16.128;
    /* netlist build/extracted/camux_ebufn_2.spice */
    cell_leakage_power : 978.231;
    leakage_power () {
      when : "!A&!TE_B";
      value : 1119.47;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 745.093;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 723.52;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 1324.84;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00338562;
      rise_capacitance : 0.00338562;
      fall_capacitance : 0.00338561;
      max_transition : 1.28;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00586805;
      rise_capacitance : 0.00567388;
      fall_capacitance : 0.00606223;
      max_transition : 1.28;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00491601;
      rise_capacitance : 0.0050635;
      fall_capacitance : 0.00476853;
      max_capacitance : 0.324769;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.0060635, 0.0130635, 0.0250635, 0.0450635, 0.0850635, 0.165063, 0.325063");
          values ( \
            "0.0892061, 0.125885, 0.183096, 0.275927, 0.460151, 0.827811, 1.56274", \
            "0.0986698, 0.135221, 0.192467, 0.285368, 0.469631, 0.837299, 1.57223", \
            "0.116863, 0.153034, 0.210272, 0.303342, 0.487777, 0.855541, 1.59052", \
            "0.152603, 0.188172, 0.245275, 0.338529, 0.523246, 0.891225, 1.62633", \
            "0.208886, 0.245473, 0.302058, 0.395012, 0.579784, 0.947942, 1.68319", \
            "0.286297, 0.327516, 0.383896, 0.476309, 0.660619, 1.02854, 1.76376", \
            "0.388656, 0.439413, 0.498873, 0.589985, 0.773269, 1.14071, 1.8753" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.0060635, 0.0130635, 0.0250635, 0.0450635, 0.0850635, 0.165063, 0.325063");
          values ( \
            "0.0321517, 0.0747083, 0.150187, 0.276562, 0.529357, 1.03495, 2.04612", \
            "0.0321589, 0.0747166, 0.150189, 0.276571, 0.529387, 1.03496, 2.04613", \
            "0.0322168, 0.0747469, 0.15019, 0.276568, 0.5294, 1.03498, 2.04614", \
            "0.0332317, 0.0749377, 0.15021, 0.276576, 0.529402, 1.03499, 2.04614", \
            "0.0407509, 0.0780629, 0.150986, 0.276655, 0.529401, 1.03499, 2.04614", \
            "0.0548653, 0.0874612, 0.154928, 0.278354, 0.530027, 1.03499, 2.04614", \
            "0.0770122, 0.10887, 0.166725, 0.282982, 0.532302, 1.03626, 2.04637" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00576853, 0.0127685, 0.0247685, 0.0447685, 0.0847685, 0.164769, 0.324769");
          values ( \
            "0.0936995, 0.124417, 0.168526, 0.238931, 0.378175, 0.655679, 1.2101", \
            "0.102818, 0.133485, 0.177647, 0.248153, 0.387548, 0.665201, 1.21973", \
            "0.120519, 0.151001, 0.195221, 0.265869, 0.405513, 0.683484, 1.23831", \
            "0.155619, 0.185826, 0.230104, 0.300943, 0.440881, 0.719352, 1.2748", \
            "0.210723, 0.242819, 0.287483, 0.358128, 0.498065, 0.776842, 1.33314", \
            "0.283795, 0.320546, 0.366651, 0.437467, 0.577381, 0.855692, 1.4123", \
            "0.375163, 0.420024, 0.47088, 0.542187, 0.681039, 0.959307, 1.51536" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00576853, 0.0127685, 0.0247685, 0.0447685, 0.0847685, 0.164769, 0.324769");
          values ( \
            "0.0293965, 0.0595539, 0.113266, 0.204692, 0.388611, 0.756666, 1.49278", \
            "0.0294088, 0.0595658, 0.113267, 0.2047, 0.388634, 0.756685, 1.4928", \
            "0.0294708, 0.0596259, 0.113281, 0.204701, 0.388636, 0.756721, 1.49281", \
            "0.0303509, 0.0599926, 0.113376, 0.204713, 0.388646, 0.756703, 1.49281", \
            "0.0382088, 0.0649116, 0.115426, 0.205238, 0.388658, 0.756702, 1.49281", \
            "0.0525016, 0.0765202, 0.122526, 0.209123, 0.390231, 0.757046, 1.49281", \
            "0.0750783, 0.0989675, 0.138621, 0.217498, 0.394232, 0.759533, 1.49382" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.0060635, 0.0130635, 0.0250635, 0.0450635, 0.0850635, 0.165063, 0.325063");
          values ( \
            "0.0452184, 0.0785606, 0.133989, 0.225996, 0.409781, 0.777226, 1.51205", \
            "0.0543466, 0.087715, 0.143167, 0.235187, 0.418978, 0.786425, 1.52125", \
            "0.0690159, 0.102575, 0.158096, 0.250159, 0.433975, 0.801435, 1.53626", \
            "0.0898264, 0.129605, 0.185786, 0.27806, 0.461993, 0.829512, 1.56437", \
            "0.115274, 0.170241, 0.238401, 0.332914, 0.517299, 0.885049, 1.62002", \
            "0.136247, 0.221095, 0.316446, 0.434857, 0.626906, 0.995539, 1.73094", \
            "0.124847, 0.264535, 0.411726, 0.580179, 0.826521, 1.21472, 1.95186" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.0060635, 0.0130635, 0.0250635, 0.0450635, 0.0850635, 0.165063, 0.325063");
          values ( \
            "0.0306753, 0.074306, 0.150025, 0.276567, 0.529358, 1.03495, 2.04612", \
            "0.0304531, 0.0742564, 0.150018, 0.276577, 0.529382, 1.03495, 2.04613", \
            "0.0317366, 0.0742295, 0.149966, 0.27657, 0.529398, 1.03498, 2.04614", \
            "0.040187, 0.0798305, 0.15111, 0.276576, 0.529401, 1.03499, 2.04614", \
            "0.0582765, 0.102831, 0.167254, 0.28228, 0.52941, 1.03498, 2.04614", \
            "0.0953691, 0.149974, 0.220213, 0.32283, 0.545361, 1.035, 2.04614", \
            "0.165843, 0.239752, 0.324141, 0.436227, 0.635876, 1.07228, 2.04646" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00576853, 0.0127685, 0.0247685, 0.0447685, 0.0847685, 0.164769, 0.324769");
          values ( \
            "0.0922086, 0.121597, 0.165292, 0.235603, 0.375138, 0.65365, 1.21038", \
            "0.101276, 0.130666, 0.174361, 0.244675, 0.384211, 0.662722, 1.21946", \
            "0.119298, 0.148686, 0.19238, 0.262693, 0.402234, 0.680743, 1.23747", \
            "0.154144, 0.18366, 0.227396, 0.297722, 0.437267, 0.715785, 1.27252", \
            "0.20593, 0.237383, 0.282072, 0.352655, 0.492276, 0.770826, 1.32757", \
            "0.27359, 0.309366, 0.355981, 0.427398, 0.567688, 0.846327, 1.40311", \
            "0.355733, 0.399983, 0.451477, 0.524769, 0.665363, 0.944711, 1.50183" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00576853, 0.0127685, 0.0247685, 0.0447685, 0.0847685, 0.164769, 0.324769");
          values ( \
            "0.0279222, 0.0596637, 0.113563, 0.204807, 0.388621, 0.756666, 1.49278", \
            "0.027923, 0.0596658, 0.113563, 0.204809, 0.388645, 0.756681, 1.49279", \
            "0.0279362, 0.0596693, 0.113563, 0.204808, 0.388649, 0.756707, 1.49281", \
            "0.0284035, 0.0598048, 0.113605, 0.204824, 0.388656, 0.756721, 1.49281", \
            "0.0317841, 0.0621592, 0.114927, 0.205321, 0.388677, 0.756722, 1.49281", \
            "0.0390195, 0.0677365, 0.118176, 0.207077, 0.389574, 0.757002, 1.49281", \
            "0.0522397, 0.0797948, 0.126457, 0.210963, 0.390818, 0.757984, 1.49344" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.0060635, 0.0130635, 0.0250635, 0.0450635, 0.0850635, 0.165063, 0.325063");
          values ( \
            "0.0701074, 0.0701081, 0.0701093, 0.070111, 0.0701152, 0.0701233, 0.0701389", \
            "0.0795702, 0.079571, 0.0795723, 0.0795743, 0.0795784, 0.0795944, 0.0796102", \
            "0.0978555, 0.0978565, 0.0978577, 0.0978595, 0.0978635, 0.0978634, 0.0978795", \
            "0.127229, 0.12723, 0.127231, 0.127233, 0.127237, 0.127251, 0.127266", \
            "0.166791, 0.166789, 0.166794, 0.166793, 0.166792, 0.166806, 0.166821", \
            "0.225734, 0.225735, 0.225735, 0.225739, 0.225742, 0.22575, 0.225766", \
            "0.305574, 0.305575, 0.305578, 0.305575, 0.305583, 0.305592, 0.305602" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.0060635, 0.0130635, 0.0250635, 0.0450635, 0.0850635, 0.165063, 0.325063");
          values ( \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00576853, 0.0127685, 0.0247685, 0.0447685, 0.0847685, 0.164769, 0.324769");
          values ( \
            "0.030236, 0.0302352, 0.0302379, 0.0302394, 0.0302439, 0.0302504, 0.030268", \
            "0.0333973, 0.0333984, 0.0333993, 0.0334011, 0.0333973, 0.0334263, 0.0334734", \
            "0.0402264, 0.0402279, 0.04023, 0.0402318, 0.0402341, 0.0402468, 0.0402643", \
            "0.032918, 0.0329221, 0.0329199, 0.032926, 0.0329292, 0.0329377, 0.0329493", \
            "0.0327668, 0.0327724, 0.0327743, 0.0327719, 0.0327803, 0.0327882, 0.0328006", \
            "0.0358768, 0.0358813, 0.0358828, 0.0358849, 0.0358888, 0.0358968, 0.0359128", \
            "0.0430628, 0.0430574, 0.0430651, 0.0430635, 0.0430684, 0.0430777, 0.0430943" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00576853, 0.0127685, 0.0247685, 0.0447685, 0.0847685, 0.164769, 0.324769");
          values ( \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0", \
            "0, 0, 0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.0060635, 0.0130635, 0.0250635, 0.0450635, 0.0850635, 0.165063, 0.325063");
          values ( \
            "0.00409715, 0.00448211, 0.00464159, 0.00457327, 0.004206, 0.00332304, 0.00147328", \
            "0.00400583, 0.00437788, 0.00457906, 0.00458191, 0.0042922, 0.00346738, 0.00165308", \
            "0.00388918, 0.00420778, 0.0044291, 0.00452382, 0.0043835, 0.00370791, 0.00200096", \
            "0.00377335, 0.00401916, 0.00423757, 0.00439471, 0.00443973, 0.00406118, 0.00264015", \
            "0.00379301, 0.00395371, 0.00413943, 0.00430829, 0.00445124, 0.00441777, 0.00358201", \
            "0.00407618, 0.00413588, 0.00426457, 0.00441366, 0.00457489, 0.00470022, 0.00452941", \
            "0.00488885, 0.00480623, 0.00485346, 0.00495481, 0.00509848, 0.00524662, 0.00534597" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00576853, 0.0127685, 0.0247685, 0.0447685, 0.0847685, 0.164769, 0.324769");
          values ( \
            "0.0040321, 0.00443028, 0.00462953, 0.00471192, 0.00472196, 0.00464047, 0.00441431", \
            "0.00393722, 0.00432255, 0.00452871, 0.00462298, 0.00465306, 0.00459165, 0.00438102", \
            "0.00382543, 0.00417341, 0.00439143, 0.00450724, 0.00456889, 0.00455152, 0.00438011", \
            "0.003718, 0.0039982, 0.00422914, 0.00438027, 0.00448201, 0.00452517, 0.00443657", \
            "0.00374572, 0.00392912, 0.00413975, 0.00431333, 0.0044506, 0.00453895, 0.00455196", \
            "0.00403884, 0.00409569, 0.00424819, 0.00441438, 0.00457506, 0.00469384, 0.00476601", \
            "0.0048684, 0.00474186, 0.00479823, 0.00491898, 0.00507443, 0.00521399, 0.00531027" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.0060635, 0.0130635, 0.0250635, 0.0450635, 0.0850635, 0.165063, 0.325063");
          values ( \
            "0.00677172, 0.006792, 0.00676996, 0.00665612, 0.00629922, 0.00544377, 0.00362251", \
            "0.00651955, 0.00656609, 0.0065797, 0.00652373, 0.00624778, 0.0054651, 0.00369349", \
            "0.00629373, 0.00635004, 0.00638934, 0.00639345, 0.00624258, 0.00561331, 0.00396476", \
            "0.00614532, 0.00619461, 0.00624428, 0.00628275, 0.0062644, 0.00590471, 0.00455415", \
            "0.00615442, 0.00619079, 0.0062351, 0.00628239, 0.0063267, 0.00625232, 0.0054594", \
            "0.00645645, 0.00647958, 0.00651206, 0.00655271, 0.00660584, 0.0066527, 0.00645443", \
            "0.00736148, 0.00736893, 0.00738809, 0.00741664, 0.00746084, 0.00751917, 0.00755901" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00576853, 0.0127685, 0.0247685, 0.0447685, 0.0847685, 0.164769, 0.324769");
          values ( \
            "0.00718311, 0.00721918, 0.00720358, 0.00717633, 0.00714797, 0.00712189, 0.00708747", \
            "0.00698599, 0.00701769, 0.00701006, 0.00698667, 0.00695872, 0.00692815, 0.00688975", \
            "0.00679611, 0.0068235, 0.00682862, 0.00681696, 0.00679566, 0.00676891, 0.0067291", \
            "0.00665009, 0.0066813, 0.00670011, 0.0067049, 0.00669663, 0.00667885, 0.00664633", \
            "0.00665619, 0.00668809, 0.00671382, 0.00673105, 0.00673761, 0.00673136, 0.00671214", \
            "0.00694694, 0.00697773, 0.00700574, 0.00702967, 0.00704867, 0.00705566, 0.00704796", \
            "0.00782336, 0.00785221, 0.00788006, 0.00790669, 0.00793342, 0.00795191, 0.00795615" \
          );
        }
      }
    }
  }
  cell (camux_tap_1) {
    area : 3.2256;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (camux_fill_1) {
    area : 1.6128;
    cell_footprint : "fill";
    is_filler_cell : true;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (camux_fill_2) {
    area : 3.2256;
    cell_footprint : "fill";
    is_filler_cell : true;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
}

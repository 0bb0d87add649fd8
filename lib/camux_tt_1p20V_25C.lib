/* Made by: tclsh char/characterise.tcl -corner tt -cells "camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2" -out build/lib/camux_tt_1p20V_25C.lib */
library (camux_tt_1p20V_25C) {
  comment : "camux, characterised with ngspice at process tt, 1.2 V, 25 C. The internal energy of an edge is the mean of the energy that VDD gives and the charge that VSS takes times VDD, less half the load's C*V^2 where the output moves. Rise and fall add up to the energy that a cycle draws, less the load's C*V^2 and leakage. From the VDD current alone, the whole C*V^2 would lie in the rise and some falls would come out slightly negative. A three_state_disable delay runs from the enable pin's 50% until the current that the output drives into a hold at VDD/2 has fallen to 10% of its enabled value. The load index of a three-state output's rise tables is the load plus its rise_capacitance, and that of its fall tables the load plus its fall_capacitance, because OpenSTA adds that capacitance to the net and the simulated cell already holds it. The C*V^2 taken out of its energy is that of the index.";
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (camux_tt_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : camux_tt_1p20V_25C;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 57.9978;
    leakage_power () {
      when : "!A";
      value : 37.4812;
    }
    leakage_power () {
      when : "A";
      value : 78.5144;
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
      capacitance : 0.0031936;
      rise_capacitance : 0.00319361;
      fall_capacitance : 0.00319358;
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
            "0.0188431, 0.0275972, 0.0445558, 0.0723454, 0.127564, 0.237745, 0.457962", \
            "0.0266863, 0.0366175, 0.0535362, 0.0814051, 0.136724, 0.24699, 0.467253", \
            "0.0359558, 0.0510814, 0.0707404, 0.0985713, 0.153941, 0.26429, 0.484623", \
            "0.0474656, 0.0700795, 0.0997667, 0.133313, 0.188651, 0.29902, 0.519416", \
            "0.0612418, 0.0939236, 0.138228, 0.188768, 0.25818, 0.36881, 0.589165", \
            "0.0769218, 0.122739, 0.186743, 0.261983, 0.36648, 0.507807, 0.729137", \
            "0.0928894, 0.155831, 0.245614, 0.35402, 0.5091, 0.72174, 1.00699" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0112247, 0.0228224, 0.0468011, 0.0867681, 0.166701, 0.326546, 0.646241", \
            "0.0163114, 0.0248055, 0.046802, 0.0867672, 0.166707, 0.32657, 0.646256", \
            "0.0252248, 0.0344973, 0.0515336, 0.0873096, 0.166696, 0.326572, 0.646293", \
            "0.0386957, 0.0524812, 0.0707586, 0.0986415, 0.168558, 0.326574, 0.646277", \
            "0.0589897, 0.0799051, 0.107053, 0.138042, 0.193046, 0.331186, 0.64627", \
            "0.09062, 0.121241, 0.162321, 0.208615, 0.272553, 0.381989, 0.65642", \
            "0.142106, 0.185586, 0.245683, 0.315598, 0.411458, 0.541445, 0.759796" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.017502, 0.024516, 0.0379948, 0.0600826, 0.104008, 0.191692, 0.366974", \
            "0.0253292, 0.0340209, 0.0475096, 0.0696711, 0.113668, 0.201407, 0.376717", \
            "0.0350407, 0.0483783, 0.0655745, 0.0877623, 0.131798, 0.219587, 0.394939", \
            "0.0478624, 0.068111, 0.0943567, 0.123722, 0.168287, 0.256058, 0.431429", \
            "0.0644706, 0.0943737, 0.134152, 0.178927, 0.239807, 0.329345, 0.504579", \
            "0.0857894, 0.128641, 0.187312, 0.255026, 0.347781, 0.471864, 0.651463", \
            "0.112843, 0.172814, 0.256888, 0.356489, 0.496391, 0.685336, 0.935927" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00857475, 0.0169484, 0.0347586, 0.0644411, 0.123808, 0.242534, 0.479967", \
            "0.0134271, 0.019302, 0.0349493, 0.0644425, 0.123807, 0.242547, 0.479999", \
            "0.0215194, 0.0287331, 0.0404079, 0.0656219, 0.12381, 0.242547, 0.480014", \
            "0.034347, 0.0453511, 0.0595085, 0.0783869, 0.127205, 0.242544, 0.48002", \
            "0.0542704, 0.0714968, 0.0930871, 0.117129, 0.154604, 0.250505, 0.480005", \
            "0.0858364, 0.1121, 0.145819, 0.182642, 0.232349, 0.307189, 0.49719", \
            "0.1376, 0.176405, 0.22774, 0.285147, 0.361597, 0.462712, 0.612354" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00149958, 0.00164592, 0.00177171, 0.00184596, 0.00189377, 0.00192183, 0.00193665", \
            "0.00144002, 0.00153502, 0.00165984, 0.00176113, 0.00183992, 0.00188973, 0.00192012", \
            "0.00147504, 0.00150271, 0.00157638, 0.00166949, 0.00176745, 0.00184314, 0.0018925", \
            "0.00166585, 0.00161211, 0.00159738, 0.00162829, 0.00170008, 0.00178433, 0.00185309", \
            "0.00218088, 0.00201271, 0.00186834, 0.00178015, 0.00174363, 0.00176689, 0.00182237", \
            "0.00338942, 0.00304699, 0.00269698, 0.00241013, 0.0021551, 0.00198045, 0.00190673", \
            "0.006039, 0.00545482, 0.00477462, 0.00415037, 0.00350164, 0.00290995, 0.00245945" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00150659, 0.00166476, 0.0017803, 0.00184181, 0.00187952, 0.00190002, 0.00190994", \
            "0.0014194, 0.00154196, 0.0016773, 0.00177127, 0.00183756, 0.00187814, 0.00189999", \
            "0.0014311, 0.00148245, 0.00158324, 0.00168604, 0.00177792, 0.00184193, 0.0018813", \
            "0.00160264, 0.0015635, 0.00157426, 0.00163049, 0.00171538, 0.00179532, 0.00185219", \
            "0.00210044, 0.00193772, 0.00180883, 0.00174503, 0.00173929, 0.00178014, 0.00183215", \
            "0.00329406, 0.00294629, 0.0025977, 0.00232465, 0.00209979, 0.00196448, 0.00191301", \
            "0.00593092, 0.00533111, 0.00463293, 0.00400149, 0.00336705, 0.00281615, 0.00241893" \
          );
        }
      }
    }
  }
  cell (camux_mux2_1) {
    area : 14.5152;
    /* netlist build/extracted/camux_mux2_1.spice */
    cell_leakage_power : 220.332;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 197.755;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 228.461;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 194.067;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 247.064;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 216.359;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 224.772;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 211.736;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 242.441;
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
      capacitance : 0.00361336;
      rise_capacitance : 0.00361568;
      fall_capacitance : 0.00361105;
      max_transition : 1.28;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00326574;
      rise_capacitance : 0.00326601;
      fall_capacitance : 0.00326548;
      max_transition : 1.28;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00515473;
      rise_capacitance : 0.00518603;
      fall_capacitance : 0.00512342;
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
            "0.0700277, 0.0815965, 0.100593, 0.129651, 0.185293, 0.295596, 0.51587", \
            "0.0780321, 0.0895765, 0.108421, 0.137476, 0.193157, 0.303496, 0.523862", \
            "0.0934513, 0.104897, 0.123661, 0.152648, 0.208388, 0.318799, 0.539226", \
            "0.121629, 0.133552, 0.152507, 0.181157, 0.236928, 0.347549, 0.568097", \
            "0.160528, 0.174022, 0.193901, 0.223011, 0.279325, 0.389801, 0.610325", \
            "0.210901, 0.227593, 0.249931, 0.280696, 0.33721, 0.448004, 0.668721", \
            "0.274116, 0.295375, 0.323058, 0.358432, 0.417013, 0.527476, 0.747982" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0227054, 0.0331268, 0.0540428, 0.0915705, 0.170006, 0.329575, 0.649178", \
            "0.0226972, 0.0331637, 0.0540801, 0.0915781, 0.170005, 0.3296, 0.649197", \
            "0.0228875, 0.0333962, 0.0542035, 0.0916253, 0.169999, 0.32961, 0.649229", \
            "0.0269901, 0.0364793, 0.0557495, 0.0921908, 0.170021, 0.329599, 0.64921", \
            "0.0354941, 0.0444165, 0.0611579, 0.0956358, 0.171683, 0.329968, 0.649214", \
            "0.0483297, 0.0581748, 0.0720838, 0.101986, 0.174502, 0.331491, 0.650267", \
            "0.0669204, 0.0786137, 0.0920811, 0.117111, 0.181906, 0.333609, 0.651885" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.094757, 0.107226, 0.125743, 0.151184, 0.197172, 0.285923, 0.461825", \
            "0.101383, 0.113834, 0.132329, 0.15777, 0.203765, 0.292543, 0.468449", \
            "0.115318, 0.127728, 0.146179, 0.171615, 0.217632, 0.30672, 0.482639", \
            "0.144367, 0.156802, 0.175259, 0.200712, 0.246764, 0.33553, 0.511476", \
            "0.187021, 0.201057, 0.220905, 0.247427, 0.294419, 0.383206, 0.559047", \
            "0.242492, 0.259187, 0.281451, 0.309304, 0.356904, 0.446748, 0.623747", \
            "0.314502, 0.335004, 0.361801, 0.393015, 0.443014, 0.534891, 0.711777" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0250455, 0.0350456, 0.0518822, 0.0789676, 0.134363, 0.249648, 0.486088", \
            "0.0251384, 0.0351342, 0.0519419, 0.0789936, 0.134373, 0.249662, 0.48612", \
            "0.0253076, 0.0353357, 0.0520857, 0.0790641, 0.134396, 0.24966, 0.486125", \
            "0.0279381, 0.0371551, 0.0530623, 0.079581, 0.134606, 0.249718, 0.486122", \
            "0.035742, 0.044748, 0.0594903, 0.0846869, 0.137711, 0.2508, 0.486152", \
            "0.0476896, 0.0570803, 0.0703989, 0.0929651, 0.143489, 0.255248, 0.488364", \
            "0.0647652, 0.0752389, 0.0886872, 0.10892, 0.154175, 0.25989, 0.491184" \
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
            "0.0670631, 0.0784723, 0.097189, 0.125896, 0.181441, 0.291768, 0.51213", \
            "0.07509, 0.086471, 0.105151, 0.133784, 0.189372, 0.299789, 0.520161", \
            "0.0906667, 0.101967, 0.120587, 0.149161, 0.204848, 0.315337, 0.535756", \
            "0.118416, 0.130258, 0.149175, 0.177747, 0.233427, 0.343965, 0.564437", \
            "0.15643, 0.169921, 0.189749, 0.218753, 0.274857, 0.385354, 0.605803", \
            "0.205404, 0.222155, 0.244539, 0.274319, 0.330539, 0.441193, 0.661831", \
            "0.266626, 0.28799, 0.315829, 0.349672, 0.407667, 0.518002, 0.738398" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0211323, 0.0315207, 0.0531006, 0.0910861, 0.169807, 0.329438, 0.649076", \
            "0.0211449, 0.0315644, 0.0531317, 0.0910983, 0.169812, 0.329463, 0.649086", \
            "0.0214439, 0.0318119, 0.0532592, 0.0911432, 0.169811, 0.329477, 0.649116", \
            "0.0253768, 0.0346643, 0.054762, 0.0917329, 0.169866, 0.329469, 0.649104", \
            "0.0333369, 0.0417008, 0.0594862, 0.0947096, 0.171351, 0.329883, 0.649117", \
            "0.0452655, 0.0542139, 0.0693679, 0.100432, 0.173806, 0.33124, 0.650089", \
            "0.0622828, 0.0730037, 0.0879688, 0.114498, 0.180658, 0.333218, 0.651555" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.090661, 0.103152, 0.121678, 0.147096, 0.193012, 0.281889, 0.457675", \
            "0.0975009, 0.10997, 0.128474, 0.153895, 0.199821, 0.28871, 0.464497", \
            "0.111555, 0.123972, 0.142434, 0.167858, 0.214019, 0.302932, 0.478739", \
            "0.140231, 0.152732, 0.171233, 0.196696, 0.242699, 0.331562, 0.507388", \
            "0.181701, 0.195774, 0.215632, 0.242117, 0.289071, 0.377778, 0.553502", \
            "0.235618, 0.252385, 0.274712, 0.302575, 0.350096, 0.440198, 0.617098", \
            "0.305649, 0.32625, 0.353189, 0.384507, 0.435193, 0.526372, 0.702931" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0244463, 0.033959, 0.0507019, 0.0779014, 0.133609, 0.249311, 0.485901", \
            "0.0245137, 0.0340213, 0.0507426, 0.0779186, 0.133611, 0.249325, 0.485923", \
            "0.0246539, 0.0341852, 0.0508588, 0.077975, 0.133625, 0.24933, 0.48595", \
            "0.0271349, 0.0359102, 0.0517972, 0.0784713, 0.133827, 0.249377, 0.48594", \
            "0.0344434, 0.0428447, 0.0576554, 0.0831766, 0.136739, 0.250442, 0.485969", \
            "0.0456476, 0.0543302, 0.0678229, 0.0908113, 0.141911, 0.254368, 0.488024", \
            "0.0614877, 0.0713211, 0.0851522, 0.105906, 0.151895, 0.258607, 0.490592" \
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
            "0.117184, 0.128861, 0.147853, 0.176693, 0.232553, 0.343165, 0.563705", \
            "0.126062, 0.1377, 0.156666, 0.185492, 0.241344, 0.351956, 0.572499", \
            "0.142914, 0.154524, 0.173459, 0.202263, 0.258106, 0.368715, 0.589263", \
            "0.171723, 0.183318, 0.202226, 0.231015, 0.286864, 0.397486, 0.618044", \
            "0.211572, 0.22327, 0.242231, 0.271033, 0.326917, 0.437572, 0.658163", \
            "0.263816, 0.275793, 0.294944, 0.323846, 0.379755, 0.490422, 0.711047", \
            "0.329846, 0.342505, 0.362138, 0.391285, 0.44734, 0.558063, 0.778699" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0191679, 0.0300549, 0.0522949, 0.0908913, 0.170012, 0.329573, 0.649176", \
            "0.0191694, 0.0300558, 0.0522954, 0.0908984, 0.170023, 0.329604, 0.649193", \
            "0.0191735, 0.0300595, 0.0522972, 0.090897, 0.170018, 0.329611, 0.649229", \
            "0.0192522, 0.0301204, 0.0523351, 0.0909137, 0.170025, 0.329586, 0.649223", \
            "0.0196963, 0.0304922, 0.0525739, 0.0910522, 0.170084, 0.329624, 0.649236", \
            "0.0206873, 0.0313382, 0.0531823, 0.0913966, 0.170193, 0.329634, 0.649211", \
            "0.0228392, 0.0332282, 0.054544, 0.0922625, 0.170647, 0.329788, 0.649223" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.136829, 0.149317, 0.167866, 0.193311, 0.239238, 0.32777, 0.503466", \
            "0.145936, 0.158422, 0.176968, 0.202413, 0.248343, 0.336887, 0.512598", \
            "0.163024, 0.175506, 0.194045, 0.219488, 0.26542, 0.353966, 0.529688", \
            "0.191802, 0.204275, 0.222801, 0.248244, 0.294184, 0.382739, 0.558468", \
            "0.232946, 0.245436, 0.263975, 0.289447, 0.335424, 0.423997, 0.599736", \
            "0.290125, 0.302719, 0.321363, 0.346919, 0.392951, 0.481527, 0.657265", \
            "0.368512, 0.381601, 0.400724, 0.426649, 0.472945, 0.561638, 0.737384" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0219824, 0.0311933, 0.0479529, 0.0755338, 0.132221, 0.24906, 0.485849", \
            "0.0219855, 0.0311975, 0.0479593, 0.0755428, 0.132236, 0.249094, 0.485909", \
            "0.0219864, 0.0311997, 0.0479636, 0.0755477, 0.13224, 0.249097, 0.485939", \
            "0.0219939, 0.0312109, 0.0479771, 0.0755556, 0.132242, 0.249098, 0.485941", \
            "0.0221283, 0.0313403, 0.0480902, 0.0756465, 0.132302, 0.249123, 0.485949", \
            "0.0226109, 0.0317904, 0.0484578, 0.0758909, 0.132393, 0.249106, 0.485913", \
            "0.0242391, 0.0333582, 0.0498152, 0.0769297, 0.133009, 0.24935, 0.485924" \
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
            "0.0666309, 0.0780011, 0.0967016, 0.125281, 0.180911, 0.291336, 0.511714", \
            "0.0750555, 0.0863982, 0.105075, 0.133655, 0.189301, 0.299742, 0.520125", \
            "0.0897862, 0.101037, 0.119664, 0.148252, 0.203936, 0.314422, 0.534839", \
            "0.115281, 0.12693, 0.145792, 0.174445, 0.230183, 0.340727, 0.561196", \
            "0.151772, 0.164736, 0.184507, 0.213578, 0.269556, 0.38016, 0.600659", \
            "0.199421, 0.215182, 0.237207, 0.267214, 0.323302, 0.434021, 0.654666", \
            "0.259984, 0.280069, 0.30691, 0.339815, 0.39687, 0.507602, 0.728211" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0182009, 0.0292705, 0.0517475, 0.0905384, 0.169793, 0.329426, 0.649051", \
            "0.0181717, 0.0292589, 0.0517462, 0.0905363, 0.169792, 0.329457, 0.649071", \
            "0.0181409, 0.0292533, 0.051747, 0.0905336, 0.169798, 0.329469, 0.649098", \
            "0.0197686, 0.0305036, 0.0524563, 0.090845, 0.169876, 0.329481, 0.6491", \
            "0.0239297, 0.0341452, 0.0550521, 0.0924523, 0.170677, 0.329795, 0.64918", \
            "0.0317801, 0.041906, 0.0609725, 0.0959425, 0.172269, 0.330704, 0.649793", \
            "0.0436843, 0.0553596, 0.073542, 0.104823, 0.176637, 0.332461, 0.650944" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0879787, 0.100475, 0.119024, 0.14451, 0.190579, 0.279335, 0.455267", \
            "0.0952041, 0.107669, 0.126201, 0.151695, 0.197785, 0.286571, 0.462531", \
            "0.108027, 0.120395, 0.138858, 0.164339, 0.210444, 0.299257, 0.475249", \
            "0.1318, 0.144354, 0.1629, 0.188443, 0.234612, 0.323469, 0.499492", \
            "0.166802, 0.180489, 0.200225, 0.226681, 0.273582, 0.362668, 0.538708", \
            "0.214392, 0.230182, 0.252027, 0.280014, 0.327873, 0.417484, 0.593982", \
            "0.277722, 0.296822, 0.322493, 0.353572, 0.403742, 0.494256, 0.670728" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0216363, 0.0308869, 0.0477513, 0.0754665, 0.132308, 0.249259, 0.486071", \
            "0.0215932, 0.03086, 0.0477371, 0.0754588, 0.132308, 0.249267, 0.486102", \
            "0.0214819, 0.0307987, 0.0477071, 0.0754382, 0.132296, 0.249266, 0.48612", \
            "0.0225696, 0.0316211, 0.0481976, 0.0757124, 0.132427, 0.249322, 0.486131", \
            "0.0261951, 0.0353342, 0.0516576, 0.0785842, 0.134275, 0.25013, 0.486328", \
            "0.0329119, 0.0421965, 0.0579452, 0.0836662, 0.137745, 0.252385, 0.487672", \
            "0.0435124, 0.0537317, 0.0694008, 0.0936436, 0.144793, 0.256049, 0.489712" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00787341, 0.00801406, 0.00818163, 0.00830445, 0.0083891, 0.00844013, 0.0084715", \
            "0.00775935, 0.00788586, 0.00803715, 0.0081584, 0.00825083, 0.00830785, 0.00834375", \
            "0.00765011, 0.00774763, 0.00787543, 0.00799305, 0.00809918, 0.0081736, 0.00822115", \
            "0.00765688, 0.0077145, 0.0078105, 0.00791455, 0.00802543, 0.0081179, 0.00818318", \
            "0.00795657, 0.0079642, 0.0080176, 0.00809538, 0.00819528, 0.00829525, 0.00837655", \
            "0.00885864, 0.00879595, 0.00879043, 0.0088268, 0.0088983, 0.00898833, 0.00907688", \
            "0.0110193, 0.0108461, 0.0107545, 0.010727, 0.0107457, 0.0108041, 0.0108828" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00687521, 0.00701021, 0.00717343, 0.00729545, 0.0073834, 0.00743875, 0.00747348", \
            "0.00674639, 0.00686083, 0.00701211, 0.00713218, 0.007223, 0.00728215, 0.00731995", \
            "0.00665612, 0.00674865, 0.0068799, 0.0069969, 0.00709628, 0.00716558, 0.00721103", \
            "0.00670489, 0.00675603, 0.00685553, 0.00696333, 0.00707142, 0.00715668, 0.00721513", \
            "0.00705793, 0.00705185, 0.0071051, 0.0071881, 0.0072906, 0.0073853, 0.00745683", \
            "0.00800184, 0.0079146, 0.00790355, 0.0079444, 0.0080223, 0.00811255, 0.00819163", \
            "0.0101697, 0.00996075, 0.00985545, 0.00983048, 0.00985888, 0.0099244, 0.0100001" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00681178, 0.00694497, 0.00709755, 0.00720153, 0.00726588, 0.0072998, 0.00731765", \
            "0.00670604, 0.00682588, 0.0069646, 0.00707048, 0.00714463, 0.00718433, 0.00720633", \
            "0.00659957, 0.00669155, 0.00681051, 0.00691731, 0.00700895, 0.00706748, 0.00710033", \
            "0.0066055, 0.00666046, 0.00675145, 0.0068487, 0.00694946, 0.00702858, 0.00707953", \
            "0.00690328, 0.00691091, 0.00696223, 0.00703633, 0.0071299, 0.0072203, 0.00728943", \
            "0.00780031, 0.00774147, 0.00773685, 0.00777233, 0.00784088, 0.00792535, 0.00800538", \
            "0.00995191, 0.00978813, 0.00970203, 0.00967693, 0.0096966, 0.00975383, 0.00982798" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00746753, 0.00759964, 0.0077544, 0.00786398, 0.0079391, 0.00798493, 0.00801338", \
            "0.00736004, 0.00747235, 0.00761663, 0.00772595, 0.00780448, 0.00785375, 0.00788475", \
            "0.00728594, 0.00737584, 0.00750163, 0.00761078, 0.00769985, 0.00775925, 0.0077978", \
            "0.00734275, 0.00739234, 0.0074889, 0.00759225, 0.00769313, 0.00776918, 0.00782018", \
            "0.00769946, 0.00769381, 0.00774613, 0.00782728, 0.00792573, 0.00801372, 0.00807763", \
            "0.00864456, 0.00856045, 0.00855075, 0.00859165, 0.00866833, 0.00875518, 0.00882835", \
            "0.010812, 0.0106095, 0.0105088, 0.0104863, 0.0105163, 0.0105818, 0.0106548" \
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
            "0.0128078, 0.0129696, 0.0131636, 0.0133238, 0.0134521, 0.0135431, 0.0136105", \
            "0.0127088, 0.012851, 0.0130319, 0.0131847, 0.0133079, 0.0133936, 0.0134608", \
            "0.0126117, 0.0127378, 0.0129047, 0.0130491, 0.0131677, 0.0132504, 0.0133136", \
            "0.012587, 0.012697, 0.0128459, 0.01298, 0.0130958, 0.013179, 0.0132412", \
            "0.0127539, 0.0128472, 0.0129771, 0.0130999, 0.013213, 0.0132981, 0.0133613", \
            "0.0133353, 0.0134092, 0.0135191, 0.0136306, 0.0137412, 0.0138288, 0.0138954", \
            "0.014814, 0.0148633, 0.0149502, 0.0150481, 0.015155, 0.0152476, 0.0153176" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0131879, 0.0133508, 0.0135275, 0.0136601, 0.0137511, 0.0138026, 0.0138308", \
            "0.013063, 0.0131897, 0.0133585, 0.0134891, 0.013581, 0.0136355, 0.0136681", \
            "0.0129051, 0.0130187, 0.0131784, 0.013305, 0.0133961, 0.0134519, 0.0134872", \
            "0.0128313, 0.0129351, 0.0130841, 0.0132057, 0.0132964, 0.0133532, 0.0133899", \
            "0.0129535, 0.0130469, 0.0131838, 0.0133005, 0.0133919, 0.0134508, 0.0134893", \
            "0.0134792, 0.013557, 0.0136796, 0.0137922, 0.0138868, 0.0139504, 0.0139923", \
            "0.0148798, 0.0149342, 0.0150368, 0.0151434, 0.0152426, 0.0153146, 0.0153613" \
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
            "0.0112516, 0.0114005, 0.0115674, 0.0116853, 0.0117684, 0.0118212, 0.011854", \
            "0.0110785, 0.0112182, 0.0113762, 0.0114934, 0.0115797, 0.0116336, 0.0116696", \
            "0.010935, 0.011052, 0.0111946, 0.0113127, 0.0114095, 0.0114747, 0.0115166", \
            "0.0109128, 0.0109971, 0.0111158, 0.0112303, 0.0113384, 0.0114201, 0.0114754", \
            "0.0112167, 0.0112593, 0.0113421, 0.01144, 0.0115505, 0.0116479, 0.0117203", \
            "0.0123585, 0.0123466, 0.0123793, 0.0124428, 0.012536, 0.0126382, 0.0127265", \
            "0.0155225, 0.0154324, 0.0153977, 0.0154096, 0.0154614, 0.0155438, 0.0156357" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0108039, 0.0109587, 0.0111462, 0.0112906, 0.0114061, 0.0114921, 0.0115579", \
            "0.0106505, 0.0107895, 0.0109663, 0.0111071, 0.0112222, 0.0113093, 0.0113766", \
            "0.0105649, 0.0106821, 0.0108403, 0.0109764, 0.011094, 0.0111849, 0.0112556", \
            "0.0106217, 0.0107033, 0.010833, 0.0109611, 0.0110835, 0.0111822, 0.0112587", \
            "0.0110287, 0.0110646, 0.0111538, 0.0112621, 0.0113822, 0.0114884, 0.0115716", \
            "0.0123281, 0.0123036, 0.0123391, 0.0124118, 0.0125143, 0.01262, 0.0127082", \
            "0.0156464, 0.0155355, 0.0155006, 0.0155228, 0.015589, 0.0156808, 0.0157718" \
          );
        }
      }
    }
  }
  cell (camux_ebufn_2) {
    area : 16.128;
    /* netlist build/extracted/camux_ebufn_2.spice */
    cell_leakage_power : 209.839;
    leakage_power () {
      when : "!A&!TE_B";
      value : 285.614;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 132.689;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 239.723;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 181.329;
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
      capacitance : 0.00348144;
      rise_capacitance : 0.00348143;
      fall_capacitance : 0.00348145;
      max_transition : 1.28;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0060567;
      rise_capacitance : 0.00585578;
      fall_capacitance : 0.00625763;
      max_transition : 1.28;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00489003;
      rise_capacitance : 0.00503139;
      fall_capacitance : 0.00474866;
      max_capacitance : 0.324749;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00603139, 0.0130314, 0.0250314, 0.0450314, 0.0850314, 0.165031, 0.325031");
          values ( \
            "0.0576802, 0.0811591, 0.117647, 0.176699, 0.29375, 0.527272, 0.994025", \
            "0.0670268, 0.090295, 0.126787, 0.18593, 0.30307, 0.536633, 1.0034", \
            "0.0844516, 0.107329, 0.143773, 0.203061, 0.320382, 0.554077, 1.02092", \
            "0.113042, 0.13612, 0.172219, 0.231451, 0.348888, 0.582729, 1.04966", \
            "0.152389, 0.177316, 0.213192, 0.272211, 0.389412, 0.623239, 1.09023", \
            "0.204441, 0.233789, 0.270347, 0.328566, 0.445451, 0.679031, 1.14583", \
            "0.272872, 0.308443, 0.349383, 0.407316, 0.523024, 0.755991, 1.22252" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00603139, 0.0130314, 0.0250314, 0.0450314, 0.0850314, 0.165031, 0.325031");
          values ( \
            "0.0205669, 0.0480373, 0.0966889, 0.178159, 0.341118, 0.667044, 1.3189", \
            "0.0205869, 0.0480526, 0.0966931, 0.178159, 0.341142, 0.667067, 1.31891", \
            "0.0208788, 0.0481237, 0.0966986, 0.178161, 0.341135, 0.667098, 1.31893", \
            "0.0242971, 0.0493116, 0.0969351, 0.178167, 0.341143, 0.667092, 1.31892", \
            "0.0311415, 0.0534365, 0.0985965, 0.178843, 0.341336, 0.667093, 1.31893", \
            "0.0418176, 0.0630411, 0.103168, 0.18062, 0.342331, 0.667573, 1.31893", \
            "0.05771, 0.0806326, 0.115747, 0.186203, 0.344333, 0.668875, 1.31969" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00574866, 0.0127487, 0.0247487, 0.0447487, 0.0847487, 0.164749, 0.324749");
          values ( \
            "0.0617985, 0.0809285, 0.107824, 0.150379, 0.234442, 0.402002, 0.736819", \
            "0.0706625, 0.0897002, 0.116621, 0.159221, 0.243322, 0.410903, 0.745732", \
            "0.0875291, 0.106394, 0.133366, 0.17607, 0.260272, 0.427928, 0.762794", \
            "0.115778, 0.135393, 0.162452, 0.20515, 0.289409, 0.457135, 0.792052", \
            "0.153306, 0.175135, 0.203071, 0.245994, 0.330186, 0.497734, 0.832596", \
            "0.200567, 0.226306, 0.256364, 0.299442, 0.383385, 0.551081, 0.885505", \
            "0.258346, 0.28932, 0.324277, 0.369335, 0.452782, 0.619583, 0.954112" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00574866, 0.0127487, 0.0247487, 0.0447487, 0.0847487, 0.164749, 0.324749");
          values ( \
            "0.0184382, 0.0367693, 0.0691752, 0.12444, 0.235851, 0.458897, 0.905011", \
            "0.0184612, 0.0367971, 0.0691812, 0.124442, 0.235861, 0.458924, 0.905027", \
            "0.0186763, 0.0369315, 0.0692197, 0.124446, 0.23586, 0.458941, 0.905056", \
            "0.0222329, 0.0389786, 0.0699889, 0.124587, 0.235863, 0.458939, 0.905047", \
            "0.0293065, 0.0447549, 0.0736323, 0.126548, 0.23655, 0.45896, 0.90506", \
            "0.040411, 0.0555567, 0.0811156, 0.130528, 0.238672, 0.460267, 0.905409", \
            "0.0569994, 0.0733992, 0.0967347, 0.140346, 0.242796, 0.462421, 0.90703" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00603139, 0.0130314, 0.0250314, 0.0450314, 0.0850314, 0.165031, 0.325031");
          values ( \
            "0.031066, 0.0523204, 0.0875558, 0.146009, 0.262737, 0.496099, 0.962776", \
            "0.0386748, 0.0599972, 0.0952599, 0.153728, 0.270474, 0.50384, 0.970516", \
            "0.0490032, 0.0726387, 0.108059, 0.166615, 0.283407, 0.516804, 0.983489", \
            "0.0613101, 0.0925343, 0.132756, 0.191731, 0.308718, 0.542221, 1.00896", \
            "0.0712325, 0.117301, 0.170935, 0.240157, 0.358894, 0.592778, 1.0597", \
            "0.0648544, 0.138204, 0.21756, 0.311499, 0.454421, 0.693147, 1.16083", \
            "0.00759601, 0.128264, 0.254205, 0.394765, 0.591546, 0.882623, 1.36158" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00603139, 0.0130314, 0.0250314, 0.0450314, 0.0850314, 0.165031, 0.325031");
          values ( \
            "0.0195769, 0.0477432, 0.0965733, 0.178159, 0.341121, 0.667045, 1.3189", \
            "0.0197937, 0.0477026, 0.0965496, 0.178161, 0.341138, 0.667067, 1.31891", \
            "0.0239089, 0.0496002, 0.0966263, 0.178161, 0.341134, 0.667083, 1.31892", \
            "0.0326698, 0.0603231, 0.102904, 0.179604, 0.341145, 0.667091, 1.31893", \
            "0.0509514, 0.0835725, 0.127836, 0.196035, 0.345717, 0.667078, 1.31892", \
            "0.0854642, 0.128022, 0.179295, 0.25048, 0.383077, 0.678263, 1.31893", \
            "0.148295, 0.208515, 0.274461, 0.357065, 0.4967, 0.757707, 1.3435" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00574866, 0.0127487, 0.0247487, 0.0447487, 0.0847487, 0.164749, 0.324749");
          values ( \
            "0.0597567, 0.0779929, 0.104604, 0.147034, 0.231015, 0.398543, 0.733367", \
            "0.0687525, 0.0869871, 0.113597, 0.156026, 0.240013, 0.407538, 0.742361", \
            "0.0857006, 0.10396, 0.130577, 0.173009, 0.256999, 0.424533, 0.759352", \
            "0.111986, 0.131147, 0.158203, 0.200736, 0.284763, 0.452316, 0.787146", \
            "0.146239, 0.167495, 0.195537, 0.238591, 0.322941, 0.490542, 0.825392", \
            "0.188268, 0.213613, 0.243939, 0.287852, 0.372444, 0.540528, 0.875443", \
            "0.237199, 0.269468, 0.304524, 0.350988, 0.436366, 0.604485, 0.939878" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00574866, 0.0127487, 0.0247487, 0.0447487, 0.0847487, 0.164749, 0.324749");
          values ( \
            "0.0172968, 0.036749, 0.0693642, 0.124534, 0.235861, 0.458897, 0.905011", \
            "0.017304, 0.0367528, 0.0693635, 0.124531, 0.235866, 0.45893, 0.905026", \
            "0.0174094, 0.0367838, 0.0693757, 0.124538, 0.23587, 0.458934, 0.905056", \
            "0.0190378, 0.0378956, 0.0699491, 0.124695, 0.235881, 0.458941, 0.905058", \
            "0.0225634, 0.0405293, 0.0716085, 0.125735, 0.236321, 0.458977, 0.905044", \
            "0.0289783, 0.0462162, 0.0754164, 0.127489, 0.237023, 0.459583, 0.905296", \
            "0.0395267, 0.0566594, 0.0839559, 0.132615, 0.238729, 0.460028, 0.905902" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00603139, 0.0130314, 0.0250314, 0.0450314, 0.0850314, 0.165031, 0.325031");
          values ( \
            "0.0458538, 0.0458544, 0.0458559, 0.0458576, 0.0458616, 0.0458699, 0.0458858", \
            "0.0551926, 0.0551931, 0.0551945, 0.0551965, 0.0552004, 0.0552162, 0.0552325", \
            "0.0722609, 0.0722615, 0.0722625, 0.0722645, 0.0722686, 0.0722696, 0.0722854", \
            "0.0910081, 0.0910092, 0.0910114, 0.0910124, 0.0910149, 0.0910271, 0.091043", \
            "0.120515, 0.120516, 0.120518, 0.12052, 0.12052, 0.120529, 0.120546", \
            "0.161084, 0.161082, 0.161086, 0.161089, 0.161092, 0.161099, 0.161114", \
            "0.214532, 0.214533, 0.214534, 0.214534, 0.21454, 0.214548, 0.214564" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00603139, 0.0130314, 0.0250314, 0.0450314, 0.0850314, 0.165031, 0.325031");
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
          index_2 ("0.00574866, 0.0127487, 0.0247487, 0.0447487, 0.0847487, 0.164749, 0.324749");
          values ( \
            "0.0202033, 0.0202038, 0.0202051, 0.0202072, 0.0202112, 0.0202193, 0.0202353", \
            "0.0297531, 0.029754, 0.0297552, 0.0297572, 0.0297612, 0.0297608, 0.0297764", \
            "0.0231559, 0.0231569, 0.0231567, 0.0231599, 0.0231629, 0.0231712, 0.0231874", \
            "0.0248278, 0.0248278, 0.0248307, 0.0248318, 0.0248358, 0.024843, 0.0248614", \
            "0.0314122, 0.0314129, 0.031414, 0.0314148, 0.0314194, 0.031426, 0.0314427", \
            "0.0454381, 0.0454372, 0.0454381, 0.0454416, 0.0454432, 0.0454526, 0.0454702", \
            "0.0737895, 0.0737888, 0.0737922, 0.0737972, 0.0737987, 0.0738102, 0.0738262" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00574866, 0.0127487, 0.0247487, 0.0447487, 0.0847487, 0.164749, 0.324749");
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
          index_2 ("0.00603139, 0.0130314, 0.0250314, 0.0450314, 0.0850314, 0.165031, 0.325031");
          values ( \
            "0.00512747, 0.00563365, 0.00592865, 0.00606425, 0.00612415, 0.00612705, 0.0060746", \
            "0.00498347, 0.0054293, 0.00572985, 0.0058928, 0.0059774, 0.00599775, 0.00595505", \
            "0.00483166, 0.0051794, 0.00547865, 0.00568505, 0.0058211, 0.00588235, 0.00586565", \
            "0.00482756, 0.00505875, 0.0053203, 0.00554605, 0.00573195, 0.00584765, 0.00587555", \
            "0.0051365, 0.0052335, 0.00542165, 0.00562945, 0.00584005, 0.0060057, 0.00609315", \
            "0.00606821, 0.0059906, 0.0060735, 0.0062242, 0.00642115, 0.0066136, 0.00675195", \
            "0.0083235, 0.0079487, 0.00788665, 0.007938, 0.0080752, 0.00825645, 0.00842065" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00574866, 0.0127487, 0.0247487, 0.0447487, 0.0847487, 0.164749, 0.324749");
          values ( \
            "0.00502271, 0.00552922, 0.00580082, 0.00592777, 0.00599632, 0.00602852, 0.00604092", \
            "0.00488098, 0.00535012, 0.00563337, 0.00577752, 0.00585992, 0.00590127, 0.00591557", \
            "0.00474885, 0.00513987, 0.00544237, 0.00562767, 0.00574592, 0.00581182, 0.00584122", \
            "0.00477327, 0.00504247, 0.00533057, 0.00555082, 0.00571457, 0.00581487, 0.00586622", \
            "0.00512475, 0.00523397, 0.00545902, 0.00568197, 0.00588122, 0.00602042, 0.00609977", \
            "0.00613609, 0.00601222, 0.00612552, 0.00630577, 0.00651152, 0.00668157, 0.00679212", \
            "0.00851192, 0.00800467, 0.00794447, 0.00802807, 0.00819197, 0.00837022, 0.00850532" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00603139, 0.0130314, 0.0250314, 0.0450314, 0.0850314, 0.165031, 0.325031");
          values ( \
            "0.00848026, 0.00851975, 0.00853097, 0.00853449, 0.00853087, 0.00851008, 0.00845554", \
            "0.00815015, 0.00821416, 0.00825352, 0.00827566, 0.00828687, 0.00827923, 0.0082324", \
            "0.00793669, 0.0079979, 0.0080558, 0.00809876, 0.00812901, 0.00813974, 0.00810588", \
            "0.00792197, 0.00796593, 0.00802316, 0.0080805, 0.00813314, 0.00816964, 0.00816234", \
            "0.00827714, 0.00830236, 0.00834435, 0.00839799, 0.00846387, 0.0085262, 0.00855667", \
            "0.00938734, 0.00939039, 0.00941351, 0.00945162, 0.00950955, 0.00958438, 0.00964812", \
            "0.0121041, 0.0120763, 0.0120768, 0.0120947, 0.0121333, 0.0121973, 0.0122724" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.00574866, 0.0127487, 0.0247487, 0.0447487, 0.0847487, 0.164749, 0.324749");
          values ( \
            "0.00897673, 0.0090168, 0.00900037, 0.00896881, 0.0089398, 0.00892197, 0.00891845", \
            "0.00871375, 0.00874539, 0.00874393, 0.00872284, 0.00869534, 0.00867468, 0.00866198", \
            "0.00851122, 0.00854722, 0.00856583, 0.00856545, 0.00855052, 0.0085323, 0.0085175", \
            "0.00849392, 0.00853261, 0.00856343, 0.00858136, 0.00858419, 0.00857406, 0.00855902", \
            "0.00883694, 0.00887497, 0.00891048, 0.00893935, 0.00895978, 0.00896387, 0.00895369", \
            "0.00991301, 0.00994877, 0.00998466, 0.0100187, 0.010051, 0.0100712, 0.0100726", \
            "0.0125481, 0.0125823, 0.0126173, 0.0126527, 0.0126909, 0.0127248, 0.0127402" \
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

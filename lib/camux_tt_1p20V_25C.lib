/* Made by: tclsh char/characterise.tcl -corner tt -cells "camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2" -out build/lib/camux_tt_1p20V_25C.lib */
library (camux_tt_1p20V_25C) {
  comment : "camux, characterised with ngspice at process tt, 1.2 V, 25 C. A three_state_disable delay runs from the enable pin's 50% until the current that the output drives into a hold at VDD/2 has fallen to 10% of its enabled value.";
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
      capacitance : 0.0031955;
      rise_capacitance : 0.0031962;
      fall_capacitance : 0.0031948;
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
            "0.0188387, 0.0275915, 0.0445477, 0.0723293, 0.127533, 0.237711, 0.457927", \
            "0.026679, 0.03662, 0.0535554, 0.0813991, 0.136708, 0.24695, 0.4672", \
            "0.0359394, 0.0510778, 0.0707574, 0.0986122, 0.153986, 0.264258, 0.484552", \
            "0.0474121, 0.0700753, 0.0997518, 0.133341, 0.18863, 0.298997, 0.519296", \
            "0.0611673, 0.0939048, 0.138153, 0.1887, 0.258205, 0.368713, 0.588979", \
            "0.0768764, 0.122666, 0.186687, 0.261765, 0.366343, 0.507756, 0.729021", \
            "0.0928939, 0.155696, 0.24539, 0.35385, 0.508973, 0.721625, 1.00694" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0112864, 0.0229005, 0.046871, 0.0867979, 0.166707, 0.326531, 0.646234", \
            "0.0164299, 0.0249822, 0.0470448, 0.0869442, 0.166779, 0.326586, 0.646227", \
            "0.0254257, 0.0347199, 0.0519836, 0.0877321, 0.167094, 0.326704, 0.646297", \
            "0.0389647, 0.0527679, 0.0711067, 0.0991049, 0.169539, 0.326968, 0.646455", \
            "0.0592884, 0.0804057, 0.107715, 0.139, 0.193936, 0.331857, 0.646455", \
            "0.0912, 0.121681, 0.16321, 0.209469, 0.273702, 0.382552, 0.656735", \
            "0.142609, 0.186391, 0.246579, 0.316483, 0.412237, 0.542206, 0.760164" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0174944, 0.0245056, 0.0379581, 0.0600378, 0.103956, 0.191638, 0.366917", \
            "0.025304, 0.0339964, 0.0474795, 0.0696008, 0.113586, 0.2013, 0.376602", \
            "0.0349844, 0.0483178, 0.0654966, 0.0876754, 0.131645, 0.219418, 0.394736", \
            "0.0477505, 0.067957, 0.0942025, 0.123521, 0.168116, 0.255729, 0.43101", \
            "0.0643308, 0.0940746, 0.133864, 0.178551, 0.239342, 0.328986, 0.50411", \
            "0.0856257, 0.128349, 0.186975, 0.254527, 0.347441, 0.471596, 0.651292", \
            "0.112706, 0.172564, 0.25672, 0.356321, 0.496237, 0.685172, 0.935857" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00864, 0.0170303, 0.03485, 0.064489, 0.123819, 0.242536, 0.479959", \
            "0.0135271, 0.0194514, 0.035186, 0.064701, 0.123935, 0.242586, 0.479996", \
            "0.0216846, 0.028973, 0.0407321, 0.0660288, 0.124186, 0.2428, 0.48009", \
            "0.0345909, 0.0456374, 0.0599183, 0.0789879, 0.128219, 0.243177, 0.480229", \
            "0.0545837, 0.0718985, 0.0935734, 0.117876, 0.155658, 0.251286, 0.480296", \
            "0.0862026, 0.112815, 0.146748, 0.183618, 0.23348, 0.307986, 0.497695", \
            "0.138232, 0.17711, 0.228665, 0.285918, 0.362412, 0.463403, 0.612652" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00149573, 0.00163768, 0.00176857, 0.0018436, 0.00189164, 0.00191919, 0.00193409", \
            "0.00143763, 0.00152803, 0.00164174, 0.00175344, 0.00183514, 0.00188661, 0.00191548", \
            "0.00147562, 0.00149794, 0.00156307, 0.00164272, 0.00175067, 0.00183257, 0.00188301", \
            "0.00166812, 0.00161237, 0.00158811, 0.00160095, 0.00164319, 0.00175933, 0.00183271", \
            "0.0021846, 0.00201438, 0.00186962, 0.00177183, 0.00169145, 0.00173702, 0.00179114", \
            "0.00339241, 0.00304998, 0.00269649, 0.00240945, 0.00215399, 0.00195822, 0.00188239", \
            "0.00604059, 0.00545731, 0.00477559, 0.00414773, 0.00351014, 0.00291815, 0.00244951" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00150417, 0.00166477, 0.00177937, 0.00183325, 0.00187076, 0.00189102, 0.00190203", \
            "0.00141776, 0.00153938, 0.00167675, 0.00177541, 0.00182119, 0.00185971, 0.00188163", \
            "0.00142997, 0.00148216, 0.00157858, 0.00168584, 0.00179148, 0.00181024, 0.00184653", \
            "0.00160512, 0.00156507, 0.00157442, 0.00162027, 0.00171159, 0.00177092, 0.00178397", \
            "0.00210494, 0.00194251, 0.00181074, 0.0017488, 0.00172184, 0.00173563, 0.00173788", \
            "0.00329646, 0.00295035, 0.00259897, 0.00232619, 0.0021258, 0.0019526, 0.00186316", \
            "0.00593239, 0.00533375, 0.00464036, 0.00401507, 0.0033931, 0.00285211, 0.00239465" \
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
      capacitance : 0.00361546;
      rise_capacitance : 0.00361763;
      fall_capacitance : 0.00361329;
      max_transition : 1.28;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00326575;
      rise_capacitance : 0.00326614;
      fall_capacitance : 0.00326535;
      max_transition : 1.28;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00515781;
      rise_capacitance : 0.00518903;
      fall_capacitance : 0.0051266;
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
            "0.0700598, 0.0816712, 0.10064, 0.129683, 0.185307, 0.29561, 0.515904", \
            "0.0780483, 0.0896309, 0.10851, 0.137528, 0.193196, 0.303515, 0.523886", \
            "0.09345, 0.104929, 0.123732, 0.152695, 0.208467, 0.318856, 0.539269", \
            "0.121609, 0.133587, 0.152566, 0.181225, 0.23708, 0.347659, 0.568182", \
            "0.160477, 0.174002, 0.193984, 0.223106, 0.279411, 0.389939, 0.61042", \
            "0.210758, 0.227534, 0.249937, 0.280821, 0.337395, 0.448227, 0.668866", \
            "0.274019, 0.295284, 0.32303, 0.358479, 0.417223, 0.527701, 0.748197" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0227833, 0.0332603, 0.0541432, 0.0915962, 0.170007, 0.32958, 0.649181", \
            "0.0227743, 0.0333063, 0.0542907, 0.0917684, 0.170068, 0.329613, 0.649194", \
            "0.0229574, 0.0335107, 0.0544441, 0.0920202, 0.170345, 0.329764, 0.649232", \
            "0.0270681, 0.0366286, 0.0560172, 0.0924255, 0.170718, 0.329969, 0.649298", \
            "0.0355868, 0.0445915, 0.0615354, 0.0958784, 0.172021, 0.33031, 0.6493", \
            "0.0484112, 0.0583385, 0.0724492, 0.102529, 0.175272, 0.331882, 0.6504", \
            "0.0669856, 0.0787798, 0.0924943, 0.117773, 0.182725, 0.334065, 0.652076" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0947883, 0.107277, 0.125802, 0.151239, 0.197214, 0.285962, 0.461866", \
            "0.101399, 0.113877, 0.132401, 0.15787, 0.20383, 0.292595, 0.468476", \
            "0.115317, 0.127747, 0.146236, 0.1717, 0.217721, 0.30679, 0.482683", \
            "0.144341, 0.156802, 0.175316, 0.200793, 0.246849, 0.335641, 0.511541", \
            "0.18699, 0.201069, 0.220976, 0.247575, 0.294552, 0.383348, 0.559182", \
            "0.242442, 0.259149, 0.281464, 0.309446, 0.357113, 0.446957, 0.624028", \
            "0.314478, 0.334957, 0.361765, 0.393078, 0.443333, 0.535344, 0.712164" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0251177, 0.0351915, 0.0520178, 0.0790418, 0.13439, 0.249648, 0.486091", \
            "0.0252179, 0.0352832, 0.0521916, 0.0792849, 0.134501, 0.249683, 0.486115", \
            "0.0253867, 0.0354923, 0.0523404, 0.0793902, 0.134889, 0.249908, 0.486206", \
            "0.0280369, 0.0373149, 0.0533228, 0.0799211, 0.134991, 0.250285, 0.486411", \
            "0.0358303, 0.044924, 0.0598643, 0.0850807, 0.138056, 0.251371, 0.486397", \
            "0.0477971, 0.0572847, 0.0708071, 0.0936069, 0.144274, 0.255553, 0.488522", \
            "0.0648677, 0.0754293, 0.0890416, 0.109732, 0.155106, 0.260779, 0.491438" \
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
            "0.0670776, 0.0785232, 0.0972438, 0.125922, 0.181455, 0.29178, 0.51214", \
            "0.0750852, 0.08649, 0.105202, 0.133841, 0.189406, 0.299798, 0.520165", \
            "0.0906471, 0.101981, 0.120624, 0.149196, 0.204903, 0.315383, 0.535761", \
            "0.118358, 0.130255, 0.149198, 0.177762, 0.233503, 0.34409, 0.564497", \
            "0.156332, 0.169863, 0.189785, 0.21881, 0.274883, 0.385407, 0.605856", \
            "0.205265, 0.222032, 0.244497, 0.274442, 0.330708, 0.441377, 0.662", \
            "0.266471, 0.287911, 0.315762, 0.349732, 0.407885, 0.518254, 0.738599" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0212109, 0.0316756, 0.0531797, 0.0911164, 0.169805, 0.329441, 0.649075", \
            "0.021232, 0.0316913, 0.0533633, 0.0912352, 0.169841, 0.329483, 0.649094", \
            "0.0215072, 0.0319784, 0.0535183, 0.0914552, 0.170165, 0.3296, 0.649136", \
            "0.0254741, 0.0348186, 0.0550375, 0.0919718, 0.170578, 0.329791, 0.649258", \
            "0.0334422, 0.0419198, 0.0598527, 0.094973, 0.171697, 0.330282, 0.649286", \
            "0.0453787, 0.0544392, 0.0697836, 0.100941, 0.174317, 0.331489, 0.650249", \
            "0.0624028, 0.0732535, 0.0883811, 0.115436, 0.181432, 0.333546, 0.65174" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0906849, 0.10319, 0.121727, 0.147138, 0.193047, 0.281892, 0.457674", \
            "0.0975088, 0.109992, 0.128546, 0.153992, 0.199887, 0.288709, 0.464494", \
            "0.111549, 0.123968, 0.14249, 0.167944, 0.214087, 0.302986, 0.478737", \
            "0.140197, 0.152731, 0.171273, 0.196762, 0.242775, 0.331632, 0.507428", \
            "0.181673, 0.195769, 0.215698, 0.242251, 0.289176, 0.377921, 0.55357", \
            "0.235574, 0.252337, 0.274718, 0.302678, 0.35027, 0.440505, 0.617342", \
            "0.305611, 0.326159, 0.353181, 0.384533, 0.435467, 0.526751, 0.703262" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0245212, 0.0340997, 0.0508213, 0.0779742, 0.133624, 0.24931, 0.485903", \
            "0.0245886, 0.0341754, 0.0509779, 0.0782254, 0.133713, 0.249343, 0.485916", \
            "0.0247394, 0.034347, 0.0510996, 0.0782998, 0.134123, 0.24957, 0.486003", \
            "0.0272358, 0.0361121, 0.0520651, 0.0788287, 0.134269, 0.249764, 0.48619", \
            "0.0345405, 0.0430132, 0.0580196, 0.083595, 0.137186, 0.250946, 0.48622", \
            "0.0457702, 0.0545254, 0.068221, 0.0913736, 0.14247, 0.254825, 0.4883", \
            "0.0616017, 0.0716219, 0.0855015, 0.106708, 0.152862, 0.259235, 0.490839" \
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
            "0.117297, 0.12901, 0.148021, 0.176837, 0.232676, 0.343281, 0.563821", \
            "0.126168, 0.137849, 0.156854, 0.185668, 0.24148, 0.352072, 0.57261", \
            "0.143006, 0.154657, 0.173624, 0.202435, 0.258295, 0.368877, 0.589367", \
            "0.171818, 0.183451, 0.202394, 0.231183, 0.287092, 0.397688, 0.618193", \
            "0.211652, 0.223392, 0.24239, 0.271159, 0.327133, 0.437767, 0.658313", \
            "0.263873, 0.275868, 0.295078, 0.324002, 0.379905, 0.490607, 0.711161", \
            "0.329931, 0.342639, 0.362352, 0.391523, 0.447578, 0.558347, 0.778918" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0192753, 0.030201, 0.0523722, 0.090903, 0.17001, 0.329576, 0.649179", \
            "0.019276, 0.0301981, 0.0525636, 0.0910617, 0.170088, 0.329605, 0.649199", \
            "0.0192627, 0.0302326, 0.0525634, 0.0912231, 0.170388, 0.329769, 0.649255", \
            "0.0193517, 0.0302794, 0.0526056, 0.0912241, 0.170698, 0.329992, 0.649415", \
            "0.0198099, 0.0306746, 0.0527358, 0.0913255, 0.170794, 0.329996, 0.649406", \
            "0.0207998, 0.0314706, 0.0534488, 0.0917056, 0.170548, 0.329984, 0.649396", \
            "0.0229691, 0.0334294, 0.0547923, 0.0925572, 0.171337, 0.330049, 0.649389" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.136941, 0.149439, 0.167998, 0.19344, 0.239355, 0.327877, 0.503573", \
            "0.146053, 0.158557, 0.177158, 0.202618, 0.248522, 0.337038, 0.512734", \
            "0.163136, 0.175633, 0.194225, 0.219687, 0.26562, 0.35414, 0.529824", \
            "0.191905, 0.204399, 0.22297, 0.24844, 0.294367, 0.382947, 0.558639", \
            "0.233097, 0.245598, 0.264184, 0.289652, 0.335667, 0.424225, 0.599934", \
            "0.290275, 0.302895, 0.321584, 0.347183, 0.393218, 0.481794, 0.657488", \
            "0.368614, 0.381728, 0.400905, 0.426892, 0.473203, 0.561906, 0.737606" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0220943, 0.0313636, 0.0480895, 0.0755988, 0.13224, 0.249058, 0.485849", \
            "0.0221098, 0.0313613, 0.0482205, 0.0757508, 0.132325, 0.249114, 0.485903", \
            "0.0220899, 0.0313763, 0.0481901, 0.0758043, 0.13259, 0.24926, 0.485993", \
            "0.0221108, 0.0313737, 0.0482394, 0.0758475, 0.132637, 0.249677, 0.486098", \
            "0.0222407, 0.0315204, 0.0483021, 0.0758988, 0.132734, 0.249666, 0.486221", \
            "0.0227515, 0.0319681, 0.0487318, 0.0762003, 0.132858, 0.249383, 0.48608", \
            "0.0243693, 0.0335642, 0.050096, 0.0773038, 0.133489, 0.249743, 0.486205" \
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
            "0.0666556, 0.0780622, 0.0967694, 0.125326, 0.180941, 0.291362, 0.511737", \
            "0.0750839, 0.0864671, 0.105161, 0.133733, 0.189348, 0.299782, 0.520157", \
            "0.0898119, 0.101094, 0.119737, 0.148337, 0.204053, 0.3145, 0.53488", \
            "0.115292, 0.126975, 0.145859, 0.174536, 0.23035, 0.340828, 0.56126", \
            "0.151759, 0.164765, 0.18461, 0.213691, 0.269638, 0.380311, 0.600742", \
            "0.19933, 0.215141, 0.237248, 0.267331, 0.323422, 0.434163, 0.654751", \
            "0.259766, 0.279874, 0.306779, 0.339811, 0.396976, 0.507761, 0.728329" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0182782, 0.029421, 0.051808, 0.0905439, 0.16979, 0.329429, 0.649054", \
            "0.0182613, 0.0294173, 0.0519545, 0.090709, 0.169869, 0.329459, 0.649074", \
            "0.0182412, 0.0293899, 0.0520067, 0.0909225, 0.170164, 0.329604, 0.649116", \
            "0.0198739, 0.0306402, 0.0526837, 0.0912523, 0.170644, 0.329888, 0.649277", \
            "0.0240482, 0.0343606, 0.0553015, 0.0927219, 0.171232, 0.330036, 0.649353", \
            "0.0319914, 0.0422093, 0.0614049, 0.0964499, 0.172677, 0.330892, 0.64995", \
            "0.0439337, 0.0557425, 0.0740027, 0.10541, 0.177122, 0.332824, 0.651065" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0879999, 0.100511, 0.119071, 0.144554, 0.19061, 0.279359, 0.455289", \
            "0.0952487, 0.107737, 0.126317, 0.151827, 0.197882, 0.286644, 0.462596", \
            "0.108074, 0.12046, 0.138973, 0.164471, 0.210579, 0.299364, 0.475326", \
            "0.131829, 0.144386, 0.162985, 0.188555, 0.234729, 0.323611, 0.499578", \
            "0.166794, 0.180512, 0.200302, 0.226803, 0.273695, 0.362802, 0.538834", \
            "0.214258, 0.230094, 0.251993, 0.280071, 0.327985, 0.417606, 0.594041", \
            "0.277526, 0.296621, 0.322366, 0.353575, 0.403831, 0.494363, 0.670792" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0217441, 0.0310584, 0.0478762, 0.0755259, 0.132315, 0.249255, 0.486073", \
            "0.0216951, 0.0310295, 0.0479805, 0.075736, 0.132416, 0.249283, 0.486098", \
            "0.0215927, 0.030945, 0.0479422, 0.0756807, 0.132719, 0.249453, 0.4862", \
            "0.0226791, 0.0317607, 0.0484309, 0.0760291, 0.132917, 0.2498, 0.486326", \
            "0.0263512, 0.0355828, 0.0519639, 0.0789028, 0.134673, 0.250513, 0.486595", \
            "0.033173, 0.0425034, 0.0583738, 0.0841363, 0.138201, 0.252693, 0.487943", \
            "0.0437258, 0.0542064, 0.0700628, 0.0943493, 0.145507, 0.256509, 0.489917" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00787523, 0.00801467, 0.00818758, 0.0083107, 0.00839548, 0.0084461, 0.00847758", \
            "0.00775711, 0.00788404, 0.00802725, 0.00815725, 0.00825423, 0.00831345, 0.008349", \
            "0.00764626, 0.00774401, 0.00786758, 0.00797323, 0.00809015, 0.00817393, 0.00822478", \
            "0.00765348, 0.00771103, 0.00780178, 0.00789675, 0.00798608, 0.00811143, 0.0081839", \
            "0.00795677, 0.00796458, 0.00802018, 0.00807823, 0.008149, 0.00829365, 0.00838465", \
            "0.008857, 0.00879352, 0.00878435, 0.00881623, 0.00889138, 0.00898145, 0.00908305", \
            "0.0110221, 0.0108453, 0.0107502, 0.0107153, 0.0107078, 0.0108062, 0.0108897" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00687686, 0.00701704, 0.0071809, 0.0072978, 0.0073853, 0.00744063, 0.00747568", \
            "0.00674474, 0.00686683, 0.00702745, 0.00715942, 0.00723278, 0.00729115, 0.00732885", \
            "0.00665381, 0.00675406, 0.00689521, 0.00702304, 0.00713784, 0.00717608, 0.00722003", \
            "0.00670478, 0.00676202, 0.00687301, 0.0069902, 0.00710879, 0.00719735, 0.00722018", \
            "0.00706203, 0.00706154, 0.00712745, 0.0072127, 0.00732843, 0.00742995, 0.00746715", \
            "0.0080022, 0.00791978, 0.00791797, 0.00797438, 0.00806855, 0.00813223, 0.00820203", \
            "0.0101728, 0.0099665, 0.00986728, 0.00985583, 0.00990443, 0.00997023, 0.0100103" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00681079, 0.00694306, 0.00710105, 0.00720513, 0.00726995, 0.00730305, 0.00732088", \
            "0.00670345, 0.00682296, 0.00695388, 0.0070693, 0.00714775, 0.0071897, 0.00721095", \
            "0.00659684, 0.0066883, 0.00680223, 0.00689226, 0.0070008, 0.00706913, 0.00710435", \
            "0.0066037, 0.00665728, 0.0067444, 0.00683198, 0.00691288, 0.0070238, 0.00708145", \
            "0.00690323, 0.00691085, 0.00696485, 0.0070239, 0.0070832, 0.00721903, 0.0072971", \
            "0.00779935, 0.00773935, 0.00773162, 0.0077627, 0.0078314, 0.00792015, 0.00801218", \
            "0.00995409, 0.00978842, 0.00969778, 0.00966348, 0.00965938, 0.00975545, 0.0098348" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00747228, 0.00760983, 0.00776458, 0.00786898, 0.0079437, 0.00798895, 0.008018", \
            "0.00735777, 0.00747797, 0.00763158, 0.00775318, 0.00781408, 0.00786165, 0.00789298", \
            "0.0072817, 0.00737939, 0.00751685, 0.00763663, 0.00774178, 0.0077688, 0.00780498", \
            "0.00733985, 0.00739736, 0.00750543, 0.00761738, 0.00772895, 0.00780888, 0.00782213", \
            "0.0077019, 0.00770288, 0.00776758, 0.00785245, 0.0079642, 0.0080555, 0.00808515", \
            "0.0086427, 0.00856373, 0.0085659, 0.00862065, 0.0087156, 0.00877405, 0.00883573", \
            "0.0108135, 0.0106128, 0.0105205, 0.0105078, 0.010562, 0.0106247, 0.0106628" \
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
            "0.0128159, 0.0129771, 0.0131781, 0.0133381, 0.0134663, 0.0135567, 0.0136236", \
            "0.0127136, 0.0128578, 0.0130313, 0.0131921, 0.0133189, 0.0134067, 0.0134725", \
            "0.0126148, 0.0127426, 0.0129053, 0.0130396, 0.0131669, 0.0132591, 0.0133244", \
            "0.012592, 0.0127031, 0.0128464, 0.0129728, 0.0130667, 0.013181, 0.0132509", \
            "0.0127621, 0.0128571, 0.0129798, 0.0130887, 0.0131839, 0.0133016, 0.0133728", \
            "0.0133389, 0.0134136, 0.0135219, 0.013629, 0.0137374, 0.0138244, 0.0139046", \
            "0.0148159, 0.0148664, 0.0149544, 0.0150388, 0.0151198, 0.015252, 0.0153266" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0131913, 0.0133588, 0.0135351, 0.0136624, 0.013753, 0.0138044, 0.0138331", \
            "0.0130626, 0.0131961, 0.0133751, 0.0135166, 0.01359, 0.0136443, 0.0136768", \
            "0.0129019, 0.0130225, 0.013194, 0.0133303, 0.0134357, 0.0134588, 0.0134925", \
            "0.0128271, 0.0129383, 0.0130976, 0.0132296, 0.0133324, 0.0133889, 0.0133911", \
            "0.0129529, 0.0130528, 0.0131943, 0.0133244, 0.0134261, 0.0134869, 0.0134899", \
            "0.0134816, 0.0135655, 0.0136975, 0.0138228, 0.0139283, 0.0139699, 0.0139964", \
            "0.0148795, 0.0149422, 0.0150536, 0.0151731, 0.0152825, 0.0153593, 0.0153673" \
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
            "0.0112503, 0.0113968, 0.0115683, 0.0116867, 0.0117701, 0.0118219, 0.0118547", \
            "0.0110755, 0.0112145, 0.011363, 0.0114894, 0.0115797, 0.0116359, 0.0116708", \
            "0.0109315, 0.0110456, 0.0111817, 0.0112907, 0.011398, 0.011472, 0.0115164", \
            "0.0109114, 0.0109913, 0.0111046, 0.0112108, 0.0112977, 0.0114115, 0.0114742", \
            "0.0112169, 0.0112615, 0.0113431, 0.0114257, 0.0114984, 0.0116415, 0.011724", \
            "0.012358, 0.0123485, 0.0123806, 0.0124357, 0.0125312, 0.0126361, 0.0127367", \
            "0.015519, 0.0154301, 0.0153896, 0.0153992, 0.0154316, 0.0155498, 0.0156475" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0108019, 0.0109589, 0.0111472, 0.0112864, 0.0114016, 0.0114877, 0.0115538", \
            "0.0106455, 0.0107893, 0.0109765, 0.0111266, 0.0112255, 0.0113117, 0.01138", \
            "0.0105591, 0.0106818, 0.0108506, 0.0109958, 0.0111315, 0.0111874, 0.0112569", \
            "0.0106186, 0.0107062, 0.0108451, 0.0109832, 0.011117, 0.0112137, 0.0112574", \
            "0.0110274, 0.0110705, 0.0111699, 0.0112827, 0.0114108, 0.0115228, 0.0115729", \
            "0.0123244, 0.0123074, 0.0123515, 0.0124392, 0.0125531, 0.0126359, 0.0127108", \
            "0.0156438, 0.0155396, 0.0155131, 0.0155511, 0.0156295, 0.0157242, 0.0157829" \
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
      capacitance : 0.00348173;
      rise_capacitance : 0.00348167;
      fall_capacitance : 0.00348179;
      max_transition : 1.28;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00606207;
      rise_capacitance : 0.00586139;
      fall_capacitance : 0.00626275;
      max_transition : 1.28;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00488836;
      rise_capacitance : 0.00502925;
      fall_capacitance : 0.00474748;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.057696, 0.0811871, 0.117666, 0.17671, 0.29376, 0.527281, 0.994035", \
            "0.0670498, 0.0903261, 0.126814, 0.185949, 0.303083, 0.536644, 1.00342", \
            "0.0844614, 0.10734, 0.143856, 0.203109, 0.320403, 0.554065, 1.0209", \
            "0.113012, 0.136132, 0.172295, 0.231641, 0.348978, 0.582789, 1.04969", \
            "0.15232, 0.177348, 0.213267, 0.272303, 0.389522, 0.623294, 1.09029", \
            "0.204333, 0.233768, 0.270451, 0.328693, 0.445621, 0.679145, 1.14591", \
            "0.272835, 0.308451, 0.349501, 0.407509, 0.523231, 0.756145, 1.22265" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0206825, 0.0481144, 0.0967069, 0.178162, 0.341119, 0.667043, 1.3189", \
            "0.020712, 0.0482491, 0.0968194, 0.178206, 0.341162, 0.667061, 1.31891", \
            "0.0209682, 0.0483218, 0.0971001, 0.178585, 0.341264, 0.667148, 1.31895", \
            "0.0244613, 0.0494833, 0.0972214, 0.178749, 0.341631, 0.667262, 1.319", \
            "0.0313715, 0.0537662, 0.0989214, 0.179411, 0.341723, 0.667239, 1.31903", \
            "0.0420928, 0.0634725, 0.103563, 0.181376, 0.342751, 0.667779, 1.31903", \
            "0.0578939, 0.0812693, 0.116539, 0.186856, 0.344795, 0.669088, 1.31979" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0618052, 0.0809616, 0.107838, 0.150396, 0.234455, 0.402014, 0.736832", \
            "0.0706455, 0.0897099, 0.116637, 0.159221, 0.243317, 0.410892, 0.745728", \
            "0.0875229, 0.106415, 0.133376, 0.176076, 0.260283, 0.42791, 0.762768", \
            "0.115727, 0.135393, 0.162454, 0.205185, 0.289434, 0.457125, 0.792044", \
            "0.153209, 0.175097, 0.203067, 0.245976, 0.330168, 0.497684, 0.832532", \
            "0.200469, 0.226213, 0.25634, 0.299409, 0.383324, 0.550888, 0.885304", \
            "0.258308, 0.289224, 0.324247, 0.36941, 0.452805, 0.619473, 0.953948" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0185021, 0.0368556, 0.0692192, 0.124452, 0.235849, 0.458894, 0.905009", \
            "0.0185229, 0.036936, 0.0693486, 0.124575, 0.235893, 0.458932, 0.905022", \
            "0.0187524, 0.0370568, 0.0695638, 0.124918, 0.236101, 0.459076, 0.905072", \
            "0.0223802, 0.039222, 0.0702763, 0.125125, 0.236581, 0.459294, 0.90515", \
            "0.0295059, 0.0451075, 0.0740876, 0.126892, 0.237246, 0.459273, 0.905166", \
            "0.040621, 0.0560269, 0.081702, 0.131139, 0.239299, 0.460597, 0.905546", \
            "0.0572215, 0.0738878, 0.0977451, 0.141363, 0.243616, 0.462783, 0.907162" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0310323, 0.0522896, 0.0875275, 0.145976, 0.262702, 0.496065, 0.962742", \
            "0.0386473, 0.0599678, 0.0952456, 0.153715, 0.270443, 0.503806, 0.970481", \
            "0.0489743, 0.0726124, 0.108038, 0.16665, 0.283415, 0.516783, 0.983461", \
            "0.0612455, 0.0924836, 0.13274, 0.191765, 0.308771, 0.542244, 1.00895", \
            "0.071108, 0.117213, 0.170902, 0.240183, 0.358946, 0.592839, 1.05973", \
            "0.0646531, 0.138045, 0.217453, 0.311465, 0.454557, 0.693285, 1.16092", \
            "0.00733315, 0.128005, 0.25402, 0.394654, 0.591485, 0.882617, 1.36162" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0195824, 0.0477878, 0.0966104, 0.178163, 0.341116, 0.667042, 1.3189", \
            "0.0198221, 0.0478024, 0.0966869, 0.178236, 0.341151, 0.667062, 1.31891", \
            "0.0239538, 0.0497068, 0.0968984, 0.178503, 0.341268, 0.667151, 1.31895", \
            "0.0327829, 0.0604564, 0.103137, 0.18014, 0.341591, 0.667281, 1.31902", \
            "0.0511223, 0.0837895, 0.128201, 0.196392, 0.346251, 0.667286, 1.319", \
            "0.085666, 0.128423, 0.179777, 0.251439, 0.383727, 0.678597, 1.31902", \
            "0.148654, 0.208992, 0.274944, 0.357936, 0.497381, 0.758078, 1.34368" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0597589, 0.0780106, 0.104614, 0.147032, 0.231011, 0.398537, 0.733361", \
            "0.0687592, 0.0870239, 0.113632, 0.156045, 0.240017, 0.407541, 0.742364", \
            "0.0857039, 0.103995, 0.13063, 0.173087, 0.257029, 0.42455, 0.75936", \
            "0.111977, 0.131186, 0.158242, 0.200782, 0.284857, 0.452364, 0.78717", \
            "0.146189, 0.167535, 0.195676, 0.238744, 0.323113, 0.490683, 0.825527", \
            "0.188136, 0.213574, 0.244072, 0.288088, 0.37269, 0.540714, 0.875634", \
            "0.236977, 0.26931, 0.304543, 0.351233, 0.436647, 0.604756, 0.940101" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0173686, 0.0368565, 0.0694066, 0.124548, 0.235857, 0.458895, 0.905009", \
            "0.0173811, 0.0369001, 0.0696491, 0.124639, 0.235913, 0.45893, 0.905022", \
            "0.0175053, 0.036932, 0.0696786, 0.125069, 0.236176, 0.459067, 0.9051", \
            "0.0191619, 0.0380255, 0.0702549, 0.125218, 0.23658, 0.459251, 0.90522", \
            "0.0227058, 0.0407748, 0.0720394, 0.126131, 0.236881, 0.459345, 0.905212", \
            "0.0291385, 0.0465099, 0.0760397, 0.128205, 0.237721, 0.459919, 0.90544", \
            "0.039699, 0.0570554, 0.0845947, 0.133492, 0.239635, 0.460312, 0.906012" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.04575, 0.0457494, 0.0457562, 0.0457529, 0.0457648, 0.0457763, 0.0457886", \
            "0.0551077, 0.0551168, 0.0550802, 0.055111, 0.055102, 0.0551287, 0.0551557", \
            "0.0721991, 0.0722114, 0.0722141, 0.0722104, 0.0722083, 0.0722086, 0.0722366", \
            "0.0909322, 0.0910359, 0.0910459, 0.0910414, 0.0910085, 0.0910561, 0.0910629", \
            "0.120498, 0.120532, 0.120404, 0.120395, 0.120464, 0.120496, 0.120539", \
            "0.161074, 0.161056, 0.161079, 0.16105, 0.161062, 0.161072, 0.16092", \
            "0.214561, 0.214597, 0.214566, 0.214587, 0.214524, 0.214561, 0.214679" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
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
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0202012, 0.0202036, 0.0202063, 0.0202058, 0.0202135, 0.02022, 0.0202383", \
            "0.0296321, 0.0296339, 0.0296275, 0.0296439, 0.0296473, 0.0296401, 0.0296698", \
            "0.0233116, 0.0233225, 0.0232618, 0.0232373, 0.0233462, 0.0232866, 0.0233552", \
            "0.0249275, 0.0249798, 0.0249895, 0.0250587, 0.0250555, 0.0250439, 0.0250014", \
            "0.031447, 0.0315734, 0.0315598, 0.0314651, 0.0314852, 0.0315789, 0.0315913", \
            "0.0455594, 0.0454681, 0.045495, 0.0456234, 0.0456322, 0.0454901, 0.0456239", \
            "0.0739093, 0.0738052, 0.0738924, 0.0739416, 0.073927, 0.0738375, 0.0738684" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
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
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00874561, 0.0092593, 0.00955515, 0.00969095, 0.00975025, 0.00975325, 0.0097013", \
            "0.00859723, 0.00903725, 0.0093518, 0.00951795, 0.0096037, 0.0096226, 0.00958005", \
            "0.00844381, 0.0087796, 0.00907005, 0.0093029, 0.0094426, 0.00950325, 0.0094864", \
            "0.00844378, 0.00866165, 0.00891175, 0.00915645, 0.00935475, 0.00947185, 0.0095005", \
            "0.00875951, 0.008855, 0.00901805, 0.0092146, 0.00946425, 0.00963135, 0.0097205", \
            "0.00969429, 0.00960525, 0.00967035, 0.00985755, 0.0100415, 0.0102426, 0.0103814", \
            "0.0119544, 0.0115704, 0.0114911, 0.0115449, 0.0117083, 0.011886, 0.0120503" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00843824, 0.00895455, 0.00921825, 0.00934675, 0.0094154, 0.00944845, 0.00946095", \
            "0.00829005, 0.008771, 0.00906505, 0.0091906, 0.0092741, 0.00931525, 0.00933295", \
            "0.00816287, 0.00856555, 0.0088743, 0.00908195, 0.0091558, 0.00922115, 0.0092529", \
            "0.00819035, 0.00846895, 0.00876095, 0.00898965, 0.0091606, 0.00922155, 0.00927715", \
            "0.00854745, 0.0086681, 0.0088977, 0.00910245, 0.0093237, 0.0094232, 0.00950725", \
            "0.00956018, 0.0094426, 0.00956225, 0.00974445, 0.0099399, 0.0100614, 0.0101711", \
            "0.0119407, 0.0114377, 0.0113811, 0.0114622, 0.0116126, 0.0117454, 0.0118769" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0120715, 0.0121174, 0.0121314, 0.0121352, 0.0121314, 0.0121101, 0.012056", \
            "0.0117345, 0.0117886, 0.0118476, 0.0118747, 0.0118861, 0.0118763, 0.0118304", \
            "0.0115242, 0.0115659, 0.0116112, 0.0116887, 0.0117275, 0.011737, 0.011703", \
            "0.0115195, 0.0115499, 0.011577, 0.0116524, 0.0117343, 0.0117735, 0.0117676", \
            "0.0118795, 0.0118963, 0.0119285, 0.0119573, 0.0120722, 0.0121383, 0.0121706", \
            "0.0129948, 0.0129859, 0.0129964, 0.0130871, 0.0131289, 0.0132097, 0.0132724", \
            "0.0157194, 0.0156747, 0.0156609, 0.0157188, 0.015763, 0.0158146, 0.0158893" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0123846, 0.0124318, 0.0124096, 0.012378, 0.0123484, 0.0123321, 0.0123288", \
            "0.0121166, 0.0121607, 0.0121703, 0.0121299, 0.0121022, 0.012082, 0.0120724", \
            "0.0119136, 0.0119633, 0.0119921, 0.0120138, 0.0119569, 0.0119391, 0.0119267", \
            "0.0119002, 0.0119545, 0.0119957, 0.012029, 0.0120365, 0.0119854, 0.0119755", \
            "0.0122445, 0.0123093, 0.0123613, 0.0123767, 0.012421, 0.0123915, 0.0123852", \
            "0.0133142, 0.0133792, 0.013441, 0.0134871, 0.0135331, 0.0135076, 0.0135149", \
            "0.0159498, 0.0160058, 0.0160712, 0.0161307, 0.0161751, 0.0161802, 0.0161914" \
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

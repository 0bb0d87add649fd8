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
    cell_leakage_power : 196.877;
    leakage_power () {
      when : "!A&!TE_B";
      value : 231.994;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 157.726;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 189.648;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 208.138;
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
      capacitance : 0.00286484;
      rise_capacitance : 0.00286198;
      fall_capacitance : 0.0028677;
      max_transition : 1.28;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00476076;
      rise_capacitance : 0.00486542;
      fall_capacitance : 0.00465611;
      max_transition : 1.28;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00279928;
      rise_capacitance : 0.00279893;
      fall_capacitance : 0.00279963;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0755227, 0.0979678, 0.134081, 0.193059, 0.310175, 0.5438, 1.01064", \
            "0.0849121, 0.107312, 0.143452, 0.202467, 0.319602, 0.553235, 1.02008", \
            "0.102527, 0.124889, 0.161064, 0.22016, 0.337364, 0.571037, 1.03789", \
            "0.132423, 0.154889, 0.191056, 0.250197, 0.367522, 0.601261, 1.06813", \
            "0.174565, 0.197715, 0.233996, 0.29317, 0.410482, 0.644264, 1.1112", \
            "0.23123, 0.256384, 0.293262, 0.352298, 0.46965, 0.703426, 1.17035", \
            "0.305806, 0.334981, 0.374395, 0.433819, 0.550827, 0.784491, 1.25137" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0275184, 0.0554504, 0.103968, 0.185378, 0.348404, 0.674496, 1.32657", \
            "0.0275149, 0.0554585, 0.104076, 0.185453, 0.348453, 0.674514, 1.32658", \
            "0.0275485, 0.055468, 0.104138, 0.185614, 0.348629, 0.674561, 1.32663", \
            "0.0283973, 0.05581, 0.104193, 0.185578, 0.348826, 0.674747, 1.32669", \
            "0.0312809, 0.057469, 0.104879, 0.185834, 0.348729, 0.674745, 1.3267", \
            "0.0375855, 0.0621192, 0.10703, 0.186556, 0.349121, 0.674903, 1.3267", \
            "0.0489306, 0.0725361, 0.113999, 0.189529, 0.349906, 0.675265, 1.32696" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.077369, 0.0954141, 0.122473, 0.165446, 0.249978, 0.417961, 0.753147", \
            "0.0863722, 0.104376, 0.131428, 0.17441, 0.258927, 0.426907, 0.762096", \
            "0.103448, 0.121444, 0.148522, 0.191517, 0.276065, 0.44403, 0.779231", \
            "0.132649, 0.151002, 0.178256, 0.221333, 0.305924, 0.473968, 0.809167", \
            "0.172552, 0.192072, 0.2201, 0.263545, 0.348248, 0.516298, 0.851534", \
            "0.223813, 0.245595, 0.275105, 0.319176, 0.40401, 0.572274, 0.907464", \
            "0.28706, 0.312931, 0.345627, 0.391393, 0.476614, 0.64466, 0.980029" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0231812, 0.0431113, 0.0761589, 0.131632, 0.243162, 0.466415, 0.912776", \
            "0.0231853, 0.0430839, 0.0762237, 0.131754, 0.243206, 0.466454, 0.912795", \
            "0.0232525, 0.0431627, 0.0762223, 0.131851, 0.243383, 0.466585, 0.912857", \
            "0.0243076, 0.043878, 0.0765782, 0.131894, 0.243582, 0.466808, 0.912932", \
            "0.0274947, 0.0466144, 0.0784763, 0.132921, 0.24387, 0.466843, 0.912958", \
            "0.0339052, 0.0523295, 0.0825981, 0.135173, 0.244691, 0.467361, 0.9131", \
            "0.0450653, 0.0634279, 0.0917637, 0.141008, 0.247167, 0.468154, 0.913736" \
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
            "0.0203642, 0.0391755, 0.0754415, 0.134352, 0.251472, 0.485105, 0.951952", \
            "0.0277027, 0.0471125, 0.0833486, 0.142257, 0.259371, 0.492997, 0.959842", \
            "0.035405, 0.0618542, 0.0981165, 0.156986, 0.274122, 0.507726, 0.974558", \
            "0.0419817, 0.0816956, 0.127687, 0.186529, 0.303636, 0.537243, 1.00404", \
            "0.0412253, 0.101912, 0.170025, 0.244872, 0.362848, 0.596328, 1.06303", \
            "0.017396, 0.111392, 0.214614, 0.325561, 0.47866, 0.714872, 1.18126", \
            "-0.0681435, 0.0819898, 0.237798, 0.407975, 0.635874, 0.945429, 1.41841" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0141518, 0.0475054, 0.0992934, 0.184057, 0.348375, 0.674495, 1.32657", \
            "0.0182822, 0.0477047, 0.0992044, 0.184031, 0.348417, 0.674512, 1.32658", \
            "0.0266793, 0.053953, 0.100052, 0.183826, 0.34851, 0.674582, 1.32661", \
            "0.0405761, 0.0738094, 0.112779, 0.187333, 0.348596, 0.674735, 1.32668", \
            "0.0641911, 0.10832, 0.153507, 0.215784, 0.356659, 0.674754, 1.32668", \
            "0.105626, 0.164725, 0.226414, 0.297325, 0.416784, 0.690747, 1.32667", \
            "0.181113, 0.256809, 0.346804, 0.441302, 0.584956, 0.80948, 1.35816" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0519946, 0.0695337, 0.0958817, 0.138446, 0.222688, 0.390439, 0.725424", \
            "0.0609652, 0.0785418, 0.104907, 0.147489, 0.231729, 0.399479, 0.734466", \
            "0.0777373, 0.0953774, 0.121723, 0.164279, 0.248509, 0.416258, 0.751235", \
            "0.102671, 0.121897, 0.148648, 0.191051, 0.275164, 0.442856, 0.777792", \
            "0.134243, 0.156586, 0.18429, 0.227095, 0.31112, 0.478523, 0.813307", \
            "0.172044, 0.199888, 0.230155, 0.273177, 0.357245, 0.524809, 0.859149", \
            "0.214943, 0.251457, 0.287699, 0.33306, 0.416675, 0.583766, 0.918564" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0538273, 0.043856, 0.0758919, 0.131398, 0.243126, 0.466418, 0.912777", \
            "0.0419383, 0.0438449, 0.0759612, 0.131475, 0.24318, 0.466444, 0.912788", \
            "0.0295398, 0.0442613, 0.0761012, 0.131615, 0.243398, 0.466596, 0.912869", \
            "0.0311319, 0.0460873, 0.0768471, 0.131861, 0.243535, 0.466835, 0.912988", \
            "0.0371671, 0.0500794, 0.0786921, 0.13246, 0.243166, 0.466777, 0.912973", \
            "0.0486639, 0.0602895, 0.0848781, 0.134407, 0.243758, 0.466438, 0.912633", \
            "0.0673486, 0.0789578, 0.100151, 0.143297, 0.246083, 0.46666, 0.912735" \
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
            "0.0359412, 0.0359427, 0.0359461, 0.0359453, 0.0359554, 0.0359558, 0.0359766", \
            "0.0453607, 0.0453593, 0.0453588, 0.0453551, 0.0453635, 0.0453777, 0.0453924", \
            "0.0556808, 0.0557248, 0.055561, 0.0556851, 0.0556972, 0.0557206, 0.0557051", \
            "0.0757346, 0.0757617, 0.075967, 0.0758695, 0.0757804, 0.0759899, 0.0760416", \
            "0.103561, 0.103362, 0.103369, 0.103297, 0.103384, 0.103426, 0.10347", \
            "0.139968, 0.139794, 0.139555, 0.139638, 0.139951, 0.139975, 0.139557", \
            "0.186902, 0.187112, 0.187085, 0.187178, 0.187301, 0.186781, 0.187214" \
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
            "0.00776926, 0.00776284, 0.00776336, 0.00777065, 0.00777364, 0.00777782, 0.00779432", \
            "0.00662358, 0.00662058, 0.00662084, 0.00661866, 0.00662995, 0.00662605, 0.00663681", \
            "0.00599602, 0.00599519, 0.00599165, 0.00602756, 0.0059963, 0.00604314, 0.00602445", \
            "0.00604987, 0.0060905, 0.00609083, 0.00607488, 0.00610815, 0.00607973, 0.00607936", \
            "0.00726748, 0.00726349, 0.0072693, 0.00726174, 0.00726691, 0.00725934, 0.00729243", \
            "0.0110457, 0.0110582, 0.0110675, 0.0110867, 0.0110992, 0.0110799, 0.0110925", \
            "0.0210585, 0.0210428, 0.0210366, 0.0210621, 0.020992, 0.0210797, 0.0210932" \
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
            "0.0109737, 0.0111485, 0.0112637, 0.0113339, 0.0113821, 0.0114039, 0.0113833", \
            "0.0108698, 0.0110139, 0.0111304, 0.0112143, 0.0112703, 0.0112966, 0.011281", \
            "0.0107589, 0.0108831, 0.0109834, 0.0110805, 0.0111717, 0.0112148, 0.0112098", \
            "0.0107505, 0.0108599, 0.0109541, 0.0110324, 0.0111513, 0.0112329, 0.0112515", \
            "0.0109794, 0.0110777, 0.0111566, 0.0112353, 0.0113633, 0.0114646, 0.0115153", \
            "0.0116966, 0.0117699, 0.0118469, 0.0119322, 0.0120445, 0.0121581, 0.0122339", \
            "0.0135271, 0.0135402, 0.0135844, 0.013639, 0.0137629, 0.0138759, 0.0139613" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0132134, 0.0134539, 0.0136138, 0.0137331, 0.0138484, 0.0139547, 0.0140543", \
            "0.0131655, 0.0133711, 0.0135157, 0.0136263, 0.013736, 0.0138405, 0.0139424", \
            "0.0131322, 0.0133101, 0.0134483, 0.0135551, 0.0136567, 0.0137705, 0.0138724", \
            "0.0131996, 0.0133533, 0.013485, 0.0135933, 0.0136862, 0.013809, 0.0139132", \
            "0.0135186, 0.013644, 0.0137634, 0.0138711, 0.0139666, 0.0140891, 0.014192", \
            "0.01435, 0.0144323, 0.0145286, 0.0146331, 0.0147151, 0.0148382, 0.0149454", \
            "0.0163287, 0.0163274, 0.0163737, 0.0164412, 0.0165222, 0.0166379, 0.0167302" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0078011, 0.00816439, 0.0083139, 0.00839391, 0.00844692, 0.0084736, 0.00845737", \
            "0.00752205, 0.00786057, 0.00805109, 0.00816823, 0.00824577, 0.00828801, 0.00828319", \
            "0.00743833, 0.00768927, 0.00786126, 0.00800072, 0.0081268, 0.00819382, 0.00820568", \
            "0.00761211, 0.00775649, 0.00787174, 0.00798258, 0.00814192, 0.00826064, 0.00830602", \
            "0.00825613, 0.00825874, 0.00830045, 0.00835234, 0.00850294, 0.00864664, 0.00873308", \
            "0.0098331, 0.00962396, 0.009558, 0.00956063, 0.00961484, 0.00974314, 0.00985731", \
            "0.0132692, 0.0127886, 0.0125574, 0.0124578, 0.012422, 0.0124421, 0.012534" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.010816, 0.011191, 0.0113127, 0.0113394, 0.0113547, 0.0113792, 0.0114193", \
            "0.0106533, 0.0109911, 0.0111297, 0.011176, 0.0111921, 0.0112091, 0.0112453", \
            "0.0105405, 0.0108343, 0.0109927, 0.0110665, 0.0110937, 0.0111217, 0.0111508", \
            "0.0106112, 0.010871, 0.0110283, 0.0111261, 0.0111688, 0.0112184, 0.0112437", \
            "0.0110288, 0.0112529, 0.0114011, 0.0115065, 0.0115785, 0.0116418, 0.0116736", \
            "0.0121679, 0.0123584, 0.0124937, 0.0126042, 0.0127266, 0.0127629, 0.0128161", \
            "0.0148694, 0.0150282, 0.0151548, 0.0152668, 0.015372, 0.0154444, 0.0154986" \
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

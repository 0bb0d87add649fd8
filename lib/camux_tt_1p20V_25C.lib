/* Made by: tclsh char/characterise.tcl -corner tt -cells "camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2" -out build/lib/camux_tt_1p20V_25C.lib */
library (camux_tt_1p20V_25C) {
  comment : "camux, characterised with ngspice at process tt, 1.2 V, 25 C. The internal energy of an edge is the mean of the energy that VDD gives and the charge that VSS takes times VDD, less half the load's C*V^2 where the output moves. Rise and fall add up to the energy that a cycle draws, less the load's C*V^2 and leakage. From the VDD current alone, the whole C*V^2 would lie in the rise and some falls would come out slightly negative. A three_state_disable delay runs from the enable pin's 50% until the current that the output drives into a hold at VDD/2 has fallen to 10% of its enabled value.";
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
      capacitance : 0.00319688;
      rise_capacitance : 0.0031969;
      fall_capacitance : 0.00319687;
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
            "0.0188441, 0.0275981, 0.0445564, 0.0723461, 0.127565, 0.237745, 0.457963", \
            "0.026688, 0.0366186, 0.0535374, 0.0814056, 0.136725, 0.24699, 0.467255", \
            "0.0359588, 0.051083, 0.0707411, 0.098572, 0.153942, 0.26429, 0.484624", \
            "0.0474704, 0.0700827, 0.0997685, 0.133313, 0.188652, 0.299021, 0.519418", \
            "0.0612496, 0.0939277, 0.138231, 0.18877, 0.258181, 0.36881, 0.589166", \
            "0.0769325, 0.122746, 0.186747, 0.261986, 0.366482, 0.507807, 0.729138", \
            "0.0929057, 0.155842, 0.245621, 0.354025, 0.509103, 0.721742, 1.00699" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0112284, 0.0228248, 0.0468023, 0.0867716, 0.166704, 0.326548, 0.646244", \
            "0.0163135, 0.0248088, 0.046806, 0.0867672, 0.16671, 0.326573, 0.646253", \
            "0.0252279, 0.0344967, 0.051536, 0.0873121, 0.166698, 0.326571, 0.646296", \
            "0.0386992, 0.0524867, 0.0707575, 0.0986437, 0.168563, 0.326579, 0.64627", \
            "0.0589961, 0.0799077, 0.107054, 0.138046, 0.193048, 0.331185, 0.646274", \
            "0.0906289, 0.121246, 0.162318, 0.208617, 0.272555, 0.381978, 0.656422", \
            "0.142121, 0.185594, 0.24569, 0.315597, 0.411459, 0.541446, 0.759798" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0175028, 0.0245166, 0.0379953, 0.060083, 0.104008, 0.191693, 0.366974", \
            "0.0253307, 0.0340216, 0.0475099, 0.0696718, 0.113669, 0.201408, 0.376717", \
            "0.0350433, 0.0483797, 0.0655752, 0.0877629, 0.131799, 0.219588, 0.39494", \
            "0.0478667, 0.0681134, 0.094358, 0.123723, 0.168288, 0.256058, 0.43143", \
            "0.0644773, 0.0943779, 0.134154, 0.178928, 0.239808, 0.329346, 0.50458", \
            "0.0857992, 0.128647, 0.187317, 0.255029, 0.347782, 0.471864, 0.651464", \
            "0.112854, 0.172823, 0.256894, 0.356493, 0.496394, 0.685338, 0.935927" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00857641, 0.0169502, 0.0347604, 0.0644428, 0.12381, 0.242536, 0.479969", \
            "0.0134287, 0.0193035, 0.034951, 0.0644426, 0.123809, 0.242549, 0.480001", \
            "0.0215216, 0.0287346, 0.0404096, 0.0656237, 0.123812, 0.242549, 0.480016", \
            "0.0343501, 0.0453535, 0.0595091, 0.0783885, 0.127206, 0.242546, 0.480022", \
            "0.0542752, 0.0714999, 0.093089, 0.117131, 0.154606, 0.250506, 0.480007", \
            "0.0858435, 0.112105, 0.145823, 0.182644, 0.23235, 0.307191, 0.497192", \
            "0.137609, 0.176412, 0.227745, 0.28515, 0.361599, 0.462713, 0.612356" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00150072, 0.001647, 0.00177274, 0.00184698, 0.00189473, 0.00192264, 0.00193746", \
            "0.00144116, 0.00153613, 0.00166088, 0.00176216, 0.00184088, 0.00189104, 0.00192092", \
            "0.00147617, 0.00150382, 0.00157749, 0.00167053, 0.00176848, 0.00184396, 0.00189331", \
            "0.00166696, 0.00161322, 0.00159849, 0.0016294, 0.00170112, 0.00178516, 0.00185441", \
            "0.00218196, 0.00201378, 0.00186946, 0.00178127, 0.00174469, 0.00176823, 0.0018232", \
            "0.00339047, 0.00304804, 0.0026981, 0.00241125, 0.00215621, 0.00198131, 0.00190758", \
            "0.00603998, 0.00545585, 0.00477568, 0.00415144, 0.00350276, 0.00291131, 0.0024608" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00150632, 0.00166442, 0.00177992, 0.00184137, 0.00187907, 0.00189962, 0.00190953", \
            "0.00141913, 0.00154165, 0.00167693, 0.00177089, 0.00183711, 0.00187724, 0.00189958", \
            "0.00143082, 0.00148215, 0.00158289, 0.00168567, 0.00177754, 0.00184154, 0.0018809", \
            "0.00160234, 0.00156321, 0.00157392, 0.00163014, 0.00171501, 0.00179494, 0.0018518", \
            "0.00210012, 0.00193741, 0.00180849, 0.00174474, 0.00173899, 0.00177977, 0.00183176", \
            "0.00329369, 0.00294599, 0.00259741, 0.00232437, 0.00209945, 0.00196412, 0.00191264", \
            "0.00593049, 0.00533074, 0.00463258, 0.00400115, 0.00336676, 0.00281581, 0.00241858" \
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
      capacitance : 0.00361727;
      rise_capacitance : 0.00361959;
      fall_capacitance : 0.00361495;
      max_transition : 1.28;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00326752;
      rise_capacitance : 0.0032678;
      fall_capacitance : 0.00326725;
      max_transition : 1.28;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00515988;
      rise_capacitance : 0.0051912;
      fall_capacitance : 0.00512857;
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
            "0.0700624, 0.0816333, 0.100627, 0.129686, 0.185328, 0.295633, 0.515912", \
            "0.0780669, 0.0896135, 0.108461, 0.137512, 0.193193, 0.303533, 0.523906", \
            "0.0934858, 0.104933, 0.1237, 0.152683, 0.208424, 0.318836, 0.539269", \
            "0.121672, 0.133596, 0.152552, 0.181203, 0.236975, 0.347595, 0.568144", \
            "0.160586, 0.174082, 0.193963, 0.223074, 0.27938, 0.389864, 0.610388", \
            "0.210981, 0.227674, 0.250016, 0.280769, 0.337285, 0.448077, 0.668799", \
            "0.274225, 0.295486, 0.323173, 0.358529, 0.417114, 0.527577, 0.748085" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0227139, 0.0331355, 0.0540506, 0.0915772, 0.170014, 0.329582, 0.649182", \
            "0.0227053, 0.0331724, 0.0540878, 0.0915868, 0.170019, 0.329601, 0.649193", \
            "0.0228949, 0.0334046, 0.0542117, 0.0916327, 0.170009, 0.329609, 0.649226", \
            "0.0269944, 0.0364841, 0.055757, 0.0922012, 0.170037, 0.329582, 0.649224", \
            "0.0354975, 0.0444202, 0.0611626, 0.0956428, 0.171695, 0.329985, 0.649193", \
            "0.0483321, 0.0581786, 0.0720912, 0.101997, 0.174516, 0.331513, 0.650286", \
            "0.0669209, 0.0786169, 0.0920892, 0.11712, 0.181915, 0.333603, 0.651887" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0947996, 0.107271, 0.125791, 0.151236, 0.197226, 0.285987, 0.46189", \
            "0.101426, 0.113879, 0.132378, 0.157821, 0.203819, 0.292606, 0.468514", \
            "0.11536, 0.127773, 0.146227, 0.171666, 0.217685, 0.306784, 0.48271", \
            "0.144412, 0.156848, 0.175309, 0.200765, 0.24682, 0.335596, 0.511537", \
            "0.187081, 0.201119, 0.220971, 0.247495, 0.29449, 0.383276, 0.559117", \
            "0.242572, 0.25927, 0.281538, 0.309396, 0.356999, 0.446845, 0.623858", \
            "0.314605, 0.33511, 0.361914, 0.393133, 0.443153, 0.535036, 0.71192" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.025057, 0.0350598, 0.0518971, 0.078981, 0.134376, 0.249654, 0.486093", \
            "0.0251499, 0.0351478, 0.0519566, 0.0790082, 0.134383, 0.249663, 0.486122", \
            "0.0253194, 0.0353494, 0.0521011, 0.0790798, 0.134408, 0.249669, 0.486127", \
            "0.0279449, 0.0371648, 0.0530758, 0.0795971, 0.134617, 0.249722, 0.486137", \
            "0.0357499, 0.0447595, 0.0595023, 0.0846998, 0.137722, 0.250811, 0.486163", \
            "0.0476989, 0.0570939, 0.0704163, 0.0929808, 0.143503, 0.255254, 0.488353", \
            "0.0647767, 0.0752556, 0.0887073, 0.108944, 0.154192, 0.2599, 0.491194" \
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
            "0.0670773, 0.0784879, 0.0972058, 0.125925, 0.181473, 0.291786, 0.512148", \
            "0.0751055, 0.0864879, 0.105169, 0.133815, 0.189403, 0.299808, 0.52018", \
            "0.0906836, 0.101986, 0.120607, 0.149182, 0.204869, 0.315358, 0.535777", \
            "0.11844, 0.130282, 0.149201, 0.177773, 0.233453, 0.343988, 0.564459", \
            "0.156465, 0.169957, 0.189788, 0.218792, 0.274896, 0.385392, 0.60584", \
            "0.205453, 0.222207, 0.244594, 0.274392, 0.330612, 0.441267, 0.661905", \
            "0.266694, 0.288061, 0.315905, 0.34977, 0.407768, 0.518103, 0.738499" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.02114, 0.031529, 0.0531081, 0.0910934, 0.16981, 0.329442, 0.649079", \
            "0.0211528, 0.0315714, 0.0531405, 0.091102, 0.169814, 0.329456, 0.64909", \
            "0.021451, 0.0318191, 0.053267, 0.0911477, 0.169817, 0.329481, 0.64912", \
            "0.0253812, 0.0346692, 0.0547714, 0.09174, 0.16988, 0.329451, 0.649111", \
            "0.0333407, 0.0417063, 0.0594936, 0.0947157, 0.171355, 0.329882, 0.649123", \
            "0.045269, 0.0542196, 0.069376, 0.10044, 0.173811, 0.331241, 0.650099", \
            "0.062285, 0.0730089, 0.087978, 0.114508, 0.180665, 0.333222, 0.651556" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0906947, 0.103189, 0.121719, 0.14714, 0.193059, 0.281915, 0.457701", \
            "0.0975356, 0.110007, 0.128516, 0.15394, 0.199868, 0.288736, 0.464523", \
            "0.11159, 0.12401, 0.142476, 0.167904, 0.214046, 0.302959, 0.478765", \
            "0.14027, 0.152773, 0.171277, 0.196743, 0.242749, 0.331592, 0.507424", \
            "0.181756, 0.195831, 0.215693, 0.24218, 0.289136, 0.377845, 0.553569", \
            "0.235694, 0.252464, 0.274795, 0.302663, 0.350187, 0.440252, 0.61715", \
            "0.30575, 0.326354, 0.353298, 0.384623, 0.435265, 0.526446, 0.702998" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0244463, 0.0339606, 0.0507066, 0.0779076, 0.133616, 0.249319, 0.485905", \
            "0.0245135, 0.0340231, 0.0507483, 0.0779262, 0.13362, 0.249332, 0.485923", \
            "0.0246534, 0.0341861, 0.0508633, 0.0779805, 0.133635, 0.249332, 0.485954", \
            "0.0271283, 0.0359069, 0.0517999, 0.0784774, 0.133832, 0.249382, 0.485949", \
            "0.0344336, 0.0428389, 0.0576546, 0.0831796, 0.136741, 0.250449, 0.485972", \
            "0.045632, 0.0543198, 0.0678227, 0.0908143, 0.141914, 0.254369, 0.488022", \
            "0.0614641, 0.0713051, 0.0851495, 0.105914, 0.151904, 0.258609, 0.490588" \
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
            "0.117273, 0.128952, 0.147948, 0.17679, 0.232649, 0.343261, 0.563802", \
            "0.126151, 0.137791, 0.156759, 0.185587, 0.241439, 0.352049, 0.572594", \
            "0.143004, 0.154615, 0.173553, 0.20236, 0.258204, 0.368813, 0.589361", \
            "0.171825, 0.183423, 0.202333, 0.231123, 0.286972, 0.397597, 0.618159", \
            "0.2117, 0.2234, 0.242364, 0.271167, 0.327051, 0.437707, 0.6583", \
            "0.263981, 0.275961, 0.295114, 0.324017, 0.379928, 0.490596, 0.711222", \
            "0.330063, 0.342725, 0.362361, 0.39151, 0.447567, 0.55829, 0.778927" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0191783, 0.0300645, 0.0523016, 0.0909039, 0.170016, 0.329581, 0.649179", \
            "0.0191785, 0.0300653, 0.0523029, 0.090899, 0.170018, 0.329605, 0.649202", \
            "0.0191828, 0.030069, 0.0523066, 0.0909049, 0.170027, 0.329618, 0.649231", \
            "0.0192615, 0.03013, 0.0523401, 0.0909203, 0.170022, 0.329604, 0.649234", \
            "0.0197062, 0.030502, 0.0525831, 0.0910618, 0.170087, 0.329641, 0.649223", \
            "0.0206979, 0.0313486, 0.0531914, 0.0914024, 0.170198, 0.329639, 0.649224", \
            "0.022851, 0.0332399, 0.0545541, 0.0922777, 0.170655, 0.329793, 0.649225" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.13693, 0.149422, 0.167974, 0.193423, 0.239352, 0.327885, 0.503582", \
            "0.146037, 0.158526, 0.177076, 0.202525, 0.248458, 0.337, 0.512714", \
            "0.163127, 0.175612, 0.194154, 0.219601, 0.265537, 0.354083, 0.529809", \
            "0.191919, 0.204395, 0.222925, 0.248372, 0.294314, 0.382872, 0.558599", \
            "0.233089, 0.245581, 0.264124, 0.289601, 0.33558, 0.424157, 0.599893", \
            "0.290305, 0.302902, 0.32155, 0.34711, 0.393144, 0.481725, 0.65746", \
            "0.368745, 0.381837, 0.400965, 0.426893, 0.473192, 0.561886, 0.737635" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.021993, 0.0312038, 0.047965, 0.0755448, 0.132232, 0.249065, 0.485852", \
            "0.0219959, 0.0312089, 0.0479708, 0.0755541, 0.132244, 0.249097, 0.485913", \
            "0.021997, 0.0312114, 0.0479762, 0.0755584, 0.132245, 0.249103, 0.485925", \
            "0.0220044, 0.0312227, 0.0479881, 0.0755662, 0.132251, 0.249108, 0.485945", \
            "0.0221389, 0.031352, 0.0481023, 0.0756572, 0.13231, 0.249127, 0.48594", \
            "0.0226215, 0.0318018, 0.0484694, 0.075901, 0.132404, 0.249117, 0.485919", \
            "0.0242501, 0.0333705, 0.0498278, 0.076942, 0.133019, 0.249357, 0.485926" \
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
            "0.0666436, 0.0780149, 0.0967165, 0.125296, 0.180927, 0.291352, 0.51173", \
            "0.0750689, 0.0864125, 0.10509, 0.133672, 0.189315, 0.29976, 0.520145", \
            "0.0898007, 0.101053, 0.11968, 0.148269, 0.203953, 0.314436, 0.534861", \
            "0.1153, 0.126949, 0.145811, 0.174464, 0.230203, 0.340748, 0.561217", \
            "0.151798, 0.164763, 0.184535, 0.213606, 0.269584, 0.380188, 0.60068", \
            "0.199459, 0.21522, 0.237247, 0.267255, 0.323343, 0.43406, 0.654706", \
            "0.260037, 0.280123, 0.306966, 0.339872, 0.396928, 0.507659, 0.728268" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0182064, 0.0292767, 0.0517525, 0.0905364, 0.169797, 0.329429, 0.649054", \
            "0.0181779, 0.0292651, 0.051752, 0.0905349, 0.169794, 0.329457, 0.64907", \
            "0.0181461, 0.0292588, 0.0517504, 0.0905423, 0.169802, 0.329455, 0.649099", \
            "0.0197731, 0.0305082, 0.0524597, 0.0908483, 0.169888, 0.329489, 0.649106", \
            "0.0239347, 0.0341501, 0.055057, 0.0924594, 0.170685, 0.329807, 0.649192", \
            "0.031786, 0.0419126, 0.0609781, 0.095947, 0.172273, 0.330707, 0.649797", \
            "0.0436917, 0.0553672, 0.0735495, 0.104829, 0.17664, 0.332465, 0.650945" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0879963, 0.100494, 0.119047, 0.144536, 0.190607, 0.279364, 0.455295", \
            "0.095221, 0.107688, 0.126223, 0.15172, 0.197812, 0.286597, 0.462558", \
            "0.108043, 0.120413, 0.138879, 0.164362, 0.21047, 0.299283, 0.475269", \
            "0.13182, 0.144375, 0.162922, 0.188468, 0.234639, 0.323495, 0.499521", \
            "0.16683, 0.180518, 0.200256, 0.226713, 0.273616, 0.362702, 0.538748", \
            "0.214434, 0.230224, 0.252071, 0.28006, 0.327921, 0.417534, 0.594031", \
            "0.277783, 0.296883, 0.322555, 0.353635, 0.403808, 0.494323, 0.670798" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0216437, 0.0308961, 0.0477611, 0.0754752, 0.132317, 0.249263, 0.486072", \
            "0.0216006, 0.0308686, 0.0477471, 0.0754672, 0.132315, 0.249274, 0.486105", \
            "0.0214891, 0.0308069, 0.0477159, 0.0754483, 0.132304, 0.249274, 0.486126", \
            "0.022575, 0.0316274, 0.0482047, 0.0757204, 0.132435, 0.249327, 0.486143", \
            "0.0262001, 0.0353399, 0.0516646, 0.07859, 0.134285, 0.250141, 0.486339", \
            "0.0329166, 0.0422014, 0.0579512, 0.0836748, 0.137748, 0.252389, 0.487676", \
            "0.043518, 0.0537366, 0.0694067, 0.0936496, 0.1448, 0.256049, 0.489715" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00787871, 0.00801935, 0.00818693, 0.00830975, 0.0083945, 0.0084454, 0.0084768", \
            "0.00776474, 0.0078912, 0.0080425, 0.00816378, 0.00825625, 0.00831313, 0.00834958", \
            "0.00765551, 0.00775304, 0.00788083, 0.0079985, 0.00810468, 0.0081789, 0.00822668", \
            "0.00766222, 0.00771984, 0.00781585, 0.0079199, 0.00803085, 0.0081234, 0.00818845", \
            "0.00796184, 0.00796946, 0.00802285, 0.00810063, 0.00820048, 0.00830043, 0.008382", \
            "0.00886375, 0.0088011, 0.00879553, 0.00883188, 0.00890338, 0.0089934, 0.00908223", \
            "0.0110241, 0.010851, 0.0107594, 0.0107318, 0.0107505, 0.0108088, 0.0108875" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.006878, 0.00701301, 0.00717615, 0.00729823, 0.00738618, 0.00744143, 0.00747615", \
            "0.00674926, 0.00686364, 0.0070149, 0.00713498, 0.00722585, 0.00728485, 0.00732265", \
            "0.00665896, 0.00675146, 0.00688266, 0.00699967, 0.00709906, 0.00716823, 0.0072142", \
            "0.00670765, 0.00675877, 0.00685821, 0.006966, 0.00707409, 0.0071593, 0.00721775", \
            "0.00706057, 0.00705448, 0.00710773, 0.0071907, 0.0072932, 0.00738785, 0.00745943", \
            "0.00800431, 0.00791712, 0.00790603, 0.00794685, 0.00802473, 0.00811503, 0.00819413", \
            "0.010172, 0.00996305, 0.00985775, 0.0098327, 0.0098611, 0.0099265, 0.0100025" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00681432, 0.00694744, 0.0071, 0.00720398, 0.00726835, 0.0073023, 0.00732013", \
            "0.00670879, 0.00682854, 0.00696725, 0.00707313, 0.00714733, 0.00718688, 0.00720893", \
            "0.00660249, 0.00669442, 0.00681334, 0.00692016, 0.0070118, 0.00707013, 0.00710323", \
            "0.00660849, 0.00666344, 0.00675441, 0.00685163, 0.00695242, 0.00703153, 0.00708248", \
            "0.00690627, 0.00691387, 0.00696515, 0.00703928, 0.00713288, 0.00722323, 0.00729238", \
            "0.00780321, 0.0077444, 0.00773975, 0.00777518, 0.00784375, 0.00792798, 0.00800803", \
            "0.00995458, 0.00979083, 0.00970475, 0.00967965, 0.00969925, 0.0097561, 0.00983053" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0074709, 0.00760298, 0.0077577, 0.00786735, 0.00794245, 0.00798833, 0.0080168", \
            "0.00736351, 0.00747579, 0.00762003, 0.00772933, 0.00780793, 0.00785718, 0.00788818", \
            "0.00728945, 0.00737934, 0.00750503, 0.00761425, 0.0077033, 0.0077627, 0.00780125", \
            "0.0073462, 0.00739575, 0.00749233, 0.00759568, 0.00769655, 0.0077726, 0.00782358", \
            "0.0077028, 0.00769714, 0.00774948, 0.00783058, 0.00792908, 0.0080171, 0.008081", \
            "0.0086477, 0.00856363, 0.00855393, 0.00859485, 0.00867148, 0.00875823, 0.00883163", \
            "0.0108149, 0.0106124, 0.0105117, 0.0104893, 0.0105192, 0.0105845, 0.0106579" \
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
            "0.0128214, 0.0129832, 0.0131773, 0.0133376, 0.0134661, 0.0135571, 0.0136245", \
            "0.0127225, 0.0128647, 0.0130455, 0.0131986, 0.0133219, 0.0134081, 0.0134748", \
            "0.0126253, 0.0127514, 0.0129183, 0.0130627, 0.0131815, 0.0132643, 0.0133275", \
            "0.0126004, 0.0127103, 0.0128592, 0.0129934, 0.0131093, 0.0131923, 0.0132551", \
            "0.0127671, 0.0128603, 0.0129901, 0.013113, 0.0132261, 0.0133113, 0.0133745", \
            "0.0133481, 0.013422, 0.0135319, 0.0136434, 0.013754, 0.0138418, 0.0139079", \
            "0.0148266, 0.0148757, 0.0149627, 0.0150605, 0.0151675, 0.0152599, 0.0153299" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0131957, 0.0133589, 0.0135354, 0.0136681, 0.0137591, 0.0138105, 0.0138387", \
            "0.0130712, 0.0131978, 0.0133666, 0.0134973, 0.0135891, 0.013644, 0.0136766", \
            "0.0129132, 0.0130268, 0.0131865, 0.0133131, 0.0134042, 0.0134599, 0.0134952", \
            "0.0128392, 0.0129429, 0.0130919, 0.0132136, 0.0133043, 0.0133611, 0.0133978", \
            "0.0129612, 0.0130545, 0.0131913, 0.0133082, 0.0133996, 0.0134585, 0.0134965", \
            "0.0134866, 0.0135644, 0.0136869, 0.0137995, 0.0138942, 0.0139576, 0.0139994", \
            "0.0148868, 0.0149412, 0.0150437, 0.0151502, 0.0152496, 0.0153216, 0.0153683" \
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
            "0.0112585, 0.0114074, 0.0115742, 0.0116922, 0.0117753, 0.0118278, 0.0118606", \
            "0.0110855, 0.0112252, 0.0113831, 0.0115004, 0.0115867, 0.0116408, 0.0116763", \
            "0.010942, 0.011059, 0.0112016, 0.0113197, 0.0114166, 0.0114813, 0.0115238", \
            "0.0109199, 0.011004, 0.0111228, 0.0112373, 0.0113454, 0.0114267, 0.0114826", \
            "0.0112236, 0.0112662, 0.011349, 0.0114468, 0.0115574, 0.011655, 0.0117274", \
            "0.0123652, 0.0123533, 0.0123859, 0.0124495, 0.0125427, 0.0126447, 0.0127335", \
            "0.0155287, 0.0154387, 0.015404, 0.0154159, 0.0154677, 0.0155501, 0.0156419" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0108078, 0.0109625, 0.0111502, 0.0112945, 0.01141, 0.0114961, 0.0115614", \
            "0.0106544, 0.0107934, 0.0109701, 0.011111, 0.0112261, 0.0113134, 0.0113801", \
            "0.0105688, 0.0106859, 0.0108442, 0.0109803, 0.0110979, 0.0111884, 0.0112591", \
            "0.0106255, 0.0107071, 0.0108368, 0.0109649, 0.0110872, 0.0111862, 0.0112627", \
            "0.0110325, 0.0110684, 0.0111576, 0.0112658, 0.0113859, 0.0114919, 0.011575", \
            "0.0123318, 0.0123073, 0.0123428, 0.0124156, 0.012518, 0.0126235, 0.0127122", \
            "0.0156498, 0.0155391, 0.015504, 0.0155262, 0.0155924, 0.0156841, 0.0157751" \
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
      capacitance : 0.00348466;
      rise_capacitance : 0.00348465;
      fall_capacitance : 0.00348467;
      max_transition : 1.28;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00606621;
      rise_capacitance : 0.0058657;
      fall_capacitance : 0.00626672;
      max_transition : 1.28;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0048896;
      rise_capacitance : 0.00503093;
      fall_capacitance : 0.00474826;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0577038, 0.0811839, 0.117672, 0.176725, 0.293776, 0.527298, 0.994051", \
            "0.0670507, 0.09032, 0.126811, 0.185956, 0.303097, 0.536657, 1.00343", \
            "0.0844776, 0.107356, 0.1438, 0.20309, 0.320409, 0.554108, 1.02094", \
            "0.113079, 0.13616, 0.172259, 0.23149, 0.348929, 0.582769, 1.04971", \
            "0.152444, 0.177377, 0.213254, 0.272273, 0.389476, 0.623296, 1.09029", \
            "0.20452, 0.233876, 0.270439, 0.32866, 0.445543, 0.679124, 1.14593", \
            "0.272982, 0.308564, 0.349513, 0.407451, 0.52316, 0.756128, 1.22265" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0205697, 0.0480365, 0.0966907, 0.178154, 0.341118, 0.667042, 1.3189", \
            "0.0205901, 0.0480529, 0.0966908, 0.178158, 0.341132, 0.667062, 1.31891", \
            "0.0208823, 0.0481229, 0.0966978, 0.178158, 0.341139, 0.667101, 1.31893", \
            "0.0242991, 0.0493129, 0.0969341, 0.178166, 0.341137, 0.667101, 1.31893", \
            "0.0311433, 0.0534393, 0.0985968, 0.178841, 0.341327, 0.667083, 1.31892", \
            "0.0418179, 0.0630469, 0.103171, 0.180619, 0.34233, 0.667565, 1.31892", \
            "0.0577069, 0.0806387, 0.115755, 0.186204, 0.34433, 0.668885, 1.31969" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0618276, 0.0809615, 0.107859, 0.150416, 0.234478, 0.402038, 0.736855", \
            "0.0706916, 0.0897335, 0.116656, 0.159258, 0.243359, 0.41094, 0.745767", \
            "0.0875594, 0.106428, 0.133402, 0.176108, 0.260308, 0.427965, 0.762831", \
            "0.11582, 0.135439, 0.1625, 0.205199, 0.289456, 0.457179, 0.792103", \
            "0.153366, 0.175201, 0.203141, 0.246065, 0.330258, 0.497807, 0.832666", \
            "0.200652, 0.226399, 0.256463, 0.299545, 0.383489, 0.551185, 0.88561", \
            "0.25846, 0.289446, 0.324413, 0.369478, 0.452928, 0.619731, 0.954261" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0184423, 0.0367722, 0.0691753, 0.124439, 0.235849, 0.458892, 0.905008", \
            "0.0184652, 0.0368009, 0.0691838, 0.124441, 0.235855, 0.458923, 0.905028", \
            "0.0186799, 0.0369352, 0.0692229, 0.124444, 0.23586, 0.458934, 0.905051", \
            "0.0222339, 0.0389798, 0.0699902, 0.124587, 0.235864, 0.458933, 0.90505", \
            "0.0293067, 0.0447587, 0.0736346, 0.126548, 0.236542, 0.458953, 0.90505", \
            "0.0404082, 0.0555612, 0.081121, 0.13053, 0.23867, 0.460263, 0.905406", \
            "0.0569943, 0.0734021, 0.0967429, 0.140352, 0.242799, 0.462419, 0.907031" \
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
            "0.0310543, 0.0523108, 0.0875466, 0.145998, 0.262728, 0.496091, 0.962767", \
            "0.0386634, 0.0599872, 0.0952504, 0.153719, 0.270465, 0.503831, 0.970507", \
            "0.048991, 0.0726285, 0.108049, 0.166606, 0.283394, 0.516795, 0.98348", \
            "0.0612958, 0.0925234, 0.132745, 0.191721, 0.308711, 0.542209, 1.00895", \
            "0.071213, 0.117288, 0.170925, 0.240147, 0.358884, 0.592772, 1.0597", \
            "0.0648252, 0.138186, 0.217548, 0.311489, 0.454411, 0.693136, 1.16082", \
            "0.00754993, 0.128237, 0.254189, 0.394753, 0.591535, 0.882613, 1.36157" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0195748, 0.0477426, 0.0965734, 0.178161, 0.341118, 0.667043, 1.3189", \
            "0.0197928, 0.0477019, 0.0965484, 0.178159, 0.341137, 0.667066, 1.31891", \
            "0.0239092, 0.0496015, 0.0966233, 0.178153, 0.341144, 0.667096, 1.31892", \
            "0.0326735, 0.0603244, 0.102907, 0.179603, 0.341134, 0.667077, 1.31893", \
            "0.0509605, 0.08358, 0.127837, 0.196035, 0.345715, 0.667099, 1.31893", \
            "0.0854808, 0.128035, 0.179301, 0.250482, 0.383073, 0.678265, 1.31892", \
            "0.148324, 0.208537, 0.274476, 0.357073, 0.496701, 0.757708, 1.3435" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0597594, 0.0779955, 0.104606, 0.147037, 0.231019, 0.398546, 0.733371", \
            "0.0687552, 0.0869898, 0.1136, 0.156029, 0.240017, 0.407543, 0.742364", \
            "0.0857035, 0.103963, 0.130581, 0.173014, 0.257001, 0.424537, 0.759356", \
            "0.11199, 0.131151, 0.158207, 0.200743, 0.284766, 0.452318, 0.787151", \
            "0.146244, 0.1675, 0.195543, 0.238598, 0.322949, 0.490548, 0.825398", \
            "0.188273, 0.213619, 0.243945, 0.287859, 0.372452, 0.540537, 0.875453", \
            "0.237206, 0.269475, 0.304531, 0.350996, 0.436375, 0.604492, 0.93989" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0172926, 0.0367473, 0.0693626, 0.124531, 0.235862, 0.458896, 0.905009", \
            "0.0173, 0.0367497, 0.0693643, 0.124532, 0.235866, 0.45893, 0.905026", \
            "0.0174046, 0.0367818, 0.0693752, 0.124535, 0.23587, 0.458933, 0.905057", \
            "0.0190341, 0.0378927, 0.0699484, 0.124692, 0.235882, 0.458936, 0.905053", \
            "0.0225599, 0.0405274, 0.0716103, 0.125736, 0.236321, 0.458975, 0.905042", \
            "0.0289732, 0.0462142, 0.0754143, 0.127488, 0.237023, 0.459579, 0.905281", \
            "0.0395191, 0.0566561, 0.0839544, 0.132609, 0.238726, 0.460023, 0.905913" \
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
            "0.0458535, 0.045854, 0.0458552, 0.0458574, 0.0458612, 0.0458691, 0.0458852", \
            "0.0551919, 0.0551922, 0.0551936, 0.0551957, 0.0551998, 0.0552158, 0.0552319", \
            "0.0722599, 0.0722613, 0.0722618, 0.0722638, 0.0722676, 0.0722687, 0.0722846", \
            "0.0910087, 0.0910079, 0.0910105, 0.0910117, 0.0910156, 0.0910285, 0.0910431", \
            "0.12052, 0.120521, 0.12052, 0.120523, 0.120523, 0.120533, 0.120547", \
            "0.161089, 0.161088, 0.16109, 0.161093, 0.161095, 0.161104, 0.16112", \
            "0.21454, 0.21454, 0.214541, 0.214541, 0.214545, 0.214555, 0.214571" \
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
            "0.0201961, 0.0201965, 0.0201979, 0.0201999, 0.020204, 0.0202116, 0.020228", \
            "0.029713, 0.0297139, 0.029715, 0.029717, 0.0297211, 0.0297205, 0.0297365", \
            "0.0231375, 0.0231392, 0.0231402, 0.0231408, 0.0231447, 0.0231532, 0.0231696", \
            "0.0248172, 0.0248166, 0.0248183, 0.0248194, 0.0248234, 0.0248337, 0.0248494", \
            "0.0314031, 0.0314039, 0.0314051, 0.0314071, 0.0314102, 0.0314173, 0.0314329", \
            "0.0454283, 0.0454325, 0.0454315, 0.0454318, 0.0454389, 0.0454437, 0.0454631", \
            "0.0737863, 0.0737895, 0.0737932, 0.0737909, 0.0737986, 0.0738026, 0.0738177" \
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
            "0.00875641, 0.00926235, 0.00955745, 0.0096931, 0.009753, 0.0097559, 0.00970395", \
            "0.00861251, 0.00905825, 0.0093588, 0.0095218, 0.00960625, 0.00962715, 0.00958395", \
            "0.00846079, 0.00880845, 0.00910765, 0.00931405, 0.00944995, 0.00951175, 0.00949505", \
            "0.00845668, 0.00868775, 0.0089492, 0.00917495, 0.00936075, 0.00947645, 0.0095044", \
            "0.00876553, 0.00886245, 0.0090505, 0.0092582, 0.00946925, 0.00963445, 0.0097219", \
            "0.00969708, 0.00961945, 0.00970215, 0.0098528, 0.0100497, 0.0102422, 0.0103806", \
            "0.0119521, 0.0115772, 0.0115151, 0.0115663, 0.0117037, 0.0118849, 0.0120486" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00844338, 0.0089497, 0.0092213, 0.00934845, 0.0094172, 0.00944945, 0.0094618", \
            "0.00830174, 0.0087707, 0.009054, 0.0091982, 0.0092803, 0.0093222, 0.009336", \
            "0.00816964, 0.00856055, 0.008863, 0.0090483, 0.0091668, 0.0092327, 0.0092616", \
            "0.00819409, 0.0084631, 0.0087511, 0.00897135, 0.0091349, 0.0092357, 0.00928705", \
            "0.00854545, 0.0086545, 0.0088795, 0.00910235, 0.00930145, 0.00944065, 0.00952", \
            "0.00955672, 0.0094327, 0.0095458, 0.00972605, 0.00993165, 0.0101017, 0.0102123", \
            "0.0119323, 0.011425, 0.0113646, 0.0114481, 0.011612, 0.0117902, 0.0119253" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0120996, 0.0121392, 0.0121504, 0.012154, 0.0121505, 0.0121298, 0.0120752", \
            "0.0117697, 0.0118337, 0.011873, 0.0118952, 0.0119061, 0.011899, 0.0118521", \
            "0.0115564, 0.0116176, 0.0116755, 0.0117183, 0.0117488, 0.0117595, 0.0117257", \
            "0.0115415, 0.0115857, 0.0116428, 0.0117002, 0.0117529, 0.0117894, 0.0117816", \
            "0.0118969, 0.0119222, 0.0119641, 0.0120177, 0.0120832, 0.0121455, 0.0121764", \
            "0.013007, 0.0130102, 0.0130333, 0.0130713, 0.0131295, 0.0132042, 0.0132674", \
            "0.0157235, 0.0156959, 0.0156964, 0.0157144, 0.0157528, 0.0158172, 0.0158917" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0123959, 0.012436, 0.0124196, 0.0123881, 0.012359, 0.0123412, 0.0123377", \
            "0.012133, 0.0121646, 0.0121631, 0.0121421, 0.0121146, 0.0120939, 0.0120813", \
            "0.0119304, 0.0119664, 0.0119852, 0.0119848, 0.0119697, 0.0119516, 0.0119368", \
            "0.0119131, 0.0119518, 0.0119827, 0.0120006, 0.0120034, 0.0119933, 0.0119783", \
            "0.0122562, 0.0122942, 0.0123297, 0.0123586, 0.012379, 0.0123831, 0.0123729", \
            "0.0133323, 0.013368, 0.0134039, 0.0134379, 0.0134701, 0.0134903, 0.0134918", \
            "0.0159675, 0.0160015, 0.0160365, 0.0160719, 0.01611, 0.0161439, 0.0161593" \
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

/* Made by: tclsh char/characterise.tcl -corner tt -cells "camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2" -out build/lib/camux_tt_1p20V_25C.lib */
library (camux_tt_1p20V_25C) {
  comment : "camux, characterised with ngspice at process tt, 1.2 V, 25 C";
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
    cell_leakage_power : 197.87;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 179.791;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 206.524;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 175.708;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 221.208;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 194.475;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 202.441;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 188.041;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 214.774;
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
      capacitance : 0.00320023;
      rise_capacitance : 0.00320027;
      fall_capacitance : 0.00320019;
      max_transition : 1.28;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00300611;
      rise_capacitance : 0.00300683;
      fall_capacitance : 0.00300539;
      max_transition : 1.28;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0041601;
      rise_capacitance : 0.0041868;
      fall_capacitance : 0.00413341;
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
            "0.0793277, 0.0918857, 0.111624, 0.140807, 0.196732, 0.307297, 0.527767", \
            "0.087373, 0.0999079, 0.11968, 0.148844, 0.20477, 0.315348, 0.53582", \
            "0.102704, 0.115145, 0.134831, 0.164009, 0.219985, 0.330596, 0.551097", \
            "0.132571, 0.145231, 0.164884, 0.194, 0.250036, 0.360714, 0.581217", \
            "0.175776, 0.190234, 0.211137, 0.240856, 0.297127, 0.407765, 0.628272", \
            "0.232653, 0.250485, 0.274186, 0.305003, 0.361331, 0.472368, 0.69307", \
            "0.305574, 0.328081, 0.357424, 0.391868, 0.451216, 0.561885, 0.782239" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0249326, 0.0357204, 0.0563509, 0.0932506, 0.170834, 0.330082, 0.649637", \
            "0.02491, 0.035719, 0.056488, 0.0934283, 0.170919, 0.330102, 0.649654", \
            "0.0249044, 0.0357962, 0.0565282, 0.0936647, 0.171144, 0.330181, 0.6497", \
            "0.0279994, 0.0379517, 0.0575636, 0.0939046, 0.171526, 0.330328, 0.64983", \
            "0.0363726, 0.0460054, 0.0633925, 0.0974419, 0.173068, 0.33068, 0.649737", \
            "0.0491495, 0.0598839, 0.0748465, 0.105015, 0.176626, 0.332259, 0.650713", \
            "0.0675568, 0.0803716, 0.0955138, 0.121251, 0.185272, 0.335018, 0.652297" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.102476, 0.115843, 0.135375, 0.161696, 0.208918, 0.298562, 0.47459", \
            "0.109248, 0.122602, 0.142146, 0.168496, 0.215669, 0.305282, 0.481296", \
            "0.123197, 0.136512, 0.156037, 0.182372, 0.22977, 0.319427, 0.495414", \
            "0.152641, 0.165874, 0.185377, 0.211718, 0.259009, 0.348688, 0.524736", \
            "0.198624, 0.213463, 0.23431, 0.261727, 0.309132, 0.398713, 0.574733", \
            "0.25813, 0.275781, 0.299305, 0.328382, 0.376969, 0.468283, 0.645265", \
            "0.334204, 0.355764, 0.384166, 0.417019, 0.469276, 0.562162, 0.739152" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0272113, 0.0375738, 0.0546246, 0.081653, 0.136595, 0.251075, 0.486755", \
            "0.0272767, 0.037691, 0.0548055, 0.0819167, 0.13672, 0.2511, 0.486776", \
            "0.0274208, 0.0378414, 0.0549407, 0.081959, 0.137043, 0.251332, 0.486866", \
            "0.0290596, 0.038937, 0.0555414, 0.0823702, 0.137139, 0.251572, 0.487048", \
            "0.0370094, 0.0465104, 0.0618266, 0.0870463, 0.139726, 0.252498, 0.487087", \
            "0.0493648, 0.0593036, 0.0732702, 0.0963084, 0.146563, 0.257021, 0.489041", \
            "0.0668849, 0.0780277, 0.0923106, 0.11321, 0.158688, 0.262958, 0.492519" \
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
            "0.0763602, 0.0886385, 0.108124, 0.137117, 0.19292, 0.303421, 0.523843", \
            "0.0843358, 0.0965991, 0.116067, 0.145077, 0.200908, 0.311415, 0.53184", \
            "0.0998681, 0.112075, 0.131493, 0.160458, 0.216338, 0.326951, 0.547388", \
            "0.12967, 0.142248, 0.161744, 0.190705, 0.24662, 0.357263, 0.577768", \
            "0.172126, 0.186526, 0.207355, 0.236945, 0.293167, 0.403801, 0.62426", \
            "0.227681, 0.245526, 0.269226, 0.299981, 0.356245, 0.467223, 0.687936", \
            "0.298772, 0.321263, 0.350793, 0.385328, 0.443365, 0.553902, 0.774276" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0232295, 0.0338693, 0.0551227, 0.092528, 0.170558, 0.329909, 0.649517", \
            "0.0232287, 0.0338868, 0.0552596, 0.0926064, 0.170604, 0.329949, 0.649531", \
            "0.0233153, 0.0339894, 0.0553136, 0.0928908, 0.17084, 0.330078, 0.649573", \
            "0.0264955, 0.036205, 0.0564157, 0.0933481, 0.171075, 0.330338, 0.649747", \
            "0.0344612, 0.0435998, 0.0617205, 0.0965428, 0.172779, 0.330462, 0.649712", \
            "0.0465471, 0.056423, 0.0723249, 0.103318, 0.175975, 0.332203, 0.650619", \
            "0.0636982, 0.075588, 0.0917132, 0.118802, 0.183874, 0.334678, 0.652272" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.100361, 0.11378, 0.133378, 0.159739, 0.206747, 0.296093, 0.472008", \
            "0.107168, 0.120574, 0.140191, 0.1666, 0.213561, 0.302884, 0.478775", \
            "0.121051, 0.13442, 0.154018, 0.18042, 0.22758, 0.316923, 0.492807", \
            "0.150114, 0.163439, 0.182994, 0.209405, 0.256515, 0.345944, 0.521833", \
            "0.194918, 0.209824, 0.230731, 0.258225, 0.305681, 0.395181, 0.571087", \
            "0.252873, 0.270573, 0.294212, 0.323328, 0.372201, 0.463208, 0.640026", \
            "0.326876, 0.348527, 0.377076, 0.410007, 0.462536, 0.55478, 0.731506" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0266367, 0.0365355, 0.053422, 0.0804948, 0.135707, 0.25062, 0.486586", \
            "0.0267067, 0.0365605, 0.0535811, 0.0807192, 0.135815, 0.250637, 0.486606", \
            "0.0268029, 0.0367151, 0.0536595, 0.0808957, 0.136235, 0.250879, 0.486665", \
            "0.0282649, 0.0376358, 0.0542379, 0.0812122, 0.136331, 0.251237, 0.486881", \
            "0.0357302, 0.0446889, 0.0600719, 0.0856843, 0.138827, 0.252055, 0.486804", \
            "0.0472997, 0.0566474, 0.0708193, 0.0942803, 0.145198, 0.256282, 0.488798", \
            "0.063587, 0.0741713, 0.0889528, 0.110295, 0.156362, 0.261842, 0.492025" \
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
            "0.136019, 0.148731, 0.168604, 0.197947, 0.254037, 0.36473, 0.585308", \
            "0.145033, 0.157669, 0.177582, 0.206894, 0.262966, 0.37365, 0.594221", \
            "0.161991, 0.174594, 0.194458, 0.223768, 0.279873, 0.39055, 0.611097", \
            "0.192468, 0.20504, 0.224879, 0.254148, 0.310339, 0.421017, 0.641529", \
            "0.236844, 0.249541, 0.269441, 0.298795, 0.354917, 0.465615, 0.686231", \
            "0.296257, 0.309319, 0.329563, 0.359019, 0.41521, 0.526013, 0.746627", \
            "0.373064, 0.387024, 0.40797, 0.437906, 0.494384, 0.605256, 0.825868" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.021609, 0.032597, 0.0543714, 0.0922873, 0.170795, 0.330085, 0.649635", \
            "0.0216025, 0.0325897, 0.0545315, 0.0924375, 0.170872, 0.330121, 0.649651", \
            "0.0215953, 0.0326032, 0.0545208, 0.0925663, 0.171032, 0.330254, 0.64971", \
            "0.0216336, 0.0326162, 0.0546119, 0.0925068, 0.171489, 0.330437, 0.649848", \
            "0.0221439, 0.0330315, 0.0548923, 0.092907, 0.171396, 0.33055, 0.64983", \
            "0.0233636, 0.034157, 0.0557105, 0.0933819, 0.171594, 0.330373, 0.649817", \
            "0.0260136, 0.0366624, 0.0578129, 0.094867, 0.172541, 0.330796, 0.649896" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.155161, 0.168581, 0.188201, 0.214591, 0.261251, 0.350087, 0.525853", \
            "0.164343, 0.177777, 0.197433, 0.223862, 0.270507, 0.359322, 0.535092", \
            "0.181493, 0.194913, 0.214571, 0.241007, 0.28767, 0.376506, 0.552255", \
            "0.211826, 0.225241, 0.244882, 0.27131, 0.317995, 0.406871, 0.582617", \
            "0.256613, 0.270039, 0.289677, 0.316153, 0.36285, 0.451706, 0.627495", \
            "0.31977, 0.333361, 0.35316, 0.379762, 0.426588, 0.515526, 0.691286", \
            "0.407379, 0.421595, 0.442044, 0.469203, 0.516447, 0.605562, 0.781363" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0242872, 0.0338404, 0.0506692, 0.0780319, 0.13407, 0.250148, 0.486537", \
            "0.0242999, 0.0338561, 0.0508385, 0.0781974, 0.134181, 0.250197, 0.486585", \
            "0.0242986, 0.033871, 0.0507989, 0.0782583, 0.134561, 0.250419, 0.486692", \
            "0.024303, 0.0338672, 0.0508741, 0.0782896, 0.134518, 0.25073, 0.486848", \
            "0.0244478, 0.0340206, 0.0509451, 0.0784676, 0.134602, 0.250694, 0.486886", \
            "0.0250863, 0.0346308, 0.0515404, 0.0788445, 0.134824, 0.250796, 0.486877", \
            "0.027172, 0.036697, 0.0534506, 0.0804247, 0.135851, 0.251259, 0.486879" \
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
            "0.0706269, 0.0827693, 0.102157, 0.131103, 0.186882, 0.297368, 0.517781", \
            "0.0791475, 0.0912476, 0.110632, 0.139595, 0.195375, 0.305865, 0.526275", \
            "0.0941041, 0.106082, 0.125393, 0.154351, 0.210203, 0.320717, 0.541148", \
            "0.120731, 0.132995, 0.152432, 0.181422, 0.237342, 0.347992, 0.56841", \
            "0.15959, 0.173165, 0.193646, 0.223183, 0.279301, 0.390015, 0.610486", \
            "0.211316, 0.22766, 0.250485, 0.281208, 0.337668, 0.448428, 0.669024", \
            "0.278173, 0.298832, 0.326477, 0.360347, 0.418181, 0.529031, 0.749593" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0198827, 0.0311014, 0.0533416, 0.0916482, 0.170438, 0.329894, 0.649493", \
            "0.019797, 0.0311175, 0.0534964, 0.0917338, 0.170513, 0.329911, 0.649509", \
            "0.0196874, 0.0310318, 0.0534587, 0.0918713, 0.170705, 0.330057, 0.649586", \
            "0.0210713, 0.0320076, 0.0540108, 0.0921996, 0.171111, 0.330237, 0.649734", \
            "0.0252856, 0.0358414, 0.0569483, 0.0938806, 0.17201, 0.330616, 0.649799", \
            "0.0332096, 0.0438116, 0.0632856, 0.0981881, 0.174053, 0.331507, 0.650357", \
            "0.0454128, 0.0575237, 0.0762988, 0.107796, 0.179007, 0.333753, 0.651542" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0895129, 0.102759, 0.122206, 0.148496, 0.195216, 0.284248, 0.460248", \
            "0.0968759, 0.110079, 0.129547, 0.15586, 0.202575, 0.291612, 0.467628", \
            "0.109925, 0.122996, 0.142346, 0.168613, 0.215358, 0.304434, 0.480457", \
            "0.134316, 0.1474, 0.166706, 0.192993, 0.239763, 0.328899, 0.504992", \
            "0.170504, 0.184697, 0.205145, 0.232326, 0.279824, 0.369175, 0.545309", \
            "0.21935, 0.235633, 0.258202, 0.287009, 0.335728, 0.425728, 0.602224", \
            "0.283288, 0.302944, 0.329422, 0.361437, 0.412693, 0.50388, 0.680406" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0232078, 0.0328912, 0.0500005, 0.0776694, 0.134022, 0.250288, 0.486738", \
            "0.0231121, 0.0328484, 0.0500884, 0.0778785, 0.1341, 0.250323, 0.486757", \
            "0.0228745, 0.0326486, 0.0499652, 0.0778356, 0.134377, 0.250502, 0.48687", \
            "0.0236606, 0.0331826, 0.0502081, 0.077907, 0.134397, 0.250845, 0.487034", \
            "0.0273099, 0.0368456, 0.0536669, 0.080729, 0.136159, 0.251576, 0.487265", \
            "0.0342816, 0.0438673, 0.0601957, 0.0863008, 0.140219, 0.253922, 0.488553", \
            "0.0453336, 0.0559715, 0.072253, 0.097029, 0.148234, 0.258376, 0.490848" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00803342, 0.0081552, 0.00831975, 0.00844658, 0.00853875, 0.00859408, 0.00862773", \
            "0.00793783, 0.0080513, 0.00819275, 0.00832313, 0.00842388, 0.00848605, 0.00852275", \
            "0.0078452, 0.00793485, 0.0080561, 0.0081607, 0.00827755, 0.00836248, 0.00841233", \
            "0.00784101, 0.00789097, 0.0079779, 0.0080691, 0.00815938, 0.00828285, 0.00835503", \
            "0.00809495, 0.00809448, 0.00814128, 0.00819388, 0.0082735, 0.00841123, 0.0085004", \
            "0.00886742, 0.00879105, 0.00877433, 0.00880268, 0.0088693, 0.00895813, 0.00905905", \
            "0.0107405, 0.0105452, 0.0104376, 0.0103913, 0.0103808, 0.0104714, 0.0105526" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00696628, 0.00710382, 0.00725819, 0.00737499, 0.0074648, 0.00752185, 0.00755703", \
            "0.00687706, 0.00698384, 0.00713619, 0.00726869, 0.00734472, 0.00740336, 0.00744145", \
            "0.00679834, 0.00688552, 0.00702064, 0.00714404, 0.00725497, 0.00729703, 0.00733959", \
            "0.00682817, 0.00687677, 0.00697967, 0.0070947, 0.00720886, 0.00729684, 0.00732148", \
            "0.00713377, 0.0071205, 0.00717325, 0.00725858, 0.00736879, 0.00746948, 0.00750783", \
            "0.00795505, 0.00785518, 0.00783913, 0.00788433, 0.00796903, 0.00804103, 0.0081051", \
            "0.00985591, 0.00962385, 0.0095054, 0.00947728, 0.0095116, 0.0095751, 0.00961113" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00662709, 0.00674267, 0.00689983, 0.00701901, 0.00710458, 0.00715468, 0.00718276", \
            "0.00653296, 0.00664067, 0.00677244, 0.00689932, 0.00699552, 0.00705238, 0.00708396", \
            "0.00643715, 0.00652314, 0.00663669, 0.0067328, 0.00684998, 0.00693139, 0.00697647", \
            "0.00642999, 0.00647694, 0.00655864, 0.00664398, 0.00673139, 0.00685434, 0.00692184", \
            "0.00667843, 0.00667829, 0.00672171, 0.00677298, 0.00684311, 0.00698268, 0.00706846", \
            "0.00744585, 0.00737343, 0.0073541, 0.00737643, 0.00744348, 0.00753203, 0.00763175", \
            "0.00931021, 0.0091251, 0.00901965, 0.00897188, 0.0089544, 0.00905323, 0.0091329" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00799584, 0.0081393, 0.0082915, 0.00840935, 0.00850145, 0.0085595, 0.00859605", \
            "0.00791593, 0.00802215, 0.00817555, 0.00830898, 0.0083856, 0.0084458, 0.00848503", \
            "0.00783619, 0.00792478, 0.00806213, 0.0081923, 0.0083094, 0.00834478, 0.0083883", \
            "0.00786666, 0.0079178, 0.00802435, 0.0081431, 0.00826123, 0.00834668, 0.00837083", \
            "0.008176, 0.00816425, 0.00822278, 0.00830885, 0.00842465, 0.00852183, 0.00855725", \
            "0.00899585, 0.0089007, 0.00889153, 0.00893833, 0.00903633, 0.009101, 0.00916495", \
            "0.0108939, 0.0106685, 0.0105573, 0.010535, 0.0105797, 0.010643, 0.0106792" \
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
            "0.0132051, 0.0133569, 0.013551, 0.0137205, 0.013864, 0.0139601, 0.0140253", \
            "0.0131416, 0.0132706, 0.0134421, 0.0136117, 0.0137536, 0.0138482, 0.0139121", \
            "0.0130518, 0.0131633, 0.0133236, 0.0134602, 0.0136068, 0.013706, 0.0137709", \
            "0.0129871, 0.013084, 0.0132267, 0.0133574, 0.0134651, 0.0135844, 0.0136531", \
            "0.0130722, 0.0131516, 0.0132714, 0.0133891, 0.0134918, 0.0136167, 0.0136884", \
            "0.013489, 0.0135489, 0.0136541, 0.0137606, 0.0138633, 0.0139709, 0.0140531", \
            "0.0146455, 0.0146788, 0.0147589, 0.0148402, 0.0149215, 0.0150643, 0.0151437" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0134335, 0.0136927, 0.0138697, 0.014009, 0.0141121, 0.0141673, 0.014195", \
            "0.0134483, 0.0135756, 0.0137516, 0.0139071, 0.0139922, 0.0140498, 0.0140812", \
            "0.0133108, 0.0134144, 0.0135832, 0.0137331, 0.0138542, 0.0138777, 0.0139098", \
            "0.013204, 0.0132989, 0.0134562, 0.0135992, 0.0137109, 0.0137716, 0.0137748", \
            "0.0132516, 0.0133343, 0.0134758, 0.0136113, 0.013722, 0.0137883, 0.0137911", \
            "0.0136281, 0.0136967, 0.0138216, 0.013954, 0.0140673, 0.014124, 0.0141441", \
            "0.0147168, 0.0147591, 0.014861, 0.0149826, 0.0150965, 0.015179, 0.0151909" \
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
            "0.0103748, 0.0105133, 0.010681, 0.0108022, 0.0108904, 0.0109458, 0.0109809", \
            "0.0102495, 0.0103792, 0.0105254, 0.0106548, 0.0107498, 0.0108095, 0.0108462", \
            "0.0101412, 0.0102495, 0.0103815, 0.01049, 0.0106014, 0.0106795, 0.0107256", \
            "0.0101307, 0.010206, 0.0103141, 0.0104144, 0.0105056, 0.0106235, 0.0106887", \
            "0.0103882, 0.0104258, 0.0105034, 0.0105767, 0.0106588, 0.0108011, 0.0108846", \
            "0.01134, 0.0113236, 0.0113481, 0.0114011, 0.0114908, 0.0115938, 0.0116977", \
            "0.0139922, 0.0138918, 0.0138431, 0.013846, 0.0138685, 0.0139891, 0.0140858" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0102516, 0.010406, 0.0105866, 0.0107227, 0.0108346, 0.0109165, 0.0109802", \
            "0.010145, 0.0102814, 0.0104645, 0.0106108, 0.0107077, 0.0107904, 0.0108544", \
            "0.0100808, 0.0101981, 0.010363, 0.010506, 0.0106305, 0.0106913, 0.0107568", \
            "0.0101317, 0.0102145, 0.0103485, 0.0104839, 0.0106123, 0.0107136, 0.0107541", \
            "0.0104707, 0.0105078, 0.0106026, 0.0107126, 0.010844, 0.0109539, 0.0110027", \
            "0.0115509, 0.011526, 0.011564, 0.0116459, 0.0117592, 0.0118384, 0.0119171", \
            "0.0143441, 0.0142249, 0.014189, 0.0142188, 0.0143017, 0.0143798, 0.0144418" \
          );
        }
      }
    }
  }
  cell (camux_ebufn_2) {
    area : 16.128;
    /* netlist build/extracted/camux_ebufn_2.spice */
    cell_leakage_power : 179.41;
    leakage_power () {
      when : "!A&!TE_B";
      value : 219.68;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 143.378;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 169.062;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 185.518;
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
      capacitance : 0.00232078;
      rise_capacitance : 0.00231896;
      fall_capacitance : 0.00232261;
      max_transition : 1.28;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00461484;
      rise_capacitance : 0.00470704;
      fall_capacitance : 0.00452264;
      max_transition : 1.28;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00284386;
      rise_capacitance : 0.00284371;
      fall_capacitance : 0.002844;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0919641, 0.114951, 0.151325, 0.21044, 0.32765, 0.561331, 1.0282", \
            "0.101364, 0.124316, 0.160692, 0.219813, 0.337046, 0.570729, 1.0376", \
            "0.119319, 0.142202, 0.178564, 0.237741, 0.355035, 0.588746, 1.05563", \
            "0.153629, 0.176501, 0.212844, 0.272056, 0.38945, 0.62325, 1.09016", \
            "0.205796, 0.229664, 0.266227, 0.325397, 0.442749, 0.676595, 1.14356", \
            "0.27713, 0.30357, 0.341271, 0.400469, 0.517741, 0.751477, 1.21842", \
            "0.371899, 0.403009, 0.444144, 0.504387, 0.621222, 0.854705, 1.32146" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0292053, 0.0566096, 0.10466, 0.185862, 0.348849, 0.674936, 1.32701", \
            "0.0292081, 0.0566396, 0.104754, 0.185951, 0.34889, 0.674953, 1.32702", \
            "0.0292203, 0.056652, 0.10478, 0.186158, 0.349036, 0.675045, 1.32706", \
            "0.0297339, 0.0568295, 0.104865, 0.186178, 0.349171, 0.675163, 1.32709", \
            "0.0335856, 0.0593312, 0.105919, 0.186386, 0.349278, 0.675188, 1.32709", \
            "0.0416319, 0.0658022, 0.109535, 0.187952, 0.349676, 0.675251, 1.32711", \
            "0.0554084, 0.0789489, 0.11942, 0.192804, 0.350963, 0.675789, 1.32738" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0944335, 0.113504, 0.141339, 0.184732, 0.269465, 0.437563, 0.772825", \
            "0.103508, 0.122512, 0.150335, 0.193722, 0.278427, 0.446519, 0.78178", \
            "0.120925, 0.139854, 0.167651, 0.211037, 0.295766, 0.463854, 0.799102", \
            "0.1543, 0.173284, 0.201146, 0.244569, 0.329333, 0.497464, 0.832734", \
            "0.204608, 0.224903, 0.25357, 0.297365, 0.382167, 0.550309, 0.885605", \
            "0.270542, 0.293574, 0.324135, 0.368876, 0.453973, 0.622146, 0.957359", \
            "0.352795, 0.380532, 0.414984, 0.46208, 0.547942, 0.715828, 1.05107" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0252719, 0.0451224, 0.0777893, 0.132737, 0.243851, 0.466981, 0.91333", \
            "0.0252576, 0.0450951, 0.0779259, 0.132841, 0.243917, 0.467015, 0.913345", \
            "0.0252821, 0.0451027, 0.0778664, 0.132961, 0.244129, 0.467154, 0.913417", \
            "0.0257871, 0.0454303, 0.0780968, 0.13302, 0.244169, 0.467357, 0.913543", \
            "0.0299261, 0.0488928, 0.0803426, 0.134137, 0.244387, 0.467368, 0.9135", \
            "0.0381501, 0.0564348, 0.0860892, 0.137637, 0.246047, 0.467907, 0.913534", \
            "0.0521669, 0.0704893, 0.0981734, 0.145948, 0.24997, 0.469087, 0.914254" \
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
            "0.021013, 0.0402603, 0.0771687, 0.136167, 0.253302, 0.486942, 0.953791", \
            "0.0285628, 0.0481879, 0.0850485, 0.144059, 0.261186, 0.49482, 0.961672", \
            "0.0366209, 0.0629752, 0.0996918, 0.15867, 0.275826, 0.509453, 0.976286", \
            "0.0436737, 0.0831697, 0.129123, 0.187987, 0.305151, 0.538767, 1.00558", \
            "0.0435428, 0.103956, 0.171872, 0.246227, 0.364158, 0.597664, 1.06441", \
            "0.0202422, 0.114261, 0.217039, 0.327315, 0.479933, 0.716099, 1.18254", \
            "-0.065078, 0.0853757, 0.240266, 0.410426, 0.637555, 0.946653, 1.41958" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0149006, 0.0487109, 0.100375, 0.184579, 0.348817, 0.674935, 1.32701", \
            "0.0188023, 0.0487689, 0.100303, 0.18454, 0.348849, 0.674956, 1.32702", \
            "0.0273669, 0.0545714, 0.100912, 0.184331, 0.349036, 0.675037, 1.32706", \
            "0.0414316, 0.0741192, 0.112983, 0.187165, 0.348955, 0.675115, 1.32714", \
            "0.0654479, 0.108208, 0.153259, 0.214606, 0.356855, 0.675171, 1.3271", \
            "0.107517, 0.165002, 0.226336, 0.295669, 0.415947, 0.690863, 1.32714", \
            "0.182833, 0.257757, 0.347252, 0.440352, 0.582919, 0.808903, 1.35824" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0542296, 0.0720295, 0.0983849, 0.140951, 0.225263, 0.39307, 0.728089", \
            "0.0631765, 0.0810238, 0.107406, 0.149974, 0.23429, 0.402094, 0.737118", \
            "0.0802173, 0.0981526, 0.124522, 0.167093, 0.251407, 0.4192, 0.754221", \
            "0.106657, 0.126198, 0.153011, 0.195456, 0.279668, 0.44743, 0.782411", \
            "0.140399, 0.163323, 0.191344, 0.234201, 0.318307, 0.485863, 0.820699", \
            "0.180842, 0.209598, 0.240504, 0.283856, 0.368091, 0.535769, 0.870227", \
            "0.226934, 0.264667, 0.301939, 0.347994, 0.431952, 0.599236, 0.934211" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0565643, 0.0445506, 0.0762269, 0.131716, 0.2436, 0.46697, 0.91333", \
            "0.0495878, 0.0445336, 0.0763273, 0.131855, 0.243675, 0.467005, 0.913347", \
            "0.032165, 0.0448979, 0.0764157, 0.131938, 0.243854, 0.467114, 0.913399", \
            "0.0329461, 0.0469234, 0.0773028, 0.132294, 0.244016, 0.467389, 0.913526", \
            "0.0388737, 0.0512036, 0.0794062, 0.132937, 0.243697, 0.467401, 0.913496", \
            "0.0505252, 0.0614831, 0.0857484, 0.134968, 0.244252, 0.46706, 0.913255", \
            "0.0690764, 0.0801641, 0.101307, 0.144169, 0.246714, 0.467041, 0.913271" \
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
            "0.0802853, 0.125136, 0.188154, 0.290718, 0.500436, 0.926829, 1.78527", \
            "0.0883718, 0.1318, 0.196756, 0.300898, 0.511006, 0.937048, 1.79497", \
            "0.0993159, 0.140776, 0.20739, 0.313981, 0.525537, 0.951589, 1.80915", \
            "0.117891, 0.156369, 0.222766, 0.331036, 0.544399, 0.971217, 1.82844", \
            "0.1463, 0.187024, 0.247096, 0.353744, 0.568394, 0.996098, 1.85316", \
            "0.184693, 0.227008, 0.289142, 0.390647, 0.598836, 1.02681, 1.88396", \
            "0.239604, 0.275967, 0.34143, 0.442171, 0.647499, 1.06518, 1.92163" \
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
            "0.0303748, 0.0668659, 0.138509, 0.25073, 0.471046, 0.909312, 1.78455", \
            "0.0337548, 0.0593866, 0.131431, 0.244983, 0.466339, 0.905216, 1.7808", \
            "0.0308667, 0.0597907, 0.121217, 0.235313, 0.457472, 0.897023, 1.77302", \
            "0.0273376, 0.0588319, 0.106929, 0.220984, 0.442263, 0.881719, 1.7578", \
            "0.0216819, 0.0570634, 0.106071, 0.199143, 0.419925, 0.855584, 1.7298", \
            "0.00878148, 0.0511306, 0.107301, 0.188264, 0.389551, 0.817509, 1.68212", \
            "-0.0199772, 0.0311113, 0.0993169, 0.192746, 0.36893, 0.770514, 1.61209" \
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
            "0.0116665, 0.0118833, 0.0120454, 0.0121498, 0.0122211, 0.0122555, 0.0122414", \
            "0.011617, 0.0118001, 0.0119545, 0.0120664, 0.0121429, 0.0121808, 0.0121709", \
            "0.0115569, 0.0117055, 0.0118285, 0.0119455, 0.0120551, 0.0121087, 0.0121088", \
            "0.0115119, 0.0116346, 0.0117435, 0.0118386, 0.0119763, 0.0120733, 0.0120996", \
            "0.0116151, 0.0117187, 0.011813, 0.0119069, 0.0120517, 0.0121695, 0.0122309", \
            "0.0120496, 0.0121162, 0.0122014, 0.0122858, 0.0124186, 0.0125495, 0.0126401", \
            "0.013269, 0.0132427, 0.0132709, 0.0133268, 0.0134527, 0.013573, 0.0136715" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0128679, 0.0131854, 0.0134019, 0.0135551, 0.0136926, 0.0138109, 0.0139179", \
            "0.0128839, 0.0131457, 0.013338, 0.0134794, 0.0136086, 0.0137246, 0.0138328", \
            "0.0128947, 0.0131067, 0.0132785, 0.0134085, 0.013526, 0.0136513, 0.013758", \
            "0.0129184, 0.0130908, 0.0132476, 0.0133782, 0.013492, 0.0136249, 0.0137375", \
            "0.0131093, 0.0132386, 0.0133728, 0.013503, 0.0136216, 0.0137589, 0.0138736", \
            "0.0136612, 0.01373, 0.0138272, 0.0139434, 0.0140486, 0.0141872, 0.0143056", \
            "0.0150428, 0.0149877, 0.0150098, 0.0150708, 0.0151648, 0.0152906, 0.015396" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00828817, 0.0086267, 0.00876925, 0.00884622, 0.0088977, 0.00892282, 0.00890536", \
            "0.0080086, 0.00832805, 0.00851371, 0.00862752, 0.0087027, 0.0087442, 0.00873751", \
            "0.00790236, 0.00813951, 0.0083088, 0.00844952, 0.00857224, 0.00863933, 0.00865141", \
            "0.00802947, 0.00816584, 0.00828522, 0.00839924, 0.00855808, 0.0086772, 0.00872184", \
            "0.00857097, 0.00858204, 0.00863228, 0.00869096, 0.00884334, 0.00898971, 0.00908064", \
            "0.00993228, 0.00976268, 0.00971657, 0.00973521, 0.0097946, 0.00993176, 0.0100499", \
            "0.0129451, 0.0125391, 0.0123453, 0.0122735, 0.0122587, 0.0122917, 0.0123937" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0108362, 0.0111679, 0.0112747, 0.0112913, 0.0112977, 0.0113169, 0.0113539", \
            "0.0106862, 0.0109815, 0.0111044, 0.0111389, 0.0111458, 0.0111561, 0.0111877", \
            "0.0105727, 0.0108267, 0.0109646, 0.0110291, 0.0110466, 0.0110668, 0.0110899", \
            "0.0106146, 0.0108386, 0.0109773, 0.0110645, 0.011104, 0.01114, 0.0111593", \
            "0.0109694, 0.0111577, 0.0112935, 0.0113844, 0.0114417, 0.0115039, 0.0115254", \
            "0.0119616, 0.0121188, 0.0122315, 0.0123365, 0.0124402, 0.0124781, 0.0125188", \
            "0.0143428, 0.0144719, 0.0145811, 0.0146714, 0.0147681, 0.0148308, 0.0148829" \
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

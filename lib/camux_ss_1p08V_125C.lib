/* Made by: tclsh char/characterise.tcl -corner ss -cells "camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2" -out build/lib/camux_ss_1p08V_125C.lib */
library (camux_ss_1p08V_125C) {
  comment : "camux, characterised with ngspice at process ss, 1.08 V, 125 C";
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
      capacitance : 0.00307706;
      rise_capacitance : 0.0030772;
      fall_capacitance : 0.00307692;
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
            "0.0257953, 0.0395463, 0.0659422, 0.109345, 0.19576, 0.36835, 0.713404", \
            "0.0351945, 0.0487807, 0.0753274, 0.118873, 0.205403, 0.37807, 0.723161", \
            "0.0493006, 0.0667716, 0.0931736, 0.136859, 0.223501, 0.396253, 0.741398", \
            "0.0677215, 0.0947627, 0.129338, 0.173119, 0.259813, 0.432659, 0.777873", \
            "0.0906899, 0.132028, 0.185402, 0.244675, 0.332852, 0.505684, 0.850936", \
            "0.1177, 0.179112, 0.260492, 0.35189, 0.474973, 0.652604, 0.997738", \
            "0.14798, 0.235386, 0.355756, 0.494879, 0.68441, 0.935531, 1.29211" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0171951, 0.035704, 0.0727363, 0.134488, 0.258008, 0.505053, 0.999183", \
            "0.0193423, 0.0358039, 0.0728704, 0.134584, 0.258058, 0.505085, 0.999174", \
            "0.0293619, 0.0415632, 0.0738373, 0.134965, 0.258252, 0.505168, 0.999249", \
            "0.0465883, 0.0618217, 0.0861932, 0.137843, 0.258595, 0.505288, 0.999333", \
            "0.0734388, 0.0967355, 0.12659, 0.165965, 0.267014, 0.505342, 0.999311", \
            "0.114519, 0.151162, 0.196729, 0.247442, 0.325865, 0.524016, 0.999274", \
            "0.178702, 0.23389, 0.305788, 0.383755, 0.488255, 0.645271, 1.0389" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0240247, 0.0356873, 0.0580697, 0.0949076, 0.168313, 0.314951, 0.608133", \
            "0.0336426, 0.0452478, 0.067773, 0.104682, 0.178165, 0.324849, 0.618059", \
            "0.0475812, 0.0634136, 0.0861241, 0.123195, 0.196685, 0.343407, 0.636644", \
            "0.0666942, 0.091266, 0.122701, 0.16043, 0.233959, 0.380582, 0.673776", \
            "0.0919941, 0.129772, 0.178439, 0.232299, 0.309098, 0.455682, 0.748892", \
            "0.124724, 0.181402, 0.25616, 0.339682, 0.451961, 0.607096, 0.899853", \
            "0.166223, 0.248387, 0.360576, 0.488418, 0.66185, 0.890722, 1.20279" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.013661, 0.0284457, 0.0579722, 0.107175, 0.205616, 0.402518, 0.796361", \
            "0.0159689, 0.0286827, 0.0581258, 0.107243, 0.205676, 0.402556, 0.796358", \
            "0.0255877, 0.0349215, 0.0594699, 0.107521, 0.205899, 0.40263, 0.796442", \
            "0.0418172, 0.0544646, 0.0727734, 0.112141, 0.20614, 0.402872, 0.796489", \
            "0.0679357, 0.0876397, 0.112345, 0.142265, 0.217564, 0.402867, 0.796556", \
            "0.10882, 0.140505, 0.179054, 0.220843, 0.280391, 0.427534, 0.796524", \
            "0.173107, 0.222638, 0.284871, 0.35071, 0.437218, 0.556986, 0.84822" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00130338, 0.00141876, 0.0014954, 0.00153443, 0.00155756, 0.00157003, 0.00157593", \
            "0.00122075, 0.00132142, 0.00142156, 0.00148659, 0.00152989, 0.00155501, 0.00156819", \
            "0.00118688, 0.00124919, 0.00133405, 0.00141507, 0.00148348, 0.00152779, 0.00155256", \
            "0.00121781, 0.00123343, 0.00127418, 0.00133046, 0.00141522, 0.00148183, 0.00152465", \
            "0.00137157, 0.00132528, 0.00130762, 0.00130739, 0.00135875, 0.00142588, 0.00148243", \
            "0.00178582, 0.00164867, 0.0015303, 0.00145934, 0.00140525, 0.00141937, 0.00145976", \
            "0.00276721, 0.00248214, 0.00219424, 0.00196975, 0.00176598, 0.00160865, 0.00153991" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0013249, 0.00144007, 0.00150177, 0.00153383, 0.00155275, 0.00156282, 0.00156808", \
            "0.00122879, 0.00134634, 0.00144443, 0.0014919, 0.00152519, 0.00154559, 0.00155613", \
            "0.00118106, 0.00126159, 0.0013637, 0.00144941, 0.0014886, 0.00151657, 0.00153641", \
            "0.00120716, 0.00123341, 0.00129414, 0.00137036, 0.00144638, 0.00146669, 0.00149484", \
            "0.00136861, 0.00132553, 0.00131394, 0.00133291, 0.00138781, 0.00141569, 0.00145826", \
            "0.00180241, 0.00166656, 0.00154784, 0.00148447, 0.00144281, 0.00144129, 0.0014743", \
            "0.00281585, 0.00254723, 0.0022664, 0.00203461, 0.00182956, 0.0016523, 0.00158243" \
          );
        }
      }
    }
  }
  cell (camux_mux2_1) {
    area : 14.5152;
    /* netlist build/extracted/camux_mux2_1.spice */
    cell_leakage_power : 926.411;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 681.578;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 889.638;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 745.053;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 1291.06;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 1083;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 953.012;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 779.933;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 988.011;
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
      capacitance : 0.00308653;
      rise_capacitance : 0.0030996;
      fall_capacitance : 0.00307345;
      max_transition : 1.28;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00289627;
      rise_capacitance : 0.00290732;
      fall_capacitance : 0.00288522;
      max_transition : 1.28;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00398612;
      rise_capacitance : 0.00401307;
      fall_capacitance : 0.00395918;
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
            "0.127876, 0.147537, 0.178442, 0.224163, 0.311821, 0.485151, 0.83074", \
            "0.136223, 0.155942, 0.186917, 0.232607, 0.320247, 0.493558, 0.839142", \
            "0.151736, 0.171408, 0.202324, 0.248036, 0.335699, 0.509046, 0.854636", \
            "0.183512, 0.203025, 0.233824, 0.279477, 0.367264, 0.540646, 0.886293", \
            "0.243127, 0.263629, 0.294819, 0.34049, 0.428149, 0.601585, 0.947323", \
            "0.327746, 0.351979, 0.38581, 0.432756, 0.521172, 0.694582, 1.04013", \
            "0.439367, 0.470495, 0.510678, 0.560644, 0.650483, 0.823958, 1.16982" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0404886, 0.057007, 0.0884692, 0.14517, 0.264912, 0.511181, 1.0051", \
            "0.0404682, 0.0571284, 0.088723, 0.145289, 0.264928, 0.5112, 1.00511", \
            "0.040426, 0.0571418, 0.0888883, 0.145651, 0.265095, 0.511288, 1.00516", \
            "0.0406157, 0.0574179, 0.0890856, 0.14573, 0.265454, 0.511467, 1.00524", \
            "0.0483677, 0.0633456, 0.0921479, 0.146894, 0.265761, 0.511435, 1.00517", \
            "0.0653985, 0.0801493, 0.104653, 0.155173, 0.269401, 0.512326, 1.0052", \
            "0.0911274, 0.108804, 0.129865, 0.172274, 0.277867, 0.515714, 1.00739" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.160413, 0.181735, 0.213107, 0.255965, 0.334913, 0.48424, 0.778616", \
            "0.167342, 0.188598, 0.219988, 0.262843, 0.34158, 0.490867, 0.785226", \
            "0.181314, 0.202561, 0.233979, 0.27687, 0.355666, 0.504892, 0.799223", \
            "0.211459, 0.232599, 0.263937, 0.306819, 0.386119, 0.535365, 0.82967", \
            "0.271991, 0.29347, 0.324952, 0.367862, 0.446525, 0.595803, 0.890078", \
            "0.359795, 0.384717, 0.419157, 0.464202, 0.544074, 0.69396, 0.988137", \
            "0.472896, 0.503618, 0.543813, 0.592566, 0.67619, 0.82817, 1.1243" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0439144, 0.0606395, 0.088356, 0.132855, 0.224215, 0.415004, 0.807122", \
            "0.0441918, 0.06095, 0.0886701, 0.132999, 0.224267, 0.415015, 0.807132", \
            "0.0444698, 0.06117, 0.0888904, 0.133442, 0.224508, 0.415127, 0.807161", \
            "0.0448904, 0.0616536, 0.0892338, 0.133661, 0.224717, 0.41535, 0.80727", \
            "0.0506466, 0.0659098, 0.0916121, 0.134753, 0.225453, 0.41547, 0.807252", \
            "0.0670261, 0.0820364, 0.105171, 0.145355, 0.23195, 0.417886, 0.80732", \
            "0.0926564, 0.109085, 0.129805, 0.164799, 0.244917, 0.426257, 0.8113" \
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
            "0.122274, 0.141486, 0.171978, 0.217411, 0.304869, 0.478071, 0.823546", \
            "0.130345, 0.149591, 0.180128, 0.225532, 0.312994, 0.486196, 0.83167", \
            "0.145913, 0.165127, 0.195571, 0.241029, 0.328545, 0.501774, 0.847252", \
            "0.178294, 0.197397, 0.227792, 0.273152, 0.360802, 0.534101, 0.879627", \
            "0.237442, 0.25783, 0.288859, 0.334322, 0.421851, 0.595222, 0.940863", \
            "0.320417, 0.344658, 0.378425, 0.42519, 0.513455, 0.686836, 1.03226", \
            "0.429045, 0.460318, 0.500685, 0.550651, 0.639156, 0.81262, 1.15886" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0373765, 0.053533, 0.0861987, 0.143872, 0.264407, 0.51083, 1.00483", \
            "0.0373642, 0.0536144, 0.086417, 0.143966, 0.264423, 0.510839, 1.00484", \
            "0.0373639, 0.0536672, 0.0866093, 0.144159, 0.264592, 0.510938, 1.00489", \
            "0.0377829, 0.0540633, 0.0868259, 0.144474, 0.264968, 0.511019, 1.00497", \
            "0.0454879, 0.0598183, 0.0899098, 0.145907, 0.265056, 0.511109, 1.0049", \
            "0.0616337, 0.0750893, 0.101167, 0.153134, 0.268773, 0.512088, 1.00496", \
            "0.0860479, 0.101556, 0.124088, 0.168719, 0.276227, 0.515356, 1.00719" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.156817, 0.178201, 0.209705, 0.252619, 0.330985, 0.479824, 0.773977", \
            "0.163827, 0.18522, 0.216725, 0.259643, 0.337875, 0.48668, 0.780819", \
            "0.177825, 0.199191, 0.230712, 0.2737, 0.35197, 0.500713, 0.794826", \
            "0.207676, 0.228938, 0.260396, 0.303428, 0.382076, 0.530828, 0.82492", \
            "0.267069, 0.288753, 0.32038, 0.363447, 0.441832, 0.590615, 0.884743", \
            "0.35234, 0.37743, 0.411991, 0.457165, 0.537357, 0.686776, 0.980776", \
            "0.462027, 0.492905, 0.533351, 0.582211, 0.666058, 0.817221, 1.11309" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0429929, 0.0587255, 0.0861816, 0.130867, 0.222777, 0.414353, 0.806767", \
            "0.0431839, 0.0589752, 0.0863877, 0.13104, 0.222835, 0.41437, 0.806779", \
            "0.0433674, 0.0591259, 0.0866449, 0.131365, 0.223111, 0.41444, 0.806828", \
            "0.0436674, 0.0595078, 0.0868689, 0.131513, 0.223413, 0.414644, 0.806894", \
            "0.0489683, 0.0631881, 0.0890009, 0.132729, 0.223914, 0.414741, 0.806933", \
            "0.0643016, 0.0779535, 0.101458, 0.142489, 0.230182, 0.417275, 0.806974", \
            "0.0882696, 0.102935, 0.1241, 0.160451, 0.241944, 0.42469, 0.811029" \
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
            "0.214598, 0.237663, 0.269166, 0.315229, 0.403238, 0.576843, 0.922648", \
            "0.227189, 0.247417, 0.278699, 0.324692, 0.412639, 0.586216, 0.932014", \
            "0.245471, 0.265304, 0.296472, 0.342474, 0.430367, 0.603895, 0.949682", \
            "0.281086, 0.300841, 0.331951, 0.37788, 0.465796, 0.63929, 0.985047", \
            "0.342456, 0.362187, 0.393234, 0.439081, 0.527003, 0.700516, 1.04629", \
            "0.430877, 0.450866, 0.482083, 0.528036, 0.615986, 0.789515, 1.13532", \
            "0.549822, 0.570628, 0.60254, 0.648818, 0.736936, 0.910475, 1.25632" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0344958, 0.0512413, 0.0848817, 0.143529, 0.264912, 0.511165, 1.00508", \
            "0.0345107, 0.0513311, 0.0851391, 0.143611, 0.264947, 0.511194, 1.0051", \
            "0.0345186, 0.0513362, 0.0851624, 0.143975, 0.265048, 0.511277, 1.00516", \
            "0.034517, 0.0513739, 0.085112, 0.144135, 0.265425, 0.51146, 1.00524", \
            "0.0346179, 0.0514469, 0.0852964, 0.143874, 0.265436, 0.511438, 1.0052", \
            "0.0356038, 0.0523644, 0.0860218, 0.144512, 0.265524, 0.511506, 1.0052", \
            "0.0381629, 0.0545921, 0.0876999, 0.145793, 0.265951, 0.511607, 1.00527" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.247227, 0.268566, 0.300096, 0.343065, 0.420134, 0.568267, 0.862139", \
            "0.256838, 0.278217, 0.30977, 0.352744, 0.429801, 0.577931, 0.87183", \
            "0.274795, 0.296159, 0.327775, 0.37082, 0.447848, 0.595965, 0.889865", \
            "0.31075, 0.332109, 0.363724, 0.406764, 0.483822, 0.631949, 0.925845", \
            "0.3729, 0.394249, 0.425819, 0.468854, 0.545965, 0.694083, 0.987999", \
            "0.465098, 0.486536, 0.518186, 0.561239, 0.638465, 0.78664, 1.08058", \
            "0.597039, 0.618947, 0.651017, 0.694509, 0.771947, 0.920192, 1.21415" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0389899, 0.0542124, 0.0817303, 0.127051, 0.220557, 0.413961, 0.806581", \
            "0.0390402, 0.0544245, 0.0820413, 0.127247, 0.220625, 0.414019, 0.806668", \
            "0.039079, 0.0543936, 0.0820791, 0.127475, 0.220838, 0.414095, 0.806762", \
            "0.0390503, 0.054406, 0.0821648, 0.127582, 0.221187, 0.414337, 0.806886", \
            "0.0390781, 0.0544123, 0.0821979, 0.127536, 0.221178, 0.414382, 0.806881", \
            "0.0395022, 0.0548292, 0.0824737, 0.127888, 0.221168, 0.414373, 0.806926", \
            "0.0412083, 0.0564646, 0.0839026, 0.128924, 0.221995, 0.414565, 0.806956" \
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
            "0.112304, 0.131284, 0.161633, 0.206986, 0.294404, 0.467577, 0.813022", \
            "0.121823, 0.140842, 0.171227, 0.216562, 0.303963, 0.477131, 0.822571", \
            "0.138379, 0.157319, 0.187645, 0.232985, 0.320459, 0.493629, 0.839067", \
            "0.170009, 0.188748, 0.218948, 0.264298, 0.351859, 0.525112, 0.87058", \
            "0.225028, 0.244652, 0.275407, 0.320962, 0.408522, 0.58188, 0.927469", \
            "0.304785, 0.327243, 0.360279, 0.406982, 0.495068, 0.668452, 1.01402", \
            "0.411036, 0.439331, 0.47759, 0.527196, 0.616189, 0.789729, 1.13542" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0317447, 0.0490076, 0.0833447, 0.142545, 0.264335, 0.510796, 1.00476", \
            "0.0317699, 0.0491451, 0.0835643, 0.142611, 0.264372, 0.510818, 1.00477", \
            "0.0316548, 0.0490656, 0.0835298, 0.142843, 0.264549, 0.510864, 1.00481", \
            "0.0314383, 0.0489704, 0.0835951, 0.143093, 0.264838, 0.510968, 1.00492", \
            "0.0348774, 0.0515871, 0.0851734, 0.143843, 0.265127, 0.511161, 1.00494", \
            "0.0437808, 0.0596799, 0.0914996, 0.147916, 0.266973, 0.511915, 1.0051", \
            "0.0601841, 0.0764176, 0.105234, 0.157217, 0.271857, 0.514019, 1.00642" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.13904, 0.16024, 0.191598, 0.2345, 0.311753, 0.460301, 0.754653", \
            "0.147697, 0.168868, 0.200251, 0.243156, 0.320415, 0.468988, 0.763371", \
            "0.162425, 0.183476, 0.214819, 0.257721, 0.335013, 0.483581, 0.778004", \
            "0.19075, 0.211528, 0.242658, 0.285484, 0.362788, 0.511432, 0.805879", \
            "0.241658, 0.262982, 0.294412, 0.337441, 0.41486, 0.563577, 0.85809", \
            "0.315306, 0.338941, 0.372767, 0.417692, 0.496469, 0.64567, 0.940181", \
            "0.41268, 0.440859, 0.479256, 0.527584, 0.608781, 0.758867, 1.05388" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0374285, 0.0529105, 0.0808724, 0.12667, 0.220631, 0.414338, 0.807056", \
            "0.037443, 0.0530375, 0.081035, 0.126755, 0.220677, 0.414352, 0.807066", \
            "0.0372287, 0.052896, 0.081101, 0.127111, 0.220839, 0.414403, 0.807129", \
            "0.0368585, 0.0526027, 0.0808694, 0.126924, 0.221145, 0.414614, 0.807251", \
            "0.0394393, 0.0546913, 0.0822917, 0.127666, 0.221412, 0.414813, 0.807284", \
            "0.0471594, 0.0624754, 0.0894981, 0.133714, 0.225298, 0.416568, 0.807745", \
            "0.0619483, 0.0775421, 0.103572, 0.145419, 0.233509, 0.421168, 0.810204" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00643333, 0.00659026, 0.00672883, 0.00683255, 0.00690748, 0.00695455, 0.00698505", \
            "0.00642608, 0.00653407, 0.00666799, 0.00677088, 0.00684787, 0.00689582, 0.00692629", \
            "0.00636697, 0.00645957, 0.00657144, 0.00666818, 0.006754, 0.00680946, 0.00684399", \
            "0.00630557, 0.0063754, 0.0064682, 0.00654589, 0.0066425, 0.00671434, 0.00676003", \
            "0.00633047, 0.00637095, 0.00643606, 0.0065048, 0.00659819, 0.00668115, 0.00674038", \
            "0.00657392, 0.00657641, 0.00661434, 0.00666639, 0.00673756, 0.00682792, 0.00689761", \
            "0.00726716, 0.00721193, 0.00720099, 0.00721577, 0.00728187, 0.00735319, 0.00742463" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00526686, 0.00570615, 0.00589011, 0.00599209, 0.00606607, 0.00611362, 0.00614499", \
            "0.00549986, 0.00567757, 0.00582144, 0.00591338, 0.00598513, 0.00603347, 0.00606396", \
            "0.00551658, 0.00560865, 0.00573142, 0.00583292, 0.00590165, 0.00594696, 0.00598097", \
            "0.00547202, 0.00554098, 0.00564451, 0.00574333, 0.00583335, 0.00586971, 0.00590915", \
            "0.00551219, 0.00554857, 0.00562488, 0.00570866, 0.0058026, 0.00585114, 0.00590077", \
            "0.00577159, 0.00576393, 0.00580148, 0.0058615, 0.00594675, 0.00600342, 0.00606198", \
            "0.00645725, 0.00638425, 0.00636618, 0.00639702, 0.0064607, 0.00650125, 0.00656743" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00533605, 0.00544863, 0.00557207, 0.00566526, 0.00573142, 0.00577077, 0.00579396", \
            "0.00529352, 0.00539077, 0.00551314, 0.00560717, 0.00567627, 0.00571693, 0.00574049", \
            "0.00522593, 0.00531267, 0.00541609, 0.00550438, 0.00558548, 0.00563434, 0.00566197", \
            "0.00515692, 0.00522322, 0.00530973, 0.0053815, 0.00547386, 0.00554041, 0.0055802", \
            "0.00517433, 0.00521206, 0.00527492, 0.00533441, 0.00542935, 0.00550904, 0.00556265", \
            "0.00541189, 0.00541447, 0.00545126, 0.00550021, 0.00556767, 0.00565481, 0.00572068", \
            "0.00609859, 0.00604634, 0.00603476, 0.00605267, 0.00611106, 0.0061801, 0.00624896" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00590403, 0.0065066, 0.00670565, 0.00680722, 0.00688153, 0.00692976, 0.00696109", \
            "0.00629238, 0.00649848, 0.00664325, 0.00673551, 0.00680727, 0.00685606, 0.00688695", \
            "0.006339, 0.0064327, 0.00655548, 0.00666289, 0.00672839, 0.00677329, 0.00680605", \
            "0.00629344, 0.00636439, 0.00646991, 0.00657074, 0.00666246, 0.00669691, 0.00673634", \
            "0.00633632, 0.00637419, 0.00645256, 0.00653905, 0.00663576, 0.00668105, 0.00673101", \
            "0.00659793, 0.0065916, 0.00663136, 0.00669631, 0.00678233, 0.00683508, 0.00689454", \
            "0.00728302, 0.00721347, 0.00719944, 0.0072303, 0.00730419, 0.00733984, 0.00740505" \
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
            "0.0100617, 0.0107171, 0.0109329, 0.0110945, 0.0112277, 0.0113198, 0.0113846", \
            "0.010544, 0.0107094, 0.0108908, 0.0110421, 0.0111701, 0.0112588, 0.0113229", \
            "0.0105527, 0.010668, 0.0108172, 0.0109555, 0.0110804, 0.0111668, 0.0112288", \
            "0.0105002, 0.0105932, 0.010722, 0.0108353, 0.0109567, 0.0110427, 0.0111029", \
            "0.0104688, 0.0105491, 0.0106615, 0.0107618, 0.010871, 0.0109542, 0.0110129", \
            "0.0105506, 0.0106165, 0.0107101, 0.0107896, 0.0108993, 0.0109817, 0.0110403", \
            "0.0108839, 0.0109365, 0.0110177, 0.0110896, 0.0111918, 0.0112688, 0.01133" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00723026, 0.0105869, 0.0111453, 0.0112786, 0.011367, 0.0114139, 0.0114371", \
            "0.0100466, 0.010862, 0.0110911, 0.0112093, 0.0112955, 0.0113441, 0.011369", \
            "0.0107183, 0.0108459, 0.0109972, 0.0111284, 0.0112032, 0.0112462, 0.0112728", \
            "0.0106449, 0.0107329, 0.0108693, 0.010989, 0.0110844, 0.0111061, 0.011134", \
            "0.0105837, 0.0106639, 0.0107878, 0.0109016, 0.0109945, 0.0110163, 0.0110444", \
            "0.0106479, 0.0107188, 0.0108265, 0.0109326, 0.0110265, 0.0110492, 0.0110794", \
            "0.0109748, 0.0110322, 0.0111285, 0.0112279, 0.0113227, 0.0113456, 0.0113846" \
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
            "0.00835468, 0.00848307, 0.00861885, 0.00871665, 0.0087881, 0.0088352, 0.00886635", \
            "0.00827943, 0.00839465, 0.008528, 0.00862615, 0.0086988, 0.0087462, 0.00877695", \
            "0.0081976, 0.00830099, 0.0084182, 0.00851165, 0.0085926, 0.0086444, 0.0086779", \
            "0.00812589, 0.00820857, 0.0083111, 0.0083896, 0.00848425, 0.00854925, 0.0085907", \
            "0.0081403, 0.00819769, 0.00827895, 0.0083515, 0.00845145, 0.0085284, 0.00858095", \
            "0.0083776, 0.00840815, 0.00846635, 0.00853255, 0.0086096, 0.00870185, 0.00876735", \
            "0.00918547, 0.00917393, 0.0091936, 0.0092277, 0.00930745, 0.00938925, 0.009464" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00809744, 0.00838621, 0.00856225, 0.00868415, 0.00878205, 0.00885625, 0.00891515", \
            "0.00816647, 0.00832255, 0.0084843, 0.00859665, 0.00869095, 0.008765, 0.00882385", \
            "0.00813817, 0.00825174, 0.0084, 0.0085192, 0.00860515, 0.0086736, 0.008733", \
            "0.00811076, 0.008203, 0.00832985, 0.0084414, 0.00854755, 0.00860215, 0.00866365", \
            "0.00816728, 0.00822996, 0.00833025, 0.0084336, 0.0085417, 0.00860125, 0.0086677", \
            "0.008441, 0.00847071, 0.00853705, 0.00862745, 0.008716, 0.00878875, 0.00886035", \
            "0.00929473, 0.0092747, 0.0092988, 0.00935355, 0.0094404, 0.00949665, 0.0095692" \
          );
        }
      }
    }
  }
  cell (camux_ebufn_2) {
    area : 16.128;
    /* netlist build/extracted/camux_ebufn_2.spice */
    cell_leakage_power : 917.169;
    leakage_power () {
      when : "!A&!TE_B";
      value : 1360.27;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 696.166;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 570.705;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 1041.53;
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
      capacitance : 0.00225193;
      rise_capacitance : 0.00225044;
      fall_capacitance : 0.00225341;
      max_transition : 1.28;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00449008;
      rise_capacitance : 0.00457156;
      fall_capacitance : 0.0044086;
      max_transition : 1.28;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00292044;
      rise_capacitance : 0.00292022;
      fall_capacitance : 0.00292067;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.146625, 0.182667, 0.239825, 0.332853, 0.517406, 0.885384, 1.62056", \
            "0.156195, 0.192252, 0.24942, 0.342469, 0.527021, 0.895007, 1.63018", \
            "0.174602, 0.210564, 0.267709, 0.360833, 0.545415, 0.913404, 1.64859", \
            "0.212075, 0.247946, 0.305109, 0.39826, 0.582967, 0.951019, 1.68624", \
            "0.282185, 0.318204, 0.375336, 0.468511, 0.653307, 1.02147, 1.75677", \
            "0.387042, 0.425356, 0.483143, 0.576267, 0.760894, 1.12905, 1.86438", \
            "0.531881, 0.575791, 0.636489, 0.729984, 0.914364, 1.2823, 2.01743" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0446422, 0.0872282, 0.161949, 0.288061, 0.541042, 1.04702, 2.05868", \
            "0.0446296, 0.0873768, 0.162068, 0.288099, 0.541054, 1.04704, 2.05869", \
            "0.0446321, 0.0873903, 0.162265, 0.288346, 0.541126, 1.0471, 2.05872", \
            "0.0446741, 0.0873964, 0.162194, 0.288556, 0.541357, 1.04718, 2.05877", \
            "0.0462152, 0.088016, 0.162443, 0.288582, 0.541376, 1.04714, 2.05874", \
            "0.0539204, 0.0935148, 0.165014, 0.289351, 0.541389, 1.0472, 2.05876", \
            "0.0699621, 0.107251, 0.17349, 0.293169, 0.542539, 1.04754, 2.05876" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.14632, 0.177288, 0.223027, 0.294797, 0.435176, 0.713652, 1.26892", \
            "0.156068, 0.186894, 0.232604, 0.304404, 0.444875, 0.723449, 1.27876", \
            "0.174364, 0.205073, 0.250739, 0.322531, 0.463141, 0.741945, 1.29748", \
            "0.211213, 0.241814, 0.287446, 0.359267, 0.499996, 0.77916, 1.33523", \
            "0.279161, 0.310111, 0.355911, 0.427822, 0.568629, 0.84807, 1.40498", \
            "0.378074, 0.411778, 0.459246, 0.531898, 0.672798, 0.952262, 1.50967", \
            "0.507979, 0.547271, 0.598592, 0.673027, 0.814345, 1.09388, 1.65112" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0402171, 0.0727572, 0.12696, 0.218045, 0.401799, 0.770226, 1.50689", \
            "0.0401408, 0.0728953, 0.127063, 0.218087, 0.401838, 0.77025, 1.5069", \
            "0.0401161, 0.0728656, 0.127193, 0.218288, 0.401924, 0.770296, 1.50695", \
            "0.0401443, 0.0729118, 0.127182, 0.218488, 0.402206, 0.770471, 1.50702", \
            "0.0418766, 0.0739655, 0.127732, 0.218474, 0.402252, 0.770417, 1.50701", \
            "0.0498878, 0.0808682, 0.13237, 0.220888, 0.402803, 0.770421, 1.50701", \
            "0.0659872, 0.0959232, 0.143909, 0.227945, 0.405918, 0.771636, 1.50733" \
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
            "0.0292605, 0.0598802, 0.118879, 0.211869, 0.39632, 0.764243, 1.49939", \
            "0.0379312, 0.0682284, 0.127225, 0.220222, 0.404665, 0.772594, 1.50774", \
            "0.0514377, 0.0838258, 0.142672, 0.235694, 0.420136, 0.788056, 1.5232", \
            "0.0670439, 0.113439, 0.173425, 0.26643, 0.450876, 0.818788, 1.55391", \
            "0.0809166, 0.151994, 0.233386, 0.328258, 0.512637, 0.880463, 1.61557", \
            "0.0804502, 0.191891, 0.314792, 0.445543, 0.637139, 1.00466, 1.73952", \
            "0.0337219, 0.21139, 0.400965, 0.599538, 0.86853, 1.25435, 1.98841" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0233244, 0.0764351, 0.156553, 0.286584, 0.541027, 1.04702, 2.05868", \
            "0.0243452, 0.0762184, 0.15656, 0.286559, 0.541052, 1.04704, 2.05869", \
            "0.0329789, 0.0775125, 0.156317, 0.28655, 0.541164, 1.04707, 2.05871", \
            "0.0488841, 0.0914279, 0.159799, 0.285909, 0.541303, 1.0472, 2.05874", \
            "0.0765753, 0.130488, 0.188933, 0.296868, 0.54107, 1.04715, 2.05877", \
            "0.124807, 0.197691, 0.270791, 0.361073, 0.567621, 1.04705, 2.05875", \
            "0.210363, 0.310286, 0.413009, 0.524088, 0.704504, 1.10095, 2.05868" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0838324, 0.112357, 0.155838, 0.226588, 0.366758, 0.645793, 1.2029", \
            "0.0928509, 0.121513, 0.16504, 0.23579, 0.375974, 0.655014, 1.21213", \
            "0.110844, 0.139561, 0.183115, 0.253888, 0.394077, 0.673118, 1.23023", \
            "0.146056, 0.174993, 0.218514, 0.289247, 0.429427, 0.708436, 1.26553", \
            "0.197779, 0.230081, 0.274573, 0.345116, 0.485032, 0.763923, 1.32094", \
            "0.264301, 0.302985, 0.349598, 0.42071, 0.560951, 0.839238, 1.39594", \
            "0.343744, 0.393877, 0.446571, 0.518662, 0.658188, 0.937299, 1.49341" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0917865, 0.0714252, 0.124665, 0.216773, 0.401562, 0.770221, 1.50689", \
            "0.0844774, 0.0714872, 0.124736, 0.216841, 0.401605, 0.770236, 1.50691", \
            "0.0466658, 0.071557, 0.124876, 0.217122, 0.401758, 0.770326, 1.50695", \
            "0.047976, 0.0725462, 0.125167, 0.217182, 0.401904, 0.770444, 1.50701", \
            "0.0529957, 0.076353, 0.126845, 0.217603, 0.401906, 0.77041, 1.507", \
            "0.0666018, 0.0861549, 0.131408, 0.218896, 0.40173, 0.770233, 1.50699", \
            "0.0908621, 0.108405, 0.146059, 0.224784, 0.402286, 0.770261, 1.5064" \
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
            "0.0930905, 0.136138, 0.197726, 0.300707, 0.512943, 0.944708, 1.8137", \
            "0.102128, 0.145111, 0.20846, 0.312296, 0.524446, 0.955742, 1.82434", \
            "0.117789, 0.159031, 0.223942, 0.329543, 0.542218, 0.973286, 1.84137", \
            "0.139789, 0.182094, 0.247402, 0.354674, 0.568676, 0.999763, 1.86739", \
            "0.176496, 0.220326, 0.281892, 0.389116, 0.603975, 1.03529, 1.90231", \
            "0.233536, 0.272919, 0.339507, 0.440524, 0.650596, 1.08171, 1.94803", \
            "0.31081, 0.347473, 0.410136, 0.515084, 0.720129, 1.14157, 2.00602" \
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
            "0.0381885, 0.0689336, 0.137389, 0.250827, 0.474646, 0.920484, 1.81122", \
            "0.0394036, 0.0664367, 0.13089, 0.245283, 0.469712, 0.915904, 1.80685", \
            "0.033297, 0.0683327, 0.119804, 0.234569, 0.459569, 0.906173, 1.79732", \
            "0.0188318, 0.0586441, 0.11241, 0.215773, 0.440421, 0.886984, 1.77812", \
            "-0.00617446, 0.0375867, 0.0978839, 0.186328, 0.407525, 0.851645, 1.74154", \
            "-0.0568417, -0.00589603, 0.0630392, 0.159963, 0.348631, 0.790275, 1.6735", \
            "-0.161505, -0.101381, -0.0192285, 0.0940255, 0.286583, 0.68619, 1.55489" \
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
            "0.00922374, 0.00938406, 0.0094157, 0.00929425, 0.00891315, 0.0080424, 0.0062199", \
            "0.00926492, 0.00941865, 0.0094991, 0.0094335, 0.0090995, 0.00826115, 0.00645645", \
            "0.00926993, 0.00939404, 0.00949269, 0.009527, 0.00932365, 0.0086001, 0.0068746", \
            "0.0092485, 0.00934794, 0.00943066, 0.0095134, 0.00950405, 0.0090577, 0.0075829", \
            "0.00924732, 0.00933157, 0.00940746, 0.00949604, 0.0095782, 0.0094799, 0.0085658", \
            "0.00936765, 0.00944149, 0.00950678, 0.00959385, 0.00968795, 0.00974895, 0.0095131", \
            "0.0097591, 0.00980565, 0.0098636, 0.00995085, 0.0100383, 0.0101188, 0.0101631" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00984, 0.0103204, 0.0105809, 0.0107425, 0.0108488, 0.0108699, 0.0107516", \
            "0.0101077, 0.0103865, 0.0105863, 0.0107319, 0.0108412, 0.0108734, 0.0107635", \
            "0.01024, 0.0104337, 0.0105892, 0.0107092, 0.0108222, 0.0108795, 0.0107994", \
            "0.0103128, 0.0104596, 0.0105867, 0.0106908, 0.0107958, 0.0108879, 0.0108719", \
            "0.0103824, 0.0105018, 0.010613, 0.0107116, 0.0108106, 0.0109116, 0.0109774", \
            "0.0105732, 0.0106657, 0.0107638, 0.0108597, 0.0109577, 0.0110551, 0.0111473", \
            "0.0110417, 0.0110901, 0.0111614, 0.011244, 0.0113376, 0.0114303, 0.0115183" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00695694, 0.00719247, 0.00725995, 0.00719901, 0.00689364, 0.00608571, 0.00430317", \
            "0.00673697, 0.00699393, 0.00711195, 0.00711438, 0.00689041, 0.00615879, 0.00442939", \
            "0.00658207, 0.00680534, 0.00694292, 0.00701824, 0.00692056, 0.00633971, 0.00473605", \
            "0.00654107, 0.00670019, 0.00681853, 0.00692449, 0.00696885, 0.00665317, 0.00534665", \
            "0.00667592, 0.00676944, 0.00683775, 0.00693889, 0.00704295, 0.00700937, 0.00625293", \
            "0.00713608, 0.00713144, 0.00717016, 0.00721204, 0.00730563, 0.00738876, 0.00722167", \
            "0.00825549, 0.00810961, 0.00807178, 0.00807578, 0.00810256, 0.00817651, 0.0082426" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00879691, 0.00907858, 0.00918067, 0.00921448, 0.00923811, 0.00926314, 0.00928357", \
            "0.00873535, 0.00898866, 0.00908994, 0.00912153, 0.00913913, 0.00915705, 0.0091731", \
            "0.00868019, 0.00889032, 0.00899368, 0.0090343, 0.00905162, 0.00906559, 0.00907658", \
            "0.00864127, 0.00881854, 0.00892093, 0.0089802, 0.00900923, 0.00902563, 0.0090356", \
            "0.00872615, 0.00888191, 0.00898165, 0.0090471, 0.00909335, 0.0091193, 0.00913271", \
            "0.00904283, 0.00917347, 0.00926944, 0.00933887, 0.0093943, 0.00943437, 0.00945212", \
            "0.00987738, 0.00998338, 0.0100688, 0.0101442, 0.0101932, 0.0102371, 0.0102685" \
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

/* Made by: tclsh char/characterise.tcl -corner ss -cells "camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2" -out build/lib/camux_ss_1p08V_125C.lib */
library (camux_ss_1p08V_125C) {
  comment : "camux, characterised with ngspice at process ss, 1.08 V, 125 C. The internal energy of an edge is the mean of the energy that VDD gives and the charge that VSS takes times VDD, less half the load's C*V^2 where the output moves. Rise and fall add up to the energy that a cycle draws, less the load's C*V^2 and leakage. From the VDD current alone, the whole C*V^2 would lie in the rise and some falls would come out slightly negative. A three_state_disable delay runs from the enable pin's 50% until the current that the output drives into a hold at VDD/2 has fallen to 10% of its enabled value.";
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
      capacitance : 0.0030785;
      rise_capacitance : 0.00307852;
      fall_capacitance : 0.00307849;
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
            "0.0258068, 0.0395499, 0.065975, 0.109388, 0.195809, 0.368407, 0.713464", \
            "0.0352071, 0.0487944, 0.0753338, 0.118898, 0.20545, 0.37813, 0.72323", \
            "0.0493381, 0.0667693, 0.0931958, 0.136832, 0.223519, 0.396316, 0.741487", \
            "0.0677831, 0.0947988, 0.129357, 0.173121, 0.259847, 0.432756, 0.778027", \
            "0.0907584, 0.132159, 0.18555, 0.244756, 0.332986, 0.50587, 0.851203", \
            "0.117942, 0.179211, 0.260768, 0.352095, 0.475126, 0.65273, 0.997918", \
            "0.148156, 0.235466, 0.355977, 0.495049, 0.68457, 0.935621, 1.29219" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0171152, 0.0356459, 0.0727091, 0.134474, 0.258009, 0.505064, 0.999188", \
            "0.0191735, 0.0356479, 0.0727084, 0.134479, 0.258028, 0.50508, 0.999201", \
            "0.0292166, 0.0412553, 0.073357, 0.134482, 0.258023, 0.505111, 0.999219", \
            "0.0463064, 0.0613482, 0.0855345, 0.137464, 0.258023, 0.505105, 0.99922", \
            "0.0730885, 0.0961657, 0.125816, 0.165221, 0.266116, 0.50512, 0.999211", \
            "0.113974, 0.150383, 0.195959, 0.246447, 0.325046, 0.523604, 0.99922", \
            "0.17796, 0.233147, 0.304973, 0.383059, 0.487559, 0.644817, 1.03868" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0240353, 0.0357199, 0.0581327, 0.0949861, 0.168394, 0.315034, 0.608218", \
            "0.0336672, 0.0452799, 0.0678291, 0.10481, 0.178317, 0.325018, 0.618231", \
            "0.0476416, 0.063498, 0.0862468, 0.1233, 0.19691, 0.343695, 0.63695", \
            "0.0668344, 0.0914512, 0.122904, 0.160662, 0.234265, 0.38111, 0.674424", \
            "0.0922321, 0.130157, 0.178894, 0.232823, 0.309535, 0.456211, 0.749485", \
            "0.124935, 0.181765, 0.256667, 0.340118, 0.452241, 0.607306, 0.90009", \
            "0.166424, 0.248679, 0.360701, 0.48864, 0.661985, 0.890855, 1.20286" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0136032, 0.0283723, 0.0579132, 0.107149, 0.205612, 0.40253, 0.796367", \
            "0.0158912, 0.0285392, 0.057913, 0.107149, 0.205619, 0.402559, 0.796385", \
            "0.025379, 0.0345868, 0.0590322, 0.107148, 0.205616, 0.402558, 0.796406", \
            "0.0415343, 0.0540177, 0.0721957, 0.111353, 0.205622, 0.402559, 0.796401", \
            "0.0674684, 0.087039, 0.111552, 0.14114, 0.216484, 0.402564, 0.796404", \
            "0.108037, 0.139678, 0.178164, 0.219916, 0.279512, 0.426979, 0.796413", \
            "0.172229, 0.221954, 0.284126, 0.350003, 0.436495, 0.556469, 0.848025" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00130754, 0.00142203, 0.00149818, 0.00153689, 0.00156038, 0.001573, 0.00157932", \
            "0.00122477, 0.00132837, 0.00142722, 0.00149039, 0.0015328, 0.00155826, 0.00157156", \
            "0.00118901, 0.00125544, 0.00134669, 0.00142583, 0.00149047, 0.00153291, 0.00155849", \
            "0.00121861, 0.00123622, 0.00128647, 0.0013542, 0.00143061, 0.00149328, 0.00153555", \
            "0.00137099, 0.00132691, 0.00131102, 0.00132861, 0.001379, 0.00144452, 0.00150182", \
            "0.00178476, 0.00164868, 0.00153202, 0.00145856, 0.00142242, 0.00143403, 0.00147614", \
            "0.00276669, 0.00248241, 0.0021979, 0.00196718, 0.00176115, 0.00161513, 0.00154901" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00132623, 0.00143916, 0.00150694, 0.00153965, 0.00155868, 0.00156814, 0.00157308", \
            "0.00123089, 0.00134646, 0.0014437, 0.00150037, 0.0015367, 0.00155762, 0.00156708", \
            "0.00118215, 0.00126405, 0.00136554, 0.0014431, 0.00150122, 0.00153783, 0.00155787", \
            "0.00120726, 0.00123374, 0.00129845, 0.00137443, 0.00144947, 0.00150533, 0.00153942", \
            "0.00136676, 0.00132516, 0.00131625, 0.00134481, 0.00140299, 0.00146619, 0.00151345", \
            "0.00180076, 0.00166683, 0.0015492, 0.00147779, 0.00144925, 0.00146583, 0.00150042", \
            "0.00281474, 0.00254524, 0.00226071, 0.00202302, 0.00181057, 0.00166431, 0.00159413" \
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
      capacitance : 0.00349756;
      rise_capacitance : 0.00350673;
      fall_capacitance : 0.0034884;
      max_transition : 1.28;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00315097;
      rise_capacitance : 0.00315548;
      fall_capacitance : 0.00314645;
      max_transition : 1.28;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00496288;
      rise_capacitance : 0.00499525;
      fall_capacitance : 0.00493052;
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
            "0.111771, 0.129859, 0.159857, 0.205364, 0.292497, 0.465312, 0.810475", \
            "0.119953, 0.138028, 0.167754, 0.213276, 0.300441, 0.473278, 0.81866", \
            "0.135418, 0.153439, 0.182972, 0.228507, 0.315739, 0.488643, 0.834092", \
            "0.167393, 0.185249, 0.214566, 0.260002, 0.347318, 0.520334, 0.865957", \
            "0.222732, 0.241849, 0.271977, 0.317004, 0.404365, 0.577749, 0.923433", \
            "0.298504, 0.321135, 0.353218, 0.399913, 0.488217, 0.661611, 1.00676", \
            "0.396315, 0.425534, 0.463396, 0.514443, 0.603889, 0.777215, 1.12342" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0367394, 0.0527556, 0.0846937, 0.142412, 0.263634, 0.510309, 1.0043", \
            "0.0367342, 0.0527775, 0.0847129, 0.142416, 0.26364, 0.510335, 1.00431", \
            "0.0367413, 0.0528768, 0.0847926, 0.142452, 0.263652, 0.510343, 1.00433", \
            "0.0375413, 0.0535397, 0.0851157, 0.142567, 0.263631, 0.510345, 1.00432", \
            "0.0469207, 0.0610021, 0.0893536, 0.144487, 0.263776, 0.510311, 1.00431", \
            "0.0642369, 0.0778001, 0.101009, 0.151512, 0.267567, 0.511602, 1.0043", \
            "0.0901556, 0.106353, 0.125279, 0.166977, 0.274199, 0.514389, 1.00681" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.148268, 0.168123, 0.197954, 0.239535, 0.316008, 0.46472, 0.758957", \
            "0.154893, 0.174723, 0.204542, 0.246126, 0.322435, 0.471132, 0.765356", \
            "0.168722, 0.188522, 0.218297, 0.259876, 0.33639, 0.485073, 0.779292", \
            "0.198781, 0.218492, 0.248195, 0.289767, 0.366888, 0.515575, 0.8098", \
            "0.257301, 0.277859, 0.307939, 0.34963, 0.425952, 0.57439, 0.868622", \
            "0.339017, 0.362559, 0.395365, 0.438977, 0.51704, 0.665964, 0.960066", \
            "0.444356, 0.473424, 0.511476, 0.558133, 0.638718, 0.789824, 1.08623" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0405353, 0.0567459, 0.0842051, 0.128849, 0.220996, 0.413005, 0.806134", \
            "0.040745, 0.0569075, 0.0842851, 0.128879, 0.221004, 0.413024, 0.80615", \
            "0.0410225, 0.0571772, 0.0844538, 0.128951, 0.221019, 0.413042, 0.80618", \
            "0.0415937, 0.0577828, 0.0848485, 0.129141, 0.22108, 0.413052, 0.806161", \
            "0.0489171, 0.0635828, 0.088368, 0.13089, 0.221745, 0.413203, 0.806164", \
            "0.0650966, 0.079311, 0.101504, 0.141262, 0.228663, 0.416201, 0.806296", \
            "0.090117, 0.10566, 0.125149, 0.159297, 0.239766, 0.423335, 0.810749" \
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
            "0.106287, 0.12412, 0.153406, 0.198474, 0.285449, 0.458287, 0.803662", \
            "0.114378, 0.132193, 0.161445, 0.206387, 0.293399, 0.466394, 0.811762", \
            "0.130012, 0.147765, 0.176948, 0.221825, 0.308911, 0.482005, 0.827396", \
            "0.162293, 0.179944, 0.209048, 0.253787, 0.341071, 0.514276, 0.859744", \
            "0.216548, 0.235588, 0.265554, 0.31054, 0.397748, 0.570975, 0.916503", \
            "0.29028, 0.312988, 0.345059, 0.390739, 0.478499, 0.652042, 0.997416", \
            "0.384902, 0.414325, 0.45239, 0.501277, 0.590018, 0.763117, 1.1091" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0338367, 0.0497337, 0.0829194, 0.141522, 0.263258, 0.510019, 1.00406", \
            "0.0338399, 0.0497571, 0.0829358, 0.141527, 0.263273, 0.510031, 1.00407", \
            "0.0338977, 0.0498653, 0.08301, 0.141555, 0.263277, 0.510067, 1.00408", \
            "0.0349561, 0.0505481, 0.083324, 0.141669, 0.263264, 0.510034, 1.00409", \
            "0.0437646, 0.0571967, 0.0872353, 0.143518, 0.263499, 0.510024, 1.00407", \
            "0.0599188, 0.0721028, 0.0973371, 0.149535, 0.266783, 0.51129, 1.0041", \
            "0.0840254, 0.0979707, 0.119114, 0.163401, 0.272603, 0.513797, 1.00636" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.14121, 0.161105, 0.190953, 0.232479, 0.309201, 0.457462, 0.751462", \
            "0.148156, 0.168028, 0.197865, 0.2394, 0.316008, 0.46426, 0.758249", \
            "0.162245, 0.182077, 0.211871, 0.253408, 0.330166, 0.478415, 0.772403", \
            "0.192396, 0.212122, 0.241848, 0.283395, 0.360601, 0.508877, 0.802873", \
            "0.249606, 0.270259, 0.30053, 0.342263, 0.418832, 0.567133, 0.861159", \
            "0.328849, 0.352515, 0.385391, 0.428972, 0.507199, 0.656473, 0.950345", \
            "0.430683, 0.459956, 0.498208, 0.544945, 0.626373, 0.776593, 1.07246" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0394435, 0.0547347, 0.082033, 0.12696, 0.219749, 0.412579, 0.805741", \
            "0.0395912, 0.0548316, 0.0820767, 0.126974, 0.219757, 0.412608, 0.805752", \
            "0.0397933, 0.0550114, 0.0821896, 0.127021, 0.21977, 0.41261, 0.805782", \
            "0.040287, 0.0554879, 0.082485, 0.127162, 0.219807, 0.412609, 0.805783", \
            "0.0470744, 0.0607946, 0.0857913, 0.128859, 0.220439, 0.412701, 0.805774", \
            "0.0623022, 0.0750479, 0.0975297, 0.138125, 0.226728, 0.415482, 0.805923", \
            "0.0856452, 0.0992112, 0.119204, 0.154625, 0.23659, 0.42166, 0.810029" \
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
            "0.185596, 0.204604, 0.234457, 0.279706, 0.367335, 0.540792, 0.88653", \
            "0.195566, 0.213869, 0.243613, 0.288825, 0.376438, 0.549891, 0.895626", \
            "0.21343, 0.231607, 0.26127, 0.306433, 0.394017, 0.567461, 0.913192", \
            "0.248671, 0.266793, 0.29639, 0.3415, 0.42905, 0.602478, 0.948205", \
            "0.306067, 0.324189, 0.353747, 0.398824, 0.486373, 0.659818, 1.00557", \
            "0.385355, 0.403682, 0.433357, 0.478469, 0.566028, 0.739521, 1.08531", \
            "0.489432, 0.508365, 0.538458, 0.583775, 0.671421, 0.844912, 1.19071" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0304317, 0.0472203, 0.0815886, 0.141289, 0.263633, 0.510291, 1.00427", \
            "0.0304304, 0.047221, 0.0815921, 0.141288, 0.263653, 0.510329, 1.0043", \
            "0.0304311, 0.0472222, 0.0815941, 0.141292, 0.263644, 0.510339, 1.00433", \
            "0.0304401, 0.0472296, 0.0816024, 0.141296, 0.263653, 0.510349, 1.00433", \
            "0.0306629, 0.0473905, 0.0816933, 0.141335, 0.263657, 0.510363, 1.00433", \
            "0.031481, 0.0480873, 0.0821635, 0.141572, 0.26375, 0.510403, 1.00434", \
            "0.0335463, 0.0498423, 0.0834022, 0.14232, 0.264038, 0.51039, 1.00433" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.217105, 0.236979, 0.266856, 0.30843, 0.384493, 0.532272, 0.826067", \
            "0.226504, 0.246379, 0.27626, 0.317841, 0.393917, 0.541725, 0.835553", \
            "0.244311, 0.264182, 0.294058, 0.335637, 0.411719, 0.559544, 0.853391", \
            "0.279888, 0.299754, 0.329619, 0.371195, 0.447285, 0.595116, 0.888978", \
            "0.338104, 0.357954, 0.3878, 0.429379, 0.505485, 0.653334, 0.947207", \
            "0.421913, 0.441827, 0.471728, 0.513356, 0.589519, 0.737413, 1.03131", \
            "0.539461, 0.559706, 0.589916, 0.63179, 0.708111, 0.856029, 1.1499" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0352917, 0.0501513, 0.0776397, 0.123416, 0.217966, 0.412454, 0.805548", \
            "0.0353022, 0.0501638, 0.0776569, 0.12344, 0.218004, 0.41253, 0.805641", \
            "0.0353064, 0.0501701, 0.0776668, 0.123453, 0.218021, 0.412569, 0.805719", \
            "0.0353088, 0.0501752, 0.0776754, 0.123463, 0.218033, 0.412584, 0.805729", \
            "0.035341, 0.0502101, 0.0777071, 0.123481, 0.218045, 0.412588, 0.805756", \
            "0.0356923, 0.0505445, 0.0779735, 0.123654, 0.218135, 0.41265, 0.805769", \
            "0.0369982, 0.0517375, 0.0789533, 0.124347, 0.218456, 0.412633, 0.805718" \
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
            "0.105237, 0.123001, 0.152241, 0.196987, 0.284158, 0.457228, 0.802614", \
            "0.114683, 0.13244, 0.161673, 0.206427, 0.29361, 0.466688, 0.812072", \
            "0.13103, 0.148727, 0.177914, 0.22267, 0.309883, 0.482993, 0.828389", \
            "0.162128, 0.179691, 0.208809, 0.253581, 0.340866, 0.514054, 0.859516", \
            "0.214562, 0.233182, 0.262971, 0.307976, 0.395335, 0.568608, 0.914142", \
            "0.289081, 0.310562, 0.342404, 0.388282, 0.476003, 0.649441, 0.994968", \
            "0.386207, 0.413505, 0.450476, 0.498812, 0.587069, 0.760522, 1.10633" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0289409, 0.046026, 0.0807553, 0.140717, 0.263229, 0.509978, 1.00399", \
            "0.0289418, 0.0460287, 0.0807585, 0.140717, 0.26323, 0.510006, 1.004", \
            "0.0288852, 0.0460093, 0.0807555, 0.140713, 0.263247, 0.51003, 1.00402", \
            "0.0289628, 0.0460671, 0.0807883, 0.140735, 0.26326, 0.510037, 1.00404", \
            "0.0327337, 0.0490669, 0.0826497, 0.141622, 0.263504, 0.510123, 1.00408", \
            "0.0414277, 0.0568438, 0.0882616, 0.145043, 0.265258, 0.510891, 1.00428", \
            "0.0574497, 0.0731218, 0.101471, 0.153382, 0.269093, 0.512821, 1.00561" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.136578, 0.156547, 0.186506, 0.228215, 0.304596, 0.452833, 0.74711", \
            "0.145068, 0.165001, 0.19495, 0.236678, 0.313091, 0.461368, 0.75568", \
            "0.159578, 0.179426, 0.209312, 0.251031, 0.327469, 0.475791, 0.770156", \
            "0.187508, 0.207171, 0.236925, 0.27861, 0.355069, 0.503433, 0.79784", \
            "0.237187, 0.257596, 0.287938, 0.329883, 0.406485, 0.554929, 0.849399", \
            "0.30864, 0.33143, 0.364099, 0.407829, 0.485659, 0.634636, 0.929108", \
            "0.403344, 0.430643, 0.46785, 0.514843, 0.594657, 0.744184, 1.03924" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0348182, 0.0497467, 0.0774111, 0.123422, 0.218241, 0.412912, 0.806058", \
            "0.0348032, 0.0497381, 0.0774074, 0.123416, 0.218244, 0.412931, 0.806077", \
            "0.0347218, 0.0496947, 0.0773897, 0.123412, 0.218241, 0.412946, 0.806095", \
            "0.0345771, 0.0496335, 0.0773696, 0.123401, 0.21824, 0.412961, 0.806123", \
            "0.0375692, 0.0522297, 0.0791794, 0.124434, 0.218678, 0.413108, 0.806186", \
            "0.0452686, 0.0598398, 0.0861481, 0.130129, 0.222439, 0.414841, 0.806656", \
            "0.0595432, 0.0744462, 0.0995685, 0.140954, 0.229375, 0.418782, 0.809151" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00636222, 0.00649417, 0.00663538, 0.00673508, 0.00680467, 0.0068482, 0.00687744", \
            "0.00630605, 0.00642186, 0.0065539, 0.00665282, 0.00672432, 0.00676971, 0.00679941", \
            "0.00622849, 0.00632684, 0.00644161, 0.00653692, 0.00661478, 0.00666666, 0.00670151", \
            "0.00615685, 0.00623026, 0.00632533, 0.00641528, 0.00650158, 0.00656777, 0.00661353", \
            "0.00619737, 0.00624174, 0.00631272, 0.00639021, 0.00647623, 0.00655346, 0.0066128", \
            "0.00649144, 0.00649937, 0.0065393, 0.00659654, 0.00667158, 0.00675074, 0.00682038", \
            "0.00730201, 0.00725699, 0.00725351, 0.00727999, 0.00733261, 0.00740197, 0.00747374" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00539424, 0.00568888, 0.00584994, 0.00595131, 0.00602401, 0.00607041, 0.00610194", \
            "0.0054692, 0.00561009, 0.00574589, 0.00584507, 0.00591798, 0.0059658, 0.00599632", \
            "0.00542126, 0.00551558, 0.00563339, 0.00572881, 0.00580407, 0.00585504, 0.00588879", \
            "0.00536713, 0.00543808, 0.00553658, 0.00562771, 0.00570993, 0.00577071, 0.00581159", \
            "0.00542783, 0.00546592, 0.00553821, 0.00561894, 0.00570463, 0.00577656, 0.00582788", \
            "0.0057311, 0.0057265, 0.00576271, 0.00582222, 0.00589968, 0.00597636, 0.00603685", \
            "0.00652323, 0.00645845, 0.00644425, 0.00646891, 0.00652365, 0.00659314, 0.00665737" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00550516, 0.00561979, 0.00574225, 0.00582176, 0.00587089, 0.0058973, 0.00591295", \
            "0.0054469, 0.00555329, 0.00567002, 0.00575126, 0.00580336, 0.0058315, 0.00584706", \
            "0.00536868, 0.00546001, 0.00556317, 0.00564484, 0.0057061, 0.0057414, 0.00576174", \
            "0.00529306, 0.00536218, 0.00545011, 0.00553111, 0.00560499, 0.00565651, 0.00568778", \
            "0.00532965, 0.00537211, 0.00543932, 0.00551152, 0.00558931, 0.00565511, 0.00570091", \
            "0.00561942, 0.00562734, 0.00566581, 0.00572044, 0.00579071, 0.00586222, 0.00592116", \
            "0.00642392, 0.00638173, 0.00637904, 0.006405, 0.00645563, 0.00652089, 0.00658559" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00582563, 0.00613962, 0.0062905, 0.0063798, 0.00644072, 0.0064785, 0.0065045", \
            "0.00593707, 0.00607568, 0.00620319, 0.00629162, 0.00635307, 0.00639193, 0.00641646", \
            "0.00590266, 0.0059943, 0.00610601, 0.0061927, 0.0062575, 0.00629947, 0.00632681", \
            "0.00585768, 0.00592616, 0.00602052, 0.00610605, 0.00618027, 0.00623255, 0.00626632", \
            "0.00592323, 0.00596011, 0.00603034, 0.00610807, 0.00618859, 0.0062535, 0.00629756", \
            "0.00622961, 0.00622507, 0.00626068, 0.00631889, 0.00639368, 0.00646564, 0.00651988", \
            "0.0070235, 0.00696068, 0.00694745, 0.00697225, 0.00702641, 0.00709374, 0.00715355" \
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
            "0.0102528, 0.0104594, 0.0106547, 0.0108053, 0.0109265, 0.0110145, 0.0110827", \
            "0.0102568, 0.0104042, 0.0105772, 0.0107179, 0.0108327, 0.0109176, 0.0109847", \
            "0.0102162, 0.0103372, 0.0104882, 0.0106169, 0.0107246, 0.0108049, 0.01087", \
            "0.0101643, 0.0102663, 0.0103976, 0.0105131, 0.0106126, 0.0106882, 0.0107506", \
            "0.0101683, 0.0102558, 0.0103692, 0.0104719, 0.0105645, 0.0106368, 0.0106964", \
            "0.0103166, 0.010391, 0.0104888, 0.0105808, 0.0106679, 0.010738, 0.0107956", \
            "0.0107891, 0.0108484, 0.010931, 0.0110139, 0.0110979, 0.0111677, 0.0112247" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00932992, 0.010642, 0.0108916, 0.011009, 0.011087, 0.0111299, 0.0111552", \
            "0.0103339, 0.0106279, 0.0107928, 0.0109065, 0.010985, 0.011031, 0.0110568", \
            "0.0104168, 0.0105282, 0.0106676, 0.0107753, 0.010852, 0.010899, 0.0109274", \
            "0.0103199, 0.0104136, 0.01054, 0.0106408, 0.0107147, 0.0107609, 0.0107902", \
            "0.0102915, 0.0103764, 0.010492, 0.0105865, 0.0106583, 0.0107041, 0.0107336", \
            "0.0104216, 0.0104974, 0.0106025, 0.0106923, 0.0107639, 0.0108108, 0.0108409", \
            "0.0108825, 0.0109446, 0.0110374, 0.0111238, 0.0111985, 0.0112494, 0.0112817" \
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
            "0.00909155, 0.00922157, 0.0093591, 0.00945465, 0.0095234, 0.0095683, 0.0095986", \
            "0.00897922, 0.00910117, 0.0092334, 0.00932805, 0.0093967, 0.00944205, 0.009472", \
            "0.0088636, 0.00897329, 0.00909465, 0.009187, 0.00925835, 0.0093059, 0.0093388", \
            "0.00876759, 0.00885633, 0.00896325, 0.0090549, 0.00913425, 0.00919155, 0.00923125", \
            "0.00878055, 0.00884415, 0.00893145, 0.0090178, 0.00910375, 0.0091733, 0.0092242", \
            "0.0090691, 0.00910175, 0.00916205, 0.00923355, 0.0093179, 0.00939735, 0.00946105", \
            "0.0100565, 0.0100484, 0.0100719, 0.010117, 0.010185, 0.0102641, 0.0103381" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00864205, 0.00887139, 0.0090461, 0.00917255, 0.00927485, 0.0093534, 0.00941765", \
            "0.00861923, 0.00876265, 0.0089213, 0.0090434, 0.00914375, 0.0092223, 0.0092846", \
            "0.00854828, 0.00866281, 0.00880465, 0.0089202, 0.0090185, 0.0090965, 0.0091595", \
            "0.00850773, 0.00859859, 0.0087198, 0.00882815, 0.0089269, 0.0090075, 0.0090727", \
            "0.00857229, 0.00863385, 0.0087297, 0.00882795, 0.00892755, 0.0090132, 0.00908255", \
            "0.00890481, 0.00893078, 0.0089939, 0.00907345, 0.00916715, 0.00925615, 0.0093296", \
            "0.00994177, 0.00992101, 0.0099414, 0.0099906, 0.0100657, 0.0101501, 0.0102252" \
          );
        }
      }
    }
  }
  cell (camux_ebufn_2) {
    area : 16.128;
    /* netlist build/extracted/camux_ebufn_2.spice */
    cell_leakage_power : 978.23;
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
      capacitance : 0.00338883;
      rise_capacitance : 0.00338883;
      fall_capacitance : 0.00338883;
      max_transition : 1.28;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00587757;
      rise_capacitance : 0.00568382;
      fall_capacitance : 0.00607133;
      max_transition : 1.28;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00491559;
      rise_capacitance : 0.00506304;
      fall_capacitance : 0.00476815;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0892462, 0.125927, 0.183138, 0.275968, 0.460194, 0.827855, 1.56278", \
            "0.0987105, 0.135264, 0.192509, 0.285411, 0.469674, 0.837343, 1.57227", \
            "0.116904, 0.153077, 0.210316, 0.303385, 0.487819, 0.855586, 1.59056", \
            "0.15265, 0.188222, 0.245324, 0.33858, 0.523295, 0.891277, 1.62638", \
            "0.208956, 0.245549, 0.302133, 0.395089, 0.579859, 0.948022, 1.68327", \
            "0.286402, 0.327631, 0.384014, 0.476431, 0.660739, 1.02866, 1.76389", \
            "0.388808, 0.43958, 0.499051, 0.590167, 0.773452, 1.14089, 1.87549" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0321571, 0.0747075, 0.150186, 0.276561, 0.529355, 1.03494, 2.04612", \
            "0.0321645, 0.0747169, 0.150191, 0.276571, 0.52938, 1.03495, 2.04613", \
            "0.0322217, 0.0747469, 0.150191, 0.276573, 0.5294, 1.03497, 2.04614", \
            "0.0332348, 0.0749379, 0.150208, 0.276573, 0.529389, 1.03498, 2.04614", \
            "0.0407537, 0.078062, 0.150988, 0.276649, 0.529397, 1.03498, 2.04614", \
            "0.054867, 0.0874667, 0.154929, 0.278349, 0.530021, 1.03499, 2.04614", \
            "0.0770104, 0.108879, 0.166732, 0.282983, 0.532299, 1.03626, 2.04637" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0937458, 0.124468, 0.168581, 0.238986, 0.378231, 0.655735, 1.21015", \
            "0.102865, 0.133538, 0.177703, 0.248208, 0.387604, 0.665259, 1.21979", \
            "0.120566, 0.151054, 0.195277, 0.265924, 0.405569, 0.68354, 1.23836", \
            "0.155671, 0.185883, 0.230164, 0.301003, 0.440943, 0.719413, 1.27487", \
            "0.210798, 0.242901, 0.287567, 0.358214, 0.498151, 0.776927, 1.33322", \
            "0.283907, 0.320668, 0.36678, 0.437598, 0.577513, 0.855824, 1.41243", \
            "0.375324, 0.420199, 0.471068, 0.542382, 0.681234, 0.959507, 1.51556" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.029403, 0.0595571, 0.113265, 0.204696, 0.388607, 0.756662, 1.49278", \
            "0.0294159, 0.059571, 0.113266, 0.204698, 0.388633, 0.756686, 1.49279", \
            "0.0294777, 0.0596308, 0.113281, 0.204694, 0.388638, 0.756714, 1.49281", \
            "0.0303548, 0.0599975, 0.113375, 0.20471, 0.388637, 0.75672, 1.49281", \
            "0.0382092, 0.0649138, 0.115428, 0.205236, 0.388651, 0.756705, 1.49281", \
            "0.0525009, 0.0765257, 0.12253, 0.209122, 0.390227, 0.757033, 1.49281", \
            "0.0750733, 0.0989763, 0.138631, 0.217497, 0.394223, 0.759538, 1.49382" \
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
            "0.0452, 0.0785455, 0.133974, 0.225981, 0.409766, 0.777212, 1.51204", \
            "0.0543285, 0.0876999, 0.143152, 0.235171, 0.418966, 0.786411, 1.52124", \
            "0.068998, 0.10256, 0.158081, 0.250144, 0.433962, 0.801421, 1.53625", \
            "0.0898063, 0.129589, 0.18577, 0.278043, 0.461982, 0.829498, 1.56436", \
            "0.115249, 0.170222, 0.238385, 0.332898, 0.517284, 0.885032, 1.62001", \
            "0.136211, 0.221072, 0.316428, 0.43484, 0.62689, 0.995524, 1.73092", \
            "0.12479, 0.264502, 0.411704, 0.580161, 0.826505, 1.2147, 1.95184" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0306718, 0.074306, 0.150022, 0.276567, 0.529354, 1.03494, 2.04612", \
            "0.0304498, 0.0742564, 0.15002, 0.276578, 0.529385, 1.03496, 2.04613", \
            "0.0317355, 0.0742285, 0.149964, 0.276573, 0.529393, 1.03498, 2.04614", \
            "0.0401892, 0.0798306, 0.151112, 0.27658, 0.529402, 1.03498, 2.04614", \
            "0.0582858, 0.102838, 0.167256, 0.282284, 0.529408, 1.03498, 2.04614", \
            "0.0953885, 0.149988, 0.220218, 0.322834, 0.54536, 1.03499, 2.04613", \
            "0.165878, 0.239778, 0.324157, 0.436232, 0.635876, 1.07228, 2.04645" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.092213, 0.121601, 0.165297, 0.235609, 0.375143, 0.653656, 1.21039", \
            "0.101281, 0.13067, 0.174367, 0.244679, 0.384217, 0.662728, 1.21946", \
            "0.119302, 0.14869, 0.192384, 0.262696, 0.402235, 0.68075, 1.23748", \
            "0.154149, 0.183665, 0.227403, 0.297727, 0.437277, 0.715791, 1.27252", \
            "0.205937, 0.237391, 0.282081, 0.352664, 0.492281, 0.770832, 1.32759", \
            "0.273599, 0.309375, 0.355991, 0.427409, 0.567701, 0.846339, 1.40312", \
            "0.355744, 0.399994, 0.451489, 0.524782, 0.665376, 0.944727, 1.50184" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0279161, 0.0596619, 0.11356, 0.204805, 0.388619, 0.756664, 1.49278", \
            "0.0279169, 0.0596622, 0.11356, 0.204811, 0.388639, 0.756682, 1.49279", \
            "0.0279301, 0.0596666, 0.113562, 0.204811, 0.388653, 0.756718, 1.4928", \
            "0.0283973, 0.0597997, 0.113603, 0.204821, 0.388648, 0.756718, 1.49281", \
            "0.0317787, 0.0621569, 0.114925, 0.205321, 0.388681, 0.756718, 1.4928", \
            "0.0390129, 0.0677331, 0.118176, 0.207076, 0.389572, 0.756999, 1.4928", \
            "0.0522303, 0.079789, 0.126455, 0.210958, 0.390816, 0.757982, 1.49344" \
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
            "0.0701065, 0.0701072, 0.0701078, 0.0701098, 0.0701144, 0.070122, 0.070138", \
            "0.0795692, 0.0795699, 0.0795712, 0.079573, 0.0795772, 0.0795932, 0.0796094", \
            "0.0978545, 0.0978552, 0.0978564, 0.0978584, 0.0978623, 0.0978622, 0.0978783", \
            "0.127229, 0.12723, 0.127231, 0.127233, 0.127237, 0.127251, 0.127266", \
            "0.166798, 0.166797, 0.166793, 0.1668, 0.166797, 0.16681, 0.166822", \
            "0.225736, 0.225738, 0.225741, 0.225743, 0.225749, 0.225756, 0.225771", \
            "0.305581, 0.305582, 0.305584, 0.305588, 0.305589, 0.305598, 0.305617" \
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
            "0.0302303, 0.0302296, 0.0302319, 0.0302327, 0.0302381, 0.0302459, 0.0302622", \
            "0.0333951, 0.0333958, 0.0333966, 0.033399, 0.033396, 0.0334249, 0.0334705", \
            "0.0401737, 0.0401746, 0.0401744, 0.0401774, 0.0401786, 0.0401938, 0.0402094", \
            "0.0328932, 0.0328957, 0.032896, 0.0328972, 0.0329021, 0.0329096, 0.0329269", \
            "0.0327497, 0.0327522, 0.0327512, 0.032755, 0.0327605, 0.0327687, 0.0327839", \
            "0.0358645, 0.035865, 0.0358658, 0.0358677, 0.0358721, 0.0358787, 0.0358905", \
            "0.043045, 0.0430471, 0.0430519, 0.0430479, 0.043057, 0.0430649, 0.0430818" \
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
            "0.00705523, 0.00744003, 0.00759954, 0.00753131, 0.00716408, 0.00628141, 0.00443115", \
            "0.00696399, 0.0073359, 0.00753711, 0.00754005, 0.00725037, 0.00642528, 0.00461099", \
            "0.00684745, 0.00716598, 0.00738727, 0.00748205, 0.00734174, 0.00666632, 0.00495888", \
            "0.00673165, 0.00697738, 0.00719578, 0.00735292, 0.00739796, 0.00701907, 0.00559855", \
            "0.00675129, 0.00691186, 0.00709762, 0.00726642, 0.00740942, 0.00737611, 0.00654036", \
            "0.0070344, 0.00709405, 0.00722262, 0.00737169, 0.00753292, 0.00765801, 0.0074872", \
            "0.00784696, 0.00776431, 0.00781145, 0.00791272, 0.00805632, 0.0082048, 0.00830415" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00681433, 0.00721236, 0.00741166, 0.00749414, 0.00750427, 0.0074229, 0.00719674", \
            "0.00671954, 0.00710473, 0.00731097, 0.00740528, 0.00743544, 0.0073736, 0.00716349", \
            "0.00660785, 0.0069557, 0.00717372, 0.00728956, 0.00735128, 0.00733397, 0.00716257", \
            "0.00650044, 0.00678051, 0.00701143, 0.00716256, 0.00726431, 0.00730758, 0.00721899", \
            "0.00652816, 0.00671147, 0.00692202, 0.00709559, 0.00723286, 0.00732132, 0.00733434", \
            "0.00682123, 0.00687797, 0.00703038, 0.00719649, 0.00735716, 0.00747614, 0.00754782", \
            "0.00765067, 0.00752405, 0.00758032, 0.00770103, 0.00785631, 0.0079957, 0.00809199" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00972213, 0.00974246, 0.00972043, 0.00960669, 0.00924946, 0.00839452, 0.00657277", \
            "0.0094701, 0.00951665, 0.00953022, 0.00947427, 0.00919853, 0.00841586, 0.00664427", \
            "0.00924441, 0.0093007, 0.00933998, 0.00934404, 0.00919286, 0.00856359, 0.00691505", \
            "0.00909612, 0.00914538, 0.00919501, 0.00923339, 0.00921521, 0.00885549, 0.00750493", \
            "0.00910516, 0.00914161, 0.00918587, 0.00923311, 0.00927705, 0.00920314, 0.00841019", \
            "0.00940728, 0.00943043, 0.0094629, 0.00950351, 0.00955675, 0.00960355, 0.00940472", \
            "0.0103122, 0.0103197, 0.0103389, 0.0103674, 0.0104118, 0.0104701, 0.0105093" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00996419, 0.0100003, 0.00998476, 0.0099575, 0.00992916, 0.00990295, 0.00986854", \
            "0.00976712, 0.0097988, 0.00979121, 0.00976787, 0.00973997, 0.00970977, 0.00967088", \
            "0.00957723, 0.00960464, 0.00960979, 0.00959818, 0.00957692, 0.00955055, 0.00951026", \
            "0.00943129, 0.00946243, 0.00948134, 0.0094861, 0.00947787, 0.00945999, 0.00942796", \
            "0.00943741, 0.00946934, 0.00949501, 0.00951231, 0.00951889, 0.00951249, 0.0094933", \
            "0.00972812, 0.0097589, 0.00978695, 0.00981093, 0.00982985, 0.00983676, 0.00982955", \
            "0.0106046, 0.0106334, 0.0106612, 0.0106879, 0.0107146, 0.0107334, 0.0107377" \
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

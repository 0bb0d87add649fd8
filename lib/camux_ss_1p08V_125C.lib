/* Made by: tclsh char/characterise.tcl -corner ss -cells "camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2" -out build/lib/camux_ss_1p08V_125C.lib */
library (camux_ss_1p08V_125C) {
  comment : "camux, characterised with ngspice at process ss, 1.08 V, 125 C. A three_state_disable delay runs from the enable pin's 50% until the current that the output drives into a hold at VDD/2 has fallen to 10% of its enabled value.";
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
    cell_leakage_power : 1021.25;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 728.209;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 972.79;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 806.318;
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
      capacitance : 0.00349597;
      rise_capacitance : 0.00350475;
      fall_capacitance : 0.00348719;
      max_transition : 1.28;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00314976;
      rise_capacitance : 0.00315405;
      fall_capacitance : 0.00314548;
      max_transition : 1.28;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00496076;
      rise_capacitance : 0.00499304;
      fall_capacitance : 0.00492848;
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
            "0.111754, 0.129854, 0.159828, 0.205326, 0.292449, 0.465262, 0.810425", \
            "0.119919, 0.138042, 0.167752, 0.213268, 0.300391, 0.473229, 0.818624", \
            "0.135378, 0.153444, 0.182977, 0.228516, 0.315734, 0.488617, 0.834063", \
            "0.167335, 0.185238, 0.214603, 0.259978, 0.347332, 0.520335, 0.865937", \
            "0.222582, 0.241795, 0.271991, 0.317012, 0.404372, 0.577729, 0.923373", \
            "0.298271, 0.320966, 0.353207, 0.400002, 0.488307, 0.661683, 1.00679", \
            "0.396128, 0.425434, 0.463369, 0.514557, 0.604171, 0.777419, 1.12359" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0368344, 0.052886, 0.0847536, 0.142428, 0.263629, 0.510307, 1.0043", \
            "0.0368229, 0.0529668, 0.08492, 0.142549, 0.263644, 0.510328, 1.00431", \
            "0.0368347, 0.0531001, 0.085116, 0.142742, 0.263762, 0.510426, 1.00436", \
            "0.0376626, 0.0537643, 0.0854386, 0.143162, 0.26411, 0.510574, 1.0044", \
            "0.0470443, 0.0611773, 0.0896733, 0.14509, 0.264305, 0.510496, 1.00442", \
            "0.0643529, 0.0780343, 0.101558, 0.152142, 0.267957, 0.511805, 1.00436", \
            "0.0903018, 0.106562, 0.125793, 0.16789, 0.27489, 0.51454, 1.00692" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.148245, 0.168101, 0.197928, 0.239502, 0.315968, 0.464681, 0.758912", \
            "0.154855, 0.174711, 0.204588, 0.24615, 0.322398, 0.471066, 0.765283", \
            "0.168659, 0.188467, 0.218321, 0.259937, 0.336379, 0.485011, 0.77921", \
            "0.198687, 0.218423, 0.248213, 0.289822, 0.366878, 0.515538, 0.809717", \
            "0.257136, 0.277717, 0.307892, 0.34962, 0.425945, 0.574307, 0.868496", \
            "0.33878, 0.36237, 0.395297, 0.439062, 0.517115, 0.666034, 0.960094", \
            "0.444198, 0.47326, 0.511418, 0.558252, 0.639126, 0.790204, 1.08649" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0406076, 0.0568406, 0.084268, 0.128875, 0.220993, 0.413003, 0.806133", \
            "0.0408394, 0.0571064, 0.0846123, 0.129039, 0.221029, 0.413011, 0.806147", \
            "0.041097, 0.057357, 0.0848066, 0.129443, 0.221289, 0.413076, 0.806197", \
            "0.0416683, 0.0580098, 0.0851885, 0.129594, 0.221521, 0.413297, 0.806313", \
            "0.0490677, 0.063794, 0.0888135, 0.131379, 0.222124, 0.413422, 0.80625", \
            "0.0652448, 0.0796259, 0.10209, 0.142084, 0.229504, 0.416398, 0.806424", \
            "0.0902403, 0.105955, 0.125685, 0.160153, 0.241024, 0.423763, 0.810816" \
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
            "0.106274, 0.124119, 0.153381, 0.198433, 0.285402, 0.458238, 0.803613", \
            "0.114335, 0.132201, 0.161468, 0.206379, 0.293364, 0.466352, 0.81172", \
            "0.129955, 0.14774, 0.176942, 0.221876, 0.308934, 0.481965, 0.827369", \
            "0.162199, 0.179927, 0.209046, 0.253811, 0.341052, 0.514241, 0.859703", \
            "0.216369, 0.235499, 0.265543, 0.310525, 0.397698, 0.570952, 0.916452", \
            "0.290022, 0.312801, 0.345036, 0.390756, 0.478554, 0.652035, 0.997394", \
            "0.384702, 0.414199, 0.452359, 0.501424, 0.590307, 0.763309, 1.10925" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.033942, 0.0498684, 0.0829619, 0.141533, 0.263248, 0.510014, 1.00405", \
            "0.0339468, 0.0499519, 0.0831847, 0.141636, 0.263292, 0.510035, 1.00406", \
            "0.0339963, 0.0500407, 0.0834089, 0.142006, 0.263383, 0.510133, 1.00409", \
            "0.0350933, 0.050766, 0.0836792, 0.142272, 0.263809, 0.510308, 1.00419", \
            "0.0439264, 0.0574835, 0.087652, 0.144185, 0.263986, 0.510263, 1.00418", \
            "0.0600869, 0.07242, 0.0979402, 0.150395, 0.26726, 0.511484, 1.00416", \
            "0.0841612, 0.0982173, 0.119742, 0.164195, 0.27337, 0.514053, 1.00644" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.141178, 0.161077, 0.190924, 0.232439, 0.309153, 0.457408, 0.751409", \
            "0.148103, 0.167999, 0.197886, 0.239392, 0.315955, 0.464181, 0.758166", \
            "0.162122, 0.181989, 0.211853, 0.253436, 0.330171, 0.47836, 0.772313", \
            "0.192291, 0.212049, 0.241874, 0.283436, 0.360644, 0.508843, 0.802807", \
            "0.249449, 0.270133, 0.300399, 0.342219, 0.418832, 0.567078, 0.861053", \
            "0.328634, 0.352363, 0.38532, 0.429046, 0.507373, 0.656592, 0.950409", \
            "0.430591, 0.459801, 0.498103, 0.545027, 0.626838, 0.777005, 1.07279" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0395358, 0.0548415, 0.0821022, 0.126969, 0.219749, 0.412576, 0.805742", \
            "0.0397155, 0.0551123, 0.0823693, 0.127133, 0.219798, 0.412586, 0.805755", \
            "0.0399072, 0.0552999, 0.0825172, 0.127461, 0.219976, 0.412697, 0.805786", \
            "0.0403799, 0.055727, 0.0828196, 0.127609, 0.220349, 0.412887, 0.805904", \
            "0.0472383, 0.0610673, 0.0861497, 0.12935, 0.220917, 0.41296, 0.805837", \
            "0.0624572, 0.0753373, 0.0981027, 0.138948, 0.227496, 0.415679, 0.806064", \
            "0.0858212, 0.0995381, 0.119757, 0.155506, 0.23777, 0.422019, 0.810165" \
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
            "0.185631, 0.204652, 0.234485, 0.279711, 0.367328, 0.540782, 0.886516", \
            "0.195582, 0.213932, 0.243727, 0.288886, 0.376464, 0.549899, 0.895635", \
            "0.213432, 0.231658, 0.261388, 0.306566, 0.394087, 0.567485, 0.913203", \
            "0.248647, 0.266811, 0.29648, 0.341605, 0.429166, 0.6025, 0.948208", \
            "0.30601, 0.324187, 0.353807, 0.398876, 0.486387, 0.659838, 1.00554", \
            "0.385225, 0.403611, 0.433363, 0.478497, 0.565977, 0.739489, 1.08523", \
            "0.489381, 0.508375, 0.538581, 0.583879, 0.671562, 0.844981, 1.19072" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0306056, 0.0473364, 0.0816422, 0.141293, 0.263625, 0.510291, 1.00427", \
            "0.0305519, 0.0474617, 0.081856, 0.141359, 0.263643, 0.510312, 1.00429", \
            "0.0305479, 0.0474632, 0.0819143, 0.141721, 0.263875, 0.510392, 1.00435", \
            "0.0305795, 0.0474367, 0.0818987, 0.141887, 0.264094, 0.510593, 1.00438", \
            "0.0308111, 0.0475905, 0.0819238, 0.14173, 0.264209, 0.510571, 1.0044", \
            "0.0316238, 0.0482942, 0.0824687, 0.141836, 0.264231, 0.510615, 1.00442", \
            "0.0337398, 0.0500712, 0.0837294, 0.142631, 0.264375, 0.510637, 1.00443" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.217108, 0.236983, 0.26686, 0.308426, 0.38448, 0.532257, 0.826051", \
            "0.226514, 0.246416, 0.276346, 0.317899, 0.39394, 0.541716, 0.835541", \
            "0.244346, 0.264229, 0.294196, 0.335801, 0.411818, 0.559601, 0.853422", \
            "0.279883, 0.299766, 0.329718, 0.371331, 0.447389, 0.595181, 0.889005", \
            "0.338072, 0.357964, 0.387887, 0.429505, 0.505587, 0.653371, 0.947215", \
            "0.421876, 0.441807, 0.47178, 0.513464, 0.58956, 0.737441, 1.0313", \
            "0.539402, 0.559693, 0.589997, 0.631915, 0.708221, 0.856072, 1.14991" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0354317, 0.0502548, 0.0777129, 0.123429, 0.217961, 0.412449, 0.805546", \
            "0.0354551, 0.0504074, 0.077945, 0.123577, 0.218028, 0.412513, 0.805635", \
            "0.035493, 0.0504132, 0.0780306, 0.123937, 0.218257, 0.412637, 0.805733", \
            "0.0354573, 0.0504621, 0.0780797, 0.123871, 0.218594, 0.41284, 0.805878", \
            "0.0354953, 0.0504339, 0.0780368, 0.123953, 0.218387, 0.412864, 0.805859", \
            "0.0358618, 0.0508053, 0.0783759, 0.123953, 0.218534, 0.412924, 0.805903", \
            "0.037168, 0.0520316, 0.079363, 0.12478, 0.218831, 0.412786, 0.805818" \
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
            "0.105271, 0.123042, 0.152267, 0.196998, 0.284162, 0.45723, 0.802614", \
            "0.114708, 0.132525, 0.16176, 0.20649, 0.293642, 0.466704, 0.81208", \
            "0.13106, 0.148805, 0.178024, 0.222765, 0.309967, 0.483037, 0.828418", \
            "0.162138, 0.17974, 0.20889, 0.253655, 0.340991, 0.514106, 0.859532", \
            "0.214527, 0.233232, 0.263061, 0.308055, 0.395442, 0.568676, 0.914168", \
            "0.288972, 0.310557, 0.342516, 0.388424, 0.476139, 0.649509, 0.994988", \
            "0.385985, 0.4134, 0.450469, 0.498961, 0.587263, 0.760644, 1.10642" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0290569, 0.0461149, 0.0807978, 0.140717, 0.263223, 0.509978, 1.00399", \
            "0.0290459, 0.0462375, 0.0809976, 0.140803, 0.263254, 0.509999, 1.004", \
            "0.0290221, 0.0462276, 0.0809794, 0.14097, 0.263422, 0.510095, 1.00405", \
            "0.0290574, 0.0462924, 0.0811086, 0.141046, 0.263601, 0.510229, 1.00413", \
            "0.0329197, 0.0493801, 0.0828549, 0.142255, 0.264038, 0.510249, 1.00416", \
            "0.0416786, 0.0571703, 0.0887761, 0.145642, 0.265649, 0.511058, 1.0044", \
            "0.0579309, 0.0736606, 0.102206, 0.15433, 0.26963, 0.513026, 1.00567" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.136574, 0.156548, 0.186505, 0.228207, 0.304575, 0.452804, 0.747084", \
            "0.145098, 0.165049, 0.195058, 0.236763, 0.313138, 0.461392, 0.755704", \
            "0.159632, 0.17952, 0.209464, 0.251203, 0.327605, 0.475865, 0.770208", \
            "0.187556, 0.20726, 0.237072, 0.278756, 0.35521, 0.503539, 0.797909", \
            "0.237167, 0.25763, 0.287998, 0.329997, 0.406607, 0.554992, 0.849433", \
            "0.30852, 0.331347, 0.364116, 0.40793, 0.485781, 0.634704, 0.929139", \
            "0.403163, 0.430471, 0.4678, 0.514931, 0.594829, 0.74428, 1.0393" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0349512, 0.0498374, 0.0774833, 0.123445, 0.218234, 0.412908, 0.806058", \
            "0.034961, 0.0499881, 0.0776781, 0.12354, 0.218265, 0.41291, 0.806073", \
            "0.0348959, 0.0499448, 0.0777385, 0.123806, 0.218466, 0.413034, 0.806143", \
            "0.0347108, 0.0498602, 0.077687, 0.123811, 0.218619, 0.413265, 0.806265", \
            "0.0377368, 0.0524787, 0.0795234, 0.124864, 0.219122, 0.413289, 0.806254", \
            "0.0455493, 0.0601729, 0.0866759, 0.130669, 0.222812, 0.415075, 0.806751", \
            "0.0599153, 0.0751175, 0.100288, 0.141865, 0.230199, 0.419139, 0.809244" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00636058, 0.00649442, 0.00663548, 0.00673526, 0.00680445, 0.00684782, 0.00687719", \
            "0.00630133, 0.00641751, 0.00655198, 0.00665209, 0.0067241, 0.00676977, 0.00679942", \
            "0.00622216, 0.0063211, 0.00643259, 0.0065274, 0.00661193, 0.00666636, 0.00670103", \
            "0.00614954, 0.0062233, 0.00631681, 0.00639607, 0.00649217, 0.00656411, 0.00661104", \
            "0.00619042, 0.00623397, 0.00630398, 0.00636857, 0.00646781, 0.00655157, 0.00661162", \
            "0.00648324, 0.00649136, 0.00653514, 0.00659107, 0.0066599, 0.00675072, 0.00682179", \
            "0.00729837, 0.00725164, 0.00724681, 0.00726714, 0.00733311, 0.00740678, 0.00747888" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00539533, 0.00569044, 0.00584902, 0.00595021, 0.00602276, 0.00606967, 0.00610114", \
            "0.00546862, 0.00561274, 0.00575716, 0.00584917, 0.00591927, 0.00596698, 0.00599848", \
            "0.00541748, 0.00551679, 0.00564367, 0.00574905, 0.00581394, 0.00585973, 0.0058939", \
            "0.00536375, 0.00544065, 0.00554761, 0.00564728, 0.0057407, 0.00577566, 0.0058171", \
            "0.00542402, 0.0054658, 0.00554642, 0.00563379, 0.00573038, 0.00577695, 0.00582825", \
            "0.00572712, 0.00572762, 0.00577239, 0.0058426, 0.00592317, 0.00598004, 0.00604122", \
            "0.00652058, 0.00645897, 0.0064513, 0.00648749, 0.0065584, 0.00659997, 0.00666493" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00550249, 0.00561952, 0.00574177, 0.00582128, 0.00587007, 0.00589631, 0.00591194", \
            "0.005443, 0.00554934, 0.00566909, 0.00575159, 0.00580472, 0.00583292, 0.00584871", \
            "0.00536383, 0.00545532, 0.00555604, 0.00563782, 0.00570565, 0.00574336, 0.00576391", \
            "0.00528855, 0.00535783, 0.00544326, 0.00551442, 0.00559822, 0.00565563, 0.00568807", \
            "0.0053257, 0.00536666, 0.00543178, 0.0054955, 0.00558324, 0.00565585, 0.00570212", \
            "0.00561362, 0.00562137, 0.00566334, 0.00571788, 0.00578224, 0.00586494, 0.00592519", \
            "0.00642097, 0.00637765, 0.00637383, 0.00639301, 0.00645785, 0.00652727, 0.0065921" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00582754, 0.00614206, 0.0062904, 0.00637963, 0.0064403, 0.00647825, 0.00650411", \
            "0.00593714, 0.00607927, 0.00621421, 0.00629563, 0.00635444, 0.00639282, 0.0064182", \
            "0.00589649, 0.0059948, 0.00611466, 0.00621259, 0.00626606, 0.0063018, 0.0063297", \
            "0.00585167, 0.00592683, 0.00603117, 0.00612476, 0.00621009, 0.00623634, 0.00627004", \
            "0.00591613, 0.00595855, 0.00603649, 0.00612109, 0.0062127, 0.0062501, 0.0062948", \
            "0.00622397, 0.0062247, 0.00626942, 0.00634031, 0.00641429, 0.00646827, 0.00652264", \
            "0.00701991, 0.00696078, 0.00695467, 0.00698996, 0.00706322, 0.00709935, 0.00715824" \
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
            "0.0102508, 0.0104587, 0.0106537, 0.0108039, 0.0109244, 0.0110121, 0.0110804", \
            "0.0102507, 0.0103989, 0.0105751, 0.0107161, 0.0108318, 0.0109161, 0.0109832", \
            "0.0102079, 0.01033, 0.0104795, 0.0106077, 0.0107201, 0.0108019, 0.0108678", \
            "0.0101554, 0.010258, 0.0103885, 0.0104916, 0.0106026, 0.0106832, 0.010746", \
            "0.0101624, 0.0102506, 0.0103618, 0.0104572, 0.010557, 0.0106344, 0.0106949", \
            "0.0103104, 0.0103869, 0.0104856, 0.0105606, 0.0106567, 0.0107359, 0.0107939", \
            "0.0107822, 0.010843, 0.0109257, 0.0110001, 0.0110936, 0.0111659, 0.0112241" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00933079, 0.010642, 0.0108885, 0.0110057, 0.0110837, 0.0111273, 0.011152", \
            "0.0103355, 0.0106279, 0.0108011, 0.0109078, 0.0109823, 0.0110281, 0.0110548", \
            "0.0104107, 0.0105262, 0.0106751, 0.0107946, 0.0108581, 0.0108981, 0.0109276", \
            "0.0103109, 0.0104099, 0.0105461, 0.0106547, 0.0107405, 0.0107599, 0.0107887", \
            "0.0102814, 0.0103734, 0.0104982, 0.0106024, 0.0106852, 0.0107037, 0.0107331", \
            "0.0104169, 0.0104973, 0.0106108, 0.0107016, 0.0107905, 0.0108107, 0.0108404", \
            "0.0108773, 0.0109444, 0.0110473, 0.0111402, 0.0112283, 0.0112469, 0.0112834" \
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
            "0.00908586, 0.00921809, 0.0093555, 0.0094511, 0.0095194, 0.00956415, 0.0095942", \
            "0.00897176, 0.00909376, 0.0092277, 0.0093236, 0.0093931, 0.0094381, 0.00946815", \
            "0.00885445, 0.00896396, 0.0090813, 0.0091747, 0.0092516, 0.0093014, 0.00933385", \
            "0.00875854, 0.00884522, 0.0089498, 0.00903405, 0.00912165, 0.00918455, 0.00922555", \
            "0.00877447, 0.00883749, 0.00891635, 0.00899285, 0.0090918, 0.0091671, 0.00921905", \
            "0.00906322, 0.00909762, 0.00915955, 0.0092287, 0.0093061, 0.00939615, 0.0094618", \
            "0.010049, 0.0100428, 0.0100659, 0.010107, 0.010184, 0.0102676, 0.0103422" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00863919, 0.00887002, 0.00904205, 0.00916805, 0.00926985, 0.0093484, 0.00941175", \
            "0.00861446, 0.0087594, 0.00892785, 0.009043, 0.0091409, 0.00921935, 0.00928275", \
            "0.00854116, 0.0086592, 0.0088101, 0.00893625, 0.009023, 0.00909505, 0.00915895", \
            "0.00850029, 0.00859663, 0.0087273, 0.00884165, 0.0089534, 0.0090069, 0.009072", \
            "0.00856695, 0.00863261, 0.0087357, 0.0088412, 0.0089534, 0.0090121, 0.0090813", \
            "0.00890012, 0.0089318, 0.00900225, 0.0090913, 0.0091831, 0.0092574, 0.0093313", \
            "0.00993597, 0.00991969, 0.00994895, 0.0100072, 0.0100961, 0.0101535, 0.0102266" \
          );
        }
      }
    }
  }
  cell (camux_ebufn_2) {
    area : 16.128;
    /* netlist build/extracted/camux_ebufn_2.spice */
    cell_leakage_power : 1010.18;
    leakage_power () {
      when : "!A&!TE_B";
      value : 1406.47;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 760.938;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 691.958;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 1181.36;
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
      capacitance : 0.00276881;
      rise_capacitance : 0.002766;
      fall_capacitance : 0.00277161;
      max_transition : 1.28;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00463079;
      rise_capacitance : 0.00472548;
      fall_capacitance : 0.0045361;
      max_transition : 1.28;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00287569;
      rise_capacitance : 0.00287538;
      fall_capacitance : 0.002876;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.118258, 0.153412, 0.210143, 0.302959, 0.487391, 0.855284, 1.59041", \
            "0.127747, 0.162882, 0.219645, 0.312502, 0.496918, 0.864821, 1.59995", \
            "0.145999, 0.18107, 0.23789, 0.330812, 0.51528, 0.883188, 1.61834", \
            "0.182302, 0.217336, 0.274215, 0.36725, 0.551835, 0.919823, 1.65501", \
            "0.241618, 0.277019, 0.3339, 0.426947, 0.611654, 0.979744, 1.71499", \
            "0.325195, 0.362221, 0.419422, 0.512503, 0.697196, 1.06528, 1.80055", \
            "0.437862, 0.479474, 0.538517, 0.631536, 0.816043, 1.1841, 1.91925" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0419284, 0.0853162, 0.160818, 0.287242, 0.540293, 1.04627, 2.05793", \
            "0.0419174, 0.0854675, 0.160883, 0.287299, 0.540317, 1.04629, 2.05794", \
            "0.0419071, 0.0854741, 0.160958, 0.287514, 0.540425, 1.04634, 2.05796", \
            "0.0420108, 0.0855099, 0.161102, 0.287657, 0.540578, 1.04639, 2.05801", \
            "0.0440057, 0.0863759, 0.161343, 0.287758, 0.540632, 1.04641, 2.05802", \
            "0.0499862, 0.0900998, 0.162971, 0.288319, 0.540839, 1.04641, 2.05801", \
            "0.0629332, 0.100583, 0.168648, 0.290393, 0.541582, 1.04685, 2.05809" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.119248, 0.148613, 0.193225, 0.264426, 0.404521, 0.682819, 1.23796", \
            "0.128751, 0.158034, 0.202637, 0.273874, 0.414059, 0.692465, 1.24769", \
            "0.146855, 0.176069, 0.220657, 0.291941, 0.432287, 0.710933, 1.26637", \
            "0.182514, 0.211768, 0.256411, 0.327732, 0.468225, 0.747245, 1.30322", \
            "0.240304, 0.270462, 0.315527, 0.386979, 0.527554, 0.806858, 1.36366", \
            "0.31904, 0.351445, 0.397863, 0.469938, 0.610789, 0.890123, 1.44744", \
            "0.420082, 0.457198, 0.506662, 0.579949, 0.720891, 1.00049, 1.55782" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0370749, 0.0698109, 0.124633, 0.216467, 0.400751, 0.769302, 1.50597", \
            "0.0370536, 0.0699172, 0.124767, 0.216538, 0.400782, 0.769325, 1.50598", \
            "0.0370638, 0.0699329, 0.12489, 0.216695, 0.400923, 0.769385, 1.50603", \
            "0.0371913, 0.0700138, 0.124918, 0.216817, 0.401119, 0.769549, 1.50605", \
            "0.0395798, 0.0717819, 0.125721, 0.217084, 0.401095, 0.76954, 1.50606", \
            "0.0458401, 0.0770138, 0.129355, 0.219062, 0.40195, 0.769634, 1.50605", \
            "0.0585957, 0.0887062, 0.13768, 0.223652, 0.403829, 0.770716, 1.50654" \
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
            "0.0282451, 0.0581438, 0.11602, 0.208823, 0.393257, 0.761167, 1.49631", \
            "0.0368989, 0.0664633, 0.124341, 0.217148, 0.401571, 0.76949, 1.50463", \
            "0.0499666, 0.0820806, 0.139884, 0.232688, 0.417106, 0.784999, 1.52014", \
            "0.0649191, 0.111549, 0.170964, 0.263697, 0.4481, 0.81598, 1.55109", \
            "0.0778211, 0.14946, 0.231026, 0.325982, 0.510257, 0.878051, 1.61312", \
            "0.0762584, 0.188322, 0.31179, 0.443249, 0.635152, 1.00253, 1.73735", \
            "0.0284788, 0.206245, 0.397277, 0.596492, 0.866329, 1.25245, 1.98642" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0219672, 0.0743544, 0.154629, 0.285642, 0.540265, 1.04627, 2.05793", \
            "0.0231611, 0.0741296, 0.154575, 0.285598, 0.540288, 1.04629, 2.05794", \
            "0.0321819, 0.0758493, 0.154354, 0.28551, 0.540392, 1.04635, 2.05796", \
            "0.0478491, 0.0905197, 0.158437, 0.285073, 0.540571, 1.04643, 2.058", \
            "0.0752307, 0.130421, 0.188872, 0.297156, 0.540237, 1.04644, 2.05802", \
            "0.122728, 0.198115, 0.271509, 0.363177, 0.567981, 1.04628, 2.058", \
            "0.207336, 0.310761, 0.413461, 0.526386, 0.706288, 1.10101, 2.05796" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0802038, 0.108433, 0.151951, 0.222669, 0.362721, 0.641668, 1.19873", \
            "0.0892452, 0.117589, 0.161156, 0.231891, 0.371952, 0.650903, 1.20797", \
            "0.107222, 0.135625, 0.179204, 0.249953, 0.390014, 0.668966, 1.22603", \
            "0.141542, 0.170193, 0.213675, 0.284346, 0.424389, 0.703312, 1.26034", \
            "0.190249, 0.222044, 0.266345, 0.336903, 0.476618, 0.755397, 1.31232", \
            "0.252525, 0.290291, 0.336324, 0.407243, 0.547298, 0.825387, 1.38199", \
            "0.3267, 0.375256, 0.426775, 0.498209, 0.637435, 0.916205, 1.4721" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0877436, 0.0704841, 0.124199, 0.216204, 0.400723, 0.769302, 1.50597", \
            "0.0781162, 0.0706319, 0.124324, 0.216262, 0.400759, 0.769317, 1.50598", \
            "0.0434163, 0.0706137, 0.124344, 0.216538, 0.400878, 0.769384, 1.50602", \
            "0.0452757, 0.0717789, 0.124647, 0.216477, 0.4011, 0.769472, 1.5061", \
            "0.0505527, 0.0750805, 0.126208, 0.216882, 0.40117, 0.769532, 1.50608", \
            "0.0641921, 0.0845472, 0.130247, 0.218052, 0.400996, 0.769269, 1.50609", \
            "0.0882076, 0.106578, 0.144612, 0.223818, 0.401472, 0.769432, 1.5054" \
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
            "0.0544464, 0.0544456, 0.0544619, 0.0544522, 0.0544675, 0.0544746, 0.0544739", \
            "0.063919, 0.063902, 0.0639201, 0.0639223, 0.0639006, 0.063925, 0.0639397", \
            "0.0824581, 0.0824724, 0.0824493, 0.0824522, 0.08248, 0.0824395, 0.0824709", \
            "0.102377, 0.102533, 0.102483, 0.102553, 0.102548, 0.102539, 0.10254", \
            "0.142429, 0.142409, 0.14237, 0.142052, 0.142122, 0.142422, 0.142416", \
            "0.196804, 0.19689, 0.196882, 0.196533, 0.196631, 0.196476, 0.196509", \
            "0.269201, 0.26925, 0.269205, 0.269292, 0.268633, 0.269326, 0.269269" \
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
            "0.0137178, 0.0136191, 0.0135942, 0.0135946, 0.0135991, 0.013605, 0.013618", \
            "0.0121007, 0.0120169, 0.0120019, 0.0119998, 0.0119982, 0.0120056, 0.0120282", \
            "0.00903503, 0.00895991, 0.00902169, 0.0089562, 0.00899909, 0.00898939, 0.0090252", \
            "0.00629085, 0.0062808, 0.00633154, 0.00629919, 0.00632276, 0.00632346, 0.00635126", \
            "0.00300871, 0.00302003, 0.00290641, 0.00301285, 0.00300162, 0.00303704, 0.00301414", \
            "-0.00213859, -0.0021762, -0.0021395, -0.00222632, -0.00213708, -0.00212804, -0.00212337", \
            "-0.0107132, -0.0106602, -0.0107381, -0.0106757, -0.0106859, -0.0106911, -0.0106827" \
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
            "0.00874822, 0.00886794, 0.00888235, 0.00875581, 0.00837508, 0.00750555, 0.00568445", \
            "0.00871352, 0.00882888, 0.00888798, 0.00882342, 0.0085025, 0.00767863, 0.0058839", \
            "0.00866035, 0.00875439, 0.00882894, 0.0088548, 0.00866574, 0.00796687, 0.00626333", \
            "0.00860693, 0.00869, 0.00875725, 0.00882705, 0.00881678, 0.00839211, 0.00694956", \
            "0.00864836, 0.0087217, 0.00878627, 0.00886399, 0.00893341, 0.00884004, 0.00796063", \
            "0.00888258, 0.00895135, 0.00901031, 0.00908469, 0.00916751, 0.0092178, 0.00899445", \
            "0.00953577, 0.00958585, 0.0096403, 0.009717, 0.00979865, 0.00986575, 0.0099025" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0103404, 0.0106159, 0.010798, 0.010922, 0.0110074, 0.0110176, 0.0108939", \
            "0.010423, 0.0106201, 0.0107643, 0.0108768, 0.0109666, 0.0109886, 0.0108761", \
            "0.0104699, 0.0106196, 0.0107365, 0.0108339, 0.0109287, 0.010977, 0.010893", \
            "0.0105037, 0.010628, 0.0107312, 0.0108184, 0.0109092, 0.0109911, 0.0109697", \
            "0.010614, 0.0107212, 0.0108161, 0.0108984, 0.010981, 0.0110706, 0.0111264", \
            "0.0109085, 0.010998, 0.0110864, 0.0111619, 0.0112452, 0.0113288, 0.0114104", \
            "0.0116172, 0.011676, 0.0117444, 0.01182, 0.0119015, 0.0119757, 0.0120492" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00658322, 0.00683613, 0.00690701, 0.00685121, 0.00655241, 0.00574987, 0.0039707", \
            "0.00634995, 0.00662366, 0.00674447, 0.00675206, 0.00653483, 0.00580914, 0.00408297", \
            "0.00619644, 0.006432, 0.0065721, 0.00664987, 0.00655747, 0.0059814, 0.00438372", \
            "0.00617499, 0.00634341, 0.00646294, 0.00656788, 0.00661428, 0.00630347, 0.00500116", \
            "0.00634887, 0.00644489, 0.00651025, 0.00660951, 0.00671272, 0.00667987, 0.00592637", \
            "0.00689709, 0.00688207, 0.00691178, 0.00694878, 0.00703874, 0.00711966, 0.0069516", \
            "0.00819869, 0.00801779, 0.00796469, 0.00795633, 0.00797436, 0.00804172, 0.00810612" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00880626, 0.00911823, 0.00922954, 0.00926899, 0.0092986, 0.00932791, 0.00935207", \
            "0.00872667, 0.00901188, 0.00912342, 0.00916308, 0.0091859, 0.00920905, 0.00922824", \
            "0.00865832, 0.00890146, 0.00901762, 0.00906642, 0.0090903, 0.00910909, 0.00912442", \
            "0.00862402, 0.00883273, 0.00894919, 0.00901653, 0.00905208, 0.00907469, 0.00908923", \
            "0.00873054, 0.00891446, 0.00902783, 0.0091022, 0.00915417, 0.00918632, 0.00920328", \
            "0.00910049, 0.00926133, 0.00936664, 0.00945135, 0.00951136, 0.00955649, 0.00958167", \
            "0.0100639, 0.0101962, 0.0102929, 0.0103775, 0.0104398, 0.0104845, 0.0105185" \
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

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
    cell_leakage_power : 978.23;
    leakage_power () {
      when : "!A&!TE_B";
      value : 1119.47;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 745.091;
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
      capacitance : 0.00338614;
      rise_capacitance : 0.00338564;
      fall_capacitance : 0.00338665;
      max_transition : 1.28;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00587315;
      rise_capacitance : 0.00567892;
      fall_capacitance : 0.00606737;
      max_transition : 1.28;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00491338;
      rise_capacitance : 0.00506023;
      fall_capacitance : 0.00476653;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0892512, 0.125921, 0.183121, 0.27594, 0.460161, 0.827816, 1.56274", \
            "0.0987001, 0.13524, 0.192484, 0.285372, 0.46963, 0.837303, 1.57223", \
            "0.116862, 0.153053, 0.210309, 0.303385, 0.48779, 0.855547, 1.59052", \
            "0.15258, 0.188165, 0.245348, 0.338595, 0.523248, 0.891209, 1.6263", \
            "0.208784, 0.245498, 0.302099, 0.39512, 0.579811, 0.94797, 1.68319", \
            "0.286136, 0.327538, 0.383976, 0.476436, 0.660716, 1.02859, 1.7638", \
            "0.38866, 0.439532, 0.499233, 0.59031, 0.773533, 1.14092, 1.8755" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0323203, 0.0747337, 0.150199, 0.27656, 0.529354, 1.03494, 2.04612", \
            "0.0323531, 0.0749285, 0.15028, 0.276603, 0.529385, 1.03496, 2.04613", \
            "0.0324049, 0.0750918, 0.150652, 0.276765, 0.529503, 1.03499, 2.04615", \
            "0.0334752, 0.0751979, 0.150791, 0.277026, 0.529702, 1.03512, 2.04618", \
            "0.0410975, 0.0783128, 0.151484, 0.277072, 0.529662, 1.0351, 2.04621", \
            "0.0552002, 0.0880013, 0.155628, 0.27886, 0.53029, 1.03512, 2.04619", \
            "0.077397, 0.109707, 0.16764, 0.283528, 0.532478, 1.03636, 2.0464" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0937153, 0.12443, 0.168527, 0.238913, 0.378164, 0.655656, 1.21007", \
            "0.102784, 0.133506, 0.177658, 0.248147, 0.387529, 0.665177, 1.21972", \
            "0.120498, 0.151027, 0.19525, 0.265888, 0.405505, 0.68347, 1.23828", \
            "0.155551, 0.185794, 0.230033, 0.300862, 0.440788, 0.719231, 1.27465", \
            "0.21054, 0.242746, 0.287352, 0.357979, 0.497852, 0.776596, 1.33288", \
            "0.283604, 0.320424, 0.366612, 0.437336, 0.577097, 0.855384, 1.41196", \
            "0.375185, 0.420033, 0.470978, 0.542333, 0.681051, 0.959215, 1.51523" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0295107, 0.0596258, 0.11328, 0.204692, 0.388607, 0.756663, 1.49278", \
            "0.0295539, 0.0597937, 0.113405, 0.204741, 0.388636, 0.756685, 1.49279", \
            "0.0296109, 0.0598311, 0.113728, 0.205055, 0.38877, 0.75675, 1.49283", \
            "0.0305365, 0.0602536, 0.113671, 0.205498, 0.38902, 0.756825, 1.49289", \
            "0.0384836, 0.0653624, 0.11589, 0.205958, 0.38908, 0.756845, 1.4929", \
            "0.0528534, 0.0772115, 0.123328, 0.209591, 0.390664, 0.757231, 1.49289", \
            "0.0755068, 0.0997409, 0.139759, 0.21871, 0.394607, 0.759691, 1.49392" \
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
            "0.0451646, 0.0785056, 0.133933, 0.225936, 0.40972, 0.777165, 1.51199", \
            "0.0542878, 0.0876566, 0.143119, 0.235132, 0.418917, 0.786363, 1.52119", \
            "0.0689678, 0.102526, 0.158065, 0.250148, 0.433938, 0.801384, 1.53621", \
            "0.089763, 0.129542, 0.185742, 0.278048, 0.46196, 0.829463, 1.56432", \
            "0.115125, 0.170134, 0.238349, 0.33289, 0.517301, 0.885011, 1.61998", \
            "0.135963, 0.220905, 0.316358, 0.434847, 0.626978, 0.995568, 1.73095", \
            "0.124565, 0.264299, 0.411553, 0.580113, 0.826505, 1.21475, 1.95186" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0307076, 0.0743545, 0.150033, 0.276562, 0.529355, 1.03494, 2.04612", \
            "0.0304823, 0.0743419, 0.150139, 0.276614, 0.529385, 1.03496, 2.04612", \
            "0.0317926, 0.0744168, 0.15038, 0.27679, 0.5295, 1.03502, 2.04616", \
            "0.0403331, 0.0799247, 0.151515, 0.277189, 0.529686, 1.0351, 2.04621", \
            "0.0585004, 0.10313, 0.16747, 0.282918, 0.529647, 1.03509, 2.04621", \
            "0.0957198, 0.150371, 0.220885, 0.323328, 0.545728, 1.03513, 2.04621", \
            "0.166244, 0.240351, 0.324867, 0.436882, 0.636318, 1.07245, 2.04654" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0922215, 0.121609, 0.165295, 0.2356, 0.375133, 0.653645, 1.21038", \
            "0.101274, 0.130701, 0.174384, 0.244672, 0.384201, 0.662711, 1.21944", \
            "0.119295, 0.148725, 0.192438, 0.262731, 0.402236, 0.680736, 1.23747", \
            "0.154136, 0.183684, 0.227439, 0.29779, 0.437298, 0.71579, 1.27251", \
            "0.20588, 0.237418, 0.282121, 0.352757, 0.492343, 0.770866, 1.3276", \
            "0.273439, 0.309377, 0.356173, 0.427637, 0.567874, 0.846508, 1.40328", \
            "0.355508, 0.399914, 0.451693, 0.525189, 0.665722, 0.945032, 1.50214" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.0280468, 0.0597217, 0.113576, 0.204805, 0.388618, 0.756664, 1.49278", \
            "0.0280649, 0.059915, 0.113728, 0.204871, 0.388656, 0.756683, 1.49279", \
            "0.0280584, 0.0599205, 0.113927, 0.205073, 0.388784, 0.756771, 1.49282", \
            "0.0285532, 0.0600357, 0.114088, 0.20554, 0.389004, 0.756824, 1.49291", \
            "0.0319594, 0.0624248, 0.115339, 0.205976, 0.388991, 0.756903, 1.4929", \
            "0.0392422, 0.0682241, 0.118745, 0.207621, 0.389982, 0.757112, 1.49291", \
            "0.0524655, 0.0803501, 0.127367, 0.212071, 0.391291, 0.758104, 1.49352" \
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
            "0.0699899, 0.0699615, 0.0699917, 0.0699687, 0.0700066, 0.069979, 0.070024", \
            "0.0794015, 0.079435, 0.0794431, 0.0794346, 0.0794486, 0.0794345, 0.0794638", \
            "0.0976699, 0.097696, 0.0976709, 0.0976803, 0.0976965, 0.0977084, 0.097715", \
            "0.127029, 0.127029, 0.127034, 0.127021, 0.127035, 0.127045, 0.127069", \
            "0.166806, 0.166779, 0.166789, 0.166785, 0.166843, 0.166797, 0.166775", \
            "0.22561, 0.225698, 0.225513, 0.225624, 0.225484, 0.225496, 0.225645", \
            "0.305773, 0.305673, 0.305606, 0.305741, 0.305754, 0.305768, 0.305793" \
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
            "0.0302237, 0.03023, 0.0301871, 0.0302001, 0.0302488, 0.0302506, 0.0302807", \
            "0.0333482, 0.0333962, 0.0333518, 0.0333554, 0.0333825, 0.0334027, 0.0334536", \
            "0.0401827, 0.0401818, 0.0402052, 0.0401912, 0.0401901, 0.0401736, 0.0402426", \
            "0.0332359, 0.0332388, 0.0332472, 0.0332352, 0.0332474, 0.0332113, 0.0332716", \
            "0.0330623, 0.0330328, 0.0329434, 0.0330507, 0.0329267, 0.0329568, 0.0329537", \
            "0.0361799, 0.0362569, 0.0362667, 0.0362573, 0.036224, 0.0359546, 0.0362169", \
            "0.0431747, 0.0430776, 0.0432333, 0.0431451, 0.0432384, 0.0431962, 0.0432426" \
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
            "0.0070539, 0.00743883, 0.00759901, 0.00752993, 0.00716229, 0.00627913, 0.00442939", \
            "0.00695434, 0.00733089, 0.00753384, 0.00753751, 0.00724719, 0.0064221, 0.00460829", \
            "0.0068342, 0.00714835, 0.0073795, 0.0074776, 0.00733875, 0.00666249, 0.00495507", \
            "0.00671898, 0.00695706, 0.00716985, 0.00734462, 0.00739242, 0.00701357, 0.0055932", \
            "0.00674404, 0.00689211, 0.0070717, 0.00726181, 0.00740674, 0.00737266, 0.00653663", \
            "0.00702499, 0.0070842, 0.00721635, 0.00736138, 0.00753201, 0.00765683, 0.00748525", \
            "0.00784327, 0.0077547, 0.00779506, 0.00791456, 0.00805939, 0.0082057, 0.0083052" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00681074, 0.00720899, 0.00740776, 0.00748949, 0.00750036, 0.0074184, 0.00719209", \
            "0.00671222, 0.00710847, 0.00730782, 0.00740043, 0.0074301, 0.00736953, 0.00715947", \
            "0.00659947, 0.00695716, 0.00718644, 0.00728701, 0.00734446, 0.00732692, 0.00715784", \
            "0.00649278, 0.00678244, 0.00701412, 0.00718137, 0.00724941, 0.00729322, 0.00720645", \
            "0.00652373, 0.00671443, 0.00692427, 0.0071101, 0.00721355, 0.00730069, 0.00731681", \
            "0.00681764, 0.00688346, 0.00703532, 0.00718969, 0.00732618, 0.00744605, 0.00751928", \
            "0.00764768, 0.00752597, 0.00758217, 0.0077086, 0.0078249, 0.00795672, 0.00805077" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00970766, 0.00973065, 0.00970896, 0.00959424, 0.00923705, 0.00838377, 0.00656226", \
            "0.00944468, 0.00949428, 0.00951351, 0.00945867, 0.00918144, 0.00839924, 0.00662748", \
            "0.00921625, 0.00926379, 0.00931421, 0.00932751, 0.0091777, 0.00854632, 0.00689806", \
            "0.00907531, 0.0091078, 0.00914933, 0.00921327, 0.00920016, 0.00884034, 0.00749127", \
            "0.009086, 0.00911823, 0.00913857, 0.00921671, 0.00926563, 0.0091918, 0.00839974", \
            "0.00939131, 0.00940773, 0.00944589, 0.00948932, 0.00955085, 0.00959663, 0.00939839", \
            "0.0103025, 0.0103038, 0.0103256, 0.0103706, 0.0104093, 0.0104658, 0.0105063" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
            "0.00995848, 0.00999466, 0.00997965, 0.00995178, 0.0099246, 0.0098983, 0.00986398", \
            "0.00975627, 0.00979798, 0.00978354, 0.009759, 0.00973096, 0.00970221, 0.00966375", \
            "0.00956278, 0.00960034, 0.00961682, 0.00959322, 0.0095668, 0.0095406, 0.00950304", \
            "0.00941857, 0.00946103, 0.00948531, 0.00950686, 0.00946682, 0.00945049, 0.00942095", \
            "0.00942813, 0.00947121, 0.00950382, 0.00953807, 0.00951435, 0.00950949, 0.00949371", \
            "0.00971288, 0.0097679, 0.00980778, 0.00983537, 0.00983472, 0.00984426, 0.00983902", \
            "0.0105897, 0.0106412, 0.0106895, 0.0107353, 0.0107369, 0.0107507, 0.0107573" \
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

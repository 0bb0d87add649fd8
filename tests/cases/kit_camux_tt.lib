/* Test library for tests/kit_comparison.test. The header and camux_inv_1 are those of lib/camux_tt_1p20V_25C.lib at commit 2b0b94a, less the netlist comment. In the hand-made cells, entry (row r, column c) of a table with digit d is 0.drc ns (energies 0.0drc pJ). The three-state Z of camux_ebufn_2 counts its own capacitance in index_2, as the kit does, so its rise tables start at 10 fF plus its 4 fF rise_capacitance and its fall tables at 10 fF plus its 6 fF fall_capacitance. */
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
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.16, 1.28");
    index_2 ("0.01, 0.04, 0.16");
  }
  power_lut_template (energy_template_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.16, 1.28");
    index_2 ("0.01, 0.04, 0.16");
  }
  cell (camux_inv_1) {
    area : 4.8384;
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
      capacitance : 0.00304882;
      rise_capacitance : 0.00304892;
      fall_capacitance : 0.00304872;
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
            "0.019343, 0.0280401, 0.0449418, 0.0726882, 0.127882, 0.238043, 0.45826", \
            "0.0274348, 0.0370842, 0.0539643, 0.0818016, 0.137058, 0.247294, 0.46753", \
            "0.0371873, 0.0518076, 0.071204, 0.0989726, 0.15437, 0.264596, 0.484896", \
            "0.049397, 0.0712999, 0.100472, 0.133778, 0.189142, 0.299386, 0.519638", \
            "0.0641209, 0.0957513, 0.139376, 0.189477, 0.258651, 0.369159, 0.58937", \
            "0.0809751, 0.125489, 0.188435, 0.263047, 0.367117, 0.508236, 0.72943", \
            "0.0986379, 0.159777, 0.248313, 0.35586, 0.510243, 0.722442, 1.0074" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0122016, 0.0238934, 0.0478182, 0.0877626, 0.167683, 0.327504, 0.64721", \
            "0.0170078, 0.0259164, 0.0480042, 0.0879106, 0.167753, 0.327556, 0.647196", \
            "0.0263896, 0.0353343, 0.0527194, 0.0887753, 0.168025, 0.327646, 0.64728", \
            "0.0404059, 0.0538007, 0.0718613, 0.100038, 0.170719, 0.327871, 0.647448", \
            "0.061543, 0.0818562, 0.108702, 0.139762, 0.194827, 0.332654, 0.647397", \
            "0.0942533, 0.123837, 0.164356, 0.210526, 0.274348, 0.3835, 0.657643", \
            "0.147139, 0.189409, 0.248514, 0.317898, 0.413243, 0.542961, 0.760869" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0178878, 0.024846, 0.0382538, 0.0603101, 0.10422, 0.191897, 0.367173", \
            "0.0259678, 0.0343449, 0.0478006, 0.0698985, 0.113858, 0.201561, 0.37686", \
            "0.0361111, 0.0489647, 0.0658555, 0.0879773, 0.131925, 0.21969, 0.394998", \
            "0.0495043, 0.0690283, 0.094854, 0.123904, 0.168366, 0.256012, 0.43128", \
            "0.0670889, 0.095836, 0.134898, 0.179232, 0.239739, 0.329291, 0.504393", \
            "0.0896538, 0.131055, 0.188744, 0.255681, 0.348137, 0.472001, 0.651587", \
            "0.118275, 0.176371, 0.259287, 0.358108, 0.497403, 0.68589, 0.936267" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0093088, 0.0177404, 0.0355874, 0.0652197, 0.124551, 0.243258, 0.480683", \
            "0.0141457, 0.0201174, 0.0358952, 0.0654214, 0.12464, 0.2433, 0.480712", \
            "0.0224828, 0.0295384, 0.0413413, 0.0666697, 0.124954, 0.243534, 0.480824", \
            "0.0357148, 0.0464643, 0.0604434, 0.0796059, 0.128966, 0.243895, 0.48094", \
            "0.0564628, 0.0731455, 0.0944874, 0.118497, 0.156244, 0.252005, 0.481014", \
            "0.0889909, 0.114602, 0.147931, 0.184483, 0.234082, 0.308581, 0.498379", \
            "0.142221, 0.179772, 0.230452, 0.287166, 0.363253, 0.464033, 0.613251" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00160305, 0.00172696, 0.00184264, 0.00191023, 0.0019541, 0.0019791, 0.00199287", \
            "0.00154269, 0.00162432, 0.00172718, 0.00182695, 0.00190151, 0.00194864, 0.00197545", \
            "0.00157773, 0.00159578, 0.00165298, 0.00171754, 0.00182369, 0.001899, 0.00194548", \
            "0.00176255, 0.00170926, 0.00168219, 0.00169172, 0.00172561, 0.0018313, 0.00189854", \
            "0.0022689, 0.00210706, 0.00196436, 0.00186728, 0.00177995, 0.0018169, 0.001864", \
            "0.00345952, 0.00313296, 0.00278886, 0.00250423, 0.00225329, 0.00204542, 0.00196222", \
            "0.00608647, 0.00552521, 0.00485758, 0.00423933, 0.00360346, 0.00300981, 0.00253671" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00175014, 0.00188787, 0.00198808, 0.00203573, 0.00206996, 0.00208867, 0.00209886", \
            "0.00166305, 0.00177165, 0.00189579, 0.00198353, 0.00202365, 0.00205922, 0.0020793", \
            "0.00167173, 0.0017178, 0.00180511, 0.00190022, 0.00199391, 0.00201271, 0.00204599", \
            "0.00183922, 0.00180021, 0.00180601, 0.00184486, 0.00192586, 0.00197797, 0.00198589", \
            "0.00232788, 0.00217418, 0.00204463, 0.00197977, 0.00194128, 0.00195033, 0.00194528", \
            "0.00350206, 0.0031724, 0.00282886, 0.00255832, 0.00235559, 0.00217, 0.00207726", \
            "0.0061151, 0.0055406, 0.00486093, 0.00424509, 0.00362428, 0.00308178, 0.00261796" \
          );
        }
      }
    }
  }
  cell (camux_mux2_1) {
    area : 12.9024;
    pin (A0) {
      direction : input;
      capacitance : 0.003;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (S) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      timing () {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
      }
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.00311, 0.00312, 0.00313", \
            "0.00321, 0.00322, 0.00323", \
            "0.00331, 0.00332, 0.00333" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.00111, 0.00112, 0.00113", \
            "0.00121, 0.00122, 0.00123", \
            "0.00131, 0.00132, 0.00133" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.00111, 0.00112, 0.00113", \
            "0.00121, 0.00122, 0.00123", \
            "0.00131, 0.00132, 0.00133" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.00211, 0.00212, 0.00213", \
            "0.00221, 0.00222, 0.00223", \
            "0.00231, 0.00232, 0.00233" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.00211, 0.00212, 0.00213", \
            "0.00221, 0.00222, 0.00223", \
            "0.00231, 0.00232, 0.00233" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.01, 0.04, 0.16");
          values ( \
            "0.00311, 0.00312, 0.00313", \
            "0.00321, 0.00322, 0.00323", \
            "0.00331, 0.00332, 0.00333" \
          );
        }
      }
    }
  }
  cell (camux_ebufn_2) {
    area : 14.5152;
    pin (A) {
      direction : input;
      capacitance : 0.0026;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0062;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.005;
      rise_capacitance : 0.004;
      fall_capacitance : 0.006;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.014, 0.044, 0.164");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.016, 0.046, 0.166");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.014, 0.044, 0.164");
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.016, 0.046, 0.166");
          values ( \
            "0.411, 0.412, 0.413", \
            "0.421, 0.422, 0.423", \
            "0.431, 0.432, 0.433" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        cell_rise (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.014, 0.044, 0.164");
          values ( \
            "0.511, 0.512, 0.513", \
            "0.521, 0.522, 0.523", \
            "0.531, 0.532, 0.533" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.016, 0.046, 0.166");
          values ( \
            "0.611, 0.612, 0.613", \
            "0.621, 0.622, 0.623", \
            "0.631, 0.632, 0.633" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.014, 0.044, 0.164");
          values ( \
            "0.00111, 0.00112, 0.00113", \
            "0.00121, 0.00122, 0.00123", \
            "0.00131, 0.00132, 0.00133" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.016, 0.046, 0.166");
          values ( \
            "0.00211, 0.00212, 0.00213", \
            "0.00221, 0.00222, 0.00223", \
            "0.00231, 0.00232, 0.00233" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.014, 0.044, 0.164");
          values ( \
            "0.00911, 0.00912, 0.00913", \
            "0.00921, 0.00922, 0.00923", \
            "0.00931, 0.00932, 0.00933" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.0186, 0.16, 1.28");
          index_2 ("0.016, 0.046, 0.166");
          values ( \
            "0.00911, 0.00912, 0.00913", \
            "0.00921, 0.00922, 0.00923", \
            "0.00931, 0.00932, 0.00933" \
          );
        }
      }
    }
  }
  cell (camux_fill_1) {
    area : 1.6128;
  }
  cell (camux_fill_2) {
    area : 3.2256;
  }
}

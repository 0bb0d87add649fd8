/* Made by: tclsh char/characterise.tcl -corner ss -cells "camux_inv_1 camux_tap_1 camux_fill_1 camux_fill_2" -out build/lib/camux_ss_1p08V_125C.lib */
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
      capacitance : 0.00293014;
      rise_capacitance : 0.00293044;
      fall_capacitance : 0.00292985;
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
            "0.0265721, 0.0401922, 0.0665194, 0.10989, 0.196288, 0.368872, 0.713925", \
            "0.0359576, 0.0494838, 0.0759646, 0.119435, 0.205949, 0.3786, 0.723683", \
            "0.0506461, 0.067477, 0.0938481, 0.13744, 0.224062, 0.396792, 0.74193", \
            "0.0699672, 0.0960651, 0.130082, 0.173699, 0.260433, 0.433199, 0.778416", \
            "0.094297, 0.13423, 0.186791, 0.245496, 0.333563, 0.506274, 0.851509", \
            "0.123338, 0.182532, 0.262715, 0.353308, 0.475827, 0.653221, 0.998327", \
            "0.156002, 0.240716, 0.359336, 0.497298, 0.685885, 0.936383, 1.29276" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0186917, 0.0372442, 0.0742528, 0.13599, 0.259514, 0.506561, 1.00069", \
            "0.0206153, 0.0372417, 0.0744177, 0.136096, 0.25956, 0.506599, 1.00068", \
            "0.0305498, 0.0428652, 0.0753787, 0.136425, 0.259737, 0.50666, 1.00074", \
            "0.0483203, 0.0628919, 0.0873249, 0.139876, 0.259883, 0.506872, 1.00084", \
            "0.0758996, 0.0984521, 0.127737, 0.167677, 0.268267, 0.506852, 1.00081", \
            "0.118597, 0.153233, 0.198248, 0.248676, 0.327169, 0.525485, 1.00083", \
            "0.184269, 0.237729, 0.308282, 0.385528, 0.489511, 0.646411, 1.04032" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0246698, 0.0362241, 0.0585391, 0.0953544, 0.168748, 0.31538, 0.60856", \
            "0.0342913, 0.0458169, 0.0682706, 0.10515, 0.17861, 0.325284, 0.618486", \
            "0.0487984, 0.0640955, 0.0866683, 0.123664, 0.197148, 0.34385, 0.637078", \
            "0.0687491, 0.0924759, 0.123421, 0.160937, 0.234448, 0.381043, 0.674219", \
            "0.0953517, 0.131846, 0.179645, 0.233024, 0.30963, 0.45617, 0.749353", \
            "0.129767, 0.184722, 0.258202, 0.340984, 0.45271, 0.607615, 0.90034", \
            "0.173672, 0.253486, 0.363824, 0.490607, 0.663183, 0.891502, 1.20331" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0148672, 0.0296881, 0.0591605, 0.108368, 0.206813, 0.403715, 0.797563", \
            "0.0170002, 0.0298791, 0.0593478, 0.108489, 0.206884, 0.403749, 0.797562", \
            "0.0265707, 0.0358973, 0.0604501, 0.108779, 0.207082, 0.403847, 0.797636", \
            "0.0432755, 0.0554577, 0.07382, 0.113356, 0.207273, 0.40409, 0.797708", \
            "0.0699432, 0.0889955, 0.11332, 0.143262, 0.218644, 0.404086, 0.797751", \
            "0.112085, 0.142737, 0.180524, 0.221938, 0.281259, 0.428631, 0.797712", \
            "0.178335, 0.22599, 0.286993, 0.3522, 0.43831, 0.557886, 0.849354" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00138635, 0.00148394, 0.00155075, 0.0015855, 0.00160654, 0.00161808, 0.0016234", \
            "0.00130597, 0.00139435, 0.00148331, 0.00154154, 0.001581, 0.001604, 0.00161595", \
            "0.00127064, 0.00132631, 0.0014023, 0.00147561, 0.00153803, 0.00157859, 0.00160181", \
            "0.00129937, 0.00131182, 0.00134801, 0.00139719, 0.00147482, 0.00153608, 0.0015753", \
            "0.00144852, 0.001404, 0.00138324, 0.00137762, 0.00142452, 0.00148517, 0.00153628", \
            "0.00185358, 0.00172256, 0.00160657, 0.00153643, 0.00147799, 0.00148527, 0.00151877", \
            "0.00282067, 0.0025494, 0.0022683, 0.00204578, 0.00184122, 0.00168036, 0.00160559" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.00151869, 0.00161463, 0.00166713, 0.00169591, 0.00171304, 0.00172242, 0.00172699", \
            "0.00142672, 0.00152935, 0.0016171, 0.00165718, 0.00168722, 0.00170595, 0.00171579", \
            "0.00137857, 0.00145023, 0.0015417, 0.00161861, 0.00165403, 0.00167849, 0.0016969", \
            "0.00140158, 0.00142471, 0.00147807, 0.00154537, 0.00161901, 0.00163081, 0.00165659", \
            "0.00155764, 0.00151634, 0.00150289, 0.00151478, 0.0015643, 0.00158464, 0.00162289", \
            "0.00198313, 0.00185357, 0.00173684, 0.00167333, 0.00162888, 0.00161663, 0.00164375", \
            "0.00298397, 0.00272713, 0.00245214, 0.00222259, 0.00201656, 0.00183444, 0.00175755" \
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

library (tehvrow_slow_3p00V_125C) {
  comment : "tehvrow 3.3 V cells on sg13_hv_nmos and sg13_hv_pmos, written by tehvrow.liberty from the characterisation of their extracted netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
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
  nom_temperature : 125;
  nom_voltage : 3;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  operating_conditions (slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : slow_3p00V_125C;
  lu_table_template (tehvrow_inv_x1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
  }
  power_lut_template (tehvrow_inv_x1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
  }
  lu_table_template (tehvrow_buf_tp_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
    index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
  }
  power_lut_template (tehvrow_buf_tp_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
    index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
  }
  lu_table_template (tehvrow_buf_dp_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
    index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
  }
  power_lut_template (tehvrow_buf_dp_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
    index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
  }
  cell (tehvrow_inv_x1) {
    area : 7.2576;
    cell_footprint : "inv";
    cell_leakage_power : 0.0681382;
    leakage_power () {
      when : "!A";
      value : 0.0201846;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.116092;
      related_pg_pin : VDD;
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
      capacitance : 0.0054082;
      rise_capacitance : 0.00540797;
      rise_capacitance_range (0.0054038, 0.005412);
      fall_capacitance : 0.00540843;
      fall_capacitance_range (0.00540647, 0.0054132);
      max_transition : 3.2;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tehvrow_inv_x1_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0353748, 0.0608231, 0.102567, 0.178523, 0.323706, 0.613568, 1.19302", \
            "0.0475505, 0.0724687, 0.11432, 0.190615, 0.336095, 0.626155, 1.20572", \
            "0.0618696, 0.0982183, 0.143529, 0.2194, 0.364762, 0.654838, 1.23445", \
            "0.0822691, 0.132491, 0.196403, 0.286394, 0.430989, 0.720152, 1.29916", \
            "0.109821, 0.180814, 0.269653, 0.394209, 0.578343, 0.87161, 1.44805", \
            "0.139009, 0.23471, 0.354076, 0.519362, 0.761141, 1.13201, 1.71904", \
            "0.172893, 0.301825, 0.463074, 0.685624, 1.00743, 1.49493, 2.23932" \
          );
        }
        rise_transition (tehvrow_inv_x1_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0274016, 0.0605975, 0.11881, 0.226952, 0.43493, 0.850889, 1.68281", \
            "0.0331404, 0.0610846, 0.118826, 0.226958, 0.434932, 0.850895, 1.68282", \
            "0.0513573, 0.0799768, 0.126571, 0.227101, 0.434955, 0.850911, 1.68282", \
            "0.0789566, 0.117445, 0.170408, 0.254651, 0.440424, 0.850993, 1.68286", \
            "0.129197, 0.18262, 0.250222, 0.351572, 0.515241, 0.874781, 1.68297", \
            "0.201154, 0.275907, 0.365952, 0.491413, 0.686993, 1.01601, 1.7332", \
            "0.32095, 0.427107, 0.553306, 0.721543, 0.965196, 1.35794, 2.01762" \
          );
        }
        cell_fall (tehvrow_inv_x1_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0400127, 0.0678325, 0.113419, 0.195849, 0.352962, 0.666352, 1.29268", \
            "0.0506411, 0.0775104, 0.123279, 0.206269, 0.363902, 0.677655, 1.30419", \
            "0.0670256, 0.103221, 0.150079, 0.232363, 0.389862, 0.703706, 1.33036", \
            "0.0886803, 0.139283, 0.204354, 0.296359, 0.451751, 0.764125, 1.38992", \
            "0.119013, 0.190009, 0.280038, 0.407507, 0.596864, 0.907793, 1.52917", \
            "0.153105, 0.248451, 0.368481, 0.536307, 0.784061, 1.16632, 1.78784", \
            "0.196726, 0.324929, 0.486249, 0.710393, 1.03729, 1.53706, 2.30515" \
          );
        }
        fall_transition (tehvrow_inv_x1_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0253732, 0.0592476, 0.118716, 0.229218, 0.44175, 0.866829, 1.717", \
            "0.0282296, 0.0591874, 0.118735, 0.229225, 0.441755, 0.866835, 1.717", \
            "0.0461897, 0.0745007, 0.123858, 0.229245, 0.441787, 0.866845, 1.71701", \
            "0.0743774, 0.114223, 0.166118, 0.252461, 0.445122, 0.866927, 1.71706", \
            "0.124006, 0.180509, 0.250515, 0.35166, 0.515357, 0.885626, 1.7172", \
            "0.195135, 0.274069, 0.368164, 0.497808, 0.6941, 1.02194, 1.75837", \
            "0.313693, 0.425534, 0.557113, 0.732023, 0.983581, 1.37885, 2.03511" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (tehvrow_inv_x1_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0396609, 0.0413733, 0.0422772, 0.0427617, 0.0430229, 0.0431579, 0.0432238", \
            "0.0393513, 0.0403341, 0.0413511, 0.0421305, 0.0426449, 0.0429509, 0.0431128", \
            "0.0426321, 0.0419829, 0.041922, 0.042207, 0.0425609, 0.0428579, 0.0430438", \
            "0.0527151, 0.0500895, 0.0478536, 0.0461001, 0.0449009, 0.0441479, 0.0437218", \
            "0.0778758, 0.0730581, 0.0677564, 0.0621263, 0.0566699, 0.0519689, 0.0484078", \
            "0.124336, 0.11761, 0.109257, 0.0989369, 0.0871739, 0.0750118, 0.0642117", \
            "0.218785, 0.210087, 0.198516, 0.182655, 0.161973, 0.137331, 0.111723" \
          );
        }
        fall_power (tehvrow_inv_x1_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.0130811, -0.0111767, -0.00995007, -0.0092269, -0.00884115, -0.00863278, -0.00852356", \
            "-0.0141606, -0.0128174, -0.0114241, -0.0102556, -0.00945691, -0.00896485, -0.00869151", \
            "-0.011229, -0.0114879, -0.0111889, -0.0105318, -0.00978524, -0.00920925, -0.00884153", \
            "-0.00110854, -0.00318296, -0.00506331, -0.00652717, -0.00741558, -0.00791107, -0.0081555", \
            "0.0242854, 0.0204639, 0.0159183, 0.0107192, 0.00546264, 0.000832568, -0.00267979", \
            "0.0710438, 0.0657941, 0.0589066, 0.0498061, 0.0386558, 0.0264912, 0.0153091", \
            "0.165862, 0.159188, 0.149944, 0.136679, 0.118263, 0.0946229, 0.0686079" \
          );
        }
      }
    }
  }
  cell (tehvrow_buf_tp) {
    area : 174.182;
    cell_footprint : "buf";
    cell_leakage_power : 2.7062;
    leakage_power () {
      when : "!A";
      value : 3.65757;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.75483;
      related_pg_pin : VDD;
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
      capacitance : 0.00563912;
      rise_capacitance : 0.00563853;
      rise_capacitance_range (0.0055694, 0.0056638);
      fall_capacitance : 0.0056397;
      fall_capacitance_range (0.00558137, 0.00565737);
      max_transition : 3.2;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 5.4;
      min_capacitance : 0.0027;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.495406, 0.553249, 0.676145, 0.881217, 1.69328", \
            "0.516345, 0.57423, 0.697217, 0.902549, 1.71574", \
            "0.607639, 0.665512, 0.788518, 0.993934, 1.80793", \
            "0.766698, 0.824624, 0.947618, 1.15303, 1.96773", \
            "0.999207, 1.05729, 1.18032, 1.38562, 2.1997" \
          );
        }
        rise_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0385521, 0.0884476, 0.23455, 0.519932, 1.68352", \
            "0.0385608, 0.0884491, 0.234557, 0.520072, 1.68367", \
            "0.0385723, 0.0884573, 0.234576, 0.52003, 1.68405", \
            "0.0387271, 0.0886195, 0.234638, 0.520018, 1.68363", \
            "0.0391716, 0.0890571, 0.234811, 0.520134, 1.68402" \
          );
        }
        cell_fall (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.502707, 0.562351, 0.69354, 0.915292, 1.79316", \
            "0.526847, 0.586513, 0.717852, 0.939807, 1.81859", \
            "0.62039, 0.680063, 0.81143, 1.03352, 1.91379", \
            "0.778573, 0.838271, 0.969603, 1.19166, 2.07227", \
            "1.01044, 1.07019, 1.20146, 1.4234, 2.30343" \
          );
        }
        fall_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0348592, 0.087046, 0.23648, 0.528166, 1.71702", \
            "0.0348604, 0.0870441, 0.236534, 0.528215, 1.71719", \
            "0.0348616, 0.0870531, 0.236533, 0.528226, 1.71747", \
            "0.0349757, 0.0871696, 0.236568, 0.528317, 1.71753", \
            "0.0353207, 0.0875313, 0.236693, 0.528262, 1.71721" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (tehvrow_buf_tp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "1.49903, 1.46114, 1.46205, 1.47278, 1.48198", \
            "1.51783, 1.45947, 1.45968, 1.47158, 1.49128", \
            "1.54566, 1.47123, 1.47102, 1.48223, 1.51468", \
            "1.60648, 1.5296, 1.52789, 1.53923, 1.53988", \
            "1.76883, 1.68845, 1.68332, 1.6933, 1.73697" \
          );
        }
        fall_power (tehvrow_buf_tp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "1.41659, 1.3918, 1.40492, 1.42586, 1.44456", \
            "1.42851, 1.39047, 1.40397, 1.42642, 1.44541", \
            "1.45218, 1.40137, 1.41445, 1.43705, 1.45829", \
            "1.50999, 1.4569, 1.46866, 1.491, 1.5126", \
            "1.66938, 1.61317, 1.62117, 1.64278, 1.67465" \
          );
        }
      }
    }
  }
  cell (tehvrow_buf_dp) {
    area : 258.854;
    cell_footprint : "buf";
    cell_leakage_power : 3.61172;
    leakage_power () {
      when : "!A";
      value : 3.81936;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 3.40407;
      related_pg_pin : VDD;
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
      capacitance : 0.00564313;
      rise_capacitance : 0.00564273;
      rise_capacitance_range (0.0055694, 0.00566713);
      fall_capacitance : 0.00564353;
      fall_capacitance_range (0.0055716, 0.00565957);
      max_transition : 3.2;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 5.4;
      min_capacitance : 0.0027;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.843237, 0.941594, 1.10188, 1.32641, 2.15418", \
            "0.864218, 0.962611, 1.12297, 1.34764, 2.17591", \
            "0.955102, 1.05348, 1.21386, 1.43858, 2.26775", \
            "1.11751, 1.21587, 1.37626, 1.60107, 2.43066", \
            "1.36493, 1.46328, 1.62374, 1.84858, 2.67811" \
          );
        }
        rise_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0500693, 0.117334, 0.272279, 0.550541, 1.71287", \
            "0.0500769, 0.117335, 0.272327, 0.550655, 1.713", \
            "0.0500691, 0.117335, 0.272343, 0.550661, 1.71299", \
            "0.0500952, 0.117367, 0.272312, 0.550683, 1.71298", \
            "0.0502398, 0.11757, 0.272479, 0.550695, 1.71329" \
          );
        }
        cell_fall (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.869489, 0.984639, 1.16593, 1.41389, 2.31218", \
            "0.893632, 1.0088, 1.19025, 1.43824, 2.33675", \
            "0.986365, 1.10154, 1.28301, 1.53115, 2.43083", \
            "1.14673, 1.26186, 1.44335, 1.6915, 2.59168", \
            "1.39123, 1.50618, 1.68763, 1.93583, 2.83583" \
          );
        }
        fall_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0697115, 0.137112, 0.295951, 0.578777, 1.76386", \
            "0.0697096, 0.137116, 0.29594, 0.578887, 1.76398", \
            "0.0697091, 0.137122, 0.295948, 0.57895, 1.76432", \
            "0.0697243, 0.137167, 0.296002, 0.578985, 1.7643", \
            "0.0697802, 0.137311, 0.296126, 0.579046, 1.76412" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (tehvrow_buf_dp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "1.87039, 1.90952, 1.95086, 1.97137, 1.98506", \
            "1.86831, 1.90748, 1.9487, 1.96852, 1.98776", \
            "1.87745, 1.91651, 1.95764, 1.97944, 2.00816", \
            "1.92655, 1.96525, 2.00623, 2.0278, 2.06605", \
            "2.07055, 2.10819, 2.14818, 2.17076, 2.19114" \
          );
        }
        fall_power (tehvrow_buf_dp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "1.84875, 1.93449, 2.02588, 2.07379, 2.10703", \
            "1.84738, 1.93295, 2.02504, 2.07244, 2.11026", \
            "1.85528, 1.94066, 2.03266, 2.07913, 2.13165", \
            "1.90266, 1.98752, 2.07896, 2.12569, 2.17836", \
            "2.047, 2.13035, 2.22003, 2.26909, 2.30014" \
          );
        }
      }
    }
  }
  cell (tehvrow_tap) {
    area : 7.2576;
    cell_footprint : "tap";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (tehvrow_fill_x1) {
    area : 2.4192;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (tehvrow_fill_x2) {
    area : 4.8384;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (tehvrow_fill_x4) {
    area : 9.6768;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}

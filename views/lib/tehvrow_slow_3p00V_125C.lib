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
  lu_table_template (tehvrow_inv_x2_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
    index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
  }
  power_lut_template (tehvrow_inv_x2_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
    index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
  }
  lu_table_template (tehvrow_inv_x4_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
    index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
  }
  power_lut_template (tehvrow_inv_x4_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
    index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
  }
  lu_table_template (tehvrow_inv_x8_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
    index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
  }
  power_lut_template (tehvrow_inv_x8_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
    index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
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
  lu_table_template (tehvrow_buf_fb_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
    index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
  }
  power_lut_template (tehvrow_buf_fb_energy) {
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
  cell (tehvrow_inv_x2) {
    area : 12.096;
    cell_footprint : "inv";
    cell_leakage_power : 0.136276;
    leakage_power () {
      when : "!A";
      value : 0.0403692;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.232183;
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
      capacitance : 0.0108384;
      rise_capacitance : 0.0108379;
      rise_capacitance_range (0.0108295, 0.0108459);
      fall_capacitance : 0.0108388;
      fall_capacitance_range (0.0108349, 0.0108483);
      max_transition : 3.2;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.4;
      min_capacitance : 0.002;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tehvrow_inv_x2_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0362557, 0.0616915, 0.103445, 0.17941, 0.3246, 0.614465, 1.19392", \
            "0.0485762, 0.0732921, 0.115163, 0.191477, 0.336975, 0.627044, 1.20661", \
            "0.06315, 0.0992, 0.144334, 0.220226, 0.365618, 0.655713, 1.23533", \
            "0.0839589, 0.133726, 0.197406, 0.287229, 0.431811, 0.721, 1.30003", \
            "0.112138, 0.182456, 0.270926, 0.395249, 0.579212, 0.872426, 1.4489", \
            "0.142069, 0.236857, 0.355708, 0.520643, 0.762189, 1.13288, 1.71985", \
            "0.176938, 0.304662, 0.465211, 0.687271, 1.00873, 1.49597, 2.24019" \
          );
        }
        rise_transition (tehvrow_inv_x2_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0282188, 0.0614176, 0.119628, 0.227771, 0.43575, 0.851708, 1.68363", \
            "0.0336782, 0.0617826, 0.119635, 0.227779, 0.435755, 0.851715, 1.68364", \
            "0.052249, 0.0805362, 0.127236, 0.227901, 0.435784, 0.851729, 1.68364", \
            "0.080077, 0.118283, 0.171116, 0.25533, 0.44118, 0.851809, 1.68368", \
            "0.13082, 0.183706, 0.251069, 0.352283, 0.515868, 0.8755, 1.68381", \
            "0.203454, 0.277402, 0.367027, 0.492257, 0.68772, 1.01665, 1.73393", \
            "0.324214, 0.429231, 0.554798, 0.722627, 0.966065, 1.35866, 2.01828" \
          );
        }
        cell_fall (tehvrow_inv_x2_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0409773, 0.0687825, 0.114375, 0.196816, 0.353934, 0.66733, 1.29366", \
            "0.0514885, 0.0784079, 0.124199, 0.207208, 0.364857, 0.678623, 1.30516", \
            "0.0683107, 0.104208, 0.150947, 0.233261, 0.39079, 0.704656, 1.33133", \
            "0.090373, 0.140543, 0.205377, 0.297211, 0.452638, 0.765042, 1.39086", \
            "0.121319, 0.191666, 0.28134, 0.408579, 0.597763, 0.908671, 1.53008", \
            "0.156141, 0.250603, 0.37013, 0.537616, 0.785138, 1.16723, 1.78872", \
            "0.200742, 0.327761, 0.488395, 0.712064, 1.03862, 1.53814, 2.30606" \
          );
        }
        fall_transition (tehvrow_inv_x2_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0262035, 0.0600865, 0.119553, 0.230056, 0.442588, 0.867667, 1.71784", \
            "0.0288867, 0.0600337, 0.119566, 0.230064, 0.442588, 0.867673, 1.71784", \
            "0.0470381, 0.075106, 0.124576, 0.230076, 0.442622, 0.867687, 1.71785", \
            "0.0755707, 0.115064, 0.166776, 0.253153, 0.445897, 0.867771, 1.71789", \
            "0.125744, 0.181647, 0.251384, 0.352365, 0.516003, 0.886383, 1.71802", \
            "0.197591, 0.27564, 0.369296, 0.498667, 0.694793, 1.02258, 1.75913", \
            "0.317171, 0.427757, 0.558665, 0.733162, 0.984464, 1.37954, 2.03578" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (tehvrow_inv_x2_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0814425, 0.084861, 0.0866849, 0.0876689, 0.0881969, 0.0884758, 0.0886196", \
            "0.0806781, 0.0826977, 0.0847739, 0.0863669, 0.0874229, 0.0880498, 0.0883796", \
            "0.0871065, 0.085893, 0.0858329, 0.0864569, 0.0872069, 0.0878368, 0.0882296", \
            "0.107149, 0.102003, 0.0976049, 0.0941609, 0.0918239, 0.0903718, 0.0895496", \
            "0.157352, 0.147829, 0.137313, 0.126126, 0.115281, 0.105942, 0.0988795", \
            "0.250172, 0.236838, 0.220224, 0.199665, 0.176217, 0.151962, 0.130439", \
            "0.438969, 0.421695, 0.398646, 0.367008, 0.325731, 0.276522, 0.225389" \
          );
        }
        fall_power (tehvrow_inv_x2_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "-0.0260482, -0.0222501, -0.0197899, -0.0183255, -0.017545, -0.0171227, -0.0169011", \
            "-0.0283342, -0.0256081, -0.0227896, -0.0204233, -0.018801, -0.0177997, -0.0172441", \
            "-0.0226004, -0.0230512, -0.0224, -0.0210376, -0.0195006, -0.0183158, -0.0175592", \
            "-0.00246556, -0.00654151, -0.0102393, -0.0131074, -0.0148257, -0.0157652, -0.0162154", \
            "0.0482281, 0.04066, 0.0316338, 0.0212982, 0.0108491, 0.00165364, -0.00531383", \
            "0.14167, 0.131248, 0.117537, 0.0993998, 0.0771629, 0.052901, 0.0306042", \
            "0.331232, 0.317966, 0.299542, 0.273074, 0.236307, 0.189093, 0.137132" \
          );
        }
      }
    }
  }
  cell (tehvrow_inv_x4) {
    area : 19.3536;
    cell_footprint : "inv";
    cell_leakage_power : 0.270404;
    leakage_power () {
      when : "!A";
      value : 0.0801315;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.460677;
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
      capacitance : 0.0210229;
      rise_capacitance : 0.021022;
      rise_capacitance_range (0.0210054, 0.0210376);
      fall_capacitance : 0.0210239;
      fall_capacitance_range (0.0210163, 0.0210423);
      max_transition : 3.2;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.8;
      min_capacitance : 0.004;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tehvrow_inv_x4_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.032397, 0.0579676, 0.0997218, 0.175663, 0.320833, 0.610685, 1.19013", \
            "0.0437987, 0.0696605, 0.11149, 0.187767, 0.333231, 0.623278, 1.20283", \
            "0.0567369, 0.0945848, 0.140757, 0.216585, 0.361914, 0.651976, 1.23157", \
            "0.0750788, 0.127546, 0.192624, 0.283469, 0.428179, 0.717315, 1.29629", \
            "0.0995707, 0.1739, 0.264503, 0.390219, 0.575231, 0.86881, 1.44523", \
            "0.12515, 0.225406, 0.34723, 0.514164, 0.757105, 1.12888, 1.71626", \
            "0.154289, 0.289274, 0.453864, 0.678706, 1.00217, 1.49088, 2.23617" \
          );
        }
        rise_transition (tehvrow_inv_x4_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.0234093, 0.0566813, 0.114918, 0.223072, 0.431056, 0.847018, 1.67894", \
            "0.0303947, 0.0575613, 0.114924, 0.223081, 0.431061, 0.847023, 1.67895", \
            "0.0469602, 0.077236, 0.12321, 0.22337, 0.431092, 0.847033, 1.67896", \
            "0.0731983, 0.113353, 0.167127, 0.251436, 0.436761, 0.847105, 1.679", \
            "0.12077, 0.177165, 0.246067, 0.348164, 0.512137, 0.871262, 1.67903", \
            "0.189177, 0.268364, 0.360578, 0.487259, 0.683605, 1.01294, 1.72964", \
            "0.30391, 0.416367, 0.54586, 0.716113, 0.961052, 1.35455, 2.01443" \
          );
        }
        cell_fall (tehvrow_inv_x4_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.0361776, 0.0642755, 0.109952, 0.19239, 0.349498, 0.662883, 1.2892", \
            "0.0466705, 0.0740058, 0.119809, 0.202817, 0.360447, 0.67419, 1.30072", \
            "0.0612808, 0.0991238, 0.146707, 0.228958, 0.386428, 0.700259, 1.3269", \
            "0.0807582, 0.133701, 0.200056, 0.293056, 0.448375, 0.760716, 1.38648", \
            "0.107911, 0.182349, 0.274243, 0.402963, 0.593282, 0.904452, 1.52577", \
            "0.138276, 0.238308, 0.360895, 0.530463, 0.779466, 1.16272, 1.78451", \
            "0.176968, 0.311408, 0.476202, 0.702738, 1.03139, 1.53245, 2.30155" \
          );
        }
        fall_transition (tehvrow_inv_x4_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.021313, 0.0552802, 0.114781, 0.225298, 0.437839, 0.862922, 1.7131", \
            "0.0251976, 0.0553257, 0.114799, 0.225309, 0.437842, 0.862928, 1.7131", \
            "0.0422619, 0.0718259, 0.120454, 0.225325, 0.437868, 0.862946, 1.71311", \
            "0.0688053, 0.110497, 0.163227, 0.249312, 0.441427, 0.862964, 1.71315", \
            "0.11586, 0.175372, 0.246707, 0.348626, 0.512384, 0.882139, 1.71333", \
            "0.183595, 0.26697, 0.363166, 0.494002, 0.691035, 1.01904, 1.75491", \
            "0.297377, 0.415457, 0.550171, 0.727004, 0.979742, 1.37583, 2.03212" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (tehvrow_inv_x4_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.148611, 0.156174, 0.159948, 0.161904, 0.162933, 0.16347, 0.163709", \
            "0.148236, 0.15216, 0.156294, 0.159426, 0.161463, 0.16266, 0.163289", \
            "0.16239, 0.159279, 0.158823, 0.159861, 0.161199, 0.16233, 0.163049", \
            "0.203745, 0.192426, 0.183015, 0.175713, 0.17073, 0.16758, 0.165809", \
            "0.305442, 0.28518, 0.263292, 0.240285, 0.218115, 0.199079, 0.184679", \
            "0.492189, 0.464199, 0.430008, 0.388077, 0.340536, 0.291509, 0.248069", \
            "0.870942, 0.834972, 0.787835, 0.723653, 0.640274, 0.541169, 0.438389" \
          );
        }
        fall_power (tehvrow_inv_x4_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "-0.0625743, -0.0538252, -0.0485463, -0.0455724, -0.044015, -0.0431821, -0.0427475", \
            "-0.0658258, -0.0602651, -0.0544554, -0.0496638, -0.0464478, -0.0444935, -0.043416", \
            "-0.0527503, -0.0542387, -0.0532174, -0.0506389, -0.0476853, -0.0454181, -0.0439788", \
            "-0.011175, -0.0201161, -0.0281064, -0.0342767, -0.0380192, -0.0401203, -0.041177", \
            "0.091383, 0.075347, 0.0565893, 0.035295, 0.0138751, -0.00492078, -0.0191458", \
            "0.27919, 0.257388, 0.229216, 0.192251, 0.147134, 0.0980477, 0.053016", \
            "0.65922, 0.631677, 0.594045, 0.540387, 0.466148, 0.371047, 0.266544" \
          );
        }
      }
    }
  }
  cell (tehvrow_inv_x8) {
    area : 36.288;
    cell_footprint : "inv";
    cell_leakage_power : 0.540809;
    leakage_power () {
      when : "!A";
      value : 0.160263;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.921354;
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
      capacitance : 0.0413728;
      rise_capacitance : 0.0413693;
      rise_capacitance_range (0.0413407, 0.0414133);
      fall_capacitance : 0.0413763;
      fall_capacitance_range (0.0413703, 0.041423);
      max_transition : 3.2;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 1.6;
      min_capacitance : 0.004;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tehvrow_inv_x8_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0272656, 0.0563928, 0.0981403, 0.174069, 0.319229, 0.609076, 1.18852", \
            "0.0370735, 0.0681625, 0.109958, 0.186208, 0.331646, 0.621679, 1.20122", \
            "0.0476619, 0.0927191, 0.139289, 0.215078, 0.360373, 0.650401, 1.22997", \
            "0.0624346, 0.12515, 0.190738, 0.281931, 0.426696, 0.715776, 1.29472", \
            "0.0817177, 0.170663, 0.262063, 0.388268, 0.573626, 0.867335, 1.44369", \
            "0.101223, 0.221143, 0.344072, 0.511722, 0.755146, 1.12728, 1.71477", \
            "0.12241, 0.283605, 0.449702, 0.675536, 0.999713, 1.48891, 2.23457" \
          );
        }
        rise_transition (tehvrow_inv_x8_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0176459, 0.0550854, 0.113322, 0.221476, 0.42946, 0.845422, 1.67735", \
            "0.0271821, 0.0561777, 0.113335, 0.221487, 0.429464, 0.845425, 1.67735", \
            "0.0401094, 0.0761764, 0.121879, 0.22183, 0.429488, 0.845444, 1.67735", \
            "0.0639361, 0.111668, 0.165749, 0.250153, 0.435279, 0.845486, 1.6774", \
            "0.107027, 0.174952, 0.2444, 0.346762, 0.510854, 0.869723, 1.67758", \
            "0.169735, 0.265302, 0.358423, 0.485596, 0.682181, 1.01168, 1.72813", \
            "0.276685, 0.412015, 0.542876, 0.713955, 0.959375, 1.35318, 2.01321" \
          );
        }
        cell_fall (tehvrow_inv_x8_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0306017, 0.0625526, 0.10823, 0.190657, 0.347755, 0.661133, 1.28745", \
            "0.040323, 0.0723682, 0.118145, 0.201121, 0.358727, 0.672454, 1.29897", \
            "0.0522291, 0.097253, 0.145125, 0.227326, 0.384755, 0.698549, 1.32517", \
            "0.0682047, 0.13126, 0.198129, 0.291499, 0.446774, 0.759054, 1.38478", \
            "0.0902065, 0.179084, 0.27175, 0.400956, 0.591619, 0.902859, 1.52412", \
            "0.114568, 0.234033, 0.3577, 0.527965, 0.777447, 1.16106, 1.78292", \
            "0.145297, 0.305751, 0.472019, 0.699534, 1.02887, 1.53042, 2.29986" \
          );
        }
        fall_transition (tehvrow_inv_x8_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0154534, 0.0536524, 0.113149, 0.223667, 0.436208, 0.861291, 1.71147", \
            "0.0210342, 0.0538091, 0.113158, 0.223675, 0.436211, 0.861297, 1.71147", \
            "0.0353167, 0.0706778, 0.119028, 0.223682, 0.436246, 0.861308, 1.71148", \
            "0.0588763, 0.108808, 0.161911, 0.247988, 0.439896, 0.861349, 1.7115", \
            "0.101109, 0.173049, 0.244987, 0.347253, 0.511094, 0.880652, 1.71155", \
            "0.16274, 0.263761, 0.360924, 0.492286, 0.689637, 1.01773, 1.75344", \
            "0.268166, 0.410908, 0.547071, 0.724762, 0.978021, 1.37438, 2.03088" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (tehvrow_inv_x8_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.283779, 0.30303, 0.310539, 0.31437, 0.31638, 0.317399, 0.317878", \
            "0.287313, 0.295581, 0.303591, 0.309651, 0.31356, 0.315869, 0.317068", \
            "0.31947, 0.310536, 0.309156, 0.310872, 0.313319, 0.315359, 0.316648", \
            "0.405741, 0.377595, 0.358212, 0.343131, 0.332789, 0.326159, 0.322378", \
            "0.612537, 0.56397, 0.519492, 0.472905, 0.428099, 0.389579, 0.360418", \
            "0.988895, 0.922763, 0.853622, 0.769103, 0.673469, 0.574949, 0.487528", \
            "1.74937, 1.66505, 1.57001, 1.44096, 1.27353, 1.07478, 0.868618" \
          );
        }
        fall_power (tehvrow_inv_x8_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "-0.136596, -0.11505, -0.104461, -0.0985969, -0.0955311, -0.0938984, -0.0930487", \
            "-0.139722, -0.127424, -0.115732, -0.106537, -0.10025, -0.0964445, -0.0943435", \
            "-0.109919, -0.114629, -0.112955, -0.107975, -0.102461, -0.0981277, -0.0953781", \
            "-0.0237532, -0.0456304, -0.0620911, -0.0747993, -0.0827232, -0.0872452, -0.0895983", \
            "0.184001, 0.146002, 0.107967, 0.0649274, 0.0216119, -0.016431, -0.0452395", \
            "0.561756, 0.510648, 0.453774, 0.379364, 0.288636, 0.189992, 0.0994823", \
            "1.32393, 1.25977, 1.18397, 1.07617, 0.927199, 0.736493, 0.527005" \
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
      capacitance : 0.00563908;
      rise_capacitance : 0.00563847;
      rise_capacitance_range (0.00556943, 0.00566333);
      fall_capacitance : 0.0056397;
      fall_capacitance_range (0.0055814, 0.00565733);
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
            "0.509898, 0.568534, 0.692301, 0.897579, 1.70967", \
            "0.530834, 0.589513, 0.713372, 0.918904, 1.73212", \
            "0.622092, 0.680758, 0.804633, 1.01026, 1.82409", \
            "0.781415, 0.840136, 0.964, 1.16961, 1.98459", \
            "1.01487, 1.07376, 1.19768, 1.40318, 2.21752" \
          );
        }
        rise_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0397557, 0.0899457, 0.235617, 0.520406, 1.68371", \
            "0.0397638, 0.0899451, 0.235658, 0.520529, 1.68397", \
            "0.0397737, 0.0899582, 0.235658, 0.520445, 1.68415", \
            "0.0399348, 0.0901121, 0.235701, 0.520538, 1.68415", \
            "0.0403942, 0.090573, 0.235914, 0.520607, 1.68402" \
          );
        }
        cell_fall (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.517303, 0.577636, 0.709572, 0.931522, 1.80941", \
            "0.541435, 0.601793, 0.733881, 0.956035, 1.83475", \
            "0.634892, 0.695254, 0.827363, 1.04965, 1.92966", \
            "0.793189, 0.853584, 0.985666, 1.20791, 2.08877", \
            "1.02585, 1.08631, 1.21834, 1.44048, 2.32056" \
          );
        }
        fall_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.035875, 0.0884581, 0.237558, 0.528691, 1.71726", \
            "0.0358698, 0.0884566, 0.237595, 0.528766, 1.71745", \
            "0.0358674, 0.0884628, 0.237608, 0.528805, 1.71745", \
            "0.0359883, 0.0885821, 0.237652, 0.528847, 1.71772", \
            "0.0363478, 0.0889478, 0.237787, 0.528824, 1.7177" \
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
            "1.53387, 1.50823, 1.50609, 1.51619, 1.52518", \
            "1.56214, 1.50682, 1.50378, 1.51391, 1.54708", \
            "1.59855, 1.51862, 1.51488, 1.52591, 1.55038", \
            "1.65964, 1.57643, 1.57115, 1.58147, 1.60498", \
            "1.82159, 1.73489, 1.72616, 1.73629, 1.79667" \
          );
        }
        fall_power (tehvrow_buf_tp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "1.46303, 1.44688, 1.4571, 1.47748, 1.49605", \
            "1.48098, 1.44572, 1.45609, 1.47815, 1.49957", \
            "1.51125, 1.45649, 1.46627, 1.48741, 1.50931", \
            "1.56923, 1.51134, 1.51968, 1.54127, 1.56784", \
            "1.72793, 1.66698, 1.67157, 1.69172, 1.72412" \
          );
        }
      }
    }
  }
  cell (tehvrow_buf_dp) {
    area : 297.562;
    cell_footprint : "buf";
    cell_leakage_power : 4.17851;
    leakage_power () {
      when : "!A";
      value : 4.07082;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 4.28619;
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
      capacitance : 0.00564325;
      rise_capacitance : 0.00564263;
      rise_capacitance_range (0.0055656, 0.00566853);
      fall_capacitance : 0.00564387;
      fall_capacitance_range (0.0055674, 0.00566317);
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
            "0.80464, 0.887109, 1.03225, 1.24928, 2.07655", \
            "0.825871, 0.9084, 1.05365, 1.27079, 2.09858", \
            "0.920441, 1.00296, 1.14822, 1.36548, 2.19463", \
            "1.12271, 1.20513, 1.35045, 1.5677, 2.39706", \
            "1.42924, 1.51166, 1.657, 1.8744, 2.70346" \
          );
        }
        rise_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0418568, 0.102938, 0.256345, 0.539939, 1.71448", \
            "0.0418536, 0.102934, 0.256368, 0.53997, 1.7147", \
            "0.0418575, 0.102938, 0.256398, 0.540012, 1.71474", \
            "0.0418831, 0.102989, 0.256422, 0.540083, 1.7149", \
            "0.0420512, 0.10323, 0.256593, 0.54016, 1.71471" \
          );
        }
        cell_fall (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.813065, 0.905344, 1.06389, 1.29935, 2.19469", \
            "0.837481, 0.929804, 1.08851, 1.32396, 2.21961", \
            "0.935862, 1.02818, 1.18691, 1.42256, 2.31948", \
            "1.13867, 1.23094, 1.38967, 1.62534, 2.52229", \
            "1.44527, 1.53732, 1.69596, 1.93174, 2.82899" \
          );
        }
        fall_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.052079, 0.111167, 0.26711, 0.55696, 1.7603", \
            "0.0520791, 0.111168, 0.26714, 0.557114, 1.76038", \
            "0.0520809, 0.111158, 0.267112, 0.557075, 1.76067", \
            "0.0520869, 0.111198, 0.267143, 0.557112, 1.76064", \
            "0.0521598, 0.111348, 0.267252, 0.557084, 1.76042" \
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
            "2.26744, 2.30951, 2.35346, 2.37523, 2.38915", \
            "2.26557, 2.30774, 2.35156, 2.37364, 2.38705", \
            "2.27385, 2.31602, 2.35987, 2.38261, 2.39365", \
            "2.33921, 2.38048, 2.42389, 2.44683, 2.49624", \
            "2.52596, 2.56578, 2.60807, 2.63249, 2.64143" \
          );
        }
        fall_power (tehvrow_buf_dp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "2.35168, 2.44277, 2.53786, 2.58344, 2.61266", \
            "2.35048, 2.44151, 2.53687, 2.58429, 2.6092", \
            "2.3573, 2.44827, 2.54349, 2.59058, 2.63677", \
            "2.42187, 2.51213, 2.60681, 2.65341, 2.68966", \
            "2.61021, 2.69852, 2.79088, 2.8408, 2.88715" \
          );
        }
      }
    }
  }
  cell (tehvrow_buf_fb) {
    area : 229.824;
    cell_footprint : "buf";
    cell_leakage_power : 2.88369;
    leakage_power () {
      when : "!A";
      value : 3.87024;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.89714;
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
      capacitance : 0.00564322;
      rise_capacitance : 0.00564263;
      rise_capacitance_range (0.0055697, 0.00566977);
      fall_capacitance : 0.0056438;
      fall_capacitance_range (0.00558017, 0.00566217);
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
        cell_rise (tehvrow_buf_fb_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.854594, 0.972241, 1.1552, 1.39505, 2.23049", \
            "0.875575, 0.99326, 1.17631, 1.41658, 2.25401", \
            "0.967026, 1.0847, 1.26777, 1.50816, 2.34876", \
            "1.12719, 1.2449, 1.42795, 1.6683, 2.50941", \
            "1.36169, 1.47927, 1.66232, 1.90263, 2.74292" \
          );
        }
        rise_transition (tehvrow_buf_fb_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0615638, 0.13792, 0.299945, 0.575025, 1.72021", \
            "0.0615678, 0.137921, 0.299905, 0.575104, 1.72031", \
            "0.0615707, 0.137924, 0.299928, 0.575145, 1.72067", \
            "0.0615957, 0.137958, 0.299936, 0.575248, 1.72044", \
            "0.0616361, 0.138059, 0.300046, 0.575209, 1.7206" \
          );
        }
        cell_fall (tehvrow_buf_fb_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.891209, 1.0089, 1.19983, 1.45525, 2.35643", \
            "0.915365, 1.03308, 1.22417, 1.47993, 2.38275", \
            "1.00908, 1.12679, 1.31791, 1.57382, 2.47923", \
            "1.16827, 1.28596, 1.47706, 1.73294, 2.63933", \
            "1.40222, 1.51984, 1.71085, 1.96672, 2.87281" \
          );
        }
        fall_transition (tehvrow_buf_fb_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0688603, 0.141825, 0.306036, 0.587514, 1.76157", \
            "0.0688597, 0.141824, 0.306079, 0.58766, 1.76168", \
            "0.0688604, 0.141828, 0.306084, 0.587621, 1.76203", \
            "0.0688703, 0.141852, 0.306112, 0.587686, 1.76177", \
            "0.0688825, 0.141921, 0.306185, 0.587734, 1.76199" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (tehvrow_buf_fb_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "1.64315, 1.67823, 1.71962, 1.74239, 1.75858", \
            "1.64136, 1.67628, 1.71725, 1.74077, 1.75738", \
            "1.65301, 1.68737, 1.72805, 1.75049, 1.76488", \
            "1.70684, 1.7405, 1.78058, 1.80416, 1.83357", \
            "1.85251, 1.88525, 1.9246, 1.94743, 1.97397" \
          );
        }
        fall_power (tehvrow_buf_fb_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "1.51078, 1.58232, 1.67489, 1.73001, 1.77136", \
            "1.50951, 1.58082, 1.67387, 1.73036, 1.77601", \
            "1.52004, 1.59097, 1.68382, 1.73922, 1.7849", \
            "1.57216, 1.64249, 1.73465, 1.79059, 1.84127", \
            "1.71792, 1.78732, 1.87777, 1.93315, 1.98241" \
          );
        }
      }
    }
  }
  cell (tehvrow_tiehi) {
    area : 7.2576;
    cell_footprint : "tiehi";
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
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
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
      max_capacitance : 0.2;
      min_capacitance : 0.001;
    }
  }
  cell (tehvrow_tielo) {
    area : 7.2576;
    cell_footprint : "tielo";
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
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
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
      max_capacitance : 0.2;
      min_capacitance : 0.001;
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

library (tehvrow_fast_3p60V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 3.6;
  voltage_map (VDD, 3.6);
  voltage_map (VSS, 0);
  operating_conditions (fast_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 3.6;
  }
  default_operating_conditions : fast_3p60V_m40C;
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
    cell_leakage_power : 0.00216206;
    leakage_power () {
      when : "!A";
      value : 2.79121e-05;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.0042962;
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
      capacitance : 0.00590511;
      rise_capacitance : 0.00590486;
      rise_capacitance_range (0.00589356, 0.00591028);
      fall_capacitance : 0.00590536;
      fall_capacitance_range (0.00590331, 0.0059125);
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
            "0.0190315, 0.0300842, 0.0487262, 0.0824915, 0.146716, 0.274665, 0.530261", \
            "0.0277663, 0.0427478, 0.0617103, 0.0950792, 0.159173, 0.287103, 0.542709", \
            "0.0401078, 0.061595, 0.0883273, 0.126335, 0.189357, 0.316422, 0.571455", \
            "0.0584053, 0.0897335, 0.127963, 0.180475, 0.258359, 0.385377, 0.638095", \
            "0.0869251, 0.132358, 0.187881, 0.263327, 0.371255, 0.53584, 0.795521", \
            "0.124856, 0.186585, 0.262546, 0.365875, 0.512818, 0.730634, 1.06078", \
            "0.185467, 0.268617, 0.37202, 0.513435, 0.714797, 1.01171, 1.44938" \
          );
        }
        rise_transition (tehvrow_inv_x1_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0124701, 0.0260561, 0.0514017, 0.0984338, 0.188874, 0.369757, 0.731521", \
            "0.0214678, 0.0328911, 0.0537645, 0.0984365, 0.188887, 0.369763, 0.731525", \
            "0.0349438, 0.0509322, 0.0729418, 0.109424, 0.190835, 0.369798, 0.73154", \
            "0.0583496, 0.0819582, 0.110452, 0.152498, 0.222408, 0.379677, 0.731642", \
            "0.0993714, 0.135567, 0.178022, 0.234268, 0.318194, 0.459914, 0.765216", \
            "0.15961, 0.211127, 0.272077, 0.351467, 0.461207, 0.629695, 0.913972", \
            "0.265544, 0.336363, 0.423592, 0.537725, 0.692993, 0.915076, 1.25288" \
          );
        }
        cell_fall (tehvrow_inv_x1_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.022356, 0.0373811, 0.0624316, 0.107538, 0.193098, 0.363379, 0.70344", \
            "0.0287829, 0.0463241, 0.070545, 0.115118, 0.200543, 0.370846, 0.710958", \
            "0.035378, 0.0591413, 0.0906036, 0.137051, 0.220683, 0.389705, 0.729007", \
            "0.0425081, 0.0752052, 0.11712, 0.177941, 0.272308, 0.437721, 0.773339", \
            "0.0470617, 0.0927657, 0.150646, 0.232407, 0.3553, 0.552907, 0.885556", \
            "0.0434271, 0.104095, 0.180923, 0.288604, 0.447434, 0.694652, 1.09057", \
            "0.0223194, 0.102409, 0.204503, 0.347572, 0.557118, 0.877406, 1.37333" \
          );
        }
        fall_transition (tehvrow_inv_x1_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0123849, 0.030234, 0.0613278, 0.119091, 0.230193, 0.452402, 0.896824", \
            "0.0206809, 0.0351289, 0.0624317, 0.119106, 0.230202, 0.452407, 0.896827", \
            "0.0343825, 0.0539578, 0.0804433, 0.127609, 0.230924, 0.452437, 0.896844", \
            "0.0591403, 0.0862525, 0.120105, 0.171074, 0.259402, 0.458837, 0.896865", \
            "0.103953, 0.144215, 0.191787, 0.25713, 0.358538, 0.534868, 0.922436", \
            "0.170941, 0.227906, 0.294501, 0.382646, 0.509085, 0.712394, 1.06527", \
            "0.288946, 0.368859, 0.463312, 0.586991, 0.758459, 1.01316, 1.42004" \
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
            "0.0598892, 0.0618764, 0.0637697, 0.065178, 0.0660816, 0.0666144, 0.0669024", \
            "0.066964, 0.065615, 0.0652482, 0.0655164, 0.0660348, 0.0665028, 0.066816", \
            "0.0879401, 0.0833573, 0.0790531, 0.075222, 0.0722052, 0.07011, 0.0687852", \
            "0.137893, 0.130266, 0.121224, 0.110894, 0.0999216, 0.0894672, 0.081072", \
            "0.253155, 0.242655, 0.22869, 0.209858, 0.186332, 0.159214, 0.131868", \
            "0.460091, 0.447145, 0.429113, 0.402808, 0.365522, 0.316908, 0.260834", \
            "0.875786, 0.86031, 0.838098, 0.804348, 0.752857, 0.676904, 0.578081" \
          );
        }
        fall_power (tehvrow_inv_x1_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.0247071, -0.0220463, -0.0197246, -0.0180307, -0.0169496, -0.0163227, -0.015983", \
            "-0.0186609, -0.0192865, -0.0190257, -0.0182586, -0.0173545, -0.0166375, -0.0161718", \
            "0.00175136, -0.00217289, -0.00595538, -0.00925255, -0.0116955, -0.0133458, -0.0143564", \
            "0.0514512, 0.0446, 0.0361991, 0.0261923, 0.0155448, 0.00555463, -0.00241498", \
            "0.166652, 0.157055, 0.144101, 0.126193, 0.10287, 0.0754682, 0.0483152", \
            "0.373644, 0.361771, 0.345018, 0.320302, 0.28451, 0.23581, 0.178418", \
            "0.789466, 0.775303, 0.754715, 0.723132, 0.674492, 0.60124, 0.501754" \
          );
        }
      }
    }
  }
  cell (tehvrow_buf_tp) {
    area : 174.182;
    cell_footprint : "buf";
    cell_leakage_power : 0.0864742;
    leakage_power () {
      when : "!A";
      value : 0.129164;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.0437846;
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
      capacitance : 0.00613431;
      rise_capacitance : 0.00613664;
      rise_capacitance_range (0.00604847, 0.00619667);
      fall_capacitance : 0.00613197;
      fall_capacitance_range (0.0059865, 0.00624167);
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
            "0.260964, 0.287444, 0.342175, 0.432401, 0.790325", \
            "0.279087, 0.305572, 0.360336, 0.451337, 0.811398", \
            "0.341833, 0.368327, 0.42307, 0.513888, 0.875455", \
            "0.429664, 0.456203, 0.510894, 0.601572, 0.963753", \
            "0.531041, 0.557731, 0.612394, 0.703002, 1.06295" \
          );
        }
        rise_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0203772, 0.0418658, 0.104141, 0.227124, 0.732847", \
            "0.0203823, 0.0418798, 0.104184, 0.227444, 0.733328", \
            "0.020381, 0.0418801, 0.104216, 0.227458, 0.733932", \
            "0.0205711, 0.0420258, 0.104275, 0.227445, 0.73382", \
            "0.0210096, 0.0425066, 0.104459, 0.227484, 0.733812" \
          );
        }
        cell_fall (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.24995, 0.279483, 0.347855, 0.467282, 0.943414", \
            "0.276199, 0.305753, 0.374279, 0.494379, 0.973143", \
            "0.358362, 0.387916, 0.456415, 0.576367, 1.05482", \
            "0.492663, 0.522227, 0.59063, 0.710476, 1.19004", \
            "0.700771, 0.730412, 0.798652, 0.918278, 1.39778" \
          );
        }
        fall_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0168307, 0.043345, 0.121113, 0.27425, 0.896081", \
            "0.0168076, 0.0433107, 0.121081, 0.274509, 0.896518", \
            "0.0168543, 0.0433483, 0.121108, 0.274459, 0.896824", \
            "0.0170069, 0.0435261, 0.121267, 0.274332, 0.89704", \
            "0.0174351, 0.0439651, 0.121369, 0.27454, 0.896984" \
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
            "2.66326, 2.4336, 2.36084, 2.34958, 2.35188", \
            "2.66925, 2.4399, 2.36488, 2.3711, 2.4084", \
            "2.76898, 2.53897, 2.46125, 2.4813, 2.48868", \
            "3.07151, 2.83788, 2.75648, 2.76628, 2.76444", \
            "3.81766, 3.57509, 3.47983, 3.47576, 3.56328" \
          );
        }
        fall_power (tehvrow_buf_tp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "2.40538, 2.27666, 2.24558, 2.25714, 2.27493", \
            "2.41166, 2.28264, 2.25326, 2.27025, 2.30583", \
            "2.51032, 2.38041, 2.3515, 2.36002, 2.38475", \
            "2.81518, 2.68115, 2.64437, 2.6643, 2.81483", \
            "3.55403, 3.41014, 3.35794, 3.36231, 3.45082" \
          );
        }
      }
    }
  }
  cell (tehvrow_buf_dp) {
    area : 258.854;
    cell_footprint : "buf";
    cell_leakage_power : 0.123081;
    leakage_power () {
      when : "!A";
      value : 0.129413;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.116749;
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
      capacitance : 0.00613792;
      rise_capacitance : 0.00614061;
      rise_capacitance_range (0.00604656, 0.00622881);
      fall_capacitance : 0.00613522;
      fall_capacitance_range (0.00600489, 0.00626842);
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
            "0.413909, 0.46136, 0.536308, 0.638614, 1.01015", \
            "0.431916, 0.479365, 0.554361, 0.657062, 1.03044", \
            "0.494779, 0.542193, 0.617166, 0.719896, 1.09492", \
            "0.587291, 0.634709, 0.709707, 0.81248, 1.18836", \
            "0.70334, 0.750853, 0.825974, 0.928824, 1.30438" \
          );
        }
        rise_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0232168, 0.0550979, 0.124734, 0.247242, 0.759552", \
            "0.023217, 0.0551062, 0.124748, 0.247689, 0.759828", \
            "0.023217, 0.055131, 0.124754, 0.247631, 0.760523", \
            "0.0232641, 0.05521, 0.124793, 0.247597, 0.760478", \
            "0.0234673, 0.0554894, 0.124966, 0.247841, 0.760586" \
          );
        }
        cell_fall (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.451777, 0.510439, 0.604297, 0.735558, 1.22272", \
            "0.477782, 0.536468, 0.630462, 0.762109, 1.25008", \
            "0.558544, 0.617235, 0.711239, 0.84295, 1.33555", \
            "0.696042, 0.754723, 0.848691, 0.980392, 1.47263", \
            "0.918775, 0.97753, 1.07154, 1.20332, 1.69201" \
          );
        }
        fall_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0316096, 0.0663572, 0.147825, 0.296359, 0.923015", \
            "0.0316131, 0.0663518, 0.147913, 0.296628, 0.923425", \
            "0.0316088, 0.0663502, 0.14783, 0.296539, 0.923316", \
            "0.0316399, 0.0663969, 0.147915, 0.296653, 0.923948", \
            "0.0318764, 0.0667188, 0.148131, 0.296811, 0.923651" \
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
            "2.96746, 3.02965, 3.10144, 3.14244, 3.17304", \
            "2.97238, 3.03476, 3.10914, 3.14089, 3.21372", \
            "3.0533, 3.11508, 3.18881, 3.22542, 3.348", \
            "3.3167, 3.37687, 3.44981, 3.49952, 3.65292", \
            "3.99924, 4.05558, 4.12034, 4.15919, 4.31424" \
          );
        }
        fall_power (tehvrow_buf_dp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "3.01906, 3.15416, 3.3001, 3.38467, 3.44577", \
            "3.02368, 3.15857, 3.30563, 3.3872, 3.48181", \
            "3.10216, 3.23678, 3.37961, 3.46179, 3.5429", \
            "3.36854, 3.50182, 3.64356, 3.73072, 3.84253", \
            "4.06336, 4.19281, 4.33256, 4.4222, 4.47573" \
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

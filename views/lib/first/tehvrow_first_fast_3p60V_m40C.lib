library (tehvrow_first_fast_3p60V_m40C) {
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
      capacitance : 0.00613165;
      rise_capacitance : 0.00613253;
      rise_capacitance_range (0.00604719, 0.00618003);
      fall_capacitance : 0.00613078;
      fall_capacitance_range (0.00598881, 0.00626475);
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
            "0.267521, 0.294319, 0.349374, 0.439667, 0.797582", \
            "0.285635, 0.312438, 0.367507, 0.458606, 0.818683", \
            "0.348396, 0.375211, 0.430284, 0.521237, 0.883442", \
            "0.436525, 0.463388, 0.51839, 0.609232, 0.970758", \
            "0.538597, 0.565625, 0.620624, 0.711254, 1.07225" \
          );
        }
        rise_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0209431, 0.0425647, 0.104692, 0.227372, 0.732936", \
            "0.0209445, 0.0425638, 0.104757, 0.227509, 0.733425", \
            "0.0209618, 0.0425601, 0.104651, 0.22744, 0.733463", \
            "0.0211267, 0.0427316, 0.104854, 0.227481, 0.733714", \
            "0.0215755, 0.0431704, 0.105049, 0.227595, 0.734087" \
          );
        }
        cell_fall (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.256971, 0.286776, 0.355393, 0.474828, 0.950927", \
            "0.283192, 0.313017, 0.381795, 0.501844, 0.980256", \
            "0.365287, 0.395114, 0.463866, 0.583817, 1.06241", \
            "0.499847, 0.52969, 0.598345, 0.718223, 1.19777", \
            "0.708679, 0.738618, 0.807124, 0.926729, 1.40612" \
          );
        }
        fall_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0173126, 0.0439855, 0.121552, 0.274409, 0.896164", \
            "0.0173041, 0.0439944, 0.121507, 0.274571, 0.896625", \
            "0.0173483, 0.0440268, 0.121605, 0.274583, 0.897008", \
            "0.0175087, 0.0441851, 0.121714, 0.274686, 0.897105", \
            "0.0179652, 0.0446463, 0.121849, 0.27467, 0.896847" \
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
            "2.74928, 2.5105, 2.42784, 2.41535, 2.41488", \
            "2.7552, 2.51669, 2.43403, 2.4385, 2.53152", \
            "2.85393, 2.61472, 2.53253, 2.55031, 2.53872", \
            "3.1555, 2.91298, 2.82308, 2.82992, 2.85408", \
            "3.90053, 3.64903, 3.5447, 3.53794, 3.60468" \
          );
        }
        fall_power (tehvrow_buf_tp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "2.50037, 2.36336, 2.32604, 2.33583, 2.35005", \
            "2.50649, 2.36942, 2.333, 2.34477, 2.36634", \
            "2.60393, 2.4659, 2.4283, 2.43677, 2.46319", \
            "2.90772, 2.76562, 2.72214, 2.73967, 2.86532", \
            "3.64734, 3.49541, 3.43617, 3.43547, 3.50205" \
          );
        }
      }
    }
  }
  cell (tehvrow_buf_dp) {
    area : 297.562;
    cell_footprint : "buf";
    cell_leakage_power : 0.148908;
    leakage_power () {
      when : "!A";
      value : 0.138016;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.1598;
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
      capacitance : 0.0061399;
      rise_capacitance : 0.00614064;
      rise_capacitance_range (0.00604575, 0.00617639);
      fall_capacitance : 0.00613917;
      fall_capacitance_range (0.00603272, 0.00631267);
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
            "0.404664, 0.444292, 0.51174, 0.61039, 0.982908", \
            "0.421834, 0.461471, 0.528974, 0.628113, 1.00258", \
            "0.496005, 0.535608, 0.603148, 0.702244, 1.07755", \
            "0.616273, 0.65585, 0.723376, 0.822553, 1.19639", \
            "0.774343, 0.81398, 0.88161, 0.980745, 1.35603" \
          );
        }
        rise_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0194035, 0.0480913, 0.116796, 0.242179, 0.763171", \
            "0.0194181, 0.0481027, 0.116804, 0.24246, 0.763308", \
            "0.019402, 0.0480851, 0.116802, 0.242513, 0.764011", \
            "0.0194659, 0.0482016, 0.116888, 0.242582, 0.763899", \
            "0.0197153, 0.048517, 0.117093, 0.242556, 0.764214" \
          );
        }
        cell_fall (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.413918, 0.461584, 0.544237, 0.670379, 1.15836", \
            "0.439922, 0.487615, 0.570411, 0.696767, 1.1855", \
            "0.534692, 0.582394, 0.665199, 0.791706, 1.28243", \
            "0.702872, 0.750472, 0.833215, 0.959799, 1.44985", \
            "0.972156, 1.01976, 1.1025, 1.2291, 1.71985" \
          );
        }
        fall_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0239237, 0.054016, 0.134594, 0.288341, 0.925248", \
            "0.0239214, 0.054034, 0.134628, 0.28863, 0.925644", \
            "0.0239133, 0.0540241, 0.134661, 0.288607, 0.926089", \
            "0.0238915, 0.0540276, 0.134671, 0.288628, 0.925573", \
            "0.0240529, 0.0542698, 0.134856, 0.288582, 0.926169" \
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
            "3.61728, 3.68352, 3.7611, 3.80444, 3.83652", \
            "3.62034, 3.68708, 3.76261, 3.80372, 3.8952", \
            "3.7229, 3.78882, 3.86561, 3.89966, 3.99096", \
            "4.07959, 4.14313, 4.21704, 4.26085, 4.35996", \
            "4.96199, 5.01941, 5.08763, 5.14065, 5.22" \
          );
        }
        fall_power (tehvrow_buf_dp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "3.83843, 3.98362, 4.135, 4.21567, 4.27007", \
            "3.84098, 3.98596, 4.13975, 4.21474, 4.307", \
            "3.94301, 4.08762, 4.24062, 4.31701, 4.39207", \
            "4.3052, 4.44762, 4.59544, 4.66992, 4.77338", \
            "5.20707, 5.34449, 5.48305, 5.57028, 5.63306" \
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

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
  cell (tehvrow_inv_x2) {
    area : 12.096;
    cell_footprint : "inv";
    cell_leakage_power : 0.00432414;
    leakage_power () {
      when : "!A";
      value : 5.57993e-05;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.00859248;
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
      capacitance : 0.0118322;
      rise_capacitance : 0.0118317;
      rise_capacitance_range (0.0118075, 0.0118461);
      fall_capacitance : 0.0118327;
      fall_capacitance_range (0.0118286, 0.0118469);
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
            "0.0193767, 0.0304474, 0.0491002, 0.0828736, 0.147105, 0.275058, 0.530657", \
            "0.0282973, 0.043155, 0.0620603, 0.0954426, 0.159548, 0.287486, 0.5431", \
            "0.0408464, 0.0621137, 0.0887441, 0.126673, 0.189713, 0.316792, 0.571837", \
            "0.0594452, 0.090451, 0.128503, 0.180908, 0.258725, 0.385729, 0.638461", \
            "0.0883919, 0.133363, 0.188631, 0.263899, 0.371707, 0.536218, 0.795866", \
            "0.126813, 0.187927, 0.263539, 0.366634, 0.513403, 0.731091, 1.06116", \
            "0.188052, 0.270411, 0.373352, 0.514444, 0.715564, 1.01229, 1.44984" \
          );
        }
        rise_transition (tehvrow_inv_x2_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0127177, 0.0264177, 0.0517622, 0.0987901, 0.189231, 0.370113, 0.731877", \
            "0.0218289, 0.0331368, 0.0540752, 0.0987865, 0.189243, 0.370119, 0.731881", \
            "0.035422, 0.0512914, 0.0732263, 0.109719, 0.191184, 0.370151, 0.731893", \
            "0.0590849, 0.0824302, 0.110809, 0.152792, 0.22268, 0.380014, 0.731996", \
            "0.100493, 0.136286, 0.178508, 0.234647, 0.318505, 0.46017, 0.765513", \
            "0.161176, 0.21216, 0.272801, 0.351965, 0.461581, 0.63001, 0.914246", \
            "0.267589, 0.337833, 0.424624, 0.538441, 0.693491, 0.91544, 1.25318" \
          );
        }
        cell_fall (tehvrow_inv_x2_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0228478, 0.0378797, 0.0629382, 0.108055, 0.193623, 0.363909, 0.703972", \
            "0.0294138, 0.0468272, 0.0710156, 0.115611, 0.201049, 0.371365, 0.711484", \
            "0.0361727, 0.0597444, 0.0911134, 0.13751, 0.221165, 0.390206, 0.729523", \
            "0.043574, 0.0759804, 0.117737, 0.178465, 0.272778, 0.438198, 0.773836", \
            "0.0485168, 0.0938002, 0.151445, 0.233053, 0.355845, 0.553385, 0.886024", \
            "0.0453258, 0.105441, 0.181951, 0.289412, 0.448088, 0.695197, 1.09105", \
            "0.0247845, 0.104165, 0.205842, 0.348608, 0.557929, 0.878059, 1.37388" \
          );
        }
        fall_transition (tehvrow_inv_x2_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0128378, 0.0306769, 0.0617625, 0.11953, 0.23063, 0.45284, 0.897261", \
            "0.0211161, 0.0354655, 0.062846, 0.119549, 0.230636, 0.452844, 0.897265", \
            "0.0349604, 0.0543819, 0.0807842, 0.127985, 0.23134, 0.452876, 0.89728", \
            "0.0599735, 0.0867921, 0.120525, 0.17145, 0.259793, 0.459243, 0.897299", \
            "0.105214, 0.145002, 0.192351, 0.257556, 0.358928, 0.53523, 0.922832", \
            "0.172719, 0.229034, 0.295282, 0.38322, 0.50954, 0.712767, 1.06562", \
            "0.291402, 0.370461, 0.464424, 0.587781, 0.759043, 1.0136, 1.42042" \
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
            "0.122633, 0.126685, 0.130525, 0.133387, 0.135234, 0.136321, 0.136908", \
            "0.136525, 0.13396, 0.133326, 0.133945, 0.135061, 0.136051, 0.136728", \
            "0.178295, 0.16928, 0.160783, 0.153216, 0.147283, 0.143179, 0.14058", \
            "0.278047, 0.26294, 0.24498, 0.224431, 0.202583, 0.181778, 0.165096", \
            "0.508424, 0.487573, 0.459763, 0.422219, 0.375278, 0.321142, 0.266544", \
            "0.922169, 0.896436, 0.86049, 0.807988, 0.733536, 0.636422, 0.524376", \
            "1.75343, 1.72264, 1.67834, 1.61095, 1.50808, 1.3563, 1.15877" \
          );
        }
        fall_power (tehvrow_inv_x2_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "-0.0494089, -0.04401, -0.0393351, -0.035912, -0.0337219, -0.0324372, -0.0317614", \
            "-0.037539, -0.0386816, -0.0380776, -0.0364716, -0.0346032, -0.0331238, -0.0321631", \
            "0.00309854, -0.0046254, -0.0120867, -0.0185864, -0.023384, -0.0266088, -0.0285747", \
            "0.102344, 0.0887677, 0.0720731, 0.0521629, 0.0309709, 0.0110888, -0.00476563", \
            "0.332603, 0.313539, 0.287737, 0.252024, 0.205484, 0.150788, 0.0965875", \
            "0.746471, 0.722858, 0.689458, 0.64013, 0.568649, 0.471359, 0.356684", \
            "1.578, 1.54981, 1.50874, 1.44567, 1.3485, 1.2021, 1.00324" \
          );
        }
      }
    }
  }
  cell (tehvrow_inv_x4) {
    area : 19.3536;
    cell_footprint : "inv";
    cell_leakage_power : 0.00864731;
    leakage_power () {
      when : "!A";
      value : 0.000109693;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.0171849;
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
      capacitance : 0.0230105;
      rise_capacitance : 0.0230096;
      rise_capacitance_range (0.0229676, 0.0230307);
      fall_capacitance : 0.0230115;
      fall_capacitance_range (0.0230036, 0.0230395);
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
            "0.0180705, 0.0290538, 0.0476772, 0.0814279, 0.145641, 0.273582, 0.529173", \
            "0.0260422, 0.0415021, 0.0606998, 0.0940417, 0.15811, 0.286027, 0.541625", \
            "0.0375319, 0.059861, 0.0870054, 0.125323, 0.188313, 0.315363, 0.570381", \
            "0.0546044, 0.0872225, 0.126122, 0.179067, 0.257238, 0.38434, 0.637037", \
            "0.0814035, 0.128709, 0.185236, 0.261342, 0.369758, 0.534658, 0.794497", \
            "0.11736, 0.181613, 0.258934, 0.363189, 0.510802, 0.72912, 1.0596", \
            "0.175445, 0.261865, 0.367104, 0.509784, 0.712075, 1.00969, 1.44787" \
          );
        }
        rise_transition (tehvrow_inv_x4_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.0113477, 0.0246375, 0.0499909, 0.0970265, 0.18747, 0.368354, 0.730118", \
            "0.0199809, 0.0318834, 0.0525285, 0.0970419, 0.187476, 0.368356, 0.73012", \
            "0.0328709, 0.0495475, 0.0718097, 0.1082, 0.189506, 0.368395, 0.730141", \
            "0.0551739, 0.0799865, 0.109032, 0.151283, 0.221289, 0.378329, 0.730244", \
            "0.0945034, 0.132543, 0.175944, 0.232783, 0.316926, 0.458868, 0.76401", \
            "0.152819, 0.206777, 0.269107, 0.349342, 0.459702, 0.628474, 0.912873", \
            "0.256749, 0.330184, 0.419294, 0.534694, 0.690889, 0.913547, 1.25168" \
          );
        }
        cell_fall (tehvrow_inv_x4_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.0208366, 0.0358295, 0.0608913, 0.105998, 0.191549, 0.361824, 0.701881", \
            "0.0265871, 0.0446737, 0.0690594, 0.113604, 0.199009, 0.369301, 0.709403", \
            "0.0324216, 0.0569878, 0.0888764, 0.135596, 0.21919, 0.388178, 0.727466", \
            "0.038383, 0.0723255, 0.11489, 0.17612, 0.270799, 0.436243, 0.771819", \
            "0.0412843, 0.0887844, 0.14764, 0.230059, 0.353399, 0.551334, 0.88409", \
            "0.0358093, 0.0988345, 0.17698, 0.285577, 0.445051, 0.692744, 1.08899", \
            "0.0123779, 0.0954788, 0.199303, 0.34359, 0.55404, 0.875016, 1.37144" \
          );
        }
        fall_transition (tehvrow_inv_x4_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.0108771, 0.0285327, 0.0596372, 0.117411, 0.228515, 0.450727, 0.89515", \
            "0.0190917, 0.0338676, 0.0609216, 0.117431, 0.228519, 0.450731, 0.895153", \
            "0.0321488, 0.0523986, 0.0792548, 0.126157, 0.229316, 0.450744, 0.895169", \
            "0.0558641, 0.0841912, 0.118518, 0.169773, 0.257998, 0.457281, 0.895218", \
            "0.098974, 0.141186, 0.189667, 0.255524, 0.357115, 0.533609, 0.920938", \
            "0.163924, 0.223595, 0.291544, 0.380518, 0.507479, 0.711043, 1.06401", \
            "0.279316, 0.362726, 0.459095, 0.584019, 0.756285, 1.01154, 1.41869" \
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
            "0.227368, 0.235408, 0.24309, 0.248713, 0.252292, 0.254376, 0.255492", \
            "0.257214, 0.251179, 0.249404, 0.250301, 0.252256, 0.254016, 0.255204", \
            "0.342349, 0.323078, 0.305294, 0.289562, 0.277214, 0.268632, 0.263196", \
            "0.543326, 0.511744, 0.474786, 0.432886, 0.388537, 0.346356, 0.312552", \
            "1.00551, 0.962363, 0.905652, 0.829555, 0.734814, 0.625824, 0.51606", \
            "1.83423, 1.78123, 1.70821, 1.60218, 1.45228, 1.25712, 1.03234", \
            "3.49804, 3.43483, 3.34501, 3.20918, 3.00244, 2.6978, 2.30184" \
          );
        }
        fall_power (tehvrow_inv_x4_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "-0.108478, -0.0975532, -0.0879325, -0.0810501, -0.0767344, -0.0742404, -0.0728959", \
            "-0.0824857, -0.0855475, -0.0847523, -0.0817686, -0.0782219, -0.0754194, -0.0736123", \
            "0.000625995, -0.0158752, -0.0316128, -0.0452409, -0.0552968, -0.0620875, -0.0662499", \
            "0.200671, 0.172327, 0.138002, 0.0973382, 0.0542077, 0.0138488, -0.0182919", \
            "0.662641, 0.623228, 0.570618, 0.498269, 0.404302, 0.294082, 0.185002", \
            "1.4916, 1.44299, 1.37514, 1.27552, 1.13162, 0.936119, 0.705917", \
            "3.15585, 3.09804, 3.0148, 2.88767, 2.69235, 2.39858, 1.99992" \
          );
        }
      }
    }
  }
  cell (tehvrow_inv_x8) {
    area : 36.288;
    cell_footprint : "inv";
    cell_leakage_power : 0.0172947;
    leakage_power () {
      when : "!A";
      value : 0.000219387;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.0343699;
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
      capacitance : 0.0453471;
      rise_capacitance : 0.0453431;
      rise_capacitance_range (0.0452811, 0.0453997);
      fall_capacitance : 0.0453511;
      fall_capacitance_range (0.0453442, 0.0454172);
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
            "0.0158564, 0.0283867, 0.0469999, 0.0807384, 0.144941, 0.272876, 0.528464", \
            "0.0223017, 0.0407338, 0.0600631, 0.0933866, 0.157435, 0.285334, 0.540923", \
            "0.0320345, 0.0588575, 0.0862222, 0.124685, 0.187662, 0.314692, 0.569695", \
            "0.0466242, 0.0858185, 0.125087, 0.178251, 0.256559, 0.383698, 0.636371", \
            "0.0699618, 0.126721, 0.183787, 0.260254, 0.368911, 0.533944, 0.793855", \
            "0.102028, 0.178936, 0.256993, 0.361739, 0.509699, 0.728267, 1.05886", \
            "0.155157, 0.258293, 0.364498, 0.507835, 0.710613, 1.00855, 1.44701" \
          );
        }
        rise_transition (tehvrow_inv_x8_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00958273, 0.0239395, 0.0492973, 0.0963324, 0.186776, 0.36766, 0.729424", \
            "0.0172361, 0.0313607, 0.0519114, 0.0963285, 0.186788, 0.367666, 0.729428", \
            "0.0288915, 0.0488475, 0.0712073, 0.107618, 0.188871, 0.367695, 0.729447", \
            "0.0490463, 0.0790239, 0.108332, 0.150706, 0.220753, 0.377739, 0.729549", \
            "0.0852147, 0.131074, 0.174941, 0.232065, 0.31636, 0.458311, 0.762962", \
            "0.140204, 0.204663, 0.26767, 0.348343, 0.458975, 0.627993, 0.912096", \
            "0.241841, 0.327187, 0.417225, 0.533249, 0.689855, 0.912776, 1.25098" \
          );
        }
        cell_fall (tehvrow_inv_x8_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0180512, 0.0349226, 0.0599748, 0.105068, 0.190608, 0.360876, 0.700928", \
            "0.0223356, 0.0437327, 0.0681939, 0.112714, 0.198094, 0.368368, 0.708459", \
            "0.0266579, 0.055829, 0.0879232, 0.134757, 0.218318, 0.387272, 0.726539", \
            "0.0303561, 0.0708163, 0.113715, 0.175142, 0.269939, 0.435383, 0.770921", \
            "0.0301002, 0.0867436, 0.1461, 0.228837, 0.352386, 0.550438, 0.883231", \
            "0.0211116, 0.0961699, 0.174987, 0.284033, 0.443822, 0.691734, 1.08808", \
            "-0.00676591, 0.091985, 0.196697, 0.341589, 0.552491, 0.873816, 1.37042" \
          );
        }
        fall_transition (tehvrow_inv_x8_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00825284, 0.0276797, 0.0587839, 0.116558, 0.227662, 0.449874, 0.894298", \
            "0.0156893, 0.0331824, 0.0601265, 0.116567, 0.227673, 0.449879, 0.894301", \
            "0.0273978, 0.0515402, 0.0785544, 0.125372, 0.2285, 0.449895, 0.894311", \
            "0.0488354, 0.0830749, 0.117668, 0.169026, 0.257376, 0.456475, 0.894377", \
            "0.0883947, 0.139561, 0.188531, 0.254654, 0.356428, 0.53284, 0.919881", \
            "0.149131, 0.221299, 0.289982, 0.379381, 0.506648, 0.710149, 1.06339", \
            "0.25954, 0.359468, 0.456879, 0.582452, 0.75518, 1.01066, 1.41796" \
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
            "0.440503, 0.458104, 0.473188, 0.484168, 0.491112, 0.495144, 0.49734", \
            "0.507701, 0.491069, 0.486904, 0.488099, 0.491544, 0.494748, 0.496872", \
            "0.683179, 0.636127, 0.599652, 0.56745, 0.542196, 0.524448, 0.51318", \
            "1.08953, 1.0147, 0.939787, 0.855112, 0.765828, 0.680688, 0.612432", \
            "2.0181, 1.91706, 1.80268, 1.64956, 1.45919, 1.24045, 1.0202", \
            "3.67916, 3.55572, 3.4087, 3.19576, 2.89505, 2.50387, 2.05326", \
            "7.01042, 6.86387, 6.68326, 6.4107, 5.99634, 5.38618, 4.59342" \
          );
        }
        fall_power (tehvrow_inv_x8_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "-0.229974, -0.20534, -0.18621, -0.172618, -0.164145, -0.159256, -0.156629", \
            "-0.170808, -0.17985, -0.17884, -0.173414, -0.166692, -0.161364, -0.157932", \
            "0.000688076, -0.0393005, -0.0715979, -0.0993554, -0.120198, -0.134263, -0.142934", \
            "0.405198, 0.338271, 0.268767, 0.186742, 0.0997087, 0.0182792, -0.046553", \
            "1.33324, 1.24115, 1.13508, 0.989607, 0.800834, 0.579557, 0.36068", \
            "2.99448, 2.88156, 2.74499, 2.54497, 2.25635, 1.86451, 1.40333", \
            "6.32624, 6.19254, 6.02514, 5.77012, 5.37869, 4.7903, 3.99215" \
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
  cell (tehvrow_buf_fb) {
    area : 229.824;
    cell_footprint : "buf";
    cell_leakage_power : 0.0950778;
    leakage_power () {
      when : "!A";
      value : 0.137734;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.0524214;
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
      capacitance : 0.00613964;
      rise_capacitance : 0.00613989;
      rise_capacitance_range (0.00604347, 0.00619983);
      fall_capacitance : 0.00613939;
      fall_capacitance_range (0.00598092, 0.00623867);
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
            "0.424204, 0.481514, 0.568054, 0.678255, 1.05323", \
            "0.442314, 0.499627, 0.586214, 0.697476, 1.07642", \
            "0.505261, 0.562568, 0.649155, 0.760421, 1.1405", \
            "0.593419, 0.650721, 0.737238, 0.848242, 1.22907", \
            "0.695012, 0.752255, 0.838707, 0.949697, 1.32847" \
          );
        }
        rise_transition (tehvrow_buf_fb_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0289386, 0.0656272, 0.13883, 0.25971, 0.761542", \
            "0.0289384, 0.0656319, 0.138782, 0.260104, 0.761743", \
            "0.0289402, 0.0656318, 0.138886, 0.259996, 0.762365", \
            "0.0289462, 0.0656574, 0.138864, 0.260111, 0.762347", \
            "0.0289746, 0.0657469, 0.13898, 0.260166, 0.762241" \
          );
        }
        cell_fall (tehvrow_buf_fb_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.423192, 0.482174, 0.579923, 0.714111, 1.20116", \
            "0.449444, 0.508448, 0.606349, 0.741545, 1.23211", \
            "0.531668, 0.590692, 0.688576, 0.82354, 1.31671", \
            "0.666426, 0.725413, 0.82326, 0.958262, 1.45529", \
            "0.875535, 0.934464, 1.03223, 1.16721, 1.65998" \
          );
        }
        fall_transition (tehvrow_buf_fb_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.030489, 0.0674947, 0.151546, 0.299087, 0.919753", \
            "0.0304847, 0.0674808, 0.151618, 0.299384, 0.919954", \
            "0.0304873, 0.0674861, 0.151646, 0.299303, 0.920068", \
            "0.0304969, 0.0675312, 0.151663, 0.299469, 0.920009", \
            "0.0305224, 0.0676127, 0.151767, 0.299463, 0.920634" \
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
            "2.55855, 2.60953, 2.67149, 2.71692, 2.75436", \
            "2.56423, 2.61551, 2.67638, 2.72347, 2.80188", \
            "2.65427, 2.7054, 2.76692, 2.81074, 2.94696", \
            "2.92297, 2.9732, 3.03156, 3.08066, 3.20364", \
            "3.5906, 3.63859, 3.6936, 3.74206, 3.89088" \
          );
        }
        fall_power (tehvrow_buf_fb_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "2.33587, 2.45017, 2.59295, 2.68659, 2.76018", \
            "2.3417, 2.45577, 2.60048, 2.70001, 2.7663", \
            "2.43139, 2.54525, 2.68854, 2.78548, 2.85181", \
            "2.7046, 2.81737, 2.95838, 3.04831, 3.20274", \
            "3.37847, 3.48852, 3.62423, 3.72024, 3.82694" \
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

library (tehvrow_first_slow_3p00V_125C) {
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

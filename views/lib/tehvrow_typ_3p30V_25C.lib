library (tehvrow_typ_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 3.3;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (typ_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : typ_3p30V_25C;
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
    cell_leakage_power : 0.000530491;
    leakage_power () {
      when : "!A";
      value : 0.000288327;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.000772655;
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
      capacitance : 0.00563465;
      rise_capacitance : 0.00563439;
      rise_capacitance_range (0.00562348, 0.00564097);
      fall_capacitance : 0.00563491;
      fall_capacitance_range (0.00563297, 0.00564197);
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
            "0.0247201, 0.0411303, 0.0682023, 0.117221, 0.210646, 0.396969, 0.769315", \
            "0.0350869, 0.0540074, 0.080636, 0.129662, 0.223227, 0.409684, 0.78212", \
            "0.048738, 0.0757527, 0.110323, 0.159974, 0.252914, 0.439029, 0.811293", \
            "0.0691583, 0.107438, 0.15512, 0.222581, 0.322354, 0.50682, 0.877728", \
            "0.100092, 0.155095, 0.222935, 0.316431, 0.453757, 0.665065, 1.03245", \
            "0.139588, 0.214145, 0.306335, 0.432614, 0.614452, 0.890974, 1.31497", \
            "0.199761, 0.300317, 0.425522, 0.597289, 0.843318, 1.21041, 1.76543" \
          );
        }
        rise_transition (tehvrow_inv_x1_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0171326, 0.0383731, 0.0754812, 0.144412, 0.276974, 0.5421, 1.07235", \
            "0.0270589, 0.0422058, 0.0756562, 0.144422, 0.276979, 0.542103, 1.07236", \
            "0.0404563, 0.0620108, 0.0907628, 0.149378, 0.277013, 0.54212, 1.07236", \
            "0.0655956, 0.0942673, 0.13186, 0.188292, 0.296427, 0.543362, 1.07238", \
            "0.109842, 0.152364, 0.203462, 0.275661, 0.390186, 0.600572, 1.08131", \
            "0.17363, 0.234195, 0.305759, 0.401048, 0.540877, 0.770857, 1.19145", \
            "0.28216, 0.367756, 0.469945, 0.603824, 0.789745, 1.07128, 1.53193" \
          );
        }
        cell_fall (tehvrow_inv_x1_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0283774, 0.0480143, 0.0802221, 0.1382, 0.248397, 0.467964, 0.906624", \
            "0.036901, 0.0573686, 0.0890284, 0.147057, 0.257506, 0.47731, 0.916129", \
            "0.0463852, 0.0753967, 0.113202, 0.170605, 0.280151, 0.49949, 0.938085", \
            "0.0578359, 0.0975667, 0.148756, 0.222856, 0.336104, 0.552694, 0.989304", \
            "0.069465, 0.125105, 0.195562, 0.295299, 0.445668, 0.68269, 1.11262", \
            "0.0752465, 0.149567, 0.243305, 0.374477, 0.568197, 0.870718, 1.34657", \
            "0.0688218, 0.167859, 0.293172, 0.467935, 0.723282, 1.11392, 1.72083" \
          );
        }
        fall_transition (tehvrow_inv_x1_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.016819, 0.0400476, 0.0807705, 0.156447, 0.301998, 0.593111, 1.17534", \
            "0.0237788, 0.0423225, 0.0807615, 0.156453, 0.302003, 0.593113, 1.17535", \
            "0.0384194, 0.0617126, 0.0938146, 0.159953, 0.302042, 0.593121, 1.17536", \
            "0.0639228, 0.0956531, 0.136606, 0.198032, 0.318779, 0.593588, 1.17539", \
            "0.109664, 0.15583, 0.211389, 0.290183, 0.414133, 0.647324, 1.1815", \
            "0.17647, 0.241656, 0.318231, 0.421102, 0.57331, 0.822462, 1.28784", \
            "0.290952, 0.383157, 0.491429, 0.633717, 0.833612, 1.13961, 1.639" \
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
            "0.0485608, 0.0506827, 0.0521565, 0.0530742, 0.0536085, 0.0539055, 0.0540606", \
            "0.0504501, 0.050621, 0.0514107, 0.0523238, 0.0530772, 0.0535854, 0.0538824", \
            "0.0596102, 0.0572989, 0.0556555, 0.0546916, 0.0542685, 0.054153, 0.0541431", \
            "0.0831075, 0.0781879, 0.0730966, 0.0680394, 0.0634953, 0.059895, 0.0574497", \
            "0.138692, 0.13117, 0.121893, 0.110656, 0.098109, 0.0853479, 0.0742236", \
            "0.239394, 0.229674, 0.216734, 0.199082, 0.176464, 0.149975, 0.12277", \
            "0.44249, 0.430492, 0.413813, 0.389482, 0.354654, 0.308131, 0.253734" \
          );
        }
        fall_power (tehvrow_inv_x1_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.0185429, -0.0161382, -0.0142924, -0.0131338, -0.0124601, -0.0120768, -0.0118816", \
            "-0.0174701, -0.0167731, -0.0155818, -0.0142687, -0.0132306, -0.0125293, -0.0121137", \
            "-0.0086894, -0.0104455, -0.0116267, -0.0121703, -0.012195, -0.012039, -0.0118807", \
            "0.0147494, 0.0106226, 0.00607698, 0.00140258, -0.0027543, -0.00606966, -0.00837643", \
            "0.070454, 0.0640979, 0.055938, 0.0455011, 0.0333036, 0.0207121, 0.00973403", \
            "0.171358, 0.163175, 0.15197, 0.136163, 0.114848, 0.0886195, 0.0611721", \
            "0.374725, 0.364706, 0.350447, 0.329167, 0.297762, 0.25363, 0.199313" \
          );
        }
      }
    }
  }
  cell (tehvrow_buf_tp) {
    area : 174.182;
    cell_footprint : "buf";
    cell_leakage_power : 0.0211028;
    leakage_power () {
      when : "!A";
      value : 0.0259947;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.016211;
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
      capacitance : 0.00586603;
      rise_capacitance : 0.00586479;
      rise_capacitance_range (0.00577476, 0.0058903);
      fall_capacitance : 0.00586727;
      fall_capacitance_range (0.00574055, 0.00588136);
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
            "0.342887, 0.380291, 0.459404, 0.591088, 1.11284", \
            "0.362123, 0.39954, 0.478711, 0.610888, 1.1346", \
            "0.436252, 0.473673, 0.552835, 0.684957, 1.21014", \
            "0.545988, 0.583457, 0.662601, 0.794709, 1.31878", \
            "0.685899, 0.723513, 0.802625, 0.934654, 1.45899" \
          );
        }
        rise_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0263808, 0.0581209, 0.150581, 0.33202, 1.07365", \
            "0.0263832, 0.0581012, 0.150534, 0.332223, 1.074", \
            "0.0264029, 0.0581229, 0.15053, 0.33225, 1.07426", \
            "0.0265686, 0.0582921, 0.150592, 0.332268, 1.07436", \
            "0.0269667, 0.0587087, 0.15088, 0.332299, 1.07402" \
          );
        }
        cell_fall (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.337952, 0.378183, 0.468362, 0.623067, 1.23761", \
            "0.363479, 0.40373, 0.494075, 0.649146, 1.26508", \
            "0.452641, 0.492897, 0.583242, 0.738445, 1.35631", \
            "0.599732, 0.640008, 0.730287, 0.885386, 1.50301", \
            "0.82862, 0.868953, 0.959136, 1.11406, 1.73099" \
          );
        }
        fall_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0229821, 0.0582769, 0.160201, 0.360345, 1.17478", \
            "0.0229831, 0.058294, 0.160209, 0.36038, 1.175", \
            "0.0229956, 0.0582838, 0.160252, 0.360512, 1.1755", \
            "0.0231273, 0.0584512, 0.160264, 0.360523, 1.17519", \
            "0.0235103, 0.0588527, 0.1605, 0.360441, 1.17545" \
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
            "2.00047, 1.86879, 1.84896, 1.85803, 1.86912", \
            "1.99987, 1.86829, 1.84793, 1.8582, 1.91268", \
            "2.03913, 1.90704, 1.88628, 1.89717, 1.93842", \
            "2.17785, 2.04349, 2.01927, 2.02957, 2.05854", \
            "2.53216, 2.39191, 2.36161, 2.37032, 2.32518" \
          );
        }
        fall_power (tehvrow_buf_tp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "1.85685, 1.77461, 1.7745, 1.7938, 1.81373", \
            "1.8563, 1.77383, 1.77463, 1.79836, 1.8199", \
            "1.89437, 1.81137, 1.81103, 1.83534, 1.83205", \
            "2.0308, 1.94567, 1.94349, 1.9634, 1.97966", \
            "2.3848, 2.29364, 2.28293, 2.30288, 2.35789" \
          );
        }
      }
    }
  }
  cell (tehvrow_buf_dp) {
    area : 258.854;
    cell_footprint : "buf";
    cell_leakage_power : 0.0280418;
    leakage_power () {
      when : "!A";
      value : 0.0283298;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.0277537;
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
      capacitance : 0.00587067;
      rise_capacitance : 0.00586945;
      rise_capacitance_range (0.0057773, 0.00589515);
      fall_capacitance : 0.00587188;
      fall_capacitance_range (0.00576758, 0.00590258);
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
            "0.563552, 0.62838, 0.733337, 0.87931, 1.41527", \
            "0.582763, 0.647592, 0.752604, 0.898872, 1.43673", \
            "0.656753, 0.721602, 0.826625, 0.972953, 1.5119", \
            "0.770207, 0.835012, 0.940069, 1.08634, 1.62581", \
            "0.925761, 0.990597, 1.09577, 1.24218, 1.78176" \
          );
        }
        rise_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0320832, 0.0767648, 0.177081, 0.35567, 1.10165", \
            "0.0320862, 0.0767607, 0.177103, 0.355869, 1.10178", \
            "0.0320875, 0.0767471, 0.177106, 0.355823, 1.10222", \
            "0.0321194, 0.076819, 0.177134, 0.35594, 1.10193", \
            "0.03231, 0.0770626, 0.177268, 0.356026, 1.10239" \
          );
        }
        cell_fall (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.594667, 0.673158, 0.79768, 0.96943, 1.59841", \
            "0.62014, 0.698655, 0.823327, 0.995198, 1.62515", \
            "0.708289, 0.786827, 0.911522, 1.08355, 1.71465", \
            "0.857277, 0.93575, 1.06042, 1.23243, 1.86302", \
            "1.10188, 1.18024, 1.30491, 1.47698, 2.10787" \
          );
        }
        fall_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.045053, 0.0909732, 0.198734, 0.392563, 1.20873", \
            "0.0450522, 0.090974, 0.198788, 0.39281, 1.209", \
            "0.0450452, 0.0909707, 0.198736, 0.392765, 1.20928", \
            "0.0450382, 0.0909977, 0.198809, 0.392794, 1.2094", \
            "0.0451698, 0.091226, 0.198956, 0.392892, 1.20911" \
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
            "2.36143, 2.40992, 2.46487, 2.4944, 2.51526", \
            "2.36057, 2.40913, 2.46434, 2.49157, 2.53374", \
            "2.39113, 2.43972, 2.49529, 2.52193, 2.57697", \
            "2.5087, 2.55651, 2.61116, 2.63881, 2.72811", \
            "2.8316, 2.87681, 2.93004, 2.96165, 3.05448" \
          );
        }
        fall_power (tehvrow_buf_dp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "2.35355, 2.46197, 2.57709, 2.641, 2.68609", \
            "2.35265, 2.46096, 2.577, 2.6446, 2.67739", \
            "2.38143, 2.48964, 2.60403, 2.6673, 2.75572", \
            "2.4981, 2.60565, 2.7212, 2.78992, 2.88036", \
            "2.82764, 2.93234, 3.04291, 3.11094, 3.16653" \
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

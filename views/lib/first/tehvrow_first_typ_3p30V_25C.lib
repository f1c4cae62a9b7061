library (tehvrow_first_typ_3p30V_25C) {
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
      capacitance : 0.00586588;
      rise_capacitance : 0.00586476;
      rise_capacitance_range (0.00577491, 0.0058903);
      fall_capacitance : 0.005867;
      fall_capacitance_range (0.00573739, 0.00588661);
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
            "0.352233, 0.390101, 0.469708, 0.601516, 1.12328", \
            "0.371464, 0.409343, 0.48901, 0.621345, 1.14499", \
            "0.445595, 0.483478, 0.563147, 0.695423, 1.22053", \
            "0.555605, 0.593539, 0.673187, 0.805412, 1.33152", \
            "0.696356, 0.734449, 0.814109, 0.946208, 1.47036" \
          );
        }
        rise_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0271484, 0.0590576, 0.151221, 0.332357, 1.07379", \
            "0.0271469, 0.0590418, 0.151279, 0.332497, 1.0741", \
            "0.0271943, 0.0590786, 0.151266, 0.332443, 1.07409", \
            "0.0273398, 0.0592342, 0.151326, 0.332407, 1.07424", \
            "0.0278024, 0.0596765, 0.151571, 0.332469, 1.07445" \
          );
        }
        cell_fall (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.34759, 0.388235, 0.478849, 0.633636, 1.24817", \
            "0.373103, 0.413775, 0.504553, 0.659707, 1.2756", \
            "0.4622, 0.502879, 0.593666, 0.748939, 1.3667", \
            "0.609464, 0.650161, 0.740888, 0.896024, 1.51407", \
            "0.839186, 0.879959, 0.970599, 1.12561, 1.74265" \
          );
        }
        fall_transition (tehvrow_buf_tp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0236438, 0.0592109, 0.160854, 0.360612, 1.17491", \
            "0.0236436, 0.0592018, 0.160877, 0.360825, 1.17525", \
            "0.0236618, 0.059223, 0.160857, 0.360786, 1.17538", \
            "0.0237956, 0.0593644, 0.160947, 0.360794, 1.17558", \
            "0.0241959, 0.0598009, 0.161136, 0.360876, 1.17535" \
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
            "2.06841, 1.92892, 1.90397, 1.911, 1.92159", \
            "2.06791, 1.92842, 1.90228, 1.91202, 1.91796", \
            "2.10664, 1.9666, 1.9401, 1.94928, 2.01036", \
            "2.24454, 2.10226, 2.07336, 2.08138, 2.03247", \
            "2.59876, 2.45048, 2.41392, 2.42629, 2.44332" \
          );
        }
        fall_power (tehvrow_buf_tp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "1.93193, 1.84346, 1.83808, 1.85707, 1.87601", \
            "1.93142, 1.84263, 1.83859, 1.86093, 1.87904", \
            "1.96881, 1.87949, 1.87499, 1.89595, 1.91734", \
            "2.10418, 2.01279, 2.00451, 2.02666, 2.05788", \
            "2.45797, 2.36055, 2.34488, 2.36352, 2.42235" \
          );
        }
      }
    }
  }
  cell (tehvrow_buf_dp) {
    area : 297.562;
    cell_footprint : "buf";
    cell_leakage_power : 0.032342;
    leakage_power () {
      when : "!A";
      value : 0.0301877;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.0344962;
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
      capacitance : 0.00586988;
      rise_capacitance : 0.0058687;
      rise_capacitance_range (0.00577833, 0.00589433);
      fall_capacitance : 0.00587106;
      fall_capacitance_range (0.00576788, 0.0058907);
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
            "0.543473, 0.597901, 0.692863, 0.834012, 1.37066", \
            "0.562339, 0.616794, 0.711829, 0.853286, 1.39107", \
            "0.64554, 0.69999, 0.795036, 0.936519, 1.47425", \
            "0.791988, 0.846371, 0.941468, 1.08298, 1.62233", \
            "0.995793, 1.05014, 1.14534, 1.2869, 1.82631" \
          );
        }
        rise_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0269215, 0.0673005, 0.166503, 0.348893, 1.10466", \
            "0.0269146, 0.0673197, 0.166519, 0.349156, 1.10474", \
            "0.0269094, 0.0673051, 0.166527, 0.348956, 1.10524", \
            "0.0269416, 0.0673535, 0.166518, 0.349008, 1.105", \
            "0.0271715, 0.0676639, 0.166792, 0.34913, 1.10529" \
          );
        }
        cell_fall (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.550866, 0.614372, 0.723513, 0.887444, 1.51601", \
            "0.576329, 0.639866, 0.749163, 0.913302, 1.54235", \
            "0.675596, 0.739135, 0.84845, 1.0127, 1.64275", \
            "0.85978, 0.923194, 1.03248, 1.19671, 1.82624", \
            "1.15617, 1.21937, 1.32857, 1.49288, 2.12267" \
          );
        }
        fall_transition (tehvrow_buf_dp_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0338033, 0.073807, 0.180021, 0.379781, 1.20933", \
            "0.0338013, 0.0738289, 0.180026, 0.379967, 1.20962", \
            "0.0337963, 0.0738073, 0.179985, 0.380015, 1.21006", \
            "0.0337644, 0.0738362, 0.180028, 0.38, 1.20997", \
            "0.0338351, 0.0739847, 0.180174, 0.380017, 1.21001" \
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
            "2.86525, 2.91769, 2.97571, 3.00689, 3.02841", \
            "2.8641, 2.91674, 2.9761, 3.00336, 3.06306", \
            "2.89935, 2.95182, 3.00917, 3.03854, 3.07692", \
            "3.05835, 3.10939, 3.16734, 3.20229, 3.22707", \
            "3.47572, 3.52285, 3.57746, 3.60782, 3.67686" \
          );
        }
        fall_power (tehvrow_buf_dp_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "2.98961, 3.10616, 3.22496, 3.28326, 3.32185", \
            "2.98846, 3.10488, 3.224, 3.28271, 3.33082", \
            "3.02239, 3.13865, 3.25755, 3.31855, 3.37775", \
            "3.18163, 3.29656, 3.41504, 3.48325, 3.55981", \
            "3.61172, 3.72266, 3.83605, 3.90519, 3.99079" \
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

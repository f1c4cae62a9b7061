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
  cell (tehvrow_inv_x2) {
    area : 12.096;
    cell_footprint : "inv";
    cell_leakage_power : 0.00106097;
    leakage_power () {
      when : "!A";
      value : 0.000576642;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.0015453;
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
      capacitance : 0.0112912;
      rise_capacitance : 0.0112908;
      rise_capacitance_range (0.0112693, 0.0113038);
      fall_capacitance : 0.0112917;
      fall_capacitance_range (0.0112879, 0.0113058);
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
            "0.0252647, 0.0416759, 0.0687588, 0.117787, 0.211218, 0.397545, 0.769893", \
            "0.0358003, 0.0545074, 0.0811632, 0.130204, 0.223783, 0.410251, 0.782693", \
            "0.0496653, 0.0764396, 0.110889, 0.160486, 0.253445, 0.439581, 0.811856", \
            "0.0704349, 0.108336, 0.155827, 0.223171, 0.322863, 0.507346, 0.878274", \
            "0.101876, 0.156331, 0.223873, 0.317166, 0.454371, 0.665576, 1.03297", \
            "0.141961, 0.215785, 0.307565, 0.433557, 0.615196, 0.891586, 1.31548", \
            "0.2029, 0.302504, 0.42715, 0.598526, 0.844274, 1.21116, 1.76604" \
          );
        }
        rise_transition (tehvrow_inv_x2_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0176678, 0.0388982, 0.0760048, 0.144934, 0.277496, 0.542622, 1.07287", \
            "0.0274147, 0.0426269, 0.0761323, 0.14495, 0.2775, 0.542625, 1.07288", \
            "0.0410755, 0.0624884, 0.0911644, 0.149822, 0.277523, 0.542648, 1.07288", \
            "0.0664643, 0.0948614, 0.132341, 0.188687, 0.296852, 0.543868, 1.0729", \
            "0.111157, 0.153213, 0.20407, 0.276164, 0.390584, 0.601017, 1.08181", \
            "0.175497, 0.235404, 0.306595, 0.401672, 0.541384, 0.771273, 1.19187", \
            "0.284755, 0.369483, 0.47115, 0.604688, 0.790381, 1.07179, 1.53235" \
          );
        }
        cell_fall (tehvrow_inv_x2_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0290398, 0.0486717, 0.0808863, 0.138873, 0.249077, 0.468649, 0.907311", \
            "0.037657, 0.0579736, 0.089656, 0.147704, 0.258169, 0.477984, 0.91681", \
            "0.04737, 0.0761558, 0.113842, 0.171219, 0.28079, 0.500147, 0.938756", \
            "0.0591434, 0.0985231, 0.149536, 0.223521, 0.336706, 0.553322, 0.989957", \
            "0.0712502, 0.12638, 0.19655, 0.296105, 0.446351, 0.683287, 1.11325", \
            "0.077591, 0.151224, 0.244568, 0.375474, 0.569004, 0.871403, 1.34717", \
            "0.0718948, 0.170033, 0.294819, 0.469213, 0.724291, 1.11474, 1.72152" \
          );
        }
        fall_transition (tehvrow_inv_x2_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0174014, 0.0406196, 0.0813428, 0.15702, 0.302572, 0.593685, 1.17592", \
            "0.0242973, 0.0428033, 0.0813501, 0.157034, 0.302576, 0.593689, 1.17592", \
            "0.0391054, 0.0622279, 0.0942604, 0.160465, 0.302604, 0.593701, 1.17593", \
            "0.06489, 0.0963049, 0.137133, 0.198477, 0.319277, 0.594143, 1.17597", \
            "0.111101, 0.156752, 0.21206, 0.290734, 0.414595, 0.647802, 1.18206", \
            "0.178509, 0.242943, 0.319136, 0.421766, 0.573843, 0.822934, 1.28834", \
            "0.293811, 0.384995, 0.492701, 0.634628, 0.834285, 1.14015, 1.63947" \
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
            "0.0996207, 0.103883, 0.106861, 0.108725, 0.109811, 0.110418, 0.110748", \
            "0.103179, 0.103616, 0.105263, 0.107151, 0.108702, 0.109751, 0.110352", \
            "0.121339, 0.116836, 0.113635, 0.111784, 0.111009, 0.110837, 0.110847", \
            "0.16819, 0.158482, 0.148401, 0.138366, 0.129367, 0.122242, 0.117414", \
            "0.279225, 0.264313, 0.245866, 0.223489, 0.198482, 0.173049, 0.150876", \
            "0.480516, 0.461215, 0.435442, 0.400237, 0.355096, 0.302214, 0.247896", \
            "0.886588, 0.862742, 0.829491, 0.780928, 0.711371, 0.61843, 0.509718" \
          );
        }
        fall_power (tehvrow_inv_x2_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.01, 0.024, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "-0.0369943, -0.0321847, -0.0284682, -0.0261234, -0.0247614, -0.023985, -0.0235887", \
            "-0.0350381, -0.0335726, -0.0311362, -0.0284622, -0.0263462, -0.0249141, -0.0240665", \
            "-0.0176334, -0.0210503, -0.0233366, -0.0243552, -0.0243411, -0.0239774, -0.0236257", \
            "0.0291156, 0.0209605, 0.0119534, 0.00268398, -0.00555163, -0.0121098, -0.0166646", \
            "0.140408, 0.127797, 0.111561, 0.0907698, 0.066458, 0.0413586, 0.0194812", \
            "0.342121, 0.325861, 0.303534, 0.272002, 0.229455, 0.177084, 0.122276", \
            "0.748763, 0.728831, 0.700399, 0.657921, 0.595191, 0.507015, 0.398468" \
          );
        }
      }
    }
  }
  cell (tehvrow_inv_x4) {
    area : 19.3536;
    cell_footprint : "inv";
    cell_leakage_power : 0.00210865;
    leakage_power () {
      when : "!A";
      value : 0.00113059;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.00308671;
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
      capacitance : 0.0219287;
      rise_capacitance : 0.0219277;
      rise_capacitance_range (0.0218853, 0.0219534);
      fall_capacitance : 0.0219297;
      fall_capacitance_range (0.0219223, 0.0219573);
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
            "0.0230641, 0.0394648, 0.0665344, 0.11554, 0.208952, 0.395266, 0.767607", \
            "0.0326309, 0.0524156, 0.079005, 0.127995, 0.221542, 0.407988, 0.780416", \
            "0.0452626, 0.0733245, 0.108448, 0.158343, 0.251262, 0.437344, 0.809599", \
            "0.0641278, 0.104059, 0.152585, 0.220582, 0.320725, 0.505168, 0.876052", \
            "0.0928301, 0.15026, 0.21939, 0.313731, 0.451634, 0.663421, 1.0308", \
            "0.129726, 0.207585, 0.301548, 0.429027, 0.611733, 0.888851, 1.31333", \
            "0.186537, 0.291416, 0.419029, 0.592442, 0.839686, 1.20766, 1.7633" \
          );
        }
        rise_transition (tehvrow_inv_x4_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.0148131, 0.0360961, 0.0732277, 0.142165, 0.274731, 0.539859, 1.07011", \
            "0.0247654, 0.0403712, 0.0735502, 0.142177, 0.274733, 0.53986, 1.07012", \
            "0.037613, 0.0598942, 0.0890118, 0.147363, 0.274787, 0.53988, 1.07013", \
            "0.0615075, 0.0915877, 0.129717, 0.186634, 0.294517, 0.541155, 1.07017", \
            "0.103637, 0.148484, 0.200678, 0.27349, 0.388437, 0.598617, 1.07916", \
            "0.164807, 0.228663, 0.301926, 0.398247, 0.538638, 0.769055, 1.18961", \
            "0.269892, 0.359833, 0.464478, 0.599939, 0.78695, 1.06908, 1.53012" \
          );
        }
        cell_fall (tehvrow_inv_x4_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.0260824, 0.0457871, 0.0780365, 0.136018, 0.246208, 0.46577, 0.904425", \
            "0.0340525, 0.055248, 0.0868697, 0.144888, 0.255329, 0.475122, 0.913933", \
            "0.0423886, 0.0724817, 0.1109, 0.168487, 0.278004, 0.497318, 0.9359", \
            "0.0523006, 0.0936821, 0.145736, 0.220421, 0.334019, 0.550568, 0.987138", \
            "0.061688, 0.11976, 0.191523, 0.292136, 0.443112, 0.680621, 1.1105", \
            "0.0649244, 0.142485, 0.238008, 0.3704, 0.564984, 0.868153, 1.34451", \
            "0.0552013, 0.158466, 0.286163, 0.462589, 0.719167, 1.11069, 1.71824" \
          );
        }
        fall_transition (tehvrow_inv_x4_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.0143051, 0.0375874, 0.0783343, 0.154022, 0.299579, 0.590695, 1.17293", \
            "0.0215975, 0.0402553, 0.0783267, 0.154028, 0.299585, 0.590697, 1.17293", \
            "0.0354948, 0.0596489, 0.0919769, 0.157758, 0.299631, 0.590723, 1.17294", \
            "0.059809, 0.0929729, 0.134519, 0.196265, 0.316681, 0.591217, 1.17297", \
            "0.103484, 0.152035, 0.20866, 0.288021, 0.4123, 0.645343, 1.17925", \
            "0.167712, 0.236297, 0.314528, 0.418364, 0.571152, 0.820627, 1.28581", \
            "0.278714, 0.375521, 0.486191, 0.629983, 0.830861, 1.1374, 1.63719" \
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
            "0.183021, 0.192004, 0.198073, 0.201759, 0.203871, 0.205029, 0.205656", \
            "0.19191, 0.192215, 0.195274, 0.198871, 0.201821, 0.203808, 0.204963", \
            "0.229705, 0.219697, 0.212711, 0.208609, 0.206748, 0.206184, 0.206052", \
            "0.324809, 0.304144, 0.283133, 0.262452, 0.243966, 0.229317, 0.219384", \
            "0.548255, 0.517077, 0.479167, 0.433564, 0.382889, 0.331485, 0.286704", \
            "0.952017, 0.911965, 0.859356, 0.787987, 0.696844, 0.590403, 0.481173", \
            "1.7654, 1.71615, 1.64852, 1.5504, 1.41032, 1.22354, 1.00544" \
          );
        }
        fall_power (tehvrow_inv_x4_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.02, 0.048, 0.1, 0.2, 0.4, 0.8");
          values ( \
            "-0.0843153, -0.0738613, -0.0661, -0.0613737, -0.0586704, -0.0571418, -0.056367", \
            "-0.0784621, -0.075905, -0.0711219, -0.0658264, -0.061682, -0.058907, -0.0572791", \
            "-0.0419265, -0.0496125, -0.054752, -0.0571563, -0.0573857, -0.0568564, -0.0562868", \
            "0.0529901, 0.035677, 0.0168855, -0.00230664, -0.0192892, -0.0327848, -0.0421615", \
            "0.276861, 0.250557, 0.217226, 0.174858, 0.125521, 0.0747173, 0.030505", \
            "0.681364, 0.647674, 0.602128, 0.538227, 0.452334, 0.34684, 0.236591", \
            "1.4957, 1.45461, 1.3968, 1.31099, 1.18469, 1.00751, 0.789644" \
          );
        }
      }
    }
  }
  cell (tehvrow_inv_x8) {
    area : 36.288;
    cell_footprint : "inv";
    cell_leakage_power : 0.00421726;
    leakage_power () {
      when : "!A";
      value : 0.00226109;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.00617344;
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
      capacitance : 0.0431841;
      rise_capacitance : 0.0431803;
      rise_capacitance_range (0.043137, 0.0432448);
      fall_capacitance : 0.0431879;
      fall_capacitance_range (0.0431821, 0.0432527);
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
            "0.0199114, 0.0384711, 0.065531, 0.114524, 0.207926, 0.394234, 0.766572", \
            "0.0277776, 0.0515006, 0.0780503, 0.127017, 0.220539, 0.406969, 0.779387", \
            "0.0384736, 0.0720056, 0.107391, 0.157409, 0.250296, 0.436351, 0.808584", \
            "0.0544119, 0.102301, 0.151243, 0.219488, 0.319798, 0.504208, 0.875062", \
            "0.0789716, 0.147813, 0.217587, 0.312335, 0.4505, 0.66248, 1.02984", \
            "0.111126, 0.204315, 0.299161, 0.427219, 0.610315, 0.887701, 1.31241", \
            "0.161811, 0.28706, 0.415843, 0.590048, 0.837856, 1.20625, 1.76214" \
          );
        }
        rise_transition (tehvrow_inv_x8_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0115477, 0.0350844, 0.0722085, 0.141147, 0.273712, 0.538841, 1.06909", \
            "0.0208907, 0.039569, 0.0725953, 0.141157, 0.273721, 0.538846, 1.0691", \
            "0.0326698, 0.0589163, 0.0882523, 0.146486, 0.273759, 0.53887, 1.06911", \
            "0.0542332, 0.090385, 0.128752, 0.185862, 0.293583, 0.540147, 1.06916", \
            "0.0925831, 0.146746, 0.199461, 0.272491, 0.387597, 0.597846, 1.07808", \
            "0.149285, 0.22619, 0.300238, 0.397022, 0.537672, 0.768113, 1.18884", \
            "0.249073, 0.35629, 0.462068, 0.598257, 0.7857, 1.06808, 1.52929" \
          );
        }
        cell_fall (tehvrow_inv_x8_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0222668, 0.0445931, 0.076839, 0.134809, 0.24499, 0.464544, 0.903196", \
            "0.0289723, 0.0541387, 0.0857286, 0.143719, 0.254134, 0.473911, 0.912711", \
            "0.0353368, 0.0710299, 0.109712, 0.167376, 0.276852, 0.496131, 0.934693", \
            "0.0425022, 0.0918188, 0.144266, 0.219195, 0.33292, 0.549428, 0.985958", \
            "0.0479418, 0.117248, 0.189616, 0.290611, 0.441836, 0.679535, 1.10937", \
            "0.0466762, 0.139195, 0.235554, 0.368492, 0.56346, 0.866867, 1.34342", \
            "0.0311274, 0.154132, 0.282947, 0.46012, 0.717241, 1.10915, 1.71698" \
          );
        }
        fall_transition (tehvrow_inv_x8_delay) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0102412, 0.0364733, 0.0772195, 0.152906, 0.298462, 0.589578, 1.17181", \
            "0.0176683, 0.0392924, 0.077209, 0.152921, 0.298469, 0.589583, 1.17182", \
            "0.0298835, 0.0586312, 0.0910798, 0.156717, 0.298497, 0.589605, 1.17182", \
            "0.0517239, 0.0916488, 0.133483, 0.195411, 0.315673, 0.590112, 1.17187", \
            "0.0913291, 0.150162, 0.207327, 0.286963, 0.41139, 0.644337, 1.17806", \
            "0.150566, 0.233665, 0.312716, 0.41703, 0.570082, 0.819798, 1.28494", \
            "0.255142, 0.371773, 0.483647, 0.628179, 0.829524, 1.13636, 1.63647" \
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
            "0.351473, 0.372973, 0.384994, 0.392218, 0.39633, 0.398574, 0.399762", \
            "0.375566, 0.374405, 0.380005, 0.386895, 0.392502, 0.396297, 0.398475", \
            "0.455822, 0.430346, 0.415727, 0.406992, 0.402831, 0.401313, 0.400818", \
            "0.650113, 0.600267, 0.557439, 0.51543, 0.477939, 0.44814, 0.427878", \
            "1.10084, 1.02716, 0.950479, 0.858492, 0.756492, 0.653103, 0.563013", \
            "1.91164, 1.81779, 1.71169, 1.56816, 1.38511, 1.17153, 0.952446", \
            "3.54179, 3.42702, 3.29086, 3.09382, 2.81289, 2.43853, 2.00165" \
          );
        }
        fall_power (tehvrow_inv_x8_energy) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.04, 0.096, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "-0.182012, -0.156461, -0.141019, -0.131695, -0.126372, -0.123374, -0.12186", \
            "-0.164291, -0.159759, -0.150159, -0.140187, -0.132136, -0.126759, -0.123609", \
            "-0.0867461, -0.106147, -0.116993, -0.1221, -0.123123, -0.122385, -0.121462", \
            "0.106768, 0.0653803, 0.0271392, -0.0117639, -0.0463535, -0.073792, -0.0929182", \
            "0.557835, 0.49603, 0.428686, 0.343339, 0.244027, 0.141805, 0.0528333", \
            "1.36955, 1.29097, 1.19919, 1.07077, 0.898319, 0.686704, 0.465604", \
            "3.00089, 2.90554, 2.78923, 2.61697, 2.36374, 2.0087, 1.57233" \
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
  cell (tehvrow_buf_fb) {
    area : 229.824;
    cell_footprint : "buf";
    cell_leakage_power : 0.0223792;
    leakage_power () {
      when : "!A";
      value : 0.0271254;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.0176331;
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
      capacitance : 0.00587009;
      rise_capacitance : 0.0058693;
      rise_capacitance_range (0.00577755, 0.00589521);
      fall_capacitance : 0.00587088;
      fall_capacitance_range (0.00576082, 0.00590048);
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
            "0.574511, 0.652368, 0.772617, 0.928879, 1.46942", \
            "0.593761, 0.671621, 0.791933, 0.949015, 1.49388", \
            "0.66817, 0.746055, 0.866363, 1.02343, 1.5716", \
            "0.778629, 0.856481, 0.97674, 1.13372, 1.68122", \
            "0.919749, 0.997506, 1.11776, 1.2747, 1.82172" \
          );
        }
        rise_transition (tehvrow_buf_fb_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0396794, 0.0905645, 0.195711, 0.372096, 1.1054", \
            "0.0396776, 0.090571, 0.195699, 0.372285, 1.10575", \
            "0.039681, 0.0905619, 0.195723, 0.372363, 1.10565", \
            "0.0396926, 0.0906125, 0.195782, 0.372313, 1.10591", \
            "0.0397292, 0.0906884, 0.195845, 0.372452, 1.10555" \
          );
        }
        cell_fall (tehvrow_buf_fb_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.586665, 0.666299, 0.796701, 0.972944, 1.6028", \
            "0.612213, 0.691874, 0.822437, 0.999268, 1.63208", \
            "0.701578, 0.781261, 0.911834, 1.08882, 1.72437", \
            "0.849286, 0.928917, 1.05945, 1.23635, 1.87331", \
            "1.07974, 1.15931, 1.28977, 1.46662, 2.10253" \
          );
        }
        fall_transition (tehvrow_buf_fb_delay) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "0.0436965, 0.0931962, 0.204633, 0.397308, 1.20567", \
            "0.0436987, 0.0932006, 0.204648, 0.397503, 1.20599", \
            "0.0436999, 0.0932014, 0.204635, 0.397576, 1.20606", \
            "0.0437062, 0.0932282, 0.204635, 0.397586, 1.20641", \
            "0.0437346, 0.0933107, 0.204763, 0.397512, 1.20593" \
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
            "2.05364, 2.09385, 2.14662, 2.17935, 2.2044", \
            "2.0529, 2.09332, 2.14408, 2.1784, 2.21529", \
            "2.08862, 2.12896, 2.18054, 2.21324, 2.25423", \
            "2.21253, 2.25225, 2.30281, 2.33548, 2.39349", \
            "2.53123, 2.56938, 2.61779, 2.65313, 2.69049" \
          );
        }
        fall_power (tehvrow_buf_fb_energy) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3.2");
          index_2 ("0.0027, 0.162, 0.675, 1.62, 5.4");
          values ( \
            "1.88337, 1.97435, 2.08936, 2.16066, 2.21491", \
            "1.88264, 1.97349, 2.08977, 2.16117, 2.21091", \
            "1.91735, 2.00811, 2.12404, 2.1981, 2.24716", \
            "2.04113, 2.13122, 2.24556, 2.31516, 2.38334", \
            "2.36373, 2.45211, 2.56317, 2.63575, 2.71767" \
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

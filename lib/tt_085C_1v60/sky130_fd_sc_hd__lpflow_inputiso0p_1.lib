/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_inputiso0p_1__tt_085C_1v60__driver") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  revision : "0.1.0";
  default_cell_leakage_power : 0.0000000000;
  default_fanout_load : 1.0000000000;
  default_inout_pin_cap : 0.0000000000;
  default_input_pin_cap : 0.0000000000;
  default_max_transition : 1.5000000000;
  default_output_pin_cap : 0.0000000000;
  in_place_swap_mode : "match_footprint";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 85;
  nom_voltage : 1.6;
  operating_conditions ("tt_085C_1v60") {
    process : 1;
    temperature : 85;
    voltage : 1.6;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_085C_1v60";
  voltage_map (VSS, 0);
  voltage_map (KAPWR, 1.6);
  voltage_map (LOWLVPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VPWR, 1.6);
  voltage_map (VPWRIN, 1.6);
  lu_table_template ("del_1_11_11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  power_lut_template ("energy_11_11") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  power_lut_template ("energy_11") {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
  }
  lu_table_template ("driver_waveform_11_19") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_rise";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.00025348, 0.0005129894, 0.001204785, 0.00219092, 0.003061615, 0.003865108, 0.00535949, 0.006779271, 0.008183874, 0.009674374, 0.01146498, 0.01386511, 0.01557039, 0.0184884, 0.02308405, 0.02718513, 0.03021827, 0.04072698", \
      "0, 0.0006489087, 0.001313253, 0.00308425, 0.005608755, 0.007837733, 0.009894677, 0.01372029, 0.01735493, 0.02095072, 0.0247664, 0.02935035, 0.03549468, 0.0398602, 0.04733031, 0.05909516, 0.06959394, 0.07735877, 0.1042611", \
      "0, 0.001540492, 0.003065302, 0.006950557, 0.01222538, 0.01674557, 0.02085382, 0.02841332, 0.03556602, 0.04263941, 0.05000147, 0.05833088, 0.06875382, 0.07586, 0.08639368, 0.1082586, 0.1340935, 0.1489939, 0.1962962", \
      "0, 0.004547023, 0.008613937, 0.01791868, 0.02934954, 0.03862212, 0.04682401, 0.0616073, 0.07540832, 0.08897651, 0.1028928, 0.117934, 0.136324, 0.1485091, 0.1652756, 0.1944406, 0.2408775, 0.2769189, 0.3683725", \
      "0, 0.01289646, 0.02290822, 0.04353472, 0.06695839, 0.08524436, 0.1011317, 0.1293825, 0.1554978, 0.1810364, 0.2070883, 0.2352032, 0.2691317, 0.2912557, 0.3210072, 0.3704376, 0.4387479, 0.4999679, 0.6835816", \
      "0, 0.03358727, 0.05585644, 0.09827954, 0.14408, 0.1790409, 0.2091176, 0.2621814, 0.3109672, 0.3585373, 0.4070057, 0.4592698, 0.5221176, 0.5627005, 0.6167569, 0.7050022, 0.8212101, 0.9163217, 1.248066", \
      "0, 0.05304751, 0.08553988, 0.1456395, 0.2094098, 0.2577266, 0.2991523, 0.3720645, 0.4389743, 0.5041605, 0.5705786, 0.6421603, 0.7281523, 0.7835142, 0.8570569, 0.9765171, 1.131859, 1.255166, 1.693463", \
      "0, 0.08183236, 0.1283968, 0.2125317, 0.3006294, 0.3670208, 0.4238067, 0.5235734, 0.6150088, 0.7040356, 0.7947352, 0.892479, 1.009807, 1.085172, 1.18509, 1.346875, 1.555467, 1.717671, 2.293767", \
      "0, 0.1243103, 0.1903868, 0.3076732, 0.4292933, 0.5205657, 0.598483, 0.7352021, 0.8603825, 0.982207, 1.10631, 1.240047, 1.400483, 1.50338, 1.639586, 1.85964, 2.141665, 2.357859, 3.118319", \
      "0, 0.1857536, 0.278928, 0.4420081, 0.6098607, 0.7354532, 0.8425267, 1.030223, 1.201951, 1.369023, 1.539201, 1.722631, 1.942527, 2.083406, 2.269727, 2.570156, 2.953647, 3.244775, 4.256176", \
      "0, 0.2714686, 0.4011132, 0.6257449, 0.8556537, 1.0273, 1.17351, 1.429621, 1.663829, 1.891636, 2.123657, 2.373759, 2.67351, 2.865348, 3.118887, 3.527283, 4.047015, 4.438888, 5.784342");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_fall";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0001885557, 0.0003877048, 0.0009330155, 0.001764506, 0.002542141, 0.003288616, 0.004744809, 0.006213525, 0.007730574, 0.009322412, 0.01108355, 0.01328862, 0.01490879, 0.01747462, 0.02221128, 0.02653522, 0.02948586, 0.03898989", \
      "0, 0.0004827025, 0.0009925243, 0.00238852, 0.004517135, 0.00650788, 0.008418858, 0.01214671, 0.01590662, 0.01979027, 0.02386538, 0.02837388, 0.03401886, 0.0381665, 0.04473502, 0.05686088, 0.06793017, 0.07548379, 0.09981412", \
      "0, 0.001034904, 0.002107428, 0.005012028, 0.009353949, 0.01335166, 0.01714971, 0.02447144, 0.03175452, 0.0391943, 0.04690601, 0.05518, 0.06504971, 0.07175654, 0.08155995, 0.1044191, 0.1291341, 0.1437288, 0.1881251", \
      "0, 0.002718193, 0.005397708, 0.01223952, 0.02178886, 0.03019059, 0.03796319, 0.0525466, 0.06664302, 0.08073537, 0.09509184, 0.1101276, 0.1274632, 0.1385952, 0.1536877, 0.1799065, 0.231079, 0.2650782, 0.3502793", \
      "0, 0.007151094, 0.01370384, 0.02916591, 0.04921202, 0.06614993, 0.08149673, 0.1097626, 0.1366025, 0.1630952, 0.1898589, 0.2177093, 0.2494967, 0.2695705, 0.2962113, 0.3402086, 0.4054716, 0.4732303, 0.644624", \
      "0, 0.01825587, 0.03332703, 0.06621286, 0.1063199, 0.139238, 0.1686556, 0.2222276, 0.2725788, 0.3219306, 0.3715898, 0.4231022, 0.4816556, 0.5183687, 0.5666763, 0.6448865, 0.7492747, 0.846368, 1.165955", \
      "0, 0.02891362, 0.05135514, 0.09863964, 0.1549533, 0.200694, 0.2413796, 0.3151969, 0.3843501, 0.4519825, 0.5199496, 0.5903997, 0.6703796, 0.7204307, 0.7861272, 0.8919188, 1.030241, 1.150264, 1.573591", \
      "0, 0.04517546, 0.07800734, 0.1450677, 0.2234143, 0.2865344, 0.3424891, 0.4437186, 0.5383192, 0.6306925, 0.7234328, 0.8195141, 0.9284891, 0.9965996, 1.085842, 1.229013, 1.413767, 1.566315, 2.118853", \
      "0, 0.06989893, 0.1173995, 0.2118972, 0.3206162, 0.4076674, 0.4846274, 0.6235663, 0.7531763, 0.8795844, 1.006404, 1.137749, 1.286627, 1.379568, 1.501223, 1.695885, 1.9449, 2.143588, 2.864244", \
      "0, 0.1069942, 0.1750927, 0.3075785, 0.4582638, 0.5783644, 0.6843071, 0.8752762, 1.053184, 1.22655, 1.400389, 1.580392, 1.784307, 1.91154, 2.077916, 2.343636, 2.681526, 2.944935, 3.889621", \
      "0, 0.1602029, 0.2562373, 0.4399441, 0.6470027, 0.8114539, 0.9563105, 1.217114, 1.459854, 1.696244, 1.933194, 2.178495, 2.45631, 2.629552, 2.855958, 3.217042, 3.674359, 4.025346, 5.264855");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso0p";
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.01644262;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.01658235;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008631864;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.01762736;
    }
    cell_leakage_power : 0.01482105;
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.001490979;
      rise_capacitance : 0.00148584;
      fall_capacitance : 0.001496118;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      internal_power () {
        when : "SLEEP";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("-0.002074072, -0.002072236, -0.002072078, -0.002072118, -0.002072153, -0.002072163, -0.002072165, -0.002072166, -0.002072168, -0.002072163, -0.002072164");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.002086494, 0.002074256, 0.002072576, 0.002072547, 0.002072521, 0.002072586, 0.002072612, 0.002072657, 0.00207269, 0.002072724, 0.002072773");
        }
      }
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001373752;
      rise_capacitance : 0.001362517;
      fall_capacitance : 0.001384987;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      internal_power () {
        when : "!A";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.001950836, 0.001870362, 0.001778336, 0.00167198, 0.001583309, 0.001540862, 0.00154676, 0.001579004, 0.001647771, 0.001768188, 0.001956258");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.0054297, 0.005270929, 0.005154677, 0.005065499, 0.005015502, 0.00501154, 0.005032917, 0.005076024, 0.005149594, 0.005266598, 0.005440766");
        }
      }
    }
    pin ("X") {
      direction : output;
      function : "(!SLEEP&A)";
      max_capacitance : 0.1368;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      timing () {
        /* simulated at SLEEP=0 */
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.1100853, 0.1260723, 0.1445418, 0.1782585, 0.2051048, 0.2425859, 0.2953544, 0.3700019, 0.4758359, 0.6260238, 1.141997", \
            "0.1170896, 0.1330588, 0.1515107, 0.1852271, 0.2120826, 0.2495793, 0.3023634, 0.3770182, 0.4828557, 0.6330464, 1.149029", \
            "0.1248331, 0.1408416, 0.1593191, 0.1930595, 0.2199314, 0.2574497, 0.3102556, 0.3849334, 0.4907781, 0.6409595, 1.156893", \
            "0.1368783, 0.1529934, 0.1715372, 0.2053413, 0.23225, 0.2698132, 0.322667, 0.3973704, 0.5032441, 0.6534528, 1.16942", \
            "0.1574663, 0.1738591, 0.1925939, 0.2265677, 0.2535525, 0.2911916, 0.3441107, 0.4188848, 0.5248296, 0.6750806, 1.191118", \
            "0.1891032, 0.2061403, 0.2253029, 0.2596564, 0.286786, 0.3245342, 0.3775877, 0.4524851, 0.5585295, 0.7088457, 1.224886", \
            "0.2100218, 0.2276326, 0.2471778, 0.2818497, 0.3090788, 0.3468999, 0.3999981, 0.474973, 0.5810907, 0.7315069, 1.247702", \
            "0.2338944, 0.2522665, 0.272344, 0.3074819, 0.3348566, 0.3727529, 0.4258955, 0.5009201, 0.6070998, 0.7575923, 1.27389", \
            "0.2607634, 0.2802818, 0.3011064, 0.3368739, 0.3644464, 0.4024548, 0.455641, 0.530678, 0.6369052, 0.7874567, 1.303892", \
            "0.2893745, 0.310729, 0.3327838, 0.3695817, 0.3974681, 0.435627, 0.4888393, 0.5638756, 0.6701103, 0.8207065, 1.337339", \
            "0.3174878, 0.3412774, 0.3651471, 0.4035372, 0.4319661, 0.4704359, 0.5237429, 0.5987293, 0.7049181, 0.8555168, 1.372248");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.1590074, 0.1731789, 0.1881683, 0.2127229, 0.2306122, 0.254181, 0.2858552, 0.3292925, 0.3898828, 0.475317, 0.7681216", \
            "0.1694195, 0.1835918, 0.1985868, 0.2231568, 0.2410544, 0.2646301, 0.2963058, 0.3397457, 0.4003367, 0.4857709, 0.7785745", \
            "0.1835007, 0.1976443, 0.2126259, 0.2372057, 0.2551166, 0.2787065, 0.3103965, 0.353842, 0.4144339, 0.4998728, 0.7926793", \
            "0.2051672, 0.2194245, 0.2344977, 0.2592034, 0.2771867, 0.3008385, 0.3325723, 0.3760462, 0.4366506, 0.5220912, 0.8149028", \
            "0.2446036, 0.2590825, 0.2743176, 0.2992305, 0.3173347, 0.3411114, 0.3729628, 0.4165356, 0.477221, 0.5627033, 0.8554993", \
            "0.3111061, 0.3263176, 0.3421216, 0.3676913, 0.3861387, 0.4102527, 0.4424071, 0.4861872, 0.5469928, 0.6325315, 0.9254411", \
            "0.3580014, 0.3738476, 0.3901996, 0.4164467, 0.4352501, 0.4596911, 0.492094, 0.5360782, 0.5970464, 0.6826808, 0.9756028", \
            "0.4150855, 0.4318995, 0.4490307, 0.4761496, 0.4953816, 0.5202362, 0.5530309, 0.5973351, 0.6584728, 0.7442137, 1.037301", \
            "0.4849605, 0.5030364, 0.5212247, 0.5495763, 0.5694549, 0.5949304, 0.6282675, 0.6729425, 0.7343098, 0.8202161, 1.113463", \
            "0.5698405, 0.5895338, 0.6091912, 0.639304, 0.660068, 0.6863831, 0.7204435, 0.7656883, 0.8274275, 0.9134732, 1.206863", \
            "0.6690277, 0.6908278, 0.7124401, 0.7449883, 0.7669749, 0.7944212, 0.8294894, 0.8755411, 0.9377933, 1.024045, 1.317506");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.03188728, 0.04757691, 0.06839879, 0.1112083, 0.1476377, 0.200047, 0.2751573, 0.3823869, 0.5350401, 0.7520106, 1.497871", \
            "0.031899, 0.0475927, 0.06841313, 0.1112134, 0.1476422, 0.2000482, 0.275153, 0.3823866, 0.5350372, 0.7520123, 1.497867", \
            "0.03211179, 0.04778023, 0.06856141, 0.1112987, 0.1476925, 0.2000679, 0.2751644, 0.3823866, 0.5350388, 0.7520031, 1.497874", \
            "0.03248962, 0.04816378, 0.06891046, 0.1115553, 0.1478985, 0.2002192, 0.2752553, 0.3824347, 0.5350609, 0.7520139, 1.497868", \
            "0.03351466, 0.04913928, 0.06976471, 0.1122049, 0.1484022, 0.2005756, 0.2755108, 0.3826054, 0.5351509, 0.7520703, 1.497873", \
            "0.03570174, 0.05121312, 0.07159008, 0.1135395, 0.1494833, 0.2014171, 0.2761389, 0.3830592, 0.5354925, 0.7522883, 1.497913", \
            "0.03765393, 0.05303011, 0.07315455, 0.11466, 0.1503405, 0.2020465, 0.2765942, 0.383424, 0.5357788, 0.7525273, 1.498031", \
            "0.04027067, 0.05548435, 0.07530254, 0.1162269, 0.1515409, 0.2029077, 0.2771737, 0.3838366, 0.5361309, 0.7528319, 1.498217", \
            "0.04421574, 0.05907199, 0.07833863, 0.1183987, 0.1532067, 0.2040749, 0.2779494, 0.3843438, 0.5365176, 0.7531891, 1.498494", \
            "0.04980902, 0.06454465, 0.0831057, 0.1217877, 0.1557531, 0.2058301, 0.2790486, 0.3849928, 0.5369431, 0.7535711, 1.498876", \
            "0.0566799, 0.07184398, 0.08984657, 0.1268809, 0.1597059, 0.2086012, 0.2807881, 0.3859817, 0.5374736, 0.7539293, 1.499292");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.03020646, 0.04006723, 0.05182692, 0.07398684, 0.09204385, 0.117739, 0.154738, 0.2083325, 0.2859235, 0.3977173, 0.785883", \
            "0.03020827, 0.04007372, 0.05183554, 0.07399322, 0.09204602, 0.1177424, 0.1547403, 0.2083345, 0.2859342, 0.3977019, 0.7859012", \
            "0.03024436, 0.04012031, 0.05188434, 0.07402695, 0.09207047, 0.1177585, 0.1547412, 0.2083387, 0.2859375, 0.3977093, 0.7859002", \
            "0.03082145, 0.04067877, 0.05241034, 0.07448113, 0.09245906, 0.1180601, 0.15496, 0.2084746, 0.2860184, 0.3977475, 0.78588", \
            "0.03185618, 0.04167049, 0.0533401, 0.07530127, 0.09321043, 0.1187222, 0.1555275, 0.2089383, 0.2863479, 0.3979652, 0.7859663", \
            "0.03471399, 0.04449297, 0.05602338, 0.07770127, 0.09540308, 0.1206447, 0.1571012, 0.2101191, 0.2871706, 0.3984911, 0.7861644", \
            "0.03709775, 0.04696615, 0.05850096, 0.08005514, 0.0975749, 0.1225563, 0.1587151, 0.2113919, 0.2880894, 0.3991188, 0.7863926", \
            "0.04060281, 0.05056483, 0.06197356, 0.08318083, 0.1004777, 0.1251716, 0.1609631, 0.2131843, 0.2894755, 0.4001242, 0.7868704", \
            "0.04522257, 0.05536463, 0.06672371, 0.08763372, 0.1046469, 0.1289369, 0.1641426, 0.2157429, 0.2913624, 0.4014159, 0.7875573", \
            "0.05124564, 0.06179872, 0.07326149, 0.09385112, 0.1104637, 0.1341845, 0.1686719, 0.2193847, 0.2940344, 0.4033146, 0.7884981", \
            "0.05904946, 0.07028222, 0.08206512, 0.1023568, 0.1184658, 0.1414433, 0.174949, 0.2244538, 0.2978466, 0.4059155, 0.78964");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.2019978, 0.2180172, 0.2364821, 0.2702313, 0.2971389, 0.3347135, 0.387595, 0.4623548, 0.5682896, 0.718563, 1.234702", \
            "0.2113786, 0.2273974, 0.245862, 0.2796089, 0.3065145, 0.3440881, 0.396964, 0.471726, 0.5776613, 0.7279429, 1.244142", \
            "0.2242634, 0.240283, 0.2587465, 0.2924914, 0.3193958, 0.3569695, 0.4098492, 0.4846064, 0.590538, 0.7408161, 1.257001", \
            "0.2435845, 0.2596156, 0.2780852, 0.3118373, 0.338746, 0.3763234, 0.4292081, 0.5039713, 0.6099097, 0.7601982, 1.276421", \
            "0.2790776, 0.2951302, 0.3136104, 0.3473685, 0.3742802, 0.4118624, 0.4647552, 0.5395299, 0.6454761, 0.7957506, 1.311812", \
            "0.3356594, 0.3517746, 0.3702929, 0.4040803, 0.4310042, 0.4686059, 0.5215192, 0.5963137, 0.7022775, 0.8525713, 1.368677", \
            "0.3744649, 0.390626, 0.4091708, 0.4429834, 0.4699267, 0.5075453, 0.5604704, 0.6352782, 0.7412597, 0.8915746, 1.407718", \
            "0.4207822, 0.4370181, 0.4556094, 0.489471, 0.5164354, 0.5540699, 0.6070109, 0.68184, 0.7878326, 0.9381686, 1.454423", \
            "0.4763582, 0.4927081, 0.511369, 0.5452929, 0.572286, 0.6099518, 0.6629234, 0.7377663, 0.8437723, 0.9941226, 1.510372", \
            "0.54243, 0.5589595, 0.5777293, 0.6117468, 0.6387845, 0.676495, 0.7295061, 0.8043726, 0.9103992, 1.060755, 1.577", \
            "0.6187823, 0.6355643, 0.65448, 0.6886145, 0.7157049, 0.7534724, 0.8065391, 0.8814416, 0.9874864, 1.137852, 1.654114");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.177891, 0.191883, 0.206713, 0.2310347, 0.2487787, 0.2721889, 0.3037004, 0.3469818, 0.407442, 0.4927704, 0.7854007", \
            "0.1867214, 0.2007031, 0.2155284, 0.2398494, 0.2575906, 0.280998, 0.3125009, 0.3557743, 0.4162132, 0.5015313, 0.7940709", \
            "0.1956797, 0.2096504, 0.2244691, 0.2487887, 0.2665318, 0.2899396, 0.3214444, 0.3647189, 0.4251637, 0.5104843, 0.8030973", \
            "0.2093299, 0.2232928, 0.2381041, 0.2624214, 0.280167, 0.3035798, 0.3350895, 0.3783674, 0.4388135, 0.5241432, 0.816688", \
            "0.2309156, 0.2448738, 0.2596807, 0.2840028, 0.3017548, 0.3251735, 0.3566911, 0.3999722, 0.46042, 0.5457223, 0.8380907", \
            "0.2611632, 0.2751303, 0.2899411, 0.3142727, 0.3320348, 0.3554668, 0.3869995, 0.4302938, 0.4907539, 0.5760881, 0.8688912", \
            "0.2803695, 0.294338, 0.3091509, 0.3334912, 0.3512616, 0.3747047, 0.4062445, 0.4495428, 0.5100052, 0.5953295, 0.8879539", \
            "0.3022566, 0.3162299, 0.3310469, 0.3554004, 0.3731813, 0.3966352, 0.4281854, 0.4714914, 0.5319571, 0.6172648, 0.909798", \
            "0.3271371, 0.3411118, 0.3559306, 0.3802975, 0.3980918, 0.421561, 0.4531278, 0.4964472, 0.5569237, 0.6422518, 0.934936", \
            "0.3548504, 0.3688427, 0.3836756, 0.4080688, 0.4258819, 0.4493716, 0.4809552, 0.5242901, 0.5847732, 0.6701109, 0.9627701", \
            "0.3842663, 0.3982926, 0.4131538, 0.4375917, 0.4554343, 0.478955, 0.5105686, 0.5539262, 0.6144231, 0.6997603, 0.9924246");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.03238964, 0.04802155, 0.06876423, 0.1114364, 0.1477903, 0.2001355, 0.2752011, 0.3824037, 0.5350454, 0.7520059, 1.497872", \
            "0.03239171, 0.0480237, 0.06876637, 0.1114375, 0.1477929, 0.200136, 0.2752018, 0.3824047, 0.5350457, 0.7520088, 1.497874", \
            "0.03240747, 0.04803774, 0.06877683, 0.1114448, 0.1477984, 0.2001392, 0.2752032, 0.3823989, 0.5350431, 0.7520056, 1.497872", \
            "0.03247501, 0.04809711, 0.06883049, 0.1114835, 0.1478309, 0.2001636, 0.2752153, 0.3824072, 0.5350418, 0.7520134, 1.497858", \
            "0.03259623, 0.04820165, 0.06891686, 0.111547, 0.1478745, 0.2001965, 0.2752383, 0.382425, 0.5350553, 0.7520119, 1.497862", \
            "0.03291008, 0.04848479, 0.06916042, 0.1117265, 0.1480225, 0.2003038, 0.2753081, 0.3824693, 0.5350744, 0.7520267, 1.497872", \
            "0.03317033, 0.04870528, 0.06934358, 0.1118781, 0.1481461, 0.2003973, 0.2753816, 0.3825099, 0.5350957, 0.7520363, 1.497875", \
            "0.03354483, 0.04902989, 0.06963002, 0.1120974, 0.148323, 0.2005373, 0.2754719, 0.3825664, 0.5351237, 0.7520507, 1.497863", \
            "0.03410381, 0.0495055, 0.07002862, 0.1124011, 0.1485775, 0.2007339, 0.2756076, 0.382652, 0.5351739, 0.7520707, 1.497891", \
            "0.03495171, 0.0502086, 0.07060494, 0.1128354, 0.1489409, 0.2010186, 0.2758216, 0.3827923, 0.5352468, 0.7520992, 1.497875", \
            "0.0361063, 0.0511417, 0.07135066, 0.1133845, 0.1494068, 0.2013999, 0.2761143, 0.3829941, 0.5353617, 0.7521379, 1.4979");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.02913526, 0.03899972, 0.05077791, 0.07297122, 0.09105315, 0.1167791, 0.1538271, 0.2074919, 0.2851653, 0.3970161, 0.7853073", \
            "0.02913515, 0.03900097, 0.05077839, 0.07297306, 0.09105589, 0.1167798, 0.1538255, 0.2074919, 0.2851679, 0.3970269, 0.7853097", \
            "0.02914143, 0.03900716, 0.05078517, 0.07297535, 0.09105798, 0.1167842, 0.1538273, 0.2074897, 0.285173, 0.3970129, 0.7853123", \
            "0.0291642, 0.03903006, 0.05080785, 0.07299651, 0.09107372, 0.1168016, 0.1538389, 0.2074909, 0.285162, 0.397028, 0.7853192", \
            "0.02920581, 0.03907536, 0.05085936, 0.07304249, 0.09111525, 0.1168363, 0.1538655, 0.2075193, 0.2851886, 0.3970389, 0.7853247", \
            "0.02928678, 0.03916822, 0.05095152, 0.0731273, 0.09118892, 0.1168992, 0.1539116, 0.2075563, 0.2852185, 0.3970355, 0.7852966", \
            "0.02933494, 0.03922285, 0.05101041, 0.07318574, 0.09124634, 0.1169432, 0.1539545, 0.2075869, 0.2852341, 0.3970583, 0.7853302", \
            "0.0294, 0.03929598, 0.05108703, 0.07325564, 0.09131066, 0.1169951, 0.1540006, 0.2076175, 0.2852482, 0.3970769, 0.7852999", \
            "0.02947713, 0.03937983, 0.05117333, 0.07334153, 0.09138883, 0.1170657, 0.1540473, 0.2076512, 0.2852715, 0.3970802, 0.785316", \
            "0.02963052, 0.03953578, 0.05132685, 0.07347594, 0.09150567, 0.1171631, 0.1541215, 0.2077022, 0.2852939, 0.3970907, 0.7853159", \
            "0.02987569, 0.03977626, 0.05155556, 0.07367623, 0.09168445, 0.1173182, 0.1542496, 0.2077924, 0.2853525, 0.3971328, 0.7853406");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.007007569, 0.009090868, 0.01185838, 0.01734269, 0.02185696, 0.02822637, 0.03723483, 0.04999844, 0.06810338, 0.09380005, 0.1820872", \
            "0.006963575, 0.009043883, 0.01180864, 0.01729365, 0.02181077, 0.02818411, 0.0371953, 0.0499597, 0.0680646, 0.09376188, 0.1820451", \
            "0.00690125, 0.008977455, 0.01173821, 0.01722297, 0.02174305, 0.02812065, 0.03713687, 0.04990547, 0.06801289, 0.09370842, 0.1819907", \
            "0.006814284, 0.008884045, 0.01163831, 0.01711755, 0.02163818, 0.02802016, 0.0370424, 0.04981808, 0.06793112, 0.09363122, 0.1819147", \
            "0.006710999, 0.008768857, 0.0115122, 0.0169818, 0.02150154, 0.02788661, 0.03691628, 0.04970115, 0.06782325, 0.09353198, 0.1818277", \
            "0.006617822, 0.008657941, 0.01138625, 0.01684121, 0.0213577, 0.02774374, 0.03677948, 0.04957417, 0.06770801, 0.09342825, 0.1817414", \
            "0.006585303, 0.008614275, 0.01133326, 0.01677851, 0.02129173, 0.0276768, 0.03671436, 0.04951333, 0.06765333, 0.0933801, 0.1817051", \
            "0.006569895, 0.00858624, 0.01129492, 0.01672919, 0.02123806, 0.02762083, 0.03665873, 0.04946094, 0.06760631, 0.09333949, 0.1816768", \
            "0.006579665, 0.00858246, 0.01127984, 0.01670146, 0.0212047, 0.02758342, 0.0366198, 0.04942345, 0.06757296, 0.09331214, 0.1816624", \
            "0.006626471, 0.008614823, 0.01129983, 0.01670696, 0.02120323, 0.02757611, 0.03660885, 0.04941188, 0.06756394, 0.09330819, 0.1816724", \
            "0.006726565, 0.008699363, 0.01137084, 0.01676174, 0.02124985, 0.02761539, 0.03664245, 0.04944247, 0.06759477, 0.09334219, 0.1817184");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.009321869, 0.007501446, 0.005001187, -0.0001612364, -0.00452832, -0.01077583, -0.01968993, -0.03238414, -0.05043873, -0.07609909, -0.1643401", \
            "0.009226394, 0.007402256, 0.004899671, -0.0002629337, -0.004628487, -0.01087427, -0.01978675, -0.03247889, -0.05053257, -0.07619226, -0.1644333", \
            "0.009131597, 0.007298723, 0.004789773, -0.0003740903, -0.004738076, -0.01098125, -0.01989125, -0.03258105, -0.05063258, -0.07629018, -0.1645284", \
            "0.009028072, 0.007184595, 0.004667182, -0.0005009446, -0.004863491, -0.01110355, -0.02000929, -0.0326961, -0.05074504, -0.07640188, -0.1646368", \
            "0.008942802, 0.007083119, 0.004551696, -0.0006265409, -0.004988884, -0.01122461, -0.02012394, -0.03280362, -0.05084657, -0.07649843, -0.1647288", \
            "0.00889687, 0.007012849, 0.004461817, -0.0007327815, -0.005097492, -0.01133021, -0.02022185, -0.03289153, -0.05092411, -0.07656704, -0.1647856", \
            "0.008900579, 0.007000905, 0.004437499, -0.0007686164, -0.005136487, -0.01136942, -0.02025826, -0.0329229, -0.05094942, -0.07658676, -0.1647965", \
            "0.008932006, 0.007014217, 0.004436726, -0.0007832633, -0.00515581, -0.01139061, -0.02027815, -0.03293871, -0.0509595, -0.0765904, -0.1647902", \
            "0.009003213, 0.007063896, 0.004469958, -0.0007667815, -0.005145823, -0.0113845, -0.02027266, -0.03293065, -0.05094641, -0.07657125, -0.1647597", \
            "0.009132994, 0.007167633, 0.004554143, -0.000702994, -0.005090719, -0.01133576, -0.02022705, -0.03288464, -0.05089712, -0.07651662, -0.1646936", \
            "0.009337332, 0.007341574, 0.004705562, -0.0005753385, -0.004973799, -0.0112276, -0.0201247, -0.03278466, -0.05079601, -0.0764118, -0.1645784");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.01438066, 0.01644743, 0.01919937, 0.02467986, 0.02920458, 0.03559258, 0.04462349, 0.05740827, 0.07553143, 0.1012434, 0.1895486", \
            "0.01420878, 0.01627472, 0.01902591, 0.02450495, 0.02902946, 0.03541737, 0.04444861, 0.05723481, 0.07535845, 0.1010708, 0.1893758", \
            "0.01406771, 0.0161328, 0.01888305, 0.024361, 0.02888462, 0.03527216, 0.04430303, 0.05708946, 0.07521401, 0.1009271, 0.1892349", \
            "0.01394827, 0.01601211, 0.01876102, 0.02423732, 0.02876044, 0.03514763, 0.04417912, 0.05696558, 0.07509029, 0.1008024, 0.1891098", \
            "0.01384695, 0.01590859, 0.01865541, 0.02412923, 0.02865148, 0.03503876, 0.04407095, 0.05685883, 0.07498503, 0.1006983, 0.1890058", \
            "0.0137786, 0.0158353, 0.01857756, 0.0240465, 0.02856739, 0.03495481, 0.04398875, 0.05677963, 0.07490923, 0.1006259, 0.1889387", \
            "0.01376527, 0.0158182, 0.01855714, 0.02402261, 0.02854247, 0.03492984, 0.0439649, 0.0567577, 0.07488969, 0.100609, 0.1889243", \
            "0.01377525, 0.01582341, 0.01855821, 0.02401939, 0.0285379, 0.03492507, 0.0439612, 0.05675617, 0.07489098, 0.1006129, 0.1889341", \
            "0.01381813, 0.01586015, 0.01858977, 0.02404566, 0.02856244, 0.0349492, 0.04398642, 0.05678375, 0.07492176, 0.100647, 0.1889734", \
            "0.01390795, 0.01594275, 0.01866654, 0.02411656, 0.0286314, 0.03501749, 0.0440556, 0.05685531, 0.07499653, 0.1007256, 0.1890584", \
            "0.01406167, 0.01608878, 0.0188064, 0.02425009, 0.02876261, 0.03514757, 0.04418612, 0.05698776, 0.07513213, 0.1008647, 0.1892047");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.008822296, 0.007015732, 0.004523278, -0.0006385745, -0.005009568, -0.01126272, -0.02018369, -0.0328849, -0.05094739, -0.07661597, -0.1648718", \
            "0.008715655, 0.006907448, 0.004415412, -0.0007452968, -0.005116066, -0.01136914, -0.02029119, -0.03299316, -0.05105632, -0.07672582, -0.1649815", \
            "0.008595254, 0.006785273, 0.004292142, -0.0008682844, -0.005237819, -0.01149024, -0.02041104, -0.03311376, -0.05117699, -0.07684876, -0.1651074", \
            "0.008428207, 0.006616403, 0.004121627, -0.001039596, -0.005408979, -0.01166048, -0.0205804, -0.0332812, -0.05134294, -0.07701185, -0.1652702", \
            "0.008251126, 0.006436622, 0.003939061, -0.001223557, -0.005592587, -0.01184311, -0.0207617, -0.03346142, -0.05152243, -0.07718934, -0.165447", \
            "0.008113967, 0.006295709, 0.003794233, -0.001370834, -0.005739268, -0.01198854, -0.02090533, -0.03360344, -0.05166318, -0.07732915, -0.1655811", \
            "0.008071853, 0.006251011, 0.003746962, -0.001419742, -0.005787913, -0.01203626, -0.02095176, -0.03364855, -0.05170727, -0.07737273, -0.1656246", \
            "0.008058771, 0.006234676, 0.003727416, -0.001441353, -0.005809283, -0.0120565, -0.02097044, -0.03366558, -0.05172274, -0.07738721, -0.1656384", \
            "0.008083433, 0.006254918, 0.003743629, -0.001427693, -0.005795274, -0.01204105, -0.02095292, -0.03364589, -0.0517011, -0.07736398, -0.1656139", \
            "0.008160809, 0.00632657, 0.003810393, -0.00136389, -0.005731069, -0.01197514, -0.02088444, -0.03357451, -0.05162702, -0.07728762, -0.1655329", \
            "0.008308389, 0.006467052, 0.00394517, -0.001232583, -0.005599293, -0.01184139, -0.02074767, -0.03343435, -0.05148362, -0.07714156, -0.1653838");
        }
      }
    }
  }
}

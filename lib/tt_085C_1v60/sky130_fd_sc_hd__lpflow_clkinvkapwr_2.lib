/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_085C_1v60__driver") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    always_on : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A";
      value : 0.002918904;
    }
    leakage_power () {
      when : "A";
      value : 0.0194837;
    }
    cell_leakage_power : 0.0112013;
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : "backup_power";
    }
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
      capacitance : 0.004590597;
      rise_capacitance : 0.005107083;
      fall_capacitance : 0.00407411;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.3006;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        /* simulated at no side input */
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "0.02063336, 0.02662671, 0.03504572, 0.05307056, 0.06901435, 0.09272745, 0.1280454, 0.1806905, 0.2591946, 0.3762785, 0.8114422", \
            "0.02755802, 0.034967, 0.04474144, 0.06379814, 0.08000648, 0.1037674, 0.1391213, 0.1917907, 0.2703112, 0.3874097, 0.8225869", \
            "0.03487396, 0.04332806, 0.05434554, 0.07584519, 0.09329921, 0.1179153, 0.1536636, 0.2063664, 0.2849079, 0.4020154, 0.8372081", \
            "0.04556377, 0.05623774, 0.06932683, 0.09310198, 0.1117286, 0.1381153, 0.1755219, 0.2294767, 0.3083572, 0.4254931, 0.8606948", \
            "0.05996448, 0.0750387, 0.09265443, 0.1224916, 0.1445198, 0.1739894, 0.2140115, 0.2701994, 0.3511776, 0.4696991, 0.9049528", \
            "0.07802147, 0.0995691, 0.1245276, 0.165419, 0.1940394, 0.2304447, 0.2776041, 0.3403118, 0.4264114, 0.5481029, 0.9870164", \
            "0.08847475, 0.1143583, 0.1443026, 0.1931719, 0.2268148, 0.2687532, 0.3218818, 0.3907221, 0.4823569, 0.6087368, 1.052647", \
            "0.09971427, 0.1304809, 0.1664779, 0.2246819, 0.2649089, 0.3140445, 0.3749692, 0.4521066, 0.5523903, 0.6863469, 1.138968", \
            "0.1119069, 0.1482314, 0.1912097, 0.2610411, 0.3089232, 0.3677099, 0.4390011, 0.5272303, 0.6389795, 0.7850878, 1.254851", \
            "0.1249439, 0.1677007, 0.2186266, 0.3024858, 0.3598029, 0.4299127, 0.5151947, 0.6182293, 0.7458182, 0.9078158, 1.408491", \
            "0.1383521, 0.1882097, 0.2480564, 0.3476438, 0.4164307, 0.4999407, 0.601427, 0.7239637, 0.8719786, 1.055782, 1.59945");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "0.02575921, 0.03323324, 0.04385641, 0.06656272, 0.08653688, 0.116183, 0.1602904, 0.2260014, 0.3239635, 0.4700534, 1.012976", \
            "0.03196954, 0.04070582, 0.05238595, 0.07588246, 0.0960576, 0.1258389, 0.1700523, 0.2358392, 0.3338572, 0.4799852, 1.022952", \
            "0.03819195, 0.04787918, 0.06102073, 0.08672782, 0.1078457, 0.138224, 0.182623, 0.2485013, 0.346587, 0.492758, 1.035782", \
            "0.04803786, 0.05967021, 0.07465187, 0.1028875, 0.1254965, 0.1574997, 0.2032551, 0.2699705, 0.3681596, 0.5144021, 1.057503", \
            "0.06192151, 0.07733787, 0.09632891, 0.1302367, 0.1561292, 0.1913326, 0.2399792, 0.3087911, 0.4087819, 0.5556296, 1.098797", \
            "0.07998931, 0.1008344, 0.1262354, 0.1702026, 0.2023213, 0.244306, 0.2999861, 0.3753673, 0.4803159, 0.6303778, 1.175707", \
            "0.09073619, 0.1153508, 0.145003, 0.196072, 0.2328231, 0.2800354, 0.3414982, 0.4230089, 0.5335224, 0.6880145, 1.237459", \
            "0.1025143, 0.1314141, 0.1663827, 0.225528, 0.268263, 0.3221778, 0.391083, 0.4806699, 0.5998044, 0.7618927, 1.319861", \
            "0.115625, 0.149434, 0.1905525, 0.2598831, 0.3093025, 0.3720375, 0.4506572, 0.5509403, 0.6813266, 0.855436, 1.429705", \
            "0.1299474, 0.1696884, 0.2178191, 0.2995652, 0.3572403, 0.4299128, 0.5214108, 0.6356489, 0.7814016, 0.9712837, 1.575989", \
            "0.1450589, 0.1915806, 0.2477569, 0.343406, 0.4112691, 0.4956764, 0.6014949, 0.7338284, 0.8989474, 1.110082, 1.757619");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "0.01346751, 0.02052332, 0.03170466, 0.0570667, 0.07984875, 0.1138777, 0.1646351, 0.2403474, 0.353289, 0.521759, 1.147984", \
            "0.01681522, 0.02427341, 0.03501996, 0.05898687, 0.08092978, 0.1143298, 0.1647521, 0.2403487, 0.3532873, 0.5217674, 1.147987", \
            "0.02013675, 0.02784607, 0.03939515, 0.06398419, 0.08548418, 0.1176499, 0.1666615, 0.2411003, 0.3534051, 0.5217668, 1.147988", \
            "0.02732597, 0.03508431, 0.04602196, 0.06989614, 0.09146032, 0.123699, 0.1721553, 0.2452554, 0.3557335, 0.5225938, 1.14799", \
            "0.03988388, 0.04908763, 0.06113779, 0.08511733, 0.1057242, 0.1366638, 0.1832509, 0.2545373, 0.3627635, 0.526996, 1.148428", \
            "0.05935203, 0.07194531, 0.08700726, 0.1139095, 0.1354297, 0.1662558, 0.2113863, 0.2791481, 0.3827891, 0.5418456, 1.153502", \
            "0.07280427, 0.08777816, 0.1055702, 0.1355756, 0.1585151, 0.1902386, 0.2357835, 0.3028511, 0.4037476, 0.5589739, 1.160519", \
            "0.08888814, 0.1072007, 0.1281379, 0.1630579, 0.1881273, 0.2219163, 0.268638, 0.3358778, 0.4357721, 0.5864308, 1.175707", \
            "0.1085602, 0.1308404, 0.1562348, 0.1974618, 0.2262603, 0.2631298, 0.3128099, 0.3817119, 0.4813023, 0.6300174, 1.204769", \
            "0.1329281, 0.1597192, 0.1907984, 0.2400093, 0.274215, 0.3163408, 0.3703632, 0.4433538, 0.5451492, 0.6931396, 1.253682", \
            "0.1626414, 0.1943322, 0.2318296, 0.2915792, 0.3318659, 0.3817926, 0.4428599, 0.5216144, 0.6286267, 0.7792473, 1.33088");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "0.01385903, 0.02230994, 0.03545546, 0.0648856, 0.0912195, 0.1305064, 0.1891121, 0.276533, 0.4069484, 0.6014838, 1.324582", \
            "0.01671863, 0.02510785, 0.03756306, 0.06581918, 0.09167346, 0.1306744, 0.1891138, 0.2765321, 0.4069485, 0.6014858, 1.32458", \
            "0.01950756, 0.0284827, 0.04161947, 0.06985054, 0.09490396, 0.1327363, 0.1901032, 0.2768287, 0.4069446, 0.6014851, 1.324589", \
            "0.02552243, 0.03479417, 0.04792626, 0.07600403, 0.1008721, 0.1382237, 0.1945032, 0.2795394, 0.4082337, 0.6017332, 1.324574", \
            "0.03604964, 0.04707548, 0.06157711, 0.09026538, 0.1147508, 0.151027, 0.2053788, 0.2882551, 0.4139691, 0.6049001, 1.324603", \
            "0.05244619, 0.0668184, 0.08455845, 0.116875, 0.1427125, 0.1794747, 0.2329343, 0.3125081, 0.4335079, 0.6183282, 1.328175", \
            "0.06399148, 0.08051001, 0.100831, 0.1364296, 0.1640414, 0.2021284, 0.2563983, 0.3356753, 0.4540099, 0.6351284, 1.334013", \
            "0.078117, 0.09753025, 0.1206125, 0.1610436, 0.1909401, 0.2315675, 0.287614, 0.3676838, 0.4855073, 0.6620597, 1.347832", \
            "0.09582042, 0.1186163, 0.1454812, 0.1915595, 0.2252699, 0.2692084, 0.3289102, 0.4114502, 0.5298339, 0.705028, 1.375512", \
            "0.1182725, 0.1448789, 0.1765275, 0.229276, 0.2679687, 0.3173377, 0.3817546, 0.4694363, 0.5911696, 0.7666903, 1.423705", \
            "0.1461777, 0.1769805, 0.2139745, 0.2755591, 0.3192307, 0.3757986, 0.4475114, 0.5416468, 0.6702027, 0.8499101, 1.499795");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "0.01305612, 0.0158784, 0.01993627, 0.02870459, 0.0364654, 0.04800843, 0.06520376, 0.09083476, 0.1290546, 0.186058, 0.3979245", \
            "0.01271462, 0.01552809, 0.01965052, 0.02851695, 0.03632117, 0.04790019, 0.06512166, 0.0907762, 0.1290139, 0.18603, 0.3979111", \
            "0.0125349, 0.01528134, 0.01939293, 0.02830807, 0.0361496, 0.04776678, 0.06502182, 0.09070011, 0.128956, 0.1859872, 0.3978879", \
            "0.01245212, 0.01511334, 0.01916221, 0.0280575, 0.03591858, 0.04756898, 0.06486249, 0.09057717, 0.1288638, 0.1859178, 0.3978453", \
            "0.01249932, 0.01508067, 0.01904972, 0.02786029, 0.03569771, 0.04734608, 0.06465828, 0.09040562, 0.128728, 0.1858146, 0.3977892", \
            "0.01275038, 0.01525058, 0.01913145, 0.02782206, 0.03559805, 0.04719612, 0.06447934, 0.09022164, 0.1285608, 0.1856755, 0.3977082", \
            "0.01300952, 0.01546201, 0.01929096, 0.02790667, 0.03563944, 0.04719461, 0.06444066, 0.09015718, 0.1284849, 0.1856015, 0.397658", \
            "0.01340373, 0.01580001, 0.01956916, 0.02809774, 0.03577829, 0.04727886, 0.06447225, 0.09014432, 0.1284412, 0.1855432, 0.3976062", \
            "0.01399754, 0.01632419, 0.02002053, 0.02844378, 0.03606002, 0.04749108, 0.06461377, 0.09021956, 0.1284614, 0.1855253, 0.3975634", \
            "0.01487906, 0.01711815, 0.02072309, 0.02901584, 0.03655202, 0.04789477, 0.06492436, 0.0904377, 0.128595, 0.1855895, 0.3975516", \
            "0.01613441, 0.01826689, 0.02175859, 0.02989051, 0.03732858, 0.04856212, 0.06547378, 0.09086541, 0.1289045, 0.1857929, 0.3976086");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "-0.00300392, -0.005184851, -0.008821962, -0.01726948, -0.02492211, -0.03638686, -0.05352711, -0.07911889, -0.1173129, -0.1742994, -0.3861445", \
            "-0.00364481, -0.005781788, -0.009302751, -0.01757693, -0.02514746, -0.03654533, -0.05363403, -0.07919126, -0.1173622, -0.1743342, -0.3861608", \
            "-0.004070643, -0.006264725, -0.009778741, -0.01795656, -0.02545492, -0.03677978, -0.05380493, -0.0793088, -0.1174402, -0.1743841, -0.3861833", \
            "-0.004353442, -0.006648896, -0.01023718, -0.01842385, -0.025881, -0.03714135, -0.05409126, -0.0795245, -0.1175947, -0.1744896, -0.3862284", \
            "-0.004453253, -0.006850889, -0.01054483, -0.01884047, -0.02632171, -0.03757051, -0.05447554, -0.07984427, -0.1178447, -0.174676, -0.3863168", \
            "-0.004324482, -0.006822458, -0.01062853, -0.01907794, -0.0266355, -0.03794173, -0.05487039, -0.08022329, -0.1181774, -0.1749473, -0.3864707", \
            "-0.004126566, -0.006680932, -0.01054972, -0.01909014, -0.02669983, -0.03805621, -0.05502551, -0.08040131, -0.1183564, -0.1751091, -0.3865759", \
            "-0.003794668, -0.006413489, -0.01035286, -0.01899608, -0.02666643, -0.0380853, -0.05511243, -0.08053356, -0.1185132, -0.1752684, -0.3866943", \
            "-0.003265025, -0.005961907, -0.009986071, -0.01875209, -0.02649578, -0.03799215, -0.05509609, -0.08058587, -0.1186178, -0.1754013, -0.3868191", \
            "-0.002448783, -0.005241582, -0.009370881, -0.0182891, -0.02612414, -0.03771838, -0.05492219, -0.08050756, -0.1186228, -0.1754681, -0.3869302", \
            "-0.001258351, -0.004164761, -0.008421408, -0.01752717, -0.0254757, -0.03719267, -0.05452363, -0.08023482, -0.1184669, -0.1754117, -0.3869903");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_085C_1v60") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.02626945;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.01935027;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.115077;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.03858607;
    }
    cell_leakage_power : 0.0498207;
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
      capacitance : 0.004073762;
      rise_capacitance : 0.004269296;
      fall_capacitance : 0.003878229;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01433251;
      rise_capacitance : 0.01461594;
      fall_capacitance : 0.01404908;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.47;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!SLEEP";
        sdf_cond : "SLEEP == 1'b0";
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1538743, 0.1610072, 0.1724563, 0.1984613, 0.2219794, 0.2574885, 0.3113366, 0.3933413, 0.5186147, 0.7103576, 1.454648", \
            "0.1635609, 0.1706776, 0.182102, 0.2080715, 0.2315809, 0.267096, 0.3209655, 0.402996, 0.5282957, 0.7200586, 1.464359", \
            "0.1749844, 0.1820914, 0.1935003, 0.2194448, 0.2429483, 0.2784737, 0.3323727, 0.4144459, 0.5397852, 0.7315782, 1.475873", \
            "0.1920452, 0.1991501, 0.2105506, 0.2364686, 0.2599569, 0.2954814, 0.3494037, 0.431525, 0.5569224, 0.7487661, 1.493123", \
            "0.220732, 0.2278518, 0.2392628, 0.2651772, 0.2886563, 0.3241705, 0.3781069, 0.4602825, 0.5857692, 0.7777133, 1.522252", \
            "0.2627754, 0.2699726, 0.2814742, 0.3074908, 0.330997, 0.3665251, 0.4204712, 0.5026868, 0.6282493, 0.8202974, 1.565024", \
            "0.2900036, 0.2972793, 0.3088777, 0.3350225, 0.3585808, 0.3941351, 0.4480832, 0.5303101, 0.6559035, 0.8480036, 1.592857", \
            "0.3209873, 0.328385, 0.3401361, 0.3664919, 0.3901425, 0.4257481, 0.4797102, 0.5619332, 0.6875475, 0.8796895, 1.624691", \
            "0.3564084, 0.3639774, 0.3759512, 0.4026354, 0.4264433, 0.4621538, 0.516151, 0.5983691, 0.7239823, 0.9161534, 1.661259", \
            "0.3966065, 0.4044201, 0.416712, 0.443875, 0.4679264, 0.5038169, 0.5578965, 0.6401165, 0.7657115, 0.9578859, 1.703039", \
            "0.43979, 0.4479767, 0.4607596, 0.4886783, 0.5131293, 0.549331, 0.6035678, 0.6858037, 0.8113725, 1.003531, 1.748785");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1558506, 0.1588034, 0.1633156, 0.1727983, 0.1806924, 0.1917491, 0.2071777, 0.2288246, 0.2596118, 0.3042921, 0.4707172", \
            "0.1662327, 0.16917, 0.1736766, 0.1831611, 0.1910576, 0.2021152, 0.2175446, 0.23919, 0.2699769, 0.3146592, 0.4810964", \
            "0.1798343, 0.1827702, 0.1872815, 0.19678, 0.2046867, 0.2157567, 0.2311994, 0.2528553, 0.2836482, 0.3283275, 0.4947884", \
            "0.2001493, 0.2031118, 0.2076636, 0.2172425, 0.2252092, 0.2363512, 0.2518743, 0.2736109, 0.3044665, 0.349177, 0.5156076", \
            "0.236444, 0.2394588, 0.2440871, 0.2538133, 0.2618863, 0.2731533, 0.2888194, 0.3107027, 0.3416969, 0.3865321, 0.5530853", \
            "0.2958057, 0.29896, 0.3037965, 0.3139257, 0.3223024, 0.3339402, 0.3500156, 0.3723194, 0.4037077, 0.448864, 0.6156673", \
            "0.3368018, 0.34008, 0.3450959, 0.3555677, 0.3641975, 0.3761519, 0.3926079, 0.4153268, 0.4471138, 0.4925675, 0.6596868", \
            "0.3856866, 0.3891422, 0.3944251, 0.4054155, 0.414429, 0.4268477, 0.4438367, 0.4671181, 0.4994222, 0.5453194, 0.7128925", \
            "0.4440926, 0.4477982, 0.4534552, 0.4651785, 0.4747303, 0.4878025, 0.5055331, 0.529598, 0.5626727, 0.6092317, 0.7774223", \
            "0.5127747, 0.5168217, 0.5229903, 0.5357355, 0.54606, 0.5600777, 0.5788758, 0.6040652, 0.6382451, 0.6857455, 0.854901", \
            "0.5905001, 0.5949386, 0.6017026, 0.6156696, 0.6269601, 0.6422183, 0.6624954, 0.6892783, 0.7250114, 0.7738687, 0.9444932");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.06107872, 0.06953805, 0.08358379, 0.1168527, 0.1479114, 0.1957258, 0.2692797, 0.3823022, 0.5557933, 0.8219344, 1.856382", \
            "0.06108858, 0.06954779, 0.08359449, 0.116861, 0.1479169, 0.1957286, 0.2692809, 0.3823026, 0.5557933, 0.8219402, 1.856383", \
            "0.06117239, 0.06962467, 0.08366056, 0.1169066, 0.1479474, 0.1957465, 0.2692873, 0.3823042, 0.5557935, 0.8219377, 1.856382", \
            "0.06135454, 0.06979673, 0.08381446, 0.1170278, 0.148042, 0.1958082, 0.2693219, 0.3823208, 0.5557971, 0.8219337, 1.856383", \
            "0.06178916, 0.07020891, 0.08418663, 0.1173084, 0.1482596, 0.1959572, 0.2694126, 0.3823621, 0.5558156, 0.8219481, 1.856385", \
            "0.06279882, 0.07116392, 0.08505409, 0.1179976, 0.1488051, 0.1963471, 0.2696538, 0.3824975, 0.5558867, 0.8219819, 1.856383", \
            "0.06369753, 0.07202065, 0.08584046, 0.118615, 0.1492975, 0.1967048, 0.2698772, 0.382625, 0.5559587, 0.8220305, 1.856386", \
            "0.06503847, 0.07330141, 0.08701793, 0.1195542, 0.1500535, 0.1972484, 0.270216, 0.3828107, 0.5560616, 0.8220945, 1.856424", \
            "0.06694474, 0.07513838, 0.08873075, 0.1209646, 0.1512116, 0.1980969, 0.2707578, 0.3830988, 0.5562097, 0.8221869, 1.856466", \
            "0.06973574, 0.07781839, 0.09122721, 0.1230427, 0.15294, 0.1993929, 0.2715985, 0.3835617, 0.5564321, 0.8223185, 1.856547", \
            "0.07402729, 0.08195717, 0.09510751, 0.1263094, 0.1556826, 0.2014694, 0.2729696, 0.3843143, 0.5567766, 0.8224847, 1.856633");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.03607526, 0.03862073, 0.04261557, 0.05140746, 0.05915665, 0.07067112, 0.08791783, 0.1140769, 0.154242, 0.2165493, 0.4647726", \
            "0.03608486, 0.03863098, 0.04262464, 0.05141306, 0.05916398, 0.07067737, 0.08792597, 0.1140785, 0.1542459, 0.216551, 0.4647556", \
            "0.03617196, 0.0387156, 0.04270615, 0.05148457, 0.0592316, 0.07073055, 0.08797087, 0.1141128, 0.1542643, 0.2165618, 0.4647884", \
            "0.03671868, 0.03926604, 0.04325556, 0.05202683, 0.05975141, 0.07122527, 0.08842556, 0.1145025, 0.1545692, 0.2167722, 0.4648386", \
            "0.03772863, 0.04028273, 0.04427845, 0.05303141, 0.06072963, 0.07215219, 0.0892722, 0.115247, 0.1551985, 0.2172752, 0.4650442", \
            "0.04052373, 0.04311373, 0.04714038, 0.05590181, 0.06355686, 0.07488165, 0.0918275, 0.1175404, 0.1571077, 0.2187151, 0.465582", \
            "0.04303803, 0.04565351, 0.04970202, 0.05845783, 0.06609046, 0.07735759, 0.09419169, 0.1197395, 0.1590331, 0.2202743, 0.4662619", \
            "0.04655946, 0.04923961, 0.05335689, 0.06217026, 0.06978621, 0.08097358, 0.09763792, 0.1228851, 0.1617666, 0.2224605, 0.4673071", \
            "0.05144294, 0.05423553, 0.05847975, 0.06741941, 0.07503256, 0.08612774, 0.1025575, 0.1274219, 0.1657323, 0.2256796, 0.4688098", \
            "0.05812038, 0.06109461, 0.06556376, 0.07478211, 0.08246475, 0.0934925, 0.1096626, 0.1339929, 0.1715355, 0.2304402, 0.4710744", \
            "0.06583813, 0.0690812, 0.07391234, 0.08370979, 0.09170411, 0.1029332, 0.1190484, 0.1429668, 0.1796065, 0.2371783, 0.4744331");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05672339, 0.06387893, 0.07528738, 0.1010503, 0.1243465, 0.1595953, 0.213176, 0.2949287, 0.4199821, 0.6115447, 1.355569", \
            "0.06324923, 0.07036932, 0.081842, 0.1078741, 0.1315038, 0.1671648, 0.2211593, 0.3032723, 0.4286123, 0.6203862, 1.364662", \
            "0.07218119, 0.07967669, 0.09162343, 0.1181574, 0.1420557, 0.1778691, 0.232138, 0.3145884, 0.4402498, 0.6322885, 1.376923", \
            "0.08656401, 0.0944516, 0.1067079, 0.1343737, 0.1590639, 0.19574, 0.2507139, 0.33341, 0.4593781, 0.6517508, 1.39692", \
            "0.1114955, 0.120699, 0.1349134, 0.1652875, 0.1913046, 0.2295222, 0.2857088, 0.3698696, 0.4967108, 0.6892882, 1.435036", \
            "0.1476529, 0.1595329, 0.1773106, 0.2141654, 0.2447095, 0.287598, 0.3483468, 0.4360815, 0.565244, 0.760008, 1.506224", \
            "0.1710432, 0.1848141, 0.2054924, 0.2473702, 0.2814072, 0.3286075, 0.3941084, 0.4862466, 0.6190637, 0.8155474, 1.56366", \
            "0.1987059, 0.21448, 0.2383226, 0.286758, 0.3253761, 0.3781213, 0.4501378, 0.5493774, 0.6885932, 0.8896333, 1.641794", \
            "0.2323039, 0.2504565, 0.2777128, 0.3335617, 0.37832, 0.4383411, 0.5189472, 0.6278235, 0.7774813, 0.9876086, 1.749004", \
            "0.2733984, 0.2942329, 0.3256872, 0.3896974, 0.4413464, 0.5109593, 0.6028083, 0.7246893, 0.8882844, 1.113178, 1.893108", \
            "0.3231629, 0.3468239, 0.3827117, 0.4562069, 0.5151701, 0.5951819, 0.7013288, 0.8396876, 1.022064, 1.266529, 2.081834");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01981757, 0.02148929, 0.02406346, 0.02972367, 0.03476674, 0.0423424, 0.05385577, 0.07142251, 0.09829087, 0.1394474, 0.2993077", \
            "0.0256726, 0.02778085, 0.03098187, 0.03775632, 0.04345772, 0.05163666, 0.06352073, 0.08130994, 0.1082073, 0.1493784, 0.3092449", \
            "0.03124756, 0.03375104, 0.03748783, 0.04523792, 0.05165774, 0.06086504, 0.07397126, 0.09293145, 0.120604, 0.1620745, 0.3219374", \
            "0.03863185, 0.04190256, 0.04674445, 0.05638528, 0.06411829, 0.07475267, 0.08938706, 0.1099128, 0.1393274, 0.1822987, 0.3433468", \
            "0.04759139, 0.05204469, 0.05858526, 0.07166747, 0.08197472, 0.09561836, 0.1137577, 0.1380795, 0.1712541, 0.2175478, 0.3830864", \
            "0.05644489, 0.06268242, 0.07189518, 0.09004298, 0.1040801, 0.1226469, 0.1469445, 0.1781818, 0.2189495, 0.2732295, 0.4524117", \
            "0.06009624, 0.06751642, 0.07843286, 0.1000128, 0.1167526, 0.1386293, 0.1669427, 0.2034945, 0.2500922, 0.3107793, 0.5029392", \
            "0.06214155, 0.07103259, 0.084084, 0.1096613, 0.129543, 0.1555764, 0.1889169, 0.2314523, 0.2857579, 0.3547281, 0.565193", \
            "0.06149727, 0.07215903, 0.08781704, 0.1184364, 0.1420233, 0.1729734, 0.2126929, 0.2627263, 0.3260297, 0.4061478, 0.641115", \
            "0.05647818, 0.06925779, 0.08804665, 0.1248271, 0.1531256, 0.1899297, 0.2372134, 0.2969028, 0.3711893, 0.4647744, 0.7324828", \
            "0.04506165, 0.06028149, 0.08269721, 0.1266669, 0.1605432, 0.2045779, 0.2606455, 0.3314931, 0.4197798, 0.5288787, 0.8379419");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05717007, 0.06609513, 0.08076156, 0.1150264, 0.1466608, 0.1950078, 0.2689621, 0.3822083, 0.5557783, 0.8219364, 1.856371", \
            "0.05796698, 0.06656527, 0.08089828, 0.1149662, 0.1465426, 0.1948961, 0.268925, 0.3821981, 0.5557731, 0.8219333, 1.856371", \
            "0.0616122, 0.07018585, 0.08435284, 0.1172394, 0.1480064, 0.1955576, 0.2690945, 0.3821314, 0.5557668, 0.8219385, 1.856385", \
            "0.06522535, 0.07405574, 0.08846153, 0.1217329, 0.1524286, 0.1995548, 0.2717858, 0.3835035, 0.5560923, 0.821925, 1.856384", \
            "0.07672999, 0.08571844, 0.09989155, 0.1323962, 0.1620382, 0.2077606, 0.2787894, 0.3887886, 0.5593169, 0.8233821, 1.856383", \
            "0.09722074, 0.1070342, 0.1226304, 0.156169, 0.1859969, 0.230824, 0.2990178, 0.4049494, 0.5709841, 0.8301963, 1.857179", \
            "0.1121697, 0.1228753, 0.1395775, 0.1752905, 0.2057066, 0.2510322, 0.3189786, 0.4228409, 0.5852636, 0.8401307, 1.859936", \
            "0.1302996, 0.1425455, 0.1608843, 0.199259, 0.2317984, 0.2782665, 0.3468556, 0.4502544, 0.6089328, 0.8588387, 1.86571", \
            "0.1523254, 0.1662534, 0.1872806, 0.2299725, 0.2651388, 0.3146292, 0.3851932, 0.4890733, 0.6466081, 0.8903266, 1.879841", \
            "0.1793149, 0.1950899, 0.2190714, 0.2680872, 0.3072184, 0.3610958, 0.4362314, 0.5430902, 0.7008399, 0.9416207, 1.909586", \
            "0.2112782, 0.2294365, 0.2567, 0.3125954, 0.3575823, 0.4179369, 0.4996344, 0.6129973, 0.7746057, 1.014892, 1.963461");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01082605, 0.01259156, 0.01556736, 0.02263512, 0.02931915, 0.03966903, 0.05563821, 0.08021988, 0.1179794, 0.1759366, 0.4012321", \
            "0.0132801, 0.01526805, 0.0184717, 0.02569321, 0.03216984, 0.04206977, 0.05734365, 0.08116403, 0.1183534, 0.176042, 0.4012331", \
            "0.01603797, 0.01804483, 0.02125455, 0.0287953, 0.03564796, 0.04596195, 0.06146423, 0.08499863, 0.1211789, 0.1775393, 0.4013121", \
            "0.0216734, 0.02387373, 0.02740151, 0.03511079, 0.0418926, 0.05213854, 0.06746499, 0.09091269, 0.1268102, 0.1823591, 0.4029332", \
            "0.03165219, 0.03442028, 0.03866319, 0.04750509, 0.05498876, 0.06581653, 0.08150751, 0.1048232, 0.1399677, 0.1938674, 0.4093066", \
            "0.04798314, 0.05162844, 0.05703825, 0.06803301, 0.07714338, 0.0896825, 0.1070474, 0.1318854, 0.167784, 0.2212282, 0.4294986", \
            "0.05970965, 0.06398585, 0.07031934, 0.08292161, 0.09298111, 0.1070261, 0.1261113, 0.1523623, 0.1898479, 0.2441872, 0.4503073", \
            "0.07450531, 0.07949443, 0.08689294, 0.1015909, 0.1131267, 0.1286143, 0.1499587, 0.1786646, 0.2181614, 0.2746283, 0.4811628", \
            "0.09341487, 0.09937204, 0.1080341, 0.1251947, 0.1386477, 0.1564779, 0.1800369, 0.2121949, 0.2551332, 0.3144724, 0.5246464", \
            "0.1174587, 0.1246458, 0.1350933, 0.1552575, 0.1709734, 0.1917829, 0.2188986, 0.254429, 0.3025782, 0.3666594, 0.5845315", \
            "0.1473205, 0.1559515, 0.1685008, 0.1926863, 0.2110579, 0.2352867, 0.2668296, 0.307403, 0.360526, 0.4320718, 0.661871");
        }
      }
    }
  }
}

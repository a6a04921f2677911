/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_085C_1v60__driver") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    always_on : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A";
      value : 0.01679413;
    }
    leakage_power () {
      when : "A";
      value : 0.01465478;
    }
    cell_leakage_power : 0.01572445;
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
      capacitance : 0.001877271;
      rise_capacitance : 0.002028536;
      fall_capacitance : 0.001726006;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.5011;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        /* simulated at no side input */
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813252, 0.006673104, 0.01582877, 0.02437849, 0.03754624, 0.0578264, 0.08906064, 0.1371657, 0.2112541, 0.5011");
          values ( \
            "0.1111478, 0.1203173, 0.1326867, 0.1566186, 0.1763695, 0.2050517, 0.2478059, 0.3127573, 0.4123106, 0.5653436, 1.163447", \
            "0.1207519, 0.1299137, 0.1422697, 0.1661804, 0.1859289, 0.2146177, 0.2573847, 0.3223461, 0.4219081, 0.5749522, 1.173116", \
            "0.1326323, 0.1418368, 0.1542233, 0.1781512, 0.1979062, 0.2266079, 0.269394, 0.3343754, 0.4339513, 0.5869963, 1.18514", \
            "0.1505385, 0.1599119, 0.1724374, 0.1965065, 0.2163176, 0.2450653, 0.2878935, 0.3529026, 0.4524943, 0.6055572, 1.203703", \
            "0.1814212, 0.1911943, 0.2040717, 0.2284954, 0.248452, 0.2773052, 0.3201845, 0.3852343, 0.4848738, 0.6379687, 1.23614", \
            "0.2276831, 0.2384398, 0.2522473, 0.2776764, 0.2980342, 0.327162, 0.3701967, 0.4353013, 0.5349802, 0.6880955, 1.286284", \
            "0.2579687, 0.2695691, 0.2842128, 0.3105423, 0.3312843, 0.3606818, 0.4038254, 0.468974, 0.5686566, 0.7218028, 1.319977", \
            "0.292696, 0.3054284, 0.3212714, 0.3489481, 0.3702554, 0.4000503, 0.4433929, 0.5085776, 0.6082443, 0.7613856, 1.35954", \
            "0.3324159, 0.3465223, 0.3640002, 0.3937336, 0.4159205, 0.4463512, 0.4900263, 0.555269, 0.6548983, 0.8080035, 1.406195", \
            "0.3780039, 0.3936075, 0.4129502, 0.4453553, 0.4688113, 0.5002319, 0.5444926, 0.609894, 0.7094481, 0.8624759, 1.4606", \
            "0.4280818, 0.4455089, 0.4671433, 0.5029678, 0.5281849, 0.5610095, 0.6061471, 0.6718617, 0.7713734, 0.9242661, 1.522216");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813252, 0.006673104, 0.01582877, 0.02437849, 0.03754624, 0.0578264, 0.08906064, 0.1371657, 0.2112541, 0.5011");
          values ( \
            "0.1288609, 0.1376863, 0.1494678, 0.1714343, 0.1887227, 0.2128067, 0.2473236, 0.2983306, 0.3755279, 0.4937967, 0.9556519", \
            "0.1396158, 0.1484353, 0.1602084, 0.1821714, 0.1994671, 0.2235615, 0.2580883, 0.3091007, 0.3863034, 0.5045769, 0.9664729", \
            "0.1536061, 0.1624268, 0.1741906, 0.19615, 0.2134585, 0.2375755, 0.2721265, 0.3231609, 0.4003748, 0.5186524, 0.980562", \
            "0.1740141, 0.1829679, 0.1948644, 0.2169864, 0.2343901, 0.2586067, 0.2932441, 0.3443219, 0.4215519, 0.5398282, 1.001666", \
            "0.2104417, 0.2196237, 0.2317549, 0.254184, 0.2717459, 0.2961182, 0.3308969, 0.3820877, 0.4594028, 0.5777267, 1.039595", \
            "0.2691592, 0.2790277, 0.2918896, 0.3152623, 0.3333398, 0.35818, 0.3933382, 0.4448005, 0.5222202, 0.6405737, 1.102491", \
            "0.3093474, 0.3198365, 0.3333795, 0.3576008, 0.3761181, 0.401407, 0.4369567, 0.4886483, 0.5661884, 0.6846033, 1.146509", \
            "0.3570817, 0.368372, 0.3828397, 0.4083336, 0.427526, 0.4534504, 0.4895022, 0.5415223, 0.619243, 0.7376926, 1.199592", \
            "0.4138604, 0.4261729, 0.4419003, 0.4692284, 0.4893853, 0.516202, 0.5530052, 0.6055482, 0.6834582, 0.8019718, 1.263905", \
            "0.4801578, 0.4938156, 0.5112324, 0.5411528, 0.5627465, 0.5908785, 0.6287993, 0.6821206, 0.7603699, 0.8789244, 1.340804", \
            "0.5551059, 0.5701762, 0.5894411, 0.6224502, 0.6459874, 0.6760376, 0.7156027, 0.7701171, 0.8489474, 0.967563, 1.429289");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813252, 0.006673104, 0.01582877, 0.02437849, 0.03754624, 0.0578264, 0.08906064, 0.1371657, 0.2112541, 0.5011");
          values ( \
            "0.02777914, 0.03471382, 0.04549488, 0.07033504, 0.09381957, 0.1308284, 0.1891506, 0.2804513, 0.4222514, 0.6412571, 1.498489", \
            "0.02778999, 0.03472906, 0.04551411, 0.07035649, 0.09383542, 0.1308363, 0.1891539, 0.280454, 0.4222517, 0.6412578, 1.49849", \
            "0.02817113, 0.03507113, 0.04580194, 0.07054627, 0.09396335, 0.1309082, 0.1891879, 0.2804622, 0.4222501, 0.6412575, 1.4985", \
            "0.02913632, 0.03595458, 0.04658005, 0.07114145, 0.0944339, 0.1312407, 0.1893812, 0.2805567, 0.4222823, 0.6412617, 1.498499", \
            "0.03133774, 0.03800041, 0.04837984, 0.07252491, 0.09552567, 0.1320126, 0.1898611, 0.280817, 0.4224014, 0.6413178, 1.498505", \
            "0.03610737, 0.04266179, 0.05264872, 0.07590098, 0.09826642, 0.1340193, 0.1911809, 0.2815817, 0.4227975, 0.6415307, 1.498546", \
            "0.0399491, 0.04655065, 0.05629798, 0.07885945, 0.100681, 0.1358185, 0.1923814, 0.2822875, 0.4232133, 0.6417659, 1.498613", \
            "0.04505217, 0.05183215, 0.0614098, 0.08310197, 0.1041832, 0.1384585, 0.1941325, 0.2833399, 0.4238062, 0.6421308, 1.498762", \
            "0.0511209, 0.0584773, 0.06830036, 0.08925435, 0.1093899, 0.1424277, 0.1968104, 0.2849185, 0.4246688, 0.6426508, 1.499024", \
            "0.05822811, 0.06624369, 0.07662028, 0.09726798, 0.1165115, 0.1481219, 0.20081, 0.2873577, 0.4259802, 0.6433645, 1.499401", \
            "0.06722244, 0.07606331, 0.08715472, 0.1077346, 0.1260107, 0.1559084, 0.2064179, 0.2908745, 0.4279029, 0.6443905, 1.499942");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813252, 0.006673104, 0.01582877, 0.02437849, 0.03754624, 0.0578264, 0.08906064, 0.1371657, 0.2112541, 0.5011");
          values ( \
            "0.02664353, 0.03254854, 0.04114317, 0.05970271, 0.0764591, 0.1022652, 0.1426651, 0.2063843, 0.3065791, 0.4628448, 1.077774", \
            "0.02664687, 0.03255684, 0.04115878, 0.05972059, 0.07647574, 0.1022745, 0.1426696, 0.2063872, 0.3065862, 0.4628455, 1.077779", \
            "0.02685307, 0.03274099, 0.04131844, 0.05983999, 0.07656433, 0.102333, 0.1427, 0.2064028, 0.3065874, 0.4628467, 1.077759", \
            "0.02766231, 0.03355244, 0.04210228, 0.06053358, 0.07717429, 0.1028222, 0.1430392, 0.2065991, 0.3066739, 0.4628682, 1.077765", \
            "0.02905208, 0.03497485, 0.04350457, 0.06178389, 0.07827329, 0.1037253, 0.1437231, 0.2070768, 0.3069622, 0.4630035, 1.077778", \
            "0.03289989, 0.03888516, 0.04733559, 0.06527293, 0.08141778, 0.1063941, 0.1457881, 0.2084562, 0.3077597, 0.4634253, 1.077881", \
            "0.03623533, 0.0423278, 0.05072485, 0.06835609, 0.08425393, 0.1088882, 0.1477891, 0.2099198, 0.3086878, 0.4638996, 1.077988", \
            "0.04062383, 0.04691404, 0.05540894, 0.07279343, 0.08835092, 0.1124511, 0.150676, 0.2120155, 0.3100356, 0.4647381, 1.078264", \
            "0.04648527, 0.0531066, 0.06185805, 0.07906901, 0.09418538, 0.1176016, 0.1549062, 0.2150966, 0.3120853, 0.4659393, 1.078728", \
            "0.05424895, 0.06139849, 0.07066693, 0.08796463, 0.1026025, 0.1251202, 0.1611233, 0.2197539, 0.3151373, 0.4677536, 1.079434", \
            "0.06307336, 0.07086348, 0.08092778, 0.09906707, 0.1136179, 0.1353925, 0.16993, 0.226525, 0.3196875, 0.4704147, 1.080413");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813252, 0.006673104, 0.01582877, 0.02437849, 0.03754624, 0.0578264, 0.08906064, 0.1371657, 0.2112541, 0.5011");
          values ( \
            "0.01718888, 0.02034668, 0.02557192, 0.03778534, 0.04902582, 0.06616413, 0.0923595, 0.1325208, 0.1942256, 0.2891468, 0.6602486", \
            "0.01709572, 0.02024866, 0.02546458, 0.03766189, 0.04890063, 0.06604442, 0.09225068, 0.1324199, 0.1941284, 0.2890511, 0.6601511", \
            "0.01697093, 0.0201091, 0.02530547, 0.03747696, 0.04870974, 0.06585801, 0.09207897, 0.1322657, 0.1939891, 0.2889198, 0.6600221", \
            "0.01680422, 0.01992512, 0.0250987, 0.03723432, 0.04845146, 0.06559653, 0.09182831, 0.1320355, 0.1937812, 0.2887306, 0.6598499", \
            "0.01664081, 0.01972885, 0.02486234, 0.0369402, 0.04813045, 0.06526132, 0.09149928, 0.1317304, 0.1935085, 0.2884893, 0.6596556", \
            "0.01656534, 0.01960769, 0.02468749, 0.03669087, 0.04784418, 0.06494819, 0.09117865, 0.1314251, 0.193236, 0.2882548, 0.6594842", \
            "0.01659504, 0.01960916, 0.02465705, 0.03661664, 0.04774718, 0.06483219, 0.09105173, 0.1312992, 0.193122, 0.2881599, 0.6594276", \
            "0.01669068, 0.01967468, 0.02468921, 0.03660177, 0.04770675, 0.06476866, 0.09097212, 0.1312147, 0.1930446, 0.2880991, 0.6594061", \
            "0.01687794, 0.01982743, 0.02480495, 0.03666511, 0.04774103, 0.06477563, 0.09095774, 0.1311892, 0.193021, 0.2880884, 0.6594367", \
            "0.01720541, 0.0201116, 0.02504547, 0.03684543, 0.04788768, 0.06488967, 0.09104401, 0.1312573, 0.1930835, 0.2881581, 0.6595416", \
            "0.01771423, 0.02056586, 0.02544951, 0.03718316, 0.04818792, 0.06515253, 0.09127318, 0.1314608, 0.1932735, 0.288348, 0.6597591");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813252, 0.006673104, 0.01582877, 0.02437849, 0.03754624, 0.0578264, 0.08906064, 0.1371657, 0.2112541, 0.5011");
          values ( \
            "0.02018779, 0.01750334, 0.01297931, 0.001963956, -0.00857973, -0.0250675, -0.0507246, -0.09047718, -0.15189, -0.2466118, -0.617491", \
            "0.02010161, 0.01741007, 0.01287397, 0.001845391, -0.008698132, -0.02517989, -0.05083024, -0.09057325, -0.1519793, -0.2466961, -0.617571", \
            "0.01998789, 0.01727794, 0.01271714, 0.001662047, -0.008881999, -0.02535358, -0.05098639, -0.09071493, -0.1521079, -0.246815, -0.6176757", \
            "0.01985008, 0.01711977, 0.0125316, 0.001439461, -0.009113859, -0.02558058, -0.05119705, -0.09090546, -0.1522806, -0.2469745, -0.6178185", \
            "0.01970847, 0.01694048, 0.0123035, 0.001144056, -0.009432248, -0.02589982, -0.05149433, -0.09116709, -0.152505, -0.2471672, -0.6179737", \
            "0.01965046, 0.01682222, 0.0121151, 0.0008619009, -0.009753217, -0.0262376, -0.05181899, -0.09145351, -0.1527415, -0.2473559, -0.6180924", \
            "0.01969141, 0.01682301, 0.01207173, 0.0007605434, -0.009881347, -0.02638274, -0.05196583, -0.09158592, -0.1528488, -0.2474348, -0.6181256", \
            "0.01981023, 0.01689394, 0.01209214, 0.0007156612, -0.009957761, -0.02648266, -0.05207496, -0.09168713, -0.1529284, -0.2474866, -0.618127", \
            "0.02004752, 0.01707262, 0.01221102, 0.0007588924, -0.009952404, -0.02650879, -0.05211965, -0.09173294, -0.152959, -0.2474916, -0.6180794", \
            "0.02044622, 0.01739942, 0.01246647, 0.0009264349, -0.009829427, -0.0264253, -0.05206437, -0.09168911, -0.1529085, -0.2474207, -0.6179553", \
            "0.0210431, 0.01791264, 0.01289598, 0.001254803, -0.009551848, -0.02619414, -0.05186998, -0.09151614, -0.1527386, -0.2472375, -0.6177235");
        }
      }
    }
  }
}

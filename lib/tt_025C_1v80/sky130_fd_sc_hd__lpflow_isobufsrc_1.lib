/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_025C_1v80") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VSS, 0);
  voltage_map (KAPWR, 1.8);
  voltage_map (LOWLVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  voltage_map (VPWRIN, 1.8);
  lu_table_template ("del_1_11_11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    is_isolation_cell : "true";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002769485;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.002762582;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.004470632;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.004188611;
    }
    cell_leakage_power : 0.003547827;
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
      capacitance : 0.001405302;
      rise_capacitance : 0.001468594;
      fall_capacitance : 0.00134201;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002147691;
      rise_capacitance : 0.002195275;
      fall_capacitance : 0.002100107;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.06;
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
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.08045444, 0.09956894, 0.1213859, 0.1601395, 0.1897087, 0.2292695, 0.2823178, 0.3535592, 0.4494864, 0.5785693, 0.9877042", \
            "0.08610728, 0.1051229, 0.1268755, 0.1656218, 0.1952242, 0.2348444, 0.2879635, 0.3593106, 0.455268, 0.5845167, 0.9934179", \
            "0.09395709, 0.1127984, 0.1344447, 0.1731523, 0.2027899, 0.2424872, 0.2957235, 0.3672062, 0.4633181, 0.5926287, 1.001497", \
            "0.1070548, 0.1257294, 0.1472671, 0.1859022, 0.2155432, 0.2552809, 0.3085972, 0.3801965, 0.4764374, 0.6059315, 1.015288", \
            "0.1244888, 0.1431134, 0.164534, 0.2030024, 0.232584, 0.2722958, 0.3256266, 0.3972874, 0.4936356, 0.6232656, 1.032954", \
            "0.1449494, 0.1633263, 0.1846173, 0.2230296, 0.2526142, 0.2923058, 0.3455606, 0.4171922, 0.513559, 0.643255, 1.053125", \
            "0.155924, 0.1742219, 0.1953897, 0.2336388, 0.2631346, 0.3028013, 0.3561495, 0.4277674, 0.5241039, 0.6537992, 1.063734", \
            "0.1663326, 0.1846282, 0.2056735, 0.2437374, 0.2731344, 0.3127016, 0.3659526, 0.4376277, 0.5340435, 0.6637061, 1.073663", \
            "0.1751757, 0.1936457, 0.2145985, 0.2524463, 0.2817233, 0.3211712, 0.3743097, 0.4458783, 0.5422599, 0.6720704, 1.081996", \
            "0.1805024, 0.1995335, 0.2205103, 0.2581276, 0.2872533, 0.3265532, 0.379552, 0.4509907, 0.5472547, 0.6769588, 1.087066", \
            "0.1793358, 0.1995949, 0.2209054, 0.2583681, 0.2873142, 0.3264291, 0.3792528, 0.450532, 0.5466525, 0.6762295, 1.086289");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.1069447, 0.1147804, 0.1224621, 0.1343287, 0.1424974, 0.1527138, 0.1656141, 0.1820745, 0.203217, 0.2315012, 0.3181472", \
            "0.112608, 0.1204414, 0.1281278, 0.1400061, 0.1481855, 0.1584163, 0.171335, 0.1878406, 0.2092019, 0.2372291, 0.3240186", \
            "0.1221121, 0.1299234, 0.1375989, 0.1494718, 0.157651, 0.1678872, 0.1808133, 0.1973329, 0.2187285, 0.2468044, 0.3339425", \
            "0.1410949, 0.1488829, 0.1565463, 0.1684186, 0.1766026, 0.186845, 0.1997822, 0.2163159, 0.2377324, 0.2658407, 0.3531372", \
            "0.1779191, 0.1856868, 0.1933523, 0.2052527, 0.2134604, 0.2237319, 0.2366993, 0.2532638, 0.2747106, 0.3028613, 0.3902905", \
            "0.2414246, 0.2497868, 0.2579015, 0.2703021, 0.2787309, 0.2891937, 0.3023226, 0.3190118, 0.3405462, 0.3687442, 0.4562118", \
            "0.2842946, 0.2933835, 0.3020879, 0.3152, 0.3240444, 0.3349476, 0.3485129, 0.3656073, 0.3874043, 0.4157304, 0.5032414", \
            "0.3351695, 0.3451648, 0.3546628, 0.3687428, 0.3780925, 0.3894899, 0.4035298, 0.4210576, 0.4433071, 0.4720756, 0.5600245", \
            "0.3965148, 0.4075817, 0.4180667, 0.433454, 0.4435111, 0.4556059, 0.4703031, 0.4884292, 0.5111779, 0.5403012, 0.6287984", \
            "0.4708178, 0.4831017, 0.4947393, 0.5117424, 0.5227517, 0.535817, 0.5514402, 0.5704003, 0.593866, 0.6235351, 0.7124631", \
            "0.5590062, 0.5725974, 0.5854928, 0.604316, 0.6164524, 0.6307528, 0.6476236, 0.6677262, 0.6921717, 0.7226264, 0.8123316");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.0537977, 0.0779982, 0.1063188, 0.1577085, 0.1974555, 0.2510287, 0.3232532, 0.4206449, 0.5519665, 0.7290817, 1.290151", \
            "0.0537983, 0.07799787, 0.1063199, 0.1577087, 0.1974555, 0.2510292, 0.3232546, 0.4206428, 0.5519744, 0.729082, 1.290145", \
            "0.05379911, 0.07799702, 0.1063194, 0.1577088, 0.1974545, 0.2510261, 0.3232512, 0.4206397, 0.5519744, 0.7290905, 1.290148", \
            "0.05383427, 0.0780005, 0.1063175, 0.1577084, 0.1974538, 0.2510269, 0.3232523, 0.4206433, 0.551975, 0.7290899, 1.290137", \
            "0.05455752, 0.078456, 0.1066116, 0.1578424, 0.1974774, 0.2510291, 0.3232523, 0.4206434, 0.5519752, 0.7290905, 1.290147", \
            "0.05548691, 0.07903612, 0.1070943, 0.15838, 0.1980108, 0.2514647, 0.3235643, 0.420816, 0.5519836, 0.7290815, 1.29014", \
            "0.05662889, 0.07965706, 0.1074248, 0.1585361, 0.1982972, 0.2517516, 0.323834, 0.421081, 0.5522526, 0.7292033, 1.290144", \
            "0.05854258, 0.08076346, 0.108041, 0.1587979, 0.1984124, 0.2519289, 0.3241314, 0.421369, 0.5525307, 0.7294777, 1.290158", \
            "0.06167504, 0.08274317, 0.1091981, 0.1593054, 0.1987239, 0.2521321, 0.3242799, 0.4216615, 0.5528357, 0.7297574, 1.290444", \
            "0.0664228, 0.0861786, 0.1113711, 0.160295, 0.1993275, 0.252503, 0.3245313, 0.4218198, 0.5530785, 0.7300821, 1.29072", \
            "0.07289735, 0.09154821, 0.1151941, 0.1622195, 0.2005032, 0.2531924, 0.3249626, 0.4221313, 0.5533161, 0.7303156, 1.291032");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02478567, 0.03008272, 0.03591299, 0.04601542, 0.05361365, 0.06372919, 0.07730682, 0.09572632, 0.1208489, 0.1552483, 0.2669712", \
            "0.02478808, 0.03008454, 0.03591158, 0.04601691, 0.05360945, 0.06372938, 0.07733402, 0.09571342, 0.1208427, 0.1552558, 0.2669904", \
            "0.02479991, 0.03009572, 0.03592276, 0.04602377, 0.05362511, 0.06374168, 0.07733497, 0.09573299, 0.120842, 0.1553048, 0.266984", \
            "0.02484189, 0.03014994, 0.03597688, 0.04606177, 0.0536531, 0.06376587, 0.0773536, 0.09573312, 0.1208542, 0.1553106, 0.2669937", \
            "0.0250382, 0.03034711, 0.03615165, 0.04619464, 0.05376376, 0.06384516, 0.07740964, 0.09577706, 0.1208789, 0.1553169, 0.2669441", \
            "0.02895819, 0.03392344, 0.03931063, 0.04873234, 0.05593143, 0.06562866, 0.07878301, 0.0967761, 0.121607, 0.15578, 0.2671193", \
            "0.03285583, 0.03784972, 0.04317313, 0.05242115, 0.05947651, 0.06897539, 0.08182555, 0.09939776, 0.1236188, 0.1572521, 0.2675824", \
            "0.03766554, 0.04286335, 0.04819332, 0.05719321, 0.0640161, 0.07320745, 0.08575116, 0.1030047, 0.1269177, 0.1599627, 0.269078", \
            "0.04349742, 0.04906833, 0.05459785, 0.06354183, 0.07015205, 0.07900955, 0.0910619, 0.1077035, 0.130904, 0.1633629, 0.2713413", \
            "0.05041905, 0.05649103, 0.06240508, 0.07160205, 0.07813658, 0.08671936, 0.09829959, 0.1142346, 0.1365414, 0.1679511, 0.2741053", \
            "0.05827707, 0.06492393, 0.07134904, 0.08110649, 0.0877995, 0.09630552, 0.1075159, 0.1227742, 0.1440933, 0.174225, 0.2775491");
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
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06398657, 0.0827055, 0.1040888, 0.1422862, 0.1715854, 0.2109094, 0.2637737, 0.3348909, 0.4306093, 0.5598261, 0.9685839", \
            "0.0696916, 0.08831716, 0.1097703, 0.148208, 0.1776855, 0.2172174, 0.2702935, 0.3416456, 0.4376383, 0.5668996, 0.9756332", \
            "0.0785466, 0.09699394, 0.1183316, 0.1567273, 0.1862441, 0.2258627, 0.2790684, 0.3505783, 0.4467566, 0.5762221, 0.9855939", \
            "0.09466638, 0.1130066, 0.1342098, 0.1724368, 0.2018854, 0.2414708, 0.2946948, 0.3662755, 0.4625762, 0.5921917, 1.00187", \
            "0.1219521, 0.1425724, 0.1640483, 0.202194, 0.2315677, 0.2710679, 0.3242142, 0.3957502, 0.492057, 0.6217376, 1.031685", \
            "0.1625159, 0.1880131, 0.214211, 0.2566529, 0.2865587, 0.3261057, 0.3792515, 0.4507554, 0.5470194, 0.6766735, 1.086718", \
            "0.1900421, 0.2194907, 0.2490471, 0.295875, 0.3287066, 0.3700398, 0.4233285, 0.4949034, 0.5912001, 0.7208638, 1.130919", \
            "0.2228592, 0.2574316, 0.2915155, 0.344255, 0.3805403, 0.4257868, 0.4825421, 0.5546097, 0.651043, 0.7807847, 1.190901", \
            "0.2629447, 0.3037469, 0.3436903, 0.404397, 0.4453536, 0.4956928, 0.5579282, 0.6354822, 0.7332717, 0.8632388, 1.273574", \
            "0.31304, 0.3609148, 0.4078816, 0.4787971, 0.5259847, 0.5831576, 0.6527692, 0.7382042, 0.8440666, 0.9768018, 1.387705", \
            "0.3754609, 0.4308328, 0.4855226, 0.5683097, 0.6231745, 0.6890636, 0.7682191, 0.8638916, 0.9806349, 1.124675, 1.540805");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01789968, 0.02220584, 0.02700165, 0.03539811, 0.04175846, 0.05023444, 0.06156406, 0.07672717, 0.09713716, 0.1245138, 0.2116206", \
            "0.0238558, 0.02802276, 0.03277928, 0.04117312, 0.04754336, 0.05603765, 0.06739158, 0.08260558, 0.1030273, 0.1304794, 0.2171939", \
            "0.03170873, 0.03655063, 0.04137588, 0.04963914, 0.05598764, 0.06447691, 0.07583667, 0.0910633, 0.1115068, 0.1389955, 0.2257846", \
            "0.04139278, 0.04807484, 0.05476971, 0.06506584, 0.07196888, 0.0804427, 0.09174705, 0.1069522, 0.1273918, 0.1548844, 0.2417504", \
            "0.05247574, 0.06182278, 0.07120573, 0.08561209, 0.09525049, 0.1068515, 0.1207268, 0.1372067, 0.1575894, 0.1850165, 0.2718402", \
            "0.06293715, 0.07601981, 0.08919774, 0.1094512, 0.1229817, 0.1392331, 0.1586017, 0.1815346, 0.2085613, 0.2403037, 0.3276493", \
            "0.06677295, 0.08230983, 0.09798217, 0.1220866, 0.1381904, 0.1575277, 0.1805456, 0.2077628, 0.2397591, 0.2772617, 0.3725679", \
            "0.0683592, 0.0867922, 0.1054089, 0.1340645, 0.1532155, 0.1762041, 0.2035499, 0.2358437, 0.2737606, 0.3181057, 0.4300508", \
            "0.06624264, 0.08814451, 0.1102906, 0.1444121, 0.1672198, 0.1946023, 0.2271617, 0.2655838, 0.3106414, 0.3632565, 0.4956298", \
            "0.05816939, 0.08421829, 0.1105931, 0.1512695, 0.1784777, 0.2111441, 0.2499874, 0.2958042, 0.3494923, 0.4120853, 0.5691826", \
            "0.04143891, 0.07229426, 0.1035821, 0.1518958, 0.1842369, 0.2230843, 0.2692847, 0.3237762, 0.3876042, 0.4619562, 0.6481514");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.05383848, 0.07801433, 0.1063241, 0.1577085, 0.1974549, 0.2510262, 0.3232533, 0.4206395, 0.5519749, 0.7290902, 1.290151", \
            "0.05385655, 0.07801893, 0.1063255, 0.1577093, 0.1974532, 0.2510284, 0.3232545, 0.4206442, 0.5519735, 0.7290901, 1.290151", \
            "0.05391897, 0.07803733, 0.1063291, 0.1577095, 0.1974528, 0.2510268, 0.3232549, 0.4206381, 0.5519753, 0.7290814, 1.290154", \
            "0.0552013, 0.07837387, 0.1064079, 0.1577145, 0.197456, 0.2510273, 0.3232542, 0.4206429, 0.5519681, 0.7290902, 1.290138", \
            "0.0636108, 0.08444323, 0.1102021, 0.1588645, 0.1976556, 0.2510413, 0.3232542, 0.4206438, 0.5519697, 0.7290886, 1.290141", \
            "0.0820171, 0.1030198, 0.1263166, 0.1702315, 0.2061507, 0.2561118, 0.3253, 0.4207744, 0.5519737, 0.7290843, 1.290148", \
            "0.09618138, 0.1177712, 0.1420164, 0.1841853, 0.2178111, 0.2653361, 0.3318932, 0.4244922, 0.5526103, 0.7290898, 1.290154", \
            "0.1145941, 0.13734, 0.1624026, 0.2058473, 0.2383758, 0.2825138, 0.3455214, 0.4343259, 0.5584056, 0.7305167, 1.290146", \
            "0.1379997, 0.162733, 0.1893764, 0.2344845, 0.2679273, 0.3120424, 0.3707088, 0.4543809, 0.5729922, 0.7393305, 1.290136", \
            "0.1667526, 0.1945086, 0.2238273, 0.2721112, 0.3070821, 0.3525067, 0.4120783, 0.4908616, 0.6021919, 0.7607483, 1.294722", \
            "0.2002562, 0.2319748, 0.2651538, 0.3185426, 0.3562479, 0.4042735, 0.4660957, 0.5466868, 0.6528571, 0.8015263, 1.313655");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01386685, 0.01886879, 0.02462382, 0.03500465, 0.04301506, 0.05386199, 0.06848025, 0.0882211, 0.1149138, 0.1509076, 0.2650802", \
            "0.0142421, 0.01884478, 0.02441689, 0.03488214, 0.04295123, 0.05382161, 0.06845047, 0.08821304, 0.1149056, 0.1509272, 0.2651023", \
            "0.01829435, 0.02191302, 0.02659305, 0.03578707, 0.04328239, 0.05378635, 0.06840254, 0.08820393, 0.1149021, 0.1508637, 0.265066", \
            "0.02574394, 0.03042861, 0.03514807, 0.04268874, 0.048902, 0.05789672, 0.07075857, 0.08903978, 0.114912, 0.150901, 0.2650909", \
            "0.0373015, 0.04368607, 0.05003447, 0.05978392, 0.06637027, 0.07436073, 0.08463421, 0.09981003, 0.1220715, 0.1542838, 0.2651023", \
            "0.05480978, 0.06374471, 0.07249593, 0.08573765, 0.09454909, 0.1051458, 0.1178834, 0.1331274, 0.1514578, 0.177607, 0.2737847", \
            "0.06695489, 0.0776424, 0.08804088, 0.1036525, 0.1139722, 0.1263331, 0.1410814, 0.1586599, 0.1795558, 0.2045612, 0.2907135", \
            "0.08185524, 0.09466691, 0.1070602, 0.1255428, 0.1376768, 0.1521487, 0.1693385, 0.189697, 0.2138259, 0.2424156, 0.3220605", \
            "0.1004648, 0.1158973, 0.1307459, 0.152749, 0.1671164, 0.18417, 0.2043254, 0.2281014, 0.256104, 0.2891506, 0.3745298", \
            "0.1237781, 0.142456, 0.1603368, 0.1866781, 0.2037851, 0.2240107, 0.2478096, 0.275743, 0.3084956, 0.3469377, 0.4453698", \
            "0.1522376, 0.1748328, 0.1963671, 0.2279217, 0.2483153, 0.2723322, 0.3004805, 0.3333717, 0.3717796, 0.4166297, 0.5305809");
        }
      }
    }
  }
}

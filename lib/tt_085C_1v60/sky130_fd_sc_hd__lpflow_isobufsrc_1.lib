/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.01102844;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.004229361;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.01086961;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.008865202;
    }
    cell_leakage_power : 0.008748154;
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
      capacitance : 0.001315475;
      rise_capacitance : 0.00131499;
      fall_capacitance : 0.001315961;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002092189;
      rise_capacitance : 0.002197532;
      fall_capacitance : 0.001986847;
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
            "0.09572483, 0.1162156, 0.1395778, 0.1810881, 0.2127829, 0.2552177, 0.3121528, 0.3886798, 0.4916877, 0.6304486, 1.069631", \
            "0.1045158, 0.1248975, 0.1482309, 0.1898002, 0.2215632, 0.2640764, 0.3210934, 0.3976836, 0.5007277, 0.6394895, 1.078596", \
            "0.1136247, 0.1339232, 0.1572112, 0.1987788, 0.2305739, 0.2731452, 0.3302284, 0.4069013, 0.5100073, 0.6488379, 1.088072", \
            "0.1275561, 0.1477291, 0.1709355, 0.2124571, 0.2442675, 0.2868941, 0.3440578, 0.4208213, 0.5240315, 0.6629718, 1.102285", \
            "0.1494703, 0.1694974, 0.1925936, 0.2340196, 0.265822, 0.3084558, 0.3656724, 0.4425307, 0.5458619, 0.6848985, 1.12438", \
            "0.1798772, 0.1997731, 0.222706, 0.2639748, 0.2957057, 0.3383157, 0.3955459, 0.4724579, 0.5758706, 0.7150219, 1.154911", \
            "0.1988617, 0.2187432, 0.2415849, 0.2827208, 0.3143974, 0.3569684, 0.4141672, 0.4910849, 0.5945168, 0.733716, 1.173628", \
            "0.2201489, 0.2400841, 0.2628328, 0.3038145, 0.3354151, 0.37791, 0.4350615, 0.511946, 0.6153793, 0.7545877, 1.194514", \
            "0.2437379, 0.2639426, 0.286646, 0.3274194, 0.3589029, 0.4012992, 0.4583718, 0.535194, 0.6386015, 0.7778226, 1.217931", \
            "0.2688975, 0.2897774, 0.3126046, 0.353208, 0.3845414, 0.4267791, 0.4837155, 0.5604372, 0.6637737, 0.8029594, 1.243091", \
            "0.2938254, 0.3160343, 0.3393094, 0.3798598, 0.4110322, 0.4530942, 0.5098596, 0.5864128, 0.6896239, 0.8287302, 1.268784");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.1316026, 0.1412431, 0.1507847, 0.1656456, 0.1759476, 0.1889105, 0.2053874, 0.2265925, 0.2542528, 0.2907835, 0.4049232", \
            "0.1414813, 0.151132, 0.160689, 0.1755702, 0.1858833, 0.1988557, 0.2153406, 0.2365555, 0.2642221, 0.3007578, 0.4149467", \
            "0.1548742, 0.1645366, 0.1741135, 0.1890322, 0.1993671, 0.2123617, 0.2288635, 0.2500935, 0.277766, 0.314312, 0.428505", \
            "0.1749061, 0.1846817, 0.1943677, 0.209435, 0.2198556, 0.2329382, 0.2495263, 0.2708274, 0.2985512, 0.3351148, 0.4492346", \
            "0.2114346, 0.2214082, 0.2312818, 0.2466207, 0.2571941, 0.2704265, 0.2871547, 0.3085785, 0.3364078, 0.3730506, 0.4872991", \
            "0.2704079, 0.280973, 0.2913491, 0.307343, 0.318299, 0.3319336, 0.3490398, 0.3707953, 0.3988971, 0.4357611, 0.5502028", \
            "0.3109742, 0.3220834, 0.3329038, 0.34944, 0.3606872, 0.3746214, 0.3920426, 0.414105, 0.4424764, 0.4795129, 0.5941615", \
            "0.359459, 0.3712976, 0.3827164, 0.3999982, 0.4116688, 0.4260423, 0.4438992, 0.4663605, 0.495036, 0.5323048, 0.6472312", \
            "0.4176431, 0.430453, 0.4427214, 0.461065, 0.4733111, 0.4882706, 0.5067026, 0.5296889, 0.558827, 0.5964528, 0.7116573", \
            "0.4865687, 0.5006904, 0.5141384, 0.534004, 0.5470709, 0.5628517, 0.5820723, 0.6057992, 0.6355882, 0.673713, 0.7893793", \
            "0.5660729, 0.5816014, 0.5963707, 0.6180697, 0.6321998, 0.6490696, 0.669362, 0.6941021, 0.7247926, 0.7636406, 0.8800132");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06058361, 0.08681509, 0.1175609, 0.1733734, 0.2165415, 0.2747241, 0.3531592, 0.4589187, 0.6015334, 0.7938692, 1.403127", \
            "0.06062106, 0.0868262, 0.1175632, 0.173373, 0.2165398, 0.2747234, 0.353158, 0.4589177, 0.6015353, 0.7938687, 1.403121", \
            "0.0607657, 0.08692517, 0.1176215, 0.1734001, 0.216559, 0.2747321, 0.3531602, 0.4589199, 0.6015341, 0.7938604, 1.403127", \
            "0.06096727, 0.08705178, 0.1177233, 0.1734923, 0.2166314, 0.2747818, 0.353194, 0.4589385, 0.601545, 0.7938584, 1.403128", \
            "0.06148527, 0.08740923, 0.1179778, 0.1736766, 0.216788, 0.2749161, 0.3532985, 0.459014, 0.6015888, 0.7938948, 1.403121", \
            "0.06285471, 0.08820158, 0.1185032, 0.1740392, 0.2171111, 0.275221, 0.353576, 0.4592347, 0.6017682, 0.7940095, 1.403166", \
            "0.0641854, 0.08902418, 0.1190091, 0.1743205, 0.2173356, 0.2754297, 0.3537688, 0.4594244, 0.6019286, 0.7941522, 1.403239", \
            "0.06625748, 0.09031395, 0.1198024, 0.1747254, 0.2176402, 0.2756827, 0.3540036, 0.4596492, 0.6021451, 0.7943368, 1.403343", \
            "0.06981573, 0.09264428, 0.1212218, 0.1754031, 0.2180884, 0.276003, 0.3542751, 0.4599174, 0.6024054, 0.7945854, 1.403521", \
            "0.07510636, 0.09658756, 0.1238388, 0.1766841, 0.2189034, 0.2765236, 0.3546467, 0.460225, 0.6026944, 0.7948795, 1.403769", \
            "0.08223295, 0.1025625, 0.1281922, 0.1790308, 0.2204173, 0.277429, 0.3552212, 0.4606593, 0.6030601, 0.7951998, 1.404069");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.03038128, 0.03731707, 0.04495686, 0.0582319, 0.06826232, 0.08167772, 0.09975757, 0.1243196, 0.1579558, 0.2039664, 0.3528146", \
            "0.03040436, 0.03734059, 0.04497508, 0.05824482, 0.06826459, 0.08168016, 0.09976095, 0.1243497, 0.157923, 0.2040022, 0.3528019", \
            "0.03066825, 0.03757002, 0.04516834, 0.05838475, 0.06838211, 0.08176082, 0.09982278, 0.1243942, 0.15799, 0.2040198, 0.3528215", \
            "0.03148076, 0.03836521, 0.04593755, 0.05909069, 0.06904269, 0.08237639, 0.1003657, 0.1248187, 0.1583241, 0.2042577, 0.3528919", \
            "0.03286684, 0.03974893, 0.04728003, 0.06032599, 0.07019612, 0.08340644, 0.101274, 0.1255974, 0.1589428, 0.2047338, 0.3531595", \
            "0.03658145, 0.04338485, 0.05080193, 0.06365214, 0.07334438, 0.08633509, 0.1039221, 0.1279309, 0.1608529, 0.2062496, 0.3538773", \
            "0.03978438, 0.04655505, 0.05385314, 0.06648058, 0.07604486, 0.08888576, 0.1062594, 0.1300204, 0.1626415, 0.2076843, 0.3547302", \
            "0.0440257, 0.05080074, 0.05802063, 0.07044745, 0.07984551, 0.09246441, 0.1095578, 0.1329102, 0.1651391, 0.209742, 0.355894", \
            "0.04969293, 0.05659505, 0.06378199, 0.07596804, 0.0851563, 0.0974524, 0.1141662, 0.1370588, 0.1687143, 0.2126149, 0.357591", \
            "0.05710373, 0.06436934, 0.07169973, 0.08372006, 0.09263193, 0.1045337, 0.1206899, 0.1429269, 0.1737823, 0.2167629, 0.3599225", \
            "0.06539225, 0.07319995, 0.08092843, 0.09316599, 0.1019882, 0.1136172, 0.1292991, 0.1507937, 0.1806858, 0.2225372, 0.3633278");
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
            "0.07368599, 0.09370826, 0.1165595, 0.1574374, 0.1888347, 0.2310151, 0.2877537, 0.3641402, 0.4670433, 0.6057303, 1.044794", \
            "0.08119409, 0.1013857, 0.1244453, 0.1656365, 0.1972094, 0.2395626, 0.2964618, 0.372992, 0.4760191, 0.6148052, 1.054021", \
            "0.09013798, 0.1108252, 0.1341715, 0.1756175, 0.2072981, 0.2497856, 0.3068279, 0.3835069, 0.4866669, 0.6255762, 1.064988", \
            "0.1041722, 0.1253445, 0.1493172, 0.1915038, 0.2235369, 0.2663414, 0.3235264, 0.4003476, 0.5036718, 0.6427498, 1.082436", \
            "0.1277929, 0.1511522, 0.1766952, 0.220369, 0.2531601, 0.2965413, 0.3543855, 0.4317924, 0.5354028, 0.6746338, 1.114678", \
            "0.1626827, 0.1907506, 0.2201132, 0.2686371, 0.3039306, 0.3496291, 0.4094514, 0.4882174, 0.5929766, 0.7332477, 1.17397", \
            "0.1851325, 0.2173325, 0.2500123, 0.3027685, 0.3404089, 0.3885334, 0.4507565, 0.5316377, 0.6379889, 0.7791511, 1.221418", \
            "0.210714, 0.2481184, 0.2856104, 0.34425, 0.3851785, 0.4368932, 0.502558, 0.587104, 0.6965072, 0.8401265, 1.285117", \
            "0.2402491, 0.2841488, 0.3276648, 0.3947717, 0.4403467, 0.4970389, 0.5679239, 0.6575185, 0.7722529, 0.9203308, 1.370982", \
            "0.2744871, 0.3264959, 0.3774044, 0.4551127, 0.5074176, 0.5710758, 0.6492531, 0.7463588, 0.8685101, 1.024123, 1.486723", \
            "0.3145456, 0.3751942, 0.4349394, 0.5251248, 0.585401, 0.6584123, 0.7466214, 0.8538692, 0.9863882, 1.152428, 1.634241");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02570222, 0.03117308, 0.0372844, 0.04808251, 0.0562971, 0.06726687, 0.08194765, 0.1016377, 0.12809, 0.1636723, 0.2761266", \
            "0.03399224, 0.04010081, 0.04668772, 0.05781786, 0.06615167, 0.07721419, 0.09189956, 0.1115795, 0.1380247, 0.1736043, 0.2860513", \
            "0.04190596, 0.04866695, 0.0560386, 0.06838332, 0.07740182, 0.08912677, 0.1043495, 0.1243866, 0.1510211, 0.1865806, 0.2990051", \
            "0.05406623, 0.06208633, 0.07051888, 0.08425466, 0.09414578, 0.106734, 0.1229553, 0.1441215, 0.1716871, 0.2080757, 0.3210592", \
            "0.07157347, 0.08204518, 0.0927048, 0.1096925, 0.1214908, 0.1362747, 0.1547601, 0.1782027, 0.2078478, 0.2462027, 0.3619167", \
            "0.09417572, 0.1081727, 0.122587, 0.1451957, 0.1605116, 0.1792046, 0.2021518, 0.2303192, 0.2650712, 0.308549, 0.433174", \
            "0.1076237, 0.1241928, 0.1409624, 0.1672661, 0.1851879, 0.2069663, 0.2331889, 0.2650772, 0.3038797, 0.3515606, 0.4849442", \
            "0.1218931, 0.1415115, 0.1614146, 0.1921495, 0.212957, 0.238362, 0.269023, 0.3056762, 0.3497072, 0.4029931, 0.548644", \
            "0.1369078, 0.1601144, 0.1837383, 0.2202971, 0.2447983, 0.2743206, 0.3100635, 0.3529641, 0.4039681, 0.464644, 0.6267674", \
            "0.1521629, 0.1796008, 0.2075932, 0.2510712, 0.2802695, 0.3153916, 0.3572119, 0.4071925, 0.4669043, 0.5375956, 0.7212575", \
            "0.1660237, 0.1986682, 0.2317745, 0.2831432, 0.3177562, 0.3594619, 0.4091773, 0.4678964, 0.5372138, 0.6196615, 0.8312937");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06056232, 0.08681645, 0.117563, 0.1733741, 0.2165411, 0.2747228, 0.3531588, 0.4589205, 0.6015338, 0.7938685, 1.403133", \
            "0.06116641, 0.08712887, 0.1176957, 0.1733875, 0.2165439, 0.2747245, 0.3531592, 0.4589205, 0.6015345, 0.7938696, 1.403134", \
            "0.06362518, 0.0891127, 0.1191032, 0.1740884, 0.2169437, 0.274902, 0.3531794, 0.4589154, 0.6015343, 0.793868, 1.403132", \
            "0.06673505, 0.09222866, 0.1220358, 0.1766522, 0.2190559, 0.2764556, 0.3542074, 0.4594434, 0.6016941, 0.7938709, 1.403134", \
            "0.07532816, 0.1000889, 0.1293306, 0.1825488, 0.2242435, 0.2808374, 0.3576368, 0.4618974, 0.6033615, 0.7948346, 1.403126", \
            "0.09345653, 0.1183131, 0.1469678, 0.1988941, 0.2393485, 0.2941407, 0.3688307, 0.4710418, 0.6099145, 0.799204, 1.404703", \
            "0.1083918, 0.13365, 0.1625144, 0.214006, 0.2537851, 0.307945, 0.3813199, 0.481541, 0.6187994, 0.8057086, 1.40717", \
            "0.1284129, 0.1544176, 0.1836758, 0.235444, 0.2749436, 0.3283486, 0.4007055, 0.4992073, 0.6337532, 0.8181937, 1.413296", \
            "0.1542305, 0.1821873, 0.2125602, 0.2651433, 0.3050411, 0.3580357, 0.4296839, 0.5265431, 0.6589203, 0.8396322, 1.426498", \
            "0.1869452, 0.2174193, 0.250419, 0.3054239, 0.3460997, 0.3997799, 0.4712649, 0.5673894, 0.6974091, 0.8753184, 1.451736", \
            "0.2259245, 0.2599521, 0.2963454, 0.356405, 0.3992695, 0.4546001, 0.5271678, 0.6237665, 0.7529241, 0.9277578, 1.493718");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01912063, 0.02542167, 0.03286552, 0.04642649, 0.0569328, 0.07113757, 0.09032471, 0.1162228, 0.1511875, 0.1983545, 0.3478428", \
            "0.0222794, 0.02845608, 0.03552865, 0.04841543, 0.0584227, 0.07215462, 0.09091259, 0.1165302, 0.1512834, 0.1983654, 0.3478438", \
            "0.02516101, 0.03188601, 0.03940776, 0.05268771, 0.06275851, 0.07626166, 0.09449167, 0.1192496, 0.1531096, 0.1993674, 0.347929", \
            "0.03106962, 0.03790707, 0.0455, 0.05878944, 0.0688716, 0.08245223, 0.1005713, 0.1251276, 0.158467, 0.2037935, 0.3499009", \
            "0.04219498, 0.05013264, 0.05858804, 0.07267478, 0.08299133, 0.09662193, 0.1145348, 0.1385661, 0.1707984, 0.2147291, 0.3571243", \
            "0.06002628, 0.07024993, 0.08062219, 0.09702694, 0.1086597, 0.1235292, 0.1424217, 0.1670251, 0.1992611, 0.2423668, 0.3790278", \
            "0.07278621, 0.08444465, 0.0963397, 0.1149005, 0.1275668, 0.1435454, 0.1637432, 0.1894726, 0.2225604, 0.265922, 0.4013745", \
            "0.08868449, 0.1022951, 0.1157771, 0.1370054, 0.1514358, 0.1690034, 0.1908101, 0.2182136, 0.2531476, 0.2976896, 0.4337256", \
            "0.1086577, 0.1248482, 0.1406673, 0.1646956, 0.1811786, 0.2013053, 0.2256648, 0.2553827, 0.2925962, 0.3399019, 0.4787899", \
            "0.1339145, 0.1532192, 0.1720337, 0.2002027, 0.2187741, 0.2416209, 0.2695142, 0.3031289, 0.3436826, 0.3942254, 0.5394192", \
            "0.1651889, 0.1881096, 0.2104329, 0.243768, 0.265616, 0.2915862, 0.3229052, 0.3612197, 0.4072966, 0.462521, 0.6173913");
        }
      }
    }
  }
}

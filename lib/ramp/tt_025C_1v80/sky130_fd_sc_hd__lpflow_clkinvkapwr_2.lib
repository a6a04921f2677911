/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_025C_1v80__ramp") {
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
  lu_table_template ("driver_waveform_11_3") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("driver_waveform_11_3") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 0.008333333, 0.01666667", \
      "0, 0.02133333, 0.04266667", \
      "0, 0.03991667, 0.07983333", \
      "0, 0.07458333, 0.1491667", \
      "0, 0.14, 0.28", \
      "0, 0.2608333, 0.5216667", \
      "0, 0.3575, 0.715", \
      "0, 0.4883333, 0.9766667", \
      "0, 0.6683333, 1.336667", \
      "0, 0.9166667, 1.833333", \
      "0, 1.25, 2.5");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A";
      value : 7.527572e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.008177398;
    }
    cell_leakage_power : 0.004126337;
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
      capacitance : 0.004618854;
      rise_capacitance : 0.00521208;
      fall_capacitance : 0.004025628;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.3762;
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
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "0.01617513, 0.02165477, 0.0298514, 0.04799374, 0.06433011, 0.08895441, 0.1261396, 0.182343, 0.2673358, 0.3958942, 0.8846014", \
            "0.02299525, 0.02829822, 0.03651177, 0.05479308, 0.07121288, 0.09591025, 0.1331548, 0.1894007, 0.274421, 0.4029662, 0.8916976", \
            "0.03115702, 0.03811442, 0.04643711, 0.06469526, 0.08115473, 0.1059077, 0.1432084, 0.199506, 0.2845661, 0.4131587, 0.9018424", \
            "0.04225481, 0.0521689, 0.06389766, 0.08351524, 0.09993615, 0.1246995, 0.16204, 0.2183898, 0.3035017, 0.4321458, 0.9208385", \
            "0.05750505, 0.07192628, 0.08884734, 0.1164412, 0.1356224, 0.1605077, 0.1978008, 0.2541561, 0.3393025, 0.4679906, 0.9567906", \
            "0.07777849, 0.09854301, 0.123047, 0.1627662, 0.1899918, 0.2233864, 0.264353, 0.3205762, 0.4056545, 0.5343268, 1.023188", \
            "0.09066208, 0.1154123, 0.1448678, 0.1927628, 0.2255125, 0.2654828, 0.3141617, 0.3739341, 0.458905, 0.5875103, 1.076336", \
            "0.1056706, 0.1348878, 0.1700279, 0.2275828, 0.2669785, 0.3149334, 0.3730192, 0.4434639, 0.5311552, 0.6596258, 1.148314", \
            "0.1236112, 0.1578807, 0.1995534, 0.2685307, 0.315964, 0.3736921, 0.4434017, 0.5274295, 0.629128, 0.7590523, 1.247448", \
            "0.1453008, 0.1852801, 0.2343942, 0.3166829, 0.3737169, 0.4433045, 0.527289, 0.6281578, 0.7494075, 0.8960839, 1.384411", \
            "0.1710832, 0.2173433, 0.2746776, 0.3718742, 0.439897, 0.5233097, 0.6241968, 0.7452384, 0.8901274, 1.064101, 1.568538");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "0.01901066, 0.0254222, 0.03497308, 0.05592411, 0.07470913, 0.1029828, 0.1456491, 0.2101117, 0.3075785, 0.4549815, 1.015312", \
            "0.02392286, 0.03029597, 0.04000866, 0.06128792, 0.08024084, 0.1086565, 0.1514305, 0.2159718, 0.3134939, 0.4609352, 1.021163", \
            "0.03042814, 0.03813522, 0.04787882, 0.06924323, 0.08830935, 0.1168506, 0.159739, 0.2243761, 0.3219668, 0.4694609, 1.029808", \
            "0.03835476, 0.04898338, 0.06208755, 0.08469099, 0.1037566, 0.1323703, 0.1753671, 0.240117, 0.3378086, 0.485381, 1.045801", \
            "0.04764791, 0.06247083, 0.08067772, 0.1115962, 0.1335614, 0.1622879, 0.2052515, 0.2700487, 0.3678234, 0.5154839, 1.076074", \
            "0.05706041, 0.07768095, 0.1030073, 0.1459071, 0.1762965, 0.2142796, 0.2614658, 0.3260049, 0.4236759, 0.5713278, 1.132013", \
            "0.0612918, 0.08558493, 0.1154902, 0.1661873, 0.2020715, 0.2468682, 0.3024277, 0.3712748, 0.4686999, 0.616221, 1.176836", \
            "0.0645886, 0.09305696, 0.1282175, 0.1879823, 0.2303055, 0.2831021, 0.348495, 0.4291754, 0.5300535, 0.6772619, 1.237611", \
            "0.0664035, 0.09966883, 0.1409075, 0.2112987, 0.2612509, 0.3235758, 0.4007102, 0.4957288, 0.6125684, 0.7617251, 1.321436", \
            "0.06582861, 0.104594, 0.152832, 0.2355857, 0.2945211, 0.3681559, 0.4593022, 0.5714796, 0.7091708, 0.8781357, 1.437464", \
            "0.06170124, 0.1065953, 0.1626622, 0.2593271, 0.3284749, 0.415086, 0.5224396, 0.6545696, 0.8165772, 1.014987, 1.593873");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "0.0106565, 0.01765994, 0.02881399, 0.05432061, 0.07754638, 0.1126774, 0.1658158, 0.246206, 0.3678196, 0.5517909, 1.251119", \
            "0.01172036, 0.01776766, 0.02881221, 0.05432134, 0.07754509, 0.1126775, 0.1658159, 0.2462072, 0.3678244, 0.5517986, 1.251135", \
            "0.0169854, 0.02129445, 0.03027582, 0.05432112, 0.07754629, 0.1126772, 0.1658185, 0.2462066, 0.3678239, 0.5517868, 1.251136", \
            "0.02414088, 0.03042826, 0.03805437, 0.05783769, 0.07869986, 0.1126757, 0.1658156, 0.246211, 0.3678251, 0.5517986, 1.251134", \
            "0.03602447, 0.04440589, 0.05469388, 0.07278422, 0.08954055, 0.1186384, 0.1672614, 0.2462078, 0.367824, 0.551798, 1.251123", \
            "0.05376108, 0.06589701, 0.08008213, 0.1038245, 0.1211805, 0.144536, 0.1847346, 0.2539392, 0.3686121, 0.5517982, 1.251114", \
            "0.06565696, 0.08048483, 0.09765375, 0.1255832, 0.1454079, 0.1709671, 0.2066206, 0.2690955, 0.3759552, 0.5520755, 1.251131", \
            "0.07992951, 0.09792196, 0.11884, 0.1522615, 0.1753701, 0.2044915, 0.2419445, 0.2970548, 0.3943884, 0.5595315, 1.251133", \
            "0.09751243, 0.1191265, 0.1446262, 0.1851912, 0.2126882, 0.246618, 0.2892057, 0.3439713, 0.430235, 0.5817313, 1.25113", \
            "0.1195086, 0.1451405, 0.1760088, 0.2255705, 0.258848, 0.299209, 0.3487458, 0.4108979, 0.492117, 0.6273234, 1.255755", \
            "0.1466783, 0.1765636, 0.2133452, 0.2735004, 0.3139861, 0.362593, 0.4211689, 0.4929749, 0.5833304, 0.7059661, 1.284076");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "0.01066493, 0.01803605, 0.0297905, 0.05669854, 0.0812108, 0.1182919, 0.1743859, 0.2592499, 0.3876276, 0.5818382, 1.320094", \
            "0.01118337, 0.01803778, 0.02979116, 0.05670034, 0.08121129, 0.1182919, 0.1743878, 0.259247, 0.3876299, 0.5818373, 1.32007", \
            "0.01553442, 0.0209147, 0.03080598, 0.05669865, 0.08120958, 0.1182918, 0.1743879, 0.2592494, 0.3876238, 0.5818332, 1.320073", \
            "0.02256234, 0.02967724, 0.03845693, 0.05984346, 0.08212622, 0.1182918, 0.1743857, 0.2592494, 0.3876299, 0.5818289, 1.320095", \
            "0.03345062, 0.0431852, 0.05501702, 0.07548285, 0.09338445, 0.1242726, 0.175742, 0.2592493, 0.387625, 0.5818346, 1.320077", \
            "0.04954723, 0.06319619, 0.07945192, 0.1068166, 0.1265364, 0.1522205, 0.1946313, 0.2675498, 0.3884505, 0.5818394, 1.320073", \
            "0.06051239, 0.07673497, 0.09600783, 0.1280953, 0.1509199, 0.1799456, 0.2185256, 0.2842274, 0.3966005, 0.5821492, 1.320082", \
            "0.07388344, 0.0930521, 0.1158966, 0.1537113, 0.1803327, 0.2138484, 0.2562805, 0.3149513, 0.4170969, 0.5905932, 1.320081", \
            "0.09060193, 0.1131414, 0.1401982, 0.1849881, 0.2163055, 0.2553973, 0.3043639, 0.3662417, 0.4567428, 0.6155489, 1.320093", \
            "0.1117476, 0.1381086, 0.170052, 0.2232098, 0.2602926, 0.306294, 0.363393, 0.4347323, 0.5249943, 0.6662878, 1.325674", \
            "0.1380466, 0.1685879, 0.2059792, 0.2687364, 0.3126148, 0.3668825, 0.4337939, 0.5165995, 0.6200168, 0.753334, 1.358314");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "0.01618399, 0.02002954, 0.02577305, 0.03849615, 0.04996308, 0.06725016, 0.09336223, 0.1328381, 0.1925258, 0.2827441, 0.6259566", \
            "0.01576768, 0.01954428, 0.02534281, 0.03820214, 0.04973855, 0.0670868, 0.09324617, 0.1327524, 0.1924677, 0.2827672, 0.6259206", \
            "0.01559454, 0.01926795, 0.02501824, 0.037911, 0.04949362, 0.06689478, 0.09310175, 0.1326473, 0.1923928, 0.2827135, 0.6259181", \
            "0.0155411, 0.01910932, 0.02476532, 0.03759888, 0.0491921, 0.06662926, 0.09288615, 0.1324823, 0.1922717, 0.2826264, 0.6258735", \
            "0.0156554, 0.01912322, 0.02467162, 0.03737408, 0.04891935, 0.06633954, 0.09261298, 0.1322492, 0.1920872, 0.2824882, 0.625804", \
            "0.01606093, 0.01941927, 0.02484697, 0.03737894, 0.04883034, 0.06616704, 0.09238548, 0.1320056, 0.1918616, 0.2822997, 0.6256947", \
            "0.01646106, 0.01975013, 0.02510398, 0.03752943, 0.04891804, 0.06619, 0.09234913, 0.1319259, 0.1917614, 0.2821999, 0.6256262", \
            "0.01706231, 0.02026596, 0.02553171, 0.03783144, 0.04914461, 0.06633638, 0.0924158, 0.1319224, 0.1917083, 0.2821227, 0.6255562", \
            "0.01796266, 0.02105657, 0.02621107, 0.03835559, 0.0495752, 0.06666566, 0.0926406, 0.1320468, 0.1917475, 0.2821028, 0.6254983", \
            "0.01929537, 0.02224823, 0.02725815, 0.03920517, 0.05030671, 0.06726783, 0.09310638, 0.1323758, 0.191949, 0.2821991, 0.6254823", \
            "0.02119, 0.02397021, 0.02879614, 0.04049259, 0.05144656, 0.06824589, 0.09391106, 0.1330018, 0.1924002, 0.282492, 0.6255593");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "-0.004101059, -0.007052512, -0.01215584, -0.02437083, -0.03566471, -0.05282426, -0.07884415, -0.1182525, -0.1778983, -0.2682123, -0.6112378", \
            "-0.004932466, -0.007864755, -0.01283288, -0.02481498, -0.03599554, -0.0530647, -0.07901657, -0.1183737, -0.1779825, -0.2682089, -0.6113193", \
            "-0.005381598, -0.008415708, -0.01340476, -0.02528431, -0.0363766, -0.05335714, -0.07923007, -0.1185249, -0.1780884, -0.2682916, -0.6113293", \
            "-0.005646706, -0.008821691, -0.0139294, -0.02584352, -0.03688697, -0.05378499, -0.07956582, -0.1187748, -0.1782678, -0.2684137, -0.6113931", \
            "-0.00568845, -0.00899711, -0.01425922, -0.02634732, -0.03743124, -0.05431445, -0.08003144, -0.1191522, -0.1785556, -0.2686208, -0.6114986", \
            "-0.005417279, -0.008857679, -0.01427374, -0.02659293, -0.0377995, -0.05477414, -0.08052445, -0.1196172, -0.1789511, -0.2689312, -0.6116659", \
            "-0.005083043, -0.00860316, -0.01410681, -0.02655692, -0.03784366, -0.0548992, -0.08071448, -0.1198396, -0.1791702, -0.2691215, -0.6117804", \
            "-0.004543718, -0.008160954, -0.01376747, -0.0263657, -0.03774274, -0.05489565, -0.08080423, -0.1199998, -0.1793638, -0.2693121, -0.6119109", \
            "-0.003698651, -0.007439235, -0.01317524, -0.02595431, -0.03743915, -0.05470905, -0.08073815, -0.1200437, -0.1794868, -0.2694719, -0.6120493", \
            "-0.002410993, -0.006306746, -0.01220956, -0.02521998, -0.03684033, -0.05425577, -0.08043689, -0.1198927, -0.1794668, -0.2695433, -0.6121721", \
            "-0.0005488794, -0.004628735, -0.01073879, -0.02404311, -0.03583535, -0.05343403, -0.07980566, -0.1194539, -0.1792112, -0.2694415, -0.612231");
        }
      }
    }
  }
}

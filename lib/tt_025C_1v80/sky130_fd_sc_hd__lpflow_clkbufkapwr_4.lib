/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_025C_1v80") {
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
      "0, 0.0002299591, 0.0004679974, 0.00111132, 0.002043901, 0.002880053, 0.003661018, 0.005134198, 0.006555471, 0.007989555, 0.009557564, 0.01141247, 0.01366102, 0.01547495, 0.01862348, 0.02224921, 0.02624862, 0.02929078, 0.03967892", \
      "0, 0.0005886952, 0.001198073, 0.00284498, 0.005232387, 0.007372935, 0.009372207, 0.01314355, 0.01678201, 0.02045326, 0.02446736, 0.02921592, 0.03497221, 0.03961586, 0.04767611, 0.05695798, 0.06719648, 0.0749844, 0.101578", \
      "0, 0.001513437, 0.003002433, 0.006777596, 0.01189844, 0.01631334, 0.02035872, 0.02789642, 0.03514626, 0.04242605, 0.05006152, 0.05829913, 0.06825872, 0.07528707, 0.08557797, 0.1063778, 0.1298573, 0.1443754, 0.190671", \
      "0, 0.004286832, 0.008080305, 0.01674589, 0.02747203, 0.0362897, 0.04419207, 0.05867502, 0.07245797, 0.08621042, 0.1003658, 0.1154075, 0.1336921, 0.1459003, 0.1626688, 0.1916945, 0.2360622, 0.2667574, 0.3528212", \
      "0, 0.01160723, 0.02055894, 0.039166, 0.06067114, 0.0777982, 0.09292755, 0.1203709, 0.1462876, 0.1720289, 0.1984544, 0.2267497, 0.2609276, 0.2832143, 0.3131626, 0.3628696, 0.4321347, 0.488278, 0.6524401", \
      "0, 0.02905909, 0.04846253, 0.08602556, 0.1275857, 0.1600644, 0.1885315, 0.239861, 0.2881258, 0.3359542, 0.3851135, 0.4379732, 0.5015315, 0.5425229, 0.5970803, 0.6860777, 0.8036921, 0.8978646, 1.196764", \
      "0, 0.04510432, 0.07312151, 0.1260195, 0.1836704, 0.2284381, 0.2675737, 0.3380041, 0.4041349, 0.4696263, 0.5369702, 0.6095079, 0.6965737, 0.7525351, 0.8267984, 0.9473748, 1.104498, 1.228136, 1.629567", \
      "0, 0.06839724, 0.1082442, 0.1819173, 0.2613425, 0.322746, 0.3763191, 0.4725958, 0.5629065, 0.6523077, 0.7442609, 0.8434374, 0.9623191, 1.03855, 1.139523, 1.302923, 1.51386, 1.677419, 2.214743", \
      "0, 0.1024254, 0.1586064, 0.2609533, 0.3703388, 0.4546492, 0.5280826, 0.6599149, 0.7834939, 0.9057918, 1.031604, 1.167439, 1.330083, 1.434204, 1.57193, 1.794268, 2.079446, 2.297974, 3.019664", \
      "0, 0.1512927, 0.2301426, 0.3721074, 0.5228238, 0.6387075, 0.7395379, 0.9204316, 1.089896, 1.257572, 1.430093, 1.616489, 1.839538, 1.982132, 2.170564, 2.474209, 2.861937, 3.156399, 4.130436", \
      "0, 0.2190884, 0.3283642, 0.523529, 0.7298251, 0.888074, 1.025698, 1.272434, 1.503495, 1.73208, 1.967317, 2.221604, 2.525698, 2.719948, 2.976433, 3.389298, 3.914785, 4.311271, 5.622488");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_fall";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0001952819, 0.0004023154, 0.0009792898, 0.001856205, 0.002666376, 0.003433994, 0.004904873, 0.006377036, 0.007917285, 0.009536689, 0.01129872, 0.01343399, 0.01494403, 0.01731104, 0.02244567, 0.02719398, 0.03028994, 0.04014816", \
      "0, 0.0004999218, 0.001029928, 0.002506982, 0.004751884, 0.006825922, 0.008791025, 0.01255648, 0.01632521, 0.02026825, 0.02441392, 0.02892472, 0.03439102, 0.03825671, 0.04431626, 0.05746093, 0.06961659, 0.07754224, 0.1027793", \
      "0, 0.001248952, 0.002521079, 0.005923674, 0.01084725, 0.01524614, 0.01933329, 0.02700579, 0.03446886, 0.042048, 0.0498311, 0.05797085, 0.06723329, 0.07320618, 0.08148714, 0.09667929, 0.1299347, 0.1479781, 0.194737", \
      "0, 0.003329614, 0.006506627, 0.0143954, 0.0250053, 0.03407842, 0.04231534, 0.05744863, 0.07180219, 0.08602867, 0.1003977, 0.1152139, 0.1318153, 0.142249, 0.1561899, 0.1796115, 0.2150234, 0.2632537, 0.3619786", \
      "0, 0.008700341, 0.01633469, 0.03378476, 0.05571056, 0.07381613, 0.0899733, 0.1192269, 0.1465521, 0.1732573, 0.1999856, 0.2274155, 0.2579733, 0.2770019, 0.3020979, 0.3430272, 0.3981397, 0.4524224, 0.6612642", \
      "0, 0.0216409, 0.03865595, 0.07492333, 0.1182169, 0.1531541, 0.1839957, 0.2393632, 0.2906333, 0.3403612, 0.3899017, 0.4406245, 0.4969957, 0.5319426, 0.57778, 0.6516412, 0.7475074, 0.825689, 1.183469", \
      "0, 0.03377054, 0.058771, 0.1104328, 0.1709612, 0.2194049, 0.2620143, 0.3382801, 0.4087078, 0.4768502, 0.5446361, 0.6139931, 0.6910143, 0.7386994, 0.8011752, 0.901433, 1.030299, 1.131828, 1.586804", \
      "0, 0.05179376, 0.08785142, 0.1605232, 0.2443856, 0.3111085, 0.3696441, 0.4741976, 0.5705479, 0.6636085, 0.756085, 0.850667, 0.9556441, 1.020585, 1.105538, 1.241602, 1.415286, 1.549353, 2.124349", \
      "0, 0.0786366, 0.1301884, 0.2318505, 0.347925, 0.4398074, 0.520262, 0.6637366, 0.7957532, 0.923097, 1.049542, 1.178826, 1.322262, 1.410938, 1.526855, 1.712159, 1.947588, 2.126896, 2.857204", \
      "0, 0.1180964, 0.1911214, 0.332996, 0.4935006, 0.6201136, 0.7308101, 0.9279816, 1.109204, 1.283845, 1.457152, 1.634315, 1.83081, 1.952233, 2.110877, 2.364161, 2.684773, 2.926821, 3.865542", \
      "0, 0.1737307, 0.2758961, 0.4717858, 0.69195, 0.8652022, 1.016497, 1.285745, 1.533014, 1.771144, 2.007353, 2.248779, 2.516497, 2.681876, 2.897875, 3.242403, 3.677474, 4.003946, 5.219555");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    always_on : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A";
      value : 0.01089858;
    }
    leakage_power () {
      when : "A";
      value : 0.002942798;
    }
    cell_leakage_power : 0.006920687;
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
      capacitance : 0.001873172;
      rise_capacitance : 0.002050617;
      fall_capacitance : 0.001695727;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.495;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.08963506, 0.09711709, 0.1073518, 0.1275966, 0.1446278, 0.169655, 0.2072424, 0.264504, 0.352277, 0.4871227, 1.013488", \
            "0.09838094, 0.1058569, 0.1160788, 0.1362978, 0.1533218, 0.178351, 0.2159504, 0.2732238, 0.3610066, 0.4958566, 1.022256", \
            "0.1084481, 0.1159762, 0.1262352, 0.1464824, 0.163516, 0.1885544, 0.2261663, 0.2834591, 0.3712569, 0.5061161, 1.032486", \
            "0.1241382, 0.1318241, 0.1422191, 0.1625927, 0.1796647, 0.2047302, 0.2423658, 0.2996898, 0.3875094, 0.5223897, 1.0488", \
            "0.1496583, 0.157763, 0.1685113, 0.18923, 0.2064251, 0.2315541, 0.2692286, 0.3265773, 0.414432, 0.5493549, 1.075813", \
            "0.1849486, 0.1940566, 0.2057182, 0.2273261, 0.2448427, 0.2701698, 0.3078962, 0.3652656, 0.4531471, 0.588101, 1.114561", \
            "0.2061887, 0.2161387, 0.228658, 0.251133, 0.2689704, 0.2944867, 0.3322716, 0.3896197, 0.477495, 0.6124544, 1.138951", \
            "0.2289125, 0.239826, 0.2534596, 0.2772472, 0.2955962, 0.3214348, 0.3593302, 0.4166491, 0.5044801, 0.6394288, 1.165966", \
            "0.2531485, 0.2652034, 0.2801839, 0.3057417, 0.3248321, 0.351173, 0.3892912, 0.4465995, 0.5343402, 0.6692329, 1.195725", \
            "0.2775068, 0.2909313, 0.3076545, 0.3357655, 0.3560492, 0.3832126, 0.4217114, 0.4790309, 0.5666502, 0.701434, 1.227866", \
            "0.3000197, 0.3148717, 0.3335001, 0.3646813, 0.3867092, 0.4152487, 0.4545034, 0.5119766, 0.5994164, 0.7340195, 1.260277");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1132191, 0.1207489, 0.1306424, 0.1488558, 0.1630732, 0.1827306, 0.2106571, 0.2515857, 0.3131854, 0.407323, 0.7743982", \
            "0.1238109, 0.131333, 0.1412166, 0.1594235, 0.1736455, 0.1933121, 0.2212475, 0.2621836, 0.3237879, 0.4179355, 0.7850667", \
            "0.1356873, 0.143251, 0.15317, 0.1714095, 0.1856498, 0.2053376, 0.2332934, 0.2742437, 0.3358556, 0.4299986, 0.7971273", \
            "0.1555635, 0.1632088, 0.1732102, 0.1915551, 0.20586, 0.2256215, 0.2536513, 0.2946622, 0.3562962, 0.4504391, 0.8175172", \
            "0.1919491, 0.1998566, 0.2101233, 0.2287737, 0.2432242, 0.2631188, 0.2912623, 0.3323426, 0.3940292, 0.488223, 0.8553183", \
            "0.2500599, 0.2586661, 0.2697127, 0.2893352, 0.3042744, 0.3246261, 0.3531284, 0.3944621, 0.4562836, 0.5505005, 0.9176256", \
            "0.2903753, 0.2995719, 0.3113112, 0.3318443, 0.3472086, 0.3679436, 0.3967854, 0.438357, 0.5002629, 0.5945402, 0.9616254", \
            "0.3391137, 0.3490405, 0.3616726, 0.3834906, 0.3995294, 0.4208689, 0.4501988, 0.4920564, 0.5541074, 0.648412, 1.015518", \
            "0.3984257, 0.4092473, 0.4230177, 0.4466397, 0.4636923, 0.4859332, 0.5159733, 0.5583152, 0.6205758, 0.7148715, 1.082006", \
            "0.4698555, 0.4817967, 0.4970541, 0.5231049, 0.5416334, 0.5652669, 0.5964237, 0.6395312, 0.7021222, 0.7964372, 1.163446", \
            "0.5537257, 0.5668198, 0.5836601, 0.6124803, 0.6328659, 0.6585041, 0.6914111, 0.7357444, 0.7989303, 0.8933103, 1.260055");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02199273, 0.02790848, 0.03727322, 0.05919086, 0.0800437, 0.1128918, 0.1644764, 0.2448923, 0.3693662, 0.5612526, 1.311181", \
            "0.02202936, 0.02794095, 0.03730445, 0.05921803, 0.08006139, 0.1129015, 0.1644822, 0.2448932, 0.3693666, 0.5612486, 1.31117", \
            "0.02247262, 0.02832411, 0.03762265, 0.05943566, 0.08021647, 0.1129921, 0.1645222, 0.2449009, 0.3693689, 0.5612492, 1.311179", \
            "0.02338934, 0.02917644, 0.03837639, 0.0600023, 0.08064818, 0.1132831, 0.1646961, 0.2449855, 0.3694031, 0.5612526, 1.311169", \
            "0.02571524, 0.03130772, 0.04021293, 0.06135779, 0.08169443, 0.1140144, 0.1651348, 0.2452276, 0.3695204, 0.5613098, 1.311167", \
            "0.03045487, 0.03594416, 0.04437479, 0.06449021, 0.08414194, 0.1157283, 0.1662286, 0.2458615, 0.3698801, 0.5615391, 1.311234", \
            "0.0342048, 0.03980333, 0.04800549, 0.06732415, 0.08636924, 0.1173104, 0.1672152, 0.2464202, 0.3702077, 0.5617453, 1.31132", \
            "0.03846963, 0.04443376, 0.05271211, 0.07133157, 0.08963164, 0.1196752, 0.1687111, 0.247247, 0.3706553, 0.5620469, 1.311467", \
            "0.04383731, 0.05019339, 0.05867561, 0.07666526, 0.09412626, 0.123044, 0.1709141, 0.248498, 0.3713034, 0.5624389, 1.311707", \
            "0.05041361, 0.05746704, 0.06653637, 0.08426085, 0.1007415, 0.128126, 0.174264, 0.250401, 0.3722571, 0.5629592, 1.312025", \
            "0.05780069, 0.06567677, 0.07563317, 0.09388334, 0.1096874, 0.1354997, 0.179422, 0.2534046, 0.3737485, 0.5636703, 1.312437");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.0231699, 0.02793495, 0.03473224, 0.04934919, 0.06252262, 0.08274381, 0.1143137, 0.1641036, 0.2425687, 0.3652052, 0.8483809", \
            "0.02317492, 0.02794505, 0.03475178, 0.04937337, 0.06254123, 0.08275633, 0.1143174, 0.1641049, 0.2425661, 0.3652098, 0.8484058", \
            "0.02351176, 0.02827048, 0.03504206, 0.04958511, 0.06270074, 0.08286519, 0.1143869, 0.1641413, 0.2425739, 0.365205, 0.8483838", \
            "0.02399462, 0.0287825, 0.03556644, 0.05008704, 0.06316712, 0.08327109, 0.1147033, 0.1643548, 0.2426945, 0.365245, 0.8484052", \
            "0.02552538, 0.03032747, 0.03704596, 0.0513369, 0.06423672, 0.08412011, 0.115306, 0.1647481, 0.2429303, 0.3653807, 0.8484347", \
            "0.02927438, 0.03421685, 0.04091952, 0.05483533, 0.06736054, 0.08675803, 0.1173832, 0.1661874, 0.2437847, 0.3658114, 0.8484946", \
            "0.03232465, 0.03747981, 0.04427178, 0.05790296, 0.07011695, 0.08911556, 0.1192633, 0.167541, 0.2446731, 0.3663058, 0.8486373", \
            "0.03632236, 0.04173742, 0.04873497, 0.06226017, 0.07413411, 0.09259014, 0.1220142, 0.169535, 0.2459251, 0.3670715, 0.8488866", \
            "0.04156483, 0.0473294, 0.05471296, 0.06837236, 0.07990649, 0.0976725, 0.1261325, 0.1725201, 0.2478329, 0.3681599, 0.8493164", \
            "0.04837314, 0.05466231, 0.06266536, 0.0768385, 0.08814379, 0.1051495, 0.1323327, 0.1770786, 0.2507878, 0.3698082, 0.8498884", \
            "0.05612169, 0.06297428, 0.07178219, 0.08706157, 0.09866694, 0.1152716, 0.1411901, 0.1839085, 0.2553073, 0.3723602, 0.850629");
        }
      }
    }
  }
}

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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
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
      capacitance : 0.001316716;
      rise_capacitance : 0.001316452;
      fall_capacitance : 0.00131698;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002094535;
      rise_capacitance : 0.002201286;
      fall_capacitance : 0.001987784;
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
            "0.0935482, 0.1140856, 0.1374674, 0.178965, 0.2106385, 0.2530394, 0.3099469, 0.3864473, 0.4893864, 0.6281008, 1.067118", \
            "0.09975613, 0.1202373, 0.1435986, 0.1851275, 0.2168393, 0.2592879, 0.3162264, 0.3927442, 0.4957175, 0.6344243, 1.073623", \
            "0.1085511, 0.1288791, 0.152152, 0.1936657, 0.2254172, 0.2679365, 0.3249658, 0.4015839, 0.5046525, 0.6434705, 1.082753", \
            "0.1244045, 0.1445582, 0.1677354, 0.2092235, 0.2410148, 0.2836156, 0.3407608, 0.4175097, 0.5206925, 0.6595892, 1.098648", \
            "0.1491263, 0.1690854, 0.1921056, 0.2334676, 0.2652356, 0.307854, 0.3650638, 0.4419237, 0.5452638, 0.6843305, 1.123978", \
            "0.1817646, 0.2016525, 0.2246011, 0.2659437, 0.2976332, 0.3401648, 0.3973323, 0.4742009, 0.5775994, 0.7167599, 1.15663", \
            "0.2019055, 0.2217552, 0.2445831, 0.2857346, 0.3174399, 0.3600625, 0.4172041, 0.4940286, 0.5974118, 0.736587, 1.176538", \
            "0.2241719, 0.2440988, 0.2668261, 0.3077819, 0.3393786, 0.3818874, 0.439079, 0.5160075, 0.6193396, 0.7584915, 1.198478", \
            "0.2485817, 0.2688227, 0.2915191, 0.3322622, 0.3637262, 0.406105, 0.4631741, 0.5400187, 0.643488, 0.7826602, 1.222616", \
            "0.2743511, 0.2953847, 0.318238, 0.3587991, 0.3901009, 0.4323134, 0.4892255, 0.5659283, 0.6692728, 0.8085068, 1.248532", \
            "0.2992625, 0.3218766, 0.3453059, 0.385858, 0.416986, 0.4589948, 0.5157107, 0.5922331, 0.6954188, 0.8345151, 1.274688");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.1287946, 0.1384352, 0.1479762, 0.1628324, 0.1731304, 0.1860894, 0.2025662, 0.2237628, 0.251432, 0.2879184, 0.4020818", \
            "0.1344914, 0.1441413, 0.1536933, 0.168565, 0.1788694, 0.1918323, 0.2083042, 0.2294986, 0.2571398, 0.2936532, 0.4077575", \
            "0.1437833, 0.1534162, 0.1629614, 0.1778323, 0.1881401, 0.2011072, 0.2175841, 0.2387831, 0.2664261, 0.3029271, 0.416971", \
            "0.1623821, 0.1719847, 0.1815156, 0.196385, 0.2066976, 0.2196725, 0.2361599, 0.2573712, 0.28503, 0.321547, 0.4356161", \
            "0.198692, 0.2082599, 0.2177843, 0.2326764, 0.2430135, 0.2560189, 0.272539, 0.293784, 0.321475, 0.3580336, 0.472218", \
            "0.2639777, 0.2738109, 0.2835177, 0.2986271, 0.3090817, 0.322203, 0.3388302, 0.3601665, 0.3879287, 0.4245319, 0.5387553", \
            "0.3085859, 0.3191432, 0.3294806, 0.345387, 0.3562743, 0.3698003, 0.3867261, 0.408263, 0.4361432, 0.4727986, 0.5870494", \
            "0.3607123, 0.3721625, 0.3832388, 0.4000674, 0.4114681, 0.4255478, 0.4430954, 0.4652584, 0.4937159, 0.5307031, 0.6449972", \
            "0.4222454, 0.4348438, 0.4469028, 0.4649484, 0.477014, 0.4917772, 0.5099948, 0.5327763, 0.5617372, 0.5992431, 0.7144677", \
            "0.4947538, 0.5087363, 0.5220441, 0.5417045, 0.5546517, 0.5703036, 0.5893981, 0.6130025, 0.6426727, 0.680698, 0.7964039", \
            "0.5779707, 0.5934992, 0.6082498, 0.629894, 0.6439766, 0.6607852, 0.6810071, 0.7056661, 0.7362721, 0.77504, 0.8913877");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06058185, 0.08681372, 0.1175608, 0.1733722, 0.2165392, 0.2747219, 0.3531577, 0.4589197, 0.6015366, 0.7938679, 1.403133", \
            "0.06058236, 0.08681527, 0.1175608, 0.1733738, 0.216542, 0.2747224, 0.3531596, 0.458915, 0.6015306, 0.7938655, 1.403132", \
            "0.06058845, 0.08681623, 0.1175613, 0.1733731, 0.2165398, 0.2747215, 0.3531603, 0.4589203, 0.6015344, 0.7938701, 1.403122", \
            "0.06061784, 0.0868245, 0.1175629, 0.1733717, 0.2165397, 0.2747213, 0.3531602, 0.458916, 0.6015348, 0.7938659, 1.403134", \
            "0.06124541, 0.08713839, 0.1176798, 0.1733818, 0.2165399, 0.2747234, 0.353156, 0.458919, 0.6015287, 0.7938594, 1.403127", \
            "0.06269081, 0.08814351, 0.118565, 0.1739741, 0.2169897, 0.2750343, 0.3533271, 0.4589292, 0.6015349, 0.7938688, 1.403119", \
            "0.06414113, 0.08899252, 0.1189999, 0.1744273, 0.2173767, 0.2753825, 0.3536527, 0.4592442, 0.6016781, 0.7938693, 1.403124", \
            "0.06653095, 0.09046695, 0.1198761, 0.174768, 0.2177066, 0.2757889, 0.354023, 0.4595902, 0.6020067, 0.7941384, 1.403121", \
            "0.07041106, 0.09305349, 0.1214803, 0.1755216, 0.2181767, 0.2760763, 0.3543758, 0.4599839, 0.6023829, 0.7944916, 1.403294", \
            "0.07628235, 0.09747651, 0.124424, 0.1769771, 0.2190889, 0.2766284, 0.3547305, 0.4603261, 0.6028157, 0.7948955, 1.403649", \
            "0.08426055, 0.1043012, 0.1294922, 0.1797284, 0.2208514, 0.2776802, 0.3553648, 0.4607532, 0.6031527, 0.7953579, 1.404034");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.03038104, 0.03731405, 0.04495727, 0.05822361, 0.06826016, 0.08166527, 0.09975483, 0.12432, 0.1579439, 0.2040025, 0.3528163", \
            "0.03038022, 0.03731344, 0.04495508, 0.05822324, 0.0682587, 0.0816635, 0.09976006, 0.1243378, 0.1579454, 0.203974, 0.3527695", \
            "0.03039072, 0.03732698, 0.04496104, 0.05822888, 0.06826387, 0.08166241, 0.09976134, 0.1243245, 0.1579224, 0.2040024, 0.3527974", \
            "0.03042784, 0.0373734, 0.04500613, 0.05826614, 0.06828672, 0.0816947, 0.09976742, 0.1243325, 0.1579298, 0.2039886, 0.3527819", \
            "0.03057152, 0.03753405, 0.04515993, 0.05839157, 0.06838682, 0.08175829, 0.09981369, 0.1243802, 0.1579797, 0.2039777, 0.3528254", \
            "0.0331146, 0.03967159, 0.04693423, 0.05968849, 0.0694581, 0.08261202, 0.100462, 0.1248326, 0.1582746, 0.204196, 0.3528494", \
            "0.03714256, 0.04372321, 0.05092, 0.06342428, 0.07287013, 0.08558881, 0.102918, 0.1267198, 0.1595432, 0.2049859, 0.3530681", \
            "0.04222476, 0.0488204, 0.05592845, 0.06823902, 0.07759359, 0.09019657, 0.1073261, 0.1307001, 0.1629177, 0.2075178, 0.3540466", \
            "0.04864825, 0.05541553, 0.06249496, 0.07455904, 0.08367842, 0.09593765, 0.1126412, 0.1355883, 0.1673811, 0.2115204, 0.3563605", \
            "0.05650839, 0.06365472, 0.07088556, 0.08281353, 0.0916924, 0.1035749, 0.1197355, 0.1419739, 0.1729061, 0.2160686, 0.3596333", \
            "0.0656315, 0.07332519, 0.08093832, 0.09301688, 0.1017462, 0.1132872, 0.1288874, 0.1503151, 0.1802122, 0.2221344, 0.3631563");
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
            "0.07117477, 0.09121488, 0.1140849, 0.1549829, 0.1863854, 0.2285681, 0.2853047, 0.3616801, 0.4645696, 0.6032451, 1.042319", \
            "0.07671955, 0.0968398, 0.1198927, 0.1610928, 0.1926741, 0.235036, 0.291939, 0.368472, 0.4714955, 0.6102749, 1.049462", \
            "0.08525449, 0.1052516, 0.1282808, 0.1695723, 0.2012538, 0.2437468, 0.3007983, 0.3774858, 0.480657, 0.6195796, 1.058947", \
            "0.1006902, 0.1205597, 0.14347, 0.1846738, 0.2163578, 0.2589008, 0.3160484, 0.3928661, 0.49619, 0.6352651, 1.074988", \
            "0.126962, 0.1487852, 0.1718097, 0.2129139, 0.2445366, 0.2870331, 0.3441722, 0.42103, 0.524444, 0.6636479, 1.103649", \
            "0.1633905, 0.1910699, 0.2194062, 0.2648423, 0.296713, 0.3392367, 0.3963742, 0.4732271, 0.5766597, 0.7159246, 1.156178", \
            "0.1868316, 0.2188694, 0.2510209, 0.3017214, 0.3369976, 0.3809581, 0.4382052, 0.5151185, 0.618585, 0.7578771, 1.198228", \
            "0.2133976, 0.2511377, 0.2883261, 0.3457871, 0.3851507, 0.4339526, 0.4946247, 0.5718031, 0.6753913, 0.814759, 1.255225", \
            "0.2439107, 0.2887204, 0.3324798, 0.3988728, 0.4435839, 0.4983563, 0.5656907, 0.648928, 0.7534858, 0.8930601, 1.333748", \
            "0.2796781, 0.3326404, 0.3844092, 0.4622991, 0.5140111, 0.5765628, 0.6524846, 0.7451501, 0.8590557, 1.000956, 1.44217", \
            "0.3217992, 0.3834838, 0.4441637, 0.5356007, 0.5959786, 0.6683309, 0.7550779, 0.8595997, 0.9864483, 1.141709, 1.587674");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02331051, 0.02879053, 0.03493542, 0.04574766, 0.05396199, 0.06492351, 0.07960418, 0.09929262, 0.1257192, 0.1612934, 0.27377", \
            "0.0295945, 0.03506075, 0.04121623, 0.05205412, 0.06028205, 0.07126126, 0.08594643, 0.1056324, 0.1320796, 0.1676483, 0.280061", \
            "0.03914137, 0.04439553, 0.05046936, 0.0612886, 0.0695236, 0.08051297, 0.09521079, 0.1149104, 0.1413588, 0.1769287, 0.2893251", \
            "0.05346862, 0.06060893, 0.06777372, 0.07883638, 0.08699665, 0.09795794, 0.1126491, 0.1323514, 0.158812, 0.1943906, 0.3068033", \
            "0.07249506, 0.08253571, 0.09262297, 0.1081103, 0.1184657, 0.1309327, 0.1458987, 0.1655108, 0.1919263, 0.227479, 0.3398703", \
            "0.09636996, 0.1105067, 0.1247544, 0.146638, 0.161248, 0.1787888, 0.1996739, 0.2243789, 0.2534612, 0.2889939, 0.4011599", \
            "0.1103144, 0.1271612, 0.1441604, 0.1702914, 0.1877327, 0.2086558, 0.2335397, 0.2629233, 0.2974391, 0.3378415, 0.4503802", \
            "0.1250411, 0.1451099, 0.1653793, 0.1965567, 0.2173636, 0.2423148, 0.2719582, 0.306921, 0.3479159, 0.3957992, 0.5172709", \
            "0.1403138, 0.1642669, 0.1884885, 0.2257621, 0.2506433, 0.280465, 0.3158779, 0.3575961, 0.4064419, 0.4633777, 0.6063252", \
            "0.1553516, 0.1839798, 0.2129709, 0.2576199, 0.2874289, 0.3231576, 0.3655654, 0.4154838, 0.473867, 0.5418103, 0.7118551", \
            "0.1685922, 0.2026633, 0.2372281, 0.2905334, 0.3261448, 0.3688332, 0.4194917, 0.4790996, 0.5487446, 0.6296955, 0.8317661");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06055563, 0.08681428, 0.1175618, 0.1733724, 0.2165402, 0.2747242, 0.3531574, 0.4589205, 0.6015364, 0.7938647, 1.403132", \
            "0.06057692, 0.08682074, 0.1175628, 0.1733743, 0.2165421, 0.2747212, 0.3531582, 0.458915, 0.6015365, 0.7938691, 1.40313", \
            "0.06062837, 0.08683702, 0.1175679, 0.1733744, 0.2165412, 0.274723, 0.3531597, 0.4589202, 0.6015351, 0.7938588, 1.403116", \
            "0.0614419, 0.08707363, 0.1176309, 0.1733803, 0.2165419, 0.2747243, 0.3531602, 0.4589181, 0.6015312, 0.7938683, 1.403135", \
            "0.07041087, 0.09311329, 0.1211396, 0.1741369, 0.216663, 0.2747334, 0.3531598, 0.4589204, 0.6015306, 0.7938585, 1.403135", \
            "0.09234794, 0.1146403, 0.1389928, 0.1865769, 0.2255035, 0.2797033, 0.3548776, 0.4589815, 0.6015314, 0.7938659, 1.403116", \
            "0.1088696, 0.1319459, 0.1577508, 0.2022803, 0.2386185, 0.2900236, 0.3621017, 0.4625645, 0.6018658, 0.7938698, 1.403134", \
            "0.1304238, 0.1547806, 0.1816368, 0.227896, 0.2619593, 0.3095051, 0.3775223, 0.4735597, 0.6079993, 0.7949411, 1.403133", \
            "0.1580489, 0.1844983, 0.2131216, 0.261506, 0.2971638, 0.3438139, 0.4062582, 0.4964178, 0.6245182, 0.8045653, 1.403135", \
            "0.1922774, 0.2219265, 0.2534326, 0.3054205, 0.3429936, 0.3915675, 0.4547888, 0.5382251, 0.6579582, 0.8290095, 1.407414", \
            "0.232336, 0.2663062, 0.3020057, 0.3596199, 0.4003165, 0.4520338, 0.5182965, 0.604011, 0.7162176, 0.8758668, 1.428703");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01879094, 0.02527009, 0.0327957, 0.04641183, 0.05694679, 0.07115912, 0.09033153, 0.1162313, 0.1511893, 0.1983262, 0.3478116", \
            "0.01845936, 0.02504749, 0.03266902, 0.04635208, 0.05690716, 0.07113658, 0.09032901, 0.1162319, 0.1511905, 0.198363, 0.3478682", \
            "0.02064068, 0.02622121, 0.03311172, 0.0462374, 0.05679018, 0.0710706, 0.09030039, 0.1162163, 0.1511758, 0.1983331, 0.3478733", \
            "0.0285355, 0.03361144, 0.03901617, 0.05004408, 0.05923165, 0.07222423, 0.0904914, 0.116133, 0.1511658, 0.1983506, 0.3478488", \
            "0.0413719, 0.04820444, 0.05504889, 0.0656498, 0.07294026, 0.08344654, 0.09884724, 0.1211521, 0.153138, 0.198517, 0.3478719", \
            "0.06113842, 0.07057707, 0.07988723, 0.09408931, 0.1035988, 0.115114, 0.1289802, 0.1466412, 0.1728751, 0.211749, 0.3491899", \
            "0.07502664, 0.08626195, 0.09726033, 0.1138933, 0.1249601, 0.1382849, 0.15428, 0.1734315, 0.1969446, 0.2313254, 0.3578691", \
            "0.09220951, 0.1056367, 0.1186878, 0.1382687, 0.1512047, 0.1667085, 0.1852217, 0.2072763, 0.2335407, 0.265206, 0.3787869", \
            "0.1138233, 0.1299842, 0.1455836, 0.168802, 0.1840351, 0.2021959, 0.2237706, 0.2493572, 0.2796671, 0.3156443, 0.4184115", \
            "0.1410491, 0.1606429, 0.1794292, 0.2071695, 0.2252418, 0.2466785, 0.2720031, 0.3018712, 0.3371027, 0.3786686, 0.4861245", \
            "0.1743918, 0.1981917, 0.2208793, 0.254133, 0.2756466, 0.3010293, 0.330858, 0.3658578, 0.4069153, 0.4551029, 0.5787482");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_085C_1v60__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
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
      capacitance : 0.0018785;
      rise_capacitance : 0.002030085;
      fall_capacitance : 0.001726915;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.5012;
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
          index_2 ("0.0005, 0.002813392, 0.006673604, 0.01583035, 0.02438123, 0.03755093, 0.05783433, 0.08907397, 0.1371879, 0.211291, 0.5012");
          values ( \
            "0.1088803, 0.1180503, 0.1304218, 0.1543584, 0.1741115, 0.2027943, 0.2455478, 0.3105036, 0.4100562, 0.5630942, 1.161332", \
            "0.1148943, 0.1240631, 0.1364336, 0.1603718, 0.180131, 0.2088236, 0.2515878, 0.3165459, 0.4161019, 0.5691497, 1.167332", \
            "0.123654, 0.1328211, 0.1451864, 0.1691092, 0.1888628, 0.2175577, 0.2603322, 0.3253017, 0.4248686, 0.5779191, 1.17608", \
            "0.1403693, 0.1495286, 0.1618711, 0.1857406, 0.2054686, 0.2341547, 0.2769409, 0.3419374, 0.4415333, 0.5946126, 1.192839", \
            "0.1725882, 0.1816974, 0.1939799, 0.2177718, 0.2374683, 0.2661427, 0.3089468, 0.3739893, 0.4736453, 0.6267848, 1.225086", \
            "0.2252968, 0.2353594, 0.2484342, 0.27294, 0.2928063, 0.3215307, 0.3643235, 0.429359, 0.5290399, 0.6822234, 1.280634", \
            "0.258487, 0.2695853, 0.2836503, 0.3092468, 0.3296212, 0.3587261, 0.4016473, 0.4666244, 0.5662472, 0.7194049, 1.317819", \
            "0.2959003, 0.3082943, 0.3237245, 0.350842, 0.3718571, 0.4014038, 0.4446155, 0.5098035, 0.6093373, 0.7624049, 1.360745", \
            "0.3384251, 0.3523586, 0.369576, 0.398878, 0.4208333, 0.4510667, 0.4946162, 0.5598396, 0.6595718, 0.8125884, 1.410737", \
            "0.386383, 0.4020832, 0.4214804, 0.453826, 0.4771853, 0.5084843, 0.5526324, 0.6179805, 0.7175764, 0.8707387, 1.468717", \
            "0.4385154, 0.456141, 0.4780233, 0.514215, 0.5396062, 0.5725279, 0.6176777, 0.6833581, 0.7828452, 0.9357908, 1.533853");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813392, 0.006673604, 0.01583035, 0.02438123, 0.03755093, 0.05783433, 0.08907397, 0.1371879, 0.211291, 0.5012");
          values ( \
            "0.1262688, 0.1350948, 0.1468783, 0.1688471, 0.1861357, 0.2102175, 0.2447288, 0.2957306, 0.3729218, 0.4912111, 0.9531564", \
            "0.1329924, 0.1418181, 0.1536036, 0.1755821, 0.1928793, 0.2169703, 0.2514907, 0.3024969, 0.379687, 0.4979454, 0.9598058", \
            "0.1427927, 0.1516124, 0.1633889, 0.185358, 0.2026566, 0.2267541, 0.2612837, 0.3122993, 0.3895006, 0.507767, 0.9696051", \
            "0.1614195, 0.1702275, 0.1819792, 0.2039076, 0.221196, 0.2452981, 0.2798433, 0.3308798, 0.4081012, 0.5263911, 0.9882719", \
            "0.1971929, 0.2059634, 0.2176584, 0.2395128, 0.2567832, 0.2808937, 0.3154708, 0.366552, 0.4438221, 0.5621585, 1.024175", \
            "0.2620715, 0.2710673, 0.2828922, 0.3048533, 0.3221769, 0.3463469, 0.3809889, 0.4321363, 0.5094705, 0.627866, 1.089949", \
            "0.3065579, 0.3163957, 0.3291374, 0.3522051, 0.3700239, 0.3944978, 0.4292864, 0.4804733, 0.5577996, 0.6761879, 1.138308", \
            "0.3580432, 0.3689129, 0.3828371, 0.4074689, 0.4261355, 0.4514983, 0.487048, 0.5385958, 0.6159009, 0.734196, 1.19622", \
            "0.418129, 0.4302365, 0.4456675, 0.4724425, 0.4922397, 0.518671, 0.5551056, 0.6073673, 0.685229, 0.8034605, 1.265191", \
            "0.4878479, 0.5013839, 0.5186235, 0.5482127, 0.5695841, 0.5974909, 0.6351838, 0.6882983, 0.7664736, 0.8851557, 1.346683", \
            "0.5661431, 0.5812388, 0.6005084, 0.6334566, 0.6569097, 0.6868384, 0.7262618, 0.7806391, 0.8594057, 0.9780647, 1.439965");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813392, 0.006673604, 0.01583035, 0.02438123, 0.03755093, 0.05783433, 0.08907397, 0.1371879, 0.211291, 0.5012");
          values ( \
            "0.02777866, 0.03471345, 0.04549544, 0.07033757, 0.09382601, 0.1308407, 0.1891739, 0.2804937, 0.4223168, 0.641367, 1.498797", \
            "0.0277789, 0.03471391, 0.04549422, 0.07033754, 0.09382505, 0.1308366, 0.189174, 0.2804919, 0.4223162, 0.6413683, 1.4988", \
            "0.02777935, 0.03471437, 0.04549873, 0.07034579, 0.09383195, 0.1308431, 0.1891748, 0.2804901, 0.4223111, 0.6413674, 1.498799", \
            "0.02778093, 0.03472014, 0.04551858, 0.07037931, 0.0938609, 0.1308614, 0.1891831, 0.280493, 0.4223137, 0.6413682, 1.49879", \
            "0.02799881, 0.03494142, 0.04572852, 0.07054225, 0.09398101, 0.1309318, 0.1892152, 0.2805034, 0.4223166, 0.6413683, 1.4988", \
            "0.0334119, 0.03973942, 0.04967966, 0.07308289, 0.09572691, 0.131942, 0.189674, 0.2806614, 0.4223513, 0.6413716, 1.498798", \
            "0.03809722, 0.04441592, 0.0540234, 0.07666879, 0.09869763, 0.1340769, 0.19096, 0.2812408, 0.4224821, 0.6413819, 1.498799", \
            "0.04378616, 0.05035843, 0.05978166, 0.08145799, 0.1026628, 0.1371793, 0.1931339, 0.2825012, 0.4231378, 0.6415706, 1.498799", \
            "0.05064108, 0.05775707, 0.06732325, 0.08809616, 0.108267, 0.1414475, 0.1960802, 0.2844569, 0.4242063, 0.6422135, 1.498796", \
            "0.0588324, 0.0667427, 0.07689838, 0.09715049, 0.1162013, 0.1476894, 0.2003832, 0.2870491, 0.425845, 0.643119, 1.499148", \
            "0.06832429, 0.07722882, 0.08837108, 0.1088552, 0.1269321, 0.1565386, 0.2067276, 0.2909514, 0.4279047, 0.6444536, 1.499808");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813392, 0.006673604, 0.01583035, 0.02438123, 0.03755093, 0.05783433, 0.08907397, 0.1371879, 0.211291, 0.5012");
          values ( \
            "0.02664374, 0.03254798, 0.04114191, 0.05970401, 0.07646368, 0.1022751, 0.1426771, 0.2064126, 0.3066326, 0.4629138, 1.077986", \
            "0.02664336, 0.03254873, 0.04114339, 0.05970301, 0.07645895, 0.1022726, 0.1426787, 0.2064098, 0.3066296, 0.4629152, 1.077987", \
            "0.02664368, 0.03254967, 0.04114746, 0.0597105, 0.07646635, 0.1022742, 0.1426801, 0.2064108, 0.306632, 0.4629223, 1.077981", \
            "0.02664488, 0.03255641, 0.0411684, 0.05974668, 0.07650054, 0.1023003, 0.1426924, 0.2064174, 0.306629, 0.4629237, 1.077992", \
            "0.02667565, 0.03261659, 0.04126337, 0.05986347, 0.07660495, 0.1023733, 0.1427312, 0.2064324, 0.3066348, 0.4629151, 1.077984", \
            "0.02900156, 0.0345905, 0.04282356, 0.06089294, 0.07737855, 0.1029073, 0.1430535, 0.2065922, 0.3066977, 0.4629312, 1.077982", \
            "0.03333129, 0.0390425, 0.04714804, 0.06453032, 0.08033468, 0.1050488, 0.1443591, 0.207236, 0.3069458, 0.4630035, 1.077968", \
            "0.03872686, 0.04471957, 0.05290056, 0.06999794, 0.08548652, 0.1096462, 0.1479394, 0.2095382, 0.3080644, 0.463298, 1.077984", \
            "0.04544885, 0.05188971, 0.06039173, 0.07727993, 0.09228779, 0.1156708, 0.1530854, 0.2135739, 0.310626, 0.4646787, 1.078012", \
            "0.05371082, 0.06073411, 0.06983585, 0.08691666, 0.1014808, 0.1239604, 0.159985, 0.2187893, 0.3145101, 0.4670203, 1.078618", \
            "0.06348677, 0.07117057, 0.08108216, 0.0989377, 0.1133148, 0.1349332, 0.1693756, 0.2259887, 0.3192968, 0.4703073, 1.079891");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813392, 0.006673604, 0.01583035, 0.02438123, 0.03755093, 0.05783433, 0.08907397, 0.1371879, 0.211291, 0.5012");
          values ( \
            "0.01718442, 0.02034292, 0.02557, 0.03778916, 0.04903421, 0.06617678, 0.0923785, 0.1325486, 0.19426, 0.2892157, 0.6604169", \
            "0.01708543, 0.02024336, 0.02546976, 0.03768856, 0.04893619, 0.06608354, 0.09228999, 0.1324611, 0.1941773, 0.2891182, 0.6603059", \
            "0.01697191, 0.02012917, 0.02535248, 0.03756028, 0.04880323, 0.06595172, 0.09216377, 0.1323411, 0.1940608, 0.2890026, 0.6601868", \
            "0.01681792, 0.01997037, 0.02517826, 0.03734712, 0.04857043, 0.06571159, 0.09193239, 0.1321274, 0.1938656, 0.2888213, 0.6600182", \
            "0.01663756, 0.01974927, 0.02490478, 0.03700207, 0.04819633, 0.0653269, 0.09156156, 0.1317907, 0.1935703, 0.288563, 0.6598044", \
            "0.01655331, 0.01960516, 0.02469426, 0.03670702, 0.04786316, 0.06496897, 0.09120072, 0.1314515, 0.1932707, 0.2883087, 0.6596226", \
            "0.01658814, 0.01960827, 0.0246616, 0.03662629, 0.04775819, 0.06484432, 0.0910655, 0.1313181, 0.1931508, 0.2882096, 0.6595658", \
            "0.01669884, 0.0196853, 0.02470125, 0.03661436, 0.04771903, 0.06478113, 0.09098584, 0.1312335, 0.1930737, 0.2881497, 0.6595469", \
            "0.01691477, 0.01986293, 0.02483813, 0.03669458, 0.04776827, 0.06480143, 0.09098343, 0.131219, 0.1930601, 0.2881485, 0.659585", \
            "0.01727991, 0.02018165, 0.0251108, 0.0369041, 0.04794244, 0.06494127, 0.09109391, 0.1313096, 0.193144, 0.2882385, 0.6597103", \
            "0.01784225, 0.02068588, 0.02556198, 0.03728544, 0.0482843, 0.06524371, 0.0913607, 0.1315489, 0.193368, 0.2884612, 0.6599602");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813392, 0.006673604, 0.01583035, 0.02438123, 0.03755093, 0.05783433, 0.08907397, 0.1371879, 0.211291, 0.5012");
          values ( \
            "0.02017909, 0.01749586, 0.0129724, 0.001956173, -0.008590738, -0.02508283, -0.05074525, -0.09050469, -0.1519276, -0.2466616, -0.6176429", \
            "0.02009143, 0.01740729, 0.0128834, 0.001870265, -0.008672343, -0.02516068, -0.05082199, -0.09058265, -0.1520079, -0.2467491, -0.6177061", \
            "0.01999949, 0.0173127, 0.01278302, 0.001760575, -0.008782695, -0.02526752, -0.05092387, -0.09068059, -0.1521037, -0.2468451, -0.6177998", \
            "0.01988452, 0.01718989, 0.01264067, 0.001580841, -0.008974438, -0.02545817, -0.05110274, -0.09084396, -0.1522538, -0.2469845, -0.6179328", \
            "0.01974248, 0.01701395, 0.01241134, 0.001273575, -0.009306838, -0.02579029, -0.05140925, -0.09111089, -0.1524801, -0.2471776, -0.618083", \
            "0.01962718, 0.01682459, 0.01213832, 0.0009006324, -0.009713394, -0.02620239, -0.05179372, -0.09144224, -0.1527485, -0.247387, -0.6182107", \
            "0.01966668, 0.01681611, 0.0120789, 0.0007778304, -0.009863285, -0.02636785, -0.05195782, -0.09158809, -0.1528651, -0.2474719, -0.6182452", \
            "0.01979639, 0.0168918, 0.01209868, 0.0007272326, -0.00994693, -0.02647531, -0.05207372, -0.09169453, -0.152948, -0.2475247, -0.6182443", \
            "0.02005082, 0.01708255, 0.01222529, 0.0007738081, -0.009939748, -0.0265004, -0.05211746, -0.09173893, -0.1529762, -0.2475261, -0.61819", \
            "0.02047868, 0.01743368, 0.01250046, 0.000956248, -0.009803807, -0.02640537, -0.05205156, -0.09168501, -0.1529156, -0.2474446, -0.6180536", \
            "0.02112638, 0.01799101, 0.0129683, 0.001316992, -0.009496552, -0.02614699, -0.05183216, -0.09148896, -0.1527241, -0.2472408, -0.6178013");
        }
      }
    }
  }
}

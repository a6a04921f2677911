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
      fall_capacitance : 0.001726914;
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
            "0.1088803, 0.1180498, 0.1304203, 0.1543545, 0.1741055, 0.2027842, 0.2455313, 0.3104758, 0.4100101, 0.5630176, 1.161125", \
            "0.1148943, 0.1240626, 0.1364321, 0.1603679, 0.1801249, 0.2088135, 0.2515713, 0.3165181, 0.4160565, 0.5690734, 1.167126", \
            "0.123654, 0.1328206, 0.1451849, 0.1691053, 0.1888568, 0.2175477, 0.2603157, 0.3252739, 0.4248231, 0.5778427, 1.175874", \
            "0.1403693, 0.1495281, 0.1618696, 0.1857367, 0.2054626, 0.2341446, 0.2769244, 0.3419096, 0.4414878, 0.5945354, 1.192632", \
            "0.1725882, 0.1816969, 0.1939785, 0.217768, 0.2374622, 0.2661326, 0.3089303, 0.3739614, 0.4735999, 0.6267084, 1.22488", \
            "0.2252968, 0.2353588, 0.2484326, 0.2729361, 0.2928003, 0.3215207, 0.364307, 0.4293311, 0.5289944, 0.682147, 1.280427", \
            "0.258487, 0.2695847, 0.2836486, 0.3092428, 0.329615, 0.358716, 0.4016308, 0.4665966, 0.5662017, 0.7193284, 1.317613", \
            "0.2959003, 0.3082937, 0.3237227, 0.3508378, 0.3718508, 0.4013936, 0.4445989, 0.5097757, 0.6092919, 0.7623285, 1.360539", \
            "0.3384251, 0.3523578, 0.369574, 0.3988736, 0.4208267, 0.4510563, 0.4945995, 0.5598118, 0.6595263, 0.8125121, 1.410531", \
            "0.386383, 0.4020824, 0.4214783, 0.4538212, 0.4771785, 0.5084737, 0.5526156, 0.6179527, 0.717531, 0.8706623, 1.46851", \
            "0.4385154, 0.4561401, 0.4780209, 0.5142097, 0.5395989, 0.5725169, 0.6176607, 0.6833303, 0.7828011, 0.9357143, 1.533646");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813252, 0.006673104, 0.01582877, 0.02437849, 0.03754624, 0.0578264, 0.08906064, 0.1371657, 0.2112541, 0.5011");
          values ( \
            "0.1262673, 0.1350942, 0.1468769, 0.1688436, 0.1861305, 0.2102092, 0.2447157, 0.2957089, 0.3728874, 0.4911506, 0.9529971", \
            "0.1329916, 0.1418175, 0.1536022, 0.1755786, 0.1928741, 0.2169621, 0.2514776, 0.3024752, 0.3796519, 0.4978864, 0.9596466", \
            "0.1427923, 0.1516118, 0.1633875, 0.1853546, 0.2026514, 0.2267459, 0.2612706, 0.3122777, 0.3894655, 0.5077081, 0.9694459", \
            "0.1614194, 0.170227, 0.1819778, 0.2039041, 0.2211908, 0.2452899, 0.2798302, 0.3308582, 0.408066, 0.5263309, 0.9881127", \
            "0.1971929, 0.2059629, 0.217657, 0.2395093, 0.2567781, 0.2808854, 0.3154576, 0.3665303, 0.4437869, 0.5620995, 1.024016", \
            "0.2620715, 0.2710669, 0.2828908, 0.3048498, 0.3221717, 0.3463386, 0.3809757, 0.4321147, 0.5094353, 0.6278069, 1.08979", \
            "0.3065579, 0.3163951, 0.3291359, 0.3522015, 0.3700186, 0.3944895, 0.4292732, 0.4804516, 0.5577644, 0.6761288, 1.138149", \
            "0.3580432, 0.3689124, 0.3828355, 0.4074651, 0.4261299, 0.4514897, 0.4870346, 0.538574, 0.6158657, 0.734137, 1.196061", \
            "0.418129, 0.4302358, 0.4456657, 0.4724385, 0.4922339, 0.5186621, 0.555092, 0.6073453, 0.6851937, 0.8034016, 1.265031", \
            "0.4878479, 0.5013831, 0.5186216, 0.5482084, 0.5695779, 0.5974816, 0.6351698, 0.6882761, 0.7664382, 0.8850965, 1.346524", \
            "0.5661431, 0.581238, 0.6005063, 0.6334518, 0.656903, 0.6868286, 0.7262473, 0.7806166, 0.8593699, 0.9780056, 1.439806");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813252, 0.006673104, 0.01582877, 0.02437849, 0.03754624, 0.0578264, 0.08906064, 0.1371657, 0.2112541, 0.5011");
          values ( \
            "0.02777866, 0.03471304, 0.04549407, 0.07033319, 0.09381853, 0.1308273, 0.189151, 0.2804543, 0.4222518, 0.6412575, 1.498501", \
            "0.0277789, 0.0347135, 0.04549286, 0.07033319, 0.09381757, 0.1308233, 0.1891511, 0.2804525, 0.4222512, 0.6412589, 1.498504", \
            "0.02777935, 0.03471397, 0.04549736, 0.07034145, 0.09382447, 0.1308297, 0.1891518, 0.2804507, 0.4222461, 0.6412579, 1.498503", \
            "0.02778093, 0.03471974, 0.04551721, 0.07037496, 0.09385342, 0.130848, 0.1891601, 0.2804536, 0.4222487, 0.6412588, 1.498495", \
            "0.02799881, 0.03494102, 0.04572715, 0.07053791, 0.09397353, 0.1309185, 0.1891923, 0.2804641, 0.4222516, 0.6412589, 1.498505", \
            "0.0334119, 0.03973905, 0.0496784, 0.07307877, 0.09571968, 0.1319288, 0.1896512, 0.2806221, 0.4222864, 0.6412622, 1.498502", \
            "0.03809722, 0.04441555, 0.05402213, 0.07666487, 0.09869068, 0.1340639, 0.1909374, 0.2812016, 0.4224173, 0.6412726, 1.498504", \
            "0.04378616, 0.05035807, 0.05978044, 0.08145419, 0.1026558, 0.1371668, 0.1931118, 0.2824625, 0.423073, 0.6414615, 1.498504", \
            "0.05064108, 0.0577567, 0.06732206, 0.08809236, 0.1082606, 0.141435, 0.1960582, 0.2844184, 0.4241418, 0.6421042, 1.4985", \
            "0.0588324, 0.06674227, 0.07689717, 0.09714687, 0.1161951, 0.1476777, 0.2003622, 0.2870112, 0.4257809, 0.6430106, 1.498852", \
            "0.06832429, 0.07722835, 0.08836981, 0.1088518, 0.1269261, 0.1565274, 0.2067076, 0.2909145, 0.4278372, 0.6443449, 1.499513");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813252, 0.006673104, 0.01582877, 0.02437849, 0.03754624, 0.0578264, 0.08906064, 0.1371657, 0.2112541, 0.5011");
          values ( \
            "0.02664374, 0.03254765, 0.04114082, 0.05970086, 0.07645844, 0.1022659, 0.1426611, 0.2063849, 0.3065864, 0.4628357, 1.077773", \
            "0.02664336, 0.0325484, 0.04114232, 0.05969986, 0.07645371, 0.1022633, 0.1426628, 0.2063823, 0.3065834, 0.4628367, 1.077775", \
            "0.02664368, 0.03254934, 0.0411464, 0.05970737, 0.07646114, 0.1022648, 0.1426642, 0.2063831, 0.3065859, 0.462844, 1.077768", \
            "0.02664488, 0.03255607, 0.04116733, 0.0597435, 0.07649522, 0.102291, 0.1426765, 0.2063898, 0.3065829, 0.4628454, 1.077779", \
            "0.02667565, 0.03261626, 0.0412623, 0.05986031, 0.07659966, 0.102364, 0.1427153, 0.2064047, 0.3065887, 0.4628369, 1.077772", \
            "0.02900156, 0.03459018, 0.04282253, 0.06088984, 0.07737333, 0.1028981, 0.1430376, 0.2065646, 0.3066516, 0.4628529, 1.077769", \
            "0.03333129, 0.03904219, 0.04714699, 0.06452737, 0.08032975, 0.1050399, 0.1443436, 0.2072086, 0.3068997, 0.4629252, 1.077756", \
            "0.03872686, 0.04471924, 0.0528996, 0.06999493, 0.0854816, 0.1096374, 0.1479243, 0.2095109, 0.3080189, 0.4632198, 1.077771", \
            "0.04544885, 0.05188937, 0.06039074, 0.07727721, 0.09228295, 0.1156625, 0.1530709, 0.2135476, 0.3105808, 0.4646007, 1.0778", \
            "0.05371082, 0.06073374, 0.06983479, 0.08691388, 0.101476, 0.1239525, 0.1599701, 0.2187635, 0.3144658, 0.4669438, 1.078406", \
            "0.06348677, 0.07117015, 0.08108102, 0.098935, 0.1133105, 0.1349259, 0.1693614, 0.2259628, 0.3192472, 0.4702314, 1.079681");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813252, 0.006673104, 0.01582877, 0.02437849, 0.03754624, 0.0578264, 0.08906064, 0.1371657, 0.2112541, 0.5011");
          values ( \
            "0.01718442, 0.02034273, 0.02556933, 0.03778702, 0.04903072, 0.06617066, 0.09236836, 0.1325313, 0.1942323, 0.289168, 0.6602888", \
            "0.01708543, 0.02024317, 0.02546909, 0.03768642, 0.04893269, 0.06607743, 0.09227985, 0.1324438, 0.1941495, 0.2890707, 0.6601779", \
            "0.01697191, 0.02012898, 0.0253518, 0.03755814, 0.04879974, 0.0659456, 0.09215363, 0.1323238, 0.1940329, 0.2889551, 0.6600588", \
            "0.01681792, 0.01997018, 0.02517759, 0.03734499, 0.04856694, 0.06570547, 0.09192225, 0.1321101, 0.1938377, 0.2887734, 0.6598901", \
            "0.01663756, 0.01974909, 0.02490412, 0.03699994, 0.04819285, 0.06532078, 0.0915514, 0.1317733, 0.1935424, 0.2885155, 0.6596763", \
            "0.01655331, 0.01960497, 0.0246936, 0.0367049, 0.04785969, 0.06496286, 0.09119057, 0.1314342, 0.1932427, 0.2882611, 0.6594946", \
            "0.01658814, 0.01960809, 0.02466094, 0.03662417, 0.04775473, 0.06483821, 0.09105535, 0.1313007, 0.1931229, 0.2881621, 0.6594378", \
            "0.01669884, 0.01968512, 0.0247006, 0.03661225, 0.04771557, 0.06477503, 0.09097569, 0.1312161, 0.1930458, 0.2881021, 0.6594189", \
            "0.01691477, 0.01986275, 0.02483749, 0.03669248, 0.04776482, 0.06479533, 0.09097329, 0.1312017, 0.1930322, 0.2881009, 0.659457", \
            "0.01727991, 0.02018147, 0.02511016, 0.03690201, 0.047939, 0.06493518, 0.09108377, 0.1312923, 0.193116, 0.2881909, 0.6595823", \
            "0.01784225, 0.02068571, 0.02556135, 0.03728336, 0.04828087, 0.06523764, 0.09135058, 0.1315316, 0.1933401, 0.2884136, 0.6598322");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002813252, 0.006673104, 0.01582877, 0.02437849, 0.03754624, 0.0578264, 0.08906064, 0.1371657, 0.2112541, 0.5011");
          values ( \
            "0.02017908, 0.01749602, 0.01297299, 0.001958101, -0.008587333, -0.02507693, -0.05072539, -0.09048771, -0.1518993, -0.2466146, -0.6175148", \
            "0.02009148, 0.01740746, 0.01288399, 0.001872192, -0.008668947, -0.02515479, -0.05080793, -0.09056575, -0.1519796, -0.2467018, -0.6175775", \
            "0.01999957, 0.01731287, 0.01278361, 0.001762503, -0.008779295, -0.02526162, -0.05091167, -0.09066356, -0.1520754, -0.2467975, -0.6176721", \
            "0.01988458, 0.01719006, 0.01264127, 0.001582773, -0.008971033, -0.02545227, -0.05109157, -0.09082701, -0.1522254, -0.2469377, -0.6178046", \
            "0.01974251, 0.01701412, 0.01241194, 0.001275516, -0.009303432, -0.0257844, -0.0513986, -0.09109392, -0.1524517, -0.2471303, -0.6179557", \
            "0.01962718, 0.01682476, 0.01213893, 0.0009025836, -0.009709982, -0.02619651, -0.05178336, -0.09142528, -0.1527201, -0.2473399, -0.6180829", \
            "0.01966668, 0.01681628, 0.01207951, 0.0007797887, -0.009859869, -0.02636196, -0.05194755, -0.09157114, -0.1528368, -0.2474248, -0.6181173", \
            "0.01979639, 0.01689198, 0.0120993, 0.0007291987, -0.009943506, -0.02646942, -0.05206352, -0.09167759, -0.1529196, -0.2474776, -0.6181164", \
            "0.02005082, 0.01708273, 0.01222591, 0.0007757834, -0.009936314, -0.0264945, -0.05210729, -0.091722, -0.1529478, -0.247479, -0.618062", \
            "0.02047868, 0.01743386, 0.0125011, 0.000958235, -0.009800361, -0.02639946, -0.05204142, -0.09166808, -0.1528873, -0.2473975, -0.6179257", \
            "0.02112638, 0.0179912, 0.01296894, 0.001318991, -0.009493093, -0.02614106, -0.05182203, -0.09147202, -0.1526958, -0.2471937, -0.6176734");
        }
      }
    }
  }
}

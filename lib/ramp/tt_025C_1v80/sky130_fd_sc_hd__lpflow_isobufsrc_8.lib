/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.001328637;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.02195256;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008987598;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.02714855;
    }
    cell_leakage_power : 0.01485434;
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
      capacitance : 0.00409832;
      rise_capacitance : 0.004336143;
      fall_capacitance : 0.003860497;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01453988;
      rise_capacitance : 0.01498663;
      fall_capacitance : 0.01409313;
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
            "0.1243365, 0.130556, 0.1405499, 0.1632881, 0.1838806, 0.2149986, 0.262214, 0.3341446, 0.444044, 0.6122994, 1.265311", \
            "0.130066, 0.1362838, 0.1462735, 0.1690052, 0.1895984, 0.2207223, 0.267948, 0.3398851, 0.4497877, 0.6180193, 1.271144", \
            "0.1384228, 0.1446295, 0.154599, 0.1772906, 0.1978645, 0.2289817, 0.2762181, 0.3481786, 0.4581096, 0.6263627, 1.279495", \
            "0.1541096, 0.1602789, 0.1701935, 0.1927958, 0.2133283, 0.244429, 0.2916895, 0.3637106, 0.4737258, 0.6420648, 1.295311", \
            "0.1806613, 0.186821, 0.1967151, 0.2192686, 0.2397699, 0.2708524, 0.3181282, 0.3902098, 0.5003189, 0.668762, 1.322176", \
            "0.2151177, 0.2213691, 0.2313692, 0.2540445, 0.274594, 0.3056969, 0.3529621, 0.4250582, 0.5352261, 0.703764, 1.357299", \
            "0.235272, 0.2416061, 0.2517063, 0.2745075, 0.2950921, 0.3262091, 0.3735105, 0.4456256, 0.5558007, 0.7243693, 1.37797", \
            "0.2565501, 0.2630054, 0.273256, 0.2962593, 0.3169268, 0.3480838, 0.3953732, 0.4674947, 0.5777162, 0.7462986, 1.400002", \
            "0.278614, 0.2852463, 0.2957216, 0.3190417, 0.3398523, 0.3710964, 0.4184009, 0.4904959, 0.6007058, 0.7693483, 1.423138", \
            "0.3003489, 0.3072422, 0.3180531, 0.3418668, 0.3629182, 0.3943278, 0.4416894, 0.5137613, 0.6239296, 0.7925625, 1.446481", \
            "0.3194943, 0.3267515, 0.3380456, 0.3626056, 0.3840481, 0.415757, 0.4632572, 0.5353258, 0.6454426, 0.8140303, 1.468013");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1287313, 0.1312177, 0.1350202, 0.1429907, 0.1496064, 0.1588461, 0.1717103, 0.1897169, 0.2152661, 0.2522729, 0.3894429", \
            "0.135121, 0.1376057, 0.1414082, 0.1493821, 0.1560009, 0.1652443, 0.1781165, 0.196127, 0.2216803, 0.2586575, 0.3957891", \
            "0.1446052, 0.1470884, 0.1508908, 0.1588672, 0.1654884, 0.1747342, 0.1876106, 0.2056273, 0.2311867, 0.2681634, 0.4052457", \
            "0.1627724, 0.1652542, 0.169057, 0.1770374, 0.1836601, 0.1929144, 0.2057959, 0.2238215, 0.2493934, 0.2863824, 0.4235234", \
            "0.1977167, 0.200201, 0.2040087, 0.2120002, 0.2186362, 0.2279047, 0.2408047, 0.2588499, 0.2844424, 0.3214654, 0.4586905", \
            "0.2598866, 0.2624616, 0.2663942, 0.2745884, 0.2813509, 0.290756, 0.3037953, 0.3219692, 0.3476635, 0.3847505, 0.5220194", \
            "0.3024809, 0.3052218, 0.3093978, 0.3180669, 0.3251772, 0.3349994, 0.3484927, 0.3671142, 0.3931376, 0.4304232, 0.567804", \
            "0.3524063, 0.3553692, 0.35988, 0.3691898, 0.376761, 0.3871276, 0.4012328, 0.4204873, 0.4471669, 0.4850474, 0.6228948", \
            "0.4115785, 0.4148235, 0.4197574, 0.4299174, 0.4381293, 0.4492719, 0.4642373, 0.4843796, 0.5118913, 0.5504497, 0.6892473", \
            "0.4817257, 0.4853017, 0.4907405, 0.5019369, 0.5109648, 0.5231447, 0.5393207, 0.5607159, 0.5894064, 0.6289513, 0.7687165", \
            "0.56292, 0.5668613, 0.5728617, 0.5852209, 0.5951837, 0.6085981, 0.6262994, 0.6493927, 0.6797212, 0.720646, 0.8618625");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05227395, 0.05970168, 0.0720459, 0.1012994, 0.1286035, 0.1706234, 0.2352273, 0.3344573, 0.4867318, 0.7203065, 1.628136", \
            "0.05227399, 0.05970139, 0.07204667, 0.1013001, 0.1286048, 0.1706219, 0.2352274, 0.3344568, 0.4867319, 0.7203054, 1.628124", \
            "0.0522756, 0.05970386, 0.07204951, 0.1013036, 0.1286075, 0.1706247, 0.2352282, 0.3344569, 0.4867315, 0.7203027, 1.628132", \
            "0.05229399, 0.05972286, 0.07206877, 0.1013189, 0.1286185, 0.1706318, 0.235232, 0.334457, 0.4867321, 0.7203074, 1.628134", \
            "0.05255405, 0.05995295, 0.07225632, 0.1014374, 0.128698, 0.1706743, 0.2352477, 0.3344596, 0.4867299, 0.7203073, 1.628135", \
            "0.05367271, 0.06100631, 0.07322152, 0.1021711, 0.1292507, 0.1710375, 0.2354488, 0.3345319, 0.486738, 0.7203051, 1.628136", \
            "0.05458547, 0.06186814, 0.07397952, 0.1027581, 0.1297443, 0.1714056, 0.23567, 0.3346669, 0.4868199, 0.7203081, 1.628136", \
            "0.05590724, 0.06312055, 0.07511662, 0.1036412, 0.1304226, 0.171879, 0.2360043, 0.334846, 0.4869203, 0.7203972, 1.628135", \
            "0.05788416, 0.06499845, 0.07683315, 0.1050043, 0.1315073, 0.1726424, 0.2364403, 0.3351051, 0.4870548, 0.7204898, 1.628126", \
            "0.06085711, 0.06783449, 0.07944968, 0.1071281, 0.1332344, 0.1738927, 0.2372116, 0.3354744, 0.4872342, 0.7206014, 1.628229", \
            "0.06508206, 0.07191013, 0.0832682, 0.1103352, 0.1359122, 0.1759021, 0.2385035, 0.3361485, 0.4875043, 0.7207401, 1.628325");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.03013076, 0.0322424, 0.03555552, 0.04286876, 0.04934936, 0.05901227, 0.07356259, 0.09567218, 0.1296683, 0.1823374, 0.3919978", \
            "0.03013019, 0.03224194, 0.03555306, 0.04286807, 0.04934592, 0.05901155, 0.0735624, 0.09567687, 0.1296662, 0.1823522, 0.3919904", \
            "0.03013498, 0.03224581, 0.03555829, 0.04287048, 0.049351, 0.05901754, 0.07356475, 0.09567831, 0.1296564, 0.1823181, 0.3919851", \
            "0.03015784, 0.03226883, 0.03558211, 0.0428896, 0.0493683, 0.05903227, 0.07357687, 0.09568686, 0.1296635, 0.182321, 0.3920186", \
            "0.03024623, 0.0323571, 0.03566499, 0.04296985, 0.04943577, 0.05908965, 0.07361654, 0.0957184, 0.1296885, 0.1823653, 0.3919758", \
            "0.03235772, 0.03442568, 0.03765179, 0.04474641, 0.05103401, 0.06045651, 0.07471327, 0.09653738, 0.1302508, 0.1827036, 0.3921139", \
            "0.03550784, 0.03762637, 0.0408991, 0.04799673, 0.05423537, 0.06352956, 0.07754353, 0.09895972, 0.132141, 0.1839872, 0.3924124", \
            "0.03961393, 0.04182404, 0.04519326, 0.05235895, 0.05855576, 0.06771614, 0.08149315, 0.1025865, 0.1353125, 0.1865342, 0.3934117", \
            "0.0447731, 0.0471447, 0.05071185, 0.05811847, 0.06436661, 0.07345032, 0.08696672, 0.1075661, 0.1396276, 0.1900713, 0.3951817", \
            "0.05101092, 0.05360785, 0.05747618, 0.06534408, 0.07181241, 0.08099213, 0.09436237, 0.1144927, 0.1456908, 0.1949827, 0.3976862", \
            "0.05815283, 0.06102993, 0.06528355, 0.07379545, 0.08064805, 0.0901575, 0.103624, 0.123453, 0.1538256, 0.2017386, 0.4009137");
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
            "0.04658307, 0.05290407, 0.0630081, 0.08582592, 0.1064044, 0.1374638, 0.1845836, 0.2563952, 0.366175, 0.5343358, 1.187279", \
            "0.05033092, 0.05646074, 0.06643406, 0.08936498, 0.1101969, 0.1416311, 0.1891797, 0.2613982, 0.3715162, 0.5398875, 1.193129", \
            "0.05866582, 0.06457246, 0.07427833, 0.09688339, 0.1176284, 0.1491036, 0.1968366, 0.2693398, 0.3797738, 0.5484318, 1.202034", \
            "0.07643517, 0.08195444, 0.09123315, 0.1132911, 0.1337541, 0.165004, 0.212643, 0.2852262, 0.3958903, 0.5648575, 1.218965", \
            "0.1041021, 0.1118865, 0.123496, 0.1466779, 0.166586, 0.1973909, 0.2446502, 0.3169682, 0.4275548, 0.5966471, 1.251333", \
            "0.1429674, 0.1536057, 0.1694529, 0.2011853, 0.226252, 0.2597149, 0.3062262, 0.3779652, 0.4880701, 0.6568635, 1.311649", \
            "0.1688212, 0.1812364, 0.1997752, 0.2369487, 0.2662831, 0.3053108, 0.3564622, 0.4276799, 0.5373872, 0.7058318, 1.360291", \
            "0.2000545, 0.2144067, 0.2359361, 0.2793078, 0.3136035, 0.3592049, 0.4187774, 0.4956757, 0.6048036, 0.7727612, 1.426544", \
            "0.239028, 0.2554666, 0.280272, 0.3306303, 0.3706624, 0.4240009, 0.4936638, 0.583347, 0.6983144, 0.8656158, 1.518292", \
            "0.2885578, 0.3072219, 0.3355427, 0.3935654, 0.4400691, 0.5023342, 0.5838762, 0.6888337, 0.8224755, 0.9946362, 1.64569", \
            "0.3506865, 0.3716825, 0.4036699, 0.4697281, 0.5231524, 0.5951943, 0.6900775, 0.8125644, 0.9684546, 1.165422, 1.817738");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01498922, 0.01631337, 0.01837969, 0.02295925, 0.02706557, 0.03325352, 0.04263649, 0.05694148, 0.07880167, 0.1122738, 0.2423966", \
            "0.02032522, 0.02183238, 0.02398777, 0.02865431, 0.03281044, 0.03905293, 0.04849108, 0.06283602, 0.08472904, 0.1182258, 0.2483049", \
            "0.02522573, 0.02733345, 0.03041012, 0.0364097, 0.04104446, 0.04734735, 0.05681234, 0.07119121, 0.09311676, 0.1266443, 0.2566625", \
            "0.03028523, 0.03325443, 0.03760141, 0.04608599, 0.05262658, 0.06118406, 0.07222974, 0.08681325, 0.1087502, 0.1422913, 0.2723822", \
            "0.03420839, 0.03841094, 0.0445835, 0.05667021, 0.06598698, 0.07813837, 0.0937096, 0.1134408, 0.1383143, 0.1719168, 0.301974", \
            "0.03408243, 0.03999693, 0.0487014, 0.06579749, 0.07900901, 0.096247, 0.1182879, 0.1460597, 0.1807646, 0.2239793, 0.3567885", \
            "0.03076244, 0.03779874, 0.04815682, 0.06851494, 0.08426146, 0.1048233, 0.1311202, 0.1642205, 0.2054687, 0.2566322, 0.4008006", \
            "0.02374112, 0.03210219, 0.04441178, 0.06860697, 0.0873304, 0.1117928, 0.1430941, 0.1824891, 0.2315056, 0.2921185, 0.4594875", \
            "0.01108132, 0.02102729, 0.03567385, 0.06446947, 0.08675464, 0.1158785, 0.1531621, 0.2000941, 0.2584555, 0.3304775, 0.5282259", \
            "-0.009955066, 0.001877137, 0.0193142, 0.05361833, 0.08017635, 0.1148903, 0.15934, 0.2153114, 0.2849048, 0.3706957, 0.60521", \
            "-0.04223326, -0.02823361, -0.007575895, 0.03312067, 0.06465607, 0.1058921, 0.15871, 0.2252352, 0.3079579, 0.4098946, 0.687725");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.04929109, 0.05709787, 0.06994442, 0.09998548, 0.127731, 0.1701422, 0.2350276, 0.3344038, 0.4867222, 0.7203055, 1.62812", \
            "0.04895386, 0.05681982, 0.06973966, 0.09987859, 0.1276672, 0.1701111, 0.2350185, 0.3343994, 0.4867242, 0.7203042, 1.628134", \
            "0.04832833, 0.05629967, 0.06936941, 0.09969706, 0.1275605, 0.1700594, 0.2349985, 0.3343935, 0.4867237, 0.7203006, 1.628134", \
            "0.05268637, 0.05928484, 0.0707142, 0.09922443, 0.1271779, 0.1699007, 0.2349385, 0.334382, 0.4867218, 0.7203068, 1.628136", \
            "0.06870061, 0.07383276, 0.08303186, 0.1070937, 0.1313413, 0.1707464, 0.2345657, 0.3343113, 0.4867131, 0.7203055, 1.628132", \
            "0.08639176, 0.09498537, 0.1080785, 0.134661, 0.1546488, 0.1880103, 0.2437668, 0.3360593, 0.4865886, 0.7203, 1.628127", \
            "0.1000955, 0.1096496, 0.124071, 0.1537244, 0.1780122, 0.2090647, 0.2599843, 0.3457782, 0.4883801, 0.7202666, 1.62812", \
            "0.1166858, 0.1275852, 0.143909, 0.1770166, 0.203684, 0.2402084, 0.28829, 0.3669094, 0.5000142, 0.7213649, 1.628131", \
            "0.1365883, 0.1491872, 0.1680191, 0.2058843, 0.2359854, 0.2765821, 0.3312431, 0.4048963, 0.5271686, 0.7345356, 1.628134", \
            "0.1605277, 0.1750358, 0.1968494, 0.2407723, 0.2754739, 0.3217616, 0.3829718, 0.4644148, 0.5775062, 0.7686053, 1.62808", \
            "0.1890946, 0.2055202, 0.2304615, 0.2812572, 0.3215485, 0.3750771, 0.4450532, 0.5362843, 0.6564527, 0.8322827, 1.639089");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.008071963, 0.009561538, 0.01206587, 0.0180102, 0.02356234, 0.0320804, 0.04517886, 0.06526374, 0.09607291, 0.1433963, 0.327287", \
            "0.00957446, 0.01075949, 0.01287555, 0.01828911, 0.02362448, 0.03209238, 0.04517702, 0.0652487, 0.09607695, 0.1433778, 0.3272459", \
            "0.01355265, 0.01496732, 0.01717622, 0.02170252, 0.02615346, 0.03354617, 0.04564601, 0.06526034, 0.09609204, 0.1433582, 0.3272332", \
            "0.01979739, 0.02160269, 0.02434722, 0.03008418, 0.03484617, 0.04137853, 0.05148785, 0.06856488, 0.09698096, 0.1433963, 0.3272895", \
            "0.03003503, 0.03247611, 0.03610903, 0.04345664, 0.04939002, 0.05752345, 0.06863675, 0.08379144, 0.107775, 0.1485706, 0.3272958", \
            "0.04598372, 0.04940522, 0.05443381, 0.06435855, 0.07214993, 0.08258144, 0.09649138, 0.1150466, 0.1399735, 0.1749269, 0.3329338", \
            "0.05725098, 0.06132392, 0.06729599, 0.07901031, 0.08812463, 0.1002004, 0.1160891, 0.1370146, 0.1647331, 0.2018318, 0.3474172", \
            "0.07127354, 0.07611369, 0.08320067, 0.0970575, 0.107779, 0.1218849, 0.1402506, 0.164121, 0.1952879, 0.236388, 0.3755834", \
            "0.0890849, 0.09484253, 0.103266, 0.1197003, 0.132378, 0.148981, 0.1704375, 0.1980099, 0.2335562, 0.2797691, 0.4231719", \
            "0.1118375, 0.1186952, 0.1287271, 0.1482729, 0.1633124, 0.1829528, 0.2082118, 0.2404215, 0.2814577, 0.334098, 0.4927161", \
            "0.1402178, 0.1483554, 0.1602737, 0.1834869, 0.2013138, 0.2245377, 0.2543058, 0.2920675, 0.3397804, 0.4002628, 0.5783835");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso1p_1__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.01410853;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.005362705;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.006718895;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.005442057;
    }
    cell_leakage_power : 0.007908046;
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
      capacitance : 0.001297059;
      rise_capacitance : 0.001289099;
      fall_capacitance : 0.001305019;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.00128508;
      rise_capacitance : 0.001289004;
      fall_capacitance : 0.001281155;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A|SLEEP)";
      max_capacitance : 0.125;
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
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.07201144, 0.08510888, 0.1012233, 0.1320821, 0.1571828, 0.1924071, 0.2419678, 0.3118128, 0.4103465, 0.5494207, 1.023002", \
            "0.08149646, 0.09455947, 0.1106705, 0.1415806, 0.1667203, 0.2019846, 0.2515726, 0.3214344, 0.4199654, 0.5590087, 1.032442", \
            "0.09136716, 0.104484, 0.1206229, 0.1515795, 0.1767591, 0.212057, 0.2616791, 0.3315657, 0.4301072, 0.569165, 1.042622", \
            "0.1062611, 0.1194252, 0.1355628, 0.1665529, 0.1917718, 0.2271294, 0.2768226, 0.3467636, 0.4453468, 0.5844347, 1.057927", \
            "0.1296602, 0.1430652, 0.159295, 0.1903133, 0.2155606, 0.250971, 0.3007319, 0.3707471, 0.4694042, 0.6085465, 1.081999", \
            "0.161821, 0.1758718, 0.1923752, 0.2234578, 0.2486948, 0.2841235, 0.3339338, 0.4040349, 0.502787, 0.642001, 1.115669", \
            "0.1815698, 0.1962467, 0.2130622, 0.2442554, 0.2694755, 0.3048814, 0.3546919, 0.4248076, 0.5236057, 0.6628789, 1.136622", \
            "0.203418, 0.2190119, 0.2362933, 0.2676925, 0.292908, 0.3282787, 0.3780537, 0.4481684, 0.5469766, 0.6862871, 1.159999", \
            "0.2270908, 0.2441999, 0.2623077, 0.2941236, 0.319346, 0.3546513, 0.404371, 0.4744511, 0.5732557, 0.7125859, 1.186476", \
            "0.2516647, 0.2708604, 0.2903622, 0.3230643, 0.3484109, 0.3836726, 0.4332765, 0.5032702, 0.6020366, 0.7413547, 1.215308", \
            "0.275376, 0.297078, 0.3186228, 0.3528909, 0.3785623, 0.4138698, 0.4633824, 0.5332493, 0.6318964, 0.7711654, 1.245096");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2457289, 0.2639359, 0.2830024, 0.3133346, 0.3345389, 0.3613433, 0.3956374, 0.4402591, 0.4994985, 0.5798142, 0.8459779", \
            "0.2516252, 0.2698247, 0.2888944, 0.3192346, 0.3404448, 0.3672534, 0.4015507, 0.4461786, 0.5054213, 0.5857404, 0.8519099", \
            "0.2612025, 0.279361, 0.2984007, 0.3287171, 0.3499208, 0.3767285, 0.4110286, 0.4556546, 0.5148964, 0.5952173, 0.8613892", \
            "0.2788622, 0.2970176, 0.3160424, 0.346342, 0.3675434, 0.3943548, 0.4286629, 0.4732993, 0.532549, 0.6128677, 0.8790307", \
            "0.3132653, 0.3315291, 0.3506433, 0.3810681, 0.4023526, 0.4292634, 0.4636857, 0.5084399, 0.5677727, 0.6481414, 0.9143235", \
            "0.3745567, 0.3931825, 0.4126136, 0.4434596, 0.4649686, 0.4921053, 0.5267515, 0.5717017, 0.6312087, 0.7117332, 0.9781597", \
            "0.4188641, 0.4379584, 0.4577522, 0.4889985, 0.5107517, 0.5381656, 0.5731108, 0.6183631, 0.6781291, 0.7588448, 1.025382", \
            "0.4729931, 0.4927088, 0.5130181, 0.5449481, 0.5671014, 0.5949442, 0.6302999, 0.6759007, 0.7360092, 0.8170695, 1.083971", \
            "0.5391254, 0.5598937, 0.5810799, 0.6140246, 0.6367125, 0.6650629, 0.7009137, 0.7470321, 0.8076395, 0.8890656, 1.156561", \
            "0.6190612, 0.6412854, 0.6637552, 0.6981931, 0.7216291, 0.7507471, 0.7873621, 0.8341958, 0.8953814, 0.9772009, 1.245297", \
            "0.7119641, 0.7360572, 0.7602823, 0.7968901, 0.8214329, 0.8516257, 0.8892648, 0.9370252, 0.9989608, 1.081363, 1.349948");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.0273075, 0.04275344, 0.06377532, 0.1064932, 0.1420921, 0.1924888, 0.2637224, 0.3643326, 0.5064187, 0.7070525, 1.390442", \
            "0.02747407, 0.04286452, 0.06383538, 0.1065097, 0.1420978, 0.1924878, 0.2637204, 0.3643334, 0.5064197, 0.7070542, 1.390444", \
            "0.02793007, 0.04321238, 0.0640751, 0.1066286, 0.1421669, 0.1925275, 0.2637397, 0.3643371, 0.5064195, 0.7070473, 1.390436", \
            "0.02855577, 0.04367061, 0.06439672, 0.1068213, 0.1423183, 0.1926423, 0.2638139, 0.3643846, 0.5064402, 0.7070599, 1.390439", \
            "0.03013546, 0.04486002, 0.06523719, 0.1072934, 0.1426572, 0.1928875, 0.2639993, 0.3645221, 0.5065294, 0.7071088, 1.390439", \
            "0.03362851, 0.04748958, 0.06705273, 0.1082942, 0.1433486, 0.1933895, 0.2644043, 0.3648636, 0.5068004, 0.7073061, 1.390512", \
            "0.03651124, 0.04980399, 0.06872093, 0.1092059, 0.1439553, 0.1937736, 0.2646923, 0.365113, 0.5070331, 0.7074931, 1.390587", \
            "0.04039629, 0.0530269, 0.07108749, 0.1105386, 0.1448359, 0.1943314, 0.2650538, 0.3654109, 0.5072998, 0.70775, 1.39077", \
            "0.04584141, 0.0579378, 0.07486751, 0.1126729, 0.1462348, 0.1951665, 0.2655406, 0.3657485, 0.5076192, 0.7080572, 1.390984", \
            "0.05263512, 0.0647164, 0.08060819, 0.1162715, 0.1486695, 0.1966346, 0.2663557, 0.3662022, 0.5079587, 0.7083948, 1.391293", \
            "0.06065887, 0.07333493, 0.08852276, 0.1218251, 0.1526402, 0.1991531, 0.2677538, 0.3669496, 0.5084189, 0.7087633, 1.391667");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.04884013, 0.06068378, 0.07401289, 0.09738714, 0.1153096, 0.1397146, 0.1734657, 0.2209451, 0.2887195, 0.3863474, 0.7293576", \
            "0.0488397, 0.06068497, 0.07401606, 0.09739165, 0.1153145, 0.1397114, 0.1734653, 0.2209484, 0.2887278, 0.3863386, 0.7293473", \
            "0.04884242, 0.0606921, 0.07402965, 0.09740994, 0.1153339, 0.1397286, 0.1734813, 0.220953, 0.2887195, 0.3863496, 0.7293576", \
            "0.04908629, 0.06089971, 0.07420448, 0.09754727, 0.1154508, 0.1398251, 0.1735478, 0.2210033, 0.2887583, 0.386369, 0.7293417", \
            "0.04978403, 0.06160843, 0.07492496, 0.09826962, 0.1161627, 0.1405201, 0.1741924, 0.2215477, 0.2891815, 0.3866454, 0.7294088", \
            "0.05197797, 0.06376162, 0.07702923, 0.1002286, 0.117996, 0.1421825, 0.1756357, 0.2227739, 0.2902198, 0.3875185, 0.7298681", \
            "0.05455656, 0.06618734, 0.0792783, 0.1022987, 0.1199837, 0.1440994, 0.1774538, 0.2244446, 0.2916129, 0.3885637, 0.7303794", \
            "0.05798886, 0.06953376, 0.0825186, 0.1054266, 0.1230339, 0.1469724, 0.1801137, 0.2268664, 0.2937541, 0.3903446, 0.7313521", \
            "0.0630719, 0.07466812, 0.08749343, 0.1099689, 0.1272679, 0.150919, 0.183765, 0.2301629, 0.2965942, 0.3928226, 0.7328811", \
            "0.06999294, 0.08182734, 0.09453936, 0.1165011, 0.1334281, 0.1566484, 0.1889927, 0.2347489, 0.3005272, 0.3960523, 0.7349819", \
            "0.07900471, 0.09129148, 0.1041192, 0.1256403, 0.1420701, 0.1646276, 0.1961862, 0.2410489, 0.305843, 0.4002184, 0.7374119");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.07630194, 0.08943965, 0.1056041, 0.1365532, 0.1617128, 0.1970013, 0.2466256, 0.3165336, 0.415123, 0.5542505, 1.028002", \
            "0.0857259, 0.0988211, 0.1149684, 0.1459481, 0.1711364, 0.2064562, 0.2561067, 0.3260327, 0.4246244, 0.5637342, 1.037289", \
            "0.09588319, 0.1090236, 0.1251896, 0.1562047, 0.181424, 0.2167727, 0.2664496, 0.3363938, 0.434993, 0.5740955, 1.047641", \
            "0.1111989, 0.1243705, 0.1405366, 0.171576, 0.1968296, 0.2322288, 0.2819703, 0.351967, 0.4506104, 0.5897607, 1.063399", \
            "0.1355773, 0.1489634, 0.1652002, 0.1962676, 0.2215401, 0.2569904, 0.3067922, 0.3768559, 0.4755628, 0.6147547, 1.088333", \
            "0.1693644, 0.1832903, 0.1997612, 0.2308721, 0.2561469, 0.2916144, 0.3414744, 0.4116222, 0.5104258, 0.6496868, 1.123423", \
            "0.1901339, 0.2046125, 0.2213478, 0.2525425, 0.2777998, 0.3132512, 0.3631169, 0.4332856, 0.5321365, 0.6714711, 1.145339", \
            "0.2131, 0.2283593, 0.245489, 0.2768541, 0.3021038, 0.3375225, 0.3873597, 0.4575345, 0.5564053, 0.6957822, 1.169648", \
            "0.2381404, 0.2546839, 0.2724852, 0.3041732, 0.3294181, 0.3647823, 0.4145708, 0.4847182, 0.5835915, 0.7229928, 1.197004", \
            "0.2641203, 0.2825396, 0.3015141, 0.333909, 0.3592355, 0.3945425, 0.4442281, 0.5143069, 0.613151, 0.7525535, 1.226663", \
            "0.2891245, 0.3098464, 0.3305864, 0.3642422, 0.3898039, 0.4251238, 0.4747163, 0.5446793, 0.6434273, 0.7827931, 1.256912");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.263436, 0.2819415, 0.3012729, 0.3319406, 0.353325, 0.3803069, 0.4147717, 0.4595538, 0.5189425, 0.5993973, 0.8658209", \
            "0.2697805, 0.2882703, 0.3076075, 0.3382937, 0.3596934, 0.3866916, 0.4211728, 0.4659762, 0.5253848, 0.605859, 0.8723118", \
            "0.2784488, 0.2968739, 0.3161705, 0.34683, 0.3682239, 0.3952255, 0.4297144, 0.4745227, 0.5339385, 0.6144233, 0.8809038", \
            "0.2941213, 0.3125032, 0.3317617, 0.3623883, 0.3837764, 0.4107808, 0.4452802, 0.4901035, 0.5495345, 0.6300256, 0.8964957", \
            "0.3240784, 0.3425204, 0.3618369, 0.3925586, 0.4140175, 0.4411089, 0.4757093, 0.5206314, 0.5801362, 0.6606806, 0.9272274", \
            "0.3768128, 0.3955536, 0.415153, 0.4462609, 0.4679294, 0.4952374, 0.5300555, 0.5751786, 0.6348616, 0.7155571, 0.9822955", \
            "0.4153105, 0.4344585, 0.4544211, 0.485959, 0.5078894, 0.5354897, 0.570619, 0.6160506, 0.6759918, 0.7568732, 1.023736", \
            "0.4633031, 0.4829469, 0.5033593, 0.5355736, 0.5579248, 0.5859858, 0.6215817, 0.6674269, 0.7277503, 0.8089748, 1.076174", \
            "0.523292, 0.5436699, 0.5647951, 0.5979925, 0.6209224, 0.6495849, 0.6857693, 0.7322191, 0.7931139, 0.8747842, 1.142536", \
            "0.5978368, 0.6192237, 0.6413106, 0.6758238, 0.6995261, 0.7290096, 0.7660573, 0.8133543, 0.8749985, 0.9572034, 1.225608", \
            "0.6869874, 0.7097694, 0.7331715, 0.7694561, 0.7941789, 0.8247562, 0.8629321, 0.9113231, 0.9739321, 1.056909, 1.326018");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02765128, 0.04310048, 0.06410836, 0.1067948, 0.1423752, 0.1927507, 0.2639673, 0.3645657, 0.5066342, 0.7072576, 1.390629", \
            "0.02775842, 0.04317079, 0.06414097, 0.106798, 0.1423736, 0.192749, 0.2639642, 0.3645632, 0.5066336, 0.7072493, 1.390628", \
            "0.02815946, 0.04346431, 0.06434238, 0.1068954, 0.1424304, 0.1927784, 0.2639777, 0.3645652, 0.5066327, 0.7072546, 1.390632", \
            "0.02868267, 0.04385204, 0.06461581, 0.1070677, 0.1425683, 0.1928846, 0.2640485, 0.3646124, 0.5066552, 0.7072627, 1.390633", \
            "0.03005465, 0.04488358, 0.06535072, 0.1074811, 0.1428723, 0.1931113, 0.2642155, 0.3647447, 0.5067445, 0.7073142, 1.390643", \
            "0.03308716, 0.04715959, 0.06691182, 0.1083588, 0.1434889, 0.1935718, 0.264612, 0.3650759, 0.5070114, 0.7075083, 1.390692", \
            "0.03568625, 0.04921224, 0.06837694, 0.1091534, 0.1440232, 0.1939215, 0.2648822, 0.3653255, 0.5072446, 0.7076971, 1.390798", \
            "0.03908749, 0.05200589, 0.07042816, 0.1103091, 0.1447911, 0.1944185, 0.2652151, 0.3656066, 0.5075111, 0.7079621, 1.390971", \
            "0.04398194, 0.05626613, 0.07363429, 0.1121005, 0.145968, 0.1951366, 0.2656561, 0.3659336, 0.5078279, 0.7082671, 1.391201", \
            "0.05023828, 0.06232161, 0.07862534, 0.1151399, 0.1480045, 0.1963623, 0.2663501, 0.3663481, 0.5081584, 0.7086127, 1.391517", \
            "0.0576138, 0.0700808, 0.08556244, 0.119835, 0.1513103, 0.1984397, 0.2675089, 0.3669906, 0.5085907, 0.7089842, 1.391906");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.04883957, 0.06068384, 0.07401108, 0.0973767, 0.1152991, 0.1397027, 0.1734596, 0.2209484, 0.2887133, 0.3863522, 0.7293334", \
            "0.04884014, 0.06068461, 0.07401237, 0.0973786, 0.1153037, 0.1397045, 0.1734649, 0.2209418, 0.2887182, 0.3863329, 0.7293334", \
            "0.04884085, 0.06068929, 0.07402222, 0.09739472, 0.1153181, 0.1397213, 0.1734711, 0.2209565, 0.2887181, 0.3863543, 0.7293223", \
            "0.0490027, 0.06081719, 0.07413011, 0.09748195, 0.115392, 0.1397798, 0.1735177, 0.2209841, 0.2887558, 0.3863531, 0.7293618", \
            "0.04949903, 0.06135988, 0.07469994, 0.0980684, 0.1159736, 0.1403363, 0.1740154, 0.2214079, 0.2890759, 0.386561, 0.7293831", \
            "0.05111655, 0.06307184, 0.07646036, 0.09976942, 0.1175856, 0.141816, 0.1753289, 0.2225227, 0.2900025, 0.3873142, 0.7297429", \
            "0.05295134, 0.06498806, 0.0783796, 0.1016731, 0.1194564, 0.1436471, 0.1770694, 0.2241144, 0.2913254, 0.3882947, 0.7301684", \
            "0.05535221, 0.06748348, 0.08099041, 0.104433, 0.1222731, 0.1464152, 0.1797072, 0.2265379, 0.2934516, 0.3900344, 0.7310621", \
            "0.05869681, 0.07107307, 0.08478146, 0.1083741, 0.1261829, 0.1502518, 0.1833971, 0.2299681, 0.2964444, 0.3925777, 0.7324454", \
            "0.06336083, 0.07603739, 0.08997512, 0.1137357, 0.1315772, 0.1555923, 0.188562, 0.2347273, 0.3006478, 0.3960695, 0.7344846", \
            "0.06988615, 0.0829283, 0.0971005, 0.1210009, 0.1388388, 0.162745, 0.1954435, 0.2411306, 0.3063194, 0.4007206, 0.7370787");
        }
      }
    }
  }
}

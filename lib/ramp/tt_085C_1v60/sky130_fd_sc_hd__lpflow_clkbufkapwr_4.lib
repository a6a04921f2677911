/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A";
      value : 0.0145955;
    }
    leakage_power () {
      when : "A";
      value : 0.01198769;
    }
    cell_leakage_power : 0.01329159;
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
      capacitance : 0.001867419;
      rise_capacitance : 0.002024384;
      fall_capacitance : 0.001710455;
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
            "0.1073142, 0.1164339, 0.1287633, 0.1526898, 0.1724805, 0.201255, 0.2441704, 0.3093562, 0.4091877, 0.5625687, 1.161364", \
            "0.1132917, 0.1224104, 0.1347389, 0.1586669, 0.1784639, 0.2072477, 0.2501739, 0.3153642, 0.4152111, 0.5685916, 1.167317", \
            "0.1219814, 0.1310985, 0.1434213, 0.1673328, 0.1871241, 0.215911, 0.2588469, 0.3240508, 0.4239086, 0.5772904, 1.175996", \
            "0.138532, 0.1476398, 0.1599371, 0.1837921, 0.2035568, 0.2323351, 0.2752848, 0.3405164, 0.4404062, 0.5938175, 1.192594", \
            "0.170332, 0.17939, 0.1916284, 0.2154076, 0.2351421, 0.2639098, 0.3068786, 0.3721579, 0.4721103, 0.6255819, 1.224416", \
            "0.2213953, 0.2314322, 0.2444952, 0.2690445, 0.2889752, 0.3178002, 0.3607564, 0.4260253, 0.5259996, 0.6795182, 1.278484", \
            "0.2531495, 0.2642028, 0.2782317, 0.3038382, 0.3242625, 0.3534681, 0.3965806, 0.4617928, 0.5617055, 0.7151982, 1.314168", \
            "0.2885776, 0.300915, 0.3162825, 0.3433747, 0.3644239, 0.3940579, 0.4374283, 0.5028656, 0.6027068, 0.7561061, 1.354998", \
            "0.3282852, 0.3421597, 0.3592962, 0.3885282, 0.4104959, 0.4407977, 0.4844914, 0.5499415, 0.6499699, 0.8033495, 1.402044", \
            "0.3721988, 0.3878486, 0.4071595, 0.439396, 0.4627391, 0.4940809, 0.538352, 0.6039155, 0.7038022, 0.8573034, 1.455853", \
            "0.4186484, 0.436244, 0.4580489, 0.4941169, 0.5194628, 0.5523957, 0.5976404, 0.6635143, 0.7632852, 0.9165656, 1.51521");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1318877, 0.140861, 0.1527715, 0.1748532, 0.1921451, 0.216124, 0.2503225, 0.3006434, 0.376584, 0.4927475, 0.9459147", \
            "0.1387322, 0.1477044, 0.1596171, 0.1817087, 0.1990095, 0.2229978, 0.2572051, 0.3075306, 0.3834699, 0.4996332, 0.952685", \
            "0.1487222, 0.1576883, 0.1695925, 0.1916757, 0.2089779, 0.2329723, 0.2671879, 0.317523, 0.3934718, 0.5096434, 0.9626613", \
            "0.1677309, 0.1766871, 0.1885704, 0.2106168, 0.2279083, 0.2519053, 0.286134, 0.3364873, 0.4124541, 0.5286476, 0.9817099", \
            "0.204284, 0.2132102, 0.2250434, 0.2470179, 0.2642885, 0.2882888, 0.3225438, 0.3729361, 0.4489466, 0.5651821, 1.01836", \
            "0.271595, 0.2805848, 0.2924485, 0.3144488, 0.3317436, 0.3557838, 0.3900933, 0.4405486, 0.5166237, 0.6329212, 1.086171", \
            "0.3193837, 0.3292067, 0.3418951, 0.3648044, 0.3824222, 0.4066649, 0.4410802, 0.4915709, 0.5676479, 0.6839455, 1.137245", \
            "0.3753389, 0.3861935, 0.400064, 0.4245366, 0.4430389, 0.4681337, 0.5032181, 0.5539403, 0.6299884, 0.7462092, 1.199437", \
            "0.4415853, 0.4536804, 0.4690585, 0.495682, 0.5153153, 0.5414738, 0.5774561, 0.6289573, 0.7054707, 0.8215761, 1.274537", \
            "0.5197624, 0.5332957, 0.5504879, 0.5799385, 0.6011624, 0.6288064, 0.6660497, 0.7184079, 0.7953089, 0.9118918, 1.364532", \
            "0.6092709, 0.6243841, 0.643623, 0.6764534, 0.6997842, 0.7294859, 0.7684854, 0.8221218, 0.8996266, 1.016189, 1.469163");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02751854, 0.03450696, 0.04537285, 0.07041736, 0.09408061, 0.1313299, 0.1899437, 0.2815639, 0.4236715, 0.6429579, 1.50017", \
            "0.02751821, 0.03450704, 0.04537497, 0.07041787, 0.0940802, 0.1313265, 0.1899416, 0.2815611, 0.4236713, 0.642955, 1.500174", \
            "0.02751817, 0.03450807, 0.04537759, 0.07042587, 0.09408735, 0.1313322, 0.189945, 0.2815598, 0.4236756, 0.642959, 1.500177", \
            "0.02752038, 0.03451561, 0.04540026, 0.07046132, 0.09411723, 0.1313515, 0.189952, 0.2815642, 0.4236763, 0.6429524, 1.500164", \
            "0.02778594, 0.03477157, 0.0456345, 0.07063515, 0.09424312, 0.1314259, 0.1899861, 0.2815764, 0.4236774, 0.6429572, 1.500175", \
            "0.03331507, 0.03969293, 0.04972911, 0.07331746, 0.09610422, 0.1325165, 0.1904781, 0.2817397, 0.4237101, 0.6429645, 1.500165", \
            "0.03796822, 0.04431348, 0.05399885, 0.07684606, 0.09905446, 0.1346565, 0.191794, 0.2823575, 0.4238564, 0.6429774, 1.500163", \
            "0.04364714, 0.05021394, 0.05969152, 0.08156321, 0.1029417, 0.1376909, 0.1939432, 0.283612, 0.4245374, 0.6431928, 1.500173", \
            "0.05052174, 0.05760488, 0.06718357, 0.08812134, 0.1084666, 0.1418942, 0.1968247, 0.2855436, 0.4256025, 0.6438448, 1.500168", \
            "0.05877077, 0.06662853, 0.07675571, 0.09711124, 0.1163202, 0.1480557, 0.201064, 0.2880767, 0.4272163, 0.6447603, 1.50058", \
            "0.06836768, 0.07720622, 0.08828929, 0.1087975, 0.1270002, 0.1568292, 0.207337, 0.2919252, 0.4292341, 0.6460765, 1.501234");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02759031, 0.0334908, 0.04201979, 0.06034655, 0.07684259, 0.1021846, 0.1417943, 0.2042551, 0.3025256, 0.4558683, 1.059183", \
            "0.02759006, 0.03349073, 0.04202008, 0.06034598, 0.07683863, 0.1021795, 0.1417933, 0.2042538, 0.3025305, 0.4558658, 1.059183", \
            "0.02758983, 0.03349141, 0.04202297, 0.06035275, 0.07684563, 0.1021841, 0.1417946, 0.2042546, 0.3025256, 0.4558701, 1.059163", \
            "0.02759061, 0.0334964, 0.04203888, 0.06038317, 0.07687548, 0.1022057, 0.1418045, 0.2042588, 0.3025255, 0.4558722, 1.059181", \
            "0.02760972, 0.03353968, 0.04211622, 0.06048641, 0.07696797, 0.1022751, 0.1418466, 0.2042756, 0.3025298, 0.4558673, 1.059185", \
            "0.02914747, 0.03480885, 0.04312185, 0.06120015, 0.07752277, 0.1026657, 0.1420815, 0.2043938, 0.302582, 0.4558854, 1.059166", \
            "0.03344928, 0.03911558, 0.04713744, 0.06426622, 0.07991336, 0.1043339, 0.1430778, 0.2048985, 0.3027852, 0.4559336, 1.059187", \
            "0.03884644, 0.04479447, 0.05288962, 0.06976004, 0.08502137, 0.1087396, 0.1463794, 0.2069264, 0.3036955, 0.4561887, 1.059172", \
            "0.04558431, 0.05198013, 0.06040122, 0.07706509, 0.09183427, 0.1148312, 0.1515885, 0.2108938, 0.3061823, 0.4574279, 1.059205", \
            "0.053895, 0.06086984, 0.06989137, 0.08676816, 0.101101, 0.1231792, 0.1585317, 0.2162238, 0.3100981, 0.4597328, 1.059689", \
            "0.06377709, 0.07141343, 0.08124068, 0.0989123, 0.1130797, 0.1343062, 0.1680563, 0.2235344, 0.3149987, 0.4631228, 1.060912");
        }
      }
    }
  }
}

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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    always_on : "true";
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
      capacitance : 0.001905304;
      rise_capacitance : 0.001958182;
      fall_capacitance : 0.001852426;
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
            "0.107314, 0.1164337, 0.1287629, 0.1526887, 0.1724785, 0.2012501, 0.2441584, 0.3093212, 0.4091083, 0.5624121, 1.161141", \
            "0.1132917, 0.1224104, 0.1347388, 0.1586668, 0.1784636, 0.2072469, 0.2501715, 0.3153585, 0.4151924, 0.5685304, 1.16688", \
            "0.1219814, 0.1310984, 0.1434212, 0.1673328, 0.187124, 0.2159108, 0.2588463, 0.3240492, 0.4239031, 0.5772727, 1.175819", \
            "0.1385321, 0.1476399, 0.1599372, 0.1837921, 0.2035569, 0.2323351, 0.2752847, 0.340516, 0.4404047, 0.5938131, 1.192531", \
            "0.170332, 0.17939, 0.1916284, 0.2154076, 0.2351421, 0.2639098, 0.3068786, 0.3721578, 0.4721099, 0.6255814, 1.224389", \
            "0.2213954, 0.2314321, 0.2444953, 0.2690445, 0.2889752, 0.3178003, 0.3607565, 0.4260254, 0.5259996, 0.679518, 1.278477", \
            "0.2531495, 0.2642028, 0.2782317, 0.3038382, 0.3242626, 0.3534678, 0.3965806, 0.4617928, 0.5617055, 0.715198, 1.314164", \
            "0.2885776, 0.3009152, 0.3162825, 0.3433747, 0.364424, 0.3940582, 0.4374287, 0.5028657, 0.602706, 0.7561062, 1.354996", \
            "0.3282855, 0.3421601, 0.3592965, 0.3885287, 0.4104963, 0.4407982, 0.4844921, 0.5499425, 0.6499703, 0.8033506, 1.402043", \
            "0.3721986, 0.3878484, 0.4071593, 0.4393958, 0.4627388, 0.4940805, 0.5383518, 0.6039151, 0.7038028, 0.857301, 1.455852", \
            "0.4186484, 0.4362439, 0.458049, 0.4941167, 0.5194626, 0.5523957, 0.5976404, 0.663514, 0.7632847, 0.9165658, 1.51521");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1318876, 0.1408608, 0.1527712, 0.1748523, 0.1921433, 0.2161194, 0.2503101, 0.3006046, 0.376475, 0.4924913, 0.9452529", \
            "0.1387324, 0.1477044, 0.159617, 0.1817086, 0.1990092, 0.2229972, 0.2572031, 0.3075254, 0.3834517, 0.4995722, 0.952091", \
            "0.1487222, 0.1576883, 0.1695925, 0.1916757, 0.2089778, 0.2329721, 0.2671874, 0.3175217, 0.3934671, 0.5096273, 0.9624728", \
            "0.167731, 0.1766872, 0.1885705, 0.2106169, 0.2279084, 0.2519053, 0.286134, 0.3364871, 0.412453, 0.5286437, 0.9816516", \
            "0.204284, 0.2132102, 0.2250434, 0.2470179, 0.2642885, 0.2882888, 0.3225437, 0.372936, 0.4489463, 0.5651811, 1.018348", \
            "0.2715951, 0.2805849, 0.2924486, 0.3144489, 0.3317437, 0.3557839, 0.3900934, 0.4405487, 0.5166237, 0.6329212, 1.086167", \
            "0.3193839, 0.3292066, 0.3418951, 0.3648044, 0.3824222, 0.4066649, 0.4410802, 0.491571, 0.567648, 0.6839451, 1.137245", \
            "0.375339, 0.3861936, 0.4000643, 0.4245366, 0.4430391, 0.4681338, 0.5032181, 0.5539403, 0.6299891, 0.7462094, 1.199436", \
            "0.4415857, 0.453681, 0.4690592, 0.4956826, 0.515316, 0.5414742, 0.5774567, 0.6289581, 0.7054714, 0.8215764, 1.274537", \
            "0.519762, 0.5332951, 0.5504874, 0.5799381, 0.6011618, 0.6288055, 0.6660491, 0.7184073, 0.7953086, 0.9118899, 1.364531", \
            "0.6092709, 0.6243841, 0.643623, 0.6764535, 0.6997845, 0.7294858, 0.7684855, 0.8221218, 0.8996265, 1.016188, 1.469163");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02751853, 0.03450696, 0.04537285, 0.07041735, 0.09408062, 0.1313299, 0.1899438, 0.281564, 0.423672, 0.6429598, 1.500176", \
            "0.0275193, 0.03450704, 0.04537497, 0.07041787, 0.0940802, 0.1313265, 0.1899416, 0.2815611, 0.4236712, 0.6429547, 1.500174", \
            "0.02751817, 0.03450807, 0.04537759, 0.07042587, 0.09408735, 0.1313322, 0.189945, 0.2815598, 0.4236756, 0.642959, 1.500177", \
            "0.02752038, 0.03451561, 0.04540026, 0.07046132, 0.09411723, 0.1313515, 0.189952, 0.2815642, 0.4236763, 0.6429524, 1.500164", \
            "0.02778594, 0.03477157, 0.0456345, 0.07063515, 0.09424312, 0.1314259, 0.1899861, 0.2815764, 0.4236774, 0.6429572, 1.500175", \
            "0.03331438, 0.03969389, 0.04972917, 0.0733179, 0.09610472, 0.1325162, 0.1904781, 0.2817397, 0.4237101, 0.6429645, 1.500165", \
            "0.03796867, 0.04431377, 0.05399929, 0.07684576, 0.09905362, 0.1346554, 0.1917937, 0.2823576, 0.4238564, 0.6429774, 1.500163", \
            "0.04364742, 0.05021479, 0.05969132, 0.08156306, 0.1029426, 0.1376919, 0.1939428, 0.2836117, 0.4245326, 0.6431938, 1.500173", \
            "0.05052192, 0.05760448, 0.06718399, 0.08812015, 0.1084678, 0.141893, 0.1968233, 0.2855434, 0.4256025, 0.6438406, 1.500168", \
            "0.05877084, 0.06662876, 0.07675554, 0.09711134, 0.1163192, 0.1480548, 0.2010631, 0.2880767, 0.4272194, 0.6447599, 1.500581", \
            "0.06836761, 0.0772062, 0.08828921, 0.1087985, 0.1269992, 0.1568282, 0.2073359, 0.2919288, 0.4292291, 0.6460765, 1.501232");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02759032, 0.0334908, 0.04201979, 0.06034655, 0.07684259, 0.1021846, 0.1417944, 0.2042558, 0.3025263, 0.4558631, 1.059185", \
            "0.02759095, 0.03349073, 0.04202008, 0.06034598, 0.07683863, 0.1021795, 0.1417933, 0.2042538, 0.3025305, 0.4558661, 1.059185", \
            "0.02758983, 0.03349141, 0.04202297, 0.06035275, 0.07684563, 0.1021841, 0.1417947, 0.2042546, 0.3025255, 0.45587, 1.059165", \
            "0.02759061, 0.0334964, 0.04203888, 0.06038317, 0.07687548, 0.1022057, 0.1418045, 0.2042588, 0.3025255, 0.4558722, 1.059182", \
            "0.02760972, 0.03353968, 0.04211622, 0.06048641, 0.07696797, 0.1022751, 0.1418466, 0.2042756, 0.3025298, 0.4558673, 1.059185", \
            "0.02914735, 0.03480886, 0.04312186, 0.06120015, 0.07752281, 0.1026657, 0.1420815, 0.2043938, 0.302582, 0.4558854, 1.059166", \
            "0.03344885, 0.03911559, 0.04713757, 0.06426681, 0.07991362, 0.1043329, 0.1430778, 0.2048985, 0.3027852, 0.4559336, 1.059187", \
            "0.03884656, 0.04479489, 0.05289039, 0.06976002, 0.08502003, 0.1087381, 0.1463787, 0.2069262, 0.3036975, 0.4561886, 1.059172", \
            "0.04558424, 0.05198014, 0.06040094, 0.07706475, 0.09183613, 0.1148303, 0.1515864, 0.210895, 0.3061823, 0.4574289, 1.059205", \
            "0.0538952, 0.06087026, 0.06989126, 0.08676863, 0.1011004, 0.1231789, 0.1585324, 0.216224, 0.3101037, 0.4597332, 1.05969", \
            "0.06377712, 0.07141342, 0.08124061, 0.09891266, 0.1130801, 0.1343054, 0.1680585, 0.2235321, 0.3149977, 0.4631242, 1.060913");
        }
      }
    }
  }
}

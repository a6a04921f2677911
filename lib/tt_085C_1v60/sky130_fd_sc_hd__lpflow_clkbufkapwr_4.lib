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
      capacitance : 0.00190532;
      rise_capacitance : 0.001958199;
      fall_capacitance : 0.00185244;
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
            "0.1073141, 0.1164338, 0.1287631, 0.1526895, 0.17248, 0.2012528, 0.244165, 0.3093387, 0.4091516, 0.5624586, 1.161018", \
            "0.1132917, 0.1224104, 0.1347389, 0.158667, 0.178464, 0.2072479, 0.2501738, 0.3153638, 0.4152046, 0.5685586, 1.166987", \
            "0.1219814, 0.1310984, 0.1434213, 0.1673327, 0.1871239, 0.2159109, 0.2588469, 0.3240512, 0.4239083, 0.577286, 1.175901", \
            "0.1385321, 0.1476399, 0.1599372, 0.1837921, 0.2035569, 0.232335, 0.2752847, 0.3405169, 0.4404057, 0.5938166, 1.192549", \
            "0.170332, 0.17939, 0.1916284, 0.2154076, 0.235142, 0.2639095, 0.3068784, 0.3721581, 0.4721088, 0.6255818, 1.224416", \
            "0.2213954, 0.2314322, 0.2444953, 0.2690444, 0.2889753, 0.3177999, 0.3607556, 0.4260241, 0.5259982, 0.6795153, 1.278468", \
            "0.2531495, 0.2642026, 0.2782317, 0.3038381, 0.3242625, 0.3534678, 0.3965799, 0.4617917, 0.5617033, 0.7151964, 1.314151", \
            "0.2885776, 0.3009152, 0.3162825, 0.3433747, 0.3644238, 0.3940576, 0.4374276, 0.5028648, 0.6027047, 0.7561014, 1.354984", \
            "0.3282855, 0.3421602, 0.3592966, 0.3885286, 0.4104962, 0.4407977, 0.4844914, 0.5499415, 0.6499687, 0.8033461, 1.402031", \
            "0.3721986, 0.3878483, 0.4071593, 0.4393958, 0.4627387, 0.4940804, 0.5383511, 0.6039139, 0.7038013, 0.8572999, 1.455844", \
            "0.4186484, 0.436244, 0.458049, 0.494117, 0.5194626, 0.5523955, 0.5976398, 0.6635138, 0.7632837, 0.9165641, 1.515202");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1318877, 0.140861, 0.1527713, 0.1748535, 0.1921455, 0.2161237, 0.250319, 0.3006269, 0.3765255, 0.4925654, 0.9455342", \
            "0.1387323, 0.1477045, 0.1596172, 0.1817091, 0.1990101, 0.2229988, 0.2572063, 0.307533, 0.3834687, 0.4996134, 0.9523738", \
            "0.1487223, 0.1576882, 0.1695926, 0.1916759, 0.2089782, 0.2329728, 0.267189, 0.3175255, 0.3934749, 0.5096462, 0.9625836", \
            "0.167731, 0.1766872, 0.1885706, 0.210617, 0.2279086, 0.2519056, 0.2861346, 0.3364885, 0.4124571, 0.5286527, 0.9817094", \
            "0.2042841, 0.2132102, 0.2250434, 0.2470179, 0.2642886, 0.2882888, 0.3225437, 0.3729361, 0.4489474, 0.5651836, 1.018352", \
            "0.2715951, 0.280585, 0.2924485, 0.3144487, 0.3317437, 0.3557838, 0.390093, 0.4405484, 0.5166237, 0.6329205, 1.086185", \
            "0.3193837, 0.3292067, 0.3418952, 0.3648044, 0.3824221, 0.4066647, 0.4410799, 0.4915703, 0.5676462, 0.6839435, 1.13724", \
            "0.375339, 0.3861937, 0.4000641, 0.4245367, 0.4430391, 0.4681337, 0.5032178, 0.5539394, 0.6299869, 0.7462064, 1.199427", \
            "0.4415857, 0.4536808, 0.4690593, 0.4956825, 0.5153161, 0.5414742, 0.5774564, 0.6289573, 0.7054699, 0.8215731, 1.274527", \
            "0.519762, 0.5332952, 0.5504875, 0.579938, 0.6011622, 0.6288058, 0.666049, 0.7184067, 0.7953073, 0.9118887, 1.364519", \
            "0.6092709, 0.6243842, 0.643623, 0.6764534, 0.6997843, 0.7294863, 0.7684852, 0.8221213, 0.8996254, 1.016186, 1.469155");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02752001, 0.03450626, 0.04537408, 0.07041623, 0.09407958, 0.1313287, 0.1899423, 0.2815603, 0.4236705, 0.6429543, 1.500164", \
            "0.02751972, 0.03450774, 0.04537404, 0.07041712, 0.09407901, 0.1313274, 0.189943, 0.2815618, 0.4236731, 0.6429578, 1.50016", \
            "0.0275191, 0.03450764, 0.04537773, 0.07042521, 0.09408534, 0.1313304, 0.1899418, 0.2815615, 0.423674, 0.6429558, 1.500163", \
            "0.02751985, 0.03451545, 0.04539993, 0.07045966, 0.0941172, 0.1313493, 0.1899516, 0.281564, 0.4236734, 0.6429564, 1.50017", \
            "0.02778564, 0.03477183, 0.04563476, 0.07063489, 0.09424275, 0.1314249, 0.1899856, 0.2815739, 0.4236733, 0.6429538, 1.500163", \
            "0.03331524, 0.03969381, 0.0497279, 0.07331806, 0.09610357, 0.1325148, 0.1904769, 0.2817394, 0.4237104, 0.6429604, 1.500172", \
            "0.03796854, 0.04431356, 0.05399993, 0.07684519, 0.09905423, 0.1346538, 0.191794, 0.2823557, 0.4238525, 0.642969, 1.50017", \
            "0.04364748, 0.05021394, 0.05969168, 0.08156333, 0.102941, 0.1376907, 0.1939419, 0.2836119, 0.424533, 0.6431976, 1.50016", \
            "0.0505213, 0.05760534, 0.06718329, 0.08811997, 0.1084659, 0.1418929, 0.1968228, 0.2855421, 0.4256004, 0.6438425, 1.500164", \
            "0.05877052, 0.06662778, 0.07675536, 0.09711018, 0.1163187, 0.1480532, 0.2010643, 0.2880745, 0.4272182, 0.6447551, 1.500569", \
            "0.06836723, 0.07720585, 0.0882891, 0.108797, 0.126999, 0.1568277, 0.2073335, 0.2919258, 0.4292292, 0.6460758, 1.501228");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02759077, 0.03349049, 0.04201797, 0.06034692, 0.07684155, 0.1021824, 0.1417935, 0.2042542, 0.302527, 0.45586, 1.059157", \
            "0.02759076, 0.03349047, 0.0420198, 0.06034445, 0.07683869, 0.102179, 0.1417906, 0.2042529, 0.3025259, 0.4558675, 1.05917", \
            "0.02759087, 0.03349138, 0.04202316, 0.06035167, 0.07684303, 0.1021832, 0.1417903, 0.2042528, 0.3025214, 0.455867, 1.059173", \
            "0.02759127, 0.03349591, 0.04203798, 0.06038246, 0.07687202, 0.1022053, 0.1418021, 0.2042574, 0.3025235, 0.4558645, 1.059157", \
            "0.02761033, 0.03353952, 0.04211607, 0.06048691, 0.0769682, 0.1022742, 0.1418433, 0.2042721, 0.3025332, 0.4558636, 1.059166", \
            "0.02914795, 0.0348087, 0.0431225, 0.06119981, 0.07752109, 0.1026637, 0.1420806, 0.2043936, 0.3025795, 0.4558795, 1.059158", \
            "0.03344881, 0.03911506, 0.04713726, 0.06426527, 0.07991436, 0.1043303, 0.1430743, 0.2048998, 0.3027782, 0.4559364, 1.059173", \
            "0.03884644, 0.04479434, 0.05289016, 0.06975996, 0.08502036, 0.1087409, 0.1463746, 0.2069278, 0.3036891, 0.4561835, 1.059162", \
            "0.04558406, 0.05198013, 0.06040108, 0.07706533, 0.09183624, 0.114828, 0.1515821, 0.2108946, 0.3061769, 0.4574244, 1.059188", \
            "0.05389502, 0.06087018, 0.06989105, 0.0867678, 0.1010997, 0.123178, 0.1585292, 0.2162223, 0.3100932, 0.4597203, 1.059678", \
            "0.06377701, 0.07141344, 0.08124036, 0.09891231, 0.1130793, 0.1343031, 0.1680568, 0.2235297, 0.3149904, 0.4631209, 1.060904");
        }
      }
    }
  }
}

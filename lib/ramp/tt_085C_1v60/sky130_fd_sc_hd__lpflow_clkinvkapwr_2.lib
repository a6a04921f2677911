/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A";
      value : 0.00416662;
    }
    leakage_power () {
      when : "A";
      value : 0.009777573;
    }
    cell_leakage_power : 0.006972097;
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
      capacitance : 0.004565026;
      rise_capacitance : 0.005099197;
      fall_capacitance : 0.004030855;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.35;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01904001, 0.02550566, 0.03504539, 0.05601768, 0.07480552, 0.1030106, 0.1454169, 0.2092326, 0.3053099, 0.4499671, 0.9960125", \
            "0.02590703, 0.03226146, 0.0418811, 0.06303082, 0.08190838, 0.1101894, 0.1526575, 0.2165181, 0.3126165, 0.4572901, 1.003283", \
            "0.03548781, 0.04251326, 0.05202235, 0.07320735, 0.09214388, 0.1204903, 0.1630206, 0.2269336, 0.3230811, 0.4677916, 1.013713", \
            "0.04837834, 0.05887597, 0.07112652, 0.09250839, 0.1114416, 0.1398257, 0.1824134, 0.2463893, 0.3425918, 0.4873524, 1.033362", \
            "0.06598282, 0.08151736, 0.09949226, 0.1284319, 0.1483158, 0.176626, 0.2192026, 0.2832082, 0.3794622, 0.5242753, 1.0704", \
            "0.08887837, 0.1117518, 0.1382533, 0.1806008, 0.2092971, 0.2441641, 0.2876314, 0.351537, 0.4477564, 0.5925815, 1.138786", \
            "0.1029658, 0.1306122, 0.1628198, 0.2143297, 0.2491297, 0.2912184, 0.3419489, 0.4064212, 0.5025485, 0.6473251, 1.193513", \
            "0.118872, 0.1519817, 0.1908827, 0.2533731, 0.2955768, 0.3464776, 0.4075249, 0.4807339, 0.576881, 0.7215427, 1.267638", \
            "0.137206, 0.1765812, 0.223336, 0.2990431, 0.3503056, 0.4120754, 0.4859279, 0.5740118, 0.6793825, 0.8238515, 1.369701", \
            "0.1584883, 0.2049896, 0.2608388, 0.3522562, 0.4145072, 0.4896111, 0.5793033, 0.6859021, 0.8126137, 0.9652867, 1.510689", \
            "0.1827058, 0.2370586, 0.3030495, 0.4123873, 0.4874508, 0.5783246, 0.6869604, 0.8158814, 0.9685244, 1.149659, 1.700203");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.02269071, 0.03013601, 0.04111651, 0.06507339, 0.08645515, 0.1185112, 0.1666759, 0.2391162, 0.3481958, 0.5124288, 1.132136", \
            "0.02772378, 0.03523362, 0.04645784, 0.07079131, 0.09234833, 0.1245486, 0.1728248, 0.2453625, 0.3544753, 0.5187176, 1.138418", \
            "0.03564979, 0.04351447, 0.05469725, 0.07920754, 0.1009068, 0.1332478, 0.1816457, 0.2542802, 0.3634738, 0.5277716, 1.14749", \
            "0.04616823, 0.0572746, 0.07080634, 0.09544859, 0.1172117, 0.1496724, 0.1982079, 0.2709706, 0.3802712, 0.5446523, 1.164493", \
            "0.05963765, 0.07526914, 0.09425351, 0.1261913, 0.1488179, 0.1812155, 0.2297942, 0.302655, 0.4120684, 0.5765552, 1.196557", \
            "0.07556894, 0.09761938, 0.1243132, 0.1690423, 0.2004769, 0.23955, 0.2890229, 0.361748, 0.471147, 0.6356822, 1.255828", \
            "0.08431654, 0.1105735, 0.1423423, 0.1955002, 0.2327919, 0.2790679, 0.3361323, 0.409459, 0.518697, 0.6831627, 1.303303", \
            "0.09308332, 0.124248, 0.1619751, 0.225079, 0.2692932, 0.3240799, 0.3915099, 0.474214, 0.5834092, 0.747661, 1.36765", \
            "0.1016227, 0.1385535, 0.183342, 0.2583265, 0.310846, 0.3758579, 0.4557462, 0.5535164, 0.6730157, 0.8368059, 1.456348", \
            "0.1093714, 0.1530207, 0.206121, 0.2952372, 0.3577049, 0.4350038, 0.5298871, 0.6458061, 0.7871453, 0.9604799, 1.57904", \
            "0.1153662, 0.1665752, 0.2291256, 0.3344956, 0.4085063, 0.5001338, 0.6125656, 0.7497633, 0.9167328, 1.119857, 1.74428");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01310085, 0.02139113, 0.03443408, 0.06400266, 0.09075683, 0.1310425, 0.1917141, 0.2830787, 0.420671, 0.6278777, 1.409871", \
            "0.01334374, 0.02139114, 0.03443225, 0.06400262, 0.09075626, 0.1310433, 0.1917138, 0.2830796, 0.4206699, 0.6278797, 1.409872", \
            "0.01770407, 0.02358916, 0.03492099, 0.06400289, 0.090757, 0.1310427, 0.1917148, 0.2830794, 0.4206711, 0.6278739, 1.409869", \
            "0.02661012, 0.03311969, 0.04134482, 0.06585509, 0.0909608, 0.1310445, 0.1917142, 0.2830757, 0.4206689, 0.62788, 1.409859", \
            "0.04009641, 0.04883229, 0.05947673, 0.07883563, 0.09939848, 0.1343913, 0.1919217, 0.2830797, 0.4206729, 0.6278799, 1.409865", \
            "0.06092491, 0.07348911, 0.08811155, 0.1125107, 0.1299503, 0.15707, 0.2053012, 0.2870094, 0.4206689, 0.6278772, 1.409873", \
            "0.07513045, 0.09057309, 0.1082381, 0.1369285, 0.1571966, 0.182977, 0.2249723, 0.29923, 0.4243699, 0.6278745, 1.409864", \
            "0.09218972, 0.111213, 0.1328133, 0.1671029, 0.1907642, 0.2204313, 0.2587808, 0.3241573, 0.4388102, 0.6307195, 1.409872", \
            "0.1130464, 0.1364192, 0.1630565, 0.2047358, 0.2328825, 0.2675334, 0.3107568, 0.368581, 0.4704112, 0.6473774, 1.409869", \
            "0.1387816, 0.167244, 0.2001135, 0.2514016, 0.285485, 0.3267233, 0.3771759, 0.4400005, 0.5284807, 0.6869854, 1.410245", \
            "0.170041, 0.2041194, 0.2442219, 0.3073363, 0.34899, 0.3987038, 0.4584376, 0.5313541, 0.6222628, 0.7600125, 1.427927");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01309621, 0.02183169, 0.03559301, 0.06681721, 0.09507725, 0.1376417, 0.2017414, 0.2982728, 0.4436531, 0.6625769, 1.48883", \
            "0.01309681, 0.02183069, 0.03559401, 0.06681777, 0.09507902, 0.1376413, 0.2017377, 0.2982736, 0.4436513, 0.6625855, 1.488834", \
            "0.01636895, 0.02325136, 0.03577181, 0.06681748, 0.0950779, 0.1376409, 0.2017376, 0.2982729, 0.4436519, 0.6625778, 1.488836", \
            "0.02413114, 0.03157826, 0.04139244, 0.06817692, 0.09514269, 0.1376389, 0.2017406, 0.2982726, 0.4436515, 0.6625816, 1.488826", \
            "0.03597723, 0.04607119, 0.05835425, 0.08062608, 0.1030164, 0.1405774, 0.2018569, 0.298272, 0.4436492, 0.6625782, 1.488836", \
            "0.05399136, 0.06803917, 0.08472591, 0.1129684, 0.1334501, 0.1632309, 0.2150745, 0.3020398, 0.4436526, 0.6625807, 1.488837", \
            "0.06649609, 0.08321323, 0.1029058, 0.1358038, 0.1593498, 0.1894001, 0.2350581, 0.3144964, 0.4473096, 0.6625867, 1.488837", \
            "0.0818494, 0.1017362, 0.1250497, 0.1635912, 0.1908654, 0.2253803, 0.2694916, 0.3400411, 0.4622267, 0.6654894, 1.488827", \
            "0.1010634, 0.1247407, 0.1524612, 0.1979384, 0.2298091, 0.2697857, 0.3201406, 0.385564, 0.4948575, 0.6828949, 1.488831", \
            "0.1252468, 0.1534217, 0.1864747, 0.240467, 0.2780075, 0.3247292, 0.3830367, 0.4563089, 0.5546484, 0.7240828, 1.48928", \
            "0.1550332, 0.188343, 0.2276205, 0.2917348, 0.3360739, 0.3908993, 0.4587655, 0.5432449, 0.6493778, 0.7995912, 1.508269");
        }
      }
    }
  }
}

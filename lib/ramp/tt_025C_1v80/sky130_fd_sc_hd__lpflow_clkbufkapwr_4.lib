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
      value : 0.01089613;
    }
    leakage_power () {
      when : "A";
      value : 0.002942538;
    }
    cell_leakage_power : 0.006919335;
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
      capacitance : 0.001883884;
      rise_capacitance : 0.002056826;
      fall_capacitance : 0.001710943;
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
            "0.08870012, 0.09617788, 0.106372, 0.1264584, 0.143303, 0.1680043, 0.205054, 0.26147, 0.3479015, 0.4807384, 0.9993288", \
            "0.09428101, 0.1017576, 0.1119502, 0.1320342, 0.1488811, 0.1735899, 0.21065, 0.2670711, 0.3535375, 0.4863737, 1.004911", \
            "0.1024374, 0.1099125, 0.1200995, 0.1401629, 0.1569979, 0.1817031, 0.2187705, 0.2752052, 0.3616868, 0.4945322, 1.013067", \
            "0.1180575, 0.1255183, 0.1356749, 0.1556765, 0.1724794, 0.1971676, 0.2342421, 0.290706, 0.3772262, 0.5101118, 1.028795", \
            "0.1473764, 0.1548996, 0.1650725, 0.1850536, 0.2018341, 0.2265034, 0.2635795, 0.3200733, 0.4066426, 0.5395807, 1.058207", \
            "0.1881314, 0.196921, 0.2081948, 0.2292283, 0.2463744, 0.2712571, 0.3083277, 0.3647529, 0.4512928, 0.5842465, 1.103034", \
            "0.2121851, 0.2219233, 0.2341612, 0.2561823, 0.2736973, 0.2987924, 0.336027, 0.392543, 0.4790055, 0.6119037, 1.130656", \
            "0.2379691, 0.2488214, 0.2623259, 0.2857944, 0.3038687, 0.3293152, 0.3666558, 0.4231589, 0.5097689, 0.6425813, 1.161229", \
            "0.2654508, 0.2775788, 0.2926373, 0.3181787, 0.3371202, 0.3631485, 0.4007285, 0.4571897, 0.5436648, 0.6766601, 1.195131", \
            "0.293907, 0.3074538, 0.3243314, 0.3526177, 0.3729029, 0.3998937, 0.4379473, 0.4944441, 0.5807502, 0.7135581, 1.232124", \
            "0.3214413, 0.3364836, 0.3553793, 0.3869407, 0.409127, 0.4376528, 0.4765731, 0.5332758, 0.6194131, 0.7519935, 1.270579");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1057989, 0.1131474, 0.1228499, 0.1408184, 0.1549065, 0.1744552, 0.202334, 0.2433313, 0.3051687, 0.3997467, 0.7686646", \
            "0.1124068, 0.1197526, 0.1294542, 0.1474278, 0.1615223, 0.181079, 0.2089649, 0.2499662, 0.3118009, 0.4063729, 0.7752304", \
            "0.1221086, 0.129448, 0.1391394, 0.1570992, 0.1711922, 0.1907527, 0.2186461, 0.2596563, 0.3215, 0.4160774, 0.7849029", \
            "0.1406349, 0.1479638, 0.1576324, 0.1755528, 0.1896335, 0.2091949, 0.2371008, 0.2781299, 0.3399939, 0.4345919, 0.8034561", \
            "0.1762578, 0.1835511, 0.1931724, 0.2110345, 0.2251013, 0.2446704, 0.2726043, 0.3136732, 0.375582, 0.4702246, 0.8392267", \
            "0.2378828, 0.2458013, 0.2559943, 0.2744024, 0.2886483, 0.3083466, 0.3363684, 0.3774918, 0.4394336, 0.5341078, 0.9031192", \
            "0.2789365, 0.28764, 0.2987295, 0.3182812, 0.333133, 0.3533865, 0.3817969, 0.4230402, 0.4849669, 0.5796003, 0.9485989", \
            "0.3269785, 0.336603, 0.348827, 0.3699631, 0.3855991, 0.406555, 0.4355755, 0.4773504, 0.539518, 0.6340652, 1.002911", \
            "0.3839158, 0.3945911, 0.408172, 0.4314186, 0.4482043, 0.4701853, 0.5000307, 0.542315, 0.6047775, 0.6996584, 1.068239", \
            "0.4513659, 0.4632041, 0.4783391, 0.5041806, 0.5225637, 0.5460554, 0.5771286, 0.6202436, 0.6830267, 0.7778596, 1.146672", \
            "0.5291935, 0.542252, 0.5590668, 0.5878463, 0.6081875, 0.633758, 0.6666188, 0.7109981, 0.7743975, 0.8692416, 1.238175");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02214105, 0.02797652, 0.03720053, 0.0587628, 0.07927294, 0.1115955, 0.1623961, 0.2416399, 0.3643608, 0.553581, 1.293124", \
            "0.02214104, 0.02797647, 0.03720023, 0.05876629, 0.07927509, 0.1115941, 0.1623946, 0.2416385, 0.3643609, 0.5535851, 1.293124", \
            "0.02213931, 0.02797668, 0.03720429, 0.05877336, 0.07928157, 0.1115996, 0.1623978, 0.2416404, 0.3643638, 0.5535835, 1.293122", \
            "0.02214643, 0.02799352, 0.03723504, 0.05881509, 0.07931699, 0.1116204, 0.1624066, 0.2416428, 0.3643611, 0.5535857, 1.293138", \
            "0.02335851, 0.02891051, 0.03787961, 0.05918586, 0.0795594, 0.1117575, 0.162466, 0.2416578, 0.3643679, 0.553585, 1.293138", \
            "0.02935908, 0.0346444, 0.04290321, 0.06281302, 0.08228651, 0.1135097, 0.1633934, 0.2420132, 0.3644308, 0.5535884, 1.293132", \
            "0.03353354, 0.03896146, 0.04698348, 0.06601825, 0.08483867, 0.1154524, 0.1646817, 0.2427458, 0.3647959, 0.5536501, 1.293136", \
            "0.03846887, 0.04426524, 0.05229584, 0.07046973, 0.08844015, 0.1180285, 0.1664002, 0.2438385, 0.365396, 0.5540586, 1.293138", \
            "0.04432109, 0.05068115, 0.05906219, 0.07660874, 0.093613, 0.1218768, 0.1688676, 0.2452556, 0.3662821, 0.5545845, 1.293288", \
            "0.05122349, 0.058323, 0.06738387, 0.08483744, 0.1009044, 0.1275881, 0.1726855, 0.2474095, 0.3673659, 0.5553209, 1.293731", \
            "0.05914367, 0.06710346, 0.07711108, 0.09519403, 0.1106042, 0.1356621, 0.1784149, 0.2507907, 0.3690304, 0.5561222, 1.294234");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02227196, 0.02699761, 0.03380046, 0.04850002, 0.06177316, 0.08216879, 0.1140266, 0.1642479, 0.2432923, 0.3666792, 0.8523417", \
            "0.02227186, 0.02699703, 0.03380283, 0.04850193, 0.06177346, 0.08216583, 0.114025, 0.1642538, 0.2432952, 0.3666879, 0.8523424", \
            "0.02227188, 0.02699821, 0.03380763, 0.04851341, 0.06178244, 0.08216871, 0.1140283, 0.1642477, 0.2432965, 0.3666816, 0.8523445", \
            "0.02227287, 0.02700699, 0.03382921, 0.04855159, 0.06181756, 0.08220102, 0.1140425, 0.1642598, 0.2433018, 0.3666841, 0.8523173", \
            "0.02234149, 0.02710436, 0.03395454, 0.048684, 0.06193384, 0.08228403, 0.1140938, 0.1642785, 0.2433077, 0.3666906, 0.8523487", \
            "0.02620324, 0.03074834, 0.03712917, 0.05094195, 0.06364399, 0.08344378, 0.1147983, 0.1646472, 0.2434506, 0.3667326, 0.8523199", \
            "0.0301472, 0.03493642, 0.04137314, 0.05486634, 0.06719757, 0.08638903, 0.1169121, 0.1658959, 0.2439709, 0.3668714, 0.8523297", \
            "0.0349593, 0.04013569, 0.04684532, 0.06009286, 0.07196324, 0.09057797, 0.1204387, 0.1684748, 0.245566, 0.3675977, 0.8523541", \
            "0.04083541, 0.04650501, 0.05372585, 0.06710826, 0.0785646, 0.09638269, 0.1250934, 0.1720137, 0.2480863, 0.3690523, 0.852548", \
            "0.04795133, 0.05418185, 0.06210722, 0.07614729, 0.08741762, 0.1044687, 0.1318271, 0.1769633, 0.2513202, 0.371261, 0.8533906", \
            "0.05626684, 0.06307311, 0.07182982, 0.08698493, 0.09849436, 0.1150536, 0.1410532, 0.1840638, 0.2559935, 0.3738953, 0.8544626");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A";
      value : 7.527572e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.008177398;
    }
    cell_leakage_power : 0.004126337;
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
      capacitance : 0.004618854;
      rise_capacitance : 0.00521208;
      fall_capacitance : 0.004025628;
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
            "0.01617513, 0.0215379, 0.02946987, 0.0468613, 0.06241683, 0.08575403, 0.1208295, 0.173605, 0.25305, 0.37266, 0.8241662", \
            "0.02299525, 0.02818255, 0.03612655, 0.05365335, 0.06929061, 0.09270239, 0.1278397, 0.1806608, 0.2601334, 0.3797694, 0.8312455", \
            "0.03115702, 0.03798002, 0.04605568, 0.06355313, 0.07922764, 0.1026928, 0.1378863, 0.1907585, 0.2702776, 0.3899424, 0.8413756", \
            "0.04225481, 0.05197882, 0.06340774, 0.08237876, 0.09801036, 0.1214812, 0.1567126, 0.2096346, 0.2892066, 0.4089219, 0.8604124", \
            "0.05750505, 0.07165054, 0.08814513, 0.1149604, 0.1335491, 0.1572982, 0.1924772, 0.245398, 0.3249996, 0.4447573, 0.896351", \
            "0.07777849, 0.09814408, 0.1220308, 0.1606493, 0.1870674, 0.2194084, 0.2590029, 0.3118324, 0.3913563, 0.5110958, 0.9627318", \
            "0.09066208, 0.1149346, 0.1436433, 0.1902114, 0.2220005, 0.2607355, 0.307803, 0.3652055, 0.4446224, 0.5642847, 1.015879", \
            "0.1056706, 0.1343206, 0.1685611, 0.2245125, 0.2627569, 0.3092479, 0.3654551, 0.4334467, 0.516892, 0.6364214, 1.087863", \
            "0.1236112, 0.1572121, 0.1978053, 0.264838, 0.3108789, 0.3668534, 0.4343424, 0.5155204, 0.6134792, 0.7358743, 1.187019", \
            "0.1453008, 0.1844965, 0.2323238, 0.312254, 0.3675931, 0.4350588, 0.5163863, 0.6138944, 0.7308195, 0.8717954, 1.32401", \
            "0.1710832, 0.216433, 0.2722498, 0.3666113, 0.4325746, 0.513411, 0.6110993, 0.7281445, 0.8679719, 1.035406, 1.508194");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01901066, 0.02528526, 0.03452954, 0.05461978, 0.07251037, 0.09930941, 0.1395573, 0.2000717, 0.2911922, 0.4283737, 0.9459756", \
            "0.02392286, 0.03015791, 0.03955646, 0.05996792, 0.07802572, 0.1049679, 0.1453293, 0.2059458, 0.2971022, 0.434297, 0.9519314", \
            "0.03042814, 0.03798406, 0.04742791, 0.06791498, 0.0860825, 0.1131485, 0.1536245, 0.2143373, 0.3055767, 0.4428329, 0.9604876", \
            "0.03835476, 0.04877492, 0.06153305, 0.08336726, 0.101526, 0.1286579, 0.1692389, 0.2300634, 0.3214033, 0.4587414, 0.976518", \
            "0.04764791, 0.0621806, 0.07990812, 0.1099112, 0.1311779, 0.1585862, 0.1991221, 0.2599866, 0.3514056, 0.4888318, 1.006762", \
            "0.05706041, 0.07727714, 0.1019376, 0.1435729, 0.1730024, 0.2097252, 0.2552625, 0.3159661, 0.4072656, 0.5446746, 1.062687", \
            "0.0612918, 0.08510868, 0.1142263, 0.16343, 0.1981837, 0.2415, 0.2951273, 0.3612778, 0.4523162, 0.5895806, 1.107507", \
            "0.0645886, 0.09249809, 0.1267293, 0.1847298, 0.2257212, 0.2767786, 0.3399082, 0.4176411, 0.5137267, 0.6506587, 1.168295", \
            "0.0664035, 0.09901443, 0.1391589, 0.2074616, 0.2558388, 0.3161126, 0.3905868, 0.4821565, 0.5945084, 0.735203, 1.252151", \
            "0.06582861, 0.1038303, 0.1507826, 0.2310641, 0.2881305, 0.3593361, 0.4473426, 0.5554648, 0.68791, 0.8500567, 1.368252", \
            "0.06170124, 0.1057093, 0.1602759, 0.2540313, 0.3209676, 0.4047035, 0.50835, 0.6357123, 0.7915789, 0.9820511, 1.524808");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.0106565, 0.01750649, 0.02828284, 0.05271336, 0.0748189, 0.1081051, 0.158229, 0.2337129, 0.3473871, 0.5185706, 1.164631", \
            "0.01172036, 0.01762701, 0.02828482, 0.05271569, 0.07481926, 0.1081056, 0.1582285, 0.2337112, 0.3473867, 0.5185664, 1.164631", \
            "0.0169854, 0.0211823, 0.0298171, 0.05271626, 0.07481936, 0.1081056, 0.1582274, 0.2337095, 0.3473879, 0.5185755, 1.164626", \
            "0.02414088, 0.03030276, 0.03770844, 0.05646555, 0.07616738, 0.1081093, 0.1582286, 0.2337125, 0.3473879, 0.518572, 1.164617", \
            "0.03602447, 0.04424285, 0.0542535, 0.07173698, 0.08744461, 0.1146746, 0.1600884, 0.2337133, 0.3473805, 0.5185752, 1.164633", \
            "0.05376108, 0.06566578, 0.07949104, 0.1025186, 0.119264, 0.1413972, 0.1786446, 0.2427267, 0.3487837, 0.5185662, 1.164624", \
            "0.06565696, 0.08020283, 0.09694439, 0.1240727, 0.143241, 0.1678386, 0.2012478, 0.2588293, 0.3572836, 0.5194098, 1.164631", \
            "0.07992951, 0.0975786, 0.1179795, 0.1504792, 0.1728654, 0.2009638, 0.2369087, 0.2879054, 0.3771635, 0.5286176, 1.164619", \
            "0.09751243, 0.1187099, 0.1435751, 0.1830493, 0.209734, 0.2425479, 0.2835424, 0.3359851, 0.4147727, 0.5530374, 1.164634", \
            "0.1195086, 0.144641, 0.1747275, 0.2229605, 0.2552957, 0.2944101, 0.3422233, 0.4018807, 0.4785611, 0.6013729, 1.172569", \
            "0.1466783, 0.1759748, 0.2118042, 0.2703188, 0.309676, 0.3568552, 0.4135298, 0.4826694, 0.5691257, 0.6830432, 1.20589");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01066493, 0.01787368, 0.02923294, 0.05500542, 0.07833399, 0.113466, 0.1663756, 0.2460549, 0.3660539, 0.546768, 1.228768", \
            "0.01118337, 0.01787352, 0.02923206, 0.05500566, 0.07833404, 0.1134663, 0.1663747, 0.2460537, 0.3660496, 0.5467683, 1.228778", \
            "0.01553442, 0.02079093, 0.03030872, 0.05500594, 0.07833308, 0.1134649, 0.1663757, 0.2460561, 0.3660551, 0.5467681, 1.228775", \
            "0.02256234, 0.02953789, 0.03807429, 0.05837759, 0.07942666, 0.1134652, 0.166375, 0.2460563, 0.3660561, 0.5467676, 1.228769", \
            "0.03345062, 0.04299715, 0.05451545, 0.07434845, 0.09115632, 0.1200685, 0.1681494, 0.2460563, 0.3660561, 0.5467629, 1.228775", \
            "0.04954723, 0.06293359, 0.07877071, 0.105319, 0.1243763, 0.1488996, 0.1882105, 0.2557347, 0.3675219, 0.5467671, 1.228764", \
            "0.06051239, 0.07642334, 0.0952023, 0.1263507, 0.1484329, 0.1764266, 0.2128758, 0.2734246, 0.3769675, 0.5476943, 1.228762", \
            "0.07388344, 0.09268234, 0.1149428, 0.1516664, 0.1774435, 0.2098052, 0.2506354, 0.3053594, 0.3990161, 0.5581035, 1.228773", \
            "0.09060193, 0.1127048, 0.1390667, 0.1825739, 0.2129175, 0.2507016, 0.2978829, 0.3572775, 0.440551, 0.5854627, 1.228779", \
            "0.1117476, 0.1375957, 0.1687117, 0.2203448, 0.2562893, 0.3007876, 0.3558687, 0.4244468, 0.510746, 0.6391331, 1.238183", \
            "0.1380466, 0.1679905, 0.2044037, 0.2653459, 0.3078812, 0.3604016, 0.4250092, 0.5047173, 0.6038798, 0.7294452, 1.276344");
        }
      }
    }
  }
}

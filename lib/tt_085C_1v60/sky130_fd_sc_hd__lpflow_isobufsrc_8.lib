/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    is_isolation_cell : "true";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.03109369;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.02186554;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.09902443;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.03055955;
    }
    cell_leakage_power : 0.04563581;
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
      capacitance : 0.00413344;
      rise_capacitance : 0.00423565;
      fall_capacitance : 0.004031229;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01560677;
      rise_capacitance : 0.0170075;
      fall_capacitance : 0.01420605;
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
            "0.1486785, 0.1556738, 0.1668973, 0.1923698, 0.2153904, 0.2501319, 0.302802, 0.3830024, 0.505502, 0.6930669, 1.421194", \
            "0.1548409, 0.161835, 0.1730566, 0.1985293, 0.2215553, 0.2563091, 0.3089981, 0.3892237, 0.5117661, 0.6993098, 1.427278", \
            "0.1637984, 0.1707847, 0.181991, 0.2074337, 0.2304466, 0.265199, 0.3179016, 0.3981516, 0.5207272, 0.7083162, 1.436336", \
            "0.1806585, 0.1876121, 0.1987676, 0.2241226, 0.2470926, 0.2818261, 0.3345467, 0.4148502, 0.5374978, 0.7251693, 1.453517", \
            "0.2115591, 0.218479, 0.2295867, 0.254862, 0.2777921, 0.3125065, 0.3652522, 0.4456327, 0.5683925, 0.7561823, 1.484644", \
            "0.2568677, 0.2638768, 0.2750942, 0.3004794, 0.3234252, 0.3581298, 0.4108693, 0.4912828, 0.6141265, 0.8020395, 1.530764", \
            "0.2849276, 0.2920319, 0.3033583, 0.3289013, 0.3519297, 0.386713, 0.4394703, 0.5198783, 0.6427377, 0.8306938, 1.559531", \
            "0.316181, 0.3234242, 0.334927, 0.3607161, 0.3838521, 0.4186832, 0.4714856, 0.5519533, 0.6748143, 0.8627915, 1.591748", \
            "0.3509617, 0.3584075, 0.3701713, 0.3963421, 0.4196611, 0.4546144, 0.5074538, 0.5879068, 0.7108451, 0.8988328, 1.627867", \
            "0.3888153, 0.3965576, 0.4087092, 0.4354679, 0.4590888, 0.4942664, 0.5472031, 0.6276488, 0.7505438, 0.9386171, 1.667701", \
            "0.4276444, 0.4358119, 0.4485278, 0.4761718, 0.5002736, 0.5358421, 0.5889883, 0.6694637, 0.7923105, 0.9803317, 1.709525");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1640296, 0.1670706, 0.1717017, 0.1814179, 0.1894956, 0.200788, 0.2165065, 0.2384811, 0.2695961, 0.3147165, 0.4821465", \
            "0.1707029, 0.1737316, 0.1783583, 0.1880768, 0.1961577, 0.2074542, 0.2231833, 0.2451799, 0.2763544, 0.3214351, 0.4886396", \
            "0.1805434, 0.1835607, 0.1881836, 0.1979036, 0.2059861, 0.2172862, 0.2330207, 0.2550247, 0.2862166, 0.3313313, 0.4987349", \
            "0.1993255, 0.2023335, 0.2069522, 0.2166741, 0.2247595, 0.2360645, 0.2518042, 0.273818, 0.3050219, 0.3501644, 0.5177094", \
            "0.2354777, 0.2384816, 0.2431002, 0.2528286, 0.2609219, 0.2722382, 0.2879941, 0.310024, 0.341247, 0.3864117, 0.5540605", \
            "0.3025993, 0.3056166, 0.3102569, 0.3200272, 0.3281563, 0.3395177, 0.3553237, 0.3774088, 0.4086809, 0.4538884, 0.6216219", \
            "0.3530904, 0.3562183, 0.3610146, 0.3710415, 0.3793255, 0.3908499, 0.4068168, 0.4290439, 0.4604261, 0.5057048, 0.6734715", \
            "0.413028, 0.4163731, 0.4214923, 0.4321596, 0.4409275, 0.4530415, 0.4696646, 0.4925432, 0.5244247, 0.5699754, 0.7378668", \
            "0.484421, 0.4880585, 0.4936141, 0.5051329, 0.5145296, 0.5274056, 0.5449054, 0.5687214, 0.6015696, 0.647998, 0.8165619", \
            "0.5691204, 0.5731285, 0.5792414, 0.5918819, 0.6021299, 0.6160547, 0.6347505, 0.659839, 0.693929, 0.7414038, 0.9113124", \
            "0.6666756, 0.6711136, 0.6778829, 0.6918644, 0.7031703, 0.7184469, 0.7387392, 0.7655357, 0.8012914, 0.8502191, 1.021595");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.06035159, 0.0686449, 0.08241853, 0.115052, 0.1455224, 0.1924363, 0.2646141, 0.3755302, 0.5457961, 0.8070018, 1.822257", \
            "0.06035207, 0.068645, 0.08241883, 0.1150524, 0.1455225, 0.192437, 0.2646146, 0.3755311, 0.5457985, 0.8070072, 1.822262", \
            "0.06035282, 0.06864669, 0.08242128, 0.115055, 0.1455241, 0.1924388, 0.2646149, 0.3755321, 0.5457988, 0.8070071, 1.822258", \
            "0.06036252, 0.06865816, 0.0824351, 0.1150686, 0.1455346, 0.1924449, 0.2646175, 0.3755328, 0.5457965, 0.8070071, 1.822265", \
            "0.0604848, 0.06877017, 0.08253131, 0.1151355, 0.1455822, 0.1924726, 0.2646297, 0.3755331, 0.5458, 0.8070072, 1.822264", \
            "0.06164957, 0.06984315, 0.08346198, 0.1157959, 0.1460625, 0.192758, 0.2647533, 0.3755719, 0.5458059, 0.8070062, 1.822265", \
            "0.06270557, 0.07086099, 0.08441171, 0.1165984, 0.1467022, 0.1932184, 0.2650462, 0.3757123, 0.5458296, 0.807009, 1.822251", \
            "0.06422355, 0.07231264, 0.08574773, 0.1176494, 0.147577, 0.1939106, 0.2654806, 0.3759546, 0.5459774, 0.807047, 1.822253", \
            "0.0664661, 0.07446392, 0.08774193, 0.1192765, 0.1488997, 0.1948534, 0.2661218, 0.3763335, 0.5461658, 0.8071865, 1.822265", \
            "0.06985503, 0.07772148, 0.09078154, 0.1218054, 0.1509963, 0.1964139, 0.267118, 0.3768843, 0.5464677, 0.8073513, 1.82233", \
            "0.07481207, 0.08251406, 0.09529743, 0.1256549, 0.1542605, 0.1989133, 0.2687795, 0.3777917, 0.5468795, 0.8075856, 1.822459");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.03764065, 0.04022159, 0.04426146, 0.0531277, 0.06093243, 0.07250104, 0.08980493, 0.1160241, 0.1562617, 0.2186573, 0.4676251", \
            "0.03763979, 0.04021887, 0.04426032, 0.05312595, 0.06092918, 0.07249839, 0.0898011, 0.1160208, 0.1562496, 0.2186778, 0.4676208", \
            "0.03764251, 0.04022239, 0.04426129, 0.05312911, 0.06093257, 0.07249377, 0.08980652, 0.1160184, 0.1562616, 0.2186783, 0.4676167", \
            "0.0376579, 0.04023978, 0.04427853, 0.05314596, 0.06094641, 0.07250515, 0.08981071, 0.1160304, 0.1562566, 0.2186527, 0.4676228", \
            "0.0377218, 0.0403035, 0.0443434, 0.05320464, 0.06099925, 0.07255149, 0.08984618, 0.11605, 0.1562764, 0.2186734, 0.4675692", \
            "0.03820979, 0.04078312, 0.04480707, 0.05362664, 0.06138192, 0.07288693, 0.09012002, 0.1162547, 0.1563923, 0.2187421, 0.4676243", \
            "0.0408091, 0.04333722, 0.04727107, 0.0558534, 0.06340397, 0.07463072, 0.09152658, 0.1173025, 0.1571288, 0.2192059, 0.4677145", \
            "0.04515571, 0.04776356, 0.05178212, 0.06043719, 0.06795584, 0.07906034, 0.0956783, 0.1209108, 0.1599612, 0.2211196, 0.4681475", \
            "0.05088808, 0.05362005, 0.05777979, 0.06657162, 0.07409381, 0.08509551, 0.1014642, 0.1263355, 0.1648164, 0.2250894, 0.4697475", \
            "0.05815806, 0.06109901, 0.06551845, 0.07464932, 0.08228092, 0.09325296, 0.1093757, 0.1336993, 0.171315, 0.2304865, 0.4725073", \
            "0.06683654, 0.07006242, 0.07486414, 0.08459286, 0.09252588, 0.103667, 0.11968, 0.1434797, 0.1800816, 0.2377697, 0.4763325");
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
            "0.05320016, 0.06019141, 0.07135621, 0.09660149, 0.1194292, 0.1539518, 0.2064043, 0.2863943, 0.4087165, 0.5961056, 1.324215", \
            "0.0563188, 0.06319378, 0.0743475, 0.09989668, 0.1230597, 0.1580024, 0.2108888, 0.2912788, 0.413937, 0.6015457, 1.329806", \
            "0.0639829, 0.07063064, 0.08153167, 0.1068474, 0.1300167, 0.1651046, 0.2182577, 0.2989769, 0.4219637, 0.6098753, 1.338282", \
            "0.08083477, 0.08709624, 0.09756829, 0.1223245, 0.145238, 0.1801778, 0.2333526, 0.3142661, 0.4375608, 0.6258177, 1.354839", \
            "0.1087684, 0.1170718, 0.1294576, 0.1542703, 0.1766373, 0.2111189, 0.2639508, 0.3447018, 0.4680517, 0.656541, 1.386247", \
            "0.1459192, 0.1573835, 0.174442, 0.2085358, 0.2354209, 0.2711259, 0.323153, 0.403315, 0.5262461, 0.7145594, 1.444585", \
            "0.1696121, 0.1830767, 0.2031469, 0.2432827, 0.2748705, 0.3168106, 0.3716127, 0.4512304, 0.5737455, 0.7617329, 1.49156", \
            "0.1972914, 0.2129687, 0.2364257, 0.2835079, 0.3206097, 0.3698075, 0.4339035, 0.5168509, 0.6387795, 0.8262636, 1.555513", \
            "0.2306344, 0.2487391, 0.2759652, 0.3309668, 0.3744994, 0.4323076, 0.5075494, 0.6041045, 0.7291191, 0.915898, 1.644062", \
            "0.2715292, 0.2922659, 0.3236092, 0.3874346, 0.4383037, 0.5061314, 0.5945966, 0.7080152, 0.8519218, 1.040594, 1.767055", \
            "0.3211247, 0.3446459, 0.3803443, 0.4535809, 0.5124162, 0.591345, 0.6947862, 0.8277045, 0.996148, 1.208197, 1.933271");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01785965, 0.01945761, 0.0219632, 0.02754524, 0.0325664, 0.04014751, 0.05165599, 0.06919652, 0.09600531, 0.1371124, 0.2967805", \
            "0.02379214, 0.02542538, 0.02799182, 0.03369437, 0.03878792, 0.0464444, 0.05802484, 0.07563995, 0.1025265, 0.1436525, 0.3032935", \
            "0.03077898, 0.03300954, 0.03626122, 0.04255308, 0.04769177, 0.05539502, 0.06702871, 0.08469376, 0.1116366, 0.1528273, 0.3125033", \
            "0.03912963, 0.0422979, 0.04693072, 0.05595272, 0.06289304, 0.07196402, 0.08386848, 0.1015635, 0.128543, 0.1697821, 0.3296161", \
            "0.04858174, 0.05310661, 0.05974398, 0.07270665, 0.08267094, 0.09563534, 0.1122132, 0.1331955, 0.1605614, 0.2017955, 0.361706", \
            "0.0576045, 0.06404825, 0.0735136, 0.09203892, 0.1063002, 0.1248471, 0.1484826, 0.1781748, 0.2151867, 0.2612168, 0.4209899", \
            "0.0610685, 0.06878795, 0.08012804, 0.1023265, 0.1194215, 0.1416578, 0.1699825, 0.2055035, 0.2496227, 0.3042135, 0.4685497", \
            "0.06277926, 0.07201697, 0.08558736, 0.1121494, 0.1326044, 0.1592117, 0.193098, 0.2355507, 0.2881626, 0.3529993, 0.5330901", \
            "0.06158361, 0.07264735, 0.0889077, 0.1207431, 0.1452563, 0.1771381, 0.2177331, 0.2685594, 0.3314502, 0.4087392, 0.6199522", \
            "0.05569935, 0.06894474, 0.08843092, 0.126621, 0.1560419, 0.1943074, 0.2430198, 0.3039815, 0.379328, 0.4717478, 0.7228753", \
            "0.04300565, 0.05876331, 0.08198277, 0.1275767, 0.1627479, 0.2085192, 0.2667963, 0.3397064, 0.4297583, 0.540053, 0.8384659");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05648815, 0.06522335, 0.07959572, 0.1132099, 0.1442546, 0.1917032, 0.2642882, 0.3754346, 0.5457806, 0.8070014, 1.822259", \
            "0.0561478, 0.06494137, 0.07938795, 0.1130987, 0.1441867, 0.1916701, 0.2642745, 0.3754287, 0.5457836, 0.8070063, 1.822265", \
            "0.05554665, 0.06444864, 0.07902966, 0.1129131, 0.1440744, 0.1916113, 0.2642506, 0.375423, 0.5457804, 0.8070035, 1.822261", \
            "0.05867347, 0.06630007, 0.07944661, 0.112244, 0.143721, 0.1914477, 0.2641842, 0.375406, 0.5457759, 0.8070062, 1.822265", \
            "0.07467059, 0.08054175, 0.09117395, 0.1188079, 0.1465401, 0.1914529, 0.2638698, 0.3753296, 0.5457677, 0.8070042, 1.822265", \
            "0.09631102, 0.1056026, 0.1197289, 0.1466161, 0.1693896, 0.2074825, 0.2710397, 0.3759189, 0.5456576, 0.8069959, 1.822265", \
            "0.1115832, 0.1218988, 0.137451, 0.1693581, 0.1943738, 0.2287066, 0.2867151, 0.3843699, 0.5462044, 0.806967, 1.822265", \
            "0.1303647, 0.1421053, 0.1596856, 0.1952891, 0.2239218, 0.2626944, 0.3153321, 0.4047749, 0.5560792, 0.8070242, 1.822257", \
            "0.153167, 0.1667395, 0.1870031, 0.2276995, 0.2600089, 0.3035393, 0.3616854, 0.4431251, 0.5821356, 0.8176092, 1.822261", \
            "0.1807108, 0.1964371, 0.2199808, 0.2672161, 0.3044627, 0.3540881, 0.419664, 0.5059813, 0.6327194, 0.8498837, 1.822249", \
            "0.2134269, 0.2314447, 0.2586003, 0.3134531, 0.356758, 0.4141715, 0.4891304, 0.5868048, 0.7149099, 0.9134204, 1.828614");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01008143, 0.01192047, 0.01499414, 0.02229032, 0.02909053, 0.0395435, 0.05558445, 0.08019349, 0.1179657, 0.1758865, 0.4011333", \
            "0.01068271, 0.01230852, 0.01514767, 0.0223017, 0.02909521, 0.03954182, 0.05558217, 0.08019388, 0.11795, 0.1758956, 0.4011586", \
            "0.0147229, 0.01620727, 0.01839156, 0.02423082, 0.03019846, 0.03990004, 0.05558664, 0.08019386, 0.1179618, 0.1759017, 0.4011453", \
            "0.02135657, 0.02329393, 0.02626051, 0.03248345, 0.03750902, 0.04544518, 0.05889188, 0.08129146, 0.1179616, 0.1758894, 0.401148", \
            "0.03245471, 0.03504161, 0.0389118, 0.04680056, 0.05321703, 0.0620531, 0.07405809, 0.09251803, 0.1241766, 0.1774235, 0.4011558", \
            "0.05015782, 0.05375685, 0.05905211, 0.06954797, 0.07784543, 0.08903542, 0.1040446, 0.1241879, 0.1515496, 0.196195, 0.4019727", \
            "0.06281056, 0.06710769, 0.07339746, 0.08573846, 0.09537445, 0.1082202, 0.1252439, 0.1478279, 0.1779026, 0.2195204, 0.4097776", \
            "0.07862532, 0.08376603, 0.09126362, 0.1058672, 0.117159, 0.1320585, 0.1515795, 0.1771495, 0.2108013, 0.255447, 0.4296688", \
            "0.09873803, 0.1049108, 0.1138931, 0.1312942, 0.144653, 0.1621346, 0.1847893, 0.2141009, 0.2521904, 0.3020896, 0.4681184", \
            "0.1244069, 0.1318422, 0.1426501, 0.1635121, 0.1794366, 0.200139, 0.2267264, 0.2607333, 0.3043721, 0.3608396, 0.533269", \
            "0.1563391, 0.1652691, 0.1782567, 0.2032866, 0.2223141, 0.2469217, 0.2782906, 0.3180275, 0.368423, 0.432831, 0.6249804");
        }
      }
    }
  }
}

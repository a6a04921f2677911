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
      capacitance : 0.00405843;
      rise_capacitance : 0.004274897;
      fall_capacitance : 0.003841963;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01443732;
      rise_capacitance : 0.01474231;
      fall_capacitance : 0.01413233;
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
            "0.1486786, 0.155674, 0.1668978, 0.1923707, 0.2153927, 0.2501375, 0.3028151, 0.3830393, 0.505593, 0.6932036, 1.421409", \
            "0.154841, 0.161835, 0.1730567, 0.1985295, 0.2215557, 0.2563101, 0.3090002, 0.3892306, 0.5117859, 0.6993749, 1.427564", \
            "0.1637985, 0.1707847, 0.181991, 0.2074337, 0.2304467, 0.2651992, 0.3179023, 0.3981533, 0.5207327, 0.7083336, 1.436503", \
            "0.1806584, 0.187612, 0.1987675, 0.2241225, 0.2470925, 0.2818261, 0.3345468, 0.4148506, 0.5374994, 0.7251735, 1.45358", \
            "0.2115591, 0.218479, 0.2295867, 0.254862, 0.2777921, 0.3125065, 0.3652521, 0.4456328, 0.5683938, 0.7561866, 1.484634", \
            "0.2568676, 0.2638768, 0.2750942, 0.3004794, 0.3234252, 0.3581297, 0.4108693, 0.4912826, 0.6141266, 0.8020399, 1.530776", \
            "0.2849277, 0.2920319, 0.3033583, 0.3289013, 0.3519297, 0.386713, 0.4394703, 0.5198781, 0.6427377, 0.830694, 1.559524", \
            "0.316181, 0.3234243, 0.3349268, 0.360716, 0.383852, 0.4186834, 0.471486, 0.5519533, 0.6748142, 0.8627917, 1.591738", \
            "0.3509615, 0.3584071, 0.3701709, 0.3963419, 0.4196607, 0.4546141, 0.5074539, 0.5879069, 0.7108446, 0.8988325, 1.627857", \
            "0.3888156, 0.3965577, 0.4087094, 0.4354683, 0.4590891, 0.4942666, 0.5472038, 0.6276488, 0.7505435, 0.9386172, 1.667702", \
            "0.4276445, 0.435812, 0.4485279, 0.4761718, 0.5002738, 0.5358419, 0.5889887, 0.6694638, 0.7923107, 0.9803327, 1.709524");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1640296, 0.1670707, 0.1717018, 0.1814181, 0.1894963, 0.20079, 0.2165126, 0.2385068, 0.2696941, 0.3148711, 0.4825126", \
            "0.1707029, 0.1737316, 0.1783583, 0.1880769, 0.1961579, 0.2074547, 0.223185, 0.2451844, 0.2763698, 0.3214906, 0.4891248", \
            "0.1805434, 0.1835607, 0.1881836, 0.1979036, 0.2059862, 0.2172864, 0.2330211, 0.2550258, 0.2862207, 0.3313526, 0.4989207", \
            "0.1993254, 0.2023334, 0.2069521, 0.216674, 0.2247594, 0.2360644, 0.2518042, 0.2738183, 0.3050231, 0.3501682, 0.5177665", \
            "0.2354777, 0.2384816, 0.2431002, 0.2528286, 0.2609219, 0.2722382, 0.2879941, 0.3100241, 0.3412473, 0.3864128, 0.5540724", \
            "0.3025993, 0.3056165, 0.3102568, 0.3200271, 0.3281563, 0.3395176, 0.3553236, 0.3774087, 0.4086809, 0.4538887, 0.6216258", \
            "0.3530903, 0.3562178, 0.3610141, 0.3710415, 0.3793255, 0.39085, 0.4068168, 0.4290434, 0.4604261, 0.5057049, 0.6734709", \
            "0.4130281, 0.4163733, 0.4214916, 0.4321594, 0.4409278, 0.4530404, 0.4696628, 0.4925432, 0.5244247, 0.5699751, 0.7378673", \
            "0.4844206, 0.4880579, 0.4936138, 0.5051324, 0.5145286, 0.5274052, 0.5449057, 0.5687223, 0.6015693, 0.6479993, 0.8165621", \
            "0.5691209, 0.5731289, 0.5792415, 0.5918824, 0.6021304, 0.6160557, 0.6347509, 0.6598395, 0.6939289, 0.7414066, 0.9113079", \
            "0.666675, 0.6711136, 0.6778828, 0.6918643, 0.7031698, 0.7184469, 0.7387403, 0.765536, 0.8012908, 0.8502187, 1.021585");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.06035159, 0.0686449, 0.08241853, 0.115052, 0.1455224, 0.1924363, 0.264614, 0.37553, 0.5457965, 0.8070024, 1.822263", \
            "0.06035207, 0.068645, 0.08241883, 0.1150524, 0.1455225, 0.192437, 0.2646126, 0.3755311, 0.5457986, 0.8070071, 1.822262", \
            "0.06035282, 0.06864669, 0.08242128, 0.115055, 0.1455241, 0.1924388, 0.2646149, 0.3755321, 0.5457988, 0.807003, 1.822257", \
            "0.06036252, 0.06865816, 0.0824351, 0.1150686, 0.1455346, 0.1924449, 0.2646175, 0.3755328, 0.5457965, 0.8070071, 1.822265", \
            "0.0604848, 0.06877017, 0.08253131, 0.1151355, 0.1455822, 0.1924726, 0.2646297, 0.3755331, 0.5457999, 0.8070072, 1.822264", \
            "0.06164958, 0.06984319, 0.08346196, 0.1157959, 0.1460625, 0.192758, 0.2647533, 0.3755719, 0.5458059, 0.8070062, 1.822265", \
            "0.06270535, 0.07086097, 0.08441102, 0.1165983, 0.1467021, 0.1932185, 0.2650462, 0.3757137, 0.5458296, 0.807009, 1.822251", \
            "0.06422359, 0.07231257, 0.08574779, 0.1176492, 0.1475772, 0.1939106, 0.2654805, 0.3759546, 0.5459775, 0.807047, 1.822253", \
            "0.06646615, 0.0744639, 0.08774262, 0.1192767, 0.1489, 0.1948536, 0.2661234, 0.3763335, 0.5461658, 0.8071869, 1.822265", \
            "0.06985526, 0.07772117, 0.09078163, 0.1218049, 0.1509973, 0.1964138, 0.2671194, 0.3768844, 0.5464677, 0.8073511, 1.82233", \
            "0.07481239, 0.08251414, 0.09529781, 0.1256555, 0.1542607, 0.1989136, 0.2687806, 0.3777909, 0.5468837, 0.8075855, 1.82246");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.03764065, 0.04022159, 0.04426146, 0.05312769, 0.06093243, 0.07250104, 0.08980501, 0.1160238, 0.1562615, 0.2186531, 0.4675934", \
            "0.03763979, 0.04021887, 0.04426032, 0.05312595, 0.06092918, 0.07249838, 0.08980573, 0.1160208, 0.1562493, 0.2186776, 0.4676237", \
            "0.03764251, 0.04022239, 0.04426129, 0.05312911, 0.06093257, 0.07249377, 0.08980652, 0.1160184, 0.1562616, 0.2186562, 0.4676151", \
            "0.03765791, 0.04023978, 0.04427853, 0.05314596, 0.06094641, 0.07250515, 0.08981071, 0.1160303, 0.1562566, 0.2186528, 0.467623", \
            "0.0377218, 0.0403035, 0.0443434, 0.05320464, 0.06099925, 0.07255149, 0.08984618, 0.11605, 0.1562764, 0.2186733, 0.4675694", \
            "0.03820979, 0.04078312, 0.04480707, 0.05362665, 0.06138193, 0.07288694, 0.09012001, 0.1162547, 0.1563923, 0.2187422, 0.4676243", \
            "0.0408089, 0.04333899, 0.04727173, 0.05585351, 0.06340533, 0.07463344, 0.09152659, 0.1173008, 0.1571288, 0.2192059, 0.4677146", \
            "0.04515553, 0.04776267, 0.05178113, 0.06043726, 0.06795496, 0.07905764, 0.09567724, 0.1209082, 0.1599598, 0.2211254, 0.4681475", \
            "0.05088762, 0.0536197, 0.05777994, 0.06656921, 0.07409312, 0.08509518, 0.101473, 0.1263401, 0.164806, 0.2250756, 0.4697469", \
            "0.0581581, 0.0610982, 0.06551862, 0.07464837, 0.08228014, 0.0932533, 0.1093731, 0.1337016, 0.1713157, 0.23047, 0.4725082", \
            "0.0668365, 0.07006256, 0.07486474, 0.084595, 0.09252603, 0.1036668, 0.1196805, 0.1434756, 0.180081, 0.2377526, 0.476329");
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
            "0.05319987, 0.06019112, 0.07135577, 0.09660052, 0.1194277, 0.1539501, 0.2064045, 0.2864099, 0.4087701, 0.5962321, 1.324254", \
            "0.05631879, 0.06319375, 0.07434745, 0.09989663, 0.1230596, 0.1580024, 0.2108889, 0.291282, 0.413951, 0.6015959, 1.32986", \
            "0.0639829, 0.07063064, 0.08153167, 0.1068474, 0.1300167, 0.1651047, 0.218258, 0.298978, 0.4219683, 0.6098914, 1.338442", \
            "0.08083468, 0.08709615, 0.0975682, 0.1223244, 0.145238, 0.1801777, 0.2333527, 0.3142664, 0.4375623, 0.625822, 1.354898", \
            "0.1087684, 0.1170718, 0.1294576, 0.1542703, 0.1766373, 0.2111189, 0.2639508, 0.3447019, 0.468052, 0.6565421, 1.386264", \
            "0.1459192, 0.1573834, 0.1744419, 0.2085359, 0.235421, 0.2711258, 0.3231529, 0.4033149, 0.5262461, 0.7145595, 1.44459", \
            "0.1696121, 0.1830766, 0.2031469, 0.2432828, 0.2748705, 0.3168103, 0.3716127, 0.45123, 0.5737455, 0.761733, 1.491562", \
            "0.1972914, 0.2129687, 0.2364257, 0.2835078, 0.3206097, 0.3698072, 0.4339035, 0.5168508, 0.6387794, 0.8262636, 1.555513", \
            "0.2306342, 0.2487387, 0.2759648, 0.3309664, 0.3744989, 0.4323072, 0.5075486, 0.6041036, 0.7291182, 0.9158972, 1.644061", \
            "0.2715294, 0.2922661, 0.3236095, 0.3874351, 0.438304, 0.5061319, 0.5945969, 0.708016, 0.8519228, 1.040595, 1.767056", \
            "0.3211247, 0.3446459, 0.3803443, 0.4535808, 0.5124162, 0.5913451, 0.6947865, 0.8277047, 0.9961489, 1.208197, 1.933271");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01785981, 0.01945777, 0.02196365, 0.02754619, 0.03256868, 0.04015323, 0.0516692, 0.06923482, 0.09609353, 0.137237, 0.2971137", \
            "0.02379214, 0.0254254, 0.02799187, 0.03369452, 0.03878821, 0.04644528, 0.05802763, 0.07564636, 0.102545, 0.1437131, 0.3035502", \
            "0.03077918, 0.03300952, 0.03626122, 0.04255307, 0.04769183, 0.0553952, 0.06702931, 0.08469513, 0.1116416, 0.1528394, 0.3126744", \
            "0.03912932, 0.04229774, 0.04693072, 0.05595298, 0.0628922, 0.07196545, 0.0838685, 0.1015638, 0.1285444, 0.1697858, 0.3296771", \
            "0.04858183, 0.05310656, 0.05974436, 0.07270654, 0.08267075, 0.09563543, 0.1122132, 0.1331949, 0.1605616, 0.2017965, 0.3617219", \
            "0.05760447, 0.0640482, 0.07351359, 0.09203906, 0.1063004, 0.1248482, 0.1484823, 0.1781769, 0.215187, 0.261217, 0.4209944", \
            "0.06106851, 0.06878791, 0.08012825, 0.1023266, 0.1194217, 0.1416579, 0.1699829, 0.2055025, 0.2496227, 0.3042135, 0.4685515", \
            "0.06277925, 0.0720168, 0.08558735, 0.1121495, 0.1326046, 0.1592123, 0.1930993, 0.2355513, 0.2881608, 0.3530002, 0.5330908", \
            "0.0615836, 0.07264739, 0.08890754, 0.1207432, 0.1452562, 0.177138, 0.2177327, 0.2685603, 0.331447, 0.4087424, 0.6199508", \
            "0.05569928, 0.06894479, 0.08843089, 0.1266209, 0.1560418, 0.1943075, 0.2430196, 0.3039812, 0.3793285, 0.4717445, 0.7228788", \
            "0.04300561, 0.05876324, 0.08198272, 0.1275766, 0.1627482, 0.2085192, 0.2667964, 0.3397067, 0.4297599, 0.540049, 0.8384636");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05648813, 0.06522334, 0.0795957, 0.1132099, 0.1442546, 0.1917032, 0.2642882, 0.3754346, 0.5457817, 0.8070051, 1.822258", \
            "0.0561478, 0.06494137, 0.07938795, 0.1130987, 0.1441867, 0.1916701, 0.2642735, 0.3754287, 0.5457817, 0.8070063, 1.822252", \
            "0.05554665, 0.06444864, 0.07902966, 0.1129131, 0.1440744, 0.1916113, 0.2642506, 0.375423, 0.5457804, 0.8070035, 1.822265", \
            "0.0586738, 0.06630012, 0.0794466, 0.112244, 0.143721, 0.1914477, 0.2641842, 0.375406, 0.5457759, 0.8070062, 1.822265", \
            "0.07467078, 0.08054149, 0.09117382, 0.1188081, 0.1465402, 0.1914529, 0.2638698, 0.3753296, 0.5457677, 0.8070042, 1.822265", \
            "0.09631112, 0.1056024, 0.119729, 0.1466161, 0.1693896, 0.2074824, 0.2710397, 0.37592, 0.5456576, 0.8069959, 1.822265", \
            "0.1115833, 0.1218995, 0.1374511, 0.1693578, 0.1943739, 0.2287075, 0.2867142, 0.3843692, 0.5462042, 0.806967, 1.822265", \
            "0.1303648, 0.1421058, 0.159685, 0.1952891, 0.2239212, 0.2626937, 0.3153334, 0.4047756, 0.5560807, 0.8070209, 1.822257", \
            "0.1531669, 0.1667394, 0.1870027, 0.2276999, 0.2600084, 0.3035394, 0.3616859, 0.4431232, 0.5821323, 0.81761, 1.822261", \
            "0.1807111, 0.1964373, 0.2199807, 0.2672162, 0.3044635, 0.3540885, 0.4196643, 0.5059819, 0.6327188, 0.8498801, 1.822249", \
            "0.2134269, 0.2314446, 0.2586003, 0.3134537, 0.3567585, 0.4141715, 0.4891286, 0.5868053, 0.7149081, 0.9134175, 1.828616");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01008143, 0.01192047, 0.01499414, 0.02229031, 0.02909058, 0.03954352, 0.0555843, 0.08019292, 0.1179512, 0.1758921, 0.4010943", \
            "0.01068331, 0.01230893, 0.01514766, 0.0223017, 0.02909522, 0.03954182, 0.05557111, 0.08019394, 0.1179503, 0.1758949, 0.4011579", \
            "0.01472185, 0.0162079, 0.01839195, 0.02423336, 0.03019892, 0.03989701, 0.05558663, 0.08019385, 0.1179618, 0.1758761, 0.4011435", \
            "0.02135678, 0.02329544, 0.02626012, 0.03248765, 0.03750791, 0.0454479, 0.05889274, 0.08128986, 0.1179616, 0.1758893, 0.4011488", \
            "0.03245484, 0.03504101, 0.03891159, 0.04680176, 0.05321747, 0.06205296, 0.07406143, 0.09251839, 0.1241686, 0.177401, 0.4011557", \
            "0.05015789, 0.05375647, 0.05905204, 0.06954864, 0.07784687, 0.08903387, 0.1040464, 0.1241789, 0.1515501, 0.1961988, 0.4019675", \
            "0.06281061, 0.06710765, 0.07339741, 0.08573816, 0.09537518, 0.10822, 0.1252492, 0.1478304, 0.177903, 0.2195205, 0.4097883", \
            "0.07862536, 0.08376624, 0.09126353, 0.1058671, 0.1171597, 0.1320609, 0.151581, 0.1771547, 0.2107978, 0.255438, 0.4296262", \
            "0.0987378, 0.1049107, 0.1138932, 0.1312943, 0.1446528, 0.1621343, 0.184789, 0.2140983, 0.2521953, 0.3021151, 0.4681338", \
            "0.1244071, 0.1318424, 0.1426503, 0.1635125, 0.1794364, 0.200139, 0.2267259, 0.2607332, 0.3043734, 0.3608397, 0.5332669", \
            "0.1563391, 0.1652691, 0.1782567, 0.2032865, 0.222314, 0.2469208, 0.2782911, 0.3180265, 0.368432, 0.4328272, 0.6249715");
        }
      }
    }
  }
}

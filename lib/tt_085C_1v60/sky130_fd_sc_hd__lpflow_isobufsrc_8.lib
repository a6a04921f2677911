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
      capacitance : 0.004133447;
      rise_capacitance : 0.004235657;
      fall_capacitance : 0.004031237;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0156068;
      rise_capacitance : 0.01700753;
      fall_capacitance : 0.01420608;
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
            "0.1486784, 0.1556737, 0.1668977, 0.1923708, 0.2153923, 0.2501358, 0.3028108, 0.3830208, 0.5055372, 0.6930754, 1.421221", \
            "0.154841, 0.161835, 0.1730567, 0.1985296, 0.2215559, 0.2563101, 0.3090006, 0.3892295, 0.5117783, 0.6993404, 1.427351", \
            "0.1637984, 0.1707845, 0.181991, 0.2074339, 0.230447, 0.2651997, 0.3179022, 0.3981543, 0.5207298, 0.7083246, 1.436426", \
            "0.1806585, 0.1876121, 0.1987676, 0.2241223, 0.2470927, 0.2818259, 0.3345463, 0.41485, 0.5374942, 0.7251623, 1.453478", \
            "0.211559, 0.2184789, 0.2295866, 0.2548616, 0.2777918, 0.3125062, 0.365251, 0.4456308, 0.5683874, 0.7561759, 1.484654", \
            "0.2568676, 0.2638769, 0.2750942, 0.3004792, 0.3234252, 0.3581294, 0.4108681, 0.4912805, 0.6141216, 0.8020296, 1.530777", \
            "0.2849278, 0.2920318, 0.3033583, 0.3289011, 0.3519294, 0.3867125, 0.4394692, 0.5198763, 0.6427346, 0.8306835, 1.559536", \
            "0.316181, 0.3234242, 0.3349268, 0.3607158, 0.3838518, 0.4186829, 0.4714853, 0.5519517, 0.6748109, 0.8627833, 1.591734", \
            "0.3509618, 0.3584075, 0.3701712, 0.396342, 0.4196611, 0.4546139, 0.5074533, 0.5879059, 0.7108431, 0.8988259, 1.627848", \
            "0.3888153, 0.3965576, 0.4087092, 0.4354678, 0.4590886, 0.4942661, 0.5472027, 0.6276482, 0.7505423, 0.9386122, 1.667681", \
            "0.4276445, 0.435812, 0.4485281, 0.4761718, 0.5002737, 0.5358416, 0.5889879, 0.669463, 0.7923093, 0.9803285, 1.709508");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1640297, 0.1670711, 0.1717015, 0.181419, 0.1894985, 0.2007934, 0.2165177, 0.2385059, 0.2696583, 0.314723, 0.4821937", \
            "0.1707031, 0.1737318, 0.1783583, 0.1880771, 0.1961587, 0.2074565, 0.2231874, 0.2451891, 0.2763751, 0.3214824, 0.488826", \
            "0.1805432, 0.1835612, 0.1881841, 0.1979041, 0.205987, 0.2172874, 0.2330218, 0.2550292, 0.2862254, 0.3313556, 0.4988578", \
            "0.1993255, 0.2023336, 0.2069525, 0.2166734, 0.2247607, 0.2360648, 0.2518056, 0.2738191, 0.3050249, 0.3501708, 0.5177661", \
            "0.2354775, 0.2384817, 0.2431008, 0.2528283, 0.2609221, 0.2722387, 0.2879939, 0.3100242, 0.3412468, 0.3864115, 0.5540769", \
            "0.3025993, 0.3056169, 0.3102569, 0.3200274, 0.3281565, 0.3395168, 0.3553241, 0.3774082, 0.4086789, 0.4538842, 0.6216156", \
            "0.35309, 0.356218, 0.3610145, 0.371042, 0.3793257, 0.3908502, 0.406817, 0.4290424, 0.4604235, 0.505698, 0.6734726", \
            "0.4130281, 0.4163731, 0.4214919, 0.4321603, 0.4409281, 0.4530417, 0.4696633, 0.4925419, 0.5244221, 0.5699667, 0.7378328", \
            "0.4844213, 0.4880601, 0.493614, 0.5051333, 0.5145293, 0.5274062, 0.5449056, 0.5687215, 0.6015677, 0.6479923, 0.816536", \
            "0.5691201, 0.5731293, 0.579242, 0.5918821, 0.6021304, 0.6160552, 0.6347515, 0.6598407, 0.6939266, 0.7413998, 0.9112907", \
            "0.6666756, 0.6711136, 0.6778853, 0.6918645, 0.7031703, 0.7184478, 0.73874, 0.7655366, 0.8012907, 0.850215, 1.021573");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.06035146, 0.06864479, 0.08241845, 0.1150515, 0.1455215, 0.1924369, 0.2646133, 0.37553, 0.5457953, 0.807001, 1.822254", \
            "0.06035199, 0.06864505, 0.08241909, 0.1150526, 0.145522, 0.1924368, 0.2646136, 0.3755287, 0.5457965, 0.8070043, 1.822249", \
            "0.06035272, 0.06864629, 0.08242134, 0.1150555, 0.1455243, 0.192438, 0.2646136, 0.3755306, 0.5457974, 0.8070034, 1.82225", \
            "0.06036283, 0.06865803, 0.08243488, 0.1150684, 0.1455352, 0.1924446, 0.2646161, 0.3755306, 0.5457975, 0.8070028, 1.822255", \
            "0.06048482, 0.06876965, 0.08253075, 0.1151349, 0.1455822, 0.1924719, 0.2646281, 0.3755344, 0.5457961, 0.8070041, 1.822256", \
            "0.06164986, 0.06984354, 0.08346223, 0.1157952, 0.1460625, 0.1927573, 0.2647526, 0.375571, 0.5458018, 0.8070041, 1.822257", \
            "0.06270575, 0.07086066, 0.0844117, 0.1165982, 0.1467019, 0.1932183, 0.2650449, 0.3757116, 0.5458295, 0.8070037, 1.822257", \
            "0.06422365, 0.07231254, 0.08574743, 0.1176496, 0.1475765, 0.1939089, 0.2654807, 0.3759522, 0.545976, 0.8070437, 1.822257", \
            "0.06646562, 0.07446349, 0.08774237, 0.119276, 0.1488997, 0.1948531, 0.2661214, 0.3763321, 0.5461678, 0.8071846, 1.822252", \
            "0.06985512, 0.07772135, 0.09078148, 0.1218045, 0.1509968, 0.1964132, 0.267118, 0.3768814, 0.5464691, 0.8073466, 1.822323", \
            "0.07481215, 0.08251414, 0.09529745, 0.1256552, 0.1542597, 0.1989127, 0.2687794, 0.3777899, 0.5468817, 0.8075804, 1.822455");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.03764112, 0.04022043, 0.04426122, 0.05312866, 0.06092878, 0.07249388, 0.0898037, 0.1160126, 0.1562404, 0.218662, 0.4675892", \
            "0.03763986, 0.0402188, 0.04425937, 0.05312657, 0.06092857, 0.07249541, 0.08980218, 0.1160116, 0.1562461, 0.2186499, 0.4675961", \
            "0.03764125, 0.04022159, 0.04426169, 0.05312935, 0.06093039, 0.07249583, 0.08980331, 0.1160122, 0.1562432, 0.2186497, 0.4675972", \
            "0.03765779, 0.04023854, 0.04427922, 0.05314393, 0.0609428, 0.07250824, 0.08980902, 0.1160206, 0.1562526, 0.2186606, 0.4675885", \
            "0.03772081, 0.04030321, 0.04434165, 0.05320427, 0.06099748, 0.0725524, 0.08984465, 0.116044, 0.1562593, 0.218667, 0.4675874", \
            "0.03820906, 0.0407824, 0.04480578, 0.05362588, 0.06137947, 0.07288463, 0.09010922, 0.1162406, 0.1563875, 0.2187543, 0.4676153", \
            "0.0408081, 0.04333748, 0.04727112, 0.05585543, 0.06340269, 0.07463129, 0.09152156, 0.1173022, 0.1571278, 0.2192113, 0.4677102", \
            "0.04515535, 0.04776374, 0.05178116, 0.06043508, 0.06795703, 0.07905907, 0.09567226, 0.1209071, 0.1599428, 0.2211035, 0.46811", \
            "0.05088786, 0.05361963, 0.05777886, 0.06657014, 0.07409135, 0.08509448, 0.1014645, 0.1263244, 0.1647986, 0.2250532, 0.4697052", \
            "0.05815876, 0.06109897, 0.06551837, 0.07464894, 0.0822784, 0.09324742, 0.1093714, 0.1336879, 0.1712863, 0.2304674, 0.472466", \
            "0.06683578, 0.07006219, 0.07486465, 0.08459379, 0.09252494, 0.1036646, 0.1196748, 0.143476, 0.1800713, 0.2377476, 0.4762846");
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
            "0.05320009, 0.06019143, 0.07135638, 0.09660228, 0.1194304, 0.1539556, 0.2064106, 0.2864147, 0.4087467, 0.5961862, 1.324202", \
            "0.05631875, 0.06319381, 0.07434777, 0.09989705, 0.1230604, 0.1580041, 0.210892, 0.2912862, 0.4139557, 0.6015913, 1.329696", \
            "0.0639829, 0.07063049, 0.08153175, 0.1068477, 0.1300168, 0.1651052, 0.2182595, 0.2989804, 0.421974, 0.6098988, 1.338359", \
            "0.08083477, 0.08709617, 0.09756837, 0.1223244, 0.1452383, 0.1801781, 0.2333536, 0.3142683, 0.4375665, 0.6258289, 1.35491", \
            "0.1087684, 0.1170719, 0.1294576, 0.1542702, 0.1766375, 0.2111188, 0.2639513, 0.3447025, 0.4680537, 0.6565456, 1.386284", \
            "0.1459191, 0.1573835, 0.174442, 0.2085359, 0.235421, 0.2711258, 0.3231531, 0.403316, 0.5262468, 0.7145631, 1.444604", \
            "0.1696121, 0.1830766, 0.2031469, 0.2432827, 0.2748707, 0.3168105, 0.3716124, 0.4512305, 0.5737458, 0.7617359, 1.491573", \
            "0.1972915, 0.2129687, 0.2364257, 0.2835079, 0.3206098, 0.3698074, 0.4339036, 0.5168504, 0.6387802, 0.8262655, 1.55552", \
            "0.2306345, 0.248739, 0.2759652, 0.3309668, 0.3744994, 0.4323079, 0.5075497, 0.6041047, 0.7291192, 0.9158977, 1.644066", \
            "0.2715293, 0.2922659, 0.3236092, 0.3874347, 0.4383036, 0.5061316, 0.5945966, 0.708016, 0.8519224, 1.040595, 1.76706", \
            "0.3211247, 0.3446459, 0.3803444, 0.4535809, 0.5124162, 0.5913451, 0.6947864, 0.827705, 0.9961487, 1.208198, 1.933271");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01785962, 0.01945751, 0.02196316, 0.02754637, 0.0325686, 0.04015106, 0.05166508, 0.06921834, 0.09604413, 0.137144, 0.2968475", \
            "0.02379205, 0.02542557, 0.02799134, 0.03369419, 0.03878938, 0.04644461, 0.05802788, 0.07564706, 0.1025438, 0.1436932, 0.3033558", \
            "0.03077917, 0.03300958, 0.03626152, 0.04255318, 0.04769191, 0.05539548, 0.06702952, 0.08469798, 0.1116451, 0.1528446, 0.3126145", \
            "0.03912946, 0.04229793, 0.04693084, 0.0559532, 0.06289256, 0.07196518, 0.08386823, 0.1015671, 0.1285501, 0.1697908, 0.3296832", \
            "0.04858173, 0.05310655, 0.05974418, 0.0727067, 0.08267062, 0.09563512, 0.1122152, 0.1331953, 0.1605654, 0.2017992, 0.3617259", \
            "0.05760441, 0.06404839, 0.07351388, 0.09203927, 0.1063005, 0.1248476, 0.1484838, 0.1781771, 0.2151915, 0.2612184, 0.4209938", \
            "0.06106854, 0.0687879, 0.08012811, 0.1023267, 0.1194215, 0.1416581, 0.1699833, 0.205505, 0.2496253, 0.3042185, 0.4685482", \
            "0.06277926, 0.07201697, 0.08558744, 0.1121495, 0.1326048, 0.1592123, 0.1930989, 0.235552, 0.2881633, 0.3530071, 0.5330917", \
            "0.06158357, 0.07264736, 0.08890761, 0.1207432, 0.1452564, 0.1771384, 0.2177334, 0.2685611, 0.3314496, 0.4087421, 0.6199717", \
            "0.05569938, 0.06894482, 0.08843101, 0.1266212, 0.1560424, 0.1943078, 0.2430202, 0.3039807, 0.3793309, 0.4717461, 0.722886", \
            "0.04300563, 0.05876325, 0.08198275, 0.1275768, 0.1627481, 0.2085201, 0.2667966, 0.3397068, 0.4297597, 0.5400521, 0.8384636");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05648831, 0.0652228, 0.07959632, 0.1132091, 0.1442542, 0.1917036, 0.2642866, 0.3754325, 0.5457817, 0.8070023, 1.822253", \
            "0.05614795, 0.06494144, 0.07938795, 0.1130988, 0.1441865, 0.1916696, 0.2642733, 0.3754292, 0.5457802, 0.8070033, 1.822249", \
            "0.05554664, 0.06444868, 0.07903007, 0.1129127, 0.1440742, 0.1916108, 0.2642496, 0.3754218, 0.54578, 0.8069997, 1.82225", \
            "0.05867347, 0.0663002, 0.07944663, 0.1122448, 0.1437216, 0.1914464, 0.2641844, 0.375404, 0.5457773, 0.8070031, 1.822255", \
            "0.07467069, 0.08054075, 0.09117433, 0.1188075, 0.1465393, 0.1914513, 0.2638689, 0.3753278, 0.5457656, 0.8070015, 1.822253", \
            "0.09631129, 0.1056022, 0.1197289, 0.1466157, 0.1693887, 0.207481, 0.2710386, 0.3759153, 0.5456564, 0.8069962, 1.822255", \
            "0.1115829, 0.1218995, 0.1374508, 0.1693571, 0.1943734, 0.2287073, 0.2867153, 0.3843676, 0.546205, 0.8069652, 1.822256", \
            "0.1303648, 0.1421059, 0.1596848, 0.1952893, 0.2239213, 0.2626933, 0.3153329, 0.4047748, 0.5560828, 0.8070166, 1.822252", \
            "0.1531668, 0.1667398, 0.1870027, 0.2276992, 0.2600081, 0.3035396, 0.3616854, 0.4431238, 0.5821324, 0.8176042, 1.822257", \
            "0.1807108, 0.1964371, 0.2199806, 0.2672157, 0.3044626, 0.354087, 0.4196628, 0.5059779, 0.6327181, 0.8498823, 1.822241", \
            "0.2134269, 0.2314447, 0.2586001, 0.3134534, 0.3567576, 0.4141712, 0.4891285, 0.5868031, 0.7149072, 0.9134138, 1.828603");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01008021, 0.01191873, 0.01499255, 0.02229011, 0.02909011, 0.03953924, 0.05557375, 0.08018449, 0.1179465, 0.1758888, 0.4011153", \
            "0.01068353, 0.01230794, 0.01514533, 0.02230363, 0.02909402, 0.03953778, 0.05557754, 0.08018273, 0.1179518, 0.1758774, 0.40112", \
            "0.01472216, 0.01620715, 0.01839328, 0.02422876, 0.03019542, 0.03989788, 0.05558423, 0.08018712, 0.1179516, 0.1758832, 0.4011194", \
            "0.02135632, 0.02329398, 0.02625907, 0.03248331, 0.03750507, 0.04544127, 0.05889178, 0.08128246, 0.1179603, 0.1758835, 0.4011217", \
            "0.03245533, 0.03504199, 0.03891168, 0.04680216, 0.05321422, 0.062046, 0.07405006, 0.09249839, 0.1241713, 0.1773903, 0.4011033", \
            "0.05015801, 0.05375681, 0.05905176, 0.06954737, 0.07784539, 0.08903403, 0.1040414, 0.1241774, 0.151522, 0.1961582, 0.4018682", \
            "0.06281026, 0.06710757, 0.07339711, 0.08573772, 0.09537405, 0.1082169, 0.1252456, 0.1478215, 0.1778897, 0.2194833, 0.4096702", \
            "0.07862531, 0.08376622, 0.09126348, 0.1058668, 0.1171592, 0.1320577, 0.1515772, 0.1771466, 0.2107879, 0.2554297, 0.4295599", \
            "0.09873804, 0.104911, 0.1138931, 0.1312943, 0.1446527, 0.1621328, 0.1847862, 0.2140971, 0.2521833, 0.3020922, 0.4681498", \
            "0.1244069, 0.1318422, 0.1426498, 0.1635118, 0.1794358, 0.2001381, 0.2267252, 0.2607299, 0.3043693, 0.360833, 0.5331986", \
            "0.1563392, 0.1652691, 0.1782568, 0.2032865, 0.2223138, 0.2469205, 0.2782896, 0.3180253, 0.3684247, 0.4328201, 0.6249353");
        }
      }
    }
  }
}

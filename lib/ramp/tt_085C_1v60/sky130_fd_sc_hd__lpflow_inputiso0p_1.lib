/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso0p_1__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.008174066;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.00650868;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.0119897;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.008034844;
    }
    cell_leakage_power : 0.008676823;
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
      capacitance : 0.001494086;
      rise_capacitance : 0.001489798;
      fall_capacitance : 0.001498375;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001377166;
      rise_capacitance : 0.001368857;
      fall_capacitance : 0.001385475;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(!SLEEP&A)";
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
            "0.11096, 0.1276744, 0.1470187, 0.1823981, 0.2105088, 0.2496115, 0.3043875, 0.381413, 0.4900639, 0.6432716, 1.165066", \
            "0.116898, 0.1336115, 0.1529555, 0.1883458, 0.2164722, 0.2555931, 0.3103868, 0.3874556, 0.4960971, 0.6493146, 1.170889", \
            "0.1240475, 0.1407522, 0.1600785, 0.1954508, 0.2235807, 0.2627132, 0.3175223, 0.3946026, 0.5032413, 0.656526, 1.178609", \
            "0.1364598, 0.1531051, 0.1723705, 0.2076899, 0.2358158, 0.2749675, 0.3298106, 0.4069293, 0.515597, 0.6688894, 1.190813", \
            "0.1588032, 0.1754817, 0.1947287, 0.2300125, 0.2581359, 0.2973068, 0.3521936, 0.4293706, 0.538097, 0.6914355, 1.213269", \
            "0.1924724, 0.2099794, 0.2298103, 0.2656787, 0.2939774, 0.3331855, 0.3880907, 0.4653073, 0.5740943, 0.7274989, 1.249473", \
            "0.2144405, 0.2324915, 0.2526766, 0.2887812, 0.317233, 0.3567338, 0.4118235, 0.4890472, 0.5978454, 0.7512733, 1.273296", \
            "0.239218, 0.2580345, 0.2787239, 0.3152173, 0.3437535, 0.3832557, 0.4384931, 0.5160914, 0.6249168, 0.7783504, 1.300402", \
            "0.2665406, 0.2864905, 0.3079198, 0.3450122, 0.373708, 0.4132562, 0.4684538, 0.5460081, 0.6552448, 0.8088279, 1.330886", \
            "0.2952536, 0.3169299, 0.3394828, 0.3775087, 0.4064827, 0.4461498, 0.5013368, 0.5788136, 0.6879527, 0.8418457, 1.364175", \
            "0.3227408, 0.346867, 0.3711253, 0.4106003, 0.4400408, 0.4799503, 0.5351838, 0.6125933, 0.7216319, 0.8754142, 1.398312");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1520425, 0.1655113, 0.1795158, 0.2021552, 0.2184621, 0.2397419, 0.268034, 0.3064093, 0.3593782, 0.4335001, 0.6848846", \
            "0.1580939, 0.1715704, 0.1855877, 0.2082467, 0.2245636, 0.2458526, 0.2741489, 0.3125175, 0.3654853, 0.4395494, 0.6908883", \
            "0.1675478, 0.1810107, 0.1950224, 0.2176869, 0.2340102, 0.2553064, 0.283611, 0.3219864, 0.3749619, 0.4490277, 0.700302", \
            "0.1862645, 0.1997005, 0.2136885, 0.236343, 0.2526706, 0.2739752, 0.3022902, 0.3406778, 0.3936641, 0.4677451, 0.7190405", \
            "0.2230631, 0.2364476, 0.2503948, 0.2730302, 0.2893656, 0.3106868, 0.339023, 0.3774326, 0.4304431, 0.5045478, 0.7559044", \
            "0.2921453, 0.3054917, 0.3194258, 0.3420845, 0.3584507, 0.3798133, 0.4081967, 0.4466532, 0.4997072, 0.5738511, 0.8252869", \
            "0.3441159, 0.3581678, 0.3725311, 0.3955188, 0.4120127, 0.4334791, 0.4619409, 0.500452, 0.5535392, 0.6277032, 0.879165", \
            "0.4057246, 0.4210358, 0.4364341, 0.4606871, 0.4778221, 0.4998712, 0.5287116, 0.56742, 0.6205828, 0.6947613, 0.9462248", \
            "0.4794545, 0.4964018, 0.513154, 0.538964, 0.5569007, 0.5797279, 0.6093735, 0.6488188, 0.7025198, 0.7768164, 1.028202", \
            "0.5675747, 0.5865331, 0.6050518, 0.6329603, 0.6519588, 0.6758079, 0.7063701, 0.7465278, 0.8007301, 0.8756016, 1.127374", \
            "0.6700549, 0.6913228, 0.7119574, 0.7425619, 0.7629533, 0.7881276, 0.8198936, 0.8610415, 0.9159017, 0.9910412, 1.243593");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03346276, 0.05030468, 0.0724831, 0.1176133, 0.1556531, 0.2099821, 0.2872987, 0.3969665, 0.5521424, 0.7714338, 1.518514", \
            "0.03346748, 0.05030957, 0.07248786, 0.1176144, 0.1556542, 0.2099806, 0.2873, 0.3969662, 0.5521451, 0.7714338, 1.518518", \
            "0.03346194, 0.05030844, 0.07248876, 0.1176179, 0.1556553, 0.2099805, 0.287297, 0.3969624, 0.5521412, 0.7714343, 1.518518", \
            "0.03344874, 0.05031467, 0.0725063, 0.1176295, 0.1556611, 0.2099806, 0.2872961, 0.3969657, 0.5521401, 0.7714277, 1.518513", \
            "0.03411506, 0.05071552, 0.07275007, 0.1177362, 0.1557157, 0.2100063, 0.2873032, 0.3969642, 0.5521406, 0.7714342, 1.518514", \
            "0.03669398, 0.05331011, 0.075155, 0.1194525, 0.1569575, 0.2107896, 0.2876715, 0.3970496, 0.5521583, 0.7714331, 1.518519", \
            "0.03864214, 0.05510515, 0.0766235, 0.1207062, 0.1581626, 0.2117616, 0.288454, 0.3976271, 0.5523695, 0.7714452, 1.518518", \
            "0.04141601, 0.05762093, 0.07874919, 0.1221357, 0.1592383, 0.2128194, 0.2893387, 0.3983388, 0.5530179, 0.7718682, 1.518511", \
            "0.04546233, 0.06127974, 0.08183951, 0.1242799, 0.1608089, 0.2137953, 0.290144, 0.3991336, 0.5536872, 0.7725043, 1.51861", \
            "0.0511862, 0.06665899, 0.08644209, 0.1275408, 0.1632536, 0.2154418, 0.2910937, 0.399724, 0.5544027, 0.7731535, 1.519295", \
            "0.05858532, 0.07413805, 0.09312615, 0.1324359, 0.1670096, 0.2180528, 0.2927018, 0.4005642, 0.5548164, 0.7738095, 1.519949");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02956195, 0.03871813, 0.04952304, 0.06960872, 0.08576417, 0.1085147, 0.1409671, 0.1876432, 0.254871, 0.3513655, 0.6844564", \
            "0.0295645, 0.03871969, 0.04952202, 0.06960469, 0.08576215, 0.108513, 0.1409627, 0.1876414, 0.2548799, 0.351358, 0.6844802", \
            "0.02956405, 0.03872269, 0.04952771, 0.06960839, 0.08575932, 0.1085083, 0.1409621, 0.1876311, 0.2548792, 0.3513776, 0.6844909", \
            "0.02956499, 0.03873443, 0.04954797, 0.06962873, 0.08577373, 0.1085191, 0.1409622, 0.1876354, 0.254866, 0.351366, 0.6844783", \
            "0.02957307, 0.03878137, 0.04961455, 0.06969073, 0.08581946, 0.1085509, 0.1409831, 0.1876441, 0.2548741, 0.3513782, 0.6844652", \
            "0.02997969, 0.03914983, 0.04993738, 0.06992912, 0.08601139, 0.1086898, 0.1410773, 0.1877057, 0.2549104, 0.3513991, 0.6844885", \
            "0.03304397, 0.04173745, 0.05200109, 0.07133242, 0.08708534, 0.1094721, 0.1416288, 0.1880559, 0.2551246, 0.3514935, 0.684519", \
            "0.03761437, 0.04640302, 0.05660013, 0.07562646, 0.09097685, 0.112745, 0.1441345, 0.1897726, 0.2560851, 0.351971, 0.6845895", \
            "0.04344388, 0.05246234, 0.06258073, 0.0812063, 0.09629706, 0.1177555, 0.1487214, 0.1935666, 0.2589274, 0.3538257, 0.6849073", \
            "0.05067296, 0.06017475, 0.07039972, 0.08866013, 0.1033244, 0.124167, 0.1542903, 0.1983631, 0.2630137, 0.3568944, 0.6863246", \
            "0.05921545, 0.06941672, 0.08003031, 0.09815497, 0.1124069, 0.1325552, 0.1616986, 0.2044864, 0.2676529, 0.3605165, 0.6883142");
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
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2052973, 0.222047, 0.2413698, 0.2767499, 0.3049128, 0.3441062, 0.3989996, 0.4761825, 0.5848815, 0.7383287, 1.260235", \
            "0.2104092, 0.2271528, 0.2464759, 0.2818579, 0.310022, 0.349216, 0.4041067, 0.4812709, 0.5899826, 0.7433043, 1.265217", \
            "0.2195541, 0.2362931, 0.2556164, 0.2909984, 0.3191634, 0.3583592, 0.413254, 0.4904243, 0.5991396, 0.7524629, 1.274281", \
            "0.2383362, 0.2550721, 0.2743952, 0.3097762, 0.3379405, 0.3771374, 0.4320347, 0.5092122, 0.6179368, 0.771276, 1.293137", \
            "0.2752665, 0.2920016, 0.311323, 0.3466998, 0.3748614, 0.4140581, 0.4689584, 0.5461451, 0.654885, 0.8082509, 1.330226", \
            "0.3405257, 0.3572647, 0.3765787, 0.411937, 0.4400913, 0.4792867, 0.5341957, 0.6113984, 0.7201601, 0.8735449, 1.39553", \
            "0.3857805, 0.4025949, 0.421952, 0.457339, 0.4855005, 0.5247011, 0.5796177, 0.6568326, 0.7656077, 0.9190015, 1.440959", \
            "0.438975, 0.4558575, 0.4752625, 0.5107126, 0.5389249, 0.5781644, 0.633102, 0.7103309, 0.8191238, 0.9725383, 1.494589", \
            "0.5029434, 0.51993, 0.5394013, 0.5749089, 0.6031322, 0.642389, 0.6973608, 0.7746447, 0.8834587, 1.03689, 1.558966", \
            "0.5798513, 0.5969912, 0.6165568, 0.6521553, 0.6804277, 0.7197355, 0.7747351, 0.852008, 0.9608538, 1.114329, 1.636425", \
            "0.6699274, 0.6872948, 0.7069945, 0.7427099, 0.7710413, 0.8104122, 0.8654708, 0.9427792, 1.051624, 1.205093, 1.727242");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1702504, 0.1835243, 0.1973667, 0.2197841, 0.2359542, 0.2570867, 0.2852262, 0.3234266, 0.3763124, 0.4502852, 0.7014084", \
            "0.1762842, 0.1895544, 0.2033976, 0.2258177, 0.2419912, 0.2631271, 0.2912662, 0.3294876, 0.3823195, 0.4562795, 0.7074393", \
            "0.1845624, 0.1978184, 0.2116536, 0.2340707, 0.2502451, 0.2713824, 0.299526, 0.3377539, 0.3906097, 0.4645939, 0.7158536", \
            "0.199381, 0.2126191, 0.2264417, 0.2488519, 0.2650269, 0.286166, 0.3143129, 0.352542, 0.4053934, 0.4793814, 0.7304445", \
            "0.2212625, 0.2344795, 0.248286, 0.270688, 0.2868636, 0.3080056, 0.3361562, 0.3743894, 0.4272482, 0.5012402, 0.7525531", \
            "0.2493762, 0.2626285, 0.2764734, 0.2989222, 0.3151191, 0.3362788, 0.3644423, 0.4026818, 0.4555428, 0.5295297, 0.7807816", \
            "0.2660748, 0.2793237, 0.2931555, 0.3156046, 0.3318136, 0.3529907, 0.3811831, 0.4194499, 0.47232, 0.5463081, 0.7975553", \
            "0.2841704, 0.2974192, 0.3112515, 0.33371, 0.3499283, 0.3711165, 0.3993093, 0.4375747, 0.4904492, 0.564464, 0.8157103", \
            "0.3034744, 0.3167291, 0.3305681, 0.3530441, 0.3692765, 0.3904811, 0.4186899, 0.4569679, 0.5098508, 0.5838499, 0.8351107", \
            "0.3231317, 0.3364056, 0.3502613, 0.3727687, 0.389023, 0.4102514, 0.4384831, 0.4767782, 0.5296741, 0.6036785, 0.8549288", \
            "0.3411954, 0.3545166, 0.3684111, 0.3909739, 0.407262, 0.4285256, 0.4567899, 0.4951118, 0.548023, 0.6220358, 0.8732831");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03395545, 0.05074534, 0.0728493, 0.1178455, 0.1558095, 0.2100715, 0.2873456, 0.3969814, 0.5521477, 0.7714339, 1.518508", \
            "0.03395481, 0.05074627, 0.07284959, 0.117845, 0.1558073, 0.2100725, 0.2873454, 0.3969838, 0.5521517, 0.7714275, 1.5185", \
            "0.03395614, 0.0507472, 0.07285025, 0.1178461, 0.1558103, 0.2100723, 0.2873455, 0.3969804, 0.5521517, 0.7714355, 1.518513", \
            "0.03395952, 0.05074999, 0.07285177, 0.1178467, 0.1558107, 0.2100744, 0.287346, 0.396985, 0.5521448, 0.7714269, 1.518499", \
            "0.03396822, 0.0507577, 0.07285955, 0.1178531, 0.1558151, 0.2100764, 0.2873452, 0.3969808, 0.5521454, 0.771435, 1.518514", \
            "0.03408181, 0.05085767, 0.07294212, 0.1179076, 0.1558527, 0.2100992, 0.2873575, 0.396989, 0.5521455, 0.7714285, 1.518512", \
            "0.03445457, 0.05117809, 0.07320027, 0.1180741, 0.1559694, 0.2101711, 0.2873932, 0.3970049, 0.5521507, 0.7714288, 1.518504", \
            "0.0348167, 0.05151196, 0.07351775, 0.1183784, 0.1562352, 0.210385, 0.2875472, 0.3970797, 0.5521835, 0.7714352, 1.518506", \
            "0.03535288, 0.05198176, 0.07391776, 0.1186622, 0.1564659, 0.2105891, 0.2877036, 0.3972066, 0.5522746, 0.7714864, 1.518518", \
            "0.03612221, 0.05263471, 0.07447097, 0.1191066, 0.1568489, 0.2108639, 0.2878896, 0.3973426, 0.5523362, 0.7715254, 1.518529", \
            "0.03722276, 0.05353811, 0.07521167, 0.1196821, 0.1573441, 0.2112743, 0.2882062, 0.3975224, 0.5524456, 0.771569, 1.518549");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02839877, 0.03760437, 0.04845703, 0.06860154, 0.08478955, 0.1075747, 0.1400744, 0.1868146, 0.2541248, 0.3506893, 0.6839212", \
            "0.02839799, 0.03760561, 0.04845725, 0.06860154, 0.08478972, 0.1075801, 0.14008, 0.1868147, 0.2541137, 0.3506994, 0.6839278", \
            "0.02839819, 0.03760617, 0.04845738, 0.06860206, 0.08479056, 0.1075752, 0.1400794, 0.1868149, 0.2541226, 0.3506809, 0.6839194", \
            "0.02839974, 0.03760917, 0.04846278, 0.06860716, 0.0847931, 0.1075829, 0.1400814, 0.1868132, 0.2541245, 0.3506879, 0.6839043", \
            "0.02840773, 0.03762469, 0.04847878, 0.06862049, 0.08479997, 0.1075859, 0.1400822, 0.1868105, 0.2541206, 0.3506883, 0.6839258", \
            "0.02859858, 0.03783724, 0.04869397, 0.06880625, 0.08495378, 0.1077011, 0.1401565, 0.1868593, 0.254151, 0.3507089, 0.6839108", \
            "0.02863202, 0.03786406, 0.04872397, 0.06885046, 0.08501764, 0.1077896, 0.1402536, 0.1869487, 0.2542143, 0.3507469, 0.6839256", \
            "0.02869008, 0.03792724, 0.04879076, 0.06891446, 0.08506802, 0.1078168, 0.1402753, 0.1869745, 0.2542301, 0.3507755, 0.6839564", \
            "0.02878853, 0.03803312, 0.04889627, 0.06901113, 0.08515884, 0.1078949, 0.1403308, 0.1870021, 0.2542456, 0.350789, 0.6839566", \
            "0.02896115, 0.038207, 0.04906429, 0.06916124, 0.08529519, 0.1080123, 0.1404251, 0.1870687, 0.2542935, 0.3507894, 0.6839547", \
            "0.02926921, 0.03850276, 0.04934192, 0.06939688, 0.08550202, 0.1081909, 0.1405707, 0.1871751, 0.2543601, 0.3508341, 0.6839545");
        }
      }
    }
  }
}

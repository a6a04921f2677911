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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    is_isolation_cell : "true";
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
      capacitance : 0.001575042;
      rise_capacitance : 0.001631923;
      fall_capacitance : 0.001518161;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.00150564;
      rise_capacitance : 0.001589062;
      fall_capacitance : 0.001422218;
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
            "0.1109599, 0.1276738, 0.1470175, 0.182393, 0.2105009, 0.2495974, 0.3043513, 0.3813632, 0.489865, 0.6430669, 1.164785", \
            "0.1168979, 0.1336114, 0.1529554, 0.188345, 0.2164708, 0.2555897, 0.3103798, 0.3874417, 0.4960427, 0.6493661, 1.170986", \
            "0.1240475, 0.1407522, 0.1600785, 0.1954506, 0.2235803, 0.2627124, 0.3175206, 0.3945979, 0.5032272, 0.6564931, 1.178314", \
            "0.1364598, 0.1531052, 0.1723706, 0.2076899, 0.2358159, 0.2749674, 0.3298104, 0.4069283, 0.5155938, 0.668883, 1.190753", \
            "0.1588032, 0.1754817, 0.1947287, 0.2300125, 0.2581359, 0.2973068, 0.3521936, 0.4293705, 0.5380967, 0.6914356, 1.213272", \
            "0.1924724, 0.2099795, 0.2298104, 0.2656788, 0.2939775, 0.3331856, 0.3880908, 0.4653074, 0.5740944, 0.727499, 1.249469", \
            "0.2144405, 0.2324915, 0.2526766, 0.288781, 0.317233, 0.3567343, 0.4118236, 0.4890472, 0.5978454, 0.7512733, 1.273293", \
            "0.239218, 0.2580345, 0.2787239, 0.3152171, 0.3437537, 0.3832553, 0.4384928, 0.5160914, 0.6249167, 0.77835, 1.300398", \
            "0.2665408, 0.2864908, 0.3079201, 0.3450124, 0.3737083, 0.4132563, 0.4684546, 0.5460079, 0.6552466, 0.8088278, 1.330883", \
            "0.2952535, 0.3169297, 0.3394826, 0.3775085, 0.4064826, 0.4461495, 0.5013373, 0.5788129, 0.6879526, 0.8418457, 1.364173", \
            "0.3227408, 0.3468671, 0.3711253, 0.4106004, 0.4400407, 0.4799504, 0.5351833, 0.6125937, 0.7216321, 0.8754157, 1.398311");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1520424, 0.1655111, 0.1795152, 0.2021525, 0.2184555, 0.239725, 0.2679867, 0.3062884, 0.3591918, 0.4330006, 0.6834547", \
            "0.1580939, 0.1715704, 0.1855876, 0.2082464, 0.2245631, 0.2458509, 0.2741447, 0.3125044, 0.3654505, 0.4394413, 0.6901345", \
            "0.1675478, 0.1810106, 0.1950224, 0.2176868, 0.23401, 0.2553059, 0.2836099, 0.3219836, 0.3749541, 0.4490024, 0.7000882", \
            "0.1862646, 0.1997006, 0.2136886, 0.2363431, 0.2526706, 0.2739752, 0.30229, 0.3406772, 0.3936621, 0.4677396, 0.7189864", \
            "0.2230631, 0.2364476, 0.2503948, 0.2730302, 0.2893656, 0.3106868, 0.3390229, 0.3774324, 0.4304426, 0.5045466, 0.7558943", \
            "0.2921454, 0.3054918, 0.3194259, 0.3420846, 0.3584508, 0.3798134, 0.4081968, 0.4466533, 0.4997072, 0.5738512, 0.8252841", \
            "0.3441159, 0.3581678, 0.3725311, 0.3955188, 0.4120127, 0.4334791, 0.4619409, 0.5004519, 0.5535393, 0.6277031, 0.8791665", \
            "0.4057247, 0.4210356, 0.4364344, 0.4606867, 0.4778224, 0.4998713, 0.5287117, 0.5674201, 0.6205829, 0.6947613, 0.946224", \
            "0.4794551, 0.4964025, 0.5131547, 0.5389649, 0.5569016, 0.5797287, 0.6093743, 0.6488191, 0.7025205, 0.7768171, 1.028202", \
            "0.5675742, 0.5865324, 0.6050516, 0.6329597, 0.6519583, 0.6758074, 0.7063693, 0.7465273, 0.8007285, 0.8756023, 1.127373", \
            "0.6700548, 0.691323, 0.7119577, 0.7425619, 0.7629529, 0.7881277, 0.8198936, 0.8610416, 0.9159022, 0.9910426, 1.243595");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03346276, 0.05030468, 0.0724831, 0.1176133, 0.1556531, 0.2099821, 0.2872985, 0.3969664, 0.5521432, 0.7714337, 1.518508", \
            "0.03346748, 0.05030957, 0.07248786, 0.1176144, 0.1556542, 0.2099806, 0.2873, 0.3969662, 0.552145, 0.7714339, 1.518519", \
            "0.03346194, 0.05030844, 0.07248876, 0.1176179, 0.1556553, 0.2099805, 0.287297, 0.3969624, 0.5521413, 0.7714343, 1.518519", \
            "0.03344874, 0.05031468, 0.0725063, 0.1176295, 0.1556611, 0.2099806, 0.2872961, 0.3969657, 0.5521401, 0.7714276, 1.518513", \
            "0.03411507, 0.05071552, 0.07275006, 0.1177362, 0.1557157, 0.2100063, 0.2873032, 0.3969642, 0.5521406, 0.7714342, 1.518514", \
            "0.03669325, 0.05331016, 0.07515523, 0.1194525, 0.1569578, 0.2107896, 0.2876715, 0.3970496, 0.5521583, 0.7714331, 1.518519", \
            "0.03864213, 0.05510487, 0.07662338, 0.1207061, 0.1581625, 0.2117613, 0.2884539, 0.3976269, 0.5523695, 0.7714452, 1.518518", \
            "0.04141597, 0.05762043, 0.07874719, 0.1221357, 0.1592398, 0.212819, 0.2893384, 0.3983388, 0.5530178, 0.7718682, 1.518511", \
            "0.04546293, 0.06127968, 0.08184021, 0.1242817, 0.1608091, 0.2137944, 0.2901426, 0.3991336, 0.5536876, 0.7725038, 1.51861", \
            "0.05118579, 0.06665876, 0.08644315, 0.1275409, 0.1632542, 0.2154426, 0.2910921, 0.3997206, 0.5544029, 0.7731542, 1.519296", \
            "0.058586, 0.07413769, 0.09312697, 0.1324373, 0.1670097, 0.2180552, 0.2927029, 0.4005644, 0.5548136, 0.7738124, 1.519947");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02956195, 0.03871812, 0.04952305, 0.06960871, 0.08576416, 0.1085145, 0.1409674, 0.1876435, 0.2548726, 0.3513655, 0.6844851", \
            "0.02956449, 0.03871969, 0.04952202, 0.06960469, 0.08576215, 0.108513, 0.1409627, 0.1876414, 0.2548798, 0.3513576, 0.6844739", \
            "0.02956405, 0.03872269, 0.04952771, 0.06960839, 0.08575932, 0.1085083, 0.1409621, 0.1876311, 0.2548792, 0.3513777, 0.6844909", \
            "0.02956499, 0.03873443, 0.04954797, 0.06962873, 0.08577373, 0.1085191, 0.1409622, 0.1876353, 0.254866, 0.3513659, 0.6844778", \
            "0.02957307, 0.03878137, 0.04961455, 0.06969073, 0.08581946, 0.1085509, 0.1409831, 0.1876441, 0.2548741, 0.3513782, 0.6844653", \
            "0.02997969, 0.03914982, 0.04993738, 0.06992912, 0.0860114, 0.1086898, 0.1410773, 0.1877057, 0.2549104, 0.3513991, 0.6844885", \
            "0.03304395, 0.04173757, 0.05200099, 0.07133244, 0.08708533, 0.1094721, 0.1416288, 0.1880559, 0.2551246, 0.3514935, 0.6845189", \
            "0.03761436, 0.04640284, 0.05660024, 0.07562462, 0.09097521, 0.1127469, 0.1441378, 0.1897743, 0.256085, 0.351971, 0.6845895", \
            "0.04344391, 0.0524623, 0.06257951, 0.08120996, 0.09629868, 0.1177558, 0.1487179, 0.1935708, 0.2589283, 0.3538235, 0.6849072", \
            "0.05067323, 0.06017484, 0.0703998, 0.08866033, 0.1033238, 0.1241647, 0.1542982, 0.1983618, 0.2630077, 0.3568966, 0.6863247", \
            "0.05921569, 0.06941671, 0.08003002, 0.09815677, 0.1124045, 0.132554, 0.1616988, 0.2044797, 0.2676503, 0.3605102, 0.6883156");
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
            "0.2052973, 0.222047, 0.2413697, 0.2767489, 0.3049091, 0.3440948, 0.3989643, 0.4760821, 0.5847246, 0.7375391, 1.259058", \
            "0.2104092, 0.2271528, 0.2464759, 0.2818577, 0.3100216, 0.3492149, 0.4041035, 0.4812602, 0.5899503, 0.7431996, 1.26445", \
            "0.219554, 0.2362931, 0.2556163, 0.2909983, 0.3191632, 0.3583589, 0.4132531, 0.490422, 0.5991325, 0.7524405, 1.274066", \
            "0.2383363, 0.2550722, 0.2743953, 0.3097763, 0.3379406, 0.3771374, 0.4320345, 0.5092118, 0.6179351, 0.7712707, 1.293088", \
            "0.2752665, 0.2920016, 0.311323, 0.3466998, 0.3748614, 0.414058, 0.4689583, 0.5461449, 0.6548845, 0.8082486, 1.330204", \
            "0.3405258, 0.3572648, 0.3765788, 0.4119371, 0.4400914, 0.4792867, 0.5341958, 0.6113983, 0.7201601, 0.8735442, 1.395527", \
            "0.3857805, 0.4025949, 0.421952, 0.457339, 0.4855005, 0.5247012, 0.5796178, 0.656832, 0.7656079, 0.919002, 1.440973", \
            "0.4389751, 0.4558576, 0.4752624, 0.5107127, 0.538925, 0.5781644, 0.6331019, 0.710331, 0.8191238, 0.9725383, 1.494592", \
            "0.502944, 0.5199305, 0.5394018, 0.5749093, 0.6031329, 0.6423898, 0.6973614, 0.7746453, 0.8834594, 1.03689, 1.558965", \
            "0.5798508, 0.5969908, 0.6165563, 0.6521548, 0.6804275, 0.7197349, 0.7747347, 0.8520066, 0.9608533, 1.114328, 1.636425", \
            "0.6699274, 0.6872949, 0.7069945, 0.7427097, 0.7710411, 0.8104128, 0.8654707, 0.9427781, 1.051625, 1.205091, 1.72724");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1702502, 0.1835237, 0.1973655, 0.2197796, 0.2359471, 0.257071, 0.2851894, 0.3233696, 0.3761024, 0.4500303, 0.7010241", \
            "0.1762842, 0.1895543, 0.2033975, 0.2258172, 0.2419902, 0.263124, 0.2912601, 0.3294704, 0.3822797, 0.456187, 0.7069421", \
            "0.1845624, 0.1978184, 0.2116536, 0.2340706, 0.2502447, 0.2713816, 0.2995244, 0.3377489, 0.3905957, 0.4645663, 0.7156858", \
            "0.1993811, 0.2126192, 0.2264418, 0.248852, 0.2650269, 0.2861659, 0.3143124, 0.3525414, 0.405389, 0.4793507, 0.7303559", \
            "0.2212625, 0.2344795, 0.248286, 0.270688, 0.2868636, 0.3080055, 0.3361561, 0.3743889, 0.4272467, 0.5012351, 0.7524871", \
            "0.2493761, 0.2626285, 0.2764734, 0.2989223, 0.3151191, 0.3362788, 0.3644424, 0.4026818, 0.4555424, 0.529528, 0.780772", \
            "0.2660748, 0.2793237, 0.2931555, 0.3156046, 0.3318136, 0.3529907, 0.3811831, 0.4194499, 0.4723198, 0.5463077, 0.7975522", \
            "0.2841704, 0.2974192, 0.3112516, 0.3337102, 0.3499284, 0.3711165, 0.3993095, 0.4375748, 0.4904492, 0.5644636, 0.8157081", \
            "0.3034744, 0.3167293, 0.3305681, 0.3530442, 0.3692766, 0.3904812, 0.4186899, 0.4569678, 0.5098523, 0.58385, 0.835111", \
            "0.3231317, 0.3364055, 0.3502611, 0.3727686, 0.3890228, 0.4102513, 0.4384831, 0.476779, 0.5296737, 0.6036788, 0.8549295", \
            "0.3411953, 0.3545169, 0.3684112, 0.3909738, 0.407262, 0.4285257, 0.4567898, 0.4951113, 0.5480247, 0.6220351, 0.873288");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03395545, 0.05074534, 0.0728493, 0.1178455, 0.1558095, 0.2100716, 0.2873456, 0.3969807, 0.5521469, 0.7714295, 1.518505", \
            "0.03395481, 0.05074627, 0.07284959, 0.117845, 0.1558073, 0.2100725, 0.2873454, 0.3969839, 0.5521517, 0.771428, 1.5185", \
            "0.03395614, 0.0507472, 0.07285025, 0.1178461, 0.1558103, 0.2100723, 0.2873455, 0.3969804, 0.5521517, 0.7714355, 1.518512", \
            "0.03395952, 0.05074999, 0.07285177, 0.1178467, 0.1558107, 0.2100744, 0.287346, 0.396985, 0.5521448, 0.7714269, 1.518499", \
            "0.03396822, 0.0507577, 0.07285955, 0.1178531, 0.1558151, 0.2100764, 0.2873452, 0.3969808, 0.5521454, 0.771435, 1.518514", \
            "0.03408181, 0.05085767, 0.07294212, 0.1179076, 0.1558527, 0.2100992, 0.2873575, 0.396989, 0.5521455, 0.7714285, 1.518512", \
            "0.03445457, 0.05117809, 0.07320027, 0.1180741, 0.1559694, 0.2101711, 0.2873932, 0.3970049, 0.5521507, 0.7714288, 1.518504", \
            "0.03481678, 0.05151339, 0.07351824, 0.1183778, 0.1562354, 0.2103849, 0.2875472, 0.3970797, 0.5521835, 0.7714352, 1.518506", \
            "0.03535249, 0.0519813, 0.07391718, 0.1186618, 0.1564659, 0.2105893, 0.2877036, 0.3972066, 0.5522754, 0.7714864, 1.518518", \
            "0.03612212, 0.052634, 0.07447012, 0.119107, 0.1568482, 0.2108637, 0.2878896, 0.3973425, 0.552336, 0.7715248, 1.518529", \
            "0.03722246, 0.05353901, 0.07521072, 0.1196822, 0.1573468, 0.2112766, 0.2882061, 0.3975258, 0.5524458, 0.7715659, 1.51855");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02839877, 0.03760436, 0.04845702, 0.06860161, 0.0847896, 0.1075746, 0.1400743, 0.1868147, 0.2541252, 0.3506915, 0.6839264", \
            "0.02839799, 0.03760561, 0.04845725, 0.06860155, 0.08478971, 0.1075801, 0.14008, 0.1868147, 0.2541142, 0.3506997, 0.6839282", \
            "0.02839819, 0.03760617, 0.04845737, 0.06860206, 0.08479055, 0.1075752, 0.1400794, 0.1868148, 0.2541226, 0.3506813, 0.6839204", \
            "0.02839974, 0.03760917, 0.04846278, 0.06860716, 0.0847931, 0.1075829, 0.1400814, 0.1868132, 0.2541245, 0.3506882, 0.6839032", \
            "0.02840773, 0.03762469, 0.04847878, 0.06862049, 0.08479997, 0.1075859, 0.1400822, 0.1868105, 0.2541206, 0.3506882, 0.683926", \
            "0.02859891, 0.03783782, 0.04869449, 0.06880625, 0.08495376, 0.1077012, 0.1401565, 0.1868593, 0.2541511, 0.350709, 0.6839107", \
            "0.028632, 0.03786416, 0.04872407, 0.06885091, 0.08501834, 0.1077882, 0.1402541, 0.1869474, 0.2542134, 0.3507468, 0.6839256", \
            "0.02868998, 0.03792896, 0.04879181, 0.06891358, 0.08506925, 0.1078199, 0.1402702, 0.1869746, 0.2542295, 0.3507761, 0.6839565", \
            "0.02878904, 0.03803257, 0.04889565, 0.06900974, 0.08516039, 0.1078965, 0.1403365, 0.1870059, 0.2542539, 0.35079, 0.6839569", \
            "0.02896097, 0.03820678, 0.04906569, 0.06916092, 0.08529581, 0.1080129, 0.1404262, 0.1870644, 0.2542852, 0.3507969, 0.6839541", \
            "0.0292694, 0.03850375, 0.04934089, 0.0693999, 0.08550755, 0.1081942, 0.1405725, 0.1871735, 0.254368, 0.3508401, 0.6839579");
        }
      }
    }
  }
}

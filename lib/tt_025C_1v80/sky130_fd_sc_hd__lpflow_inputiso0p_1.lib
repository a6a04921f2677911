/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso0p_1__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    is_isolation_cell : "true";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002820086;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.006775361;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008376983;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.006825166;
    }
    cell_leakage_power : 0.006199399;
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
      capacitance : 0.001600195;
      rise_capacitance : 0.001666502;
      fall_capacitance : 0.001533888;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001553515;
      rise_capacitance : 0.001662743;
      fall_capacitance : 0.001444286;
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
            "0.08769351, 0.1017739, 0.1183471, 0.1491021, 0.1737211, 0.2080415, 0.2561556, 0.3238505, 0.4192348, 0.5538154, 1.012447", \
            "0.09272692, 0.106806, 0.1233756, 0.154137, 0.1787736, 0.2131294, 0.2612959, 0.3290581, 0.4245563, 0.5593058, 1.018503", \
            "0.09891289, 0.1129752, 0.129515, 0.160242, 0.1848734, 0.2192397, 0.267426, 0.3352049, 0.4307246, 0.5654746, 1.02426", \
            "0.1098515, 0.1238477, 0.1403294, 0.1710044, 0.1956314, 0.2300148, 0.2782389, 0.3460658, 0.4416343, 0.5764213, 1.035164", \
            "0.1279233, 0.1422845, 0.1589561, 0.1896523, 0.2142657, 0.2486505, 0.2969007, 0.3647764, 0.4604015, 0.5952471, 1.054094", \
            "0.1526982, 0.1676197, 0.1846665, 0.2157861, 0.240604, 0.2752197, 0.3235188, 0.3914123, 0.4870765, 0.6219764, 1.080917", \
            "0.1672888, 0.1827142, 0.2000631, 0.2313695, 0.2561993, 0.2907805, 0.3392772, 0.4073663, 0.5030378, 0.6379501, 1.096931", \
            "0.1820779, 0.1982495, 0.2160455, 0.247659, 0.2725393, 0.3071032, 0.3555403, 0.4236904, 0.5196717, 0.6545951, 1.1136", \
            "0.1960245, 0.2133446, 0.2318272, 0.2639371, 0.2889259, 0.3235024, 0.3718892, 0.4399617, 0.535898, 0.6711862, 1.130249", \
            "0.2071765, 0.2262027, 0.2457736, 0.278699, 0.303896, 0.3385369, 0.3868851, 0.4548769, 0.5507277, 0.6859223, 1.145433", \
            "0.212675, 0.2339081, 0.2551362, 0.2893937, 0.3149679, 0.3497708, 0.3981149, 0.4660247, 0.5617771, 0.6968781, 1.156577");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1245773, 0.1357267, 0.1471912, 0.1656029, 0.1788024, 0.1959649, 0.218683, 0.249353, 0.2915822, 0.35039, 0.5501142", \
            "0.1305007, 0.1416512, 0.153124, 0.1715534, 0.1847655, 0.2019439, 0.2246908, 0.2554191, 0.2977094, 0.3567149, 0.5564945", \
            "0.1399032, 0.1510363, 0.1624988, 0.1809274, 0.194144, 0.2113287, 0.2340843, 0.2648267, 0.3071397, 0.3661983, 0.5663054", \
            "0.15861, 0.1697171, 0.1811563, 0.1995717, 0.2127909, 0.2299827, 0.2527484, 0.283503, 0.3258336, 0.3849154, 0.5851934", \
            "0.1952848, 0.206339, 0.2177423, 0.2361441, 0.2493717, 0.2665797, 0.2893666, 0.3201435, 0.3624984, 0.4216121, 0.6220249", \
            "0.2624173, 0.2737645, 0.2853122, 0.303851, 0.3171469, 0.3344217, 0.357269, 0.3880969, 0.4304896, 0.4896305, 0.6900455", \
            "0.3095164, 0.3218833, 0.3342157, 0.3535836, 0.3672625, 0.3848152, 0.4078461, 0.4387807, 0.481223, 0.5403797, 0.7408423", \
            "0.3655132, 0.3791504, 0.3925227, 0.4130239, 0.4272661, 0.4454143, 0.4690175, 0.500448, 0.5431265, 0.6023339, 0.8027536", \
            "0.4330402, 0.4482321, 0.4629725, 0.4850699, 0.5000841, 0.5189503, 0.5431728, 0.5750724, 0.6182127, 0.6778751, 0.8783802", \
            "0.5146513, 0.5316716, 0.5480905, 0.5723271, 0.5884266, 0.6082905, 0.6333891, 0.6659788, 0.7095454, 0.7693459, 0.9705512", \
            "0.6110247, 0.6300756, 0.6484067, 0.6752293, 0.6927646, 0.7139914, 0.7402813, 0.7738362, 0.8180647, 0.8781664, 1.079326");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02716069, 0.04187688, 0.06141397, 0.1012238, 0.1347096, 0.1824364, 0.2502316, 0.3462662, 0.482067, 0.6739254, 1.327509", \
            "0.02716249, 0.04187803, 0.06141665, 0.1012254, 0.1347107, 0.1824362, 0.2502323, 0.3462699, 0.4820718, 0.6739311, 1.327506", \
            "0.02715319, 0.04187526, 0.06141999, 0.1012275, 0.134713, 0.1824351, 0.2502313, 0.3462642, 0.4820728, 0.6739309, 1.327505", \
            "0.02718808, 0.04191152, 0.06144799, 0.101242, 0.1347165, 0.1824371, 0.2502305, 0.3462636, 0.4820732, 0.6739263, 1.327508", \
            "0.02846606, 0.04304242, 0.0622689, 0.1016226, 0.1349106, 0.1825136, 0.2502521, 0.3462742, 0.4820739, 0.6739307, 1.327511", \
            "0.0306741, 0.04503423, 0.0640621, 0.1032082, 0.1362519, 0.1835083, 0.2509141, 0.3466313, 0.4821379, 0.6739271, 1.327497", \
            "0.03262509, 0.04671888, 0.06540861, 0.103988, 0.1368893, 0.1841762, 0.2514587, 0.3471008, 0.4825811, 0.6741273, 1.327511", \
            "0.03543387, 0.04914349, 0.06735611, 0.1052234, 0.1377318, 0.1846637, 0.2519799, 0.3475848, 0.4830269, 0.6745763, 1.327511", \
            "0.03938581, 0.05270298, 0.07025464, 0.1071151, 0.1390691, 0.1854922, 0.2523756, 0.3479385, 0.4834691, 0.6750028, 1.32791", \
            "0.04461332, 0.05780031, 0.07459812, 0.1100449, 0.1411908, 0.1868701, 0.2531418, 0.3482738, 0.4837144, 0.6754278, 1.328385", \
            "0.05095793, 0.06455764, 0.08077241, 0.1145087, 0.1445152, 0.1890918, 0.2544532, 0.3489361, 0.4839801, 0.6756106, 1.328824");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02448806, 0.03165331, 0.04011108, 0.05587465, 0.06854166, 0.08635378, 0.1117416, 0.1482476, 0.2008774, 0.276557, 0.5383149", \
            "0.02449072, 0.03165536, 0.04011127, 0.05587117, 0.06854062, 0.08635871, 0.1117318, 0.1482456, 0.200892, 0.2765653, 0.5383155", \
            "0.02449031, 0.03166007, 0.04011854, 0.05587577, 0.06853941, 0.08635964, 0.1117442, 0.1482437, 0.200892, 0.2765529, 0.5383027", \
            "0.0244867, 0.03167173, 0.04013971, 0.0558977, 0.06855651, 0.08636384, 0.1117395, 0.1482398, 0.2008715, 0.2765618, 0.5383129", \
            "0.02449401, 0.03172184, 0.04020901, 0.055958, 0.06860186, 0.0863923, 0.1117618, 0.1482562, 0.2008832, 0.2765583, 0.5383382", \
            "0.02638707, 0.03318173, 0.04129693, 0.05666947, 0.06916098, 0.08681037, 0.1120453, 0.1484405, 0.201009, 0.276599, 0.5383424", \
            "0.02990146, 0.03673401, 0.04465428, 0.05949827, 0.07156017, 0.08872298, 0.1134429, 0.1493378, 0.2015286, 0.2768858, 0.5384026", \
            "0.03426464, 0.04130984, 0.0491169, 0.06359764, 0.07541675, 0.0922927, 0.1165861, 0.1518443, 0.2032811, 0.2779387, 0.5385174", \
            "0.03962854, 0.04712019, 0.05501943, 0.06912219, 0.08053485, 0.09684978, 0.1205403, 0.1552628, 0.20612, 0.2799958, 0.5393789", \
            "0.04608204, 0.05423781, 0.06249321, 0.07646654, 0.08748548, 0.1031719, 0.1259857, 0.1596253, 0.2094316, 0.2826444, 0.540691", \
            "0.05349322, 0.06248725, 0.07133059, 0.08558258, 0.09635665, 0.1114459, 0.1333021, 0.1656628, 0.2139785, 0.2857046, 0.5424197");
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
            "0.1659447, 0.1800439, 0.1965911, 0.2273267, 0.2519787, 0.2863818, 0.3346127, 0.4024216, 0.4978848, 0.6323856, 1.090656", \
            "0.1711298, 0.1852284, 0.2017761, 0.2325138, 0.2571696, 0.2915795, 0.3398258, 0.4076719, 0.5032354, 0.6379836, 1.096263", \
            "0.18046, 0.1945586, 0.2111064, 0.2418448, 0.2665019, 0.3009136, 0.3491673, 0.4170227, 0.5126117, 0.6474092, 1.106029", \
            "0.199354, 0.2134526, 0.2300002, 0.2607373, 0.2853938, 0.3198069, 0.3680629, 0.4359274, 0.5315337, 0.6663612, 1.125209", \
            "0.2359048, 0.2500036, 0.2665492, 0.2972803, 0.3219329, 0.3563448, 0.4046036, 0.4724758, 0.5680948, 0.702938, 1.161778", \
            "0.2970363, 0.311164, 0.3277168, 0.3584394, 0.3830859, 0.4174962, 0.465764, 0.5336562, 0.6293046, 0.7641782, 1.22313", \
            "0.3382127, 0.3523869, 0.3689716, 0.3997475, 0.4244142, 0.4588366, 0.5071114, 0.5750103, 0.6706685, 0.8055578, 1.264555", \
            "0.3875105, 0.4017427, 0.4183596, 0.4491436, 0.4738178, 0.5082582, 0.5565735, 0.6244922, 0.720163, 0.8550668, 1.314055", \
            "0.4474173, 0.4617375, 0.4784065, 0.5092424, 0.5339463, 0.5684076, 0.6167137, 0.6846437, 0.7803584, 0.9152753, 1.374307", \
            "0.5204006, 0.5348589, 0.5516052, 0.5825108, 0.607254, 0.6417572, 0.6900971, 0.758041, 0.8537388, 0.9886927, 1.447744", \
            "0.607341, 0.6220026, 0.6388572, 0.6698498, 0.69464, 0.7291978, 0.7775866, 0.8455579, 0.9412678, 1.07621, 1.535297");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1376384, 0.1485104, 0.1597775, 0.1779526, 0.1910228, 0.2080544, 0.2306537, 0.2612277, 0.303401, 0.3622601, 0.5627506", \
            "0.1430775, 0.1539423, 0.1652075, 0.1833851, 0.1964599, 0.2134994, 0.2361136, 0.266726, 0.3089111, 0.3679557, 0.5681217", \
            "0.1505181, 0.1613672, 0.1726229, 0.1907972, 0.203874, 0.2209164, 0.2435355, 0.2741602, 0.3163817, 0.3753756, 0.5754957", \
            "0.1625463, 0.173378, 0.1846211, 0.2027879, 0.2158633, 0.2329077, 0.2555325, 0.286166, 0.3284037, 0.3874544, 0.5876187", \
            "0.1781792, 0.1889984, 0.2002311, 0.2183927, 0.231469, 0.2485154, 0.2711423, 0.3017774, 0.3440228, 0.4030662, 0.6035464", \
            "0.1957523, 0.2065964, 0.2178476, 0.2360386, 0.2491349, 0.2662021, 0.288859, 0.3195116, 0.3617597, 0.4207991, 0.6211898", \
            "0.2049568, 0.2157978, 0.2270464, 0.2452398, 0.2583404, 0.2754127, 0.2980636, 0.3287159, 0.3709717, 0.4300243, 0.6304051", \
            "0.2134455, 0.2242868, 0.2355363, 0.253737, 0.2668445, 0.283926, 0.3065859, 0.3372446, 0.3795011, 0.4385424, 0.6389357", \
            "0.2202782, 0.231126, 0.2423811, 0.2605961, 0.2737147, 0.2908093, 0.3134822, 0.3441524, 0.3864141, 0.4454588, 0.6458332", \
            "0.2237597, 0.2346288, 0.2459002, 0.2641413, 0.2772783, 0.2943921, 0.3170838, 0.3477697, 0.3900411, 0.4490931, 0.6494627", \
            "0.2214369, 0.2323601, 0.2436728, 0.2619656, 0.2751317, 0.2922755, 0.3149949, 0.3457026, 0.387989, 0.4470447, 0.6474161");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02759044, 0.04225792, 0.06172804, 0.1014212, 0.1348443, 0.1825145, 0.2502708, 0.3462816, 0.4820743, 0.673923, 1.32751", \
            "0.02759012, 0.04225714, 0.06172839, 0.1014224, 0.1348423, 0.1825144, 0.2502712, 0.3462851, 0.4820734, 0.6739295, 1.327511", \
            "0.02759167, 0.04225942, 0.06172827, 0.101423, 0.1348442, 0.1825149, 0.2502674, 0.346281, 0.482074, 0.6739307, 1.327505", \
            "0.02759366, 0.04226212, 0.06173181, 0.1014241, 0.1348438, 0.182515, 0.2502707, 0.3462856, 0.4820743, 0.6739267, 1.327511", \
            "0.02760851, 0.04227384, 0.06174181, 0.1014304, 0.1348511, 0.1825172, 0.2502726, 0.3462828, 0.4820774, 0.6739313, 1.327506", \
            "0.02784955, 0.04247587, 0.06190316, 0.1015339, 0.1349197, 0.1825571, 0.2502923, 0.3462949, 0.4820764, 0.6739262, 1.327511", \
            "0.02810387, 0.04271302, 0.06213943, 0.1017366, 0.1350911, 0.182679, 0.2503594, 0.3463236, 0.4820819, 0.6739338, 1.327497", \
            "0.02844152, 0.0430028, 0.06236568, 0.1018985, 0.135241, 0.1828176, 0.2504721, 0.3464109, 0.4821433, 0.6739424, 1.32751", \
            "0.02893526, 0.04341589, 0.06271484, 0.1021832, 0.1354588, 0.1829662, 0.2505958, 0.3464836, 0.4821772, 0.67398, 1.327508", \
            "0.02967178, 0.04400866, 0.06319868, 0.1025632, 0.1357915, 0.183241, 0.2507731, 0.3465867, 0.4822352, 0.6739936, 1.327538", \
            "0.03070209, 0.04481749, 0.06383651, 0.1030493, 0.1362168, 0.1836011, 0.2510545, 0.3467774, 0.4823181, 0.6740299, 1.327529");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02310193, 0.03040171, 0.03896976, 0.05486331, 0.06760079, 0.0854936, 0.1109631, 0.1475508, 0.2003061, 0.2760665, 0.5379744", \
            "0.02310243, 0.03040126, 0.03897241, 0.05486221, 0.06759762, 0.08549442, 0.1109631, 0.1475594, 0.2002963, 0.2760735, 0.5379683", \
            "0.02310286, 0.03040231, 0.03897198, 0.05486572, 0.06760456, 0.08549517, 0.1109556, 0.1475613, 0.2003063, 0.2760755, 0.5379564", \
            "0.02310382, 0.03040753, 0.03897728, 0.05486635, 0.06760146, 0.08549451, 0.1109589, 0.1475558, 0.2003063, 0.276054, 0.5379303", \
            "0.02314029, 0.03044176, 0.03901044, 0.05488894, 0.06762158, 0.08550623, 0.1109704, 0.1475589, 0.2002924, 0.2760731, 0.537932", \
            "0.02326489, 0.03058109, 0.03915613, 0.0550282, 0.06776076, 0.08564051, 0.1110798, 0.1476474, 0.200366, 0.2761031, 0.5379755", \
            "0.02329365, 0.03061508, 0.0391903, 0.05506467, 0.0677852, 0.08564878, 0.1110884, 0.1476719, 0.2003705, 0.2761274, 0.537995", \
            "0.02334619, 0.03067403, 0.03925169, 0.05511828, 0.06783109, 0.08569378, 0.1111202, 0.1476838, 0.200391, 0.2761392, 0.5379888", \
            "0.02343877, 0.03076725, 0.03934233, 0.05519825, 0.06790404, 0.08575455, 0.1111686, 0.1477129, 0.2004164, 0.2761248, 0.5379839", \
            "0.02360877, 0.03093385, 0.03949675, 0.05533342, 0.06802266, 0.08584941, 0.1112514, 0.1477749, 0.2004554, 0.2761486, 0.5379669", \
            "0.0239283, 0.03123341, 0.0397651, 0.055555, 0.0682175, 0.08601061, 0.1113865, 0.1478756, 0.2005178, 0.2761941, 0.5380008");
        }
      }
    }
  }
}

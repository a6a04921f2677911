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
      capacitance : 0.001508724;
      rise_capacitance : 0.001512179;
      fall_capacitance : 0.001505269;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001394192;
      rise_capacitance : 0.001393279;
      fall_capacitance : 0.001395106;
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
            "0.08769375, 0.1017743, 0.118348, 0.1491049, 0.1737249, 0.2080608, 0.2562017, 0.3238696, 0.4194227, 0.5540479, 1.012779", \
            "0.09272691, 0.106806, 0.1233757, 0.1541373, 0.1787742, 0.2131315, 0.2613002, 0.329067, 0.4245828, 0.559353, 1.018293", \
            "0.09891289, 0.1129751, 0.129515, 0.1602421, 0.1848736, 0.2192399, 0.2674265, 0.3352066, 0.4307314, 0.5654928, 1.024389", \
            "0.1098514, 0.1238477, 0.1403293, 0.1710043, 0.1956313, 0.2300147, 0.2782387, 0.3460661, 0.4416347, 0.5764169, 1.035218", \
            "0.1279233, 0.1422845, 0.1589561, 0.1896523, 0.2142657, 0.2486504, 0.2969006, 0.3647763, 0.4604016, 0.5952487, 1.05411", \
            "0.1526981, 0.1676197, 0.1846664, 0.2157861, 0.2406035, 0.2752197, 0.3235188, 0.3914124, 0.4870769, 0.6219777, 1.080931", \
            "0.1672888, 0.1827142, 0.200063, 0.2313692, 0.2561993, 0.2907806, 0.3392775, 0.4073663, 0.5030381, 0.6379508, 1.09694", \
            "0.1820779, 0.1982496, 0.2160455, 0.2476587, 0.2725391, 0.3071025, 0.3555409, 0.4236905, 0.5196718, 0.6545957, 1.113605", \
            "0.1960244, 0.2133445, 0.2318271, 0.2639371, 0.288926, 0.3235027, 0.3718881, 0.439962, 0.5358999, 0.6711862, 1.130252", \
            "0.2071766, 0.2262028, 0.2457736, 0.2786991, 0.3038958, 0.3385369, 0.3868841, 0.4548774, 0.5507274, 0.6859229, 1.145433", \
            "0.2126751, 0.2339079, 0.2551362, 0.2893937, 0.3149681, 0.3497707, 0.3981155, 0.4660238, 0.5617749, 0.6968771, 1.156574");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1245773, 0.1357268, 0.1471915, 0.1656043, 0.1788073, 0.1959775, 0.2187207, 0.2494683, 0.2917865, 0.3508921, 0.5513268", \
            "0.1305007, 0.1416512, 0.1531241, 0.1715536, 0.184766, 0.201945, 0.2246937, 0.2554283, 0.297743, 0.3568108, 0.5571861", \
            "0.1399032, 0.1510363, 0.1624988, 0.1809275, 0.1941441, 0.211329, 0.234085, 0.2648288, 0.3071465, 0.3662187, 0.5665146", \
            "0.1586099, 0.169717, 0.1811563, 0.1995716, 0.2127909, 0.2299827, 0.2527485, 0.2835035, 0.3258353, 0.3849202, 0.585243", \
            "0.1952848, 0.206339, 0.2177423, 0.2361441, 0.2493717, 0.2665798, 0.2893666, 0.3201437, 0.3624989, 0.4216131, 0.6220328", \
            "0.2624173, 0.2737644, 0.2853122, 0.3038509, 0.3171468, 0.3344216, 0.3572688, 0.3880966, 0.4304896, 0.4896318, 0.690048", \
            "0.3095164, 0.3218833, 0.3342157, 0.353583, 0.3672625, 0.3848152, 0.4078461, 0.4387808, 0.481223, 0.5403798, 0.7408419", \
            "0.3655132, 0.3791505, 0.3925222, 0.413024, 0.4272663, 0.4454144, 0.4690174, 0.5004479, 0.5431265, 0.6023339, 0.8027543", \
            "0.4330395, 0.4482316, 0.4629717, 0.4850699, 0.5000836, 0.5189489, 0.5431716, 0.5750716, 0.6182113, 0.6778745, 0.8783799", \
            "0.5146518, 0.5316721, 0.5480906, 0.5723275, 0.5884268, 0.6082911, 0.6333901, 0.6659794, 0.7095458, 0.7693473, 0.9705519", \
            "0.6110247, 0.6300758, 0.648407, 0.6752297, 0.692765, 0.7139904, 0.7402803, 0.7738367, 0.8180643, 0.8781676, 1.079327");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02716069, 0.04187688, 0.06141398, 0.1012238, 0.1347097, 0.1824364, 0.2502314, 0.3462661, 0.4820659, 0.6739262, 1.327511", \
            "0.02716249, 0.04187803, 0.06141665, 0.1012254, 0.1347107, 0.1824362, 0.2502323, 0.3462699, 0.4820719, 0.6739311, 1.32751", \
            "0.02715319, 0.04187526, 0.06141999, 0.1012275, 0.134713, 0.1824351, 0.2502313, 0.3462642, 0.4820728, 0.6739309, 1.327505", \
            "0.02718808, 0.04191152, 0.06144799, 0.101242, 0.1347165, 0.1824371, 0.2502305, 0.3462636, 0.4820732, 0.6739263, 1.327508", \
            "0.028466, 0.04304226, 0.06226928, 0.1016226, 0.1349106, 0.1825136, 0.2502521, 0.3462742, 0.4820739, 0.6739307, 1.327511", \
            "0.03067516, 0.04503491, 0.06406144, 0.1032083, 0.1362517, 0.1835081, 0.2509141, 0.3466307, 0.4821379, 0.6739271, 1.327497", \
            "0.03262508, 0.04671862, 0.06540874, 0.1039893, 0.1368902, 0.1841762, 0.2514587, 0.3471007, 0.4825806, 0.6741286, 1.327511", \
            "0.03543378, 0.04914403, 0.06735577, 0.1052254, 0.1377323, 0.1846636, 0.2519796, 0.3475849, 0.4830269, 0.6745761, 1.327511", \
            "0.03938611, 0.05270225, 0.07025501, 0.107114, 0.1390693, 0.1854941, 0.2523745, 0.3479431, 0.4834695, 0.6750035, 1.327911", \
            "0.04461287, 0.05779929, 0.07459758, 0.1100455, 0.141191, 0.1868705, 0.2531424, 0.3482756, 0.4837119, 0.6754274, 1.328384", \
            "0.050958, 0.06455719, 0.08077235, 0.1145102, 0.1445139, 0.1890941, 0.2544548, 0.3489356, 0.4839819, 0.6756164, 1.328826");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02448806, 0.03165331, 0.04011108, 0.05587466, 0.06854171, 0.08635385, 0.111741, 0.1482481, 0.2008735, 0.2765508, 0.5383023", \
            "0.02449072, 0.03165536, 0.04011127, 0.05587118, 0.06854062, 0.08635871, 0.1117319, 0.1482456, 0.2008921, 0.2765649, 0.5383074", \
            "0.02449031, 0.03166007, 0.04011854, 0.05587577, 0.06853941, 0.08635964, 0.1117442, 0.1482437, 0.2008921, 0.2765532, 0.5383056", \
            "0.02448671, 0.03167173, 0.04013971, 0.0558977, 0.06855651, 0.08636384, 0.1117395, 0.1482398, 0.2008715, 0.2765617, 0.5383123", \
            "0.02449401, 0.03172184, 0.04020901, 0.05595799, 0.06860186, 0.0863923, 0.1117618, 0.1482562, 0.2008832, 0.2765583, 0.5383382", \
            "0.02638739, 0.03318043, 0.04129692, 0.05666947, 0.06916095, 0.08681038, 0.1120453, 0.1484405, 0.201009, 0.2765991, 0.5383425", \
            "0.02990146, 0.0367343, 0.04465431, 0.05949857, 0.07155981, 0.08872041, 0.113443, 0.1493377, 0.2015286, 0.2768859, 0.5384026", \
            "0.03426459, 0.04130868, 0.0491193, 0.06359505, 0.07541275, 0.09229275, 0.1165863, 0.1518473, 0.203281, 0.2779413, 0.5385174", \
            "0.03962842, 0.04712001, 0.055019, 0.06912144, 0.080537, 0.0968502, 0.1205373, 0.1552595, 0.2061209, 0.2799953, 0.5393783", \
            "0.04608221, 0.05423747, 0.06249295, 0.0764667, 0.08748725, 0.1031724, 0.1259786, 0.1596307, 0.2094239, 0.2826476, 0.5406916", \
            "0.05349329, 0.06248674, 0.07133038, 0.08558489, 0.09635709, 0.111442, 0.1332973, 0.1656629, 0.2139698, 0.2857052, 0.542416");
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
            "0.1659447, 0.1800438, 0.196591, 0.2273265, 0.2519805, 0.286389, 0.3346384, 0.4025074, 0.4981021, 0.6329609, 1.091865", \
            "0.1711298, 0.1852285, 0.2017761, 0.2325139, 0.2571699, 0.2915799, 0.3398276, 0.4076782, 0.5032654, 0.6380712, 1.096949", \
            "0.18046, 0.1945586, 0.2111064, 0.2418449, 0.266502, 0.3009138, 0.3491678, 0.4170241, 0.5126173, 0.6474251, 1.106233", \
            "0.1993539, 0.2134525, 0.2300001, 0.2607372, 0.2853938, 0.3198069, 0.368063, 0.4359275, 0.5315348, 0.6663658, 1.125253", \
            "0.2359048, 0.2500036, 0.2665492, 0.2972803, 0.3219329, 0.3563448, 0.4046036, 0.4724759, 0.5680951, 0.7029382, 1.16179", \
            "0.2970363, 0.311164, 0.3277168, 0.3584393, 0.3830859, 0.4174963, 0.4657643, 0.5336566, 0.6293046, 0.7641749, 1.223131", \
            "0.3382127, 0.352387, 0.3689716, 0.3997475, 0.4244142, 0.4588367, 0.5071114, 0.5750103, 0.6706686, 0.8055578, 1.264553", \
            "0.3875104, 0.4017427, 0.4183598, 0.4491431, 0.4738179, 0.5082581, 0.5565735, 0.6244922, 0.7201629, 0.8550669, 1.314074", \
            "0.4474167, 0.461737, 0.478406, 0.5092416, 0.5339457, 0.5684076, 0.6167144, 0.6846431, 0.780358, 0.915275, 1.374305", \
            "0.520401, 0.5348594, 0.5516055, 0.5825114, 0.6072547, 0.6417579, 0.690098, 0.7580412, 0.8537394, 0.9886931, 1.447742", \
            "0.6073411, 0.6220026, 0.6388571, 0.6698503, 0.6946404, 0.7291984, 0.7775855, 0.8455569, 0.9412679, 1.076211, 1.53529");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1376385, 0.1485108, 0.1597782, 0.1779557, 0.1910271, 0.208066, 0.2306832, 0.2612696, 0.3035706, 0.3624811, 0.5632898", \
            "0.1430775, 0.1539423, 0.1652075, 0.1833854, 0.1964605, 0.2135015, 0.2361179, 0.2667376, 0.3089391, 0.3680291, 0.5684079", \
            "0.1505181, 0.1613671, 0.1726229, 0.190797, 0.2038743, 0.2209176, 0.2435393, 0.2741653, 0.3163892, 0.3754104, 0.5756742", \
            "0.1625462, 0.1733779, 0.184621, 0.2027879, 0.2158633, 0.2329078, 0.2555328, 0.2861666, 0.3284096, 0.3874432, 0.5876736", \
            "0.1781792, 0.1889984, 0.2002311, 0.2183927, 0.231469, 0.2485154, 0.2711426, 0.3017777, 0.3440248, 0.4030687, 0.6035565", \
            "0.1957522, 0.2065966, 0.2178475, 0.2360386, 0.2491346, 0.266202, 0.2888589, 0.3195114, 0.3617595, 0.4207996, 0.6211884", \
            "0.2049568, 0.2157977, 0.2270464, 0.24524, 0.2583404, 0.2754125, 0.2980633, 0.3287156, 0.370971, 0.4300237, 0.6304078", \
            "0.2134455, 0.224287, 0.2355362, 0.2537368, 0.2668446, 0.2839259, 0.3065858, 0.3372447, 0.3795002, 0.4385423, 0.6389293", \
            "0.220278, 0.2311259, 0.2423813, 0.2605957, 0.2737146, 0.2908091, 0.313482, 0.3441523, 0.3864156, 0.4454582, 0.6458294", \
            "0.2237598, 0.2346284, 0.2459, 0.2641413, 0.2772784, 0.2943921, 0.3170839, 0.3477692, 0.3900419, 0.4490926, 0.6494575", \
            "0.2214367, 0.2323604, 0.2436724, 0.2619652, 0.2751316, 0.2922755, 0.3149948, 0.3457024, 0.3879898, 0.4470452, 0.6474118");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02759044, 0.04225792, 0.06172804, 0.1014212, 0.1348443, 0.1825145, 0.2502708, 0.3462811, 0.4820733, 0.6739259, 1.32751", \
            "0.02759012, 0.04225714, 0.06172839, 0.1014224, 0.1348423, 0.1825144, 0.2502712, 0.3462851, 0.4820736, 0.6739293, 1.327511", \
            "0.02759167, 0.04225942, 0.06172827, 0.101423, 0.1348442, 0.1825149, 0.2502674, 0.346281, 0.4820741, 0.6739307, 1.327505", \
            "0.02759366, 0.04226212, 0.06173181, 0.1014241, 0.1348438, 0.182515, 0.2502707, 0.3462856, 0.4820743, 0.6739267, 1.327511", \
            "0.02760851, 0.04227384, 0.06174181, 0.1014304, 0.1348511, 0.1825172, 0.2502726, 0.3462828, 0.4820774, 0.6739313, 1.327506", \
            "0.02784955, 0.04247587, 0.06190316, 0.1015339, 0.1349196, 0.1825571, 0.2502923, 0.3462949, 0.4820764, 0.6739262, 1.327511", \
            "0.02810385, 0.04271305, 0.0621394, 0.1017369, 0.1350911, 0.1826791, 0.2503594, 0.3463236, 0.4820819, 0.6739338, 1.327497", \
            "0.02844137, 0.04300116, 0.06236484, 0.1018983, 0.1352408, 0.1828176, 0.250472, 0.3464112, 0.4821433, 0.6739424, 1.32751", \
            "0.0289363, 0.04341612, 0.06271599, 0.1021828, 0.1354596, 0.1829663, 0.2505957, 0.3464833, 0.4821769, 0.6739804, 1.327508", \
            "0.02967211, 0.04400908, 0.06319957, 0.1025637, 0.1357917, 0.1832414, 0.25077, 0.346587, 0.4822347, 0.6739939, 1.327538", \
            "0.03070221, 0.04481666, 0.06383626, 0.1030511, 0.1362146, 0.1836009, 0.2510554, 0.3467725, 0.4823222, 0.6740344, 1.327529");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02310193, 0.03040171, 0.03896977, 0.05486328, 0.06760084, 0.08549368, 0.110963, 0.14755, 0.2003066, 0.2760631, 0.5379807", \
            "0.02310243, 0.03040126, 0.03897241, 0.05486221, 0.06759763, 0.08549443, 0.1109631, 0.1475593, 0.2002959, 0.2760739, 0.5379658", \
            "0.02310286, 0.03040231, 0.03897198, 0.05486572, 0.06760456, 0.08549516, 0.1109556, 0.1475613, 0.2003063, 0.2760753, 0.5379543", \
            "0.02310382, 0.03040753, 0.03897728, 0.05486635, 0.06760146, 0.0854945, 0.1109589, 0.1475558, 0.2003063, 0.2760538, 0.5379313", \
            "0.02314029, 0.03044176, 0.03901044, 0.05488894, 0.06762158, 0.08550622, 0.1109704, 0.1475589, 0.2002923, 0.276073, 0.5379321", \
            "0.02326546, 0.030582, 0.03915498, 0.05502839, 0.06776062, 0.08563967, 0.1110775, 0.1476454, 0.200366, 0.276103, 0.5379755", \
            "0.02329371, 0.03061514, 0.03919041, 0.05506346, 0.06778455, 0.08564581, 0.1110904, 0.1476684, 0.2003698, 0.2761307, 0.5379951", \
            "0.02334617, 0.03067438, 0.03924961, 0.05511919, 0.06783359, 0.08569305, 0.1111221, 0.1476842, 0.200391, 0.2761397, 0.5379888", \
            "0.02343901, 0.03076835, 0.03934359, 0.05520162, 0.06790107, 0.08575002, 0.1111775, 0.1477165, 0.2003924, 0.2761357, 0.5379835", \
            "0.02360879, 0.03093386, 0.03949774, 0.05533336, 0.06802342, 0.08585213, 0.1112495, 0.1477821, 0.200448, 0.2761609, 0.537967", \
            "0.02392798, 0.03123473, 0.03976831, 0.05555658, 0.06821498, 0.08601968, 0.1113762, 0.1478688, 0.2005193, 0.2761723, 0.5379792");
        }
      }
    }
  }
}

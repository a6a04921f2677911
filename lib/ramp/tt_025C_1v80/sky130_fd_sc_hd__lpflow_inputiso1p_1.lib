/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso1p_1__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002827037;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.0003639448;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.004263891;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.004260915;
    }
    cell_leakage_power : 0.002928947;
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
      capacitance : 0.001310616;
      rise_capacitance : 0.001311734;
      fall_capacitance : 0.001309498;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001296562;
      rise_capacitance : 0.001307;
      fall_capacitance : 0.001286124;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A|SLEEP)";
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
            "0.05882612, 0.07119543, 0.08669468, 0.1165956, 0.1409359, 0.175084, 0.2231123, 0.29075, 0.3862439, 0.5208994, 0.9797079", \
            "0.0646935, 0.07701857, 0.09248923, 0.1224048, 0.1467724, 0.1809502, 0.2290045, 0.2966914, 0.3921424, 0.5268581, 0.985564", \
            "0.07301862, 0.08524242, 0.1006475, 0.1305577, 0.1549623, 0.1891965, 0.2373157, 0.3050673, 0.4005814, 0.5353582, 0.9940516", \
            "0.08743877, 0.09959062, 0.1149273, 0.1448045, 0.1692313, 0.2035166, 0.2517071, 0.3195321, 0.4151096, 0.5499236, 1.008666", \
            "0.1066397, 0.1190481, 0.1344922, 0.1644071, 0.1887968, 0.2230757, 0.2712969, 0.3391822, 0.4348349, 0.5697172, 1.028692", \
            "0.1289988, 0.1419063, 0.1574539, 0.1873174, 0.2117606, 0.2461448, 0.2944466, 0.3623189, 0.4579944, 0.5929209, 1.051962", \
            "0.1407702, 0.1542122, 0.1699538, 0.1997944, 0.2241667, 0.2584733, 0.3067954, 0.3748566, 0.4705146, 0.6054385, 1.064494", \
            "0.1516674, 0.1659791, 0.1820924, 0.2119994, 0.2363022, 0.2705212, 0.3187586, 0.3867615, 0.4826393, 0.617587, 1.076635", \
            "0.1604917, 0.1761485, 0.1929479, 0.2231005, 0.2473503, 0.281468, 0.3296032, 0.3975123, 0.4933094, 0.6284479, 1.087555", \
            "0.1651412, 0.182635, 0.2006436, 0.2314094, 0.2556623, 0.2896715, 0.3376773, 0.4054713, 0.5011661, 0.6362165, 1.095573", \
            "0.162626, 0.1823416, 0.2021846, 0.2342307, 0.2586449, 0.2925813, 0.3404317, 0.4080778, 0.50365, 0.638589, 1.097967");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1961147, 0.210822, 0.2260383, 0.2500511, 0.2667592, 0.2878033, 0.3146083, 0.3493316, 0.3950619, 0.4566455, 0.6589521", \
            "0.1986928, 0.213369, 0.2285743, 0.2525849, 0.2692917, 0.2903333, 0.3171329, 0.3518012, 0.3975243, 0.4590747, 0.6614561", \
            "0.2055403, 0.2201835, 0.2353628, 0.2593501, 0.2760496, 0.2970882, 0.3238868, 0.3585564, 0.4042689, 0.4658046, 0.6680775", \
            "0.2213691, 0.236, 0.2511616, 0.2751246, 0.2918149, 0.3128488, 0.3396476, 0.374321, 0.420042, 0.4815883, 0.6838608", \
            "0.2541192, 0.2687355, 0.2838757, 0.3078112, 0.3244923, 0.345524, 0.372327, 0.4070097, 0.4527441, 0.5143084, 0.7166215", \
            "0.3169299, 0.3315018, 0.3466045, 0.3705109, 0.3871891, 0.4082291, 0.4350505, 0.4697573, 0.515518, 0.5771101, 0.7795062", \
            "0.3664192, 0.381208, 0.3964359, 0.4204608, 0.437196, 0.4582914, 0.485164, 0.5199165, 0.5657125, 0.6273296, 0.8297308", \
            "0.4259899, 0.441936, 0.4580846, 0.4831488, 0.5004263, 0.5219578, 0.5491622, 0.5841569, 0.6301142, 0.6918197, 0.8942595", \
            "0.4975374, 0.5149105, 0.5323376, 0.5588036, 0.5767523, 0.5990546, 0.6271221, 0.6630474, 0.7098248, 0.7719635, 0.9745627", \
            "0.5836838, 0.6027322, 0.621815, 0.6504297, 0.6694336, 0.6926883, 0.7216026, 0.7582359, 0.805705, 0.8687811, 1.072792", \
            "0.6851873, 0.7060469, 0.7269861, 0.7582761, 0.7788037, 0.8034926, 0.8336546, 0.8713406, 0.9196235, 0.9831927, 1.18827");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02429674, 0.03927032, 0.05960764, 0.1007031, 0.134831, 0.1830718, 0.2512096, 0.3474398, 0.483315, 0.6751956, 1.328781", \
            "0.0243013, 0.03927613, 0.05961291, 0.1007049, 0.1348315, 0.183069, 0.251212, 0.3474394, 0.4833231, 0.6752053, 1.328779", \
            "0.02433302, 0.03930286, 0.05962715, 0.1007079, 0.1348322, 0.1830721, 0.2512115, 0.3474395, 0.4833216, 0.6751955, 1.328772", \
            "0.02475619, 0.03950584, 0.05971464, 0.100727, 0.1348379, 0.1830706, 0.2512117, 0.34744, 0.4833149, 0.6751999, 1.328783", \
            "0.02643703, 0.04079901, 0.06061886, 0.1011633, 0.13509, 0.1831531, 0.2512188, 0.3474359, 0.4833195, 0.6752026, 1.328788", \
            "0.0296194, 0.04298441, 0.06202373, 0.1020467, 0.1358652, 0.1838057, 0.2517373, 0.3477769, 0.4834505, 0.6752058, 1.328786", \
            "0.03233644, 0.04501099, 0.06334738, 0.1026331, 0.1361997, 0.1841761, 0.2520784, 0.3480885, 0.4837673, 0.6754266, 1.328777", \
            "0.03600005, 0.04800177, 0.06541585, 0.1036338, 0.1367755, 0.1844394, 0.2523541, 0.34843, 0.4840919, 0.6757394, 1.3288", \
            "0.04079777, 0.05232107, 0.06866321, 0.1053412, 0.1378138, 0.1849848, 0.252603, 0.3486626, 0.4844451, 0.6760856, 1.329145", \
            "0.04682023, 0.05831959, 0.07362181, 0.1082495, 0.1396723, 0.1860189, 0.2531067, 0.3488989, 0.484656, 0.6764479, 1.32949", \
            "0.05401044, 0.06605736, 0.08065822, 0.1129712, 0.142893, 0.1879181, 0.2540765, 0.3493639, 0.484901, 0.6766662, 1.329854");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.0396557, 0.04871924, 0.05885323, 0.07663671, 0.09025458, 0.1087262, 0.1341255, 0.1696446, 0.2200883, 0.2925263, 0.5475536", \
            "0.03965568, 0.0487195, 0.05885491, 0.07663881, 0.09025802, 0.1087288, 0.1341305, 0.1696469, 0.220077, 0.2925433, 0.547567", \
            "0.03965573, 0.04872006, 0.05885701, 0.07664452, 0.09026285, 0.1087282, 0.1341333, 0.1696542, 0.2200941, 0.2925466, 0.5475669", \
            "0.0396559, 0.04872233, 0.05886462, 0.07665781, 0.09027507, 0.108744, 0.1341462, 0.1696546, 0.2200973, 0.2925476, 0.5475155", \
            "0.03965876, 0.0487373, 0.05889616, 0.07670168, 0.09032349, 0.1087805, 0.1341734, 0.169679, 0.2201089, 0.2925546, 0.5475642", \
            "0.03977601, 0.04888962, 0.05906741, 0.07686795, 0.09047138, 0.1089071, 0.1342624, 0.1697427, 0.22013, 0.2925754, 0.547562", \
            "0.04184756, 0.05049941, 0.0602933, 0.0777388, 0.09118678, 0.1094802, 0.1347153, 0.1700692, 0.2203617, 0.2927087, 0.5475641", \
            "0.04695014, 0.05563421, 0.06521902, 0.0820515, 0.09501011, 0.1127352, 0.1373401, 0.1720036, 0.2217, 0.2935607, 0.5478517", \
            "0.05325766, 0.06228425, 0.07177726, 0.08812177, 0.100809, 0.1183183, 0.1427383, 0.1769784, 0.225907, 0.2967193, 0.5488096", \
            "0.06084115, 0.0705277, 0.08041079, 0.09649282, 0.1086622, 0.1254101, 0.1489624, 0.1826033, 0.2312579, 0.3016251, 0.5518311", \
            "0.06947186, 0.07996326, 0.09057515, 0.1071031, 0.1190115, 0.1350976, 0.1576209, 0.189931, 0.2370637, 0.3063175, 0.5555505");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.06265028, 0.07502687, 0.09053976, 0.1204888, 0.1448678, 0.1790617, 0.227139, 0.2948255, 0.3903646, 0.5250667, 0.9837864", \
            "0.06840979, 0.08076093, 0.09625153, 0.126202, 0.1505988, 0.1848118, 0.2329053, 0.3006352, 0.396124, 0.5308593, 0.9896136", \
            "0.07678404, 0.08904984, 0.1044735, 0.1343988, 0.1588155, 0.1930677, 0.2412106, 0.3089926, 0.4045459, 0.5393682, 0.9982746", \
            "0.09187032, 0.1040458, 0.1194007, 0.149292, 0.1737263, 0.2080233, 0.25623, 0.3240785, 0.4196778, 0.5545077, 1.013105", \
            "0.1129704, 0.1253638, 0.1408193, 0.1707101, 0.1951138, 0.2294095, 0.2776481, 0.3455555, 0.441233, 0.5761462, 1.035138", \
            "0.1380857, 0.1509031, 0.1664341, 0.1963234, 0.2207864, 0.2551899, 0.303481, 0.3713836, 0.4670906, 0.6020493, 1.06115", \
            "0.1517311, 0.1650002, 0.1806887, 0.2105488, 0.2349472, 0.2692809, 0.3176299, 0.3856906, 0.4813843, 0.6163471, 1.075485", \
            "0.1649121, 0.1789149, 0.1949077, 0.2248082, 0.2491427, 0.2833984, 0.3316712, 0.3997089, 0.495625, 0.630588, 1.089719", \
            "0.1765663, 0.191732, 0.2082857, 0.2383676, 0.2626468, 0.2968121, 0.3449947, 0.4129504, 0.5087903, 0.6439713, 1.103158", \
            "0.1847143, 0.2015303, 0.2190842, 0.2496347, 0.2738993, 0.3079634, 0.3560315, 0.4238865, 0.5196369, 0.654742, 1.114191", \
            "0.1864312, 0.2052814, 0.2244152, 0.2559622, 0.2803241, 0.3143056, 0.3622361, 0.4299629, 0.5256077, 0.6606199, 1.120126");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2106924, 0.2256029, 0.2409995, 0.2652403, 0.282071, 0.3032371, 0.3301604, 0.3650052, 0.4108274, 0.4725333, 0.6750073", \
            "0.21433, 0.2292061, 0.2445919, 0.2688335, 0.2856652, 0.3068311, 0.3337541, 0.3685421, 0.4143824, 0.4760589, 0.6787336", \
            "0.22148, 0.2363355, 0.2517106, 0.2759518, 0.29279, 0.3139697, 0.3409091, 0.3757167, 0.4215697, 0.4832436, 0.6857501", \
            "0.2360117, 0.2508647, 0.2662364, 0.2904763, 0.3073199, 0.3285109, 0.3554662, 0.3902948, 0.4361693, 0.4978729, 0.7005018", \
            "0.2643559, 0.2791866, 0.2945376, 0.3187603, 0.3356032, 0.3568013, 0.3837704, 0.4186179, 0.4645125, 0.5262355, 0.728874", \
            "0.317241, 0.3320057, 0.3473083, 0.3714965, 0.3883373, 0.4095455, 0.4365352, 0.4714082, 0.5173303, 0.5790795, 0.781787", \
            "0.3574303, 0.3726717, 0.388233, 0.4126342, 0.4295654, 0.4508555, 0.4779177, 0.5128499, 0.5588164, 0.620595, 0.8232965", \
            "0.4063105, 0.4221883, 0.4384715, 0.4638991, 0.4814271, 0.5033205, 0.5308527, 0.5661217, 0.6123113, 0.6742164, 0.8769874", \
            "0.4678154, 0.4844706, 0.5014938, 0.5279355, 0.5460615, 0.5686154, 0.596957, 0.6331248, 0.6802238, 0.7427267, 0.9457833", \
            "0.5448474, 0.5625264, 0.5805261, 0.6083029, 0.6272177, 0.6506169, 0.6798274, 0.7168325, 0.764662, 0.8279863, 1.032498", \
            "0.6384126, 0.6573989, 0.6766596, 0.7061628, 0.7260874, 0.7505625, 0.7808784, 0.8189627, 0.8677603, 0.9318294, 1.137253");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02458232, 0.03953736, 0.05984406, 0.1009023, 0.1350085, 0.1832358, 0.2513653, 0.3475823, 0.4834519, 0.6753315, 1.328897", \
            "0.02457847, 0.03953829, 0.05984579, 0.1009008, 0.1350085, 0.1832325, 0.251364, 0.3475822, 0.483456, 0.6753292, 1.328903", \
            "0.0245787, 0.03954237, 0.05984872, 0.1008995, 0.135006, 0.1832342, 0.2513631, 0.3475813, 0.4834525, 0.6753313, 1.328903", \
            "0.02479348, 0.03964133, 0.05988369, 0.1008997, 0.1350033, 0.1832284, 0.2513564, 0.3475761, 0.483447, 0.6753305, 1.328903", \
            "0.02629046, 0.04078979, 0.06063695, 0.1012502, 0.1351931, 0.1832748, 0.2513676, 0.3475756, 0.4834565, 0.6753289, 1.328889", \
            "0.02908099, 0.04266775, 0.06189138, 0.1020736, 0.1359247, 0.1838995, 0.251842, 0.3478835, 0.4835582, 0.6753356, 1.328909", \
            "0.03147518, 0.04442269, 0.06302813, 0.1025762, 0.1362329, 0.184265, 0.252175, 0.3481992, 0.4838834, 0.6755318, 1.32891", \
            "0.03473991, 0.04701785, 0.06479828, 0.1034262, 0.1367222, 0.1844879, 0.2524526, 0.3485322, 0.4842102, 0.6758577, 1.328932", \
            "0.0390689, 0.0508033, 0.06757445, 0.1048627, 0.1375952, 0.1849509, 0.2526733, 0.348768, 0.4845553, 0.6762005, 1.329254", \
            "0.04455764, 0.05610919, 0.0718442, 0.10729, 0.1391339, 0.1858109, 0.2531016, 0.3489878, 0.4847802, 0.6765683, 1.329619", \
            "0.05110658, 0.06302818, 0.07795402, 0.1112297, 0.1417742, 0.1873548, 0.2539039, 0.3493972, 0.4850192, 0.676802, 1.330005");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.0396557, 0.04871873, 0.05885047, 0.07662709, 0.09024719, 0.108718, 0.1341238, 0.1696532, 0.2200939, 0.29255, 0.5475209", \
            "0.03965564, 0.04871884, 0.05885175, 0.07663176, 0.09024907, 0.1087197, 0.1341353, 0.1696506, 0.220096, 0.292539, 0.5475339", \
            "0.03965555, 0.04871951, 0.05885367, 0.07663453, 0.09025462, 0.1087234, 0.1341306, 0.1696575, 0.2200904, 0.2925415, 0.5475204", \
            "0.03965554, 0.04872095, 0.05885975, 0.07664816, 0.09026743, 0.1087388, 0.1341355, 0.1696609, 0.2200839, 0.2925324, 0.5475641", \
            "0.03965828, 0.04873332, 0.0588853, 0.07668517, 0.0903018, 0.1087622, 0.134166, 0.1696706, 0.22009, 0.2925534, 0.5475656", \
            "0.03984381, 0.04892654, 0.05907737, 0.07685456, 0.09044832, 0.1088872, 0.1342549, 0.1697288, 0.2201434, 0.2925712, 0.5475383", \
            "0.0422554, 0.05100638, 0.06077452, 0.07803458, 0.09140173, 0.1096346, 0.1348254, 0.1701538, 0.2204359, 0.2927443, 0.5476255", \
            "0.04497595, 0.05415014, 0.06426137, 0.0818001, 0.09505221, 0.1129618, 0.1376669, 0.1723707, 0.2219719, 0.2937217, 0.5478789", \
            "0.04854363, 0.05796331, 0.06825209, 0.08593407, 0.09931753, 0.1173872, 0.1422246, 0.1768781, 0.2259995, 0.2969256, 0.5489856", \
            "0.05338128, 0.06310755, 0.07362169, 0.09147969, 0.1048854, 0.1228854, 0.1475021, 0.1818635, 0.2308114, 0.301486, 0.5518066", \
            "0.05967311, 0.06980286, 0.08061586, 0.09869507, 0.1121142, 0.1300228, 0.1543943, 0.1882896, 0.2364624, 0.3061298, 0.5552859");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_025C_1v80__ramp") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  revision : "0.1.0";
  default_cell_leakage_power : 0.0000000000;
  default_fanout_load : 1.0000000000;
  default_inout_pin_cap : 0.0000000000;
  default_input_pin_cap : 0.0000000000;
  default_max_transition : 1.5000000000;
  default_output_pin_cap : 0.0000000000;
  in_place_swap_mode : "match_footprint";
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
  power_lut_template ("energy_11_11") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  power_lut_template ("energy_11") {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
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
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.001303058;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.02190141;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008936439;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.02709739;
    }
    cell_leakage_power : 0.01480957;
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
      capacitance : 0.00409832;
      rise_capacitance : 0.004336143;
      fall_capacitance : 0.003860497;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of A: rise_power 23.8 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01453988;
      rise_capacitance : 0.01498663;
      fall_capacitance : 0.01409313;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 29.9 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 38.5 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.39380001;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      timing () {
        /* simulated at SLEEP=0 */
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.1243365, 0.1302314, 0.1394479, 0.1599878, 0.1783107, 0.2056834, 0.246728, 0.3085113, 0.4018093, 0.5430254, 1.081286", \
            "0.130066, 0.1359593, 0.1451718, 0.165705, 0.1840272, 0.2114043, 0.2524569, 0.3142507, 0.4075554, 0.5487353, 1.086976", \
            "0.1384228, 0.1443058, 0.1534996, 0.1739952, 0.192297, 0.2196638, 0.2607223, 0.3225372, 0.4158693, 0.5570821, 1.095356", \
            "0.1541096, 0.1599567, 0.1690996, 0.1895099, 0.2077694, 0.2351125, 0.2761828, 0.3380464, 0.4314549, 0.5727538, 1.111239", \
            "0.1806613, 0.1864996, 0.1956237, 0.2159892, 0.2342178, 0.2615377, 0.3026119, 0.3645232, 0.4580154, 0.5994127, 1.13802", \
            "0.2151177, 0.2210434, 0.2302681, 0.2507543, 0.2690298, 0.2963822, 0.3374485, 0.399362, 0.4928969, 0.6343802, 1.173154", \
            "0.235272, 0.2412766, 0.2505961, 0.2712054, 0.2895249, 0.3168892, 0.3579796, 0.4199299, 0.5134664, 0.6549718, 1.193829", \
            "0.2565501, 0.2626701, 0.2721314, 0.2929369, 0.3113436, 0.3387586, 0.3798552, 0.441787, 0.5353777, 0.6768925, 1.215841", \
            "0.278614, 0.2849026, 0.2945753, 0.3156858, 0.3342396, 0.3617553, 0.4028848, 0.4647983, 0.5583545, 0.6999336, 1.238942", \
            "0.3003489, 0.3068859, 0.3168741, 0.3384571, 0.3572538, 0.3849541, 0.4261679, 0.4880753, 0.5815917, 0.7231328, 1.262248", \
            "0.3194943, 0.3263776, 0.3368187, 0.3591118, 0.3782979, 0.4063196, 0.4477135, 0.5096515, 0.603123, 0.7446151, 1.283767");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.1287313, 0.1310912, 0.1346111, 0.1418825, 0.1478629, 0.1561589, 0.1676108, 0.1834622, 0.2056449, 0.2372368, 0.3511307", \
            "0.135121, 0.1374788, 0.1409997, 0.1482744, 0.154256, 0.1625558, 0.1740139, 0.1898704, 0.2120528, 0.2436256, 0.3575073", \
            "0.1446052, 0.1469608, 0.1504815, 0.1577588, 0.1637426, 0.1720443, 0.1835053, 0.1993686, 0.2215587, 0.2531419, 0.3669956", \
            "0.1627724, 0.1651271, 0.1686479, 0.1759275, 0.1819152, 0.1902228, 0.2016891, 0.2175598, 0.2397596, 0.2713547, 0.3852388", \
            "0.1977167, 0.2000744, 0.2035998, 0.2108902, 0.2168881, 0.2252086, 0.2366933, 0.2525822, 0.2748027, 0.3064213, 0.4203853", \
            "0.2598866, 0.2623291, 0.265972, 0.2734527, 0.2795702, 0.2880234, 0.2996458, 0.3156636, 0.3379943, 0.3696925, 0.4837073", \
            "0.3024809, 0.3050814, 0.3089493, 0.3168687, 0.3233112, 0.332154, 0.3442108, 0.3606761, 0.3833739, 0.4153038, 0.5294703", \
            "0.3524063, 0.3552181, 0.3593961, 0.3679068, 0.3747778, 0.3841355, 0.3967735, 0.4138527, 0.4371829, 0.4697193, 0.5845695", \
            "0.4115785, 0.4146577, 0.4192296, 0.4285218, 0.435985, 0.4460686, 0.4595291, 0.47747, 0.5016394, 0.5349052, 0.6507612", \
            "0.4817257, 0.4851194, 0.4901574, 0.5003999, 0.5086102, 0.5196549, 0.5342562, 0.5534188, 0.5787759, 0.6130812, 0.730148", \
            "0.56292, 0.5666594, 0.5722184, 0.583524, 0.5925862, 0.6047573, 0.6207743, 0.6415668, 0.6685576, 0.7043132, 0.8231796");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.05227395, 0.05930842, 0.07066436, 0.09698019, 0.1211661, 0.1579775, 0.2139645, 0.2990323, 0.428167, 0.624092, 1.372178", \
            "0.05227399, 0.05930824, 0.07066512, 0.09698154, 0.1211657, 0.1579779, 0.2139636, 0.2990312, 0.4281656, 0.6240878, 1.37218", \
            "0.0522756, 0.05931012, 0.07066805, 0.09698499, 0.1211684, 0.1579786, 0.2139658, 0.2990328, 0.4281639, 0.6240906, 1.37218", \
            "0.05229399, 0.05932986, 0.07068661, 0.09700165, 0.1211824, 0.1579875, 0.2139671, 0.2990337, 0.4281663, 0.6240903, 1.372184", \
            "0.05255405, 0.05956112, 0.07087927, 0.09712839, 0.1212709, 0.1580397, 0.2139929, 0.2990412, 0.4281685, 0.6240918, 1.372179", \
            "0.05367271, 0.06061809, 0.0718541, 0.09789409, 0.1218672, 0.1584506, 0.2142346, 0.2991465, 0.428187, 0.6240934, 1.372184", \
            "0.05458547, 0.06148248, 0.07262316, 0.0985015, 0.122376, 0.1588569, 0.214493, 0.2993018, 0.428284, 0.6241177, 1.372176", \
            "0.05590724, 0.06273858, 0.07377326, 0.09941979, 0.1231122, 0.1593753, 0.2148636, 0.2995212, 0.4284037, 0.6242106, 1.372181", \
            "0.05788416, 0.06462119, 0.07550801, 0.1008317, 0.1242679, 0.160224, 0.2153865, 0.2998161, 0.4285726, 0.6243079, 1.37223", \
            "0.06085711, 0.06746534, 0.0781486, 0.1030248, 0.1260963, 0.1616034, 0.2162902, 0.3003022, 0.4287927, 0.6244479, 1.372316", \
            "0.06508206, 0.0715488, 0.0819962, 0.1063202, 0.1289121, 0.1637932, 0.2177833, 0.3011514, 0.4291728, 0.6246015, 1.372415");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.03013076, 0.03213224, 0.03519306, 0.04181707, 0.04760392, 0.05613, 0.06879779, 0.08779554, 0.1165574, 0.1605478, 0.3323226", \
            "0.03013019, 0.03213217, 0.03519267, 0.04181832, 0.04760306, 0.05613177, 0.06879708, 0.08779128, 0.116564, 0.1605558, 0.3323626", \
            "0.03013498, 0.03213831, 0.03519642, 0.04182274, 0.04760671, 0.05613597, 0.06880293, 0.08779081, 0.1165662, 0.1605611, 0.3323703", \
            "0.03015784, 0.03215942, 0.03522051, 0.04184533, 0.04762603, 0.05614797, 0.06881503, 0.08780451, 0.1165709, 0.1605497, 0.332347", \
            "0.03024623, 0.03224657, 0.0353057, 0.04192194, 0.04769493, 0.05620473, 0.06885595, 0.08783755, 0.1165795, 0.1605751, 0.3323669", \
            "0.03235772, 0.03431906, 0.03729838, 0.04372678, 0.04934063, 0.0576432, 0.07003279, 0.08874371, 0.1172397, 0.1610193, 0.3324995", \
            "0.03550784, 0.0375176, 0.0405444, 0.046988, 0.05255914, 0.06075533, 0.07295021, 0.09130063, 0.119319, 0.1625032, 0.3329095", \
            "0.03961393, 0.04171214, 0.04483203, 0.05134916, 0.05689518, 0.06498655, 0.07697186, 0.09504083, 0.1226708, 0.1653133, 0.3343112", \
            "0.0447731, 0.04702396, 0.05033065, 0.05708714, 0.06270244, 0.07075907, 0.08255019, 0.1002115, 0.1272269, 0.1691064, 0.3364491", \
            "0.05101092, 0.05347732, 0.05706523, 0.0642615, 0.07010295, 0.07828964, 0.09000914, 0.1073107, 0.1336174, 0.1744674, 0.3393466", \
            "0.05815283, 0.06088462, 0.06483367, 0.07263414, 0.07885141, 0.08738629, 0.09928569, 0.1164155, 0.1420795, 0.1817579, 0.34335");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.04658307, 0.05257469, 0.06189675, 0.08252241, 0.1008412, 0.1281672, 0.169124, 0.2308036, 0.3239771, 0.4650928, 1.003221", \
            "0.05033092, 0.05613892, 0.06532907, 0.0860273, 0.1045624, 0.132229, 0.1735993, 0.2356844, 0.3292209, 0.4705732, 1.009031", \
            "0.05866582, 0.0642613, 0.07319826, 0.09357459, 0.1120043, 0.1396768, 0.1811907, 0.2435306, 0.3373728, 0.47902, 1.017844", \
            "0.07643517, 0.08166094, 0.09019142, 0.1100421, 0.1281932, 0.1556263, 0.197007, 0.259373, 0.3533992, 0.4953299, 1.034732", \
            "0.1041021, 0.1114918, 0.1222631, 0.1435709, 0.1611395, 0.1881223, 0.2291138, 0.2911806, 0.3850656, 0.5270537, 1.066966", \
            "0.1429674, 0.1530664, 0.1677721, 0.1968817, 0.2197449, 0.2501479, 0.290876, 0.3523489, 0.4457276, 0.5873498, 1.1272", \
            "0.1688212, 0.1806063, 0.1978073, 0.2319074, 0.258674, 0.2941736, 0.3405203, 0.4021967, 0.4951755, 0.6364355, 1.17586", \
            "0.2000545, 0.2136767, 0.2336463, 0.2734173, 0.3047064, 0.3462001, 0.400245, 0.4697609, 0.5627613, 0.7035373, 1.242204", \
            "0.239028, 0.2546289, 0.2776265, 0.3237686, 0.3602665, 0.4087848, 0.472005, 0.5531334, 0.6563112, 0.7966264, 1.334135", \
            "0.2885578, 0.3062684, 0.3325132, 0.3856236, 0.4279687, 0.4845477, 0.558514, 0.6534977, 0.7739873, 0.9259704, 1.461835", \
            "0.3506865, 0.3706083, 0.4002405, 0.4606449, 0.5092147, 0.5745673, 0.6605226, 0.7713109, 0.9119378, 1.08883, 1.634327");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.01498922, 0.01624526, 0.01815415, 0.02229974, 0.02595661, 0.03140187, 0.03956113, 0.0518412, 0.070391, 0.0985202, 0.2057272", \
            "0.02032522, 0.02175845, 0.0237564, 0.02798412, 0.03169063, 0.03718848, 0.04539656, 0.05772674, 0.07631631, 0.104419, 0.2116225", \
            "0.02522573, 0.0272276, 0.03008666, 0.03560542, 0.03985533, 0.04547418, 0.05371074, 0.0660698, 0.08469487, 0.1128403, 0.2200248", \
            "0.03028523, 0.03310481, 0.03714392, 0.04495007, 0.05093975, 0.05875475, 0.06880496, 0.08169305, 0.1003237, 0.1284833, 0.2357149", \
            "0.03420839, 0.03819901, 0.04393328, 0.05505085, 0.06358727, 0.07469647, 0.08889615, 0.1068262, 0.1293136, 0.1581221, 0.2653163", \
            "0.03408243, 0.03969853, 0.04778374, 0.06350364, 0.07560392, 0.09136645, 0.1114859, 0.1367701, 0.1682435, 0.2072455, 0.3201759", \
            "0.03076244, 0.03744374, 0.04706473, 0.06578188, 0.08020157, 0.09899934, 0.1230035, 0.1531565, 0.1906051, 0.2368463, 0.3642371", \
            "0.02374112, 0.03168032, 0.04311381, 0.06535834, 0.08250258, 0.1048629, 0.1334326, 0.1693234, 0.2138563, 0.268707, 0.4188134", \
            "0.01108132, 0.02052533, 0.03412945, 0.06060288, 0.08100754, 0.1076267, 0.1416517, 0.1844102, 0.2374504, 0.3026826, 0.4803227", \
            "-0.009955066, 0.001279845, 0.01747501, 0.04901139, 0.07332752, 0.1050542, 0.1456169, 0.1966066, 0.2598598, 0.3375978, 0.5485784", \
            "-0.04223326, -0.02894076, -0.009756142, 0.02765242, 0.05652155, 0.09420646, 0.1424016, 0.2030006, 0.2781892, 0.3705806, 0.6207545");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.04929109, 0.05668627, 0.06851328, 0.09557617, 0.1201922, 0.1574023, 0.2136994, 0.2989475, 0.4281496, 0.6240869, 1.372172", \
            "0.04895386, 0.05640518, 0.06830099, 0.09545876, 0.1201196, 0.1573661, 0.2136829, 0.2989412, 0.4281506, 0.6240857, 1.372173", \
            "0.04832833, 0.05588029, 0.06791717, 0.09525961, 0.1199976, 0.157302, 0.2136572, 0.298935, 0.4281473, 0.624091, 1.372182", \
            "0.05268637, 0.05892938, 0.06941234, 0.094924, 0.1195355, 0.1571007, 0.2135761, 0.2989101, 0.4281457, 0.6240907, 1.372172", \
            "0.06870061, 0.07355512, 0.08196444, 0.1033946, 0.1246061, 0.1586763, 0.2131591, 0.2987934, 0.4281238, 0.6240893, 1.372179", \
            "0.08639176, 0.09454597, 0.1066727, 0.1315672, 0.1490464, 0.1776873, 0.2249332, 0.3024077, 0.4278211, 0.6240687, 1.372169", \
            "0.1000955, 0.1091631, 0.1225298, 0.1496372, 0.1716258, 0.1996716, 0.2427131, 0.3143055, 0.4323663, 0.6239174, 1.372184", \
            "0.1166858, 0.1270321, 0.1421727, 0.1724882, 0.1967101, 0.2296444, 0.2724995, 0.3379447, 0.4474227, 0.6283314, 1.372181", \
            "0.1365883, 0.1485471, 0.1660196, 0.2007361, 0.2281514, 0.2649166, 0.3139925, 0.3783887, 0.4786121, 0.6468972, 1.372173", \
            "0.1605277, 0.1742967, 0.1945288, 0.2348113, 0.2664687, 0.3085293, 0.3638004, 0.4365479, 0.5331081, 0.6873796, 1.374317", \
            "0.1890946, 0.2046802, 0.2277959, 0.2743391, 0.3110981, 0.359817, 0.4232545, 0.505324, 0.6124208, 0.7578666, 1.39798");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.008071963, 0.009482367, 0.01178434, 0.01713442, 0.02205111, 0.02951562, 0.04087112, 0.05809543, 0.08423385, 0.1239043, 0.2754376", \
            "0.00957446, 0.01069249, 0.01262977, 0.01746037, 0.02214365, 0.02952692, 0.04085978, 0.0580954, 0.08423354, 0.1239093, 0.2754312", \
            "0.01355265, 0.01489654, 0.01693977, 0.02103217, 0.02491114, 0.03127429, 0.04158856, 0.05814379, 0.08423671, 0.1239092, 0.2754366", \
            "0.01979739, 0.02151051, 0.0240535, 0.02928466, 0.03358887, 0.03950288, 0.04805703, 0.06229385, 0.08581945, 0.1239755, 0.2754116", \
            "0.03003503, 0.03235269, 0.03572447, 0.04245275, 0.04783594, 0.05516694, 0.06511793, 0.078561, 0.09824321, 0.1312815, 0.2754404", \
            "0.04598372, 0.04923242, 0.05390451, 0.06301815, 0.07012711, 0.07959241, 0.09212035, 0.1087025, 0.1307548, 0.1603977, 0.2854268", \
            "0.05725098, 0.06111895, 0.06666735, 0.07743584, 0.08576698, 0.09675246, 0.111125, 0.1298985, 0.1545257, 0.1870974, 0.3033632", \
            "0.07127354, 0.07586998, 0.08245521, 0.0951992, 0.1050114, 0.1178722, 0.1345346, 0.1560348, 0.1838668, 0.2201859, 0.3353883", \
            "0.0890849, 0.09455283, 0.1023802, 0.1175, 0.1291083, 0.1442681, 0.1637791, 0.188713, 0.2205761, 0.2615948, 0.3856883", \
            "0.1118375, 0.11835, 0.1276728, 0.1456583, 0.1594368, 0.1773842, 0.2003922, 0.2295934, 0.2665369, 0.3134803, 0.4522167", \
            "0.1402178, 0.1479456, 0.1590208, 0.1803841, 0.196724, 0.21796, 0.2451019, 0.2793989, 0.322491, 0.3766825, 0.5334542");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.07959852, 0.08327759, 0.08913807, 0.1024927, 0.1145827, 0.132778, 0.1601827, 0.2015347, 0.2640525, 0.3587146, 0.7197396", \
            "0.079413, 0.08308871, 0.08894525, 0.1022943, 0.1143835, 0.1325813, 0.1599915, 0.2013484, 0.2638694, 0.358533, 0.7195283", \
            "0.07919348, 0.08285959, 0.0887011, 0.1020215, 0.1140958, 0.1322862, 0.1597007, 0.2010709, 0.2636075, 0.3582835, 0.7192936", \
            "0.07878403, 0.08242159, 0.08822484, 0.1014842, 0.1135287, 0.131704, 0.1591288, 0.2005346, 0.2631229, 0.3578549, 0.7189834", \
            "0.07821399, 0.08182586, 0.08759581, 0.100801, 0.1128157, 0.1309701, 0.1583963, 0.1998348, 0.2624816, 0.3572829, 0.7185173", \
            "0.07784467, 0.08143675, 0.08717921, 0.1003341, 0.1123149, 0.1304354, 0.1578379, 0.199277, 0.2619559, 0.3568174, 0.7181914", \
            "0.07782294, 0.08140719, 0.08713806, 0.1002703, 0.1122345, 0.1303358, 0.1577204, 0.1991493, 0.2618323, 0.3567141, 0.7181569", \
            "0.07798053, 0.08155852, 0.08727974, 0.1003919, 0.1123406, 0.1304232, 0.157788, 0.1992016, 0.2618809, 0.3567748, 0.718278", \
            "0.07839782, 0.08197085, 0.08768409, 0.1007791, 0.1127138, 0.1307783, 0.1581226, 0.199517, 0.2621858, 0.3570839, 0.7186382", \
            "0.07919861, 0.082768, 0.08847508, 0.1015558, 0.1134783, 0.1315263, 0.1588503, 0.2002237, 0.2628765, 0.3577707, 0.7193638", \
            "0.08052662, 0.08409352, 0.08979622, 0.1028661, 0.1147787, 0.1328126, 0.1601183, 0.2014707, 0.2641039, 0.3589878, 0.7206046");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.07129391, 0.06808666, 0.06283722, 0.05052942, 0.03912486, 0.02167236, -0.004995261, -0.04566728, -0.1075828, -0.2017686, -0.5620821", \
            "0.0710312, 0.06781856, 0.06256634, 0.05025712, 0.038852, 0.02139934, -0.005268181, -0.04594242, -0.1078728, -0.202043, -0.5623195", \
            "0.07075933, 0.06753959, 0.06228324, 0.04997235, 0.03856806, 0.02111733, -0.005547342, -0.04621846, -0.1081448, -0.2023166, -0.5625928", \
            "0.0703978, 0.06716547, 0.06190101, 0.04958709, 0.03818662, 0.02074441, -0.005907474, -0.04656378, -0.1084765, -0.2026344, -0.5628966", \
            "0.06986444, 0.06661742, 0.06134234, 0.04902912, 0.03764196, 0.02022634, -0.00638623, -0.04699502, -0.1088597, -0.2029735, -0.5631694", \
            "0.06944145, 0.06616166, 0.06085729, 0.0485169, 0.03712959, 0.01973312, -0.006836896, -0.04738242, -0.1091739, -0.2032136, -0.5632931", \
            "0.06948669, 0.06618099, 0.06084716, 0.04847045, 0.03706689, 0.01966265, -0.006901966, -0.04742729, -0.1091868, -0.2031901, -0.5632046", \
            "0.06979775, 0.06646124, 0.0610899, 0.04865939, 0.03722859, 0.01980232, -0.006771858, -0.04729051, -0.1090281, -0.2029999, -0.5629508", \
            "0.07047538, 0.06710425, 0.06168739, 0.04918537, 0.03771454, 0.02025044, -0.006351115, -0.04688008, -0.1086093, -0.2025585, -0.5624502", \
            "0.07165962, 0.06824989, 0.06278082, 0.05019079, 0.03866525, 0.02114699, -0.005502135, -0.04606227, -0.1078018, -0.2017414, -0.5615857", \
            "0.07348644, 0.07003534, 0.06450921, 0.05181818, 0.04022613, 0.02263717, -0.004079047, -0.04469279, -0.1064642, -0.2004127, -0.560229");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.06138618, 0.06533677, 0.07149431, 0.08515898, 0.09733435, 0.115546, 0.1429109, 0.1842014, 0.2466227, 0.3412013, 0.7022074", \
            "0.05945545, 0.06329521, 0.06938279, 0.08313192, 0.09547568, 0.1139398, 0.1416038, 0.1831828, 0.2458857, 0.3406818, 0.7019199", \
            "0.05859229, 0.06231606, 0.06825844, 0.081817, 0.09410151, 0.1125804, 0.1403527, 0.1821153, 0.2450397, 0.340039, 0.7015261", \
            "0.05816954, 0.06178894, 0.06758781, 0.08089548, 0.09302191, 0.1113557, 0.139047, 0.1808359, 0.2438905, 0.3390936, 0.700986", \
            "0.05831087, 0.06183543, 0.06749947, 0.08055571, 0.09250124, 0.1106205, 0.1380859, 0.1796886, 0.2426586, 0.3379143, 0.7001673", \
            "0.05928092, 0.06271787, 0.06825387, 0.08106024, 0.09281712, 0.1107004, 0.1378858, 0.1791795, 0.2418514, 0.3368955, 0.6991479", \
            "0.06028366, 0.06367043, 0.06913583, 0.08180531, 0.09345737, 0.1112067, 0.1382285, 0.1793328, 0.2417986, 0.3366409, 0.6986598", \
            "0.06180504, 0.06513191, 0.07051461, 0.08303044, 0.09456695, 0.1121681, 0.1390068, 0.1798949, 0.2421186, 0.336708, 0.6983171", \
            "0.06409376, 0.06734247, 0.07262062, 0.08494997, 0.09635078, 0.1137806, 0.1404068, 0.1810402, 0.2429722, 0.3372467, 0.6982564", \
            "0.06750055, 0.0706417, 0.07577909, 0.08786737, 0.09910067, 0.116324, 0.142698, 0.1830277, 0.244605, 0.338486, 0.6986824", \
            "0.07238938, 0.07538528, 0.08033186, 0.0921008, 0.1031204, 0.1200905, 0.146164, 0.1861364, 0.2472936, 0.3406956, 0.6998465");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "-0.009715073, -0.01281191, -0.01796717, -0.03028205, -0.04177678, -0.05938826, -0.08626936, -0.1271879, -0.189363, -0.2837811, -0.6443692", \
            "-0.01099091, -0.01398424, -0.0189479, -0.03087723, -0.04213136, -0.05949886, -0.08615382, -0.126884, -0.1889227, -0.2832374, -0.6438532", \
            "-0.01221965, -0.01521659, -0.02013801, -0.03187995, -0.04295653, -0.06011262, -0.0865573, -0.1270909, -0.188963, -0.2831435, -0.6435819", \
            "-0.01349956, -0.01657482, -0.02156426, -0.03329879, -0.04428048, -0.06125949, -0.08746697, -0.1277552, -0.1894034, -0.2833927, -0.6435649", \
            "-0.01437544, -0.01760059, -0.02277638, -0.0347503, -0.04580586, -0.06276833, -0.08884396, -0.1289049, -0.1902871, -0.2840271, -0.6438159", \
            "-0.014177, -0.01759456, -0.02303866, -0.0354737, -0.04680588, -0.06401179, -0.09022611, -0.1302737, -0.191502, -0.2850072, -0.6443329", \
            "-0.01339857, -0.01692398, -0.02252311, -0.03524999, -0.04678699, -0.06421892, -0.09064115, -0.1308293, -0.1921005, -0.2855599, -0.6446774", \
            "-0.01196831, -0.01560833, -0.02137324, -0.03441944, -0.04619138, -0.06390334, -0.09062186, -0.1310697, -0.1925099, -0.2860265, -0.6450314", \
            "-0.009625601, -0.01339175, -0.01934041, -0.03274342, -0.04478313, -0.06282678, -0.08992565, -0.1307589, -0.1925227, -0.286246, -0.6453238", \
            "-0.006004036, -0.009910795, -0.01606615, -0.02987535, -0.04222447, -0.06065756, -0.08822011, -0.1295631, -0.1918218, -0.2859474, -0.645407", \
            "-0.0007466864, -0.00480555, -0.01118726, -0.02545006, -0.0381505, -0.05703351, -0.08514278, -0.1271111, -0.1900287, -0.2847687, -0.6450385");
        }
      }
    }
  }
}

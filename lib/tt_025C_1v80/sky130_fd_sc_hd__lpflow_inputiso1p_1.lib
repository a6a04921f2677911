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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    is_isolation_cell : "true";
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
      capacitance : 0.001365463;
      rise_capacitance : 0.001463146;
      fall_capacitance : 0.00126778;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001373059;
      rise_capacitance : 0.001439323;
      fall_capacitance : 0.001306796;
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
            "0.05882626, 0.07119617, 0.08669657, 0.1166007, 0.1409455, 0.1750985, 0.2231336, 0.2908097, 0.3862596, 0.5209599, 0.979572", \
            "0.06469344, 0.07701845, 0.09248926, 0.1224061, 0.1467752, 0.1809554, 0.2290136, 0.2967062, 0.3921673, 0.5268762, 0.9855148", \
            "0.07301844, 0.08524197, 0.1006468, 0.1305567, 0.1549602, 0.1891927, 0.2373084, 0.3050533, 0.4005562, 0.5352967, 0.9939832", \
            "0.08743867, 0.09959031, 0.1149266, 0.1448034, 0.1692293, 0.2035137, 0.251702, 0.3195249, 0.415098, 0.5498949, 1.00865", \
            "0.1066395, 0.1190479, 0.1344913, 0.1644052, 0.1887942, 0.2230724, 0.2712909, 0.339172, 0.4348169, 0.5696839, 1.028544", \
            "0.1289988, 0.1419059, 0.1574532, 0.1873162, 0.2117584, 0.2461419, 0.2944416, 0.3623108, 0.4579805, 0.5928959, 1.051865", \
            "0.1407702, 0.154212, 0.169953, 0.1997931, 0.2241648, 0.2584702, 0.3067906, 0.3748488, 0.4705021, 0.6054174, 1.064422", \
            "0.1516673, 0.165979, 0.1820919, 0.2119979, 0.2363007, 0.2705188, 0.3187548, 0.3867544, 0.4826296, 0.6175675, 1.076576", \
            "0.1604919, 0.1761486, 0.1929476, 0.2230998, 0.2473484, 0.2814653, 0.3295991, 0.3975073, 0.4932991, 0.62843, 1.087498", \
            "0.1651412, 0.182635, 0.2006434, 0.2314084, 0.2556607, 0.2896693, 0.3376735, 0.4054661, 0.5011586, 0.6362005, 1.095527", \
            "0.1626262, 0.1823417, 0.2021846, 0.2342298, 0.2586433, 0.2925788, 0.3404281, 0.4080732, 0.503641, 0.6385774, 1.097928");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1961147, 0.2108224, 0.2260398, 0.2500555, 0.2667636, 0.287808, 0.3146117, 0.3492879, 0.3950128, 0.4565692, 0.6588783", \
            "0.1986928, 0.2133691, 0.2285748, 0.2525875, 0.2692968, 0.2903436, 0.3171502, 0.3518295, 0.3975568, 0.4591151, 0.6614322", \
            "0.2055401, 0.2201833, 0.235363, 0.2593518, 0.2760529, 0.2970946, 0.3238984, 0.3585766, 0.404304, 0.4658632, 0.6681879", \
            "0.2213689, 0.2359996, 0.2511617, 0.2751256, 0.2918165, 0.3128516, 0.3396525, 0.3743301, 0.4200584, 0.4816198, 0.6839524", \
            "0.254119, 0.2687351, 0.2838755, 0.3078116, 0.3244931, 0.3455248, 0.3723283, 0.4070122, 0.4527481, 0.514317, 0.7166642", \
            "0.3169297, 0.3315016, 0.3466046, 0.3705109, 0.3871894, 0.4082294, 0.43505, 0.4697561, 0.515515, 0.5771049, 0.7794853", \
            "0.3664193, 0.381208, 0.396436, 0.4204607, 0.4371961, 0.458291, 0.4851632, 0.5199143, 0.5657088, 0.6273234, 0.8297259", \
            "0.4259902, 0.4419366, 0.4580848, 0.483149, 0.5004265, 0.5219573, 0.5491616, 0.5841546, 0.6301089, 0.6918102, 0.8942366", \
            "0.4975382, 0.514911, 0.5323384, 0.5588046, 0.5767536, 0.5990557, 0.6271224, 0.6630458, 0.7098203, 0.7719533, 0.9745342", \
            "0.5836836, 0.6027321, 0.6218142, 0.6504295, 0.6694339, 0.6926886, 0.7216014, 0.758234, 0.8056998, 0.8687708, 1.072764", \
            "0.6851874, 0.7060476, 0.7269859, 0.7582763, 0.7788043, 0.8034936, 0.8336545, 0.8713404, 0.91962, 0.9831838, 1.188241");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02429683, 0.0392699, 0.05960797, 0.1007032, 0.1348285, 0.183068, 0.2512085, 0.3474333, 0.4833141, 0.6751935, 1.328766", \
            "0.02430021, 0.03927616, 0.05961192, 0.1007039, 0.1348282, 0.183068, 0.2512082, 0.3474332, 0.4833135, 0.6751934, 1.328765", \
            "0.02433184, 0.03930152, 0.05962588, 0.1007065, 0.1348295, 0.1830683, 0.2512084, 0.3474332, 0.4833137, 0.6751931, 1.328766", \
            "0.02475468, 0.03950539, 0.05971298, 0.1007258, 0.1348351, 0.1830694, 0.2512085, 0.3474328, 0.4833141, 0.6751928, 1.328766", \
            "0.02643833, 0.04079903, 0.0606178, 0.1011613, 0.1350869, 0.1831517, 0.2512165, 0.3474336, 0.4833136, 0.6751935, 1.328765", \
            "0.02961938, 0.04298275, 0.06202265, 0.1020437, 0.1358638, 0.1838045, 0.2517322, 0.3477698, 0.4834438, 0.675194, 1.328766", \
            "0.03233599, 0.04501035, 0.06334572, 0.1026301, 0.1361978, 0.1841754, 0.2520732, 0.3480858, 0.4837609, 0.6754141, 1.328766", \
            "0.0359996, 0.04800033, 0.06541274, 0.1036322, 0.1367731, 0.1844375, 0.2523514, 0.3484255, 0.4840849, 0.6757351, 1.328778", \
            "0.04079695, 0.0523195, 0.06866187, 0.105338, 0.1378104, 0.1849826, 0.252598, 0.3486564, 0.4844355, 0.6760741, 1.329124", \
            "0.04681969, 0.05831741, 0.07361891, 0.1082459, 0.1396661, 0.1860152, 0.2531018, 0.3488928, 0.4846476, 0.6764411, 1.329468", \
            "0.05401023, 0.06605621, 0.08065623, 0.112967, 0.1428872, 0.1879128, 0.2540717, 0.3493574, 0.4848965, 0.6766533, 1.32983");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03965536, 0.04871853, 0.05885183, 0.07663282, 0.09024958, 0.1087155, 0.1341155, 0.1696262, 0.2200562, 0.2925012, 0.5474924", \
            "0.03965557, 0.04871842, 0.05885299, 0.07663451, 0.09025136, 0.1087169, 0.1341171, 0.1696272, 0.2200561, 0.292503, 0.5474932", \
            "0.03965538, 0.0487195, 0.05885508, 0.07663901, 0.09025579, 0.1087211, 0.1341197, 0.1696274, 0.2200561, 0.2925034, 0.5474922", \
            "0.03965555, 0.04872189, 0.05886328, 0.07665301, 0.0902701, 0.1087338, 0.1341293, 0.1696349, 0.2200611, 0.2925033, 0.547494", \
            "0.03965876, 0.04873625, 0.05889456, 0.07669873, 0.09031562, 0.1087733, 0.1341595, 0.1696543, 0.2200719, 0.2925105, 0.5474952", \
            "0.03977554, 0.04888902, 0.05906548, 0.07686436, 0.09046435, 0.1088952, 0.1342515, 0.1697185, 0.2201117, 0.2925315, 0.5474995", \
            "0.04184732, 0.0504984, 0.06029067, 0.07773478, 0.09117842, 0.1094679, 0.1346952, 0.170046, 0.2203404, 0.2926765, 0.5475401", \
            "0.04694983, 0.05563363, 0.06521713, 0.08204635, 0.09500114, 0.1127261, 0.1373214, 0.171982, 0.2216713, 0.2935264, 0.5477788", \
            "0.05325752, 0.06228374, 0.07177702, 0.08811669, 0.100802, 0.1183048, 0.1427278, 0.1769587, 0.2258644, 0.2966764, 0.5487271", \
            "0.06084069, 0.07052719, 0.08040953, 0.09648933, 0.1086541, 0.1253991, 0.1489418, 0.1825815, 0.23123, 0.301589, 0.5517546", \
            "0.06947164, 0.07996285, 0.0905736, 0.1071006, 0.119006, 0.13509, 0.157601, 0.1899056, 0.2370236, 0.3062765, 0.5555163");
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
            "0.06265015, 0.07502716, 0.09054129, 0.1204927, 0.1448763, 0.1790742, 0.2271565, 0.2948788, 0.3903724, 0.5251126, 0.9837935", \
            "0.06840971, 0.08076109, 0.09625155, 0.1262037, 0.1506012, 0.1848166, 0.2329148, 0.300649, 0.396151, 0.530899, 0.9896063", \
            "0.07678402, 0.08904953, 0.1044732, 0.1343986, 0.1588146, 0.1930659, 0.2412074, 0.308983, 0.4045196, 0.5392946, 0.9980459", \
            "0.09187039, 0.1040454, 0.1194, 0.1492911, 0.1737247, 0.208021, 0.256227, 0.3240737, 0.4196762, 0.5545048, 1.013324", \
            "0.1129703, 0.1253632, 0.1408185, 0.1707089, 0.1951116, 0.2294056, 0.2776418, 0.3455443, 0.4412146, 0.5761103, 1.035032", \
            "0.1380857, 0.1509028, 0.1664332, 0.1963221, 0.2207839, 0.2551867, 0.3034752, 0.3713749, 0.4670748, 0.6020204, 1.06105", \
            "0.151731, 0.1649999, 0.1806882, 0.2105475, 0.2349452, 0.2692777, 0.3176247, 0.3856822, 0.4813712, 0.6163223, 1.075392", \
            "0.1649122, 0.1789147, 0.194907, 0.2248067, 0.2491408, 0.2833953, 0.3316666, 0.3997009, 0.4956133, 0.630565, 1.089651", \
            "0.1765664, 0.1917319, 0.2082853, 0.2383664, 0.2626455, 0.2968092, 0.3449902, 0.4129432, 0.5087786, 0.6439521, 1.10309", \
            "0.1847143, 0.2015303, 0.2190839, 0.2496336, 0.2738973, 0.3079605, 0.3560277, 0.4238797, 0.5196279, 0.6547234, 1.114133", \
            "0.1864314, 0.2052815, 0.224415, 0.2559612, 0.2803229, 0.3143032, 0.3622323, 0.429957, 0.5255983, 0.6606033, 1.120077");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2106923, 0.2256031, 0.2410014, 0.265245, 0.2820751, 0.3032403, 0.3301604, 0.364947, 0.4107751, 0.4724277, 0.6749093", \
            "0.2143299, 0.2292059, 0.2445924, 0.2688351, 0.285668, 0.306838, 0.3337635, 0.3685563, 0.4143914, 0.4760527, 0.6785613", \
            "0.2214798, 0.2363349, 0.2517104, 0.2759523, 0.2927916, 0.3139723, 0.3409121, 0.3757214, 0.4215742, 0.4832537, 0.685805", \
            "0.2360115, 0.2508642, 0.2662359, 0.2904764, 0.3073207, 0.3285118, 0.3554671, 0.3902952, 0.4361687, 0.4978694, 0.7004635", \
            "0.2643555, 0.2791858, 0.2945373, 0.31876, 0.3356033, 0.3568015, 0.3837706, 0.4186166, 0.4645099, 0.5262301, 0.7288611", \
            "0.3172412, 0.3320057, 0.3473086, 0.3714962, 0.3883372, 0.4095451, 0.436534, 0.4714052, 0.5173242, 0.5790685, 0.7817389", \
            "0.3574302, 0.3726719, 0.388233, 0.412634, 0.4295656, 0.4508554, 0.4779161, 0.5128468, 0.5588111, 0.6205854, 0.8232807", \
            "0.4063106, 0.4221883, 0.4384717, 0.4638993, 0.4814274, 0.5033205, 0.5308517, 0.5661188, 0.6123052, 0.6742049, 0.8769583", \
            "0.4678158, 0.4844709, 0.501494, 0.5279358, 0.5460625, 0.5686161, 0.5969567, 0.6331223, 0.6802186, 0.7427163, 0.9457519", \
            "0.5448469, 0.5625262, 0.580525, 0.6083022, 0.627217, 0.6506164, 0.6798269, 0.7168301, 0.764657, 0.8279755, 1.032468", \
            "0.638413, 0.6574002, 0.67666, 0.7061625, 0.726087, 0.7505621, 0.7808784, 0.8189613, 0.8677571, 0.9318213, 1.137227");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02458235, 0.03953744, 0.05984445, 0.1009004, 0.1350078, 0.1832328, 0.2513608, 0.3475759, 0.4834483, 0.6753204, 1.328881", \
            "0.02457962, 0.03953624, 0.05984455, 0.1008998, 0.1350073, 0.1832324, 0.2513607, 0.3475756, 0.483448, 0.6753206, 1.328882", \
            "0.02457949, 0.03954146, 0.05984739, 0.1008979, 0.1350055, 0.1832305, 0.2513595, 0.3475747, 0.4834475, 0.6753203, 1.328881", \
            "0.02479245, 0.03964065, 0.05988333, 0.1008989, 0.1350005, 0.1832253, 0.2513553, 0.3475721, 0.4834453, 0.6753188, 1.328881", \
            "0.02629058, 0.04078875, 0.06063629, 0.101249, 0.1351909, 0.1832716, 0.251363, 0.3475746, 0.483447, 0.6753201, 1.328881", \
            "0.02908131, 0.04266577, 0.06188898, 0.1020712, 0.1359219, 0.1838961, 0.2518389, 0.3478795, 0.4835525, 0.6753324, 1.328887", \
            "0.03147481, 0.04442249, 0.06302697, 0.1025734, 0.1362305, 0.1842615, 0.2521714, 0.3481967, 0.4838747, 0.6755261, 1.328893", \
            "0.03473936, 0.04701705, 0.06479529, 0.1034246, 0.1367209, 0.1844862, 0.2524485, 0.3485308, 0.4842015, 0.6758548, 1.328909", \
            "0.03906839, 0.05080128, 0.0675714, 0.1048603, 0.1375924, 0.184949, 0.2526684, 0.3487669, 0.4845493, 0.6761984, 1.329247", \
            "0.04455803, 0.05610953, 0.07184072, 0.1072865, 0.1391301, 0.1858068, 0.2531, 0.348987, 0.4847716, 0.6765657, 1.329603", \
            "0.05110721, 0.06302803, 0.07795101, 0.1112277, 0.1417687, 0.187349, 0.2538976, 0.3493932, 0.4850138, 0.6767944, 1.32998");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03965559, 0.04871815, 0.058849, 0.07662457, 0.09024014, 0.1087094, 0.134114, 0.1696272, 0.2200614, 0.2925083, 0.5474965", \
            "0.03965534, 0.04871799, 0.05884995, 0.07662747, 0.09024372, 0.1087123, 0.1341165, 0.1696297, 0.220062, 0.2925078, 0.5474952", \
            "0.03965528, 0.04871881, 0.05885168, 0.07663161, 0.09024877, 0.1087161, 0.1341188, 0.1696318, 0.2200633, 0.2925075, 0.5474945", \
            "0.03965545, 0.04872004, 0.05885733, 0.07664215, 0.09025921, 0.1087259, 0.1341255, 0.1696357, 0.2200648, 0.2925094, 0.5474967", \
            "0.03965827, 0.04873243, 0.05888384, 0.07667949, 0.09029571, 0.1087556, 0.1341474, 0.1696494, 0.2200717, 0.2925141, 0.5474975", \
            "0.03984386, 0.04892594, 0.05907624, 0.07684954, 0.09044282, 0.1088734, 0.1342354, 0.1697076, 0.2201091, 0.292534, 0.5475002", \
            "0.04225507, 0.05100551, 0.06077237, 0.07803012, 0.09139235, 0.1096216, 0.134807, 0.1701282, 0.2203998, 0.2927178, 0.5475517", \
            "0.04497596, 0.05414934, 0.06425987, 0.08179494, 0.09504575, 0.1129536, 0.1376482, 0.1723541, 0.2219459, 0.293698, 0.5478257", \
            "0.0485434, 0.05796232, 0.06825056, 0.08592889, 0.09931071, 0.1173784, 0.1422047, 0.1768484, 0.2259697, 0.2968764, 0.5489249", \
            "0.05338115, 0.06310684, 0.07362076, 0.09147803, 0.1048802, 0.1228771, 0.1474882, 0.181844, 0.230782, 0.301431, 0.5517355", \
            "0.05967296, 0.06980228, 0.08061499, 0.09869196, 0.1121098, 0.1300155, 0.1543778, 0.1882604, 0.2364228, 0.3060888, 0.5552436");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso1p_1__tt_085C_1v60") {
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
  lu_table_template ("driver_waveform_11_19") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_rise";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0002413647, 0.0004897875, 0.001157342, 0.002118733, 0.002974736, 0.0037694, 0.005256551, 0.006676722, 0.008087875, 0.00959871, 0.01141679, 0.0137694, 0.01551909, 0.01854637, 0.02273623, 0.02677277, 0.02979429, 0.04019913", \
      "0, 0.0006178935, 0.001253856, 0.002962796, 0.005423956, 0.007615324, 0.009649663, 0.01345677, 0.01709241, 0.02070496, 0.0245727, 0.02922699, 0.03524966, 0.03972886, 0.04747872, 0.05820474, 0.0685383, 0.07627337, 0.1029098", \
      "0, 0.001415035, 0.00283157, 0.006496898, 0.0115633, 0.01596218, 0.01999421, 0.02747646, 0.03460641, 0.04168874, 0.04910943, 0.0575171, 0.06789421, 0.07514333, 0.0860737, 0.1088549, 0.1317013, 0.1461513, 0.1933226", \
      "0, 0.004153291, 0.007922597, 0.01668465, 0.02764837, 0.03666162, 0.04470446, 0.05933359, 0.07310702, 0.08672195, 0.1007257, 0.115826, 0.1342045, 0.1464605, 0.1633866, 0.1930532, 0.2399949, 0.2726451, 0.360519", \
      "0, 0.01173774, 0.02101867, 0.04044383, 0.06286489, 0.08060294, 0.09615391, 0.1240634, 0.1500969, 0.1757071, 0.201905, 0.2301409, 0.2641539, 0.2863539, 0.316226, 0.3659767, 0.4356356, 0.4956795, 0.6685969", \
      "0, 0.03070711, 0.05145864, 0.09151118, 0.1353565, 0.1692402, 0.1986478, 0.251023, 0.299618, 0.3472997, 0.3960613, 0.4485915, 0.5116478, 0.5523307, 0.6064881, 0.6949124, 0.8118233, 0.9077776, 1.223504", \
      "0, 0.04859544, 0.07897272, 0.1357679, 0.1968032, 0.2436195, 0.2841029, 0.3560429, 0.4226742, 0.4880039, 0.5548241, 0.6268048, 0.7131029, 0.7685845, 0.8422148, 0.9617912, 1.117634, 1.24199, 1.662805", \
      "0, 0.07519391, 0.1188015, 0.1983691, 0.2827204, 0.3470374, 0.4025223, 0.5009394, 0.5919787, 0.6811921, 0.7724449, 0.8707619, 0.9885223, 1.064038, 1.164039, 1.325841, 1.534719, 1.697926, 2.25551", \
      "0, 0.1146071, 0.1765891, 0.2875875, 0.4040269, 0.4924274, 0.5685466, 0.7033814, 0.8279989, 0.9500692, 1.074928, 1.209499, 1.370547, 1.473623, 1.609911, 1.829863, 2.111901, 2.328917, 3.070159", \
      "0, 0.1718396, 0.2594092, 0.4138329, 0.5745143, 0.6961502, 0.8007512, 0.9858377, 1.156779, 1.324186, 1.495404, 1.680001, 1.900751, 2.041872, 2.228242, 2.528455, 2.911622, 3.203265, 4.194633", \
      "0, 0.2518558, 0.3738943, 0.5866417, 0.8067474, 0.9729811, 1.115803, 1.368331, 1.601448, 1.829704, 2.063137, 2.314871, 2.615803, 2.80794, 3.06155, 3.469498, 3.98844, 4.380498, 5.704921");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_fall";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0001943849, 0.0003993871, 0.000961106, 0.001815083, 0.002610147, 0.003369897, 0.004842055, 0.006317213, 0.007837605, 0.009428301, 0.01117978, 0.0133699, 0.01496016, 0.01746836, 0.02258708, 0.02718869, 0.03025201, 0.04004332", \
      "0, 0.0004976254, 0.001022431, 0.002460431, 0.004646612, 0.006681977, 0.008626937, 0.01239566, 0.01617206, 0.02006427, 0.02413645, 0.02862023, 0.03422694, 0.03829802, 0.04471899, 0.05782293, 0.06960305, 0.07744515, 0.1025109", \
      "0, 0.001086665, 0.002208089, 0.005235027, 0.009728116, 0.01383539, 0.01771439, 0.02513341, 0.03245408, 0.03990411, 0.04760245, 0.05583482, 0.06561439, 0.07218688, 0.08168961, 0.1024086, 0.1319009, 0.1473918, 0.1930888", \
      "0, 0.002867568, 0.005677319, 0.01280411, 0.02265845, 0.03126059, 0.03917289, 0.05391445, 0.06806112, 0.08214512, 0.09645704, 0.1114211, 0.1286729, 0.1397322, 0.1546879, 0.1804675, 0.23011, 0.2699763, 0.3598774", \
      "0, 0.007577577, 0.01446277, 0.03058383, 0.05126765, 0.06860743, 0.08422725, 0.1128046, 0.1397522, 0.1662298, 0.1928956, 0.2205989, 0.2522272, 0.2722086, 0.298709, 0.3423663, 0.4038732, 0.4746666, 0.6614857", \
      "0, 0.01934788, 0.03516253, 0.06938986, 0.1107466, 0.1444288, 0.1743687, 0.2285385, 0.2791088, 0.3284383, 0.3779025, 0.4291185, 0.4873687, 0.523934, 0.5720569, 0.6499134, 0.7525033, 0.8450177, 1.192427", \
      "0, 0.03064579, 0.05418948, 0.1033592, 0.1614155, 0.2082144, 0.2496257, 0.3242718, 0.3937346, 0.4613392, 0.5290347, 0.5990656, 0.6786257, 0.7284723, 0.7939384, 0.8993437, 1.03614, 1.150926, 1.605247", \
      "0, 0.04785848, 0.08224884, 0.151957, 0.232696, 0.2972833, 0.3542278, 0.4566005, 0.5516338, 0.64397, 0.7363362, 0.8318294, 0.9402278, 1.008069, 1.097005, 1.239725, 1.4231, 1.570427, 2.155626", \
      "0, 0.07405285, 0.1237391, 0.2218891, 0.3339136, 0.4229834, 0.5013076, 0.6418259, 0.7720374, 0.8983989, 1.024704, 1.155233, 1.303308, 1.395889, 1.517151, 1.711265, 1.95892, 2.152537, 2.906214", \
      "0, 0.1131552, 0.1843139, 0.3219135, 0.4771664, 0.6000424, 0.7078629, 0.9010029, 1.079745, 1.253046, 1.426172, 1.605039, 1.807863, 1.934597, 2.100452, 2.365472, 2.701926, 2.960446, 3.9375", \
      "0, 0.1693963, 0.2696425, 0.4603406, 0.6736498, 0.8419038, 0.9893271, 1.253106, 1.496995, 1.733303, 1.969276, 2.213029, 2.489327, 2.661904, 2.887625, 3.247852, 3.703642, 4.049736, 5.320331");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.007881702;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.007525931;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008221006;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.007738536;
    }
    cell_leakage_power : 0.007841794;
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
      capacitance : 0.001295672;
      rise_capacitance : 0.001290346;
      fall_capacitance : 0.001300998;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001283869;
      rise_capacitance : 0.001288715;
      fall_capacitance : 0.001279023;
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
            "0.07352918, 0.08775912, 0.1054288, 0.1394097, 0.1670747, 0.2058998, 0.2605247, 0.3375018, 0.4460967, 0.5993643, 1.121261", \
            "0.08285249, 0.09703282, 0.1146905, 0.1487255, 0.1764346, 0.2153033, 0.2699621, 0.3469605, 0.4555555, 0.6087937, 1.130561", \
            "0.09269929, 0.10692, 0.1245912, 0.1586715, 0.1864179, 0.225327, 0.2800247, 0.3570566, 0.4656661, 0.6189446, 1.140846", \
            "0.1071193, 0.1213639, 0.1390235, 0.1731295, 0.2009238, 0.2398955, 0.2946691, 0.3717528, 0.4804108, 0.6337055, 1.155508", \
            "0.1297723, 0.1442028, 0.161916, 0.1960359, 0.2238498, 0.262884, 0.3177282, 0.394901, 0.5036467, 0.6570005, 1.178822", \
            "0.1604631, 0.1754212, 0.1933256, 0.227449, 0.2552586, 0.2943087, 0.3492215, 0.4264821, 0.5353238, 0.6887618, 1.210842", \
            "0.1790351, 0.194498, 0.2126352, 0.2468106, 0.2745918, 0.3136234, 0.3685385, 0.4458276, 0.5547125, 0.7082141, 1.230315", \
            "0.199286, 0.2155045, 0.2339951, 0.2682774, 0.2960323, 0.3350255, 0.3899104, 0.4672044, 0.5761128, 0.7296524, 1.251746", \
            "0.2206713, 0.2381826, 0.257328, 0.2918797, 0.3195978, 0.3585129, 0.413342, 0.4906078, 0.5995253, 0.7530979, 1.275399", \
            "0.2420262, 0.2614209, 0.2816784, 0.3168477, 0.3446087, 0.3834471, 0.4381559, 0.5153439, 0.6242302, 0.7778016, 1.300178", \
            "0.2612387, 0.2830364, 0.3050312, 0.3413488, 0.3692816, 0.408083, 0.4626819, 0.5397463, 0.6485237, 0.8020579, 1.324422");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2488118, 0.2669012, 0.2857048, 0.3154543, 0.336165, 0.3622577, 0.3955127, 0.4385921, 0.4955127, 0.5723365, 0.8257045", \
            "0.2547798, 0.2728602, 0.2916669, 0.3214246, 0.3421413, 0.3682387, 0.4014974, 0.4445828, 0.5015073, 0.5783328, 0.8317011", \
            "0.264268, 0.2823042, 0.3010792, 0.3308126, 0.3515222, 0.3776191, 0.4108807, 0.4539633, 0.5108868, 0.5877147, 0.8410857", \
            "0.2824574, 0.3004997, 0.319265, 0.3489868, 0.3696963, 0.3957976, 0.4290674, 0.4721606, 0.5290908, 0.6059162, 0.8592754", \
            "0.3177743, 0.335927, 0.354782, 0.3846263, 0.405417, 0.4316156, 0.4649945, 0.5082047, 0.5652244, 0.6421018, 0.8954833", \
            "0.3815464, 0.400121, 0.4193166, 0.4495717, 0.470577, 0.4969949, 0.5305932, 0.5739812, 0.6311559, 0.7081771, 0.9618032", \
            "0.4279404, 0.4470316, 0.4665937, 0.497273, 0.5185356, 0.5452374, 0.5791391, 0.6228262, 0.680263, 0.757472, 1.011189", \
            "0.4848446, 0.5046617, 0.5248513, 0.5562867, 0.5779665, 0.6051037, 0.6393934, 0.6834378, 0.7412226, 0.8187796, 1.072873", \
            "0.5550068, 0.5759862, 0.5971529, 0.6296848, 0.6518975, 0.6795472, 0.7143724, 0.7589625, 0.8172643, 0.8951791, 1.149862", \
            "0.6406653, 0.6631851, 0.6857402, 0.7198982, 0.7429378, 0.7714106, 0.8070383, 0.8523726, 0.9112459, 0.989599, 1.244882", \
            "0.7415922, 0.7660248, 0.7903768, 0.8268906, 0.851153, 0.8807863, 0.9174946, 0.9637877, 1.02347, 1.102461, 1.358272");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02899643, 0.04601835, 0.06915024, 0.1160039, 0.1549727, 0.2100972, 0.2879796, 0.397972, 0.553297, 0.7726229, 1.519718", \
            "0.02913984, 0.04611099, 0.06919608, 0.1160155, 0.1549776, 0.2100972, 0.2879799, 0.3979704, 0.5532961, 0.7726311, 1.519719", \
            "0.02958348, 0.04643003, 0.06940792, 0.1161116, 0.1550315, 0.2101264, 0.2879899, 0.3979744, 0.55329, 0.7726326, 1.519723", \
            "0.03012858, 0.04683419, 0.06969866, 0.1162962, 0.1551844, 0.2102339, 0.2880584, 0.3980111, 0.5533113, 0.7726312, 1.51971", \
            "0.03153456, 0.04787475, 0.07042949, 0.1167144, 0.1554867, 0.2104654, 0.2882371, 0.3981458, 0.5533883, 0.7726744, 1.519709", \
            "0.03462163, 0.05016102, 0.07197331, 0.1175632, 0.1560977, 0.2109347, 0.288643, 0.3984795, 0.5536613, 0.7728532, 1.519763", \
            "0.03716558, 0.05214072, 0.07337053, 0.1183168, 0.1566092, 0.2112813, 0.288917, 0.3987431, 0.5538862, 0.7730463, 1.519849", \
            "0.04074995, 0.05495985, 0.07536237, 0.1193976, 0.1573128, 0.2117404, 0.2892495, 0.399038, 0.5541754, 0.7733032, 1.520001", \
            "0.04584431, 0.05933117, 0.07858989, 0.1211435, 0.1584377, 0.2124127, 0.2896643, 0.3993569, 0.5545049, 0.7736224, 1.520233", \
            "0.05236809, 0.06547316, 0.08353201, 0.124071, 0.1603683, 0.2135612, 0.2903158, 0.3997676, 0.5548369, 0.7739793, 1.520546", \
            "0.06031395, 0.07356519, 0.09055953, 0.1286437, 0.1635303, 0.2155092, 0.2913844, 0.4003677, 0.555258, 0.7743426, 1.520932");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.04914061, 0.06051081, 0.07332681, 0.0958135, 0.1130222, 0.1363725, 0.1685516, 0.213655, 0.277872, 0.3702557, 0.6953704", \
            "0.04914039, 0.06051178, 0.07332975, 0.09581956, 0.1130272, 0.1363745, 0.1685528, 0.2136557, 0.2778628, 0.3702517, 0.695338", \
            "0.04914346, 0.06052046, 0.07334699, 0.09583944, 0.1130436, 0.1363899, 0.1685664, 0.2136617, 0.2778719, 0.3702691, 0.6953296", \
            "0.04943051, 0.06076263, 0.07354808, 0.09599271, 0.1131762, 0.136497, 0.1686443, 0.2137199, 0.277903, 0.3702815, 0.6953797", \
            "0.05013061, 0.0614665, 0.07425479, 0.09669817, 0.1138668, 0.1371708, 0.1692799, 0.2142758, 0.2783507, 0.3706056, 0.695453", \
            "0.0525025, 0.06376343, 0.07642837, 0.0986533, 0.1156764, 0.1387772, 0.1706568, 0.2154397, 0.2793303, 0.3714176, 0.6959149", \
            "0.05521269, 0.06628821, 0.07875781, 0.1007687, 0.117708, 0.1407438, 0.1725223, 0.2171398, 0.2807368, 0.3724552, 0.6963986", \
            "0.05881028, 0.06990776, 0.08229471, 0.1041228, 0.12089, 0.143691, 0.1752192, 0.219581, 0.2828862, 0.3742627, 0.6973987", \
            "0.06415103, 0.07536129, 0.08756471, 0.1088544, 0.1252878, 0.1477701, 0.1789742, 0.2229606, 0.2858428, 0.3768118, 0.6989055", \
            "0.07126442, 0.08276353, 0.09493168, 0.1157601, 0.1317905, 0.1537899, 0.1844295, 0.2277345, 0.2899086, 0.3801327, 0.7010451", \
            "0.08033148, 0.09231096, 0.1047429, 0.1253028, 0.1408712, 0.1621984, 0.1919786, 0.2343321, 0.2954733, 0.3845046, 0.7035225");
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
            "0.0784044, 0.09268215, 0.1104049, 0.1444801, 0.1722065, 0.2110977, 0.2657909, 0.3428348, 0.4514867, 0.6048122, 1.1269", \
            "0.0877709, 0.1019927, 0.1196903, 0.1537943, 0.1815523, 0.2204805, 0.275203, 0.3522696, 0.4609274, 0.6142367, 1.13613", \
            "0.09809161, 0.1123471, 0.1300489, 0.1641863, 0.1919732, 0.2309335, 0.2856889, 0.3627783, 0.4714414, 0.6247545, 1.146593", \
            "0.1131709, 0.1274404, 0.145136, 0.1792904, 0.207116, 0.2461298, 0.3009522, 0.3780942, 0.486813, 0.6401687, 1.162119", \
            "0.137352, 0.1517915, 0.1695261, 0.2036925, 0.2315334, 0.2706058, 0.3254901, 0.4027093, 0.5115052, 0.6649114, 1.186844", \
            "0.1707696, 0.1856513, 0.2035541, 0.2377201, 0.2655698, 0.3046524, 0.3596127, 0.4369167, 0.5458058, 0.69929, 1.221414", \
            "0.1912302, 0.2065695, 0.2246729, 0.2588757, 0.2866998, 0.3257706, 0.3807309, 0.4580751, 0.5670142, 0.7205738, 1.242822", \
            "0.2137927, 0.2297749, 0.2481809, 0.2824798, 0.3102799, 0.3493181, 0.4042571, 0.481612, 0.5905788, 0.7441762, 1.266403", \
            "0.2382608, 0.2553254, 0.2742619, 0.3087613, 0.3365235, 0.3755034, 0.4304019, 0.5077296, 0.6167135, 0.7703518, 1.292759", \
            "0.2634096, 0.2821389, 0.3020133, 0.3370103, 0.3647915, 0.4036897, 0.4584815, 0.5357535, 0.6447142, 0.798364, 1.320886", \
            "0.2871789, 0.3080835, 0.3294319, 0.3653544, 0.3932546, 0.4321109, 0.4868021, 0.5639604, 0.6728391, 0.8264677, 1.349014");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2666628, 0.28506, 0.3041376, 0.3342321, 0.3551276, 0.3814033, 0.414833, 0.4580778, 0.5151528, 0.5921211, 0.8457502", \
            "0.2728761, 0.2912567, 0.3103397, 0.3404539, 0.3613645, 0.3876563, 0.4211041, 0.4643695, 0.521466, 0.5984538, 0.8521199", \
            "0.2812698, 0.2995814, 0.318622, 0.3487078, 0.3696127, 0.3959073, 0.4293627, 0.4726338, 0.5297354, 0.6067337, 0.8604232", \
            "0.2969987, 0.3152735, 0.3342796, 0.3643366, 0.3852377, 0.4115371, 0.4450043, 0.4882915, 0.5454082, 0.6224114, 0.8760937", \
            "0.3269956, 0.3453164, 0.3643709, 0.394515, 0.4154833, 0.4418673, 0.4754327, 0.5188221, 0.5760206, 0.6530817, 0.9068482", \
            "0.3801422, 0.3987657, 0.4180998, 0.4486135, 0.4697813, 0.4963741, 0.5301511, 0.5737263, 0.6310912, 0.7082987, 0.9622631", \
            "0.4190244, 0.4380536, 0.4577341, 0.4886669, 0.5100956, 0.5369791, 0.5710655, 0.6149514, 0.6725809, 0.7499805, 1.004064", \
            "0.4676242, 0.4871349, 0.5072661, 0.5388738, 0.5607203, 0.5880603, 0.6226066, 0.6669077, 0.7249259, 0.8026798, 1.057135", \
            "0.52859, 0.5488487, 0.569691, 0.6022695, 0.6246862, 0.6526136, 0.6877494, 0.7326647, 0.7912677, 0.8694871, 1.124525", \
            "0.6047006, 0.6259831, 0.6477843, 0.6816663, 0.7048428, 0.7335911, 0.7695944, 0.8153669, 0.8747394, 0.9535264, 1.209271", \
            "0.6962657, 0.7189626, 0.7420752, 0.7777076, 0.8018962, 0.8317377, 0.8688738, 0.9157562, 0.976121, 1.055727, 1.312262");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02939785, 0.04640914, 0.0695132, 0.1163272, 0.1552758, 0.2103783, 0.2882428, 0.3982226, 0.5535332, 0.7728512, 1.519919", \
            "0.02948593, 0.04646317, 0.06953561, 0.116327, 0.155272, 0.2103731, 0.2882408, 0.3982217, 0.5535277, 0.7728559, 1.519917", \
            "0.02986373, 0.04672615, 0.06971093, 0.1164031, 0.1553165, 0.2103975, 0.2882477, 0.398219, 0.5535299, 0.772854, 1.519905", \
            "0.03032996, 0.0470785, 0.06996281, 0.1165736, 0.1554541, 0.2104976, 0.2883172, 0.3982572, 0.5535507, 0.7728555, 1.519924", \
            "0.03154989, 0.04798354, 0.07060446, 0.1169437, 0.1557278, 0.2107094, 0.2884768, 0.3983853, 0.553626, 0.7729042, 1.519923", \
            "0.0342334, 0.04997162, 0.07194313, 0.1176953, 0.1562899, 0.2111498, 0.2888723, 0.3987081, 0.5538959, 0.7730729, 1.519982", \
            "0.03653869, 0.0517488, 0.07318812, 0.1183616, 0.1567415, 0.2114661, 0.2891345, 0.398967, 0.5541222, 0.7732787, 1.520066", \
            "0.03961999, 0.05417281, 0.07492607, 0.1193176, 0.1573763, 0.2118977, 0.2894481, 0.3992538, 0.5544073, 0.7735343, 1.520211", \
            "0.04416386, 0.05794154, 0.07765146, 0.1207909, 0.1583321, 0.2124861, 0.2898416, 0.3995763, 0.5547318, 0.7738571, 1.520454", \
            "0.05012515, 0.06340475, 0.0819471, 0.1232813, 0.1599645, 0.2134642, 0.2904148, 0.3999637, 0.5550706, 0.7742264, 1.520775", \
            "0.05732468, 0.07060153, 0.08806736, 0.1271587, 0.1626287, 0.2151038, 0.2913299, 0.4005144, 0.5554879, 0.7745895, 1.521186");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.0491407, 0.06051021, 0.07332472, 0.09580184, 0.1130093, 0.1363616, 0.1685427, 0.2136547, 0.2778719, 0.3702578, 0.6953378", \
            "0.04914049, 0.06051061, 0.07332586, 0.09580733, 0.1130151, 0.1363668, 0.1685508, 0.2136576, 0.2778759, 0.3702578, 0.6953767", \
            "0.04914227, 0.0605164, 0.0733377, 0.09582277, 0.1130271, 0.1363804, 0.1685547, 0.2136644, 0.277875, 0.3702739, 0.6953779", \
            "0.0493334, 0.06067033, 0.07346358, 0.09592025, 0.1131087, 0.1364447, 0.1686058, 0.2136979, 0.277903, 0.3702882, 0.6953674", \
            "0.04977679, 0.06116005, 0.0739874, 0.09647174, 0.1136602, 0.1369793, 0.1691082, 0.2141229, 0.2782378, 0.370516, 0.6954362", \
            "0.05141356, 0.06287719, 0.07572583, 0.09812819, 0.115226, 0.1384048, 0.1703518, 0.215195, 0.2791299, 0.3712429, 0.695805", \
            "0.05326574, 0.0647698, 0.07761243, 0.09999586, 0.1170658, 0.140217, 0.1720932, 0.2167926, 0.2804713, 0.3722307, 0.6962365", \
            "0.05563873, 0.06723728, 0.08019286, 0.1027336, 0.1198576, 0.1429593, 0.1747164, 0.2192103, 0.2826146, 0.3740226, 0.6971202", \
            "0.05899474, 0.07082238, 0.08396566, 0.1066257, 0.1237188, 0.1467614, 0.1783869, 0.222647, 0.285658, 0.3766017, 0.6985915", \
            "0.06366943, 0.07578177, 0.089126, 0.1119356, 0.129065, 0.1520706, 0.1835508, 0.2274512, 0.2899314, 0.3802105, 0.7007254", \
            "0.07026559, 0.08268446, 0.09621253, 0.1191436, 0.1362724, 0.1591927, 0.1904323, 0.233891, 0.2957131, 0.3850025, 0.7034402");
        }
      }
    }
  }
}

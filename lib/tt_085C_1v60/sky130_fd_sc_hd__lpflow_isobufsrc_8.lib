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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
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
      capacitance : 0.004044804;
      rise_capacitance : 0.00425649;
      fall_capacitance : 0.003833118;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01435357;
      rise_capacitance : 0.01462481;
      fall_capacitance : 0.01408233;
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
            "0.1509252, 0.1579184, 0.1691382, 0.1946053, 0.217625, 0.252372, 0.3050578, 0.3852916, 0.5078617, 0.6954685, 1.423707", \
            "0.1605155, 0.1674924, 0.1786878, 0.2041207, 0.2271327, 0.261887, 0.3145942, 0.3948536, 0.5174499, 0.7050761, 1.433327", \
            "0.1720295, 0.178996, 0.1901749, 0.2155826, 0.2385899, 0.2733565, 0.3260958, 0.406399, 0.5290357, 0.7166949, 1.444938", \
            "0.1887494, 0.1957158, 0.2068891, 0.2322747, 0.2552691, 0.2900361, 0.3428007, 0.4231521, 0.5458452, 0.7335534, 1.461885", \
            "0.2168284, 0.2238114, 0.2349974, 0.2603824, 0.2833701, 0.3181311, 0.3709123, 0.4513194, 0.5741028, 0.7619109, 1.490415", \
            "0.2576172, 0.2646803, 0.2759629, 0.3014615, 0.3244819, 0.3592583, 0.4120525, 0.4925001, 0.6153588, 0.8032654, 1.531933", \
            "0.2837117, 0.2908588, 0.3022438, 0.3278788, 0.3509552, 0.3857633, 0.4385605, 0.5190198, 0.6419075, 0.8298671, 1.558645", \
            "0.3130364, 0.3203114, 0.3318573, 0.3577161, 0.3808918, 0.4157584, 0.4685728, 0.5490313, 0.67194, 0.8599445, 1.588893", \
            "0.3460794, 0.3535316, 0.3653082, 0.391511, 0.4148553, 0.4498369, 0.5026933, 0.5831474, 0.7060562, 0.8940865, 1.623144", \
            "0.3826671, 0.3903814, 0.4024986, 0.4292141, 0.452821, 0.4879975, 0.5409452, 0.6214029, 0.7442938, 0.9323308, 1.661452", \
            "0.4205272, 0.4286362, 0.4412769, 0.4688071, 0.4928511, 0.5283754, 0.5815016, 0.6619798, 0.7848356, 0.9728535, 1.702054");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.166719, 0.1697441, 0.1743685, 0.1840852, 0.1921659, 0.2034655, 0.2191998, 0.2412116, 0.2724186, 0.3175787, 0.4852585", \
            "0.1775417, 0.1805517, 0.1851709, 0.1948887, 0.2029728, 0.2142722, 0.2300077, 0.2520168, 0.2832259, 0.3283833, 0.496076", \
            "0.1913273, 0.1943353, 0.1989576, 0.2086867, 0.2167792, 0.2280895, 0.2438345, 0.2658539, 0.2970656, 0.3422203, 0.5099333", \
            "0.2126833, 0.2157163, 0.2203776, 0.2301829, 0.2383315, 0.2497098, 0.2655322, 0.2876274, 0.3188968, 0.3640832, 0.5317638", \
            "0.2510343, 0.2541063, 0.2588264, 0.2687454, 0.27698, 0.2884666, 0.3044103, 0.3266335, 0.3580263, 0.403322, 0.5711313", \
            "0.3151698, 0.3183801, 0.3233033, 0.333608, 0.3421207, 0.3539424, 0.3702657, 0.3928861, 0.4246545, 0.4702399, 0.6382746", \
            "0.3601338, 0.3634625, 0.3685621, 0.3792142, 0.3879924, 0.4001419, 0.4168487, 0.4398708, 0.4720016, 0.5178709, 0.6862103", \
            "0.4146746, 0.4181792, 0.4235428, 0.4347041, 0.4438519, 0.4564481, 0.4736505, 0.4971889, 0.5298316, 0.5761526, 0.7449175", \
            "0.4810556, 0.4848008, 0.490523, 0.5023883, 0.5120554, 0.5252777, 0.5432033, 0.5675216, 0.600921, 0.6478683, 0.8172337", \
            "0.5610495, 0.5651124, 0.5713101, 0.5841362, 0.5945416, 0.6086812, 0.6276552, 0.653079, 0.6875456, 0.735394, 0.9056941", \
            "0.653635, 0.6581037, 0.6649223, 0.6790131, 0.6904138, 0.7058239, 0.7262907, 0.7532992, 0.7892744, 0.8384282, 1.010111");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.06035177, 0.068645, 0.08241915, 0.1150532, 0.1455221, 0.1924377, 0.2646134, 0.3755321, 0.545799, 0.8070009, 1.822265", \
            "0.06036245, 0.0686557, 0.08243026, 0.1150617, 0.1455292, 0.1924403, 0.2646163, 0.3755318, 0.5457997, 0.8070073, 1.822251", \
            "0.06044808, 0.06873449, 0.08249788, 0.1151074, 0.145561, 0.1924574, 0.2646238, 0.3755331, 0.5457962, 0.807003, 1.822264", \
            "0.0606459, 0.06892058, 0.08266477, 0.1152382, 0.1456607, 0.1925252, 0.2646602, 0.3755488, 0.5458032, 0.8070017, 1.822256", \
            "0.06109672, 0.06934707, 0.0830516, 0.1155304, 0.1458886, 0.1926835, 0.2647561, 0.3755965, 0.5458247, 0.8070166, 1.822265", \
            "0.06214751, 0.0703426, 0.0839546, 0.1162482, 0.1464607, 0.1930874, 0.2650081, 0.3757373, 0.545899, 0.8070514, 1.822258", \
            "0.06309243, 0.071243, 0.08477904, 0.1169004, 0.1469795, 0.193467, 0.265242, 0.3758702, 0.5459712, 0.8070998, 1.822268", \
            "0.0645042, 0.07259212, 0.08602082, 0.117895, 0.1477802, 0.1940445, 0.2656044, 0.3760673, 0.5460782, 0.8071649, 1.822305", \
            "0.06650021, 0.0745151, 0.08781543, 0.1193763, 0.1490001, 0.1949428, 0.2661763, 0.3763723, 0.5462289, 0.8072665, 1.822343", \
            "0.06952018, 0.07740992, 0.09050698, 0.1216069, 0.1508538, 0.1963315, 0.2670802, 0.3768668, 0.5464654, 0.8073909, 1.822425", \
            "0.07409551, 0.08183073, 0.09466616, 0.1251329, 0.1538268, 0.1985919, 0.2685767, 0.3776884, 0.5468337, 0.807566, 1.822532");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.03764183, 0.04022181, 0.04426226, 0.05312858, 0.06093281, 0.07250127, 0.08980835, 0.1160269, 0.1562484, 0.2186602, 0.4675624", \
            "0.03764994, 0.04023102, 0.04427144, 0.0531383, 0.06093497, 0.07250673, 0.08981156, 0.1160191, 0.1562573, 0.2186728, 0.4675645", \
            "0.0377239, 0.04030278, 0.04433952, 0.05319996, 0.06098996, 0.07255344, 0.08984935, 0.1160435, 0.1562573, 0.2186869, 0.4676251", \
            "0.03825402, 0.04083483, 0.0448723, 0.05372176, 0.06150221, 0.07303818, 0.09029308, 0.1164214, 0.1565724, 0.2188806, 0.4676398", \
            "0.03914964, 0.04173229, 0.04576703, 0.05458832, 0.06233896, 0.07382757, 0.09101772, 0.1170838, 0.157126, 0.2193179, 0.46785", \
            "0.04195224, 0.04456224, 0.04861385, 0.05740923, 0.06509745, 0.07646482, 0.09347277, 0.1192699, 0.1589571, 0.2207223, 0.4683837", \
            "0.04435786, 0.04700947, 0.0511053, 0.05994966, 0.06763513, 0.07896421, 0.09586784, 0.1214574, 0.1608323, 0.2222073, 0.4690185", \
            "0.04788941, 0.0506072, 0.05477211, 0.06365531, 0.07130139, 0.08251665, 0.09920738, 0.1244995, 0.1634705, 0.2243537, 0.4699722", \
            "0.05268491, 0.05550826, 0.05979031, 0.06878819, 0.07644021, 0.08756712, 0.1040485, 0.1289709, 0.1673817, 0.2275088, 0.4714342", \
            "0.05913047, 0.06212155, 0.06661967, 0.07590139, 0.08364004, 0.09473436, 0.1109851, 0.135409, 0.1730456, 0.232114, 0.47366", \
            "0.06728059, 0.07054574, 0.07540957, 0.08526016, 0.09328113, 0.104522, 0.1206382, 0.1445096, 0.1811432, 0.2387979, 0.4769258");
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
            "0.05564977, 0.06265104, 0.07381569, 0.09903188, 0.1218331, 0.1563305, 0.2087649, 0.2887635, 0.4111278, 0.5985677, 1.326564", \
            "0.06217617, 0.06914584, 0.08040059, 0.1058834, 0.1290046, 0.1639029, 0.2167435, 0.2970962, 0.4197433, 0.6073906, 1.335639", \
            "0.07049549, 0.07781055, 0.08954738, 0.1156973, 0.1391353, 0.1742355, 0.2273371, 0.3080195, 0.4309815, 0.6188901, 1.347489", \
            "0.08481591, 0.09255297, 0.1045932, 0.1316521, 0.1558125, 0.1917772, 0.2456764, 0.3266899, 0.4499477, 0.6381816, 1.367304", \
            "0.1090569, 0.1181038, 0.1321173, 0.1619534, 0.187522, 0.2249287, 0.2798912, 0.3622946, 0.486636, 0.6750744, 1.404759", \
            "0.1438425, 0.1555848, 0.1731379, 0.209475, 0.2395599, 0.2817262, 0.3414353, 0.4274859, 0.5538965, 0.7446165, 1.474959", \
            "0.1662495, 0.1798286, 0.2002456, 0.2415834, 0.2751623, 0.3216405, 0.3860513, 0.4765864, 0.6068459, 0.7991778, 1.531594", \
            "0.1927452, 0.2082479, 0.2317265, 0.2795326, 0.3176494, 0.369681, 0.4406002, 0.5381818, 0.674923, 0.8720563, 1.608624", \
            "0.2247814, 0.242641, 0.2694748, 0.3244505, 0.3686189, 0.4278673, 0.5073561, 0.6146168, 0.7617418, 0.9680547, 1.713894", \
            "0.2639389, 0.2843825, 0.31529, 0.3782614, 0.429096, 0.4977641, 0.5884149, 0.7085674, 0.8696822, 1.090851, 1.855509", \
            "0.3113261, 0.3344897, 0.3696675, 0.4418695, 0.4998783, 0.5785969, 0.6832952, 0.8198034, 0.9995414, 1.240179, 2.040868");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.0198607, 0.0215287, 0.02409885, 0.02975904, 0.03480016, 0.04237784, 0.0538927, 0.07145921, 0.09833104, 0.1394859, 0.2993482", \
            "0.02577332, 0.02789452, 0.0311101, 0.03787842, 0.04354939, 0.05168948, 0.06355204, 0.0813322, 0.108229, 0.1493983, 0.3092651", \
            "0.03137346, 0.03388112, 0.03762631, 0.04541219, 0.05185817, 0.06111033, 0.07428614, 0.09322432, 0.1208368, 0.1622819, 0.3221504", \
            "0.03877829, 0.04205006, 0.04689366, 0.05653918, 0.06427999, 0.07492883, 0.08958628, 0.1101557, 0.1396084, 0.182604, 0.3435455", \
            "0.04780448, 0.05225995, 0.05880642, 0.0719033, 0.08222415, 0.09588551, 0.1140466, 0.1383952, 0.1716015, 0.2179401, 0.3835578", \
            "0.05682179, 0.06305369, 0.07226444, 0.09042431, 0.104482, 0.1230763, 0.1474131, 0.1786998, 0.2195174, 0.2738455, 0.4531239", \
            "0.06062568, 0.06802912, 0.07893158, 0.100508, 0.1172619, 0.1391715, 0.167531, 0.2041465, 0.2508196, 0.3115791, 0.5038528", \
            "0.06291548, 0.07177291, 0.08478774, 0.1103303, 0.13021, 0.1562644, 0.1896566, 0.2322649, 0.286669, 0.3557485, 0.566388", \
            "0.06265892, 0.07326193, 0.08884992, 0.1193803, 0.142935, 0.1738789, 0.2136307, 0.2637499, 0.3271644, 0.4074363, 0.6426923", \
            "0.05824757, 0.07093339, 0.08960456, 0.1262163, 0.154432, 0.1911776, 0.23845, 0.2981944, 0.3726116, 0.4663648, 0.7345111", \
            "0.04774341, 0.06282255, 0.08505623, 0.1287456, 0.1624651, 0.2063605, 0.2623374, 0.3331755, 0.4215589, 0.5308521, 0.8404902");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05638884, 0.0651511, 0.07955051, 0.1131885, 0.1442403, 0.1916963, 0.2642844, 0.3754318, 0.5457833, 0.8070057, 1.822262", \
            "0.05743641, 0.06584886, 0.07983895, 0.1131707, 0.1441573, 0.1915695, 0.2642404, 0.3754214, 0.5457796, 0.8070039, 1.822257", \
            "0.06068765, 0.06915328, 0.0831126, 0.1156552, 0.1458923, 0.1924668, 0.2645103, 0.3753723, 0.5457698, 0.8069998, 1.822264", \
            "0.06450344, 0.07314063, 0.08723981, 0.1198493, 0.1499992, 0.1963925, 0.267327, 0.3769749, 0.5462524, 0.8069827, 1.822254", \
            "0.07603689, 0.08484601, 0.09883141, 0.1307002, 0.1596551, 0.2044053, 0.2740893, 0.3821337, 0.5495477, 0.8086841, 1.822264", \
            "0.09625182, 0.1059754, 0.121351, 0.1544255, 0.1838236, 0.2277484, 0.2946228, 0.3983495, 0.5613179, 0.8156003, 1.823345", \
            "0.1110132, 0.1215903, 0.1381302, 0.1733647, 0.2033812, 0.248029, 0.3146373, 0.4165218, 0.5756387, 0.8256864, 1.826224", \
            "0.1286664, 0.1408343, 0.15912, 0.197126, 0.2291809, 0.2750508, 0.342572, 0.4439956, 0.5996202, 0.8445664, 1.832121", \
            "0.15022, 0.1640174, 0.184891, 0.2273408, 0.2621294, 0.310992, 0.3806267, 0.4828221, 0.6374734, 0.8763777, 1.846734", \
            "0.1766715, 0.1922738, 0.2159899, 0.2646418, 0.3035989, 0.3569055, 0.431102, 0.5364959, 0.6915841, 0.9279246, 1.877068", \
            "0.2080116, 0.2259307, 0.2529309, 0.3081828, 0.3528399, 0.4129064, 0.4937589, 0.6057087, 0.7649755, 1.00104, 1.931231");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01078073, 0.01254992, 0.01552894, 0.02260708, 0.02929522, 0.03964861, 0.05561424, 0.08019892, 0.1179504, 0.1758771, 0.4011013", \
            "0.0133202, 0.01530526, 0.01848219, 0.02563368, 0.03206957, 0.04194923, 0.05722007, 0.08106473, 0.1183058, 0.1759669, 0.4010891", \
            "0.01604831, 0.01806586, 0.02129879, 0.02887803, 0.03578162, 0.0461171, 0.06153595, 0.0849764, 0.1210524, 0.177392, 0.4011793", \
            "0.02169536, 0.02389178, 0.02741562, 0.03512352, 0.04191437, 0.05217191, 0.06753289, 0.09100873, 0.1268743, 0.1823159, 0.4027306", \
            "0.03170081, 0.03447383, 0.03872221, 0.04756922, 0.05505087, 0.06587645, 0.08157295, 0.1048908, 0.1400571, 0.1939657, 0.4091592", \
            "0.04803386, 0.05169627, 0.05713003, 0.06815808, 0.07728447, 0.08984147, 0.1072113, 0.1320475, 0.1679111, 0.2213446, 0.429514", \
            "0.05973437, 0.06403462, 0.07040187, 0.08306447, 0.09315897, 0.1072365, 0.1263553, 0.1526181, 0.1900927, 0.2443925, 0.4503842", \
            "0.0744802, 0.07949906, 0.08694132, 0.1017223, 0.1133171, 0.128867, 0.1502674, 0.1790304, 0.2185403, 0.2749798, 0.4813337", \
            "0.09331159, 0.09929952, 0.1080109, 0.1252769, 0.1388093, 0.1567398, 0.1804063, 0.2126519, 0.2556643, 0.315023, 0.5250006", \
            "0.1172414, 0.1244607, 0.1349626, 0.1552449, 0.1710605, 0.1919979, 0.2192709, 0.2549573, 0.3032392, 0.3674271, 0.5851866", \
            "0.1469576, 0.1556107, 0.1682086, 0.1925225, 0.2110042, 0.2353882, 0.2671296, 0.307944, 0.3612938, 0.4330428, 0.6628967");
        }
      }
    }
  }
}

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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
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
      capacitance : 0.001492289;
      rise_capacitance : 0.001487432;
      fall_capacitance : 0.001497147;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001374799;
      rise_capacitance : 0.001366032;
      fall_capacitance : 0.001383567;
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
            "0.112599, 0.1293109, 0.1486523, 0.1840274, 0.2121409, 0.2512452, 0.3060252, 0.383078, 0.4916939, 0.6449474, 1.166718", \
            "0.1195734, 0.1362667, 0.1555877, 0.1909574, 0.2190801, 0.2582035, 0.3129978, 0.3900654, 0.4986848, 0.6519423, 1.173721", \
            "0.1274024, 0.1441248, 0.1634641, 0.1988453, 0.2269831, 0.2661277, 0.3209495, 0.3980397, 0.5066794, 0.6599469, 1.181697", \
            "0.1393764, 0.1562039, 0.1756016, 0.2110396, 0.2392073, 0.2783956, 0.3332588, 0.4103835, 0.5190493, 0.6723362, 1.194123", \
            "0.1599298, 0.1770059, 0.1965726, 0.2321421, 0.2603738, 0.2996266, 0.3545583, 0.4317545, 0.5405, 0.6938308, 1.215686", \
            "0.1914271, 0.2090893, 0.2290245, 0.2649205, 0.2932664, 0.3326162, 0.3876755, 0.4649963, 0.5738482, 0.7272562, 1.249158", \
            "0.2121489, 0.2303251, 0.250595, 0.2867538, 0.31518, 0.3545898, 0.4096884, 0.4870941, 0.5960149, 0.7495258, 1.271583", \
            "0.2357097, 0.2545559, 0.2752884, 0.3118371, 0.3403766, 0.3798414, 0.4349769, 0.5124246, 0.6214223, 0.7750138, 1.297171", \
            "0.2621406, 0.2819856, 0.3033584, 0.3404256, 0.3691191, 0.4086636, 0.4638296, 0.5412907, 0.6503373, 0.803995, 1.326332", \
            "0.2901913, 0.3116381, 0.3340531, 0.3719763, 0.400914, 0.4405572, 0.495727, 0.5731789, 0.682235, 0.8359467, 1.358476", \
            "0.3175844, 0.3412498, 0.3651956, 0.404425, 0.4337938, 0.4736691, 0.5288904, 0.6062784, 0.7152904, 0.8690123, 1.391658");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1549455, 0.168414, 0.18242, 0.2050652, 0.221379, 0.2426683, 0.2709723, 0.3093564, 0.3623505, 0.4364512, 0.6878488", \
            "0.1654156, 0.1788836, 0.1928964, 0.2155583, 0.2318811, 0.2531772, 0.2814838, 0.3198704, 0.3728659, 0.4469665, 0.6983651", \
            "0.1790755, 0.1925199, 0.2065253, 0.2292029, 0.2455397, 0.2668511, 0.2951715, 0.3335637, 0.3865611, 0.4606639, 0.7120647", \
            "0.2004623, 0.2140361, 0.2281442, 0.2509609, 0.2673779, 0.2887677, 0.3171454, 0.3555747, 0.4085896, 0.4826923, 0.7340856", \
            "0.2395464, 0.2533339, 0.2675958, 0.2906098, 0.3071421, 0.3286471, 0.3571355, 0.39566, 0.4487537, 0.52292, 0.7743086", \
            "0.3052432, 0.3198262, 0.3347074, 0.358421, 0.3753172, 0.3971765, 0.4259919, 0.4647652, 0.518006, 0.5922325, 0.843731", \
            "0.351438, 0.3666874, 0.3821223, 0.4065225, 0.4237844, 0.4459971, 0.4750954, 0.5140871, 0.5675025, 0.6418471, 0.8933836", \
            "0.4075573, 0.4238242, 0.4400767, 0.4653924, 0.4831034, 0.5057417, 0.5352463, 0.5745867, 0.6282384, 0.7026895, 0.9544191", \
            "0.4761848, 0.493778, 0.5111381, 0.5377243, 0.5560977, 0.5793829, 0.6094719, 0.6492633, 0.7031788, 0.7778153, 1.0297", \
            "0.5594738, 0.5787644, 0.597629, 0.6260472, 0.6453444, 0.6695091, 0.7003866, 0.7408079, 0.795173, 0.8700428, 1.122072", \
            "0.6567004, 0.6781888, 0.6990527, 0.7299952, 0.7505829, 0.7759542, 0.8079057, 0.8492275, 0.9042264, 0.9794076, 1.231556");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03345828, 0.05030277, 0.07248234, 0.117612, 0.1556523, 0.2099798, 0.2873001, 0.3969641, 0.5521401, 0.7714267, 1.518505", \
            "0.03346824, 0.05031492, 0.07249327, 0.1176192, 0.1556546, 0.2099815, 0.2872996, 0.3969655, 0.5521422, 0.7714329, 1.518512", \
            "0.03365995, 0.05048504, 0.07262508, 0.1176902, 0.155692, 0.2099967, 0.2873033, 0.3969666, 0.552145, 0.7714331, 1.51851", \
            "0.03404693, 0.05086742, 0.07297328, 0.1179468, 0.1558986, 0.210138, 0.2873863, 0.3970111, 0.5521549, 0.771435, 1.518502", \
            "0.03502333, 0.05179164, 0.07377118, 0.1185482, 0.1563679, 0.2104773, 0.2876379, 0.3971759, 0.5522566, 0.7714873, 1.518499", \
            "0.03711085, 0.05373629, 0.07547273, 0.1197837, 0.1573768, 0.2112741, 0.288239, 0.3976224, 0.5525978, 0.7717062, 1.51857", \
            "0.03894211, 0.05542128, 0.07690439, 0.120801, 0.1581552, 0.2118578, 0.2886776, 0.3979861, 0.552882, 0.7719539, 1.51868", \
            "0.04136724, 0.05766602, 0.07885285, 0.1222074, 0.1592323, 0.2126373, 0.2892138, 0.3983893, 0.5532432, 0.772265, 1.518872", \
            "0.04504411, 0.06092834, 0.08157784, 0.1241321, 0.1607009, 0.2136678, 0.2899143, 0.3988715, 0.5536344, 0.7726397, 1.519166", \
            "0.05036002, 0.06591209, 0.08583121, 0.1271154, 0.1629277, 0.2151948, 0.2908761, 0.3994576, 0.5540456, 0.7730346, 1.519536", \
            "0.05709502, 0.07268511, 0.09187003, 0.1315611, 0.1663566, 0.2175877, 0.2923804, 0.4003322, 0.5545508, 0.773406, 1.519983");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.029562, 0.03871892, 0.04952388, 0.06960869, 0.08576213, 0.1085146, 0.1409669, 0.1876426, 0.2548805, 0.3513682, 0.6844593", \
            "0.02956621, 0.0387296, 0.0495353, 0.06961847, 0.08576479, 0.1085171, 0.1409653, 0.187636, 0.2548707, 0.3513765, 0.6844642", \
            "0.02963604, 0.03879867, 0.04959888, 0.0696613, 0.08579642, 0.1085363, 0.1409766, 0.1876407, 0.2548815, 0.3513746, 0.6844876", \
            "0.03026296, 0.03940415, 0.05017281, 0.07016673, 0.08624786, 0.1089022, 0.1412661, 0.1878401, 0.2549985, 0.3514344, 0.68447", \
            "0.03129129, 0.04038033, 0.05107293, 0.07095533, 0.08696159, 0.1095401, 0.1418121, 0.1882966, 0.2553577, 0.351685, 0.6845832", \
            "0.03437367, 0.04342115, 0.05395404, 0.07352407, 0.08931137, 0.1116278, 0.1435476, 0.1896499, 0.2563004, 0.3523104, 0.6848216", \
            "0.03690844, 0.04599475, 0.05650831, 0.07595727, 0.09159254, 0.113664, 0.1453006, 0.1910681, 0.2573817, 0.3530565, 0.6851029", \
            "0.04056311, 0.04975815, 0.06015651, 0.07924975, 0.09464304, 0.11643, 0.1477084, 0.1930381, 0.2589076, 0.3541788, 0.6856262", \
            "0.0454171, 0.05478422, 0.06511752, 0.08389405, 0.09900529, 0.1204148, 0.1511621, 0.1958443, 0.2610664, 0.3557072, 0.6864022", \
            "0.05177035, 0.06148531, 0.07191182, 0.09038747, 0.105127, 0.1259819, 0.1560302, 0.1998765, 0.2641102, 0.3578768, 0.687434", \
            "0.05987143, 0.07024228, 0.08100685, 0.09927261, 0.1135518, 0.1337027, 0.1627996, 0.2054927, 0.2684226, 0.3609503, 0.6887902");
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
            "0.2082883, 0.2250324, 0.2443562, 0.2797399, 0.3079075, 0.3471076, 0.4020092, 0.4791922, 0.5879292, 0.7412867, 1.263252", \
            "0.2177662, 0.234503, 0.2538261, 0.2892076, 0.3173733, 0.3565713, 0.4114694, 0.488653, 0.5973894, 0.7507563, 1.272767", \
            "0.2304808, 0.2472163, 0.2665381, 0.3019174, 0.3300816, 0.3692795, 0.424179, 0.5013601, 0.6100961, 0.7634569, 1.285422", \
            "0.2503887, 0.2671334, 0.2864603, 0.3218459, 0.350013, 0.3892136, 0.4441166, 0.5213038, 0.6300417, 0.7834054, 1.305406", \
            "0.2870684, 0.3038286, 0.3231629, 0.3585505, 0.3867182, 0.4259218, 0.4808327, 0.558032, 0.6667864, 0.8201574, 1.342152", \
            "0.3462683, 0.3630824, 0.3824477, 0.4178572, 0.4460362, 0.4852571, 0.5401835, 0.617399, 0.7261688, 0.8795488, 1.401467", \
            "0.387339, 0.4041902, 0.4235782, 0.4590133, 0.4872093, 0.5264417, 0.5813776, 0.6586104, 0.767402, 0.9208136, 1.44287", \
            "0.4369285, 0.4538437, 0.4732742, 0.5087514, 0.5369622, 0.5762082, 0.6311637, 0.7084097, 0.8172096, 0.9706334, 1.492683", \
            "0.4972982, 0.5143091, 0.5337977, 0.5693264, 0.5975643, 0.6368388, 0.691821, 0.7690784, 0.8778964, 1.031331, 1.553379", \
            "0.5703094, 0.5874683, 0.6070453, 0.6426549, 0.6709348, 0.7102538, 0.7652684, 0.8425476, 0.9513833, 1.104831, 1.626889", \
            "0.656034, 0.673405, 0.6931073, 0.7288268, 0.757161, 0.7965407, 0.851607, 0.9289193, 1.037771, 1.191239, 1.713371");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.172333, 0.1856041, 0.199447, 0.2218663, 0.2380421, 0.2591807, 0.2873284, 0.3255605, 0.3784184, 0.452404, 0.7036279", \
            "0.1807664, 0.1940272, 0.2078658, 0.2302852, 0.2464594, 0.2675979, 0.2957418, 0.3339715, 0.3868186, 0.460804, 0.7119461", \
            "0.189278, 0.2025271, 0.2163596, 0.2387778, 0.2549543, 0.2760934, 0.3042398, 0.3424723, 0.3953322, 0.4693309, 0.7206654", \
            "0.2018719, 0.215113, 0.2289387, 0.2513558, 0.2675353, 0.2886785, 0.3168313, 0.3550639, 0.4079252, 0.4819206, 0.7331112", \
            "0.2213604, 0.2345962, 0.2484177, 0.2708377, 0.2870232, 0.3081727, 0.3363269, 0.3745572, 0.4273999, 0.5013518, 0.7523065", \
            "0.247563, 0.2608034, 0.2746303, 0.2970663, 0.3132633, 0.3344267, 0.3625976, 0.4008479, 0.4537177, 0.5277216, 0.7790386", \
            "0.2635983, 0.276842, 0.2906697, 0.3131148, 0.3293203, 0.3504933, 0.3786725, 0.4169238, 0.4697874, 0.5437603, 0.7948649", \
            "0.2811217, 0.2943692, 0.3082007, 0.3306593, 0.3468768, 0.3680633, 0.3962544, 0.4345193, 0.4873914, 0.561384, 0.8126046", \
            "0.2999837, 0.3132352, 0.3270714, 0.3495429, 0.3657724, 0.386974, 0.41518, 0.4534577, 0.5063415, 0.5803466, 0.8316462", \
            "0.3194802, 0.3327511, 0.3466043, 0.369107, 0.385358, 0.4065826, 0.4348098, 0.4731015, 0.5259926, 0.5999945, 0.8512456", \
            "0.3379878, 0.3512965, 0.3651808, 0.3877298, 0.4040099, 0.4252654, 0.453522, 0.4918377, 0.5447457, 0.6187506, 0.8699524");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03395449, 0.05074597, 0.07284832, 0.1178455, 0.1558084, 0.2100707, 0.2873446, 0.3969809, 0.5521498, 0.7714278, 1.518508", \
            "0.03395631, 0.0507477, 0.07285073, 0.1178468, 0.1558105, 0.2100734, 0.2873441, 0.3969807, 0.552145, 0.7714349, 1.518514", \
            "0.03397225, 0.05076061, 0.072862, 0.1178541, 0.1558131, 0.2100762, 0.2873468, 0.3969817, 0.5521518, 0.7714352, 1.5185", \
            "0.03402998, 0.05081222, 0.07290947, 0.1178903, 0.1558439, 0.2100982, 0.2873569, 0.3969915, 0.5521472, 0.7714346, 1.518517", \
            "0.03412944, 0.05090137, 0.07298339, 0.1179449, 0.1558835, 0.2101247, 0.2873784, 0.3970042, 0.5521594, 0.7714357, 1.518499", \
            "0.03441947, 0.05116087, 0.07320669, 0.1181139, 0.156022, 0.2102277, 0.287449, 0.3970454, 0.5521782, 0.7714421, 1.518505", \
            "0.03463823, 0.05135677, 0.07338063, 0.1182608, 0.1561418, 0.2103221, 0.2875153, 0.3970816, 0.5521966, 0.7714599, 1.518514", \
            "0.0349709, 0.0516557, 0.07364681, 0.1184653, 0.1563102, 0.2104505, 0.2875972, 0.3971378, 0.552227, 0.7714715, 1.51852", \
            "0.03546137, 0.05207908, 0.07400643, 0.1187494, 0.1565552, 0.2106372, 0.2877302, 0.3972226, 0.5522733, 0.7714857, 1.51852", \
            "0.03620205, 0.05270254, 0.07452692, 0.119157, 0.1569002, 0.2109154, 0.2879376, 0.3973523, 0.5523362, 0.7715099, 1.518532", \
            "0.03722637, 0.05354295, 0.07521596, 0.1196911, 0.1573631, 0.2112998, 0.2882328, 0.3975504, 0.5524527, 0.7715542, 1.518529");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02839839, 0.03760606, 0.04845793, 0.06860278, 0.08479009, 0.1075811, 0.1400806, 0.1868084, 0.2541207, 0.3506986, 0.683893", \
            "0.02839883, 0.03760657, 0.04845729, 0.06860404, 0.08479056, 0.1075771, 0.1400747, 0.1868069, 0.2541184, 0.3506924, 0.6838877", \
            "0.02840661, 0.03761429, 0.04846357, 0.06861033, 0.08479567, 0.1075778, 0.1400758, 0.186808, 0.2541212, 0.350699, 0.6839038", \
            "0.0284332, 0.037641, 0.04849154, 0.06863024, 0.08481013, 0.1075985, 0.140087, 0.1868123, 0.2541315, 0.3506998, 0.6839203", \
            "0.02848198, 0.03769292, 0.0485451, 0.06867948, 0.08485773, 0.107635, 0.1401234, 0.186841, 0.2541456, 0.350703, 0.6839109", \
            "0.02855918, 0.03778551, 0.04864188, 0.06877229, 0.0849381, 0.1077038, 0.1401757, 0.186888, 0.2541805, 0.3507322, 0.6839384", \
            "0.02861315, 0.03784292, 0.04870295, 0.06883053, 0.08499625, 0.1077529, 0.1402211, 0.1869224, 0.254201, 0.3507489, 0.6839468", \
            "0.0286762, 0.03791411, 0.04878063, 0.06890485, 0.08506285, 0.107817, 0.1402695, 0.1869514, 0.2542265, 0.3507524, 0.6839395", \
            "0.02876563, 0.03800864, 0.04887066, 0.06898888, 0.0851411, 0.1078829, 0.1403175, 0.1869976, 0.2542438, 0.3507788, 0.6839536", \
            "0.02892672, 0.03817265, 0.04903307, 0.06913244, 0.08527071, 0.1079943, 0.1404102, 0.1870609, 0.2542916, 0.3507993, 0.6839406", \
            "0.02918668, 0.0384264, 0.0492704, 0.06933773, 0.08545405, 0.1081514, 0.1405438, 0.1871541, 0.2543539, 0.3508283, 0.6839259");
        }
      }
    }
  }
}

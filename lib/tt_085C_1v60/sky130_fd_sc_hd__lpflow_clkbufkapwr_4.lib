/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    always_on : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A";
      value : 0.0145955;
    }
    leakage_power () {
      when : "A";
      value : 0.01198769;
    }
    cell_leakage_power : 0.01329159;
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : "backup_power";
    }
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
      capacitance : 0.001866234;
      rise_capacitance : 0.002022724;
      fall_capacitance : 0.001709744;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.495;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1095386, 0.1186584, 0.1309865, 0.1549106, 0.1747013, 0.2034784, 0.2464013, 0.3115972, 0.4114569, 0.5648535, 1.163631", \
            "0.1190371, 0.1281491, 0.1404636, 0.1643661, 0.1841547, 0.212939, 0.2558747, 0.3210799, 0.4209494, 0.5743562, 1.173193", \
            "0.1309997, 0.1401486, 0.1524884, 0.1764032, 0.1961977, 0.2249952, 0.2679509, 0.3331774, 0.4330638, 0.586474, 1.185295", \
            "0.1485947, 0.1579177, 0.1704035, 0.1944649, 0.2143159, 0.2431591, 0.2861567, 0.3514101, 0.4513146, 0.6047383, 1.203562", \
            "0.178828, 0.1885377, 0.2013714, 0.2257798, 0.2457725, 0.2747211, 0.317772, 0.3830702, 0.4830242, 0.6364836, 1.235338", \
            "0.223793, 0.2344628, 0.2481941, 0.2735888, 0.2939731, 0.3231836, 0.3663818, 0.4317342, 0.5317292, 0.685214, 1.284078", \
            "0.2529244, 0.2644352, 0.2789899, 0.3052676, 0.326026, 0.3554979, 0.3988019, 0.464192, 0.5641911, 0.7177088, 1.316571", \
            "0.2859385, 0.2985964, 0.3143556, 0.3419582, 0.3632716, 0.3931341, 0.4366246, 0.5020485, 0.6020292, 0.7555475, 1.354408", \
            "0.3232553, 0.3372702, 0.3546295, 0.384244, 0.4064231, 0.4369124, 0.4807229, 0.5461991, 0.6461388, 0.7996173, 1.398508", \
            "0.3653733, 0.3809094, 0.4001305, 0.4323647, 0.4557726, 0.4872126, 0.5315853, 0.5972106, 0.6970741, 0.8504747, 1.449292", \
            "0.4102939, 0.4276996, 0.449272, 0.4850051, 0.5101819, 0.5430054, 0.588224, 0.6541296, 0.7539376, 0.9072025, 1.505854");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1346048, 0.1435772, 0.1554867, 0.1775686, 0.1948622, 0.2188464, 0.2530546, 0.3033902, 0.3793497, 0.4955478, 0.9486946", \
            "0.1456779, 0.1546449, 0.1665467, 0.188625, 0.2059255, 0.2299196, 0.2641371, 0.3144778, 0.3904416, 0.5066443, 0.9598218", \
            "0.1596548, 0.1686226, 0.1805165, 0.2025909, 0.2199024, 0.2439169, 0.2781569, 0.3285173, 0.4044922, 0.5206972, 0.9738805", \
            "0.1807117, 0.1898098, 0.2018314, 0.2240637, 0.2414677, 0.2655794, 0.2999051, 0.3503095, 0.4262998, 0.5425039, 0.9956396", \
            "0.2185127, 0.2278321, 0.2400753, 0.2625595, 0.2800954, 0.3043437, 0.3387949, 0.3893056, 0.4653771, 0.5816342, 1.034782", \
            "0.2803133, 0.2903192, 0.3033002, 0.3267417, 0.3447676, 0.3694666, 0.4042971, 0.4550729, 0.5312495, 0.6475206, 1.100726", \
            "0.3231886, 0.3337846, 0.347407, 0.371675, 0.3901599, 0.415315, 0.4505311, 0.5015258, 0.5778321, 0.6941645, 1.147337", \
            "0.3746766, 0.386039, 0.400588, 0.4261488, 0.4452988, 0.4710633, 0.5067603, 0.5581111, 0.6345901, 0.7509648, 1.204133", \
            "0.4368334, 0.4492158, 0.4650087, 0.4923768, 0.5124746, 0.5391145, 0.5755738, 0.6274504, 0.7041171, 0.8205701, 1.273766", \
            "0.5109949, 0.5246902, 0.5421079, 0.5719602, 0.5934564, 0.6214056, 0.658972, 0.7116147, 0.7886417, 0.9051199, 1.358264", \
            "0.5961094, 0.6112664, 0.6305866, 0.6636116, 0.6871066, 0.7170084, 0.756214, 0.8100232, 0.8876393, 1.004186, 1.457172");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02751886, 0.0345072, 0.0453752, 0.07041874, 0.09408154, 0.1313288, 0.1899444, 0.2815626, 0.4236726, 0.6429608, 1.500172", \
            "0.02753144, 0.03452157, 0.04539431, 0.07044029, 0.09409766, 0.1313376, 0.1899459, 0.2815633, 0.4236728, 0.6429527, 1.500169", \
            "0.02789069, 0.03484953, 0.04566972, 0.07062291, 0.09422057, 0.1314059, 0.1899757, 0.2815746, 0.4236781, 0.6429613, 1.500173", \
            "0.02888472, 0.03575976, 0.04647321, 0.07123028, 0.09469809, 0.1317381, 0.190166, 0.2816642, 0.4237076, 0.6429642, 1.500169", \
            "0.0310578, 0.03777848, 0.04825154, 0.07260083, 0.09578052, 0.1325074, 0.1906499, 0.2819264, 0.4238298, 0.6430189, 1.500173", \
            "0.03581369, 0.04238049, 0.0524538, 0.07592188, 0.09847137, 0.1344784, 0.1919412, 0.2826794, 0.424229, 0.6432309, 1.500218", \
            "0.03967409, 0.04627025, 0.05607975, 0.07884852, 0.1008628, 0.1362481, 0.1931265, 0.2833786, 0.4246305, 0.6434807, 1.500286", \
            "0.04482681, 0.05159592, 0.06120374, 0.08307153, 0.104333, 0.1388583, 0.1948548, 0.2844136, 0.4252178, 0.6438403, 1.500436", \
            "0.0508543, 0.05817299, 0.06800606, 0.08914524, 0.1094794, 0.1427869, 0.1975043, 0.285979, 0.4260795, 0.6443546, 1.500715", \
            "0.05816205, 0.06607563, 0.07635842, 0.0970645, 0.1164746, 0.1483654, 0.201417, 0.2883675, 0.4273757, 0.6450849, 1.501107", \
            "0.06729086, 0.07608041, 0.0871329, 0.1077138, 0.1260832, 0.1561773, 0.2069871, 0.2918311, 0.4292543, 0.646086, 1.501639");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.027591, 0.03349074, 0.04202005, 0.06034944, 0.07684118, 0.1021848, 0.1417923, 0.2042539, 0.3025307, 0.4558654, 1.05918", \
            "0.02759371, 0.03349835, 0.04203422, 0.0603672, 0.07685871, 0.1021945, 0.1417977, 0.2042577, 0.3025276, 0.4558617, 1.059181", \
            "0.02779638, 0.03367727, 0.04218802, 0.06048316, 0.07694633, 0.102252, 0.1418323, 0.2042719, 0.3025373, 0.4558734, 1.05918", \
            "0.02855722, 0.03445202, 0.04294578, 0.06116073, 0.07754874, 0.1027423, 0.1421776, 0.204479, 0.3026253, 0.455894, 1.059187", \
            "0.0299194, 0.0358234, 0.04425457, 0.0622926, 0.07853343, 0.1035537, 0.142802, 0.2049223, 0.3029029, 0.4560402, 1.059167", \
            "0.03372001, 0.03971978, 0.04810344, 0.06576401, 0.0816532, 0.1061951, 0.1448365, 0.2062911, 0.3036946, 0.4564395, 1.059286", \
            "0.036968, 0.0430387, 0.05138636, 0.06881721, 0.08448516, 0.1086939, 0.1468524, 0.207762, 0.3046134, 0.4569242, 1.059383", \
            "0.04122447, 0.04754106, 0.05603233, 0.07325096, 0.0885477, 0.1122159, 0.1497191, 0.2098417, 0.3059948, 0.457764, 1.059658", \
            "0.04691746, 0.05359818, 0.06237882, 0.07943423, 0.09431625, 0.1173225, 0.1539101, 0.2129331, 0.3080334, 0.4589651, 1.060087", \
            "0.05469666, 0.06180348, 0.0709899, 0.08811894, 0.1025684, 0.1247213, 0.1600548, 0.2175638, 0.3110678, 0.4607707, 1.06078", \
            "0.06381068, 0.07156324, 0.08155511, 0.09951326, 0.1138367, 0.135173, 0.168953, 0.2243645, 0.3156213, 0.4634288, 1.061742");
        }
      }
    }
  }
}

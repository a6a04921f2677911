/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A";
      value : 0.00416662;
    }
    leakage_power () {
      when : "A";
      value : 0.009777573;
    }
    cell_leakage_power : 0.006972097;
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
      capacitance : 0.004555976;
      rise_capacitance : 0.005085095;
      fall_capacitance : 0.004026858;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.35;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.02157328, 0.0282274, 0.03779656, 0.05873609, 0.07751434, 0.1057152, 0.1481265, 0.2119554, 0.3080488, 0.4527445, 0.9987698", \
            "0.02879238, 0.03693869, 0.04793294, 0.06986902, 0.08884996, 0.1171024, 0.1595528, 0.2234066, 0.3195202, 0.4642287, 1.01027", \
            "0.0365925, 0.04565986, 0.05795534, 0.08218616, 0.1023777, 0.1314081, 0.1740953, 0.2379841, 0.3341197, 0.4788367, 1.024894", \
            "0.04832316, 0.05966543, 0.07396065, 0.1005528, 0.1220073, 0.1527116, 0.1969506, 0.2619047, 0.358139, 0.5028825, 1.048954", \
            "0.06487361, 0.0807564, 0.09961067, 0.1323615, 0.1571062, 0.1905744, 0.2372885, 0.3040885, 0.4023612, 0.5478196, 1.093917", \
            "0.08693408, 0.1094168, 0.1361103, 0.180069, 0.2114278, 0.2520004, 0.3058012, 0.3785906, 0.4807638, 0.6292729, 1.177581", \
            "0.1005338, 0.1276451, 0.1594315, 0.2118754, 0.2483252, 0.2945224, 0.3540811, 0.4331503, 0.5407652, 0.6925006, 1.244666", \
            "0.1159118, 0.1482892, 0.1864391, 0.2488759, 0.2921108, 0.3456314, 0.4132094, 0.500369, 0.6162357, 0.7753852, 1.334712", \
            "0.1336952, 0.1720665, 0.2178201, 0.2923373, 0.344038, 0.407352, 0.485489, 0.5840761, 0.7116541, 0.8818045, 1.45495", \
            "0.1543918, 0.1995707, 0.254081, 0.3436105, 0.4051364, 0.4810009, 0.5731036, 0.6867471, 0.8304138, 1.017331, 1.616965", \
            "0.1779112, 0.2307337, 0.2949211, 0.4018013, 0.4753435, 0.5653951, 0.6754254, 0.8083793, 0.9727597, 1.181259, 1.823983");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.02491909, 0.03243506, 0.04338487, 0.06730951, 0.08868022, 0.1207305, 0.1688956, 0.2413578, 0.3504344, 0.5146638, 1.134382", \
            "0.03100411, 0.03983674, 0.05185499, 0.07653946, 0.09807872, 0.1302443, 0.1784981, 0.2510223, 0.3601437, 0.5244019, 1.144155", \
            "0.03694943, 0.04687187, 0.06052264, 0.08759448, 0.1100005, 0.1426952, 0.1910697, 0.2636665, 0.3728395, 0.537132, 1.156933", \
            "0.04611897, 0.05807237, 0.07369161, 0.1034463, 0.1275329, 0.1619276, 0.2116127, 0.2848152, 0.3940562, 0.5584008, 1.178248", \
            "0.05864644, 0.07456459, 0.0944949, 0.1302695, 0.1577975, 0.1954814, 0.2481769, 0.3235596, 0.4344455, 0.5990545, 1.218944", \
            "0.07403599, 0.09578509, 0.1224983, 0.1690539, 0.2031875, 0.2480444, 0.308015, 0.3900006, 0.5055878, 0.6734288, 1.294626", \
            "0.08257797, 0.1082865, 0.1396835, 0.193752, 0.2328734, 0.2832861, 0.3493242, 0.4377316, 0.5589721, 0.730739, 1.355388", \
            "0.09134761, 0.1215501, 0.1586208, 0.2214757, 0.2669783, 0.3245905, 0.3985475, 0.4953551, 0.6255001, 0.8049354, 1.437471", \
            "0.1000477, 0.1356289, 0.1792717, 0.2532596, 0.3059234, 0.3729806, 0.45735, 0.5655852, 0.7074906, 0.8989221, 1.546821", \
            "0.1081243, 0.1502067, 0.2014838, 0.2888519, 0.3506444, 0.4283816, 0.5265661, 0.6497296, 0.8079722, 1.016188, 1.693155", \
            "0.1146743, 0.1640822, 0.2243911, 0.3267919, 0.3996205, 0.4903093, 0.6039478, 0.7465193, 0.9254496, 1.156105, 1.877288");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01407353, 0.02189347, 0.03463614, 0.06401346, 0.09075572, 0.1310432, 0.191713, 0.2830747, 0.4206689, 0.6278752, 1.409873", \
            "0.01738151, 0.02565233, 0.03790965, 0.06577454, 0.09164448, 0.1313895, 0.1917529, 0.2830779, 0.4206668, 0.6278703, 1.409873", \
            "0.02053309, 0.0290857, 0.04193503, 0.07038487, 0.0957369, 0.1342914, 0.1932928, 0.2835874, 0.4206772, 0.6278751, 1.409857", \
            "0.02756373, 0.03596936, 0.04852531, 0.07623559, 0.1015224, 0.1398862, 0.198247, 0.2869327, 0.4224358, 0.6282706, 1.409854", \
            "0.04003784, 0.04988384, 0.06329025, 0.09080397, 0.1150205, 0.1516381, 0.2080398, 0.2949505, 0.4279736, 0.6317687, 1.40988", \
            "0.05945603, 0.07276087, 0.08889894, 0.1192271, 0.1439816, 0.1802233, 0.2344973, 0.316936, 0.4453563, 0.6433789, 1.413468", \
            "0.07302768, 0.08870464, 0.1076834, 0.1406986, 0.1669598, 0.2038928, 0.2580226, 0.3393555, 0.4638715, 0.6580417, 1.418356", \
            "0.0893252, 0.1082121, 0.1306212, 0.1681834, 0.1963922, 0.235294, 0.2904229, 0.3714912, 0.4937611, 0.6823931, 1.429157", \
            "0.1092413, 0.1323581, 0.1590044, 0.2033383, 0.2346713, 0.2764504, 0.3339696, 0.4163413, 0.5380439, 0.7221695, 1.452018", \
            "0.1338126, 0.1618258, 0.1943817, 0.2469845, 0.283743, 0.3300238, 0.3918271, 0.4770158, 0.5999245, 0.783008, 1.494997", \
            "0.163697, 0.197047, 0.2365994, 0.2995481, 0.3431803, 0.3969518, 0.4648732, 0.5560544, 0.6824186, 0.8660112, 1.562776");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01342951, 0.02198917, 0.0356507, 0.06681634, 0.0950773, 0.1376418, 0.2017414, 0.2982714, 0.4436475, 0.6625783, 1.488831", \
            "0.016315, 0.02476541, 0.03769071, 0.06767054, 0.09547601, 0.1377701, 0.2017407, 0.2982715, 0.4436524, 0.6625785, 1.488827", \
            "0.01914936, 0.02827611, 0.04200741, 0.07175407, 0.09857415, 0.1395899, 0.2025213, 0.2984535, 0.4436493, 0.6625773, 1.488834", \
            "0.02517248, 0.03462977, 0.04826037, 0.07801863, 0.104706, 0.1451425, 0.2067028, 0.3008134, 0.444585, 0.6626516, 1.488829", \
            "0.03577044, 0.04706654, 0.06212103, 0.09240316, 0.1186138, 0.1579027, 0.2175128, 0.3091652, 0.4497411, 0.6652705, 1.488831", \
            "0.05235904, 0.06704364, 0.08555498, 0.1195092, 0.1470413, 0.1866066, 0.2449203, 0.3328363, 0.468391, 0.6772677, 1.491325", \
            "0.06400231, 0.08100166, 0.1021109, 0.1395721, 0.1688575, 0.2097427, 0.2686151, 0.3559741, 0.4881691, 0.6931127, 1.496088", \
            "0.07829453, 0.09833076, 0.1223189, 0.1648505, 0.1965258, 0.2399295, 0.3005917, 0.3882829, 0.5193249, 0.7190099, 1.507566", \
            "0.09626863, 0.1197836, 0.1479064, 0.1961882, 0.2319109, 0.2787381, 0.3430051, 0.4331311, 0.5641915, 0.7611142, 1.531976", \
            "0.1191124, 0.1465692, 0.1796925, 0.2350893, 0.2759349, 0.3284839, 0.3975704, 0.4927019, 0.6268661, 0.8233562, 1.577957", \
            "0.1471913, 0.1794124, 0.2181041, 0.283006, 0.3289881, 0.3890148, 0.4657279, 0.5673781, 0.707967, 0.9079533, 1.650352");
        }
      }
    }
  }
}

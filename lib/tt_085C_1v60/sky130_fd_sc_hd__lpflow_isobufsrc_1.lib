/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.005993469;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.004108786;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.01365706;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.00486536;
    }
    cell_leakage_power : 0.00715617;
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
      capacitance : 0.001312609;
      rise_capacitance : 0.001314979;
      fall_capacitance : 0.001310238;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002080791;
      rise_capacitance : 0.002192457;
      fall_capacitance : 0.001969126;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.06;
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
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.09938622, 0.1216505, 0.1470469, 0.1921809, 0.2266431, 0.2727833, 0.3346905, 0.4178955, 0.5298845, 0.6807429, 1.158195", \
            "0.1079907, 0.1301323, 0.1554945, 0.2006902, 0.2352284, 0.2814569, 0.3434508, 0.4267288, 0.538765, 0.6896391, 1.167024", \
            "0.116999, 0.1390466, 0.1643594, 0.2095501, 0.2441242, 0.2904191, 0.3524919, 0.4358627, 0.5479793, 0.698943, 1.176625", \
            "0.1304114, 0.1523273, 0.1775494, 0.2226906, 0.2572806, 0.3036284, 0.3657881, 0.4492597, 0.561485, 0.7125616, 1.190183", \
            "0.1514358, 0.1731906, 0.1983025, 0.2433372, 0.2779152, 0.3242746, 0.3864869, 0.4700636, 0.5824141, 0.7335815, 1.211382", \
            "0.1801038, 0.2016926, 0.2266302, 0.2715157, 0.3060202, 0.3523638, 0.4145845, 0.4982157, 0.610659, 0.76197, 1.240242", \
            "0.197683, 0.219215, 0.2440526, 0.2888067, 0.3232597, 0.3695589, 0.4317583, 0.5153916, 0.6278614, 0.7792038, 1.257456", \
            "0.2170329, 0.2385447, 0.2632627, 0.3078602, 0.3422403, 0.3884682, 0.450624, 0.5342299, 0.6467119, 0.7980794, 1.27645", \
            "0.2378765, 0.2595297, 0.2841531, 0.3285275, 0.3627945, 0.4089244, 0.471005, 0.5545568, 0.6670138, 0.818397, 1.296927", \
            "0.2592889, 0.2813826, 0.3060101, 0.3501709, 0.3842917, 0.4302681, 0.4922194, 0.575677, 0.6880628, 0.8394186, 1.31798", \
            "0.2792155, 0.3022913, 0.3271497, 0.3711363, 0.4050832, 0.45089, 0.5126777, 0.5959711, 0.7082394, 0.8595193, 1.338006");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.134363, 0.1439252, 0.1533476, 0.16796, 0.1780509, 0.1907069, 0.206735, 0.2272826, 0.2539842, 0.2891353, 0.3986458", \
            "0.1444514, 0.1540244, 0.1634618, 0.1780948, 0.1881967, 0.2008626, 0.2168982, 0.2374542, 0.2641625, 0.2993246, 0.4088783", \
            "0.1577395, 0.1673279, 0.1767871, 0.1914567, 0.2015792, 0.2142652, 0.2303166, 0.2508873, 0.2775987, 0.3127694, 0.4223315", \
            "0.1783441, 0.1880412, 0.1976045, 0.2124178, 0.222624, 0.235396, 0.2515327, 0.2721752, 0.2989461, 0.3341339, 0.4436307", \
            "0.2160796, 0.2259844, 0.2357351, 0.2507988, 0.261141, 0.2740481, 0.2903136, 0.3110698, 0.3379308, 0.3731928, 0.4828221", \
            "0.2776395, 0.2881737, 0.2984491, 0.3141924, 0.3249278, 0.3382336, 0.3548742, 0.3759667, 0.4031127, 0.4386029, 0.5484091", \
            "0.3204294, 0.3315257, 0.3422529, 0.3585323, 0.3695613, 0.3831823, 0.4001528, 0.4215618, 0.4489831, 0.4846414, 0.5946714", \
            "0.372019, 0.3838566, 0.3952154, 0.4122923, 0.423759, 0.4378286, 0.4552403, 0.4770399, 0.5047717, 0.5406864, 0.6510048", \
            "0.434651, 0.4475001, 0.4597479, 0.4779387, 0.4900026, 0.5046701, 0.5226566, 0.5450026, 0.5732225, 0.6095221, 0.7201542", \
            "0.5100521, 0.5242393, 0.5376833, 0.5574308, 0.5703385, 0.5858433, 0.6046456, 0.6277593, 0.6566541, 0.6934779, 0.8046175", \
            "0.598, 0.6136801, 0.6285196, 0.650216, 0.6642762, 0.6809741, 0.7009351, 0.725119, 0.7549586, 0.7925293, 0.9044524");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06419455, 0.09248112, 0.1256069, 0.1857295, 0.232234, 0.2949156, 0.3794173, 0.4933575, 0.647009, 0.8542269, 1.510649", \
            "0.06422104, 0.09248651, 0.1256081, 0.1857307, 0.2322328, 0.2949137, 0.3794131, 0.4933607, 0.6470049, 0.8542289, 1.510649", \
            "0.06435426, 0.09257023, 0.1256531, 0.1857518, 0.2322478, 0.2949155, 0.3794175, 0.4933605, 0.6470116, 0.8542281, 1.510644", \
            "0.06452468, 0.09269255, 0.1257596, 0.1858433, 0.2323156, 0.2949681, 0.3794458, 0.4933782, 0.6470113, 0.8542269, 1.510636", \
            "0.0649573, 0.09300345, 0.126001, 0.1860244, 0.2324726, 0.2950933, 0.3795474, 0.4934476, 0.6470587, 0.8542483, 1.510639", \
            "0.0660929, 0.09366166, 0.1264523, 0.1863789, 0.2327976, 0.2954037, 0.3798205, 0.4936633, 0.6472322, 0.8543577, 1.510682", \
            "0.0671792, 0.09432199, 0.1268673, 0.1866305, 0.2330169, 0.2956164, 0.3800313, 0.4938595, 0.6473914, 0.854493, 1.510732", \
            "0.06890841, 0.0953596, 0.1274982, 0.1869697, 0.2332937, 0.2958667, 0.3802758, 0.4940864, 0.6476131, 0.8546834, 1.510841", \
            "0.07192345, 0.0972556, 0.1286261, 0.1875165, 0.2336731, 0.2961601, 0.3805452, 0.4943562, 0.6478776, 0.8549337, 1.51102", \
            "0.07657573, 0.1004968, 0.1307009, 0.1885085, 0.2343189, 0.2966055, 0.3808793, 0.4946621, 0.6481638, 0.8552332, 1.511266", \
            "0.08319414, 0.1056555, 0.1342329, 0.1903243, 0.2354861, 0.2973213, 0.3813706, 0.4950657, 0.6485268, 0.8555521, 1.511562");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.03052623, 0.03725181, 0.04464988, 0.05746737, 0.06711609, 0.07999052, 0.09728709, 0.120789, 0.1528688, 0.1968036, 0.3391953", \
            "0.03055205, 0.03727584, 0.04467105, 0.05748159, 0.06713246, 0.07999718, 0.09729185, 0.1207909, 0.1528304, 0.1968264, 0.3391941", \
            "0.03083921, 0.03752344, 0.04487734, 0.05762864, 0.06724422, 0.08009174, 0.09737342, 0.1208325, 0.1528817, 0.1968406, 0.3391526", \
            "0.03161797, 0.03829284, 0.04562199, 0.05832272, 0.06790014, 0.08069703, 0.09790919, 0.1212972, 0.1532567, 0.1971102, 0.3392886", \
            "0.033045, 0.0396871, 0.04694315, 0.05950937, 0.06898426, 0.08166792, 0.09876269, 0.1220062, 0.1538527, 0.1975956, 0.3395312", \
            "0.03685585, 0.04342539, 0.05056467, 0.06290102, 0.07219794, 0.08464981, 0.1014663, 0.1243882, 0.1558187, 0.1991263, 0.3402892", \
            "0.04011981, 0.04662722, 0.05363532, 0.0657587, 0.07493283, 0.08723107, 0.1038603, 0.1265188, 0.1576381, 0.2006604, 0.3411632", \
            "0.04437972, 0.0509452, 0.05789841, 0.06982351, 0.07882799, 0.09089415, 0.1072011, 0.1295083, 0.1602279, 0.2027313, 0.3423641", \
            "0.05003999, 0.05679262, 0.06376632, 0.07546928, 0.08423702, 0.09597805, 0.1118953, 0.1337313, 0.1638606, 0.2057051, 0.3441207", \
            "0.05763752, 0.06470154, 0.0717909, 0.08332174, 0.09182208, 0.1031794, 0.118565, 0.1396938, 0.1690599, 0.2100186, 0.3465643", \
            "0.0663051, 0.07392724, 0.08145051, 0.09328265, 0.101722, 0.1127895, 0.1276554, 0.1480228, 0.1763509, 0.2160775, 0.3501349");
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
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.07871588, 0.1004763, 0.1253207, 0.1697652, 0.2039003, 0.2497597, 0.3114434, 0.39449, 0.5063622, 0.6571361, 1.134474", \
            "0.08646422, 0.108371, 0.1334326, 0.1782182, 0.2125489, 0.2586013, 0.320467, 0.4036762, 0.5156918, 0.6665801, 1.144089", \
            "0.09568611, 0.1180211, 0.1433449, 0.1883389, 0.2227804, 0.2689747, 0.3309967, 0.414371, 0.5265319, 0.6775594, 1.15529", \
            "0.1107416, 0.1335567, 0.1594042, 0.2050282, 0.2397983, 0.2862631, 0.3484036, 0.4319221, 0.5442567, 0.6954657, 1.173495", \
            "0.1365666, 0.1613593, 0.1885923, 0.2356021, 0.2708733, 0.3178491, 0.3805828, 0.4646196, 0.5771588, 0.7285245, 1.206936", \
            "0.1758072, 0.2050938, 0.236036, 0.2875253, 0.325251, 0.3742129, 0.4386381, 0.5237536, 0.6373264, 0.7896003, 1.268524", \
            "0.2021361, 0.2352307, 0.2693425, 0.324896, 0.3647144, 0.4161532, 0.4826501, 0.5697928, 0.684595, 0.8376032, 1.31784", \
            "0.2327787, 0.2712059, 0.3097671, 0.3709192, 0.4139628, 0.4686596, 0.5386445, 0.6289383, 0.7467146, 0.901655, 1.384342", \
            "0.2691613, 0.3140862, 0.358847, 0.4279549, 0.475502, 0.5349068, 0.6098867, 0.7050959, 0.8276778, 0.9868728, 1.474151", \
            "0.3125641, 0.365619, 0.4178181, 0.4978627, 0.5517643, 0.6177662, 0.6996495, 0.8021537, 0.9317077, 1.098024, 1.595826", \
            "0.3639294, 0.4263521, 0.4874784, 0.5801888, 0.6423526, 0.717618, 0.8088024, 0.9210864, 1.060723, 1.236636, 1.752753");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02462302, 0.02995228, 0.03589734, 0.04638125, 0.05435292, 0.06499682, 0.07924017, 0.09834193, 0.1240043, 0.1585264, 0.2676254", \
            "0.03272092, 0.0386914, 0.0451014, 0.05593154, 0.06401889, 0.07475875, 0.08901287, 0.1081028, 0.1337582, 0.1682732, 0.2773673", \
            "0.04037066, 0.04704117, 0.05426008, 0.06641177, 0.07521776, 0.08663834, 0.1014205, 0.1208616, 0.1467155, 0.181219, 0.2902861", \
            "0.05188733, 0.05983895, 0.06813128, 0.08163157, 0.09131605, 0.1036802, 0.1194933, 0.140139, 0.1669953, 0.2023328, 0.3119716", \
            "0.06808006, 0.07854444, 0.08917225, 0.1059613, 0.117587, 0.1321399, 0.1502758, 0.1732421, 0.2022419, 0.2396746, 0.3522466", \
            "0.08825706, 0.1023388, 0.1166853, 0.1392062, 0.1544639, 0.1729849, 0.1956635, 0.2234013, 0.2576159, 0.3001741, 0.4219566", \
            "0.09962106, 0.1163543, 0.1332409, 0.1594243, 0.177264, 0.1989416, 0.225027, 0.2565189, 0.2947803, 0.3417159, 0.4724201", \
            "0.1110592, 0.1308957, 0.1509636, 0.1818711, 0.2025806, 0.2278403, 0.2583445, 0.2948157, 0.3383541, 0.3909578, 0.5339627", \
            "0.1221801, 0.1456569, 0.1695024, 0.2063155, 0.230939, 0.2604973, 0.2960044, 0.3386587, 0.3894009, 0.4494815, 0.6092523", \
            "0.1317624, 0.1598045, 0.1881037, 0.2319298, 0.2613061, 0.2966, 0.3385688, 0.3882741, 0.4476128, 0.5179105, 0.6996659", \
            "0.1377582, 0.1712606, 0.2050701, 0.2570181, 0.2918776, 0.3338306, 0.3837779, 0.4426964, 0.5117921, 0.5936955, 0.8038988");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06421083, 0.09249224, 0.1256118, 0.1857302, 0.2322334, 0.2949144, 0.3794159, 0.4933548, 0.647012, 0.8542242, 1.51064", \
            "0.06478478, 0.0927791, 0.1257187, 0.1857391, 0.2322358, 0.2949157, 0.3794175, 0.4933581, 0.6470118, 0.8542209, 1.510646", \
            "0.06700051, 0.09459302, 0.1270158, 0.1863703, 0.2325924, 0.2950542, 0.3794222, 0.4933566, 0.6470115, 0.8542208, 1.510634", \
            "0.06998803, 0.09743576, 0.1296914, 0.1887048, 0.2344616, 0.2964219, 0.3803359, 0.4938123, 0.6471098, 0.8542268, 1.510649", \
            "0.07792272, 0.1047831, 0.1362442, 0.1939438, 0.2390444, 0.3002699, 0.3832686, 0.4958684, 0.6485797, 0.8550469, 1.51065", \
            "0.09481613, 0.1216289, 0.1528794, 0.2091663, 0.2529029, 0.3122698, 0.3933396, 0.5039035, 0.6541889, 0.8586305, 1.511943", \
            "0.1089648, 0.136205, 0.1672434, 0.223256, 0.2664788, 0.3251366, 0.4047263, 0.5133762, 0.6620704, 0.8642681, 1.513992", \
            "0.1280228, 0.1559573, 0.187499, 0.2432786, 0.2862782, 0.3441264, 0.4228638, 0.529631, 0.6755428, 0.875504, 1.518981", \
            "0.1532023, 0.1827703, 0.2151225, 0.2718049, 0.3146943, 0.3721343, 0.4497473, 0.555294, 0.6986798, 0.8948135, 1.530289", \
            "0.1854696, 0.2175664, 0.2521812, 0.3105354, 0.3541498, 0.4120754, 0.4890983, 0.593392, 0.7348699, 0.9276597, 1.553206", \
            "0.22475, 0.2600695, 0.2980311, 0.3606269, 0.4057379, 0.4648842, 0.5430362, 0.6467459, 0.7869041, 0.9769359, 1.591238");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01827264, 0.0243813, 0.0315874, 0.04473575, 0.05492441, 0.06869206, 0.08732432, 0.1124611, 0.1463951, 0.1921632, 0.3373271", \
            "0.02142701, 0.02742336, 0.0342392, 0.04671077, 0.05641071, 0.06972414, 0.08792002, 0.1127722, 0.1465035, 0.1921933, 0.3373144", \
            "0.02432999, 0.03093322, 0.03829874, 0.05120196, 0.06090852, 0.07399352, 0.09164223, 0.1155627, 0.1483473, 0.1931998, 0.3374089", \
            "0.03020683, 0.03694327, 0.04432103, 0.05731732, 0.06708895, 0.08028587, 0.09789144, 0.1216632, 0.1539452, 0.1977568, 0.3393908", \
            "0.04125276, 0.04907961, 0.05740595, 0.07125295, 0.08129303, 0.09456408, 0.1119854, 0.1353363, 0.1666402, 0.2091469, 0.3470158", \
            "0.0588818, 0.06906287, 0.07939854, 0.09559244, 0.1070336, 0.121556, 0.1401085, 0.1640098, 0.1953875, 0.2371441, 0.36966", \
            "0.07159929, 0.08320354, 0.09502161, 0.1134839, 0.126015, 0.141674, 0.1614189, 0.1866465, 0.2188325, 0.2610808, 0.3924005", \
            "0.08737342, 0.1010832, 0.1145041, 0.1355079, 0.1498341, 0.1672864, 0.1886556, 0.2154699, 0.249619, 0.2930516, 0.4249583", \
            "0.1072754, 0.1235765, 0.1394604, 0.1633285, 0.1795587, 0.1995036, 0.2236705, 0.2528882, 0.2893434, 0.3354255, 0.4706869", \
            "0.132587, 0.1519916, 0.1708618, 0.1990522, 0.2175639, 0.239946, 0.2674782, 0.3007815, 0.3407528, 0.3902346, 0.5318529", \
            "0.1638807, 0.1871124, 0.2094624, 0.2427807, 0.2645879, 0.2904942, 0.3212662, 0.3589009, 0.4045068, 0.4590485, 0.6101072");
        }
      }
    }
  }
}

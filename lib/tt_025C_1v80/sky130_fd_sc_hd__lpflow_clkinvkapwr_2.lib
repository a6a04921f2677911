/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_025C_1v80__driver") {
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
      "0, 0.0002414322, 0.0004900139, 0.001156979, 0.002114316, 0.002965673, 0.00375622, 0.005238318, 0.006660823, 0.008087825, 0.009632841, 0.01147891, 0.01375622, 0.01551947, 0.01862183, 0.02262856, 0.02667175, 0.0297325, 0.04025349", \
      "0, 0.0006180665, 0.001254435, 0.002961865, 0.005412648, 0.007592122, 0.009615924, 0.01341009, 0.01705171, 0.02070483, 0.02466007, 0.02938601, 0.03521592, 0.03972985, 0.04767189, 0.05792912, 0.06827967, 0.07611521, 0.1030489", \
      "0, 0.001652653, 0.003257467, 0.007262201, 0.01259523, 0.01713128, 0.0212518, 0.02886294, 0.03612819, 0.04338748, 0.05096348, 0.05921061, 0.0691518, 0.07607231, 0.08608966, 0.1056955, 0.1320202, 0.1471325, 0.1937836", \
      "0, 0.004710478, 0.008805101, 0.01800373, 0.02919131, 0.03826332, 0.04632003, 0.06095206, 0.07475832, 0.08846078, 0.1025482, 0.1175793, 0.13582, 0.1479682, 0.1646068, 0.1932237, 0.2373701, 0.2707972, 0.3601545", \
      "0, 0.01270797, 0.02234133, 0.04206687, 0.06450247, 0.08214261, 0.09758973, 0.1253478, 0.1513351, 0.177002, 0.2032932, 0.2314976, 0.2655897, 0.2878346, 0.3177227, 0.3672537, 0.4353855, 0.4935973, 0.6660153", \
      "0, 0.03172116, 0.0524975, 0.09223716, 0.1356205, 0.1691096, 0.198196, 0.250163, 0.2985918, 0.3463044, 0.3952055, 0.447808, 0.511196, 0.5521523, 0.6067179, 0.6957555, 0.8127778, 0.9076137, 1.219049", \
      "0, 0.04906716, 0.07900381, 0.1349274, 0.1951046, 0.2412786, 0.2812749, 0.3525997, 0.4189727, 0.4843145, 0.5512954, 0.6234458, 0.7102749, 0.7662075, 0.8405369, 0.9613105, 1.11819, 1.242247, 1.6579", \
      "0, 0.07431628, 0.1167619, 0.1946243, 0.2775401, 0.3408739, 0.3956462, 0.4931627, 0.5838231, 0.6730241, 0.7644752, 0.8630969, 0.9816462, 1.057854, 1.158946, 1.322735, 1.533829, 1.697806, 2.250874", \
      "0, 0.1108205, 0.1706749, 0.2787601, 0.3929767, 0.4799263, 0.5550231, 0.6885754, 0.8126463, 0.9346786, 1.05979, 1.194834, 1.357023, 1.461129, 1.599059, 1.822057, 2.107891, 2.327034, 3.06611", \
      "0, 0.163364, 0.2472426, 0.3971301, 0.5544926, 0.6740396, 0.7771444, 0.9604259, 1.130579, 1.297898, 1.469449, 1.654734, 1.877144, 2.019735, 2.208498, 2.513165, 2.902199, 3.197677, 4.191011", \
      "0, 0.2358398, 0.3520181, 0.5579759, 0.7733138, 0.9365979, 1.077352, 1.32736, 1.559385, 1.787493, 2.021385, 2.274128, 2.577352, 2.771612, 3.028591, 3.442972, 3.970601, 4.368698, 5.701726");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_fall";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0001881265, 0.0003879433, 0.000945797, 0.0017974, 0.002587824, 0.003340038, 0.004792682, 0.006261911, 0.007802817, 0.009423092, 0.0111934, 0.01334004, 0.01487818, 0.01728311, 0.02213431, 0.02656742, 0.02954512, 0.03910967", \
      "0, 0.000481604, 0.000993135, 0.00242124, 0.004601345, 0.006624829, 0.008550497, 0.01226927, 0.01603049, 0.01997521, 0.02412312, 0.02865511, 0.0341505, 0.03808815, 0.04424476, 0.05666384, 0.0680126, 0.07563551, 0.1001208", \
      "0, 0.001184071, 0.002394768, 0.005653772, 0.01041324, 0.01469733, 0.01870034, 0.02627464, 0.03371632, 0.04130637, 0.04910964, 0.05727932, 0.06660034, 0.07264006, 0.08106105, 0.09679911, 0.1283036, 0.1446172, 0.1894857", \
      "0, 0.003156536, 0.006182129, 0.01374716, 0.02402146, 0.03287713, 0.04096134, 0.05591926, 0.07022474, 0.08446816, 0.09888318, 0.1137677, 0.1304613, 0.1409596, 0.1550031, 0.1787008, 0.2180147, 0.2605163, 0.3520443", \
      "0, 0.008265372, 0.01555972, 0.03234399, 0.05360295, 0.07128644, 0.08715192, 0.1160712, 0.1432839, 0.1700071, 0.1968303, 0.2244098, 0.2551519, 0.2742734, 0.2995069, 0.3407177, 0.3968727, 0.4564708, 0.644307", \
      "0, 0.02057259, 0.03687873, 0.07180783, 0.1138318, 0.1479675, 0.1782637, 0.2329936, 0.2840314, 0.3337784, 0.3835084, 0.4345389, 0.4912637, 0.5263905, 0.5724548, 0.6466906, 0.7433988, 0.8260582, 1.15829", \
      "0, 0.032139, 0.05610209, 0.1059091, 0.1646726, 0.2120084, 0.2538587, 0.3292446, 0.3993388, 0.4674993, 0.5355465, 0.6053407, 0.6828587, 0.7307852, 0.7935444, 0.8942643, 1.024012, 1.129289, 1.557911", \
      "0, 0.04925733, 0.08385175, 0.1539356, 0.2353868, 0.3005982, 0.3581003, 0.4614453, 0.5573284, 0.6504096, 0.7432483, 0.8384403, 0.9441003, 1.009374, 1.094726, 1.23137, 1.406037, 1.543468, 2.092621", \
      "0, 0.0748668, 0.1243555, 0.2224669, 0.3351873, 0.4250025, 0.5040379, 0.6458509, 0.7772147, 0.9045796, 1.031523, 1.161658, 1.306038, 1.395168, 1.511611, 1.697682, 1.934262, 2.116718, 2.823109", \
      "0, 0.1123742, 0.1825523, 0.3195624, 0.4754335, 0.5991967, 0.7079427, 0.9028267, 1.083142, 1.257806, 1.431803, 1.610145, 1.807943, 1.929989, 2.089352, 2.343643, 2.665669, 2.910859, 3.828516", \
      "0, 0.1655616, 0.2636866, 0.4528795, 0.6667329, 0.8360931, 0.9847144, 1.25083, 1.496856, 1.735004, 1.972158, 2.215207, 2.484714, 2.650937, 2.867871, 3.213751, 3.650582, 3.980232, 5.177906");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    always_on : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A";
      value : 7.527572e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.008177398;
    }
    cell_leakage_power : 0.004126337;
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
      capacitance : 0.004610856;
      rise_capacitance : 0.005199058;
      fall_capacitance : 0.004022653;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.3762;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        /* simulated at no side input */
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "0.01820846, 0.02397831, 0.03227657, 0.05038665, 0.06671225, 0.09133124, 0.128517, 0.1847271, 0.2697344, 0.3983085, 0.8870159", \
            "0.02469326, 0.0316652, 0.04135063, 0.06067279, 0.07729878, 0.101986, 0.1392121, 0.1954497, 0.2804738, 0.4090612, 0.8977855", \
            "0.03160504, 0.03954052, 0.05005274, 0.07090342, 0.08861723, 0.1141779, 0.1518279, 0.2081069, 0.293161, 0.421761, 0.9105136", \
            "0.04197324, 0.05225207, 0.06504958, 0.0886233, 0.107392, 0.1342091, 0.1730109, 0.2303777, 0.3156896, 0.4443202, 0.9330872", \
            "0.05650584, 0.070927, 0.08821178, 0.1177711, 0.1398967, 0.1698564, 0.2112242, 0.2702739, 0.3572466, 0.4868338, 0.9756298", \
            "0.07609282, 0.09650288, 0.1207567, 0.1610619, 0.1895762, 0.2262561, 0.2744934, 0.3397439, 0.4310996, 0.5633135, 1.054616", \
            "0.0885375, 0.1128128, 0.1417401, 0.1896576, 0.2230351, 0.265048, 0.3189949, 0.3901371, 0.4867286, 0.6228186, 1.117858", \
            "0.1030521, 0.1316418, 0.1661082, 0.222913, 0.2626068, 0.3115643, 0.3730095, 0.4519826, 0.5567877, 0.6999422, 1.202202", \
            "0.1204325, 0.1538751, 0.1946807, 0.2623376, 0.3094079, 0.3676387, 0.4390677, 0.5287513, 0.644359, 0.7986285, 1.315175", \
            "0.1414184, 0.1804024, 0.2283864, 0.3090102, 0.3649617, 0.4341611, 0.519019, 0.6229466, 0.7537802, 0.9233005, 1.466987", \
            "0.166329, 0.2114682, 0.2673682, 0.3624605, 0.4291222, 0.5110091, 0.6116417, 0.7342115, 0.8846864, 1.075003, 1.658933");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "0.02102397, 0.02754283, 0.03710342, 0.05801966, 0.07679322, 0.1050608, 0.1477234, 0.2121916, 0.3096678, 0.4570917, 1.01743", \
            "0.02604617, 0.03393728, 0.04474534, 0.06658541, 0.08561292, 0.1139898, 0.1567388, 0.2212671, 0.3187886, 0.4662416, 1.026614", \
            "0.03089634, 0.03969118, 0.05168158, 0.07564002, 0.09570062, 0.124757, 0.1677614, 0.232362, 0.3299342, 0.4774243, 1.037839", \
            "0.0380438, 0.04910048, 0.06336702, 0.09028811, 0.1119245, 0.1426799, 0.1870224, 0.2524842, 0.3501636, 0.4976957, 1.058157", \
            "0.04694791, 0.0616419, 0.08030954, 0.1134432, 0.1387637, 0.1731473, 0.2207665, 0.2886844, 0.3881708, 0.5363231, 1.096789", \
            "0.05624549, 0.07640505, 0.1014275, 0.1450347, 0.1769581, 0.2186139, 0.2739164, 0.3492204, 0.4544356, 0.6060515, 1.168607", \
            "0.06065314, 0.08418104, 0.1135402, 0.164027, 0.2009587, 0.2481846, 0.3096278, 0.3912444, 0.502649, 0.6594149, 1.226294", \
            "0.06425042, 0.09176042, 0.1259652, 0.1849296, 0.2273884, 0.2818867, 0.3512462, 0.4415178, 0.561835, 0.7268123, 1.303243", \
            "0.06655051, 0.09870833, 0.1385761, 0.2075457, 0.2569759, 0.319731, 0.3996572, 0.5012444, 0.6337584, 0.8113043, 1.405639", \
            "0.06673331, 0.1042187, 0.1508562, 0.2312485, 0.2892344, 0.3621506, 0.454395, 0.5711266, 0.7197446, 0.9142631, 1.540938", \
            "0.06372576, 0.107143, 0.1613677, 0.2548393, 0.322331, 0.4076424, 0.5141483, 0.6487335, 0.8181947, 1.035036, 1.707382");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "0.01178944, 0.01838262, 0.02912183, 0.05437783, 0.07754489, 0.1126773, 0.1658185, 0.246209, 0.3678228, 0.5517851, 1.251115", \
            "0.01457333, 0.02175345, 0.03241316, 0.05640596, 0.07871477, 0.1131545, 0.1659363, 0.246211, 0.367825, 0.5517954, 1.251127", \
            "0.01782568, 0.02469961, 0.03530473, 0.0599312, 0.08212461, 0.1159643, 0.1676632, 0.2469007, 0.3679039, 0.5517981, 1.251114", \
            "0.02442242, 0.03174959, 0.0422839, 0.0657992, 0.08737759, 0.1206397, 0.1717251, 0.2498382, 0.3696833, 0.5523755, 1.251131", \
            "0.03560059, 0.04451761, 0.05625987, 0.08010178, 0.1010011, 0.1327201, 0.1815184, 0.2575861, 0.3749294, 0.5555493, 1.251271", \
            "0.05248276, 0.0647604, 0.0797501, 0.1065967, 0.1283897, 0.1600996, 0.2073986, 0.2796131, 0.392161, 0.5672732, 1.254789", \
            "0.06390665, 0.07860858, 0.09629176, 0.1264012, 0.1496191, 0.1821449, 0.2296707, 0.301118, 0.4104748, 0.5818674, 1.259701", \
            "0.07760203, 0.09539281, 0.1163119, 0.151371, 0.17677, 0.211338, 0.259904, 0.3312183, 0.4392209, 0.605573, 1.271083", \
            "0.09445659, 0.1157712, 0.1409949, 0.1824387, 0.2115707, 0.2492428, 0.3006351, 0.3733073, 0.4807333, 0.644193, 1.293981", \
            "0.1155367, 0.1407366, 0.1711994, 0.2206365, 0.2551642, 0.2980201, 0.353709, 0.4300937, 0.5391176, 0.7013941, 1.335753", \
            "0.1416029, 0.1708597, 0.2070759, 0.266506, 0.3073064, 0.3579224, 0.4205095, 0.5025708, 0.6158749, 0.7796594, 1.401507");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "0.01118156, 0.01831318, 0.02990836, 0.05670203, 0.08121086, 0.1182913, 0.1743864, 0.2592487, 0.3876239, 0.5818391, 1.320095", \
            "0.01394349, 0.02138475, 0.03241599, 0.05796805, 0.08182977, 0.1185387, 0.1744153, 0.2592502, 0.3876283, 0.5818387, 1.320095", \
            "0.01677434, 0.02436452, 0.0359782, 0.06180961, 0.08514272, 0.1207668, 0.1755452, 0.2596134, 0.3876293, 0.5818337, 1.320091", \
            "0.02280497, 0.03117451, 0.04296974, 0.06845751, 0.09147456, 0.1264141, 0.179979, 0.2623558, 0.3889086, 0.5820884, 1.32007", \
            "0.03267867, 0.04319028, 0.05672107, 0.08347012, 0.1063232, 0.1403427, 0.1919593, 0.2717906, 0.3949855, 0.5852048, 1.320094", \
            "0.04770626, 0.06150475, 0.07878619, 0.1099307, 0.1346581, 0.1696443, 0.2206768, 0.2976246, 0.4157878, 0.5995563, 1.323427", \
            "0.05794474, 0.07418487, 0.09387826, 0.1291048, 0.1556929, 0.1925438, 0.2448109, 0.321444, 0.4375641, 0.6171624, 1.329418", \
            "0.07052221, 0.08942512, 0.1124787, 0.1523808, 0.182126, 0.221586, 0.2763931, 0.3545336, 0.4699841, 0.6455784, 1.343594", \
            "0.0863004, 0.1082382, 0.1352042, 0.1809349, 0.2148479, 0.258718, 0.3171712, 0.3986524, 0.5156635, 0.6899464, 1.372334", \
            "0.1061368, 0.1318139, 0.1631166, 0.2166763, 0.2549359, 0.3050778, 0.3696138, 0.4562282, 0.5775553, 0.7528516, 1.421656", \
            "0.1306629, 0.1605275, 0.196887, 0.2592708, 0.3037788, 0.3601863, 0.4337362, 0.5283737, 0.6566551, 0.8374794, 1.499792");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "0.01621742, 0.02006874, 0.02580896, 0.03852658, 0.04999052, 0.06727934, 0.09339117, 0.1328609, 0.1925479, 0.2828264, 0.6259788", \
            "0.01579573, 0.01958609, 0.02538725, 0.03824011, 0.04977021, 0.06711418, 0.09327034, 0.132775, 0.1924905, 0.2827872, 0.6259592", \
            "0.01560385, 0.01928443, 0.02503774, 0.03792757, 0.04950696, 0.06690503, 0.09311032, 0.132655, 0.1923999, 0.2827203, 0.6259266", \
            "0.01554072, 0.01911483, 0.02477389, 0.03760328, 0.04919192, 0.06662441, 0.09287943, 0.1324751, 0.1922644, 0.2826184, 0.6258617", \
            "0.01564071, 0.0191151, 0.0246698, 0.03737509, 0.048917, 0.06633098, 0.09259824, 0.1322311, 0.1920685, 0.2824711, 0.6257805", \
            "0.01601729, 0.01938447, 0.02482149, 0.0373649, 0.04882031, 0.06615698, 0.09237074, 0.1319839, 0.1918345, 0.2822718, 0.6256663", \
            "0.01639207, 0.01969215, 0.0250575, 0.03749844, 0.04889464, 0.06617163, 0.09233142, 0.1319036, 0.1917327, 0.2821678, 0.6255939", \
            "0.01695694, 0.02017482, 0.02545497, 0.03777463, 0.04909892, 0.06630097, 0.09238737, 0.1318953, 0.1916774, 0.282087, 0.6255188", \
            "0.01780451, 0.02091708, 0.02609028, 0.03826032, 0.04949486, 0.06660065, 0.09258944, 0.1320052, 0.1917087, 0.2820619, 0.6254547", \
            "0.01906112, 0.02203832, 0.02707294, 0.03905316, 0.05017421, 0.06715628, 0.09301584, 0.1323041, 0.1918904, 0.2821463, 0.62543", \
            "0.02085006, 0.02366104, 0.02851946, 0.04025958, 0.05123891, 0.06806581, 0.09375998, 0.1328793, 0.1923028, 0.2824125, 0.6254937");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002618679, 0.005992918, 0.01371496, 0.02074782, 0.03138705, 0.04748195, 0.07183012, 0.1086637, 0.1643852, 0.3762");
          values ( \
            "-0.004038028, -0.006996851, -0.01211694, -0.02435804, -0.0356652, -0.05283823, -0.07886958, -0.1182855, -0.1779371, -0.2681922, -0.6113167", \
            "-0.004841986, -0.007770904, -0.01274988, -0.02476083, -0.03595677, -0.05304104, -0.07900692, -0.1183787, -0.1779974, -0.2682347, -0.6113363", \
            "-0.005341589, -0.008372541, -0.01336805, -0.02526401, -0.03636492, -0.05335111, -0.07922856, -0.118528, -0.1780974, -0.2682974, -0.6113636", \
            "-0.005628081, -0.008794953, -0.01390461, -0.02583784, -0.03689305, -0.05380006, -0.0795838, -0.1187931, -0.1782832, -0.2684244, -0.6114163", \
            "-0.005696107, -0.008991541, -0.01424309, -0.02633451, -0.03743125, -0.0543306, -0.08005982, -0.1191857, -0.1785874, -0.2686458, -0.6115168", \
            "-0.005472405, -0.008895883, -0.01429393, -0.02659343, -0.03779732, -0.05477951, -0.08054568, -0.1196539, -0.1789964, -0.2689741, -0.6116971", \
            "-0.005179085, -0.00867879, -0.01416069, -0.02658236, -0.0378573, -0.05490927, -0.0807325, -0.1198731, -0.1792171, -0.2691726, -0.611821", \
            "-0.004698943, -0.008290335, -0.01386995, -0.02643128, -0.03778885, -0.05492648, -0.08083005, -0.1200333, -0.1794109, -0.2693685, -0.6119625", \
            "-0.003940069, -0.007647359, -0.013349, -0.02608077, -0.0375387, -0.05478256, -0.08079183, -0.12009, -0.1795389, -0.2695338, -0.6121141", \
            "-0.002776126, -0.006630115, -0.01248816, -0.02543724, -0.037022, -0.05440047, -0.08054676, -0.1199763, -0.1795391, -0.2696171, -0.6122508", \
            "-0.001083809, -0.005113589, -0.01116671, -0.02439105, -0.03613659, -0.05368571, -0.08000721, -0.1196095, -0.1793324, -0.2695452, -0.6123291");
        }
      }
    }
  }
}

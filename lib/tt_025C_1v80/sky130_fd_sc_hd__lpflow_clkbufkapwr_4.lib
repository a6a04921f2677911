/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    always_on : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A";
      value : 0.01089613;
    }
    leakage_power () {
      when : "A";
      value : 0.002942538;
    }
    cell_leakage_power : 0.006919335;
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
      capacitance : 0.001882808;
      rise_capacitance : 0.002055225;
      fall_capacitance : 0.001710392;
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
            "0.09077269, 0.09825051, 0.1084435, 0.1285265, 0.14537, 0.1700743, 0.207131, 0.2635559, 0.350034, 0.4828863, 1.001482", \
            "0.09962461, 0.1070964, 0.117277, 0.137335, 0.1541711, 0.1788774, 0.2159448, 0.2723808, 0.3588702, 0.4917298, 1.010349", \
            "0.1095942, 0.1171249, 0.1273481, 0.1474396, 0.1642874, 0.1890019, 0.2260818, 0.2825343, 0.3690359, 0.5019006, 1.020482", \
            "0.1256286, 0.1333159, 0.1436734, 0.1638878, 0.1807717, 0.205514, 0.2426166, 0.2991009, 0.3856255, 0.5185132, 1.037155", \
            "0.1517606, 0.1598783, 0.1706006, 0.1911734, 0.2081842, 0.2329937, 0.270136, 0.3266419, 0.4131987, 0.5461269, 1.064787", \
            "0.1883023, 0.1974331, 0.209087, 0.230566, 0.2479128, 0.2729307, 0.3101317, 0.3666598, 0.4532404, 0.5861946, 1.10488", \
            "0.2106699, 0.2206346, 0.2331473, 0.2555083, 0.2731847, 0.2984006, 0.3356689, 0.3921762, 0.4787498, 0.6117078, 1.130394", \
            "0.2349448, 0.2458812, 0.2595278, 0.2832404, 0.3014424, 0.3269922, 0.3643807, 0.4208639, 0.5073924, 0.6403393, 1.159087", \
            "0.2614732, 0.2735115, 0.2884843, 0.3139892, 0.332958, 0.3590368, 0.3966675, 0.4531492, 0.539588, 0.6724786, 1.191187", \
            "0.2892322, 0.3026311, 0.3193275, 0.3473581, 0.3675221, 0.3944347, 0.4324689, 0.488985, 0.57531, 0.7080871, 1.226709", \
            "0.3164758, 0.3312862, 0.349879, 0.3809814, 0.4029122, 0.4312361, 0.4700531, 0.5267368, 0.6128936, 0.745499, 1.263956");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.10819, 0.1155384, 0.1252401, 0.1432075, 0.1572963, 0.1768492, 0.2047351, 0.2457435, 0.3075945, 0.4021907, 0.7710965", \
            "0.1185104, 0.1258508, 0.1355417, 0.1535024, 0.1675971, 0.1871595, 0.2150552, 0.25607, 0.3179258, 0.4125313, 0.7815149", \
            "0.1302677, 0.1376473, 0.1473714, 0.1653657, 0.1794798, 0.1990649, 0.2269825, 0.2680142, 0.3298784, 0.4244797, 0.793441", \
            "0.1498234, 0.1572938, 0.1671053, 0.1852114, 0.1993949, 0.2190576, 0.2470518, 0.288146, 0.3500324, 0.4446333, 0.8135413", \
            "0.18483, 0.1925669, 0.2026446, 0.2210626, 0.2354109, 0.2552212, 0.2833371, 0.3245116, 0.386455, 0.4811136, 0.8500452", \
            "0.2401189, 0.2485883, 0.2594558, 0.278838, 0.2936673, 0.3139436, 0.342436, 0.3838556, 0.4459385, 0.5406225, 0.9095806", \
            "0.278004, 0.2870605, 0.2986353, 0.3189498, 0.3342259, 0.3548864, 0.3837019, 0.4253571, 0.4875282, 0.5822724, 0.9512176", \
            "0.3232812, 0.3330919, 0.3455936, 0.3672277, 0.3831626, 0.4044236, 0.4337333, 0.4756906, 0.5379831, 0.6327588, 1.001729", \
            "0.3775828, 0.3883417, 0.4020429, 0.4255125, 0.4424648, 0.4646339, 0.4946716, 0.5371003, 0.5995972, 0.694362, 1.063345", \
            "0.4420526, 0.4539018, 0.4690661, 0.4949943, 0.513456, 0.5370474, 0.5682177, 0.611412, 0.6742421, 0.7690126, 1.1379", \
            "0.5169452, 0.529905, 0.5466027, 0.5752276, 0.5955002, 0.6210289, 0.6538856, 0.698293, 0.7617306, 0.8565611, 1.22518");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02214056, 0.02797495, 0.03720125, 0.05876503, 0.07927445, 0.1115953, 0.1623952, 0.2416406, 0.364363, 0.5535786, 1.293138", \
            "0.02217896, 0.02801015, 0.03723191, 0.05879295, 0.07929476, 0.1116064, 0.1623979, 0.2416388, 0.3643593, 0.5535866, 1.293138", \
            "0.02263981, 0.02841123, 0.03756172, 0.05902109, 0.07945737, 0.1117033, 0.1624438, 0.2416538, 0.364367, 0.5535868, 1.293138", \
            "0.02353639, 0.02925117, 0.03830772, 0.05957889, 0.07988225, 0.1119927, 0.1626176, 0.241738, 0.3643963, 0.5535921, 1.293117", \
            "0.02588426, 0.03141035, 0.04018038, 0.06096509, 0.08095513, 0.1127431, 0.1630661, 0.2419832, 0.3645258, 0.5536532, 1.293137", \
            "0.03061468, 0.03607727, 0.0443873, 0.06415121, 0.08345098, 0.1145015, 0.1641933, 0.2426305, 0.3648809, 0.5538703, 1.29317", \
            "0.03435135, 0.03992325, 0.04802507, 0.06700992, 0.08570859, 0.1161188, 0.1652033, 0.2432058, 0.3652153, 0.554076, 1.293261", \
            "0.03862797, 0.04459168, 0.05279973, 0.07109839, 0.08904454, 0.1185349, 0.1667379, 0.2440567, 0.3656723, 0.5543817, 1.293436", \
            "0.04385042, 0.05023001, 0.05869914, 0.0764721, 0.09361455, 0.1219859, 0.169011, 0.245354, 0.3663387, 0.5547733, 1.29365", \
            "0.05039299, 0.05745272, 0.06649306, 0.08401389, 0.100211, 0.1270902, 0.1724066, 0.2472964, 0.3673218, 0.5553043, 1.293977", \
            "0.05773176, 0.06561679, 0.07555886, 0.09366141, 0.1092185, 0.1345483, 0.1776493, 0.2503642, 0.3688503, 0.55603, 1.294395");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02227215, 0.026998, 0.03380249, 0.04850511, 0.06177408, 0.08216711, 0.1140283, 0.1642499, 0.2432993, 0.3666833, 0.8523405", \
            "0.0222778, 0.0270091, 0.03382337, 0.04852875, 0.06179335, 0.0821824, 0.1140333, 0.1642544, 0.2432927, 0.3666813, 0.8523392", \
            "0.02260881, 0.02732933, 0.03411012, 0.04874197, 0.06195472, 0.08229109, 0.1141009, 0.1642886, 0.2433121, 0.366688, 0.8523421", \
            "0.02318547, 0.027913, 0.03468841, 0.04927677, 0.06244425, 0.08271123, 0.1144239, 0.1645046, 0.2434238, 0.3667331, 0.852342", \
            "0.02475998, 0.02948757, 0.03619087, 0.050571, 0.06356549, 0.08361466, 0.1150744, 0.164924, 0.2436841, 0.3668712, 0.8523725", \
            "0.0286166, 0.03348587, 0.04012583, 0.05407141, 0.06670458, 0.08626635, 0.1171558, 0.1663809, 0.2445252, 0.3673099, 0.8524383", \
            "0.03169014, 0.03677468, 0.04352406, 0.05720942, 0.0695017, 0.08864666, 0.1190459, 0.1677195, 0.2454197, 0.3678151, 0.8525784", \
            "0.03575078, 0.04114008, 0.04811057, 0.06162244, 0.07355193, 0.09214121, 0.1218159, 0.1697166, 0.246679, 0.36856, 0.8528624", \
            "0.04122126, 0.04696762, 0.05429271, 0.06786438, 0.079411, 0.09728477, 0.1259684, 0.1727387, 0.2485849, 0.3696588, 0.8532869", \
            "0.04787065, 0.05416407, 0.06218122, 0.07638618, 0.08774742, 0.1048616, 0.1322407, 0.1773518, 0.2515639, 0.3713074, 0.8539094", \
            "0.05542965, 0.06226616, 0.07107141, 0.08636123, 0.09799541, 0.1147148, 0.140892, 0.1840422, 0.2560305, 0.3738686, 0.8546508");
        }
      }
    }
  }
}

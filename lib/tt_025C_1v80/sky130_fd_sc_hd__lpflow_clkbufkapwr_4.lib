/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_025C_1v80__driver") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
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
      max_capacitance : 0.5745;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        /* simulated at no side input */
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911052, 0.007024089, 0.01694845, 0.02632692, 0.04089498, 0.06352432, 0.09867566, 0.1532781, 0.2380949, 0.5745");
          values ( \
            "0.09077269, 0.09856206, 0.1093712, 0.1310122, 0.1494445, 0.1768347, 0.2184519, 0.28254, 0.3817606, 0.5356617, 1.145633", \
            "0.09962461, 0.1074077, 0.1182034, 0.1398188, 0.158245, 0.1856386, 0.2272683, 0.2913687, 0.3905979, 0.5445068, 1.154466", \
            "0.1095942, 0.1174379, 0.1282772, 0.1499255, 0.1683628, 0.1957661, 0.2374089, 0.3015247, 0.4007663, 0.5546744, 1.164594", \
            "0.1256286, 0.1336343, 0.1446116, 0.1663809, 0.1848534, 0.2122822, 0.2539511, 0.3180985, 0.417362, 0.5712954, 1.181293", \
            "0.1517606, 0.1602109, 0.1715636, 0.1936935, 0.2122827, 0.239772, 0.2814761, 0.3456464, 0.4449472, 0.5989141, 1.208888", \
            "0.1883023, 0.1978015, 0.2101136, 0.2331509, 0.252063, 0.2797331, 0.3214748, 0.385669, 0.4849994, 0.6389902, 1.248983", \
            "0.2106699, 0.2210345, 0.2342348, 0.2581577, 0.2773848, 0.3052273, 0.3470134, 0.4111783, 0.5105098, 0.6645158, 1.274503", \
            "0.2349448, 0.2463198, 0.2607037, 0.2859918, 0.3057242, 0.3338623, 0.3757278, 0.4398538, 0.5391382, 0.693146, 1.30322", \
            "0.2614732, 0.2739938, 0.2897681, 0.3168867, 0.3373635, 0.3659845, 0.4080316, 0.4721182, 0.5713164, 0.7252725, 1.33531", \
            "0.2892322, 0.3031695, 0.320755, 0.3504803, 0.3721215, 0.4015064, 0.4438684, 0.5079305, 0.6070056, 0.7608605, 1.370821", \
            "0.3164758, 0.3318845, 0.3514696, 0.3844131, 0.4078273, 0.4385333, 0.4815416, 0.5456548, 0.6445314, 0.7982346, 1.408059");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911052, 0.007024089, 0.01694845, 0.02632692, 0.04089498, 0.06352432, 0.09867566, 0.1532781, 0.2380949, 0.5745");
          values ( \
            "0.1081901, 0.115841, 0.1261028, 0.1453362, 0.1605997, 0.1820365, 0.2130558, 0.259375, 0.3302012, 0.4397427, 0.8736087", \
            "0.1185104, 0.1261528, 0.1364039, 0.1556315, 0.1709017, 0.1923491, 0.2233783, 0.2697044, 0.3405356, 0.4500878, 0.8840672", \
            "0.1302677, 0.1379507, 0.1482358, 0.1674978, 0.1827886, 0.2042593, 0.2353094, 0.2816491, 0.3524881, 0.4620365, 0.8959815", \
            "0.1498234, 0.1576004, 0.1679761, 0.1873547, 0.2027183, 0.2242692, 0.2553954, 0.3017907, 0.3726422, 0.4821866, 0.9160411", \
            "0.18483, 0.1928832, 0.203535, 0.2232342, 0.2387648, 0.2604615, 0.2917049, 0.3381714, 0.4090813, 0.5186748, 0.9525482", \
            "0.2401189, 0.2489324, 0.2604058, 0.2810935, 0.2971139, 0.3192771, 0.3508718, 0.3975632, 0.4685797, 0.5781827, 1.012068", \
            "0.278004, 0.2874284, 0.2996421, 0.3212857, 0.3377528, 0.3602938, 0.3922038, 0.4391041, 0.5101847, 0.6198443, 1.053736", \
            "0.3232812, 0.3334901, 0.3466762, 0.3696809, 0.3868112, 0.4099492, 0.442329, 0.4894772, 0.5606598, 0.6703318, 1.104211", \
            "0.3775828, 0.3887785, 0.4032269, 0.4281436, 0.4463012, 0.4703336, 0.5034041, 0.5509651, 0.622288, 0.731934, 1.165824", \
            "0.4420526, 0.4543846, 0.4703777, 0.4978803, 0.5175851, 0.5430198, 0.5771673, 0.6254057, 0.6969524, 0.806566, 1.240383", \
            "0.5169452, 0.530435, 0.5480503, 0.578407, 0.6000062, 0.6273989, 0.6631718, 0.7125058, 0.7844987, 0.8940748, 1.327648");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911052, 0.007024089, 0.01694845, 0.02632692, 0.04089498, 0.06352432, 0.09867566, 0.1532781, 0.2380949, 0.5745");
          values ( \
            "0.02214056, 0.02823591, 0.03810627, 0.06168052, 0.08445971, 0.1207183, 0.1781803, 0.26851, 0.4095168, 0.6288152, 1.498692", \
            "0.02217896, 0.0282694, 0.038136, 0.06170693, 0.08447857, 0.1207265, 0.1781836, 0.2685108, 0.4095172, 0.628812, 1.498699", \
            "0.02263981, 0.02866964, 0.03846275, 0.06192402, 0.08462746, 0.1208107, 0.1782158, 0.2685175, 0.4095181, 0.628815, 1.498706", \
            "0.02353639, 0.02950625, 0.03919782, 0.06245833, 0.08502746, 0.1210757, 0.1783664, 0.2685882, 0.4095369, 0.6288179, 1.498692", \
            "0.02588426, 0.03165873, 0.04104652, 0.06379485, 0.08603649, 0.121755, 0.1787572, 0.2687981, 0.4096358, 0.6288629, 1.49871", \
            "0.03061468, 0.03631321, 0.04520287, 0.06686906, 0.08838612, 0.1233661, 0.1797526, 0.2693455, 0.4099488, 0.6290413, 1.498745", \
            "0.03435135, 0.0401587, 0.04881136, 0.06963127, 0.09052138, 0.1248454, 0.1806457, 0.2698386, 0.410243, 0.6292381, 1.498813", \
            "0.03862797, 0.04483798, 0.05357192, 0.07360635, 0.0936857, 0.1270588, 0.1819957, 0.2705589, 0.4106312, 0.629516, 1.498937", \
            "0.04385042, 0.05049047, 0.05947287, 0.07886932, 0.09805925, 0.1302559, 0.1840072, 0.2716595, 0.4111868, 0.6298681, 1.499134", \
            "0.05039299, 0.05773766, 0.06729471, 0.08629083, 0.1044036, 0.1349842, 0.1870223, 0.2733045, 0.4119993, 0.6303378, 1.499449", \
            "0.05773176, 0.0659345, 0.07642491, 0.09589261, 0.1131764, 0.1420034, 0.191714, 0.2758992, 0.4132321, 0.6309394, 1.499838");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911052, 0.007024089, 0.01694845, 0.02632692, 0.04089498, 0.06352432, 0.09867566, 0.1532781, 0.2380949, 0.5745");
          values ( \
            "0.02227215, 0.02719842, 0.03444592, 0.05041893, 0.06507313, 0.0878868, 0.1239717, 0.181451, 0.272629, 0.4159724, 0.9874563", \
            "0.0222778, 0.02721103, 0.03446695, 0.050443, 0.06509113, 0.08789488, 0.1239776, 0.1814519, 0.2726194, 0.4159742, 0.9874668", \
            "0.02260881, 0.02752923, 0.03474949, 0.0506481, 0.0652422, 0.08799657, 0.1240344, 0.1814797, 0.2726395, 0.4159753, 0.9874673", \
            "0.02318547, 0.02811438, 0.03532609, 0.05117504, 0.06572111, 0.08839826, 0.1243348, 0.181658, 0.2727294, 0.4159978, 0.9874663", \
            "0.02475998, 0.02968791, 0.03682057, 0.05244426, 0.06680295, 0.08924475, 0.1249239, 0.1820372, 0.2729406, 0.4161119, 0.9874696", \
            "0.0286166, 0.03368764, 0.04074091, 0.05588897, 0.06985508, 0.09178315, 0.1268637, 0.1833202, 0.2736497, 0.4164764, 0.9875509", \
            "0.03169014, 0.03698322, 0.04413738, 0.05897691, 0.07257824, 0.09406519, 0.12862, 0.1845413, 0.2744386, 0.4168762, 0.9876449", \
            "0.03575078, 0.04135832, 0.04873056, 0.06334096, 0.07653327, 0.09741493, 0.1312059, 0.1863435, 0.2755132, 0.4175115, 0.9878812", \
            "0.04122126, 0.04719962, 0.05493559, 0.06954104, 0.08227662, 0.1023614, 0.1350958, 0.1890493, 0.2771667, 0.4184363, 0.9882389", \
            "0.04787065, 0.05441985, 0.06287613, 0.07806867, 0.09051531, 0.1096993, 0.1409956, 0.19322, 0.2797343, 0.4198114, 0.9888077", \
            "0.05542965, 0.06254615, 0.07183335, 0.08812161, 0.1007481, 0.1193651, 0.1492404, 0.1993372, 0.2836105, 0.4219034, 0.9894841");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911052, 0.007024089, 0.01694845, 0.02632692, 0.04089498, 0.06352432, 0.09867566, 0.1532781, 0.2380949, 0.5745");
          values ( \
            "0.02138721, 0.02554519, 0.03258001, 0.04931159, 0.06490361, 0.08888845, 0.1258705, 0.1830635, 0.271695, 0.4092195, 0.9543291", \
            "0.02125471, 0.02540449, 0.03242291, 0.04912632, 0.06471216, 0.08870305, 0.1257007, 0.1829061, 0.2715479, 0.4090752, 0.9541842", \
            "0.02107797, 0.02520766, 0.0322009, 0.04886914, 0.064445, 0.08844083, 0.1254567, 0.1826873, 0.2713469, 0.4088857, 0.954001", \
            "0.02086285, 0.0249656, 0.03192307, 0.0485352, 0.06408564, 0.08807269, 0.1251037, 0.182365, 0.2710599, 0.40863, 0.9537724", \
            "0.02066804, 0.02472383, 0.03162403, 0.04815436, 0.06366568, 0.08763014, 0.1246661, 0.1819591, 0.2707006, 0.4083171, 0.9535243", \
            "0.02060613, 0.02459946, 0.03142681, 0.04785711, 0.06331783, 0.08724341, 0.1242652, 0.181575, 0.2703585, 0.4080278, 0.953326", \
            "0.02066439, 0.02462254, 0.03140968, 0.04778315, 0.06321335, 0.08711219, 0.1241173, 0.1814259, 0.2702243, 0.4079184, 0.9532728", \
            "0.02081139, 0.02472982, 0.03147294, 0.04778447, 0.06318099, 0.087049, 0.1240316, 0.1813321, 0.270139, 0.4078549, 0.9532669", \
            "0.02109109, 0.02496092, 0.03165411, 0.04789655, 0.06325501, 0.08708675, 0.1240399, 0.1813237, 0.2701305, 0.4078616, 0.9533223", \
            "0.02155238, 0.02536126, 0.03199808, 0.0481646, 0.06348035, 0.08727016, 0.1241867, 0.181445, 0.2702431, 0.4079829, 0.9534922", \
            "0.02225346, 0.02598479, 0.03255647, 0.04863954, 0.0639082, 0.08765076, 0.1245241, 0.1817489, 0.2705289, 0.4082687, 0.9538186");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911052, 0.007024089, 0.01694845, 0.02632692, 0.04089498, 0.06352432, 0.09867566, 0.1532781, 0.2380949, 0.5745");
          values ( \
            "0.02535507, 0.02178611, 0.01564659, 0.000466345, -0.01421995, -0.03735815, -0.07364365, -0.1303085, -0.2185685, -0.3558379, -0.9006667", \
            "0.02520994, 0.02162938, 0.01546997, 0.0002676568, -0.01441709, -0.0375461, -0.07381736, -0.1304717, -0.2187181, -0.3559808, -0.9008026", \
            "0.02503831, 0.02143603, 0.01524835, 1.644722e-05, -0.01466882, -0.0377858, -0.07403889, -0.1306743, -0.2189088, -0.3561594, -0.9009648", \
            "0.0248549, 0.02122627, 0.01499881, -0.0002901338, -0.01499005, -0.03810013, -0.07432998, -0.1309368, -0.2191461, -0.356378, -0.9011612", \
            "0.02469052, 0.02100903, 0.01471374, -0.0006670745, -0.01539653, -0.03850627, -0.07470461, -0.1312624, -0.2194214, -0.356612, -0.9013446", \
            "0.02465663, 0.02089548, 0.01450805, -0.00099682, -0.01577739, -0.03890786, -0.0750874, -0.1315941, -0.2196887, -0.3568178, -0.9014639", \
            "0.02473896, 0.02092434, 0.01447933, -0.001101589, -0.0159173, -0.03907001, -0.07525097, -0.1317383, -0.2198001, -0.3568932, -0.9014842", \
            "0.02493001, 0.02105007, 0.01453904, -0.001126738, -0.01598375, -0.0391673, -0.0753599, -0.1318363, -0.2198699, -0.3569278, -0.9014562", \
            "0.02528234, 0.02132026, 0.01473113, -0.001031644, -0.01593779, -0.03916226, -0.07537868, -0.1318558, -0.2198692, -0.3568949, -0.9013592", \
            "0.02584896, 0.02178403, 0.01510064, -0.000773551, -0.01573629, -0.03901102, -0.07526296, -0.1317533, -0.2197564, -0.356755, -0.9011537", \
            "0.02669048, 0.02250234, 0.01570525, -0.000297912, -0.015325, -0.0386588, -0.07495731, -0.1314738, -0.2194788, -0.3564588, -0.9007958");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002779811;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.002747384;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.004321656;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.004255324;
    }
    cell_leakage_power : 0.003526044;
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
      capacitance : 0.001327453;
      rise_capacitance : 0.001332733;
      fall_capacitance : 0.001322173;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002101934;
      rise_capacitance : 0.002225918;
      fall_capacitance : 0.00197795;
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
            "0.07914999, 0.09665649, 0.1166633, 0.1522482, 0.1794132, 0.2157672, 0.2645145, 0.3300127, 0.4181435, 0.5368271, 0.9123508", \
            "0.08686864, 0.1042602, 0.1242146, 0.1598225, 0.1870452, 0.223476, 0.2723155, 0.3378867, 0.4260858, 0.5448257, 0.9203469", \
            "0.09413336, 0.1114517, 0.131345, 0.1669242, 0.1941549, 0.230624, 0.2795227, 0.3451777, 0.4334578, 0.5522805, 0.9279618", \
            "0.105805, 0.1229978, 0.1428002, 0.17831, 0.2055364, 0.2420283, 0.2909834, 0.3567083, 0.4450668, 0.5639546, 0.9397446", \
            "0.1226167, 0.1396644, 0.1593633, 0.1947705, 0.2219603, 0.2584447, 0.3074198, 0.3732077, 0.4616463, 0.5806229, 0.9566545", \
            "0.1437931, 0.1607019, 0.180243, 0.2154711, 0.2425909, 0.279033, 0.3279883, 0.3938, 0.4822965, 0.6013568, 0.977499", \
            "0.1559161, 0.1727819, 0.1922172, 0.2273186, 0.2543813, 0.2907694, 0.3396902, 0.4054848, 0.4939988, 0.6130931, 0.9894446", \
            "0.1681734, 0.1851066, 0.2044513, 0.2393754, 0.266351, 0.302666, 0.3515309, 0.4172886, 0.505786, 0.6249067, 1.001398", \
            "0.17995, 0.197145, 0.216446, 0.2511896, 0.2780566, 0.3142559, 0.363026, 0.4287172, 0.5171622, 0.6362616, 1.012758", \
            "0.1899069, 0.2077635, 0.2271609, 0.2617189, 0.288445, 0.3245133, 0.3731601, 0.4387251, 0.5270829, 0.646122, 1.022521", \
            "0.1955376, 0.2147327, 0.2345827, 0.269067, 0.2956284, 0.3315172, 0.3799969, 0.4454259, 0.5336617, 0.6526018, 1.028988");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.1071251, 0.11498, 0.1227197, 0.1347299, 0.143033, 0.1534546, 0.1666672, 0.1836227, 0.2056752, 0.2347256, 0.3252852", \
            "0.1166026, 0.124458, 0.1322054, 0.1442325, 0.1525448, 0.1629761, 0.1761949, 0.1931585, 0.2152167, 0.2442748, 0.3348979", \
            "0.1277923, 0.1356843, 0.1434718, 0.1555579, 0.1639004, 0.1743585, 0.1875988, 0.2045807, 0.226646, 0.2557056, 0.3462885", \
            "0.1471532, 0.1551162, 0.1629699, 0.1751543, 0.1835597, 0.1940864, 0.2073943, 0.2244337, 0.2465512, 0.2756607, 0.3662602", \
            "0.1819555, 0.1901599, 0.1982167, 0.2106657, 0.2192232, 0.2299097, 0.2433672, 0.2605292, 0.2827422, 0.3119078, 0.4025833", \
            "0.2367179, 0.2455919, 0.2541789, 0.2672683, 0.2761778, 0.2872207, 0.3010365, 0.3185402, 0.3410262, 0.3703894, 0.4612875", \
            "0.2742999, 0.283721, 0.2927807, 0.3064408, 0.3156527, 0.327002, 0.3411021, 0.3588487, 0.3815491, 0.4110895, 0.5021555", \
            "0.3193151, 0.3294764, 0.3391886, 0.3536494, 0.363278, 0.3750317, 0.3895241, 0.4076393, 0.4306553, 0.4604193, 0.5516723", \
            "0.3735502, 0.3846737, 0.3952608, 0.4108574, 0.4210878, 0.4334322, 0.4484885, 0.4671199, 0.4905712, 0.5206483, 0.6121822", \
            "0.438683, 0.450904, 0.4625451, 0.4796297, 0.4907311, 0.5039549, 0.5198419, 0.5392224, 0.5633077, 0.5938662, 0.6858551", \
            "0.5156221, 0.5289786, 0.5417299, 0.5604414, 0.5725498, 0.5868672, 0.6038321, 0.6241998, 0.6491422, 0.6804009, 0.7730927");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.05057096, 0.07296217, 0.09917975, 0.1467551, 0.183551, 0.233143, 0.2999981, 0.3901389, 0.5117059, 0.6756457, 1.194957", \
            "0.05061085, 0.07298057, 0.09919007, 0.1467569, 0.1835494, 0.2331428, 0.2999961, 0.3901447, 0.5117056, 0.6756464, 1.194958", \
            "0.05072755, 0.07306717, 0.09925536, 0.1467951, 0.1835734, 0.2331555, 0.3000003, 0.3901442, 0.5117036, 0.6756339, 1.194948", \
            "0.05089998, 0.07318984, 0.09935588, 0.1468678, 0.1836476, 0.2332156, 0.300043, 0.3901654, 0.511721, 0.6756485, 1.19496", \
            "0.0513906, 0.07347172, 0.09957009, 0.1470636, 0.1838144, 0.2333564, 0.3001649, 0.3902542, 0.5117813, 0.6756845, 1.194956", \
            "0.05260283, 0.07416594, 0.09999302, 0.147348, 0.1840757, 0.2336163, 0.3004179, 0.3904866, 0.5119618, 0.6758274, 1.195024", \
            "0.05384211, 0.07486642, 0.1003949, 0.1475557, 0.1842496, 0.23378, 0.3005789, 0.3906395, 0.5121171, 0.675954, 1.195104", \
            "0.05594442, 0.07613373, 0.1011106, 0.1478844, 0.1844727, 0.2339575, 0.3007464, 0.3908133, 0.5122952, 0.6761223, 1.195219", \
            "0.05912571, 0.0782707, 0.1024183, 0.1484612, 0.1848383, 0.2342157, 0.3009519, 0.3910048, 0.5124721, 0.6763224, 1.195391", \
            "0.06380052, 0.08180929, 0.1047344, 0.1495626, 0.1855151, 0.2346165, 0.3012284, 0.3912448, 0.5126928, 0.6765236, 1.195602", \
            "0.07013748, 0.08729116, 0.1087818, 0.1516771, 0.1868192, 0.2353697, 0.3016804, 0.3915659, 0.5129801, 0.6767755, 1.195809");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02451222, 0.02995106, 0.035939, 0.04635033, 0.05420498, 0.06467864, 0.07880909, 0.09797389, 0.1241583, 0.1600382, 0.2761521", \
            "0.02454752, 0.02998647, 0.03597267, 0.04637461, 0.05422306, 0.06471103, 0.07881819, 0.09795553, 0.1241518, 0.1599935, 0.2761655", \
            "0.02493031, 0.03034353, 0.03629765, 0.04664311, 0.05444494, 0.064893, 0.07895815, 0.09807332, 0.1242324, 0.160056, 0.2762227", \
            "0.02554948, 0.03093014, 0.03685351, 0.04715108, 0.05494022, 0.06535244, 0.07939702, 0.09845659, 0.1245635, 0.1603415, 0.2763405", \
            "0.02719668, 0.03250248, 0.03832717, 0.04848956, 0.05616904, 0.0664697, 0.08034992, 0.09928799, 0.1251609, 0.1608245, 0.2765917", \
            "0.0310387, 0.0362994, 0.04196672, 0.05180422, 0.05929354, 0.06936421, 0.08297411, 0.1015838, 0.1271132, 0.1623461, 0.2773349", \
            "0.03411812, 0.039443, 0.04505688, 0.05471118, 0.06203263, 0.07187995, 0.08524066, 0.1035746, 0.1288209, 0.1637233, 0.2781081", \
            "0.03816543, 0.04366656, 0.04928671, 0.05872282, 0.06583283, 0.07541039, 0.08846618, 0.1064093, 0.1312028, 0.1656121, 0.2791889", \
            "0.0435391, 0.04932376, 0.055056, 0.06435478, 0.07124297, 0.08049051, 0.09308122, 0.1104613, 0.134658, 0.1684069, 0.2807652", \
            "0.04983072, 0.05611515, 0.06223723, 0.07177013, 0.07857185, 0.08754405, 0.09967299, 0.1163783, 0.1396925, 0.1725414, 0.2829413", \
            "0.05680387, 0.06362153, 0.0702334, 0.08028562, 0.08721133, 0.09607478, 0.1078562, 0.1239387, 0.1463784, 0.1781189, 0.2861472");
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
            "0.06195707, 0.07915392, 0.09877852, 0.1338354, 0.1607341, 0.196849, 0.2454039, 0.3107534, 0.3987695, 0.5173772, 0.8928412", \
            "0.06901946, 0.08633232, 0.1060744, 0.1413749, 0.1684358, 0.2047244, 0.2534504, 0.3189587, 0.4071189, 0.5258467, 0.9014919", \
            "0.07684578, 0.09448664, 0.1144978, 0.1500529, 0.1771785, 0.2135556, 0.2623979, 0.3280502, 0.416344, 0.5352081, 0.9110813", \
            "0.09097805, 0.1091556, 0.1295737, 0.1655229, 0.192916, 0.2295515, 0.2785957, 0.3443282, 0.4327447, 0.5517544, 0.9279043", \
            "0.1140738, 0.1343963, 0.1563755, 0.193999, 0.2221152, 0.2592322, 0.3086859, 0.3748826, 0.4636627, 0.5827803, 0.9592125", \
            "0.1488045, 0.1736005, 0.1992637, 0.2413734, 0.2717655, 0.3112692, 0.3626253, 0.4302997, 0.5199832, 0.6399773, 1.017215", \
            "0.1716519, 0.2003298, 0.2291572, 0.2751443, 0.3077492, 0.3493505, 0.4030224, 0.4726197, 0.5640619, 0.6849908, 1.063645", \
            "0.1985456, 0.2319009, 0.2651562, 0.3166856, 0.3523637, 0.3971539, 0.4540178, 0.526844, 0.6211084, 0.7446128, 1.125688", \
            "0.2309651, 0.270031, 0.3086154, 0.3678956, 0.4079438, 0.457289, 0.5187913, 0.5963719, 0.6951905, 0.8228577, 1.209809", \
            "0.2709675, 0.3166577, 0.3616484, 0.4302249, 0.4763052, 0.5322438, 0.6003578, 0.6846752, 0.7903338, 0.9244322, 1.322665", \
            "0.3205043, 0.3730643, 0.4252491, 0.5045577, 0.5575807, 0.6217874, 0.699207, 0.7927574, 0.9078381, 1.051348, 1.466871");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02080669, 0.02519519, 0.03011046, 0.03870053, 0.04522744, 0.05394221, 0.06560322, 0.08124024, 0.1022465, 0.1305043, 0.2198113", \
            "0.02763873, 0.03277228, 0.03825024, 0.04741721, 0.05413298, 0.06297781, 0.07474573, 0.09039304, 0.111387, 0.1396372, 0.2289341", \
            "0.03386603, 0.03957309, 0.0456104, 0.05575997, 0.06311786, 0.0726328, 0.08505324, 0.1012334, 0.1225656, 0.1509694, 0.2402317", \
            "0.04317539, 0.05018969, 0.05747406, 0.06921704, 0.07750656, 0.0880377, 0.1014894, 0.1186947, 0.1411384, 0.1704298, 0.2607937", \
            "0.05487512, 0.06419936, 0.07380032, 0.08884473, 0.09914355, 0.1119189, 0.1277858, 0.1475325, 0.1724748, 0.2040342, 0.2978998", \
            "0.06766339, 0.08039301, 0.09331797, 0.1134043, 0.1271488, 0.1439333, 0.1642272, 0.1888305, 0.2188852, 0.255927, 0.3600977", \
            "0.07368662, 0.08863385, 0.1038699, 0.1275212, 0.1434278, 0.1628536, 0.1864517, 0.2148242, 0.2488554, 0.2901695, 0.4035305", \
            "0.07861628, 0.0961192, 0.1139941, 0.1418496, 0.1606258, 0.1832912, 0.2105258, 0.2434184, 0.2827996, 0.3296737, 0.4553632", \
            "0.08137865, 0.1020849, 0.1231208, 0.1558509, 0.1779898, 0.2047636, 0.2368099, 0.2748911, 0.3205203, 0.3749489, 0.5169046", \
            "0.08038618, 0.1048983, 0.1298454, 0.1685079, 0.1945413, 0.2261138, 0.2639915, 0.3090098, 0.3621001, 0.4251516, 0.5887413", \
            "0.07359623, 0.1024854, 0.1319438, 0.1776759, 0.2084194, 0.2454674, 0.2899537, 0.3429675, 0.4055991, 0.4790611, 0.6683961");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.05061133, 0.07298179, 0.09918711, 0.1467562, 0.1835477, 0.233141, 0.2999978, 0.3901444, 0.5117025, 0.6756392, 1.194969", \
            "0.05151741, 0.07347135, 0.09944529, 0.1468184, 0.183559, 0.233143, 0.299998, 0.3901435, 0.5117068, 0.6756432, 1.194972", \
            "0.05322967, 0.07513337, 0.1008417, 0.1477133, 0.184161, 0.2334652, 0.3001222, 0.3901499, 0.5117063, 0.6756397, 1.194962", \
            "0.05639262, 0.07788362, 0.1032609, 0.1497253, 0.1859026, 0.2348204, 0.3011098, 0.3908072, 0.5120135, 0.6756914, 1.194972", \
            "0.0644634, 0.08559613, 0.1102901, 0.1554317, 0.190763, 0.2389203, 0.3042885, 0.3930682, 0.513505, 0.6766889, 1.195067", \
            "0.08149287, 0.1024831, 0.1266276, 0.1706276, 0.2049425, 0.2514926, 0.3149414, 0.4017104, 0.5200773, 0.6810403, 1.196651", \
            "0.09515045, 0.1165726, 0.1409119, 0.1844359, 0.2182846, 0.2640401, 0.3265245, 0.4116394, 0.5281599, 0.687473, 1.199203", \
            "0.1128683, 0.1353627, 0.1602356, 0.2040898, 0.2375031, 0.2827347, 0.3440111, 0.4279159, 0.5422116, 0.6988779, 1.205298", \
            "0.1352272, 0.1596564, 0.1860802, 0.2309838, 0.2647416, 0.3098268, 0.3703572, 0.4525986, 0.56516, 0.7187917, 1.218236", \
            "0.1628454, 0.1898091, 0.2188124, 0.266751, 0.3015598, 0.3472912, 0.4081406, 0.4894725, 0.6000222, 0.7510673, 1.241295", \
            "0.1949404, 0.2254927, 0.2578175, 0.310756, 0.3482893, 0.396018, 0.4581998, 0.5403379, 0.649908, 0.7986429, 1.279897");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.015121, 0.0199926, 0.02572296, 0.03624157, 0.0444529, 0.05554065, 0.07051932, 0.0908181, 0.1182024, 0.1551429, 0.2722745", \
            "0.01819569, 0.02321252, 0.02880858, 0.03876241, 0.04653344, 0.05709881, 0.0715608, 0.0913951, 0.1184901, 0.1552667, 0.2722633", \
            "0.02090354, 0.02609048, 0.03204882, 0.04246369, 0.05043467, 0.06102486, 0.07531616, 0.09464066, 0.1208795, 0.1568559, 0.2726721", \
            "0.02703097, 0.03269525, 0.03883946, 0.04933397, 0.05724998, 0.0677485, 0.08191009, 0.1009458, 0.1267276, 0.161939, 0.2753368", \
            "0.03756738, 0.04452141, 0.05162958, 0.06331229, 0.07179822, 0.08266481, 0.09693055, 0.1156742, 0.1408748, 0.1747483, 0.2846526", \
            "0.05388468, 0.06290127, 0.07208729, 0.08660896, 0.09650415, 0.1088843, 0.1245162, 0.1446041, 0.1703851, 0.2042156, 0.3103723", \
            "0.06524667, 0.07591273, 0.08644512, 0.1028546, 0.1141833, 0.1280225, 0.144972, 0.1662423, 0.1934235, 0.2282012, 0.3344364", \
            "0.07919678, 0.09177457, 0.1041835, 0.1229838, 0.1356922, 0.1514326, 0.170624, 0.1938355, 0.2227703, 0.2594388, 0.3678461", \
            "0.09676812, 0.1115759, 0.1261848, 0.1483065, 0.1629569, 0.1805831, 0.2022768, 0.2287377, 0.2605645, 0.2998698, 0.4128552", \
            "0.1187463, 0.1365474, 0.1537417, 0.1797492, 0.1969765, 0.2175803, 0.2420615, 0.2718051, 0.3081236, 0.3517187, 0.472049", \
            "0.1454621, 0.1669166, 0.1875414, 0.2180405, 0.2381966, 0.2623198, 0.2909658, 0.3247921, 0.3653598, 0.414877, 0.5466162");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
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
            "0.01820846, 0.02385888, 0.03189572, 0.04925501, 0.06479916, 0.08813025, 0.1232076, 0.1759905, 0.2554499, 0.37509, 0.826571", \
            "0.02469326, 0.03151979, 0.04091776, 0.05950805, 0.07536619, 0.0987799, 0.1338978, 0.1867098, 0.2661874, 0.3858448, 0.8373426", \
            "0.03160505, 0.03937985, 0.04958108, 0.06964413, 0.08658568, 0.1108974, 0.1465043, 0.1993618, 0.2788701, 0.3985421, 0.8500613", \
            "0.04197324, 0.05205079, 0.06449505, 0.08725335, 0.105245, 0.1308047, 0.1675275, 0.2215211, 0.301395, 0.4210993, 0.8726339", \
            "0.05650584, 0.07064761, 0.08749088, 0.1161162, 0.1374279, 0.1661333, 0.2054651, 0.2612176, 0.3427116, 0.4635906, 0.915173", \
            "0.07609283, 0.09611052, 0.1197389, 0.1588982, 0.1864614, 0.2217658, 0.2679138, 0.3299686, 0.4161398, 0.5396196, 0.9941664", \
            "0.0885375, 0.1123437, 0.1405376, 0.1870729, 0.2194328, 0.2599785, 0.3117587, 0.3795674, 0.4709919, 0.5987295, 1.057364", \
            "0.1030521, 0.1310862, 0.1646687, 0.2198455, 0.2583286, 0.3056947, 0.3648532, 0.4404718, 0.5399771, 0.6748012, 1.14104", \
            "0.1204325, 0.1532214, 0.1929675, 0.258715, 0.3043214, 0.360702, 0.4296448, 0.5157294, 0.6259947, 0.7720833, 1.253429", \
            "0.1414184, 0.1796388, 0.2263604, 0.3046677, 0.3589416, 0.425897, 0.5079443, 0.6079928, 0.7331769, 0.8941716, 1.40373", \
            "0.166329, 0.2105805, 0.264998, 0.3573051, 0.4219439, 0.5012456, 0.5984803, 0.716817, 0.861261, 1.042741, 1.5922");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.02102397, 0.02740461, 0.03666124, 0.05671642, 0.0745948, 0.1013865, 0.1416336, 0.2021713, 0.2932887, 0.4304725, 0.9481196", \
            "0.02604617, 0.03377432, 0.04426107, 0.06525095, 0.08340229, 0.110305, 0.1506403, 0.2112405, 0.302404, 0.4396182, 0.9573022", \
            "0.03089634, 0.03951036, 0.05114201, 0.07420694, 0.09339849, 0.1210133, 0.1616534, 0.2223268, 0.3135456, 0.4507956, 0.9685274", \
            "0.0380438, 0.04888159, 0.06274372, 0.08871393, 0.1094686, 0.138765, 0.1807777, 0.2423809, 0.3337659, 0.4710604, 0.9888441", \
            "0.04694791, 0.06135028, 0.07950855, 0.1115773, 0.1359372, 0.1688375, 0.2141382, 0.2783099, 0.3715588, 0.5096879, 1.027473", \
            "0.05624549, 0.07600809, 0.100367, 0.1426116, 0.1734478, 0.2134966, 0.2663998, 0.3379843, 0.437173, 0.5789498, 1.099309", \
            "0.06065314, 0.08371661, 0.1122935, 0.1612303, 0.1969167, 0.2424276, 0.3013279, 0.3791078, 0.4846103, 0.6317722, 1.157007", \
            "0.06425042, 0.0912209, 0.1245073, 0.1817054, 0.2227265, 0.2752935, 0.3419553, 0.4282213, 0.5424216, 0.6978903, 1.233221", \
            "0.06655051, 0.09807576, 0.1368802, 0.2037609, 0.2516082, 0.3121114, 0.3890653, 0.4864204, 0.6126448, 0.7804693, 1.33491", \
            "0.06673331, 0.1034802, 0.1488751, 0.2268201, 0.282927, 0.3533985, 0.4421274, 0.5543099, 0.6963052, 0.8809767, 1.467829", \
            "0.06372576, 0.1062861, 0.1590599, 0.2497043, 0.3149705, 0.397384, 0.5000779, 0.6292824, 0.7917615, 0.9981703, 1.630924");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01178944, 0.01823716, 0.02860325, 0.05278018, 0.07481909, 0.1081049, 0.1582285, 0.2337088, 0.3473805, 0.5185757, 1.164632", \
            "0.01457333, 0.02159835, 0.03191923, 0.05488544, 0.07607532, 0.10864, 0.1583817, 0.2337077, 0.3473861, 0.5185728, 1.164632", \
            "0.01782568, 0.02454555, 0.03479525, 0.0583917, 0.07951312, 0.1115463, 0.160242, 0.2345233, 0.3475276, 0.518567, 1.164624", \
            "0.02442242, 0.03159459, 0.0417865, 0.06429845, 0.08483208, 0.1162847, 0.1643761, 0.2376277, 0.3494675, 0.5193085, 1.164631", \
            "0.03560059, 0.04434151, 0.05573119, 0.07863256, 0.09854692, 0.1285864, 0.1744668, 0.2456585, 0.3550793, 0.5227278, 1.164924", \
            "0.05248276, 0.06452096, 0.0791178, 0.1050189, 0.1259121, 0.1560116, 0.2006111, 0.2682881, 0.372956, 0.5353788, 1.168876", \
            "0.06390665, 0.07832539, 0.09554762, 0.1246982, 0.1469736, 0.1780056, 0.2229881, 0.2899846, 0.3919151, 0.5505445, 1.174419", \
            "0.07760203, 0.0950523, 0.1154331, 0.1494691, 0.1739281, 0.2069747, 0.2530645, 0.3202085, 0.421085, 0.5751234, 1.187133", \
            "0.09445659, 0.1153597, 0.1399534, 0.1801946, 0.2084222, 0.2445793, 0.2935248, 0.3621175, 0.4626336, 0.6145052, 1.211888", \
            "0.1155367, 0.1402441, 0.1699333, 0.2179721, 0.2514366, 0.2928718, 0.3461676, 0.4186244, 0.5209616, 0.6719327, 1.255059", \
            "0.1416029, 0.1702812, 0.2055562, 0.2633573, 0.3028908, 0.351881, 0.4121675, 0.4903702, 0.5974615, 0.7504334, 1.323397");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01118156, 0.01815484, 0.02935676, 0.05501244, 0.07833381, 0.1134662, 0.1663747, 0.2460543, 0.3660525, 0.5467648, 1.22876", \
            "0.01394349, 0.02122681, 0.03189388, 0.0563336, 0.07900503, 0.1137427, 0.1664214, 0.2460548, 0.3660546, 0.5467683, 1.228756", \
            "0.01677434, 0.0241985, 0.03543631, 0.06019957, 0.08239846, 0.1160969, 0.1676736, 0.2464883, 0.3660717, 0.5467683, 1.228777", \
            "0.02280497, 0.03100102, 0.04242997, 0.06686604, 0.08878465, 0.1218352, 0.1723003, 0.2494682, 0.3675401, 0.5471341, 1.228773", \
            "0.03267867, 0.04298109, 0.0561193, 0.08186724, 0.1036773, 0.1359096, 0.1845511, 0.25927, 0.3740768, 0.5506065, 1.228843", \
            "0.04770626, 0.06123901, 0.07803865, 0.1081383, 0.1318242, 0.1651681, 0.2134352, 0.2856629, 0.3956788, 0.5661402, 1.232808", \
            "0.05794474, 0.07386976, 0.09303353, 0.1271411, 0.1526979, 0.1878694, 0.2374501, 0.3095229, 0.4179541, 0.584262, 1.239741", \
            "0.07052221, 0.08905556, 0.1115087, 0.1501325, 0.1788639, 0.2166693, 0.2687964, 0.3425536, 0.4504994, 0.6136436, 1.255281", \
            "0.0863004, 0.107809, 0.1340651, 0.1784022, 0.2111062, 0.2533807, 0.3091761, 0.3863927, 0.4963116, 0.6584276, 1.286143", \
            "0.1061368, 0.1313155, 0.1617856, 0.213761, 0.2507089, 0.2989645, 0.360922, 0.4432337, 0.557663, 0.7216182, 1.337285", \
            "0.1306629, 0.159945, 0.1953529, 0.2558547, 0.2989538, 0.3532711, 0.423925, 0.5143866, 0.6357248, 0.8054082, 1.417528");
        }
      }
    }
  }
}

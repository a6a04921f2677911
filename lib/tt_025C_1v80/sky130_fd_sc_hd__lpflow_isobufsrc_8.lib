/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.001328637;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.02195256;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008987598;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.02714855;
    }
    cell_leakage_power : 0.01485434;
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
      capacitance : 0.004086643;
      rise_capacitance : 0.004319745;
      fall_capacitance : 0.003853541;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0144698;
      rise_capacitance : 0.01488177;
      fall_capacitance : 0.01405784;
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
            "0.1264167, 0.1326336, 0.1426226, 0.1653525, 0.185942, 0.2170611, 0.2642837, 0.3362223, 0.4461387, 0.6143878, 1.267484", \
            "0.1352043, 0.1414038, 0.151367, 0.1740593, 0.1946392, 0.2257644, 0.2730109, 0.3449813, 0.4549368, 0.6232277, 1.276394", \
            "0.1445027, 0.1506958, 0.1606483, 0.1833213, 0.2038952, 0.2350282, 0.2822977, 0.3543009, 0.4642843, 0.632587, 1.285776", \
            "0.1594276, 0.1656162, 0.1755555, 0.1981959, 0.2187515, 0.2498784, 0.2971704, 0.3692237, 0.4792683, 0.647639, 1.300941", \
            "0.1827706, 0.1889738, 0.1989257, 0.2215641, 0.2421055, 0.2732215, 0.3205232, 0.3926215, 0.5027368, 0.6711782, 1.324491", \
            "0.2144326, 0.2207091, 0.2307428, 0.2534671, 0.2740325, 0.3051497, 0.352446, 0.424573, 0.5347549, 0.7032865, 1.356783", \
            "0.2333709, 0.2397226, 0.2498464, 0.2726839, 0.2932886, 0.3244205, 0.3717145, 0.4438395, 0.5540455, 0.7226295, 1.37625", \
            "0.2537362, 0.2601916, 0.2704458, 0.2934618, 0.3141414, 0.3453128, 0.3926077, 0.4647237, 0.574935, 0.743549, 1.397259", \
            "0.2752757, 0.2818901, 0.2923431, 0.3156359, 0.3364384, 0.3676824, 0.4149935, 0.4870947, 0.5972962, 0.7659198, 1.419723", \
            "0.2968087, 0.3036621, 0.3144234, 0.3381671, 0.3591871, 0.3905783, 0.4379352, 0.5100119, 0.6201881, 0.7888093, 1.442743", \
            "0.3164469, 0.3236251, 0.3348157, 0.3592186, 0.3805816, 0.4122327, 0.4597087, 0.5317829, 0.6419086, 0.8105033, 1.464478");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1310729, 0.1335564, 0.1373579, 0.1453297, 0.1519486, 0.1611932, 0.1740684, 0.19209, 0.2176615, 0.2546624, 0.3918604", \
            "0.1410661, 0.1435483, 0.1473511, 0.1553268, 0.1619476, 0.1711959, 0.1840712, 0.2020934, 0.2276627, 0.2646669, 0.4019207", \
            "0.1526781, 0.1551686, 0.1589827, 0.1669801, 0.1736156, 0.1828788, 0.1957713, 0.2138063, 0.2393843, 0.2763921, 0.4136066", \
            "0.1721483, 0.1746601, 0.1785077, 0.1865701, 0.1932535, 0.2025769, 0.2155372, 0.2336419, 0.2592845, 0.2963386, 0.433536", \
            "0.207288, 0.2098519, 0.2137758, 0.2219849, 0.2287754, 0.2382261, 0.2513221, 0.2695588, 0.2953192, 0.3324648, 0.4697817", \
            "0.2636572, 0.2663673, 0.2705052, 0.2791178, 0.2862029, 0.2960077, 0.3095072, 0.3281655, 0.3543051, 0.3917584, 0.5294003", \
            "0.3025882, 0.305434, 0.3097701, 0.3187581, 0.3261101, 0.3362265, 0.3500679, 0.3690789, 0.3955655, 0.4333156, 0.5712361", \
            "0.3492758, 0.3523041, 0.3569145, 0.366433, 0.3741659, 0.384742, 0.3990945, 0.4186391, 0.4456267, 0.4837699, 0.6221029", \
            "0.4054829, 0.4087548, 0.41373, 0.423983, 0.4322751, 0.4435312, 0.4586469, 0.4789636, 0.5066726, 0.5454176, 0.6843488", \
            "0.4724486, 0.4760335, 0.4814865, 0.4927213, 0.5017837, 0.5140157, 0.5302585, 0.5517444, 0.5805261, 0.6201683, 0.7600412", \
            "0.5503344, 0.554255, 0.5602245, 0.5725288, 0.5824554, 0.5958322, 0.6135001, 0.6365755, 0.6669078, 0.707864, 0.8491718");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.052274, 0.059702, 0.0720465, 0.1012995, 0.128605, 0.1706223, 0.2352275, 0.334454, 0.486732, 0.7203035, 1.628135", \
            "0.0522898, 0.05971707, 0.07206068, 0.1013103, 0.1286119, 0.1706274, 0.2352277, 0.3344552, 0.486732, 0.720307, 1.628135", \
            "0.0523783, 0.05979841, 0.07212998, 0.1013592, 0.128646, 0.1706468, 0.2352384, 0.3344563, 0.4867323, 0.7203016, 1.628134", \
            "0.05254326, 0.05995441, 0.07227015, 0.1014637, 0.1287283, 0.1707022, 0.2352675, 0.3344738, 0.4867352, 0.7203073, 1.628125", \
            "0.05295971, 0.0603432, 0.07261602, 0.1017284, 0.1289299, 0.1708405, 0.2353465, 0.3345147, 0.4867533, 0.7203168, 1.628136", \
            "0.05388177, 0.06121001, 0.07339711, 0.1023188, 0.1293862, 0.1711609, 0.235547, 0.3346266, 0.4868201, 0.7203539, 1.628134", \
            "0.05472316, 0.06200375, 0.07411235, 0.1028686, 0.1298173, 0.1714536, 0.2357263, 0.3347177, 0.4868779, 0.7203889, 1.628152", \
            "0.05588275, 0.06310807, 0.07511979, 0.1036642, 0.1304462, 0.1718987, 0.2359942, 0.3348601, 0.4869501, 0.7204422, 1.628179", \
            "0.05766322, 0.06479263, 0.07665192, 0.1048712, 0.1314085, 0.1725799, 0.2364058, 0.3350706, 0.4870521, 0.7205068, 1.628217", \
            "0.06037696, 0.06738297, 0.0790407, 0.1068073, 0.1329772, 0.1737096, 0.2371008, 0.3354179, 0.4871967, 0.720591, 1.628274", \
            "0.06413214, 0.07100277, 0.08243004, 0.1096488, 0.1353496, 0.1754888, 0.2382416, 0.3360151, 0.4874495, 0.7207003, 1.628341");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.0301318, 0.03224337, 0.03555522, 0.04287015, 0.04934794, 0.05901901, 0.0735625, 0.09567393, 0.1296504, 0.1823246, 0.3920182", \
            "0.03014329, 0.03225449, 0.0355684, 0.04288041, 0.04935528, 0.05902577, 0.0735664, 0.0956752, 0.1296699, 0.1823217, 0.3920144", \
            "0.03032157, 0.03242835, 0.03573076, 0.04302723, 0.0494888, 0.05913803, 0.07366036, 0.09574858, 0.1297146, 0.1823718, 0.3920005", \
            "0.03073241, 0.03284507, 0.03615517, 0.04344419, 0.04990383, 0.05953535, 0.07402598, 0.09608043, 0.1299982, 0.1825876, 0.3920693", \
            "0.0317821, 0.03390197, 0.03721026, 0.04447399, 0.05089182, 0.06045744, 0.07486059, 0.09679133, 0.1305516, 0.1830017, 0.3922048", \
            "0.03463039, 0.03677809, 0.04010341, 0.04733868, 0.05369178, 0.06314096, 0.077361, 0.0990278, 0.1324355, 0.1844503, 0.3928632", \
            "0.03716384, 0.03935364, 0.04271869, 0.04995164, 0.05624582, 0.06558062, 0.079612, 0.1010518, 0.1341776, 0.1858471, 0.3934577", \
            "0.04058805, 0.0428573, 0.04630512, 0.05360184, 0.05987176, 0.06910262, 0.0829306, 0.1040244, 0.1367258, 0.1878501, 0.3944065", \
            "0.04519593, 0.04759516, 0.05120512, 0.05869864, 0.06501116, 0.07416309, 0.08775526, 0.1084231, 0.1404904, 0.1908899, 0.3957883", \
            "0.05107089, 0.05368646, 0.05758366, 0.06551254, 0.0720249, 0.0812596, 0.09468374, 0.1148693, 0.1461029, 0.195387, 0.397896", \
            "0.05761259, 0.06048996, 0.06474817, 0.07328867, 0.08017431, 0.08974156, 0.1032956, 0.123236, 0.1537171, 0.2017662, 0.4009665");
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
            "0.04891216, 0.05524901, 0.06536548, 0.08817161, 0.1087319, 0.1397703, 0.1868757, 0.2586791, 0.3684607, 0.5365907, 1.189502", \
            "0.05582402, 0.06205432, 0.07215666, 0.09510708, 0.1159126, 0.1473176, 0.1948316, 0.2670173, 0.3771116, 0.5454789, 1.198685", \
            "0.0636772, 0.07017995, 0.08067271, 0.1042486, 0.1253081, 0.1569153, 0.2046028, 0.277079, 0.3874946, 0.5561457, 1.209762", \
            "0.07891096, 0.08591344, 0.09687204, 0.1210774, 0.142625, 0.1748328, 0.2232217, 0.2960309, 0.4066534, 0.5755943, 1.229739", \
            "0.1039085, 0.1121962, 0.1250149, 0.152179, 0.1754268, 0.209118, 0.2585234, 0.3324024, 0.4440579, 0.6131555, 1.267783", \
            "0.1406794, 0.1515046, 0.1676752, 0.201018, 0.2285094, 0.266903, 0.3211715, 0.3989076, 0.5125729, 0.6837666, 1.339046", \
            "0.1652838, 0.1777713, 0.1965407, 0.2345141, 0.2653172, 0.3077629, 0.3664069, 0.4486127, 0.5663252, 0.7391788, 1.396517", \
            "0.1952055, 0.2094334, 0.2309702, 0.2748243, 0.3097928, 0.3574675, 0.4222306, 0.5110363, 0.6350708, 0.8131005, 1.474732", \
            "0.2326539, 0.2488925, 0.2733822, 0.3237133, 0.3641696, 0.4184677, 0.4912473, 0.5891711, 0.7229946, 0.9099496, 1.581135", \
            "0.2801004, 0.2985411, 0.3265148, 0.3838647, 0.4303396, 0.4931643, 0.5761665, 0.6860731, 0.8331553, 1.034256, 1.724631", \
            "0.3394911, 0.3602341, 0.3918343, 0.4570692, 0.5098389, 0.5817352, 0.6774579, 0.8023716, 0.966649, 1.186048, 1.911934");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01659863, 0.0180386, 0.02022983, 0.02493432, 0.02908954, 0.03530194, 0.04468351, 0.0589838, 0.08085918, 0.114358, 0.2444464", \
            "0.02125874, 0.02307475, 0.02584628, 0.03164845, 0.03652502, 0.04343726, 0.05336423, 0.06796587, 0.08996189, 0.1234571, 0.253559", \
            "0.02534486, 0.02754988, 0.03083471, 0.03752951, 0.04303482, 0.05073623, 0.06173284, 0.07746932, 0.1004325, 0.1344621, 0.2646338", \
            "0.02999952, 0.03293092, 0.03729923, 0.04603379, 0.05290466, 0.06222813, 0.07492479, 0.09242443, 0.1170521, 0.1527299, 0.2846", \
            "0.03399124, 0.03807419, 0.04410286, 0.05598213, 0.0652615, 0.07767182, 0.09391877, 0.1153347, 0.1440753, 0.1836252, 0.3208926", \
            "0.03466637, 0.04034631, 0.04870721, 0.06520245, 0.0780837, 0.09500977, 0.116881, 0.1452573, 0.1816815, 0.2293566, 0.3821302", \
            "0.03213511, 0.03888371, 0.04882478, 0.06837239, 0.08355487, 0.1035758, 0.1293993, 0.1623091, 0.2046092, 0.2586538, 0.4251756", \
            "0.02630539, 0.03430931, 0.04610587, 0.06932047, 0.08729796, 0.1108571, 0.1413394, 0.180062, 0.2290018, 0.2914747, 0.4763083", \
            "0.01545263, 0.02494662, 0.03895218, 0.06654113, 0.08792136, 0.1158827, 0.1517946, 0.1975467, 0.2549898, 0.3273233, 0.5368456", \
            "-0.002854192, 0.008398537, 0.02501828, 0.05781355, 0.0832577, 0.1165563, 0.1592314, 0.2131988, 0.2811576, 0.3657472, 0.6070047", \
            "-0.03127126, -0.01794876, 0.001700202, 0.04048447, 0.07063484, 0.1101338, 0.160798, 0.2246759, 0.3045972, 0.4043739, 0.6839243");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.04918655, 0.0570086, 0.06988874, 0.09996236, 0.1277176, 0.170135, 0.2350269, 0.3344019, 0.4867205, 0.7203034, 1.628136", \
            "0.05061587, 0.05806021, 0.07048041, 0.1000602, 0.1277109, 0.1700458, 0.2349834, 0.3343924, 0.4867205, 0.7203028, 1.628135", \
            "0.05285678, 0.06065748, 0.07315621, 0.1025821, 0.1296255, 0.1711864, 0.2354034, 0.3344181, 0.4867138, 0.7203066, 1.628132", \
            "0.05734274, 0.06497052, 0.07746011, 0.1062863, 0.1331155, 0.1745832, 0.237987, 0.3360646, 0.4873421, 0.7202958, 1.628133", \
            "0.06799815, 0.07587283, 0.0887472, 0.117125, 0.1430503, 0.1827979, 0.2447449, 0.3411072, 0.4904681, 0.7220877, 1.628124", \
            "0.08633834, 0.09533205, 0.109218, 0.1392405, 0.1659275, 0.2051872, 0.2650264, 0.3573339, 0.5025106, 0.7292623, 1.62945", \
            "0.0996265, 0.1093896, 0.1244871, 0.1565698, 0.1838468, 0.2241626, 0.2838847, 0.3750496, 0.5166364, 0.7395225, 1.632341", \
            "0.1153764, 0.1265757, 0.143445, 0.1782851, 0.2074241, 0.2490584, 0.310066, 0.400942, 0.5401583, 0.7581862, 1.638553", \
            "0.1343589, 0.1471086, 0.1663639, 0.2054693, 0.237336, 0.2819104, 0.3450387, 0.4373642, 0.5760202, 0.7893033, 1.653902", \
            "0.1575154, 0.1718939, 0.1938142, 0.2387142, 0.2746386, 0.3235342, 0.3912155, 0.4866556, 0.626532, 0.838408, 1.684654", \
            "0.1850742, 0.2014226, 0.2261654, 0.2772239, 0.3184487, 0.3738494, 0.4480562, 0.5500748, 0.6941189, 0.9066791, 1.737413");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.008995373, 0.01041891, 0.01280941, 0.01854936, 0.02392691, 0.03229919, 0.04527769, 0.06528775, 0.0960831, 0.1433809, 0.327253", \
            "0.01119593, 0.01284417, 0.01552211, 0.02158949, 0.02699665, 0.03505271, 0.04744981, 0.06665858, 0.09671617, 0.1436094, 0.3272623", \
            "0.01402106, 0.01567204, 0.01834369, 0.02439735, 0.02997428, 0.03834276, 0.05105455, 0.07029983, 0.0998568, 0.1456358, 0.3274962", \
            "0.01955047, 0.02151022, 0.02453239, 0.03105306, 0.03677459, 0.04516641, 0.05773274, 0.07671268, 0.105831, 0.150811, 0.3296917", \
            "0.028951, 0.03143445, 0.03515104, 0.0430259, 0.04957395, 0.05875285, 0.07198091, 0.0912771, 0.1200247, 0.1638517, 0.3376384", \
            "0.04372335, 0.04709149, 0.05211375, 0.06218417, 0.07018165, 0.08131242, 0.09667562, 0.1177815, 0.1479908, 0.1921845, 0.3610411", \
            "0.05423211, 0.05820666, 0.06404164, 0.07574004, 0.08499818, 0.09738371, 0.1143344, 0.1375157, 0.169294, 0.2149135, 0.3835391", \
            "0.06726504, 0.07197646, 0.0788889, 0.09246803, 0.1031885, 0.1175052, 0.1363611, 0.1619507, 0.1966122, 0.2443789, 0.4151882", \
            "0.08379557, 0.08938172, 0.09757227, 0.1136026, 0.126018, 0.1425893, 0.1643714, 0.1927645, 0.2311707, 0.282886, 0.4590372", \
            "0.1048913, 0.1115174, 0.1212363, 0.1402399, 0.1549101, 0.174134, 0.1993545, 0.2321025, 0.2745819, 0.331981, 0.5174142", \
            "0.1312111, 0.1390309, 0.1505235, 0.1730085, 0.190343, 0.2129883, 0.2421503, 0.2799485, 0.3285736, 0.3917441, 0.5919713");
        }
      }
    }
  }
}

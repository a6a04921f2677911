/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_025C_1v80__driver") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.001303058;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.02190141;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008936439;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.02709739;
    }
    cell_leakage_power : 0.01480957;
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
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of A: rise_power 23.8 % against the kit at tt_025C_1v80 (gate 10 %) */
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
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 29.9 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 15.6 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.39380001;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      timing () {
        /* simulated at SLEEP=0 */
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.1264167, 0.1323093, 0.1415209, 0.1620527, 0.1803719, 0.2077444, 0.2487931, 0.310588, 0.4039017, 0.5451069, 1.083419", \
            "0.1352043, 0.1410803, 0.1502679, 0.1707627, 0.1890703, 0.2164445, 0.2575121, 0.3193356, 0.4126864, 0.553933, 1.092324", \
            "0.1445027, 0.1503726, 0.1595502, 0.180027, 0.1983271, 0.2257043, 0.2667898, 0.328645, 0.4220276, 0.563294, 1.101722", \
            "0.1594276, 0.1652935, 0.1744592, 0.1949053, 0.2131869, 0.240554, 0.2816538, 0.3435507, 0.436989, 0.5783171, 1.116825", \
            "0.1827706, 0.1886503, 0.1978285, 0.218276, 0.2365446, 0.2638979, 0.3050011, 0.3669306, 0.4604313, 0.6018315, 1.140374", \
            "0.2144326, 0.2203824, 0.2296384, 0.2501714, 0.2684672, 0.295829, 0.336923, 0.3988699, 0.4924242, 0.633908, 1.172645", \
            "0.2333709, 0.2393922, 0.2487337, 0.2693775, 0.2877167, 0.3150983, 0.356192, 0.4181347, 0.5117041, 0.6532287, 1.192102", \
            "0.2537362, 0.2598563, 0.2693205, 0.2901376, 0.3085546, 0.3359842, 0.3770884, 0.4390202, 0.5325892, 0.6741356, 1.213098", \
            "0.2752757, 0.2815472, 0.2911989, 0.3122825, 0.3308269, 0.3583409, 0.3994752, 0.4613973, 0.55495, 0.6965009, 1.235536", \
            "0.2968087, 0.3033077, 0.3132492, 0.334765, 0.3535295, 0.3812084, 0.4224135, 0.4843239, 0.577847, 0.719385, 1.258499", \
            "0.3164469, 0.323255, 0.333599, 0.3557424, 0.3748485, 0.4028073, 0.4441682, 0.5061047, 0.5995854, 0.7410848, 1.280209");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.131079, 0.1334318, 0.1369493, 0.1442213, 0.1502034, 0.1585027, 0.1699635, 0.1858291, 0.208028, 0.2396269, 0.3535446", \
            "0.1410677, 0.1434218, 0.1469418, 0.1542184, 0.1602027, 0.1685048, 0.1799677, 0.1958328, 0.2180305, 0.2496286, 0.3635989", \
            "0.1526783, 0.1550413, 0.1585727, 0.1658687, 0.1718663, 0.1801842, 0.1916625, 0.2075416, 0.2297491, 0.2613527, 0.3753154", \
            "0.1721483, 0.1745314, 0.1780937, 0.1854501, 0.1914936, 0.1998676, 0.2114093, 0.2273566, 0.2496283, 0.2812906, 0.3952494", \
            "0.207288, 0.2097211, 0.2133541, 0.2208452, 0.2269894, 0.2354815, 0.2471538, 0.2632327, 0.2856269, 0.3173801, 0.4314704", \
            "0.2636572, 0.2662285, 0.2700617, 0.2779259, 0.2843411, 0.2931663, 0.3052218, 0.3217119, 0.3444921, 0.376573, 0.4910349", \
            "0.3025882, 0.3052878, 0.309305, 0.3175187, 0.324182, 0.3333001, 0.3456827, 0.3625142, 0.3856389, 0.4180332, 0.5328693", \
            "0.3492758, 0.3521485, 0.3564199, 0.3651221, 0.3721416, 0.3816909, 0.3945596, 0.4119097, 0.4355402, 0.468366, 0.5836691", \
            "0.4054829, 0.4085868, 0.4131965, 0.4225732, 0.4301098, 0.4402952, 0.4538905, 0.4719977, 0.4963544, 0.5298079, 0.6458813", \
            "0.4724486, 0.4758502, 0.4809029, 0.4911784, 0.4994193, 0.5105076, 0.5251739, 0.5444206, 0.5698623, 0.6042613, 0.7214728", \
            "0.5503344, 0.5540542, 0.5595845, 0.5708385, 0.5798678, 0.5920005, 0.6079839, 0.6287539, 0.6557456, 0.6915192, 0.8104576");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.052274, 0.05930838, 0.07066541, 0.09698148, 0.1211669, 0.1579782, 0.2139636, 0.2990315, 0.4281649, 0.6240886, 1.37218", \
            "0.0522898, 0.059324, 0.07067908, 0.09699232, 0.1211744, 0.1579826, 0.2139648, 0.2990323, 0.4281652, 0.6240901, 1.372174", \
            "0.0523783, 0.05940528, 0.07075061, 0.09704319, 0.1212127, 0.1580065, 0.213978, 0.299036, 0.4281668, 0.6240882, 1.372176", \
            "0.05254326, 0.05956202, 0.07089228, 0.09715409, 0.1212999, 0.1580676, 0.2140133, 0.2990525, 0.4281729, 0.6240934, 1.372172", \
            "0.05295971, 0.05995183, 0.07124193, 0.09742781, 0.1215181, 0.1582238, 0.2141081, 0.2991089, 0.4282001, 0.6240999, 1.372185", \
            "0.05388177, 0.06082175, 0.07203303, 0.09804444, 0.1220059, 0.1585793, 0.2143387, 0.2992383, 0.4282756, 0.6241522, 1.37219", \
            "0.05472316, 0.06161888, 0.07275681, 0.09861542, 0.1224646, 0.1589071, 0.2145448, 0.2993541, 0.4283416, 0.6241944, 1.372204", \
            "0.05588275, 0.06272501, 0.07377473, 0.09944138, 0.1231361, 0.1593998, 0.2148606, 0.2995267, 0.4284295, 0.6242485, 1.372242", \
            "0.05766322, 0.06441502, 0.07532328, 0.1006919, 0.1241602, 0.1601548, 0.2153446, 0.2997901, 0.4285556, 0.6243287, 1.372283", \
            "0.06037696, 0.06701167, 0.07773477, 0.1026912, 0.1258226, 0.1614011, 0.2161601, 0.3002346, 0.4287554, 0.6244211, 1.372349", \
            "0.06413214, 0.07063858, 0.08114963, 0.1056123, 0.1283165, 0.1633405, 0.2174801, 0.3009811, 0.4290999, 0.6245633, 1.372424");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.03013167, 0.03213353, 0.0351936, 0.04182087, 0.0476055, 0.05613405, 0.06880207, 0.08779524, 0.116556, 0.1605598, 0.3323499", \
            "0.03014328, 0.03214616, 0.03520586, 0.04183208, 0.04761362, 0.05614274, 0.0688038, 0.0877958, 0.1165573, 0.1605509, 0.3323826", \
            "0.03032156, 0.03231816, 0.03537212, 0.04197923, 0.04775023, 0.05626057, 0.06890125, 0.0878658, 0.1166189, 0.1605993, 0.3323581", \
            "0.03073241, 0.0327365, 0.03579149, 0.04240312, 0.04816268, 0.0566591, 0.06927998, 0.08821343, 0.1169289, 0.1608329, 0.3324897", \
            "0.0317821, 0.03379267, 0.03685012, 0.04343648, 0.04916641, 0.05760525, 0.07014296, 0.08897093, 0.1175322, 0.161293, 0.3326995", \
            "0.03463039, 0.03666735, 0.03974309, 0.04630595, 0.0519836, 0.06032501, 0.07270067, 0.09129396, 0.1195452, 0.1629315, 0.3334561", \
            "0.03716384, 0.03924247, 0.04235387, 0.04892375, 0.05455569, 0.06280101, 0.07501347, 0.09339071, 0.121381, 0.1644296, 0.3342015", \
            "0.04058805, 0.04274107, 0.04593463, 0.0525736, 0.05819398, 0.06635027, 0.07840006, 0.09649066, 0.1240844, 0.1666515, 0.3352967", \
            "0.04519593, 0.04747302, 0.05081948, 0.05765432, 0.06333262, 0.07145449, 0.08330928, 0.1010444, 0.1280901, 0.1699574, 0.3370418", \
            "0.05107089, 0.05355449, 0.05717008, 0.06441931, 0.07030657, 0.07855046, 0.09032796, 0.1076644, 0.1340017, 0.1748822, 0.3396023", \
            "0.05761259, 0.06034405, 0.06429784, 0.07212325, 0.07836715, 0.08694753, 0.09893037, 0.1161625, 0.1419353, 0.1817738, 0.3434385");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.04891216, 0.05491881, 0.06425343, 0.08487105, 0.1031741, 0.1304782, 0.1714213, 0.233087, 0.3262685, 0.4673524, 1.005451", \
            "0.05582402, 0.06172799, 0.07103988, 0.09177582, 0.1102842, 0.137924, 0.1792615, 0.2413128, 0.3348205, 0.4761645, 1.014588", \
            "0.0636772, 0.06983935, 0.07951682, 0.1008507, 0.1196134, 0.1475048, 0.188966, 0.2512766, 0.3450955, 0.4867318, 1.025602", \
            "0.07891096, 0.0855505, 0.0957, 0.1175757, 0.1368532, 0.1652157, 0.2073932, 0.2702011, 0.3641734, 0.5060775, 1.045481", \
            "0.1039085, 0.1117699, 0.1236311, 0.1483329, 0.169285, 0.1991251, 0.242445, 0.3061716, 0.4013187, 0.5435827, 1.083407", \
            "0.1406794, 0.1509547, 0.1659484, 0.1964322, 0.221262, 0.255662, 0.3038614, 0.3716337, 0.4692633, 0.6134869, 1.154631", \
            "0.1652838, 0.1771357, 0.1945425, 0.2293055, 0.2572603, 0.2954329, 0.3476679, 0.4201491, 0.5218871, 0.6684707, 1.212136", \
            "0.1952055, 0.2087069, 0.2286706, 0.2688405, 0.3006792, 0.3437322, 0.4017062, 0.4802519, 0.5885845, 0.7410224, 1.289964", \
            "0.2326539, 0.2480648, 0.2707625, 0.3168125, 0.3536353, 0.4029343, 0.4683746, 0.5555608, 0.672988, 0.8345183, 1.394639", \
            "0.2801004, 0.297599, 0.323523, 0.3759793, 0.4182028, 0.4751623, 0.5502501, 0.6486704, 0.7788333, 0.9537793, 1.536294", \
            "0.3394911, 0.3591728, 0.3884466, 0.4481016, 0.4960392, 0.5610658, 0.6475439, 0.7600161, 0.9063439, 1.099175, 1.717386");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.01659863, 0.01796503, 0.0199937, 0.02426236, 0.02796992, 0.0334511, 0.04160496, 0.05388548, 0.07245112, 0.1005592, 0.207774", \
            "0.02125874, 0.02298183, 0.02554841, 0.03083848, 0.03523372, 0.04140782, 0.05016217, 0.06278811, 0.08154482, 0.1096666, 0.2168875", \
            "0.02534486, 0.02743877, 0.03048473, 0.03660636, 0.04158588, 0.04847644, 0.05820341, 0.07193904, 0.09172964, 0.120512, 0.2279551", \
            "0.02999952, 0.03278237, 0.03683569, 0.04485151, 0.05111467, 0.05954801, 0.07089998, 0.08634515, 0.1078022, 0.1382572, 0.2478509", \
            "0.03399124, 0.03786795, 0.04346614, 0.05438812, 0.06284833, 0.0741269, 0.08886409, 0.1080421, 0.1334435, 0.1677736, 0.2833188", \
            "0.03466637, 0.04005968, 0.04782561, 0.06297635, 0.07475516, 0.09020602, 0.1100686, 0.1356778, 0.1683965, 0.2105364, 0.341832", \
            "0.03213511, 0.03854316, 0.04777635, 0.0657485, 0.0796259, 0.09788693, 0.1214078, 0.1512007, 0.1892301, 0.2374649, 0.3818446", \
            "0.02630539, 0.03390537, 0.0448614, 0.06620205, 0.0826614, 0.1041579, 0.1318977, 0.1670849, 0.2111891, 0.2671392, 0.429142", \
            "0.01545263, 0.02446719, 0.03747428, 0.06283386, 0.08240642, 0.1079587, 0.1406652, 0.1822013, 0.2342621, 0.2990929, 0.4843953", \
            "-0.002854192, 0.007830091, 0.02326317, 0.05340391, 0.07669269, 0.1071182, 0.1460534, 0.1950847, 0.2566138, 0.3330313, 0.5475032", \
            "-0.03127126, -0.01862164, -0.0003727658, 0.0352634, 0.06285211, 0.09893387, 0.1451481, 0.2033204, 0.2757021, 0.3657694, 0.6150003");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.04918655, 0.05659578, 0.06845543, 0.09555027, 0.1201769, 0.1573947, 0.2136953, 0.2989467, 0.4281516, 0.6240895, 1.372175", \
            "0.05061587, 0.05766466, 0.06909005, 0.0956857, 0.1201901, 0.1573229, 0.2136326, 0.2989292, 0.4281457, 0.6240904, 1.372185", \
            "0.05285678, 0.06025779, 0.07175961, 0.09828907, 0.1222695, 0.1586675, 0.2142381, 0.2990597, 0.4281262, 0.6240885, 1.372173", \
            "0.05734274, 0.06456307, 0.07611236, 0.1020247, 0.1258025, 0.1620689, 0.2171003, 0.3009622, 0.4290707, 0.62422, 1.372184", \
            "0.06799815, 0.07545791, 0.08733808, 0.1129379, 0.1360302, 0.1708558, 0.2242764, 0.306598, 0.4327778, 0.626499, 1.372178", \
            "0.08633834, 0.09487914, 0.1076973, 0.1349598, 0.1587224, 0.1933472, 0.2453866, 0.3241587, 0.4463667, 0.6354226, 1.374595", \
            "0.09962651, 0.1088904, 0.1228502, 0.1520217, 0.1765972, 0.2121411, 0.2642103, 0.34246, 0.4616613, 0.6472352, 1.378276", \
            "0.1153764, 0.1260049, 0.1416626, 0.1734051, 0.1996503, 0.2369024, 0.2901779, 0.3684504, 0.4864358, 0.6674574, 1.387036", \
            "0.1343589, 0.1464582, 0.1643098, 0.2001587, 0.2289227, 0.2688378, 0.3248384, 0.4047901, 0.5226455, 0.7010878, 1.40595", \
            "0.1575154, 0.1711577, 0.1914673, 0.2325761, 0.2652992, 0.3093232, 0.3695511, 0.453352, 0.5734159, 0.7512456, 1.441898", \
            "0.1850742, 0.2005875, 0.2235259, 0.2702001, 0.3077089, 0.3579965, 0.4245324, 0.5146356, 0.6396229, 0.8198093, 1.499722");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.008995373, 0.01034442, 0.01254029, 0.01769662, 0.0224583, 0.02976662, 0.04099296, 0.05813446, 0.0842375, 0.1239118, 0.275436", \
            "0.01119593, 0.01275698, 0.0152277, 0.02071681, 0.02554834, 0.03264105, 0.04336078, 0.05976736, 0.08510356, 0.1242212, 0.2754245", \
            "0.01402106, 0.01558878, 0.01804793, 0.0235129, 0.02845766, 0.03585385, 0.04688561, 0.06345064, 0.08849674, 0.1266564, 0.2758509", \
            "0.01955047, 0.02140909, 0.02420933, 0.03011883, 0.03523707, 0.04268, 0.05363136, 0.06993488, 0.0946361, 0.1322049, 0.2787641", \
            "0.028951, 0.03130852, 0.03475081, 0.04192751, 0.04785167, 0.05604799, 0.06770403, 0.08449632, 0.1090508, 0.1458033, 0.2880834", \
            "0.04372335, 0.04692129, 0.05158035, 0.06081548, 0.06809303, 0.07806822, 0.09181864, 0.1104337, 0.1365479, 0.1741673, 0.3131936", \
            "0.05423211, 0.05800615, 0.06342279, 0.07415136, 0.08259269, 0.0938374, 0.1089452, 0.1295803, 0.1573818, 0.19642, 0.3361468", \
            "0.06726504, 0.07173921, 0.07816064, 0.09063002, 0.1004042, 0.1134143, 0.130465, 0.1531297, 0.1838402, 0.2251937, 0.3681105", \
            "0.08379557, 0.08910049, 0.09671014, 0.1114515, 0.1227993, 0.1378522, 0.15758, 0.1831117, 0.2169249, 0.2624095, 0.4110057", \
            "0.1048913, 0.1111836, 0.1202136, 0.1376939, 0.1511273, 0.168661, 0.1914901, 0.2210396, 0.2589369, 0.3091993, 0.4677883", \
            "0.1312111, 0.1386365, 0.1493136, 0.1699968, 0.1858756, 0.2065687, 0.2330879, 0.2671758, 0.3108775, 0.3666797, 0.5398106");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.07961324, 0.08328612, 0.08914111, 0.1024881, 0.1145745, 0.1327681, 0.1601716, 0.2015236, 0.2640408, 0.3586999, 0.7196697", \
            "0.07938446, 0.08304121, 0.08887605, 0.1021954, 0.1142738, 0.1324699, 0.1598896, 0.2012634, 0.2638018, 0.3584785, 0.7195066", \
            "0.07906521, 0.08271013, 0.08852954, 0.1018257, 0.1138954, 0.1320921, 0.159526, 0.2009239, 0.2634912, 0.3581942, 0.7192493", \
            "0.0786437, 0.08227261, 0.08806871, 0.1013239, 0.1133711, 0.1315547, 0.1589941, 0.200419, 0.2630264, 0.3577741, 0.7188916", \
            "0.07815575, 0.08176553, 0.08753401, 0.1007392, 0.1127556, 0.1309137, 0.1583454, 0.19979, 0.2624426, 0.3572479, 0.7184767", \
            "0.07780927, 0.08140226, 0.08714626, 0.1003046, 0.1122885, 0.130413, 0.15782, 0.1992632, 0.2619439, 0.3568036, 0.7181608", \
            "0.07777767, 0.08136303, 0.08709552, 0.1002311, 0.1121981, 0.1303033, 0.1576924, 0.1991254, 0.2618108, 0.3566916, 0.7181255", \
            "0.07789726, 0.08147623, 0.08719905, 0.1003149, 0.1122668, 0.1303536, 0.1577235, 0.1991421, 0.2618244, 0.356718, 0.7182076", \
            "0.07824915, 0.08182328, 0.08753831, 0.1006372, 0.1125753, 0.1306443, 0.157994, 0.1993941, 0.2620671, 0.3569664, 0.7185104", \
            "0.07894809, 0.08251844, 0.08822708, 0.1013112, 0.1132367, 0.1312887, 0.1586178, 0.1999968, 0.2626545, 0.3575511, 0.719137", \
            "0.08012255, 0.08369003, 0.0893937, 0.102466, 0.1143808, 0.1324181, 0.1597282, 0.201086, 0.263725, 0.3586124, 0.7202252");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.07135757, 0.06813643, 0.06287689, 0.05055902, 0.03915051, 0.0216951, -0.004972246, -0.04564659, -0.107575, -0.2017472, -0.5620308", \
            "0.07111277, 0.06786921, 0.06259378, 0.05026345, 0.03885172, 0.0213963, -0.005269699, -0.04594046, -0.1078655, -0.2020316, -0.5623111", \
            "0.0708018, 0.06753876, 0.06224746, 0.04990449, 0.03849156, 0.02103943, -0.005619954, -0.04628125, -0.1081979, -0.202356, -0.5626154", \
            "0.07046909, 0.06718246, 0.06186764, 0.0495012, 0.03808325, 0.02063352, -0.006016179, -0.04666276, -0.1085636, -0.2027069, -0.5629436", \
            "0.07011001, 0.06679713, 0.06145379, 0.04905502, 0.03762931, 0.02018449, -0.006445987, -0.04706203, -0.1089274, -0.2030363, -0.5632213", \
            "0.06995111, 0.06660549, 0.06122335, 0.04877183, 0.03732385, 0.01987028, -0.006748771, -0.04733289, -0.1091527, -0.2032123, -0.5633157", \
            "0.07005946, 0.06669363, 0.06128546, 0.04879595, 0.03732707, 0.01985819, -0.006765501, -0.04734095, -0.1091404, -0.203173, -0.5632238", \
            "0.07038842, 0.06700018, 0.06156181, 0.04902369, 0.03752694, 0.02003231, -0.006607462, -0.04718459, -0.1089713, -0.202981, -0.5629802", \
            "0.07104905, 0.06763543, 0.06216151, 0.04956229, 0.03802851, 0.02049593, -0.006174757, -0.04676882, -0.1085553, -0.2025512, -0.5625063", \
            "0.07216203, 0.06872001, 0.0632059, 0.05053496, 0.03895393, 0.02137215, -0.005344505, -0.04597159, -0.1077731, -0.2017664, -0.5616876", \
            "0.07386202, 0.07038821, 0.06482919, 0.05207587, 0.04043856, 0.02279525, -0.00398206, -0.04466008, -0.1064942, -0.2004998, -0.5604029");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "0.06148068, 0.06544911, 0.07162134, 0.08528574, 0.0974516, 0.1156477, 0.1430016, 0.184274, 0.2467092, 0.341302, 0.702217", \
            "0.059551, 0.06340993, 0.06952207, 0.08329955, 0.09564806, 0.1141053, 0.1417514, 0.1833081, 0.2459856, 0.3407697, 0.7019227", \
            "0.05862894, 0.06236038, 0.06831355, 0.08188775, 0.09417814, 0.1126575, 0.1404242, 0.1821768, 0.2450823, 0.3400812, 0.7015621", \
            "0.05818162, 0.06180658, 0.06761339, 0.08093365, 0.0930654, 0.1113993, 0.1390823, 0.1808562, 0.2438899, 0.3390862, 0.7009753", \
            "0.05828193, 0.06181237, 0.06748495, 0.08055703, 0.09251309, 0.1106425, 0.1381129, 0.179709, 0.2426569, 0.3378907, 0.7001168", \
            "0.05917497, 0.06261815, 0.06816358, 0.08098861, 0.0927596, 0.1106601, 0.1378642, 0.179174, 0.2418503, 0.3368828, 0.6990832", \
            "0.06011246, 0.06350657, 0.06898245, 0.08167254, 0.09334053, 0.1111101, 0.138156, 0.1792855, 0.2417708, 0.3366205, 0.6985998", \
            "0.06154159, 0.06487751, 0.07027269, 0.08281242, 0.09436706, 0.1119918, 0.1388594, 0.1797807, 0.2420375, 0.3366539, 0.6982576", \
            "0.063698, 0.06695848, 0.0722525, 0.08461071, 0.0960329, 0.11349, 0.1401506, 0.1808252, 0.2428025, 0.3371226, 0.6981784", \
            "0.06691325, 0.07007093, 0.07522989, 0.08735512, 0.09861464, 0.1158707, 0.1422855, 0.1826649, 0.2443004, 0.3382445, 0.6985463", \
            "0.07153294, 0.07455142, 0.07952802, 0.09134718, 0.1024005, 0.1194113, 0.1455339, 0.1855658, 0.246794, 0.3402776, 0.6995944");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002648783, 0.006096557, 0.01403211, 0.02128835, 0.03229692, 0.04899821, 0.07433602, 0.1127764, 0.1710951, 0.3938");
          values ( \
            "-0.009644202, -0.01275286, -0.01792487, -0.03026807, -0.04178005, -0.05940707, -0.08630745, -0.127239, -0.1894307, -0.2838504, -0.6445671", \
            "-0.0108111, -0.01381384, -0.01879627, -0.03077039, -0.04205639, -0.05945495, -0.08614095, -0.1268996, -0.1889625, -0.2832968, -0.643909", \
            "-0.01214128, -0.01513988, -0.02006705, -0.03182604, -0.04291697, -0.06008995, -0.0865489, -0.1270935, -0.1889747, -0.2831658, -0.6436163", \
            "-0.01348479, -0.01656187, -0.02155679, -0.0333068, -0.04430023, -0.06129108, -0.08750715, -0.1277992, -0.1894439, -0.2834284, -0.6436019", \
            "-0.01440098, -0.01762352, -0.02280012, -0.03478776, -0.04585892, -0.062841, -0.08893371, -0.1290027, -0.1903819, -0.2841095, -0.6438668", \
            "-0.01431736, -0.0177194, -0.02314565, -0.03556267, -0.046895, -0.06411347, -0.090351, -0.1304219, -0.1916609, -0.2851593, -0.6444376", \
            "-0.01366157, -0.01716451, -0.02273442, -0.03541871, -0.04693678, -0.06436172, -0.09079415, -0.1310045, -0.1922944, -0.2857552, -0.6448253", \
            "-0.01241193, -0.01602382, -0.02175001, -0.03472944, -0.04646129, -0.06413851, -0.09083897, -0.131291, -0.1927472, -0.286272, -0.6452341", \
            "-0.01032823, -0.01406095, -0.01996213, -0.03327718, -0.04525672, -0.06323568, -0.09027791, -0.1310773, -0.1928336, -0.2865601, -0.6455989", \
            "-0.007073966, -0.01094196, -0.01704119, -0.03074289, -0.04301284, -0.06135231, -0.08881613, -0.1300729, -0.1922751, -0.2863741, -0.6457834", \
            "-0.002317977, -0.006333146, -0.01265022, -0.02678591, -0.0393898, -0.05815187, -0.08612151, -0.1279463, -0.1907396, -0.285393, -0.6455596");
        }
      }
    }
  }
}

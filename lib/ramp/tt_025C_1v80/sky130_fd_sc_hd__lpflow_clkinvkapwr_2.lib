/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_025C_1v80__ramp") {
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
  lu_table_template ("driver_waveform_11_3") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("driver_waveform_11_3") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 0.008333333, 0.01666667", \
      "0, 0.02133333, 0.04266667", \
      "0, 0.03991667, 0.07983333", \
      "0, 0.07458333, 0.1491667", \
      "0, 0.14, 0.28", \
      "0, 0.2608333, 0.5216667", \
      "0, 0.3575, 0.715", \
      "0, 0.4883333, 0.9766667", \
      "0, 0.6683333, 1.336667", \
      "0, 0.9166667, 1.833333", \
      "0, 1.25, 2.5");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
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
      capacitance : 0.004618854;
      rise_capacitance : 0.00521208;
      fall_capacitance : 0.004025628;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.4205;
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
          index_2 ("0.0005, 0.002692582, 0.006248395, 0.0145, 0.02208858, 0.03364864, 0.05125866, 0.07808489, 0.1189506, 0.1812035, 0.4205");
          values ( \
            "0.01617513, 0.02183858, 0.03046087, 0.04982246, 0.06743815, 0.09418283, 0.1348593, 0.1967742, 0.2910697, 0.4346949, 0.986804", \
            "0.02299525, 0.02848021, 0.03712511, 0.05663266, 0.0743319, 0.10115, 0.1418851, 0.2038433, 0.2981579, 0.4417785, 0.9938924", \
            "0.03115702, 0.03832514, 0.04704535, 0.0665388, 0.08428127, 0.1111569, 0.151948, 0.2139553, 0.3083134, 0.4519667, 1.004028", \
            "0.04225481, 0.05246668, 0.06466876, 0.08535035, 0.1030614, 0.1299531, 0.170788, 0.2328498, 0.3272583, 0.4709619, 1.023048", \
            "0.05750505, 0.07235834, 0.08995246, 0.1187818, 0.1389092, 0.1657491, 0.2065485, 0.268622, 0.3630689, 0.5068154, 1.058999", \
            "0.07777849, 0.09916818, 0.124646, 0.1661076, 0.1946185, 0.2296977, 0.2730715, 0.3350232, 0.4294119, 0.5731557, 1.125404", \
            "0.09066208, 0.116161, 0.1467948, 0.196788, 0.2310648, 0.2730074, 0.3242739, 0.3883589, 0.4826466, 0.6263264, 1.178549", \
            "0.1056706, 0.1357766, 0.1723369, 0.2324267, 0.2736507, 0.3239377, 0.3850332, 0.4594362, 0.5548651, 0.6984195, 1.250523", \
            "0.1236112, 0.1589291, 0.2023062, 0.2743588, 0.324, 0.3845178, 0.457775, 0.5463882, 0.6541451, 0.7977983, 1.349645", \
            "0.1453008, 0.1865091, 0.2376567, 0.3236773, 0.3833978, 0.4563561, 0.5445791, 0.6508368, 0.7790712, 0.935165, 1.486546", \
            "0.1710832, 0.2187715, 0.2785051, 0.3801924, 0.4514803, 0.5389813, 0.644964, 0.772399, 0.9254389, 1.110025, 1.67059");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002692582, 0.006248395, 0.0145, 0.02208858, 0.03364864, 0.05125866, 0.07808489, 0.1189506, 0.1812035, 0.4205");
          values ( \
            "0.01901066, 0.02563777, 0.03567921, 0.05802884, 0.07827939, 0.1089835, 0.15565, 0.2266526, 0.3347655, 0.4994376, 1.132522", \
            "0.02392286, 0.03051369, 0.04072862, 0.06341556, 0.08383372, 0.1146776, 0.1614511, 0.2325401, 0.3407114, 0.5054193, 1.13839", \
            "0.03042814, 0.03837234, 0.04859733, 0.07138454, 0.09192148, 0.1228915, 0.1697782, 0.2409591, 0.3492063, 0.5139621, 1.146857", \
            "0.03835476, 0.04931043, 0.0629618, 0.08682675, 0.1073755, 0.1384283, 0.1854273, 0.2567211, 0.3650648, 0.5298996, 1.163005", \
            "0.04764791, 0.06292568, 0.08189099, 0.1142632, 0.1373422, 0.1683324, 0.2153162, 0.286668, 0.3950999, 0.5600215, 1.193273", \
            "0.05706041, 0.07831413, 0.1046937, 0.1496004, 0.1815193, 0.2215182, 0.2714689, 0.3425924, 0.4509443, 0.6158727, 1.24923", \
            "0.0612918, 0.08633203, 0.1174827, 0.1705503, 0.2082352, 0.2553975, 0.3140583, 0.3878021, 0.4959312, 0.6607469, 1.294055", \
            "0.0645886, 0.09393387, 0.1305638, 0.1931289, 0.2375732, 0.2931476, 0.3621689, 0.4475941, 0.5572022, 0.7217359, 1.354812", \
            "0.0664035, 0.1006952, 0.1436649, 0.2173705, 0.269831, 0.3354303, 0.4168263, 0.5173927, 0.6414748, 0.8060878, 1.438594", \
            "0.06582861, 0.1057921, 0.1560644, 0.2427427, 0.304654, 0.3821654, 0.4783388, 0.5970317, 0.7431909, 0.9232121, 1.55452", \
            "0.06170124, 0.1079853, 0.1664269, 0.2677129, 0.340382, 0.431581, 0.544867, 0.6846538, 0.8565645, 1.067833, 1.710724");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002692582, 0.006248395, 0.0145, 0.02208858, 0.03364864, 0.05125866, 0.07808489, 0.1189506, 0.1812035, 0.4205");
          values ( \
            "0.0106565, 0.01790556, 0.02965798, 0.05691182, 0.08197191, 0.1201442, 0.1782854, 0.2668597, 0.4017891, 0.6073238, 1.39738", \
            "0.01172036, 0.0179943, 0.02965678, 0.05691279, 0.08197382, 0.1201432, 0.1782887, 0.266858, 0.401783, 0.6073129, 1.397401", \
            "0.0169854, 0.02146912, 0.03101095, 0.05691458, 0.08197283, 0.1201447, 0.1782892, 0.2668598, 0.401786, 0.6073225, 1.39739", \
            "0.02414088, 0.03062515, 0.03861646, 0.06007043, 0.08285204, 0.1201423, 0.1782859, 0.2668573, 0.4017893, 0.6073234, 1.397388", \
            "0.03602447, 0.04466127, 0.05538814, 0.07451079, 0.09300385, 0.1252038, 0.1791764, 0.2668625, 0.4017829, 0.607317, 1.397387", \
            "0.05376108, 0.06625875, 0.08101255, 0.1058986, 0.1242398, 0.1497938, 0.1949388, 0.2727522, 0.4019684, 0.6073236, 1.397387", \
            "0.06565696, 0.080926, 0.09876875, 0.1279772, 0.1488594, 0.1759779, 0.2156742, 0.2864209, 0.4074514, 0.6073175, 1.397393", \
            "0.07992951, 0.09846094, 0.1201921, 0.1550784, 0.1793445, 0.2101251, 0.2499434, 0.3125817, 0.4236102, 0.6119821, 1.397395", \
            "0.09751243, 0.1197795, 0.146278, 0.1885699, 0.2173642, 0.2530917, 0.2982868, 0.3575596, 0.4566534, 0.6306682, 1.39739", \
            "0.1195086, 0.145924, 0.1780242, 0.2296832, 0.2644598, 0.3068192, 0.3591553, 0.4254016, 0.5153559, 0.6719278, 1.398572", \
            "0.1466783, 0.1774871, 0.215771, 0.2785124, 0.3207848, 0.3716739, 0.433324, 0.5094882, 0.6062961, 0.7455748, 1.418952");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002692582, 0.006248395, 0.0145, 0.02208858, 0.03364864, 0.05125866, 0.07808489, 0.1189506, 0.1812035, 0.4205");
          values ( \
            "0.01066493, 0.01829508, 0.03068108, 0.05943646, 0.08588424, 0.1261738, 0.18755, 0.2810491, 0.4234783, 0.6404535, 1.474478", \
            "0.01118337, 0.01829279, 0.03068084, 0.0594357, 0.08588311, 0.1261712, 0.1875489, 0.2810458, 0.4234832, 0.6404556, 1.474496", \
            "0.01553442, 0.02111492, 0.03160843, 0.05943439, 0.08588245, 0.1261738, 0.187549, 0.2810501, 0.4234775, 0.6404476, 1.474496", \
            "0.02256234, 0.02989638, 0.03907527, 0.06223924, 0.08655135, 0.126171, 0.1875508, 0.2810507, 0.423479, 0.6404472, 1.47448", \
            "0.03345062, 0.04348135, 0.0558089, 0.07734262, 0.09707058, 0.1312278, 0.1883547, 0.2810452, 0.4234759, 0.6404532, 1.474491", \
            "0.04954723, 0.06360696, 0.08052585, 0.1091925, 0.1299703, 0.1577704, 0.2053884, 0.2873672, 0.4236577, 0.6404474, 1.474496", \
            "0.06051239, 0.07722409, 0.09727627, 0.130857, 0.1548713, 0.1855599, 0.228047, 0.3024324, 0.4297434, 0.6404482, 1.474482", \
            "0.07388344, 0.09363101, 0.1173982, 0.1569457, 0.1849194, 0.2202887, 0.2653221, 0.3312394, 0.4477834, 0.6457669, 1.474482", \
            "0.09060193, 0.1138255, 0.1419801, 0.1888049, 0.2216768, 0.2628681, 0.3147217, 0.3807005, 0.4844186, 0.6668917, 1.474496", \
            "0.1117476, 0.1389128, 0.1721632, 0.2277372, 0.2666337, 0.3150441, 0.3753961, 0.4512204, 0.5492599, 0.7129711, 1.475996", \
            "0.1380466, 0.1695249, 0.2084619, 0.2740949, 0.3201106, 0.3771713, 0.4477886, 0.5356161, 0.6459862, 0.7946296, 1.499812");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002692582, 0.006248395, 0.0145, 0.02208858, 0.03364864, 0.05125866, 0.07808489, 0.1189506, 0.1812035, 0.4205");
          values ( \
            "0.01618399, 0.02015871, 0.02619994, 0.03979091, 0.05216231, 0.07092355, 0.09948648, 0.1429753, 0.2091894, 0.3099831, 0.6977439", \
            "0.01576768, 0.01967361, 0.02577504, 0.03949907, 0.05193693, 0.07076676, 0.09937699, 0.1428952, 0.2091405, 0.3100189, 0.6977144", \
            "0.01559454, 0.01939506, 0.02544979, 0.0392114, 0.05169665, 0.07058313, 0.09924171, 0.1427976, 0.2090716, 0.3099676, 0.6976936", \
            "0.0155411, 0.01923355, 0.02519221, 0.03889784, 0.05139731, 0.07032554, 0.09903538, 0.1426416, 0.2089587, 0.3098881, 0.6976488", \
            "0.0156554, 0.01924454, 0.02509206, 0.03866463, 0.0511188, 0.07003646, 0.09876827, 0.1424181, 0.2087846, 0.3097595, 0.6975847", \
            "0.01606093, 0.01953739, 0.02525989, 0.03865653, 0.05101554, 0.06985229, 0.0985348, 0.1421757, 0.2085658, 0.3095808, 0.6974855", \
            "0.01646106, 0.01986628, 0.02551231, 0.03879877, 0.05109327, 0.06986463, 0.09848892, 0.14209, 0.2084642, 0.3094833, 0.6974218", \
            "0.01706231, 0.02037972, 0.02593461, 0.03909096, 0.05130782, 0.06999739, 0.09854157, 0.1420746, 0.2084037, 0.3094039, 0.6973555", \
            "0.01796266, 0.02116729, 0.02660721, 0.03960304, 0.05172339, 0.07030917, 0.09874722, 0.1421802, 0.2084275, 0.3093744, 0.6972982", \
            "0.01929537, 0.02235496, 0.02764558, 0.04043744, 0.05243592, 0.07088876, 0.09918749, 0.1424823, 0.2086036, 0.3094505, 0.6972761", \
            "0.02119, 0.02407195, 0.02917243, 0.04170584, 0.05355213, 0.07183836, 0.09995929, 0.1430723, 0.2090183, 0.3097102, 0.697336");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002692582, 0.006248395, 0.0145, 0.02208858, 0.03364864, 0.05125866, 0.07808489, 0.1189506, 0.1812035, 0.4205");
          values ( \
            "-0.004101059, -0.007160401, -0.01255238, -0.02564276, -0.03784684, -0.05648084, -0.08495415, -0.1283771, -0.1945808, -0.2953743, -0.6831005", \
            "-0.004932466, -0.007970491, -0.01321904, -0.02606112, -0.03814856, -0.05670517, -0.08511564, -0.1284921, -0.1946362, -0.2954435, -0.6831177", \
            "-0.005381598, -0.008522992, -0.01378858, -0.02651644, -0.03851141, -0.05698289, -0.08531726, -0.1286335, -0.1947349, -0.2955127, -0.6831154", \
            "-0.005646706, -0.008932869, -0.01431877, -0.02707033, -0.03900876, -0.05739594, -0.0856361, -0.1288671, -0.1949013, -0.2956301, -0.6831463", \
            "-0.00568845, -0.00911236, -0.01465792, -0.02758195, -0.0395534, -0.0579173, -0.08608643, -0.1292262, -0.1951704, -0.2958239, -0.6832415", \
            "-0.005417279, -0.008976882, -0.01468236, -0.02784421, -0.03993758, -0.0583872, -0.08657859, -0.1296796, -0.1955478, -0.2961158, -0.683394", \
            "-0.005083043, -0.008724672, -0.01452095, -0.02781844, -0.03999406, -0.05852491, -0.08677736, -0.129904, -0.1957623, -0.2962978, -0.6834992", \
            "-0.004543718, -0.008285229, -0.01418798, -0.02763869, -0.03990742, -0.05853771, -0.08688248, -0.1300742, -0.1959581, -0.2964839, -0.6836204", \
            "-0.003698651, -0.007567022, -0.01360366, -0.02724111, -0.0396209, -0.05837139, -0.0868381, -0.130137, -0.1960928, -0.2966468, -0.6837513", \
            "-0.002410993, -0.006439027, -0.01264819, -0.02652427, -0.03904344, -0.05794334, -0.08656513, -0.1300148, -0.1960968, -0.296733, -0.6838716", \
            "-0.0005488794, -0.004766492, -0.01119031, -0.02536968, -0.03806549, -0.05715323, -0.08596955, -0.1296142, -0.195878, -0.2966609, -0.683938");
        }
      }
    }
  }
}

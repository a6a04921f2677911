/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_inputiso0p_1__tt_025C_1v80__driver") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso0p";
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002833915;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.006829716;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008246819;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.006862895;
    }
    cell_leakage_power : 0.006193336;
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
      capacitance : 0.001505462;
      rise_capacitance : 0.001507244;
      fall_capacitance : 0.00150368;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      internal_power () {
        when : "SLEEP";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("-0.002621144, -0.002618817, -0.002618409, -0.002618495, -0.002618631, -0.00261864, -0.002618619, -0.002618617, -0.00261861, -0.002618612, -0.002618598");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.002626391, 0.002620351, 0.002619641, 0.002619633, 0.002619651, 0.002619631, 0.002619631, 0.002619622, 0.002619612, 0.002619624, 0.002619615");
        }
      }
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001390117;
      rise_capacitance : 0.00138405;
      fall_capacitance : 0.001396184;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      internal_power () {
        when : "!A";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.002425082, 0.002311913, 0.002186443, 0.002058452, 0.00196173, 0.001932989, 0.001958589, 0.002023193, 0.002142886, 0.0023411, 0.002642329");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.00679621, 0.006570096, 0.006426142, 0.006331461, 0.006285833, 0.006301501, 0.006342449, 0.006414939, 0.006532551, 0.006714984, 0.006983108");
        }
      }
    }
    pin ("X") {
      direction : output;
      function : "(!SLEEP&A)";
      max_capacitance : 0.1576;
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
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.08674322, 0.100678, 0.1174163, 0.1490584, 0.174844, 0.2113286, 0.2632737, 0.337477, 0.4436518, 0.5956779, 1.125532", \
            "0.09272494, 0.1066449, 0.1233632, 0.1549999, 0.1807974, 0.2173027, 0.2692701, 0.3434949, 0.449688, 0.6017457, 1.131446", \
            "0.09890262, 0.1128883, 0.1296365, 0.1613018, 0.1871134, 0.2236377, 0.2756204, 0.3498619, 0.4560444, 0.6080759, 1.137774", \
            "0.1091981, 0.1232778, 0.1400777, 0.1717926, 0.1976365, 0.2341986, 0.2862342, 0.360506, 0.466722, 0.618792, 1.148489", \
            "0.1259191, 0.1402793, 0.1572643, 0.1891093, 0.2150181, 0.2516423, 0.3037472, 0.3780876, 0.4843734, 0.6364593, 1.166138", \
            "0.149636, 0.1646251, 0.1819966, 0.2141201, 0.2401003, 0.2768056, 0.3289892, 0.4034505, 0.5098504, 0.6620394, 1.191963", \
            "0.1639366, 0.1794425, 0.1971382, 0.2295035, 0.2555404, 0.2922669, 0.344477, 0.4189751, 0.5254335, 0.6776732, 1.2075", \
            "0.178797, 0.1951278, 0.2133044, 0.2459937, 0.2720992, 0.3088474, 0.3610678, 0.4355867, 0.5420888, 0.6944087, 1.224422", \
            "0.1931894, 0.210783, 0.2297373, 0.2629907, 0.2892189, 0.3259816, 0.3781772, 0.4526932, 0.5592161, 0.7115901, 1.241833", \
            "0.2056028, 0.2249502, 0.2450873, 0.2792237, 0.3056788, 0.3425235, 0.3946975, 0.4691447, 0.5756453, 0.7280325, 1.258358", \
            "0.2135009, 0.2350928, 0.2569915, 0.2925384, 0.3193789, 0.3563798, 0.4085475, 0.4829374, 0.5893552, 0.7417016, 1.272009");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.1303583, 0.1424953, 0.1553927, 0.1766552, 0.1922693, 0.212994, 0.2410911, 0.2800014, 0.3348341, 0.4129219, 0.6845426", \
            "0.1402922, 0.1524218, 0.1653208, 0.1865963, 0.2022171, 0.2229491, 0.2510474, 0.2899605, 0.3447963, 0.4228903, 0.6945542", \
            "0.1521804, 0.1643096, 0.1772082, 0.1985006, 0.2141358, 0.2348797, 0.2629894, 0.3019099, 0.3567417, 0.4348414, 0.7064989", \
            "0.1726222, 0.1848677, 0.1978543, 0.2192642, 0.2349678, 0.2557813, 0.2839531, 0.3229051, 0.3777494, 0.4558464, 0.7274387", \
            "0.2103881, 0.2229054, 0.2360951, 0.2577197, 0.2735346, 0.2944541, 0.3227091, 0.3617307, 0.4166325, 0.4947706, 0.7664006", \
            "0.2722741, 0.2856332, 0.2994793, 0.3218521, 0.3380286, 0.3592733, 0.3878108, 0.4270551, 0.4820847, 0.5602683, 0.8319708", \
            "0.3157405, 0.3298335, 0.344249, 0.3672327, 0.3837295, 0.405283, 0.4340863, 0.4734933, 0.528629, 0.606903, 0.878619", \
            "0.3686147, 0.3836727, 0.3989444, 0.4228824, 0.4398351, 0.4617958, 0.4909095, 0.5305535, 0.5858571, 0.6641918, 0.9360677", \
            "0.4334722, 0.4498258, 0.4662795, 0.4915724, 0.5091564, 0.5316866, 0.5612919, 0.601293, 0.6567618, 0.7351673, 1.007153", \
            "0.5125866, 0.5305951, 0.5486034, 0.5758108, 0.5943198, 0.6176903, 0.6479992, 0.6885026, 0.7442364, 0.8227477, 1.094752", \
            "0.6060072, 0.6258922, 0.6457705, 0.6755484, 0.695414, 0.7200021, 0.7513246, 0.7925626, 0.848721, 0.9273681, 1.199373");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.02560163, 0.03986947, 0.05945973, 0.1006173, 0.1360168, 0.1872486, 0.2611109, 0.3672776, 0.5195711, 0.7378446, 1.498691", \
            "0.02565018, 0.03990345, 0.05948463, 0.1006265, 0.1360223, 0.187249, 0.2611141, 0.3672761, 0.5195696, 0.7378473, 1.498689", \
            "0.02588277, 0.04011238, 0.05965682, 0.1007262, 0.1360864, 0.1872832, 0.2611264, 0.3672807, 0.5195741, 0.7378491, 1.498687", \
            "0.02627474, 0.04048158, 0.05997175, 0.100958, 0.1362665, 0.1874151, 0.2612099, 0.3673212, 0.5195942, 0.7378418, 1.498695", \
            "0.02725938, 0.04141509, 0.06076638, 0.1015209, 0.1367034, 0.1877398, 0.2614341, 0.3674777, 0.5196871, 0.7379055, 1.498686", \
            "0.0294632, 0.0433943, 0.06239585, 0.1026039, 0.1375114, 0.1883422, 0.2619004, 0.3678497, 0.5199716, 0.7381071, 1.498741", \
            "0.03131898, 0.04501864, 0.0637275, 0.1034787, 0.138148, 0.1887745, 0.262204, 0.3680908, 0.520195, 0.7382843, 1.49884", \
            "0.03415326, 0.04746755, 0.06565517, 0.1046883, 0.1390043, 0.1893318, 0.2625679, 0.3683541, 0.5204338, 0.7385315, 1.499001", \
            "0.03799132, 0.05106448, 0.06861468, 0.1065863, 0.1403191, 0.1901545, 0.2630242, 0.3686354, 0.5206696, 0.738784, 1.499226", \
            "0.04284255, 0.05601049, 0.07289864, 0.1094624, 0.1423828, 0.191461, 0.2637622, 0.3690184, 0.5209034, 0.739003, 1.499479", \
            "0.0488394, 0.06257389, 0.07895751, 0.1137812, 0.1455253, 0.1935057, 0.2649315, 0.3695953, 0.5212076, 0.7392258, 1.499786");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.0248587, 0.03289898, 0.0426754, 0.06146933, 0.07700281, 0.09933714, 0.1318331, 0.1794284, 0.2489721, 0.3500828, 0.7058542", \
            "0.02485965, 0.03290726, 0.04268866, 0.06147564, 0.07700653, 0.09933571, 0.1318435, 0.1794301, 0.2489729, 0.3500955, 0.7059076", \
            "0.02502656, 0.03304683, 0.04279569, 0.06154658, 0.077057, 0.09936959, 0.1318626, 0.1794444, 0.2489892, 0.3500964, 0.7059119", \
            "0.02550233, 0.03353928, 0.04327474, 0.06197026, 0.07744186, 0.09970619, 0.1321243, 0.1796118, 0.2491092, 0.3501464, 0.7059243", \
            "0.02661776, 0.03462402, 0.04426011, 0.06277693, 0.07812906, 0.1002648, 0.1325546, 0.1799524, 0.2493523, 0.3503015, 0.7059906", \
            "0.0296105, 0.03764643, 0.04714059, 0.06529487, 0.08037845, 0.1021964, 0.1341319, 0.1811295, 0.2501544, 0.3508134, 0.7061389", \
            "0.03216523, 0.0402267, 0.04958266, 0.06746368, 0.0823751, 0.1039574, 0.1355819, 0.1822645, 0.2509683, 0.3513647, 0.7063598", \
            "0.03546839, 0.04376151, 0.05309851, 0.07065466, 0.08523931, 0.1064149, 0.1376075, 0.1838093, 0.2520751, 0.3521659, 0.7067612", \
            "0.03983907, 0.04854729, 0.05796758, 0.07512086, 0.08931077, 0.1099799, 0.1405351, 0.1860281, 0.253677, 0.3531969, 0.7073172", \
            "0.04569062, 0.0549173, 0.06457041, 0.08141012, 0.0951302, 0.1151045, 0.1447989, 0.1893223, 0.2559795, 0.3546714, 0.7080196", \
            "0.05244853, 0.06249807, 0.0728018, 0.08982985, 0.1031579, 0.1223573, 0.1508959, 0.1940573, 0.2593258, 0.3568215, 0.7088258");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.1633191, 0.1772816, 0.194008, 0.225661, 0.2514971, 0.2880676, 0.3401185, 0.4144301, 0.5207002, 0.6728178, 1.202774", \
            "0.1723518, 0.1863141, 0.2030397, 0.2346901, 0.2605227, 0.2970931, 0.3491374, 0.4234498, 0.5297222, 0.6818361, 1.21177", \
            "0.183092, 0.1970579, 0.213784, 0.245434, 0.2712669, 0.3078356, 0.3598831, 0.4341942, 0.5404589, 0.6925583, 1.222377", \
            "0.2019786, 0.2159512, 0.2326801, 0.2643305, 0.2901656, 0.3267375, 0.3787909, 0.4530977, 0.559358, 0.7114558, 1.241227", \
            "0.2357211, 0.2497148, 0.2664544, 0.2981107, 0.3239486, 0.3605247, 0.4125861, 0.4869093, 0.5931896, 0.7453029, 1.275193", \
            "0.2885417, 0.302578, 0.3193394, 0.3510194, 0.3768678, 0.413457, 0.4655372, 0.5398852, 0.646195, 0.7983518, 1.328427", \
            "0.3248097, 0.3388912, 0.3556807, 0.3873785, 0.413235, 0.4498349, 0.5019256, 0.576278, 0.6825955, 0.8347411, 1.364616", \
            "0.3683354, 0.3824825, 0.3993062, 0.4310338, 0.4569077, 0.4935274, 0.5456269, 0.6199921, 0.7263163, 0.878471, 1.408205", \
            "0.4209306, 0.43518, 0.4520609, 0.4838388, 0.5097395, 0.5463831, 0.5985009, 0.6728772, 0.7792088, 0.9313737, 1.461157", \
            "0.4842826, 0.4986936, 0.5156626, 0.547514, 0.573453, 0.610137, 0.6622861, 0.7366858, 0.8430397, 0.995231, 1.525216", \
            "0.5589657, 0.5736118, 0.5907031, 0.6226426, 0.6486239, 0.6853544, 0.7375485, 0.8119727, 0.9183348, 1.070541, 1.600565");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.1434669, 0.1553516, 0.168055, 0.1890703, 0.204542, 0.2251176, 0.2530687, 0.2918583, 0.3465959, 0.4246082, 0.6960935", \
            "0.1510389, 0.162911, 0.1756091, 0.1966238, 0.2120957, 0.2326748, 0.2606281, 0.2994079, 0.3541635, 0.4321681, 0.7036281", \
            "0.1579983, 0.1698628, 0.1825556, 0.2035693, 0.2190432, 0.239626, 0.2675854, 0.3063841, 0.3611429, 0.4391846, 0.7106625", \
            "0.1691744, 0.1810299, 0.193715, 0.2147254, 0.2301995, 0.2507796, 0.2787337, 0.3175132, 0.3722358, 0.4502145, 0.7216263", \
            "0.1853378, 0.1971932, 0.209878, 0.2308931, 0.2463726, 0.2669618, 0.2949297, 0.3337273, 0.388464, 0.466504, 0.7379814", \
            "0.2059684, 0.2178259, 0.2305094, 0.2515313, 0.2670197, 0.2876207, 0.3155952, 0.3543923, 0.4091304, 0.4871183, 0.7584645", \
            "0.2180078, 0.2298667, 0.2425514, 0.2635806, 0.2790762, 0.2996842, 0.3276681, 0.3664757, 0.4212274, 0.499254, 0.7708302", \
            "0.230535, 0.2423923, 0.2550749, 0.2761099, 0.2916129, 0.3122296, 0.3402246, 0.379043, 0.4338084, 0.5118651, 0.7836943", \
            "0.2431958, 0.2550605, 0.267749, 0.2887988, 0.3043132, 0.3249418, 0.3529454, 0.3917691, 0.446528, 0.5245664, 0.7961517", \
            "0.2551375, 0.2670168, 0.279716, 0.3007865, 0.3163166, 0.3369627, 0.3649821, 0.4038177, 0.4585786, 0.5366088, 0.8080568", \
            "0.2645728, 0.2764909, 0.2892194, 0.3103305, 0.3258854, 0.3465571, 0.3745996, 0.4134542, 0.4682325, 0.5462794, 0.8179116");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.02603896, 0.04024979, 0.059766, 0.1008, 0.1361356, 0.1873146, 0.2611448, 0.3672894, 0.5195717, 0.7378466, 1.498682", \
            "0.0260423, 0.04025228, 0.05976836, 0.1007999, 0.1361344, 0.1873148, 0.2611401, 0.3672892, 0.5195777, 0.7378501, 1.498672", \
            "0.02606949, 0.04027458, 0.05978547, 0.100812, 0.1361431, 0.1873171, 0.2611465, 0.3672908, 0.519578, 0.7378525, 1.498695", \
            "0.02611081, 0.04031152, 0.05981643, 0.1008353, 0.1361632, 0.1873347, 0.2611571, 0.3672943, 0.5195783, 0.7378534, 1.498677", \
            "0.02622615, 0.04041454, 0.059905, 0.1008975, 0.1362055, 0.1873623, 0.2611726, 0.3673013, 0.5195767, 0.7378511, 1.498688", \
            "0.02648804, 0.04063564, 0.06009792, 0.1010412, 0.1363259, 0.1874484, 0.2612287, 0.3673353, 0.5196017, 0.7378496, 1.498694", \
            "0.02672641, 0.04084337, 0.06026752, 0.1011646, 0.1364232, 0.1875171, 0.2612758, 0.3673639, 0.5196143, 0.7378701, 1.498687", \
            "0.02707382, 0.0411302, 0.06050205, 0.1013429, 0.1365658, 0.1876218, 0.2613466, 0.3674025, 0.51963, 0.737878, 1.498679", \
            "0.02760645, 0.04155729, 0.06084539, 0.1016033, 0.1367767, 0.1877864, 0.2614558, 0.3674649, 0.5196572, 0.7378848, 1.498703", \
            "0.02839055, 0.04217173, 0.06133161, 0.1019628, 0.1370785, 0.18802, 0.2616205, 0.3675618, 0.5196971, 0.7378875, 1.498684", \
            "0.0294775, 0.04300858, 0.06196564, 0.1024122, 0.137454, 0.188329, 0.261858, 0.3677218, 0.519775, 0.737915, 1.49871");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.02361598, 0.03173586, 0.04159392, 0.06048871, 0.07608336, 0.09849666, 0.1310862, 0.1787618, 0.2484292, 0.3496053, 0.7055675", \
            "0.02361639, 0.03173678, 0.0415929, 0.06049152, 0.07608402, 0.09849294, 0.1310774, 0.1787765, 0.2484419, 0.3496382, 0.7055514", \
            "0.02362806, 0.03175126, 0.04160484, 0.06049881, 0.0760895, 0.09849717, 0.1310792, 0.1787641, 0.2484416, 0.3496374, 0.7055417", \
            "0.02365099, 0.03177333, 0.04162945, 0.06051565, 0.07610999, 0.09850673, 0.1310972, 0.1787822, 0.2484516, 0.3496414, 0.7055558", \
            "0.0236893, 0.03182161, 0.04168016, 0.06055956, 0.0761495, 0.09853728, 0.1311252, 0.1787972, 0.2484464, 0.3496472, 0.7055498", \
            "0.02375006, 0.03188555, 0.04174526, 0.06062262, 0.07620481, 0.09859314, 0.1311602, 0.1788285, 0.2484712, 0.3496423, 0.705565", \
            "0.02378655, 0.03193002, 0.04179424, 0.06067238, 0.07624229, 0.09861903, 0.1311846, 0.1788487, 0.2484876, 0.3496483, 0.7055778", \
            "0.02383054, 0.03197554, 0.04184297, 0.06071524, 0.07628844, 0.0986654, 0.1312207, 0.1788727, 0.2484981, 0.3496691, 0.7055559", \
            "0.02391353, 0.0320642, 0.04192979, 0.06078964, 0.07634872, 0.09871273, 0.1312599, 0.1788939, 0.248512, 0.3496806, 0.705528", \
            "0.0240456, 0.03219649, 0.04205353, 0.0609004, 0.07644392, 0.09879913, 0.1313224, 0.1789378, 0.2485462, 0.3496621, 0.7055398", \
            "0.0242953, 0.03243393, 0.04226628, 0.06107483, 0.07659993, 0.0989151, 0.1314082, 0.1790003, 0.2485723, 0.34968, 0.7055223");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.008726218, 0.01148832, 0.01524397, 0.02282084, 0.02913528, 0.0381258, 0.05095508, 0.06929371, 0.09553872, 0.13312, 0.2640685", \
            "0.008660067, 0.01141648, 0.01516647, 0.02274297, 0.02906216, 0.03805823, 0.05089169, 0.06923349, 0.09547923, 0.1330608, 0.2640059", \
            "0.008569823, 0.01132103, 0.01506567, 0.02263983, 0.02896204, 0.03796372, 0.05080482, 0.06915268, 0.09540133, 0.132983, 0.2639232", \
            "0.008451621, 0.01119196, 0.01492528, 0.02248939, 0.02881208, 0.03781937, 0.05066959, 0.06902809, 0.09528651, 0.1328746, 0.2638206", \
            "0.008318579, 0.01103999, 0.01475629, 0.02230446, 0.028625, 0.03763648, 0.0504967, 0.06886888, 0.09514225, 0.132744, 0.2637063", \
            "0.008211898, 0.01090723, 0.01460178, 0.0221279, 0.02844222, 0.03745382, 0.05032124, 0.06870646, 0.09499643, 0.1326153, 0.263609", \
            "0.008182334, 0.01086194, 0.01454383, 0.02205663, 0.02836598, 0.03737518, 0.05024395, 0.06863415, 0.09493177, 0.1325595, 0.2635676", \
            "0.008180002, 0.01084342, 0.01451179, 0.02200971, 0.02831253, 0.03731753, 0.05018544, 0.0685787, 0.09488279, 0.1325191, 0.2635468", \
            "0.008215938, 0.01086216, 0.0145158, 0.02199678, 0.02829168, 0.03729044, 0.05015514, 0.06854911, 0.09485774, 0.1325016, 0.2635473", \
            "0.008310582, 0.01093783, 0.01457504, 0.02203685, 0.02832238, 0.037313, 0.05017195, 0.06856387, 0.09487468, 0.1325242, 0.2635858", \
            "0.008489288, 0.01109622, 0.0147158, 0.02215645, 0.02843133, 0.03741215, 0.05026313, 0.06865014, 0.09496002, 0.1326128, 0.263689");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.01170771, 0.009278466, 0.005868766, -0.001289727, -0.007414562, -0.01624904, -0.02895888, -0.04721098, -0.07339434, -0.1109322, -0.2418261", \
            "0.0115586, 0.009123305, 0.005709544, -0.001448554, -0.007571837, -0.01640329, -0.02910986, -0.04735887, -0.07354026, -0.1110775, -0.241972", \
            "0.01141862, 0.008972194, 0.005550364, -0.001609493, -0.007730071, -0.0165581, -0.02926141, -0.04750864, -0.07368675, -0.1112214, -0.2421116", \
            "0.01129145, 0.008831732, 0.00539803, -0.0017679, -0.007886743, -0.01671034, -0.02940846, -0.04765086, -0.07382627, -0.1113583, -0.2422446", \
            "0.01119466, 0.008712045, 0.005259219, -0.001919033, -0.008036266, -0.01685292, -0.02954109, -0.04777305, -0.07393997, -0.1114659, -0.242344", \
            "0.01116127, 0.008645413, 0.005165933, -0.002033958, -0.008153955, -0.01696603, -0.02964367, -0.04786184, -0.07401518, -0.1115298, -0.2423935", \
            "0.01118426, 0.008647064, 0.005150928, -0.002064504, -0.00818858, -0.0170008, -0.02967451, -0.04788615, -0.07403158, -0.1115387, -0.2423924", \
            "0.0112485, 0.008686212, 0.005170916, -0.002063319, -0.008193676, -0.01700836, -0.0296802, -0.04788631, -0.07402439, -0.1115235, -0.2423648", \
            "0.01137234, 0.008779657, 0.005241947, -0.002015011, -0.008154182, -0.01697407, -0.02964671, -0.0478494, -0.07398089, -0.1114723, -0.2423", \
            "0.01158283, 0.00895284, 0.00538852, -0.001896004, -0.008046952, -0.01687548, -0.02955244, -0.0477548, -0.07388212, -0.1113671, -0.2421807", \
            "0.01189785, 0.009224311, 0.005629695, -0.001686176, -0.007851265, -0.01669126, -0.02937571, -0.04758094, -0.0737067, -0.1111868, -0.2419876");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.01796512, 0.02070397, 0.02443752, 0.03200616, 0.03833494, 0.04734957, 0.06020759, 0.0785756, 0.1048449, 0.1424466, 0.2734192", \
            "0.01771666, 0.02045446, 0.02418702, 0.03175414, 0.03808181, 0.04709649, 0.05995621, 0.07832576, 0.104596, 0.1421971, 0.2731724", \
            "0.01754558, 0.02028227, 0.02401325, 0.03157815, 0.03790515, 0.0469195, 0.05977879, 0.07814806, 0.1044205, 0.1420243, 0.2729972", \
            "0.01740785, 0.02014311, 0.02387254, 0.03143555, 0.03776155, 0.04677538, 0.05963487, 0.07800435, 0.1042763, 0.1418794, 0.272852", \
            "0.01729626, 0.0200278, 0.0237536, 0.03131233, 0.03763711, 0.04665121, 0.05951224, 0.07788464, 0.1041593, 0.1417643, 0.2727405", \
            "0.0172331, 0.01995729, 0.02367625, 0.03122763, 0.03755018, 0.04656434, 0.05942804, 0.07780493, 0.1040846, 0.1416941, 0.2726798", \
            "0.01723323, 0.01995185, 0.02366584, 0.03121184, 0.03753275, 0.04654678, 0.05941211, 0.07779179, 0.1040753, 0.1416887, 0.272681", \
            "0.01726771, 0.01997914, 0.02368694, 0.03122646, 0.03754529, 0.04655896, 0.05942585, 0.07780887, 0.1040961, 0.1417135, 0.2727094", \
            "0.01735056, 0.02005293, 0.02375335, 0.03128548, 0.03760199, 0.04661508, 0.05948357, 0.07787006, 0.1041619, 0.1417839, 0.2727869", \
            "0.01750416, 0.02019668, 0.02388924, 0.03141344, 0.03772724, 0.04673931, 0.05960901, 0.07799874, 0.1042955, 0.1419232, 0.2729406", \
            "0.01775244, 0.02043468, 0.0241189, 0.03163444, 0.0379449, 0.04695527, 0.05982535, 0.07821755, 0.1045184, 0.1421509, 0.2731751");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.01105382, 0.008647707, 0.005251865, -0.001903521, -0.008033603, -0.01687466, -0.02959224, -0.04785326, -0.07404401, -0.1115894, -0.2424981", \
            "0.01089187, 0.008484367, 0.00508863, -0.002065343, -0.008194152, -0.01703475, -0.029753, -0.04801435, -0.07420302, -0.1117495, -0.2426591", \
            "0.01071865, 0.008309118, 0.004912109, -0.002241566, -0.008369376, -0.01720883, -0.02992494, -0.04818407, -0.07437667, -0.1119232, -0.2428324", \
            "0.01049618, 0.008083965, 0.004684347, -0.002470555, -0.008598135, -0.01743688, -0.0301521, -0.04841058, -0.07460123, -0.1121473, -0.2430526", \
            "0.01028156, 0.007865646, 0.004462264, -0.002694202, -0.008821055, -0.01765841, -0.03037212, -0.04862982, -0.07481968, -0.1123658, -0.2432836", \
            "0.01013253, 0.007711507, 0.004302887, -0.002856489, -0.008982409, -0.01781756, -0.03052891, -0.04878423, -0.07497151, -0.1125147, -0.2434209", \
            "0.01010046, 0.007675813, 0.004263565, -0.002897811, -0.009023174, -0.01785695, -0.03056657, -0.04882021, -0.07500635, -0.1125486, -0.2434558", \
            "0.01010946, 0.007680053, 0.004263403, -0.002900273, -0.009024877, -0.01785697, -0.03056434, -0.04881569, -0.07499985, -0.1125404, -0.2434396", \
            "0.01017508, 0.007739584, 0.004317639, -0.002848777, -0.008972619, -0.01780252, -0.03050702, -0.04875544, -0.07493721, -0.1124759, -0.2433744", \
            "0.01032081, 0.00787732, 0.004448845, -0.002720903, -0.008843742, -0.01767089, -0.03037178, -0.04861643, -0.0747949, -0.1123309, -0.2432269", \
            "0.01057203, 0.008118405, 0.004682234, -0.002491367, -0.008612879, -0.0174369, -0.03013335, -0.04837316, -0.07454721, -0.1120796, -0.2429702");
        }
      }
    }
  }
}

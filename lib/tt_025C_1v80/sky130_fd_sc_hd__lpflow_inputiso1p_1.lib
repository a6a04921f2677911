/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_inputiso1p_1__tt_025C_1v80__driver") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002837654;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.0003032262;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.004170336;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.004161032;
    }
    cell_leakage_power : 0.002868062;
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
      capacitance : 0.00130969;
      rise_capacitance : 0.001306693;
      fall_capacitance : 0.001312687;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      /* left out (left_out.json): lpflow_inputiso1p_1 internal_power of A: rise_power 10.9 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001295897;
      rise_capacitance : 0.001305071;
      fall_capacitance : 0.001286723;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      internal_power () {
        when : "A";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("-0.001432734, -0.00148555, -0.001508801, -0.001521818, -0.001530208, -0.001536037, -0.0015384, -0.001540474, -0.001542338, -0.001544035, -0.001545548");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.001568838, 0.001566622, 0.00156606, 0.001566017, 0.001566007, 0.001565983, 0.001565982, 0.001565977, 0.001565977, 0.001565992, 0.001566");
        }
      }
    }
    pin ("X") {
      direction : output;
      function : "(A|SLEEP)";
      max_capacitance : 0.1551;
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
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.05939934, 0.07149057, 0.08707269, 0.1179197, 0.1435377, 0.1799924, 0.2319913, 0.3062796, 0.4125235, 0.5645083, 1.093168", \
            "0.06780915, 0.07985808, 0.09542866, 0.1263172, 0.1519764, 0.1884721, 0.2405056, 0.3148173, 0.4210477, 0.573031, 1.101632", \
            "0.07569542, 0.08776928, 0.1033432, 0.13426, 0.1599569, 0.1964883, 0.2485573, 0.3229054, 0.4291952, 0.5812192, 1.10985", \
            "0.08831367, 0.1004283, 0.115992, 0.1469047, 0.1726332, 0.2092207, 0.2613555, 0.3357565, 0.4420638, 0.5940712, 1.122748", \
            "0.1064807, 0.1188128, 0.1344062, 0.1653059, 0.1910466, 0.227673, 0.2798701, 0.3543299, 0.4606814, 0.6127299, 1.141371", \
            "0.1290409, 0.141984, 0.1577796, 0.1886497, 0.2143503, 0.2509734, 0.3032059, 0.3777533, 0.4842074, 0.6363504, 1.165165", \
            "0.1417083, 0.1552548, 0.1712788, 0.2021593, 0.2278198, 0.2644087, 0.3166288, 0.3911821, 0.4976683, 0.6498467, 1.178675", \
            "0.1541482, 0.1687048, 0.1851818, 0.2161624, 0.2417561, 0.2782809, 0.3304671, 0.405012, 0.5115188, 0.6637576, 1.192862", \
            "0.1656155, 0.1815943, 0.1988557, 0.2301388, 0.2556949, 0.2921295, 0.3442247, 0.4187267, 0.5252191, 0.6774707, 1.206624", \
            "0.1746852, 0.192509, 0.2110675, 0.2430144, 0.2685769, 0.3049132, 0.356905, 0.4313055, 0.5377441, 0.6899649, 1.219052", \
            "0.178763, 0.1988719, 0.2193792, 0.2526869, 0.2784014, 0.3146559, 0.3664988, 0.4407797, 0.5471204, 0.6992802, 1.228408");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.1957367, 0.2114087, 0.2281365, 0.2551062, 0.2742092, 0.2986504, 0.3303796, 0.3723676, 0.4291587, 0.5076668, 0.7753653", \
            "0.2017273, 0.2173736, 0.2340929, 0.2610615, 0.2801647, 0.3046094, 0.336339, 0.3783293, 0.4351235, 0.5136321, 0.7813329", \
            "0.2104615, 0.2260663, 0.242752, 0.2696942, 0.2887911, 0.3132314, 0.3449624, 0.386955, 0.443745, 0.5222583, 0.7899962", \
            "0.2282512, 0.2439116, 0.2606387, 0.2876311, 0.3067518, 0.331215, 0.3629678, 0.4049729, 0.4617716, 0.5402855, 0.8079844", \
            "0.2626363, 0.2783944, 0.2951961, 0.3222763, 0.3414613, 0.3660053, 0.3978501, 0.4399556, 0.4968592, 0.5754247, 0.8431079", \
            "0.3219686, 0.3382315, 0.3554232, 0.3829899, 0.4024611, 0.4273074, 0.4594269, 0.5017721, 0.5588356, 0.6375179, 0.9053997", \
            "0.3640077, 0.3808468, 0.3985147, 0.4266268, 0.446374, 0.4714722, 0.5038532, 0.5464631, 0.6037944, 0.6826877, 0.9506618", \
            "0.4153522, 0.4330188, 0.4513845, 0.4802112, 0.5003164, 0.5258008, 0.5585775, 0.6015589, 0.6591547, 0.7382849, 1.006625", \
            "0.4781518, 0.4969302, 0.5163236, 0.5463527, 0.5670458, 0.5930959, 0.6263938, 0.6697788, 0.7277386, 0.8071927, 1.075947", \
            "0.5544186, 0.5746024, 0.5954303, 0.6272964, 0.6488745, 0.6757351, 0.7097474, 0.7537659, 0.8122332, 0.8919815, 1.161097", \
            "0.6438253, 0.6657317, 0.6883703, 0.7227828, 0.7457042, 0.7737655, 0.8088219, 0.8537211, 0.9128502, 0.9929901, 1.262339");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.02270638, 0.0372539, 0.05780003, 0.1005639, 0.1367921, 0.1887056, 0.2630378, 0.3694247, 0.5217015, 0.7396593, 1.498075", \
            "0.02288888, 0.03737321, 0.05786105, 0.1005826, 0.1367945, 0.1887101, 0.2630385, 0.3694323, 0.5217076, 0.7396512, 1.498094", \
            "0.02323729, 0.03763278, 0.05803939, 0.1006778, 0.1368569, 0.1887407, 0.2630547, 0.3694313, 0.5217023, 0.7396585, 1.498091", \
            "0.02386846, 0.03806821, 0.05831383, 0.1008286, 0.1369669, 0.1888333, 0.2631168, 0.3694707, 0.5217272, 0.7396581, 1.498094", \
            "0.02541206, 0.03912304, 0.05898938, 0.1011842, 0.1372373, 0.1890324, 0.2632793, 0.3695909, 0.5218012, 0.7396998, 1.498099", \
            "0.02866949, 0.04146338, 0.06048041, 0.1018876, 0.137703, 0.1893871, 0.2635844, 0.3698637, 0.5220255, 0.7398638, 1.498121", \
            "0.03138669, 0.0435217, 0.06181275, 0.1025079, 0.1380783, 0.189626, 0.2637773, 0.3700479, 0.522198, 0.7400031, 1.498206", \
            "0.0350298, 0.04661678, 0.06396107, 0.1035128, 0.1386631, 0.189936, 0.2639841, 0.3702443, 0.5224061, 0.7402003, 1.498322", \
            "0.0395549, 0.05087857, 0.06721918, 0.1051991, 0.1396584, 0.1904634, 0.2642669, 0.3704504, 0.5226032, 0.7404281, 1.498493", \
            "0.04521571, 0.05666288, 0.07203857, 0.1079672, 0.1413846, 0.1913956, 0.2647191, 0.3707166, 0.5228251, 0.7406462, 1.498733", \
            "0.0520925, 0.06421414, 0.07896928, 0.1125047, 0.1443725, 0.1930689, 0.2655391, 0.3711103, 0.5231047, 0.7408892, 1.498964");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.0391721, 0.04921707, 0.06076644, 0.08147868, 0.09768726, 0.1201027, 0.1516486, 0.1967915, 0.262375, 0.3582811, 0.7019993", \
            "0.03917214, 0.0492184, 0.06077111, 0.08148483, 0.09769366, 0.1201065, 0.1516501, 0.196798, 0.2623619, 0.3582865, 0.7019987", \
            "0.0391792, 0.04923176, 0.06079081, 0.08150795, 0.09771194, 0.120123, 0.1516571, 0.1968006, 0.2623625, 0.3582766, 0.7019774", \
            "0.03956789, 0.04960846, 0.06114819, 0.0818126, 0.09797577, 0.1203336, 0.1518157, 0.1969232, 0.2624552, 0.3583279, 0.7020095", \
            "0.04023894, 0.05025651, 0.06176331, 0.08238836, 0.09852897, 0.1208636, 0.1523241, 0.1973891, 0.2628423, 0.3585943, 0.7020422", \
            "0.04299798, 0.05285785, 0.06418232, 0.08460642, 0.1006064, 0.1227643, 0.1539801, 0.1987269, 0.2638687, 0.3593621, 0.7024295", \
            "0.04554433, 0.05546822, 0.06671275, 0.08685891, 0.1026833, 0.1246602, 0.1557137, 0.200279, 0.2651964, 0.3603891, 0.7028894", \
            "0.04924475, 0.05922009, 0.07026113, 0.08999142, 0.1055844, 0.127342, 0.1581323, 0.2024086, 0.2670512, 0.361918, 0.7037131", \
            "0.05416652, 0.06440284, 0.07544337, 0.09475132, 0.1099808, 0.131278, 0.1615661, 0.2053504, 0.2694746, 0.3638235, 0.7048736", \
            "0.06059648, 0.07132969, 0.082642, 0.1016299, 0.1163748, 0.137012, 0.1665613, 0.2095635, 0.2727729, 0.3663868, 0.7064318", \
            "0.06848435, 0.07998204, 0.09194005, 0.1110441, 0.1253295, 0.1451794, 0.1736736, 0.2154436, 0.2774242, 0.3698252, 0.7081243");
        }
      }
      timing () {
        /* simulated at A=0 */
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.06284576, 0.07495203, 0.0905529, 0.1214471, 0.1471024, 0.1836002, 0.2356456, 0.3099837, 0.416277, 0.5683298, 1.097122", \
            "0.07129556, 0.0833572, 0.09893475, 0.1298509, 0.1555347, 0.1920631, 0.2441332, 0.318479, 0.4247529, 0.5767583, 1.105452", \
            "0.07944658, 0.09153471, 0.1071166, 0.1380502, 0.1637649, 0.2003225, 0.2524223, 0.3268037, 0.4331204, 0.5851921, 1.113855", \
            "0.09256051, 0.1046801, 0.1202488, 0.1511797, 0.1769188, 0.2135256, 0.2656871, 0.3401144, 0.4464535, 0.5984904, 1.12724", \
            "0.111738, 0.1240343, 0.1396283, 0.1705462, 0.196305, 0.2329468, 0.2851677, 0.359658, 0.4660462, 0.6181129, 1.146788", \
            "0.1357765, 0.1485983, 0.1643586, 0.1952439, 0.2209653, 0.257613, 0.3098701, 0.3844471, 0.4909357, 0.6431263, 1.172101", \
            "0.1493494, 0.1626694, 0.1786166, 0.2095069, 0.2351946, 0.2718094, 0.324059, 0.3986431, 0.5051604, 0.6573664, 1.186152", \
            "0.1628312, 0.17701, 0.193323, 0.2242737, 0.2498998, 0.2864642, 0.3386855, 0.4132684, 0.5198153, 0.6720923, 1.201246", \
            "0.1753476, 0.190788, 0.2077485, 0.2389295, 0.2645125, 0.3009912, 0.3531363, 0.4276864, 0.5342265, 0.6865265, 1.215786", \
            "0.1854547, 0.2025597, 0.2206039, 0.252295, 0.2778632, 0.3142526, 0.3663062, 0.4407642, 0.5472624, 0.6995443, 1.228778", \
            "0.1905027, 0.2096957, 0.2294234, 0.2621649, 0.28782, 0.324118, 0.3760369, 0.4503957, 0.556806, 0.7090381, 1.238276");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.2127607, 0.2284457, 0.2451852, 0.2721708, 0.2912794, 0.3157181, 0.3474423, 0.3894199, 0.4461993, 0.5246945, 0.7923743", \
            "0.2185908, 0.2342465, 0.2509768, 0.2779613, 0.2970697, 0.321515, 0.3532402, 0.3952233, 0.4520103, 0.5305101, 0.7981912", \
            "0.2261867, 0.241798, 0.2584941, 0.2854507, 0.3045515, 0.3289904, 0.3607162, 0.4027016, 0.4594782, 0.5379838, 0.8056945", \
            "0.2415559, 0.2572083, 0.2739358, 0.3009173, 0.3200298, 0.3444804, 0.3762178, 0.418205, 0.4749851, 0.5534845, 0.8211673", \
            "0.2706289, 0.2863547, 0.3031464, 0.3302197, 0.3493956, 0.3739227, 0.4057433, 0.4478171, 0.5046807, 0.583214, 0.8508654", \
            "0.3206584, 0.3367802, 0.3539206, 0.3814682, 0.4009252, 0.4257474, 0.4578363, 0.5001413, 0.5571691, 0.6358185, 0.9036299", \
            "0.35704, 0.3735171, 0.3910255, 0.4190878, 0.4388428, 0.4639511, 0.4963288, 0.5389152, 0.5962091, 0.675056, 0.9429526", \
            "0.4024882, 0.4195034, 0.4375289, 0.4662723, 0.4863996, 0.5119217, 0.5447358, 0.5877452, 0.6453701, 0.7244755, 0.9927147", \
            "0.4596173, 0.4773585, 0.4960884, 0.5257826, 0.5464773, 0.572604, 0.6060239, 0.6495696, 0.7076474, 0.7871264, 1.055789", \
            "0.5308463, 0.5496108, 0.569326, 0.6003626, 0.6218413, 0.6487902, 0.6830306, 0.727337, 0.7860732, 0.8660196, 1.13511", \
            "0.6166443, 0.6367322, 0.6577839, 0.6906827, 0.7132359, 0.7413042, 0.7766475, 0.8219828, 0.8815913, 0.9621551, 1.231738");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.02294833, 0.0374901, 0.05801337, 0.1007441, 0.1369563, 0.1888566, 0.2631706, 0.3695528, 0.5218258, 0.7397616, 1.498187", \
            "0.0230703, 0.0375703, 0.05805493, 0.1007536, 0.1369561, 0.1888552, 0.263175, 0.3695572, 0.5218163, 0.73977, 1.49818", \
            "0.02338137, 0.03780051, 0.05820856, 0.1008375, 0.1370075, 0.1888833, 0.263187, 0.3695571, 0.5218258, 0.7397632, 1.498194", \
            "0.02390937, 0.03816333, 0.05844698, 0.1009696, 0.1371105, 0.188972, 0.2632467, 0.3695935, 0.5218454, 0.7397713, 1.498178", \
            "0.02524048, 0.03907569, 0.05902009, 0.1012864, 0.1373587, 0.1891598, 0.2634054, 0.36971, 0.5219203, 0.7398033, 1.498176", \
            "0.02811761, 0.04111556, 0.0603188, 0.1019031, 0.1377746, 0.1894893, 0.2636999, 0.3699859, 0.5221411, 0.7399771, 1.498249", \
            "0.03046874, 0.04286507, 0.06145584, 0.1024392, 0.1381029, 0.1897113, 0.2638848, 0.3701641, 0.5223242, 0.7401205, 1.49831", \
            "0.03376192, 0.04556612, 0.06327781, 0.1032825, 0.1386, 0.1899869, 0.2640802, 0.3703597, 0.5225207, 0.7403252, 1.498447", \
            "0.0379071, 0.04934316, 0.06609081, 0.1047023, 0.1394338, 0.1904332, 0.2643367, 0.3705572, 0.5227275, 0.7405407, 1.498632", \
            "0.04303532, 0.05446372, 0.07024411, 0.1070108, 0.1408619, 0.1912016, 0.2647237, 0.3708108, 0.5229499, 0.7407716, 1.498848", \
            "0.04931315, 0.06122824, 0.07625007, 0.1107754, 0.1432867, 0.1925522, 0.2653938, 0.3711586, 0.5232068, 0.7410237, 1.499118");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.0391721, 0.04921555, 0.06076274, 0.08146921, 0.09767521, 0.1200949, 0.1516446, 0.1968066, 0.2623709, 0.3582897, 0.7019816", \
            "0.03917215, 0.04921745, 0.06076625, 0.08147383, 0.09768111, 0.1201015, 0.15165, 0.1968116, 0.2623622, 0.358284, 0.7019828", \
            "0.03917579, 0.04922444, 0.0607773, 0.08149014, 0.09769841, 0.1201155, 0.1516567, 0.1968005, 0.2623667, 0.358277, 0.7019736", \
            "0.03940908, 0.04946636, 0.06100892, 0.08168064, 0.09785438, 0.1202399, 0.151747, 0.1968748, 0.2624064, 0.3583054, 0.7019838", \
            "0.03980964, 0.04988381, 0.06144022, 0.08212185, 0.09829563, 0.1206659, 0.1521572, 0.1972441, 0.2627217, 0.3585077, 0.7020773", \
            "0.04157526, 0.05168313, 0.06324391, 0.08390353, 0.1000141, 0.1222691, 0.153578, 0.1984163, 0.2636047, 0.3591812, 0.7023072", \
            "0.04302163, 0.05328981, 0.06498864, 0.08570929, 0.1017798, 0.1239597, 0.1551537, 0.1998446, 0.2648343, 0.3600979, 0.7027121", \
            "0.04522321, 0.05567387, 0.06746548, 0.0881917, 0.1042396, 0.1263549, 0.1574269, 0.2018922, 0.266617, 0.3615268, 0.7034093", \
            "0.04832912, 0.0589925, 0.07092478, 0.0917545, 0.1077908, 0.1298048, 0.1606433, 0.2047908, 0.2690847, 0.3634791, 0.7044746", \
            "0.05289246, 0.06379036, 0.07589402, 0.09681114, 0.1128007, 0.1346639, 0.1652271, 0.2089233, 0.2725384, 0.3662102, 0.7058919", \
            "0.05878669, 0.07015539, 0.08262715, 0.1037679, 0.1197152, 0.1413665, 0.1715093, 0.2145587, 0.2772986, 0.3698872, 0.7076895");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.007894461, 0.0106976, 0.01444291, 0.02192722, 0.02815375, 0.03701754, 0.04966505, 0.06773629, 0.09357927, 0.130552, 0.2591808", \
            "0.007832522, 0.01061569, 0.01435566, 0.02185464, 0.02809367, 0.03696992, 0.04962657, 0.06770476, 0.09355094, 0.1305263, 0.2591554", \
            "0.007750002, 0.01051719, 0.01424755, 0.0217488, 0.02799617, 0.03688342, 0.04955158, 0.06763952, 0.09349167, 0.1304689, 0.2590989", \
            "0.00761532, 0.01035819, 0.01407175, 0.02156719, 0.02782094, 0.03672108, 0.04940514, 0.06750827, 0.09337434, 0.1303615, 0.2590025", \
            "0.007462435, 0.01017724, 0.01386989, 0.02134988, 0.02760359, 0.03651062, 0.04920865, 0.06732964, 0.09321399, 0.1302184, 0.2588775", \
            "0.007355295, 0.01003928, 0.01370768, 0.02116437, 0.02741106, 0.03631733, 0.04902154, 0.06715538, 0.09305721, 0.1300806, 0.2587729", \
            "0.007343989, 0.01001161, 0.01366655, 0.02110891, 0.02734983, 0.03625272, 0.04895683, 0.06709417, 0.09300291, 0.1300348, 0.2587454", \
            "0.007378467, 0.01002937, 0.01367003, 0.02109644, 0.02733033, 0.03622816, 0.04893014, 0.06706899, 0.09298251, 0.1300221, 0.2587519", \
            "0.007476549, 0.01010964, 0.01373481, 0.02114337, 0.02736892, 0.03625991, 0.04895766, 0.0670957, 0.09301204, 0.1300574, 0.2588024", \
            "0.007663819, 0.01027798, 0.01388633, 0.02127487, 0.02749056, 0.03637293, 0.04906423, 0.06719906, 0.09311617, 0.130165, 0.258924", \
            "0.007966574, 0.01056075, 0.01415124, 0.02151787, 0.02772238, 0.03659445, 0.04927732, 0.06740649, 0.09332131, 0.1303726, 0.2591449");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.01138897, 0.00898629, 0.005561863, -0.001535007, -0.007573853, -0.01627358, -0.02878598, -0.04675203, -0.07251604, -0.1094311, -0.2379873", \
            "0.01126191, 0.00881498, 0.005384746, -0.001714876, -0.00775457, -0.01645371, -0.02896477, -0.04692893, -0.07269153, -0.1096057, -0.2381611", \
            "0.011158, 0.008677856, 0.005239805, -0.001865867, -0.007907115, -0.01660659, -0.02911667, -0.04707974, -0.07284003, -0.1097521, -0.2383045", \
            "0.01107526, 0.00857149, 0.005124758, -0.001989378, -0.008033142, -0.01673281, -0.02924141, -0.04720181, -0.07295955, -0.109869, -0.2384164", \
            "0.01102125, 0.008499931, 0.005039774, -0.002089147, -0.008136996, -0.01683696, -0.02934205, -0.04729677, -0.07304829, -0.1099519, -0.2384907", \
            "0.01103296, 0.008485406, 0.005002828, -0.002149958, -0.008205713, -0.01690809, -0.02940995, -0.0473571, -0.07309887, -0.1099928, -0.2385161", \
            "0.0110825, 0.00851562, 0.005017669, -0.002151463, -0.008213382, -0.01691889, -0.02942047, -0.04736419, -0.0731007, -0.1099886, -0.2385013", \
            "0.01117714, 0.008585821, 0.005069365, -0.002119314, -0.008189144, -0.01689974, -0.02940262, -0.04734411, -0.07307587, -0.1099578, -0.2384594", \
            "0.01133659, 0.008713996, 0.005174817, -0.002037473, -0.008117435, -0.01683537, -0.02934182, -0.0472829, -0.07301109, -0.1098877, -0.2383777", \
            "0.01158957, 0.008926947, 0.005359481, -0.001881703, -0.007974524, -0.01670274, -0.02921574, -0.0471591, -0.07288575, -0.1097582, -0.2382372", \
            "0.01195462, 0.009243824, 0.005642885, -0.001631666, -0.007739546, -0.01648053, -0.02900282, -0.04695129, -0.07267882, -0.1095489, -0.2380187");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.00846934, 0.01126205, 0.01500375, 0.02249486, 0.02872935, 0.03760301, 0.05026135, 0.06834362, 0.0941967, 0.131179, 0.2598239", \
            "0.008377568, 0.01115226, 0.01488668, 0.02238669, 0.02863062, 0.03751441, 0.05018039, 0.06826877, 0.09412518, 0.1311108, 0.2597575", \
            "0.008294132, 0.01105529, 0.01478091, 0.02228101, 0.02853127, 0.03742406, 0.05010001, 0.06819656, 0.09405871, 0.1310444, 0.2596937", \
            "0.00818043, 0.01091988, 0.01462977, 0.02212261, 0.0283773, 0.03728051, 0.04997005, 0.0680805, 0.09395485, 0.1309511, 0.2596068", \
            "0.008053071, 0.01076642, 0.01445692, 0.02193466, 0.02818832, 0.03709699, 0.04979857, 0.06792476, 0.09381607, 0.1308279, 0.2595011", \
            "0.007963212, 0.01064758, 0.01431519, 0.02177041, 0.02801676, 0.03692382, 0.04963031, 0.06776802, 0.09367533, 0.1307053, 0.2594106", \
            "0.007953451, 0.01062206, 0.01427685, 0.02171827, 0.02795891, 0.0368623, 0.04956812, 0.06770885, 0.09362219, 0.1306598, 0.2593818", \
            "0.007984302, 0.01063689, 0.01427808, 0.02170419, 0.02793786, 0.03683592, 0.04953919, 0.06768074, 0.09359841, 0.1306431, 0.2593849", \
            "0.008072856, 0.01070842, 0.01433481, 0.02174375, 0.02796923, 0.03686036, 0.04955895, 0.06769906, 0.0936189, 0.1306691, 0.2594263", \
            "0.008244612, 0.01086198, 0.01447223, 0.02186192, 0.0280778, 0.03696032, 0.04965215, 0.06778838, 0.09370824, 0.130761, 0.2595305", \
            "0.008525464, 0.0111238, 0.01471697, 0.02208569, 0.0282908, 0.03716324, 0.04984653, 0.06797665, 0.09389344, 0.1309481, 0.2597297");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.01243444, 0.01005648, 0.006636128, -0.0004556294, -0.006492334, -0.01519241, -0.02770817, -0.0456799, -0.07145065, -0.1083726, -0.2369401", \
            "0.01231376, 0.009880666, 0.006453617, -0.000641484, -0.006679672, -0.01537937, -0.02789379, -0.04586318, -0.07163223, -0.108553, -0.2371189", \
            "0.01221672, 0.009743546, 0.006309037, -0.0007915841, -0.006831606, -0.01553228, -0.02804637, -0.04601544, -0.07178246, -0.1087012, -0.2372642", \
            "0.01213375, 0.00963516, 0.006194069, -0.0009126341, -0.006954609, -0.01565557, -0.02816876, -0.04613621, -0.07190195, -0.1088196, -0.2373788", \
            "0.0120607, 0.009547871, 0.006097451, -0.001019072, -0.007063213, -0.01576349, -0.0282734, -0.04623635, -0.07199797, -0.1089117, -0.2374674", \
            "0.01200642, 0.009476152, 0.006009883, -0.001123333, -0.007171928, -0.01587186, -0.02837708, -0.04633257, -0.07208588, -0.1089923, -0.2375381", \
            "0.01199161, 0.009448208, 0.005970338, -0.00117553, -0.007228195, -0.01592917, -0.02843217, -0.04638327, -0.07213088, -0.1090319, -0.2375689", \
            "0.01199398, 0.009433425, 0.005941139, -0.001220627, -0.007279035, -0.01598246, -0.02848416, -0.04643064, -0.07217213, -0.1090664, -0.2375926", \
            "0.01202982, 0.009446571, 0.005936268, -0.00124519, -0.007311603, -0.01601966, -0.02852169, -0.04646454, -0.07219979, -0.1090869, -0.2375999", \
            "0.01213209, 0.009518867, 0.005985914, -0.001220105, -0.007297339, -0.01601317, -0.02851854, -0.04646003, -0.07219022, -0.1090703, -0.2375696", \
            "0.01233618, 0.00968607, 0.006126292, -0.001108146, -0.007198384, -0.01592473, -0.02843661, -0.04637978, -0.07210724, -0.1089816, -0.2374673");
        }
      }
    }
  }
}

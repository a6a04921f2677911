/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_025C_1v80__driver") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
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
      internal_power () {
        when : "SLEEP";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.002185242, 0.002121386, 0.002038947, 0.001943157, 0.001862647, 0.001842507, 0.001873628, 0.001946522, 0.002079272, 0.002298188, 0.002631021");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.00839534, 0.008203025, 0.008078117, 0.007997714, 0.007963687, 0.007992102, 0.008042446, 0.00812821, 0.008265489, 0.008477221, 0.008787676");
        }
      }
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
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: rise_power 12.1 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: fall_power 13.0 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.0721;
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
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.07914999, 0.09781707, 0.1197956, 0.1597662, 0.1907881, 0.2328001, 0.2898144, 0.3673578, 0.4729331, 0.6167992, 1.080426", \
            "0.08686864, 0.1054156, 0.1273441, 0.1673545, 0.1984437, 0.2405411, 0.2976561, 0.3752673, 0.4809001, 0.6247836, 1.088439", \
            "0.09413336, 0.1126031, 0.1344682, 0.1744561, 0.2055638, 0.2477111, 0.3048987, 0.3825897, 0.488321, 0.6323286, 1.096069", \
            "0.105805, 0.1241419, 0.1459135, 0.1858393, 0.2169493, 0.2591327, 0.3163844, 0.3941677, 0.4999748, 0.6440018, 1.107889", \
            "0.1226167, 0.1408015, 0.1624625, 0.2022869, 0.2333667, 0.2755554, 0.3328401, 0.4106936, 0.5165975, 0.6607311, 1.124931", \
            "0.1437931, 0.1618286, 0.1833218, 0.2229626, 0.2539799, 0.2961268, 0.3534201, 0.4313097, 0.5372729, 0.6815148, 1.145674", \
            "0.1559161, 0.1739023, 0.1952821, 0.2347937, 0.2657486, 0.3078501, 0.3651119, 0.4429966, 0.5489897, 0.6932986, 1.157752", \
            "0.1681734, 0.1862242, 0.2074988, 0.2468203, 0.2776937, 0.3197271, 0.3769287, 0.4547893, 0.5607842, 0.7051334, 1.169789", \
            "0.17995, 0.1982656, 0.219478, 0.2586021, 0.2893589, 0.331275, 0.3883917, 0.4661917, 0.5721487, 0.7164834, 1.18113", \
            "0.1899069, 0.2089014, 0.2301845, 0.269089, 0.2997008, 0.3414825, 0.3984714, 0.4761573, 0.5820403, 0.7263197, 1.190882", \
            "0.1955376, 0.2159202, 0.2376246, 0.2763904, 0.3068217, 0.3484207, 0.4052482, 0.4828011, 0.5885624, 0.732772, 1.197379");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.1071251, 0.1154582, 0.1238509, 0.1370845, 0.1463634, 0.1581499, 0.1733, 0.1930422, 0.2191472, 0.2541052, 0.3656741", \
            "0.1166026, 0.1249363, 0.1333382, 0.1465903, 0.1558788, 0.1676745, 0.1828316, 0.202583, 0.228692, 0.2636563, 0.375337", \
            "0.1277923, 0.1361652, 0.1446112, 0.157925, 0.1672437, 0.1790665, 0.1942432, 0.2140057, 0.2401239, 0.2751017, 0.3866791", \
            "0.1471532, 0.1556013, 0.164118, 0.1775405, 0.1869268, 0.1988192, 0.2140648, 0.2338874, 0.2600519, 0.2950545, 0.4066526", \
            "0.1819555, 0.1906583, 0.1993923, 0.2130977, 0.2226457, 0.2347025, 0.2500927, 0.2700298, 0.2962774, 0.3313215, 0.442978", \
            "0.2367179, 0.2461261, 0.2554224, 0.2698069, 0.2797217, 0.2921519, 0.3079097, 0.3281771, 0.3546688, 0.3898897, 0.50168", \
            "0.2742999, 0.2842873, 0.294087, 0.3090716, 0.3193046, 0.3320456, 0.3480837, 0.3685893, 0.3952843, 0.4306666, 0.5426122", \
            "0.3193151, 0.3300859, 0.3405809, 0.3564074, 0.3670697, 0.3802272, 0.3966657, 0.4175325, 0.4445168, 0.4800637, 0.5921568", \
            "0.3735502, 0.3853392, 0.3967734, 0.4137997, 0.4250862, 0.438848, 0.4558554, 0.477226, 0.5046055, 0.5404159, 0.652676", \
            "0.438683, 0.4516362, 0.4642069, 0.4828364, 0.4950353, 0.5096991, 0.5275357, 0.5496371, 0.5776025, 0.613824, 0.726379", \
            "0.5156221, 0.5297804, 0.5435516, 0.5639429, 0.5772276, 0.59303, 0.6119577, 0.635026, 0.6638097, 0.7006436, 0.8136465");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.05057096, 0.07446801, 0.1033278, 0.156907, 0.1990317, 0.2564657, 0.3347911, 0.4416302, 0.5873631, 0.7861913, 1.427519", \
            "0.05061085, 0.07448625, 0.1033345, 0.1569085, 0.1990302, 0.2564661, 0.3347936, 0.4416248, 0.5873648, 0.7861785, 1.427508", \
            "0.05072755, 0.07457217, 0.1033971, 0.1569402, 0.1990484, 0.2564773, 0.3347895, 0.4416294, 0.5873655, 0.786192, 1.4275", \
            "0.05089998, 0.07469058, 0.1034952, 0.1570172, 0.1991198, 0.2565282, 0.334826, 0.441649, 0.5873745, 0.7861845, 1.427523", \
            "0.0513906, 0.07496496, 0.1037035, 0.1572033, 0.1992755, 0.2566587, 0.3349376, 0.441725, 0.5874187, 0.7862188, 1.427512", \
            "0.05260283, 0.07563595, 0.1041025, 0.1574749, 0.1995483, 0.2569168, 0.3351799, 0.4419353, 0.5875846, 0.7863198, 1.427557", \
            "0.05384211, 0.07631306, 0.1044757, 0.1576685, 0.1997165, 0.257078, 0.3353395, 0.4420862, 0.587728, 0.7864528, 1.427603", \
            "0.05594442, 0.07753865, 0.1051359, 0.1579581, 0.1999136, 0.2572472, 0.3355117, 0.4422711, 0.5879084, 0.7866095, 1.427718", \
            "0.05912571, 0.07961372, 0.1063478, 0.158461, 0.2002266, 0.2574821, 0.3357065, 0.4424567, 0.5880995, 0.7868077, 1.427842", \
            "0.06380052, 0.08307462, 0.1085121, 0.1594137, 0.2007908, 0.2578225, 0.3359646, 0.4426779, 0.5882973, 0.7869983, 1.428063", \
            "0.07013748, 0.08847377, 0.1123462, 0.1612576, 0.2018711, 0.2584398, 0.3363461, 0.4429739, 0.5885695, 0.7872461, 1.428274");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.02451222, 0.0303019, 0.03686332, 0.04852747, 0.05748526, 0.06961354, 0.08618866, 0.1090155, 0.1406556, 0.1844893, 0.3287333", \
            "0.02454752, 0.03033689, 0.03689626, 0.0485484, 0.05750589, 0.06961893, 0.086171, 0.1090223, 0.1406013, 0.1844731, 0.3288061", \
            "0.02493031, 0.03069407, 0.0372174, 0.04880565, 0.05772097, 0.06979967, 0.08632769, 0.1091103, 0.1407128, 0.1845603, 0.3288513", \
            "0.02554948, 0.03127874, 0.03777142, 0.04931423, 0.05819357, 0.07024607, 0.08672848, 0.1094726, 0.1409984, 0.1847543, 0.328916", \
            "0.02719668, 0.03284519, 0.03923111, 0.05061797, 0.05939208, 0.07129879, 0.08763103, 0.1102018, 0.1415301, 0.1851324, 0.3290787", \
            "0.0310387, 0.03663446, 0.04284068, 0.05387881, 0.06244595, 0.07411484, 0.09013665, 0.1123292, 0.143315, 0.1864721, 0.3296442", \
            "0.03411812, 0.03977797, 0.0459109, 0.0567367, 0.06510171, 0.07652545, 0.09226464, 0.1141713, 0.1448273, 0.187649, 0.3303856", \
            "0.03816543, 0.04400593, 0.05013556, 0.06069256, 0.06882587, 0.0799404, 0.09533141, 0.1168114, 0.1469576, 0.1893368, 0.3312133", \
            "0.0435391, 0.04967674, 0.0559059, 0.0662659, 0.07412821, 0.08486361, 0.09973444, 0.1206178, 0.1500997, 0.1918123, 0.3324434", \
            "0.04983072, 0.05649542, 0.06313081, 0.07368012, 0.0813917, 0.09174978, 0.1060529, 0.1261508, 0.1546951, 0.1953951, 0.3342895", \
            "0.05680387, 0.06403377, 0.07118815, 0.0822462, 0.09001839, 0.1001932, 0.1140062, 0.1333143, 0.1608422, 0.2003078, 0.336855");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.06195707, 0.08029203, 0.1018549, 0.1412695, 0.1720214, 0.2138006, 0.2706398, 0.3480424, 0.4535188, 0.5973241, 1.060923", \
            "0.06901946, 0.0874765, 0.1091717, 0.1488557, 0.1797831, 0.2217426, 0.2787543, 0.3563155, 0.4619315, 0.6058461, 1.069615", \
            "0.07684578, 0.0956508, 0.1176226, 0.1575578, 0.1885513, 0.2306162, 0.2877614, 0.3654679, 0.4712255, 0.6152792, 1.079265", \
            "0.09097805, 0.1103439, 0.1327603, 0.1731097, 0.2043785, 0.2467051, 0.3039907, 0.3818025, 0.4876929, 0.631892, 1.09616", \
            "0.1140738, 0.1356951, 0.1597581, 0.2018083, 0.2337814, 0.2765459, 0.334278, 0.4125471, 0.5186763, 0.6629927, 1.127548", \
            "0.1488045, 0.1751494, 0.203107, 0.2498826, 0.2842534, 0.3293423, 0.3889384, 0.4684196, 0.5754353, 0.720587, 1.185659", \
            "0.1716519, 0.2020984, 0.2334168, 0.2843181, 0.3209972, 0.3683104, 0.4302064, 0.5116106, 0.6200656, 0.7659314, 1.232187", \
            "0.1985456, 0.2339504, 0.270023, 0.3267907, 0.3666735, 0.4173811, 0.4824786, 0.5672535, 0.6784694, 0.8264537, 1.294948", \
            "0.2309651, 0.2724123, 0.3142481, 0.3793419, 0.4237789, 0.4792988, 0.5493073, 0.6387734, 0.7547992, 0.9067505, 1.379883", \
            "0.2709675, 0.3194496, 0.3681707, 0.443426, 0.4944143, 0.5567546, 0.6337409, 0.7302538, 0.8530842, 1.011819, 1.495051", \
            "0.3205043, 0.3762915, 0.4328383, 0.5197464, 0.5784003, 0.6497997, 0.7365058, 0.8427117, 0.9752585, 1.143453, 1.643667");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.02080669, 0.02548259, 0.03087174, 0.0405083, 0.04795653, 0.05801927, 0.07164778, 0.09014558, 0.1152952, 0.1495301, 0.2597593", \
            "0.02763873, 0.03310081, 0.03907746, 0.04928615, 0.0569093, 0.06710204, 0.0808072, 0.09929204, 0.1244326, 0.1586606, 0.2688768", \
            "0.03386603, 0.03993579, 0.04652887, 0.05782946, 0.06611588, 0.07701668, 0.09135636, 0.1102995, 0.1357241, 0.1699821, 0.2801724", \
            "0.04317539, 0.05063061, 0.0585611, 0.07156414, 0.08084901, 0.09282328, 0.1082038, 0.1282968, 0.1547466, 0.1898526, 0.3007328", \
            "0.05487512, 0.06478445, 0.07521822, 0.09176348, 0.1032536, 0.1175903, 0.1355974, 0.1582837, 0.1872819, 0.2246274, 0.3386086", \
            "0.06766339, 0.081186, 0.0952157, 0.1173257, 0.1325782, 0.151277, 0.1740075, 0.2019223, 0.2363914, 0.2793465, 0.4034973", \
            "0.07368662, 0.0895656, 0.1061118, 0.1320802, 0.1497, 0.1713841, 0.1978054, 0.2296889, 0.2684688, 0.3160716, 0.4498198", \
            "0.07861628, 0.09721023, 0.1166273, 0.1472304, 0.1679893, 0.1931321, 0.2236721, 0.2606979, 0.3051322, 0.3587584, 0.505363", \
            "0.08137865, 0.1033744, 0.1262097, 0.16219, 0.1866811, 0.216401, 0.2520887, 0.2948824, 0.3464974, 0.4082251, 0.5723516", \
            "0.08038618, 0.1064257, 0.1335112, 0.1759558, 0.2047815, 0.2398586, 0.2820718, 0.3323922, 0.3921497, 0.4638591, 0.651379", \
            "0.07359623, 0.1042879, 0.1362771, 0.1864942, 0.2204571, 0.2615967, 0.3112334, 0.3705403, 0.4408031, 0.5236964, 0.7404043");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.05061133, 0.0744866, 0.103332, 0.1569072, 0.1990293, 0.2564648, 0.3347937, 0.4416296, 0.5873613, 0.7861882, 1.427511", \
            "0.05151741, 0.0749574, 0.1035665, 0.1569459, 0.1990358, 0.2564649, 0.3347926, 0.4416307, 0.5873692, 0.7861769, 1.427498", \
            "0.05322967, 0.07661383, 0.104913, 0.1577546, 0.1995298, 0.2567091, 0.3348532, 0.4416316, 0.5873657, 0.78619, 1.427501", \
            "0.05639262, 0.07933426, 0.1072842, 0.1597125, 0.2011475, 0.2578966, 0.3357148, 0.4421196, 0.5875313, 0.786186, 1.42751", \
            "0.0644634, 0.08700005, 0.1142304, 0.1651378, 0.2057526, 0.2616742, 0.3384835, 0.4439849, 0.5887711, 0.7869444, 1.427523", \
            "0.08149287, 0.1038873, 0.1304551, 0.1800463, 0.219474, 0.2735624, 0.3482589, 0.4517352, 0.5941188, 0.7902811, 1.428641", \
            "0.09515045, 0.1179942, 0.1447393, 0.1937556, 0.2324829, 0.2858016, 0.3592165, 0.4607653, 0.6015233, 0.7955165, 1.430395", \
            "0.1128683, 0.1368098, 0.1641126, 0.2133651, 0.2515726, 0.3041151, 0.3762758, 0.4760803, 0.6141831, 0.8058189, 1.434934", \
            "0.1352272, 0.1612282, 0.1900865, 0.2403416, 0.2788748, 0.3308539, 0.4020761, 0.5000017, 0.6357624, 0.8237089, 1.445058", \
            "0.1628454, 0.1915427, 0.2231987, 0.2764446, 0.3159712, 0.3685894, 0.439506, 0.5362178, 0.6693025, 0.8540342, 1.465355", \
            "0.1949404, 0.2274273, 0.2626936, 0.321349, 0.3634633, 0.4179234, 0.4899718, 0.5868409, 0.7184107, 0.8995347, 1.499757");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.015121, 0.02031752, 0.0266297, 0.03849867, 0.04790712, 0.06075537, 0.07835459, 0.1023862, 0.1352324, 0.1800857, 0.3248106", \
            "0.01819569, 0.02354753, 0.02967824, 0.0408966, 0.04982374, 0.06210944, 0.07918085, 0.1028185, 0.1354161, 0.1801351, 0.3248001", \
            "0.02090354, 0.026439, 0.03297504, 0.0446694, 0.05374924, 0.065999, 0.08275781, 0.1057093, 0.1374523, 0.1813093, 0.3248912", \
            "0.02703097, 0.03305814, 0.03977233, 0.0515397, 0.06052496, 0.07268395, 0.08924788, 0.1117996, 0.1429531, 0.1857634, 0.3268056", \
            "0.03756738, 0.04495525, 0.05270195, 0.06568794, 0.07525432, 0.0876755, 0.1042091, 0.1263445, 0.1565001, 0.1978046, 0.3345886", \
            "0.05388468, 0.06345862, 0.07345374, 0.08943527, 0.1004523, 0.1144528, 0.132385, 0.1555831, 0.1861475, 0.2267585, 0.3582782", \
            "0.06524667, 0.07656562, 0.08797429, 0.1060905, 0.1186592, 0.1340832, 0.153382, 0.1779184, 0.2096387, 0.2511959, 0.3817273", \
            "0.07919678, 0.09254365, 0.1059846, 0.1265898, 0.140763, 0.1583651, 0.1798764, 0.2063629, 0.2399065, 0.283203, 0.4147667", \
            "0.09676812, 0.1124814, 0.1283049, 0.1525214, 0.1686675, 0.1883784, 0.2128369, 0.2426676, 0.2790429, 0.32491, 0.4610499", \
            "0.1187463, 0.1376208, 0.1562326, 0.1847057, 0.2036864, 0.2264832, 0.2538716, 0.2876551, 0.3288971, 0.3788841, 0.5222708", \
            "0.1454621, 0.1682101, 0.1904934, 0.2238379, 0.246052, 0.2727408, 0.3045717, 0.342442, 0.3888594, 0.4455331, 0.5995625");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.008808962, 0.01096741, 0.01351989, 0.01817247, 0.02178631, 0.02668305, 0.03333107, 0.04237391, 0.0546867, 0.07146711, 0.1255545", \
            "0.008685436, 0.01083049, 0.01337859, 0.01803725, 0.02165999, 0.02656743, 0.0332271, 0.04227778, 0.05459853, 0.07138436, 0.1254782", \
            "0.008564712, 0.01069748, 0.01323742, 0.01789337, 0.0215196, 0.02643407, 0.03310259, 0.04216413, 0.05449176, 0.07128397, 0.1253872", \
            "0.008407691, 0.0105231, 0.01305041, 0.01769767, 0.02132405, 0.0262432, 0.0329215, 0.0419956, 0.05433821, 0.07114438, 0.1252665", \
            "0.008260994, 0.01035724, 0.01286999, 0.0175034, 0.02112598, 0.02604489, 0.03272769, 0.04181161, 0.05416754, 0.07098892, 0.1251386", \
            "0.00818445, 0.01025987, 0.01275611, 0.01737158, 0.02098646, 0.0259005, 0.03258213, 0.04166986, 0.05403405, 0.0708683, 0.1250473", \
            "0.00819392, 0.01025831, 0.01274553, 0.01735042, 0.02096022, 0.02586993, 0.03254886, 0.0416358, 0.05400232, 0.07084068, 0.1250347", \
            "0.008251264, 0.01030414, 0.01278176, 0.01737513, 0.02097911, 0.02588354, 0.03255837, 0.04164298, 0.05400986, 0.07085097, 0.1250576", \
            "0.008375654, 0.01041627, 0.01288352, 0.01746422, 0.02106159, 0.02595976, 0.03262914, 0.0417099, 0.05407494, 0.07091682, 0.125131", \
            "0.008595546, 0.01062339, 0.01307951, 0.01764632, 0.02123621, 0.02612704, 0.03278972, 0.04186506, 0.05422658, 0.07106737, 0.1252873", \
            "0.008940457, 0.01095535, 0.0133999, 0.01795184, 0.02153357, 0.02641621, 0.03307107, 0.04213956, 0.05449588, 0.07133358, 0.1255558");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.01113956, 0.009352737, 0.007103463, 0.002782937, -0.0006797993, -0.005444993, -0.01198369, -0.02093752, -0.03318072, -0.04990786, -0.1039223", \
            "0.01093889, 0.00914885, 0.006900728, 0.00258489, -0.0008740526, -0.005634933, -0.01216963, -0.02111963, -0.03336025, -0.05008526, -0.1040995", \
            "0.01078025, 0.008982787, 0.006733391, 0.002421527, -0.001033926, -0.005790778, -0.01232133, -0.02126796, -0.03350491, -0.05022698, -0.1042352", \
            "0.01064694, 0.00883769, 0.006584397, 0.002275951, -0.001174572, -0.005925155, -0.0124496, -0.02139014, -0.03362198, -0.05033942, -0.1043405", \
            "0.01052811, 0.008698542, 0.006436935, 0.002132021, -0.001310772, -0.006050559, -0.01256277, -0.02149158, -0.0337127, -0.05042098, -0.1044091", \
            "0.01046835, 0.008607788, 0.006328636, 0.002018107, -0.001419535, -0.006149022, -0.01264703, -0.02155975, -0.03376578, -0.05046008, -0.1044269", \
            "0.01048204, 0.008601637, 0.006309333, 0.001990257, -0.001447543, -0.006173851, -0.01266565, -0.02157044, -0.0337677, -0.05045379, -0.1044066", \
            "0.01054415, 0.008641214, 0.006332906, 0.002000742, -0.001439773, -0.006165368, -0.01265297, -0.02155101, -0.03373976, -0.05041745, -0.1043552", \
            "0.01067438, 0.008745868, 0.006418697, 0.002068796, -0.001377521, -0.006105423, -0.01259158, -0.02148467, -0.03366651, -0.0503359, -0.1042584", \
            "0.01089571, 0.008938328, 0.006589556, 0.00221772, -0.001237137, -0.005970415, -0.01245806, -0.02134882, -0.0335252, -0.05018735, -0.1040946", \
            "0.01123582, 0.009246205, 0.006873097, 0.002475418, -0.0009906332, -0.005732381, -0.01222474, -0.02111616, -0.03328947, -0.04994596, -0.1038388");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.01097775, 0.01309819, 0.01560327, 0.02019346, 0.02377647, 0.02864612, 0.03527282, 0.0442992, 0.05660132, 0.07337521, 0.127458", \
            "0.01078399, 0.01289577, 0.01541243, 0.02003186, 0.02363603, 0.02852832, 0.03517805, 0.04422538, 0.05654435, 0.07333213, 0.127434", \
            "0.01068526, 0.01276872, 0.01526852, 0.01988261, 0.0234914, 0.02839389, 0.03505777, 0.04412127, 0.05645821, 0.07326292, 0.1273924", \
            "0.01061944, 0.01268119, 0.01516082, 0.01975143, 0.0233514, 0.02824982, 0.0349156, 0.04398771, 0.05633791, 0.07315847, 0.1273214", \
            "0.01056918, 0.01261695, 0.01508249, 0.0196521, 0.02323951, 0.02812539, 0.03478068, 0.04384682, 0.05619781, 0.07302577, 0.127216", \
            "0.01054043, 0.01257432, 0.01502823, 0.01958162, 0.02315886, 0.02803283, 0.03467519, 0.04372859, 0.05606837, 0.07289005, 0.1270868", \
            "0.01055263, 0.01257445, 0.01501934, 0.01956218, 0.0231335, 0.02800127, 0.03463681, 0.04368257, 0.05601482, 0.07282937, 0.127019", \
            "0.01060927, 0.01261173, 0.01504202, 0.0195683, 0.02313106, 0.02799006, 0.03461678, 0.04365358, 0.05597662, 0.07278221, 0.1269575", \
            "0.01075211, 0.01272282, 0.01512847, 0.01962636, 0.02317446, 0.02801892, 0.03463147, 0.04365456, 0.05596425, 0.07275709, 0.1269098", \
            "0.01104766, 0.01296851, 0.01533423, 0.01978456, 0.0233075, 0.02812678, 0.03471477, 0.04371434, 0.05600196, 0.07277418, 0.1268907", \
            "0.01156606, 0.0134186, 0.01572728, 0.0201068, 0.02359084, 0.02837016, 0.03491821, 0.043879, 0.05612978, 0.07286786, 0.1269249");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.0003374599, -0.001628621, -0.004024495, -0.008500044, -0.01203176, -0.01685421, -0.02343873, -0.03242706, -0.04469597, -0.06144065, -0.1154741", \
            "0.0001859001, -0.001760162, -0.004140955, -0.008603099, -0.01212842, -0.01694659, -0.02352742, -0.03251401, -0.04478058, -0.0615238, -0.1155547", \
            "4.29045e-05, -0.001885446, -0.004249365, -0.00869094, -0.01220504, -0.01701322, -0.02358533, -0.03256409, -0.04482759, -0.06156686, -0.1155929", \
            "-0.0001013996, -0.002022352, -0.004374647, -0.008795922, -0.01229856, -0.01709325, -0.0236529, -0.03262048, -0.04487339, -0.06160369, -0.115621", \
            "-0.0002070253, -0.002139172, -0.00449463, -0.008909838, -0.01240468, -0.01718988, -0.02373779, -0.03269258, -0.04493258, -0.06165171, -0.1156487", \
            "-0.0002023312, -0.002166745, -0.004546178, -0.00898343, -0.01248509, -0.01727244, -0.02381835, -0.03276726, -0.0449985, -0.06170802, -0.1156868", \
            "-0.000124803, -0.002112177, -0.004512156, -0.008974077, -0.0124876, -0.01728508, -0.02383817, -0.03279127, -0.04502336, -0.06173202, -0.1157044", \
            "3.024251e-05, -0.001984459, -0.004410275, -0.008906391, -0.01243836, -0.01725356, -0.02382229, -0.03278764, -0.0450279, -0.06174135, -0.1157156", \
            "0.0002983347, -0.001749238, -0.004207274, -0.008748464, -0.01230664, -0.01714883, -0.02374358, -0.03273227, -0.04499172, -0.0617194, -0.1157092", \
            "0.0007296155, -0.001357105, -0.003854836, -0.008453842, -0.01204725, -0.01692742, -0.0235611, -0.03258734, -0.04488081, -0.06163711, -0.1156662", \
            "0.001374794, -0.0007564027, -0.003300706, -0.007970319, -0.01160836, -0.01653831, -0.02322515, -0.0323054, -0.04465089, -0.06145466, -0.1155577");
        }
      }
    }
  }
}

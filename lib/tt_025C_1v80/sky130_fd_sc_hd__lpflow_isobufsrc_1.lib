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
          values ("0.008352522, 0.008160244, 0.008038982, 0.007962361, 0.007931603, 0.007963024, 0.008014912, 0.00810228, 0.008241274, 0.008454829, 0.008767142");
        }
      }
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002101706;
      rise_capacitance : 0.002225918;
      fall_capacitance : 0.001977495;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: rise_power 12.1 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: fall_power 12.0 % against the kit at tt_025C_1v80 (gate 10 %) */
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
            "0.1071251, 0.1154582, 0.1238509, 0.1370845, 0.1463634, 0.1581499, 0.1733, 0.1930422, 0.2191472, 0.2541051, 0.365674", \
            "0.1166026, 0.1249363, 0.1333382, 0.1465903, 0.1558788, 0.1676745, 0.1828316, 0.202583, 0.228692, 0.2636563, 0.3753369", \
            "0.1277923, 0.1361652, 0.1446112, 0.157925, 0.1672437, 0.1790665, 0.1942432, 0.2140057, 0.2401239, 0.2751017, 0.3866792", \
            "0.1471532, 0.1556013, 0.164118, 0.1775405, 0.1869268, 0.1988192, 0.2140648, 0.2338874, 0.2600519, 0.2950545, 0.4066526", \
            "0.1819555, 0.1906583, 0.1993923, 0.2130978, 0.2226457, 0.2347025, 0.2500927, 0.2700298, 0.2962774, 0.3313215, 0.4429779", \
            "0.2367179, 0.2461261, 0.2554224, 0.2698069, 0.2797217, 0.2921519, 0.3079097, 0.3281771, 0.3546688, 0.3898897, 0.5016801", \
            "0.2742999, 0.2842873, 0.294087, 0.3090716, 0.3193046, 0.3320456, 0.3480837, 0.3685893, 0.3952843, 0.4306667, 0.5426122", \
            "0.3193151, 0.3300859, 0.3405809, 0.3564074, 0.3670697, 0.3802272, 0.3966657, 0.4175325, 0.4445168, 0.4800637, 0.5921568", \
            "0.3735502, 0.3853392, 0.3967734, 0.4137997, 0.4250862, 0.438848, 0.4558554, 0.477226, 0.5046054, 0.5404159, 0.6526759", \
            "0.438683, 0.4516362, 0.4642069, 0.4828364, 0.4950353, 0.5096991, 0.5275357, 0.5496371, 0.5776025, 0.6138241, 0.726379", \
            "0.5156221, 0.5297804, 0.5435516, 0.5639429, 0.5772276, 0.59303, 0.6119577, 0.635026, 0.6638098, 0.7006435, 0.8136465");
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
            "0.02493031, 0.03069407, 0.0372174, 0.04880565, 0.05772097, 0.06979967, 0.08632769, 0.1091103, 0.1407128, 0.1845602, 0.3288513", \
            "0.02554948, 0.03127874, 0.03777142, 0.04931423, 0.05819357, 0.07024607, 0.08672848, 0.1094726, 0.1409984, 0.1847543, 0.328916", \
            "0.02719668, 0.03284519, 0.03923111, 0.05061797, 0.05939208, 0.07129879, 0.08763103, 0.1102018, 0.1415301, 0.1851324, 0.3290787", \
            "0.0310387, 0.03663446, 0.04284068, 0.05387881, 0.06244595, 0.07411484, 0.09013666, 0.1123292, 0.143315, 0.1864721, 0.3296442", \
            "0.03411812, 0.03977797, 0.0459109, 0.0567367, 0.06510171, 0.07652546, 0.09226464, 0.1141713, 0.1448273, 0.187649, 0.3303856", \
            "0.03816543, 0.04400593, 0.05013556, 0.06069256, 0.06882587, 0.0799404, 0.09533141, 0.1168114, 0.1469576, 0.1893368, 0.3312133", \
            "0.0435391, 0.04967674, 0.0559059, 0.0662659, 0.07412821, 0.08486361, 0.09973444, 0.1206178, 0.1500997, 0.1918123, 0.3324434", \
            "0.04983072, 0.05649543, 0.06313081, 0.07368012, 0.0813917, 0.09174978, 0.1060529, 0.1261508, 0.1546951, 0.1953951, 0.3342895", \
            "0.05680387, 0.06403377, 0.07118815, 0.08224619, 0.09001839, 0.1001932, 0.1140062, 0.1333143, 0.1608422, 0.2003078, 0.336855");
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
            "0.06411897, 0.08225073, 0.1036588, 0.1428929, 0.1735488, 0.2152341, 0.2719809, 0.3492935, 0.4546835, 0.5984056, 1.061853", \
            "0.07132174, 0.08955715, 0.111098, 0.1506039, 0.181435, 0.2232983, 0.2802145, 0.3576811, 0.4632036, 0.6070309, 1.070635", \
            "0.07929594, 0.09785725, 0.1196453, 0.1593842, 0.1902811, 0.2322501, 0.2893003, 0.3669098, 0.4725721, 0.6165368, 1.080351", \
            "0.09367738, 0.1127079, 0.1349221, 0.1750513, 0.2062111, 0.2484308, 0.3056098, 0.3833223, 0.4891163, 0.6332219, 1.097313", \
            "0.1171468, 0.1383138, 0.1620972, 0.2038454, 0.2356778, 0.2783234, 0.3359435, 0.4141084, 0.5201319, 0.6643534, 1.12873", \
            "0.1524524, 0.1781557, 0.2056979, 0.2520672, 0.2862669, 0.3311816, 0.3906411, 0.469993, 0.5769019, 0.721953, 1.186846", \
            "0.1755405, 0.2053065, 0.236147, 0.2865953, 0.3230723, 0.3702005, 0.4319272, 0.5131974, 0.6215294, 0.7672922, 1.233367", \
            "0.2024197, 0.2372255, 0.2728353, 0.3291185, 0.3687791, 0.419298, 0.4842187, 0.5688432, 0.679929, 0.827801, 1.296112", \
            "0.23441, 0.2754257, 0.3169342, 0.3816168, 0.4258457, 0.4811845, 0.5510271, 0.6403403, 0.756239, 0.9080771, 1.381025", \
            "0.2733768, 0.3217635, 0.3703592, 0.4454317, 0.4962925, 0.5584888, 0.6353538, 0.7317456, 0.8544608, 1.013098, 1.496156", \
            "0.3216158, 0.3775642, 0.4342169, 0.5211934, 0.5798544, 0.6512283, 0.7378815, 0.8440301, 0.9765108, 1.144633, 1.644717");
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
            "0.05060149, 0.07448324, 0.1033319, 0.1569073, 0.1990321, 0.2564655, 0.3347897, 0.4416311, 0.5873669, 0.7861918, 1.427505", \
            "0.05135029, 0.07488094, 0.1035313, 0.1569368, 0.199036, 0.2564642, 0.3347905, 0.4416302, 0.5873688, 0.7861833, 1.427502", \
            "0.05296008, 0.07646182, 0.1048009, 0.1576935, 0.1994922, 0.2566931, 0.3348394, 0.4416288, 0.5873573, 0.7861931, 1.427509", \
            "0.05582408, 0.07896821, 0.1070299, 0.1595954, 0.2010584, 0.2578425, 0.335685, 0.4421067, 0.5875201, 0.7861913, 1.427517", \
            "0.06328784, 0.08616886, 0.1136706, 0.1647903, 0.2055207, 0.2615142, 0.3383918, 0.4439301, 0.5887511, 0.7869282, 1.427525", \
            "0.07928124, 0.1022659, 0.1292627, 0.1793152, 0.2189256, 0.2731734, 0.3479977, 0.4515762, 0.5940137, 0.7902243, 1.42863", \
            "0.09238335, 0.1159209, 0.1431579, 0.192706, 0.2316818, 0.2852305, 0.3588249, 0.4604888, 0.6013689, 0.7954141, 1.43037", \
            "0.1097848, 0.1343468, 0.1621907, 0.2120073, 0.2504969, 0.3033054, 0.3757113, 0.4756891, 0.613932, 0.8056593, 1.434892", \
            "0.1322222, 0.158716, 0.1879692, 0.2387616, 0.2775722, 0.329811, 0.4013025, 0.4994566, 0.6353888, 0.8234589, 1.444979", \
            "0.1605338, 0.1894559, 0.2213103, 0.2748546, 0.3145893, 0.3674347, 0.4385621, 0.5355029, 0.6687849, 0.8536886, 1.465225", \
            "0.1937702, 0.2261935, 0.2614275, 0.3201025, 0.3622665, 0.4168337, 0.4890233, 0.5860437, 0.7177816, 0.8990769, 1.499552");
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
            "0.008808962, 0.01096741, 0.01351989, 0.01817247, 0.02178631, 0.02668305, 0.03333107, 0.04237391, 0.0546867, 0.07146714, 0.1255545", \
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
            "0.01113956, 0.009352737, 0.007103463, 0.002782929, -0.0006797981, -0.005444993, -0.01198368, -0.02093752, -0.03318072, -0.0499078, -0.1039223", \
            "0.01093889, 0.00914885, 0.006900727, 0.002584891, -0.00087406, -0.005634883, -0.01216966, -0.02111964, -0.03336026, -0.0500852, -0.1040994", \
            "0.01078025, 0.008982787, 0.006733391, 0.002421486, -0.001033926, -0.005790778, -0.01232133, -0.02126796, -0.03350491, -0.05022697, -0.1042352", \
            "0.01064694, 0.00883769, 0.006584397, 0.002275851, -0.001174572, -0.005925155, -0.0124496, -0.02139014, -0.03362156, -0.05033942, -0.1043405", \
            "0.01052811, 0.008698542, 0.006436935, 0.002131987, -0.001310772, -0.006050559, -0.01256277, -0.02149158, -0.03371237, -0.05042098, -0.1044091", \
            "0.01046835, 0.008607788, 0.006328636, 0.002018107, -0.001419535, -0.006149022, -0.01264703, -0.02155975, -0.03376565, -0.05046008, -0.1044269", \
            "0.01048204, 0.008601637, 0.006309333, 0.001990243, -0.001447543, -0.006173851, -0.01266565, -0.02157044, -0.03376761, -0.05045379, -0.1044066", \
            "0.01054415, 0.008641214, 0.006332906, 0.002000736, -0.001439773, -0.006165368, -0.01265297, -0.02155101, -0.0337397, -0.05041745, -0.1043552", \
            "0.01067438, 0.008745868, 0.006418697, 0.002068792, -0.001377521, -0.006105423, -0.01259158, -0.02148467, -0.03366648, -0.0503359, -0.1042584", \
            "0.01089571, 0.008938328, 0.006589556, 0.00221772, -0.001237137, -0.005970415, -0.01245806, -0.02134882, -0.03352518, -0.05018735, -0.1040946", \
            "0.01123582, 0.009246205, 0.006873097, 0.002475416, -0.0009906332, -0.005732381, -0.01222474, -0.02111616, -0.03328946, -0.04994596, -0.1038388");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.0111527, 0.01325524, 0.01574671, 0.02032114, 0.02389599, 0.02875749, 0.0353763, 0.04439509, 0.05669, 0.0734573, 0.1275278", \
            "0.0109474, 0.01304458, 0.01554982, 0.02015566, 0.02375265, 0.02863756, 0.03527993, 0.04432019, 0.05663223, 0.07341346, 0.1275034", \
            "0.01083912, 0.01290995, 0.01539981, 0.02000193, 0.02360438, 0.02850028, 0.03515749, 0.04421456, 0.0565452, 0.0733436, 0.1274615", \
            "0.01076483, 0.0128154, 0.01528611, 0.01986585, 0.02346019, 0.02835269, 0.03501251, 0.04407865, 0.05642369, 0.07323791, 0.1273905", \
            "0.01070733, 0.01274551, 0.01520296, 0.01976257, 0.02334461, 0.02822494, 0.03487462, 0.0439352, 0.0562813, 0.07310325, 0.127283", \
            "0.01066138, 0.01269179, 0.0151409, 0.0196869, 0.02325964, 0.02812876, 0.03476607, 0.04381436, 0.05614928, 0.07296577, 0.1271531", \
            "0.01065259, 0.0126769, 0.01512112, 0.01966038, 0.02322877, 0.02809295, 0.03472442, 0.04376578, 0.05609363, 0.07290344, 0.127084", \
            "0.01067557, 0.01268772, 0.01512318, 0.01965224, 0.02321498, 0.02807292, 0.03469766, 0.04373174, 0.05605159, 0.07285346, 0.127021", \
            "0.01077023, 0.01275768, 0.01517534, 0.01968468, 0.02323724, 0.02808487, 0.03469918, 0.04372268, 0.05603167, 0.07282278, 0.1269703", \
            "0.01100871, 0.01295007, 0.01533318, 0.01980374, 0.02333648, 0.02816451, 0.03475967, 0.04376457, 0.05605568, 0.0728296, 0.1269456", \
            "0.01147967, 0.01334938, 0.01567536, 0.02007892, 0.02357656, 0.0283695, 0.03493032, 0.04390222, 0.05616199, 0.07290667, 0.1269706");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.0003374599, -0.001628621, -0.004024494, -0.008500044, -0.01203176, -0.01685421, -0.02343873, -0.03242706, -0.04469597, -0.06144065, -0.1154741", \
            "0.0001859001, -0.001760162, -0.004140955, -0.008603099, -0.01212842, -0.01694659, -0.02352742, -0.03251401, -0.04478058, -0.0615238, -0.1155547", \
            "4.29045e-05, -0.001885446, -0.004249365, -0.00869094, -0.01220504, -0.01701322, -0.02358533, -0.03256409, -0.04482759, -0.06156685, -0.1155929", \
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

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_025C_1v80__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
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
      capacitance : 0.001883884;
      rise_capacitance : 0.002056826;
      fall_capacitance : 0.001710943;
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
            "0.08870012, 0.09648944, 0.1072998, 0.1289445, 0.1473779, 0.1747648, 0.2163768, 0.2804579, 0.3796673, 0.5335044, 1.143419", \
            "0.09428101, 0.1020691, 0.1128779, 0.1345201, 0.1529562, 0.1803508, 0.2219697, 0.286053, 0.3852608, 0.5391141, 1.148979", \
            "0.1024374, 0.110224, 0.1210265, 0.1426466, 0.1610716, 0.1884648, 0.2300941, 0.2941923, 0.3934116, 0.5472964, 1.157226", \
            "0.1180575, 0.125829, 0.1365988, 0.1581541, 0.176548, 0.2039288, 0.2455709, 0.3097017, 0.4089626, 0.5628988, 1.17292", \
            "0.1473764, 0.1552116, 0.1659963, 0.1875276, 0.2058981, 0.233263, 0.2749118, 0.3390805, 0.438392, 0.5923737, 1.202253", \
            "0.1881314, 0.1972762, 0.2091929, 0.231776, 0.250492, 0.2780313, 0.3196443, 0.383748, 0.4830464, 0.6370531, 1.247188", \
            "0.2121851, 0.2223142, 0.2352273, 0.2588026, 0.2778695, 0.3056035, 0.347379, 0.4115197, 0.5107388, 0.6647027, 1.27481", \
            "0.2379691, 0.2492557, 0.2634884, 0.2885231, 0.3081275, 0.3361697, 0.3780011, 0.4421687, 0.5414871, 0.6953519, 1.305373", \
            "0.2654508, 0.2780646, 0.2939264, 0.3210735, 0.3415171, 0.3700844, 0.4120829, 0.476163, 0.5754153, 0.7294257, 1.339256", \
            "0.293907, 0.3079985, 0.3257736, 0.3557627, 0.3775219, 0.4069742, 0.4493439, 0.5133839, 0.6124472, 0.7663534, 1.37621", \
            "0.3214413, 0.3370917, 0.3569951, 0.3904171, 0.4140876, 0.4449811, 0.4880719, 0.5521913, 0.651044, 0.8047267, 1.414604");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911052, 0.007024089, 0.01694845, 0.02632692, 0.04089498, 0.06352432, 0.09867566, 0.1532781, 0.2380949, 0.5745");
          values ( \
            "0.1057989, 0.1134499, 0.1237129, 0.1429469, 0.1582091, 0.1796419, 0.2106521, 0.2569629, 0.3277748, 0.4372968, 0.8711753", \
            "0.1124068, 0.1200549, 0.1303172, 0.1495572, 0.1648262, 0.1862666, 0.2172844, 0.2635941, 0.334403, 0.4439065, 0.8777023", \
            "0.1221086, 0.1297499, 0.1400019, 0.1592281, 0.1744965, 0.1959418, 0.2269673, 0.2732868, 0.3441036, 0.453619, 0.8874075", \
            "0.1406349, 0.1482654, 0.1584923, 0.1776787, 0.1929366, 0.2143858, 0.2454264, 0.2917655, 0.3626031, 0.4721404, 0.9059548", \
            "0.1762578, 0.1838511, 0.1940285, 0.2131568, 0.2284043, 0.249866, 0.2809385, 0.3273207, 0.398204, 0.5077897, 0.9417647", \
            "0.2378828, 0.2461231, 0.2568897, 0.2765598, 0.2919799, 0.3135644, 0.3447182, 0.3911485, 0.4620646, 0.5716788, 1.005636", \
            "0.2789365, 0.2879926, 0.2996941, 0.3205438, 0.3365782, 0.3587126, 0.3901947, 0.4367007, 0.5075853, 0.617165, 1.051125", \
            "0.3269785, 0.3369929, 0.3498849, 0.3723652, 0.389189, 0.4120149, 0.4441119, 0.4911264, 0.5621241, 0.6715972, 1.105429", \
            "0.3839158, 0.3950246, 0.4093448, 0.4340237, 0.4520059, 0.4758433, 0.5087216, 0.5561582, 0.6274856, 0.737173, 1.170718", \
            "0.4513659, 0.4636863, 0.4796472, 0.5070548, 0.5266742, 0.5520062, 0.5860577, 0.6342205, 0.7057377, 0.8154539, 1.249086", \
            "0.5291935, 0.542786, 0.5605236, 0.5910385, 0.6127037, 0.6401317, 0.6759005, 0.7252008, 0.7971626, 0.9067679, 1.340609");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911052, 0.007024089, 0.01694845, 0.02632692, 0.04089498, 0.06352432, 0.09867566, 0.1532781, 0.2380949, 0.5745");
          values ( \
            "0.02214105, 0.02823649, 0.038105, 0.06167732, 0.08445777, 0.120719, 0.1781818, 0.2685081, 0.4095128, 0.6288107, 1.498714", \
            "0.02214104, 0.02823778, 0.0381057, 0.06167794, 0.08445919, 0.120717, 0.1781817, 0.26851, 0.4095093, 0.6288117, 1.498699", \
            "0.02213931, 0.02823759, 0.03810935, 0.06168732, 0.08446777, 0.1207229, 0.1781811, 0.2685087, 0.4095171, 0.6288101, 1.498712", \
            "0.02214643, 0.02825484, 0.03813972, 0.06172905, 0.08449903, 0.1207394, 0.1781889, 0.2685082, 0.4095125, 0.6288073, 1.49871", \
            "0.02335851, 0.0291634, 0.03876619, 0.06207581, 0.08471979, 0.1208548, 0.1782357, 0.2685187, 0.4095132, 0.6288123, 1.498699", \
            "0.02935908, 0.03487674, 0.04372092, 0.06556637, 0.08725427, 0.1224137, 0.1790067, 0.2687664, 0.4095521, 0.6288116, 1.498709", \
            "0.03353354, 0.0391932, 0.04776605, 0.06865393, 0.08968629, 0.1242265, 0.1801362, 0.2693961, 0.4098266, 0.6288382, 1.498714", \
            "0.03846887, 0.04450587, 0.05305414, 0.07297427, 0.09309444, 0.1265835, 0.1817027, 0.2703318, 0.4103517, 0.6291773, 1.498714", \
            "0.04432109, 0.0509406, 0.05982439, 0.07898074, 0.09803037, 0.1301261, 0.1838668, 0.2715854, 0.4110946, 0.6296504, 1.498735", \
            "0.05122349, 0.05860922, 0.06818606, 0.08709813, 0.1050631, 0.1354351, 0.1872572, 0.2733834, 0.4120512, 0.6302969, 1.499165", \
            "0.05914367, 0.06742373, 0.07798082, 0.09740682, 0.1145224, 0.1430468, 0.1923947, 0.2762455, 0.4133668, 0.6310426, 1.499625");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911052, 0.007024089, 0.01694845, 0.02632692, 0.04089498, 0.06352432, 0.09867566, 0.1532781, 0.2380949, 0.5745");
          values ( \
            "0.02227196, 0.02719759, 0.03444447, 0.05041787, 0.06507205, 0.08788715, 0.123967, 0.1814472, 0.2726289, 0.4159661, 0.9874389", \
            "0.02227186, 0.02719883, 0.03444492, 0.05041757, 0.06507135, 0.08788053, 0.1239705, 0.1814502, 0.2726254, 0.4159599, 0.987461", \
            "0.02227188, 0.02720027, 0.03445086, 0.05042751, 0.06507982, 0.08789052, 0.1239663, 0.1814498, 0.2726291, 0.4159744, 0.9874673", \
            "0.02227287, 0.02720771, 0.03447413, 0.05046639, 0.06511667, 0.08791121, 0.1239848, 0.1814557, 0.2726291, 0.4159632, 0.9874644", \
            "0.02234149, 0.02730672, 0.03460061, 0.05059637, 0.06522541, 0.08798994, 0.124025, 0.1814676, 0.272636, 0.4159631, 0.987461", \
            "0.02620324, 0.03093877, 0.03772868, 0.05276273, 0.06682855, 0.08904503, 0.1246357, 0.1817683, 0.2727445, 0.4159927, 0.9874625", \
            "0.0301472, 0.03513291, 0.04196706, 0.05663258, 0.07028522, 0.09181998, 0.1265456, 0.1828059, 0.2731242, 0.4160919, 0.9874595", \
            "0.0349593, 0.04034548, 0.04744598, 0.06179752, 0.07494186, 0.09587411, 0.1298796, 0.1851124, 0.2744538, 0.4165954, 0.9874685", \
            "0.04083541, 0.04673397, 0.05435854, 0.06876863, 0.08142035, 0.1014591, 0.1342421, 0.1884034, 0.276629, 0.417827, 0.9875204", \
            "0.04795133, 0.05443463, 0.06279389, 0.0778119, 0.09016994, 0.1093, 0.1405815, 0.1928675, 0.2795505, 0.4196834, 0.9882462", \
            "0.05626684, 0.06335241, 0.07258633, 0.0887262, 0.1012178, 0.1196668, 0.1493659, 0.1993381, 0.2835654, 0.4219683, 0.989198");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911052, 0.007024089, 0.01694845, 0.02632692, 0.04089498, 0.06352432, 0.09867566, 0.1532781, 0.2380949, 0.5745");
          values ( \
            "0.02137982, 0.02553856, 0.03257534, 0.04931545, 0.06491254, 0.08890014, 0.1258762, 0.1830791, 0.271715, 0.4092408, 0.9543222", \
            "0.02124064, 0.0253987, 0.03243397, 0.04916958, 0.06476763, 0.08876007, 0.1257484, 0.1829487, 0.2715823, 0.4091089, 0.9542075", \
            "0.02108551, 0.0252425, 0.03227167, 0.04898376, 0.06456951, 0.08855983, 0.1255572, 0.1827678, 0.2714105, 0.4089413, 0.954059", \
            "0.02088015, 0.02502208, 0.03201701, 0.0486587, 0.06421104, 0.08818911, 0.1252017, 0.1824428, 0.27112, 0.4086778, 0.9538284", \
            "0.02066011, 0.02473379, 0.03165072, 0.04819478, 0.06370772, 0.08766926, 0.1246991, 0.1819858, 0.2707213, 0.4083334, 0.9535489", \
            "0.02059821, 0.02459749, 0.03142977, 0.04786285, 0.06332258, 0.08724546, 0.1242637, 0.1815715, 0.2703552, 0.4080272, 0.9533462", \
            "0.02067134, 0.02463063, 0.03141752, 0.0477884, 0.06321588, 0.08711117, 0.1241124, 0.1814191, 0.270218, 0.407916, 0.9532882", \
            "0.02084556, 0.02476125, 0.03150048, 0.0478052, 0.06319706, 0.08705985, 0.1240373, 0.1813345, 0.2701409, 0.4078598, 0.9532854", \
            "0.02116148, 0.02502565, 0.03171248, 0.04794482, 0.06329678, 0.08712154, 0.1240681, 0.181347, 0.2701523, 0.407886, 0.9533624", \
            "0.02168023, 0.02547904, 0.0321058, 0.04825764, 0.06356456, 0.08734516, 0.124253, 0.1815045, 0.2702991, 0.4080397, 0.9535618", \
            "0.02246879, 0.02618224, 0.03273838, 0.04880118, 0.06405819, 0.08778884, 0.1246508, 0.1818662, 0.2706399, 0.4083779, 0.9539356");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911052, 0.007024089, 0.01694845, 0.02632692, 0.04089498, 0.06352432, 0.09867566, 0.1532781, 0.2380949, 0.5745");
          values ( \
            "0.02534405, 0.02177563, 0.01563801, 0.0004585381, -0.01422876, -0.03737009, -0.07365717, -0.1303221, -0.2185796, -0.3558695, -0.9006978", \
            "0.02520061, 0.02163057, 0.01549107, 0.0003136898, -0.01436889, -0.03750518, -0.07378998, -0.1304575, -0.2187175, -0.3559841, -0.900801", \
            "0.02506017, 0.02148643, 0.01533684, 0.0001418507, -0.01454344, -0.03767555, -0.07395283, -0.1306136, -0.2188702, -0.3561378, -0.9009572", \
            "0.02489906, 0.02131245, 0.01513056, -0.0001230625, -0.01482599, -0.03795542, -0.07421385, -0.1308502, -0.2190854, -0.3563379, -0.9011455", \
            "0.02470172, 0.02106114, 0.01480175, -0.000554617, -0.01528563, -0.03840703, -0.07462352, -0.1312007, -0.2193771, -0.3565813, -0.9013288", \
            "0.02463382, 0.02089381, 0.01452276, -0.0009697284, -0.0157486, -0.0388811, -0.07506493, -0.1315763, -0.2196748, -0.3568071, -0.9014548", \
            "0.02472334, 0.02092227, 0.01448693, -0.001087499, -0.01590275, -0.03905703, -0.07524038, -0.1317295, -0.2197921, -0.3568855, -0.9014737", \
            "0.0249319, 0.02105977, 0.01455346, -0.001111044, -0.01596959, -0.03915565, -0.07535072, -0.1318283, -0.2198613, -0.3569175, -0.9014417", \
            "0.02530793, 0.02134858, 0.01475972, -0.001006412, -0.01591577, -0.03914384, -0.07536329, -0.1318415, -0.2198536, -0.3568763, -0.9013332", \
            "0.02591841, 0.02184979, 0.01516106, -0.0007222929, -0.01569073, -0.03897118, -0.07522791, -0.1317207, -0.2197234, -0.356719, -0.9011087", \
            "0.02682595, 0.02262487, 0.01581522, -0.0002034321, -0.01523893, -0.03858103, -0.07488683, -0.1314083, -0.219415, -0.3563934, -0.9007221");
        }
      }
    }
  }
}

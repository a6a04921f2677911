/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_inputiso0p_1__tt_025C_1v80__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso0p";
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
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
      capacitance : 0.001507138;
      rise_capacitance : 0.001509692;
      fall_capacitance : 0.001504584;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      internal_power () {
        when : "SLEEP";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("-0.002618229, -0.00261847, -0.002618544, -0.002618588, -0.002618613, -0.002618625, -0.002618628, -0.002618632, -0.002618633, -0.002618631, -0.00261863");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.002622503, 0.002619714, 0.002619625, 0.002619619, 0.002619616, 0.002619608, 0.002619602, 0.002619595, 0.002619588, 0.002619579, 0.002619561");
        }
      }
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001392055;
      rise_capacitance : 0.001386532;
      fall_capacitance : 0.001397578;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      internal_power () {
        when : "!A";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.002420027, 0.002296924, 0.00218032, 0.002056415, 0.001960259, 0.001938082, 0.00197158, 0.002048057, 0.002185082, 0.002408313, 0.002744254");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.006776048, 0.006548757, 0.00641546, 0.006322261, 0.006276502, 0.006293369, 0.006336208, 0.006412287, 0.006536183, 0.006728885, 0.007012664");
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
            "0.08548628, 0.0994234, 0.1161653, 0.147805, 0.1735853, 0.2100522, 0.2619864, 0.3361826, 0.4422189, 0.594286, 1.124022", \
            "0.09056343, 0.1044991, 0.1212377, 0.1528889, 0.1786855, 0.2151864, 0.2671467, 0.3413709, 0.4475817, 0.5997691, 1.129614", \
            "0.09678796, 0.1107062, 0.1274157, 0.1590391, 0.1848363, 0.2213495, 0.2733267, 0.3475587, 0.4537522, 0.6058219, 1.135739", \
            "0.1077966, 0.1216514, 0.1383067, 0.16989, 0.1956914, 0.2322296, 0.2842469, 0.3585205, 0.464745, 0.6168074, 1.146621", \
            "0.1259485, 0.1401939, 0.1570843, 0.188716, 0.214516, 0.2510659, 0.3031164, 0.3774363, 0.4837184, 0.6358269, 1.165664", \
            "0.1510419, 0.1659606, 0.1832806, 0.2153909, 0.2414143, 0.2782038, 0.3303018, 0.4046484, 0.5109696, 0.663124, 1.193019", \
            "0.1659197, 0.1814405, 0.1991272, 0.2314729, 0.25752, 0.2942906, 0.3466114, 0.4211162, 0.5274413, 0.6796082, 1.209528", \
            "0.1810606, 0.1974887, 0.2157215, 0.2484453, 0.274559, 0.3113186, 0.3635815, 0.4382041, 0.5447878, 0.6969595, 1.226888", \
            "0.1954151, 0.2132318, 0.2323133, 0.2656471, 0.2918957, 0.3286753, 0.3808873, 0.4554334, 0.5620493, 0.7145561, 1.244481", \
            "0.2070836, 0.2268629, 0.2472935, 0.281634, 0.3081354, 0.344993, 0.3971664, 0.4716305, 0.5781586, 0.7306335, 1.26094", \
            "0.2132777, 0.2354667, 0.2578844, 0.2938757, 0.3208364, 0.3578859, 0.4100552, 0.4844284, 0.5908568, 0.7432365, 1.27388");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.1277325, 0.1398696, 0.1527654, 0.1740216, 0.1896272, 0.2103422, 0.2384266, 0.2773271, 0.3322012, 0.4102403, 0.681884", \
            "0.1336829, 0.1458206, 0.1587251, 0.1799985, 0.1956144, 0.2163359, 0.2444222, 0.2833132, 0.3381184, 0.4161839, 0.6877545", \
            "0.1431033, 0.1552244, 0.1681177, 0.1893912, 0.2050115, 0.2257403, 0.2538347, 0.2927336, 0.3475391, 0.4255883, 0.6971059", \
            "0.1618224, 0.17392, 0.1867894, 0.2080496, 0.2236729, 0.2444096, 0.2725151, 0.3114267, 0.3662486, 0.444311, 0.7158036", \
            "0.1985148, 0.2105611, 0.223391, 0.2446343, 0.2602657, 0.2810199, 0.3091478, 0.3480846, 0.4029322, 0.48103, 0.7526493", \
            "0.2660175, 0.2782563, 0.2911835, 0.3125282, 0.3282163, 0.3490277, 0.3772099, 0.4161931, 0.4710793, 0.5492052, 0.8208038", \
            "0.3137636, 0.3270141, 0.3407042, 0.3628406, 0.3788335, 0.399853, 0.4281632, 0.4672109, 0.5221241, 0.6002584, 0.8719324", \
            "0.3705913, 0.385098, 0.3998189, 0.4230667, 0.4396553, 0.461273, 0.4901292, 0.529511, 0.5845138, 0.6626425, 0.9342854", \
            "0.4391698, 0.4552166, 0.4713247, 0.4961368, 0.513468, 0.5357546, 0.5651416, 0.6049962, 0.6604835, 0.7388658, 1.010422", \
            "0.5220719, 0.5399187, 0.5577529, 0.5847115, 0.6030795, 0.6263008, 0.6564629, 0.6968482, 0.7525585, 0.8311684, 1.103204", \
            "0.6199107, 0.6397415, 0.6595444, 0.6891835, 0.7089552, 0.7334448, 0.764675, 0.8058458, 0.8619738, 0.940648, 1.213056");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.02560697, 0.03987054, 0.05946168, 0.1006172, 0.1360178, 0.1872502, 0.2611149, 0.3672766, 0.5195731, 0.7378528, 1.498681", \
            "0.02560805, 0.03987266, 0.05946347, 0.1006201, 0.1360167, 0.1872462, 0.2611103, 0.3672757, 0.5195763, 0.7378496, 1.498682", \
            "0.0255991, 0.03987234, 0.05946871, 0.1006238, 0.1360196, 0.1872493, 0.2611141, 0.3672775, 0.5195734, 0.7378468, 1.498681", \
            "0.0256404, 0.03991218, 0.0595021, 0.1006375, 0.136026, 0.1872489, 0.2611142, 0.3672757, 0.519565, 0.737845, 1.498687", \
            "0.02693189, 0.04109357, 0.06036097, 0.101031, 0.1362178, 0.1873272, 0.2611365, 0.3672809, 0.5195764, 0.7378461, 1.498688", \
            "0.02932996, 0.04323487, 0.06226226, 0.1026453, 0.1375525, 0.1882839, 0.2617473, 0.3675833, 0.5196107, 0.7378461, 1.498687", \
            "0.03146656, 0.04508821, 0.06374059, 0.1034965, 0.1382276, 0.1889493, 0.2622734, 0.3680361, 0.5200101, 0.7379494, 1.498672", \
            "0.03452778, 0.04778362, 0.06589882, 0.1048409, 0.1391271, 0.1894689, 0.2628109, 0.3684923, 0.5204288, 0.7383928, 1.498689", \
            "0.03871638, 0.05172059, 0.06912941, 0.1069092, 0.1405593, 0.1903247, 0.2631983, 0.368877, 0.5208519, 0.7388118, 1.498962", \
            "0.04407479, 0.05724701, 0.07395393, 0.110139, 0.1428514, 0.1917679, 0.263961, 0.3691772, 0.5211368, 0.7392208, 1.499419", \
            "0.05042136, 0.06438469, 0.08070665, 0.1150795, 0.1464754, 0.1941182, 0.2652821, 0.3698003, 0.5213599, 0.7394568, 1.499841");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.02485836, 0.03289792, 0.04267484, 0.06147032, 0.07700269, 0.09933831, 0.1318335, 0.1794306, 0.2489709, 0.3500901, 0.705914", \
            "0.02486014, 0.03289968, 0.04267641, 0.06146148, 0.07699955, 0.09933783, 0.1318418, 0.1794278, 0.2489949, 0.3500877, 0.7058686", \
            "0.02486001, 0.03290286, 0.04268104, 0.06147066, 0.07700067, 0.09933259, 0.1318393, 0.179428, 0.2489898, 0.350071, 0.7058632", \
            "0.02485592, 0.03291112, 0.04270114, 0.06148616, 0.07701171, 0.09934209, 0.1318375, 0.1794292, 0.2489823, 0.3500652, 0.7058563", \
            "0.02485631, 0.0329527, 0.04276377, 0.06154315, 0.07705611, 0.09937065, 0.1318498, 0.1794272, 0.2489962, 0.3500936, 0.7058916", \
            "0.02639673, 0.03411834, 0.04361485, 0.06210199, 0.07748308, 0.09967275, 0.1320561, 0.1795432, 0.2490551, 0.3501311, 0.7059067", \
            "0.02973312, 0.03747772, 0.04674797, 0.0645774, 0.0794969, 0.1011851, 0.1330614, 0.1801536, 0.2493588, 0.3502709, 0.7059204", \
            "0.0338854, 0.04184293, 0.05097837, 0.06846661, 0.08313625, 0.1044813, 0.1357713, 0.1821256, 0.2506076, 0.3508251, 0.7060249", \
            "0.03901193, 0.04743504, 0.05662939, 0.0736511, 0.0878472, 0.1085912, 0.1393343, 0.1851726, 0.2528541, 0.3524161, 0.7063308", \
            "0.04521109, 0.05432163, 0.06387438, 0.08061924, 0.09431016, 0.1142827, 0.1440351, 0.1887145, 0.2556621, 0.3545782, 0.7074694", \
            "0.05238034, 0.06233074, 0.07252585, 0.08941844, 0.1026952, 0.121873, 0.1504522, 0.1936879, 0.2590775, 0.3568556, 0.7088104");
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
            "0.1606751, 0.1746371, 0.191362, 0.2230111, 0.2488406, 0.285407, 0.3374483, 0.4117489, 0.5180959, 0.6701453, 1.200071", \
            "0.1659166, 0.1798787, 0.1966046, 0.2282555, 0.2540864, 0.2906503, 0.3426861, 0.4169777, 0.5232185, 0.6753151, 1.205261", \
            "0.1751416, 0.1891041, 0.2058299, 0.2374817, 0.2633145, 0.2998812, 0.3519221, 0.4262186, 0.532465, 0.6845408, 1.214416", \
            "0.1937386, 0.2077014, 0.2244272, 0.2560777, 0.2819101, 0.3184772, 0.3705254, 0.4448316, 0.5510971, 0.7032052, 1.233185", \
            "0.2295168, 0.2434803, 0.2602032, 0.2918469, 0.3176761, 0.3542448, 0.4062968, 0.4806125, 0.5868863, 0.7389959, 1.268809", \
            "0.2879175, 0.3019304, 0.3186732, 0.3503191, 0.3761488, 0.4127218, 0.4647871, 0.5391219, 0.6454145, 0.7975364, 1.327303", \
            "0.3266248, 0.3406867, 0.3574598, 0.3891573, 0.4150153, 0.4516081, 0.5036848, 0.5780334, 0.6843496, 0.8365053, 1.366502", \
            "0.3725137, 0.3866466, 0.4034617, 0.4351776, 0.4610417, 0.4976466, 0.5497688, 0.6241394, 0.7304665, 0.8826354, 1.412591", \
            "0.4276154, 0.4418568, 0.4587334, 0.4905069, 0.5164024, 0.5530379, 0.6051512, 0.6795287, 0.7859002, 0.9380797, 1.468048", \
            "0.4938234, 0.5082369, 0.5252067, 0.5570572, 0.582994, 0.6196725, 0.6718198, 0.7462144, 0.8525681, 1.004781, 1.534795", \
            "0.5714702, 0.5861433, 0.6032486, 0.6351974, 0.661182, 0.6979154, 0.7501119, 0.8245315, 0.9308981, 1.083098, 1.613119");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.14154, 0.1534283, 0.1661336, 0.1871457, 0.202617, 0.2231906, 0.2511487, 0.2899451, 0.3446712, 0.4226684, 0.6946967", \
            "0.1471748, 0.1590562, 0.1717591, 0.1927737, 0.2082449, 0.2288214, 0.2567744, 0.2955544, 0.350238, 0.4283806, 0.6998584", \
            "0.1549383, 0.1668044, 0.1794977, 0.2005099, 0.2159834, 0.2365663, 0.2645324, 0.3033345, 0.3580841, 0.4361256, 0.7077927", \
            "0.1680353, 0.1798851, 0.1925654, 0.2135691, 0.2290411, 0.2496226, 0.2775845, 0.3163805, 0.371133, 0.4491457, 0.7212744", \
            "0.185898, 0.1977327, 0.2104004, 0.2313975, 0.2468701, 0.2674538, 0.2954177, 0.3342173, 0.3889735, 0.4670329, 0.7390157", \
            "0.2075501, 0.2194132, 0.2321008, 0.2531292, 0.2686239, 0.2892382, 0.3172218, 0.3560286, 0.4107797, 0.4888134, 0.7605354", \
            "0.2199333, 0.2317933, 0.2444777, 0.2655084, 0.2810057, 0.3016149, 0.3296001, 0.3684141, 0.4231832, 0.5012189, 0.7728456", \
            "0.232695, 0.2445548, 0.2572394, 0.2782769, 0.2937817, 0.3144, 0.342394, 0.3812102, 0.4359678, 0.5140131, 0.785668", \
            "0.2453698, 0.2572352, 0.2699238, 0.2909755, 0.3064916, 0.3271232, 0.3551295, 0.3939558, 0.4487184, 0.5267577, 0.7983894", \
            "0.2568681, 0.2687524, 0.2814555, 0.3025327, 0.3180667, 0.3387175, 0.3667416, 0.4055808, 0.4603518, 0.5383934, 0.8100089", \
            "0.265258, 0.2771929, 0.2899339, 0.3110601, 0.326623, 0.3473024, 0.3753521, 0.4142105, 0.4689894, 0.5470351, 0.8186481");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.02603932, 0.04024942, 0.05976567, 0.1007983, 0.1361346, 0.1873145, 0.2611449, 0.3672882, 0.5195708, 0.7378423, 1.498684", \
            "0.0260396, 0.04025011, 0.05976744, 0.1008, 0.1361361, 0.1873129, 0.26114, 0.3672873, 0.519573, 0.7378533, 1.49869", \
            "0.02604119, 0.0402496, 0.05976693, 0.100801, 0.1361363, 0.1873145, 0.2611439, 0.3672906, 0.5195786, 0.7378508, 1.498683", \
            "0.02604494, 0.04025361, 0.05977058, 0.1008029, 0.136137, 0.1873157, 0.2611447, 0.3672907, 0.5195788, 0.7378493, 1.498685", \
            "0.0260629, 0.04026802, 0.05978218, 0.1008109, 0.1361435, 0.1873197, 0.2611431, 0.3672856, 0.5195753, 0.7378528, 1.498678", \
            "0.02637496, 0.04052897, 0.05998561, 0.1009316, 0.1362214, 0.1873663, 0.2611692, 0.3672989, 0.5195697, 0.7378529, 1.49868", \
            "0.02663507, 0.04075851, 0.06020746, 0.1011308, 0.1363911, 0.1874921, 0.2612408, 0.3673227, 0.5195884, 0.7378435, 1.498682", \
            "0.02701291, 0.04107862, 0.06045695, 0.1012936, 0.136531, 0.18761, 0.2613397, 0.3674039, 0.519637, 0.7378546, 1.498692", \
            "0.0275707, 0.04153086, 0.06082553, 0.1015813, 0.1367516, 0.1877562, 0.2614481, 0.3674676, 0.5196613, 0.7378886, 1.498693", \
            "0.02840997, 0.04218544, 0.06134041, 0.1019645, 0.1370735, 0.1880132, 0.2616117, 0.367551, 0.5197013, 0.737906, 1.498696", \
            "0.02960505, 0.04310431, 0.06203896, 0.1024585, 0.1374896, 0.1883563, 0.2618711, 0.3677239, 0.5197777, 0.737923, 1.498717");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.02361591, 0.03173515, 0.04159279, 0.06048874, 0.07608706, 0.09849439, 0.1310862, 0.1787768, 0.2484412, 0.3496327, 0.7055617", \
            "0.02361508, 0.0317356, 0.04159266, 0.06048709, 0.07608227, 0.09849384, 0.1310861, 0.178773, 0.2484474, 0.3496251, 0.7055303", \
            "0.02361521, 0.03173658, 0.04159236, 0.06048936, 0.07608894, 0.0984932, 0.1310761, 0.1787611, 0.2484461, 0.3496377, 0.7055426", \
            "0.02361658, 0.03173942, 0.04160042, 0.06049126, 0.07608458, 0.09849245, 0.1310901, 0.1787767, 0.2484421, 0.3496361, 0.7055624", \
            "0.02363658, 0.03176125, 0.04161871, 0.06050668, 0.07609982, 0.09849468, 0.1310876, 0.1787762, 0.2484343, 0.3496382, 0.7055549", \
            "0.02377028, 0.03190789, 0.04176942, 0.06065422, 0.07624241, 0.09862151, 0.1311849, 0.1788367, 0.2484785, 0.3496426, 0.7055251", \
            "0.02379594, 0.03193818, 0.04180383, 0.06067798, 0.07625082, 0.09862552, 0.1311992, 0.178868, 0.2484932, 0.3496549, 0.7055711", \
            "0.02384603, 0.03199364, 0.04185848, 0.06073006, 0.07629226, 0.09866234, 0.1312261, 0.1788733, 0.2485097, 0.3496771, 0.7055527", \
            "0.02393041, 0.03208264, 0.04194487, 0.06080684, 0.07636307, 0.09872106, 0.1312587, 0.1788992, 0.2485256, 0.3496739, 0.705542", \
            "0.02408707, 0.03223668, 0.04208961, 0.06092783, 0.07647479, 0.09881721, 0.1313267, 0.1789488, 0.2485474, 0.3496865, 0.7055538", \
            "0.02438483, 0.03251621, 0.04234263, 0.06113492, 0.07664881, 0.09895808, 0.1314377, 0.1790173, 0.2485854, 0.3496992, 0.7055805");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.008723296, 0.01148694, 0.01524541, 0.02282588, 0.0291426, 0.03812749, 0.05096442, 0.06930505, 0.09556144, 0.1331506, 0.2640582", \
            "0.008656878, 0.0114194, 0.015176, 0.02275686, 0.02907644, 0.03806874, 0.05090403, 0.06924545, 0.09549163, 0.1330736, 0.2640006", \
            "0.008581314, 0.01133979, 0.01508841, 0.02266172, 0.02898171, 0.0379794, 0.05081876, 0.06916394, 0.09541217, 0.1329964, 0.2639286", \
            "0.008461881, 0.01120336, 0.0149368, 0.02249923, 0.028821, 0.03782625, 0.05067605, 0.06903353, 0.09529232, 0.1328823, 0.2638248", \
            "0.008319233, 0.01104136, 0.01475731, 0.02230387, 0.02862363, 0.03763408, 0.05049452, 0.06886686, 0.09514101, 0.1327442, 0.2637102", \
            "0.008207524, 0.01090133, 0.01459432, 0.02211835, 0.02843163, 0.0374424, 0.05031013, 0.06869616, 0.09498754, 0.1326084, 0.2636039", \
            "0.008180407, 0.0108578, 0.01453752, 0.02204752, 0.02835541, 0.03736357, 0.05023227, 0.06862317, 0.09492233, 0.1325523, 0.2635665", \
            "0.008184477, 0.01084474, 0.01451025, 0.02200463, 0.02830571, 0.03730924, 0.05017658, 0.06857019, 0.09487538, 0.1325137, 0.2635459", \
            "0.008232539, 0.01087465, 0.0145247, 0.02200146, 0.02829427, 0.03729114, 0.05015463, 0.06854833, 0.0948577, 0.1325032, 0.2635527", \
            "0.008346459, 0.01096907, 0.01460222, 0.02205912, 0.02834215, 0.0373305, 0.05018753, 0.06857838, 0.09488924, 0.13254, 0.2636061", \
            "0.008554115, 0.01115579, 0.01477077, 0.02220578, 0.0284777, 0.03745564, 0.05030417, 0.06868934, 0.09499845, 0.1326518, 0.2637321");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.01169473, 0.009265496, 0.005854744, -0.001305964, -0.007432939, -0.01626232, -0.02897763, -0.0472285, -0.07341276, -0.1109636, -0.2418183", \
            "0.01154107, 0.009111269, 0.00570139, -0.001456307, -0.007581564, -0.01641363, -0.02912563, -0.04737783, -0.07356135, -0.111097, -0.2419695", \
            "0.0114147, 0.008981564, 0.005568744, -0.001589118, -0.007712906, -0.01654437, -0.02925409, -0.04750593, -0.07368926, -0.111228, -0.2421034", \
            "0.01129469, 0.008854342, 0.005432194, -0.001731494, -0.007854014, -0.01668265, -0.02938773, -0.04763602, -0.07381718, -0.1113541, -0.2422397", \
            "0.01119728, 0.008736348, 0.005294238, -0.001882169, -0.008002721, -0.01682426, -0.02951866, -0.04775633, -0.07392819, -0.1114587, -0.2423398", \
            "0.01113734, 0.008638151, 0.005168404, -0.002025361, -0.00814437, -0.01695653, -0.02963526, -0.04785495, -0.07400963, -0.1115254, -0.242389", \
            "0.01115769, 0.008633638, 0.005145702, -0.002063314, -0.008185484, -0.01699652, -0.02966984, -0.04788131, -0.07402691, -0.1115341, -0.2423861", \
            "0.01122471, 0.008672727, 0.005164277, -0.002063928, -0.00819207, -0.01700497, -0.02967561, -0.04788075, -0.07401795, -0.1115166, -0.2423559", \
            "0.01135598, 0.008771278, 0.00523918, -0.002012479, -0.008149458, -0.01696745, -0.02963858, -0.04783984, -0.07397006, -0.1114604, -0.2422855", \
            "0.0115765, 0.00895256, 0.005392787, -0.00188704, -0.008035839, -0.01686245, -0.02953742, -0.04773796, -0.07386345, -0.1113466, -0.2421572", \
            "0.01191034, 0.009240131, 0.005648373, -0.001664079, -0.007827387, -0.01666557, -0.02934824, -0.04755154, -0.07367532, -0.1111534, -0.2419504");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.01794779, 0.02068583, 0.02441832, 0.0319857, 0.03831304, 0.04733243, 0.06018653, 0.07855522, 0.1048298, 0.1424172, 0.2734328", \
            "0.01771558, 0.02045357, 0.02418587, 0.03175272, 0.03807984, 0.0470955, 0.05995141, 0.07831936, 0.1045886, 0.1421932, 0.2731904", \
            "0.01756785, 0.02030571, 0.02403791, 0.03160429, 0.03793134, 0.04694592, 0.05980288, 0.07817058, 0.1044396, 0.1420411, 0.2730315", \
            "0.01743407, 0.02017167, 0.02390349, 0.03146916, 0.03779557, 0.04680944, 0.05966707, 0.07803552, 0.104305, 0.1419061, 0.2728863", \
            "0.01730967, 0.02004611, 0.02377631, 0.03133916, 0.03766449, 0.04667784, 0.05953653, 0.07790706, 0.1041786, 0.14178, 0.2727682", \
            "0.01724021, 0.01996702, 0.02368811, 0.03124121, 0.03756397, 0.04657784, 0.05944043, 0.07781591, 0.1040942, 0.1417027, 0.2726879", \
            "0.01724148, 0.01996172, 0.02367693, 0.03122389, 0.03754495, 0.04655879, 0.05942349, 0.07780263, 0.1040854, 0.1416984, 0.2726936", \
            "0.01727951, 0.0199917, 0.02370007, 0.03124003, 0.03755895, 0.04657255, 0.0594392, 0.077822, 0.1041093, 0.1417271, 0.2727285", \
            "0.01736998, 0.02007263, 0.02377319, 0.0313053, 0.03762176, 0.04663478, 0.05950315, 0.07788958, 0.1041818, 0.1418045, 0.2728127", \
            "0.01753606, 0.02022805, 0.02392009, 0.03144364, 0.0377571, 0.04676889, 0.05963858, 0.07802841, 0.1043253, 0.1419534, 0.2729711", \
            "0.01780215, 0.02048318, 0.02416642, 0.03168093, 0.03799097, 0.04700109, 0.05987115, 0.07826363, 0.1045649, 0.142198, 0.2732242");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002106767, 0.004324539, 0.008876936, 0.01271817, 0.01822159, 0.02610646, 0.03740328, 0.05358846, 0.07677732, 0.1576");
          values ( \
            "0.0110688, 0.008664208, 0.005270168, -0.001882913, -0.008011266, -0.0168566, -0.02956655, -0.04782139, -0.07399529, -0.111546, -0.2424517", \
            "0.01093785, 0.008532042, 0.005137508, -0.002015795, -0.008144153, -0.01698625, -0.02970027, -0.04795895, -0.0741539, -0.1116913, -0.2426498", \
            "0.01074315, 0.0083351, 0.00493878, -0.002215055, -0.008343452, -0.01718386, -0.02989757, -0.04815508, -0.074342, -0.1118832, -0.24274", \
            "0.01050282, 0.008091817, 0.004692776, -0.002462337, -0.008590218, -0.01742979, -0.03014458, -0.04840329, -0.07459229, -0.1121379, -0.2430012", \
            "0.01027504, 0.007859031, 0.004455676, -0.002700834, -0.008827514, -0.01766491, -0.03037812, -0.0486354, -0.07482377, -0.1123674, -0.2432585", \
            "0.01012795, 0.007706594, 0.00429759, -0.002862045, -0.00898798, -0.0178232, -0.03053413, -0.04878915, -0.07497643, -0.112519, -0.2434189", \
            "0.01010176, 0.007676537, 0.004263703, -0.002898072, -0.009023395, -0.01785704, -0.03056626, -0.04881946, -0.07500523, -0.112547, -0.2434493", \
            "0.01012201, 0.007691722, 0.004274227, -0.00289, -0.009014628, -0.01784642, -0.03055318, -0.04880407, -0.07498792, -0.1125283, -0.2434292", \
            "0.01020482, 0.00776787, 0.004344657, -0.002822534, -0.008946228, -0.01777567, -0.03047935, -0.04872709, -0.07490819, -0.1124464, -0.2433453", \
            "0.01037535, 0.00792973, 0.00449958, -0.002671077, -0.008793621, -0.01762008, -0.03032009, -0.04856363, -0.07474107, -0.1122763, -0.2431712", \
            "0.01066145, 0.008205099, 0.004766908, -0.002407738, -0.008528981, -0.0173522, -0.03004746, -0.04828614, -0.07445906, -0.1119905, -0.2428804");
        }
      }
    }
  }
}

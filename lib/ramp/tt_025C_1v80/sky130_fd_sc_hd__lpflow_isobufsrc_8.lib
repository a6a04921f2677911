/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_025C_1v80__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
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
      capacitance : 0.004098322;
      rise_capacitance : 0.004336143;
      fall_capacitance : 0.003860502;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of A: rise_power 23.8 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01453988;
      rise_capacitance : 0.01498663;
      fall_capacitance : 0.01409313;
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
      max_capacitance : 0.4263;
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
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "0.1243365, 0.1303752, 0.1399333, 0.161433, 0.1807416, 0.2097352, 0.2534427, 0.3195929, 0.4199933, 0.5727644, 1.159805", \
            "0.130066, 0.136103, 0.1456571, 0.1671501, 0.1864587, 0.2154579, 0.2591731, 0.3253281, 0.4257466, 0.5784863, 1.165487", \
            "0.1384228, 0.1444493, 0.1539838, 0.175438, 0.1947271, 0.2237175, 0.2674409, 0.3336175, 0.4340604, 0.586824, 1.173847", \
            "0.1541096, 0.1600994, 0.1695811, 0.1909486, 0.2101954, 0.2391653, 0.2829056, 0.3491367, 0.4496598, 0.6025118, 1.18971", \
            "0.1806613, 0.186642, 0.1961044, 0.217425, 0.2366406, 0.2655891, 0.3093386, 0.3756225, 0.4762353, 0.6291866, 1.216566", \
            "0.2151177, 0.2211877, 0.2307532, 0.252195, 0.2714582, 0.3004339, 0.3441737, 0.4104654, 0.5111284, 0.6641689, 1.251693", \
            "0.235272, 0.2414225, 0.2510852, 0.2726516, 0.2919544, 0.320943, 0.3647117, 0.4310327, 0.5317002, 0.6847656, 1.27238", \
            "0.2565501, 0.2628186, 0.2726268, 0.2943924, 0.313781, 0.3428156, 0.3865822, 0.4528946, 0.5536141, 0.7066913, 1.294391", \
            "0.278614, 0.2850549, 0.2950803, 0.3171561, 0.3366905, 0.36582, 0.4096119, 0.4759017, 0.5765949, 0.7297388, 1.31752", \
            "0.3003489, 0.3070438, 0.3173937, 0.3399517, 0.3597282, 0.3890345, 0.4328979, 0.499174, 0.5998266, 0.7529406, 1.340828", \
            "0.3194943, 0.3265433, 0.3373596, 0.3606441, 0.3808114, 0.4104297, 0.4544555, 0.5207457, 0.6213489, 0.7744148, 1.362361");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "0.128742, 0.1311507, 0.1347926, 0.1423707, 0.1486277, 0.1573358, 0.169401, 0.1861843, 0.209808, 0.2437183, 0.3674934", \
            "0.1351276, 0.1375374, 0.1411803, 0.1487608, 0.1550211, 0.1637337, 0.1758041, 0.1925926, 0.2162242, 0.2501085, 0.3738466", \
            "0.1446085, 0.1470189, 0.150663, 0.1582453, 0.1645084, 0.1732223, 0.1852984, 0.2020919, 0.2257284, 0.2596209, 0.3833087", \
            "0.1627733, 0.1651834, 0.1688283, 0.1764147, 0.1826812, 0.1914002, 0.2034818, 0.2202842, 0.2439334, 0.2778384, 0.4015899", \
            "0.1977167, 0.2001303, 0.2037798, 0.211378, 0.2176539, 0.2263879, 0.2384874, 0.2553095, 0.2789791, 0.3129063, 0.4367307", \
            "0.2598867, 0.2623877, 0.2661592, 0.2739512, 0.280351, 0.2892207, 0.3014581, 0.3184079, 0.3421825, 0.3761858, 0.5000657", \
            "0.3024809, 0.3051434, 0.3091474, 0.3173959, 0.3241304, 0.3334004, 0.3460822, 0.3634818, 0.3876081, 0.4218236, 0.5458395", \
            "0.3524063, 0.3552854, 0.3596095, 0.3684706, 0.3756483, 0.3854481, 0.3987245, 0.4167457, 0.4415161, 0.4763382, 0.600939", \
            "0.4115785, 0.4147313, 0.4194627, 0.4291363, 0.4369277, 0.4474751, 0.4615908, 0.4804854, 0.5060949, 0.5416201, 0.6671916", \
            "0.4817257, 0.4852003, 0.4904142, 0.5010771, 0.5096458, 0.5211888, 0.5364759, 0.5566111, 0.5834017, 0.6199515, 0.7466294", \
            "0.56292, 0.5667491, 0.5725024, 0.5842698, 0.5937283, 0.6064447, 0.623199, 0.644995, 0.6734254, 0.7113949, 0.8397235");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "0.05227395, 0.05948186, 0.0712725, 0.09886843, 0.1244086, 0.1634726, 0.223177, 0.3143334, 0.4533799, 0.6653925, 1.481339", \
            "0.05227399, 0.05948291, 0.07127305, 0.09887024, 0.1244078, 0.1634736, 0.2231755, 0.3143334, 0.4533801, 0.6653879, 1.481347", \
            "0.0522756, 0.05948481, 0.07127608, 0.09887349, 0.124412, 0.1634751, 0.2231763, 0.3143326, 0.4533793, 0.6653882, 1.481339", \
            "0.05229399, 0.05950368, 0.07129525, 0.0988899, 0.1244244, 0.1634816, 0.2231799, 0.3143343, 0.4533846, 0.6653896, 1.481334", \
            "0.05255405, 0.05973463, 0.07148523, 0.09901279, 0.1245085, 0.1635305, 0.2232016, 0.3143396, 0.4533846, 0.6653926, 1.481344", \
            "0.05367271, 0.06079013, 0.07245527, 0.09976378, 0.1250854, 0.1639206, 0.2234242, 0.3144298, 0.4533999, 0.6653929, 1.481338", \
            "0.05458547, 0.06165321, 0.07321991, 0.1003629, 0.1255865, 0.1643094, 0.2236644, 0.314574, 0.45349, 0.6654071, 1.481345", \
            "0.05590724, 0.06290743, 0.07436454, 0.1012663, 0.1262973, 0.1648063, 0.2240221, 0.3147714, 0.4535974, 0.6654993, 1.48135", \
            "0.05788416, 0.06478851, 0.076091, 0.1026558, 0.1274215, 0.1656179, 0.224502, 0.3150501, 0.4537479, 0.6655951, 1.481382", \
            "0.06085711, 0.06762866, 0.07872091, 0.1048182, 0.1292052, 0.1669393, 0.225347, 0.3154857, 0.4539526, 0.6657144, 1.481469", \
            "0.06508206, 0.07170835, 0.08255554, 0.1080751, 0.1319612, 0.1690475, 0.2267479, 0.316253, 0.4542772, 0.6658617, 1.481552");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "0.03013052, 0.03218145, 0.0353535, 0.04227901, 0.04836742, 0.0573867, 0.07086639, 0.09119105, 0.1221906, 0.1698862, 0.357755", \
            "0.0301301, 0.03218058, 0.03535185, 0.0422784, 0.0483671, 0.05738886, 0.07086016, 0.09120169, 0.1221825, 0.1698967, 0.3577518", \
            "0.03013497, 0.03218596, 0.0353581, 0.04228139, 0.04836719, 0.05739154, 0.07086987, 0.09119161, 0.1222012, 0.1698942, 0.3577531", \
            "0.03015785, 0.03220953, 0.03537843, 0.04230442, 0.0483848, 0.05740648, 0.07087242, 0.09120339, 0.1222094, 0.1698991, 0.3577848", \
            "0.03024623, 0.03229648, 0.03546481, 0.04237969, 0.04845799, 0.05746402, 0.07092497, 0.09123568, 0.1222167, 0.1699097, 0.3577678", \
            "0.03235772, 0.03436673, 0.03745389, 0.04417213, 0.05008054, 0.05886721, 0.07205643, 0.09210645, 0.1228423, 0.1703152, 0.3578942", \
            "0.03550784, 0.03756498, 0.04069901, 0.04742879, 0.05329138, 0.06195822, 0.07493376, 0.09460559, 0.1248401, 0.1717002, 0.3582272", \
            "0.03961393, 0.0417622, 0.044991, 0.05179319, 0.05762191, 0.06617165, 0.0789251, 0.09829448, 0.1281169, 0.174405, 0.3594721", \
            "0.0447731, 0.0470774, 0.05049828, 0.05754005, 0.06343175, 0.07193479, 0.08446349, 0.1033942, 0.1325479, 0.1780847, 0.3614649", \
            "0.05101092, 0.05353589, 0.05724723, 0.06473689, 0.07085294, 0.07947144, 0.09189617, 0.1104056, 0.1387925, 0.1832215, 0.3641741", \
            "0.05815283, 0.06094887, 0.06503171, 0.07314636, 0.07964015, 0.08859638, 0.1011703, 0.1194583, 0.1471196, 0.1903108, 0.3677935");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "0.04658307, 0.05272062, 0.06238626, 0.08396915, 0.1032697, 0.1322125, 0.1758265, 0.2418592, 0.3421504, 0.4948222, 1.081727", \
            "0.05033092, 0.05628138, 0.06581552, 0.08748855, 0.1070215, 0.1363203, 0.1803561, 0.246798, 0.3474387, 0.5003309, 1.087561", \
            "0.05866582, 0.06439914, 0.0736737, 0.09502258, 0.1144585, 0.1437782, 0.1879763, 0.2546862, 0.3556386, 0.5088235, 1.096419", \
            "0.07643517, 0.08179076, 0.09064972, 0.1114633, 0.1306185, 0.1597045, 0.2037859, 0.2705466, 0.3717034, 0.5251843, 1.113329", \
            "0.1041021, 0.1116668, 0.1228075, 0.1449278, 0.163513, 0.1921512, 0.2358469, 0.3023223, 0.4033669, 0.5569354, 1.145614", \
            "0.1429674, 0.1533055, 0.1685143, 0.1987772, 0.2226077, 0.2543518, 0.2975235, 0.3634124, 0.4639596, 0.6171924, 1.205881", \
            "0.1688212, 0.1808857, 0.1986763, 0.2341279, 0.2620224, 0.2990699, 0.3475196, 0.4132003, 0.5133495, 0.6662239, 1.254527", \
            "0.2000545, 0.2140004, 0.2346572, 0.2760116, 0.3086214, 0.3519186, 0.4083862, 0.481155, 0.5808587, 0.7332467, 1.32083", \
            "0.239028, 0.2550002, 0.2787944, 0.32679, 0.3648404, 0.4154756, 0.4815217, 0.5663946, 0.6745332, 0.8262306, 1.412677", \
            "0.2885578, 0.3066911, 0.3338502, 0.3891195, 0.4332909, 0.492367, 0.5696575, 0.6690107, 0.795247, 0.9554166, 1.540235", \
            "0.3506865, 0.3710845, 0.4017537, 0.4646415, 0.5153418, 0.5836311, 0.6735049, 0.7894213, 0.9367261, 1.122371, 1.712526");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "0.01498922, 0.0162755, 0.01825352, 0.02258867, 0.02644037, 0.03220663, 0.0408954, 0.05404995, 0.07400946, 0.1044307, 0.2213686", \
            "0.02032522, 0.02179123, 0.02385807, 0.02827806, 0.03218003, 0.03800028, 0.04673882, 0.05993523, 0.07994372, 0.1103533, 0.2272755", \
            "0.02522573, 0.02727452, 0.03022942, 0.03596084, 0.04038172, 0.04629102, 0.05505676, 0.06828411, 0.08832366, 0.1187615, 0.2356071", \
            "0.03028523, 0.03317115, 0.03734614, 0.04545109, 0.05168321, 0.05982404, 0.0703099, 0.08390607, 0.1039488, 0.1344134, 0.2513415", \
            "0.03420839, 0.03829283, 0.04422047, 0.05576442, 0.06464448, 0.07621336, 0.09101345, 0.1097332, 0.1332634, 0.1640431, 0.2809342", \
            "0.03408243, 0.03983085, 0.04818911, 0.06451483, 0.07710453, 0.09351551, 0.1144801, 0.1408565, 0.1737395, 0.2145798, 0.3357875", \
            "0.03076244, 0.03760117, 0.04754709, 0.06698668, 0.08199038, 0.101564, 0.1265772, 0.1580236, 0.1971361, 0.2455266, 0.3798488", \
            "0.02374112, 0.03186735, 0.04368702, 0.06679061, 0.08462943, 0.1079142, 0.1376851, 0.1751169, 0.2216126, 0.2789812, 0.4366083", \
            "0.01108132, 0.02074791, 0.0348116, 0.06230744, 0.08353934, 0.1112603, 0.1467177, 0.1913098, 0.2466814, 0.3148837, 0.5012921", \
            "-0.009955066, 0.001544728, 0.01828745, 0.05104213, 0.07634444, 0.1093857, 0.1516569, 0.2048343, 0.2708672, 0.3521325, 0.5733653", \
            "-0.04223326, -0.02862718, -0.008793117, 0.03006275, 0.06010474, 0.09935232, 0.1495792, 0.212781, 0.2912749, 0.3878468, 0.6500848");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "0.04929109, 0.05686856, 0.06914324, 0.09750534, 0.1234801, 0.1629411, 0.2229424, 0.314264, 0.453371, 0.6653891, 1.481338", \
            "0.04895386, 0.05658884, 0.0689344, 0.09739267, 0.123411, 0.1629067, 0.2229295, 0.3142576, 0.4533729, 0.6653878, 1.481347", \
            "0.04832833, 0.05606607, 0.06855584, 0.0972012, 0.1232975, 0.1628479, 0.2229047, 0.3142519, 0.4533717, 0.6653902, 1.48135", \
            "0.05268637, 0.05908679, 0.0699837, 0.09680054, 0.1228709, 0.1626676, 0.2228356, 0.314234, 0.4533646, 0.665386, 1.481348", \
            "0.06870061, 0.07367833, 0.0824329, 0.1050075, 0.1275321, 0.1639023, 0.2223723, 0.3141389, 0.4533542, 0.66539, 1.481347", \
            "0.08639176, 0.0947401, 0.107293, 0.1329504, 0.1514746, 0.1821445, 0.2330427, 0.3168589, 0.4531258, 0.6653798, 1.481341", \
            "0.1000955, 0.1093781, 0.1232098, 0.1514348, 0.1744271, 0.2037277, 0.2501388, 0.3278004, 0.4563291, 0.6652999, 1.48135", \
            "0.1166858, 0.1272773, 0.1429396, 0.1744809, 0.1997734, 0.2342724, 0.2792919, 0.3503408, 0.4698815, 0.6679972, 1.48134", \
            "0.1365883, 0.1488308, 0.1669025, 0.2030033, 0.2315967, 0.2700362, 0.3215414, 0.3897475, 0.4993031, 0.68419, 1.481338", \
            "0.1605277, 0.1746243, 0.1955535, 0.2374369, 0.2704313, 0.3143436, 0.3722056, 0.4487171, 0.5520411, 0.7218586, 1.481793", \
            "0.1890946, 0.2050525, 0.2289723, 0.2773853, 0.3156974, 0.3665265, 0.432826, 0.5188774, 0.6318352, 0.7894531, 1.499868");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "0.008071963, 0.009517077, 0.01190829, 0.01751757, 0.02271018, 0.03062809, 0.04273775, 0.06119167, 0.08932605, 0.1322711, 0.2975584", \
            "0.00957446, 0.01072229, 0.01273675, 0.01782342, 0.0227836, 0.03064471, 0.04273367, 0.06118711, 0.08932727, 0.1322679, 0.297533", \
            "0.01355265, 0.01492805, 0.01704507, 0.02131659, 0.02545235, 0.03225565, 0.0433452, 0.06120585, 0.08931948, 0.1322671, 0.2975349", \
            "0.01979739, 0.02155147, 0.02418157, 0.0296362, 0.03414086, 0.04030913, 0.04952947, 0.06499195, 0.0905962, 0.1322552, 0.2974865", \
            "0.03003503, 0.03240748, 0.03589442, 0.0428949, 0.04851734, 0.05620134, 0.0666583, 0.08081114, 0.1022951, 0.138641, 0.2975072", \
            "0.04598372, 0.04930906, 0.05413857, 0.06360927, 0.07101716, 0.08090789, 0.09403851, 0.1114793, 0.1347723, 0.1665892, 0.3054281", \
            "0.05725098, 0.06120966, 0.06694536, 0.07813094, 0.08680465, 0.09826926, 0.1133026, 0.1330129, 0.1589651, 0.1935165, 0.3219863", \
            "0.07127354, 0.07597818, 0.08278432, 0.09601836, 0.1062299, 0.1196383, 0.1370456, 0.1595709, 0.1888534, 0.2272583, 0.3522502", \
            "0.0890849, 0.09468116, 0.1027715, 0.1184704, 0.130549, 0.1463418, 0.1667055, 0.1927943, 0.2262493, 0.2695241, 0.4016005", \
            "0.1118375, 0.1185029, 0.1281386, 0.146811, 0.1611446, 0.1798357, 0.2038319, 0.234348, 0.2730741, 0.3224859, 0.4697396", \
            "0.1402178, 0.1481273, 0.1595744, 0.1817523, 0.1987462, 0.2208569, 0.2491503, 0.2849654, 0.3300733, 0.3869949, 0.552942");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "0.07959852, 0.0833681, 0.08944972, 0.1034422, 0.116194, 0.1354795, 0.1646733, 0.2089458, 0.276246, 0.3786545, 0.7723949", \
            "0.079413, 0.08317923, 0.0892567, 0.1032436, 0.1159947, 0.1352833, 0.1644829, 0.2087646, 0.2760615, 0.3784742, 0.7721825", \
            "0.07919348, 0.08294981, 0.08901181, 0.1029692, 0.1157059, 0.1349883, 0.1641934, 0.2084915, 0.2758027, 0.3782281, 0.7719721", \
            "0.07878403, 0.08251115, 0.08853368, 0.1024288, 0.1151362, 0.1344057, 0.1636247, 0.207962, 0.2753268, 0.3778087, 0.7716671", \
            "0.07821399, 0.08191484, 0.08790309, 0.1017427, 0.1144203, 0.1336706, 0.1628947, 0.2072692, 0.274696, 0.377248, 0.7711964", \
            "0.07784467, 0.08152528, 0.08748513, 0.1012727, 0.1139158, 0.1331323, 0.1623349, 0.2067144, 0.2741783, 0.3767939, 0.7708833", \
            "0.07782294, 0.08149553, 0.0874434, 0.1012075, 0.1138334, 0.1330304, 0.1622153, 0.2065863, 0.2740566, 0.3766952, 0.7708551", \
            "0.07798053, 0.08164671, 0.08758457, 0.1013278, 0.1139377, 0.1331154, 0.1622806, 0.2066373, 0.2741061, 0.3767596, 0.7709835", \
            "0.07839782, 0.08205891, 0.08798851, 0.1017138, 0.1143091, 0.1334681, 0.1626124, 0.2069506, 0.2744105, 0.3770708, 0.7713502", \
            "0.07919861, 0.08285597, 0.08877916, 0.1024895, 0.115072, 0.1342138, 0.1633374, 0.2076545, 0.2750996, 0.3777587, 0.772082", \
            "0.08052662, 0.08418143, 0.09010006, 0.103799, 0.1163711, 0.1354982, 0.1646027, 0.2088985, 0.2763248, 0.3789753, 0.7733279");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "0.07128615, 0.06800355, 0.0625538, 0.04964132, 0.03759143, 0.01906012, -0.009392659, -0.05298961, -0.1197072, -0.2216349, -0.6146924", \
            "0.07102301, 0.06773519, 0.06228281, 0.04936897, 0.03731857, 0.01878722, -0.009665851, -0.05326853, -0.1199824, -0.2219126, -0.6149309", \
            "0.0707518, 0.06745632, 0.06199967, 0.04908417, 0.03703464, 0.01850542, -0.009944639, -0.05354557, -0.1202574, -0.2221846, -0.6151888", \
            "0.07039251, 0.06708287, 0.0616174, 0.04869908, 0.03665389, 0.01813382, -0.0103025, -0.05388894, -0.1205838, -0.2225018, -0.6155007", \
            "0.06986238, 0.06653585, 0.0610588, 0.04814197, 0.03611154, 0.01761969, -0.01077524, -0.05431351, -0.1209603, -0.2228341, -0.6157698", \
            "0.06944123, 0.06608031, 0.06057296, 0.0476292, 0.03560013, 0.01713041, -0.01121907, -0.05469106, -0.1212621, -0.2230621, -0.6158876", \
            "0.06948666, 0.06609918, 0.0605616, 0.04758099, 0.03553616, 0.01705983, -0.01128233, -0.05473196, -0.1212697, -0.2230322, -0.6157938", \
            "0.06979774, 0.06637878, 0.06080265, 0.04776734, 0.03569504, 0.01719756, -0.01115234, -0.05459291, -0.1211063, -0.2228363, -0.6155351", \
            "0.07047538, 0.067021, 0.06139803, 0.04828946, 0.03617677, 0.01764177, -0.01073396, -0.05418245, -0.1206848, -0.2223902, -0.6150289", \
            "0.07165962, 0.06816572, 0.06248891, 0.04928986, 0.03712157, 0.01853208, -0.009890141, -0.05336747, -0.1198769, -0.2215702, -0.6141599", \
            "0.07348644, 0.06995023, 0.06421457, 0.05091131, 0.03867492, 0.02001399, -0.00847508, -0.05200397, -0.1185421, -0.220241, -0.6127994");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "0.06138618, 0.06543304, 0.07181805, 0.08611944, 0.09895084, 0.1182462, 0.1473945, 0.1916303, 0.2588018, 0.3611273, 0.7547036", \
            "0.05945545, 0.06338952, 0.06970546, 0.08410426, 0.09711535, 0.1166731, 0.1461265, 0.1906398, 0.2580989, 0.360645, 0.7544914", \
            "0.05859229, 0.06240777, 0.06857461, 0.08278155, 0.09573865, 0.1153217, 0.1448957, 0.1895954, 0.2572821, 0.3600313, 0.7542204", \
            "0.05816954, 0.06187823, 0.06789701, 0.08184548, 0.09464212, 0.1140829, 0.1435869, 0.188329, 0.2561644, 0.3591228, 0.7537129", \
            "0.05831087, 0.0619225, 0.067802, 0.08149013, 0.09409993, 0.1133208, 0.1425977, 0.1871611, 0.2549338, 0.3579638, 0.7529349", \
            "0.05928092, 0.06280287, 0.06854995, 0.0819787, 0.09439281, 0.1133695, 0.1423583, 0.1866068, 0.2540878, 0.3569223, 0.7519415", \
            "0.06028366, 0.06375428, 0.06942837, 0.08271499, 0.09502015, 0.1138579, 0.1426775, 0.1867312, 0.2540026, 0.3566372, 0.7514491", \
            "0.06180504, 0.06521435, 0.07080313, 0.08393039, 0.0961155, 0.1147994, 0.1434294, 0.18726, 0.254284, 0.3566627, 0.7510834", \
            "0.06409376, 0.06742312, 0.07290406, 0.08583839, 0.09788281, 0.1163888, 0.1447984, 0.1883656, 0.2550902, 0.357148, 0.7509772", \
            "0.06750055, 0.07071993, 0.07605584, 0.08874133, 0.1006126, 0.1189048, 0.1470529, 0.1903054, 0.2566647, 0.3583192, 0.7513321", \
            "0.07238938, 0.07546022, 0.08059958, 0.09295604, 0.1046072, 0.1226382, 0.1504755, 0.1933579, 0.2592826, 0.3604445, 0.7523981");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00270182, 0.006280576, 0.01459966, 0.02225944, 0.03393797, 0.05174369, 0.07889128, 0.120282, 0.1833885, 0.4263");
          values ( \
            "-0.009715075, -0.01288965, -0.01824704, -0.03117564, -0.04332396, -0.06202357, -0.09069772, -0.1345743, -0.2015189, -0.303697, -0.6970163", \
            "-0.01099091, -0.01405927, -0.01921757, -0.03174857, -0.04365249, -0.06210569, -0.09055515, -0.1342346, -0.2010525, -0.303131, -0.696502", \
            "-0.01221965, -0.01529128, -0.02040428, -0.03273681, -0.04445583, -0.06269392, -0.0909319, -0.1344086, -0.2010695, -0.3030189, -0.6962166", \
            "-0.01349956, -0.01665104, -0.02183251, -0.03415, -0.04576466, -0.06381491, -0.09180884, -0.1350396, -0.201478, -0.30324, -0.6961761", \
            "-0.01437544, -0.01768017, -0.0230529, -0.03561118, -0.04729332, -0.06531418, -0.09316056, -0.1361508, -0.2023215, -0.3038363, -0.6964002", \
            "-0.014177, -0.01767863, -0.02332826, -0.03636059, -0.04832223, -0.06658096, -0.09455003, -0.1375047, -0.2035034, -0.3047745, -0.6968807", \
            "-0.01339857, -0.01701059, -0.02282041, -0.03615483, -0.04832703, -0.06681472, -0.09498827, -0.1380724, -0.2040999, -0.3053136, -0.6972051", \
            "-0.01196831, -0.01569766, -0.02167886, -0.0353444, -0.04775953, -0.06653437, -0.09500632, -0.1383433, -0.2045253, -0.3057798, -0.697542", \
            "-0.009625601, -0.01348406, -0.01965524, -0.03369107, -0.04638381, -0.06550104, -0.09436153, -0.138084, -0.2045785, -0.3060211, -0.6978262", \
            "-0.006004036, -0.01000646, -0.01639146, -0.03084907, -0.04386297, -0.06338336, -0.09272101, -0.1369614, -0.2039477, -0.305776, -0.6979207", \
            "-0.0007466864, -0.004904856, -0.01152407, -0.0264532, -0.03983239, -0.05981941, -0.08972164, -0.1346028, -0.2022548, -0.3046891, -0.6975959");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso0p_1__tt_025C_1v80") {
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
    }
    pin ("X") {
      direction : output;
      function : "(!SLEEP&A)";
      max_capacitance : 0.125;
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
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.08548628, 0.09847102, 0.1135478, 0.141201, 0.1632006, 0.193815, 0.2366944, 0.29694, 0.3820309, 0.501892, 0.9103614", \
            "0.09056343, 0.103547, 0.1186204, 0.1462797, 0.1682957, 0.1989301, 0.2418371, 0.3021805, 0.387231, 0.5072325, 0.9159087", \
            "0.09678796, 0.1097558, 0.1248027, 0.1524324, 0.1744451, 0.2050876, 0.2480102, 0.308364, 0.3934204, 0.5134141, 0.9220602", \
            "0.1077966, 0.1207047, 0.1357004, 0.1632858, 0.1852963, 0.2159553, 0.2589102, 0.3193073, 0.4044009, 0.5244116, 0.932942", \
            "0.1259485, 0.1392262, 0.1544606, 0.1821119, 0.2041202, 0.2347831, 0.2777626, 0.3382014, 0.4233421, 0.5434054, 0.9519761", \
            "0.1510419, 0.16496, 0.1805982, 0.208714, 0.2309374, 0.2618281, 0.3049384, 0.3653957, 0.4505696, 0.5706759, 0.9793196", \
            "0.1659197, 0.1804098, 0.1964039, 0.2247741, 0.2470421, 0.2779176, 0.3211264, 0.3818456, 0.4670377, 0.5871546, 0.9958181", \
            "0.1810606, 0.1964132, 0.2129367, 0.2417058, 0.264067, 0.2949581, 0.3381263, 0.398807, 0.4842941, 0.6045019, 1.013179", \
            "0.1954151, 0.2120864, 0.2294326, 0.2588375, 0.2813693, 0.3123179, 0.3554604, 0.4160754, 0.5014811, 0.6219228, 1.030775", \
            "0.2070836, 0.2256095, 0.2442583, 0.2747038, 0.2975391, 0.3286233, 0.3717657, 0.4323125, 0.5176385, 0.6379896, 1.047237", \
            "0.2132777, 0.2340694, 0.2546059, 0.2867392, 0.3101055, 0.3414673, 0.3846733, 0.4451602, 0.5303889, 0.6506481, 1.0599");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1277325, 0.1390861, 0.1508463, 0.1698222, 0.1834704, 0.2012603, 0.2248837, 0.256904, 0.3010641, 0.3628233, 0.5723617", \
            "0.1336829, 0.145037, 0.1568041, 0.1757957, 0.1894536, 0.2072519, 0.230881, 0.2628875, 0.307045, 0.3687666, 0.5782501", \
            "0.1431033, 0.1544414, 0.1661977, 0.1851875, 0.1988489, 0.2166534, 0.2402901, 0.2723051, 0.3164658, 0.3781893, 0.5876009", \
            "0.1618224, 0.173139, 0.1848722, 0.2038464, 0.2175085, 0.235319, 0.2589651, 0.2909912, 0.3351668, 0.3969051, 0.6063346", \
            "0.1985148, 0.2097831, 0.2214783, 0.2404308, 0.2540974, 0.2719214, 0.2955875, 0.3276368, 0.3718357, 0.4336017, 0.6431198", \
            "0.2660175, 0.2774703, 0.2892593, 0.3083073, 0.322027, 0.3399062, 0.363626, 0.3957229, 0.4399618, 0.5017593, 0.7112954", \
            "0.3137636, 0.3261717, 0.3386836, 0.3584971, 0.372546, 0.3906583, 0.4145317, 0.4467179, 0.4909975, 0.5528094, 0.7623872", \
            "0.3705913, 0.3841817, 0.3976657, 0.4185436, 0.433148, 0.451841, 0.4762638, 0.5088978, 0.5533608, 0.6152049, 0.8247509", \
            "0.4391698, 0.4542066, 0.4689866, 0.4913653, 0.5066974, 0.5260655, 0.5510634, 0.5841475, 0.6290775, 0.6913542, 0.9009188", \
            "0.5220719, 0.5387959, 0.555175, 0.5795914, 0.5959422, 0.6162498, 0.6420658, 0.675779, 0.7210738, 0.7834732, 0.9937399", \
            "0.6199107, 0.6384938, 0.6566868, 0.6836018, 0.7013204, 0.7229044, 0.7498351, 0.7844388, 0.8303194, 0.8929543, 1.103224");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02560697, 0.03882862, 0.05626284, 0.09174633, 0.1216433, 0.1643233, 0.2250531, 0.3111723, 0.4330184, 0.6052031, 1.191807", \
            "0.02560805, 0.03883075, 0.05626646, 0.09174875, 0.121643, 0.1643249, 0.2250539, 0.3111714, 0.4330186, 0.6052014, 1.191807", \
            "0.0255991, 0.03882796, 0.05626986, 0.09175215, 0.121647, 0.1643276, 0.2250525, 0.3111713, 0.4330111, 0.6051998, 1.191797", \
            "0.0256404, 0.03886995, 0.05630251, 0.09176874, 0.1216543, 0.1643263, 0.2250532, 0.3111697, 0.433013, 0.6051935, 1.191802", \
            "0.02693189, 0.04006739, 0.0572111, 0.09224454, 0.1219103, 0.164444, 0.2250894, 0.3111777, 0.4330137, 0.6051977, 1.191808", \
            "0.02932996, 0.0422227, 0.05914971, 0.09386963, 0.12337, 0.1655555, 0.2258507, 0.3116283, 0.4331664, 0.6052107, 1.191793", \
            "0.03146656, 0.04409847, 0.0606851, 0.09486057, 0.1240808, 0.1662475, 0.2264373, 0.3121057, 0.4336171, 0.6054967, 1.191808", \
            "0.03452778, 0.04682383, 0.06292293, 0.09634531, 0.1251364, 0.1668688, 0.2269275, 0.3126, 0.434051, 0.6059142, 1.191856", \
            "0.03871638, 0.05079286, 0.06626907, 0.0986205, 0.1267972, 0.1679452, 0.2275111, 0.3129451, 0.4344821, 0.6063348, 1.192319", \
            "0.04407479, 0.0563432, 0.07122619, 0.1021526, 0.1294283, 0.169712, 0.2285512, 0.3134415, 0.434702, 0.6067273, 1.192758", \
            "0.05042136, 0.06346571, 0.07809629, 0.107475, 0.1335372, 0.1725505, 0.2302885, 0.314361, 0.4350901, 0.6068663, 1.193171");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02485836, 0.03234595, 0.04113619, 0.0575188, 0.07071791, 0.08933644, 0.1159092, 0.1541623, 0.2092948, 0.2885178, 0.562151", \
            "0.02486014, 0.03234806, 0.04113683, 0.05751672, 0.07072058, 0.08932957, 0.115911, 0.1541615, 0.2093115, 0.2885229, 0.5621648", \
            "0.02486001, 0.0323509, 0.04114148, 0.05752047, 0.07071639, 0.08933549, 0.1159053, 0.1541504, 0.2093114, 0.2884978, 0.562144", \
            "0.02485592, 0.03235918, 0.04116236, 0.05753885, 0.07073512, 0.08934199, 0.1159152, 0.1541559, 0.2092909, 0.2885227, 0.5621658", \
            "0.02485631, 0.03239768, 0.04122374, 0.05759976, 0.07078705, 0.08937526, 0.1159298, 0.1541672, 0.2093036, 0.2885046, 0.562153", \
            "0.02639673, 0.03358571, 0.042109, 0.05820558, 0.0712579, 0.08972883, 0.1161799, 0.1543288, 0.2094102, 0.2885583, 0.5621332", \
            "0.02973312, 0.03695385, 0.04528891, 0.06081067, 0.0734474, 0.09144927, 0.1174006, 0.1550931, 0.209849, 0.2887943, 0.5622164", \
            "0.0338854, 0.04131793, 0.04955327, 0.06477289, 0.07718502, 0.09491237, 0.1204001, 0.1574345, 0.2114564, 0.2897083, 0.5623428", \
            "0.03901193, 0.04689164, 0.05522058, 0.07007076, 0.08208152, 0.0992582, 0.1241952, 0.1607588, 0.2141408, 0.2916452, 0.5630728", \
            "0.04521109, 0.05374085, 0.06244253, 0.07714877, 0.08876096, 0.1052961, 0.1293634, 0.1648486, 0.2172889, 0.2942421, 0.5643658", \
            "0.05238034, 0.0617014, 0.07102159, 0.08600327, 0.09734151, 0.113253, 0.1363424, 0.1705455, 0.2215213, 0.2970317, 0.5660145");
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
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1606735, 0.1736849, 0.1887476, 0.216397, 0.2384364, 0.2691207, 0.3121003, 0.3725346, 0.4576487, 0.5777285, 0.9863419", \
            "0.1659157, 0.1789266, 0.1939897, 0.2216415, 0.2436816, 0.2743659, 0.3173424, 0.3777562, 0.4628649, 0.582892, 0.9914789", \
            "0.1751412, 0.1881519, 0.2032152, 0.2308674, 0.2529082, 0.2835947, 0.3265763, 0.3869946, 0.4721071, 0.5921381, 1.000659", \
            "0.1937385, 0.2067492, 0.2218122, 0.2494636, 0.2715039, 0.3021915, 0.3451748, 0.4056031, 0.4907267, 0.6107772, 1.019382", \
            "0.2295168, 0.242528, 0.2575891, 0.285234, 0.3072709, 0.3379566, 0.380945, 0.4413796, 0.5265145, 0.6465753, 1.055147", \
            "0.2879175, 0.3009762, 0.3160573, 0.3437065, 0.3657431, 0.3964319, 0.4394269, 0.4998789, 0.5850306, 0.7051084, 1.113674", \
            "0.3266248, 0.3397301, 0.3548405, 0.3825339, 0.404601, 0.4353111, 0.4783201, 0.5387831, 0.6239529, 0.7440547, 1.152734", \
            "0.3725137, 0.3856866, 0.4008371, 0.4285542, 0.4506242, 0.4813436, 0.5243857, 0.5848801, 0.670065, 0.7901789, 1.198875", \
            "0.4276154, 0.4408917, 0.4561019, 0.4838731, 0.5059731, 0.5367234, 0.5797712, 0.6402626, 0.7254821, 0.8456165, 1.254333", \
            "0.4938234, 0.5072637, 0.5225648, 0.5504116, 0.5725488, 0.6033414, 0.6464278, 0.7069433, 0.7921525, 0.9122915, 1.321032", \
            "0.5714702, 0.5851583, 0.6005922, 0.6285374, 0.6507185, 0.6815621, 0.7246999, 0.7852517, 0.8704762, 0.9906231, 1.399386");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.14154, 0.1526584, 0.1642395, 0.18299, 0.1965074, 0.2141638, 0.2376578, 0.2695208, 0.3136254, 0.3752502, 0.5850167", \
            "0.1471748, 0.1582864, 0.1698652, 0.1886162, 0.2021369, 0.2197958, 0.2432889, 0.2751782, 0.3192525, 0.3809053, 0.5903586", \
            "0.1549383, 0.1660356, 0.1776051, 0.1963517, 0.209875, 0.227538, 0.2510421, 0.2829472, 0.3270334, 0.3887226, 0.598151", \
            "0.1680353, 0.1791171, 0.1906743, 0.2094123, 0.2229328, 0.2405942, 0.2640958, 0.2959969, 0.3400806, 0.4017785, 0.6113539", \
            "0.185898, 0.1969659, 0.2085105, 0.227241, 0.2407616, 0.2584243, 0.2819284, 0.3138318, 0.357919, 0.419615, 0.6292075", \
            "0.2075501, 0.2186447, 0.230208, 0.2489665, 0.2625054, 0.2801972, 0.3037253, 0.3356408, 0.3797266, 0.4414169, 0.6508791", \
            "0.2199333, 0.2310251, 0.2425854, 0.2613451, 0.2748876, 0.2925753, 0.316102, 0.3480214, 0.3921243, 0.4538236, 0.6633096", \
            "0.232695, 0.2437871, 0.2553465, 0.2741116, 0.2876608, 0.3053568, 0.328892, 0.3608178, 0.4049152, 0.4666072, 0.6760995", \
            "0.2453698, 0.2564669, 0.2680307, 0.2868069, 0.300366, 0.3180745, 0.3416224, 0.3735585, 0.4176618, 0.4793578, 0.6888317", \
            "0.2568681, 0.2679834, 0.27956, 0.298359, 0.3119343, 0.329661, 0.353227, 0.3851787, 0.4292927, 0.49099, 0.7004588", \
            "0.265258, 0.2764209, 0.2880331, 0.3068773, 0.3204799, 0.3382346, 0.3618266, 0.3937998, 0.4379278, 0.4996348, 0.7091066");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02603934, 0.03921086, 0.0565781, 0.09194943, 0.1217836, 0.1644109, 0.2250977, 0.3111896, 0.4330249, 0.6051996, 1.191788", \
            "0.0260396, 0.0392112, 0.05657874, 0.09195055, 0.1217818, 0.1644107, 0.2250977, 0.3111904, 0.4330205, 0.6052048, 1.191802", \
            "0.02604119, 0.03921231, 0.05657976, 0.09195117, 0.1217832, 0.1644116, 0.2250967, 0.3111897, 0.4330206, 0.6051924, 1.191808", \
            "0.02604494, 0.03921553, 0.05658297, 0.09195321, 0.1217842, 0.1644085, 0.2250983, 0.311185, 0.4330249, 0.6052046, 1.1918", \
            "0.0260629, 0.03923092, 0.05659631, 0.09196046, 0.1217919, 0.1644168, 0.2250994, 0.3111908, 0.4330196, 0.6051962, 1.191801", \
            "0.02637496, 0.03949244, 0.05680587, 0.0920982, 0.1218882, 0.164473, 0.2251295, 0.3112007, 0.4330282, 0.6052015, 1.191802", \
            "0.02663507, 0.03972374, 0.05702816, 0.09230423, 0.1220645, 0.1646204, 0.225228, 0.3112504, 0.433045, 0.6052051, 1.191797", \
            "0.02701291, 0.0400469, 0.05728856, 0.09248167, 0.1222145, 0.1647505, 0.2253305, 0.3113396, 0.433109, 0.6052249, 1.191805", \
            "0.0275707, 0.04050649, 0.05766797, 0.09278054, 0.122459, 0.1649234, 0.2254544, 0.3114207, 0.4331531, 0.6052673, 1.19181", \
            "0.02840997, 0.04117437, 0.05819986, 0.09318133, 0.1228056, 0.1652076, 0.225665, 0.3115404, 0.4332243, 0.6052911, 1.191836", \
            "0.02960505, 0.04210709, 0.0589257, 0.09370623, 0.1232515, 0.1655803, 0.2259614, 0.311757, 0.4333317, 0.6053428, 1.191813");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02361591, 0.03118013, 0.04004368, 0.05651967, 0.06978252, 0.0884605, 0.1151092, 0.1534558, 0.2087081, 0.2880049, 0.5617864", \
            "0.02361508, 0.0311786, 0.04004202, 0.05652331, 0.06978275, 0.08846378, 0.1151115, 0.1534493, 0.20869, 0.2880144, 0.5617907", \
            "0.02361521, 0.03118087, 0.04004419, 0.05652249, 0.06978273, 0.088464, 0.1151105, 0.1534436, 0.2087048, 0.288013, 0.5617847", \
            "0.02361658, 0.03118272, 0.04005036, 0.05652872, 0.06978657, 0.0884663, 0.1151139, 0.1534576, 0.2086922, 0.2880126, 0.5617528", \
            "0.02363658, 0.03120607, 0.0400725, 0.05654566, 0.06979783, 0.08847488, 0.1151211, 0.1534574, 0.2086987, 0.287998, 0.5617579", \
            "0.02377028, 0.03134982, 0.0402195, 0.05668748, 0.06993932, 0.08860125, 0.1152274, 0.1535382, 0.2087604, 0.2880412, 0.5617612", \
            "0.02379594, 0.03138135, 0.04025376, 0.05671793, 0.06995819, 0.08861521, 0.11524, 0.1535551, 0.2087885, 0.2880645, 0.5617971", \
            "0.02384603, 0.03143507, 0.04030819, 0.05676985, 0.07000644, 0.08865265, 0.1152681, 0.1535742, 0.2087828, 0.2880557, 0.5617991", \
            "0.02393041, 0.03152405, 0.04039838, 0.05684975, 0.07007373, 0.08871196, 0.1153184, 0.1536105, 0.2088066, 0.2880489, 0.5618087", \
            "0.02408707, 0.0316783, 0.04054274, 0.05697644, 0.07018725, 0.08880787, 0.1153907, 0.1536679, 0.2088408, 0.2880841, 0.5617973", \
            "0.02438483, 0.03196118, 0.04079851, 0.05718768, 0.07037556, 0.08896878, 0.1155212, 0.1537459, 0.2088895, 0.288118, 0.5617905");
        }
      }
    }
  }
}

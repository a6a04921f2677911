/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_025C_1v80") {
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
      "0, 0.0002299591, 0.0004679974, 0.00111132, 0.002043901, 0.002880053, 0.003661018, 0.005134198, 0.006555471, 0.007989555, 0.009557564, 0.01141247, 0.01366102, 0.01547495, 0.01862348, 0.02224921, 0.02624862, 0.02929078, 0.03967892", \
      "0, 0.0005886952, 0.001198073, 0.00284498, 0.005232387, 0.007372935, 0.009372207, 0.01314355, 0.01678201, 0.02045326, 0.02446736, 0.02921592, 0.03497221, 0.03961586, 0.04767611, 0.05695798, 0.06719648, 0.0749844, 0.101578", \
      "0, 0.001513437, 0.003002433, 0.006777596, 0.01189844, 0.01631334, 0.02035872, 0.02789642, 0.03514626, 0.04242605, 0.05006152, 0.05829913, 0.06825872, 0.07528707, 0.08557797, 0.1063778, 0.1298573, 0.1443754, 0.190671", \
      "0, 0.004286832, 0.008080305, 0.01674589, 0.02747203, 0.0362897, 0.04419207, 0.05867502, 0.07245797, 0.08621042, 0.1003658, 0.1154075, 0.1336921, 0.1459003, 0.1626688, 0.1916945, 0.2360622, 0.2667574, 0.3528212", \
      "0, 0.01160723, 0.02055894, 0.039166, 0.06067114, 0.0777982, 0.09292755, 0.1203709, 0.1462876, 0.1720289, 0.1984544, 0.2267497, 0.2609276, 0.2832143, 0.3131626, 0.3628696, 0.4321347, 0.488278, 0.6524401", \
      "0, 0.02905909, 0.04846253, 0.08602556, 0.1275857, 0.1600644, 0.1885315, 0.239861, 0.2881258, 0.3359542, 0.3851135, 0.4379732, 0.5015315, 0.5425229, 0.5970803, 0.6860777, 0.8036921, 0.8978646, 1.196764", \
      "0, 0.04510432, 0.07312151, 0.1260195, 0.1836704, 0.2284381, 0.2675737, 0.3380041, 0.4041349, 0.4696263, 0.5369702, 0.6095079, 0.6965737, 0.7525351, 0.8267984, 0.9473748, 1.104498, 1.228136, 1.629567", \
      "0, 0.06839724, 0.1082442, 0.1819173, 0.2613425, 0.322746, 0.3763191, 0.4725958, 0.5629065, 0.6523077, 0.7442609, 0.8434374, 0.9623191, 1.03855, 1.139523, 1.302923, 1.51386, 1.677419, 2.214743", \
      "0, 0.1024254, 0.1586064, 0.2609533, 0.3703388, 0.4546492, 0.5280826, 0.6599149, 0.7834939, 0.9057918, 1.031604, 1.167439, 1.330083, 1.434204, 1.57193, 1.794268, 2.079446, 2.297974, 3.019664", \
      "0, 0.1512927, 0.2301426, 0.3721074, 0.5228238, 0.6387075, 0.7395379, 0.9204316, 1.089896, 1.257572, 1.430093, 1.616489, 1.839538, 1.982132, 2.170564, 2.474209, 2.861937, 3.156399, 4.130436", \
      "0, 0.2190884, 0.3283642, 0.523529, 0.7298251, 0.888074, 1.025698, 1.272434, 1.503495, 1.73208, 1.967317, 2.221604, 2.525698, 2.719948, 2.976433, 3.389298, 3.914785, 4.311271, 5.622488");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_fall";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0001952819, 0.0004023154, 0.0009792898, 0.001856205, 0.002666376, 0.003433994, 0.004904873, 0.006377036, 0.007917285, 0.009536689, 0.01129872, 0.01343399, 0.01494403, 0.01731104, 0.02244567, 0.02719398, 0.03028994, 0.04014816", \
      "0, 0.0004999218, 0.001029928, 0.002506982, 0.004751884, 0.006825922, 0.008791025, 0.01255648, 0.01632521, 0.02026825, 0.02441392, 0.02892472, 0.03439102, 0.03825671, 0.04431626, 0.05746093, 0.06961659, 0.07754224, 0.1027793", \
      "0, 0.001248952, 0.002521079, 0.005923674, 0.01084725, 0.01524614, 0.01933329, 0.02700579, 0.03446886, 0.042048, 0.0498311, 0.05797085, 0.06723329, 0.07320618, 0.08148714, 0.09667929, 0.1299347, 0.1479781, 0.194737", \
      "0, 0.003329614, 0.006506627, 0.0143954, 0.0250053, 0.03407842, 0.04231534, 0.05744863, 0.07180219, 0.08602867, 0.1003977, 0.1152139, 0.1318153, 0.142249, 0.1561899, 0.1796115, 0.2150234, 0.2632537, 0.3619786", \
      "0, 0.008700341, 0.01633469, 0.03378476, 0.05571056, 0.07381613, 0.0899733, 0.1192269, 0.1465521, 0.1732573, 0.1999856, 0.2274155, 0.2579733, 0.2770019, 0.3020979, 0.3430272, 0.3981397, 0.4524224, 0.6612642", \
      "0, 0.0216409, 0.03865595, 0.07492333, 0.1182169, 0.1531541, 0.1839957, 0.2393632, 0.2906333, 0.3403612, 0.3899017, 0.4406245, 0.4969957, 0.5319426, 0.57778, 0.6516412, 0.7475074, 0.825689, 1.183469", \
      "0, 0.03377054, 0.058771, 0.1104328, 0.1709612, 0.2194049, 0.2620143, 0.3382801, 0.4087078, 0.4768502, 0.5446361, 0.6139931, 0.6910143, 0.7386994, 0.8011752, 0.901433, 1.030299, 1.131828, 1.586804", \
      "0, 0.05179376, 0.08785142, 0.1605232, 0.2443856, 0.3111085, 0.3696441, 0.4741976, 0.5705479, 0.6636085, 0.756085, 0.850667, 0.9556441, 1.020585, 1.105538, 1.241602, 1.415286, 1.549353, 2.124349", \
      "0, 0.0786366, 0.1301884, 0.2318505, 0.347925, 0.4398074, 0.520262, 0.6637366, 0.7957532, 0.923097, 1.049542, 1.178826, 1.322262, 1.410938, 1.526855, 1.712159, 1.947588, 2.126896, 2.857204", \
      "0, 0.1180964, 0.1911214, 0.332996, 0.4935006, 0.6201136, 0.7308101, 0.9279816, 1.109204, 1.283845, 1.457152, 1.634315, 1.83081, 1.952233, 2.110877, 2.364161, 2.684773, 2.926821, 3.865542", \
      "0, 0.1737307, 0.2758961, 0.4717858, 0.69195, 0.8652022, 1.016497, 1.285745, 1.533014, 1.771144, 2.007353, 2.248779, 2.516497, 2.681876, 2.897875, 3.242403, 3.677474, 4.003946, 5.219555");
  }
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002769485;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.002762582;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.004470632;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.004188611;
    }
    cell_leakage_power : 0.003547827;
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
      capacitance : 0.00132526;
      rise_capacitance : 0.00133407;
      fall_capacitance : 0.00131645;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002092174;
      rise_capacitance : 0.002222454;
      fall_capacitance : 0.001961894;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.06;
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
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.08236494, 0.1014214, 0.1232076, 0.1619644, 0.1915541, 0.2311513, 0.2842499, 0.3555816, 0.4515607, 0.5808278, 0.9898263", \
            "0.08992029, 0.1088473, 0.1305742, 0.1693558, 0.1990092, 0.2386925, 0.291895, 0.3633276, 0.4593782, 0.5886917, 0.9977357", \
            "0.09704873, 0.1158943, 0.1375527, 0.1762982, 0.205958, 0.2456847, 0.2989479, 0.3704606, 0.4666139, 0.5960406, 1.005246", \
            "0.108254, 0.1269626, 0.1485267, 0.1871989, 0.2168504, 0.2565992, 0.3099205, 0.3815174, 0.4777554, 0.6072451, 1.016576", \
            "0.1242212, 0.1427846, 0.1642357, 0.2028013, 0.2324129, 0.272158, 0.3255018, 0.397163, 0.493507, 0.6231135, 1.032802", \
            "0.1437787, 0.1621691, 0.1834638, 0.2218505, 0.2513968, 0.291089, 0.3444195, 0.4160958, 0.5124813, 0.642155, 1.051825", \
            "0.1545629, 0.1728709, 0.1940513, 0.2323153, 0.2618022, 0.3014473, 0.354744, 0.4264129, 0.5228241, 0.6525613, 1.062527", \
            "0.1649781, 0.1832809, 0.2043506, 0.2424345, 0.2718414, 0.3114161, 0.3646551, 0.4362904, 0.5326898, 0.6624542, 1.072515", \
            "0.1742403, 0.1926703, 0.2136435, 0.251539, 0.2808402, 0.3203015, 0.3734516, 0.4450252, 0.5413774, 0.6711133, 1.081166", \
            "0.180708, 0.1995744, 0.2205325, 0.2582012, 0.2873633, 0.3266992, 0.3797298, 0.4511823, 0.5474548, 0.6771389, 1.087177", \
            "0.1815596, 0.2014774, 0.222675, 0.2601616, 0.28915, 0.328312, 0.3811809, 0.4525022, 0.5486509, 0.6782403, 1.088247");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.1096454, 0.1174814, 0.1251663, 0.1370423, 0.1452215, 0.155459, 0.1683891, 0.1849214, 0.2063424, 0.2344679, 0.3218653", \
            "0.1192981, 0.1271341, 0.1348271, 0.1467188, 0.1549076, 0.165153, 0.1780905, 0.1946314, 0.2160608, 0.2441978, 0.3316447", \
            "0.1305219, 0.1384003, 0.146135, 0.1580881, 0.1663071, 0.1765791, 0.1895389, 0.2060959, 0.2275302, 0.2556677, 0.3431054", \
            "0.1501738, 0.1581123, 0.1659055, 0.1779451, 0.18622, 0.1965533, 0.209576, 0.2261867, 0.2476699, 0.2758465, 0.3632983", \
            "0.1861289, 0.1943277, 0.2023346, 0.2146436, 0.2230728, 0.2335625, 0.2467258, 0.2634579, 0.2850376, 0.3132707, 0.4007698", \
            "0.2431742, 0.2520528, 0.2606088, 0.2735781, 0.2823633, 0.2932193, 0.3067526, 0.3238261, 0.3456769, 0.3741229, 0.461858", \
            "0.282696, 0.2921528, 0.3012043, 0.3147688, 0.323864, 0.3350233, 0.3488337, 0.3661618, 0.3882449, 0.4168774, 0.5047843", \
            "0.3305019, 0.3407081, 0.3504213, 0.364808, 0.3743279, 0.3859049, 0.4001282, 0.4178381, 0.4402492, 0.4691096, 0.557224", \
            "0.3888052, 0.3999627, 0.4105364, 0.4260591, 0.4362091, 0.4484084, 0.4632162, 0.4814598, 0.5043155, 0.5335132, 0.6219563", \
            "0.4595284, 0.4718369, 0.4835066, 0.500571, 0.5116225, 0.5247421, 0.5404234, 0.5594353, 0.5829479, 0.6126593, 0.7015996", \
            "0.5437612, 0.5572722, 0.5701036, 0.5888564, 0.60096, 0.6152374, 0.6320853, 0.6521899, 0.6766474, 0.7071176, 0.7968444");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.05379822, 0.07799871, 0.1063199, 0.157709, 0.1974556, 0.2510285, 0.3232522, 0.4206429, 0.5519672, 0.7290849, 1.290154", \
            "0.0538282, 0.07801246, 0.106322, 0.1577083, 0.1974555, 0.2510283, 0.323254, 0.4206399, 0.5519682, 0.72908, 1.290141", \
            "0.05393948, 0.07809865, 0.1063836, 0.1577351, 0.1974747, 0.2510379, 0.3232528, 0.4206407, 0.5519722, 0.7290904, 1.290151", \
            "0.05408033, 0.07820533, 0.106487, 0.157823, 0.1975493, 0.2510957, 0.3232908, 0.4206646, 0.5519857, 0.7290828, 1.290153", \
            "0.05449155, 0.07845188, 0.106689, 0.1580099, 0.1977103, 0.2512328, 0.3234124, 0.4207447, 0.5520329, 0.729119, 1.290155", \
            "0.05547197, 0.07901487, 0.1070511, 0.158287, 0.1979946, 0.2515022, 0.3236658, 0.4209762, 0.5522142, 0.7292536, 1.2902", \
            "0.05648895, 0.07957186, 0.107371, 0.1584729, 0.1981581, 0.2516688, 0.3238364, 0.4211373, 0.5523702, 0.7293877, 1.290266", \
            "0.0582266, 0.08057908, 0.1079288, 0.1587433, 0.198349, 0.251841, 0.3240086, 0.4213318, 0.5525588, 0.729563, 1.290387", \
            "0.06097024, 0.08229696, 0.1089486, 0.1591908, 0.1986479, 0.2520739, 0.3242062, 0.4215135, 0.5527441, 0.7297624, 1.290545", \
            "0.06525176, 0.0852942, 0.1107941, 0.1600333, 0.1991737, 0.2524068, 0.3244595, 0.4217462, 0.552968, 0.7299671, 1.290774", \
            "0.07126949, 0.09014154, 0.1141502, 0.1616707, 0.2001666, 0.2529996, 0.3248479, 0.4220414, 0.5532372, 0.730213, 1.290988");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02478687, 0.03008359, 0.0359132, 0.04601781, 0.05361695, 0.06373873, 0.07731866, 0.09574439, 0.1208589, 0.1552947, 0.2669933", \
            "0.02482434, 0.03011736, 0.03594083, 0.04603953, 0.05362673, 0.0637544, 0.07731121, 0.09575018, 0.1208739, 0.1552782, 0.2669045", \
            "0.02523579, 0.03050012, 0.03629113, 0.04632035, 0.05388008, 0.06396127, 0.0774769, 0.09584698, 0.1209642, 0.1553438, 0.2670021", \
            "0.02576108, 0.03101654, 0.03678417, 0.04677848, 0.05432645, 0.06437174, 0.07789152, 0.09621317, 0.1212405, 0.1555708, 0.2670443", \
            "0.0274651, 0.03263526, 0.03829847, 0.04813791, 0.05557262, 0.06550196, 0.07887546, 0.09703102, 0.1218955, 0.1560376, 0.2673057", \
            "0.03136345, 0.03648996, 0.04198543, 0.05151843, 0.0587479, 0.06844589, 0.08153183, 0.09937333, 0.1238765, 0.1577083, 0.2681328", \
            "0.03446656, 0.0396871, 0.04515094, 0.05447362, 0.06152416, 0.07099187, 0.08384784, 0.1014246, 0.125619, 0.159071, 0.2689588", \
            "0.03854144, 0.04393504, 0.04941068, 0.05854102, 0.06539614, 0.07460525, 0.0871163, 0.1043204, 0.1280759, 0.1610708, 0.2701543", \
            "0.04389108, 0.04953189, 0.05513906, 0.0641908, 0.07084908, 0.07975396, 0.0918595, 0.1084751, 0.1316261, 0.1640003, 0.2717477", \
            "0.05041995, 0.0565564, 0.06253708, 0.07182662, 0.07840954, 0.087039, 0.09862823, 0.1145838, 0.1368663, 0.168241, 0.274072", \
            "0.0576233, 0.06431673, 0.07079389, 0.08064776, 0.08740375, 0.09599278, 0.1072921, 0.1226419, 0.1439986, 0.1742064, 0.2775163");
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
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06628637, 0.08500867, 0.1063848, 0.1445746, 0.1738732, 0.2132108, 0.2660978, 0.3372753, 0.4331385, 0.5623185, 0.9712461", \
            "0.07359326, 0.09239212, 0.1138754, 0.1523205, 0.1817971, 0.2213273, 0.2744031, 0.3457598, 0.4417857, 0.5711022, 0.9802326", \
            "0.0817494, 0.1008421, 0.1225458, 0.1612023, 0.1907276, 0.2303443, 0.2835451, 0.3550539, 0.4512264, 0.5806923, 0.9900811", \
            "0.0968072, 0.1163197, 0.1383436, 0.1772676, 0.207022, 0.246873, 0.3002174, 0.3717989, 0.4680942, 0.5977155, 1.007405", \
            "0.1218231, 0.1433365, 0.1668878, 0.2072982, 0.2376416, 0.2778546, 0.3315262, 0.4035261, 0.5001025, 0.6298014, 1.039775", \
            "0.1606005, 0.1863386, 0.2132704, 0.2579128, 0.2904731, 0.3327682, 0.3882041, 0.4613364, 0.55866, 0.6891809, 1.099767", \
            "0.1869004, 0.2163818, 0.2462707, 0.2946024, 0.3291971, 0.3735427, 0.4310739, 0.5060121, 0.6047761, 0.7359742, 1.147836", \
            "0.2182678, 0.2525498, 0.2867651, 0.3402825, 0.3777158, 0.4251628, 0.4855979, 0.5636751, 0.6650283, 0.7984007, 1.212351", \
            "0.2567109, 0.2966977, 0.33643, 0.3974966, 0.4390063, 0.4907696, 0.5556962, 0.6380478, 0.7439144, 0.8810421, 1.299821", \
            "0.3044708, 0.3513876, 0.3975567, 0.4682917, 0.515794, 0.5735938, 0.6448962, 0.7336915, 0.8458342, 0.989317, 1.418226", \
            "0.3636944, 0.4181023, 0.4718037, 0.5534523, 0.608222, 0.6744606, 0.7544263, 0.8520949, 0.9731262, 1.125442, 1.570465");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02000579, 0.02429993, 0.02910025, 0.03747971, 0.04384028, 0.05233091, 0.06368915, 0.07892009, 0.0993798, 0.1269018, 0.2138859", \
            "0.02665195, 0.03171138, 0.03707786, 0.04601786, 0.05256844, 0.06118936, 0.07265384, 0.08789881, 0.1083458, 0.1358595, 0.2228283", \
            "0.03263527, 0.03826486, 0.04423607, 0.05421032, 0.06147478, 0.07081174, 0.08295023, 0.09872301, 0.1195022, 0.1471798, 0.2341214", \
            "0.04131099, 0.04831481, 0.05551983, 0.0671076, 0.07529257, 0.08562665, 0.09884719, 0.1157031, 0.1376571, 0.1662777, 0.2543244", \
            "0.05185526, 0.06116087, 0.07072216, 0.08570464, 0.09590209, 0.1085396, 0.1241708, 0.1436308, 0.168103, 0.1990673, 0.2908496", \
            "0.06231123, 0.07513605, 0.08812116, 0.1081938, 0.1218571, 0.1385491, 0.1587391, 0.1830883, 0.2127703, 0.2492732, 0.3515603", \
            "0.06648583, 0.08154614, 0.09686901, 0.1206025, 0.1365377, 0.155845, 0.1792977, 0.2075129, 0.2412453, 0.2820977, 0.3935977", \
            "0.06877632, 0.08655125, 0.1045435, 0.1325188, 0.1513501, 0.1740551, 0.2012026, 0.2338832, 0.2730278, 0.3195543, 0.4435837", \
            "0.0678086, 0.08890515, 0.1102473, 0.143199, 0.1654174, 0.1922605, 0.2243595, 0.2624229, 0.3077292, 0.3618125, 0.5024513", \
            "0.06155136, 0.08660598, 0.1119956, 0.1511818, 0.1774094, 0.2090837, 0.2470502, 0.2921347, 0.3452538, 0.4078842, 0.5704318", \
            "0.04754869, 0.07716806, 0.1072439, 0.1537404, 0.1848919, 0.2223228, 0.2669655, 0.3200911, 0.3827963, 0.4563056, 0.6444447");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.05385411, 0.07801978, 0.1063253, 0.1577094, 0.1974549, 0.2510258, 0.323253, 0.4206448, 0.5519748, 0.7290905, 1.290134", \
            "0.05471559, 0.07847442, 0.1065585, 0.1577479, 0.1974612, 0.2510298, 0.3232528, 0.4206417, 0.5519752, 0.7290881, 1.290154", \
            "0.05629778, 0.0800799, 0.107877, 0.1585763, 0.1979945, 0.2513148, 0.3233491, 0.4206407, 0.5519656, 0.72909, 1.290151", \
            "0.05921835, 0.08244954, 0.1099304, 0.160357, 0.1994796, 0.252457, 0.3242437, 0.4212304, 0.5522247, 0.7291084, 1.290146", \
            "0.06672768, 0.08959826, 0.1164966, 0.1654492, 0.2038596, 0.25606, 0.3269636, 0.4230831, 0.5534999, 0.7299903, 1.290195", \
            "0.08252843, 0.105338, 0.1316341, 0.1795616, 0.21693, 0.2675307, 0.3364494, 0.4307995, 0.5590798, 0.7336175, 1.291591", \
            "0.09548716, 0.1186563, 0.1450698, 0.1924179, 0.2291987, 0.2792087, 0.3470834, 0.4396606, 0.566442, 0.739131, 1.29362", \
            "0.1126922, 0.1366008, 0.1634727, 0.2108907, 0.2471891, 0.2965281, 0.3634165, 0.4545696, 0.5789951, 0.7494581, 1.298785", \
            "0.1346941, 0.1604637, 0.18833, 0.2366281, 0.2731432, 0.3218322, 0.3879077, 0.4775715, 0.6001168, 0.7673747, 1.30984", \
            "0.1621993, 0.1905184, 0.2208583, 0.2712839, 0.3086413, 0.3578917, 0.4234838, 0.5120732, 0.6324316, 0.7972341, 1.330653", \
            "0.194896, 0.2264259, 0.2600846, 0.3151445, 0.3543353, 0.4051539, 0.4718269, 0.560394, 0.6793899, 0.8412074, 1.36565");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01452199, 0.01926561, 0.02484832, 0.03508728, 0.04306996, 0.05386947, 0.06847229, 0.08823097, 0.1149103, 0.1509193, 0.2651082", \
            "0.01761396, 0.02247651, 0.02792643, 0.0375859, 0.04514635, 0.0554035, 0.06949646, 0.08882456, 0.1151643, 0.1510366, 0.2650787", \
            "0.02035912, 0.02543553, 0.03128181, 0.04149436, 0.049269, 0.05955982, 0.0734019, 0.09218678, 0.1176866, 0.1526366, 0.2654351", \
            "0.02642186, 0.03199936, 0.03805168, 0.04832113, 0.05607314, 0.06630701, 0.08011317, 0.09862574, 0.1236798, 0.1578841, 0.2682024", \
            "0.03683315, 0.04376709, 0.05083138, 0.06233027, 0.0706354, 0.08131996, 0.09522382, 0.1135108, 0.1380631, 0.171083, 0.2779119", \
            "0.05304245, 0.0621047, 0.07117771, 0.08560226, 0.0954456, 0.1076183, 0.1229671, 0.1426088, 0.1678025, 0.2008799, 0.3040623", \
            "0.06432149, 0.07503581, 0.0855945, 0.101823, 0.11304, 0.1267857, 0.1435141, 0.1644446, 0.1909666, 0.2250063, 0.3283853", \
            "0.07823623, 0.09085672, 0.1032882, 0.1220922, 0.1346273, 0.1501477, 0.169172, 0.192154, 0.2205729, 0.2563991, 0.3623003", \
            "0.09572717, 0.1106989, 0.1253157, 0.1474197, 0.1620444, 0.1795394, 0.2008717, 0.2270177, 0.2585714, 0.2971356, 0.4075807", \
            "0.1175153, 0.1356376, 0.1530189, 0.1789715, 0.1961506, 0.2166824, 0.2410618, 0.2702836, 0.3060644, 0.3492743, 0.4671656", \
            "0.144059, 0.1659054, 0.1868165, 0.2175456, 0.237619, 0.261628, 0.290135, 0.3238008, 0.3637113, 0.4124089, 0.542299");
        }
      }
    }
  }
}

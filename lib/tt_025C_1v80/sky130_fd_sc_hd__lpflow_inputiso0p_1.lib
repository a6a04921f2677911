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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002820086;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.006775361;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008376983;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.006825166;
    }
    cell_leakage_power : 0.006199399;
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
      capacitance : 0.001506953;
      rise_capacitance : 0.001509457;
      fall_capacitance : 0.001504448;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001391953;
      rise_capacitance : 0.001390095;
      fall_capacitance : 0.001393811;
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
            "0.08894839, 0.1030267, 0.1195967, 0.1503522, 0.1749804, 0.2093204, 0.2574753, 0.3252244, 0.4207198, 0.5554569, 1.014217", \
            "0.09491605, 0.1089771, 0.1255239, 0.156266, 0.1808996, 0.2152623, 0.2634389, 0.3312103, 0.426726, 0.561492, 1.020254", \
            "0.1011556, 0.1152742, 0.1318429, 0.1626044, 0.1872483, 0.2216244, 0.2698219, 0.3376105, 0.4331299, 0.5678878, 1.026536", \
            "0.1113867, 0.1255869, 0.1421994, 0.1729973, 0.1976666, 0.2320738, 0.2803169, 0.3481479, 0.4437076, 0.5784868, 1.03722", \
            "0.1280628, 0.1425099, 0.1592753, 0.1901725, 0.2148922, 0.2493492, 0.297659, 0.3655598, 0.4611937, 0.5960325, 1.054768", \
            "0.1515671, 0.1665539, 0.1836443, 0.2147696, 0.2395428, 0.2740694, 0.322444, 0.3904606, 0.4862111, 0.6211494, 1.080142", \
            "0.165644, 0.1810648, 0.198425, 0.2297486, 0.254569, 0.2891088, 0.3375049, 0.4055522, 0.5013655, 0.6363578, 1.095315", \
            "0.1801947, 0.1963005, 0.214058, 0.245646, 0.2705192, 0.3050727, 0.3534751, 0.4215351, 0.5173838, 0.6524572, 1.111606", \
            "0.1942099, 0.2113617, 0.2297532, 0.2618061, 0.286782, 0.3213441, 0.3697149, 0.4377656, 0.5336233, 0.6687428, 1.128086", \
            "0.2061254, 0.2247926, 0.2441407, 0.2769131, 0.3020752, 0.3367066, 0.3850581, 0.4530358, 0.5488614, 0.6839901, 1.14342", \
            "0.2133382, 0.2340522, 0.2548662, 0.2887845, 0.3142653, 0.3490277, 0.3973721, 0.4652954, 0.5610472, 0.6961209, 1.15556");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.127246, 0.1383953, 0.1498614, 0.1682801, 0.1814899, 0.1986694, 0.2214253, 0.2521757, 0.2945118, 0.3536143, 0.5540251", \
            "0.1372259, 0.1483672, 0.1598347, 0.178267, 0.1914851, 0.2086713, 0.2314319, 0.2621851, 0.3045241, 0.3636321, 0.5640787", \
            "0.1488484, 0.1600117, 0.1714927, 0.1899499, 0.2031844, 0.2203867, 0.2431593, 0.2739182, 0.3162594, 0.3753672, 0.575802", \
            "0.1688491, 0.1801099, 0.1916714, 0.2102381, 0.2235384, 0.2408086, 0.263646, 0.2944598, 0.3368263, 0.3959329, 0.5963496", \
            "0.2063994, 0.2179433, 0.2297134, 0.2485052, 0.2619202, 0.2793022, 0.3022331, 0.3331118, 0.3755307, 0.4346865, 0.6351431", \
            "0.2674418, 0.2798458, 0.2922788, 0.3118237, 0.3256193, 0.3433507, 0.3665905, 0.3977286, 0.4403355, 0.4995888, 0.7000782", \
            "0.3102297, 0.3233852, 0.3364033, 0.3565672, 0.3706781, 0.3887253, 0.4122558, 0.4436233, 0.4863599, 0.5457054, 0.7462918", \
            "0.3622418, 0.3763727, 0.3902304, 0.4113614, 0.4259423, 0.4444299, 0.4683293, 0.4999698, 0.5429124, 0.6023884, 0.8031166", \
            "0.4259857, 0.4414226, 0.4564383, 0.4789443, 0.4941884, 0.5132787, 0.5377156, 0.5697948, 0.6130318, 0.672613, 0.873448", \
            "0.5036589, 0.5207945, 0.5373352, 0.5617521, 0.577959, 0.5979401, 0.6231603, 0.6558681, 0.6995134, 0.7593, 0.9601784", \
            "0.5954566, 0.6145028, 0.6328503, 0.6597279, 0.6773122, 0.698598, 0.7249507, 0.7585654, 0.8028303, 0.8629388, 1.063894");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02715582, 0.04187393, 0.06141206, 0.1012237, 0.1347093, 0.1824331, 0.2502284, 0.3462705, 0.4820723, 0.6739308, 1.327499", \
            "0.02719494, 0.04190266, 0.06143331, 0.1012303, 0.1347141, 0.1824358, 0.2502288, 0.3462682, 0.4820671, 0.673931, 1.327511", \
            "0.02743276, 0.04210353, 0.06159706, 0.1013268, 0.1347755, 0.1824711, 0.2502388, 0.346269, 0.4820679, 0.6739237, 1.32751", \
            "0.02780955, 0.04246299, 0.06190697, 0.101564, 0.1349653, 0.1826084, 0.2503346, 0.3463226, 0.4820967, 0.6739321, 1.327497", \
            "0.02875271, 0.04334913, 0.0626674, 0.1021096, 0.1353982, 0.1829418, 0.2505787, 0.3464886, 0.4822086, 0.6739974, 1.327508", \
            "0.03081697, 0.04518933, 0.06418433, 0.1031505, 0.1361931, 0.1835563, 0.2510558, 0.3468921, 0.4825133, 0.6742344, 1.327588", \
            "0.03252052, 0.04667589, 0.06540849, 0.1039706, 0.1368064, 0.183987, 0.2513691, 0.3471415, 0.482756, 0.6744378, 1.327697", \
            "0.03513382, 0.04889565, 0.06716496, 0.1050953, 0.1376233, 0.1845312, 0.2517437, 0.3474171, 0.4830033, 0.6746898, 1.327889", \
            "0.03875205, 0.05215979, 0.06983491, 0.1068466, 0.1388647, 0.1853315, 0.2522174, 0.3477095, 0.483247, 0.6749505, 1.328135", \
            "0.04347638, 0.05671687, 0.07370067, 0.1094687, 0.1407851, 0.186593, 0.252957, 0.3481198, 0.4834988, 0.6751623, 1.328437", \
            "0.04946525, 0.06292997, 0.07925588, 0.1134005, 0.1436905, 0.188544, 0.2541253, 0.348739, 0.4838291, 0.6754098, 1.328712");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02448906, 0.03165418, 0.04011151, 0.05587038, 0.06854189, 0.08635227, 0.1117469, 0.1482442, 0.2008921, 0.2765653, 0.5383128", \
            "0.0244913, 0.03166633, 0.04012677, 0.05588203, 0.06854805, 0.08635626, 0.1117468, 0.1482477, 0.2008861, 0.2765499, 0.5383375", \
            "0.02472358, 0.03186467, 0.04028416, 0.05598626, 0.06862497, 0.08641956, 0.1117863, 0.1482713, 0.2009002, 0.2765489, 0.5383228", \
            "0.02516041, 0.03232734, 0.04074348, 0.05641435, 0.06901852, 0.08677469, 0.1120809, 0.1485073, 0.2010635, 0.2766491, 0.5383597", \
            "0.02637235, 0.03349333, 0.04180363, 0.05729296, 0.06978143, 0.08740051, 0.1125744, 0.1488819, 0.2013425, 0.2768786, 0.5384567", \
            "0.02954693, 0.03667656, 0.04484241, 0.05999029, 0.07223522, 0.08956727, 0.1144139, 0.1503436, 0.2024194, 0.2775821, 0.5386824", \
            "0.03224906, 0.03940695, 0.04743159, 0.06230159, 0.07436563, 0.09149416, 0.1160656, 0.1516813, 0.2034471, 0.2783336, 0.5389882", \
            "0.03572956, 0.04308461, 0.05109548, 0.06568521, 0.07748573, 0.09424402, 0.1183882, 0.1535495, 0.2048379, 0.2793103, 0.5394721", \
            "0.04029578, 0.04803635, 0.05615486, 0.07043013, 0.08187916, 0.09817263, 0.1217682, 0.1562735, 0.2068706, 0.280765, 0.5401969", \
            "0.04640012, 0.05465407, 0.06299406, 0.07706487, 0.08812952, 0.1038407, 0.1266583, 0.1602234, 0.2098618, 0.2827883, 0.5410088", \
            "0.05334008, 0.06241402, 0.07134733, 0.08573059, 0.09657168, 0.1117132, 0.1335951, 0.1659348, 0.214187, 0.2857832, 0.5421923");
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
            "0.1686807, 0.18278, 0.1993278, 0.2300679, 0.2547273, 0.2891438, 0.3374038, 0.4052729, 0.5008851, 0.6357297, 1.094643", \
            "0.1778108, 0.1919091, 0.2084563, 0.2391938, 0.2638511, 0.2982642, 0.3465223, 0.4143901, 0.510004, 0.6448489, 1.103772", \
            "0.1885643, 0.2026656, 0.2192135, 0.2499497, 0.2746056, 0.3090188, 0.3572758, 0.4251415, 0.5207527, 0.6555867, 1.114412", \
            "0.2077787, 0.2218845, 0.2384343, 0.2691704, 0.2938271, 0.3282432, 0.3765035, 0.4443731, 0.5399847, 0.6748117, 1.133608", \
            "0.2426698, 0.2567932, 0.2733507, 0.3040895, 0.3287474, 0.3631646, 0.4114301, 0.4793081, 0.5749354, 0.7097871, 1.168606", \
            "0.2978323, 0.3119897, 0.3285675, 0.3593251, 0.3839893, 0.4184141, 0.4666943, 0.5345946, 0.6302442, 0.7651178, 1.224097", \
            "0.3361708, 0.3503675, 0.3669653, 0.3977354, 0.4224058, 0.4568417, 0.5051302, 0.5730351, 0.6686972, 0.803581, 1.26246", \
            "0.3826873, 0.3969329, 0.4135585, 0.4443553, 0.4690427, 0.5034922, 0.5517874, 0.6197035, 0.7153705, 0.8502553, 1.309104", \
            "0.4396369, 0.4539629, 0.4706348, 0.5014757, 0.5261877, 0.5606588, 0.608973, 0.6769083, 0.7725982, 0.9075272, 1.366552", \
            "0.5091574, 0.523617, 0.5403642, 0.5712737, 0.5960209, 0.6305281, 0.6788718, 0.7468211, 0.8425187, 0.9774544, 1.436511", \
            "0.5922408, 0.606886, 0.6237323, 0.6547197, 0.6795081, 0.7140646, 0.7624542, 0.8304285, 0.9261373, 1.061081, 1.520136");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1394745, 0.1503427, 0.1616099, 0.1797876, 0.1928635, 0.2099044, 0.232524, 0.2631448, 0.3053852, 0.3644077, 0.5646876", \
            "0.1466874, 0.1575436, 0.1688051, 0.1869824, 0.2000575, 0.2171006, 0.2397164, 0.2703357, 0.3125757, 0.3715568, 0.5718203", \
            "0.1532322, 0.16408, 0.1753361, 0.1935117, 0.2065891, 0.2236319, 0.2462526, 0.2768772, 0.3190853, 0.3781391, 0.5784276", \
            "0.1634139, 0.1742535, 0.1855028, 0.2036777, 0.2167566, 0.233803, 0.2564277, 0.287063, 0.329304, 0.3882986, 0.5885176", \
            "0.1776277, 0.1884637, 0.1997114, 0.2178912, 0.2309756, 0.2480286, 0.2706611, 0.3013, 0.3435465, 0.4025986, 0.6030919", \
            "0.1946555, 0.2054946, 0.2167418, 0.2349285, 0.2480205, 0.2650833, 0.287726, 0.3183693, 0.3606105, 0.4196271, 0.6198222", \
            "0.2037723, 0.2146116, 0.2258586, 0.2440512, 0.257151, 0.2742218, 0.296871, 0.3275232, 0.3697735, 0.4288156, 0.6292255", \
            "0.2123859, 0.2232261, 0.2344743, 0.2526715, 0.265777, 0.2828561, 0.305514, 0.3361727, 0.3784301, 0.4374765, 0.6378623", \
            "0.2197286, 0.2305752, 0.2418292, 0.2600408, 0.2731577, 0.29025, 0.3129198, 0.343586, 0.3858415, 0.4448762, 0.6451263", \
            "0.2243154, 0.2351773, 0.2464439, 0.2646782, 0.2778104, 0.2949193, 0.3176067, 0.3482883, 0.3905612, 0.4496128, 0.6500035", \
            "0.223828, 0.2347348, 0.2460349, 0.2643131, 0.2774715, 0.2946069, 0.3173185, 0.34802, 0.3903025, 0.4493534, 0.6496894");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02758952, 0.04225811, 0.0617285, 0.1014216, 0.1348418, 0.1825144, 0.2502706, 0.346284, 0.4820767, 0.6739263, 1.327511", \
            "0.02759294, 0.04226024, 0.06172884, 0.1014235, 0.1348428, 0.182513, 0.2502685, 0.3462846, 0.4820781, 0.6739301, 1.327504", \
            "0.0276189, 0.04228252, 0.06174765, 0.1014337, 0.1348529, 0.1825184, 0.2502732, 0.3462863, 0.4820758, 0.6739235, 1.32751", \
            "0.02765035, 0.04231154, 0.0617717, 0.1014563, 0.1348698, 0.1825347, 0.250284, 0.34629, 0.4820809, 0.6739287, 1.327495", \
            "0.02776022, 0.04240771, 0.06185813, 0.1015168, 0.1349169, 0.1825612, 0.2502991, 0.3462965, 0.4820842, 0.6739355, 1.327509", \
            "0.02799081, 0.0426145, 0.06204172, 0.1016597, 0.135035, 0.1826529, 0.2503616, 0.3463313, 0.4821001, 0.6739433, 1.327513", \
            "0.02820855, 0.04280434, 0.06220067, 0.1017808, 0.1351337, 0.1827254, 0.2504086, 0.3463717, 0.4821177, 0.6739429, 1.327502", \
            "0.02851023, 0.04305974, 0.06241722, 0.1019584, 0.1352783, 0.182836, 0.2504899, 0.3464076, 0.4821383, 0.6739556, 1.327521", \
            "0.02896786, 0.04343999, 0.06273635, 0.1022096, 0.1354887, 0.1830062, 0.2506043, 0.3464813, 0.482166, 0.6739764, 1.327511", \
            "0.0296702, 0.04400869, 0.06320152, 0.1025724, 0.1358008, 0.1832567, 0.250788, 0.3465966, 0.482227, 0.6739914, 1.327529", \
            "0.0306131, 0.04474879, 0.06378434, 0.1030149, 0.1361894, 0.183583, 0.2510433, 0.3467756, 0.4823283, 0.6740283, 1.32753");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02310181, 0.03040182, 0.03897245, 0.05486217, 0.06760307, 0.08548737, 0.1109526, 0.1475611, 0.2002891, 0.2760718, 0.5379752", \
            "0.02310288, 0.03040324, 0.03897419, 0.05486484, 0.06759762, 0.08548882, 0.1109627, 0.1475561, 0.2002988, 0.2760758, 0.5379647", \
            "0.02311634, 0.03041716, 0.038985, 0.05487355, 0.0676085, 0.08549907, 0.1109664, 0.1475619, 0.2002999, 0.2760614, 0.5379771", \
            "0.02314112, 0.03044281, 0.03901242, 0.05489772, 0.06762891, 0.08551177, 0.1109721, 0.147561, 0.2003102, 0.2760769, 0.5379804", \
            "0.02318102, 0.03049088, 0.03906404, 0.05494416, 0.06767272, 0.08555126, 0.1110039, 0.1475954, 0.2003086, 0.2760834, 0.5379858", \
            "0.02324708, 0.03056164, 0.03913469, 0.05500619, 0.06773372, 0.08560674, 0.1110468, 0.1476332, 0.2003471, 0.2760841, 0.5379762", \
            "0.02328114, 0.03060274, 0.03917972, 0.05505484, 0.06777534, 0.08564518, 0.1110858, 0.1476509, 0.2003631, 0.2761133, 0.5379809", \
            "0.02333462, 0.03065777, 0.03923537, 0.05510284, 0.06781583, 0.0856782, 0.111107, 0.1476751, 0.200382, 0.2761295, 0.5379982", \
            "0.0234174, 0.03074533, 0.03932231, 0.05518164, 0.06788639, 0.08573884, 0.1111668, 0.1477071, 0.2004007, 0.2761369, 0.537951", \
            "0.02356108, 0.03088879, 0.03945403, 0.05529501, 0.06799261, 0.08582385, 0.1112367, 0.1477641, 0.2004317, 0.2761562, 0.5380021", \
            "0.02383718, 0.03114869, 0.03969169, 0.05549207, 0.06816097, 0.08596569, 0.1113493, 0.147843, 0.2004917, 0.2761732, 0.5379596");
        }
      }
    }
  }
}

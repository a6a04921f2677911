/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso1p_1__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002827037;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.0003639448;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.004263891;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.004260915;
    }
    cell_leakage_power : 0.002928947;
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
      capacitance : 0.001308831;
      rise_capacitance : 0.001309134;
      fall_capacitance : 0.001308529;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001295295;
      rise_capacitance : 0.001305216;
      fall_capacitance : 0.001285375;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A|SLEEP)";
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
            "0.06082308, 0.07316052, 0.08864257, 0.1185477, 0.1429019, 0.1770683, 0.2251187, 0.2928123, 0.388275, 0.5230187, 0.9817453", \
            "0.06909184, 0.08137529, 0.09683357, 0.1267709, 0.1511665, 0.1853819, 0.2334738, 0.3011997, 0.3966926, 0.5314308, 0.9901198", \
            "0.07689382, 0.08919616, 0.1046513, 0.134604, 0.1590334, 0.1932835, 0.2414196, 0.3091882, 0.4047177, 0.5395115, 0.9983032", \
            "0.08910047, 0.1014117, 0.1168427, 0.1467799, 0.1712354, 0.2055387, 0.2537383, 0.3215664, 0.4171432, 0.5519581, 1.010716", \
            "0.1065615, 0.1190285, 0.1344618, 0.1643738, 0.1888307, 0.2231664, 0.2714268, 0.3393203, 0.4349601, 0.569815, 1.028577", \
            "0.1277617, 0.1406882, 0.1562533, 0.1861132, 0.2105276, 0.2448483, 0.2931349, 0.3611077, 0.4568355, 0.5917767, 1.050691", \
            "0.1393206, 0.1527191, 0.168447, 0.1982886, 0.2226597, 0.256946, 0.3052167, 0.3731938, 0.4689597, 0.603946, 1.062994", \
            "0.1502453, 0.1644393, 0.1805084, 0.2104094, 0.234713, 0.2689307, 0.3171627, 0.3851189, 0.4809001, 0.6159337, 1.075147", \
            "0.1595941, 0.1749832, 0.1916486, 0.2217585, 0.2460191, 0.2801536, 0.3282889, 0.3961938, 0.491954, 0.6269975, 1.086264", \
            "0.1655665, 0.1826332, 0.2003367, 0.2309417, 0.2551907, 0.2892241, 0.3372581, 0.4050667, 0.5007519, 0.6357673, 1.094986", \
            "0.1652518, 0.1844343, 0.2038156, 0.2355024, 0.2598608, 0.2938061, 0.341693, 0.4093756, 0.5049736, 0.6399083, 1.09918");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1985832, 0.2132912, 0.2285067, 0.2525211, 0.2692288, 0.2902733, 0.3170781, 0.351757, 0.3974858, 0.4590494, 0.6613984", \
            "0.2046504, 0.2193312, 0.2345371, 0.2585482, 0.2752576, 0.2963032, 0.3231099, 0.3577928, 0.4035244, 0.4650899, 0.6674435", \
            "0.2134416, 0.2280798, 0.2432531, 0.2672366, 0.2839372, 0.3049806, 0.3317864, 0.3664652, 0.4121948, 0.4737616, 0.6761326", \
            "0.2314155, 0.2461205, 0.2613393, 0.2853777, 0.3021057, 0.3231743, 0.3500034, 0.384703, 0.4304458, 0.4920135, 0.6943653", \
            "0.2668074, 0.2816134, 0.2968989, 0.3210058, 0.3377837, 0.3589176, 0.3858245, 0.4206103, 0.4664433, 0.5280953, 0.7304767", \
            "0.3282135, 0.3435519, 0.359258, 0.3838551, 0.4009071, 0.4223298, 0.4495076, 0.4845391, 0.530563, 0.5923304, 0.7948953", \
            "0.3720189, 0.3879752, 0.404191, 0.4293455, 0.4466607, 0.4683291, 0.4957631, 0.5310518, 0.5773457, 0.639344, 0.8420951", \
            "0.4258638, 0.4426367, 0.459548, 0.4854539, 0.5031472, 0.5252084, 0.5530394, 0.588715, 0.6353003, 0.6975428, 0.900747", \
            "0.4922225, 0.5100696, 0.5280139, 0.5552019, 0.573517, 0.5961621, 0.6245279, 0.660642, 0.7076222, 0.7702224, 0.9738324", \
            "0.5735834, 0.5928201, 0.6121462, 0.6411854, 0.6604519, 0.6839583, 0.7130868, 0.7498934, 0.7974638, 0.8604908, 1.064515", \
            "0.6701294, 0.6910686, 0.7121046, 0.7435625, 0.7642013, 0.7890093, 0.8192859, 0.8570786, 0.9054469, 0.9690201, 1.173528");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02430481, 0.03927609, 0.05961314, 0.1007059, 0.1348301, 0.183072, 0.251213, 0.3474377, 0.4833232, 0.6752056, 1.328786", \
            "0.02446069, 0.03937963, 0.05966784, 0.1007197, 0.1348345, 0.1830691, 0.2512131, 0.3474375, 0.4833232, 0.6751967, 1.328783", \
            "0.02481081, 0.03963929, 0.0598434, 0.1008161, 0.1348962, 0.1831018, 0.2512266, 0.3474367, 0.483316, 0.6752024, 1.328789", \
            "0.02534981, 0.04001475, 0.06009622, 0.1009758, 0.135013, 0.1832058, 0.2513015, 0.3474831, 0.483344, 0.6752087, 1.328777", \
            "0.02671221, 0.04094932, 0.06071137, 0.1013172, 0.1352892, 0.183419, 0.2514736, 0.3476249, 0.4834318, 0.6752573, 1.328782", \
            "0.02958061, 0.0429927, 0.06203625, 0.1019835, 0.1357522, 0.1837783, 0.251792, 0.3479189, 0.4836837, 0.6754443, 1.328842", \
            "0.03206887, 0.04481811, 0.06321991, 0.1025549, 0.1361127, 0.184023, 0.2519918, 0.3481114, 0.4838766, 0.6756126, 1.328918", \
            "0.03545127, 0.04756967, 0.0651239, 0.103479, 0.1366675, 0.1843381, 0.2522058, 0.3483076, 0.4840862, 0.6758245, 1.329082", \
            "0.03979443, 0.05144354, 0.06801365, 0.1050113, 0.1376023, 0.1848575, 0.2525033, 0.3485211, 0.4842843, 0.6760456, 1.329278", \
            "0.04542074, 0.05689302, 0.07241796, 0.1075266, 0.1392102, 0.1857648, 0.2529615, 0.3488009, 0.4845143, 0.6762743, 1.329533", \
            "0.05225434, 0.06414813, 0.07887166, 0.1117185, 0.1420146, 0.187393, 0.2538053, 0.3492184, 0.4847994, 0.6765275, 1.329767");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03965544, 0.0487193, 0.05885368, 0.07663649, 0.09025526, 0.1087275, 0.1341346, 0.169647, 0.2200881, 0.2925395, 0.5475567", \
            "0.03965589, 0.04872105, 0.05885802, 0.07664224, 0.0902612, 0.1087333, 0.1341283, 0.1696483, 0.2200839, 0.292541, 0.5475213", \
            "0.03966508, 0.04873641, 0.05887915, 0.07666493, 0.0902843, 0.1087489, 0.1341446, 0.1696562, 0.2200807, 0.2925327, 0.5475263", \
            "0.04009603, 0.04915024, 0.0592717, 0.07700662, 0.09058185, 0.1089967, 0.1343456, 0.1697947, 0.2201966, 0.2926056, 0.5475818", \
            "0.04076445, 0.0497892, 0.05986347, 0.07754163, 0.09109317, 0.1094879, 0.134817, 0.1702662, 0.2206069, 0.2929518, 0.5477253", \
            "0.04361455, 0.05253134, 0.06244005, 0.0798808, 0.09327573, 0.1114798, 0.1365921, 0.171735, 0.2217672, 0.2938235, 0.5481343", \
            "0.04634224, 0.0553586, 0.06517192, 0.08228538, 0.09547478, 0.1134855, 0.1384036, 0.1733857, 0.2232317, 0.2950375, 0.5487769", \
            "0.05011039, 0.05919569, 0.06888324, 0.08564652, 0.09860339, 0.1163856, 0.1410533, 0.1757333, 0.2252614, 0.2967709, 0.5497478", \
            "0.05507782, 0.06449272, 0.07429634, 0.09077107, 0.1033925, 0.1206945, 0.144834, 0.179015, 0.2280601, 0.2990054, 0.5512866", \
            "0.06154897, 0.07147709, 0.08164261, 0.0980273, 0.1102533, 0.1269741, 0.1504038, 0.1838048, 0.2319728, 0.3021124, 0.553024", \
            "0.06972713, 0.08031986, 0.09104153, 0.1077163, 0.1196868, 0.1358074, 0.1583328, 0.1905793, 0.2375207, 0.3064357, 0.555188");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.0646812, 0.07703401, 0.09253013, 0.1224759, 0.1468657, 0.1810741, 0.229172, 0.2969177, 0.3924362, 0.5272318, 0.9860865", \
            "0.07308129, 0.08538249, 0.1008432, 0.1307994, 0.1552162, 0.1894615, 0.2375886, 0.3053524, 0.4008836, 0.5356433, 0.9944096", \
            "0.08130863, 0.09363043, 0.1090914, 0.1390542, 0.1634974, 0.1977709, 0.2459345, 0.3137358, 0.4093046, 0.5441238, 1.003041", \
            "0.094234, 0.1065651, 0.1220007, 0.1519506, 0.1764129, 0.210729, 0.2589515, 0.3268055, 0.4224191, 0.5572827, 1.016117", \
            "0.1132184, 0.1256718, 0.1411147, 0.1710402, 0.1955123, 0.2298533, 0.2781323, 0.3460487, 0.4417171, 0.5765933, 1.03534", \
            "0.136873, 0.1497308, 0.1652849, 0.1951624, 0.219595, 0.2539329, 0.3022372, 0.3702347, 0.4659954, 0.6009848, 1.060084", \
            "0.150139, 0.1633829, 0.179071, 0.2089358, 0.233333, 0.2676396, 0.3159324, 0.383933, 0.479728, 0.6147346, 1.073745", \
            "0.163199, 0.1771214, 0.1930864, 0.2229807, 0.2473161, 0.2815694, 0.3298318, 0.3978208, 0.4936346, 0.6287022, 1.08798", \
            "0.1751284, 0.1900952, 0.2065569, 0.2366143, 0.2609046, 0.2950775, 0.3432583, 0.411208, 0.5070089, 0.6420947, 1.101466", \
            "0.1843373, 0.2007785, 0.218096, 0.2485362, 0.2728035, 0.306889, 0.3549816, 0.4228418, 0.5185856, 0.653655, 1.113008", \
            "0.1880277, 0.206397, 0.2251318, 0.2564001, 0.2807267, 0.3147222, 0.3626855, 0.4304423, 0.5261061, 0.6611085, 1.120489");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2132045, 0.2281205, 0.243523, 0.2677759, 0.2846131, 0.3057852, 0.3327138, 0.367512, 0.4133544, 0.4750257, 0.6775723", \
            "0.2187255, 0.2336065, 0.2490005, 0.2732575, 0.2901018, 0.311285, 0.3382264, 0.3730387, 0.4188967, 0.4805843, 0.683152", \
            "0.2260933, 0.2409147, 0.2562671, 0.2804917, 0.2973274, 0.3185083, 0.3454507, 0.3802644, 0.4261228, 0.4878162, 0.6904126", \
            "0.241165, 0.2560094, 0.2713827, 0.2956375, 0.31249, 0.3336903, 0.3606548, 0.3954895, 0.4413682, 0.503071, 0.7056697", \
            "0.2702466, 0.2851317, 0.300535, 0.3248361, 0.3417327, 0.362992, 0.3900292, 0.424945, 0.4709061, 0.5326816, 0.7353427", \
            "0.3204437, 0.3356795, 0.3513888, 0.376106, 0.3932538, 0.414788, 0.4420922, 0.4772504, 0.523409, 0.5853163, 0.7881373", \
            "0.3571309, 0.3726945, 0.3887311, 0.4139027, 0.4313198, 0.45312, 0.4806934, 0.5161214, 0.5625498, 0.6246909, 0.8277211", \
            "0.4032034, 0.4192685, 0.4357682, 0.4615444, 0.4792926, 0.5014613, 0.529437, 0.5652731, 0.6120664, 0.6744891, 0.8779543", \
            "0.4614885, 0.478234, 0.4953682, 0.5219861, 0.5402405, 0.5629577, 0.5914985, 0.6278762, 0.6751263, 0.7379532, 0.9418874", \
            "0.5347191, 0.552426, 0.5704468, 0.5982659, 0.617225, 0.6406921, 0.670001, 0.707113, 0.7550396, 0.8184183, 1.022895", \
            "0.6234988, 0.6424671, 0.6617217, 0.6912349, 0.7111753, 0.7356758, 0.766025, 0.804138, 0.8529722, 0.9170773, 1.122284");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02458301, 0.03953907, 0.05984609, 0.1008997, 0.1350102, 0.183236, 0.2513642, 0.3475819, 0.4834566, 0.6753275, 1.32889", \
            "0.02468385, 0.03960512, 0.05987905, 0.1009078, 0.1350097, 0.1832324, 0.2513607, 0.3475808, 0.4834565, 0.6753313, 1.328904", \
            "0.02499217, 0.03983077, 0.06003262, 0.1009901, 0.1350602, 0.1832629, 0.2513764, 0.3475826, 0.4834501, 0.6753325, 1.328896", \
            "0.02544857, 0.04014738, 0.06025311, 0.101126, 0.1351705, 0.183357, 0.2514463, 0.3476274, 0.4834796, 0.6753319, 1.328903", \
            "0.02661906, 0.04096397, 0.0607775, 0.1014377, 0.1354229, 0.1835545, 0.2516115, 0.3477556, 0.4835694, 0.6753866, 1.328913", \
            "0.02916358, 0.04276303, 0.06194687, 0.1020285, 0.1358406, 0.1838956, 0.2519206, 0.3480432, 0.4838113, 0.6755803, 1.328957", \
            "0.03129196, 0.04430505, 0.06296149, 0.1025308, 0.136164, 0.1841214, 0.2521115, 0.3482328, 0.4840017, 0.6757447, 1.329047", \
            "0.03433816, 0.04671039, 0.06458782, 0.1033139, 0.1366411, 0.1843987, 0.2523159, 0.3484268, 0.4842114, 0.675954, 1.329211", \
            "0.0382819, 0.05013602, 0.06709274, 0.104622, 0.1374382, 0.1848519, 0.2525852, 0.3486377, 0.4844106, 0.6761855, 1.329416", \
            "0.04330981, 0.05489189, 0.07085816, 0.1067306, 0.1387853, 0.1856156, 0.2529872, 0.3489058, 0.4846459, 0.6764119, 1.329669", \
            "0.04954259, 0.0613454, 0.0764214, 0.1102005, 0.141069, 0.1869394, 0.253689, 0.3492768, 0.484923, 0.6766631, 1.329933");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03965573, 0.0487189, 0.0588506, 0.07662917, 0.09024592, 0.1087194, 0.1341299, 0.1696504, 0.2200822, 0.2925471, 0.5475187", \
            "0.03965586, 0.04871991, 0.05885393, 0.07663457, 0.09025405, 0.1087255, 0.1341257, 0.1696505, 0.2200988, 0.2925363, 0.5475605", \
            "0.0396617, 0.04872968, 0.0588683, 0.07665304, 0.09027043, 0.1087397, 0.1341419, 0.169657, 0.2200843, 0.2925511, 0.5475513", \
            "0.03990745, 0.04898625, 0.05912193, 0.07687536, 0.09046425, 0.1088947, 0.134268, 0.1697446, 0.220152, 0.2925925, 0.5475803", \
            "0.04032073, 0.04939545, 0.05952461, 0.0772704, 0.0908538, 0.1092882, 0.1346404, 0.1701136, 0.2204851, 0.2928462, 0.5476627", \
            "0.04214207, 0.05124058, 0.06136381, 0.07908638, 0.0926248, 0.1109505, 0.1361724, 0.1714162, 0.2215266, 0.2936385, 0.5480636", \
            "0.04362271, 0.05286659, 0.06311272, 0.08089591, 0.0944035, 0.1126804, 0.1378003, 0.1729398, 0.2228779, 0.2947599, 0.5485605", \
            "0.0458709, 0.05527046, 0.06558569, 0.08336885, 0.09686429, 0.1150947, 0.1401392, 0.1751116, 0.2248128, 0.2964245, 0.5495102", \
            "0.04901678, 0.05859109, 0.06901726, 0.0868964, 0.1004, 0.1185834, 0.1434733, 0.1781906, 0.2275631, 0.2987156, 0.550921", \
            "0.05359034, 0.06335673, 0.07392286, 0.09188768, 0.1053739, 0.1234688, 0.1481664, 0.1825727, 0.2314431, 0.3018738, 0.5527343", \
            "0.05953872, 0.06973052, 0.08061177, 0.09879015, 0.1122687, 0.1302261, 0.154636, 0.1885564, 0.2367177, 0.3062975, 0.5551187");
        }
      }
    }
  }
}

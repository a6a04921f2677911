/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.001470624;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.02202918;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.00873179;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.02709737;
    }
    cell_leakage_power : 0.01483224;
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
      capacitance : 0.004062251;
      rise_capacitance : 0.004310791;
      fall_capacitance : 0.003813711;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.014487;
      rise_capacitance : 0.01489121;
      fall_capacitance : 0.0140828;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.47;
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
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1241264, 0.1302209, 0.1400087, 0.1622663, 0.1824173, 0.2128661, 0.2590653, 0.329446, 0.4369802, 0.6015872, 1.240655", \
            "0.1328182, 0.1388955, 0.1486576, 0.1708781, 0.1910211, 0.2214772, 0.2677007, 0.3381119, 0.4456841, 0.6103304, 1.249405", \
            "0.1421929, 0.1482632, 0.1580144, 0.1802166, 0.2003548, 0.2308194, 0.2770681, 0.347515, 0.455115, 0.6197738, 1.258762", \
            "0.1567579, 0.162825, 0.172565, 0.1947378, 0.2148596, 0.2453206, 0.2915928, 0.3620888, 0.4697503, 0.6344764, 1.273616", \
            "0.1795314, 0.1856145, 0.195368, 0.217543, 0.2376525, 0.2681036, 0.3143882, 0.3849297, 0.4926633, 0.6574584, 1.296608", \
            "0.2099694, 0.2161304, 0.2259727, 0.248242, 0.2683786, 0.2988359, 0.3451159, 0.4156859, 0.5234852, 0.6883703, 1.327731", \
            "0.2278283, 0.2340675, 0.2440049, 0.2663953, 0.286576, 0.3170515, 0.3633299, 0.4339001, 0.5417244, 0.7066621, 1.346124", \
            "0.2466485, 0.2529963, 0.2630698, 0.2856486, 0.3059107, 0.3364305, 0.3827139, 0.4532741, 0.5611036, 0.7260696, 1.365622", \
            "0.2658394, 0.2723574, 0.2826447, 0.3055219, 0.3259186, 0.3565193, 0.4028228, 0.4733683, 0.5811871, 0.7461644, 1.385832", \
            "0.2838915, 0.29066, 0.3012718, 0.3246298, 0.3452624, 0.3760277, 0.4223879, 0.4929102, 0.6007002, 0.7656723, 1.405461", \
            "0.2985092, 0.3056186, 0.3166841, 0.3407476, 0.3617526, 0.3928048, 0.4393014, 0.5098272, 0.6175655, 0.7825065, 1.422323");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1404438, 0.1429953, 0.1469007, 0.1550824, 0.1618662, 0.1713237, 0.1844615, 0.2027941, 0.2287156, 0.2660999, 0.4042419", \
            "0.150818, 0.1533679, 0.157273, 0.1654593, 0.1722448, 0.1817045, 0.1948429, 0.2131753, 0.2390979, 0.276491, 0.4146631", \
            "0.1627303, 0.1652861, 0.1692009, 0.1774046, 0.1842031, 0.1936759, 0.2068288, 0.2251721, 0.2510987, 0.2884949, 0.4266637", \
            "0.1828219, 0.1853986, 0.1893451, 0.1976096, 0.2044529, 0.2139838, 0.2272029, 0.2456126, 0.2716015, 0.3090393, 0.4471998", \
            "0.2200119, 0.2226369, 0.2266535, 0.2350479, 0.2419814, 0.2516186, 0.2649519, 0.2834794, 0.3095709, 0.347082, 0.4853107", \
            "0.2806474, 0.2834171, 0.2876466, 0.2964454, 0.3036714, 0.3136588, 0.3273785, 0.3462928, 0.3727406, 0.4105519, 0.549092", \
            "0.3232181, 0.3261132, 0.3305276, 0.3396761, 0.3471519, 0.3574367, 0.3714958, 0.3907744, 0.4175741, 0.4556677, 0.5944724", \
            "0.3749469, 0.3780152, 0.3826936, 0.3923655, 0.4002309, 0.4109793, 0.4255491, 0.4453473, 0.4726161, 0.5110891, 0.6503301", \
            "0.4383027, 0.4416074, 0.446641, 0.4570312, 0.4654439, 0.476861, 0.4921755, 0.5127206, 0.5406944, 0.5797617, 0.7195546", \
            "0.5153517, 0.5189613, 0.5244579, 0.5357924, 0.5449442, 0.5572967, 0.5736992, 0.5953815, 0.6244152, 0.6643586, 0.8050632", \
            "0.6060408, 0.6099978, 0.6160312, 0.62848, 0.6385324, 0.6520819, 0.6699759, 0.6933247, 0.7239464, 0.7652001, 0.9072904");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05163062, 0.05891191, 0.07101517, 0.09970384, 0.1264864, 0.1677073, 0.2310915, 0.3284551, 0.4778696, 0.7070715, 1.597892", \
            "0.05164698, 0.05892713, 0.07102938, 0.0997148, 0.1264944, 0.1677116, 0.2310942, 0.3284554, 0.4778709, 0.7070718, 1.597884", \
            "0.05173898, 0.05901138, 0.07110225, 0.09976542, 0.1265308, 0.1677331, 0.2311015, 0.3284552, 0.4778736, 0.7070693, 1.597896", \
            "0.05191355, 0.05917722, 0.0712506, 0.09987784, 0.1266182, 0.1677904, 0.2311359, 0.3284724, 0.477878, 0.7070655, 1.597885", \
            "0.052345, 0.05958015, 0.07160901, 0.1001503, 0.1268274, 0.1679358, 0.2312198, 0.328518, 0.4779006, 0.7070813, 1.597893", \
            "0.05331077, 0.06048756, 0.07242536, 0.1007715, 0.1273083, 0.1682731, 0.2314265, 0.3286339, 0.4779619, 0.7071202, 1.597903", \
            "0.0541906, 0.06131927, 0.07317592, 0.1013514, 0.1277612, 0.1685847, 0.2316168, 0.3287325, 0.478021, 0.7071603, 1.597904", \
            "0.05541098, 0.06247933, 0.07423513, 0.1021879, 0.1284269, 0.1690551, 0.2319008, 0.3288783, 0.478098, 0.7072139, 1.597926", \
            "0.05732339, 0.06428911, 0.07588288, 0.1034884, 0.1294639, 0.1697893, 0.2323452, 0.3291002, 0.4782056, 0.7072808, 1.597978", \
            "0.06019708, 0.06703535, 0.07842061, 0.1055573, 0.1311487, 0.1710118, 0.2331013, 0.3294832, 0.4783579, 0.7073633, 1.59803", \
            "0.06419151, 0.07088907, 0.08203451, 0.1086001, 0.1336992, 0.1729313, 0.2343441, 0.3301359, 0.4786295, 0.7074725, 1.598115");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.03153884, 0.03367709, 0.03702263, 0.04438735, 0.05089513, 0.06058824, 0.07515864, 0.09728172, 0.1312961, 0.1839909, 0.3940018", \
            "0.03154948, 0.03368829, 0.03703504, 0.0443932, 0.05090366, 0.06059722, 0.07516322, 0.09729925, 0.131282, 0.1839928, 0.3939823", \
            "0.03171142, 0.03384444, 0.03718379, 0.04452706, 0.05101832, 0.06069565, 0.07524139, 0.09735686, 0.1313312, 0.1840288, 0.3940068", \
            "0.0321115, 0.03425116, 0.03759527, 0.04493693, 0.05142056, 0.0610859, 0.0756038, 0.09768418, 0.1316104, 0.1842349, 0.3940574", \
            "0.0331209, 0.03526277, 0.0385984, 0.04589842, 0.05233306, 0.06192344, 0.07635409, 0.09830483, 0.1321003, 0.1845898, 0.3942201", \
            "0.03594202, 0.03812327, 0.04148826, 0.04877403, 0.05514349, 0.06459536, 0.07881917, 0.1004897, 0.1339249, 0.1859944, 0.3948021", \
            "0.03839322, 0.04060911, 0.04400749, 0.05128783, 0.05761269, 0.06697512, 0.08103417, 0.1025018, 0.1356588, 0.1873841, 0.3954059", \
            "0.04170646, 0.04400993, 0.04750831, 0.05489005, 0.06121139, 0.07048027, 0.08434663, 0.1054655, 0.1381678, 0.1893829, 0.396272", \
            "0.04616918, 0.04861167, 0.05228352, 0.05988656, 0.06626518, 0.07547267, 0.08910824, 0.1097894, 0.1418873, 0.1923317, 0.3976394", \
            "0.05212513, 0.05476348, 0.05869144, 0.06666923, 0.07320991, 0.0824742, 0.0959257, 0.1161297, 0.1473851, 0.1967706, 0.3997193", \
            "0.05902307, 0.06193591, 0.06624413, 0.07486995, 0.08180447, 0.09141451, 0.1049943, 0.1249033, 0.1553292, 0.2033008, 0.4028341");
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
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.04800292, 0.0542008, 0.06409877, 0.08641671, 0.1065386, 0.1369116, 0.1830047, 0.2532613, 0.3606724, 0.5251655, 1.163949", \
            "0.05485873, 0.06100454, 0.07089632, 0.09339226, 0.113744, 0.1444724, 0.1909639, 0.2615946, 0.3693154, 0.534046, 1.173121", \
            "0.06239746, 0.06875701, 0.07903926, 0.1021959, 0.1228688, 0.1538926, 0.2005412, 0.2714537, 0.3794849, 0.544492, 1.183972", \
            "0.07737284, 0.08424147, 0.09502794, 0.1186944, 0.1397094, 0.171224, 0.2186343, 0.2900079, 0.398237, 0.5635257, 1.20353", \
            "0.1016847, 0.1098634, 0.1224743, 0.1491848, 0.1720578, 0.2050669, 0.2534605, 0.3257127, 0.435057, 0.6005945, 1.241057", \
            "0.1372304, 0.1479185, 0.1638926, 0.1967648, 0.2238152, 0.2615769, 0.3149451, 0.3911708, 0.5024886, 0.6700592, 1.311412", \
            "0.1609619, 0.1732625, 0.1917749, 0.2292476, 0.2596186, 0.3014001, 0.3590794, 0.4398819, 0.5553657, 0.7245865, 1.368109", \
            "0.1898429, 0.2038127, 0.2249997, 0.2682394, 0.3027541, 0.3497376, 0.4135005, 0.5008253, 0.6226808, 0.797293, 1.445214", \
            "0.2259178, 0.2418657, 0.2659409, 0.3154386, 0.3553221, 0.4089124, 0.4806354, 0.5770439, 0.7086043, 0.8921928, 1.549681", \
            "0.2716644, 0.2897274, 0.3171673, 0.3735085, 0.4192093, 0.4811207, 0.5630155, 0.6713459, 0.8161467, 1.013797, 1.690862", \
            "0.328951, 0.3492281, 0.3801534, 0.4441326, 0.4959739, 0.5666462, 0.6609726, 0.7841712, 0.9460297, 1.16198, 1.874796");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01663962, 0.01807472, 0.02025508, 0.02495234, 0.0291079, 0.03531647, 0.04469749, 0.05899996, 0.08087351, 0.1143725, 0.2444568", \
            "0.02133347, 0.02315251, 0.02593065, 0.0317489, 0.03661464, 0.04348767, 0.05337536, 0.06796147, 0.08994119, 0.1234437, 0.2535403", \
            "0.02542492, 0.02762919, 0.03091547, 0.03762179, 0.04314374, 0.05087112, 0.0619242, 0.0777154, 0.1006354, 0.1346329, 0.2647732", \
            "0.03009675, 0.03302734, 0.03739613, 0.04613436, 0.05300974, 0.06234166, 0.07505216, 0.09257416, 0.1172377, 0.1529474, 0.2847152", \
            "0.034147, 0.03822952, 0.04426022, 0.05614948, 0.0654379, 0.07786175, 0.09412654, 0.1155618, 0.1443222, 0.1838935, 0.3212224", \
            "0.03495126, 0.04061907, 0.04896978, 0.06546328, 0.07835494, 0.09530405, 0.117209, 0.1456275, 0.1820989, 0.2298142, 0.3826303", \
            "0.0325596, 0.03928381, 0.04919785, 0.06872125, 0.08390345, 0.1039405, 0.1298027, 0.1627684, 0.2051357, 0.2592499, 0.4258505", \
            "0.02695318, 0.03491496, 0.04666163, 0.06981345, 0.08776925, 0.1113252, 0.141833, 0.1806172, 0.2296408, 0.2922151, 0.4772125", \
            "0.01645792, 0.0258857, 0.03980864, 0.06728006, 0.08860348, 0.116526, 0.1524336, 0.1982288, 0.2557718, 0.3282307, 0.5380357", \
            "-0.001285741, 0.009864519, 0.02635609, 0.05895516, 0.08429014, 0.1174929, 0.160109, 0.2140738, 0.2821061, 0.3668537, 0.6085091", \
            "-0.02885952, -0.01568013, 0.003774419, 0.04225647, 0.07222683, 0.1115499, 0.1620703, 0.2258676, 0.3058039, 0.4057074, 0.685778");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.04851847, 0.0561701, 0.06881304, 0.0983313, 0.1255725, 0.1672001, 0.2308782, 0.3283971, 0.4778657, 0.707071, 1.597892", \
            "0.05019018, 0.0574477, 0.06961025, 0.0985267, 0.1256097, 0.1671346, 0.2308297, 0.3283842, 0.4778631, 0.7070693, 1.597888", \
            "0.05207383, 0.05977626, 0.07211029, 0.1011413, 0.1276977, 0.168461, 0.2313998, 0.3284767, 0.4778487, 0.7070702, 1.597883", \
            "0.05678595, 0.06425661, 0.07637431, 0.104529, 0.1308472, 0.1715617, 0.2339071, 0.3302368, 0.4786433, 0.7071095, 1.597893", \
            "0.06736528, 0.07508004, 0.0877264, 0.1155943, 0.141036, 0.1799437, 0.2406068, 0.3351829, 0.481714, 0.7090253, 1.597894", \
            "0.08539767, 0.09434324, 0.1080102, 0.1376349, 0.1638396, 0.2024032, 0.2611195, 0.3515604, 0.4938978, 0.7163788, 1.599499", \
            "0.09840962, 0.1081401, 0.1230567, 0.1547507, 0.1816972, 0.2212978, 0.2799506, 0.3693975, 0.5081288, 0.7267991, 1.602465", \
            "0.11379, 0.124905, 0.141686, 0.1761729, 0.2049573, 0.2460786, 0.3060263, 0.3952582, 0.5318673, 0.7454944, 1.608867", \
            "0.1323587, 0.1449663, 0.1640545, 0.2029362, 0.2344475, 0.2784839, 0.340806, 0.4316406, 0.567675, 0.7768896, 1.624566", \
            "0.1550605, 0.1692592, 0.1908944, 0.2353959, 0.2711075, 0.3195187, 0.3863859, 0.480539, 0.6180895, 0.8260534, 1.655785", \
            "0.1821369, 0.1982091, 0.2226467, 0.2730385, 0.3139016, 0.368941, 0.4424343, 0.5432106, 0.6851931, 0.894069, 1.708767");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.008956344, 0.01037528, 0.01275621, 0.01850104, 0.02389055, 0.03226349, 0.04525077, 0.06526324, 0.09605442, 0.1433307, 0.3271541", \
            "0.01120286, 0.01286179, 0.0155511, 0.02156658, 0.02692988, 0.03494776, 0.04730976, 0.06653391, 0.09664584, 0.1435134, 0.327146", \
            "0.01402265, 0.01567747, 0.01834973, 0.02442477, 0.03002655, 0.03846387, 0.05118833, 0.07036276, 0.09983705, 0.1454898, 0.3273065", \
            "0.01956213, 0.02152189, 0.02454229, 0.03106183, 0.03678714, 0.0451879, 0.05776818, 0.07675151, 0.105886, 0.1508371, 0.3294403", \
            "0.02898296, 0.03147365, 0.03519684, 0.04307796, 0.04962865, 0.05880891, 0.07203111, 0.09132504, 0.1200565, 0.1638721, 0.3375942", \
            "0.04372401, 0.04710956, 0.05215548, 0.06227012, 0.07029276, 0.08144488, 0.09682585, 0.1179361, 0.1481298, 0.1922779, 0.3609975", \
            "0.05419363, 0.05818794, 0.06405385, 0.07581162, 0.08511236, 0.09754585, 0.1145365, 0.1377504, 0.1695293, 0.2151063, 0.3835339", \
            "0.06716976, 0.07190021, 0.07884688, 0.09249792, 0.1032763, 0.1176624, 0.1365997, 0.1622489, 0.1969596, 0.2447059, 0.415318", \
            "0.08363161, 0.08923203, 0.09745169, 0.1135609, 0.1260441, 0.1427063, 0.1646009, 0.1931158, 0.2316148, 0.283385, 0.4593649", \
            "0.1046482, 0.1112795, 0.121017, 0.1400872, 0.154829, 0.1741619, 0.199523, 0.2324394, 0.2750936, 0.3326244, 0.5180633", \
            "0.1308851, 0.1386959, 0.1501904, 0.1727193, 0.1901164, 0.2128729, 0.2421989, 0.2802133, 0.329093, 0.3925181, 0.5929833");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_085C_1v60") {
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
  nom_temperature : 85;
  nom_voltage : 1.6;
  operating_conditions ("tt_085C_1v60") {
    process : 1;
    temperature : 85;
    voltage : 1.6;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_085C_1v60";
  voltage_map (VSS, 0);
  voltage_map (KAPWR, 1.6);
  voltage_map (LOWLVPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VPWR, 1.6);
  voltage_map (VPWRIN, 1.6);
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.02626945;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.01935027;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.115077;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.03858607;
    }
    cell_leakage_power : 0.0498207;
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
      capacitance : 0.004087964;
      rise_capacitance : 0.004288211;
      fall_capacitance : 0.003887718;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01441417;
      rise_capacitance : 0.01472761;
      fall_capacitance : 0.01410072;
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
            "0.1515911, 0.158726, 0.1701791, 0.1961901, 0.2197104, 0.2552171, 0.3090571, 0.3910516, 0.5163092, 0.708053, 1.452313", \
            "0.1577885, 0.1649225, 0.1763735, 0.2023844, 0.2259089, 0.2614255, 0.315278, 0.3972793, 0.5225384, 0.7142627, 1.458491", \
            "0.1668093, 0.1739362, 0.1853731, 0.2113549, 0.2348666, 0.2703803, 0.324245, 0.4062669, 0.5315488, 0.7232852, 1.467494", \
            "0.18382, 0.1909158, 0.202303, 0.2281969, 0.2516639, 0.2871556, 0.3410349, 0.4231068, 0.5484563, 0.7402633, 1.48468", \
            "0.2152315, 0.2222902, 0.2336251, 0.2594325, 0.2828556, 0.3183253, 0.3722265, 0.4543735, 0.5798371, 0.7717634, 1.516238", \
            "0.2621551, 0.2692998, 0.2807329, 0.3066261, 0.3300552, 0.3655093, 0.4194022, 0.5015833, 0.6271299, 0.8191807, 1.563961", \
            "0.291581, 0.2988123, 0.3103509, 0.3364017, 0.3599107, 0.3954385, 0.4493392, 0.5315134, 0.6570767, 0.84917, 1.594057", \
            "0.3247618, 0.3321266, 0.3438335, 0.3701171, 0.3937256, 0.4292967, 0.4832477, 0.5654728, 0.6910344, 0.8831514, 1.628145", \
            "0.3623354, 0.369894, 0.3818498, 0.4084948, 0.4322741, 0.4679554, 0.5219371, 0.6041553, 0.729792, 0.921914, 1.667006", \
            "0.4042943, 0.4121347, 0.4244582, 0.4516573, 0.4757175, 0.5116046, 0.5656713, 0.6478786, 0.7734804, 0.9656946, 1.710829", \
            "0.4490442, 0.4572867, 0.470142, 0.4981686, 0.5226749, 0.5589192, 0.613172, 0.6954022, 0.8209577, 1.013126, 1.758368");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1533122, 0.1562821, 0.1608006, 0.1702841, 0.1781762, 0.1892258, 0.2046452, 0.2262752, 0.257044, 0.3017371, 0.468127", \
            "0.1597935, 0.1627502, 0.1672641, 0.1767488, 0.1846431, 0.1956962, 0.2111219, 0.2327575, 0.2635247, 0.3081738, 0.4745338", \
            "0.1693349, 0.1722795, 0.1767899, 0.1862753, 0.1941722, 0.2052285, 0.2206583, 0.2422995, 0.2730742, 0.3177266, 0.4840413", \
            "0.1875204, 0.1904552, 0.1949627, 0.2044509, 0.2123524, 0.223415, 0.2388517, 0.2605019, 0.291288, 0.3359538, 0.5022846", \
            "0.222476, 0.2254095, 0.2299182, 0.2394185, 0.2473306, 0.2584091, 0.2738643, 0.2955357, 0.3263427, 0.3710374, 0.5374719", \
            "0.2865165, 0.2894789, 0.2940322, 0.3036138, 0.3115875, 0.3227388, 0.3382756, 0.360026, 0.3909017, 0.4356478, 0.602109", \
            "0.3323646, 0.3354854, 0.3402666, 0.3502713, 0.3585369, 0.3700094, 0.3858335, 0.4078212, 0.4388708, 0.4837222, 0.6502567", \
            "0.3855823, 0.388925, 0.3940347, 0.404674, 0.4134105, 0.4254731, 0.4420181, 0.4647789, 0.4965451, 0.5418438, 0.7085549", \
            "0.4478214, 0.4514583, 0.4570086, 0.468504, 0.4778738, 0.4907085, 0.5081406, 0.5318552, 0.5645467, 0.6107252, 0.7783977", \
            "0.5201417, 0.5241493, 0.5302566, 0.5428706, 0.553088, 0.5669644, 0.5855906, 0.6105818, 0.6445269, 0.6917792, 0.8606896", \
            "0.6015783, 0.6060131, 0.6127695, 0.6267095, 0.6379705, 0.6531786, 0.6733734, 0.7000454, 0.7356448, 0.7843505, 0.9547932");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.06107826, 0.06953717, 0.08358352, 0.1168527, 0.14791, 0.1957244, 0.2692797, 0.3823022, 0.5557928, 0.8219354, 1.85638", \
            "0.06107872, 0.06953788, 0.08358393, 0.1168526, 0.1479103, 0.195725, 0.2692792, 0.3823025, 0.5557934, 0.8219389, 1.856386", \
            "0.06107936, 0.06953894, 0.08358588, 0.1168551, 0.1479133, 0.195727, 0.2692801, 0.382301, 0.5557902, 0.8219341, 1.856375", \
            "0.0610879, 0.06954923, 0.08359801, 0.1168678, 0.1479229, 0.1957316, 0.2692827, 0.3823009, 0.5557912, 0.8219383, 1.856384", \
            "0.06119303, 0.06964631, 0.08368217, 0.1169264, 0.1479645, 0.1957556, 0.2692928, 0.3823061, 0.5557892, 0.82194, 1.856375", \
            "0.06227758, 0.07064138, 0.0845407, 0.1175292, 0.1483947, 0.1960051, 0.2693982, 0.3823341, 0.5557976, 0.8219377, 1.856386", \
            "0.06329818, 0.0716259, 0.08546198, 0.1182983, 0.1490067, 0.1964467, 0.2696719, 0.3824572, 0.555818, 0.8219363, 1.856377", \
            "0.06474622, 0.07301076, 0.0867328, 0.1193042, 0.1498473, 0.1971064, 0.270084, 0.3826927, 0.5559547, 0.8219663, 1.856384", \
            "0.06687043, 0.07504907, 0.08862259, 0.1208411, 0.1510941, 0.1979978, 0.2707004, 0.3830493, 0.5561412, 0.8221054, 1.856372", \
            "0.07005739, 0.07811352, 0.09148074, 0.1232154, 0.1530579, 0.1994529, 0.2716225, 0.3835736, 0.5564273, 0.8222693, 1.856437", \
            "0.07470521, 0.08260515, 0.095708, 0.1268079, 0.1560934, 0.2017709, 0.2731591, 0.3844103, 0.5568242, 0.8224974, 1.856574");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.03607451, 0.03862087, 0.04261485, 0.05140539, 0.05915872, 0.07067084, 0.08792136, 0.1140781, 0.1542328, 0.2165495, 0.4647871", \
            "0.03607268, 0.03861867, 0.04261174, 0.0514013, 0.0591538, 0.07066969, 0.08792099, 0.1140757, 0.1542386, 0.2165371, 0.4647787", \
            "0.03607654, 0.03862317, 0.04261574, 0.05140858, 0.059156, 0.07067141, 0.0879225, 0.1140792, 0.1542426, 0.2165464, 0.4647855", \
            "0.03609792, 0.03864487, 0.04263672, 0.05142749, 0.05917735, 0.07068246, 0.08793185, 0.1140839, 0.1542442, 0.2165484, 0.4647398", \
            "0.03617595, 0.03872215, 0.04271459, 0.0514961, 0.0592365, 0.07073427, 0.08797022, 0.1141085, 0.1542581, 0.2165583, 0.4647872", \
            "0.03712689, 0.0396433, 0.04358967, 0.05227518, 0.05994066, 0.07134357, 0.08846374, 0.1144843, 0.1545153, 0.2167234, 0.4647827", \
            "0.04032312, 0.04285347, 0.04678924, 0.05535232, 0.06283867, 0.07395134, 0.09066898, 0.1162034, 0.155691, 0.2174425, 0.4649589", \
            "0.04465932, 0.04726118, 0.05127076, 0.05990253, 0.06740325, 0.07847424, 0.09504066, 0.1202233, 0.1590878, 0.2199245, 0.4655821", \
            "0.05034899, 0.0530763, 0.05722942, 0.06600542, 0.0735135, 0.08449717, 0.1008258, 0.1256075, 0.1639424, 0.22401, 0.4674833", \
            "0.0575085, 0.06044432, 0.06485591, 0.07397017, 0.08158877, 0.09254365, 0.1086461, 0.1329349, 0.1704262, 0.2293596, 0.4702704", \
            "0.06596878, 0.06918633, 0.07397503, 0.08367603, 0.09159047, 0.1027149, 0.1187167, 0.1425122, 0.1790467, 0.2365592, 0.4740864");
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
            "0.05428549, 0.0614275, 0.07283332, 0.09862583, 0.1219495, 0.1572261, 0.2108293, 0.2925916, 0.4176419, 0.6092288, 1.353282", \
            "0.05739176, 0.06441858, 0.07581759, 0.1019247, 0.1255929, 0.1612987, 0.2153426, 0.2974983, 0.4228646, 0.6146364, 1.358935", \
            "0.065095, 0.07189522, 0.08304203, 0.1089185, 0.1325962, 0.1684524, 0.22277, 0.30526, 0.4309542, 0.6230107, 1.367603", \
            "0.08203754, 0.08846266, 0.09919039, 0.1245151, 0.1479405, 0.183652, 0.2379971, 0.3206887, 0.446696, 0.6390964, 1.384227", \
            "0.1108184, 0.1191668, 0.1316204, 0.1567038, 0.1796021, 0.2148649, 0.2688729, 0.351408, 0.477477, 0.6701188, 1.415916", \
            "0.1493562, 0.1608978, 0.1780632, 0.2123555, 0.2393935, 0.2753665, 0.3286073, 0.4105656, 0.536226, 0.728705, 1.474834", \
            "0.1740501, 0.1876283, 0.2078504, 0.2482506, 0.2800272, 0.3222099, 0.3774782, 0.458918, 0.5841702, 0.7763316, 1.522278", \
            "0.20296, 0.2188077, 0.2424891, 0.289946, 0.3272992, 0.3768006, 0.4412738, 0.5251256, 0.6498059, 0.841473, 1.58686", \
            "0.2378318, 0.2561836, 0.2837403, 0.3392908, 0.3831792, 0.4413959, 0.5171103, 0.6142383, 0.7409728, 0.9319422, 1.676279", \
            "0.2806366, 0.3017144, 0.3335268, 0.3981515, 0.4495395, 0.5179472, 0.6070489, 0.7211839, 0.8659508, 1.057795, 1.800462", \
            "0.3325853, 0.356549, 0.3928731, 0.4672223, 0.5268026, 0.6065667, 0.7109026, 0.8447725, 1.014273, 1.227594, 1.968252");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01782594, 0.01942149, 0.02192448, 0.02750272, 0.03252287, 0.04010521, 0.05161918, 0.06918326, 0.09604102, 0.1371834, 0.2970594", \
            "0.02376379, 0.02539575, 0.0279597, 0.03365688, 0.03874738, 0.04640064, 0.05797976, 0.07559567, 0.1024919, 0.1436585, 0.3034922", \
            "0.03074228, 0.03297427, 0.03622757, 0.04252113, 0.04765643, 0.05535542, 0.06698525, 0.08464731, 0.1115904, 0.1527852, 0.3126168", \
            "0.03907496, 0.04224762, 0.04688508, 0.05591189, 0.06285248, 0.07192658, 0.08382868, 0.101519, 0.1284954, 0.169733, 0.3296187", \
            "0.04847119, 0.05300791, 0.05965902, 0.07263845, 0.08260996, 0.09557942, 0.112161, 0.133146, 0.1605119, 0.2017426, 0.361661", \
            "0.05731912, 0.0637936, 0.07329645, 0.09187478, 0.1061635, 0.1247348, 0.1483872, 0.1780939, 0.215114, 0.2611535, 0.4209252", \
            "0.06059624, 0.0683626, 0.07976209, 0.1020488, 0.1191921, 0.1414731, 0.1698351, 0.2053809, 0.2495199, 0.3041251, 0.4684735", \
            "0.06200712, 0.07131471, 0.0849752, 0.1116769, 0.1322124, 0.1588983, 0.1928534, 0.2353594, 0.2880059, 0.3528724, 0.5329978", \
            "0.06033457, 0.07149966, 0.08789314, 0.1199424, 0.1445843, 0.1765965, 0.2173106, 0.268238, 0.3311983, 0.4085454, 0.6198226", \
            "0.05370577, 0.06709475, 0.08677275, 0.12528, 0.1548988, 0.1933729, 0.242285, 0.3034198, 0.3789072, 0.4714246, 0.7226799", \
            "0.03990459, 0.05585903, 0.07934568, 0.1253931, 0.1608569, 0.2069451, 0.2655387, 0.338738, 0.4290329, 0.5395085, 0.8381511");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05725593, 0.06615601, 0.08080011, 0.1150441, 0.1466718, 0.1950149, 0.2689665, 0.3822099, 0.5557765, 0.8219326, 1.856386", \
            "0.05692042, 0.06587865, 0.08059459, 0.1149358, 0.1466071, 0.1949806, 0.268954, 0.382207, 0.5557754, 0.8219351, 1.856384", \
            "0.05633956, 0.06540348, 0.08025007, 0.1147559, 0.1464972, 0.1949253, 0.2689313, 0.3822016, 0.5557747, 0.8219343, 1.856376", \
            "0.05909123, 0.06693282, 0.08043265, 0.1141289, 0.1461678, 0.1947715, 0.2688696, 0.3821826, 0.5557734, 0.8219382, 1.856381", \
            "0.0745898, 0.08066814, 0.09162379, 0.1200397, 0.1485102, 0.1945587, 0.268587, 0.3821158, 0.5557651, 0.8219331, 1.856383", \
            "0.09683605, 0.1061589, 0.1203511, 0.1470479, 0.1704518, 0.2095982, 0.2748473, 0.3823566, 0.5556711, 0.8219312, 1.856383", \
            "0.1123323, 0.1226565, 0.1382332, 0.1702491, 0.1949347, 0.2301794, 0.2897719, 0.3900037, 0.5558611, 0.8219067, 1.856384", \
            "0.13147, 0.1432117, 0.1607902, 0.1964231, 0.2251287, 0.2635715, 0.3175302, 0.4093991, 0.5646558, 0.8217449, 1.85637", \
            "0.1547375, 0.1683356, 0.188608, 0.2292902, 0.2616062, 0.305212, 0.3631074, 0.4465468, 0.5893095, 0.8308431, 1.856384", \
            "0.1828141, 0.1986288, 0.2222479, 0.2695088, 0.306731, 0.3563403, 0.4219953, 0.5083276, 0.6381887, 0.8611779, 1.856376", \
            "0.2160654, 0.2342645, 0.2616181, 0.3166569, 0.3599789, 0.4173476, 0.4922644, 0.5900481, 0.7188318, 0.9223423, 1.860918");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01008023, 0.01192, 0.01499489, 0.02229382, 0.02909542, 0.03955269, 0.0555996, 0.08021702, 0.1179886, 0.1759495, 0.4012277", \
            "0.01069037, 0.01231631, 0.01515341, 0.02230566, 0.02910081, 0.03955102, 0.05558636, 0.0802173, 0.117987, 0.1759519, 0.4012934", \
            "0.01473204, 0.01622238, 0.01840659, 0.02424999, 0.03021519, 0.03991151, 0.05560236, 0.08021765, 0.1179986, 0.1759334, 0.4012784", \
            "0.02136889, 0.02330798, 0.02627438, 0.03250843, 0.03753435, 0.04547656, 0.05892371, 0.08132379, 0.1179994, 0.1759463, 0.4012851", \
            "0.03249307, 0.03507533, 0.03894089, 0.04682819, 0.05324618, 0.06208747, 0.07410411, 0.09256795, 0.1242238, 0.1774685, 0.4012911", \
            "0.0502807, 0.05387003, 0.05915138, 0.06962691, 0.07791302, 0.08909571, 0.1041063, 0.124246, 0.151627, 0.1962889, 0.4021077", \
            "0.06300888, 0.06729604, 0.0735699, 0.08587901, 0.09549531, 0.108323, 0.1253403, 0.1479169, 0.1779951, 0.2196273, 0.4099442", \
            "0.07892718, 0.08405975, 0.09154095, 0.1061069, 0.1173706, 0.1322377, 0.151731, 0.1772845, 0.210919, 0.2555671, 0.4298018", \
            "0.09917184, 0.1053427, 0.1143148, 0.1316799, 0.1450046, 0.1624393, 0.1850459, 0.2143115, 0.2523759, 0.3022856, 0.4683387", \
            "0.1250053, 0.1324501, 0.1432601, 0.1640999, 0.1799918, 0.200641, 0.2271612, 0.2610952, 0.3046704, 0.3610894, 0.5335161", \
            "0.1571302, 0.1660866, 0.1790981, 0.2041336, 0.2231396, 0.2476987, 0.2789893, 0.3186253, 0.3689188, 0.4332252, 0.6252962");
        }
      }
    }
  }
}

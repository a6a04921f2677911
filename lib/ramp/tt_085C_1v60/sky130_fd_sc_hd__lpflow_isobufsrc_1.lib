/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.005993469;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.004108786;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.01365706;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.00486536;
    }
    cell_leakage_power : 0.00715617;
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
      capacitance : 0.001313914;
      rise_capacitance : 0.001316575;
      fall_capacitance : 0.001311254;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.00208317;
      rise_capacitance : 0.002196241;
      fall_capacitance : 0.001970099;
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
            "0.09726679, 0.1195823, 0.1450009, 0.1901223, 0.2245636, 0.2706675, 0.3325427, 0.4157201, 0.527633, 0.678444, 1.155723", \
            "0.1033871, 0.1256364, 0.1510282, 0.1961812, 0.2306621, 0.2768203, 0.3387324, 0.421927, 0.5338874, 0.6846937, 1.162134", \
            "0.112013, 0.1340903, 0.1593824, 0.2045158, 0.2390414, 0.2852766, 0.3472899, 0.4306018, 0.5426691, 0.6935905, 1.171164", \
            "0.1274484, 0.1493418, 0.1745322, 0.2196374, 0.2542055, 0.3005294, 0.3626698, 0.4461262, 0.5583271, 0.7093541, 1.186721", \
            "0.1510954, 0.1727745, 0.1978026, 0.2427771, 0.2773201, 0.3236624, 0.3858713, 0.4694469, 0.5818117, 0.7330193, 1.211007", \
            "0.1816899, 0.2032814, 0.2282423, 0.2732028, 0.3076388, 0.3538939, 0.4160629, 0.4996516, 0.6120842, 0.7633982, 1.241644", \
            "0.2002, 0.2217066, 0.2465339, 0.2913083, 0.325797, 0.3721494, 0.4342561, 0.5178026, 0.6302237, 0.7815561, 1.259899", \
            "0.220261, 0.2417619, 0.2664606, 0.3110349, 0.345416, 0.39166, 0.4538661, 0.5374781, 0.6498494, 0.8011666, 1.279563", \
            "0.2416439, 0.2633104, 0.2879145, 0.3322599, 0.3665105, 0.412626, 0.4747102, 0.5582923, 0.6708243, 0.8221074, 1.300489", \
            "0.2632648, 0.2854612, 0.3100891, 0.3541965, 0.388285, 0.4342394, 0.4961713, 0.5796142, 0.6920178, 0.8434352, 1.321847", \
            "0.2826218, 0.3060225, 0.3309731, 0.3749243, 0.4088234, 0.4545783, 0.5163198, 0.5995877, 0.7118342, 0.8631167, 1.341704");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.1314269, 0.1409896, 0.1504105, 0.1650178, 0.1751042, 0.1877563, 0.2037835, 0.2243223, 0.2510351, 0.2861449, 0.3956722", \
            "0.13713, 0.146702, 0.1561346, 0.1707568, 0.1808505, 0.1935061, 0.2095289, 0.2300644, 0.2567439, 0.291874, 0.4013513", \
            "0.1465514, 0.156105, 0.1655299, 0.1801511, 0.190247, 0.2029065, 0.2189341, 0.2394738, 0.2661561, 0.3012766, 0.4106957", \
            "0.1654991, 0.1750234, 0.1844337, 0.1990513, 0.2091508, 0.2218166, 0.2378525, 0.2584038, 0.2851007, 0.3202373, 0.4296661", \
            "0.2025698, 0.2120626, 0.2214665, 0.2361043, 0.2462251, 0.2589166, 0.2749805, 0.2955602, 0.3222845, 0.3574576, 0.4669928", \
            "0.2701768, 0.2798389, 0.2893743, 0.3041825, 0.3144006, 0.32719, 0.3433464, 0.3640059, 0.3907921, 0.4260072, 0.5355889", \
            "0.3175066, 0.3279361, 0.3380909, 0.3536447, 0.3642489, 0.3773569, 0.3937556, 0.4145865, 0.4414814, 0.4767508, 0.5863618", \
            "0.3733035, 0.3846762, 0.3956079, 0.4121155, 0.4232506, 0.4369609, 0.4539952, 0.4754441, 0.502872, 0.5384078, 0.6480739", \
            "0.4399079, 0.4524821, 0.4644524, 0.4822448, 0.4940709, 0.5084878, 0.5262153, 0.5483034, 0.5762856, 0.6124044, 0.7229174", \
            "0.5194154, 0.5334294, 0.5467036, 0.5662047, 0.5789689, 0.5943247, 0.6129711, 0.6359177, 0.6646475, 0.701327, 0.8124376", \
            "0.6119678, 0.6275943, 0.642366, 0.6639431, 0.6779168, 0.6945143, 0.7143634, 0.7384332, 0.7681574, 0.8056358, 0.9174936");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06419424, 0.09248046, 0.1256068, 0.1857311, 0.2322347, 0.2949156, 0.3794173, 0.4933587, 0.6470064, 0.8542262, 1.510643", \
            "0.06419502, 0.0924809, 0.1256066, 0.1857294, 0.232233, 0.2949153, 0.3794157, 0.493361, 0.6470118, 0.8542288, 1.510642", \
            "0.06419823, 0.09248127, 0.1256073, 0.1857297, 0.2322347, 0.2949155, 0.3794143, 0.493356, 0.64701, 0.8542231, 1.510649", \
            "0.06421573, 0.09248472, 0.1256071, 0.185729, 0.2322325, 0.2949151, 0.379417, 0.4933598, 0.6470088, 0.8542273, 1.510643", \
            "0.06476788, 0.09275759, 0.125692, 0.1857337, 0.2322347, 0.2949153, 0.3794134, 0.4933574, 0.6470105, 0.8542279, 1.51065", \
            "0.0659748, 0.09364264, 0.1265272, 0.1863051, 0.2326662, 0.2952058, 0.379556, 0.4933624, 0.6470077, 0.854229, 1.510646", \
            "0.06715973, 0.09431353, 0.1268827, 0.1867386, 0.2330527, 0.2955568, 0.3798912, 0.4936563, 0.6471173, 0.8542241, 1.510637", \
            "0.06913028, 0.09549161, 0.1275662, 0.1870252, 0.2333801, 0.295968, 0.3802711, 0.4940113, 0.6474586, 0.8544622, 1.510635", \
            "0.07242002, 0.09757733, 0.128827, 0.1876105, 0.2337538, 0.2962459, 0.3806956, 0.4944232, 0.6478406, 0.8548255, 1.510751", \
            "0.07764368, 0.1012455, 0.1311631, 0.1887337, 0.2344642, 0.2966955, 0.3809653, 0.4947795, 0.6482862, 0.8552318, 1.511122", \
            "0.08508737, 0.1071868, 0.1353116, 0.1908641, 0.2358141, 0.2975154, 0.3814909, 0.4951634, 0.6486402, 0.8557087, 1.511527");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.03052688, 0.0372536, 0.04465199, 0.05746757, 0.06711499, 0.07999072, 0.09729772, 0.1207885, 0.1528692, 0.1968289, 0.3391945", \
            "0.03052724, 0.0372525, 0.04464942, 0.05746542, 0.06711643, 0.07998612, 0.09729631, 0.1207734, 0.1528431, 0.1967858, 0.3391621", \
            "0.03053533, 0.03726001, 0.04465926, 0.05746915, 0.06712324, 0.07998956, 0.0972966, 0.1207883, 0.1528668, 0.1968191, 0.3391411", \
            "0.03057202, 0.03730568, 0.0447007, 0.05750527, 0.06714311, 0.08000913, 0.09731104, 0.1207935, 0.1528717, 0.1968329, 0.3391647", \
            "0.03070547, 0.03745496, 0.04484384, 0.05761528, 0.06723262, 0.08006831, 0.09735371, 0.1208218, 0.1528558, 0.1968392, 0.3391954", \
            "0.03279676, 0.03916392, 0.0462231, 0.05864051, 0.06808019, 0.0807392, 0.09787059, 0.1211952, 0.1531248, 0.1969478, 0.3392299", \
            "0.03695933, 0.04327125, 0.05018448, 0.06213709, 0.07120639, 0.08342099, 0.1000411, 0.1228216, 0.1542554, 0.1976943, 0.3394321", \
            "0.04218904, 0.04852537, 0.05533103, 0.06711335, 0.07606953, 0.08811758, 0.1044752, 0.1267575, 0.1575104, 0.2001498, 0.3402362", \
            "0.04877951, 0.05531687, 0.06211122, 0.07364269, 0.08233887, 0.09405565, 0.1099709, 0.1318382, 0.1621463, 0.2042166, 0.3426326", \
            "0.05684265, 0.06378397, 0.07077508, 0.08220502, 0.09067257, 0.1019888, 0.1173428, 0.1385119, 0.1678986, 0.2089811, 0.3459993", \
            "0.06623266, 0.07372898, 0.08113138, 0.09279225, 0.1011536, 0.1121356, 0.1269451, 0.1472796, 0.1756, 0.2154237, 0.3498238");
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
            "0.07605007, 0.09782766, 0.1226906, 0.1671551, 0.2012961, 0.2471571, 0.30884, 0.391872, 0.5037284, 0.654494, 1.131835", \
            "0.08164564, 0.1034901, 0.1285433, 0.1733353, 0.2076727, 0.253733, 0.315603, 0.398812, 0.510821, 0.6617023, 1.13919", \
            "0.09054668, 0.1122427, 0.1372561, 0.1821337, 0.2165754, 0.262775, 0.3248054, 0.4081815, 0.5203544, 0.6713911, 1.149092", \
            "0.1067708, 0.1283072, 0.1531821, 0.19795, 0.2323878, 0.2786338, 0.3407641, 0.4242837, 0.5366233, 0.6878318, 1.16591", \
            "0.1354826, 0.1580394, 0.1828892, 0.2275159, 0.2618727, 0.3080547, 0.3701595, 0.4537111, 0.566139, 0.7174823, 1.195866", \
            "0.1767214, 0.2053203, 0.2348084, 0.282092, 0.3164942, 0.3626653, 0.4247367, 0.5082507, 0.6206737, 0.7720606, 1.250686", \
            "0.2042291, 0.2370468, 0.2702452, 0.3229928, 0.3598949, 0.4063684, 0.4685085, 0.5520566, 0.6644905, 0.8158832, 1.294581", \
            "0.2363392, 0.2747709, 0.3128723, 0.3722182, 0.4131366, 0.4641084, 0.5276777, 0.6113695, 0.7238882, 0.8753313, 1.354103", \
            "0.2742241, 0.3198449, 0.3644651, 0.4325572, 0.4787129, 0.5355326, 0.6057375, 0.6928225, 0.8055976, 0.9571972, 1.43613", \
            "0.3195233, 0.3737111, 0.4265397, 0.5061028, 0.5591466, 0.6236088, 0.7022484, 0.7987352, 0.9179857, 1.070076, 1.54942", \
            "0.3736151, 0.437179, 0.4993978, 0.5928727, 0.6546052, 0.7287714, 0.8180773, 0.9262368, 1.0582, 1.220624, 1.701507");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02227918, 0.02762078, 0.03359668, 0.04409827, 0.05207069, 0.06270597, 0.07694838, 0.09605163, 0.121684, 0.1561992, 0.2653274", \
            "0.02852015, 0.03382124, 0.03979673, 0.05031447, 0.05829791, 0.06894903, 0.08319467, 0.1022914, 0.1279471, 0.1624527, 0.2715042", \
            "0.03790109, 0.04307154, 0.04893407, 0.05941474, 0.06739982, 0.07805737, 0.09231273, 0.111421, 0.1370753, 0.1715827, 0.2806122", \
            "0.05140964, 0.05856848, 0.06573603, 0.07672996, 0.084619, 0.09523588, 0.1094777, 0.1285836, 0.154248, 0.188758, 0.2978103", \
            "0.06892219, 0.07900868, 0.08911233, 0.1045962, 0.1149378, 0.1273736, 0.1422244, 0.1612223, 0.1868326, 0.2213134, 0.3303289", \
            "0.08998828, 0.1042414, 0.1185537, 0.1404783, 0.1550903, 0.1726086, 0.193454, 0.2180902, 0.2470823, 0.2818446, 0.3906176", \
            "0.1016529, 0.1186786, 0.1357925, 0.1620137, 0.1794774, 0.2003968, 0.2252465, 0.2545689, 0.2889911, 0.3292427, 0.4390468", \
            "0.1132439, 0.133581, 0.1540372, 0.1853833, 0.206251, 0.231234, 0.2608756, 0.2957913, 0.3366903, 0.3844142, 0.504859", \
            "0.1241112, 0.1484676, 0.1729841, 0.2105544, 0.2355574, 0.2654675, 0.3009263, 0.3426313, 0.3914051, 0.4482086, 0.5906708", \
            "0.1329254, 0.1621486, 0.1915939, 0.2367356, 0.266768, 0.3026848, 0.3452192, 0.3952005, 0.4535625, 0.5214057, 0.6909472", \
            "0.1375982, 0.1725229, 0.2077672, 0.2618468, 0.2978356, 0.3408626, 0.3917926, 0.4515889, 0.5213215, 0.6022393, 0.8038797");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06420378, 0.09249031, 0.1256112, 0.1857311, 0.2322335, 0.2949151, 0.3794168, 0.4933596, 0.6470107, 0.8542299, 1.510647", \
            "0.06422179, 0.09249498, 0.1256122, 0.1857313, 0.2322347, 0.2949123, 0.379417, 0.4933585, 0.6470108, 0.8542207, 1.510648", \
            "0.06425944, 0.09250504, 0.1256146, 0.1857306, 0.2322348, 0.2949121, 0.3794172, 0.4933609, 0.6470123, 0.8542276, 1.51065", \
            "0.06474098, 0.09264243, 0.1256465, 0.185734, 0.232235, 0.2949137, 0.3794174, 0.4933568, 0.647006, 0.8542254, 1.510642", \
            "0.07222683, 0.0972738, 0.1279575, 0.1859888, 0.232272, 0.2949157, 0.3794144, 0.4933555, 0.6470112, 0.8542214, 1.510647", \
            "0.09289781, 0.1166121, 0.1432893, 0.1959467, 0.2386675, 0.2979527, 0.3799551, 0.493366, 0.6470103, 0.8542299, 1.510633", \
            "0.1086061, 0.1333034, 0.1609553, 0.2095213, 0.2498041, 0.3063784, 0.3853584, 0.4950727, 0.6470247, 0.8542203, 1.510647", \
            "0.1293968, 0.1552494, 0.1838459, 0.2332683, 0.270139, 0.3230876, 0.3981327, 0.5035232, 0.650486, 0.8542915, 1.510634", \
            "0.1565086, 0.1842506, 0.2144004, 0.2657068, 0.3037205, 0.3532736, 0.4229856, 0.5226735, 0.663435, 0.8604115, 1.510637", \
            "0.1907215, 0.2214403, 0.2541665, 0.3085998, 0.3482554, 0.3998149, 0.467062, 0.5590948, 0.6917057, 0.8798787, 1.511836", \
            "0.2313477, 0.2662776, 0.3029154, 0.3623756, 0.4047393, 0.4589869, 0.5290138, 0.6201904, 0.7427826, 0.9197766, 1.526651");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01792019, 0.02421525, 0.03151145, 0.04471417, 0.05492577, 0.06871423, 0.08733716, 0.1124447, 0.1463792, 0.1921746, 0.3372792", \
            "0.01763626, 0.02394743, 0.03135889, 0.04464739, 0.05489225, 0.06869712, 0.08732314, 0.1124588, 0.1463866, 0.1921758, 0.3373176", \
            "0.0201185, 0.02541426, 0.03200217, 0.0445926, 0.05475543, 0.06862633, 0.08728673, 0.1124278, 0.1463899, 0.1921538, 0.3373411", \
            "0.0280493, 0.03315118, 0.03837496, 0.04887128, 0.05764818, 0.07009514, 0.08769062, 0.1123736, 0.1463482, 0.1921803, 0.337266", \
            "0.04066033, 0.04753448, 0.05440157, 0.06501275, 0.0721859, 0.08217913, 0.09684514, 0.1182289, 0.148898, 0.1925849, 0.3373371", \
            "0.06014416, 0.06965134, 0.07900231, 0.09322464, 0.1027363, 0.1142317, 0.1280832, 0.1451904, 0.1701803, 0.2072828, 0.3393251", \
            "0.07388343, 0.08520786, 0.09625457, 0.1129181, 0.1239847, 0.1372948, 0.1532556, 0.1723342, 0.1953746, 0.2281091, 0.3493205", \
            "0.09092403, 0.1044752, 0.1175893, 0.1372024, 0.1501285, 0.1656132, 0.1840738, 0.2060694, 0.232213, 0.2634218, 0.371773", \
            "0.1124087, 0.1287457, 0.1444337, 0.16769, 0.1829111, 0.2010337, 0.2225442, 0.2480351, 0.2782212, 0.3140317, 0.413595", \
            "0.1395209, 0.1593734, 0.1782953, 0.2060996, 0.2241565, 0.2455368, 0.2707735, 0.300515, 0.3355716, 0.376918, 0.4837938", \
            "0.1727608, 0.1969434, 0.219844, 0.2532154, 0.2747225, 0.3000405, 0.3297478, 0.3645635, 0.4053905, 0.4533097, 0.5762324");
        }
      }
    }
  }
}

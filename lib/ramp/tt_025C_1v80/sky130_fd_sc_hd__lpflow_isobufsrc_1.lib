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
      capacitance : 0.001326439;
      rise_capacitance : 0.001335708;
      fall_capacitance : 0.001317171;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002094026;
      rise_capacitance : 0.002225457;
      fall_capacitance : 0.001962594;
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
            "0.08045457, 0.09956947, 0.1213877, 0.1601435, 0.1897177, 0.2292835, 0.2823548, 0.3536831, 0.4495822, 0.578822, 0.9879887", \
            "0.08610728, 0.1051229, 0.1268757, 0.1656219, 0.195226, 0.2348487, 0.2879728, 0.3593293, 0.4553174, 0.5846207, 0.9936543", \
            "0.0939571, 0.1127984, 0.1344448, 0.1731526, 0.2027909, 0.2424884, 0.2957268, 0.3672138, 0.4633188, 0.5926804, 1.001739", \
            "0.1070548, 0.1257293, 0.1472671, 0.1859021, 0.2155432, 0.2552811, 0.3085978, 0.3801994, 0.4764425, 0.6059487, 1.015345", \
            "0.1244888, 0.1431134, 0.164534, 0.2030024, 0.232584, 0.272296, 0.3256267, 0.3972877, 0.4936358, 0.6232696, 1.032917", \
            "0.1449495, 0.1633261, 0.1846176, 0.22303, 0.2526141, 0.2923057, 0.3455605, 0.4171921, 0.5135594, 0.6432561, 1.053129", \
            "0.155924, 0.174222, 0.1953899, 0.2336388, 0.2631351, 0.3028004, 0.3561488, 0.4277671, 0.5241035, 0.6537988, 1.06374", \
            "0.1663326, 0.1846282, 0.2056738, 0.2437378, 0.2731342, 0.3127014, 0.3659518, 0.4376268, 0.5340429, 0.6637052, 1.073662", \
            "0.1751756, 0.1936456, 0.2145984, 0.2524463, 0.2817231, 0.3211717, 0.3743098, 0.4458779, 0.5422576, 0.6720699, 1.081992", \
            "0.1805024, 0.1995335, 0.2205104, 0.2581276, 0.2872534, 0.3265531, 0.3795521, 0.4509909, 0.5472534, 0.6769578, 1.087063", \
            "0.1793358, 0.1995949, 0.2209053, 0.2583683, 0.2873142, 0.3264286, 0.3792533, 0.4505325, 0.5466524, 0.6762288, 1.086287");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.1069447, 0.1147805, 0.1224626, 0.1343337, 0.1425092, 0.152741, 0.1656694, 0.1821924, 0.2036373, 0.2317285, 0.3191418", \
            "0.112608, 0.1204414, 0.1281279, 0.1400071, 0.1481865, 0.1584189, 0.1713418, 0.1878596, 0.2092576, 0.2373636, 0.3247389", \
            "0.1221121, 0.1299235, 0.137599, 0.149472, 0.1576517, 0.1678879, 0.1808149, 0.1973371, 0.2187391, 0.2468356, 0.3341546", \
            "0.1410948, 0.1488829, 0.1565462, 0.1684185, 0.1766026, 0.1868451, 0.1997825, 0.2163169, 0.2377348, 0.2658473, 0.3531881", \
            "0.1779191, 0.1856868, 0.1933523, 0.2052527, 0.2134603, 0.2237319, 0.2366994, 0.2532644, 0.2747101, 0.3028629, 0.3903141", \
            "0.2414242, 0.2497863, 0.2579013, 0.270302, 0.2787309, 0.2891937, 0.3023227, 0.3190116, 0.3405458, 0.368743, 0.4562147", \
            "0.2842946, 0.2933833, 0.3020886, 0.3152002, 0.3240457, 0.3349466, 0.348512, 0.3656072, 0.3874046, 0.4157307, 0.5032424", \
            "0.3351696, 0.3451647, 0.3546626, 0.3687434, 0.3780917, 0.3894901, 0.4035305, 0.4210586, 0.4433074, 0.4720737, 0.5600251", \
            "0.3965142, 0.4075815, 0.4180663, 0.4334532, 0.4435107, 0.4556061, 0.4703026, 0.4884284, 0.5111781, 0.5403009, 0.6288015", \
            "0.4708184, 0.4831022, 0.4947396, 0.511743, 0.5227528, 0.5358176, 0.5514409, 0.5704, 0.5938644, 0.6235356, 0.7124611", \
            "0.5590062, 0.5725973, 0.5854925, 0.6043161, 0.6164533, 0.6307552, 0.6476206, 0.6677245, 0.6921721, 0.722627, 0.812327");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.0537977, 0.0779982, 0.1063188, 0.1577085, 0.1974555, 0.2510287, 0.323253, 0.4206447, 0.5519738, 0.729091, 1.290153", \
            "0.0537983, 0.07799787, 0.1063199, 0.1577086, 0.1974556, 0.2510292, 0.3232546, 0.4206427, 0.5519743, 0.7290814, 1.290144", \
            "0.05379911, 0.07799702, 0.1063194, 0.1577088, 0.1974556, 0.2510261, 0.3232512, 0.4206398, 0.5519744, 0.7290905, 1.290147", \
            "0.05383427, 0.0780005, 0.1063175, 0.1577084, 0.1974538, 0.2510269, 0.3232523, 0.4206433, 0.551975, 0.72909, 1.290138", \
            "0.05455752, 0.078456, 0.1066117, 0.1578422, 0.1974774, 0.2510291, 0.3232523, 0.4206434, 0.5519752, 0.7290905, 1.290147", \
            "0.05548786, 0.07903562, 0.1070957, 0.1583799, 0.1980108, 0.2514647, 0.3235645, 0.4208164, 0.5519836, 0.7290815, 1.29014", \
            "0.05662889, 0.07965662, 0.1074255, 0.1585363, 0.198297, 0.2517516, 0.3238388, 0.4210808, 0.5522524, 0.7292032, 1.290144", \
            "0.05854165, 0.0807635, 0.1080407, 0.1588005, 0.1984124, 0.2519282, 0.3241313, 0.4213691, 0.5525313, 0.7294784, 1.290158", \
            "0.06167433, 0.08274202, 0.1091975, 0.1593057, 0.1987244, 0.2521339, 0.3242819, 0.4216615, 0.552835, 0.7297577, 1.290444", \
            "0.06642199, 0.08617886, 0.1113691, 0.1602954, 0.1993255, 0.252502, 0.3245332, 0.421815, 0.5530726, 0.730082, 1.29072", \
            "0.07289735, 0.09154806, 0.1151936, 0.1622193, 0.2005054, 0.2531894, 0.3249616, 0.4221298, 0.5533083, 0.7303133, 1.291032");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02478567, 0.03008272, 0.03591298, 0.04601532, 0.05361341, 0.06373004, 0.07730439, 0.09572364, 0.1208708, 0.1553103, 0.2669575", \
            "0.02478808, 0.03008454, 0.03591158, 0.04601119, 0.05360948, 0.06372931, 0.07733393, 0.095713, 0.1208407, 0.1552508, 0.2669937", \
            "0.02479991, 0.03009572, 0.03592276, 0.04602377, 0.05362267, 0.0637417, 0.07733494, 0.09573287, 0.1208424, 0.1553044, 0.2669821", \
            "0.02484189, 0.03014994, 0.03597688, 0.04606177, 0.0536531, 0.06376586, 0.07735359, 0.09573311, 0.1208543, 0.1553107, 0.2669938", \
            "0.0250382, 0.03034712, 0.03615165, 0.04619466, 0.05376381, 0.06384523, 0.0774096, 0.09577687, 0.1208793, 0.1553169, 0.2669439", \
            "0.02895752, 0.03392293, 0.03931252, 0.04872744, 0.05593203, 0.06562861, 0.07878289, 0.09677615, 0.121607, 0.1557801, 0.2671193", \
            "0.03285583, 0.03784939, 0.04317491, 0.05242143, 0.05946621, 0.06898039, 0.08183521, 0.09938913, 0.1236197, 0.157245, 0.267583", \
            "0.03766596, 0.04286347, 0.0481918, 0.05720023, 0.0640177, 0.07320691, 0.08575826, 0.1030168, 0.1269182, 0.1599514, 0.2690846", \
            "0.04349751, 0.04906805, 0.05459762, 0.06354165, 0.07015222, 0.07899482, 0.09106699, 0.1077045, 0.1309328, 0.1633699, 0.2713328", \
            "0.05041963, 0.0564911, 0.06240607, 0.0716013, 0.07814037, 0.08672163, 0.09829125, 0.114245, 0.1365443, 0.167954, 0.274111", \
            "0.05827707, 0.06492389, 0.07134751, 0.08110843, 0.08780173, 0.0963048, 0.1075053, 0.1227814, 0.1440691, 0.1741697, 0.277578");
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
            "0.06398672, 0.08270605, 0.1040903, 0.1422967, 0.1716051, 0.210953, 0.263847, 0.335015, 0.4309011, 0.5600728, 0.9689917", \
            "0.06969164, 0.08831723, 0.1097704, 0.1482088, 0.177688, 0.217223, 0.2703064, 0.3416743, 0.4377039, 0.5670336, 0.9761828", \
            "0.07854661, 0.09699399, 0.1183317, 0.1567276, 0.1862449, 0.2258645, 0.2790724, 0.3505875, 0.446779, 0.5762694, 0.9856322", \
            "0.0946663, 0.1130065, 0.1342098, 0.1724368, 0.2018855, 0.2414713, 0.2946958, 0.366278, 0.4625827, 0.5922057, 1.001955", \
            "0.1219521, 0.1425724, 0.1640483, 0.202194, 0.2315677, 0.2710681, 0.3242145, 0.3957508, 0.4920585, 0.6217419, 1.031705", \
            "0.1625158, 0.188013, 0.214211, 0.2566528, 0.2865587, 0.3261056, 0.3792515, 0.4507555, 0.5470196, 0.6766742, 1.086724", \
            "0.1900421, 0.2194906, 0.2490471, 0.295875, 0.3287066, 0.3700398, 0.4233285, 0.4949034, 0.5912002, 0.7208642, 1.130922", \
            "0.2228591, 0.2574315, 0.2915155, 0.3442549, 0.3805403, 0.4257867, 0.482542, 0.5546097, 0.6510429, 0.7807847, 1.190902", \
            "0.2629443, 0.3037467, 0.3436898, 0.4043966, 0.4453531, 0.4956919, 0.5579276, 0.6354815, 0.7332709, 0.8632381, 1.273574", \
            "0.3130402, 0.3609152, 0.4078819, 0.4787975, 0.525985, 0.5831582, 0.65277, 0.7382051, 0.8440674, 0.9768025, 1.387706", \
            "0.3754609, 0.4308327, 0.4855228, 0.5683096, 0.6231743, 0.6890633, 0.7682186, 0.8638916, 0.9806348, 1.124675, 1.540805");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01789982, 0.0222064, 0.02700338, 0.03540237, 0.04176766, 0.05025025, 0.0616021, 0.07684253, 0.09725188, 0.1247786, 0.2117942", \
            "0.02385579, 0.02802283, 0.03277947, 0.04117404, 0.04754495, 0.05604156, 0.0674001, 0.08262378, 0.1030718, 0.1305785, 0.2174963", \
            "0.03170943, 0.0365491, 0.04137592, 0.04963927, 0.05598837, 0.06447766, 0.07583892, 0.0910685, 0.1115148, 0.1390167, 0.2259308", \
            "0.04139296, 0.04807491, 0.05477103, 0.0650677, 0.07197168, 0.0804428, 0.09174747, 0.1069534, 0.127395, 0.15489, 0.2417951", \
            "0.05247573, 0.06182416, 0.07120515, 0.0856127, 0.0952502, 0.1068558, 0.1207198, 0.137206, 0.1575898, 0.1850184, 0.271851", \
            "0.06293653, 0.07601963, 0.08919712, 0.1094497, 0.1229827, 0.139233, 0.1586045, 0.1815342, 0.2085675, 0.2403022, 0.3276521", \
            "0.06677294, 0.08231004, 0.09798103, 0.122087, 0.1381925, 0.1575272, 0.1805498, 0.2077621, 0.2397638, 0.2772667, 0.3725687", \
            "0.06835904, 0.08679228, 0.1054079, 0.1340646, 0.1532161, 0.1762048, 0.2035499, 0.2358486, 0.2737633, 0.3181155, 0.4300656", \
            "0.06624309, 0.08814499, 0.1102906, 0.1444116, 0.1672197, 0.1946016, 0.227165, 0.2655834, 0.3106439, 0.3632562, 0.495627", \
            "0.05816932, 0.0842182, 0.1105935, 0.1512695, 0.1784771, 0.2111437, 0.2499868, 0.2958086, 0.3494889, 0.4120856, 0.5691806", \
            "0.04143891, 0.07229426, 0.1035822, 0.1518957, 0.1842369, 0.2230832, 0.2692851, 0.3237768, 0.3876003, 0.4619524, 0.6481572");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.05383849, 0.07801433, 0.1063241, 0.1577084, 0.1974548, 0.2510265, 0.323253, 0.4206387, 0.5519753, 0.7290826, 1.290154", \
            "0.05385655, 0.07801893, 0.1063255, 0.1577075, 0.1974532, 0.2510284, 0.3232544, 0.4206443, 0.5519738, 0.7290903, 1.290155", \
            "0.05391897, 0.07803733, 0.1063291, 0.1577095, 0.197455, 0.2510268, 0.3232549, 0.4206381, 0.5519753, 0.7290817, 1.290154", \
            "0.05520119, 0.07837386, 0.1064079, 0.1577145, 0.197456, 0.2510273, 0.3232542, 0.4206429, 0.551968, 0.7290902, 1.290137", \
            "0.0636108, 0.0844432, 0.1102014, 0.1588646, 0.1976556, 0.2510413, 0.3232542, 0.4206438, 0.5519697, 0.7290886, 1.290141", \
            "0.08201789, 0.1030189, 0.126317, 0.1702316, 0.2061506, 0.2561118, 0.3253026, 0.4207744, 0.5519737, 0.7290843, 1.290148", \
            "0.09618138, 0.1177709, 0.1420158, 0.1841851, 0.2178117, 0.265335, 0.331894, 0.424494, 0.552608, 0.7290898, 1.290154", \
            "0.1145939, 0.1373397, 0.1624016, 0.2058485, 0.2383755, 0.2825142, 0.3455217, 0.4343294, 0.5584022, 0.7305168, 1.290146", \
            "0.1379996, 0.162733, 0.1893761, 0.2344839, 0.2679267, 0.3120414, 0.3707092, 0.4543804, 0.5729908, 0.7393293, 1.290135", \
            "0.1667528, 0.1945087, 0.2238278, 0.2721116, 0.3070831, 0.3525071, 0.4120785, 0.4908592, 0.6021958, 0.7607481, 1.294721", \
            "0.2002562, 0.2319748, 0.2651534, 0.3185423, 0.3562497, 0.4042771, 0.4660965, 0.5466875, 0.6528612, 0.8015262, 1.313657");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01386688, 0.01886884, 0.02462393, 0.03500473, 0.04301551, 0.05386201, 0.06848114, 0.08821813, 0.1149164, 0.150867, 0.2651072", \
            "0.01424384, 0.01884396, 0.0244137, 0.03488328, 0.04295132, 0.05382164, 0.06845032, 0.08821358, 0.1149062, 0.1509278, 0.2650993", \
            "0.01829529, 0.02191522, 0.02659389, 0.03578766, 0.04328709, 0.05379385, 0.06840256, 0.08820393, 0.1149021, 0.150863, 0.2650629", \
            "0.02574408, 0.03042831, 0.03515106, 0.04268771, 0.04890521, 0.05789764, 0.07076666, 0.08904405, 0.1149052, 0.1509011, 0.2650917", \
            "0.03730151, 0.04368651, 0.05003294, 0.05979224, 0.06636276, 0.07436795, 0.08462577, 0.09982162, 0.1220986, 0.1542822, 0.2651024", \
            "0.05480981, 0.0637446, 0.07249558, 0.08573584, 0.0945487, 0.1051456, 0.117869, 0.1331216, 0.1514756, 0.177594, 0.2737757", \
            "0.0669549, 0.07764254, 0.08803939, 0.1036527, 0.1139688, 0.1263337, 0.1410844, 0.1586586, 0.1795921, 0.204563, 0.2907316", \
            "0.08185498, 0.0946669, 0.1070612, 0.1255402, 0.1376767, 0.1521494, 0.1693373, 0.1896959, 0.2138167, 0.2424132, 0.3220607", \
            "0.1004647, 0.1158972, 0.1307455, 0.1527481, 0.167116, 0.1841715, 0.2043297, 0.2281008, 0.2561129, 0.2891518, 0.3745366", \
            "0.1237783, 0.1424561, 0.1603363, 0.1866783, 0.2037846, 0.2240107, 0.2478109, 0.2757404, 0.3084969, 0.3469394, 0.4453481", \
            "0.1522376, 0.1748328, 0.1963672, 0.2279219, 0.2483146, 0.272333, 0.3004805, 0.333371, 0.3717726, 0.4166252, 0.5305924");
        }
      }
    }
  }
}

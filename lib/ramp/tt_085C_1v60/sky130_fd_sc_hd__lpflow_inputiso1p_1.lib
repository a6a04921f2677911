/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso1p_1__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.01410853;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.005362705;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.006718895;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.005442057;
    }
    cell_leakage_power : 0.007908046;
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
      capacitance : 0.001299028;
      rise_capacitance : 0.001291471;
      fall_capacitance : 0.001306584;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001286469;
      rise_capacitance : 0.001290618;
      fall_capacitance : 0.001282319;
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
            "0.06976792, 0.08289006, 0.09901395, 0.1298643, 0.1549506, 0.1901593, 0.2397001, 0.3095019, 0.4080307, 0.5470262, 1.0205", \
            "0.07619793, 0.08929694, 0.1054187, 0.1363003, 0.1614108, 0.1966389, 0.2461912, 0.3160181, 0.4145111, 0.5535205, 1.027044", \
            "0.0853306, 0.09835182, 0.1144296, 0.1453258, 0.1704713, 0.205743, 0.25534, 0.3252015, 0.4237319, 0.5627882, 1.036318", \
            "0.1021572, 0.1150828, 0.1311067, 0.1620077, 0.1871966, 0.2225346, 0.2722069, 0.3421358, 0.4407059, 0.5797692, 1.053063", \
            "0.1288233, 0.1420515, 0.1581568, 0.1890113, 0.2141941, 0.2495599, 0.2992906, 0.3693011, 0.4679636, 0.6071222, 1.080719", \
            "0.1636317, 0.1775512, 0.1939897, 0.2250734, 0.2503663, 0.2858255, 0.335528, 0.4055448, 0.5042453, 0.6434507, 1.117142", \
            "0.1846735, 0.1992783, 0.2160356, 0.2471968, 0.2724374, 0.3078939, 0.3577986, 0.4278448, 0.5265271, 0.6657356, 1.139448", \
            "0.2075017, 0.2231792, 0.2404785, 0.2718637, 0.2970724, 0.332451, 0.3822712, 0.4524787, 0.5512953, 0.6904741, 1.164177", \
            "0.2319104, 0.2492322, 0.2674552, 0.299333, 0.3245592, 0.3598626, 0.4095811, 0.479693, 0.5785792, 0.717985, 1.191629", \
            "0.2569477, 0.2765359, 0.2963079, 0.3291742, 0.3545404, 0.389797, 0.4393974, 0.5093894, 0.6081647, 0.7475537, 1.221445", \
            "0.2804166, 0.3027671, 0.3248406, 0.3595329, 0.3852928, 0.4206119, 0.4700963, 0.5399401, 0.6385845, 0.7778557, 1.25199");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2432742, 0.2614829, 0.2805513, 0.3108856, 0.3320932, 0.358903, 0.3932083, 0.4378749, 0.497073, 0.5774593, 0.8435553", \
            "0.24567, 0.2638655, 0.282934, 0.313275, 0.3344836, 0.3612912, 0.3955877, 0.4402095, 0.4994567, 0.5797828, 0.8460204", \
            "0.2518022, 0.2699626, 0.2890076, 0.3193295, 0.3405328, 0.3673376, 0.4016326, 0.4462517, 0.5054836, 0.585786, 0.8519194", \
            "0.2663467, 0.2844862, 0.3035068, 0.3337981, 0.3549896, 0.3817876, 0.4160804, 0.4607015, 0.5199366, 0.6002415, 0.8663491", \
            "0.2971707, 0.3152974, 0.3342945, 0.36455, 0.3857272, 0.4125194, 0.4468137, 0.491443, 0.5506907, 0.6310091, 0.8971527", \
            "0.3570764, 0.3751565, 0.3941052, 0.4243125, 0.4454792, 0.4722735, 0.5065827, 0.5512355, 0.6105111, 0.6908606, 0.9570728", \
            "0.4055069, 0.4235671, 0.4425065, 0.4727184, 0.493896, 0.5207086, 0.5550422, 0.5997216, 0.6590227, 0.7393936, 1.005641", \
            "0.4665815, 0.4854102, 0.504941, 0.5356478, 0.5570291, 0.5840154, 0.618493, 0.6632833, 0.7226614, 0.8030786, 1.069353", \
            "0.5389387, 0.5589591, 0.5794804, 0.6116299, 0.6338949, 0.6618556, 0.6972787, 0.7427127, 0.8024773, 0.8830775, 1.149377", \
            "0.6243572, 0.6461119, 0.6681008, 0.7019202, 0.7250427, 0.7538509, 0.7901738, 0.8367703, 0.8978874, 0.9797046, 1.24644", \
            "0.7222642, 0.7460952, 0.7700432, 0.8062722, 0.8306085, 0.860592, 0.8980212, 0.9455867, 1.007423, 1.089917, 1.359272");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02729931, 0.0427454, 0.06377058, 0.106492, 0.1420913, 0.1924862, 0.2637204, 0.3643363, 0.5064134, 0.7070546, 1.390439", \
            "0.02730225, 0.04275105, 0.06377453, 0.1064921, 0.1420911, 0.1924888, 0.2637228, 0.3643371, 0.5064188, 0.7070499, 1.390451", \
            "0.0273257, 0.04277592, 0.0637908, 0.106496, 0.1420931, 0.1924891, 0.2637228, 0.3643366, 0.5064189, 0.7070536, 1.39045", \
            "0.0275006, 0.0428889, 0.06385115, 0.1065147, 0.1420981, 0.1924891, 0.2637231, 0.3643374, 0.5064145, 0.7070481, 1.390447", \
            "0.02939766, 0.04419978, 0.06463307, 0.1067821, 0.1421971, 0.1925149, 0.2637275, 0.3643363, 0.5064186, 0.7070458, 1.390445", \
            "0.03318365, 0.0471145, 0.06679812, 0.1082404, 0.1432478, 0.1932137, 0.2641566, 0.3645294, 0.5064285, 0.7070508, 1.390451", \
            "0.03642631, 0.0496458, 0.06856347, 0.1091515, 0.1439963, 0.1938191, 0.2646199, 0.3649401, 0.5067619, 0.7071055, 1.390451", \
            "0.04083564, 0.05334008, 0.07126328, 0.1106003, 0.1448936, 0.1944272, 0.2651889, 0.3654039, 0.5071835, 0.7075299, 1.390446", \
            "0.04666252, 0.05867052, 0.07543714, 0.1129983, 0.1464524, 0.1953158, 0.2656799, 0.3659511, 0.5076651, 0.7079722, 1.390704", \
            "0.05404099, 0.06607567, 0.08174155, 0.1169796, 0.1491502, 0.1969342, 0.2665298, 0.3663546, 0.508167, 0.7084846, 1.39115", \
            "0.06287126, 0.07563478, 0.09061939, 0.1232941, 0.1536841, 0.1998023, 0.2681211, 0.367146, 0.5085725, 0.7089871, 1.391653");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.04883996, 0.06068447, 0.07401432, 0.09738619, 0.1153119, 0.1397111, 0.1734652, 0.220946, 0.2887231, 0.3863446, 0.7293574", \
            "0.04884011, 0.06068458, 0.07401461, 0.0973853, 0.1153139, 0.1397171, 0.173469, 0.2209466, 0.2887123, 0.3863292, 0.7293576", \
            "0.04883984, 0.06068492, 0.0740165, 0.09739111, 0.1153158, 0.1397129, 0.1734704, 0.2209439, 0.2887251, 0.3863314, 0.7293577", \
            "0.04883973, 0.06068644, 0.0740221, 0.09740458, 0.1153301, 0.1397321, 0.1734789, 0.2209501, 0.2887184, 0.3863324, 0.7293353", \
            "0.04884146, 0.06069619, 0.07404865, 0.09744614, 0.1153742, 0.1397701, 0.1735081, 0.2209713, 0.2887449, 0.3863555, 0.7293257", \
            "0.04888495, 0.0607817, 0.0741674, 0.09758195, 0.1155031, 0.13988, 0.1735902, 0.2210254, 0.2887765, 0.3863529, 0.72934", \
            "0.0493521, 0.0611969, 0.07453715, 0.09788667, 0.115763, 0.1400891, 0.1737543, 0.2211416, 0.2888376, 0.3864169, 0.7293624", \
            "0.05372377, 0.06510203, 0.07788639, 0.1004446, 0.1178353, 0.1417131, 0.1749917, 0.2220443, 0.2894594, 0.3867763, 0.7294409", \
            "0.05996793, 0.07128397, 0.08402989, 0.1066245, 0.1240417, 0.1475937, 0.1801923, 0.2262829, 0.2925305, 0.3886617, 0.7299031", \
            "0.06818982, 0.07967206, 0.09217546, 0.1140863, 0.1310687, 0.1544092, 0.1869883, 0.2331628, 0.2989036, 0.3939896, 0.7320845", \
            "0.07794719, 0.09005254, 0.10274, 0.1241612, 0.1405858, 0.1631741, 0.1948147, 0.2399157, 0.3051345, 0.4002744, 0.7364763");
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
            "0.0740514, 0.0872082, 0.1033837, 0.1343306, 0.1594801, 0.1947551, 0.2443653, 0.3142313, 0.4128242, 0.5518829, 1.025475", \
            "0.08027655, 0.0934203, 0.1095927, 0.140559, 0.165725, 0.201015, 0.2506308, 0.3205207, 0.4190758, 0.5581401, 1.031673", \
            "0.08932685, 0.1024089, 0.1185385, 0.1495029, 0.1746917, 0.2100131, 0.2596624, 0.3295807, 0.4281623, 0.5672653, 1.040899", \
            "0.1062529, 0.1192284, 0.1352951, 0.1662512, 0.1914728, 0.2268491, 0.2765651, 0.3465452, 0.445174, 0.5842863, 1.057753", \
            "0.1341636, 0.1473672, 0.1634507, 0.194355, 0.2195736, 0.2549771, 0.3047487, 0.3748029, 0.4735126, 0.6127207, 1.08643", \
            "0.1708713, 0.1846693, 0.2010734, 0.2321887, 0.257518, 0.2929868, 0.3427408, 0.4128095, 0.5115627, 0.6508206, 1.124615", \
            "0.1930787, 0.2074624, 0.2241331, 0.2553018, 0.2805802, 0.3160845, 0.3660427, 0.4361171, 0.5348606, 0.6741244, 1.147944", \
            "0.217202, 0.2324974, 0.2496206, 0.2809617, 0.3062052, 0.3416372, 0.3915173, 0.4617869, 0.5606429, 0.699895, 1.173717", \
            "0.2430364, 0.2597529, 0.2776441, 0.3093741, 0.3346186, 0.3699784, 0.4197676, 0.4899514, 0.5889087, 0.7283665, 1.202159", \
            "0.269554, 0.2883027, 0.3074892, 0.3400051, 0.3653423, 0.4006464, 0.4503272, 0.5204067, 0.6192703, 0.758744, 1.232782", \
            "0.2944097, 0.3156919, 0.3368713, 0.3708501, 0.3964719, 0.4317934, 0.48136, 0.5513065, 0.6500539, 0.7894298, 1.263753");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2606011, 0.279108, 0.2984375, 0.3290975, 0.3504786, 0.3774553, 0.4119183, 0.4567307, 0.5160519, 0.5965643, 0.8629212", \
            "0.2645039, 0.2829888, 0.3023146, 0.3329789, 0.3543609, 0.3813392, 0.4158003, 0.4605784, 0.5199755, 0.6004449, 0.8669847", \
            "0.2717156, 0.2901814, 0.3095027, 0.340176, 0.3615695, 0.3885634, 0.4230412, 0.4678354, 0.5272351, 0.6076884, 0.8741334", \
            "0.2861832, 0.3046459, 0.3239672, 0.3546491, 0.3760545, 0.4030682, 0.4375714, 0.4823956, 0.5418264, 0.6223208, 0.8888283", \
            "0.3143691, 0.3328088, 0.3521106, 0.3827756, 0.4041818, 0.4312055, 0.4657289, 0.5105785, 0.570038, 0.6505604, 0.9171007", \
            "0.367193, 0.3855408, 0.4047677, 0.4353668, 0.4567585, 0.4837861, 0.5183273, 0.5632045, 0.622695, 0.703251, 0.9698515", \
            "0.4092056, 0.4275256, 0.4467307, 0.4773168, 0.498712, 0.5257514, 0.5603121, 0.6052129, 0.6647273, 0.7453026, 1.01194", \
            "0.461394, 0.4805817, 0.5005064, 0.5317208, 0.5533614, 0.5806055, 0.6153319, 0.6603594, 0.7199608, 0.8005874, 1.067249", \
            "0.5251132, 0.5452129, 0.5660283, 0.5987069, 0.6212753, 0.6495212, 0.6852506, 0.7310121, 0.7910605, 0.8719127, 1.138646", \
            "0.6036726, 0.6249194, 0.6468379, 0.6810537, 0.7045426, 0.7337801, 0.7705437, 0.8175299, 0.8788921, 0.9609272, 1.228174", \
            "0.6975804, 0.7202433, 0.7435172, 0.7796092, 0.8042167, 0.8346616, 0.8726762, 0.9208767, 0.9832944, 1.066176, 1.335583");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02765079, 0.04309656, 0.06410581, 0.1067948, 0.1423754, 0.1927526, 0.2639678, 0.364566, 0.5066299, 0.7072529, 1.390632", \
            "0.02764873, 0.04309919, 0.06410594, 0.1067931, 0.142374, 0.192751, 0.2639672, 0.3645652, 0.5066344, 0.7072524, 1.390626", \
            "0.02764983, 0.04310817, 0.06411343, 0.1067954, 0.1423733, 0.1927501, 0.2639679, 0.3645603, 0.5066342, 0.7072571, 1.390613", \
            "0.0277235, 0.0431534, 0.06413313, 0.1067925, 0.1423663, 0.1927452, 0.263963, 0.3645606, 0.506628, 0.707255, 1.390631", \
            "0.02925978, 0.04416158, 0.0647066, 0.1069551, 0.1424231, 0.1927516, 0.26396, 0.3645547, 0.5066243, 0.7072486, 1.390629", \
            "0.03259677, 0.04675443, 0.06664188, 0.1082722, 0.1433601, 0.1933809, 0.264342, 0.3647188, 0.5066439, 0.7072549, 1.39062", \
            "0.03546105, 0.04895959, 0.06817262, 0.1090778, 0.1440641, 0.1939444, 0.2647961, 0.3651346, 0.506956, 0.7073055, 1.390626", \
            "0.03939548, 0.05217998, 0.07049852, 0.1103154, 0.1448129, 0.1944956, 0.2653308, 0.3655932, 0.5073834, 0.7077283, 1.390657", \
            "0.04466693, 0.05686667, 0.07408719, 0.1123491, 0.146132, 0.1952494, 0.2657755, 0.3661145, 0.507869, 0.7081896, 1.390901", \
            "0.05142505, 0.06344847, 0.0795472, 0.1156991, 0.1483862, 0.1965994, 0.266496, 0.3664834, 0.5083637, 0.7087062, 1.391373", \
            "0.05954419, 0.07205049, 0.08731192, 0.1210202, 0.1521372, 0.198949, 0.2677979, 0.3671544, 0.5087287, 0.7091971, 1.391893");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.04883948, 0.06068387, 0.07401078, 0.09737588, 0.1152994, 0.1397038, 0.1734613, 0.2209491, 0.2887297, 0.3863504, 0.7293357", \
            "0.04884008, 0.06068357, 0.07401221, 0.09737641, 0.1153019, 0.1397012, 0.1734653, 0.2209487, 0.2887319, 0.386345, 0.7293449", \
            "0.04883994, 0.06068439, 0.07401225, 0.09738188, 0.1153064, 0.1397061, 0.1734653, 0.2209517, 0.2887193, 0.3863532, 0.729352", \
            "0.0488398, 0.06068535, 0.07401608, 0.09739157, 0.1153168, 0.1397203, 0.1734715, 0.2209563, 0.2887352, 0.3863514, 0.7293547", \
            "0.04884034, 0.06069184, 0.07403542, 0.09742349, 0.1153475, 0.1397419, 0.1734946, 0.2209686, 0.2887419, 0.3863573, 0.7293548", \
            "0.04888099, 0.06076536, 0.07413589, 0.09753754, 0.1154523, 0.1398352, 0.1735579, 0.2210091, 0.2887472, 0.3863487, 0.7293448", \
            "0.04944109, 0.06122493, 0.07452452, 0.09784161, 0.1157097, 0.1400393, 0.1737126, 0.2211191, 0.2888336, 0.3864093, 0.7293561", \
            "0.05327415, 0.06499581, 0.07792378, 0.1005208, 0.1179125, 0.1417525, 0.175004, 0.2220482, 0.2894446, 0.3867908, 0.7294586", \
            "0.05732112, 0.06943423, 0.08285109, 0.1060217, 0.1236312, 0.1473674, 0.1800644, 0.2262238, 0.2925341, 0.3886969, 0.7298943", \
            "0.06259106, 0.07509086, 0.08881856, 0.1122816, 0.1299589, 0.1538159, 0.1866658, 0.2328778, 0.2986919, 0.3937748, 0.7319671", \
            "0.06933619, 0.08226165, 0.09632488, 0.1201037, 0.1378637, 0.1616832, 0.1942914, 0.2399537, 0.3052681, 0.4000363, 0.7358931");
        }
      }
    }
  }
}

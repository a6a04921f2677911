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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    is_isolation_cell : "true";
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
      capacitance : 0.001376575;
      rise_capacitance : 0.001425597;
      fall_capacitance : 0.001327553;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002129059;
      rise_capacitance : 0.002166673;
      fall_capacitance : 0.002091445;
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
            "0.09726654, 0.1195814, 0.1449983, 0.1901155, 0.2245503, 0.2706451, 0.3324856, 0.4155772, 0.5274765, 0.6781407, 1.155415", \
            "0.1033871, 0.1256363, 0.1510278, 0.1961795, 0.2306594, 0.276814, 0.3387189, 0.4219005, 0.5338235, 0.6845616, 1.161709", \
            "0.112013, 0.1340903, 0.1593824, 0.2045155, 0.2390404, 0.2852751, 0.347286, 0.430593, 0.5426525, 0.693552, 1.170985", \
            "0.1274485, 0.1493418, 0.1745322, 0.2196375, 0.2542056, 0.3005294, 0.3626693, 0.4461218, 0.5583207, 0.7093224, 1.186648", \
            "0.1510954, 0.1727745, 0.1978026, 0.2427771, 0.2773201, 0.3236622, 0.385871, 0.4694462, 0.5818105, 0.7330138, 1.210987", \
            "0.1816901, 0.2032814, 0.2282424, 0.2732029, 0.3076389, 0.353894, 0.4160629, 0.4996515, 0.6120839, 0.7633966, 1.241634", \
            "0.2002, 0.2217065, 0.2465338, 0.2913084, 0.3257977, 0.3721494, 0.4342559, 0.5178025, 0.6302236, 0.7815551, 1.259896", \
            "0.2202611, 0.241762, 0.2664606, 0.3110345, 0.3454161, 0.3916602, 0.4538661, 0.5374782, 0.6498495, 0.8011662, 1.279561", \
            "0.2416441, 0.2633105, 0.2879147, 0.3322601, 0.3665107, 0.4126266, 0.4747106, 0.5582926, 0.6708245, 0.8221074, 1.300488", \
            "0.2632647, 0.2854611, 0.3100891, 0.3541964, 0.388285, 0.4342393, 0.4961707, 0.5796137, 0.6920181, 0.8434357, 1.321848", \
            "0.2826218, 0.3060225, 0.3309731, 0.3749241, 0.408823, 0.454578, 0.5163201, 0.5995872, 0.7118356, 0.8631184, 1.341706");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.1314267, 0.1409892, 0.1504091, 0.1650112, 0.1750899, 0.1877229, 0.2037106, 0.2242007, 0.2506417, 0.2858537, 0.3947092", \
            "0.13713, 0.146702, 0.1561344, 0.1707567, 0.1808488, 0.1935021, 0.209519, 0.2300405, 0.2566852, 0.2917416, 0.4005721", \
            "0.1465514, 0.156105, 0.1655299, 0.1801509, 0.1902468, 0.2029055, 0.2189317, 0.2394681, 0.2661433, 0.3012416, 0.4104804", \
            "0.1654992, 0.1750235, 0.1844338, 0.1990513, 0.2091508, 0.2218164, 0.237852, 0.2584026, 0.2850974, 0.3202295, 0.4296106", \
            "0.2025698, 0.2120626, 0.2214665, 0.2361043, 0.246225, 0.2589165, 0.2749804, 0.2955598, 0.3222839, 0.3574556, 0.4669821", \
            "0.2701769, 0.279839, 0.2893744, 0.3041826, 0.3144007, 0.3271901, 0.3433464, 0.3640061, 0.3907925, 0.4260084, 0.5355854", \
            "0.3175066, 0.327936, 0.3380905, 0.3536447, 0.3642489, 0.377357, 0.3937555, 0.4145865, 0.441481, 0.4767506, 0.5863617", \
            "0.3733035, 0.3846763, 0.3956078, 0.4121151, 0.423251, 0.4369607, 0.4539953, 0.4754444, 0.5028722, 0.5384077, 0.6480729", \
            "0.4399087, 0.4524829, 0.4644527, 0.482245, 0.4940715, 0.5084869, 0.526215, 0.548304, 0.5762859, 0.6124053, 0.7229175", \
            "0.5194149, 0.5334289, 0.5467026, 0.5662043, 0.5789686, 0.5943248, 0.6129692, 0.6359181, 0.6646464, 0.7013263, 0.8124381", \
            "0.6119678, 0.6275943, 0.6423663, 0.6639432, 0.677917, 0.6945152, 0.7143623, 0.7384328, 0.7681593, 0.805636, 0.917492");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06419424, 0.09248045, 0.1256068, 0.1857311, 0.2322347, 0.2949156, 0.3794172, 0.4933581, 0.6470081, 0.8542276, 1.510635", \
            "0.06419502, 0.0924809, 0.1256066, 0.1857311, 0.232233, 0.2949153, 0.3794156, 0.493361, 0.6470119, 0.8542285, 1.51064", \
            "0.06419823, 0.09248127, 0.1256073, 0.1857297, 0.2322344, 0.2949155, 0.3794143, 0.493356, 0.6470101, 0.8542233, 1.510649", \
            "0.06421573, 0.09248472, 0.1256071, 0.185729, 0.2322325, 0.2949151, 0.379417, 0.4933598, 0.6470088, 0.8542271, 1.510643", \
            "0.06476788, 0.09275757, 0.125692, 0.1857337, 0.2322347, 0.2949153, 0.3794134, 0.4933574, 0.6470105, 0.8542279, 1.51065", \
            "0.06597424, 0.0936424, 0.1265272, 0.1863051, 0.2326662, 0.2952058, 0.3795559, 0.4933624, 0.6470077, 0.854229, 1.510646", \
            "0.06715973, 0.09431325, 0.1268832, 0.1867386, 0.2330526, 0.2955567, 0.3798917, 0.493656, 0.6471178, 0.8542241, 1.510637", \
            "0.06912979, 0.09549154, 0.1275656, 0.1870243, 0.2333798, 0.2959679, 0.380271, 0.4940113, 0.6474583, 0.8544618, 1.510635", \
            "0.07242024, 0.09757732, 0.1288269, 0.1876104, 0.2337541, 0.2962448, 0.3806952, 0.4944233, 0.64784, 0.8548255, 1.510752", \
            "0.07764415, 0.1012454, 0.1311641, 0.1887335, 0.234463, 0.2966952, 0.3809633, 0.4947803, 0.6482865, 0.8552319, 1.511121", \
            "0.08508737, 0.107187, 0.135313, 0.190864, 0.2358148, 0.297517, 0.3814927, 0.495163, 0.6486401, 0.8557088, 1.511527");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.03052689, 0.0372536, 0.044652, 0.05746751, 0.06711463, 0.07999055, 0.09729854, 0.1207896, 0.1528697, 0.1967865, 0.3391908", \
            "0.03052724, 0.0372525, 0.04464943, 0.05746535, 0.06711641, 0.0799861, 0.09729641, 0.120774, 0.1528415, 0.1967835, 0.3391745", \
            "0.03053533, 0.03726001, 0.04465926, 0.05746915, 0.06712443, 0.07998957, 0.09729663, 0.1207884, 0.1528667, 0.1968196, 0.3391362", \
            "0.03057202, 0.03730568, 0.0447007, 0.05750527, 0.06714311, 0.08000914, 0.09731104, 0.1207936, 0.1528717, 0.1968329, 0.3391656", \
            "0.03070547, 0.03745496, 0.04484384, 0.05761528, 0.06723261, 0.08006829, 0.09735372, 0.1208219, 0.1528557, 0.1968392, 0.3391955", \
            "0.03279666, 0.03916444, 0.04622307, 0.0586405, 0.0680802, 0.08073921, 0.09787054, 0.1211953, 0.1531249, 0.1969479, 0.3392299", \
            "0.03695933, 0.04327161, 0.05018482, 0.06213771, 0.07120664, 0.08341897, 0.1000389, 0.12282, 0.1542556, 0.1976943, 0.339432", \
            "0.04218896, 0.04852509, 0.05532996, 0.06711665, 0.07607119, 0.0881164, 0.1044766, 0.1267631, 0.1575238, 0.2001557, 0.3402364", \
            "0.04877945, 0.05531591, 0.06211229, 0.07364193, 0.08233812, 0.09404952, 0.1099724, 0.1318374, 0.1621723, 0.204217, 0.342639", \
            "0.05684235, 0.06378395, 0.07077474, 0.08220562, 0.09066868, 0.1019891, 0.1173569, 0.1385118, 0.1679245, 0.2089875, 0.3460067", \
            "0.06623266, 0.07372877, 0.08113183, 0.09279512, 0.1011552, 0.1121481, 0.1269544, 0.1472784, 0.1756013, 0.215403, 0.349782");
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
            "0.07604987, 0.09782686, 0.1226881, 0.1671449, 0.2012767, 0.2471188, 0.3087662, 0.3917402, 0.5034805, 0.6540337, 1.131506", \
            "0.08164561, 0.10349, 0.128543, 0.1733344, 0.20767, 0.2537272, 0.3155902, 0.3987869, 0.510762, 0.6615801, 1.138727", \
            "0.09054666, 0.1122426, 0.137256, 0.1821333, 0.2165746, 0.2627734, 0.3248019, 0.4081737, 0.5203339, 0.6713484, 1.149026", \
            "0.1067709, 0.1283073, 0.1531821, 0.19795, 0.2323877, 0.2786335, 0.3407632, 0.4242816, 0.5366178, 0.6878198, 1.165839", \
            "0.1354826, 0.1580394, 0.1828892, 0.2275159, 0.2618727, 0.3080545, 0.3701593, 0.4537107, 0.5661377, 0.7174788, 1.19585", \
            "0.1767214, 0.2053204, 0.2348085, 0.2820921, 0.3164943, 0.3626654, 0.4247367, 0.5082507, 0.6206736, 0.7720601, 1.250681", \
            "0.2042291, 0.2370468, 0.2702452, 0.3229928, 0.3598949, 0.4063684, 0.4685081, 0.5520566, 0.6644904, 0.8158829, 1.294579", \
            "0.2363393, 0.2747709, 0.3128725, 0.3722183, 0.4131367, 0.4641085, 0.5276778, 0.6113696, 0.7238882, 0.8753313, 1.354102", \
            "0.2742243, 0.3198452, 0.3644656, 0.4325577, 0.4787135, 0.5355332, 0.6057383, 0.6928233, 0.8055984, 0.9571979, 1.43613", \
            "0.319523, 0.3737108, 0.4265393, 0.5061023, 0.559146, 0.6236081, 0.7022476, 0.7987343, 0.917985, 1.070075, 1.549419", \
            "0.3736151, 0.437179, 0.4993978, 0.5928725, 0.6546053, 0.7287709, 0.8180775, 0.9262367, 1.0582, 1.220624, 1.701507");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02227892, 0.02761991, 0.03359415, 0.04409171, 0.05205783, 0.06268354, 0.0768924, 0.09591588, 0.1215099, 0.1558991, 0.2650497", \
            "0.02852012, 0.03382112, 0.03979639, 0.05031285, 0.05829548, 0.06894327, 0.0831824, 0.1022667, 0.1278877, 0.1623262, 0.2710462", \
            "0.03790157, 0.04307152, 0.04893399, 0.05941446, 0.06739893, 0.07805607, 0.09230925, 0.1114132, 0.1370623, 0.1715491, 0.2804276", \
            "0.05140954, 0.05856861, 0.06573433, 0.07672999, 0.08461897, 0.0952356, 0.1094769, 0.1285819, 0.154243, 0.1887487, 0.2977457", \
            "0.0689222, 0.07900955, 0.08911351, 0.1045989, 0.1149379, 0.1273747, 0.1422243, 0.161222, 0.1868318, 0.2213103, 0.3303119", \
            "0.08998866, 0.1042415, 0.1185543, 0.1404797, 0.1550913, 0.1726087, 0.1934509, 0.2180892, 0.2470772, 0.2818441, 0.3906128", \
            "0.1016529, 0.1186788, 0.1357915, 0.1620141, 0.1794753, 0.2003961, 0.2252484, 0.2545671, 0.2889862, 0.3292439, 0.4390448", \
            "0.1132434, 0.133581, 0.1540368, 0.1853853, 0.2062508, 0.2312334, 0.260874, 0.2957861, 0.3366851, 0.384418, 0.5048582", \
            "0.1241112, 0.1484682, 0.1729845, 0.2105549, 0.2355574, 0.2654684, 0.3009235, 0.3426318, 0.3914093, 0.4482126, 0.5906807", \
            "0.1329254, 0.1621485, 0.1915937, 0.2367353, 0.2667686, 0.3026841, 0.3452203, 0.3952, 0.45356, 0.5214042, 0.6909512", \
            "0.1375982, 0.172523, 0.2077672, 0.2618468, 0.2978357, 0.3408611, 0.3917939, 0.4515871, 0.5213169, 0.6022415, 0.8038886");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06420378, 0.09249031, 0.1256112, 0.1857311, 0.2322334, 0.2949152, 0.379417, 0.4933592, 0.6470115, 0.8542294, 1.51065", \
            "0.06422179, 0.09249498, 0.1256122, 0.1857312, 0.2322347, 0.2949123, 0.379417, 0.4933586, 0.6470105, 0.85422, 1.510646", \
            "0.06425944, 0.09250504, 0.1256146, 0.1857306, 0.2322342, 0.2949121, 0.3794172, 0.4933609, 0.6470123, 0.8542277, 1.51065", \
            "0.06474098, 0.09264243, 0.1256465, 0.185734, 0.232235, 0.2949137, 0.3794174, 0.4933568, 0.647006, 0.8542254, 1.510642", \
            "0.07222683, 0.09727391, 0.127957, 0.1859888, 0.232272, 0.2949157, 0.3794144, 0.4933556, 0.6470112, 0.8542213, 1.510647", \
            "0.09289787, 0.116612, 0.1432893, 0.1959459, 0.2386678, 0.2979527, 0.3799565, 0.493366, 0.6470103, 0.8542299, 1.510633", \
            "0.1086061, 0.1333034, 0.1609552, 0.2095212, 0.2498049, 0.3063768, 0.3853566, 0.4950709, 0.6470247, 0.8542203, 1.510647", \
            "0.1293965, 0.1552496, 0.183846, 0.2332693, 0.2701388, 0.3230879, 0.3981329, 0.5035225, 0.6504831, 0.8542915, 1.510634", \
            "0.1565086, 0.1842508, 0.2144005, 0.2657071, 0.303721, 0.3532735, 0.4229829, 0.5226738, 0.6634316, 0.8604135, 1.510637", \
            "0.1907213, 0.22144, 0.2541656, 0.3085995, 0.3482558, 0.3998147, 0.4670607, 0.5590971, 0.6917062, 0.8798783, 1.511834", \
            "0.2313477, 0.2662777, 0.3029148, 0.3623751, 0.4047396, 0.4589884, 0.5290139, 0.6201919, 0.7427839, 0.9197747, 1.526645");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01792016, 0.0242152, 0.03151139, 0.04471416, 0.05492593, 0.06871366, 0.08733708, 0.1124483, 0.1463974, 0.1921722, 0.3373404", \
            "0.0176358, 0.02394739, 0.03135887, 0.04464723, 0.0548922, 0.068697, 0.08732298, 0.1124585, 0.1463857, 0.1921738, 0.3373084", \
            "0.02011836, 0.02541521, 0.03200058, 0.04459449, 0.05475903, 0.06862626, 0.08728664, 0.112428, 0.1463899, 0.1921545, 0.3373408", \
            "0.02805057, 0.03315134, 0.03837633, 0.04887023, 0.05765391, 0.07009557, 0.08769252, 0.1123736, 0.1463481, 0.1921802, 0.3372641", \
            "0.04066032, 0.04753187, 0.05440037, 0.06501252, 0.07218498, 0.08217261, 0.09685413, 0.1182386, 0.1488952, 0.1925864, 0.337337", \
            "0.06014386, 0.06965149, 0.07900278, 0.09322751, 0.1027366, 0.1142317, 0.1280859, 0.1451835, 0.1701684, 0.2072595, 0.3393329", \
            "0.07388342, 0.085208, 0.09625599, 0.1129182, 0.1239859, 0.1372978, 0.1532528, 0.172334, 0.1953731, 0.2281027, 0.3492916", \
            "0.09092387, 0.1044751, 0.1175891, 0.1372006, 0.1501302, 0.165612, 0.1840741, 0.2060554, 0.2322391, 0.2634186, 0.3717604", \
            "0.112409, 0.1287459, 0.1444343, 0.1676903, 0.1829116, 0.2010364, 0.2225478, 0.2480349, 0.2782237, 0.3140302, 0.4136033", \
            "0.1395208, 0.1593731, 0.1782943, 0.2060994, 0.2241562, 0.2455365, 0.2707739, 0.3005173, 0.3355747, 0.3769169, 0.4837674", \
            "0.1727608, 0.1969435, 0.2198437, 0.2532148, 0.2747219, 0.3000396, 0.329745, 0.3645652, 0.4053922, 0.4533225, 0.5762237");
        }
      }
    }
  }
}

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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    is_isolation_cell : "true";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.007881702;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.007525931;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008221006;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.007738536;
    }
    cell_leakage_power : 0.007841794;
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
      capacitance : 0.001339986;
      rise_capacitance : 0.001421849;
      fall_capacitance : 0.001258122;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.00134365;
      rise_capacitance : 0.001394744;
      fall_capacitance : 0.001292557;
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
            "0.07133561, 0.08559299, 0.1032735, 0.1372434, 0.1648905, 0.2036901, 0.258274, 0.3351898, 0.443643, 0.5968238, 1.118567", \
            "0.07767638, 0.0919054, 0.1095811, 0.1435854, 0.1712617, 0.2100895, 0.2647045, 0.341655, 0.4501893, 0.6033511, 1.124937", \
            "0.0866763, 0.1008157, 0.1184383, 0.1524564, 0.1801711, 0.2190498, 0.2737171, 0.3507175, 0.459306, 0.6125477, 1.1343", \
            "0.103199, 0.117231, 0.1347915, 0.168813, 0.1965758, 0.2355284, 0.2902806, 0.3673613, 0.4760039, 0.6292646, 1.150835", \
            "0.1289271, 0.1432308, 0.160836, 0.1947926, 0.2225498, 0.2615338, 0.3163523, 0.3935226, 0.502269, 0.6556396, 1.177576", \
            "0.1619664, 0.1768174, 0.1946792, 0.2288307, 0.2567089, 0.2957518, 0.3505439, 0.4277294, 0.5365241, 0.6899576, 1.212017", \
            "0.1816223, 0.1970321, 0.2151258, 0.2492846, 0.2770954, 0.3161894, 0.3712008, 0.4483663, 0.5571495, 0.7105913, 1.232688", \
            "0.2026101, 0.2188985, 0.2374053, 0.2716789, 0.299431, 0.3384393, 0.3933744, 0.4707808, 0.5796369, 0.7330586, 1.255163", \
            "0.2244937, 0.2421798, 0.2614079, 0.2959957, 0.3237163, 0.3626308, 0.417464, 0.4947727, 0.6037908, 0.7573749, 1.279436", \
            "0.2459376, 0.2656985, 0.2861735, 0.3214535, 0.3492175, 0.3880438, 0.442751, 0.5199409, 0.628851, 0.7825153, 1.304769", \
            "0.2643672, 0.2867953, 0.3092649, 0.3459025, 0.373884, 0.4126762, 0.4672417, 0.5442847, 0.6530625, 0.8066085, 1.329161");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2462499, 0.2643409, 0.2831464, 0.312896, 0.3336033, 0.3596916, 0.3929239, 0.4359413, 0.492889, 0.5690405, 0.8220931", \
            "0.2485363, 0.2666128, 0.2854188, 0.3151767, 0.3358905, 0.3619852, 0.3952386, 0.4383062, 0.4951972, 0.5719318, 0.8245113", \
            "0.2547536, 0.2727916, 0.2915723, 0.3213099, 0.3420185, 0.3681119, 0.4013664, 0.4444392, 0.5013423, 0.5781257, 0.8312114", \
            "0.2696773, 0.287693, 0.3064477, 0.3361547, 0.3568518, 0.3829382, 0.4161918, 0.4592689, 0.516182, 0.5929856, 0.846217", \
            "0.3013779, 0.3193809, 0.3381132, 0.3677875, 0.3884721, 0.414554, 0.4478092, 0.4908942, 0.5478199, 0.6246419, 0.8779593", \
            "0.3630092, 0.3809682, 0.3996558, 0.429287, 0.4499634, 0.4760485, 0.5093184, 0.5524256, 0.6093771, 0.6862271, 0.9396219", \
            "0.4129997, 0.430935, 0.4496089, 0.4792387, 0.4999234, 0.5260238, 0.5593154, 0.6024458, 0.6594204, 0.736292, 0.9897264", \
            "0.4774622, 0.4960954, 0.5151808, 0.5451625, 0.5659983, 0.5922326, 0.6256379, 0.6688603, 0.7259017, 0.8028141, 1.056274", \
            "0.554704, 0.5747101, 0.5949891, 0.6264811, 0.6481799, 0.6753353, 0.7095078, 0.7532591, 0.8106311, 0.8877121, 1.141211", \
            "0.6467549, 0.6686611, 0.6905862, 0.7239316, 0.7465491, 0.7746036, 0.8098261, 0.8548074, 0.9135257, 0.9916468, 1.245531", \
            "0.753499, 0.7776277, 0.8016673, 0.8376884, 0.8616511, 0.8909795, 0.9273859, 0.9734089, 1.032923, 1.111914, 1.368254");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02898913, 0.04600964, 0.06914591, 0.1160041, 0.1549742, 0.2100961, 0.2879806, 0.3979685, 0.5532905, 0.7726324, 1.519722", \
            "0.02899361, 0.04601639, 0.06914898, 0.1160038, 0.1549726, 0.2100968, 0.2879806, 0.3979702, 0.5532971, 0.7726302, 1.519716", \
            "0.02901513, 0.04603924, 0.06916236, 0.1160077, 0.1549753, 0.2100969, 0.287978, 0.3979732, 0.5532972, 0.7726277, 1.519707", \
            "0.02917899, 0.04613879, 0.0692121, 0.1160203, 0.1549778, 0.210097, 0.2879798, 0.3979691, 0.5532957, 0.7726221, 1.519723", \
            "0.03093529, 0.04733082, 0.06990746, 0.1162348, 0.155051, 0.2101134, 0.2879827, 0.3979737, 0.5532963, 0.7726243, 1.519722", \
            "0.03425323, 0.04986504, 0.07179707, 0.1175475, 0.1560068, 0.2107599, 0.2883764, 0.3981193, 0.5532983, 0.7726325, 1.519723", \
            "0.03712737, 0.05203599, 0.0732691, 0.1183137, 0.1567158, 0.211322, 0.288834, 0.3985422, 0.5535957, 0.7726451, 1.51972", \
            "0.04113389, 0.05523303, 0.07552589, 0.119472, 0.1573901, 0.2118743, 0.289377, 0.3990123, 0.5540332, 0.7730596, 1.519722", \
            "0.04659624, 0.05995757, 0.07905273, 0.1214037, 0.1586122, 0.2125474, 0.2898158, 0.3995547, 0.5545223, 0.7735234, 1.519884", \
            "0.05373441, 0.06672055, 0.08451469, 0.124637, 0.160745, 0.2137941, 0.290461, 0.3999193, 0.5550809, 0.7740442, 1.520363", \
            "0.06244844, 0.07573943, 0.09245599, 0.1298787, 0.1643675, 0.2160167, 0.2916637, 0.4005314, 0.5554171, 0.7745991, 1.520868");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.04914045, 0.06051075, 0.07332708, 0.09581498, 0.1130199, 0.1363755, 0.1685542, 0.2136509, 0.2778605, 0.3702493, 0.6953748", \
            "0.04914059, 0.06051108, 0.07332924, 0.09581573, 0.113023, 0.1363733, 0.1685542, 0.2136546, 0.2778689, 0.3702674, 0.6953669", \
            "0.04914056, 0.06051156, 0.07333141, 0.09581995, 0.1130282, 0.1363784, 0.168557, 0.2136578, 0.2778637, 0.3702665, 0.6953699", \
            "0.04914075, 0.06051323, 0.07333626, 0.09583154, 0.1130389, 0.1363863, 0.1685645, 0.2136636, 0.2778717, 0.3702693, 0.695364", \
            "0.04914222, 0.06052354, 0.07336309, 0.09587269, 0.1130801, 0.1364257, 0.1685915, 0.2136807, 0.2778852, 0.3702677, 0.6953357", \
            "0.04918205, 0.0606042, 0.07347659, 0.09600261, 0.1132045, 0.136527, 0.1686669, 0.2137325, 0.2779119, 0.3702735, 0.6953673", \
            "0.0495182, 0.0609189, 0.07376466, 0.09624391, 0.1134093, 0.1366939, 0.1687985, 0.2138243, 0.2779718, 0.3703175, 0.6953867", \
            "0.0536177, 0.0643516, 0.07656777, 0.09825071, 0.1150283, 0.13798, 0.1697847, 0.2145446, 0.2784647, 0.3706343, 0.6954646", \
            "0.06033291, 0.07109917, 0.08317068, 0.104646, 0.1211424, 0.1435401, 0.1745535, 0.2183405, 0.2811518, 0.3722886, 0.6959035", \
            "0.06894635, 0.08000446, 0.09189003, 0.1126154, 0.1287026, 0.1508374, 0.1817418, 0.2254066, 0.2875393, 0.3774938, 0.6978225", \
            "0.07909448, 0.0908652, 0.1030689, 0.123393, 0.1388959, 0.1602069, 0.1900839, 0.2326781, 0.2942757, 0.38404, 0.7022728");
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
            "0.07618017, 0.09047871, 0.1082132, 0.1422837, 0.1699979, 0.2088686, 0.2635247, 0.3405087, 0.4490225, 0.6022456, 1.124098", \
            "0.0823722, 0.09665545, 0.1143854, 0.1484782, 0.176212, 0.2151047, 0.269787, 0.3468046, 0.4554023, 0.6086177, 1.130183", \
            "0.09137243, 0.1055877, 0.1232667, 0.1573532, 0.1851108, 0.2240391, 0.2787603, 0.3558153, 0.4644566, 0.6177424, 1.139556", \
            "0.108188, 0.1222846, 0.1398914, 0.1739645, 0.2017571, 0.2407465, 0.2955414, 0.3726697, 0.4813696, 0.6346888, 1.156437", \
            "0.1357935, 0.1500805, 0.1676702, 0.2016802, 0.2294708, 0.2684915, 0.3233495, 0.4005627, 0.509357, 0.6627765, 1.184852", \
            "0.1719253, 0.1866972, 0.2045515, 0.2387496, 0.2666711, 0.3056957, 0.3605394, 0.4377763, 0.546622, 0.7001057, 1.222273", \
            "0.1937089, 0.2089615, 0.2270096, 0.261204, 0.2890554, 0.3281954, 0.3832182, 0.4604348, 0.5692759, 0.7227759, 1.244979", \
            "0.2173056, 0.2333062, 0.2517002, 0.2859784, 0.313775, 0.3528374, 0.4078313, 0.4852966, 0.5941762, 0.7476635, 1.26989", \
            "0.2424688, 0.2596584, 0.2786524, 0.3131752, 0.3409356, 0.3799142, 0.4348167, 0.5121948, 0.6212833, 0.774901, 1.297106", \
            "0.2680372, 0.2870402, 0.3070668, 0.3421358, 0.3699152, 0.4088092, 0.4636015, 0.5408763, 0.6498711, 0.8036183, 1.326005", \
            "0.2914998, 0.312912, 0.3346171, 0.3707612, 0.3986897, 0.4375329, 0.4921965, 0.5693454, 0.6782292, 0.8318753, 1.354583");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2637652, 0.2821632, 0.3012375, 0.3313217, 0.3522057, 0.3784633, 0.4118527, 0.4550063, 0.5120494, 0.5883195, 0.8416284", \
            "0.2675047, 0.2858794, 0.3049501, 0.3350397, 0.355931, 0.3822011, 0.4156225, 0.4588519, 0.5158953, 0.5927924, 0.8457332", \
            "0.2746814, 0.2930337, 0.3120981, 0.3421961, 0.3630991, 0.3893852, 0.4228273, 0.4660788, 0.5231503, 0.6001039, 0.8536037", \
            "0.2892359, 0.307584, 0.3266479, 0.3567562, 0.3776724, 0.4039797, 0.4374492, 0.4807354, 0.5378501, 0.6148512, 0.8684992", \
            "0.3176376, 0.3359632, 0.3550094, 0.3851039, 0.4060232, 0.4323437, 0.4658355, 0.509149, 0.5662954, 0.6433307, 0.8970735", \
            "0.370872, 0.3891075, 0.4080813, 0.4381152, 0.4590239, 0.4853496, 0.5188601, 0.5622014, 0.6193791, 0.6964467, 0.9502512", \
            "0.4132908, 0.4314944, 0.4504438, 0.4804625, 0.5013736, 0.5277103, 0.5612391, 0.6046022, 0.6618017, 0.7388883, 0.9927354", \
            "0.4663713, 0.4854259, 0.5050377, 0.5356058, 0.5567352, 0.5832563, 0.6169368, 0.6604186, 0.717702, 0.79484, 1.048713", \
            "0.5313317, 0.5513059, 0.5718299, 0.6038757, 0.625921, 0.6534229, 0.6880708, 0.7322576, 0.7899844, 0.8673588, 1.121321", \
            "0.6117941, 0.6329351, 0.6545655, 0.6881462, 0.7111115, 0.7396111, 0.7753169, 0.8207545, 0.8798048, 0.9583682, 1.212927", \
            "0.7084697, 0.7310593, 0.7540601, 0.7895258, 0.8136151, 0.8433327, 0.8803096, 0.9269947, 0.9871573, 1.066635, 1.3234");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02939871, 0.04640863, 0.06951306, 0.1163258, 0.1552746, 0.2103791, 0.2882459, 0.3982233, 0.5535305, 0.7728554, 1.519908", \
            "0.02939531, 0.04640771, 0.06951164, 0.1163252, 0.1552754, 0.2103762, 0.2882449, 0.3982227, 0.5535318, 0.7728494, 1.519916", \
            "0.02939615, 0.04641541, 0.06951817, 0.1163262, 0.155272, 0.2103744, 0.2882412, 0.3982195, 0.553532, 0.7728549, 1.519924", \
            "0.02945396, 0.04645014, 0.06953017, 0.1163206, 0.1552666, 0.2103706, 0.2882371, 0.3982187, 0.5535254, 0.7728483, 1.519905", \
            "0.03084587, 0.04733373, 0.07001204, 0.116438, 0.1552992, 0.2103719, 0.2882332, 0.3982152, 0.5535238, 0.772844, 1.519905", \
            "0.03378565, 0.04961511, 0.0717335, 0.1176219, 0.1561443, 0.2109395, 0.288569, 0.3983075, 0.5535364, 0.7728526, 1.519923", \
            "0.03630993, 0.05151161, 0.07301244, 0.118328, 0.1568173, 0.2114714, 0.2890185, 0.398746, 0.5537893, 0.7728819, 1.519931", \
            "0.03985092, 0.05428995, 0.07496284, 0.119323, 0.1574092, 0.2120047, 0.2895418, 0.3992097, 0.5542402, 0.773256, 1.519938", \
            "0.04472543, 0.05840464, 0.07798734, 0.1209701, 0.1584519, 0.2125844, 0.2899729, 0.3997358, 0.5547341, 0.7737365, 1.520099", \
            "0.05117305, 0.06434385, 0.08267446, 0.1236957, 0.1602445, 0.2136395, 0.2905343, 0.4001054, 0.5552895, 0.7742633, 1.520593", \
            "0.05910595, 0.07234573, 0.08953743, 0.1280819, 0.1632475, 0.2154779, 0.2915448, 0.4006453, 0.5556348, 0.7748488, 1.521117");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.04914059, 0.06050996, 0.0733244, 0.09580281, 0.1130102, 0.1363629, 0.1685473, 0.2136564, 0.2778713, 0.3702554, 0.6953565", \
            "0.04914062, 0.06051027, 0.07332591, 0.0958054, 0.1130142, 0.1363677, 0.168551, 0.2136559, 0.2778737, 0.3702641, 0.6953337", \
            "0.04914038, 0.06051046, 0.07332751, 0.09581043, 0.1130176, 0.1363712, 0.1685498, 0.2136591, 0.2778746, 0.370257, 0.6953529", \
            "0.04914063, 0.06051169, 0.07333076, 0.09581909, 0.1130243, 0.1363751, 0.1685576, 0.2136635, 0.2778806, 0.3702626, 0.6953781", \
            "0.04914163, 0.06051904, 0.07335115, 0.09584993, 0.113057, 0.1364064, 0.168579, 0.2136733, 0.2778862, 0.3702646, 0.6953778", \
            "0.04918265, 0.06059465, 0.07345337, 0.09596363, 0.1131606, 0.1364874, 0.168638, 0.2137095, 0.2778982, 0.3702869, 0.6953517", \
            "0.04967841, 0.06100436, 0.07379997, 0.09623561, 0.1133885, 0.1366711, 0.1687771, 0.2138113, 0.2779733, 0.3703129, 0.6953772", \
            "0.05352368, 0.06466341, 0.07702189, 0.09871334, 0.1153984, 0.1382412, 0.1699588, 0.2146773, 0.2785638, 0.3706979, 0.6954789", \
            "0.05759723, 0.06914987, 0.08198263, 0.1042068, 0.1210754, 0.1437559, 0.1749189, 0.2187533, 0.2815831, 0.3725998, 0.6959442", \
            "0.06292548, 0.07483342, 0.08795199, 0.110455, 0.1274084, 0.1502339, 0.1815608, 0.2254636, 0.2878156, 0.3777735, 0.698135", \
            "0.06975896, 0.0820665, 0.09549683, 0.1183037, 0.1353464, 0.1581553, 0.189281, 0.2326985, 0.2945555, 0.3841835, 0.7022366");
        }
      }
    }
  }
}

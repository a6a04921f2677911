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
      capacitance : 0.001297682;
      rise_capacitance : 0.001292965;
      fall_capacitance : 0.001302399;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.00128528;
      rise_capacitance : 0.001290486;
      fall_capacitance : 0.001280074;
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
            "0.07133577, 0.08559355, 0.1032745, 0.1372476, 0.1648971, 0.2037045, 0.2583066, 0.3352385, 0.4438277, 0.5970178, 1.118778", \
            "0.07767638, 0.09190545, 0.1095813, 0.1435859, 0.1712626, 0.2100924, 0.2647099, 0.3416695, 0.4502225, 0.6034233, 1.12529", \
            "0.0866763, 0.1008157, 0.1184384, 0.1524565, 0.1801714, 0.2190505, 0.2737186, 0.3507214, 0.4593166, 0.612574, 1.134446", \
            "0.103199, 0.1172309, 0.1347915, 0.1688129, 0.1965759, 0.2355285, 0.2902813, 0.3673605, 0.4760062, 0.6292824, 1.150891", \
            "0.1289271, 0.1432308, 0.160836, 0.1947926, 0.2225498, 0.2615339, 0.3163524, 0.3935229, 0.50227, 0.6556428, 1.177622", \
            "0.1619663, 0.1768174, 0.1946792, 0.2288308, 0.2567086, 0.2957518, 0.3505438, 0.4277293, 0.5365244, 0.6899585, 1.212027", \
            "0.1816223, 0.1970321, 0.2151258, 0.249285, 0.2770952, 0.3161891, 0.3712008, 0.4483663, 0.5571496, 0.7105916, 1.232693", \
            "0.2026101, 0.2188984, 0.2374054, 0.2716786, 0.2994306, 0.3384392, 0.3933754, 0.4707812, 0.5796369, 0.7330588, 1.255167", \
            "0.2244935, 0.2421796, 0.2614077, 0.2959952, 0.3237161, 0.3626299, 0.4174628, 0.4947731, 0.6037887, 0.7573747, 1.279436", \
            "0.2459377, 0.2656987, 0.2861736, 0.3214536, 0.3492175, 0.3880439, 0.4427501, 0.5199415, 0.6288515, 0.7825158, 1.304769", \
            "0.2643672, 0.2867954, 0.3092647, 0.3459023, 0.3738843, 0.4126758, 0.4672416, 0.5442842, 0.6530638, 0.8066094, 1.32916");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2462499, 0.2643408, 0.2831466, 0.3128972, 0.33361, 0.3597074, 0.3929726, 0.4360974, 0.4929743, 0.5698684, 0.8231684", \
            "0.2485363, 0.2666128, 0.2854189, 0.315177, 0.3358912, 0.3619867, 0.3952437, 0.438321, 0.495247, 0.5720744, 0.8255097", \
            "0.2547536, 0.2727917, 0.2915723, 0.32131, 0.3420188, 0.3681124, 0.4013678, 0.4444431, 0.5013539, 0.5781586, 0.8314829", \
            "0.2696772, 0.2876929, 0.3064477, 0.3361547, 0.3568518, 0.3829383, 0.4161921, 0.4592698, 0.5161847, 0.5929932, 0.8462898", \
            "0.3013779, 0.3193809, 0.3381132, 0.3677875, 0.3884721, 0.414554, 0.4478093, 0.4908945, 0.5478206, 0.6246436, 0.8779742", \
            "0.3630092, 0.3809681, 0.3996557, 0.4292869, 0.4499633, 0.4760484, 0.5093183, 0.5524256, 0.6093772, 0.6862274, 0.9396259", \
            "0.4129997, 0.430935, 0.4496089, 0.4792387, 0.4999234, 0.5260238, 0.5593155, 0.6024457, 0.6594205, 0.7362922, 0.9897289", \
            "0.4774621, 0.4960954, 0.5151808, 0.5451624, 0.5659982, 0.5922325, 0.6256379, 0.6688602, 0.7259016, 0.8028141, 1.056275", \
            "0.5547033, 0.5747095, 0.5949883, 0.6264807, 0.6481791, 0.6753345, 0.709507, 0.7532584, 0.8106304, 0.8877114, 1.14121", \
            "0.6467555, 0.6686618, 0.690587, 0.7239321, 0.7465499, 0.7746043, 0.809826, 0.8548079, 0.9135263, 0.9916475, 1.245532", \
            "0.753499, 0.7776277, 0.8016671, 0.8376882, 0.8616518, 0.89098, 0.9273866, 0.9734082, 1.032923, 1.111913, 1.368254");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02898913, 0.04600964, 0.06914591, 0.1160041, 0.1549742, 0.210096, 0.2879807, 0.3979688, 0.5532914, 0.772632, 1.519724", \
            "0.02899361, 0.04601639, 0.06914898, 0.1160038, 0.1549726, 0.2100968, 0.2879806, 0.3979703, 0.5532971, 0.7726305, 1.519715", \
            "0.02901513, 0.04603924, 0.06916236, 0.1160077, 0.1549753, 0.2100969, 0.287978, 0.3979732, 0.5532972, 0.7726276, 1.519708", \
            "0.02917899, 0.04613879, 0.0692121, 0.1160203, 0.1549778, 0.210097, 0.2879798, 0.3979691, 0.5532957, 0.7726222, 1.519723", \
            "0.0309359, 0.0473307, 0.06990728, 0.1162349, 0.155051, 0.2101134, 0.2879827, 0.3979737, 0.5532963, 0.7726243, 1.519722", \
            "0.03425334, 0.04986442, 0.07179805, 0.1175475, 0.1560069, 0.21076, 0.2883761, 0.3981199, 0.5532983, 0.7726325, 1.519723", \
            "0.03712736, 0.05203584, 0.07326916, 0.118313, 0.1567159, 0.211322, 0.2888339, 0.398543, 0.5535956, 0.7726451, 1.51972", \
            "0.04113388, 0.05523295, 0.07552718, 0.1194717, 0.1573901, 0.211874, 0.2893773, 0.3990122, 0.554033, 0.7730597, 1.519722", \
            "0.04659572, 0.05995741, 0.07905188, 0.121404, 0.1586129, 0.2125496, 0.2898197, 0.3995541, 0.5545221, 0.7735241, 1.519884", \
            "0.05373384, 0.06671941, 0.08451623, 0.1246368, 0.1607453, 0.2137934, 0.2904632, 0.399922, 0.555081, 0.774045, 1.520362", \
            "0.06244831, 0.07574043, 0.09245595, 0.129878, 0.164369, 0.2160131, 0.2916678, 0.4005283, 0.5554138, 0.7746035, 1.520867");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.04914045, 0.06051075, 0.07332708, 0.09581499, 0.1130199, 0.1363756, 0.1685539, 0.2136504, 0.2778616, 0.3702592, 0.6953732", \
            "0.04914059, 0.06051108, 0.07332924, 0.09581573, 0.113023, 0.1363733, 0.1685542, 0.2136545, 0.2778688, 0.3702671, 0.6953721", \
            "0.04914056, 0.06051156, 0.07333141, 0.09581995, 0.1130282, 0.1363784, 0.168557, 0.2136578, 0.2778638, 0.3702663, 0.6953712", \
            "0.04914075, 0.06051323, 0.07333626, 0.09583154, 0.1130389, 0.1363863, 0.1685645, 0.2136636, 0.2778717, 0.3702693, 0.6953634", \
            "0.04914222, 0.06052354, 0.07336309, 0.09587269, 0.1130801, 0.1364257, 0.1685915, 0.2136807, 0.2778852, 0.3702677, 0.6953359", \
            "0.04918205, 0.0606042, 0.07347659, 0.09600261, 0.1132045, 0.136527, 0.1686669, 0.2137325, 0.2779119, 0.3702736, 0.6953674", \
            "0.0495182, 0.0609189, 0.07376466, 0.09624391, 0.1134093, 0.1366939, 0.1687985, 0.2138243, 0.2779718, 0.3703175, 0.6953866", \
            "0.05361768, 0.0643512, 0.07656713, 0.09825069, 0.1150283, 0.13798, 0.1697847, 0.2145446, 0.2784647, 0.3706343, 0.6954646", \
            "0.06033292, 0.07109917, 0.08317041, 0.1046457, 0.1211432, 0.1435403, 0.174557, 0.2183405, 0.2811517, 0.3722885, 0.6959035", \
            "0.06894657, 0.08000469, 0.09189008, 0.112615, 0.1287023, 0.1508364, 0.1817367, 0.225403, 0.2875359, 0.377495, 0.6978226", \
            "0.07909445, 0.09086555, 0.1030687, 0.1233933, 0.1388946, 0.1602091, 0.1900922, 0.232689, 0.2942822, 0.3840551, 0.7022786");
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
            "0.07618033, 0.09047928, 0.1082143, 0.142288, 0.1700048, 0.2088837, 0.2635593, 0.3405631, 0.4492169, 0.6024723, 1.124414", \
            "0.08237221, 0.09665551, 0.1143856, 0.1484787, 0.1762129, 0.2151077, 0.2697927, 0.3468201, 0.4554374, 0.6086955, 1.130566", \
            "0.09137244, 0.1055877, 0.1232668, 0.1573533, 0.1851111, 0.2240398, 0.2787618, 0.3558191, 0.4644675, 0.6177696, 1.139715", \
            "0.108188, 0.1222846, 0.1398914, 0.1739644, 0.201757, 0.2407466, 0.295542, 0.3726706, 0.4813718, 0.6346883, 1.156496", \
            "0.1357936, 0.1500805, 0.1676702, 0.2016802, 0.2294708, 0.2684915, 0.3233496, 0.400563, 0.5093581, 0.6627793, 1.184839", \
            "0.1719253, 0.1866973, 0.2045515, 0.2387496, 0.266671, 0.3056956, 0.3605394, 0.4377763, 0.5466222, 0.7001064, 1.222281", \
            "0.1937089, 0.2089615, 0.2270096, 0.2612037, 0.2890552, 0.3281951, 0.3832181, 0.4604348, 0.569276, 0.7227761, 1.244986", \
            "0.2173056, 0.2333061, 0.2516999, 0.2859783, 0.3137748, 0.3528373, 0.4078311, 0.4852966, 0.5941761, 0.7476636, 1.269894", \
            "0.2424687, 0.2596582, 0.2786521, 0.3131749, 0.3409352, 0.3799133, 0.4348158, 0.5121955, 0.6212826, 0.7749009, 1.297108", \
            "0.2680373, 0.2870404, 0.3070669, 0.342136, 0.3699152, 0.4088091, 0.4636013, 0.5408772, 0.6498703, 0.8036178, 1.326006", \
            "0.2914998, 0.312912, 0.3346171, 0.3707614, 0.3986898, 0.4375325, 0.4921969, 0.5693449, 0.6782272, 0.8318751, 1.354582");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2637653, 0.2821634, 0.3012382, 0.3313244, 0.3522153, 0.3784855, 0.411913, 0.45519, 0.5121935, 0.5892178, 0.8427746", \
            "0.2675048, 0.2858794, 0.3049503, 0.3350402, 0.3559323, 0.3822033, 0.4156293, 0.4588689, 0.5159545, 0.5929369, 0.8466832", \
            "0.2746814, 0.2930337, 0.3120982, 0.3421963, 0.3630994, 0.3893859, 0.4228287, 0.4660838, 0.5231684, 0.6001318, 0.8537951", \
            "0.2892358, 0.3075839, 0.3266478, 0.3567561, 0.3776724, 0.4039799, 0.4374496, 0.4807368, 0.5378538, 0.6148614, 0.8685834", \
            "0.3176376, 0.3359632, 0.3550094, 0.3851039, 0.4060232, 0.4323437, 0.4658356, 0.5091494, 0.5662964, 0.6433331, 0.8970913", \
            "0.370872, 0.3891074, 0.4080813, 0.4381151, 0.4590239, 0.4853495, 0.51886, 0.5622014, 0.6193792, 0.6964472, 0.9502568", \
            "0.4132908, 0.4314944, 0.4504438, 0.4804625, 0.5013736, 0.5277103, 0.5612391, 0.6046022, 0.6618017, 0.7388886, 0.9927389", \
            "0.4663712, 0.4854261, 0.5050376, 0.5356058, 0.5567351, 0.5832562, 0.6169368, 0.6604185, 0.7177019, 0.79484, 1.048714", \
            "0.5313311, 0.5513053, 0.5718295, 0.603875, 0.6259202, 0.6534229, 0.6880701, 0.732257, 0.7899837, 0.867358, 1.121321", \
            "0.6117947, 0.6329355, 0.6545663, 0.6881467, 0.7111121, 0.7396118, 0.775318, 0.8207548, 0.8798054, 0.9583687, 1.212927", \
            "0.7084697, 0.7310595, 0.75406, 0.7895259, 0.8136151, 0.8433329, 0.8803091, 0.9269948, 0.9871574, 1.066635, 1.323399");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02939871, 0.04640862, 0.06951305, 0.1163257, 0.1552746, 0.2103791, 0.288246, 0.3982232, 0.5535311, 0.7728565, 1.519907", \
            "0.02939531, 0.04640771, 0.06951164, 0.1163252, 0.1552754, 0.2103762, 0.2882449, 0.3982227, 0.5535316, 0.7728498, 1.519917", \
            "0.02939615, 0.04641541, 0.06951817, 0.1163262, 0.155272, 0.2103744, 0.2882412, 0.3982195, 0.553532, 0.7728548, 1.519924", \
            "0.02945396, 0.04645014, 0.06953017, 0.1163206, 0.1552666, 0.2103706, 0.2882371, 0.3982187, 0.5535254, 0.7728483, 1.519905", \
            "0.03084534, 0.04733372, 0.07001188, 0.116438, 0.1552992, 0.2103719, 0.2882332, 0.3982152, 0.5535238, 0.7728441, 1.519905", \
            "0.03378558, 0.0496147, 0.07173366, 0.1176218, 0.1561443, 0.2109395, 0.2885687, 0.3983075, 0.5535364, 0.7728526, 1.519923", \
            "0.03630986, 0.05151144, 0.07301243, 0.1183268, 0.1568173, 0.2114715, 0.2890186, 0.3987454, 0.5537898, 0.7728819, 1.519931", \
            "0.03985081, 0.05428894, 0.0749631, 0.1193251, 0.1574078, 0.2120052, 0.2895415, 0.3992098, 0.55424, 0.7732559, 1.519938", \
            "0.0447259, 0.05840468, 0.07798612, 0.1209708, 0.1584522, 0.212587, 0.2899751, 0.3997353, 0.5547351, 0.7737359, 1.5201", \
            "0.05117291, 0.06434245, 0.08267287, 0.1236952, 0.1602457, 0.2136401, 0.2905344, 0.4001058, 0.5552895, 0.7742625, 1.520593", \
            "0.05910666, 0.07234637, 0.08953818, 0.1280814, 0.1632454, 0.2154755, 0.2915462, 0.4006492, 0.5556352, 0.7748528, 1.521116");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.04914059, 0.06050996, 0.0733244, 0.09580284, 0.1130101, 0.1363631, 0.1685475, 0.2136568, 0.2778726, 0.3702657, 0.6953368", \
            "0.04914062, 0.06051027, 0.07332591, 0.0958054, 0.1130142, 0.1363677, 0.168551, 0.2136558, 0.2778742, 0.3702639, 0.6953438", \
            "0.04914038, 0.06051046, 0.07332751, 0.09581043, 0.1130176, 0.1363712, 0.1685498, 0.2136591, 0.2778746, 0.3702567, 0.695355", \
            "0.04914063, 0.06051169, 0.07333076, 0.09581909, 0.1130243, 0.1363751, 0.1685576, 0.2136635, 0.2778806, 0.3702625, 0.6953779", \
            "0.04914163, 0.06051904, 0.07335115, 0.09584993, 0.113057, 0.1364064, 0.168579, 0.2136733, 0.2778862, 0.3702647, 0.6953778", \
            "0.04918265, 0.06059465, 0.07345337, 0.09596363, 0.1131606, 0.1364874, 0.1686379, 0.2137095, 0.2778982, 0.3702869, 0.6953518", \
            "0.04967841, 0.06100436, 0.07379997, 0.09623561, 0.1133885, 0.1366711, 0.1687771, 0.2138114, 0.2779733, 0.3703129, 0.6953771", \
            "0.05352365, 0.06466301, 0.0770222, 0.09871273, 0.1153984, 0.1382412, 0.1699588, 0.2146774, 0.2785638, 0.3706978, 0.6954789", \
            "0.05759722, 0.06914971, 0.08198329, 0.104204, 0.1210762, 0.1437563, 0.174915, 0.2187575, 0.2815816, 0.3725998, 0.6959442", \
            "0.06292544, 0.07483356, 0.08795178, 0.1104548, 0.1274085, 0.150235, 0.1815622, 0.2254604, 0.2878173, 0.3777775, 0.6981357", \
            "0.06975887, 0.08206588, 0.09549647, 0.1183018, 0.1353474, 0.1581561, 0.1892797, 0.232694, 0.2945672, 0.384197, 0.7022356");
        }
      }
    }
  }
}

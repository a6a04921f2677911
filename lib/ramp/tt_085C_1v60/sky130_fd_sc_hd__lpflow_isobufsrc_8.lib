/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_085C_1v60__ramp") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  revision : "0.1.0";
  default_cell_leakage_power : 0.0000000000;
  default_fanout_load : 1.0000000000;
  default_inout_pin_cap : 0.0000000000;
  default_input_pin_cap : 0.0000000000;
  default_max_transition : 1.5000000000;
  default_output_pin_cap : 0.0000000000;
  in_place_swap_mode : "match_footprint";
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
  power_lut_template ("energy_11_11") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  power_lut_template ("energy_11") {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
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
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.02624672;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.01932753;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.1150315;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.03856333;
    }
    cell_leakage_power : 0.04979228;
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
      capacitance : 0.004087981;
      rise_capacitance : 0.004288211;
      fall_capacitance : 0.003887751;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of A: rise_power 23.8 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of A: rise_power 18.2 % against the kit at tt_100C_1v80 (gate 10 %) */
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
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 29.9 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 15.6 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 31.0 % against the kit at tt_100C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 20.4 % against the kit at tt_100C_1v80 (gate 10 %) */
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.3712;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      timing () {
        /* simulated at SLEEP=0 */
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "0.1515911, 0.1582331, 0.1685124, 0.1912265, 0.211358, 0.241287, 0.2859532, 0.352898, 0.4535715, 0.6053294, 1.180307", \
            "0.1577885, 0.1644294, 0.174707, 0.1974199, 0.2175547, 0.2474912, 0.2921688, 0.3591224, 0.4598007, 0.6115397, 1.186492", \
            "0.1668093, 0.1734438, 0.1837087, 0.2063951, 0.2265152, 0.2564455, 0.3011298, 0.3681017, 0.4688005, 0.6205602, 1.195527", \
            "0.18382, 0.1904255, 0.2006458, 0.2232506, 0.2433249, 0.2732244, 0.3179094, 0.3849174, 0.4856771, 0.6375042, 1.212614", \
            "0.2152315, 0.2218023, 0.2319748, 0.2544994, 0.274529, 0.3043976, 0.3490862, 0.4161471, 0.5170046, 0.6689471, 1.244214", \
            "0.2621551, 0.2688066, 0.2790714, 0.3016859, 0.3217299, 0.3515883, 0.3962621, 0.4633359, 0.5642539, 0.7163038, 1.291854", \
            "0.291581, 0.2983139, 0.3086757, 0.3314383, 0.3515619, 0.3814993, 0.4262014, 0.4932674, 0.5941905, 0.7462686, 1.321929", \
            "0.3247618, 0.3316197, 0.3421368, 0.3651216, 0.3853501, 0.4153434, 0.4600894, 0.5272199, 0.6281465, 0.7802353, 1.355979", \
            "0.3623354, 0.3693746, 0.3801211, 0.4034472, 0.42385, 0.4539732, 0.4987754, 0.5658909, 0.6668668, 0.8189949, 1.394784", \
            "0.4042943, 0.4115975, 0.4226818, 0.4465279, 0.4672113, 0.4975636, 0.5424922, 0.6096262, 0.7105696, 0.8627218, 1.438584", \
            "0.4490442, 0.4567235, 0.4682958, 0.4929136, 0.5140351, 0.5447715, 0.5899445, 0.6571544, 0.7580693, 0.9101752, 1.486119");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "0.1533796, 0.1561083, 0.1601665, 0.1685445, 0.1754364, 0.1849948, 0.198186, 0.2164187, 0.2418702, 0.2780266, 0.4077702", \
            "0.1598385, 0.162568, 0.1666276, 0.1750091, 0.1819021, 0.1914644, 0.20466, 0.2228982, 0.2483575, 0.2844899, 0.4141864", \
            "0.1693602, 0.1720904, 0.1761516, 0.184535, 0.1914301, 0.2009949, 0.2141934, 0.232438, 0.2579036, 0.2940462, 0.4237317", \
            "0.1875291, 0.1902595, 0.1943219, 0.2027092, 0.2096078, 0.2191782, 0.2323847, 0.250637, 0.2761119, 0.3122649, 0.4419796", \
            "0.2224772, 0.2252105, 0.2292765, 0.2376739, 0.2445819, 0.2541673, 0.2673903, 0.2856615, 0.3111564, 0.3473295, 0.4771129", \
            "0.2865165, 0.2892774, 0.2933835, 0.301855, 0.3088186, 0.3184705, 0.3317697, 0.35012, 0.3756864, 0.4119192, 0.5417571", \
            "0.3323646, 0.3352739, 0.3395869, 0.3484403, 0.355672, 0.3656313, 0.3792238, 0.3978235, 0.4235864, 0.4599485, 0.5898831", \
            "0.3855823, 0.3886978, 0.3933093, 0.4027334, 0.410388, 0.4208764, 0.4351238, 0.4544623, 0.4809544, 0.5179, 0.648193", \
            "0.4478214, 0.4512116, 0.4562217, 0.4664139, 0.4746396, 0.48583, 0.5008974, 0.5211411, 0.5485534, 0.586366, 0.7179759", \
            "0.5201417, 0.5238775, 0.529391, 0.5405822, 0.5495695, 0.5617074, 0.5778815, 0.5993376, 0.6279829, 0.6669364, 0.7999769", \
            "0.6015783, 0.6057118, 0.6118126, 0.6241829, 0.6340961, 0.6474299, 0.6650479, 0.6880998, 0.7183701, 0.7588427, 0.8938658");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "0.06107826, 0.06894456, 0.08151012, 0.1103955, 0.136806, 0.1768705, 0.2376128, 0.3296173, 0.4688275, 0.6792957, 1.478227", \
            "0.06107872, 0.06894477, 0.08151032, 0.1103955, 0.1368064, 0.176871, 0.2376127, 0.3296177, 0.4688277, 0.6792986, 1.478227", \
            "0.06107936, 0.06894616, 0.08151263, 0.1103987, 0.1368093, 0.1768728, 0.2376135, 0.3296188, 0.4688277, 0.6792987, 1.478222", \
            "0.0610879, 0.06895602, 0.08152434, 0.1104113, 0.1368191, 0.1768801, 0.2376181, 0.3296199, 0.4688269, 0.6792986, 1.478232", \
            "0.06119303, 0.06905354, 0.08161014, 0.1104744, 0.1368664, 0.1769093, 0.2376331, 0.3296227, 0.4688263, 0.6792946, 1.478224", \
            "0.06227758, 0.07005514, 0.08248792, 0.1111198, 0.1373539, 0.1772185, 0.2377863, 0.3296792, 0.468841, 0.6792956, 1.478228", \
            "0.06329818, 0.07104229, 0.08341623, 0.111925, 0.138017, 0.1777199, 0.2381218, 0.3298623, 0.4688912, 0.679304, 1.478226", \
            "0.06474622, 0.0724318, 0.08470679, 0.1129719, 0.138912, 0.1784556, 0.2386239, 0.3301548, 0.4690729, 0.6793843, 1.478232", \
            "0.06687043, 0.07447613, 0.08661852, 0.1145754, 0.1402567, 0.1794601, 0.2393373, 0.330625, 0.4693174, 0.6795335, 1.478226", \
            "0.07005739, 0.07754896, 0.08950806, 0.1170406, 0.1423595, 0.1810984, 0.2404596, 0.3312804, 0.4697161, 0.6797353, 1.478357", \
            "0.07470521, 0.08205181, 0.09377492, 0.1207554, 0.1455889, 0.1836789, 0.2422913, 0.3323852, 0.470248, 0.6800507, 1.478502");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "0.03607211, 0.03844388, 0.04203913, 0.04974984, 0.05641688, 0.06617411, 0.08053222, 0.1019031, 0.1340733, 0.1830432, 0.3733021", \
            "0.03607143, 0.03844258, 0.0420371, 0.04974807, 0.05641635, 0.06617135, 0.08053327, 0.1019043, 0.1340724, 0.1830415, 0.3733058", \
            "0.03607595, 0.03844813, 0.04204171, 0.04975198, 0.05641917, 0.06617517, 0.08053527, 0.1019024, 0.1340733, 0.1830411, 0.3733056", \
            "0.03609778, 0.0384698, 0.04206366, 0.04977205, 0.05643969, 0.0661884, 0.08054484, 0.1019147, 0.1340822, 0.1830358, 0.3732835", \
            "0.03617593, 0.03854684, 0.04213985, 0.0498426, 0.05650546, 0.06624445, 0.08058795, 0.1019329, 0.1340953, 0.1830608, 0.3732936", \
            "0.03712689, 0.03947037, 0.04301902, 0.05063821, 0.05723449, 0.06688602, 0.08112856, 0.1023718, 0.1343999, 0.1832533, 0.3733168", \
            "0.04032312, 0.04268029, 0.0462232, 0.0537466, 0.06019744, 0.06960706, 0.08350471, 0.1042962, 0.1358288, 0.184189, 0.3736007", \
            "0.04465932, 0.04708444, 0.05069644, 0.05829205, 0.06475861, 0.07415461, 0.08794705, 0.1084977, 0.1395432, 0.1871383, 0.3746398", \
            "0.05034899, 0.05289151, 0.05663912, 0.06437764, 0.0708779, 0.08022161, 0.0938438, 0.1140696, 0.1446609, 0.1916263, 0.3771789", \
            "0.0575085, 0.06024643, 0.06423278, 0.07230089, 0.07892729, 0.08829967, 0.1017806, 0.1216212, 0.1515581, 0.1975604, 0.380738", \
            "0.06596878, 0.06897047, 0.0733019, 0.08191988, 0.08884522, 0.09843502, 0.1119255, 0.1314623, 0.1606741, 0.205517, 0.3853953");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "0.05428549, 0.0609349, 0.07117681, 0.09370653, 0.1136628, 0.1433773, 0.1878137, 0.2545317, 0.3549836, 0.5065659, 1.081327", \
            "0.05739176, 0.06393075, 0.07415254, 0.09693244, 0.1171871, 0.1472962, 0.1921635, 0.2592835, 0.3600856, 0.5119014, 1.086932", \
            "0.065095, 0.07142071, 0.08140644, 0.103944, 0.1241737, 0.1543823, 0.1994761, 0.2669043, 0.3680318, 0.5201446, 1.095528", \
            "0.08203754, 0.08801107, 0.09760616, 0.1196185, 0.1395885, 0.1696145, 0.2146705, 0.2822314, 0.3836247, 0.5360642, 1.112056", \
            "0.1108184, 0.1186058, 0.1298717, 0.1519724, 0.1714048, 0.2009728, 0.2456572, 0.31299, 0.4143525, 0.5669547, 1.143557", \
            "0.1493563, 0.1601228, 0.1756579, 0.2062225, 0.2301374, 0.2618585, 0.3056492, 0.3723695, 0.4732573, 0.625585, 1.202324", \
            "0.1740501, 0.1867159, 0.2050158, 0.2410303, 0.2691607, 0.3063456, 0.3547489, 0.4209112, 0.5213778, 0.6733483, 1.249759", \
            "0.20296, 0.2177413, 0.2391652, 0.2814578, 0.3145284, 0.3582012, 0.4148554, 0.4874601, 0.5872557, 0.7387189, 1.314425", \
            "0.2378318, 0.2549461, 0.2798642, 0.3293324, 0.3681654, 0.4195229, 0.4861138, 0.5711641, 0.6788059, 0.8295191, 1.404057", \
            "0.2806366, 0.3002905, 0.3290409, 0.3865259, 0.4319361, 0.4922244, 0.5705706, 0.6706137, 0.7968521, 0.9558206, 1.52864", \
            "0.3325853, 0.3549275, 0.3877397, 0.4537955, 0.5063536, 0.576526, 0.668149, 0.7854578, 0.9334477, 1.118531, 1.697043");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "0.01782594, 0.01931226, 0.02156345, 0.02644264, 0.03074075, 0.03712956, 0.04667729, 0.06100865, 0.08258319, 0.115154, 0.2386319", \
            "0.02376379, 0.02528369, 0.0275896, 0.03257831, 0.03694382, 0.04339924, 0.05301268, 0.06739949, 0.08901877, 0.1216003, 0.2450453", \
            "0.03074228, 0.03282591, 0.03577594, 0.04141811, 0.04583838, 0.05233844, 0.06199888, 0.07643196, 0.09809753, 0.1307212, 0.2542157", \
            "0.03907496, 0.04203596, 0.04624066, 0.05431773, 0.06049162, 0.06852894, 0.07883165, 0.09329155, 0.1149925, 0.1476484, 0.2711988", \
            "0.04847119, 0.0527048, 0.05873379, 0.07034534, 0.07922123, 0.09073366, 0.1054028, 0.12387, 0.1470175, 0.179657, 0.3032194", \
            "0.05731912, 0.06336094, 0.07197336, 0.08859042, 0.1013077, 0.1178019, 0.1387639, 0.1649998, 0.1975216, 0.2376772, 0.3625236", \
            "0.06059624, 0.06784391, 0.07817526, 0.0981082, 0.1133657, 0.1331564, 0.1582992, 0.1897249, 0.2285715, 0.2763244, 0.4101333", \
            "0.06200712, 0.07069296, 0.08307357, 0.106956, 0.1252331, 0.1489373, 0.1790453, 0.2166457, 0.2630399, 0.3198857, 0.4743831", \
            "0.06033457, 0.07075372, 0.08561067, 0.1142764, 0.1362095, 0.1646482, 0.2007576, 0.2458238, 0.3013589, 0.3692447, 0.5526284", \
            "0.05370577, 0.06619971, 0.08403191, 0.1184706, 0.1448334, 0.1790142, 0.2224013, 0.2765214, 0.3431478, 0.4244532, 0.6430119", \
            "0.03990459, 0.05479186, 0.07607211, 0.1172441, 0.1488019, 0.1897436, 0.2417212, 0.3065385, 0.3862749, 0.4834469, 0.7436932");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "0.05725593, 0.06553456, 0.07864731, 0.1084348, 0.135392, 0.1759888, 0.2371692, 0.3294567, 0.4687885, 0.6792897, 1.478231", \
            "0.05692042, 0.06525324, 0.0784328, 0.1083126, 0.1353137, 0.1759463, 0.237151, 0.32945, 0.4687889, 0.6792899, 1.478231", \
            "0.05633956, 0.06477134, 0.0780719, 0.1081115, 0.1351845, 0.1758723, 0.2371175, 0.3294384, 0.4687878, 0.6792946, 1.478229", \
            "0.05909124, 0.0663749, 0.07840918, 0.1073959, 0.1347752, 0.1756708, 0.2370275, 0.3294066, 0.4687812, 0.6792925, 1.478234", \
            "0.0745898, 0.08022681, 0.08995613, 0.1143214, 0.1381699, 0.1761441, 0.2365444, 0.3292819, 0.4687546, 0.6792905, 1.478225", \
            "0.09683605, 0.1055276, 0.1183383, 0.1424593, 0.1618686, 0.1937794, 0.2461622, 0.3314026, 0.468479, 0.679262, 1.47823", \
            "0.1123323, 0.1219597, 0.1360337, 0.1644256, 0.1872407, 0.2158937, 0.2634285, 0.3422519, 0.4713417, 0.6791526, 1.47823", \
            "0.13147, 0.1424214, 0.1583177, 0.1899923, 0.2152317, 0.2494976, 0.2936545, 0.3653953, 0.4851594, 0.6818227, 1.478226", \
            "0.1547375, 0.167422, 0.1857643, 0.2219934, 0.2505132, 0.2886978, 0.339599, 0.4065979, 0.5158091, 0.6988009, 1.478218", \
            "0.1828141, 0.1975647, 0.2189346, 0.2610588, 0.2939938, 0.3376437, 0.3949055, 0.470152, 0.5713648, 0.738626, 1.479039", \
            "0.2160654, 0.2330364, 0.257771, 0.3068071, 0.3451724, 0.3957922, 0.4615104, 0.5463595, 0.6568513, 0.8103817, 1.49986");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "0.01008023, 0.01179051, 0.01454003, 0.0208779, 0.02666282, 0.03543272, 0.04869502, 0.06874455, 0.09905519, 0.1448703, 0.3189155", \
            "0.01069037, 0.01219871, 0.01472788, 0.02090172, 0.02667245, 0.03543268, 0.04869368, 0.06874149, 0.0990571, 0.1448949, 0.3189141", \
            "0.01473204, 0.01613131, 0.0180754, 0.02305967, 0.02803749, 0.03603409, 0.04875652, 0.06874186, 0.09905587, 0.1448924, 0.3189158", \
            "0.02136889, 0.02317544, 0.02585374, 0.03135979, 0.03581082, 0.04225037, 0.05298927, 0.07068969, 0.09934703, 0.1448922, 0.3189138", \
            "0.03249307, 0.03490219, 0.0383977, 0.04539895, 0.05102735, 0.05871263, 0.06915834, 0.0837057, 0.1079532, 0.1484156, 0.3188989", \
            "0.0502807, 0.05363015, 0.05841454, 0.06775279, 0.07507006, 0.08486457, 0.09789424, 0.1151961, 0.1382086, 0.1716704, 0.3230342", \
            "0.06300888, 0.06701005, 0.07269654, 0.08369161, 0.09220645, 0.1034826, 0.1183124, 0.1377946, 0.1634331, 0.1973365, 0.3357623", \
            "0.07892718, 0.08371775, 0.09050225, 0.1035297, 0.1135292, 0.1266488, 0.1437152, 0.1658593, 0.1946882, 0.2324074, 0.3615951", \
            "0.09917184, 0.1049323, 0.1130709, 0.1286185, 0.1404714, 0.1559059, 0.175782, 0.2012748, 0.2340571, 0.2764789, 0.406645", \
            "0.1250053, 0.1319547, 0.1417626, 0.1604355, 0.1745955, 0.1929232, 0.2163279, 0.2460304, 0.2837743, 0.3320059, 0.4754317", \
            "0.1571302, 0.1654906, 0.1772959, 0.1997392, 0.2166962, 0.2385388, 0.2662406, 0.3010866, 0.3448737, 0.4001795, 0.5614895");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "0.06451184, 0.067395, 0.07191592, 0.08211666, 0.09130037, 0.1050694, 0.1257287, 0.1567802, 0.2035425, 0.2740747, 0.5414555", \
            "0.06438306, 0.06726055, 0.0717778, 0.08197642, 0.09116115, 0.1049335, 0.1255974, 0.1566528, 0.2034165, 0.273948, 0.5413079", \
            "0.06423024, 0.06709842, 0.0716061, 0.08178959, 0.09096674, 0.1047356, 0.1254025, 0.1564656, 0.2032383, 0.2737765, 0.5411388", \
            "0.06397822, 0.06682369, 0.07130451, 0.08144513, 0.09059947, 0.1043537, 0.1250219, 0.1561031, 0.2029045, 0.2734721, 0.5408852", \
            "0.0635349, 0.06635188, 0.07080117, 0.08089615, 0.090027, 0.103766, 0.124437, 0.1555453, 0.2023947, 0.2730199, 0.5405276", \
            "0.06317774, 0.06597459, 0.07039999, 0.08045573, 0.08956173, 0.103277, 0.1239334, 0.155046, 0.2019246, 0.2725994, 0.5402229", \
            "0.06310557, 0.06589537, 0.07031118, 0.08034919, 0.08944261, 0.1031438, 0.1237877, 0.1548942, 0.2017775, 0.2724696, 0.5401495", \
            "0.06315747, 0.06594189, 0.07034979, 0.08037213, 0.08945379, 0.103141, 0.1237706, 0.1548667, 0.2017487, 0.2724516, 0.540182", \
            "0.06338913, 0.06616934, 0.07057073, 0.08057946, 0.08965029, 0.1033239, 0.1239384, 0.1550212, 0.2018964, 0.2726038, 0.5403768", \
            "0.06388521, 0.06666222, 0.07105844, 0.08105574, 0.09011711, 0.1037782, 0.1243776, 0.1554452, 0.2023095, 0.2730153, 0.5408208", \
            "0.06474414, 0.06751888, 0.07191132, 0.08189977, 0.09095334, 0.1046036, 0.1251894, 0.1562416, 0.2030923, 0.2737913, 0.5416172");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "0.0571101, 0.0547082, 0.05074749, 0.04145142, 0.03285121, 0.01971523, -0.0003107324, -0.03077322, -0.07701953, -0.1471178, -0.4138524", \
            "0.05695824, 0.05454734, 0.05058194, 0.041283, 0.03268175, 0.01954453, -0.0004825386, -0.03094743, -0.07719508, -0.1472948, -0.4139979", \
            "0.05679007, 0.05436733, 0.05039547, 0.04109299, 0.03249132, 0.01935449, -0.0006718846, -0.03113605, -0.07738418, -0.1474834, -0.4141885", \
            "0.05655152, 0.05410886, 0.05012522, 0.04081618, 0.0322151, 0.01908222, -0.0009372249, -0.03139234, -0.07763194, -0.1477245, -0.414423", \
            "0.05618755, 0.05371836, 0.04971672, 0.04039904, 0.03180284, 0.01868444, -0.001311054, -0.0317356, -0.07794277, -0.1480058, -0.414662", \
            "0.05578661, 0.05328202, 0.049253, 0.03991291, 0.03131778, 0.01821618, -0.001743753, -0.0321169, -0.07826425, -0.1482661, -0.4148254", \
            "0.05576432, 0.05323431, 0.04917895, 0.0398085, 0.03120058, 0.01809348, -0.001860969, -0.0322164, -0.07833626, -0.148307, -0.4148113", \
            "0.05594144, 0.05338271, 0.04929406, 0.03987812, 0.03124743, 0.01812258, -0.001839212, -0.03218838, -0.07828915, -0.1482327, -0.4146814", \
            "0.05639109, 0.05380055, 0.04967215, 0.0401953, 0.03153116, 0.01837495, -0.001609306, -0.03196687, -0.07806048, -0.1479845, -0.4143817", \
            "0.05721407, 0.05458952, 0.05041589, 0.04086456, 0.03215467, 0.01895318, -0.001070773, -0.03145457, -0.07755695, -0.1474733, -0.4138289", \
            "0.05850731, 0.05584772, 0.05162604, 0.04199035, 0.03322513, 0.01996476, -0.0001153389, -0.03054451, -0.07667457, -0.1465993, -0.4129319");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "0.04951128, 0.05255209, 0.05724045, 0.06758035, 0.07676811, 0.09048659, 0.1110575, 0.1420096, 0.1886713, 0.2591006, 0.5262908", \
            "0.04795627, 0.05095774, 0.05565523, 0.06614476, 0.07549172, 0.08941322, 0.1102009, 0.141352, 0.1881876, 0.2587695, 0.5261625", \
            "0.04717246, 0.0500906, 0.05469436, 0.06509234, 0.0744389, 0.0884182, 0.1093227, 0.1406275, 0.1876232, 0.2583492, 0.525974", \
            "0.0467347, 0.04956807, 0.05405856, 0.0642722, 0.07351819, 0.0874257, 0.1083214, 0.1396961, 0.1868245, 0.2577106, 0.5256201", \
            "0.04674147, 0.04949611, 0.05387678, 0.06388911, 0.07299392, 0.0867426, 0.1074893, 0.1387691, 0.1858926, 0.2568637, 0.5250711", \
            "0.04738242, 0.05006511, 0.05434157, 0.06415333, 0.07310829, 0.0866711, 0.1072013, 0.1382544, 0.185185, 0.2560494, 0.5243514", \
            "0.04808629, 0.05072928, 0.05495031, 0.06465426, 0.07352691, 0.08698504, 0.1073881, 0.138295, 0.1850713, 0.2557972, 0.5239821", \
            "0.04917305, 0.05177045, 0.05592791, 0.06551288, 0.07429566, 0.08763879, 0.1079003, 0.1386409, 0.1852327, 0.2557716, 0.5236957", \
            "0.05082501, 0.0533648, 0.0574444, 0.06688723, 0.07556559, 0.08877637, 0.1088741, 0.1394195, 0.1857891, 0.25609, 0.5235925", \
            "0.05329535, 0.05575945, 0.05973794, 0.0690023, 0.07755347, 0.09060604, 0.1105099, 0.1408226, 0.1869223, 0.256925, 0.5238291", \
            "0.0568444, 0.05920894, 0.06305546, 0.07209159, 0.08048476, 0.0933463, 0.1130206, 0.1430596, 0.1888387, 0.2584788, 0.5246014");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002609934, 0.005962924, 0.01362351, 0.02059225, 0.03112567, 0.04704718, 0.07111291, 0.1074888, 0.1624719, 0.3712");
          values ( \
            "-0.007362291, -0.009778751, -0.01376041, -0.02318317, -0.0319192, -0.04524356, -0.06549758, -0.09620911, -0.1427072, -0.2130337, -0.4800678", \
            "-0.008366303, -0.01068019, -0.01449212, -0.0236028, -0.0321544, -0.04529724, -0.06538374, -0.09595538, -0.1423437, -0.2126005, -0.4796408", \
            "-0.009368745, -0.01166941, -0.01542664, -0.02436121, -0.03276334, -0.04573656, -0.06566122, -0.09608504, -0.1423477, -0.2125053, -0.4794163", \
            "-0.01045009, -0.01280189, -0.01659425, -0.02548756, -0.03379417, -0.0466113, -0.06634079, -0.09657071, -0.1426625, -0.2126753, -0.4793865", \
            "-0.01125497, -0.01372087, -0.01764911, -0.02670101, -0.03504121, -0.04781791, -0.06741954, -0.09745522, -0.1433317, -0.2131498, -0.4795687", \
            "-0.01126237, -0.01387913, -0.01801424, -0.02741177, -0.03595031, -0.04889011, -0.06856672, -0.09855967, -0.1442915, -0.2139121, -0.4799636", \
            "-0.01076563, -0.01346517, -0.01771898, -0.02733921, -0.03603148, -0.04913713, -0.0689598, -0.09904224, -0.1447881, -0.2143582, -0.4802335", \
            "-0.009793384, -0.01257887, -0.016957, -0.02681723, -0.03568663, -0.0490015, -0.06904104, -0.09930616, -0.1451611, -0.2147553, -0.480519", \
            "-0.008161189, -0.01103958, -0.01555234, -0.02567515, -0.03474355, -0.04830614, -0.06862838, -0.09917468, -0.1452572, -0.2149869, -0.4807704", \
            "-0.005606119, -0.008587545, -0.01325008, -0.02366677, -0.03295992, -0.04680813, -0.06747335, -0.09839642, -0.1448393, -0.2148527, -0.4808813", \
            "-0.001867786, -0.004961597, -0.009788384, -0.02053101, -0.03007599, -0.04424768, -0.06531005, -0.09669226, -0.1436197, -0.2140796, -0.4806733");
        }
      }
    }
  }
}

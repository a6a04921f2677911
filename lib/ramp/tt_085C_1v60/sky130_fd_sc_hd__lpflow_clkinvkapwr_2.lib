/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_085C_1v60__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A";
      value : 0.002918904;
    }
    leakage_power () {
      when : "A";
      value : 0.0194837;
    }
    cell_leakage_power : 0.0112013;
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : "backup_power";
    }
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
      capacitance : 0.004599425;
      rise_capacitance : 0.005120059;
      fall_capacitance : 0.004078791;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.3367;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        /* simulated at no side input */
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002547055, 0.005748737, 0.01297498, 0.01949277, 0.02928469, 0.04399545, 0.06609595, 0.09929832, 0.1491794, 0.3367");
          values ( \
            "0.01822939, 0.02424248, 0.03306524, 0.05237171, 0.06960966, 0.09542517, 0.134143, 0.1922694, 0.2795618, 0.4106817, 0.9037252", \
            "0.02498967, 0.03089541, 0.03978839, 0.05925433, 0.07657295, 0.102457, 0.1412327, 0.1993994, 0.286716, 0.4178545, 0.9108369", \
            "0.03395891, 0.04096095, 0.04974164, 0.06923387, 0.08660448, 0.1125468, 0.1513769, 0.2095913, 0.2969501, 0.4281196, 0.9210253", \
            "0.04562404, 0.05597577, 0.06798393, 0.08814872, 0.1055103, 0.1314816, 0.170362, 0.2286299, 0.3160397, 0.4472554, 0.9402529", \
            "0.06087383, 0.07622742, 0.09391614, 0.1222754, 0.1416141, 0.1675121, 0.2063739, 0.2646624, 0.3521135, 0.4833742, 0.9764782", \
            "0.07947291, 0.1020458, 0.12815, 0.169784, 0.1979185, 0.2319983, 0.2733384, 0.3315271, 0.4189348, 0.5501932, 1.043355", \
            "0.09020504, 0.1174235, 0.1491181, 0.1997875, 0.2339602, 0.2751928, 0.3247261, 0.3852266, 0.4725471, 0.6037513, 1.096891", \
            "0.1016663, 0.1341612, 0.1723669, 0.2338142, 0.2752932, 0.3252401, 0.384988, 0.456379, 0.5452718, 0.6763644, 1.169391", \
            "0.114012, 0.1525198, 0.1983073, 0.2726488, 0.323032, 0.3837011, 0.4561085, 0.5422204, 0.6447905, 0.7764537, 1.26923", \
            "0.1271873, 0.1725051, 0.2270113, 0.3165687, 0.3776936, 0.4514665, 0.5394966, 0.6439071, 0.7676203, 0.9147557, 1.407148", \
            "0.1406937, 0.1934983, 0.2576773, 0.3644636, 0.4380264, 0.5272139, 0.63386, 0.7602832, 0.9096179, 1.086211, 1.592542");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002547055, 0.005748737, 0.01297498, 0.01949277, 0.02928469, 0.04399545, 0.06609595, 0.09929832, 0.1491794, 0.3367");
          values ( \
            "0.02346913, 0.03113242, 0.04234777, 0.06664552, 0.08823194, 0.120501, 0.1688534, 0.2414124, 0.3503465, 0.5139526, 1.129082", \
            "0.02851716, 0.03623113, 0.04769383, 0.07239594, 0.0941773, 0.1266081, 0.1750884, 0.2477366, 0.3567359, 0.5204041, 1.135504", \
            "0.0367562, 0.04461949, 0.05602495, 0.08090242, 0.1028357, 0.1354214, 0.1840383, 0.2567961, 0.3658826, 0.5296092, 1.144712", \
            "0.04809746, 0.05913159, 0.07254586, 0.09738647, 0.11938, 0.1520919, 0.2008598, 0.2737609, 0.3829707, 0.5467908, 1.162049", \
            "0.06313024, 0.07862916, 0.09741403, 0.1290091, 0.1515319, 0.1841696, 0.2329812, 0.3059918, 0.41533, 0.5792712, 1.194714", \
            "0.08202863, 0.1038179, 0.1301681, 0.1743421, 0.2053943, 0.243988, 0.2932895, 0.3661553, 0.4754845, 0.6394869, 1.255106", \
            "0.09323055, 0.1191107, 0.150411, 0.2028447, 0.2396525, 0.2853323, 0.3416505, 0.4147593, 0.523922, 0.6878566, 1.303482", \
            "0.10541, 0.1360363, 0.1731169, 0.2352581, 0.2788509, 0.3328901, 0.3994035, 0.480955, 0.5898597, 0.7535761, 1.369056", \
            "0.1187703, 0.1549443, 0.1988358, 0.2725146, 0.3242191, 0.3882757, 0.4670201, 0.5633836, 0.6811841, 0.844425, 1.459458", \
            "0.1333292, 0.1759413, 0.2278079, 0.315133, 0.3765068, 0.4525564, 0.5459861, 0.6601628, 0.7993504, 0.9704834, 1.584515", \
            "0.1486453, 0.1984829, 0.2593794, 0.3623143, 0.434846, 0.524817, 0.6353713, 0.7703804, 0.9347153, 1.134569, 1.752956");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002547055, 0.005748737, 0.01297498, 0.01949277, 0.02928469, 0.04399545, 0.06609595, 0.09929832, 0.1491794, 0.3367");
          values ( \
            "0.01251238, 0.02026534, 0.03239057, 0.05974306, 0.08440742, 0.1214577, 0.1771211, 0.2607381, 0.3863643, 0.5750817, 1.284575", \
            "0.01298169, 0.02026558, 0.03238868, 0.05974181, 0.08440845, 0.1214599, 0.1771204, 0.2607371, 0.386357, 0.5750874, 1.284576", \
            "0.01782116, 0.02302316, 0.03324264, 0.05974189, 0.08440845, 0.1214601, 0.1771208, 0.2607397, 0.3863614, 0.5750832, 1.284572", \
            "0.02661878, 0.03299902, 0.04056748, 0.06243276, 0.08504029, 0.1214605, 0.1771216, 0.2607373, 0.3863629, 0.5750885, 1.284555", \
            "0.04014677, 0.04876328, 0.05914084, 0.07715207, 0.09527137, 0.1264261, 0.1779883, 0.2607377, 0.3863571, 0.5750787, 1.284577", \
            "0.0608546, 0.07337602, 0.08780541, 0.11161, 0.128667, 0.1524222, 0.1948088, 0.267345, 0.3867245, 0.5750856, 1.284558", \
            "0.07489, 0.09032025, 0.107848, 0.1360211, 0.1557271, 0.1806999, 0.2171621, 0.2823711, 0.393325, 0.5751311, 1.284576", \
            "0.0917018, 0.1107048, 0.132215, 0.166094, 0.1892493, 0.218056, 0.2542809, 0.3110121, 0.4116497, 0.5816502, 1.284578", \
            "0.1122455, 0.1355248, 0.1620738, 0.2034577, 0.2311823, 0.2650507, 0.306944, 0.3601681, 0.4484805, 0.6037549, 1.284565", \
            "0.1376252, 0.1658382, 0.1985329, 0.2495924, 0.2833616, 0.3239417, 0.3731712, 0.4339227, 0.5133537, 0.6507563, 1.288286", \
            "0.1685236, 0.2021204, 0.241844, 0.304664, 0.3460918, 0.3953002, 0.4539814, 0.5249715, 0.6126466, 0.7332667, 1.3165");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002547055, 0.005748737, 0.01297498, 0.01949277, 0.02928469, 0.04399545, 0.06609595, 0.09929832, 0.1491794, 0.3367");
          values ( \
            "0.01353566, 0.02246454, 0.03644547, 0.06800928, 0.09648206, 0.1392605, 0.2035265, 0.3000819, 0.4451364, 0.6630508, 1.482303", \
            "0.01353533, 0.0224644, 0.03644565, 0.06801005, 0.09648353, 0.1392599, 0.2035295, 0.3000774, 0.4451362, 0.6630548, 1.482303", \
            "0.01644245, 0.02363478, 0.03651672, 0.06801028, 0.09648163, 0.1392595, 0.2035295, 0.3000818, 0.4451344, 0.6630494, 1.482296", \
            "0.02424145, 0.0316657, 0.04168119, 0.0690928, 0.0964824, 0.1392599, 0.2035271, 0.30008, 0.4451366, 0.6630491, 1.482302", \
            "0.0360789, 0.046152, 0.05835921, 0.08079874, 0.103651, 0.141736, 0.2035585, 0.3000814, 0.4451338, 0.6630515, 1.482302", \
            "0.05399506, 0.06802501, 0.08463375, 0.1126619, 0.13288, 0.1631937, 0.2156939, 0.3032569, 0.445133, 0.6630513, 1.482303", \
            "0.06639591, 0.08307981, 0.1026911, 0.135375, 0.1587064, 0.1884464, 0.2347769, 0.3149164, 0.448181, 0.6630528, 1.482303", \
            "0.08160802, 0.1014195, 0.1246321, 0.1629572, 0.1900156, 0.2241832, 0.2680048, 0.339326, 0.4621156, 0.6653924, 1.482291", \
            "0.1006461, 0.1241672, 0.1517331, 0.1969754, 0.2286318, 0.2682575, 0.3180528, 0.3832474, 0.4933112, 0.6815969, 1.482303", \
            "0.1246286, 0.1525184, 0.1853092, 0.2389973, 0.2763167, 0.3226889, 0.3804256, 0.4527948, 0.5510057, 0.7209788, 1.482528", \
            "0.1542132, 0.1870594, 0.2258986, 0.2895515, 0.3336332, 0.3880986, 0.4553922, 0.538942, 0.6436095, 0.7938671, 1.499896");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002547055, 0.005748737, 0.01297498, 0.01949277, 0.02928469, 0.04399545, 0.06609595, 0.09929832, 0.1491794, 0.3367");
          values ( \
            "0.01302731, 0.01594558, 0.02022454, 0.02960553, 0.03799199, 0.05055756, 0.06941094, 0.0977189, 0.140231, 0.2040388, 0.4440632", \
            "0.01268537, 0.01558935, 0.01993369, 0.02941895, 0.03785265, 0.05045702, 0.0693391, 0.09766449, 0.1401907, 0.2040569, 0.4440887", \
            "0.01252118, 0.0153568, 0.0196882, 0.02922063, 0.03769249, 0.05033395, 0.06924856, 0.09760005, 0.1401445, 0.2040242, 0.4440919", \
            "0.01245025, 0.01520145, 0.01947062, 0.0289867, 0.0374797, 0.05015558, 0.06910823, 0.09749478, 0.1400684, 0.2039617, 0.4440631", \
            "0.01250937, 0.01517799, 0.01936226, 0.0287907, 0.03726289, 0.04994238, 0.06891903, 0.09734025, 0.1399496, 0.2038819, 0.4440184", \
            "0.01278212, 0.01536581, 0.01945592, 0.02875364, 0.03715969, 0.04978856, 0.06874096, 0.09716526, 0.1397967, 0.203759, 0.4439504", \
            "0.01305988, 0.01559303, 0.01962769, 0.02884434, 0.03720283, 0.04978475, 0.06869839, 0.09709918, 0.1397237, 0.2036915, 0.4439071", \
            "0.01348062, 0.01595386, 0.01992442, 0.02904714, 0.0373488, 0.04987071, 0.06872718, 0.09708221, 0.1396788, 0.2036365, 0.4438629", \
            "0.01411268, 0.0165114, 0.02040365, 0.02941295, 0.03764502, 0.05009124, 0.0688703, 0.09715395, 0.1396947, 0.2036176, 0.4438266", \
            "0.0150491, 0.01735397, 0.02114763, 0.03001622, 0.03816191, 0.05051257, 0.06919042, 0.09737346, 0.139824, 0.2036772, 0.4438185", \
            "0.0163806, 0.01857133, 0.02224259, 0.03093754, 0.03897738, 0.05121013, 0.0697604, 0.0978115, 0.1401342, 0.2038756, 0.4438743");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002547055, 0.005748737, 0.01297498, 0.01949277, 0.02928469, 0.04399545, 0.06609595, 0.09929832, 0.1491794, 0.3367");
          values ( \
            "-0.003043233, -0.005304433, -0.009141526, -0.01818188, -0.02645295, -0.03893385, -0.05772513, -0.0859897, -0.1284662, -0.1922986, -0.4322504", \
            "-0.003716278, -0.005931876, -0.009648023, -0.01850772, -0.02669582, -0.0391103, -0.0578519, -0.08607617, -0.12853, -0.1923452, -0.4323321", \
            "-0.004113148, -0.006389684, -0.01009929, -0.01886275, -0.02698054, -0.0393262, -0.05800962, -0.08618968, -0.1286101, -0.1924032, -0.432362", \
            "-0.004374087, -0.006757218, -0.01054289, -0.01930464, -0.02737389, -0.03965068, -0.05826115, -0.08637569, -0.1287441, -0.1924911, -0.4324095", \
            "-0.004454321, -0.006947958, -0.01085317, -0.01973124, -0.02781638, -0.04006729, -0.05861963, -0.08666243, -0.1289612, -0.1926557, -0.4324888", \
            "-0.00429337, -0.006893137, -0.01092177, -0.0199776, -0.02814904, -0.04045623, -0.05901848, -0.08702751, -0.1292661, -0.1928934, -0.4326161", \
            "-0.00406899, -0.006728738, -0.01082505, -0.01998269, -0.02821501, -0.04058057, -0.05918535, -0.08721079, -0.12944, -0.1930417, -0.4327037", \
            "-0.003699188, -0.006428293, -0.01060105, -0.01987154, -0.02817274, -0.04061115, -0.05928236, -0.08735383, -0.1296002, -0.1931934, -0.4328044", \
            "-0.003114264, -0.005928114, -0.0101933, -0.01959791, -0.02798031, -0.0405067, -0.05926697, -0.08741592, -0.129714, -0.1933272, -0.4329128", \
            "-0.002218003, -0.005136376, -0.009516725, -0.01908805, -0.02757059, -0.04020534, -0.05907861, -0.08733734, -0.1297274, -0.1934009, -0.433012", \
            "-0.0009167229, -0.003958496, -0.008478763, -0.018256, -0.02686294, -0.03963223, -0.05864626, -0.08704677, -0.1295695, -0.1933509, -0.4330668");
        }
      }
    }
  }
}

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
      capacitance : 0.001377068;
      rise_capacitance : 0.001426088;
      fall_capacitance : 0.001328047;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002129796;
      rise_capacitance : 0.002167407;
      fall_capacitance : 0.002092185;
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
            "0.09726715, 0.1195841, 0.1450047, 0.190133, 0.2245794, 0.2706956, 0.3325696, 0.4157404, 0.5276806, 0.6784756, 1.155757", \
            "0.1033872, 0.125637, 0.1510297, 0.1961848, 0.2306691, 0.2768308, 0.3387486, 0.4219543, 0.5339179, 0.6847261, 1.162017", \
            "0.112013, 0.1340903, 0.1593828, 0.2045168, 0.239043, 0.2852795, 0.3472923, 0.4305973, 0.5426512, 0.6935335, 1.170923", \
            "0.1274484, 0.1493415, 0.1745318, 0.2196367, 0.254205, 0.3005299, 0.3626718, 0.446131, 0.558344, 0.709373, 1.186984", \
            "0.1510952, 0.1727739, 0.1978017, 0.2427753, 0.2773173, 0.3236582, 0.3858652, 0.4694366, 0.5817965, 0.7329879, 1.210898", \
            "0.1816898, 0.2032808, 0.2282415, 0.2732012, 0.3076363, 0.3538902, 0.4160576, 0.4996433, 0.6120711, 0.7633744, 1.241572", \
            "0.2001999, 0.2217061, 0.2465329, 0.2913067, 0.3257952, 0.3721458, 0.4342508, 0.5177946, 0.6302122, 0.7815356, 1.259839", \
            "0.220261, 0.2417615, 0.2664598, 0.3110333, 0.3454138, 0.391657, 0.4538612, 0.5374708, 0.6498391, 0.8011479, 1.279509", \
            "0.241644, 0.2633102, 0.2879139, 0.3322586, 0.3665086, 0.4126237, 0.4747061, 0.558286, 0.6708152, 0.82209, 1.300441", \
            "0.2632647, 0.2854609, 0.3100884, 0.354195, 0.388283, 0.4342371, 0.4961673, 0.5796076, 0.692008, 0.8434212, 1.321807", \
            "0.2826219, 0.3060224, 0.3309726, 0.3749231, 0.4088217, 0.4545756, 0.5163161, 0.5995822, 0.7118265, 0.8631037, 1.341669");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.1314275, 0.140992, 0.1504162, 0.1650294, 0.17512, 0.1877755, 0.203802, 0.224347, 0.251042, 0.2861859, 0.3956745", \
            "0.1371303, 0.1467031, 0.1561373, 0.1707643, 0.180862, 0.1935239, 0.2095558, 0.2301054, 0.2568044, 0.2919522, 0.4014516", \
            "0.1465515, 0.1561059, 0.1655316, 0.1801553, 0.1902536, 0.2029169, 0.2189506, 0.2395019, 0.2662024, 0.301352, 0.4108555", \
            "0.1654993, 0.1750237, 0.1844344, 0.1990532, 0.2091534, 0.2218206, 0.2378594, 0.258416, 0.2851216, 0.3202753, 0.4297861", \
            "0.2025699, 0.2120625, 0.2214667, 0.2361046, 0.2462249, 0.2589165, 0.2749802, 0.2955598, 0.3222859, 0.3574568, 0.466994", \
            "0.2701768, 0.2798393, 0.2893742, 0.3041824, 0.3143994, 0.3271882, 0.3433429, 0.3640007, 0.3907859, 0.4260004, 0.5355937", \
            "0.3175068, 0.3279362, 0.3380911, 0.3536441, 0.364248, 0.3773551, 0.3937514, 0.4145789, 0.441468, 0.4767308, 0.5863311", \
            "0.3733037, 0.3846766, 0.3956085, 0.4121159, 0.4232502, 0.4369595, 0.4539925, 0.4754375, 0.5028603, 0.5383863, 0.6480217", \
            "0.4399087, 0.4524832, 0.4644533, 0.4822454, 0.4940726, 0.5084872, 0.5262137, 0.5482992, 0.5762754, 0.6123855, 0.7228738", \
            "0.5194152, 0.5334293, 0.5467034, 0.566205, 0.5789695, 0.5943248, 0.6129688, 0.6359149, 0.6646385, 0.7013099, 0.8123988", \
            "0.6119681, 0.6275946, 0.6423671, 0.6639449, 0.6779192, 0.6945165, 0.7143644, 0.738433, 0.7681525, 0.8056225, 0.9174488");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06419364, 0.09248008, 0.125606, 0.1857287, 0.2322313, 0.2949112, 0.3794119, 0.4933531, 0.6470022, 0.8542167, 1.510626", \
            "0.06419465, 0.0924799, 0.1256059, 0.1857287, 0.2322314, 0.2949112, 0.3794119, 0.4933531, 0.647002, 0.8542168, 1.510626", \
            "0.0641976, 0.09248059, 0.125606, 0.1857287, 0.2322314, 0.2949112, 0.3794119, 0.4933531, 0.6470021, 0.8542168, 1.510626", \
            "0.0642154, 0.09248399, 0.1256062, 0.1857284, 0.2322312, 0.2949113, 0.3794119, 0.4933531, 0.6470022, 0.8542168, 1.510626", \
            "0.06476762, 0.09275728, 0.1256911, 0.1857319, 0.2322313, 0.2949111, 0.3794119, 0.493353, 0.6470022, 0.8542166, 1.510626", \
            "0.06597421, 0.09364158, 0.1265262, 0.1863029, 0.2326633, 0.2952024, 0.3795508, 0.4933554, 0.6470022, 0.8542168, 1.510626", \
            "0.06715951, 0.09431268, 0.1268818, 0.1867382, 0.2330496, 0.2955556, 0.3798863, 0.4936512, 0.6471089, 0.8542168, 1.510626", \
            "0.06912968, 0.09549027, 0.1275648, 0.1870226, 0.2333768, 0.2959636, 0.3802662, 0.4940053, 0.6474502, 0.8544523, 1.510626", \
            "0.07241948, 0.09757607, 0.1288251, 0.1876078, 0.2337521, 0.2962415, 0.3806917, 0.4944168, 0.6478329, 0.8548122, 1.510736", \
            "0.07764345, 0.1012441, 0.1311612, 0.1887305, 0.2344605, 0.2966912, 0.3809606, 0.4947751, 0.6482764, 0.8552273, 1.511105", \
            "0.08508727, 0.1071857, 0.1353099, 0.19086, 0.2358105, 0.2975122, 0.3814873, 0.4951561, 0.6486304, 0.8556976, 1.511503");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.03052631, 0.03724858, 0.04464563, 0.05745784, 0.06710518, 0.07996861, 0.09726847, 0.1207416, 0.1528092, 0.1967571, 0.3390889", \
            "0.03052648, 0.0372482, 0.04464352, 0.05745287, 0.06710085, 0.07996469, 0.09726505, 0.1207389, 0.1528074, 0.1967568, 0.3390879", \
            "0.03053503, 0.03725736, 0.04465251, 0.05745875, 0.06710469, 0.07996675, 0.09726566, 0.1207393, 0.1528066, 0.1967569, 0.3390878", \
            "0.03057056, 0.03730213, 0.04469425, 0.05749166, 0.06713062, 0.07998516, 0.09727856, 0.1207467, 0.1528112, 0.1967585, 0.3390886", \
            "0.03070473, 0.03745091, 0.04483626, 0.05760314, 0.06721881, 0.08005091, 0.09732303, 0.1207745, 0.1528272, 0.1967658, 0.33909", \
            "0.03279561, 0.03916006, 0.0462179, 0.05862527, 0.06806248, 0.08072301, 0.09783526, 0.121146, 0.1530794, 0.1969242, 0.3391314", \
            "0.03695772, 0.0432677, 0.05017788, 0.06212325, 0.07118698, 0.08339687, 0.1000024, 0.1227745, 0.1541844, 0.1976159, 0.3393228", \
            "0.04218881, 0.04852208, 0.05532381, 0.06710197, 0.07605301, 0.08810009, 0.1044499, 0.1267242, 0.1574503, 0.2000649, 0.3401846", \
            "0.04877853, 0.05531438, 0.06210768, 0.07362953, 0.08232829, 0.09402712, 0.1099368, 0.1318021, 0.1620994, 0.2041208, 0.3425053", \
            "0.05684215, 0.06378266, 0.07077067, 0.08219611, 0.09065704, 0.1019679, 0.1173268, 0.1384649, 0.1678509, 0.2089289, 0.3459149", \
            "0.06623238, 0.0737278, 0.08112772, 0.09278794, 0.1011386, 0.1121222, 0.1269161, 0.1472326, 0.1755452, 0.2153337, 0.3496796");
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
            "0.07605074, 0.09782957, 0.1226944, 0.167163, 0.2013092, 0.2471776, 0.3088676, 0.3919174, 0.5037914, 0.6545631, 1.131882", \
            "0.08164586, 0.1034909, 0.1285446, 0.1733385, 0.2076774, 0.2537405, 0.3156144, 0.3988291, 0.5108449, 0.6617354, 1.139234", \
            "0.09054658, 0.1122428, 0.1372563, 0.1821341, 0.216576, 0.2627758, 0.324807, 0.4081848, 0.5203571, 0.6713894, 1.149115", \
            "0.1067708, 0.1283074, 0.1531823, 0.1979505, 0.2323878, 0.278634, 0.3407642, 0.4242832, 0.5366219, 0.6878276, 1.16587", \
            "0.1354826, 0.1580392, 0.182889, 0.2275162, 0.2618725, 0.3080548, 0.3701608, 0.4537121, 0.5661423, 0.7174873, 1.195873", \
            "0.1767214, 0.2053204, 0.2348085, 0.2820916, 0.3164941, 0.3626656, 0.4247365, 0.5082519, 0.6206747, 0.7720631, 1.250697", \
            "0.204229, 0.2370469, 0.2702452, 0.3229928, 0.3598951, 0.4063682, 0.4685078, 0.5520567, 0.6644905, 0.8158865, 1.294591", \
            "0.2363393, 0.274771, 0.3128725, 0.3722184, 0.4131368, 0.4641084, 0.5276769, 0.6113695, 0.723889, 0.8753322, 1.354108", \
            "0.2742244, 0.3198454, 0.3644657, 0.4325585, 0.4787139, 0.5355334, 0.6057382, 0.6928217, 0.8055969, 0.9571974, 1.436132", \
            "0.319523, 0.3737109, 0.4265395, 0.5061033, 0.5591472, 0.6236087, 0.7022479, 0.7987345, 0.9179848, 1.070073, 1.549419", \
            "0.3736152, 0.4371791, 0.499398, 0.5928742, 0.6546069, 0.7287725, 0.8180785, 0.9262371, 1.058201, 1.220624, 1.701507");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02227976, 0.0276232, 0.03360177, 0.04411068, 0.05208896, 0.06273609, 0.07698117, 0.09608369, 0.1217446, 0.156262, 0.2653463", \
            "0.02852056, 0.03382274, 0.0397993, 0.05032052, 0.05830759, 0.06896361, 0.08321706, 0.1023271, 0.1279949, 0.1625186, 0.2716174", \
            "0.03790157, 0.04307215, 0.04893575, 0.0594185, 0.06740525, 0.07806639, 0.09232674, 0.1114437, 0.1371175, 0.1716465, 0.2807544", \
            "0.05141028, 0.05857045, 0.06573719, 0.07673144, 0.08462175, 0.09524041, 0.1094852, 0.1285969, 0.154269, 0.1887976, 0.2979064", \
            "0.06892293, 0.07901001, 0.08911454, 0.1046004, 0.1149431, 0.1273812, 0.1422278, 0.161228, 0.1868428, 0.221333, 0.3303922", \
            "0.08998879, 0.1042416, 0.118555, 0.1404817, 0.1550926, 0.1726147, 0.1934597, 0.2181022, 0.2470965, 0.2818508, 0.3906521", \
            "0.101653, 0.1186791, 0.1357926, 0.1620155, 0.1794792, 0.2004011, 0.2252542, 0.2545784, 0.2890009, 0.3292668, 0.4390686", \
            "0.1132437, 0.1335815, 0.154038, 0.1853856, 0.206254, 0.2312367, 0.2608775, 0.2957944, 0.3366992, 0.3844355, 0.504871", \
            "0.1241114, 0.1484683, 0.1729846, 0.2105562, 0.2355584, 0.2654715, 0.3009287, 0.3426396, 0.3914177, 0.4482222, 0.5906968", \
            "0.1329255, 0.1621489, 0.1915946, 0.2367366, 0.2667702, 0.3026853, 0.345223, 0.3952065, 0.4535702, 0.5214105, 0.6909741", \
            "0.1375984, 0.1725235, 0.2077677, 0.2618481, 0.2978366, 0.3408635, 0.3917963, 0.4515911, 0.5213247, 0.6022519, 0.8039074");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.06420388, 0.09248937, 0.1256098, 0.1857291, 0.2322315, 0.2949111, 0.3794117, 0.493353, 0.6470022, 0.8542168, 1.510626", \
            "0.06422193, 0.09249404, 0.1256106, 0.1857291, 0.2322315, 0.2949112, 0.3794119, 0.493353, 0.6470021, 0.8542168, 1.510626", \
            "0.06425931, 0.09250516, 0.1256132, 0.1857293, 0.2322315, 0.2949113, 0.3794119, 0.493353, 0.6470021, 0.8542168, 1.510626", \
            "0.06474092, 0.09264165, 0.1256458, 0.1857316, 0.2322317, 0.2949111, 0.3794119, 0.493353, 0.6470021, 0.8542167, 1.510626", \
            "0.07222621, 0.09727298, 0.1279558, 0.1859861, 0.2322694, 0.2949137, 0.3794119, 0.4933531, 0.6470022, 0.8542168, 1.510626", \
            "0.09289726, 0.1166111, 0.1432879, 0.1959431, 0.2386652, 0.2979472, 0.3799482, 0.4933586, 0.6470022, 0.8542167, 1.510626", \
            "0.1086054, 0.1333024, 0.1609531, 0.209517, 0.2497999, 0.3063716, 0.3853498, 0.4950628, 0.6470171, 0.8542166, 1.510626", \
            "0.1293963, 0.1552487, 0.1838441, 0.2332659, 0.2701329, 0.3230808, 0.3981252, 0.5035118, 0.650472, 0.8542785, 1.510626", \
            "0.1565085, 0.1842502, 0.2143999, 0.2657041, 0.3037154, 0.3532667, 0.422978, 0.5226643, 0.6634184, 0.8603974, 1.510626", \
            "0.190721, 0.2214397, 0.2541648, 0.3085964, 0.3482511, 0.3998073, 0.4670519, 0.5590856, 0.691694, 0.8798553, 1.51181", \
            "0.2313476, 0.2662769, 0.3029141, 0.3623721, 0.4047353, 0.4589825, 0.5290049, 0.6201782, 0.7427647, 0.9197518, 1.526612");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01791859, 0.02421116, 0.03150443, 0.04470349, 0.05491669, 0.06869954, 0.08730701, 0.1124294, 0.1463446, 0.1921207, 0.3372233", \
            "0.0176334, 0.02394335, 0.03135612, 0.04463748, 0.05487635, 0.06867692, 0.08729475, 0.1124243, 0.1463433, 0.1921192, 0.3372235", \
            "0.02011742, 0.02540975, 0.0319909, 0.04457826, 0.05474135, 0.06860573, 0.08726063, 0.1124101, 0.1463381, 0.1921181, 0.3372234", \
            "0.02805016, 0.03314521, 0.03837068, 0.04885578, 0.05763698, 0.07008135, 0.08764255, 0.1123347, 0.1463129, 0.1921127, 0.3372233", \
            "0.04065938, 0.04752959, 0.0543937, 0.06499801, 0.07216002, 0.08214427, 0.09682874, 0.1181756, 0.1488492, 0.1924922, 0.3372206", \
            "0.06014351, 0.06964973, 0.07899796, 0.09321816, 0.1027252, 0.1142142, 0.1280522, 0.1451337, 0.1701057, 0.2072123, 0.3391476", \
            "0.07388307, 0.08520693, 0.09625232, 0.1129117, 0.1239735, 0.1372791, 0.1532262, 0.1723036, 0.1953007, 0.2280202, 0.3491314", \
            "0.09092389, 0.1044738, 0.1175875, 0.1371966, 0.1501249, 0.1655988, 0.1840561, 0.2060299, 0.2321812, 0.2633723, 0.3715953", \
            "0.1124086, 0.1287453, 0.1444331, 0.1676881, 0.1829066, 0.2010274, 0.2225311, 0.2480088, 0.2781818, 0.3139485, 0.4134477", \
            "0.1395207, 0.1593725, 0.1782938, 0.2060963, 0.2241518, 0.2455302, 0.2707608, 0.3004975, 0.3355428, 0.3768832, 0.4836689", \
            "0.1727606, 0.196943, 0.2198429, 0.2532135, 0.2747189, 0.3000348, 0.3297387, 0.3645515, 0.4053657, 0.45328, 0.5761127");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.001470624;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.02202918;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.00873179;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.02709737;
    }
    cell_leakage_power : 0.01483224;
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
      capacitance : 0.004073517;
      rise_capacitance : 0.004326595;
      fall_capacitance : 0.003820438;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01455932;
      rise_capacitance : 0.0150001;
      fall_capacitance : 0.01411854;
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
            "0.1220842, 0.1281814, 0.1379744, 0.1602398, 0.1803942, 0.2108418, 0.2570345, 0.3274052, 0.4349237, 0.5995372, 1.238411", \
            "0.1277787, 0.1338737, 0.1436619, 0.1659207, 0.1860752, 0.2165288, 0.2627321, 0.3331089, 0.4406305, 0.6052202, 1.244208", \
            "0.1360724, 0.1421556, 0.1519225, 0.1741399, 0.1942756, 0.2247235, 0.2709382, 0.3413397, 0.4488912, 0.6135018, 1.2525", \
            "0.1515979, 0.1576433, 0.167356, 0.1894872, 0.2095841, 0.2400184, 0.2862599, 0.3567247, 0.4643585, 0.6290528, 1.268117", \
            "0.1774856, 0.1835259, 0.1932231, 0.2153117, 0.23538, 0.2657979, 0.3120561, 0.3825808, 0.4903099, 0.6551087, 1.294351", \
            "0.2104371, 0.2165737, 0.2263833, 0.2486042, 0.2687213, 0.2991715, 0.3454233, 0.4159625, 0.5237484, 0.6886416, 1.32802", \
            "0.2293323, 0.2355553, 0.2454698, 0.2678246, 0.2879865, 0.3184463, 0.364727, 0.4352974, 0.5430907, 0.7080122, 1.34748", \
            "0.2488243, 0.2551736, 0.2652459, 0.287815, 0.3080667, 0.3385725, 0.3848491, 0.4554131, 0.5632591, 0.7281939, 1.367735", \
            "0.2682778, 0.2748132, 0.2851219, 0.3080277, 0.3284339, 0.3590363, 0.4053338, 0.4758726, 0.5836985, 0.7487001, 1.388339", \
            "0.2861373, 0.2929483, 0.3036137, 0.3270471, 0.3477141, 0.3785001, 0.4248656, 0.495384, 0.6031676, 0.7681486, 1.407923", \
            "0.2996556, 0.3068489, 0.318025, 0.3422597, 0.3633536, 0.3944714, 0.440997, 0.5115185, 0.6192463, 0.7841798, 1.424022");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1379725, 0.1405267, 0.1444324, 0.1526135, 0.1593931, 0.1688477, 0.1819726, 0.2002881, 0.226185, 0.2635782, 0.4016898", \
            "0.1445306, 0.1470825, 0.1509885, 0.1591728, 0.1659568, 0.1754139, 0.188547, 0.2068682, 0.2327704, 0.2701291, 0.408203", \
            "0.1542828, 0.1568341, 0.1607401, 0.1689257, 0.175711, 0.1851707, 0.1983095, 0.2166363, 0.242545, 0.2799105, 0.4179199", \
            "0.1729951, 0.1755445, 0.1794492, 0.1876372, 0.1944249, 0.2038892, 0.2170341, 0.2353683, 0.2612879, 0.2986681, 0.4367302", \
            "0.20905, 0.2115997, 0.2155078, 0.223703, 0.2304993, 0.2399745, 0.2531328, 0.2714832, 0.2974205, 0.3348177, 0.4729835", \
            "0.2748892, 0.277479, 0.2814425, 0.2897367, 0.2965988, 0.3061535, 0.3193957, 0.3378281, 0.3638346, 0.4012822, 0.5394364", \
            "0.3219702, 0.3247254, 0.3289295, 0.3376641, 0.3448311, 0.3547335, 0.3683302, 0.3870546, 0.4132693, 0.4508528, 0.5891119", \
            "0.3778799, 0.380856, 0.3853915, 0.3947598, 0.4023846, 0.4128289, 0.4270343, 0.4464235, 0.4732848, 0.5113896, 0.649958", \
            "0.4451379, 0.4483955, 0.4533535, 0.4635733, 0.4718413, 0.4830615, 0.498129, 0.5184012, 0.5460851, 0.5848683, 0.7243723", \
            "0.5261252, 0.5297162, 0.5351808, 0.5464475, 0.5555387, 0.5678103, 0.5841048, 0.6056488, 0.6345199, 0.6742882, 0.814798", \
            "0.6212993, 0.6252591, 0.6312956, 0.6437441, 0.6537911, 0.6673241, 0.6851856, 0.7084791, 0.7390295, 0.7802026, 0.9221735");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05163083, 0.05891135, 0.07101404, 0.09970312, 0.1264867, 0.1677075, 0.2310909, 0.3284543, 0.4778715, 0.7070695, 1.597879", \
            "0.05163059, 0.05891136, 0.07101444, 0.09970436, 0.1264863, 0.1677073, 0.2310912, 0.3284529, 0.4778712, 0.707071, 1.597883", \
            "0.05163205, 0.05891391, 0.07101834, 0.09970824, 0.1264902, 0.1677084, 0.2310922, 0.3284534, 0.4778694, 0.7070726, 1.597885", \
            "0.05165367, 0.05893576, 0.0710395, 0.09972445, 0.1265029, 0.1677166, 0.2310964, 0.3284556, 0.4778701, 0.7070672, 1.597889", \
            "0.05194671, 0.05919495, 0.07125166, 0.09985935, 0.1265926, 0.167766, 0.2311165, 0.3284585, 0.4778741, 0.7070709, 1.597886", \
            "0.05310695, 0.06028929, 0.07224889, 0.1006322, 0.1271793, 0.1681545, 0.2313332, 0.3285433, 0.4778836, 0.7070686, 1.59788", \
            "0.05406128, 0.06118998, 0.07305035, 0.1012433, 0.1276818, 0.1685413, 0.2315655, 0.3286828, 0.4779672, 0.7070805, 1.597892", \
            "0.05545168, 0.06250806, 0.07424797, 0.1021773, 0.1284103, 0.1690391, 0.231914, 0.3288692, 0.4780729, 0.7071718, 1.597889", \
            "0.05754795, 0.06449781, 0.07606822, 0.1036262, 0.129568, 0.169856, 0.2323846, 0.3291312, 0.4782139, 0.7072615, 1.597907", \
            "0.06071281, 0.06752038, 0.07885931, 0.1059008, 0.1314234, 0.1712065, 0.2332209, 0.3295447, 0.4784004, 0.7073724, 1.598005", \
            "0.06520783, 0.0718631, 0.08293783, 0.1093443, 0.1343153, 0.1733874, 0.2346323, 0.3302826, 0.4786928, 0.7075105, 1.598081");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.03153788, 0.03367513, 0.03702195, 0.0443869, 0.05089247, 0.06058292, 0.0751548, 0.09729187, 0.1312944, 0.1839981, 0.3939838", \
            "0.03153669, 0.03367567, 0.03702235, 0.04438496, 0.05089312, 0.06058272, 0.07515771, 0.09729097, 0.1312953, 0.183995, 0.3939538", \
            "0.03154117, 0.03367942, 0.03702475, 0.04438627, 0.05089651, 0.06059117, 0.07515996, 0.09729473, 0.1312861, 0.1839975, 0.3939436", \
            "0.03155913, 0.0336981, 0.0370447, 0.04440172, 0.0509117, 0.060603, 0.07516626, 0.09729027, 0.131279, 0.1840008, 0.3939918", \
            "0.03162725, 0.0337668, 0.03711056, 0.04446515, 0.05096525, 0.06064443, 0.07520313, 0.09732318, 0.131298, 0.1839892, 0.393993", \
            "0.03293682, 0.03503432, 0.03831055, 0.0455073, 0.05188862, 0.06143183, 0.07583904, 0.0978106, 0.1316536, 0.1842209, 0.3940027", \
            "0.03610314, 0.03823495, 0.04152429, 0.04865582, 0.05491322, 0.06421429, 0.0782573, 0.09974612, 0.1330526, 0.1851195, 0.3942408", \
            "0.04023701, 0.04246038, 0.04584707, 0.05304323, 0.05925352, 0.06843949, 0.08224815, 0.1033977, 0.1361789, 0.1875491, 0.3950519", \
            "0.04546328, 0.04784846, 0.05143558, 0.05887406, 0.06514033, 0.07424728, 0.08778285, 0.1084139, 0.1405176, 0.191128, 0.396773", \
            "0.05183695, 0.05445166, 0.05834434, 0.06625494, 0.07274886, 0.081952, 0.09533242, 0.1154602, 0.1466822, 0.1960661, 0.3992678", \
            "0.0592174, 0.06211901, 0.0664075, 0.07498408, 0.08187569, 0.09141898, 0.1049151, 0.1247285, 0.1550784, 0.2029786, 0.4026401");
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
            "0.04565689, 0.05184346, 0.06173301, 0.08406413, 0.1042025, 0.1345952, 0.1807013, 0.2509634, 0.3583717, 0.5228946, 1.161708", \
            "0.04941395, 0.0554099, 0.06516733, 0.08760519, 0.1079902, 0.1387501, 0.185276, 0.2559377, 0.3636771, 0.5284068, 1.167514", \
            "0.05771046, 0.06348251, 0.07297196, 0.09508338, 0.11538, 0.1461774, 0.1928829, 0.2638227, 0.3718715, 0.5368821, 1.176339", \
            "0.07538005, 0.08077698, 0.08982552, 0.1113796, 0.1313921, 0.1619624, 0.2085704, 0.2795849, 0.3878573, 0.5531702, 1.193125", \
            "0.1022163, 0.1099502, 0.1214846, 0.1445613, 0.1639872, 0.1941017, 0.2403245, 0.3110693, 0.4192586, 0.5846884, 1.225201", \
            "0.1398616, 0.1504141, 0.1661427, 0.1976562, 0.2225569, 0.2557954, 0.3014177, 0.3715738, 0.4792714, 0.6443933, 1.284984", \
            "0.1648482, 0.1771394, 0.1955123, 0.2323967, 0.2615252, 0.3002904, 0.351097, 0.4208915, 0.5281864, 0.6929526, 1.333199", \
            "0.1950257, 0.2091971, 0.2304865, 0.2734558, 0.3074793, 0.3527527, 0.4119208, 0.4883591, 0.5950571, 0.759328, 1.398877", \
            "0.2326995, 0.2488834, 0.2733439, 0.3231237, 0.3627776, 0.4156797, 0.4848355, 0.5739077, 0.6878206, 0.8514248, 1.489843", \
            "0.2806105, 0.2989353, 0.3267825, 0.383982, 0.4299442, 0.4915989, 0.5724655, 0.6766595, 0.8093901, 0.9793952, 1.616163", \
            "0.3407362, 0.3613088, 0.3926866, 0.457631, 0.5102933, 0.58147, 0.6754176, 0.7968982, 0.9516673, 1.147293, 1.786786");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01501384, 0.01633948, 0.018408, 0.02299076, 0.02709891, 0.0332883, 0.04267232, 0.05697797, 0.07883815, 0.11231, 0.2424274", \
            "0.02035037, 0.02185574, 0.02401095, 0.02868054, 0.0328391, 0.03908414, 0.04852478, 0.06287133, 0.08476538, 0.1182626, 0.2483382", \
            "0.02525967, 0.0273651, 0.03043928, 0.03643662, 0.04107005, 0.04737489, 0.05684257, 0.07122402, 0.09315131, 0.1266799, 0.2566954", \
            "0.03033796, 0.03330217, 0.03764413, 0.04612231, 0.05266017, 0.06121603, 0.07225965, 0.08684384, 0.1087831, 0.1423257, 0.2724156", \
            "0.03431878, 0.03850886, 0.04466712, 0.05673505, 0.06604325, 0.07818772, 0.09375359, 0.1134806, 0.1383498, 0.1719526, 0.3020095", \
            "0.03437067, 0.04025445, 0.04892037, 0.06596112, 0.07914329, 0.09635521, 0.1183759, 0.1461324, 0.180826, 0.2240315, 0.3568313", \
            "0.03123898, 0.03822859, 0.04852676, 0.06879367, 0.08449043, 0.105005, 0.1312621, 0.164332, 0.2055591, 0.2567063, 0.4008509", \
            "0.02451393, 0.03280761, 0.04502882, 0.06908371, 0.08772426, 0.1121045, 0.143334, 0.182672, 0.2316469, 0.2922303, 0.4595572", \
            "0.01231551, 0.02216712, 0.03668763, 0.06527537, 0.08743178, 0.116422, 0.1535805, 0.2004088, 0.2586914, 0.3306562, 0.5283334", \
            "-0.008014316, 0.003688717, 0.02095048, 0.05495719, 0.08132331, 0.1158303, 0.1600763, 0.2158658, 0.2853122, 0.370998, 0.6053818", \
            "-0.03925833, -0.02543127, -0.005010422, 0.03527532, 0.06653716, 0.1074688, 0.1599724, 0.2262012, 0.3086715, 0.4104125, 0.6880083");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.04861045, 0.05627073, 0.06887712, 0.0983589, 0.1255871, 0.1672087, 0.2308822, 0.3283979, 0.4778656, 0.7070644, 1.597891", \
            "0.04826829, 0.05598823, 0.06866924, 0.09824997, 0.1255219, 0.1671756, 0.2308702, 0.3283937, 0.4778655, 0.7070665, 1.597895", \
            "0.04763998, 0.05544849, 0.06828288, 0.09806103, 0.1254127, 0.1671221, 0.2308486, 0.3283896, 0.4778647, 0.7070715, 1.597896", \
            "0.05236488, 0.05878075, 0.069907, 0.0977057, 0.1249966, 0.1669507, 0.2307883, 0.3283736, 0.4778626, 0.7070673, 1.59789", \
            "0.0682868, 0.07375256, 0.08267606, 0.1060811, 0.129693, 0.1681134, 0.2303591, 0.3282924, 0.477851, 0.707065, 1.597895", \
            "0.08580272, 0.09436508, 0.1073954, 0.1342601, 0.1537573, 0.18625, 0.2405507, 0.3305634, 0.4776933, 0.7070616, 1.597896", \
            "0.09927409, 0.1088143, 0.1232065, 0.1527502, 0.1768952, 0.2078125, 0.2574287, 0.3410011, 0.4801017, 0.7070146, 1.597895", \
            "0.1155276, 0.1264093, 0.1427175, 0.1757773, 0.2023642, 0.2387124, 0.286406, 0.3630247, 0.4927146, 0.7087152, 1.597894", \
            "0.1350255, 0.1475667, 0.1663521, 0.2041838, 0.2342578, 0.2747627, 0.3291879, 0.401972, 0.5211127, 0.7232373, 1.597887", \
            "0.1585448, 0.1729198, 0.1945972, 0.238403, 0.2730831, 0.319345, 0.3804438, 0.4615453, 0.5728633, 0.7590401, 1.597809", \
            "0.1867364, 0.202932, 0.227599, 0.2780709, 0.3182608, 0.371753, 0.4417051, 0.53278, 0.6528443, 0.8247459, 1.611324");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.008071065, 0.009561742, 0.01206449, 0.01800553, 0.02355612, 0.03207144, 0.0451636, 0.06523961, 0.09603581, 0.1433392, 0.3271518", \
            "0.00956311, 0.01074898, 0.01286594, 0.01827957, 0.02361658, 0.03208219, 0.04516166, 0.06522526, 0.09604, 0.1433212, 0.3271129", \
            "0.0135435, 0.0149572, 0.01716271, 0.02168397, 0.02613353, 0.03352578, 0.04562421, 0.06523641, 0.09605514, 0.1433018, 0.3271005", \
            "0.01978777, 0.02159156, 0.0243333, 0.03006593, 0.03482328, 0.04135067, 0.05145635, 0.06852762, 0.09693836, 0.1433394, 0.327154", \
            "0.02999462, 0.03244118, 0.03607906, 0.04342966, 0.04936271, 0.05749197, 0.06859812, 0.08374419, 0.1077181, 0.1484999, 0.3271606", \
            "0.0458606, 0.0492892, 0.05433106, 0.06427696, 0.07208141, 0.08252238, 0.09643524, 0.1149851, 0.1399025, 0.1748395, 0.3327854", \
            "0.05706355, 0.06114085, 0.06712399, 0.07886581, 0.08799968, 0.100097, 0.1160012, 0.1369325, 0.1646478, 0.2017347, 0.3472585", \
            "0.07100871, 0.07584811, 0.08293972, 0.09681881, 0.1075645, 0.1217021, 0.1400976, 0.1639921, 0.1951706, 0.2362699, 0.3754077", \
            "0.08873183, 0.09447946, 0.1028961, 0.1193388, 0.1320346, 0.1486718, 0.1701718, 0.1977924, 0.2333768, 0.2796084, 0.4229775", \
            "0.1113864, 0.1182215, 0.12823, 0.1477573, 0.162802, 0.182468, 0.2077785, 0.2400542, 0.2811596, 0.3338484, 0.4924829", \
            "0.1396643, 0.1477624, 0.1596349, 0.1827929, 0.2006026, 0.2238304, 0.253634, 0.2914685, 0.3392825, 0.3998557, 0.578078");
        }
      }
    }
  }
}

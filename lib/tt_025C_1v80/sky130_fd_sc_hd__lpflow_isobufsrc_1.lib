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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    is_isolation_cell : "true";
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
      capacitance : 0.001405799;
      rise_capacitance : 0.00146909;
      fall_capacitance : 0.001342507;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002148432;
      rise_capacitance : 0.002196012;
      fall_capacitance : 0.002100851;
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
            "0.080455, 0.09957112, 0.1213912, 0.1601545, 0.1897338, 0.2293139, 0.2823898, 0.3537013, 0.4496473, 0.5788673, 0.9877841", \
            "0.08610754, 0.1051235, 0.1268768, 0.1656255, 0.1952318, 0.2348577, 0.287988, 0.3593521, 0.4553419, 0.5845947, 0.9935517", \
            "0.09395695, 0.112798, 0.1344436, 0.1731489, 0.2027844, 0.2424779, 0.2957055, 0.3671817, 0.4632824, 0.5926335, 1.001735", \
            "0.1070546, 0.1257288, 0.1472664, 0.1859004, 0.21554, 0.2552772, 0.3085907, 0.3801868, 0.4764261, 0.6059166, 1.01525", \
            "0.1244886, 0.1431129, 0.1645332, 0.2030002, 0.2325809, 0.272291, 0.325619, 0.3972752, 0.4936156, 0.6232348, 1.032839", \
            "0.1449493, 0.1633257, 0.1846167, 0.2230279, 0.2526118, 0.2923013, 0.3455546, 0.4171818, 0.5135428, 0.6432289, 1.053057", \
            "0.1559238, 0.1742215, 0.1953888, 0.2336369, 0.2631323, 0.302797, 0.3561431, 0.4277587, 0.5240901, 0.6537748, 1.06367", \
            "0.1663325, 0.1846278, 0.2056729, 0.243736, 0.2731322, 0.3126978, 0.3659471, 0.4376185, 0.5340299, 0.6636825, 1.073598", \
            "0.1751756, 0.1936452, 0.2145975, 0.2524447, 0.2817206, 0.3211683, 0.3743046, 0.4458699, 0.5422466, 0.6720511, 1.081938", \
            "0.1805024, 0.1995331, 0.2205095, 0.2581262, 0.287251, 0.3265504, 0.379547, 0.4509831, 0.547243, 0.6769396, 1.087013", \
            "0.1793358, 0.1995948, 0.2209047, 0.2583668, 0.2873119, 0.3264259, 0.3792487, 0.4505257, 0.5466422, 0.6762126, 1.086244");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.1069455, 0.114783, 0.1224688, 0.1343457, 0.1425245, 0.1527595, 0.165688, 0.1822155, 0.2036295, 0.2317466, 0.3191232", \
            "0.1126082, 0.1204427, 0.1281306, 0.1400141, 0.1481973, 0.1584366, 0.171369, 0.1879001, 0.2093175, 0.2374381, 0.3248238", \
            "0.1221123, 0.1299243, 0.1376002, 0.1494757, 0.1576574, 0.1678965, 0.1808295, 0.1973614, 0.2187798, 0.2469015, 0.3342909", \
            "0.141095, 0.1488833, 0.156547, 0.16842, 0.1766046, 0.1868483, 0.1997869, 0.2163248, 0.2377485, 0.2658748, 0.3532724", \
            "0.1779192, 0.1856866, 0.1933525, 0.2052525, 0.2134601, 0.2237308, 0.2366967, 0.253259, 0.2747035, 0.3028481, 0.390273", \
            "0.2414243, 0.2497865, 0.2579015, 0.270302, 0.2787294, 0.289192, 0.3023178, 0.3190038, 0.3405322, 0.3687268, 0.4561873", \
            "0.2842944, 0.2933834, 0.3020886, 0.3152007, 0.324045, 0.334946, 0.3485087, 0.3656006, 0.38739, 0.4157071, 0.5031848", \
            "0.3351697, 0.3451653, 0.3546636, 0.3687442, 0.378092, 0.3894904, 0.4035282, 0.421052, 0.4432944, 0.4720527, 0.5599652", \
            "0.3965148, 0.407582, 0.4180677, 0.4334554, 0.4435131, 0.455607, 0.4703029, 0.4884252, 0.5111683, 0.5402807, 0.6287476", \
            "0.470818, 0.483102, 0.4947396, 0.5117443, 0.5227532, 0.5358205, 0.5514403, 0.5703981, 0.5938576, 0.6235188, 0.7124151", \
            "0.5590065, 0.5725976, 0.5854931, 0.6043178, 0.6164552, 0.6307568, 0.6476238, 0.6677267, 0.6921704, 0.7226151, 0.8122852");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.05379745, 0.07799801, 0.1063184, 0.1577061, 0.1974516, 0.2510244, 0.323248, 0.4206354, 0.551963, 0.7290745, 1.290126", \
            "0.05379761, 0.07799762, 0.106318, 0.1577059, 0.1974517, 0.2510242, 0.323248, 0.4206356, 0.5519629, 0.7290745, 1.290126", \
            "0.05379943, 0.07799705, 0.1063176, 0.157706, 0.1974515, 0.2510244, 0.323248, 0.4206356, 0.5519629, 0.7290746, 1.290126", \
            "0.0538342, 0.07799954, 0.1063163, 0.1577057, 0.1974514, 0.2510243, 0.3232479, 0.4206353, 0.5519628, 0.7290745, 1.290126", \
            "0.05455714, 0.0784551, 0.1066101, 0.1578394, 0.1974757, 0.2510245, 0.323248, 0.4206356, 0.5519628, 0.7290744, 1.290126", \
            "0.05548707, 0.07903563, 0.1070941, 0.1583785, 0.1980067, 0.2514596, 0.3235576, 0.4208075, 0.5519722, 0.7290745, 1.290126", \
            "0.05662785, 0.07965645, 0.1074235, 0.1585336, 0.1982934, 0.2517466, 0.3238323, 0.4210737, 0.5522474, 0.7291907, 1.290126", \
            "0.05854214, 0.08076221, 0.1080397, 0.1587973, 0.1984086, 0.2519243, 0.3241244, 0.4213617, 0.5525219, 0.7294614, 1.290129", \
            "0.06167421, 0.0827414, 0.1091959, 0.1593026, 0.1987229, 0.2521302, 0.3242755, 0.4216523, 0.552826, 0.7297513, 1.290415", \
            "0.06642147, 0.08617802, 0.1113677, 0.1602927, 0.1993237, 0.2524996, 0.3245294, 0.4218112, 0.5530669, 0.7300702, 1.290706", \
            "0.07289622, 0.09154612, 0.1151914, 0.1622151, 0.2005007, 0.2531863, 0.3249586, 0.4221229, 0.553306, 0.7303041, 1.291024");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.02478496, 0.03007817, 0.03590389, 0.04600048, 0.05359682, 0.06370997, 0.07728874, 0.09568416, 0.1207943, 0.1552123, 0.266854", \
            "0.0247872, 0.03007982, 0.03590427, 0.04599875, 0.05359432, 0.06370872, 0.07728713, 0.09568285, 0.1207926, 0.1552118, 0.2668532", \
            "0.02479866, 0.03009387, 0.03591639, 0.0460084, 0.05360238, 0.06371397, 0.07728999, 0.09568443, 0.1207933, 0.1552129, 0.2668527", \
            "0.02484208, 0.03014505, 0.03596732, 0.04604772, 0.0536337, 0.06373665, 0.07730572, 0.09569406, 0.1207991, 0.1552156, 0.2668541", \
            "0.02503818, 0.03034377, 0.03614671, 0.04618501, 0.05374392, 0.06381935, 0.07736323, 0.09573185, 0.1208222, 0.1552281, 0.266857", \
            "0.02895664, 0.0339197, 0.03930414, 0.04871576, 0.05590611, 0.06559334, 0.07873986, 0.09673903, 0.1215205, 0.1556748, 0.2669879", \
            "0.03285515, 0.03784627, 0.04316684, 0.05240308, 0.05945058, 0.06895031, 0.08178447, 0.09933744, 0.1235716, 0.1571448, 0.2674384", \
            "0.03766552, 0.04286164, 0.0481882, 0.05718436, 0.06399254, 0.07317782, 0.0857063, 0.1029575, 0.1268561, 0.1598757, 0.2689255", \
            "0.04349701, 0.04906673, 0.05459308, 0.06352979, 0.07013117, 0.07897478, 0.09102026, 0.1076534, 0.1308293, 0.1632681, 0.2711878", \
            "0.05041885, 0.05648911, 0.06240186, 0.07159481, 0.07812262, 0.08669284, 0.09825208, 0.1141767, 0.1364412, 0.1678146, 0.2738919", \
            "0.05827688, 0.06492253, 0.0713457, 0.08110057, 0.08778607, 0.09628538, 0.1074792, 0.1227243, 0.1439899, 0.1740951, 0.2773597");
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
            "0.0639871, 0.08270788, 0.1040939, 0.1423012, 0.1716101, 0.2109564, 0.2638489, 0.3350306, 0.4308956, 0.560074, 0.9689868", \
            "0.06969182, 0.08831791, 0.1097715, 0.1482109, 0.177691, 0.2172281, 0.2703149, 0.341681, 0.4377115, 0.5670327, 0.9761658", \
            "0.07854658, 0.09699391, 0.1183317, 0.1567274, 0.1862442, 0.2258631, 0.2790699, 0.3505805, 0.4467643, 0.5762343, 0.9856219", \
            "0.0946663, 0.1130066, 0.1342099, 0.172437, 0.2018852, 0.2414709, 0.2946951, 0.3662771, 0.4625779, 0.5921936, 1.001889", \
            "0.1219521, 0.1425722, 0.1640478, 0.2021939, 0.2315674, 0.2710677, 0.3242147, 0.395752, 0.4920602, 0.6217419, 1.0317", \
            "0.1625159, 0.1880131, 0.214211, 0.2566527, 0.2865581, 0.3261051, 0.3792512, 0.4507549, 0.5470192, 0.6766764, 1.08673", \
            "0.1900422, 0.2194907, 0.2490471, 0.295875, 0.3287064, 0.3700388, 0.4233277, 0.4949022, 0.5911993, 0.7208634, 1.130927", \
            "0.2228592, 0.2574317, 0.2915158, 0.3442551, 0.3805404, 0.4257867, 0.4825416, 0.5546093, 0.6510416, 0.7807834, 1.190905", \
            "0.2629447, 0.3037471, 0.3436906, 0.4043972, 0.445354, 0.4956928, 0.5579282, 0.6354817, 0.7332697, 0.8632364, 1.273573", \
            "0.31304, 0.3609149, 0.4078818, 0.4787976, 0.5259851, 0.5831582, 0.6527696, 0.7382043, 0.8440661, 0.9768, 1.387702", \
            "0.375461, 0.4308328, 0.4855229, 0.5683107, 0.6231757, 0.6890649, 0.7682199, 0.8638924, 0.9806349, 1.124674, 1.540803");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.0179006, 0.02220914, 0.02700855, 0.03541574, 0.04178701, 0.05028279, 0.06164402, 0.07687544, 0.09733395, 0.1248527, 0.2118215", \
            "0.02385606, 0.02802416, 0.03278195, 0.04118015, 0.04755462, 0.05605567, 0.06742274, 0.08265974, 0.1031235, 0.1306472, 0.2176283", \
            "0.0317094, 0.03655193, 0.04137696, 0.04964228, 0.05599331, 0.06448617, 0.07585197, 0.09109019, 0.1115557, 0.1390813, 0.2260668", \
            "0.04139336, 0.04807633, 0.05477282, 0.06506899, 0.07197768, 0.0804467, 0.091754, 0.1069645, 0.1274138, 0.1549281, 0.2418993", \
            "0.05247669, 0.06182401, 0.07120754, 0.08561644, 0.09525552, 0.1068599, 0.1207326, 0.1372247, 0.1575987, 0.1850359, 0.2719084", \
            "0.062937, 0.07602071, 0.08919916, 0.1094528, 0.1229836, 0.1392392, 0.1586104, 0.1815481, 0.2085773, 0.2403223, 0.3276791", \
            "0.0667727, 0.08231057, 0.09798228, 0.1220885, 0.1381943, 0.1575325, 0.1805526, 0.2077685, 0.2397763, 0.2772825, 0.3725834", \
            "0.06835914, 0.08679271, 0.1054089, 0.1340667, 0.1532177, 0.1762074, 0.2035568, 0.2358535, 0.2737755, 0.3181236, 0.4301023", \
            "0.06624292, 0.08814513, 0.1102916, 0.1444123, 0.1672226, 0.1946042, 0.2271673, 0.2655921, 0.3106538, 0.3632642, 0.4956725", \
            "0.0581695, 0.08421859, 0.1105939, 0.1512709, 0.1784793, 0.2111462, 0.2499915, 0.2958103, 0.3494991, 0.4121009, 0.5692171", \
            "0.04143903, 0.07229462, 0.1035825, 0.1518961, 0.1842387, 0.2230854, 0.2692885, 0.3237817, 0.3876071, 0.4619659, 0.6481828");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.0538383, 0.07801445, 0.1063229, 0.1577065, 0.1974517, 0.2510243, 0.3232478, 0.4206356, 0.5519629, 0.7290746, 1.290126", \
            "0.05385607, 0.07801869, 0.1063235, 0.1577064, 0.1974517, 0.2510244, 0.3232479, 0.4206355, 0.5519629, 0.7290744, 1.290126", \
            "0.0539186, 0.07803647, 0.1063274, 0.1577064, 0.1974517, 0.2510242, 0.323248, 0.4206356, 0.5519629, 0.7290743, 1.290126", \
            "0.05520071, 0.0783734, 0.1064067, 0.1577118, 0.1974521, 0.2510242, 0.3232478, 0.4206355, 0.551963, 0.7290745, 1.290126", \
            "0.06361075, 0.08444183, 0.1101995, 0.1588616, 0.1976505, 0.2510384, 0.3232483, 0.4206356, 0.5519628, 0.7290746, 1.290126", \
            "0.08201751, 0.1030187, 0.1263137, 0.1702271, 0.2061441, 0.2561042, 0.3252922, 0.4207687, 0.5519628, 0.7290745, 1.290126", \
            "0.09618096, 0.1177701, 0.142014, 0.1841806, 0.2178052, 0.2653272, 0.3318831, 0.4244857, 0.5525953, 0.7290747, 1.290126", \
            "0.1145939, 0.1373391, 0.1624, 0.2058442, 0.2383705, 0.2825059, 0.3455103, 0.4343157, 0.558387, 0.7304972, 1.290126", \
            "0.1379995, 0.1627323, 0.1893757, 0.2344818, 0.267922, 0.3120343, 0.3706978, 0.4543722, 0.5729775, 0.7393069, 1.290127", \
            "0.1667524, 0.1945081, 0.223826, 0.2721078, 0.3070779, 0.3525012, 0.412069, 0.4908487, 0.6021756, 0.7607326, 1.294688", \
            "0.2002561, 0.2319741, 0.2651526, 0.3185389, 0.3562447, 0.4042693, 0.4660896, 0.5466722, 0.6528411, 0.8015093, 1.313609");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01386291, 0.01886323, 0.02461168, 0.0349867, 0.0430074, 0.05383185, 0.06844818, 0.08819072, 0.1148491, 0.1508393, 0.2649509", \
            "0.01424244, 0.01883761, 0.02440175, 0.03486852, 0.04293659, 0.0537924, 0.06842881, 0.08818104, 0.1148454, 0.1508389, 0.2649513", \
            "0.01829371, 0.02190767, 0.0265821, 0.03576824, 0.04326593, 0.05374815, 0.06836572, 0.0881561, 0.1148379, 0.150836, 0.2649514", \
            "0.02574219, 0.03042271, 0.0351397, 0.04266441, 0.04887692, 0.05785218, 0.07071019, 0.08899987, 0.1148436, 0.1508204, 0.2649513", \
            "0.0373013, 0.04368331, 0.05002674, 0.05977576, 0.06634554, 0.07433314, 0.08458769, 0.0997608, 0.122009, 0.1541618, 0.2649433", \
            "0.0548094, 0.06374345, 0.07249253, 0.08572997, 0.09453522, 0.1051348, 0.1178455, 0.133063, 0.1514259, 0.177538, 0.2735954", \
            "0.06695441, 0.07764122, 0.0880381, 0.1036478, 0.1139617, 0.1263176, 0.1410613, 0.1586164, 0.1795141, 0.2044514, 0.2905833", \
            "0.0818549, 0.09466625, 0.1070589, 0.1255375, 0.1376708, 0.1521376, 0.169317, 0.1896708, 0.2137709, 0.2423368, 0.3218407", \
            "0.1004646, 0.1158967, 0.1307444, 0.1527461, 0.1671108, 0.1841621, 0.2043146, 0.2280768, 0.2560726, 0.2890785, 0.3743179", \
            "0.1237779, 0.1424555, 0.1603355, 0.1866753, 0.2037817, 0.2240042, 0.2477994, 0.2757266, 0.3084725, 0.3468881, 0.4452355", \
            "0.1522375, 0.1748327, 0.1963666, 0.2279197, 0.2483119, 0.2723277, 0.3004723, 0.3333632, 0.3717578, 0.4165929, 0.5305002");
        }
      }
    }
  }
}

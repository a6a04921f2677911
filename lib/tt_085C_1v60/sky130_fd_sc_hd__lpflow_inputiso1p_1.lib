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
      capacitance : 0.001340186;
      rise_capacitance : 0.001422044;
      fall_capacitance : 0.001258328;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001343846;
      rise_capacitance : 0.001394936;
      fall_capacitance : 0.001292757;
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
            "0.07133585, 0.0855941, 0.1032767, 0.1372526, 0.1649071, 0.2037194, 0.2583288, 0.3352882, 0.4438489, 0.5970651, 1.118746", \
            "0.07767627, 0.09190559, 0.1095817, 0.1435883, 0.1712662, 0.2100988, 0.2647214, 0.3416871, 0.4502504, 0.6034691, 1.125174", \
            "0.08667636, 0.1008155, 0.1184385, 0.1524566, 0.1801723, 0.2190522, 0.2737209, 0.350724, 0.459314, 0.612551, 1.134283", \
            "0.1031989, 0.1172307, 0.1347909, 0.1688125, 0.1965751, 0.2355284, 0.2902817, 0.3673651, 0.4760215, 0.6293076, 1.151098", \
            "0.128927, 0.1432305, 0.1608352, 0.1947913, 0.2225476, 0.2615314, 0.3163482, 0.3935143, 0.5022552, 0.6556157, 1.177508", \
            "0.1619663, 0.1768171, 0.1946786, 0.2288298, 0.2567071, 0.295749, 0.3505398, 0.427722, 0.5365117, 0.6899357, 1.211945", \
            "0.1816223, 0.1970319, 0.2151253, 0.2492837, 0.2770936, 0.3161866, 0.3711971, 0.4483604, 0.5571383, 0.7105713, 1.232625", \
            "0.2026101, 0.2188983, 0.2374048, 0.2716777, 0.2994294, 0.3384367, 0.3933715, 0.4707753, 0.5796279, 0.7330409, 1.255107", \
            "0.2244938, 0.2421798, 0.2614075, 0.2959944, 0.3237145, 0.3626284, 0.4174603, 0.4947674, 0.6037814, 0.757359, 1.279386", \
            "0.2459377, 0.2656986, 0.2861733, 0.3214526, 0.349216, 0.3880416, 0.4427476, 0.5199361, 0.628843, 0.7825013, 1.304726", \
            "0.2643673, 0.2867955, 0.3092647, 0.3459017, 0.3738828, 0.4126739, 0.4672385, 0.5442797, 0.6530561, 0.8065977, 1.329124");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2462494, 0.26434, 0.2831463, 0.3128982, 0.3336089, 0.3597018, 0.3929569, 0.4360347, 0.4929519, 0.5697685, 0.8231025", \
            "0.2485358, 0.2666122, 0.2854189, 0.3151789, 0.3358952, 0.3619939, 0.3952545, 0.438337, 0.4952583, 0.5720786, 0.8254213", \
            "0.2547529, 0.2727909, 0.2915722, 0.3213117, 0.3420221, 0.3681178, 0.4013773, 0.4444599, 0.501382, 0.5782035, 0.8315527", \
            "0.2696767, 0.2876921, 0.3064475, 0.3361556, 0.3568537, 0.3829417, 0.4161975, 0.4592793, 0.5162021, 0.5930251, 0.846381", \
            "0.3013774, 0.3193797, 0.3381126, 0.3677874, 0.388473, 0.4145549, 0.4478112, 0.4908977, 0.5478269, 0.6246568, 0.8780256", \
            "0.363008, 0.3809676, 0.3996555, 0.4292869, 0.4499633, 0.4760484, 0.5093186, 0.5524254, 0.6093767, 0.6862273, 0.9396299", \
            "0.413, 0.4309344, 0.4496086, 0.4792384, 0.4999232, 0.5260239, 0.5593147, 0.6024443, 0.6594177, 0.7362874, 0.9897178", \
            "0.4774629, 0.4960956, 0.5151803, 0.5451621, 0.5659974, 0.592232, 0.6256372, 0.6688582, 0.7258975, 0.8028074, 1.056263", \
            "0.5547045, 0.5747115, 0.5949889, 0.6264808, 0.6481785, 0.6753339, 0.709507, 0.7532568, 0.8106263, 0.887703, 1.141187", \
            "0.6467553, 0.6686633, 0.6905866, 0.7239313, 0.7465475, 0.7746023, 0.8098243, 0.8548054, 0.913521, 0.991638, 1.24551", \
            "0.7534995, 0.7776291, 0.8016686, 0.8376894, 0.8616497, 0.8909779, 0.9273844, 0.973407, 1.032919, 1.111905, 1.368232");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02898999, 0.04600954, 0.06914491, 0.1160024, 0.154972, 0.2100938, 0.2879769, 0.3979677, 0.5532893, 0.7726211, 1.519701", \
            "0.02899329, 0.04601553, 0.06914791, 0.1160027, 0.1549717, 0.2100939, 0.287977, 0.3979676, 0.5532894, 0.7726211, 1.519701", \
            "0.02901491, 0.04603819, 0.0691611, 0.1160056, 0.154973, 0.2100942, 0.2879767, 0.3979678, 0.5532891, 0.7726207, 1.519701", \
            "0.02917873, 0.04613776, 0.06921129, 0.1160185, 0.154977, 0.210095, 0.2879772, 0.3979674, 0.5532892, 0.772621, 1.5197", \
            "0.03093617, 0.04733045, 0.06990581, 0.1162329, 0.1550486, 0.2101111, 0.2879789, 0.3979677, 0.5532891, 0.7726212, 1.519701", \
            "0.03425238, 0.04986378, 0.0717965, 0.1175472, 0.1560041, 0.2107597, 0.2883741, 0.3981153, 0.5532927, 0.7726211, 1.519701", \
            "0.03712613, 0.05203446, 0.07326696, 0.1183116, 0.156715, 0.2113193, 0.2888314, 0.3985417, 0.5535882, 0.7726348, 1.519701", \
            "0.04113328, 0.05523126, 0.07552452, 0.1194691, 0.1573889, 0.2118727, 0.2893729, 0.3990076, 0.554027, 0.7730511, 1.519701", \
            "0.0465952, 0.05995614, 0.0790507, 0.1214002, 0.1586101, 0.2125456, 0.2898155, 0.3995503, 0.5545179, 0.7735128, 1.519878", \
            "0.05373417, 0.06671895, 0.08451317, 0.1246339, 0.1607427, 0.2137917, 0.2904587, 0.3999176, 0.5550791, 0.7740352, 1.520356", \
            "0.06244832, 0.07573862, 0.09245439, 0.1298744, 0.1643638, 0.2160107, 0.2916624, 0.4005259, 0.5554107, 0.7745935, 1.520854");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.04914007, 0.06050996, 0.07332675, 0.09581122, 0.1130168, 0.1363651, 0.1685406, 0.2136387, 0.277847, 0.3702313, 0.6953188", \
            "0.04914011, 0.06051016, 0.07332736, 0.09581253, 0.1130176, 0.1363659, 0.1685409, 0.2136383, 0.2778464, 0.3702328, 0.6953191", \
            "0.04914042, 0.06051064, 0.0733294, 0.09581641, 0.1130213, 0.1363692, 0.1685429, 0.2136395, 0.2778478, 0.3702317, 0.69532", \
            "0.04914068, 0.06051271, 0.07333555, 0.09582873, 0.1130346, 0.1363802, 0.1685516, 0.2136452, 0.2778496, 0.3702331, 0.6953182", \
            "0.04914208, 0.06052276, 0.07336168, 0.09586994, 0.1130761, 0.1364171, 0.1685794, 0.2136635, 0.2778607, 0.3702399, 0.6953211", \
            "0.04918167, 0.06060344, 0.0734748, 0.09599817, 0.1131969, 0.1365191, 0.168656, 0.2137151, 0.2778913, 0.3702551, 0.6953218", \
            "0.0495182, 0.06091873, 0.07376318, 0.0962387, 0.1134039, 0.1366875, 0.1687858, 0.2138069, 0.2779521, 0.3702913, 0.6953304", \
            "0.05361736, 0.0643505, 0.07656495, 0.09824734, 0.1150243, 0.1379695, 0.1697689, 0.2145291, 0.2784492, 0.3706047, 0.6954145", \
            "0.06033278, 0.07109818, 0.0831692, 0.1046423, 0.1211397, 0.1435296, 0.1745449, 0.218328, 0.2811253, 0.3722644, 0.6958475", \
            "0.06894646, 0.08000387, 0.09188844, 0.1126117, 0.1286964, 0.1508276, 0.1817258, 0.2253866, 0.2875139, 0.3774521, 0.6978016", \
            "0.07909409, 0.0908648, 0.1030673, 0.1233899, 0.1388901, 0.1602006, 0.1900765, 0.2326677, 0.2942485, 0.3840147, 0.7022412");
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
            "0.07618034, 0.09047965, 0.1082158, 0.1422924, 0.1700129, 0.2088962, 0.2635774, 0.3406062, 0.4492323, 0.6025095, 1.124298", \
            "0.08237224, 0.09665579, 0.114386, 0.1484806, 0.1762164, 0.2151134, 0.2698035, 0.3468364, 0.4554645, 0.6087442, 1.130558", \
            "0.09137218, 0.1055874, 0.1232667, 0.1573537, 0.1851122, 0.2240418, 0.2787656, 0.3558271, 0.4644759, 0.6177703, 1.139607", \
            "0.1081879, 0.1222842, 0.1398911, 0.173964, 0.201757, 0.2407464, 0.2955426, 0.372675, 0.4813839, 0.6347242, 1.156617", \
            "0.1357934, 0.1500801, 0.1676697, 0.2016786, 0.2294685, 0.2684882, 0.3233446, 0.4005545, 0.509343, 0.6627534, 1.184746", \
            "0.1719252, 0.1866969, 0.2045508, 0.2387482, 0.2666689, 0.3056932, 0.3605349, 0.4377686, 0.5466092, 0.7000837, 1.222191", \
            "0.1937088, 0.2089612, 0.2270089, 0.2612025, 0.2890536, 0.3281929, 0.3832135, 0.4604274, 0.5692647, 0.722754, 1.24491", \
            "0.2173056, 0.2333059, 0.2516995, 0.285977, 0.3137731, 0.3528351, 0.4078272, 0.4852897, 0.5941653, 0.7476455, 1.269826", \
            "0.242469, 0.2596582, 0.2786518, 0.3131738, 0.3409339, 0.3799115, 0.4348128, 0.5121894, 0.6212729, 0.7748847, 1.29705", \
            "0.2680372, 0.2870403, 0.3070664, 0.3421346, 0.3699136, 0.4088069, 0.4635978, 0.5408717, 0.6498619, 0.8036021, 1.325954", \
            "0.2914998, 0.3129121, 0.334617, 0.3707605, 0.3986882, 0.4375305, 0.4921934, 0.5693405, 0.6782207, 0.8318624, 1.354541");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2637647, 0.2821627, 0.3012386, 0.3313266, 0.352216, 0.3784844, 0.4119063, 0.4551405, 0.5122032, 0.5891535, 0.8427154", \
            "0.2675042, 0.2858788, 0.3049503, 0.3350417, 0.3559347, 0.3822074, 0.4156339, 0.4588727, 0.5159404, 0.5928982, 0.8464963", \
            "0.2746809, 0.2930327, 0.3120978, 0.3421973, 0.3631012, 0.3893889, 0.422833, 0.4660905, 0.5231768, 0.6001532, 0.853788", \
            "0.2892354, 0.307583, 0.3266474, 0.3567561, 0.3776733, 0.4039814, 0.4374517, 0.4807387, 0.5378562, 0.6148634, 0.8685595", \
            "0.3176369, 0.3359621, 0.3550086, 0.3851034, 0.4060234, 0.4323441, 0.4658357, 0.5091495, 0.5662962, 0.6433329, 0.8970853", \
            "0.370872, 0.3891076, 0.4080813, 0.4381154, 0.4590239, 0.4853493, 0.5188594, 0.5621999, 0.6193762, 0.6964419, 0.9502455", \
            "0.4132907, 0.4314945, 0.4504439, 0.4804626, 0.5013735, 0.52771, 0.561238, 0.6045998, 0.6617972, 0.7388815, 0.9927133", \
            "0.4663714, 0.485426, 0.5050376, 0.535606, 0.5567348, 0.5832557, 0.6169357, 0.6604161, 0.7176973, 0.7948324, 1.048697", \
            "0.5313317, 0.5513061, 0.5718301, 0.6038759, 0.6259209, 0.6534227, 0.68807, 0.732255, 0.7899791, 0.8673489, 1.121301", \
            "0.6117942, 0.6329353, 0.6545654, 0.6881462, 0.7111116, 0.7396106, 0.7753165, 0.8207524, 0.8798001, 0.9583599, 1.212899", \
            "0.7084705, 0.7310627, 0.7540625, 0.7895244, 0.8136131, 0.8433317, 0.880308, 0.9269935, 0.9871536, 1.066627, 1.323374");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02939865, 0.04640789, 0.06951202, 0.1163258, 0.1552735, 0.2103763, 0.288242, 0.3982178, 0.5535256, 0.7728452, 1.519903", \
            "0.02939521, 0.04640765, 0.06951219, 0.116325, 0.1552729, 0.2103753, 0.2882416, 0.3982172, 0.5535258, 0.772845, 1.519903", \
            "0.02939596, 0.0464147, 0.06951684, 0.1163244, 0.1552718, 0.2103744, 0.2882404, 0.3982168, 0.5535252, 0.772845, 1.519903", \
            "0.02945346, 0.04644909, 0.06952893, 0.11632, 0.1552646, 0.2103678, 0.2882353, 0.3982132, 0.5535229, 0.7728436, 1.519902", \
            "0.03084479, 0.04733254, 0.07001076, 0.116436, 0.1552987, 0.2103709, 0.2882321, 0.3982098, 0.5535204, 0.7728415, 1.5199", \
            "0.0337848, 0.04961355, 0.07173173, 0.1176198, 0.156142, 0.2109373, 0.288567, 0.3983032, 0.5535351, 0.7728508, 1.519905", \
            "0.0363104, 0.05151046, 0.07301097, 0.118325, 0.1568161, 0.2114684, 0.2890172, 0.39874, 0.5537856, 0.7728709, 1.519912", \
            "0.0398503, 0.05428829, 0.07496083, 0.1193222, 0.1574065, 0.2120017, 0.2895384, 0.3992044, 0.5542326, 0.7732553, 1.519925", \
            "0.04472425, 0.05840286, 0.07798456, 0.1209682, 0.1584485, 0.2125837, 0.289971, 0.399733, 0.5547268, 0.7737285, 1.520079", \
            "0.05117328, 0.06434222, 0.08267219, 0.1236928, 0.1602417, 0.2136376, 0.2905318, 0.400103, 0.5552809, 0.7742607, 1.520577", \
            "0.05910681, 0.07234521, 0.08953626, 0.1280784, 0.1632417, 0.2154728, 0.2915422, 0.4006443, 0.5556284, 0.7748424, 1.521101");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.04914038, 0.06050953, 0.07332299, 0.09580014, 0.113004, 0.1363545, 0.168535, 0.2136384, 0.2778514, 0.3702379, 0.6953227", \
            "0.04914026, 0.06050981, 0.07332339, 0.09580301, 0.1130071, 0.1363572, 0.168537, 0.2136398, 0.2778518, 0.3702381, 0.695323", \
            "0.04914052, 0.06050999, 0.07332539, 0.09580645, 0.1130107, 0.1363605, 0.1685398, 0.2136412, 0.2778529, 0.370239, 0.6953225", \
            "0.04914052, 0.060511, 0.07332987, 0.09581563, 0.1130204, 0.1363694, 0.1685458, 0.2136455, 0.277854, 0.3702396, 0.6953227", \
            "0.0491411, 0.06051849, 0.07334864, 0.09584696, 0.1130519, 0.1363961, 0.1685649, 0.2136579, 0.2778609, 0.3702418, 0.6953216", \
            "0.04918228, 0.06059409, 0.07345131, 0.09595859, 0.1131541, 0.1364799, 0.168626, 0.2136965, 0.2778834, 0.3702525, 0.695325", \
            "0.04967825, 0.06100421, 0.07379841, 0.09623052, 0.113383, 0.1366632, 0.1687644, 0.2137936, 0.2779472, 0.3702909, 0.6953324", \
            "0.05352341, 0.06466289, 0.07702025, 0.0987086, 0.1153921, 0.1382307, 0.1699511, 0.2146569, 0.2785363, 0.3706607, 0.6954302", \
            "0.05759723, 0.06914896, 0.08198163, 0.104202, 0.1210728, 0.1437464, 0.1749025, 0.2187399, 0.281555, 0.3725618, 0.6959222", \
            "0.06292543, 0.07483314, 0.08795068, 0.1104509, 0.1274032, 0.1502275, 0.1815481, 0.2254456, 0.2877871, 0.3777396, 0.6980809", \
            "0.069759, 0.08206546, 0.09549519, 0.1182997, 0.1353413, 0.158149, 0.1892675, 0.2326753, 0.2945397, 0.384154, 0.7021695");
        }
      }
    }
  }
}

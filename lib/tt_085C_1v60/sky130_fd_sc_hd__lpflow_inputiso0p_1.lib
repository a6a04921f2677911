/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso0p_1__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    is_isolation_cell : "true";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.008174066;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.00650868;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.0119897;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.008034844;
    }
    cell_leakage_power : 0.008676823;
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
      capacitance : 0.001575274;
      rise_capacitance : 0.001632158;
      fall_capacitance : 0.00151839;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001505853;
      rise_capacitance : 0.001589275;
      fall_capacitance : 0.001422431;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(!SLEEP&A)";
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
            "0.1109598, 0.1276738, 0.1470178, 0.1823946, 0.2105056, 0.2496072, 0.3043823, 0.3814327, 0.4900453, 0.6432919, 1.165004", \
            "0.1168979, 0.1336111, 0.1529548, 0.1883432, 0.2164686, 0.2555864, 0.3103749, 0.3874326, 0.4960463, 0.6492938, 1.171032", \
            "0.1240475, 0.1407519, 0.1600777, 0.195449, 0.223578, 0.2627093, 0.3175155, 0.3945891, 0.5032136, 0.6564651, 1.178202", \
            "0.1364597, 0.1531049, 0.17237, 0.2076886, 0.2358146, 0.274965, 0.3298072, 0.4069222, 0.5155833, 0.6688616, 1.190623", \
            "0.1588032, 0.1754814, 0.1947281, 0.2300115, 0.2581344, 0.2973048, 0.352191, 0.4293667, 0.5380916, 0.691425, 1.213256", \
            "0.1924724, 0.2099793, 0.2298099, 0.2656777, 0.2939764, 0.3331833, 0.3880872, 0.4653021, 0.5740858, 0.7274849, 1.249422", \
            "0.2144405, 0.2324913, 0.2526761, 0.2887801, 0.3172319, 0.3567321, 0.4118209, 0.4890437, 0.5978389, 0.7512614, 1.273253", \
            "0.2392181, 0.2580344, 0.2787236, 0.3152163, 0.3437525, 0.3832538, 0.43849, 0.5160867, 0.62491, 0.7783384, 1.300368", \
            "0.2665408, 0.2864907, 0.3079198, 0.3450116, 0.3737069, 0.4132544, 0.4684516, 0.5460038, 0.6552397, 0.8088168, 1.330854", \
            "0.2952535, 0.3169296, 0.3394824, 0.3775078, 0.4064812, 0.4461476, 0.5013343, 0.5788097, 0.6879473, 0.841835, 1.364143", \
            "0.3227408, 0.346867, 0.3711251, 0.4105997, 0.4400395, 0.4799483, 0.5351809, 0.6125893, 0.7216258, 0.875406, 1.398283");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.152043, 0.165513, 0.1795195, 0.2021646, 0.2184768, 0.2397645, 0.2680656, 0.3064446, 0.3594295, 0.4335125, 0.6848229", \
            "0.1580941, 0.1715712, 0.1855892, 0.2082509, 0.2245708, 0.2458645, 0.27417, 0.3125527, 0.3655424, 0.4396342, 0.6909898", \
            "0.167548, 0.1810111, 0.1950233, 0.217689, 0.2340138, 0.2553124, 0.2836219, 0.3220074, 0.3749993, 0.4490934, 0.7004611", \
            "0.1862647, 0.199701, 0.2136891, 0.2363439, 0.2526722, 0.2739778, 0.3022948, 0.3406867, 0.3936836, 0.4677817, 0.7191587", \
            "0.2230631, 0.2364478, 0.2503948, 0.2730304, 0.2893656, 0.310687, 0.3390238, 0.3774352, 0.4304484, 0.5045597, 0.755956", \
            "0.2921455, 0.3054919, 0.3194262, 0.3420846, 0.3584502, 0.3798123, 0.4081949, 0.446651, 0.4997038, 0.5738476, 0.8252889", \
            "0.3441162, 0.3581682, 0.3725314, 0.3955188, 0.4120122, 0.4334777, 0.4619383, 0.5004479, 0.5535332, 0.6276952, 0.8791562", \
            "0.4057248, 0.421036, 0.4364348, 0.460687, 0.4778217, 0.4998701, 0.5287089, 0.5674151, 0.6205756, 0.6947488, 0.9461889", \
            "0.4794554, 0.496403, 0.5131549, 0.5389652, 0.5569012, 0.5797278, 0.609372, 0.6488148, 0.702513, 0.7768035, 1.028163", \
            "0.5675742, 0.5865327, 0.6050519, 0.6329606, 0.6519588, 0.6758069, 0.7063675, 0.7465234, 0.8007221, 0.8755904, 1.127337", \
            "0.6700548, 0.6913231, 0.7119583, 0.7425626, 0.7629537, 0.7881281, 0.8198927, 0.8610384, 0.9158959, 0.9910312, 1.243562");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03346219, 0.05030385, 0.07248138, 0.1176121, 0.1556512, 0.209979, 0.2872963, 0.3969617, 0.5521376, 0.771424, 1.518497", \
            "0.03346679, 0.05030906, 0.0724863, 0.1176132, 0.1556516, 0.2099786, 0.2872961, 0.3969616, 0.5521382, 0.7714236, 1.518496", \
            "0.03346163, 0.05030669, 0.0724888, 0.1176166, 0.1556528, 0.2099786, 0.2872953, 0.3969613, 0.552138, 0.7714237, 1.518497", \
            "0.03344774, 0.05031303, 0.0725045, 0.1176279, 0.1556585, 0.2099798, 0.287295, 0.3969605, 0.5521377, 0.7714241, 1.518497", \
            "0.03411375, 0.05071543, 0.07274895, 0.1177339, 0.1557145, 0.2100029, 0.2873016, 0.3969609, 0.5521372, 0.771424, 1.518497", \
            "0.03669323, 0.05330892, 0.0751533, 0.1194493, 0.1569547, 0.2107872, 0.2876673, 0.3970495, 0.5521516, 0.7714257, 1.518497", \
            "0.03864256, 0.05510498, 0.0766223, 0.1207037, 0.1581604, 0.2117601, 0.2884521, 0.397622, 0.5523674, 0.7714392, 1.518497", \
            "0.04141593, 0.05761909, 0.07874652, 0.1221335, 0.1592365, 0.2128165, 0.2893377, 0.3983339, 0.5530118, 0.771859, 1.518497", \
            "0.04546267, 0.06127913, 0.08183885, 0.1242781, 0.1608049, 0.2137924, 0.2901396, 0.3991279, 0.5536807, 0.772494, 1.518596", \
            "0.05118619, 0.06665755, 0.08644027, 0.1275368, 0.1632519, 0.2154391, 0.2910882, 0.3997195, 0.5543949, 0.7731476, 1.519281", \
            "0.05858551, 0.07413694, 0.09312489, 0.1324331, 0.1670055, 0.2180508, 0.2926971, 0.400558, 0.5548088, 0.7738017, 1.51993");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02956233, 0.03871613, 0.04952111, 0.06960679, 0.08575794, 0.1085059, 0.1409542, 0.1876236, 0.2548595, 0.3513528, 0.6844403", \
            "0.02956419, 0.03871829, 0.04951985, 0.06960249, 0.08575317, 0.1085015, 0.1409514, 0.1876222, 0.2548573, 0.3513523, 0.6844415", \
            "0.02956447, 0.03872132, 0.04952461, 0.06960371, 0.08575288, 0.1085004, 0.1409492, 0.1876211, 0.2548567, 0.3513517, 0.68444", \
            "0.02956431, 0.03873326, 0.04954531, 0.0696221, 0.0857657, 0.1085075, 0.1409523, 0.1876218, 0.2548582, 0.3513517, 0.6844404", \
            "0.0295726, 0.03877885, 0.04961183, 0.06968369, 0.08581358, 0.1085387, 0.1409703, 0.1876308, 0.2548623, 0.351354, 0.6844403", \
            "0.02997978, 0.03914927, 0.04993452, 0.06992468, 0.08600395, 0.1086779, 0.1410634, 0.187689, 0.2548964, 0.3513741, 0.6844488", \
            "0.03304418, 0.04173592, 0.05199866, 0.07132842, 0.08707531, 0.1094662, 0.1416127, 0.1880438, 0.2551037, 0.3514838, 0.6844738", \
            "0.03761338, 0.04640157, 0.05659692, 0.07561873, 0.09096858, 0.1127355, 0.1441214, 0.1897537, 0.2560776, 0.3519622, 0.6845567", \
            "0.0434433, 0.05246208, 0.06257835, 0.08120379, 0.09629145, 0.1177448, 0.1487035, 0.1935565, 0.2589172, 0.3537988, 0.6848642", \
            "0.05067308, 0.06017421, 0.07039725, 0.08865511, 0.103319, 0.1241568, 0.1542802, 0.198338, 0.2629941, 0.356859, 0.6862827", \
            "0.05921567, 0.06941606, 0.08002831, 0.09815113, 0.1123985, 0.1325451, 0.1616806, 0.20446, 0.2676228, 0.3604764, 0.688271");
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
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2052975, 0.2220478, 0.2413721, 0.2767561, 0.3049224, 0.3441208, 0.3990181, 0.476194, 0.5849172, 0.7382521, 1.260068", \
            "0.2104093, 0.2271532, 0.2464769, 0.2818606, 0.310027, 0.3492256, 0.4041236, 0.4813007, 0.5900265, 0.7433663, 1.265216", \
            "0.2195541, 0.2362932, 0.2556166, 0.2909995, 0.3191654, 0.3583638, 0.4132618, 0.4904397, 0.5991669, 0.7525093, 1.274371", \
            "0.2383362, 0.255072, 0.2743949, 0.3097758, 0.3379401, 0.3771373, 0.4320353, 0.5092143, 0.617944, 0.7712891, 1.293161", \
            "0.2752665, 0.2920013, 0.3113225, 0.3466986, 0.3748598, 0.4140551, 0.468954, 0.5461367, 0.6548712, 0.8082215, 1.330103", \
            "0.3405257, 0.3572644, 0.3765779, 0.4119355, 0.4400887, 0.4792826, 0.5341894, 0.6113883, 0.720143, 0.8735129, 1.395424", \
            "0.3857804, 0.4025946, 0.4219513, 0.4573374, 0.4854979, 0.5246979, 0.5796128, 0.656824, 0.7655942, 0.9189799, 1.440916", \
            "0.4389751, 0.4558573, 0.4752617, 0.5107111, 0.5389228, 0.5781604, 0.6330956, 0.7103203, 0.8191052, 0.9725073, 1.494471", \
            "0.5029439, 0.5199302, 0.5394011, 0.5749077, 0.6031305, 0.6423861, 0.6973563, 0.7746355, 0.8834426, 1.036862, 1.558858", \
            "0.5798508, 0.5969905, 0.6165557, 0.6521535, 0.6804253, 0.7197317, 0.7747299, 0.8519993, 0.9608402, 1.114302, 1.636333", \
            "0.6699273, 0.6872947, 0.706994, 0.7427085, 0.7710392, 0.8104097, 0.865466, 0.9427714, 1.051613, 1.205071, 1.727168");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1702503, 0.1835247, 0.1973686, 0.2197874, 0.2359609, 0.2570959, 0.2852364, 0.3234562, 0.3762942, 0.4502492, 0.7013462", \
            "0.1762843, 0.1895547, 0.2033982, 0.225819, 0.2419937, 0.2631302, 0.2912724, 0.3294945, 0.3823364, 0.4562981, 0.7074291", \
            "0.1845625, 0.1978186, 0.2116539, 0.2340707, 0.2502453, 0.2713823, 0.2995256, 0.337749, 0.3905925, 0.4645565, 0.715701", \
            "0.199381, 0.2126189, 0.2264412, 0.2488507, 0.2650248, 0.2861625, 0.3143067, 0.3525314, 0.4053763, 0.479342, 0.730493", \
            "0.2212624, 0.2344794, 0.2482855, 0.2706865, 0.286861, 0.3080009, 0.3361479, 0.3743748, 0.4272215, 0.5011887, 0.7523431", \
            "0.2493762, 0.2626285, 0.2764732, 0.2989211, 0.3151169, 0.3362748, 0.364435, 0.4026701, 0.4555205, 0.5294887, 0.7806421", \
            "0.2660747, 0.2793236, 0.2931551, 0.3156034, 0.3318114, 0.3529868, 0.3811762, 0.4194375, 0.4722991, 0.5462703, 0.7974231", \
            "0.2841703, 0.2974191, 0.3112512, 0.333709, 0.3499263, 0.3711128, 0.3993028, 0.437563, 0.4904302, 0.5644268, 0.8155853", \
            "0.3034744, 0.3167292, 0.3305677, 0.3530431, 0.3692748, 0.3904778, 0.4186838, 0.4569569, 0.5098328, 0.5838152, 0.8349955", \
            "0.3231315, 0.3364055, 0.3502609, 0.3727675, 0.389021, 0.410248, 0.438477, 0.4767686, 0.5296569, 0.6036458, 0.8548166", \
            "0.3411952, 0.3545167, 0.368411, 0.390973, 0.4072603, 0.4285225, 0.4567841, 0.4951018, 0.548007, 0.622005, 0.8731827");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03395435, 0.05074464, 0.0728474, 0.1178434, 0.1558071, 0.21007, 0.2873416, 0.3969799, 0.5521435, 0.7714252, 1.518496", \
            "0.03395526, 0.05074486, 0.07284777, 0.1178437, 0.155807, 0.2100701, 0.2873418, 0.3969798, 0.5521436, 0.7714249, 1.518497", \
            "0.03395627, 0.05074583, 0.07284792, 0.1178442, 0.1558076, 0.2100702, 0.2873418, 0.39698, 0.5521434, 0.7714249, 1.518496", \
            "0.0339587, 0.05074826, 0.07285065, 0.1178458, 0.1558086, 0.2100711, 0.2873423, 0.39698, 0.5521433, 0.7714253, 1.518497", \
            "0.03396803, 0.05075632, 0.0728579, 0.1178505, 0.1558124, 0.2100731, 0.2873433, 0.3969806, 0.5521437, 0.7714252, 1.518496", \
            "0.03408099, 0.05085612, 0.07294089, 0.1179053, 0.15585, 0.210096, 0.2873544, 0.3969851, 0.5521451, 0.7714253, 1.518497", \
            "0.03445424, 0.05117728, 0.0731994, 0.1180725, 0.1559673, 0.2101687, 0.2873929, 0.397001, 0.5521497, 0.7714262, 1.518496", \
            "0.03481585, 0.05151194, 0.07351615, 0.1183755, 0.156233, 0.2103821, 0.2875429, 0.397077, 0.5521753, 0.7714309, 1.518497", \
            "0.03535188, 0.05198062, 0.07391612, 0.1186603, 0.1564628, 0.2105873, 0.2877024, 0.3972017, 0.5522673, 0.7714816, 1.518497", \
            "0.03612159, 0.05263268, 0.07446881, 0.1191061, 0.1568462, 0.2108602, 0.2878854, 0.3973379, 0.5523345, 0.7715165, 1.518515", \
            "0.03722138, 0.05353709, 0.07520995, 0.1196801, 0.1573437, 0.2112736, 0.2882024, 0.3975217, 0.552443, 0.7715572, 1.518535");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02839825, 0.03760398, 0.04845352, 0.06859834, 0.08478359, 0.1075696, 0.1400653, 0.1867968, 0.2541046, 0.350674, 0.6838769", \
            "0.02839824, 0.0376041, 0.04845376, 0.06859744, 0.08478315, 0.1075693, 0.1400657, 0.1867967, 0.2541043, 0.3506737, 0.6838756", \
            "0.02839872, 0.03760511, 0.04845474, 0.06859965, 0.08478441, 0.10757, 0.1400661, 0.1867969, 0.2541045, 0.3506726, 0.6838765", \
            "0.02839891, 0.037608, 0.04845972, 0.06860159, 0.08478596, 0.1075707, 0.1400659, 0.1867968, 0.254105, 0.3506725, 0.6838765", \
            "0.02840684, 0.03762273, 0.04847704, 0.06861525, 0.08479502, 0.1075766, 0.1400691, 0.1867979, 0.2541055, 0.350674, 0.6838766", \
            "0.02859824, 0.03783571, 0.04869159, 0.06880029, 0.08494754, 0.1076899, 0.1401459, 0.1868453, 0.254131, 0.3506855, 0.6838772", \
            "0.02863083, 0.03786148, 0.04872134, 0.06884547, 0.0850113, 0.1077797, 0.1402413, 0.1869309, 0.2541988, 0.3507239, 0.6838805", \
            "0.02868981, 0.03792683, 0.04878907, 0.06890882, 0.08506414, 0.1078113, 0.1402615, 0.1869558, 0.2542236, 0.3507514, 0.683906", \
            "0.02878873, 0.03803149, 0.04889403, 0.06900477, 0.08515166, 0.1078865, 0.140322, 0.1869871, 0.2542334, 0.3507639, 0.6839077", \
            "0.02896144, 0.03820541, 0.04906202, 0.06915512, 0.08528651, 0.1080014, 0.1404155, 0.1870563, 0.2542775, 0.3507748, 0.6839116", \
            "0.02926895, 0.03850146, 0.04933782, 0.06939333, 0.0854988, 0.1081836, 0.1405605, 0.187163, 0.2543466, 0.3508125, 0.6839065");
        }
      }
    }
  }
}

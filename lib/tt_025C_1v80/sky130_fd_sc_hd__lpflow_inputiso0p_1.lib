/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso0p_1__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    is_isolation_cell : "true";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002820086;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.006775361;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008376983;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.006825166;
    }
    cell_leakage_power : 0.006199399;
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
      capacitance : 0.001600429;
      rise_capacitance : 0.001666739;
      fall_capacitance : 0.00153412;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001553734;
      rise_capacitance : 0.001662967;
      fall_capacitance : 0.0014445;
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
            "0.08769365, 0.1017744, 0.1183486, 0.149109, 0.1737349, 0.2080746, 0.2562239, 0.3239661, 0.419452, 0.5541694, 1.012767", \
            "0.09272685, 0.1068056, 0.1233746, 0.154135, 0.1787701, 0.2131246, 0.2612895, 0.3290445, 0.4245408, 0.5592691, 1.017931", \
            "0.09891282, 0.1129748, 0.1295143, 0.1602403, 0.1848716, 0.2192363, 0.2674211, 0.3351979, 0.4307118, 0.5654516, 1.024119", \
            "0.1098514, 0.1238474, 0.1403286, 0.1710028, 0.1956292, 0.2300112, 0.2782336, 0.3460583, 0.441619, 0.5763964, 1.035108", \
            "0.1279232, 0.1422841, 0.1589553, 0.1896509, 0.2142642, 0.2486475, 0.2968959, 0.364769, 0.4603893, 0.5952247, 1.05402", \
            "0.1526982, 0.1676194, 0.1846659, 0.2157849, 0.2406022, 0.2752178, 0.3235151, 0.3914061, 0.4870679, 0.6219596, 1.080862", \
            "0.1672887, 0.1827141, 0.2000625, 0.2313682, 0.2561974, 0.2907779, 0.3392739, 0.4073613, 0.5030286, 0.6379349, 1.096885", \
            "0.1820778, 0.1982494, 0.2160451, 0.2476577, 0.2725375, 0.3071009, 0.3555372, 0.4236847, 0.5196632, 0.6545802, 1.113559", \
            "0.1960244, 0.2133445, 0.2318269, 0.2639362, 0.2889247, 0.3235003, 0.3718856, 0.4399567, 0.5358917, 0.671175, 1.13021", \
            "0.2071764, 0.2262027, 0.2457734, 0.2786982, 0.3038946, 0.3385345, 0.3868818, 0.4548723, 0.5507197, 0.6859105, 1.1454", \
            "0.2126752, 0.2339081, 0.2551362, 0.289393, 0.3149667, 0.3497685, 0.3981123, 0.4660198, 0.5617698, 0.6968676, 1.156543");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1245776, 0.1357282, 0.1471955, 0.165614, 0.1788227, 0.1960004, 0.2187529, 0.2494978, 0.291824, 0.3509096, 0.5512317", \
            "0.1305008, 0.1416519, 0.1531257, 0.1715573, 0.1847726, 0.201956, 0.2247131, 0.2554621, 0.2977936, 0.3568879, 0.5572554", \
            "0.1399033, 0.1510368, 0.1624999, 0.1809293, 0.1941473, 0.2113342, 0.2340945, 0.2648461, 0.3071798, 0.3662766, 0.5666561", \
            "0.1586098, 0.1697175, 0.1811565, 0.1995725, 0.2127922, 0.2299846, 0.2527518, 0.2835098, 0.3258489, 0.3849499, 0.5853395", \
            "0.1952847, 0.2063391, 0.2177423, 0.2361444, 0.2493716, 0.2665794, 0.2893657, 0.3201428, 0.3624986, 0.4216134, 0.6220235", \
            "0.2624171, 0.2737649, 0.2853122, 0.3038509, 0.3171463, 0.3344202, 0.3572664, 0.388093, 0.4304861, 0.4896277, 0.6900714", \
            "0.3095166, 0.3218835, 0.334216, 0.3535831, 0.3672619, 0.3848137, 0.4078429, 0.4387751, 0.4812155, 0.5403687, 0.7408066", \
            "0.3655136, 0.3791509, 0.3925227, 0.413024, 0.4272661, 0.4454135, 0.4690147, 0.5004429, 0.5431169, 0.6023186, 0.8027117", \
            "0.4330402, 0.4482323, 0.4629729, 0.4850705, 0.5000846, 0.518949, 0.5431703, 0.5750676, 0.6182036, 0.6778627, 0.8783361", \
            "0.5146514, 0.5316721, 0.5480906, 0.5723277, 0.588427, 0.6082909, 0.633388, 0.665975, 0.7095373, 0.7693323, 0.9705135", \
            "0.6110248, 0.6300759, 0.6484072, 0.6752303, 0.6927657, 0.7139913, 0.74028, 0.7738336, 0.8180578, 0.8781545, 1.079288");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02716027, 0.0418747, 0.06141139, 0.1012213, 0.1347075, 0.1824327, 0.2502279, 0.3462636, 0.4820644, 0.6739191, 1.327489", \
            "0.0271615, 0.04187753, 0.06141523, 0.1012233, 0.1347085, 0.1824326, 0.2502275, 0.346264, 0.4820644, 0.6739195, 1.327488", \
            "0.02715209, 0.04187421, 0.06141838, 0.1012267, 0.1347104, 0.1824332, 0.2502275, 0.3462637, 0.4820639, 0.673919, 1.327489", \
            "0.02718798, 0.04191114, 0.06144691, 0.1012399, 0.1347158, 0.1824339, 0.2502263, 0.3462626, 0.482064, 0.6739195, 1.327489", \
            "0.02846541, 0.04304224, 0.0622685, 0.1016222, 0.1349079, 0.1825122, 0.2502502, 0.3462679, 0.4820645, 0.6739194, 1.327489", \
            "0.03067447, 0.04503295, 0.0640613, 0.1032056, 0.136249, 0.1835045, 0.2509106, 0.3466263, 0.4821296, 0.6739226, 1.327488", \
            "0.03262542, 0.04671744, 0.06540656, 0.103986, 0.1368871, 0.1841721, 0.2514572, 0.3470967, 0.4825797, 0.674116, 1.327488", \
            "0.03543461, 0.04914207, 0.06735416, 0.1052217, 0.1377285, 0.1846612, 0.2519777, 0.34758, 0.4830182, 0.6745646, 1.327493", \
            "0.03938445, 0.05270097, 0.07025172, 0.1071109, 0.1390652, 0.1854887, 0.2523711, 0.3479371, 0.48346, 0.6749968, 1.327904", \
            "0.04461227, 0.05779881, 0.07459576, 0.1100423, 0.1411886, 0.1868647, 0.2531385, 0.3482714, 0.48371, 0.6754188, 1.328364", \
            "0.05095695, 0.06455555, 0.08076997, 0.114506, 0.1445105, 0.1890868, 0.2544493, 0.3489314, 0.4839731, 0.6756046, 1.328805");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02448857, 0.03165227, 0.04010794, 0.0558674, 0.06853278, 0.08634631, 0.111727, 0.1482256, 0.2008629, 0.2765296, 0.5382711", \
            "0.02448998, 0.03165419, 0.04010795, 0.05586458, 0.06853037, 0.0863438, 0.1117245, 0.1482238, 0.2008613, 0.2765282, 0.5382708", \
            "0.02449013, 0.03165807, 0.04011484, 0.05586854, 0.06853163, 0.08634411, 0.1117241, 0.1482229, 0.2008599, 0.2765294, 0.5382701", \
            "0.02448623, 0.03166876, 0.04013654, 0.05588959, 0.06854578, 0.08635305, 0.1117286, 0.1482248, 0.2008625, 0.2765289, 0.5382716", \
            "0.02449393, 0.0317203, 0.04020467, 0.05594924, 0.06859315, 0.08638358, 0.111746, 0.1482335, 0.2008661, 0.2765318, 0.5382722", \
            "0.0263858, 0.0331792, 0.04129266, 0.05666565, 0.06914857, 0.08679608, 0.1120335, 0.1484203, 0.2009773, 0.276592, 0.5382868", \
            "0.02990176, 0.03673296, 0.04464983, 0.05949155, 0.07154708, 0.08870739, 0.1134308, 0.1493183, 0.2014976, 0.2768597, 0.5383359", \
            "0.03426437, 0.04130837, 0.0491156, 0.06358789, 0.07540612, 0.09227808, 0.1165659, 0.151823, 0.2032652, 0.2779171, 0.5384989", \
            "0.03962842, 0.04711924, 0.05501683, 0.06911571, 0.08052656, 0.09683695, 0.1205188, 0.1552375, 0.2060844, 0.2799642, 0.5393094", \
            "0.0460819, 0.05423654, 0.06249045, 0.076459, 0.08747867, 0.1031552, 0.125961, 0.1596009, 0.2093878, 0.2826213, 0.5406694", \
            "0.05349319, 0.06248628, 0.07132901, 0.08557961, 0.09634902, 0.1114314, 0.1332822, 0.1656337, 0.2139319, 0.2856565, 0.5423906");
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
            "0.1659448, 0.1800446, 0.196593, 0.2273327, 0.251991, 0.286405, 0.3346602, 0.4025199, 0.4981174, 0.6329295, 1.091666", \
            "0.1711298, 0.1852287, 0.2017766, 0.2325161, 0.2571742, 0.2915885, 0.3398442, 0.4077051, 0.5033052, 0.6381226, 1.096895", \
            "0.18046, 0.1945585, 0.2111063, 0.2418451, 0.2665026, 0.3009165, 0.3491724, 0.4170342, 0.5126361, 0.6474561, 1.106241", \
            "0.1993539, 0.2134522, 0.2299995, 0.2607363, 0.2853924, 0.3198049, 0.3680607, 0.4359239, 0.5315283, 0.6663516, 1.125147", \
            "0.2359047, 0.2500031, 0.2665483, 0.2972785, 0.3219303, 0.3563401, 0.4045969, 0.4724645, 0.5680751, 0.702905, 1.161712", \
            "0.2970362, 0.3111635, 0.3277158, 0.3584371, 0.3830823, 0.4174906, 0.4657547, 0.5336399, 0.6292743, 0.7641286, 1.222976", \
            "0.3382126, 0.3523866, 0.3689707, 0.3997458, 0.4244115, 0.4588315, 0.5071031, 0.5749973, 0.6706445, 0.8055136, 1.264385", \
            "0.3875104, 0.4017423, 0.4183589, 0.4491416, 0.4738149, 0.5082541, 0.5565659, 0.6244796, 0.7201414, 0.8550266, 1.313927", \
            "0.4474172, 0.4617372, 0.4784056, 0.5092406, 0.5339436, 0.5684039, 0.6167081, 0.6846327, 0.7803388, 0.9152426, 1.374175", \
            "0.5204005, 0.5348586, 0.5516043, 0.5825095, 0.6072521, 0.6417542, 0.6900915, 0.7580311, 0.8537221, 0.9886627, 1.447634", \
            "0.607341, 0.6220023, 0.6388565, 0.6698487, 0.6946381, 0.7291949, 0.7775813, 0.845549, 0.9412529, 1.076186, 1.535205");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1376386, 0.1485114, 0.15978, 0.1779588, 0.1910338, 0.2080737, 0.2306907, 0.2613107, 0.3035315, 0.3625348, 0.5627482", \
            "0.1430774, 0.1539424, 0.1652079, 0.1833864, 0.196462, 0.213503, 0.2361215, 0.2667436, 0.3089678, 0.3679767, 0.5682175", \
            "0.1505182, 0.161367, 0.1726226, 0.190796, 0.2038711, 0.2209125, 0.2435319, 0.2741553, 0.3163818, 0.375394, 0.5756434", \
            "0.1625464, 0.1733779, 0.1846207, 0.202786, 0.2158601, 0.2329016, 0.2555216, 0.2861457, 0.3283726, 0.3873855, 0.5876455", \
            "0.1781791, 0.1889984, 0.2002307, 0.218391, 0.2314658, 0.2485094, 0.2711316, 0.3017575, 0.3439855, 0.4029994, 0.6032599", \
            "0.1957524, 0.2065963, 0.2178473, 0.2360372, 0.249132, 0.2661972, 0.28885, 0.3194954, 0.3617316, 0.4207469, 0.6210044", \
            "0.2049565, 0.2157977, 0.2270462, 0.2452385, 0.2583377, 0.275408, 0.2980552, 0.3287007, 0.3709444, 0.4299765, 0.630237", \
            "0.2134454, 0.2242869, 0.235536, 0.2537358, 0.2668423, 0.2839215, 0.3065779, 0.337231, 0.3794765, 0.4384986, 0.638776", \
            "0.220278, 0.2311259, 0.2423807, 0.2605947, 0.2737126, 0.2908051, 0.3134746, 0.3441388, 0.3863919, 0.4454181, 0.6456859", \
            "0.2237597, 0.2346284, 0.2458999, 0.2641404, 0.2772762, 0.2943882, 0.3170767, 0.3477567, 0.3900203, 0.4490528, 0.6493248", \
            "0.2214366, 0.2323601, 0.2436724, 0.2619644, 0.2751298, 0.2922718, 0.314988, 0.3456904, 0.387969, 0.4470092, 0.6472866");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02758937, 0.04225645, 0.06172655, 0.1014194, 0.1348416, 0.182511, 0.2502665, 0.3462793, 0.4820686, 0.67392, 1.327488", \
            "0.02759005, 0.04225737, 0.06172649, 0.1014196, 0.1348413, 0.182511, 0.2502662, 0.3462792, 0.4820686, 0.6739197, 1.327488", \
            "0.02759092, 0.04225807, 0.06172713, 0.1014207, 0.1348419, 0.1825112, 0.2502664, 0.3462793, 0.4820688, 0.6739203, 1.327489", \
            "0.02759445, 0.0422612, 0.06172934, 0.101422, 0.1348431, 0.1825118, 0.250267, 0.3462796, 0.4820687, 0.6739196, 1.327489", \
            "0.02760807, 0.04227255, 0.06173983, 0.1014292, 0.1348482, 0.182515, 0.2502684, 0.3462801, 0.4820686, 0.6739203, 1.327489", \
            "0.02784723, 0.04247605, 0.06190171, 0.1015314, 0.1349183, 0.1825568, 0.2502896, 0.3462885, 0.4820714, 0.6739207, 1.327488", \
            "0.02810395, 0.04271258, 0.06213687, 0.1017344, 0.1350879, 0.1826778, 0.2503589, 0.3463188, 0.4820804, 0.6739216, 1.327488", \
            "0.02844124, 0.04300107, 0.06236335, 0.1018957, 0.1352409, 0.1828137, 0.2504709, 0.3464045, 0.482134, 0.673934, 1.327488", \
            "0.0289354, 0.04341483, 0.0627139, 0.1021802, 0.1354566, 0.1829653, 0.2505918, 0.3464768, 0.4821713, 0.6739741, 1.32749", \
            "0.02967075, 0.04400799, 0.06319728, 0.1025625, 0.1357879, 0.1832375, 0.2507685, 0.3465819, 0.4822276, 0.6739885, 1.327517", \
            "0.03070049, 0.04481654, 0.06383489, 0.1030478, 0.1362135, 0.1835972, 0.2510505, 0.346772, 0.4823141, 0.6740221, 1.327514");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02310141, 0.03040034, 0.03896717, 0.05485517, 0.06759083, 0.08547965, 0.1109436, 0.1475362, 0.2002755, 0.2760386, 0.5379134", \
            "0.02310224, 0.03040018, 0.03896747, 0.0548563, 0.06759155, 0.08547918, 0.1109437, 0.1475368, 0.2002755, 0.2760386, 0.5379107", \
            "0.02310213, 0.03040149, 0.03896977, 0.05485773, 0.06759237, 0.0854805, 0.1109438, 0.147537, 0.2002746, 0.2760373, 0.5379117", \
            "0.02310334, 0.03040599, 0.03897582, 0.05486208, 0.06759531, 0.08548134, 0.1109447, 0.1475372, 0.2002757, 0.2760386, 0.5379133", \
            "0.0231404, 0.03043966, 0.03900685, 0.05488438, 0.06761185, 0.08549244, 0.1109515, 0.1475407, 0.2002775, 0.2760388, 0.5379124", \
            "0.02326492, 0.03057986, 0.03915171, 0.05502347, 0.06775127, 0.08562562, 0.1110665, 0.1476308, 0.2003425, 0.2760712, 0.5379165", \
            "0.02329416, 0.03061454, 0.0391886, 0.05505793, 0.06777254, 0.08563645, 0.1110708, 0.1476452, 0.2003587, 0.2760941, 0.5379318", \
            "0.02334725, 0.03067281, 0.03924791, 0.05511127, 0.06782208, 0.08567771, 0.1111046, 0.1476592, 0.2003595, 0.2761012, 0.5379381", \
            "0.02343867, 0.03076782, 0.03934006, 0.05519376, 0.06789581, 0.08574229, 0.111157, 0.1476981, 0.2003857, 0.2761051, 0.5379394", \
            "0.02360782, 0.03093232, 0.03949362, 0.05532404, 0.06801212, 0.08584175, 0.1112378, 0.147758, 0.2004245, 0.276126, 0.5379346", \
            "0.02392768, 0.03123211, 0.03976335, 0.05554828, 0.06820645, 0.08600599, 0.1113689, 0.1478552, 0.2004899, 0.276164, 0.5379387");
        }
      }
    }
  }
}

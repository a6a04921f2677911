/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_085C_1v60") {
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
  lu_table_template ("driver_waveform_11_19") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_rise";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.00025348, 0.0005129894, 0.001204785, 0.00219092, 0.003061615, 0.003865108, 0.00535949, 0.006779271, 0.008183874, 0.009674374, 0.01146498, 0.01386511, 0.01557039, 0.0184884, 0.02308405, 0.02718513, 0.03021827, 0.04072698", \
      "0, 0.0006489087, 0.001313253, 0.00308425, 0.005608755, 0.007837733, 0.009894677, 0.01372029, 0.01735493, 0.02095072, 0.0247664, 0.02935035, 0.03549468, 0.0398602, 0.04733031, 0.05909516, 0.06959394, 0.07735877, 0.1042611", \
      "0, 0.001540492, 0.003065302, 0.006950557, 0.01222538, 0.01674557, 0.02085382, 0.02841332, 0.03556602, 0.04263941, 0.05000147, 0.05833088, 0.06875382, 0.07586, 0.08639368, 0.1082586, 0.1340935, 0.1489939, 0.1962962", \
      "0, 0.004547023, 0.008613937, 0.01791868, 0.02934954, 0.03862212, 0.04682401, 0.0616073, 0.07540832, 0.08897651, 0.1028928, 0.117934, 0.136324, 0.1485091, 0.1652756, 0.1944406, 0.2408775, 0.2769189, 0.3683725", \
      "0, 0.01289646, 0.02290822, 0.04353472, 0.06695839, 0.08524436, 0.1011317, 0.1293825, 0.1554978, 0.1810364, 0.2070883, 0.2352032, 0.2691317, 0.2912557, 0.3210072, 0.3704376, 0.4387479, 0.4999679, 0.6835816", \
      "0, 0.03358727, 0.05585644, 0.09827954, 0.14408, 0.1790409, 0.2091176, 0.2621814, 0.3109672, 0.3585373, 0.4070057, 0.4592698, 0.5221176, 0.5627005, 0.6167569, 0.7050022, 0.8212101, 0.9163217, 1.248066", \
      "0, 0.05304751, 0.08553988, 0.1456395, 0.2094098, 0.2577266, 0.2991523, 0.3720645, 0.4389743, 0.5041605, 0.5705786, 0.6421603, 0.7281523, 0.7835142, 0.8570569, 0.9765171, 1.131859, 1.255166, 1.693463", \
      "0, 0.08183236, 0.1283968, 0.2125317, 0.3006294, 0.3670208, 0.4238067, 0.5235734, 0.6150088, 0.7040356, 0.7947352, 0.892479, 1.009807, 1.085172, 1.18509, 1.346875, 1.555467, 1.717671, 2.293767", \
      "0, 0.1243103, 0.1903868, 0.3076732, 0.4292933, 0.5205657, 0.598483, 0.7352021, 0.8603825, 0.982207, 1.10631, 1.240047, 1.400483, 1.50338, 1.639586, 1.85964, 2.141665, 2.357859, 3.118319", \
      "0, 0.1857536, 0.278928, 0.4420081, 0.6098607, 0.7354532, 0.8425267, 1.030223, 1.201951, 1.369023, 1.539201, 1.722631, 1.942527, 2.083406, 2.269727, 2.570156, 2.953647, 3.244775, 4.256176", \
      "0, 0.2714686, 0.4011132, 0.6257449, 0.8556537, 1.0273, 1.17351, 1.429621, 1.663829, 1.891636, 2.123657, 2.373759, 2.67351, 2.865348, 3.118887, 3.527283, 4.047015, 4.438888, 5.784342");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_fall";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0001885557, 0.0003877048, 0.0009330155, 0.001764506, 0.002542141, 0.003288616, 0.004744809, 0.006213525, 0.007730574, 0.009322412, 0.01108355, 0.01328862, 0.01490879, 0.01747462, 0.02221128, 0.02653522, 0.02948586, 0.03898989", \
      "0, 0.0004827025, 0.0009925243, 0.00238852, 0.004517135, 0.00650788, 0.008418858, 0.01214671, 0.01590662, 0.01979027, 0.02386538, 0.02837388, 0.03401886, 0.0381665, 0.04473502, 0.05686088, 0.06793017, 0.07548379, 0.09981412", \
      "0, 0.001034904, 0.002107428, 0.005012028, 0.009353949, 0.01335166, 0.01714971, 0.02447144, 0.03175452, 0.0391943, 0.04690601, 0.05518, 0.06504971, 0.07175654, 0.08155995, 0.1044191, 0.1291341, 0.1437288, 0.1881251", \
      "0, 0.002718193, 0.005397708, 0.01223952, 0.02178886, 0.03019059, 0.03796319, 0.0525466, 0.06664302, 0.08073537, 0.09509184, 0.1101276, 0.1274632, 0.1385952, 0.1536877, 0.1799065, 0.231079, 0.2650782, 0.3502793", \
      "0, 0.007151094, 0.01370384, 0.02916591, 0.04921202, 0.06614993, 0.08149673, 0.1097626, 0.1366025, 0.1630952, 0.1898589, 0.2177093, 0.2494967, 0.2695705, 0.2962113, 0.3402086, 0.4054716, 0.4732303, 0.644624", \
      "0, 0.01825587, 0.03332703, 0.06621286, 0.1063199, 0.139238, 0.1686556, 0.2222276, 0.2725788, 0.3219306, 0.3715898, 0.4231022, 0.4816556, 0.5183687, 0.5666763, 0.6448865, 0.7492747, 0.846368, 1.165955", \
      "0, 0.02891362, 0.05135514, 0.09863964, 0.1549533, 0.200694, 0.2413796, 0.3151969, 0.3843501, 0.4519825, 0.5199496, 0.5903997, 0.6703796, 0.7204307, 0.7861272, 0.8919188, 1.030241, 1.150264, 1.573591", \
      "0, 0.04517546, 0.07800734, 0.1450677, 0.2234143, 0.2865344, 0.3424891, 0.4437186, 0.5383192, 0.6306925, 0.7234328, 0.8195141, 0.9284891, 0.9965996, 1.085842, 1.229013, 1.413767, 1.566315, 2.118853", \
      "0, 0.06989893, 0.1173995, 0.2118972, 0.3206162, 0.4076674, 0.4846274, 0.6235663, 0.7531763, 0.8795844, 1.006404, 1.137749, 1.286627, 1.379568, 1.501223, 1.695885, 1.9449, 2.143588, 2.864244", \
      "0, 0.1069942, 0.1750927, 0.3075785, 0.4582638, 0.5783644, 0.6843071, 0.8752762, 1.053184, 1.22655, 1.400389, 1.580392, 1.784307, 1.91154, 2.077916, 2.343636, 2.681526, 2.944935, 3.889621", \
      "0, 0.1602029, 0.2562373, 0.4399441, 0.6470027, 0.8114539, 0.9563105, 1.217114, 1.459854, 1.696244, 1.933194, 2.178495, 2.45631, 2.629552, 2.855958, 3.217042, 3.674359, 4.025346, 5.264855");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    always_on : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A";
      value : 0.01679413;
    }
    leakage_power () {
      when : "A";
      value : 0.01465478;
    }
    cell_leakage_power : 0.01572445;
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
      capacitance : 0.001877271;
      rise_capacitance : 0.002028536;
      fall_capacitance : 0.001726006;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.495;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1111478, 0.1202866, 0.132597, 0.1563856, 0.1759946, 0.2044399, 0.2467927, 0.3110699, 0.4095012, 0.5606952, 1.150863", \
            "0.1207519, 0.129883, 0.1421802, 0.1659477, 0.1855541, 0.2140058, 0.2563709, 0.320657, 0.4190986, 0.5703023, 1.160529", \
            "0.1326323, 0.141806, 0.1541336, 0.1779183, 0.1975311, 0.2259952, 0.2683799, 0.3326861, 0.431142, 0.5823472, 1.172554", \
            "0.1505385, 0.1598807, 0.1723469, 0.1962727, 0.2159419, 0.2444519, 0.2868786, 0.3512132, 0.449686, 0.6009066, 1.191112", \
            "0.1814212, 0.1911619, 0.2039792, 0.2282594, 0.2480741, 0.2766903, 0.3191686, 0.3835433, 0.4820637, 0.6333202, 1.223556", \
            "0.2276831, 0.2384046, 0.2521495, 0.2774339, 0.297651, 0.3265437, 0.369179, 0.4336101, 0.5321694, 0.6834456, 1.273703", \
            "0.2579687, 0.2695313, 0.2841101, 0.3102938, 0.3308958, 0.3600597, 0.4028069, 0.4672827, 0.5658439, 0.7171503, 1.307395", \
            "0.292696, 0.3053871, 0.3211615, 0.3486908, 0.3698589, 0.3994236, 0.4423726, 0.5068867, 0.6054311, 0.7567366, 1.346965", \
            "0.3324159, 0.3464767, 0.3638796, 0.3934626, 0.4155116, 0.4457157, 0.4890015, 0.5535788, 0.6520856, 0.8033514, 1.393612", \
            "0.3780039, 0.3935569, 0.4128173, 0.4450649, 0.468384, 0.4995818, 0.5434612, 0.6082031, 0.7066409, 0.8578263, 1.448018", \
            "0.4280818, 0.4454523, 0.4669946, 0.5026512, 0.5277315, 0.5603388, 0.6051042, 0.6701692, 0.7685671, 0.9196192, 1.509637");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1288602, 0.1376567, 0.1493833, 0.1712263, 0.1884009, 0.2123027, 0.2465175, 0.2970153, 0.373355, 0.4902056, 0.9459361", \
            "0.1396157, 0.1484058, 0.160124, 0.1819634, 0.199145, 0.2230573, 0.2572824, 0.3077853, 0.38413, 0.5009853, 0.9567553", \
            "0.153606, 0.1623973, 0.1741063, 0.1959417, 0.2131362, 0.2370707, 0.2713202, 0.3218452, 0.3982013, 0.5150612, 0.9708431", \
            "0.1740141, 0.182938, 0.1947794, 0.2167769, 0.2340661, 0.2581003, 0.2924362, 0.3430057, 0.4193777, 0.5362366, 0.9919498", \
            "0.2104417, 0.2195931, 0.2316683, 0.2539722, 0.2714195, 0.2956091, 0.3300868, 0.3807699, 0.4572271, 0.574136, 1.029878", \
            "0.2691593, 0.278995, 0.2917984, 0.3150433, 0.3330052, 0.3576634, 0.3925213, 0.4434779, 0.5200445, 0.6369798, 1.092778", \
            "0.3093474, 0.319802, 0.333284, 0.3573757, 0.3757763, 0.4008826, 0.4361332, 0.4873225, 0.5640087, 0.6810097, 1.136791", \
            "0.3570817, 0.368335, 0.3827382, 0.4080988, 0.4271737, 0.4529155, 0.4886709, 0.5401909, 0.6170633, 0.7340983, 1.189875", \
            "0.4138604, 0.4261324, 0.4417904, 0.4689796, 0.489018, 0.5156523, 0.552161, 0.6042093, 0.6812767, 0.7983754, 1.254194", \
            "0.4801578, 0.4937708, 0.5111112, 0.5408838, 0.5623571, 0.5903069, 0.6279359, 0.6807695, 0.7581842, 0.8753295, 1.331089", \
            "0.5551059, 0.5701266, 0.5893068, 0.6221546, 0.6455666, 0.675434, 0.7147106, 0.7687469, 0.8467544, 0.9639703, 1.419578");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02777914, 0.03468907, 0.04541124, 0.07007167, 0.09335572, 0.1300137, 0.1877445, 0.278059, 0.4182369, 0.6345961, 1.480447", \
            "0.02778999, 0.03470419, 0.04543015, 0.07009329, 0.09337112, 0.1300215, 0.1877473, 0.278061, 0.418238, 0.6345979, 1.480448", \
            "0.02817113, 0.03504686, 0.04571802, 0.07028349, 0.09350097, 0.1300953, 0.1877824, 0.2780715, 0.4182387, 0.6345989, 1.480456", \
            "0.02913632, 0.0359305, 0.04649688, 0.07088053, 0.09397294, 0.1304296, 0.1879787, 0.2781682, 0.4182723, 0.6345956, 1.480462", \
            "0.03133774, 0.03797629, 0.04829967, 0.07226866, 0.09507091, 0.1312084, 0.1884634, 0.2784311, 0.4183907, 0.634656, 1.480455", \
            "0.03610737, 0.04263866, 0.05257145, 0.07565164, 0.09782136, 0.1332263, 0.1897947, 0.2792058, 0.4187968, 0.6348773, 1.480491", \
            "0.0399491, 0.0465275, 0.056222, 0.07861656, 0.1002459, 0.1350367, 0.191005, 0.2799233, 0.4192159, 0.6351126, 1.480574", \
            "0.04505217, 0.05180954, 0.06133705, 0.08286964, 0.1037613, 0.1376922, 0.1927751, 0.2809829, 0.4198142, 0.6354813, 1.480729", \
            "0.0511209, 0.05845292, 0.06822796, 0.08903177, 0.1089855, 0.1416887, 0.195477, 0.2825847, 0.420692, 0.6359998, 1.480997", \
            "0.05822811, 0.06621746, 0.0765456, 0.09705419, 0.1161254, 0.1474103, 0.1995069, 0.2850508, 0.4220206, 0.6367387, 1.481388", \
            "0.06722244, 0.07603478, 0.08707712, 0.1075293, 0.125648, 0.1552316, 0.205158, 0.2886086, 0.4239734, 0.637766, 1.481903");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02664353, 0.03252816, 0.04107763, 0.0595108, 0.07613102, 0.101701, 0.1416846, 0.2047031, 0.3037328, 0.4580801, 1.064827", \
            "0.02664687, 0.03253637, 0.0410938, 0.05952996, 0.07614877, 0.101708, 0.1416925, 0.2047039, 0.3037295, 0.4580798, 1.06483", \
            "0.02685307, 0.03272045, 0.04125365, 0.05965005, 0.0762373, 0.1017704, 0.141724, 0.2047241, 0.3037363, 0.4580815, 1.064809", \
            "0.02766231, 0.03353177, 0.04203841, 0.06034424, 0.07684893, 0.1022641, 0.1420705, 0.2049209, 0.303822, 0.4581032, 1.064806", \
            "0.02905208, 0.03495434, 0.04344118, 0.06159627, 0.07795206, 0.1031695, 0.14275, 0.2054047, 0.3041103, 0.4582527, 1.064811", \
            "0.03289989, 0.03886491, 0.04727212, 0.065088, 0.08110393, 0.1058487, 0.1448334, 0.2067995, 0.3049327, 0.4586731, 1.064922", \
            "0.03623533, 0.04230742, 0.0506622, 0.06817467, 0.08394397, 0.1083484, 0.1468447, 0.2082732, 0.3058654, 0.4591595, 1.065025", \
            "0.04062383, 0.04689331, 0.05534625, 0.0726166, 0.08804914, 0.1119213, 0.1497462, 0.210385, 0.307232, 0.4600051, 1.065328", \
            "0.04648527, 0.05308437, 0.06179501, 0.07889678, 0.09389158, 0.117087, 0.1539978, 0.2134947, 0.3093011, 0.461227, 1.065775", \
            "0.05424895, 0.06137494, 0.07060102, 0.08779476, 0.1023197, 0.1246274, 0.1602408, 0.2181836, 0.3123866, 0.4630552, 1.066513", \
            "0.06307336, 0.07083776, 0.08085692, 0.09889539, 0.1133411, 0.1349174, 0.1690866, 0.2250095, 0.3169886, 0.4657599, 1.0675");
        }
      }
    }
  }
}

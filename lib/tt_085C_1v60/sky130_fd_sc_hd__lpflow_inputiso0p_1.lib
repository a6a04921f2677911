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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.01644262;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.01658235;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008631864;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.01762736;
    }
    cell_leakage_power : 0.01482105;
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
      capacitance : 0.001490979;
      rise_capacitance : 0.00148584;
      fall_capacitance : 0.001496118;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001373752;
      rise_capacitance : 0.001362517;
      fall_capacitance : 0.001384987;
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
            "0.1100853, 0.1256393, 0.14338, 0.1753983, 0.2006524, 0.2356716, 0.2846493, 0.3535084, 0.4505603, 0.5874955, 1.053715", \
            "0.1170896, 0.1326262, 0.1503493, 0.1823657, 0.2076277, 0.2426623, 0.2916542, 0.3605256, 0.4575796, 0.5945183, 1.06075", \
            "0.1248331, 0.1404081, 0.1581565, 0.1901961, 0.2154753, 0.2505288, 0.2995442, 0.3684351, 0.4655077, 0.6024471, 1.068631", \
            "0.1368783, 0.1525575, 0.1703721, 0.2024741, 0.2277878, 0.2628838, 0.3119494, 0.3808704, 0.4779623, 0.6149246, 1.08116", \
            "0.1574663, 0.1734176, 0.1914181, 0.2236908, 0.2490778, 0.2842529, 0.3333812, 0.4023674, 0.4995344, 0.6365452, 1.102832", \
            "0.1891032, 0.2056851, 0.2241082, 0.2567567, 0.2822952, 0.3175755, 0.3668372, 0.4359432, 0.5332191, 0.6702939, 1.136617", \
            "0.2100218, 0.2271655, 0.245965, 0.2789341, 0.3045759, 0.3399307, 0.3892376, 0.4584133, 0.5557619, 0.6929399, 1.159405", \
            "0.2338944, 0.2517834, 0.2711053, 0.3045434, 0.3303365, 0.3657759, 0.415127, 0.484352, 0.5817509, 0.7190112, 1.185594", \
            "0.2607634, 0.2797752, 0.2998324, 0.3339037, 0.3599027, 0.3954657, 0.4448671, 0.5141065, 0.6115455, 0.7488544, 1.21559", \
            "0.2893745, 0.3101838, 0.3314518, 0.3665597, 0.3928895, 0.4286237, 0.4780657, 0.5473044, 0.6447518, 0.782092, 1.249009", \
            "0.3174878, 0.3406769, 0.3637278, 0.4004303, 0.4273226, 0.4633985, 0.5129658, 0.5821731, 0.6795622, 0.816901, 1.283892");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1590071, 0.1728104, 0.1872634, 0.2107459, 0.2277178, 0.2499214, 0.2795224, 0.3197727, 0.3754632, 0.4534259, 0.7180522", \
            "0.1694194, 0.1832234, 0.1976815, 0.2211783, 0.2381586, 0.2603693, 0.2899729, 0.3302272, 0.3859166, 0.4638802, 0.7285025", \
            "0.1835006, 0.1972764, 0.2117211, 0.2352263, 0.2522187, 0.2744441, 0.3040615, 0.3443217, 0.4000156, 0.4779821, 0.7426158", \
            "0.2051672, 0.2190541, 0.2335876, 0.2572143, 0.2742787, 0.296567, 0.3262307, 0.3665216, 0.4222314, 0.5001994, 0.7648255", \
            "0.2446036, 0.2587075, 0.2733988, 0.2972267, 0.3144086, 0.33682, 0.3666018, 0.4069936, 0.4627857, 0.5408077, 0.8054289", \
            "0.3111061, 0.3259258, 0.341173, 0.3656434, 0.383163, 0.4059084, 0.4359979, 0.4766127, 0.5325392, 0.610622, 0.8753654", \
            "0.3580014, 0.3734413, 0.3892213, 0.4143532, 0.4322237, 0.4552995, 0.4856452, 0.5264685, 0.582562, 0.6607536, 0.9255251", \
            "0.4150855, 0.4314708, 0.4480115, 0.4739999, 0.4922939, 0.515778, 0.5465166, 0.5876705, 0.643966, 0.7222623, 0.9872152", \
            "0.4849605, 0.5025782, 0.5201496, 0.5473435, 0.5662738, 0.5903761, 0.6216657, 0.6632226, 0.7197614, 0.7982332, 1.063353", \
            "0.5698405, 0.5890357, 0.6080361, 0.6369564, 0.6567613, 0.6816989, 0.7137259, 0.7558722, 0.8128174, 0.8914828, 1.156749", \
            "0.6690277, 0.6902778, 0.7111763, 0.7424807, 0.7634951, 0.7895638, 0.8226052, 0.86559, 0.9231041, 1.002024, 1.267376");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03188728, 0.04712101, 0.06701856, 0.1074173, 0.1415107, 0.1902931, 0.2598481, 0.3586414, 0.4985486, 0.6963364, 1.370258", \
            "0.031899, 0.04713459, 0.06703273, 0.107424, 0.1415132, 0.1902948, 0.2598477, 0.358643, 0.498552, 0.6963304, 1.37025", \
            "0.03211179, 0.04732468, 0.06718347, 0.1075128, 0.1415698, 0.1903217, 0.2598583, 0.3586422, 0.4985525, 0.6963362, 1.370248", \
            "0.03248962, 0.04770887, 0.06753693, 0.1077772, 0.141785, 0.1904794, 0.25996, 0.3587002, 0.4985736, 0.6963432, 1.37024", \
            "0.03351466, 0.04868544, 0.06839981, 0.108441, 0.1423085, 0.1908564, 0.2602296, 0.3588826, 0.4986829, 0.6964015, 1.370254", \
            "0.03570174, 0.05076511, 0.07023957, 0.1098144, 0.1434269, 0.191733, 0.260894, 0.359368, 0.4990454, 0.696643, 1.370331", \
            "0.03765393, 0.05258677, 0.07182138, 0.1109665, 0.1443219, 0.1923965, 0.2613789, 0.3597471, 0.4993511, 0.6968946, 1.370438", \
            "0.04027067, 0.05504778, 0.07399116, 0.1125793, 0.1455762, 0.1933053, 0.2619942, 0.3601825, 0.4997089, 0.6972151, 1.370662", \
            "0.04421574, 0.05864841, 0.07706129, 0.114815, 0.147314, 0.1945539, 0.2628311, 0.3607369, 0.5001143, 0.6975683, 1.370966", \
            "0.04980902, 0.06413243, 0.08187987, 0.1183086, 0.1499834, 0.1964282, 0.2640358, 0.3614533, 0.5005694, 0.6979466, 1.37133", \
            "0.0566799, 0.07143415, 0.0886712, 0.1235366, 0.1541066, 0.1993859, 0.265937, 0.362554, 0.5011651, 0.6983258, 1.37173");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03020646, 0.03979593, 0.05107782, 0.07208342, 0.08902897, 0.1129634, 0.1471656, 0.1963871, 0.2672792, 0.3689163, 0.7193214", \
            "0.03020827, 0.03980321, 0.05108732, 0.07208936, 0.0890332, 0.112964, 0.1471628, 0.1963866, 0.2672842, 0.3689183, 0.7193074", \
            "0.03024436, 0.03984872, 0.05113482, 0.07212422, 0.08905885, 0.1129732, 0.147176, 0.1963937, 0.2672806, 0.3689318, 0.7193443", \
            "0.03082145, 0.04040789, 0.05166361, 0.07258318, 0.08945226, 0.1132974, 0.1474072, 0.1965434, 0.2673734, 0.3689735, 0.719353", \
            "0.03185618, 0.04140119, 0.05259512, 0.07341409, 0.09021837, 0.1139783, 0.1479897, 0.1970278, 0.2677235, 0.3692223, 0.7194098", \
            "0.03471399, 0.04422623, 0.05528958, 0.07583555, 0.09244161, 0.1159474, 0.1496233, 0.198287, 0.2686217, 0.3698024, 0.7196454", \
            "0.03709775, 0.04669768, 0.05776898, 0.07820788, 0.09464877, 0.1179027, 0.1512879, 0.1996276, 0.2696189, 0.3704896, 0.7199213", \
            "0.04060281, 0.05029733, 0.0612514, 0.0813622, 0.09758412, 0.1205717, 0.1536194, 0.2015002, 0.2710797, 0.3715573, 0.7204026", \
            "0.04522257, 0.05509733, 0.06601074, 0.08584108, 0.1018033, 0.1244111, 0.1569164, 0.2041874, 0.2731209, 0.3729877, 0.7211814", \
            "0.05124564, 0.06152306, 0.07255079, 0.09209667, 0.1076918, 0.1297586, 0.1615781, 0.2080199, 0.2759706, 0.3750348, 0.7221865", \
            "0.05904946, 0.06999246, 0.08134852, 0.1006481, 0.115777, 0.1371554, 0.1680476, 0.2133251, 0.2800488, 0.377898, 0.723451");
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
            "0.2019881, 0.2175837, 0.2353204, 0.2673658, 0.2926752, 0.3277826, 0.3768702, 0.4458401, 0.5429954, 0.6800221, 1.146405", \
            "0.2113761, 0.2269642, 0.2447003, 0.2767432, 0.3020512, 0.3371558, 0.3862404, 0.4552117, 0.5523671, 0.6893992, 1.155834", \
            "0.224263, 0.2398498, 0.2575849, 0.2896261, 0.3149333, 0.3500386, 0.3991241, 0.4680922, 0.5652457, 0.7022762, 1.168685", \
            "0.2435845, 0.2591821, 0.2769231, 0.3089714, 0.3342828, 0.3693918, 0.4184823, 0.4874569, 0.5846138, 0.7216429, 1.188087", \
            "0.2790776, 0.2946962, 0.3124483, 0.3445023, 0.3698155, 0.4049289, 0.4540275, 0.5230124, 0.6201795, 0.7572098, 1.223556", \
            "0.3356594, 0.3513395, 0.3691289, 0.4012122, 0.4265385, 0.46167, 0.510789, 0.5797926, 0.6769773, 0.814026, 1.280393", \
            "0.3744649, 0.3901899, 0.4080057, 0.4401141, 0.4654576, 0.5006066, 0.5497375, 0.6187543, 0.7159563, 0.853023, 1.319416", \
            "0.4207822, 0.4365806, 0.4544421, 0.4865984, 0.5119633, 0.5471294, 0.5962755, 0.6653118, 0.7625272, 0.8996132, 1.366091", \
            "0.4763582, 0.4922683, 0.5101984, 0.5424163, 0.5678103, 0.6030057, 0.6521831, 0.7212374, 0.8184616, 0.9555634, 1.422058", \
            "0.54243, 0.5585163, 0.5765536, 0.6088648, 0.634302, 0.6695415, 0.7187594, 0.7878399, 0.8850845, 1.022193, 1.488689", \
            "0.6187823, 0.6351162, 0.6532977, 0.6857254, 0.7112141, 0.7465106, 0.7957839, 0.8649041, 0.9621696, 1.09929, 1.565804");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.177891, 0.1915187, 0.2058172, 0.229075, 0.2459061, 0.2679547, 0.2973947, 0.3374928, 0.3930469, 0.4709021, 0.7353602", \
            "0.1867214, 0.200339, 0.2146329, 0.2378897, 0.2547183, 0.2767659, 0.3061979, 0.3462865, 0.4018302, 0.4796531, 0.7440354", \
            "0.1956797, 0.2092865, 0.2235741, 0.2468289, 0.2636595, 0.2857072, 0.3151424, 0.355231, 0.4107762, 0.4886249, 0.7530533", \
            "0.2093299, 0.222929, 0.2372092, 0.2604616, 0.2772942, 0.2993457, 0.3287858, 0.3688774, 0.4244269, 0.5022784, 0.7666499", \
            "0.2309156, 0.2445103, 0.2587859, 0.2820421, 0.2988809, 0.3209387, 0.3503856, 0.3904836, 0.446029, 0.5238663, 0.7881906", \
            "0.2611632, 0.2747665, 0.2890465, 0.3123111, 0.3291593, 0.3512295, 0.3806916, 0.4208017, 0.4763609, 0.5542178, 0.8187788", \
            "0.2803695, 0.2939744, 0.3082554, 0.3315285, 0.3483847, 0.3704659, 0.3999358, 0.440051, 0.495612, 0.5734639, 0.8379089", \
            "0.3022566, 0.3158659, 0.3301514, 0.3534364, 0.3703029, 0.3923946, 0.4218755, 0.4619973, 0.5175613, 0.5954028, 0.859775", \
            "0.3271371, 0.3407482, 0.3550349, 0.3783321, 0.3952112, 0.4173181, 0.4468146, 0.4869522, 0.542526, 0.6203835, 0.8848631", \
            "0.3548504, 0.3684785, 0.3827792, 0.4061014, 0.4229983, 0.4451254, 0.4746394, 0.5147916, 0.5703742, 0.6482384, 0.9127073", \
            "0.3842663, 0.3979276, 0.4122555, 0.435621, 0.4525463, 0.4747039, 0.5042475, 0.5444238, 0.6000231, 0.67789, 0.9423665");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03238985, 0.04756751, 0.06739031, 0.1076535, 0.1416742, 0.190392, 0.259897, 0.3586653, 0.4985576, 0.6963411, 1.370245", \
            "0.0323917, 0.04756922, 0.06739139, 0.1076546, 0.1416738, 0.1903934, 0.2599013, 0.3586606, 0.4985587, 0.6963382, 1.370247", \
            "0.03240747, 0.04758257, 0.06740378, 0.1076649, 0.1416816, 0.1903945, 0.2599028, 0.3586658, 0.498559, 0.6963423, 1.370255", \
            "0.03247501, 0.0476431, 0.06745677, 0.107706, 0.1417153, 0.1904207, 0.2599177, 0.358668, 0.4985562, 0.6963392, 1.370259", \
            "0.03259623, 0.04774736, 0.06754566, 0.107769, 0.1417628, 0.1904551, 0.2599396, 0.3586887, 0.4985685, 0.6963442, 1.370251", \
            "0.03291008, 0.0480323, 0.06778992, 0.107954, 0.1419134, 0.1905682, 0.2600207, 0.3587383, 0.4985997, 0.6963578, 1.370259", \
            "0.03317033, 0.04825286, 0.06797695, 0.1081091, 0.1420411, 0.1906691, 0.2600932, 0.3587811, 0.4986196, 0.6963714, 1.370263", \
            "0.03354483, 0.04857853, 0.06826352, 0.1083314, 0.1422262, 0.1908134, 0.2601898, 0.3588446, 0.498658, 0.6963904, 1.370271", \
            "0.03410381, 0.04905605, 0.06866488, 0.1086407, 0.1424865, 0.1910201, 0.2603394, 0.3589454, 0.4987119, 0.6964095, 1.370261", \
            "0.03495171, 0.04976305, 0.06924863, 0.1090867, 0.1428628, 0.1913196, 0.2605651, 0.3590947, 0.4987958, 0.6964455, 1.370268", \
            "0.0361063, 0.05070122, 0.07000495, 0.109647, 0.1433382, 0.1917134, 0.2608748, 0.3593149, 0.4989266, 0.6965003, 1.370275");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02913526, 0.03872827, 0.05002517, 0.07106259, 0.08803598, 0.1119981, 0.1462428, 0.195531, 0.2664986, 0.3682246, 0.7187234", \
            "0.02913515, 0.03872896, 0.05002823, 0.07106232, 0.08803259, 0.1119983, 0.146244, 0.1955359, 0.2664983, 0.3682059, 0.718719", \
            "0.02914143, 0.03873543, 0.05003381, 0.07106631, 0.08803615, 0.1119999, 0.1462393, 0.1955363, 0.2664914, 0.3682241, 0.7187161", \
            "0.0291642, 0.03875847, 0.05005652, 0.0710885, 0.08805399, 0.1120143, 0.1462556, 0.1955418, 0.2664956, 0.3682091, 0.7187176", \
            "0.02920581, 0.03880393, 0.05010695, 0.07113764, 0.08809825, 0.1120514, 0.1462831, 0.1955622, 0.2665123, 0.3682342, 0.7187455", \
            "0.02928678, 0.03889796, 0.05020238, 0.07121812, 0.08817653, 0.112117, 0.1463342, 0.1956038, 0.2665528, 0.3682513, 0.7187235", \
            "0.02933494, 0.03895135, 0.05025921, 0.07127861, 0.08823051, 0.1121648, 0.1463722, 0.1956313, 0.2665702, 0.3682662, 0.7187617", \
            "0.0294, 0.03902391, 0.05033724, 0.07135294, 0.08829363, 0.1122185, 0.1464177, 0.195658, 0.2665797, 0.3682697, 0.7187614", \
            "0.02947713, 0.03910558, 0.0504224, 0.07143717, 0.08837539, 0.1122892, 0.146474, 0.1957115, 0.2666171, 0.368297, 0.718775", \
            "0.02963052, 0.03926227, 0.05057475, 0.07157086, 0.08849629, 0.1123893, 0.1465538, 0.1957661, 0.2666462, 0.3682972, 0.7187788", \
            "0.02987569, 0.03950391, 0.05080622, 0.07177948, 0.08867917, 0.1125526, 0.1466821, 0.1958523, 0.2667086, 0.3683288, 0.7187729");
        }
      }
    }
  }
}

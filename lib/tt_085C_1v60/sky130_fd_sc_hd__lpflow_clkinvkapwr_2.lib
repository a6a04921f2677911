/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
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
      capacitance : 0.004590597;
      rise_capacitance : 0.005107083;
      fall_capacitance : 0.00407411;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.35;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.02063336, 0.0269028, 0.03592003, 0.05563847, 0.07332786, 0.09989625, 0.1398537, 0.1999908, 0.29053, 0.4268572, 0.9413228", \
            "0.02755802, 0.03530159, 0.0457198, 0.06642996, 0.08433207, 0.1109452, 0.1509368, 0.2110969, 0.3016508, 0.4379923, 0.9524662", \
            "0.03487396, 0.04369401, 0.05546024, 0.07873333, 0.09785618, 0.1252375, 0.1654888, 0.2256788, 0.3162536, 0.4525988, 0.9670912", \
            "0.04556377, 0.05670035, 0.0705966, 0.09621978, 0.1166198, 0.1458618, 0.1877377, 0.2490074, 0.3397109, 0.4760809, 0.9905785", \
            "0.05996448, 0.07567852, 0.09430438, 0.1262473, 0.1501178, 0.1823191, 0.2269177, 0.2903147, 0.3831151, 0.520322, 1.034838", \
            "0.07802147, 0.1004743, 0.1268596, 0.1703507, 0.2010638, 0.2405429, 0.2923336, 0.3620485, 0.4593823, 0.5998548, 1.116901", \
            "0.08847476, 0.1154509, 0.1470718, 0.1990543, 0.2350016, 0.2801933, 0.3380683, 0.4142338, 0.5171041, 0.6614579, 1.182696", \
            "0.09971427, 0.1317877, 0.1698105, 0.2317011, 0.2746301, 0.3273394, 0.3933473, 0.4778405, 0.5895413, 0.7414601, 1.270608", \
            "0.1119069, 0.1497823, 0.195211, 0.2693665, 0.3205432, 0.3834383, 0.4602635, 0.5564181, 0.6798132, 0.8434731, 1.387894", \
            "0.1249439, 0.1695305, 0.2233991, 0.3125334, 0.3736132, 0.4487511, 0.540234, 0.6518315, 0.7917555, 0.9721722, 1.545299", \
            "0.1383521, 0.1903543, 0.2536793, 0.359668, 0.4330074, 0.5222868, 0.6313455, 0.7631518, 0.9243837, 1.127306, 1.744252");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.02575921, 0.03357921, 0.04496378, 0.06978385, 0.09193293, 0.125139, 0.1750322, 0.2500878, 0.3630627, 0.5331595, 1.175011", \
            "0.03196954, 0.04110023, 0.05356058, 0.07915908, 0.1014852, 0.1348223, 0.184817, 0.2599433, 0.3729706, 0.543101, 1.184993", \
            "0.03819195, 0.0483183, 0.06234264, 0.09020842, 0.1134184, 0.1472937, 0.1974123, 0.272625, 0.3857154, 0.555887, 1.197831", \
            "0.04803786, 0.06018091, 0.0761274, 0.1066177, 0.1314503, 0.1669071, 0.2183328, 0.2941402, 0.4073116, 0.5775467, 1.219559", \
            "0.06192151, 0.07801009, 0.09815746, 0.134602, 0.1627869, 0.201423, 0.255683, 0.3335192, 0.4483136, 0.6187891, 1.260868", \
            "0.07998931, 0.1017248, 0.1286707, 0.1756737, 0.2103411, 0.2561075, 0.3175595, 0.4017941, 0.520899, 0.6944904, 1.33776", \
            "0.09073619, 0.1164112, 0.1478123, 0.2024123, 0.2419316, 0.293149, 0.3604987, 0.4511336, 0.5758128, 0.7529062, 1.399476", \
            "0.1025143, 0.132662, 0.1696812, 0.2328835, 0.27879, 0.3370362, 0.4122305, 0.5110476, 0.6443909, 0.8290822, 1.482997", \
            "0.115625, 0.1508972, 0.1944409, 0.2683567, 0.3215332, 0.389164, 0.474547, 0.584677, 0.7296927, 0.9259325, 1.5945", \
            "0.1299474, 0.1713953, 0.2223883, 0.3095694, 0.3713545, 0.4498494, 0.5488451, 0.6736229, 0.8347551, 1.04776, 1.744047", \
            "0.1450589, 0.1935857, 0.2530774, 0.3551608, 0.4278483, 0.5186509, 0.6333739, 0.7770778, 0.9585658, 1.193612, 1.933602");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01346751, 0.02086992, 0.03291273, 0.06071898, 0.08603196, 0.1241748, 0.1816144, 0.2681104, 0.3983788, 0.5945503, 1.33489", \
            "0.01681522, 0.02461315, 0.03616, 0.06248565, 0.08694416, 0.1245335, 0.1816662, 0.268113, 0.3983723, 0.5945485, 1.334879", \
            "0.02013676, 0.02822056, 0.04060482, 0.06743833, 0.09131404, 0.1275264, 0.1832294, 0.2686461, 0.3983915, 0.5945469, 1.334897", \
            "0.02732597, 0.03542403, 0.04720031, 0.07338092, 0.09729568, 0.1334879, 0.1884784, 0.2722542, 0.4002341, 0.5949923, 1.334893", \
            "0.03988388, 0.04949843, 0.06235818, 0.08847782, 0.1113273, 0.1460108, 0.1990815, 0.280963, 0.4064341, 0.5987542, 1.334947", \
            "0.05935203, 0.07248686, 0.08841794, 0.1175042, 0.1410766, 0.1753902, 0.2265571, 0.3042998, 0.4250494, 0.6115498, 1.338854", \
            "0.07280427, 0.08841325, 0.1072402, 0.1394181, 0.1644973, 0.1995804, 0.2506821, 0.3274801, 0.4446191, 0.6273465, 1.344359", \
            "0.08888814, 0.107964, 0.1301115, 0.1672742, 0.1945035, 0.2317106, 0.2839268, 0.3603227, 0.4756597, 0.6529409, 1.356591", \
            "0.1085602, 0.131775, 0.1585412, 0.2024729, 0.2332812, 0.2735184, 0.3286434, 0.4064989, 0.5211361, 0.6947637, 1.38136", \
            "0.1329281, 0.1608556, 0.1936482, 0.2459543, 0.282518, 0.3278451, 0.387174, 0.4686956, 0.5850322, 0.7573906, 1.427108", \
            "0.1626414, 0.1956896, 0.2352982, 0.2985752, 0.3417048, 0.3952108, 0.4614146, 0.548731, 0.669289, 0.8428842, 1.498546");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01385903, 0.02272469, 0.03686125, 0.06911866, 0.0983589, 0.1423944, 0.2087167, 0.3085926, 0.4590072, 0.6855292, 1.540405", \
            "0.01671863, 0.02550413, 0.03890213, 0.06994119, 0.09873461, 0.1425116, 0.2087165, 0.3085922, 0.4590101, 0.6855255, 1.540405", \
            "0.01950756, 0.02891335, 0.04299951, 0.07387093, 0.1017163, 0.1442949, 0.2094749, 0.3087518, 0.4590058, 0.6855221, 1.540408", \
            "0.02552243, 0.03521287, 0.0493042, 0.08002012, 0.1076564, 0.1495909, 0.2134654, 0.3110184, 0.4599201, 0.6855807, 1.540404", \
            "0.03604964, 0.04756651, 0.06303269, 0.09425823, 0.1213533, 0.1619775, 0.2238456, 0.3189258, 0.4647124, 0.6880799, 1.540409", \
            "0.05244619, 0.06744542, 0.08623949, 0.1211816, 0.1494679, 0.1903569, 0.2507864, 0.341864, 0.4826505, 0.6994131, 1.542751", \
            "0.06399148, 0.08122448, 0.1027755, 0.141043, 0.1712179, 0.2132851, 0.2741257, 0.3646566, 0.5018287, 0.7145846, 1.547188", \
            "0.078117, 0.09835312, 0.1228349, 0.1660796, 0.1985985, 0.2433281, 0.3058466, 0.3966178, 0.532408, 0.7397719, 1.557834", \
            "0.09582042, 0.1195861, 0.1479867, 0.1973486, 0.2336053, 0.2817269, 0.3479475, 0.4409856, 0.5768356, 0.7809358, 1.581084", \
            "0.1182725, 0.1460177, 0.1794893, 0.2359039, 0.2775648, 0.3309463, 0.4019666, 0.4999416, 0.6386502, 0.8424122, 1.625704", \
            "0.1461777, 0.1783042, 0.2174513, 0.2830312, 0.3301997, 0.3913644, 0.4695117, 0.574135, 0.7188705, 0.925638, 1.695987");
        }
      }
    }
  }
}

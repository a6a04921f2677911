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
      "0, 0.0002414322, 0.0004900139, 0.001156979, 0.002114316, 0.002965673, 0.00375622, 0.005238318, 0.006660823, 0.008087825, 0.009632841, 0.01147891, 0.01375622, 0.01551947, 0.01862183, 0.02262856, 0.02667175, 0.0297325, 0.04025349", \
      "0, 0.0006180665, 0.001254435, 0.002961865, 0.005412648, 0.007592122, 0.009615924, 0.01341009, 0.01705171, 0.02070483, 0.02466007, 0.02938601, 0.03521592, 0.03972985, 0.04767189, 0.05792912, 0.06827967, 0.07611521, 0.1030489", \
      "0, 0.001652653, 0.003257467, 0.007262201, 0.01259523, 0.01713128, 0.0212518, 0.02886294, 0.03612819, 0.04338748, 0.05096348, 0.05921061, 0.0691518, 0.07607231, 0.08608966, 0.1056955, 0.1320202, 0.1471325, 0.1937836", \
      "0, 0.004710478, 0.008805101, 0.01800373, 0.02919131, 0.03826332, 0.04632003, 0.06095206, 0.07475832, 0.08846078, 0.1025482, 0.1175793, 0.13582, 0.1479682, 0.1646068, 0.1932237, 0.2373701, 0.2707972, 0.3601545", \
      "0, 0.01270797, 0.02234133, 0.04206687, 0.06450247, 0.08214261, 0.09758973, 0.1253478, 0.1513351, 0.177002, 0.2032932, 0.2314976, 0.2655897, 0.2878346, 0.3177227, 0.3672537, 0.4353855, 0.4935973, 0.6660153", \
      "0, 0.03172116, 0.0524975, 0.09223716, 0.1356205, 0.1691096, 0.198196, 0.250163, 0.2985918, 0.3463044, 0.3952055, 0.447808, 0.511196, 0.5521523, 0.6067179, 0.6957555, 0.8127778, 0.9076137, 1.219049", \
      "0, 0.04906716, 0.07900381, 0.1349274, 0.1951046, 0.2412786, 0.2812749, 0.3525997, 0.4189727, 0.4843145, 0.5512954, 0.6234458, 0.7102749, 0.7662075, 0.8405369, 0.9613105, 1.11819, 1.242247, 1.6579", \
      "0, 0.07431628, 0.1167619, 0.1946243, 0.2775401, 0.3408739, 0.3956462, 0.4931627, 0.5838231, 0.6730241, 0.7644752, 0.8630969, 0.9816462, 1.057854, 1.158946, 1.322735, 1.533829, 1.697806, 2.250874", \
      "0, 0.1108205, 0.1706749, 0.2787601, 0.3929767, 0.4799263, 0.5550231, 0.6885754, 0.8126463, 0.9346786, 1.05979, 1.194834, 1.357023, 1.461129, 1.599059, 1.822057, 2.107891, 2.327034, 3.06611", \
      "0, 0.163364, 0.2472426, 0.3971301, 0.5544926, 0.6740396, 0.7771444, 0.9604259, 1.130579, 1.297898, 1.469449, 1.654734, 1.877144, 2.019735, 2.208498, 2.513165, 2.902199, 3.197677, 4.191011", \
      "0, 0.2358398, 0.3520181, 0.5579759, 0.7733138, 0.9365979, 1.077352, 1.32736, 1.559385, 1.787493, 2.021385, 2.274128, 2.577352, 2.771612, 3.028591, 3.442972, 3.970601, 4.368698, 5.701726");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_fall";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0001881265, 0.0003879433, 0.000945797, 0.0017974, 0.002587824, 0.003340038, 0.004792682, 0.006261911, 0.007802817, 0.009423092, 0.0111934, 0.01334004, 0.01487818, 0.01728311, 0.02213431, 0.02656742, 0.02954512, 0.03910967", \
      "0, 0.000481604, 0.000993135, 0.00242124, 0.004601345, 0.006624829, 0.008550497, 0.01226927, 0.01603049, 0.01997521, 0.02412312, 0.02865511, 0.0341505, 0.03808815, 0.04424476, 0.05666384, 0.0680126, 0.07563551, 0.1001208", \
      "0, 0.001184071, 0.002394768, 0.005653772, 0.01041324, 0.01469733, 0.01870034, 0.02627464, 0.03371632, 0.04130637, 0.04910964, 0.05727932, 0.06660034, 0.07264006, 0.08106105, 0.09679911, 0.1283036, 0.1446172, 0.1894857", \
      "0, 0.003156536, 0.006182129, 0.01374716, 0.02402146, 0.03287713, 0.04096134, 0.05591926, 0.07022474, 0.08446816, 0.09888318, 0.1137677, 0.1304613, 0.1409596, 0.1550031, 0.1787008, 0.2180147, 0.2605163, 0.3520443", \
      "0, 0.008265372, 0.01555972, 0.03234399, 0.05360295, 0.07128644, 0.08715192, 0.1160712, 0.1432839, 0.1700071, 0.1968303, 0.2244098, 0.2551519, 0.2742734, 0.2995069, 0.3407177, 0.3968727, 0.4564708, 0.644307", \
      "0, 0.02057259, 0.03687873, 0.07180783, 0.1138318, 0.1479675, 0.1782637, 0.2329936, 0.2840314, 0.3337784, 0.3835084, 0.4345389, 0.4912637, 0.5263905, 0.5724548, 0.6466906, 0.7433988, 0.8260582, 1.15829", \
      "0, 0.032139, 0.05610209, 0.1059091, 0.1646726, 0.2120084, 0.2538587, 0.3292446, 0.3993388, 0.4674993, 0.5355465, 0.6053407, 0.6828587, 0.7307852, 0.7935444, 0.8942643, 1.024012, 1.129289, 1.557911", \
      "0, 0.04925733, 0.08385175, 0.1539356, 0.2353868, 0.3005982, 0.3581003, 0.4614453, 0.5573284, 0.6504096, 0.7432483, 0.8384403, 0.9441003, 1.009374, 1.094726, 1.23137, 1.406037, 1.543468, 2.092621", \
      "0, 0.0748668, 0.1243555, 0.2224669, 0.3351873, 0.4250025, 0.5040379, 0.6458509, 0.7772147, 0.9045796, 1.031523, 1.161658, 1.306038, 1.395168, 1.511611, 1.697682, 1.934262, 2.116718, 2.823109", \
      "0, 0.1123742, 0.1825523, 0.3195624, 0.4754335, 0.5991967, 0.7079427, 0.9028267, 1.083142, 1.257806, 1.431803, 1.610145, 1.807943, 1.929989, 2.089352, 2.343643, 2.665669, 2.910859, 3.828516", \
      "0, 0.1655616, 0.2636866, 0.4528795, 0.6667329, 0.8360931, 0.9847144, 1.25083, 1.496856, 1.735004, 1.972158, 2.215207, 2.484714, 2.650937, 2.867871, 3.213751, 3.650582, 3.980232, 5.177906");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002833915;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.006829716;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008246819;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.006862895;
    }
    cell_leakage_power : 0.006193336;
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
      capacitance : 0.001505462;
      rise_capacitance : 0.001507244;
      fall_capacitance : 0.00150368;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001390117;
      rise_capacitance : 0.00138405;
      fall_capacitance : 0.001396184;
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
            "0.08674322, 0.09972588, 0.1147994, 0.1424518, 0.1644603, 0.1950785, 0.2379716, 0.298299, 0.3833287, 0.5032976, 0.9117801", \
            "0.09272494, 0.105694, 0.1207486, 0.1483919, 0.1704055, 0.2010446, 0.243957, 0.3043075, 0.3893548, 0.5093501, 0.9178198", \
            "0.09890262, 0.1119345, 0.1270187, 0.1546882, 0.1767186, 0.207371, 0.2503007, 0.3106643, 0.3957146, 0.5157005, 0.9241438", \
            "0.1091981, 0.1223198, 0.1374541, 0.1651723, 0.1872284, 0.2179153, 0.2608892, 0.3212956, 0.4063824, 0.52639, 0.9348737", \
            "0.1259191, 0.1393063, 0.1546211, 0.1824677, 0.2045897, 0.2353315, 0.2783774, 0.3388475, 0.4239962, 0.5440587, 0.9525108", \
            "0.149636, 0.1636204, 0.1793091, 0.2074454, 0.2296454, 0.2604606, 0.3035754, 0.3641563, 0.4494122, 0.5695778, 0.9782659", \
            "0.1639366, 0.1784117, 0.194413, 0.2228013, 0.2450706, 0.2759155, 0.3190505, 0.3796586, 0.4649672, 0.5851809, 0.9938544", \
            "0.178797, 0.1940567, 0.2105258, 0.2392576, 0.26161, 0.2924928, 0.3356396, 0.3962528, 0.4815974, 0.601868, 1.010718", \
            "0.1931894, 0.2096485, 0.2268703, 0.2561894, 0.2786993, 0.3096311, 0.3527575, 0.413355, 0.4987042, 0.6190121, 1.028034", \
            "0.2056028, 0.2237206, 0.242085, 0.2723166, 0.2950948, 0.3261557, 0.3692998, 0.4298365, 0.5151417, 0.6354512, 1.044531", \
            "0.2135009, 0.2337318, 0.2537787, 0.2854566, 0.308683, 0.339973, 0.3831626, 0.44366, 0.5288995, 0.6491356, 1.058201");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1303583, 0.1417118, 0.1534732, 0.1724536, 0.1861091, 0.2039082, 0.2275439, 0.2595654, 0.3037428, 0.365499, 0.575016", \
            "0.1402922, 0.1516385, 0.1634, 0.1823925, 0.1960551, 0.2138604, 0.2374999, 0.2695234, 0.3137054, 0.3754626, 0.5850021", \
            "0.1521804, 0.1635265, 0.1752869, 0.1942928, 0.2079677, 0.2257869, 0.2494386, 0.2814689, 0.325652, 0.3874089, 0.5969464", \
            "0.1726222, 0.1840786, 0.1959216, 0.2150351, 0.2287743, 0.2466603, 0.2703762, 0.3024535, 0.3466571, 0.4084183, 0.6179359", \
            "0.2103881, 0.2221011, 0.2341367, 0.253455, 0.2673013, 0.2852922, 0.3090982, 0.3412469, 0.3855107, 0.4473233, 0.6568844", \
            "0.2722741, 0.2847818, 0.2974354, 0.3174661, 0.3316671, 0.3499855, 0.3740805, 0.4064724, 0.4509061, 0.5128036, 0.7224063", \
            "0.3157405, 0.3289402, 0.3421329, 0.362746, 0.3772516, 0.3958745, 0.420246, 0.4528459, 0.4973994, 0.5593901, 0.7690812", \
            "0.3686147, 0.3827212, 0.3967153, 0.4182435, 0.4331962, 0.4522331, 0.4769446, 0.5097999, 0.5545471, 0.6166511, 0.826491", \
            "0.4334722, 0.4487947, 0.4638903, 0.486719, 0.5022942, 0.5219012, 0.5471227, 0.580386, 0.6253951, 0.6875847, 0.8975279", \
            "0.5125866, 0.5294621, 0.546, 0.5706461, 0.5871305, 0.6075788, 0.6335383, 0.6673828, 0.7127534, 0.7751233, 0.9851004", \
            "0.6060072, 0.6246407, 0.6429011, 0.6699401, 0.6877435, 0.7094219, 0.7364429, 0.7711269, 0.8170549, 0.8796972, 1.089731");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02560163, 0.03882516, 0.05626172, 0.09174515, 0.1216418, 0.1643257, 0.2250513, 0.3111662, 0.4330193, 0.6052036, 1.191807", \
            "0.02565018, 0.03886142, 0.05628754, 0.09175787, 0.1216476, 0.1643258, 0.2250543, 0.3111676, 0.4330119, 0.6052035, 1.191806", \
            "0.02588277, 0.0390726, 0.05646352, 0.09187034, 0.1217233, 0.1643727, 0.2250723, 0.311171, 0.4330173, 0.6051955, 1.191807", \
            "0.02627474, 0.03944406, 0.05678935, 0.09211636, 0.1219244, 0.1645242, 0.2251761, 0.3112389, 0.4330469, 0.6052144, 1.191808", \
            "0.02725938, 0.04038533, 0.05760596, 0.09272473, 0.1224087, 0.1648932, 0.2254453, 0.3114247, 0.4331761, 0.6052843, 1.191823", \
            "0.0294632, 0.04238197, 0.05928748, 0.09389128, 0.1233101, 0.1655679, 0.225959, 0.3118377, 0.4334985, 0.6055429, 1.191909", \
            "0.03131898, 0.04402265, 0.06066292, 0.09485013, 0.1240305, 0.1660792, 0.2263088, 0.3121003, 0.4337305, 0.6057379, 1.192032", \
            "0.03415326, 0.04650348, 0.0626717, 0.09617903, 0.1250128, 0.1667376, 0.2267444, 0.312393, 0.4339808, 0.6059858, 1.192223", \
            "0.03799132, 0.05013138, 0.06572993, 0.09826785, 0.1265291, 0.1677472, 0.2273525, 0.3127463, 0.4342261, 0.6062266, 1.192475", \
            "0.04284255, 0.05509791, 0.07013958, 0.101404, 0.1288862, 0.1693459, 0.2283061, 0.3132796, 0.4345139, 0.6064386, 1.192751", \
            "0.0488394, 0.06166079, 0.07632047, 0.106076, 0.1324553, 0.1718097, 0.22984, 0.314098, 0.4349316, 0.6066883, 1.192998");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.0248587, 0.03234696, 0.04113677, 0.05751966, 0.07072212, 0.0893334, 0.1159085, 0.1541608, 0.2093119, 0.2885223, 0.5621648", \
            "0.02485965, 0.03235493, 0.04114861, 0.05752657, 0.0707262, 0.08933735, 0.1159078, 0.1541592, 0.2093057, 0.2885206, 0.562164", \
            "0.02502656, 0.03249602, 0.04125945, 0.05760399, 0.07078589, 0.08938254, 0.1159359, 0.1541695, 0.2093145, 0.2885275, 0.5621433", \
            "0.02550233, 0.0329892, 0.0417429, 0.05804042, 0.07118373, 0.08972981, 0.1162229, 0.154387, 0.2094512, 0.2886005, 0.5621494", \
            "0.02661776, 0.03407922, 0.04274689, 0.05888344, 0.07191853, 0.09034708, 0.1167201, 0.1547673, 0.2097481, 0.2888111, 0.5622736", \
            "0.0296105, 0.03710495, 0.04565395, 0.06147292, 0.07427411, 0.09241614, 0.1184545, 0.1561361, 0.2107433, 0.2894772, 0.5625174", \
            "0.03216523, 0.03969115, 0.04811891, 0.06369226, 0.07632889, 0.09428053, 0.1200474, 0.1574222, 0.211734, 0.2901784, 0.5628298", \
            "0.03546839, 0.04321801, 0.05165242, 0.06696365, 0.07932994, 0.09690353, 0.1222739, 0.1592158, 0.2130444, 0.291127, 0.5632874", \
            "0.03983907, 0.04798529, 0.05653219, 0.07153079, 0.08355704, 0.10068, 0.1254937, 0.1617833, 0.2149531, 0.2924546, 0.5639073", \
            "0.04569062, 0.05433083, 0.06312436, 0.07792883, 0.08957481, 0.1061196, 0.1301565, 0.1655428, 0.2177708, 0.2943762, 0.5647592", \
            "0.05244854, 0.06186186, 0.07128241, 0.08639482, 0.09778599, 0.1137304, 0.1368089, 0.1709605, 0.2218499, 0.2971482, 0.565838");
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
            "0.1633183, 0.1763295, 0.1913931, 0.2190458, 0.2410892, 0.2717803, 0.3147672, 0.3751975, 0.4603289, 0.5803859, 0.9889971", \
            "0.1723516, 0.185362, 0.2004249, 0.228076, 0.2501168, 0.2808054, 0.3237895, 0.3842184, 0.4693468, 0.5894095, 0.9980392", \
            "0.1830919, 0.1961056, 0.2111694, 0.2388201, 0.2608598, 0.2915489, 0.3345329, 0.3949624, 0.4800889, 0.6001448, 1.008712", \
            "0.2019786, 0.2149986, 0.2300653, 0.2577165, 0.2797579, 0.310449, 0.3534387, 0.4138706, 0.4989947, 0.6190365, 1.027544", \
            "0.2357211, 0.2487613, 0.2638384, 0.2914957, 0.3135396, 0.3442349, 0.3872297, 0.4476721, 0.5328122, 0.6528817, 1.061489", \
            "0.2885417, 0.3016225, 0.3167208, 0.3444009, 0.3664557, 0.3971615, 0.4401718, 0.5006328, 0.5858035, 0.7059, 1.114638", \
            "0.3248097, 0.3379335, 0.3530591, 0.3807573, 0.4028197, 0.4335324, 0.4765558, 0.5370254, 0.6222004, 0.7422991, 1.150945", \
            "0.3683354, 0.3815218, 0.396681, 0.4244076, 0.446485, 0.4772193, 0.520254, 0.58073, 0.6659177, 0.7860219, 1.194637", \
            "0.4209306, 0.4342145, 0.4494288, 0.4772043, 0.4993073, 0.5300656, 0.5731192, 0.6336145, 0.718808, 0.838928, 1.247507", \
            "0.4842826, 0.4977206, 0.513021, 0.5408679, 0.5630066, 0.5938039, 0.636894, 0.6974116, 0.7826234, 0.9027658, 1.311498", \
            "0.5589657, 0.5726281, 0.5880485, 0.6159841, 0.6381612, 0.669002, 0.7121379, 0.7726899, 0.8579166, 0.9780642, 1.386804");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1434669, 0.1545814, 0.1661617, 0.1849121, 0.1984333, 0.2160927, 0.2395878, 0.271477, 0.3155523, 0.3772262, 0.5866116", \
            "0.1510389, 0.1621415, 0.173716, 0.1924655, 0.2059868, 0.2236485, 0.247147, 0.2790466, 0.3231071, 0.3847949, 0.5941427", \
            "0.1579983, 0.169094, 0.1806627, 0.1994109, 0.2129346, 0.2305977, 0.2541029, 0.2860077, 0.3300735, 0.3917807, 0.601165", \
            "0.1691744, 0.1802615, 0.1918231, 0.2105677, 0.2240904, 0.2417517, 0.2652491, 0.2971414, 0.3412065, 0.4028526, 0.6121913", \
            "0.1853378, 0.1964249, 0.2079862, 0.2267339, 0.2402613, 0.2579302, 0.2814396, 0.3133428, 0.357422, 0.4191008, 0.6286386", \
            "0.2059684, 0.2170578, 0.2286174, 0.2473696, 0.260905, 0.2785847, 0.3021022, 0.3340091, 0.3780879, 0.4397515, 0.6490342", \
            "0.2180078, 0.2290984, 0.2406588, 0.2594174, 0.2729588, 0.2906449, 0.3141708, 0.346088, 0.3901787, 0.451864, 0.661286", \
            "0.230535, 0.2416245, 0.2531825, 0.271945, 0.2854924, 0.3031869, 0.3267221, 0.3586494, 0.4027504, 0.4644517, 0.6740409", \
            "0.2431958, 0.2542924, 0.2658556, 0.2846307, 0.2981884, 0.3158943, 0.3394393, 0.3713729, 0.4154737, 0.4771651, 0.6866268", \
            "0.2551375, 0.2662476, 0.2778208, 0.2966139, 0.3101858, 0.3279082, 0.3514698, 0.3834174, 0.4275261, 0.4892146, 0.6985997", \
            "0.2645728, 0.2757198, 0.2873207, 0.3061507, 0.3197455, 0.3374923, 0.3610777, 0.3930447, 0.437169, 0.4988765, 0.708356");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02603896, 0.03921026, 0.05657786, 0.09195002, 0.1217836, 0.1644103, 0.2250977, 0.3111889, 0.433022, 0.6052046, 1.191796", \
            "0.0260423, 0.03921254, 0.05658, 0.09195129, 0.1217848, 0.1644086, 0.2250962, 0.3111867, 0.4330243, 0.6052043, 1.191787", \
            "0.02606949, 0.03923525, 0.05659966, 0.09196207, 0.1217932, 0.1644131, 0.2250991, 0.3111911, 0.4330247, 0.6052048, 1.191807", \
            "0.02611081, 0.03927287, 0.05663118, 0.09198861, 0.1218148, 0.1644343, 0.2251129, 0.3111954, 0.4330259, 0.6052022, 1.191804", \
            "0.02622615, 0.03937722, 0.05672099, 0.09205438, 0.1218655, 0.1644676, 0.2251345, 0.3112107, 0.433033, 0.6052044, 1.191806", \
            "0.02648804, 0.03960102, 0.05691612, 0.09220827, 0.1219915, 0.1645673, 0.2252026, 0.3112534, 0.4330498, 0.6052205, 1.191811", \
            "0.02672641, 0.03981051, 0.05709367, 0.09233926, 0.1220991, 0.1646478, 0.2252574, 0.31129, 0.4330792, 0.6052281, 1.191803", \
            "0.02707382, 0.04010127, 0.05733461, 0.09252872, 0.1222575, 0.1647678, 0.2253434, 0.3113377, 0.4331043, 0.6052388, 1.191795", \
            "0.02760645, 0.04053352, 0.05768844, 0.09280126, 0.1224833, 0.1649469, 0.2254777, 0.3114253, 0.4331443, 0.6052551, 1.191801", \
            "0.02839055, 0.04115888, 0.05819039, 0.09317739, 0.1228058, 0.1652122, 0.2256744, 0.3115573, 0.4332189, 0.6052851, 1.191826", \
            "0.02947751, 0.04200987, 0.05884987, 0.09365478, 0.1232112, 0.1655477, 0.2259396, 0.3117518, 0.4333359, 0.6053317, 1.191827");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02361598, 0.03118026, 0.04004377, 0.05651948, 0.06978175, 0.08846207, 0.1151143, 0.1534471, 0.2086962, 0.2879968, 0.5617412", \
            "0.02361639, 0.03118099, 0.0400448, 0.05652277, 0.06978176, 0.08846512, 0.1151156, 0.1534588, 0.2087019, 0.2880166, 0.5617551", \
            "0.02362806, 0.03119316, 0.04005754, 0.05653291, 0.06978863, 0.08846948, 0.1151185, 0.1534607, 0.2087075, 0.2879953, 0.5617412", \
            "0.02365099, 0.03121663, 0.04007879, 0.05655384, 0.06980674, 0.08847827, 0.1151231, 0.1534677, 0.2086985, 0.2880137, 0.5617607", \
            "0.0236893, 0.03126543, 0.04013233, 0.05659921, 0.0698498, 0.08851832, 0.1151542, 0.1534776, 0.2087181, 0.2880299, 0.5617608", \
            "0.02375006, 0.03132931, 0.04019692, 0.05666043, 0.06990862, 0.08857293, 0.1151934, 0.1535206, 0.2087452, 0.2880436, 0.5617964", \
            "0.02378655, 0.03137323, 0.04024594, 0.05670752, 0.06995001, 0.08860706, 0.1152243, 0.1535359, 0.2087722, 0.2880537, 0.5617819", \
            "0.02383054, 0.03141952, 0.04029271, 0.05675293, 0.06999156, 0.08864292, 0.1152534, 0.1535657, 0.2087795, 0.2880428, 0.5618054", \
            "0.02391353, 0.03150743, 0.04038159, 0.05683514, 0.07006359, 0.08870339, 0.1153033, 0.1535932, 0.2087996, 0.2880741, 0.5618117", \
            "0.0240456, 0.03163895, 0.0405058, 0.05694227, 0.07016219, 0.08878948, 0.1153809, 0.1536536, 0.208836, 0.288088, 0.5618107", \
            "0.0242953, 0.03187757, 0.04072533, 0.057128, 0.07032406, 0.08892186, 0.1154828, 0.153734, 0.2088905, 0.2881143, 0.5618116");
        }
      }
    }
  }
}

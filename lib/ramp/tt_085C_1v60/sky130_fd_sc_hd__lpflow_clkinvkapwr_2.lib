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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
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
      capacitance : 0.004599425;
      rise_capacitance : 0.005120059;
      fall_capacitance : 0.004078791;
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
            "0.01822939, 0.02431277, 0.03329306, 0.05304418, 0.07074293, 0.09731485, 0.137268, 0.1973937, 0.2879121, 0.4242029, 0.9386927", \
            "0.02498967, 0.03096582, 0.04001847, 0.05993114, 0.07771068, 0.1043511, 0.14436, 0.2045257, 0.2950657, 0.4313724, 0.9457976", \
            "0.03395891, 0.04102918, 0.04997136, 0.06991308, 0.08774528, 0.1144444, 0.1545079, 0.2147213, 0.3053057, 0.4416445, 0.9560018", \
            "0.04562404, 0.05608396, 0.06825881, 0.0888259, 0.1066512, 0.1333823, 0.173496, 0.2337631, 0.3243983, 0.4607851, 0.9752174", \
            "0.06087383, 0.07638757, 0.09431879, 0.1231099, 0.1427501, 0.1694094, 0.2095081, 0.269797, 0.360473, 0.496906, 1.011442", \
            "0.0794729, 0.102282, 0.1287439, 0.1710018, 0.1995836, 0.234236, 0.2764658, 0.336659, 0.4272932, 0.5637284, 1.078331", \
            "0.09020504, 0.1177094, 0.1498405, 0.2012682, 0.2359794, 0.2778934, 0.3282956, 0.3903515, 0.4808989, 0.6172814, 1.131856", \
            "0.1016663, 0.1345044, 0.1732408, 0.2356122, 0.2777425, 0.3285045, 0.3892796, 0.461984, 0.5536145, 0.6898849, 1.204358", \
            "0.114012, 0.1529288, 0.1993597, 0.2748312, 0.3260078, 0.3876636, 0.4612995, 0.5489579, 0.6535117, 0.7899626, 1.304191", \
            "0.1271873, 0.1729893, 0.2282711, 0.3192114, 0.3813096, 0.4562862, 0.5458007, 0.6520579, 0.7781016, 0.928271, 1.44209", \
            "0.1406937, 0.1940652, 0.2591686, 0.3676349, 0.4423904, 0.5330492, 0.6414988, 0.7701412, 0.9222386, 1.102326, 1.627457");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.02346913, 0.03122195, 0.042636, 0.06748908, 0.0896496, 0.122862, 0.1727551, 0.2477911, 0.3607688, 0.5308684, 1.172706", \
            "0.02851716, 0.03632237, 0.04798827, 0.0732497, 0.0956045, 0.1289778, 0.1789961, 0.2541373, 0.3671564, 0.5372737, 1.179116", \
            "0.0367562, 0.04470916, 0.05632037, 0.08176296, 0.1042715, 0.1377998, 0.1879539, 0.2632037, 0.3763128, 0.5464897, 1.188355", \
            "0.04809746, 0.05924997, 0.07285828, 0.09824751, 0.1208213, 0.1544793, 0.2047851, 0.2801778, 0.3934063, 0.5636784, 1.205678", \
            "0.06313024, 0.07879515, 0.09785128, 0.1299594, 0.1529658, 0.1865568, 0.2369122, 0.3124178, 0.4257762, 0.5961669, 1.238348", \
            "0.08202863, 0.104051, 0.1307807, 0.175668, 0.2072573, 0.2465533, 0.2972054, 0.3725775, 0.4859329, 0.6563883, 1.298747", \
            "0.09323055, 0.1193876, 0.1511386, 0.2044178, 0.2418592, 0.2883652, 0.345758, 0.4211652, 0.5343625, 0.7047562, 1.347126", \
            "0.10541, 0.1363642, 0.1739791, 0.2371213, 0.281463, 0.3364759, 0.4042485, 0.4874338, 0.6002779, 0.7704623, 1.412697", \
            "0.1187703, 0.1553319, 0.1998573, 0.2747247, 0.3273165, 0.392523, 0.4727515, 0.5710291, 0.6915591, 0.8612814, 1.503089", \
            "0.1333292, 0.1763986, 0.2290167, 0.3177558, 0.3801843, 0.4575983, 0.5527823, 0.6692126, 0.8113067, 0.9872782, 1.628118", \
            "0.1486453, 0.1990188, 0.2608012, 0.3654115, 0.4391955, 0.5307836, 0.6434109, 0.7810753, 0.9488163, 1.153054, 1.796503");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01251238, 0.02035823, 0.03270788, 0.06070295, 0.08603325, 0.1241757, 0.1816136, 0.2681136, 0.3983769, 0.5945516, 1.334897", \
            "0.01298169, 0.02035833, 0.03270918, 0.06070358, 0.08603155, 0.1241752, 0.1816138, 0.2681134, 0.3983776, 0.5945445, 1.334897", \
            "0.01782116, 0.02309568, 0.03352782, 0.06070374, 0.08603244, 0.1241754, 0.1816146, 0.268113, 0.3983758, 0.5945514, 1.334896", \
            "0.02661878, 0.03306847, 0.04078521, 0.06327596, 0.08658775, 0.1241754, 0.1816146, 0.2681135, 0.3983761, 0.5945493, 1.334888", \
            "0.04014677, 0.04885475, 0.05938394, 0.07779864, 0.09655662, 0.1288342, 0.1823148, 0.2681117, 0.3983784, 0.5945514, 1.334885", \
            "0.0608546, 0.07350604, 0.08813606, 0.1123305, 0.1297069, 0.1543233, 0.1984886, 0.2740705, 0.3985602, 0.5945425, 1.334897", \
            "0.07489, 0.09047961, 0.1082455, 0.1368597, 0.1569181, 0.1823043, 0.2203965, 0.2885346, 0.4044634, 0.5945517, 1.334877", \
            "0.0917018, 0.1109017, 0.1327001, 0.1670879, 0.1906358, 0.2199839, 0.2570348, 0.3164861, 0.421922, 0.6000147, 1.334893", \
            "0.1122455, 0.1357671, 0.1626716, 0.204658, 0.2328264, 0.2672952, 0.3100256, 0.3648702, 0.4577036, 0.6207974, 1.334885", \
            "0.1376252, 0.1661349, 0.1992719, 0.2510638, 0.2853483, 0.3266054, 0.3767569, 0.4388036, 0.5213378, 0.6661415, 1.337236", \
            "0.1685236, 0.2024777, 0.2427489, 0.306475, 0.3485188, 0.3985031, 0.4582134, 0.5306145, 0.6202927, 0.7467498, 1.362487");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01353566, 0.02257362, 0.03681269, 0.069119, 0.09835954, 0.1423966, 0.2087173, 0.3085924, 0.4590097, 0.6855299, 1.540408", \
            "0.01353533, 0.02257269, 0.03681139, 0.06911773, 0.09835757, 0.142397, 0.2087147, 0.3085951, 0.4590051, 0.6855214, 1.540404", \
            "0.01644245, 0.02372987, 0.03687081, 0.06911804, 0.09835878, 0.1423967, 0.2087155, 0.3085909, 0.4590105, 0.6855298, 1.540391", \
            "0.02424145, 0.03174585, 0.04196873, 0.07012404, 0.0983582, 0.142395, 0.2087147, 0.3085951, 0.4590074, 0.6855288, 1.540408", \
            "0.0360789, 0.04625928, 0.05864588, 0.0816324, 0.1052455, 0.1446474, 0.2087156, 0.3085948, 0.45901, 0.6855306, 1.540393", \
            "0.05399506, 0.0681728, 0.08501898, 0.1135142, 0.1341058, 0.1655921, 0.2201831, 0.3113056, 0.4590084, 0.6855253, 1.540397", \
            "0.06639591, 0.08325524, 0.1031438, 0.1363619, 0.1601206, 0.1905277, 0.2388165, 0.3223908, 0.4614554, 0.6855299, 1.540403", \
            "0.08160802, 0.1016274, 0.1251664, 0.1641078, 0.1916502, 0.2264817, 0.2715295, 0.3461004, 0.4745151, 0.6871803, 1.540395", \
            "0.1006461, 0.1244142, 0.1523667, 0.1983264, 0.230534, 0.2709097, 0.3217347, 0.3891993, 0.5046357, 0.7020417, 1.540406", \
            "0.1246286, 0.1528121, 0.1860627, 0.2405946, 0.2785525, 0.3257789, 0.3846714, 0.4586296, 0.5610288, 0.7397602, 1.540406", \
            "0.1542132, 0.1874066, 0.2267923, 0.2914425, 0.3362673, 0.391714, 0.4603188, 0.5456453, 0.6527677, 0.8106683, 1.554667");
        }
      }
    }
  }
}

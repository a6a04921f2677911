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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : "true";
    leakage_power () {
      when : "!A";
      value : 0.00416662;
    }
    leakage_power () {
      when : "A";
      value : 0.009777573;
    }
    cell_leakage_power : 0.006972097;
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
      capacitance : 0.004840038;
      rise_capacitance : 0.004971619;
      fall_capacitance : 0.004708457;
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
            "0.01904035, 0.02550584, 0.03504631, 0.05601952, 0.07480938, 0.1030164, 0.1454266, 0.2092417, 0.3053025, 0.4499199, 0.9957251", \
            "0.02590692, 0.03226186, 0.0418813, 0.06303157, 0.08191011, 0.110193, 0.1526649, 0.2165327, 0.3126457, 0.4573305, 1.003161", \
            "0.03548782, 0.04251331, 0.05202226, 0.0732076, 0.0921445, 0.1204923, 0.1630244, 0.2269434, 0.3230989, 0.4678245, 1.013788", \
            "0.04837842, 0.05887604, 0.07112644, 0.09250844, 0.1114418, 0.1398268, 0.1824156, 0.2463935, 0.3426031, 0.4873756, 1.033444", \
            "0.06598295, 0.0815175, 0.09949255, 0.1284318, 0.1483156, 0.1766262, 0.2192035, 0.2832106, 0.3794671, 0.5242893, 1.070456", \
            "0.0888784, 0.1117519, 0.1382534, 0.1806009, 0.2092974, 0.2441646, 0.2876312, 0.351537, 0.4477583, 0.5925875, 1.138817", \
            "0.1029658, 0.1306121, 0.1628198, 0.2143301, 0.2491301, 0.2912189, 0.3419492, 0.4064209, 0.502549, 0.647328, 1.193539", \
            "0.1188721, 0.1519818, 0.1908828, 0.2533733, 0.2955771, 0.3464776, 0.4075252, 0.4807352, 0.5768819, 0.7215441, 1.267652", \
            "0.1372062, 0.1765814, 0.2233364, 0.2990436, 0.3503061, 0.4120761, 0.4859292, 0.574014, 0.6793822, 0.8238531, 1.369716", \
            "0.1584882, 0.2049895, 0.2608385, 0.352256, 0.4145069, 0.4896109, 0.5793035, 0.6859023, 0.8126134, 0.9652872, 1.510692", \
            "0.1827059, 0.2370586, 0.3030495, 0.4123875, 0.4874511, 0.578325, 0.6869605, 0.8158814, 0.9685245, 1.149661, 1.700206");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.02269081, 0.03013597, 0.04111649, 0.06507419, 0.08645663, 0.118513, 0.1666782, 0.2391315, 0.3481815, 0.5123497, 1.131832", \
            "0.02772372, 0.03523385, 0.04645786, 0.07079168, 0.09234971, 0.1245508, 0.172829, 0.2453695, 0.3544934, 0.5187376, 1.138332", \
            "0.03564958, 0.04351459, 0.0546974, 0.0792078, 0.1009074, 0.1332492, 0.1816489, 0.2542862, 0.3634851, 0.5277906, 1.147522", \
            "0.04616848, 0.0572746, 0.07080681, 0.09544888, 0.117212, 0.1496734, 0.1982099, 0.270974, 0.3802784, 0.5446678, 1.164537", \
            "0.05963767, 0.07526916, 0.09425381, 0.1261918, 0.148818, 0.1812157, 0.2297948, 0.3026572, 0.4120733, 0.5765649, 1.196596", \
            "0.07556914, 0.09761946, 0.1243134, 0.1690426, 0.2004774, 0.2395506, 0.2890234, 0.3617485, 0.4711492, 0.6356865, 1.255852", \
            "0.08431664, 0.1105734, 0.1423425, 0.1955004, 0.2327923, 0.2790684, 0.3361323, 0.409459, 0.5186981, 0.6831657, 1.303321", \
            "0.09308333, 0.1242479, 0.1619753, 0.2250793, 0.2692933, 0.3240805, 0.3915106, 0.4742144, 0.58341, 0.7476636, 1.367663", \
            "0.1016227, 0.1385537, 0.1833422, 0.2583269, 0.3108467, 0.3758587, 0.4557474, 0.5535171, 0.673017, 0.8368083, 1.456359", \
            "0.1093714, 0.1530206, 0.2061208, 0.2952372, 0.3577047, 0.4350035, 0.5298873, 0.6458063, 0.7871466, 0.9604794, 1.579046", \
            "0.1153661, 0.1665752, 0.2291256, 0.3344958, 0.4085065, 0.5001341, 0.6125659, 0.7497638, 0.9167342, 1.11986, 1.744283");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01310172, 0.02139107, 0.03443323, 0.0640021, 0.09075583, 0.1310428, 0.1917115, 0.283076, 0.4206653, 0.6278704, 1.409853", \
            "0.01334209, 0.02139107, 0.0344329, 0.06400209, 0.0907553, 0.1310423, 0.1917119, 0.2830761, 0.4206676, 0.6278726, 1.409853", \
            "0.01770483, 0.02358834, 0.03492167, 0.06400163, 0.09075549, 0.131043, 0.1917122, 0.2830754, 0.4206674, 0.6278712, 1.409854", \
            "0.02661229, 0.03312003, 0.04134384, 0.06585223, 0.09095916, 0.1310429, 0.191712, 0.2830753, 0.4206664, 0.6278714, 1.409855", \
            "0.04009646, 0.04883347, 0.05947663, 0.07883444, 0.099397, 0.1343884, 0.1919197, 0.2830746, 0.4206677, 0.6278724, 1.409851", \
            "0.06092476, 0.07348901, 0.0881117, 0.1125087, 0.129948, 0.1570665, 0.2052985, 0.2870034, 0.4206656, 0.6278725, 1.409853", \
            "0.07513081, 0.09057275, 0.1082379, 0.1369273, 0.1571946, 0.1829736, 0.2249685, 0.299226, 0.4243581, 0.6278726, 1.409854", \
            "0.09218999, 0.1112128, 0.1328129, 0.1671029, 0.1907639, 0.22043, 0.2587772, 0.3241493, 0.4388055, 0.6307163, 1.409858", \
            "0.1130466, 0.1364194, 0.1630564, 0.2047361, 0.2328816, 0.2675318, 0.3107548, 0.3685764, 0.4704038, 0.6473681, 1.40985", \
            "0.1387814, 0.1672438, 0.2001131, 0.2514006, 0.2854838, 0.3267217, 0.3771729, 0.4399943, 0.5284776, 0.6869724, 1.410229", \
            "0.1700411, 0.2041193, 0.2442218, 0.3073357, 0.3489898, 0.3987022, 0.4584363, 0.5313498, 0.6222545, 0.7599993, 1.427901");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01309683, 0.02183058, 0.03559245, 0.06681596, 0.09507766, 0.137639, 0.2017384, 0.2982693, 0.443646, 0.6625783, 1.488816", \
            "0.01309715, 0.02183163, 0.03559307, 0.06681613, 0.09507758, 0.1376388, 0.2017376, 0.2982687, 0.4436462, 0.6625781, 1.488816", \
            "0.01636871, 0.0232526, 0.035772, 0.06681632, 0.09507688, 0.1376384, 0.2017385, 0.2982705, 0.4436467, 0.6625766, 1.488819", \
            "0.0241299, 0.03157745, 0.04139168, 0.06817468, 0.09514069, 0.1376394, 0.2017383, 0.2982703, 0.4436456, 0.6625774, 1.488818", \
            "0.03597722, 0.04607067, 0.05835461, 0.08062504, 0.1030166, 0.1405748, 0.2018517, 0.2982696, 0.4436466, 0.6625768, 1.488818", \
            "0.05399133, 0.06803935, 0.08472536, 0.1129681, 0.1334483, 0.1632274, 0.2150713, 0.302034, 0.4436451, 0.6625782, 1.48882", \
            "0.06649618, 0.08321318, 0.1029056, 0.1358037, 0.1593493, 0.1893968, 0.2350542, 0.3144922, 0.4473023, 0.662578, 1.488818", \
            "0.08184943, 0.1017361, 0.1250494, 0.1635904, 0.1908649, 0.2253781, 0.2694875, 0.3400341, 0.4622178, 0.6654794, 1.488818", \
            "0.1010636, 0.1247408, 0.152461, 0.1979383, 0.2298088, 0.2697842, 0.3201385, 0.3855573, 0.4948508, 0.6828853, 1.48882", \
            "0.1252464, 0.1534215, 0.1864743, 0.2404663, 0.2780064, 0.3247281, 0.3830335, 0.456308, 0.5546426, 0.7240782, 1.489244", \
            "0.1550332, 0.1883429, 0.2276204, 0.2917345, 0.3360733, 0.3908983, 0.458764, 0.5432409, 0.6493703, 0.7995817, 1.508253");
        }
      }
    }
  }
}

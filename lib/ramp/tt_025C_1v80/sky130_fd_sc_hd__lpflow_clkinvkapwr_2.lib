/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_025C_1v80") {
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
      value : 0.0001159588;
    }
    leakage_power () {
      when : "A";
      value : 0.008131074;
    }
    cell_leakage_power : 0.004123516;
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
      capacitance : 0.004589229;
      rise_capacitance : 0.005195795;
      fall_capacitance : 0.003982664;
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
            "0.01689142, 0.0225997, 0.03104019, 0.04953843, 0.06608016, 0.09089494, 0.1281881, 0.1843007, 0.2687675, 0.3959416, 0.8759613", \
            "0.02381487, 0.02934084, 0.03779553, 0.05644181, 0.0730736, 0.09796972, 0.1353318, 0.1914946, 0.2759916, 0.4031897, 0.8831936", \
            "0.03262712, 0.03954127, 0.04790046, 0.06651922, 0.08319249, 0.1081479, 0.1455728, 0.2017913, 0.2863393, 0.41357, 0.8935356", \
            "0.04482895, 0.05463051, 0.06618545, 0.08570419, 0.1023345, 0.1272995, 0.1647672, 0.2210429, 0.30565, 0.4329354, 0.9129591", \
            "0.06218443, 0.0764072, 0.09301306, 0.1200931, 0.1389339, 0.1638285, 0.2012441, 0.2575252, 0.3421676, 0.4695051, 0.9496392", \
            "0.08627072, 0.1067769, 0.1307954, 0.1696608, 0.1963066, 0.2290057, 0.2691762, 0.3253071, 0.4098768, 0.537197, 1.017402", \
            "0.102124, 0.1266188, 0.1555102, 0.2023433, 0.2343525, 0.2734286, 0.3210354, 0.3797839, 0.4642322, 0.5914803, 1.07164", \
            "0.1210708, 0.1500631, 0.1845833, 0.240863, 0.2793324, 0.3261535, 0.3828762, 0.4516807, 0.5379965, 0.6650981, 1.145121", \
            "0.144331, 0.1784309, 0.2194573, 0.2869594, 0.3332604, 0.3895711, 0.4575572, 0.5395144, 0.6387034, 0.7666079, 1.24632", \
            "0.1732462, 0.2131299, 0.2616022, 0.3422514, 0.397941, 0.465789, 0.5476182, 0.6458766, 0.7639826, 0.9068227, 1.386145", \
            "0.2086048, 0.2548555, 0.311576, 0.4070215, 0.4735066, 0.5548467, 0.6530915, 0.7708844, 0.9118487, 1.081076, 1.574142");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01846949, 0.02452481, 0.03345797, 0.05290807, 0.07024532, 0.09622438, 0.1352494, 0.1939283, 0.2822943, 0.4153284, 0.9172872", \
            "0.0233428, 0.02937262, 0.03845974, 0.0582106, 0.07570051, 0.1018095, 0.1409362, 0.1997102, 0.2881045, 0.4211452, 0.9231238", \
            "0.02944638, 0.03696096, 0.04622906, 0.06605786, 0.08365069, 0.1098733, 0.149104, 0.2079636, 0.2964325, 0.4295312, 0.9315334", \
            "0.03662802, 0.04701114, 0.05970561, 0.08127026, 0.0988563, 0.1251403, 0.1644668, 0.2234264, 0.3119855, 0.4451598, 0.9472679", \
            "0.04451026, 0.05901779, 0.07668571, 0.1065423, 0.1276823, 0.1545638, 0.1938428, 0.2528347, 0.3414601, 0.4747098, 0.9769542", \
            "0.05122104, 0.07148327, 0.09612495, 0.1376296, 0.1669248, 0.2034508, 0.248714, 0.3078257, 0.3963248, 0.5295435, 1.03185", \
            "0.05320074, 0.07714277, 0.1063032, 0.1554198, 0.1900471, 0.2331612, 0.2864945, 0.3522494, 0.4405656, 0.5736354, 1.075843", \
            "0.05335748, 0.08150802, 0.1158872, 0.1738953, 0.2147864, 0.2656509, 0.3284776, 0.4057789, 0.5008699, 0.6336037, 1.135503", \
            "0.05073782, 0.08374265, 0.1241932, 0.1926773, 0.2410185, 0.3011371, 0.3753183, 0.4664346, 0.5781499, 0.7166121, 1.217808", \
            "0.04391221, 0.0824941, 0.1299664, 0.2107073, 0.2678627, 0.3390047, 0.4267674, 0.5344448, 0.6662146, 0.827425, 1.331768", \
            "0.03125319, 0.07605438, 0.1313987, 0.225999, 0.2932282, 0.3770745, 0.4805991, 0.6075739, 0.7627626, 0.9522331, 1.48545");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01119456, 0.01844938, 0.02986012, 0.0557291, 0.07913729, 0.114383, 0.1674599, 0.2473843, 0.3677598, 0.5490294, 1.233149", \
            "0.01199736, 0.01845515, 0.02986226, 0.05573014, 0.07913668, 0.1143833, 0.1674599, 0.2473866, 0.3677615, 0.5490247, 1.233156", \
            "0.01686081, 0.02156784, 0.03099941, 0.05572989, 0.07913535, 0.1143831, 0.1674592, 0.2473872, 0.3677617, 0.5490361, 1.233154", \
            "0.02425559, 0.03054605, 0.03815211, 0.05868873, 0.0799832, 0.1143825, 0.1674596, 0.247388, 0.3677616, 0.5490295, 1.233142", \
            "0.0361274, 0.04441895, 0.05460203, 0.07260777, 0.08988559, 0.1195144, 0.1685292, 0.24739, 0.367759, 0.5490315, 1.233144", \
            "0.05400366, 0.06589681, 0.07979413, 0.1031603, 0.1202895, 0.1437689, 0.1845674, 0.2540712, 0.3682767, 0.5490366, 1.233156", \
            "0.0660457, 0.08055516, 0.09730117, 0.1246649, 0.1441616, 0.1693303, 0.2052088, 0.2681621, 0.374786, 0.5491573, 1.23314", \
            "0.08050009, 0.09812738, 0.1184808, 0.1510846, 0.1737201, 0.2023152, 0.2390663, 0.2945553, 0.3919328, 0.5556724, 1.233156", \
            "0.0982834, 0.1195259, 0.1443352, 0.1837779, 0.2106043, 0.2438024, 0.285554, 0.3393828, 0.4258285, 0.5763533, 1.233142", \
            "0.1204766, 0.1457735, 0.1758675, 0.22398, 0.2563304, 0.2956737, 0.3440873, 0.404912, 0.4849627, 0.619542, 1.237041", \
            "0.1478147, 0.1774327, 0.2134095, 0.2718263, 0.3110927, 0.3583167, 0.4153758, 0.4854699, 0.5737314, 0.6947195, 1.263475");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01036119, 0.01735842, 0.02838267, 0.05339548, 0.07603602, 0.1101333, 0.1614822, 0.2388155, 0.3552765, 0.5306675, 1.192593", \
            "0.01100976, 0.01736177, 0.02838301, 0.05339536, 0.07603619, 0.1101315, 0.1614829, 0.2388191, 0.3552804, 0.5306732, 1.192592", \
            "0.01545213, 0.02059096, 0.02968314, 0.05339655, 0.07603675, 0.1101335, 0.1614834, 0.2388177, 0.3552833, 0.5306691, 1.192584", \
            "0.0224638, 0.02938587, 0.03789097, 0.05725424, 0.07744876, 0.1101609, 0.1614821, 0.238818, 0.3552825, 0.5306739, 1.192591", \
            "0.03336579, 0.04282972, 0.05425526, 0.07399529, 0.09001112, 0.1176531, 0.1638075, 0.2388192, 0.3552834, 0.530669, 1.192594", \
            "0.04957462, 0.06283976, 0.0785219, 0.1048317, 0.1237298, 0.147936, 0.1853913, 0.2500418, 0.3574654, 0.5306735, 1.192579", \
            "0.06064305, 0.07643452, 0.09502616, 0.1258649, 0.1477468, 0.1755028, 0.2112099, 0.2689418, 0.3681503, 0.5323141, 1.192582", \
            "0.07413342, 0.09284874, 0.1149083, 0.1512432, 0.1767633, 0.2088241, 0.2493063, 0.3024592, 0.3918361, 0.5443898, 1.19258", \
            "0.09097315, 0.1130677, 0.1392558, 0.1823113, 0.2123248, 0.2497244, 0.2964658, 0.3553463, 0.4355734, 0.5740099, 1.192637", \
            "0.1122222, 0.138175, 0.1692011, 0.2203764, 0.2559204, 0.2999266, 0.3544435, 0.4223841, 0.5079358, 0.6307373, 1.205212", \
            "0.1385821, 0.1687723, 0.2052349, 0.2658102, 0.3079087, 0.3598312, 0.4237185, 0.502616, 0.6008654, 0.7247859, 1.247536");
        }
      }
    }
  }
}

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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : "true";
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
      capacitance : 0.004910417;
      rise_capacitance : 0.005064547;
      fall_capacitance : 0.004756287;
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
            "0.01689137, 0.02259956, 0.03103984, 0.0495373, 0.06607726, 0.0908873, 0.1281703, 0.1842495, 0.2686424, 0.395662, 0.8757153", \
            "0.02381487, 0.02934083, 0.03779549, 0.05644162, 0.07307322, 0.09796859, 0.1353287, 0.1914863, 0.2759696, 0.4031189, 0.8830286", \
            "0.03262708, 0.03954132, 0.04790044, 0.06651914, 0.08319237, 0.1081476, 0.1455721, 0.2017892, 0.2863321, 0.4135464, 0.8933723", \
            "0.0448288, 0.0546307, 0.0661856, 0.08570428, 0.1023346, 0.1272995, 0.1647674, 0.2210424, 0.305648, 0.432929, 0.9128893", \
            "0.06218453, 0.07640702, 0.09301325, 0.1200931, 0.1389342, 0.1638285, 0.2012441, 0.2575251, 0.3421672, 0.4695037, 0.9496214", \
            "0.08627074, 0.1067769, 0.1307955, 0.169661, 0.1963065, 0.2290056, 0.2691763, 0.3253072, 0.4098768, 0.5371968, 1.017396", \
            "0.102124, 0.1266187, 0.1555102, 0.2023433, 0.2343527, 0.2734285, 0.3210352, 0.3797839, 0.4642321, 0.5914802, 1.071638", \
            "0.1210708, 0.1500631, 0.1845833, 0.2408632, 0.2793325, 0.3261534, 0.3828761, 0.4516804, 0.5379966, 0.6650982, 1.14512", \
            "0.1443312, 0.1784311, 0.2194576, 0.2869598, 0.3332608, 0.3895719, 0.4575581, 0.5395143, 0.638704, 0.7666088, 1.24632", \
            "0.173246, 0.2131296, 0.261602, 0.342251, 0.3979404, 0.4657887, 0.5476178, 0.6458757, 0.7639829, 0.9068223, 1.386144", \
            "0.2086048, 0.2548555, 0.311576, 0.4070215, 0.4735066, 0.5548467, 0.6530919, 0.7708852, 0.9118498, 1.081078, 1.574142");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01846943, 0.02452468, 0.03345766, 0.05290705, 0.07024315, 0.09621878, 0.1352353, 0.1939099, 0.2821917, 0.4151779, 0.9172138", \
            "0.0233428, 0.02937262, 0.03845974, 0.05821044, 0.07570024, 0.1018087, 0.1409338, 0.1997037, 0.2880932, 0.4211071, 0.9228636", \
            "0.02944619, 0.03696128, 0.04622905, 0.06605792, 0.08365062, 0.1098731, 0.1491036, 0.2079618, 0.2964273, 0.4295153, 0.9313892", \
            "0.03662827, 0.04701103, 0.05970523, 0.08127035, 0.09885637, 0.1251403, 0.1644667, 0.2234262, 0.3119842, 0.4451555, 0.9472227", \
            "0.04451029, 0.05901793, 0.0766857, 0.1065423, 0.1276823, 0.1545638, 0.1938428, 0.2528347, 0.3414598, 0.4747092, 0.9769427", \
            "0.05122102, 0.07148319, 0.09612493, 0.1376296, 0.1669248, 0.2034503, 0.2487142, 0.3078258, 0.3963249, 0.5295435, 1.031847", \
            "0.05320074, 0.07714287, 0.1063032, 0.1554198, 0.190047, 0.2331617, 0.2864952, 0.3522494, 0.4405656, 0.5736354, 1.075841", \
            "0.05335758, 0.08150808, 0.1158872, 0.1738953, 0.2147864, 0.2656511, 0.3284776, 0.4057791, 0.50087, 0.6336038, 1.135503", \
            "0.05073774, 0.08374263, 0.1241932, 0.1926775, 0.2410187, 0.3011377, 0.3753187, 0.4664356, 0.5781521, 0.716613, 1.217809", \
            "0.04391226, 0.08249416, 0.1299664, 0.2107072, 0.2678625, 0.3390043, 0.4267672, 0.5344439, 0.6662155, 0.8274252, 1.331767", \
            "0.03125325, 0.07605442, 0.1313988, 0.225999, 0.2932281, 0.3770746, 0.4805987, 0.6075735, 0.7627633, 0.952232, 1.48545");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01119456, 0.01844938, 0.02986012, 0.05573, 0.07913729, 0.114383, 0.1674595, 0.2473845, 0.3677581, 0.549035, 1.233157", \
            "0.01199678, 0.01845515, 0.02986226, 0.05573014, 0.07913668, 0.1143833, 0.1674599, 0.2473867, 0.3677616, 0.5490252, 1.233152", \
            "0.01686068, 0.02156966, 0.03099993, 0.0557316, 0.07913535, 0.1143831, 0.1674592, 0.2473872, 0.3677617, 0.5490361, 1.233156", \
            "0.02425392, 0.0305448, 0.0381518, 0.05868833, 0.07998345, 0.1143825, 0.1674565, 0.247388, 0.3677616, 0.5490295, 1.233141", \
            "0.03612787, 0.04441743, 0.05460256, 0.07260784, 0.08988694, 0.1195145, 0.1685309, 0.24739, 0.3677593, 0.5490315, 1.233144", \
            "0.0540037, 0.06589777, 0.07979371, 0.103161, 0.1202894, 0.1437679, 0.184567, 0.254069, 0.3682779, 0.5490366, 1.233156", \
            "0.06604568, 0.08055445, 0.09730152, 0.1246641, 0.1441614, 0.1693319, 0.2052102, 0.2681612, 0.374785, 0.5491526, 1.23314", \
            "0.08049999, 0.0981273, 0.1184807, 0.1510847, 0.1737203, 0.2023141, 0.2390656, 0.2945571, 0.3919355, 0.555671, 1.233156", \
            "0.09828351, 0.1195261, 0.1443355, 0.1837782, 0.2106044, 0.2438032, 0.2855549, 0.3393796, 0.4258268, 0.5763522, 1.233142", \
            "0.1204763, 0.1457734, 0.1758673, 0.2239797, 0.2563307, 0.2956746, 0.3440868, 0.4049132, 0.4849619, 0.6195421, 1.237041", \
            "0.1478147, 0.1774327, 0.2134093, 0.2718262, 0.3110929, 0.3583167, 0.415374, 0.4854707, 0.5737293, 0.6947158, 1.263474");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01036119, 0.01735842, 0.02838267, 0.05339448, 0.07603601, 0.1101332, 0.1614823, 0.2388154, 0.3552757, 0.5306663, 1.192584", \
            "0.01100983, 0.01736197, 0.02838301, 0.05339536, 0.07603619, 0.1101315, 0.1614829, 0.2388191, 0.3552804, 0.5306733, 1.192592", \
            "0.01544912, 0.02059266, 0.02968315, 0.05339573, 0.07603675, 0.1101335, 0.1614834, 0.2388177, 0.3552833, 0.5306692, 1.192584", \
            "0.02246363, 0.02938718, 0.03789066, 0.05725526, 0.07744935, 0.1101622, 0.1614849, 0.238818, 0.3552825, 0.5306739, 1.192591", \
            "0.03336515, 0.04282947, 0.05425552, 0.07399538, 0.09000852, 0.1176531, 0.1638056, 0.2388192, 0.3552834, 0.530669, 1.192594", \
            "0.04957439, 0.06283978, 0.07852253, 0.104831, 0.1237307, 0.1479353, 0.1853909, 0.2500402, 0.3574714, 0.5306735, 1.192579", \
            "0.06064305, 0.0764346, 0.09502594, 0.1258648, 0.147747, 0.1755009, 0.2112103, 0.2689402, 0.3681464, 0.5323144, 1.192582", \
            "0.07413327, 0.09284893, 0.1149083, 0.1512432, 0.1767634, 0.2088243, 0.2493055, 0.302459, 0.3918388, 0.5443942, 1.19258", \
            "0.09097329, 0.1130679, 0.1392559, 0.1823115, 0.2123247, 0.2497244, 0.2964651, 0.3553447, 0.4355744, 0.5740067, 1.192645", \
            "0.112222, 0.138175, 0.1692009, 0.2203762, 0.2559198, 0.2999257, 0.3544435, 0.4223826, 0.5079321, 0.6307359, 1.205206", \
            "0.1385821, 0.1687723, 0.2052351, 0.26581, 0.3079085, 0.359831, 0.4237184, 0.5026148, 0.6008646, 0.7247822, 1.247535");
        }
      }
    }
  }
}

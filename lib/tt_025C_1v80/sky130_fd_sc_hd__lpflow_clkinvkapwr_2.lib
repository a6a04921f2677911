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
      capacitance : 0.004910541;
      rise_capacitance : 0.005064679;
      fall_capacitance : 0.004756402;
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
            "0.01689233, 0.02259946, 0.03104058, 0.04954004, 0.06608281, 0.09089834, 0.1281943, 0.1843022, 0.2687505, 0.3958805, 0.8756501", \
            "0.02381483, 0.02934085, 0.0377961, 0.0564424, 0.07307507, 0.09797273, 0.135338, 0.1915049, 0.2760115, 0.4032083, 0.8830305", \
            "0.03262708, 0.0395413, 0.0479005, 0.06651944, 0.08319295, 0.1081494, 0.1455763, 0.2017987, 0.2863524, 0.4135955, 0.8935526", \
            "0.0448288, 0.05463069, 0.06618574, 0.08570402, 0.102335, 0.1272999, 0.164769, 0.2210474, 0.3056577, 0.4329525, 0.9130201", \
            "0.06218445, 0.07640712, 0.09301318, 0.1200933, 0.1389342, 0.1638287, 0.2012452, 0.2575263, 0.3421716, 0.4695137, 0.9496851", \
            "0.08627085, 0.106777, 0.1307955, 0.1696611, 0.1963071, 0.2290061, 0.2691758, 0.3253078, 0.4098779, 0.537203, 1.017426", \
            "0.102124, 0.1266188, 0.1555102, 0.2023436, 0.2343526, 0.2734286, 0.3210362, 0.3797832, 0.4642323, 0.5914823, 1.07166", \
            "0.1210708, 0.1500631, 0.1845834, 0.2408632, 0.2793329, 0.326154, 0.3828769, 0.4516814, 0.5379965, 0.6650983, 1.145132", \
            "0.1443312, 0.1784311, 0.2194576, 0.28696, 0.3332611, 0.3895718, 0.4575585, 0.5395153, 0.6387058, 0.7666089, 1.246331", \
            "0.173246, 0.2131296, 0.2616021, 0.3422512, 0.3979407, 0.4657889, 0.5476182, 0.6458766, 0.7639829, 0.9068227, 1.386146", \
            "0.2086049, 0.2548555, 0.311576, 0.4070216, 0.4735068, 0.5548469, 0.6530921, 0.7708854, 0.9118504, 1.081079, 1.574142");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01846946, 0.0245248, 0.03345795, 0.052909, 0.07024695, 0.09622752, 0.135253, 0.1939495, 0.2822874, 0.415263, 0.9171694", \
            "0.02334284, 0.02937287, 0.03846006, 0.0582109, 0.07570161, 0.1018116, 0.1409406, 0.199718, 0.2881252, 0.4211782, 0.9230859", \
            "0.0294461, 0.03696113, 0.04622914, 0.06605814, 0.08365137, 0.1098745, 0.1491067, 0.2079695, 0.2964444, 0.4295534, 0.931578", \
            "0.03662812, 0.04701139, 0.05970535, 0.08127039, 0.09885667, 0.125141, 0.1644683, 0.2234301, 0.3119928, 0.4451741, 0.9473233", \
            "0.04451018, 0.05901785, 0.07668599, 0.1065425, 0.1276829, 0.1545638, 0.1938435, 0.2528364, 0.3414645, 0.4747186, 0.9769962", \
            "0.05122103, 0.0714832, 0.09612502, 0.13763, 0.1669253, 0.2034511, 0.2487144, 0.3078261, 0.3963267, 0.5295478, 1.031872", \
            "0.05320066, 0.07714282, 0.1063033, 0.1554201, 0.190047, 0.2331618, 0.2864954, 0.3522509, 0.4405665, 0.5736378, 1.075859", \
            "0.0533575, 0.08150813, 0.1158874, 0.1738956, 0.2147867, 0.2656514, 0.3284787, 0.4057791, 0.5008703, 0.6336062, 1.135514", \
            "0.05073774, 0.08374256, 0.1241933, 0.1926776, 0.2410187, 0.3011379, 0.3753189, 0.4664362, 0.578152, 0.7166148, 1.217817", \
            "0.04391225, 0.08249418, 0.1299663, 0.2107073, 0.2678627, 0.3390048, 0.4267679, 0.5344444, 0.6662156, 0.8274258, 1.331775", \
            "0.03125318, 0.07605446, 0.1313988, 0.225999, 0.2932283, 0.3770748, 0.4805994, 0.6075744, 0.7627643, 0.9522352, 1.485452");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01119658, 0.01844768, 0.02986132, 0.05573021, 0.07913553, 0.1143805, 0.167456, 0.2473855, 0.3677565, 0.549028, 1.233135", \
            "0.01199608, 0.01845533, 0.0298615, 0.05572969, 0.07913602, 0.1143802, 0.1674575, 0.2473865, 0.3677557, 0.5490258, 1.233134", \
            "0.01685973, 0.0215686, 0.03099917, 0.05573026, 0.0791348, 0.1143815, 0.1674567, 0.2473855, 0.3677554, 0.549028, 1.233136", \
            "0.02425589, 0.03054412, 0.03815262, 0.05868571, 0.07998025, 0.1143799, 0.1674573, 0.2473839, 0.3677565, 0.5490244, 1.233137", \
            "0.03612802, 0.04441859, 0.05460035, 0.07260483, 0.08988484, 0.1195111, 0.1685246, 0.2473863, 0.3677558, 0.549026, 1.233134", \
            "0.05400349, 0.06589763, 0.07979278, 0.1031587, 0.1202858, 0.1437651, 0.1845614, 0.2540657, 0.3682669, 0.5490278, 1.233137", \
            "0.0660456, 0.08055489, 0.09730117, 0.1246634, 0.1441591, 0.1693292, 0.2052058, 0.2681554, 0.3747763, 0.5491485, 1.233132", \
            "0.08049987, 0.09812699, 0.1184804, 0.1510836, 0.1737191, 0.2023129, 0.2390603, 0.2945527, 0.3919262, 0.555666, 1.233132", \
            "0.09828355, 0.119526, 0.1443352, 0.1837774, 0.2106039, 0.2438003, 0.2855514, 0.3393758, 0.4258228, 0.576343, 1.233137", \
            "0.1204765, 0.1457734, 0.1758671, 0.2239794, 0.2563297, 0.295673, 0.3440842, 0.4049053, 0.484953, 0.61953, 1.237002", \
            "0.1478147, 0.1774325, 0.2134094, 0.271826, 0.3110921, 0.3583159, 0.415373, 0.4854657, 0.5737236, 0.6947036, 1.263437");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.0103619, 0.01735637, 0.02838216, 0.05339508, 0.07603346, 0.1101313, 0.1614801, 0.2388139, 0.3552746, 0.5306634, 1.192572", \
            "0.01100666, 0.01736221, 0.02838076, 0.05339367, 0.07603489, 0.1101306, 0.1614815, 0.2388136, 0.3552739, 0.5306635, 1.192572", \
            "0.01545159, 0.02059127, 0.02968265, 0.05339442, 0.07603445, 0.1101314, 0.1614815, 0.2388139, 0.3552755, 0.5306633, 1.192568", \
            "0.02246365, 0.0293865, 0.0378884, 0.05725347, 0.07744573, 0.110158, 0.1614813, 0.238814, 0.3552738, 0.5306619, 1.192571", \
            "0.0333653, 0.04282984, 0.05425496, 0.07399415, 0.0900064, 0.1176498, 0.1638004, 0.2388123, 0.3552759, 0.5306612, 1.192569", \
            "0.04957451, 0.06283968, 0.07852202, 0.1048302, 0.1237289, 0.1479325, 0.1853865, 0.2500322, 0.3574599, 0.5306602, 1.192568", \
            "0.06064274, 0.07643431, 0.09502591, 0.1258641, 0.1477446, 0.1754998, 0.2112051, 0.2689333, 0.3681375, 0.5322947, 1.19257", \
            "0.07413315, 0.09284874, 0.1149081, 0.151243, 0.1767619, 0.2088237, 0.2493007, 0.3024515, 0.3918271, 0.5443871, 1.192567", \
            "0.09097331, 0.1130678, 0.1392559, 0.1823114, 0.2123248, 0.2497238, 0.2964631, 0.3553427, 0.4355645, 0.5739976, 1.192618", \
            "0.1122222, 0.1381748, 0.1692006, 0.2203761, 0.2559194, 0.2999247, 0.3544405, 0.4223778, 0.5079284, 0.6307213, 1.205184", \
            "0.138582, 0.1687722, 0.205235, 0.26581, 0.3079083, 0.3598301, 0.4237174, 0.5026113, 0.600857, 0.7247736, 1.247524");
        }
      }
    }
  }
}

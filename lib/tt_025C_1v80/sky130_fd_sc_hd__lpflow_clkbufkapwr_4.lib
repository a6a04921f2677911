/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    always_on : "true";
    leakage_power () {
      when : "!A";
      value : 0.01089858;
    }
    leakage_power () {
      when : "A";
      value : 0.002942798;
    }
    cell_leakage_power : 0.006920687;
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
      capacitance : 0.001922356;
      rise_capacitance : 0.001983295;
      fall_capacitance : 0.001861416;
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
            "0.08760559, 0.09508767, 0.1053236, 0.1255718, 0.1426043, 0.1676284, 0.205207, 0.2624488, 0.3501781, 0.4849347, 1.011152", \
            "0.09315011, 0.1006311, 0.1108657, 0.1311112, 0.1481459, 0.1731777, 0.2107688, 0.2680282, 0.3557844, 0.4905913, 1.016654", \
            "0.1012372, 0.1087167, 0.1189449, 0.1391683, 0.1561905, 0.1812189, 0.218818, 0.2760922, 0.3638679, 0.4987017, 1.024943", \
            "0.1166958, 0.1241587, 0.1343534, 0.1545118, 0.1715012, 0.1965129, 0.2341214, 0.2914257, 0.3792417, 0.51412, 1.040533", \
            "0.1454671, 0.1530156, 0.1632397, 0.1833858, 0.2003545, 0.2253476, 0.2629568, 0.3202929, 0.4081614, 0.5430933, 1.069521", \
            "0.1846079, 0.1934025, 0.2047175, 0.2259167, 0.2432524, 0.2684636, 0.3060755, 0.3633391, 0.4511775, 0.5861235, 1.112676", \
            "0.2073543, 0.2170904, 0.2293505, 0.2515115, 0.2692036, 0.2946109, 0.3323726, 0.3897402, 0.4775001, 0.6123949, 1.138921", \
            "0.2313222, 0.2421726, 0.2556879, 0.2792627, 0.2974968, 0.3232394, 0.3610936, 0.4184339, 0.5063523, 0.6411632, 1.167589", \
            "0.2562147, 0.2683489, 0.2834178, 0.3090356, 0.3281131, 0.3544153, 0.3924894, 0.4497761, 0.5375534, 0.6725525, 1.198812", \
            "0.2809323, 0.2945038, 0.3114034, 0.3397577, 0.3601521, 0.3873865, 0.4259072, 0.4832121, 0.570814, 0.7056252, 1.231988", \
            "0.3031835, 0.3182797, 0.3372219, 0.3688717, 0.3911546, 0.4198906, 0.4592416, 0.5167239, 0.6041445, 0.7387253, 1.265106");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1107231, 0.1182532, 0.1281473, 0.1463616, 0.1605776, 0.1802302, 0.2081448, 0.2490476, 0.3105923, 0.404582, 0.7714902", \
            "0.1174347, 0.1249614, 0.1348546, 0.1530744, 0.1672972, 0.186959, 0.2148853, 0.2558063, 0.3173847, 0.411475, 0.7781873", \
            "0.1273064, 0.134827, 0.144711, 0.1629179, 0.1771389, 0.1968038, 0.2247368, 0.2656674, 0.3272594, 0.4213752, 0.7882604", \
            "0.1461842, 0.1536965, 0.1635609, 0.1817319, 0.1959403, 0.2156045, 0.2435476, 0.2844939, 0.3461042, 0.4402431, 0.8072453", \
            "0.1825442, 0.1900266, 0.1998478, 0.2179604, 0.2321521, 0.2518196, 0.2797856, 0.3207665, 0.3824165, 0.4765952, 0.8437296", \
            "0.2471349, 0.2551012, 0.265345, 0.2837782, 0.298079, 0.3178339, 0.3458691, 0.3869018, 0.4485906, 0.5428032, 0.9099749", \
            "0.2911657, 0.2999158, 0.3110543, 0.3306612, 0.3455295, 0.3657739, 0.3940802, 0.4351976, 0.4968739, 0.5910565, 0.9582138", \
            "0.3432455, 0.3529181, 0.3651907, 0.3863868, 0.4020402, 0.4229885, 0.4519571, 0.4935984, 0.5554095, 0.6495043, 1.016528", \
            "0.4057179, 0.416448, 0.4300809, 0.4533948, 0.4702081, 0.4921875, 0.5219816, 0.5641326, 0.626329, 0.7206733, 1.087419", \
            "0.4807226, 0.4926299, 0.5078296, 0.5337512, 0.5521759, 0.5756901, 0.6067266, 0.6497154, 0.7122356, 0.8066121, 1.173502", \
            "0.5685102, 0.5816617, 0.5985662, 0.6274555, 0.6478582, 0.673486, 0.7063528, 0.7506315, 0.8137792, 0.9081658, 1.275236");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02199238, 0.02790692, 0.03727214, 0.0591879, 0.08004135, 0.1128899, 0.164477, 0.2448906, 0.3693604, 0.5612493, 1.311164", \
            "0.02199304, 0.02790831, 0.03727275, 0.0591915, 0.08004297, 0.1128889, 0.1644767, 0.2448888, 0.3693652, 0.5612419, 1.311166", \
            "0.02199192, 0.02790862, 0.03727489, 0.0591995, 0.08005157, 0.1128949, 0.1644779, 0.2448903, 0.369364, 0.561248, 1.311166", \
            "0.02199897, 0.02792717, 0.0373094, 0.05924167, 0.08008579, 0.1129153, 0.1644867, 0.2448928, 0.3693616, 0.5612497, 1.31116", \
            "0.0233469, 0.02895613, 0.03802758, 0.05964502, 0.08034744, 0.1130582, 0.1645485, 0.2449112, 0.3693682, 0.5612499, 1.311174", \
            "0.02928558, 0.03462433, 0.04301181, 0.06326652, 0.08308563, 0.1148269, 0.1654925, 0.2452788, 0.3694324, 0.5612543, 1.311164", \
            "0.03344877, 0.03890379, 0.04703465, 0.06640821, 0.08557329, 0.1167078, 0.1667488, 0.2459963, 0.3698097, 0.5613225, 1.311162", \
            "0.03839103, 0.0441954, 0.0523004, 0.07078609, 0.08909604, 0.1192221, 0.1684094, 0.2470587, 0.3704007, 0.5617337, 1.311167", \
            "0.04427562, 0.05062881, 0.05905128, 0.07685501, 0.09418211, 0.1229856, 0.1708091, 0.2484222, 0.3712656, 0.5622634, 1.31134", \
            "0.05124589, 0.0583304, 0.06740917, 0.08504734, 0.1014025, 0.1286005, 0.1745386, 0.2505149, 0.3723053, 0.5629868, 1.311779", \
            "0.05927466, 0.0672199, 0.077232, 0.09543552, 0.1110776, 0.1366017, 0.1801671, 0.2538107, 0.373917, 0.5637555, 1.312303");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02317003, 0.02793368, 0.03473153, 0.04934717, 0.0625211, 0.08274094, 0.1143113, 0.1641029, 0.2425605, 0.3651951, 0.8483981", \
            "0.02317017, 0.02793384, 0.0347318, 0.04934591, 0.0625196, 0.08273956, 0.1143098, 0.1641017, 0.2425599, 0.3652004, 0.848375", \
            "0.02316994, 0.02793459, 0.03473685, 0.04935583, 0.06252767, 0.08274482, 0.1143079, 0.1641025, 0.2425569, 0.3652024, 0.8483893", \
            "0.02317098, 0.02794099, 0.03475327, 0.04939015, 0.06256061, 0.08276834, 0.1143255, 0.1641066, 0.2425593, 0.3651973, 0.848396", \
            "0.02320992, 0.02800714, 0.03485054, 0.04950289, 0.06266225, 0.08284447, 0.1143683, 0.1641267, 0.2425722, 0.3652052, 0.8483864", \
            "0.02644516, 0.03098552, 0.03733996, 0.05119556, 0.06391021, 0.08370066, 0.1148987, 0.1644071, 0.2426829, 0.365239, 0.8483991", \
            "0.0303872, 0.03517921, 0.04161006, 0.05505758, 0.06729968, 0.08637281, 0.1167367, 0.1654331, 0.2431152, 0.3653563, 0.8483883", \
            "0.03520712, 0.0403818, 0.04708722, 0.06029518, 0.07210547, 0.09061279, 0.1202545, 0.1679335, 0.2445826, 0.3659664, 0.8483978", \
            "0.04111071, 0.0467746, 0.05398684, 0.06734019, 0.0787397, 0.09644448, 0.1249561, 0.1715609, 0.2470822, 0.3673986, 0.8485077", \
            "0.0482878, 0.05451295, 0.06242452, 0.07644077, 0.08766751, 0.1046074, 0.1317529, 0.1765546, 0.2504205, 0.3696037, 0.849324", \
            "0.05671999, 0.06352638, 0.07226658, 0.08739618, 0.09887987, 0.1153479, 0.1411357, 0.1837777, 0.2551642, 0.3723316, 0.8503433");
        }
      }
    }
  }
}

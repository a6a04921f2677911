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
      capacitance : 0.001922341;
      rise_capacitance : 0.00198328;
      fall_capacitance : 0.001861402;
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
            "0.08760558, 0.09508761, 0.1053234, 0.1255712, 0.1426031, 0.1676256, 0.2052013, 0.2624338, 0.3501386, 0.4849123, 1.011271", \
            "0.09315009, 0.1006312, 0.1108656, 0.1311109, 0.1481455, 0.1731767, 0.2107675, 0.2680238, 0.3557737, 0.4905694, 1.016624", \
            "0.1012372, 0.1087167, 0.118945, 0.1391684, 0.1561907, 0.1812186, 0.2188178, 0.2760907, 0.3638633, 0.498692, 1.024881", \
            "0.1166957, 0.1241587, 0.1343534, 0.1545118, 0.1715015, 0.196513, 0.2341216, 0.2914252, 0.3792402, 0.5141203, 1.040543", \
            "0.1454671, 0.1530155, 0.1632397, 0.1833859, 0.2003548, 0.2253478, 0.2629578, 0.3202938, 0.408161, 0.5430916, 1.06953", \
            "0.1846078, 0.1934026, 0.2047175, 0.2259168, 0.2432526, 0.2684643, 0.3060761, 0.3633401, 0.4511783, 0.5861251, 1.112692", \
            "0.2073543, 0.2170904, 0.2293504, 0.2515116, 0.2692038, 0.2946114, 0.3323728, 0.389741, 0.4775016, 0.6123983, 1.138938", \
            "0.2313222, 0.2421725, 0.2556879, 0.2792628, 0.2974969, 0.3232398, 0.3610935, 0.4184351, 0.5063531, 0.641168, 1.167604", \
            "0.2562148, 0.268349, 0.2834179, 0.3090355, 0.3281132, 0.3544155, 0.3924896, 0.4497775, 0.5375541, 0.6725549, 1.198828", \
            "0.2809323, 0.2945036, 0.3114033, 0.3397576, 0.3601522, 0.3873867, 0.4259078, 0.4832132, 0.5708163, 0.7056282, 1.231999", \
            "0.3031835, 0.3182796, 0.3372219, 0.3688716, 0.3911546, 0.4198908, 0.459242, 0.5167246, 0.6041461, 0.7387282, 1.265119");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1107232, 0.118253, 0.1281472, 0.1463607, 0.1605757, 0.1802261, 0.2081364, 0.2490281, 0.3105455, 0.4044824, 0.7715026", \
            "0.1174345, 0.1249615, 0.1348546, 0.1530741, 0.1672965, 0.1869576, 0.2148823, 0.2557995, 0.31737, 0.411436, 0.7779167", \
            "0.1273064, 0.134827, 0.1447109, 0.1629179, 0.1771385, 0.1968032, 0.2247357, 0.2656648, 0.3272525, 0.4213585, 0.7881631", \
            "0.1461841, 0.1536962, 0.163561, 0.1817318, 0.1959401, 0.2156043, 0.2435471, 0.2844926, 0.3461005, 0.4402359, 0.8071958", \
            "0.1825442, 0.1900265, 0.1998478, 0.2179604, 0.2321522, 0.2518197, 0.2797859, 0.3207673, 0.3824165, 0.4765965, 0.8437378", \
            "0.2471351, 0.2551014, 0.2653446, 0.2837784, 0.2980791, 0.3178341, 0.3458693, 0.3869024, 0.4485915, 0.5428044, 0.9099571", \
            "0.2911656, 0.2999157, 0.3110544, 0.3306614, 0.3455297, 0.3657742, 0.3940806, 0.4351981, 0.4968755, 0.5910587, 0.9582227", \
            "0.3432455, 0.3529181, 0.3651909, 0.3863871, 0.4020402, 0.4229886, 0.4519575, 0.4935994, 0.5554119, 0.6495058, 1.016538", \
            "0.4057178, 0.4164478, 0.4300807, 0.4533949, 0.4702081, 0.4921877, 0.5219816, 0.5641333, 0.6263308, 0.7206768, 1.087431", \
            "0.4807226, 0.49263, 0.5078294, 0.5337509, 0.5521759, 0.5756899, 0.6067266, 0.649716, 0.7122372, 0.8066149, 1.173511", \
            "0.5685102, 0.5816617, 0.5985661, 0.6274556, 0.6478579, 0.6734855, 0.7063526, 0.7506319, 0.8137806, 0.9081683, 1.275248");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.021993, 0.0279072, 0.0372725, 0.05918982, 0.08004129, 0.1128894, 0.1644747, 0.2448894, 0.3693671, 0.5612527, 1.31118", \
            "0.02199154, 0.02790773, 0.03727315, 0.05919162, 0.08004386, 0.1128897, 0.1644757, 0.2448879, 0.3693671, 0.5612479, 1.311181", \
            "0.02199148, 0.02790847, 0.03727673, 0.05920071, 0.08005271, 0.1128941, 0.1644763, 0.2448904, 0.3693669, 0.5612498, 1.311174", \
            "0.02200054, 0.02792795, 0.03731073, 0.05924341, 0.08008486, 0.112916, 0.1644868, 0.2448927, 0.3693671, 0.5612507, 1.311171", \
            "0.02334573, 0.02895516, 0.0380278, 0.05964571, 0.08034656, 0.1130589, 0.164549, 0.2449108, 0.3693705, 0.5612453, 1.311163", \
            "0.02928543, 0.03462359, 0.04301205, 0.06326801, 0.08308672, 0.114829, 0.1654935, 0.2452782, 0.3694345, 0.5612525, 1.311178", \
            "0.0334481, 0.03890338, 0.04703629, 0.06640707, 0.08557381, 0.1167071, 0.1667506, 0.2460001, 0.3698134, 0.5613199, 1.311165", \
            "0.03839058, 0.04419534, 0.05229939, 0.07078564, 0.08909622, 0.1192254, 0.1684088, 0.2470633, 0.3704062, 0.5617404, 1.311173", \
            "0.0442754, 0.05063017, 0.0590506, 0.07685597, 0.09418226, 0.1229871, 0.1708101, 0.2484276, 0.3712677, 0.5622656, 1.311341", \
            "0.05124544, 0.05833042, 0.06740842, 0.08504852, 0.1014032, 0.1286008, 0.1745392, 0.2505175, 0.3723051, 0.5629858, 1.311793", \
            "0.0592744, 0.0672198, 0.07723186, 0.09543624, 0.1110786, 0.1366025, 0.1801703, 0.2538121, 0.3739178, 0.5637619, 1.312309");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02316958, 0.02793425, 0.03473149, 0.04934929, 0.06252149, 0.08274298, 0.1143091, 0.1641055, 0.2425595, 0.3652089, 0.8483809", \
            "0.02317043, 0.02793399, 0.03473201, 0.04934924, 0.06252069, 0.08274097, 0.1143128, 0.1641027, 0.2425678, 0.3652097, 0.8483893", \
            "0.02317021, 0.02793492, 0.03473725, 0.04935671, 0.06252881, 0.08274617, 0.1143148, 0.1641046, 0.2425647, 0.3651983, 0.8484147", \
            "0.0231715, 0.02794127, 0.03475386, 0.04938857, 0.06256138, 0.08277076, 0.1143276, 0.1641057, 0.2425631, 0.3651964, 0.8483967", \
            "0.02320974, 0.02800717, 0.0348508, 0.04950428, 0.06266103, 0.08284576, 0.1143736, 0.1641307, 0.2425673, 0.3652082, 0.8483982", \
            "0.02644498, 0.03098519, 0.03733986, 0.05119548, 0.06391108, 0.08369969, 0.1148993, 0.1644035, 0.2426906, 0.3652423, 0.8484154", \
            "0.03038704, 0.03517859, 0.04161099, 0.05506034, 0.06730045, 0.0863743, 0.1167362, 0.1654343, 0.2431136, 0.3653626, 0.8484165", \
            "0.0352073, 0.0403824, 0.04708696, 0.06029514, 0.0721074, 0.09061429, 0.1202566, 0.1679386, 0.2445844, 0.3659748, 0.8484181", \
            "0.04111057, 0.04677452, 0.05398678, 0.06734184, 0.07874085, 0.09644483, 0.1249585, 0.1715681, 0.2470839, 0.3673937, 0.8485114", \
            "0.04828789, 0.05451298, 0.06242464, 0.07644151, 0.08766916, 0.1046089, 0.1317574, 0.1765609, 0.2504237, 0.3696069, 0.8493272", \
            "0.05672031, 0.0635266, 0.0722672, 0.08739674, 0.09888226, 0.1153481, 0.1411386, 0.1837795, 0.2551687, 0.3723305, 0.8503592");
        }
      }
    }
  }
}

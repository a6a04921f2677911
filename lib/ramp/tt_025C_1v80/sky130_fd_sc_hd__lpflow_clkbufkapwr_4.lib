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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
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
      capacitance : 0.001874267;
      rise_capacitance : 0.002052353;
      fall_capacitance : 0.001696182;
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
            "0.08760568, 0.09508776, 0.1053237, 0.1255719, 0.1426045, 0.1676292, 0.2052093, 0.2624634, 0.3501834, 0.4850122, 1.011387", \
            "0.09315011, 0.1006312, 0.1108657, 0.131111, 0.1481456, 0.1731772, 0.2107692, 0.268028, 0.3557868, 0.4906146, 1.016923", \
            "0.1012372, 0.1087167, 0.118945, 0.1391684, 0.1561908, 0.1812187, 0.2188182, 0.2760918, 0.3638673, 0.4987054, 1.025021", \
            "0.1166957, 0.1241586, 0.1343534, 0.1545117, 0.1715014, 0.196513, 0.2341216, 0.2914254, 0.3792416, 0.5141232, 1.040591", \
            "0.1454671, 0.1530155, 0.1632397, 0.1833858, 0.2003548, 0.2253478, 0.2629577, 0.3202937, 0.4081611, 0.5430953, 1.069514", \
            "0.1846077, 0.1934025, 0.2047174, 0.2259168, 0.2432523, 0.2684642, 0.3060761, 0.36334, 0.4511782, 0.5861252, 1.112697", \
            "0.2073542, 0.2170904, 0.2293504, 0.2515116, 0.2692037, 0.2946116, 0.3323729, 0.3897409, 0.4775016, 0.6123983, 1.138941", \
            "0.2313222, 0.2421727, 0.2556879, 0.2792628, 0.2974968, 0.3232399, 0.361094, 0.4184349, 0.5063544, 0.6411678, 1.167604", \
            "0.2562146, 0.2683487, 0.2834175, 0.3090355, 0.328113, 0.3544153, 0.3924896, 0.4497777, 0.5375537, 0.6725544, 1.198827", \
            "0.2809325, 0.2945038, 0.3114035, 0.3397579, 0.3601523, 0.3873869, 0.425908, 0.4832134, 0.5708154, 0.7056287, 1.231998", \
            "0.3031836, 0.3182796, 0.3372219, 0.3688716, 0.3911548, 0.4198908, 0.4592417, 0.5167238, 0.604146, 0.7387283, 1.265118");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1107233, 0.1182532, 0.1281475, 0.1463617, 0.1605776, 0.1802312, 0.2081504, 0.2490678, 0.310656, 0.4047754, 0.7718603", \
            "0.1174346, 0.1249615, 0.1348546, 0.1530743, 0.1672968, 0.1869583, 0.2148843, 0.2558051, 0.3173891, 0.4115024, 0.7785237", \
            "0.1273064, 0.134827, 0.1447109, 0.1629179, 0.1771385, 0.1968034, 0.2247362, 0.2656662, 0.3272574, 0.4213753, 0.7883604", \
            "0.1461841, 0.1536961, 0.1635609, 0.1817317, 0.19594, 0.2156043, 0.2435472, 0.2844929, 0.3461016, 0.4402403, 0.8072599", \
            "0.1825442, 0.1900265, 0.1998478, 0.2179604, 0.2321522, 0.2518197, 0.279786, 0.3207674, 0.3824169, 0.4765967, 0.8437568", \
            "0.2471349, 0.255101, 0.2653445, 0.2837783, 0.298079, 0.317834, 0.3458692, 0.3869023, 0.4485918, 0.5428044, 0.9099618", \
            "0.2911659, 0.2999156, 0.3110545, 0.3306614, 0.3455296, 0.3657742, 0.3940806, 0.4351982, 0.4968756, 0.5910591, 0.958224", \
            "0.3432454, 0.3529178, 0.3651906, 0.3863871, 0.4020403, 0.4229888, 0.4519575, 0.4935994, 0.5554119, 0.6495058, 1.01654", \
            "0.4057174, 0.4164472, 0.4300803, 0.4533941, 0.4702076, 0.4921869, 0.5219812, 0.5641328, 0.6263301, 0.7206754, 1.087431", \
            "0.4807232, 0.4926305, 0.5078299, 0.5337513, 0.5521768, 0.5756906, 0.6067271, 0.6497166, 0.7122378, 0.8066143, 1.173512", \
            "0.5685102, 0.5816617, 0.5985661, 0.6274555, 0.6478584, 0.6734856, 0.7063531, 0.7506321, 0.8137803, 0.9081686, 1.275248");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.021993, 0.0279072, 0.03727249, 0.05918982, 0.08004127, 0.1128894, 0.1644748, 0.2448892, 0.3693671, 0.5612518, 1.311172", \
            "0.0219927, 0.02790773, 0.03727315, 0.05919162, 0.08004386, 0.1128897, 0.1644756, 0.2448879, 0.3693671, 0.5612481, 1.311181", \
            "0.02199148, 0.02790847, 0.03727673, 0.05920071, 0.08005271, 0.1128941, 0.1644763, 0.2448904, 0.3693669, 0.5612499, 1.311173", \
            "0.02200054, 0.02792795, 0.03731073, 0.05924341, 0.08008486, 0.112916, 0.1644868, 0.2448927, 0.3693671, 0.5612507, 1.311172", \
            "0.02334637, 0.02895501, 0.0380278, 0.05964571, 0.08034656, 0.1130588, 0.164549, 0.2449108, 0.3693705, 0.5612453, 1.311167", \
            "0.02928486, 0.03462316, 0.04301179, 0.06326808, 0.08308733, 0.1148293, 0.1654937, 0.2452783, 0.3694345, 0.5612525, 1.311178", \
            "0.03344919, 0.03890372, 0.0470361, 0.06640991, 0.08557325, 0.1167084, 0.1667503, 0.2460003, 0.3698136, 0.5613199, 1.311165", \
            "0.0383902, 0.04419567, 0.05230047, 0.07078574, 0.08909754, 0.1192253, 0.1684089, 0.2470635, 0.3704045, 0.5617408, 1.311173", \
            "0.04427506, 0.05062995, 0.05905022, 0.07685523, 0.09418323, 0.1229867, 0.1708099, 0.2484258, 0.3712676, 0.5622612, 1.311342", \
            "0.0512459, 0.05833017, 0.06740865, 0.08504796, 0.1014038, 0.1286026, 0.17454, 0.2505175, 0.3723096, 0.5629856, 1.311793", \
            "0.0592744, 0.06721983, 0.07723188, 0.09543716, 0.1110783, 0.1366027, 0.1801684, 0.2538121, 0.3739138, 0.5637633, 1.312307");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02316958, 0.02793425, 0.03473149, 0.04934929, 0.06252147, 0.08274299, 0.114309, 0.1641034, 0.2425664, 0.3652058, 0.8483943", \
            "0.02316968, 0.02793399, 0.03473201, 0.04934924, 0.06252069, 0.08274097, 0.1143128, 0.1641026, 0.2425677, 0.3652097, 0.8484134", \
            "0.02317021, 0.02793492, 0.03473725, 0.04935671, 0.06252881, 0.08274617, 0.1143148, 0.1641046, 0.2425648, 0.3651981, 0.848415", \
            "0.0231715, 0.02794127, 0.03475386, 0.04938857, 0.06256138, 0.08277076, 0.1143276, 0.1641057, 0.2425631, 0.3651965, 0.8483973", \
            "0.02320974, 0.02800717, 0.0348508, 0.04950428, 0.06266103, 0.08284577, 0.1143736, 0.1641307, 0.2425673, 0.3652082, 0.8483981", \
            "0.02644523, 0.03098506, 0.0373401, 0.05119503, 0.0639111, 0.08369968, 0.1148993, 0.1644035, 0.2426905, 0.3652423, 0.8484154", \
            "0.03038742, 0.03517843, 0.04161001, 0.05505989, 0.06730175, 0.08637404, 0.1167377, 0.1654342, 0.2431137, 0.3653626, 0.8484165", \
            "0.03520728, 0.04038193, 0.04708742, 0.06029481, 0.07210592, 0.09061337, 0.1202579, 0.1679393, 0.2445889, 0.3659733, 0.8484181", \
            "0.04111068, 0.04677421, 0.05398702, 0.06734044, 0.07873998, 0.09644134, 0.1249605, 0.1715655, 0.2470838, 0.367403, 0.8485113", \
            "0.0482879, 0.05451298, 0.06242465, 0.07644211, 0.08766916, 0.1046068, 0.1317575, 0.176561, 0.2504316, 0.3696085, 0.8493267", \
            "0.05672028, 0.0635266, 0.07226719, 0.08739726, 0.09888055, 0.1153479, 0.1411353, 0.1837824, 0.2551769, 0.3723418, 0.8503587");
        }
      }
    }
  }
}

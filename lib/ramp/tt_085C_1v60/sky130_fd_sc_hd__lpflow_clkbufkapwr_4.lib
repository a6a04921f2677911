/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A";
      value : 0.01679413;
    }
    leakage_power () {
      when : "A";
      value : 0.01465478;
    }
    cell_leakage_power : 0.01572445;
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
      capacitance : 0.0018785;
      rise_capacitance : 0.002030085;
      fall_capacitance : 0.001726914;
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
            "0.1088803, 0.1180191, 0.1303307, 0.1541216, 0.1737305, 0.2021724, 0.2445188, 0.3087865, 0.4071912, 0.5583695, 1.148553", \
            "0.1148943, 0.1240318, 0.1363425, 0.160135, 0.1797498, 0.2082011, 0.2505579, 0.3148293, 0.4132483, 0.564425, 1.154544", \
            "0.123654, 0.1327899, 0.1450953, 0.1688726, 0.1884818, 0.2169359, 0.2593015, 0.3235866, 0.4220136, 0.5731926, 1.163287", \
            "0.1403693, 0.1494974, 0.1617802, 0.1855044, 0.205088, 0.2335325, 0.2759097, 0.3402209, 0.4386787, 0.5898856, 1.180048", \
            "0.1725882, 0.1816664, 0.1938895, 0.2175361, 0.2370881, 0.2655203, 0.3079155, 0.3722712, 0.4707893, 0.6220566, 1.21229", \
            "0.2252968, 0.2353257, 0.2483393, 0.2727008, 0.2924246, 0.3209085, 0.3632929, 0.4276405, 0.5261822, 0.6774952, 1.26784", \
            "0.258487, 0.2695486, 0.2835496, 0.3089998, 0.3292319, 0.3580975, 0.4006173, 0.4649081, 0.5633902, 0.7146775, 1.305028", \
            "0.2959003, 0.3082535, 0.3236154, 0.3505847, 0.3714587, 0.4007701, 0.4435795, 0.5080865, 0.606485, 0.7576789, 1.347955", \
            "0.3384251, 0.3523127, 0.3694556, 0.3986059, 0.4204214, 0.4504236, 0.4935774, 0.5581205, 0.6567121, 0.8078634, 1.397946", \
            "0.386383, 0.4020315, 0.4213451, 0.4535321, 0.4767529, 0.5078258, 0.5515864, 0.6162629, 0.7147208, 0.8660079, 1.455924", \
            "0.4385154, 0.4560829, 0.4778708, 0.5138905, 0.5391434, 0.5718453, 0.6166182, 0.681638, 0.7799944, 0.9310673, 1.521074");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.1262673, 0.1350646, 0.1467924, 0.1686356, 0.1858085, 0.2097051, 0.2439101, 0.2943935, 0.3707139, 0.4875308, 0.9432813", \
            "0.1329916, 0.141788, 0.1535177, 0.1753704, 0.1925521, 0.216458, 0.2506717, 0.30116, 0.377479, 0.4942954, 0.9499345", \
            "0.1427923, 0.1515823, 0.163303, 0.1851463, 0.2023293, 0.2262417, 0.2604644, 0.3109629, 0.3872929, 0.5041174, 0.9597288", \
            "0.1614194, 0.1701976, 0.1818936, 0.2036962, 0.2208689, 0.2447854, 0.2790236, 0.3295421, 0.4058935, 0.5227406, 0.978399", \
            "0.1971929, 0.2059336, 0.2175732, 0.2393018, 0.2564561, 0.2803806, 0.3146504, 0.3652141, 0.4416131, 0.5585069, 1.014296", \
            "0.2620715, 0.2710371, 0.2828063, 0.3046416, 0.3218489, 0.3458327, 0.3801671, 0.4307966, 0.5072597, 0.6242134, 1.080069", \
            "0.3065579, 0.3163626, 0.3290461, 0.3519855, 0.3696893, 0.3939797, 0.4284629, 0.4791335, 0.5555885, 0.6725346, 1.128428", \
            "0.3580432, 0.3688767, 0.3827377, 0.4072374, 0.4257867, 0.4509646, 0.4862116, 0.5372538, 0.6136925, 0.7305461, 1.186344", \
            "0.418129, 0.4301961, 0.445558, 0.4721947, 0.4918728, 0.5181196, 0.5542547, 0.6060107, 0.6830141, 0.7998163, 1.255317", \
            "0.4878479, 0.5013387, 0.5185015, 0.5479418, 0.569192, 0.5969142, 0.634311, 0.6869288, 0.7642525, 0.8814967, 1.336815", \
            "0.5661431, 0.5811882, 0.6003721, 0.6331572, 0.6564836, 0.6862278, 0.7253587, 0.7792491, 0.8571781, 0.9744104, 1.430104");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02777866, 0.03468845, 0.04541026, 0.07006959, 0.0933537, 0.1300137, 0.1877462, 0.2780615, 0.4182375, 0.6345982, 1.48046", \
            "0.0277789, 0.03468883, 0.04540989, 0.07006971, 0.09335315, 0.1300115, 0.1877452, 0.2780582, 0.4182363, 0.634599, 1.480464", \
            "0.02777935, 0.03468925, 0.04541352, 0.07007874, 0.09335991, 0.1300154, 0.1877432, 0.2780589, 0.4182339, 0.6345971, 1.480461", \
            "0.02778093, 0.03469493, 0.04543339, 0.07011217, 0.09338991, 0.1300336, 0.1877522, 0.2780602, 0.4182366, 0.6345991, 1.480455", \
            "0.02799881, 0.03491595, 0.04564342, 0.0702754, 0.09351014, 0.1301058, 0.1877863, 0.2780724, 0.4182382, 0.634599, 1.480463", \
            "0.0334119, 0.03971746, 0.04960038, 0.07282722, 0.09526789, 0.1311262, 0.1882553, 0.2782322, 0.4182749, 0.6346026, 1.480458", \
            "0.03809722, 0.04439349, 0.05394784, 0.07642134, 0.09825381, 0.1332797, 0.1895583, 0.2788299, 0.4184114, 0.6346163, 1.480464", \
            "0.04378616, 0.05033547, 0.05970838, 0.08122052, 0.1022301, 0.1363973, 0.1917488, 0.2801039, 0.4190822, 0.6348172, 1.480463", \
            "0.05064108, 0.05773329, 0.06725115, 0.08787118, 0.1078547, 0.1406909, 0.1947159, 0.2820818, 0.420164, 0.6354607, 1.480454", \
            "0.0588324, 0.06671693, 0.07682536, 0.09693832, 0.1158109, 0.1469683, 0.199061, 0.2847033, 0.4218198, 0.6363791, 1.480845", \
            "0.06832429, 0.07719941, 0.08829182, 0.108647, 0.1265669, 0.1558574, 0.2054552, 0.2886535, 0.4239115, 0.6377228, 1.48148");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002804651, 0.006642525, 0.01573213, 0.02421112, 0.03725993, 0.05734152, 0.08824628, 0.1358075, 0.2090022, 0.495");
          values ( \
            "0.02664374, 0.03252743, 0.04107631, 0.05950877, 0.07613122, 0.1017011, 0.1416881, 0.204703, 0.3037342, 0.4580802, 1.064827", \
            "0.02664336, 0.03252801, 0.04107651, 0.05950792, 0.07612924, 0.1016953, 0.1416844, 0.2047055, 0.3037282, 0.4580724, 1.064828", \
            "0.02664368, 0.03252882, 0.04108185, 0.05951732, 0.07613638, 0.1017018, 0.1416843, 0.2047005, 0.3037346, 0.4580801, 1.064811", \
            "0.02664488, 0.03253567, 0.04110227, 0.05955117, 0.07616779, 0.1017252, 0.1416971, 0.2047096, 0.3037351, 0.4580801, 1.064828", \
            "0.02667565, 0.03259568, 0.04119706, 0.05966905, 0.0762719, 0.1017985, 0.1417419, 0.2047243, 0.3037397, 0.4580751, 1.064824", \
            "0.02900156, 0.03457052, 0.042759, 0.06070197, 0.07705149, 0.1023389, 0.1420659, 0.2048886, 0.3038024, 0.4580877, 1.06482", \
            "0.03333129, 0.03902286, 0.04708692, 0.06434828, 0.08001865, 0.104497, 0.1433883, 0.2055417, 0.3040559, 0.4581609, 1.064812", \
            "0.03872686, 0.04469908, 0.05283821, 0.06981896, 0.08517592, 0.1091031, 0.1469876, 0.2078795, 0.3052044, 0.4584688, 1.064812", \
            "0.04544885, 0.05186861, 0.06032905, 0.07710603, 0.09198876, 0.1151494, 0.152157, 0.2119423, 0.3077966, 0.4598868, 1.064839", \
            "0.05371082, 0.06071032, 0.06977012, 0.08674585, 0.1011927, 0.1234575, 0.1590895, 0.2171886, 0.3117088, 0.462263, 1.065504", \
            "0.06348677, 0.07114478, 0.08101122, 0.0987657, 0.1130344, 0.1344539, 0.1685137, 0.2244423, 0.3165466, 0.465572, 1.066783");
        }
      }
    }
  }
}

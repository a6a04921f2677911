/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_inputiso1p_1__tt_085C_1v60__ramp") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  revision : "0.1.0";
  default_cell_leakage_power : 0.0000000000;
  default_fanout_load : 1.0000000000;
  default_inout_pin_cap : 0.0000000000;
  default_input_pin_cap : 0.0000000000;
  default_max_transition : 1.5000000000;
  default_output_pin_cap : 0.0000000000;
  in_place_swap_mode : "match_footprint";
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
  power_lut_template ("energy_11_11") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  power_lut_template ("energy_11") {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.01410853;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.005362705;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.006718895;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.005442057;
    }
    cell_leakage_power : 0.007908046;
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
      capacitance : 0.001299028;
      rise_capacitance : 0.001291471;
      fall_capacitance : 0.001306584;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      /* left out (left_out.json): lpflow_inputiso1p_1 internal_power of A: rise_power 10.9 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_inputiso1p_1 internal_power of A: fall_power 39.5 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001286469;
      rise_capacitance : 0.001290618;
      fall_capacitance : 0.001282319;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      internal_power () {
        when : "A";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("-0.001106837, -0.001155001, -0.001180023, -0.001195922, -0.00120594, -0.001212662, -0.001215335, -0.001217632, -0.001219663, -0.001221478, -0.001223086");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.001166009, 0.001176509, 0.001188002, 0.001198711, 0.001207019, 0.00121316, 0.001215693, 0.001217898, 0.001219872, 0.001221652, 0.001223227");
        }
      }
    }
    pin ("X") {
      direction : output;
      function : "(A|SLEEP)";
      max_capacitance : 0.1348;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      timing () {
        /* simulated at SLEEP=0 */
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.06976792, 0.08320851, 0.09992115, 0.132215, 0.1586638, 0.1959754, 0.2487331, 0.3234344, 0.4293644, 0.5795559, 1.094925", \
            "0.07619793, 0.08961497, 0.1063266, 0.1386535, 0.165128, 0.2024554, 0.2552234, 0.3299438, 0.4358476, 0.5860489, 1.101492", \
            "0.0853306, 0.09866841, 0.1153369, 0.1476818, 0.1741929, 0.2115653, 0.2643761, 0.339134, 0.4450782, 0.5953146, 1.110798", \
            "0.1021572, 0.1153979, 0.1320122, 0.1643673, 0.1909259, 0.2283672, 0.2812535, 0.3560756, 0.4620551, 0.6122789, 1.12744", \
            "0.1288233, 0.1423717, 0.1590618, 0.191369, 0.217925, 0.2553992, 0.3083477, 0.3832544, 0.4893296, 0.6396624, 1.155212", \
            "0.1636317, 0.1778804, 0.194907, 0.2274417, 0.2541131, 0.2916599, 0.3445849, 0.4195038, 0.5256181, 0.6760016, 1.191617", \
            "0.1846735, 0.1996177, 0.2169615, 0.2495616, 0.276176, 0.3137512, 0.36689, 0.4417982, 0.5478985, 0.6982863, 1.213922", \
            "0.2075017, 0.2235353, 0.2414214, 0.2742289, 0.3008029, 0.3382966, 0.3913519, 0.4664769, 0.5726632, 0.7230237, 1.238656", \
            "0.2319104, 0.2496157, 0.2684295, 0.3017064, 0.3282843, 0.3656947, 0.418648, 0.4936755, 0.5999955, 0.7505245, 1.266102", \
            "0.2569477, 0.2769624, 0.2973384, 0.3315747, 0.3582673, 0.3956151, 0.4484446, 0.5233523, 0.6295639, 0.7801519, 1.295908", \
            "0.2804166, 0.3032506, 0.3259656, 0.361995, 0.3890429, 0.42642, 0.4791211, 0.5538808, 0.6599605, 0.8104292, 1.326457");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.2432742, 0.2618905, 0.2815421, 0.3129754, 0.3350589, 0.3630966, 0.3991716, 0.4464372, 0.5096354, 0.5959852, 0.8851717", \
            "0.24567, 0.2642729, 0.2839252, 0.3153652, 0.3374485, 0.3654859, 0.4015516, 0.4487849, 0.5119583, 0.5982838, 0.887698", \
            "0.2518022, 0.2703695, 0.2899978, 0.3214186, 0.3434971, 0.371532, 0.4075965, 0.4548254, 0.5179869, 0.604289, 0.893541", \
            "0.2663467, 0.2848925, 0.3044959, 0.3358856, 0.3579528, 0.3859812, 0.4220442, 0.4692758, 0.5324412, 0.6187432, 0.9079487", \
            "0.2971707, 0.3157034, 0.3352822, 0.3666358, 0.3886894, 0.4167129, 0.4527786, 0.500019, 0.5631972, 0.6495147, 0.9387592", \
            "0.3570764, 0.3755611, 0.3950907, 0.4263967, 0.4484408, 0.4764685, 0.5125507, 0.5598159, 0.6230221, 0.7093709, 0.9986849", \
            "0.4055069, 0.4239715, 0.4434919, 0.4748032, 0.4968594, 0.5249067, 0.5610142, 0.6083064, 0.6715387, 0.7579095, 1.047257", \
            "0.4665815, 0.4858297, 0.5059488, 0.5377567, 0.5600155, 0.5882352, 0.6244838, 0.671883, 0.7351877, 0.8215993, 1.11097", \
            "0.5389387, 0.5594017, 0.5805384, 0.6138302, 0.636997, 0.6662151, 0.7033846, 0.7513919, 0.8150493, 0.9016166, 1.190988", \
            "0.6243572, 0.6465896, 0.6692253, 0.7042142, 0.72825, 0.758323, 0.7964399, 0.8456599, 0.9107179, 0.9983752, 1.288035", \
            "0.7222642, 0.7466177, 0.7712604, 0.8087002, 0.8339627, 0.8652209, 0.9044444, 0.9546146, 1.020346, 1.108796, 1.400931");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.02729931, 0.04314352, 0.06499329, 0.109809, 0.1473894, 0.2008355, 0.2767245, 0.3844132, 0.5372059, 0.7539871, 1.497912", \
            "0.02730225, 0.04314932, 0.06499763, 0.1098068, 0.1473911, 0.2008354, 0.2767238, 0.3844156, 0.5372098, 0.7539799, 1.497928", \
            "0.0273257, 0.04317425, 0.06501308, 0.1098111, 0.1473923, 0.2008358, 0.2767246, 0.3844158, 0.5372091, 0.7539894, 1.497923", \
            "0.0275006, 0.04328525, 0.06507085, 0.1098278, 0.1473978, 0.200837, 0.2767213, 0.3844152, 0.537205, 0.7539817, 1.497927", \
            "0.02939766, 0.04458288, 0.06583067, 0.1100726, 0.1474839, 0.2008577, 0.2767286, 0.3844135, 0.5372092, 0.7539914, 1.497929", \
            "0.03318365, 0.04748077, 0.0679624, 0.1114861, 0.1484854, 0.2015169, 0.2771222, 0.3845688, 0.5372114, 0.753984, 1.497917", \
            "0.03642631, 0.04999287, 0.06969456, 0.1123706, 0.1492366, 0.2020961, 0.2775743, 0.3849756, 0.5375003, 0.7540037, 1.497928", \
            "0.04083564, 0.05366709, 0.07234317, 0.1137549, 0.1500632, 0.2026946, 0.2781209, 0.3854329, 0.5379265, 0.7544073, 1.497927", \
            "0.04666252, 0.05897755, 0.07645178, 0.1160551, 0.1515274, 0.2035061, 0.2785996, 0.3859628, 0.5383999, 0.7548524, 1.498091", \
            "0.05404099, 0.06636772, 0.08268282, 0.119892, 0.1540795, 0.2050023, 0.2793657, 0.3863632, 0.5389482, 0.7553585, 1.49855", \
            "0.06287126, 0.07592887, 0.09149515, 0.1260179, 0.1583923, 0.2076673, 0.2808055, 0.3870664, 0.5393048, 0.7558928, 1.499022");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.04883996, 0.06095877, 0.07473488, 0.0990962, 0.1179171, 0.1436962, 0.1796002, 0.2304593, 0.3035565, 0.4094684, 0.7840271", \
            "0.04884011, 0.06095867, 0.07473512, 0.0990971, 0.1179179, 0.1436972, 0.1796005, 0.230458, 0.3035621, 0.40947, 0.7840336", \
            "0.04883984, 0.0609591, 0.07473715, 0.09910125, 0.1179227, 0.143702, 0.1795978, 0.2304644, 0.3035646, 0.4094668, 0.7840272", \
            "0.04883973, 0.0609608, 0.074744, 0.09911431, 0.1179369, 0.143712, 0.1796067, 0.2304686, 0.3035642, 0.4094663, 0.7840678", \
            "0.04884146, 0.06097115, 0.07476981, 0.09915722, 0.117981, 0.143749, 0.1796325, 0.2304788, 0.3035733, 0.4094743, 0.7840428", \
            "0.04888495, 0.06105679, 0.07488988, 0.09929342, 0.118107, 0.1438559, 0.1797099, 0.2305306, 0.3036056, 0.4094856, 0.7840645", \
            "0.0493521, 0.06147185, 0.0752576, 0.09959192, 0.1183631, 0.1440608, 0.1798682, 0.2306489, 0.3036682, 0.4095278, 0.7840687", \
            "0.05372377, 0.06536431, 0.07858011, 0.1020974, 0.1203757, 0.1456293, 0.1810537, 0.231486, 0.3042419, 0.4098564, 0.7841475", \
            "0.05996793, 0.07154521, 0.08472194, 0.1082864, 0.1265605, 0.1514349, 0.1861249, 0.2355566, 0.3070854, 0.4115377, 0.7845087", \
            "0.06818982, 0.07993201, 0.0928483, 0.1156983, 0.1335509, 0.1582349, 0.1929296, 0.2423961, 0.3133194, 0.4166163, 0.7862797", \
            "0.07794719, 0.09032215, 0.1034096, 0.1257243, 0.1429862, 0.1668792, 0.2006078, 0.2490098, 0.3195217, 0.4228168, 0.7905164");
        }
      }
      timing () {
        /* simulated at A=0 */
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.0740514, 0.08752782, 0.104294, 0.1366882, 0.1632012, 0.2005821, 0.2534078, 0.3281768, 0.4341725, 0.5844161, 1.099957", \
            "0.08027655, 0.09373932, 0.1105033, 0.1429177, 0.169449, 0.206839, 0.259673, 0.3344577, 0.4404236, 0.5906791, 1.106107", \
            "0.08932685, 0.1027267, 0.1194477, 0.151864, 0.1784198, 0.215842, 0.2687075, 0.3435196, 0.4495172, 0.5997998, 1.115348", \
            "0.1062529, 0.1195444, 0.1362027, 0.1686141, 0.1952063, 0.2326874, 0.2856197, 0.3604935, 0.4665334, 0.6168224, 1.132085", \
            "0.1341636, 0.1476856, 0.1643565, 0.1967162, 0.2233087, 0.2608215, 0.3138125, 0.3887647, 0.4948883, 0.6452698, 1.160912", \
            "0.1708713, 0.184997, 0.2019904, 0.2345608, 0.2612703, 0.298828, 0.3518055, 0.4267777, 0.5329453, 0.6833804, 1.19909", \
            "0.1930787, 0.2077986, 0.2250569, 0.2576699, 0.2843244, 0.3219488, 0.3751216, 0.450081, 0.5562424, 0.706687, 1.222431", \
            "0.217202, 0.2328477, 0.2505584, 0.2833288, 0.3099416, 0.3474916, 0.4006078, 0.4757932, 0.582024, 0.7324546, 1.248205", \
            "0.2430364, 0.2601263, 0.2786077, 0.311747, 0.3383491, 0.3758202, 0.4288452, 0.5039464, 0.6103385, 0.7609199, 1.276641", \
            "0.269554, 0.2887132, 0.3084987, 0.342398, 0.3690719, 0.4064743, 0.4593882, 0.5343846, 0.6406837, 0.7913562, 1.307266", \
            "0.2944097, 0.3161534, 0.3379587, 0.3732894, 0.4002156, 0.43761, 0.4903989, 0.5652644, 0.6714502, 0.8220214, 1.338227");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.2606011, 0.2795216, 0.2994405, 0.3312061, 0.3534653, 0.3816709, 0.417905, 0.465315, 0.5286465, 0.6151356, 0.9045521", \
            "0.2645039, 0.2834023, 0.303318, 0.3350875, 0.3573471, 0.3855571, 0.4217878, 0.4691787, 0.5325021, 0.6189746, 0.9086357", \
            "0.2717156, 0.2905946, 0.3105059, 0.3422862, 0.3645572, 0.3927834, 0.4290319, 0.4764357, 0.5397624, 0.6262281, 0.9156777", \
            "0.2861832, 0.305059, 0.3249705, 0.35676, 0.3790448, 0.4072915, 0.4435664, 0.4910024, 0.5543644, 0.6408603, 0.9304961", \
            "0.3143691, 0.3332214, 0.3531131, 0.3848856, 0.407172, 0.4354309, 0.4717273, 0.5191897, 0.5825812, 0.669103, 0.9587543", \
            "0.367193, 0.3859519, 0.4057669, 0.4374747, 0.4597486, 0.4880129, 0.5243295, 0.5718208, 0.6352444, 0.7217986, 1.011507", \
            "0.4092056, 0.4279359, 0.4477291, 0.4794248, 0.5017032, 0.5299808, 0.5663179, 0.6138332, 0.6772802, 0.7638552, 1.053599", \
            "0.461394, 0.4810093, 0.5015342, 0.5338576, 0.5563799, 0.58486, 0.6213591, 0.6689967, 0.7325247, 0.8191464, 1.108905", \
            "0.5251132, 0.5456602, 0.5671042, 0.6009401, 0.6244142, 0.6539147, 0.6914092, 0.7397405, 0.8036791, 0.8904943, 1.180298", \
            "0.6036726, 0.6253913, 0.6479679, 0.683383, 0.7078001, 0.7383125, 0.7768735, 0.8264722, 0.891743, 0.9796529, 1.269809", \
            "0.6975804, 0.7207458, 0.7447136, 0.7820556, 0.8076184, 0.8393648, 0.8791936, 0.9300066, 0.9963048, 1.085095, 1.377284");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.02765079, 0.04349549, 0.06532828, 0.1101093, 0.1476699, 0.2010943, 0.2769692, 0.3846437, 0.537419, 0.7541818, 1.498106", \
            "0.02764873, 0.04349691, 0.06532707, 0.1101084, 0.1476718, 0.2010969, 0.2769648, 0.3846434, 0.5374228, 0.7541887, 1.498098", \
            "0.02764983, 0.04350595, 0.06533485, 0.1101093, 0.1476701, 0.2010949, 0.2769671, 0.3846392, 0.5374222, 0.7541898, 1.498087", \
            "0.0277235, 0.04355169, 0.0653537, 0.1101069, 0.1476649, 0.2010886, 0.2769628, 0.3846346, 0.5374137, 0.7541864, 1.498103", \
            "0.02925978, 0.0445477, 0.06590859, 0.1102525, 0.1477106, 0.2010934, 0.2769601, 0.3846359, 0.537418, 0.7541869, 1.498091", \
            "0.03259677, 0.047124, 0.0678158, 0.1115269, 0.1486055, 0.2016868, 0.2773109, 0.3847587, 0.5374323, 0.754193, 1.498105", \
            "0.03546105, 0.04931528, 0.0693153, 0.1123126, 0.1493071, 0.2022299, 0.2777537, 0.3851708, 0.5376948, 0.7542207, 1.498109", \
            "0.03939548, 0.05251612, 0.07159681, 0.1134963, 0.1500042, 0.2027774, 0.2782691, 0.3856181, 0.538128, 0.7546015, 1.498128", \
            "0.04466693, 0.05718196, 0.07512448, 0.1154435, 0.1512425, 0.2034667, 0.2787096, 0.3861352, 0.5386013, 0.7550571, 1.498275", \
            "0.05142505, 0.06374624, 0.08051661, 0.1186708, 0.1533732, 0.2047149, 0.2793639, 0.3865097, 0.5391362, 0.7555651, 1.498773", \
            "0.05954419, 0.07234292, 0.08821355, 0.1238216, 0.1569385, 0.2068951, 0.2805439, 0.3871088, 0.5394771, 0.7561083, 1.499258");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.04883948, 0.06095792, 0.07473118, 0.09908637, 0.1179044, 0.1436888, 0.1795949, 0.2304539, 0.3035657, 0.4094634, 0.7840688", \
            "0.04884008, 0.06095833, 0.07473256, 0.09908758, 0.1179071, 0.1436872, 0.1795926, 0.2304667, 0.3035612, 0.409475, 0.7840695", \
            "0.04883994, 0.0609585, 0.07473371, 0.09909133, 0.1179132, 0.1436918, 0.1795939, 0.2304664, 0.3035684, 0.409458, 0.7840645", \
            "0.0488398, 0.06095942, 0.07473826, 0.09910047, 0.1179217, 0.1436992, 0.1796035, 0.2304669, 0.3035694, 0.4094523, 0.7840502", \
            "0.04884034, 0.06096631, 0.07475679, 0.09913107, 0.1179538, 0.143727, 0.1796219, 0.2304825, 0.3035689, 0.409479, 0.784068", \
            "0.04888099, 0.0610417, 0.07485968, 0.09924594, 0.1180577, 0.1438095, 0.1796851, 0.2305204, 0.3035972, 0.4094884, 0.7840628", \
            "0.04944109, 0.06149881, 0.07524517, 0.09954621, 0.1183092, 0.1440112, 0.1798272, 0.2306178, 0.3036596, 0.4095252, 0.7840612", \
            "0.05327415, 0.06526334, 0.07862003, 0.1021765, 0.1204461, 0.1456621, 0.1810594, 0.2314915, 0.304234, 0.4098699, 0.7841554", \
            "0.05732112, 0.06971278, 0.08357136, 0.1077044, 0.1261817, 0.1512264, 0.1860119, 0.2354968, 0.307108, 0.4115823, 0.7845297", \
            "0.06259106, 0.0753769, 0.08955192, 0.1139763, 0.1325152, 0.1576988, 0.1926272, 0.2421363, 0.3131039, 0.4164063, 0.7862681", \
            "0.06933619, 0.08255589, 0.09707353, 0.1218113, 0.1404234, 0.1655443, 0.2001951, 0.2491055, 0.3196171, 0.4225631, 0.789925");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.006368929, 0.008491851, 0.01125295, 0.01666756, 0.0211174, 0.02739899, 0.03628498, 0.04887409, 0.06671965, 0.09204105, 0.1788765", \
            "0.006351184, 0.008468996, 0.01122972, 0.01665067, 0.0211046, 0.02738904, 0.03627698, 0.04886596, 0.06671206, 0.0920211, 0.1788582", \
            "0.006298592, 0.008400351, 0.01115289, 0.01657792, 0.02103898, 0.0273318, 0.03622718, 0.04882174, 0.06667156, 0.09198348, 0.178824", \
            "0.006180411, 0.008260748, 0.01100314, 0.01643183, 0.02090255, 0.02720886, 0.03611881, 0.04872653, 0.06658652, 0.09190559, 0.178752", \
            "0.006046823, 0.008104141, 0.01083192, 0.01625368, 0.02072771, 0.0270429, 0.03596619, 0.04858925, 0.06646402, 0.09179555, 0.1786593", \
            "0.005943374, 0.007975765, 0.01068513, 0.01609109, 0.02056158, 0.026878, 0.03580797, 0.04844253, 0.06633141, 0.09167727, 0.1785637", \
            "0.005921909, 0.007940827, 0.01063956, 0.01603484, 0.02050143, 0.02681592, 0.03574648, 0.04838426, 0.06627874, 0.09163155, 0.1785309", \
            "0.005935868, 0.007940909, 0.01062827, 0.01601138, 0.0204729, 0.02678393, 0.0357133, 0.04835247, 0.06625085, 0.09160945, 0.1785222", \
            "0.005999329, 0.007989816, 0.01066484, 0.01603403, 0.02048922, 0.02679527, 0.03572171, 0.04836049, 0.0662611, 0.09162412, 0.1785493", \
            "0.006131535, 0.008106575, 0.01076814, 0.01612152, 0.02056906, 0.02686852, 0.03579018, 0.0484266, 0.06632758, 0.09169349, 0.1786294", \
            "0.006352243, 0.008310936, 0.01095809, 0.01629393, 0.02073259, 0.02702394, 0.03593899, 0.048571, 0.06647025, 0.09183719, 0.1787813");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.008857928, 0.00724026, 0.004750566, -0.000378659, -0.004690576, -0.01084922, -0.01963189, -0.03213725, -0.04991992, -0.07518217, -0.1619747", \
            "0.008773156, 0.00712591, 0.004631714, -0.0004979121, -0.004809964, -0.01096834, -0.01975156, -0.03225769, -0.05004059, -0.07530316, -0.1620764", \
            "0.008713093, 0.007034297, 0.004534423, -0.0005968621, -0.004909341, -0.01106792, -0.01985097, -0.03235709, -0.05014045, -0.07540379, -0.1621817", \
            "0.008675063, 0.006954029, 0.004446026, -0.0006893389, -0.005003284, -0.01116249, -0.01994535, -0.03245071, -0.05023315, -0.07549589, -0.1622705", \
            "0.008677618, 0.006901551, 0.004380806, -0.0007638716, -0.005081432, -0.01124222, -0.02002443, -0.03252752, -0.05030691, -0.0755666, -0.1623384", \
            "0.008719133, 0.006876402, 0.004334207, -0.0008276066, -0.005150858, -0.01131337, -0.02009297, -0.03259004, -0.05036168, -0.07561342, -0.1623731", \
            "0.008760096, 0.006880416, 0.004323514, -0.0008500505, -0.005177054, -0.01134076, -0.02011869, -0.03261166, -0.05037773, -0.07562349, -0.1623731", \
            "0.008838968, 0.006922391, 0.004347675, -0.0008419498, -0.005175098, -0.01134246, -0.02012097, -0.03261161, -0.05037323, -0.07561353, -0.1623529", \
            "0.008959825, 0.007008812, 0.00441423, -0.0007947248, -0.005135958, -0.01130912, -0.02009037, -0.03258054, -0.05033904, -0.07557459, -0.1623038", \
            "0.009141119, 0.007156566, 0.004539556, -0.000692287, -0.005043683, -0.01122494, -0.02001138, -0.03250337, -0.05026059, -0.07549263, -0.1622124", \
            "0.009402696, 0.007382826, 0.004740174, -0.0005182189, -0.004881722, -0.01107327, -0.0198673, -0.03236358, -0.05012175, -0.07535199, -0.1620641");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.00685232, 0.008968885, 0.01173116, 0.01715655, 0.02161513, 0.02790667, 0.03680312, 0.0494022, 0.06725896, 0.0925905, 0.1794428", \
            "0.006805177, 0.008918694, 0.01168023, 0.01710931, 0.0215704, 0.02786354, 0.03676095, 0.04935948, 0.06721486, 0.0925334, 0.1793878", \
            "0.006755259, 0.008856371, 0.01160976, 0.0170393, 0.02150511, 0.02780417, 0.03670704, 0.04930974, 0.06716787, 0.09248818, 0.1793425", \
            "0.006654611, 0.008735406, 0.0114781, 0.01690896, 0.02138231, 0.02769283, 0.03660843, 0.04922282, 0.06709043, 0.09241703, 0.1792772", \
            "0.006538035, 0.008597789, 0.01132722, 0.0167516, 0.02122796, 0.02754645, 0.03647422, 0.04910275, 0.06698379, 0.09232204, 0.1791998", \
            "0.006447668, 0.008483795, 0.01119602, 0.01660554, 0.0210784, 0.02739793, 0.03633184, 0.04897111, 0.06686547, 0.09221721, 0.1791152", \
            "0.006427548, 0.008450603, 0.01115264, 0.01655195, 0.021021, 0.02733854, 0.03627289, 0.04891517, 0.06681486, 0.09217319, 0.1790841", \
            "0.006438059, 0.008447474, 0.01113846, 0.01652596, 0.02099003, 0.02730405, 0.03623706, 0.04888055, 0.06678396, 0.0921479, 0.1790715", \
            "0.006492914, 0.008487893, 0.01116674, 0.01654062, 0.02099844, 0.02730744, 0.03623731, 0.04888018, 0.06678557, 0.0921538, 0.1790896", \
            "0.006611103, 0.008590721, 0.01125624, 0.0166145, 0.02106475, 0.02736713, 0.03629205, 0.04893228, 0.0668377, 0.09220863, 0.1791552", \
            "0.006812302, 0.008775747, 0.01142697, 0.01676787, 0.02120931, 0.02750359, 0.03642178, 0.04905733, 0.06696066, 0.09233229, 0.1792869");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.009580667, 0.008026264, 0.005552969, 0.0004359451, -0.00386991, -0.01002383, -0.01880366, -0.03130818, -0.04909056, -0.07435418, -0.1611504", \
            "0.009497623, 0.00791183, 0.005433139, 0.000314648, -0.003991962, -0.0101462, -0.01892725, -0.0314331, -0.04921657, -0.07447993, -0.161255", \
            "0.009443736, 0.00782197, 0.005336479, 0.0002156999, -0.004091666, -0.01024638, -0.0190275, -0.03153356, -0.04931811, -0.07458288, -0.1613639", \
            "0.009418123, 0.007743396, 0.005248006, 0.0001231115, -0.004185743, -0.01034119, -0.01912233, -0.0316279, -0.04941187, -0.07467672, -0.1614553", \
            "0.009431914, 0.007684892, 0.005174651, 4.154392e-05, -0.004270241, -0.0104268, -0.01920717, -0.03171079, -0.0494924, -0.07475502, -0.1615323", \
            "0.009462315, 0.007631838, 0.005098521, -5.002655e-05, -0.004366239, -0.01052336, -0.01930044, -0.03179812, -0.04957284, -0.07482899, -0.1615975", \
            "0.009479561, 0.00760815, 0.00506038, -9.923831e-05, -0.004418898, -0.01057692, -0.01935217, -0.03184594, -0.04961571, -0.0748669, -0.1616278", \
            "0.009509299, 0.007602937, 0.005039517, -0.0001346148, -0.00445996, -0.01062118, -0.01939657, -0.03188775, -0.0496532, -0.07489951, -0.1616523", \
            "0.009554777, 0.007619908, 0.00503969, -0.0001519239, -0.004484832, -0.01065128, -0.01942867, -0.03191856, -0.04968029, -0.07492167, -0.1616653", \
            "0.009640538, 0.0076796, 0.00508058, -0.0001318077, -0.004474327, -0.01064841, -0.01943031, -0.03192113, -0.04968065, -0.07491785, -0.1616523", \
            "0.009797196, 0.00780876, 0.005188481, -4.761318e-05, -0.004401449, -0.01058527, -0.01937421, -0.03186861, -0.04962823, -0.07486289, -0.1615892");
        }
      }
    }
  }
}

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
      /* left out (left_out.json): lpflow_inputiso1p_1 internal_power of A: rise_power 12.5 % against the kit at tt_100C_1v80 (gate 10 %) */
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.00128605;
      rise_capacitance : 0.001290618;
      fall_capacitance : 0.001281481;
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
          values ("0.001246393, 0.001246155, 0.001246078, 0.001246036, 0.001246014, 0.001246004, 0.001246001, 0.001245996, 0.001245992, 0.00124599, 0.001245993");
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
            "0.2432742, 0.2618905, 0.2815421, 0.3129754, 0.3350589, 0.3630966, 0.3991716, 0.4464372, 0.5096354, 0.5959247, 0.8851718", \
            "0.24567, 0.2642729, 0.2839252, 0.3153652, 0.3374485, 0.365486, 0.4015516, 0.4487849, 0.5119583, 0.5982838, 0.887698", \
            "0.2518022, 0.2703695, 0.2899978, 0.3214187, 0.3434971, 0.371532, 0.4075964, 0.4548254, 0.5179869, 0.604289, 0.8935409", \
            "0.2663467, 0.2848925, 0.3044959, 0.3358856, 0.3579528, 0.3859812, 0.4220442, 0.4692758, 0.5324412, 0.6187432, 0.9079433", \
            "0.2971707, 0.3157034, 0.3352822, 0.3666358, 0.3886894, 0.4167129, 0.4527786, 0.500019, 0.5631972, 0.6495147, 0.9387553", \
            "0.3570764, 0.3755611, 0.3950907, 0.4263967, 0.4484408, 0.4764685, 0.5125507, 0.5598159, 0.6230221, 0.7093709, 0.9986837", \
            "0.4055069, 0.4239715, 0.4434919, 0.4748032, 0.4968594, 0.5249067, 0.5610142, 0.6083064, 0.6715387, 0.7579095, 1.047257", \
            "0.4665815, 0.4858297, 0.5059488, 0.5377567, 0.5600155, 0.5882352, 0.6244838, 0.671883, 0.7351877, 0.8215993, 1.110969", \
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
            "0.04883996, 0.06095877, 0.07473488, 0.0990962, 0.1179171, 0.1436962, 0.1796002, 0.2304593, 0.3035565, 0.4094659, 0.7840271", \
            "0.04884011, 0.06095867, 0.07473512, 0.0990971, 0.1179179, 0.1436972, 0.1796005, 0.230458, 0.3035621, 0.40947, 0.7840336", \
            "0.04883984, 0.0609591, 0.07473715, 0.09910125, 0.1179227, 0.143702, 0.1795978, 0.2304644, 0.3035646, 0.4094668, 0.7840272", \
            "0.04883973, 0.0609608, 0.074744, 0.09911431, 0.1179369, 0.143712, 0.1796067, 0.2304686, 0.3035642, 0.4094663, 0.7840678", \
            "0.04884146, 0.06097115, 0.07476981, 0.09915722, 0.117981, 0.143749, 0.1796325, 0.2304788, 0.3035733, 0.4094743, 0.7840429", \
            "0.04888495, 0.06105679, 0.07488988, 0.09929342, 0.118107, 0.1438559, 0.1797099, 0.2305306, 0.3036056, 0.4094856, 0.7840645", \
            "0.0493521, 0.06147185, 0.0752576, 0.09959192, 0.1183631, 0.1440608, 0.1798682, 0.2306489, 0.3036682, 0.4095278, 0.7840687", \
            "0.05372377, 0.06536431, 0.07858011, 0.1020974, 0.1203757, 0.1456293, 0.1810537, 0.231486, 0.3042419, 0.4098564, 0.7841475", \
            "0.05996793, 0.07154521, 0.08472194, 0.1082864, 0.1265605, 0.1514349, 0.1861249, 0.2355566, 0.3070854, 0.4115377, 0.7845088", \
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
            "0.2640798, 0.2827076, 0.30237, 0.3338192, 0.3559081, 0.3839419, 0.4200027, 0.4672415, 0.5304156, 0.6166678, 0.9058898", \
            "0.2679315, 0.2865437, 0.3062072, 0.3376658, 0.3597573, 0.3877984, 0.4238606, 0.4710896, 0.5342639, 0.6205912, 0.9100672", \
            "0.2755025, 0.2940748, 0.3137117, 0.3451501, 0.3672366, 0.3952741, 0.4313357, 0.478557, 0.5417083, 0.628008, 0.9172224", \
            "0.290579, 0.3091294, 0.328742, 0.3601502, 0.3822249, 0.4102557, 0.4463154, 0.4935408, 0.5567003, 0.6430036, 0.9322907", \
            "0.3191865, 0.3377297, 0.357326, 0.3887064, 0.4107699, 0.4387959, 0.4748561, 0.5220852, 0.5852504, 0.6715585, 0.9608057", \
            "0.3720994, 0.3906049, 0.4101624, 0.4415068, 0.463566, 0.4915989, 0.5276764, 0.574927, 0.6381134, 0.7244426, 1.013719", \
            "0.4140991, 0.4325972, 0.4521526, 0.4835064, 0.5055795, 0.5336332, 0.5697354, 0.617012, 0.6802216, 0.7665702, 1.055879", \
            "0.4665352, 0.485894, 0.5061296, 0.5380561, 0.5603589, 0.5886068, 0.6248669, 0.6722625, 0.7355529, 0.821944, 1.111269", \
            "0.5301892, 0.5505128, 0.5717238, 0.6052179, 0.628482, 0.6577521, 0.6949868, 0.743057, 0.8067514, 0.8933372, 1.182709", \
            "0.6082538, 0.6297975, 0.6521893, 0.6873292, 0.7115738, 0.7418936, 0.780247, 0.8296296, 0.8946836, 0.982366, 1.272127", \
            "0.7010985, 0.7241457, 0.7479896, 0.7851456, 0.8105909, 0.8422038, 0.8818884, 0.9325483, 0.9986889, 1.087323, 1.379205");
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
            "0.04883999, 0.06095823, 0.0747308, 0.09908385, 0.1179035, 0.1436857, 0.1795928, 0.2304634, 0.3035648, 0.4094719, 0.7840497", \
            "0.04883999, 0.06095813, 0.0747317, 0.09908559, 0.1179068, 0.1436854, 0.1795894, 0.2304534, 0.3035691, 0.4094655, 0.784066", \
            "0.04884, 0.06095863, 0.07473304, 0.09908996, 0.1179101, 0.1436913, 0.1795937, 0.2304538, 0.3035606, 0.4094604, 0.7840547", \
            "0.0488394, 0.06095934, 0.07473636, 0.09909719, 0.1179188, 0.1436989, 0.1796013, 0.2304693, 0.3035626, 0.4094693, 0.7840632", \
            "0.04884038, 0.06096449, 0.07475177, 0.09912465, 0.1179444, 0.1437191, 0.1796199, 0.2304744, 0.303574, 0.4094624, 0.7840697", \
            "0.04887138, 0.06102847, 0.07484405, 0.09922946, 0.1180432, 0.1438009, 0.179673, 0.2305123, 0.3035924, 0.4094668, 0.7840707", \
            "0.04929761, 0.0613949, 0.07516319, 0.09948513, 0.1182602, 0.1439746, 0.1798017, 0.2305956, 0.3036504, 0.409498, 0.7840741", \
            "0.05299756, 0.06493671, 0.07829312, 0.1018928, 0.120203, 0.1454817, 0.1809381, 0.2314071, 0.3041919, 0.409826, 0.7841417", \
            "0.05700328, 0.06939297, 0.08325721, 0.1074082, 0.1258907, 0.1509444, 0.1857637, 0.2352945, 0.30696, 0.4114716, 0.7845141", \
            "0.06226133, 0.07504589, 0.08922617, 0.113666, 0.1322247, 0.1574293, 0.1923897, 0.2419328, 0.3129329, 0.4162672, 0.7862153", \
            "0.0690439, 0.08226316, 0.09678464, 0.1215381, 0.1401648, 0.1653065, 0.1999811, 0.2489214, 0.3194733, 0.4224497, 0.789874");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.006368929, 0.008491851, 0.01125295, 0.01666756, 0.0211174, 0.027399, 0.03628498, 0.0488741, 0.06671968, 0.09204103, 0.1788766", \
            "0.006351184, 0.008468996, 0.01122972, 0.01665067, 0.0211046, 0.02738904, 0.03627698, 0.04886596, 0.06671206, 0.0920211, 0.1788583", \
            "0.006298592, 0.008400351, 0.01115289, 0.01657792, 0.02103898, 0.0273318, 0.03622718, 0.04882174, 0.06667156, 0.09198348, 0.178824", \
            "0.006180411, 0.008260748, 0.01100314, 0.01643183, 0.02090255, 0.02720885, 0.03611881, 0.04872653, 0.06658652, 0.09190558, 0.178752", \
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
            "0.008857928, 0.00724026, 0.004750566, -0.0003786592, -0.004690576, -0.01084922, -0.01963188, -0.03213726, -0.04991993, -0.07519489, -0.1619749", \
            "0.008773156, 0.00712591, 0.004631714, -0.0004979117, -0.004809965, -0.01096834, -0.01975155, -0.03225768, -0.05004059, -0.0753032, -0.1620763", \
            "0.008713093, 0.007034297, 0.004534423, -0.0005968619, -0.004909343, -0.01106792, -0.01985097, -0.03235711, -0.05014042, -0.07540382, -0.1621817", \
            "0.008675063, 0.006954029, 0.004446026, -0.000689339, -0.005003283, -0.01116248, -0.01994534, -0.03245073, -0.05023312, -0.07549587, -0.1622741", \
            "0.008677618, 0.006901551, 0.004380806, -0.000763872, -0.005081432, -0.01124222, -0.02002443, -0.03252752, -0.05030693, -0.07556663, -0.1623404", \
            "0.008719133, 0.006876402, 0.004334207, -0.0008276067, -0.005150858, -0.01131337, -0.02009298, -0.03259003, -0.05036166, -0.07561339, -0.1623742", \
            "0.008760096, 0.006880416, 0.004323514, -0.0008500505, -0.005177054, -0.01134076, -0.02011868, -0.03261165, -0.05037771, -0.07562351, -0.1623738", \
            "0.008838968, 0.006922391, 0.004347675, -0.0008419498, -0.005175098, -0.01134246, -0.02012097, -0.03261161, -0.05037323, -0.07561353, -0.1623535", \
            "0.008959825, 0.007008812, 0.00441423, -0.0007947249, -0.005135958, -0.01130912, -0.02009037, -0.03258054, -0.05033904, -0.07557459, -0.1623042", \
            "0.009141119, 0.007156566, 0.004539556, -0.000692287, -0.005043683, -0.01122494, -0.02001138, -0.03250337, -0.05026059, -0.07549263, -0.1622127", \
            "0.009402696, 0.007382826, 0.004740174, -0.0005182189, -0.004881722, -0.01107327, -0.0198673, -0.03236358, -0.05012175, -0.07535199, -0.1620643");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.00685232, 0.008968885, 0.01173116, 0.01715656, 0.02161514, 0.02790666, 0.03680313, 0.04940219, 0.06725899, 0.09259049, 0.1794437", \
            "0.006805177, 0.008918693, 0.01168023, 0.01710931, 0.02157042, 0.02786357, 0.03676099, 0.04935943, 0.06721468, 0.09253367, 0.1793877", \
            "0.006755259, 0.008856371, 0.01160976, 0.0170393, 0.02150511, 0.02780417, 0.03670705, 0.04930974, 0.06716788, 0.09248811, 0.1793425", \
            "0.006654611, 0.008735406, 0.0114781, 0.01690896, 0.02138231, 0.02769283, 0.03660843, 0.04922282, 0.06709043, 0.09241702, 0.1792772", \
            "0.006538035, 0.008597789, 0.01132722, 0.0167516, 0.02122796, 0.02754645, 0.03647422, 0.04910275, 0.0669838, 0.09232204, 0.1791998", \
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
            "0.00964726, 0.008097681, 0.005619579, 0.0004951278, -0.003814588, -0.009972467, -0.01875638, -0.03126488, -0.04905137, -0.0743352, -0.161121", \
            "0.009562138, 0.00798051, 0.005497257, 0.0003717123, -0.00393863, -0.01009669, -0.01888165, -0.03139132, -0.04917882, -0.07444585, -0.1612234", \
            "0.00950529, 0.007888156, 0.005398547, 0.0002712026, -0.004039692, -0.01019805, -0.01898293, -0.03149278, -0.04928094, -0.07454933, -0.1613356", \
            "0.009476809, 0.007807018, 0.005308218, 0.0001775798, -0.004134485, -0.01029337, -0.01907815, -0.03158739, -0.04937506, -0.07464336, -0.1614325", \
            "0.009489871, 0.007746561, 0.00523393, 9.646638e-05, -0.004218104, -0.01037792, -0.01916192, -0.03166933, -0.04945473, -0.07472098, -0.1615067", \
            "0.009520232, 0.007691931, 0.005157443, 6.119469e-06, -0.004312291, -0.01047233, -0.01925297, -0.03175462, -0.04953339, -0.07479342, -0.1615701", \
            "0.009532133, 0.007662662, 0.005114741, -4.612507e-05, -0.004367142, -0.0105273, -0.0193055, -0.03180285, -0.0495764, -0.07483141, -0.1616002", \
            "0.009552759, 0.007648444, 0.005085846, -8.801679e-05, -0.004413775, -0.01057613, -0.01935355, -0.03184753, -0.04961628, -0.07486603, -0.1616259", \
            "0.009581773, 0.007649508, 0.005071217, -0.000118418, -0.004450611, -0.01061687, -0.01939489, -0.03188629, -0.04965022, -0.07489417, -0.1616434", \
            "0.009642235, 0.007684597, 0.005088505, -0.0001202646, -0.004460928, -0.01063336, -0.01941416, -0.03190463, -0.04966459, -0.07490281, -0.1616402", \
            "0.009767635, 0.007782792, 0.005165979, -6.539073e-05, -0.004416496, -0.01059749, -0.01938373, -0.03187583, -0.04963377, -0.07486736, -0.161593");
        }
      }
    }
  }
}

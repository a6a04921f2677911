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
    }
  }
}

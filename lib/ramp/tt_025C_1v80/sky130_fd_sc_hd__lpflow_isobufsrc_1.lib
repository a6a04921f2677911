/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002779811;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.002747384;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.004321656;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.004255324;
    }
    cell_leakage_power : 0.003526044;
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
      capacitance : 0.001328602;
      rise_capacitance : 0.001334353;
      fall_capacitance : 0.001322851;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002103835;
      rise_capacitance : 0.002229103;
      fall_capacitance : 0.001978566;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.06;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!SLEEP";
        sdf_cond : "SLEEP == 1'b0";
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.07718399, 0.09474407, 0.1147799, 0.1503621, 0.177512, 0.2138342, 0.2625586, 0.3280431, 0.4160933, 0.534761, 0.9104149", \
            "0.08292298, 0.1003966, 0.1203764, 0.1559536, 0.1831317, 0.2195064, 0.2682766, 0.3337853, 0.4219145, 0.54062, 0.9161591", \
            "0.0909506, 0.1082648, 0.1281481, 0.1636899, 0.1908995, 0.227343, 0.276216, 0.3418476, 0.4300798, 0.5488585, 0.924445", \
            "0.1045221, 0.1216767, 0.1414576, 0.1769329, 0.2041467, 0.2406281, 0.2895733, 0.3553049, 0.4436624, 0.5625656, 0.9384283", \
            "0.1229604, 0.1400427, 0.1597498, 0.1950647, 0.2222214, 0.2586772, 0.3076358, 0.3734231, 0.4618755, 0.5808925, 0.9570346", \
            "0.1452888, 0.1621812, 0.1817157, 0.2169632, 0.2441158, 0.2805838, 0.3294687, 0.3952224, 0.4836894, 0.6027581, 0.9790822", \
            "0.1577536, 0.1746121, 0.1940332, 0.2291184, 0.2561832, 0.2925871, 0.3415521, 0.4073349, 0.4957695, 0.6148308, 0.9911913", \
            "0.1701802, 0.1871195, 0.2064442, 0.2413448, 0.2683106, 0.3046147, 0.3534845, 0.4192721, 0.5078207, 0.6268475, 1.003204", \
            "0.1817926, 0.1990605, 0.2183539, 0.253052, 0.2798933, 0.3160768, 0.3648332, 0.4305145, 0.5189797, 0.6381365, 1.014511", \
            "0.1909189, 0.2090119, 0.2284642, 0.2629831, 0.2896709, 0.3257005, 0.3743125, 0.4398619, 0.52821, 0.6472609, 1.023791", \
            "0.1949151, 0.2145261, 0.2345683, 0.2690764, 0.2955973, 0.3314362, 0.3798684, 0.4452537, 0.5334545, 0.6523796, 1.0288");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.104528, 0.1123823, 0.1201199, 0.1321257, 0.1404243, 0.150843, 0.1640547, 0.1810018, 0.203075, 0.2320919, 0.3226568", \
            "0.1101844, 0.1180371, 0.1257784, 0.1377928, 0.146096, 0.1565155, 0.1697201, 0.1866633, 0.2086955, 0.2377305, 0.3282749", \
            "0.1195619, 0.1273937, 0.1351242, 0.1471342, 0.1554383, 0.1658609, 0.1790705, 0.196018, 0.2180527, 0.2470779, 0.3375697", \
            "0.1382241, 0.146031, 0.15375, 0.1657599, 0.1740694, 0.184501, 0.1977221, 0.2146834, 0.2367344, 0.2657765, 0.3563007", \
            "0.1743298, 0.1821149, 0.1898374, 0.2018795, 0.2102167, 0.2206808, 0.2339366, 0.2509313, 0.273017, 0.3020967, 0.3926966", \
            "0.2352204, 0.2436434, 0.2518589, 0.2644876, 0.2731007, 0.2837984, 0.2972433, 0.3143812, 0.3365613, 0.3656972, 0.456342", \
            "0.2757154, 0.2848356, 0.2936137, 0.3069089, 0.3159135, 0.3270436, 0.3409324, 0.3584991, 0.3809945, 0.4102691, 0.5009404", \
            "0.3233524, 0.3333517, 0.3428934, 0.3571106, 0.366598, 0.3782076, 0.3925558, 0.4105302, 0.4334259, 0.4631264, 0.5542938", \
            "0.3802297, 0.3912695, 0.4017718, 0.4172437, 0.4274034, 0.4396718, 0.4546475, 0.4731946, 0.4965611, 0.5265872, 0.6182257", \
            "0.4483977, 0.4606113, 0.4722355, 0.4892798, 0.5003499, 0.5135335, 0.5293748, 0.5487044, 0.5727442, 0.6032761, 0.695277", \
            "0.5284531, 0.541915, 0.5547554, 0.5735736, 0.5857357, 0.6000995, 0.6171029, 0.6374917, 0.6624409, 0.6936925, 0.7863615");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.05057042, 0.072962, 0.09917966, 0.1467567, 0.1835495, 0.2331432, 0.2999978, 0.3901444, 0.5117003, 0.6756456, 1.194972", \
            "0.05057069, 0.07296195, 0.09918105, 0.1467566, 0.18355, 0.2331433, 0.2999969, 0.3901447, 0.5117064, 0.6756433, 1.194967", \
            "0.05057473, 0.07296327, 0.09918031, 0.1467564, 0.1835509, 0.2331389, 0.2999961, 0.3901384, 0.5117067, 0.6756443, 1.194968", \
            "0.05063029, 0.07297278, 0.0991811, 0.1467539, 0.1835484, 0.2331389, 0.2999945, 0.3901437, 0.5117067, 0.6756444, 1.194952", \
            "0.05142706, 0.07347024, 0.09949702, 0.146908, 0.1835978, 0.2331437, 0.2999979, 0.390139, 0.5117067, 0.6756476, 1.194961", \
            "0.05261213, 0.07417854, 0.1000223, 0.147446, 0.1841166, 0.2335892, 0.3003268, 0.3903434, 0.5117546, 0.6756467, 1.194963", \
            "0.05401804, 0.07497278, 0.1004545, 0.1476067, 0.184351, 0.2338695, 0.3005918, 0.3906013, 0.5120113, 0.6757972, 1.194972", \
            "0.0563237, 0.07636851, 0.1012524, 0.1479498, 0.1845336, 0.2340276, 0.3008743, 0.3908771, 0.5122846, 0.6760577, 1.195014", \
            "0.05992322, 0.07881661, 0.1027403, 0.1486087, 0.1849336, 0.2342732, 0.3010162, 0.3911001, 0.5125768, 0.676339, 1.195286", \
            "0.06512031, 0.08287604, 0.1054753, 0.1499136, 0.1857207, 0.2347317, 0.3013071, 0.391316, 0.5127919, 0.6766386, 1.195561", \
            "0.07187357, 0.08892024, 0.110067, 0.152414, 0.1872835, 0.235634, 0.30183, 0.3916624, 0.5130566, 0.6768636, 1.195889");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.0245097, 0.0299497, 0.0359412, 0.04635239, 0.05419722, 0.06470044, 0.07880913, 0.09797034, 0.1241584, 0.1599897, 0.2761773", \
            "0.02451337, 0.02995134, 0.03593771, 0.04635254, 0.0542014, 0.06469831, 0.0788113, 0.09795043, 0.124137, 0.1600514, 0.2761572", \
            "0.02452349, 0.02996627, 0.03595536, 0.04636053, 0.05421289, 0.0647042, 0.07881466, 0.09797812, 0.1241571, 0.1600118, 0.2762122", \
            "0.02456975, 0.03002115, 0.03600991, 0.04640598, 0.05424853, 0.06471722, 0.07883054, 0.09798744, 0.1241627, 0.1600182, 0.2761454", \
            "0.02480267, 0.03025103, 0.03621836, 0.0465549, 0.05436922, 0.06482505, 0.07889641, 0.098034, 0.124184, 0.1600583, 0.2762102", \
            "0.0289596, 0.03409309, 0.03969862, 0.04943445, 0.05686831, 0.06689465, 0.08053547, 0.09922513, 0.124976, 0.1605861, 0.2763111", \
            "0.03276874, 0.03792115, 0.04342845, 0.05300723, 0.06031793, 0.0701976, 0.08360084, 0.1018965, 0.1271472, 0.1620877, 0.276805", \
            "0.03748155, 0.04282462, 0.04832178, 0.05765023, 0.0647347, 0.07429912, 0.0873571, 0.1053723, 0.130339, 0.1647791, 0.2783727", \
            "0.04319075, 0.04890496, 0.05457954, 0.06381133, 0.0706771, 0.07989787, 0.09246575, 0.1098653, 0.1340958, 0.1680327, 0.2805764", \
            "0.04993926, 0.0561584, 0.0622153, 0.0716514, 0.07840771, 0.08732659, 0.09940845, 0.116106, 0.139454, 0.1723049, 0.2831063", \
            "0.05756139, 0.06435748, 0.0709355, 0.08091249, 0.08777186, 0.09656067, 0.1082288, 0.1242191, 0.1465387, 0.1782016, 0.2862498");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.05979099, 0.0769858, 0.09661941, 0.131694, 0.1586014, 0.1947265, 0.243292, 0.3086335, 0.3966681, 0.5152722, 0.8907306", \
            "0.06540327, 0.08252918, 0.1022373, 0.1375329, 0.1645978, 0.2008941, 0.2496295, 0.3151509, 0.4033103, 0.5220526, 0.8976909", \
            "0.07389631, 0.09086444, 0.1104733, 0.1457406, 0.1728453, 0.2092226, 0.2580736, 0.3237297, 0.4120446, 0.5309353, 0.9067875", \
            "0.08928731, 0.1061959, 0.1256897, 0.1608101, 0.1878575, 0.2242096, 0.273082, 0.3388053, 0.4272238, 0.5462296, 0.9224315", \
            "0.1142152, 0.133866, 0.154264, 0.1893694, 0.2163604, 0.2526474, 0.3014599, 0.3671532, 0.4555863, 0.5746577, 0.9510565", \
            "0.1503875, 0.175074, 0.2002077, 0.2405781, 0.2690538, 0.3054797, 0.3543252, 0.4200154, 0.5084334, 0.6275006, 1.004019", \
            "0.174221, 0.2029739, 0.2315978, 0.2765241, 0.3077899, 0.3470891, 0.3966232, 0.4624135, 0.5508841, 0.66998, 1.046533", \
            "0.2021344, 0.2359924, 0.2692427, 0.320277, 0.3551141, 0.3983085, 0.4521708, 0.5197129, 0.6083587, 0.7275612, 1.104216", \
            "0.2358549, 0.2757073, 0.3147494, 0.3738774, 0.4135184, 0.4619569, 0.5214823, 0.5952031, 0.6872734, 0.8067593, 1.183694", \
            "0.2778029, 0.324263, 0.3700251, 0.4392077, 0.4851419, 0.5405637, 0.6076575, 0.6894912, 0.79025, 0.9156864, 1.293392", \
            "0.3298715, 0.3832561, 0.4362544, 0.5168119, 0.5702782, 0.6344202, 0.711212, 0.8035197, 0.9154497, 1.052664, 1.440483");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01865337, 0.02305368, 0.02796388, 0.03657371, 0.04310523, 0.05181095, 0.0634678, 0.07911248, 0.1000746, 0.1283328, 0.2176737", \
            "0.02462643, 0.02892527, 0.03381286, 0.04242959, 0.04897006, 0.0576927, 0.0693564, 0.08498822, 0.1059868, 0.134231, 0.2234765", \
            "0.03282307, 0.03765482, 0.04249993, 0.05101359, 0.0575399, 0.06626056, 0.07792906, 0.09356934, 0.1145667, 0.1428058, 0.2320405", \
            "0.0432414, 0.04990328, 0.05659734, 0.06690141, 0.07382399, 0.08246303, 0.09408594, 0.1097082, 0.1307028, 0.1589421, 0.2481848", \
            "0.05568661, 0.06498636, 0.07435006, 0.08876001, 0.09841278, 0.1100373, 0.1239464, 0.1404988, 0.1613807, 0.1895586, 0.2787301", \
            "0.06869149, 0.08166041, 0.0947711, 0.1149775, 0.1285073, 0.1447781, 0.164178, 0.1871826, 0.2142986, 0.2461418, 0.3354451", \
            "0.0746042, 0.08996556, 0.105522, 0.1295316, 0.1456112, 0.1649409, 0.1879822, 0.2152575, 0.2473441, 0.284973, 0.3810855", \
            "0.07905976, 0.09722846, 0.1156578, 0.1441366, 0.163218, 0.1861675, 0.2135095, 0.2458382, 0.2838418, 0.328307, 0.4407161", \
            "0.08098458, 0.1024954, 0.1243473, 0.1581594, 0.1808367, 0.2081145, 0.2406169, 0.279035, 0.3241453, 0.3768776, 0.5096925", \
            "0.07862731, 0.1041109, 0.1300389, 0.1702135, 0.1971836, 0.2296451, 0.2683354, 0.3140646, 0.3677485, 0.4304241, 0.5879549", \
            "0.06976077, 0.09982428, 0.1304614, 0.1780028, 0.209955, 0.24844, 0.2943375, 0.3486024, 0.4122996, 0.4866497, 0.6731919");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.05059308, 0.0729757, 0.09918541, 0.1467554, 0.1835489, 0.2331432, 0.2999977, 0.3901448, 0.5117027, 0.67564, 1.19497", \
            "0.05061467, 0.07298254, 0.09918749, 0.1467569, 0.1835508, 0.2331425, 0.2999964, 0.390139, 0.511699, 0.6756382, 1.19497", \
            "0.05070389, 0.07300959, 0.09919316, 0.1467576, 0.1835491, 0.2331432, 0.2999941, 0.3901448, 0.5116989, 0.6756444, 1.194962", \
            "0.05262617, 0.07363124, 0.09934952, 0.14677, 0.1835526, 0.2331411, 0.299998, 0.3901445, 0.511706, 0.6756354, 1.194969", \
            "0.06223674, 0.08091053, 0.1043245, 0.148807, 0.1842403, 0.2332031, 0.2999997, 0.3901445, 0.511706, 0.6756459, 1.194968", \
            "0.08139395, 0.1008523, 0.1228472, 0.1622186, 0.1947904, 0.2402984, 0.3035424, 0.3910097, 0.5117106, 0.6756356, 1.194964", \
            "0.09617495, 0.1163316, 0.1388772, 0.1782058, 0.2082974, 0.2512417, 0.3117412, 0.3962713, 0.5135942, 0.6756556, 1.194959", \
            "0.1150534, 0.1365308, 0.1600629, 0.2005761, 0.2309711, 0.270997, 0.3277704, 0.4083701, 0.521502, 0.6790018, 1.194952", \
            "0.1386083, 0.1622659, 0.1876252, 0.2301639, 0.2614542, 0.3025109, 0.3565185, 0.4317908, 0.5392802, 0.6908011, 1.195316", \
            "0.1670771, 0.1938858, 0.2221795, 0.2683945, 0.3015422, 0.3442745, 0.3999171, 0.4731144, 0.5731405, 0.7166818, 1.203894", \
            "0.1999878, 0.2306961, 0.2629823, 0.3147681, 0.351047, 0.3968706, 0.455315, 0.5308431, 0.6298087, 0.7637165, 1.228525");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001654875, 0.003010669, 0.005477226, 0.007387703, 0.009964564, 0.01344024, 0.01812825, 0.02445146, 0.03298022, 0.06");
          values ( \
            "0.01448656, 0.01959888, 0.02550076, 0.03616327, 0.04439596, 0.05552964, 0.07053468, 0.09081268, 0.1182024, 0.1551353, 0.2722818", \
            "0.01472425, 0.01950583, 0.02527538, 0.03605714, 0.04434395, 0.0554955, 0.07051905, 0.09078704, 0.1181832, 0.155152, 0.2723273", \
            "0.01854994, 0.02232883, 0.02722283, 0.0367769, 0.04455452, 0.0554125, 0.07047419, 0.09079772, 0.1181882, 0.1551307, 0.2723269", \
            "0.02616927, 0.03083427, 0.03555128, 0.04326558, 0.04975705, 0.05911082, 0.07247686, 0.09141849, 0.1181442, 0.1551285, 0.2722665", \
            "0.03792214, 0.04427356, 0.05060005, 0.0603531, 0.06693123, 0.07492155, 0.08560931, 0.1014437, 0.1245765, 0.1579509, 0.2723119", \
            "0.05564868, 0.06453188, 0.07325623, 0.08648495, 0.09529983, 0.1059283, 0.1186805, 0.133962, 0.1526934, 0.1799596, 0.2798046", \
            "0.06790069, 0.07851549, 0.08888099, 0.104487, 0.1148107, 0.1272012, 0.1419961, 0.1596181, 0.180627, 0.2058825, 0.2956036", \
            "0.08290221, 0.09560565, 0.1079499, 0.1264218, 0.1385777, 0.1530856, 0.1703291, 0.1907685, 0.2149987, 0.2437434, 0.3256018", \
            "0.1016131, 0.1168783, 0.1316445, 0.1536234, 0.1680128, 0.1851176, 0.2053547, 0.2292359, 0.2573843, 0.290577, 0.376351", \
            "0.125042, 0.1434617, 0.1612012, 0.187472, 0.2045979, 0.2248803, 0.2487842, 0.2768673, 0.3098024, 0.348459, 0.4474962", \
            "0.153652, 0.1758611, 0.197162, 0.2285601, 0.2489412, 0.2730094, 0.3012751, 0.3343493, 0.3730007, 0.4181508, 0.532839");
        }
      }
    }
  }
}

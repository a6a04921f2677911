/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso1p_1__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002837654;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.0003032262;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.004170336;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.004161032;
    }
    cell_leakage_power : 0.002868062;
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
      capacitance : 0.001311398;
      rise_capacitance : 0.001309044;
      fall_capacitance : 0.001313752;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001297524;
      rise_capacitance : 0.001306721;
      fall_capacitance : 0.001288326;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A|SLEEP)";
      max_capacitance : 0.125;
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
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.05735341, 0.06867162, 0.08274237, 0.1098037, 0.1318214, 0.1627108, 0.2061587, 0.2673457, 0.3537379, 0.4755553, 0.8906583", \
            "0.06330284, 0.07458304, 0.08863115, 0.115708, 0.1377513, 0.1686679, 0.2121366, 0.2733695, 0.3597212, 0.4815988, 0.8966241", \
            "0.07175744, 0.08294871, 0.09694004, 0.124014, 0.1460906, 0.1770563, 0.2205835, 0.2818731, 0.3682821, 0.4902139, 0.9052264", \
            "0.08655397, 0.0976884, 0.1116207, 0.1386667, 0.1607628, 0.191776, 0.2353661, 0.2967208, 0.3831812, 0.5051378, 0.9200719", \
            "0.1066454, 0.1180899, 0.1321527, 0.159265, 0.1813292, 0.2123332, 0.2559484, 0.317355, 0.4038816, 0.5259045, 0.9411259", \
            "0.1305957, 0.1426824, 0.156946, 0.1840317, 0.2061379, 0.2372305, 0.2809612, 0.3423512, 0.4288926, 0.5509466, 0.9662127", \
            "0.143605, 0.1563608, 0.1709038, 0.1980286, 0.220074, 0.2510924, 0.2947882, 0.3563602, 0.442922, 0.5649692, 0.9802602", \
            "0.1561639, 0.1699697, 0.1850165, 0.2123092, 0.2343065, 0.2652411, 0.3088536, 0.3703482, 0.457066, 0.5791941, 0.9944609", \
            "0.167339, 0.1826467, 0.198584, 0.2262972, 0.2482829, 0.2791282, 0.3226374, 0.3840392, 0.4706752, 0.5929034, 1.008277", \
            "0.1753771, 0.1926021, 0.2099992, 0.2386227, 0.2607011, 0.291471, 0.3348527, 0.3961363, 0.4826677, 0.6048104, 1.020406", \
            "0.1776171, 0.1970988, 0.2165015, 0.2468514, 0.2692639, 0.3000467, 0.3432904, 0.4044221, 0.4908264, 0.6128569, 1.028383");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1933601, 0.2080798, 0.2234406, 0.2478198, 0.2648462, 0.2863517, 0.3138369, 0.3495777, 0.3968507, 0.4607826, 0.6719135", \
            "0.1960213, 0.2107126, 0.2260622, 0.2504396, 0.2674635, 0.2889656, 0.3164441, 0.3521315, 0.3994013, 0.4633082, 0.6744285", \
            "0.202761, 0.2174217, 0.2327472, 0.2571026, 0.2741191, 0.2956184, 0.3230957, 0.3587824, 0.4060405, 0.4699313, 0.6809535", \
            "0.2182255, 0.2328748, 0.2481838, 0.2725142, 0.289521, 0.3110152, 0.3384914, 0.3741829, 0.4214487, 0.4853478, 0.6963619", \
            "0.2501866, 0.2648212, 0.2801078, 0.3044075, 0.3214041, 0.3428942, 0.3703751, 0.406076, 0.453356, 0.5172724, 0.728326", \
            "0.3114319, 0.3260191, 0.3412658, 0.3655344, 0.3825275, 0.4040261, 0.4315259, 0.4672526, 0.5145612, 0.5785061, 0.7896398", \
            "0.3590081, 0.3739283, 0.3893574, 0.4137928, 0.4308614, 0.4524309, 0.4799937, 0.515774, 0.5631239, 0.6270976, 0.8382412", \
            "0.4154395, 0.4313651, 0.4476562, 0.4731469, 0.49082, 0.5129363, 0.5409056, 0.5769722, 0.624505, 0.6885731, 0.8997487", \
            "0.4827425, 0.4999937, 0.5174478, 0.5442035, 0.5624777, 0.5852718, 0.6140614, 0.6510556, 0.6995137, 0.7640809, 0.9754201", \
            "0.5630595, 0.5818878, 0.6009067, 0.6296367, 0.6488664, 0.6725405, 0.7021203, 0.7397735, 0.7887922, 0.854231, 1.067124", \
            "0.6568054, 0.6773318, 0.6981196, 0.7293911, 0.750019, 0.7749849, 0.805706, 0.844327, 0.894085, 0.9599438, 1.173738");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02269601, 0.03622932, 0.05465178, 0.09198726, 0.1230414, 0.1669693, 0.2290324, 0.3166784, 0.4404455, 0.6152179, 1.210542", \
            "0.0227018, 0.03623664, 0.05465647, 0.09198718, 0.123042, 0.1669672, 0.2290295, 0.3166792, 0.4404499, 0.6152259, 1.210526", \
            "0.02273462, 0.03626575, 0.05467265, 0.09199252, 0.1230436, 0.1669697, 0.2290295, 0.3166782, 0.4404514, 0.615216, 1.210539", \
            "0.02319289, 0.0364992, 0.05478104, 0.09201847, 0.1230544, 0.1669723, 0.2290304, 0.3166748, 0.440448, 0.6152198, 1.21052", \
            "0.02507312, 0.0379224, 0.05579445, 0.09251261, 0.123343, 0.1670944, 0.2290489, 0.3166768, 0.4404496, 0.6152177, 1.21054", \
            "0.02869767, 0.04051884, 0.0574777, 0.09350743, 0.1241795, 0.1677558, 0.2295836, 0.3170418, 0.4406177, 0.6152181, 1.21054", \
            "0.03169839, 0.04288738, 0.05908718, 0.09426813, 0.1245949, 0.168113, 0.2299242, 0.3173529, 0.4409254, 0.615486, 1.210517", \
            "0.03562163, 0.04629307, 0.06157014, 0.09554255, 0.1253576, 0.1684923, 0.2301917, 0.3176857, 0.44124, 0.6157892, 1.210618", \
            "0.04059662, 0.05106669, 0.06538408, 0.09768826, 0.1267024, 0.1692273, 0.2305283, 0.3178921, 0.441576, 0.6161203, 1.210938", \
            "0.0467023, 0.0574848, 0.07100728, 0.1012771, 0.1290871, 0.1706027, 0.2312111, 0.3181995, 0.4417606, 0.6164806, 1.211267", \
            "0.05392606, 0.06550025, 0.07873655, 0.1069082, 0.1331377, 0.1731015, 0.232533, 0.3188222, 0.4420671, 0.6166659, 1.211621");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03917211, 0.048587, 0.05910666, 0.07751639, 0.09161679, 0.1107923, 0.1372502, 0.1743685, 0.2272269, 0.3032659, 0.5705679", \
            "0.0391721, 0.04858766, 0.05910769, 0.07751797, 0.09161829, 0.1107898, 0.1372482, 0.1743709, 0.2272313, 0.3032563, 0.5706211", \
            "0.03917198, 0.04858826, 0.05911078, 0.07752066, 0.09162225, 0.1107906, 0.1372565, 0.1743677, 0.2272204, 0.3032443, 0.5706203", \
            "0.03917191, 0.04858964, 0.05911717, 0.0775366, 0.09163769, 0.1108063, 0.1372587, 0.1743817, 0.2272289, 0.3032462, 0.5705697", \
            "0.03917499, 0.04860468, 0.05914865, 0.077584, 0.09168659, 0.1108527, 0.1372977, 0.1743992, 0.2272486, 0.3032704, 0.5706163", \
            "0.03932405, 0.04878533, 0.05934672, 0.07777002, 0.0918578, 0.1109888, 0.1373986, 0.1744738, 0.2272864, 0.3032985, 0.5706269", \
            "0.04179055, 0.05078878, 0.06093703, 0.07889079, 0.09276738, 0.1117168, 0.137962, 0.1748807, 0.2275788, 0.303456, 0.5706699", \
            "0.04657934, 0.0556341, 0.06567998, 0.08335202, 0.09686756, 0.1153167, 0.1409347, 0.1771223, 0.2291028, 0.3044187, 0.5708797", \
            "0.05264754, 0.0619599, 0.07185708, 0.08897995, 0.1022599, 0.1205681, 0.1461681, 0.182088, 0.2334047, 0.3077185, 0.5719382", \
            "0.05997596, 0.06990518, 0.08010786, 0.09688092, 0.1096439, 0.1272275, 0.1519628, 0.1873013, 0.238416, 0.3125036, 0.5749829", \
            "0.06830354, 0.07901076, 0.08991015, 0.1069824, 0.1194177, 0.1363206, 0.1600333, 0.1941071, 0.2437694, 0.3167228, 0.5786302");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.06078422, 0.07210961, 0.0861968, 0.1133056, 0.1353599, 0.1662915, 0.2097839, 0.2710157, 0.357451, 0.4793141, 0.8943299", \
            "0.06657459, 0.07787683, 0.09194479, 0.1190587, 0.1411289, 0.1720797, 0.2155856, 0.2768586, 0.363246, 0.4851408, 0.9002655", \
            "0.07499783, 0.08622325, 0.1002339, 0.1273281, 0.1494184, 0.180404, 0.2239556, 0.2852754, 0.3717198, 0.4936979, 0.9088883", \
            "0.09021624, 0.1013637, 0.1153131, 0.1423765, 0.1644844, 0.1955108, 0.2391202, 0.300497, 0.3869801, 0.5089568, 0.9237924", \
            "0.1116206, 0.1230299, 0.1370916, 0.1641964, 0.1862744, 0.2172971, 0.2609331, 0.3223621, 0.4089168, 0.5309664, 0.9462097", \
            "0.1372552, 0.1492078, 0.1634287, 0.1905283, 0.2126549, 0.2437703, 0.2875036, 0.3489265, 0.4354987, 0.5575874, 0.9729352", \
            "0.1512743, 0.16379, 0.1782391, 0.2053584, 0.2274284, 0.2584767, 0.3022028, 0.3638092, 0.4503887, 0.5724722, 0.9878313", \
            "0.164922, 0.1783335, 0.1931951, 0.2204357, 0.2424571, 0.2734294, 0.3170805, 0.3786138, 0.4653698, 0.5875244, 1.00288", \
            "0.1772248, 0.1919677, 0.2075621, 0.2351233, 0.2571206, 0.2880079, 0.3315674, 0.3930191, 0.4797018, 0.601979, 1.017444", \
            "0.1863483, 0.2028433, 0.2196747, 0.2479441, 0.2699921, 0.3008016, 0.3442448, 0.4055908, 0.4921831, 0.6143832, 1.030086", \
            "0.1895099, 0.2080807, 0.2266903, 0.2563343, 0.2786117, 0.3093959, 0.3527086, 0.4139204, 0.5004, 0.6225072, 1.038164");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2077611, 0.2226778, 0.2382135, 0.2628141, 0.2799594, 0.3015824, 0.3291816, 0.3650377, 0.4124006, 0.4764517, 0.6876542", \
            "0.2115409, 0.2264252, 0.2419506, 0.2665524, 0.2836984, 0.3053221, 0.3329197, 0.3687204, 0.4161023, 0.4801243, 0.6915118", \
            "0.2187039, 0.2335704, 0.2490862, 0.2736883, 0.2908413, 0.3124778, 0.3400909, 0.3759119, 0.4233052, 0.4873271, 0.6985566", \
            "0.2331592, 0.2480241, 0.2635362, 0.2881362, 0.3052929, 0.326939, 0.3545678, 0.3904081, 0.4378219, 0.501868, 0.7132213", \
            "0.2613356, 0.2761778, 0.2916688, 0.316248, 0.3334025, 0.3550544, 0.3826957, 0.4185539, 0.4659875, 0.5300541, 0.7414132", \
            "0.3138714, 0.3286459, 0.3440867, 0.3686278, 0.3857783, 0.4074401, 0.4351019, 0.470987, 0.5184492, 0.5825449, 0.7939744", \
            "0.3535081, 0.3687966, 0.384538, 0.4093275, 0.4265814, 0.448335, 0.4760754, 0.5120246, 0.5595342, 0.6236577, 0.8350841", \
            "0.4016598, 0.4175464, 0.4339891, 0.4598163, 0.4776826, 0.5000683, 0.528312, 0.5646143, 0.6123511, 0.6765989, 0.8880868", \
            "0.461996, 0.4786456, 0.4958288, 0.5226807, 0.5411504, 0.5641873, 0.5932251, 0.6304215, 0.6790731, 0.7439174, 0.9556534", \
            "0.537235, 0.5548825, 0.5730366, 0.6012311, 0.620493, 0.6443749, 0.6742731, 0.7122867, 0.7616318, 0.8272625, 1.04041", \
            "0.6282068, 0.6471219, 0.666523, 0.6964438, 0.7167153, 0.7416698, 0.7726611, 0.8117288, 0.8620012, 0.9283193, 1.142313");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02294736, 0.03647215, 0.05487068, 0.09217524, 0.1232141, 0.1671254, 0.2291729, 0.3168077, 0.4405646, 0.6153404, 1.210644", \
            "0.02294489, 0.03647298, 0.05487302, 0.09217289, 0.1232139, 0.167123, 0.2291749, 0.3168096, 0.4405724, 0.6153324, 1.210621", \
            "0.02294696, 0.03648225, 0.05487841, 0.09217323, 0.1232122, 0.1671237, 0.2291734, 0.3168083, 0.440569, 0.61534, 1.210623", \
            "0.02319897, 0.03660643, 0.05492908, 0.09217916, 0.1232074, 0.1671182, 0.2291698, 0.3168047, 0.4405629, 0.6153388, 1.210637", \
            "0.02486417, 0.03786306, 0.05578547, 0.09258901, 0.1234436, 0.167196, 0.2291828, 0.3168112, 0.4405695, 0.6153382, 1.210635", \
            "0.02804549, 0.04009001, 0.05725839, 0.09348682, 0.1242199, 0.1678381, 0.2296854, 0.3171515, 0.4407317, 0.6153461, 1.21064", \
            "0.03070959, 0.04214306, 0.05863691, 0.09413123, 0.1245756, 0.1681681, 0.2300128, 0.3174576, 0.4410306, 0.6156013, 1.210658", \
            "0.03424161, 0.04512022, 0.06076062, 0.09520718, 0.125214, 0.16849, 0.2302604, 0.3177785, 0.4413501, 0.6159138, 1.210729", \
            "0.03878081, 0.0493393, 0.06404023, 0.09700485, 0.1263382, 0.1691017, 0.2305539, 0.3179811, 0.4416809, 0.616249, 1.211052", \
            "0.04438089, 0.05507986, 0.0689284, 0.1000078, 0.1283024, 0.1702298, 0.2311202, 0.3182506, 0.4418626, 0.6165894, 1.211397", \
            "0.05097819, 0.0623161, 0.07570096, 0.1047468, 0.1316277, 0.1722414, 0.2321734, 0.3187657, 0.4421422, 0.6167762, 1.211776");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03917201, 0.04858642, 0.05910423, 0.07750865, 0.09161102, 0.1107858, 0.1372484, 0.1743698, 0.2272189, 0.303246, 0.5705689", \
            "0.03917187, 0.04858701, 0.05910532, 0.07751143, 0.09161143, 0.1107871, 0.1372506, 0.1743758, 0.2272196, 0.3032694, 0.5705821", \
            "0.03917209, 0.04858698, 0.05910809, 0.07751554, 0.09161788, 0.1107903, 0.1372495, 0.1743707, 0.2272362, 0.30327, 0.5705676", \
            "0.03917219, 0.04858897, 0.05911309, 0.07752238, 0.09162963, 0.1107987, 0.1372581, 0.174379, 0.2272342, 0.3032728, 0.5706213", \
            "0.03917429, 0.04860025, 0.05913707, 0.0775607, 0.09166473, 0.1108326, 0.1372855, 0.1743961, 0.2272429, 0.3032726, 0.5706218", \
            "0.03937918, 0.04880897, 0.05934344, 0.07774594, 0.09182569, 0.1109575, 0.1373815, 0.174461, 0.2272865, 0.3032794, 0.5705957", \
            "0.04183574, 0.050993, 0.06117503, 0.07905179, 0.09287256, 0.111786, 0.1380079, 0.1749071, 0.2275978, 0.3034915, 0.5706783", \
            "0.04448664, 0.05406694, 0.06461904, 0.08284531, 0.09660945, 0.1152167, 0.140945, 0.1772318, 0.2291859, 0.3044807, 0.570906", \
            "0.04801643, 0.0578665, 0.06862328, 0.08700143, 0.1008806, 0.1196431, 0.1455006, 0.1817122, 0.2331936, 0.3076217, 0.5719532", \
            "0.0527958, 0.06297522, 0.07398679, 0.09256779, 0.1064643, 0.1251411, 0.1507473, 0.1866337, 0.2379202, 0.3120931, 0.5746853", \
            "0.05898924, 0.06959593, 0.08094111, 0.099765, 0.1136781, 0.1322429, 0.1575632, 0.1929274, 0.2433769, 0.3165389, 0.5780706");
        }
      }
    }
  }
}

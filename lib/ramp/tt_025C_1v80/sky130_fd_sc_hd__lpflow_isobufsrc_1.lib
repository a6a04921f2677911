/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_025C_1v80__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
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
      internal_power () {
        when : "SLEEP";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.002184357, 0.002110755, 0.002032463, 0.001937977, 0.001853913, 0.001832801, 0.001867821, 0.001949149, 0.00209664, 0.002339273, 0.002707413");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.008377397, 0.00818605, 0.008072815, 0.007996418, 0.007966671, 0.008002399, 0.008058515, 0.008152139, 0.008300232, 0.008527, 0.008857999");
        }
      }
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
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: rise_power 12.1 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: fall_power 13.0 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.0721;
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
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.07718399, 0.09590742, 0.117914, 0.1578791, 0.1888849, 0.2308723, 0.2878304, 0.3653819, 0.4708626, 0.6147289, 1.078416", \
            "0.08292298, 0.1015548, 0.1235057, 0.1634739, 0.1945119, 0.2365466, 0.2935878, 0.3711228, 0.4766834, 0.620588, 1.084253", \
            "0.0909506, 0.109416, 0.1312683, 0.1712166, 0.2022991, 0.2444203, 0.3015716, 0.3792423, 0.4849116, 0.6288926, 1.092516", \
            "0.1045221, 0.1228197, 0.1445676, 0.1844569, 0.2155562, 0.257728, 0.3149743, 0.3927572, 0.4985597, 0.64261, 1.106532", \
            "0.1229604, 0.1411914, 0.1628404, 0.2025686, 0.2336181, 0.2757772, 0.3330547, 0.4109136, 0.5168342, 0.661033, 1.125239", \
            "0.1452888, 0.1633071, 0.1847961, 0.2244625, 0.2555186, 0.2976527, 0.3548679, 0.4327152, 0.5386685, 0.6829433, 1.147347", \
            "0.1577536, 0.1757318, 0.1970964, 0.2365913, 0.2675567, 0.3096812, 0.3670026, 0.44481, 0.5507429, 0.6950209, 1.159514", \
            "0.1701802, 0.1882362, 0.2094888, 0.2487872, 0.2796489, 0.321673, 0.3788919, 0.4567994, 0.5627741, 0.7070322, 1.171558", \
            "0.1817926, 0.200182, 0.2213823, 0.2604561, 0.2911893, 0.3330892, 0.390194, 0.4679958, 0.5739897, 0.7183609, 1.182862", \
            "0.1909189, 0.210157, 0.231487, 0.2703418, 0.3009128, 0.342657, 0.3996161, 0.4772877, 0.5831691, 0.7274892, 1.192127", \
            "0.1949151, 0.2157322, 0.2376219, 0.2763896, 0.3067737, 0.3483222, 0.4050993, 0.4826098, 0.5883471, 0.7325445, 1.197241");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.104528, 0.1128603, 0.1212502, 0.1344798, 0.1437522, 0.1555326, 0.1706904, 0.1904242, 0.2165131, 0.2514752, 0.3630488", \
            "0.1101844, 0.1185153, 0.12691, 0.140148, 0.1494255, 0.1612079, 0.1763485, 0.1960767, 0.2221704, 0.2571172, 0.3686732", \
            "0.1195619, 0.127871, 0.136255, 0.1494898, 0.1587688, 0.1705557, 0.1857007, 0.2054323, 0.2315127, 0.2664443, 0.3779455", \
            "0.1382241, 0.1465075, 0.1548801, 0.1681171, 0.1774036, 0.1892002, 0.2043578, 0.2241054, 0.2502044, 0.285151, 0.3966806", \
            "0.1743298, 0.1825905, 0.1909694, 0.2042434, 0.2135607, 0.2253931, 0.2405869, 0.2603677, 0.2865046, 0.32149, 0.4330736", \
            "0.2352204, 0.244153, 0.253054, 0.2669401, 0.2765301, 0.2885888, 0.30396, 0.3238681, 0.3500791, 0.3851071, 0.4967536", \
            "0.2757154, 0.2853838, 0.2948816, 0.3094771, 0.3194897, 0.3320034, 0.3478321, 0.3681563, 0.3946025, 0.4297137, 0.5413309", \
            "0.3233524, 0.3339509, 0.3442623, 0.3598273, 0.3703413, 0.3833502, 0.399637, 0.4203637, 0.4472439, 0.4827892, 0.5946652", \
            "0.3802297, 0.39193, 0.4032723, 0.4201669, 0.4313765, 0.4450576, 0.4619782, 0.483259, 0.5105637, 0.5463509, 0.6588308", \
            "0.4483977, 0.4613427, 0.4738948, 0.4924764, 0.5046413, 0.5192575, 0.5370477, 0.5590985, 0.5870242, 0.6232235, 0.7358432", \
            "0.5284531, 0.5427222, 0.5565884, 0.5770932, 0.5904308, 0.6062791, 0.6252392, 0.6483225, 0.6771081, 0.7139298, 0.8269431");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.05057042, 0.07446786, 0.1033278, 0.1569072, 0.1990326, 0.2564622, 0.3347909, 0.4416263, 0.5873676, 0.7861926, 1.427522", \
            "0.05057069, 0.07446838, 0.1033276, 0.1569076, 0.1990302, 0.2564638, 0.334789, 0.4416312, 0.5873666, 0.7861767, 1.427504", \
            "0.05057473, 0.07446776, 0.1033258, 0.1569084, 0.1990326, 0.2564627, 0.334788, 0.4416288, 0.5873637, 0.786188, 1.427523", \
            "0.05063029, 0.07447741, 0.1033274, 0.156906, 0.1990296, 0.2564612, 0.3347912, 0.4416309, 0.5873686, 0.7861856, 1.42751", \
            "0.05142706, 0.07496098, 0.1036238, 0.1570341, 0.1990497, 0.2564614, 0.3347898, 0.4416288, 0.5873692, 0.7861925, 1.42752", \
            "0.05261213, 0.07565051, 0.104138, 0.157557, 0.199558, 0.2568699, 0.3350691, 0.4417657, 0.5873684, 0.786189, 1.427501", \
            "0.05401804, 0.07641649, 0.1045334, 0.1577296, 0.1998391, 0.257144, 0.3353281, 0.4420128, 0.5876018, 0.7862416, 1.427524", \
            "0.0563237, 0.07776671, 0.1052692, 0.1580202, 0.1999726, 0.2573357, 0.3356123, 0.4422892, 0.5878581, 0.7865109, 1.427524", \
            "0.05992322, 0.08014393, 0.1066461, 0.1585904, 0.2003047, 0.2575394, 0.3357835, 0.4425815, 0.5881487, 0.7867895, 1.427706", \
            "0.06512031, 0.08412178, 0.1092052, 0.1597154, 0.2009594, 0.2579229, 0.3360303, 0.4427593, 0.588423, 0.7870917, 1.427996", \
            "0.07187357, 0.09008538, 0.1135769, 0.1619085, 0.2022616, 0.2586435, 0.3364652, 0.4430635, 0.5886523, 0.7873594, 1.428302");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.0245097, 0.03030047, 0.03686747, 0.04852414, 0.05748608, 0.06961744, 0.08618238, 0.1090133, 0.1406327, 0.1844973, 0.3288385", \
            "0.02451337, 0.03030127, 0.03686794, 0.04852937, 0.05748248, 0.0696144, 0.08616779, 0.1089968, 0.1406544, 0.1845271, 0.3288165", \
            "0.02452349, 0.03031754, 0.03688222, 0.04853869, 0.05749604, 0.06961754, 0.0861943, 0.1089946, 0.1406121, 0.1845162, 0.3287744", \
            "0.02456975, 0.03037389, 0.03693339, 0.04857906, 0.05752254, 0.06963806, 0.08619716, 0.1090319, 0.1406596, 0.1845227, 0.3287429", \
            "0.02480267, 0.03059882, 0.03713747, 0.04872659, 0.05764536, 0.06972072, 0.08626239, 0.1090533, 0.1406758, 0.1845186, 0.3287623", \
            "0.0289596, 0.03442377, 0.04055998, 0.0514909, 0.05999168, 0.07163462, 0.08769915, 0.1100785, 0.1413089, 0.1849019, 0.328896", \
            "0.03276874, 0.03824602, 0.04427554, 0.0550266, 0.0633925, 0.07487578, 0.0906147, 0.1125007, 0.1431711, 0.186177, 0.3292085", \
            "0.03748155, 0.04315546, 0.0491525, 0.05960626, 0.06771668, 0.07883268, 0.09426455, 0.1158455, 0.1461125, 0.188514, 0.3303767", \
            "0.04319075, 0.04925181, 0.05542193, 0.06571877, 0.07355358, 0.08426246, 0.09913325, 0.1200338, 0.1495916, 0.191487, 0.3321668", \
            "0.04993926, 0.05653523, 0.06309953, 0.07354609, 0.08119343, 0.09152665, 0.1057904, 0.1258738, 0.1544449, 0.1951725, 0.3343954", \
            "0.05756139, 0.06476869, 0.0718854, 0.08285164, 0.09055239, 0.1006386, 0.1143434, 0.1335593, 0.1609623, 0.2003727, 0.3369502");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.05979099, 0.07812366, 0.09969729, 0.1391307, 0.1698902, 0.2116769, 0.2685283, 0.3459292, 0.4514285, 0.5952171, 1.058808", \
            "0.06540327, 0.08366859, 0.1053331, 0.1450158, 0.175948, 0.2179146, 0.2749368, 0.3525087, 0.4581138, 0.6020296, 1.065838", \
            "0.07389631, 0.09199609, 0.1135604, 0.153231, 0.1842179, 0.2262851, 0.283439, 0.3611585, 0.4669405, 0.6110197, 1.075236", \
            "0.08928731, 0.1073208, 0.1287604, 0.1682802, 0.1992173, 0.241275, 0.2984711, 0.376279, 0.4821742, 0.6263833, 1.090718", \
            "0.1142152, 0.1351128, 0.1573481, 0.1968236, 0.2276979, 0.2696873, 0.3268315, 0.4046277, 0.5105641, 0.6548591, 1.119405", \
            "0.1503875, 0.1766041, 0.2039455, 0.2486438, 0.2804751, 0.3225372, 0.3796979, 0.4574826, 0.5634058, 0.7077177, 1.172426", \
            "0.174221, 0.2047347, 0.2358055, 0.2853819, 0.3203494, 0.3646971, 0.4220443, 0.4999091, 0.605874, 0.7502047, 1.214974", \
            "0.2021344, 0.2380536, 0.2740809, 0.3301951, 0.3689843, 0.4175643, 0.4788408, 0.5572991, 0.6634076, 0.8078221, 1.272678", \
            "0.2358549, 0.2781336, 0.3204044, 0.3852219, 0.429151, 0.4833385, 0.5506537, 0.6350434, 0.7424813, 0.8871254, 1.352203", \
            "0.2778029, 0.3271021, 0.3766584, 0.4524018, 0.5031149, 0.5647832, 0.6401894, 0.7332323, 0.8493001, 0.9963818, 1.46201", \
            "0.3298715, 0.3865334, 0.4439627, 0.5321847, 0.5911369, 0.6622589, 0.7480767, 0.8523211, 0.9803109, 1.139419, 1.609353");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.01865337, 0.02334113, 0.02872675, 0.0383868, 0.04583948, 0.05589954, 0.06949109, 0.08795486, 0.1131127, 0.1473796, 0.2575761", \
            "0.02462643, 0.02920996, 0.0345743, 0.04424231, 0.05170129, 0.06177177, 0.07540051, 0.09388194, 0.119, 0.1531796, 0.2634453", \
            "0.03282307, 0.0379508, 0.04324299, 0.05281926, 0.06026979, 0.07034142, 0.08397453, 0.1024725, 0.1276085, 0.1618264, 0.271951", \
            "0.0432414, 0.05031579, 0.05757371, 0.06888388, 0.07653269, 0.0865207, 0.1001228, 0.118608, 0.1437425, 0.1779595, 0.2880947", \
            "0.05568661, 0.06556261, 0.07572215, 0.0915275, 0.1021872, 0.1150901, 0.1305857, 0.1493368, 0.1743868, 0.2085478, 0.3186305", \
            "0.06869149, 0.08246612, 0.09669257, 0.1188609, 0.1337959, 0.1518283, 0.1734193, 0.1991152, 0.2295417, 0.2655133, 0.3752719", \
            "0.0746042, 0.09092023, 0.1078027, 0.1341454, 0.1518988, 0.1733182, 0.1989469, 0.2293907, 0.2653768, 0.3077603, 0.4208092", \
            "0.07905976, 0.09835872, 0.1183614, 0.1496134, 0.1706818, 0.1961117, 0.2265127, 0.2625927, 0.3051573, 0.3552105, 0.4826906", \
            "0.08098458, 0.1038343, 0.127557, 0.1646662, 0.1897059, 0.2199361, 0.2560693, 0.298928, 0.349439, 0.408701, 0.5591598", \
            "0.07862731, 0.1056987, 0.1338487, 0.1779509, 0.2077375, 0.2437156, 0.2867296, 0.337734, 0.3978156, 0.46823, 0.6464583", \
            "0.06976077, 0.1016989, 0.1349668, 0.187167, 0.2224642, 0.2651262, 0.3161647, 0.3766963, 0.4479737, 0.5314624, 0.7423236");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.05059308, 0.07448154, 0.1033304, 0.1569073, 0.1990308, 0.2564656, 0.3347936, 0.4416268, 0.5873586, 0.786193, 1.427523", \
            "0.05061467, 0.07448727, 0.1033313, 0.1569084, 0.1990314, 0.2564626, 0.3347931, 0.4416311, 0.5873694, 0.7861827, 1.427524", \
            "0.05070389, 0.07451221, 0.1033369, 0.1569081, 0.199032, 0.2564646, 0.3347924, 0.4416294, 0.5873619, 0.7861928, 1.427505", \
            "0.05262617, 0.07508478, 0.1034642, 0.1569141, 0.1990301, 0.2564648, 0.3347885, 0.4416227, 0.5873681, 0.786186, 1.427515", \
            "0.06223674, 0.08222295, 0.1081186, 0.1585111, 0.1993559, 0.2564838, 0.3347929, 0.4416269, 0.5873694, 0.7861911, 1.427523", \
            "0.08139395, 0.1021384, 0.1261079, 0.1710754, 0.2088306, 0.2621563, 0.3370618, 0.4417622, 0.5873689, 0.7861902, 1.427518", \
            "0.09617495, 0.1176504, 0.1423792, 0.1863063, 0.2214683, 0.2720732, 0.3440459, 0.4455868, 0.5879108, 0.786191, 1.427505", \
            "0.1150534, 0.1379204, 0.1636818, 0.2090156, 0.2435666, 0.2904153, 0.3584485, 0.4557804, 0.5936376, 0.7872892, 1.427511", \
            "0.1386083, 0.1637794, 0.1914771, 0.2388987, 0.2743756, 0.3215585, 0.3849708, 0.4766537, 0.6084717, 0.7957557, 1.427525", \
            "0.1670771, 0.1955897, 0.226428, 0.2777065, 0.3150708, 0.3638779, 0.4283625, 0.5145997, 0.6384219, 0.8171512, 1.430624", \
            "0.1999878, 0.2326478, 0.2677982, 0.3250317, 0.3656629, 0.4175962, 0.4847926, 0.5730273, 0.6905795, 0.8584491, 1.44791");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.01448656, 0.01993864, 0.02643373, 0.03843806, 0.04786686, 0.0607659, 0.07834317, 0.1024145, 0.1352566, 0.1800914, 0.3247954", \
            "0.01472425, 0.01983442, 0.02621752, 0.03833958, 0.04782877, 0.06073614, 0.07833687, 0.1023876, 0.1352566, 0.1800918, 0.324791", \
            "0.01854994, 0.02259324, 0.02802613, 0.03890039, 0.04791634, 0.06063786, 0.07829344, 0.1023719, 0.1352506, 0.1800514, 0.3247866", \
            "0.02616927, 0.03112279, 0.03624091, 0.04501299, 0.05262045, 0.06367009, 0.07968047, 0.1026141, 0.1352275, 0.180061, 0.324815", \
            "0.03792214, 0.04466471, 0.05152672, 0.06223099, 0.06951619, 0.07852811, 0.09156438, 0.1110467, 0.1397152, 0.1814516, 0.3247533", \
            "0.05564868, 0.06507415, 0.07452203, 0.08901929, 0.09875192, 0.1105519, 0.1247872, 0.1419897, 0.1649145, 0.1998299, 0.3284338", \
            "0.06790069, 0.07916082, 0.09037962, 0.1074575, 0.1188411, 0.1325667, 0.1490589, 0.1688504, 0.192571, 0.2233385, 0.340784", \
            "0.08290221, 0.09637546, 0.1097298, 0.1299239, 0.1433023, 0.1593529, 0.1785284, 0.2014186, 0.2287036, 0.2613181, 0.3661494", \
            "0.1016131, 0.1178012, 0.1337682, 0.1577734, 0.173592, 0.1924832, 0.2149594, 0.241623, 0.2732344, 0.3108103, 0.4119863", \
            "0.125042, 0.1445726, 0.1637462, 0.1924183, 0.2112237, 0.2335991, 0.2600933, 0.2913859, 0.328315, 0.3719588, 0.4851451", \
            "0.153652, 0.1771978, 0.2002103, 0.2344524, 0.2568136, 0.2833285, 0.314611, 0.3514072, 0.3946475, 0.4454666, 0.5761613");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.008819851, 0.01098694, 0.01354465, 0.01819819, 0.02181176, 0.02670669, 0.03335615, 0.04239465, 0.05468548, 0.07149993, 0.1255709", \
            "0.008734061, 0.01088909, 0.01343938, 0.01809298, 0.02171075, 0.02661184, 0.03326415, 0.04230993, 0.05462277, 0.07141031, 0.1254939", \
            "0.008599032, 0.0107336, 0.01327224, 0.01792401, 0.02154705, 0.02645831, 0.03312449, 0.04218442, 0.05450818, 0.0713058, 0.125423", \
            "0.008419048, 0.01053485, 0.01306155, 0.0177072, 0.0213326, 0.02625083, 0.03292822, 0.04200241, 0.05434372, 0.07115478, 0.1252857", \
            "0.008262876, 0.01035812, 0.01286972, 0.01750152, 0.02112325, 0.0260417, 0.03272436, 0.04180861, 0.05416473, 0.07098912, 0.1251487", \
            "0.008188824, 0.01026245, 0.01275706, 0.01737032, 0.02098411, 0.02589713, 0.03257813, 0.04166557, 0.05403025, 0.07086647, 0.1250518", \
            "0.008205922, 0.01026797, 0.01275318, 0.01735552, 0.020964, 0.02587252, 0.03255045, 0.04163688, 0.05400319, 0.07084302, 0.1250426", \
            "0.008276602, 0.01032674, 0.01280205, 0.01739255, 0.020995, 0.02589799, 0.03257152, 0.04165527, 0.05402139, 0.07086323, 0.1250725", \
            "0.008421584, 0.01045925, 0.01292395, 0.01750145, 0.02109706, 0.02599348, 0.03266125, 0.04174086, 0.05410482, 0.07094689, 0.1251639", \
            "0.008671352, 0.01069608, 0.0131494, 0.01771259, 0.02130048, 0.02618927, 0.03284998, 0.0419236, 0.05428367, 0.07112398, 0.1253454", \
            "0.009057961, 0.0110695, 0.01351098, 0.01805885, 0.02163826, 0.02651848, 0.03317098, 0.04223726, 0.05459156, 0.07142808, 0.1256498");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.0111258, 0.009337747, 0.007087073, 0.002766689, -0.0006985679, -0.005462951, -0.01199894, -0.02095317, -0.0331984, -0.04993379, -0.1039484", \
            "0.01094353, 0.009155275, 0.00690571, 0.002585722, -0.000877362, -0.005642096, -0.01218064, -0.02113328, -0.03337357, -0.0500981, -0.1040993", \
            "0.01081854, 0.009025442, 0.006774188, 0.002454441, -0.001007251, -0.005770362, -0.01230739, -0.02125977, -0.03350121, -0.05022778, -0.104236", \
            "0.01069893, 0.008894705, 0.006639362, 0.002322001, -0.001135482, -0.00589363, -0.0124252, -0.02137224, -0.03360954, -0.05033215, -0.1043407", \
            "0.01055238, 0.008729091, 0.00646859, 0.002160447, -0.001285723, -0.006029647, -0.01254606, -0.02147875, -0.03370311, -0.05041443, -0.1044077", \
            "0.01047407, 0.008616688, 0.006338732, 0.002028246, -0.001409965, -0.006140235, -0.012639, -0.02155271, -0.03375941, -0.05045418, -0.1044207", \
            "0.01048879, 0.008609969, 0.006318144, 0.001998945, -0.00143911, -0.00616567, -0.01265765, -0.02156254, -0.03375973, -0.05044574, -0.1043978", \
            "0.01055615, 0.008653577, 0.006345026, 0.002012224, -0.001428668, -0.006154421, -0.01264201, -0.02153972, -0.0337282, -0.0504053, -0.1043419", \
            "0.01069547, 0.008766197, 0.006438046, 0.002086891, -0.001359984, -0.006088182, -0.01257428, -0.02146715, -0.03364813, -0.05031671, -0.1042374", \
            "0.010934, 0.008974445, 0.006623711, 0.00224954, -0.001206393, -0.005940414, -0.01242843, -0.02131905, -0.03349483, -0.05015608, -0.1040611", \
            "0.01129865, 0.009305358, 0.006929324, 0.00252827, -0.0009394206, -0.005682492, -0.01217581, -0.02106764, -0.0332408, -0.04989667, -0.1037876");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.01095628, 0.01307639, 0.01558225, 0.02017727, 0.0237593, 0.02863377, 0.03526505, 0.04429703, 0.05660244, 0.0733568, 0.12747", \
            "0.0107658, 0.01287455, 0.01538982, 0.02001069, 0.02361428, 0.02850772, 0.03515859, 0.044208, 0.05652989, 0.07332143, 0.1274469", \
            "0.01067291, 0.01275731, 0.01525754, 0.01987304, 0.023482, 0.02838547, 0.0350498, 0.04411425, 0.05645249, 0.0732586, 0.1273917", \
            "0.01060445, 0.01266928, 0.01515071, 0.01974406, 0.02334563, 0.02824619, 0.03491429, 0.04398818, 0.05633999, 0.07316135, 0.1273239", \
            "0.01054948, 0.01260139, 0.01506961, 0.019642, 0.02323083, 0.02811867, 0.03477682, 0.0438464, 0.05620089, 0.07303195, 0.1272264", \
            "0.01052201, 0.01255753, 0.01501345, 0.01956945, 0.02314784, 0.02802317, 0.03466713, 0.04372248, 0.05606549, 0.07289117, 0.1270968", \
            "0.01054249, 0.01256239, 0.01500726, 0.01955117, 0.02312324, 0.02799178, 0.0346283, 0.04367537, 0.05600961, 0.07282732, 0.127026", \
            "0.01061688, 0.01261233, 0.01503899, 0.01956296, 0.02312509, 0.0279838, 0.03461048, 0.0436475, 0.05597123, 0.0727784, 0.1269609", \
            "0.01079087, 0.01274841, 0.01514529, 0.01963518, 0.02318003, 0.02802188, 0.03463239, 0.04365363, 0.05596265, 0.07275516, 0.1269111", \
            "0.01113211, 0.01303444, 0.01538591, 0.01982087, 0.0233366, 0.02814943, 0.03473185, 0.04372676, 0.0560106, 0.0727799, 0.126894", \
            "0.0117057, 0.01353742, 0.0158283, 0.0201861, 0.0236587, 0.0284269, 0.03496461, 0.04391606, 0.05615876, 0.07288991, 0.1269372");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001732652, 0.003225388, 0.006004165, 0.008191963, 0.01117695, 0.01524961, 0.02080626, 0.02838764, 0.03873153, 0.0721");
          values ( \
            "0.0003237167, -0.001637546, -0.004028907, -0.008501099, -0.0120287, -0.01684882, -0.02342465, -0.03242599, -0.04471261, -0.06142984, -0.1154775", \
            "0.0001611549, -0.001779515, -0.004156381, -0.008613517, -0.01213532, -0.01694976, -0.02352721, -0.03250967, -0.04477614, -0.06151006, -0.1155593", \
            "2.586395e-05, -0.001897505, -0.004258568, -0.008696801, -0.01221006, -0.01701594, -0.02358623, -0.03256321, -0.04483127, -0.06155813, -0.1155856", \
            "-0.0001185985, -0.002032564, -0.004380726, -0.008798592, -0.01229979, -0.01709404, -0.02365302, -0.03262006, -0.04487535, -0.06160032, -0.1156112", \
            "-0.0002294497, -0.00215275, -0.004501824, -0.008911344, -0.01240402, -0.01718738, -0.02373443, -0.03268909, -0.04493125, -0.0616484, -0.1156452", \
            "-0.0002211885, -0.002178632, -0.004552727, -0.008983568, -0.01248215, -0.01726687, -0.02381066, -0.03275865, -0.04499084, -0.06169983, -0.11568", \
            "-0.0001331306, -0.002115412, -0.004511909, -0.008969629, -0.01248065, -0.01727568, -0.02382679, -0.03277858, -0.04501129, -0.06171953, -0.1156947", \
            "4.100535e-05, -0.00197063, -0.004395157, -0.008890391, -0.01242176, -0.01723601, -0.02380363, -0.03276822, -0.04500911, -0.06172254, -0.1157004", \
            "0.0003400543, -0.001706648, -0.004165746, -0.008709993, -0.01227023, -0.01711435, -0.02371063, -0.03270024, -0.04496154, -0.06169035, -0.1156856", \
            "0.0008188765, -0.00126945, -0.003770749, -0.008377115, -0.01197569, -0.01686162, -0.02350102, -0.03253241, -0.0448307, -0.06159084, -0.115629", \
            "0.001532336, -0.0006030732, -0.003153576, -0.007834969, -0.0114815, -0.01642148, -0.02311925, -0.03221049, -0.04456644, -0.06137903, -0.1154982");
        }
      }
    }
  }
}

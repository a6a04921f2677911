/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_085C_1v60__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A";
      value : 0.002918904;
    }
    leakage_power () {
      when : "A";
      value : 0.0194837;
    }
    cell_leakage_power : 0.0112013;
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
      capacitance : 0.004599425;
      rise_capacitance : 0.005120059;
      fall_capacitance : 0.004078791;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.3006;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        /* simulated at no side input */
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "0.01822939, 0.02404073, 0.03241682, 0.05047385, 0.0664285, 0.09014602, 0.12546, 0.1780921, 0.2565714, 0.3736367, 0.8087845", \
            "0.02498967, 0.03069383, 0.03913269, 0.057345, 0.07337974, 0.09716723, 0.1325403, 0.1852188, 0.2637357, 0.3808048, 0.8158922", \
            "0.03395891, 0.04076429, 0.04908883, 0.06731845, 0.08340238, 0.1072466, 0.142675, 0.1954024, 0.273959, 0.3910668, 0.8261429", \
            "0.04562404, 0.05566328, 0.06719288, 0.08623865, 0.1023067, 0.1261749, 0.1616486, 0.2144293, 0.2930367, 0.4101903, 0.845366", \
            "0.06087383, 0.07576482, 0.09275669, 0.1198794, 0.1383481, 0.1622139, 0.1976614, 0.2504548, 0.3290999, 0.4462979, 0.881569", \
            "0.0794729, 0.1013636, 0.1264395, 0.1662854, 0.1931404, 0.2255898, 0.2646509, 0.3173377, 0.3959262, 0.5131161, 0.948438", \
            "0.09020504, 0.1165978, 0.1470377, 0.1955317, 0.228164, 0.2674557, 0.3145216, 0.3710559, 0.4495557, 0.5666813, 1.001968", \
            "0.1016663, 0.1331703, 0.1698508, 0.2286472, 0.2682611, 0.3158801, 0.3727064, 0.4403833, 0.5223076, 0.6393194, 1.074475", \
            "0.114012, 0.1513389, 0.1952784, 0.2663786, 0.3144871, 0.3723377, 0.4412459, 0.5229708, 0.619946, 0.7394504, 1.174339", \
            "0.1271873, 0.1711079, 0.2233872, 0.3089793, 0.3673133, 0.4376441, 0.5214392, 0.6206035, 0.7377326, 0.8764404, 1.312306", \
            "0.1406937, 0.1918625, 0.2533888, 0.3553615, 0.4255068, 0.5104825, 0.611979, 0.7320895, 0.8736021, 1.040349, 1.497785");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "0.02346913, 0.03087486, 0.0415261, 0.06426542, 0.08425221, 0.1139053, 0.158012, 0.223717, 0.3216564, 0.4677499, 1.010671", \
            "0.02851716, 0.03596926, 0.04685393, 0.06998708, 0.0901686, 0.1199871, 0.1642261, 0.2300293, 0.328052, 0.4741687, 1.017092", \
            "0.0367562, 0.04436217, 0.05518294, 0.07847452, 0.09880218, 0.1287741, 0.1731522, 0.2390701, 0.3371781, 0.4833622, 1.026323", \
            "0.04809746, 0.05878998, 0.07164724, 0.09495709, 0.1153316, 0.14542, 0.1899442, 0.2560064, 0.3542396, 0.5005224, 1.043632", \
            "0.06313024, 0.07815017, 0.0961571, 0.1262861, 0.1475081, 0.1775011, 0.2220506, 0.2882113, 0.3865697, 0.5329751, 1.076277", \
            "0.08202863, 0.1031454, 0.128407, 0.1705418, 0.2000632, 0.2366621, 0.2824069, 0.348392, 0.4467186, 0.5931723, 1.136643", \
            "0.09323055, 0.1183116, 0.1483193, 0.1983372, 0.2333366, 0.2766672, 0.3299409, 0.3970471, 0.495183, 0.6415503, 1.185012", \
            "0.10541, 0.1350904, 0.170638, 0.229917, 0.2713737, 0.3226455, 0.3855849, 0.4625195, 0.5611907, 0.7073106, 1.250593", \
            "0.1187703, 0.1538258, 0.1958992, 0.2661794, 0.3153514, 0.3761363, 0.4506705, 0.5416191, 0.6523564, 0.7982578, 1.341028", \
            "0.1333292, 0.1746216, 0.2243329, 0.3076163, 0.3659789, 0.438146, 0.5265961, 0.6343929, 0.7653894, 0.9245041, 1.466173", \
            "0.1486453, 0.1969365, 0.2552928, 0.3534393, 0.4223974, 0.5077651, 0.6124301, 0.7399225, 0.8946468, 1.082172, 1.634799");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "0.01251238, 0.01999613, 0.03148437, 0.05703454, 0.07984978, 0.1138779, 0.164632, 0.2403456, 0.353291, 0.5217604, 1.147984", \
            "0.01298169, 0.019996, 0.03148276, 0.05703644, 0.07984941, 0.1138754, 0.1646348, 0.2403487, 0.3532859, 0.5217632, 1.147977", \
            "0.01782116, 0.02281749, 0.03242882, 0.05703426, 0.07984976, 0.1138775, 0.164632, 0.2403483, 0.3532912, 0.5217636, 1.147984", \
            "0.02661878, 0.03279873, 0.03994858, 0.06007431, 0.08073608, 0.1138761, 0.1646345, 0.2403448, 0.3532879, 0.5217615, 1.14799", \
            "0.04014677, 0.04849885, 0.05844196, 0.0753586, 0.09172065, 0.1197767, 0.1660767, 0.2403469, 0.3532903, 0.5217652, 1.147989", \
            "0.0608546, 0.07299953, 0.08685344, 0.109552, 0.1257032, 0.1472235, 0.1847618, 0.2489738, 0.3544638, 0.5217675, 1.14799", \
            "0.07489, 0.08985886, 0.1067026, 0.1336166, 0.1523286, 0.1759009, 0.2083741, 0.2656202, 0.3630644, 0.5224953, 1.14799", \
            "0.0917018, 0.1101368, 0.1308179, 0.1632399, 0.1852842, 0.2125601, 0.2467364, 0.2962168, 0.3838583, 0.5320403, 1.14798", \
            "0.1122455, 0.134824, 0.1603508, 0.2000073, 0.2264685, 0.2586401, 0.2981786, 0.3475259, 0.423729, 0.5579253, 1.147991", \
            "0.1376252, 0.1649814, 0.1964027, 0.2453586, 0.2776537, 0.3163148, 0.3629549, 0.4200868, 0.492036, 0.6096041, 1.157078", \
            "0.1685236, 0.2010895, 0.2392367, 0.2994508, 0.3391154, 0.3861102, 0.4418927, 0.5089318, 0.5910348, 0.6974344, 1.193814");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "0.01353566, 0.0221549, 0.0353998, 0.0648853, 0.09122021, 0.1305059, 0.189112, 0.2765355, 0.4069483, 0.6014834, 1.32458", \
            "0.01353533, 0.02215458, 0.03539969, 0.06488559, 0.09122057, 0.1305044, 0.1891107, 0.2765359, 0.4069484, 0.6014828, 1.324579", \
            "0.01644245, 0.02336752, 0.03551279, 0.06488451, 0.09122062, 0.1305068, 0.1891121, 0.2765348, 0.4069461, 0.601479, 1.324584", \
            "0.02424145, 0.03143426, 0.04086888, 0.06620138, 0.09129594, 0.1305058, 0.1891121, 0.2765358, 0.4069464, 0.6014875, 1.324589", \
            "0.0360789, 0.04584286, 0.05753579, 0.07847801, 0.09923618, 0.1336816, 0.1893498, 0.2765349, 0.4069482, 0.60148, 1.324589", \
            "0.05399506, 0.06759818, 0.08352633, 0.1102202, 0.129409, 0.1566129, 0.2033895, 0.2812289, 0.4069815, 0.6014814, 1.324578", \
            "0.06639591, 0.08257362, 0.1013889, 0.1325473, 0.1546671, 0.1827368, 0.2237626, 0.2945377, 0.4120464, 0.6014861, 1.324588", \
            "0.08160802, 0.1008186, 0.1230957, 0.1596616, 0.1853493, 0.2176407, 0.2584034, 0.3209333, 0.4284986, 0.6063546, 1.324586", \
            "0.1006461, 0.1234531, 0.1499109, 0.193103, 0.2231895, 0.2606971, 0.307596, 0.3671615, 0.4627761, 0.626433, 1.324577", \
            "0.1246286, 0.1516698, 0.1831411, 0.2344164, 0.2699176, 0.3138709, 0.3683488, 0.4362552, 0.5241464, 0.6705701, 1.327267", \
            "0.1542132, 0.1860566, 0.223327, 0.2841281, 0.3260893, 0.3777709, 0.4413639, 0.5199246, 0.6177418, 0.7490456, 1.353444");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "0.01302731, 0.01584783, 0.01990962, 0.02868272, 0.03644391, 0.0479877, 0.06518438, 0.09081743, 0.1290396, 0.1860088, 0.3978382", \
            "0.01268537, 0.01549055, 0.01961388, 0.02848886, 0.03629799, 0.04788076, 0.06510556, 0.09075983, 0.1289967, 0.1860138, 0.3978899", \
            "0.01252118, 0.0152592, 0.01936764, 0.02828578, 0.03613147, 0.04775187, 0.06500966, 0.09068967, 0.1289472, 0.1859778, 0.3978788", \
            "0.01245025, 0.01510605, 0.01915276, 0.02805039, 0.03591429, 0.04756695, 0.06486227, 0.09057785, 0.128865, 0.1859191, 0.3978486", \
            "0.01250937, 0.015085, 0.01904941, 0.02785904, 0.03569914, 0.04735147, 0.06466737, 0.09041567, 0.1287381, 0.1858242, 0.3977993", \
            "0.01278212, 0.01527536, 0.01914904, 0.02783164, 0.03560564, 0.04720477, 0.06449171, 0.09023817, 0.1285792, 0.1856938, 0.3977247", \
            "0.01305988, 0.01550406, 0.01932435, 0.0279287, 0.03565636, 0.04720878, 0.06445555, 0.09017556, 0.1285065, 0.1856242, 0.397678", \
            "0.01348062, 0.01586663, 0.01962516, 0.02813899, 0.03581155, 0.0473052, 0.06449468, 0.09016681, 0.1284663, 0.1855703, 0.3976311", \
            "0.01411268, 0.01642632, 0.02010931, 0.02851385, 0.03611915, 0.0475392, 0.06465245, 0.09025249, 0.1284931, 0.1855579, 0.3975945", \
            "0.0150491, 0.0172716, 0.02085947, 0.02912833, 0.03665025, 0.04797771, 0.06499215, 0.09049253, 0.1286413, 0.1856322, 0.397591", \
            "0.0163806, 0.01849231, 0.0219621, 0.03006339, 0.03748314, 0.0486966, 0.06558712, 0.09095814, 0.1289795, 0.1858557, 0.3976599");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002475852, 0.005509372, 0.01225969, 0.01828808, 0.02728078, 0.04069542, 0.06070637, 0.09055719, 0.1350864, 0.3006");
          values ( \
            "-0.003043233, -0.00522216, -0.008848173, -0.01727799, -0.02492077, -0.03637683, -0.05351023, -0.0790961, -0.1172807, -0.1742635, -0.3860431", \
            "-0.003716278, -0.005852147, -0.00936306, -0.01761624, -0.02517603, -0.03656314, -0.05364178, -0.07919001, -0.1173504, -0.1743133, -0.3861287", \
            "-0.004113148, -0.006309043, -0.009817007, -0.01798031, -0.02547191, -0.03679082, -0.05381024, -0.07931049, -0.1174374, -0.1743752, -0.38616", \
            "-0.004374087, -0.006673806, -0.01025745, -0.01842682, -0.02587437, -0.03712811, -0.05407562, -0.07950929, -0.1175819, -0.1744787, -0.3862133", \
            "-0.004454321, -0.006861237, -0.0105607, -0.01884821, -0.02631715, -0.03755204, -0.05444693, -0.07981156, -0.1178135, -0.1746497, -0.3863007", \
            "-0.00429337, -0.006803181, -0.01062131, -0.0190815, -0.02663764, -0.03793423, -0.05484761, -0.08018664, -0.1181334, -0.1749037, -0.3864403", \
            "-0.00406899, -0.006636987, -0.01052023, -0.01907846, -0.02669394, -0.03804916, -0.05500819, -0.08036882, -0.1183113, -0.1750592, -0.3865357", \
            "-0.003699188, -0.006334489, -0.01029134, -0.01895829, -0.02664047, -0.03806711, -0.05509367, -0.08050451, -0.1184702, -0.1752149, -0.3866441", \
            "-0.003114264, -0.005831812, -0.009877734, -0.01867405, -0.02643477, -0.03794705, -0.0550616, -0.08055208, -0.118575, -0.1753465, -0.3867587", \
            "-0.002218003, -0.005036971, -0.009193848, -0.01815102, -0.02600873, -0.03762636, -0.05485152, -0.0804515, -0.1185699, -0.1754088, -0.3868599", \
            "-0.0009167229, -0.003855368, -0.00814692, -0.01730264, -0.02528083, -0.03702925, -0.05439193, -0.08013161, -0.1183836, -0.1753356, -0.3869084");
        }
      }
    }
  }
}

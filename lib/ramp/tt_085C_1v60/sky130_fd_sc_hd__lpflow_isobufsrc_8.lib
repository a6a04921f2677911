/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_085C_1v60__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.02624672;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.01932753;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.1150315;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.03856333;
    }
    cell_leakage_power : 0.04979228;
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
      capacitance : 0.004087964;
      rise_capacitance : 0.004288211;
      fall_capacitance : 0.003887718;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of A: rise_power 23.8 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01441417;
      rise_capacitance : 0.01472761;
      fall_capacitance : 0.01410072;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 29.9 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 38.5 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.33960002;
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
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.1515911, 0.1580544, 0.1679197, 0.1894955, 0.2084747, 0.2365307, 0.2781515, 0.3401607, 0.4328563, 0.5717642, 1.093307", \
            "0.1577885, 0.1642509, 0.1741146, 0.1956889, 0.2146708, 0.2427338, 0.2843668, 0.346384, 0.4390823, 0.5779846, 1.099475", \
            "0.1668093, 0.1732653, 0.1831171, 0.2046658, 0.2236331, 0.2516883, 0.2933255, 0.3553587, 0.4480783, 0.5869973, 1.108511", \
            "0.18382, 0.1902478, 0.2000566, 0.221526, 0.2404477, 0.2684697, 0.3101029, 0.3721665, 0.4649431, 0.603929, 1.125606", \
            "0.2152315, 0.2216254, 0.2313883, 0.25278, 0.2716569, 0.2996455, 0.3412762, 0.4033842, 0.4962507, 0.6353495, 1.157201", \
            "0.2621551, 0.2686279, 0.2784804, 0.2999633, 0.3188573, 0.3468383, 0.3884533, 0.450568, 0.5434871, 0.6826829, 1.204798", \
            "0.291581, 0.2981332, 0.3080799, 0.3297069, 0.3486802, 0.3767398, 0.4183923, 0.4805005, 0.5734205, 0.7126417, 1.234856", \
            "0.3247618, 0.3314358, 0.3415333, 0.3633779, 0.3824572, 0.4105791, 0.4522729, 0.5144443, 0.6073773, 0.7466041, 1.268892", \
            "0.3623354, 0.3691864, 0.3795057, 0.4016838, 0.4209375, 0.4491956, 0.4909558, 0.5531177, 0.6460845, 0.785363, 1.307688", \
            "0.4042943, 0.4114025, 0.422049, 0.4447335, 0.4642665, 0.4927606, 0.5346606, 0.5968549, 0.6897932, 0.8290738, 1.351484", \
            "0.4490442, 0.4565192, 0.4676375, 0.4910722, 0.5110383, 0.5399229, 0.5820881, 0.6443814, 0.7373017, 0.8765356, 1.399018");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.1533122, 0.1560088, 0.1599289, 0.1679293, 0.1744745, 0.1835209, 0.1959547, 0.2130554, 0.2367664, 0.2701769, 0.3883953", \
            "0.1597935, 0.1624772, 0.1663925, 0.1743931, 0.1809399, 0.1899906, 0.2024281, 0.2195335, 0.2432511, 0.2766463, 0.3948077", \
            "0.1693349, 0.172007, 0.1759194, 0.1839205, 0.1904679, 0.1995211, 0.2119625, 0.2290713, 0.2527958, 0.2861989, 0.4043682", \
            "0.1875204, 0.1901839, 0.1940916, 0.202094, 0.2086453, 0.2177033, 0.2301512, 0.2472683, 0.271002, 0.3044159, 0.4226176", \
            "0.222476, 0.2251371, 0.2290468, 0.2370588, 0.2436183, 0.2526892, 0.2651538, 0.28229, 0.3060435, 0.3394785, 0.4577448", \
            "0.2865165, 0.2892043, 0.293152, 0.3012345, 0.3078477, 0.3169835, 0.3295221, 0.3467359, 0.370562, 0.4040568, 0.5223961", \
            "0.3323646, 0.3351963, 0.339344, 0.3477945, 0.3546657, 0.3641028, 0.3769349, 0.3944034, 0.4184319, 0.4520675, 0.5705081", \
            "0.3855823, 0.3886159, 0.3930501, 0.4020467, 0.4093249, 0.4192687, 0.4327312, 0.4509202, 0.4756773, 0.5099341, 0.6288014", \
            "0.4478214, 0.4511221, 0.4559404, 0.4656748, 0.4735004, 0.484121, 0.4983773, 0.5174507, 0.5431176, 0.5782339, 0.6985256", \
            "0.5201417, 0.5237785, 0.529081, 0.5397723, 0.5483276, 0.5598605, 0.5751892, 0.5954444, 0.6223349, 0.658605, 0.7804184", \
            "0.6015783, 0.6056026, 0.6114705, 0.6232878, 0.6327284, 0.6454075, 0.6621288, 0.6839431, 0.7124418, 0.7502404, 0.8741974");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.06107826, 0.06873023, 0.08077509, 0.1081538, 0.1329907, 0.1704587, 0.2269523, 0.3120596, 0.440133, 0.6327136, 1.357286", \
            "0.06107872, 0.06873023, 0.08077572, 0.1081547, 0.1329909, 0.1704588, 0.2269526, 0.3120591, 0.4401345, 0.6327144, 1.357286", \
            "0.06107936, 0.06873154, 0.08077728, 0.1081574, 0.1329927, 0.17046, 0.2269539, 0.3120594, 0.4401341, 0.6327123, 1.357286", \
            "0.0610879, 0.06874147, 0.08078928, 0.1081694, 0.1330041, 0.1704683, 0.2269577, 0.3120604, 0.4401342, 0.632715, 1.357286", \
            "0.06119303, 0.0688391, 0.08087582, 0.1082344, 0.1330533, 0.1704996, 0.2269749, 0.3120659, 0.4401357, 0.6327154, 1.357276", \
            "0.06227758, 0.06984275, 0.08175983, 0.1088952, 0.1335613, 0.1708321, 0.2271476, 0.3121329, 0.4401514, 0.6327185, 1.357286", \
            "0.06329818, 0.07083095, 0.0826925, 0.1097128, 0.1342436, 0.1713558, 0.2275078, 0.312337, 0.4402203, 0.6327268, 1.357282", \
            "0.06474622, 0.07222208, 0.08398894, 0.110775, 0.1351578, 0.1721145, 0.2280464, 0.3126607, 0.4404184, 0.6328282, 1.357286", \
            "0.06687043, 0.0742688, 0.08590869, 0.1124016, 0.1365381, 0.1731671, 0.2287975, 0.3131774, 0.4406924, 0.6329885, 1.357287", \
            "0.07005739, 0.07734488, 0.08880857, 0.1148992, 0.1386917, 0.1748718, 0.2299977, 0.3138873, 0.4411288, 0.6332124, 1.357437", \
            "0.07470521, 0.08185102, 0.09308911, 0.1186564, 0.1419882, 0.1775488, 0.2319408, 0.3151053, 0.4417398, 0.6335444, 1.357577");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.03607451, 0.03838232, 0.04183407, 0.04916791, 0.0554714, 0.06463042, 0.07803847, 0.09783774, 0.1274326, 0.1721472, 0.3441451", \
            "0.03607268, 0.03838069, 0.04183221, 0.04916662, 0.05546805, 0.06463307, 0.07803051, 0.09783972, 0.1274414, 0.1721575, 0.3441538", \
            "0.03607654, 0.03838512, 0.04183647, 0.04917281, 0.05547161, 0.06463525, 0.07803381, 0.09784365, 0.1274436, 0.1721518, 0.3441652", \
            "0.03609792, 0.0384059, 0.04185779, 0.04919158, 0.05549113, 0.0646496, 0.07805205, 0.09785108, 0.1274347, 0.1721608, 0.3441341", \
            "0.03617595, 0.03848499, 0.04193518, 0.04926502, 0.05555589, 0.06470436, 0.0780988, 0.09788608, 0.1274661, 0.1721636, 0.3441817", \
            "0.03712689, 0.03940748, 0.04281736, 0.0500673, 0.056293, 0.06535851, 0.07865176, 0.0983313, 0.1277977, 0.1723896, 0.3442552", \
            "0.04032312, 0.04261836, 0.04602271, 0.05318543, 0.0592817, 0.06812243, 0.08108348, 0.100332, 0.1292996, 0.1734169, 0.3445301", \
            "0.04465932, 0.04702024, 0.05049258, 0.05772405, 0.06384465, 0.07267326, 0.08554972, 0.1045892, 0.1331208, 0.1765144, 0.3457608", \
            "0.05034899, 0.05282478, 0.05642873, 0.06380791, 0.06995958, 0.07875285, 0.09147907, 0.1102215, 0.1383311, 0.1811383, 0.3485166", \
            "0.0575085, 0.06017453, 0.06401089, 0.07171164, 0.07799886, 0.08683789, 0.09945209, 0.1178642, 0.1453692, 0.1872703, 0.3524039", \
            "0.06596878, 0.06889188, 0.07306169, 0.08129867, 0.08788485, 0.09695198, 0.1096116, 0.1277664, 0.1546314, 0.1954736, 0.3573963");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.05428549, 0.06075637, 0.07058769, 0.09199132, 0.1108035, 0.1386515, 0.1800479, 0.241829, 0.334304, 0.4730329, 0.9943392", \
            "0.05739176, 0.06375406, 0.07356093, 0.095192, 0.1142858, 0.1425138, 0.1843336, 0.2465199, 0.3393483, 0.4783313, 0.9999215", \
            "0.065095, 0.07124916, 0.08082587, 0.1022123, 0.1212689, 0.1495783, 0.1916065, 0.2540885, 0.347239, 0.4865214, 1.008503", \
            "0.08203754, 0.08784736, 0.09704463, 0.1179164, 0.1367128, 0.1648281, 0.2067956, 0.2693831, 0.3627784, 0.5023796, 1.024967", \
            "0.1108184, 0.118402, 0.1292451, 0.1503357, 0.1685889, 0.1962438, 0.2378296, 0.3001657, 0.3934969, 0.5332264, 1.0564", \
            "0.1493562, 0.1598413, 0.1747957, 0.2040431, 0.226859, 0.2570735, 0.2979262, 0.3596358, 0.4524733, 0.5918902, 1.115119", \
            "0.1740501, 0.1863844, 0.2039997, 0.2384637, 0.2653088, 0.3007396, 0.3467735, 0.4082545, 0.5006619, 0.6397136, 1.162561", \
            "0.20296, 0.2173539, 0.2379739, 0.2784406, 0.3100005, 0.3516234, 0.4055416, 0.474501, 0.5666352, 0.7051756, 1.22727", \
            "0.2378318, 0.2544966, 0.2784757, 0.3257945, 0.362844, 0.4117865, 0.4751754, 0.5560184, 0.6581532, 0.7961044, 1.317001", \
            "0.2806366, 0.2997733, 0.3274349, 0.3823995, 0.4257022, 0.4831312, 0.5576968, 0.6528124, 0.772632, 0.9226211, 1.44175", \
            "0.3325853, 0.3543387, 0.3859027, 0.449035, 0.4991216, 0.5659186, 0.6530708, 0.7645756, 0.9050797, 1.080449, 1.610398");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.01782594, 0.01927265, 0.02143485, 0.02607258, 0.03012523, 0.03611365, 0.04500719, 0.0582814, 0.07814612, 0.1079482, 0.2199393", \
            "0.02376379, 0.02524334, 0.02745799, 0.0322011, 0.03631966, 0.04237544, 0.05133434, 0.06466268, 0.08457121, 0.1144007, 0.2263335", \
            "0.03074228, 0.03277196, 0.03561354, 0.04102822, 0.04521081, 0.05130849, 0.06031364, 0.07369012, 0.09364432, 0.1235066, 0.2355066", \
            "0.03907496, 0.04195908, 0.04600907, 0.05374921, 0.05965157, 0.06732495, 0.07713736, 0.09054325, 0.1105298, 0.1404247, 0.2525116", \
            "0.04847119, 0.05259468, 0.05840125, 0.0695276, 0.07801427, 0.0890129, 0.1030084, 0.1206002, 0.14255, 0.1724392, 0.2845355", \
            "0.05731912, 0.06320369, 0.07149844, 0.08741893, 0.09957873, 0.1153369, 0.1353495, 0.1603658, 0.1913226, 0.2294497, 0.3438502", \
            "0.06059624, 0.06765518, 0.0776054, 0.09670307, 0.1112913, 0.1301988, 0.1542044, 0.1841791, 0.221177, 0.2665597, 0.3914829", \
            "0.06200712, 0.07046691, 0.0823909, 0.1052728, 0.1227484, 0.1453958, 0.1741427, 0.2100142, 0.2542184, 0.3082804, 0.4545841", \
            "0.06033457, 0.07048258, 0.08479127, 0.1122561, 0.1332282, 0.1604001, 0.1948789, 0.2378795, 0.2908111, 0.3554032, 0.5292291", \
            "0.05370577, 0.06587443, 0.08304808, 0.1160426, 0.1412496, 0.1739086, 0.2153393, 0.2669833, 0.3304972, 0.4078884, 0.6152107", \
            "0.03990459, 0.05440391, 0.07489716, 0.1143392, 0.1445109, 0.1836277, 0.2332616, 0.2951176, 0.3711411, 0.463667, 0.7106793");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.05725593, 0.06530961, 0.07788351, 0.1061366, 0.1315092, 0.1695089, 0.2264518, 0.3118632, 0.4400824, 0.6327087, 1.357281", \
            "0.05692042, 0.06502677, 0.07766537, 0.1060091, 0.1314255, 0.1694621, 0.2264312, 0.3118556, 0.4400826, 0.6327046, 1.357285", \
            "0.05633956, 0.06454231, 0.07729889, 0.1057989, 0.1312881, 0.1693827, 0.2263919, 0.3118423, 0.4400788, 0.6327081, 1.357282", \
            "0.05909123, 0.06617351, 0.07769469, 0.1050598, 0.1308465, 0.1691588, 0.2262904, 0.3118042, 0.4400713, 0.6327067, 1.357285", \
            "0.0745898, 0.08006715, 0.08936891, 0.1123558, 0.1346549, 0.1699511, 0.2257055, 0.3116472, 0.440033, 0.6327037, 1.357286", \
            "0.09683605, 0.1052981, 0.1176183, 0.1408946, 0.1589704, 0.1885067, 0.2366913, 0.3147234, 0.4396041, 0.6326603, 1.357285", \
            "0.1123323, 0.1217068, 0.1352468, 0.1623678, 0.1842035, 0.2111415, 0.2547811, 0.3267109, 0.4440262, 0.6324423, 1.357282", \
            "0.13147, 0.1421343, 0.1574319, 0.1877136, 0.2117441, 0.244257, 0.2858228, 0.3511643, 0.4596175, 0.6371226, 1.357275", \
            "0.1547375, 0.16709, 0.1847449, 0.2194027, 0.2465927, 0.2828976, 0.3311002, 0.3936833, 0.49237, 0.656892, 1.357255", \
            "0.1828141, 0.1971783, 0.2177467, 0.2580557, 0.2894813, 0.3310496, 0.3854228, 0.4565285, 0.5500738, 0.7000435, 1.360499", \
            "0.2160654, 0.2325906, 0.2563925, 0.3033059, 0.3399216, 0.388169, 0.45069, 0.5311286, 0.6352553, 0.7752613, 1.387819");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.01008023, 0.01174364, 0.01437872, 0.020386, 0.02582801, 0.03403062, 0.04636934, 0.0649201, 0.09280825, 0.1347343, 0.2925687", \
            "0.01069037, 0.012156, 0.01457683, 0.02040986, 0.02583757, 0.03403211, 0.04636414, 0.0649196, 0.09281389, 0.1347487, 0.2925697", \
            "0.01473204, 0.01609745, 0.01795767, 0.022652, 0.02730625, 0.03472533, 0.04647223, 0.06490533, 0.09281267, 0.1347352, 0.2925572", \
            "0.02136889, 0.02312687, 0.02570338, 0.03095828, 0.03522256, 0.04118163, 0.05103667, 0.06721656, 0.09330609, 0.1347275, 0.2925627", \
            "0.03249307, 0.03483925, 0.038202, 0.04489274, 0.05024616, 0.05753952, 0.0673972, 0.08085004, 0.1027346, 0.1391612, 0.2925665", \
            "0.0502807, 0.05354308, 0.05814958, 0.0670881, 0.07406467, 0.08337616, 0.09572085, 0.1120501, 0.1336877, 0.1639739, 0.2985147", \
            "0.06300888, 0.06690611, 0.07238294, 0.08291243, 0.09104111, 0.1017779, 0.1158574, 0.1342785, 0.1584157, 0.1902048, 0.313011", \
            "0.07892718, 0.08359356, 0.09012874, 0.1026112, 0.112166, 0.1246753, 0.1408993, 0.1618815, 0.189066, 0.2244777, 0.3408125", \
            "0.09917184, 0.1047828, 0.1126237, 0.1275262, 0.1388599, 0.1535915, 0.172518, 0.1967177, 0.227708, 0.2676067, 0.3877819", \
            "0.1250053, 0.1317748, 0.1412245, 0.1591269, 0.172674, 0.1901827, 0.2124997, 0.2407433, 0.27649, 0.3219695, 0.4559789", \
            "0.1571302, 0.1652738, 0.1766482, 0.1981694, 0.2143993, 0.2352809, 0.2617247, 0.2949088, 0.3364623, 0.3887282, 0.5398955");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.06451184, 0.06731708, 0.07165336, 0.0813313, 0.08997981, 0.1028756, 0.1221157, 0.1508673, 0.1939151, 0.2584714, 0.5009931", \
            "0.06438306, 0.06718274, 0.07151536, 0.08119136, 0.08984034, 0.1027391, 0.1219836, 0.1507395, 0.1937894, 0.2583458, 0.5008441", \
            "0.06423024, 0.06702081, 0.07134418, 0.08100551, 0.08964672, 0.1025413, 0.1217878, 0.1505512, 0.1936099, 0.2581737, 0.5006791", \
            "0.06397822, 0.06674661, 0.07104397, 0.08066368, 0.08928194, 0.1021606, 0.1214058, 0.1501847, 0.1932704, 0.2578639, 0.5004155", \
            "0.0635349, 0.06627545, 0.0705422, 0.08011741, 0.08871208, 0.1015741, 0.1208191, 0.1496209, 0.1927513, 0.2574006, 0.5000527", \
            "0.06317774, 0.06589864, 0.07014224, 0.07967954, 0.08824988, 0.1010879, 0.1203166, 0.1491193, 0.1922745, 0.2569697, 0.4997369", \
            "0.06310557, 0.06581959, 0.07005395, 0.07957421, 0.0881324, 0.1009567, 0.1201725, 0.1489678, 0.1921255, 0.2568357, 0.4996567", \
            "0.06315747, 0.06586626, 0.07009301, 0.07959826, 0.08814514, 0.1009558, 0.1201574, 0.1489415, 0.1920961, 0.2568147, 0.499683", \
            "0.06338913, 0.06609382, 0.07031432, 0.07980658, 0.08834311, 0.1011406, 0.1203274, 0.1490978, 0.1922443, 0.2569652, 0.4998719", \
            "0.06388521, 0.06658679, 0.07080234, 0.08028371, 0.08881123, 0.1015968, 0.120769, 0.1495241, 0.1926588, 0.257376, 0.5003105", \
            "0.06474414, 0.06744351, 0.07165544, 0.08112843, 0.08964856, 0.1024239, 0.1215829, 0.150323, 0.1934436, 0.2581526, 0.5011025");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.05713838, 0.0547881, 0.05098623, 0.04217947, 0.03409779, 0.02182276, 0.003210781, -0.02495144, -0.0674785, -0.1315924, -0.3734487", \
            "0.05698908, 0.05462851, 0.05082123, 0.04201092, 0.0339284, 0.02165238, 0.003038958, -0.02512466, -0.06765287, -0.1317687, -0.3735908", \
            "0.05681999, 0.05444835, 0.05063492, 0.04182097, 0.03373798, 0.02146212, 0.002849509, -0.02531317, -0.06784089, -0.1319564, -0.3737843", \
            "0.056575, 0.05418743, 0.05036414, 0.04154412, 0.03346148, 0.02118917, 0.002582963, -0.0255715, -0.06809089, -0.1321989, -0.37402", \
            "0.05619941, 0.05379211, 0.04995442, 0.04112655, 0.03304811, 0.02078884, 0.002205072, -0.02592016, -0.06840778, -0.1324862, -0.3742629", \
            "0.05578887, 0.0533518, 0.04948997, 0.04064062, 0.032562, 0.02031712, 0.001765996, -0.02631015, -0.06873902, -0.1327575, -0.3744358", \
            "0.05576481, 0.05330371, 0.04941671, 0.0405377, 0.03244595, 0.02019461, 0.001647084, -0.02641341, -0.0688165, -0.1328043, -0.3744255", \
            "0.0559415, 0.05345253, 0.04953333, 0.04060973, 0.03249542, 0.02022556, 0.001669141, -0.02638729, -0.06877353, -0.1327354, -0.3743011", \
            "0.0563911, 0.05387111, 0.04991344, 0.04093055, 0.03278312, 0.02048178, 0.001901513, -0.02616554, -0.06854716, -0.1324916, -0.3740064", \
            "0.05721407, 0.05466094, 0.05065955, 0.04160452, 0.03341226, 0.02106601, 0.002445274, -0.02565013, -0.06804336, -0.1319829, -0.3734589", \
            "0.05850731, 0.05592005, 0.05187229, 0.04273581, 0.03448976, 0.0220854, 0.003408552, -0.02473383, -0.06715762, -0.1311087, -0.3725656");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.04951128, 0.05247044, 0.05697059, 0.06679366, 0.07545016, 0.08830236, 0.1074595, 0.1361123, 0.1790606, 0.243502, 0.4858357", \
            "0.04795627, 0.05087658, 0.05538321, 0.06534311, 0.07415165, 0.08720005, 0.1065705, 0.135425, 0.1785492, 0.2431595, 0.4857138", \
            "0.04717246, 0.05001145, 0.0544267, 0.06429314, 0.07309602, 0.08619356, 0.105672, 0.1346746, 0.1779579, 0.2427139, 0.4854891", \
            "0.0467347, 0.04949106, 0.05379688, 0.06348401, 0.07218666, 0.08520772, 0.104667, 0.1337269, 0.1771328, 0.2420447, 0.4851108", \
            "0.04674147, 0.04942112, 0.05362107, 0.06311446, 0.07168076, 0.08454626, 0.1038548, 0.1328098, 0.1761947, 0.2411761, 0.4845287", \
            "0.04738242, 0.04999202, 0.05409162, 0.06339264, 0.07181522, 0.08450179, 0.1036001, 0.1323308, 0.175516, 0.2403736, 0.4837839", \
            "0.04808629, 0.05065722, 0.05470341, 0.06390117, 0.07224498, 0.08483115, 0.1038071, 0.132396, 0.175429, 0.2401448, 0.4834149", \
            "0.04917305, 0.05169955, 0.05568449, 0.06476808, 0.0730259, 0.08550193, 0.1043419, 0.1327703, 0.1756236, 0.2401534, 0.4831442", \
            "0.05082501, 0.05329537, 0.05720518, 0.06615212, 0.07430988, 0.08665911, 0.105342, 0.1335824, 0.1762203, 0.240517, 0.4830765", \
            "0.05329535, 0.05569194, 0.0595041, 0.06827931, 0.07631469, 0.08851205, 0.107009, 0.1350257, 0.1774031, 0.2414097, 0.4833717", \
            "0.0568444, 0.05914395, 0.06282862, 0.07138376, 0.07926685, 0.09128012, 0.1095563, 0.1373101, 0.179379, 0.2430345, 0.4842268");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "-0.007362289, -0.009711903, -0.0135246, -0.02244697, -0.03065362, -0.04310809, -0.06194092, -0.09034589, -0.1331198, -0.1974646, -0.4396231", \
            "-0.008366302, -0.01061631, -0.01426588, -0.02288493, -0.03091128, -0.04318565, -0.06185029, -0.09011296, -0.1327748, -0.1970437, -0.4391624", \
            "-0.009368745, -0.01160611, -0.01520429, -0.02365686, -0.03154005, -0.04364778, -0.0621508, -0.09026534, -0.1327988, -0.1969654, -0.4389868", \
            "-0.01045009, -0.01273754, -0.01637113, -0.02478966, -0.03258581, -0.04454654, -0.06286024, -0.09078086, -0.133142, -0.1971603, -0.4389741", \
            "-0.01125497, -0.01365374, -0.01741941, -0.02599633, -0.03383214, -0.04576372, -0.06396299, -0.09169951, -0.1338481, -0.1976692, -0.4391809", \
            "-0.01126237, -0.01380811, -0.01777352, -0.02668565, -0.03471804, -0.04681802, -0.06510625, -0.09281873, -0.1348385, -0.1984702, -0.4396097", \
            "-0.01076563, -0.01339199, -0.0174717, -0.02659803, -0.03477944, -0.04704305, -0.06548046, -0.09329184, -0.135338, -0.1989294, -0.4398985", \
            "-0.009793384, -0.01250343, -0.01670284, -0.02605928, -0.03441116, -0.04687804, -0.06553063, -0.09353041, -0.1356982, -0.1993279, -0.4402005", \
            "-0.008161189, -0.01096171, -0.0152907, -0.0248987, -0.03344133, -0.04614681, -0.06507506, -0.09335576, -0.1357605, -0.1995416, -0.4404601", \
            "-0.005606119, -0.008506962, -0.01298012, -0.02286965, -0.03162727, -0.04460676, -0.06386624, -0.09251614, -0.1352835, -0.199362, -0.4405624", \
            "-0.001867786, -0.004878057, -0.009509259, -0.01971061, -0.02870921, -0.04199845, -0.06163972, -0.09073477, -0.1339799, -0.198511, -0.4403172");
        }
      }
    }
  }
}

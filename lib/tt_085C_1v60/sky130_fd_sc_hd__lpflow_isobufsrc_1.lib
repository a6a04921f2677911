/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_085C_1v60__driver") {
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
  lu_table_template ("driver_waveform_11_19") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_rise";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.00025348, 0.0005129894, 0.001204785, 0.00219092, 0.003061615, 0.003865108, 0.00535949, 0.006779271, 0.008183874, 0.009674374, 0.01146498, 0.01386511, 0.01557039, 0.0184884, 0.02308405, 0.02718513, 0.03021827, 0.04072698", \
      "0, 0.0006489087, 0.001313253, 0.00308425, 0.005608755, 0.007837733, 0.009894677, 0.01372029, 0.01735493, 0.02095072, 0.0247664, 0.02935035, 0.03549468, 0.0398602, 0.04733031, 0.05909516, 0.06959394, 0.07735877, 0.1042611", \
      "0, 0.001540492, 0.003065302, 0.006950557, 0.01222538, 0.01674557, 0.02085382, 0.02841332, 0.03556602, 0.04263941, 0.05000147, 0.05833088, 0.06875382, 0.07586, 0.08639368, 0.1082586, 0.1340935, 0.1489939, 0.1962962", \
      "0, 0.004547023, 0.008613937, 0.01791868, 0.02934954, 0.03862212, 0.04682401, 0.0616073, 0.07540832, 0.08897651, 0.1028928, 0.117934, 0.136324, 0.1485091, 0.1652756, 0.1944406, 0.2408775, 0.2769189, 0.3683725", \
      "0, 0.01289646, 0.02290822, 0.04353472, 0.06695839, 0.08524436, 0.1011317, 0.1293825, 0.1554978, 0.1810364, 0.2070883, 0.2352032, 0.2691317, 0.2912557, 0.3210072, 0.3704376, 0.4387479, 0.4999679, 0.6835816", \
      "0, 0.03358727, 0.05585644, 0.09827954, 0.14408, 0.1790409, 0.2091176, 0.2621814, 0.3109672, 0.3585373, 0.4070057, 0.4592698, 0.5221176, 0.5627005, 0.6167569, 0.7050022, 0.8212101, 0.9163217, 1.248066", \
      "0, 0.05304751, 0.08553988, 0.1456395, 0.2094098, 0.2577266, 0.2991523, 0.3720645, 0.4389743, 0.5041605, 0.5705786, 0.6421603, 0.7281523, 0.7835142, 0.8570569, 0.9765171, 1.131859, 1.255166, 1.693463", \
      "0, 0.08183236, 0.1283968, 0.2125317, 0.3006294, 0.3670208, 0.4238067, 0.5235734, 0.6150088, 0.7040356, 0.7947352, 0.892479, 1.009807, 1.085172, 1.18509, 1.346875, 1.555467, 1.717671, 2.293767", \
      "0, 0.1243103, 0.1903868, 0.3076732, 0.4292933, 0.5205657, 0.598483, 0.7352021, 0.8603825, 0.982207, 1.10631, 1.240047, 1.400483, 1.50338, 1.639586, 1.85964, 2.141665, 2.357859, 3.118319", \
      "0, 0.1857536, 0.278928, 0.4420081, 0.6098607, 0.7354532, 0.8425267, 1.030223, 1.201951, 1.369023, 1.539201, 1.722631, 1.942527, 2.083406, 2.269727, 2.570156, 2.953647, 3.244775, 4.256176", \
      "0, 0.2714686, 0.4011132, 0.6257449, 0.8556537, 1.0273, 1.17351, 1.429621, 1.663829, 1.891636, 2.123657, 2.373759, 2.67351, 2.865348, 3.118887, 3.527283, 4.047015, 4.438888, 5.784342");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_fall";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0001885557, 0.0003877048, 0.0009330155, 0.001764506, 0.002542141, 0.003288616, 0.004744809, 0.006213525, 0.007730574, 0.009322412, 0.01108355, 0.01328862, 0.01490879, 0.01747462, 0.02221128, 0.02653522, 0.02948586, 0.03898989", \
      "0, 0.0004827025, 0.0009925243, 0.00238852, 0.004517135, 0.00650788, 0.008418858, 0.01214671, 0.01590662, 0.01979027, 0.02386538, 0.02837388, 0.03401886, 0.0381665, 0.04473502, 0.05686088, 0.06793017, 0.07548379, 0.09981412", \
      "0, 0.001034904, 0.002107428, 0.005012028, 0.009353949, 0.01335166, 0.01714971, 0.02447144, 0.03175452, 0.0391943, 0.04690601, 0.05518, 0.06504971, 0.07175654, 0.08155995, 0.1044191, 0.1291341, 0.1437288, 0.1881251", \
      "0, 0.002718193, 0.005397708, 0.01223952, 0.02178886, 0.03019059, 0.03796319, 0.0525466, 0.06664302, 0.08073537, 0.09509184, 0.1101276, 0.1274632, 0.1385952, 0.1536877, 0.1799065, 0.231079, 0.2650782, 0.3502793", \
      "0, 0.007151094, 0.01370384, 0.02916591, 0.04921202, 0.06614993, 0.08149673, 0.1097626, 0.1366025, 0.1630952, 0.1898589, 0.2177093, 0.2494967, 0.2695705, 0.2962113, 0.3402086, 0.4054716, 0.4732303, 0.644624", \
      "0, 0.01825587, 0.03332703, 0.06621286, 0.1063199, 0.139238, 0.1686556, 0.2222276, 0.2725788, 0.3219306, 0.3715898, 0.4231022, 0.4816556, 0.5183687, 0.5666763, 0.6448865, 0.7492747, 0.846368, 1.165955", \
      "0, 0.02891362, 0.05135514, 0.09863964, 0.1549533, 0.200694, 0.2413796, 0.3151969, 0.3843501, 0.4519825, 0.5199496, 0.5903997, 0.6703796, 0.7204307, 0.7861272, 0.8919188, 1.030241, 1.150264, 1.573591", \
      "0, 0.04517546, 0.07800734, 0.1450677, 0.2234143, 0.2865344, 0.3424891, 0.4437186, 0.5383192, 0.6306925, 0.7234328, 0.8195141, 0.9284891, 0.9965996, 1.085842, 1.229013, 1.413767, 1.566315, 2.118853", \
      "0, 0.06989893, 0.1173995, 0.2118972, 0.3206162, 0.4076674, 0.4846274, 0.6235663, 0.7531763, 0.8795844, 1.006404, 1.137749, 1.286627, 1.379568, 1.501223, 1.695885, 1.9449, 2.143588, 2.864244", \
      "0, 0.1069942, 0.1750927, 0.3075785, 0.4582638, 0.5783644, 0.6843071, 0.8752762, 1.053184, 1.22655, 1.400389, 1.580392, 1.784307, 1.91154, 2.077916, 2.343636, 2.681526, 2.944935, 3.889621", \
      "0, 0.1602029, 0.2562373, 0.4399441, 0.6470027, 0.8114539, 0.9563105, 1.217114, 1.459854, 1.696244, 1.933194, 2.178495, 2.45631, 2.629552, 2.855958, 3.217042, 3.674359, 4.025346, 5.264855");
  }
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.01102844;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.004229361;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.01086961;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.008865202;
    }
    cell_leakage_power : 0.008748154;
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
      capacitance : 0.001315475;
      rise_capacitance : 0.00131499;
      fall_capacitance : 0.001315961;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      internal_power () {
        when : "SLEEP";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.001749865, 0.001705375, 0.001647728, 0.001572121, 0.001502081, 0.001470553, 0.001482067, 0.001521591, 0.001600715, 0.001736447, 0.001946796");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.006632336, 0.006496685, 0.006397683, 0.006323013, 0.006284407, 0.006290724, 0.006318583, 0.006370375, 0.00645655, 0.006592265, 0.006793427");
        }
      }
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002091978;
      rise_capacitance : 0.002197532;
      fall_capacitance : 0.001986425;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: rise_power 12.1 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: fall_power 12.0 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: rise_power 11.4 % against the kit at tt_100C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: fall_power 11.3 % against the kit at tt_100C_1v80 (gate 10 %) */
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.0603;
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
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.09572483, 0.1162516, 0.1396738, 0.181316, 0.2131259, 0.2557285, 0.312908, 0.389787, 0.4933024, 0.6327956, 1.074505", \
            "0.1045158, 0.1249334, 0.1483269, 0.1900285, 0.221907, 0.2645877, 0.3218497, 0.3987914, 0.5023427, 0.6418388, 1.083469", \
            "0.1136247, 0.133959, 0.1573073, 0.1990072, 0.2309182, 0.2736576, 0.3309854, 0.4080095, 0.511623, 0.6511856, 1.092946", \
            "0.1275561, 0.1477647, 0.1710311, 0.2126854, 0.244612, 0.2874068, 0.344815, 0.4219309, 0.5256479, 0.6653202, 1.107158", \
            "0.1494703, 0.1695327, 0.1926889, 0.2342479, 0.2661662, 0.3089691, 0.3664308, 0.4436426, 0.5474797, 0.6872472, 1.129253", \
            "0.1798772, 0.1998082, 0.2228008, 0.2642026, 0.2960496, 0.3388299, 0.3963051, 0.4735707, 0.5774915, 0.7173764, 1.159792", \
            "0.1988617, 0.2187781, 0.2416794, 0.2829479, 0.3147412, 0.357482, 0.4149264, 0.4921976, 0.5961375, 0.7360676, 1.178505", \
            "0.2201489, 0.240119, 0.2629267, 0.3040409, 0.335758, 0.3784222, 0.4358208, 0.5130582, 0.6169994, 0.7569407, 1.199399", \
            "0.2437379, 0.2639775, 0.2867395, 0.327645, 0.3592448, 0.4018107, 0.4591294, 0.5363065, 0.6402214, 0.7801744, 1.222814", \
            "0.2688975, 0.2898129, 0.312698, 0.3534323, 0.384882, 0.4272893, 0.4844717, 0.5615471, 0.6653931, 0.8053142, 1.247973", \
            "0.2938254, 0.3160711, 0.3394035, 0.3800829, 0.4113709, 0.4536022, 0.5106139, 0.5875214, 0.6912417, 0.8310835, 1.273667");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.1316028, 0.1412587, 0.1508216, 0.1657224, 0.1760558, 0.1890623, 0.2056011, 0.2268942, 0.2546818, 0.2913978, 0.4061862", \
            "0.1414813, 0.1511477, 0.160726, 0.175647, 0.1859914, 0.1990076, 0.2155543, 0.2368571, 0.2646507, 0.3013709, 0.4162106", \
            "0.1548742, 0.1645523, 0.1741506, 0.1891091, 0.1994755, 0.2125139, 0.2290774, 0.2503952, 0.278195, 0.3149263, 0.4297688", \
            "0.1749061, 0.1846975, 0.1944052, 0.2095125, 0.2199648, 0.2330912, 0.2497412, 0.2711297, 0.2989808, 0.335728, 0.4504984", \
            "0.2114346, 0.2214245, 0.2313201, 0.2466995, 0.2573047, 0.270581, 0.2873709, 0.3088824, 0.3368384, 0.3736663, 0.4885692", \
            "0.2704079, 0.2809901, 0.2913891, 0.3074249, 0.3184135, 0.3320921, 0.3492603, 0.3711031, 0.3993309, 0.4363786, 0.5514657", \
            "0.3109742, 0.3221013, 0.3329454, 0.3495243, 0.3608044, 0.3747833, 0.3922667, 0.4144161, 0.4429135, 0.4801331, 0.5954251", \
            "0.359459, 0.3713167, 0.38276, 0.400086, 0.41179, 0.4262088, 0.4441282, 0.4666764, 0.4954771, 0.5329288, 0.6484965", \
            "0.4176431, 0.4304735, 0.4427681, 0.4611574, 0.4734377, 0.4884432, 0.506938, 0.5300113, 0.559273, 0.5970798, 0.7129237", \
            "0.4865687, 0.500713, 0.5141896, 0.5341025, 0.5472057, 0.5630329, 0.5823164, 0.6061301, 0.6360423, 0.674346, 0.7906464", \
            "0.5660729, 0.5816262, 0.5964269, 0.6181777, 0.6323447, 0.6492626, 0.669619, 0.6944459, 0.7252582, 0.7642823, 0.8812854");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.06058361, 0.0868619, 0.1176884, 0.1736823, 0.2170102, 0.2754265, 0.3542018, 0.4604499, 0.6037701, 0.7971235, 1.409891", \
            "0.06062106, 0.08687297, 0.1176907, 0.1736821, 0.2170086, 0.2754257, 0.3542006, 0.4604492, 0.6037725, 0.7971226, 1.409885", \
            "0.0607657, 0.08697189, 0.1177493, 0.1737096, 0.2170282, 0.2754337, 0.3542029, 0.460451, 0.6037701, 0.7971127, 1.409893", \
            "0.06096727, 0.08709844, 0.1178503, 0.1738017, 0.217099, 0.2754815, 0.354236, 0.4604683, 0.6037799, 0.797116, 1.409895", \
            "0.06148527, 0.08745569, 0.1181046, 0.1739858, 0.2172586, 0.275615, 0.3543415, 0.4605454, 0.6038208, 0.7971515, 1.409889", \
            "0.06285471, 0.08824821, 0.1186296, 0.1743485, 0.2175794, 0.2759211, 0.3546138, 0.460759, 0.604008, 0.7972649, 1.409937", \
            "0.0641854, 0.08906916, 0.1191349, 0.1746286, 0.2178037, 0.2761286, 0.3548098, 0.4609516, 0.6041666, 0.7973962, 1.409987", \
            "0.06625748, 0.09035799, 0.1199267, 0.1750311, 0.2181088, 0.2763806, 0.3550449, 0.4611797, 0.6043827, 0.7975933, 1.410121", \
            "0.06981573, 0.09268622, 0.1213427, 0.1757066, 0.2185546, 0.2767017, 0.3553182, 0.4614442, 0.6046386, 0.797833, 1.410297", \
            "0.07510636, 0.09662754, 0.123955, 0.1769844, 0.2193663, 0.2772186, 0.3556874, 0.461749, 0.604927, 0.7981271, 1.410538", \
            "0.08223295, 0.1025998, 0.1283037, 0.1793225, 0.2208725, 0.2781206, 0.3562587, 0.4621859, 0.6052971, 0.7984483, 1.410829");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.03038127, 0.03732899, 0.04498802, 0.05830402, 0.06837058, 0.08183887, 0.09999442, 0.1246828, 0.1584814, 0.2047434, 0.3544848", \
            "0.03040436, 0.03735231, 0.04500683, 0.05831728, 0.06837559, 0.08183935, 0.1000045, 0.1247057, 0.1584589, 0.2047863, 0.3544727", \
            "0.03066825, 0.03758194, 0.04519925, 0.05845681, 0.06849039, 0.08192977, 0.1000643, 0.1247525, 0.1585211, 0.2048047, 0.3544866", \
            "0.03148076, 0.03837748, 0.04596822, 0.05916238, 0.06915043, 0.08253585, 0.1005917, 0.1251701, 0.1588506, 0.2050431, 0.3545608", \
            "0.03286684, 0.03976086, 0.04731127, 0.06039594, 0.07030183, 0.08356815, 0.1015103, 0.1259559, 0.1594744, 0.2055137, 0.3548364", \
            "0.03658145, 0.04339653, 0.05083228, 0.06372197, 0.07344973, 0.08649427, 0.1041551, 0.1282757, 0.1613638, 0.2070278, 0.3555123", \
            "0.03978438, 0.04656659, 0.05388277, 0.06654889, 0.07614898, 0.08904128, 0.106496, 0.1303673, 0.1631525, 0.2084655, 0.3563857", \
            "0.0440257, 0.05081208, 0.05804987, 0.07051473, 0.07994708, 0.09261813, 0.1097874, 0.1332481, 0.1656567, 0.2104927, 0.3575075", \
            "0.04969293, 0.05660656, 0.06381099, 0.07603489, 0.08525556, 0.0975991, 0.1143887, 0.1373918, 0.1692062, 0.2133621, 0.3592327", \
            "0.05710373, 0.06438141, 0.07172858, 0.08378237, 0.09272876, 0.1046754, 0.1209074, 0.1432558, 0.1742663, 0.2174907, 0.3615196", \
            "0.06539225, 0.07321283, 0.08095779, 0.0932297, 0.1020841, 0.113761, 0.1295107, 0.1511186, 0.181164, 0.2232841, 0.3649216");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.07666704, 0.09643356, 0.1191271, 0.1598904, 0.1912752, 0.2334968, 0.2903543, 0.3669737, 0.4702689, 0.6095761, 1.050966", \
            "0.0843383, 0.1042724, 0.1271817, 0.1682603, 0.1998189, 0.2422093, 0.299223, 0.3759801, 0.4793928, 0.618794, 1.060317", \
            "0.09350613, 0.1138668, 0.1370413, 0.178354, 0.2100213, 0.252547, 0.3097045, 0.3866071, 0.4901478, 0.6296663, 1.071376", \
            "0.1077778, 0.1286279, 0.1524004, 0.1944155, 0.2264212, 0.2692491, 0.3265384, 0.4035791, 0.5072796, 0.6469608, 1.08893", \
            "0.1319389, 0.1547791, 0.1800144, 0.2234545, 0.2561732, 0.2995682, 0.357505, 0.43512, 0.5390942, 0.6789325, 1.121256", \
            "0.1675329, 0.1949145, 0.2238324, 0.271972, 0.3071544, 0.3527847, 0.4126646, 0.4916018, 0.5967156, 0.7375791, 1.180572", \
            "0.1904235, 0.2217975, 0.2539734, 0.3062849, 0.3437552, 0.391815, 0.4540367, 0.5350816, 0.6417558, 0.7835002, 1.228013", \
            "0.2162098, 0.2528367, 0.289781, 0.3479267, 0.3886715, 0.440293, 0.5059524, 0.5906235, 0.7003355, 0.8444973, 1.29173", \
            "0.2455493, 0.2887834, 0.3318674, 0.3985193, 0.4439214, 0.5005192, 0.5714074, 0.6611159, 0.7761552, 0.9247645, 1.37761", \
            "0.2788114, 0.3305132, 0.3811912, 0.4586988, 0.5109136, 0.5745121, 0.6527461, 0.7500071, 0.8724596, 1.028635, 1.493379", \
            "0.3171421, 0.377935, 0.4377972, 0.528122, 0.5884964, 0.6616146, 0.7499652, 0.8574594, 0.9903567, 1.156979, 1.640985");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.02570222, 0.03118256, 0.0373094, 0.04814169, 0.05638587, 0.06739873, 0.0821422, 0.1019223, 0.1285044, 0.1642738, 0.2773738", \
            "0.03399224, 0.04011115, 0.04671405, 0.05787795, 0.06624163, 0.07734625, 0.09209407, 0.1118639, 0.1384389, 0.1742054, 0.2872982", \
            "0.04190596, 0.04867852, 0.05606795, 0.06844887, 0.07749845, 0.08926547, 0.1045491, 0.1246747, 0.1514358, 0.1871821, 0.3002531", \
            "0.05406623, 0.06209976, 0.07055232, 0.08432755, 0.09425012, 0.1068813, 0.123167, 0.1444223, 0.1721144, 0.208687, 0.3223037", \
            "0.07157347, 0.08206252, 0.09274641, 0.1097805, 0.1216148, 0.1364462, 0.1549986, 0.1785304, 0.2083029, 0.2468384, 0.3631843", \
            "0.09417572, 0.108196, 0.1226433, 0.145311, 0.1606698, 0.1794197, 0.2024419, 0.2307091, 0.2655951, 0.3092613, 0.4344984", \
            "0.1076237, 0.1242202, 0.1410276, 0.1674006, 0.1853736, 0.2072152, 0.2335198, 0.2655171, 0.3044605, 0.3523329, 0.4863319", \
            "0.1218931, 0.1415439, 0.1614923, 0.1923046, 0.2131731, 0.238653, 0.2694081, 0.306175, 0.3503649, 0.4038533, 0.5501467", \
            "0.1369078, 0.160153, 0.18383, 0.2204825, 0.2450504, 0.274659, 0.3105131, 0.3535483, 0.4047178, 0.465614, 0.6284019", \
            "0.1521629, 0.1796463, 0.2077024, 0.251292, 0.2805701, 0.3157913, 0.3577348, 0.4078776, 0.4677824, 0.5387166, 0.7230882", \
            "0.1660237, 0.1987223, 0.2319033, 0.2834049, 0.3181126, 0.3599372, 0.409798, 0.4686915, 0.5382384, 0.6209681, 0.8333762");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.0605551, 0.08686129, 0.1176897, 0.1736824, 0.2170107, 0.2754237, 0.3542004, 0.460449, 0.6037677, 0.7971243, 1.409899", \
            "0.06102487, 0.08710794, 0.1177868, 0.1736919, 0.2170102, 0.2754262, 0.3541987, 0.4604466, 0.6037735, 0.7971177, 1.409899", \
            "0.06324318, 0.0888936, 0.1190483, 0.1743123, 0.2173702, 0.2755781, 0.3542131, 0.4604521, 0.6037732, 0.7971237, 1.40989", \
            "0.0661134, 0.09181774, 0.1218326, 0.1767799, 0.2193872, 0.2770555, 0.3551866, 0.4609418, 0.603912, 0.797117, 1.409899", \
            "0.07395109, 0.09913253, 0.1286978, 0.1823999, 0.2243685, 0.2812857, 0.3585223, 0.4633214, 0.6055421, 0.7980581, 1.409891", \
            "0.09075572, 0.1163, 0.1455665, 0.1981918, 0.2390089, 0.2942423, 0.369436, 0.4722673, 0.6119462, 0.8023204, 1.411424", \
            "0.1049038, 0.131025, 0.1605288, 0.2128749, 0.2531222, 0.3077789, 0.3817095, 0.4825867, 0.6207007, 0.8087217, 1.413867", \
            "0.1242112, 0.1511262, 0.1811644, 0.2338165, 0.2738523, 0.3278122, 0.4008266, 0.5000248, 0.6354586, 0.8210871, 1.419868", \
            "0.1497239, 0.1785088, 0.2095818, 0.2631347, 0.3035633, 0.357135, 0.4294544, 0.5271127, 0.6603869, 0.8422956, 1.432919", \
            "0.1828857, 0.2139482, 0.2474586, 0.3032032, 0.3443714, 0.3986366, 0.4707391, 0.5676522, 0.6986334, 0.8777399, 1.457991", \
            "0.2232396, 0.2574467, 0.2940526, 0.3544984, 0.3976595, 0.4534313, 0.5265676, 0.6238488, 0.7539352, 0.9299636, 1.499731");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.01912063, 0.02543271, 0.03289615, 0.04650123, 0.05704654, 0.07130948, 0.09057925, 0.1165973, 0.1517355, 0.1991536, 0.3495001", \
            "0.0222794, 0.02846717, 0.0355576, 0.04848694, 0.05853511, 0.07232226, 0.09116245, 0.1169005, 0.1518249, 0.1991636, 0.3494997", \
            "0.02516101, 0.03189771, 0.03943878, 0.05276181, 0.06286847, 0.07642811, 0.09473302, 0.1196116, 0.1536523, 0.2001609, 0.3495937", \
            "0.03106962, 0.0379187, 0.04553179, 0.05886471, 0.06897522, 0.08261365, 0.1008158, 0.125488, 0.158983, 0.2045649, 0.35152", \
            "0.04219498, 0.05014622, 0.05862146, 0.07274874, 0.08310218, 0.09678373, 0.1147677, 0.1389161, 0.1713184, 0.2154719, 0.3587471", \
            "0.06002628, 0.0702668, 0.08066261, 0.09711291, 0.1087844, 0.1237026, 0.1426625, 0.1673747, 0.1997478, 0.2430839, 0.3805458", \
            "0.07278621, 0.08446399, 0.09638629, 0.1149971, 0.1276995, 0.1437337, 0.1640017, 0.1898377, 0.2230647, 0.2666472, 0.4028576", \
            "0.08868449, 0.1023172, 0.11583, 0.1371134, 0.1515852, 0.169206, 0.1910925, 0.2186047, 0.2536862, 0.2984235, 0.4351982", \
            "0.1086577, 0.1248744, 0.1407279, 0.1648182, 0.1813505, 0.2015355, 0.2259704, 0.2557952, 0.2931541, 0.340687, 0.4803008", \
            "0.1339145, 0.1532504, 0.1721058, 0.2003438, 0.2189663, 0.2418855, 0.2698653, 0.3035911, 0.3442909, 0.3950478, 0.5409819", \
            "0.1651889, 0.1881466, 0.2105183, 0.2439346, 0.2658396, 0.2918812, 0.3233046, 0.361745, 0.4079825, 0.4634238, 0.6190316");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.00710535, 0.008707475, 0.01054367, 0.01381576, 0.01631816, 0.0196719, 0.02417501, 0.0302311, 0.03838597, 0.04937637, 0.08418155", \
            "0.007018044, 0.008612063, 0.01044703, 0.01372582, 0.01623455, 0.01959529, 0.02410543, 0.03016675, 0.03832635, 0.0493204, 0.08412965", \
            "0.006929027, 0.008515179, 0.01034597, 0.01362522, 0.0161377, 0.01950385, 0.02402022, 0.0300888, 0.03825376, 0.04925132, 0.08406601", \
            "0.006808288, 0.008382671, 0.01020567, 0.01348062, 0.0159942, 0.01936483, 0.02388858, 0.02996659, 0.03814142, 0.04914844, 0.08397371", \
            "0.006682529, 0.008242876, 0.01005588, 0.01332242, 0.01583434, 0.01920622, 0.02373459, 0.02982031, 0.03800559, 0.049024, 0.08387055", \
            "0.006601463, 0.008146338, 0.00994742, 0.01320148, 0.01570856, 0.01907763, 0.02360625, 0.02969554, 0.03788773, 0.04891574, 0.08378602", \
            "0.006591922, 0.008128226, 0.009922535, 0.01316904, 0.01567266, 0.01903901, 0.02356602, 0.02965544, 0.03784935, 0.04888078, 0.08376055", \
            "0.006615672, 0.008143094, 0.009930222, 0.01316834, 0.01566782, 0.01903056, 0.02355491, 0.02964308, 0.03783741, 0.04887112, 0.0837596", \
            "0.006685099, 0.008203136, 0.009982461, 0.01321115, 0.01570576, 0.01906401, 0.0235846, 0.02967022, 0.03786367, 0.04889831, 0.08379388", \
            "0.006818754, 0.008326748, 0.01009753, 0.01331566, 0.01580468, 0.01915748, 0.02367321, 0.02975497, 0.03794605, 0.04898009, 0.08388013", \
            "0.007037079, 0.008534623, 0.01029632, 0.01350296, 0.01598572, 0.01933227, 0.0238421, 0.02991879, 0.03810598, 0.04913776, 0.08403871");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.008870959, 0.007552664, 0.005943544, 0.002918129, 0.0005290446, -0.002724317, -0.007143634, -0.01313192, -0.02123315, -0.03218146, -0.06692936", \
            "0.008739009, 0.007419596, 0.005810985, 0.002788529, 0.0004020654, -0.002849008, -0.007265599, -0.01325172, -0.02135113, -0.03229796, -0.06704491", \
            "0.008612422, 0.007287747, 0.005678693, 0.002660039, 0.0002768521, -0.002970677, -0.007383464, -0.01336584, -0.02146214, -0.032406, -0.06714881", \
            "0.008501276, 0.007168065, 0.005555872, 0.002538662, 0.0001584205, -0.003085181, -0.007493771, -0.01347212, -0.02156486, -0.03250581, -0.06724323", \
            "0.008397263, 0.007049454, 0.005430854, 0.002415188, 3.973215e-05, -0.003196634, -0.007596733, -0.0135666, -0.02165121, -0.03258544, -0.06731276", \
            "0.008330068, 0.006959544, 0.005327978, 0.002307516, -6.477063e-05, -0.00329399, -0.007683876, -0.01364178, -0.02171459, -0.03263802, -0.06734757", \
            "0.008324928, 0.006939673, 0.005298381, 0.002271338, -0.0001013022, -0.003328374, -0.007713868, -0.01366572, -0.02173178, -0.03264834, -0.06734653", \
            "0.008351726, 0.006949879, 0.005296828, 0.002260055, -0.0001148572, -0.003341685, -0.00772424, -0.013671, -0.0217305, -0.03264031, -0.06732607", \
            "0.008426192, 0.007005355, 0.005338154, 0.002287825, -9.170228e-05, -0.003320629, -0.007702455, -0.0136458, -0.02169997, -0.03260313, -0.06727617", \
            "0.00856501, 0.007122776, 0.005439218, 0.002371884, -1.454123e-05, -0.003248123, -0.007631735, -0.01357384, -0.02162416, -0.03252188, -0.06718225", \
            "0.008784486, 0.00731888, 0.005617155, 0.002530005, 0.0001347433, -0.003105799, -0.007493681, -0.01343701, -0.02148559, -0.03237921, -0.06702813");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.009011578, 0.01055845, 0.0123422, 0.01555071, 0.01802237, 0.0213492, 0.02582929, 0.03186744, 0.04000865, 0.05098912, 0.08578151", \
            "0.00885744, 0.01041386, 0.0122134, 0.01544738, 0.01793436, 0.02127592, 0.02577048, 0.0318216, 0.0399734, 0.05096242, 0.08576638", \
            "0.008762356, 0.01030605, 0.01210281, 0.01534372, 0.0178384, 0.02118956, 0.02569544, 0.03175825, 0.03992171, 0.05092119, 0.08574219", \
            "0.008692167, 0.01021944, 0.01200351, 0.01523391, 0.01772739, 0.02108131, 0.02559341, 0.03166555, 0.03984035, 0.05085187, 0.08569575", \
            "0.008639303, 0.01015581, 0.011929, 0.01514481, 0.01763029, 0.02097787, 0.02548657, 0.03155932, 0.03973911, 0.05075892, 0.08562489", \
            "0.008596506, 0.01010652, 0.01187283, 0.01507768, 0.01755597, 0.02089541, 0.02539586, 0.03146141, 0.03963657, 0.05065624, 0.08553452", \
            "0.008582465, 0.0100887, 0.01185173, 0.01505188, 0.01752696, 0.02086277, 0.02535892, 0.03141985, 0.03959052, 0.05060666, 0.08548342", \
            "0.00858554, 0.01008483, 0.01184276, 0.01503665, 0.01750818, 0.02083986, 0.02533148, 0.03138744, 0.03955287, 0.05056378, 0.08543413", \
            "0.008629277, 0.01011442, 0.0118622, 0.01504472, 0.01751025, 0.02083574, 0.02532099, 0.03137026, 0.03952881, 0.05053301, 0.08539151", \
            "0.008760153, 0.01021812, 0.01194562, 0.01510529, 0.01755911, 0.02087295, 0.02534668, 0.03138474, 0.03953236, 0.05052581, 0.08536483", \
            "0.009044668, 0.01045773, 0.01214973, 0.01526777, 0.01769976, 0.0209918, 0.02544423, 0.03146176, 0.03958985, 0.05056489, 0.085371");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.00165694, 0.003016305, 0.005490902, 0.007408459, 0.009995674, 0.01348641, 0.01819619, 0.02455075, 0.03312447, 0.0603");
          values ( \
            "0.000408333, -0.00104466, -0.002764688, -0.005909845, -0.008352776, -0.01165222, -0.01610817, -0.0221248, -0.03024699, -0.04121006, -0.07597345", \
            "0.0002942781, -0.00114564, -0.00285617, -0.005990743, -0.008429467, -0.01172592, -0.01617931, -0.02219509, -0.03031609, -0.04127793, -0.07603931", \
            "0.0001880558, -0.001238928, -0.00293765, -0.006058305, -0.008489534, -0.0117791, -0.01622654, -0.02223689, -0.03035387, -0.04131381, -0.07607191", \
            "7.012353e-05, -0.001349287, -0.003037687, -0.006142897, -0.008564951, -0.0118447, -0.01628302, -0.02228401, -0.03039324, -0.04134645, -0.07609641", \
            "-2.461896e-05, -0.00145002, -0.003138487, -0.006236919, -0.008652349, -0.01192392, -0.0163527, -0.02234402, -0.03044352, -0.04138735, -0.07612179", \
            "-4.381901e-05, -0.001491079, -0.003194727, -0.006306141, -0.008724898, -0.01199672, -0.01642243, -0.02240822, -0.03050042, -0.04143623, -0.07615512", \
            "-7.521658e-07, -0.001464229, -0.003181829, -0.006309358, -0.00873573, -0.01201385, -0.016444, -0.02243171, -0.03052401, -0.04145825, -0.07617183", \
            "9.668567e-05, -0.001386011, -0.003121292, -0.006271733, -0.008710274, -0.01200002, -0.01644032, -0.02243589, -0.03053343, -0.04147012, -0.07618359", \
            "0.0002728667, -0.001232732, -0.00298994, -0.006170669, -0.008626742, -0.01193442, -0.01639203, -0.02240311, -0.03051329, -0.0414594, -0.07618273", \
            "0.0005627266, -0.0009700222, -0.002754051, -0.005973435, -0.008452972, -0.01178603, -0.01626968, -0.02230603, -0.03043914, -0.04140475, -0.07615487", \
            "0.001002276, -0.0005614846, -0.002376997, -0.005643375, -0.008152469, -0.01151858, -0.01603767, -0.02211023, -0.03027859, -0.04127659, -0.07607775");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_085C_1v60__driver") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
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
      capacitance : 0.004073764;
      rise_capacitance : 0.004269296;
      fall_capacitance : 0.003878233;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of A: rise_power 23.8 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of A: rise_power 18.2 % against the kit at tt_100C_1v80 (gate 10 %) */
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01433251;
      rise_capacitance : 0.01461594;
      fall_capacitance : 0.01404908;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 29.9 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 15.6 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 31.0 % against the kit at tt_100C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 20.4 % against the kit at tt_100C_1v80 (gate 10 %) */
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
            "0.1538743, 0.1603356, 0.1701975, 0.1917675, 0.210744, 0.2387996, 0.2804267, 0.3424421, 0.4351483, 0.574065, 1.095613", \
            "0.1635609, 0.1700076, 0.1798481, 0.2013841, 0.220348, 0.2484028, 0.2900424, 0.3520819, 0.4448119, 0.5837543, 1.105351", \
            "0.1749844, 0.1814224, 0.1912494, 0.2127616, 0.2317162, 0.2597733, 0.3014328, 0.3635071, 0.4562774, 0.595252, 1.11687", \
            "0.1920452, 0.1984813, 0.2083015, 0.2297921, 0.2487305, 0.2767781, 0.3184484, 0.3805563, 0.4733801, 0.6124094, 1.134096", \
            "0.220732, 0.227182, 0.2370128, 0.2585029, 0.2774348, 0.3054709, 0.3471398, 0.4092773, 0.5021688, 0.64129, 1.163155", \
            "0.2627754, 0.2692961, 0.279209, 0.3008004, 0.3197662, 0.3478192, 0.3894987, 0.4516525, 0.5445985, 0.6838022, 1.20588", \
            "0.2900036, 0.2965963, 0.3065958, 0.3283082, 0.3473303, 0.3754227, 0.4171098, 0.4792682, 0.5722296, 0.7114728, 1.233669", \
            "0.3209873, 0.3276914, 0.3378278, 0.3597371, 0.378856, 0.4070166, 0.448733, 0.5108965, 0.6038561, 0.7431261, 1.265427", \
            "0.3564084, 0.3632688, 0.3736036, 0.395815, 0.4150938, 0.4433813, 0.4851635, 0.5473353, 0.64029, 0.7795671, 1.301951", \
            "0.3966065, 0.4036901, 0.4143081, 0.4369569, 0.4564776, 0.4849697, 0.5268789, 0.5890872, 0.6820298, 0.8212957, 1.343713", \
            "0.43979, 0.447214, 0.458268, 0.4816036, 0.5015154, 0.5303523, 0.572489, 0.6347776, 0.7277084, 0.8669497, 1.389397");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.1558912, 0.1585482, 0.1624503, 0.1704441, 0.1769894, 0.186041, 0.1984811, 0.2155928, 0.2393247, 0.2727436, 0.3909982", \
            "0.1662451, 0.1689032, 0.1728082, 0.1808062, 0.1873532, 0.1964056, 0.2088479, 0.2259609, 0.2496907, 0.2831097, 0.4013589", \
            "0.1798366, 0.1824993, 0.1864107, 0.1944204, 0.2009774, 0.2100412, 0.222495, 0.239618, 0.2633572, 0.2967797, 0.4150392", \
            "0.2001494, 0.2028375, 0.2067838, 0.2148642, 0.2214726, 0.230601, 0.2431287, 0.2603289, 0.2841419, 0.3176119, 0.435878", \
            "0.236444, 0.2391794, 0.2431937, 0.2514004, 0.258101, 0.2673409, 0.2799976, 0.2973366, 0.3212875, 0.354885, 0.4733444", \
            "0.2958057, 0.2986679, 0.302863, 0.3114161, 0.3183786, 0.3279449, 0.3409766, 0.3587156, 0.3830605, 0.417015, 0.5358764", \
            "0.3368018, 0.3397762, 0.3441286, 0.3529786, 0.360159, 0.3699981, 0.3833631, 0.4014841, 0.4262247, 0.4605379, 0.5798185", \
            "0.3856866, 0.3888222, 0.393407, 0.4027032, 0.4102153, 0.4204639, 0.4343071, 0.4529571, 0.4782231, 0.5130024, 0.6329484", \
            "0.4440926, 0.4474552, 0.4523661, 0.4622922, 0.4702721, 0.4810955, 0.4956074, 0.5149869, 0.541003, 0.5764927, 0.6973327", \
            "0.5127747, 0.5164479, 0.5218026, 0.5326041, 0.5412497, 0.5529025, 0.5683809, 0.5888102, 0.6159045, 0.6524062, 0.7746135", \
            "0.5905001, 0.5945282, 0.6004011, 0.6122397, 0.6217036, 0.6344202, 0.6512058, 0.6731091, 0.7017244, 0.7396598, 0.8638608");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.06107872, 0.06873055, 0.08077581, 0.1081545, 0.1329909, 0.1704592, 0.2269525, 0.3120578, 0.4401345, 0.632716, 1.357283", \
            "0.06108858, 0.06874036, 0.08078612, 0.1081638, 0.1329982, 0.1704637, 0.2269541, 0.3120605, 0.4401347, 0.6327124, 1.357283", \
            "0.06117239, 0.06881822, 0.08085381, 0.1082136, 0.1330354, 0.1704871, 0.2269673, 0.3120647, 0.4401358, 0.6327118, 1.357285", \
            "0.06135454, 0.06899097, 0.08101216, 0.1083422, 0.133142, 0.1705632, 0.2270151, 0.3120898, 0.4401454, 0.632718, 1.357284", \
            "0.06178916, 0.06940529, 0.08139194, 0.1086444, 0.1333872, 0.170746, 0.2271349, 0.3121557, 0.4401746, 0.6327331, 1.357285", \
            "0.06279883, 0.0703655, 0.08227698, 0.1093782, 0.1339986, 0.1712079, 0.2274495, 0.3123466, 0.4402832, 0.6327899, 1.357298", \
            "0.06369753, 0.07122605, 0.08307621, 0.110038, 0.1345454, 0.1716297, 0.2277414, 0.3125263, 0.4403838, 0.6328522, 1.357321", \
            "0.06503847, 0.0725132, 0.08427539, 0.1110364, 0.1353847, 0.1722802, 0.2281818, 0.3127944, 0.440527, 0.6329369, 1.357358", \
            "0.06694474, 0.07435682, 0.08601355, 0.112524, 0.1366598, 0.1732785, 0.22888, 0.3132108, 0.440751, 0.6330615, 1.357425", \
            "0.06973574, 0.07704743, 0.08854633, 0.1147078, 0.1385494, 0.1747863, 0.2299567, 0.3138755, 0.4411039, 0.633237, 1.357512", \
            "0.07402729, 0.08120063, 0.09247923, 0.1181318, 0.1415355, 0.1771923, 0.2316941, 0.3149636, 0.4416702, 0.6335047, 1.357633");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.0360737, 0.03838152, 0.04183442, 0.04916943, 0.05547223, 0.06463491, 0.07803465, 0.09784519, 0.1274274, 0.172142, 0.3441788", \
            "0.0360845, 0.0383929, 0.04184453, 0.04918037, 0.05547877, 0.06463641, 0.07804263, 0.09784214, 0.1274297, 0.1721474, 0.3441295", \
            "0.03617191, 0.03847874, 0.04192733, 0.04925442, 0.05554929, 0.06469721, 0.07809503, 0.09788453, 0.1274698, 0.1721682, 0.3441436", \
            "0.03671868, 0.03902842, 0.04247546, 0.04979508, 0.05607678, 0.06521042, 0.07857498, 0.09831044, 0.1278294, 0.1724509, 0.3442405", \
            "0.03772863, 0.04004671, 0.04349816, 0.05080773, 0.05707097, 0.06616004, 0.07946091, 0.09912508, 0.1285327, 0.1730354, 0.3445889", \
            "0.04052373, 0.04287291, 0.04635793, 0.05368392, 0.0599207, 0.06894761, 0.08211613, 0.101574, 0.1306978, 0.1748059, 0.3454369", \
            "0.04303803, 0.04541166, 0.04891627, 0.05624787, 0.06246913, 0.07145494, 0.08455172, 0.1038862, 0.1327972, 0.17659, 0.3464512", \
            "0.04655946, 0.04899172, 0.05256073, 0.05995367, 0.06617518, 0.07511796, 0.08810271, 0.1072121, 0.1357894, 0.1791747, 0.347866", \
            "0.05144294, 0.05397686, 0.05766089, 0.06518464, 0.07143304, 0.08033343, 0.09316081, 0.1119876, 0.1401494, 0.1829175, 0.3500552", \
            "0.05812038, 0.06082212, 0.0647071, 0.07250085, 0.07884773, 0.08775102, 0.1004282, 0.1188975, 0.1464475, 0.188366, 0.3532529", \
            "0.06583813, 0.06878377, 0.07299067, 0.08130669, 0.08796054, 0.09711565, 0.1098793, 0.1281545, 0.1551261, 0.1960552, 0.3578978");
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
            "0.05672339, 0.06320717, 0.07304273, 0.09442425, 0.1132131, 0.1410337, 0.1824054, 0.2441698, 0.336647, 0.4753678, 0.9966339", \
            "0.06324923, 0.06969692, 0.07958525, 0.1011542, 0.120214, 0.1484017, 0.190177, 0.2523186, 0.3451101, 0.4840753, 1.005652", \
            "0.07218119, 0.07897136, 0.08928709, 0.1113543, 0.1306512, 0.1590303, 0.2009976, 0.2634384, 0.3565533, 0.4958097, 1.017802", \
            "0.08656401, 0.09371417, 0.1043191, 0.1272625, 0.1473428, 0.1765119, 0.219233, 0.2821416, 0.3754837, 0.5150512, 1.037618", \
            "0.1114955, 0.1198429, 0.1321782, 0.1576137, 0.1790563, 0.2095321, 0.2535969, 0.3177699, 0.4124298, 0.5524343, 1.075523", \
            "0.1476529, 0.1584427, 0.1738846, 0.2050623, 0.2303933, 0.2653147, 0.314058, 0.3821567, 0.4795285, 0.6218217, 1.146568", \
            "0.1710432, 0.1835482, 0.2015417, 0.2370784, 0.2655452, 0.3042884, 0.3570794, 0.4299499, 0.5314174, 0.6763406, 1.204038", \
            "0.1987059, 0.2130259, 0.2337559, 0.2749538, 0.3073786, 0.3511006, 0.4097305, 0.4887442, 0.5970361, 0.747867, 1.281453", \
            "0.2323039, 0.2487878, 0.2724858, 0.3198951, 0.3575281, 0.4076973, 0.4739599, 0.5618061, 0.6793121, 0.8396596, 1.385397", \
            "0.2733984, 0.2923139, 0.3196633, 0.3740177, 0.4173042, 0.4754292, 0.551728, 0.6510996, 0.7816924, 0.9557092, 1.525553", \
            "0.3231629, 0.3446409, 0.3758235, 0.4382259, 0.4877369, 0.5542528, 0.6423251, 0.7563856, 0.9035936, 1.096107, 1.702941");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.01981757, 0.02133471, 0.02356381, 0.02827707, 0.03236418, 0.03835443, 0.0472433, 0.06051477, 0.08038645, 0.1101911, 0.2221891", \
            "0.0256726, 0.02758729, 0.03036328, 0.0360666, 0.04077123, 0.04738945, 0.05674126, 0.07029532, 0.09029158, 0.1201109, 0.2321202", \
            "0.03124756, 0.0335225, 0.03676961, 0.04332906, 0.04862843, 0.05608473, 0.06655315, 0.08127762, 0.1022737, 0.1326729, 0.2448268", \
            "0.03863185, 0.04160337, 0.04582484, 0.05402974, 0.06052163, 0.06928183, 0.08113378, 0.09738984, 0.1198775, 0.1519435, 0.2661945", \
            "0.04759139, 0.05163871, 0.05734402, 0.06849256, 0.07720297, 0.08867777, 0.1036473, 0.1233339, 0.1494999, 0.1850625, 0.3044985", \
            "0.05644489, 0.06211286, 0.07014774, 0.08567699, 0.09760589, 0.1131824, 0.1334766, 0.15944, 0.1925076, 0.235431, 0.3694057", \
            "0.06009624, 0.0668414, 0.07635981, 0.09481425, 0.1090257, 0.1275449, 0.1512226, 0.1815775, 0.2199932, 0.2686532, 0.4152906", \
            "0.06214155, 0.07022266, 0.08161456, 0.1034985, 0.1203602, 0.1423812, 0.1705202, 0.205908, 0.2507428, 0.3069939, 0.4703864", \
            "0.06149727, 0.07118758, 0.08485408, 0.1110927, 0.1311307, 0.1572757, 0.19077, 0.2328629, 0.2851563, 0.3508826, 0.5365844", \
            "0.05647818, 0.06809293, 0.08448977, 0.1160026, 0.1400843, 0.1712904, 0.2110976, 0.2612663, 0.3234788, 0.4001471, 0.6150649", \
            "0.04506165, 0.05889317, 0.07845084, 0.1161099, 0.1449277, 0.1822977, 0.2297257, 0.2891697, 0.3630865, 0.4538135, 0.7039407");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.05717007, 0.06524663, 0.07784116, 0.1061153, 0.131495, 0.1695002, 0.2264484, 0.3118602, 0.4400848, 0.6327096, 1.357284", \
            "0.05796698, 0.0657442, 0.07801686, 0.1060702, 0.1314035, 0.1693607, 0.2263799, 0.3118384, 0.4400776, 0.6327072, 1.357286", \
            "0.0616122, 0.06936862, 0.08152794, 0.108621, 0.1332257, 0.1703794, 0.2267416, 0.3118631, 0.4400487, 0.632705, 1.357283", \
            "0.06522535, 0.07321507, 0.08565133, 0.1131265, 0.1376843, 0.1747073, 0.2302061, 0.3139413, 0.4409287, 0.6328004, 1.35728", \
            "0.07672999, 0.08486529, 0.09716066, 0.1239067, 0.1478282, 0.1835996, 0.2378594, 0.3203093, 0.4453681, 0.6354743, 1.357261", \
            "0.09722075, 0.1061122, 0.1195777, 0.14756, 0.1719657, 0.2071186, 0.2597495, 0.3387872, 0.4600218, 0.645482, 1.360182", \
            "0.1121697, 0.1218756, 0.136358, 0.1662392, 0.1912054, 0.2273653, 0.2798041, 0.358145, 0.4763607, 0.6584402, 1.364638", \
            "0.1302996, 0.141418, 0.1573968, 0.1897781, 0.2163796, 0.2540833, 0.3077752, 0.3859082, 0.5028031, 0.6803035, 1.374972", \
            "0.1523254, 0.1649703, 0.1832534, 0.2195411, 0.2486192, 0.2888366, 0.3452011, 0.4250535, 0.5416089, 0.7165269, 1.39639", \
            "0.1793149, 0.1936323, 0.2144686, 0.2561114, 0.2890843, 0.3332881, 0.3936513, 0.4774606, 0.5963299, 0.7705393, 1.43616", \
            "0.2112782, 0.2277663, 0.2515016, 0.298885, 0.3366697, 0.3871763, 0.4537276, 0.5435511, 0.6676809, 0.8446128, 1.499949");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.01082605, 0.01242136, 0.01497343, 0.02078016, 0.02610396, 0.03419221, 0.04644405, 0.06493208, 0.09281728, 0.1347486, 0.2925358", \
            "0.0132801, 0.015079, 0.017846, 0.0238494, 0.02907088, 0.03683467, 0.04855091, 0.06631053, 0.09349178, 0.1349938, 0.2925671", \
            "0.01603797, 0.01785722, 0.02061604, 0.02683761, 0.03238992, 0.04053611, 0.05259481, 0.07038826, 0.09702195, 0.1373918, 0.2929268", \
            "0.0216734, 0.0236643, 0.02671219, 0.03313723, 0.03867217, 0.04674426, 0.05868615, 0.07635212, 0.1028486, 0.1428258, 0.2957878", \
            "0.03165219, 0.03416386, 0.03784478, 0.04532894, 0.05144436, 0.0601695, 0.07260514, 0.09040617, 0.1165335, 0.1555151, 0.3044358", \
            "0.04798314, 0.05129539, 0.05600868, 0.06529696, 0.07288352, 0.08324167, 0.09721139, 0.1166069, 0.1440577, 0.1833857, 0.3283126", \
            "0.05970965, 0.06359481, 0.06911606, 0.07986856, 0.08825916, 0.09980182, 0.1154374, 0.1362916, 0.165084, 0.2057539, 0.3508383", \
            "0.07450531, 0.07903783, 0.08548685, 0.09803727, 0.107782, 0.120653, 0.1379884, 0.1613056, 0.1922088, 0.2348264, 0.3821974", \
            "0.09341487, 0.09883172, 0.1063949, 0.1210442, 0.13242, 0.1474038, 0.1668552, 0.1926917, 0.2272096, 0.2728278, 0.4253099", \
            "0.1174587, 0.1239936, 0.1331266, 0.1504138, 0.1636972, 0.1812003, 0.2038652, 0.2328966, 0.2712167, 0.3220357, 0.4827065", \
            "0.1473205, 0.155168, 0.1661369, 0.1869245, 0.202598, 0.2229611, 0.2493528, 0.2830637, 0.3258407, 0.3823172, 0.5556002");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.06454133, 0.06733221, 0.07165979, 0.0813315, 0.08997707, 0.1028709, 0.1221101, 0.1508623, 0.1939105, 0.2584666, 0.500958", \
            "0.06440063, 0.06717172, 0.07148166, 0.08113349, 0.0897728, 0.1026674, 0.1219151, 0.1506802, 0.1937408, 0.2583073, 0.5008139", \
            "0.06416974, 0.06692737, 0.07122327, 0.08085679, 0.08948926, 0.102384, 0.1216418, 0.1504254, 0.1935085, 0.258095, 0.5006263", \
            "0.06385421, 0.06660065, 0.07088141, 0.08048869, 0.08910606, 0.1019905, 0.1212494, 0.1500487, 0.1931579, 0.2577742, 0.5003507", \
            "0.06346094, 0.06619389, 0.0704556, 0.08002822, 0.08862374, 0.101489, 0.1207401, 0.1495503, 0.1926904, 0.257349, 0.5000138", \
            "0.06313757, 0.06585749, 0.07010064, 0.07963875, 0.08821059, 0.1010512, 0.1202839, 0.1490909, 0.1922499, 0.2569476, 0.4997133", \
            "0.06306552, 0.06578008, 0.07001545, 0.07953834, 0.08809871, 0.1009261, 0.1201458, 0.1489452, 0.1921062, 0.2568172, 0.4996333", \
            "0.06310566, 0.0658154, 0.07004351, 0.07955147, 0.08810045, 0.1009139, 0.1201191, 0.148907, 0.1920646, 0.2567844, 0.4996475", \
            "0.06330199, 0.06600734, 0.07022887, 0.07972339, 0.08826188, 0.1010622, 0.1202526, 0.149027, 0.1921772, 0.2569, 0.4998019", \
            "0.06373437, 0.0664366, 0.07065319, 0.08013698, 0.08866654, 0.1014551, 0.1206312, 0.1493908, 0.1925297, 0.2572497, 0.5001801", \
            "0.06449851, 0.06719853, 0.07141152, 0.08088689, 0.08940909, 0.1021873, 0.1213501, 0.1500946, 0.1932198, 0.2579322, 0.5008812");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.05720079, 0.05483621, 0.05102505, 0.04220795, 0.03412232, 0.02184352, 0.003228937, -0.02493529, -0.06746307, -0.1315786, -0.3734126", \
            "0.05710952, 0.05470975, 0.05087538, 0.04203955, 0.03394702, 0.02166415, 0.003047402, -0.02511667, -0.06764398, -0.1317576, -0.373589", \
            "0.05693057, 0.05450289, 0.05064723, 0.04179364, 0.03369679, 0.02141376, 0.002800729, -0.02535689, -0.06787674, -0.131984, -0.3738013", \
            "0.05673032, 0.05427366, 0.05039009, 0.04150641, 0.03339904, 0.02111135, 0.002499945, -0.02565117, -0.06816227, -0.1322601, -0.3740631", \
            "0.05648604, 0.05400212, 0.05008858, 0.04116731, 0.03304619, 0.02075364, 0.002148637, -0.02598606, -0.0684744, -0.1325487, -0.3743135", \
            "0.05634517, 0.05383243, 0.04988473, 0.04091456, 0.03277014, 0.02046338, 0.001859223, -0.02625798, -0.06871596, -0.1327537, -0.3744528", \
            "0.0563989, 0.05386978, 0.04990109, 0.04089955, 0.03273696, 0.02041532, 0.001803749, -0.02631048, -0.06875547, -0.132774, -0.3744316", \
            "0.05660398, 0.05405714, 0.05006501, 0.04102544, 0.03284029, 0.02049681, 0.001869674, -0.02624966, -0.06868792, -0.1326903, -0.3743072", \
            "0.05704296, 0.05447638, 0.05045738, 0.04137124, 0.03315708, 0.02078302, 0.002129417, -0.02600643, -0.06844808, -0.1324418, -0.3740227", \
            "0.05781133, 0.05522299, 0.05117346, 0.0420328, 0.03378215, 0.02136909, 0.00267728, -0.02548852, -0.06794675, -0.1319423, -0.373499", \
            "0.05899701, 0.05638494, 0.05230211, 0.0431002, 0.03480697, 0.02234616, 0.003605899, -0.02460279, -0.06709134, -0.1311015, -0.3726492");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "0.04960812, 0.05257567, 0.05708002, 0.0668923, 0.07554045, 0.08837907, 0.1075233, 0.1361649, 0.1791086, 0.243578, 0.4859626", \
            "0.04807184, 0.05100461, 0.05552486, 0.06549427, 0.0742993, 0.08733526, 0.1066872, 0.1355209, 0.1786251, 0.243222, 0.4857644", \
            "0.04723241, 0.05007957, 0.05450624, 0.06438872, 0.07319745, 0.08629506, 0.105767, 0.1347574, 0.1780261, 0.2427689, 0.485527", \
            "0.04675618, 0.04951736, 0.05383006, 0.06352755, 0.07223437, 0.08525568, 0.1047099, 0.13376, 0.1771551, 0.2420583, 0.4851157", \
            "0.0467257, 0.04941036, 0.0536176, 0.06312399, 0.07169848, 0.08457096, 0.1038814, 0.1328298, 0.1762007, 0.2411661, 0.4845018", \
            "0.04730626, 0.04992084, 0.05402831, 0.06334446, 0.07177835, 0.08447831, 0.1035905, 0.1323314, 0.1755174, 0.2403635, 0.4837395", \
            "0.04796114, 0.05053776, 0.05459219, 0.06380621, 0.07216264, 0.08476461, 0.1037588, 0.1323661, 0.1754123, 0.2401291, 0.4833692", \
            "0.04897879, 0.05151216, 0.0555066, 0.06460841, 0.07288025, 0.08537449, 0.1042366, 0.13269, 0.1755677, 0.2401146, 0.4830963", \
            "0.05053213, 0.05301104, 0.05693245, 0.06590078, 0.07407473, 0.08644478, 0.1051539, 0.1334256, 0.1760979, 0.2404271, 0.4830148", \
            "0.0528613, 0.05526915, 0.0590963, 0.06789803, 0.07595257, 0.08817446, 0.1067021, 0.1347565, 0.1771778, 0.2412315, 0.4832679", \
            "0.05621271, 0.05852747, 0.06223228, 0.07082203, 0.07872918, 0.09077195, 0.1090845, 0.136883, 0.1790054, 0.242722, 0.4840365");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002552522, 0.005767255, 0.01303073, 0.01958703, 0.02944208, 0.04425562, 0.06652245, 0.09999266, 0.1503031, 0.3396");
          values ( \
            "-0.007317711, -0.009674796, -0.01349729, -0.02243551, -0.03065506, -0.04312141, -0.0619655, -0.09037982, -0.1331586, -0.1975123, -0.4397609", \
            "-0.008225821, -0.01048561, -0.0141521, -0.02280616, -0.03085696, -0.04315414, -0.06184129, -0.09012443, -0.1328043, -0.1970883, -0.4392523", \
            "-0.00927094, -0.01151114, -0.01511649, -0.02358773, -0.03148646, -0.04361183, -0.0621311, -0.09025738, -0.1328015, -0.196979, -0.4390185", \
            "-0.01042743, -0.01271771, -0.01635739, -0.02479069, -0.0325978, -0.04456919, -0.06289083, -0.09081522, -0.1331742, -0.1971879, -0.4389985", \
            "-0.01126721, -0.01366644, -0.01743645, -0.02603014, -0.0338818, -0.04583179, -0.0640465, -0.09179001, -0.1339355, -0.1977464, -0.4392281", \
            "-0.01134762, -0.01388423, -0.01784047, -0.02674801, -0.03478736, -0.04690453, -0.06521795, -0.0929544, -0.1349862, -0.1986128, -0.4397101", \
            "-0.01093157, -0.01354335, -0.01760521, -0.02670827, -0.03488285, -0.0471503, -0.06560551, -0.09344348, -0.1355116, -0.199108, -0.4400377", \
            "-0.01008124, -0.01277212, -0.01694607, -0.02626108, -0.03459014, -0.04704014, -0.06569067, -0.09370607, -0.1358978, -0.1995428, -0.4403862", \
            "-0.008626298, -0.01140352, -0.01570034, -0.02525102, -0.03375559, -0.04642178, -0.06531911, -0.09358811, -0.1360021, -0.1997996, -0.4407032", \
            "-0.006323728, -0.00919743, -0.01363207, -0.02344923, -0.03215517, -0.04507435, -0.0642721, -0.09287157, -0.1356129, -0.1996888, -0.4408781", \
            "-0.002931501, -0.005910768, -0.01049756, -0.02061256, -0.02954642, -0.04275574, -0.0623063, -0.09130972, -0.134479, -0.1989643, -0.4407306");
        }
      }
    }
  }
}

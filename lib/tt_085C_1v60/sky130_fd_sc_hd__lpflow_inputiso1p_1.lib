/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_inputiso1p_1__tt_085C_1v60__driver") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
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
      capacitance : 0.001297059;
      rise_capacitance : 0.001289099;
      fall_capacitance : 0.001305019;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      /* left out (left_out.json): lpflow_inputiso1p_1 internal_power of A: rise_power 10.9 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_inputiso1p_1 internal_power of A: rise_power 12.5 % against the kit at tt_100C_1v80 (gate 10 %) */
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001284665;
      rise_capacitance : 0.001289004;
      fall_capacitance : 0.001280326;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      internal_power () {
        when : "A";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("-0.00110682, -0.001152114, -0.001178262, -0.001194836, -0.001205239, -0.001212255, -0.001215044, -0.001217439, -0.001219558, -0.001221446, -0.001223104");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.00124818, 0.001246532, 0.001245965, 0.001246043, 0.001246007, 0.001246007, 0.001246001, 0.001246006, 0.001246003, 0.001246008, 0.001246013");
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
            "0.07201144, 0.0854269, 0.1021306, 0.1344342, 0.1608985, 0.1982246, 0.251001, 0.3257405, 0.4316937, 0.5819487, 1.097458", \
            "0.08149646, 0.09487682, 0.1115786, 0.143937, 0.1704416, 0.2078062, 0.2606089, 0.3353649, 0.4413099, 0.5915326, 1.10689", \
            "0.09136716, 0.1048019, 0.1215324, 0.1539393, 0.1804844, 0.2178829, 0.2707186, 0.3454962, 0.4514511, 0.6016761, 1.117071", \
            "0.1062611, 0.1197438, 0.1364727, 0.168916, 0.1955048, 0.2329652, 0.285873, 0.3607036, 0.466699, 0.6169621, 1.132369", \
            "0.1296602, 0.1433872, 0.1602062, 0.1926813, 0.2192968, 0.2568165, 0.3097916, 0.3846974, 0.4907733, 0.6410719, 1.156397", \
            "0.161821, 0.1762029, 0.1932937, 0.2258218, 0.2524329, 0.2899717, 0.3430088, 0.4180029, 0.5241617, 0.6745469, 1.190157", \
            "0.1815698, 0.1965876, 0.2139904, 0.2466195, 0.2732095, 0.3107279, 0.3637686, 0.4387848, 0.5449898, 0.6954349, 1.2111", \
            "0.203418, 0.219367, 0.2372363, 0.2700585, 0.2966386, 0.3341196, 0.3871272, 0.4621454, 0.568367, 0.7188472, 1.234454", \
            "0.2270908, 0.2445798, 0.2632782, 0.2964958, 0.323071, 0.360484, 0.4134361, 0.4884236, 0.5946493, 0.7451576, 1.260947", \
            "0.2516647, 0.2712794, 0.291383, 0.3254606, 0.3521379, 0.3894913, 0.4423238, 0.5172323, 0.6234242, 0.7739248, 1.289799", \
            "0.275376, 0.2975486, 0.3197258, 0.3553392, 0.3823078, 0.4196798, 0.4724121, 0.5471907, 0.6532721, 0.8037354, 1.319592");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.2457289, 0.2643433, 0.2839931, 0.3154236, 0.3375035, 0.3655373, 0.4016014, 0.4488337, 0.5120038, 0.5983215, 0.8875943", \
            "0.2516252, 0.2702321, 0.2898854, 0.3213244, 0.3434097, 0.3714489, 0.4075154, 0.4547537, 0.5179275, 0.6042462, 0.8935225", \
            "0.2612025, 0.2797676, 0.2993904, 0.3308059, 0.3528857, 0.3809235, 0.4169936, 0.4642311, 0.5273999, 0.6137236, 0.9030004", \
            "0.2788622, 0.2974239, 0.3170313, 0.3484307, 0.3705084, 0.3985507, 0.4346294, 0.481876, 0.5450568, 0.6313784, 0.9206439", \
            "0.3132653, 0.3319377, 0.351637, 0.3831652, 0.4053287, 0.433474, 0.46967, 0.5170329, 0.5802904, 0.6666515, 0.9559311", \
            "0.3745567, 0.3935985, 0.4136225, 0.445581, 0.4679723, 0.496347, 0.5327684, 0.5803244, 0.6437553, 0.7302731, 1.01977", \
            "0.4188641, 0.4383833, 0.4587764, 0.4911445, 0.5137884, 0.5424471, 0.5791746, 0.6270314, 0.6907179, 0.7774049, 1.067021", \
            "0.4729931, 0.4931458, 0.5140673, 0.5471363, 0.5701894, 0.5992864, 0.6364173, 0.6846258, 0.7486568, 0.8356886, 1.125607", \
            "0.5391254, 0.5603521, 0.5821684, 0.6162708, 0.6398646, 0.6694705, 0.7071085, 0.7558413, 0.8203713, 0.9077394, 1.198255", \
            "0.6190612, 0.6417738, 0.6649029, 0.7005211, 0.7248749, 0.7552605, 0.7936685, 0.8431138, 0.9081869, 0.9959475, 1.28703", \
            "0.7119641, 0.7365856, 0.7615135, 0.7993402, 0.8248129, 0.8562833, 0.8957186, 0.9460803, 1.011883, 1.100196, 1.391725");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.0273075, 0.04315195, 0.0649981, 0.1098079, 0.1473918, 0.2008357, 0.2767255, 0.3844114, 0.5372098, 0.7539866, 1.497908", \
            "0.02747407, 0.04326172, 0.06505625, 0.1098244, 0.1473964, 0.2008346, 0.2767225, 0.3844164, 0.5372056, 0.7539874, 1.497914", \
            "0.02793007, 0.04360541, 0.06529124, 0.1099378, 0.1474609, 0.2008717, 0.2767361, 0.3844155, 0.5372057, 0.7539815, 1.497928", \
            "0.02855577, 0.04406126, 0.06560567, 0.1101237, 0.1476063, 0.2009789, 0.276809, 0.3844568, 0.5372336, 0.7539889, 1.497927", \
            "0.03013546, 0.04524055, 0.06643219, 0.1105805, 0.1479338, 0.2012127, 0.2769847, 0.38459, 0.5373046, 0.7540392, 1.497931", \
            "0.03362851, 0.04785346, 0.06820987, 0.111541, 0.1485951, 0.2016963, 0.27738, 0.3849179, 0.5375684, 0.7542082, 1.497962", \
            "0.03651124, 0.05015342, 0.06984664, 0.1124166, 0.149173, 0.2020637, 0.2776551, 0.3851674, 0.5377904, 0.7543944, 1.498038", \
            "0.04039629, 0.05335795, 0.0721728, 0.1136942, 0.1500002, 0.2025863, 0.278002, 0.3854548, 0.5380642, 0.7546409, 1.498203", \
            "0.04584141, 0.0582475, 0.07588983, 0.1157433, 0.1513228, 0.203364, 0.2784592, 0.3857853, 0.538381, 0.7549545, 1.498424", \
            "0.05263512, 0.06501296, 0.08156368, 0.1192102, 0.1536235, 0.2047232, 0.2792009, 0.3862116, 0.5387159, 0.7552873, 1.498727", \
            "0.06065887, 0.07362985, 0.08941479, 0.124593, 0.1574001, 0.2070616, 0.2804712, 0.3868879, 0.5391485, 0.7556525, 1.499086");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.04884013, 0.06095852, 0.07473478, 0.09909406, 0.1179177, 0.1436947, 0.1795941, 0.2304528, 0.3035615, 0.4094485, 0.7840417", \
            "0.0488397, 0.06095947, 0.07473726, 0.09909902, 0.1179201, 0.143698, 0.1796, 0.2304576, 0.3035586, 0.4094599, 0.7840284", \
            "0.04884242, 0.0609668, 0.07475158, 0.09911874, 0.1179375, 0.143714, 0.1796087, 0.2304708, 0.3035592, 0.4094527, 0.7840673", \
            "0.04908629, 0.06117353, 0.07492524, 0.09925583, 0.1180533, 0.1438059, 0.1796791, 0.2305056, 0.3035951, 0.4094611, 0.7840523", \
            "0.04978403, 0.06188209, 0.07564564, 0.09997668, 0.1187649, 0.1444948, 0.180308, 0.2310431, 0.3040069, 0.4097431, 0.7841309", \
            "0.05197797, 0.06403488, 0.07774639, 0.101921, 0.1205788, 0.1461258, 0.1817166, 0.2322347, 0.3050077, 0.4105728, 0.7845199", \
            "0.05455656, 0.06645759, 0.07998699, 0.1039857, 0.1225593, 0.148035, 0.1835188, 0.2338752, 0.3063332, 0.4115493, 0.7849524", \
            "0.05798886, 0.06980028, 0.08322359, 0.1071082, 0.12559, 0.1508799, 0.1861374, 0.2362445, 0.3084132, 0.4132625, 0.7859024", \
            "0.0630719, 0.07493388, 0.08818486, 0.1116144, 0.1297898, 0.1547865, 0.1897466, 0.2394687, 0.311196, 0.415669, 0.7872658", \
            "0.06999294, 0.08209326, 0.09521884, 0.1181105, 0.1358991, 0.1604528, 0.194889, 0.2439471, 0.3149967, 0.4187562, 0.7893315", \
            "0.0790047, 0.09156439, 0.1047942, 0.1272033, 0.1444686, 0.1683346, 0.2019537, 0.2500973, 0.3201286, 0.4227039, 0.7916042");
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
            "0.07630194, 0.08975866, 0.1065141, 0.1389109, 0.1654359, 0.2028267, 0.2556685, 0.3304723, 0.4364795, 0.5867928, 1.102475", \
            "0.0857259, 0.09913913, 0.1158792, 0.1483089, 0.1748645, 0.2122866, 0.265151, 0.3399717, 0.4459795, 0.5962661, 1.111745", \
            "0.09588319, 0.1093428, 0.1261007, 0.1585694, 0.1851548, 0.2226053, 0.2754989, 0.3503375, 0.456346, 0.6066299, 1.122098", \
            "0.1111989, 0.1246892, 0.1414475, 0.1739418, 0.2005662, 0.2380701, 0.2910289, 0.3659166, 0.4719733, 0.622299, 1.137847", \
            "0.1355773, 0.149285, 0.166113, 0.1986365, 0.2252806, 0.2628427, 0.3158605, 0.3908157, 0.4969411, 0.6472963, 1.162761", \
            "0.1693644, 0.1836199, 0.2006801, 0.2332389, 0.2598911, 0.2974687, 0.3505572, 0.4255991, 0.5318113, 0.6822426, 1.197911", \
            "0.1901339, 0.2049505, 0.2222739, 0.2549095, 0.2815407, 0.3191049, 0.3721969, 0.4472708, 0.5535301, 0.704036, 1.21983", \
            "0.2131, 0.2287095, 0.2464277, 0.2792221, 0.3058399, 0.343372, 0.3964402, 0.4715236, 0.5778076, 0.7283532, 1.244124", \
            "0.2381404, 0.2550545, 0.2734458, 0.3065457, 0.3331487, 0.3706239, 0.4236472, 0.4987034, 0.6049994, 0.7555755, 1.271484", \
            "0.2641203, 0.2829439, 0.3025163, 0.3362989, 0.3629652, 0.4003707, 0.4532882, 0.528283, 0.6345545, 0.7851384, 1.301167", \
            "0.2891245, 0.3102969, 0.3316565, 0.3666714, 0.3935445, 0.430943, 0.4837604, 0.5586377, 0.6648228, 0.8153824, 1.331425");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.2670295, 0.2856559, 0.3053166, 0.3367652, 0.3588525, 0.3868884, 0.4229457, 0.4701672, 0.5333226, 0.6196231, 0.908866", \
            "0.2736284, 0.2922461, 0.3119118, 0.3433712, 0.3654642, 0.3935066, 0.4295685, 0.4767996, 0.5399644, 0.6262684, 0.9155135", \
            "0.2824365, 0.3010098, 0.320645, 0.3520802, 0.3741677, 0.4022076, 0.4382722, 0.4855021, 0.5486573, 0.6349691, 0.9242256", \
            "0.2983196, 0.3168774, 0.3364909, 0.367902, 0.3899822, 0.4180213, 0.4540895, 0.5013195, 0.5644816, 0.6507755, 0.9399974", \
            "0.3284725, 0.3471346, 0.3668396, 0.3983757, 0.4205352, 0.4486645, 0.4848307, 0.5321466, 0.5953652, 0.6817003, 0.9709662", \
            "0.3813267, 0.4003351, 0.4203654, 0.4523272, 0.4747119, 0.5030698, 0.5394585, 0.5869723, 0.650361, 0.7368339, 1.02623", \
            "0.4198923, 0.4393295, 0.4597362, 0.4921561, 0.5148222, 0.5434886, 0.5802004, 0.6280213, 0.6916605, 0.7782945, 1.06781", \
            "0.4678842, 0.4878308, 0.5087229, 0.5418711, 0.5649844, 0.5941343, 0.6313187, 0.6795624, 0.7435867, 0.8305605, 1.120355", \
            "0.5277282, 0.5484473, 0.5700911, 0.6042758, 0.6279977, 0.6577695, 0.6955744, 0.7444513, 0.8090605, 0.8964586, 1.186796", \
            "0.6018537, 0.6236217, 0.6462729, 0.6818426, 0.7063747, 0.7370181, 0.7757322, 0.8254906, 0.8908555, 0.9788015, 1.269783", \
            "0.6901894, 0.7134013, 0.7374242, 0.7748471, 0.8004518, 0.8322472, 0.8721455, 0.9230459, 0.9894049, 1.078139, 1.369843");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.02765128, 0.04349812, 0.06532964, 0.1101082, 0.1476722, 0.2010946, 0.2769665, 0.3846431, 0.5374227, 0.7541918, 1.498106", \
            "0.02775842, 0.04356753, 0.06536108, 0.1101108, 0.1476701, 0.2010942, 0.276966, 0.3846392, 0.5374168, 0.7541915, 1.498107", \
            "0.02815946, 0.0438594, 0.06555906, 0.1102039, 0.1477226, 0.20112, 0.2769708, 0.3846402, 0.5374171, 0.7541889, 1.498088", \
            "0.02868267, 0.04424407, 0.06582643, 0.1103731, 0.1478574, 0.2012218, 0.2770429, 0.3846858, 0.5374443, 0.7541935, 1.498102", \
            "0.03005465, 0.04526633, 0.06654789, 0.1107763, 0.14815, 0.2014361, 0.2772026, 0.3848106, 0.5375189, 0.754242, 1.498101", \
            "0.03308716, 0.04752844, 0.06807798, 0.1116161, 0.1487423, 0.2018847, 0.2775908, 0.3851281, 0.5377821, 0.7544079, 1.498166", \
            "0.03568625, 0.04956762, 0.06951538, 0.1123777, 0.149252, 0.2022191, 0.2778533, 0.3853773, 0.5380055, 0.7546083, 1.498253", \
            "0.03908749, 0.05234582, 0.07153116, 0.1134877, 0.1499783, 0.2026888, 0.2781746, 0.385654, 0.5382737, 0.7548585, 1.498408", \
            "0.04398194, 0.05658263, 0.07468152, 0.1152055, 0.1510862, 0.2033573, 0.2785907, 0.3859771, 0.5385914, 0.7551652, 1.498639", \
            "0.05023828, 0.06262363, 0.07960712, 0.1181293, 0.153012, 0.2044933, 0.2792234, 0.3863682, 0.5389236, 0.7555216, 1.498944", \
            "0.0576138, 0.07037635, 0.08648027, 0.1226753, 0.1561559, 0.2064196, 0.2802783, 0.3869576, 0.5393296, 0.7558759, 1.499329");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.04883963, 0.06095811, 0.07473066, 0.09908107, 0.1179022, 0.1436836, 0.1795857, 0.23045, 0.3035612, 0.409463, 0.78406", \
            "0.04883933, 0.0609586, 0.07473252, 0.09908712, 0.1179057, 0.1436867, 0.179588, 0.2304613, 0.3035654, 0.4094472, 0.7840655", \
            "0.0488408, 0.06096263, 0.0747417, 0.09910122, 0.1179184, 0.1436968, 0.1796003, 0.2304695, 0.3035717, 0.4094659, 0.7840445", \
            "0.04897829, 0.06107221, 0.07483448, 0.09917772, 0.1179834, 0.1437495, 0.1796387, 0.2304948, 0.3035815, 0.4094705, 0.7840622", \
            "0.0494646, 0.06160038, 0.07538941, 0.09974888, 0.1185521, 0.14429, 0.1801192, 0.230882, 0.3038838, 0.4096633, 0.7841052", \
            "0.05102311, 0.06325938, 0.07708972, 0.1013809, 0.1200954, 0.1456937, 0.1813524, 0.2319479, 0.3047575, 0.4103644, 0.784418", \
            "0.05282507, 0.06512031, 0.07895335, 0.1032298, 0.121915, 0.1474801, 0.1830485, 0.2334714, 0.305987, 0.411254, 0.7847524", \
            "0.05515477, 0.06756383, 0.0815261, 0.1059659, 0.1246969, 0.1501966, 0.1856191, 0.2358211, 0.3080367, 0.412886, 0.7855846", \
            "0.05846054, 0.07112295, 0.08529155, 0.1098629, 0.1285545, 0.1539757, 0.189239, 0.2391488, 0.310924, 0.4153255, 0.7868153", \
            "0.06309241, 0.07606628, 0.09046487, 0.115201, 0.1339183, 0.1592782, 0.1943391, 0.243804, 0.3149833, 0.4186249, 0.788719", \
            "0.06963954, 0.08297408, 0.09760026, 0.1224727, 0.141175, 0.1664019, 0.201159, 0.250104, 0.3205043, 0.4230677, 0.7911163");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.006362806, 0.008480278, 0.01123865, 0.01665466, 0.02110484, 0.02738773, 0.03627541, 0.04886527, 0.06671276, 0.09202388, 0.1788644", \
            "0.00632182, 0.008426546, 0.0111846, 0.01661196, 0.02107192, 0.0273623, 0.03625557, 0.04884868, 0.06669772, 0.09201054, 0.1788504", \
            "0.00626308, 0.008357097, 0.01111028, 0.0165429, 0.02100966, 0.0273084, 0.03620904, 0.0488078, 0.06666065, 0.09197331, 0.1788128", \
            "0.006163425, 0.008240976, 0.01098373, 0.01641532, 0.02088811, 0.0271966, 0.03610858, 0.04871799, 0.06657931, 0.09189859, 0.1787417", \
            "0.006038391, 0.00809507, 0.01082338, 0.01624662, 0.02072146, 0.02703714, 0.03596069, 0.04858354, 0.06645806, 0.09178876, 0.1786475", \
            "0.005937656, 0.00797127, 0.01068192, 0.01608956, 0.02056077, 0.02687757, 0.0358074, 0.04844119, 0.06632901, 0.09167359, 0.1785565", \
            "0.005914225, 0.00793495, 0.01063541, 0.0160329, 0.0205005, 0.02681568, 0.03574635, 0.04838357, 0.06627722, 0.0916282, 0.1785238", \
            "0.005923064, 0.007930521, 0.01062015, 0.01600603, 0.02046885, 0.02678088, 0.03571076, 0.04834968, 0.06624709, 0.09160403, 0.178512", \
            "0.005976237, 0.007969877, 0.01064773, 0.01602033, 0.02047716, 0.0267846, 0.03571194, 0.04835098, 0.06625109, 0.09161291, 0.1785342", \
            "0.006091147, 0.008069993, 0.01073493, 0.01609238, 0.02054196, 0.02684324, 0.03576632, 0.04840357, 0.06630469, 0.09166989, 0.1786028", \
            "0.006287173, 0.00825014, 0.01090109, 0.01624163, 0.02068275, 0.0269764, 0.03589343, 0.04852683, 0.06642678, 0.09179355, 0.1787351");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.00893438, 0.007259605, 0.004761965, -0.0003666782, -0.00467808, -0.01083612, -0.01961921, -0.03212574, -0.04990957, -0.07517361, -0.1619544", \
            "0.008915634, 0.007157426, 0.004646932, -0.0004838457, -0.00479536, -0.01095303, -0.01973531, -0.03224066, -0.05002355, -0.07528687, -0.1620671", \
            "0.008888764, 0.007064383, 0.004541556, -0.0005937264, -0.004906745, -0.01106481, -0.01984673, -0.03235109, -0.05013276, -0.07539451, -0.1621726", \
            "0.008848235, 0.006974812, 0.004440497, -0.0007013446, -0.005016068, -0.01117462, -0.01995568, -0.0324583, -0.05023809, -0.07549795, -0.1622723", \
            "0.008805667, 0.006909367, 0.004364627, -0.0007876166, -0.005105859, -0.01126524, -0.02004458, -0.03254386, -0.05031941, -0.07557555, -0.1623439", \
            "0.008795539, 0.006880843, 0.004320639, -0.0008486654, -0.005172963, -0.01133472, -0.02011228, -0.03260645, -0.05037503, -0.07562396, -0.1623804", \
            "0.008819632, 0.006892017, 0.004321046, -0.0008600965, -0.005189012, -0.01135338, -0.02013092, -0.03262283, -0.05038758, -0.075632, -0.1623803", \
            "0.008874325, 0.006930466, 0.004346359, -0.0008490926, -0.005183942, -0.0113522, -0.02013094, -0.0326214, -0.0503826, -0.07562248, -0.1623618", \
            "0.008973189, 0.007008542, 0.004408322, -0.0008044458, -0.005146839, -0.01132067, -0.02010223, -0.03259249, -0.05035104, -0.0755867, -0.1623165", \
            "0.009135529, 0.00714463, 0.004524503, -0.0007093676, -0.005061277, -0.01124276, -0.02002925, -0.03252126, -0.05027865, -0.07551087, -0.1622318", \
            "0.009379663, 0.00735699, 0.004712988, -0.0005460236, -0.004909514, -0.01110091, -0.01989475, -0.03239093, -0.05014921, -0.07537978, -0.1620931");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.006853899, 0.008965841, 0.01172472, 0.01714963, 0.0216074, 0.02789907, 0.03679601, 0.04939505, 0.06725125, 0.09257051, 0.1794255", \
            "0.006788537, 0.008888444, 0.01164498, 0.01707707, 0.02154269, 0.0278404, 0.03674214, 0.04934424, 0.06720194, 0.09252324, 0.1793778", \
            "0.006726106, 0.008816318, 0.01156782, 0.01700303, 0.02147394, 0.02777875, 0.03668688, 0.04929393, 0.06715524, 0.09247619, 0.17933", \
            "0.006643137, 0.008718209, 0.01145936, 0.0168917, 0.0213668, 0.02767942, 0.03659711, 0.04921349, 0.06708242, 0.09240918, 0.1792675", \
            "0.006542357, 0.008597649, 0.01132472, 0.01674782, 0.02122397, 0.02754224, 0.03646977, 0.0490979, 0.06697859, 0.09231612, 0.1791888", \
            "0.006459791, 0.00849307, 0.01120321, 0.01661075, 0.02108274, 0.02740129, 0.03633407, 0.04897189, 0.06686457, 0.09221465, 0.1791089", \
            "0.006440603, 0.008461436, 0.01116161, 0.01655897, 0.02102709, 0.02734364, 0.03627678, 0.0489176, 0.06681565, 0.09217191, 0.1790786", \
            "0.006448766, 0.008456575, 0.01114613, 0.01653194, 0.02099514, 0.02730821, 0.03624007, 0.04888208, 0.06678358, 0.09214524, 0.1790635", \
            "0.006496393, 0.008490668, 0.01116869, 0.01654135, 0.02099843, 0.02730659, 0.03623544, 0.04887697, 0.06678061, 0.09214676, 0.1790778", \
            "0.006600203, 0.008580165, 0.01124561, 0.01660332, 0.02105307, 0.0273548, 0.03627888, 0.04891801, 0.066822, 0.09219106, 0.1791331", \
            "0.00677913, 0.008743783, 0.01139561, 0.01673672, 0.02117803, 0.02747198, 0.03638967, 0.04902438, 0.06692658, 0.09229658, 0.1792468");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002026049, 0.004078401, 0.00820975, 0.01164796, 0.01652608, 0.02344714, 0.03326672, 0.04719869, 0.06696531, 0.1348");
          values ( \
            "0.009738819, 0.008119546, 0.005631466, 0.0005075515, -0.003801546, -0.009958835, -0.01874356, -0.03125384, -0.04904296, -0.07431252, -0.1611031", \
            "0.009740109, 0.008017302, 0.005513268, 0.0003866638, -0.003922838, -0.01007989, -0.0188637, -0.03137268, -0.04916055, -0.07442923, -0.161219", \
            "0.009732972, 0.007926155, 0.005407709, 0.000276764, -0.004034483, -0.0101923, -0.01897619, -0.03148447, -0.04927113, -0.07453819, -0.1613255", \
            "0.009704446, 0.007837658, 0.005307501, 0.0001713656, -0.004141274, -0.01029973, -0.01908325, -0.03159049, -0.04937628, -0.07464234, -0.1614266", \
            "0.00965448, 0.007763605, 0.005225156, 8.178378e-05, -0.004233126, -0.01039172, -0.01917351, -0.0316781, -0.04946071, -0.07472454, -0.1615063", \
            "0.009605618, 0.007701045, 0.005151193, -4.516833e-06, -0.004323171, -0.01048228, -0.01926127, -0.0317608, -0.04953754, -0.07479574, -0.1615697", \
            "0.009588876, 0.007675144, 0.005117137, -4.773347e-05, -0.004369537, -0.01052977, -0.01930752, -0.03180406, -0.0495768, -0.07483106, -0.1615986", \
            "0.009582924, 0.007657424, 0.005089112, -8.744507e-05, -0.004413743, -0.0105762, -0.0193534, -0.03184705, -0.04961541, -0.07486482, -0.1616244", \
            "0.009595481, 0.007654566, 0.005073326, -0.0001178065, -0.004450223, -0.01061645, -0.0193943, -0.03188558, -0.04964946, -0.07489354, -0.1616429", \
            "0.009644641, 0.007683685, 0.00508625, -0.0001229873, -0.004463505, -0.01063566, -0.01941619, -0.03190656, -0.0496667, -0.07490521, -0.1616434", \
            "0.009757285, 0.007771372, 0.005154437, -7.645343e-05, -0.004427082, -0.01060754, -0.01939337, -0.0318853, -0.04964345, -0.07487755, -0.1616045");
        }
      }
    }
  }
}

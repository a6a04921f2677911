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
          values ("0.006671527, 0.006537476, 0.006436894, 0.006359379, 0.006318034, 0.006321694, 0.006348136, 0.006398422, 0.006482945, 0.006616849, 0.006816121");
        }
      }
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002092189;
      rise_capacitance : 0.002197532;
      fall_capacitance : 0.001986847;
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
      max_capacitance : 0.0602;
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
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.09572483, 0.1162395, 0.1396419, 0.1812401, 0.2130117, 0.2555584, 0.3126563, 0.3894185, 0.4927652, 0.6320133, 1.07288", \
            "0.1045158, 0.1249214, 0.148295, 0.1899525, 0.2217926, 0.2644179, 0.3215976, 0.3984227, 0.5018055, 0.6410565, 1.081845", \
            "0.1136247, 0.133947, 0.1572754, 0.1989312, 0.2308036, 0.273487, 0.3307331, 0.4076407, 0.5110855, 0.6504031, 1.091321", \
            "0.1275561, 0.1477528, 0.1709994, 0.2126094, 0.2444974, 0.2872361, 0.3445623, 0.4215616, 0.5251103, 0.6645374, 1.105534", \
            "0.1494703, 0.1695209, 0.1926572, 0.2341719, 0.2660516, 0.3087982, 0.366178, 0.4432725, 0.5469417, 0.6864644, 1.127629", \
            "0.1798772, 0.1997965, 0.2227693, 0.2641268, 0.2959351, 0.3386582, 0.3960516, 0.4732002, 0.576952, 0.7165916, 1.158164", \
            "0.1988617, 0.2187664, 0.241648, 0.2828723, 0.3146268, 0.357311, 0.4146733, 0.4918274, 0.5955975, 0.7352835, 1.176879", \
            "0.2201489, 0.2401073, 0.2628955, 0.3039656, 0.3356439, 0.3782517, 0.4355676, 0.512688, 0.6164599, 0.7561565, 1.197771", \
            "0.2437379, 0.2639658, 0.2867085, 0.3275699, 0.359131, 0.4016403, 0.4588769, 0.5359361, 0.6396826, 0.7793906, 1.221187", \
            "0.2688975, 0.289801, 0.3126669, 0.3533577, 0.3847687, 0.4271196, 0.4842197, 0.5611777, 0.6648544, 0.8045295, 1.246345", \
            "0.2938254, 0.3160588, 0.3393722, 0.3800087, 0.4112582, 0.453433, 0.5103625, 0.587153, 0.6907036, 0.8302993, 1.272038");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.1316026, 0.1412535, 0.1508093, 0.1656968, 0.1760198, 0.1890118, 0.2055299, 0.2267937, 0.2545391, 0.291193, 0.4057652", \
            "0.1414813, 0.1511425, 0.1607137, 0.1756214, 0.1859554, 0.198957, 0.2154831, 0.2367567, 0.2645081, 0.3011665, 0.4157894", \
            "0.1548742, 0.1645471, 0.1741383, 0.1890835, 0.1994395, 0.2124632, 0.2290061, 0.2502948, 0.2780523, 0.3147247, 0.4293475", \
            "0.1749061, 0.1846922, 0.1943928, 0.2094867, 0.2199284, 0.2330403, 0.2496696, 0.2710289, 0.2988378, 0.3355237, 0.4500769", \
            "0.2114346, 0.221419, 0.2313074, 0.2466733, 0.2572679, 0.2705296, 0.2872988, 0.3087812, 0.3366952, 0.3734612, 0.4881467", \
            "0.2704079, 0.2809844, 0.2913758, 0.3073976, 0.3183754, 0.3320393, 0.3491868, 0.3710009, 0.3991866, 0.4361728, 0.5510448", \
            "0.3109742, 0.3220953, 0.3329316, 0.3494963, 0.3607654, 0.3747294, 0.392192, 0.4143125, 0.4427682, 0.4799264, 0.5950038", \
            "0.359459, 0.3713103, 0.3827455, 0.4000568, 0.4117497, 0.4261534, 0.4440519, 0.4665713, 0.49533, 0.5327197, 0.648068", \
            "0.4176431, 0.4304667, 0.4427526, 0.4611267, 0.4733956, 0.4883858, 0.5068595, 0.5299039, 0.5591249, 0.5968708, 0.712501", \
            "0.4865687, 0.5007055, 0.5141726, 0.5340697, 0.5471608, 0.5629726, 0.582235, 0.6060204, 0.6358913, 0.674135, 0.7902244", \
            "0.5660729, 0.5816179, 0.5964082, 0.6181417, 0.6322964, 0.6491984, 0.6695334, 0.6943315, 0.7251033, 0.7640685, 0.8808614");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.06058361, 0.08684622, 0.1176461, 0.1735795, 0.2168542, 0.2751926, 0.3538543, 0.4599403, 0.6030261, 0.7960387, 1.407636", \
            "0.06062106, 0.0868573, 0.1176483, 0.1735792, 0.2168525, 0.2751918, 0.353853, 0.4599394, 0.6030283, 0.7960379, 1.407631", \
            "0.0607657, 0.08695625, 0.1177068, 0.1736066, 0.2168721, 0.2752001, 0.3538554, 0.4599414, 0.6030263, 0.7960286, 1.407638", \
            "0.06096727, 0.08708281, 0.1178082, 0.1736988, 0.2169437, 0.2752484, 0.3538903, 0.459958, 0.6030366, 0.7960299, 1.407639", \
            "0.06148527, 0.08744013, 0.1180625, 0.173883, 0.217102, 0.2753834, 0.3539924, 0.4600386, 0.6030788, 0.7960664, 1.407631", \
            "0.06285471, 0.08823293, 0.1185876, 0.1742453, 0.2174237, 0.2756862, 0.3542671, 0.4602537, 0.603265, 0.7961817, 1.407681", \
            "0.0641854, 0.08905409, 0.1190931, 0.1745262, 0.2176472, 0.2758963, 0.3544632, 0.4604419, 0.60342, 0.7963138, 1.40774", \
            "0.06625748, 0.09034324, 0.1198855, 0.1749294, 0.217953, 0.2761481, 0.3546981, 0.4606711, 0.6036318, 0.7965102, 1.407863", \
            "0.06981573, 0.09267218, 0.1213025, 0.1756057, 0.2183989, 0.2764673, 0.3549701, 0.4609368, 0.6038974, 0.7967425, 1.408042", \
            "0.07510636, 0.0966141, 0.1239164, 0.176885, 0.2192125, 0.2769876, 0.355341, 0.4612418, 0.6041794, 0.7970479, 1.408278", \
            "0.08223295, 0.1025873, 0.128267, 0.1792254, 0.2207201, 0.2778888, 0.355913, 0.4616789, 0.6045508, 0.7973687, 1.40858");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.03038128, 0.03732501, 0.04497773, 0.05828015, 0.06833472, 0.08178542, 0.09991485, 0.1245618, 0.1583068, 0.2044846, 0.3539281", \
            "0.03040436, 0.03734839, 0.04499631, 0.05829321, 0.0683387, 0.08178642, 0.09992342, 0.1245873, 0.1582807, 0.204525, 0.3539158", \
            "0.03066825, 0.03757795, 0.04518897, 0.05843276, 0.06845435, 0.0818762, 0.09998379, 0.1246332, 0.1583444, 0.2045426, 0.3539316", \
            "0.03148076, 0.03837347, 0.04595803, 0.0591385, 0.06911458, 0.08248108, 0.1005091, 0.1250531, 0.1586756, 0.2047814, 0.3540046", \
            "0.03286684, 0.03975687, 0.0473009, 0.06037267, 0.07026666, 0.08351442, 0.1014316, 0.1258367, 0.1592976, 0.2052523, 0.3542779", \
            "0.03658145, 0.04339261, 0.0508222, 0.06369947, 0.07341418, 0.08644129, 0.1040774, 0.1281612, 0.1611935, 0.2067692, 0.3549678", \
            "0.03978438, 0.04656272, 0.05387103, 0.06652616, 0.07611433, 0.08898949, 0.1064173, 0.130252, 0.1629826, 0.208201, 0.3558352", \
            "0.0440257, 0.05080828, 0.05804016, 0.07049211, 0.07991328, 0.09256615, 0.109711, 0.1331357, 0.1654846, 0.2102431, 0.3569651", \
            "0.04969293, 0.05660271, 0.06380137, 0.07601264, 0.0852226, 0.09754988, 0.1143146, 0.137281, 0.169043, 0.2131134, 0.3586869", \
            "0.05710373, 0.06437738, 0.07171906, 0.08376169, 0.09269662, 0.1046281, 0.120835, 0.1431351, 0.1741057, 0.217248, 0.3609835", \
            "0.06539225, 0.07320852, 0.08094819, 0.09320794, 0.1020523, 0.1137136, 0.1294404, 0.1510108, 0.1810057, 0.2230299, 0.3643913");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.07368599, 0.09373161, 0.1166223, 0.1575877, 0.189062, 0.2313543, 0.288256, 0.3648778, 0.4681202, 0.6072942, 1.048043", \
            "0.08119409, 0.1014092, 0.1245087, 0.1657876, 0.1974376, 0.239903, 0.2969652, 0.3737307, 0.477097, 0.6163698, 1.057271", \
            "0.09013798, 0.1108491, 0.1342356, 0.1757693, 0.2075271, 0.2501263, 0.3073324, 0.3842466, 0.487746, 0.627142, 1.068239", \
            "0.1041722, 0.1253691, 0.1493828, 0.1916577, 0.223768, 0.2666844, 0.3240331, 0.4010886, 0.5047517, 0.6443165, 1.085689", \
            "0.1277929, 0.1511788, 0.1767643, 0.2205274, 0.253395, 0.296889, 0.3548952, 0.4325373, 0.5364839, 0.676205, 1.117932", \
            "0.1626827, 0.1907819, 0.2201912, 0.2688089, 0.304182, 0.3499904, 0.4099754, 0.4889725, 0.5940688, 0.7348253, 1.177228", \
            "0.1851325, 0.2173678, 0.2500983, 0.3029535, 0.3406737, 0.3889134, 0.4512956, 0.5324099, 0.639091, 0.7807378, 1.224675", \
            "0.210714, 0.2481592, 0.2857077, 0.3444529, 0.3854652, 0.4372977, 0.5031261, 0.5879035, 0.6976381, 0.8417282, 1.288389", \
            "0.2402491, 0.2841963, 0.3277772, 0.395, 0.440664, 0.4974784, 0.5685327, 0.6583597, 0.7734281, 0.9219765, 1.374276", \
            "0.2744871, 0.326552, 0.377535, 0.4553758, 0.5077785, 0.5715634, 0.6499184, 0.7472649, 0.869747, 1.02584, 1.490059", \
            "0.3145456, 0.3752598, 0.4350926, 0.5254283, 0.5858162, 0.6589697, 0.7473627, 0.8548622, 0.9877235, 1.154239, 1.637672");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.02570222, 0.03117939, 0.03730109, 0.04812199, 0.05635632, 0.06735482, 0.08207735, 0.1018275, 0.1283666, 0.1640733, 0.2769581", \
            "0.03399224, 0.04010769, 0.0467053, 0.05785794, 0.06621169, 0.07730265, 0.09202926, 0.1117692, 0.1383011, 0.174005, 0.2868826", \
            "0.04190596, 0.04867464, 0.05605774, 0.06842705, 0.07746628, 0.08921929, 0.1044826, 0.1245789, 0.1512979, 0.1869816, 0.2998371", \
            "0.05406623, 0.06209528, 0.07054121, 0.08430329, 0.0942154, 0.1068322, 0.1230962, 0.1443222, 0.1719722, 0.2084833, 0.3218889", \
            "0.07157347, 0.08205671, 0.09273259, 0.1097512, 0.1215735, 0.1363891, 0.1549191, 0.1784214, 0.2081516, 0.2466265, 0.3627613", \
            "0.09417572, 0.1081882, 0.1226246, 0.1452726, 0.1606171, 0.1793481, 0.2023453, 0.2305794, 0.2654208, 0.3090239, 0.4340571", \
            "0.1076237, 0.124211, 0.1410059, 0.1673558, 0.1853118, 0.2071323, 0.2334094, 0.2653707, 0.3042673, 0.3520752, 0.4858694", \
            "0.1218931, 0.1415331, 0.1614666, 0.1922534, 0.2131012, 0.2385561, 0.2692797, 0.3060091, 0.3501462, 0.4035666, 0.5496472", \
            "0.1369078, 0.1601401, 0.1837995, 0.2204208, 0.2449665, 0.2745463, 0.3103633, 0.353354, 0.4044686, 0.4652908, 0.6278573", \
            "0.1521629, 0.1796311, 0.2076661, 0.2512185, 0.2804696, 0.3156582, 0.3575605, 0.4076496, 0.4674934, 0.5383431, 0.7224781", \
            "0.1660237, 0.1987044, 0.2318605, 0.2833178, 0.317994, 0.3597789, 0.4095912, 0.4684281, 0.5378989, 0.6205328, 0.8326822");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.06056232, 0.08684757, 0.1176482, 0.1735802, 0.2168539, 0.2751911, 0.3538537, 0.4599422, 0.6030269, 0.7960378, 1.407643", \
            "0.06116641, 0.08715972, 0.1177804, 0.1735937, 0.2168565, 0.2751929, 0.3538543, 0.4599423, 0.6030277, 0.7960387, 1.407643", \
            "0.06362518, 0.08914273, 0.119187, 0.174292, 0.2172551, 0.2753678, 0.3538742, 0.4599383, 0.603028, 0.796038, 1.407641", \
            "0.06673505, 0.09225876, 0.1221187, 0.1768548, 0.2193639, 0.2769185, 0.3548964, 0.4604629, 0.6031828, 0.7960396, 1.407644", \
            "0.07532816, 0.1001184, 0.1294107, 0.1827465, 0.2245452, 0.2812938, 0.35832, 0.462907, 0.6048435, 0.7969927, 1.407629", \
            "0.09345653, 0.1183419, 0.1470472, 0.199087, 0.2396419, 0.2945865, 0.3694978, 0.4720346, 0.6113784, 0.801346, 1.409201", \
            "0.1083918, 0.1336792, 0.1625926, 0.2141976, 0.2540754, 0.3083843, 0.3819772, 0.4825153, 0.6202426, 0.8078254, 1.41165", \
            "0.1284129, 0.1544477, 0.1837555, 0.2356324, 0.2752309, 0.3287783, 0.4013511, 0.5001624, 0.6351727, 0.8202971, 1.417736", \
            "0.1542305, 0.1822192, 0.2126424, 0.2653344, 0.3053281, 0.3584607, 0.43032, 0.5274877, 0.6603063, 0.8416899, 1.430872", \
            "0.1869452, 0.2174541, 0.2505071, 0.3056199, 0.3463907, 0.4002098, 0.4718926, 0.5683172, 0.6987798, 0.8773312, 1.456054", \
            "0.2259245, 0.2599903, 0.2964426, 0.3566158, 0.3995711, 0.455041, 0.5278079, 0.6246852, 0.754284, 0.9297311, 1.497982");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.01912063, 0.02542901, 0.03288598, 0.04647636, 0.05700869, 0.07125223, 0.09049441, 0.1164727, 0.1515532, 0.1988872, 0.3489477", \
            "0.0222794, 0.02846345, 0.03554799, 0.04846315, 0.05849774, 0.07226645, 0.0910792, 0.1167773, 0.1516448, 0.1988976, 0.3489478", \
            "0.02516101, 0.03189379, 0.03942854, 0.05273719, 0.06283194, 0.07637276, 0.09465269, 0.1194913, 0.153472, 0.1998966, 0.349039", \
            "0.03106962, 0.03791481, 0.04552124, 0.05884091, 0.06893634, 0.08255994, 0.1007345, 0.1253682, 0.1588116, 0.2043085, 0.3509808", \
            "0.04219498, 0.05014168, 0.05861037, 0.07272416, 0.08306533, 0.0967299, 0.1146902, 0.1387998, 0.1711458, 0.2152245, 0.358208", \
            "0.06002628, 0.07026115, 0.08064919, 0.09708432, 0.108743, 0.123645, 0.1425794, 0.1672585, 0.1995864, 0.2428453, 0.3800251", \
            "0.07278621, 0.08445752, 0.09637082, 0.114964, 0.1276554, 0.1436711, 0.1639158, 0.1897165, 0.2228968, 0.2664013, 0.402342", \
            "0.08868449, 0.1023098, 0.1158124, 0.1370778, 0.1515355, 0.1691387, 0.1909985, 0.2184771, 0.2535074, 0.2981773, 0.4347059", \
            "0.1086577, 0.1248656, 0.1407078, 0.1647774, 0.1812933, 0.2014589, 0.2258686, 0.2556581, 0.292969, 0.340426, 0.4797982", \
            "0.1339145, 0.15324, 0.1720818, 0.2002966, 0.2189021, 0.2417973, 0.2697484, 0.3034375, 0.3440889, 0.3947743, 0.5404575", \
            "0.1651889, 0.188134, 0.2104899, 0.2438792, 0.2657652, 0.291783, 0.3231717, 0.3615682, 0.4077546, 0.4631238, 0.6184866");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.00710535, 0.008706529, 0.01054118, 0.0138098, 0.01630918, 0.01965851, 0.02415516, 0.03020212, 0.03834376, 0.04931469, 0.08405352", \
            "0.007018044, 0.008611119, 0.01044453, 0.01371983, 0.01622555, 0.0195821, 0.02408551, 0.03013774, 0.03828412, 0.04925872, 0.0840016", \
            "0.006929027, 0.008514239, 0.01034362, 0.01361925, 0.01612866, 0.01949042, 0.02400031, 0.03005977, 0.03821151, 0.04918962, 0.08393795", \
            "0.006808288, 0.008381747, 0.01020317, 0.01347464, 0.01598525, 0.01935138, 0.02386863, 0.02993758, 0.03809914, 0.04908669, 0.08384565", \
            "0.006682529, 0.008241947, 0.01005341, 0.01331645, 0.01582532, 0.01919274, 0.02371463, 0.02979121, 0.03796324, 0.0489622, 0.08374244", \
            "0.006601463, 0.008145417, 0.009944959, 0.01319553, 0.01569955, 0.01906417, 0.02358629, 0.02966641, 0.03784534, 0.04885391, 0.08365783", \
            "0.006591922, 0.008127307, 0.009920082, 0.01316309, 0.01566366, 0.01902556, 0.02354602, 0.02962633, 0.03780697, 0.04881886, 0.08363233", \
            "0.006615672, 0.008142182, 0.009927776, 0.01316241, 0.01565883, 0.01901712, 0.02353495, 0.02961396, 0.03779506, 0.04880925, 0.08363135", \
            "0.006685099, 0.008202229, 0.009980025, 0.01320523, 0.0156968, 0.01905057, 0.02356465, 0.02964111, 0.03782127, 0.04883642, 0.0836656", \
            "0.006818754, 0.008325844, 0.0100951, 0.01330975, 0.01579574, 0.01914408, 0.02365328, 0.02972588, 0.03790365, 0.04891818, 0.08375183", \
            "0.007037079, 0.008533726, 0.01029391, 0.01349707, 0.01597678, 0.01931888, 0.0238222, 0.02988975, 0.03806361, 0.04907585, 0.08391038");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.008870968, 0.007553467, 0.005945801, 0.002923767, 0.0005377172, -0.002711252, -0.007124114, -0.01310308, -0.02119094, -0.03212005, -0.06680138", \
            "0.008739013, 0.007420396, 0.005813251, 0.002794173, 0.0004107137, -0.002835939, -0.007246126, -0.01322292, -0.02130892, -0.03223655, -0.066917", \
            "0.008612423, 0.007288549, 0.005680945, 0.002665638, 0.0002854897, -0.002957586, -0.007363972, -0.01333703, -0.02141994, -0.03234462, -0.06702087", \
            "0.008501276, 0.007168865, 0.005558137, 0.002544307, 0.0001670458, -0.003072129, -0.007474268, -0.01344333, -0.02152267, -0.03244442, -0.06711533", \
            "0.008397263, 0.007050262, 0.005433112, 0.0024208, 4.833837e-05, -0.003183627, -0.007577289, -0.01353785, -0.02160906, -0.03252407, -0.06718484", \
            "0.008330068, 0.006960363, 0.005330244, 0.002313119, -5.61724e-05, -0.003280981, -0.007664454, -0.01361314, -0.0216725, -0.03257671, -0.06721974", \
            "0.008324928, 0.006940497, 0.005300645, 0.002276946, -9.268682e-05, -0.003315401, -0.007694487, -0.01363705, -0.02168971, -0.03258708, -0.0672189", \
            "0.008351726, 0.006950712, 0.005299118, 0.002265676, -0.0001062673, -0.003328719, -0.007704875, -0.01364235, -0.02168845, -0.03257903, -0.06719842", \
            "0.008426192, 0.007006196, 0.00534046, 0.002293461, -8.310858e-05, -0.00330766, -0.007683114, -0.01361716, -0.02165792, -0.03254192, -0.06714843", \
            "0.00856501, 0.007123626, 0.005441542, 0.002377544, -5.921431e-06, -0.003235143, -0.007612378, -0.01354524, -0.02158218, -0.0324607, -0.06705455", \
            "0.008784486, 0.007319745, 0.005619504, 0.002535695, 0.00014339, -0.003092789, -0.007474311, -0.01340838, -0.02144361, -0.03231803, -0.06690044");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.008840853, 0.01040451, 0.01219992, 0.01541998, 0.01789636, 0.02122633, 0.02570737, 0.03174352, 0.03987826, 0.05084569, 0.08558354", \
            "0.00869673, 0.01026677, 0.01207598, 0.01531964, 0.01781052, 0.02115465, 0.02564974, 0.03169853, 0.03984363, 0.05081944, 0.08556856", \
            "0.008611101, 0.01016609, 0.01197089, 0.01521974, 0.01771764, 0.02107073, 0.02557645, 0.03163642, 0.03979265, 0.05077866, 0.08554446", \
            "0.008550956, 0.01008745, 0.01187817, 0.01511504, 0.01761084, 0.02096592, 0.02547724, 0.03154588, 0.03971305, 0.05071074, 0.08549869", \
            "0.008507395, 0.01003117, 0.01180979, 0.01503085, 0.01751811, 0.02086625, 0.02537359, 0.03144231, 0.03961396, 0.05061941, 0.0854289", \
            "0.008478963, 0.009991925, 0.01176119, 0.01496917, 0.01744846, 0.02078784, 0.02528632, 0.0313472, 0.03951389, 0.0505187, 0.08533963", \
            "0.008480176, 0.009985054, 0.01174816, 0.01494883, 0.01742385, 0.0207586, 0.02525209, 0.03130797, 0.03946964, 0.05047058, 0.08528925", \
            "0.008508061, 0.0100005, 0.01175426, 0.01494412, 0.01741345, 0.02074233, 0.02522979, 0.03127951, 0.03943505, 0.05043013, 0.08524145", \
            "0.008589218, 0.0100616, 0.01179985, 0.01497174, 0.01743169, 0.02075124, 0.02522951, 0.03127023, 0.03941701, 0.05040381, 0.08520158", \
            "0.008769508, 0.01021017, 0.01192299, 0.01506446, 0.01750828, 0.02081161, 0.02527402, 0.03129953, 0.03943193, 0.05040527, 0.0851797", \
            "0.00910438, 0.01050001, 0.01217524, 0.01526985, 0.0176879, 0.02096477, 0.02540077, 0.03140061, 0.03950864, 0.05045933, 0.08519443");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.000408333, -0.001043793, -0.002762307, -0.005904047, -0.008343964, -0.01163899, -0.01608853, -0.02209588, -0.03020469, -0.04114859, -0.07584551", \
            "0.0002942781, -0.001144779, -0.002853795, -0.005984982, -0.008420667, -0.01171233, -0.01615972, -0.02216617, -0.0302738, -0.04121646, -0.07591137", \
            "0.0001880558, -0.001238073, -0.002935055, -0.00605253, -0.008480788, -0.01176591, -0.01620692, -0.02220799, -0.03031159, -0.04125235, -0.07594398", \
            "7.012353e-05, -0.001348418, -0.003035362, -0.006137157, -0.008556076, -0.01183155, -0.01626345, -0.02225506, -0.03035098, -0.04128502, -0.07596849", \
            "-2.461896e-05, -0.001449169, -0.003136148, -0.006231194, -0.008643629, -0.01191081, -0.01633316, -0.02231515, -0.03040133, -0.04132596, -0.07599391", \
            "-4.381901e-05, -0.001490219, -0.003192372, -0.006300398, -0.00871616, -0.01198358, -0.01640288, -0.02237941, -0.03045825, -0.04137485, -0.07602727", \
            "-7.521658e-07, -0.001463361, -0.003179458, -0.006303598, -0.008726968, -0.0120007, -0.01642453, -0.02240288, -0.03048181, -0.04139689, -0.07604401", \
            "9.668567e-05, -0.001385132, -0.0031189, -0.006265944, -0.008701494, -0.01198684, -0.01642075, -0.02240705, -0.03049113, -0.04140874, -0.07605578", \
            "0.0002728667, -0.001231838, -0.00298752, -0.006164829, -0.008617862, -0.0119212, -0.0163724, -0.02237419, -0.03047106, -0.04139802, -0.0760549", \
            "0.0005627266, -0.0009691174, -0.002751598, -0.005967538, -0.00844403, -0.01177269, -0.01624994, -0.02227699, -0.03039682, -0.04134331, -0.07602698", \
            "0.001002276, -0.0005605608, -0.002374503, -0.005637393, -0.008143448, -0.01150513, -0.01601779, -0.02208108, -0.03023608, -0.041215, -0.07594973");
        }
      }
    }
  }
}

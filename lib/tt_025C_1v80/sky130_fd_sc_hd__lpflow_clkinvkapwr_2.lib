/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_025C_1v80") {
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
      "0, 0.0002299591, 0.0004679974, 0.00111132, 0.002043901, 0.002880053, 0.003661018, 0.005134198, 0.006555471, 0.007989555, 0.009557564, 0.01141247, 0.01366102, 0.01547495, 0.01862348, 0.02224921, 0.02624862, 0.02929078, 0.03967892", \
      "0, 0.0005886952, 0.001198073, 0.00284498, 0.005232387, 0.007372935, 0.009372207, 0.01314355, 0.01678201, 0.02045326, 0.02446736, 0.02921592, 0.03497221, 0.03961586, 0.04767611, 0.05695798, 0.06719648, 0.0749844, 0.101578", \
      "0, 0.001513437, 0.003002433, 0.006777596, 0.01189844, 0.01631334, 0.02035872, 0.02789642, 0.03514626, 0.04242605, 0.05006152, 0.05829913, 0.06825872, 0.07528707, 0.08557797, 0.1063778, 0.1298573, 0.1443754, 0.190671", \
      "0, 0.004286832, 0.008080305, 0.01674589, 0.02747203, 0.0362897, 0.04419207, 0.05867502, 0.07245797, 0.08621042, 0.1003658, 0.1154075, 0.1336921, 0.1459003, 0.1626688, 0.1916945, 0.2360622, 0.2667574, 0.3528212", \
      "0, 0.01160723, 0.02055894, 0.039166, 0.06067114, 0.0777982, 0.09292755, 0.1203709, 0.1462876, 0.1720289, 0.1984544, 0.2267497, 0.2609276, 0.2832143, 0.3131626, 0.3628696, 0.4321347, 0.488278, 0.6524401", \
      "0, 0.02905909, 0.04846253, 0.08602556, 0.1275857, 0.1600644, 0.1885315, 0.239861, 0.2881258, 0.3359542, 0.3851135, 0.4379732, 0.5015315, 0.5425229, 0.5970803, 0.6860777, 0.8036921, 0.8978646, 1.196764", \
      "0, 0.04510432, 0.07312151, 0.1260195, 0.1836704, 0.2284381, 0.2675737, 0.3380041, 0.4041349, 0.4696263, 0.5369702, 0.6095079, 0.6965737, 0.7525351, 0.8267984, 0.9473748, 1.104498, 1.228136, 1.629567", \
      "0, 0.06839724, 0.1082442, 0.1819173, 0.2613425, 0.322746, 0.3763191, 0.4725958, 0.5629065, 0.6523077, 0.7442609, 0.8434374, 0.9623191, 1.03855, 1.139523, 1.302923, 1.51386, 1.677419, 2.214743", \
      "0, 0.1024254, 0.1586064, 0.2609533, 0.3703388, 0.4546492, 0.5280826, 0.6599149, 0.7834939, 0.9057918, 1.031604, 1.167439, 1.330083, 1.434204, 1.57193, 1.794268, 2.079446, 2.297974, 3.019664", \
      "0, 0.1512927, 0.2301426, 0.3721074, 0.5228238, 0.6387075, 0.7395379, 0.9204316, 1.089896, 1.257572, 1.430093, 1.616489, 1.839538, 1.982132, 2.170564, 2.474209, 2.861937, 3.156399, 4.130436", \
      "0, 0.2190884, 0.3283642, 0.523529, 0.7298251, 0.888074, 1.025698, 1.272434, 1.503495, 1.73208, 1.967317, 2.221604, 2.525698, 2.719948, 2.976433, 3.389298, 3.914785, 4.311271, 5.622488");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_fall";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0001952819, 0.0004023154, 0.0009792898, 0.001856205, 0.002666376, 0.003433994, 0.004904873, 0.006377036, 0.007917285, 0.009536689, 0.01129872, 0.01343399, 0.01494403, 0.01731104, 0.02244567, 0.02719398, 0.03028994, 0.04014816", \
      "0, 0.0004999218, 0.001029928, 0.002506982, 0.004751884, 0.006825922, 0.008791025, 0.01255648, 0.01632521, 0.02026825, 0.02441392, 0.02892472, 0.03439102, 0.03825671, 0.04431626, 0.05746093, 0.06961659, 0.07754224, 0.1027793", \
      "0, 0.001248952, 0.002521079, 0.005923674, 0.01084725, 0.01524614, 0.01933329, 0.02700579, 0.03446886, 0.042048, 0.0498311, 0.05797085, 0.06723329, 0.07320618, 0.08148714, 0.09667929, 0.1299347, 0.1479781, 0.194737", \
      "0, 0.003329614, 0.006506627, 0.0143954, 0.0250053, 0.03407842, 0.04231534, 0.05744863, 0.07180219, 0.08602867, 0.1003977, 0.1152139, 0.1318153, 0.142249, 0.1561899, 0.1796115, 0.2150234, 0.2632537, 0.3619786", \
      "0, 0.008700341, 0.01633469, 0.03378476, 0.05571056, 0.07381613, 0.0899733, 0.1192269, 0.1465521, 0.1732573, 0.1999856, 0.2274155, 0.2579733, 0.2770019, 0.3020979, 0.3430272, 0.3981397, 0.4524224, 0.6612642", \
      "0, 0.0216409, 0.03865595, 0.07492333, 0.1182169, 0.1531541, 0.1839957, 0.2393632, 0.2906333, 0.3403612, 0.3899017, 0.4406245, 0.4969957, 0.5319426, 0.57778, 0.6516412, 0.7475074, 0.825689, 1.183469", \
      "0, 0.03377054, 0.058771, 0.1104328, 0.1709612, 0.2194049, 0.2620143, 0.3382801, 0.4087078, 0.4768502, 0.5446361, 0.6139931, 0.6910143, 0.7386994, 0.8011752, 0.901433, 1.030299, 1.131828, 1.586804", \
      "0, 0.05179376, 0.08785142, 0.1605232, 0.2443856, 0.3111085, 0.3696441, 0.4741976, 0.5705479, 0.6636085, 0.756085, 0.850667, 0.9556441, 1.020585, 1.105538, 1.241602, 1.415286, 1.549353, 2.124349", \
      "0, 0.0786366, 0.1301884, 0.2318505, 0.347925, 0.4398074, 0.520262, 0.6637366, 0.7957532, 0.923097, 1.049542, 1.178826, 1.322262, 1.410938, 1.526855, 1.712159, 1.947588, 2.126896, 2.857204", \
      "0, 0.1180964, 0.1911214, 0.332996, 0.4935006, 0.6201136, 0.7308101, 0.9279816, 1.109204, 1.283845, 1.457152, 1.634315, 1.83081, 1.952233, 2.110877, 2.364161, 2.684773, 2.926821, 3.865542", \
      "0, 0.1737307, 0.2758961, 0.4717858, 0.69195, 0.8652022, 1.016497, 1.285745, 1.533014, 1.771144, 2.007353, 2.248779, 2.516497, 2.681876, 2.897875, 3.242403, 3.677474, 4.003946, 5.219555");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
    leakage_power () {
      when : "!A";
      value : 0.0001159588;
    }
    leakage_power () {
      when : "A";
      value : 0.008131074;
    }
    cell_leakage_power : 0.004123516;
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
      capacitance : 0.004580882;
      rise_capacitance : 0.005181682;
      fall_capacitance : 0.003980082;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.35;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01904396, 0.02503093, 0.03357109, 0.0520367, 0.06856646, 0.09337607, 0.1306712, 0.18679, 0.2712719, 0.3984703, 0.8784674", \
            "0.0257915, 0.03298825, 0.04289338, 0.06258533, 0.07943204, 0.1043169, 0.1416592, 0.1978121, 0.2823162, 0.4095327, 0.8895541", \
            "0.03314172, 0.04115727, 0.05181725, 0.07289213, 0.09079742, 0.1165761, 0.1543871, 0.2105851, 0.2951217, 0.422355, 0.9024008", \
            "0.04452694, 0.05476513, 0.06755425, 0.09119094, 0.1100263, 0.1367909, 0.1756618, 0.2329777, 0.3178329, 0.4451023, 0.9251752", \
            "0.06094042, 0.07526285, 0.09228302, 0.1216521, 0.1437019, 0.1735521, 0.2148615, 0.2736362, 0.3600127, 0.4883295, 0.9684443", \
            "0.08410688, 0.104211, 0.1281145, 0.1676699, 0.1958154, 0.2321738, 0.2800743, 0.3448127, 0.4353401, 0.5660376, 1.04883", \
            "0.0993385, 0.1233307, 0.1516875, 0.1987322, 0.2314663, 0.2728733, 0.3262098, 0.3967128, 0.4923028, 0.626676, 1.113143", \
            "0.1175299, 0.1458884, 0.1796819, 0.2353835, 0.2742312, 0.3222366, 0.3827445, 0.4606601, 0.5642023, 0.70547, 1.198704", \
            "0.1398581, 0.173157, 0.2132817, 0.2794261, 0.3255804, 0.3824762, 0.4524934, 0.5407091, 0.6545975, 0.8064829, 1.313527", \
            "0.1676258, 0.2064854, 0.2538398, 0.3327063, 0.3873711, 0.4550955, 0.5378663, 0.6396815, 0.7681932, 0.9348788, 1.46809", \
            "0.2015289, 0.2465574, 0.3018781, 0.3951514, 0.460155, 0.5401331, 0.6384209, 0.7577716, 0.9050702, 1.09171, 1.663971");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.02042259, 0.02658399, 0.0355333, 0.05494949, 0.07227473, 0.09824763, 0.1372714, 0.1959756, 0.2843372, 0.4173754, 0.9193858", \
            "0.02529804, 0.03284623, 0.04300814, 0.06334187, 0.0809351, 0.107007, 0.1461082, 0.2048669, 0.2932673, 0.4263303, 0.9283738", \
            "0.02987131, 0.03833899, 0.04973356, 0.07229657, 0.09094336, 0.1177105, 0.1571173, 0.2159379, 0.3043859, 0.437479, 0.9395622", \
            "0.03636272, 0.0471127, 0.06076789, 0.08621042, 0.1065211, 0.1350293, 0.1758836, 0.2356303, 0.324247, 0.4573737, 0.9594876", \
            "0.04401668, 0.05836761, 0.07634361, 0.1080223, 0.1319424, 0.1641395, 0.2083777, 0.2708999, 0.3614339, 0.4954326, 0.9975342", \
            "0.05088885, 0.07063189, 0.09495297, 0.1368385, 0.167399, 0.206867, 0.2588177, 0.3288128, 0.425527, 0.5634588, 1.068247", \
            "0.0532251, 0.07638815, 0.1049412, 0.1536686, 0.1890233, 0.2340944, 0.292106, 0.3684269, 0.4716342, 0.6150343, 1.125016", \
            "0.05393032, 0.08115803, 0.1145062, 0.1716456, 0.2123922, 0.2644831, 0.330438, 0.415344, 0.5272978, 0.6792541, 1.199781", \
            "0.05214942, 0.08406965, 0.1232048, 0.1900727, 0.2378637, 0.2979231, 0.3742012, 0.4704258, 0.5945797, 0.7589596, 1.299436", \
            "0.04658668, 0.08388803, 0.1298179, 0.2080818, 0.2641674, 0.3345569, 0.4225566, 0.5337834, 0.6739976, 0.8555296, 1.428839", \
            "0.0357579, 0.07903853, 0.1325768, 0.2241199, 0.2894336, 0.3718174, 0.4743723, 0.6023882, 0.7635283, 0.9671324, 1.587151");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01232991, 0.01917211, 0.03017493, 0.05578794, 0.07913745, 0.114383, 0.1674599, 0.2473874, 0.3677615, 0.5490332, 1.233141", \
            "0.01512613, 0.02253375, 0.03350806, 0.05787139, 0.08036029, 0.1148951, 0.1675968, 0.2473878, 0.3677616, 0.549035, 1.233154", \
            "0.01812352, 0.0253309, 0.03615677, 0.06123834, 0.08370064, 0.1177542, 0.1693932, 0.248162, 0.3678734, 0.5490334, 1.233132", \
            "0.02472049, 0.03217112, 0.04295493, 0.06684038, 0.08849914, 0.1219666, 0.1731761, 0.250956, 0.3697287, 0.5497161, 1.23314", \
            "0.03579453, 0.04470011, 0.0565912, 0.08076255, 0.1018912, 0.133785, 0.1826018, 0.2583755, 0.374712, 0.5527931, 1.233371", \
            "0.05265569, 0.06485587, 0.07959619, 0.1066166, 0.1284934, 0.1604453, 0.2078919, 0.2798131, 0.3914921, 0.5643845, 1.237072", \
            "0.06422268, 0.07867609, 0.09608655, 0.1259663, 0.1492738, 0.181874, 0.2295169, 0.3008671, 0.4093255, 0.5785498, 1.241953", \
            "0.07807672, 0.09547199, 0.1160227, 0.1503991, 0.1757695, 0.210367, 0.2589541, 0.330215, 0.4374522, 0.6016977, 1.253247", \
            "0.09509207, 0.1160258, 0.1405467, 0.1812241, 0.2097806, 0.2472936, 0.2985842, 0.3711186, 0.4780209, 0.639527, 1.275877", \
            "0.1162874, 0.1411856, 0.1708355, 0.2191249, 0.2528925, 0.2949683, 0.3503105, 0.4261972, 0.5347141, 0.6954079, 1.316967", \
            "0.1423636, 0.1714687, 0.2068792, 0.2645425, 0.3045295, 0.353951, 0.4155096, 0.4969934, 0.6091989, 0.7714435, 1.381438");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01087539, 0.0176434, 0.02850957, 0.05340553, 0.07603677, 0.1101336, 0.1614812, 0.2388185, 0.3552833, 0.5306675, 1.192594", \
            "0.01366764, 0.02072194, 0.03105012, 0.05472816, 0.07672324, 0.1104167, 0.1615388, 0.238819, 0.3552812, 0.5306625, 1.192589", \
            "0.01653318, 0.02376007, 0.03478291, 0.05878115, 0.08027227, 0.1128346, 0.1628079, 0.2392585, 0.3553049, 0.5306694, 1.192588", \
            "0.0226084, 0.03061094, 0.04177675, 0.06552091, 0.08680486, 0.1187909, 0.1676524, 0.2423856, 0.3568101, 0.5310565, 1.192585", \
            "0.03252767, 0.04264781, 0.0555382, 0.08065993, 0.1018394, 0.133087, 0.1802671, 0.2525553, 0.3636753, 0.5347126, 1.19269", \
            "0.04770341, 0.06110399, 0.07754174, 0.1071084, 0.1301743, 0.1626467, 0.2095196, 0.2795067, 0.385959, 0.550948, 1.196856", \
            "0.05807582, 0.07382546, 0.09274015, 0.1262182, 0.1512464, 0.1854746, 0.2337141, 0.3036095, 0.4086459, 0.5694942, 1.204242", \
            "0.07082186, 0.08918038, 0.1113892, 0.1492627, 0.1775775, 0.2145626, 0.2652559, 0.3369674, 0.4415245, 0.5995162, 1.220437", \
            "0.08664595, 0.1082091, 0.1341662, 0.1779423, 0.2098791, 0.2515613, 0.3060822, 0.3811784, 0.4879442, 0.6448419, 1.252224", \
            "0.1064995, 0.1319103, 0.162242, 0.2136364, 0.2500122, 0.2971778, 0.3582454, 0.4385603, 0.5498464, 0.709078, 1.304699", \
            "0.1310349, 0.1606087, 0.1962829, 0.2561537, 0.2987738, 0.3521256, 0.4212988, 0.5102527, 0.6284872, 0.793449, 1.38645");
        }
      }
    }
  }
}

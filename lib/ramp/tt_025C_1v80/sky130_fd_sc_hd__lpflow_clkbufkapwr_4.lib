/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_clkbufkapwr_4__tt_025C_1v80__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    always_on : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A";
      value : 0.01089613;
    }
    leakage_power () {
      when : "A";
      value : 0.002942538;
    }
    cell_leakage_power : 0.006919335;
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
      capacitance : 0.001883884;
      rise_capacitance : 0.002056826;
      fall_capacitance : 0.001710943;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.5746;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        /* simulated at no side input */
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911179, 0.007024548, 0.01694993, 0.0263295, 0.04089943, 0.06353192, 0.09868854, 0.1532997, 0.2381311, 0.5746");
          values ( \
            "0.08870012, 0.09648982, 0.1073009, 0.1289473, 0.1473829, 0.174773, 0.2163911, 0.2804812, 0.3797073, 0.5335697, 1.1436", \
            "0.09428101, 0.1020695, 0.1128791, 0.1345229, 0.1529612, 0.180359, 0.2219837, 0.2860763, 0.3853007, 0.5391794, 1.149161", \
            "0.1024374, 0.1102243, 0.1210276, 0.1426494, 0.1610765, 0.188473, 0.230108, 0.2942156, 0.3934515, 0.5473617, 1.157407", \
            "0.1180575, 0.1258293, 0.1365999, 0.158157, 0.176553, 0.2039369, 0.2455848, 0.309725, 0.4090026, 0.5629642, 1.173101", \
            "0.1473764, 0.1552119, 0.1659974, 0.1875304, 0.2059031, 0.2332712, 0.2749257, 0.3391038, 0.4384319, 0.5924391, 1.202434", \
            "0.1881314, 0.1972766, 0.2091941, 0.2317789, 0.250497, 0.2780395, 0.3196581, 0.3837713, 0.4830864, 0.6371184, 1.247369", \
            "0.2121851, 0.2223146, 0.2352286, 0.2588056, 0.2778746, 0.3056117, 0.3473929, 0.411543, 0.5107788, 0.6647681, 1.274991", \
            "0.2379691, 0.2492563, 0.2634898, 0.2885262, 0.3081327, 0.3361779, 0.3780151, 0.442192, 0.5415271, 0.6954172, 1.305554", \
            "0.2654508, 0.2780652, 0.2939279, 0.3210768, 0.3415225, 0.3700927, 0.4120968, 0.4761862, 0.5754553, 0.729491, 1.339437", \
            "0.293907, 0.3079991, 0.3257753, 0.3557662, 0.3775275, 0.4069828, 0.4493578, 0.5134071, 0.6124871, 0.7664203, 1.376391", \
            "0.3214413, 0.3370925, 0.356997, 0.390421, 0.4140936, 0.4449899, 0.4880859, 0.5522144, 0.6510839, 0.8047904, 1.414785");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911179, 0.007024548, 0.01694993, 0.0263295, 0.04089943, 0.06353192, 0.09868854, 0.1532997, 0.2381311, 0.5746");
          values ( \
            "0.105799, 0.1134503, 0.1237139, 0.1429493, 0.1582131, 0.1796481, 0.2106639, 0.2569796, 0.3278032, 0.4373432, 0.8712963", \
            "0.1124068, 0.1200553, 0.1303182, 0.1495596, 0.1648302, 0.1862729, 0.2172944, 0.2636108, 0.3344315, 0.443953, 0.8778774", \
            "0.1221086, 0.1297503, 0.1400029, 0.1592305, 0.1745005, 0.1959481, 0.2269776, 0.2733034, 0.344132, 0.4536655, 0.8875364", \
            "0.1406349, 0.1482658, 0.1584934, 0.1776811, 0.1929407, 0.2143921, 0.2454366, 0.2917822, 0.3626316, 0.4721869, 0.9060838", \
            "0.1762578, 0.1838514, 0.1940295, 0.2131592, 0.2284083, 0.2498722, 0.2809487, 0.3273374, 0.3982325, 0.5078361, 0.9418936", \
            "0.2378828, 0.2461235, 0.2568908, 0.2765623, 0.291984, 0.3135707, 0.3447284, 0.3911652, 0.4620931, 0.5717252, 1.005764", \
            "0.2789365, 0.287993, 0.2996952, 0.3205464, 0.3365824, 0.358719, 0.3902049, 0.4367174, 0.5076137, 0.6172115, 1.051254", \
            "0.3269785, 0.3369934, 0.3498861, 0.3723679, 0.3891934, 0.4120215, 0.4441223, 0.4911432, 0.5621525, 0.6716436, 1.105558", \
            "0.3839158, 0.3950252, 0.4093462, 0.4340267, 0.4520105, 0.4758501, 0.5087321, 0.5561752, 0.6275142, 0.7372194, 1.170847", \
            "0.4513659, 0.4636868, 0.4796488, 0.507058, 0.5266791, 0.5520133, 0.5860685, 0.6342375, 0.7057663, 0.8155014, 1.249214", \
            "0.5291935, 0.5427866, 0.5605253, 0.5910421, 0.6127091, 0.6401393, 0.6759117, 0.7252181, 0.7971912, 0.906815, 1.340737");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911179, 0.007024548, 0.01694993, 0.0263295, 0.04089943, 0.06353192, 0.09868854, 0.1532997, 0.2381311, 0.5746");
          values ( \
            "0.02214105, 0.0282368, 0.0381061, 0.06168066, 0.08446415, 0.1207301, 0.1782012, 0.2685411, 0.4095697, 0.6289038, 1.498973", \
            "0.02214104, 0.0282381, 0.03810679, 0.06168132, 0.08446559, 0.1207281, 0.1782011, 0.268543, 0.4095661, 0.6289048, 1.498957", \
            "0.02213931, 0.02823791, 0.03811044, 0.06169066, 0.08447416, 0.120734, 0.1782006, 0.2685417, 0.409574, 0.6289031, 1.498971", \
            "0.02214643, 0.02825516, 0.03814082, 0.06173241, 0.08450542, 0.1207504, 0.1782083, 0.2685412, 0.4095694, 0.6289004, 1.498969", \
            "0.02335851, 0.0291637, 0.03876725, 0.06207916, 0.08472615, 0.1208659, 0.1782551, 0.2685518, 0.4095701, 0.6289054, 1.498957", \
            "0.02935908, 0.03487704, 0.04372192, 0.06556952, 0.08726042, 0.1224246, 0.1790259, 0.2687992, 0.4096089, 0.6289046, 1.498967", \
            "0.03353354, 0.03919348, 0.04776702, 0.06865698, 0.08969233, 0.1242371, 0.1801554, 0.269429, 0.4098833, 0.6289312, 1.498973", \
            "0.03846887, 0.04450616, 0.05305511, 0.07297731, 0.09310019, 0.1265937, 0.1817215, 0.2703645, 0.4104083, 0.6292703, 1.498973", \
            "0.04432109, 0.05094092, 0.05982526, 0.0789834, 0.09803579, 0.1301361, 0.1838855, 0.2716177, 0.4111514, 0.6297431, 1.498993", \
            "0.05122349, 0.05860957, 0.06818698, 0.08710072, 0.1050683, 0.1354445, 0.1872754, 0.2734157, 0.4121076, 0.6303904, 1.499423", \
            "0.05914367, 0.06742412, 0.07798184, 0.09740923, 0.1145273, 0.143056, 0.1924123, 0.2762773, 0.4134225, 0.6311379, 1.499883");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911179, 0.007024548, 0.01694993, 0.0263295, 0.04089943, 0.06353192, 0.09868854, 0.1532997, 0.2381311, 0.5746");
          values ( \
            "0.02227196, 0.02719783, 0.03444524, 0.05042008, 0.06507613, 0.08789409, 0.1239794, 0.1814685, 0.2726658, 0.4160272, 0.9876302", \
            "0.02227186, 0.02719907, 0.03444569, 0.0504198, 0.0650754, 0.0878874, 0.1239828, 0.1814714, 0.2726625, 0.416021, 0.987636", \
            "0.02227188, 0.02720051, 0.03445163, 0.05042973, 0.06508384, 0.08789746, 0.1239784, 0.181471, 0.2726661, 0.4160354, 0.9876373", \
            "0.02227287, 0.02720795, 0.0344749, 0.05046861, 0.06512073, 0.0879182, 0.1239971, 0.1814769, 0.2726661, 0.4160243, 0.9876343", \
            "0.02234149, 0.02730697, 0.03460139, 0.05059858, 0.06522946, 0.08799685, 0.1240372, 0.1814888, 0.272673, 0.4160241, 0.9876309", \
            "0.02620324, 0.030939, 0.03772942, 0.05276479, 0.06683248, 0.08905183, 0.1246478, 0.1817894, 0.2727814, 0.4160537, 0.9876325", \
            "0.0301472, 0.03513316, 0.04196773, 0.05663453, 0.07028895, 0.09182662, 0.1265575, 0.1828269, 0.2731611, 0.4161528, 0.9876294", \
            "0.0349593, 0.04034574, 0.04744675, 0.06179938, 0.07494552, 0.09588017, 0.1298911, 0.1851327, 0.2744902, 0.4166563, 0.9876386", \
            "0.04083541, 0.04673426, 0.05435926, 0.0687706, 0.08142392, 0.1014649, 0.1342522, 0.1884238, 0.2766645, 0.4178873, 0.9876903", \
            "0.04795133, 0.05443495, 0.06279466, 0.07781362, 0.09017347, 0.1093058, 0.1405927, 0.1928874, 0.2795864, 0.4197465, 0.9884158", \
            "0.05626684, 0.06335276, 0.07258722, 0.08872819, 0.101221, 0.1196723, 0.1493759, 0.1993573, 0.2836014, 0.4220311, 0.9893671");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911179, 0.007024548, 0.01694993, 0.0263295, 0.04089943, 0.06353192, 0.09868854, 0.1532997, 0.2381311, 0.5746");
          values ( \
            "0.02137982, 0.02553879, 0.03257612, 0.04931767, 0.06491688, 0.08890727, 0.1258882, 0.1830997, 0.2717512, 0.4092987, 0.9544849", \
            "0.02124064, 0.02539893, 0.03243476, 0.0491718, 0.06477198, 0.08876721, 0.1257607, 0.1829694, 0.2716185, 0.4091669, 0.9543692", \
            "0.02108551, 0.02524272, 0.03227245, 0.04898598, 0.06457385, 0.08856697, 0.1255695, 0.1827884, 0.2714467, 0.4089992, 0.9542208", \
            "0.02088015, 0.02502231, 0.03201779, 0.04866091, 0.06421537, 0.08819626, 0.125214, 0.1824634, 0.2711562, 0.4087357, 0.9539905", \
            "0.02066011, 0.02473402, 0.03165149, 0.04819697, 0.06371205, 0.0876764, 0.1247115, 0.1820065, 0.2707575, 0.4083913, 0.9537109", \
            "0.02059821, 0.02459771, 0.03143053, 0.04786504, 0.0633269, 0.0872526, 0.124276, 0.1815923, 0.2703915, 0.4080852, 0.9535083", \
            "0.02067134, 0.02463085, 0.03141828, 0.04779058, 0.06322019, 0.0871183, 0.1241248, 0.1814398, 0.2702543, 0.407974, 0.9534503", \
            "0.02084556, 0.02476147, 0.03150124, 0.04780737, 0.06320136, 0.08706697, 0.1240497, 0.1813552, 0.2701772, 0.4079178, 0.9534475", \
            "0.02116148, 0.02502586, 0.03171323, 0.04794699, 0.06330107, 0.08712866, 0.1240803, 0.1813677, 0.2701886, 0.407944, 0.9535245", \
            "0.02168023, 0.02547926, 0.03210655, 0.0482598, 0.06356884, 0.08735227, 0.1242652, 0.1815252, 0.2703354, 0.4080977, 0.9537239", \
            "0.02246879, 0.02618245, 0.03273912, 0.04880334, 0.06406246, 0.08779593, 0.1246632, 0.1818869, 0.2706761, 0.4084359, 0.9540977");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002911179, 0.007024548, 0.01694993, 0.0263295, 0.04089943, 0.06353192, 0.09868854, 0.1532997, 0.2381311, 0.5746");
          values ( \
            "0.02534405, 0.02177545, 0.01563732, 0.0004562438, -0.01423283, -0.0373772, -0.07366194, -0.1303429, -0.2186145, -0.3559284, -0.9008781", \
            "0.02520061, 0.02163038, 0.01549038, 0.0003113966, -0.01437295, -0.0375123, -0.07379993, -0.1304783, -0.2187523, -0.3560426, -0.9009737", \
            "0.02506017, 0.02148624, 0.01533615, 0.0001395559, -0.01454751, -0.03768264, -0.07396365, -0.1306343, -0.2189049, -0.3561962, -0.9011193", \
            "0.02489906, 0.02131226, 0.01512986, -0.0001253614, -0.01483006, -0.03796252, -0.07422528, -0.1308709, -0.2191202, -0.3563964, -0.9013069", \
            "0.02470172, 0.02106095, 0.01480105, -0.0005569241, -0.01528969, -0.03841412, -0.07463532, -0.1312215, -0.2194123, -0.3566403, -0.9014907", \
            "0.02463382, 0.02089361, 0.01452205, -0.0009720463, -0.01575267, -0.03888819, -0.07507691, -0.1315971, -0.2197098, -0.3568658, -0.9016168", \
            "0.02472334, 0.02092207, 0.01448622, -0.001089826, -0.01590684, -0.03906412, -0.07525241, -0.1317503, -0.2198271, -0.3569442, -0.9016357", \
            "0.0249319, 0.02105957, 0.01455274, -0.001113379, -0.01597368, -0.03916275, -0.07536279, -0.131849, -0.2198963, -0.3569761, -0.9016037", \
            "0.02530793, 0.02134838, 0.01475899, -0.001008756, -0.01591988, -0.03915094, -0.07537539, -0.1318623, -0.2198886, -0.3569349, -0.9014951", \
            "0.02591841, 0.02184958, 0.01516032, -0.000724649, -0.01569484, -0.0389783, -0.07524003, -0.1317415, -0.2197584, -0.3567776, -0.9012706", \
            "0.02682595, 0.02262465, 0.01581448, -0.0002058009, -0.01524306, -0.03858816, -0.074899, -0.131429, -0.21945, -0.356452, -0.900884");
        }
      }
    }
  }
}

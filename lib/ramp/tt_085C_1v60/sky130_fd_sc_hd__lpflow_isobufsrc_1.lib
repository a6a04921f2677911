/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_085C_1v60__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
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
      capacitance : 0.001316716;
      rise_capacitance : 0.001316452;
      fall_capacitance : 0.00131698;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      internal_power () {
        when : "SLEEP";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.00174947, 0.001697673, 0.001640545, 0.001567162, 0.001493828, 0.001457759, 0.001469502, 0.001512351, 0.001599055, 0.00174825, 0.001979666");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.006658121, 0.006522627, 0.006429188, 0.006357642, 0.00632027, 0.006329898, 0.006360792, 0.006416901, 0.006509233, 0.006653685, 0.006867009");
        }
      }
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002094535;
      rise_capacitance : 0.002201286;
      fall_capacitance : 0.001987784;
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
            "0.0935482, 0.1141095, 0.1375315, 0.1791169, 0.2108674, 0.2533802, 0.3104497, 0.3871859, 0.4904624, 0.629665, 1.070366", \
            "0.09975613, 0.1202612, 0.1436627, 0.1852796, 0.2170684, 0.2596288, 0.31673, 0.3934829, 0.4967946, 0.6359885, 1.076871", \
            "0.1085511, 0.1289029, 0.152216, 0.1938179, 0.2256465, 0.2682779, 0.3254701, 0.402323, 0.5057307, 0.645035, 1.086005", \
            "0.1244045, 0.1445819, 0.1677992, 0.2093759, 0.2412446, 0.2839577, 0.341266, 0.4182539, 0.5217717, 0.6611575, 1.10189", \
            "0.1491263, 0.1691088, 0.1921691, 0.2336198, 0.2654653, 0.3081963, 0.3655698, 0.4426651, 0.5463446, 0.6858979, 1.127231", \
            "0.1817646, 0.2016759, 0.2246645, 0.2660959, 0.2978625, 0.3405066, 0.397838, 0.4749426, 0.5786809, 0.718328, 1.159883", \
            "0.2019055, 0.2217785, 0.2446461, 0.2858863, 0.3176694, 0.3604059, 0.417709, 0.4947701, 0.5984926, 0.7381551, 1.179791", \
            "0.2241719, 0.2441219, 0.2668889, 0.3079327, 0.3396071, 0.3822291, 0.4395853, 0.5167487, 0.620421, 0.7600609, 1.201732", \
            "0.2485817, 0.2688459, 0.2915814, 0.3324126, 0.3639538, 0.4064456, 0.4636793, 0.5407607, 0.6445699, 0.7842271, 1.225871", \
            "0.2743511, 0.2954084, 0.3183004, 0.3589484, 0.390328, 0.4326528, 0.4897302, 0.566669, 0.6703549, 0.8100759, 1.251786", \
            "0.2992625, 0.3219014, 0.3453689, 0.3860066, 0.4172117, 0.4593329, 0.5162133, 0.5929739, 0.6964996, 0.836084, 1.27794");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.1287946, 0.1384456, 0.1480008, 0.1628834, 0.1732026, 0.1861905, 0.2027086, 0.2239642, 0.2517182, 0.2883288, 0.4029237", \
            "0.1344914, 0.1441517, 0.153718, 0.168616, 0.1789416, 0.1919335, 0.2084465, 0.2296994, 0.257425, 0.2940622, 0.4086", \
            "0.1437833, 0.1534266, 0.1629862, 0.1778834, 0.1882122, 0.2012084, 0.2177265, 0.2389844, 0.2667123, 0.303335, 0.417814", \
            "0.1623821, 0.171995, 0.1815403, 0.1964361, 0.2067697, 0.2197739, 0.2363024, 0.2575726, 0.2853158, 0.3219565, 0.4364579", \
            "0.198692, 0.2082702, 0.2178091, 0.2327277, 0.2430859, 0.2561204, 0.2726818, 0.2939855, 0.3217618, 0.3584433, 0.4730605", \
            "0.2639777, 0.2738216, 0.2835428, 0.2986791, 0.3091548, 0.3223053, 0.3389737, 0.3603687, 0.3882154, 0.4249416, 0.5395984", \
            "0.3085859, 0.3191546, 0.3295077, 0.3454417, 0.3563508, 0.369905, 0.3868715, 0.4084666, 0.4364309, 0.4732086, 0.5878928", \
            "0.3607123, 0.3721746, 0.3832667, 0.4001242, 0.4115473, 0.4256575, 0.443245, 0.4654669, 0.4940081, 0.5311149, 0.6458402", \
            "0.4222454, 0.4348573, 0.4469339, 0.46501, 0.4770978, 0.4918895, 0.5101501, 0.5329892, 0.5620338, 0.5996582, 0.7153118", \
            "0.4947538, 0.5087513, 0.5220784, 0.5417699, 0.5547411, 0.5704226, 0.5895615, 0.6132219, 0.6429743, 0.6811199, 0.7972535", \
            "0.5779707, 0.5935158, 0.6082877, 0.6299659, 0.6440743, 0.6609136, 0.6811751, 0.7058932, 0.7365819, 0.7754666, 0.8922332");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.06058185, 0.08684493, 0.117646, 0.173578, 0.2168519, 0.2751908, 0.3538531, 0.4599418, 0.6030296, 0.7960367, 1.407642", \
            "0.06058236, 0.08684639, 0.1176461, 0.1735799, 0.2168548, 0.2751904, 0.3538547, 0.4599367, 0.6030229, 0.7960354, 1.407642", \
            "0.06058845, 0.08684726, 0.1176465, 0.1735794, 0.2168523, 0.2751902, 0.3538553, 0.4599422, 0.6030271, 0.7960392, 1.407632", \
            "0.06061784, 0.08685555, 0.1176481, 0.1735778, 0.2168527, 0.2751895, 0.353855, 0.459938, 0.603028, 0.7960355, 1.407644", \
            "0.06124541, 0.08716927, 0.1177645, 0.1735879, 0.2168525, 0.2751916, 0.3538512, 0.4599407, 0.6030219, 0.7960284, 1.407637", \
            "0.06269081, 0.08817411, 0.1186489, 0.1741794, 0.2173008, 0.2755007, 0.3540212, 0.4599497, 0.6030285, 0.7960388, 1.407631", \
            "0.06414113, 0.08902221, 0.1190843, 0.1746328, 0.2176896, 0.2758484, 0.3543464, 0.4602635, 0.6031674, 0.7960396, 1.407631", \
            "0.06653095, 0.09049623, 0.1199584, 0.1749717, 0.2180172, 0.2762562, 0.3547173, 0.4606084, 0.6035002, 0.7963024, 1.407636", \
            "0.07041106, 0.09308121, 0.1215609, 0.1757237, 0.2184859, 0.2765434, 0.3550685, 0.461007, 0.603869, 0.7966566, 1.4078", \
            "0.07628235, 0.09750265, 0.1245016, 0.1771759, 0.2193954, 0.2770938, 0.3554249, 0.4613463, 0.6043015, 0.797054, 1.408152", \
            "0.08426055, 0.1043257, 0.1295656, 0.1799213, 0.2211538, 0.2781432, 0.3560544, 0.4617689, 0.6046475, 0.7975267, 1.408531");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.03038104, 0.03732154, 0.04497846, 0.05827444, 0.06833221, 0.08177829, 0.09991976, 0.1245635, 0.1582935, 0.2045236, 0.3539303", \
            "0.03038022, 0.03732073, 0.04497519, 0.0582682, 0.06832943, 0.08177585, 0.09991937, 0.1245708, 0.158305, 0.2045043, 0.3538887", \
            "0.03039072, 0.03733464, 0.04498115, 0.05827961, 0.06833517, 0.08177205, 0.09992063, 0.1245699, 0.1582817, 0.2045256, 0.3539013", \
            "0.03042784, 0.03738109, 0.04502742, 0.05831185, 0.06836136, 0.08179986, 0.09992744, 0.1245767, 0.158288, 0.2045067, 0.3538987", \
            "0.03057152, 0.03754194, 0.04518131, 0.05844011, 0.06845815, 0.08186475, 0.09997668, 0.124621, 0.1583338, 0.2044977, 0.3539366", \
            "0.0331146, 0.03967862, 0.04695478, 0.05973525, 0.06952878, 0.08271785, 0.1006206, 0.1250694, 0.158627, 0.2047176, 0.3539585", \
            "0.03714256, 0.04373166, 0.05094022, 0.06346667, 0.07293607, 0.08569498, 0.1030764, 0.1269521, 0.1598931, 0.2055047, 0.3541771", \
            "0.04222476, 0.0488282, 0.05594767, 0.0682829, 0.07765844, 0.09030128, 0.1074796, 0.1309396, 0.1632667, 0.2080263, 0.3551444", \
            "0.04864825, 0.05542262, 0.0625124, 0.07459601, 0.08373955, 0.0960476, 0.1127851, 0.1358185, 0.1677245, 0.2120332, 0.3574528", \
            "0.05650839, 0.06366129, 0.07090584, 0.08285387, 0.09175723, 0.1036817, 0.1198928, 0.1422127, 0.1732186, 0.2165731, 0.3607256", \
            "0.0656315, 0.07333397, 0.0809568, 0.09305772, 0.1018095, 0.1133832, 0.1290182, 0.1505284, 0.1805028, 0.2225899, 0.3642544");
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
            "0.07117477, 0.09123826, 0.1141478, 0.1551332, 0.1866125, 0.2289073, 0.2858068, 0.3624177, 0.4656458, 0.6048091, 1.045568", \
            "0.07671955, 0.09686334, 0.1199561, 0.1612441, 0.1929024, 0.2353764, 0.2924424, 0.3692108, 0.4725733, 0.6118397, 1.052712", \
            "0.08525449, 0.1052751, 0.1283442, 0.1697241, 0.2014828, 0.2440882, 0.301303, 0.3782258, 0.4817359, 0.6211457, 1.062193", \
            "0.1006902, 0.120583, 0.1435332, 0.1848254, 0.216587, 0.2592427, 0.3165539, 0.3936073, 0.4972706, 0.6368325, 1.078241", \
            "0.126962, 0.1488091, 0.1718728, 0.2130652, 0.2447655, 0.2873745, 0.3446778, 0.4217718, 0.5255257, 0.6652167, 1.106903", \
            "0.1633905, 0.1911004, 0.2194806, 0.2649979, 0.2969421, 0.3395786, 0.3968798, 0.473969, 0.5777418, 0.7174942, 1.159433", \
            "0.1868316, 0.2189042, 0.2511046, 0.3018965, 0.3372444, 0.3813013, 0.4387112, 0.5158604, 0.6196666, 0.7594467, 1.201484", \
            "0.2133976, 0.2511785, 0.2884221, 0.3459835, 0.3854246, 0.4343303, 0.4951377, 0.5725469, 0.6764735, 0.8163302, 1.258482", \
            "0.2439107, 0.2887686, 0.332592, 0.3990974, 0.4438932, 0.4987777, 0.5662621, 0.6497008, 0.7545706, 0.8946316, 1.337007", \
            "0.2796781, 0.3326975, 0.3845416, 0.4625604, 0.5143666, 0.5770412, 0.6531249, 0.7460051, 0.8601989, 1.002532, 1.445428", \
            "0.3217992, 0.3835505, 0.4443192, 0.5359067, 0.5963918, 0.6688808, 0.7558046, 0.8605583, 0.9877131, 1.143385, 1.590936");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.02331051, 0.02879686, 0.03495221, 0.04578706, 0.05402136, 0.06501299, 0.07973348, 0.09948267, 0.1259947, 0.1616948, 0.2746017", \
            "0.0295945, 0.03506708, 0.04123304, 0.05209367, 0.06034142, 0.07134923, 0.08607606, 0.1058225, 0.132356, 0.1680493, 0.280891", \
            "0.03914137, 0.04440171, 0.05048605, 0.06132816, 0.06958298, 0.08060103, 0.09534055, 0.1151002, 0.1416359, 0.1773289, 0.2901578", \
            "0.05346862, 0.06061676, 0.06779253, 0.07887533, 0.0870557, 0.09804593, 0.112779, 0.132541, 0.1590886, 0.1947912, 0.3076344", \
            "0.07249506, 0.08254665, 0.09264872, 0.1081614, 0.1185367, 0.1310272, 0.1460275, 0.1657002, 0.1922027, 0.2278799, 0.3407019", \
            "0.09636996, 0.1105222, 0.1247908, 0.1467118, 0.1613486, 0.1789229, 0.1998493, 0.2246041, 0.2537469, 0.2893931, 0.4019894", \
            "0.1103144, 0.1271797, 0.1442045, 0.1703798, 0.1878525, 0.2088141, 0.2337436, 0.2631875, 0.2977752, 0.3382639, 0.4512098", \
            "0.1250411, 0.1451319, 0.1654317, 0.1966612, 0.217507, 0.2425034, 0.2722046, 0.3072358, 0.3483185, 0.396306, 0.5180961", \
            "0.1403138, 0.1642934, 0.1885512, 0.225888, 0.2508131, 0.2806906, 0.3161712, 0.357974, 0.4069203, 0.4639751, 0.6072473", \
            "0.1553516, 0.1840114, 0.2130459, 0.2577704, 0.2876348, 0.3234285, 0.3659165, 0.4159336, 0.4744371, 0.5425188, 0.7129393", \
            "0.1685922, 0.2027007, 0.2373179, 0.2907131, 0.3263897, 0.3691566, 0.4199132, 0.4796347, 0.5494257, 0.6305443, 0.8330598");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.06055563, 0.08684541, 0.1176469, 0.1735783, 0.2168528, 0.2751927, 0.3538526, 0.4599423, 0.6030293, 0.7960343, 1.407641", \
            "0.06057692, 0.08685185, 0.1176481, 0.1735804, 0.2168549, 0.2751898, 0.3538534, 0.4599371, 0.6030295, 0.7960382, 1.407639", \
            "0.06062837, 0.0868681, 0.1176531, 0.1735806, 0.2168539, 0.2751915, 0.3538547, 0.4599421, 0.6030282, 0.7960278, 1.407626", \
            "0.0614419, 0.0871044, 0.1177158, 0.1735864, 0.2168546, 0.2751926, 0.3538551, 0.4599399, 0.6030242, 0.7960376, 1.407644", \
            "0.07041087, 0.09314098, 0.1212187, 0.1743368, 0.2169738, 0.2752019, 0.353855, 0.4599422, 0.6030241, 0.7960285, 1.407644", \
            "0.09234794, 0.1146664, 0.1390613, 0.1867587, 0.2257899, 0.280146, 0.3555533, 0.4600007, 0.6030257, 0.7960364, 1.407628", \
            "0.1088696, 0.1319727, 0.1578214, 0.2024483, 0.2388894, 0.2904459, 0.3627506, 0.4635475, 0.6033388, 0.7960398, 1.407642", \
            "0.1304238, 0.1548084, 0.18171, 0.2280623, 0.2622066, 0.3099007, 0.3781392, 0.4745037, 0.6094247, 0.7970758, 1.40764", \
            "0.1580489, 0.1845283, 0.2131986, 0.2616798, 0.2974197, 0.3441777, 0.4068359, 0.497317, 0.6258883, 0.8066318, 1.407644", \
            "0.1922774, 0.2219599, 0.2535164, 0.3056054, 0.3432611, 0.3919528, 0.4553376, 0.5390566, 0.6592509, 0.8309889, 1.411829", \
            "0.232336, 0.2663443, 0.3020994, 0.3598207, 0.400603, 0.4524392, 0.5188705, 0.604818, 0.7174177, 0.8777315, 1.43297");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.01879094, 0.02527777, 0.03281654, 0.04646209, 0.05702313, 0.07127366, 0.09050186, 0.1164813, 0.1515567, 0.1988588, 0.348919", \
            "0.01845936, 0.02505527, 0.03269, 0.04640252, 0.05698365, 0.07125114, 0.09049913, 0.1164823, 0.1515566, 0.1988951, 0.3489749", \
            "0.02064068, 0.02622796, 0.03313109, 0.04628685, 0.05686682, 0.07118508, 0.0904705, 0.1164669, 0.1515415, 0.1988657, 0.34898", \
            "0.0285355, 0.03361679, 0.03903226, 0.05008748, 0.05930006, 0.07233101, 0.09065942, 0.1163855, 0.1515323, 0.1988822, 0.3489567", \
            "0.0413719, 0.04821175, 0.05506634, 0.06567925, 0.07299312, 0.08353527, 0.09898935, 0.1213773, 0.1534853, 0.199046, 0.3489779", \
            "0.06113842, 0.07058711, 0.0799116, 0.09413636, 0.1036623, 0.1152009, 0.1291006, 0.146822, 0.1731696, 0.2122036, 0.3502577", \
            "0.07502664, 0.08627409, 0.09728853, 0.113948, 0.125037, 0.1383888, 0.1544199, 0.1735989, 0.1971997, 0.2317294, 0.3588672", \
            "0.09220951, 0.1056512, 0.1187211, 0.1383335, 0.1512928, 0.1668268, 0.1853776, 0.2074754, 0.2337905, 0.2655545, 0.3796965", \
            "0.1138233, 0.1300015, 0.1456234, 0.1688793, 0.1841396, 0.2023331, 0.223952, 0.2495859, 0.2799716, 0.3159904, 0.4192233", \
            "0.1410491, 0.1606638, 0.179477, 0.2072614, 0.2253653, 0.2468403, 0.2722104, 0.3021468, 0.3374519, 0.3791215, 0.4868352", \
            "0.1743918, 0.1982171, 0.2209367, 0.2542431, 0.275793, 0.3012209, 0.3311033, 0.3661687, 0.4073151, 0.4556234, 0.5795715");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.007112407, 0.008718472, 0.01055597, 0.01382552, 0.01632472, 0.01967301, 0.02416817, 0.03021533, 0.03835645, 0.04933556, 0.08407128", \
            "0.007054343, 0.008655203, 0.01049089, 0.01376271, 0.0162646, 0.01961627, 0.02411446, 0.03016291, 0.038305, 0.04927496, 0.08401323", \
            "0.006969125, 0.008557103, 0.0103853, 0.01365614, 0.01616145, 0.01951892, 0.02402463, 0.03008018, 0.03822944, 0.04920602, 0.08395262", \
            "0.006826227, 0.00840045, 0.01022141, 0.01349099, 0.01600016, 0.01936481, 0.02388051, 0.02994806, 0.03810858, 0.04909563, 0.08385763", \
            "0.006688989, 0.008248258, 0.01005912, 0.01332094, 0.01582909, 0.01919583, 0.02371718, 0.02979364, 0.03796571, 0.04896537, 0.08374847", \
            "0.006603848, 0.008146771, 0.009945308, 0.01319452, 0.01569781, 0.0190618, 0.02358334, 0.02966343, 0.03784258, 0.04885186, 0.08365831", \
            "0.006597835, 0.008131828, 0.009923334, 0.01316466, 0.01566429, 0.01902535, 0.02354517, 0.02962508, 0.0378058, 0.04881834, 0.0836348", \
            "0.006628975, 0.008153675, 0.009937657, 0.01317022, 0.01566553, 0.01902276, 0.02353971, 0.0296181, 0.03779904, 0.04881359, 0.0836383", \
            "0.006710888, 0.008225752, 0.0100016, 0.01322435, 0.01571462, 0.01906712, 0.02358005, 0.0296556, 0.03783527, 0.04885038, 0.08368121", \
            "0.006863735, 0.008368252, 0.01013528, 0.01334713, 0.01583157, 0.01917838, 0.02368615, 0.02975751, 0.03793438, 0.04894843, 0.08378267", \
            "0.007108884, 0.008602784, 0.01036055, 0.01356057, 0.01603854, 0.01937883, 0.02388041, 0.02994632, 0.03811892, 0.04913029, 0.08396471");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.008860745, 0.007542319, 0.005933165, 0.002910164, 0.00052418, -0.002724103, -0.007135756, -0.01311467, -0.02119809, -0.032137, -0.06682054", \
            "0.008735833, 0.007418445, 0.005810776, 0.002789311, 0.0004039182, -0.002844901, -0.007257072, -0.01323517, -0.02132241, -0.03224959, -0.06692566", \
            "0.008639079, 0.00731927, 0.005710895, 0.002690056, 0.0003053198, -0.002942624, -0.007354067, -0.01333208, -0.02141892, -0.03234712, -0.06702591", \
            "0.008544416, 0.007217195, 0.005605607, 0.002585252, 0.000202421, -0.00304297, -0.007451432, -0.01342638, -0.02151076, -0.03243689, -0.06711445", \
            "0.008433749, 0.007092383, 0.005475444, 0.002458464, 8.167502e-05, -0.003155414, -0.007554544, -0.0135202, -0.02159591, -0.03251459, -0.0671812", \
            "0.008338209, 0.006972982, 0.005344697, 0.002327637, -4.252746e-05, -0.003268678, -0.00765377, -0.01360403, -0.02166507, -0.03257046, -0.06721524", \
            "0.008329528, 0.006948185, 0.005309745, 0.002286521, -8.343192e-05, -0.003306654, -0.007686374, -0.01362961, -0.02168287, -0.03258084, -0.06721298", \
            "0.008358323, 0.006959062, 0.005308168, 0.00227482, -9.730993e-05, -0.003319997, -0.007696398, -0.01363404, -0.02168028, -0.03257083, -0.06718984", \
            "0.008437678, 0.007018371, 0.005352717, 0.002305392, -7.141115e-05, -0.003296182, -0.007671731, -0.0136057, -0.02164617, -0.03252982, -0.06713532", \
            "0.008586439, 0.007144652, 0.005461921, 0.002396905, 1.290978e-05, -0.003216748, -0.007594196, -0.01352697, -0.02156357, -0.03244149, -0.06703392", \
            "0.008823388, 0.007356935, 0.005655125, 0.002569292, 0.0001759274, -0.003061194, -0.007443391, -0.01337782, -0.021413, -0.03228704, -0.06686805");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.008824146, 0.01038909, 0.01218475, 0.0154068, 0.01788479, 0.02121741, 0.02570131, 0.03174006, 0.03985916, 0.05083201, 0.08557054", \
            "0.008677992, 0.01024782, 0.01205789, 0.01530327, 0.0177952, 0.02114028, 0.02563636, 0.0316863, 0.03983304, 0.0508121, 0.0855684", \
            "0.008596221, 0.01015212, 0.01195757, 0.01520774, 0.01770621, 0.02106036, 0.02556681, 0.0316272, 0.03978443, 0.05077112, 0.08554004", \
            "0.00853509, 0.0100748, 0.01186756, 0.01510736, 0.01760451, 0.0209612, 0.02547391, 0.03154372, 0.03971163, 0.05070978, 0.08549776", \
            "0.008487602, 0.01001535, 0.01179671, 0.01502082, 0.01750989, 0.02086015, 0.02536991, 0.03144116, 0.03961498, 0.05062245, 0.08543395", \
            "0.008459324, 0.009974259, 0.01174572, 0.01495657, 0.01743732, 0.02077827, 0.0252786, 0.03134201, 0.03951149, 0.05051944, 0.08534548", \
            "0.008466227, 0.009970216, 0.01173397, 0.01493627, 0.01741241, 0.02074837, 0.02524324, 0.03130085, 0.03946483, 0.05046865, 0.08529409", \
            "0.008506779, 0.009994277, 0.01174587, 0.01493484, 0.01740427, 0.02073353, 0.02522161, 0.03127222, 0.0394291, 0.05042628, 0.08524402", \
            "0.008610869, 0.01007341, 0.01180545, 0.01497204, 0.01743009, 0.02074825, 0.02522562, 0.03126589, 0.0394127, 0.05040015, 0.08520192", \
            "0.008826618, 0.01025269, 0.01195469, 0.01508487, 0.01752361, 0.02082254, 0.0252813, 0.03130393, 0.03943418, 0.0504061, 0.08518057", \
            "0.00920666, 0.01058505, 0.01224598, 0.01532356, 0.01773289, 0.02100145, 0.02542987, 0.03142307, 0.03952551, 0.05047162, 0.08520099");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001656253, 0.003014428, 0.005486347, 0.007401545, 0.00998531, 0.01347103, 0.01817355, 0.02451766, 0.0330764, 0.0602");
          values ( \
            "0.0003983979, -0.001050478, -0.00276564, -0.00590353, -0.008340877, -0.01163421, -0.01608206, -0.02208492, -0.03017839, -0.0411179, -0.0758085", \
            "0.0002744194, -0.001160091, -0.002865462, -0.005993185, -0.008426697, -0.01171645, -0.01616127, -0.02216429, -0.03026874, -0.04120938, -0.07589702", \
            "0.0001694166, -0.001251714, -0.002945453, -0.006059877, -0.008486392, -0.01177014, -0.01620974, -0.02220806, -0.03030959, -0.04124726, -0.07593442", \
            "5.22241e-05, -0.001359413, -0.003042313, -0.006140693, -0.008558453, -0.01183308, -0.01626398, -0.02225507, -0.03035008, -0.04128282, -0.07596252", \
            "-4.877672e-05, -0.001463705, -0.003144449, -0.006233865, -0.008644074, -0.01190967, -0.01633103, -0.02231249, -0.03039856, -0.04132326, -0.07599119", \
            "-7.077595e-05, -0.001508275, -0.003203765, -0.006304239, -0.00871653, -0.01198098, -0.01639818, -0.02237321, -0.03045163, -0.04136824, -0.07602205", \
            "-2.332059e-05, -0.001478477, -0.003189033, -0.006306596, -0.008726407, -0.0119969, -0.01641796, -0.02239456, -0.03047259, -0.04138747, -0.07603612", \
            "8.462427e-05, -0.001391481, -0.003121318, -0.006263886, -0.008696899, -0.01197957, -0.01641095, -0.02239521, -0.03047806, -0.04139533, -0.07604409", \
            "0.0002796091, -0.001221294, -0.002974876, -0.006150539, -0.008602794, -0.01190517, -0.01635521, -0.02235583, -0.03045177, -0.04137856, -0.07603758", \
            "0.0005996263, -0.0009305155, -0.002712891, -0.005930351, -0.008408261, -0.01173853, -0.01621727, -0.02224548, -0.03036616, -0.04131359, -0.07600081", \
            "0.001083563, -0.0004797771, -0.002295711, -0.005563433, -0.008073266, -0.01143951, -0.01595715, -0.02202537, -0.03018479, -0.04116749, -0.07590962");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_inputiso1p_1__tt_025C_1v80__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002837654;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.0003032262;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.004170336;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.004161032;
    }
    cell_leakage_power : 0.002868062;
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
      capacitance : 0.001311398;
      rise_capacitance : 0.001309044;
      fall_capacitance : 0.001313752;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      /* left out (left_out.json): lpflow_inputiso1p_1 internal_power of A: rise_power 10.9 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001297117;
      rise_capacitance : 0.001306721;
      fall_capacitance : 0.001287513;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      internal_power () {
        when : "A";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("-0.001433665, -0.001488669, -0.001510228, -0.001522719, -0.001530757, -0.00153638, -0.001538679, -0.00154069, -0.001542497, -0.001544139, -0.001545608");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.001566413, 0.001566154, 0.001566061, 0.001566011, 0.001565986, 0.001565977, 0.001565974, 0.00156597, 0.001565967, 0.001565967, 0.001565971");
        }
      }
    }
    pin ("X") {
      direction : output;
      function : "(A|SLEEP)";
      max_capacitance : 0.1551;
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
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.05735341, 0.06947499, 0.08507152, 0.1159079, 0.141513, 0.1779473, 0.2299276, 0.3041893, 0.4103415, 0.5623604, 1.090973", \
            "0.06330284, 0.07538436, 0.09095938, 0.1218203, 0.1474499, 0.1839114, 0.2359057, 0.3101807, 0.4163915, 0.5683471, 1.096975", \
            "0.07175744, 0.08374524, 0.09926396, 0.1301339, 0.1558054, 0.1923212, 0.2443805, 0.3187182, 0.4249829, 0.5769971, 1.105474", \
            "0.08655397, 0.09848066, 0.1139382, 0.1447898, 0.1704914, 0.2070656, 0.2591905, 0.3335859, 0.4398962, 0.5918968, 1.120306", \
            "0.1066454, 0.1188942, 0.1344825, 0.1653775, 0.1910506, 0.2276288, 0.2797913, 0.3542513, 0.4606268, 0.6127179, 1.141637", \
            "0.1305957, 0.1435103, 0.1592808, 0.1901531, 0.2158846, 0.2525761, 0.3047955, 0.3792512, 0.4856547, 0.6377864, 1.166723", \
            "0.143605, 0.1572158, 0.1732574, 0.2041349, 0.2297953, 0.2664102, 0.3186918, 0.3932926, 0.4996799, 0.651809, 1.180777", \
            "0.1561639, 0.1708706, 0.1874107, 0.2184066, 0.2439991, 0.280525, 0.3327229, 0.4073221, 0.5139136, 0.6660257, 1.194977", \
            "0.167339, 0.1836241, 0.2010589, 0.2324042, 0.2579495, 0.2943715, 0.3464657, 0.4209731, 0.527515, 0.6798708, 1.208778", \
            "0.1753771, 0.1936907, 0.212626, 0.2447828, 0.2703543, 0.3066659, 0.3586269, 0.4330198, 0.5394618, 0.6917331, 1.220888", \
            "0.1776171, 0.1983243, 0.2193786, 0.2531579, 0.2789502, 0.3151957, 0.3669975, 0.4412433, 0.5475649, 0.6997316, 1.229036");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.1933601, 0.2090317, 0.2257598, 0.2527303, 0.2718312, 0.296273, 0.32801, 0.3700135, 0.426919, 0.5053077, 0.773014", \
            "0.1960213, 0.2116633, 0.2283809, 0.2553488, 0.2744501, 0.298888, 0.3306128, 0.3725944, 0.429372, 0.5078985, 0.775694", \
            "0.2027609, 0.2183706, 0.235063, 0.2620094, 0.2811043, 0.3055405, 0.3372637, 0.3792403, 0.4360122, 0.5144943, 0.7821728", \
            "0.2182255, 0.2338229, 0.250497, 0.2774175, 0.2965038, 0.3209364, 0.3526615, 0.3946444, 0.4514258, 0.5299122, 0.7975203", \
            "0.2501866, 0.265768, 0.2824172, 0.3093069, 0.3283846, 0.3528162, 0.3845482, 0.4265437, 0.4833412, 0.5618501, 0.8295067", \
            "0.3114319, 0.326963, 0.3435708, 0.3704314, 0.3895096, 0.4139544, 0.4457095, 0.4877336, 0.5445616, 0.6231028, 0.8908518", \
            "0.3590081, 0.3748868, 0.3916828, 0.4187139, 0.4378691, 0.4623845, 0.4942022, 0.536276, 0.5931398, 0.6717017, 0.9394446", \
            "0.4154395, 0.4323831, 0.4500951, 0.4782513, 0.4980376, 0.5230646, 0.5552504, 0.5975721, 0.6545784, 0.7332002, 1.00094", \
            "0.4827425, 0.501092, 0.5200363, 0.5494987, 0.5699147, 0.5957067, 0.6287935, 0.6721244, 0.7298922, 0.8088294, 1.076584", \
            "0.5630595, 0.5830873, 0.6037146, 0.6352385, 0.6566215, 0.6832959, 0.7171546, 0.7610851, 0.8195738, 0.8995857, 1.168277", \
            "0.6568054, 0.6786416, 0.7011878, 0.7354337, 0.7582452, 0.7862042, 0.8211799, 0.86602, 0.9251254, 1.005369, 1.275772");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.02269601, 0.03724473, 0.0577954, 0.100563, 0.136792, 0.1887082, 0.2630389, 0.3694327, 0.5217029, 0.7396482, 1.498093", \
            "0.0227018, 0.03725328, 0.05780007, 0.1005625, 0.1367902, 0.1887042, 0.263036, 0.3694311, 0.5217078, 0.7396612, 1.498095", \
            "0.02273462, 0.03728161, 0.05781366, 0.1005662, 0.1367922, 0.1887076, 0.2630395, 0.3694284, 0.5217052, 0.7396535, 1.498094", \
            "0.02319289, 0.03750389, 0.05790997, 0.1005865, 0.1367981, 0.1887069, 0.2630398, 0.3694281, 0.5217041, 0.7396596, 1.498096", \
            "0.02507312, 0.03889936, 0.05885878, 0.1010111, 0.137028, 0.188767, 0.2630405, 0.3694291, 0.5216982, 0.7396545, 1.498096", \
            "0.02869767, 0.0414307, 0.06044753, 0.1019391, 0.1377911, 0.189389, 0.2635075, 0.3697112, 0.521773, 0.7396578, 1.498089", \
            "0.03169839, 0.04375069, 0.06195177, 0.1025839, 0.1381633, 0.1897741, 0.2638278, 0.3700124, 0.5220797, 0.7397963, 1.498086", \
            "0.03562163, 0.04710518, 0.06429765, 0.1036838, 0.1387755, 0.1900459, 0.2641332, 0.3703316, 0.5223848, 0.7401056, 1.498087", \
            "0.04059662, 0.05183333, 0.0679406, 0.1055658, 0.1398834, 0.1905964, 0.2643687, 0.370604, 0.5227201, 0.7404295, 1.498334", \
            "0.0467023, 0.0582296, 0.07338862, 0.1087702, 0.1418779, 0.1916592, 0.2648553, 0.3708205, 0.5229767, 0.7407766, 1.49865", \
            "0.05392606, 0.06626638, 0.0809695, 0.1139272, 0.1453609, 0.1936412, 0.2658145, 0.3712569, 0.5232152, 0.7410551, 1.499009");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.03917211, 0.04921638, 0.06076675, 0.08147915, 0.09768572, 0.1201075, 0.1516495, 0.1968017, 0.2623824, 0.3582807, 0.7020173", \
            "0.0391721, 0.04921727, 0.06076635, 0.08148039, 0.09769031, 0.1201065, 0.1516445, 0.1968085, 0.2623815, 0.3582853, 0.7020008", \
            "0.03917198, 0.04921708, 0.06076965, 0.0814857, 0.09769332, 0.1201097, 0.1516478, 0.1968102, 0.2623826, 0.3582707, 0.7020175", \
            "0.03917191, 0.04921924, 0.06077872, 0.08149954, 0.09770867, 0.1201221, 0.1516529, 0.1968128, 0.2623659, 0.358284, 0.7019926", \
            "0.03917499, 0.0492354, 0.06081255, 0.0815489, 0.09775704, 0.1201633, 0.1516897, 0.1968244, 0.2623852, 0.3582693, 0.7019546", \
            "0.03932405, 0.04941727, 0.06100887, 0.08173344, 0.09791672, 0.1202903, 0.1517781, 0.1968767, 0.2624094, 0.3582949, 0.70198", \
            "0.04179055, 0.05139366, 0.06254374, 0.08278464, 0.09876103, 0.1209462, 0.1522647, 0.1972293, 0.2626388, 0.3584203, 0.7019909", \
            "0.04657934, 0.05623456, 0.06726953, 0.08714926, 0.1026958, 0.1243189, 0.1549473, 0.199127, 0.2638685, 0.3591195, 0.7021872", \
            "0.05264754, 0.0625632, 0.07339904, 0.09269515, 0.1080296, 0.1295509, 0.1601048, 0.2038263, 0.2677046, 0.3618224, 0.7027481", \
            "0.05997596, 0.07054032, 0.08165278, 0.1004598, 0.1151784, 0.135882, 0.1655887, 0.2089054, 0.2726862, 0.3661547, 0.7051206", \
            "0.06830354, 0.07969501, 0.09153312, 0.1104973, 0.1247525, 0.1446094, 0.173146, 0.215054, 0.2773244, 0.3702672, 0.7082678");
        }
      }
      timing () {
        /* simulated at A=0 */
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.06078422, 0.07291354, 0.0885297, 0.1194209, 0.1450664, 0.1815462, 0.2335716, 0.3078803, 0.4140776, 0.5661097, 1.094889", \
            "0.06657459, 0.07867935, 0.09427668, 0.1251785, 0.1508391, 0.1873383, 0.2393732, 0.3136874, 0.4199342, 0.5719279, 1.10055", \
            "0.07499783, 0.08702137, 0.1025601, 0.1334526, 0.1591402, 0.1956798, 0.2477647, 0.3221323, 0.4284385, 0.5804897, 1.109178", \
            "0.09021624, 0.1021573, 0.1176327, 0.1485032, 0.1742173, 0.210807, 0.262952, 0.337373, 0.443706, 0.5957493, 1.124034", \
            "0.1116206, 0.1238335, 0.1394229, 0.1703122, 0.1960031, 0.2326, 0.2847864, 0.35927, 0.4656764, 0.6178042, 1.146811", \
            "0.1372552, 0.1500308, 0.1657624, 0.1966565, 0.2224103, 0.2591258, 0.3113508, 0.3858412, 0.4922789, 0.6444467, 1.173482", \
            "0.1512743, 0.1646356, 0.1805872, 0.2114712, 0.2371599, 0.2738052, 0.3261195, 0.400736, 0.5071645, 0.659335, 1.18837", \
            "0.164922, 0.1792173, 0.1955753, 0.2265385, 0.2521624, 0.2887278, 0.3409658, 0.415605, 0.5222238, 0.6743839, 1.203412", \
            "0.1772248, 0.1929156, 0.2100066, 0.2412288, 0.2668002, 0.3032713, 0.3554165, 0.4299756, 0.5365668, 0.6889627, 1.217977", \
            "0.1863483, 0.2038896, 0.2222416, 0.2540854, 0.2796538, 0.3160195, 0.368048, 0.4425042, 0.5490087, 0.7013398, 1.230599", \
            "0.1895099, 0.2092516, 0.2294667, 0.2625811, 0.2882865, 0.3245676, 0.3764508, 0.4507773, 0.5571752, 0.7094139, 1.238856");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.2101474, 0.2258315, 0.2425705, 0.2695552, 0.2886591, 0.3130974, 0.3448283, 0.3868114, 0.4437098, 0.5220998, 0.7897945", \
            "0.2139591, 0.2296086, 0.2463364, 0.2733203, 0.2924276, 0.3168677, 0.3485915, 0.3905709, 0.4473679, 0.5259281, 0.7936902", \
            "0.2214683, 0.2370812, 0.253781, 0.2807407, 0.2998414, 0.3242791, 0.3560017, 0.3979777, 0.454753, 0.5332518, 0.8010315", \
            "0.2363096, 0.2519114, 0.2685939, 0.2955291, 0.3146195, 0.3390519, 0.370774, 0.4127539, 0.4695365, 0.5480364, 0.8157896", \
            "0.264705, 0.2802975, 0.2969628, 0.3238752, 0.3429592, 0.3673914, 0.3991172, 0.4411035, 0.4978916, 0.5763963, 0.8440904", \
            "0.3172811, 0.3328369, 0.3494731, 0.3763692, 0.3954599, 0.419908, 0.4516569, 0.4936682, 0.5504807, 0.6290082, 0.8967503", \
            "0.3570961, 0.3731418, 0.3900513, 0.4171782, 0.4363669, 0.4609027, 0.4927245, 0.5347923, 0.5916422, 0.6701865, 0.9379047", \
            "0.4052384, 0.421971, 0.4396762, 0.467931, 0.4877672, 0.5129082, 0.5451708, 0.587537, 0.6445645, 0.7231918, 0.9909351", \
            "0.4653243, 0.4828976, 0.5014303, 0.5308252, 0.5513243, 0.5772196, 0.6103866, 0.6537169, 0.7115888, 0.790611, 1.058435", \
            "0.5399376, 0.558612, 0.5782342, 0.6091336, 0.6305132, 0.6573366, 0.6914267, 0.7355957, 0.7942369, 0.8742014, 1.143005", \
            "0.6299355, 0.6500034, 0.6710193, 0.7038451, 0.726343, 0.7543429, 0.7896139, 0.8348864, 0.8944374, 0.9749856, 1.245089");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.02294736, 0.03748708, 0.05801287, 0.1007458, 0.1369564, 0.1888543, 0.2631764, 0.3695588, 0.5218263, 0.7397717, 1.498184", \
            "0.02294489, 0.03748814, 0.05801359, 0.1007444, 0.1369558, 0.1888583, 0.2631719, 0.3695592, 0.5218247, 0.7397582, 1.498192", \
            "0.02294696, 0.03749645, 0.05801618, 0.1007445, 0.1369532, 0.1888548, 0.2631753, 0.3695511, 0.521826, 0.7397694, 1.498195", \
            "0.02319897, 0.03761498, 0.05806025, 0.1007453, 0.1369502, 0.1888519, 0.2631698, 0.3695509, 0.5218189, 0.7397599, 1.498184", \
            "0.02486417, 0.03885315, 0.05886187, 0.1010956, 0.1371307, 0.1888895, 0.2631775, 0.3695526, 0.5218182, 0.7397718, 1.498185", \
            "0.02804549, 0.04101673, 0.06025374, 0.1019414, 0.1378461, 0.1894805, 0.2636115, 0.369816, 0.5218733, 0.7397745, 1.498197", \
            "0.03070959, 0.04302426, 0.06154021, 0.1024885, 0.1381761, 0.1898424, 0.2639326, 0.3701237, 0.5221886, 0.7399051, 1.498203", \
            "0.03424161, 0.04595048, 0.06354211, 0.103416, 0.1386903, 0.1900785, 0.2642265, 0.370441, 0.5225046, 0.7402244, 1.498211", \
            "0.03878081, 0.05012394, 0.06666472, 0.1049891, 0.1396103, 0.1905417, 0.2644252, 0.3707046, 0.5228405, 0.7405477, 1.49843", \
            "0.04438089, 0.05583511, 0.07137744, 0.1076547, 0.1412513, 0.1914152, 0.2648415, 0.3709022, 0.5230943, 0.7408986, 1.498796", \
            "0.05097819, 0.06307767, 0.07799624, 0.1119618, 0.1440858, 0.1930053, 0.2656155, 0.3712744, 0.5233148, 0.7411782, 1.499147");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.03917197, 0.04921616, 0.06076321, 0.08146945, 0.0976793, 0.1201011, 0.1516472, 0.1968107, 0.2623857, 0.3582885, 0.701969", \
            "0.03917211, 0.04921689, 0.06076332, 0.08147318, 0.09768014, 0.1201007, 0.1516446, 0.1968001, 0.2623692, 0.3582784, 0.7020194", \
            "0.03917195, 0.04921615, 0.06076595, 0.08147719, 0.09768416, 0.1201026, 0.1516502, 0.19681, 0.2623738, 0.3582847, 0.70201", \
            "0.03917217, 0.04921734, 0.06077009, 0.08148693, 0.09769647, 0.1201146, 0.1516571, 0.1968116, 0.2623792, 0.3582843, 0.7020161", \
            "0.03917368, 0.04922836, 0.06079428, 0.08152096, 0.09772923, 0.1201383, 0.1516755, 0.1968143, 0.2623948, 0.3582773, 0.7019656", \
            "0.03933071, 0.04940107, 0.0609717, 0.08167873, 0.09786045, 0.1202449, 0.1517442, 0.196874, 0.2623969, 0.3582841, 0.7020206", \
            "0.0416289, 0.05138561, 0.06258237, 0.08278493, 0.09874461, 0.1209301, 0.1522602, 0.1972332, 0.2626402, 0.3584336, 0.7020128", \
            "0.04428667, 0.0545023, 0.06607701, 0.08653799, 0.1023189, 0.1241043, 0.1548593, 0.1991286, 0.2638788, 0.359151, 0.7021695", \
            "0.0477957, 0.05829492, 0.07008177, 0.09071196, 0.1066436, 0.1285804, 0.1594236, 0.2034182, 0.2674438, 0.3616888, 0.7027653", \
            "0.05258307, 0.06343052, 0.07548289, 0.09629993, 0.1122149, 0.1340057, 0.1645127, 0.2082444, 0.2721075, 0.3657483, 0.7048419", \
            "0.05883437, 0.07013273, 0.08252753, 0.10356, 0.1194491, 0.1410579, 0.1711823, 0.2142236, 0.2770347, 0.3699141, 0.7076026");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.007904043, 0.01071654, 0.01446689, 0.02195045, 0.02817461, 0.03703609, 0.0496799, 0.06775077, 0.09359123, 0.1305734, 0.2591868", \
            "0.007872806, 0.01067312, 0.01441729, 0.02190743, 0.02813838, 0.03700624, 0.0496557, 0.0677276, 0.09357037, 0.1305429, 0.259167", \
            "0.007782917, 0.0105564, 0.01428569, 0.02178007, 0.02802241, 0.03690485, 0.04956847, 0.0676525, 0.09350363, 0.1304824, 0.2591176", \
            "0.007626764, 0.01037161, 0.01408471, 0.02157781, 0.02783017, 0.03672898, 0.04941213, 0.0675147, 0.09338135, 0.1303721, 0.2590188", \
            "0.007467826, 0.01018187, 0.01387321, 0.02135129, 0.02760416, 0.03651116, 0.0492096, 0.06733159, 0.09321806, 0.1302249, 0.2588957", \
            "0.007362034, 0.01004372, 0.01370988, 0.02116383, 0.02740933, 0.03631491, 0.04901917, 0.06715416, 0.09305803, 0.1300842, 0.2587852", \
            "0.007355713, 0.01002024, 0.01367234, 0.02111132, 0.02735071, 0.03625254, 0.04895631, 0.06709434, 0.09300462, 0.1300391, 0.2587575", \
            "0.007400515, 0.01004756, 0.01368484, 0.02110729, 0.02733931, 0.0362356, 0.04893669, 0.06707556, 0.09299012, 0.1300316, 0.2587665", \
            "0.007516007, 0.01014483, 0.01376618, 0.02117015, 0.0273934, 0.03628238, 0.04897865, 0.06711609, 0.09303285, 0.1300797, 0.2588303", \
            "0.007729641, 0.01033911, 0.01394322, 0.02132648, 0.02753944, 0.03641926, 0.04910851, 0.06724201, 0.09315856, 0.1302088, 0.2589735", \
            "0.008069896, 0.01065873, 0.01424441, 0.02160494, 0.0278062, 0.03667512, 0.04935523, 0.06748233, 0.09339599, 0.1304472, 0.2592227");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.011341, 0.008968976, 0.005546231, -0.00155201, -0.007592159, -0.01629256, -0.02880416, -0.04676959, -0.07252669, -0.1094581, -0.2380107", \
            "0.01118226, 0.008792745, 0.00536782, -0.001731296, -0.007771604, -0.01647203, -0.02898435, -0.04694987, -0.07271386, -0.1096261, -0.2381641", \
            "0.01107587, 0.008668681, 0.005240411, -0.001861363, -0.007902414, -0.01660295, -0.0291153, -0.047081, -0.07284429, -0.109759, -0.2383033", \
            "0.0109999, 0.008570335, 0.005136818, -0.001970869, -0.008014037, -0.01671519, -0.02922673, -0.04719074, -0.07295241, -0.1098655, -0.2384154", \
            "0.0109697, 0.008509205, 0.00506397, -0.002057655, -0.00810554, -0.01680792, -0.02931722, -0.04727679, -0.07303313, -0.1099408, -0.2384849", \
            "0.0109859, 0.008478689, 0.005009659, -0.002134744, -0.008188779, -0.01689111, -0.02939425, -0.04734331, -0.0730872, -0.109983, -0.2385085", \
            "0.01104877, 0.008508599, 0.00502037, -0.002142376, -0.008202616, -0.01690749, -0.02940915, -0.04735347, -0.0730907, -0.1099793, -0.2384926", \
            "0.01116142, 0.008585451, 0.005075115, -0.002109482, -0.008178191, -0.01688818, -0.02939086, -0.04733235, -0.07306409, -0.1099461, -0.238447", \
            "0.01134042, 0.00872554, 0.005189647, -0.002020762, -0.008100353, -0.01681817, -0.02932462, -0.04726567, -0.07299364, -0.1098699, -0.2383587", \
            "0.01161252, 0.008953027, 0.00538684, -0.001854044, -0.007947069, -0.0166756, -0.02918887, -0.04713232, -0.07285873, -0.1097307, -0.2382083", \
            "0.01200106, 0.009290376, 0.005688815, -0.001587138, -0.007695931, -0.01643779, -0.02896082, -0.04690966, -0.07263717, -0.1095068, -0.2379751");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.008468536, 0.01126886, 0.01501627, 0.02250931, 0.02874292, 0.03761592, 0.05027269, 0.0683555, 0.09421134, 0.1312039, 0.2598294", \
            "0.008404328, 0.01119721, 0.01493899, 0.02243437, 0.028672, 0.03754891, 0.05020845, 0.06829146, 0.09414438, 0.1311255, 0.2597631", \
            "0.008327042, 0.01109744, 0.01482363, 0.02231744, 0.02856238, 0.03744973, 0.05012031, 0.06821246, 0.09407277, 0.1310607, 0.259711", \
            "0.008186405, 0.01093063, 0.01464196, 0.02213389, 0.02838738, 0.03728931, 0.04997768, 0.06808718, 0.09396174, 0.1309597, 0.2596156", \
            "0.008047051, 0.01076332, 0.01445521, 0.02193345, 0.0281872, 0.0370964, 0.04979858, 0.06792603, 0.09381901, 0.1308338, 0.2595158", \
            "0.007952466, 0.01063845, 0.01430719, 0.02176328, 0.02801003, 0.03691763, 0.04962506, 0.06776455, 0.09367401, 0.1307063, 0.2594199", \
            "0.007944675, 0.01061425, 0.0142698, 0.02171194, 0.02795292, 0.03685681, 0.04956358, 0.06770584, 0.09362139, 0.130662, 0.2593929", \
            "0.007982343, 0.01063503, 0.01427649, 0.02170306, 0.02793704, 0.03683553, 0.0495395, 0.06768232, 0.09360189, 0.1306493, 0.2593966", \
            "0.008084965, 0.01071993, 0.01434612, 0.02175516, 0.02798079, 0.03687218, 0.04957126, 0.06771233, 0.09363375, 0.1306862, 0.259449", \
            "0.008279711, 0.01089587, 0.01450544, 0.02189471, 0.02811054, 0.03699311, 0.04968522, 0.0678221, 0.09374289, 0.1307983, 0.2595749", \
            "0.008594737, 0.01119101, 0.01478282, 0.02215035, 0.02835503, 0.03722718, 0.04991039, 0.06804077, 0.0939583, 0.1310142, 0.2598011");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002098362, 0.004298686, 0.008806248, 0.01260429, 0.0180404, 0.02582104, 0.03695739, 0.05289675, 0.07571058, 0.1551");
          values ( \
            "0.01237793, 0.01003797, 0.006619901, -0.0004733421, -0.006511531, -0.01521212, -0.02772628, -0.04569605, -0.0714578, -0.1083977, -0.2369502", \
            "0.01221627, 0.009856603, 0.006435796, -0.000659329, -0.006698363, -0.0153996, -0.02791537, -0.0458857, -0.07165551, -0.1085718, -0.2371127", \
            "0.01211138, 0.009730882, 0.006306499, -0.0007913959, -0.00683132, -0.01553284, -0.02804864, -0.04601973, -0.07178912, -0.1087101, -0.2372694", \
            "0.01203788, 0.009628775, 0.006199623, -0.000902753, -0.006944375, -0.01564636, -0.0281616, -0.04613153, -0.07190009, -0.1088204, -0.237382", \
            "0.01199822, 0.00955012, 0.00611108, -0.00100148, -0.007046184, -0.01574846, -0.02826133, -0.04622752, -0.07199202, -0.1089084, -0.2374668", \
            "0.01196696, 0.009468172, 0.006008941, -0.001120883, -0.007168975, -0.01586916, -0.02837513, -0.04633159, -0.07208594, -0.1089933, -0.2375391", \
            "0.01196885, 0.009442103, 0.005968333, -0.001175626, -0.007228062, -0.01592916, -0.0284326, -0.04638406, -0.07213218, -0.1090334, -0.2375703", \
            "0.01198203, 0.009429227, 0.005939227, -0.001221569, -0.007280002, -0.0159836, -0.02848549, -0.04643209, -0.07217359, -0.1090679, -0.2375933", \
            "0.01202797, 0.009447825, 0.005938399, -0.001243224, -0.007310063, -0.01601857, -0.02852089, -0.04646375, -0.07219874, -0.1090855, -0.2375977", \
            "0.01214197, 0.009529511, 0.005996331, -0.001210709, -0.007288669, -0.01600517, -0.02851093, -0.04645238, -0.07218215, -0.1090616, -0.2375593", \
            "0.01236782, 0.009716157, 0.006154708, -0.001082015, -0.007173488, -0.01590095, -0.02841365, -0.04635712, -0.07208433, -0.108958, -0.2374418");
        }
      }
    }
  }
}

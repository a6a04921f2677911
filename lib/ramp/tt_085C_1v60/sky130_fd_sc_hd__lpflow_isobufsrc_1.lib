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
          values ("0.001749472, 0.001697672, 0.001640545, 0.001567162, 0.001493828, 0.001457759, 0.001469502, 0.001512351, 0.001599055, 0.00174825, 0.001979666");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.006618659, 0.0064813, 0.006388822, 0.006319041, 0.006283032, 0.006293461, 0.006324647, 0.006381065, 0.006473824, 0.006618925, 0.006833182");
        }
      }
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002094332;
      rise_capacitance : 0.002201286;
      fall_capacitance : 0.001987378;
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
      max_capacitance : 0.0633;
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
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.0935482, 0.1144754, 0.138508, 0.1814385, 0.21437, 0.2586056, 0.3181734, 0.3985532, 0.5070674, 0.6538198, 1.120712", \
            "0.09975613, 0.1206265, 0.1446388, 0.1876053, 0.2205724, 0.2648544, 0.3244641, 0.404852, 0.5134041, 0.6601442, 1.1272", \
            "0.1085511, 0.1292658, 0.1531901, 0.1961446, 0.2291557, 0.273513, 0.3332153, 0.4136993, 0.5223574, 0.6691957, 1.13641", \
            "0.1244045, 0.1449428, 0.1687712, 0.2117047, 0.2447597, 0.2892039, 0.3490281, 0.429645, 0.5384159, 0.685303, 1.15226", \
            "0.1491263, 0.1694666, 0.193136, 0.2359459, 0.2689809, 0.3134456, 0.3733408, 0.4540771, 0.5630068, 0.7100983, 1.177591", \
            "0.1817646, 0.2020323, 0.2256292, 0.2684226, 0.3013684, 0.3457493, 0.405607, 0.4863597, 0.5953527, 0.7425457, 1.210288", \
            "0.2019055, 0.2221334, 0.2456061, 0.288205, 0.3211815, 0.3656628, 0.4254725, 0.5061829, 0.6151667, 0.7623759, 1.230211", \
            "0.2241719, 0.2444757, 0.2678439, 0.3102422, 0.3431089, 0.3874726, 0.4473609, 0.5281535, 0.6370892, 0.7842804, 1.252158", \
            "0.2485817, 0.2692013, 0.2925318, 0.3347108, 0.3674438, 0.4116762, 0.4714419, 0.5521809, 0.6612623, 0.8084439, 1.276303", \
            "0.2743511, 0.2957701, 0.3192502, 0.3612344, 0.3938014, 0.4378667, 0.497476, 0.5780726, 0.6870305, 0.8343178, 1.302213", \
            "0.2992625, 0.3222795, 0.3463277, 0.3882802, 0.4206664, 0.4645252, 0.5239368, 0.6043563, 0.7131533, 0.8603042, 1.328361");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.1287948, 0.1386046, 0.1483759, 0.1636621, 0.1743025, 0.1877378, 0.2048907, 0.2270544, 0.256155, 0.2946503, 0.4159662", \
            "0.1344915, 0.144311, 0.1540937, 0.1693953, 0.1800425, 0.1934809, 0.2106273, 0.2327886, 0.2618299, 0.3003762, 0.421644", \
            "0.1437834, 0.1535858, 0.1633616, 0.1786631, 0.1893132, 0.2027567, 0.2199075, 0.2420722, 0.2711166, 0.3096481, 0.4308671", \
            "0.1623821, 0.1721538, 0.1819153, 0.1972161, 0.2078712, 0.221323, 0.2384853, 0.2606631, 0.2897207, 0.3282691, 0.4494949", \
            "0.198692, 0.2084284, 0.2181841, 0.2335095, 0.2441899, 0.2576729, 0.2748685, 0.2970797, 0.326172, 0.3647614, 0.4861083", \
            "0.2639777, 0.2739833, 0.2839243, 0.2994706, 0.31027, 0.3238696, 0.3411722, 0.3634732, 0.3926331, 0.4312693, 0.5526556", \
            "0.3085859, 0.3193274, 0.3299118, 0.3462687, 0.3575071, 0.3715059, 0.3890974, 0.4115909, 0.4408586, 0.4795408, 0.6009555", \
            "0.3607123, 0.3723614, 0.3836977, 0.4009934, 0.4127536, 0.4273207, 0.4455445, 0.4686668, 0.4985018, 0.5374651, 0.6588951", \
            "0.4222454, 0.4350617, 0.4473997, 0.4659344, 0.4783675, 0.4936254, 0.5125249, 0.5362606, 0.5665915, 0.606094, 0.7283643", \
            "0.4947538, 0.5089773, 0.5225901, 0.5427668, 0.5560936, 0.5722508, 0.5920337, 0.6165901, 0.6476156, 0.6876087, 0.8103862", \
            "0.5779707, 0.5937669, 0.6088539, 0.6310559, 0.6455364, 0.6628624, 0.6837759, 0.7093866, 0.7413381, 0.7820428, 0.9053669");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.06058185, 0.08732101, 0.1189432, 0.1767328, 0.2216436, 0.2823769, 0.3645309, 0.4756706, 0.6260494, 0.8295322, 1.477535", \
            "0.06058236, 0.08732132, 0.1189432, 0.1767313, 0.2216422, 0.2823775, 0.3645295, 0.4756729, 0.626052, 0.8295424, 1.477542", \
            "0.06058845, 0.0873231, 0.1189441, 0.1767327, 0.2216434, 0.2823775, 0.3645281, 0.4756715, 0.626045, 0.8295369, 1.477538", \
            "0.06061784, 0.08733043, 0.118946, 0.1767321, 0.221643, 0.2823759, 0.3645296, 0.4756714, 0.6260533, 0.8295409, 1.47754", \
            "0.06124541, 0.08764088, 0.1190546, 0.1767388, 0.221644, 0.2823749, 0.364531, 0.4756683, 0.6260494, 0.8295335, 1.477538", \
            "0.06269081, 0.08864028, 0.1199318, 0.1773171, 0.2220784, 0.2826709, 0.3646805, 0.4756765, 0.6260477, 0.8295296, 1.477543", \
            "0.06414113, 0.08948052, 0.1203624, 0.1777662, 0.2224615, 0.2830144, 0.3650039, 0.4759739, 0.6261657, 0.8295425, 1.477542", \
            "0.06653095, 0.09094297, 0.1212184, 0.1781014, 0.222792, 0.2834167, 0.3653712, 0.4763154, 0.6264976, 0.8297806, 1.477539", \
            "0.07041106, 0.0935085, 0.1227925, 0.1788242, 0.2232414, 0.2837058, 0.3657706, 0.4767077, 0.6268629, 0.8301259, 1.477656", \
            "0.07628235, 0.0979026, 0.1256821, 0.1802235, 0.2241078, 0.2842301, 0.3660757, 0.4770619, 0.6272943, 0.830522, 1.478009", \
            "0.08426055, 0.104699, 0.1306754, 0.1828764, 0.2257862, 0.2852232, 0.3666746, 0.4774713, 0.6276453, 0.8309814, 1.478391");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.03038103, 0.03744474, 0.04529298, 0.05901789, 0.06944029, 0.08344132, 0.1023958, 0.1282537, 0.1637858, 0.2126117, 0.3711377", \
            "0.03038022, 0.03744452, 0.04528803, 0.05901134, 0.06942744, 0.08343712, 0.1023855, 0.128251, 0.163766, 0.2125743, 0.3711608", \
            "0.03039072, 0.03745622, 0.04529856, 0.05901972, 0.06943684, 0.08343316, 0.1023908, 0.1282508, 0.1637642, 0.2125913, 0.371152", \
            "0.03042784, 0.03750244, 0.04534301, 0.0590493, 0.06946853, 0.08345503, 0.1024018, 0.1282503, 0.1637776, 0.2126129, 0.3711634", \
            "0.03057152, 0.0376613, 0.04549891, 0.05916803, 0.06956529, 0.08352834, 0.1024408, 0.128284, 0.1637754, 0.2126161, 0.3711466", \
            "0.0331146, 0.03979376, 0.04725425, 0.0604497, 0.07060972, 0.08434107, 0.1030573, 0.128717, 0.1640664, 0.2127809, 0.3711574", \
            "0.03714256, 0.04384576, 0.05123981, 0.06416122, 0.07397996, 0.08727609, 0.1054344, 0.1305415, 0.1652892, 0.2135192, 0.3713753", \
            "0.04222476, 0.04894217, 0.05623904, 0.06897164, 0.07870101, 0.09185569, 0.1098286, 0.1344383, 0.1685171, 0.2159372, 0.3721839", \
            "0.04864825, 0.05553611, 0.06280291, 0.07527082, 0.08474733, 0.09755926, 0.1150819, 0.1392785, 0.172941, 0.2197913, 0.3743889", \
            "0.05650839, 0.06378161, 0.07119413, 0.08350805, 0.092734, 0.1051533, 0.1221108, 0.1455721, 0.1783038, 0.2242348, 0.3775197", \
            "0.0656315, 0.07346039, 0.08125735, 0.09370731, 0.1027636, 0.1148057, 0.1311524, 0.153773, 0.1854363, 0.2300693, 0.3809074");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.07404373, 0.09417241, 0.1174691, 0.1595528, 0.1920859, 0.2359804, 0.2952706, 0.3754046, 0.4837803, 0.6303742, 1.097142", \
            "0.07955448, 0.09977948, 0.1232746, 0.1656788, 0.1983981, 0.242479, 0.301943, 0.3822333, 0.4907385, 0.6374475, 1.104332", \
            "0.08839285, 0.1084703, 0.1319273, 0.1744108, 0.2072248, 0.2514292, 0.3110319, 0.3914679, 0.5001023, 0.6469346, 1.11393", \
            "0.1042123, 0.1241198, 0.1474325, 0.1898046, 0.2226135, 0.2668608, 0.3265538, 0.4071128, 0.5158952, 0.6628726, 1.130247", \
            "0.1313328, 0.1526251, 0.1759579, 0.2181982, 0.2509327, 0.2951264, 0.3548051, 0.4354044, 0.5442767, 0.691381, 1.159021", \
            "0.1689034, 0.1960085, 0.2243349, 0.2703059, 0.3031798, 0.347386, 0.4070539, 0.4876416, 0.5965336, 0.7437031, 1.2116", \
            "0.192934, 0.2243446, 0.2564785, 0.3078463, 0.3439118, 0.3891308, 0.4488975, 0.5295423, 0.6384657, 0.7856606, 1.253662", \
            "0.2198452, 0.2570466, 0.2942825, 0.3525076, 0.3927221, 0.4428435, 0.5053746, 0.5862253, 0.6952688, 0.8425413, 1.310666", \
            "0.250058, 0.2946956, 0.3387501, 0.406156, 0.4518493, 0.5080792, 0.5775217, 0.6637562, 0.773348, 0.9208277, 1.389184", \
            "0.2844798, 0.3379367, 0.3905166, 0.4699567, 0.5229004, 0.5871534, 0.665429, 0.761334, 0.879715, 1.028697, 1.497585", \
            "0.3244484, 0.3873263, 0.4494645, 0.5432616, 0.6052815, 0.6797216, 0.7691923, 0.8773219, 1.009011, 1.17083, 1.643063");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.02331051, 0.02889363, 0.03520795, 0.04639015, 0.0549296, 0.06636335, 0.08171817, 0.1024074, 0.1302532, 0.1678922, 0.2874791", \
            "0.0295945, 0.03516382, 0.04148908, 0.05269803, 0.06124941, 0.07269772, 0.08806619, 0.1087464, 0.1366155, 0.1742382, 0.2937456", \
            "0.03914137, 0.04449613, 0.05074043, 0.0619331, 0.0704913, 0.08195211, 0.09733326, 0.1180207, 0.1459022, 0.183512, 0.3030557", \
            "0.05346862, 0.06073707, 0.0680724, 0.07947127, 0.08795985, 0.0993952, 0.1147724, 0.1354648, 0.163351, 0.2009832, 0.320506", \
            "0.07249506, 0.08271559, 0.09304428, 0.1089602, 0.1196206, 0.1324684, 0.1480058, 0.1686168, 0.196462, 0.23407, 0.3535779", \
            "0.09636996, 0.1107594, 0.1253508, 0.1478356, 0.1628754, 0.1809526, 0.2025009, 0.228017, 0.2580958, 0.295558, 0.4148618", \
            "0.1103144, 0.1274622, 0.1448729, 0.1717229, 0.1896752, 0.2112319, 0.2368988, 0.2672384, 0.302925, 0.3447512, 0.4640662", \
            "0.1250411, 0.1454674, 0.1662292, 0.1982612, 0.2196789, 0.245386, 0.2759638, 0.3120545, 0.3544296, 0.403974, 0.5309113", \
            "0.1403138, 0.1646947, 0.1895045, 0.2278031, 0.2534091, 0.2841371, 0.3206571, 0.3637168, 0.4141921, 0.4731007, 0.6213244", \
            "0.1553516, 0.1844915, 0.2141866, 0.2600653, 0.2907454, 0.3275559, 0.3712846, 0.4228048, 0.4831185, 0.5533917, 0.7296128", \
            "0.1685922, 0.2032734, 0.2386795, 0.2934535, 0.330107, 0.3740848, 0.4263224, 0.4878336, 0.55978, 0.643488, 0.8528491");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.06055322, 0.08731882, 0.1189449, 0.1767315, 0.2216427, 0.2823752, 0.3645285, 0.4756727, 0.6260459, 0.8295372, 1.47753", \
            "0.06057316, 0.0873248, 0.1189456, 0.1767334, 0.2216435, 0.2823775, 0.3645285, 0.4756703, 0.6260532, 0.8295419, 1.477539", \
            "0.06060164, 0.08733563, 0.1189493, 0.176732, 0.221643, 0.2823775, 0.3645289, 0.4756688, 0.6260464, 0.8295354, 1.477524", \
            "0.06105003, 0.08747609, 0.118987, 0.1767368, 0.2216433, 0.2823768, 0.3645288, 0.4756726, 0.6260534, 0.8295418, 1.477542", \
            "0.06856641, 0.09243095, 0.1217254, 0.1771605, 0.2217098, 0.2823826, 0.3645318, 0.475673, 0.6260506, 0.8295422, 1.477535", \
            "0.08889378, 0.1125166, 0.1382112, 0.1884781, 0.2294468, 0.286491, 0.365709, 0.4756892, 0.6260521, 0.8295362, 1.477542", \
            "0.1044224, 0.1290289, 0.15632, 0.2033291, 0.2418077, 0.2961029, 0.3722355, 0.4784742, 0.6261489, 0.8295402, 1.477542", \
            "0.1251594, 0.1511302, 0.1795802, 0.2283186, 0.2641444, 0.314664, 0.3867652, 0.4885543, 0.6312378, 0.8300522, 1.477538", \
            "0.1525396, 0.1804916, 0.2106724, 0.2615651, 0.2990263, 0.347839, 0.4143477, 0.5102488, 0.6465248, 0.8383263, 1.477524", \
            "0.1875789, 0.2183728, 0.2512015, 0.3055, 0.3448147, 0.3957178, 0.4620851, 0.550578, 0.6783834, 0.8610437, 1.480226", \
            "0.2295068, 0.2641572, 0.3008451, 0.360403, 0.4026724, 0.4565757, 0.5258794, 0.615833, 0.7347497, 0.9057888, 1.498863");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.01879094, 0.02539501, 0.03313382, 0.04723035, 0.05819143, 0.07303002, 0.09311839, 0.1203308, 0.1571704, 0.2070838, 0.3661177", \
            "0.01845936, 0.02517418, 0.03300954, 0.047174, 0.0581546, 0.07300835, 0.09311293, 0.1203369, 0.1572025, 0.2071141, 0.3661341", \
            "0.02064068, 0.02633069, 0.03342493, 0.04703899, 0.05803963, 0.07294057, 0.0930836, 0.1203249, 0.157182, 0.2070912, 0.3661341", \
            "0.0285355, 0.03369636, 0.03927357, 0.05074384, 0.06034229, 0.07395871, 0.09322813, 0.1202643, 0.157175, 0.2070885, 0.366126", \
            "0.0413719, 0.0483249, 0.055334, 0.06623387, 0.07382134, 0.08488927, 0.1011825, 0.12484, 0.1588057, 0.2071652, 0.3661049", \
            "0.06113842, 0.07074358, 0.0802769, 0.09486371, 0.1046615, 0.1165298, 0.1308923, 0.1495685, 0.1776235, 0.2192399, 0.3668994", \
            "0.07502664, 0.08645819, 0.09771559, 0.1148027, 0.1261938, 0.1399315, 0.1564611, 0.176285, 0.2010964, 0.2380986, 0.3746075", \
            "0.09220951, 0.1058708, 0.1192276, 0.1393309, 0.1526422, 0.1686183, 0.1877295, 0.2105446, 0.2377778, 0.2710848, 0.3940482", \
            "0.1138233, 0.1302653, 0.1462257, 0.1700553, 0.1857225, 0.2044245, 0.2266921, 0.253128, 0.2845186, 0.3218312, 0.4319973", \
            "0.1410491, 0.1609821, 0.1802008, 0.2086621, 0.2272391, 0.2493029, 0.2754213, 0.3062753, 0.3427372, 0.3858453, 0.4979994", \
            "0.1743918, 0.198603, 0.2218089, 0.2559135, 0.2780188, 0.3041311, 0.3348703, 0.3709931, 0.4134504, 0.4633977, 0.5919515");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.007112407, 0.008747142, 0.01063266, 0.01400808, 0.0166002, 0.02008421, 0.02477727, 0.03111108, 0.03967131, 0.051239, 0.08804008", \
            "0.007054343, 0.008683825, 0.01056754, 0.01394569, 0.01654042, 0.02002793, 0.02472404, 0.03105861, 0.03961432, 0.05117853, 0.0879824", \
            "0.006969125, 0.008585484, 0.01046184, 0.01383947, 0.01643784, 0.01993159, 0.02463517, 0.03097686, 0.0395391, 0.05111094, 0.0879223", \
            "0.006826227, 0.008428695, 0.01029773, 0.01367429, 0.016277, 0.01977804, 0.02449221, 0.03084618, 0.03942011, 0.05100192, 0.0878286", \
            "0.006688989, 0.008276324, 0.01013516, 0.01350406, 0.016106, 0.01960947, 0.02432972, 0.03069309, 0.03927888, 0.05087284, 0.08772158", \
            "0.006603848, 0.008174595, 0.01002094, 0.01337717, 0.01597436, 0.01947532, 0.02419612, 0.0305636, 0.03915697, 0.050761, 0.08763246", \
            "0.006597835, 0.008159521, 0.009998719, 0.01334698, 0.01594054, 0.01943861, 0.0241578, 0.03052532, 0.03912055, 0.05072814, 0.08760951", \
            "0.006628975, 0.00818123, 0.01001278, 0.01335217, 0.01594139, 0.01943568, 0.02415209, 0.03051826, 0.03911394, 0.0507238, 0.08761403", \
            "0.006710888, 0.008253158, 0.01007644, 0.01340588, 0.01599001, 0.01947957, 0.02419205, 0.03055553, 0.03915013, 0.05076083, 0.08765777", \
            "0.006863735, 0.0083955, 0.0102098, 0.01352817, 0.01610641, 0.01959027, 0.02429761, 0.03065699, 0.03924899, 0.0508589, 0.08775984", \
            "0.007108884, 0.008629867, 0.01043473, 0.01374108, 0.01631276, 0.01979005, 0.0244912, 0.03084519, 0.03943307, 0.05104053, 0.0879422");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.008860728, 0.007517956, 0.005864223, 0.002737531, 0.0002584889, -0.003126142, -0.007735802, -0.01400292, -0.02250211, -0.03403627, -0.07078587", \
            "0.008735814, 0.007394118, 0.005741912, 0.002616562, 0.0001383648, -0.003246692, -0.007857472, -0.01412342, -0.02262502, -0.03414749, -0.0708893", \
            "0.008639061, 0.007294904, 0.005642035, 0.00251729, 3.987949e-05, -0.003344483, -0.00795453, -0.01422021, -0.02272178, -0.03424494, -0.07099144", \
            "0.008544404, 0.007192749, 0.005536673, 0.002412662, -6.27943e-05, -0.003444448, -0.008051501, -0.01431419, -0.0228132, -0.034335, -0.07107959", \
            "0.008433744, 0.007067781, 0.005406447, 0.002286261, -0.0001828495, -0.003555935, -0.008153545, -0.01440687, -0.02289724, -0.03441151, -0.07114587", \
            "0.008338208, 0.006948093, 0.005275465, 0.002155812, -0.0003062092, -0.00366784, -0.008251009, -0.01448882, -0.02296455, -0.03446556, -0.07117845", \
            "0.008329528, 0.006923088, 0.005240244, 0.002114607, -0.0003469422, -0.003705366, -0.008282896, -0.0145134, -0.02298131, -0.03447493, -0.07117533", \
            "0.008358323, 0.006933709, 0.005238275, 0.002102626, -0.0003609014, -0.003718471, -0.008292365, -0.014517, -0.0229777, -0.03446384, -0.07115123", \
            "0.008437678, 0.006992728, 0.005282339, 0.002132723, -0.0003353221, -0.003694735, -0.008267399, -0.01448802, -0.02294269, -0.03442179, -0.07109568", \
            "0.008586439, 0.007118688, 0.005390973, 0.002223574, -0.0002515761, -0.003615614, -0.008189865, -0.01440895, -0.02285941, -0.03433252, -0.07099324", \
            "0.008823388, 0.007330612, 0.005583526, 0.002395128, -8.934375e-05, -0.003460714, -0.008039457, -0.01425978, -0.02270843, -0.03417736, -0.07082636");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.00899655, 0.01057072, 0.01239992, 0.01571263, 0.01827525, 0.0217361, 0.02641089, 0.03272942, 0.04126972, 0.0528167, 0.08960886", \
            "0.008842724, 0.01042413, 0.01226967, 0.01560724, 0.01818502, 0.02165889, 0.0263461, 0.03267609, 0.04123037, 0.05279831, 0.08959617", \
            "0.008754767, 0.01032334, 0.01216535, 0.01550921, 0.01809447, 0.02157806, 0.0262764, 0.0326171, 0.04118201, 0.05275734, 0.0895799", \
            "0.008688215, 0.01024122, 0.0120709, 0.01540537, 0.01798999, 0.02147705, 0.02618261, 0.03253338, 0.0411094, 0.05269646, 0.08953862", \
            "0.008636102, 0.01017837, 0.01199685, 0.01531556, 0.01789221, 0.02137328, 0.02607639, 0.03242951, 0.04101239, 0.05260969, 0.0894764", \
            "0.008593523, 0.01012942, 0.01194088, 0.01524791, 0.01781653, 0.02128841, 0.02598228, 0.03232792, 0.0409071, 0.05250576, 0.08938882", \
            "0.00858066, 0.01011248, 0.01192047, 0.01522244, 0.01778766, 0.02125539, 0.02594433, 0.03228453, 0.04085855, 0.05245357, 0.08933723", \
            "0.00858762, 0.01011162, 0.01191391, 0.01520898, 0.01777018, 0.02123339, 0.02591718, 0.03225155, 0.04081931, 0.05240838, 0.08928586", \
            "0.008640797, 0.01014891, 0.01193974, 0.01522198, 0.01777643, 0.02123268, 0.02590924, 0.03223601, 0.04079576, 0.05237662, 0.08924057", \
            "0.008791004, 0.01026898, 0.01203712, 0.01529374, 0.01783504, 0.02127819, 0.02594182, 0.03225589, 0.04080311, 0.05237162, 0.08921263", \
            "0.00910818, 0.0105374, 0.01226661, 0.01547729, 0.01799442, 0.0214134, 0.02605334, 0.03234454, 0.04086994, 0.05241777, 0.08922116");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001677175, 0.003071727, 0.005625833, 0.007613581, 0.01030365, 0.01394419, 0.01887102, 0.02553862, 0.03456205, 0.0633");
          values ( \
            "0.0003983979, -0.001076826, -0.002838207, -0.006081408, -0.008611019, -0.01204033, -0.01668597, -0.02297575, -0.03148637, -0.04301677, -0.07977961", \
            "0.0002744194, -0.001186214, -0.00293766, -0.006170241, -0.008696409, -0.0121221, -0.01676505, -0.0230549, -0.03157321, -0.04310856, -0.07985771", \
            "0.0001694166, -0.001277498, -0.0030173, -0.006236129, -0.008755598, -0.01217483, -0.01681278, -0.02309826, -0.03161417, -0.04314681, -0.0798998", \
            "5.22241e-05, -0.001385241, -0.003113719, -0.006316429, -0.008826773, -0.0122371, -0.01686627, -0.02314455, -0.03165365, -0.04318128, -0.0799275", \
            "-4.877672e-05, -0.001489469, -0.003215683, -0.00640899, -0.008911596, -0.01231286, -0.01693213, -0.02320066, -0.03170107, -0.04322072, -0.07995549", \
            "-7.077595e-05, -0.001534342, -0.003275436, -0.006479668, -0.008984036, -0.01238385, -0.01699867, -0.02326051, -0.03175297, -0.04326456, -0.07998538", \
            "-2.332059e-05, -0.001504818, -0.003261227, -0.006482677, -0.008994557, -0.01240027, -0.01701875, -0.02328191, -0.03177376, -0.04328346, -0.07999905", \
            "8.462427e-05, -0.001418158, -0.003194228, -0.006441101, -0.008966266, -0.01238412, -0.01701275, -0.02328334, -0.0317797, -0.04329151, -0.08000687", \
            "0.0002796091, -0.001248375, -0.003048687, -0.006329325, -0.00887401, -0.01231176, -0.01695904, -0.02324577, -0.0317549, -0.04327585, -0.08000084", \
            "0.0005996263, -0.0009580812, -0.002787812, -0.006111177, -0.008682028, -0.01214812, -0.01682439, -0.02313873, -0.03167235, -0.04321352, -0.07996574", \
            "0.001083563, -0.0005079002, -0.00237194, -0.005746765, -0.008350266, -0.01185306, -0.01656887, -0.02292362, -0.03149605, -0.0430722, -0.07987816");
        }
      }
    }
  }
}

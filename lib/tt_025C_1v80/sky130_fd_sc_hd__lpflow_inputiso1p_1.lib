/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso1p_1__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    is_isolation_cell : "true";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002827037;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.0003639448;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.004263891;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.004260915;
    }
    cell_leakage_power : 0.002928947;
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
      capacitance : 0.001365261;
      rise_capacitance : 0.001462949;
      fall_capacitance : 0.001267573;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001372863;
      rise_capacitance : 0.001439131;
      fall_capacitance : 0.001306595;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A|SLEEP)";
      max_capacitance : 0.125;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!SLEEP";
        sdf_cond : "SLEEP == 1'b0";
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.05882605, 0.07119509, 0.08669408, 0.1165927, 0.140932, 0.1750738, 0.2230868, 0.2907174, 0.3860941, 0.5207405, 0.9795457", \
            "0.06469351, 0.07701856, 0.09248919, 0.1224045, 0.1467719, 0.1809483, 0.229001, 0.2966819, 0.3921211, 0.5268042, 0.9853719", \
            "0.07301862, 0.08524243, 0.1006474, 0.1305578, 0.1549621, 0.1891959, 0.2373139, 0.3050653, 0.4005804, 0.5353217, 0.9938664", \
            "0.08743884, 0.09959069, 0.1149274, 0.1448046, 0.1692314, 0.2035165, 0.2517069, 0.3195321, 0.415108, 0.5499009, 1.008616", \
            "0.1066396, 0.1190482, 0.1344921, 0.1644071, 0.1887968, 0.2230757, 0.2712968, 0.339182, 0.4348341, 0.5697163, 1.028658", \
            "0.1289988, 0.1419062, 0.1574541, 0.1873175, 0.2117607, 0.2461454, 0.2944467, 0.362319, 0.4579943, 0.5929209, 1.051955", \
            "0.1407702, 0.1542122, 0.1699538, 0.1997947, 0.2241669, 0.2584734, 0.3067954, 0.3748568, 0.4705149, 0.6054389, 1.064499", \
            "0.1516674, 0.1659792, 0.1820925, 0.2119992, 0.2363024, 0.2705212, 0.3187594, 0.3867618, 0.4826395, 0.6175881, 1.076641", \
            "0.1604917, 0.1761486, 0.192948, 0.2231011, 0.2473503, 0.2814675, 0.3296028, 0.3975139, 0.4933087, 0.6284487, 1.087557", \
            "0.1651411, 0.1826352, 0.2006436, 0.2314094, 0.255662, 0.2896712, 0.3376766, 0.4054722, 0.5011675, 0.6362173, 1.095576", \
            "0.1626261, 0.1823416, 0.2021847, 0.2342306, 0.258645, 0.2925813, 0.3404319, 0.4080789, 0.5036489, 0.6385916, 1.097971");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1961148, 0.2108225, 0.2260391, 0.2500534, 0.2667579, 0.2877978, 0.3145755, 0.3491818, 0.3948683, 0.4561618, 0.6586632", \
            "0.1986928, 0.213369, 0.2285743, 0.2525849, 0.2692916, 0.2903336, 0.3171316, 0.3517947, 0.397486, 0.4589527, 0.6605554", \
            "0.2055403, 0.2201835, 0.2353628, 0.25935, 0.2760495, 0.2970881, 0.3238863, 0.3585548, 0.4042625, 0.465783, 0.6678126", \
            "0.2213691, 0.2360001, 0.2511617, 0.2751247, 0.2918149, 0.3128488, 0.3396475, 0.3743206, 0.4200405, 0.4815835, 0.6838029", \
            "0.2541192, 0.2687355, 0.2838757, 0.3078112, 0.3244923, 0.345524, 0.372327, 0.4070096, 0.4527437, 0.5143073, 0.7166113", \
            "0.3169299, 0.3315018, 0.3466046, 0.3705109, 0.3871892, 0.4082292, 0.4350506, 0.4697573, 0.515518, 0.5771103, 0.7795036", \
            "0.3664192, 0.3812081, 0.3964359, 0.4204608, 0.437196, 0.4582914, 0.485164, 0.5199165, 0.5657125, 0.6273296, 0.8297313", \
            "0.42599, 0.4419363, 0.458085, 0.483149, 0.5004263, 0.5219579, 0.5491622, 0.584157, 0.6301144, 0.6918197, 0.8942588", \
            "0.497538, 0.5149111, 0.5323383, 0.5588043, 0.5767529, 0.5990559, 0.6271234, 0.6630487, 0.7098254, 0.7719642, 0.9745633", \
            "0.5836833, 0.6027319, 0.6218141, 0.6504291, 0.6694333, 0.6926878, 0.7216014, 0.7582352, 0.8057048, 0.8687808, 1.072791", \
            "0.6851873, 0.7060471, 0.7269861, 0.7582759, 0.7788046, 0.8034928, 0.8336539, 0.8713413, 0.9196243, 0.9831928, 1.188268");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02429674, 0.03927032, 0.05960764, 0.1007031, 0.134831, 0.1830719, 0.2512094, 0.3474398, 0.4833153, 0.6751968, 1.328773", \
            "0.0243013, 0.03927613, 0.05961291, 0.1007049, 0.1348315, 0.183069, 0.2512119, 0.3474394, 0.4833231, 0.6752053, 1.328777", \
            "0.02433302, 0.03930286, 0.05962715, 0.1007079, 0.1348322, 0.1830721, 0.2512115, 0.3474395, 0.4833216, 0.6751957, 1.328769", \
            "0.0247562, 0.03950584, 0.05971464, 0.100727, 0.1348379, 0.1830706, 0.2512117, 0.34744, 0.4833149, 0.6752, 1.328783", \
            "0.02643951, 0.04079913, 0.06061859, 0.1011632, 0.1350901, 0.1831531, 0.2512188, 0.3474359, 0.4833195, 0.6752026, 1.328788", \
            "0.02962075, 0.04298297, 0.06202394, 0.1020466, 0.1358653, 0.1838055, 0.2517377, 0.3477762, 0.4834506, 0.6752058, 1.328786", \
            "0.0323364, 0.0450111, 0.06334724, 0.1026322, 0.1362002, 0.1841761, 0.2520783, 0.3480886, 0.4837677, 0.6754256, 1.328777", \
            "0.03600007, 0.04800117, 0.06541403, 0.103635, 0.1367741, 0.1844409, 0.2523557, 0.3484304, 0.4840918, 0.6757398, 1.3288", \
            "0.04079741, 0.05232073, 0.06866462, 0.1053429, 0.1378134, 0.184986, 0.2526, 0.3486605, 0.4844441, 0.6760855, 1.329145", \
            "0.04682014, 0.05831877, 0.07362139, 0.1082496, 0.1396722, 0.1860197, 0.2531029, 0.3488969, 0.4846557, 0.676448, 1.329489", \
            "0.05401029, 0.0660582, 0.08065901, 0.1129706, 0.142891, 0.187917, 0.2540787, 0.349361, 0.4849051, 0.6766601, 1.329855");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.0396557, 0.04871924, 0.05885323, 0.07663668, 0.0902546, 0.1087262, 0.1341257, 0.1696457, 0.2200864, 0.292533, 0.5475669", \
            "0.03965568, 0.0487195, 0.05885491, 0.07663881, 0.09025802, 0.1087288, 0.1341305, 0.1696469, 0.2200768, 0.2925425, 0.5475654", \
            "0.03965573, 0.04872006, 0.05885701, 0.07664452, 0.09026285, 0.1087282, 0.1341333, 0.1696542, 0.2200941, 0.2925467, 0.5475671", \
            "0.0396559, 0.04872233, 0.05886463, 0.07665781, 0.09027507, 0.108744, 0.1341462, 0.1696546, 0.2200973, 0.2925477, 0.5475146", \
            "0.03965876, 0.0487373, 0.05889616, 0.07670168, 0.09032349, 0.1087805, 0.1341734, 0.169679, 0.2201089, 0.2925546, 0.5475641", \
            "0.03977601, 0.04888962, 0.05906741, 0.07686795, 0.09047139, 0.1089071, 0.1342624, 0.1697427, 0.22013, 0.2925753, 0.547562", \
            "0.04184758, 0.05049935, 0.0602933, 0.07773879, 0.09118677, 0.1094802, 0.1347153, 0.1700692, 0.2203618, 0.2927088, 0.5475642", \
            "0.04695015, 0.05563451, 0.06521941, 0.08205119, 0.09501062, 0.1127379, 0.1373404, 0.1720037, 0.2217, 0.2935607, 0.5478518", \
            "0.05325755, 0.06228452, 0.07177836, 0.08812246, 0.1008095, 0.1183174, 0.1427408, 0.176983, 0.2259017, 0.2967231, 0.5488095", \
            "0.06084111, 0.07052789, 0.08041141, 0.09649233, 0.1086611, 0.1254091, 0.1489561, 0.1826068, 0.2312486, 0.3016282, 0.5518345", \
            "0.06947172, 0.07996358, 0.0905745, 0.1071037, 0.1190123, 0.1351011, 0.1576175, 0.1899319, 0.2370489, 0.3063324, 0.5555572");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.0626502, 0.0750265, 0.09053912, 0.1204857, 0.1448636, 0.1790506, 0.2271113, 0.2947865, 0.3902064, 0.5248735, 0.983499", \
            "0.0684098, 0.08076091, 0.09625147, 0.1262017, 0.1505983, 0.1848098, 0.2329017, 0.3006247, 0.3961014, 0.5308002, 0.989427", \
            "0.07678404, 0.08904985, 0.1044735, 0.1343987, 0.1588154, 0.1930673, 0.2412094, 0.30899, 0.4045397, 0.5393466, 0.998139", \
            "0.09187039, 0.1040459, 0.1194007, 0.1492921, 0.1737263, 0.2080233, 0.2562297, 0.3240789, 0.4196761, 0.5544948, 1.01306", \
            "0.1129704, 0.1253638, 0.1408193, 0.1707101, 0.1951138, 0.2294095, 0.2776481, 0.3455553, 0.4412327, 0.576146, 1.035134", \
            "0.1380857, 0.1509033, 0.166434, 0.1963233, 0.2207863, 0.2551902, 0.3034811, 0.3713837, 0.4670906, 0.6020488, 1.061146", \
            "0.1517311, 0.1650002, 0.1806888, 0.2105491, 0.2349471, 0.2692805, 0.3176301, 0.3856908, 0.4813844, 0.6163474, 1.075485", \
            "0.1649122, 0.1789149, 0.1949077, 0.224808, 0.249143, 0.2833981, 0.3316714, 0.3997089, 0.4956252, 0.6305883, 1.089725", \
            "0.1765664, 0.1917321, 0.2082858, 0.2383677, 0.2626471, 0.2968116, 0.344994, 0.4129497, 0.50879, 0.6439706, 1.10316", \
            "0.1847143, 0.2015305, 0.2190842, 0.2496347, 0.2738993, 0.3079634, 0.3560314, 0.4238863, 0.5196383, 0.6547423, 1.114194", \
            "0.1864313, 0.2052813, 0.224415, 0.2559621, 0.2803247, 0.3143051, 0.3622353, 0.4299618, 0.5256084, 0.6606194, 1.12013");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2106924, 0.2256031, 0.2409997, 0.265241, 0.2820656, 0.3032244, 0.3301161, 0.364819, 0.4105998, 0.472022, 0.6737448", \
            "0.2143299, 0.229206, 0.2445919, 0.2688333, 0.2856642, 0.3068305, 0.3337491, 0.3685341, 0.4143398, 0.4759094, 0.6777938", \
            "0.22148, 0.2363354, 0.2517105, 0.2759516, 0.2927897, 0.3139693, 0.340908, 0.3757128, 0.4215549, 0.4832206, 0.68564", \
            "0.2360118, 0.2508648, 0.2662365, 0.2904764, 0.3073199, 0.3285107, 0.3554657, 0.3902936, 0.4361657, 0.4978633, 0.7004186", \
            "0.2643559, 0.2791866, 0.2945376, 0.3187603, 0.3356031, 0.3568013, 0.3837703, 0.4186175, 0.4645114, 0.5262329, 0.7288545", \
            "0.317241, 0.3320058, 0.3473084, 0.3714965, 0.3883373, 0.4095455, 0.4365352, 0.4714081, 0.5173301, 0.5790792, 0.7817801", \
            "0.3574303, 0.3726717, 0.388233, 0.4126342, 0.4295654, 0.4508556, 0.4779177, 0.5128499, 0.5588164, 0.6205948, 0.8232947", \
            "0.4063106, 0.422188, 0.4384715, 0.4638993, 0.4814272, 0.5033206, 0.5308527, 0.5661217, 0.6123114, 0.6742163, 0.8769859", \
            "0.4678159, 0.4844711, 0.5014942, 0.5279356, 0.5460621, 0.5686167, 0.5969576, 0.6331248, 0.6802244, 0.7427273, 0.9457832", \
            "0.544847, 0.5625261, 0.5805254, 0.6083025, 0.6272171, 0.6506165, 0.6798273, 0.7168316, 0.7646618, 0.8279856, 1.032497", \
            "0.6384126, 0.6573989, 0.6766596, 0.7061626, 0.7260872, 0.7505632, 0.7808794, 0.8189625, 0.8677607, 0.9318295, 1.13725");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02458232, 0.03953737, 0.05984406, 0.1009023, 0.1350085, 0.1832358, 0.2513654, 0.3475823, 0.4834529, 0.675332, 1.328885", \
            "0.02457847, 0.03953829, 0.05984579, 0.1009008, 0.1350085, 0.1832326, 0.251364, 0.3475822, 0.4834559, 0.6753289, 1.328901", \
            "0.0245787, 0.03954237, 0.05984872, 0.1008995, 0.135006, 0.1832342, 0.2513631, 0.3475813, 0.4834525, 0.6753313, 1.328902", \
            "0.02479348, 0.03964133, 0.05988369, 0.1008997, 0.1350033, 0.1832284, 0.2513564, 0.3475761, 0.483447, 0.6753306, 1.328903", \
            "0.02629133, 0.04078984, 0.06063658, 0.1012502, 0.135193, 0.1832748, 0.2513676, 0.3475756, 0.4834565, 0.6753289, 1.328889", \
            "0.02908257, 0.04266594, 0.06189156, 0.1020738, 0.1359247, 0.1838995, 0.2518418, 0.3478842, 0.4835582, 0.6753356, 1.328909", \
            "0.03147517, 0.04442305, 0.06302822, 0.1025756, 0.1362322, 0.1842651, 0.2521751, 0.3481988, 0.4838836, 0.6755322, 1.32891", \
            "0.03474003, 0.04701856, 0.0647973, 0.103428, 0.1367239, 0.1844876, 0.2524523, 0.3485319, 0.4842103, 0.6758581, 1.328932", \
            "0.03906952, 0.05080334, 0.0675744, 0.1048637, 0.1375959, 0.1849526, 0.252669, 0.3487725, 0.4845553, 0.6762012, 1.329254", \
            "0.044558, 0.05611133, 0.07184219, 0.1072903, 0.1391347, 0.1858099, 0.2531041, 0.3489916, 0.4847797, 0.6765686, 1.329619", \
            "0.05110736, 0.06302936, 0.0779522, 0.1112331, 0.141774, 0.1873559, 0.2539006, 0.3493997, 0.4850195, 0.6768069, 1.330003");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.0396557, 0.04871873, 0.05885047, 0.07662707, 0.09024715, 0.1087181, 0.134123, 0.169654, 0.2200957, 0.2925516, 0.54753", \
            "0.03965564, 0.04871884, 0.05885175, 0.07663176, 0.09024908, 0.1087196, 0.1341353, 0.1696506, 0.2200963, 0.2925405, 0.5475467", \
            "0.03965555, 0.04871951, 0.05885367, 0.07663454, 0.09025462, 0.1087234, 0.1341306, 0.1696575, 0.2200902, 0.2925412, 0.5475223", \
            "0.03965554, 0.04872095, 0.05885975, 0.07664816, 0.09026743, 0.1087388, 0.1341355, 0.1696609, 0.2200839, 0.2925326, 0.5475636", \
            "0.03965828, 0.04873332, 0.0588853, 0.07668517, 0.0903018, 0.1087622, 0.134166, 0.1696706, 0.22009, 0.2925534, 0.5475655", \
            "0.03984381, 0.04892654, 0.05907737, 0.07685456, 0.09044832, 0.1088872, 0.1342549, 0.1697288, 0.2201434, 0.2925712, 0.5475384", \
            "0.04225541, 0.05100632, 0.06077447, 0.07803457, 0.09140173, 0.1096346, 0.1348254, 0.1701538, 0.2204359, 0.2927443, 0.5476255", \
            "0.04497591, 0.05414968, 0.06426103, 0.0817989, 0.09505365, 0.1129628, 0.1376625, 0.1723699, 0.2219718, 0.2937216, 0.5478789", \
            "0.04854354, 0.05796343, 0.06825174, 0.08593441, 0.09931792, 0.1173903, 0.1422152, 0.1768763, 0.2260054, 0.2969235, 0.5489855", \
            "0.05338136, 0.06310743, 0.07362246, 0.09147991, 0.1048848, 0.1228871, 0.1475006, 0.1818622, 0.2308164, 0.301483, 0.5518077", \
            "0.05967322, 0.06980227, 0.08061622, 0.09869563, 0.1121172, 0.1300231, 0.1543962, 0.1882786, 0.2364522, 0.3061424, 0.5552956");
        }
      }
    }
  }
}

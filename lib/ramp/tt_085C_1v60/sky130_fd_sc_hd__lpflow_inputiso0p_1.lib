/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_inputiso0p_1__tt_085C_1v60__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso0p";
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.01644262;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.01658235;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.008631864;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.01762736;
    }
    cell_leakage_power : 0.01482105;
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
      capacitance : 0.001492684;
      rise_capacitance : 0.001487901;
      fall_capacitance : 0.001497467;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      internal_power () {
        when : "SLEEP";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("-0.002071835, -0.002072032, -0.002072095, -0.002072133, -0.002072155, -0.002072166, -0.002072169, -0.00207217, -0.002072173, -0.002072174, -0.00207218");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.002082396, 0.002073483, 0.002072619, 0.002072431, 0.002072416, 0.002072448, 0.00207247, 0.002072492, 0.002072513, 0.002072532, 0.002072533");
        }
      }
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001375903;
      rise_capacitance : 0.001364713;
      fall_capacitance : 0.001387093;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      internal_power () {
        when : "!A";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.001947898, 0.00185982, 0.001771733, 0.001670938, 0.001582517, 0.001542522, 0.001552731, 0.001592044, 0.001671451, 0.001807388, 0.002017157");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.005414408, 0.005251598, 0.005141085, 0.005054903, 0.005004086, 0.004999522, 0.005021343, 0.005066007, 0.005143038, 0.005266328, 0.005450543");
        }
      }
    }
    pin ("X") {
      direction : output;
      function : "(!SLEEP&A)";
      max_capacitance : 0.1368;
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
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.1084396, 0.1244293, 0.1429012, 0.1766232, 0.2034634, 0.2409481, 0.293718, 0.368342, 0.4742002, 0.6243461, 1.140325", \
            "0.1144345, 0.1304234, 0.1488965, 0.1826298, 0.2094878, 0.2469822, 0.2997655, 0.3744287, 0.4802605, 0.6303719, 1.146346", \
            "0.1216434, 0.1376234, 0.1560797, 0.1897992, 0.2166626, 0.2541701, 0.3069668, 0.3816376, 0.4874938, 0.6377111, 1.154159", \
            "0.1341397, 0.1500637, 0.1684649, 0.2021419, 0.2290064, 0.2665338, 0.3193616, 0.3940652, 0.499942, 0.6501657, 1.166297", \
            "0.1566034, 0.1725817, 0.1909787, 0.2246365, 0.2515044, 0.2890537, 0.341925, 0.4166818, 0.5226066, 0.6728586, 1.18886", \
            "0.1905342, 0.2074041, 0.2264412, 0.2607229, 0.2878289, 0.3254446, 0.3783425, 0.4531365, 0.5591151, 0.7094255, 1.225548", \
            "0.2127985, 0.2302786, 0.2497279, 0.2843268, 0.3115642, 0.3494587, 0.4025859, 0.4773968, 0.5833837, 0.7337102, 1.249872", \
            "0.2380017, 0.2563538, 0.27639, 0.3114685, 0.3388304, 0.3767557, 0.4299838, 0.5051714, 0.6112126, 0.761541, 1.277722", \
            "0.2658667, 0.2855323, 0.3064385, 0.3422471, 0.3698233, 0.4078349, 0.4610447, 0.5361676, 0.6425728, 0.7930934, 1.309264", \
            "0.295223, 0.3168728, 0.3391179, 0.3760646, 0.4040012, 0.4421912, 0.4954227, 0.5704798, 0.6767899, 0.8275517, 1.344013", \
            "0.3235071, 0.3478312, 0.3721017, 0.4108257, 0.4393578, 0.4778818, 0.5312092, 0.6062165, 0.7124287, 0.8630839, 1.38007");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.156157, 0.1703289, 0.1853165, 0.2098654, 0.2277473, 0.2513066, 0.2829693, 0.326397, 0.38698, 0.4723849, 0.7652153", \
            "0.162239, 0.176418, 0.1914177, 0.215986, 0.2338785, 0.2574462, 0.2891123, 0.3325321, 0.3930923, 0.4784946, 0.771236", \
            "0.1717189, 0.185885, 0.2008791, 0.2254524, 0.2433513, 0.2669268, 0.2986012, 0.3420289, 0.402597, 0.4879937, 0.7806732", \
            "0.1904582, 0.2046011, 0.2195714, 0.2441323, 0.2620351, 0.285619, 0.3173041, 0.360744, 0.4213242, 0.5067344, 0.7994211", \
            "0.2272823, 0.2413788, 0.256306, 0.2808413, 0.2987488, 0.3223484, 0.3540552, 0.3975187, 0.4581241, 0.5435597, 0.8363118", \
            "0.2964905, 0.3105274, 0.3254244, 0.3499662, 0.3678986, 0.3915364, 0.4232894, 0.4668013, 0.5274521, 0.6129359, 0.905788", \
            "0.3490681, 0.3637027, 0.3789223, 0.403719, 0.4217523, 0.4454728, 0.4772894, 0.5208465, 0.5815288, 0.6670303, 0.959903", \
            "0.4116043, 0.4274307, 0.4436812, 0.4697022, 0.4883401, 0.5125468, 0.5446466, 0.5883398, 0.6490682, 0.7345747, 1.027464", \
            "0.4865394, 0.503926, 0.5214729, 0.5490017, 0.5684149, 0.5934114, 0.6263063, 0.6706987, 0.7317733, 0.8173089, 1.110115", \
            "0.5761741, 0.5954901, 0.6147459, 0.6442864, 0.664721, 0.6906908, 0.7244286, 0.7694233, 0.8310452, 0.9171958, 1.210091", \
            "0.6804396, 0.7019675, 0.7232963, 0.7554398, 0.7772002, 0.804429, 0.8392874, 0.8851509, 0.9472764, 1.033549, 1.327401");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.03188947, 0.04757875, 0.06839774, 0.1112088, 0.1476398, 0.2000492, 0.2751566, 0.3823856, 0.535034, 0.7520108, 1.497851", \
            "0.03189598, 0.04758539, 0.06840312, 0.11121, 0.1476394, 0.2000451, 0.2751558, 0.3823842, 0.5350388, 0.7520124, 1.497856", \
            "0.03188944, 0.047583, 0.06840678, 0.1112107, 0.1476407, 0.2000475, 0.2751537, 0.3823855, 0.5350403, 0.7520038, 1.497863", \
            "0.03187605, 0.04759001, 0.06842485, 0.1112251, 0.1476457, 0.2000473, 0.2751562, 0.3823856, 0.5350327, 0.7520109, 1.497863", \
            "0.03261481, 0.04804137, 0.06870393, 0.111351, 0.1477135, 0.2000793, 0.2751659, 0.3823857, 0.5350399, 0.7520123, 1.497852", \
            "0.03527651, 0.05075538, 0.07120225, 0.113188, 0.1490552, 0.2009383, 0.275588, 0.3824984, 0.5350592, 0.7520133, 1.497867", \
            "0.03736215, 0.05270702, 0.07285139, 0.1145133, 0.1503231, 0.2019566, 0.2763863, 0.383091, 0.5353012, 0.7520265, 1.497873", \
            "0.04037223, 0.05547175, 0.07521699, 0.1161454, 0.151522, 0.203031, 0.277307, 0.3838034, 0.5359315, 0.7524573, 1.497864", \
            "0.04474498, 0.05953378, 0.07868969, 0.1185964, 0.1533374, 0.2042067, 0.2781539, 0.3846093, 0.5365896, 0.7530775, 1.497986", \
            "0.05076794, 0.06546209, 0.08388521, 0.1223377, 0.1561729, 0.2061336, 0.2792841, 0.3852438, 0.5372912, 0.7537049, 1.498637", \
            "0.05830151, 0.07351596, 0.09135873, 0.127982, 0.1605374, 0.2091909, 0.2811756, 0.3862413, 0.537736, 0.7543283, 1.499256");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.03020653, 0.04006599, 0.05182819, 0.07399009, 0.09204625, 0.1177396, 0.1547389, 0.2083355, 0.2859239, 0.397718, 0.785872", \
            "0.03020765, 0.04006795, 0.05182609, 0.07398306, 0.09204457, 0.1177411, 0.1547374, 0.2083354, 0.2859372, 0.3977183, 0.7858947", \
            "0.03020776, 0.04006986, 0.05183096, 0.07398656, 0.09204385, 0.1177337, 0.1547351, 0.208325, 0.2859322, 0.3977101, 0.785904", \
            "0.03020705, 0.0400791, 0.05184776, 0.07400161, 0.09205304, 0.1177401, 0.1547386, 0.2083359, 0.2859371, 0.397707, 0.7858981", \
            "0.03021023, 0.04011501, 0.05190702, 0.07406022, 0.0921011, 0.1177763, 0.1547572, 0.2083436, 0.2859337, 0.3977159, 0.7858903", \
            "0.0304981, 0.04040585, 0.05217653, 0.07427155, 0.09226618, 0.1178928, 0.1548334, 0.2083907, 0.2859682, 0.3977329, 0.7859097", \
            "0.03320235, 0.04262423, 0.05390669, 0.07540176, 0.09312711, 0.1185215, 0.1552609, 0.2086566, 0.2861049, 0.3978022, 0.7859199", \
            "0.03753541, 0.04709974, 0.05832353, 0.07945438, 0.0966851, 0.1213974, 0.157369, 0.2099893, 0.2868259, 0.3981244, 0.7859846", \
            "0.04309076, 0.05289053, 0.06404194, 0.08482032, 0.1018251, 0.1262191, 0.16167, 0.2134072, 0.2892317, 0.3995576, 0.7861678", \
            "0.05000151, 0.06030233, 0.07154301, 0.09193099, 0.1084913, 0.1322455, 0.1668765, 0.2179027, 0.2929545, 0.4022318, 0.7872629", \
            "0.05818205, 0.06922921, 0.08085441, 0.10103, 0.1171304, 0.1401345, 0.1737168, 0.2233927, 0.2970867, 0.4056023, 0.789035");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.199129, 0.2151478, 0.2336121, 0.267358, 0.2942617, 0.3318308, 0.3847062, 0.459463, 0.5654049, 0.7156446, 1.231821", \
            "0.2043302, 0.220349, 0.2388134, 0.2725602, 0.2994647, 0.3370336, 0.3899048, 0.4646473, 0.5705577, 0.7208069, 1.236924", \
            "0.2133827, 0.2294016, 0.2478661, 0.281613, 0.3085183, 0.3460894, 0.3989631, 0.4737087, 0.5796222, 0.7298619, 1.245873", \
            "0.2318459, 0.2478651, 0.2663291, 0.3000753, 0.3269796, 0.3645516, 0.4174291, 0.4921833, 0.5981069, 0.7483575, 1.264419", \
            "0.2680459, 0.2840654, 0.3025281, 0.3362694, 0.3631722, 0.4007442, 0.4536266, 0.5283905, 0.6343301, 0.7846093, 1.300743", \
            "0.330796, 0.3468263, 0.3652863, 0.3990165, 0.4259157, 0.4634913, 0.5163852, 0.5911686, 0.6971283, 0.8474334, 1.363638", \
            "0.3732616, 0.3893955, 0.4079195, 0.4416979, 0.4686119, 0.5061977, 0.5591008, 0.6338943, 0.7398661, 0.8901756, 1.406314", \
            "0.4226811, 0.4388858, 0.4574562, 0.4912856, 0.5182463, 0.5558857, 0.6088208, 0.6836302, 0.7896158, 0.939942, 1.456155", \
            "0.4813021, 0.4976311, 0.5162786, 0.5501841, 0.5771648, 0.6148158, 0.6677692, 0.7426364, 0.8486529, 0.9989923, 1.515213", \
            "0.5506574, 0.567171, 0.5859297, 0.6199347, 0.6469652, 0.6846688, 0.7376687, 0.8125261, 0.9185456, 1.068941, 1.585183", \
            "0.6303843, 0.6471735, 0.6660927, 0.7002286, 0.727319, 0.765085, 0.8181458, 0.8930434, 0.9990822, 1.149451, 1.665743");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.1757071, 0.189702, 0.2045314, 0.2288518, 0.2465885, 0.2699951, 0.3014979, 0.3447549, 0.4052212, 0.490554, 0.782979", \
            "0.1819364, 0.1959276, 0.210758, 0.2350807, 0.2528223, 0.2762266, 0.307729, 0.3509965, 0.4114278, 0.496748, 0.7894856", \
            "0.1905437, 0.2045224, 0.2193447, 0.243664, 0.2614058, 0.2848122, 0.3163161, 0.359587, 0.4200381, 0.5053436, 0.7980821", \
            "0.2062459, 0.2202081, 0.2350178, 0.25933, 0.2770719, 0.3004802, 0.331987, 0.3752632, 0.4356986, 0.5209962, 0.8136259", \
            "0.2305576, 0.2445005, 0.2592936, 0.2835962, 0.3013387, 0.3247501, 0.356262, 0.399542, 0.4599973, 0.5453222, 0.8380609", \
            "0.2632885, 0.277277, 0.2920978, 0.3164262, 0.3341818, 0.3576053, 0.3891263, 0.432412, 0.4928646, 0.5781875, 0.8708446", \
            "0.2835604, 0.2975334, 0.3123498, 0.3366959, 0.3544701, 0.377924, 0.4094747, 0.4527773, 0.513237, 0.59856, 0.8912177", \
            "0.3064619, 0.3204345, 0.3352503, 0.3596043, 0.3773872, 0.4008426, 0.4323938, 0.4757036, 0.5361861, 0.6215198, 0.9141765", \
            "0.332341, 0.3463184, 0.3611386, 0.3855083, 0.4033048, 0.4267759, 0.4583419, 0.5016634, 0.5621383, 0.6474688, 0.9401498", \
            "0.3610246, 0.3750182, 0.3898526, 0.4142501, 0.4320673, 0.4555614, 0.4871495, 0.5304875, 0.5909716, 0.6763093, 0.9689818", \
            "0.3911525, 0.4051878, 0.4200561, 0.4445043, 0.4623532, 0.4858807, 0.517499, 0.5608602, 0.6213603, 0.706704, 0.9993683");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.03239076, 0.04802215, 0.068765, 0.1114365, 0.1477916, 0.2001353, 0.2751999, 0.3824016, 0.5350455, 0.7520084, 1.497864", \
            "0.03239061, 0.04802264, 0.06876484, 0.1114348, 0.1477907, 0.200134, 0.2751988, 0.3824036, 0.5350422, 0.7520129, 1.497873", \
            "0.03239118, 0.04802375, 0.06876579, 0.1114353, 0.1477915, 0.2001363, 0.2752014, 0.3823992, 0.5350401, 0.7520107, 1.497874", \
            "0.03239537, 0.04802752, 0.06876839, 0.1114392, 0.1477941, 0.2001362, 0.2752014, 0.3824045, 0.5350446, 0.7520051, 1.497873", \
            "0.03240701, 0.04803717, 0.06877735, 0.1114439, 0.1477973, 0.2001414, 0.2752032, 0.3824052, 0.5350426, 0.7520122, 1.497868", \
            "0.03256319, 0.04817201, 0.06888774, 0.1115164, 0.1478463, 0.2001708, 0.2752182, 0.3824111, 0.5350431, 0.752012, 1.497851", \
            "0.03299552, 0.04856161, 0.06920943, 0.1117296, 0.1479994, 0.2002663, 0.2752692, 0.3824318, 0.5350537, 0.752015, 1.497852", \
            "0.03340115, 0.04890545, 0.06951043, 0.1120191, 0.1482638, 0.2004807, 0.2754332, 0.3825318, 0.5350837, 0.7520199, 1.497853", \
            "0.0340096, 0.04942335, 0.06995566, 0.1123311, 0.1485061, 0.2006845, 0.2755874, 0.3826393, 0.5351756, 0.7520876, 1.497858", \
            "0.03488695, 0.05015335, 0.07055803, 0.1127942, 0.1489012, 0.2009785, 0.2757782, 0.3827814, 0.5352429, 0.7521102, 1.497894", \
            "0.03615195, 0.0511759, 0.0713766, 0.113401, 0.1494132, 0.2013965, 0.2760989, 0.3829773, 0.5353559, 0.7521482, 1.497907");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.02913533, 0.03899957, 0.05077744, 0.07297053, 0.09105522, 0.1167789, 0.1538232, 0.2074933, 0.2851724, 0.3970199, 0.7853096", \
            "0.02913531, 0.03899974, 0.050776, 0.07297211, 0.09105278, 0.1167844, 0.153828, 0.2074948, 0.2851675, 0.3970163, 0.7853139", \
            "0.02913462, 0.03899965, 0.05077789, 0.07297091, 0.0910561, 0.1167851, 0.1538279, 0.2074919, 0.2851675, 0.3970279, 0.7853099", \
            "0.02913513, 0.03900222, 0.05078193, 0.07297479, 0.09105527, 0.1167825, 0.1538288, 0.207495, 0.2851727, 0.397016, 0.7853156", \
            "0.02913925, 0.03901264, 0.05079703, 0.07298605, 0.09106261, 0.1167905, 0.1538313, 0.2074886, 0.2851651, 0.3970119, 0.785314", \
            "0.02933559, 0.03921562, 0.05098429, 0.07312112, 0.09117088, 0.1168647, 0.1538803, 0.2075134, 0.2851877, 0.3970299, 0.7853058", \
            "0.02935289, 0.03924256, 0.05103041, 0.07321035, 0.09128234, 0.1169813, 0.1539791, 0.2075986, 0.2852328, 0.3970495, 0.7853036", \
            "0.02940686, 0.03930082, 0.05109479, 0.0732663, 0.09132043, 0.1170067, 0.1540123, 0.2076372, 0.2852733, 0.3970934, 0.7853149", \
            "0.02949753, 0.03940084, 0.05119448, 0.07335913, 0.0913982, 0.1170767, 0.1540563, 0.2076509, 0.2852849, 0.3971033, 0.7853335", \
            "0.02965709, 0.03956273, 0.05135352, 0.07350134, 0.09153039, 0.1171814, 0.1541422, 0.2077124, 0.2853144, 0.3970985, 0.7853485", \
            "0.02994148, 0.03983995, 0.05161423, 0.07372519, 0.09172677, 0.1173508, 0.1542675, 0.207804, 0.2853695, 0.3971352, 0.7853346");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.007005656, 0.009090175, 0.01185924, 0.01734575, 0.02186105, 0.0282318, 0.03724123, 0.05000577, 0.0681123, 0.09383645, 0.1821113", \
            "0.006960137, 0.009043998, 0.01181262, 0.01730121, 0.02181876, 0.02819176, 0.03720277, 0.04996786, 0.06807231, 0.09376858, 0.1820607", \
            "0.006906942, 0.008989432, 0.01175489, 0.01724073, 0.02175953, 0.0281348, 0.03714871, 0.04991577, 0.06802198, 0.09371863, 0.1820052", \
            "0.00682847, 0.008901934, 0.01165715, 0.01713485, 0.02165384, 0.02803337, 0.03705393, 0.04982741, 0.06793949, 0.09363964, 0.1819276", \
            "0.006715629, 0.008774848, 0.01151858, 0.01698746, 0.02150678, 0.02789093, 0.03692016, 0.04970448, 0.06782665, 0.09353516, 0.1818318", \
            "0.00661585, 0.008655863, 0.01138351, 0.01683715, 0.02135296, 0.02773857, 0.03677422, 0.04956932, 0.06770406, 0.09342519, 0.1817411", \
            "0.006582425, 0.008610243, 0.01132803, 0.01677165, 0.02128407, 0.02766858, 0.03670599, 0.04950552, 0.06764647, 0.09337442, 0.1817022", \
            "0.006569558, 0.008584181, 0.0112912, 0.01672325, 0.02123101, 0.02761287, 0.0366504, 0.04945283, 0.06759911, 0.09333363, 0.1816743", \
            "0.006585422, 0.008585812, 0.01128095, 0.01669967, 0.02120142, 0.02757886, 0.03661446, 0.04941807, 0.06756833, 0.09330882, 0.1816632", \
            "0.00664364, 0.008628667, 0.01131067, 0.01671412, 0.0212085, 0.02757969, 0.03661114, 0.0494136, 0.06756593, 0.09331111, 0.1816787", \
            "0.006762155, 0.008730755, 0.01139856, 0.01678498, 0.02127079, 0.02763416, 0.03665937, 0.04945812, 0.06760999, 0.09335794, 0.1817369");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.009311037, 0.007491318, 0.004990287, -0.0001738716, -0.004541903, -0.01079032, -0.01970402, -0.03239672, -0.05044946, -0.07613883, -0.1643643", \
            "0.009210264, 0.007390442, 0.004890455, -0.0002713461, -0.004638289, -0.01088567, -0.01979992, -0.03249404, -0.05054831, -0.07620797, -0.1644406", \
            "0.009120565, 0.007298666, 0.004797343, -0.0003637786, -0.004729559, -0.01097582, -0.01988916, -0.0325831, -0.05063804, -0.07629868, -0.164538", \
            "0.0090256, 0.00719903, 0.004692164, -0.0004724496, -0.004837379, -0.01108152, -0.01999248, -0.03268435, -0.05073791, -0.07639821, -0.1646383", \
            "0.008943332, 0.007104317, 0.004583952, -0.0005911123, -0.004956001, -0.01119628, -0.02010106, -0.0327864, -0.05083423, -0.07649022, -0.1647265", \
            "0.008874762, 0.007009288, 0.004469001, -0.0007190634, -0.00508308, -0.01131659, -0.02021002, -0.03288195, -0.05091686, -0.07656172, -0.164783", \
            "0.008870681, 0.006986553, 0.004432911, -0.0007657606, -0.00513158, -0.01136359, -0.02025239, -0.03291751, -0.0509448, -0.07658263, -0.1647935", \
            "0.008900321, 0.00699516, 0.004426188, -0.0007862952, -0.005156139, -0.01138906, -0.02027536, -0.03293518, -0.05095554, -0.07658621, -0.1647857", \
            "0.008974525, 0.007045322, 0.004458644, -0.0007710883, -0.005147241, -0.0113836, -0.02026987, -0.03292636, -0.05094094, -0.07656476, -0.164752", \
            "0.009110371, 0.00715306, 0.004545701, -0.0007050433, -0.005089876, -0.01133234, -0.02022139, -0.03287699, -0.05088764, -0.07650554, -0.1646802", \
            "0.009324884, 0.007335178, 0.004704017, -0.000571378, -0.004967094, -0.01121827, -0.02011291, -0.03277051, -0.05077964, -0.07639336, -0.1645565");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.01436643, 0.01643297, 0.01918417, 0.0246636, 0.02918794, 0.03557526, 0.04460679, 0.05739374, 0.07551942, 0.1012064, 0.1895268", \
            "0.0142018, 0.01626813, 0.01901918, 0.02449816, 0.02902201, 0.03540929, 0.0444397, 0.05722495, 0.07534963, 0.1010616, 0.1893808", \
            "0.01408301, 0.01614913, 0.01890004, 0.02437881, 0.02890249, 0.03528957, 0.04431977, 0.05710463, 0.07522839, 0.1009393, 0.1892482", \
            "0.0139717, 0.0160375, 0.01878817, 0.02426638, 0.02878974, 0.03517667, 0.04420677, 0.05699184, 0.07511468, 0.1008265, 0.1891337", \
            "0.01386266, 0.01592786, 0.01867785, 0.02415477, 0.02867752, 0.03506411, 0.04409479, 0.05688059, 0.07500437, 0.100717, 0.1890259", \
            "0.01378667, 0.01584656, 0.01859121, 0.0240621, 0.02858319, 0.03497004, 0.04400285, 0.05679208, 0.07492019, 0.1006357, 0.1889476", \
            "0.01377221, 0.01582722, 0.01856776, 0.02403457, 0.0285546, 0.03494168, 0.04397597, 0.05676782, 0.07489877, 0.1006169, 0.1889316", \
            "0.0137836, 0.01583307, 0.01856883, 0.02403076, 0.02854937, 0.0349364, 0.04397213, 0.05676657, 0.07490082, 0.1006222, 0.1889435", \
            "0.01383049, 0.01587328, 0.01860347, 0.02405978, 0.02857664, 0.03496328, 0.04400028, 0.05679739, 0.07493504, 0.1006601, 0.1889872", \
            "0.01392828, 0.01596329, 0.01868715, 0.0241371, 0.02865183, 0.03503777, 0.04407577, 0.05687538, 0.07501661, 0.1007455, 0.1890792", \
            "0.01409389, 0.01612043, 0.01883753, 0.0242806, 0.02879287, 0.03517766, 0.04421615, 0.0570179, 0.0751625, 0.1008953, 0.189236");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002033523, 0.004100988, 0.008270429, 0.01174486, 0.01667891, 0.02368576, 0.03363621, 0.04776688, 0.06783387, 0.1368");
          values ( \
            "0.00882839, 0.007023948, 0.004532678, -0.0006275118, -0.004997332, -0.01124951, -0.02016968, -0.03286952, -0.05092934, -0.07657248, -0.1648562", \
            "0.008747866, 0.006942573, 0.004451192, -0.0007087525, -0.005078686, -0.01133126, -0.02025169, -0.03295264, -0.05101483, -0.0766822, -0.1649353", \
            "0.008625373, 0.006818371, 0.004325977, -0.0008344452, -0.005204601, -0.01145738, -0.02037824, -0.03308011, -0.05114263, -0.07681226, -0.1650659", \
            "0.008441106, 0.006631716, 0.004137695, -0.001023573, -0.005393398, -0.01164559, -0.02056581, -0.03326663, -0.05132844, -0.07699645, -0.1652464", \
            "0.008252852, 0.006439329, 0.003942002, -0.001220844, -0.005590003, -0.01184094, -0.02075982, -0.03345972, -0.05152086, -0.07718818, -0.1654422", \
            "0.008110026, 0.006291806, 0.003790305, -0.001374843, -0.005743322, -0.01199259, -0.02090939, -0.03360742, -0.05166703, -0.07733322, -0.1655855", \
            "0.008070586, 0.006249605, 0.003745296, -0.001421651, -0.005789913, -0.01203821, -0.02095363, -0.0336503, -0.05170884, -0.0773742, -0.1656258", \
            "0.008062926, 0.006238384, 0.003730643, -0.001438548, -0.005806504, -0.01205353, -0.02096732, -0.03366218, -0.05171912, -0.07738329, -0.1656337", \
            "0.008097325, 0.006268075, 0.003756068, -0.001415772, -0.005783363, -0.01202897, -0.02094048, -0.03363301, -0.05168776, -0.07735029, -0.1655986", \
            "0.008190061, 0.006354623, 0.003837373, -0.001337665, -0.005704811, -0.01194858, -0.02085737, -0.03354681, -0.05159875, -0.07725892, -0.1655042", \
            "0.008359432, 0.006516216, 0.003992808, -0.00118592, -0.005552568, -0.01179418, -0.02069972, -0.03338546, -0.05143389, -0.07709095, -0.1653321");
        }
      }
    }
  }
}

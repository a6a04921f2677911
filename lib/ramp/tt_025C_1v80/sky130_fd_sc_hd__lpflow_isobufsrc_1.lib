/* Agwire: re-characterised from the project's own ngspice runs. */
library ("agwire__sky130_fd_sc_hd__lpflow_isobufsrc_1__tt_025C_1v80__ramp") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : "true";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.002779811;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.002747384;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.004321656;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.004255324;
    }
    cell_leakage_power : 0.003526044;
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
      capacitance : 0.001328602;
      rise_capacitance : 0.001334353;
      fall_capacitance : 0.001322851;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
      internal_power () {
        when : "SLEEP";
        rise_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.002184356, 0.002110755, 0.002032463, 0.001937977, 0.001853913, 0.001832801, 0.001867821, 0.001949149, 0.00209664, 0.002339273, 0.002707413");
        }
        fall_power ("energy_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          values ("0.00833433, 0.008142973, 0.008032566, 0.007959043, 0.007931407, 0.007968541, 0.0080252, 0.008119339, 0.008268002, 0.008495476, 0.008827363");
        }
      }
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.002103597;
      rise_capacitance : 0.002229103;
      fall_capacitance : 0.001978091;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: rise_power 12.1 % against the kit at tt_025C_1v80 (gate 10 %) */
      /* left out (left_out.json): lpflow_isobufsrc_1 internal_power of SLEEP: fall_power 12.0 % against the kit at tt_025C_1v80 (gate 10 %) */
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.0749;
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
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.07718399, 0.0961553, 0.1185898, 0.1595191, 0.1913897, 0.2346529, 0.2934873, 0.373783, 0.4832733, 0.6329581, 1.117367", \
            "0.08292298, 0.1018018, 0.1241808, 0.1651181, 0.1970195, 0.2403279, 0.2992428, 0.3795214, 0.4891004, 0.638811, 1.123096", \
            "0.0909506, 0.1096612, 0.1319421, 0.1728629, 0.2048116, 0.2482095, 0.3072413, 0.3876509, 0.4973449, 0.6471316, 1.131378", \
            "0.1045221, 0.1230633, 0.1452391, 0.1861037, 0.2180705, 0.2615237, 0.3206486, 0.4011855, 0.5110097, 0.6608856, 1.145582", \
            "0.1229604, 0.1414361, 0.1635077, 0.2042108, 0.23613, 0.2795746, 0.3387343, 0.4193512, 0.5292855, 0.6793269, 1.164122", \
            "0.1452888, 0.1635471, 0.1854615, 0.2261048, 0.2580326, 0.3014427, 0.360545, 0.441152, 0.5511281, 0.7012403, 1.186325", \
            "0.1577536, 0.1759705, 0.1977581, 0.2382278, 0.2700647, 0.3134778, 0.3726796, 0.4532435, 0.5632032, 0.7133232, 1.198461", \
            "0.1701802, 0.1884739, 0.2101469, 0.2504179, 0.2821499, 0.3254618, 0.3845718, 0.4652453, 0.5752314, 0.7253313, 1.210502", \
            "0.1817926, 0.2004206, 0.2220362, 0.2620783, 0.293681, 0.3368688, 0.3958644, 0.4764342, 0.5864612, 0.7366555, 1.221805", \
            "0.1909189, 0.2104005, 0.2321398, 0.2719539, 0.303394, 0.3464249, 0.4052748, 0.4857149, 0.5956289, 0.7457975, 1.231069", \
            "0.1949151, 0.2159881, 0.2382796, 0.2779923, 0.3092419, 0.3520759, 0.4107441, 0.4910227, 0.600794, 0.7508408, 1.23621");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.104528, 0.1129621, 0.1214922, 0.1349882, 0.1444762, 0.1565615, 0.1721543, 0.1925283, 0.2195743, 0.255906, 0.3723855", \
            "0.1101844, 0.1186168, 0.1271522, 0.1406573, 0.1501496, 0.162237, 0.1778137, 0.1981787, 0.2251931, 0.2615197, 0.3780059", \
            "0.1195619, 0.1279724, 0.1364971, 0.1499981, 0.1594934, 0.1715845, 0.1871666, 0.2075348, 0.2345505, 0.270846, 0.3872804", \
            "0.1382241, 0.1466082, 0.155122, 0.1686256, 0.1781281, 0.1902299, 0.2058249, 0.2262074, 0.2532379, 0.2895552, 0.4060148", \
            "0.1743298, 0.1826914, 0.1912118, 0.2047543, 0.2142882, 0.2264257, 0.242057, 0.2624752, 0.2895445, 0.3259022, 0.4424431", \
            "0.2352204, 0.2442611, 0.2533096, 0.2674688, 0.2772741, 0.2896365, 0.3054424, 0.3259837, 0.3531261, 0.389523, 0.5060866", \
            "0.2757154, 0.2854998, 0.2951521, 0.3100298, 0.3202657, 0.3330871, 0.3493523, 0.3703016, 0.3976601, 0.4341335, 0.5506707", \
            "0.3233524, 0.3340779, 0.3445534, 0.3604099, 0.3711502, 0.3844688, 0.4011942, 0.4225473, 0.4503489, 0.4872515, 0.6039868", \
            "0.3802297, 0.3920698, 0.4035917, 0.420792, 0.432234, 0.4462287, 0.4635857, 0.4854886, 0.5137002, 0.5508258, 0.6682189", \
            "0.4483977, 0.4614979, 0.4742472, 0.4931606, 0.5055629, 0.5205004, 0.5387246, 0.5613894, 0.5902116, 0.6277342, 0.7452132", \
            "0.5284531, 0.5428931, 0.5569782, 0.5778445, 0.5914374, 0.6076125, 0.6270105, 0.6507024, 0.6803687, 0.7184891, 0.8363035");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.05057042, 0.07478815, 0.104223, 0.1591327, 0.202446, 0.2616479, 0.3425722, 0.4532206, 0.6045273, 0.8114159, 1.481332", \
            "0.05057069, 0.07478892, 0.1042228, 0.1591306, 0.2024481, 0.2616449, 0.3425731, 0.4532245, 0.6045262, 0.8114191, 1.481311", \
            "0.05057473, 0.07478925, 0.1042228, 0.1591319, 0.2024479, 0.2616446, 0.3425731, 0.4532199, 0.604525, 0.8114275, 1.481336", \
            "0.05063029, 0.07479815, 0.1042235, 0.1591302, 0.202445, 0.2616435, 0.3425734, 0.4532255, 0.604526, 0.8114211, 1.481322", \
            "0.05142706, 0.07527797, 0.1045147, 0.1592505, 0.2024624, 0.2616482, 0.3425754, 0.4532256, 0.6045215, 0.8114292, 1.481328", \
            "0.05261213, 0.07596495, 0.1050281, 0.1597729, 0.2029654, 0.2620424, 0.3428395, 0.4533452, 0.6045149, 0.8114223, 1.481339", \
            "0.05401804, 0.07672381, 0.1054159, 0.1599477, 0.2032474, 0.2623137, 0.3431017, 0.4536003, 0.6047443, 0.8114638, 1.48132", \
            "0.0563237, 0.07806471, 0.1061384, 0.160231, 0.2033789, 0.2625155, 0.3433797, 0.4538691, 0.6050059, 0.8117302, 1.481326", \
            "0.05992322, 0.08042797, 0.1074939, 0.160779, 0.2037039, 0.2627143, 0.3435605, 0.45416, 0.6052944, 0.8120046, 1.481505", \
            "0.06512031, 0.08438792, 0.1100161, 0.1618723, 0.2043318, 0.2630826, 0.3437982, 0.454345, 0.6055974, 0.8123013, 1.481793", \
            "0.07187357, 0.09033407, 0.1143406, 0.1639989, 0.2055826, 0.2637744, 0.3442214, 0.454641, 0.6057952, 0.8125816, 1.482086");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.0245097, 0.03037637, 0.03706679, 0.04900113, 0.05819742, 0.07071046, 0.08784573, 0.1114967, 0.1444037, 0.1901372, 0.3410391", \
            "0.02451337, 0.03037768, 0.03706695, 0.04900554, 0.05821391, 0.07069584, 0.08784495, 0.1115184, 0.1443749, 0.1900803, 0.3410041", \
            "0.02452349, 0.03039315, 0.03707617, 0.04900525, 0.05820233, 0.07071691, 0.08782688, 0.1115185, 0.1444093, 0.1901013, 0.3409716", \
            "0.02456975, 0.03044775, 0.03713372, 0.04904801, 0.05824659, 0.07073772, 0.08785672, 0.1115107, 0.1443731, 0.1900817, 0.3409842", \
            "0.02480267, 0.03067554, 0.03733234, 0.04919726, 0.05835611, 0.07081704, 0.08788663, 0.1115282, 0.1444364, 0.1901462, 0.3409375", \
            "0.0289596, 0.03449453, 0.04074779, 0.05193812, 0.06068115, 0.07269588, 0.08930092, 0.1125308, 0.1450454, 0.1904912, 0.3410949", \
            "0.03276874, 0.0383169, 0.04446157, 0.05547296, 0.06408648, 0.07590292, 0.09218786, 0.1149299, 0.146813, 0.1916949, 0.341321", \
            "0.03748155, 0.04322561, 0.04933677, 0.06004156, 0.0683649, 0.07984069, 0.09581494, 0.1182314, 0.1497623, 0.193993, 0.3424148", \
            "0.04319075, 0.04932622, 0.05560051, 0.06612765, 0.07418682, 0.08523422, 0.1006304, 0.1223196, 0.1531363, 0.1968773, 0.344184", \
            "0.04993926, 0.05661418, 0.06328748, 0.0739544, 0.08181091, 0.092458, 0.1072198, 0.1280997, 0.1578759, 0.2005079, 0.3463723", \
            "0.05756139, 0.06485581, 0.07208733, 0.0832737, 0.09115563, 0.1015421, 0.1157194, 0.1356775, 0.164251, 0.2055055, 0.3486924");
        }
      }
      timing () {
        /* simulated at A=1 */
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.06182534, 0.08020132, 0.1020467, 0.142269, 0.1737997, 0.2167714, 0.2754057, 0.3554758, 0.4648811, 0.6144279, 1.098556", \
            "0.06747844, 0.08579018, 0.1077332, 0.1482149, 0.1799202, 0.2230767, 0.2818902, 0.3621239, 0.4716805, 0.6213707, 1.105625", \
            "0.07622817, 0.09435154, 0.1161804, 0.1566393, 0.1883953, 0.2316462, 0.2905847, 0.3709636, 0.4806635, 0.6304982, 1.115259", \
            "0.09187081, 0.1098795, 0.131562, 0.1718511, 0.2035507, 0.2467876, 0.3057629, 0.3862279, 0.4960472, 0.645999, 1.130826", \
            "0.1175084, 0.1380584, 0.1602589, 0.2004687, 0.2320939, 0.275254, 0.3341748, 0.4146258, 0.5244842, 0.6745217, 1.159528", \
            "0.154495, 0.18019, 0.207456, 0.2525649, 0.2849115, 0.3281299, 0.3870576, 0.4674909, 0.5773339, 0.7273885, 1.212577", \
            "0.1786782, 0.2086528, 0.2396375, 0.2896281, 0.3251427, 0.3703208, 0.4294016, 0.509913, 0.6197986, 0.7698738, 1.255113", \
            "0.2066208, 0.2421526, 0.2781745, 0.3347769, 0.3741526, 0.423672, 0.4863834, 0.5672897, 0.6773189, 0.8274771, 1.31281", \
            "0.2397482, 0.2820238, 0.3245484, 0.3900816, 0.4346949, 0.4899148, 0.5587472, 0.645349, 0.7563657, 0.906757, 1.392323", \
            "0.2803734, 0.3302024, 0.3804446, 0.4573643, 0.5089622, 0.5718385, 0.6489225, 0.744321, 0.8637152, 1.01598, 1.502106", \
            "0.3309369, 0.3885004, 0.447025, 0.5369953, 0.5971395, 0.6697537, 0.7575019, 0.8643316, 0.9958558, 1.159866, 1.649421");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.01865337, 0.02340228, 0.02889108, 0.038779, 0.04644014, 0.05680508, 0.07084573, 0.09002533, 0.1160643, 0.1516917, 0.2668743", \
            "0.02462643, 0.02927049, 0.03473856, 0.04463829, 0.05230349, 0.06267615, 0.07675048, 0.09587913, 0.1219549, 0.1575832, 0.2726437", \
            "0.03282307, 0.03801473, 0.04340379, 0.05321453, 0.06087134, 0.07124602, 0.0853259, 0.1044748, 0.1305639, 0.1661567, 0.2811994", \
            "0.0432414, 0.05040203, 0.05778335, 0.06931285, 0.07712585, 0.08742167, 0.101472, 0.1206108, 0.1466986, 0.182298, 0.2973264", \
            "0.05568661, 0.06568522, 0.07601272, 0.09212343, 0.1030058, 0.1161789, 0.1320303, 0.1513283, 0.1773362, 0.2128825, 0.327865", \
            "0.06869149, 0.08263581, 0.09710117, 0.1196956, 0.1349328, 0.1533472, 0.1754201, 0.2016991, 0.2328607, 0.2698251, 0.384496", \
            "0.0746042, 0.0911235, 0.1082906, 0.1351371, 0.1532493, 0.1751257, 0.2013146, 0.2324586, 0.26929, 0.3127276, 0.4300075", \
            "0.07905976, 0.09859909, 0.1189391, 0.1507884, 0.1722882, 0.1982561, 0.2293216, 0.2662165, 0.3098022, 0.3610578, 0.4919067", \
            "0.08098458, 0.1041183, 0.1282425, 0.1660651, 0.1916184, 0.2224841, 0.2594146, 0.3032325, 0.3549233, 0.4156468, 0.5699866", \
            "0.07862731, 0.1060354, 0.1346634, 0.1796149, 0.2100116, 0.2467502, 0.2907089, 0.3428638, 0.4043449, 0.4764573, 0.6592511", \
            "0.06976077, 0.1020964, 0.1359297, 0.1891383, 0.2251607, 0.2687269, 0.3208827, 0.3827796, 0.4557169, 0.5412195, 0.7574805");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.05059074, 0.07480179, 0.1042279, 0.1591315, 0.2024477, 0.2616436, 0.342574, 0.4532168, 0.6045255, 0.8114249, 1.481337", \
            "0.05060928, 0.0748061, 0.1042287, 0.159133, 0.2024477, 0.2616484, 0.3425715, 0.4532247, 0.604527, 0.8114292, 1.481339", \
            "0.05066334, 0.07482236, 0.1042307, 0.1591325, 0.2024481, 0.2616468, 0.3425719, 0.4532257, 0.6045171, 0.8114271, 1.481339", \
            "0.05200468, 0.07518768, 0.1043137, 0.1591371, 0.2024454, 0.2616483, 0.3425755, 0.4532251, 0.6045155, 0.8114287, 1.48132", \
            "0.0606123, 0.08153408, 0.108347, 0.1603825, 0.2026491, 0.261657, 0.342572, 0.4532256, 0.6045174, 0.8114123, 1.48134", \
            "0.07866086, 0.100444, 0.1253072, 0.1722049, 0.211394, 0.2667061, 0.3444258, 0.4532796, 0.6045221, 0.8114168, 1.481319", \
            "0.09280138, 0.1154112, 0.1412363, 0.1868315, 0.2235067, 0.2761482, 0.3509719, 0.4565953, 0.6048094, 0.8114299, 1.481338", \
            "0.1113172, 0.1352921, 0.1621645, 0.2092574, 0.2449597, 0.2938738, 0.3647864, 0.4662125, 0.60995, 0.8121355, 1.481326", \
            "0.1350826, 0.1611686, 0.1898612, 0.2389612, 0.2756945, 0.3245683, 0.3905667, 0.4863079, 0.6240002, 0.8197677, 1.481335", \
            "0.164537, 0.1936263, 0.2252199, 0.2779394, 0.3164588, 0.3668711, 0.4336119, 0.5233221, 0.6529358, 0.840072, 1.483537", \
            "0.1988341, 0.2317985, 0.2674931, 0.325902, 0.3675383, 0.4209354, 0.4902524, 0.5815607, 0.7038939, 0.8799822, 1.499143");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.01448656, 0.02001155, 0.02663512, 0.03893603, 0.04863445, 0.06192912, 0.08009616, 0.1050264, 0.1390747, 0.1857824, 0.3369517", \
            "0.01472425, 0.01990392, 0.02642137, 0.03884069, 0.04859735, 0.06190061, 0.0800857, 0.1050024, 0.1391129, 0.1857422, 0.336925", \
            "0.01854994, 0.02264917, 0.02820256, 0.03936096, 0.04865925, 0.0618003, 0.08005571, 0.1049749, 0.1391161, 0.1857532, 0.3368558", \
            "0.02616927, 0.03118491, 0.03639398, 0.04540594, 0.05325183, 0.06470868, 0.08128772, 0.1051517, 0.1390913, 0.185732, 0.3369579", \
            "0.03792214, 0.04474672, 0.05172637, 0.06264132, 0.07009172, 0.0793527, 0.09290563, 0.1132579, 0.1432215, 0.1868553, 0.3369413", \
            "0.05564868, 0.06518824, 0.07479309, 0.08956347, 0.09949926, 0.1115472, 0.1261344, 0.1437065, 0.167748, 0.2044678, 0.3398148", \
            "0.06790069, 0.07929762, 0.09069786, 0.1080931, 0.1197093, 0.1337327, 0.1505947, 0.1708472, 0.195172, 0.2274643, 0.3514093", \
            "0.08290221, 0.0965384, 0.1101094, 0.130674, 0.1443187, 0.1607031, 0.1803103, 0.2037273, 0.231699, 0.265189, 0.3759797", \
            "0.1016131, 0.1179968, 0.134221, 0.1586625, 0.1747917, 0.1940753, 0.217032, 0.2443007, 0.2766979, 0.3152585, 0.4205504", \
            "0.125042, 0.1448079, 0.1642881, 0.1934772, 0.2126465, 0.2354766, 0.2625362, 0.2945252, 0.3323485, 0.3770909, 0.4934297", \
            "0.153652, 0.1774806, 0.2008603, 0.2357134, 0.2585015, 0.2855483, 0.3174895, 0.355094, 0.3993481, 0.4514306, 0.5856943");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.008819852, 0.01101569, 0.01362332, 0.01838799, 0.02210378, 0.02714727, 0.03401517, 0.0433746, 0.0561522, 0.07360895, 0.1301028", \
            "0.008734061, 0.01091774, 0.01351791, 0.01828393, 0.02200303, 0.02705297, 0.03392376, 0.04329047, 0.05607244, 0.07353729, 0.1300246", \
            "0.008599032, 0.01076201, 0.01335062, 0.01811542, 0.02184015, 0.02690046, 0.03378506, 0.04316579, 0.05596283, 0.07343753, 0.1299534", \
            "0.008419048, 0.01056309, 0.01313966, 0.01789887, 0.02162582, 0.02669361, 0.0335903, 0.04298564, 0.05579778, 0.0732872, 0.1298221", \
            "0.008262876, 0.01038615, 0.01294748, 0.01769302, 0.02141637, 0.02648472, 0.03338703, 0.04279291, 0.05561908, 0.07312295, 0.129689", \
            "0.008188824, 0.01029023, 0.01283439, 0.01756133, 0.02127671, 0.02633986, 0.03324091, 0.0426504, 0.05548531, 0.0730016, 0.1295952", \
            "0.008205922, 0.01029564, 0.01283027, 0.0175462, 0.02125627, 0.02631493, 0.033213, 0.04262172, 0.05545824, 0.07297865, 0.1295841", \
            "0.008276602, 0.01035427, 0.01287888, 0.01758287, 0.02128685, 0.02634004, 0.03323377, 0.04263999, 0.05547643, 0.07299914, 0.1296158", \
            "0.008421584, 0.01048665, 0.0130005, 0.01769136, 0.02138845, 0.02643506, 0.03332311, 0.0427252, 0.05555965, 0.07308297, 0.1297082", \
            "0.008671352, 0.01072332, 0.01322565, 0.01790204, 0.02159133, 0.02663027, 0.03351129, 0.04290758, 0.05573816, 0.07326005, 0.1298904", \
            "0.009057961, 0.0110966, 0.01358692, 0.01824779, 0.02192852, 0.02695883, 0.03383161, 0.04322063, 0.05604551, 0.07356396, 0.1301954");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.0111258, 0.009313187, 0.007016036, 0.002584874, -0.0009808429, -0.005894362, -0.01265045, -0.02192565, -0.03463388, -0.05204188, -0.1084674", \
            "0.01094353, 0.00913069, 0.006834712, 0.002403894, -0.001159587, -0.006073439, -0.01283179, -0.02210598, -0.03481662, -0.0522198, -0.1086351", \
            "0.01081854, 0.009000849, 0.006703164, 0.002272664, -0.001289336, -0.006201567, -0.01295849, -0.0222325, -0.03494423, -0.05235157, -0.1087651", \
            "0.01069893, 0.008870024, 0.00656831, 0.002140427, -0.001417271, -0.006324454, -0.0130758, -0.02234477, -0.03505187, -0.05245593, -0.1088709", \
            "0.01055238, 0.008704269, 0.006397559, 0.001979483, -0.001566633, -0.006459362, -0.01319538, -0.02245007, -0.03514404, -0.052537, -0.1089394", \
            "0.01047407, 0.008591561, 0.006267448, 0.001847586, -0.00169009, -0.006568671, -0.01328673, -0.02252231, -0.03519857, -0.05257522, -0.1089517", \
            "0.01048879, 0.008584626, 0.006246516, 0.001818162, -0.001719097, -0.006593705, -0.01330473, -0.02253126, -0.035198, -0.05256587, -0.1089279", \
            "0.01055615, 0.008627987, 0.00627304, 0.001831185, -0.001708704, -0.006582245, -0.01328857, -0.02250766, -0.03516555, -0.05252456, -0.1088715", \
            "0.01069547, 0.00874033, 0.006365602, 0.001905406, -0.001640347, -0.006516013, -0.01322056, -0.02243437, -0.0350846, -0.05243502, -0.1087663", \
            "0.010934, 0.008948262, 0.006550718, 0.002067442, -0.00148725, -0.006368545, -0.01307466, -0.02228603, -0.03493066, -0.05227356, -0.1085893", \
            "0.01129865, 0.009278822, 0.006855707, 0.002345393, -0.001220992, -0.006111174, -0.01282231, -0.02203452, -0.03467618, -0.05201345, -0.108315");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.01113283, 0.01326218, 0.01580304, 0.0204944, 0.02416858, 0.02918404, 0.03602662, 0.04537224, 0.05811088, 0.07559345, 0.1320897", \
            "0.01093307, 0.01305334, 0.01560583, 0.02032546, 0.02402233, 0.02905745, 0.03591932, 0.04528211, 0.0580698, 0.0755257, 0.1320533", \
            "0.01083392, 0.01293057, 0.01546877, 0.02018456, 0.02388794, 0.02893391, 0.03581077, 0.04518949, 0.05799047, 0.07547149, 0.1320022", \
            "0.01076143, 0.01283843, 0.01535773, 0.02005163, 0.02374802, 0.02879207, 0.03567362, 0.04506303, 0.05787744, 0.07537374, 0.1319398", \
            "0.0107041, 0.01276894, 0.01527474, 0.01994706, 0.02363042, 0.02866163, 0.03553351, 0.0449194, 0.05773776, 0.07524488, 0.1318411", \
            "0.01065878, 0.0127158, 0.01521315, 0.01987118, 0.02354448, 0.02856327, 0.03542092, 0.04479268, 0.05760012, 0.07510258, 0.1317102", \
            "0.01065261, 0.01270289, 0.01519494, 0.01984574, 0.02351447, 0.02852774, 0.03537878, 0.04474279, 0.05754188, 0.07503674, 0.1316381", \
            "0.01068283, 0.01271944, 0.01520168, 0.01984112, 0.02350357, 0.02851, 0.03535352, 0.04470915, 0.05749893, 0.07498408, 0.1315706", \
            "0.01079355, 0.01280263, 0.0152649, 0.01988223, 0.02353329, 0.0285282, 0.03536006, 0.0447038, 0.05748132, 0.07495381, 0.1315163", \
            "0.01106212, 0.01302076, 0.01544488, 0.02001919, 0.02364826, 0.02862136, 0.03543191, 0.04475497, 0.05751249, 0.07496556, 0.1314912", \
            "0.01157919, 0.01346139, 0.01582393, 0.02032549, 0.02391623, 0.02885093, 0.03562378, 0.0449105, 0.05763349, 0.07505412, 0.1315211");
        }
        fall_power ("energy_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001749234, 0.003271801, 0.006119641, 0.008369421, 0.01144629, 0.01565433, 0.02140937, 0.02928015, 0.0400445, 0.0749");
          values ( \
            "0.0003237167, -0.001664044, -0.004103439, -0.008690272, -0.01231505, -0.01728403, -0.02407919, -0.03338743, -0.04610669, -0.06357134, -0.1200181", \
            "0.0001611549, -0.001805691, -0.004230548, -0.008800516, -0.01242134, -0.01738449, -0.02418117, -0.0334849, -0.04621747, -0.06363736, -0.1200947", \
            "2.586395e-05, -0.00192356, -0.004332304, -0.008882763, -0.01249527, -0.01745008, -0.02423981, -0.03353762, -0.04626561, -0.06368291, -0.1201254", \
            "-0.0001185985, -0.002058486, -0.004454084, -0.008983582, -0.01258446, -0.01752734, -0.02430589, -0.03359405, -0.04631364, -0.06372459, -0.1201541", \
            "-0.0002294497, -0.002178745, -0.004575152, -0.009095596, -0.01268787, -0.01761972, -0.02438591, -0.03366198, -0.04637043, -0.0637717, -0.120183", \
            "-0.0002211885, -0.002204981, -0.004626626, -0.009168166, -0.01276627, -0.01769914, -0.02446179, -0.03373087, -0.04643038, -0.06382222, -0.1202148", \
            "-0.0001331306, -0.002142053, -0.004586382, -0.009154991, -0.01276553, -0.0177086, -0.02447831, -0.03375096, -0.04645122, -0.06384168, -0.1202284", \
            "4.100535e-05, -0.001997623, -0.004470397, -0.009076963, -0.01270805, -0.01767033, -0.02445641, -0.03374152, -0.04644997, -0.06384502, -0.1202336", \
            "0.0003400543, -0.001734066, -0.004241954, -0.008898256, -0.01255857, -0.01755095, -0.02436566, -0.03367584, -0.04640435, -0.06381419, -0.120219", \
            "0.0008188765, -0.001297381, -0.003848152, -0.008567588, -0.01226682, -0.01730151, -0.02415966, -0.03351148, -0.04627704, -0.06371761, -0.120164", \
            "0.001532336, -0.0006315942, -0.003232394, -0.008028178, -0.01177618, -0.01686572, -0.02378293, -0.03319503, -0.0460184, -0.06351095, -0.1200369");
        }
      }
    }
  }
}

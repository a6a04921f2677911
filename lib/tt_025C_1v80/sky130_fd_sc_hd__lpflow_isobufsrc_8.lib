/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_isobufsrc_8__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
    is_isolation_cell : "true";
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.001470624;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.02202918;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.00873179;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.02709737;
    }
    cell_leakage_power : 0.01483224;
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
      capacitance : 0.004163108;
      rise_capacitance : 0.004278405;
      fall_capacitance : 0.004047811;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01596158;
      rise_capacitance : 0.01764026;
      fall_capacitance : 0.01428291;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.47;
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
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.122084, 0.1281811, 0.1379739, 0.1602388, 0.1803917, 0.2108361, 0.2570219, 0.3273706, 0.4348476, 0.5994282, 1.238335", \
            "0.1277787, 0.1338737, 0.1436619, 0.1659205, 0.1860749, 0.216528, 0.2627296, 0.3331032, 0.4406153, 0.6051679, 1.244002", \
            "0.1360724, 0.1421556, 0.1519224, 0.1741399, 0.1942755, 0.2247233, 0.2709377, 0.3413384, 0.4488873, 0.6134876, 1.252293", \
            "0.1515979, 0.1576434, 0.1673561, 0.1894873, 0.2095842, 0.2400186, 0.2862598, 0.3567244, 0.4643573, 0.6290546, 1.268068", \
            "0.1774856, 0.1835259, 0.1932231, 0.2153117, 0.2353801, 0.2657979, 0.3120562, 0.3825807, 0.4903086, 0.6551056, 1.294345", \
            "0.2104372, 0.2165737, 0.2263833, 0.2486041, 0.2687213, 0.2991716, 0.3454234, 0.4159623, 0.5237485, 0.6886415, 1.328015", \
            "0.2293324, 0.2355553, 0.24547, 0.2678248, 0.2879865, 0.3184461, 0.364727, 0.4352977, 0.5430908, 0.7080123, 1.347473", \
            "0.2488243, 0.2551735, 0.265246, 0.2878151, 0.3080667, 0.3385727, 0.3848492, 0.4554132, 0.5632592, 0.7281941, 1.367741", \
            "0.2682779, 0.2748133, 0.2851222, 0.3080278, 0.328434, 0.3590364, 0.4053343, 0.475873, 0.5836992, 0.7487004, 1.388341", \
            "0.2861372, 0.2929483, 0.3036136, 0.3270468, 0.3477142, 0.3785, 0.4248659, 0.4953839, 0.6031675, 0.7681486, 1.407923", \
            "0.2996555, 0.3068488, 0.3180251, 0.3422599, 0.3633535, 0.3944716, 0.4409974, 0.5115187, 0.6192466, 0.7841813, 1.424023");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1379725, 0.1405267, 0.1444324, 0.1526134, 0.1593927, 0.1688463, 0.1819683, 0.2002688, 0.2260989, 0.2634518, 0.401464", \
            "0.1445306, 0.1470825, 0.1509885, 0.1591727, 0.1659566, 0.1754134, 0.1885465, 0.2068644, 0.2327564, 0.2700728, 0.4078218", \
            "0.1542828, 0.1568341, 0.1607401, 0.1689256, 0.1757109, 0.1851706, 0.1983091, 0.2166351, 0.242541, 0.2798994, 0.4177327", \
            "0.1729952, 0.1755445, 0.1794493, 0.1876373, 0.194425, 0.2038893, 0.2170341, 0.235368, 0.2612868, 0.298664, 0.436671", \
            "0.20905, 0.2115997, 0.2155078, 0.223703, 0.2304993, 0.2399745, 0.2531327, 0.2714831, 0.2974203, 0.3348171, 0.4729703", \
            "0.2748893, 0.2774791, 0.2814426, 0.2897368, 0.2965989, 0.3061535, 0.3193958, 0.337828, 0.3638346, 0.4012815, 0.5394325", \
            "0.3219702, 0.324726, 0.3289293, 0.3376644, 0.3448304, 0.3547318, 0.3683302, 0.3870537, 0.4132693, 0.4508526, 0.5891112", \
            "0.3778798, 0.3808561, 0.3853907, 0.3947598, 0.4023853, 0.412827, 0.4270324, 0.4464234, 0.4732847, 0.5113899, 0.649956", \
            "0.4451385, 0.448396, 0.4533537, 0.463574, 0.4718416, 0.4830626, 0.4981316, 0.5184024, 0.5460851, 0.5848734, 0.7243724", \
            "0.526125, 0.5297152, 0.5351809, 0.546446, 0.5555386, 0.5678101, 0.5841039, 0.6056482, 0.6345205, 0.6742879, 0.8147905", \
            "0.6212997, 0.6252589, 0.6312953, 0.6437432, 0.6537901, 0.6673255, 0.6851884, 0.7084794, 0.7390267, 0.780202, 0.9221866");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05163083, 0.05891135, 0.07101404, 0.09970312, 0.1264867, 0.1677075, 0.231091, 0.3284544, 0.4778719, 0.7070699, 1.597882", \
            "0.05163059, 0.05891136, 0.07101444, 0.09970436, 0.1264863, 0.1677073, 0.2310923, 0.3284529, 0.4778713, 0.7070708, 1.597883", \
            "0.05163205, 0.05891391, 0.07101834, 0.09970824, 0.1264902, 0.1677084, 0.2310922, 0.3284534, 0.4778694, 0.7070678, 1.597895", \
            "0.05165367, 0.05893576, 0.0710395, 0.09972445, 0.1265029, 0.1677166, 0.2310964, 0.3284556, 0.4778701, 0.7070672, 1.597889", \
            "0.05194671, 0.05919495, 0.07125166, 0.09985935, 0.1265926, 0.167766, 0.2311165, 0.3284585, 0.4778741, 0.7070709, 1.597894", \
            "0.05310694, 0.06028941, 0.07224888, 0.1006323, 0.1271795, 0.1681546, 0.2313332, 0.3285433, 0.4778836, 0.7070686, 1.59788", \
            "0.05406136, 0.06118961, 0.07305051, 0.1012438, 0.1276818, 0.1685412, 0.2315655, 0.3286837, 0.4779672, 0.7070805, 1.597892", \
            "0.05545173, 0.06250756, 0.07424749, 0.1021774, 0.1284098, 0.1690382, 0.231914, 0.3288693, 0.4780727, 0.7071714, 1.597889", \
            "0.05754775, 0.06449789, 0.07606837, 0.1036249, 0.129568, 0.1698555, 0.2323828, 0.3291321, 0.4782142, 0.7072618, 1.597896", \
            "0.06071308, 0.06752011, 0.07885929, 0.1059003, 0.1314239, 0.171207, 0.2332198, 0.3295447, 0.4784015, 0.7073724, 1.598005", \
            "0.06520811, 0.07186317, 0.08293787, 0.109345, 0.1343142, 0.1733877, 0.2346322, 0.3302832, 0.4786908, 0.7075034, 1.59808");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.03153788, 0.03367513, 0.03702196, 0.0443869, 0.05089248, 0.06058293, 0.07515473, 0.09729155, 0.1312771, 0.1839985, 0.3939548", \
            "0.03153669, 0.03367567, 0.03702235, 0.04438496, 0.05089312, 0.06058271, 0.07515367, 0.09729104, 0.1312954, 0.1839957, 0.3939613", \
            "0.03154117, 0.03367942, 0.03702475, 0.04438627, 0.05089651, 0.06059117, 0.07515996, 0.09729471, 0.131286, 0.1840007, 0.3939468", \
            "0.03155913, 0.0336981, 0.0370447, 0.04440172, 0.0509117, 0.06060299, 0.07516626, 0.09729026, 0.1312789, 0.1840008, 0.3939924", \
            "0.03162725, 0.0337668, 0.03711056, 0.04446515, 0.05096525, 0.06064443, 0.07520314, 0.09732318, 0.1312979, 0.1839891, 0.393993", \
            "0.03293665, 0.03503389, 0.03831018, 0.04550731, 0.0518886, 0.06143187, 0.07583906, 0.09781067, 0.1316536, 0.1842209, 0.3940028", \
            "0.03610355, 0.0382336, 0.04152524, 0.04865547, 0.05491259, 0.06421638, 0.07825541, 0.09974595, 0.1330522, 0.1851195, 0.3942407", \
            "0.0402371, 0.0424595, 0.04584803, 0.05304273, 0.0592548, 0.06843336, 0.08224204, 0.1033956, 0.1361769, 0.187547, 0.3950524", \
            "0.04546334, 0.04784844, 0.05143574, 0.05887527, 0.06514162, 0.07424762, 0.08778063, 0.108424, 0.1405369, 0.1911146, 0.396781", \
            "0.05183702, 0.05445215, 0.0583457, 0.06625407, 0.07274876, 0.08195208, 0.09532933, 0.1154549, 0.1466879, 0.1960681, 0.3992788", \
            "0.05921741, 0.0621187, 0.06640742, 0.07498196, 0.08187341, 0.09142153, 0.104914, 0.1247305, 0.1550816, 0.2030191, 0.4026589");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.04565718, 0.0518437, 0.06173337, 0.08406481, 0.1042039, 0.1345992, 0.1807063, 0.2509552, 0.3582942, 0.5227515, 1.161694", \
            "0.04941399, 0.05540994, 0.0651674, 0.08760527, 0.1079904, 0.1387503, 0.1852765, 0.2559364, 0.3636662, 0.5283588, 1.167475", \
            "0.05771046, 0.06348251, 0.07297196, 0.09508339, 0.11538, 0.1461774, 0.1928827, 0.2638219, 0.3718678, 0.5368672, 1.176191", \
            "0.07538015, 0.08077708, 0.08982561, 0.1113797, 0.1313922, 0.1619625, 0.2085703, 0.2795846, 0.387856, 0.5531658, 1.193063", \
            "0.1022163, 0.1099501, 0.1214846, 0.1445613, 0.1639872, 0.1941017, 0.2403244, 0.3110692, 0.4192583, 0.5846872, 1.225182", \
            "0.1398616, 0.1504141, 0.1661427, 0.1976563, 0.2225567, 0.2557953, 0.3014178, 0.3715738, 0.4792714, 0.6443932, 1.284978", \
            "0.1648482, 0.1771394, 0.1955124, 0.2323967, 0.2615251, 0.3002903, 0.3510968, 0.4208909, 0.5281864, 0.6929525, 1.333196", \
            "0.1950257, 0.209197, 0.2304866, 0.2734558, 0.3074795, 0.3527529, 0.4119211, 0.4883592, 0.5950571, 0.7593281, 1.398876", \
            "0.2326998, 0.2488837, 0.2733443, 0.3231241, 0.362778, 0.4156803, 0.4848357, 0.5739078, 0.6878214, 0.8514256, 1.489843", \
            "0.2806102, 0.298935, 0.3267822, 0.3839818, 0.4299437, 0.4915984, 0.5724653, 0.6766587, 0.8093898, 0.9793943, 1.616162", \
            "0.3407362, 0.3613088, 0.3926866, 0.457631, 0.5102934, 0.5814702, 0.6754175, 0.796898, 0.9516663, 1.147292, 1.786786");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01501373, 0.01633927, 0.01840755, 0.02298979, 0.02709658, 0.03328263, 0.04266051, 0.0569426, 0.07876783, 0.1122319, 0.2422436", \
            "0.02035027, 0.02185579, 0.02401093, 0.02868046, 0.03283887, 0.03908348, 0.04852113, 0.06286625, 0.08475201, 0.1182154, 0.2481271", \
            "0.02525964, 0.02736506, 0.03043944, 0.03643755, 0.04107005, 0.04737483, 0.05684219, 0.07122319, 0.09314811, 0.1266656, 0.2565679", \
            "0.03033766, 0.03330217, 0.03764398, 0.046123, 0.05265968, 0.06121552, 0.07225939, 0.08684369, 0.1087822, 0.1423236, 0.2723741", \
            "0.03431886, 0.0385089, 0.04466751, 0.05673528, 0.06604328, 0.07818769, 0.09375275, 0.11348, 0.1383528, 0.171952, 0.3019998", \
            "0.03437064, 0.04025434, 0.0489204, 0.06596088, 0.07914337, 0.09635604, 0.1183755, 0.1461357, 0.1808255, 0.2240296, 0.3568288", \
            "0.03123895, 0.03822863, 0.04852683, 0.0687939, 0.08448997, 0.105004, 0.131262, 0.164333, 0.2055591, 0.2567063, 0.4008503", \
            "0.02451396, 0.03280757, 0.04502865, 0.06908378, 0.08772412, 0.1121053, 0.1433353, 0.1826733, 0.2316481, 0.2922301, 0.4595742", \
            "0.0123154, 0.02216701, 0.03668759, 0.06527503, 0.0874319, 0.116422, 0.153581, 0.2004104, 0.2586885, 0.3306589, 0.5283418", \
            "-0.00801417, 0.003688891, 0.02095061, 0.05495715, 0.08132352, 0.1158305, 0.160076, 0.2158659, 0.2853111, 0.3709932, 0.6053842", \
            "-0.03925833, -0.02543127, -0.005010422, 0.03527517, 0.06653698, 0.1074689, 0.159972, 0.2262012, 0.3086742, 0.4104099, 0.6879978");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.04861047, 0.05627074, 0.06887713, 0.09835892, 0.1255871, 0.1672087, 0.2308822, 0.3283979, 0.4778657, 0.7070711, 1.59789", \
            "0.04826829, 0.05598823, 0.06866925, 0.09824997, 0.1255219, 0.1671756, 0.2308715, 0.3283937, 0.4778655, 0.7070667, 1.597893", \
            "0.04763998, 0.05544849, 0.06828288, 0.09806103, 0.1254127, 0.1671221, 0.2308486, 0.3283896, 0.4778647, 0.7070715, 1.59789", \
            "0.05236517, 0.05878079, 0.06990699, 0.09770499, 0.1249966, 0.1669507, 0.2307883, 0.3283736, 0.4778626, 0.7070673, 1.597889", \
            "0.06828702, 0.07375291, 0.08267576, 0.1060812, 0.129693, 0.1681135, 0.2303591, 0.3282924, 0.477851, 0.707065, 1.597895", \
            "0.08580295, 0.09436537, 0.1073952, 0.1342607, 0.1537571, 0.1862488, 0.2405502, 0.3305603, 0.4776933, 0.7070616, 1.597896", \
            "0.09927408, 0.1088147, 0.1232064, 0.1527503, 0.1768939, 0.2078127, 0.2574288, 0.3409988, 0.4801015, 0.7070146, 1.597895", \
            "0.1155275, 0.1264098, 0.1427171, 0.1757771, 0.2023643, 0.2387112, 0.2864053, 0.3630256, 0.4927133, 0.7087112, 1.597894", \
            "0.1350257, 0.1475668, 0.1663522, 0.204185, 0.2342582, 0.2747634, 0.3291867, 0.4019734, 0.521117, 0.7232322, 1.597887", \
            "0.1585448, 0.1729198, 0.1945969, 0.2384032, 0.2730828, 0.3193448, 0.380444, 0.4615459, 0.5728626, 0.7590398, 1.597808", \
            "0.1867364, 0.202932, 0.2275991, 0.2780709, 0.3182615, 0.3717534, 0.4417041, 0.5327798, 0.6528423, 0.8247433, 1.611328");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.008071069, 0.009561735, 0.01206448, 0.01800556, 0.02355613, 0.03207126, 0.04516359, 0.06524026, 0.09603799, 0.1433373, 0.3271098", \
            "0.009562246, 0.01074878, 0.01286628, 0.01827958, 0.02361659, 0.0320822, 0.04515073, 0.0652251, 0.09603967, 0.1433221, 0.3271139", \
            "0.01354335, 0.01495723, 0.01716198, 0.02168209, 0.02613422, 0.03352256, 0.04562388, 0.06523639, 0.09605511, 0.1433381, 0.3271033", \
            "0.01978671, 0.0215889, 0.02433227, 0.03006362, 0.03482033, 0.04134617, 0.05145895, 0.06852822, 0.09693968, 0.1433394, 0.3271535", \
            "0.02999436, 0.03244001, 0.03607926, 0.04343083, 0.04936324, 0.05749215, 0.06859101, 0.08374629, 0.1077093, 0.1484761, 0.3271606", \
            "0.04586055, 0.04928919, 0.05433107, 0.06427614, 0.07207926, 0.08252356, 0.09643367, 0.1149844, 0.1399023, 0.1748258, 0.3327893", \
            "0.05706352, 0.06114097, 0.06712428, 0.0788654, 0.08799812, 0.100095, 0.1160065, 0.1369355, 0.1646478, 0.2017352, 0.3472717", \
            "0.07100875, 0.07584808, 0.08293965, 0.0968187, 0.1075647, 0.1216998, 0.1401005, 0.1639848, 0.1951647, 0.2362963, 0.3754154", \
            "0.08873195, 0.09447964, 0.1028963, 0.1193389, 0.132035, 0.1486722, 0.1701751, 0.1978006, 0.2333704, 0.2796085, 0.4229948", \
            "0.1113863, 0.1182214, 0.1282298, 0.1477572, 0.1628018, 0.182468, 0.2077775, 0.2400545, 0.2811565, 0.3338443, 0.4924777", \
            "0.1396643, 0.1477625, 0.1596349, 0.1827929, 0.2006026, 0.2238304, 0.253635, 0.2914692, 0.3392803, 0.3998514, 0.5780853");
        }
      }
    }
  }
}

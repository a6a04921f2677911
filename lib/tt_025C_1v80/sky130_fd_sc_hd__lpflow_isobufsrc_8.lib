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
      capacitance : 0.004163115;
      rise_capacitance : 0.004278412;
      fall_capacitance : 0.004047819;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.01596161;
      rise_capacitance : 0.01764029;
      fall_capacitance : 0.01428294;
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
            "0.122084, 0.1281814, 0.1379739, 0.1602396, 0.1803933, 0.2108391, 0.2570293, 0.3273864, 0.4348744, 0.5994211, 1.238278", \
            "0.1277786, 0.1338737, 0.1436618, 0.1659207, 0.1860754, 0.2165288, 0.2627319, 0.3331076, 0.4406236, 0.6051884, 1.243989", \
            "0.1360722, 0.1421554, 0.1519223, 0.1741401, 0.1942756, 0.2247231, 0.2709382, 0.3413394, 0.4488882, 0.6134879, 1.25238", \
            "0.1515981, 0.1576434, 0.1673561, 0.189487, 0.2095839, 0.2400175, 0.2862581, 0.3567206, 0.4643494, 0.6290387, 1.268115", \
            "0.1774855, 0.1835259, 0.1932229, 0.2153113, 0.2353797, 0.2657973, 0.3120544, 0.3825785, 0.4903022, 0.6550948, 1.294309", \
            "0.210437, 0.2165736, 0.2263832, 0.248604, 0.268721, 0.2991709, 0.3454223, 0.4159606, 0.5237421, 0.6886286, 1.328045", \
            "0.2293324, 0.2355552, 0.2454699, 0.2678246, 0.2879861, 0.3184457, 0.364726, 0.4352955, 0.543086, 0.7080021, 1.347503", \
            "0.2488243, 0.2551735, 0.2652459, 0.2878149, 0.3080664, 0.338572, 0.3848482, 0.4554118, 0.5632555, 0.7281855, 1.367792", \
            "0.2682778, 0.2748133, 0.2851221, 0.3080277, 0.3284339, 0.3590361, 0.4053334, 0.4758713, 0.5836959, 0.7486946, 1.388366", \
            "0.2861371, 0.2929482, 0.3036135, 0.3270469, 0.347714, 0.3785, 0.424865, 0.4953827, 0.6031651, 0.768144, 1.407912", \
            "0.2996555, 0.3068489, 0.3180251, 0.3422598, 0.3633534, 0.3944712, 0.4409967, 0.5115177, 0.6192446, 0.784177, 1.424004");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.1379726, 0.1405271, 0.1444329, 0.1526144, 0.1593963, 0.1688499, 0.1819782, 0.2002889, 0.2261511, 0.2634288, 0.4015226", \
            "0.1445307, 0.1470827, 0.1509897, 0.1591733, 0.1659567, 0.1754155, 0.1885496, 0.2068727, 0.2327712, 0.270113, 0.4078831", \
            "0.1542827, 0.1568338, 0.1607399, 0.168927, 0.1757111, 0.185173, 0.1983102, 0.2166385, 0.2425477, 0.2799113, 0.4178488", \
            "0.172995, 0.175544, 0.1794495, 0.1876375, 0.1944258, 0.2038904, 0.2170345, 0.2353689, 0.261288, 0.2986684, 0.4367151", \
            "0.2090503, 0.2115999, 0.2155081, 0.2237039, 0.2304982, 0.2399742, 0.2531318, 0.271483, 0.2974173, 0.3348145, 0.4729484", \
            "0.2748895, 0.2774793, 0.2814421, 0.2897357, 0.2965989, 0.3061541, 0.3193953, 0.3378272, 0.3638313, 0.4012816, 0.5394365", \
            "0.3219702, 0.3247255, 0.3289302, 0.3376639, 0.3448308, 0.3547321, 0.3683305, 0.3870523, 0.4132645, 0.450842, 0.5890829", \
            "0.3778797, 0.380857, 0.3853911, 0.3947603, 0.402386, 0.4128286, 0.4270344, 0.4464236, 0.4732815, 0.5113811, 0.6499023", \
            "0.4451386, 0.4483966, 0.4533534, 0.463574, 0.4718415, 0.4830624, 0.4981301, 0.5184024, 0.5460828, 0.5848641, 0.7243635", \
            "0.5261244, 0.5297157, 0.5351819, 0.5464466, 0.555539, 0.5678109, 0.5841047, 0.6056497, 0.6345178, 0.6742826, 0.8147664", \
            "0.6212994, 0.6252587, 0.6312962, 0.6437436, 0.6537918, 0.6673253, 0.6851879, 0.7084819, 0.739027, 0.7801976, 0.9221503");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.05163027, 0.05891115, 0.07101445, 0.09970306, 0.1264858, 0.1677069, 0.2310916, 0.3284521, 0.4778705, 0.7070647, 1.597882", \
            "0.05163086, 0.05891161, 0.07101482, 0.09970409, 0.1264866, 0.1677067, 0.2310911, 0.3284536, 0.4778706, 0.7070672, 1.59788", \
            "0.05163227, 0.05891374, 0.07101849, 0.09970774, 0.1264896, 0.1677083, 0.2310912, 0.3284539, 0.4778698, 0.7070667, 1.597877", \
            "0.0516537, 0.05893516, 0.0710392, 0.0997251, 0.1265026, 0.1677163, 0.231094, 0.328454, 0.4778713, 0.7070691, 1.597881", \
            "0.05194692, 0.05919504, 0.07125211, 0.09985995, 0.1265917, 0.1677656, 0.2311151, 0.3284598, 0.4778716, 0.7070691, 1.597884", \
            "0.05310686, 0.06028909, 0.07224881, 0.1006318, 0.1271789, 0.1681552, 0.231332, 0.3285434, 0.4778828, 0.7070691, 1.597877", \
            "0.05406132, 0.0611898, 0.07305034, 0.1012432, 0.127681, 0.1685405, 0.231565, 0.3286809, 0.4779687, 0.707077, 1.597881", \
            "0.05545174, 0.06250793, 0.07424783, 0.1021766, 0.1284091, 0.1690381, 0.2319116, 0.3288667, 0.4780704, 0.7071653, 1.597882", \
            "0.05754793, 0.06449815, 0.07606825, 0.1036252, 0.1295677, 0.1698564, 0.2323832, 0.3291315, 0.4782116, 0.707259, 1.597902", \
            "0.0607127, 0.06752024, 0.0788587, 0.1059004, 0.1314237, 0.1712072, 0.2332195, 0.3295408, 0.4783992, 0.7073736, 1.597993", \
            "0.06520809, 0.07186318, 0.08293769, 0.1093446, 0.1343146, 0.1733867, 0.234631, 0.3302821, 0.4786873, 0.7075066, 1.59808");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.0315373, 0.03367661, 0.03702133, 0.04438485, 0.05089082, 0.06058628, 0.07515159, 0.09728301, 0.1312749, 0.1839864, 0.3939643", \
            "0.03153612, 0.03367552, 0.03701994, 0.04438289, 0.05088979, 0.06058398, 0.07515458, 0.09728129, 0.1312707, 0.1839655, 0.3939366", \
            "0.03154157, 0.03367805, 0.03702569, 0.04438653, 0.05089252, 0.06058402, 0.0751547, 0.09728162, 0.1312687, 0.1839659, 0.3939324", \
            "0.03155953, 0.03369719, 0.03704396, 0.04440264, 0.05090657, 0.06059952, 0.07515871, 0.09729169, 0.1312779, 0.1839916, 0.3939716", \
            "0.03162616, 0.03376655, 0.03711032, 0.0444664, 0.05096321, 0.06064565, 0.07519891, 0.0973147, 0.1312875, 0.1839899, 0.3939726", \
            "0.0329384, 0.03503499, 0.03830949, 0.04550662, 0.05188612, 0.06142656, 0.07583316, 0.09779512, 0.1316291, 0.1842163, 0.394", \
            "0.0361034, 0.0382346, 0.04152383, 0.04865523, 0.05491232, 0.06421463, 0.07824423, 0.09974044, 0.1330455, 0.1851081, 0.3942163", \
            "0.04023726, 0.04245921, 0.04584665, 0.05303915, 0.05925144, 0.06843629, 0.08223744, 0.103384, 0.1361751, 0.1875355, 0.3949826", \
            "0.04546278, 0.04784839, 0.05143519, 0.05887468, 0.06514119, 0.07423892, 0.08777779, 0.1084068, 0.140519, 0.1910995, 0.3967838", \
            "0.05183691, 0.05445162, 0.05834493, 0.06625366, 0.07274514, 0.08194413, 0.09532574, 0.1154636, 0.1466687, 0.1960339, 0.3992414", \
            "0.05921734, 0.06211879, 0.06640704, 0.07498326, 0.08187374, 0.09141598, 0.10491, 0.1247244, 0.155066, 0.2029729, 0.4025946");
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
            "0.04565743, 0.05184373, 0.06173354, 0.08406561, 0.1042055, 0.1346012, 0.1807129, 0.2509741, 0.3583444, 0.5228677, 1.161644", \
            "0.04941369, 0.05541014, 0.06516758, 0.08760565, 0.107991, 0.1387516, 0.1852798, 0.2559442, 0.3636849, 0.5284026, 1.167432", \
            "0.05771026, 0.06348244, 0.07297204, 0.09508366, 0.1153806, 0.1461785, 0.1928844, 0.2638259, 0.3718763, 0.5368913, 1.176241", \
            "0.0753809, 0.08077684, 0.08982551, 0.1113801, 0.1313922, 0.1619628, 0.2085711, 0.2795864, 0.3878604, 0.553177, 1.193131", \
            "0.1022163, 0.1099501, 0.1214845, 0.1445609, 0.1639869, 0.1941016, 0.2403246, 0.3110699, 0.4192603, 0.5846923, 1.225218", \
            "0.1398616, 0.1504141, 0.1661427, 0.1976562, 0.2225569, 0.2557955, 0.3014182, 0.3715739, 0.4792724, 0.6443953, 1.284994", \
            "0.1648482, 0.1771394, 0.1955123, 0.2323966, 0.2615252, 0.3002907, 0.3510971, 0.4208916, 0.5281866, 0.6929531, 1.333206", \
            "0.1950257, 0.2091971, 0.2304867, 0.2734557, 0.3074795, 0.3527529, 0.4119214, 0.4883593, 0.5950569, 0.7593285, 1.398885", \
            "0.2326999, 0.2488838, 0.2733443, 0.3231242, 0.362778, 0.4156803, 0.4848361, 0.5739082, 0.6878204, 0.8514256, 1.489848", \
            "0.2806103, 0.2989351, 0.3267823, 0.3839817, 0.4299438, 0.4915986, 0.5724652, 0.676659, 0.80939, 0.9793947, 1.616165", \
            "0.3407363, 0.361309, 0.3926868, 0.4576311, 0.5102934, 0.5814701, 0.6754176, 0.796898, 0.9516668, 1.147293, 1.786788");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.01501352, 0.01633875, 0.01840788, 0.02299158, 0.02709743, 0.03328568, 0.04266797, 0.05696013, 0.07879385, 0.1122556, 0.2421547", \
            "0.02035038, 0.02185585, 0.02401102, 0.02868013, 0.03284046, 0.03908571, 0.04852515, 0.06287196, 0.08476567, 0.1182533, 0.2481885", \
            "0.02525963, 0.02736521, 0.03043951, 0.03643691, 0.04107069, 0.04737491, 0.05684341, 0.07122558, 0.09315468, 0.1266825, 0.2566826", \
            "0.03033762, 0.03330214, 0.03764399, 0.04612246, 0.05266011, 0.061216, 0.07226214, 0.086844, 0.1087821, 0.1423291, 0.2724195", \
            "0.03431879, 0.03850884, 0.04466724, 0.05673534, 0.06604386, 0.07818914, 0.09375406, 0.1134812, 0.1383549, 0.1719519, 0.3020085", \
            "0.03437056, 0.04025427, 0.04892026, 0.0659614, 0.07914388, 0.09635664, 0.1183767, 0.1461341, 0.1808243, 0.2240365, 0.356836", \
            "0.03123893, 0.03822859, 0.04852684, 0.06879391, 0.08449014, 0.1050049, 0.1312624, 0.164334, 0.2055637, 0.2567087, 0.4008599", \
            "0.02451384, 0.03280768, 0.04502868, 0.06908413, 0.08772425, 0.1121053, 0.143335, 0.1826732, 0.23165, 0.2922374, 0.4595736", \
            "0.01231541, 0.02216707, 0.03668772, 0.06527515, 0.08743203, 0.1164224, 0.1535815, 0.2004101, 0.2586921, 0.3306609, 0.528333", \
            "-0.008014187, 0.003688862, 0.02095065, 0.05495719, 0.08132364, 0.1158306, 0.1600768, 0.2158666, 0.2853118, 0.3709959, 0.605395", \
            "-0.03925833, -0.02543128, -0.005010385, 0.03527523, 0.06653718, 0.1074694, 0.1599723, 0.2262022, 0.308673, 0.4104128, 0.6880043");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.04861019, 0.05627062, 0.06887691, 0.09835849, 0.1255874, 0.1672077, 0.2308804, 0.3283966, 0.4778604, 0.7070665, 1.59788", \
            "0.04826817, 0.05598817, 0.06866906, 0.09824962, 0.1255219, 0.1671757, 0.2308704, 0.3283936, 0.4778622, 0.7070666, 1.597887", \
            "0.04764023, 0.05544834, 0.06828285, 0.09806103, 0.125412, 0.1671207, 0.2308483, 0.3283886, 0.4778611, 0.7070686, 1.597886", \
            "0.05236541, 0.05878062, 0.0699066, 0.09770645, 0.1249974, 0.1669497, 0.2307874, 0.3283728, 0.4778572, 0.7070672, 1.597885", \
            "0.06828706, 0.07375267, 0.08267593, 0.1060808, 0.1296927, 0.1681127, 0.2303601, 0.3282931, 0.4778495, 0.707068, 1.597882", \
            "0.08580333, 0.09436515, 0.1073952, 0.1342604, 0.1537568, 0.1862503, 0.2405501, 0.3305602, 0.4776946, 0.7070613, 1.597886", \
            "0.09927419, 0.1088141, 0.123206, 0.1527495, 0.1768936, 0.2078114, 0.2574268, 0.3409973, 0.480103, 0.7070162, 1.597886", \
            "0.1155279, 0.1264098, 0.1427171, 0.1757774, 0.202364, 0.2387111, 0.2864046, 0.3630219, 0.4927131, 0.7087013, 1.597878", \
            "0.1350254, 0.1475669, 0.1663521, 0.2041844, 0.2342575, 0.2747624, 0.3291864, 0.4019689, 0.5211108, 0.7232251, 1.597878", \
            "0.1585448, 0.1729195, 0.1945967, 0.238403, 0.273082, 0.319344, 0.3804428, 0.4615438, 0.5728582, 0.7590338, 1.597802", \
            "0.1867363, 0.2029319, 0.2275989, 0.2780707, 0.3182607, 0.3717529, 0.4417034, 0.5327771, 0.6528419, 0.824736, 1.611321");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002768547, 0.006514678, 0.01532971, 0.02351551, 0.03607239, 0.05533443, 0.08488206, 0.1302076, 0.1997362, 0.47");
          values ( \
            "0.008070044, 0.009561078, 0.01206371, 0.01800733, 0.02355254, 0.03206978, 0.04515492, 0.06523505, 0.09604073, 0.1433207, 0.3271021", \
            "0.00956204, 0.01074779, 0.01286561, 0.01827584, 0.02360702, 0.03207981, 0.04515635, 0.06522953, 0.09604565, 0.1432983, 0.327096", \
            "0.01354381, 0.01495842, 0.01716162, 0.02167927, 0.02613397, 0.03352445, 0.04562482, 0.06523165, 0.09604181, 0.1433197, 0.327116", \
            "0.0197881, 0.02159039, 0.02433527, 0.03006211, 0.03482048, 0.04134269, 0.05143978, 0.06851785, 0.09691529, 0.1433179, 0.3271147", \
            "0.02999461, 0.03244088, 0.03607986, 0.04343085, 0.0493592, 0.0574895, 0.06859262, 0.0837366, 0.1076842, 0.1484818, 0.3270791", \
            "0.04586062, 0.04928936, 0.05433046, 0.0642754, 0.07207918, 0.08252101, 0.09642924, 0.114975, 0.1398756, 0.1748257, 0.3327326", \
            "0.05706358, 0.06114105, 0.06712401, 0.07886501, 0.08799852, 0.1000936, 0.1160023, 0.1369255, 0.1646289, 0.2017265, 0.3472274", \
            "0.07100852, 0.0758479, 0.08293953, 0.09681813, 0.1075642, 0.1217002, 0.1400971, 0.1639868, 0.1951539, 0.2362858, 0.3753693", \
            "0.08873186, 0.09447965, 0.1028959, 0.1193387, 0.1320338, 0.1486711, 0.1701705, 0.1977955, 0.2333612, 0.2795782, 0.4229777", \
            "0.1113862, 0.1182214, 0.1282299, 0.1477567, 0.1628009, 0.1824672, 0.2077765, 0.240052, 0.2811534, 0.3338293, 0.4924166", \
            "0.1396641, 0.1477623, 0.1596347, 0.1827926, 0.2006022, 0.2238295, 0.2536337, 0.2914662, 0.3392726, 0.3998462, 0.5780538");
        }
      }
    }
  }
}

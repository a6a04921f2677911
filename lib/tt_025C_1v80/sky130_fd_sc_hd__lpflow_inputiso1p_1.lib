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
      "0, 0.0002414322, 0.0004900139, 0.001156979, 0.002114316, 0.002965673, 0.00375622, 0.005238318, 0.006660823, 0.008087825, 0.009632841, 0.01147891, 0.01375622, 0.01551947, 0.01862183, 0.02262856, 0.02667175, 0.0297325, 0.04025349", \
      "0, 0.0006180665, 0.001254435, 0.002961865, 0.005412648, 0.007592122, 0.009615924, 0.01341009, 0.01705171, 0.02070483, 0.02466007, 0.02938601, 0.03521592, 0.03972985, 0.04767189, 0.05792912, 0.06827967, 0.07611521, 0.1030489", \
      "0, 0.001652653, 0.003257467, 0.007262201, 0.01259523, 0.01713128, 0.0212518, 0.02886294, 0.03612819, 0.04338748, 0.05096348, 0.05921061, 0.0691518, 0.07607231, 0.08608966, 0.1056955, 0.1320202, 0.1471325, 0.1937836", \
      "0, 0.004710478, 0.008805101, 0.01800373, 0.02919131, 0.03826332, 0.04632003, 0.06095206, 0.07475832, 0.08846078, 0.1025482, 0.1175793, 0.13582, 0.1479682, 0.1646068, 0.1932237, 0.2373701, 0.2707972, 0.3601545", \
      "0, 0.01270797, 0.02234133, 0.04206687, 0.06450247, 0.08214261, 0.09758973, 0.1253478, 0.1513351, 0.177002, 0.2032932, 0.2314976, 0.2655897, 0.2878346, 0.3177227, 0.3672537, 0.4353855, 0.4935973, 0.6660153", \
      "0, 0.03172116, 0.0524975, 0.09223716, 0.1356205, 0.1691096, 0.198196, 0.250163, 0.2985918, 0.3463044, 0.3952055, 0.447808, 0.511196, 0.5521523, 0.6067179, 0.6957555, 0.8127778, 0.9076137, 1.219049", \
      "0, 0.04906716, 0.07900381, 0.1349274, 0.1951046, 0.2412786, 0.2812749, 0.3525997, 0.4189727, 0.4843145, 0.5512954, 0.6234458, 0.7102749, 0.7662075, 0.8405369, 0.9613105, 1.11819, 1.242247, 1.6579", \
      "0, 0.07431628, 0.1167619, 0.1946243, 0.2775401, 0.3408739, 0.3956462, 0.4931627, 0.5838231, 0.6730241, 0.7644752, 0.8630969, 0.9816462, 1.057854, 1.158946, 1.322735, 1.533829, 1.697806, 2.250874", \
      "0, 0.1108205, 0.1706749, 0.2787601, 0.3929767, 0.4799263, 0.5550231, 0.6885754, 0.8126463, 0.9346786, 1.05979, 1.194834, 1.357023, 1.461129, 1.599059, 1.822057, 2.107891, 2.327034, 3.06611", \
      "0, 0.163364, 0.2472426, 0.3971301, 0.5544926, 0.6740396, 0.7771444, 0.9604259, 1.130579, 1.297898, 1.469449, 1.654734, 1.877144, 2.019735, 2.208498, 2.513165, 2.902199, 3.197677, 4.191011", \
      "0, 0.2358398, 0.3520181, 0.5579759, 0.7733138, 0.9365979, 1.077352, 1.32736, 1.559385, 1.787493, 2.021385, 2.274128, 2.577352, 2.771612, 3.028591, 3.442972, 3.970601, 4.368698, 5.701726");
  }
  normalized_driver_waveform ("driver_waveform_11_19") {
    driver_waveform_name : "agwire_driver_fall";
    index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0001881265, 0.0003879433, 0.000945797, 0.0017974, 0.002587824, 0.003340038, 0.004792682, 0.006261911, 0.007802817, 0.009423092, 0.0111934, 0.01334004, 0.01487818, 0.01728311, 0.02213431, 0.02656742, 0.02954512, 0.03910967", \
      "0, 0.000481604, 0.000993135, 0.00242124, 0.004601345, 0.006624829, 0.008550497, 0.01226927, 0.01603049, 0.01997521, 0.02412312, 0.02865511, 0.0341505, 0.03808815, 0.04424476, 0.05666384, 0.0680126, 0.07563551, 0.1001208", \
      "0, 0.001184071, 0.002394768, 0.005653772, 0.01041324, 0.01469733, 0.01870034, 0.02627464, 0.03371632, 0.04130637, 0.04910964, 0.05727932, 0.06660034, 0.07264006, 0.08106105, 0.09679911, 0.1283036, 0.1446172, 0.1894857", \
      "0, 0.003156536, 0.006182129, 0.01374716, 0.02402146, 0.03287713, 0.04096134, 0.05591926, 0.07022474, 0.08446816, 0.09888318, 0.1137677, 0.1304613, 0.1409596, 0.1550031, 0.1787008, 0.2180147, 0.2605163, 0.3520443", \
      "0, 0.008265372, 0.01555972, 0.03234399, 0.05360295, 0.07128644, 0.08715192, 0.1160712, 0.1432839, 0.1700071, 0.1968303, 0.2244098, 0.2551519, 0.2742734, 0.2995069, 0.3407177, 0.3968727, 0.4564708, 0.644307", \
      "0, 0.02057259, 0.03687873, 0.07180783, 0.1138318, 0.1479675, 0.1782637, 0.2329936, 0.2840314, 0.3337784, 0.3835084, 0.4345389, 0.4912637, 0.5263905, 0.5724548, 0.6466906, 0.7433988, 0.8260582, 1.15829", \
      "0, 0.032139, 0.05610209, 0.1059091, 0.1646726, 0.2120084, 0.2538587, 0.3292446, 0.3993388, 0.4674993, 0.5355465, 0.6053407, 0.6828587, 0.7307852, 0.7935444, 0.8942643, 1.024012, 1.129289, 1.557911", \
      "0, 0.04925733, 0.08385175, 0.1539356, 0.2353868, 0.3005982, 0.3581003, 0.4614453, 0.5573284, 0.6504096, 0.7432483, 0.8384403, 0.9441003, 1.009374, 1.094726, 1.23137, 1.406037, 1.543468, 2.092621", \
      "0, 0.0748668, 0.1243555, 0.2224669, 0.3351873, 0.4250025, 0.5040379, 0.6458509, 0.7772147, 0.9045796, 1.031523, 1.161658, 1.306038, 1.395168, 1.511611, 1.697682, 1.934262, 2.116718, 2.823109", \
      "0, 0.1123742, 0.1825523, 0.3195624, 0.4754335, 0.5991967, 0.7079427, 0.9028267, 1.083142, 1.257806, 1.431803, 1.610145, 1.807943, 1.929989, 2.089352, 2.343643, 2.665669, 2.910859, 3.828516", \
      "0, 0.1655616, 0.2636866, 0.4528795, 0.6667329, 0.8360931, 0.9847144, 1.25083, 1.496856, 1.735004, 1.972158, 2.215207, 2.484714, 2.650937, 2.867871, 3.213751, 3.650582, 3.980232, 5.177906");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    is_isolation_cell : "true";
    driver_waveform_rise : "agwire_driver_rise";
    driver_waveform_fall : "agwire_driver_fall";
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
      capacitance : 0.00130969;
      rise_capacitance : 0.001306693;
      fall_capacitance : 0.001312687;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001296291;
      rise_capacitance : 0.001305071;
      fall_capacitance : 0.001287511;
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
            "0.05939934, 0.07068871, 0.08474455, 0.1118112, 0.1338433, 0.1647495, 0.2082175, 0.2694548, 0.3558383, 0.4777444, 0.8927555", \
            "0.06780915, 0.07905821, 0.09309968, 0.1201981, 0.1422658, 0.1732148, 0.2167184, 0.2779856, 0.3643695, 0.4862726, 0.9012243", \
            "0.07569542, 0.08696884, 0.1010133, 0.1281344, 0.1502323, 0.1812185, 0.2247589, 0.2860618, 0.3724716, 0.4944233, 0.9094363", \
            "0.08831367, 0.09962758, 0.1136652, 0.1407722, 0.1628971, 0.1939292, 0.2375277, 0.2988898, 0.3853541, 0.507321, 0.9223185", \
            "0.1064807, 0.1180059, 0.1320793, 0.1591776, 0.1812994, 0.212364, 0.2560171, 0.317435, 0.4039506, 0.525941, 0.9409149", \
            "0.1290409, 0.1411544, 0.1554422, 0.1825337, 0.204616, 0.2356559, 0.2793353, 0.3408144, 0.4274205, 0.5495106, 0.9647368", \
            "0.1417083, 0.154402, 0.168926, 0.1960529, 0.2180994, 0.2491052, 0.2927592, 0.3542413, 0.4408674, 0.5629773, 0.9782179", \
            "0.1541482, 0.1678099, 0.1827921, 0.210065, 0.2320617, 0.2629976, 0.3066068, 0.3680662, 0.4547026, 0.5768564, 0.992294", \
            "0.1656155, 0.1806319, 0.196396, 0.2240328, 0.2460229, 0.2768836, 0.3203962, 0.3817956, 0.468409, 0.590563, 1.006051", \
            "0.1746852, 0.1914476, 0.2084798, 0.2368681, 0.258921, 0.2897081, 0.3331186, 0.3944218, 0.4809508, 0.6030773, 1.018526", \
            "0.178763, 0.197681, 0.2165698, 0.2464263, 0.2687292, 0.2994969, 0.3427736, 0.403944, 0.4903787, 0.6124113, 1.027844");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1957367, 0.2104569, 0.2258168, 0.2501963, 0.267222, 0.288727, 0.3162085, 0.3519034, 0.3991763, 0.4630889, 0.6741688", \
            "0.2017273, 0.2164228, 0.2317739, 0.2561515, 0.2731779, 0.2946836, 0.3221677, 0.3578635, 0.4051394, 0.4690535, 0.6801345", \
            "0.2104615, 0.2251174, 0.2404369, 0.2647873, 0.2818045, 0.3033073, 0.3307909, 0.3664868, 0.4137607, 0.4776751, 0.6887795", \
            "0.2282512, 0.2429602, 0.2583187, 0.2827171, 0.2997574, 0.3212823, 0.3487871, 0.3845023, 0.4317889, 0.4957045, 0.7067775", \
            "0.2626363, 0.277438, 0.2928671, 0.3173461, 0.3344439, 0.356041, 0.3836304, 0.4194385, 0.4668236, 0.5308247, 0.7419341", \
            "0.3219686, 0.337249, 0.3530462, 0.377979, 0.395343, 0.417231, 0.4450974, 0.4811515, 0.5287335, 0.5928577, 0.8041704", \
            "0.3640077, 0.3798327, 0.3960799, 0.4215301, 0.4391669, 0.4613008, 0.4894153, 0.525723, 0.5735684, 0.6379238, 0.8494174", \
            "0.4153522, 0.4319588, 0.4488664, 0.4750105, 0.4929838, 0.5154819, 0.5439758, 0.5806608, 0.6288049, 0.6933968, 0.9053424", \
            "0.4781518, 0.4958051, 0.5136758, 0.5409721, 0.5595159, 0.5825668, 0.6115877, 0.6487104, 0.6972146, 0.7621406, 0.97449", \
            "0.5544186, 0.573393, 0.592593, 0.6216364, 0.6410538, 0.6649101, 0.6946563, 0.7324243, 0.78148, 0.8468166, 1.059549", \
            "0.6438253, 0.664417, 0.6852884, 0.7167099, 0.7374399, 0.7625111, 0.7933152, 0.832004, 0.8818049, 0.9476467, 1.160809");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02270638, 0.036238, 0.05465651, 0.09198935, 0.1230419, 0.1669703, 0.2290305, 0.3166811, 0.4404514, 0.6152224, 1.210525", \
            "0.02288888, 0.03636189, 0.05472576, 0.09201285, 0.1230518, 0.1669722, 0.2290328, 0.3166795, 0.4404509, 0.6152239, 1.210531", \
            "0.02323729, 0.0366264, 0.05491188, 0.09212105, 0.1231212, 0.1670105, 0.2290507, 0.3166868, 0.4404492, 0.6152253, 1.210517", \
            "0.02386846, 0.03707301, 0.05520471, 0.09228842, 0.1232433, 0.1671135, 0.2291298, 0.3167292, 0.4404777, 0.6152378, 1.210534", \
            "0.02541206, 0.03815183, 0.05592518, 0.09267764, 0.1235352, 0.1673346, 0.2293028, 0.3168787, 0.4405696, 0.6152927, 1.210545", \
            "0.02866949, 0.04054832, 0.05751552, 0.09347775, 0.1240761, 0.1677141, 0.2296218, 0.3171692, 0.4408269, 0.6154868, 1.210611", \
            "0.03138669, 0.04265368, 0.05893539, 0.09419042, 0.1245179, 0.1679906, 0.2298265, 0.3173533, 0.4410108, 0.615653, 1.210709", \
            "0.0350298, 0.04579625, 0.06121455, 0.09534907, 0.1252252, 0.168391, 0.2300598, 0.3175469, 0.4412121, 0.615859, 1.210865", \
            "0.0395549, 0.05010228, 0.06462769, 0.09727158, 0.1264369, 0.1690646, 0.2304277, 0.3177709, 0.4414015, 0.6160751, 1.21106", \
            "0.04521571, 0.05591462, 0.06961617, 0.1003777, 0.1284924, 0.1702625, 0.2310338, 0.3180947, 0.4416468, 0.6162827, 1.211305", \
            "0.0520925, 0.06345501, 0.07670621, 0.1053668, 0.1320017, 0.1723826, 0.2321488, 0.3186291, 0.4419459, 0.6165413, 1.211532");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.0391721, 0.04858741, 0.05910722, 0.07751515, 0.09161573, 0.1107872, 0.1372454, 0.1743691, 0.2272248, 0.3032516, 0.5706187", \
            "0.03917214, 0.04858851, 0.05911084, 0.07752167, 0.09162174, 0.1107966, 0.1372525, 0.174365, 0.2272138, 0.3032663, 0.5706094", \
            "0.0391792, 0.0486016, 0.05913014, 0.07754444, 0.0916455, 0.1108132, 0.1372615, 0.1743768, 0.227233, 0.3032586, 0.5706207", \
            "0.03956789, 0.04897898, 0.05949244, 0.0778583, 0.09192221, 0.1110417, 0.1374367, 0.1744976, 0.227323, 0.3033224, 0.570627", \
            "0.04023894, 0.0496296, 0.06011016, 0.07844317, 0.09248437, 0.1115801, 0.1379595, 0.1749994, 0.2277546, 0.3036599, 0.5707611", \
            "0.04299798, 0.05224132, 0.06255283, 0.08069188, 0.09461282, 0.1135477, 0.1397308, 0.1764898, 0.2289257, 0.3045586, 0.5712091", \
            "0.04554433, 0.05485361, 0.06509903, 0.082996, 0.09674945, 0.1155143, 0.1415158, 0.178111, 0.2303867, 0.3057456, 0.571842", \
            "0.04924475, 0.05860959, 0.06868418, 0.08619772, 0.0997275, 0.1182771, 0.1440633, 0.1803854, 0.2323575, 0.3074538, 0.5727723", \
            "0.05416652, 0.06378222, 0.07388525, 0.09104903, 0.1042571, 0.1224054, 0.147698, 0.1835432, 0.2350541, 0.309606, 0.574282", \
            "0.06059647, 0.07068286, 0.0810712, 0.09803372, 0.1108406, 0.1283973, 0.1530144, 0.1881279, 0.2388075, 0.3125602, 0.5760079", \
            "0.06848435, 0.07929101, 0.09030095, 0.1075146, 0.1199896, 0.1368978, 0.1605786, 0.194571, 0.2440427, 0.3166245, 0.5780754");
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
            "0.06284576, 0.0741492, 0.08822136, 0.1153294, 0.1373936, 0.1683403, 0.2118521, 0.2731361, 0.3595676, 0.481527, 0.8966951", \
            "0.07129556, 0.08255602, 0.09660488, 0.1237255, 0.1458155, 0.1767941, 0.2203309, 0.2816349, 0.3680588, 0.4899763, 0.905019", \
            "0.07944658, 0.09073305, 0.1047845, 0.1319198, 0.154035, 0.1850421, 0.2286117, 0.2899458, 0.3763844, 0.4983493, 0.9134213", \
            "0.09256051, 0.1038791, 0.1179216, 0.1450425, 0.1671783, 0.1982257, 0.2418462, 0.3032346, 0.3897312, 0.5117382, 0.9267983", \
            "0.111738, 0.1232282, 0.1373005, 0.1644128, 0.186551, 0.2176288, 0.2613041, 0.3227513, 0.4092968, 0.5313194, 0.9463485", \
            "0.1357765, 0.147773, 0.1620224, 0.1891227, 0.211226, 0.2422866, 0.2859872, 0.3474964, 0.4341338, 0.5562624, 0.9716354", \
            "0.1493494, 0.1618249, 0.1762682, 0.2033937, 0.2254644, 0.2564953, 0.3001778, 0.3616906, 0.4483463, 0.5704835, 0.9857298", \
            "0.1628312, 0.1761308, 0.1909457, 0.2181716, 0.2401939, 0.2711654, 0.3148118, 0.3763079, 0.4629803, 0.5851693, 1.000681", \
            "0.1753476, 0.1898518, 0.2053151, 0.232824, 0.2548277, 0.2857267, 0.3292876, 0.3907348, 0.4773915, 0.5995904, 1.015184", \
            "0.1854547, 0.2015366, 0.2180672, 0.2461623, 0.2681976, 0.2990239, 0.3424931, 0.4038529, 0.4904411, 0.6126233, 1.028196", \
            "0.1905027, 0.2085558, 0.2267049, 0.2559515, 0.2781534, 0.308936, 0.3522795, 0.4135241, 0.5000318, 0.6221335, 1.03769");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.2102321, 0.2251536, 0.2406947, 0.2653054, 0.2824571, 0.3040869, 0.33169, 0.3675006, 0.4148825, 0.4788987, 0.690171", \
            "0.2158785, 0.2307673, 0.2463002, 0.2709166, 0.2880746, 0.3097139, 0.3373286, 0.373152, 0.4205503, 0.4845809, 0.6958735", \
            "0.2233754, 0.2382092, 0.2537025, 0.2782875, 0.2954366, 0.3170741, 0.3446913, 0.3805163, 0.4279153, 0.4919499, 0.7032788", \
            "0.2385572, 0.2534131, 0.2689276, 0.2935381, 0.3107012, 0.3323552, 0.3599921, 0.3958384, 0.4432568, 0.5073033, 0.7186251", \
            "0.2675142, 0.2824127, 0.2979687, 0.3226438, 0.3398596, 0.3615812, 0.3892976, 0.4252301, 0.4727348, 0.5368504, 0.7482239", \
            "0.3174339, 0.3326955, 0.3485589, 0.3736531, 0.391122, 0.4131213, 0.4411108, 0.4772861, 0.5249898, 0.5892427, 0.8007933", \
            "0.3538182, 0.3693923, 0.3855809, 0.4111361, 0.4288807, 0.4511569, 0.4794168, 0.5158641, 0.5638326, 0.628313, 0.8400444", \
            "0.3993387, 0.4154077, 0.4320653, 0.4582468, 0.4763335, 0.4989791, 0.5276399, 0.5644938, 0.6128246, 0.6775778, 0.8897234", \
            "0.4567071, 0.4734479, 0.4907466, 0.5177887, 0.5363869, 0.5595852, 0.5888151, 0.6262107, 0.6749865, 0.7401242, 0.9527182", \
            "0.5284328, 0.5461258, 0.564327, 0.5925866, 0.6118999, 0.6358569, 0.6658563, 0.7039813, 0.753415, 0.8190784, 1.032162", \
            "0.6150244, 0.6339392, 0.6533522, 0.6833084, 0.7036111, 0.7286068, 0.7596499, 0.7987654, 0.849082, 0.9154329, 1.12917");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02294833, 0.03647482, 0.05487235, 0.0921757, 0.123214, 0.1671244, 0.2291751, 0.3168121, 0.4405707, 0.6153365, 1.210633", \
            "0.0230703, 0.03655852, 0.05491789, 0.09218784, 0.1232144, 0.167124, 0.2291708, 0.3168101, 0.440571, 0.6153385, 1.210629", \
            "0.02338137, 0.03679247, 0.05508222, 0.09228154, 0.1232787, 0.1671579, 0.2291933, 0.3168137, 0.4405732, 0.6153305, 1.21064", \
            "0.02390937, 0.03716444, 0.05532832, 0.09242948, 0.1233857, 0.1672538, 0.2292602, 0.3168625, 0.4405999, 0.6153497, 1.210646", \
            "0.02524048, 0.03809841, 0.05594636, 0.09277471, 0.1236532, 0.1674566, 0.2294279, 0.3170034, 0.4406877, 0.6154074, 1.210659", \
            "0.02811761, 0.04018953, 0.05733074, 0.09347215, 0.1241313, 0.1678047, 0.2297356, 0.3172835, 0.440942, 0.6156069, 1.210723", \
            "0.03046874, 0.04197763, 0.05854184, 0.09408587, 0.1245186, 0.1680589, 0.2299284, 0.3174666, 0.4411281, 0.6157726, 1.210817", \
            "0.03376192, 0.04472744, 0.06048016, 0.09505739, 0.1251134, 0.1684024, 0.2301466, 0.3176512, 0.4413224, 0.6159687, 1.210976", \
            "0.0379071, 0.04855062, 0.06343502, 0.09667996, 0.1261292, 0.168974, 0.2304634, 0.3178689, 0.4415156, 0.6161847, 1.211186", \
            "0.04303532, 0.05370308, 0.06775259, 0.09928139, 0.1278354, 0.169961, 0.2309736, 0.3181584, 0.4417554, 0.6164126, 1.211433", \
            "0.04931315, 0.06047169, 0.07391805, 0.1034505, 0.1306955, 0.1716693, 0.2318764, 0.3186109, 0.4420323, 0.6166622, 1.211657");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03917201, 0.0485867, 0.05910438, 0.07750718, 0.09160999, 0.1107793, 0.1372454, 0.1743686, 0.2272325, 0.3032676, 0.5705867", \
            "0.03917218, 0.04858735, 0.05910835, 0.07751442, 0.091614, 0.1107888, 0.1372495, 0.1743751, 0.2272348, 0.3032474, 0.5706238", \
            "0.03917661, 0.04859637, 0.05912046, 0.07752681, 0.09162857, 0.1108032, 0.1372609, 0.1743717, 0.2272377, 0.3032725, 0.5706184", \
            "0.03941825, 0.04884856, 0.0593661, 0.07774028, 0.09181264, 0.1109456, 0.1373714, 0.1744622, 0.2272771, 0.303298, 0.5706191", \
            "0.03984276, 0.04928503, 0.05981269, 0.07819355, 0.09226385, 0.1113905, 0.1377987, 0.1748629, 0.227624, 0.3035671, 0.5706767", \
            "0.0416672, 0.05114612, 0.06167763, 0.08002963, 0.09405298, 0.113081, 0.1393322, 0.1761794, 0.2286853, 0.3043558, 0.5710604", \
            "0.04314496, 0.05276284, 0.06342437, 0.08186932, 0.09587025, 0.1148379, 0.1409916, 0.1777044, 0.2300387, 0.3054442, 0.5716246", \
            "0.0453651, 0.05516486, 0.06592972, 0.08438739, 0.09837216, 0.1172876, 0.1433498, 0.1798776, 0.2319634, 0.3070926, 0.5725028", \
            "0.04849458, 0.05850186, 0.06940039, 0.08796924, 0.1019561, 0.1208152, 0.1466964, 0.1829563, 0.2346667, 0.3093182, 0.5738294", \
            "0.05307324, 0.06330461, 0.07436644, 0.09303729, 0.1070012, 0.1257525, 0.1514261, 0.1873204, 0.2384975, 0.3124461, 0.5756036", \
            "0.05892068, 0.0695951, 0.08101301, 0.09994239, 0.1139123, 0.132528, 0.1578932, 0.1932664, 0.2436878, 0.3166926, 0.5778427");
        }
      }
    }
  }
}

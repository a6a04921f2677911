/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_085C_1v60") {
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
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : "true";
    leakage_power () {
      when : "!A";
      value : 0.00416662;
    }
    leakage_power () {
      when : "A";
      value : 0.009777573;
    }
    cell_leakage_power : 0.006972097;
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
      capacitance : 0.004839913;
      rise_capacitance : 0.004971483;
      fall_capacitance : 0.004708343;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.35;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01903997, 0.02550553, 0.03504507, 0.05601632, 0.07480294, 0.1030038, 0.1453998, 0.2091857, 0.305191, 0.4498461, 0.9959092", \
            "0.02590704, 0.03226145, 0.04188107, 0.06303066, 0.08190805, 0.1101884, 0.1526549, 0.216511, 0.312599, 0.4572274, 1.003076", \
            "0.03548786, 0.04251344, 0.05202233, 0.07320695, 0.09214378, 0.1204901, 0.1630201, 0.226932, 0.3230751, 0.4677722, 1.013521", \
            "0.04837846, 0.05887601, 0.07112636, 0.09250848, 0.1114417, 0.1398258, 0.1824138, 0.2463889, 0.3425902, 0.4873472, 1.033304", \
            "0.06598284, 0.08151742, 0.09949226, 0.128432, 0.1483156, 0.176626, 0.2192025, 0.2832081, 0.3794618, 0.5242742, 1.070385", \
            "0.08887848, 0.1117518, 0.1382532, 0.1806007, 0.209297, 0.2441648, 0.2876315, 0.351537, 0.4477565, 0.5925813, 1.138782", \
            "0.1029658, 0.130612, 0.1628197, 0.2143297, 0.2491297, 0.2912184, 0.3419483, 0.4064212, 0.5025484, 0.647325, 1.193511", \
            "0.1188721, 0.1519818, 0.1908827, 0.2533731, 0.2955769, 0.3464774, 0.407525, 0.4807348, 0.5768811, 0.7215428, 1.267637", \
            "0.1372062, 0.1765814, 0.2233363, 0.2990435, 0.3503061, 0.4120757, 0.4859284, 0.5740134, 0.6793835, 0.8238524, 1.369702", \
            "0.1584882, 0.2049895, 0.2608386, 0.3522559, 0.4145067, 0.4896106, 0.5793033, 0.6859021, 0.8126121, 0.9652858, 1.510688", \
            "0.1827059, 0.2370586, 0.3030496, 0.4123874, 0.4874509, 0.5783246, 0.6869601, 0.8158806, 0.968523, 1.14966, 1.700203");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.0226906, 0.03013578, 0.04111601, 0.06507203, 0.08645212, 0.1185035, 0.1666582, 0.2390885, 0.3480794, 0.5122006, 1.131946", \
            "0.02772377, 0.03523361, 0.0464578, 0.07079108, 0.0923479, 0.1245474, 0.1728216, 0.2453536, 0.3544579, 0.5186587, 1.138004", \
            "0.03564943, 0.04351459, 0.05469723, 0.07920736, 0.1009067, 0.1332475, 0.1816451, 0.2542777, 0.3634664, 0.5277491, 1.14731", \
            "0.04616847, 0.0572745, 0.07080662, 0.09544867, 0.1172117, 0.1496724, 0.1982082, 0.2709702, 0.3802692, 0.5446458, 1.164428", \
            "0.05963785, 0.0752691, 0.09425378, 0.1261913, 0.1488179, 0.1812155, 0.2297942, 0.3026549, 0.4120681, 0.5765541, 1.196539", \
            "0.0755691, 0.09761947, 0.1243132, 0.1690426, 0.200477, 0.23955, 0.289023, 0.361748, 0.4711471, 0.635682, 1.255823", \
            "0.08431655, 0.1105734, 0.1423423, 0.1955002, 0.2327919, 0.2790681, 0.3361315, 0.409459, 0.518697, 0.6831626, 1.303301", \
            "0.09308334, 0.1242479, 0.1619752, 0.225079, 0.2692934, 0.3240802, 0.3915105, 0.4742139, 0.5834093, 0.7476611, 1.367649", \
            "0.1016227, 0.1385536, 0.1833422, 0.2583267, 0.3108464, 0.3758584, 0.4557469, 0.5535169, 0.6730166, 0.8368067, 1.456349", \
            "0.1093713, 0.1530206, 0.2061208, 0.295237, 0.3577046, 0.4350031, 0.5298866, 0.6458052, 0.7871456, 0.9604791, 1.579039", \
            "0.1153661, 0.1665752, 0.2291256, 0.3344957, 0.4085064, 0.5001338, 0.6125658, 0.7497629, 0.9167331, 1.119859, 1.74428");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01310085, 0.02139113, 0.03443408, 0.06400222, 0.09075683, 0.1310426, 0.1917137, 0.2830774, 0.4206705, 0.6278774, 1.409857", \
            "0.01334359, 0.02139114, 0.03443225, 0.06400262, 0.09075626, 0.1310433, 0.1917138, 0.2830796, 0.4206699, 0.6278798, 1.409869", \
            "0.01770322, 0.02358825, 0.03492161, 0.06400165, 0.090757, 0.1310427, 0.1917148, 0.2830794, 0.4206711, 0.6278738, 1.409871", \
            "0.0266108, 0.03311998, 0.04134587, 0.06585393, 0.09095988, 0.1310445, 0.1917143, 0.2830757, 0.4206689, 0.62788, 1.409859", \
            "0.04009526, 0.04883294, 0.05947835, 0.07883555, 0.09940003, 0.1343912, 0.1919202, 0.2830797, 0.4206728, 0.6278799, 1.409865", \
            "0.06092486, 0.07348936, 0.08811202, 0.11251, 0.1299505, 0.1570685, 0.2053012, 0.2870104, 0.4206689, 0.6278772, 1.409873", \
            "0.0751304, 0.09057302, 0.1082383, 0.1369284, 0.1571963, 0.182976, 0.2249711, 0.2992289, 0.4243695, 0.6278745, 1.409864", \
            "0.09219012, 0.111213, 0.1328135, 0.1671033, 0.1907641, 0.2204322, 0.2587804, 0.3241564, 0.4388107, 0.6307244, 1.409872", \
            "0.1130466, 0.1364194, 0.1630568, 0.2047362, 0.2328826, 0.267533, 0.3107567, 0.3685808, 0.470413, 0.6473842, 1.409869", \
            "0.1387813, 0.1672438, 0.2001133, 0.2514013, 0.2854845, 0.3267238, 0.3771757, 0.4399953, 0.5284828, 0.6869834, 1.41025", \
            "0.1700411, 0.2041192, 0.2442219, 0.3073357, 0.3489903, 0.3987039, 0.4584389, 0.5313527, 0.6222623, 0.760007, 1.427932");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.002571843, 0.005832863, 0.01322876, 0.01992222, 0.03000242, 0.04518298, 0.06804458, 0.1024736, 0.154323, 0.35");
          values ( \
            "0.01309621, 0.02183169, 0.03559301, 0.06681634, 0.09507728, 0.1376417, 0.2017414, 0.2982715, 0.4436531, 0.6625831, 1.488834", \
            "0.01309681, 0.02183069, 0.03559401, 0.06681777, 0.09507902, 0.1376413, 0.2017377, 0.2982736, 0.4436514, 0.6625856, 1.488833", \
            "0.01636923, 0.02325335, 0.035772, 0.06681793, 0.0950779, 0.1376409, 0.2017376, 0.2982729, 0.4436519, 0.6625779, 1.488837", \
            "0.02413099, 0.03157821, 0.04139311, 0.06817582, 0.09514191, 0.1376389, 0.201741, 0.2982726, 0.4436515, 0.6625816, 1.488826", \
            "0.0359769, 0.04607085, 0.05835511, 0.08062611, 0.103019, 0.1405774, 0.2018571, 0.298272, 0.4436496, 0.6625782, 1.488836", \
            "0.05399137, 0.06803947, 0.08472533, 0.1129692, 0.1334493, 0.1632309, 0.2150732, 0.3020379, 0.4436526, 0.6625807, 1.488837", \
            "0.06649609, 0.08321319, 0.1029057, 0.1358043, 0.1593504, 0.1894008, 0.2350561, 0.314498, 0.4473103, 0.6625867, 1.488837", \
            "0.08184945, 0.1017362, 0.1250496, 0.1635911, 0.1908659, 0.2253806, 0.2694906, 0.3400411, 0.4622264, 0.6654907, 1.488827", \
            "0.1010635, 0.1247409, 0.1524614, 0.1979387, 0.2298097, 0.2697868, 0.3201403, 0.3855649, 0.4948573, 0.6828948, 1.488831", \
            "0.1252465, 0.1534214, 0.1864746, 0.2404667, 0.2780066, 0.3247293, 0.3830357, 0.4563114, 0.554646, 0.7240813, 1.489279", \
            "0.1550332, 0.1883429, 0.2276207, 0.2917351, 0.3360737, 0.3908993, 0.4587661, 0.5432425, 0.6493718, 0.7995942, 1.508259");
        }
      }
    }
  }
}

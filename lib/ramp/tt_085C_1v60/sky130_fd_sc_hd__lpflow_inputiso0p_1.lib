/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_inputiso0p_1__tt_085C_1v60") {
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
    }
    pin ("X") {
      direction : output;
      function : "(!SLEEP&A)";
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
            "0.1084396, 0.123996, 0.1417397, 0.1737625, 0.1990132, 0.2340296, 0.2830071, 0.3518387, 0.4489239, 0.585818, 1.052059", \
            "0.1144345, 0.1299902, 0.1477343, 0.1797678, 0.2050337, 0.2400654, 0.2890567, 0.357929, 0.455009, 0.5919121, 1.057918", \
            "0.1216434, 0.1371905, 0.1549184, 0.186938, 0.2122076, 0.2472503, 0.2962573, 0.3651391, 0.4622124, 0.5991809, 1.065733", \
            "0.1341397, 0.1496323, 0.1673064, 0.1992812, 0.2245497, 0.25961, 0.3086468, 0.3775615, 0.4746602, 0.6116303, 1.077998", \
            "0.1566034, 0.1721499, 0.1898211, 0.2217763, 0.2470458, 0.2821258, 0.3312014, 0.4001685, 0.4973146, 0.6343218, 1.100583", \
            "0.1905342, 0.206953, 0.2252521, 0.2578244, 0.283351, 0.3185109, 0.3676135, 0.4366128, 0.53381, 0.670875, 1.137258", \
            "0.2127985, 0.2298146, 0.2485195, 0.2814148, 0.3070552, 0.3424738, 0.3918426, 0.460873, 0.5580785, 0.6951558, 1.161579", \
            "0.2380017, 0.2558715, 0.2751538, 0.3085337, 0.3343097, 0.3697711, 0.4191929, 0.4885698, 0.5859078, 0.7229854, 1.189424", \
            "0.2658667, 0.285023, 0.3051612, 0.339276, 0.3652798, 0.4008438, 0.4502622, 0.5195762, 0.6171683, 0.7545363, 1.220968", \
            "0.295223, 0.3163215, 0.3377773, 0.3730347, 0.3994167, 0.4351836, 0.4846455, 0.5539046, 0.651408, 0.7888891, 1.255723", \
            "0.3235071, 0.3472186, 0.3706634, 0.4077021, 0.4347026, 0.4708389, 0.520429, 0.5896552, 0.687067, 0.8244424, 1.29178");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1561565, 0.1699606, 0.1844123, 0.2078887, 0.224854, 0.2470485, 0.2766381, 0.3168808, 0.372546, 0.4505426, 0.7151429", \
            "0.1622387, 0.176049, 0.1905123, 0.2140081, 0.2309837, 0.2531873, 0.2827811, 0.3230169, 0.3786802, 0.4566082, 0.7211703", \
            "0.1717187, 0.1855167, 0.1999738, 0.2234738, 0.2404555, 0.2626666, 0.2922685, 0.3325119, 0.3881825, 0.4661109, 0.7306137", \
            "0.1904582, 0.2042333, 0.2186674, 0.2421539, 0.2591385, 0.2813573, 0.3109699, 0.3512253, 0.4069088, 0.4848526, 0.7493698", \
            "0.2272823, 0.2410122, 0.2554036, 0.278863, 0.2958507, 0.3180836, 0.3477168, 0.3879944, 0.4437026, 0.5216686, 0.7862561", \
            "0.2964905, 0.310162, 0.3245233, 0.3479857, 0.364996, 0.3872647, 0.4169422, 0.4572679, 0.5130229, 0.5910328, 0.8557161", \
            "0.3490681, 0.3633258, 0.3780071, 0.4017242, 0.4188362, 0.4411891, 0.4709326, 0.5113065, 0.5670924, 0.645126, 0.9098241", \
            "0.4116043, 0.4270261, 0.4427102, 0.4676278, 0.4853388, 0.5082003, 0.538252, 0.5787822, 0.6346265, 0.7126719, 0.9773799", \
            "0.4865394, 0.5034846, 0.5204334, 0.5468269, 0.565303, 0.5889334, 0.6197764, 0.6610147, 0.7172974, 0.7954115, 1.060042", \
            "0.5761741, 0.595002, 0.6136138, 0.641979, 0.6614636, 0.6860633, 0.717764, 0.7596472, 0.8164467, 0.895154, 1.160042", \
            "0.6804396, 0.7014248, 0.7220489, 0.7529603, 0.7737534, 0.7996056, 0.8324393, 0.8752329, 0.9326056, 1.011508, 1.277312");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03188947, 0.04712285, 0.06701916, 0.1074161, 0.1415116, 0.1902951, 0.2598467, 0.3586426, 0.4985483, 0.6963407, 1.370252", \
            "0.03189598, 0.04712787, 0.06702416, 0.1074178, 0.1415129, 0.1902946, 0.2598497, 0.3586427, 0.4985532, 0.6963355, 1.370235", \
            "0.03188944, 0.04712678, 0.0670278, 0.1074208, 0.1415138, 0.1902948, 0.2598485, 0.3586433, 0.4985465, 0.6963403, 1.370245", \
            "0.03187605, 0.04713268, 0.06704323, 0.1074346, 0.1415211, 0.1902974, 0.259845, 0.3586391, 0.4985509, 0.6963292, 1.370254", \
            "0.03261481, 0.04759062, 0.06733147, 0.1075691, 0.1415967, 0.1903311, 0.2598589, 0.3586449, 0.4985478, 0.6963383, 1.370244", \
            "0.03527651, 0.05030682, 0.06983894, 0.1094668, 0.1430065, 0.1912624, 0.2603586, 0.3587931, 0.4985752, 0.6963387, 1.370242", \
            "0.03736215, 0.05226442, 0.07151722, 0.110802, 0.1443026, 0.1923254, 0.2611904, 0.3594402, 0.4989101, 0.6963709, 1.370251", \
            "0.04037223, 0.05503861, 0.07390906, 0.1124927, 0.1455426, 0.1934014, 0.2621509, 0.3601858, 0.4995443, 0.6968871, 1.37024", \
            "0.04474498, 0.05911015, 0.0774182, 0.1150204, 0.1474521, 0.1946788, 0.2630178, 0.3610226, 0.5002231, 0.6975027, 1.370499", \
            "0.05076794, 0.06505253, 0.08266604, 0.118873, 0.1504185, 0.1967462, 0.2642734, 0.3616923, 0.5009298, 0.6981426, 1.371153", \
            "0.05830151, 0.07310833, 0.09019554, 0.1246703, 0.1549763, 0.2000108, 0.2663606, 0.362832, 0.5014098, 0.6986902, 1.371769");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03020653, 0.03979541, 0.05107761, 0.07208183, 0.08903228, 0.1129619, 0.1471642, 0.1963851, 0.2672769, 0.3689237, 0.7193237", \
            "0.03020765, 0.0397957, 0.05107701, 0.07207825, 0.08902498, 0.1129614, 0.1471648, 0.1963835, 0.2672834, 0.3689189, 0.7193242", \
            "0.03020776, 0.03979906, 0.05108152, 0.07208128, 0.08902655, 0.1129562, 0.1471541, 0.1963883, 0.2672818, 0.3689269, 0.7193421", \
            "0.03020705, 0.03980728, 0.05109833, 0.07210008, 0.08903711, 0.1129675, 0.1471656, 0.1963906, 0.2672796, 0.3689243, 0.7193221", \
            "0.03021023, 0.03984208, 0.05115654, 0.07215868, 0.08908718, 0.1130002, 0.1471845, 0.1963989, 0.267281, 0.3689272, 0.7193296", \
            "0.0304981, 0.04013364, 0.05142903, 0.07237179, 0.08926026, 0.1131264, 0.147259, 0.1964496, 0.2673095, 0.3689454, 0.7193468", \
            "0.03320235, 0.04236433, 0.05318552, 0.07354135, 0.09015837, 0.1137862, 0.1477236, 0.1967459, 0.2674793, 0.3690289, 0.7193629", \
            "0.03753541, 0.04683901, 0.05760983, 0.07764134, 0.09380146, 0.1167835, 0.1499751, 0.1982225, 0.268306, 0.3694336, 0.7194233", \
            "0.04309076, 0.05262855, 0.06333819, 0.08303025, 0.09897809, 0.1216672, 0.1543982, 0.201826, 0.2709343, 0.3710663, 0.7196828", \
            "0.05000151, 0.06003307, 0.07084361, 0.09018366, 0.1057229, 0.1278084, 0.1597451, 0.2064521, 0.2748575, 0.373951, 0.7209789", \
            "0.05818205, 0.06894416, 0.08014457, 0.09932537, 0.1144404, 0.1358332, 0.1667908, 0.2122221, 0.2792203, 0.377471, 0.7228687");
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
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1991124, 0.2147143, 0.2324504, 0.2644928, 0.2897991, 0.3249002, 0.3739828, 0.4429553, 0.5400773, 0.6771859, 1.143517", \
            "0.2043201, 0.2199155, 0.2376517, 0.2696951, 0.295002, 0.3301031, 0.3791818, 0.4481369, 0.5452681, 0.6822678, 1.14862", \
            "0.2133778, 0.2289682, 0.2467044, 0.2787481, 0.3040549, 0.3391581, 0.3882397, 0.457199, 0.5543324, 0.6913238, 1.15759", \
            "0.2318446, 0.2474317, 0.2651676, 0.2972101, 0.3225163, 0.3576207, 0.406705, 0.4756695, 0.5728156, 0.7098237, 1.176124", \
            "0.2680457, 0.2836321, 0.3013665, 0.3334048, 0.3587091, 0.3938128, 0.4429006, 0.5118751, 0.6090334, 0.7460613, 1.212443", \
            "0.330796, 0.346393, 0.3641252, 0.3961523, 0.4214532, 0.4565589, 0.5056566, 0.5746493, 0.6718303, 0.8088814, 1.275326", \
            "0.3732616, 0.3889601, 0.4067557, 0.4388318, 0.4641472, 0.4992642, 0.5483714, 0.6173733, 0.7145634, 0.8516247, 1.318019", \
            "0.4226811, 0.438449, 0.4562898, 0.4884162, 0.5137739, 0.5489443, 0.5980865, 0.6671056, 0.7643119, 0.9013866, 1.367851", \
            "0.4813021, 0.4971918, 0.5151088, 0.5473091, 0.5726912, 0.6078721, 0.6570328, 0.7261033, 0.8233435, 0.9604314, 1.426911", \
            "0.5506574, 0.5667281, 0.5847546, 0.6170532, 0.6424837, 0.6777168, 0.7269229, 0.7959942, 0.8932343, 1.030376, 1.496875", \
            "0.6303843, 0.6467253, 0.6649104, 0.6973402, 0.7228288, 0.7581229, 0.8073913, 0.8765044, 0.9737686, 1.110888, 1.577432");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.1757071, 0.1893376, 0.2036362, 0.2268923, 0.2437178, 0.2657597, 0.2951907, 0.3352571, 0.3908244, 0.4686393, 0.7329636", \
            "0.1819364, 0.1955631, 0.2098626, 0.2331208, 0.2499498, 0.271995, 0.3014252, 0.341508, 0.3970415, 0.4748674, 0.7393648", \
            "0.1905437, 0.2041581, 0.2184496, 0.2417042, 0.2585337, 0.2805796, 0.3100132, 0.3500984, 0.4056449, 0.4834833, 0.7480229", \
            "0.2062459, 0.2198443, 0.2341233, 0.2573704, 0.2741996, 0.2962471, 0.3256843, 0.365773, 0.4213095, 0.4991422, 0.763262", \
            "0.2305576, 0.2441372, 0.2583997, 0.2816368, 0.2984661, 0.3205164, 0.3499577, 0.3900532, 0.4456027, 0.5234539, 0.7879464", \
            "0.2632885, 0.2769128, 0.2912024, 0.314465, 0.3313073, 0.3533698, 0.3828207, 0.4229209, 0.478473, 0.5563198, 0.8207743", \
            "0.2835604, 0.2971696, 0.3114542, 0.334733, 0.3515927, 0.3736825, 0.4031654, 0.4432846, 0.4988432, 0.576692, 0.8411605", \
            "0.3064619, 0.3200707, 0.3343548, 0.3576406, 0.3745085, 0.3966019, 0.4260833, 0.4662083, 0.5217882, 0.5996508, 0.8641178", \
            "0.332341, 0.3459548, 0.3602431, 0.3835429, 0.4004238, 0.4225327, 0.4520292, 0.4921669, 0.547741, 0.6255982, 0.8900875", \
            "0.3610246, 0.3746541, 0.3889559, 0.4122825, 0.4291832, 0.4513145, 0.4808325, 0.5209877, 0.5765751, 0.6544395, 0.9189068", \
            "0.3911525, 0.4048228, 0.4191574, 0.4425326, 0.4594642, 0.4816284, 0.5111773, 0.5513578, 0.6069611, 0.6848326, 0.9493046");
        }
        rise_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.03239097, 0.04756769, 0.06739036, 0.1076555, 0.1416734, 0.1903932, 0.2598986, 0.3586652, 0.4985602, 0.6963422, 1.370244", \
            "0.03239057, 0.0475679, 0.06739061, 0.1076562, 0.1416753, 0.1903929, 0.2598995, 0.3586624, 0.4985576, 0.6963391, 1.370254", \
            "0.03239116, 0.04756854, 0.06739097, 0.1076566, 0.1416742, 0.1903934, 0.2598975, 0.3586649, 0.4985583, 0.6963371, 1.370258", \
            "0.03239539, 0.04757236, 0.06739451, 0.1076589, 0.1416758, 0.190394, 0.2599014, 0.3586654, 0.4985592, 0.696339, 1.370251", \
            "0.03240702, 0.04758209, 0.06740177, 0.1076636, 0.141681, 0.1903977, 0.259901, 0.358662, 0.4985545, 0.6963389, 1.370242", \
            "0.03256319, 0.04771725, 0.06751505, 0.1077366, 0.1417336, 0.1904289, 0.2599191, 0.3586694, 0.4985626, 0.6963403, 1.37025", \
            "0.03299552, 0.0481094, 0.06784198, 0.1079612, 0.141894, 0.1905312, 0.2599736, 0.3586985, 0.498565, 0.6963417, 1.370244", \
            "0.03340115, 0.04845538, 0.06814535, 0.108252, 0.1421617, 0.1907602, 0.260149, 0.3588136, 0.4986181, 0.6963542, 1.370255", \
            "0.0340096, 0.04897593, 0.0685929, 0.1085709, 0.1424138, 0.1909641, 0.2603173, 0.35893, 0.498712, 0.6964213, 1.370258", \
            "0.03488695, 0.04970854, 0.06920135, 0.1090428, 0.1428221, 0.191277, 0.2605253, 0.3590762, 0.4987985, 0.6964455, 1.370292", \
            "0.03615195, 0.05073662, 0.07003116, 0.1096629, 0.1433448, 0.191711, 0.2608598, 0.3592969, 0.4989079, 0.6965142, 1.370291");
        }
        fall_transition ("del_1_11_11") {
          index_1 ("0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802, 1.1, 1.5");
          index_2 ("0.0005, 0.001988177, 0.003964583, 0.007905694, 0.01116378, 0.01576458, 0.02226147, 0.03143584, 0.04439114, 0.06268556, 0.125");
          values ( \
            "0.02913533, 0.03872803, 0.0500265, 0.07106223, 0.08803539, 0.1119969, 0.1462456, 0.1955311, 0.2664867, 0.3682161, 0.7187439", \
            "0.02913531, 0.0387283, 0.05002624, 0.07106237, 0.08803404, 0.1119975, 0.1462425, 0.1955319, 0.2665031, 0.3682107, 0.7187494", \
            "0.02913462, 0.03872899, 0.05002612, 0.07106508, 0.08803241, 0.1119946, 0.1462424, 0.1955341, 0.266502, 0.3682225, 0.7187385", \
            "0.02913513, 0.03873111, 0.05003153, 0.0710664, 0.08803333, 0.111997, 0.1462461, 0.1955321, 0.2665001, 0.3682235, 0.718739", \
            "0.02913925, 0.03874163, 0.05004448, 0.07107936, 0.08804228, 0.1120039, 0.1462449, 0.1955342, 0.2665035, 0.3682054, 0.7187231", \
            "0.02933559, 0.03894386, 0.05023353, 0.0712187, 0.08815538, 0.1120826, 0.1463017, 0.1955583, 0.2665194, 0.3682286, 0.7187345", \
            "0.02935289, 0.03897036, 0.05027925, 0.07129985, 0.08826526, 0.1121977, 0.146409, 0.195652, 0.2665742, 0.3682575, 0.7187482", \
            "0.02940686, 0.03903023, 0.05034348, 0.07136213, 0.08830184, 0.1122278, 0.1464288, 0.1956842, 0.2666048, 0.3682957, 0.7187317", \
            "0.02949753, 0.03912705, 0.05044276, 0.07145456, 0.08839074, 0.1122991, 0.1464874, 0.1957081, 0.2666125, 0.3683096, 0.7187812", \
            "0.02965709, 0.03929015, 0.05060263, 0.07160047, 0.08851547, 0.1124115, 0.1465699, 0.1957675, 0.2666596, 0.3683093, 0.7187639", \
            "0.02994148, 0.03956777, 0.05086547, 0.07182896, 0.08872369, 0.1125808, 0.146707, 0.1958672, 0.2667141, 0.3683315, 0.7187838");
        }
      }
    }
  }
}

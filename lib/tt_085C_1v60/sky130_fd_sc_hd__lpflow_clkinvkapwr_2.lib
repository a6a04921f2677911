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
  lu_table_template ("del_1_7_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
    index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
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
      capacitance : 0.004833476;
      rise_capacitance : 0.004964315;
      fall_capacitance : 0.004702638;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.4;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.01903975, 0.02230402, 0.03159028, 0.05847266, 0.1394471, 0.3855564, 1.13519", \
            "0.02473865, 0.02793001, 0.03726475, 0.06442138, 0.1452949, 0.3915083, 1.141639", \
            "0.03732527, 0.04141336, 0.05100282, 0.0781903, 0.1594383, 0.4057153, 1.155812", \
            "0.05643541, 0.06319298, 0.07904507, 0.1105738, 0.1919276, 0.4380228, 1.188363", \
            "0.08420234, 0.09589992, 0.1223456, 0.1745279, 0.2672365, 0.5135174, 1.263379", \
            "0.1238476, 0.1423491, 0.1864721, 0.2738231, 0.4235459, 0.6877762, 1.437032", \
            "0.1804775, 0.2106343, 0.278301, 0.4216477, 0.671461, 1.073308, 1.839283");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.02268967, 0.02644215, 0.03715595, 0.06791373, 0.1596456, 0.4391494, 1.290229", \
            "0.02682274, 0.03059012, 0.04151674, 0.07276574, 0.1648257, 0.4439546, 1.295127", \
            "0.03716809, 0.04160464, 0.0526509, 0.08418477, 0.1769276, 0.4558148, 1.306008", \
            "0.05236409, 0.05932168, 0.07617628, 0.1116232, 0.2046922, 0.4844791, 1.331397", \
            "0.07228801, 0.0836325, 0.1099606, 0.1652539, 0.2697042, 0.5498737, 1.399474", \
            "0.09498138, 0.1124192, 0.1546645, 0.2420316, 0.4026008, 0.7012209, 1.551722", \
            "0.1150497, 0.1393909, 0.2067413, 0.3430084, 0.5969159, 1.033835, 1.90185");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.01310671, 0.01719784, 0.02967245, 0.06766119, 0.1834014, 0.5358757, 1.610363", \
            "0.01314237, 0.01721215, 0.02968523, 0.06768273, 0.1833796, 0.5360663, 1.610005", \
            "0.01919321, 0.02174607, 0.03140438, 0.06765902, 0.1833973, 0.5359701, 1.609983", \
            "0.03339794, 0.03719651, 0.04660925, 0.07363429, 0.1833575, 0.5360685, 1.610197", \
            "0.05867248, 0.06556818, 0.08008161, 0.1091605, 0.1946871, 0.5360503, 1.609946", \
            "0.1038624, 0.1166554, 0.1402423, 0.1862916, 0.2714355, 0.5499547, 1.609986", \
            "0.188035, 0.1932316, 0.2430469, 0.3267672, 0.4594267, 0.697982, 1.620237");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.0131028, 0.01741495, 0.03057665, 0.07070283, 0.1929557, 0.5654399, 1.700765", \
            "0.01311632, 0.01741989, 0.03058002, 0.070694, 0.1929723, 0.5655727, 1.700766", \
            "0.0176343, 0.02080274, 0.03171112, 0.0707168, 0.1929814, 0.5656093, 1.700854", \
            "0.03006855, 0.03451257, 0.04555298, 0.07584617, 0.193006, 0.5655869, 1.700693", \
            "0.0524765, 0.05987945, 0.0757736, 0.1102119, 0.2038248, 0.5655553, 1.700883", \
            "0.09335518, 0.1049678, 0.131315, 0.1808469, 0.2820644, 0.5801635, 1.700904", \
            "0.1665204, 0.1871316, 0.2250353, 0.3065981, 0.4575343, 0.7347508, 1.709967");
        }
      }
    }
  }
}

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
    index_1 ("0.01, 0.048, 0.13, 0.275, 0.61, 1.06, 1.5");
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
          index_1 ("0.01, 0.048, 0.13, 0.275, 0.61, 1.06, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.01903975, 0.02230402, 0.03159028, 0.05847266, 0.1394471, 0.3855564, 1.13519", \
            "0.03552093, 0.03936711, 0.04860939, 0.07583418, 0.1570357, 0.4032198, 1.153248", \
            "0.05805312, 0.0651105, 0.08156681, 0.1140884, 0.1954475, 0.4415845, 1.191886", \
            "0.083161, 0.09462285, 0.1206997, 0.1720082, 0.2638063, 0.510056, 1.259922", \
            "0.1207078, 0.1379435, 0.1804673, 0.264466, 0.4087705, 0.6685573, 1.417747", \
            "0.1548909, 0.1776622, 0.2359887, 0.3542265, 0.5557413, 0.8818983, 1.63074", \
            "0.1804775, 0.2106343, 0.278301, 0.4216477, 0.671461, 1.073308, 1.839283");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.048, 0.13, 0.275, 0.61, 1.06, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.02268967, 0.02644215, 0.03715595, 0.06791373, 0.1596456, 0.4391494, 1.290229", \
            "0.03566303, 0.03986551, 0.05068072, 0.0822134, 0.1748817, 0.4538018, 1.304348", \
            "0.0537583, 0.06083524, 0.07825225, 0.1146548, 0.2077288, 0.4875745, 1.334279", \
            "0.07158147, 0.082741, 0.108713, 0.1632127, 0.266681, 0.5468867, 1.3964", \
            "0.09320595, 0.1100954, 0.1508225, 0.235083, 0.390167, 0.6844083, 1.535005", \
            "0.1071973, 0.1296452, 0.1852834, 0.2979794, 0.5076118, 0.8705888, 1.720359", \
            "0.1150497, 0.1393909, 0.2067413, 0.3430084, 0.5969159, 1.033835, 1.90185");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.048, 0.13, 0.275, 0.61, 1.06, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.01310671, 0.01719784, 0.02967245, 0.06766119, 0.1834014, 0.5358757, 1.610363", \
            "0.01788268, 0.02059862, 0.03070495, 0.06768201, 0.1833582, 0.5360647, 1.610341", \
            "0.03511283, 0.03887403, 0.04831572, 0.0747656, 0.1834249, 0.5360639, 1.610286", \
            "0.05728535, 0.06427183, 0.07876818, 0.1074389, 0.1935424, 0.5360666, 1.609919", \
            "0.09950516, 0.110137, 0.1331646, 0.1790809, 0.2614962, 0.5463716, 1.610167", \
            "0.1439347, 0.1633618, 0.1947715, 0.2568439, 0.3668918, 0.6090932, 1.610166", \
            "0.188035, 0.1932316, 0.2430469, 0.3267672, 0.4594267, 0.697982, 1.620237");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.048, 0.13, 0.275, 0.61, 1.06, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.0131028, 0.01741495, 0.03057665, 0.07070283, 0.1929557, 0.5654399, 1.700765", \
            "0.01657326, 0.01982334, 0.03111239, 0.07070778, 0.1929242, 0.5656166, 1.70089", \
            "0.03131076, 0.0360796, 0.0472851, 0.07709819, 0.1929409, 0.565525, 1.700624", \
            "0.05123329, 0.05889705, 0.07482928, 0.1088143, 0.2029365, 0.5654927, 1.700897", \
            "0.08922728, 0.1007066, 0.1255501, 0.1741124, 0.2715076, 0.5762965, 1.700806", \
            "0.1314915, 0.1440347, 0.1787281, 0.2459603, 0.3729014, 0.6409907, 1.700873", \
            "0.1665204, 0.1871316, 0.2250353, 0.3065981, 0.4575343, 0.7347508, 1.709967");
        }
      }
    }
  }
}

/* Agwire: re-characterised from the project's own ngspice runs. */
library ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2__tt_025C_1v80") {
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
      capacitance : 0.004903863;
      rise_capacitance : 0.005057298;
      fall_capacitance : 0.004750429;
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
            "0.01689204, 0.01976773, 0.02798778, 0.05169686, 0.1227277, 0.3394241, 0.9982811", \
            "0.03265281, 0.03631664, 0.04491411, 0.06883955, 0.1403106, 0.3569054, 1.016458", \
            "0.05428948, 0.06085654, 0.0760381, 0.1067801, 0.1783573, 0.3948864, 1.054562", \
            "0.0801695, 0.09048136, 0.1141599, 0.1613274, 0.2461788, 0.4626857, 1.122082", \
            "0.1236293, 0.1384339, 0.1760183, 0.251649, 0.3838736, 0.6198406, 1.278457", \
            "0.1675843, 0.1877896, 0.2384254, 0.3421692, 0.5249111, 0.8289724, 1.489456", \
            "0.208366, 0.2304682, 0.2908828, 0.4147703, 0.6386549, 1.009759, 1.696162");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.048, 0.13, 0.275, 0.61, 1.06, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.01846916, 0.02151862, 0.03023637, 0.05519977, 0.1295957, 0.3560149, 1.045402", \
            "0.02944214, 0.03338972, 0.04300394, 0.06849935, 0.1436056, 0.3696, 1.059125", \
            "0.04111961, 0.04781672, 0.06408489, 0.09816922, 0.1741156, 0.4008042, 1.086877", \
            "0.04967307, 0.05965155, 0.08399426, 0.1345596, 0.2290798, 0.4557552, 1.143664", \
            "0.05227634, 0.06764465, 0.104746, 0.1822653, 0.3254545, 0.5837218, 1.272054", \
            "0.04487866, 0.06314915, 0.1130615, 0.2152496, 0.4088022, 0.7467638, 1.444229", \
            "0.03044158, 0.05161006, 0.1122097, 0.2340142, 0.4653156, 0.8714514, 1.612908");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.048, 0.13, 0.275, 0.61, 1.06, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.01120131, 0.01477931, 0.02570625, 0.05895938, 0.1601778, 0.4686116, 1.408175", \
            "0.01704753, 0.01920837, 0.0275123, 0.0589462, 0.1602366, 0.4687859, 1.40899", \
            "0.03140478, 0.03518542, 0.04462497, 0.06790068, 0.1602456, 0.468665, 1.409017", \
            "0.05208733, 0.05832925, 0.0704469, 0.09956035, 0.1734932, 0.4686891, 1.408932", \
            "0.08593304, 0.09850711, 0.1201295, 0.1603478, 0.241977, 0.4845924, 1.40821", \
            "0.1352517, 0.1462808, 0.1682467, 0.2293683, 0.3374067, 0.5538457, 1.40875", \
            "0.1629145, 0.1813197, 0.2139355, 0.2887612, 0.4184405, 0.6448593, 1.427777");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.048, 0.13, 0.275, 0.61, 1.06, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.01036326, 0.01382149, 0.02436237, 0.05653153, 0.1545327, 0.4531269, 1.362233", \
            "0.01576435, 0.01818863, 0.02637354, 0.05652813, 0.1544939, 0.4529187, 1.36293", \
            "0.02892092, 0.03318539, 0.04414204, 0.06748176, 0.154836, 0.4531326, 1.362756", \
            "0.048189, 0.0536833, 0.06872553, 0.1013619, 0.1732414, 0.4529615, 1.362333", \
            "0.0817832, 0.09055511, 0.1152423, 0.161816, 0.2516526, 0.4791729, 1.362294", \
            "0.117145, 0.1319782, 0.1619613, 0.226536, 0.344691, 0.5680082, 1.366469", \
            "0.1536491, 0.1743749, 0.2004507, 0.2797087, 0.4206196, 0.6791118, 1.401951");
        }
      }
    }
  }
}

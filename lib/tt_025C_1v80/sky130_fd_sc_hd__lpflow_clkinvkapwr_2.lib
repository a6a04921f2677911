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
          index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.01689204, 0.01976773, 0.02798778, 0.05169686, 0.1227277, 0.3394241, 0.9982811", \
            "0.02264661, 0.02541505, 0.03359982, 0.05754629, 0.1287267, 0.3450911, 1.004376", \
            "0.03433745, 0.0382184, 0.04730111, 0.07117767, 0.1426917, 0.3593541, 1.018613", \
            "0.05260428, 0.05892407, 0.07367811, 0.1033506, 0.1748619, 0.3913611, 1.051074", \
            "0.08131861, 0.09167196, 0.1158516, 0.1636621, 0.2495756, 0.4660953, 1.125555", \
            "0.1279241, 0.1435939, 0.1825926, 0.2612134, 0.3983649, 0.6390119, 1.297609", \
            "0.208366, 0.2304682, 0.2908828, 0.4147703, 0.6386549, 1.009759, 1.696162");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.01846916, 0.02151862, 0.03023637, 0.05519977, 0.1295957, 0.3560149, 1.045402", \
            "0.02247469, 0.02549969, 0.03433639, 0.05969891, 0.1343005, 0.3606294, 1.050196", \
            "0.03051163, 0.0346931, 0.04486539, 0.07033999, 0.1455152, 0.3715791, 1.060958", \
            "0.04049843, 0.04686523, 0.06259154, 0.09563934, 0.1712966, 0.3979424, 1.084458", \
            "0.04995861, 0.05997161, 0.08479608, 0.1359301, 0.231754, 0.4585493, 1.146527", \
            "0.05200438, 0.06771907, 0.106151, 0.1861671, 0.3345623, 0.599344, 1.287699", \
            "0.03044158, 0.05161006, 0.1122097, 0.2340142, 0.4653156, 0.8714514, 1.612908");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.01120131, 0.01477931, 0.02570625, 0.05895938, 0.1601778, 0.4686116, 1.408175", \
            "0.01164781, 0.01482429, 0.02571179, 0.0589487, 0.1601648, 0.4688247, 1.408137", \
            "0.01826433, 0.02037759, 0.02834941, 0.05897133, 0.1602395, 0.4687659, 1.40859", \
            "0.03053595, 0.03387943, 0.04338125, 0.06656716, 0.1602464, 0.4687586, 1.408986", \
            "0.05333747, 0.05914455, 0.07175853, 0.1009625, 0.1744256, 0.4686061, 1.408969", \
            "0.09086885, 0.1027416, 0.1264056, 0.1688237, 0.2510125, 0.4892477, 1.408669", \
            "0.1629145, 0.1813197, 0.2139355, 0.2887612, 0.4184405, 0.6448593, 1.427777");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
          index_2 ("0.0005, 0.001523415, 0.004641589, 0.01414214, 0.04308869, 0.131284, 0.4");
          values ( \
            "0.01036326, 0.01382149, 0.02436237, 0.05653153, 0.1545327, 0.4531269, 1.362233", \
            "0.01073658, 0.0138819, 0.02437021, 0.05653216, 0.1545337, 0.452948, 1.362844", \
            "0.01664462, 0.01942603, 0.02725494, 0.05656176, 0.1544742, 0.4529908, 1.362913", \
            "0.0281392, 0.03245855, 0.04226038, 0.066143, 0.1546849, 0.4530961, 1.362645", \
            "0.04916548, 0.05395369, 0.07000867, 0.1027298, 0.1741774, 0.4529059, 1.362435", \
            "0.08508356, 0.09464911, 0.1198938, 0.1680199, 0.2600185, 0.4855899, 1.362585", \
            "0.1536491, 0.1743749, 0.2004507, 0.2797087, 0.4206196, 0.6791118, 1.401951");
        }
      }
    }
  }
}

/* celab13 lab cells, slow_3p00V_125C: written by bin/celab lib (tcl/celab/char.tcl) from
   ngspice runs on the Magic extraction with parasitic C; do not edit. */

library (celab13_slow_3p00V_125C) {
  comment : "celab13 lab cells for IHP SG13G2, characterised with ngspice";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (celab13_slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : celab13_slow_3p00V_125C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (celab_alarm_hv_1) {
    area : 17.7408;
    cell_footprint : "alarm_hv";
    cell_leakage_power : 147.186;
    dont_use : true;
    leakage_power () {
      value : 40.7972;
      when : "!RESET_B&!SET_B&Q&Q_N";
    }
    leakage_power () {
      value : 168.162;
      when : "!RESET_B&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 168.162;
      when : "RESET_B&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 179.406;
      when : "RESET_B&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 179.406;
      when : "RESET_B&SET_B&Q&!Q_N";
    }
    pin (Q) {
      direction : "output";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101911, 0.299157, 0.433062, 0.653006, 1.02001, 1.63068, 2.64742", \
            "0.123761, 0.322505, 0.457013, 0.677461, 1.04478, 1.6557, 2.67258", \
            "0.149656, 0.346735, 0.481282, 0.701851, 1.06928, 1.68029, 2.69725", \
            "0.188599, 0.397582, 0.531651, 0.751883, 1.11917, 1.73009, 2.747", \
            "0.245209, 0.502401, 0.636493, 0.855425, 1.22151, 1.83146, 2.84766", \
            "0.327819, 0.6586, 0.830203, 1.0684, 1.43204, 2.03912, 3.0527", \
            "0.444338, 0.878257, 1.09996, 1.41129, 1.84856, 2.46442, 3.47228" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.119012, 0.385035, 0.542765, 0.78838, 1.18431, 1.83092, 2.89554", \
            "0.118783, 0.385, 0.542775, 0.788346, 1.18432, 1.83058, 2.89554", \
            "0.131419, 0.384956, 0.542749, 0.788359, 1.18431, 1.83085, 2.89557", \
            "0.170459, 0.390648, 0.542674, 0.788364, 1.1842, 1.8309, 2.89558", \
            "0.234081, 0.439845, 0.570794, 0.793732, 1.18418, 1.83098, 2.89555", \
            "0.339823, 0.564119, 0.685577, 0.877307, 1.21547, 1.83069, 2.8956", \
            "0.493536, 0.763707, 0.904637, 1.1108, 1.41898, 1.94169, 2.9096" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.252027, 0.496195, 0.658953, 0.926423, 1.37157, 2.11483, 3.35167", \
            "0.27338, 0.51781, 0.680712, 0.948112, 1.39387, 2.13662, 3.37326", \
            "0.296815, 0.54092, 0.703993, 0.971855, 1.41726, 2.16068, 3.39742", \
            "0.336442, 0.57971, 0.742905, 1.01109, 1.45752, 2.19967, 3.43721", \
            "0.394114, 0.63674, 0.799867, 1.06812, 1.51471, 2.25812, 3.49471", \
            "0.481122, 0.721479, 0.883702, 1.15142, 1.59884, 2.3411, 3.57672", \
            "0.605301, 0.846062, 1.00779, 1.27465, 1.72024, 2.46243, 3.70063" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.139779, 0.455467, 0.678289, 1.04776, 1.66585, 2.69529, 4.41329", \
            "0.139843, 0.455618, 0.678122, 1.04779, 1.66571, 2.6953, 4.41199", \
            "0.139882, 0.455301, 0.678374, 1.04777, 1.66585, 2.69529, 4.41196", \
            "0.142995, 0.455536, 0.678525, 1.04745, 1.66563, 2.69596, 4.41222", \
            "0.148604, 0.457076, 0.679338, 1.04768, 1.66573, 2.69524, 4.41408", \
            "0.161929, 0.459792, 0.680041, 1.04754, 1.66644, 2.6961, 4.41343", \
            "0.184345, 0.469195, 0.686152, 1.05091, 1.66526, 2.69537, 4.41441" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.097502, 0.103758, 0.109823, 0.12061, 0.139134, 0.169919, 0.220534", \
            "0.0953814, 0.102843, 0.10926, 0.120322, 0.139058, 0.169979, 0.220687", \
            "0.0955391, 0.102563, 0.109004, 0.120122, 0.138926, 0.169901, 0.22065", \
            "0.0987907, 0.103466, 0.109543, 0.120442, 0.1391, 0.170013, 0.220717", \
            "0.109503, 0.109801, 0.113753, 0.123251, 0.141017, 0.171261, 0.221522", \
            "0.136594, 0.130947, 0.131945, 0.136116, 0.149394, 0.177075, 0.225494", \
            "0.184344, 0.182181, 0.179433, 0.178768, 0.182822, 0.198438, 0.240229" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.096512, 0.100242, 0.100858, 0.101295, 0.101585, 0.101766, 0.101876", \
            "0.0943955, 0.0982143, 0.0988911, 0.099375, 0.0996962, 0.0998947, 0.100014", \
            "0.0946075, 0.0983838, 0.0991701, 0.0997559, 0.100157, 0.100411, 0.100565", \
            "0.0979504, 0.10126, 0.102153, 0.102881, 0.103412, 0.103765, 0.103989", \
            "0.108756, 0.110835, 0.111715, 0.112534, 0.113195, 0.113666, 0.113978", \
            "0.135813, 0.134886, 0.135326, 0.135956, 0.136601, 0.137128, 0.137512", \
            "0.182945, 0.187107, 0.187776, 0.1875, 0.187697, 0.188072, 0.188449" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101387, 0.298534, 0.432434, 0.652391, 1.01937, 1.63004, 2.64679", \
            "0.123349, 0.321948, 0.456421, 0.676841, 1.04417, 1.65506, 2.67195", \
            "0.149279, 0.346221, 0.480738, 0.701264, 1.06868, 1.67967, 2.69662", \
            "0.188233, 0.397107, 0.531115, 0.751346, 1.11857, 1.72949, 2.74638", \
            "0.244935, 0.501974, 0.636036, 0.854926, 1.22097, 1.83089, 2.84708", \
            "0.327614, 0.658242, 0.829811, 1.06796, 1.43157, 2.03859, 3.05213", \
            "0.444191, 0.877991, 1.09964, 1.41094, 1.84817, 2.464, 3.47169" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.119091, 0.385068, 0.542768, 0.788304, 1.18422, 1.83072, 2.89547", \
            "0.118958, 0.385053, 0.542776, 0.788307, 1.18419, 1.83086, 2.89541", \
            "0.131551, 0.384965, 0.542761, 0.788309, 1.18408, 1.8305, 2.89442", \
            "0.17054, 0.390724, 0.54271, 0.788297, 1.18422, 1.83086, 2.89538", \
            "0.234187, 0.439898, 0.570835, 0.793658, 1.18421, 1.83052, 2.89545", \
            "0.339933, 0.564094, 0.685576, 0.877281, 1.21541, 1.8309, 2.89545", \
            "0.493744, 0.763727, 0.904497, 1.11067, 1.4186, 1.94165, 2.90959" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.252677, 0.49697, 0.659793, 0.92708, 1.37313, 2.1155, 3.35214", \
            "0.273905, 0.518297, 0.681161, 0.94866, 1.39375, 2.13698, 3.37381", \
            "0.297344, 0.541596, 0.70445, 0.972369, 1.41796, 2.16122, 3.39812", \
            "0.336952, 0.580211, 0.743736, 1.01145, 1.45802, 2.20108, 3.43743", \
            "0.394518, 0.637179, 0.800668, 1.06836, 1.51527, 2.25811, 3.49412", \
            "0.481449, 0.721809, 0.884099, 1.15179, 1.59857, 2.34259, 3.57743", \
            "0.605567, 0.846337, 1.00798, 1.2747, 1.72053, 2.46271, 3.70224" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.139919, 0.455723, 0.678806, 1.04792, 1.66554, 2.69541, 4.4121", \
            "0.139981, 0.455699, 0.678647, 1.04795, 1.66602, 2.69569, 4.41214", \
            "0.140124, 0.455744, 0.678575, 1.04756, 1.66607, 2.69546, 4.41136", \
            "0.143111, 0.45565, 0.678867, 1.04746, 1.66578, 2.69561, 4.41263", \
            "0.148574, 0.457152, 0.679449, 1.04789, 1.66581, 2.69592, 4.41322", \
            "0.162046, 0.459488, 0.679729, 1.04776, 1.66665, 2.69682, 4.41348", \
            "0.184402, 0.469255, 0.686093, 1.05138, 1.66562, 2.69491, 4.41362" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0961825, 0.102402, 0.108468, 0.119256, 0.137778, 0.168562, 0.219196", \
            "0.0941342, 0.101529, 0.107934, 0.118988, 0.13771, 0.168634, 0.219334", \
            "0.0943156, 0.101269, 0.1077, 0.118803, 0.137591, 0.168559, 0.219309", \
            "0.0975817, 0.102204, 0.10827, 0.11914, 0.137788, 0.168682, 0.219377", \
            "0.108309, 0.108581, 0.112512, 0.121986, 0.139723, 0.169953, 0.220202", \
            "0.135416, 0.129749, 0.130732, 0.134886, 0.148139, 0.175795, 0.22419", \
            "0.183169, 0.181015, 0.178245, 0.177578, 0.181609, 0.197209, 0.238943" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0978282, 0.101573, 0.102189, 0.102626, 0.102915, 0.103095, 0.103204", \
            "0.0956365, 0.099471, 0.100147, 0.100632, 0.100951, 0.101149, 0.10127", \
            "0.0958272, 0.0996176, 0.100403, 0.100989, 0.10139, 0.101645, 0.1018", \
            "0.0991508, 0.10247, 0.103367, 0.104096, 0.104629, 0.104982, 0.105204", \
            "0.10995, 0.112036, 0.112916, 0.113735, 0.114398, 0.114872, 0.115185", \
            "0.136992, 0.136076, 0.136519, 0.137154, 0.137797, 0.13832, 0.13871", \
            "0.184124, 0.188305, 0.18896, 0.188689, 0.188887, 0.189264, 0.189643" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00477191;
      rise_capacitance : 0.00408578;
      fall_capacitance : 0.00545803;
    }
    pin (SET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00483286;
      rise_capacitance : 0.00412834;
      fall_capacitance : 0.00553738;
    }
  }
}

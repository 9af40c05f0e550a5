/* celab13 lab cells, typ_3p30V_25C: written by bin/celab lib (tcl/celab/char.tcl) from
   ngspice runs on the Magic extraction with parasitic C; do not edit. */

library (celab13_typ_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 3.3;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (celab13_typ_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : celab13_typ_3p30V_25C;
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
    cell_leakage_power : 2.00628;
    dont_use : true;
    leakage_power () {
      value : 0.584223;
      when : "!RESET_B&!SET_B&Q&Q_N";
    }
    leakage_power () {
      value : 2.27707;
      when : "!RESET_B&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2.27697;
      when : "RESET_B&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2.44658;
      when : "RESET_B&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2.44657;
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
            "0.0685699, 0.196151, 0.282033, 0.422933, 0.657912, 1.04875, 1.69805", \
            "0.0927854, 0.219898, 0.30613, 0.447364, 0.682622, 1.07366, 1.72311", \
            "0.11648, 0.245304, 0.331265, 0.472352, 0.707533, 1.09855, 1.74798", \
            "0.151623, 0.299181, 0.384066, 0.524301, 0.758819, 1.14933, 1.79843", \
            "0.206471, 0.394097, 0.492433, 0.632785, 0.86533, 1.254, 1.90158", \
            "0.289282, 0.532486, 0.657967, 0.835934, 1.08514, 1.46993, 2.11343", \
            "0.413882, 0.737744, 0.90272, 1.13192, 1.45488, 1.90599, 2.55012" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0778501, 0.245797, 0.344746, 0.498215, 0.745521, 1.14933, 1.81441", \
            "0.0824133, 0.245752, 0.344753, 0.498232, 0.74551, 1.14939, 1.81428", \
            "0.0994663, 0.246249, 0.344722, 0.49824, 0.745507, 1.14937, 1.81408", \
            "0.136089, 0.26508, 0.351722, 0.49819, 0.745508, 1.14931, 1.81424", \
            "0.194475, 0.325924, 0.400809, 0.526296, 0.750047, 1.1495, 1.8143", \
            "0.281713, 0.434488, 0.516545, 0.636741, 0.829515, 1.17573, 1.81409", \
            "0.403395, 0.602232, 0.70175, 0.842827, 1.05164, 1.36759, 1.90993" \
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
            "0.165836, 0.324648, 0.430391, 0.60394, 0.894088, 1.37641, 2.17979", \
            "0.188936, 0.347709, 0.4537, 0.627531, 0.917356, 1.39977, 2.20352", \
            "0.21125, 0.369188, 0.475246, 0.649461, 0.939627, 1.42192, 2.22576", \
            "0.245961, 0.403365, 0.509308, 0.683637, 0.973586, 1.4567, 2.25876", \
            "0.301264, 0.456646, 0.562219, 0.736116, 1.02674, 1.50917, 2.31339", \
            "0.386047, 0.540413, 0.645106, 0.817897, 1.10736, 1.59015, 2.39327", \
            "0.513089, 0.669104, 0.773068, 0.945692, 1.23495, 1.71627, 2.51923" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0915033, 0.294259, 0.437304, 0.674247, 1.07076, 1.73243, 2.83365", \
            "0.0915757, 0.294293, 0.43721, 0.674158, 1.07111, 1.73259, 2.83386", \
            "0.0925915, 0.294355, 0.437303, 0.673913, 1.07077, 1.7326, 2.83376", \
            "0.0962742, 0.294834, 0.437518, 0.673912, 1.07092, 1.73196, 2.8346", \
            "0.103322, 0.295917, 0.437568, 0.67434, 1.0709, 1.73206, 2.83396", \
            "0.117031, 0.300532, 0.440258, 0.674646, 1.06992, 1.73221, 2.83434", \
            "0.137148, 0.311823, 0.448033, 0.68061, 1.07302, 1.73036, 2.83235" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.121087, 0.131186, 0.139798, 0.154708, 0.180027, 0.221861, 0.29054", \
            "0.11932, 0.129742, 0.138746, 0.154037, 0.179656, 0.221719, 0.290537", \
            "0.122512, 0.130417, 0.139103, 0.154205, 0.179728, 0.221761, 0.290562", \
            "0.133434, 0.136006, 0.142807, 0.156688, 0.181389, 0.222822, 0.291258", \
            "0.162559, 0.157812, 0.160205, 0.168328, 0.189231, 0.228251, 0.294903", \
            "0.218, 0.212457, 0.210109, 0.211777, 0.220117, 0.248391, 0.309028", \
            "0.309646, 0.322919, 0.322435, 0.318396, 0.316404, 0.324635, 0.35819" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.119771, 0.124545, 0.12533, 0.125878, 0.126237, 0.126458, 0.126592", \
            "0.118134, 0.122862, 0.123812, 0.124507, 0.124974, 0.12527, 0.125447", \
            "0.121443, 0.125628, 0.126698, 0.12755, 0.128161, 0.128554, 0.128802", \
            "0.132452, 0.135383, 0.136462, 0.137431, 0.13819, 0.138721, 0.139068", \
            "0.161625, 0.160531, 0.161208, 0.162012, 0.16278, 0.163389, 0.163821", \
            "0.216461, 0.217762, 0.216891, 0.216833, 0.217146, 0.217589, 0.217972", \
            "0.306917, 0.318385, 0.325562, 0.331006, 0.330938, 0.330756, 0.330847" \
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
            "0.0682625, 0.195756, 0.281639, 0.422531, 0.6575, 1.04833, 1.69763", \
            "0.0925545, 0.21957, 0.305776, 0.446995, 0.682235, 1.07326, 1.72274", \
            "0.116249, 0.245005, 0.330946, 0.471998, 0.707159, 1.09816, 1.74757", \
            "0.151443, 0.298905, 0.383779, 0.523991, 0.758481, 1.14897, 1.79803", \
            "0.206337, 0.393885, 0.492172, 0.632488, 0.865019, 1.25363, 1.90124", \
            "0.289206, 0.532356, 0.657837, 0.835689, 1.08484, 1.46962, 2.11308", \
            "0.413822, 0.737605, 0.902506, 1.13191, 1.45444, 1.90568, 2.54987" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0779028, 0.245827, 0.34472, 0.4982, 0.745464, 1.14928, 1.81432", \
            "0.0825039, 0.245791, 0.344724, 0.49821, 0.745463, 1.14943, 1.81398", \
            "0.0995254, 0.246292, 0.344717, 0.498202, 0.745468, 1.1493, 1.81395", \
            "0.136123, 0.265102, 0.351742, 0.498151, 0.745453, 1.14945, 1.81402", \
            "0.19456, 0.325925, 0.400807, 0.526284, 0.750022, 1.14933, 1.81417", \
            "0.281733, 0.434436, 0.516474, 0.636709, 0.829504, 1.17584, 1.8142", \
            "0.403482, 0.602232, 0.701838, 0.842582, 1.05178, 1.36753, 1.91" \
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
            "0.166229, 0.325048, 0.430836, 0.604602, 0.894495, 1.37678, 2.18036", \
            "0.189259, 0.347981, 0.45388, 0.627884, 0.917878, 1.4002, 2.20312", \
            "0.211562, 0.369585, 0.475599, 0.64978, 0.939938, 1.42254, 2.22604", \
            "0.246225, 0.403623, 0.509591, 0.683915, 0.973514, 1.45697, 2.25979", \
            "0.301486, 0.456892, 0.562453, 0.736276, 1.02661, 1.50974, 2.31365", \
            "0.38622, 0.540596, 0.645263, 0.818085, 1.10756, 1.5912, 2.39391", \
            "0.513247, 0.669232, 0.773206, 0.94579, 1.23507, 1.71645, 2.51944" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0915516, 0.294348, 0.437381, 0.674188, 1.07085, 1.73183, 2.83401", \
            "0.0917257, 0.294323, 0.437368, 0.674099, 1.07084, 1.73192, 2.83421", \
            "0.0926596, 0.294498, 0.437383, 0.674013, 1.07085, 1.73202, 2.83376", \
            "0.0963682, 0.295124, 0.437606, 0.67411, 1.07113, 1.73198, 2.83489", \
            "0.103313, 0.296138, 0.437562, 0.674598, 1.07113, 1.73184, 2.83406", \
            "0.117092, 0.300656, 0.440249, 0.674946, 1.07024, 1.7327, 2.83494", \
            "0.13729, 0.311878, 0.448112, 0.680973, 1.07346, 1.73066, 2.83267" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.119523, 0.129566, 0.138165, 0.153075, 0.178391, 0.220217, 0.288895", \
            "0.117842, 0.128183, 0.137168, 0.152442, 0.178046, 0.220089, 0.2889", \
            "0.121061, 0.128895, 0.137557, 0.152629, 0.178138, 0.22014, 0.288938", \
            "0.131999, 0.134534, 0.141307, 0.155163, 0.179824, 0.221233, 0.289627", \
            "0.161148, 0.156375, 0.158741, 0.166835, 0.187717, 0.226683, 0.29331", \
            "0.216578, 0.211048, 0.208691, 0.210316, 0.218622, 0.246873, 0.307479", \
            "0.308221, 0.321502, 0.321001, 0.317031, 0.314882, 0.323153, 0.356734" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.121326, 0.126123, 0.126909, 0.127456, 0.127814, 0.128035, 0.128167", \
            "0.119606, 0.124349, 0.125297, 0.125995, 0.126463, 0.126758, 0.126936", \
            "0.122891, 0.127087, 0.128162, 0.129016, 0.129623, 0.13002, 0.130268", \
            "0.133884, 0.136828, 0.137909, 0.13888, 0.139642, 0.140173, 0.140521", \
            "0.163038, 0.161964, 0.162641, 0.16345, 0.164221, 0.164833, 0.165265", \
            "0.217874, 0.219181, 0.218333, 0.218267, 0.218582, 0.219027, 0.219414", \
            "0.308338, 0.319832, 0.327013, 0.332452, 0.332356, 0.332197, 0.332303" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0050398;
      rise_capacitance : 0.00419393;
      fall_capacitance : 0.00588566;
    }
    pin (SET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0051039;
      rise_capacitance : 0.00423667;
      fall_capacitance : 0.00597113;
    }
  }
}

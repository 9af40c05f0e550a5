/* celab13 lab cells, slow_1p08V_125C: written by bin/celab lib (tcl/celab/char.tcl) from
   ngspice runs on the Magic extraction with parasitic C; do not edit. */

library (celab13_slow_1p08V_125C) {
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
  nom_voltage : 1.08;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (celab13_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : celab13_slow_1p08V_125C;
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
  cell (celab_decap_1) {
    area : 5.4432;
    cell_footprint : "decap";
    cell_leakage_power : 73.5644;
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
  }
  cell (celab_rostage_1) {
    area : 7.2576;
    cell_footprint : "rostage";
    cell_leakage_power : 309.711;
    leakage_power () {
      value : 43.9923;
      when : "!A&!EN";
    }
    leakage_power () {
      value : 132.956;
      when : "!A&EN";
    }
    leakage_power () {
      value : 120.387;
      when : "A&!EN";
    }
    leakage_power () {
      value : 941.509;
      when : "A&EN";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*EN)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0336334, 0.134946, 0.200732, 0.315821, 0.501, 0.808704, 1.32199", \
            "0.0636828, 0.1671, 0.23615, 0.347352, 0.535226, 0.843724, 1.35704", \
            "0.0824468, 0.200016, 0.267489, 0.379754, 0.567538, 0.876877, 1.39147", \
            "0.108263, 0.270851, 0.338645, 0.450479, 0.6375, 0.946079, 1.46058", \
            "0.150008, 0.383658, 0.470817, 0.591021, 0.777329, 1.08791, 1.60258", \
            "0.163243, 0.534712, 0.679245, 0.852782, 1.06616, 1.37677, 1.89257", \
            "0.218489, 0.737147, 0.950463, 1.21737, 1.54131, 1.94186, 2.46794" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0284155, 0.188941, 0.271185, 0.428973, 0.698112, 1.13634, 1.87221", \
            "0.0448956, 0.181573, 0.274942, 0.436414, 0.695922, 1.13108, 1.87493", \
            "0.0789927, 0.181171, 0.268166, 0.432925, 0.693215, 1.13549, 1.8755", \
            "0.106508, 0.192886, 0.281317, 0.428437, 0.694305, 1.13495, 1.87564", \
            "0.228456, 0.313188, 0.347401, 0.480728, 0.709128, 1.13775, 1.87202", \
            "0.252756, 0.450515, 0.522121, 0.604304, 0.78813, 1.164, 1.87277", \
            "0.344617, 0.649771, 0.774924, 0.90771, 1.08785, 1.37043, 1.96761" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0479204, 0.203946, 0.311101, 0.482382, 0.774487, 1.25914, 2.06847", \
            "0.0736977, 0.233069, 0.336262, 0.510723, 0.801063, 1.28673, 2.09603", \
            "0.0961818, 0.261729, 0.36691, 0.540906, 0.830665, 1.31531, 2.12475", \
            "0.127643, 0.323576, 0.429663, 0.603401, 0.893234, 1.37586, 2.18561", \
            "0.16892, 0.443309, 0.557959, 0.732233, 1.02239, 1.50851, 2.31784", \
            "0.232456, 0.620526, 0.780304, 0.990021, 1.28447, 1.7682, 2.57694", \
            "0.302003, 0.861892, 1.097, 1.39865, 1.78418, 2.29017, 3.0951" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403362, 0.268285, 0.395772, 0.61765, 0.997286, 1.63791, 2.70573", \
            "0.0508541, 0.259402, 0.384678, 0.614488, 0.995988, 1.63518, 2.70396", \
            "0.0932141, 0.252916, 0.386269, 0.620606, 0.999496, 1.63674, 2.70438", \
            "0.127577, 0.285558, 0.404859, 0.615561, 0.998876, 1.63815, 2.70612", \
            "0.203137, 0.319056, 0.439767, 0.635447, 0.999184, 1.63676, 2.70586", \
            "0.26273, 0.477615, 0.562859, 0.721515, 1.04326, 1.64246, 2.70633", \
            "0.378093, 0.69489, 0.827177, 1.00334, 1.25918, 1.75463, 2.72347" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383114, 0.138614, 0.208962, 0.317907, 0.504649, 0.814661, 1.32645", \
            "0.0692959, 0.171817, 0.241484, 0.351054, 0.537919, 0.849298, 1.36095", \
            "0.0878034, 0.205735, 0.275204, 0.384164, 0.574546, 0.881955, 1.39643", \
            "0.119498, 0.276754, 0.343855, 0.455443, 0.642174, 0.951747, 1.46578", \
            "0.177065, 0.39131, 0.47753, 0.596627, 0.781695, 1.09369, 1.60722", \
            "0.204011, 0.54832, 0.68961, 0.860641, 1.07193, 1.3828, 1.89782", \
            "0.268135, 0.761815, 0.969323, 1.23012, 1.55153, 1.94739, 2.47378" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0335318, 0.194192, 0.280456, 0.433495, 0.700985, 1.14355, 1.88035", \
            "0.0421212, 0.188325, 0.286518, 0.438256, 0.69795, 1.14284, 1.88197", \
            "0.0736024, 0.188815, 0.29096, 0.441199, 0.703844, 1.14113, 1.88188", \
            "0.105069, 0.19611, 0.29077, 0.436511, 0.699358, 1.14322, 1.87816", \
            "0.222145, 0.313231, 0.348023, 0.485435, 0.709593, 1.14343, 1.8806", \
            "0.281291, 0.453595, 0.523473, 0.606473, 0.78933, 1.16999, 1.87942", \
            "0.346293, 0.654327, 0.776855, 0.911786, 1.09233, 1.37246, 1.9726" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0550849, 0.211614, 0.313951, 0.488653, 0.779616, 1.26494, 2.07414", \
            "0.0832073, 0.238026, 0.340894, 0.514099, 0.806688, 1.29139, 2.10088", \
            "0.111888, 0.265672, 0.372543, 0.545269, 0.838147, 1.32342, 2.13275", \
            "0.156305, 0.321189, 0.427571, 0.601389, 0.893256, 1.37828, 2.18807", \
            "0.174889, 0.437029, 0.554977, 0.730658, 1.02173, 1.50832, 2.31793", \
            "0.252476, 0.611222, 0.765263, 0.970797, 1.26863, 1.75476, 2.56512", \
            "0.331521, 0.866179, 1.08295, 1.36127, 1.73221, 2.24424, 3.05602" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0378878, 0.245474, 0.385296, 0.62039, 0.995066, 1.63525, 2.70376", \
            "0.0469547, 0.259965, 0.388399, 0.618792, 0.997194, 1.63803, 2.70601", \
            "0.075725, 0.258974, 0.395189, 0.620501, 0.993688, 1.63657, 2.70475", \
            "0.123623, 0.270576, 0.400645, 0.615783, 0.99888, 1.63816, 2.70616", \
            "0.16522, 0.298068, 0.428293, 0.631587, 0.999213, 1.63677, 2.70585", \
            "0.244297, 0.436375, 0.524905, 0.697342, 1.03322, 1.64221, 2.70617", \
            "0.35145, 0.619236, 0.733013, 0.914391, 1.19652, 1.72883, 2.72332" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00454478, 0.00025745, 0.00273854, 0.00337297, 0.00387987, 0.00427862, 0.00319481", \
            "0.00468922, 0.00495528, 0.00503592, 0.00525178, 0.00511208, 0.00514307, 0.00399703", \
            "0.00457477, 0.00503992, 0.00510999, 0.00519769, 0.00522013, 0.00519611, 0.00417722", \
            "0.00436758, 0.00476812, 0.00496938, 0.00507028, 0.00512528, 0.00516949, 0.00433036", \
            "0.00519241, 0.00494455, 0.00500857, 0.00505453, 0.00511407, 0.00515988, 0.00439683", \
            "0.00604418, 0.00527796, 0.00521134, 0.00517463, 0.00514921, 0.00516077, 0.00462916", \
            "0.00793371, 0.00647353, 0.006161, 0.00585254, 0.00560295, 0.00543339, 0.00504574" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00184274, -0.000590374, -0.00068969, -0.000620267, -0.000593409, -0.000575073, -0.000577824", \
            "-0.000451984, -0.000244781, -0.000341266, -0.000327091, -0.000231506, -0.000205051, -0.00020288", \
            "-0.00122474, -0.000500519, -0.000447991, -0.00035991, -0.000311382, -0.000269854, -0.000259505", \
            "-0.000629459, -0.000834209, -0.000505693, -0.000430981, -0.000354754, -0.000303632, -0.000281584", \
            "-0.000256391, -0.000510426, -0.000521013, -0.000443076, -0.000385604, -0.000332996, -0.000303962", \
            "0.000580237, -7.13385e-05, -0.000206722, -0.000291451, -0.000320852, -0.000316354, -0.00030516", \
            "0.00250192, 0.00116175, 0.000816387, 0.00049158, 0.00022241, 2.29783e-05, -0.000101751" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00415487, 0.00130929, 0.00222496, 0.00251186, 0.00262802, 0.00271088, 0.00147453", \
            "0.00600137, 0.00622205, 0.00606316, 0.00613854, 0.00611794, 0.00611781, 0.00492565", \
            "0.00558235, 0.00613598, 0.00606125, 0.00622129, 0.00613989, 0.00615164, 0.00507595", \
            "0.00612966, 0.00595306, 0.00611255, 0.0061264, 0.00612804, 0.00613453, 0.00513271", \
            "0.00635801, 0.00610459, 0.00616788, 0.00615813, 0.00616133, 0.00615894, 0.00533534", \
            "0.00708319, 0.00652703, 0.00640671, 0.00628848, 0.00625115, 0.00620701, 0.00560634", \
            "0.00882703, 0.00766887, 0.00733652, 0.00701992, 0.00674287, 0.00653194, 0.00607366" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00202229, -0.000551026, -0.000304465, -0.000156529, -6.29139e-05, -5.14585e-06, 1.51036e-05", \
            "-0.000809731, -0.000164818, -0.000284286, -0.000226578, -0.000200603, -0.000182238, -0.000184206", \
            "-0.00216755, -0.00048206, -0.000426521, -0.000327396, -0.000256135, -0.000228343, -0.000223395", \
            "-0.000516808, -0.000799228, -0.000489113, -0.000423224, -0.000344291, -0.000294182, -0.000275363", \
            "-0.000296216, -0.000535207, -0.000519266, -0.000433895, -0.000372556, -0.000321096, -0.000295001", \
            "9.92226e-05, -0.00031741, -0.000370247, -0.000390649, -0.000372267, -0.000340187, -0.000315143", \
            "0.00162538, 0.000530979, 0.000304139, 0.000107383, -4.80297e-05, -0.000145367, -0.00020282" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00414961;
      rise_capacitance : 0.00414959;
      fall_capacitance : 0.00414963;
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00397551;
      rise_capacitance : 0.00400018;
      fall_capacitance : 0.00395085;
    }
  }
  cell (celab_tap_1) {
    area : 3.6288;
    cell_footprint : "tap";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
}

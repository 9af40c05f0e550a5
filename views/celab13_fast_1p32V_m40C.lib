/* celab13 lab cells, fast_1p32V_m40C: written by bin/celab lib (tcl/celab/char.tcl) from
   ngspice runs on the Magic extraction with parasitic C; do not edit. */

library (celab13_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (celab13_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : celab13_fast_1p32V_m40C;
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
    cell_leakage_power : 1205.35;
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
  }
  cell (celab_rostage_1) {
    area : 7.2576;
    cell_footprint : "rostage";
    cell_leakage_power : 86.7002;
    leakage_power () {
      value : 139.409;
      when : "!A&!EN";
    }
    leakage_power () {
      value : 75.5548;
      when : "!A&EN";
    }
    leakage_power () {
      value : 73.7268;
      when : "A&!EN";
    }
    leakage_power () {
      value : 58.1101;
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
            "0.0173742, 0.0582357, 0.0869654, 0.132497, 0.207696, 0.336517, 0.544508", \
            "0.0302035, 0.088931, 0.115852, 0.16268, 0.239491, 0.367138, 0.576128", \
            "0.0422551, 0.1156, 0.147505, 0.192696, 0.269283, 0.398712, 0.604304", \
            "0.0480453, 0.154317, 0.197852, 0.255622, 0.331662, 0.458298, 0.668658", \
            "0.0430715, 0.193037, 0.259655, 0.348342, 0.452426, 0.584325, 0.794059", \
            "0.0423191, 0.258142, 0.341272, 0.464332, 0.613035, 0.805927, 1.04995", \
            "0.04426, 0.312225, 0.441116, 0.606285, 0.82181, 1.09847, 1.45386" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112023, 0.0737057, 0.122819, 0.181151, 0.302743, 0.485451, 0.786467", \
            "0.0420809, 0.0798956, 0.117442, 0.192113, 0.304995, 0.48541, 0.785102", \
            "0.0690034, 0.0959904, 0.12934, 0.187098, 0.307212, 0.484923, 0.785679", \
            "0.117866, 0.163128, 0.17395, 0.214896, 0.320182, 0.480036, 0.781414", \
            "0.136243, 0.23163, 0.288647, 0.326937, 0.369563, 0.528372, 0.787116", \
            "0.258367, 0.327171, 0.396212, 0.445962, 0.545706, 0.65811, 0.882498", \
            "0.295789, 0.466619, 0.547141, 0.646347, 0.7791, 0.963712, 1.1877" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0231038, 0.0881631, 0.133304, 0.206446, 0.328095, 0.526199, 0.858094", \
            "0.0391233, 0.115332, 0.159679, 0.2325, 0.351362, 0.552384, 0.884866", \
            "0.0486293, 0.145561, 0.187945, 0.260395, 0.379696, 0.579896, 0.911882", \
            "0.064628, 0.189532, 0.243019, 0.317093, 0.438889, 0.639045, 0.969356", \
            "0.0893134, 0.254031, 0.328859, 0.425733, 0.556268, 0.755275, 1.08743", \
            "0.105966, 0.336941, 0.446621, 0.575947, 0.756805, 0.992446, 1.32664", \
            "0.185977, 0.469303, 0.609571, 0.790127, 1.03679, 1.35993, 1.78671" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0169639, 0.112089, 0.165431, 0.287057, 0.443268, 0.704545, 1.15309", \
            "0.0407171, 0.112223, 0.179346, 0.274057, 0.431412, 0.708081, 1.15581", \
            "0.0543394, 0.130306, 0.184233, 0.283342, 0.44036, 0.705007, 1.15258", \
            "0.0864505, 0.1609, 0.20367, 0.29071, 0.454423, 0.706106, 1.15448", \
            "0.142229, 0.229196, 0.280883, 0.335728, 0.481992, 0.717587, 1.15742", \
            "0.213706, 0.354724, 0.387776, 0.497573, 0.612451, 0.81194, 1.19178", \
            "0.294654, 0.477226, 0.570704, 0.683177, 0.854249, 1.083, 1.40963" \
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
            "0.0194198, 0.0597291, 0.0884125, 0.135636, 0.208149, 0.339269, 0.546029", \
            "0.036035, 0.0908076, 0.118424, 0.164786, 0.241704, 0.367983, 0.576191", \
            "0.0469183, 0.118531, 0.149947, 0.195014, 0.27072, 0.396356, 0.60655", \
            "0.0557159, 0.155026, 0.203583, 0.258491, 0.334028, 0.459757, 0.670019", \
            "0.0424533, 0.199408, 0.267072, 0.352039, 0.454732, 0.586611, 0.795896", \
            "0.0842827, 0.272498, 0.350879, 0.471763, 0.618882, 0.809856, 1.05253", \
            "0.0804876, 0.337377, 0.459687, 0.621097, 0.831851, 1.10553, 1.4585" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143188, 0.0736309, 0.124543, 0.199727, 0.299548, 0.475276, 0.781409", \
            "0.0425659, 0.0811852, 0.122459, 0.194359, 0.308749, 0.482416, 0.789358", \
            "0.0548806, 0.100551, 0.133088, 0.186074, 0.295519, 0.48865, 0.789003", \
            "0.0815242, 0.153613, 0.180464, 0.217328, 0.327162, 0.48907, 0.781553", \
            "0.15133, 0.232627, 0.291359, 0.323974, 0.376521, 0.531983, 0.790908", \
            "0.254437, 0.327836, 0.398364, 0.447998, 0.549196, 0.659901, 0.887953", \
            "0.278095, 0.464209, 0.543441, 0.646983, 0.776448, 0.963442, 1.18872" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260915, 0.0912314, 0.136702, 0.205768, 0.329613, 0.528618, 0.861714", \
            "0.0471693, 0.113412, 0.157762, 0.232157, 0.349984, 0.551641, 0.885426", \
            "0.0547574, 0.136982, 0.182494, 0.255555, 0.378723, 0.577477, 0.90981", \
            "0.0645851, 0.178792, 0.23061, 0.305379, 0.42553, 0.627479, 0.957763", \
            "0.0657875, 0.234873, 0.301547, 0.393298, 0.525062, 0.728314, 1.06151", \
            "0.106531, 0.313292, 0.402608, 0.529659, 0.696897, 0.926318, 1.26437", \
            "0.158463, 0.434487, 0.554778, 0.719865, 0.941314, 1.24091, 1.64826" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167216, 0.113099, 0.178599, 0.275878, 0.432982, 0.706868, 1.15713", \
            "0.0395196, 0.105132, 0.173113, 0.284488, 0.438769, 0.704117, 1.15362", \
            "0.0489291, 0.117668, 0.179821, 0.284915, 0.443066, 0.703519, 1.15247", \
            "0.0706803, 0.191257, 0.205877, 0.299463, 0.451593, 0.704762, 1.15333", \
            "0.155961, 0.197188, 0.252817, 0.319322, 0.46273, 0.725375, 1.15681", \
            "0.174477, 0.317942, 0.369582, 0.454079, 0.583873, 0.78489, 1.18832", \
            "0.293342, 0.418286, 0.503326, 0.607227, 0.767488, 0.995865, 1.35212" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123403, 0.00445761, 0.0112817, 0.0117171, 0.00471895, 0.00582265, 0.0058116", \
            "0.0089022, 0.0082816, 0.0082666, 0.00812598, 0.00810831, 0.00862311, 0.00869175", \
            "0.00802946, 0.00841759, 0.00799103, 0.00830523, 0.00827969, 0.00821805, 0.00839288", \
            "0.00987104, 0.00884656, 0.0086534, 0.00853184, 0.00862401, 0.00853656, 0.00841278", \
            "0.0133892, 0.011343, 0.01064, 0.0101458, 0.00972381, 0.00916628, 0.00891624", \
            "0.0204862, 0.0168915, 0.0156485, 0.013822, 0.0128958, 0.0116297, 0.0106802", \
            "0.0353027, 0.0294839, 0.0271794, 0.0245406, 0.0216382, 0.0187882, 0.0161864" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00639225, 0.000569582, -0.00170453, -0.00030328, -0.00133445, -0.00126566, -0.00124459", \
            "-0.00221832, -0.000514742, -0.00100963, -0.000978703, -0.000858305, -0.000780373, -0.000685175", \
            "-0.000341913, -0.000963228, -0.00134533, -0.000976006, -0.00082993, -0.000792952, -0.000734066", \
            "0.000866326, -0.000253218, -0.000588033, -0.000546683, -0.000705272, -0.000734492, -0.000672254", \
            "0.00429042, 0.00173835, 0.00113386, 0.00070308, 5.68461e-05, -9.6966e-05, -0.000209585", \
            "0.0114127, 0.00689551, 0.00561688, 0.00431835, 0.00306416, 0.00198194, 0.00109389", \
            "0.0256287, 0.0188081, 0.0163573, 0.013714, 0.0109939, 0.00834621, 0.00595242" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191302, 0.00807454, 0.0132703, 0.0124913, 0.00642252, 0.0173355, 0.00852951", \
            "0.00806152, 0.00933923, 0.0101108, 0.00975809, 0.0100795, 0.00959079, 0.00978968", \
            "0.0106696, 0.0101353, 0.00985435, 0.0100841, 0.00829418, 0.0100018, 0.00996608", \
            "0.0127459, 0.011034, 0.0105468, 0.0105991, 0.010323, 0.0101438, 0.0100289", \
            "0.0154182, 0.0134441, 0.0129026, 0.0119915, 0.0114931, 0.0109587, 0.010642", \
            "0.0222825, 0.0191786, 0.0178601, 0.0163716, 0.0149567, 0.0135897, 0.0125299", \
            "0.036749, 0.0320435, 0.029862, 0.0271963, 0.0241844, 0.0211343, 0.0183101" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00211693, 0.000209131, -0.00131589, -0.000162327, -0.000152481, -0.000555171, -0.000534312", \
            "-8.25279e-05, -0.00135227, -0.00125838, -0.00103979, -0.000851905, -0.000804103, -0.00077071", \
            "-0.00145559, -0.00120325, -0.00131239, -0.00103293, -0.00087765, -0.000788374, -0.000745831", \
            "3.26894e-05, -0.00115082, -0.000804069, -0.00094484, -0.000931074, -0.000729036, -0.000711126", \
            "0.00286955, 0.00109739, 0.000487319, 0.000267772, -7.04796e-06, -0.000164849, -0.000341064", \
            "0.0103133, 0.00589105, 0.00468969, 0.00352158, 0.00243356, 0.00148975, 0.000794517", \
            "0.0239615, 0.0173253, 0.0148966, 0.0122981, 0.00970235, 0.00727831, 0.00515133" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00454752;
      rise_capacitance : 0.00454766;
      fall_capacitance : 0.00454739;
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00437958;
      rise_capacitance : 0.00440525;
      fall_capacitance : 0.00435391;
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

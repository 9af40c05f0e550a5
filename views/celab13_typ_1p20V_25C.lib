/* celab13 lab cells, typ_1p20V_25C: written by bin/celab lib (tcl/celab/char.tcl) from
   ngspice runs on the Magic extraction with parasitic C; do not edit. */

library (celab13_typ_1p20V_25C) {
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
  nom_voltage : 1.2;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (celab13_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : celab13_typ_1p20V_25C;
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
    cell_leakage_power : 308.195;
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
  }
  cell (celab_rostage_1) {
    area : 7.2576;
    cell_footprint : "rostage";
    cell_leakage_power : 58.5844;
    leakage_power () {
      value : 47.1808;
      when : "!A&!EN";
    }
    leakage_power () {
      value : 40.6587;
      when : "!A&EN";
    }
    leakage_power () {
      value : 38.3086;
      when : "A&!EN";
    }
    leakage_power () {
      value : 108.189;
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
            "0.0235679, 0.0877128, 0.133155, 0.205358, 0.323095, 0.520754, 0.850999", \
            "0.0486894, 0.119878, 0.164454, 0.235301, 0.359106, 0.553821, 0.88346", \
            "0.0596651, 0.153074, 0.195582, 0.267889, 0.387894, 0.586344, 0.916215", \
            "0.0677828, 0.210479, 0.262138, 0.334639, 0.455114, 0.652653, 0.98285", \
            "0.0796033, 0.284618, 0.360363, 0.460968, 0.588292, 0.787391, 1.11685", \
            "0.108043, 0.381652, 0.502164, 0.650533, 0.832444, 1.06093, 1.39157", \
            "0.114109, 0.506773, 0.67536, 0.890201, 1.16463, 1.50512, 1.92684" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0162958, 0.115365, 0.19323, 0.279949, 0.454275, 0.735486, 1.21308", \
            "0.0491957, 0.116249, 0.186675, 0.281168, 0.455831, 0.740888, 1.21509", \
            "0.0686582, 0.122792, 0.188478, 0.291457, 0.461378, 0.740173, 1.21526", \
            "0.0988394, 0.175461, 0.21015, 0.307467, 0.454169, 0.735103, 1.21487", \
            "0.199792, 0.290255, 0.296985, 0.357078, 0.501805, 0.753661, 1.21496", \
            "0.242328, 0.39293, 0.44562, 0.535296, 0.630484, 0.830659, 1.24326", \
            "0.325568, 0.535253, 0.646271, 0.769864, 0.930706, 1.13564, 1.45723" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0311306, 0.126364, 0.191092, 0.295787, 0.46903, 0.762291, 1.24836", \
            "0.0534103, 0.154122, 0.218654, 0.322132, 0.497899, 0.788329, 1.27582", \
            "0.0707191, 0.183607, 0.246798, 0.352845, 0.527923, 0.818226, 1.30418", \
            "0.0845498, 0.236253, 0.30987, 0.413068, 0.588573, 0.87985, 1.36342", \
            "0.118643, 0.330444, 0.418434, 0.539292, 0.714341, 1.00531, 1.49212", \
            "0.150371, 0.457551, 0.582249, 0.750176, 0.964079, 1.26102, 1.74564", \
            "0.218235, 0.626019, 0.808773, 1.04355, 1.34758, 1.74092, 2.25453" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233283, 0.151522, 0.254516, 0.384723, 0.614893, 0.996337, 1.64474", \
            "0.0452341, 0.157751, 0.243783, 0.379896, 0.608664, 0.997355, 1.64087", \
            "0.0749239, 0.1674, 0.23854, 0.382778, 0.616458, 0.999714, 1.64322", \
            "0.0915811, 0.203665, 0.278339, 0.400352, 0.613222, 0.998207, 1.64499", \
            "0.163043, 0.284914, 0.314332, 0.43375, 0.631011, 0.999721, 1.64391", \
            "0.255291, 0.383146, 0.474707, 0.563427, 0.727588, 1.04665, 1.65094", \
            "0.300516, 0.567004, 0.670922, 0.815081, 1.0074, 1.2693, 1.77336" \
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
            "0.0268707, 0.0900537, 0.135175, 0.209682, 0.324064, 0.522213, 0.85395", \
            "0.0522118, 0.123288, 0.167564, 0.239553, 0.357704, 0.555958, 0.887068", \
            "0.0649141, 0.156617, 0.199181, 0.271991, 0.390621, 0.588873, 0.919351", \
            "0.0804285, 0.214573, 0.267281, 0.338045, 0.458813, 0.657621, 0.986007", \
            "0.119802, 0.29596, 0.371439, 0.465935, 0.591925, 0.791899, 1.11975", \
            "0.128773, 0.395552, 0.511411, 0.654768, 0.83837, 1.06484, 1.39555", \
            "0.158851, 0.527912, 0.691381, 0.902441, 1.17412, 1.51151, 1.93136" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0218958, 0.114343, 0.19469, 0.297728, 0.464955, 0.740919, 1.21878", \
            "0.0413489, 0.120198, 0.188567, 0.290619, 0.462489, 0.738168, 1.21714", \
            "0.0637443, 0.127722, 0.192675, 0.295462, 0.465582, 0.743719, 1.21979", \
            "0.110363, 0.175647, 0.208587, 0.308095, 0.462901, 0.745575, 1.22045", \
            "0.225985, 0.29288, 0.319, 0.357554, 0.497466, 0.759028, 1.22123", \
            "0.216339, 0.392095, 0.450161, 0.529529, 0.632528, 0.831104, 1.24589", \
            "0.31153, 0.537422, 0.646057, 0.774247, 0.932165, 1.13773, 1.46033" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0357874, 0.130429, 0.191849, 0.299373, 0.474526, 0.764852, 1.25237", \
            "0.0628939, 0.155221, 0.219871, 0.324071, 0.499919, 0.792139, 1.27857", \
            "0.0863996, 0.181967, 0.246837, 0.351294, 0.528566, 0.820492, 1.30736", \
            "0.103168, 0.230597, 0.300242, 0.405496, 0.581269, 0.87478, 1.36097", \
            "0.107119, 0.318421, 0.403025, 0.523928, 0.700333, 0.992763, 1.47987", \
            "0.152487, 0.440001, 0.560899, 0.714531, 0.924132, 1.2239, 1.71166", \
            "0.232775, 0.615656, 0.777563, 0.994178, 1.27692, 1.65219, 2.17074" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022185, 0.160261, 0.245394, 0.385395, 0.61462, 0.997664, 1.64173", \
            "0.043486, 0.159882, 0.24856, 0.380675, 0.616656, 0.993032, 1.6442", \
            "0.0696733, 0.15926, 0.249829, 0.375315, 0.616733, 0.994961, 1.64263", \
            "0.0929985, 0.181926, 0.253864, 0.39202, 0.613913, 0.997829, 1.64496", \
            "0.14535, 0.26876, 0.313468, 0.421907, 0.626676, 0.999961, 1.64439", \
            "0.214517, 0.339861, 0.415679, 0.532399, 0.704026, 1.03323, 1.65004", \
            "0.294517, 0.500048, 0.585354, 0.727081, 0.916757, 1.20028, 1.74728" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00121276, 0.0101305, 0.00703209, 0.0092381, 0.00925858, 0.0092191, 0.00918848", \
            "0.00660548, 0.00641861, 0.00636529, 0.00645925, 0.0067189, 0.00625301, 0.00656452", \
            "0.00537828, 0.00615238, 0.00649926, 0.00645954, 0.00647607, 0.00665624, 0.00668294", \
            "0.00547833, 0.00633389, 0.00643133, 0.00638127, 0.00653549, 0.00666309, 0.00660006", \
            "0.00764985, 0.00694143, 0.00678471, 0.00664862, 0.00664536, 0.00663181, 0.00664494", \
            "0.00975215, 0.00841939, 0.00807246, 0.00751801, 0.00716098, 0.00697702, 0.00685374", \
            "0.0149046, 0.0118739, 0.0110069, 0.0100801, 0.00918226, 0.00843698, 0.00784996" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00336542, -0.00126501, -9.75338e-05, -0.000937998, -0.000885163, -0.000863164, -0.000847801", \
            "-0.00145408, -0.000943891, -0.000731884, -0.0005683, -0.000520219, -0.000438241, -0.000405443", \
            "-0.00134825, -0.00118552, -0.000675261, -0.000648314, -0.000574822, -0.000524944, -0.000474606", \
            "-0.000738821, -0.000684147, -0.000631782, -0.000722162, -0.000609306, -0.000541478, -0.000494416", \
            "0.000383407, -0.000316195, -0.000307836, -0.000492266, -0.00048413, -0.000485906, -0.000471378", \
            "0.00284774, 0.00107829, 0.000640754, 0.000272136, 2.83163e-05, -0.000190111, -0.000300813", \
            "0.00766512, 0.00455193, 0.00367876, 0.0027973, 0.00195414, 0.00122285, 0.000659418" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00803766, 0.0111571, 0.0112887, 0.0110972, 0.0111774, 0.0111212, 0.0110876", \
            "0.00607643, 0.00792332, 0.00767306, 0.00799703, 0.00779546, 0.0077849, 0.00777836", \
            "0.00707177, 0.00765345, 0.00790673, 0.00765393, 0.00791957, 0.0078943, 0.00789039", \
            "0.00819422, 0.00785327, 0.00779942, 0.00776557, 0.00789343, 0.00791756, 0.00791545", \
            "0.00936747, 0.00843482, 0.00822158, 0.00810203, 0.00804872, 0.00796856, 0.00792034", \
            "0.011125, 0.00984747, 0.00940519, 0.00899074, 0.00864236, 0.00839806, 0.00819777", \
            "0.0158857, 0.0134926, 0.0126055, 0.0116694, 0.0107551, 0.00994073, 0.00927985" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00390441, -0.000398575, -0.000325204, -0.000173977, -0.000164057, -0.00013794, -0.000122187", \
            "0.00200234, -0.000919097, -0.000752475, -0.000492705, -0.000449244, -0.000409407, -0.000383643", \
            "-0.00137784, -0.00123129, -0.00080631, -0.000637288, -0.000561122, -0.000501391, -0.000464212", \
            "-0.0008994, -0.000848989, -0.000704863, -0.000738207, -0.000645606, -0.000560266, -0.000504895", \
            "-0.000231133, -0.000340015, -0.000418905, -0.00057729, -0.000538825, -0.000516931, -0.000488198", \
            "0.00191264, 0.000364675, 0.000108288, -8.87851e-05, -0.000257973, -0.000347867, -0.000394361", \
            "0.00615507, 0.00333876, 0.00259587, 0.00188783, 0.00124934, 0.000718245, 0.000321896" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00434159;
      rise_capacitance : 0.00434162;
      fall_capacitance : 0.00434156;
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00416912;
      rise_capacitance : 0.00419699;
      fall_capacitance : 0.00414125;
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

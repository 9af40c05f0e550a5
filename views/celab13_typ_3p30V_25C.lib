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
    cell_leakage_power : 2.00728;
    leakage_power () {
      value : 0.584369;
      when : "!RESET_B&!SET_B&Q&Q_N";
    }
    leakage_power () {
      value : 2.27802;
      when : "!RESET_B&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2.27794;
      when : "RESET_B&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2.44806;
      when : "RESET_B&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2.44802;
      when : "RESET_B&SET_B&Q&!Q_N";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0687686, 0.199492, 0.286462, 0.421345, 0.652652, 1.04336, 1.69254", \
            "0.0921355, 0.221067, 0.307119, 0.44396, 0.677645, 1.06741, 1.71528", \
            "0.116613, 0.246086, 0.332423, 0.4697, 0.700937, 1.09113, 1.73864", \
            "0.15217, 0.299804, 0.383049, 0.523135, 0.758741, 1.14608, 1.78813", \
            "0.180227, 0.391049, 0.492474, 0.63339, 0.86063, 1.24897, 1.8907", \
            "0.279796, 0.528086, 0.646142, 0.831907, 1.08577, 1.46365, 2.10657", \
            "0.404949, 0.716902, 0.899406, 1.12683, 1.45298, 1.89781, 2.54517" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0788963, 0.261412, 0.363379, 0.508994, 0.758657, 1.15966, 1.8194", \
            "0.0907755, 0.243297, 0.355558, 0.505242, 0.750454, 1.15641, 1.82102", \
            "0.112396, 0.246404, 0.352061, 0.507707, 0.759911, 1.15541, 1.82125", \
            "0.17388, 0.279634, 0.360653, 0.508749, 0.758548, 1.16178, 1.82091", \
            "0.223164, 0.346418, 0.423483, 0.540522, 0.760397, 1.15929, 1.81986", \
            "0.281076, 0.452353, 0.535696, 0.639837, 0.852015, 1.19132, 1.82003", \
            "0.451775, 0.610537, 0.724455, 0.866649, 1.06525, 1.36505, 1.91667" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.172344, 0.331949, 0.435719, 0.610434, 0.898996, 1.37933, 2.18123", \
            "0.189098, 0.3485, 0.458146, 0.629042, 0.917088, 1.39797, 2.19998", \
            "0.209909, 0.368789, 0.473675, 0.645657, 0.934541, 1.41636, 2.21821", \
            "0.24906, 0.407558, 0.513267, 0.683907, 0.97395, 1.45404, 2.2564", \
            "0.298348, 0.460591, 0.558452, 0.729329, 1.01578, 1.49537, 2.29576", \
            "0.387008, 0.541786, 0.653554, 0.830536, 1.10934, 1.58782, 2.38895", \
            "0.519464, 0.674348, 0.781997, 0.956169, 1.23991, 1.71845, 2.52002" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100609, 0.314135, 0.454122, 0.684169, 1.07663, 1.732, 2.82768", \
            "0.0985857, 0.304118, 0.456257, 0.681082, 1.07507, 1.7281, 2.82583", \
            "0.100951, 0.30839, 0.456823, 0.682992, 1.07143, 1.73121, 2.82781", \
            "0.151745, 0.317564, 0.454526, 0.677646, 1.07674, 1.73152, 2.82731", \
            "0.195927, 0.322373, 0.450963, 0.685038, 1.07272, 1.73155, 2.82781", \
            "0.213567, 0.334206, 0.469137, 0.679746, 1.07357, 1.72819, 2.82582", \
            "0.207792, 0.359301, 0.483541, 0.698016, 1.0808, 1.73432, 2.82868" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.794817, 0.140508, -0.100679, 0.12049, 0.373862, 0.105799, 0.110588", \
            "0.542004, 0.147755, 0.193443, 0.165954, 0.250861, 0.242658, 0.273134", \
            "0.321469, 0.257292, 0.182238, 0.154142, 0.256641, 0.258125, 0.290125", \
            "0.207075, 0.156264, 0.127552, 0.224301, 0.266227, 0.233945, 0.287772", \
            "0.184352, 0.120628, 0.0312752, 0.175779, 0.133231, 0.250262, 0.329074", \
            "0.240371, 0.239179, 0.231921, 0.213173, 0.249083, 0.245096, 0.369558", \
            "0.343496, 0.342956, 0.348833, 0.343632, 0.340136, 0.331746, 0.329746" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.778678, -0.0823801, 0.484522, 0.402527, 0.527814, 0.513934, 0.517922", \
            "-0.228927, 0.281206, -0.0907075, -0.0599227, -0.0897053, -0.0635749, -0.0759825", \
            "0.0905753, 0.213578, 0.201118, 0.287232, 0.227758, 0.209891, 0.218715", \
            "0.160351, 0.143842, 0.17239, 0.18445, 0.137655, 0.167542, 0.152579", \
            "0.195056, 0.196091, 0.186339, 0.187524, 0.18879, 0.188939, 0.184693", \
            "0.251184, 0.23767, 0.241611, 0.245395, 0.238625, 0.239379, 0.238434", \
            "0.343031, 0.344101, 0.349067, 0.358916, 0.353161, 0.352651, 0.351179" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0684463, 0.199242, 0.285386, 0.424571, 0.654344, 1.04293, 1.69301", \
            "0.0919699, 0.220772, 0.306879, 0.442113, 0.676214, 1.06636, 1.71455", \
            "0.116389, 0.246529, 0.331497, 0.470688, 0.700872, 1.09097, 1.73876", \
            "0.151989, 0.298464, 0.38436, 0.525182, 0.753606, 1.14574, 1.79227", \
            "0.197927, 0.392612, 0.491144, 0.633015, 0.86007, 1.24915, 1.89044", \
            "0.281743, 0.512948, 0.655429, 0.835604, 1.08512, 1.46325, 2.10616", \
            "0.411225, 0.732758, 0.880169, 1.11736, 1.44714, 1.89974, 2.54257" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0789213, 0.260171, 0.361776, 0.515588, 0.761998, 1.15643, 1.81829", \
            "0.0908401, 0.244047, 0.355935, 0.501323, 0.755047, 1.15393, 1.82105", \
            "0.112605, 0.248293, 0.351728, 0.51235, 0.753138, 1.1558, 1.81925", \
            "0.174777, 0.278903, 0.356562, 0.515233, 0.750418, 1.16172, 1.8156", \
            "0.25632, 0.341208, 0.421082, 0.54413, 0.759381, 1.15921, 1.81974", \
            "0.315315, 0.462533, 0.545103, 0.645369, 0.84977, 1.19199, 1.81999", \
            "0.436769, 0.620146, 0.706592, 0.858204, 1.07335, 1.36382, 1.92019" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.170034, 0.332409, 0.436202, 0.609267, 0.899375, 1.37971, 2.18159", \
            "0.190848, 0.348799, 0.458509, 0.629467, 0.917414, 1.39837, 2.20037", \
            "0.208539, 0.368192, 0.4723, 0.647138, 0.934956, 1.41677, 2.21877", \
            "0.252273, 0.407484, 0.513625, 0.684735, 0.974163, 1.45437, 2.25673", \
            "0.272373, 0.460358, 0.558707, 0.729552, 1.01598, 1.4956, 2.29653", \
            "0.376902, 0.548701, 0.658565, 0.829412, 1.10863, 1.58808, 2.38958", \
            "0.517756, 0.679941, 0.783802, 0.955504, 1.23976, 1.71834, 2.52015" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0933538, 0.314229, 0.456396, 0.682003, 1.07678, 1.73207, 2.82773", \
            "0.100356, 0.303791, 0.456223, 0.681441, 1.07492, 1.72794, 2.82609", \
            "0.100629, 0.298536, 0.455633, 0.686119, 1.07159, 1.7314, 2.82798", \
            "0.153514, 0.318164, 0.454505, 0.677257, 1.07684, 1.7316, 2.82739", \
            "0.215311, 0.321951, 0.450978, 0.685156, 1.07271, 1.7316, 2.82788", \
            "0.176453, 0.333706, 0.467947, 0.679331, 1.07376, 1.72852, 2.82595", \
            "0.222836, 0.366039, 0.483504, 0.699867, 1.08094, 1.73466, 2.82875" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.774898, 0.126305, 0.256018, 0.35991, 0.0643826, 0.20865, 0.0916291", \
            "0.481384, 0.138774, 0.198029, 0.169722, 0.247277, 0.244844, 0.273473", \
            "0.315053, 0.176461, 0.166812, 0.138121, 0.276338, 0.254623, 0.30714", \
            "0.202754, 0.0189171, 0.146382, 0.175119, 0.291916, 0.232744, 0.330944", \
            "0.201977, 0.12481, 0.0287814, 0.172411, 0.130381, 0.247765, 0.326546", \
            "0.247869, 0.23275, 0.234774, 0.203706, 0.249168, 0.244241, 0.366956", \
            "0.342872, 0.348979, 0.338264, 0.337311, 0.338215, 0.328468, 0.341614" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.126484, -0.0965464, 0.62593, 0.505508, 0.551249, 0.529397, 0.53657", \
            "0.455827, 0.353873, -0.0954272, -0.0663571, -0.0945844, -0.0687025, -0.0802203", \
            "0.0675394, 0.318036, 0.238684, 0.271193, 0.233493, 0.229961, 0.257329", \
            "0.169302, 0.14696, 0.174827, 0.18722, 0.140374, 0.169597, 0.154741", \
            "0.186124, 0.197881, 0.188387, 0.189622, 0.190786, 0.191008, 0.186673", \
            "0.240712, 0.242497, 0.247151, 0.246876, 0.240226, 0.239968, 0.239692", \
            "0.342652, 0.348339, 0.355315, 0.360657, 0.354968, 0.353957, 0.352735" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00503456;
      rise_capacitance : 0.00417495;
      fall_capacitance : 0.00589418;
    }
    pin (SET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0051405;
      rise_capacitance : 0.00425761;
      fall_capacitance : 0.00602339;
    }
    latch (IQ,IQN) {
      data_in : "0";
      enable : "0";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : H;
    }
  }
}

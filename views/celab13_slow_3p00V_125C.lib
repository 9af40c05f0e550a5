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
    cell_leakage_power : 147.256;
    leakage_power () {
      value : 40.8185;
      when : "!RESET_B&!SET_B&Q&Q_N";
    }
    leakage_power () {
      value : 168.228;
      when : "!RESET_B&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 168.224;
      when : "RESET_B&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 179.506;
      when : "RESET_B&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 179.501;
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
            "0.102376, 0.304967, 0.438157, 0.65404, 1.02159, 1.63059, 2.64586", \
            "0.124232, 0.325012, 0.461114, 0.677618, 1.04521, 1.65463, 2.67033", \
            "0.151571, 0.350723, 0.48134, 0.70259, 1.06836, 1.6786, 2.69437", \
            "0.191734, 0.395736, 0.531283, 0.749791, 1.11731, 1.7284, 2.74342", \
            "0.239947, 0.504108, 0.635316, 0.853351, 1.21965, 1.82887, 2.84404", \
            "0.321128, 0.657159, 0.830415, 1.06866, 1.4323, 2.03792, 3.05001", \
            "0.429606, 0.87686, 1.09749, 1.41165, 1.84895, 2.46492, 3.47103" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.120757, 0.386931, 0.54889, 0.800619, 1.19457, 1.83922, 2.89771", \
            "0.123216, 0.390041, 0.549564, 0.796911, 1.19417, 1.83849, 2.8995", \
            "0.153557, 0.390656, 0.551388, 0.80148, 1.1923, 1.83909, 2.89797", \
            "0.213951, 0.402763, 0.549232, 0.801973, 1.19334, 1.83432, 2.89955", \
            "0.297386, 0.462211, 0.595331, 0.808114, 1.19413, 1.83764, 2.89952", \
            "0.40149, 0.585585, 0.690362, 0.899521, 1.22946, 1.83893, 2.89688", \
            "0.514283, 0.780642, 0.925788, 1.1238, 1.42747, 1.9529, 2.91414" \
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
            "0.264095, 0.50591, 0.66605, 0.933245, 1.37782, 2.11854, 3.35337", \
            "0.278985, 0.525717, 0.685027, 0.952523, 1.39794, 2.13856, 3.37326", \
            "0.302079, 0.539481, 0.703535, 0.968533, 1.41468, 2.15521, 3.3903", \
            "0.340875, 0.579331, 0.742316, 1.01002, 1.45527, 2.19726, 3.43233", \
            "0.4035, 0.642105, 0.803974, 1.0715, 1.51553, 2.2555, 3.49007", \
            "0.493939, 0.731879, 0.891226, 1.15471, 1.60041, 2.34073, 3.5755", \
            "0.600681, 0.85554, 1.01369, 1.2796, 1.72358, 2.46468, 3.69927" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157165, 0.469776, 0.680823, 1.05266, 1.66464, 2.68993, 4.40054", \
            "0.146946, 0.473112, 0.68029, 1.05314, 1.66457, 2.68954, 4.40026", \
            "0.152372, 0.472983, 0.689493, 1.04694, 1.66256, 2.69085, 4.40083", \
            "0.15566, 0.470766, 0.683837, 1.05348, 1.66612, 2.68813, 4.39929", \
            "0.230558, 0.48673, 0.682768, 1.05157, 1.66401, 2.69013, 4.40061", \
            "0.241416, 0.484838, 0.692246, 1.04746, 1.66368, 2.69091, 4.40082", \
            "0.265432, 0.498294, 0.700183, 1.05811, 1.66792, 2.6899, 4.40046" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192301, -0.0178317, 0.0142473, 0.189411, -0.00618556, 0.161367, 0.0899045", \
            "0.343098, 0.218644, 0.147947, 0.0752524, 0.15464, 0.169742, 0.189525", \
            "0.161989, 0.0432871, 0.130753, 0.143517, 0.173015, 0.176864, 0.190333", \
            "0.0266508, 0.120881, 0.0867705, 0.185192, 0.174613, 0.162815, 0.2015", \
            "0.136929, 0.170784, 0.18273, 0.0957144, 0.139774, 0.219546, 0.190494", \
            "0.157962, 0.150223, 0.140423, 0.146889, 0.171467, 0.19889, 0.221952", \
            "0.199734, 0.201471, 0.198043, 0.1975, 0.197171, 0.212977, 0.239374" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206755, 0.114592, 0.117929, 0.16124, 0.165663, 0.178449, 0.170717", \
            "0.184371, 0.116097, 0.10633, 0.134045, 0.147802, 0.146493, 0.129367", \
            "0.17751, 0.121974, 0.14714, 0.163806, 0.166135, 0.16298, 0.148939", \
            "0.0916316, 0.146817, 0.153014, 0.127939, 0.144417, 0.139561, 0.128329", \
            "0.127487, 0.127894, 0.131125, 0.131266, 0.129987, 0.129873, 0.115625", \
            "0.158589, 0.15232, 0.152837, 0.153427, 0.15413, 0.153755, 0.141314", \
            "0.199848, 0.204739, 0.204924, 0.204637, 0.204874, 0.204434, 0.195471" \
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
            "0.102077, 0.303752, 0.43829, 0.654747, 1.02077, 1.63014, 2.64526", \
            "0.123835, 0.324326, 0.457091, 0.676594, 1.0449, 1.65344, 2.66972", \
            "0.15126, 0.349815, 0.480702, 0.70199, 1.0694, 1.67802, 2.69373", \
            "0.191413, 0.396813, 0.529965, 0.749694, 1.11786, 1.72654, 2.74336", \
            "0.239718, 0.502388, 0.635387, 0.853739, 1.21987, 1.82861, 2.84351", \
            "0.320913, 0.655397, 0.829086, 1.06815, 1.43189, 2.0374, 3.04949", \
            "0.429595, 0.875409, 1.10055, 1.4106, 1.84797, 2.46436, 3.4705" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122168, 0.385302, 0.547305, 0.795205, 1.19422, 1.83787, 2.89707", \
            "0.123632, 0.390652, 0.550828, 0.801491, 1.19459, 1.83893, 2.8993", \
            "0.153964, 0.396616, 0.551354, 0.801978, 1.19578, 1.83879, 2.89839", \
            "0.214262, 0.397747, 0.549851, 0.802114, 1.19526, 1.83865, 2.89913", \
            "0.297427, 0.465058, 0.592757, 0.811064, 1.19404, 1.83749, 2.89936", \
            "0.40145, 0.592712, 0.694013, 0.89734, 1.23156, 1.8388, 2.89677", \
            "0.514876, 0.778295, 0.916898, 1.12427, 1.42553, 1.95135, 2.9136" \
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
            "0.262962, 0.506671, 0.667119, 0.933829, 1.37817, 2.11893, 3.35366", \
            "0.27956, 0.526372, 0.685883, 0.953869, 1.39834, 2.13906, 3.37372", \
            "0.302524, 0.539621, 0.704208, 0.969223, 1.41535, 2.15586, 3.39096", \
            "0.340727, 0.579888, 0.742912, 1.01058, 1.45585, 2.19782, 3.43288", \
            "0.40193, 0.642461, 0.80434, 1.07187, 1.51593, 2.25594, 3.49045", \
            "0.491923, 0.732221, 0.891557, 1.15509, 1.60081, 2.34113, 3.57591", \
            "0.59742, 0.8558, 1.01391, 1.27985, 1.72386, 2.46498, 3.69959" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.149495, 0.469629, 0.682701, 1.05327, 1.66549, 2.68979, 4.40056", \
            "0.147075, 0.473171, 0.679916, 1.0531, 1.66547, 2.68945, 4.40028", \
            "0.152623, 0.472889, 0.689632, 1.04701, 1.66265, 2.69099, 4.40097", \
            "0.156613, 0.470789, 0.684126, 1.05361, 1.66626, 2.68832, 4.39941", \
            "0.237882, 0.486811, 0.682807, 1.05176, 1.66419, 2.69025, 4.40074", \
            "0.236641, 0.484965, 0.692429, 1.04758, 1.66381, 2.69105, 4.40096", \
            "0.266922, 0.498383, 0.70023, 1.05827, 1.66811, 2.69005, 4.4006" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.198317, -0.0136012, 0.0265238, -0.0618099, 0.227758, 0.312404, 0.0741905", \
            "0.332813, 0.207972, 0.137642, 0.155263, 0.141674, 0.161976, 0.187087", \
            "0.0425134, 0.0372756, 0.129675, 0.155879, 0.151628, 0.164986, 0.191404", \
            "0.0339935, 0.1406, 0.102498, 0.177714, 0.175249, 0.156341, 0.202705", \
            "0.135311, 0.158894, 0.180492, 0.0977267, 0.138551, 0.217389, 0.188619", \
            "0.156376, 0.147145, 0.13951, 0.14405, 0.170263, 0.197114, 0.219273", \
            "0.198082, 0.199559, 0.196277, 0.195652, 0.194883, 0.210865, 0.238132" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.197476, 0.117535, 0.113094, 0.150184, 0.150022, 0.161204, 0.15204", \
            "0.191359, 0.110736, 0.105628, 0.150551, 0.133334, 0.13307, 0.115502", \
            "0.180145, 0.131722, 0.152699, 0.167718, 0.169965, 0.166865, 0.152581", \
            "0.0876405, 0.149448, 0.155332, 0.13096, 0.147485, 0.142836, 0.131443", \
            "0.128752, 0.129568, 0.132783, 0.132927, 0.131676, 0.131554, 0.117069", \
            "0.158962, 0.154072, 0.154585, 0.155173, 0.155881, 0.155474, 0.142819", \
            "0.200604, 0.206509, 0.206684, 0.206395, 0.206634, 0.206184, 0.197051" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00484314;
      rise_capacitance : 0.00403951;
      fall_capacitance : 0.00564676;
    }
    pin (SET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00490928;
      rise_capacitance : 0.0040824;
      fall_capacitance : 0.00573615;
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

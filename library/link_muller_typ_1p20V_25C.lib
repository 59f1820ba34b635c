library (link_muller_typ_1p20V_25C) {
  comment : "link-muller: asynchronous cells for IHP SG13G2, characterised with ngspice on Magic-extracted netlists";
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
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (link_muller_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : link_muller_typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (lm_c2_1) {
    area : 14.515;
    cell_footprint : "lm_c2";
    cell_leakage_power : 457.31;
    leakage_power () {
      value : 157.76;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 142.74;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 598.53;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 1595.8;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 168.34;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 80.664;
      when : "A&B&Y";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L,\
               L H : - : N,\
               H L : - : N,\
               H H : - : H";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (Y) {
      direction : "output";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13583, 0.21283, 0.26031, 0.33751, 0.46592, 0.67938, 1.0348", \
            "0.17063, 0.24727, 0.2949, 0.37229, 0.50084, 0.71437, 1.0698", \
            "0.19963, 0.27684, 0.32433, 0.4018, 0.53041, 0.744, 1.0995", \
            "0.24523, 0.32375, 0.37126, 0.44881, 0.57742, 0.79121, 1.1467", \
            "0.31069, 0.39393, 0.44152, 0.51938, 0.64818, 0.86206, 1.2175", \
            "0.40517, 0.49555, 0.54355, 0.62056, 0.7493, 0.96422, 1.3195", \
            "0.53381, 0.6406, 0.69129, 0.76804, 0.89689, 1.1114, 1.4658" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039831, 0.13023, 0.19618, 0.30639, 0.49166, 0.8008, 1.3162", \
            "0.041407, 0.13067, 0.1964, 0.30639, 0.49162, 0.80073, 1.3161", \
            "0.045858, 0.132, 0.19708, 0.30688, 0.49182, 0.80084, 1.3161", \
            "0.05253, 0.13494, 0.19871, 0.30806, 0.49287, 0.80136, 1.3163", \
            "0.058582, 0.13896, 0.2023, 0.31006, 0.49474, 0.80262, 1.3172", \
            "0.079955, 0.14902, 0.20747, 0.31749, 0.49863, 0.80837, 1.3202", \
            "0.096677, 0.16827, 0.22225, 0.32078, 0.50809, 0.81732, 1.3259" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14739, 0.21906, 0.25997, 0.32535, 0.43331, 0.61231, 0.9101", \
            "0.17482, 0.24636, 0.2874, 0.35288, 0.46089, 0.63991, 0.93768", \
            "0.20046, 0.27243, 0.31365, 0.37924, 0.48737, 0.6665, 0.9643", \
            "0.24163, 0.31484, 0.35668, 0.42289, 0.53114, 0.71034, 1.0083", \
            "0.3, 0.37642, 0.41893, 0.48517, 0.5936, 0.77336, 1.0714", \
            "0.37725, 0.46071, 0.50344, 0.5701, 0.67763, 0.85679, 1.1559", \
            "0.46771, 0.56809, 0.61356, 0.68301, 0.7916, 0.97425, 1.2737" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041892, 0.1125, 0.16299, 0.24804, 0.39224, 0.6339, 1.0373", \
            "0.042916, 0.11296, 0.16328, 0.2481, 0.39224, 0.63384, 1.0372", \
            "0.046976, 0.11461, 0.16431, 0.24845, 0.39253, 0.63404, 1.0373", \
            "0.052306, 0.11718, 0.16707, 0.25087, 0.39354, 0.63475, 1.0377", \
            "0.058444, 0.1225, 0.17062, 0.25397, 0.39663, 0.63626, 1.0393", \
            "0.078567, 0.13189, 0.17885, 0.25916, 0.40111, 0.64089, 1.0438", \
            "0.091199, 0.1513, 0.19375, 0.27053, 0.40819, 0.64512, 1.0476" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0088479, 0.0098106, 0.0099605, 0.010035, 0.010061, 0.010055, 0.010019", \
            "0.0081329, 0.0090438, 0.0092578, 0.0094044, 0.009486, 0.0095148, 0.0095016", \
            "0.008229, 0.0087967, 0.0090215, 0.0091894, 0.0093216, 0.0093888, 0.0094032", \
            "0.0077878, 0.0085328, 0.0086765, 0.0088602, 0.0090432, 0.0091644, 0.0092388", \
            "0.007574, 0.008328, 0.0079907, 0.0086981, 0.0090552, 0.009192, 0.0093168", \
            "0.0087864, 0.0091784, 0.0089815, 0.0090145, 0.0093924, 0.0098976, 0.010108", \
            "0.011158, 0.011224, 0.010884, 0.011047, 0.011358, 0.011172, 0.011194" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016767, 0.017691, 0.017806, 0.017873, 0.017919, 0.017959, 0.017995", \
            "0.016279, 0.017098, 0.017256, 0.017362, 0.017439, 0.0175, 0.017546", \
            "0.016295, 0.016892, 0.017081, 0.017214, 0.017325, 0.017414, 0.017477", \
            "0.016037, 0.016695, 0.016894, 0.017075, 0.01723, 0.01736, 0.017455", \
            "0.016187, 0.016836, 0.017035, 0.017254, 0.017447, 0.017599, 0.01775", \
            "0.017228, 0.01768, 0.017852, 0.018043, 0.018285, 0.018481, 0.018662", \
            "0.020157, 0.019872, 0.020047, 0.020279, 0.020619, 0.020888, 0.021117" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13382, 0.21064, 0.25809, 0.3353, 0.46375, 0.67724, 1.0326", \
            "0.16495, 0.24175, 0.28932, 0.36669, 0.49524, 0.70879, 1.0642", \
            "0.1911, 0.26836, 0.31598, 0.39335, 0.522, 0.73563, 1.0911", \
            "0.23402, 0.31202, 0.35958, 0.43718, 0.56584, 0.77949, 1.1351", \
            "0.29805, 0.37937, 0.42782, 0.50541, 0.63387, 0.84791, 1.2033", \
            "0.38676, 0.47793, 0.52655, 0.6048, 0.73304, 0.94787, 1.3032", \
            "0.51332, 0.62037, 0.67112, 0.74954, 0.87774, 1.0961, 1.4485" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039794, 0.13019, 0.19614, 0.30634, 0.49163, 0.80077, 1.3162", \
            "0.041391, 0.13045, 0.19631, 0.30639, 0.4916, 0.80068, 1.3161", \
            "0.045779, 0.13158, 0.19677, 0.3066, 0.49181, 0.80078, 1.3161", \
            "0.05255, 0.13512, 0.19849, 0.30762, 0.49224, 0.80118, 1.3164", \
            "0.06067, 0.13814, 0.20157, 0.311, 0.49407, 0.80259, 1.3173", \
            "0.069858, 0.14692, 0.20789, 0.31544, 0.49847, 0.80715, 1.3203", \
            "0.091789, 0.16327, 0.21885, 0.32401, 0.50611, 0.81603, 1.3253" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14556, 0.217, 0.2579, 0.32328, 0.43125, 0.61024, 0.90801", \
            "0.17082, 0.24237, 0.28335, 0.34882, 0.45682, 0.63584, 0.93359", \
            "0.19253, 0.26441, 0.30555, 0.37111, 0.4792, 0.6583, 0.95608", \
            "0.22678, 0.30102, 0.34298, 0.40878, 0.51697, 0.69618, 0.99402", \
            "0.27818, 0.35584, 0.39878, 0.46517, 0.5741, 0.753, 1.0509", \
            "0.34593, 0.4318, 0.4755, 0.54285, 0.65143, 0.83155, 1.1293", \
            "0.42861, 0.53091, 0.57761, 0.64802, 0.75913, 0.93958, 1.2335" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041857, 0.11246, 0.16294, 0.24799, 0.39218, 0.63385, 1.0372", \
            "0.042899, 0.11282, 0.16313, 0.2481, 0.39218, 0.6338, 1.0372", \
            "0.044788, 0.11422, 0.16407, 0.24839, 0.39247, 0.63396, 1.0372", \
            "0.047388, 0.11643, 0.16633, 0.2498, 0.39346, 0.6344, 1.0376", \
            "0.056411, 0.12106, 0.16965, 0.25375, 0.39594, 0.63635, 1.0391", \
            "0.069628, 0.13063, 0.17798, 0.25913, 0.40035, 0.64015, 1.0413", \
            "0.084025, 0.14768, 0.19145, 0.27278, 0.40818, 0.6459, 1.046" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.007632, 0.0085632, 0.0087096, 0.0087926, 0.0088332, 0.0088404, 0.0088116", \
            "0.0070618, 0.0079714, 0.0081754, 0.0083148, 0.0083964, 0.0084324, 0.0084252", \
            "0.0072561, 0.0078059, 0.008021, 0.0081826, 0.0083076, 0.008376, 0.0083892", \
            "0.006966, 0.0075844, 0.0077168, 0.0078886, 0.008058, 0.0081828, 0.0082632", \
            "0.0067497, 0.0073494, 0.0072524, 0.0076934, 0.0080844, 0.0081996, 0.008316", \
            "0.0072913, 0.0078644, 0.0078054, 0.0077657, 0.0079428, 0.008658, 0.0088836", \
            "0.0096437, 0.0097831, 0.0094658, 0.0095504, 0.010104, 0.0095928, 0.0097656" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01775, 0.018637, 0.018757, 0.018838, 0.0189, 0.018953, 0.018998", \
            "0.017476, 0.018313, 0.018466, 0.018572, 0.018654, 0.018723, 0.018775", \
            "0.017475, 0.018162, 0.018352, 0.018477, 0.018586, 0.018678, 0.018744", \
            "0.01713, 0.017972, 0.018148, 0.018339, 0.018489, 0.018618, 0.018714", \
            "0.017067, 0.017985, 0.018184, 0.018389, 0.018596, 0.018753, 0.018904", \
            "0.0177, 0.018544, 0.018732, 0.018925, 0.019158, 0.019407, 0.019593", \
            "0.020016, 0.020356, 0.02057, 0.0208, 0.021058, 0.021374, 0.021606" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005717;
      rise_capacitance : 0.0057027;
      fall_capacitance : 0.0057313;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0058505;
      rise_capacitance : 0.0058565;
      fall_capacitance : 0.0058445;
    }
  }
}

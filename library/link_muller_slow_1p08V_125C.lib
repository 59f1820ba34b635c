library (link_muller_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (link_muller_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : link_muller_slow_1p08V_125C;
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
    cell_leakage_power : 1003.3;
    leakage_power () {
      value : 513.86;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 603.1;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 1441.4;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 2108.1;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 833.35;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 519.92;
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
            "0.21703, 0.33729, 0.41152, 0.53234, 0.73338, 1.0676, 1.6241", \
            "0.25484, 0.37453, 0.44892, 0.56995, 0.77111, 1.1054, 1.6619", \
            "0.28944, 0.40937, 0.48384, 0.60502, 0.80632, 1.1407, 1.6972", \
            "0.34815, 0.46966, 0.54403, 0.66541, 0.86685, 1.2014, 1.758", \
            "0.4426, 0.56548, 0.64015, 0.76144, 0.96338, 1.2981, 1.855", \
            "0.57594, 0.70942, 0.78385, 0.9059, 1.1062, 1.4416, 1.9982", \
            "0.75073, 0.91328, 0.98889, 1.1106, 1.3108, 1.646, 2.2027" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.062552, 0.20238, 0.30429, 0.47458, 0.76085, 1.2385, 2.0347", \
            "0.063487, 0.2025, 0.30427, 0.47446, 0.76073, 1.2384, 2.0347", \
            "0.066374, 0.2033, 0.3046, 0.47472, 0.76081, 1.2383, 2.0346", \
            "0.075347, 0.20663, 0.30609, 0.47553, 0.76144, 1.2385, 2.0347", \
            "0.091156, 0.21182, 0.31143, 0.47911, 0.76321, 1.2403, 2.0354", \
            "0.11128, 0.22327, 0.32045, 0.48564, 0.77031, 1.2447, 2.0385", \
            "0.1253, 0.24253, 0.33396, 0.49185, 0.77424, 1.254, 2.0486" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22842, 0.34476, 0.41253, 0.52158, 0.70219, 1.002, 1.5011", \
            "0.25734, 0.37331, 0.44119, 0.55032, 0.73098, 1.0308, 1.5299", \
            "0.28675, 0.40286, 0.47088, 0.58017, 0.76094, 1.0608, 1.5599", \
            "0.3394, 0.45699, 0.52524, 0.63471, 0.81572, 1.1159, 1.615", \
            "0.42057, 0.54142, 0.61098, 0.72176, 0.90346, 1.2037, 1.7029", \
            "0.5349, 0.66173, 0.73192, 0.84352, 1.0254, 1.3271, 1.8267", \
            "0.67521, 0.82059, 0.89185, 1.0038, 1.1829, 1.4865, 1.9828" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.066139, 0.18373, 0.26818, 0.41021, 0.65045, 1.0525, 1.7231", \
            "0.06673, 0.18392, 0.26816, 0.41011, 0.65032, 1.0523, 1.723", \
            "0.067774, 0.1845, 0.26862, 0.41039, 0.65046, 1.0523, 1.7229", \
            "0.073094, 0.18725, 0.27072, 0.41165, 0.65092, 1.0527, 1.7231", \
            "0.085278, 0.19324, 0.275, 0.41536, 0.65353, 1.0542, 1.7241", \
            "0.10642, 0.20289, 0.28318, 0.4212, 0.65916, 1.0576, 1.7282", \
            "0.13084, 0.22448, 0.29798, 0.43109, 0.66671, 1.0661, 1.7327" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0071694, 0.0079028, 0.0080049, 0.0080511, 0.0080557, 0.0080158, 0.007925", \
            "0.0067964, 0.0074968, 0.0076345, 0.0077183, 0.0077501, 0.0077317, 0.0076561", \
            "0.0065315, 0.0071816, 0.0073457, 0.0074624, 0.0075254, 0.0075352, 0.0074812", \
            "0.0067082, 0.0069894, 0.0071298, 0.0072769, 0.0073807, 0.007439, 0.0074282", \
            "0.0065558, 0.0066217, 0.0070111, 0.0070672, 0.0072209, 0.0073267, 0.0074088", \
            "0.0065091, 0.0068103, 0.0068495, 0.0066064, 0.0073472, 0.0074034, 0.0075114", \
            "0.0068853, 0.0074283, 0.0074985, 0.007123, 0.00756, 0.0075233, 0.0082339" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01328, 0.013984, 0.014065, 0.014114, 0.014151, 0.014184, 0.014214", \
            "0.01296, 0.013631, 0.013735, 0.013805, 0.013858, 0.013898, 0.013928", \
            "0.012823, 0.013432, 0.013558, 0.013652, 0.013725, 0.01378, 0.013816", \
            "0.012599, 0.013234, 0.013403, 0.013526, 0.013634, 0.013719, 0.013773", \
            "0.012422, 0.013142, 0.013287, 0.013436, 0.013601, 0.013726, 0.013813", \
            "0.01263, 0.013271, 0.013423, 0.013589, 0.013776, 0.013927, 0.014064", \
            "0.013289, 0.013926, 0.014056, 0.014207, 0.01439, 0.014598, 0.014757" \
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
            "0.21513, 0.33511, 0.4093, 0.53015, 0.73124, 1.0655, 1.622", \
            "0.25108, 0.37075, 0.4451, 0.56607, 0.76724, 1.1015, 1.658", \
            "0.28295, 0.40314, 0.47756, 0.59869, 0.79998, 1.1344, 1.6909", \
            "0.33846, 0.46002, 0.53459, 0.65575, 0.85727, 1.1918, 1.7485", \
            "0.42958, 0.55271, 0.62787, 0.74932, 0.95046, 1.2852, 1.8419", \
            "0.5629, 0.695, 0.77096, 0.89348, 1.0937, 1.429, 1.9854", \
            "0.74214, 0.9027, 0.97946, 1.101, 1.302, 1.6394, 2.1945" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.062501, 0.20233, 0.30424, 0.47452, 0.7608, 1.2384, 2.0347", \
            "0.06319, 0.20246, 0.30419, 0.47442, 0.76065, 1.2383, 2.0346", \
            "0.066178, 0.20297, 0.3046, 0.47457, 0.76069, 1.2383, 2.0346", \
            "0.07456, 0.20545, 0.30599, 0.47535, 0.76126, 1.2386, 2.0347", \
            "0.084624, 0.21167, 0.31171, 0.47851, 0.76266, 1.2397, 2.0351", \
            "0.1044, 0.21888, 0.31643, 0.48446, 0.76889, 1.2436, 2.0376", \
            "0.11116, 0.23749, 0.32811, 0.49038, 0.77881, 1.253, 2.0475" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22549, 0.34144, 0.4092, 0.51826, 0.69889, 0.99872, 1.4978", \
            "0.25511, 0.37097, 0.43882, 0.54795, 0.7286, 1.0284, 1.5274", \
            "0.28131, 0.39744, 0.46539, 0.57463, 0.75537, 1.0553, 1.5543", \
            "0.32779, 0.44517, 0.51336, 0.62284, 0.80371, 1.1038, 1.6028", \
            "0.40138, 0.52181, 0.59136, 0.70178, 0.88306, 1.1831, 1.6823", \
            "0.50159, 0.63484, 0.70491, 0.81713, 0.99877, 1.2995, 1.7986", \
            "0.63171, 0.78571, 0.85852, 0.97192, 1.1538, 1.4555, 1.955" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.066082, 0.18367, 0.26811, 0.41012, 0.65037, 1.0524, 1.7231", \
            "0.066627, 0.18379, 0.26812, 0.41004, 0.65026, 1.0522, 1.7229", \
            "0.068232, 0.18437, 0.26853, 0.41026, 0.65034, 1.0523, 1.7229", \
            "0.071341, 0.18564, 0.27044, 0.41129, 0.65093, 1.0526, 1.7231", \
            "0.081892, 0.19205, 0.27364, 0.41417, 0.65298, 1.0538, 1.7239", \
            "0.096149, 0.20247, 0.28205, 0.41867, 0.65858, 1.057, 1.7268", \
            "0.12248, 0.22251, 0.29648, 0.43055, 0.66612, 1.0656, 1.7314" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0062729, 0.0069838, 0.0070853, 0.0071386, 0.0071528, 0.0071194, 0.0070308", \
            "0.0059433, 0.0066479, 0.0067791, 0.006861, 0.006898, 0.006885, 0.0068116", \
            "0.0057739, 0.0063995, 0.0065558, 0.0066665, 0.0067284, 0.0067403, 0.0066874", \
            "0.0058781, 0.0062535, 0.006405, 0.006551, 0.006655, 0.0067122, 0.0067014", \
            "0.0058055, 0.0058631, 0.0063087, 0.0063253, 0.0064476, 0.0065426, 0.0066064", \
            "0.0056973, 0.005897, 0.0060609, 0.0058218, 0.0065297, 0.0065858, 0.0066884", \
            "0.0057247, 0.0063813, 0.0064846, 0.0061942, 0.0065286, 0.0066571, 0.0072392" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014011, 0.014685, 0.014771, 0.014832, 0.014882, 0.014924, 0.014962", \
            "0.013826, 0.014496, 0.014598, 0.014673, 0.014734, 0.014782, 0.014818", \
            "0.013766, 0.014382, 0.014503, 0.014596, 0.014673, 0.014733, 0.014772", \
            "0.013436, 0.014223, 0.014382, 0.014501, 0.014606, 0.014692, 0.014747", \
            "0.013409, 0.014108, 0.014259, 0.014399, 0.014553, 0.014676, 0.014764", \
            "0.013617, 0.014116, 0.014271, 0.014447, 0.01464, 0.014798, 0.014935", \
            "0.014039, 0.014547, 0.014715, 0.014878, 0.015076, 0.015301, 0.015486" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0054567;
      rise_capacitance : 0.0054455;
      fall_capacitance : 0.0054678;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0055921;
      rise_capacitance : 0.0056041;
      fall_capacitance : 0.0055802;
    }
  }
}

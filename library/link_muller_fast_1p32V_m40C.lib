library (link_muller_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (link_muller_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : link_muller_fast_1p32V_m40C;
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
    cell_leakage_power : 569.19;
    leakage_power () {
      value : 386.97;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 293.21;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 626.37;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 1662.4;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 289.93;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 156.26;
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
            "0.094248, 0.14471, 0.17511, 0.22427, 0.30586, 0.44137, 0.6669", \
            "0.12379, 0.17434, 0.2048, 0.25409, 0.33578, 0.47135, 0.69691", \
            "0.14586, 0.19687, 0.22734, 0.27677, 0.3585, 0.49416, 0.71978", \
            "0.17882, 0.23169, 0.2622, 0.31169, 0.39355, 0.5293, 0.75494", \
            "0.22592, 0.284, 0.31507, 0.36399, 0.44653, 0.58163, 0.80773", \
            "0.29471, 0.35959, 0.39165, 0.4407, 0.52313, 0.6584, 0.88552", \
            "0.38184, 0.47046, 0.5052, 0.55687, 0.63958, 0.7761, 1.0051" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027475, 0.084735, 0.12669, 0.19706, 0.31565, 0.51371, 0.84396", \
            "0.030209, 0.08564, 0.12712, 0.19728, 0.31571, 0.51371, 0.84391", \
            "0.034131, 0.087104, 0.12832, 0.19796, 0.31615, 0.51395, 0.84405", \
            "0.040252, 0.089197, 0.13088, 0.19957, 0.31689, 0.5148, 0.84445", \
            "0.047298, 0.093553, 0.13407, 0.20221, 0.31877, 0.51668, 0.84597", \
            "0.057418, 0.10241, 0.13988, 0.2068, 0.32191, 0.51815, 0.84745", \
            "0.077558, 0.11623, 0.15102, 0.21264, 0.32592, 0.52422, 0.855" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.096372, 0.14411, 0.17139, 0.21494, 0.28683, 0.40602, 0.60427", \
            "0.12075, 0.16867, 0.19609, 0.23977, 0.31175, 0.43099, 0.62926", \
            "0.14006, 0.18902, 0.21663, 0.26043, 0.33255, 0.45185, 0.65016", \
            "0.16867, 0.21916, 0.24708, 0.29129, 0.36341, 0.48296, 0.68138", \
            "0.20733, 0.26147, 0.29002, 0.33429, 0.40668, 0.52642, 0.72469", \
            "0.25671, 0.31834, 0.34808, 0.39359, 0.46733, 0.58666, 0.78531", \
            "0.31879, 0.38893, 0.42049, 0.4671, 0.54058, 0.66159, 0.8595" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027959, 0.075965, 0.11045, 0.16856, 0.26712, 0.43232, 0.70809", \
            "0.030174, 0.077005, 0.11091, 0.16879, 0.26724, 0.43234, 0.70806", \
            "0.032776, 0.07854, 0.11241, 0.16957, 0.26771, 0.43265, 0.70825", \
            "0.037659, 0.081293, 0.11451, 0.17155, 0.2688, 0.43395, 0.70881", \
            "0.047209, 0.086083, 0.11805, 0.17516, 0.27109, 0.43624, 0.71017", \
            "0.054352, 0.094479, 0.12543, 0.18051, 0.27469, 0.44012, 0.71562", \
            "0.06333, 0.10787, 0.13551, 0.18786, 0.2822, 0.44225, 0.71759" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010742, 0.01191, 0.012121, 0.012241, 0.012296, 0.012312, 0.012292", \
            "0.0098365, 0.01091, 0.011202, 0.011418, 0.01157, 0.011648, 0.011669", \
            "0.0095037, 0.010589, 0.010828, 0.011117, 0.011314, 0.011443, 0.011516", \
            "0.010048, 0.010334, 0.010596, 0.011316, 0.011467, 0.011632, 0.011766", \
            "0.011711, 0.011646, 0.011698, 0.011997, 0.012153, 0.01287, 0.013011", \
            "0.015341, 0.014443, 0.014667, 0.014986, 0.014641, 0.014835, 0.015565", \
            "0.021725, 0.021349, 0.021744, 0.021995, 0.021352, 0.021835, 0.021647" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209, 0.02204, 0.022209, 0.022312, 0.022378, 0.022433, 0.022483", \
            "0.020329, 0.021295, 0.021511, 0.021682, 0.021806, 0.021904, 0.021983", \
            "0.020482, 0.021131, 0.021377, 0.021599, 0.021767, 0.021902, 0.022013", \
            "0.020994, 0.021464, 0.021747, 0.022005, 0.022182, 0.022376, 0.022535", \
            "0.022776, 0.022883, 0.023114, 0.0234, 0.023656, 0.023862, 0.024082", \
            "0.026761, 0.026354, 0.0266, 0.026962, 0.027222, 0.027454, 0.027718", \
            "0.033251, 0.033248, 0.033368, 0.033551, 0.033797, 0.034162, 0.034569" \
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
            "0.09192, 0.14228, 0.17265, 0.22182, 0.30343, 0.43897, 0.66451", \
            "0.11666, 0.16718, 0.19761, 0.24688, 0.32859, 0.46418, 0.68976", \
            "0.13573, 0.1867, 0.21727, 0.26656, 0.34828, 0.48391, 0.70953", \
            "0.16451, 0.21743, 0.24829, 0.29753, 0.37958, 0.5152, 0.74088", \
            "0.20755, 0.26405, 0.29529, 0.34468, 0.42669, 0.56246, 0.78852", \
            "0.26717, 0.3329, 0.36557, 0.41505, 0.49783, 0.63407, 0.86028", \
            "0.35674, 0.43325, 0.46823, 0.52053, 0.60375, 0.74266, 0.9698" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027448, 0.084717, 0.12666, 0.19703, 0.31562, 0.51369, 0.84395", \
            "0.030294, 0.085583, 0.12707, 0.19723, 0.31568, 0.51367, 0.8439", \
            "0.032196, 0.086987, 0.12799, 0.19772, 0.316, 0.51383, 0.84397", \
            "0.035363, 0.089183, 0.12978, 0.1997, 0.31714, 0.51432, 0.84445", \
            "0.044122, 0.093457, 0.13262, 0.20314, 0.31954, 0.51687, 0.84522", \
            "0.051209, 0.10162, 0.13828, 0.20515, 0.32146, 0.52169, 0.849", \
            "0.060204, 0.11245, 0.14939, 0.21191, 0.32604, 0.52558, 0.85286" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.095006, 0.14262, 0.16989, 0.21345, 0.28535, 0.40454, 0.60278", \
            "0.11509, 0.16302, 0.19042, 0.23406, 0.30603, 0.42527, 0.62352", \
            "0.13057, 0.17939, 0.20702, 0.25075, 0.32277, 0.44205, 0.64037", \
            "0.15417, 0.20433, 0.2324, 0.27642, 0.34861, 0.46804, 0.66635", \
            "0.18619, 0.24005, 0.26876, 0.3132, 0.3863, 0.50502, 0.70348", \
            "0.22495, 0.28782, 0.3176, 0.36459, 0.43774, 0.55724, 0.75469", \
            "0.27247, 0.34221, 0.37588, 0.42436, 0.49933, 0.62044, 0.82113" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027949, 0.075951, 0.11042, 0.16853, 0.26709, 0.43229, 0.70806", \
            "0.02969, 0.076994, 0.11097, 0.16882, 0.26722, 0.43235, 0.70805", \
            "0.032947, 0.078422, 0.11206, 0.16957, 0.26768, 0.43258, 0.70816", \
            "0.03669, 0.080354, 0.11421, 0.17139, 0.26832, 0.43322, 0.70877", \
            "0.04324, 0.085048, 0.11809, 0.17389, 0.27142, 0.43464, 0.71048", \
            "0.050899, 0.092212, 0.12523, 0.18033, 0.27486, 0.43961, 0.71575", \
            "0.061565, 0.10522, 0.13648, 0.19003, 0.28329, 0.44437, 0.71666" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0091552, 0.010286, 0.010492, 0.010621, 0.010695, 0.010729, 0.01072", \
            "0.0085829, 0.0096097, 0.0098811, 0.010083, 0.010231, 0.010313, 0.010341", \
            "0.008116, 0.0093852, 0.0095948, 0.0098518, 0.010029, 0.010167, 0.010247", \
            "0.0083763, 0.0090902, 0.0091351, 0.009916, 0.010099, 0.010281, 0.01042", \
            "0.0098132, 0.01018, 0.010034, 0.010442, 0.010576, 0.01131, 0.011475", \
            "0.013372, 0.013064, 0.012995, 0.013328, 0.013266, 0.013391, 0.014005", \
            "0.019255, 0.019116, 0.019428, 0.019692, 0.019623, 0.019652, 0.019721" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022206, 0.02331, 0.023483, 0.0236, 0.023684, 0.023755, 0.023817", \
            "0.021943, 0.022839, 0.023054, 0.023218, 0.023342, 0.023445, 0.023532", \
            "0.021933, 0.022633, 0.02288, 0.023107, 0.023264, 0.023401, 0.023516", \
            "0.022078, 0.022822, 0.02308, 0.023348, 0.023537, 0.023722, 0.023885", \
            "0.023398, 0.023982, 0.024193, 0.024449, 0.024744, 0.024942, 0.025175", \
            "0.027008, 0.02705, 0.027317, 0.027594, 0.027931, 0.028254, 0.028551", \
            "0.033414, 0.033176, 0.033444, 0.033793, 0.034168, 0.03465, 0.035211" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0060025;
      rise_capacitance : 0.0059949;
      fall_capacitance : 0.0060102;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0061276;
      rise_capacitance : 0.0061316;
      fall_capacitance : 0.0061236;
    }
  }
}

/* ------------------------------------------------------------------------
   assuredgates_typ_1p20V_25C.lib   generated Liberty, corner typ; do not edit
   ------------------------------------------------------------------------
   Written by asg char (assuredgates/views/liberty.py) from ngspice runs on
   the netlists that signoff extract writes. Timing and internal power
   tables hold the slowest side state of each arc, so they carry no when.
*/

library (assuredgates_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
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
  default_operating_conditions : assuredgates_typ_1p20V_25C;
  operating_conditions (assuredgates_typ_1p20V_25C) {
    process : 1;
    process_label : "tt";
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (TIMING_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (hai22_1) {
    area : 12.7008;
    cell_leakage_power : 122.353;
    leakage_power () {
      value : 78.6426;
      when : "!A1&!A2&!B1&!B2&Y";
    }
    leakage_power () {
      value : 73.6938;
      when : "!A1&!A2&!B1&B2&Y";
    }
    leakage_power () {
      value : 99.6328;
      when : "!A1&!A2&B1&!B2&Y";
    }
    leakage_power () {
      value : 187.895;
      when : "!A1&!A2&B1&B2&!Y";
    }
    leakage_power () {
      value : 99.6327;
      when : "!A1&A2&!B1&!B2&Y";
    }
    leakage_power () {
      value : 94.6839;
      when : "!A1&A2&!B1&B2&Y";
    }
    leakage_power () {
      value : 120.623;
      when : "!A1&A2&B1&!B2&Y";
    }
    leakage_power () {
      value : 194.223;
      when : "!A1&A2&B1&B2&!Y";
    }
    leakage_power () {
      value : 73.6937;
      when : "A1&!A2&!B1&!B2&Y";
    }
    leakage_power () {
      value : 68.7449;
      when : "A1&!A2&!B1&B2&Y";
    }
    leakage_power () {
      value : 94.6839;
      when : "A1&!A2&B1&!B2&Y";
    }
    leakage_power () {
      value : 194.223;
      when : "A1&!A2&B1&B2&!Y";
    }
    leakage_power () {
      value : 135.766;
      when : "A1&A2&!B1&!B2&!Y";
    }
    leakage_power () {
      value : 159.077;
      when : "A1&A2&!B1&B2&!Y";
    }
    leakage_power () {
      value : 159.078;
      when : "A1&A2&B1&!B2&!Y";
    }
    leakage_power () {
      value : 123.358;
      when : "A1&A2&B1&B2&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!((A1 & A2) | (B1 & B2))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0626169, 0.199149, 0.292887, 0.447718, 0.706769, 1.13826, 1.85755", \
            "0.0905916, 0.22825, 0.321887, 0.476971, 0.73625, 1.16797, 1.8873", \
            "0.111939, 0.25305, 0.347107, 0.502253, 0.761554, 1.1934, 1.9128", \
            "0.140903, 0.301282, 0.395887, 0.551272, 0.810814, 1.24287, 1.96246", \
            "0.175613, 0.385839, 0.491746, 0.649159, 0.909022, 1.34146, 2.06124", \
            "0.214427, 0.504515, 0.641594, 0.83168, 1.10544, 1.5385, 2.25869", \
            "0.263362, 0.661814, 0.848246, 1.09925, 1.44463, 1.92889, 2.65412" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0464996, 0.235682, 0.365954, 0.582461, 0.943477, 1.54635, 2.55067", \
            "0.0484445, 0.236641, 0.366226, 0.582488, 0.943706, 1.5462, 2.55078", \
            "0.0580347, 0.236643, 0.367054, 0.581717, 0.943723, 1.54633, 2.55081", \
            "0.0782373, 0.245721, 0.369405, 0.582292, 0.943773, 1.54637, 2.55072", \
            "0.116575, 0.290873, 0.400604, 0.596812, 0.945291, 1.54613, 2.55081", \
            "0.18487, 0.390111, 0.501612, 0.677237, 0.991314, 1.55776, 2.55076", \
            "0.29204, 0.553589, 0.68696, 0.882884, 1.18138, 1.68258, 2.59894" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0442104, 0.138006, 0.201655, 0.306798, 0.482431, 0.774996, 1.26298", \
            "0.0741468, 0.168474, 0.232404, 0.337543, 0.513287, 0.805788, 1.29382", \
            "0.0977048, 0.199206, 0.263219, 0.368393, 0.544059, 0.836662, 1.32466", \
            "0.131026, 0.261584, 0.325717, 0.430737, 0.606231, 0.898786, 1.38674", \
            "0.176242, 0.360435, 0.445036, 0.557216, 0.732116, 1.02409, 1.51173", \
            "0.236427, 0.495496, 0.616168, 0.774885, 0.983732, 1.27659, 1.76295", \
            "0.3162, 0.674608, 0.846297, 1.07387, 1.37361, 1.76068, 2.26982" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0360692, 0.158631, 0.243344, 0.384018, 0.617583, 1.01223, 1.66153", \
            "0.0432679, 0.158478, 0.243603, 0.383104, 0.616878, 1.0067, 1.66132", \
            "0.0593686, 0.161118, 0.243708, 0.383991, 0.617614, 1.01227, 1.66153", \
            "0.0861082, 0.183793, 0.254976, 0.385249, 0.617617, 1.01224, 1.66154", \
            "0.128019, 0.253588, 0.312986, 0.420412, 0.626658, 1.01223, 1.6613", \
            "0.192746, 0.373462, 0.451293, 0.554945, 0.720052, 1.04548, 1.66333", \
            "0.294567, 0.556717, 0.668385, 0.813461, 1.00404, 1.27835, 1.78503" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0688058, 0.205148, 0.298864, 0.453734, 0.712802, 1.14432, 1.86363", \
            "0.0975667, 0.234533, 0.328455, 0.483339, 0.742443, 1.17404, 1.89338", \
            "0.120412, 0.259683, 0.353707, 0.508652, 0.767809, 1.19961, 1.91892", \
            "0.152457, 0.308546, 0.402782, 0.558052, 0.817426, 1.24931, 1.96872", \
            "0.192402, 0.394997, 0.499576, 0.656373, 0.916115, 1.34819, 2.06778", \
            "0.239348, 0.516829, 0.651931, 0.840353, 1.11291, 1.54572, 2.26558", \
            "0.301275, 0.680626, 0.863288, 1.11136, 1.45429, 1.93687, 2.66148" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0526411, 0.242168, 0.373007, 0.589341, 0.950502, 1.55364, 2.55814", \
            "0.0540185, 0.242931, 0.373905, 0.58892, 0.950631, 1.55365, 2.55815", \
            "0.0625259, 0.243021, 0.373343, 0.589395, 0.950889, 1.55343, 2.55821", \
            "0.0827951, 0.25211, 0.375671, 0.589396, 0.950928, 1.55354, 2.55824", \
            "0.121427, 0.294941, 0.405295, 0.603278, 0.952158, 1.55352, 2.55818", \
            "0.188321, 0.394266, 0.506566, 0.681867, 0.997725, 1.56468, 2.55824", \
            "0.29048, 0.557069, 0.691221, 0.886605, 1.18586, 1.68843, 2.60587" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0479358, 0.141461, 0.205327, 0.310345, 0.485858, 0.778441, 1.26644", \
            "0.0761583, 0.170687, 0.234361, 0.339545, 0.515298, 0.807809, 1.29579", \
            "0.0986203, 0.198657, 0.262815, 0.368046, 0.543705, 0.836299, 1.32437", \
            "0.131911, 0.254385, 0.319517, 0.425035, 0.600973, 0.893621, 1.38175", \
            "0.17759, 0.345352, 0.425846, 0.539074, 0.71551, 1.00844, 1.49674", \
            "0.239087, 0.477126, 0.587423, 0.735221, 0.939974, 1.23784, 1.7266", \
            "0.322741, 0.659576, 0.816775, 1.02397, 1.29916, 1.66889, 2.18515" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0361345, 0.158832, 0.243757, 0.383539, 0.617583, 1.01215, 1.66152", \
            "0.0401403, 0.158966, 0.243303, 0.38397, 0.617449, 1.01231, 1.66146", \
            "0.0510836, 0.160473, 0.243811, 0.383291, 0.617479, 1.00688, 1.66151", \
            "0.0728143, 0.176411, 0.251511, 0.384603, 0.616974, 1.01209, 1.66134", \
            "0.111213, 0.227957, 0.294581, 0.410359, 0.625575, 1.012, 1.66147", \
            "0.172614, 0.325213, 0.400495, 0.51092, 0.694561, 1.04332, 1.664", \
            "0.26592, 0.485175, 0.582282, 0.714836, 0.907658, 1.21295, 1.75754" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0561027, 0.192927, 0.286743, 0.441493, 0.700641, 1.13223, 1.85151", \
            "0.0838437, 0.220582, 0.314776, 0.469683, 0.728882, 1.16061, 1.87991", \
            "0.108095, 0.249089, 0.343119, 0.498088, 0.757255, 1.18901, 1.90834", \
            "0.141112, 0.307177, 0.400861, 0.555559, 0.814579, 1.24622, 1.96556", \
            "0.184306, 0.411586, 0.517965, 0.672416, 0.930624, 1.36164, 2.08071", \
            "0.240441, 0.551741, 0.700416, 0.897873, 1.16582, 1.59504, 2.31252", \
            "0.31324, 0.731694, 0.937, 1.2141, 1.58314, 2.06708, 2.78126" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0525899, 0.242367, 0.372579, 0.589439, 0.950741, 1.55357, 2.55814", \
            "0.0578724, 0.242449, 0.373298, 0.589429, 0.950826, 1.55365, 2.55824", \
            "0.07441, 0.24279, 0.373642, 0.588744, 0.950879, 1.55358, 2.55817", \
            "0.102556, 0.257762, 0.377638, 0.588861, 0.950763, 1.55364, 2.55821", \
            "0.145518, 0.322359, 0.423519, 0.608066, 0.951331, 1.55365, 2.55818", \
            "0.210042, 0.453064, 0.563335, 0.72204, 1.01474, 1.56485, 2.55824", \
            "0.310939, 0.645278, 0.797361, 1.00013, 1.27525, 1.73664, 2.61371" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373605, 0.129664, 0.193789, 0.298785, 0.47425, 0.767097, 1.25488", \
            "0.0634856, 0.158707, 0.222839, 0.328108, 0.503969, 0.796765, 1.28463", \
            "0.0814688, 0.186893, 0.251208, 0.356593, 0.532345, 0.825339, 1.31322", \
            "0.10647, 0.241415, 0.307511, 0.413533, 0.589372, 0.882499, 1.37057", \
            "0.138796, 0.328034, 0.411417, 0.526828, 0.703743, 0.997246, 1.48544", \
            "0.180779, 0.451633, 0.567344, 0.719287, 0.927009, 1.22622, 1.7151", \
            "0.237406, 0.61989, 0.785771, 1.00033, 1.28124, 1.65496, 2.17325" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329507, 0.154349, 0.239193, 0.379249, 0.612356, 1.00167, 1.6506", \
            "0.0401687, 0.154364, 0.23884, 0.378539, 0.611997, 1.00146, 1.65044", \
            "0.0534061, 0.156981, 0.23917, 0.379051, 0.61241, 1.00168, 1.6506", \
            "0.0781408, 0.175502, 0.248726, 0.380878, 0.611886, 1.00148, 1.6506", \
            "0.121434, 0.229938, 0.294129, 0.408478, 0.621378, 1.00167, 1.65062", \
            "0.19101, 0.330722, 0.402649, 0.511926, 0.693039, 1.03385, 1.65354", \
            "0.257254, 0.496674, 0.589437, 0.718966, 0.909439, 1.2057, 1.74819" \
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0501456, 0.187486, 0.281293, 0.43614, 0.695243, 1.12679, 1.84607", \
            "0.0773391, 0.214721, 0.309014, 0.464056, 0.723444, 1.15519, 1.87459", \
            "0.0986571, 0.242979, 0.337023, 0.492219, 0.751478, 1.18347, 1.90292", \
            "0.127384, 0.300402, 0.394381, 0.549287, 0.808558, 1.24044, 1.95995", \
            "0.164696, 0.402478, 0.510813, 0.665626, 0.92414, 1.35547, 2.07479", \
            "0.212496, 0.537763, 0.689376, 0.889494, 1.1589, 1.58837, 2.3062", \
            "0.271861, 0.710226, 0.920029, 1.20088, 1.57328, 2.05979, 2.77438" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0463716, 0.235531, 0.365865, 0.582473, 0.943608, 1.54629, 2.5507", \
            "0.0534166, 0.235356, 0.366418, 0.582452, 0.943565, 1.54621, 2.55076", \
            "0.0708575, 0.236778, 0.366998, 0.581707, 0.943795, 1.54633, 2.55076", \
            "0.098076, 0.253199, 0.371186, 0.581876, 0.943612, 1.54636, 2.55077", \
            "0.139849, 0.318887, 0.418096, 0.602079, 0.944425, 1.5463, 2.5507", \
            "0.204925, 0.44921, 0.560003, 0.717198, 1.00871, 1.55797, 2.55073", \
            "0.310624, 0.642058, 0.793754, 0.996452, 1.27177, 1.73119, 2.60704" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0338822, 0.126769, 0.190822, 0.295818, 0.471372, 0.764194, 1.25197", \
            "0.0607975, 0.157217, 0.221434, 0.326778, 0.502369, 0.795241, 1.2832", \
            "0.078199, 0.187913, 0.25207, 0.357242, 0.533275, 0.826168, 1.31404", \
            "0.102138, 0.24914, 0.314244, 0.419454, 0.595345, 0.888212, 1.37607", \
            "0.133894, 0.341862, 0.430514, 0.545585, 0.720899, 1.01327, 1.50094", \
            "0.174726, 0.467014, 0.59435, 0.758448, 0.971353, 1.26561, 1.75193", \
            "0.227428, 0.631277, 0.811924, 1.04798, 1.35445, 1.74698, 2.25846" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329435, 0.154192, 0.238759, 0.379022, 0.612497, 1.00169, 1.65056", \
            "0.0458521, 0.154263, 0.239052, 0.378955, 0.611879, 1.00143, 1.65059", \
            "0.0641545, 0.157876, 0.238683, 0.379059, 0.612564, 1.00166, 1.65049", \
            "0.0935382, 0.183352, 0.252345, 0.381079, 0.612611, 1.00168, 1.65053", \
            "0.140012, 0.257437, 0.314468, 0.417989, 0.622482, 1.00131, 1.65056", \
            "0.213871, 0.379501, 0.454974, 0.557209, 0.719791, 1.04214, 1.65268", \
            "0.284118, 0.570259, 0.677788, 0.81988, 1.00747, 1.27235, 1.77644" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00994244, 0.0101619, 0.0101957, 0.0102244, 0.0102492, 0.0102711, 0.010291", \
            "0.00970747, 0.0100091, 0.0100832, 0.0101478, 0.0102, 0.0102409, 0.0102732", \
            "0.00966803, 0.00992268, 0.0100058, 0.0100877, 0.0101575, 0.0102128, 0.0102555", \
            "0.00970224, 0.00983971, 0.00991656, 0.0100007, 0.0100879, 0.0101621, 0.0102207", \
            "0.0100131, 0.00991507, 0.00993696, 0.00998003, 0.0100454, 0.0101186, 0.0101858", \
            "0.0113082, 0.0105722, 0.0104268, 0.010314, 0.0102472, 0.0102257, 0.0102373", \
            "0.01505, 0.0129623, 0.0124039, 0.0118786, 0.011414, 0.0110406, 0.0107731" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00101277, 0.00117116, 0.00120018, 0.00122697, 0.00125227, 0.00118299, 0.00120583", \
            "0.000794061, 0.00104503, 0.00110642, 0.00115807, 0.0012018, 0.00123845, 0.00115807", \
            "0.000829702, 0.00100007, 0.0010677, 0.00112681, 0.00117879, 0.00111482, 0.00114708", \
            "0.00109309, 0.00105021, 0.00108058, 0.001123, 0.001169, 0.00110918, 0.00114105", \
            "0.00186917, 0.00142261, 0.00133962, 0.00128881, 0.00126867, 0.00117135, 0.00117797", \
            "0.00374906, 0.00264271, 0.00232223, 0.00202919, 0.0017905, 0.00161958, 0.00140007", \
            "0.00791907, 0.0058664, 0.00512199, 0.00434327, 0.0035954, 0.00277937, 0.00228877" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110575, 0.0112389, 0.0112772, 0.0113144, 0.0113508, 0.0113864, 0.0114211", \
            "0.0109275, 0.0111553, 0.0112114, 0.0112653, 0.0113144, 0.0113587, 0.0113992", \
            "0.0109088, 0.0111146, 0.0111753, 0.0112372, 0.0112942, 0.011345, 0.0113902", \
            "0.0109515, 0.0110804, 0.0111379, 0.0112004, 0.011261, 0.0113215, 0.0113735", \
            "0.0112468, 0.0111894, 0.011203, 0.0112301, 0.0112719, 0.0113206, 0.0113702", \
            "0.0124702, 0.011862, 0.0117218, 0.0116061, 0.0115263, 0.0114828, 0.0114694", \
            "0.0160023, 0.0142874, 0.0137445, 0.013218, 0.0127444, 0.0123551, 0.0120644" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00106463, 0.00118769, 0.00121272, 0.00123689, 0.00126046, 0.00118908, 0.00121144", \
            "0.000873755, 0.00108925, 0.00114019, 0.00118256, 0.00121937, 0.00113981, 0.00116606", \
            "0.000839587, 0.00103708, 0.00109864, 0.00115088, 0.00119651, 0.00123516, 0.00115427", \
            "0.000927563, 0.00102694, 0.00107382, 0.00112491, 0.00117416, 0.00111183, 0.00114354", \
            "0.00141333, 0.00123022, 0.00121058, 0.00120853, 0.00122231, 0.00114532, 0.00116339", \
            "0.00293853, 0.00211099, 0.00190289, 0.00172262, 0.00158154, 0.00138472, 0.00132116", \
            "0.00662173, 0.00479436, 0.00417655, 0.00355833, 0.0029888, 0.00237332, 0.00201291" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00875766, 0.00898932, 0.00903365, 0.00907498, 0.00911408, 0.00915113, 0.00918649", \
            "0.00860315, 0.00886978, 0.00894056, 0.00900706, 0.00906503, 0.00911535, 0.00915888", \
            "0.00867474, 0.00883682, 0.00890276, 0.00897396, 0.00903926, 0.00909567, 0.00914553", \
            "0.00897082, 0.00890421, 0.00893161, 0.00897719, 0.00903238, 0.00908794, 0.00913943", \
            "0.00976681, 0.00930259, 0.00921044, 0.00915197, 0.00913174, 0.00914004, 0.00916989", \
            "0.0116336, 0.0105404, 0.0102187, 0.00991686, 0.00966859, 0.00949415, 0.00938864", \
            "0.0157074, 0.0137038, 0.0129837, 0.0122235, 0.0114797, 0.0108258, 0.0103103" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.14856e-05, 0.000198518, 0.000213006, 0.000222657, 0.000229024, 0.00023326, 0.000236312", \
            "-0.000215596, 0.000105923, 0.00016309, 0.000204413, 0.000233118, 0.000252099, 0.000264526", \
            "-0.000251038, 2.62759e-05, 0.000101581, 0.000161155, 0.000205411, 0.000235852, 0.000256058", \
            "-0.000139872, -2.37489e-05, 4.21664e-05, 0.000108946, 0.000166091, 0.000209059, 0.000239044", \
            "0.000410527, 0.000139578, 0.000131647, 0.000147497, 0.000178468, 0.000211094, 0.000238273", \
            "0.00205414, 0.000973277, 0.000759727, 0.000591002, 0.000472561, 0.000399466, 0.000357063", \
            "0.00629362, 0.00355706, 0.00290372, 0.00229013, 0.00175004, 0.00131382, 0.000985736" \
          );
        }
      }
      internal_power () {
        related_pin : "B2";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00761535, 0.00792268, 0.00796614, 0.00800108, 0.00802988, 0.0080541, 0.00807505", \
            "0.00737049, 0.00772328, 0.0078173, 0.00789892, 0.00796408, 0.00801292, 0.00805064", \
            "0.00743341, 0.00764093, 0.00773499, 0.00783013, 0.00791175, 0.00797732, 0.00802688", \
            "0.0077307, 0.00765699, 0.00770591, 0.00777985, 0.0078623, 0.00793795, 0.00799897", \
            "0.00853599, 0.00801877, 0.00793366, 0.00789445, 0.00790268, 0.00794041, 0.00799072", \
            "0.0104454, 0.00922107, 0.00889845, 0.00860464, 0.00837545, 0.00822988, 0.00815618", \
            "0.0146989, 0.0123204, 0.0115938, 0.0108427, 0.0101168, 0.00948846, 0.00900587" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "7.5923e-06, 0.000259739, 0.000281274, 0.000295323, 0.000304495, 0.000310451, 0.000314533", \
            "-0.000220388, 0.000135837, 0.000206018, 0.000258116, 0.00029461, 0.000318795, 0.000334539", \
            "-0.000164889, 6.48805e-05, 0.000146516, 0.000214222, 0.000265666, 0.000301492, 0.000325371", \
            "0.00013207, 7.00856e-05, 0.000120502, 0.000180805, 0.000236555, 0.00028037, 0.000311693", \
            "0.000954865, 0.000386215, 0.000318022, 0.000290081, 0.000292517, 0.000308283, 0.000325934", \
            "0.00290679, 0.00153067, 0.00120721, 0.000933363, 0.000727894, 0.000590818, 0.000504967", \
            "0.00764302, 0.00461058, 0.00383402, 0.00306631, 0.00236045, 0.00177244, 0.00132177" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00312235;
      rise_capacitance : 0.00309935;
      fall_capacitance : 0.00314535;
    }
    pin (A2) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00313443;
      rise_capacitance : 0.00313262;
      fall_capacitance : 0.00313623;
    }
    pin (B1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00326985;
      rise_capacitance : 0.00329218;
      fall_capacitance : 0.00324752;
    }
    pin (B2) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00333305;
      rise_capacitance : 0.00333225;
      fall_capacitance : 0.00333385;
    }
  }
  cell (hnor4_1) {
    area : 10.8864;
    cell_leakage_power : 89.2002;
    leakage_power () {
      value : 146.325;
      when : "!A&!B&!C&!D&Y";
    }
    leakage_power () {
      value : 128.751;
      when : "!A&!B&!C&D&!Y";
    }
    leakage_power () {
      value : 102.686;
      when : "!A&!B&C&!D&!Y";
    }
    leakage_power () {
      value : 96.4828;
      when : "!A&!B&C&D&!Y";
    }
    leakage_power () {
      value : 84.3187;
      when : "!A&B&!C&!D&!Y";
    }
    leakage_power () {
      value : 82.6646;
      when : "!A&B&!C&D&!Y";
    }
    leakage_power () {
      value : 78.3263;
      when : "!A&B&C&!D&!Y";
    }
    leakage_power () {
      value : 97.1836;
      when : "!A&B&C&D&!Y";
    }
    leakage_power () {
      value : 66.4103;
      when : "A&!B&!C&!D&!Y";
    }
    leakage_power () {
      value : 68.0831;
      when : "A&!B&!C&D&!Y";
    }
    leakage_power () {
      value : 64.9716;
      when : "A&!B&C&!D&!Y";
    }
    leakage_power () {
      value : 87.9391;
      when : "A&!B&C&D&!Y";
    }
    leakage_power () {
      value : 60.8543;
      when : "A&B&!C&!D&!Y";
    }
    leakage_power () {
      value : 81.5611;
      when : "A&B&!C&D&!Y";
    }
    leakage_power () {
      value : 79.3998;
      when : "A&B&C&!D&!Y";
    }
    leakage_power () {
      value : 101.246;
      when : "A&B&C&D&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A | B | C | D)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.114891, 0.392293, 0.583568, 0.899657, 1.42892, 2.31082, 3.7806", \
            "0.136247, 0.414147, 0.605904, 0.92268, 1.45226, 2.33453, 3.8045", \
            "0.153518, 0.430774, 0.622708, 0.939572, 1.46949, 2.35191, 3.82207", \
            "0.176302, 0.46078, 0.652596, 0.969392, 1.49949, 2.38217, 3.85256", \
            "0.204714, 0.5173, 0.709208, 1.02594, 1.55576, 2.43852, 3.90907", \
            "0.239399, 0.607508, 0.817032, 1.14006, 1.66882, 2.55064, 4.02064", \
            "0.294004, 0.747156, 0.986895, 1.34642, 1.90157, 2.78213, 4.24884" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0940351, 0.470467, 0.731639, 1.16323, 1.88674, 3.09242, 5.10203", \
            "0.0940636, 0.470876, 0.731446, 1.16343, 1.88649, 3.09229, 5.10202", \
            "0.09764, 0.470796, 0.731068, 1.1631, 1.88673, 3.09242, 5.10202", \
            "0.110881, 0.470976, 0.731418, 1.16306, 1.88673, 3.09241, 5.10204", \
            "0.137666, 0.489675, 0.739414, 1.16399, 1.88656, 3.0923, 5.10203", \
            "0.199069, 0.551817, 0.787336, 1.19199, 1.89382, 3.09237, 5.10204", \
            "0.307874, 0.677072, 0.918145, 1.30941, 1.97042, 3.12291, 5.10308" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264045, 0.0789836, 0.114271, 0.171305, 0.266229, 0.424306, 0.687481", \
            "0.0592557, 0.114371, 0.149265, 0.206649, 0.301602, 0.459722, 0.722858", \
            "0.0810865, 0.149846, 0.18461, 0.241891, 0.336981, 0.494953, 0.758075", \
            "0.111853, 0.212037, 0.254936, 0.312969, 0.408018, 0.566027, 0.829054", \
            "0.152246, 0.300425, 0.365255, 0.44692, 0.551049, 0.708739, 0.971672", \
            "0.202274, 0.421609, 0.518006, 0.642171, 0.798068, 0.992727, 1.2576", \
            "0.260736, 0.575161, 0.719769, 0.906901, 1.14461, 1.44047, 1.8058" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0213139, 0.0893631, 0.136072, 0.21292, 0.341565, 0.555136, 0.911304", \
            "0.034327, 0.0900557, 0.135913, 0.212655, 0.341042, 0.555276, 0.911307", \
            "0.0502447, 0.0991003, 0.139168, 0.213028, 0.341747, 0.554933, 0.910919", \
            "0.0771358, 0.13385, 0.16383, 0.225669, 0.343133, 0.555398, 0.91126", \
            "0.121148, 0.204857, 0.239356, 0.287035, 0.38012, 0.564723, 0.911159", \
            "0.191492, 0.3196, 0.371796, 0.436601, 0.522155, 0.661073, 0.950114", \
            "0.303915, 0.50445, 0.583501, 0.682842, 0.806731, 0.96377, 1.1822" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11047, 0.387759, 0.579, 0.895201, 1.42438, 2.3063, 3.77607", \
            "0.131877, 0.409512, 0.601443, 0.918068, 1.44774, 2.32994, 3.79991", \
            "0.150483, 0.427817, 0.619697, 0.936584, 1.46642, 2.34885, 3.81898", \
            "0.175868, 0.463279, 0.655128, 0.971966, 1.502, 2.38467, 3.85502", \
            "0.21034, 0.534972, 0.726787, 1.04331, 1.57313, 2.45578, 3.92633", \
            "0.259534, 0.65505, 0.867661, 1.1899, 1.71857, 2.60025, 4.07014", \
            "0.340658, 0.838415, 1.09234, 1.46139, 2.01748, 2.89667, 4.36338" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0940086, 0.470864, 0.731581, 1.16345, 1.88659, 3.09235, 5.10199", \
            "0.0941469, 0.470736, 0.73116, 1.16309, 1.88672, 3.09241, 5.10203", \
            "0.0998047, 0.470279, 0.731146, 1.16332, 1.88665, 3.09237, 5.10204", \
            "0.118445, 0.471644, 0.731219, 1.16318, 1.88669, 3.09236, 5.10203", \
            "0.155232, 0.49344, 0.740476, 1.16372, 1.88668, 3.0924, 5.10196", \
            "0.223463, 0.571914, 0.797686, 1.19472, 1.89287, 3.09237, 5.10204", \
            "0.32901, 0.721898, 0.958414, 1.33387, 1.97885, 3.12127, 5.10205" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0265663, 0.0777631, 0.112518, 0.16941, 0.264137, 0.421989, 0.684904", \
            "0.0581147, 0.113095, 0.147698, 0.204787, 0.29947, 0.457404, 0.720388", \
            "0.0786839, 0.148495, 0.183064, 0.240094, 0.33491, 0.492674, 0.755596", \
            "0.107045, 0.209724, 0.25295, 0.311124, 0.405987, 0.563728, 0.826569", \
            "0.143397, 0.296137, 0.361918, 0.444313, 0.5489, 0.70645, 0.969195", \
            "0.186233, 0.41355, 0.512045, 0.637595, 0.794568, 0.990141, 1.25512", \
            "0.230701, 0.560524, 0.708597, 0.898447, 1.13854, 1.43616, 1.80265" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201583, 0.0871618, 0.133472, 0.210304, 0.338854, 0.552905, 0.908775", \
            "0.0329716, 0.0879592, 0.133623, 0.210383, 0.338745, 0.552774, 0.908817", \
            "0.0485653, 0.0972705, 0.137123, 0.210636, 0.339239, 0.552621, 0.908459", \
            "0.0751022, 0.132656, 0.162502, 0.223791, 0.341174, 0.55296, 0.908498", \
            "0.118454, 0.203465, 0.238282, 0.286074, 0.378433, 0.562564, 0.908591", \
            "0.187961, 0.318194, 0.370415, 0.435479, 0.521097, 0.659512, 0.948073", \
            "0.299513, 0.504298, 0.583236, 0.681969, 0.805959, 0.962784, 1.18089" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100433, 0.377766, 0.569021, 0.885182, 1.41438, 2.29628, 3.76607", \
            "0.121294, 0.399113, 0.590914, 0.907502, 1.43718, 2.31937, 3.78936", \
            "0.14195, 0.419979, 0.611829, 0.928629, 1.4585, 2.3409, 3.81106", \
            "0.171396, 0.462986, 0.654858, 0.971638, 1.50163, 2.38427, 3.85464", \
            "0.213544, 0.551875, 0.74347, 1.05977, 1.58951, 2.47206, 3.94251", \
            "0.278187, 0.703284, 0.919883, 1.2406, 1.76898, 2.65036, 4.12", \
            "0.377315, 0.922811, 1.19584, 1.57897, 2.13525, 3.01387, 4.48043" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0940173, 0.470821, 0.731655, 1.16343, 1.88667, 3.0924, 5.10195", \
            "0.0944881, 0.470419, 0.731588, 1.16322, 1.88674, 3.09243, 5.10202", \
            "0.103612, 0.470594, 0.731672, 1.16334, 1.88673, 3.09242, 5.102", \
            "0.12899, 0.471864, 0.731621, 1.16314, 1.88673, 3.09242, 5.10203", \
            "0.171207, 0.49854, 0.741014, 1.16312, 1.88673, 3.09242, 5.10203", \
            "0.236535, 0.595634, 0.811955, 1.19862, 1.89142, 3.09237, 5.10204", \
            "0.339211, 0.76985, 1.007, 1.36787, 1.99288, 3.11968, 5.10195" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257801, 0.0758997, 0.110283, 0.167161, 0.261654, 0.419343, 0.682153", \
            "0.0558273, 0.111313, 0.145629, 0.202546, 0.297059, 0.454898, 0.717798", \
            "0.07458, 0.146639, 0.181067, 0.23795, 0.332582, 0.490216, 0.753001", \
            "0.0998887, 0.206627, 0.250544, 0.308884, 0.403434, 0.561246, 0.823989", \
            "0.131318, 0.290853, 0.358001, 0.44129, 0.546516, 0.703975, 0.966599", \
            "0.165801, 0.404359, 0.505315, 0.632473, 0.790745, 0.987362, 1.2525", \
            "0.195375, 0.544686, 0.696506, 0.889351, 1.13206, 1.43159, 1.79935" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180263, 0.0847638, 0.131146, 0.207779, 0.336393, 0.550361, 0.906192", \
            "0.0317062, 0.0854864, 0.131186, 0.208042, 0.336431, 0.55013, 0.906189", \
            "0.0470903, 0.0956656, 0.134829, 0.208301, 0.336775, 0.550184, 0.905954", \
            "0.0732157, 0.131693, 0.161079, 0.221884, 0.338703, 0.550388, 0.906157", \
            "0.116036, 0.201965, 0.237143, 0.285088, 0.376695, 0.560389, 0.905882", \
            "0.185053, 0.317055, 0.369108, 0.434537, 0.520053, 0.65778, 0.945876", \
            "0.296809, 0.503876, 0.582956, 0.681049, 0.805146, 0.961821, 1.1794" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.083593, 0.362847, 0.554329, 0.870751, 1.40001, 2.28203, 3.75184", \
            "0.104157, 0.382588, 0.574917, 0.892009, 1.42196, 2.3044, 3.77456", \
            "0.128165, 0.404968, 0.597001, 0.914125, 1.44433, 2.32701, 3.79739", \
            "0.162394, 0.452659, 0.643779, 0.96025, 1.49023, 2.373, 3.84352", \
            "0.209683, 0.553915, 0.742654, 1.05681, 1.58515, 2.46693, 3.93707", \
            "0.277641, 0.723958, 0.943423, 1.25809, 1.78172, 2.65982, 4.12737", \
            "0.379056, 0.952495, 1.24099, 1.63796, 2.18928, 3.05813, 4.51763" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0939658, 0.470865, 0.731424, 1.16342, 1.8865, 3.09229, 5.10202", \
            "0.0957571, 0.470865, 0.731654, 1.16343, 1.88666, 3.09239, 5.10196", \
            "0.109044, 0.470795, 0.731677, 1.16339, 1.88671, 3.09242, 5.10198", \
            "0.137688, 0.47222, 0.731106, 1.16318, 1.8867, 3.09239, 5.10204", \
            "0.178885, 0.507581, 0.743152, 1.16314, 1.88674, 3.09243, 5.10201", \
            "0.244071, 0.627013, 0.836249, 1.2089, 1.89132, 3.09228, 5.10203", \
            "0.351683, 0.828662, 1.07426, 1.42585, 2.02564, 3.12575, 5.10202" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024013, 0.0737641, 0.107969, 0.164839, 0.259238, 0.417008, 0.67986", \
            "0.0519568, 0.109284, 0.143577, 0.200357, 0.294849, 0.452666, 0.715559", \
            "0.0683286, 0.144539, 0.178926, 0.235858, 0.330418, 0.488019, 0.750777", \
            "0.0897385, 0.203227, 0.248014, 0.306655, 0.401215, 0.559008, 0.821803", \
            "0.11497, 0.28531, 0.35376, 0.438189, 0.544238, 0.701721, 0.964314", \
            "0.139605, 0.394441, 0.498213, 0.627116, 0.787031, 0.984784, 1.25017", \
            "0.15262, 0.526762, 0.683337, 0.880104, 1.12564, 1.42719, 1.79632" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155949, 0.0820282, 0.12842, 0.205365, 0.333724, 0.547278, 0.903287", \
            "0.0301835, 0.0831675, 0.12836, 0.20542, 0.333833, 0.54717, 0.903255", \
            "0.0453942, 0.0936134, 0.132508, 0.205538, 0.333946, 0.547435, 0.903141", \
            "0.0711074, 0.130276, 0.159248, 0.21947, 0.336074, 0.5475, 0.903323", \
            "0.113596, 0.200293, 0.235472, 0.283347, 0.374455, 0.557845, 0.90298", \
            "0.183115, 0.315262, 0.367101, 0.433161, 0.518541, 0.655531, 0.943251", \
            "0.29739, 0.502933, 0.581898, 0.679716, 0.803647, 0.960278, 1.17736" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109185, 0.0110708, 0.0110896, 0.0111029, 0.011112, 0.0111183, 0.011123", \
            "0.0107424, 0.0109283, 0.0109784, 0.0110231, 0.011058, 0.011083, 0.0111004", \
            "0.010701, 0.0108559, 0.0109078, 0.0109638, 0.011013, 0.0110512, 0.0110789", \
            "0.010679, 0.0107899, 0.0108361, 0.0108924, 0.0109514, 0.0110045, 0.0110467", \
            "0.0108126, 0.0107992, 0.0108174, 0.0108491, 0.0108944, 0.0109477, 0.0109996", \
            "0.011813, 0.0112475, 0.0111489, 0.0110731, 0.0110248, 0.0110069, 0.0110156", \
            "0.0153713, 0.013368, 0.0128784, 0.012426, 0.0120281, 0.0117061, 0.0114694" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000612099, 0.000716704, 0.000738193, 0.000759141, 0.000779639, 0.000799416, 0.000818272", \
            "0.000453816, 0.000619053, 0.000654533, 0.000683917, 0.0007103, 0.000733938, 0.00075524", \
            "0.000463478, 0.000599495, 0.000639941, 0.000669921, 0.000697969, 0.000722862, 0.000745014", \
            "0.000667276, 0.000657435, 0.000670307, 0.000689317, 0.000707596, 0.000726479, 0.000744553", \
            "0.00136652, 0.000973226, 0.000905368, 0.000854496, 0.000819901, 0.000799705, 0.000790317", \
            "0.00316771, 0.0020609, 0.00176739, 0.00150883, 0.0012961, 0.00113335, 0.00101622", \
            "0.00726298, 0.00511033, 0.0043565, 0.00359802, 0.0029022, 0.00231885, 0.00185905" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0096834, 0.00983064, 0.00984878, 0.00986157, 0.00987033, 0.0098763, 0.00988066", \
            "0.0095122, 0.00969096, 0.00973975, 0.00978312, 0.00981687, 0.00984099, 0.00985762", \
            "0.00947297, 0.00962064, 0.00967276, 0.00972681, 0.00977425, 0.00981105, 0.00983754", \
            "0.00946485, 0.00956001, 0.00960453, 0.00965803, 0.00971443, 0.0097656, 0.00980581", \
            "0.00968317, 0.00960505, 0.0096112, 0.00963257, 0.00967035, 0.00971708, 0.00976408", \
            "0.010876, 0.0101678, 0.0100309, 0.00992153, 0.00984422, 0.00980475, 0.00979851", \
            "0.0143802, 0.0123816, 0.0118604, 0.011362, 0.0109144, 0.0105488, 0.0102797" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000448177, 0.000534799, 0.000550611, 0.000565436, 0.000579502, 0.000592743, 0.000605074", \
            "0.000266049, 0.000449866, 0.000483496, 0.000511409, 0.000534581, 0.000553785, 0.000569894", \
            "0.00026685, 0.000424174, 0.000465436, 0.00049677, 0.000523641, 0.00054551, 0.000563392", \
            "0.00046549, 0.000467717, 0.000486956, 0.00051011, 0.000530547, 0.000549211, 0.000564079", \
            "0.00115164, 0.000762977, 0.000704079, 0.000662242, 0.00063432, 0.000617424, 0.000608221", \
            "0.00288619, 0.00180686, 0.00152717, 0.00128454, 0.00108704, 0.000935558, 0.000824787", \
            "0.00676416, 0.00471676, 0.00400195, 0.00328423, 0.00262753, 0.0020767, 0.00163999" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00851971, 0.00866841, 0.00868672, 0.00869957, 0.00870829, 0.00871415, 0.00871829", \
            "0.00834736, 0.00852766, 0.00857728, 0.0086209, 0.00865481, 0.00867896, 0.00869545", \
            "0.00831484, 0.00845867, 0.00850993, 0.008564, 0.00861147, 0.00864825, 0.00867459", \
            "0.00836101, 0.00841296, 0.0084517, 0.0085007, 0.00855394, 0.00860281, 0.00864188", \
            "0.00876701, 0.00854261, 0.00852008, 0.00851812, 0.00853757, 0.00857239, 0.00861146", \
            "0.0101704, 0.00928025, 0.00908216, 0.00891407, 0.00878829, 0.00871195, 0.00867955", \
            "0.013549, 0.0115909, 0.0110404, 0.0104882, 0.0099739, 0.00954352, 0.00922129" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000135078, 0.000240005, 0.000253542, 0.000264612, 0.00027387, 0.00028167, 0.000288247", \
            "-3.81445e-05, 0.000191712, 0.000230171, 0.000259768, 0.000281931, 0.00029819, 0.000310124", \
            "-3.66002e-05, 0.000161085, 0.000209306, 0.000245473, 0.000273726, 0.000294345, 0.000309178", \
            "0.000165708, 0.000189514, 0.000220062, 0.0002519, 0.000277392, 0.000297361, 0.000310733", \
            "0.000848559, 0.000461606, 0.000414583, 0.00038559, 0.00036839, 0.00035808, 0.000351545", \
            "0.00253551, 0.00146178, 0.00119603, 0.000971662, 0.000792954, 0.000656609, 0.000555645", \
            "0.00625055, 0.00425119, 0.00356609, 0.00288407, 0.00226567, 0.00174941, 0.00133907" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00735628, 0.0076234, 0.00765549, 0.00767773, 0.00769254, 0.00770212, 0.00770832", \
            "0.00716864, 0.00740557, 0.00748434, 0.00755382, 0.00760827, 0.00764697, 0.00767296", \
            "0.00724528, 0.00733592, 0.00740349, 0.00747924, 0.00754889, 0.00760401, 0.00764359", \
            "0.00752311, 0.00737172, 0.00738644, 0.00742884, 0.00748951, 0.0075514, 0.00760359", \
            "0.00823461, 0.00772041, 0.00761838, 0.00755184, 0.00752987, 0.00754614, 0.00758191", \
            "0.00988917, 0.00879964, 0.00849707, 0.00821121, 0.007973, 0.00780883, 0.00772032", \
            "0.0135893, 0.0115115, 0.0108862, 0.0102199, 0.00955512, 0.00896041, 0.00849004" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0002783, -6.97635e-05, -5.19914e-05, -4.04019e-05, -3.31123e-05, -2.8812e-05, -2.65663e-05", \
            "-0.000464949, -0.000123501, -6.97904e-05, -3.11829e-05, -5.00359e-06, 1.16873e-05, 2.17802e-05", \
            "-0.000457888, -0.00017029, -0.000102974, -5.26788e-05, -1.63062e-05, 7.71761e-06, 2.27052e-05", \
            "-0.000244284, -0.000170553, -0.000115184, -6.3534e-05, -2.36298e-05, 4.59046e-06, 2.26941e-05", \
            "0.000465067, 6.36203e-05, 4.05641e-05, 3.77682e-05, 4.32488e-05, 4.92627e-05, 5.27293e-05", \
            "0.00222129, 0.00101392, 0.000766415, 0.000570984, 0.000424143, 0.000315604, 0.00023498", \
            "0.00611117, 0.00374316, 0.00304495, 0.00238859, 0.00181457, 0.00134447, 0.000973102" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00311004;
      rise_capacitance : 0.00308493;
      fall_capacitance : 0.00313515;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00316052;
      rise_capacitance : 0.00313899;
      fall_capacitance : 0.00318205;
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00319504;
      rise_capacitance : 0.00317633;
      fall_capacitance : 0.00321376;
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0033807;
      rise_capacitance : 0.00337959;
      fall_capacitance : 0.00338181;
    }
  }
}

/* ------------------------------------------------------------------------
   assuredgates_slow_1p08V_125C.lib   generated Liberty, corner slow; do not edit
   ------------------------------------------------------------------------
   Written by asg char (assuredgates/views/liberty.py) from ngspice runs on
   the netlists that signoff extract writes. Timing and internal power
   tables hold the slowest side state of each arc, so they carry no when.
*/

library (assuredgates_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : assuredgates_slow_1p08V_125C;
  operating_conditions (assuredgates_slow_1p08V_125C) {
    process : 1;
    process_label : "ss";
    temperature : 125;
    voltage : 1.08;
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
    cell_leakage_power : 535.456;
    leakage_power () {
      value : 82.9818;
      when : "!A1&!A2&!B1&!B2&Y";
    }
    leakage_power () {
      value : 160.629;
      when : "!A1&!A2&!B1&B2&Y";
    }
    leakage_power () {
      value : 177.155;
      when : "!A1&!A2&B1&!B2&Y";
    }
    leakage_power () {
      value : 918.632;
      when : "!A1&!A2&B1&B2&!Y";
    }
    leakage_power () {
      value : 177.155;
      when : "!A1&A2&!B1&!B2&Y";
    }
    leakage_power () {
      value : 254.802;
      when : "!A1&A2&!B1&B2&Y";
    }
    leakage_power () {
      value : 271.329;
      when : "!A1&A2&B1&!B2&Y";
    }
    leakage_power () {
      value : 917.614;
      when : "!A1&A2&B1&B2&!Y";
    }
    leakage_power () {
      value : 160.629;
      when : "A1&!A2&!B1&!B2&Y";
    }
    leakage_power () {
      value : 238.276;
      when : "A1&!A2&!B1&B2&Y";
    }
    leakage_power () {
      value : 254.802;
      when : "A1&!A2&B1&!B2&Y";
    }
    leakage_power () {
      value : 917.614;
      when : "A1&!A2&B1&B2&!Y";
    }
    leakage_power () {
      value : 1197.53;
      when : "A1&A2&!B1&!B2&!Y";
    }
    leakage_power () {
      value : 1180.99;
      when : "A1&A2&!B1&B2&!Y";
    }
    leakage_power () {
      value : 1180.99;
      when : "A1&A2&B1&!B2&!Y";
    }
    leakage_power () {
      value : 476.149;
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
            "0.0950552, 0.309239, 0.456712, 0.700501, 1.10836, 1.78792, 2.92048", \
            "0.126769, 0.342492, 0.490294, 0.73438, 1.14241, 1.82214, 2.95477", \
            "0.155307, 0.371136, 0.519256, 0.763373, 1.17161, 1.85144, 2.98418", \
            "0.200451, 0.425392, 0.573726, 0.818155, 1.22665, 1.90667, 3.03956", \
            "0.261352, 0.531796, 0.680836, 0.925656, 1.33452, 2.0149, 3.14806", \
            "0.332815, 0.705469, 0.884147, 1.13937, 1.54915, 2.23016, 3.36382", \
            "0.409922, 0.946721, 1.1891, 1.51645, 1.97453, 2.66005, 3.79486" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0721931, 0.36504, 0.568083, 0.902946, 1.46402, 2.39913, 3.95758", \
            "0.0723248, 0.365512, 0.567973, 0.903032, 1.46383, 2.39906, 3.95756", \
            "0.0762245, 0.365514, 0.568061, 0.90284, 1.46408, 2.39915, 3.95759", \
            "0.0959423, 0.366738, 0.568198, 0.902919, 1.46404, 2.39913, 3.95759", \
            "0.136837, 0.392549, 0.578423, 0.903547, 1.464, 2.39912, 3.95758", \
            "0.214752, 0.492172, 0.654235, 0.945442, 1.47324, 2.39914, 3.95759", \
            "0.352311, 0.690725, 0.867683, 1.13577, 1.59546, 2.4442, 3.95841" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0693597, 0.224686, 0.330625, 0.505282, 0.797148, 1.28317, 2.09377", \
            "0.0995215, 0.255689, 0.361892, 0.536637, 0.828642, 1.31476, 2.12517", \
            "0.13047, 0.287044, 0.39326, 0.568126, 0.860152, 1.34632, 2.15674", \
            "0.177957, 0.350893, 0.456931, 0.631677, 0.923684, 1.4099, 2.22033", \
            "0.244062, 0.477345, 0.586421, 0.760404, 1.052, 1.53794, 2.34826", \
            "0.332192, 0.669051, 0.821028, 1.02061, 1.31093, 1.79543, 2.60494", \
            "0.447387, 0.929424, 1.15108, 1.43988, 1.81602, 2.31573, 3.12161" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0592429, 0.262195, 0.401892, 0.63196, 1.01775, 1.66051, 2.74001", \
            "0.0607473, 0.261702, 0.401463, 0.632357, 1.01795, 1.66053, 2.73993", \
            "0.0730754, 0.261934, 0.401831, 0.631727, 1.01755, 1.66058, 2.74006", \
            "0.105427, 0.268795, 0.401651, 0.631913, 1.01768, 1.66062, 2.74005", \
            "0.159025, 0.320873, 0.431433, 0.638706, 1.01786, 1.66061, 2.74002", \
            "0.243026, 0.463413, 0.56033, 0.724552, 1.05029, 1.66117, 2.73991", \
            "0.372702, 0.699807, 0.834908, 1.01129, 1.26811, 1.77275, 2.75659" \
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
            "0.10426, 0.318637, 0.466233, 0.710041, 1.11795, 1.79765, 2.93027", \
            "0.137041, 0.352239, 0.500056, 0.743901, 1.15196, 1.83174, 2.96438", \
            "0.165949, 0.381266, 0.529181, 0.773254, 1.18136, 1.86115, 2.99382", \
            "0.214173, 0.436116, 0.58423, 0.828433, 1.23668, 1.91659, 3.04933", \
            "0.281094, 0.543176, 0.691912, 0.936488, 1.34502, 2.02515, 3.15806", \
            "0.362946, 0.72056, 0.897016, 1.15085, 1.56027, 2.24094, 3.37422", \
            "0.455288, 0.968696, 1.20698, 1.53103, 1.98663, 2.67145, 3.80584" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0810929, 0.375472, 0.57776, 0.913197, 1.47469, 2.41011, 3.96887", \
            "0.0811425, 0.37563, 0.578122, 0.913038, 1.47469, 2.41007, 3.96881", \
            "0.083988, 0.375489, 0.577786, 0.913385, 1.47442, 2.40997, 3.9688", \
            "0.102115, 0.376552, 0.577797, 0.913424, 1.47443, 2.40994, 3.96875", \
            "0.143021, 0.400188, 0.587037, 0.91384, 1.47441, 2.40994, 3.96877", \
            "0.220983, 0.497644, 0.661163, 0.954455, 1.48326, 2.40997, 3.96879", \
            "0.355765, 0.696076, 0.873431, 1.14196, 1.60381, 2.45423, 3.96956" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0748716, 0.229956, 0.33586, 0.510533, 0.802391, 1.28841, 2.09899", \
            "0.106061, 0.26197, 0.368012, 0.542725, 0.834642, 1.32076, 2.13111", \
            "0.135465, 0.29215, 0.398368, 0.573159, 0.865192, 1.35134, 2.16172", \
            "0.183367, 0.352736, 0.459151, 0.634151, 0.9263, 1.41252, 2.223", \
            "0.253336, 0.470479, 0.580758, 0.756157, 1.04864, 1.53512, 2.34574", \
            "0.348397, 0.657814, 0.800836, 0.998139, 1.29299, 1.77998, 2.59101", \
            "0.47638, 0.928272, 1.13176, 1.39962, 1.76179, 2.26879, 3.0811" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0592176, 0.261823, 0.402035, 0.632148, 1.01782, 1.66048, 2.74003", \
            "0.0597298, 0.261774, 0.401628, 0.631765, 1.0176, 1.66061, 2.74006", \
            "0.0667364, 0.261842, 0.401535, 0.632361, 1.01795, 1.66052, 2.73993", \
            "0.0894502, 0.266351, 0.401816, 0.631776, 1.01775, 1.66047, 2.74001", \
            "0.133777, 0.303444, 0.423038, 0.63731, 1.01791, 1.6606, 2.74", \
            "0.211093, 0.410312, 0.518272, 0.699259, 1.04242, 1.6615, 2.74003", \
            "0.332751, 0.607985, 0.732937, 0.914864, 1.20339, 1.7449, 2.75445" \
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
            "0.085098, 0.299942, 0.447632, 0.691493, 1.09943, 1.77915, 2.91175", \
            "0.112975, 0.328789, 0.476736, 0.720802, 1.12897, 1.80878, 2.94147", \
            "0.143112, 0.358233, 0.506351, 0.750517, 1.15874, 1.83857, 2.97132", \
            "0.191262, 0.418459, 0.566337, 0.810403, 1.21868, 1.89859, 3.03141", \
            "0.255568, 0.541149, 0.68833, 0.931795, 1.33965, 2.01936, 3.15207", \
            "0.337423, 0.742757, 0.927507, 1.1775, 1.58376, 2.26233, 3.39431", \
            "0.439784, 1.00894, 1.27361, 1.62098, 2.07761, 2.75289, 3.88193" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0810369, 0.375034, 0.577806, 0.913278, 1.4746, 2.41004, 3.9688", \
            "0.0812895, 0.375311, 0.578245, 0.912973, 1.47474, 2.41011, 3.96886", \
            "0.091753, 0.375203, 0.57823, 0.913427, 1.47464, 2.41006, 3.96883", \
            "0.124982, 0.377678, 0.577959, 0.913241, 1.47475, 2.41011, 3.96886", \
            "0.180778, 0.417369, 0.593054, 0.91392, 1.47453, 2.41001, 3.96881", \
            "0.265903, 0.558022, 0.702251, 0.97183, 1.48455, 2.4101, 3.96885", \
            "0.394247, 0.808988, 0.988955, 1.23274, 1.65293, 2.46411, 3.96885" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0570453, 0.210395, 0.315522, 0.489771, 0.781576, 1.2681, 2.07865", \
            "0.0878763, 0.242517, 0.348192, 0.522478, 0.814549, 1.30108, 2.11169", \
            "0.11363, 0.272532, 0.378202, 0.553017, 0.845077, 1.33164, 2.14235", \
            "0.152212, 0.332574, 0.438752, 0.613694, 0.906138, 1.3929, 2.20365", \
            "0.205103, 0.447176, 0.559816, 0.735605, 1.0283, 1.51531, 2.3263", \
            "0.273286, 0.625006, 0.774204, 0.976052, 1.27216, 1.75996, 2.57134", \
            "0.363419, 0.878887, 1.09315, 1.36939, 1.7377, 2.24822, 3.06101" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0543771, 0.254804, 0.394313, 0.623697, 1.00889, 1.65127, 2.72154", \
            "0.0566765, 0.254693, 0.394079, 0.624305, 1.00926, 1.65122, 2.72141", \
            "0.0680568, 0.254656, 0.393812, 0.624113, 1.00915, 1.65118, 2.72155", \
            "0.0954391, 0.26154, 0.394708, 0.624198, 1.00926, 1.65126, 2.72147", \
            "0.146209, 0.30243, 0.418177, 0.630501, 1.00927, 1.65107, 2.72153", \
            "0.233234, 0.415545, 0.518848, 0.696573, 1.036, 1.65265, 2.7215", \
            "0.369578, 0.618901, 0.739562, 0.917563, 1.20192, 1.73909, 2.73679" \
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
            "0.0763084, 0.291464, 0.439067, 0.68286, 1.09071, 1.77038, 2.90294", \
            "0.10331, 0.319979, 0.468032, 0.712247, 1.12042, 1.80028, 2.93297", \
            "0.13263, 0.349046, 0.497321, 0.741679, 1.15005, 1.82997, 2.96279", \
            "0.17551, 0.408455, 0.556739, 0.801136, 1.20968, 1.88978, 3.02272", \
            "0.231924, 0.530768, 0.678139, 0.92186, 1.3301, 2.01013, 3.14314", \
            "0.303024, 0.726912, 0.915305, 1.16703, 1.57352, 2.25252, 3.38489", \
            "0.390697, 0.984489, 1.25465, 1.6064, 2.06667, 2.74239, 3.87185" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0721254, 0.365051, 0.567776, 0.902899, 1.46394, 2.39906, 3.95752", \
            "0.0730627, 0.365264, 0.567984, 0.902779, 1.46402, 2.3991, 3.95755", \
            "0.0861418, 0.365595, 0.568155, 0.902948, 1.46403, 2.39913, 3.95758", \
            "0.120511, 0.367165, 0.568174, 0.902894, 1.46404, 2.39912, 3.95757", \
            "0.175068, 0.410575, 0.584644, 0.903513, 1.46403, 2.39913, 3.95758", \
            "0.258421, 0.55296, 0.695933, 0.963766, 1.47432, 2.39902, 3.95748", \
            "0.388245, 0.803525, 0.983984, 1.22767, 1.64516, 2.45418, 3.95749" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0519558, 0.206048, 0.311214, 0.485449, 0.777278, 1.26384, 2.07439", \
            "0.0820747, 0.237141, 0.342589, 0.5174, 0.809407, 1.29592, 2.10661", \
            "0.107121, 0.26838, 0.374257, 0.548663, 0.840934, 1.32761, 2.13828", \
            "0.142619, 0.331568, 0.437644, 0.612194, 0.904444, 1.39114, 2.20187", \
            "0.190437, 0.45447, 0.566484, 0.740749, 1.03254, 1.51901, 2.32968", \
            "0.25253, 0.633922, 0.793717, 0.99941, 1.29108, 1.77619, 2.58609", \
            "0.331243, 0.875823, 1.1093, 1.40809, 1.79231, 2.29609, 3.1024" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0543557, 0.254917, 0.394275, 0.623689, 1.00894, 1.65127, 2.72153", \
            "0.0601042, 0.254554, 0.393646, 0.624185, 1.00919, 1.65116, 2.72155", \
            "0.0789918, 0.254663, 0.394076, 0.624194, 1.00921, 1.65126, 2.72142", \
            "0.115979, 0.264372, 0.395207, 0.624352, 1.00928, 1.6512, 2.72143", \
            "0.175477, 0.322844, 0.428313, 0.632591, 1.00931, 1.65108, 2.72151", \
            "0.26875, 0.471229, 0.565363, 0.723823, 1.04477, 1.65207, 2.72156", \
            "0.416193, 0.71378, 0.844051, 1.0168, 1.26898, 1.76818, 2.73909" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00789761, 0.00804352, 0.00806695, 0.00808702, 0.00810356, 0.00811552, 0.00812101", \
            "0.00773273, 0.00797115, 0.00801658, 0.0080555, 0.00808549, 0.00810641, 0.00811763", \
            "0.00768023, 0.00791408, 0.00797221, 0.00802353, 0.00806384, 0.0080923, 0.00810862", \
            "0.00765501, 0.00784112, 0.00790859, 0.00797275, 0.00802713, 0.00806755, 0.0080927", \
            "0.00769406, 0.00778925, 0.00784369, 0.00790845, 0.00797294, 0.00802702, 0.00806471", \
            "0.00795906, 0.0078637, 0.00787071, 0.00789739, 0.00794147, 0.00799164, 0.00803482", \
            "0.00903518, 0.00839649, 0.00827318, 0.00817565, 0.00811073, 0.00808096, 0.00807565" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00106795, 0.00120355, 0.00123314, 0.00126317, 0.00129453, 0.00132816, 0.00128682", \
            "0.000895801, 0.00112404, 0.00117317, 0.00121746, 0.00125889, 0.00129917, 0.00124343", \
            "0.000857496, 0.00107884, 0.00113986, 0.00119313, 0.00124189, 0.00128746, 0.00123353", \
            "0.000906919, 0.00104806, 0.00110593, 0.00116422, 0.0012197, 0.00127135, 0.00122256", \
            "0.00116473, 0.00111237, 0.00113421, 0.00117115, 0.00121702, 0.00126591, 0.00122032", \
            "0.0018696, 0.0014838, 0.00140369, 0.00135057, 0.00132831, 0.00133243, 0.00126345", \
            "0.00352148, 0.00262227, 0.00234332, 0.00207792, 0.0018538, 0.0016908, 0.00149454" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00874749, 0.0089079, 0.00894286, 0.00897667, 0.00900852, 0.00903663, 0.00905855", \
            "0.00865955, 0.00886129, 0.0089051, 0.00894761, 0.00898567, 0.00901792, 0.00904249", \
            "0.00863399, 0.008833, 0.00888277, 0.00893087, 0.00897358, 0.00900923, 0.00903611", \
            "0.00862952, 0.00879871, 0.0088538, 0.00890745, 0.00895633, 0.00899726, 0.00902805", \
            "0.00868014, 0.00878379, 0.00882959, 0.00888166, 0.00893371, 0.00897981, 0.00901557", \
            "0.00893455, 0.00888234, 0.00888987, 0.00891075, 0.00894307, 0.0089797, 0.00901248", \
            "0.00993205, 0.00942578, 0.00931211, 0.00921838, 0.00915048, 0.00911061, 0.00909131" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00109307, 0.0012114, 0.00123927, 0.00126814, 0.00129879, 0.00133203, 0.0012901", \
            "0.000969972, 0.00115196, 0.00119422, 0.00123224, 0.00126932, 0.0013068, 0.00124816", \
            "0.000923726, 0.00111854, 0.00116856, 0.00121378, 0.00125646, 0.00129789, 0.00123984", \
            "0.000908767, 0.0010798, 0.00113299, 0.00118589, 0.001236, 0.00128335, 0.00122973", \
            "0.00100635, 0.00108047, 0.00112149, 0.00116953, 0.00122035, 0.00127074, 0.00122315", \
            "0.00144435, 0.0012798, 0.00126005, 0.00125739, 0.00127222, 0.00130044, 0.00124505", \
            "0.00274781, 0.00207963, 0.00189997, 0.00174022, 0.00161469, 0.00153149, 0.00139796" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00703569, 0.00722144, 0.00725963, 0.00729611, 0.00733055, 0.0073617, 0.00738789", \
            "0.00689401, 0.00714804, 0.00720445, 0.00725548, 0.00730041, 0.00733861, 0.00736932", \
            "0.00687677, 0.00710889, 0.00717101, 0.00723019, 0.00728216, 0.00732562, 0.00735995", \
            "0.00694287, 0.00708067, 0.00713977, 0.00720209, 0.00726009, 0.00730967, 0.00734987", \
            "0.00719815, 0.00714539, 0.00716719, 0.00720547, 0.00725281, 0.00729997, 0.0073403", \
            "0.00786457, 0.00749135, 0.00741542, 0.0073661, 0.00734715, 0.00735208, 0.00736866", \
            "0.00941457, 0.0085206, 0.00826, 0.0080138, 0.00780619, 0.00765534, 0.0075589" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000155794, 0.000244053, 0.00025217, 0.000258656, 0.000264811, 0.000272023, 0.000282134", \
            "-9.58403e-06, 0.000216426, 0.000247688, 0.000270936, 0.000288476, 0.000303027, 0.000317737", \
            "-7.38127e-05, 0.000166264, 0.00021429, 0.000250249, 0.000277328, 0.000298418, 0.000317381", \
            "-9.58203e-05, 0.000100007, 0.000158225, 0.00020982, 0.000250411, 0.000281958, 0.000308152", \
            "1.4379e-05, 6.73179e-05, 0.000114514, 0.000167268, 0.000216791, 0.000258373, 0.000292979", \
            "0.000502802, 0.000238361, 0.000215415, 0.000216363, 0.000235813, 0.000263892, 0.000293886", \
            "0.00190928, 0.0010112, 0.000813639, 0.000648445, 0.000526875, 0.000450945, 0.000411413" \
          );
        }
      }
      internal_power () {
        related_pin : "B2";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00616988, 0.00636754, 0.0063962, 0.00642021, 0.00644013, 0.00645559, 0.00646563", \
            "0.00594754, 0.00626085, 0.00632298, 0.0063736, 0.00641258, 0.00644079, 0.00645898", \
            "0.00590985, 0.00618908, 0.00626395, 0.00633038, 0.00638289, 0.00642115, 0.00644619", \
            "0.0059653, 0.00611866, 0.00619392, 0.00627081, 0.00633806, 0.00639028, 0.00642523", \
            "0.00621902, 0.00614411, 0.00617633, 0.00623071, 0.00629467, 0.0063537, 0.00639904", \
            "0.00689712, 0.00646331, 0.00638714, 0.00634569, 0.00634215, 0.00636506, 0.00639628", \
            "0.00850886, 0.00747042, 0.00720237, 0.00695542, 0.00675479, 0.00661891, 0.00654175" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000159039, 0.000302019, 0.000313986, 0.000322902, 0.000330544, 0.0003386, 0.00034911", \
            "-4.49665e-05, 0.0002459, 0.000288744, 0.000319943, 0.000342815, 0.000360722, 0.000377416", \
            "-8.19443e-05, 0.000187792, 0.000247441, 0.000293001, 0.000327057, 0.000352783, 0.000374619", \
            "-1.91222e-05, 0.000128639, 0.000192898, 0.000250906, 0.00029806, 0.000334445, 0.00036391", \
            "0.00026289, 0.000156152, 0.00018488, 0.000228599, 0.000275063, 0.000316448, 0.000351722", \
            "0.00100506, 0.000487716, 0.000405731, 0.000359353, 0.00034623, 0.000353975, 0.000371887", \
            "0.00272345, 0.00157762, 0.00128071, 0.00101408, 0.000801671, 0.00065448, 0.00056402" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00300372;
      rise_capacitance : 0.00298545;
      fall_capacitance : 0.003022;
    }
    pin (A2) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00301106;
      rise_capacitance : 0.00301141;
      fall_capacitance : 0.00301071;
    }
    pin (B1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00315038;
      rise_capacitance : 0.00317024;
      fall_capacitance : 0.00313052;
    }
    pin (B2) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00321651;
      rise_capacitance : 0.0032173;
      fall_capacitance : 0.00321571;
    }
  }
  cell (hnor4_1) {
    area : 10.8864;
    cell_leakage_power : 424.925;
    leakage_power () {
      value : 526.364;
      when : "!A&!B&!C&!D&Y";
    }
    leakage_power () {
      value : 469.336;
      when : "!A&!B&!C&D&!Y";
    }
    leakage_power () {
      value : 608.784;
      when : "!A&!B&C&!D&!Y";
    }
    leakage_power () {
      value : 248.105;
      when : "!A&!B&C&D&!Y";
    }
    leakage_power () {
      value : 777.976;
      when : "!A&B&!C&!D&!Y";
    }
    leakage_power () {
      value : 252.411;
      when : "!A&B&!C&D&!Y";
    }
    leakage_power () {
      value : 431.993;
      when : "!A&B&C&!D&!Y";
    }
    leakage_power () {
      value : 211.493;
      when : "!A&B&C&D&!Y";
    }
    leakage_power () {
      value : 944.057;
      when : "A&!B&!C&!D&!Y";
    }
    leakage_power () {
      value : 256.251;
      when : "A&!B&!C&D&!Y";
    }
    leakage_power () {
      value : 435.438;
      when : "A&!B&C&!D&!Y";
    }
    leakage_power () {
      value : 211.516;
      when : "A&!B&C&D&!Y";
    }
    leakage_power () {
      value : 609.165;
      when : "A&B&!C&!D&!Y";
    }
    leakage_power () {
      value : 218.738;
      when : "A&B&!C&D&!Y";
    }
    leakage_power () {
      value : 399;
      when : "A&B&C&!D&!Y";
    }
    leakage_power () {
      value : 198.179;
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
            "0.178134, 0.613613, 0.915016, 1.41324, 2.24727, 3.63726, 5.95382", \
            "0.203506, 0.640899, 0.943095, 1.4419, 2.27638, 3.66666, 5.9834", \
            "0.2254, 0.662621, 0.964971, 1.46409, 2.29885, 3.68936, 6.00627", \
            "0.26293, 0.700151, 1.00257, 1.50194, 2.33708, 3.72792, 6.04512", \
            "0.313157, 0.768922, 1.07114, 1.57048, 2.40581, 3.79702, 6.11458", \
            "0.375863, 0.896888, 1.20377, 1.70272, 2.53777, 3.92896, 6.24676", \
            "0.447399, 1.09387, 1.44176, 1.9679, 2.80327, 4.19317, 6.51006" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.147612, 0.731305, 1.13628, 1.80699, 2.92983, 4.80134, 7.92054", \
            "0.147623, 0.730887, 1.13651, 1.80687, 2.92976, 4.80135, 7.92051", \
            "0.147738, 0.731292, 1.1363, 1.807, 2.92984, 4.80133, 7.92055", \
            "0.156409, 0.731328, 1.13634, 1.80704, 2.92985, 4.80133, 7.92055", \
            "0.184024, 0.736218, 1.13647, 1.8069, 2.92978, 4.80135, 7.92052", \
            "0.244031, 0.781455, 1.16121, 1.81259, 2.92986, 4.80132, 7.92056", \
            "0.37458, 0.921439, 1.2821, 1.88957, 2.95917, 4.80201, 7.92053" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391982, 0.127167, 0.185326, 0.28083, 0.439793, 0.704337, 1.14453", \
            "0.0764749, 0.163423, 0.221608, 0.317047, 0.47609, 0.74049, 1.18075", \
            "0.106967, 0.199501, 0.257699, 0.353101, 0.512276, 0.776761, 1.21696", \
            "0.15185, 0.272872, 0.330811, 0.426294, 0.585255, 0.849597, 1.28982", \
            "0.214162, 0.396232, 0.473459, 0.573439, 0.732131, 0.996232, 1.43625", \
            "0.295483, 0.571751, 0.690134, 0.839197, 1.02653, 1.29035, 1.72961", \
            "0.39593, 0.809379, 0.990899, 1.22077, 1.50861, 1.86416, 2.31878" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0357431, 0.148499, 0.225501, 0.352962, 0.565323, 0.920239, 1.51118", \
            "0.0415358, 0.148166, 0.225405, 0.352965, 0.56571, 0.920078, 1.51098", \
            "0.0589329, 0.149537, 0.225213, 0.352456, 0.565785, 0.9203, 1.51117", \
            "0.0907662, 0.169951, 0.233755, 0.353749, 0.565744, 0.920075, 1.51099", \
            "0.144381, 0.243239, 0.289845, 0.385277, 0.572706, 0.920256, 1.51104", \
            "0.231599, 0.382686, 0.442494, 0.520836, 0.660307, 0.952178, 1.51169", \
            "0.370023, 0.611444, 0.703725, 0.817956, 0.96361, 1.17363, 1.62114" \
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
            "0.172308, 0.607675, 0.909085, 1.4073, 2.24133, 3.63133, 5.94788", \
            "0.196291, 0.633545, 0.935703, 1.43447, 2.26892, 3.65917, 5.97592", \
            "0.21854, 0.655498, 0.957833, 1.45691, 2.29164, 3.68213, 5.99903", \
            "0.258095, 0.696092, 0.998445, 1.49778, 2.33289, 3.7237, 6.04086", \
            "0.313033, 0.77581, 1.078, 1.5773, 2.41259, 3.80374, 6.12128", \
            "0.384002, 0.931426, 1.238, 1.737, 2.57203, 3.96319, 6.28091", \
            "0.477197, 1.17775, 1.53435, 2.06131, 2.89555, 4.28536, 6.60215" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.147599, 0.731219, 1.13638, 1.80696, 2.92982, 4.80134, 7.92053", \
            "0.147606, 0.730946, 1.13626, 1.80701, 2.92985, 4.80132, 7.92056", \
            "0.148038, 0.731003, 1.13626, 1.80702, 2.92984, 4.80134, 7.92054", \
            "0.160986, 0.731244, 1.13646, 1.80702, 2.92985, 4.80126, 7.92056", \
            "0.199351, 0.737372, 1.1363, 1.80699, 2.92983, 4.80134, 7.92054", \
            "0.277693, 0.791703, 1.16474, 1.81197, 2.92976, 4.80135, 7.92051", \
            "0.417816, 0.964405, 1.30785, 1.89906, 2.95849, 4.80131, 7.92055" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393109, 0.124752, 0.182647, 0.277543, 0.436163, 0.700207, 1.14017", \
            "0.0756215, 0.160999, 0.218938, 0.313869, 0.472504, 0.736569, 1.17654", \
            "0.104624, 0.197277, 0.25494, 0.34995, 0.508674, 0.772848, 1.21277", \
            "0.146823, 0.270259, 0.328103, 0.423121, 0.581691, 0.845712, 1.28565", \
            "0.204422, 0.391748, 0.469814, 0.570166, 0.728542, 0.992331, 1.43208", \
            "0.277919, 0.563392, 0.683547, 0.834054, 1.02271, 1.2864, 1.72542", \
            "0.365, 0.794547, 0.979206, 1.21207, 1.50205, 1.85932, 2.31453" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033445, 0.144462, 0.221469, 0.349172, 0.562014, 0.916281, 1.50699", \
            "0.0397082, 0.144621, 0.221641, 0.349195, 0.562015, 0.916308, 1.50703", \
            "0.0571375, 0.146178, 0.221727, 0.348944, 0.561871, 0.916407, 1.50723", \
            "0.0887139, 0.167674, 0.230865, 0.350194, 0.562063, 0.916322, 1.50705", \
            "0.141967, 0.241683, 0.288131, 0.382556, 0.569261, 0.916449, 1.50715", \
            "0.228418, 0.381159, 0.44142, 0.519894, 0.65787, 0.948884, 1.50773", \
            "0.366052, 0.610559, 0.702824, 0.817245, 0.962598, 1.17182, 1.61816" \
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
            "0.157766, 0.593189, 0.894581, 1.3928, 2.22683, 3.61682, 5.93338", \
            "0.179599, 0.616926, 0.918987, 1.41778, 2.25227, 3.64254, 5.95927", \
            "0.202479, 0.639446, 0.941774, 1.44089, 2.27569, 3.66618, 5.98307", \
            "0.245527, 0.685279, 0.987651, 1.48701, 2.32211, 3.71296, 6.03013", \
            "0.306516, 0.779029, 1.08128, 1.58059, 2.41589, 3.80705, 6.12459", \
            "0.387779, 0.965971, 1.27157, 1.77046, 2.60536, 3.99637, 6.31401", \
            "0.50491, 1.2609, 1.62952, 2.15588, 2.98961, 4.37909, 6.69558" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.147612, 0.731326, 1.1362, 1.80702, 2.92983, 4.80134, 7.92054", \
            "0.147631, 0.731163, 1.13656, 1.80681, 2.9297, 4.80134, 7.92052", \
            "0.149388, 0.730803, 1.13657, 1.8068, 2.92973, 4.80129, 7.92055", \
            "0.168753, 0.731339, 1.13647, 1.8069, 2.92978, 4.80135, 7.92052", \
            "0.219466, 0.738367, 1.1362, 1.80701, 2.92985, 4.80133, 7.92055", \
            "0.307069, 0.806045, 1.16903, 1.81112, 2.92982, 4.80129, 7.92056", \
            "0.440842, 1.01478, 1.34207, 1.91324, 2.95736, 4.80126, 7.92056" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0377875, 0.121508, 0.178937, 0.273483, 0.431814, 0.695636, 1.13542", \
            "0.0732758, 0.158205, 0.215508, 0.310088, 0.468479, 0.73234, 1.17212", \
            "0.100334, 0.194061, 0.25144, 0.346255, 0.504634, 0.768632, 1.20837", \
            "0.139012, 0.266834, 0.324683, 0.419343, 0.577704, 0.841532, 1.2813", \
            "0.190665, 0.38622, 0.465438, 0.566384, 0.724514, 0.988129, 1.42771", \
            "0.254666, 0.553608, 0.67597, 0.828252, 1.01847, 1.28212, 1.72104", \
            "0.326375, 0.776875, 0.966172, 1.20212, 1.49493, 1.85414, 2.3101" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0300278, 0.140821, 0.21771, 0.345268, 0.558075, 0.91226, 1.50286", \
            "0.037739, 0.140882, 0.217658, 0.345196, 0.558109, 0.912314, 1.50292", \
            "0.0554964, 0.142809, 0.218008, 0.345265, 0.557679, 0.912237, 1.50302", \
            "0.0870299, 0.165272, 0.227786, 0.346247, 0.558146, 0.912312, 1.50292", \
            "0.139971, 0.240296, 0.286251, 0.379532, 0.565619, 0.912386, 1.50299", \
            "0.225868, 0.380245, 0.440281, 0.518982, 0.655608, 0.945388, 1.50349", \
            "0.363384, 0.609788, 0.701747, 0.81622, 0.961291, 1.16969, 1.61486" \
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
            "0.133193, 0.570866, 0.872527, 1.37092, 2.2051, 3.59515, 5.91174", \
            "0.150992, 0.591184, 0.893933, 1.39324, 2.2281, 3.61861, 5.93553", \
            "0.17546, 0.613466, 0.916541, 1.41629, 2.25159, 3.64246, 5.95962", \
            "0.223293, 0.661306, 0.963886, 1.46369, 2.29935, 3.69064, 6.00816", \
            "0.288779, 0.762718, 1.06341, 1.5619, 2.39698, 3.78825, 6.10599", \
            "0.375772, 0.971214, 1.27077, 1.76528, 2.59724, 3.98657, 6.30342", \
            "0.495132, 1.28601, 1.66568, 2.18606, 3.00977, 4.39229, 6.70429" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.147581, 0.730802, 1.13657, 1.80683, 2.92972, 4.80133, 7.92053", \
            "0.146868, 0.731164, 1.13634, 1.80704, 2.92986, 4.80128, 7.92057", \
            "0.151973, 0.73079, 1.13644, 1.80703, 2.92986, 4.80126, 7.92056", \
            "0.180783, 0.731125, 1.13657, 1.80697, 2.9297, 4.80131, 7.92054", \
            "0.237296, 0.739883, 1.13652, 1.80683, 2.92972, 4.80133, 7.92053", \
            "0.323621, 0.829337, 1.17886, 1.81134, 2.92986, 4.80128, 7.92057", \
            "0.457706, 1.08154, 1.39924, 1.94569, 2.96395, 4.80133, 7.92055" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347928, 0.117787, 0.175121, 0.269596, 0.427849, 0.691738, 1.1314", \
            "0.069165, 0.154474, 0.212005, 0.30644, 0.464766, 0.72857, 1.16829", \
            "0.0935186, 0.190576, 0.247965, 0.342669, 0.500915, 0.764855, 1.20455", \
            "0.127485, 0.263041, 0.321078, 0.415577, 0.57397, 0.837768, 1.27749", \
            "0.171604, 0.37949, 0.46075, 0.562624, 0.720696, 0.984313, 1.42387", \
            "0.223954, 0.542573, 0.667988, 0.822416, 1.0143, 1.27819, 1.71716", \
            "0.27761, 0.757799, 0.952022, 1.19196, 1.48795, 1.84929, 2.30611" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260558, 0.136481, 0.213691, 0.340887, 0.553101, 0.90753, 1.49822", \
            "0.0356999, 0.136674, 0.213559, 0.34057, 0.553581, 0.907701, 1.4982", \
            "0.0537455, 0.138904, 0.213729, 0.341025, 0.553037, 0.907466, 1.49821", \
            "0.0850812, 0.162218, 0.223887, 0.341753, 0.553621, 0.9077, 1.4982", \
            "0.137648, 0.2386, 0.283708, 0.376041, 0.561282, 0.90772, 1.49824", \
            "0.223413, 0.378522, 0.43841, 0.51717, 0.652523, 0.94137, 1.49864", \
            "0.362861, 0.608028, 0.699524, 0.813873, 0.959086, 1.16674, 1.61072" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00862625, 0.0087134, 0.00872126, 0.00872573, 0.00872715, 0.00872543, 0.00872", \
            "0.00849247, 0.00863715, 0.0086652, 0.00868741, 0.008702, 0.00870929, 0.00870971", \
            "0.00845317, 0.00858979, 0.00862464, 0.00865685, 0.00868074, 0.0086953, 0.00870084", \
            "0.00842016, 0.00852981, 0.00856859, 0.00860892, 0.00864493, 0.0086703, 0.00868443", \
            "0.00840919, 0.00848302, 0.00851486, 0.00855323, 0.00859407, 0.00863012, 0.00865565", \
            "0.0085431, 0.00850537, 0.00851269, 0.00852929, 0.0085555, 0.00858769, 0.00861816", \
            "0.0094169, 0.00889345, 0.00880196, 0.00872874, 0.00867672, 0.00864759, 0.00863813" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0007086, 0.000826261, 0.000852204, 0.000878285, 0.000904797, 0.000931852, 0.000959979", \
            "0.000592844, 0.000750171, 0.000783923, 0.000814527, 0.000844128, 0.000873166, 0.000902539", \
            "0.000559355, 0.000722732, 0.000763741, 0.000797778, 0.000829911, 0.000860664, 0.000891146", \
            "0.000586734, 0.000714135, 0.000751208, 0.000785877, 0.000819214, 0.00085094, 0.000882103", \
            "0.000800974, 0.00077865, 0.000792031, 0.000811548, 0.000834204, 0.000858786, 0.0008852", \
            "0.00145207, 0.00110156, 0.00103449, 0.000985846, 0.000955014, 0.000939839, 0.000937861", \
            "0.00304631, 0.00214182, 0.00187937, 0.00163861, 0.00143662, 0.00128163, 0.00117216" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00773486, 0.00781801, 0.00782588, 0.00783067, 0.00783281, 0.00783246, 0.00782937", \
            "0.00760385, 0.00774296, 0.00777132, 0.00779321, 0.00780806, 0.00781639, 0.00781895", \
            "0.00756596, 0.00769629, 0.00773132, 0.00776315, 0.00778717, 0.00780264, 0.00781022", \
            "0.0075353, 0.0076398, 0.00767803, 0.0077174, 0.00775201, 0.00777777, 0.00779355", \
            "0.00753746, 0.00759823, 0.00762808, 0.00766423, 0.00770329, 0.00773876, 0.00776529", \
            "0.00774056, 0.00764983, 0.00764783, 0.00765671, 0.0076771, 0.00770557, 0.0077346", \
            "0.0087726, 0.00813267, 0.00801068, 0.00790989, 0.00783542, 0.00779017, 0.00777072" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000549771, 0.000628483, 0.000645484, 0.00066245, 0.00067957, 0.000696869, 0.000714608", \
            "0.000418902, 0.000569119, 0.000596307, 0.000620644, 0.00064276, 0.000663271, 0.000683027", \
            "0.000373345, 0.000540242, 0.000575926, 0.000605585, 0.00063159, 0.000654722, 0.000676168", \
            "0.00039044, 0.000522008, 0.000559138, 0.000592084, 0.000621321, 0.00064686, 0.000669934", \
            "0.000598568, 0.00057424, 0.000590267, 0.000610943, 0.000632384, 0.000653058, 0.000672983", \
            "0.00123885, 0.000879446, 0.000816137, 0.000771415, 0.000742991, 0.00072741, 0.000721705", \
            "0.00278795, 0.00188753, 0.00163083, 0.0013978, 0.00120371, 0.00105423, 0.00094614" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00688956, 0.00697299, 0.00698122, 0.00698657, 0.00698962, 0.00699076, 0.00699012", \
            "0.0067564, 0.00689751, 0.00692621, 0.00694886, 0.00696477, 0.00697468, 0.00697975", \
            "0.00671863, 0.00684966, 0.00688547, 0.00691794, 0.00694358, 0.00695977, 0.00697028", \
            "0.00669426, 0.00679281, 0.00683182, 0.00687165, 0.00690719, 0.00693449, 0.00695279", \
            "0.00673886, 0.00676693, 0.00679217, 0.00682528, 0.00686337, 0.00689907, 0.0069272", \
            "0.00708623, 0.00688358, 0.00685951, 0.00685078, 0.00685853, 0.00687922, 0.00690472", \
            "0.00828634, 0.00750845, 0.0073386, 0.00719239, 0.00707948, 0.00700569, 0.00696773" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000257997, 0.000324878, 0.000335576, 0.000345307, 0.000354367, 0.000362865, 0.000370925", \
            "0.000135919, 0.000307831, 0.000334155, 0.000354894, 0.000371395, 0.000384677, 0.000395734", \
            "8.68884e-05, 0.000279334, 0.000315881, 0.000344003, 0.000365904, 0.000382826, 0.000396229", \
            "0.000102492, 0.000253239, 0.000294423, 0.000328759, 0.000356296, 0.000377337, 0.000393517", \
            "0.000312574, 0.000291429, 0.000313563, 0.000338827, 0.000361988, 0.000380986, 0.000396053", \
            "0.000950362, 0.000577932, 0.000520011, 0.000482217, 0.000459509, 0.000446457, 0.000439331", \
            "0.00246807, 0.0015544, 0.00130303, 0.00107916, 0.000895717, 0.000754958, 0.000651261" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00606625, 0.00621825, 0.00623347, 0.00624376, 0.00625045, 0.00625462, 0.00625712", \
            "0.00585928, 0.00609098, 0.00614101, 0.0061806, 0.00620913, 0.00622822, 0.00624042", \
            "0.00584005, 0.00601919, 0.00607856, 0.00613229, 0.00617478, 0.00620507, 0.00622526", \
            "0.00590068, 0.00596108, 0.00601188, 0.00606947, 0.00612428, 0.00616841, 0.00619975", \
            "0.00613286, 0.00600326, 0.00600809, 0.00603503, 0.00607839, 0.00612591, 0.00616746", \
            "0.00673712, 0.00630582, 0.00621765, 0.00615512, 0.00612677, 0.00613085, 0.00615428", \
            "0.00816589, 0.0072218, 0.00696972, 0.00672913, 0.0065232, 0.00637384, 0.00628615" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000108503, 9.82259e-06, 1.89778e-05, 2.48173e-05, 2.8313e-05, 3.00882e-05, 3.05159e-05", \
            "-0.000259374, -3.29148e-06, 2.95628e-05, 5.19906e-05, 6.66699e-05, 7.56183e-05, 8.0525e-05", \
            "-0.000310038, -3.98401e-05, 6.39796e-06, 3.95465e-05, 6.21175e-05, 7.64022e-05, 8.47493e-05", \
            "-0.000290962, -8.37501e-05, -2.81534e-05, 1.60011e-05, 4.82684e-05, 6.9645e-05, 8.27823e-05", \
            "-7.0587e-05, -7.15114e-05, -3.2233e-05, 7.97774e-06, 4.15775e-05, 6.5748e-05, 8.13365e-05", \
            "0.000591182, 0.000185893, 0.000141941, 0.000121833, 0.000115725, 0.000114648, 0.000113802", \
            "0.00217157, 0.00113095, 0.000884672, 0.000676658, 0.000514267, 0.000393552, 0.000304633" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00298679;
      rise_capacitance : 0.00296929;
      fall_capacitance : 0.0030043;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00303748;
      rise_capacitance : 0.00302172;
      fall_capacitance : 0.00305324;
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0030804;
      rise_capacitance : 0.00306584;
      fall_capacitance : 0.00309496;
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00326672;
      rise_capacitance : 0.00326604;
      fall_capacitance : 0.00326739;
    }
  }
}

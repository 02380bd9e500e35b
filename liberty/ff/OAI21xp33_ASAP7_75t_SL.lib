  cell (OAI21xp33_ASAP7_75t_SL) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 1848.1;
    leakage_power () {
      when : "!A1 & !A2 & !B";
      value : 587.45;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & B";
      value : 2743.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & !B";
      value : 1369.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & B";
      value : 2830.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & !B";
      value : 1369.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & B";
      value : 2760.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & !B";
      value : 1352.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & B";
      value : 1771.9;
      related_pg_pin : VDD;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.43877;
      rise_capacitance : 0.42892;
      fall_capacitance : 0.44863;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A2 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.082623, -0.082533, -0.082399, -0.082238, -0.082011, -0.081677, -0.081264");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.10486, 0.10485, 0.10476, 0.1047, 0.10464, 0.10449, 0.10418");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A2 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.10304, -0.10326, -0.10345, -0.10379, -0.10428, -0.10501, -0.10615");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.10285, 0.10304, 0.10316, 0.10335, 0.10371, 0.10432, 0.10563");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A2 & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.068854, -0.071191, -0.071726, -0.072148, -0.072505, -0.072767, -0.072896");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.072949, 0.073089, 0.073161, 0.073297, 0.073552, 0.073841, 0.074187");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.43913;
      rise_capacitance : 0.44541;
      fall_capacitance : 0.43284;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A1 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.10032, -0.1002, -0.10008, -0.099963, -0.099708, -0.099394, -0.098969");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.12241, 0.12238, 0.12235, 0.12235, 0.1223, 0.12217, 0.12187");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A1 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.12065, -0.12086, -0.12108, -0.12149, -0.12197, -0.12269, -0.12383");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.12017, 0.12044, 0.12064, 0.12094, 0.12133, 0.12198, 0.12332");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A1 & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("2.4792e-05, 3.7496e-05, 4.7739e-05, 6.2596e-05, 9.3146e-05, 0.00015129, 0.00026446");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("1.0175e-05, 8.5498e-07, -8.9095e-07, 5.0406e-07, 3.1995e-06, 1.715e-06, -8.7163e-06");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45004;
      rise_capacitance : 0.45504;
      fall_capacitance : 0.44504;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A1 & !A2";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.095332, -0.095342, -0.095297, -0.095263, -0.095279, -0.095249, -0.095173");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.099434, 0.097234, 0.096799, 0.096608, 0.09667, 0.096898, 0.09737");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!((A1 + A2) * B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.7186, 6.1468, 9.4047, 12.355, 16.777, 23.461, 33.484, 48.656, 71.581", \
          "5.4369, 6.925, 10.261, 13.25, 17.707, 24.42, 34.466, 49.655, 72.593", \
          "6.1817, 7.7759, 11.255, 14.318, 18.841, 25.612, 35.702, 50.926, 73.888", \
          "7.2837, 9.1156, 12.942, 16.196, 20.901, 27.832, 38.053, 53.379, 76.417", \
          "8.7343, 11.005, 15.543, 19.233, 24.386, 31.744, 42.339, 57.971, 81.246", \
          "9.5906, 12.164, 17.231, 21.271, 26.809, 34.563, 45.528, 61.484, 85.022", \
          "10.574, 13.513, 19.231, 23.724, 29.787, 38.111, 49.645, 66.126, 90.112", \
          "11.728, 15.098, 21.583, 26.622, 33.344, 42.429, 54.77, 72.051, 96.762", \
          "13.167, 17.061, 24.451, 30.132, 37.647, 47.69, 61.122, 79.562, 105.4" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.3094, 5.5008, 8.2089, 10.657, 14.324, 19.864, 28.17, 40.742, 59.737", \
          "5.4645, 6.7829, 9.6595, 12.194, 15.937, 21.543, 29.9, 42.511, 61.535", \
          "6.4282, 7.942, 11.115, 13.819, 17.728, 23.484, 31.968, 44.679, 63.777", \
          "7.6181, 9.4616, 13.203, 16.278, 20.59, 26.75, 35.602, 48.628, 67.978", \
          "9.045, 11.328, 15.903, 19.597, 24.662, 31.684, 41.432, 55.317, 75.422", \
          "9.9179, 12.454, 17.51, 21.582, 27.146, 34.797, 45.274, 59.936, 80.792", \
          "10.997, 13.817, 19.392, 23.87, 29.989, 38.382, 49.788, 65.528, 87.511", \
          "12.377, 15.527, 21.658, 26.556, 33.25, 42.446, 54.93, 72.028, 95.565", \
          "14.234, 17.793, 24.556, 29.895, 37.177, 47.205, 60.861, 79.556, 105.09" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.4407, 9.7441, 17.307, 24.171, 34.471, 50.057, 73.442, 108.86, 162.39", \
          "7.8632, 11.144, 18.661, 25.49, 35.746, 51.278, 74.604, 109.96, 163.43", \
          "9.7106, 12.962, 20.42, 27.204, 37.401, 52.864, 76.114, 111.39, 164.79", \
          "13.406, 16.598, 23.938, 30.63, 40.712, 56.037, 79.135, 114.26, 167.51", \
          "20.795, 23.871, 30.974, 37.483, 47.334, 62.382, 85.175, 119.98, 172.94", \
          "26.892, 29.871, 36.778, 43.136, 52.797, 67.617, 90.158, 124.71, 177.42", \
          "35.575, 38.416, 45.045, 51.188, 60.577, 75.073, 97.256, 131.44, 183.81", \
          "47.768, 50.415, 56.654, 62.495, 71.503, 85.543, 107.22, 140.89, 192.77", \
          "65.134, 67.505, 73.189, 78.599, 87.064, 100.45, 121.42, 154.35, 205.54" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.6668, 9.3647, 15.539, 21.143, 29.548, 42.264, 61.338, 90.218, 133.86", \
          "8.1284, 10.824, 16.992, 22.59, 30.986, 43.688, 62.742, 91.594, 135.2", \
          "10.023, 12.716, 18.877, 24.468, 32.853, 45.537, 64.566, 93.379, 136.93", \
          "13.802, 16.494, 22.643, 28.22, 36.583, 49.234, 68.211, 96.95, 140.39", \
          "21.313, 24.017, 30.157, 35.711, 44.035, 56.621, 75.498, 104.09, 147.31", \
          "27.465, 30.192, 36.336, 41.878, 50.172, 62.708, 81.505, 109.97, 153.02", \
          "36.155, 38.937, 45.109, 50.639, 58.899, 71.367, 90.053, 118.35, 161.15", \
          "48.217, 51.119, 57.369, 62.9, 71.123, 83.505, 102.04, 130.11, 172.55", \
          "65.114, 68.271, 74.713, 80.278, 88.472, 100.75, 119.09, 146.83, 188.79" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "0.35678, 0.35697, 0.35763, 0.35831, 0.35939, 0.36108, 0.36366, 0.36758, 0.37354", \
          "0.35749, 0.35565, 0.35379, 0.35328, 0.35332, 0.35415, 0.35607, 0.35952, 0.36513", \
          "0.38051, 0.37509, 0.36809, 0.3648, 0.36225, 0.36083, 0.36093, 0.36297, 0.36756", \
          "0.45171, 0.43995, 0.42209, 0.41199, 0.40239, 0.39424, 0.38848, 0.38573, 0.38662", \
          "0.62432, 0.60452, 0.56998, 0.54733, 0.52283, 0.49843, 0.47673, 0.45955, 0.44841", \
          "0.77617, 0.75245, 0.70862, 0.67796, 0.64281, 0.60542, 0.56947, 0.53809, 0.51412", \
          "0.99753, 0.97029, 0.91738, 0.87819, 0.83083, 0.77717, 0.72176, 0.66927, 0.62474", \
          "1.3126, 1.2824, 1.2213, 1.1739, 1.1138, 1.0418, 0.96228, 0.88116, 0.80625", \
          "1.7647, 1.7321, 1.664, 1.609, 1.5366, 1.4452, 1.338, 1.2207, 1.1036" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "-0.062775, -0.062687, -0.062252, -0.061757, -0.060951, -0.059676, -0.057718, -0.054719, -0.05016", \
          "-0.050585, -0.052769, -0.055141, -0.055986, -0.056343, -0.056018, -0.054789, -0.052329, -0.048156", \
          "-0.023523, -0.029699, -0.037809, -0.041748, -0.044998, -0.047192, -0.047992, -0.047094, -0.044068", \
          "0.047522, 0.034262, 0.014041, 0.0024991, -0.0086213, -0.018327, -0.025669, -0.030123, -0.031215", \
          "0.21337, 0.19114, 0.1523, 0.12675, 0.099003, 0.071173, 0.046036, 0.025475, 0.010951", \
          "0.3583, 0.33171, 0.2825, 0.248, 0.20838, 0.16603, 0.12501, 0.088597, 0.059751", \
          "0.56929, 0.53876, 0.47942, 0.43541, 0.38215, 0.32165, 0.2589, 0.19894, 0.14715", \
          "0.86942, 0.83559, 0.76713, 0.71392, 0.64649, 0.56547, 0.47585, 0.38394, 0.29824", \
          "1.3, 1.2635, 1.1872, 1.1256, 1.0443, 0.94174, 0.82124, 0.68895, 0.55618" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.711, 6.1551, 9.4375, 12.405, 16.847, 23.561, 33.624, 48.855, 71.868", \
          "6.0104, 7.5896, 11.046, 14.1, 18.619, 25.396, 35.508, 50.777, 73.816", \
          "7.2481, 9.0367, 12.795, 16.013, 20.687, 27.6, 37.823, 53.177, 76.28", \
          "9.0764, 11.238, 15.602, 19.191, 24.248, 31.527, 42.071, 57.69, 80.998", \
          "10.311, 12.725, 17.529, 21.413, 26.798, 34.417, 45.283, 61.184, 84.723", \
          "11.862, 14.571, 19.901, 24.155, 29.976, 38.077, 49.428, 65.784, 89.714", \
          "13.873, 16.925, 22.863, 27.557, 33.918, 42.653, 54.693, 71.74, 96.304", \
          "16.58, 20.043, 26.682, 31.88, 38.876, 48.399, 61.356, 79.397, 104.94", \
          "20.248, 24.216, 31.666, 37.422, 45.123, 55.549, 69.622, 88.973, 115.92", \
          "25.367, 29.988, 38.422, 44.815, 53.292, 64.714, 80.071, 101.04, 129.88" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.0375, 5.236, 7.9531, 10.406, 14.076, 19.619, 27.925, 40.497, 59.49", \
          "5.0366, 6.3971, 9.3277, 11.888, 15.654, 21.279, 29.649, 42.268, 61.296", \
          "5.7485, 7.3533, 10.648, 13.414, 17.378, 23.179, 31.696, 44.431, 63.544", \
          "6.3793, 8.3994, 12.396, 15.609, 20.048, 26.318, 35.257, 48.347, 67.741", \
          "6.5712, 8.8612, 13.347, 16.902, 21.735, 28.428, 37.78, 51.245, 70.952", \
          "6.6289, 9.2269, 14.282, 18.253, 23.593, 30.868, 40.83, 54.885, 75.115", \
          "6.5148, 9.4646, 15.16, 19.61, 25.559, 33.578, 44.38, 59.311, 80.374", \
          "6.1806, 9.5466, 15.965, 20.949, 27.592, 36.504, 48.388, 64.543, 86.863", \
          "5.5707, 9.4429, 16.684, 22.247, 29.638, 39.539, 52.697, 70.412, 94.477", \
          "4.5898, 9.1147, 17.346, 23.557, 31.754, 42.716, 57.291, 76.866, 103.2" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "7.0695, 10.386, 17.977, 24.866, 35.198, 50.83, 74.278, 109.78, 163.43", \
          "8.4526, 11.771, 19.362, 26.251, 36.585, 52.217, 75.665, 111.17, 164.82", \
          "10.242, 13.564, 21.159, 28.049, 38.384, 54.016, 77.465, 112.97, 166.62", \
          "13.795, 17.133, 24.743, 31.639, 41.977, 57.613, 81.063, 116.57, 170.22", \
          "16.72, 20.08, 27.708, 34.611, 44.954, 60.594, 84.047, 119.55, 173.21", \
          "20.804, 24.207, 31.874, 38.79, 49.144, 64.792, 88.251, 123.76, 177.42", \
          "26.487, 29.978, 37.719, 44.664, 55.039, 70.702, 94.171, 129.69, 183.35", \
          "34.428, 38.093, 45.986, 52.987, 63.404, 79.098, 102.59, 138.12, 191.8", \
          "45.274, 49.286, 57.48, 64.591, 75.093, 90.849, 114.38, 149.95, 203.64", \
          "60.106, 64.816, 73.616, 80.952, 91.623, 107.5, 131.13, 166.75, 220.49" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.6598, 8.3488, 14.503, 20.088, 28.465, 41.138, 60.148, 88.931, 132.43", \
          "7.0172, 9.7087, 15.865, 21.451, 29.828, 42.502, 61.512, 90.295, 133.79", \
          "8.7665, 11.466, 17.629, 23.217, 31.596, 44.271, 63.282, 92.066, 135.56", \
          "12.219, 14.949, 21.139, 26.737, 35.124, 47.804, 66.819, 95.606, 139.11", \
          "15.039, 17.81, 24.035, 29.646, 38.043, 50.731, 69.751, 98.541, 142.04", \
          "18.944, 21.796, 28.091, 33.728, 42.144, 54.846, 73.876, 102.67, 146.18", \
          "24.314, 27.325, 33.758, 39.446, 47.901, 60.632, 79.682, 108.49, 152.01", \
          "31.695, 35.016, 41.723, 47.513, 56.047, 68.835, 87.925, 116.77, 160.3", \
          "41.546, 45.463, 52.702, 58.692, 67.379, 80.279, 99.451, 128.35, 171.92", \
          "54.588, 59.651, 67.929, 74.316, 83.306, 96.432, 115.76, 144.77, 188.42" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "0.29957, 0.29982, 0.30057, 0.30135, 0.30256, 0.30444, 0.3073, 0.31166, 0.31827", \
          "0.29799, 0.29634, 0.29475, 0.29441, 0.29465, 0.29574, 0.29799, 0.3019, 0.30818", \
          "0.31954, 0.31455, 0.30817, 0.30524, 0.30307, 0.30205, 0.30261, 0.30521, 0.31054", \
          "0.38458, 0.37368, 0.35719, 0.34791, 0.33916, 0.33187, 0.32696, 0.32509, 0.32698", \
          "0.44691, 0.43232, 0.40856, 0.39408, 0.37943, 0.36598, 0.35528, 0.34837, 0.34618", \
          "0.54004, 0.52164, 0.4896, 0.46862, 0.44598, 0.42355, 0.40378, 0.38846, 0.37913", \
          "0.67623, 0.65419, 0.61348, 0.58503, 0.55247, 0.51792, 0.48488, 0.45632, 0.43503", \
          "0.87451, 0.84919, 0.80002, 0.76362, 0.71968, 0.66996, 0.61878, 0.57055, 0.53009", \
          "1.1565, 1.1285, 1.0717, 1.0276, 0.97181, 0.90496, 0.83133, 0.75641, 0.68764", \
          "1.5611, 1.5308, 1.4675, 1.4163, 1.349, 1.2641, 1.1647, 1.0561, 0.94799" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "-0.040242, -0.039907, -0.038936, -0.037968, -0.036459, -0.034129, -0.030594, -0.025212, -0.017055", \
          "-0.039773, -0.041419, -0.042895, -0.043095, -0.0426, -0.041099, -0.038199, -0.033286, -0.025466", \
          "-0.019562, -0.024688, -0.031166, -0.034064, -0.036092, -0.036786, -0.035656, -0.032105, -0.025285", \
          "0.041007, 0.029705, 0.012668, 0.0031424, -0.0057472, -0.01299, -0.017563, -0.018679, -0.015448", \
          "0.099307, 0.084154, 0.059528, 0.044582, 0.029528, 0.01586, 0.0052421, -0.0011417, -0.0021685", \
          "0.18667, 0.16754, 0.13428, 0.11254, 0.089151, 0.066107, 0.04602, 0.030862, 0.022382", \
          "0.31471, 0.29179, 0.24947, 0.21994, 0.1862, 0.1505, 0.11656, 0.087585, 0.066619", \
          "0.50141, 0.47506, 0.42391, 0.38608, 0.34045, 0.28893, 0.23605, 0.18654, 0.14557", \
          "0.76719, 0.73796, 0.67886, 0.63301, 0.57503, 0.50561, 0.42931, 0.35194, 0.28141", \
          "1.1486, 1.1171, 1.0512, 0.99795, 0.92794, 0.8397, 0.73647, 0.62391, 0.51234" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "3.626, 4.4354, 6.2736, 7.9342, 10.419, 14.173, 19.799, 28.313, 34.093, 41.175", \
          "4.9199, 5.8337, 7.821, 9.5622, 12.123, 15.944, 21.624, 30.18, 35.977, 43.074", \
          "6.0869, 7.16, 9.4032, 11.299, 14.018, 17.988, 23.798, 32.46, 38.301, 45.435", \
          "7.7176, 9.0569, 11.778, 14.001, 17.088, 21.442, 27.618, 36.604, 42.586, 49.846", \
          "10.073, 11.765, 15.171, 17.916, 21.657, 26.787, 33.804, 43.633, 50.013, 57.644", \
          "11.726, 13.622, 17.421, 20.477, 24.636, 30.309, 37.979, 48.535, 55.286, 63.28", \
          "13.926, 16.052, 20.275, 23.665, 28.279, 34.573, 43.046, 54.574, 61.854, 70.385", \
          "16.887, 19.281, 23.966, 27.7, 32.785, 39.736, 49.109, 61.815, 69.778, 79.037", \
          "18.778, 21.33, 26.271, 30.187, 35.511, 42.799, 52.648, 66.009, 74.371, 84.068", \
          "21.001, 23.73, 28.947, 33.051, 38.618, 46.242, 56.569, 70.61, 79.398, 89.575" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "4.6848, 5.8612, 8.5478, 10.982, 14.631, 20.147, 28.418, 40.938, 49.439, 59.854", \
          "5.1566, 6.3716, 9.1134, 11.578, 15.255, 20.797, 29.089, 41.625, 50.133, 60.554", \
          "5.6231, 6.9084, 9.7527, 12.274, 16.005, 21.595, 29.927, 42.494, 51.014, 61.446", \
          "6.2335, 7.683, 10.782, 13.452, 17.329, 23.054, 31.499, 44.157, 52.714, 63.178", \
          "6.7743, 8.5423, 12.182, 15.197, 19.439, 25.52, 34.284, 47.21, 55.88, 66.442", \
          "6.889, 8.8831, 12.935, 16.231, 20.791, 27.205, 36.286, 49.492, 58.283, 68.953", \
          "6.8073, 9.0749, 13.641, 17.307, 22.304, 29.2, 38.767, 52.428, 61.425, 72.281", \
          "6.448, 9.0349, 14.209, 18.328, 23.879, 31.423, 41.684, 56.037, 65.361, 76.522", \
          "6.1315, 8.8999, 14.419, 18.795, 24.672, 32.607, 43.309, 58.124, 67.673, 79.05", \
          "5.7064, 8.6725, 14.562, 19.215, 25.443, 33.811, 45.015, 60.373, 70.197, 81.84" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "4.9761, 6.7798, 10.908, 14.654, 20.273, 28.774, 41.525, 60.832, 73.944, 90.009", \
          "6.3955, 8.2017, 12.332, 16.079, 21.699, 30.201, 42.953, 62.26, 75.371, 91.437", \
          "8.2229, 10.037, 14.175, 17.925, 23.548, 32.051, 44.804, 64.112, 77.224, 93.29", \
          "11.825, 13.669, 17.837, 21.599, 27.232, 35.743, 48.501, 67.813, 80.927, 96.994", \
          "18.832, 20.786, 25.069, 28.879, 34.55, 43.091, 55.871, 75.199, 88.318, 104.39", \
          "24.427, 26.518, 30.946, 34.818, 40.539, 49.118, 61.927, 81.275, 94.402, 110.48", \
          "32.136, 34.479, 39.183, 43.175, 48.994, 57.649, 70.515, 89.904, 103.05, 119.14", \
          "42.496, 45.289, 50.499, 54.716, 60.722, 69.525, 82.501, 101.97, 115.14, 131.26", \
          "48.986, 52.118, 57.722, 62.118, 68.275, 77.199, 90.265, 109.8, 123, 139.14", \
          "56.446, 60.017, 66.145, 70.783, 77.147, 86.236, 99.427, 119.05, 132.29, 148.46" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "6.2383, 8.9251, 15.076, 20.658, 29.035, 41.71, 60.728, 89.531, 109.1, 133.07", \
          "7.5393, 10.206, 16.316, 21.866, 30.199, 42.819, 61.774, 90.509, 110.04, 133.98", \
          "9.2289, 11.87, 17.926, 23.433, 31.71, 44.261, 63.133, 91.778, 111.26, 135.16", \
          "12.608, 15.198, 21.148, 26.569, 34.733, 47.143, 65.852, 94.318, 113.71, 137.52", \
          "19.367, 21.854, 27.59, 32.84, 40.78, 52.908, 71.289, 99.397, 118.61, 142.24", \
          "24.942, 27.345, 32.905, 38.014, 45.768, 57.664, 75.774, 103.59, 122.65, 146.13", \
          "32.884, 35.166, 40.475, 45.382, 52.873, 64.438, 82.162, 109.56, 128.4, 151.68", \
          "44.035, 46.148, 51.105, 55.729, 62.85, 73.95, 91.133, 117.94, 136.49, 159.47", \
          "51.3, 53.303, 58.03, 62.471, 69.35, 80.148, 96.978, 123.4, 141.75, 164.54", \
          "59.917, 61.789, 66.244, 70.466, 77.059, 87.498, 103.91, 129.87, 148, 170.56" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "0.42989, 0.42967, 0.42944, 0.42933, 0.42925, 0.42918, 0.42913, 0.42909, 0.42907, 0.42905", \
          "0.4423, 0.43959, 0.43627, 0.43469, 0.43333, 0.43222, 0.43136, 0.43073, 0.43048, 0.43027", \
          "0.47572, 0.46862, 0.45899, 0.45401, 0.44947, 0.44559, 0.4425, 0.44015, 0.43922, 0.43843", \
          "0.56739, 0.5525, 0.52956, 0.51623, 0.50303, 0.49089, 0.48062, 0.47238, 0.46902, 0.46614", \
          "0.78433, 0.75957, 0.71617, 0.68744, 0.65597, 0.62391, 0.59407, 0.56813, 0.55698, 0.54712", \
          "0.97447, 0.94492, 0.89012, 0.85615, 0.81552, 0.76629, 0.71171, 0.66835, 0.64902, 0.6316", \
          "1.2515, 1.2176, 1.1519, 1.1138, 1.0634, 0.99931, 0.92367, 0.84036, 0.80253, 0.77276", \
          "1.6456, 1.6081, 1.5322, 1.4881, 1.4285, 1.3498, 1.252, 1.1375, 1.0762, 1.0141", \
          "1.904, 1.8649, 1.7844, 1.7359, 1.6721, 1.5864, 1.4775, 1.3462, 1.2741, 1.1999", \
          "2.2112, 2.1708, 2.0862, 2.0322, 1.9646, 1.8722, 1.7524, 1.6041, 1.5209, 1.4336" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "-0.048531, -0.048456, -0.047911, -0.047299, -0.046314, -0.044762, -0.042384, -0.038746, -0.036266, -0.033221", \
          "-0.044188, -0.046676, -0.049281, -0.050128, -0.050408, -0.049891, -0.048307, -0.045256, -0.043004, -0.04015", \
          "-0.014886, -0.021877, -0.031081, -0.035575, -0.039316, -0.041905, -0.042978, -0.042223, -0.041027, -0.039134", \
          "0.071973, 0.05699, 0.034124, 0.021054, 0.008434, -0.002628, -0.011081, -0.016364, -0.017661, -0.017985", \
          "0.28064, 0.25554, 0.21167, 0.1828, 0.15142, 0.11991, 0.091385, 0.067932, 0.058633, 0.051157", \
          "0.46393, 0.43391, 0.37834, 0.33937, 0.2946, 0.24672, 0.20026, 0.15893, 0.14125, 0.126", \
          "0.73105, 0.69659, 0.62959, 0.5799, 0.51974, 0.45138, 0.38042, 0.31252, 0.28162, 0.25371", \
          "1.1112, 1.073, 0.99573, 0.93565, 0.85951, 0.76799, 0.66673, 0.56278, 0.51275, 0.46572", \
          "1.3603, 1.3206, 1.2386, 1.1737, 1.0896, 0.98588, 0.86755, 0.74185, 0.67966, 0.62007", \
          "1.6567, 1.6155, 1.5293, 1.4598, 1.368, 1.2522, 1.1161, 0.96659, 0.89061, 0.81642" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 & A2";
        cell_rise (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "3.2313, 4.0435, 5.884, 7.5447, 10.029, 13.781, 19.403, 27.911, 33.687, 40.764", \
          "4.4433, 5.3821, 7.3989, 9.1531, 11.724, 15.551, 21.233, 29.788, 35.583, 42.675", \
          "5.4783, 6.5973, 8.9026, 10.83, 13.578, 17.571, 23.396, 32.067, 37.91, 45.044", \
          "6.8822, 8.2831, 11.099, 13.378, 16.521, 20.93, 27.153, 36.175, 42.171, 49.442", \
          "8.903, 10.663, 14.174, 16.987, 20.808, 26.027, 33.136, 43.053, 49.474, 57.142", \
          "10.335, 12.301, 16.203, 19.327, 23.566, 29.335, 37.116, 47.791, 54.601, 62.652", \
          "12.254, 14.457, 18.783, 22.234, 26.923, 33.311, 41.903, 53.572, 60.929, 69.538", \
          "14.851, 17.337, 22.128, 25.919, 31.067, 38.101, 47.585, 60.44, 68.493, 77.848", \
          "16.515, 19.169, 24.223, 28.193, 33.575, 40.936, 50.888, 64.394, 72.848, 82.648", \
          "18.473, 21.319, 26.659, 30.816, 36.435, 44.122, 54.54, 68.717, 77.595, 87.878" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "3.9209, 5.099, 7.7874, 10.223, 13.872, 19.388, 27.658, 40.178, 48.679, 59.094", \
          "4.3627, 5.5903, 8.3454, 10.815, 14.496, 20.04, 28.332, 40.868, 49.376, 59.797", \
          "4.7712, 6.0872, 8.9654, 11.5, 15.242, 20.838, 29.172, 41.741, 50.261, 60.693", \
          "5.2499, 6.7635, 9.9392, 12.642, 16.546, 22.288, 30.743, 43.407, 51.966, 62.43", \
          "5.5565, 7.4309, 11.212, 14.294, 18.594, 24.719, 33.513, 46.457, 55.132, 65.699", \
          "5.5178, 7.6394, 11.865, 15.25, 19.889, 26.365, 35.491, 48.728, 57.53, 68.208", \
          "5.2618, 7.6784, 12.451, 16.226, 21.322, 28.301, 37.933, 51.641, 60.655, 71.526", \
          "4.7106, 7.4724, 12.886, 17.129, 22.797, 30.443, 40.79, 55.209, 64.559, 75.743", \
          "4.2892, 7.2492, 13.025, 17.535, 23.534, 31.58, 42.375, 57.266, 66.847, 78.252", \
          "3.7527, 6.9306, 13.098, 17.892, 24.249, 32.733, 44.036, 59.479, 69.34, 81.016" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "4.74, 6.536, 10.646, 14.377, 19.972, 28.437, 41.134, 60.358, 73.414, 89.411", \
          "6.2164, 8.0132, 12.124, 15.855, 21.45, 29.915, 42.612, 61.837, 74.893, 90.89", \
          "8.1286, 9.928, 14.042, 17.773, 23.37, 31.835, 44.533, 63.758, 76.814, 92.81", \
          "11.935, 13.745, 17.869, 21.604, 27.204, 35.672, 48.371, 67.597, 80.654, 96.651", \
          "19.479, 21.33, 25.494, 29.245, 34.857, 43.334, 56.04, 75.271, 88.329, 104.33", \
          "25.631, 27.538, 31.754, 35.527, 41.155, 49.645, 62.36, 81.597, 94.658, 110.66", \
          "34.283, 36.301, 40.625, 44.44, 50.101, 58.616, 71.349, 90.599, 103.66, 119.67", \
          "46.215, 48.452, 52.989, 56.888, 62.616, 71.18, 83.949, 103.22, 116.3, 132.31", \
          "53.85, 56.272, 60.986, 64.956, 70.738, 79.344, 92.143, 111.44, 124.52, 140.54", \
          "62.766, 65.447, 70.412, 74.481, 80.342, 89.006, 101.85, 121.17, 134.27, 150.3" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "5.0634, 7.7425, 13.876, 19.444, 27.798, 40.44, 59.41, 88.142, 107.66, 131.57", \
          "6.4045, 9.0606, 15.147, 20.678, 28.985, 41.569, 60.474, 89.137, 108.62, 132.5", \
          "8.146, 10.772, 16.798, 22.281, 30.526, 43.036, 61.856, 90.43, 109.87, 133.71", \
          "11.629, 14.196, 20.099, 25.487, 33.609, 45.969, 64.62, 93.016, 112.37, 136.12", \
          "18.596, 21.043, 26.703, 31.898, 39.775, 51.834, 70.147, 98.187, 117.36, 140.95", \
          "24.343, 26.692, 32.15, 37.188, 44.861, 56.674, 74.707, 102.45, 121.48, 144.93", \
          "32.528, 34.737, 39.909, 44.721, 52.106, 63.566, 81.201, 108.53, 127.35, 150.6", \
          "44.023, 46.034, 50.804, 55.3, 62.279, 73.244, 90.321, 117.06, 135.59, 158.57", \
          "51.511, 53.395, 57.903, 62.192, 68.908, 79.55, 96.263, 122.62, 140.96, 163.76", \
          "60.394, 62.125, 66.322, 70.367, 76.769, 87.029, 103.31, 129.21, 147.33, 169.91" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A1 & A2";
        rise_power (power_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "0.35806, 0.35783, 0.35755, 0.35741, 0.35727, 0.35712, 0.35694, 0.35671, 0.35657, 0.35639", \
          "0.37048, 0.36773, 0.36435, 0.36273, 0.3613, 0.3601, 0.35911, 0.35829, 0.35791, 0.35755", \
          "0.40396, 0.3968, 0.38707, 0.38203, 0.3774, 0.37342, 0.37019, 0.36764, 0.36657, 0.36562", \
          "0.49586, 0.48087, 0.45775, 0.4443, 0.43097, 0.41868, 0.40822, 0.39975, 0.39624, 0.39319", \
          "0.71341, 0.68849, 0.64479, 0.61586, 0.58414, 0.55181, 0.52168, 0.4954, 0.48405, 0.47398", \
          "0.9041, 0.87437, 0.8192, 0.78037, 0.73553, 0.68715, 0.63944, 0.59564, 0.57607, 0.55839", \
          "1.1819, 1.1478, 1.0815, 1.0321, 0.9722, 0.90375, 0.83203, 0.76218, 0.72966, 0.69956", \
          "1.5773, 1.5395, 1.4631, 1.4036, 1.328, 1.2368, 1.1354, 1.0302, 0.97895, 0.93011", \
          "1.8364, 1.7971, 1.7161, 1.6517, 1.5684, 1.4653, 1.3471, 1.2206, 1.1574, 1.0963", \
          "2.1445, 2.1038, 2.0187, 1.9499, 1.859, 1.744, 1.6084, 1.4586, 1.3819, 1.3065" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "-0.049023, -0.048916, -0.048407, -0.047831, -0.046897, -0.04542, -0.043154, -0.039684, -0.037317, -0.03441", \
          "-0.045323, -0.047777, -0.050432, -0.051367, -0.051743, -0.051338, -0.049893, -0.047031, -0.0449, -0.042192", \
          "-0.01664, -0.023595, -0.032718, -0.037141, -0.040779, -0.043213, -0.044056, -0.042955, -0.041525, -0.039409", \
          "0.069152, 0.054212, 0.031436, 0.018442, 0.0059321, -0.0049694, -0.013187, -0.018119, -0.019181, -0.019215", \
          "0.27583, 0.25078, 0.20702, 0.17823, 0.14698, 0.11564, 0.087367, 0.064277, 0.055221, 0.048039", \
          "0.45752, 0.42755, 0.37209, 0.33322, 0.28858, 0.24089, 0.19469, 0.15374, 0.1363, 0.12136", \
          "0.72237, 0.68796, 0.62108, 0.57149, 0.51148, 0.44332, 0.37264, 0.30513, 0.2745, 0.24689", \
          "1.0993, 1.0612, 0.98405, 0.92408, 0.8481, 0.7568, 0.65583, 0.55231, 0.50255, 0.45584", \
          "1.3464, 1.3067, 1.2249, 1.16, 1.0761, 0.97264, 0.85463, 0.72936, 0.66745, 0.60819", \
          "1.6403, 1.5991, 1.5132, 1.4437, 1.3521, 1.2365, 1.1007, 0.9517, 0.87601, 0.80216" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 & !A2";
        cell_rise (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "3.4686, 4.2787, 6.1187, 7.7814, 10.27, 14.03, 19.666, 28.195, 33.986, 41.082", \
          "4.7571, 5.6736, 7.6631, 9.4056, 11.969, 15.794, 21.482, 30.051, 35.859, 42.968", \
          "5.9019, 6.9807, 9.23, 11.129, 13.851, 17.825, 23.642, 32.316, 38.167, 45.313", \
          "7.4779, 8.8227, 11.554, 13.784, 16.878, 21.24, 27.425, 36.425, 42.417, 49.688", \
          "9.7222, 11.406, 14.811, 17.564, 21.32, 26.471, 33.511, 43.364, 49.758, 57.404", \
          "11.287, 13.157, 16.935, 19.995, 24.17, 29.871, 37.578, 48.173, 54.945, 62.96", \
          "13.363, 15.435, 19.602, 22.982, 27.608, 33.938, 42.465, 54.055, 61.367, 69.929", \
          "16.152, 18.45, 23.023, 26.722, 31.803, 38.79, 48.235, 61.034, 69.047, 78.357", \
          "17.932, 20.36, 25.15, 29.012, 34.319, 41.639, 51.565, 65.037, 73.461, 83.222", \
          "20.024, 22.595, 27.614, 31.64, 37.172, 44.818, 55.227, 69.397, 78.261, 88.516" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "4.6848, 5.8612, 8.5478, 10.982, 14.631, 20.147, 28.418, 40.938, 49.439, 59.854", \
          "5.1566, 6.3716, 9.1134, 11.578, 15.255, 20.797, 29.089, 41.625, 50.133, 60.554", \
          "5.6231, 6.9084, 9.7527, 12.274, 16.005, 21.595, 29.927, 42.494, 51.014, 61.446", \
          "6.2335, 7.683, 10.782, 13.452, 17.329, 23.054, 31.499, 44.157, 52.714, 63.178", \
          "6.7743, 8.5423, 12.182, 15.197, 19.439, 25.52, 34.284, 47.21, 55.88, 66.442", \
          "6.889, 8.8831, 12.935, 16.231, 20.791, 27.205, 36.286, 49.492, 58.283, 68.953", \
          "6.8073, 9.0749, 13.641, 17.307, 22.304, 29.2, 38.767, 52.428, 61.425, 72.281", \
          "6.448, 9.0349, 14.209, 18.328, 23.879, 31.423, 41.684, 56.037, 65.361, 76.522", \
          "6.1315, 8.8999, 14.419, 18.795, 24.672, 32.607, 43.309, 58.124, 67.673, 79.05", \
          "5.7064, 8.6725, 14.562, 19.215, 25.443, 33.811, 45.015, 60.373, 70.197, 81.84" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "5.9758, 7.7667, 11.866, 15.585, 21.165, 29.606, 42.267, 61.438, 74.457, 90.409", \
          "7.4614, 9.2528, 13.352, 17.072, 22.652, 31.093, 43.754, 62.925, 75.944, 91.896", \
          "9.3872, 11.18, 15.281, 19.002, 24.582, 33.024, 45.685, 64.856, 77.876, 93.828", \
          "13.227, 15.026, 19.133, 22.857, 28.439, 36.883, 49.546, 68.718, 81.737, 97.69", \
          "20.859, 22.681, 26.814, 30.549, 36.141, 44.592, 57.26, 76.436, 89.457, 105.41", \
          "27.108, 28.961, 33.128, 36.878, 42.482, 50.943, 63.618, 82.8, 95.823, 111.78", \
          "35.934, 37.849, 42.085, 45.865, 51.494, 59.974, 72.664, 91.856, 104.88, 120.84", \
          "48.181, 50.219, 54.591, 58.431, 64.109, 72.628, 85.347, 104.56, 117.6, 133.56", \
          "56.068, 58.208, 62.694, 66.584, 72.304, 80.855, 93.598, 112.83, 125.87, 141.84", \
          "65.326, 67.612, 72.259, 76.219, 81.998, 90.595, 103.37, 122.63, 135.68, 151.66" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "6.2383, 8.9251, 15.076, 20.658, 29.035, 41.71, 60.728, 89.531, 109.1, 133.07", \
          "7.5393, 10.206, 16.316, 21.866, 30.199, 42.819, 61.774, 90.509, 110.04, 133.98", \
          "9.2289, 11.87, 17.926, 23.433, 31.71, 44.261, 63.133, 91.778, 111.26, 135.16", \
          "12.608, 15.198, 21.148, 26.569, 34.733, 47.143, 65.852, 94.318, 113.71, 137.52", \
          "19.367, 21.854, 27.59, 32.84, 40.78, 52.908, 71.289, 99.397, 118.61, 142.24", \
          "24.942, 27.345, 32.905, 38.014, 45.768, 57.664, 75.774, 103.59, 122.65, 146.13", \
          "32.884, 35.166, 40.475, 45.382, 52.873, 64.438, 82.162, 109.56, 128.4, 151.68", \
          "44.035, 46.148, 51.105, 55.729, 62.85, 73.95, 91.133, 117.94, 136.49, 159.47", \
          "51.3, 53.303, 58.03, 62.471, 69.35, 80.148, 96.978, 123.4, 141.75, 164.54", \
          "59.917, 61.789, 66.244, 70.466, 77.059, 87.498, 103.91, 129.87, 148, 170.56" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A1 & !A2";
        rise_power (power_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "0.42989, 0.42967, 0.42944, 0.42933, 0.42925, 0.42918, 0.42913, 0.42909, 0.42907, 0.42905", \
          "0.4423, 0.43959, 0.43627, 0.43469, 0.43333, 0.43222, 0.43136, 0.43073, 0.43048, 0.43027", \
          "0.47572, 0.46862, 0.45899, 0.45401, 0.44947, 0.44559, 0.4425, 0.44015, 0.43922, 0.43843", \
          "0.56739, 0.5525, 0.52956, 0.51623, 0.50303, 0.49089, 0.48062, 0.47238, 0.46902, 0.46614", \
          "0.78433, 0.75957, 0.71617, 0.68744, 0.65597, 0.62391, 0.59407, 0.56813, 0.55698, 0.54712", \
          "0.97447, 0.94492, 0.89012, 0.85155, 0.80703, 0.75901, 0.71171, 0.66835, 0.64902, 0.6316", \
          "1.2515, 1.2176, 1.1517, 1.1026, 1.0431, 0.97515, 0.90398, 0.83473, 0.80253, 0.77276", \
          "1.6456, 1.6081, 1.5322, 1.473, 1.398, 1.3074, 1.2067, 1.1023, 1.0515, 1.0031", \
          "1.904, 1.8649, 1.7844, 1.7205, 1.6377, 1.5353, 1.418, 1.2924, 1.2297, 1.1691", \
          "2.2112, 2.1708, 2.0862, 2.0178, 1.9275, 1.8133, 1.6786, 1.5299, 1.4538, 1.3789" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "-0.048594, -0.048463, -0.047911, -0.047299, -0.046314, -0.044762, -0.042384, -0.038746, -0.036266, -0.033221", \
          "-0.044434, -0.046778, -0.049281, -0.050128, -0.050408, -0.049891, -0.048307, -0.045256, -0.043004, -0.04015", \
          "-0.018406, -0.025095, -0.033844, -0.038061, -0.041491, -0.043715, -0.044341, -0.042991, -0.041415, -0.039134", \
          "0.062656, 0.048255, 0.02632, 0.013827, 0.0018291, -0.0085729, -0.01632, -0.020797, -0.021627, -0.021423", \
          "0.26335, 0.23917, 0.19698, 0.16923, 0.13913, 0.109, 0.081878, 0.059866, 0.051314, 0.044616", \
          "0.44157, 0.41266, 0.35916, 0.32168, 0.27865, 0.23272, 0.18829, 0.14903, 0.13239, 0.11819", \
          "0.70238, 0.66918, 0.60465, 0.55682, 0.49895, 0.43324, 0.36518, 0.30027, 0.27088, 0.24445", \
          "1.0744, 1.0376, 0.96318, 0.90532, 0.83202, 0.74398, 0.64666, 0.54697, 0.49911, 0.45424", \
          "1.3185, 1.2802, 1.2013, 1.1387, 1.0577, 0.95791, 0.84413, 0.72344, 0.66384, 0.60685", \
          "1.609, 1.5693, 1.4863, 1.4193, 1.3309, 1.2194, 1.0885, 0.94482, 0.87191, 0.80084" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 & A2";
        cell_rise (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "3.626, 4.4354, 6.2736, 7.9342, 10.419, 14.173, 19.799, 28.313, 34.093, 41.175", \
          "4.9199, 5.8337, 7.821, 9.5622, 12.123, 15.944, 21.624, 30.18, 35.977, 43.074", \
          "6.0869, 7.16, 9.4032, 11.299, 14.018, 17.988, 23.798, 32.46, 38.301, 45.435", \
          "7.7176, 9.0569, 11.778, 14.001, 17.088, 21.442, 27.618, 36.604, 42.586, 49.846", \
          "10.073, 11.765, 15.171, 17.916, 21.657, 26.787, 33.804, 43.633, 50.013, 57.644", \
          "11.726, 13.622, 17.421, 20.477, 24.636, 30.309, 37.979, 48.535, 55.286, 63.28", \
          "13.926, 16.052, 20.275, 23.665, 28.279, 34.573, 43.046, 54.574, 61.854, 70.385", \
          "16.887, 19.281, 23.966, 27.7, 32.785, 39.736, 49.109, 61.815, 69.778, 79.037", \
          "18.778, 21.33, 26.271, 30.187, 35.511, 42.799, 52.648, 66.009, 74.371, 84.068", \
          "21.001, 23.73, 28.947, 33.051, 38.618, 46.242, 56.569, 70.61, 79.398, 89.575" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "3.4344, 4.3568, 6.4563, 8.355, 11.198, 15.494, 21.933, 31.679, 38.296, 46.404", \
          "4.1542, 5.1621, 7.3786, 9.3384, 12.238, 16.582, 23.06, 32.835, 39.464, 47.581", \
          "4.7227, 5.8717, 8.3011, 10.382, 13.398, 17.847, 24.412, 34.256, 40.913, 49.054", \
          "5.2868, 6.6977, 9.5703, 11.932, 15.244, 19.981, 26.803, 36.861, 43.607, 51.826", \
          "5.583, 7.3771, 10.97, 13.846, 17.761, 23.156, 30.632, 41.292, 48.307, 56.768", \
          "5.5355, 7.5601, 11.601, 14.82, 19.165, 25.076, 33.114, 44.343, 51.629, 60.344", \
          "5.3001, 7.5877, 12.132, 15.74, 20.594, 27.147, 35.94, 47.992, 55.692, 64.808", \
          "4.8266, 7.419, 12.522, 16.554, 21.969, 29.259, 38.976, 52.119, 60.402, 70.107", \
          "4.4752, 7.2449, 12.659, 16.919, 22.633, 30.323, 40.561, 54.352, 63, 73.083", \
          "4.0345, 7.0021, 12.752, 17.252, 23.275, 31.377, 42.161, 56.657, 65.712, 76.229" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "4.9761, 6.7798, 10.908, 14.654, 20.273, 28.774, 41.525, 60.832, 73.944, 90.009", \
          "6.3955, 8.2017, 12.332, 16.079, 21.699, 30.201, 42.953, 62.26, 75.371, 91.437", \
          "8.2229, 10.037, 14.175, 17.925, 23.548, 32.051, 44.804, 64.112, 77.224, 93.29", \
          "11.825, 13.669, 17.837, 21.599, 27.232, 35.743, 48.501, 67.813, 80.927, 96.994", \
          "18.832, 20.786, 25.069, 28.879, 34.55, 43.091, 55.871, 75.199, 88.318, 104.39", \
          "24.427, 26.518, 30.946, 34.818, 40.539, 49.118, 61.927, 81.275, 94.402, 110.48", \
          "32.136, 34.479, 39.183, 43.175, 48.994, 57.649, 70.515, 89.904, 103.05, 119.14", \
          "42.496, 45.289, 50.499, 54.716, 60.722, 69.525, 82.501, 101.97, 115.14, 131.26", \
          "48.986, 52.118, 57.722, 62.118, 68.275, 77.199, 90.265, 109.8, 123, 139.14", \
          "56.446, 60.017, 66.145, 70.783, 77.147, 86.236, 99.427, 119.05, 132.29, 148.46" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "4.8913, 6.9486, 11.657, 15.93, 22.341, 32.039, 46.588, 68.62, 83.583, 101.92", \
          "6.1934, 8.2451, 12.939, 17.199, 23.591, 33.264, 47.779, 69.768, 84.707, 103.02", \
          "7.8749, 9.9221, 14.6, 18.845, 25.213, 34.852, 49.324, 71.258, 86.165, 104.44", \
          "11.207, 13.254, 17.909, 22.125, 28.449, 38.025, 52.41, 74.235, 89.081, 107.29", \
          "17.754, 19.835, 24.477, 28.65, 34.896, 44.352, 58.571, 80.182, 94.904, 112.98", \
          "23.051, 25.187, 29.846, 33.996, 40.188, 49.553, 63.64, 85.079, 99.701, 117.67", \
          "30.45, 32.697, 37.421, 41.555, 47.685, 56.932, 70.841, 92.04, 106.52, 124.35", \
          "40.59, 43.044, 47.924, 52.067, 58.137, 67.239, 80.913, 101.79, 116.08, 133.7", \
          "47.061, 49.673, 54.688, 58.854, 64.9, 73.92, 87.452, 108.12, 122.29, 139.78", \
          "54.616, 57.431, 62.634, 66.843, 72.875, 81.811, 95.183, 115.62, 129.65, 146.98" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A1 & A2";
        rise_power (power_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "0.39957, 0.39978, 0.40042, 0.40111, 0.40222, 0.404, 0.40676, 0.411, 0.4139, 0.41747", \
          "0.41473, 0.41279, 0.4101, 0.40884, 0.40803, 0.40802, 0.40926, 0.41228, 0.41468, 0.41782", \
          "0.45043, 0.44507, 0.43641, 0.43124, 0.42619, 0.42196, 0.41934, 0.41908, 0.42009, 0.42201", \
          "0.5441, 0.53327, 0.51376, 0.50051, 0.4858, 0.47084, 0.45741, 0.4471, 0.4436, 0.44144", \
          "0.76055, 0.74347, 0.70984, 0.68456, 0.6536, 0.618, 0.58076, 0.54524, 0.52936, 0.51539", \
          "0.9485, 0.92857, 0.88797, 0.85615, 0.81552, 0.76629, 0.71143, 0.655, 0.62798, 0.60285", \
          "1.2213, 1.1989, 1.1519, 1.1138, 1.0634, 0.99931, 0.92367, 0.84036, 0.79805, 0.75689", \
          "1.6085, 1.5841, 1.5317, 1.4881, 1.4285, 1.3498, 1.252, 1.1375, 1.0762, 1.0141", \
          "1.862, 1.8367, 1.7821, 1.7359, 1.6721, 1.5864, 1.4775, 1.3462, 1.2741, 1.1999", \
          "2.1633, 2.1373, 2.0806, 2.0322, 1.9646, 1.8722, 1.7524, 1.6041, 1.5209, 1.4336" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "-0.048531, -0.048456, -0.048021, -0.047512, -0.046678, -0.045354, -0.043315, -0.04019, -0.038056, -0.035437", \
          "-0.044188, -0.046676, -0.049408, -0.05041, -0.050888, -0.050635, -0.049419, -0.046902, -0.045005, -0.042584", \
          "-0.014886, -0.021877, -0.031081, -0.035575, -0.039316, -0.041905, -0.042978, -0.042223, -0.041027, -0.039199", \
          "0.071973, 0.05699, 0.034124, 0.021054, 0.008434, -0.002628, -0.011081, -0.016364, -0.017661, -0.017985", \
          "0.28064, 0.25554, 0.21167, 0.1828, 0.15142, 0.11991, 0.091385, 0.067932, 0.058633, 0.051157", \
          "0.46393, 0.43391, 0.37834, 0.33937, 0.2946, 0.24672, 0.20026, 0.15893, 0.14125, 0.126", \
          "0.73105, 0.69659, 0.62959, 0.5799, 0.51974, 0.45138, 0.38042, 0.31252, 0.28162, 0.25371", \
          "1.1112, 1.073, 0.99573, 0.93565, 0.85951, 0.76799, 0.66673, 0.56278, 0.51275, 0.46572", \
          "1.3603, 1.3206, 1.2386, 1.1737, 1.0896, 0.98588, 0.86755, 0.74185, 0.67966, 0.62007", \
          "1.6567, 1.6155, 1.5293, 1.4598, 1.368, 1.2522, 1.1161, 0.96659, 0.89061, 0.81642" \
          );
        }
      }
    }
  }

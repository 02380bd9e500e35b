  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 11.674;
    leakage_power () {
      when : "!A & !B";
      value : 25.023;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 9.6458;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 8.7688;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 3.2588;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32429;
      rise_capacitance : 0.33359;
      fall_capacitance : 0.31498;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "B";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.057329, -0.060498, -0.061656, -0.062583, -0.063378, -0.064094, -0.064746");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.061553, 0.061969, 0.062502, 0.063106, 0.063744, 0.064389, 0.065017");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32590;
      rise_capacitance : 0.33984;
      fall_capacitance : 0.31197;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "A";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-3.0982e-06, -1.5341e-06, 3.8588e-07, 3.0376e-07, 7.0644e-07, 1.0299e-06, 1.8229e-06");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("2.3435e-06, 2.1365e-07, -7.9037e-08, 1.1419e-07, 3.4039e-09, 7.1902e-08, 8.6847e-08");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A + B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.5478, 7.4117, 9.1194, 11.705, 15.633, 21.626, 30.724, 44.482, 65.463, 97.474", \
          "6.8198, 8.8088, 10.591, 13.25, 17.247, 23.297, 32.442, 46.233, 67.239, 99.268", \
          "8.1216, 10.34, 12.266, 15.076, 19.217, 25.396, 34.645, 48.517, 69.582, 101.65", \
          "9.934, 12.638, 14.895, 18.074, 22.596, 29.136, 38.697, 52.821, 74.079, 106.29", \
          "11.011, 14.083, 16.606, 20.103, 24.973, 31.866, 41.754, 56.156, 77.635, 110.02", \
          "12.193, 15.714, 18.578, 22.495, 27.855, 35.274, 45.676, 60.539, 82.403, 115.08", \
          "13.502, 17.552, 20.825, 25.266, 31.266, 39.418, 50.588, 66.182, 88.692, 121.9", \
          "15.012, 19.676, 23.423, 28.486, 35.277, 44.389, 56.639, 73.341, 96.897, 131.01", \
          "16.811, 22.179, 26.461, 32.221, 39.919, 50.187, 63.828, 82.074, 107.2, 142.77", \
          "19.094, 25.308, 30.202, 36.744, 45.453, 57.044, 72.372, 92.639, 120.01, 157.82" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.9245, 7.661, 9.2503, 11.655, 15.307, 20.876, 29.33, 42.112, 61.605, 91.345", \
          "7.9452, 9.8592, 11.557, 14.073, 17.83, 23.491, 32.019, 44.858, 64.392, 94.162", \
          "9.9208, 12.15, 14.058, 16.805, 20.797, 26.676, 35.39, 48.377, 68.023, 97.874", \
          "12.637, 15.459, 17.803, 21.072, 25.644, 32.115, 41.38, 54.836, 74.86, 105", \
          "14.306, 17.528, 20.188, 23.862, 28.92, 35.933, 45.743, 59.701, 80.152, 110.63", \
          "16.243, 19.916, 22.943, 27.11, 32.796, 40.557, 51.178, 65.93, 87.097, 118.17", \
          "18.567, 22.728, 26.16, 30.885, 37.322, 46.039, 57.777, 73.713, 96.025, 128.11", \
          "21.499, 26.186, 30.05, 35.379, 42.658, 52.513, 65.689, 83.279, 107.33, 141.05", \
          "25.292, 30.549, 34.862, 40.813, 48.969, 60.065, 74.922, 94.617, 121.07, 157.27", \
          "30.427, 36.338, 41.136, 47.732, 56.783, 69.169, 85.868, 108.06, 137.65, 177.37" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "7.2814, 11.264, 14.929, 20.495, 28.97, 41.917, 61.59, 91.352, 136.75, 206.03", \
          "8.1308, 12.119, 15.788, 21.356, 29.833, 42.781, 62.455, 92.218, 137.62, 206.89", \
          "9.2474, 13.255, 16.933, 22.508, 30.99, 43.943, 63.62, 93.385, 138.79, 208.06", \
          "11.382, 15.46, 19.171, 24.774, 33.279, 46.249, 65.938, 95.711, 141.12, 210.4", \
          "13.063, 17.228, 20.979, 26.618, 35.151, 48.143, 67.848, 97.633, 143.05, 212.33", \
          "15.312, 19.63, 23.457, 29.162, 37.751, 50.785, 70.521, 100.33, 145.76, 215.05", \
          "18.276, 22.857, 26.82, 32.649, 41.34, 54.456, 74.253, 104.1, 149.56, 218.88", \
          "22.155, 27.174, 31.374, 37.424, 46.308, 59.578, 79.492, 109.43, 154.95, 224.3", \
          "27.081, 32.772, 37.362, 43.793, 53.017, 66.571, 86.704, 116.8, 162.44, 231.87", \
          "33.346, 40.016, 45.217, 52.278, 62.093, 76.159, 96.701, 127.1, 172.96, 242.56" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "7.1603, 10.636, 13.834, 18.689, 26.08, 37.372, 54.53, 80.485, 120.08, 180.49", \
          "8.4283, 11.939, 15.154, 20.023, 27.427, 38.728, 55.892, 81.852, 121.45, 181.87", \
          "9.9765, 13.579, 16.841, 21.753, 29.192, 40.521, 57.706, 83.682, 123.29, 183.71", \
          "12.659, 16.527, 19.937, 24.99, 32.553, 43.984, 61.247, 87.279, 126.93, 187.38", \
          "14.593, 18.714, 22.277, 27.484, 35.19, 46.742, 64.101, 90.204, 129.9, 190.39", \
          "17.023, 21.503, 25.299, 30.755, 38.702, 50.468, 68.002, 94.241, 134.04, 194.6", \
          "20.064, 25.015, 29.145, 34.976, 43.309, 55.439, 73.284, 99.769, 139.75, 200.45", \
          "23.93, 29.455, 34.024, 40.388, 49.311, 62.03, 80.409, 107.34, 147.67, 208.62", \
          "28.855, 35.008, 40.104, 47.155, 56.897, 70.503, 89.74, 117.42, 158.37, 219.8", \
          "35.357, 42.153, 47.834, 55.707, 66.514, 81.372, 101.92, 130.85, 172.87, 235.17" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "0.27002, 0.27029, 0.27055, 0.27093, 0.27152, 0.27242, 0.27378, 0.27585, 0.279, 0.28382", \
          "0.26943, 0.26968, 0.26991, 0.27027, 0.27083, 0.27169, 0.27302, 0.27506, 0.27819, 0.28298", \
          "0.26913, 0.2693, 0.26947, 0.26975, 0.27022, 0.27099, 0.27222, 0.27416, 0.27722, 0.28195", \
          "0.26991, 0.26983, 0.26981, 0.26984, 0.27, 0.27042, 0.2713, 0.27291, 0.27567, 0.28017", \
          "0.27168, 0.27134, 0.27111, 0.27086, 0.27068, 0.27071, 0.27117, 0.27238, 0.27478, 0.27898", \
          "0.2755, 0.27475, 0.27419, 0.2735, 0.27276, 0.27212, 0.27186, 0.27235, 0.27409, 0.27772", \
          "0.28284, 0.28151, 0.28045, 0.2791, 0.27748, 0.27578, 0.27432, 0.27357, 0.27413, 0.27673", \
          "0.29603, 0.29391, 0.29217, 0.28987, 0.28699, 0.28366, 0.2803, 0.2775, 0.27602, 0.27678", \
          "0.31801, 0.31491, 0.31233, 0.3088, 0.30423, 0.29867, 0.29253, 0.28658, 0.2818, 0.27942", \
          "0.35334, 0.34915, 0.34557, 0.3406, 0.33394, 0.32548, 0.31555, 0.30503, 0.29516, 0.28763" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "-0.049945, -0.049725, -0.049524, -0.049216, -0.048748, -0.048031, -0.04694, -0.045288, -0.042766, -0.038917", \
          "-0.050585, -0.050396, -0.050217, -0.049938, -0.049502, -0.048821, -0.047766, -0.046146, -0.043652, -0.039824", \
          "-0.050926, -0.05082, -0.050705, -0.050508, -0.05017, -0.049595, -0.048647, -0.047125, -0.044715, -0.040954", \
          "-0.05011, -0.050271, -0.050367, -0.050442, -0.050433, -0.050229, -0.049662, -0.048499, -0.046402, -0.042896", \
          "-0.048224, -0.048665, -0.048988, -0.049359, -0.049717, -0.049937, -0.049819, -0.049091, -0.047383, -0.0442", \
          "-0.044141, -0.045018, -0.045699, -0.046547, -0.04751, -0.048447, -0.04911, -0.049158, -0.048164, -0.045586", \
          "-0.03627, -0.03778, -0.038991, -0.04056, -0.042461, -0.044548, -0.046506, -0.047889, -0.048165, -0.046695", \
          "-0.022112, -0.024477, -0.026421, -0.029012, -0.032283, -0.036113, -0.040122, -0.043715, -0.046185, -0.046705", \
          "0.0014843, -0.001926, -0.004787, -0.0086899, -0.013782, -0.020029, -0.027027, -0.034016, -0.04004, -0.043944", \
          "0.039447, 0.034851, 0.030924, 0.025457, 0.018114, 0.0087425, -0.0023364, -0.014254, -0.025767, -0.035219" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.3661, 7.2624, 8.9918, 11.604, 15.566, 21.605, 30.768, 44.622, 65.746, 97.974", \
          "7.1431, 9.2887, 11.164, 13.92, 18.014, 24.164, 33.416, 47.334, 68.505, 100.77", \
          "8.751, 11.306, 13.446, 16.485, 20.858, 27.26, 36.721, 50.803, 72.097, 104.45", \
          "10.784, 14.072, 16.736, 20.389, 25.427, 32.495, 42.562, 57.152, 78.848, 111.5", \
          "11.951, 15.726, 18.761, 22.879, 28.465, 36.13, 46.79, 61.915, 84.062, 117.07", \
          "13.248, 17.578, 21.045, 25.725, 32.011, 40.494, 52.024, 67.993, 90.892, 124.52", \
          "14.749, 19.703, 23.653, 28.973, 36.092, 45.611, 58.335, 75.552, 99.646, 134.31", \
          "16.592, 22.263, 26.749, 32.775, 40.834, 51.586, 65.837, 84.79, 110.69, 147.05", \
          "18.936, 25.448, 30.529, 37.313, 46.373, 58.478, 74.512, 95.665, 124.06, 162.97", \
          "22.076, 29.637, 35.413, 43.038, 53.162, 66.7, 84.699, 108.46, 140.08, 182.61" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.2045, 6.9631, 8.566, 10.986, 14.655, 20.245, 28.727, 41.547, 61.096, 90.919", \
          "7.014, 9.0199, 10.77, 13.338, 17.143, 22.85, 31.425, 44.314, 63.913, 93.772", \
          "8.6688, 11.073, 13.085, 15.936, 20.024, 25.991, 34.784, 47.846, 67.575, 97.527", \
          "10.828, 13.933, 16.452, 19.904, 24.653, 31.29, 40.703, 54.291, 74.441, 104.71", \
          "12.123, 15.691, 18.564, 22.463, 27.746, 34.974, 44.982, 59.117, 79.733, 110.37", \
          "13.622, 17.718, 21.002, 25.437, 31.392, 39.415, 50.284, 65.268, 86.654, 117.94", \
          "15.43, 20.124, 23.868, 28.909, 35.656, 44.673, 56.704, 72.924, 95.515, 127.87", \
          "17.734, 23.123, 27.381, 33.094, 40.728, 50.913, 64.405, 82.315, 106.7, 140.77", \
          "20.743, 26.96, 31.797, 38.239, 46.821, 58.276, 73.45, 93.464, 120.28, 156.88", \
          "24.849, 32.112, 37.64, 44.902, 54.501, 67.302, 84.311, 106.78, 136.68, 176.82" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "7.2593, 11.242, 14.907, 20.47, 28.941, 41.881, 61.542, 91.287, 136.66, 205.89", \
          "8.5562, 12.578, 16.26, 21.838, 30.321, 43.269, 62.938, 92.686, 138.06, 207.3", \
          "10.137, 14.263, 17.995, 23.617, 32.135, 45.111, 64.798, 94.561, 139.95, 209.19", \
          "12.864, 17.296, 21.19, 26.959, 35.601, 48.676, 68.438, 98.253, 143.68, 212.94", \
          "14.816, 19.546, 23.609, 29.542, 38.33, 51.526, 71.38, 101.26, 146.73, 216.04", \
          "17.243, 22.404, 26.733, 32.937, 41.976, 55.387, 75.413, 105.42, 150.99, 220.36", \
          "20.242, 25.979, 30.695, 37.318, 46.772, 60.556, 80.889, 111.14, 156.88, 226.37", \
          "23.993, 30.445, 35.688, 42.923, 53.024, 67.429, 88.303, 118.99, 165.06, 234.8", \
          "28.686, 35.939, 41.831, 49.881, 60.914, 76.28, 98.045, 129.48, 176.16, 246.34", \
          "34.78, 42.87, 49.503, 58.562, 70.848, 87.621, 110.8, 143.51, 191.25, 262.26" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.7203, 9.1975, 12.397, 17.253, 24.646, 35.941, 53.103, 79.065, 118.67, 179.1", \
          "6.9497, 10.471, 13.689, 18.561, 25.967, 37.27, 54.438, 80.405, 120.01, 180.44", \
          "8.4353, 12.071, 15.342, 20.259, 27.701, 39.031, 56.219, 82.199, 121.81, 182.25", \
          "10.983, 14.94, 18.377, 23.444, 31.011, 42.44, 59.7, 85.733, 125.38, 185.85", \
          "12.809, 17.066, 20.673, 25.904, 33.615, 45.163, 62.514, 88.612, 128.31, 188.81", \
          "15.103, 19.776, 23.642, 29.137, 37.094, 48.852, 66.37, 92.593, 132.38, 192.94", \
          "17.984, 23.192, 27.424, 33.319, 41.673, 53.79, 71.605, 98.058, 138.02, 198.7", \
          "21.677, 27.52, 32.233, 38.696, 47.659, 60.364, 78.695, 105.56, 145.84, 206.76", \
          "26.431, 32.955, 38.241, 45.438, 55.254, 68.854, 88.024, 115.61, 156.46, 217.81", \
          "32.775, 39.986, 45.902, 53.98, 64.915, 79.796, 100.27, 129.05, 170.91, 233.04" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "0.21956, 0.21991, 0.22023, 0.22072, 0.22147, 0.22261, 0.22435, 0.22698, 0.23099, 0.23711", \
          "0.21875, 0.21907, 0.21936, 0.21982, 0.22053, 0.22163, 0.22333, 0.22592, 0.22991, 0.23601", \
          "0.21824, 0.21846, 0.21869, 0.21905, 0.21965, 0.22064, 0.22222, 0.2247, 0.22859, 0.23461", \
          "0.21887, 0.2188, 0.21879, 0.21886, 0.21909, 0.21966, 0.22082, 0.2229, 0.22644, 0.23219", \
          "0.22074, 0.22036, 0.2201, 0.21983, 0.21966, 0.21976, 0.22042, 0.22202, 0.22513, 0.23051", \
          "0.22496, 0.22409, 0.22343, 0.22264, 0.2218, 0.2211, 0.22089, 0.22163, 0.22395, 0.22866", \
          "0.23326, 0.23169, 0.23044, 0.22885, 0.22696, 0.22499, 0.22334, 0.22259, 0.2235, 0.22698", \
          "0.24835, 0.24583, 0.24377, 0.24104, 0.23763, 0.23372, 0.22979, 0.22659, 0.22506, 0.22633", \
          "0.27368, 0.26999, 0.26691, 0.26272, 0.25729, 0.2507, 0.24345, 0.23648, 0.231, 0.22851", \
          "0.31458, 0.30958, 0.30532, 0.29939, 0.29146, 0.28139, 0.26961, 0.25716, 0.24558, 0.23693" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "-0.049886, -0.04936, -0.048876, -0.048141, -0.04702, -0.045309, -0.042707, -0.038771, -0.032765, -0.023598", \
          "-0.051389, -0.050877, -0.050404, -0.049684, -0.048584, -0.046897, -0.044323, -0.040415, -0.034437, -0.025295", \
          "-0.052956, -0.052486, -0.052047, -0.051374, -0.050335, -0.048723, -0.046235, -0.042416, -0.036523, -0.027457", \
          "-0.054656, -0.05433, -0.054014, -0.053508, -0.052689, -0.05135, -0.049176, -0.045689, -0.040122, -0.031348", \
          "-0.054786, -0.054629, -0.054456, -0.054147, -0.053589, -0.052578, -0.050787, -0.047712, -0.042554, -0.034153", \
          "-0.053281, -0.053414, -0.053488, -0.053522, -0.053422, -0.052995, -0.051895, -0.049574, -0.045178, -0.037482", \
          "-0.04835, -0.048957, -0.049438, -0.050041, -0.050712, -0.051281, -0.051383, -0.050402, -0.047387, -0.040999", \
          "-0.036841, -0.038183, -0.0393, -0.040806, -0.042716, -0.044918, -0.047038, -0.048366, -0.047804, -0.043798", \
          "-0.014097, -0.016485, -0.01852, -0.021341, -0.02509, -0.029771, -0.035044, -0.040101, -0.043645, -0.043772", \
          "0.027369, 0.023589, 0.020319, 0.015702, 0.0093917, 0.001163, -0.0087717, -0.01957, -0.029714, -0.036789" \
          );
        }
      }
    }
  }

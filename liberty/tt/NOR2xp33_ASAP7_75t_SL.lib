  cell (NOR2xp33_ASAP7_75t_SL) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.33685;
      rise_capacitance : 0.33690;
      fall_capacitance : 0.33680;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34140;
      rise_capacitance : 0.35482;
      fall_capacitance : 0.32797;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!(A + B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "5.2639, 7.1665, 11.562, 15.599, 21.746, 31.105, 45.36, 67.071, 100.14", \
          "5.9966, 7.9963, 12.47, 16.534, 22.701, 32.075, 46.34, 68.057, 101.13", \
          "6.6848, 8.8897, 13.558, 17.698, 23.924, 33.341, 47.637, 69.375, 102.46", \
          "7.5135, 10.151, 15.335, 19.707, 26.127, 35.696, 50.104, 71.923, 105.06", \
          "8.3063, 11.608, 17.845, 22.804, 29.775, 39.817, 54.603, 76.707, 110.05", \
          "8.6349, 12.309, 19.283, 24.732, 32.218, 42.747, 57.951, 80.387, 113.98", \
          "8.9024, 12.938, 20.743, 26.82, 35.028, 46.299, 62.188, 85.204, 119.26", \
          "9.1061, 13.47, 22.134, 28.948, 38.091, 50.416, 67.365, 91.338, 126.18", \
          "9.2479, 13.892, 23.383, 30.99, 41.24, 54.944, 73.415, 98.886, 135.06" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "5.346, 7.1654, 11.357, 15.198, 21.041, 29.933, 43.471, 64.086, 95.481", \
          "6.8131, 8.7824, 13.169, 17.107, 23.036, 31.999, 45.591, 66.247, 97.67", \
          "8.2496, 10.442, 15.176, 19.316, 25.443, 34.584, 48.325, 69.096, 100.61", \
          "10.329, 12.872, 18.237, 22.803, 29.4, 39.017, 53.196, 74.338, 106.14", \
          "13.355, 16.388, 22.683, 27.947, 35.411, 46.025, 61.256, 83.407, 116.1", \
          "15.376, 18.718, 25.603, 31.319, 39.372, 50.723, 66.811, 89.875, 123.44", \
          "17.854, 21.557, 29.135, 35.38, 44.129, 56.374, 73.564, 97.888, 132.77", \
          "20.93, 25.042, 33.428, 40.295, 49.857, 63.158, 81.691, 107.65, 144.37", \
          "24.821, 29.37, 38.676, 46.273, 56.791, 71.327, 91.447, 119.4, 158.52" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "7.4886, 11.806, 21.821, 31.029, 45.055, 66.42, 98.963, 148.53, 224.04", \
          "8.5878, 12.898, 22.897, 32.092, 46.1, 67.44, 99.953, 149.49, 224.96", \
          "10.111, 14.413, 24.391, 33.567, 47.549, 68.856, 101.33, 150.82, 226.24", \
          "13.147, 17.436, 27.375, 36.515, 50.447, 71.687, 104.08, 153.47, 228.79", \
          "19.173, 23.453, 33.328, 42.401, 56.236, 77.345, 109.57, 158.78, 233.9", \
          "24.12, 28.41, 38.244, 47.266, 61.024, 82.026, 114.12, 163.17, 238.13", \
          "31.05, 35.378, 45.174, 54.131, 67.784, 88.64, 120.55, 169.38, 244.11", \
          "40.718, 45.148, 54.928, 63.806, 77.321, 97.978, 129.62, 178.15, 252.56", \
          "54.138, 58.799, 68.631, 77.424, 90.765, 111.15, 142.44, 190.55, 264.5" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "7.8074, 11.555, 20.247, 28.239, 40.412, 58.952, 87.19, 130.2, 195.71", \
          "9.1342, 12.884, 21.575, 29.564, 41.731, 60.261, 88.485, 131.47, 196.95", \
          "10.955, 14.714, 23.41, 31.397, 43.558, 62.077, 90.282, 133.24, 198.68", \
          "14.524, 18.325, 27.052, 35.043, 47.198, 65.699, 93.87, 136.77, 202.13", \
          "21.407, 25.365, 34.225, 42.254, 54.421, 72.903, 101.02, 143.82, 209.02", \
          "26.89, 31.031, 40.062, 48.15, 60.348, 78.831, 106.91, 149.64, 214.71", \
          "34.367, 38.822, 48.168, 56.374, 68.648, 87.156, 115.21, 157.84, 222.75", \
          "44.498, 49.459, 59.361, 67.792, 80.226, 98.814, 126.86, 169.39, 234.08", \
          "58.158, 63.886, 74.714, 83.555, 96.304, 115.08, 143.18, 185.61, 250.02" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.27206, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "4.6978, 5.4668, 6.6311, 8.3949, 11.07, 15.134, 21.313, 30.716, 45.03, 66.827, 100.02", \
          "6.0317, 6.8892, 8.1606, 10.045, 12.844, 17.024, 23.305, 32.79, 47.167, 69.009, 102.24", \
          "7.2651, 8.2362, 9.6577, 11.73, 14.747, 19.161, 25.669, 35.356, 49.9, 71.872, 105.19", \
          "8.9765, 10.116, 11.77, 14.15, 17.56, 22.445, 29.474, 39.688, 54.716, 77.098, 110.75", \
          "10.054, 11.305, 13.11, 15.694, 19.372, 24.597, 32.036, 42.707, 58.199, 81.009, 115.02", \
          "11.297, 12.685, 14.675, 17.504, 21.502, 27.141, 35.098, 46.383, 62.546, 86.022, 120.63", \
          "12.707, 14.265, 16.484, 19.613, 23.999, 30.132, 38.719, 50.782, 67.852, 92.3, 127.86", \
          "14.281, 16.042, 18.542, 22.043, 26.905, 33.638, 42.978, 55.988, 74.215, 99.991, 136.94", \
          "16.021, 18.014, 20.843, 24.795, 30.244, 37.715, 47.969, 62.113, 81.753, 109.24, 148.12", \
          "17.953, 20.193, 23.388, 27.861, 34.018, 42.4, 53.777, 69.294, 90.627, 120.2, 161.58" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.27206, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "4.6519, 5.3862, 6.4981, 8.1831, 10.739, 14.622, 20.526, 29.511, 43.188, 64.016, 95.735", \
          "6.0205, 6.8412, 8.0574, 9.8587, 12.534, 16.529, 22.531, 31.593, 45.331, 66.202, 97.951", \
          "7.2803, 8.2182, 9.5881, 11.58, 14.474, 18.699, 24.923, 34.183, 48.082, 69.077, 100.92", \
          "8.9795, 10.097, 11.713, 14.029, 17.333, 22.042, 28.792, 38.576, 52.951, 74.345, 106.5", \
          "10.013, 11.249, 13.027, 15.562, 19.151, 24.219, 31.395, 41.644, 56.484, 78.301, 110.81", \
          "11.172, 12.551, 14.525, 17.322, 21.256, 26.766, 34.49, 45.377, 60.899, 83.383, 116.48", \
          "12.447, 13.997, 16.207, 19.32, 23.669, 29.713, 38.112, 49.822, 66.286, 89.758, 123.8", \
          "13.825, 15.572, 18.061, 21.554, 26.403, 33.091, 42.304, 55.03, 72.716, 97.564, 133.03", \
          "15.3, 17.264, 20.068, 24.005, 29.452, 36.915, 47.109, 61.062, 80.263, 106.91, 144.37", \
          "16.89, 19.076, 22.217, 26.648, 32.789, 41.177, 52.553, 67.982, 89.016, 117.91, 157.99" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.27206, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "7.8566, 9.57, 12.18, 16.154, 22.208, 31.427, 45.469, 66.856, 99.43, 149.04, 224.61", \
          "9.1069, 10.824, 13.436, 17.413, 23.468, 32.688, 46.729, 68.113, 100.68, 150.29, 225.84", \
          "10.808, 12.536, 15.159, 19.145, 25.207, 34.431, 48.473, 69.856, 102.42, 152.01, 227.55", \
          "14.101, 15.868, 18.53, 22.551, 28.641, 37.885, 51.94, 73.325, 105.88, 155.46, 230.97", \
          "16.729, 18.543, 21.253, 25.318, 31.445, 40.718, 54.791, 76.185, 108.74, 158.31, 233.79", \
          "20.311, 22.208, 25.005, 29.153, 35.351, 44.68, 58.792, 80.209, 112.77, 162.33, 237.78", \
          "25.15, 27.187, 30.135, 34.431, 40.762, 50.198, 64.388, 85.855, 118.44, 167.99, 243.41", \
          "31.625, 33.887, 37.085, 41.637, 48.206, 57.842, 72.187, 93.758, 126.4, 175.96, 251.35", \
          "40.229, 42.825, 46.415, 51.387, 58.364, 68.362, 82.995, 104.77, 137.54, 187.16, 262.52", \
          "51.617, 54.675, 58.835, 64.454, 72.099, 82.718, 97.877, 120.05, 153.09, 202.84, 278.21" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.27206, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "6.0189, 7.5031, 9.7636, 13.206, 18.45, 26.436, 38.599, 57.124, 85.34, 128.31, 193.77", \
          "7.2952, 8.7831, 11.047, 14.492, 19.736, 27.722, 39.884, 58.406, 86.616, 129.58, 195.02", \
          "9.034, 10.534, 12.808, 16.262, 21.512, 29.501, 41.664, 60.183, 88.386, 131.34, 196.76", \
          "12.403, 13.946, 16.261, 19.75, 25.027, 33.034, 45.205, 63.724, 91.917, 134.85, 200.24", \
          "15.094, 16.691, 19.057, 22.589, 27.902, 35.934, 48.12, 66.645, 94.834, 137.75, 203.11", \
          "18.767, 20.457, 22.916, 26.533, 31.914, 39.996, 52.216, 70.757, 98.947, 141.85, 207.17", \
          "23.728, 25.581, 28.205, 31.974, 37.484, 45.667, 57.955, 76.536, 104.74, 147.63, 212.91", \
          "30.363, 32.48, 35.385, 39.424, 45.171, 53.543, 65.969, 84.637, 112.88, 155.76, 220.99", \
          "39.159, 41.681, 45.035, 49.529, 55.694, 64.415, 77.107, 95.955, 124.3, 167.2, 232.38", \
          "50.754, 53.851, 57.88, 63.098, 69.966, 79.306, 92.492, 111.7, 140.26, 183.25, 248.4" \
          );
        }
      }
    }
  }

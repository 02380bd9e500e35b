  cell (NAND3xp33_ASAP7_75t_L) {
    area : 0.0729;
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
      capacitance : 0.46416;
      rise_capacitance : 0.45129;
      fall_capacitance : 0.47704;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44028;
      rise_capacitance : 0.43954;
      fall_capacitance : 0.44103;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45666;
      rise_capacitance : 0.45937;
      fall_capacitance : 0.45395;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!(A * B * C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "5.2086, 6.4194, 7.5232, 9.203, 11.777, 15.664, 21.58, 30.592, 44.429, 65.532", \
          "6.8049, 8.1858, 9.4035, 11.21, 13.913, 17.919, 23.937, 33.03, 46.929, 68.076", \
          "8.3821, 10.042, 11.461, 13.508, 16.475, 20.744, 27.003, 36.3, 50.361, 71.629", \
          "10.449, 12.58, 14.366, 16.882, 20.415, 25.306, 32.195, 42.077, 56.639, 78.305", \
          "11.708, 14.141, 16.172, 19.016, 22.973, 28.368, 35.816, 46.264, 61.351, 83.46", \
          "13.187, 15.961, 18.27, 21.493, 25.956, 31.988, 40.192, 51.463, 67.369, 90.215", \
          "15, 18.16, 20.776, 24.419, 29.453, 36.234, 45.385, 57.77, 74.876, 98.883", \
          "17.344, 20.953, 23.915, 28.019, 33.677, 41.295, 51.558, 65.349, 84.104, 109.84", \
          "20.438, 24.587, 27.946, 32.559, 38.881, 47.381, 58.849, 74.259, 95.076, 123.19", \
          "24.689, 29.526, 33.369, 38.574, 45.627, 55.056, 67.787, 84.96, 108.19, 139.33" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.0795, 7.6938, 9.1703, 11.423, 14.881, 20.112, 28.082, 40.231, 58.892, 87.356", \
          "7.4318, 9.2007, 10.778, 13.139, 16.705, 22.033, 30.084, 42.297, 61.005, 89.502", \
          "8.7489, 10.784, 12.547, 15.124, 18.92, 24.469, 32.717, 45.091, 63.925, 92.514", \
          "10.37, 12.876, 14.998, 18.023, 22.342, 28.444, 37.23, 50.086, 69.318, 98.216", \
          "11.265, 14.082, 16.453, 19.806, 24.537, 31.111, 40.399, 53.739, 73.404, 102.65", \
          "12.224, 15.395, 18.053, 21.794, 27.033, 34.228, 44.222, 58.296, 78.657, 108.51", \
          "13.291, 16.858, 19.835, 24.012, 29.841, 37.793, 48.71, 63.82, 85.242, 116.07", \
          "14.553, 18.574, 21.906, 26.564, 33.047, 41.869, 53.915, 70.393, 93.339, 125.69", \
          "16.11, 20.664, 24.394, 29.573, 36.751, 46.508, 59.818, 77.944, 102.89, 137.41", \
          "18.152, 23.372, 27.576, 33.344, 41.273, 52.015, 66.679, 86.666, 114.06, 151.5" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.1502, 8.7017, 11.051, 14.651, 20.199, 28.614, 41.458, 61.054, 91.168, 137.11", \
          "7.4392, 10.025, 12.391, 16.007, 21.569, 29.995, 42.846, 62.449, 92.566, 138.51", \
          "9.1349, 11.81, 14.226, 17.889, 23.492, 31.951, 44.827, 64.448, 94.578, 140.54", \
          "12.098, 15.022, 17.586, 21.398, 27.14, 35.714, 48.682, 68.371, 98.551, 144.54", \
          "14.27, 17.418, 20.129, 24.098, 29.992, 38.702, 51.781, 71.555, 101.8, 147.83", \
          "17.05, 20.506, 23.431, 27.643, 33.788, 42.73, 56.007, 75.939, 106.3, 152.42", \
          "20.62, 24.463, 27.679, 32.241, 38.773, 48.095, 61.714, 81.929, 112.51, 158.8", \
          "25.299, 29.59, 33.172, 38.208, 45.3, 55.213, 69.399, 90.109, 121.09, 167.68", \
          "31.444, 36.208, 40.205, 45.817, 53.648, 64.405, 79.464, 100.99, 132.67, 179.81", \
          "39.781, 45.008, 49.445, 55.708, 64.445, 76.33, 92.659, 115.47, 148.32, 196.43" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "9.5418, 12.98, 16.148, 21.004, 28.488, 39.841, 57.17, 83.61, 124.24, 186.23", \
          "10.62, 14.073, 17.249, 22.112, 29.603, 40.961, 58.293, 84.736, 125.37, 187.36", \
          "12.097, 15.59, 18.788, 23.674, 31.185, 42.56, 59.905, 86.358, 127, 189", \
          "14.805, 18.424, 21.698, 26.66, 34.243, 45.678, 63.071, 89.56, 130.23, 192.24", \
          "16.864, 20.612, 23.968, 29.017, 36.683, 48.192, 65.644, 92.179, 132.88, 194.92", \
          "19.555, 23.5, 26.987, 32.18, 39.991, 51.63, 69.192, 95.813, 136.58, 198.66", \
          "23.054, 27.276, 30.959, 36.377, 44.426, 56.291, 74.05, 100.83, 141.72, 203.89", \
          "27.645, 32.23, 36.187, 41.94, 50.363, 62.602, 80.704, 107.77, 148.89, 211.23", \
          "33.625, 38.641, 42.947, 49.151, 58.114, 70.929, 89.593, 117.16, 158.68, 221.34", \
          "41.627, 47.117, 51.834, 58.605, 68.297, 81.952, 101.5, 129.89, 172.14, 235.37" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "5.9422, 7.1385, 9.9035, 12.467, 16.345, 22.25, 31.25, 45.072, 66.152", \
          "7.7131, 9.038, 11.992, 14.662, 18.639, 24.631, 33.702, 47.578, 68.698", \
          "9.5616, 11.112, 14.434, 17.33, 21.536, 27.744, 37, 51.025, 72.257", \
          "12.107, 14.055, 18.102, 21.5, 26.266, 33.05, 42.848, 57.344, 78.953", \
          "13.702, 15.907, 20.459, 24.24, 29.47, 36.774, 47.104, 62.098, 84.131", \
          "15.599, 18.087, 23.216, 27.458, 33.279, 41.294, 52.405, 68.183, 90.925", \
          "17.938, 20.732, 26.486, 31.245, 37.764, 46.677, 58.855, 75.789, 99.656", \
          "20.965, 24.093, 30.512, 35.827, 43.12, 53.09, 66.623, 85.158, 110.72", \
          "24.962, 28.462, 35.58, 41.462, 49.557, 60.666, 75.765, 96.313, 124.19", \
          "30.446, 34.389, 42.278, 48.749, 57.656, 69.939, 86.736, 109.65, 140.52" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.9837, 8.5686, 12.251, 15.675, 20.86, 28.763, 40.811, 59.316, 87.542", \
          "7.8406, 9.4973, 13.286, 16.77, 22.012, 29.966, 42.056, 60.593, 88.843", \
          "8.7873, 10.579, 14.577, 18.184, 23.544, 31.604, 43.783, 62.39, 90.691", \
          "10.067, 12.15, 16.631, 20.539, 26.209, 34.56, 46.991, 65.802, 94.258", \
          "10.781, 13.09, 17.973, 22.148, 28.107, 36.745, 49.438, 68.47, 97.099", \
          "11.501, 14.096, 19.503, 24.048, 30.423, 39.497, 52.605, 72.005, 100.93", \
          "12.204, 15.143, 21.206, 26.229, 33.171, 42.87, 56.612, 76.601, 106.03", \
          "12.886, 16.238, 23.092, 28.711, 36.385, 46.936, 61.596, 82.497, 112.75", \
          "13.546, 17.388, 25.169, 31.489, 40.044, 51.667, 67.556, 89.769, 121.29", \
          "14.222, 18.67, 27.559, 34.699, 44.288, 57.201, 74.648, 98.644, 132.03" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "7.6384, 10.197, 16.164, 21.73, 30.172, 43.056, 62.714, 92.924, 139.01", \
          "8.9585, 11.543, 17.538, 23.117, 31.569, 44.461, 64.125, 94.339, 140.43", \
          "10.716, 13.369, 19.446, 25.062, 33.546, 46.463, 66.147, 96.374, 142.48", \
          "13.827, 16.676, 23.009, 28.752, 37.348, 50.356, 70.11, 100.39, 146.53", \
          "16.127, 19.159, 25.754, 31.638, 40.363, 53.482, 73.322, 103.67, 149.85", \
          "19.084, 22.371, 29.365, 35.48, 44.426, 57.74, 77.741, 108.21, 154.49", \
          "22.885, 26.501, 34.059, 40.528, 49.834, 63.483, 83.769, 114.47, 160.91", \
          "27.856, 31.865, 40.165, 47.146, 57.007, 71.207, 91.989, 123.1, 169.86", \
          "34.358, 38.79, 47.975, 55.628, 66.277, 81.316, 102.9, 134.72, 182.06", \
          "43.137, 47.992, 58.158, 66.632, 78.325, 94.569, 117.41, 150.41, 198.75" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "9.4991, 12.93, 20.938, 28.409, 39.743, 57.041, 83.436, 124, 185.89", \
          "10.323, 13.754, 21.76, 29.227, 40.556, 57.846, 84.228, 124.77, 186.63", \
          "11.509, 14.942, 22.946, 30.41, 41.731, 59.01, 85.375, 125.89, 187.71", \
          "13.847, 17.292, 25.303, 32.764, 44.075, 61.334, 87.665, 128.13, 189.87", \
          "15.754, 19.219, 27.245, 34.707, 46.013, 63.257, 89.561, 129.98, 191.67", \
          "18.39, 21.898, 29.959, 37.429, 48.732, 65.959, 92.23, 132.59, 194.19", \
          "22.005, 25.6, 33.742, 41.235, 52.543, 69.754, 95.981, 136.27, 197.74", \
          "26.946, 30.723, 39.036, 46.587, 57.923, 75.125, 101.3, 141.48, 202.79", \
          "33.473, 37.617, 46.289, 53.97, 65.382, 82.601, 108.73, 148.78, 209.86", \
          "41.937, 46.831, 56.249, 64.213, 75.812, 93.115, 119.21, 159.11, 219.89" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.6584, 7.8492, 8.9412, 10.609, 13.172, 17.049, 22.957, 31.962, 45.791, 66.885", \
          "8.5324, 9.8294, 10.996, 12.752, 15.408, 19.377, 25.367, 34.44, 48.323, 69.456", \
          "10.55, 12.038, 13.349, 15.282, 18.144, 22.325, 28.519, 37.771, 51.801, 73.046", \
          "13.427, 15.258, 16.846, 19.144, 22.461, 27.161, 33.9, 43.676, 58.17, 79.792", \
          "15.278, 17.332, 19.108, 21.668, 25.332, 30.46, 37.689, 47.977, 62.958, 85.003", \
          "17.515, 19.814, 21.801, 24.661, 28.743, 34.415, 42.31, 53.343, 69.087, 91.834", \
          "20.31, 22.868, 25.079, 28.264, 32.812, 39.123, 47.853, 59.897, 76.758, 100.61", \
          "23.96, 26.793, 29.238, 32.762, 37.805, 44.82, 54.526, 67.842, 86.234, 111.73", \
          "28.805, 31.933, 34.621, 38.49, 44.031, 51.764, 62.512, 77.285, 97.58, 125.32", \
          "35.476, 38.94, 41.894, 46.124, 52.168, 60.62, 72.43, 88.764, 111.27, 141.85" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "7.4755, 9.0514, 10.502, 12.722, 16.142, 21.325, 29.23, 41.285, 59.806, 88.059", \
          "7.9747, 9.5832, 11.057, 13.305, 16.754, 21.966, 29.897, 41.976, 60.514, 88.781", \
          "8.5612, 10.235, 11.755, 14.058, 17.566, 22.837, 30.821, 42.945, 61.519, 89.811", \
          "9.3834, 11.218, 12.856, 15.301, 18.968, 24.397, 32.529, 44.777, 63.452, 91.82", \
          "9.8219, 11.8, 13.546, 16.124, 19.945, 25.534, 33.818, 46.201, 64.985, 93.436", \
          "10.195, 12.37, 14.27, 17.044, 21.097, 26.936, 35.466, 48.072, 67.043, 95.64", \
          "10.406, 12.84, 14.947, 17.991, 22.377, 28.588, 37.504, 50.472, 69.758, 98.608", \
          "10.333, 13.09, 15.462, 18.862, 23.703, 30.446, 39.94, 53.481, 73.29, 102.58", \
          "9.8284, 12.967, 15.658, 19.496, 24.913, 32.361, 42.662, 57.052, 77.682, 107.69", \
          "8.7053, 12.296, 15.364, 19.723, 25.842, 34.181, 45.554, 61.144, 83.013, 114.18" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "9.1903, 11.751, 14.11, 17.726, 23.3, 31.754, 44.658, 64.347, 94.603, 140.77", \
          "10.492, 13.066, 15.433, 19.057, 24.638, 33.098, 46.007, 65.7, 95.959, 142.12", \
          "12.28, 14.892, 17.283, 20.931, 26.535, 35.015, 47.94, 67.645, 97.912, 144.08", \
          "15.568, 18.305, 20.774, 24.507, 30.193, 38.746, 51.73, 71.481, 101.78, 147.98", \
          "18.063, 20.932, 23.49, 27.319, 33.103, 41.744, 54.803, 74.613, 104.96, 151.19", \
          "21.304, 24.383, 27.086, 31.079, 37.033, 45.833, 59.03, 78.951, 109.38, 155.67", \
          "25.464, 28.854, 31.78, 36.036, 42.275, 51.352, 64.797, 84.923, 115.51, 161.92", \
          "30.815, 34.634, 37.885, 42.541, 49.235, 58.777, 72.658, 93.158, 124.05, 170.68", \
          "37.606, 41.961, 45.642, 50.854, 58.219, 68.486, 83.085, 104.23, 135.66, 182.71", \
          "46.427, 51.403, 55.613, 61.548, 69.839, 81.18, 96.912, 119.14, 151.53, 199.35" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "9.0131, 12.45, 15.617, 20.473, 27.959, 39.315, 56.649, 83.102, 123.76, 185.79", \
          "9.6938, 13.125, 16.286, 21.134, 28.608, 39.949, 57.263, 83.692, 124.32, 186.33", \
          "10.68, 14.102, 17.256, 22.092, 29.549, 40.867, 58.153, 84.546, 125.13, 187.1", \
          "12.653, 16.057, 19.194, 24.007, 31.431, 42.705, 59.932, 86.255, 126.76, 188.64", \
          "14.291, 17.679, 20.803, 25.597, 32.993, 44.23, 61.409, 87.673, 128.11, 189.93", \
          "16.599, 19.966, 23.072, 27.838, 35.196, 46.379, 63.491, 89.672, 130.02, 191.73", \
          "19.854, 23.192, 26.271, 30.998, 38.301, 49.411, 66.426, 92.491, 132.71, 194.28", \
          "24.491, 27.785, 30.826, 35.499, 42.724, 53.729, 70.608, 96.506, 136.53, 197.92", \
          "31.002, 34.236, 37.224, 41.82, 48.936, 59.792, 76.479, 102.14, 141.91, 203.02", \
          "40.275, 43.423, 46.336, 50.822, 57.782, 68.428, 84.842, 110.18, 149.56, 210.28" \
          );
        }
      }
    }
  }

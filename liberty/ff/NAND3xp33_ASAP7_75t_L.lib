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
      capacitance : 0.51973;
      rise_capacitance : 0.50016;
      fall_capacitance : 0.53929;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49342;
      rise_capacitance : 0.48891;
      fall_capacitance : 0.49792;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51329;
      rise_capacitance : 0.51426;
      fall_capacitance : 0.51233;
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
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "3.3494, 4.2408, 5.0445, 6.2525, 8.0713, 10.814, 14.958, 21.226, 30.713, 45.08", \
          "4.8949, 5.9657, 6.898, 8.2574, 10.241, 13.15, 17.446, 23.844, 33.434, 47.88", \
          "6.2409, 7.4983, 8.5778, 10.129, 12.35, 15.53, 20.114, 26.789, 36.625, 51.273", \
          "8.201, 9.7397, 11.039, 12.883, 15.483, 19.14, 24.29, 31.589, 42.053, 57.278", \
          "9.4706, 11.21, 12.663, 14.705, 17.56, 21.54, 27.095, 34.877, 45.88, 61.652", \
          "10.951, 12.951, 14.603, 16.897, 20.068, 24.443, 30.491, 38.882, 50.602, 67.158", \
          "12.646, 14.975, 16.882, 19.505, 23.082, 27.95, 34.599, 43.732, 56.357, 73.966", \
          "14.565, 17.286, 19.511, 22.553, 26.656, 32.159, 39.562, 49.599, 63.33, 82.275", \
          "16.742, 19.9, 22.498, 26.053, 30.823, 37.147, 45.519, 56.687, 71.765, 92.346", \
          "19.264, 22.873, 25.876, 30.017, 35.592, 42.952, 52.578, 65.202, 81.959, 104.53" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.1723, 5.4105, 6.5313, 8.2205, 10.769, 14.62, 20.443, 29.257, 42.604, 62.818", \
          "5.5436, 6.959, 8.2037, 10.036, 12.736, 16.735, 22.692, 31.618, 45.051, 65.331", \
          "6.6718, 8.2818, 9.6776, 11.703, 14.637, 18.896, 25.119, 34.293, 47.942, 68.394", \
          "8.1911, 10.094, 11.719, 14.049, 17.373, 22.113, 28.892, 38.659, 52.884, 73.85", \
          "9.0987, 11.207, 12.99, 15.524, 19.112, 24.186, 31.378, 41.624, 56.364, 77.836", \
          "10.076, 12.447, 14.43, 17.222, 21.134, 26.617, 34.317, 45.181, 60.63, 82.848", \
          "11.073, 13.773, 16.012, 19.132, 23.455, 29.442, 37.763, 49.391, 65.756, 89.009", \
          "12.024, 15.115, 17.67, 21.208, 26.056, 32.68, 41.768, 54.329, 71.831, 96.432", \
          "12.856, 16.382, 19.307, 23.353, 28.861, 36.301, 46.361, 60.073, 78.962, 105.24", \
          "13.497, 17.473, 20.803, 25.43, 31.734, 40.197, 51.498, 66.667, 87.265, 115.59" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.4728, 6.3854, 8.1301, 10.773, 14.776, 20.84, 30.026, 43.943, 65.027, 96.969", \
          "5.7616, 7.7001, 9.4578, 12.112, 16.125, 22.196, 31.389, 45.31, 66.397, 98.34", \
          "7.3265, 9.3318, 11.125, 13.813, 17.854, 23.948, 33.158, 47.092, 68.188, 100.14", \
          "10.137, 12.333, 14.236, 17.031, 21.17, 27.347, 36.621, 50.603, 71.733, 103.71", \
          "12.245, 14.617, 16.631, 19.543, 23.792, 30.065, 39.417, 53.46, 74.634, 106.64", \
          "15.002, 17.624, 19.805, 22.9, 27.333, 33.775, 43.27, 57.424, 78.683, 110.75", \
          "18.613, 21.559, 23.974, 27.342, 32.065, 38.788, 48.532, 62.891, 84.307, 116.49", \
          "23.382, 26.711, 29.427, 33.17, 38.322, 45.487, 55.647, 70.365, 92.069, 124.47", \
          "29.759, 33.505, 36.576, 40.793, 46.528, 54.346, 65.164, 80.484, 102.7, 135.49", \
          "38.412, 42.575, 46.029, 50.795, 57.262, 65.968, 77.757, 94.035, 117.1, 150.61" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "7.8299, 10.565, 13.06, 16.84, 22.567, 31.242, 44.385, 64.296, 94.46, 140.16", \
          "8.9759, 11.727, 14.231, 18.019, 23.754, 32.435, 45.583, 65.497, 95.664, 141.37", \
          "10.388, 13.179, 15.707, 19.52, 25.276, 33.976, 47.138, 67.063, 97.239, 142.94", \
          "12.977, 15.883, 18.483, 22.371, 28.2, 36.965, 50.181, 70.148, 100.35, 146.08", \
          "14.957, 17.971, 20.643, 24.611, 30.52, 39.359, 52.638, 72.656, 102.9, 148.66", \
          "17.582, 20.753, 23.534, 27.626, 33.666, 42.633, 56.026, 76.138, 106.46, 152.27", \
          "21.058, 24.443, 27.378, 31.654, 37.899, 47.074, 60.661, 80.94, 111.39, 157.3", \
          "25.658, 29.326, 32.47, 37.004, 43.548, 53.044, 66.948, 87.513, 118.2, 164.31", \
          "31.739, 35.789, 39.21, 44.09, 51.047, 61.01, 75.401, 96.435, 127.54, 173.98", \
          "39.73, 44.33, 48.128, 53.466, 60.975, 71.581, 86.683, 108.44, 140.22, 187.25" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.1587, 5.0356, 7.0281, 8.8351, 11.563, 15.687, 21.927, 31.372, 45.676", \
          "5.8712, 6.8874, 9.1063, 11.052, 13.923, 18.183, 24.541, 34.083, 48.461", \
          "7.4078, 8.5809, 11.093, 13.248, 16.364, 20.885, 27.5, 37.272, 51.843", \
          "9.7035, 11.104, 14.06, 16.557, 20.109, 25.155, 32.354, 42.721, 57.844", \
          "13.143, 14.89, 18.498, 21.489, 25.688, 31.567, 39.796, 51.359, 67.76", \
          "15.436, 17.428, 21.49, 24.817, 29.444, 35.866, 44.787, 57.211, 74.623", \
          "18.213, 20.502, 25.137, 28.888, 34.048, 41.133, 50.881, 64.345, 83.035", \
          "21.598, 24.229, 29.557, 33.842, 39.677, 47.589, 58.344, 73.051, 93.291", \
          "25.794, 28.793, 34.913, 39.841, 46.519, 55.479, 67.493, 83.711, 105.8" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.9835, 6.2092, 9.0134, 11.568, 15.435, 21.291, 30.159, 43.592, 63.942", \
          "5.8499, 7.1301, 10.005, 12.595, 16.493, 22.375, 31.263, 44.712, 65.072", \
          "6.7167, 8.1048, 11.129, 13.798, 17.77, 23.714, 32.653, 46.14, 66.529", \
          "7.8663, 9.5065, 12.913, 15.801, 19.99, 26.132, 35.237, 48.854, 69.341", \
          "8.9908, 11.097, 15.296, 18.696, 23.438, 30.128, 39.733, 53.772, 74.592", \
          "9.3712, 11.792, 16.566, 20.375, 25.593, 32.796, 42.906, 57.402, 78.603", \
          "9.5198, 12.298, 17.752, 22.07, 27.919, 35.85, 46.728, 61.962, 83.813", \
          "9.3481, 12.522, 18.734, 23.644, 30.268, 39.152, 51.117, 67.476, 90.387", \
          "8.7564, 12.367, 19.396, 24.954, 32.458, 42.499, 55.885, 73.842, 98.378" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "5.8062, 7.7252, 12.128, 16.146, 22.232, 31.453, 45.421, 66.584, 98.644", \
          "7.1217, 9.057, 13.478, 17.504, 23.597, 32.822, 46.795, 67.959, 100.02", \
          "8.7488, 10.728, 15.199, 19.248, 25.361, 34.602, 48.586, 69.759, 101.83", \
          "11.734, 13.844, 18.48, 22.608, 28.791, 38.089, 52.117, 73.323, 105.41", \
          "17.014, 19.439, 24.526, 28.898, 35.308, 44.803, 58.989, 80.315, 112.49", \
          "20.973, 23.652, 29.149, 33.763, 40.416, 50.132, 64.505, 85.979, 118.27", \
          "26.209, 29.205, 35.262, 40.239, 47.276, 57.362, 72.063, 93.804, 126.3", \
          "33.199, 36.555, 43.316, 48.794, 56.4, 67.073, 82.322, 104.53, 137.41", \
          "42.646, 46.379, 53.954, 60.067, 68.452, 79.992, 96.111, 119.12, 152.66" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "7.8192, 10.539, 16.781, 22.478, 31.109, 44.185, 63.997, 94.013, 139.49", \
          "8.7553, 11.473, 17.708, 23.397, 32.018, 45.08, 64.872, 94.865, 140.32", \
          "9.9735, 12.691, 18.92, 24.602, 33.21, 46.254, 66.022, 95.985, 141.4", \
          "12.366, 15.095, 21.325, 26.997, 35.584, 48.595, 68.318, 98.222, 143.57", \
          "16.983, 19.777, 26.053, 31.724, 40.287, 53.246, 72.886, 102.68, 147.9", \
          "20.651, 23.535, 29.89, 35.58, 44.139, 57.067, 76.649, 106.36, 151.48", \
          "25.619, 28.675, 35.2, 40.943, 49.52, 62.423, 81.936, 111.54, 156.52", \
          "32.253, 35.625, 42.487, 48.355, 57, 69.904, 89.348, 118.82, 163.62", \
          "40.961, 44.886, 52.383, 58.511, 67.33, 80.302, 99.701, 129.02, 173.6" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.8269, 5.6983, 7.6845, 9.4886, 12.215, 16.337, 22.575, 32.019, 46.322", \
          "6.6532, 7.6395, 9.8173, 11.742, 14.595, 18.84, 25.187, 34.721, 49.093", \
          "8.3342, 9.4582, 11.898, 14.012, 17.088, 21.574, 28.161, 37.912, 52.467", \
          "10.895, 12.214, 15.049, 17.476, 20.957, 25.936, 33.075, 43.392, 58.476", \
          "14.919, 16.507, 19.881, 22.739, 26.807, 32.56, 40.676, 52.14, 68.455", \
          "17.756, 19.527, 23.255, 26.388, 30.822, 37.064, 45.823, 58.105, 75.396", \
          "21.349, 23.346, 27.515, 30.985, 35.857, 42.668, 52.173, 65.428, 83.943", \
          "25.926, 28.193, 32.904, 36.792, 42.205, 49.701, 60.077, 74.46, 94.432", \
          "31.827, 34.397, 39.744, 44.144, 50.227, 58.57, 69.997, 85.698, 107.36" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "5.8268, 7.0349, 9.7989, 12.316, 16.125, 21.89, 30.62, 43.841, 63.869", \
          "6.137, 7.3884, 10.214, 12.765, 16.605, 22.398, 31.15, 44.389, 64.429", \
          "6.4176, 7.7408, 10.672, 13.281, 17.178, 23.022, 31.815, 45.086, 65.15", \
          "6.6919, 8.1766, 11.357, 14.113, 18.156, 24.133, 33.042, 46.405, 66.538", \
          "6.6264, 8.428, 12.129, 15.213, 19.604, 25.925, 35.146, 48.773, 69.116", \
          "6.2665, 8.3037, 12.407, 15.756, 20.446, 27.079, 36.603, 50.501, 71.07", \
          "5.5307, 7.8652, 12.48, 16.177, 21.27, 28.344, 38.319, 52.646, 73.591", \
          "4.2603, 6.9663, 12.214, 16.345, 21.953, 29.616, 40.227, 55.196, 76.74", \
          "2.2474, 5.422, 11.449, 16.105, 22.341, 30.742, 42.194, 58.068, 80.516" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "7.2956, 9.2065, 13.592, 17.593, 23.655, 32.839, 46.751, 67.829, 99.761", \
          "8.6352, 10.557, 14.955, 18.962, 25.03, 34.218, 48.134, 69.214, 101.15", \
          "10.316, 12.266, 16.701, 20.727, 26.81, 36.012, 49.938, 71.026, 102.97", \
          "13.459, 15.496, 20.052, 24.141, 30.282, 39.533, 53.499, 74.617, 106.58", \
          "19.154, 21.413, 26.305, 30.587, 36.916, 46.336, 60.442, 81.669, 113.71", \
          "23.498, 25.943, 31.146, 35.621, 42.15, 51.759, 66.03, 87.391, 119.54", \
          "29.299, 31.983, 37.617, 42.381, 49.226, 59.149, 73.707, 95.31, 127.64", \
          "37.093, 40.058, 46.244, 51.407, 58.719, 69.137, 84.172, 106.2, 138.88", \
          "47.671, 50.938, 57.769, 63.441, 71.389, 82.533, 98.318, 121.05, 154.33" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "7.3472, 10.08, 16.352, 22.076, 30.748, 43.888, 63.797, 93.962, 139.67", \
          "8.149, 10.873, 17.126, 22.834, 31.483, 44.592, 64.461, 94.576, 140.23", \
          "9.2038, 11.916, 18.144, 23.831, 32.451, 45.519, 65.334, 95.385, 140.96", \
          "11.314, 14.003, 20.182, 25.826, 34.386, 47.372, 67.082, 97.002, 142.43", \
          "15.533, 18.177, 24.256, 29.815, 38.256, 51.079, 70.576, 100.24, 145.36", \
          "19.029, 21.635, 27.632, 33.12, 41.461, 54.15, 73.471, 102.91, 147.79", \
          "23.972, 26.526, 32.406, 37.795, 45.995, 58.493, 77.565, 106.7, 151.23", \
          "30.964, 33.442, 39.157, 44.405, 52.407, 64.634, 83.355, 112.06, 156.09", \
          "40.851, 43.222, 48.704, 53.753, 61.475, 73.32, 91.543, 119.64, 162.97" \
          );
        }
      }
    }
  }

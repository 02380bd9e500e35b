  cell (NAND3xp33_ASAP7_75t_R) {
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
      capacitance : 0.48719;
      rise_capacitance : 0.47256;
      fall_capacitance : 0.50182;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45872;
      rise_capacitance : 0.45049;
      fall_capacitance : 0.46695;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47939;
      rise_capacitance : 0.47714;
      fall_capacitance : 0.48164;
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
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "3.9399, 4.949, 5.8615, 7.2362, 9.311, 12.45, 17.209, 24.436, 35.421, 52.128", \
          "5.8592, 7.0925, 8.1669, 9.7329, 12.017, 15.365, 20.317, 27.707, 38.822, 55.627", \
          "7.5987, 9.0712, 10.335, 12.149, 14.739, 18.439, 23.761, 31.508, 42.936, 59.997", \
          "10.143, 11.976, 13.523, 15.715, 18.797, 23.116, 29.173, 37.725, 49.961, 67.76", \
          "11.797, 13.888, 15.634, 18.082, 21.493, 26.232, 32.815, 41.997, 54.93, 73.433", \
          "13.735, 16.16, 18.16, 20.935, 24.757, 30.009, 37.234, 47.209, 61.075, 80.592", \
          "15.968, 18.812, 21.142, 24.341, 28.688, 34.58, 42.589, 53.531, 68.579, 89.465", \
          "18.515, 21.861, 24.6, 28.34, 33.369, 40.083, 49.071, 61.193, 77.686, 100.32", \
          "21.434, 25.339, 28.557, 32.958, 38.85, 46.63, 56.876, 70.471, 88.722, 113.5", \
          "24.854, 29.334, 33.074, 38.231, 45.164, 54.288, 66.162, 81.648, 102.09, 129.47" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.1388, 6.5944, 7.9222, 9.9345, 12.987, 17.623, 24.668, 35.381, 51.677, 76.472", \
          "6.9657, 8.6094, 10.063, 12.213, 15.405, 20.17, 27.326, 38.128, 54.491, 79.335", \
          "8.5956, 10.504, 12.154, 14.543, 18.004, 23.046, 30.463, 41.492, 58.039, 83.022", \
          "10.776, 13.104, 15.086, 17.908, 21.905, 27.564, 35.635, 47.296, 64.405, 89.849", \
          "12.086, 14.691, 16.896, 20.018, 24.402, 30.54, 39.163, 51.41, 69.084, 95.03", \
          "13.538, 16.476, 18.95, 22.433, 27.291, 34.031, 43.385, 56.459, 74.991, 101.75", \
          "15.114, 18.448, 21.244, 25.161, 30.59, 38.066, 48.34, 62.512, 82.263, 110.26", \
          "16.789, 20.581, 23.757, 28.194, 34.31, 42.672, 54.069, 69.626, 91.005, 120.77", \
          "18.55, 22.843, 26.453, 31.497, 38.432, 47.86, 60.61, 77.859, 101.3, 133.46", \
          "20.41, 25.219, 29.297, 35.022, 42.908, 53.603, 67.979, 87.268, 113.24, 148.44" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.0132, 7.1065, 9.0272, 11.949, 16.394, 23.158, 33.449, 49.11, 72.941, 109.21", \
          "6.3435, 8.4783, 10.42, 13.362, 17.823, 24.599, 34.901, 50.568, 74.404, 110.67", \
          "7.9335, 10.173, 12.173, 15.169, 19.677, 26.492, 36.823, 52.512, 76.363, 112.64", \
          "10.621, 13.147, 15.318, 18.485, 23.153, 30.103, 40.541, 56.31, 80.219, 116.54", \
          "12.52, 15.303, 17.64, 20.987, 25.829, 32.935, 43.502, 59.371, 83.354, 119.73", \
          "14.888, 18.02, 20.602, 24.225, 29.352, 36.726, 47.523, 63.577, 87.7, 124.17", \
          "17.846, 21.413, 24.324, 28.344, 33.908, 41.717, 52.911, 69.296, 93.677, 130.34", \
          "21.581, 25.646, 28.964, 33.51, 39.698, 48.175, 60.015, 76.971, 101.82, 138.84", \
          "26.398, 30.984, 34.764, 39.95, 46.957, 56.385, 69.22, 87.115, 112.77, 150.44", \
          "32.76, 37.851, 42.111, 48.009, 56.003, 66.681, 80.939, 100.29, 127.28, 166.08" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "8.3528, 11.388, 14.174, 18.413, 24.863, 34.678, 49.614, 72.342, 106.93, 159.56", \
          "9.4964, 12.553, 15.351, 19.602, 26.062, 35.886, 50.828, 73.56, 108.15, 160.78", \
          "10.909, 14.025, 16.858, 21.141, 27.632, 37.48, 52.442, 75.189, 109.79, 162.43", \
          "13.391, 16.683, 19.623, 24.016, 30.61, 40.548, 55.581, 78.383, 113.02, 165.69", \
          "15.197, 18.66, 21.71, 26.223, 32.934, 42.978, 58.099, 80.97, 115.66, 168.37", \
          "17.485, 21.196, 24.418, 29.123, 36.032, 46.261, 61.542, 84.541, 119.33, 172.1", \
          "20.361, 24.407, 27.874, 32.87, 40.093, 50.633, 66.195, 89.427, 124.4, 177.31", \
          "23.986, 28.443, 32.234, 37.637, 45.331, 56.365, 72.398, 96.04, 131.34, 184.51", \
          "28.609, 33.532, 37.715, 43.643, 51.987, 63.753, 80.534, 104.87, 140.76, 194.38", \
          "34.625, 40.031, 44.649, 51.196, 60.365, 73.138, 91.029, 116.47, 153.35, 207.8" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "4.8518, 5.8381, 6.7361, 8.0943, 10.15, 13.266, 17.995, 25.179, 36.102, 52.716", \
          "6.9854, 8.1422, 9.1656, 10.674, 12.898, 16.186, 21.076, 28.4, 39.435, 56.134", \
          "8.9699, 10.333, 11.522, 13.248, 15.74, 19.337, 24.553, 32.191, 43.504, 60.431", \
          "11.887, 13.562, 15.006, 17.079, 20.029, 24.201, 30.097, 38.477, 50.529, 68.129", \
          "13.814, 15.702, 17.319, 19.625, 22.884, 27.458, 33.859, 42.836, 55.544, 73.798", \
          "16.118, 18.277, 20.111, 22.707, 26.344, 31.408, 38.431, 48.177, 61.78, 80.996", \
          "18.843, 21.344, 23.453, 26.417, 30.529, 36.194, 43.975, 54.67, 69.427, 89.965", \
          "22.047, 24.962, 27.414, 30.841, 35.556, 41.978, 50.694, 62.544, 78.728, 100.98", \
          "25.825, 29.214, 32.073, 36.066, 41.536, 48.917, 58.811, 72.086, 90.008, 114.38", \
          "30.354, 34.248, 37.558, 42.204, 48.582, 57.159, 68.545, 83.615, 103.68, 130.64" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "6.3295, 7.7557, 9.0614, 11.045, 14.062, 18.65, 25.63, 36.25, 52.411, 77.002", \
          "7.5476, 9.0691, 10.425, 12.454, 15.51, 20.129, 27.132, 37.769, 53.941, 78.54", \
          "8.7555, 10.481, 11.955, 14.101, 17.261, 21.967, 29.038, 39.726, 55.934, 80.558", \
          "10.399, 12.57, 14.336, 16.798, 20.269, 25.254, 32.558, 43.426, 59.768, 84.488", \
          "11.349, 13.848, 15.856, 18.601, 22.375, 27.655, 35.219, 46.3, 62.807, 87.647", \
          "12.371, 15.251, 17.564, 20.693, 24.91, 30.65, 38.647, 50.102, 66.907, 91.972", \
          "13.474, 16.761, 19.427, 23.035, 27.848, 34.259, 42.937, 55.017, 72.347, 97.824", \
          "14.699, 18.387, 21.428, 25.583, 31.133, 38.45, 48.126, 61.193, 79.408, 105.62", \
          "16.128, 20.183, 23.591, 28.318, 34.704, 43.141, 54.171, 68.698, 88.325, 115.77", \
          "17.888, 22.26, 26.003, 31.282, 38.537, 48.245, 60.96, 77.484, 99.22, 128.66" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "6.1964, 8.2976, 10.226, 13.16, 17.624, 24.416, 34.752, 50.479, 74.412, 110.83", \
          "7.5548, 9.6869, 11.633, 14.583, 19.062, 25.867, 36.212, 51.946, 75.884, 112.31", \
          "9.2035, 11.416, 13.41, 16.407, 20.929, 27.77, 38.144, 53.9, 77.853, 114.29", \
          "12.034, 14.476, 16.614, 19.763, 24.43, 31.399, 41.878, 57.715, 81.728, 118.2", \
          "14.051, 16.708, 18.99, 22.299, 27.127, 34.245, 44.85, 60.787, 84.875, 121.41", \
          "16.57, 19.529, 22.026, 25.584, 30.677, 38.049, 48.881, 65.003, 89.234, 125.87", \
          "19.699, 23.049, 25.843, 29.765, 35.265, 43.055, 54.274, 70.728, 95.222, 132.06", \
          "23.607, 27.421, 30.593, 35.004, 41.091, 49.522, 61.375, 78.399, 103.37, 140.57", \
          "28.571, 32.888, 36.499, 41.515, 48.381, 57.728, 70.554, 88.513, 114.3, 152.17", \
          "35.025, 39.846, 43.923, 49.624, 57.438, 67.991, 82.208, 101.61, 128.75, 167.77" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "8.4895, 11.512, 14.287, 18.51, 24.937, 34.717, 49.6, 72.247, 106.71, 159.16", \
          "9.2812, 12.306, 15.083, 19.307, 25.735, 35.516, 50.399, 73.047, 107.51, 159.96", \
          "10.333, 13.366, 16.148, 20.376, 26.808, 36.592, 51.477, 74.127, 108.59, 161.04", \
          "12.378, 15.443, 18.242, 22.487, 28.933, 38.728, 53.622, 76.278, 110.75, 163.2", \
          "14.015, 17.12, 19.941, 24.208, 30.672, 40.483, 55.389, 78.053, 112.53, 164.98", \
          "16.243, 19.427, 22.292, 26.6, 33.101, 42.942, 57.872, 80.553, 115.04, 167.5", \
          "19.233, 22.565, 25.513, 29.902, 36.476, 46.376, 61.351, 84.066, 118.58, 171.06", \
          "23.159, 26.767, 29.873, 34.416, 41.128, 51.144, 66.209, 88.992, 123.55, 176.06", \
          "28.169, 32.274, 35.671, 40.503, 47.479, 57.717, 72.958, 95.872, 130.53, 183.1", \
          "34.308, 39.276, 43.194, 48.555, 56.023, 66.684, 82.263, 105.43, 140.27, 192.98" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.6076, 6.5854, 7.4782, 8.8312, 10.882, 13.993, 18.717, 25.895, 36.81, 53.413", \
          "7.8736, 8.99, 9.9865, 11.466, 13.66, 16.921, 21.788, 29.093, 40.111, 56.793", \
          "10.034, 11.333, 12.476, 14.149, 16.584, 20.125, 25.289, 32.883, 44.159, 61.055", \
          "13.239, 14.817, 16.193, 18.186, 21.047, 25.125, 30.927, 39.217, 51.19, 68.721", \
          "15.38, 17.145, 18.677, 20.884, 24.035, 28.493, 34.775, 43.637, 56.234, 74.39", \
          "17.975, 19.974, 21.698, 24.169, 27.671, 32.593, 39.471, 49.072, 62.531, 81.611", \
          "21.103, 23.395, 25.361, 28.16, 32.097, 37.583, 45.187, 55.704, 70.281, 90.64", \
          "24.858, 27.51, 29.775, 32.985, 37.467, 43.654, 52.143, 63.774, 79.738, 101.77", \
          "29.382, 32.451, 35.075, 38.788, 43.949, 51.015, 60.605, 73.598, 91.249, 115.35", \
          "34.907, 38.431, 41.46, 45.758, 51.735, 59.888, 70.859, 85.547, 105.26, 131.89" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "6.8728, 8.2661, 9.5445, 11.489, 14.447, 18.948, 25.797, 36.218, 52.076, 76.207", \
          "7.8029, 9.2561, 10.577, 12.577, 15.607, 20.207, 27.193, 37.808, 53.941, 78.455", \
          "8.6724, 10.208, 11.576, 13.623, 16.697, 21.334, 28.353, 39.003, 55.18, 79.765", \
          "9.976, 11.737, 13.246, 15.439, 18.652, 23.412, 30.534, 41.265, 57.511, 82.162", \
          "10.761, 12.727, 14.374, 16.718, 20.084, 24.984, 32.224, 43.051, 59.37, 84.08", \
          "11.58, 13.828, 15.677, 18.254, 21.867, 27.005, 34.456, 45.455, 61.909, 86.721", \
          "12.373, 14.975, 17.096, 20.008, 23.997, 29.521, 37.331, 48.637, 65.336, 90.335", \
          "13.069, 16.082, 18.54, 21.894, 26.417, 32.526, 40.917, 52.747, 69.882, 95.222", \
          "13.604, 17.051, 19.893, 23.783, 29.002, 35.936, 45.21, 57.893, 75.778, 101.73", \
          "13.92, 17.791, 21.034, 25.519, 31.57, 39.576, 50.096, 64.082, 83.194, 110.2" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "7.492, 9.5898, 11.516, 14.445, 18.903, 25.687, 36.008, 51.715, 75.615, 111.99", \
          "8.8743, 10.996, 12.936, 15.88, 20.352, 27.147, 37.478, 53.191, 77.097, 113.47", \
          "10.571, 12.756, 14.736, 17.721, 22.232, 29.062, 39.421, 55.157, 79.079, 115.46", \
          "13.522, 15.892, 17.995, 21.114, 25.758, 32.71, 43.173, 58.99, 82.974, 119.4", \
          "15.643, 18.194, 20.42, 23.681, 28.474, 35.567, 46.155, 62.073, 86.134, 122.62", \
          "18.303, 21.112, 23.527, 27.012, 32.049, 39.385, 50.194, 66.299, 90.506, 127.1", \
          "21.605, 24.758, 27.439, 31.253, 36.668, 44.402, 55.59, 72.027, 96.505, 133.31", \
          "25.709, 29.282, 32.305, 36.568, 42.53, 50.873, 62.679, 79.686, 104.65, 141.83", \
          "30.873, 34.915, 38.344, 43.168, 49.858, 59.072, 71.824, 89.76, 115.55, 153.42", \
          "37.513, 42.037, 45.904, 51.37, 58.951, 69.312, 83.408, 102.77, 129.92, 168.97" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "8.2388, 11.261, 14.037, 18.261, 24.688, 34.469, 49.354, 72.005, 106.47, 158.93", \
          "8.8018, 11.824, 14.599, 18.822, 25.248, 35.027, 49.909, 72.555, 107.02, 159.46", \
          "9.5622, 12.584, 15.358, 19.58, 26.004, 35.781, 50.659, 73.3, 107.75, 160.19", \
          "11.082, 14.102, 16.875, 21.095, 27.517, 37.289, 52.159, 74.789, 109.23, 161.64", \
          "12.34, 15.359, 18.132, 22.35, 28.769, 38.537, 53.402, 76.022, 110.45, 162.84", \
          "14.116, 17.136, 19.908, 24.124, 30.54, 40.302, 55.158, 77.766, 112.17, 164.54", \
          "16.625, 19.646, 22.417, 26.631, 33.043, 42.798, 57.642, 80.232, 114.61, 166.95", \
          "20.166, 23.19, 25.961, 30.173, 36.58, 46.325, 61.153, 83.719, 118.06, 170.34", \
          "25.159, 28.19, 30.964, 35.176, 41.577, 51.31, 66.116, 88.648, 122.94, 175.15", \
          "32.189, 35.241, 38.022, 42.237, 48.634, 58.353, 73.131, 95.615, 129.84, 181.94" \
          );
        }
      }
    }
  }

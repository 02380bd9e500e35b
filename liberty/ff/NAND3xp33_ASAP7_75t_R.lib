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
      capacitance : 0.48857;
      rise_capacitance : 0.47349;
      fall_capacitance : 0.50364;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45787;
      rise_capacitance : 0.45096;
      fall_capacitance : 0.46479;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47927;
      rise_capacitance : 0.47744;
      fall_capacitance : 0.48110;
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
          "3.9385, 4.9418, 5.8496, 7.2175, 9.2825, 12.407, 17.145, 24.339, 35.276, 51.91", \
          "5.8617, 7.0836, 8.1491, 9.7033, 11.972, 15.301, 20.226, 27.58, 38.643, 55.372", \
          "7.6176, 9.0755, 10.328, 12.125, 14.693, 18.365, 23.652, 31.354, 42.723, 59.702", \
          "10.191, 12.011, 13.545, 15.718, 18.772, 23.052, 29.059, 37.549, 49.707, 67.407", \
          "11.864, 13.944, 15.678, 18.108, 21.491, 26.188, 32.714, 41.821, 54.662, 73.049", \
          "13.817, 16.237, 18.23, 20.991, 24.786, 29.996, 37.159, 47.048, 60.804, 80.184", \
          "16.058, 18.907, 21.236, 24.427, 28.756, 34.61, 42.556, 53.406, 68.326, 89.05", \
          "18.599, 21.961, 24.708, 28.453, 33.476, 40.166, 49.098, 61.127, 77.48, 99.923", \
          "21.488, 25.422, 28.66, 33.082, 38.988, 46.764, 56.975, 70.488, 88.598, 113.16", \
          "24.842, 29.366, 33.139, 38.336, 45.308, 54.46, 66.332, 81.766, 102.08, 129.25" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.0978, 6.5467, 7.8662, 9.8635, 12.89, 17.483, 24.459, 35.065, 51.197, 75.739", \
          "6.8833, 8.5336, 9.9927, 12.149, 15.343, 20.096, 27.215, 37.938, 54.16, 78.769", \
          "8.4774, 10.373, 12.021, 14.414, 17.888, 22.947, 30.369, 41.37, 57.825, 82.618", \
          "10.691, 12.97, 14.917, 17.705, 21.678, 27.338, 35.436, 47.132, 64.243, 89.603", \
          "12.054, 14.603, 16.759, 19.819, 24.141, 30.236, 38.858, 51.145, 68.868, 94.807", \
          "13.568, 16.465, 18.888, 22.291, 27.046, 33.683, 42.971, 56.044, 74.638, 101.46", \
          "15.189, 18.523, 21.287, 25.131, 30.436, 37.749, 47.863, 61.938, 81.697, 109.79", \
          "16.852, 20.711, 23.9, 28.305, 34.316, 42.488, 53.635, 68.954, 90.202, 120", \
          "18.489, 22.941, 26.634, 31.727, 38.632, 47.905, 60.364, 77.236, 100.34, 132.33", \
          "20.052, 25.125, 29.374, 35.265, 43.255, 53.919, 68.06, 86.904, 112.31, 147.04" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.0397, 7.1324, 9.0525, 11.973, 16.417, 23.178, 33.465, 49.12, 72.942, 109.19", \
          "6.3746, 8.511, 10.454, 13.395, 17.856, 24.631, 34.929, 50.591, 74.418, 110.67", \
          "7.961, 10.206, 12.209, 15.208, 19.72, 26.535, 36.865, 52.55, 76.393, 112.66", \
          "10.629, 13.165, 15.344, 18.521, 23.199, 30.157, 40.601, 56.372, 80.278, 116.59", \
          "12.511, 15.303, 17.65, 21.011, 25.869, 32.99, 43.57, 59.447, 83.431, 119.8", \
          "14.863, 17.995, 20.585, 24.224, 29.373, 36.771, 47.592, 63.664, 87.797, 124.27", \
          "17.809, 21.359, 24.271, 28.303, 33.893, 41.737, 52.967, 69.386, 93.792, 130.47", \
          "21.554, 25.573, 28.875, 33.42, 39.626, 48.142, 60.035, 77.047, 101.94, 139", \
          "26.416, 30.918, 34.654, 39.81, 46.813, 56.271, 69.167, 87.141, 112.88, 150.61", \
          "32.879, 37.842, 42.023, 47.847, 55.79, 66.463, 80.77, 100.21, 127.32, 166.23" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "8.4299, 11.459, 14.24, 18.47, 24.907, 34.702, 49.608, 72.289, 106.8, 159.33", \
          "9.5966, 12.654, 15.45, 19.696, 26.147, 35.954, 50.867, 73.555, 108.07, 160.6", \
          "11.011, 14.138, 16.977, 21.264, 27.754, 37.593, 52.533, 75.24, 109.77, 162.31", \
          "13.463, 16.776, 19.733, 24.149, 30.763, 40.714, 55.747, 78.527, 113.11, 165.69", \
          "15.244, 18.722, 21.793, 26.337, 33.084, 43.16, 58.302, 81.171, 115.83, 168.45", \
          "17.516, 21.223, 24.458, 29.194, 36.151, 46.437, 61.769, 84.797, 119.58, 172.29", \
          "20.404, 24.411, 27.87, 32.881, 40.151, 50.766, 66.414, 89.721, 124.73, 177.62", \
          "24.066, 28.464, 32.215, 37.594, 45.304, 56.408, 72.556, 96.327, 131.73, 184.94", \
          "28.674, 33.601, 37.733, 43.59, 51.887, 63.675, 80.565, 105.07, 141.15, 194.92", \
          "34.348, 40.058, 44.713, 51.201, 60.26, 72.957, 90.885, 116.49, 153.64, 208.35" \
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
          "4.853, 5.8372, 6.7332, 8.0881, 10.139, 13.246, 17.962, 25.125, 36.016, 52.581", \
          "6.9761, 8.1302, 9.1518, 10.659, 12.879, 16.162, 21.043, 28.35, 39.358, 56.012", \
          "8.9574, 10.313, 11.497, 13.217, 15.704, 19.295, 24.504, 32.131, 43.423, 60.313", \
          "11.889, 13.55, 14.984, 17.043, 19.976, 24.132, 30.014, 38.381, 50.418, 67.992", \
          "13.832, 15.706, 17.31, 19.598, 22.834, 27.381, 33.756, 42.712, 55.401, 73.633", \
          "16.155, 18.302, 20.123, 22.699, 26.309, 31.336, 38.318, 48.026, 61.597, 80.786", \
          "18.899, 21.393, 23.492, 26.438, 30.522, 36.143, 43.869, 54.503, 69.203, 89.696", \
          "22.112, 25.029, 27.479, 30.896, 35.588, 41.967, 50.618, 62.384, 78.477, 100.65", \
          "25.879, 29.284, 32.151, 36.147, 41.608, 48.959, 58.79, 71.968, 89.765, 114.01", \
          "30.368, 34.293, 37.624, 42.292, 48.683, 57.254, 68.597, 83.574, 103.49, 130.27" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.7996, 7.2354, 8.5527, 10.556, 13.603, 18.238, 25.289, 36.019, 52.346, 77.19", \
          "7.1487, 8.6326, 9.9802, 12.015, 15.093, 19.756, 26.831, 37.578, 53.918, 78.771", \
          "8.6181, 10.218, 11.643, 13.763, 16.926, 21.667, 28.809, 39.609, 55.989, 80.872", \
          "10.757, 12.652, 14.286, 16.65, 20.074, 25.071, 32.441, 43.432, 59.961, 84.954", \
          "12.02, 14.164, 15.986, 18.581, 22.267, 27.536, 35.164, 46.379, 63.089, 88.219", \
          "13.338, 15.801, 17.879, 20.803, 24.881, 30.58, 38.638, 50.244, 67.281, 92.669", \
          "14.64, 17.481, 19.877, 23.23, 27.853, 34.188, 42.922, 55.179, 72.79, 98.645", \
          "15.867, 19.116, 21.873, 25.741, 31.06, 38.265, 47.992, 61.275, 79.845, 106.52", \
          "16.983, 20.637, 23.772, 28.205, 34.336, 42.634, 53.711, 68.502, 88.589, 116.65", \
          "17.979, 22.009, 25.508, 30.513, 37.513, 47.069, 59.831, 76.672, 98.998, 129.25" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "6.2036, 8.3042, 10.232, 13.165, 17.627, 24.416, 34.747, 50.467, 74.388, 110.79", \
          "7.5745, 9.7092, 11.656, 14.608, 19.086, 25.889, 36.231, 51.958, 75.886, 112.29", \
          "9.2232, 11.445, 13.444, 16.447, 20.974, 27.817, 38.191, 53.943, 77.887, 114.31", \
          "12.028, 14.49, 16.641, 19.807, 24.491, 31.475, 41.965, 57.807, 81.819, 118.28", \
          "14.019, 16.697, 18.997, 22.329, 27.185, 34.329, 44.957, 60.91, 85.005, 121.53", \
          "16.507, 19.481, 21.997, 25.584, 30.714, 38.129, 49.001, 65.156, 89.409, 126.05", \
          "19.613, 22.958, 25.763, 29.712, 35.257, 43.105, 54.388, 70.901, 95.443, 132.31", \
          "23.529, 27.301, 30.462, 34.882, 41.008, 49.506, 61.448, 78.567, 103.62, 140.89", \
          "28.562, 32.784, 36.346, 41.332, 48.204, 57.605, 70.534, 88.627, 114.55, 152.54", \
          "35.188, 39.848, 43.824, 49.43, 57.182, 67.737, 82.038, 101.6, 128.93, 168.15" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "8.6462, 11.661, 14.429, 18.64, 25.048, 34.796, 49.629, 72.199, 106.54, 158.81", \
          "9.3861, 12.413, 15.188, 19.407, 25.822, 35.578, 50.417, 72.993, 107.34, 159.61", \
          "10.373, 13.419, 16.206, 20.438, 26.865, 36.632, 51.481, 74.064, 108.42, 160.69", \
          "12.306, 15.4, 18.217, 22.479, 28.936, 38.73, 53.6, 76.2, 110.57, 162.85", \
          "13.866, 17.01, 19.857, 24.151, 30.637, 40.457, 55.349, 77.965, 112.34, 164.63", \
          "16.01, 19.24, 22.138, 26.484, 33.02, 42.883, 57.81, 80.453, 114.85, 167.16", \
          "18.925, 22.304, 25.291, 29.727, 36.346, 46.281, 61.267, 83.956, 118.39, 170.72", \
          "22.828, 26.465, 29.606, 34.198, 40.964, 51.024, 66.112, 88.878, 123.37, 175.73", \
          "27.945, 32.03, 35.44, 40.305, 47.326, 57.608, 72.875, 95.778, 130.37, 182.8", \
          "34.472, 39.316, 43.19, 48.533, 56.005, 66.68, 82.265, 105.41, 140.18, 192.75" \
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
          "5.6102, 6.587, 7.4788, 8.8298, 10.877, 13.983, 18.698, 25.863, 36.756, 53.326", \
          "7.8696, 8.9864, 9.9834, 11.464, 13.659, 16.919, 21.783, 29.079, 40.081, 56.735", \
          "10.024, 11.32, 12.462, 14.135, 16.571, 20.113, 25.279, 32.873, 44.143, 61.019", \
          "13.237, 14.807, 16.177, 18.163, 21.017, 25.09, 30.892, 39.187, 51.165, 68.695", \
          "15.391, 17.147, 18.67, 20.867, 24.005, 28.45, 34.724, 43.585, 56.189, 74.353", \
          "18.003, 19.994, 21.71, 24.168, 27.652, 32.552, 39.41, 48.997, 62.455, 81.546", \
          "21.145, 23.435, 25.395, 28.184, 32.102, 37.561, 45.129, 55.613, 70.171, 90.531", \
          "24.904, 27.562, 29.83, 33.037, 37.506, 43.666, 52.113, 63.69, 79.606, 101.61", \
          "29.406, 32.496, 35.134, 38.857, 44.02, 51.072, 60.624, 73.552, 91.123, 115.16", \
          "34.869, 38.431, 41.487, 45.815, 51.818, 59.984, 70.939, 85.57, 105.18, 131.7" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "6.7861, 8.1861, 9.4707, 11.425, 14.397, 18.92, 25.802, 36.274, 52.209, 76.458", \
          "7.754, 9.2091, 10.533, 12.536, 15.572, 20.18, 27.181, 37.821, 53.995, 78.576", \
          "8.627, 10.163, 11.533, 13.582, 16.661, 21.307, 28.34, 39.011, 55.222, 79.862", \
          "9.9385, 11.697, 13.206, 15.401, 18.619, 23.386, 30.521, 41.272, 57.549, 82.25", \
          "10.73, 12.691, 14.337, 16.682, 20.051, 24.958, 32.211, 43.058, 59.408, 84.165", \
          "11.556, 13.796, 15.642, 18.219, 21.835, 26.98, 34.443, 45.463, 61.947, 86.806", \
          "12.355, 14.948, 17.065, 19.975, 23.965, 29.496, 37.318, 48.645, 65.374, 90.42", \
          "13.056, 16.057, 18.511, 21.861, 26.384, 32.498, 40.902, 52.753, 69.92, 95.308", \
          "13.59, 17.026, 19.862, 23.747, 28.964, 35.903, 45.189, 57.894, 75.813, 101.81", \
          "13.898, 17.758, 20.994, 25.473, 31.522, 39.531, 50.064, 64.073, 83.221, 110.28" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "7.5059, 9.6012, 11.525, 14.451, 18.903, 25.677, 35.986, 51.671, 75.541, 111.86", \
          "8.9082, 11.031, 12.971, 15.914, 20.382, 27.17, 37.489, 53.183, 77.058, 113.38", \
          "10.61, 12.803, 14.788, 17.778, 22.291, 29.119, 39.471, 55.19, 79.084, 115.42", \
          "13.536, 15.927, 18.044, 21.18, 25.842, 32.808, 43.278, 59.092, 83.058, 119.45", \
          "15.626, 18.2, 20.447, 23.734, 28.556, 35.679, 46.288, 62.217, 86.272, 122.73", \
          "18.244, 21.073, 23.51, 27.028, 32.107, 39.492, 50.346, 66.484, 90.706, 127.29", \
          "21.51, 24.664, 27.358, 31.204, 36.67, 44.472, 55.735, 72.24, 96.766, 133.58", \
          "25.612, 29.146, 32.16, 36.435, 42.44, 50.862, 62.773, 79.893, 104.95, 142.2", \
          "30.851, 34.795, 38.171, 42.96, 49.655, 58.93, 71.801, 89.896, 115.85, 153.86", \
          "37.7, 42.048, 45.802, 51.157, 58.659, 69.013, 83.199, 102.74, 130.13, 169.42" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "8.35, 11.367, 14.138, 18.355, 24.771, 34.535, 49.394, 72.005, 106.41, 158.78", \
          "8.9022, 11.92, 14.69, 18.907, 25.323, 35.087, 49.946, 72.557, 106.97, 159.33", \
          "9.6484, 12.666, 15.437, 19.653, 26.069, 35.834, 50.692, 73.304, 107.71, 160.07", \
          "11.141, 14.158, 16.929, 21.145, 27.562, 37.326, 52.185, 74.796, 109.2, 161.57", \
          "12.377, 15.394, 18.165, 22.382, 28.798, 38.562, 53.421, 76.032, 110.44, 162.8", \
          "14.126, 17.143, 19.914, 24.13, 30.547, 40.311, 55.17, 77.781, 112.19, 164.55", \
          "16.598, 19.616, 22.386, 26.603, 33.019, 42.784, 57.642, 80.254, 114.66, 167.02", \
          "20.095, 23.113, 25.883, 30.1, 36.516, 46.281, 61.139, 83.751, 118.16, 170.52", \
          "25.041, 28.058, 30.829, 35.045, 41.462, 51.226, 66.085, 88.696, 123.1, 175.47", \
          "32.035, 35.052, 37.823, 42.039, 48.456, 58.22, 73.079, 95.69, 130.1, 182.46" \
          );
        }
      }
    }
  }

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
      capacitance : 0.46282;
      rise_capacitance : 0.45001;
      fall_capacitance : 0.47562;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.43818;
      rise_capacitance : 0.43936;
      fall_capacitance : 0.43701;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45657;
      rise_capacitance : 0.45960;
      fall_capacitance : 0.45353;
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
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "4.6994, 5.9192, 7.0328, 8.7219, 11.288, 15.193, 21.147, 30.236, 44.122, 65.343", \
          "6.4003, 7.8095, 9.0558, 10.897, 13.623, 17.682, 23.772, 32.973, 46.943, 68.227", \
          "8.0689, 9.7242, 11.163, 13.248, 16.261, 20.633, 27.032, 36.511, 50.713, 72.177", \
          "10.435, 12.452, 14.185, 16.667, 20.194, 25.19, 32.289, 42.484, 57.353, 79.385", \
          "11.96, 14.215, 16.14, 18.882, 22.756, 28.199, 35.844, 46.656, 62.157, 84.778", \
          "13.759, 16.305, 18.463, 21.518, 25.805, 31.788, 40.118, 51.752, 68.162, 91.695", \
          "15.861, 18.766, 21.212, 24.649, 29.433, 36.059, 45.216, 57.884, 75.516, 100.37", \
          "18.301, 21.637, 24.435, 28.343, 33.739, 41.141, 51.284, 65.203, 84.38, 111.03", \
          "21.146, 24.971, 28.185, 32.665, 38.814, 47.17, 58.503, 73.913, 94.965, 123.9", \
          "24.519, 28.864, 32.542, 37.687, 44.743, 54.274, 67.069, 84.277, 107.56, 139.29" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "5.701, 7.3198, 8.8063, 11.07, 14.519, 19.781, 27.817, 40.094, 58.857, 87.539", \
          "7.2056, 8.9815, 10.572, 12.95, 16.514, 21.882, 30.007, 42.355, 61.171, 89.891", \
          "8.658, 10.678, 12.45, 15.045, 18.851, 24.464, 32.815, 45.356, 64.325, 93.16", \
          "10.547, 12.957, 15.041, 18.045, 22.352, 28.534, 37.476, 50.575, 70.027, 99.25", \
          "11.653, 14.314, 16.605, 19.891, 24.566, 31.202, 40.659, 54.291, 74.246, 103.9", \
          "12.862, 15.815, 18.348, 21.968, 27.09, 34.3, 44.452, 58.856, 79.59, 109.96", \
          "14.156, 17.449, 20.265, 24.274, 29.924, 37.829, 48.86, 64.307, 86.177, 117.67", \
          "15.513, 19.193, 22.336, 26.8, 33.064, 41.787, 53.882, 70.657, 94.074, 127.21", \
          "16.906, 21.014, 24.528, 29.514, 36.494, 46.172, 59.519, 77.903, 103.3, 138.71", \
          "18.325, 22.88, 26.796, 32.368, 40.169, 50.957, 65.766, 86.045, 113.85, 152.19" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "6.1074, 8.6617, 11.021, 14.628, 20.141, 28.569, 41.455, 61.155, 91.274, 137.32", \
          "7.377, 9.9598, 12.334, 15.954, 21.478, 29.915, 42.806, 62.511, 92.634, 138.69", \
          "9.0694, 11.731, 14.147, 17.806, 23.364, 31.828, 44.74, 64.459, 94.592, 140.65", \
          "12.065, 14.956, 17.505, 21.295, 26.97, 35.532, 48.52, 68.295, 98.468, 144.56", \
          "14.269, 17.381, 20.067, 23.999, 29.809, 38.487, 51.568, 71.415, 101.64, 147.76", \
          "17.096, 20.526, 23.424, 27.587, 33.624, 42.508, 55.76, 75.74, 106.06, 152.25", \
          "20.712, 24.564, 27.766, 32.278, 38.682, 47.914, 61.47, 81.693, 112.2, 158.53", \
          "25.36, 29.727, 33.329, 38.334, 45.291, 55.084, 69.156, 89.814, 120.66, 167.24", \
          "31.418, 36.36, 40.446, 46.091, 53.821, 64.459, 79.363, 100.77, 132.23, 179.28", \
          "39.456, 44.99, 49.612, 56.016, 64.742, 76.563, 92.727, 115.34, 147.85, 195.74" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "9.4729, 12.913, 16.093, 20.954, 28.385, 39.746, 57.116, 83.673, 124.28, 186.36", \
          "10.544, 13.998, 17.185, 22.053, 29.49, 40.857, 58.23, 84.791, 125.4, 187.48", \
          "12.014, 15.507, 18.716, 23.605, 31.062, 42.444, 59.83, 86.399, 127.01, 189.1", \
          "14.719, 18.334, 21.616, 26.579, 34.103, 45.542, 62.974, 89.577, 130.21, 192.32", \
          "16.778, 20.518, 23.88, 28.926, 36.529, 48.038, 65.527, 92.173, 132.84, 194.97", \
          "19.485, 23.417, 26.906, 32.091, 39.833, 51.468, 69.062, 95.791, 136.52, 198.69", \
          "23.021, 27.227, 30.908, 36.313, 44.285, 56.138, 73.921, 100.8, 141.65, 203.9", \
          "27.637, 32.202, 36.153, 41.884, 50.215, 62.429, 80.542, 107.7, 148.76, 211.17", \
          "33.704, 38.698, 42.997, 49.174, 58.031, 70.808, 89.466, 117.11, 158.56, 221.27", \
          "41.772, 47.24, 51.948, 58.685, 68.253, 81.85, 101.36, 129.8, 171.94, 235.2" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "5.6167, 6.814, 7.9121, 9.582, 12.123, 15.995, 21.901, 30.919, 44.696, 65.753", \
          "7.4688, 8.8144, 10.019, 11.815, 14.491, 18.497, 24.525, 33.644, 47.501, 68.617", \
          "9.3443, 10.9, 12.272, 14.28, 17.212, 21.498, 27.808, 37.185, 51.26, 72.547", \
          "12.047, 13.918, 15.552, 17.92, 21.322, 26.186, 33.148, 43.199, 57.904, 79.734", \
          "13.827, 15.897, 17.699, 20.302, 24.023, 29.306, 36.784, 47.42, 62.731, 85.126", \
          "15.979, 18.288, 20.288, 23.165, 27.263, 33.048, 41.175, 52.598, 68.782, 92.056", \
          "18.58, 21.179, 23.418, 26.622, 31.161, 37.537, 46.443, 58.855, 76.217, 100.77", \
          "21.723, 24.672, 27.202, 30.803, 35.871, 42.943, 52.762, 66.363, 85.213, 111.51", \
          "25.533, 28.894, 31.773, 35.856, 41.567, 49.476, 60.373, 75.367, 96.011, 124.53", \
          "30.209, 34.028, 37.307, 41.96, 48.449, 57.377, 69.572, 86.21, 108.96, 140.16" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "6.2338, 7.8437, 9.3298, 11.6, 15.068, 20.369, 28.47, 40.855, 59.788, 88.735", \
          "7.3022, 8.9615, 10.479, 12.782, 16.283, 21.611, 29.736, 42.139, 61.085, 90.041", \
          "8.509, 10.286, 11.882, 14.273, 17.862, 23.272, 31.467, 43.925, 62.913, 91.899", \
          "10.171, 12.228, 14.028, 16.658, 20.507, 26.175, 34.602, 47.255, 66.395, 95.494", \
          "11.101, 13.38, 15.352, 18.199, 22.299, 28.233, 36.916, 49.794, 69.117, 98.355", \
          "12.028, 14.579, 16.776, 19.919, 24.382, 30.724, 39.823, 53.087, 72.737, 102.23", \
          "12.897, 15.754, 18.217, 21.731, 26.678, 33.603, 43.34, 57.231, 77.445, 107.41", \
          "13.662, 16.836, 19.588, 23.527, 29.067, 36.76, 47.403, 62.257, 83.394, 114.16", \
          "14.297, 17.773, 20.816, 25.202, 31.406, 40.025, 51.855, 68.082, 90.64, 122.73", \
          "14.791, 18.537, 21.85, 26.67, 33.558, 43.201, 56.457, 74.486, 99.085, 133.24" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "7.624, 10.186, 12.553, 16.172, 21.703, 30.16, 43.088, 62.855, 93.076, 139.28", \
          "8.9155, 11.497, 13.876, 17.505, 23.046, 31.51, 44.445, 64.216, 94.44, 140.65", \
          "10.661, 13.3, 15.711, 19.373, 24.943, 33.432, 46.386, 66.171, 96.406, 142.62", \
          "13.805, 16.616, 19.134, 22.905, 28.578, 37.156, 50.182, 70.021, 100.29, 146.54", \
          "16.146, 19.131, 21.762, 25.654, 31.446, 40.13, 53.244, 73.152, 103.48, 149.75", \
          "19.168, 22.413, 25.221, 29.313, 35.307, 44.181, 57.456, 77.493, 107.91, 154.26", \
          "23.038, 26.644, 29.715, 34.113, 40.438, 49.634, 63.196, 83.469, 114.07, 160.55", \
          "27.996, 32.062, 35.489, 40.33, 47.159, 56.876, 70.928, 91.621, 122.56, 169.29", \
          "34.402, 39.005, 42.877, 48.306, 55.85, 66.359, 81.204, 102.62, 134.16, 181.36", \
          "42.811, 47.988, 52.37, 58.513, 66.992, 78.618, 94.668, 117.25, 149.82, 197.87" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "9.3993, 12.834, 16.008, 20.861, 28.281, 39.627, 56.973, 83.495, 124.05, 186.05", \
          "10.236, 13.67, 16.843, 21.694, 29.11, 40.45, 57.786, 84.295, 124.83, 186.81", \
          "11.437, 14.873, 18.046, 22.896, 30.308, 41.639, 58.963, 85.454, 125.96, 187.91", \
          "13.796, 17.249, 20.428, 25.28, 32.689, 44.008, 61.31, 87.766, 128.23, 190.11", \
          "15.711, 19.187, 22.377, 27.237, 34.647, 45.961, 63.248, 89.677, 130.1, 191.93", \
          "18.358, 21.882, 25.096, 29.975, 37.395, 48.707, 65.976, 92.372, 132.74, 194.51", \
          "21.989, 25.608, 28.871, 33.792, 41.24, 52.559, 69.814, 96.168, 136.47, 198.14", \
          "26.917, 30.714, 34.075, 39.082, 46.595, 57.949, 75.199, 101.51, 141.72, 203.26", \
          "33.515, 37.638, 41.182, 46.361, 54.013, 65.455, 82.733, 109, 149.11, 210.48", \
          "42.209, 46.897, 50.773, 56.277, 64.206, 75.847, 93.225, 119.49, 159.48, 220.64" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "6.4027, 7.5916, 10.349, 12.885, 16.75, 22.649, 31.657, 45.421, 66.457", \
          "8.3516, 9.6626, 12.617, 15.271, 19.256, 25.266, 34.369, 48.208, 69.3", \
          "10.379, 11.874, 15.165, 18.048, 22.29, 28.56, 37.904, 51.949, 73.206", \
          "13.349, 15.125, 18.982, 22.298, 27.075, 33.957, 43.937, 58.584, 80.362", \
          "15.336, 17.286, 21.507, 25.118, 30.287, 37.656, 48.193, 63.418, 85.741", \
          "17.784, 19.936, 24.575, 28.53, 34.167, 42.148, 53.435, 69.498, 92.668", \
          "20.817, 23.21, 28.336, 32.685, 38.864, 47.575, 59.803, 76.997, 101.4", \
          "24.59, 27.274, 32.981, 37.792, 44.595, 54.148, 67.495, 86.113, 112.2", \
          "29.302, 32.335, 38.747, 44.11, 51.647, 62.172, 76.81, 97.126, 125.35", \
          "35.239, 38.675, 45.927, 51.96, 60.381, 72.051, 88.181, 110.46, 141.23" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "7.4455, 9.0026, 12.634, 15.988, 21.115, 28.952, 40.934, 59.252, 87.259", \
          "8.112, 9.7363, 13.464, 16.885, 22.099, 30.059, 42.216, 60.783, 89.143", \
          "8.662, 10.392, 14.233, 17.701, 22.955, 30.948, 43.135, 61.74, 90.156", \
          "9.3472, 11.336, 15.496, 19.115, 24.498, 32.595, 44.862, 63.53, 92.005", \
          "9.6683, 11.868, 16.329, 20.105, 25.631, 33.848, 46.209, 64.949, 93.478", \
          "9.9086, 12.372, 17.259, 21.281, 27.045, 35.47, 48.001, 66.872, 95.498", \
          "10.005, 12.773, 18.216, 22.595, 28.73, 37.502, 50.33, 69.437, 98.242", \
          "9.887, 12.976, 19.086, 23.946, 30.621, 39.939, 53.264, 72.786, 101.92", \
          "9.4745, 12.876, 19.721, 25.173, 32.577, 42.695, 56.809, 77.032, 106.74", \
          "8.6696, 12.355, 19.945, 26.067, 34.372, 45.577, 60.858, 82.204, 112.88" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "9.1769, 11.736, 17.717, 23.245, 31.695, 44.615, 64.368, 94.568, 140.74", \
          "10.485, 13.058, 19.056, 24.591, 33.049, 45.974, 65.73, 95.933, 142.11", \
          "12.276, 14.89, 20.939, 26.498, 34.977, 47.919, 67.689, 97.901, 144.08", \
          "15.556, 18.299, 24.52, 30.166, 38.722, 51.729, 71.548, 101.8, 148.01", \
          "18.033, 20.912, 27.325, 33.072, 41.722, 54.807, 74.69, 104.99, 151.23", \
          "21.259, 24.35, 31.077, 37, 45.817, 59.049, 79.05, 109.44, 155.74", \
          "25.417, 28.813, 36.03, 42.243, 51.348, 64.842, 85.062, 115.62, 162.05", \
          "30.748, 34.553, 42.48, 49.145, 58.722, 72.665, 93.277, 124.15, 170.82", \
          "37.608, 41.914, 50.79, 58.11, 68.417, 83.095, 104.38, 135.82, 182.94", \
          "46.537, 51.407, 61.448, 69.646, 80.999, 96.809, 119.2, 151.62, 199.54" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "9.0163, 12.452, 20.483, 27.906, 39.257, 56.612, 83.147, 123.72, 185.76", \
          "9.6949, 13.125, 21.144, 28.557, 39.892, 57.224, 83.729, 124.26, 186.25", \
          "10.678, 14.101, 22.103, 29.5, 40.813, 58.113, 84.572, 125.04, 186.95", \
          "12.645, 16.053, 24.02, 31.387, 42.654, 59.889, 86.258, 126.61, 188.36", \
          "14.275, 17.67, 25.609, 32.95, 44.18, 61.361, 87.655, 127.9, 189.53", \
          "16.579, 19.956, 27.855, 35.16, 46.337, 63.442, 89.63, 129.74, 191.19", \
          "19.838, 23.19, 31.031, 38.285, 49.388, 66.386, 92.424, 132.33, 193.52", \
          "24.447, 27.763, 35.524, 42.706, 53.702, 70.548, 96.374, 136, 196.83", \
          "30.965, 34.231, 41.877, 48.957, 59.804, 76.435, 101.96, 141.18, 201.51", \
          "40.182, 43.377, 50.862, 57.797, 68.433, 84.76, 109.86, 148.52, 208.12" \
          );
        }
      }
    }
  }

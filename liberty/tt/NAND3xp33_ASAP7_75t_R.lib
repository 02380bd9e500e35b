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
      capacitance : 0.43897;
      rise_capacitance : 0.42875;
      fall_capacitance : 0.44919;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40596;
      rise_capacitance : 0.39875;
      fall_capacitance : 0.41317;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42541;
      rise_capacitance : 0.42312;
      fall_capacitance : 0.42770;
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
        cell_rise (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "5.7981, 7.2441, 8.5655, 10.571, 13.62, 18.27, 25.379, 36.266, 52.96, 78.575", \
          "7.8273, 9.4958, 10.977, 13.17, 16.42, 21.267, 28.552, 39.586, 56.393, 82.091", \
          "10.093, 12.057, 13.772, 16.265, 19.877, 25.124, 32.814, 44.218, 61.339, 87.283", \
          "13.449, 15.862, 17.936, 20.909, 25.144, 31.158, 39.725, 52.046, 70.038, 96.738", \
          "15.665, 18.397, 20.718, 24.017, 28.675, 35.23, 44.463, 57.55, 76.346, 103.81", \
          "18.29, 21.442, 24.083, 27.794, 32.975, 40.192, 50.255, 64.347, 84.275, 112.9", \
          "21.333, 25.036, 28.101, 32.351, 38.198, 46.234, 57.313, 72.661, 94.085, 124.36", \
          "24.785, 29.187, 32.804, 37.766, 44.489, 53.573, 65.909, 82.794, 106.1, 138.58", \
          "28.647, 33.881, 38.188, 44.066, 51.943, 62.406, 76.351, 95.135, 120.74, 156.01", \
          "32.973, 39.128, 44.238, 51.238, 60.587, 72.864, 88.925, 110.13, 138.57, 177.26", \
          "35.777, 42.484, 48.099, 55.831, 66.187, 79.752, 97.352, 120.31, 150.75, 191.79", \
          "38.844, 46.097, 52.226, 60.728, 72.181, 87.202, 106.59, 131.62, 164.38, 208.09" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.2981, 9.3051, 11.153, 13.973, 18.281, 24.872, 34.97, 50.454, 74.214, 110.68", \
          "9.1481, 11.342, 13.32, 16.289, 20.751, 27.49, 37.716, 53.305, 77.143, 113.67", \
          "11.232, 13.7, 15.889, 19.12, 23.887, 30.95, 41.491, 57.358, 81.425, 118.12", \
          "14.276, 17.18, 19.714, 23.399, 28.739, 36.48, 47.763, 64.37, 89.11, 126.37", \
          "16.252, 19.465, 22.239, 26.241, 31.988, 40.237, 52.121, 69.386, 94.782, 132.64", \
          "18.557, 22.174, 25.259, 29.661, 35.916, 44.802, 57.465, 75.634, 102, 140.8", \
          "21.173, 25.323, 28.815, 33.737, 40.639, 50.321, 63.961, 83.305, 111.01, 151.21", \
          "24.052, 28.879, 32.904, 38.51, 46.256, 56.954, 71.817, 92.637, 122.09, 164.24", \
          "27.126, 32.771, 37.466, 43.958, 52.813, 64.839, 81.26, 103.93, 135.58, 180.32", \
          "30.344, 36.909, 42.397, 49.985, 60.265, 74.034, 92.493, 117.51, 151.92, 199.92", \
          "32.294, 39.418, 45.411, 53.723, 64.985, 79.999, 99.936, 126.64, 162.99, 213.26", \
          "34.307, 41.99, 48.502, 57.583, 69.925, 86.355, 108.02, 136.71, 175.3, 228.17" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.1866, 10.121, 12.847, 17.031, 23.453, 33.311, 48.445, 71.68, 107.35, 162.12", \
          "8.4846, 11.452, 14.195, 18.394, 24.828, 34.696, 49.838, 73.078, 108.75, 163.53", \
          "10.339, 13.401, 16.195, 20.442, 26.917, 36.818, 51.984, 75.242, 110.93, 165.71", \
          "13.565, 16.911, 19.869, 24.276, 30.896, 40.915, 56.173, 79.498, 115.23, 170.05", \
          "15.883, 19.508, 22.639, 27.224, 34.01, 44.172, 59.543, 82.954, 118.75, 173.61", \
          "18.784, 22.819, 26.22, 31.097, 38.168, 48.585, 64.166, 87.739, 123.66, 178.6", \
          "22.374, 26.966, 30.762, 36.089, 43.626, 54.481, 70.439, 94.31, 130.45, 185.55", \
          "26.816, 32.103, 36.432, 42.406, 50.659, 62.228, 78.832, 103.24, 139.8, 195.2", \
          "32.375, 38.456, 43.444, 50.276, 59.55, 72.216, 89.88, 115.22, 152.53, 208.51", \
          "39.481, 46.394, 52.129, 60.004, 70.622, 84.854, 104.15, 131.03, 169.65, 226.66", \
          "44.609, 52.001, 58.19, 66.736, 78.275, 93.653, 114.23, 142.38, 182.15, 240.11", \
          "50.669, 58.52, 65.161, 74.401, 86.937, 103.62, 125.74, 155.51, 196.79, 256.04" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "10.823, 14.841, 18.575, 24.307, 33.107, 46.617, 67.357, 99.2, 148.09, 223.15", \
          "11.897, 15.936, 19.681, 25.424, 34.232, 47.749, 68.496, 100.34, 149.24, 224.3", \
          "13.457, 17.553, 21.332, 27.107, 35.945, 49.486, 70.251, 102.11, 151.01, 226.08", \
          "16.246, 20.515, 24.399, 30.282, 39.22, 52.848, 73.681, 105.59, 154.53, 229.63", \
          "18.313, 22.752, 26.746, 32.746, 41.799, 55.528, 76.446, 108.42, 157.41, 232.54", \
          "20.972, 25.665, 29.831, 36.021, 45.267, 59.176, 80.247, 112.35, 161.42, 236.62", \
          "24.358, 29.41, 33.829, 40.313, 49.871, 64.082, 85.422, 117.74, 166.99, 242.31", \
          "28.642, 34.177, 38.951, 45.861, 55.895, 70.593, 92.389, 125.1, 174.66, 250.21", \
          "34.038, 40.206, 45.455, 52.955, 63.675, 79.116, 101.65, 135.02, 185.14, 261.12", \
          "40.821, 47.801, 53.667, 61.95, 73.614, 90.123, 113.77, 148.23, 199.29, 276.04", \
          "45.568, 53.12, 59.425, 68.269, 80.623, 97.936, 122.47, 157.8, 209.68, 287.13", \
          "50.992, 59.197, 66.007, 75.501, 88.658, 106.93, 132.53, 168.98, 221.93, 300.31" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "6.8903, 8.3074, 9.6109, 11.597, 14.624, 19.249, 26.325, 37.167, 53.795, 79.309", \
          "9.0895, 10.681, 12.113, 14.252, 17.447, 22.241, 29.472, 40.444, 57.174, 82.765", \
          "11.597, 13.444, 15.078, 17.479, 20.994, 26.143, 33.736, 45.045, 62.063, 87.881", \
          "15.335, 17.575, 19.534, 22.375, 26.462, 32.32, 40.724, 52.884, 70.712, 97.236", \
          "17.828, 20.341, 22.52, 25.66, 30.145, 36.514, 45.549, 58.432, 77.018, 104.26", \
          "20.824, 23.691, 26.151, 29.665, 34.638, 41.637, 51.467, 65.312, 84.977, 113.33", \
          "24.37, 27.698, 30.525, 34.521, 40.11, 47.886, 58.696, 73.755, 94.862, 124.8", \
          "28.493, 32.413, 35.718, 40.344, 46.732, 55.494, 67.515, 84.069, 107, 139.07", \
          "33.229, 37.87, 41.776, 47.214, 54.646, 64.691, 78.249, 96.652, 121.84, 156.63", \
          "38.664, 44.126, 48.746, 55.183, 63.946, 75.664, 91.224, 111.97, 139.94, 178.1", \
          "42.241, 48.209, 53.283, 60.38, 70.054, 82.956, 99.961, 122.39, 152.32, 192.79", \
          "46.192, 52.666, 58.211, 66.006, 76.676, 90.915, 109.59, 134, 166.18, 209.29" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "8.2213, 10.199, 12.03, 14.833, 19.125, 25.701, 35.783, 51.251, 74.987, 111.42", \
          "9.6731, 11.739, 13.635, 16.517, 20.896, 27.562, 37.728, 53.267, 77.061, 113.54", \
          "11.482, 13.681, 15.68, 18.692, 23.228, 30.071, 40.422, 56.137, 80.086, 116.69", \
          "14.36, 16.816, 19.007, 22.263, 27.098, 34.293, 45.042, 61.179, 85.539, 122.51", \
          "16.3, 18.978, 21.332, 24.788, 29.861, 37.334, 48.4, 64.89, 89.623, 126.96", \
          "18.579, 21.581, 24.176, 27.925, 33.339, 41.197, 52.696, 69.669, 94.928, 132.81", \
          "21.14, 24.601, 27.544, 31.723, 37.639, 46.053, 58.156, 75.787, 101.77, 140.42", \
          "23.87, 27.944, 31.369, 36.163, 42.811, 52.043, 65.017, 83.565, 110.52, 150.23", \
          "26.613, 31.445, 35.496, 41.121, 48.801, 59.223, 73.478, 93.348, 121.67, 162.82", \
          "29.203, 34.898, 39.699, 46.368, 55.417, 67.502, 83.618, 105.43, 135.71, 178.86", \
          "30.587, 36.811, 42.09, 49.452, 59.452, 72.75, 90.287, 113.63, 145.46, 190.14", \
          "31.846, 38.599, 44.37, 52.465, 63.509, 78.194, 97.422, 122.65, 156.41, 203.01" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "8.5329, 11.478, 14.215, 18.415, 24.862, 34.759, 49.953, 73.281, 109.1, 164.08", \
          "9.8591, 12.831, 15.582, 19.797, 26.256, 36.163, 51.365, 74.698, 110.52, 165.51", \
          "11.767, 14.818, 17.614, 21.873, 28.372, 38.312, 53.54, 76.891, 112.72, 167.72", \
          "15.115, 18.405, 21.348, 25.756, 32.395, 42.454, 57.776, 81.199, 117.08, 172.12", \
          "17.537, 21.067, 24.165, 28.738, 35.537, 45.74, 61.179, 84.692, 120.64, 175.72", \
          "20.578, 24.465, 27.807, 32.652, 39.727, 50.183, 65.838, 89.52, 125.6, 180.77", \
          "24.347, 28.727, 32.428, 37.693, 45.215, 56.105, 72.143, 96.138, 132.45, 187.8", \
          "28.999, 34.005, 38.193, 44.062, 52.269, 63.862, 80.555, 105.11, 141.86, 197.54", \
          "34.786, 40.522, 45.317, 51.987, 61.167, 73.832, 91.589, 117.1, 154.65, 210.93", \
          "42.126, 48.637, 54.125, 61.77, 72.224, 86.406, 105.79, 132.86, 171.77, 229.16", \
          "47.387, 54.351, 60.263, 68.534, 79.857, 95.142, 115.78, 144.15, 184.25, 242.63", \
          "53.576, 60.976, 67.312, 76.231, 88.492, 105.03, 127.18, 157.16, 198.82, 258.55" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "11.067, 15.073, 18.795, 24.508, 33.275, 46.731, 67.387, 99.094, 147.77, 222.51", \
          "11.708, 15.731, 19.465, 25.191, 33.973, 47.442, 68.109, 99.827, 148.51, 223.25", \
          "12.703, 16.754, 20.508, 26.256, 35.06, 48.551, 69.237, 100.97, 149.67, 224.42", \
          "14.664, 18.78, 22.577, 28.372, 37.225, 50.763, 71.489, 103.25, 151.98, 226.74", \
          "16.262, 20.439, 24.274, 30.113, 39.01, 52.588, 73.349, 105.14, 153.89, 228.67", \
          "18.481, 22.753, 26.651, 32.557, 41.52, 55.16, 75.973, 107.81, 156.58, 231.39", \
          "21.54, 25.968, 29.964, 35.975, 45.042, 58.777, 79.671, 111.57, 160.39, 235.23", \
          "25.713, 30.398, 34.555, 40.736, 49.968, 63.853, 84.873, 116.87, 165.77, 240.66", \
          "31.324, 36.442, 40.866, 47.326, 56.828, 70.954, 92.175, 124.33, 173.35, 248.32", \
          "38.721, 44.569, 49.442, 56.37, 66.321, 80.845, 102.39, 134.81, 184.01, 259.12", \
          "44.005, 50.491, 55.76, 63.099, 73.444, 88.316, 110.15, 142.79, 192.15, 267.38", \
          "50.05, 57.398, 63.204, 71.101, 81.982, 97.329, 119.56, 152.49, 202.08, 277.47" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.8349, 9.2399, 10.536, 12.516, 15.538, 20.16, 27.235, 38.079, 54.711, 80.233", \
          "10.154, 11.704, 13.108, 15.218, 18.387, 23.158, 30.373, 41.336, 58.063, 83.658", \
          "12.849, 14.624, 16.21, 18.555, 22.011, 27.106, 34.655, 45.931, 62.928, 88.737", \
          "16.894, 19.027, 20.91, 23.664, 27.656, 33.415, 41.727, 53.806, 71.57, 98.051", \
          "19.612, 21.989, 24.075, 27.108, 31.475, 37.722, 46.636, 59.407, 77.898, 105.07", \
          "22.91, 25.599, 27.94, 31.318, 36.147, 42.996, 52.677, 66.376, 85.907, 114.14", \
          "26.87, 29.964, 32.633, 36.452, 41.856, 49.448, 60.075, 74.953, 95.885, 125.66", \
          "31.554, 35.172, 38.269, 42.661, 48.805, 57.33, 69.123, 85.457, 108.18, 140.03", \
          "37.029, 41.298, 44.94, 50.073, 57.182, 66.912, 80.176, 98.305, 123.23, 157.76", \
          "43.408, 48.439, 52.74, 58.797, 67.141, 78.438, 93.605, 114, 141.64, 179.48", \
          "47.642, 53.154, 57.884, 64.558, 73.754, 86.163, 102.7, 124.71, 154.26, 194.37", \
          "52.337, 58.339, 63.517, 70.853, 80.988, 94.657, 112.78, 136.69, 168.43, 211.12" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "9.4025, 11.324, 13.109, 15.85, 20.056, 26.512, 36.424, 51.641, 75.003, 110.87", \
          "10.57, 12.57, 14.42, 17.251, 21.585, 28.22, 38.379, 53.928, 77.716, 114.1", \
          "11.866, 13.928, 15.817, 18.69, 23.069, 29.756, 39.984, 55.642, 79.615, 116.31", \
          "14.052, 16.304, 18.312, 21.309, 25.809, 32.607, 42.937, 58.698, 82.803, 119.7", \
          "15.551, 17.998, 20.134, 23.27, 27.907, 34.829, 45.266, 61.118, 85.306, 122.3", \
          "17.317, 20.063, 22.405, 25.772, 30.644, 37.787, 48.415, 64.424, 88.741, 125.86", \
          "19.303, 22.478, 25.13, 28.86, 34.122, 41.645, 52.611, 68.901, 93.442, 130.74", \
          "21.437, 25.175, 28.261, 32.527, 38.395, 46.541, 58.088, 74.876, 99.818, 137.43", \
          "23.631, 28.05, 31.695, 36.691, 43.437, 52.546, 65.048, 82.695, 108.35, 146.52", \
          "25.816, 30.989, 35.292, 41.2, 49.125, 59.621, 73.599, 92.66, 119.55, 158.72", \
          "27.077, 32.701, 37.417, 43.925, 52.668, 64.19, 79.327, 99.564, 127.53, 167.6", \
          "28.329, 34.396, 39.531, 46.67, 56.31, 69.009, 85.545, 107.27, 136.66, 177.96" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "9.9736, 12.917, 15.651, 19.849, 26.293, 36.185, 51.371, 74.686, 110.48, 165.44", \
          "11.323, 14.289, 17.037, 21.248, 27.704, 37.606, 52.8, 76.121, 111.92, 166.88", \
          "13.275, 16.307, 19.095, 23.348, 29.842, 39.777, 54.998, 78.338, 114.15, 169.12", \
          "16.722, 19.959, 22.878, 27.27, 33.899, 43.954, 59.272, 82.688, 118.56, 173.57", \
          "19.231, 22.674, 25.733, 30.278, 37.062, 47.26, 62.699, 86.21, 122.15, 177.21", \
          "22.392, 26.146, 29.425, 34.222, 41.271, 51.72, 67.38, 91.069, 127.14, 182.3", \
          "26.317, 30.506, 34.11, 39.296, 46.773, 57.65, 73.699, 97.713, 134.04, 189.39", \
          "31.163, 35.911, 39.956, 45.701, 53.828, 65.394, 82.102, 106.69, 143.49, 199.19", \
          "37.178, 42.584, 47.181, 53.666, 62.71, 75.314, 93.083, 118.66, 156.28, 212.63", \
          "44.773, 50.888, 56.118, 63.5, 73.735, 87.791, 107.16, 134.31, 173.36, 230.88", \
          "50.195, 56.727, 62.345, 70.302, 81.346, 96.447, 117.04, 145.49, 185.75, 244.32", \
          "56.556, 63.491, 69.497, 78.049, 89.96, 106.24, 128.29, 158.34, 200.19, 260.17" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "10.728, 14.742, 18.469, 24.189, 32.967, 46.441, 67.125, 98.88, 147.63, 222.49", \
          "11.191, 15.223, 18.96, 24.689, 33.474, 46.955, 67.644, 99.402, 148.16, 223.01", \
          "11.914, 15.974, 19.727, 25.47, 34.268, 47.758, 68.454, 100.22, 148.98, 223.83", \
          "13.36, 17.478, 21.261, 27.032, 35.854, 49.364, 70.074, 101.85, 150.62, 225.48", \
          "14.558, 18.723, 22.532, 28.327, 37.169, 50.694, 71.417, 103.2, 151.97, 226.84", \
          "16.253, 20.485, 24.329, 30.157, 39.028, 52.576, 73.316, 105.11, 153.89, 228.76", \
          "18.649, 22.976, 26.87, 32.746, 41.657, 55.237, 76.001, 107.81, 156.61, 231.49", \
          "22.038, 26.498, 30.465, 36.407, 45.375, 59, 79.798, 111.63, 160.44, 235.34", \
          "26.83, 31.48, 35.548, 41.584, 50.633, 64.322, 85.168, 117.04, 165.87, 240.78", \
          "33.608, 38.526, 42.737, 48.906, 58.068, 71.848, 92.762, 124.68, 173.55, 248.48", \
          "38.808, 43.932, 48.253, 54.524, 63.774, 77.623, 98.589, 130.55, 179.44, 254.39", \
          "45.178, 50.553, 55.009, 61.405, 70.762, 84.696, 105.73, 137.73, 186.66, 261.63" \
          );
        }
      }
    }
  }

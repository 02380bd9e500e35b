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
      capacitance : 0.40687;
      rise_capacitance : 0.39853;
      fall_capacitance : 0.41521;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.37456;
      rise_capacitance : 0.36991;
      fall_capacitance : 0.37922;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.39295;
      rise_capacitance : 0.39185;
      fall_capacitance : 0.39405;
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
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "8.941, 9.8529, 11.244, 13.362, 16.592, 21.526, 29.087, 40.701, 58.577, 86.127, 128.61", \
          "10.701, 11.697, 13.2, 15.457, 18.848, 23.953, 31.677, 43.435, 61.427, 89.065, 131.61", \
          "13.336, 14.48, 16.188, 18.722, 22.46, 27.969, 36.124, 48.299, 66.66, 94.597, 137.37", \
          "17.198, 18.566, 20.592, 23.564, 27.889, 34.148, 43.199, 56.358, 75.7, 104.52, 148.04", \
          "19.737, 21.261, 23.505, 26.773, 31.494, 38.274, 47.987, 61.939, 82.153, 111.85, 156.14", \
          "22.744, 24.474, 26.999, 30.642, 35.854, 43.269, 53.799, 68.767, 90.174, 121.15, 166.69", \
          "26.226, 28.226, 31.124, 35.259, 41.101, 49.308, 60.834, 77.057, 100, 132.74, 180.14", \
          "30.14, 32.492, 35.878, 40.665, 47.338, 56.568, 69.338, 87.093, 111.94, 146.98, 196.96", \
          "34.411, 37.194, 41.196, 46.826, 54.594, 65.177, 79.559, 99.226, 126.39, 164.28, 217.66", \
          "38.969, 42.246, 46.974, 53.636, 62.8, 75.159, 91.673, 113.82, 143.87, 185.24, 242.86", \
          "41.76, 45.342, 50.53, 57.869, 67.982, 81.596, 99.657, 123.6, 155.72, 199.49, 260.02", \
          "44.659, 48.548, 54.208, 62.258, 73.402, 88.425, 108.28, 134.35, 168.88, 215.4, 279.2", \
          "46.797, 50.9, 56.896, 65.462, 77.376, 93.482, 114.76, 142.55, 179.05, 227.79, 294.16", \
          "49.022, 53.334, 59.661, 68.745, 81.448, 98.696, 121.51, 151.22, 189.93, 241.16, 310.36", \
          "52.348, 56.941, 63.72, 73.525, 87.353, 106.28, 131.45, 164.18, 206.47, 261.72, 335.43", \
          "55.972, 60.826, 68.03, 78.53, 93.474, 114.14, 141.82, 177.94, 224.39, 284.38, 363.36" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "11.253, 12.481, 14.364, 17.249, 21.671, 28.459, 38.896, 54.962, 79.723, 117.91, 176.81", \
          "12.904, 14.199, 16.17, 19.163, 23.708, 30.623, 41.18, 57.35, 82.194, 120.44, 179.39", \
          "15.466, 16.887, 19.031, 22.252, 27.078, 34.313, 45.201, 61.685, 86.799, 125.26, 184.37", \
          "19.341, 20.963, 23.389, 26.995, 32.328, 40.195, 51.816, 69.081, 94.949, 134.08, 193.73", \
          "21.948, 23.711, 26.335, 30.209, 35.897, 44.222, 56.412, 74.334, 100.9, 140.7, 200.94", \
          "25.098, 27.048, 29.928, 34.144, 40.277, 49.175, 62.085, 80.88, 108.44, 149.26, 210.46", \
          "28.842, 31.04, 34.26, 38.925, 45.633, 55.251, 69.059, 88.962, 117.83, 160.11, 222.78", \
          "33.202, 35.723, 39.391, 44.653, 52.121, 62.673, 77.615, 98.899, 129.45, 173.69, 238.48", \
          "38.186, 41.108, 45.346, 51.383, 59.857, 71.649, 88.065, 111.09, 143.73, 190.47, 258.15", \
          "43.832, 47.219, 52.136, 59.135, 68.899, 82.325, 100.7, 125.99, 161.26, 211.14, 282.52", \
          "47.489, 51.165, 56.518, 64.151, 74.801, 89.388, 109.18, 136.13, 173.29, 225.34, 299.32", \
          "51.466, 55.435, 61.237, 69.543, 81.161, 97.06, 118.51, 147.41, 186.78, 241.35, 318.27", \
          "54.521, 58.697, 64.821, 73.618, 85.962, 102.87, 125.64, 156.13, 197.31, 253.91, 333.17", \
          "57.81, 62.188, 68.631, 77.924, 91.016, 109, 133.2, 165.46, 208.67, 267.54, 349.39", \
          "62.929, 67.58, 74.46, 84.447, 98.614, 118.19, 144.59, 179.65, 226.16, 288.73, 374.69", \
          "68.754, 73.661, 80.955, 91.614, 106.85, 128.08, 156.86, 195.07, 245.42, 312.35, 403.14" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "11.367, 13.201, 16.03, 20.392, 27.119, 37.497, 53.509, 78.215, 116.34, 175.17, 265.94", \
          "12.512, 14.359, 17.202, 21.578, 28.318, 38.707, 54.728, 79.44, 117.57, 176.4, 267.18", \
          "14.645, 16.536, 19.428, 23.854, 30.643, 41.073, 57.126, 81.863, 120.01, 178.85, 269.64", \
          "18.439, 20.456, 23.496, 28.083, 35.03, 45.603, 61.776, 86.605, 124.82, 183.71, 274.53", \
          "21.24, 23.377, 26.565, 31.319, 38.44, 49.177, 65.491, 90.434, 128.73, 187.68, 278.55", \
          "24.833, 27.145, 30.554, 35.57, 42.974, 53.99, 70.556, 95.707, 134.17, 193.24, 284.18", \
          "29.402, 31.954, 35.677, 41.078, 48.919, 60.388, 77.382, 102.9, 141.66, 200.95, 292.06", \
          "35.179, 38.049, 42.196, 48.132, 56.609, 68.774, 86.463, 112.62, 151.9, 211.61, 303.01", \
          "42.462, 45.742, 50.441, 57.091, 66.444, 79.617, 98.373, 125.56, 165.75, 226.19, 318.17", \
          "51.622, 55.429, 60.837, 68.412, 78.924, 93.482, 113.79, 142.56, 184.24, 245.97, 338.95", \
          "58.027, 62.21, 68.124, 76.357, 87.699, 103.27, 124.74, 154.77, 197.69, 260.53, 354.44", \
          "65.337, 69.952, 76.451, 85.445, 97.748, 114.49, 137.35, 168.92, 213.41, 277.72, 372.89", \
          "71.139, 76.099, 83.066, 92.673, 105.75, 123.44, 147.42, 180.27, 226.11, 291.72, 388.04", \
          "77.51, 82.848, 90.332, 100.62, 114.55, 133.29, 158.52, 192.81, 240.22, 307.38, 405.11", \
          "87.575, 93.5, 101.8, 113.16, 128.46, 148.87, 176.12, 212.75, 262.75, 332.57, 432.8", \
          "99.096, 105.67, 114.88, 127.47, 144.34, 166.7, 196.27, 235.63, 288.72, 361.83, 465.28" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "15.937, 18.335, 22.035, 27.742, 36.549, 50.136, 71.102, 103.45, 153.37, 230.41, 349.28", \
          "16.832, 19.236, 22.943, 28.657, 37.47, 51.063, 72.033, 104.39, 154.31, 231.35, 350.22", \
          "18.542, 20.966, 24.697, 30.437, 39.273, 52.887, 73.875, 106.24, 156.18, 233.22, 352.09", \
          "21.702, 24.191, 27.998, 33.821, 42.74, 56.429, 77.48, 109.9, 159.87, 236.93, 355.83", \
          "24.12, 26.675, 30.561, 36.475, 45.488, 59.265, 80.392, 112.87, 162.88, 239.99, 358.9", \
          "27.309, 29.964, 33.977, 40.038, 49.209, 63.141, 84.405, 117, 167.1, 244.26, 363.23", \
          "31.474, 34.277, 38.48, 44.77, 54.195, 68.386, 89.891, 122.69, 172.95, 250.24, 369.29", \
          "36.876, 39.887, 44.363, 50.989, 60.804, 75.409, 97.318, 130.47, 181.04, 258.55, 377.77", \
          "43.842, 47.137, 51.99, 59.093, 69.476, 84.711, 107.26, 141.02, 192.11, 270.04, 389.56", \
          "52.786, 56.463, 61.826, 69.582, 80.759, 96.909, 120.44, 155.17, 207.13, 285.79, 405.89", \
          "59.137, 63.093, 68.831, 77.069, 88.84, 105.69, 129.99, 165.51, 218.22, 297.53, 418.16", \
          "66.465, 70.748, 76.927, 85.736, 98.216, 115.9, 141.14, 177.66, 231.34, 311.54, 432.89", \
          "72.337, 76.882, 83.419, 92.695, 105.76, 124.13, 150.16, 187.53, 242.07, 323.05, 445.07", \
          "78.836, 83.671, 90.606, 100.4, 114.12, 133.28, 160.21, 198.55, 254.1, 336.03, 458.89", \
          "89.198, 94.488, 102.05, 112.69, 127.46, 147.9, 176.31, 216.29, 273.55, 357.16, 481.52", \
          "101.19, 106.98, 115.26, 126.87, 142.88, 164.82, 194.98, 236.93, 296.3, 382.03, 508.38" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "10.376, 11.267, 12.631, 14.718, 17.914, 22.81, 30.327, 41.887, 59.689, 87.131, 129.45", \
          "12.261, 13.216, 14.667, 16.864, 20.186, 25.219, 32.868, 44.546, 62.444, 89.96, 132.34", \
          "15.152, 16.234, 17.861, 20.293, 23.912, 29.289, 37.306, 49.338, 67.55, 95.322, 137.89", \
          "19.417, 20.7, 22.617, 25.451, 29.61, 35.672, 44.5, 57.413, 76.494, 105.05, 148.26", \
          "22.232, 23.653, 25.767, 28.876, 33.41, 39.968, 49.421, 63.074, 82.955, 112.29, 156.2", \
          "25.599, 27.196, 29.558, 33.011, 38.006, 45.175, 55.416, 70.043, 91.047, 121.56, 166.6", \
          "29.565, 31.392, 34.077, 37.968, 43.544, 51.469, 62.681, 78.533, 101.02, 133.21, 179.97", \
          "34.139, 36.263, 39.368, 43.832, 50.161, 59.045, 71.461, 88.821, 113.18, 147.6, 196.81", \
          "39.291, 41.788, 45.426, 50.63, 57.941, 68.071, 82.022, 101.26, 127.92, 165.15, 217.66", \
          "44.993, 47.928, 52.209, 58.329, 66.89, 78.641, 94.59, 116.21, 145.74, 186.44, 243.15", \
          "48.591, 51.803, 56.5, 63.228, 72.645, 85.539, 102.92, 126.27, 157.81, 200.91, 260.53", \
          "52.411, 55.907, 61.037, 68.413, 78.766, 92.945, 111.99, 137.34, 171.22, 217.07, 279.96", \
          "55.279, 58.978, 64.42, 72.271, 83.327, 98.497, 118.85, 145.83, 181.61, 229.65, 295.12", \
          "58.306, 62.204, 67.958, 76.29, 88.071, 104.29, 126.07, 154.83, 192.74, 243.21, 311.52", \
          "62.903, 67.073, 73.257, 82.265, 95.09, 112.86, 136.8, 168.39, 209.71, 264.11, 336.91", \
          "67.993, 72.419, 79.014, 88.681, 102.55, 121.92, 148.2, 182.94, 228.19, 287.17, 365.18" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "13.416, 14.625, 16.483, 19.337, 23.716, 30.431, 40.723, 56.499, 80.706, 117.9, 175.12", \
          "14.549, 15.788, 17.689, 20.606, 25.084, 31.956, 42.502, 58.674, 83.45, 121.39, 179.49", \
          "16.538, 17.834, 19.802, 22.794, 27.356, 34.33, 45.017, 61.412, 86.569, 125.14, 184.23", \
          "19.886, 21.34, 23.496, 26.696, 31.468, 38.645, 49.528, 66.134, 91.57, 130.59, 190.45", \
          "22.199, 23.806, 26.152, 29.569, 34.568, 41.962, 53.039, 69.818, 95.421, 134.64, 194.81", \
          "24.968, 26.8, 29.434, 33.192, 38.564, 46.326, 57.739, 74.807, 100.66, 140.12, 200.59", \
          "28.191, 30.326, 33.366, 37.63, 43.58, 51.946, 63.93, 81.495, 107.76, 147.58, 208.4", \
          "31.869, 34.38, 37.945, 42.9, 49.693, 58.991, 71.907, 90.322, 117.31, 157.71, 219.03", \
          "36.045, 38.983, 43.171, 48.996, 56.919, 67.561, 81.919, 101.73, 129.93, 171.34, 233.47", \
          "40.856, 44.238, 49.105, 55.931, 65.247, 77.678, 94.112, 116.08, 146.31, 189.45, 252.97", \
          "44.069, 47.706, 52.973, 60.415, 70.638, 84.305, 102.27, 125.94, 157.86, 202.51, 267.28", \
          "47.676, 51.555, 57.213, 65.274, 76.44, 91.457, 111.19, 136.92, 170.98, 217.64, 284.12", \
          "50.533, 54.574, 60.498, 68.99, 80.835, 96.86, 117.96, 145.38, 181.28, 229.71, 297.76", \
          "53.691, 57.885, 64.063, 72.974, 85.494, 102.55, 125.12, 154.4, 192.41, 242.97, 312.92", \
          "58.762, 63.154, 69.665, 79.138, 92.588, 111.12, 135.86, 168.05, 209.51, 263.71, 337.09", \
          "64.731, 69.301, 76.114, 86.105, 100.44, 120.43, 147.43, 182.79, 228.27, 286.93, 364.72" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "13.316, 15.156, 17.995, 22.372, 29.125, 39.543, 55.616, 80.415, 118.68, 177.73, 268.85", \
          "14.48, 16.331, 19.182, 23.572, 30.337, 40.765, 56.847, 81.653, 119.93, 178.98, 270.1", \
          "16.662, 18.549, 21.442, 25.877, 32.687, 43.154, 59.268, 84.099, 122.39, 181.46, 272.59", \
          "20.574, 22.567, 25.588, 30.167, 37.124, 47.728, 63.96, 88.884, 127.24, 186.36, 277.53", \
          "23.477, 25.573, 28.724, 33.455, 40.573, 51.335, 67.706, 92.745, 131.19, 190.37, 281.59", \
          "27.211, 29.46, 32.809, 37.778, 45.16, 56.19, 72.809, 98.058, 136.67, 195.97, 287.27", \
          "31.963, 34.426, 38.059, 43.382, 51.175, 62.64, 79.68, 105.3, 144.22, 203.75, 295.22", \
          "37.966, 40.716, 44.736, 50.557, 58.95, 71.086, 88.808, 115.06, 154.52, 214.48, 306.26", \
          "45.517, 48.64, 53.169, 59.658, 68.885, 81.993, 100.76, 128.05, 168.42, 229.15, 321.52", \
          "54.986, 58.589, 63.776, 71.134, 81.468, 95.916, 116.2, 145.07, 186.96, 248.99, 342.42", \
          "61.587, 65.534, 71.19, 79.17, 90.298, 105.73, 127.16, 157.28, 200.41, 263.59, 357.96", \
          "69.096, 73.44, 79.642, 88.343, 100.39, 116.96, 139.76, 171.4, 216.12, 280.79, 376.47", \
          "75.035, 79.7, 86.34, 95.622, 108.42, 125.91, 149.81, 182.72, 228.79, 294.79, 391.65", \
          "81.534, 86.552, 93.679, 103.61, 117.23, 135.74, 160.87, 195.22, 242.86, 310.43, 408.73", \
          "91.746, 97.319, 105.22, 116.18, 131.12, 151.27, 178.38, 215.05, 265.28, 335.54, 436.41", \
          "103.35, 109.54, 118.32, 130.46, 146.94, 168.99, 198.4, 237.77, 291.09, 364.68, 468.83" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "16.129, 18.52, 22.209, 27.9, 36.679, 50.223, 71.118, 103.36, 153.1, 229.84, 348.27", \
          "16.694, 19.089, 22.784, 28.482, 37.271, 50.825, 71.73, 103.98, 153.72, 230.48, 348.91", \
          "17.819, 20.223, 23.931, 29.644, 38.452, 52.026, 72.952, 105.22, 154.98, 231.75, 350.19", \
          "20.049, 22.474, 26.209, 31.957, 40.805, 54.422, 75.392, 107.7, 157.5, 234.29, 352.75", \
          "21.877, 24.322, 28.083, 33.862, 42.745, 56.401, 77.409, 109.75, 159.58, 236.39, 354.87", \
          "24.432, 26.91, 30.711, 36.539, 45.477, 59.19, 80.254, 112.64, 162.51, 239.37, 357.87", \
          "27.987, 30.517, 34.385, 40.29, 49.313, 63.116, 84.264, 116.73, 166.66, 243.56, 362.11", \
          "32.9, 35.52, 39.496, 45.528, 54.688, 68.629, 89.909, 122.49, 172.52, 249.49, 368.09", \
          "39.629, 42.4, 46.561, 52.802, 62.186, 76.35, 97.838, 130.6, 180.78, 257.86, 376.54", \
          "48.728, 51.76, 56.236, 62.834, 72.592, 87.123, 108.95, 142, 192.4, 269.67, 388.47", \
          "55.394, 58.661, 63.42, 70.334, 80.423, 95.274, 117.39, 150.68, 201.28, 278.7, 397.61", \
          "63.209, 66.798, 71.945, 79.295, 89.835, 105.12, 127.63, 161.25, 212.12, 289.72, 408.78", \
          "69.513, 73.401, 78.908, 86.662, 97.623, 113.31, 136.18, 170.11, 221.21, 298.99, 418.18", \
          "76.486, 80.746, 86.704, 94.964, 106.45, 122.65, 145.96, 180.27, 231.66, 309.67, 429.01", \
          "87.496, 92.436, 99.221, 108.41, 120.87, 138.01, 162.16, 197.15, 249.09, 327.5, 447.13", \
          "99.902, 105.75, 113.65, 124.12, 137.91, 156.33, 181.63, 217.58, 270.26, 349.22, 469.25" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "11.658, 12.54, 13.894, 15.971, 19.157, 24.047, 31.562, 43.127, 60.942, 88.408, 130.77", \
          "13.627, 14.562, 15.986, 18.153, 21.445, 26.45, 34.08, 45.747, 63.648, 91.18, 133.59", \
          "16.712, 17.756, 19.335, 21.707, 25.259, 30.569, 38.523, 50.507, 68.689, 96.451, 139.04", \
          "21.306, 22.535, 24.38, 27.124, 31.175, 37.117, 45.82, 58.614, 77.593, 106.07, 149.25", \
          "24.353, 25.708, 27.735, 30.737, 35.142, 41.556, 50.853, 64.344, 84.073, 113.28, 157.1", \
          "28.021, 29.534, 31.787, 35.108, 39.951, 46.95, 57.006, 71.433, 92.232, 122.56, 167.44", \
          "32.392, 34.108, 36.651, 40.374, 45.761, 53.483, 64.479, 80.098, 102.33, 134.26, 180.78", \
          "37.517, 39.496, 42.415, 46.657, 52.74, 61.369, 73.527, 90.62, 114.69, 148.78, 197.66", \
          "43.414, 45.727, 49.124, 54.037, 61.021, 70.816, 84.441, 103.36, 129.69, 166.56, 218.65", \
          "50.093, 52.806, 56.792, 62.542, 70.678, 81.981, 97.498, 118.72, 147.86, 188.17, 244.39", \
          "54.383, 57.355, 61.728, 68.043, 76.972, 89.341, 106.21, 129.08, 160.19, 202.87, 261.97", \
          "58.992, 62.235, 67.017, 73.94, 83.746, 97.317, 115.75, 140.54, 173.92, 219.3, 281.66", \
          "62.486, 65.924, 71.005, 78.379, 88.847, 103.35, 123.02, 149.35, 184.58, 232.1, 297.03", \
          "66.197, 69.83, 75.213, 83.048, 94.205, 109.7, 130.71, 158.75, 196.02, 245.92, 313.66", \
          "71.871, 75.773, 81.578, 90.068, 102.22, 119.19, 142.26, 172.99, 213.53, 267.25, 339.43", \
          "78.189, 82.35, 88.563, 97.699, 110.87, 129.37, 154.66, 188.4, 232.7, 290.87, 368.16" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "14.117, 15.284, 17.084, 19.861, 24.144, 30.752, 40.947, 56.677, 80.949, 118.4, 176.2", \
          "15.366, 16.581, 18.452, 21.33, 25.758, 32.567, 43.035, 59.118, 83.82, 121.76, 180.05", \
          "16.939, 18.183, 20.09, 23.012, 27.495, 34.379, 44.96, 61.229, 86.242, 124.68, 183.71", \
          "19.709, 21.034, 23.039, 26.072, 30.67, 37.669, 48.367, 64.771, 89.974, 128.72, 188.3", \
          "21.711, 23.123, 25.234, 28.389, 33.114, 40.236, 51.046, 67.552, 92.858, 131.74, 191.52", \
          "24.19, 25.74, 28.026, 31.384, 36.33, 43.668, 54.674, 71.349, 96.803, 135.83, 195.8", \
          "27.158, 28.914, 31.469, 35.154, 40.464, 48.173, 59.524, 76.496, 102.2, 141.44, 201.62", \
          "30.592, 32.634, 35.574, 39.747, 45.629, 53.948, 65.889, 83.384, 109.52, 149.11, 209.59", \
          "34.449, 36.855, 40.305, 45.156, 51.874, 61.138, 74.046, 92.438, 119.34, 159.54, 220.51", \
          "38.705, 41.535, 45.603, 51.317, 59.168, 69.797, 84.198, 104.06, 132.27, 173.56, 235.39", \
          "41.393, 44.487, 48.952, 55.242, 63.886, 75.527, 91.098, 112.18, 141.53, 183.8, 246.4", \
          "44.259, 47.619, 52.493, 59.396, 68.914, 81.718, 98.7, 121.32, 152.17, 195.77, 259.46", \
          "46.423, 49.97, 55.136, 62.486, 72.663, 86.376, 104.51, 128.43, 160.61, 205.41, 270.11", \
          "48.72, 52.45, 57.905, 65.705, 76.562, 91.242, 110.64, 136.05, 169.8, 216.08, 282.05", \
          "52.24, 56.215, 62.064, 70.494, 82.327, 98.449, 119.81, 147.65, 184.06, 232.95, 301.22", \
          "56.18, 60.383, 66.605, 75.642, 88.45, 106.07, 129.57, 160.19, 199.82, 252.04, 323.38" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "15.279, 17.125, 19.973, 24.366, 31.144, 41.601, 57.737, 82.634, 121.05, 180.34, 271.82", \
          "16.423, 18.275, 21.131, 25.532, 32.317, 42.781, 58.922, 83.824, 122.25, 181.53, 273.01", \
          "18.611, 20.486, 23.368, 27.798, 34.612, 45.102, 61.266, 86.184, 124.62, 183.91, 275.4", \
          "22.638, 24.588, 27.56, 32.092, 39.011, 49.598, 65.844, 90.828, 129.31, 188.64, 280.16", \
          "25.68, 27.712, 30.787, 35.437, 42.478, 53.183, 69.532, 94.6, 133.15, 192.52, 284.07", \
          "29.618, 31.785, 35.031, 39.881, 47.139, 58.057, 74.597, 99.823, 138.49, 197.96, 289.56", \
          "34.618, 36.991, 40.505, 45.682, 53.306, 64.596, 81.481, 107, 145.9, 205.54, 297.27", \
          "40.859, 43.525, 47.434, 53.109, 61.316, 73.226, 90.711, 116.76, 156.09, 216.05, 308.02", \
          "48.566, 51.616, 56.061, 62.444, 71.519, 84.407, 102.89, 129.85, 169.96, 230.53, 322.95", \
          "58.081, 61.594, 66.706, 74.012, 84.288, 98.612, 118.65, 147.14, 188.6, 250.28, 343.54", \
          "64.698, 68.505, 74.055, 81.99, 93.121, 108.52, 129.8, 159.57, 202.22, 264.9, 358.95", \
          "72.286, 76.394, 82.403, 91.015, 103.1, 119.76, 142.54, 173.94, 218.16, 282.22, 377.39", \
          "78.374, 82.697, 89.036, 98.149, 110.96, 128.61, 152.63, 185.41, 231.03, 296.36, 392.57", \
          "85.154, 89.688, 96.358, 105.98, 119.55, 138.27, 163.66, 198.04, 245.31, 312.19, 409.72", \
          "96.106, 100.93, 108.05, 118.4, 133.07, 153.38, 180.92, 217.92, 268.03, 337.67, 437.6", \
          "109.05, 114.14, 121.71, 132.75, 148.53, 170.52, 200.43, 240.46, 294.05, 367.21, 470.38" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "15.673, 18.069, 21.763, 27.459, 36.243, 49.792, 70.695, 102.95, 152.71, 229.5, 347.99", \
          "16.093, 18.497, 22.2, 27.905, 36.698, 50.254, 71.162, 103.42, 153.18, 229.97, 348.47", \
          "16.933, 19.352, 23.073, 28.796, 37.606, 51.177, 72.098, 104.36, 154.13, 230.93, 349.42", \
          "18.613, 21.064, 24.82, 30.579, 39.423, 53.024, 73.968, 106.25, 156.03, 232.84, 351.34", \
          "20.005, 22.481, 26.267, 32.056, 40.929, 54.554, 75.517, 107.81, 157.61, 234.42, 352.93", \
          "21.973, 24.486, 28.313, 34.145, 43.058, 56.717, 77.708, 110.02, 159.84, 236.66, 355.17", \
          "24.756, 27.321, 31.207, 37.1, 46.069, 59.777, 80.807, 113.15, 162.98, 239.82, 358.34", \
          "28.692, 31.331, 35.3, 41.277, 50.327, 64.104, 85.189, 117.58, 167.44, 244.29, 362.83", \
          "34.259, 37.002, 41.087, 47.186, 56.348, 70.223, 91.386, 123.83, 173.74, 250.62, 369.18", \
          "42.131, 45.021, 49.273, 55.542, 64.865, 78.877, 100.15, 132.68, 182.64, 259.57, 378.15", \
          "48.172, 51.175, 55.553, 61.953, 71.399, 85.518, 106.88, 139.47, 189.48, 266.43, 385.04", \
          "55.57, 58.711, 63.246, 69.806, 79.402, 93.651, 115.11, 147.78, 197.85, 274.84, 393.48", \
          "61.807, 65.065, 69.73, 76.426, 86.149, 100.51, 122.06, 154.79, 204.9, 281.93, 400.59", \
          "69.009, 72.402, 77.219, 84.07, 93.94, 108.42, 130.07, 162.89, 213.05, 290.12, 408.8", \
          "81.091, 84.709, 89.78, 96.893, 107.01, 121.7, 143.52, 176.46, 226.72, 303.85, 422.58", \
          "95.887, 99.782, 105.16, 112.6, 123.02, 137.97, 160, 193.09, 243.46, 320.67, 439.45" \
          );
        }
      }
    }
  }

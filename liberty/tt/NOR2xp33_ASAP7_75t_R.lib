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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30115;
      rise_capacitance : 0.30680;
      fall_capacitance : 0.29550;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30912;
      rise_capacitance : 0.31781;
      fall_capacitance : 0.30044;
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
        cell_rise (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.8587, 8.929, 10.562, 13.055, 16.861, 22.677, 31.576, 45.208, 66.11, 98.179, 147.4", \
          "9.237, 10.375, 12.099, 14.717, 18.697, 24.756, 33.984, 48.039, 69.441, 102.05, 151.81", \
          "10.954, 12.187, 14.017, 16.745, 20.841, 27.031, 36.428, 50.729, 72.507, 105.67, 156.16", \
          "13.605, 15.082, 17.191, 20.216, 24.602, 31.062, 40.713, 55.283, 77.403, 111.07, 162.34", \
          "15.284, 16.974, 19.344, 22.661, 27.346, 34.086, 43.986, 58.774, 81.108, 115.03, 166.66", \
          "17.154, 19.13, 21.868, 25.62, 30.775, 37.977, 48.294, 63.441, 86.085, 120.31, 172.32", \
          "19.169, 21.496, 24.711, 29.065, 34.915, 42.843, 53.849, 69.599, 92.75, 127.42, 179.87", \
          "21.298, 24.02, 27.801, 32.921, 39.723, 48.724, 60.817, 77.566, 101.57, 136.95, 190.01", \
          "23.551, 26.679, 31.078, 37.091, 45.094, 55.562, 69.266, 87.602, 113.03, 149.6, 203.64", \
          "26.001, 29.518, 34.535, 41.502, 50.891, 63.206, 79.125, 99.833, 127.54, 166.1, 221.79", \
          "27.583, 31.307, 36.67, 44.193, 54.438, 67.974, 85.466, 107.98, 137.54, 177.8, 234.94", \
          "29.325, 33.241, 38.926, 46.988, 58.093, 72.916, 92.162, 116.81, 148.67, 191.16, 250.24" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.5185, 8.4505, 9.871, 12.036, 15.34, 20.39, 28.121, 39.97, 58.146, 86.04, 128.86", \
          "9.7189, 10.75, 12.295, 14.607, 18.068, 23.274, 31.145, 43.111, 61.378, 89.338, 132.2", \
          "12.278, 13.458, 15.204, 17.773, 21.541, 27.082, 35.288, 47.56, 66.083, 94.245, 137.26", \
          "16.14, 17.555, 19.626, 22.632, 26.963, 33.189, 42.166, 55.229, 74.491, 103.29, 146.8", \
          "18.745, 20.321, 22.615, 25.92, 30.646, 37.375, 46.961, 60.711, 80.68, 110.13, 154.21", \
          "21.912, 23.697, 26.274, 29.953, 35.165, 42.517, 52.883, 67.559, 88.547, 119.02, 164.03", \
          "25.721, 27.777, 30.721, 34.88, 40.704, 48.827, 60.158, 76.019, 98.39, 130.35, 176.82", \
          "30.245, 32.647, 36.065, 40.849, 47.463, 56.56, 69.084, 86.415, 110.56, 144.57, 193.18", \
          "35.574, 38.398, 42.41, 47.993, 55.633, 65.988, 80.023, 99.171, 125.53, 162.17, 213.76", \
          "41.867, 45.172, 49.883, 56.445, 65.386, 77.374, 93.363, 114.81, 143.89, 183.82, 239.3", \
          "46.106, 49.707, 54.861, 62.067, 71.895, 85.035, 102.43, 125.51, 156.5, 198.7, 256.9", \
          "50.864, 54.763, 60.373, 68.258, 79.055, 93.492, 112.51, 137.5, 170.7, 215.47, 276.75" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "9.9964, 12.232, 15.663, 20.931, 29.02, 41.437, 60.503, 89.774, 134.72, 203.72, 309.65", \
          "10.814, 13.052, 16.487, 21.757, 29.848, 42.267, 61.333, 90.606, 135.55, 204.55, 310.49", \
          "12.062, 14.31, 17.754, 23.034, 31.131, 43.556, 62.627, 91.902, 136.85, 205.85, 311.79", \
          "14.462, 16.746, 20.226, 25.538, 33.663, 46.109, 65.196, 94.482, 139.43, 208.44, 314.38", \
          "16.361, 18.688, 22.212, 27.565, 35.725, 48.199, 67.307, 96.608, 141.57, 210.58, 316.53", \
          "18.924, 21.328, 24.933, 30.363, 38.589, 51.117, 70.265, 99.597, 144.58, 213.61, 319.56", \
          "22.335, 24.874, 28.622, 34.191, 42.542, 55.172, 74.398, 103.79, 148.81, 217.87, 323.84", \
          "26.805, 29.565, 33.557, 39.371, 47.947, 60.768, 80.144, 109.64, 154.75, 223.86, 329.87", \
          "32.57, 35.673, 40.059, 46.287, 55.259, 68.425, 88.081, 117.79, 163.05, 232.27, 338.35", \
          "39.91, 43.507, 48.491, 55.38, 65.015, 78.787, 98.951, 129.06, 174.61, 244.04, 350.27", \
          "45.073, 49.036, 54.48, 61.903, 72.099, 86.404, 107.03, 137.51, 183.34, 252.97, 359.34", \
          "50.993, 55.376, 61.368, 69.449, 80.364, 95.38, 116.64, 147.65, 193.88, 263.81, 370.39" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "9.2297, 11.034, 13.802, 18.051, 24.573, 34.585, 49.955, 73.553, 109.78, 165.41, 250.81", \
          "10.452, 12.271, 15.055, 19.319, 25.853, 35.875, 51.253, 74.856, 111.09, 166.72, 252.12", \
          "12.217, 14.079, 16.909, 21.218, 27.792, 37.846, 53.249, 76.871, 113.12, 168.75, 254.16", \
          "15.33, 17.323, 20.299, 24.755, 31.466, 41.638, 57.134, 80.825, 117.12, 172.79, 258.22", \
          "17.598, 19.72, 22.845, 27.461, 34.329, 44.639, 60.248, 84.027, 120.39, 176.1, 261.57", \
          "20.467, 22.777, 26.133, 31.006, 38.136, 48.69, 64.506, 88.448, 124.93, 180.73, 266.26", \
          "24.057, 26.623, 30.306, 35.567, 43.116, 54.078, 70.259, 94.5, 131.21, 187.18, 272.82", \
          "28.541, 31.424, 35.537, 41.341, 49.514, 61.128, 77.922, 102.69, 139.82, 196.11, 281.98", \
          "34.192, 37.437, 42.068, 48.568, 57.604, 70.187, 87.96, 113.62, 151.5, 208.37, 294.66", \
          "41.448, 45.071, 50.272, 57.592, 67.725, 81.644, 100.88, 127.98, 167.13, 225.03, 312.12", \
          "46.694, 50.535, 56.076, 63.909, 74.773, 89.642, 109.99, 138.25, 178.49, 237.32, 325.15", \
          "52.9, 56.947, 62.822, 71.178, 82.815, 98.745, 120.4, 150.1, 191.76, 251.85, 340.7" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.1211, 8.2188, 9.889, 12.432, 16.311, 22.241, 31.32, 45.238, 66.591, 99.362, 149.67", \
          "9.0434, 10.259, 12.074, 14.781, 18.831, 24.924, 34.145, 48.178, 69.617, 102.45, 152.8", \
          "11.202, 12.589, 14.63, 17.619, 21.997, 28.439, 38, 52.336, 74.025, 107.05, 157.54", \
          "14.319, 15.982, 18.393, 21.866, 26.849, 34.008, 44.355, 59.481, 81.891, 115.52, 166.49", \
          "16.309, 18.172, 20.847, 24.66, 30.075, 37.767, 48.744, 64.562, 87.668, 121.94, 173.44", \
          "18.587, 20.714, 23.735, 27.987, 33.948, 42.313, 54.105, 70.866, 94.988, 130.25, 182.65", \
          "21.106, 23.578, 27.055, 31.884, 38.552, 47.769, 60.59, 78.576, 104.09, 140.83, 194.63", \
          "23.771, 26.678, 30.745, 36.332, 43.93, 54.253, 68.377, 87.912, 115.25, 154.02, 209.93", \
          "26.46, 29.883, 34.674, 41.229, 50.046, 61.824, 77.637, 99.132, 128.77, 170.23, 229.09", \
          "29.049, 33.039, 38.662, 46.385, 56.744, 70.427, 88.463, 112.49, 145.05, 189.91, 252.68", \
          "30.479, 34.808, 40.948, 49.426, 60.829, 75.856, 95.504, 121.37, 156, 203.25, 268.81", \
          "31.833, 36.497, 43.158, 52.423, 64.957, 81.495, 103.01, 131.04, 168.09, 218.09, 286.84" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "6.5149, 7.4657, 8.9084, 11.099, 14.433, 19.52, 27.3, 39.22, 57.499, 85.549, 128.6", \
          "8.5727, 9.6493, 11.249, 13.623, 17.153, 22.43, 30.38, 42.439, 60.826, 88.955, 132.07", \
          "10.912, 12.159, 13.987, 16.652, 20.531, 26.194, 34.531, 46.944, 65.629, 93.991, 137.27", \
          "14.427, 15.934, 18.116, 21.25, 25.732, 32.131, 41.308, 54.595, 74.108, 103.19, 147.05", \
          "16.778, 18.471, 20.9, 24.356, 29.25, 36.173, 45.987, 60.006, 80.284, 110.09, 154.58", \
          "19.597, 21.536, 24.287, 28.154, 33.563, 41.129, 51.744, 66.723, 88.078, 118.99, 164.5", \
          "22.918, 25.18, 28.358, 32.764, 38.835, 47.205, 58.805, 74.991, 97.773, 130.25, 177.33", \
          "26.768, 29.436, 33.164, 38.281, 45.224, 54.631, 67.461, 85.134, 109.72, 144.29, 193.64", \
          "31.191, 34.34, 38.745, 44.768, 52.854, 63.627, 78.043, 97.569, 124.37, 161.61, 214.02", \
          "36.302, 39.978, 45.16, 52.274, 61.805, 74.367, 90.871, 112.78, 142.34, 182.88, 239.21", \
          "39.699, 43.691, 49.353, 57.171, 67.68, 81.502, 99.521, 123.15, 154.67, 197.48, 256.53", \
          "43.487, 47.789, 53.935, 62.486, 74.05, 89.289, 109.06, 134.73, 168.52, 213.93, 276.05" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "10.089, 12.319, 15.742, 20.996, 29.061, 41.442, 60.45, 89.634, 134.44, 203.23, 308.85", \
          "11.3, 13.545, 16.983, 22.25, 30.326, 42.716, 61.731, 90.919, 135.73, 204.52, 310.14", \
          "13.06, 15.349, 18.832, 24.14, 32.252, 44.67, 63.706, 92.909, 137.73, 206.53, 312.15", \
          "16.201, 18.622, 22.247, 27.694, 35.93, 48.451, 67.566, 96.828, 141.69, 210.52, 316.16", \
          "18.513, 21.068, 24.842, 30.443, 38.822, 51.465, 70.679, 100.01, 144.93, 213.79, 319.46", \
          "21.459, 24.216, 28.224, 34.076, 42.7, 55.563, 74.957, 104.43, 149.45, 218.38, 324.1", \
          "25.161, 28.203, 32.559, 38.8, 47.825, 61.063, 80.779, 110.51, 155.72, 224.8, 330.61", \
          "29.765, 33.189, 38.029, 44.842, 54.486, 68.336, 88.605, 118.8, 164.36, 233.7, 339.7", \
          "35.462, 39.376, 44.855, 52.453, 62.998, 77.796, 98.972, 129.96, 176.17, 246, 352.35", \
          "42.505, 47.027, 53.312, 61.938, 73.718, 89.895, 112.48, 144.78, 192.11, 262.82, 369.84", \
          "47.378, 52.315, 59.157, 68.504, 81.178, 98.395, 122.1, 155.49, 203.8, 275.32, 382.96", \
          "52.908, 58.308, 65.775, 75.939, 89.64, 108.08, 133.15, 167.94, 217.54, 290.17, 398.68" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.5472, 9.3517, 12.121, 16.369, 22.891, 32.902, 48.272, 71.868, 108.1, 163.72, 249.11", \
          "8.7321, 10.556, 13.343, 17.607, 24.142, 34.163, 49.54, 73.141, 109.37, 165, 250.39", \
          "10.43, 12.308, 15.149, 19.463, 26.039, 36.092, 51.492, 75.111, 111.35, 166.99, 252.39", \
          "13.402, 15.44, 18.449, 22.925, 29.643, 39.812, 55.3, 78.983, 115.27, 170.93, 256.36", \
          "15.555, 17.746, 20.927, 25.578, 32.457, 42.764, 58.361, 82.125, 118.47, 174.17, 259.63", \
          "18.272, 20.684, 24.126, 29.057, 36.21, 46.76, 62.556, 86.473, 122.93, 178.71, 264.22", \
          "21.673, 24.379, 28.188, 33.541, 41.132, 52.093, 68.243, 92.44, 129.11, 185.04, 270.65", \
          "25.938, 29.001, 33.288, 39.228, 47.477, 59.098, 75.848, 100.54, 137.6, 193.82, 279.63", \
          "31.353, 34.813, 39.668, 46.363, 55.524, 68.138, 85.856, 111.41, 149.16, 205.91, 292.1", \
          "38.371, 42.238, 47.712, 55.293, 65.621, 79.618, 98.802, 125.75, 164.7, 222.4, 309.31", \
          "43.481, 47.579, 53.419, 61.555, 72.663, 87.654, 107.97, 136.05, 176.04, 234.61, 322.19", \
          "49.556, 53.871, 60.068, 68.767, 80.706, 96.813, 118.47, 147.99, 189.34, 249.08, 337.59" \
          );
        }
      }
    }
  }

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
      capacitance : 0.42856;
      rise_capacitance : 0.41789;
      fall_capacitance : 0.43923;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40594;
      rise_capacitance : 0.40896;
      fall_capacitance : 0.40292;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42097;
      rise_capacitance : 0.42559;
      fall_capacitance : 0.41635;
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
        cell_rise (delay_template_13x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "6.9413, 7.6687, 8.776, 10.461, 13.026, 16.939, 22.923, 32.093, 46.166, 67.787, 101.02", \
          "8.4906, 9.2963, 10.507, 12.321, 15.034, 19.104, 25.237, 34.538, 48.718, 70.42, 103.71", \
          "10.423, 11.347, 12.725, 14.762, 17.758, 22.158, 28.646, 38.292, 52.779, 74.732, 108.22", \
          "13.175, 14.272, 15.896, 18.276, 21.738, 26.74, 33.955, 44.407, 59.702, 82.393, 116.5", \
          "14.958, 16.169, 17.954, 20.558, 24.324, 29.734, 37.476, 48.567, 64.575, 87.983, 122.74", \
          "17.062, 18.418, 20.403, 23.279, 27.41, 33.305, 41.683, 53.583, 70.554, 95.01, 130.79", \
          "19.5, 21.042, 23.285, 26.507, 31.089, 37.567, 46.701, 59.578, 77.773, 103.66, 140.96", \
          "22.264, 24.041, 26.614, 30.279, 35.438, 42.643, 52.69, 66.729, 86.406, 114.12, 153.52", \
          "25.331, 27.393, 30.372, 34.599, 40.497, 48.634, 59.823, 75.264, 96.703, 126.64, 168.76", \
          "28.696, 31.079, 34.531, 39.435, 46.255, 55.583, 68.236, 85.43, 108.99, 141.58, 187.02", \
          "30.82, 33.399, 37.148, 42.489, 49.929, 60.085, 73.778, 92.218, 117.25, 151.63, 199.29", \
          "33.085, 35.86, 39.913, 45.711, 53.817, 64.894, 79.777, 99.659, 126.39, 162.77, 212.9", \
          "36.622, 39.666, 44.143, 50.601, 59.706, 72.221, 89.041, 111.35, 140.95, 180.67, 234.8" \
          );
        }
        cell_fall (delay_template_13x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "8.1559, 9.078, 10.487, 12.64, 15.93, 20.965, 28.683, 40.527, 58.721, 86.685, 129.68", \
          "9.532, 10.518, 12.012, 14.267, 17.675, 22.832, 30.665, 42.609, 60.884, 88.908, 131.95", \
          "11.29, 12.379, 14.015, 16.459, 20.1, 25.525, 33.64, 45.853, 64.363, 92.577, 135.76", \
          "13.821, 15.069, 16.928, 19.679, 23.726, 29.664, 38.381, 51.247, 70.397, 99.184, 142.84", \
          "15.455, 16.813, 18.824, 21.783, 26.108, 32.408, 41.581, 54.983, 74.713, 104.07, 148.23", \
          "17.361, 18.861, 21.068, 24.288, 28.957, 35.702, 45.441, 59.541, 80.076, 110.28, 155.26", \
          "19.533, 21.217, 23.679, 27.237, 32.341, 39.638, 50.073, 65.042, 86.63, 118.03, 164.23", \
          "21.929, 23.848, 26.637, 30.636, 36.306, 44.308, 55.608, 71.645, 94.548, 127.51, 175.45", \
          "24.488, 26.691, 29.886, 34.443, 40.847, 49.764, 62.171, 79.536, 104.05, 138.99, 189.24", \
          "27.15, 29.672, 33.338, 38.568, 45.889, 55.989, 69.836, 88.898, 115.42, 152.77, 205.94", \
          "28.742, 31.459, 35.419, 41.085, 49.023, 59.945, 74.822, 95.106, 123.04, 162.06, 217.24", \
          "30.364, 33.275, 37.536, 43.655, 52.256, 64.094, 80.151, 101.86, 131.44, 172.37, 229.82", \
          "32.746, 35.923, 40.603, 47.377, 56.968, 70.234, 88.217, 112.33, 144.74, 188.88, 250.08" \
          );
        }
        rise_transition (delay_template_13x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "9.3229, 10.842, 13.177, 16.767, 22.286, 30.772, 43.821, 63.888, 94.749, 142.21, 215.2", \
          "10.517, 12.046, 14.393, 17.994, 23.523, 32.018, 45.073, 65.146, 96.011, 143.47, 216.47", \
          "12.488, 14.052, 16.436, 20.074, 25.639, 34.163, 47.242, 67.332, 98.209, 145.68, 218.68", \
          "16.061, 17.727, 20.229, 23.992, 29.677, 38.308, 51.474, 71.63, 102.56, 150.06, 223.09", \
          "18.738, 20.506, 23.131, 27.03, 32.851, 41.608, 54.88, 75.119, 106.11, 153.66, 226.71", \
          "22.211, 24.131, 26.945, 31.062, 37.114, 46.09, 59.554, 79.949, 111.05, 158.69, 231.8", \
          "26.682, 28.81, 31.897, 36.344, 42.761, 52.105, 65.906, 86.584, 117.91, 165.71, 238.94", \
          "32.436, 34.827, 38.274, 43.184, 50.145, 60.073, 74.437, 95.611, 127.34, 175.45, 248.9", \
          "39.897, 42.594, 46.479, 51.983, 59.696, 70.485, 85.743, 107.75, 140.19, 188.86, 262.73", \
          "49.716, 52.736, 57.108, 63.315, 71.979, 83.949, 100.53, 123.86, 157.5, 207.17, 281.81", \
          "56.925, 60.133, 64.797, 71.446, 80.741, 93.547, 111.12, 135.53, 170.19, 220.74, 296.09", \
          "65.529, 68.917, 73.869, 80.967, 90.932, 104.66, 123.41, 149.13, 185.11, 236.86, 313.19", \
          "80.786, 84.412, 89.751, 97.476, 108.42, 123.58, 144.25, 172.28, 210.74, 264.85, 343.23" \
          );
        }
        fall_transition (delay_template_13x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "13.104, 15.019, 17.963, 22.49, 29.453, 40.161, 56.627, 81.952, 120.9, 180.79, 272.91", \
          "14.064, 15.981, 18.929, 23.461, 30.427, 41.137, 57.606, 82.933, 121.88, 181.78, 273.89", \
          "15.702, 17.631, 20.591, 25.136, 32.114, 42.835, 59.313, 84.646, 123.6, 183.5, 275.62", \
          "18.827, 20.794, 23.799, 28.39, 35.414, 46.175, 62.686, 88.043, 127.01, 186.93, 279.06", \
          "21.284, 23.295, 26.352, 30.999, 38.077, 48.889, 65.44, 90.83, 129.83, 189.76, 281.89", \
          "24.591, 26.675, 29.82, 34.565, 41.744, 52.647, 69.278, 94.73, 133.77, 193.73, 285.9", \
          "28.992, 31.194, 34.484, 39.396, 46.749, 57.819, 74.594, 100.16, 139.29, 199.32, 291.53", \
          "34.799, 37.176, 40.691, 45.87, 53.514, 64.872, 81.91, 107.7, 147, 207.15, 299.45", \
          "42.419, 45.04, 48.877, 54.457, 62.56, 74.397, 91.888, 118.07, 157.68, 218.07, 310.54", \
          "52.419, 55.35, 59.617, 65.757, 74.537, 87.123, 105.36, 132.22, 172.41, 233.24, 326.03", \
          "59.686, 62.827, 67.391, 73.934, 83.226, 96.406, 115.27, 142.72, 183.42, 244.66, 337.76", \
          "68.263, 71.629, 76.519, 83.518, 93.407, 107.31, 126.97, 155.2, 196.6, 258.42, 351.97", \
          "83.237, 86.941, 92.332, 100.05, 110.93, 126.08, 147.19, 176.94, 219.76, 282.8, 377.31" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "8.1144, 8.8277, 9.9178, 11.582, 14.125, 18.012, 23.963, 33.089, 47.101, 68.629, 101.72", \
          "9.7823, 10.557, 11.729, 13.497, 16.16, 20.177, 26.256, 35.497, 49.602, 71.204, 104.35", \
          "11.924, 12.801, 14.116, 16.076, 18.984, 23.289, 29.68, 39.227, 53.608, 75.437, 108.76", \
          "15.014, 16.044, 17.581, 19.855, 23.188, 28.043, 35.097, 45.38, 60.501, 83.007, 116.9", \
          "17.037, 18.168, 19.849, 22.327, 25.943, 31.181, 38.729, 49.61, 65.394, 88.566, 123.06", \
          "19.462, 20.715, 22.572, 25.295, 29.249, 34.943, 43.097, 54.745, 71.439, 95.595, 131.06", \
          "22.349, 23.756, 25.831, 28.855, 33.218, 39.458, 48.333, 60.919, 78.783, 104.3, 141.19", \
          "25.753, 27.351, 29.699, 33.102, 37.974, 44.88, 54.618, 68.321, 87.618, 114.89, 153.79", \
          "29.738, 31.566, 34.247, 38.12, 43.628, 51.367, 62.163, 77.207, 98.211, 127.65, 169.16", \
          "34.41, 36.499, 39.567, 44, 50.288, 59.065, 71.186, 87.874, 110.92, 142.94, 187.68", \
          "37.537, 39.787, 43.098, 47.892, 54.698, 64.185, 77.228, 95.064, 119.51, 153.27, 200.19", \
          "41.029, 43.441, 47.001, 52.171, 59.531, 69.799, 83.881, 103.03, 129.07, 164.76, 214.1", \
          "46.784, 49.42, 53.331, 59.043, 67.228, 78.7, 94.449, 115.75, 144.45, 183.33, 236.56" \
          );
        }
        cell_fall (delay_template_13x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "8.9242, 9.8356, 11.233, 13.374, 16.654, 21.682, 29.397, 41.241, 59.439, 87.409, 130.41", \
          "9.9309, 10.876, 12.32, 14.52, 17.874, 22.985, 30.783, 42.707, 60.973, 88.999, 132.04", \
          "11.308, 12.305, 13.821, 16.12, 19.6, 24.866, 32.842, 44.952, 63.397, 91.579, 134.75", \
          "13.442, 14.532, 16.175, 18.642, 22.339, 27.879, 36.19, 48.687, 67.549, 96.144, 139.69", \
          "14.86, 16.027, 17.774, 20.375, 24.24, 29.985, 38.542, 51.334, 70.535, 99.496, 143.4", \
          "16.507, 17.785, 19.682, 22.477, 26.58, 32.605, 41.49, 54.665, 74.313, 103.78, 148.22", \
          "18.33, 19.764, 21.874, 24.947, 29.392, 35.818, 45.155, 58.839, 79.068, 109.2, 154.39", \
          "20.228, 21.867, 24.264, 27.721, 32.653, 39.657, 49.642, 64.03, 85.031, 116.03, 162.2", \
          "22.058, 23.947, 26.705, 30.663, 36.255, 44.072, 54.989, 70.385, 92.452, 124.6, 172.06", \
          "23.654, 25.825, 29.001, 33.564, 39.992, 48.895, 61.116, 77.962, 101.55, 135.28, 184.43", \
          "24.414, 26.756, 30.192, 35.143, 42.13, 51.792, 64.97, 82.925, 107.7, 142.65, 193.05", \
          "25.008, 27.519, 31.218, 36.57, 44.152, 54.653, 68.933, 88.213, 114.45, 150.91, 202.84", \
          "25.511, 28.252, 32.314, 38.236, 46.694, 58.487, 74.552, 96.096, 124.95, 164.17, 218.91" \
          );
        }
        rise_transition (delay_template_13x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "11.346, 12.869, 15.21, 18.81, 24.344, 32.855, 45.942, 66.068, 97.019, 144.62, 217.82", \
          "12.563, 14.094, 16.444, 20.053, 25.597, 34.116, 47.209, 67.34, 98.295, 145.9, 219.1", \
          "14.588, 16.144, 18.524, 22.165, 27.74, 36.286, 49.403, 69.551, 100.52, 148.13, 221.34", \
          "18.293, 19.929, 22.405, 26.152, 31.834, 40.479, 53.68, 73.895, 104.91, 152.56, 225.8", \
          "21.094, 22.811, 25.387, 29.25, 35.055, 43.817, 57.12, 77.419, 108.5, 156.19, 229.46", \
          "24.745, 26.586, 29.321, 33.372, 39.383, 48.35, 61.839, 82.293, 113.49, 161.28, 234.61", \
          "29.461, 31.477, 34.445, 38.784, 45.124, 54.434, 68.248, 88.982, 120.41, 168.36, 241.81", \
          "35.534, 37.778, 41.059, 45.807, 52.64, 62.493, 76.848, 98.073, 129.91, 178.18, 251.86", \
          "43.391, 45.907, 49.578, 54.859, 62.374, 73.029, 88.237, 110.28, 142.83, 191.68, 265.81", \
          "53.682, 56.494, 60.608, 66.527, 74.912, 86.664, 103.13, 126.47, 160.22, 210.09, 285.02", \
          "61.205, 64.193, 68.576, 74.9, 83.865, 96.393, 113.8, 138.18, 172.95, 223.72, 299.38", \
          "70.155, 73.313, 77.966, 84.705, 94.286, 107.67, 126.18, 151.83, 187.9, 239.88, 316.56", \
          "85.967, 89.354, 94.373, 101.7, 112.18, 126.9, 147.21, 175.06, 213.57, 267.92, 346.69" \
          );
        }
        fall_transition (delay_template_13x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "12.952, 14.859, 17.792, 22.303, 29.241, 39.91, 56.319, 81.554, 120.36, 180.05, 271.85", \
          "13.727, 15.635, 18.568, 23.078, 30.014, 40.681, 57.086, 82.316, 121.12, 180.8, 272.58", \
          "15.079, 16.988, 19.922, 24.432, 31.368, 42.031, 58.43, 83.65, 122.44, 182.1, 273.85", \
          "17.751, 19.666, 22.606, 27.122, 34.06, 44.721, 61.111, 86.314, 125.07, 184.69, 276.4", \
          "19.932, 21.857, 24.807, 29.332, 36.276, 46.939, 63.325, 88.516, 127.26, 186.84, 278.51", \
          "22.97, 24.913, 27.885, 32.429, 39.388, 50.06, 66.444, 91.622, 130.33, 189.88, 281.48", \
          "27.174, 29.156, 32.169, 36.754, 43.747, 54.442, 70.833, 95.999, 134.68, 194.17, 285.69", \
          "32.946, 35.001, 38.096, 42.763, 49.829, 60.577, 76.995, 102.16, 140.8, 200.21, 291.63", \
          "40.787, 42.979, 46.23, 51.057, 58.269, 69.132, 85.623, 110.81, 149.42, 208.74, 300.01", \
          "51.292, 53.733, 57.272, 62.401, 69.898, 80.998, 97.654, 122.92, 161.52, 220.74, 311.83", \
          "58.938, 61.604, 65.406, 70.819, 78.59, 89.925, 106.75, 132.12, 170.74, 229.91, 320.86", \
          "67.865, 70.836, 75.003, 80.813, 88.976, 100.65, 117.75, 143.28, 181.96, 241.08, 331.89", \
          "83.007, 86.593, 91.506, 98.152, 107.16, 119.6, 137.31, 163.25, 202.12, 261.23, 351.84" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "9.1659, 10.957, 12.614, 15.15, 19.031, 24.98, 34.105, 48.118, 69.651, 102.75", \
          "10.919, 12.828, 14.573, 17.212, 21.207, 27.268, 36.497, 50.597, 72.197, 105.35", \
          "13.221, 15.346, 17.261, 20.118, 24.373, 30.717, 40.226, 54.581, 76.394, 109.71", \
          "16.585, 19.053, 21.256, 24.507, 29.271, 36.233, 46.43, 61.48, 83.932, 117.79", \
          "18.81, 21.499, 23.891, 27.406, 32.531, 39.961, 50.725, 66.405, 89.491, 123.92", \
          "21.51, 24.463, 27.077, 30.906, 36.461, 44.467, 55.966, 72.516, 96.544, 131.9", \
          "24.787, 28.06, 30.943, 35.144, 41.208, 49.899, 62.298, 79.976, 105.31, 142.05", \
          "28.76, 32.426, 35.637, 40.289, 46.963, 56.464, 69.931, 88.992, 116.03, 154.71", \
          "33.575, 37.714, 41.326, 46.533, 53.95, 64.425, 79.157, 99.861, 129, 170.21", \
          "39.449, 44.135, 48.221, 54.098, 62.425, 74.091, 90.347, 112.99, 144.63, 188.99", \
          "43.508, 48.536, 52.928, 59.248, 68.19, 80.674, 97.974, 121.94, 155.23, 201.71", \
          "48.146, 53.523, 58.235, 65.028, 74.642, 88.037, 106.52, 131.95, 167.09, 215.91", \
          "51.858, 57.483, 62.426, 69.567, 79.688, 93.786, 113.19, 139.78, 176.35, 226.97", \
          "55.984, 61.854, 67.029, 74.523, 85.171, 100.01, 120.41, 148.26, 186.39, 238.95" \
          );
        }
        cell_fall (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "10.418, 12.658, 14.744, 17.949, 22.875, 30.45, 42.098, 60.011, 87.558, 129.92", \
          "11.114, 13.432, 15.578, 18.865, 23.906, 31.643, 43.521, 61.753, 89.731, 132.65", \
          "11.928, 14.33, 16.522, 19.853, 24.937, 32.715, 44.643, 62.95, 91.06, 134.22", \
          "13.161, 15.801, 18.131, 21.6, 26.807, 34.691, 46.707, 65.094, 93.294, 136.58", \
          "13.907, 16.771, 19.242, 22.857, 28.203, 36.208, 48.323, 66.788, 95.053, 138.41", \
          "14.685, 17.865, 20.55, 24.399, 29.978, 38.194, 50.484, 69.089, 97.462, 140.91", \
          "15.425, 19.016, 22.001, 26.201, 32.151, 40.721, 53.321, 72.176, 100.74, 144.34", \
          "16.043, 20.125, 23.5, 28.187, 34.689, 43.824, 56.946, 76.242, 105.16, 149.02", \
          "16.453, 21.072, 24.91, 30.218, 37.482, 47.46, 61.416, 81.461, 110.99, 155.33", \
          "16.568, 21.727, 26.069, 32.103, 40.334, 51.476, 66.685, 87.938, 118.52, 163.71", \
          "16.462, 21.924, 26.563, 33.05, 41.924, 53.896, 70.065, 92.302, 123.8, 169.75", \
          "16.206, 21.951, 26.88, 33.825, 43.381, 56.281, 73.581, 97.046, 129.73, 176.71", \
          "15.92, 21.853, 26.979, 34.245, 44.298, 57.905, 76.111, 100.6, 134.32, 182.25", \
          "15.537, 21.646, 26.96, 34.54, 45.093, 59.437, 78.626, 104.28, 139.22, 188.28" \
          );
        }
        rise_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "13.432, 17.29, 20.885, 26.412, 34.912, 47.982, 68.083, 98.995, 146.53, 219.65", \
          "14.669, 18.541, 22.144, 27.679, 36.186, 49.263, 69.368, 100.28, 147.83, 220.94", \
          "16.74, 20.655, 24.285, 29.848, 38.38, 51.479, 71.602, 102.53, 150.08, 223.2", \
          "20.561, 24.618, 28.338, 33.996, 42.62, 55.799, 75.988, 106.97, 154.56, 227.7", \
          "23.472, 27.678, 31.497, 37.263, 45.996, 59.273, 79.544, 110.59, 158.22, 231.4", \
          "27.291, 31.731, 35.712, 41.661, 50.582, 64.037, 84.461, 115.63, 163.35, 236.6", \
          "32.252, 37.034, 41.265, 47.507, 56.743, 70.506, 91.204, 122.6, 170.5, 243.87", \
          "38.667, 43.913, 48.499, 55.181, 64.914, 79.188, 100.36, 132.16, 180.39, 254", \
          "46.986, 52.807, 57.862, 65.154, 75.619, 90.694, 112.66, 145.17, 193.98, 268.05", \
          "57.885, 64.36, 69.981, 78.051, 89.514, 105.76, 128.97, 162.66, 212.49, 287.38", \
          "65.846, 72.721, 78.703, 87.293, 99.46, 116.58, 140.77, 175.45, 226.19, 301.83", \
          "75.308, 82.581, 88.935, 98.077, 111.02, 129.15, 154.54, 190.48, 242.42, 319.09", \
          "83.118, 90.667, 97.286, 106.83, 120.37, 139.29, 165.66, 202.68, 255.68, 333.29", \
          "92.005, 99.821, 106.7, 116.65, 130.8, 150.58, 178.03, 216.29, 270.56, 349.34" \
          );
        }
        fall_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "12.634, 17.45, 21.938, 28.84, 39.455, 55.78, 80.887, 119.5, 178.88, 270.21", \
          "13.259, 18.075, 22.562, 29.465, 40.08, 56.405, 81.512, 120.12, 179.51, 270.83", \
          "14.355, 19.171, 23.659, 30.561, 41.176, 57.501, 82.608, 121.22, 180.6, 271.93", \
          "16.547, 21.363, 25.851, 32.753, 43.368, 59.693, 84.8, 123.41, 182.8, 274.12", \
          "18.363, 23.179, 27.667, 34.569, 45.184, 61.51, 86.617, 125.23, 184.61, 275.94", \
          "20.93, 25.746, 30.234, 37.137, 47.753, 64.078, 89.185, 127.8, 187.18, 278.51", \
          "24.559, 29.376, 33.865, 40.768, 51.384, 67.71, 92.817, 131.43, 190.81, 282.14", \
          "29.69, 34.509, 38.999, 45.903, 56.52, 72.846, 97.954, 136.57, 195.95, 287.28", \
          "36.943, 41.765, 46.257, 53.163, 63.781, 80.108, 105.22, 143.83, 203.21, 294.54", \
          "47.192, 52.022, 56.517, 63.427, 74.048, 90.377, 115.49, 154.1, 213.49, 304.81", \
          "55.051, 59.888, 64.387, 71.3, 81.924, 98.256, 123.37, 161.98, 221.37, 312.7", \
          "64.669, 69.517, 74.022, 80.94, 91.568, 107.9, 133.02, 171.64, 231.02, 322.35", \
          "72.771, 77.63, 82.14, 89.064, 99.696, 116.04, 141.15, 179.77, 239.16, 330.49", \
          "82.12, 86.993, 91.511, 98.441, 109.08, 125.42, 150.54, 189.17, 248.56, 339.89" \
          );
        }
      }
    }
  }

  cell (NAND3xp33_ASAP7_75t_SL) {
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
      capacitance : 0.45204;
      rise_capacitance : 0.43726;
      fall_capacitance : 0.46682;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42565;
      rise_capacitance : 0.42442;
      fall_capacitance : 0.42688;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44694;
      rise_capacitance : 0.45445;
      fall_capacitance : 0.43943;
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
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "5.7583, 7.3108, 8.7362, 10.906, 14.214, 19.266, 26.991, 38.82, 56.945, 84.726", \
          "7.0879, 8.7872, 10.316, 12.605, 16.038, 21.209, 29.041, 40.956, 59.147, 86.976", \
          "8.5961, 10.51, 12.206, 14.706, 18.387, 23.825, 31.918, 44.066, 62.449, 90.427", \
          "10.745, 12.983, 14.942, 17.794, 21.927, 27.909, 36.606, 49.366, 68.31, 96.762", \
          "12.126, 14.584, 16.717, 19.804, 24.248, 30.627, 39.803, 53.097, 72.583, 101.53", \
          "13.737, 16.473, 18.824, 22.199, 27.017, 33.882, 43.667, 57.683, 77.956, 107.68", \
          "15.574, 18.668, 21.297, 25.034, 30.314, 37.766, 48.295, 63.232, 84.577, 115.45", \
          "17.615, 21.16, 24.147, 28.348, 34.213, 42.388, 53.819, 69.882, 92.602, 125.04", \
          "19.829, 23.915, 27.348, 32.142, 38.758, 47.851, 60.393, 77.821, 102.23, 136.71", \
          "22.2, 26.895, 30.852, 36.373, 43.941, 54.214, 68.166, 87.273, 113.72, 150.71", \
          "23.667, 28.733, 33.024, 39.024, 47.244, 58.35, 73.308, 93.594, 121.45, 160.14", \
          "25.213, 30.648, 35.283, 41.79, 50.725, 62.774, 78.892, 100.54, 129.99, 170.6" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "6.5858, 8.5082, 10.279, 12.981, 17.109, 23.42, 33.082, 47.882, 70.565, 105.34", \
          "7.7406, 9.7882, 11.646, 14.448, 18.678, 25.088, 34.836, 49.706, 72.443, 107.25", \
          "9.0638, 11.301, 13.303, 16.285, 20.724, 27.356, 37.318, 52.379, 75.271, 110.2", \
          "10.935, 13.475, 15.716, 19.011, 23.844, 30.939, 41.408, 56.974, 80.325, 115.64", \
          "12.107, 14.863, 17.272, 20.786, 25.899, 33.343, 44.223, 60.238, 84.037, 119.76", \
          "13.428, 16.464, 19.089, 22.88, 28.346, 36.229, 47.644, 64.276, 88.735, 125.1", \
          "14.862, 18.26, 21.164, 25.316, 31.229, 39.664, 51.752, 69.189, 94.561, 131.88", \
          "16.343, 20.194, 23.458, 28.077, 34.572, 43.71, 56.642, 75.096, 101.67, 140.32", \
          "17.792, 22.176, 25.884, 31.097, 38.345, 48.396, 62.406, 82.134, 110.22, 150.64", \
          "19.129, 24.096, 28.316, 34.247, 42.445, 53.678, 69.087, 90.438, 120.42, 163.08", \
          "19.832, 25.149, 29.688, 36.084, 44.926, 56.989, 73.403, 95.917, 127.24, 171.47", \
          "20.467, 26.127, 30.99, 37.873, 47.411, 60.407, 77.981, 101.85, 134.73, 180.74" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "7.946, 11.305, 14.421, 19.2, 26.526, 37.76, 54.984, 81.396, 121.89, 183.99", \
          "9.273, 12.641, 15.763, 20.546, 27.876, 39.112, 56.339, 82.752, 123.25, 185.35", \
          "11.36, 14.759, 17.896, 22.693, 30.035, 41.281, 58.515, 84.933, 125.44, 187.54", \
          "15.373, 18.872, 22.063, 26.911, 34.296, 45.577, 62.837, 89.274, 129.79, 191.9", \
          "18.566, 22.172, 25.425, 30.332, 37.771, 49.096, 66.389, 92.851, 133.39, 195.51", \
          "22.926, 26.704, 30.06, 35.072, 42.607, 54.013, 71.371, 97.88, 138.45, 200.59", \
          "28.86, 32.896, 36.418, 41.604, 49.306, 60.858, 78.335, 104.93, 145.57, 207.76", \
          "36.933, 41.326, 45.094, 50.555, 58.534, 70.341, 88.033, 114.8, 155.56, 217.84", \
          "47.942, 52.793, 56.901, 62.765, 71.18, 83.41, 101.48, 128.55, 169.55, 232", \
          "63.038, 68.424, 72.964, 79.377, 88.427, 101.32, 120.01, 147.63, 189.05, 251.82", \
          "74.399, 80.119, 84.947, 91.746, 101.27, 114.69, 133.91, 162, 203.81, 266.88", \
          "88.152, 94.211, 99.344, 106.57, 116.65, 130.71, 150.6, 179.31, 221.66, 285.16" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "11.648, 15.88, 19.807, 25.829, 35.063, 49.222, 70.933, 104.22, 155.27, 233.55", \
          "12.807, 17.04, 20.968, 26.99, 36.223, 50.379, 72.086, 105.37, 156.41, 234.67", \
          "14.661, 18.9, 22.831, 28.854, 38.087, 52.242, 73.943, 107.22, 158.24, 236.47", \
          "18.318, 22.582, 26.526, 32.56, 41.799, 55.954, 77.648, 110.9, 161.9, 240.08", \
          "21.299, 25.596, 29.557, 35.606, 44.856, 59.016, 80.708, 113.95, 164.92, 243.07", \
          "25.447, 29.805, 33.8, 39.88, 49.154, 63.329, 85.023, 118.26, 169.19, 247.29", \
          "31.191, 35.66, 39.718, 45.857, 55.181, 69.39, 91.098, 124.32, 175.23, 253.25", \
          "39.103, 43.765, 47.937, 54.188, 63.609, 77.89, 99.639, 132.87, 183.73, 261.67", \
          "49.946, 54.927, 59.295, 65.747, 75.35, 89.776, 111.62, 144.88, 195.71, 273.53", \
          "64.743, 70.217, 74.907, 81.701, 91.631, 106.33, 128.37, 161.73, 212.55, 290.25", \
          "75.772, 81.633, 86.587, 93.673, 103.89, 118.85, 141.08, 174.56, 225.41, 303.03", \
          "88.984, 95.312, 100.6, 108.06, 118.67, 133.98, 156.5, 190.16, 241.07, 318.62" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "6.7361, 8.2685, 9.6806, 11.835, 15.123, 20.149, 27.838, 39.614, 57.658, 85.315", \
          "8.1627, 9.8108, 11.306, 13.559, 16.954, 22.085, 29.87, 41.726, 59.832, 87.535", \
          "9.8468, 11.673, 13.31, 15.743, 19.353, 24.72, 32.741, 44.812, 63.098, 90.944", \
          "12.34, 14.44, 16.302, 19.042, 23.051, 28.905, 37.473, 50.105, 68.917, 97.211", \
          "16.031, 18.537, 20.732, 23.925, 28.541, 35.186, 44.742, 58.527, 78.572, 108.07", \
          "18.478, 21.266, 23.689, 27.189, 32.208, 39.377, 49.608, 64.236, 85.271, 115.83", \
          "21.421, 24.559, 27.268, 31.153, 36.673, 44.481, 55.524, 71.181, 93.482, 125.51", \
          "24.963, 28.517, 31.576, 35.94, 42.088, 50.692, 62.728, 79.624, 103.48, 137.38", \
          "29.269, 33.288, 36.755, 41.694, 48.62, 58.223, 71.495, 89.904, 115.63, 151.85", \
          "32.249, 36.551, 40.274, 45.588, 53.035, 63.329, 77.467, 96.926, 123.92, 161.72", \
          "35.664, 40.248, 44.234, 49.94, 57.953, 69.016, 84.137, 104.8, 133.23, 172.78" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "7.5734, 9.4758, 11.237, 13.933, 18.061, 24.386, 34.078, 48.936, 71.714, 106.64", \
          "8.2446, 10.187, 11.973, 14.695, 18.849, 25.196, 34.906, 49.778, 72.566, 107.5", \
          "9.14, 11.175, 13.021, 15.808, 20.026, 26.43, 36.189, 51.098, 73.914, 108.87", \
          "10.439, 12.707, 14.713, 17.68, 22.083, 28.664, 38.575, 53.608, 76.518, 111.54", \
          "11.909, 14.661, 17.023, 20.419, 25.299, 32.367, 42.735, 58.16, 81.384, 116.64", \
          "12.525, 15.634, 18.274, 22.021, 27.319, 34.847, 45.676, 61.524, 85.104, 120.64", \
          "12.922, 16.462, 19.444, 23.642, 29.505, 37.689, 49.22, 65.752, 89.941, 125.98", \
          "12.984, 17.016, 20.398, 25.136, 31.705, 40.761, 53.293, 70.87, 96.05, 132.94", \
          "12.582, 17.165, 20.992, 26.341, 33.732, 43.863, 57.715, 76.782, 103.49, 141.79", \
          "12.073, 17.01, 21.117, 26.847, 34.76, 45.594, 60.356, 80.518, 108.41, 147.89", \
          "11.322, 16.639, 21.042, 27.169, 35.624, 47.202, 62.96, 84.375, 113.71, 154.67" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "10.12, 13.483, 16.604, 21.39, 28.728, 39.979, 57.231, 83.685, 124.25, 186.45", \
          "11.474, 14.842, 17.966, 22.754, 30.094, 41.347, 58.601, 85.055, 125.62, 187.82", \
          "13.626, 17.01, 20.143, 24.939, 32.287, 43.545, 60.803, 87.259, 127.82, 190.02", \
          "17.82, 21.26, 24.425, 29.253, 36.629, 47.911, 65.185, 91.654, 132.22, 194.42", \
          "25.856, 29.47, 32.742, 37.679, 45.156, 56.524, 73.866, 100.38, 140.98, 203.2", \
          "32.243, 36.035, 39.422, 44.481, 52.077, 63.55, 80.977, 107.56, 148.2, 210.44", \
          "40.97, 45.035, 48.606, 53.869, 61.67, 73.332, 90.917, 117.62, 158.35, 220.65", \
          "52.88, 57.329, 61.176, 66.761, 74.901, 86.889, 104.76, 131.69, 172.59, 235", \
          "69.154, 74.105, 78.337, 84.392, 93.061, 105.58, 123.95, 151.29, 192.51, 255.14", \
          "81.347, 86.639, 91.146, 97.554, 106.64, 119.61, 138.4, 166.12, 207.63, 270.48", \
          "96.047, 101.71, 106.52, 113.34, 122.93, 136.46, 155.81, 184.04, 225.97, 289.13" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "11.35, 15.571, 19.489, 25.496, 34.708, 48.833, 70.494, 103.71, 154.65, 232.76", \
          "12.435, 16.651, 20.563, 26.562, 35.762, 49.87, 71.505, 104.69, 155.58, 233.63", \
          "14.183, 18.39, 22.294, 28.281, 37.462, 51.541, 73.136, 106.26, 157.08, 235.04", \
          "17.672, 21.864, 25.753, 31.715, 40.859, 54.883, 76.397, 109.41, 160.08, 237.86", \
          "24.618, 28.789, 32.652, 38.571, 47.644, 61.559, 82.915, 115.71, 166.08, 243.49", \
          "30.343, 34.504, 38.351, 44.237, 53.254, 67.083, 88.31, 120.92, 171.05, 248.16", \
          "38.392, 42.553, 46.382, 52.229, 61.174, 74.884, 95.931, 128.29, 178.08, 254.76", \
          "49.687, 53.871, 57.688, 63.491, 72.344, 85.895, 106.7, 138.69, 188, 264.08", \
          "65.487, 69.747, 73.573, 79.338, 88.082, 101.42, 121.89, 153.39, 202.03, 277.26", \
          "77.48, 81.832, 85.683, 91.436, 100.11, 113.31, 133.52, 164.65, 212.78, 287.36", \
          "92.019, 96.518, 100.42, 106.18, 114.79, 127.82, 147.75, 178.43, 225.94, 299.73" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "7.5983, 9.1231, 12.681, 15.966, 20.989, 28.677, 40.452, 58.495, 86.153", \
          "9.0963, 10.717, 14.431, 17.811, 22.929, 30.705, 42.554, 60.657, 88.36", \
          "10.915, 12.69, 16.686, 20.258, 25.591, 33.585, 45.637, 63.911, 91.749", \
          "13.693, 15.701, 20.166, 24.097, 29.874, 38.375, 50.953, 69.726, 97.994", \
          "18.033, 20.366, 25.491, 29.953, 36.441, 45.848, 59.501, 79.439, 108.85", \
          "21.088, 23.636, 29.189, 33.989, 40.932, 50.943, 65.37, 86.236, 116.66", \
          "24.954, 27.771, 33.849, 39.054, 46.533, 57.253, 72.608, 94.644, 126.45", \
          "29.871, 33.012, 39.739, 45.444, 53.572, 65.128, 81.57, 105.01, 138.57", \
          "36.18, 39.695, 47.203, 53.525, 62.454, 75.025, 92.751, 117.84, 153.51", \
          "40.711, 44.462, 52.481, 59.221, 68.703, 81.975, 100.57, 126.76, 163.84", \
          "46.032, 50.022, 58.582, 65.78, 75.881, 89.947, 109.53, 136.94, 175.55" \
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "8.5742, 10.447, 14.84, 18.909, 25.142, 34.691, 49.323, 71.75, 106.13", \
          "8.8261, 10.731, 15.174, 19.274, 25.537, 35.114, 49.77, 72.216, 106.61", \
          "9.1211, 11.092, 15.64, 19.801, 26.127, 35.761, 50.466, 72.951, 107.38", \
          "9.4201, 11.546, 16.349, 20.666, 27.152, 36.935, 51.768, 74.356, 108.86", \
          "9.3545, 11.797, 17.157, 21.838, 28.715, 38.883, 54.061, 76.934, 111.66", \
          "8.9485, 11.629, 17.433, 22.422, 29.647, 40.175, 55.693, 78.861, 113.82", \
          "8.0992, 11.079, 17.455, 22.858, 30.57, 41.625, 57.666, 81.308, 116.66", \
          "6.6082, 9.9536, 17.041, 22.973, 31.329, 43.116, 59.924, 84.301, 120.3", \
          "4.2174, 8.0088, 15.961, 22.542, 31.709, 44.456, 62.325, 87.785, 124.8", \
          "2.2684, 6.3678, 14.91, 21.93, 31.65, 45.067, 63.705, 89.989, 127.82", \
          "-0.1932, 4.259, 13.465, 20.975, 31.309, 45.474, 64.992, 92.253, 131.09" \
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "12.314, 15.67, 23.56, 30.883, 42.111, 59.328, 85.728, 126.21, 188.28", \
          "13.709, 17.067, 24.959, 32.282, 43.509, 60.724, 87.119, 127.59, 189.65", \
          "15.939, 19.305, 27.204, 34.53, 45.758, 62.971, 89.361, 129.82, 191.87", \
          "20.328, 23.723, 31.657, 38.996, 50.233, 67.448, 93.832, 134.28, 196.29", \
          "28.866, 32.359, 40.419, 47.817, 59.1, 76.343, 102.73, 143.16, 205.12", \
          "35.74, 39.342, 47.549, 55.02, 66.365, 83.653, 110.06, 150.49, 212.41", \
          "45.22, 48.999, 57.459, 65.062, 76.526, 93.904, 120.37, 160.8, 222.69", \
          "58.256, 62.304, 71.175, 79.008, 90.686, 108.24, 134.82, 175.31, 237.18", \
          "76.164, 80.592, 90.089, 98.296, 110.34, 128.22, 155.04, 195.66, 257.55", \
          "89.609, 94.313, 104.29, 112.81, 125.17, 143.34, 170.39, 211.16, 273.09", \
          "105.83, 110.84, 121.39, 130.29, 143.07, 161.63, 189.01, 230, 292.02" \
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "10.385, 14.642, 24.652, 33.943, 48.19, 70.04, 103.55, 154.94, 233.77", \
          "11.452, 15.696, 25.677, 34.942, 49.153, 70.952, 104.39, 155.7, 234.42", \
          "13.172, 17.395, 27.33, 36.554, 50.706, 72.422, 105.75, 156.92, 235.47", \
          "16.612, 20.795, 30.636, 39.778, 53.812, 75.363, 108.47, 159.36, 237.57", \
          "23.493, 27.593, 37.248, 46.226, 60.024, 81.244, 113.91, 164.23, 241.78", \
          "29.193, 33.225, 42.725, 51.568, 65.17, 86.117, 118.41, 168.27, 245.27", \
          "37.255, 41.19, 50.472, 59.122, 72.448, 93.007, 124.79, 173.98, 250.19", \
          "48.655, 52.453, 61.427, 69.806, 82.74, 102.75, 133.8, 182.06, 257.16", \
          "64.778, 68.383, 76.92, 84.915, 97.295, 116.53, 146.54, 193.48, 267.02", \
          "77.149, 80.606, 88.808, 96.508, 108.46, 127.11, 156.32, 202.24, 274.58", \
          "92.301, 95.576, 103.37, 110.71, 122.14, 140.06, 168.29, 212.98, 283.84" \
          );
        }
      }
    }
  }

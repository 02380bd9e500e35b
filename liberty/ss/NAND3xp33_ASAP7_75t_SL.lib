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
      capacitance : 0.45239;
      rise_capacitance : 0.43805;
      fall_capacitance : 0.46672;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42604;
      rise_capacitance : 0.42488;
      fall_capacitance : 0.42719;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44624;
      rise_capacitance : 0.45482;
      fall_capacitance : 0.43765;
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
        cell_rise (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "6.3846, 7.9275, 11.505, 14.837, 19.848, 27.582, 39.367, 57.467, 85.272", \
          "7.6146, 9.274, 13.013, 16.43, 21.517, 29.316, 41.153, 59.29, 87.123", \
          "9.0662, 10.956, 15.043, 18.659, 23.935, 31.903, 43.878, 62.121, 90.031", \
          "10.982, 13.31, 18.141, 22.231, 27.998, 36.441, 48.832, 67.416, 95.587", \
          "12.095, 14.728, 20.118, 24.599, 30.802, 39.703, 52.524, 71.482, 99.955", \
          "13.322, 16.309, 22.374, 27.357, 34.154, 43.719, 57.208, 76.782, 105.77", \
          "14.711, 18.1, 24.941, 30.525, 38.073, 48.536, 62.999, 83.535, 113.39", \
          "16.372, 20.218, 27.931, 34.2, 42.641, 54.244, 70.037, 91.999, 123.24", \
          "18.431, 22.804, 31.475, 38.488, 47.915, 60.838, 78.292, 102.19, 135.46", \
          "21.135, 26.152, 35.919, 43.739, 54.226, 68.606, 88.005, 114.36, 150.47", \
          "23.123, 28.592, 39.088, 47.414, 58.544, 73.809, 94.426, 122.42, 160.54", \
          "25.505, 31.5, 42.814, 51.68, 63.476, 79.638, 101.5, 131.23, 171.61" \
          );
        }
        cell_fall (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.0439, 8.9671, 13.442, 17.62, 23.911, 33.626, 48.439, 71.192, 106.15", \
          "8.0854, 10.107, 14.714, 18.96, 25.31, 35.076, 49.927, 72.709, 107.69", \
          "9.3353, 11.56, 16.463, 20.87, 27.369, 37.265, 52.219, 75.079, 110.12", \
          "10.985, 13.619, 19.187, 24, 30.904, 41.176, 56.45, 79.563, 114.79", \
          "11.918, 14.848, 20.942, 26.107, 33.388, 44.038, 59.651, 83.049, 118.5", \
          "12.904, 16.183, 22.935, 28.57, 36.386, 47.606, 63.765, 87.643, 123.48", \
          "13.957, 17.634, 25.159, 31.381, 39.904, 51.932, 68.919, 93.574, 130.08", \
          "15.132, 19.259, 27.663, 34.575, 43.975, 57.076, 75.252, 101.11, 138.71", \
          "16.494, 21.129, 30.497, 38.172, 48.577, 62.981, 82.716, 110.29, 149.59", \
          "18.189, 23.428, 33.879, 42.386, 53.894, 69.795, 91.45, 121.31, 163.09", \
          "19.397, 25.051, 36.208, 45.23, 57.415, 74.246, 97.147, 128.6, 172.22", \
          "20.821, 26.951, 38.885, 48.453, 61.334, 79.119, 103.33, 136.52, 182.27" \
          );
        }
        rise_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.946, 11.31, 19.197, 26.591, 37.75, 55.008, 81.34, 121.81, 183.99", \
          "9.273, 12.647, 20.542, 27.941, 39.102, 56.362, 82.696, 123.16, 185.35", \
          "11.36, 14.765, 22.69, 30.1, 41.271, 58.538, 84.877, 125.35, 187.54", \
          "15.373, 18.877, 26.907, 34.362, 45.567, 62.86, 89.219, 129.7, 191.9", \
          "18.572, 22.183, 30.335, 37.843, 49.092, 66.419, 92.802, 133.3, 195.52", \
          "22.926, 26.71, 35.069, 42.674, 54.003, 71.394, 97.824, 138.36, 200.59", \
          "28.836, 32.877, 41.574, 49.346, 60.82, 78.329, 104.85, 145.45, 207.73", \
          "36.933, 41.333, 50.551, 58.604, 70.331, 88.057, 114.75, 155.47, 217.84", \
          "47.897, 52.753, 62.712, 71.201, 83.346, 101.45, 128.44, 169.4, 231.94", \
          "63.038, 68.432, 79.373, 88.505, 101.31, 120.04, 147.57, 188.96, 251.82", \
          "74.412, 80.14, 91.756, 101.37, 114.7, 133.95, 161.95, 203.74, 266.9", \
          "88.152, 94.22, 106.57, 116.73, 130.7, 150.62, 179.25, 221.57, 285.16" \
          );
        }
        fall_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "11.749, 15.992, 25.94, 35.27, 49.348, 71.122, 104.35, 155.4, 233.86", \
          "12.881, 17.124, 27.074, 36.404, 50.482, 72.257, 105.48, 156.54, 235", \
          "14.699, 18.946, 28.9, 38.231, 52.311, 74.086, 107.31, 158.37, 236.83", \
          "18.307, 22.569, 32.539, 41.876, 55.961, 77.74, 110.97, 162.03, 240.49", \
          "21.274, 25.557, 35.547, 44.893, 58.985, 80.769, 114, 165.06, 243.53", \
          "25.414, 29.737, 39.769, 49.132, 63.237, 85.032, 118.27, 169.34, 247.81", \
          "31.168, 35.571, 45.686, 55.083, 69.215, 91.03, 124.28, 175.36, 253.84", \
          "39.191, 43.757, 54.037, 63.504, 77.69, 99.546, 132.83, 183.93, 262.42", \
          "50.118, 55.005, 65.617, 75.221, 89.514, 111.45, 144.79, 195.93, 274.45", \
          "64.995, 70.531, 81.808, 91.689, 106.2, 128.3, 161.76, 212.98, 291.55", \
          "75.845, 82.029, 93.972, 104.13, 118.85, 141.12, 174.7, 226, 304.63", \
          "88.466, 95.619, 108.56, 119.13, 134.18, 156.69, 190.44, 241.87, 320.58" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.1756, 8.7049, 12.262, 15.581, 20.577, 28.29, 40.047, 58.105, 85.848", \
          "8.5108, 10.131, 13.82, 17.21, 22.272, 30.042, 41.845, 59.938, 87.705", \
          "10.166, 11.972, 15.951, 19.513, 24.741, 32.663, 44.593, 62.784, 90.625", \
          "12.521, 14.688, 19.295, 23.269, 28.932, 37.287, 49.602, 68.114, 96.204", \
          "15.727, 18.441, 24.097, 28.848, 35.426, 44.796, 58.128, 77.573, 106.45", \
          "17.811, 20.851, 27.161, 32.432, 39.673, 49.854, 64.079, 84.427, 114.13", \
          "20.441, 23.844, 30.875, 36.734, 44.757, 55.957, 71.398, 93.073, 124.08", \
          "23.839, 27.646, 35.452, 41.936, 50.812, 63.183, 80.128, 103.59, 136.51", \
          "28.43, 32.714, 41.375, 48.522, 58.3, 71.945, 90.632, 116.34, 151.91", \
          "31.856, 36.467, 45.681, 53.233, 63.548, 77.956, 97.724, 124.92, 162.34", \
          "35.99, 40.975, 50.798, 58.775, 69.635, 84.809, 105.67, 134.43, 173.93" \
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.7855, 9.6869, 14.13, 18.287, 24.55, 34.227, 48.983, 71.651, 106.48", \
          "8.3824, 10.33, 14.841, 19.035, 25.334, 35.042, 49.823, 72.511, 107.35", \
          "9.1607, 11.208, 15.868, 20.145, 26.522, 36.3, 51.139, 73.869, 108.74", \
          "10.258, 12.54, 17.57, 22.066, 28.657, 38.63, 53.63, 76.488, 111.46", \
          "11.469, 14.212, 20.036, 25.047, 32.173, 42.67, 58.131, 81.367, 116.63", \
          "11.982, 15.055, 21.488, 26.925, 34.525, 45.514, 61.438, 85.074, 120.65", \
          "12.347, 15.821, 23.023, 29.022, 37.278, 48.992, 65.635, 89.928, 126.06", \
          "12.494, 16.438, 24.551, 31.243, 40.343, 53.041, 70.726, 96.036, 133.07", \
          "12.355, 16.858, 26.046, 33.562, 43.698, 57.666, 76.789, 103.6, 142.07", \
          "12.111, 16.991, 26.889, 34.945, 45.764, 60.596, 80.743, 108.69, 148.31", \
          "11.726, 17.031, 27.712, 36.352, 47.909, 63.684, 84.982, 114.26, 155.29" \
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "10.3, 13.677, 21.593, 29.014, 40.211, 57.527, 83.949, 124.55, 186.94", \
          "11.577, 14.963, 22.888, 30.313, 41.514, 58.833, 85.256, 125.86, 188.25", \
          "13.628, 17.029, 24.972, 32.405, 43.612, 60.936, 87.363, 127.97, 190.37", \
          "17.691, 21.133, 29.122, 36.576, 47.799, 65.137, 91.574, 132.19, 194.59", \
          "25.668, 29.229, 37.353, 44.866, 56.137, 73.512, 99.977, 140.61, 203.02", \
          "32.1, 35.799, 44.074, 51.653, 62.979, 80.396, 106.89, 147.55, 209.98", \
          "41.037, 44.986, 53.539, 61.241, 72.667, 90.161, 116.71, 157.41, 219.86", \
          "53.153, 57.558, 66.621, 74.549, 86.157, 103.79, 130.45, 171.22, 233.73", \
          "69.567, 74.82, 84.84, 93.193, 105.15, 123.05, 149.91, 190.81, 253.42", \
          "81.5, 87.548, 98.472, 107.23, 119.51, 137.68, 164.72, 205.77, 268.47", \
          "95.365, 102.54, 114.76, 124.1, 136.87, 155.41, 182.73, 223.97, 286.81" \
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "11.186, 15.409, 25.314, 34.602, 48.62, 70.301, 103.39, 154.24, 232.38", \
          "12.256, 16.474, 26.367, 35.645, 49.648, 71.309, 104.37, 155.18, 233.29", \
          "13.983, 18.193, 28.067, 37.328, 51.306, 72.934, 105.95, 156.7, 234.75", \
          "17.436, 21.629, 31.465, 40.692, 54.623, 76.184, 109.11, 159.75, 237.66", \
          "24.343, 28.502, 38.262, 47.421, 61.257, 82.683, 115.43, 165.85, 243.49", \
          "30.041, 34.172, 43.869, 52.973, 66.73, 88.045, 120.64, 170.88, 248.3", \
          "38.157, 42.248, 51.855, 60.88, 74.525, 95.682, 128.07, 178.04, 255.15", \
          "49.553, 53.588, 63.07, 71.983, 85.47, 106.41, 138.5, 188.1, 264.77", \
          "65.784, 69.74, 79.042, 87.797, 101.06, 121.68, 153.36, 202.42, 278.48", \
          "78.216, 82.111, 91.277, 99.909, 113, 133.38, 164.74, 213.4, 288.97", \
          "93.411, 97.232, 106.23, 114.71, 127.59, 147.68, 178.64, 226.81, 301.8" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.9377, 9.4619, 13.013, 16.33, 21.323, 29.035, 40.791, 58.847, 86.588", \
          "9.3511, 10.953, 14.621, 18.004, 23.06, 30.827, 42.628, 60.719, 88.486", \
          "11.148, 12.908, 16.832, 20.372, 25.586, 33.501, 45.429, 63.621, 91.464", \
          "13.83, 15.891, 20.358, 24.268, 29.885, 38.214, 50.522, 69.039, 97.14", \
          "17.784, 20.289, 25.634, 30.215, 36.646, 45.911, 59.189, 78.627, 107.53", \
          "20.527, 23.291, 29.169, 34.185, 41.187, 51.172, 65.276, 85.577, 115.29", \
          "24.124, 27.172, 33.627, 39.126, 46.784, 57.651, 72.844, 94.383, 125.37", \
          "28.906, 32.267, 39.332, 45.334, 53.692, 65.543, 82.044, 105.2, 137.98", \
          "35.492, 39.216, 46.948, 53.475, 62.557, 75.455, 93.427, 118.55, 153.74", \
          "40.456, 44.426, 52.585, 59.43, 68.939, 82.453, 101.32, 127.71, 164.55", \
          "46.473, 50.726, 59.353, 66.53, 76.47, 90.594, 110.35, 138.05, 176.71" \
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "8.2951, 10.186, 14.612, 18.758, 25.009, 34.671, 49.408, 72.047, 106.83", \
          "8.5775, 10.493, 14.957, 19.126, 25.401, 35.085, 49.841, 72.496, 107.29", \
          "8.9275, 10.897, 15.447, 19.666, 25.991, 35.722, 50.517, 73.204, 108.02", \
          "9.3382, 11.445, 16.217, 20.571, 27.029, 36.887, 51.79, 74.563, 109.45", \
          "9.4536, 11.859, 17.147, 21.837, 28.647, 38.847, 54.053, 77.075, 112.15", \
          "9.1503, 11.786, 17.5, 22.486, 29.622, 40.157, 55.672, 78.959, 114.25", \
          "8.3839, 11.309, 17.586, 22.984, 30.595, 41.643, 57.654, 81.381, 117.03", \
          "6.9419, 10.209, 17.179, 23.11, 31.363, 43.144, 59.904, 84.333, 120.58", \
          "4.5144, 8.1823, 15.979, 22.569, 31.653, 44.431, 62.276, 87.788, 125.02", \
          "2.4982, 6.4284, 14.768, 21.797, 31.447, 44.932, 63.586, 89.948, 128", \
          "-0.069732, 4.1477, 13.077, 20.583, 30.856, 45.136, 64.729, 92.121, 131.2" \
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "12.435, 15.805, 23.709, 31.12, 42.305, 59.603, 85.999, 126.56, 188.89", \
          "13.767, 17.139, 25.043, 32.455, 43.64, 60.939, 87.334, 127.9, 190.23", \
          "15.911, 19.285, 27.192, 34.606, 45.792, 63.091, 89.487, 130.05, 192.38", \
          "20.175, 23.559, 31.479, 38.898, 50.089, 67.392, 93.791, 134.36, 196.69", \
          "28.611, 32.036, 40.005, 47.447, 58.657, 75.975, 102.39, 142.96, 205.3", \
          "35.479, 38.959, 46.993, 54.465, 65.7, 83.038, 109.46, 150.05, 212.4", \
          "45.117, 48.707, 56.872, 64.405, 75.691, 93.07, 119.52, 160.13, 222.49", \
          "58.366, 62.175, 70.601, 78.254, 89.64, 107.1, 133.61, 174.26, 236.66", \
          "76.661, 80.911, 89.862, 97.759, 109.35, 126.97, 153.6, 194.34, 256.79", \
          "90.219, 94.909, 104.38, 112.52, 124.31, 142.1, 168.85, 209.67, 272.18", \
          "106.25, 111.6, 121.86, 130.36, 142.46, 160.48, 187.41, 228.36, 290.97" \
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "10.576, 14.782, 24.658, 33.928, 47.925, 69.583, 102.64, 153.45, 231.54", \
          "11.638, 15.817, 25.65, 34.894, 48.864, 70.498, 103.54, 154.33, 232.41", \
          "13.351, 17.487, 27.25, 36.451, 50.38, 71.974, 104.98, 155.75, 233.8", \
          "16.777, 20.826, 30.45, 39.567, 53.411, 74.927, 107.86, 158.58, 236.6", \
          "23.629, 27.505, 36.85, 45.797, 59.473, 80.831, 113.63, 164.24, 242.18", \
          "29.282, 33.015, 42.13, 50.937, 64.474, 85.702, 118.39, 168.91, 246.79", \
          "37.333, 40.863, 49.65, 58.258, 71.596, 92.639, 125.17, 175.57, 253.35", \
          "48.638, 51.883, 60.21, 68.539, 81.598, 102.38, 134.7, 184.91, 262.56", \
          "64.74, 67.579, 75.25, 83.181, 95.844, 116.26, 148.26, 198.22, 275.68", \
          "77.074, 79.601, 86.77, 94.396, 106.75, 126.88, 158.64, 208.42, 285.74", \
          "92.148, 94.295, 100.85, 108.1, 120.09, 139.87, 171.34, 220.88, 298.02" \
          );
        }
      }
    }
  }

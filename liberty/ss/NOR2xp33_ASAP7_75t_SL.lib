  cell (NOR2xp33_ASAP7_75t_SL) {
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
      capacitance : 0.31476;
      rise_capacitance : 0.31271;
      fall_capacitance : 0.31682;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.31942;
      rise_capacitance : 0.32928;
      fall_capacitance : 0.30955;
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
        cell_rise (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.6646, 10.465, 13.046, 17.001, 23.115, 32.331, 46.575, 68.303, 101.69, 152.98", \
          "8.274, 11.145, 13.768, 17.765, 23.918, 33.166, 47.436, 69.183, 102.58, 153.89", \
          "9.0322, 12.058, 14.775, 18.868, 25.112, 34.438, 48.771, 70.564, 104, 155.33", \
          "10.02, 13.401, 16.35, 20.696, 27.19, 36.738, 51.258, 73.197, 106.74, 158.14", \
          "10.519, 14.191, 17.344, 21.922, 28.66, 38.437, 53.159, 75.26, 108.92, 160.42", \
          "10.942, 14.992, 18.42, 23.326, 30.428, 40.564, 55.618, 77.998, 111.88, 163.54", \
          "11.217, 15.729, 19.508, 24.852, 32.465, 43.136, 58.714, 81.557, 115.82, 167.77", \
          "11.264, 16.326, 20.533, 26.429, 34.72, 46.147, 62.517, 86.105, 121.02, 173.49", \
          "10.997, 16.692, 21.392, 27.937, 37.059, 49.468, 66.942, 91.65, 127.6, 180.96", \
          "10.312, 16.751, 22.018, 29.308, 39.404, 53.02, 71.95, 98.25, 135.8, 190.61", \
          "8.8116, 16.313, 22.355, 30.635, 42.012, 57.26, 78.276, 107.06, 147.34, 204.86" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.4407, 9.857, 12.077, 15.472, 20.715, 28.611, 40.812, 59.42, 88.006, 131.93", \
          "8.8552, 11.404, 13.702, 17.176, 22.492, 30.45, 42.699, 61.343, 89.955, 133.9", \
          "10.613, 13.434, 15.908, 19.571, 25.072, 33.193, 45.579, 64.327, 93.017, 137.02", \
          "13.129, 16.488, 19.344, 23.453, 29.433, 38.016, 50.818, 69.908, 98.863, 143.06", \
          "14.722, 18.46, 21.605, 26.074, 32.477, 41.499, 54.73, 74.196, 103.46, 147.89", \
          "16.606, 20.78, 24.272, 29.197, 36.166, 45.82, 59.71, 79.791, 109.58, 154.43", \
          "18.897, 23.555, 27.439, 32.899, 40.57, 51.067, 65.905, 86.939, 117.6, 163.18", \
          "21.815, 27.002, 31.315, 37.369, 45.858, 57.403, 73.519, 95.946, 127.99, 174.8", \
          "25.612, 31.377, 36.141, 42.82, 52.189, 64.924, 82.605, 106.89, 140.94, 189.7", \
          "30.767, 37.197, 42.451, 49.786, 60.071, 74.087, 93.562, 120.18, 156.97, 208.64", \
          "39.282, 46.667, 52.572, 60.722, 72.097, 87.626, 109.32, 139.05, 179.92, 236.35" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "11.596, 17.934, 23.795, 32.798, 46.736, 67.771, 100.3, 149.94, 226.23, 343.46", \
          "12.616, 18.954, 24.816, 33.819, 47.757, 68.791, 101.32, 150.96, 227.25, 344.48", \
          "14.262, 20.601, 26.462, 35.465, 49.403, 70.438, 102.97, 152.61, 228.89, 346.12", \
          "17.555, 23.893, 29.755, 38.757, 52.696, 73.73, 106.26, 155.9, 232.19, 349.42", \
          "20.288, 26.626, 32.488, 41.49, 55.429, 76.463, 109, 158.64, 234.92, 352.15", \
          "24.14, 30.478, 36.34, 45.342, 59.281, 80.315, 112.85, 162.49, 238.77, 356", \
          "29.573, 35.911, 41.772, 50.775, 64.714, 85.748, 118.28, 167.92, 244.2, 361.43", \
          "37.31, 43.648, 49.51, 58.512, 72.451, 93.485, 126.02, 175.66, 251.94, 369.17", \
          "48.175, 54.514, 60.375, 69.378, 83.316, 104.35, 136.88, 186.52, 262.81, 380.04", \
          "63.65, 69.988, 75.85, 84.853, 98.791, 119.83, 152.36, 202, 278.28, 395.51", \
          "89.99, 96.329, 102.19, 111.19, 125.13, 146.17, 178.7, 228.34, 304.62, 421.85" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "10.586, 15.528, 20.097, 27.116, 37.983, 54.381, 79.744, 118.44, 177.91, 269.31", \
          "11.836, 16.779, 21.35, 28.369, 39.237, 55.635, 80.998, 119.7, 179.17, 270.56", \
          "13.843, 18.792, 23.366, 30.387, 41.257, 57.657, 83.021, 121.72, 181.19, 272.59", \
          "17.821, 22.794, 27.379, 34.41, 45.287, 61.693, 87.061, 125.77, 185.24, 276.63", \
          "21.087, 26.092, 30.691, 37.736, 48.623, 65.037, 90.41, 129.12, 188.59, 279.99", \
          "25.634, 30.703, 35.332, 42.402, 53.31, 69.739, 95.125, 133.84, 193.32, 284.72", \
          "31.937, 37.133, 41.822, 48.943, 59.892, 76.352, 101.76, 140.49, 199.98, 291.39", \
          "40.69, 46.141, 50.95, 58.174, 69.207, 85.728, 111.18, 149.94, 209.46, 300.88", \
          "52.538, 58.496, 63.544, 70.973, 82.17, 98.813, 124.35, 163.18, 222.73, 314.19", \
          "68.519, 75.498, 81.026, 88.868, 100.4, 117.29, 143.01, 181.96, 241.6, 333.11", \
          "93.304, 102.83, 109.55, 118.43, 130.78, 148.29, 174.46, 213.72, 273.57, 365.22" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.2592, 10.103, 12.715, 16.712, 22.885, 32.185, 46.555, 68.471, 102.14, 153.88", \
          "8.3183, 11.299, 13.988, 18.06, 24.299, 33.652, 48.064, 70.011, 103.7, 155.46", \
          "9.5867, 12.85, 15.712, 19.96, 26.364, 35.857, 50.382, 72.413, 106.17, 157.96", \
          "11.256, 15.097, 18.347, 23.026, 29.87, 39.764, 54.633, 76.936, 110.89, 162.84", \
          "12.197, 16.461, 20.017, 25.061, 32.307, 42.596, 57.829, 80.435, 114.63, 166.75", \
          "13.191, 17.959, 21.897, 27.418, 35.225, 46.101, 61.911, 85.026, 119.64, 172.08", \
          "14.25, 19.595, 23.983, 30.089, 38.622, 50.317, 66.988, 90.917, 126.24, 179.25", \
          "15.428, 21.43, 26.327, 33.113, 42.534, 55.296, 73.183, 98.352, 134.83, 188.82", \
          "16.792, 23.536, 28.994, 36.526, 46.946, 60.982, 80.437, 107.34, 145.57, 201.16", \
          "18.487, 26.113, 32.201, 40.548, 52.059, 67.536, 88.885, 118.08, 158.83, 216.91", \
          "19.695, 27.925, 34.425, 43.283, 55.46, 71.824, 94.388, 125.14, 167.74, 227.78", \
          "21.117, 30.041, 36.996, 46.398, 59.265, 76.535, 100.36, 132.81, 177.52, 239.92" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "6.7607, 9.2118, 11.458, 14.89, 20.184, 28.157, 40.472, 59.252, 88.102, 132.43", \
          "8.0796, 10.695, 13.036, 16.56, 21.938, 29.979, 42.347, 61.166, 90.044, 134.39", \
          "9.6459, 12.595, 15.143, 18.884, 24.471, 32.69, 45.206, 64.136, 93.095, 137.5", \
          "11.733, 15.33, 18.327, 22.58, 28.705, 37.43, 50.392, 69.682, 98.916, 143.52", \
          "12.958, 17.011, 20.347, 25.016, 31.616, 40.825, 54.248, 73.935, 103.49, 148.34", \
          "14.319, 18.901, 22.647, 27.843, 35.083, 44.993, 59.13, 79.47, 109.57, 154.86", \
          "15.874, 21.05, 25.264, 31.084, 39.126, 49.977, 65.15, 86.508, 117.53, 163.57", \
          "17.749, 23.59, 28.323, 34.845, 43.83, 55.863, 72.446, 95.31, 127.79, 175.11", \
          "20.086, 26.677, 31.97, 39.242, 49.256, 62.648, 80.978, 105.88, 140.51, 189.87", \
          "23.17, 30.652, 36.571, 44.649, 55.754, 70.627, 90.988, 118.46, 156.07, 208.52", \
          "25.443, 33.54, 39.866, 48.445, 60.206, 75.968, 97.592, 126.76, 166.49, 221.3", \
          "28.169, 36.972, 43.751, 52.863, 65.295, 81.953, 104.86, 135.83, 177.92, 235.52" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "11.612, 17.999, 23.904, 32.974, 47.017, 68.208, 100.98, 150.99, 227.85, 345.95", \
          "12.763, 19.152, 25.059, 34.13, 48.174, 69.366, 102.14, 152.15, 229.01, 347.11", \
          "14.601, 21.002, 26.914, 35.99, 50.037, 71.231, 104.01, 154.02, 230.87, 348.98", \
          "18.216, 24.662, 30.595, 39.687, 53.747, 74.95, 107.73, 157.75, 234.61, 352.72", \
          "21.158, 27.662, 33.62, 42.734, 56.811, 78.027, 110.82, 160.84, 237.71, 355.82", \
          "25.22, 31.832, 37.84, 46.996, 61.107, 82.348, 115.16, 165.2, 242.07, 360.18", \
          "30.788, 37.603, 43.706, 52.944, 67.121, 88.41, 121.26, 171.32, 248.2, 366.33", \
          "38.427, 45.616, 51.898, 61.293, 75.597, 96.982, 129.9, 180.01, 256.93, 375.08", \
          "48.645, 56.489, 63.098, 72.784, 87.329, 108.9, 141.95, 192.15, 269.14, 387.33", \
          "62.337, 71.297, 78.49, 88.711, 103.71, 125.63, 158.95, 209.34, 286.46, 404.74", \
          "72.255, 82.165, 89.876, 100.59, 116.01, 138.27, 171.84, 222.41, 299.66, 418.03", \
          "83.826, 94.959, 103.37, 114.75, 130.77, 153.51, 187.45, 238.29, 315.73, 434.23" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.9796, 12.916, 17.481, 24.491, 35.345, 51.723, 77.055, 115.71, 175.11, 266.39", \
          "9.2292, 14.175, 18.743, 25.756, 36.612, 52.991, 78.324, 116.98, 176.38, 267.66", \
          "11.207, 16.18, 20.76, 27.783, 38.646, 55.031, 80.367, 119.02, 178.42, 269.71", \
          "15.035, 20.11, 24.734, 31.792, 42.683, 59.088, 84.439, 123.1, 182.51, 273.8", \
          "18.103, 23.296, 27.973, 35.077, 46.003, 62.434, 87.804, 126.48, 185.9, 277.19", \
          "22.284, 27.683, 32.457, 39.644, 50.638, 67.119, 92.525, 131.23, 190.66, 281.97", \
          "27.947, 33.686, 38.63, 45.969, 57.088, 73.664, 99.14, 137.89, 197.36, 288.69", \
          "35.65, 41.925, 47.158, 54.764, 66.113, 82.868, 108.48, 147.33, 206.86, 298.23", \
          "45.948, 53.003, 58.69, 66.743, 78.492, 95.571, 121.43, 160.47, 220.13, 311.59", \
          "59.922, 68.041, 74.41, 83.176, 95.603, 113.26, 139.58, 178.96, 238.88, 330.51", \
          "70.261, 79.125, 86.011, 95.349, 108.35, 126.51, 153.26, 192.97, 253.12, 344.93", \
          "82.61, 92.294, 99.785, 109.82, 123.56, 142.4, 169.74, 209.9, 270.4, 362.46" \
          );
        }
      }
    }
  }

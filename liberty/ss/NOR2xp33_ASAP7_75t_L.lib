  cell (NOR2xp33_ASAP7_75t_L) {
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
      capacitance : 0.30161;
      rise_capacitance : 0.29885;
      fall_capacitance : 0.30438;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30316;
      rise_capacitance : 0.31051;
      fall_capacitance : 0.29582;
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
        cell_rise (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "9.2148, 10.563, 12.629, 15.801, 20.674, 28.162, 39.675, 57.378, 84.602, 126.47, 190.86", \
          "10.232, 11.618, 13.72, 16.923, 21.821, 29.328, 40.855, 58.568, 85.799, 127.67, 192.06", \
          "11.443, 12.932, 15.14, 18.439, 23.419, 30.991, 42.565, 60.312, 87.567, 129.45, 193.86", \
          "13.057, 14.804, 17.295, 20.88, 26.12, 33.911, 45.657, 63.531, 90.875, 132.82, 197.27", \
          "13.956, 15.913, 18.658, 22.52, 28.033, 36.069, 48.016, 66.044, 93.502, 135.53, 200.03", \
          "14.846, 17.069, 20.156, 24.42, 30.358, 38.8, 51.098, 69.408, 97.078, 139.26, 203.86", \
          "15.662, 18.193, 21.704, 26.507, 33.062, 42.138, 55.023, 73.828, 101.89, 144.35, 209.16", \
          "16.346, 19.202, 23.196, 28.66, 36.043, 46.043, 59.853, 79.491, 108.23, 151.23, 216.42", \
          "16.848, 20.023, 24.518, 30.727, 39.127, 50.376, 65.547, 86.51, 116.42, 160.35, 226.25", \
          "17.131, 20.596, 25.574, 32.555, 42.1, 54.892, 71.919, 94.856, 126.64, 172.18, 239.36", \
          "17.182, 20.798, 26.038, 33.458, 43.697, 57.496, 75.83, 100.27, 133.57, 180.5, 248.83", \
          "17.14, 20.892, 26.373, 34.209, 45.138, 59.989, 79.77, 105.97, 141.17, 189.91, 259.8", \
          "17.049, 20.888, 26.525, 34.641, 46.046, 61.655, 82.53, 110.13, 146.92, 197.25, 268.55", \
          "16.903, 20.821, 26.603, 34.981, 46.846, 63.211, 85.219, 114.34, 152.92, 205.1, 278.13" \
          );
        }
        cell_fall (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "8.4144, 9.521, 11.211, 13.794, 17.746, 23.8, 33.088, 47.353, 69.276, 102.98, 154.8", \
          "10.161, 11.347, 13.135, 15.829, 19.895, 26.058, 35.441, 49.783, 71.763, 105.51, 157.36", \
          "12.485, 13.818, 15.8, 18.732, 23.07, 29.515, 39.165, 53.737, 75.903, 109.79, 161.74", \
          "15.902, 17.475, 19.789, 23.163, 28.056, 35.145, 45.478, 60.709, 83.453, 117.81, 170.12", \
          "18.165, 19.893, 22.427, 26.105, 31.4, 38.995, 49.915, 65.766, 89.105, 123.98, 176.71", \
          "20.913, 22.826, 25.621, 29.659, 35.442, 43.672, 55.373, 72.111, 96.363, 132.09, 185.54", \
          "24.259, 26.393, 29.499, 33.966, 40.326, 49.322, 62.005, 79.928, 105.49, 142.54, 197.19", \
          "28.339, 30.741, 34.222, 39.201, 46.249, 56.152, 70.017, 89.432, 116.77, 155.73, 212.26", \
          "33.339, 36.054, 39.982, 45.579, 53.452, 64.435, 79.701, 100.92, 130.49, 172.06, 231.37", \
          "39.53, 42.597, 47.04, 53.364, 62.228, 74.511, 91.446, 114.8, 147.09, 191.99, 255.11", \
          "43.868, 47.15, 51.916, 58.713, 68.236, 81.397, 99.46, 124.24, 158.35, 205.54, 271.4", \
          "48.877, 52.376, 57.475, 64.767, 75.001, 89.131, 108.45, 134.83, 170.94, 220.67, 289.65", \
          "52.921, 56.572, 61.908, 69.562, 80.326, 95.197, 115.5, 143.11, 180.78, 232.47, 303.9", \
          "57.448, 61.248, 66.818, 74.836, 86.148, 101.8, 123.14, 152.09, 191.43, 245.23, 319.3" \
          );
        }
        rise_transition (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "13.158, 16.079, 20.57, 27.477, 38.1, 54.436, 79.56, 118.2, 177.62, 269.01, 409.56", \
          "13.976, 16.898, 21.39, 28.298, 38.92, 55.255, 80.376, 119.01, 178.43, 269.8, 410.34", \
          "15.392, 18.32, 22.817, 29.729, 40.353, 56.688, 81.805, 120.43, 179.84, 271.19, 411.7", \
          "18.159, 21.109, 25.629, 32.559, 43.196, 59.536, 84.652, 123.27, 182.65, 273.97, 414.42", \
          "20.39, 23.369, 27.917, 34.871, 45.527, 61.88, 86.999, 125.61, 184.97, 276.27, 416.68", \
          "23.457, 26.49, 31.092, 38.095, 48.79, 65.169, 90.301, 128.91, 188.25, 279.51, 419.86", \
          "27.636, 30.767, 35.469, 42.566, 53.338, 69.773, 94.936, 133.55, 192.88, 284.09, 424.35", \
          "33.266, 36.568, 41.452, 48.721, 59.642, 76.19, 101.43, 140.07, 199.39, 290.54, 430.7", \
          "40.764, 44.35, 49.545, 57.123, 68.319, 85.087, 110.48, 149.2, 208.53, 299.62, 439.64", \
          "50.631, 54.662, 60.364, 68.469, 80.157, 97.336, 123.03, 161.95, 221.34, 312.38, 452.23", \
          "57.746, 62.13, 68.249, 76.804, 88.929, 106.49, 132.48, 171.59, 231.08, 322.11, 461.85", \
          "66.04, 70.851, 77.493, 86.631, 99.344, 117.43, 143.85, 183.25, 242.9, 333.96, 473.58", \
          "72.742, 77.903, 84.985, 94.629, 107.87, 126.45, 153.26, 192.96, 252.78, 343.88, 483.43", \
          "80.212, 85.761, 93.343, 103.58, 117.44, 136.62, 163.95, 204.03, 264.08, 355.27, 494.76" \
          );
        }
        fall_transition (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "11.521, 13.709, 17.072, 22.244, 30.198, 42.429, 61.238, 90.165, 134.65, 203.07, 308.29", \
          "12.619, 14.812, 18.182, 23.36, 31.318, 43.553, 62.365, 91.294, 135.78, 204.2, 309.42", \
          "14.482, 16.695, 20.085, 25.283, 33.258, 45.507, 64.329, 93.266, 137.76, 206.18, 311.4", \
          "17.999, 20.279, 23.741, 29.009, 37.048, 49.349, 68.212, 97.179, 141.69, 210.13, 315.36", \
          "20.735, 23.089, 26.635, 31.986, 40.102, 52.469, 71.384, 100.39, 144.93, 213.39, 318.63", \
          "24.38, 26.859, 30.545, 36.044, 44.3, 56.789, 75.802, 104.88, 149.48, 217.97, 323.24", \
          "29.181, 31.854, 35.77, 41.517, 50.018, 62.727, 81.922, 111.14, 155.84, 224.41, 329.73", \
          "35.446, 38.401, 42.666, 48.81, 57.721, 70.815, 90.341, 119.83, 164.72, 233.43, 338.85", \
          "43.587, 46.922, 51.68, 58.417, 67.976, 81.712, 101.82, 131.78, 177.05, 246.03, 351.64", \
          "54.194, 57.999, 63.398, 70.953, 81.469, 96.219, 117.29, 148.1, 194.04, 263.53, 369.51", \
          "61.878, 65.988, 71.822, 79.961, 91.2, 106.76, 128.65, 160.19, 206.75, 276.72, 383.05", \
          "70.941, 75.368, 81.67, 90.462, 102.54, 119.09, 142.02, 174.56, 221.97, 292.61, 399.45", \
          "78.371, 83.027, 89.674, 98.963, 111.71, 129.08, 152.9, 186.32, 234.51, 305.79, 413.11", \
          "86.779, 91.663, 98.66, 108.47, 121.94, 140.21, 165.07, 199.54, 248.69, 320.77, 428.72" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "8.3772, 9.7517, 11.849, 15.053, 19.954, 27.463, 38.986, 56.686, 83.891, 125.72, 190.04", \
          "9.7443, 11.212, 13.422, 16.75, 21.778, 29.404, 41.027, 58.806, 86.07, 127.94, 192.29", \
          "11.443, 13.07, 15.488, 19.071, 24.385, 32.306, 44.204, 62.218, 89.669, 131.68, 196.13", \
          "13.763, 15.634, 18.39, 22.42, 28.294, 36.864, 49.448, 68.122, 96.151, 138.63, 203.43", \
          "15.196, 17.228, 20.205, 24.535, 30.804, 39.87, 53.032, 72.317, 100.93, 143.92, 209.13", \
          "16.821, 19.051, 22.296, 26.986, 33.731, 43.412, 57.33, 77.478, 106.98, 150.8, 216.73", \
          "18.617, 21.096, 24.676, 29.804, 37.12, 47.54, 62.399, 83.684, 114.46, 159.56, 226.65", \
          "20.519, 23.313, 27.317, 32.996, 41.011, 52.319, 68.309, 91.014, 123.48, 170.42, 239.33", \
          "22.419, 25.6, 30.135, 36.512, 45.408, 57.806, 75.155, 99.57, 134.15, 183.58, 255.14", \
          "24.175, 27.805, 32.979, 40.222, 50.233, 64.005, 83.02, 109.49, 146.64, 199.21, 274.39", \
          "25.072, 28.984, 34.572, 42.398, 53.182, 67.922, 88.105, 115.98, 154.85, 209.57, 287.34", \
          "25.835, 30.036, 36.058, 44.512, 56.156, 72, 93.524, 122.99, 163.8, 220.91, 301.61", \
          "26.28, 30.684, 37.02, 45.941, 58.244, 74.955, 97.549, 128.29, 170.6, 229.57, 312.57", \
          "26.633, 31.238, 37.888, 47.287, 60.281, 77.927, 101.7, 133.84, 177.81, 238.78, 324.26" \
          );
        }
        cell_fall (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "8.2838, 9.4081, 11.124, 13.749, 17.772, 23.948, 33.437, 48.023, 70.452, 104.94, 157.98", \
          "9.7469, 10.947, 12.739, 15.433, 19.514, 25.735, 35.257, 49.868, 72.312, 106.81, 159.86", \
          "11.786, 13.174, 15.169, 18.061, 22.319, 28.685, 38.32, 53.012, 75.515, 110.06, 163.13", \
          "14.714, 16.503, 18.975, 22.386, 27.157, 33.984, 43.997, 58.982, 81.699, 116.39, 169.57", \
          "16.523, 18.599, 21.447, 25.309, 30.568, 37.871, 48.306, 63.633, 86.611, 121.49, 174.8", \
          "18.593, 20.997, 24.304, 28.761, 34.717, 42.753, 53.882, 69.806, 93.257, 128.49, 182.06", \
          "21, 23.749, 27.57, 32.746, 39.619, 48.707, 60.913, 77.827, 102.11, 137.99, 192.03", \
          "23.896, 26.978, 31.328, 37.299, 45.28, 55.76, 69.523, 87.989, 113.66, 150.69, 205.6", \
          "27.527, 30.909, 35.762, 42.544, 51.75, 63.917, 79.76, 100.5, 128.38, 167.34, 223.81", \
          "32.262, 35.9, 41.2, 48.747, 59.199, 73.242, 91.633, 115.45, 146.6, 188.67, 247.81", \
          "35.747, 39.513, 45.042, 52.998, 64.149, 79.319, 99.359, 125.32, 158.96, 203.55, 264.98", \
          "39.925, 43.802, 49.536, 57.863, 69.676, 85.955, 107.71, 136.05, 172.59, 220.3, 284.72", \
          "43.4, 47.348, 53.211, 61.779, 74.03, 91.072, 114.06, 144.18, 183.03, 233.35, 300.38", \
          "47.379, 51.389, 57.37, 66.159, 78.821, 96.597, 120.8, 152.77, 194.1, 247.37, 317.46" \
          );
        }
        rise_transition (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "13.299, 16.218, 20.707, 27.609, 38.224, 54.546, 79.649, 118.25, 177.62, 268.93, 409.36", \
          "14.36, 17.286, 21.783, 28.691, 39.311, 55.637, 80.741, 119.35, 178.72, 270.02, 410.44", \
          "16.147, 19.099, 23.621, 30.552, 41.191, 57.531, 82.645, 121.26, 180.63, 271.93, 412.34", \
          "19.482, 22.519, 27.129, 34.144, 44.853, 61.25, 86.404, 125.04, 184.42, 275.73, 416.13", \
          "22.043, 25.175, 29.885, 36.998, 47.795, 64.262, 89.47, 128.14, 187.55, 278.86, 419.25", \
          "25.418, 28.702, 33.583, 40.869, 51.824, 68.424, 93.734, 132.48, 191.93, 283.26, 423.66", \
          "29.804, 33.325, 38.479, 46.053, 57.285, 74.127, 99.63, 138.52, 198.06, 289.45, 429.86", \
          "35.451, 39.307, 44.871, 52.902, 64.596, 81.861, 107.72, 146.87, 206.61, 298.11, 438.58", \
          "42.69, 46.988, 53.122, 61.829, 74.25, 92.221, 118.7, 158.35, 218.44, 310.19, 450.78", \
          "52.013, 56.844, 63.705, 73.335, 86.825, 105.91, 133.42, 173.95, 234.72, 326.94, 467.82", \
          "58.719, 63.888, 71.236, 81.519, 95.81, 115.78, 144.17, 185.48, 246.88, 339.54, 480.72", \
          "66.595, 72.112, 79.976, 90.983, 106.21, 127.26, 156.77, 199.12, 261.38, 354.7, 496.31", \
          "73.034, 78.799, 87.04, 98.594, 114.55, 136.49, 166.97, 210.25, 273.31, 367.26, 509.3", \
          "80.307, 86.316, 94.938, 107.06, 123.8, 146.73, 178.32, 222.71, 286.77, 381.51, 524.11" \
          );
        }
        fall_transition (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "9.0422, 11.231, 14.595, 19.768, 27.722, 39.955, 58.766, 87.695, 132.19, 200.61, 305.84", \
          "10.121, 12.318, 15.692, 20.872, 28.832, 41.069, 59.883, 88.815, 133.31, 201.73, 306.96", \
          "11.935, 14.163, 17.565, 22.771, 30.752, 43.005, 61.831, 90.771, 135.27, 203.7, 308.93", \
          "15.312, 17.639, 21.141, 26.438, 34.495, 46.808, 65.678, 94.65, 139.17, 207.61, 312.86", \
          "17.905, 20.339, 23.952, 29.355, 37.505, 49.892, 68.819, 97.831, 142.38, 210.84, 316.1", \
          "21.325, 23.929, 27.728, 33.315, 41.632, 54.157, 73.191, 102.28, 146.89, 215.39, 320.67", \
          "25.79, 28.65, 32.74, 38.632, 47.236, 60.01, 79.243, 108.48, 153.2, 221.77, 327.11", \
          "31.583, 34.795, 39.315, 45.681, 54.76, 67.966, 87.558, 117.08, 162, 230.72, 336.15", \
          "39.101, 42.763, 47.865, 54.92, 64.738, 78.657, 98.876, 128.9, 174.2, 243.2, 348.83", \
          "48.935, 53.122, 58.948, 66.928, 77.816, 92.849, 114.11, 145.02, 191.03, 260.55, 366.55", \
          "56.101, 60.614, 66.915, 75.539, 87.222, 103.13, 125.27, 156.96, 203.61, 273.62, 379.97", \
          "64.599, 69.443, 76.241, 85.571, 98.169, 115.15, 138.4, 171.13, 218.65, 289.36, 396.23", \
          "71.601, 76.676, 83.834, 93.692, 107.01, 124.86, 149.06, 182.72, 231.05, 302.41, 409.77", \
          "79.557, 84.857, 92.374, 102.78, 116.86, 135.68, 160.97, 195.74, 245.07, 317.24, 425.24" \
          );
        }
      }
    }
  }

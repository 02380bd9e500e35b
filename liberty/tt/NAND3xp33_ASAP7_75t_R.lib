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
      capacitance : 0.43758;
      rise_capacitance : 0.42755;
      fall_capacitance : 0.44760;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40583;
      rise_capacitance : 0.39828;
      fall_capacitance : 0.41338;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42543;
      rise_capacitance : 0.42278;
      fall_capacitance : 0.42808;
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
          "5.79, 7.2426, 8.5712, 10.589, 13.661, 18.348, 25.516, 36.498, 53.34, 79.185", \
          "7.8308, 9.5042, 10.989, 13.186, 16.447, 21.316, 28.645, 39.758, 56.7, 82.618", \
          "10.098, 12.079, 13.804, 16.305, 19.925, 25.183, 32.894, 44.351, 61.578, 87.716", \
          "13.411, 15.858, 17.959, 20.964, 25.229, 31.268, 39.851, 52.195, 70.243, 97.077", \
          "15.584, 18.353, 20.708, 24.051, 28.759, 35.363, 44.631, 57.743, 76.575, 104.13", \
          "18.161, 21.342, 24.016, 27.778, 33.028, 40.324, 50.459, 64.603, 84.565, 113.25", \
          "21.166, 24.876, 27.962, 32.256, 38.179, 46.321, 57.52, 72.973, 94.466, 124.79", \
          "24.615, 28.985, 32.598, 37.579, 44.362, 53.56, 66.056, 83.117, 106.57, 139.14", \
          "28.543, 33.692, 37.953, 43.804, 51.695, 62.243, 76.359, 95.384, 121.24, 156.71", \
          "33.044, 39.052, 44.064, 50.967, 60.25, 72.536, 88.725, 110.19, 138.99, 178.04", \
          "36.02, 42.542, 48.025, 55.612, 65.84, 79.345, 97.013, 120.21, 151.04, 192.54", \
          "39.327, 46.357, 52.318, 60.623, 71.876, 86.751, 106.12, 131.33, 164.48, 208.73" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.9682, 9.9754, 11.831, 14.671, 19.024, 25.699, 35.943, 51.666, 75.803, 112.86", \
          "9.6404, 11.78, 13.706, 16.613, 21.022, 27.743, 38.02, 53.767, 77.921, 114.99", \
          "11.667, 14.119, 16.229, 19.317, 23.891, 30.748, 41.132, 56.958, 81.168, 118.27", \
          "14.51, 17.649, 20.217, 23.803, 28.868, 36.167, 46.917, 63.026, 87.444, 124.7", \
          "16.209, 19.859, 22.807, 26.842, 32.389, 40.156, 51.318, 67.762, 92.436, 129.87", \
          "18.09, 22.339, 25.769, 30.417, 36.67, 45.171, 57.022, 74.055, 99.196, 136.98", \
          "20.193, 25.084, 29.077, 34.491, 41.7, 51.279, 64.218, 82.243, 108.21, 146.64", \
          "22.618, 28.146, 32.739, 39.031, 47.43, 58.47, 73.015, 92.618, 119.98, 159.55", \
          "25.545, 31.659, 36.842, 44.057, 53.813, 66.673, 83.411, 105.36, 134.98, 176.5", \
          "29.249, 35.871, 41.596, 49.708, 60.881, 75.819, 95.308, 120.51, 153.52, 198.21", \
          "31.931, 38.808, 44.816, 53.416, 65.403, 81.612, 102.92, 130.42, 166.04, 213.34", \
          "35.117, 42.219, 48.482, 57.533, 70.297, 87.777, 110.99, 141.08, 179.78, 230.34" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.1306, 10.066, 12.792, 16.977, 23.4, 33.26, 48.397, 71.637, 107.32, 162.1", \
          "8.4282, 11.395, 14.139, 18.338, 24.774, 34.643, 49.788, 73.033, 108.72, 163.5", \
          "10.285, 13.346, 16.14, 20.386, 26.862, 36.763, 51.932, 75.194, 110.89, 165.68", \
          "13.52, 16.865, 19.821, 24.225, 30.842, 40.86, 56.118, 79.446, 115.19, 170.01", \
          "15.847, 19.472, 22.6, 27.181, 33.962, 44.12, 59.489, 82.901, 118.7, 173.57", \
          "18.761, 22.799, 26.198, 31.069, 38.132, 48.541, 64.116, 87.686, 123.6, 178.55", \
          "22.366, 26.969, 30.765, 36.087, 43.613, 54.455, 70.4, 94.262, 130.4, 185.5", \
          "26.821, 32.132, 36.469, 42.442, 50.684, 62.235, 78.819, 103.21, 139.75, 195.15", \
          "32.384, 38.511, 43.519, 50.363, 59.633, 72.279, 89.914, 115.22, 152.5, 208.46", \
          "39.479, 46.466, 52.24, 60.149, 70.781, 85.001, 104.27, 131.09, 169.67, 226.64", \
          "44.588, 52.072, 58.316, 66.913, 78.483, 93.864, 114.41, 142.51, 182.21, 240.12", \
          "50.619, 58.58, 65.292, 74.604, 87.195, 103.91, 126.01, 155.72, 196.93, 256.1" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "10.788, 14.802, 18.533, 24.261, 33.053, 46.551, 67.274, 99.089, 147.94, 222.93", \
          "11.87, 15.907, 19.65, 25.389, 34.191, 47.697, 68.426, 100.25, 149.1, 224.09", \
          "13.435, 17.534, 21.313, 27.087, 35.921, 49.453, 70.202, 102.04, 150.9, 225.9", \
          "16.216, 20.496, 24.386, 30.275, 39.216, 52.841, 73.665, 105.56, 154.46, 229.49", \
          "18.272, 22.726, 26.73, 32.741, 41.803, 55.537, 76.451, 108.41, 157.37, 232.44", \
          "20.915, 25.623, 29.802, 36.009, 45.273, 59.196, 80.273, 112.36, 161.42, 236.56", \
          "24.286, 29.346, 33.778, 40.282, 49.866, 64.105, 85.466, 117.79, 167.03, 242.31", \
          "28.568, 34.094, 38.872, 45.799, 55.863, 70.602, 92.438, 125.18, 174.75, 250.28", \
          "34, 40.124, 45.357, 52.857, 63.601, 79.087, 101.68, 135.11, 185.27, 261.26", \
          "40.894, 47.774, 53.589, 61.835, 73.493, 90.035, 113.75, 148.3, 199.44, 276.25", \
          "45.761, 53.17, 59.395, 68.169, 80.485, 97.809, 122.4, 157.84, 209.83, 287.36", \
          "51.365, 59.376, 66.068, 75.449, 88.523, 106.76, 132.41, 168.97, 222.05, 300.56" \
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
          "6.8805, 7.4424, 8.2994, 9.6055, 11.596, 14.634, 19.277, 26.384, 37.275, 53.981, 79.618", \
          "9.0985, 9.733, 10.687, 12.116, 14.251, 17.445, 22.243, 29.489, 40.496, 57.292, 82.996", \
          "11.632, 12.376, 13.483, 15.117, 17.515, 21.022, 26.16, 33.747, 45.064, 62.119, 88.025", \
          "15.366, 16.28, 17.63, 19.604, 22.46, 26.558, 32.412, 40.799, 52.933, 70.747, 97.299", \
          "17.835, 18.864, 20.38, 22.584, 25.754, 30.268, 36.655, 45.687, 58.542, 77.09, 104.32", \
          "20.793, 21.97, 23.693, 26.184, 29.74, 34.765, 41.814, 51.675, 65.513, 85.134, 113.43", \
          "24.298, 25.662, 27.651, 30.506, 34.548, 40.205, 48.065, 58.954, 74.057, 95.149, 125.01", \
          "28.395, 29.994, 32.318, 35.638, 40.3, 46.757, 55.624, 67.774, 84.447, 107.44, 139.47", \
          "33.148, 35.026, 37.757, 41.653, 47.099, 54.576, 64.723, 78.441, 97.039, 122.4, 157.26", \
          "38.676, 40.866, 44.062, 48.635, 55.035, 63.791, 75.567, 91.277, 112.27, 140.53, 178.92", \
          "42.36, 44.739, 48.222, 53.226, 60.25, 69.875, 82.789, 99.91, 122.59, 152.86, 193.67", \
          "46.468, 49.034, 52.807, 58.254, 65.938, 76.507, 90.698, 109.44, 134.06, 166.62, 210.17" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "8.8283, 9.6071, 10.8, 12.629, 15.434, 19.736, 26.338, 36.471, 52.028, 75.911, 112.58", \
          "10.225, 11.034, 12.26, 14.123, 16.958, 21.287, 27.91, 38.059, 53.627, 77.518, 114.19", \
          "11.941, 12.828, 14.145, 16.103, 19.031, 23.441, 30.13, 40.33, 55.935, 79.852, 116.54", \
          "14.537, 15.623, 17.184, 19.417, 22.629, 27.305, 34.224, 44.608, 60.352, 84.368, 121.13", \
          "16.174, 17.428, 19.205, 21.699, 25.197, 30.161, 37.341, 47.944, 63.858, 88, 124.85", \
          "18.015, 19.485, 21.554, 24.418, 28.348, 33.77, 41.391, 52.38, 68.606, 92.986, 130.01", \
          "20.051, 21.773, 24.202, 27.55, 32.085, 38.193, 46.518, 58.16, 74.94, 99.755, 137.1", \
          "22.301, 24.297, 27.132, 31.061, 36.372, 43.432, 52.81, 65.499, 83.221, 108.81, 146.76", \
          "24.847, 27.113, 30.371, 34.937, 41.161, 49.435, 60.273, 74.537, 93.78, 120.71, 159.72", \
          "27.847, 30.364, 34.026, 39.235, 46.446, 56.136, 68.836, 85.294, 106.84, 135.94, 176.82", \
          "29.911, 32.559, 36.439, 42.009, 49.798, 60.372, 74.314, 92.349, 115.68, 146.56, 189.05", \
          "32.288, 35.055, 39.135, 45.043, 53.394, 64.861, 80.124, 99.93, 125.38, 158.5, 203.11" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "8.5259, 9.6871, 11.469, 14.204, 18.402, 24.845, 34.737, 49.922, 73.236, 109.03, 163.99", \
          "9.8464, 11.02, 12.815, 15.564, 19.776, 26.231, 36.132, 51.325, 74.644, 110.44, 165.4", \
          "11.752, 12.96, 14.797, 17.589, 21.843, 28.336, 38.268, 53.486, 76.822, 112.63, 167.6", \
          "15.107, 16.421, 18.386, 21.32, 25.718, 32.346, 42.392, 57.7, 81.106, 116.96, 171.97", \
          "17.541, 18.96, 21.056, 24.142, 28.702, 35.485, 45.669, 61.09, 84.581, 120.5, 175.55", \
          "20.601, 22.175, 24.471, 27.799, 32.625, 39.676, 50.107, 65.736, 89.39, 125.43, 180.56", \
          "24.392, 26.179, 28.759, 32.445, 37.687, 45.179, 56.033, 72.033, 95.988, 132.26, 187.56", \
          "29.061, 31.115, 34.068, 38.246, 44.093, 52.264, 63.81, 80.449, 104.95, 141.64, 197.26", \
          "34.848, 37.209, 40.607, 45.406, 52.065, 61.213, 73.824, 91.509, 116.94, 154.4, 210.6", \
          "42.147, 44.831, 48.719, 54.236, 61.895, 72.337, 86.47, 105.77, 132.74, 171.53, 228.8", \
          "47.357, 50.227, 54.406, 60.366, 68.675, 80.008, 95.26, 115.82, 144.06, 184.02, 242.25", \
          "53.467, 56.516, 60.979, 67.385, 76.371, 88.673, 105.2, 127.28, 157.14, 198.63, 258.19" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "11.079, 12.661, 15.091, 18.818, 24.54, 33.321, 46.8, 67.489, 99.25, 148.01, 222.87", \
          "11.726, 13.315, 15.753, 19.492, 25.226, 34.02, 47.51, 68.21, 99.98, 148.75, 223.61", \
          "12.729, 14.33, 16.782, 20.539, 26.293, 35.108, 48.618, 69.336, 101.12, 149.9, 224.77", \
          "14.705, 16.333, 18.819, 22.616, 28.414, 37.274, 50.827, 71.581, 103.39, 152.19, 227.08", \
          "16.312, 17.966, 20.485, 24.319, 30.158, 39.06, 52.65, 73.437, 105.28, 154.1, 229", \
          "18.542, 20.237, 22.808, 26.701, 32.604, 41.569, 55.218, 76.054, 107.93, 156.78, 231.71", \
          "21.609, 23.373, 26.028, 30.018, 36.023, 45.087, 58.827, 79.74, 111.68, 160.57, 235.53", \
          "25.781, 27.662, 30.458, 34.607, 40.779, 50.004, 63.888, 84.922, 116.96, 165.92, 240.93", \
          "31.373, 33.451, 36.485, 40.901, 47.35, 56.842, 70.963, 92.192, 124.38, 173.46, 248.55", \
          "38.708, 41.121, 44.558, 49.428, 56.347, 66.287, 80.803, 102.36, 134.8, 184.06, 259.28", \
          "43.922, 46.628, 50.421, 55.69, 63.024, 73.36, 88.226, 110.07, 142.73, 192.16, 267.49", \
          "49.862, 52.961, 57.233, 63.046, 70.947, 81.825, 97.17, 119.4, 152.37, 202.02, 277.51" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.8197, 8.3756, 9.2254, 10.523, 12.506, 15.536, 20.171, 27.27, 38.151, 54.844, 80.462", \
          "10.15, 10.764, 11.693, 13.092, 15.196, 18.359, 23.129, 30.351, 41.338, 58.114, 83.793", \
          "12.876, 13.585, 14.647, 16.227, 18.562, 22.003, 27.079, 34.61, 45.88, 62.895, 88.764", \
          "16.935, 17.797, 19.08, 20.971, 23.728, 27.715, 33.454, 41.729, 53.76, 71.485, 97.96", \
          "19.637, 20.604, 22.036, 24.139, 27.189, 31.568, 37.812, 46.697, 59.411, 77.831, 104.95", \
          "22.904, 24, 25.619, 27.984, 31.393, 36.255, 43.13, 52.81, 66.464, 85.908, 114.04", \
          "26.821, 28.082, 29.938, 32.632, 36.489, 41.946, 49.596, 60.266, 75.143, 96.005, 125.64", \
          "31.47, 32.94, 35.096, 38.208, 42.634, 48.836, 57.444, 69.331, 85.733, 108.44, 140.18", \
          "36.945, 38.668, 41.193, 44.83, 49.974, 57.125, 66.94, 80.334, 98.608, 123.63, 158.13", \
          "43.393, 45.407, 48.363, 52.627, 58.655, 66.997, 78.346, 93.642, 114.23, 142.09, 180.05", \
          "47.719, 49.913, 53.142, 57.811, 64.424, 73.58, 86.002, 102.64, 124.86, 154.68, 195.02", \
          "52.556, 54.932, 58.44, 63.532, 70.771, 80.817, 94.445, 112.62, 136.72, 168.76, 211.79" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "9.521, 10.277, 11.437, 13.218, 15.951, 20.145, 26.584, 36.469, 51.646, 74.946, 110.72", \
          "10.7, 11.489, 12.696, 14.542, 17.368, 21.694, 28.317, 38.457, 53.975, 77.713, 114.01", \
          "11.992, 12.808, 14.048, 15.933, 18.799, 23.169, 29.843, 40.053, 55.682, 79.61, 116.23", \
          "14.177, 15.077, 16.419, 18.419, 21.408, 25.895, 32.678, 42.987, 58.719, 82.78, 119.61", \
          "15.68, 16.665, 18.114, 20.24, 23.364, 27.985, 34.889, 45.303, 61.123, 85.267, 122.2", \
          "17.454, 18.567, 20.184, 22.513, 25.864, 30.717, 37.837, 48.437, 64.411, 88.68, 125.73", \
          "19.452, 20.747, 22.609, 25.246, 28.957, 34.193, 41.686, 52.617, 68.865, 93.353, 130.58", \
          "21.594, 23.127, 25.319, 28.391, 32.635, 38.472, 46.579, 58.081, 74.817, 99.697, 137.23", \
          "23.786, 25.603, 28.202, 31.838, 36.814, 43.529, 52.592, 65.036, 82.615, 108.19, 146.27", \
          "25.944, 28.07, 31.131, 35.437, 41.337, 49.237, 59.687, 73.596, 92.571, 119.36, 158.41", \
          "27.17, 29.479, 32.822, 37.55, 44.062, 52.79, 64.271, 79.337, 99.478, 127.33, 167.27", \
          "28.368, 30.855, 34.478, 39.638, 46.795, 56.435, 69.104, 85.573, 107.2, 136.45, 177.6" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "9.9569, 11.117, 12.899, 15.633, 19.829, 26.271, 36.159, 51.341, 74.648, 110.43, 165.37", \
          "11.295, 12.465, 14.258, 17.005, 21.214, 27.667, 37.565, 52.754, 76.067, 111.86, 166.8", \
          "13.235, 14.434, 16.262, 19.047, 23.296, 29.786, 39.715, 54.929, 78.262, 114.06, 169.02", \
          "16.676, 17.963, 19.901, 22.812, 27.195, 33.814, 43.858, 59.165, 82.569, 118.42, 173.41", \
          "19.187, 20.563, 22.614, 25.661, 30.193, 36.961, 47.142, 62.565, 86.059, 121.98, 177.02", \
          "22.359, 23.867, 26.093, 29.355, 34.132, 41.157, 51.581, 67.215, 90.88, 126.93, 182.06", \
          "26.304, 27.995, 30.47, 34.053, 39.212, 46.654, 57.493, 73.503, 97.48, 133.77, 189.08", \
          "31.174, 33.099, 35.902, 39.926, 45.639, 53.72, 65.231, 81.881, 106.41, 143.16, 198.8", \
          "37.213, 39.409, 42.609, 47.189, 53.642, 62.635, 75.168, 92.854, 118.34, 155.88, 212.15", \
          "44.818, 47.305, 50.942, 56.167, 63.527, 73.716, 87.693, 106.95, 133.98, 172.9, 230.29", \
          "50.235, 52.891, 56.789, 62.413, 70.361, 81.367, 96.392, 116.87, 145.16, 185.27, 243.67", \
          "56.578, 59.396, 63.552, 69.577, 78.135, 90.025, 106.24, 128.16, 158.04, 199.7, 259.48" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "10.641, 12.227, 14.659, 18.391, 24.117, 32.904, 46.391, 67.097, 98.883, 147.69, 222.61", \
          "11.101, 12.696, 15.139, 18.882, 24.617, 33.413, 46.907, 67.617, 99.408, 148.21, 223.14", \
          "11.819, 13.429, 15.889, 19.648, 25.399, 34.208, 47.713, 68.431, 100.23, 149.04, 223.97", \
          "13.256, 14.896, 17.388, 21.181, 26.963, 35.798, 49.324, 70.058, 101.87, 150.68, 225.62", \
          "14.446, 16.111, 18.631, 22.451, 28.259, 37.116, 50.659, 71.406, 103.22, 152.05, 226.99", \
          "16.129, 17.829, 20.387, 24.247, 30.091, 38.979, 52.547, 73.312, 105.14, 153.97, 228.92", \
          "18.51, 20.259, 22.872, 26.786, 32.682, 41.614, 55.216, 76.007, 107.86, 156.7, 231.66", \
          "21.876, 23.695, 26.385, 30.378, 36.346, 45.34, 58.992, 79.82, 111.69, 160.56, 235.53", \
          "26.637, 28.554, 31.354, 35.458, 41.529, 50.61, 64.331, 85.211, 117.12, 166.01, 241", \
          "33.37, 35.427, 38.381, 42.641, 48.857, 58.062, 71.882, 92.835, 124.8, 173.73, 248.74", \
          "38.537, 40.7, 43.773, 48.154, 54.481, 63.781, 77.676, 98.686, 130.69, 179.65, 254.68", \
          "44.864, 47.159, 50.377, 54.904, 61.368, 70.785, 84.772, 105.85, 137.91, 186.9, 261.95" \
          );
        }
      }
    }
  }

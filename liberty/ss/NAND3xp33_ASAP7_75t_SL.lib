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
      capacitance : 0.45044;
      rise_capacitance : 0.43570;
      fall_capacitance : 0.46519;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42524;
      rise_capacitance : 0.42360;
      fall_capacitance : 0.42688;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44665;
      rise_capacitance : 0.45361;
      fall_capacitance : 0.43969;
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
          "5.7184, 7.2789, 8.7141, 10.902, 14.241, 19.344, 27.155, 39.118, 57.452, 85.558", \
          "7.0694, 8.7674, 10.295, 12.586, 16.03, 21.23, 29.123, 41.152, 59.536, 87.676", \
          "8.6095, 10.535, 12.234, 14.732, 18.407, 23.845, 31.958, 44.176, 62.709, 90.963", \
          "10.743, 13.029, 15.018, 17.898, 22.047, 28.026, 36.708, 49.465, 68.469, 97.101", \
          "12.081, 14.602, 16.784, 19.926, 24.418, 30.824, 39.994, 53.264, 72.752, 101.8", \
          "13.628, 16.43, 18.842, 22.297, 27.206, 34.15, 43.974, 57.977, 78.213, 107.96", \
          "15.402, 18.543, 21.23, 25.058, 30.465, 38.059, 48.708, 63.695, 85.012, 115.83", \
          "17.412, 20.96, 23.979, 28.256, 34.257, 42.626, 54.273, 70.506, 93.285, 125.67", \
          "19.676, 23.694, 27.109, 31.928, 38.645, 47.941, 60.776, 78.52, 103.16, 137.7", \
          "22.24, 26.774, 30.64, 36.096, 43.674, 54.088, 68.344, 87.889, 114.8, 152.09", \
          "23.916, 28.76, 32.909, 38.776, 46.925, 58.095, 73.316, 94.072, 122.5, 161.7", \
          "25.761, 30.913, 35.35, 41.648, 50.413, 62.418, 78.714, 100.82, 130.94, 172.24" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "6.6027, 8.5339, 10.316, 13.039, 17.204, 23.578, 33.34, 48.3, 71.233, 106.39", \
          "7.7915, 9.8342, 11.69, 14.492, 18.735, 25.18, 35.001, 50.008, 72.975, 108.16", \
          "9.1664, 11.412, 13.414, 16.389, 20.818, 27.447, 37.435, 52.58, 75.654, 110.92", \
          "11.033, 13.628, 15.904, 19.227, 24.072, 31.156, 41.601, 57.163, 80.589, 116.13", \
          "12.156, 14.988, 17.455, 21.033, 26.2, 33.668, 44.531, 60.509, 84.312, 120.16", \
          "13.401, 16.517, 19.216, 23.107, 28.682, 36.655, 48.105, 64.708, 89.116, 125.5", \
          "14.753, 18.207, 21.184, 25.452, 31.525, 40.135, 52.359, 69.843, 95.165, 132.42", \
          "16.187, 20.036, 23.341, 28.059, 34.732, 44.119, 57.319, 75.969, 102.59, 141.16", \
          "17.678, 21.969, 25.654, 30.903, 38.29, 48.61, 63.001, 83.125, 111.48, 151.94", \
          "19.212, 23.972, 28.078, 33.932, 42.156, 53.589, 69.411, 91.335, 121.89, 164.9", \
          "20.136, 25.172, 29.533, 35.767, 44.534, 56.704, 73.489, 96.633, 128.7, 173.53", \
          "21.09, 26.394, 31.012, 37.637, 46.978, 59.948, 77.794, 102.29, 136.05, 182.95" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "7.9462, 11.311, 14.433, 19.22, 26.56, 37.814, 55.071, 81.532, 122.11, 184.32", \
          "9.2407, 12.611, 15.736, 20.525, 27.867, 39.123, 56.381, 82.843, 123.42, 185.63", \
          "11.295, 14.685, 17.82, 22.618, 29.967, 41.229, 58.491, 84.956, 125.53, 187.75", \
          "15.292, 18.752, 21.923, 26.754, 34.131, 45.414, 62.692, 89.168, 129.75, 191.98", \
          "18.505, 22.046, 25.261, 30.133, 37.545, 48.856, 66.155, 92.646, 133.24, 195.47", \
          "22.919, 26.603, 29.897, 34.845, 42.322, 53.686, 71.026, 97.547, 138.16, 200.41", \
          "28.943, 32.867, 36.3, 41.383, 48.982, 60.446, 77.864, 104.44, 145.1, 207.37", \
          "37.123, 41.424, 45.087, 50.405, 58.221, 69.872, 87.436, 114.12, 154.86, 217.19", \
          "48.191, 53.048, 57.074, 62.778, 70.969, 82.952, 100.79, 127.68, 168.57, 231", \
          "63.164, 68.78, 73.337, 79.641, 88.448, 101, 119.33, 146.61, 187.78, 250.42", \
          "74.289, 80.44, 85.396, 92.173, 101.49, 114.54, 133.3, 160.94, 202.39, 265.23", \
          "87.619, 94.363, 99.782, 107.13, 117.09, 130.79, 150.15, 178.29, 220.13, 283.26" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "11.61, 15.851, 19.787, 25.823, 35.077, 49.268, 71.026, 104.39, 155.55, 234", \
          "12.765, 17.007, 20.944, 26.979, 36.232, 50.42, 72.175, 105.53, 156.68, 235.12", \
          "14.616, 18.863, 22.801, 28.838, 38.091, 52.277, 74.027, 107.38, 158.51, 236.92", \
          "18.273, 22.541, 26.491, 32.535, 41.794, 55.979, 77.723, 111.06, 162.17, 240.54", \
          "21.26, 25.558, 29.522, 35.579, 44.847, 59.036, 80.777, 114.1, 165.19, 243.52", \
          "25.425, 29.777, 33.771, 39.855, 49.142, 63.343, 85.085, 118.4, 169.46, 247.75", \
          "31.2, 35.657, 39.707, 45.844, 55.174, 69.404, 91.156, 124.46, 175.49, 253.71", \
          "39.163, 43.809, 47.967, 54.206, 63.622, 77.914, 99.699, 133, 183.99, 262.14", \
          "50.066, 55.044, 59.397, 65.828, 75.411, 89.831, 111.7, 145.03, 195.98, 274.03", \
          "64.89, 70.423, 75.115, 81.89, 91.789, 106.46, 128.5, 161.92, 212.86, 290.78", \
          "75.874, 81.873, 86.863, 93.947, 104.14, 119.06, 141.27, 174.79, 225.75, 303.6", \
          "88.951, 95.544, 100.92, 108.43, 119.02, 134.29, 156.77, 190.45, 241.47, 319.25" \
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
          "6.7047, 8.2409, 9.658, 11.821, 15.127, 20.182, 27.92, 39.774, 57.939, 85.787", \
          "8.1501, 9.7935, 11.286, 13.536, 16.932, 22.075, 29.891, 41.807, 60.021, 87.904", \
          "9.8735, 11.701, 13.335, 15.761, 19.359, 24.715, 32.734, 44.831, 63.191, 91.186", \
          "12.382, 14.509, 16.388, 19.14, 23.151, 28.99, 37.529, 50.132, 68.945, 97.312", \
          "16.014, 18.569, 20.805, 24.052, 28.727, 35.419, 44.988, 58.738, 78.713, 108.15", \
          "18.412, 21.244, 23.712, 27.278, 32.386, 39.652, 49.957, 64.601, 85.577, 116.03", \
          "21.315, 24.476, 27.22, 31.168, 36.79, 44.738, 55.931, 71.698, 94.013, 125.94", \
          "24.857, 28.397, 31.465, 35.867, 42.103, 50.862, 63.111, 80.233, 104.24, 138.14", \
          "29.245, 33.198, 36.633, 41.561, 48.525, 58.252, 71.757, 90.489, 116.54, 152.96", \
          "32.327, 36.529, 40.192, 45.455, 52.895, 63.269, 77.619, 97.431, 124.85, 162.99", \
          "35.899, 40.348, 44.241, 49.852, 57.8, 68.881, 84.166, 105.18, 134.11, 174.17" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "7.5502, 9.4527, 11.214, 13.91, 18.039, 24.364, 34.057, 48.915, 71.694, 106.62", \
          "8.1927, 10.134, 11.92, 14.641, 18.794, 25.14, 34.851, 49.722, 72.511, 107.44", \
          "9.0564, 11.087, 12.93, 15.713, 19.927, 26.328, 36.083, 50.99, 73.805, 108.76", \
          "10.324, 12.579, 14.576, 17.53, 21.92, 28.486, 38.385, 53.407, 76.309, 111.32", \
          "11.777, 14.51, 16.854, 20.223, 25.07, 32.099, 42.426, 57.814, 81.007, 116.24", \
          "12.392, 15.483, 18.102, 21.817, 27.07, 34.539, 45.304, 61.088, 84.613, 120.11", \
          "12.788, 16.316, 19.281, 23.445, 29.253, 37.36, 48.797, 65.228, 89.322, 125.28", \
          "12.84, 16.876, 20.248, 24.959, 31.471, 40.437, 52.844, 70.274, 95.302, 132.06", \
          "12.411, 17.021, 20.854, 26.189, 33.535, 43.573, 57.278, 76.149, 102.63, 140.71", \
          "11.875, 16.855, 20.979, 26.709, 34.589, 45.338, 59.948, 79.89, 107.52, 146.71", \
          "11.083, 16.464, 20.897, 27.041, 35.48, 46.986, 62.596, 83.773, 112.79, 153.4" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "10.12, 13.492, 16.621, 21.419, 28.776, 40.057, 57.354, 83.877, 124.55, 186.91", \
          "11.434, 14.808, 17.939, 22.738, 30.096, 41.377, 58.675, 85.198, 125.87, 188.23", \
          "13.537, 16.919, 20.054, 24.857, 32.219, 43.503, 60.802, 87.326, 128, 190.35", \
          "17.681, 21.095, 24.247, 29.067, 36.443, 47.739, 65.046, 91.575, 132.25, 194.61", \
          "25.747, 29.277, 32.495, 37.378, 44.81, 56.151, 73.492, 100.04, 140.73, 203.09", \
          "32.224, 35.894, 39.193, 44.157, 51.661, 63.061, 80.448, 107.03, 147.74, 210.11", \
          "41.104, 45.026, 48.476, 53.589, 61.231, 72.746, 90.222, 116.87, 157.62, 220.02", \
          "53.173, 57.534, 61.253, 66.641, 74.538, 86.273, 103.92, 130.7, 171.53, 233.99", \
          "69.433, 74.52, 78.7, 84.574, 92.937, 105.08, 123.06, 150.09, 191.1, 253.66", \
          "81.384, 87.075, 91.653, 97.958, 106.75, 119.27, 137.57, 164.84, 206.02, 268.7", \
          "95.512, 101.97, 107.07, 113.95, 123.32, 136.38, 155.13, 182.75, 224.19, 287.04" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "11.181, 15.398, 19.312, 25.314, 34.517, 48.629, 70.268, 103.45, 154.34, 232.37", \
          "12.252, 16.464, 20.373, 26.368, 35.56, 49.657, 71.275, 104.43, 155.28, 233.26", \
          "13.979, 18.183, 22.084, 28.068, 37.244, 51.316, 72.899, 106, 156.79, 234.69", \
          "17.432, 21.62, 25.507, 31.467, 40.61, 54.633, 76.147, 109.16, 159.81, 237.56", \
          "24.34, 28.494, 32.351, 38.267, 47.343, 61.269, 82.643, 115.46, 165.86, 243.3", \
          "30.062, 34.189, 38.021, 43.9, 52.92, 66.765, 88.024, 120.68, 170.87, 248.05", \
          "38.155, 42.243, 46.04, 51.866, 60.808, 74.539, 95.635, 128.07, 177.96, 254.77", \
          "49.599, 53.633, 57.381, 63.132, 71.964, 85.533, 106.4, 138.51, 187.99, 264.27", \
          "65.784, 69.741, 73.418, 79.065, 87.74, 101.08, 121.62, 153.28, 202.16, 277.7", \
          "78.203, 82.101, 85.725, 91.29, 99.845, 113.01, 133.3, 164.62, 213.04, 288.01", \
          "93.413, 97.239, 100.8, 106.26, 114.67, 127.62, 147.6, 178.5, 226.36, 300.64" \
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
          "7.5562, 9.0852, 12.656, 15.956, 21.005, 28.734, 40.574, 58.72, 86.537", \
          "9.0475, 10.665, 14.375, 17.757, 22.887, 30.69, 42.593, 60.787, 88.64", \
          "10.884, 12.653, 16.634, 20.195, 25.519, 33.514, 45.59, 63.929, 91.895", \
          "13.683, 15.695, 20.154, 24.071, 29.824, 38.293, 50.847, 69.624, 97.958", \
          "18.012, 20.363, 25.516, 29.988, 36.472, 45.849, 59.444, 79.308, 108.67", \
          "21.047, 23.616, 29.211, 34.037, 41, 51.007, 65.388, 86.162, 116.48", \
          "24.892, 27.725, 33.849, 39.093, 46.617, 57.369, 72.716, 94.678, 126.34", \
          "29.798, 32.945, 39.705, 45.451, 53.639, 65.264, 81.755, 105.18, 138.61", \
          "36.126, 39.629, 47.141, 53.489, 62.477, 75.139, 92.97, 118.13, 153.76", \
          "40.691, 44.416, 52.414, 59.165, 68.694, 82.057, 100.78, 127.09, 164.19", \
          "46.068, 50.018, 58.527, 65.716, 75.842, 89.987, 109.71, 137.28, 176" \
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "8.5722, 10.443, 14.83, 18.894, 25.119, 34.655, 49.268, 71.666, 106", \
          "8.8289, 10.731, 15.169, 19.264, 25.519, 35.084, 49.721, 72.139, 106.49", \
          "9.1291, 11.098, 15.641, 19.798, 26.116, 35.739, 50.425, 72.882, 107.26", \
          "9.4334, 11.558, 16.358, 20.673, 27.152, 36.925, 51.742, 74.302, 108.76", \
          "9.3713, 11.813, 17.173, 21.854, 28.728, 38.89, 54.055, 76.905, 111.59", \
          "8.9667, 11.647, 17.45, 22.44, 29.665, 40.19, 55.699, 78.847, 113.77", \
          "8.1195, 11.097, 17.473, 22.876, 30.589, 41.645, 57.682, 81.311, 116.64", \
          "6.6331, 9.9743, 17.058, 22.988, 31.346, 43.137, 59.946, 84.317, 120.3", \
          "4.2513, 8.035, 15.978, 22.554, 31.721, 44.471, 62.347, 87.81, 124.82", \
          "2.3104, 6.3998, 14.927, 21.941, 31.658, 45.077, 63.722, 90.015, 127.84", \
          "-0.14025, 4.2992, 13.486, 20.986, 31.313, 45.477, 65.002, 92.276, 131.12" \
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "12.308, 15.676, 23.597, 30.947, 42.218, 59.501, 86.002, 126.64, 188.95", \
          "13.66, 17.029, 24.949, 32.299, 43.569, 60.849, 87.346, 127.98, 190.27", \
          "15.83, 19.203, 27.126, 34.476, 45.745, 63.022, 89.513, 130.13, 192.42", \
          "20.137, 23.523, 31.461, 38.816, 50.086, 67.36, 93.842, 134.44, 196.7", \
          "28.618, 32.059, 40.06, 47.442, 58.729, 76.008, 102.48, 143.05, 205.25", \
          "35.522, 39.032, 47.117, 54.535, 65.85, 83.144, 109.62, 150.17, 212.33", \
          "45.113, 48.751, 56.995, 64.488, 75.862, 93.194, 119.68, 160.22, 222.32", \
          "58.371, 62.236, 70.777, 78.413, 89.906, 107.32, 133.85, 174.38, 236.43", \
          "76.595, 80.85, 89.922, 97.825, 109.55, 127.14, 153.77, 194.34, 256.33", \
          "90.225, 94.815, 104.36, 112.51, 124.46, 142.23, 168.98, 209.58, 271.55", \
          "106.57, 111.59, 121.78, 130.28, 142.54, 160.56, 187.49, 228.19, 290.14" \
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "10.395, 14.618, 24.547, 33.763, 47.896, 69.571, 102.81, 153.79, 231.98", \
          "11.451, 15.661, 25.562, 34.753, 48.85, 70.474, 103.65, 154.54, 232.63", \
          "13.154, 17.344, 27.199, 36.35, 50.389, 71.932, 105, 155.75, 233.67", \
          "16.561, 20.71, 30.474, 39.544, 53.467, 74.847, 107.69, 158.17, 235.76", \
          "23.373, 27.442, 37.022, 45.932, 59.622, 80.677, 113.09, 163.01, 239.94", \
          "29.017, 33.019, 42.448, 51.223, 64.722, 85.507, 117.55, 167.02, 243.4", \
          "36.999, 40.905, 50.12, 58.707, 71.933, 92.338, 123.87, 172.68, 248.3", \
          "48.287, 52.059, 60.97, 69.29, 82.132, 102, 132.81, 180.7, 255.22", \
          "64.25, 67.833, 76.315, 84.257, 96.554, 115.66, 145.45, 192.03, 265.01", \
          "76.499, 79.936, 88.09, 95.742, 107.62, 126.14, 155.14, 200.73, 272.52", \
          "91.501, 94.76, 102.51, 109.81, 121.18, 138.98, 167.02, 211.39, 281.72" \
          );
        }
      }
    }
  }

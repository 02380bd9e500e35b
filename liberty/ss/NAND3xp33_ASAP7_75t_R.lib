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
      capacitance : 0.40536;
      rise_capacitance : 0.39695;
      fall_capacitance : 0.41376;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.37460;
      rise_capacitance : 0.36792;
      fall_capacitance : 0.38129;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.39361;
      rise_capacitance : 0.39140;
      fall_capacitance : 0.39582;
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
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "9.8188, 10.723, 12.104, 14.231, 17.493, 22.484, 30.241, 42.111, 60.361, 88.595, 132.07", \
          "11.421, 12.368, 13.803, 15.993, 19.321, 24.376, 32.191, 44.107, 62.392, 90.652, 134.14", \
          "14.125, 15.188, 16.771, 19.138, 22.658, 27.904, 35.893, 47.955, 66.353, 94.697, 138.25", \
          "18.181, 19.519, 21.463, 24.279, 28.315, 34.1, 42.612, 55.127, 73.892, 102.52, 146.27", \
          "20.692, 22.256, 24.506, 27.72, 32.235, 38.55, 47.602, 60.613, 79.796, 108.75, 152.75", \
          "23.448, 25.303, 27.957, 31.711, 36.904, 44.005, 53.903, 67.727, 87.629, 117.17, 161.62", \
          "26.406, 28.614, 31.766, 36.207, 42.295, 50.489, 61.634, 76.732, 97.823, 128.38, 173.64", \
          "29.594, 32.212, 35.95, 41.214, 48.416, 58.038, 70.915, 87.907, 110.89, 143.17, 189.85", \
          "33.05, 36.122, 40.512, 46.702, 55.183, 66.515, 81.593, 101.17, 126.93, 161.93, 211", \
          "37.01, 40.595, 45.711, 52.923, 62.824, 76.101, 93.813, 116.71, 146.34, 185.42, 238.37", \
          "39.665, 43.582, 49.16, 57.012, 67.793, 82.279, 101.67, 126.79, 159.17, 201.38, 257.47", \
          "42.671, 46.952, 53.03, 61.561, 73.257, 88.99, 110.13, 137.63, 173.09, 218.97, 278.98", \
          "45.072, 49.636, 56.098, 65.139, 77.51, 94.149, 116.55, 145.81, 183.63, 232.45, 295.73", \
          "47.767, 52.644, 59.521, 69.109, 82.187, 99.757, 123.46, 154.52, 194.83, 246.87, 313.88", \
          "52.134, 57.504, 65.032, 75.457, 89.59, 108.51, 134.05, 167.7, 211.67, 268.61, 341.59", \
          "57.32, 63.263, 71.537, 82.901, 98.181, 118.52, 145.93, 182.18, 229.89, 292.09, 371.82" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "11.966, 13.195, 15.079, 17.987, 22.457, 29.309, 39.972, 56.301, 81.415, 120.28, 180.12", \
          "13.386, 14.65, 16.576, 19.533, 24.056, 30.958, 41.666, 58.031, 83.174, 122.06, 181.92", \
          "15.864, 17.221, 19.265, 22.361, 27.033, 34.082, 44.923, 61.398, 86.625, 125.57, 185.47", \
          "19.788, 21.375, 23.717, 27.179, 32.261, 39.73, 50.968, 67.78, 93.275, 132.42, 192.47", \
          "22.353, 24.138, 26.744, 30.544, 36.022, 43.915, 55.572, 72.756, 98.556, 137.94, 198.16", \
          "25.3, 27.349, 30.317, 34.593, 40.653, 49.197, 61.528, 79.335, 105.67, 145.47, 206", \
          "28.625, 31.005, 34.437, 39.342, 46.203, 55.691, 69.052, 87.864, 115.09, 155.64, 216.74", \
          "32.404, 35.177, 39.172, 44.862, 52.763, 63.541, 78.399, 98.764, 127.46, 169.29, 231.41", \
          "36.712, 39.929, 44.565, 51.165, 60.312, 72.709, 89.564, 112.15, 143.11, 187.02, 250.9", \
          "41.876, 45.592, 50.946, 58.573, 69.147, 83.47, 102.84, 128.43, 162.67, 209.86, 276.67", \
          "45.437, 49.472, 55.283, 63.556, 75.03, 90.584, 111.61, 139.3, 175.99, 225.77, 295.05", \
          "49.535, 53.917, 60.217, 69.173, 81.59, 98.436, 121.24, 151.24, 190.76, 243.69, 316.11", \
          "52.844, 57.493, 64.164, 73.632, 86.745, 104.54, 128.66, 160.41, 202.15, 257.67, 332.78", \
          "56.588, 61.527, 68.597, 78.608, 92.45, 111.22, 136.7, 170.29, 214.43, 272.86, 351.11", \
          "62.695, 68.087, 75.775, 86.61, 101.53, 121.74, 149.17, 185.46, 233.21, 296.19, 379.61", \
          "69.992, 75.905, 84.29, 96.04, 112.13, 133.82, 163.27, 202.32, 253.9, 321.93, 411.39" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "11.396, 13.238, 16.067, 20.448, 27.202, 37.578, 53.756, 78.56, 116.74, 175.83, 266.85", \
          "12.504, 14.355, 17.193, 21.585, 28.347, 38.73, 54.914, 79.722, 117.9, 177, 268.01", \
          "14.608, 16.492, 19.366, 23.793, 30.588, 40.999, 57.204, 82.028, 120.22, 179.32, 270.35", \
          "18.438, 20.429, 23.423, 27.975, 34.889, 45.402, 61.689, 86.574, 124.81, 183.94, 274.99", \
          "21.308, 23.412, 26.54, 31.236, 38.29, 48.927, 65.317, 90.282, 128.57, 187.75, 278.82", \
          "24.981, 27.267, 30.613, 35.553, 42.852, 53.714, 70.297, 95.41, 133.81, 193.07, 284.19", \
          "29.602, 32.158, 35.84, 41.171, 48.882, 60.137, 77.066, 102.46, 141.07, 200.48, 291.71", \
          "35.388, 38.318, 42.488, 48.413, 56.785, 68.704, 86.245, 112.15, 151.15, 210.85, 302.29", \
          "42.491, 45.891, 50.703, 57.457, 66.807, 79.77, 98.33, 125.12, 164.84, 225.09, 316.92", \
          "51.385, 55.333, 60.931, 68.762, 79.471, 93.991, 114.18, 142.47, 183.47, 244.73, 337.31", \
          "57.614, 61.901, 68.003, 76.557, 88.232, 103.93, 125.42, 154.99, 197.12, 259.3, 352.58", \
          "64.801, 69.428, 76.05, 85.377, 98.128, 115.19, 138.28, 169.49, 213.13, 276.59, 370.87", \
          "70.596, 75.461, 82.453, 92.346, 105.91, 124.06, 148.47, 181.08, 226.08, 290.72, 385.94", \
          "77.131, 82.228, 89.589, 100.06, 114.48, 133.81, 159.7, 193.96, 240.59, 306.69, 403.11", \
          "87.742, 93.151, 101.02, 112.29, 127.96, 149.06, 177.29, 214.27, 263.71, 332.45, 431.08", \
          "100.35, 106.04, 114.38, 126.45, 143.36, 166.33, 197.16, 237.32, 290.26, 362.41, 464.03" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "15.91, 18.314, 22.006, 27.728, 36.548, 50.102, 71.235, 103.64, 153.51, 230.71, 349.62", \
          "16.765, 19.172, 22.869, 28.595, 37.419, 50.976, 72.112, 104.52, 154.39, 231.6, 350.5", \
          "18.422, 20.844, 24.556, 30.298, 39.137, 52.707, 73.854, 106.27, 156.15, 233.35, 352.26", \
          "21.55, 24.02, 27.788, 33.588, 42.484, 56.103, 77.289, 109.73, 159.63, 236.86, 355.77", \
          "23.983, 26.509, 30.341, 36.212, 45.176, 58.856, 80.093, 112.57, 162.5, 239.75, 358.68", \
          "27.204, 29.823, 33.768, 39.762, 48.85, 62.643, 83.976, 116.53, 166.52, 243.8, 362.76", \
          "31.407, 34.176, 38.305, 44.508, 53.814, 67.812, 89.323, 122.02, 172.11, 249.47, 368.48", \
          "36.87, 39.866, 44.282, 50.826, 60.499, 74.857, 96.692, 129.65, 179.95, 257.46, 376.57", \
          "43.802, 47.111, 51.939, 58.996, 69.25, 84.203, 106.6, 140.04, 190.71, 268.5, 387.82", \
          "52.698, 56.41, 61.793, 69.574, 80.697, 96.596, 119.94, 154.22, 205.57, 283.9, 403.6", \
          "59.004, 62.985, 68.751, 77.054, 88.835, 105.49, 129.62, 164.63, 216.62, 295.44, 415.51", \
          "66.312, 70.579, 76.762, 85.653, 98.203, 115.78, 140.92, 176.91, 229.75, 309.27, 429.87", \
          "72.213, 76.689, 83.183, 92.523, 105.68, 124.02, 150.02, 186.87, 240.5, 320.67, 441.78", \
          "78.867, 83.553, 90.369, 100.18, 114.01, 133.19, 160.19, 198.08, 252.68, 333.68, 455.44", \
          "89.654, 94.636, 101.91, 112.42, 127.24, 147.76, 176.4, 216.06, 272.38, 354.9, 477.89", \
          "102.44, 107.7, 115.43, 126.64, 142.52, 164.52, 195.06, 236.89, 295.42, 379.97, 504.65" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "10.232, 11.127, 12.497, 14.608, 17.848, 22.808, 30.521, 42.328, 60.483, 88.574, 131.83", \
          "12.143, 13.086, 14.516, 16.7, 20.019, 25.059, 32.845, 44.713, 62.915, 91.041, 134.32", \
          "15.215, 16.278, 17.867, 20.252, 23.805, 29.092, 37.119, 49.198, 67.572, 95.83, 139.2", \
          "19.692, 20.991, 22.909, 25.736, 29.843, 35.77, 44.481, 57.21, 76.153, 104.87, 148.59", \
          "22.533, 23.997, 26.153, 29.314, 33.865, 40.345, 49.694, 63.082, 82.642, 111.89, 156.04", \
          "25.828, 27.485, 29.923, 33.489, 38.6, 45.81, 56.058, 70.435, 90.986, 121.14, 166.03", \
          "29.649, 31.529, 34.294, 38.333, 44.113, 52.229, 63.654, 79.42, 101.46, 133.07, 179.24", \
          "34.114, 36.261, 39.41, 44.002, 50.563, 59.758, 72.645, 90.246, 114.41, 148.25, 196.52", \
          "39.218, 41.687, 45.296, 50.54, 58.005, 68.443, 83.04, 102.88, 129.82, 166.82, 218.3", \
          "45.041, 47.913, 52.096, 58.141, 66.699, 78.604, 95.197, 117.7, 148.09, 189.29, 245.42", \
          "48.739, 51.888, 56.467, 63.068, 72.376, 85.271, 103.18, 127.43, 160.12, 204.25, 263.83", \
          "52.633, 56.089, 61.111, 68.338, 78.496, 92.506, 111.88, 138.02, 173.22, 220.62, 284.18", \
          "55.505, 59.196, 64.561, 72.276, 83.102, 97.989, 118.5, 146.1, 183.2, 233.11, 299.82", \
          "58.488, 62.429, 68.16, 76.403, 87.959, 103.81, 125.58, 154.76, 193.9, 246.49, 316.64", \
          "62.844, 67.152, 73.428, 82.471, 95.15, 112.51, 136.23, 167.87, 210.12, 266.78, 342.18", \
          "67.392, 72.077, 78.924, 88.818, 102.72, 121.75, 147.69, 182.09, 227.79, 288.87, 370.02" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "13.537, 14.739, 16.584, 19.436, 23.823, 30.552, 41.028, 57.075, 81.758, 119.96, 178.78", \
          "14.632, 15.855, 17.726, 20.609, 25.031, 31.795, 42.303, 58.377, 83.082, 121.3, 180.13", \
          "16.627, 17.904, 19.845, 22.812, 27.327, 34.185, 44.782, 60.93, 85.693, 123.95, 182.81", \
          "20, 21.417, 23.54, 26.732, 31.502, 38.623, 49.471, 65.835, 90.771, 129.16, 188.12", \
          "22.335, 23.882, 26.177, 29.588, 34.612, 42.004, 53.119, 69.718, 94.847, 133.38, 192.45", \
          "25.121, 26.855, 29.403, 33.14, 38.556, 46.38, 57.932, 74.931, 100.4, 139.2, 198.46", \
          "28.35, 30.339, 33.238, 37.44, 43.431, 51.911, 64.159, 81.817, 107.86, 147.13, 206.74", \
          "32.049, 34.367, 37.728, 42.558, 49.353, 58.789, 72.101, 90.819, 117.83, 157.91, 218.17", \
          "36.199, 38.917, 42.845, 48.461, 56.293, 67.02, 81.843, 102.16, 130.71, 172.17, 233.54", \
          "40.982, 44.173, 48.776, 55.339, 64.451, 76.828, 93.688, 116.29, 147.22, 190.91, 254.2", \
          "44.151, 47.652, 52.698, 59.882, 69.839, 83.332, 101.62, 125.91, 158.67, 204.2, 269.14", \
          "47.687, 51.527, 57.052, 64.906, 75.776, 90.48, 110.35, 136.58, 171.56, 219.39, 286.5", \
          "50.472, 54.571, 60.462, 68.823, 80.379, 95.997, 117.08, 144.83, 181.6, 231.38, 300.39", \
          "53.562, 57.943, 64.227, 73.128, 85.411, 101.99, 124.36, 153.75, 192.51, 244.53, 315.81", \
          "58.501, 63.319, 70.208, 79.93, 93.3, 111.31, 135.58, 167.45, 209.31, 264.98, 340.09", \
          "64.288, 69.602, 77.168, 87.796, 102.34, 121.87, 148.14, 182.64, 227.92, 287.77, 367.53" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "13.225, 15.069, 17.9, 22.286, 29.047, 39.435, 55.631, 80.464, 118.68, 177.85, 268.97", \
          "14.352, 16.203, 19.042, 23.436, 30.205, 40.6, 56.801, 81.638, 119.86, 179.03, 270.15", \
          "16.506, 18.383, 21.251, 25.676, 32.474, 42.894, 59.116, 83.968, 122.2, 181.38, 272.5", \
          "20.467, 22.429, 25.398, 29.931, 36.834, 47.348, 63.649, 88.561, 126.84, 186.04, 277.19", \
          "23.461, 25.518, 28.6, 33.258, 40.289, 50.919, 67.318, 92.307, 130.64, 189.89, 281.06", \
          "27.317, 29.529, 32.801, 37.676, 44.93, 55.771, 72.354, 97.488, 135.93, 195.26, 286.49", \
          "32.188, 34.638, 38.21, 43.439, 51.074, 62.286, 79.203, 104.61, 143.26, 202.74, 294.08", \
          "38.288, 41.08, 45.101, 50.882, 59.137, 70.982, 88.491, 114.4, 153.44, 213.21, 304.76", \
          "45.731, 48.971, 53.602, 60.172, 69.363, 82.215, 100.72, 127.5, 167.26, 227.58, 319.53", \
          "54.926, 58.712, 64.118, 71.742, 82.26, 96.637, 116.74, 145.02, 186.06, 247.4, 340.1", \
          "61.273, 65.407, 71.323, 79.672, 91.152, 106.69, 128.1, 157.65, 199.83, 262.1, 355.52", \
          "68.505, 72.997, 79.451, 88.587, 101.15, 118.07, 141.07, 172.26, 215.96, 279.53, 373.96", \
          "74.274, 79.02, 85.863, 95.585, 108.98, 127, 151.33, 183.94, 229, 293.77, 389.15", \
          "80.722, 85.721, 92.957, 103.28, 117.56, 136.77, 162.61, 196.88, 243.6, 309.85, 406.46", \
          "91.089, 96.431, 104.21, 115.39, 130.96, 152, 180.22, 217.26, 266.85, 335.77, 434.63", \
          "103.28, 108.94, 117.25, 129.27, 146.15, 169.13, 200.03, 240.33, 293.48, 365.89, 467.8" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "15.96, 18.357, 22.038, 27.742, 36.534, 50.044, 71.105, 103.39, 153.08, 230, 348.45", \
          "16.535, 18.935, 22.621, 28.33, 37.13, 50.649, 71.719, 104.02, 153.71, 230.64, 349.1", \
          "17.679, 20.086, 23.782, 29.504, 38.32, 51.856, 72.946, 105.26, 154.98, 231.91, 350.38", \
          "19.942, 22.367, 26.087, 31.838, 40.689, 54.264, 75.394, 107.75, 157.5, 234.46, 352.96", \
          "21.797, 24.24, 27.982, 33.762, 42.645, 56.255, 77.421, 109.81, 159.59, 236.58, 355.09", \
          "24.377, 26.85, 30.629, 36.454, 45.387, 59.05, 80.27, 112.71, 162.53, 239.56, 358.1", \
          "27.946, 30.47, 34.311, 40.208, 49.222, 62.969, 84.272, 116.79, 166.68, 243.75, 362.33", \
          "32.897, 35.509, 39.457, 45.477, 54.622, 68.504, 89.939, 122.57, 172.56, 249.72, 368.36", \
          "39.601, 42.364, 46.494, 52.721, 62.087, 76.189, 97.834, 130.65, 180.8, 258.08, 376.81", \
          "48.684, 51.711, 56.158, 62.744, 72.488, 86.961, 108.95, 142.07, 192.47, 269.94, 388.82", \
          "55.302, 58.563, 63.292, 70.197, 80.277, 95.077, 117.37, 150.75, 201.36, 279, 398", \
          "63.026, 66.603, 71.716, 79.059, 89.596, 104.84, 127.55, 161.28, 212.17, 290.03, 409.19", \
          "69.234, 73.099, 78.563, 86.308, 97.269, 112.93, 136.02, 170.07, 221.22, 299.27, 418.58", \
          "76.146, 80.366, 86.266, 94.512, 106, 122.18, 145.75, 180.21, 231.68, 309.98, 429.47", \
          "87.059, 91.911, 98.594, 107.75, 120.22, 137.35, 161.8, 197, 249.06, 327.83, 447.64", \
          "99.407, 105.07, 112.78, 123.15, 136.92, 155.36, 181, 217.23, 270.11, 349.49, 469.76" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "11.508, 12.391, 13.743, 15.827, 19.024, 23.917, 31.521, 43.156, 61.04, 88.707, 131.3", \
          "13.505, 14.435, 15.849, 18.01, 21.297, 26.284, 33.98, 45.695, 63.644, 91.36, 133.99", \
          "16.686, 17.724, 19.286, 21.643, 25.171, 30.429, 38.408, 50.386, 68.562, 96.459, 139.23", \
          "21.375, 22.608, 24.447, 27.193, 31.232, 37.12, 45.823, 58.544, 77.415, 105.91, 149.15", \
          "24.435, 25.799, 27.83, 30.85, 35.27, 41.657, 50.978, 64.39, 83.965, 113.11, 156.9", \
          "28.073, 29.593, 31.853, 35.203, 40.085, 47.099, 57.237, 71.619, 92.251, 122.44, 167.17", \
          "32.392, 34.102, 36.637, 40.381, 45.815, 53.585, 64.738, 80.396, 102.51, 134.29, 180.52", \
          "37.525, 39.478, 42.358, 46.589, 52.694, 61.372, 73.756, 91.011, 115.1, 149.13, 197.69", \
          "43.455, 45.716, 49.034, 53.878, 60.811, 70.585, 84.43, 103.59, 130.12, 167.13, 218.99", \
          "50.273, 52.926, 56.807, 62.438, 70.435, 81.594, 97.236, 118.69, 148.17, 188.92, 245.24", \
          "54.641, 57.561, 61.829, 68.011, 76.758, 88.896, 105.79, 128.81, 160.27, 203.55, 263.01", \
          "59.292, 62.503, 67.198, 73.996, 83.595, 96.857, 115.19, 139.98, 173.65, 219.74, 282.71", \
          "62.77, 66.198, 71.216, 78.488, 88.752, 102.9, 122.39, 148.59, 183.98, 232.24, 297.95", \
          "66.439, 70.093, 75.45, 83.225, 94.207, 109.33, 130.1, 157.87, 195.16, 245.77, 314.44", \
          "71.924, 75.903, 81.752, 90.268, 102.33, 118.96, 141.73, 171.99, 212.29, 266.55, 339.76", \
          "77.852, 82.154, 88.501, 97.782, 110.99, 129.25, 154.26, 187.37, 231.11, 289.51, 367.77" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "14.451, 15.645, 17.478, 20.314, 24.681, 31.384, 41.827, 57.829, 82.45, 120.55, 179.24", \
          "15.29, 16.495, 18.342, 21.196, 25.583, 32.306, 42.768, 58.787, 83.421, 121.54, 180.22", \
          "16.864, 18.099, 19.984, 22.884, 27.323, 34.101, 44.613, 60.675, 85.343, 123.48, 182.19", \
          "19.659, 20.973, 22.962, 25.99, 30.574, 37.501, 48.157, 64.343, 89.11, 127.33, 186.09", \
          "21.687, 23.079, 25.172, 28.33, 33.065, 40.151, 50.962, 67.284, 92.161, 130.46, 189.28", \
          "24.19, 25.704, 27.958, 31.323, 36.302, 43.651, 54.725, 71.28, 96.352, 134.8, 193.74", \
          "27.181, 28.872, 31.369, 35.048, 40.407, 48.18, 59.688, 76.644, 102.06, 140.78, 199.91", \
          "30.664, 32.604, 35.445, 39.584, 45.515, 53.946, 66.158, 83.788, 109.79, 149, 208.5", \
          "34.541, 36.805, 40.101, 44.861, 51.592, 60.982, 74.268, 92.974, 119.97, 160.02, 220.18", \
          "38.835, 41.5, 45.369, 50.929, 58.722, 69.44, 84.29, 104.66, 133.27, 174.75, 236.08", \
          "41.529, 44.462, 48.716, 54.819, 63.349, 75.018, 91.035, 112.7, 142.64, 185.35, 247.74", \
          "44.384, 47.607, 52.28, 58.978, 68.324, 81.067, 98.441, 121.68, 153.28, 197.61, 261.41", \
          "46.528, 49.971, 54.96, 62.109, 72.077, 85.651, 104.1, 128.61, 161.62, 207.37, 272.45", \
          "48.811, 52.488, 57.814, 65.44, 76.07, 90.533, 110.15, 136.1, 170.73, 218.16, 284.81", \
          "52.287, 56.318, 62.148, 70.488, 82.104, 97.901, 119.3, 147.49, 184.76, 235.03, 304.44", \
          "56.154, 60.569, 66.946, 76.05, 88.714, 105.93, 129.25, 159.92, 200.23, 253.95, 326.85" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "15.222, 17.066, 19.897, 24.282, 31.043, 41.432, 57.628, 82.46, 120.68, 179.84, 270.96", \
          "16.362, 18.211, 21.05, 25.443, 32.212, 42.606, 58.808, 83.645, 121.87, 181.03, 272.15", \
          "18.543, 20.414, 23.278, 27.7, 34.497, 44.918, 61.141, 85.995, 124.23, 183.4, 274.53", \
          "22.559, 24.505, 27.459, 31.981, 38.881, 49.396, 65.702, 90.62, 128.9, 188.11, 279.26", \
          "25.602, 27.63, 30.685, 35.324, 42.345, 52.977, 69.384, 94.384, 132.73, 191.98, 283.17", \
          "29.532, 31.693, 34.916, 39.754, 46.989, 57.83, 74.427, 99.582, 138.05, 197.39, 288.63", \
          "34.512, 36.877, 40.365, 45.526, 53.121, 64.327, 81.265, 106.71, 145.4, 204.91, 296.27", \
          "40.776, 43.435, 47.316, 52.974, 61.149, 72.969, 90.505, 116.47, 155.58, 215.41, 307.01", \
          "48.459, 51.502, 55.914, 62.276, 71.313, 84.095, 102.62, 129.48, 169.36, 229.79, 321.82", \
          "58.01, 61.519, 66.601, 73.891, 84.13, 98.342, 118.43, 146.81, 188.02, 249.54, 342.41", \
          "64.636, 68.441, 73.962, 81.884, 92.981, 108.27, 129.59, 159.24, 201.62, 264.14, 357.79", \
          "72.214, 76.324, 82.304, 90.908, 102.96, 119.5, 142.33, 173.59, 217.53, 281.41, 376.15", \
          "78.277, 82.603, 88.915, 98.022, 110.8, 128.33, 152.4, 185.03, 230.34, 295.47, 391.25", \
          "85.069, 89.61, 96.256, 105.88, 119.43, 138.02, 163.47, 197.7, 244.66, 311.33, 408.4", \
          "96.016, 100.85, 107.96, 118.31, 132.96, 153.16, 180.78, 217.62, 267.41, 336.81, 436.26", \
          "108.92, 114.03, 121.57, 132.64, 148.41, 170.29, 200.3, 240.17, 293.4, 366.31, 468.96" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "15.524, 17.918, 21.594, 27.289, 36.066, 49.548, 70.565, 102.78, 152.37, 229.12, 347.32", \
          "15.945, 18.344, 22.027, 27.731, 36.517, 50.01, 71.037, 103.26, 152.85, 229.61, 347.82", \
          "16.786, 19.196, 22.894, 28.614, 37.421, 50.934, 71.98, 104.22, 153.83, 230.59, 348.81", \
          "18.469, 20.901, 24.626, 30.382, 39.228, 52.782, 73.867, 106.14, 155.77, 232.56, 350.79", \
          "19.866, 22.315, 26.064, 31.849, 40.727, 54.315, 75.433, 107.74, 157.39, 234.19, 352.44", \
          "21.835, 24.309, 28.092, 33.917, 42.841, 56.477, 77.64, 109.98, 159.67, 236.5, 354.75", \
          "24.611, 27.122, 30.951, 36.833, 45.823, 59.526, 80.753, 113.15, 162.88, 239.74, 358.02", \
          "28.566, 31.127, 35.022, 40.987, 50.069, 63.868, 85.186, 117.67, 167.46, 244.37, 362.68", \
          "34.119, 36.752, 40.74, 46.819, 56.032, 69.965, 91.412, 124, 173.88, 250.86, 369.22", \
          "42.028, 44.763, 48.884, 55.126, 64.524, 78.649, 100.28, 133.03, 183.03, 260.1, 378.54", \
          "48.086, 50.899, 55.121, 61.489, 71.029, 85.301, 107.07, 139.94, 190.04, 267.19, 385.67", \
          "55.49, 58.398, 62.745, 69.266, 78.98, 93.431, 115.37, 148.39, 198.61, 275.84, 394.39", \
          "61.717, 64.704, 69.156, 75.806, 85.665, 100.27, 122.35, 155.49, 205.81, 283.12, 401.73", \
          "68.952, 72.033, 76.606, 83.406, 93.435, 108.21, 130.47, 163.75, 214.18, 291.58, 410.25", \
          "81.068, 84.305, 89.081, 96.132, 106.44, 121.52, 144.05, 177.57, 228.2, 305.75, 424.52", \
          "95.877, 99.304, 104.33, 111.69, 122.35, 137.77, 160.65, 194.47, 245.34, 323.06, 441.96" \
          );
        }
      }
    }
  }

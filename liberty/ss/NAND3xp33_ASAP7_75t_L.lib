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
      capacitance : 0.42773;
      rise_capacitance : 0.41730;
      fall_capacitance : 0.43817;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40508;
      rise_capacitance : 0.40874;
      fall_capacitance : 0.40143;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42111;
      rise_capacitance : 0.42503;
      fall_capacitance : 0.41720;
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
        cell_rise (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "6.9313, 8.7691, 10.458, 13.031, 16.96, 22.97, 32.183, 46.327, 68.059, 101.47", \
          "8.5065, 10.525, 12.339, 15.054, 19.128, 25.276, 34.608, 48.847, 70.651, 104.11", \
          "10.463, 12.782, 14.826, 17.827, 22.229, 28.718, 38.375, 52.895, 74.925, 108.55", \
          "13.191, 15.959, 18.372, 21.868, 26.899, 34.13, 44.584, 59.881, 82.601, 116.8", \
          "14.932, 17.986, 20.636, 24.459, 29.928, 37.716, 48.83, 64.839, 88.252, 123.06", \
          "16.976, 20.375, 23.307, 27.514, 33.5, 41.971, 53.941, 70.942, 95.397, 131.19", \
          "19.35, 23.177, 26.45, 31.115, 37.712, 46.991, 60.009, 78.302, 104.22, 141.52", \
          "22.071, 26.425, 30.121, 35.349, 42.679, 52.91, 67.169, 87.05, 114.9, 154.34", \
          "25.152, 30.139, 34.355, 40.28, 48.511, 59.889, 75.61, 97.375, 127.6, 169.89", \
          "28.637, 34.34, 39.171, 45.944, 55.292, 68.082, 85.562, 109.55, 142.61, 188.44", \
          "30.902, 37.047, 42.272, 49.608, 59.718, 73.485, 92.177, 117.66, 152.61, 200.83", \
          "33.379, 39.97, 45.605, 53.542, 64.49, 79.358, 99.423, 126.58, 163.61, 214.48", \
          "35.293, 42.197, 48.127, 56.508, 68.091, 83.814, 104.96, 133.44, 172.09, 224.98", \
          "37.366, 44.575, 50.8, 59.632, 71.877, 88.515, 110.84, 140.77, 181.17, 236.23" \
          );
        }
        cell_fall (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "8.1892, 10.529, 12.691, 16, 21.067, 28.838, 40.769, 59.1, 87.278, 130.6", \
          "9.5952, 12.077, 14.335, 17.75, 22.924, 30.793, 42.807, 61.204, 89.431, 132.79", \
          "11.392, 14.132, 16.582, 20.228, 25.658, 33.786, 46.038, 64.636, 93.021, 136.5", \
          "13.911, 17.07, 19.856, 23.938, 29.904, 38.637, 51.514, 70.698, 99.586, 143.46", \
          "15.499, 18.938, 21.95, 26.339, 32.701, 41.92, 55.346, 75.094, 104.51, 148.84", \
          "17.335, 21.115, 24.402, 29.162, 36.013, 45.853, 60.023, 80.592, 110.83, 155.9", \
          "19.427, 23.627, 27.251, 32.461, 39.904, 50.508, 65.631, 87.319, 118.76, 165.01", \
          "21.763, 26.48, 30.521, 36.284, 44.447, 55.975, 72.27, 95.398, 128.5, 176.5", \
          "24.324, 29.657, 34.206, 40.654, 49.705, 62.359, 80.073, 104.97, 140.22, 190.65", \
          "27.106, 33.131, 38.278, 45.553, 55.698, 69.742, 89.184, 116.23, 154.14, 207.74", \
          "28.849, 35.3, 40.828, 48.649, 59.537, 74.539, 95.173, 123.69, 163.41, 219.22", \
          "30.701, 37.58, 43.502, 51.904, 63.606, 79.684, 101.67, 131.83, 173.58, 231.88", \
          "32.097, 39.275, 45.481, 54.311, 66.627, 83.539, 106.58, 138.05, 181.38, 241.63", \
          "33.577, 41.048, 47.536, 56.8, 69.757, 87.555, 111.75, 144.64, 189.69, 252.04" \
          );
        }
        rise_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "9.2367, 13.094, 16.687, 22.211, 30.705, 43.767, 63.855, 94.748, 142.26, 215.33", \
          "10.411, 14.286, 17.888, 23.421, 31.922, 44.99, 65.081, 95.977, 143.49, 216.56", \
          "12.369, 16.304, 19.938, 25.499, 34.024, 47.111, 67.216, 98.122, 145.64, 218.71", \
          "15.961, 20.092, 23.833, 29.496, 38.11, 51.267, 71.427, 102.37, 149.92, 223.01", \
          "18.679, 23.018, 26.881, 32.663, 41.383, 54.629, 74.857, 105.85, 153.43, 226.55", \
          "22.22, 26.89, 30.955, 36.944, 45.856, 59.266, 79.623, 110.71, 158.36, 231.53", \
          "26.78, 31.941, 36.327, 42.658, 51.901, 65.604, 86.2, 117.47, 165.26, 238.52", \
          "32.617, 38.452, 43.311, 50.175, 59.965, 74.174, 95.202, 126.82, 174.85, 248.29", \
          "40.102, 46.788, 52.292, 59.932, 70.57, 85.615, 107.39, 139.62, 188.13, 261.91", \
          "49.802, 57.472, 63.785, 72.467, 84.329, 100.67, 123.68, 156.98, 206.35, 280.77", \
          "56.833, 65.112, 71.957, 81.365, 94.134, 111.5, 135.54, 169.78, 219.92, 294.95", \
          "65.147, 74.04, 81.445, 91.649, 105.46, 124.06, 149.41, 184.89, 236.11, 311.99", \
          "71.986, 81.307, 89.117, 99.919, 114.55, 134.15, 160.62, 197.2, 249.4, 326.08", \
          "79.748, 89.485, 97.702, 109.12, 124.61, 145.33, 173.08, 210.97, 264.37, 342.06" \
          );
        }
        fall_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "13.065, 17.922, 22.448, 29.408, 40.111, 56.572, 81.886, 120.82, 180.69, 272.77", \
          "14.026, 18.891, 23.421, 30.385, 41.091, 57.554, 82.871, 121.8, 181.68, 273.76", \
          "15.665, 20.555, 25.099, 32.076, 42.794, 59.266, 84.59, 123.53, 183.41, 275.49", \
          "18.782, 23.759, 28.353, 35.378, 46.139, 62.646, 87.997, 126.95, 186.85, 278.94", \
          "21.228, 26.303, 30.955, 38.039, 48.852, 65.404, 90.789, 129.77, 189.68, 281.79", \
          "24.514, 29.755, 34.509, 41.696, 52.607, 69.242, 94.694, 133.73, 193.67, 285.8", \
          "28.889, 34.393, 39.315, 46.682, 57.766, 74.554, 100.13, 139.26, 199.27, 291.45", \
          "34.671, 40.563, 45.751, 53.411, 64.791, 81.851, 107.66, 146.96, 207.11, 299.39", \
          "42.29, 48.716, 54.292, 62.405, 74.266, 91.79, 118, 157.64, 218.04, 310.5", \
          "52.359, 59.459, 65.559, 74.323, 86.919, 105.19, 132.1, 172.33, 233.2, 326", \
          "59.73, 67.276, 73.744, 82.985, 96.153, 115.04, 142.55, 183.31, 244.61, 337.74", \
          "68.485, 76.502, 83.375, 93.164, 107.01, 126.68, 154.97, 196.44, 258.33, 351.93", \
          "75.702, 84.061, 91.238, 101.45, 115.85, 136.16, 165.14, 207.26, 269.71, 363.74", \
          "83.9, 92.603, 100.09, 110.76, 125.77, 146.81, 176.58, 219.49, 282.63, 377.23" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "8.0984, 9.9011, 11.566, 14.112, 18.006, 23.972, 33.124, 47.179, 68.778, 101.98", \
          "9.795, 11.735, 13.497, 16.154, 20.165, 26.244, 35.496, 49.632, 71.293, 104.54", \
          "11.986, 14.179, 16.135, 19.033, 23.322, 29.692, 39.223, 53.603, 75.462, 108.86", \
          "15.101, 17.699, 19.989, 23.336, 28.192, 35.227, 45.47, 60.543, 83.015, 116.92", \
          "17.106, 19.965, 22.476, 26.13, 31.396, 38.951, 49.803, 65.526, 88.627, 123.08", \
          "19.487, 22.655, 25.426, 29.442, 35.203, 43.408, 55.068, 71.716, 95.778, 131.14", \
          "22.313, 25.85, 28.93, 33.373, 39.716, 48.701, 61.37, 79.248, 104.69, 141.44", \
          "25.657, 29.639, 33.089, 38.042, 45.074, 54.977, 68.854, 88.271, 115.55, 154.32", \
          "29.614, 34.12, 38.014, 43.581, 51.438, 62.428, 77.727, 98.99, 128.59, 170.09", \
          "34.332, 39.43, 43.839, 50.135, 58.983, 71.278, 88.262, 111.7, 144.09, 189.05", \
          "37.54, 43.002, 47.74, 54.511, 64.021, 77.198, 95.32, 120.21, 154.46, 201.77", \
          "41.167, 46.998, 52.075, 59.35, 69.579, 83.731, 103.12, 129.62, 165.91, 215.84", \
          "47.232, 53.575, 59.139, 67.157, 78.482, 94.172, 115.6, 144.71, 184.27, 238.35" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "8.7621, 11.092, 13.251, 16.558, 21.627, 29.401, 41.338, 59.676, 87.862, 131.2", \
          "9.7645, 12.181, 14.406, 17.791, 22.948, 30.812, 42.832, 61.241, 89.484, 132.86", \
          "11.113, 13.664, 15.993, 19.516, 24.84, 32.894, 45.112, 63.709, 92.115, 135.62", \
          "13.178, 15.955, 18.46, 22.213, 27.829, 36.241, 48.873, 67.915, 96.756, 140.66", \
          "14.545, 17.503, 20.144, 24.067, 29.894, 38.567, 51.513, 70.918, 100.15, 144.43", \
          "16.138, 19.351, 22.182, 26.341, 32.451, 41.461, 54.81, 74.691, 104.46, 149.31", \
          "17.915, 21.484, 24.582, 29.074, 35.579, 45.041, 58.912, 79.404, 109.89, 155.53", \
          "19.797, 23.834, 27.3, 32.258, 39.319, 49.414, 63.988, 85.27, 116.67, 163.36", \
          "21.671, 26.286, 30.227, 35.811, 43.646, 54.635, 70.189, 92.534, 125.11, 173.15", \
          "23.417, 28.689, 33.199, 39.571, 48.431, 60.656, 77.596, 101.42, 135.58, 185.36", \
          "24.334, 30.009, 34.883, 41.78, 51.354, 64.48, 82.47, 107.43, 142.78, 193.83", \
          "25.154, 31.231, 36.48, 43.934, 54.295, 68.457, 87.695, 114.04, 150.84, 203.41", \
          "26.122, 32.751, 38.532, 46.804, 58.374, 74.208, 95.572, 124.39, 163.83, 219.12" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "11.303, 15.169, 18.772, 24.311, 32.828, 45.926, 66.07, 97.048, 144.69, 217.96", \
          "12.492, 16.372, 19.982, 25.528, 34.052, 47.155, 67.302, 98.283, 145.93, 219.2", \
          "14.49, 18.415, 22.05, 27.621, 36.166, 49.287, 69.448, 100.44, 148.09, 221.36", \
          "18.196, 22.27, 25.993, 31.652, 40.278, 53.466, 73.679, 104.71, 152.39, 225.68", \
          "21.027, 25.265, 29.089, 34.851, 43.574, 56.845, 77.125, 108.2, 155.92, 229.24", \
          "24.742, 29.245, 33.24, 39.183, 48.081, 61.506, 81.911, 113.09, 160.87, 234.24", \
          "29.553, 34.462, 38.73, 44.975, 54.175, 67.877, 88.515, 119.87, 167.79, 241.26", \
          "35.728, 41.21, 45.89, 52.611, 62.312, 76.493, 97.55, 129.25, 177.42, 251.07", \
          "43.635, 49.867, 55.12, 62.541, 73.023, 87.995, 109.78, 142.08, 190.73, 264.73", \
          "53.828, 60.956, 66.943, 75.317, 86.935, 103.13, 126.11, 159.48, 208.99, 283.65", \
          "61.172, 68.869, 75.348, 84.392, 96.856, 114.02, 138, 172.29, 222.58, 297.86", \
          "69.813, 78.093, 85.096, 94.881, 108.32, 126.66, 151.9, 187.41, 238.77, 314.91", \
          "84.894, 93.995, 101.77, 112.69, 127.72, 148.07, 175.61, 213.49, 267.03, 345" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "12.91, 17.756, 22.272, 29.218, 39.9, 56.328, 81.593, 120.45, 180.21, 272.12", \
          "13.684, 18.53, 23.045, 29.99, 40.669, 57.094, 82.353, 121.2, 180.95, 272.84", \
          "15.033, 19.881, 24.397, 31.341, 42.017, 58.436, 83.686, 122.52, 182.25, 274.12", \
          "17.702, 22.563, 27.083, 34.029, 44.703, 61.113, 86.348, 125.16, 184.85, 276.67", \
          "19.884, 24.762, 29.291, 36.243, 46.919, 63.325, 88.547, 127.34, 187, 278.78", \
          "22.924, 27.84, 32.388, 39.353, 50.037, 66.441, 91.651, 130.41, 190.04, 281.76", \
          "27.137, 32.129, 36.715, 43.713, 54.417, 70.828, 96.026, 134.76, 194.32, 285.97", \
          "32.93, 38.07, 42.733, 49.799, 60.554, 76.99, 102.18, 140.88, 200.38, 291.92", \
          "40.816, 46.236, 51.052, 58.256, 69.119, 85.622, 110.84, 149.5, 208.91, 300.31", \
          "51.408, 57.345, 62.451, 69.926, 81.013, 97.671, 122.96, 161.61, 220.92, 312.15", \
          "59.134, 65.546, 70.924, 78.661, 89.971, 106.79, 132.17, 170.84, 230.1, 321.2", \
          "68.171, 75.237, 80.999, 89.112, 100.75, 117.82, 143.36, 182.08, 241.29, 332.26", \
          "83.53, 91.938, 98.513, 107.44, 119.81, 137.47, 163.39, 202.29, 261.49, 352.25" \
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
          "9.1263, 10.919, 12.58, 15.123, 19.019, 24.994, 34.165, 48.253, 69.905, 103.19", \
          "10.876, 12.775, 14.512, 17.144, 21.137, 27.205, 36.46, 50.617, 72.323, 105.65", \
          "13.217, 15.327, 17.227, 20.063, 24.29, 30.607, 40.102, 54.471, 76.349, 109.81", \
          "16.629, 19.099, 21.297, 24.532, 29.262, 36.169, 46.295, 61.277, 83.7, 117.6", \
          "18.857, 21.564, 23.964, 27.48, 32.587, 39.968, 50.647, 66.217, 89.204, 123.6", \
          "21.536, 24.52, 27.158, 31.009, 36.576, 44.562, 55.988, 72.406, 96.27, 131.49", \
          "24.771, 28.082, 30.997, 35.242, 41.352, 50.071, 62.443, 80.008, 105.14, 141.64", \
          "28.692, 32.389, 35.633, 40.338, 47.085, 56.666, 70.182, 89.202, 116.06, 154.43", \
          "33.473, 37.619, 41.25, 46.5, 53.997, 64.589, 79.45, 100.23, 129.29, 170.22", \
          "39.367, 44.018, 48.093, 53.981, 62.361, 74.145, 90.582, 113.43, 145.15, 189.37", \
          "43.479, 48.443, 52.8, 59.1, 68.063, 80.641, 98.128, 122.34, 155.84, 202.32", \
          "48.213, 53.494, 58.144, 64.879, 74.47, 87.916, 106.56, 132.28, 167.73, 216.71", \
          "52.025, 57.53, 62.39, 69.444, 79.503, 93.61, 113.14, 140.02, 176.97, 227.87", \
          "56.283, 62.009, 67.078, 74.454, 84.996, 99.797, 120.28, 148.4, 186.95, 239.91" \
          );
        }
        cell_fall (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "10.251, 12.528, 14.646, 17.901, 22.905, 30.598, 42.428, 60.62, 88.597, 131.62", \
          "11.13, 13.44, 15.574, 18.843, 23.857, 31.559, 43.395, 61.591, 89.571, 132.6", \
          "12.059, 14.465, 16.648, 19.962, 25.015, 32.745, 44.603, 62.815, 90.805, 133.84", \
          "13.297, 15.971, 18.307, 21.767, 26.948, 34.784, 46.721, 64.991, 93.023, 136.09", \
          "14.008, 16.928, 19.416, 23.032, 28.359, 36.318, 48.353, 66.696, 94.78, 137.88", \
          "14.727, 17.987, 20.703, 24.567, 30.136, 38.313, 50.527, 69.007, 97.191, 140.36", \
          "15.393, 19.085, 22.117, 26.348, 32.302, 40.843, 53.371, 72.102, 100.47, 143.78", \
          "15.936, 20.131, 23.566, 28.299, 34.823, 43.941, 57, 76.175, 104.89, 148.45", \
          "16.286, 21.018, 24.922, 30.29, 37.591, 47.568, 61.472, 81.402, 110.74, 154.77", \
          "16.374, 21.635, 26.042, 32.14, 40.419, 51.575, 66.746, 87.891, 118.28, 163.16", \
          "16.275, 21.828, 26.528, 33.077, 42.003, 53.994, 70.131, 92.267, 123.57, 169.21", \
          "16.048, 21.872, 26.854, 33.857, 43.463, 56.386, 73.66, 97.028, 129.52, 176.19", \
          "15.798, 21.8, 26.974, 34.294, 44.393, 58.023, 76.204, 100.6, 134.13, 181.74", \
          "15.466, 21.633, 26.989, 34.617, 45.212, 59.577, 78.741, 104.3, 139.05, 187.8" \
          );
        }
        rise_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "13.403, 17.268, 20.869, 26.406, 34.92, 48.014, 68.151, 99.119, 146.74, 219.99", \
          "14.604, 18.478, 22.085, 27.628, 36.148, 49.246, 69.387, 100.36, 147.98, 221.23", \
          "16.633, 20.542, 24.169, 29.732, 38.271, 51.386, 71.539, 102.52, 150.15, 223.4", \
          "20.438, 24.461, 28.159, 33.797, 42.406, 55.582, 75.784, 106.8, 154.46, 227.73", \
          "23.374, 27.525, 31.306, 37.032, 45.727, 58.978, 79.243, 110.31, 158, 231.3", \
          "27.258, 31.621, 35.544, 41.425, 50.274, 63.666, 84.049, 115.21, 162.97, 236.31", \
          "32.327, 37.023, 41.176, 47.318, 56.437, 70.083, 90.684, 122.02, 169.91, 243.35", \
          "38.873, 44.054, 48.561, 55.12, 64.688, 78.774, 99.768, 131.42, 179.57, 253.19", \
          "47.284, 53.118, 58.129, 65.31, 75.584, 90.399, 112.08, 144.32, 192.92, 266.89", \
          "58.122, 64.764, 70.435, 78.476, 89.787, 105.74, 128.54, 161.8, 211.25, 285.86", \
          "65.911, 73.079, 79.2, 87.856, 99.945, 116.8, 140.54, 174.68, 224.89, 300.11", \
          "75.05, 82.767, 89.375, 98.716, 111.71, 129.66, 154.59, 189.9, 241.15, 317.22", \
          "82.514, 90.626, 97.595, 107.46, 121.17, 140.01, 165.96, 202.3, 254.5, 331.37", \
          "90.937, 99.443, 106.78, 117.19, 131.66, 151.49, 178.61, 216.18, 269.54, 347.4" \
          );
        }
        fall_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "12.461, 17.281, 21.773, 28.681, 39.306, 55.646, 80.777, 119.42, 178.86, 270.27", \
          "13.087, 17.907, 22.399, 29.308, 39.933, 56.273, 81.403, 120.05, 179.49, 270.9", \
          "14.185, 19.006, 23.498, 30.406, 41.031, 57.371, 82.501, 121.15, 180.59, 272", \
          "16.383, 21.203, 25.695, 32.603, 43.228, 59.568, 84.698, 123.35, 182.78, 274.2", \
          "18.203, 23.023, 27.515, 34.424, 45.048, 61.389, 86.519, 125.17, 184.6, 276.02", \
          "20.777, 25.597, 30.089, 36.998, 47.623, 63.963, 89.093, 127.74, 187.18, 278.59", \
          "24.417, 29.237, 33.729, 40.638, 51.263, 67.603, 92.733, 131.38, 190.82, 282.23", \
          "29.566, 34.386, 38.878, 45.786, 56.411, 72.751, 97.881, 136.53, 195.97, 287.38", \
          "36.846, 41.666, 46.158, 53.067, 63.692, 80.032, 105.16, 143.81, 203.25, 294.66", \
          "47.143, 51.963, 56.455, 63.364, 73.989, 90.329, 115.46, 154.11, 213.54, 304.96", \
          "55.044, 59.864, 64.356, 71.264, 81.889, 98.229, 123.36, 162.01, 221.45, 312.86", \
          "64.72, 69.54, 74.032, 80.941, 91.566, 107.91, 133.04, 171.68, 231.12, 322.53", \
          "72.515, 77.439, 81.986, 88.944, 99.611, 115.98, 141.14, 179.81, 239.26, 330.67", \
          "80.422, 85.78, 90.554, 97.721, 108.56, 125.08, 150.33, 189.07, 248.57, 340.03" \
          );
        }
      }
    }
  }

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
      capacitance : 0.42784;
      rise_capacitance : 0.41707;
      fall_capacitance : 0.43862;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40582;
      rise_capacitance : 0.40771;
      fall_capacitance : 0.40393;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42054;
      rise_capacitance : 0.42403;
      fall_capacitance : 0.41704;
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
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "7.5543, 9.3744, 11.057, 13.64, 17.626, 23.669, 32.917, 47.135, 69.051, 102.76", \
          "9.0239, 10.961, 12.719, 15.383, 19.448, 25.561, 34.867, 49.13, 71.079, 104.81", \
          "11.018, 13.22, 15.161, 18.029, 22.305, 28.614, 38.087, 52.484, 74.535, 108.34", \
          "13.752, 16.506, 18.855, 22.215, 27.038, 33.894, 43.871, 58.696, 81.086, 115.14", \
          "15.357, 18.516, 21.182, 24.947, 30.254, 37.63, 48.122, 63.414, 86.194, 120.55", \
          "17.102, 20.741, 23.797, 28.082, 34.042, 42.165, 53.445, 69.496, 92.942, 127.84", \
          "19.021, 23.202, 26.709, 31.613, 38.391, 47.512, 59.923, 77.14, 101.68, 137.5", \
          "21.222, 26.003, 30.01, 35.615, 43.358, 53.724, 67.652, 86.562, 112.81, 150.19", \
          "23.832, 29.27, 33.814, 40.169, 48.962, 60.751, 76.533, 97.69, 126.4, 166.21", \
          "27.138, 33.326, 38.457, 45.612, 55.519, 68.852, 86.763, 110.71, 142.76, 186.15", \
          "29.517, 36.205, 41.712, 49.36, 59.936, 74.195, 93.418, 119.18, 153.56, 199.64", \
          "32.333, 39.584, 45.5, 53.669, 64.929, 80.119, 100.67, 128.34, 165.29, 214.5", \
          "34.653, 42.352, 48.585, 57.146, 68.904, 84.757, 106.26, 135.3, 174.18, 225.87", \
          "37.315, 45.514, 52.095, 61.077, 73.354, 89.878, 112.33, 142.76, 183.66, 238.02" \
          );
        }
        cell_fall (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "8.6442, 10.968, 13.122, 16.436, 21.558, 29.334, 41.243, 59.559, 87.8, 131.24", \
          "9.9144, 12.334, 14.549, 17.925, 23.108, 30.937, 42.888, 61.237, 89.501, 132.96", \
          "11.687, 14.332, 16.697, 20.238, 25.585, 33.561, 45.635, 64.081, 92.418, 135.93", \
          "14.186, 17.33, 20.052, 24.009, 29.802, 38.207, 50.663, 69.424, 98.003, 141.69", \
          "15.667, 19.196, 22.211, 26.53, 32.739, 41.571, 54.432, 73.545, 102.41, 146.31", \
          "17.265, 21.267, 24.656, 29.46, 36.255, 45.727, 59.231, 78.934, 108.3, 152.58", \
          "18.982, 23.532, 27.37, 32.776, 40.341, 50.71, 65.177, 85.822, 116.02, 161", \
          "20.879, 26.044, 30.394, 36.507, 45.018, 56.563, 72.389, 94.467, 126.04, 172.2", \
          "23.034, 28.869, 33.772, 40.66, 50.243, 63.194, 80.771, 104.85, 138.49, 186.57", \
          "25.649, 32.237, 37.742, 45.462, 56.209, 70.751, 90.441, 117.14, 153.73, 204.79", \
          "27.482, 34.561, 40.445, 48.675, 60.125, 75.643, 96.684, 125.17, 163.91, 217.3", \
          "29.617, 37.242, 43.531, 52.292, 64.461, 80.969, 103.41, 133.82, 175.01, 231.19", \
          "31.359, 39.411, 46.01, 55.164, 67.853, 85.069, 108.52, 140.36, 183.45, 241.9", \
          "33.342, 41.868, 48.802, 58.374, 71.597, 89.53, 114, 147.31, 192.42, 253.4" \
          );
        }
        rise_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "9.3229, 13.17, 16.755, 22.287, 30.863, 43.907, 63.907, 94.688, 142.16, 215.2", \
          "10.517, 14.385, 17.982, 23.525, 32.109, 45.159, 65.164, 95.949, 143.43, 216.47", \
          "12.488, 16.428, 20.062, 25.64, 34.254, 47.328, 67.35, 98.148, 145.63, 218.68", \
          "16.061, 20.221, 23.98, 29.679, 38.4, 51.56, 71.649, 102.49, 150.02, 223.09", \
          "18.743, 23.128, 27.023, 32.859, 41.707, 54.973, 75.144, 106.05, 153.62, 226.72", \
          "22.211, 26.936, 31.049, 37.115, 46.185, 59.642, 79.968, 110.99, 158.64, 231.8", \
          "26.665, 31.867, 36.308, 42.74, 52.179, 65.97, 86.576, 117.82, 165.63, 238.91", \
          "32.436, 38.263, 43.168, 50.147, 60.175, 74.53, 95.63, 127.28, 175.4, 248.9", \
          "39.867, 46.434, 51.931, 59.66, 70.555, 85.795, 107.72, 140.07, 188.75, 262.67", \
          "49.716, 57.094, 63.295, 71.981, 84.071, 100.63, 123.88, 157.44, 207.12, 281.81", \
          "56.933, 64.79, 71.433, 80.753, 93.687, 111.25, 135.56, 170.14, 220.71, 296.11", \
          "65.529, 73.853, 80.944, 90.934, 104.8, 123.53, 149.15, 185.04, 236.81, 313.19", \
          "72.631, 81.273, 88.679, 99.156, 113.73, 133.38, 160.08, 197.11, 249.95, 327.24", \
          "80.786, 89.734, 97.451, 108.42, 123.74, 144.38, 172.3, 210.67, 264.8, 343.23" \
          );
        }
        fall_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "13.066, 17.912, 22.43, 29.405, 40.218, 56.667, 81.888, 120.71, 180.58, 272.69", \
          "14.03, 18.884, 23.407, 30.385, 41.202, 57.653, 82.876, 121.7, 181.57, 273.68", \
          "15.672, 20.552, 25.089, 32.082, 42.91, 59.371, 84.601, 123.43, 183.3, 275.42", \
          "18.792, 23.761, 28.349, 35.392, 46.264, 62.762, 88.02, 126.86, 186.76, 278.88", \
          "21.241, 26.311, 30.959, 38.061, 48.989, 65.532, 90.826, 129.7, 189.61, 281.74", \
          "24.519, 29.756, 34.508, 41.717, 52.745, 69.373, 94.735, 133.66, 193.6, 285.77", \
          "28.87, 34.369, 39.291, 46.682, 57.888, 74.671, 100.16, 139.18, 199.2, 291.41", \
          "34.659, 40.547, 45.736, 53.426, 64.936, 81.997, 107.72, 146.93, 207.08, 299.39", \
          "42.241, 48.653, 54.227, 62.37, 74.368, 91.897, 118.03, 157.58, 217.99, 310.49", \
          "52.346, 59.418, 65.511, 74.303, 87.047, 105.33, 132.18, 172.32, 233.22, 326.07", \
          "59.741, 67.245, 73.697, 82.963, 96.28, 115.18, 142.63, 183.32, 244.65, 337.85", \
          "68.516, 76.473, 83.318, 93.121, 107.12, 126.79, 155.02, 196.43, 258.38, 352.05", \
          "75.739, 84.023, 91.161, 101.38, 115.92, 136.23, 165.14, 207.2, 269.71, 363.84", \
          "84.005, 92.617, 100.06, 110.72, 125.86, 146.89, 176.6, 219.45, 282.67, 377.38" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "8.5346, 10.336, 12.007, 14.575, 18.543, 24.564, 33.781, 47.955, 69.806, 103.41", \
          "10.102, 11.994, 13.725, 16.36, 20.395, 26.477, 35.746, 49.961, 71.842, 105.47", \
          "12.3, 14.406, 16.288, 19.096, 23.315, 29.572, 38.994, 53.334, 75.311, 109.01", \
          "15.462, 18.028, 20.258, 23.494, 28.199, 34.952, 44.842, 59.588, 81.891, 115.84", \
          "17.402, 20.314, 22.82, 26.413, 31.553, 38.783, 49.154, 64.343, 87.022, 121.26", \
          "19.583, 22.908, 25.757, 29.813, 35.543, 43.461, 54.57, 70.481, 93.804, 128.57", \
          "22.064, 25.854, 29.098, 33.708, 40.183, 49.022, 61.191, 78.213, 102.59, 138.27", \
          "24.997, 29.292, 32.972, 38.206, 45.557, 55.548, 69.142, 87.776, 113.8, 151", \
          "28.563, 33.39, 37.526, 43.419, 51.72, 63.024, 78.357, 99.126, 127.53, 167.08", \
          "33.157, 38.563, 43.179, 49.756, 59.048, 71.766, 89.087, 112.5, 144.11, 187.15", \
          "40.465, 46.641, 51.863, 59.268, 69.726, 84.116, 103.89, 130.81, 167.1, 215.77", \
          "47.517, 54.347, 60.056, 68.091, 79.391, 94.951, 116.45, 145.97, 186.01, 239.64" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "9.6834, 11.975, 14.105, 17.385, 22.46, 30.168, 41.973, 60.132, 88.128, 131.19", \
          "10.531, 12.876, 15.042, 18.363, 23.479, 31.224, 43.061, 61.244, 89.26, 132.34", \
          "11.789, 14.26, 16.513, 19.931, 25.147, 32.984, 44.901, 63.148, 91.211, 134.32", \
          "13.701, 16.474, 18.944, 22.614, 28.1, 36.197, 48.345, 66.782, 94.992, 138.21", \
          "14.889, 17.922, 20.585, 24.49, 30.238, 38.599, 50.991, 69.636, 98.012, 141.35", \
          "16.186, 19.568, 22.499, 26.74, 32.88, 41.651, 54.44, 73.437, 102.1, 145.67", \
          "17.553, 21.377, 24.659, 29.354, 36.046, 45.425, 58.832, 78.406, 107.56, 151.52", \
          "18.973, 23.336, 27.056, 32.334, 39.764, 49.999, 64.329, 84.816, 114.8, 159.44", \
          "20.428, 25.42, 29.656, 35.631, 43.972, 55.318, 70.922, 92.756, 124.04, 169.82", \
          "21.979, 27.712, 32.548, 39.338, 48.762, 61.476, 78.743, 102.46, 135.7, 183.32", \
          "24.021, 30.8, 36.462, 44.351, 55.226, 69.806, 89.446, 116.06, 152.57, 203.55", \
          "25.746, 33.441, 39.803, 48.596, 60.631, 76.685, 98.235, 127.3, 166.81, 221.11" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "11.346, 15.202, 18.797, 24.346, 32.946, 46.028, 66.086, 96.957, 144.57, 217.82", \
          "12.563, 16.436, 20.041, 25.599, 34.207, 47.295, 67.358, 98.233, 145.85, 219.1", \
          "14.588, 18.516, 22.153, 27.741, 36.378, 49.489, 69.569, 100.46, 148.08, 221.34", \
          "18.293, 22.397, 26.139, 31.835, 40.571, 53.767, 73.914, 104.85, 152.51, 225.8", \
          "21.099, 25.384, 29.243, 35.062, 43.916, 57.214, 77.444, 108.44, 156.15, 229.47", \
          "24.745, 29.312, 33.359, 39.384, 48.445, 61.927, 82.311, 113.43, 161.23, 234.61", \
          "29.442, 34.415, 38.748, 45.102, 54.507, 68.312, 88.974, 120.32, 168.28, 241.78", \
          "35.534, 41.049, 45.792, 52.641, 62.595, 76.94, 98.092, 129.84, 178.13, 251.86", \
          "43.36, 49.532, 54.806, 62.337, 73.097, 88.289, 110.25, 142.72, 191.58, 265.75", \
          "53.682, 60.595, 66.508, 74.914, 86.784, 103.23, 126.49, 160.16, 210.04, 285.02", \
          "70.155, 77.951, 84.682, 94.288, 107.81, 126.3, 151.85, 187.83, 239.83, 316.56", \
          "85.967, 94.357, 101.67, 112.18, 127.05, 147.34, 175.09, 213.49, 267.86, 346.69" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "12.971, 17.804, 22.312, 29.271, 40.059, 56.471, 81.637, 120.37, 180.11, 272.02", \
          "13.738, 18.572, 23.08, 30.037, 40.824, 57.233, 82.393, 121.12, 180.85, 272.74", \
          "15.079, 19.914, 24.422, 31.379, 42.162, 58.566, 83.718, 122.43, 182.14, 274", \
          "17.733, 22.579, 27.091, 34.05, 44.832, 61.228, 86.364, 125.05, 184.71, 276.51", \
          "19.91, 24.772, 29.292, 36.256, 47.039, 63.431, 88.556, 127.22, 186.85, 278.6", \
          "22.937, 27.834, 32.371, 39.348, 50.137, 66.528, 91.64, 130.28, 189.86, 281.54", \
          "27.129, 32.095, 36.666, 43.672, 54.481, 70.876, 95.976, 134.58, 194.1, 285.68", \
          "32.941, 38.049, 42.693, 49.762, 60.617, 77.034, 102.13, 140.69, 200.13, 291.57", \
          "40.799, 46.185, 50.976, 58.176, 69.131, 85.608, 110.72, 149.24, 208.58, 299.83", \
          "51.4, 57.334, 62.418, 69.886, 81.056, 97.676, 122.85, 161.34, 220.56, 311.56", \
          "67.929, 75.168, 80.965, 89.096, 100.82, 117.83, 143.23, 181.77, 240.82, 331.45", \
          "82.676, 91.632, 98.386, 107.43, 119.92, 137.51, 163.27, 201.96, 260.94, 351.23" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "9.4651, 11.26, 12.927, 15.492, 19.457, 25.477, 34.695, 48.87, 70.724, 104.34", \
          "11.116, 12.988, 14.707, 17.332, 21.359, 27.436, 36.704, 50.919, 72.803, 106.44", \
          "13.469, 15.525, 17.378, 20.16, 24.358, 30.603, 40.021, 54.361, 76.343, 110.05", \
          "16.941, 19.399, 21.562, 24.733, 29.384, 36.103, 45.979, 60.726, 83.041, 117", \
          "19.131, 21.891, 24.3, 27.795, 32.849, 40.021, 50.365, 65.554, 88.252, 122.52", \
          "21.652, 24.773, 27.486, 31.399, 36.997, 44.817, 55.874, 71.777, 95.125, 129.94", \
          "24.595, 28.117, 31.179, 35.588, 41.866, 50.546, 62.616, 79.607, 104.01, 139.75", \
          "28.162, 32.114, 35.555, 40.518, 47.588, 57.33, 70.743, 89.293, 115.33, 152.61", \
          "32.594, 36.987, 40.817, 46.355, 54.271, 65.208, 80.24, 100.82, 129.18, 168.82", \
          "38.398, 43.253, 47.481, 53.601, 62.385, 74.591, 91.446, 114.51, 145.95, 189.02", \
          "42.653, 47.791, 52.257, 58.718, 68.004, 80.951, 98.91, 123.56, 157.12, 202.72", \
          "47.736, 53.177, 57.887, 64.692, 74.472, 88.148, 107.21, 133.5, 169.36, 217.87", \
          "56.803, 62.722, 67.805, 75.111, 85.59, 100.27, 120.87, 149.51, 188.84, 242.06" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "10.554, 12.828, 14.946, 18.21, 23.265, 30.947, 42.717, 60.823, 88.743, 131.69", \
          "11.083, 13.386, 15.524, 18.812, 23.892, 31.598, 43.39, 61.515, 89.448, 132.4", \
          "11.895, 14.266, 16.451, 19.795, 24.933, 32.696, 44.537, 62.703, 90.668, 133.65", \
          "13.177, 15.719, 18.029, 21.518, 26.815, 34.731, 46.71, 64.991, 93.046, 136.09", \
          "13.987, 16.687, 19.115, 22.746, 28.202, 36.276, 48.402, 66.806, 94.959, 138.08", \
          "14.853, 17.782, 20.385, 24.232, 29.935, 38.264, 50.631, 69.246, 97.568, 140.82", \
          "15.7, 18.942, 21.789, 25.949, 32.022, 40.747, 53.503, 72.469, 101.08, 144.56", \
          "16.431, 20.079, 23.254, 27.844, 34.447, 43.764, 57.132, 76.675, 105.79, 149.66", \
          "16.912, 21.055, 24.639, 29.779, 37.087, 47.23, 61.496, 81.936, 111.87, 156.42", \
          "17.017, 21.752, 25.829, 31.646, 39.847, 51.084, 66.61, 88.388, 119.62, 165.32", \
          "16.846, 21.971, 26.375, 32.642, 41.446, 53.442, 69.881, 92.678, 124.95, 171.62", \
          "16.465, 22.02, 26.78, 33.537, 42.999, 55.837, 73.314, 97.317, 130.87, 178.79", \
          "15.494, 21.742, 27.068, 34.596, 45.09, 59.257, 78.414, 104.45, 140.3, 190.55" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "13.432, 17.282, 20.873, 26.414, 35.003, 48.068, 68.101, 98.933, 146.49, 219.65", \
          "14.669, 18.533, 22.132, 27.681, 36.277, 49.349, 69.387, 100.22, 147.78, 220.94", \
          "16.74, 20.647, 24.272, 29.849, 38.472, 51.565, 71.62, 102.47, 150.03, 223.2", \
          "20.561, 24.61, 28.325, 33.997, 42.712, 55.886, 76.007, 106.91, 154.51, 227.7", \
          "23.478, 27.676, 31.49, 37.271, 46.095, 59.367, 79.57, 110.53, 158.18, 231.41", \
          "27.291, 31.722, 35.699, 41.663, 50.677, 64.125, 84.479, 115.56, 163.31, 236.6", \
          "32.233, 37.004, 41.228, 47.485, 56.815, 70.569, 91.196, 122.5, 170.42, 243.84", \
          "38.667, 43.903, 48.484, 55.182, 65.015, 79.28, 100.38, 132.1, 180.34, 254", \
          "46.953, 52.761, 57.809, 65.116, 75.685, 90.745, 112.63, 145.06, 193.88, 267.99", \
          "57.885, 64.348, 69.963, 78.053, 89.632, 105.86, 128.99, 162.59, 212.45, 287.38", \
          "65.855, 72.717, 78.693, 87.305, 99.595, 116.7, 140.8, 175.4, 226.15, 301.84", \
          "75.308, 82.567, 88.914, 98.08, 111.16, 129.27, 154.56, 190.41, 242.37, 319.09", \
          "92.005, 99.806, 106.68, 116.66, 130.94, 150.7, 178.05, 216.22, 270.51, 349.34" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "12.477, 17.285, 21.77, 28.692, 39.425, 55.752, 80.786, 119.32, 178.75, 270.18", \
          "13.103, 17.912, 22.396, 29.319, 40.051, 56.378, 81.413, 119.94, 179.38, 270.81", \
          "14.202, 19.011, 23.495, 30.418, 41.15, 57.477, 82.512, 121.04, 180.47, 271.91", \
          "16.399, 21.208, 25.693, 32.616, 43.348, 59.675, 84.71, 123.24, 182.67, 274.1", \
          "18.223, 23.032, 27.517, 34.44, 45.172, 61.5, 86.535, 125.07, 184.5, 275.93", \
          "20.792, 25.602, 30.087, 37.011, 47.744, 64.071, 89.106, 127.64, 187.07, 278.5", \
          "24.415, 29.226, 33.712, 40.636, 51.369, 67.697, 92.733, 131.26, 190.7, 282.13", \
          "29.572, 34.385, 38.873, 45.798, 56.532, 72.861, 97.897, 136.43, 195.86, 287.29", \
          "36.808, 41.627, 46.117, 53.044, 63.781, 80.111, 105.15, 143.68, 203.11, 294.55", \
          "47.103, 51.932, 56.428, 63.36, 74.101, 90.435, 115.47, 154.01, 213.44, 304.88", \
          "54.98, 59.82, 64.321, 71.258, 82.004, 98.341, 123.38, 161.92, 221.35, 312.79", \
          "64.597, 69.453, 73.962, 80.907, 91.659, 108, 133.05, 171.59, 231.02, 322.46", \
          "82.054, 86.947, 91.475, 98.439, 109.21, 125.56, 150.61, 189.16, 248.6, 340.04" \
          );
        }
      }
    }
  }

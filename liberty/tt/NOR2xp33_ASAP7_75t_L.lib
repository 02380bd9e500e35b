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
      capacitance : 0.32256;
      rise_capacitance : 0.32254;
      fall_capacitance : 0.32257;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32537;
      rise_capacitance : 0.33581;
      fall_capacitance : 0.31493;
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
        cell_rise (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.3803, 8.5927, 10.621, 13.72, 18.486, 25.705, 36.713, 53.501, 79.293, 118.64", \
          "7.38, 9.7144, 11.815, 14.988, 19.823, 27.099, 38.153, 54.976, 80.792, 120.16", \
          "8.4342, 10.994, 13.239, 16.565, 21.55, 28.958, 40.121, 57.028, 82.907, 122.31", \
          "9.8243, 12.834, 15.392, 19.077, 24.441, 32.211, 43.692, 60.859, 86.94, 126.49", \
          "10.618, 13.954, 16.753, 20.732, 26.43, 34.543, 46.349, 63.797, 90.106, 129.83", \
          "11.469, 15.197, 18.294, 22.652, 28.803, 37.41, 49.714, 67.621, 94.321, 134.36", \
          "12.399, 16.582, 20.031, 24.847, 31.572, 40.847, 53.871, 72.488, 99.83, 140.4", \
          "13.466, 18.179, 22.034, 27.383, 34.799, 44.919, 58.923, 78.584, 106.94, 148.4", \
          "14.738, 20.074, 24.388, 30.333, 38.524, 49.633, 64.859, 85.925, 115.77, 158.64", \
          "16.36, 22.463, 27.318, 33.937, 42.99, 55.207, 71.868, 94.714, 126.6, 171.59" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.442, 8.4509, 10.289, 13.096, 17.411, 23.944, 33.905, 49.095, 72.431, 108.03", \
          "8.1542, 10.333, 12.275, 15.187, 19.601, 26.219, 36.247, 51.489, 74.862, 110.49", \
          "9.9448, 12.434, 14.581, 17.721, 22.366, 29.194, 39.401, 54.783, 78.263, 113.96", \
          "12.388, 15.445, 18.011, 21.656, 26.866, 34.263, 44.997, 60.829, 84.668, 120.64", \
          "13.892, 17.324, 20.188, 24.219, 29.899, 37.813, 49.069, 65.38, 89.626, 125.91", \
          "15.65, 19.5, 22.706, 27.201, 33.482, 42.107, 54.135, 71.206, 96.135, 132.99", \
          "17.779, 22.077, 25.654, 30.671, 37.664, 47.192, 60.281, 78.482, 104.5, 142.31", \
          "20.492, 25.27, 29.24, 34.814, 42.598, 53.194, 67.644, 87.422, 115.1, 154.46", \
          "24.032, 29.328, 33.704, 39.847, 48.447, 60.2, 76.232, 98.011, 127.99, 169.69", \
          "28.851, 34.744, 39.557, 46.284, 55.71, 68.656, 86.413, 110.56, 143.53, 188.58" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "8.7424, 13.564, 18.006, 24.816, 35.313, 51.237, 75.542, 112.63, 169.62, 256.57", \
          "9.5949, 14.419, 18.863, 25.674, 36.172, 52.097, 76.403, 113.49, 170.48, 257.44", \
          "10.814, 15.649, 20.097, 26.912, 37.414, 53.341, 77.648, 114.74, 171.73, 258.68", \
          "13.193, 18.071, 22.538, 29.368, 39.882, 55.818, 80.132, 117.22, 174.22, 261.18", \
          "15.113, 20.044, 24.535, 31.386, 41.916, 57.865, 82.187, 119.29, 176.29, 263.24", \
          "17.736, 22.77, 27.309, 34.2, 44.762, 60.734, 85.073, 122.18, 179.19, 266.16", \
          "21.281, 26.51, 31.139, 38.108, 48.732, 64.75, 89.123, 126.26, 183.28, 270.26", \
          "26.045, 31.635, 36.437, 43.556, 54.301, 70.41, 94.849, 132.03, 189.08, 276.08", \
          "32.228, 38.462, 43.581, 50.98, 61.956, 78.242, 102.81, 140.08, 197.2, 284.24", \
          "40.156, 47.511, 53.205, 61.127, 72.542, 89.168, 113.99, 151.44, 208.68, 295.81" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "8.3716, 12.394, 16.098, 21.777, 30.53, 43.807, 64.072, 94.994, 142.51, 215.01", \
          "9.5876, 13.632, 17.348, 23.036, 31.797, 45.08, 65.349, 96.273, 143.79, 216.29", \
          "11.24, 15.348, 19.096, 24.813, 33.598, 46.899, 67.182, 98.116, 145.64, 218.15", \
          "14.24, 18.544, 22.398, 28.214, 37.086, 50.456, 70.791, 101.76, 149.32, 221.84", \
          "16.502, 21.004, 24.972, 30.902, 39.876, 53.33, 73.73, 104.75, 152.34, 224.88", \
          "19.442, 24.241, 28.393, 34.512, 43.664, 57.27, 77.792, 108.9, 156.56, 229.15", \
          "23.247, 28.458, 32.885, 39.304, 48.755, 62.627, 83.369, 114.65, 162.43, 235.11", \
          "28.228, 33.972, 38.785, 45.653, 55.579, 69.9, 91.032, 122.63, 170.65, 243.5", \
          "34.716, 41.082, 46.386, 53.867, 64.492, 79.52, 101.3, 133.45, 181.91, 255.08", \
          "43.409, 50.451, 56.336, 64.599, 76.188, 92.273, 115.1, 148.19, 197.43, 271.2" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 1.78, 2.2, 2.72, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.0435, 8.2929, 10.346, 13.476, 18.283, 21.539, 25.559, 30.532, 36.65, 53.562, 79.543, 119.18", \
          "7.544, 10.018, 12.202, 15.461, 20.385, 23.693, 27.758, 32.772, 38.925, 55.894, 81.916, 121.58", \
          "9.0091, 11.869, 14.3, 17.826, 23.013, 26.441, 30.619, 35.735, 41.98, 59.099, 85.232, 124.97", \
          "10.859, 14.396, 17.312, 21.411, 27.225, 30.967, 35.45, 40.858, 47.373, 64.964, 91.47, 131.49", \
          "11.929, 15.908, 19.162, 23.691, 30.02, 34.037, 38.801, 44.488, 51.275, 69.365, 96.289, 136.63", \
          "13.13, 17.607, 21.251, 26.295, 33.276, 37.662, 42.816, 48.908, 56.102, 74.98, 102.61, 143.52", \
          "14.538, 19.567, 23.642, 29.266, 37.018, 41.86, 47.516, 54.151, 61.914, 81.96, 110.7, 152.58", \
          "16.289, 21.946, 26.491, 32.748, 41.361, 46.733, 52.993, 60.306, 68.81, 90.483, 120.92, 164.37", \
          "18.537, 24.924, 29.985, 36.909, 46.429, 52.37, 59.295, 67.38, 76.763, 100.5, 133.28, 179.12", \
          "21.571, 28.862, 34.517, 42.169, 52.635, 59.168, 66.794, 75.712, 86.073, 112.25, 148.08, 197.31" \
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 1.78, 2.2, 2.72, 3.36, 5.13, 7.85, 12");
          values ( \
          "5.7881, 7.8218, 9.6758, 12.501, 16.837, 19.774, 23.397, 27.88, 33.395, 48.638, 72.053, 107.77", \
          "7.338, 9.5974, 11.585, 14.544, 19.003, 21.994, 25.667, 30.193, 35.746, 51.049, 74.508, 110.26", \
          "8.8629, 11.506, 13.743, 16.974, 21.704, 24.821, 28.611, 33.246, 38.894, 54.358, 77.936, 113.77", \
          "10.82, 14.133, 16.856, 20.663, 26.032, 29.471, 33.576, 38.512, 44.443, 60.402, 84.374, 120.5", \
          "11.974, 15.727, 18.787, 23.024, 28.91, 32.627, 37.018, 42.241, 48.452, 64.93, 89.34, 125.81", \
          "13.293, 17.544, 20.992, 25.743, 32.281, 36.368, 41.152, 46.786, 53.412, 70.7, 95.839, 132.91", \
          "14.865, 19.674, 23.554, 28.884, 36.189, 40.73, 46.017, 52.195, 59.395, 77.873, 104.16, 142.24", \
          "16.851, 22.301, 26.658, 32.622, 40.784, 45.851, 51.737, 58.589, 66.53, 86.646, 114.66, 154.37", \
          "19.429, 25.634, 30.521, 37.164, 46.231, 51.863, 58.406, 66.022, 74.832, 97.001, 127.38, 169.52", \
          "22.93, 30.083, 35.593, 42.988, 53.015, 59.236, 66.472, 74.908, 84.68, 109.26, 142.68, 188.23" \
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 1.78, 2.2, 2.72, 3.36, 5.13, 7.85, 12");
          values ( \
          "8.7691, 13.588, 18.026, 24.829, 35.315, 42.431, 51.221, 62.105, 75.499, 112.54, 169.47, 256.32", \
          "9.9867, 14.835, 19.287, 26.102, 36.597, 43.716, 52.51, 63.395, 76.792, 113.84, 170.77, 257.62", \
          "11.618, 16.551, 21.043, 27.892, 38.415, 45.546, 54.35, 65.244, 78.647, 115.7, 172.64, 259.5", \
          "14.524, 19.709, 24.332, 31.301, 41.926, 49.099, 57.938, 68.864, 82.294, 119.39, 176.36, 263.24", \
          "16.674, 22.11, 26.873, 33.977, 44.721, 51.945, 60.83, 71.795, 85.26, 122.41, 179.41, 266.32", \
          "19.426, 25.232, 30.219, 37.549, 48.501, 55.816, 64.784, 75.822, 89.35, 126.6, 183.68, 270.64", \
          "22.934, 29.245, 34.564, 42.249, 53.549, 61.023, 70.137, 81.307, 94.951, 132.4, 189.61, 276.67", \
          "27.46, 34.413, 40.193, 48.41, 60.263, 68.002, 77.365, 88.767, 102.62, 140.42, 197.9, 285.14", \
          "33.289, 40.976, 47.338, 56.276, 68.942, 77.092, 86.856, 98.64, 112.85, 151.26, 209.22, 296.82", \
          "41.035, 49.507, 56.548, 66.4, 80.187, 88.938, 99.314, 111.7, 126.5, 165.96, 224.79, 313.05" \
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 1.78, 2.2, 2.72, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.6038, 10.63, 14.337, 20.02, 28.78, 34.724, 42.067, 51.157, 62.346, 93.29, 140.84, 213.39", \
          "7.7869, 11.843, 15.564, 21.257, 30.024, 35.972, 43.317, 52.41, 63.601, 94.547, 142.1, 214.65", \
          "9.3778, 13.518, 17.277, 23.003, 31.795, 37.753, 45.107, 54.207, 65.404, 96.36, 143.92, 216.48", \
          "12.231, 16.625, 20.508, 26.344, 35.228, 41.222, 48.608, 57.736, 68.956, 99.947, 147.53, 220.1", \
          "14.36, 19.004, 23.022, 28.983, 37.975, 44.015, 51.44, 60.603, 71.852, 102.89, 150.51, 223.1", \
          "17.113, 22.122, 26.354, 32.526, 41.707, 47.828, 55.327, 64.553, 75.857, 106.98, 154.66, 227.3", \
          "20.663, 26.17, 30.72, 37.225, 46.723, 52.987, 60.615, 69.957, 81.363, 112.65, 160.45, 233.17", \
          "25.31, 31.444, 36.437, 43.442, 53.449, 59.952, 67.803, 77.35, 88.939, 120.53, 168.56, 241.44", \
          "31.378, 38.227, 43.78, 51.467, 62.229, 69.106, 77.319, 87.208, 99.111, 131.24, 179.68, 252.87", \
          "39.546, 47.154, 53.363, 61.922, 73.732, 81.164, 89.934, 100.37, 112.79, 145.85, 195.05, 268.8" \
          );
        }
      }
    }
  }

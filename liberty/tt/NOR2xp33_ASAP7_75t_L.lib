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
    cell_leakage_power : 194.7;
    leakage_power () {
      when : "!A & !B";
      value : 194.67;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 256.73;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 246.78;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 80.604;
      related_pg_pin : VDD;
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
      internal_power () {
        related_pg_pin : VDD;
        when : "B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.044276, -0.046506, -0.047403, -0.048154, -0.048831, -0.049441, -0.049991");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.048243, 0.048483, 0.048741, 0.049106, 0.049588, 0.050137, 0.050711");
        }
      }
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
      internal_power () {
        related_pg_pin : VDD;
        when : "A";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("5.6721e-06, 8.4125e-06, 1.053e-05, 1.3331e-05, 2.02e-05, 3.2825e-05, 5.8376e-05");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("1.2634e-06, -3.0609e-07, 3.5128e-07, 7.3127e-07, 1.4401e-06, 3.661e-06, 6.6934e-06");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A + B)";
      max_capacitance : 12;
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
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.21129, 0.2115, 0.2117, 0.21202, 0.2125, 0.21324, 0.21438, 0.21612, 0.2188, 0.22289", \
          "0.21147, 0.21158, 0.21171, 0.21194, 0.21234, 0.213, 0.21406, 0.21574, 0.21838, 0.22244", \
          "0.2128, 0.21263, 0.21255, 0.21255, 0.2127, 0.21311, 0.21396, 0.21546, 0.21796, 0.22192", \
          "0.21818, 0.21722, 0.21657, 0.21586, 0.21522, 0.21483, 0.21492, 0.21577, 0.21774, 0.2213", \
          "0.22454, 0.22287, 0.22167, 0.22026, 0.21879, 0.21752, 0.21675, 0.21683, 0.21816, 0.22122", \
          "0.23544, 0.23279, 0.23079, 0.22835, 0.22561, 0.22293, 0.22071, 0.21944, 0.2196, 0.22173", \
          "0.25328, 0.24939, 0.24636, 0.2425, 0.23795, 0.23313, 0.2286, 0.22505, 0.22316, 0.2236", \
          "0.28165, 0.27631, 0.27201, 0.26637, 0.25939, 0.25154, 0.24353, 0.23634, 0.23098, 0.22842", \
          "0.32467, 0.3178, 0.31212, 0.30444, 0.29453, 0.2828, 0.26999, 0.2574, 0.24654, 0.23893", \
          "0.38915, 0.38078, 0.37369, 0.36383, 0.35064, 0.33428, 0.31529, 0.29521, 0.27608, 0.26033" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "-0.038632, -0.038479, -0.038326, -0.038083, -0.037696, -0.037099, -0.036179, -0.034766, -0.03259, -0.029265", \
          "-0.038007, -0.038086, -0.038072, -0.037969, -0.037712, -0.037225, -0.036391, -0.035044, -0.032914, -0.029622", \
          "-0.035733, -0.03636, -0.036696, -0.036964, -0.037069, -0.036901, -0.036329, -0.035184, -0.033204, -0.030017", \
          "-0.028235, -0.03015, -0.031385, -0.032681, -0.033866, -0.034716, -0.035032, -0.034605, -0.033175, -0.030387", \
          "-0.020288, -0.023214, -0.025215, -0.027449, -0.029693, -0.031613, -0.032919, -0.033335, -0.032576, -0.030288", \
          "-0.007621, -0.011775, -0.014767, -0.018286, -0.022073, -0.025653, -0.028591, -0.030465, -0.030915, -0.029558", \
          "0.011881, 0.0063599, 0.0021925, -0.0029438, -0.0088119, -0.014797, -0.020267, -0.02455, -0.027102, -0.027429", \
          "0.041365, 0.034432, 0.028975, 0.021957, 0.01349, 0.0042554, -0.0049163, -0.012992, -0.019072, -0.022376", \
          "0.084387, 0.076123, 0.069383, 0.060384, 0.048985, 0.03578, 0.021681, 0.0081145, -0.0034803, -0.011748", \
          "0.14712, 0.13766, 0.12972, 0.11877, 0.1043, 0.086583, 0.06638, 0.045365, 0.025604, 0.0093932" \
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
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 1.78, 2.2, 2.72, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.17368, 0.17392, 0.17413, 0.17447, 0.175, 0.17535, 0.1758, 0.17635, 0.17703, 0.17891, 0.18181, 0.18624", \
          "0.17378, 0.17391, 0.17405, 0.1743, 0.17474, 0.17506, 0.17546, 0.17597, 0.17662, 0.17844, 0.18129, 0.18569", \
          "0.17502, 0.17485, 0.17479, 0.17481, 0.17498, 0.17517, 0.17545, 0.17585, 0.17639, 0.17802, 0.18073, 0.18502", \
          "0.18028, 0.17932, 0.17866, 0.17795, 0.17732, 0.17709, 0.17696, 0.17696, 0.17712, 0.17809, 0.18026, 0.18414", \
          "0.18661, 0.18491, 0.18368, 0.18226, 0.18078, 0.1801, 0.17951, 0.17906, 0.17879, 0.17896, 0.18047, 0.18384", \
          "0.1975, 0.19479, 0.19276, 0.19027, 0.18748, 0.18609, 0.18477, 0.18357, 0.18255, 0.18134, 0.18165, 0.18407", \
          "0.2154, 0.21141, 0.20831, 0.20438, 0.19972, 0.19727, 0.19482, 0.19243, 0.19023, 0.18668, 0.18489, 0.18557", \
          "0.24392, 0.23845, 0.23406, 0.22828, 0.22114, 0.21721, 0.21313, 0.209, 0.20496, 0.19768, 0.19232, 0.18992", \
          "0.28725, 0.28021, 0.27439, 0.26652, 0.25638, 0.25058, 0.24437, 0.23788, 0.23128, 0.21846, 0.20745, 0.19987", \
          "0.35226, 0.34367, 0.3364, 0.3263, 0.31279, 0.3048, 0.29603, 0.28655, 0.2766, 0.25608, 0.23659, 0.22065" \
          );
        }
        fall_power (power_template_10x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 1.78, 2.2, 2.72, 3.36, 5.13, 7.85, 12");
          values ( \
          "-0.037991, -0.037621, -0.037276, -0.036745, -0.035919, -0.035357, -0.034662, -0.033799, -0.032735, -0.02979, -0.025259, -0.018342", \
          "-0.038104, -0.037843, -0.037574, -0.037127, -0.036392, -0.035873, -0.035219, -0.034394, -0.033366, -0.030481, -0.025996, -0.019112", \
          "-0.03717, -0.0372, -0.037137, -0.036931, -0.036455, -0.036064, -0.035534, -0.034827, -0.033907, -0.03121, -0.026871, -0.020096", \
          "-0.032478, -0.033317, -0.033854, -0.034377, -0.034722, -0.034751, -0.034636, -0.034331, -0.033791, -0.031767, -0.027973, -0.021607", \
          "-0.026612, -0.028192, -0.029303, -0.03055, -0.03175, -0.032231, -0.032573, -0.032722, -0.03262, -0.031397, -0.028269, -0.022419", \
          "-0.016354, -0.018951, -0.020879, -0.023197, -0.02571, -0.026911, -0.027998, -0.028904, -0.029546, -0.029725, -0.027806, -0.022919", \
          "0.00067183, -0.0032099, -0.0062124, -0.0099911, -0.014388, -0.01666, -0.018888, -0.020983, -0.022828, -0.025358, -0.025561, -0.022423", \
          "0.027983, 0.022603, 0.018295, 0.012665, 0.0057555, 0.0019915, -0.0018763, -0.0057355, -0.0094243, -0.015727, -0.019527, -0.0195", \
          "0.069637, 0.062675, 0.056935, 0.049187, 0.039249, 0.033601, 0.027593, 0.021348, 0.015074, 0.0031877, -0.0063092, -0.011504", \
          "0.13229, 0.12377, 0.11656, 0.10656, 0.093233, 0.085379, 0.076775, 0.067526, 0.057869, 0.038219, 0.020159, 0.0065359" \
          );
        }
      }
    }
  }

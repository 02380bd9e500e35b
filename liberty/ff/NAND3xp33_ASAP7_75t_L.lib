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
      capacitance : 0.51823;
      rise_capacitance : 0.49880;
      fall_capacitance : 0.53766;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49309;
      rise_capacitance : 0.48828;
      fall_capacitance : 0.49791;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51297;
      rise_capacitance : 0.51382;
      fall_capacitance : 0.51212;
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
        cell_rise (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "3.3581, 4.255, 5.0639, 6.2798, 8.1106, 10.872, 15.044, 21.355, 30.907, 45.373", \
          "4.9021, 5.9796, 6.9175, 8.2848, 10.28, 13.206, 17.528, 23.967, 33.621, 48.163", \
          "6.2404, 7.507, 8.5939, 10.155, 12.389, 15.588, 20.197, 26.911, 36.809, 51.55", \
          "8.1819, 9.7307, 11.04, 12.896, 15.514, 19.195, 24.376, 31.715, 42.239, 57.554", \
          "9.4388, 11.187, 12.649, 14.704, 17.578, 21.586, 27.177, 35.005, 46.069, 61.93", \
          "10.906, 12.912, 14.569, 16.876, 20.067, 24.472, 30.561, 39.005, 50.793, 67.442", \
          "12.591, 14.919, 16.829, 19.459, 23.053, 27.95, 34.645, 43.839, 56.544, 74.254", \
          "14.507, 17.219, 19.44, 22.483, 26.596, 32.122, 39.568, 49.673, 63.495, 82.557", \
          "16.691, 19.831, 22.418, 25.963, 30.731, 37.066, 45.472, 56.706, 71.885, 92.601", \
          "19.237, 22.819, 25.803, 29.922, 35.477, 42.829, 52.47, 65.146, 82.002, 104.72" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.2262, 5.4694, 6.5961, 8.2957, 10.862, 14.741, 20.61, 29.495, 42.95, 63.33", \
          "5.6315, 7.0461, 8.2892, 10.12, 12.821, 16.829, 22.811, 31.787, 45.313, 65.745", \
          "6.7773, 8.4006, 9.803, 11.832, 14.765, 19.021, 25.247, 34.443, 48.152, 68.727", \
          "8.2675, 10.203, 11.854, 14.213, 17.565, 22.323, 29.105, 38.867, 53.102, 74.128", \
          "9.14, 11.281, 13.096, 15.674, 19.313, 24.435, 31.655, 41.906, 56.641, 78.134", \
          "10.077, 12.469, 14.483, 17.324, 21.308, 26.874, 34.648, 45.555, 61.01, 83.223", \
          "11.044, 13.739, 15.994, 19.156, 23.557, 29.655, 38.104, 49.844, 66.269, 89.528", \
          "11.995, 15.04, 17.584, 21.136, 26.044, 32.787, 42.047, 54.801, 72.462, 97.142", \
          "12.88, 16.31, 19.184, 23.197, 28.718, 36.245, 46.487, 60.461, 79.633, 106.13", \
          "13.657, 17.481, 20.713, 25.242, 31.481, 39.955, 51.392, 66.84, 87.831, 116.57" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.4613, 6.3754, 8.1216, 10.766, 14.773, 20.843, 30.037, 43.967, 65.071, 97.042", \
          "5.7388, 7.6754, 9.4327, 12.088, 16.103, 22.179, 31.378, 45.312, 66.418, 98.391", \
          "7.3042, 9.3005, 11.089, 13.773, 17.812, 23.908, 33.123, 47.067, 68.18, 100.16", \
          "10.139, 12.314, 14.203, 16.984, 21.109, 27.276, 36.546, 50.532, 71.675, 103.67", \
          "12.271, 14.621, 16.616, 19.504, 23.729, 29.982, 39.321, 53.358, 74.539, 106.56", \
          "15.058, 17.664, 19.823, 22.888, 27.284, 33.69, 43.155, 57.29, 78.543, 110.62", \
          "18.689, 21.642, 24.043, 27.379, 32.055, 38.722, 48.412, 62.728, 84.119, 116.3", \
          "23.442, 26.827, 29.553, 33.278, 38.381, 45.474, 55.552, 70.192, 91.837, 124.2", \
          "29.731, 33.608, 36.734, 40.976, 46.689, 54.433, 65.142, 80.341, 102.44, 135.16", \
          "38.173, 42.565, 46.145, 51.013, 57.526, 66.198, 77.876, 93.991, 116.88, 150.24" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "7.7297, 10.469, 12.969, 16.756, 22.492, 31.182, 44.346, 64.291, 94.506, 140.28", \
          "8.8824, 11.64, 14.149, 17.945, 23.69, 32.387, 45.557, 65.505, 95.724, 141.5", \
          "10.295, 13.096, 15.632, 19.454, 25.223, 33.94, 47.126, 67.087, 97.314, 143.1", \
          "12.876, 15.797, 18.409, 22.311, 28.159, 36.946, 50.191, 70.197, 100.46, 146.27", \
          "14.848, 17.878, 20.563, 24.549, 30.48, 39.348, 52.661, 72.723, 103.03, 148.87", \
          "17.468, 20.652, 23.446, 27.557, 33.625, 42.626, 56.06, 76.223, 106.61, 152.5", \
          "20.948, 24.337, 27.281, 31.575, 37.848, 47.063, 60.701, 81.042, 111.57, 157.58", \
          "25.576, 29.233, 32.377, 36.919, 43.485, 53.022, 66.985, 87.625, 118.41, 164.62", \
          "31.723, 35.743, 39.147, 44.016, 50.98, 60.973, 75.424, 96.545, 127.76, 174.33", \
          "39.841, 44.389, 48.15, 53.45, 60.934, 71.543, 86.687, 108.53, 140.44, 187.63" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.1698, 5.0492, 7.0475, 8.8597, 11.596, 15.732, 21.99, 31.463, 45.808", \
          "5.8847, 6.9038, 9.1289, 11.08, 13.96, 18.231, 24.607, 34.177, 48.597", \
          "7.4213, 8.5981, 11.118, 13.279, 16.404, 20.938, 27.571, 37.371, 51.983", \
          "9.7127, 11.118, 14.085, 16.589, 20.152, 25.213, 32.433, 42.829, 57.994", \
          "13.138, 14.891, 18.512, 21.514, 25.728, 31.626, 39.881, 51.478, 67.925", \
          "15.417, 17.416, 21.494, 24.833, 29.476, 35.921, 44.872, 57.334, 74.797", \
          "18.171, 20.469, 25.122, 28.888, 34.067, 41.177, 50.959, 64.467, 83.216", \
          "21.522, 24.163, 29.513, 33.814, 39.671, 47.613, 58.407, 73.165, 93.471", \
          "25.667, 28.678, 34.822, 39.77, 46.474, 55.468, 67.527, 83.805, 105.97" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.9817, 6.2078, 9.0125, 11.567, 15.435, 21.29, 30.159, 43.592, 63.941", \
          "5.8426, 7.1243, 10.001, 12.592, 16.491, 22.373, 31.262, 44.711, 65.072", \
          "6.7021, 8.0932, 11.121, 13.792, 17.765, 23.711, 32.651, 46.139, 66.528", \
          "7.8371, 9.4832, 12.897, 15.789, 19.981, 26.125, 35.232, 48.851, 69.339", \
          "8.9322, 11.051, 15.264, 18.672, 23.42, 30.115, 39.724, 53.766, 74.588", \
          "9.2884, 11.726, 16.521, 20.34, 25.567, 32.777, 42.893, 57.393, 78.597", \
          "9.4027, 12.205, 17.689, 22.021, 27.883, 35.824, 46.71, 61.949, 83.805", \
          "9.1825, 12.39, 18.645, 23.576, 30.216, 39.116, 51.091, 67.458, 90.375", \
          "8.5221, 12.182, 19.27, 24.857, 32.385, 42.447, 55.848, 73.817, 98.361" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "5.8004, 7.7221, 12.132, 16.155, 22.251, 31.485, 45.475, 66.67, 98.779", \
          "7.0972, 9.0322, 13.456, 17.486, 23.587, 32.826, 46.818, 68.015, 100.13", \
          "8.7172, 10.689, 15.155, 19.204, 25.32, 34.571, 48.574, 69.777, 101.89", \
          "11.72, 13.809, 18.417, 22.533, 28.707, 38.005, 52.043, 73.272, 105.41", \
          "17.066, 19.464, 24.492, 28.824, 35.195, 44.658, 58.826, 80.154, 112.36", \
          "21.062, 23.731, 29.167, 33.727, 40.317, 49.974, 64.3, 85.75, 118.04", \
          "26.302, 29.332, 35.36, 40.279, 47.232, 57.223, 71.835, 93.511, 125.98", \
          "33.208, 36.678, 43.501, 48.946, 56.465, 67.011, 82.118, 104.2, 136.99", \
          "42.409, 46.369, 54.174, 60.332, 68.675, 80.083, 96.011, 118.81, 152.17" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "7.6871, 10.417, 16.684, 22.403, 31.067, 44.195, 64.083, 94.216, 139.87", \
          "8.6233, 11.351, 17.61, 23.321, 31.975, 45.087, 64.956, 95.065, 140.69", \
          "9.8428, 12.57, 18.822, 24.525, 33.166, 46.259, 66.103, 96.181, 141.77", \
          "12.241, 14.978, 21.228, 26.919, 35.537, 48.596, 68.391, 98.408, 143.93", \
          "16.882, 19.678, 25.965, 31.651, 40.24, 53.24, 72.948, 102.85, 148.24", \
          "20.58, 23.46, 29.817, 35.517, 44.096, 57.06, 76.704, 106.52, 151.8", \
          "25.606, 28.646, 35.157, 40.9, 49.487, 62.418, 81.984, 111.68, 156.81", \
          "32.342, 35.683, 42.505, 48.356, 56.995, 69.91, 89.392, 118.94, 163.88", \
          "41.228, 45.101, 52.515, 58.599, 67.384, 80.34, 99.752, 129.13, 173.83" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.8366, 5.7094, 7.6992, 9.5068, 12.238, 16.369, 22.62, 32.083, 46.415", \
          "6.6621, 7.6488, 9.828, 11.754, 14.611, 18.862, 25.22, 34.771, 49.172", \
          "8.3443, 9.4688, 11.91, 14.024, 17.102, 21.592, 28.186, 37.952, 52.532", \
          "10.904, 12.224, 15.061, 17.49, 20.972, 25.954, 33.097, 43.423, 58.525", \
          "14.918, 16.509, 19.887, 22.75, 26.822, 32.58, 40.7, 52.17, 68.495", \
          "17.745, 19.519, 23.253, 26.392, 30.832, 37.081, 45.848, 58.138, 75.437", \
          "21.324, 23.324, 27.499, 30.975, 35.855, 42.677, 52.194, 65.462, 83.987", \
          "25.883, 28.152, 32.868, 36.762, 42.184, 49.693, 60.087, 74.488, 94.478", \
          "31.757, 34.328, 39.68, 44.085, 50.177, 58.535, 69.983, 85.709, 107.4" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "5.6805, 6.8872, 9.6507, 12.171, 15.988, 21.77, 30.53, 43.8, 63.904", \
          "6.1643, 7.4222, 10.231, 12.769, 16.599, 22.391, 31.157, 44.432, 64.539", \
          "6.4701, 7.8374, 10.759, 13.343, 17.211, 23.031, 31.818, 45.108, 65.225", \
          "6.6948, 8.3043, 11.528, 14.255, 18.246, 24.165, 33.027, 46.371, 66.527", \
          "6.5158, 8.5189, 12.37, 15.457, 19.795, 26.02, 35.132, 48.668, 68.965", \
          "6.1157, 8.3482, 12.645, 16.032, 20.691, 27.227, 36.613, 50.372, 70.84", \
          "5.3917, 7.8525, 12.655, 16.425, 21.533, 28.539, 38.37, 52.513, 73.288", \
          "4.2239, 6.8956, 12.226, 16.446, 22.129, 29.796, 40.306, 55.078, 76.387", \
          "2.4486, 5.3039, 11.145, 15.847, 22.207, 30.729, 42.202, 57.944, 80.134" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "7.2594, 9.1766, 13.576, 17.591, 23.674, 32.889, 46.849, 67.999, 100.04", \
          "8.5713, 10.496, 14.905, 18.924, 25.011, 34.229, 48.191, 69.343, 101.39", \
          "10.237, 12.184, 16.62, 20.652, 26.75, 35.977, 49.947, 71.104, 103.15", \
          "13.394, 15.413, 19.944, 24.024, 30.165, 39.428, 53.425, 74.603, 106.66", \
          "19.178, 21.406, 26.234, 30.473, 36.762, 46.153, 60.254, 81.511, 113.63", \
          "23.586, 26.014, 31.146, 35.56, 42.019, 51.563, 65.791, 87.146, 119.34", \
          "29.419, 32.133, 37.731, 42.427, 49.175, 58.988, 73.447, 94.988, 127.32", \
          "37.134, 40.224, 46.484, 51.613, 58.825, 69.092, 83.96, 105.84, 138.44", \
          "47.391, 50.934, 58.062, 63.805, 71.717, 82.713, 98.269, 120.75, 153.83" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "7.3183, 10.037, 16.278, 21.973, 30.603, 43.677, 63.487, 93.502, 138.98", \
          "8.1203, 10.831, 17.053, 22.733, 31.339, 44.383, 64.153, 94.12, 139.54", \
          "9.1757, 11.875, 18.073, 23.731, 32.309, 45.313, 65.03, 94.932, 140.28", \
          "11.286, 13.963, 20.112, 25.729, 34.248, 47.171, 66.784, 96.558, 141.76", \
          "15.508, 18.14, 24.191, 29.724, 38.125, 50.888, 70.292, 99.808, 144.71", \
          "19.005, 21.6, 27.57, 33.034, 41.337, 53.967, 73.198, 102.5, 147.16", \
          "23.951, 26.493, 32.349, 37.715, 45.88, 58.322, 77.308, 106.31, 150.63", \
          "30.945, 33.414, 39.107, 44.334, 52.304, 64.48, 83.12, 111.7, 155.52", \
          "40.836, 43.2, 48.664, 53.696, 61.389, 73.19, 91.339, 119.31, 162.45" \
          );
        }
      }
    }
  }

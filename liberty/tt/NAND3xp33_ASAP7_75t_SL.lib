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
      capacitance : 0.48894;
      rise_capacitance : 0.47061;
      fall_capacitance : 0.50727;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46355;
      rise_capacitance : 0.46038;
      fall_capacitance : 0.46673;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.48533;
      rise_capacitance : 0.49298;
      fall_capacitance : 0.47768;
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
        cell_rise (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "4.0062, 5.0919, 7.579, 9.8498, 13.297, 18.537, 26.509, 38.644, 57.12", \
          "5.3929, 6.6272, 9.3366, 11.732, 15.3, 20.647, 28.707, 40.91, 59.436", \
          "6.692, 8.1141, 11.151, 13.763, 17.565, 23.146, 31.419, 43.801, 62.468", \
          "8.528, 10.238, 13.809, 16.807, 21.077, 27.182, 35.994, 48.882, 67.986", \
          "9.6917, 11.6, 15.532, 18.798, 23.407, 29.92, 39.193, 52.556, 72.108", \
          "11.034, 13.189, 17.571, 21.166, 26.192, 33.224, 43.111, 57.153, 77.392", \
          "12.559, 15.017, 19.96, 23.964, 29.503, 37.173, 47.84, 62.795, 84.023", \
          "14.274, 17.089, 22.722, 27.236, 33.413, 41.868, 53.498, 69.615, 92.181", \
          "16.209, 19.418, 25.866, 31.009, 37.982, 47.412, 60.227, 77.781, 102.06", \
          "18.436, 22.051, 29.404, 35.294, 43.245, 53.894, 68.178, 87.498, 113.91" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "4.772, 6.1787, 9.416, 12.38, 16.885, 23.74, 34.172, 50.057, 74.247", \
          "5.9742, 7.5131, 10.939, 14.005, 18.606, 25.543, 36.042, 51.977, 76.204", \
          "7.0678, 8.7899, 12.522, 15.78, 20.582, 27.711, 38.379, 54.453, 78.785", \
          "8.5084, 10.521, 14.783, 18.413, 23.649, 31.245, 42.372, 58.858, 83.535", \
          "9.3532, 11.562, 16.187, 20.085, 25.653, 33.634, 45.177, 62.072, 87.116", \
          "10.261, 12.708, 17.779, 22.007, 27.991, 36.479, 48.6, 66.105, 91.735", \
          "11.201, 13.933, 19.545, 24.177, 30.674, 39.799, 52.681, 71.04, 97.552", \
          "12.134, 15.193, 21.454, 26.578, 33.703, 43.612, 57.453, 76.941, 104.7", \
          "13.023, 16.437, 23.444, 29.158, 37.048, 47.916, 62.938, 83.854, 113.27", \
          "13.843, 17.614, 25.435, 31.833, 40.637, 52.672, 69.14, 91.818, 123.34" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "5.4133, 7.7412, 13.141, 18.105, 25.666, 37.182, 54.722, 81.435, 122.12", \
          "6.7475, 9.0821, 14.488, 19.454, 27.017, 38.534, 56.075, 82.789, 123.48", \
          "8.5641, 10.919, 16.344, 21.317, 28.886, 40.407, 57.95, 84.667, 125.36", \
          "12.081, 14.509, 20.005, 25.007, 32.597, 44.134, 61.69, 88.414, 129.11", \
          "14.891, 17.406, 22.99, 28.027, 35.646, 47.204, 64.775, 91.51, 132.21", \
          "18.723, 21.394, 27.14, 32.246, 39.919, 51.519, 69.119, 95.876, 136.59", \
          "23.906, 26.842, 32.879, 38.111, 45.887, 57.567, 75.227, 102.02, 142.77", \
          "30.851, 34.215, 40.756, 46.217, 54.187, 66.019, 83.791, 110.67, 151.47", \
          "40.094, 44.108, 51.479, 57.342, 65.661, 77.776, 95.765, 122.8, 163.71", \
          "52.353, 57.281, 65.942, 72.478, 81.411, 94.04, 112.43, 139.77, 180.9" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "8.8152, 11.955, 19.238, 25.934, 36.133, 51.667, 75.326, 111.36, 166.24", \
          "10.003, 13.145, 20.43, 27.126, 37.324, 52.856, 76.511, 112.54, 167.42", \
          "11.636, 14.785, 22.077, 28.775, 38.973, 54.503, 78.155, 114.18, 169.04", \
          "14.842, 18.021, 25.343, 32.052, 42.257, 57.789, 81.435, 117.44, 172.28", \
          "17.443, 20.66, 28.022, 34.747, 44.963, 60.5, 84.146, 120.15, 174.97", \
          "21.043, 24.332, 31.771, 38.528, 48.768, 64.319, 87.968, 123.96, 178.76", \
          "25.993, 29.41, 36.996, 43.815, 54.104, 69.688, 93.352, 129.34, 184.12", \
          "32.743, 36.388, 44.241, 51.182, 61.568, 77.22, 100.92, 136.92, 191.67", \
          "41.875, 45.899, 54.226, 61.39, 71.964, 87.756, 111.55, 147.58, 202.31", \
          "54.131, 58.756, 67.882, 75.444, 86.367, 102.43, 126.41, 162.54, 217.28" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "4.8121, 5.8813, 8.3407, 10.59, 14.006, 19.2, 27.103, 39.131, 57.446", \
          "6.318, 7.5038, 10.148, 12.507, 16.034, 21.331, 29.32, 41.418, 59.785", \
          "7.7983, 9.1348, 12.054, 14.601, 18.34, 23.855, 32.05, 44.326, 62.837", \
          "10.008, 11.574, 14.934, 17.814, 21.966, 27.957, 36.66, 49.428, 68.376", \
          "13.305, 15.216, 19.235, 22.616, 27.419, 34.229, 43.909, 57.76, 77.805", \
          "15.506, 17.654, 22.125, 25.845, 31.082, 38.446, 48.818, 63.499, 84.473", \
          "18.181, 20.615, 25.646, 29.788, 35.562, 43.598, 54.812, 70.533, 92.737", \
          "21.464, 24.223, 29.922, 34.586, 41.029, 49.898, 62.137, 79.124, 102.87", \
          "25.567, 28.67, 35.127, 40.414, 47.681, 57.587, 71.093, 89.621, 115.26" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "5.5891, 6.9786, 10.19, 13.137, 17.62, 24.444, 34.835, 50.658, 74.755", \
          "6.2178, 7.6556, 10.929, 13.907, 18.418, 25.264, 35.672, 51.508, 75.614", \
          "6.8906, 8.4229, 11.826, 14.87, 19.443, 26.342, 36.791, 52.658, 76.787", \
          "7.7788, 9.5337, 13.266, 16.495, 21.246, 28.305, 38.886, 54.855, 79.059", \
          "8.5931, 10.778, 15.215, 18.884, 24.098, 31.603, 42.581, 58.878, 83.337", \
          "8.7968, 11.286, 16.255, 20.286, 25.909, 33.841, 45.228, 61.883, 86.635", \
          "8.7405, 11.59, 17.211, 21.708, 27.887, 36.439, 48.458, 65.702, 90.958", \
          "8.3148, 11.582, 17.96, 23.017, 29.901, 39.288, 52.224, 70.385, 96.477", \
          "7.3902, 11.141, 18.372, 24.066, 31.78, 42.213, 56.384, 75.882, 103.28" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "7.0363, 9.3717, 14.789, 19.77, 27.356, 38.911, 56.509, 83.313, 124.14", \
          "8.3954, 10.733, 16.153, 21.135, 28.722, 40.277, 57.876, 84.68, 125.5", \
          "10.267, 12.612, 18.04, 23.025, 30.615, 42.172, 59.772, 86.577, 127.4", \
          "13.955, 16.329, 21.788, 26.786, 34.386, 45.952, 63.558, 90.367, 131.2", \
          "21.112, 23.601, 29.182, 34.233, 41.876, 53.473, 71.103, 97.929, 138.77", \
          "26.826, 29.464, 35.207, 40.326, 48.026, 59.666, 77.328, 104.18, 145.03", \
          "34.582, 37.513, 43.573, 48.829, 56.639, 68.366, 86.091, 112.98, 153.87", \
          "44.922, 48.419, 55.1, 60.625, 68.656, 80.553, 98.403, 125.38, 166.33", \
          "58.34, 62.921, 70.805, 76.856, 85.322, 97.556, 115.65, 142.81, 183.88" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "8.4196, 11.544, 18.792, 25.457, 35.608, 51.071, 74.624, 110.5, 165.15", \
          "9.5269, 12.644, 19.876, 26.528, 36.66, 52.098, 75.621, 111.46, 166.07", \
          "11.065, 14.172, 21.383, 28.015, 38.122, 53.526, 77.004, 112.79, 167.35", \
          "14.141, 17.228, 24.395, 30.99, 41.046, 56.381, 79.772, 115.46, 169.9", \
          "20.293, 23.34, 30.419, 36.941, 46.893, 62.09, 85.307, 120.79, 175", \
          "25.389, 28.403, 35.41, 41.87, 51.737, 66.82, 89.893, 125.2, 179.23", \
          "32.597, 35.564, 42.468, 48.841, 58.587, 73.509, 96.378, 131.45, 185.21", \
          "42.79, 45.69, 52.45, 58.7, 68.275, 82.969, 105.55, 140.28, 193.67", \
          "57.205, 60.011, 66.566, 72.642, 81.976, 96.347, 118.52, 152.76, 205.63" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "5.4859, 6.5496, 9.0025, 11.249, 14.662, 19.854, 27.754, 39.779, 58.09", \
          "7.0685, 8.2264, 10.833, 13.174, 16.684, 21.967, 29.946, 42.036, 60.395", \
          "8.6854, 9.9691, 12.811, 15.316, 19.015, 24.495, 32.662, 44.917, 63.411", \
          "11.205, 12.673, 15.887, 18.681, 22.746, 28.657, 37.289, 50, 68.903", \
          "15.25, 16.975, 20.704, 23.912, 28.534, 35.169, 44.686, 58.394, 78.321", \
          "18.149, 20.049, 24.117, 27.588, 32.563, 39.665, 49.792, 64.254, 85.041", \
          "21.863, 23.983, 28.475, 32.268, 37.662, 45.312, 56.155, 71.539, 93.449", \
          "26.643, 29.031, 34.053, 38.249, 44.158, 52.463, 64.144, 80.614, 103.9", \
          "32.847, 35.546, 41.209, 45.908, 52.465, 61.578, 74.263, 92.001, 116.92" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "6.2317, 7.5996, 10.763, 13.667, 18.088, 24.818, 35.067, 50.674, 74.443", \
          "6.4659, 7.8799, 11.095, 14.028, 18.484, 25.261, 35.575, 51.278, 75.187", \
          "6.6236, 8.1315, 11.443, 14.417, 18.905, 25.706, 36.039, 51.756, 75.68", \
          "6.6152, 8.3391, 11.917, 15.015, 19.61, 26.496, 36.893, 52.658, 76.616", \
          "6.0155, 8.1069, 12.26, 15.681, 20.583, 27.736, 38.349, 54.278, 78.357", \
          "5.2721, 7.5853, 12.159, 15.857, 21.05, 28.481, 39.333, 55.455, 79.679", \
          "4.06, 6.5987, 11.66, 15.721, 21.329, 29.187, 40.435, 56.891, 81.38", \
          "2.1964, 4.9477, 10.53, 15.024, 21.178, 29.648, 41.511, 58.525, 83.477", \
          "-0.56966, 2.3695, 8.4648, 13.435, 20.245, 29.525, 42.28, 60.17, 85.9" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "8.6688, 11.002, 16.414, 21.389, 28.968, 40.51, 58.09, 84.866, 125.65", \
          "10.088, 12.421, 17.832, 22.807, 30.383, 41.922, 59.496, 86.262, 127.03", \
          "12.048, 14.384, 19.797, 24.772, 32.346, 43.88, 61.446, 88.2, 128.95", \
          "15.934, 18.283, 23.709, 28.687, 36.261, 47.789, 65.342, 92.072, 132.78", \
          "23.575, 25.975, 31.461, 36.462, 44.049, 55.577, 73.112, 99.801, 140.44", \
          "29.784, 32.25, 37.814, 42.849, 50.461, 61.999, 79.528, 106.19, 146.77", \
          "38.402, 40.985, 46.698, 51.802, 59.467, 71.038, 88.57, 115.2, 155.72", \
          "50.3, 53.091, 59.077, 64.314, 72.089, 83.734, 101.3, 127.91, 168.34", \
          "66.647, 69.783, 76.248, 81.731, 89.72, 101.52, 119.17, 145.79, 186.12" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "7.8842, 10.999, 18.228, 24.874, 34.999, 50.424, 73.924, 109.73, 164.27", \
          "8.9944, 12.091, 19.278, 25.89, 35.967, 51.327, 74.744, 110.45, 164.89", \
          "10.536, 13.607, 20.738, 27.301, 37.311, 52.581, 75.883, 111.45, 165.74", \
          "13.62, 16.639, 23.657, 30.124, 39.999, 55.089, 78.162, 113.46, 167.44", \
          "19.788, 22.703, 29.495, 35.769, 45.376, 60.105, 82.719, 117.46, 170.85", \
          "24.897, 27.727, 34.331, 40.446, 49.83, 64.26, 86.494, 120.79, 173.67", \
          "32.123, 34.832, 41.17, 47.059, 56.128, 70.137, 91.833, 125.48, 177.66", \
          "42.342, 44.879, 50.843, 56.413, 65.036, 78.447, 99.383, 132.13, 183.3", \
          "56.794, 59.089, 64.522, 69.64, 77.634, 90.2, 110.06, 141.52, 191.28" \
          );
        }
      }
    }
  }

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
      capacitance : 0.35406;
      rise_capacitance : 0.35696;
      fall_capacitance : 0.35116;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.35814;
      rise_capacitance : 0.37369;
      fall_capacitance : 0.34259;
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
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.4125, 6.02, 7.4813, 9.6919, 13.039, 18.107, 25.784, 37.413, 55.03, 81.72", \
          "5.4243, 7.1569, 8.6729, 10.929, 14.311, 19.405, 27.1, 38.743, 56.369, 83.065", \
          "6.2563, 8.2304, 9.87, 12.238, 15.713, 20.88, 28.63, 40.311, 57.965, 84.68", \
          "7.3062, 9.7552, 11.688, 14.354, 18.105, 23.507, 31.444, 43.266, 61.021, 87.807", \
          "7.8954, 10.666, 12.831, 15.759, 19.779, 25.429, 33.576, 45.565, 63.445, 90.321", \
          "8.5316, 11.656, 14.105, 17.384, 21.794, 27.834, 36.334, 48.616, 66.725, 93.77", \
          "9.2384, 12.72, 15.489, 19.199, 24.132, 30.743, 39.801, 52.577, 71.092, 98.449", \
          "10.062, 13.88, 16.978, 21.172, 26.751, 34.135, 44.017, 57.585, 76.787, 104.7", \
          "11.074, 15.188, 18.601, 23.294, 29.603, 37.948, 48.96, 63.71, 84.024, 112.89", \
          "12.382, 16.743, 20.437, 25.607, 32.672, 42.113, 54.546, 70.935, 92.931, 123.35" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.7954, 6.3544, 7.7693, 9.9057, 13.135, 18.019, 25.412, 36.607, 53.563, 79.247", \
          "6.4411, 8.1791, 9.7097, 11.971, 15.324, 20.321, 27.809, 39.079, 56.091, 81.816", \
          "7.8979, 9.8722, 11.577, 14.047, 17.633, 22.867, 30.577, 42.037, 59.202, 85.044", \
          "9.9684, 12.301, 14.289, 17.129, 21.171, 26.929, 35.191, 47.182, 64.816, 91.041", \
          "11.31, 13.873, 16.045, 19.134, 23.498, 29.657, 38.382, 50.864, 68.97, 95.612", \
          "12.909, 15.748, 18.138, 21.52, 26.272, 32.927, 42.259, 55.43, 74.251, 101.57", \
          "14.812, 17.981, 20.634, 24.364, 29.573, 36.823, 46.907, 60.984, 80.817, 109.16", \
          "17.08, 20.639, 23.606, 27.754, 33.509, 41.461, 52.446, 67.65, 88.821, 118.64", \
          "19.807, 23.808, 27.143, 31.791, 38.2, 46.99, 59.04, 75.594, 98.439, 130.21", \
          "23.15, 27.623, 31.369, 36.596, 43.784, 53.581, 66.9, 85.052, 109.91, 144.15" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "6.4341, 10.017, 13.286, 18.239, 25.743, 37.112, 54.336, 80.431, 119.97, 179.87", \
          "7.3716, 10.954, 14.221, 19.17, 26.668, 38.027, 55.238, 81.315, 120.83, 180.7", \
          "8.5876, 12.175, 15.443, 20.389, 27.88, 39.228, 56.422, 82.477, 121.96, 181.81", \
          "10.963, 14.582, 17.858, 22.807, 30.29, 41.62, 58.784, 84.797, 124.23, 184.01", \
          "12.875, 16.539, 19.832, 24.789, 32.272, 43.591, 60.733, 86.713, 126.1, 185.84", \
          "15.5, 19.253, 22.581, 27.561, 35.053, 46.364, 63.48, 89.417, 128.75, 188.41", \
          "19.065, 22.989, 26.389, 31.423, 38.942, 50.254, 67.343, 93.225, 132.48, 192.05", \
          "23.839, 28.08, 31.623, 36.767, 44.358, 55.695, 72.764, 98.583, 137.74, 197.18", \
          "30.125, 34.929, 38.74, 44.107, 51.854, 63.273, 80.349, 106.1, 145.13, 204.41", \
          "38.24, 43.998, 48.292, 54.078, 62.145, 73.764, 90.915, 116.63, 155.52, 214.58" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "6.7657, 9.9842, 12.921, 17.37, 24.11, 34.321, 49.79, 73.226, 108.73, 162.52", \
          "7.9647, 11.194, 14.136, 18.59, 25.334, 35.547, 51.019, 74.456, 109.96, 163.75", \
          "9.484, 12.746, 15.704, 20.171, 26.927, 37.149, 52.627, 76.069, 111.58, 165.37", \
          "12.351, 15.725, 18.739, 23.258, 30.056, 40.312, 55.815, 79.275, 114.8, 168.6", \
          "14.58, 18.08, 21.162, 25.743, 32.594, 42.893, 58.428, 81.911, 117.45, 171.26", \
          "17.549, 21.262, 24.461, 29.155, 36.105, 46.484, 62.082, 85.611, 121.18, 175.02", \
          "21.459, 25.51, 28.907, 33.796, 40.924, 51.454, 67.169, 90.787, 126.42, 180.3", \
          "26.562, 31.116, 34.826, 40.041, 47.478, 58.277, 74.211, 97.997, 133.75, 187.72", \
          "33.194, 38.44, 42.616, 48.342, 56.291, 67.559, 83.888, 107.99, 143.98, 198.11", \
          "41.84, 47.961, 52.778, 59.254, 68.003, 80.046, 97.063, 121.72, 158.15, 212.61" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.0236, 5.6561, 7.1314, 9.355, 12.712, 17.787, 25.467, 37.095, 54.706, 81.383", \
          "5.5784, 7.462, 9.0943, 11.482, 14.998, 20.213, 28.008, 39.726, 57.403, 84.127", \
          "6.8833, 9.0604, 10.907, 13.552, 17.35, 22.851, 30.909, 42.851, 60.706, 87.564", \
          "8.6982, 11.299, 13.474, 16.546, 20.872, 26.979, 35.675, 48.228, 66.621, 93.918", \
          "9.8494, 12.726, 15.114, 18.465, 23.152, 29.709, 38.928, 52.036, 70.965, 98.736", \
          "11.185, 14.402, 17.044, 20.727, 25.844, 32.949, 42.841, 56.718, 76.449, 104.98", \
          "12.715, 16.35, 19.306, 23.39, 29.017, 36.773, 47.488, 62.362, 83.214, 112.89", \
          "14.446, 18.585, 21.929, 26.507, 32.753, 41.282, 52.974, 69.073, 91.389, 122.69", \
          "16.405, 21.119, 24.927, 30.114, 37.123, 46.591, 59.443, 76.998, 101.12, 134.56", \
          "18.654, 23.982, 28.32, 34.231, 42.177, 52.804, 67.062, 86.343, 112.63, 148.72" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.0149, 5.6011, 7.036, 9.1996, 12.467, 17.408, 24.885, 36.206, 53.352, 79.325", \
          "5.5221, 7.3388, 8.9176, 11.232, 14.645, 19.714, 27.297, 38.701, 55.908, 81.925", \
          "6.7869, 8.8847, 10.667, 13.222, 16.899, 22.234, 30.061, 41.672, 59.044, 85.185", \
          "8.5049, 11.026, 13.132, 16.102, 20.284, 26.193, 34.62, 46.802, 64.675, 91.223", \
          "9.5565, 12.361, 14.682, 17.931, 22.47, 28.813, 37.738, 50.445, 68.82, 95.81", \
          "10.733, 13.888, 16.472, 20.06, 25.03, 31.914, 41.49, 54.93, 74.063, 101.76", \
          "12.017, 15.601, 18.51, 22.514, 28.007, 35.547, 45.934, 60.338, 80.539, 109.32", \
          "13.383, 17.476, 20.783, 25.302, 31.438, 39.773, 51.144, 66.754, 88.37, 118.7", \
          "14.815, 19.477, 23.255, 28.399, 35.33, 44.643, 57.208, 74.282, 97.676, 130.07", \
          "16.318, 21.575, 25.877, 31.753, 39.649, 50.17, 64.201, 83.05, 108.61, 143.61" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "6.6115, 10.192, 13.459, 18.407, 25.904, 37.261, 54.466, 80.532, 120.02, 179.85", \
          "7.8471, 11.451, 14.728, 19.686, 27.189, 38.552, 55.761, 81.829, 121.32, 181.15", \
          "9.3661, 13.034, 16.341, 21.325, 28.85, 40.228, 57.449, 83.526, 123.02, 182.85", \
          "12.123, 15.987, 19.395, 24.47, 32.071, 43.51, 60.776, 86.885, 126.4, 186.25", \
          "14.198, 18.26, 21.778, 26.956, 34.648, 46.161, 63.483, 89.634, 129.18, 189.05", \
          "16.902, 21.264, 24.958, 30.312, 38.165, 49.812, 67.241, 93.471, 133.08, 192.98", \
          "20.409, 25.19, 29.152, 34.789, 42.912, 54.798, 72.421, 98.8, 138.52, 198.5", \
          "24.967, 30.288, 34.628, 40.689, 49.245, 61.534, 79.501, 106.15, 146.08, 206.21", \
          "30.943, 36.902, 41.731, 48.385, 57.592, 70.527, 89.079, 116.22, 156.52, 216.94", \
          "38.896, 45.546, 50.955, 58.368, 68.479, 82.387, 101.88, 129.86, 170.84, 231.78" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "5.2254, 8.4449, 11.382, 15.832, 22.574, 32.787, 48.259, 71.7, 107.21, 161.01", \
          "6.4038, 9.6415, 12.587, 17.043, 23.789, 34.005, 49.48, 72.922, 108.43, 162.24", \
          "7.8763, 11.166, 14.133, 18.607, 25.368, 35.594, 51.076, 74.524, 110.04, 163.84", \
          "10.603, 14.062, 17.108, 21.649, 28.462, 38.728, 54.239, 77.706, 113.24, 167.05", \
          "12.686, 16.33, 19.466, 24.086, 30.964, 41.281, 56.828, 80.322, 115.87, 169.7", \
          "15.425, 19.366, 22.656, 27.418, 34.415, 44.826, 60.445, 83.99, 119.57, 173.42", \
          "18.992, 23.381, 26.922, 31.925, 39.135, 49.72, 65.473, 89.116, 124.77, 178.67", \
          "23.614, 28.63, 32.557, 37.951, 45.524, 56.419, 72.418, 96.247, 132.04, 186.03", \
          "29.618, 35.443, 39.917, 45.908, 54.07, 65.496, 81.935, 106.11, 142.15, 196.33", \
          "37.49, 44.273, 49.464, 56.299, 65.36, 77.65, 94.849, 119.64, 156.16, 210.68" \
          );
        }
      }
    }
  }

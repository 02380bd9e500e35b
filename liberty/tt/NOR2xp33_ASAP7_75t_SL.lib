  cell (NOR2xp33_ASAP7_75t_SL) {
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
      capacitance : 0.33687;
      rise_capacitance : 0.33648;
      fall_capacitance : 0.33726;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34235;
      rise_capacitance : 0.35575;
      fall_capacitance : 0.32894;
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
        cell_rise (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "5.0968, 7.0039, 8.7528, 11.412, 15.459, 21.62, 30.999, 45.282, 67.035, 100.16", \
          "5.8614, 7.8348, 9.6199, 12.314, 16.391, 22.576, 31.974, 46.271, 68.033, 101.17", \
          "6.6693, 8.7815, 10.648, 13.423, 17.574, 23.821, 33.268, 47.602, 69.391, 102.55", \
          "7.7355, 10.174, 12.249, 15.246, 19.615, 26.057, 35.667, 50.128, 72.011, 105.23", \
          "8.7853, 11.827, 14.331, 17.832, 22.744, 29.725, 39.824, 54.694, 76.898, 110.36", \
          "9.1569, 12.601, 15.414, 19.304, 24.675, 32.154, 42.743, 58.055, 80.625, 114.37", \
          "9.3362, 13.234, 16.407, 20.772, 26.741, 34.915, 46.242, 62.265, 85.461, 119.72", \
          "9.2539, 13.644, 17.212, 22.119, 28.806, 37.88, 50.241, 67.341, 91.551, 126.68", \
          "8.8333, 13.754, 17.74, 23.226, 30.716, 40.863, 54.563, 73.18, 98.939, 135.5" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "5.3625, 7.1781, 8.8379, 11.357, 15.185, 21.005, 29.862, 43.344, 63.874, 95.139", \
          "6.8176, 8.7905, 10.552, 13.182, 17.118, 23.037, 31.977, 45.524, 66.103, 97.402", \
          "8.2382, 10.426, 12.347, 15.167, 19.314, 25.448, 34.586, 48.303, 69.017, 100.42", \
          "10.33, 12.847, 15.027, 18.185, 22.749, 29.358, 38.994, 53.187, 74.316, 106.05", \
          "13.414, 16.414, 18.974, 22.635, 27.854, 35.285, 45.896, 61.155, 83.35, 116.06", \
          "15.457, 18.788, 21.603, 25.598, 31.248, 39.231, 50.534, 66.621, 89.731, 123.36", \
          "17.925, 21.657, 24.788, 29.196, 35.371, 44.019, 56.159, 73.284, 97.615, 132.57", \
          "20.921, 25.121, 28.635, 33.552, 40.377, 49.835, 62.983, 81.365, 107.24, 143.98", \
          "24.617, 29.33, 33.286, 38.812, 46.436, 56.895, 71.273, 91.166, 118.91, 157.93" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "7.5728, 11.886, 15.853, 21.893, 31.095, 45.11, 66.459, 98.98, 148.52, 223.97", \
          "8.6968, 13.001, 16.959, 22.988, 32.171, 46.162, 67.478, 99.958, 149.45, 224.86", \
          "10.251, 14.546, 18.493, 24.505, 33.664, 47.621, 68.893, 101.32, 150.75, 226.09", \
          "13.338, 17.621, 21.551, 27.533, 36.645, 50.536, 71.719, 104.03, 153.34, 228.54", \
          "19.423, 23.715, 27.624, 33.557, 42.586, 56.351, 77.362, 109.46, 158.51, 233.46", \
          "24.378, 28.709, 32.613, 38.518, 47.486, 61.154, 82.027, 113.95, 162.8, 237.52", \
          "31.261, 35.688, 39.607, 45.487, 54.383, 67.923, 88.609, 120.29, 168.85, 243.27", \
          "40.756, 45.399, 49.375, 55.253, 64.073, 77.451, 97.886, 129.23, 177.39, 251.38", \
          "53.745, 58.829, 62.954, 68.889, 77.651, 90.838, 110.95, 141.84, 189.45, 262.84" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "7.8947, 11.629, 15.063, 20.293, 28.258, 40.389, 58.866, 87.008, 129.87, 195.16", \
          "9.2293, 12.966, 16.4, 21.629, 29.592, 41.719, 60.188, 88.318, 131.16, 196.42", \
          "11.059, 14.808, 18.246, 23.477, 31.438, 43.561, 62.02, 90.135, 132.96, 198.18", \
          "14.643, 18.437, 21.895, 27.141, 35.109, 47.229, 65.675, 93.761, 136.54, 201.69", \
          "21.533, 25.499, 29.038, 34.351, 42.365, 54.505, 72.941, 100.98, 143.68, 208.7", \
          "26.999, 31.168, 34.81, 40.211, 48.292, 60.472, 78.92, 106.94, 149.57, 214.49", \
          "34.411, 38.937, 42.766, 48.336, 56.552, 68.822, 87.311, 115.32, 157.88, 222.66", \
          "44.372, 49.491, 53.648, 59.527, 68.001, 80.46, 99.055, 127.08, 169.57, 234.18", \
          "57.647, 63.695, 68.4, 74.817, 83.766, 96.594, 115.43, 143.55, 185.99, 250.39" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "4.688, 6.6137, 8.369, 11.03, 15.07, 21.21, 30.553, 44.775, 66.43, 99.407", \
          "6.0036, 8.1286, 10.01, 12.805, 16.974, 23.231, 32.668, 46.964, 68.673, 101.69", \
          "7.2324, 9.6052, 11.668, 14.679, 19.088, 25.586, 35.246, 49.731, 71.59, 104.72", \
          "8.9832, 11.733, 14.082, 17.46, 22.319, 29.332, 39.534, 54.537, 76.85, 110.35", \
          "11.378, 14.729, 17.516, 21.451, 27.011, 34.891, 46.12, 62.252, 85.7, 120.24", \
          "12.803, 16.593, 19.699, 24.025, 30.061, 38.529, 50.479, 67.471, 91.878, 127.39", \
          "14.335, 18.679, 22.196, 27.03, 33.675, 42.869, 55.701, 73.768, 99.439, 136.34", \
          "15.932, 20.932, 24.966, 30.456, 37.892, 48.012, 61.935, 81.315, 108.57, 147.32", \
          "17.564, 23.29, 27.934, 34.239, 42.694, 54.019, 69.329, 90.33, 119.53, 160.61" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "4.6621, 6.4982, 8.1721, 10.71, 14.562, 20.419, 29.329, 42.892, 63.543, 94.993", \
          "6.0161, 8.0483, 9.8465, 12.515, 16.495, 22.465, 31.468, 45.103, 65.808, 97.296", \
          "7.2722, 9.5589, 11.541, 14.429, 18.648, 24.858, 34.083, 47.905, 68.757, 100.36", \
          "9.015, 11.7, 13.984, 17.254, 21.937, 28.672, 38.442, 52.783, 74.088, 106.05", \
          "11.289, 14.609, 17.362, 21.228, 26.656, 34.3, 45.131, 60.625, 83.076, 116.08", \
          "12.577, 16.348, 19.436, 23.721, 29.663, 37.937, 49.532, 65.92, 89.353, 123.35", \
          "13.903, 18.224, 21.735, 26.556, 33.153, 42.212, 54.753, 72.277, 97.023, 132.43", \
          "15.214, 20.165, 24.19, 29.684, 37.116, 47.173, 60.895, 79.828, 106.25, 143.57", \
          "16.465, 22.09, 26.702, 33.004, 41.48, 52.812, 68.033, 88.722, 117.23, 157.01" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "7.9107, 12.223, 16.188, 22.226, 31.421, 45.428, 66.76, 99.251, 148.74, 224.11", \
          "9.1853, 13.507, 17.475, 23.516, 32.713, 46.718, 68.048, 100.53, 150.01, 225.37", \
          "10.907, 15.258, 19.239, 25.29, 34.493, 48.502, 69.83, 102.31, 151.78, 227.12", \
          "14.204, 18.657, 22.686, 28.777, 38.01, 52.038, 73.374, 105.85, 155.3, 230.6", \
          "20.355, 25.114, 29.301, 35.533, 44.882, 58.993, 80.379, 112.87, 162.3, 237.55", \
          "25.13, 30.189, 34.544, 40.938, 50.426, 64.644, 86.103, 118.63, 168.07, 243.28", \
          "31.544, 37.044, 41.667, 48.329, 58.061, 72.479, 94.082, 126.7, 176.16, 251.35", \
          "40.165, 46.261, 51.279, 58.364, 68.503, 83.275, 105.15, 137.95, 187.5, 262.68", \
          "51.802, 58.639, 64.195, 71.899, 82.681, 98.047, 120.42, 153.57, 203.33, 278.56" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "6.0102, 9.7476, 13.184, 18.417, 26.387, 38.526, 57.014, 85.173, 128.06, 193.39", \
          "7.299, 11.045, 14.484, 19.719, 27.689, 39.826, 58.311, 86.464, 129.34, 194.65", \
          "9.047, 12.821, 16.271, 21.513, 29.488, 41.626, 60.108, 88.254, 131.12, 196.41", \
          "12.413, 16.288, 19.78, 25.056, 33.053, 45.204, 63.687, 91.822, 134.66, 199.91", \
          "18.723, 22.924, 26.566, 31.966, 40.057, 52.269, 70.783, 98.918, 141.73, 206.91", \
          "23.625, 28.168, 31.981, 37.53, 45.74, 58.037, 76.602, 104.76, 147.55, 212.68", \
          "30.189, 35.267, 39.365, 45.178, 53.607, 66.069, 84.742, 112.95, 155.75, 220.82", \
          "38.945, 44.802, 49.354, 55.608, 64.425, 77.194, 96.085, 124.42, 167.25, 232.28", \
          "50.635, 57.538, 62.761, 69.713, 79.184, 92.504, 111.81, 140.41, 183.37, 248.37" \
          );
        }
      }
    }
  }

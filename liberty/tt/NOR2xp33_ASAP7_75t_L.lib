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
      capacitance : 0.32260;
      rise_capacitance : 0.32216;
      fall_capacitance : 0.32304;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32561;
      rise_capacitance : 0.33608;
      fall_capacitance : 0.31514;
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
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "5.9141, 8.1269, 10.163, 13.267, 18.003, 25.236, 36.287, 53.177, 78.995, 118.47", \
          "7.0579, 9.3983, 11.515, 14.705, 19.524, 26.831, 37.943, 54.879, 80.733, 120.23", \
          "8.2415, 10.773, 13.026, 16.375, 21.365, 28.841, 40.106, 57.17, 83.123, 122.69", \
          "9.9326, 12.792, 15.288, 18.939, 24.287, 32.156, 43.819, 61.252, 87.519, 127.34", \
          "10.986, 14.089, 16.763, 20.637, 26.258, 34.445, 46.457, 64.244, 90.839, 130.94", \
          "12.155, 15.583, 18.492, 22.657, 28.63, 37.236, 49.729, 68.033, 95.138, 135.7", \
          "13.378, 17.241, 20.465, 25.015, 31.447, 40.597, 53.723, 72.74, 100.6, 141.88", \
          "14.555, 18.978, 22.621, 27.687, 34.73, 44.589, 58.535, 78.495, 107.4, 149.76", \
          "15.543, 20.651, 24.832, 30.581, 38.442, 49.242, 64.259, 85.44, 115.73, 159.61", \
          "16.171, 22.059, 26.89, 33.504, 42.443, 54.504, 70.942, 93.715, 125.81, 171.72" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "6.1596, 8.1613, 9.9974, 12.792, 17.051, 23.549, 33.472, 48.633, 71.806, 107.23", \
          "7.9491, 10.149, 12.112, 15.044, 19.436, 26.053, 36.074, 51.312, 74.542, 110.01", \
          "9.7599, 12.253, 14.432, 17.618, 22.288, 29.182, 39.455, 54.903, 78.296, 113.88", \
          "12.349, 15.292, 17.83, 21.484, 26.725, 34.261, 45.19, 61.25, 85.165, 121.17", \
          "14.038, 17.269, 20.039, 24.01, 29.665, 37.708, 49.21, 65.857, 90.318, 126.78", \
          "16.064, 19.638, 22.684, 27.026, 33.177, 41.858, 54.131, 71.628, 96.94, 134.18", \
          "18.48, 22.479, 25.855, 30.637, 37.371, 46.817, 60.059, 78.707, 105.26, 143.71", \
          "21.332, 25.865, 29.652, 34.97, 42.395, 52.739, 67.145, 87.248, 115.5, 155.75", \
          "24.669, 29.86, 34.164, 40.15, 48.42, 59.833, 75.606, 97.462, 127.88, 170.6", \
          "28.564, 34.533, 39.47, 46.293, 55.622, 68.341, 85.739, 109.66, 142.69, 188.61" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "8.6699, 13.498, 17.96, 24.782, 35.213, 51.161, 75.543, 112.82, 169.82, 256.97", \
          "9.5429, 14.373, 18.836, 25.658, 36.086, 52.03, 76.406, 113.68, 170.66, 257.79", \
          "10.786, 15.628, 20.095, 26.919, 37.347, 53.286, 77.653, 114.91, 171.87, 258.97", \
          "13.198, 18.09, 22.577, 29.414, 39.848, 55.784, 80.138, 117.37, 174.29, 261.33", \
          "15.127, 20.082, 24.596, 31.455, 41.901, 57.841, 82.188, 119.4, 176.29, 263.29", \
          "17.757, 22.83, 27.399, 34.301, 44.776, 60.729, 85.073, 122.26, 179.11, 266.05", \
          "21.302, 26.591, 31.261, 38.248, 48.786, 64.775, 89.126, 126.3, 183.09, 269.94", \
          "26.015, 31.679, 36.537, 43.687, 54.349, 70.418, 94.804, 131.96, 188.7, 275.44", \
          "32.189, 38.475, 43.662, 51.11, 62.013, 78.251, 102.73, 139.9, 196.57, 283.18", \
          "40.163, 47.419, 53.155, 61.126, 72.475, 89.049, 113.74, 150.99, 207.62, 294.05" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "8.3692, 12.389, 16.104, 21.783, 30.464, 43.737, 64.03, 95.056, 142.49, 215.02", \
          "9.586, 13.629, 17.354, 23.043, 31.732, 45.011, 65.307, 96.336, 143.77, 216.3", \
          "11.239, 15.345, 19.103, 24.821, 33.534, 46.831, 67.141, 98.179, 145.62, 218.15", \
          "14.24, 18.543, 22.407, 28.224, 37.023, 50.389, 70.751, 101.83, 149.29, 221.84", \
          "16.497, 20.998, 24.978, 30.908, 39.809, 53.259, 73.686, 104.81, 152.31, 224.88", \
          "19.442, 24.24, 28.404, 34.524, 43.602, 57.205, 77.754, 108.97, 156.53, 229.14", \
          "23.261, 28.473, 32.914, 39.336, 48.712, 62.583, 83.353, 114.74, 162.43, 235.13", \
          "28.227, 33.969, 38.796, 45.665, 55.512, 69.832, 90.992, 122.69, 170.62, 243.48", \
          "34.741, 41.106, 46.426, 53.911, 64.455, 79.486, 101.3, 133.55, 181.91, 255.1", \
          "43.41, 50.446, 56.346, 64.608, 76.106, 92.191, 115.05, 148.24, 197.38, 271.15" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.26285, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "5.6534, 6.5447, 7.897, 9.95, 13.072, 17.828, 25.083, 36.162, 53.09, 78.964, 118.52", \
          "7.266, 8.2674, 9.7538, 11.958, 15.237, 20.142, 27.526, 38.709, 55.717, 81.648, 121.24", \
          "8.8258, 9.9729, 11.653, 14.102, 17.666, 22.875, 30.557, 42.004, 59.229, 85.328, 125.05", \
          "10.973, 12.334, 14.31, 17.156, 21.231, 27.056, 35.42, 47.557, 65.414, 92.047, 132.18", \
          "12.317, 13.819, 15.987, 19.092, 23.511, 29.779, 38.68, 51.417, 69.882, 97.073, 137.68", \
          "13.858, 15.534, 17.938, 21.354, 26.183, 32.984, 42.561, 56.103, 75.449, 103.51, 144.9", \
          "15.578, 17.477, 20.178, 23.98, 29.303, 36.738, 47.13, 61.689, 82.228, 111.57, 154.2", \
          "17.434, 19.612, 22.69, 26.981, 32.919, 41.123, 52.483, 68.271, 90.326, 121.41, 165.87", \
          "19.353, 21.868, 25.413, 30.321, 37.04, 46.202, 58.734, 75.985, 99.879, 133.21, 180.2", \
          "21.258, 24.153, 28.244, 33.906, 41.608, 51.986, 65.981, 84.998, 111.08, 147.14, 197.43" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.26285, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "5.3516, 6.1579, 7.3798, 9.2332, 12.049, 16.336, 22.873, 32.853, 48.1, 71.402, 107.02", \
          "7.0201, 7.937, 9.2953, 11.305, 14.285, 18.73, 25.406, 35.499, 50.832, 74.198, 109.86", \
          "8.6487, 9.7082, 11.258, 13.511, 16.78, 21.539, 28.526, 38.901, 54.47, 78.018, 113.82", \
          "10.933, 12.201, 14.04, 16.682, 20.456, 25.831, 33.513, 44.603, 60.839, 84.959, 121.22", \
          "12.387, 13.794, 15.822, 18.719, 22.83, 28.641, 36.859, 48.556, 65.421, 90.13, 126.89", \
          "14.073, 15.656, 17.919, 21.125, 25.639, 31.973, 40.857, 53.36, 71.121, 96.736, 134.32", \
          "15.982, 17.791, 20.355, 23.949, 28.956, 35.916, 45.601, 59.108, 78.064, 104.98, 143.86", \
          "18.077, 20.171, 23.121, 27.213, 32.843, 40.571, 51.213, 65.93, 86.385, 115.06, 155.82", \
          "20.301, 22.74, 26.166, 30.892, 37.321, 46.024, 57.84, 74.003, 96.269, 127.16, 170.48", \
          "22.601, 25.426, 29.411, 34.909, 42.349, 52.301, 65.606, 83.538, 107.97, 141.56, 188.14" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.26285, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "8.7461, 10.652, 13.565, 18.017, 24.823, 35.227, 51.135, 75.455, 112.64, 169.49, 256.41", \
          "9.9723, 11.893, 14.821, 19.287, 26.104, 36.517, 52.43, 76.753, 113.94, 170.78, 257.7", \
          "11.612, 13.575, 16.547, 21.054, 27.906, 38.347, 54.279, 78.614, 115.8, 172.65, 259.56", \
          "14.523, 16.61, 19.717, 24.358, 31.332, 41.873, 57.883, 82.272, 119.49, 176.36, 263.26", \
          "16.668, 18.874, 22.116, 26.901, 34.012, 44.673, 60.778, 85.238, 122.51, 179.39, 266.3", \
          "19.421, 21.796, 25.243, 30.254, 37.595, 48.465, 64.746, 89.339, 126.7, 183.65, 270.58", \
          "22.938, 25.535, 29.267, 34.615, 42.316, 53.537, 70.125, 94.965, 132.51, 189.57, 276.57", \
          "27.447, 30.313, 34.411, 40.219, 48.451, 60.223, 77.327, 102.6, 140.48, 197.78, 284.92", \
          "33.302, 36.465, 40.991, 47.379, 56.332, 68.913, 86.833, 112.85, 151.33, 209.08, 296.51", \
          "41.041, 44.506, 49.491, 56.545, 66.397, 80.078, 99.202, 126.4, 165.91, 224.47, 312.47" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.26285, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "6.6038, 8.1953, 10.628, 14.345, 20.028, 28.715, 41.997, 62.303, 93.35, 140.82, 213.39", \
          "7.7869, 9.3939, 11.841, 15.571, 21.265, 29.96, 43.248, 63.558, 94.608, 142.08, 214.65", \
          "9.3778, 11.027, 13.516, 17.285, 23.01, 31.731, 45.037, 65.361, 96.42, 143.9, 216.48", \
          "12.231, 14.003, 16.622, 20.516, 26.352, 35.163, 48.539, 68.913, 100.01, 147.51, 220.1", \
          "14.356, 16.246, 18.997, 23.025, 28.986, 37.904, 51.365, 71.803, 102.94, 150.48, 223.09", \
          "17.113, 19.171, 22.12, 26.363, 32.534, 41.64, 55.256, 75.814, 107.04, 154.64, 227.3", \
          "20.677, 22.957, 26.184, 30.747, 37.253, 46.675, 60.565, 81.342, 112.74, 160.45, 233.2", \
          "25.31, 27.856, 31.441, 36.447, 43.451, 53.377, 67.729, 88.896, 120.59, 168.53, 241.44", \
          "31.402, 34.244, 38.251, 43.82, 51.509, 62.188, 77.28, 99.108, 131.35, 179.7, 252.91", \
          "39.546, 42.687, 47.151, 53.375, 61.933, 73.649, 89.853, 112.75, 145.92, 195.02, 268.8" \
          );
        }
      }
    }
  }

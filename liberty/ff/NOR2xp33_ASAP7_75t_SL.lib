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
      capacitance : 0.37311;
      rise_capacitance : 0.37535;
      fall_capacitance : 0.37088;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.37897;
      rise_capacitance : 0.39779;
      fall_capacitance : 0.36016;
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
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.9023, 5.3353, 8.5813, 11.52, 15.95, 22.629, 32.702, 47.896, 70.815", \
          "4.5832, 6.0939, 9.4232, 12.398, 16.857, 23.559, 33.65, 48.856, 71.784", \
          "5.2033, 6.8582, 10.358, 13.413, 17.941, 24.698, 34.831, 50.068, 73.018", \
          "5.9329, 7.9041, 11.829, 15.103, 19.835, 26.766, 37.038, 52.382, 75.409", \
          "6.4692, 8.9886, 13.762, 17.547, 22.8, 30.222, 40.92, 56.61, 79.902", \
          "6.5213, 9.398, 14.775, 18.964, 24.668, 32.555, 43.692, 59.761, 83.36", \
          "6.3388, 9.6219, 15.703, 20.395, 26.701, 35.254, 47.064, 63.756, 87.886", \
          "5.8419, 9.5832, 16.448, 21.722, 28.769, 38.207, 50.987, 68.645, 93.652", \
          "4.9303, 9.1985, 16.914, 22.825, 30.719, 41.241, 55.312, 74.369, 100.75" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.3661, 5.8287, 9.1361, 12.127, 16.632, 23.424, 33.663, 49.107, 72.401", \
          "5.6859, 7.2793, 10.771, 13.861, 18.46, 25.333, 35.639, 51.134, 74.466", \
          "6.9105, 8.6606, 12.41, 15.664, 20.439, 27.484, 37.946, 53.571, 77.005", \
          "8.7811, 10.785, 14.969, 18.523, 23.649, 31.08, 41.935, 57.928, 81.679", \
          "11.581, 13.998, 18.886, 22.927, 28.644, 36.776, 48.423, 65.254, 89.825", \
          "13.446, 16.148, 21.539, 25.929, 32.066, 40.698, 52.933, 70.433, 95.721", \
          "15.726, 18.757, 24.772, 29.608, 36.283, 45.55, 58.531, 76.9, 103.16", \
          "18.561, 21.95, 28.696, 34.087, 41.449, 51.53, 65.459, 84.929, 112.46", \
          "22.177, 25.927, 33.476, 39.523, 47.736, 58.856, 73.999, 94.867, 124.02" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.8159, 9.1279, 16.665, 23.504, 33.821, 49.386, 72.87, 108.3, 161.76", \
          "7.0912, 10.39, 17.899, 24.713, 34.999, 50.523, 73.957, 109.33, 162.73", \
          "8.7475, 12.028, 19.5, 26.284, 36.528, 52, 75.369, 110.67, 163.99", \
          "12.06, 15.306, 22.703, 29.426, 39.588, 54.953, 78.193, 113.35, 166.51", \
          "18.685, 21.86, 29.109, 35.71, 45.707, 60.859, 83.84, 118.7, 171.56", \
          "24.173, 27.29, 34.416, 40.916, 50.776, 65.752, 88.519, 123.14, 175.74", \
          "31.935, 34.969, 41.921, 48.278, 57.945, 72.672, 95.135, 129.41, 181.65", \
          "42.912, 45.829, 52.535, 58.689, 68.083, 82.458, 104.49, 138.28, 190.01", \
          "58.435, 61.187, 67.545, 73.413, 82.421, 96.297, 117.72, 150.82, 201.83" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.4928, 9.5637, 16.551, 22.89, 32.453, 46.878, 68.64, 101.47, 150.99", \
          "7.9551, 11.024, 18.004, 24.335, 33.886, 48.294, 70.031, 102.83, 152.31", \
          "9.8417, 12.912, 19.886, 26.208, 35.744, 50.131, 71.836, 104.59, 154.01", \
          "13.573, 16.66, 23.633, 29.942, 39.453, 53.798, 75.442, 108.11, 157.42", \
          "20.878, 24.048, 31.065, 37.365, 46.839, 61.112, 82.64, 115.14, 164.23", \
          "26.78, 30.064, 37.159, 43.469, 52.925, 67.147, 88.587, 120.95, 169.86", \
          "34.911, 38.417, 45.685, 52.033, 61.484, 75.649, 96.974, 129.16, 177.81", \
          "46.016, 49.94, 57.562, 64.01, 73.49, 87.605, 108.79, 140.73, 189.04", \
          "61.025, 65.705, 74.017, 80.691, 90.283, 104.38, 125.4, 157.04, 204.88" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 0.67504, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.4723, 4.9269, 6.234, 8.196, 11.145, 15.584, 22.273, 32.355, 47.561, 70.494", \
          "4.7403, 6.3877, 7.8203, 9.9191, 13.006, 17.573, 24.371, 34.543, 49.815, 72.798", \
          "5.8529, 7.7075, 9.2901, 11.572, 14.87, 19.662, 26.682, 37.053, 52.493, 75.608", \
          "7.4654, 9.6629, 11.488, 14.07, 17.733, 22.954, 30.448, 41.307, 57.206, 80.719", \
          "9.6319, 12.425, 14.667, 17.751, 22.006, 27.928, 36.246, 48.044, 64.951, 89.464", \
          "10.899, 14.114, 16.667, 20.128, 24.824, 31.252, 40.154, 52.634, 70.323, 95.686", \
          "12.276, 15.982, 18.922, 22.873, 28.155, 35.25, 44.906, 58.248, 76.937, 103.44", \
          "13.774, 18.014, 21.404, 25.959, 31.995, 39.976, 50.627, 65.079, 85.033, 112.99", \
          "15.446, 20.221, 24.098, 29.346, 36.306, 45.429, 57.399, 73.315, 94.891, 124.69" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 0.67504, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.6508, 5.1307, 6.4636, 8.4667, 11.48, 16.018, 22.858, 33.17, 48.723, 72.181", \
          "4.8553, 6.5072, 7.9497, 10.07, 13.2, 17.845, 24.774, 35.158, 50.765, 74.263", \
          "5.889, 7.745, 9.3322, 11.625, 14.948, 19.794, 26.915, 37.469, 53.214, 76.82", \
          "7.3095, 9.5123, 11.346, 13.941, 17.624, 22.879, 30.439, 41.428, 57.571, 81.514", \
          "9.0411, 11.837, 14.095, 17.205, 21.498, 27.465, 35.842, 47.73, 64.803, 89.636", \
          "9.9329, 13.141, 15.709, 19.203, 23.951, 30.443, 39.421, 51.994, 69.826, 95.45", \
          "10.772, 14.456, 17.404, 21.388, 26.732, 33.916, 43.679, 57.14, 75.974, 102.7", \
          "11.507, 15.701, 19.086, 23.664, 29.765, 37.855, 48.651, 63.27, 83.404, 111.58", \
          "12.099, 16.801, 20.651, 25.901, 32.913, 42.151, 54.301, 70.443, 92.272, 122.34" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 0.67504, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.1752, 9.4907, 12.498, 17.035, 23.878, 34.202, 49.774, 73.266, 108.7, 162.16", \
          "7.5631, 10.884, 13.894, 18.431, 25.273, 35.594, 51.161, 74.643, 110.07, 163.5", \
          "9.3302, 12.671, 15.688, 20.231, 27.076, 37.395, 52.956, 76.427, 111.83, 165.24", \
          "12.761, 16.171, 19.22, 23.788, 30.649, 40.975, 56.532, 79.986, 115.36, 168.71", \
          "19.303, 22.928, 26.084, 30.745, 37.678, 48.05, 63.623, 87.061, 122.38, 175.64", \
          "24.488, 28.328, 31.601, 36.371, 43.394, 53.831, 69.439, 92.881, 128.17, 181.36", \
          "31.569, 35.728, 39.189, 44.144, 51.33, 61.892, 77.581, 101.05, 136.31, 189.41", \
          "41.243, 45.84, 49.582, 54.832, 62.294, 73.087, 88.939, 112.49, 147.75, 200.75", \
          "54.499, 59.649, 63.779, 69.464, 77.368, 88.555, 104.71, 128.46, 163.77, 216.68" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 0.67504, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.7941, 7.8706, 10.661, 14.871, 21.221, 30.8, 45.251, 67.05, 99.934, 149.54", \
          "6.1779, 9.2595, 12.051, 16.26, 22.607, 32.18, 46.621, 68.405, 101.27, 150.84", \
          "7.9433, 11.044, 13.841, 18.053, 24.399, 33.967, 48.397, 70.163, 103, 152.53", \
          "11.378, 14.551, 17.375, 21.605, 27.959, 37.524, 51.937, 73.67, 106.45, 155.91", \
          "17.93, 21.346, 24.275, 28.584, 34.989, 44.573, 58.973, 80.654, 113.34, 162.65", \
          "23.107, 26.787, 29.837, 34.248, 40.726, 50.351, 64.758, 86.411, 119.03, 168.21", \
          "30.137, 34.238, 37.5, 42.094, 48.714, 58.431, 72.874, 94.505, 127.04, 176.07", \
          "39.656, 44.385, 47.989, 52.901, 59.782, 69.684, 84.227, 105.87, 138.3, 187.13", \
          "52.543, 58.138, 62.264, 67.693, 75.03, 85.284, 100.05, 121.76, 154.12, 202.7" \
          );
        }
      }
    }
  }

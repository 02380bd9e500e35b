  cell (INVx1_ASAP7_75t_SL) {
    area : 0.04374;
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
      capacitance : 0.55442;
      rise_capacitance : 0.56059;
      fall_capacitance : 0.54825;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "3.5413, 4.6246, 7.0883, 9.3333, 12.747, 17.953, 25.914, 38.102, 56.778", \
          "4.5952, 5.844, 8.5659, 10.96, 14.518, 19.854, 27.921, 40.191, 58.927", \
          "5.7729, 7.2209, 10.312, 12.96, 16.804, 22.43, 30.765, 43.263, 62.177", \
          "7.5105, 9.2336, 12.85, 15.902, 20.256, 26.479, 35.45, 48.56, 68.012", \
          "8.6712, 10.58, 14.532, 17.84, 22.531, 29.185, 38.667, 52.326, 72.312", \
          "10.073, 12.216, 16.58, 20.189, 25.274, 32.443, 42.572, 56.984, 77.761", \
          "11.752, 14.192, 19.075, 23.05, 28.6, 36.369, 47.274, 62.648, 84.522", \
          "13.761, 16.559, 22.099, 26.536, 32.652, 41.128, 52.938, 69.474, 92.768", \
          "16.186, 19.391, 25.735, 30.758, 37.588, 46.923, 59.797, 77.692, 102.72", \
          "19.177, 22.811, 30.082, 35.83, 43.566, 53.984, 68.148, 87.633, 114.69", \
          "21.282, 25.165, 33.014, 39.245, 47.609, 58.793, 73.858, 94.417, 122.81", \
          "23.728, 27.851, 36.29, 43.038, 52.101, 64.16, 80.261, 102.03, 131.9" \
          );
        }
        cell_fall (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "2.981, 3.8691, 5.8608, 7.6592, 10.381, 14.52, 20.837, 30.499, 45.298", \
          "3.8419, 4.9106, 7.1946, 9.1678, 12.064, 16.363, 22.815, 32.583, 47.46", \
          "4.6736, 5.9515, 8.6283, 10.881, 14.1, 18.738, 25.513, 35.562, 50.665", \
          "5.6724, 7.2479, 10.481, 13.158, 16.923, 22.216, 29.713, 40.484, 56.241", \
          "6.1893, 7.9712, 11.569, 14.517, 18.637, 24.387, 32.44, 43.83, 60.21", \
          "6.6517, 8.6952, 12.75, 16.024, 20.562, 26.852, 35.592, 47.804, 65.082", \
          "6.9745, 9.3401, 13.974, 17.655, 22.696, 29.623, 39.178, 52.414, 70.898", \
          "7.0452, 9.786, 15.139, 19.337, 25.006, 32.699, 43.212, 57.67, 77.672", \
          "6.7258, 9.8739, 16.077, 20.921, 27.39, 36.037, 47.7, 63.593, 85.415", \
          "5.8511, 9.4097, 16.553, 22.171, 29.637, 39.496, 52.589, 70.196, 94.157", \
          "5.0025, 8.7912, 16.502, 22.618, 30.759, 41.467, 55.569, 74.357, 99.746", \
          "3.8451, 7.8506, 16.123, 22.759, 31.634, 43.298, 58.558, 78.698, 105.69" \
          );
        }
        rise_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "5.0207, 7.2734, 12.56, 17.463, 24.98, 36.504, 54.175, 81.269, 122.81", \
          "6.2422, 8.5272, 13.845, 18.76, 26.286, 37.817, 55.492, 82.59, 124.14", \
          "8.0742, 10.441, 15.846, 20.799, 28.354, 39.908, 57.6, 84.709, 126.26", \
          "11.428, 13.989, 19.64, 24.709, 32.364, 43.998, 61.749, 88.902, 130.49", \
          "14.028, 16.743, 22.619, 27.809, 35.575, 47.302, 65.126, 92.332, 133.96", \
          "17.554, 20.458, 26.649, 32.024, 39.971, 51.859, 69.814, 97.121, 138.82", \
          "22.373, 25.49, 32.084, 37.724, 45.951, 58.103, 76.287, 103.78, 145.61", \
          "29.017, 32.354, 39.421, 45.412, 54.04, 66.604, 85.167, 112.98, 155.06", \
          "38.25, 41.797, 49.375, 55.791, 64.951, 78.11, 97.268, 125.61, 168.14", \
          "51.163, 54.899, 62.986, 69.872, 79.678, 93.632, 113.66, 142.85, 186.12", \
          "61.017, 64.85, 73.219, 80.387, 90.608, 105.11, 125.79, 155.66, 199.57", \
          "73.051, 76.971, 85.604, 93.049, 103.7, 118.81, 140.24, 170.94, 215.67" \
          );
        }
        fall_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "3.7347, 5.3855, 9.2604, 12.855, 18.365, 26.813, 39.767, 59.629, 90.086", \
          "4.9149, 6.5883, 10.483, 14.085, 19.601, 28.054, 41.01, 60.875, 91.332", \
          "6.717, 8.454, 12.411, 16.037, 21.572, 30.038, 43.005, 62.876, 93.338", \
          "10.056, 11.969, 16.12, 19.829, 25.432, 33.95, 46.954, 66.852, 97.332", \
          "12.645, 14.719, 19.07, 22.873, 28.555, 37.136, 50.188, 70.119, 100.62", \
          "16.133, 18.428, 23.087, 27.046, 32.869, 41.565, 54.705, 74.701, 105.25", \
          "20.849, 23.424, 28.524, 32.731, 38.788, 47.686, 60.988, 81.106, 111.74", \
          "27.27, 30.171, 35.854, 40.427, 46.855, 56.094, 69.681, 90.022, 120.82", \
          "36.091, 39.338, 45.729, 50.802, 57.78, 67.562, 81.634, 102.37, 133.48", \
          "48.312, 51.899, 59.081, 64.779, 72.512, 83.105, 97.957, 119.38, 151.03", \
          "57.587, 61.36, 69.019, 75.13, 83.396, 94.607, 110.09, 132.1, 164.24", \
          "68.879, 72.826, 80.955, 87.501, 96.361, 108.3, 124.57, 147.34, 180.14" \
          );
        }
      }
    }
  }

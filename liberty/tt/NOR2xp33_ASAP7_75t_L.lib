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
      capacitance : 0.32214;
      rise_capacitance : 0.32160;
      fall_capacitance : 0.32269;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32499;
      rise_capacitance : 0.33549;
      fall_capacitance : 0.31449;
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
          "6.2214, 8.4436, 10.487, 13.604, 18.366, 25.643, 36.766, 53.77, 79.767, 119.51", \
          "7.3924, 9.7538, 11.857, 15.024, 19.824, 27.128, 38.271, 55.289, 81.295, 121.05", \
          "8.4314, 11.08, 13.328, 16.625, 21.531, 28.917, 40.12, 57.18, 83.216, 122.99", \
          "9.7477, 12.97, 15.568, 19.215, 24.441, 32.095, 43.506, 60.721, 86.866, 126.71", \
          "10.499, 14.114, 16.993, 20.955, 26.497, 34.437, 46.087, 63.487, 89.769, 129.71", \
          "11.325, 15.376, 18.604, 22.991, 28.999, 37.396, 49.45, 67.179, 93.712, 133.84", \
          "12.26, 16.755, 20.379, 25.298, 31.941, 41.017, 53.721, 72.013, 98.997, 139.47", \
          "13.37, 18.285, 22.323, 27.846, 35.287, 45.3, 58.982, 78.188, 105.95, 147.03", \
          "14.755, 20.042, 24.48, 30.635, 38.993, 50.195, 65.244, 85.845, 114.88, 157.03", \
          "16.563, 22.163, 26.961, 33.728, 43.051, 55.635, 72.443, 95.022, 126.03, 169.95" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "6.1314, 8.1363, 9.9764, 12.778, 17.049, 23.567, 33.522, 48.733, 71.983, 107.53", \
          "7.9332, 10.13, 12.092, 15.022, 19.416, 26.043, 36.087, 51.366, 74.666, 110.24", \
          "9.7613, 12.26, 14.438, 17.62, 22.283, 29.172, 39.449, 54.921, 78.369, 114.05", \
          "12.34, 15.313, 17.867, 21.533, 26.777, 34.302, 45.214, 61.262, 85.193, 121.26", \
          "14.003, 17.274, 20.074, 24.074, 29.75, 37.796, 49.282, 65.902, 90.35, 126.84", \
          "15.992, 19.608, 22.691, 27.082, 33.282, 41.996, 54.271, 71.74, 97.013, 134.24", \
          "18.378, 22.4, 25.812, 30.653, 37.462, 46.983, 60.273, 78.918, 105.43, 143.82", \
          "21.238, 25.749, 29.55, 34.915, 42.427, 52.887, 67.404, 87.569, 115.81, 155.98", \
          "24.669, 29.763, 34.033, 40.023, 48.357, 59.899, 75.845, 97.859, 128.35, 171.04", \
          "28.813, 34.58, 39.406, 46.148, 55.465, 68.275, 85.868, 110.04, 143.29, 189.3" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "8.5717, 13.408, 17.879, 24.714, 35.164, 51.142, 75.57, 112.92, 170.02, 257.33", \
          "9.4463, 14.286, 18.757, 25.591, 36.038, 52.01, 76.43, 113.77, 170.85, 258.14", \
          "10.691, 15.543, 20.017, 26.853, 37.299, 53.265, 77.675, 115, 172.06, 259.31", \
          "13.105, 18.007, 22.501, 29.35, 39.8, 55.762, 80.155, 117.44, 174.46, 261.65", \
          "15.036, 20, 24.522, 31.392, 41.854, 57.817, 82.2, 119.47, 176.44, 263.58", \
          "17.669, 22.752, 27.327, 34.239, 44.728, 60.702, 85.078, 122.32, 179.25, 266.3", \
          "21.222, 26.516, 31.192, 38.188, 48.737, 64.743, 89.12, 126.33, 183.19, 270.15", \
          "25.959, 31.616, 36.475, 43.628, 54.298, 70.379, 94.783, 131.97, 188.75, 275.58", \
          "32.195, 38.442, 43.616, 51.058, 61.961, 78.202, 102.69, 139.87, 196.57, 283.22", \
          "40.323, 47.465, 53.157, 61.097, 72.427, 88.986, 113.66, 150.9, 207.52, 293.95" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "8.3348, 12.362, 16.084, 21.774, 30.472, 43.772, 64.105, 95.192, 142.72, 215.39", \
          "9.5257, 13.57, 17.3, 22.996, 31.7, 45.004, 65.34, 96.429, 143.96, 216.63", \
          "11.167, 15.261, 19.015, 24.733, 33.455, 46.772, 67.117, 98.213, 145.75, 218.42", \
          "14.197, 18.456, 22.296, 28.092, 36.879, 50.247, 70.63, 101.75, 149.31, 221.99", \
          "16.503, 20.942, 24.88, 30.768, 39.636, 53.068, 73.5, 104.66, 152.23, 224.93", \
          "19.52, 24.249, 28.354, 34.406, 43.419, 56.972, 77.496, 108.72, 156.35, 229.08", \
          "23.421, 28.588, 32.963, 39.291, 48.561, 62.333, 83.032, 114.39, 162.1, 234.9", \
          "28.427, 34.211, 38.994, 45.763, 55.465, 69.624, 90.641, 122.24, 170.14, 243.05", \
          "34.851, 41.432, 46.79, 54.22, 64.611, 79.421, 101, 133.05, 181.28, 254.44", \
          "43.166, 50.694, 56.794, 65.141, 76.561, 92.411, 114.94, 147.79, 196.64, 270.26" \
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
          "5.6411, 6.5369, 7.8953, 9.957, 13.092, 17.866, 25.148, 36.267, 53.257, 79.225, 118.92", \
          "7.2486, 8.2578, 9.7547, 11.973, 15.271, 20.199, 27.616, 38.844, 55.917, 81.945, 121.68", \
          "8.7911, 9.9476, 11.642, 14.109, 17.698, 22.94, 30.664, 42.166, 59.465, 85.667, 125.53", \
          "10.909, 12.278, 14.268, 17.134, 21.239, 27.107, 35.528, 47.738, 65.69, 92.445, 132.75", \
          "12.236, 13.745, 15.924, 19.048, 23.497, 29.809, 38.774, 51.596, 70.17, 97.502, 138.29", \
          "13.759, 15.441, 17.853, 21.285, 26.14, 32.984, 42.628, 56.264, 75.737, 103.96, 145.56", \
          "15.466, 17.367, 20.072, 23.884, 29.226, 36.7, 47.156, 61.814, 82.494, 112.02, 154.89", \
          "17.314, 19.49, 22.567, 26.86, 32.808, 41.039, 52.455, 68.34, 90.544, 121.84, 166.58", \
          "19.241, 21.748, 25.283, 30.183, 36.9, 46.073, 58.645, 75.979, 100.02, 133.57, 180.89", \
          "21.176, 24.057, 28.129, 33.769, 41.451, 51.819, 65.829, 84.905, 111.12, 147.4, 198.03" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.26285, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "5.9962, 6.8106, 8.0392, 9.9019, 12.736, 17.059, 23.659, 33.745, 49.161, 72.728, 108.76", \
          "7.4157, 8.3716, 9.7394, 11.727, 14.666, 19.069, 25.729, 35.857, 51.303, 74.89, 110.93", \
          "8.7735, 9.9619, 11.593, 13.85, 17.038, 21.655, 28.484, 38.738, 54.274, 77.924, 114.01", \
          "10.54, 12.087, 14.188, 17.007, 20.799, 25.999, 33.341, 44.012, 59.866, 83.747, 120", \
          "11.622, 13.37, 15.765, 18.982, 23.259, 28.987, 36.843, 47.965, 64.185, 88.345, 124.8", \
          "12.914, 14.856, 17.558, 21.226, 26.105, 32.553, 41.173, 53.023, 69.869, 94.528, 131.35", \
          "14.524, 16.641, 19.638, 23.774, 29.339, 36.69, 46.366, 59.313, 77.179, 102.7, 140.2", \
          "16.615, 18.882, 22.144, 26.73, 33.011, 41.398, 52.417, 66.899, 86.324, 113.27, 151.95", \
          "19.42, 21.809, 25.295, 30.286, 37.258, 46.739, 59.319, 75.781, 97.422, 126.56, 167.21", \
          "23.267, 25.752, 29.42, 34.754, 42.35, 52.895, 67.142, 85.943, 110.49, 142.8, 186.54" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.26285, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "8.7059, 10.615, 13.533, 17.994, 24.813, 35.237, 51.176, 75.544, 112.8, 169.76, 256.85", \
          "9.9027, 11.824, 14.754, 19.225, 26.053, 36.484, 52.426, 76.795, 114.05, 171.01, 258.09", \
          "11.526, 13.482, 16.447, 20.951, 27.806, 38.259, 54.216, 78.595, 115.85, 172.81, 259.89", \
          "14.455, 16.521, 19.602, 24.219, 31.173, 41.706, 57.723, 82.143, 119.43, 176.39, 263.46", \
          "16.638, 18.815, 22.02, 26.762, 33.833, 44.464, 60.558, 85.032, 122.35, 179.34, 266.41", \
          "19.447, 21.794, 25.196, 30.146, 37.419, 48.227, 64.465, 89.045, 126.44, 183.46, 270.55", \
          "23.025, 25.609, 29.303, 34.58, 42.186, 53.303, 69.8, 94.582, 132.12, 189.23, 276.37", \
          "27.562, 30.455, 34.548, 40.303, 48.428, 60.053, 77.003, 102.15, 139.96, 197.26, 284.49", \
          "33.349, 36.608, 41.204, 47.602, 56.477, 68.895, 86.595, 112.39, 150.7, 208.36, 295.82", \
          "40.835, 44.491, 49.666, 56.859, 66.738, 80.302, 99.175, 126.05, 165.25, 223.58, 311.49" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.26285, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "6.5708, 8.1641, 10.599, 14.321, 20.012, 28.71, 42.01, 62.344, 93.432, 140.96, 213.63", \
          "7.7374, 9.3432, 11.79, 15.523, 21.221, 29.927, 43.231, 63.568, 94.658, 142.19, 214.86", \
          "9.3251, 10.967, 13.449, 17.213, 22.937, 31.663, 44.982, 65.329, 96.427, 143.96, 216.64", \
          "12.21, 13.964, 16.56, 20.431, 26.248, 35.047, 48.422, 68.81, 99.936, 147.49, 220.18", \
          "14.376, 16.243, 18.962, 22.953, 28.878, 37.767, 51.212, 71.651, 102.81, 150.4, 223.1", \
          "17.187, 19.226, 22.139, 26.331, 32.445, 41.496, 55.071, 75.608, 106.84, 154.47, 227.21", \
          "20.804, 23.084, 26.286, 30.794, 37.221, 46.556, 60.366, 81.087, 112.46, 160.18, 232.99", \
          "25.448, 28.041, 31.641, 36.613, 43.532, 53.338, 67.561, 88.614, 120.24, 168.15, 241.08", \
          "31.453, 34.414, 38.516, 44.12, 51.759, 62.307, 77.219, 98.858, 130.94, 179.2, 252.38", \
          "39.322, 42.684, 47.367, 53.758, 62.373, 74.009, 90.01, 112.64, 145.54, 194.43, 268.08" \
          );
        }
      }
    }
  }

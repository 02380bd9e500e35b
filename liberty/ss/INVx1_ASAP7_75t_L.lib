  cell (INVx1_ASAP7_75t_L) {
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
      capacitance : 0.52414;
      rise_capacitance : 0.52642;
      fall_capacitance : 0.52187;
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
        cell_rise (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "4.3435, 5.6355, 6.8017, 8.5584, 11.216, 15.256, 21.428, 30.882, 45.394, 67.692", \
          "5.5374, 7.0415, 8.3596, 10.292, 13.135, 17.354, 23.682, 33.263, 47.872, 70.239", \
          "6.9508, 8.7376, 10.283, 12.511, 15.709, 20.318, 27.033, 36.964, 51.862, 74.453", \
          "8.9402, 11.099, 12.955, 15.613, 19.388, 24.719, 32.265, 43.06, 58.768, 82.052", \
          "10.232, 12.629, 14.674, 17.594, 21.728, 27.544, 35.705, 47.215, 63.673, 87.664", \
          "11.761, 14.454, 16.729, 19.953, 24.496, 30.866, 39.765, 52.198, 69.707, 94.773", \
          "13.541, 16.613, 19.176, 22.771, 27.792, 34.794, 44.539, 58.086, 76.965, 103.56", \
          "15.58, 19.128, 22.059, 26.123, 31.731, 39.471, 50.179, 65.01, 85.558, 114.17", \
          "17.893, 22.008, 25.398, 30.061, 36.413, 45.059, 56.893, 73.181, 95.664, 126.76", \
          "20.527, 25.276, 29.207, 34.609, 41.906, 51.704, 64.914, 82.898, 107.58, 141.58", \
          "22.258, 27.39, 31.666, 37.558, 45.51, 56.122, 70.301, 89.437, 115.55, 151.43", \
          "24.171, 29.684, 34.317, 40.731, 49.405, 60.946, 76.244, 96.692, 124.39, 162.29", \
          "27.297, 33.329, 38.468, 45.657, 55.453, 68.501, 85.676, 108.34, 138.63, 179.72" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "3.6688, 4.7121, 5.6462, 7.0444, 9.1484, 12.335, 17.188, 24.613, 36, 53.489", \
          "4.7624, 6.0126, 7.0976, 8.6737, 10.969, 14.344, 19.365, 26.928, 38.421, 55.988", \
          "6.0314, 7.5483, 8.8497, 10.711, 13.355, 17.122, 22.543, 30.474, 42.278, 60.089", \
          "7.7649, 9.6422, 11.238, 13.505, 16.696, 21.157, 27.396, 36.2, 48.845, 67.391", \
          "8.8415, 10.961, 12.745, 15.264, 18.795, 23.712, 30.538, 40.041, 53.439, 72.716", \
          "10.05, 12.48, 14.499, 17.322, 21.248, 26.691, 34.212, 44.597, 59.027, 79.389", \
          "11.357, 14.186, 16.507, 19.713, 24.119, 30.173, 38.495, 49.932, 65.675, 87.541", \
          "12.704, 16.03, 18.738, 22.438, 27.452, 34.247, 43.501, 56.15, 73.471, 97.279", \
          "14.021, 17.928, 21.115, 25.445, 31.243, 38.978, 49.359, 63.414, 82.561, 108.72", \
          "15.245, 19.785, 23.525, 28.622, 35.415, 44.363, 56.169, 71.917, 93.173, 122.07", \
          "15.9, 20.814, 24.9, 30.497, 37.97, 47.778, 60.603, 77.532, 100.2, 130.89", \
          "16.503, 21.785, 26.221, 32.343, 40.559, 51.339, 65.347, 83.644, 107.9, 140.55", \
          "17.267, 23.042, 27.967, 34.853, 44.201, 56.54, 72.522, 93.15, 120.08, 155.87" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "5.6934, 8.2734, 10.673, 14.359, 20.025, 28.736, 42.131, 62.729, 94.407, 143.12", \
          "6.8239, 9.4469, 11.867, 15.572, 21.253, 29.975, 43.378, 63.982, 95.664, 144.38", \
          "8.6093, 11.358, 13.844, 17.609, 23.34, 32.102, 45.534, 66.159, 97.855, 146.58", \
          "11.653, 14.745, 17.428, 21.384, 27.286, 36.188, 49.727, 70.43, 102.18, 150.95", \
          "13.829, 17.227, 20.104, 24.262, 30.353, 39.418, 53.088, 73.89, 105.71, 154.53", \
          "16.573, 20.387, 23.549, 28.022, 34.427, 43.776, 57.682, 78.666, 110.62, 159.53", \
          "20.047, 24.378, 27.928, 32.858, 39.752, 49.571, 63.889, 85.206, 117.41, 166.51", \
          "24.498, 29.42, 33.453, 38.998, 46.602, 57.157, 72.161, 94.06, 126.73, 176.16", \
          "30.317, 35.858, 40.442, 46.746, 55.301, 66.928, 83.011, 105.89, 139.37, 189.43", \
          "38.088, 44.228, 49.391, 56.552, 66.278, 79.348, 97.017, 121.45, 156.3, 207.48", \
          "43.867, 50.333, 55.828, 63.51, 73.997, 88.074, 106.93, 132.62, 168.64, 220.81", \
          "50.827, 57.593, 63.407, 71.606, 82.884, 98.069, 118.32, 145.53, 183.07, 236.59", \
          "63.285, 70.429, 76.658, 85.561, 97.973, 114.85, 137.36, 167.28, 207.66, 263.84" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "4.163, 6.0219, 7.7503, 10.406, 14.487, 20.761, 30.41, 45.246, 68.063, 103.15", \
          "5.1983, 7.0909, 8.8354, 11.505, 15.597, 21.88, 31.534, 46.376, 69.196, 104.29", \
          "6.861, 8.854, 10.65, 13.365, 17.496, 23.808, 33.484, 48.34, 71.171, 106.27", \
          "9.7684, 12.041, 13.993, 16.858, 21.12, 27.538, 37.295, 52.209, 75.081, 110.21", \
          "11.895, 14.424, 16.534, 19.559, 23.969, 30.513, 40.368, 55.356, 78.28, 113.44", \
          "14.628, 17.511, 19.857, 23.137, 27.794, 34.559, 44.594, 59.72, 82.744, 117.98", \
          "18.145, 21.479, 24.153, 27.811, 32.863, 39.997, 50.351, 65.729, 88.942, 124.31", \
          "22.722, 26.58, 29.673, 33.851, 39.487, 47.212, 58.103, 73.93, 97.49, 133.12", \
          "28.773, 33.193, 36.774, 41.61, 48.05, 56.654, 68.407, 84.997, 109.18, 145.28", \
          "36.92, 41.894, 46, 51.598, 59.05, 68.868, 81.916, 99.742, 124.99, 161.94", \
          "43.005, 48.284, 52.697, 58.765, 66.889, 77.571, 91.61, 110.45, 136.62, 174.33", \
          "50.349, 55.912, 60.621, 67.164, 75.997, 87.644, 102.85, 122.95, 150.33, 189.09", \
          "63.519, 69.442, 74.543, 81.74, 91.607, 104.75, 121.92, 144.26, 173.94, 214.8" \
          );
        }
      }
    }
  }

  cell (NOR2xp33_ASAP7_75t_R) {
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
      capacitance : 0.33246;
      rise_capacitance : 0.33763;
      fall_capacitance : 0.32730;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.33812;
      rise_capacitance : 0.35032;
      fall_capacitance : 0.32591;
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
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.2486, 7.1233, 8.8378, 11.443, 15.403, 21.428, 30.594, 44.541, 65.765, 98.061", \
          "6.7882, 8.8025, 10.579, 13.235, 17.236, 23.29, 32.477, 46.439, 67.673, 99.975", \
          "8.0854, 10.39, 12.313, 15.102, 19.212, 25.352, 34.602, 48.609, 69.874, 102.2", \
          "9.8092, 12.726, 15.017, 18.173, 22.619, 29.04, 38.511, 52.682, 74.064, 106.47", \
          "10.827, 14.182, 16.779, 20.273, 25.055, 31.78, 41.505, 55.873, 77.401, 109.91", \
          "11.964, 15.821, 18.807, 22.767, 28.053, 35.269, 45.426, 60.147, 81.945, 114.65", \
          "13.266, 17.65, 21.089, 25.642, 31.628, 39.582, 50.44, 65.768, 88.051, 121.12", \
          "14.819, 19.714, 23.637, 28.881, 35.76, 44.747, 56.673, 72.991, 96.115, 129.85", \
          "16.758, 22.117, 26.518, 32.499, 40.422, 50.74, 64.174, 82.018, 106.53, 141.42", \
          "19.287, 25.042, 29.881, 36.589, 45.631, 57.519, 72.919, 92.946, 119.62, 156.44" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.5386, 7.2747, 8.8582, 11.258, 14.9, 20.432, 28.84, 41.629, 61.083, 90.684", \
          "7.6552, 9.6063, 11.328, 13.877, 17.665, 23.329, 31.847, 44.722, 64.241, 93.888", \
          "9.6416, 11.896, 13.839, 16.651, 20.728, 26.682, 35.467, 48.568, 68.265, 98.046", \
          "12.503, 15.234, 17.551, 20.847, 25.513, 32.131, 41.603, 55.35, 75.608, 105.84", \
          "14.367, 17.411, 19.978, 23.606, 28.701, 35.842, 45.907, 60.269, 81.105, 111.84", \
          "16.588, 20.015, 22.882, 26.91, 32.527, 40.331, 51.19, 66.433, 88.161, 119.71", \
          "19.217, 23.116, 26.351, 30.863, 37.108, 45.717, 57.581, 74.01, 97.03, 129.86", \
          "22.311, 26.785, 30.473, 35.579, 42.586, 52.164, 65.251, 83.186, 107.96, 142.66", \
          "25.952, 31.102, 35.34, 41.177, 49.121, 59.874, 74.433, 94.206, 121.21, 158.47", \
          "30.281, 36.182, 41.061, 47.776, 56.87, 69.071, 85.416, 107.4, 137.14, 177.69" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "7.2199, 11.216, 14.886, 20.47, 28.967, 41.897, 61.574, 91.517, 137.08, 206.42", \
          "8.0767, 12.079, 15.751, 21.337, 29.834, 42.764, 62.439, 92.379, 137.94, 207.27", \
          "9.2012, 13.224, 16.904, 22.496, 30.998, 43.93, 63.605, 93.541, 139.09, 208.41", \
          "11.346, 15.442, 19.156, 24.775, 33.298, 46.242, 65.921, 95.854, 141.4, 210.7", \
          "13.029, 17.213, 20.969, 26.624, 35.174, 48.137, 67.827, 97.762, 143.3, 212.58", \
          "15.283, 19.626, 23.459, 29.182, 37.785, 50.787, 70.5, 100.44, 145.98, 215.24", \
          "18.259, 22.871, 26.843, 32.691, 41.398, 54.476, 74.24, 104.21, 149.75, 218.99", \
          "22.125, 27.175, 31.386, 37.458, 46.355, 59.582, 79.45, 109.48, 155.04, 224.27", \
          "27.078, 32.795, 37.395, 43.85, 53.089, 66.593, 86.665, 116.83, 162.45, 231.68", \
          "33.364, 40.023, 45.221, 52.296, 62.12, 76.123, 96.582, 127.01, 172.79, 242.07" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "7.1467, 10.631, 13.829, 18.695, 26.099, 37.366, 54.51, 80.6, 120.3, 180.72", \
          "8.3976, 11.912, 15.125, 20.003, 27.418, 38.692, 55.843, 81.936, 121.64, 182.06", \
          "9.9413, 13.538, 16.792, 21.708, 29.153, 40.452, 57.62, 83.727, 123.44, 183.86", \
          "12.646, 16.491, 19.88, 24.922, 32.477, 43.864, 61.1, 87.255, 127, 187.45", \
          "14.605, 18.696, 22.228, 27.412, 35.095, 46.589, 63.909, 90.126, 129.92, 190.4", \
          "17.075, 21.529, 25.288, 30.708, 38.614, 50.301, 67.776, 94.112, 133.99, 194.53", \
          "20.159, 25.11, 29.206, 34.995, 43.269, 55.291, 73.047, 99.604, 139.65, 200.3", \
          "24.012, 29.589, 34.145, 40.473, 49.322, 61.9, 80.146, 107.1, 147.45, 208.33", \
          "28.881, 35.179, 40.313, 47.37, 57.056, 70.501, 89.561, 117.22, 158.12, 219.42", \
          "35.16, 42.22, 48.019, 55.98, 66.79, 81.5, 101.84, 130.66, 172.55, 234.61" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "4.8247, 5.585, 6.7312, 8.4612, 11.077, 15.04, 21.055, 30.194, 44.09, 65.23, 97.393", \
          "6.7055, 7.5982, 8.9084, 10.827, 13.644, 17.804, 23.994, 33.279, 47.29, 68.513, 100.74", \
          "8.3828, 9.4247, 10.935, 13.11, 16.236, 20.741, 27.284, 36.899, 51.192, 72.642, 105.04", \
          "10.75, 12.02, 13.835, 16.412, 20.053, 25.191, 32.467, 42.862, 57.913, 80.036, 112.98", \
          "12.236, 13.669, 15.698, 18.549, 22.539, 28.118, 35.936, 46.96, 62.688, 85.474, 119.01", \
          "13.913, 15.558, 17.864, 21.067, 25.493, 31.612, 40.1, 51.937, 68.594, 92.358, 126.83", \
          "15.74, 17.655, 20.321, 23.98, 28.966, 35.762, 45.072, 57.915, 75.776, 100.9, 136.77", \
          "17.652, 19.896, 23.012, 27.258, 32.973, 40.639, 50.978, 65.056, 84.414, 111.3, 149.15", \
          "19.578, 22.196, 25.844, 30.816, 37.463, 46.261, 57.924, 73.544, 94.737, 123.84, 164.27", \
          "21.47, 24.48, 28.714, 34.526, 42.311, 52.553, 65.937, 83.537, 107.02, 138.83, 182.51" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "4.6437, 5.3505, 6.4158, 8.0233, 10.453, 14.133, 19.718, 28.202, 41.102, 60.726, 90.581", \
          "6.5518, 7.3864, 8.6109, 10.403, 13.031, 16.906, 22.665, 31.296, 44.311, 64.019, 93.936", \
          "8.2835, 9.2598, 10.676, 12.715, 15.643, 19.857, 25.965, 34.924, 48.222, 68.158, 98.247", \
          "10.798, 11.987, 13.689, 16.109, 19.53, 24.357, 31.18, 40.907, 54.958, 75.567, 106.21", \
          "12.429, 13.769, 15.671, 18.348, 22.099, 27.345, 34.691, 45.033, 59.749, 81.015, 112.25", \
          "14.329, 15.869, 18.03, 21.035, 25.194, 30.951, 38.938, 50.064, 65.689, 87.919, 120.09", \
          "16.488, 18.285, 20.786, 24.221, 28.906, 35.298, 44.063, 56.152, 72.942, 96.5, 130.05", \
          "18.874, 20.992, 23.928, 27.924, 33.297, 40.508, 50.24, 63.499, 81.723, 107, 142.48", \
          "21.458, 23.95, 27.412, 32.114, 38.382, 46.667, 57.645, 72.357, 92.324, 119.72, 157.72", \
          "24.243, 27.137, 31.192, 36.731, 44.115, 53.791, 66.405, 82.983, 105.11, 135.08, 176.2" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "7.2601, 8.8431, 11.251, 14.915, 20.489, 28.971, 41.878, 61.518, 91.406, 136.89, 206.1", \
          "8.5377, 10.138, 12.563, 16.242, 21.829, 30.322, 43.236, 62.882, 92.773, 138.26, 207.47", \
          "10.111, 11.757, 14.23, 17.953, 23.579, 32.102, 45.04, 64.703, 94.607, 140.1, 209.32", \
          "12.852, 14.636, 17.258, 21.128, 26.887, 35.521, 48.546, 68.275, 98.225, 143.75, 212.99", \
          "14.823, 16.742, 19.516, 23.545, 29.455, 38.222, 51.354, 71.164, 101.17, 146.74, 216.01", \
          "17.285, 19.401, 22.409, 26.695, 32.86, 41.858, 55.186, 75.149, 105.27, 150.92, 220.25", \
          "20.325, 22.705, 26.046, 30.717, 37.289, 46.68, 60.351, 80.594, 110.93, 156.74, 226.18", \
          "24.064, 26.771, 30.548, 35.758, 42.941, 52.956, 67.208, 87.947, 118.68, 164.78, 234.43", \
          "28.709, 31.786, 36.086, 41.99, 50.017, 60.966, 76.148, 97.728, 129.16, 175.8, 245.86", \
          "34.598, 38.059, 42.933, 49.654, 58.759, 70.999, 87.575, 110.51, 143.13, 190.75, 261.55" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.6791, 7.0617, 9.1645, 12.363, 17.23, 24.636, 35.904, 53.052, 79.146, 118.85, 179.28", \
          "6.8996, 8.3029, 10.426, 13.642, 18.523, 25.939, 37.216, 54.369, 80.466, 120.18, 180.6", \
          "8.386, 9.8431, 12.019, 15.284, 20.206, 27.655, 38.956, 56.127, 82.237, 121.96, 182.39", \
          "10.953, 12.561, 14.898, 18.319, 23.38, 30.944, 42.334, 59.571, 85.728, 125.48, 185.94", \
          "12.797, 14.544, 17.038, 20.623, 25.84, 33.538, 45.037, 62.356, 88.573, 128.37, 188.85", \
          "15.117, 17.057, 19.784, 23.624, 29.096, 37.027, 48.721, 66.194, 92.524, 132.4, 192.94", \
          "18.025, 20.212, 23.255, 27.467, 33.336, 41.651, 53.685, 71.434, 97.978, 138.01, 198.66", \
          "21.697, 24.172, 27.609, 32.32, 38.764, 47.678, 60.274, 78.507, 105.44, 145.76, 206.62", \
          "26.408, 29.193, 33.081, 38.406, 45.619, 55.4, 68.876, 87.917, 115.53, 156.38, 217.64", \
          "32.591, 35.681, 40.041, 46.06, 54.214, 65.157, 79.917, 100.23, 128.98, 170.77, 232.76" \
          );
        }
      }
    }
  }

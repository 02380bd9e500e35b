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
      capacitance : 0.49043;
      rise_capacitance : 0.47196;
      fall_capacitance : 0.50890;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46416;
      rise_capacitance : 0.46098;
      fall_capacitance : 0.46735;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.48624;
      rise_capacitance : 0.49358;
      fall_capacitance : 0.47891;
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
        cell_rise (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "4.0215, 5.1018, 6.0853, 7.5735, 9.828, 13.249, 18.447, 26.353, 38.386, 56.707", \
          "5.3944, 6.6252, 7.716, 9.3296, 11.719, 15.274, 20.593, 28.601, 40.714, 59.095", \
          "6.6878, 8.0962, 9.3262, 11.119, 13.725, 17.522, 23.091, 31.334, 43.649, 62.192", \
          "8.5487, 10.231, 11.677, 13.756, 16.73, 20.981, 27.074, 35.875, 48.734, 67.761", \
          "11.109, 13.239, 15.03, 17.556, 21.098, 26.062, 33.035, 42.88, 56.901, 77.114", \
          "12.655, 15.102, 17.142, 19.991, 23.936, 29.394, 36.97, 47.553, 62.451, 83.649", \
          "14.368, 17.194, 19.545, 22.805, 27.271, 33.361, 41.693, 53.186, 69.182, 91.674", \
          "16.26, 19.509, 22.223, 25.986, 31.109, 38.015, 47.317, 59.948, 77.302, 101.42", \
          "18.379, 22.068, 25.179, 29.517, 35.433, 43.365, 53.915, 68.006, 87.056, 113.18" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "4.7427, 6.1436, 7.4225, 9.361, 12.302, 16.771, 23.565, 33.904, 49.642, 73.608", \
          "5.9103, 7.4502, 8.8273, 10.88, 13.944, 18.532, 25.435, 35.864, 51.673, 75.692", \
          "6.9818, 8.6877, 10.193, 12.41, 15.67, 20.477, 27.604, 38.242, 54.231, 78.393", \
          "8.4553, 10.426, 12.136, 14.62, 18.22, 23.441, 31.04, 42.178, 58.652, 83.244", \
          "10.297, 12.711, 14.76, 17.676, 21.816, 27.703, 36.112, 48.198, 65.715, 91.364", \
          "11.271, 14, 16.296, 19.53, 24.062, 30.422, 39.397, 52.163, 70.477, 97.012", \
          "12.197, 15.301, 17.903, 21.543, 26.586, 33.56, 43.258, 56.876, 76.202, 103.91", \
          "13.005, 16.523, 19.483, 23.617, 29.307, 37.079, 47.716, 62.421, 83.015, 112.21", \
          "13.628, 17.572, 20.919, 25.617, 32.086, 40.864, 52.721, 68.836, 91.041, 122.11" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "5.419, 7.7412, 9.8761, 13.127, 18.079, 25.62, 37.106, 54.6, 81.244, 121.83", \
          "6.7768, 9.1092, 11.249, 14.505, 19.46, 27.004, 38.492, 55.987, 82.633, 123.21", \
          "8.6084, 10.97, 13.125, 16.394, 21.361, 28.914, 40.408, 57.908, 84.557, 125.14", \
          "12.114, 14.573, 16.78, 20.098, 25.107, 32.693, 44.213, 61.731, 88.393, 128.99", \
          "18.661, 21.398, 23.765, 27.242, 32.393, 40.1, 51.713, 69.301, 96.013, 136.64", \
          "23.766, 26.76, 29.29, 32.936, 38.248, 46.096, 57.824, 75.499, 102.27, 142.95", \
          "30.664, 34.019, 36.793, 40.707, 46.29, 54.383, 66.318, 84.156, 111.05, 151.81", \
          "40.006, 43.828, 46.943, 51.256, 57.262, 65.767, 78.065, 96.199, 123.32, 164.25", \
          "52.734, 57.107, 60.659, 65.519, 72.152, 81.304, 94.209, 112.86, 140.4, 181.64" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.63113, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "8.8807, 12.012, 14.89, 19.275, 25.952, 36.123, 51.614, 75.207, 111.14, 165.87", \
          "10.064, 13.197, 16.076, 20.461, 27.139, 37.309, 52.797, 76.387, 112.32, 167.04", \
          "11.69, 14.83, 17.713, 22.101, 28.781, 38.951, 54.438, 78.023, 113.95, 168.66", \
          "14.885, 18.054, 20.953, 25.354, 32.044, 42.221, 57.709, 81.289, 117.2, 171.89", \
          "21.071, 24.345, 27.302, 31.758, 38.494, 48.704, 64.211, 87.793, 123.69, 178.33", \
          "26.013, 29.412, 32.44, 36.966, 43.763, 54.02, 69.558, 93.154, 129.04, 183.66", \
          "32.761, 36.378, 39.536, 44.191, 51.105, 61.457, 77.061, 100.69, 136.59, 191.18", \
          "41.898, 45.882, 49.266, 54.153, 61.284, 71.817, 87.558, 111.28, 147.2, 201.77", \
          "54.179, 58.742, 62.501, 67.789, 75.306, 86.178, 102.18, 126.08, 162.1, 216.68" \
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
          "4.8176, 5.8845, 8.3371, 10.579, 13.984, 19.159, 27.033, 39.017, 57.263", \
          "6.3115, 7.4966, 10.14, 12.497, 16.02, 21.305, 29.272, 41.332, 59.635", \
          "7.7796, 9.111, 12.025, 14.571, 18.309, 23.821, 32.006, 44.256, 62.715", \
          "9.9917, 11.543, 14.881, 17.75, 21.894, 27.882, 36.584, 49.345, 68.266", \
          "13.319, 15.21, 19.187, 22.539, 27.308, 34.089, 43.749, 57.593, 77.636", \
          "15.545, 17.674, 22.1, 25.782, 30.972, 38.284, 48.61, 63.264, 84.23", \
          "18.249, 20.668, 25.656, 29.757, 35.473, 43.437, 54.572, 70.228, 92.396", \
          "21.56, 24.31, 29.978, 34.605, 40.987, 49.768, 61.896, 78.768, 102.43", \
          "25.688, 28.792, 35.233, 40.493, 47.706, 57.522, 70.894, 89.258, 114.73" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "5.601, 6.9865, 10.189, 13.127, 17.597, 24.401, 34.762, 50.538, 74.565", \
          "6.2537, 7.6888, 10.955, 13.925, 18.424, 25.252, 35.63, 51.42, 75.457", \
          "6.9455, 8.4782, 11.879, 14.919, 19.483, 26.366, 36.789, 52.612, 76.672", \
          "7.8478, 9.608, 13.35, 16.583, 21.335, 28.387, 38.949, 54.882, 79.024", \
          "8.6622, 10.854, 15.312, 18.999, 24.232, 31.754, 42.738, 59.021, 83.436", \
          "8.8626, 11.355, 16.346, 20.4, 26.054, 34.019, 45.432, 62.096, 86.824", \
          "8.8051, 11.65, 17.286, 21.807, 28.026, 36.628, 48.7, 65.984, 91.249", \
          "8.3853, 11.636, 18.013, 23.089, 30.014, 39.465, 52.481, 70.723, 96.871", \
          "7.4796, 11.198, 18.403, 24.104, 31.849, 42.349, 56.621, 76.242, 103.76" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "7.0858, 9.412, 14.808, 19.769, 27.326, 38.834, 56.362, 83.059, 123.72", \
          "8.4744, 10.805, 16.205, 21.168, 28.726, 40.235, 57.764, 84.46, 125.12", \
          "10.374, 12.717, 18.132, 23.101, 30.663, 42.176, 59.706, 86.403, 127.06", \
          "14.081, 16.472, 21.939, 26.931, 34.512, 46.038, 63.578, 90.281, 130.94", \
          "21.182, 23.728, 29.381, 34.458, 42.111, 53.693, 71.274, 98.002, 138.68", \
          "26.807, 29.522, 35.389, 40.569, 48.312, 59.966, 77.6, 104.36, 145.06", \
          "34.45, 37.44, 43.673, 49.039, 56.947, 68.737, 86.474, 113.31, 154.06", \
          "44.785, 48.192, 55.021, 60.706, 68.909, 80.951, 98.886, 125.87, 166.71", \
          "58.732, 62.724, 70.465, 76.672, 85.383, 97.875, 116.18, 143.44, 184.47" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "8.5758, 11.698, 18.943, 25.604, 35.751, 51.207, 74.752, 110.62, 165.25", \
          "9.7161, 12.829, 20.051, 26.694, 36.814, 52.234, 75.734, 111.55, 166.13", \
          "11.296, 14.396, 21.589, 28.205, 38.289, 53.661, 77.098, 112.84, 167.33", \
          "14.441, 17.52, 24.658, 31.224, 41.236, 56.511, 79.824, 115.42, 169.75", \
          "20.674, 23.727, 30.771, 37.244, 47.118, 62.202, 85.27, 120.57, 174.58", \
          "25.783, 28.828, 35.81, 42.211, 51.976, 66.907, 89.775, 124.83, 178.58", \
          "32.926, 35.981, 42.898, 49.208, 58.827, 73.547, 96.136, 130.86, 184.23", \
          "42.869, 45.978, 52.846, 59.047, 68.475, 82.908, 105.11, 139.36, 192.21", \
          "56.632, 59.889, 66.768, 72.851, 82.039, 96.09, 117.77, 151.36, 203.48" \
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
          "5.4943, 6.5559, 9.0028, 11.243, 14.646, 19.821, 27.694, 39.678, 57.926", \
          "7.0748, 8.2344, 10.844, 13.185, 16.693, 21.967, 29.928, 41.983, 60.285", \
          "8.6795, 9.964, 12.81, 15.319, 19.023, 24.506, 32.669, 44.904, 63.354", \
          "11.193, 12.655, 15.863, 18.658, 22.728, 28.65, 37.295, 50.013, 68.903", \
          "15.254, 16.967, 20.673, 23.867, 28.477, 35.108, 44.636, 58.37, 78.325", \
          "18.172, 20.059, 24.099, 27.548, 32.498, 39.581, 49.701, 64.181, 85.006", \
          "21.911, 24.02, 28.482, 32.248, 37.606, 45.217, 56.03, 71.407, 93.345", \
          "26.717, 29.099, 34.096, 38.265, 44.133, 52.383, 64.005, 80.429, 103.71", \
          "32.946, 35.645, 41.295, 45.972, 52.491, 61.542, 74.144, 91.793, 116.65" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "6.4442, 7.8092, 10.968, 13.867, 18.278, 24.989, 35.203, 50.753, 74.432", \
          "6.5709, 7.9715, 11.188, 14.121, 18.566, 25.31, 35.552, 51.125, 74.822", \
          "6.6522, 8.1135, 11.427, 14.419, 18.924, 25.723, 36.013, 51.625, 75.351", \
          "6.5949, 8.1917, 11.73, 14.861, 19.511, 26.448, 36.859, 52.569, 76.369", \
          "6.0065, 7.8705, 11.877, 15.316, 20.301, 27.572, 38.289, 54.256, 78.26", \
          "5.2818, 7.3466, 11.719, 15.411, 20.682, 28.253, 39.258, 55.48, 79.694", \
          "4.08, 6.4009, 11.247, 15.274, 20.937, 28.934, 40.368, 56.987, 81.541", \
          "2.2004, 4.8451, 10.291, 14.746, 20.922, 29.497, 41.539, 58.752, 83.841", \
          "-0.6277, 2.4304, 8.6317, 13.625, 20.448, 29.769, 42.628, 60.685, 86.582" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "8.8069, 11.125, 16.503, 21.448, 28.979, 40.45, 57.92, 84.529, 125.06", \
          "10.243, 12.562, 17.941, 22.885, 30.415, 41.882, 59.348, 85.95, 126.47", \
          "12.224, 14.548, 19.93, 24.875, 32.404, 43.869, 61.33, 87.922, 128.42", \
          "16.141, 18.483, 23.885, 28.837, 36.37, 47.833, 65.286, 91.861, 132.33", \
          "23.804, 26.215, 31.7, 36.688, 44.246, 55.722, 73.17, 99.721, 140.14", \
          "29.993, 32.491, 38.084, 43.121, 50.719, 62.219, 79.675, 106.21, 146.6", \
          "38.521, 41.18, 46.978, 52.113, 59.791, 71.349, 88.832, 115.37, 155.71", \
          "50.18, 53.128, 59.306, 64.629, 72.468, 84.146, 101.7, 128.25, 168.56", \
          "65.982, 69.424, 76.282, 81.953, 90.102, 102.02, 119.74, 146.37, 186.65" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "7.7466, 10.901, 18.221, 24.953, 35.207, 50.828, 74.629, 110.89, 166.14", \
          "8.8743, 12.009, 19.284, 25.977, 36.178, 51.729, 75.439, 111.59, 166.72", \
          "10.44, 13.547, 20.76, 27.4, 37.528, 52.98, 76.566, 112.57, 167.54", \
          "13.573, 16.622, 23.712, 30.246, 40.227, 55.483, 78.818, 114.53, 169.16", \
          "19.838, 22.774, 29.615, 35.939, 45.626, 60.488, 83.322, 118.44, 172.42", \
          "25.028, 27.87, 34.505, 40.654, 50.098, 64.634, 87.054, 121.67, 175.11", \
          "32.368, 35.077, 41.422, 47.324, 56.423, 70.497, 92.332, 126.25, 178.93", \
          "42.748, 45.269, 51.203, 56.755, 65.367, 78.79, 99.795, 132.73, 184.32", \
          "57.427, 59.682, 65.035, 70.093, 78.016, 90.517, 110.35, 141.89, 191.94" \
          );
        }
      }
    }
  }

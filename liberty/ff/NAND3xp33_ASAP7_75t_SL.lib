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
      capacitance : 0.55216;
      rise_capacitance : 0.52237;
      fall_capacitance : 0.58195;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52517;
      rise_capacitance : 0.51339;
      fall_capacitance : 0.53694;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.55081;
      rise_capacitance : 0.55425;
      fall_capacitance : 0.54736;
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
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.0081, 3.8379, 5.7034, 7.3841, 9.9116, 13.716, 19.45, 28.093, 41.127", \
          "4.2499, 5.217, 7.2912, 9.0933, 11.742, 15.658, 21.485, 30.204, 43.295", \
          "5.3097, 6.4308, 8.771, 10.752, 13.603, 17.729, 23.759, 32.657, 45.896", \
          "6.7833, 8.1574, 10.937, 13.226, 16.45, 21.006, 27.499, 36.858, 50.52", \
          "8.6641, 10.453, 13.96, 16.756, 20.593, 25.882, 33.228, 43.537, 58.186", \
          "9.7183, 11.784, 15.807, 18.971, 23.252, 29.067, 37.03, 48.053, 63.502", \
          "10.828, 13.203, 17.845, 21.474, 26.329, 32.822, 41.573, 53.509, 70.008", \
          "11.998, 14.694, 20.033, 24.222, 29.798, 37.165, 46.933, 60.037, 77.879", \
          "13.265, 16.271, 22.339, 27.161, 33.598, 42.061, 53.14, 67.751, 87.306" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.7123, 4.836, 7.3716, 9.6612, 13.108, 18.301, 26.128, 37.931, 55.733", \
          "4.8439, 6.0993, 8.8307, 11.231, 14.787, 20.078, 27.988, 39.856, 57.707", \
          "5.7974, 7.2021, 10.189, 12.76, 16.505, 21.989, 30.081, 42.108, 60.086", \
          "7.109, 8.7541, 12.16, 15.026, 19.127, 25.017, 33.54, 45.986, 64.342", \
          "8.7603, 10.798, 14.886, 18.228, 22.909, 29.496, 38.828, 52.167, 71.435", \
          "9.6631, 11.968, 16.542, 20.226, 25.321, 32.4, 42.317, 56.335, 76.358", \
          "10.579, 13.189, 18.357, 22.476, 28.103, 35.812, 46.466, 61.35, 82.368", \
          "11.49, 14.423, 20.273, 24.927, 31.228, 39.747, 51.343, 67.319, 89.609", \
          "12.395, 15.647, 22.229, 27.5, 34.624, 44.167, 56.975, 74.345, 98.24" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.9667, 5.7716, 9.8784, 13.604, 19.223, 27.701, 40.489, 59.78, 88.88", \
          "5.417, 7.2266, 11.337, 15.063, 20.683, 29.159, 41.945, 61.232, 90.327", \
          "7.2729, 9.0975, 13.22, 16.951, 22.573, 31.049, 43.834, 63.117, 92.204", \
          "10.9, 12.78, 16.952, 20.7, 26.334, 34.817, 47.602, 66.88, 95.955", \
          "17.871, 19.934, 24.282, 28.099, 33.785, 42.302, 55.104, 74.383, 103.44", \
          "23.415, 25.677, 30.234, 34.136, 39.889, 48.454, 61.285, 80.575, 109.63", \
          "30.981, 33.565, 38.481, 42.541, 48.422, 57.082, 69.975, 89.296, 118.35", \
          "41.269, 44.338, 49.849, 54.187, 60.303, 69.145, 82.165, 101.56, 130.64", \
          "55.242, 58.994, 65.43, 70.235, 76.767, 85.946, 99.214, 118.77, 147.92" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "7.4472, 10.033, 15.916, 21.253, 29.304, 41.449, 59.77, 87.407, 129.1", \
          "8.7434, 11.329, 17.212, 22.547, 30.596, 42.737, 61.053, 88.681, 130.36", \
          "10.419, 13.007, 18.891, 24.226, 32.272, 44.409, 62.717, 90.335, 132", \
          "13.745, 16.344, 22.237, 27.573, 35.618, 47.748, 66.043, 93.64, 135.27", \
          "20.305, 22.947, 28.882, 34.233, 42.283, 54.407, 72.683, 100.24, 141.81", \
          "25.658, 28.352, 34.344, 39.716, 47.779, 59.906, 78.17, 105.7, 147.22", \
          "33.12, 35.907, 42.004, 47.42, 55.514, 67.654, 85.911, 113.41, 154.86", \
          "43.492, 46.436, 52.722, 58.223, 66.382, 78.559, 96.82, 124.28, 165.65", \
          "57.875, 61.067, 67.675, 73.331, 81.617, 93.88, 112.17, 139.6, 180.87" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.7349, 4.5517, 6.396, 8.0609, 10.566, 14.338, 20.022, 28.592, 41.514", \
          "5.1158, 6.034, 8.0439, 9.8114, 12.424, 16.3, 22.077, 30.723, 43.705", \
          "6.3861, 7.42, 9.6391, 11.554, 14.339, 18.403, 24.369, 33.189, 46.321", \
          "8.3099, 9.5336, 12.098, 14.264, 17.36, 21.793, 28.171, 37.419, 50.96", \
          "11.14, 12.675, 15.811, 18.39, 21.997, 27.049, 34.161, 44.248, 58.692", \
          "13, 14.743, 18.282, 21.16, 25.138, 30.635, 38.275, 48.981, 64.133", \
          "15.26, 17.236, 21.254, 24.506, 28.958, 35.031, 43.348, 54.844, 70.911", \
          "18.063, 20.283, 24.835, 28.528, 33.567, 40.375, 49.567, 62.077, 79.313", \
          "21.644, 24.099, 29.203, 33.385, 39.108, 46.819, 57.127, 70.946, 89.681" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.5772, 5.6777, 8.1739, 10.435, 13.844, 18.983, 26.731, 38.412, 56.025", \
          "5.1569, 6.3256, 8.8887, 11.178, 14.612, 19.776, 27.552, 39.273, 56.946", \
          "5.6486, 6.9519, 9.666, 12.022, 15.512, 20.719, 28.528, 40.273, 57.965", \
          "6.1893, 7.7669, 10.857, 13.406, 17.069, 22.422, 30.346, 42.177, 59.932", \
          "6.5717, 8.5545, 12.351, 15.342, 19.458, 25.234, 33.521, 45.643, 63.617", \
          "6.6247, 8.8275, 13.087, 16.417, 20.923, 27.101, 35.766, 48.211, 66.445", \
          "6.5418, 8.9543, 13.71, 17.447, 22.464, 29.218, 38.465, 51.447, 70.132", \
          "6.2854, 8.8846, 14.132, 18.317, 23.947, 31.46, 41.547, 55.363, 74.801", \
          "5.8061, 8.5628, 14.263, 18.902, 25.207, 33.636, 44.84, 59.87, 80.492" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.3867, 7.199, 11.323, 15.064, 20.707, 29.22, 42.062, 61.435, 90.659", \
          "6.9104, 8.723, 12.846, 16.585, 22.225, 30.732, 43.565, 62.925, 92.13", \
          "8.8782, 10.694, 14.818, 18.556, 24.192, 32.693, 45.516, 64.859, 94.039", \
          "12.779, 14.61, 18.746, 22.485, 28.119, 36.61, 49.413, 68.725, 97.857", \
          "20.455, 22.344, 26.538, 30.296, 35.935, 44.416, 57.19, 76.444, 105.48", \
          "26.703, 28.663, 32.933, 36.719, 42.376, 50.858, 63.614, 82.827, 111.79", \
          "35.394, 37.479, 41.89, 45.735, 51.432, 59.931, 72.672, 91.834, 120.7", \
          "47.445, 49.737, 54.4, 58.359, 64.142, 72.688, 85.43, 104.54, 133.28", \
          "64.114, 66.729, 71.818, 75.982, 81.934, 90.592, 103.37, 122.43, 151.01" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.9325, 9.5039, 15.356, 20.667, 28.679, 40.769, 59.012, 86.54, 128.08", \
          "8.2932, 10.846, 16.659, 21.938, 29.909, 41.946, 60.127, 87.587, 129.05", \
          "10.06, 12.588, 18.351, 23.589, 31.505, 43.474, 61.575, 88.946, 130.32", \
          "13.594, 16.074, 21.735, 26.891, 34.699, 46.531, 64.47, 91.664, 132.86", \
          "20.663, 23.044, 28.503, 33.495, 41.086, 52.644, 70.26, 97.1, 137.94", \
          "26.519, 28.819, 34.109, 38.966, 46.377, 57.709, 75.057, 101.6, 142.15", \
          "34.8, 36.986, 42.038, 46.703, 53.859, 64.871, 81.84, 107.97, 148.1", \
          "46.511, 48.535, 53.252, 57.644, 64.441, 75, 91.434, 116.98, 156.51", \
          "63.073, 64.869, 69.109, 73.118, 79.406, 89.325, 105, 129.72, 168.41" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x8) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.3108, 5.1234, 6.9628, 11.129, 14.899, 20.582, 29.149, 42.07", \
          "5.7834, 6.6743, 8.6462, 12.989, 16.85, 22.615, 31.253, 44.229", \
          "7.2231, 8.2033, 10.343, 14.952, 18.975, 24.908, 33.703, 46.816", \
          "9.5576, 10.679, 13.087, 18.155, 22.491, 28.78, 37.954, 51.437", \
          "13.358, 14.705, 17.541, 23.337, 28.18, 35.087, 44.984, 59.264", \
          "19.636, 21.309, 24.802, 31.759, 37.409, 45.294, 56.364, 72.029", \
          "24.299, 26.156, 30.05, 37.788, 44.007, 52.585, 64.477, 81.113", \
          "30.544, 32.582, 36.895, 45.523, 52.436, 61.886, 74.823, 92.682" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.3232, 6.3988, 8.8436, 14.398, 19.431, 27.019, 38.459, 55.71", \
          "5.3347, 6.4372, 8.9284, 14.549, 19.618, 27.241, 38.712, 55.99", \
          "5.2778, 6.4235, 8.9886, 14.711, 19.835, 27.51, 39.027, 56.343", \
          "4.9991, 6.2423, 8.9774, 14.938, 20.191, 27.989, 39.614, 57.019", \
          "4.0774, 5.5153, 8.6075, 15.101, 20.656, 28.745, 40.632, 58.255", \
          "1.6393, 3.4132, 7.1553, 14.706, 20.905, 29.657, 42.167, 60.331", \
          "-0.61153, 1.4006, 5.6122, 13.963, 20.68, 29.989, 43.054, 61.725", \
          "-3.9358, -1.6208, 3.1864, 12.563, 19.96, 30.027, 43.877, 63.3" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.8528, 8.6623, 12.78, 22.15, 30.65, 43.473, 62.817, 91.998", \
          "8.4838, 10.29, 14.4, 23.753, 32.239, 45.04, 64.351, 93.487", \
          "10.602, 12.404, 16.504, 25.836, 34.302, 47.074, 66.345, 95.42", \
          "14.838, 16.632, 20.713, 30.001, 38.428, 51.144, 70.331, 99.288", \
          "23.311, 25.087, 29.129, 38.331, 46.681, 59.282, 78.303, 107.02", \
          "40.256, 41.998, 45.963, 54.99, 63.186, 75.559, 94.248, 122.49", \
          "54.294, 56.008, 59.908, 68.791, 76.859, 89.044, 107.46, 135.31", \
          "74.147, 75.82, 79.63, 88.309, 96.196, 108.11, 126.14, 153.43" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.0854, 8.6538, 14.503, 27.827, 39.926, 58.189, 85.756, 127.36", \
          "7.555, 10.079, 15.842, 29.02, 41.025, 59.188, 86.656, 128.17", \
          "9.4635, 11.931, 17.581, 30.57, 42.453, 60.486, 87.824, 129.22", \
          "13.28, 15.634, 21.06, 33.669, 45.31, 63.081, 90.161, 131.32", \
          "20.914, 23.039, 28.017, 39.868, 51.022, 68.271, 94.836, 135.53", \
          "36.182, 37.85, 41.931, 52.266, 62.447, 78.652, 104.19, 143.94", \
          "48.831, 50.12, 53.458, 62.536, 71.911, 87.251, 111.93, 150.9", \
          "66.718, 67.473, 69.76, 77.061, 85.296, 99.413, 122.88, 160.76" \
          );
        }
      }
    }
  }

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
      capacitance : 0.30074;
      rise_capacitance : 0.30707;
      fall_capacitance : 0.29440;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30938;
      rise_capacitance : 0.31797;
      fall_capacitance : 0.30080;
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
        cell_rise (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "8.0238, 9.0979, 10.75, 13.268, 17.119, 23.07, 32.093, 46.038, 67.308, 100.11, 150.32", \
          "9.3504, 10.471, 12.177, 14.753, 18.661, 24.665, 33.731, 47.709, 69.003, 101.82, 152.05", \
          "11.079, 12.301, 14.128, 16.838, 20.88, 27.009, 36.18, 50.242, 71.598, 104.46, 154.72", \
          "13.693, 15.153, 17.28, 20.335, 24.745, 31.232, 40.719, 55.043, 76.599, 109.61, 159.97", \
          "15.319, 16.979, 19.366, 22.735, 27.497, 34.347, 44.17, 58.784, 80.572, 113.75, 164.24", \
          "17.109, 19.03, 21.767, 25.575, 30.849, 38.257, 48.621, 63.727, 85.919, 119.42, 170.13", \
          "19.03, 21.273, 24.452, 28.833, 34.811, 43.025, 54.222, 70.124, 93.005, 127.06, 178.2", \
          "21.093, 23.718, 27.428, 32.519, 39.405, 48.723, 61.132, 78.276, 102.3, 137.32, 189.23", \
          "23.312, 26.371, 30.686, 36.596, 44.566, 55.266, 69.301, 88.234, 114.02, 150.65, 203.87", \
          "25.83, 29.387, 34.39, 41.226, 50.434, 62.777, 78.862, 100.23, 128.61, 167.77, 223.23", \
          "27.504, 31.389, 36.835, 44.259, 54.248, 67.64, 85.085, 108.16, 138.48, 179.67, 237.01", \
          "29.389, 33.637, 39.565, 47.616, 58.424, 72.915, 91.811, 116.77, 149.36, 193.02, 252.79" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "8.0049, 8.9382, 10.372, 12.554, 15.888, 21.034, 28.832, 40.879, 59.248, 87.57, 130.93", \
          "10.08, 11.081, 12.597, 14.871, 18.297, 23.531, 31.402, 43.508, 61.921, 90.275, 133.65", \
          "12.677, 13.823, 15.52, 18.003, 21.653, 27.105, 35.169, 47.434, 65.969, 94.413, 137.86", \
          "16.508, 17.959, 20.06, 23.041, 27.258, 33.309, 41.938, 54.7, 73.634, 102.38, 146.05", \
          "18.933, 20.61, 23.024, 26.411, 31.123, 37.733, 46.927, 60.219, 79.604, 108.71, 152.64", \
          "21.742, 23.69, 26.486, 30.388, 35.76, 43.162, 53.207, 67.347, 87.49, 117.23, 161.65", \
          "25.048, 27.3, 30.536, 35.05, 41.241, 49.683, 60.926, 76.345, 97.708, 128.52, 173.8", \
          "29.095, 31.683, 35.406, 40.61, 47.756, 57.479, 70.301, 87.539, 110.77, 143.35, 190.13", \
          "34.172, 37.121, 41.365, 47.307, 55.492, 66.663, 81.383, 100.98, 126.86, 162.12, 211.35", \
          "40.871, 44.224, 49.038, 55.771, 65.062, 77.799, 94.669, 117.14, 146.51, 185.64, 238.71", \
          "45.803, 49.421, 54.599, 61.824, 71.784, 85.464, 103.65, 127.97, 159.73, 201.72, 257.8", \
          "51.709, 55.623, 61.198, 68.945, 79.597, 94.233, 113.76, 139.99, 174.35, 219.61, 279.35" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "9.9966, 12.228, 15.672, 20.939, 29.016, 41.524, 60.513, 89.884, 134.7, 203.82, 309.65", \
          "10.814, 13.049, 16.496, 21.765, 29.844, 42.354, 61.344, 90.715, 135.53, 204.65, 310.49", \
          "12.062, 14.307, 17.763, 23.041, 31.128, 43.643, 62.637, 92.011, 136.83, 205.95, 311.79", \
          "14.462, 16.742, 20.235, 25.545, 33.659, 46.196, 65.206, 94.592, 139.42, 208.55, 314.38", \
          "16.364, 18.688, 22.225, 27.576, 35.725, 48.29, 67.321, 96.722, 141.56, 210.69, 316.54", \
          "18.924, 21.325, 24.942, 30.37, 38.585, 51.204, 70.276, 99.706, 144.56, 213.71, 319.56", \
          "22.321, 24.856, 28.616, 34.183, 42.522, 55.242, 74.392, 103.88, 148.78, 217.95, 323.82", \
          "26.805, 29.561, 33.567, 39.379, 47.943, 60.856, 80.155, 109.75, 154.73, 223.96, 329.87", \
          "32.547, 35.644, 40.044, 46.268, 55.225, 68.484, 88.059, 117.87, 163, 232.34, 338.32", \
          "39.91, 43.502, 48.503, 55.389, 65.011, 78.88, 98.962, 129.17, 174.59, 244.14, 350.27", \
          "45.079, 49.037, 54.5, 61.92, 72.102, 86.509, 107.05, 137.64, 183.34, 253.09, 359.36", \
          "50.993, 55.37, 61.383, 69.46, 80.359, 95.48, 116.66, 147.76, 193.87, 263.92, 370.39" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "9.2297, 11.031, 13.809, 18.057, 24.57, 34.655, 49.964, 73.641, 109.77, 165.49, 250.81", \
          "10.452, 12.269, 15.062, 19.325, 25.85, 35.945, 51.262, 74.945, 111.08, 166.8, 252.12", \
          "12.217, 14.076, 16.917, 21.224, 27.789, 37.916, 53.258, 76.959, 113.1, 168.84, 254.16", \
          "15.33, 17.32, 20.306, 24.761, 31.463, 41.708, 57.142, 80.913, 117.11, 172.88, 258.22", \
          "17.602, 19.721, 22.858, 27.473, 34.331, 44.716, 60.263, 84.122, 120.38, 176.19, 261.57", \
          "20.467, 22.774, 26.141, 31.013, 38.133, 48.762, 64.515, 88.538, 124.92, 180.82, 266.26", \
          "24.043, 26.604, 30.299, 35.557, 43.093, 54.132, 70.245, 94.566, 131.17, 187.24, 272.8", \
          "28.541, 31.42, 35.548, 41.349, 49.51, 61.206, 77.932, 102.78, 139.81, 196.19, 281.98", \
          "34.169, 37.409, 42.054, 48.549, 57.569, 70.235, 87.93, 113.67, 151.44, 208.4, 294.61", \
          "41.448, 45.066, 50.285, 57.602, 67.721, 81.736, 100.89, 128.07, 167.11, 225.12, 312.12", \
          "46.7, 50.535, 56.096, 63.927, 74.776, 89.749, 110.01, 138.36, 178.49, 237.43, 325.16", \
          "52.9, 56.941, 62.836, 71.189, 82.81, 98.85, 120.41, 150.21, 191.75, 251.94, 340.7" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "7.9108, 8.9998, 10.669, 13.206, 17.077, 23.05, 32.097, 46.071, 67.38, 100.23, 150.53", \
          "9.6834, 10.863, 12.638, 15.288, 19.27, 25.343, 34.471, 48.509, 69.864, 102.75, 153.07", \
          "11.791, 13.153, 15.152, 18.051, 22.289, 28.604, 37.939, 52.144, 73.624, 106.6, 156.98", \
          "14.66, 16.396, 18.877, 22.352, 27.228, 34.195, 44.127, 58.844, 80.727, 114.01, 164.61", \
          "16.322, 18.332, 21.181, 25.123, 30.549, 38.12, 48.647, 63.909, 86.246, 119.88, 170.74", \
          "18.101, 20.441, 23.742, 28.274, 34.434, 42.858, 54.28, 70.412, 93.512, 127.77, 179.11", \
          "20.018, 22.737, 26.566, 31.803, 38.874, 48.423, 61.105, 78.553, 102.88, 138.21, 190.39", \
          "22.165, 25.319, 29.748, 35.795, 43.939, 54.878, 69.229, 88.555, 114.78, 151.86, 205.51", \
          "24.652, 28.303, 33.404, 40.345, 49.679, 62.206, 78.573, 100.35, 129.26, 169.03, 225.1", \
          "27.739, 31.986, 37.869, 45.814, 56.453, 70.727, 89.403, 114.19, 146.68, 190.35, 250.22", \
          "29.936, 34.593, 41.002, 49.598, 61.054, 76.402, 96.51, 123.24, 158.2, 204.76, 267.64", \
          "32.518, 37.65, 44.654, 53.966, 66.291, 82.747, 104.33, 133.09, 170.74, 220.63, 287.18" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "7.3295, 8.269, 9.7071, 11.889, 15.215, 20.34, 28.098, 40.075, 58.335, 86.484, 129.58", \
          "9.2619, 10.299, 11.852, 14.16, 17.611, 22.851, 30.704, 42.757, 61.072, 89.262, 132.38", \
          "11.559, 12.784, 14.571, 17.147, 20.879, 26.393, 34.484, 46.733, 65.197, 93.496, 136.69", \
          "14.777, 16.367, 18.634, 21.797, 26.197, 32.415, 41.171, 54.007, 72.946, 101.61, 145.07", \
          "16.758, 18.606, 21.224, 24.84, 29.791, 36.633, 46.028, 59.47, 78.928, 108.01, 151.78", \
          "19.037, 21.189, 24.229, 28.401, 34.06, 41.754, 52.075, 66.456, 86.768, 116.57, 160.91", \
          "21.732, 24.233, 27.756, 32.579, 39.09, 47.863, 59.441, 75.189, 96.835, 127.84, 173.16", \
          "25.075, 27.978, 32.053, 37.615, 45.107, 55.171, 68.344, 85.965, 109.59, 142.5, 189.49", \
          "29.334, 32.708, 37.411, 43.792, 52.361, 63.86, 78.892, 98.858, 125.17, 160.91, 210.55", \
          "35.034, 38.987, 44.44, 51.762, 61.52, 74.581, 91.68, 114.4, 144.15, 183.82, 237.49", \
          "39.266, 43.628, 49.597, 57.543, 68.06, 82.084, 100.45, 124.9, 156.93, 199.41, 256.17", \
          "44.359, 49.199, 55.76, 64.408, 75.746, 90.776, 110.43, 136.67, 171.13, 216.76, 277.18" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "10.092, 12.32, 15.758, 21.014, 29.074, 41.554, 60.5, 89.803, 134.52, 203.48, 309.07", \
          "11.294, 13.535, 16.986, 22.253, 30.323, 42.81, 61.762, 91.069, 135.78, 204.75, 310.34", \
          "13.052, 15.334, 18.824, 24.129, 32.229, 44.742, 63.712, 93.032, 137.76, 206.73, 312.32", \
          "16.211, 18.62, 22.244, 27.677, 35.89, 48.494, 67.533, 96.904, 141.66, 210.66, 316.27", \
          "18.547, 21.089, 24.861, 30.439, 38.786, 51.503, 70.63, 100.07, 144.87, 213.9, 319.53", \
          "21.506, 24.256, 28.266, 34.092, 42.672, 55.594, 74.884, 104.44, 149.34, 218.43, 324.11", \
          "25.192, 28.242, 32.614, 38.836, 47.81, 61.092, 80.678, 110.47, 155.54, 224.75, 330.51", \
          "29.771, 33.227, 38.115, 44.936, 54.544, 68.437, 88.551, 118.77, 164.16, 233.61, 339.53", \
          "35.37, 39.32, 44.878, 52.529, 63.078, 77.94, 98.94, 129.92, 175.9, 245.78, 352.02", \
          "42.382, 46.894, 53.257, 61.98, 73.842, 90.164, 112.6, 144.87, 191.91, 262.61, 369.45", \
          "47.308, 52.159, 59.032, 68.473, 81.27, 98.705, 122.3, 155.68, 203.66, 275.13, 382.52", \
          "53.012, 58.197, 65.591, 75.798, 89.639, 108.38, 133.41, 168.22, 217.48, 290, 398.2" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "7.5471, 9.349, 12.128, 16.375, 22.888, 32.972, 48.28, 71.956, 108.08, 163.8, 249.11", \
          "8.732, 10.553, 13.35, 17.613, 24.139, 34.233, 49.548, 73.229, 109.36, 165.08, 250.39", \
          "10.43, 12.306, 15.157, 19.469, 26.036, 36.162, 51.501, 75.199, 111.34, 167.07, 252.39", \
          "13.402, 15.437, 18.457, 22.931, 29.64, 39.882, 55.309, 79.072, 115.26, 171.02, 256.36", \
          "15.559, 17.747, 20.94, 25.589, 32.46, 42.841, 58.376, 82.22, 118.46, 174.26, 259.63", \
          "18.272, 20.681, 24.135, 29.064, 36.207, 46.832, 62.565, 86.562, 122.92, 178.8, 264.22", \
          "21.66, 24.36, 28.182, 33.53, 41.109, 52.147, 68.229, 92.506, 129.07, 185.1, 270.62", \
          "25.938, 28.996, 33.298, 39.236, 47.473, 59.176, 75.857, 100.64, 137.59, 193.9, 279.63", \
          "31.332, 34.786, 39.655, 46.345, 55.489, 68.186, 85.826, 111.46, 149.1, 205.94, 292.05", \
          "38.371, 42.232, 47.725, 55.304, 65.616, 79.71, 98.812, 125.84, 164.68, 222.48, 309.31", \
          "43.487, 47.579, 53.439, 61.573, 72.666, 87.761, 107.99, 136.17, 176.04, 234.71, 322.2", \
          "49.556, 53.865, 60.083, 68.779, 80.701, 96.918, 118.48, 148.09, 189.33, 249.17, 337.59" \
          );
        }
      }
    }
  }

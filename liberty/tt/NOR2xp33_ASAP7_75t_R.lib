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
      capacitance : 0.30112;
      rise_capacitance : 0.30685;
      fall_capacitance : 0.29540;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30873;
      rise_capacitance : 0.31725;
      fall_capacitance : 0.30021;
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
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.9091, 8.9787, 10.611, 13.103, 16.909, 22.724, 31.622, 45.253, 66.151, 98.214, 147.42", \
          "9.2776, 10.412, 12.131, 14.742, 18.713, 24.763, 33.981, 48.027, 69.425, 102.04, 151.8", \
          "10.997, 12.223, 14.044, 16.762, 20.844, 27.017, 36.394, 50.67, 72.423, 105.56, 156.04", \
          "13.663, 15.13, 17.226, 20.234, 24.599, 31.034, 40.654, 55.184, 77.256, 110.87, 162.08", \
          "15.358, 17.037, 19.392, 22.688, 27.347, 34.056, 43.917, 58.658, 80.932, 114.78, 166.34", \
          "17.25, 19.215, 21.937, 25.665, 30.789, 37.951, 48.221, 63.309, 85.883, 120.02, 171.93", \
          "19.289, 21.609, 24.81, 29.14, 34.954, 42.835, 53.781, 69.46, 92.525, 127.09, 179.41", \
          "21.439, 24.16, 27.934, 33.036, 39.804, 48.751, 60.772, 77.433, 101.33, 136.58, 189.49", \
          "23.702, 26.84, 31.244, 37.251, 45.229, 55.645, 69.268, 87.498, 112.8, 149.21, 203.07", \
          "26.143, 29.681, 34.72, 41.702, 51.087, 63.365, 79.205, 99.792, 127.34, 165.71, 221.17", \
          "27.706, 31.46, 36.855, 44.408, 54.667, 68.182, 85.606, 108, 137.38, 177.43, 234.31", \
          "29.419, 33.371, 39.1, 47.207, 58.348, 73.174, 92.371, 116.9, 148.58, 190.82, 249.61" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.4958, 8.428, 9.8489, 12.015, 15.322, 20.378, 28.119, 39.985, 58.187, 86.123, 129.01", \
          "9.7109, 10.742, 12.286, 14.596, 18.056, 23.26, 31.134, 43.11, 61.397, 89.395, 132.32", \
          "12.283, 13.467, 15.217, 17.788, 21.554, 27.091, 35.291, 47.56, 66.091, 94.278, 137.34", \
          "16.127, 17.555, 19.643, 22.667, 27.015, 33.25, 42.224, 55.275, 74.524, 103.32, 146.86", \
          "18.703, 20.296, 22.612, 25.946, 30.704, 37.461, 47.062, 60.806, 80.755, 110.19, 154.27", \
          "21.834, 23.633, 26.233, 29.948, 35.207, 42.611, 53.019, 67.714, 88.691, 119.13, 164.12", \
          "25.609, 27.671, 30.631, 34.822, 40.7, 48.896, 60.306, 76.229, 98.623, 130.57, 176.98", \
          "30.125, 32.517, 35.932, 40.73, 47.387, 56.563, 69.199, 86.647, 110.88, 144.91, 193.48", \
          "35.507, 38.296, 42.273, 47.834, 55.481, 65.894, 80.049, 99.363, 125.89, 162.64, 214.25", \
          "41.958, 45.197, 49.83, 56.312, 65.195, 77.179, 93.251, 114.88, 144.21, 184.38, 240", \
          "46.361, 49.875, 54.922, 62.007, 71.725, 84.804, 102.23, 125.47, 156.74, 199.25, 257.7", \
          "51.353, 55.144, 60.615, 68.333, 78.959, 93.262, 112.24, 137.35, 170.82, 215.97, 277.61" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "9.9868, 12.223, 15.655, 20.925, 29.016, 41.437, 60.508, 89.788, 134.74, 203.76, 309.73", \
          "10.804, 13.042, 16.478, 21.75, 29.843, 42.266, 61.338, 90.619, 135.57, 204.6, 310.57", \
          "12.052, 14.3, 17.745, 23.025, 31.125, 43.553, 62.629, 91.913, 136.87, 205.89, 311.86", \
          "14.456, 16.739, 20.218, 25.53, 33.656, 46.105, 65.196, 94.491, 139.46, 208.48, 314.46", \
          "16.36, 18.685, 22.208, 27.559, 35.719, 48.194, 67.306, 96.615, 141.59, 210.62, 316.6", \
          "18.933, 21.335, 24.936, 30.362, 38.586, 51.114, 70.264, 99.602, 144.6, 213.64, 319.63", \
          "22.358, 24.894, 28.638, 34.201, 42.546, 55.172, 74.399, 103.79, 148.82, 217.9, 323.9", \
          "26.843, 29.604, 33.593, 39.4, 47.967, 60.779, 80.15, 109.65, 154.76, 223.89, 329.93", \
          "32.612, 35.729, 40.121, 46.345, 55.306, 68.458, 88.101, 117.81, 163.06, 232.29, 338.4", \
          "39.913, 43.554, 48.57, 55.473, 65.103, 78.858, 99.001, 129.09, 174.63, 244.06, 350.31", \
          "45.01, 49.047, 54.552, 62.012, 72.216, 86.507, 107.11, 137.57, 183.38, 253, 359.39", \
          "50.809, 55.308, 61.404, 69.559, 80.509, 95.521, 116.76, 147.73, 193.94, 263.85, 370.43" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "9.2346, 11.037, 13.803, 18.048, 24.565, 34.568, 49.926, 73.504, 109.7, 165.28, 250.61", \
          "10.451, 12.268, 15.049, 19.308, 25.836, 35.85, 51.214, 74.798, 111, 166.58, 251.91", \
          "12.209, 14.069, 16.894, 21.197, 27.764, 37.809, 53.198, 76.799, 113.01, 168.6, 253.94", \
          "15.322, 17.308, 20.276, 24.722, 31.422, 41.58, 57.059, 80.728, 116.99, 172.61, 257.98", \
          "17.595, 19.708, 22.822, 27.425, 34.277, 44.569, 60.159, 83.912, 120.24, 175.9, 261.3", \
          "20.475, 22.775, 26.115, 30.971, 38.079, 48.609, 64.399, 88.311, 124.75, 180.51, 265.96", \
          "24.082, 26.636, 30.302, 35.54, 43.06, 53.99, 70.135, 94.337, 131, 186.92, 272.48", \
          "28.585, 31.46, 35.557, 41.334, 49.471, 61.04, 77.786, 102.5, 139.58, 195.79, 281.58", \
          "34.248, 37.494, 42.115, 48.592, 57.589, 70.117, 87.824, 113.41, 151.21, 208, 294.19", \
          "41.49, 45.131, 50.341, 57.652, 67.753, 81.612, 100.76, 127.76, 166.81, 224.6, 311.57", \
          "46.702, 50.577, 56.144, 63.986, 74.829, 89.643, 109.9, 138.05, 178.16, 236.86, 324.54", \
          "52.841, 56.946, 62.872, 71.26, 82.898, 98.784, 120.35, 149.93, 191.44, 251.37, 340.04" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.1042, 8.2091, 9.8888, 12.444, 16.34, 22.292, 31.404, 45.369, 66.793, 99.672, 150.14", \
          "9.0154, 10.246, 12.08, 14.812, 18.893, 25.022, 34.288, 48.379, 69.899, 102.85, 153.37", \
          "11.13, 12.535, 14.603, 17.63, 22.056, 28.558, 38.189, 52.609, 74.399, 107.56, 158.23", \
          "14.167, 15.846, 18.284, 21.798, 26.843, 34.088, 44.546, 59.805, 82.371, 116.19, 167.38", \
          "16.111, 17.983, 20.679, 24.528, 30.003, 37.788, 48.895, 64.877, 88.181, 122.68, 174.45", \
          "18.35, 20.476, 23.504, 27.778, 33.789, 42.244, 54.175, 71.13, 95.497, 131.05, 183.78", \
          "20.853, 23.307, 26.771, 31.598, 38.292, 47.58, 60.536, 78.732, 104.54, 141.64, 195.86", \
          "23.55, 26.417, 30.44, 35.989, 43.572, 53.926, 68.156, 87.895, 115.55, 154.75, 211.2", \
          "26.352, 29.707, 34.415, 40.881, 49.622, 61.365, 77.222, 98.88, 128.83, 170.77, 230.27", \
          "29.183, 33.073, 38.566, 46.135, 56.334, 69.884, 87.861, 111.96, 144.77, 190.12, 253.62", \
          "30.837, 35.046, 41.026, 49.307, 60.492, 75.312, 94.818, 120.67, 155.5, 203.19, 269.5", \
          "32.493, 37.017, 43.487, 52.51, 64.761, 81.008, 102.28, 130.19, 167.34, 217.73, 287.21" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "6.5066, 7.462, 8.91, 11.107, 14.447, 19.541, 27.328, 39.255, 57.545, 85.609, 128.69", \
          "8.5595, 9.6488, 11.265, 13.659, 17.21, 22.51, 30.483, 42.563, 60.971, 89.122, 132.26", \
          "10.861, 12.124, 13.977, 16.676, 20.596, 26.307, 34.695, 47.159, 65.891, 94.297, 137.62", \
          "14.303, 15.825, 18.031, 21.205, 25.743, 32.22, 41.492, 54.887, 74.509, 103.69, 147.64", \
          "16.611, 18.313, 20.761, 24.251, 29.203, 36.211, 46.143, 60.303, 80.737, 110.7, 155.33", \
          "19.394, 21.332, 24.09, 27.979, 33.436, 41.087, 51.831, 66.984, 88.549, 119.68, 165.41", \
          "22.703, 24.947, 28.111, 32.516, 38.613, 47.052, 58.78, 75.16, 98.203, 130.99, 178.39", \
          "26.589, 29.216, 32.901, 37.981, 44.91, 54.349, 67.282, 85.148, 110.02, 144.99, 194.77", \
          "31.131, 34.21, 38.533, 44.467, 52.479, 63.22, 77.682, 97.365, 124.47, 162.15, 215.12", \
          "36.489, 40.064, 45.115, 52.076, 61.449, 73.882, 90.333, 112.31, 142.13, 183.12, 240.11", \
          "40.116, 43.985, 49.486, 57.107, 67.399, 81.02, 98.904, 122.53, 154.24, 197.48, 257.23", \
          "44.211, 48.371, 54.324, 62.632, 73.914, 88.867, 108.41, 133.97, 167.86, 213.65, 276.47" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "10.112, 12.344, 15.769, 21.028, 29.1, 41.492, 60.518, 89.728, 134.57, 203.43, 309.14", \
          "11.293, 13.537, 16.974, 22.242, 30.323, 42.722, 61.752, 90.966, 135.82, 204.67, 310.39", \
          "13.032, 15.312, 18.785, 24.086, 32.195, 44.616, 63.662, 92.888, 137.74, 206.61, 312.33", \
          "16.181, 18.578, 22.174, 27.592, 35.801, 48.304, 67.413, 96.684, 141.57, 210.46, 316.19", \
          "18.521, 21.045, 24.777, 30.33, 38.661, 51.265, 70.453, 99.781, 144.71, 213.62, 319.38", \
          "21.509, 24.233, 28.192, 33.977, 42.526, 55.317, 74.653, 104.09, 149.1, 218.07, 323.86", \
          "25.246, 28.271, 32.584, 38.75, 47.672, 60.795, 80.405, 110.06, 155.22, 224.3, 330.16", \
          "29.849, 33.289, 38.118, 44.871, 54.401, 68.095, 88.194, 118.23, 163.69, 232.98, 338.99", \
          "35.477, 39.444, 44.966, 52.563, 63.025, 77.649, 98.59, 129.33, 175.33, 245.01, 351.3", \
          "42.392, 46.971, 53.349, 62.062, 73.853, 89.904, 112.22, 144.17, 191.15, 261.58, 368.41", \
          "47.201, 52.16, 59.095, 68.576, 81.339, 98.502, 121.96, 154.96, 202.82, 273.94, 381.29", \
          "52.727, 58.07, 65.585, 75.9, 89.772, 108.27, 133.16, 167.55, 216.61, 288.71, 396.78" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.25313, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "7.5049, 9.3081, 12.075, 16.32, 22.837, 32.84, 48.197, 71.774, 107.97, 163.55, 248.88", \
          "8.6936, 10.516, 13.301, 17.563, 24.093, 34.106, 49.47, 73.053, 109.25, 164.83, 250.16", \
          "10.395, 12.273, 15.114, 19.426, 25.997, 36.043, 51.432, 75.031, 111.24, 166.83, 252.17", \
          "13.368, 15.409, 18.42, 22.896, 29.612, 39.776, 55.254, 78.92, 115.18, 170.8, 256.15", \
          "15.519, 17.715, 20.9, 25.554, 32.434, 42.738, 58.327, 82.074, 118.39, 174.05, 259.44", \
          "18.233, 20.651, 24.1, 29.036, 36.194, 46.744, 62.535, 86.438, 122.87, 178.61, 264.05", \
          "21.631, 24.343, 28.161, 33.523, 41.122, 52.088, 68.237, 92.424, 129.07, 184.96, 270.51", \
          "25.896, 28.964, 33.259, 39.211, 47.471, 59.103, 75.858, 100.55, 137.59, 193.77, 279.52", \
          "31.318, 34.781, 39.641, 46.346, 55.521, 68.151, 85.883, 111.44, 149.18, 205.9, 292.04", \
          "38.357, 42.222, 47.696, 55.282, 65.621, 79.637, 98.842, 125.8, 164.76, 222.44, 309.31", \
          "43.491, 47.582, 53.417, 61.553, 72.668, 87.676, 108.01, 136.13, 176.13, 234.69, 322.23", \
          "49.597, 53.902, 60.089, 68.781, 80.721, 96.841, 118.52, 148.07, 189.45, 249.2, 337.68" \
          );
        }
      }
    }
  }

  cell (XOR2xp5_ASAP7_75t_SL) {
    area : 0.13122;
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
      capacitance : 1.15725;
      rise_capacitance : 1.17388;
      fall_capacitance : 1.14062;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.02734;
      rise_capacitance : 1.06977;
      fall_capacitance : 0.98490;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "9.6661, 10.388, 10.604, 12.74, 16.008, 17.599, 24.755, 25.016, 25.309, 25.808, 26.757, 28.656, 28.89, 33.541, 53.818", \
          "10.701, 11.423, 11.639, 13.774, 17.042, 18.633, 25.789, 26.051, 26.344, 26.842, 27.792, 29.691, 29.925, 34.576, 54.853", \
          "11.795, 12.518, 12.734, 14.869, 18.137, 19.728, 26.884, 27.145, 27.439, 27.937, 28.886, 30.785, 31.019, 35.671, 55.947", \
          "13.464, 14.186, 14.402, 16.537, 19.805, 21.396, 28.552, 28.813, 29.107, 29.605, 30.555, 32.453, 32.687, 37.339, 57.615", \
          "15.771, 16.494, 16.71, 18.845, 22.113, 23.704, 30.86, 31.121, 31.415, 31.913, 32.862, 34.761, 34.995, 39.647, 59.923", \
          "16.087, 16.809, 17.025, 19.16, 22.428, 24.019, 31.175, 31.437, 31.73, 32.228, 33.178, 35.077, 35.311, 39.962, 60.239", \
          "17.102, 17.825, 18.041, 20.176, 23.444, 25.035, 32.191, 32.452, 32.746, 33.244, 34.193, 36.092, 36.348, 41.389, 62.873", \
          "18.456, 19.178, 19.394, 21.529, 24.797, 26.388, 35.018, 35.321, 35.659, 36.233, 37.32, 39.474, 39.738, 44.919, 66.758", \
          "18.628, 19.35, 19.566, 21.701, 24.969, 26.753, 35.441, 35.745, 36.086, 36.662, 37.755, 39.919, 40.184, 45.385, 67.276", \
          "18.912, 19.634, 19.85, 21.985, 25.253, 27.358, 36.144, 36.451, 36.795, 37.376, 38.478, 40.659, 40.926, 46.163, 68.144", \
          "20.666, 21.388, 21.604, 23.74, 28.821, 31.112, 40.543, 40.869, 41.233, 41.849, 43.015, 45.314, 45.594, 51.073, 73.698", \
          "23.279, 24.001, 24.217, 28.357, 34.043, 36.603, 47.034, 47.39, 47.789, 48.462, 49.732, 52.229, 52.532, 58.43, 82.237", \
          "23.66, 24.382, 24.831, 29.024, 34.79, 37.386, 47.96, 48.321, 48.725, 49.406, 50.692, 53.218, 53.526, 59.487, 83.483" \
          );
        }
        cell_fall (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "8.5365, 8.9265, 9.0433, 10.197, 11.962, 12.821, 16.686, 16.905, 17.151, 17.568, 18.364, 19.955, 20.151, 24.048, 41.035", \
          "9.2518, 9.6426, 9.7595, 10.915, 12.682, 13.542, 17.409, 17.55, 17.797, 18.216, 19.013, 20.607, 20.804, 24.707, 41.71", \
          "10.089, 10.482, 10.599, 11.759, 13.532, 14.394, 18.269, 18.411, 18.57, 18.991, 19.793, 21.396, 21.593, 25.512, 42.548", \
          "11.52, 11.919, 12.039, 13.216, 15.01, 15.88, 19.782, 19.924, 20.084, 20.355, 21.174, 22.806, 23.007, 26.981, 44.138", \
          "13.722, 14.142, 14.268, 15.498, 17.357, 18.254, 22.246, 22.391, 22.553, 22.829, 23.354, 25.077, 25.288, 29.437, 47.004", \
          "14.031, 14.455, 14.582, 15.822, 17.694, 18.596, 22.607, 22.752, 22.916, 23.193, 23.719, 25.398, 25.611, 29.796, 47.448", \
          "15.016, 15.455, 15.586, 16.865, 18.786, 19.708, 23.791, 23.938, 24.104, 24.384, 24.918, 26.418, 26.639, 30.955, 48.938", \
          "16.276, 16.738, 16.875, 18.216, 20.216, 21.173, 25.376, 25.527, 25.697, 25.985, 26.531, 27.679, 27.912, 32.445, 50.994", \
          "16.429, 16.895, 17.033, 18.382, 20.393, 21.355, 25.576, 25.727, 25.898, 26.186, 26.735, 27.827, 28.062, 32.625, 51.256", \
          "16.679, 17.15, 17.29, 18.653, 20.684, 21.653, 25.903, 26.056, 26.227, 26.518, 27.069, 28.167, 28.302, 32.917, 51.687", \
          "18.111, 18.616, 18.766, 20.222, 22.377, 23.401, 27.854, 28.013, 28.191, 28.493, 29.066, 30.206, 30.345, 34.527, 54.262", \
          "19.889, 20.444, 20.609, 22.205, 24.554, 25.665, 30.454, 30.623, 30.813, 31.136, 31.746, 32.957, 33.106, 36.232, 57.605", \
          "20.117, 20.679, 20.845, 22.461, 24.838, 25.961, 30.8, 30.972, 31.164, 31.489, 32.106, 33.328, 33.477, 36.412, 58.033" \
          );
        }
        rise_transition (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "7.3552, 9.0641, 9.5758, 14.635, 22.384, 26.158, 43.138, 43.758, 44.455, 45.637, 47.89, 52.397, 52.952, 63.991, 112.12", \
          "7.5029, 9.1936, 9.7007, 14.727, 22.45, 26.216, 43.176, 43.795, 44.491, 45.673, 47.924, 52.428, 52.983, 64.018, 112.13", \
          "7.6946, 9.3618, 9.8629, 14.847, 22.536, 26.292, 43.225, 43.844, 44.539, 45.719, 47.969, 52.469, 53.024, 64.052, 112.15", \
          "8.0782, 9.6983, 10.187, 15.088, 22.708, 26.443, 43.322, 43.94, 44.634, 45.812, 48.058, 52.551, 53.105, 64.12, 112.19", \
          "8.8452, 10.371, 10.836, 15.568, 23.052, 26.745, 43.518, 44.133, 44.824, 45.998, 48.236, 52.715, 53.267, 64.256, 112.27", \
          "8.9742, 10.484, 10.946, 15.649, 23.11, 26.796, 43.551, 44.165, 44.856, 46.029, 48.265, 52.742, 53.294, 64.279, 123.05", \
          "9.4294, 10.884, 11.331, 15.934, 23.314, 26.975, 43.667, 44.28, 44.969, 46.139, 48.371, 70.146, 70.661, 80.927, 126.3", \
          "10.124, 11.493, 11.919, 16.37, 23.626, 52.854, 67.936, 68.492, 69.116, 70.177, 72.202, 76.263, 76.765, 86.78, 131.26", \
          "10.219, 11.577, 11.999, 16.429, 23.668, 53.784, 68.803, 69.356, 69.978, 71.035, 73.052, 77.099, 77.598, 87.58, 131.94", \
          "10.379, 11.717, 12.134, 16.53, 52.077, 55.351, 70.262, 70.812, 71.43, 72.48, 74.484, 78.506, 79.002, 88.926, 133.08", \
          "11.437, 12.645, 13.03, 56.318, 62.617, 65.718, 79.921, 80.447, 81.038, 82.042, 83.961, 87.817, 88.294, 97.837, 140.64", \
          "13.181, 14.174, 70.664, 74.299, 79.985, 82.803, 95.838, 96.324, 96.871, 97.801, 99.579, 103.16, 103.61, 112.52, 153.1", \
          "13.447, 73.119, 73.477, 77.046, 82.639, 85.414, 98.27, 98.75, 99.29, 100.21, 101.97, 105.51, 105.95, 114.76, 155" \
          );
        }
        fall_transition (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "4.3423, 5.1238, 5.3578, 7.6703, 11.212, 12.937, 34.489, 34.989, 35.551, 36.506, 38.324, 41.962, 42.41, 51.323, 90.195", \
          "4.5853, 5.3589, 5.5907, 7.8858, 11.41, 13.129, 20.873, 21.156, 36.791, 37.74, 39.549, 43.168, 43.614, 52.487, 91.246", \
          "4.8971, 5.6611, 5.8902, 8.1637, 11.666, 13.377, 21.098, 21.38, 38.402, 39.344, 41.139, 44.734, 45.177, 53.999, 92.612", \
          "5.5087, 6.2551, 6.4793, 8.7123, 12.172, 13.868, 21.545, 21.826, 22.142, 22.679, 44.32, 47.866, 48.304, 57.023, 95.344", \
          "6.6879, 7.4049, 7.6208, 9.7829, 13.166, 14.834, 22.428, 22.707, 23.021, 23.553, 50.682, 54.13, 54.556, 63.07, 100.81", \
          "6.8809, 7.5937, 7.8083, 9.9596, 13.33, 14.994, 22.575, 22.854, 23.167, 23.699, 24.714, 55.184, 55.608, 64.087, 101.73", \
          "7.5505, 8.2494, 8.4601, 10.576, 13.906, 15.555, 23.091, 23.369, 23.681, 24.211, 25.221, 58.901, 59.319, 67.675, 104.97", \
          "8.5418, 9.2227, 9.4281, 11.496, 14.771, 16.398, 23.87, 24.146, 24.456, 24.983, 25.988, 64.578, 64.985, 73.155, 109.92", \
          "8.6744, 9.3531, 9.5578, 11.62, 14.887, 16.512, 23.976, 24.252, 24.561, 25.088, 26.092, 65.353, 65.759, 73.903, 110.6", \
          "8.8964, 9.5716, 9.7752, 11.827, 15.083, 16.703, 24.153, 24.429, 24.738, 25.264, 26.267, 28.279, 28.528, 75.164, 111.74", \
          "10.324, 10.979, 11.176, 13.17, 16.355, 17.948, 25.314, 25.587, 25.894, 26.415, 27.411, 29.41, 29.657, 83.506, 119.27", \
          "12.542, 13.171, 13.361, 15.28, 18.37, 19.927, 27.175, 27.445, 27.748, 28.264, 29.25, 31.229, 31.474, 97.252, 131.69", \
          "12.869, 13.494, 13.683, 15.592, 18.67, 20.222, 27.454, 27.724, 28.027, 28.542, 29.526, 31.503, 31.747, 36.631, 133.59" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "9.6661, 10.388, 10.604, 12.74, 16.008, 17.599, 24.755, 25.016, 25.309, 25.808, 26.757, 28.656, 28.89, 33.541, 53.818", \
          "10.701, 11.423, 11.639, 13.774, 17.042, 18.633, 25.789, 26.051, 26.344, 26.842, 27.792, 29.691, 29.925, 34.576, 54.853", \
          "11.795, 12.518, 12.734, 14.869, 18.137, 19.728, 26.884, 27.145, 27.439, 27.937, 28.886, 30.785, 31.019, 35.671, 55.947", \
          "13.464, 14.186, 14.402, 16.537, 19.805, 21.396, 28.552, 28.813, 29.107, 29.605, 30.555, 32.453, 32.687, 37.339, 57.615", \
          "15.771, 16.494, 16.71, 18.845, 22.113, 23.704, 30.86, 31.121, 31.415, 31.913, 32.862, 34.761, 34.995, 39.647, 59.923", \
          "16.087, 16.809, 17.025, 19.16, 22.428, 24.019, 31.175, 31.437, 31.73, 32.228, 33.178, 35.077, 35.311, 39.962, 60.239", \
          "17.102, 17.825, 18.041, 20.176, 23.444, 25.035, 32.191, 32.452, 32.746, 33.244, 34.193, 36.092, 36.326, 40.978, 61.254", \
          "18.456, 19.178, 19.394, 21.529, 24.797, 26.388, 33.544, 33.805, 34.099, 34.597, 35.546, 37.445, 37.679, 42.331, 62.607", \
          "18.628, 19.35, 19.566, 21.701, 24.969, 26.56, 33.716, 33.977, 34.271, 34.769, 35.718, 37.617, 37.851, 42.503, 62.779", \
          "18.912, 19.634, 19.85, 21.985, 25.253, 26.844, 34, 34.262, 34.555, 35.053, 36.003, 37.902, 38.136, 42.787, 63.064", \
          "20.666, 21.388, 21.604, 23.74, 27.008, 28.599, 35.755, 36.016, 36.31, 36.808, 37.757, 39.656, 39.89, 44.541, 64.818", \
          "23.279, 24.001, 24.217, 26.352, 29.62, 31.211, 38.367, 38.629, 38.922, 39.42, 40.37, 42.268, 42.502, 47.154, 67.431", \
          "23.66, 24.382, 24.599, 26.734, 30.002, 31.593, 38.749, 39.01, 39.304, 39.802, 40.751, 42.65, 42.884, 47.535, 67.812" \
          );
        }
        cell_fall (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "8.5365, 8.9265, 9.0433, 10.197, 11.962, 12.821, 16.686, 16.827, 16.986, 17.255, 17.768, 18.793, 18.92, 21.432, 32.383", \
          "9.2518, 9.6426, 9.7595, 10.915, 12.682, 13.542, 17.409, 17.55, 17.709, 17.978, 18.491, 19.517, 19.644, 22.157, 33.11", \
          "10.089, 10.482, 10.599, 11.759, 13.532, 14.394, 18.269, 18.411, 18.57, 18.839, 19.353, 20.38, 20.507, 23.022, 33.983", \
          "11.52, 11.919, 12.039, 13.216, 15.01, 15.88, 19.782, 19.924, 20.084, 20.355, 20.871, 21.903, 22.03, 24.556, 35.542", \
          "13.722, 14.142, 14.268, 15.498, 17.357, 18.254, 22.246, 22.391, 22.553, 22.829, 23.354, 24.402, 24.531, 27.091, 38.168", \
          "14.031, 14.455, 14.582, 15.822, 17.694, 18.596, 22.607, 22.752, 22.916, 23.193, 23.719, 24.771, 24.901, 27.467, 38.564", \
          "15.016, 15.455, 15.586, 16.865, 18.786, 19.708, 23.791, 23.938, 24.104, 24.384, 24.918, 25.984, 26.115, 28.71, 39.885", \
          "16.276, 16.738, 16.875, 18.216, 20.216, 21.173, 25.376, 25.527, 25.697, 25.985, 26.531, 27.62, 27.754, 30.399, 41.716", \
          "16.429, 16.895, 17.033, 18.382, 20.393, 21.355, 25.576, 25.727, 25.898, 26.186, 26.735, 27.827, 27.961, 30.613, 41.952", \
          "16.679, 17.15, 17.29, 18.653, 20.684, 21.653, 25.903, 26.056, 26.227, 26.518, 27.069, 28.167, 28.302, 30.967, 42.342", \
          "18.111, 18.616, 18.766, 20.222, 22.377, 23.401, 27.854, 28.013, 28.191, 28.493, 29.066, 30.206, 30.345, 33.099, 44.737", \
          "19.889, 20.444, 20.609, 22.205, 24.554, 25.665, 30.454, 30.623, 30.813, 31.136, 31.746, 32.957, 33.106, 36.016, 48.144", \
          "20.117, 20.679, 20.845, 22.461, 24.838, 25.961, 30.8, 30.972, 31.164, 31.489, 32.106, 33.328, 33.477, 36.412, 48.618" \
          );
        }
        rise_transition (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "7.3552, 9.0641, 9.5758, 14.635, 22.384, 26.158, 43.138, 43.758, 44.455, 45.637, 47.89, 52.397, 52.952, 63.991, 112.12", \
          "7.5029, 9.1936, 9.7007, 14.727, 22.45, 26.216, 43.176, 43.795, 44.491, 45.673, 47.924, 52.428, 52.983, 64.018, 112.13", \
          "7.6946, 9.3618, 9.8629, 14.847, 22.536, 26.292, 43.225, 43.844, 44.539, 45.719, 47.969, 52.469, 53.024, 64.052, 112.15", \
          "8.0782, 9.6983, 10.187, 15.088, 22.708, 26.443, 43.322, 43.94, 44.634, 45.812, 48.058, 52.551, 53.105, 64.12, 112.19", \
          "8.8452, 10.371, 10.836, 15.568, 23.052, 26.745, 43.518, 44.133, 44.824, 45.998, 48.236, 52.715, 53.267, 64.256, 112.27", \
          "8.9742, 10.484, 10.946, 15.649, 23.11, 26.796, 43.551, 44.165, 44.856, 46.029, 48.265, 52.742, 53.294, 64.279, 112.29", \
          "9.4294, 10.884, 11.331, 15.934, 23.314, 26.975, 43.667, 44.28, 44.969, 46.139, 48.371, 52.84, 53.391, 64.36, 112.34", \
          "10.124, 11.493, 11.919, 16.37, 23.626, 27.249, 43.844, 44.455, 45.141, 46.308, 48.532, 52.988, 53.538, 64.484, 112.41", \
          "10.219, 11.577, 11.999, 16.429, 23.668, 27.287, 43.868, 44.479, 45.165, 46.331, 48.554, 53.008, 53.558, 64.5, 112.42", \
          "10.379, 11.717, 12.134, 16.53, 23.74, 27.35, 43.909, 44.519, 45.205, 46.369, 48.591, 53.043, 53.592, 64.529, 112.44", \
          "11.437, 12.645, 13.03, 17.193, 24.215, 27.767, 44.178, 44.785, 45.467, 46.626, 48.837, 53.269, 53.816, 64.717, 112.55", \
          "13.181, 14.174, 14.505, 18.285, 24.997, 28.454, 44.622, 45.223, 45.899, 47.048, 49.241, 53.641, 54.184, 65.027, 112.73", \
          "13.447, 14.408, 14.73, 18.452, 25.116, 28.559, 44.69, 45.291, 45.965, 47.112, 49.303, 53.698, 54.241, 65.074, 112.76" \
          );
        }
        fall_transition (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "4.3423, 5.1238, 5.3578, 7.6703, 11.212, 12.937, 20.7, 20.983, 21.302, 21.842, 22.872, 24.933, 25.187, 30.234, 52.24", \
          "4.5853, 5.3589, 5.5907, 7.8858, 11.41, 13.129, 20.873, 21.156, 21.474, 22.014, 23.043, 25.1, 25.354, 30.396, 52.39", \
          "4.8971, 5.6611, 5.8902, 8.1637, 11.666, 13.377, 21.098, 21.38, 21.698, 22.236, 23.263, 25.317, 25.57, 30.606, 52.584", \
          "5.5087, 6.2551, 6.4793, 8.7123, 12.172, 13.868, 21.545, 21.826, 22.142, 22.679, 23.702, 25.749, 26.001, 31.024, 52.972", \
          "6.6879, 7.4049, 7.6208, 9.7829, 13.166, 14.834, 22.428, 22.707, 23.021, 23.553, 24.569, 26.604, 26.855, 31.852, 53.742", \
          "6.8809, 7.5937, 7.8083, 9.9596, 13.33, 14.994, 22.575, 22.854, 23.167, 23.699, 24.714, 26.746, 26.997, 31.991, 53.871", \
          "7.5505, 8.2494, 8.4601, 10.576, 13.906, 15.555, 23.091, 23.369, 23.681, 24.211, 25.221, 27.247, 27.497, 32.477, 54.325", \
          "8.5418, 9.2227, 9.4281, 11.496, 14.771, 16.398, 23.87, 24.146, 24.456, 24.983, 25.988, 28.004, 28.253, 33.213, 55.014", \
          "8.6744, 9.3531, 9.5578, 11.62, 14.887, 16.512, 23.976, 24.252, 24.561, 25.088, 26.092, 28.107, 28.355, 33.313, 55.108", \
          "8.8964, 9.5716, 9.7752, 11.827, 15.083, 16.703, 24.153, 24.429, 24.738, 25.264, 26.267, 28.279, 28.528, 33.481, 55.265", \
          "10.324, 10.979, 11.176, 13.17, 16.355, 17.948, 25.314, 25.587, 25.894, 26.415, 27.411, 29.41, 29.657, 34.583, 56.304", \
          "12.542, 13.171, 13.361, 15.28, 18.37, 19.927, 27.175, 27.445, 27.748, 28.264, 29.25, 31.229, 31.474, 36.363, 57.992", \
          "12.869, 13.494, 13.683, 15.592, 18.67, 20.222, 27.454, 27.724, 28.027, 28.542, 29.526, 31.503, 31.747, 36.631, 58.248" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "4.6818, 5.4244, 5.6466, 7.8393, 11.19, 12.82, 20.146, 20.414, 20.714, 21.224, 22.195, 24.138, 24.377, 29.135, 49.866", \
          "5.573, 6.3293, 6.555, 8.776, 12.158, 13.8, 21.17, 21.439, 21.741, 22.253, 23.229, 25.181, 25.421, 30.199, 50.993", \
          "6.5991, 7.3823, 7.615, 9.8865, 13.313, 14.971, 22.388, 22.658, 22.962, 23.477, 24.457, 26.418, 26.659, 31.456, 52.316", \
          "8.3591, 9.2152, 9.467, 11.882, 15.439, 17.14, 24.678, 24.951, 25.258, 25.779, 26.77, 28.749, 28.993, 33.827, 54.798", \
          "11.188, 12.201, 12.495, 15.256, 19.159, 20.981, 28.87, 29.152, 29.468, 30.005, 31.026, 33.058, 33.307, 38.246, 59.478", \
          "11.606, 12.644, 12.946, 15.765, 19.731, 21.576, 29.533, 29.817, 30.135, 30.675, 31.702, 33.745, 33.996, 38.956, 60.239", \
          "12.998, 14.117, 14.441, 17.459, 21.648, 23.576, 31.79, 32.08, 32.407, 32.959, 34.008, 36.092, 36.348, 41.389, 62.873", \
          "14.936, 16.162, 16.517, 19.81, 24.33, 26.388, 35.018, 35.321, 35.659, 36.233, 37.32, 39.474, 39.738, 44.919, 66.758", \
          "15.188, 16.427, 16.786, 20.114, 24.678, 26.753, 35.441, 35.745, 36.086, 36.662, 37.755, 39.919, 40.184, 45.385, 67.276", \
          "15.607, 16.867, 17.232, 20.617, 25.253, 27.358, 36.144, 36.451, 36.795, 37.376, 38.478, 40.659, 40.926, 46.163, 68.144", \
          "18.239, 19.618, 20.019, 23.74, 28.821, 31.112, 40.543, 40.869, 41.233, 41.849, 43.015, 45.314, 45.594, 51.073, 73.698", \
          "22.254, 23.774, 24.217, 28.357, 34.043, 36.603, 47.034, 47.39, 47.789, 48.462, 49.732, 52.229, 52.532, 58.43, 82.237", \
          "22.846, 24.382, 24.831, 29.024, 34.79, 37.386, 47.96, 48.321, 48.725, 49.406, 50.692, 53.218, 53.526, 59.487, 83.483" \
          );
        }
        cell_fall (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "4.0329, 4.6407, 4.8224, 6.6152, 9.3556, 10.689, 16.686, 16.905, 17.151, 17.568, 18.364, 19.955, 20.151, 24.048, 41.035", \
          "4.5122, 5.1544, 5.3442, 7.1888, 9.9652, 11.309, 17.331, 17.55, 17.797, 18.216, 19.013, 20.607, 20.804, 24.707, 41.71", \
          "4.893, 5.6045, 5.8116, 7.774, 10.641, 12.012, 18.1, 18.321, 18.57, 18.991, 19.793, 21.396, 21.593, 25.512, 42.548", \
          "5.2195, 6.074, 6.3189, 8.5665, 11.687, 13.14, 19.444, 19.671, 19.925, 20.355, 21.174, 22.806, 23.007, 26.981, 44.138", \
          "5.1425, 6.2105, 6.5161, 9.2805, 12.96, 14.614, 21.515, 21.756, 22.027, 22.485, 23.354, 25.077, 25.288, 29.437, 47.004", \
          "5.084, 6.1793, 6.4929, 9.3307, 13.099, 14.788, 21.797, 22.042, 22.316, 22.78, 23.658, 25.398, 25.611, 29.796, 47.448", \
          "4.8221, 5.9989, 6.3369, 9.4054, 13.469, 15.277, 22.673, 22.929, 23.215, 23.698, 24.612, 26.418, 26.639, 30.955, 48.938", \
          "4.3142, 5.5834, 5.9498, 9.2992, 13.754, 15.728, 23.705, 23.977, 24.282, 24.796, 25.768, 27.679, 27.912, 32.445, 50.994", \
          "4.2382, 5.5178, 5.8873, 9.2698, 13.773, 15.768, 23.822, 24.096, 24.403, 24.922, 25.901, 27.827, 28.062, 32.625, 51.256", \
          "4.1073, 5.4035, 5.7782, 9.2136, 13.795, 15.825, 24.007, 24.285, 24.596, 25.122, 26.114, 28.065, 28.302, 32.917, 51.687", \
          "3.1777, 4.5598, 4.9617, 8.6835, 13.712, 15.948, 24.917, 25.22, 25.559, 26.13, 27.207, 29.317, 29.573, 34.527, 54.262", \
          "1.5124, 2.982, 3.4121, 7.4458, 13.004, 15.501, 25.553, 25.892, 26.271, 26.91, 28.112, 30.462, 30.747, 36.232, 57.605", \
          "1.2498, 2.7293, 3.1625, 7.2325, 12.856, 15.385, 25.581, 25.925, 26.31, 26.958, 28.178, 30.562, 30.851, 36.412, 58.033" \
          );
        }
        rise_transition (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "6.9504, 8.659, 9.1703, 14.222, 21.955, 25.72, 42.658, 43.276, 43.971, 45.15, 47.398, 51.893, 52.447, 63.459, 111.48", \
          "8.5253, 10.221, 10.729, 15.745, 23.426, 27.167, 44.005, 44.621, 45.312, 46.485, 48.72, 53.192, 53.743, 64.703, 112.53", \
          "10.571, 12.25, 12.753, 17.722, 25.336, 29.046, 45.756, 46.367, 47.053, 48.218, 50.438, 54.88, 55.427, 66.318, 113.9", \
          "14.661, 16.308, 16.801, 21.677, 29.156, 32.804, 49.257, 49.859, 50.535, 51.684, 53.873, 58.255, 58.795, 69.548, 116.64", \
          "22.843, 24.424, 24.898, 29.587, 36.796, 40.319, 56.259, 56.843, 57.5, 58.616, 60.743, 65.005, 65.531, 76.007, 122.12", \
          "24.219, 25.789, 26.26, 30.918, 38.082, 41.584, 57.437, 58.018, 58.672, 59.782, 61.899, 66.141, 66.664, 77.094, 123.05", \
          "29.073, 30.605, 31.064, 35.611, 42.615, 46.043, 61.591, 62.163, 62.805, 63.895, 65.976, 70.146, 70.661, 80.927, 126.3", \
          "36.487, 37.96, 38.401, 42.779, 49.539, 52.854, 67.936, 68.492, 69.116, 70.177, 72.202, 76.263, 76.765, 86.78, 131.26", \
          "37.5, 38.964, 39.403, 43.758, 50.485, 53.784, 68.803, 69.356, 69.978, 71.035, 73.052, 77.099, 77.598, 87.58, 131.94", \
          "39.205, 40.656, 41.091, 45.407, 52.077, 55.351, 70.262, 70.812, 71.43, 72.48, 74.484, 78.506, 79.002, 88.926, 133.08", \
          "50.491, 51.851, 52.259, 56.318, 62.617, 65.718, 79.921, 80.447, 81.038, 82.042, 83.961, 87.817, 88.294, 97.837, 140.64", \
          "69.089, 70.3, 70.664, 74.299, 79.985, 82.803, 95.838, 96.324, 96.871, 97.801, 99.579, 103.16, 103.61, 112.52, 153.1", \
          "71.93, 73.119, 73.477, 77.046, 82.639, 85.414, 98.27, 98.75, 99.29, 100.21, 101.97, 105.51, 105.95, 114.76, 155" \
          );
        }
        fall_transition (delay_template_13x15) {
          index_1 ("2.3, 10, 20, 40, 80, 86.729, 110.46, 146.71, 151.66, 160, 215.18, 306.11, 320");
          index_2 ("0.19664, 0.38971, 0.44749, 1.0183, 1.8919, 2.3173, 4.2304, 4.3002, 4.3787, 4.5119, 4.7657, 5.2733, 5.3358, 6.5793, 12");
          values ( \
          "5.6173, 6.9973, 7.4103, 11.492, 17.743, 20.788, 34.489, 34.989, 35.551, 36.506, 38.324, 41.962, 42.41, 51.323, 90.195", \
          "7.1284, 8.4891, 8.8966, 12.928, 19.114, 22.131, 35.735, 36.232, 36.791, 37.74, 39.549, 43.168, 43.614, 52.487, 91.246", \
          "9.0907, 10.427, 10.827, 14.792, 20.894, 23.876, 37.353, 37.847, 38.402, 39.344, 41.139, 44.734, 45.177, 53.999, 92.612", \
          "13.015, 14.301, 14.687, 18.521, 24.454, 27.365, 40.59, 41.076, 41.623, 42.55, 44.32, 47.866, 48.304, 57.023, 95.344", \
          "20.865, 22.051, 22.408, 25.979, 31.574, 34.344, 47.064, 47.535, 48.064, 48.964, 50.682, 54.13, 54.556, 63.07, 100.81", \
          "22.185, 23.355, 23.707, 27.234, 32.772, 35.518, 48.153, 48.621, 49.148, 50.043, 51.752, 55.184, 55.608, 64.087, 101.73", \
          "26.843, 27.953, 28.288, 31.659, 36.997, 39.659, 51.994, 52.454, 52.97, 53.848, 55.527, 58.901, 59.319, 67.675, 104.97", \
          "33.956, 34.976, 35.285, 38.418, 43.45, 45.983, 57.861, 58.306, 58.808, 59.66, 61.292, 64.578, 64.985, 73.155, 109.92", \
          "34.928, 35.935, 36.24, 39.341, 44.331, 46.847, 58.662, 59.106, 59.605, 60.454, 62.079, 65.353, 65.759, 73.903, 110.6", \
          "36.564, 37.55, 37.85, 40.895, 45.815, 48.302, 60.011, 60.452, 60.947, 61.791, 63.405, 66.659, 67.062, 75.164, 111.74", \
          "47.392, 48.241, 48.5, 51.183, 55.637, 57.928, 68.942, 69.361, 69.833, 70.638, 72.18, 75.3, 75.688, 83.506, 119.27", \
          "65.235, 65.858, 66.051, 68.137, 71.824, 73.793, 83.658, 84.042, 84.476, 85.217, 86.642, 89.54, 89.902, 97.252, 131.69", \
          "67.961, 68.549, 68.733, 70.727, 74.297, 76.217, 85.906, 86.286, 86.714, 87.445, 88.851, 91.716, 92.073, 99.352, 133.59" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "9.743, 10.667, 10.9, 12.768, 14.261, 17.551, 19.943, 20.11, 20.663, 21.502, 21.88, 23.818, 24.87, 28.434, 30.587, 53.201", \
          "10.503, 11.427, 11.66, 13.528, 15.021, 18.311, 20.703, 20.87, 21.423, 22.263, 22.641, 24.578, 25.63, 29.195, 31.347, 53.961", \
          "11.293, 12.217, 12.451, 14.319, 15.811, 19.101, 21.494, 21.661, 22.213, 23.053, 23.431, 25.368, 26.42, 29.985, 32.138, 54.752", \
          "12.426, 13.349, 13.583, 15.451, 16.944, 20.234, 22.626, 22.793, 23.346, 24.185, 24.563, 26.501, 27.553, 31.117, 33.27, 55.884", \
          "13.237, 14.16, 14.394, 16.262, 17.754, 21.045, 23.437, 23.604, 24.157, 24.996, 25.374, 27.312, 28.363, 31.928, 34.081, 56.695", \
          "13.708, 14.631, 14.865, 16.733, 18.225, 21.516, 23.908, 24.075, 24.628, 25.467, 25.845, 27.783, 28.834, 32.399, 34.552, 58.66", \
          "13.769, 14.693, 14.926, 16.794, 18.287, 21.577, 23.969, 24.136, 24.689, 25.528, 25.906, 27.844, 28.896, 32.46, 34.817, 58.962", \
          "14.313, 15.237, 15.471, 17.339, 18.831, 22.121, 25.234, 25.445, 26.139, 27.179, 27.643, 29.982, 31.229, 35.363, 37.807, 62.446", \
          "14.682, 15.606, 15.84, 17.708, 19.2, 24.404, 27.815, 28.045, 28.799, 29.927, 30.429, 32.944, 34.277, 38.663, 41.234, 66.623", \
          "14.852, 15.776, 16.01, 17.878, 20.793, 26.487, 30.2, 30.45, 31.268, 32.487, 33.029, 35.736, 37.164, 41.832, 44.55, 70.852", \
          "14.783, 15.706, 15.94, 20.532, 23.874, 30.489, 34.817, 35.108, 36.059, 37.475, 38.103, 41.232, 42.875, 48.205, 51.276, 79.979" \
          );
        }
        cell_fall (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "8.387, 8.8901, 9.0174, 10.035, 10.848, 12.64, 13.943, 14.034, 14.335, 14.792, 14.998, 16.054, 16.958, 20.022, 21.871, 41.292", \
          "9.5587, 10.062, 10.189, 11.208, 12.021, 13.814, 15.117, 15.208, 15.509, 15.966, 16.172, 17.876, 18.799, 21.913, 23.787, 43.345", \
          "10.908, 11.412, 11.54, 12.559, 13.374, 15.168, 16.473, 16.564, 16.865, 17.641, 17.989, 19.764, 20.72, 23.936, 25.862, 45.736", \
          "13.216, 13.724, 13.853, 14.879, 15.697, 17.499, 18.808, 18.977, 19.536, 20.378, 20.755, 22.669, 23.697, 27.129, 29.17, 49.837", \
          "15.359, 15.874, 16.005, 17.042, 17.868, 19.684, 21.007, 21.189, 21.789, 22.693, 23.097, 25.143, 26.238, 29.882, 32.04, 53.591", \
          "16.962, 17.485, 17.617, 18.668, 19.503, 21.333, 22.658, 22.751, 23.381, 24.33, 24.754, 26.898, 28.044, 31.846, 34.091, 56.341", \
          "17.201, 17.725, 17.858, 18.911, 19.747, 21.581, 22.907, 22.999, 23.613, 24.569, 24.996, 27.154, 28.307, 32.132, 34.391, 56.747", \
          "19.848, 20.393, 20.53, 21.616, 22.475, 24.348, 25.696, 25.79, 26.1, 27.12, 27.58, 29.9, 31.136, 35.222, 37.626, 61.159", \
          "22.836, 23.415, 23.56, 24.704, 25.601, 27.54, 28.927, 29.023, 29.341, 29.823, 30.321, 32.829, 34.16, 38.545, 41.114, 65.987", \
          "25.723, 26.348, 26.504, 27.727, 28.677, 30.709, 32.149, 32.249, 32.578, 33.075, 33.298, 35.512, 36.939, 41.622, 44.354, 70.544", \
          "31.583, 32.358, 32.549, 34.024, 35.144, 37.48, 39.094, 39.205, 39.569, 40.118, 40.363, 41.605, 42.27, 47.598, 50.687, 79.72" \
          );
        }
        rise_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "8.1177, 10.332, 10.893, 15.378, 18.964, 26.873, 32.624, 33.027, 34.356, 36.374, 37.283, 41.942, 44.471, 53.043, 58.22, 112.6", \
          "8.2255, 10.417, 10.973, 15.435, 19.01, 26.906, 32.651, 33.053, 34.381, 36.398, 37.306, 41.963, 44.491, 53.06, 58.235, 112.61", \
          "8.3655, 10.526, 11.077, 15.509, 19.07, 26.948, 32.686, 33.087, 34.414, 36.429, 37.337, 41.99, 44.516, 53.081, 58.254, 112.62", \
          "8.6454, 10.746, 11.285, 15.656, 19.19, 27.032, 32.755, 33.156, 34.48, 36.491, 37.397, 42.044, 44.567, 53.124, 58.293, 112.64", \
          "8.9502, 10.985, 11.512, 15.817, 19.32, 27.124, 32.831, 33.23, 34.552, 36.559, 37.463, 42.102, 44.623, 53.17, 58.336, 118.57", \
          "9.2053, 11.185, 11.702, 15.951, 19.428, 27.201, 32.894, 33.293, 34.612, 36.616, 37.519, 42.152, 44.669, 53.209, 58.371, 121.16", \
          "9.2452, 11.217, 11.732, 15.972, 19.445, 27.213, 32.904, 33.303, 34.621, 36.625, 37.527, 42.159, 44.676, 63.378, 68.383, 121.56", \
          "9.7198, 11.589, 12.085, 16.222, 19.648, 44.172, 49.482, 49.855, 51.091, 52.972, 53.822, 58.191, 60.575, 68.701, 73.64, 126.37", \
          "10.325, 12.064, 12.535, 16.54, 44.618, 51.551, 56.701, 57.064, 58.266, 60.098, 60.926, 65.192, 67.523, 75.49, 80.344, 132.51", \
          "10.981, 12.578, 13.023, 49.976, 52.9, 59.551, 64.527, 64.878, 66.044, 67.823, 68.627, 72.781, 75.055, 82.85, 87.613, 139.16", \
          "12.565, 13.82, 67.267, 70.32, 72.885, 78.853, 83.411, 83.736, 84.813, 86.463, 87.211, 91.093, 93.231, 100.61, 105.15, 155.2" \
          );
        }
        fall_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "4.4274, 5.4425, 5.6994, 7.7544, 9.3973, 13.021, 15.658, 15.842, 16.451, 17.376, 17.793, 19.929, 36.025, 43.025, 47.253, 91.664", \
          "4.6679, 5.6699, 5.9239, 7.9589, 9.5894, 13.194, 15.819, 16.003, 16.61, 17.532, 31.602, 35.4, 37.462, 44.452, 48.672, 93.018", \
          "4.9775, 5.9631, 6.2133, 8.2228, 9.8376, 13.416, 16.028, 16.211, 31.098, 32.74, 33.479, 37.27, 39.328, 46.303, 50.515, 94.776", \
          "5.5877, 6.542, 6.7851, 8.7455, 10.33, 13.858, 33.457, 33.782, 34.859, 36.495, 37.232, 41.007, 43.057, 50.003, 54.199, 98.292", \
          "6.2398, 7.162, 7.3976, 9.307, 10.859, 14.334, 37.553, 37.877, 38.95, 40.578, 41.312, 45.071, 47.112, 54.029, 58.206, 102.12", \
          "6.7762, 7.6729, 7.9026, 9.7709, 11.297, 14.729, 17.263, 41.298, 42.367, 43.99, 44.721, 48.467, 50.501, 57.393, 61.556, 105.32", \
          "6.8594, 7.7523, 7.981, 9.8431, 11.365, 14.79, 17.321, 17.499, 42.901, 44.524, 45.254, 48.999, 51.031, 57.92, 62.08, 105.82", \
          "7.8354, 8.6838, 8.9021, 10.692, 12.167, 15.516, 18.005, 18.181, 18.761, 50.86, 51.586, 55.308, 57.328, 64.172, 68.306, 111.77", \
          "9.0469, 9.8424, 10.048, 11.751, 13.171, 16.425, 18.865, 19.037, 19.607, 20.477, 59.642, 63.336, 65.341, 72.132, 76.233, 119.35", \
          "10.325, 11.066, 11.259, 12.873, 14.235, 17.393, 19.78, 19.949, 20.509, 21.365, 21.752, 72.017, 74.007, 80.744, 84.81, 127.56", \
          "13.286, 13.904, 14.069, 15.482, 16.715, 19.657, 21.927, 22.089, 22.626, 23.448, 23.821, 25.753, 94.831, 101.45, 105.44, 147.34" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "9.743, 10.667, 10.9, 12.768, 14.261, 17.551, 19.943, 20.11, 20.663, 21.502, 21.88, 23.818, 24.87, 28.434, 30.587, 53.201", \
          "10.503, 11.427, 11.66, 13.528, 15.021, 18.311, 20.703, 20.87, 21.423, 22.263, 22.641, 24.578, 25.63, 29.195, 31.347, 53.961", \
          "11.293, 12.217, 12.451, 14.319, 15.811, 19.101, 21.494, 21.661, 22.213, 23.053, 23.431, 25.368, 26.42, 29.985, 32.138, 54.752", \
          "12.426, 13.349, 13.583, 15.451, 16.944, 20.234, 22.626, 22.793, 23.346, 24.185, 24.563, 26.501, 27.553, 31.117, 33.27, 55.884", \
          "13.237, 14.16, 14.394, 16.262, 17.754, 21.045, 23.437, 23.604, 24.157, 24.996, 25.374, 27.312, 28.363, 31.928, 34.081, 56.695", \
          "13.708, 14.631, 14.865, 16.733, 18.225, 21.516, 23.908, 24.075, 24.628, 25.467, 25.845, 27.783, 28.834, 32.399, 34.552, 57.166", \
          "13.769, 14.693, 14.926, 16.794, 18.287, 21.577, 23.969, 24.136, 24.689, 25.528, 25.906, 27.844, 28.896, 32.46, 34.613, 57.227", \
          "14.313, 15.237, 15.471, 17.339, 18.831, 22.121, 24.513, 24.681, 25.233, 26.073, 26.451, 28.388, 29.44, 33.005, 35.158, 57.772", \
          "14.682, 15.606, 15.84, 17.708, 19.2, 22.49, 24.883, 25.05, 25.602, 26.442, 26.82, 28.757, 29.809, 33.374, 35.527, 58.141", \
          "14.852, 15.776, 16.01, 17.878, 19.37, 22.66, 25.052, 25.22, 25.772, 26.612, 26.99, 28.927, 29.979, 33.544, 35.697, 58.311", \
          "14.783, 15.706, 15.94, 17.808, 19.3, 22.591, 24.983, 25.15, 25.703, 26.542, 26.92, 28.858, 29.91, 33.474, 35.627, 58.241" \
          );
        }
        cell_fall (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "8.387, 8.8901, 9.0174, 10.035, 10.848, 12.64, 13.943, 14.034, 14.335, 14.792, 14.998, 16.054, 16.627, 18.568, 19.741, 32.059", \
          "9.5587, 10.062, 10.189, 11.208, 12.021, 13.814, 15.117, 15.208, 15.509, 15.966, 16.172, 17.228, 17.801, 19.743, 20.916, 33.235", \
          "10.908, 11.412, 11.54, 12.559, 13.374, 15.168, 16.473, 16.564, 16.865, 17.323, 17.529, 18.585, 19.158, 21.101, 22.274, 34.596", \
          "13.216, 13.724, 13.853, 14.879, 15.697, 17.499, 18.808, 18.899, 19.201, 19.66, 19.867, 20.926, 21.5, 23.446, 24.621, 36.953", \
          "15.359, 15.874, 16.005, 17.042, 17.868, 19.684, 21, 21.092, 21.395, 21.856, 22.064, 23.127, 23.704, 25.656, 26.834, 39.186", \
          "16.962, 17.485, 17.617, 18.668, 19.503, 21.333, 22.658, 22.751, 23.056, 23.52, 23.728, 24.796, 25.376, 27.336, 28.517, 40.892", \
          "17.201, 17.725, 17.858, 18.911, 19.747, 21.581, 22.907, 22.999, 23.305, 23.769, 23.978, 25.047, 25.627, 27.588, 28.771, 41.149", \
          "19.848, 20.393, 20.53, 21.616, 22.475, 24.348, 25.696, 25.79, 26.1, 26.571, 26.782, 27.865, 28.451, 30.431, 31.623, 44.06", \
          "22.836, 23.415, 23.56, 24.704, 25.601, 27.54, 28.927, 29.023, 29.341, 29.823, 30.039, 31.144, 31.742, 33.755, 34.964, 47.503", \
          "25.723, 26.348, 26.504, 27.727, 28.677, 30.709, 32.149, 32.249, 32.578, 33.075, 33.298, 34.435, 35.048, 37.107, 38.339, 51.023", \
          "31.583, 32.358, 32.549, 34.024, 35.144, 37.48, 39.094, 39.205, 39.569, 40.118, 40.363, 41.605, 42.27, 44.482, 45.793, 58.963" \
          );
        }
        rise_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "8.1177, 10.332, 10.893, 15.378, 18.964, 26.873, 32.624, 33.027, 34.356, 36.374, 37.283, 41.942, 44.471, 53.043, 58.22, 112.6", \
          "8.2255, 10.417, 10.973, 15.435, 19.01, 26.906, 32.651, 33.053, 34.381, 36.398, 37.306, 41.963, 44.491, 53.06, 58.235, 112.61", \
          "8.3655, 10.526, 11.077, 15.509, 19.07, 26.948, 32.686, 33.087, 34.414, 36.429, 37.337, 41.99, 44.516, 53.081, 58.254, 112.62", \
          "8.6454, 10.746, 11.285, 15.656, 19.19, 27.032, 32.755, 33.156, 34.48, 36.491, 37.397, 42.044, 44.567, 53.124, 58.293, 112.64", \
          "8.9502, 10.985, 11.512, 15.817, 19.32, 27.124, 32.831, 33.23, 34.552, 36.559, 37.463, 42.102, 44.623, 53.17, 58.336, 112.66", \
          "9.2053, 11.185, 11.702, 15.951, 19.428, 27.201, 32.894, 33.293, 34.612, 36.616, 37.519, 42.152, 44.669, 53.209, 58.371, 112.68", \
          "9.2452, 11.217, 11.732, 15.972, 19.445, 27.213, 32.904, 33.303, 34.621, 36.625, 37.527, 42.159, 44.676, 53.215, 58.377, 112.69", \
          "9.7198, 11.589, 12.085, 16.222, 19.648, 27.356, 33.022, 33.419, 34.733, 36.73, 37.63, 42.251, 44.763, 53.288, 58.443, 112.72", \
          "10.325, 12.064, 12.535, 16.54, 19.906, 27.538, 33.172, 33.567, 34.875, 36.865, 37.762, 42.367, 44.873, 53.38, 58.527, 112.76", \
          "10.981, 12.578, 13.023, 16.886, 20.186, 27.735, 33.334, 33.728, 35.03, 37.011, 37.904, 42.494, 44.992, 53.48, 58.618, 112.81", \
          "12.565, 13.82, 14.201, 17.719, 20.862, 28.212, 33.727, 34.116, 35.402, 37.363, 38.247, 42.799, 45.28, 53.721, 58.838, 112.92" \
          );
        }
        fall_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "4.4274, 5.4425, 5.6994, 7.7544, 9.3973, 13.021, 15.658, 15.842, 16.451, 17.376, 17.793, 19.929, 21.089, 25.019, 27.393, 52.338", \
          "4.6679, 5.6699, 5.9239, 7.9589, 9.5894, 13.194, 15.819, 16.003, 16.61, 17.532, 17.948, 20.078, 21.235, 25.158, 27.528, 52.45", \
          "4.9775, 5.9631, 6.2133, 8.2228, 9.8376, 13.416, 16.028, 16.211, 16.815, 17.734, 18.148, 20.271, 21.424, 25.337, 27.702, 52.596", \
          "5.5877, 6.542, 6.7851, 8.7455, 10.33, 13.858, 16.443, 16.625, 17.224, 18.135, 18.546, 20.654, 21.8, 25.693, 28.048, 52.886", \
          "6.2398, 7.162, 7.3976, 9.307, 10.859, 14.334, 16.892, 17.071, 17.665, 18.568, 18.976, 21.068, 22.207, 26.078, 28.423, 53.202", \
          "6.7762, 7.6729, 7.9026, 9.7709, 11.297, 14.729, 17.263, 17.442, 18.031, 18.928, 19.332, 21.412, 22.545, 26.399, 28.735, 53.464", \
          "6.8594, 7.7523, 7.981, 9.8431, 11.365, 14.79, 17.321, 17.499, 18.088, 18.984, 19.388, 21.466, 22.598, 26.449, 28.784, 53.505", \
          "7.8354, 8.6838, 8.9021, 10.692, 12.167, 15.516, 18.005, 18.181, 18.761, 19.646, 20.045, 22.1, 23.221, 27.04, 29.359, 53.992", \
          "9.0469, 9.8424, 10.048, 11.751, 13.171, 16.425, 18.865, 19.037, 19.607, 20.477, 20.871, 22.897, 24.005, 27.785, 30.085, 54.608", \
          "10.325, 11.066, 11.259, 12.873, 14.235, 17.393, 19.78, 19.949, 20.509, 21.365, 21.752, 23.749, 24.842, 28.583, 30.863, 55.27", \
          "13.286, 13.904, 14.069, 15.482, 16.715, 19.657, 21.927, 22.089, 22.626, 23.448, 23.821, 25.753, 26.814, 30.463, 32.698, 56.845" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "4.5853, 5.5503, 5.7941, 7.7395, 9.292, 12.712, 15.197, 15.371, 15.945, 16.817, 17.209, 19.221, 20.313, 24.013, 26.247, 49.706", \
          "5.321, 6.3445, 6.5983, 8.5937, 10.168, 13.617, 16.116, 16.29, 16.867, 17.743, 18.138, 20.158, 21.255, 24.97, 27.212, 50.756", \
          "6.0332, 7.1746, 7.4502, 9.5599, 11.185, 14.696, 17.221, 17.398, 17.979, 18.861, 19.258, 21.291, 22.392, 26.121, 28.371, 51.948", \
          "7.0288, 8.418, 8.7442, 11.147, 12.918, 16.624, 19.236, 19.417, 20.014, 20.918, 21.324, 23.396, 24.517, 28.296, 30.569, 54.265", \
          "7.7975, 9.4131, 9.7899, 12.516, 14.469, 18.442, 21.179, 21.368, 21.988, 22.925, 23.345, 25.481, 26.63, 30.49, 32.8, 56.695", \
          "8.3156, 10.083, 10.496, 13.469, 15.575, 19.785, 22.642, 22.838, 23.481, 24.45, 24.884, 27.081, 28.26, 32.202, 34.552, 58.66", \
          "8.3901, 10.179, 10.597, 13.606, 15.735, 19.983, 22.859, 23.056, 23.703, 24.678, 25.113, 27.321, 28.505, 32.46, 34.817, 58.962", \
          "9.1854, 11.182, 11.652, 15.047, 17.434, 22.121, 25.234, 25.445, 26.139, 27.179, 27.643, 29.982, 31.229, 35.363, 37.807, 62.446", \
          "10.056, 12.238, 12.756, 16.533, 19.2, 24.404, 27.815, 28.045, 28.799, 29.927, 30.429, 32.944, 34.277, 38.663, 41.234, 66.623", \
          "10.911, 13.23, 13.787, 17.878, 20.793, 26.487, 30.2, 30.45, 31.268, 32.487, 33.029, 35.736, 37.164, 41.832, 44.55, 70.852", \
          "12.807, 15.327, 15.94, 20.532, 23.874, 30.489, 34.817, 35.108, 36.059, 37.475, 38.103, 41.232, 42.875, 48.205, 51.276, 79.979" \
          );
        }
        cell_fall (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "3.8942, 4.7035, 4.9075, 6.5309, 7.8223, 10.661, 12.721, 12.864, 13.34, 14.062, 14.387, 16.054, 16.958, 20.022, 21.871, 41.292", \
          "5.0668, 5.9767, 6.2032, 7.9739, 9.3533, 12.33, 14.46, 14.608, 15.098, 15.839, 16.172, 17.876, 18.799, 21.913, 23.787, 43.345", \
          "6.0514, 7.0694, 7.321, 9.2685, 10.765, 13.948, 16.196, 16.352, 16.865, 17.641, 17.989, 19.764, 20.72, 23.936, 25.862, 45.736", \
          "7.419, 8.6079, 8.8991, 11.126, 12.812, 16.346, 18.808, 18.977, 19.536, 20.378, 20.755, 22.669, 23.697, 27.129, 29.17, 49.837", \
          "8.4849, 9.8319, 10.16, 12.643, 14.501, 18.35, 21.007, 21.189, 21.789, 22.693, 23.097, 25.143, 26.238, 29.882, 32.04, 53.591", \
          "9.1864, 10.65, 11.006, 13.683, 15.671, 19.757, 22.559, 22.751, 23.381, 24.33, 24.754, 26.898, 28.044, 31.846, 34.091, 56.341", \
          "9.2849, 10.766, 11.126, 13.832, 15.839, 19.961, 22.784, 22.977, 23.613, 24.569, 24.996, 27.154, 28.307, 32.132, 34.391, 56.747", \
          "10.288, 11.953, 12.356, 15.38, 17.605, 22.127, 25.193, 25.402, 26.088, 27.12, 27.58, 29.9, 31.136, 35.222, 37.626, 61.159", \
          "11.265, 13.118, 13.567, 16.934, 19.403, 24.383, 27.73, 27.958, 28.704, 29.823, 30.321, 32.829, 34.16, 38.545, 41.114, 65.987", \
          "12.106, 14.118, 14.607, 18.281, 20.977, 26.399, 30.024, 30.269, 31.075, 32.281, 32.818, 35.512, 36.939, 41.622, 44.354, 70.544", \
          "13.667, 15.94, 16.497, 20.714, 23.834, 30.127, 34.324, 34.607, 35.537, 36.928, 37.545, 40.638, 42.27, 47.598, 50.687, 79.72" \
          );
        }
        rise_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "5.9403, 8.1513, 8.7109, 13.184, 16.759, 24.641, 30.374, 30.775, 32.1, 34.112, 35.018, 39.662, 42.184, 50.731, 55.893, 110.14", \
          "7.3833, 9.5751, 10.13, 14.569, 18.119, 25.955, 31.659, 32.058, 33.377, 35.38, 36.283, 40.909, 43.421, 51.94, 57.087, 111.23", \
          "9.2573, 11.424, 11.973, 16.367, 19.885, 27.662, 33.329, 33.725, 35.036, 37.028, 37.926, 42.528, 45.028, 53.51, 58.638, 112.65", \
          "13.005, 15.123, 15.659, 19.964, 23.419, 31.074, 36.668, 37.059, 38.355, 40.324, 41.211, 45.765, 48.242, 56.65, 61.739, 115.49", \
          "17.087, 19.15, 19.673, 23.881, 27.266, 34.791, 40.303, 40.69, 41.968, 43.913, 44.789, 49.291, 51.741, 60.069, 65.115, 118.57", \
          "20.501, 22.519, 23.032, 27.158, 30.485, 37.9, 43.345, 43.728, 44.992, 46.915, 47.783, 52.241, 54.669, 62.93, 67.94, 121.16", \
          "21.036, 23.047, 23.558, 27.671, 30.989, 38.387, 43.822, 44.203, 45.465, 47.385, 48.251, 52.703, 55.127, 63.378, 68.383, 121.56", \
          "27.39, 29.316, 29.807, 33.768, 36.979, 44.172, 49.482, 49.855, 51.091, 52.972, 53.822, 58.191, 60.575, 68.701, 73.64, 126.37", \
          "35.493, 37.312, 37.777, 41.545, 44.618, 51.551, 56.701, 57.064, 58.266, 60.098, 60.926, 65.192, 67.523, 75.49, 80.344, 132.51", \
          "44.278, 45.981, 46.417, 49.976, 52.9, 59.551, 64.527, 64.878, 66.044, 67.823, 68.627, 72.781, 75.055, 82.85, 87.613, 139.16", \
          "65.477, 66.898, 67.267, 70.32, 72.885, 78.853, 83.411, 83.736, 84.813, 86.463, 87.211, 91.093, 93.231, 100.61, 105.15, 155.2" \
          );
        }
        fall_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 61.779, 80, 82.852, 116.76, 160, 206.88, 320");
          index_2 ("0.19664, 0.44749, 0.51097, 1.0183, 1.4237, 2.3173, 2.967, 3.0124, 3.1625, 3.3905, 3.4932, 4.0194, 4.3051, 5.2733, 5.858, 12");
          values ( \
          "6.32, 8.1337, 8.5927, 12.261, 15.192, 21.653, 26.35, 26.678, 27.764, 29.412, 30.155, 33.959, 36.025, 43.025, 47.253, 91.664", \
          "7.8053, 9.6165, 10.075, 13.737, 16.663, 23.114, 27.803, 28.131, 29.215, 30.86, 31.602, 35.4, 37.462, 44.452, 48.672, 93.018", \
          "9.7288, 11.538, 11.996, 15.652, 18.572, 25.009, 29.689, 30.016, 31.098, 32.74, 33.479, 37.27, 39.328, 46.303, 50.515, 94.776", \
          "13.557, 15.367, 15.824, 19.472, 22.382, 28.795, 33.457, 33.782, 34.859, 36.495, 37.232, 41.007, 43.057, 50.003, 54.199, 98.292", \
          "17.7, 19.515, 19.973, 23.617, 26.52, 32.91, 37.553, 37.877, 38.95, 40.578, 41.312, 45.071, 47.112, 54.029, 58.206, 102.12", \
          "21.145, 22.97, 23.429, 27.075, 29.974, 36.347, 40.975, 41.298, 42.367, 43.99, 44.721, 48.467, 50.501, 57.393, 61.556, 105.32", \
          "21.683, 23.51, 23.969, 27.615, 30.513, 36.884, 41.51, 41.833, 42.901, 44.524, 45.254, 48.999, 51.031, 57.92, 62.08, 105.82", \
          "28.042, 29.897, 30.36, 34.021, 36.916, 43.263, 47.864, 48.185, 49.247, 50.86, 51.586, 55.308, 57.328, 64.172, 68.306, 111.77", \
          "36.069, 37.975, 38.448, 42.144, 45.043, 51.37, 55.944, 56.263, 57.319, 58.92, 59.642, 63.336, 65.341, 72.132, 76.233, 119.35", \
          "44.674, 46.654, 47.139, 50.893, 53.807, 60.125, 64.676, 64.993, 66.042, 67.633, 68.35, 72.017, 74.007, 80.744, 84.81, 127.56", \
          "65.074, 67.287, 67.814, 71.779, 74.765, 81.111, 85.629, 85.943, 86.98, 88.552, 89.259, 92.873, 94.831, 101.45, 105.44, 147.34" \
          );
        }
      }
    }
  }

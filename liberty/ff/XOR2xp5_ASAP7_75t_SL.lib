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
      capacitance : 1.15437;
      rise_capacitance : 1.16431;
      fall_capacitance : 1.14444;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.02752;
      rise_capacitance : 1.06564;
      fall_capacitance : 0.98940;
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
        cell_rise (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "9.5926, 10.549, 10.587, 12.737, 17.054, 17.704, 24.811, 25.002, 25.27, 25.958, 27.449, 28.978, 30.163, 34.293, 54.721", \
          "10.491, 11.446, 11.484, 13.627, 17.918, 18.564, 25.623, 25.813, 26.079, 26.762, 28.243, 29.763, 30.94, 35.045, 55.371", \
          "11.465, 12.429, 12.467, 14.62, 18.91, 19.553, 26.581, 26.77, 27.034, 27.713, 29.186, 30.697, 31.867, 35.948, 56.166", \
          "13.007, 13.997, 14.036, 16.232, 20.563, 21.209, 28.229, 28.417, 28.68, 29.356, 30.821, 32.323, 33.487, 37.539, 57.607", \
          "15.279, 16.307, 16.348, 18.615, 23.041, 23.697, 30.772, 30.96, 31.224, 31.902, 33.367, 34.868, 36.029, 40.067, 59.991", \
          "15.873, 16.906, 16.947, 19.226, 23.671, 24.329, 31.42, 31.609, 31.873, 32.552, 34.019, 35.52, 36.682, 40.719, 60.622", \
          "16.905, 17.941, 17.982, 20.27, 24.733, 25.393, 32.504, 32.693, 32.957, 33.637, 35.106, 36.608, 37.865, 42.241, 63.263", \
          "17.196, 18.232, 18.273, 20.56, 25.024, 25.684, 32.797, 32.986, 33.251, 33.964, 35.6, 37.261, 38.54, 42.94, 64.036", \
          "18.458, 19.484, 19.525, 21.795, 26.241, 26.901, 35.489, 35.71, 36.017, 36.806, 38.497, 40.211, 41.528, 46.045, 67.497", \
          "18.648, 19.671, 19.711, 21.978, 26.418, 27.26, 35.913, 36.134, 36.444, 37.236, 38.936, 40.659, 41.982, 46.517, 68.027", \
          "20.98, 21.955, 21.994, 24.18, 30.86, 31.787, 41.152, 41.389, 41.72, 42.567, 44.38, 46.21, 47.611, 52.392, 74.689", \
          "24.15, 25.021, 25.056, 29.398, 36.854, 37.882, 48.164, 48.422, 48.783, 49.704, 51.669, 53.648, 55.158, 60.285, 83.775" \
          );
        }
        cell_fall (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "8.5142, 9.0179, 9.0381, 10.171, 12.444, 12.786, 16.528, 16.682, 16.901, 17.464, 18.683, 19.933, 20.902, 24.277, 40.962", \
          "9.2297, 9.7334, 9.7535, 10.885, 13.154, 13.495, 17.224, 17.327, 17.547, 18.112, 19.336, 20.59, 21.562, 24.946, 41.654", \
          "10.067, 10.575, 10.595, 11.734, 14.009, 14.35, 18.077, 18.177, 18.317, 18.885, 20.119, 21.383, 22.361, 25.764, 42.522", \
          "11.495, 12.02, 12.041, 13.211, 15.527, 15.873, 19.627, 19.728, 19.868, 20.231, 21.495, 22.786, 23.784, 27.245, 44.157", \
          "13.671, 14.243, 14.266, 15.527, 17.981, 18.344, 22.229, 22.332, 22.476, 22.846, 23.646, 25.014, 26.067, 29.691, 47.073", \
          "14.223, 14.809, 14.833, 16.124, 18.627, 18.995, 22.932, 23.036, 23.182, 23.555, 24.36, 25.584, 26.656, 30.339, 47.898", \
          "15.141, 15.755, 15.779, 17.126, 19.72, 20.1, 24.139, 24.245, 24.394, 24.774, 25.595, 26.526, 27.636, 31.435, 49.352", \
          "15.39, 16.011, 16.036, 17.398, 20.019, 20.403, 24.473, 24.579, 24.729, 25.112, 25.937, 26.777, 27.898, 31.733, 49.761", \
          "16.412, 17.066, 17.092, 18.521, 21.258, 21.657, 25.867, 25.977, 26.131, 26.524, 27.372, 28.233, 28.955, 32.954, 51.511", \
          "16.557, 17.215, 17.241, 18.681, 21.435, 21.836, 26.068, 26.178, 26.332, 26.728, 27.578, 28.443, 29.108, 33.125, 51.768", \
          "18.183, 18.892, 18.92, 20.467, 23.417, 23.845, 28.333, 28.449, 28.612, 29.028, 29.923, 30.829, 31.525, 34.968, 54.734", \
          "20.001, 20.755, 20.785, 22.435, 25.583, 26.04, 30.815, 30.939, 31.111, 31.552, 32.499, 33.457, 34.192, 36.706, 58.081" \
          );
        }
        rise_transition (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "7.3272, 9.5497, 9.6385, 14.641, 24.69, 26.202, 42.752, 43.197, 43.82, 45.422, 48.893, 52.453, 55.212, 64.824, 112.36", \
          "7.4813, 9.6838, 9.7719, 14.744, 24.761, 26.27, 42.798, 43.242, 43.865, 45.465, 48.934, 52.491, 55.249, 64.856, 112.38", \
          "7.6753, 9.851, 9.9381, 14.871, 24.846, 26.351, 42.851, 43.295, 43.917, 45.515, 48.98, 52.535, 55.29, 64.892, 112.4", \
          "8.059, 10.18, 10.265, 15.115, 25.004, 26.501, 42.944, 43.388, 44.008, 45.604, 49.062, 52.611, 55.362, 64.953, 112.43", \
          "8.8229, 10.832, 10.913, 15.596, 25.307, 26.787, 43.111, 43.552, 44.17, 45.759, 49.204, 52.741, 55.484, 65.051, 112.47", \
          "9.0614, 11.035, 11.115, 15.745, 25.4, 26.874, 43.161, 43.601, 44.218, 45.804, 49.245, 52.778, 55.518, 65.078, 112.48", \
          "9.5096, 11.417, 11.495, 16.026, 25.575, 27.038, 43.252, 43.691, 44.306, 45.888, 49.321, 52.846, 73.553, 82.631, 128.38", \
          "9.6431, 11.531, 11.609, 16.11, 25.626, 27.087, 43.279, 43.718, 44.332, 65.602, 68.817, 72.131, 74.71, 83.759, 129.41", \
          "10.253, 12.051, 12.126, 16.491, 25.862, 27.308, 68.652, 69.053, 69.614, 71.062, 74.213, 77.467, 80.002, 88.914, 134.12", \
          "10.349, 12.133, 12.206, 16.551, 25.899, 55.024, 69.514, 69.913, 70.472, 71.915, 75.057, 78.301, 80.829, 89.719, 134.86", \
          "11.588, 13.189, 13.256, 58.31, 65.844, 67.033, 80.709, 81.09, 81.625, 83.005, 86.019, 89.14, 91.579, 100.19, 144.43", \
          "13.399, 14.733, 14.791, 77.045, 83.529, 84.584, 97.072, 97.427, 97.925, 99.214, 102.04, 104.98, 107.29, 115.49, 158.42" \
          );
        }
        fall_transition (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "4.3617, 5.3737, 5.4142, 7.6923, 12.27, 12.959, 20.5, 34.712, 35.215, 36.506, 39.304, 42.175, 44.4, 52.151, 90.495", \
          "4.6173, 5.617, 5.657, 7.9147, 12.468, 13.154, 20.676, 35.952, 36.452, 37.736, 40.521, 43.378, 45.592, 53.313, 91.555", \
          "4.9453, 5.9297, 5.9692, 8.2014, 12.723, 13.407, 20.904, 21.106, 21.389, 39.334, 42.1, 44.94, 47.142, 54.823, 92.933", \
          "5.5882, 6.5445, 6.5829, 8.7673, 13.23, 13.907, 21.357, 21.558, 21.84, 42.53, 45.259, 48.064, 50.24, 57.841, 95.688", \
          "6.821, 7.7313, 7.768, 9.8694, 14.225, 14.89, 22.253, 22.452, 22.731, 23.45, 51.578, 54.312, 56.438, 63.878, 101.2", \
          "7.1917, 8.0904, 8.1267, 10.206, 14.531, 15.192, 22.53, 22.728, 23.007, 23.724, 25.28, 56.265, 58.374, 65.764, 102.92", \
          "7.8701, 8.7506, 8.7861, 10.827, 15.099, 15.755, 23.046, 23.244, 23.521, 24.235, 25.785, 59.936, 62.015, 69.311, 106.16", \
          "8.0675, 8.9434, 8.9787, 11.01, 15.267, 15.921, 23.199, 23.397, 23.674, 24.387, 25.934, 61.029, 63.099, 70.367, 107.12", \
          "8.9421, 9.8026, 9.8373, 11.829, 16.023, 16.67, 23.892, 24.088, 24.364, 25.073, 26.614, 28.198, 68.057, 75.197, 111.53", \
          "9.0747, 9.9336, 9.9681, 11.954, 16.14, 16.786, 23.999, 24.196, 24.471, 25.18, 26.719, 28.302, 29.532, 75.951, 112.22", \
          "10.698, 11.555, 11.589, 13.532, 17.623, 18.257, 25.375, 25.569, 25.842, 26.544, 28.07, 29.641, 30.862, 85.761, 121.17", \
          "12.735, 13.653, 13.689, 15.648, 19.673, 20.296, 27.314, 27.507, 27.777, 28.471, 29.983, 31.54, 32.751, 100.1, 134.26" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "9.5926, 10.549, 10.587, 12.737, 17.054, 17.704, 24.811, 25.002, 25.27, 25.958, 27.449, 28.978, 30.163, 34.293, 54.721", \
          "10.491, 11.446, 11.484, 13.627, 17.918, 18.564, 25.623, 25.813, 26.079, 26.762, 28.243, 29.763, 30.94, 35.045, 55.371", \
          "11.465, 12.429, 12.467, 14.62, 18.91, 19.553, 26.581, 26.77, 27.034, 27.713, 29.186, 30.697, 31.867, 35.948, 56.166", \
          "13.007, 13.997, 14.036, 16.232, 20.563, 21.209, 28.229, 28.417, 28.68, 29.356, 30.821, 32.323, 33.487, 37.539, 57.607", \
          "15.279, 16.307, 16.348, 18.615, 23.041, 23.697, 30.772, 30.96, 31.224, 31.902, 33.367, 34.868, 36.029, 40.067, 59.991", \
          "15.873, 16.906, 16.947, 19.226, 23.671, 24.329, 31.42, 31.609, 31.873, 32.552, 34.019, 35.52, 36.682, 40.719, 60.622", \
          "16.905, 17.941, 17.982, 20.27, 24.733, 25.393, 32.504, 32.693, 32.957, 33.637, 35.106, 36.608, 37.771, 41.809, 61.685", \
          "17.196, 18.232, 18.273, 20.56, 25.024, 25.684, 32.797, 32.986, 33.251, 33.93, 35.4, 36.903, 38.065, 42.103, 61.973", \
          "18.458, 19.484, 19.525, 21.795, 26.241, 26.901, 34.004, 34.192, 34.457, 35.136, 36.604, 38.105, 39.267, 43.302, 63.147", \
          "18.648, 19.671, 19.711, 21.978, 26.418, 27.076, 34.175, 34.363, 34.628, 35.306, 36.774, 38.275, 39.436, 43.47, 63.311", \
          "20.98, 21.955, 21.994, 24.168, 28.473, 29.116, 36.086, 36.272, 36.533, 37.203, 38.653, 40.138, 41.288, 45.289, 65.044", \
          "24.15, 25.021, 25.056, 27.021, 30.99, 31.59, 38.195, 38.373, 38.623, 39.266, 40.662, 42.097, 43.211, 47.103, 66.58" \
          );
        }
        cell_fall (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "8.5142, 9.0179, 9.0381, 10.171, 12.444, 12.786, 16.528, 16.629, 16.77, 17.132, 17.916, 18.721, 19.345, 21.518, 32.263", \
          "9.2297, 9.7334, 9.7535, 10.885, 13.154, 13.495, 17.224, 17.325, 17.465, 17.826, 18.607, 19.409, 20.03, 22.195, 32.897", \
          "10.067, 10.575, 10.595, 11.734, 14.009, 14.35, 18.077, 18.177, 18.317, 18.677, 19.457, 20.256, 20.876, 23.033, 33.693", \
          "11.495, 12.02, 12.041, 13.211, 15.527, 15.873, 19.627, 19.728, 19.868, 20.229, 21.011, 21.811, 22.431, 24.585, 35.197", \
          "13.671, 14.243, 14.266, 15.527, 17.981, 18.344, 22.229, 22.332, 22.476, 22.846, 23.644, 24.459, 25.088, 27.269, 37.891", \
          "14.223, 14.809, 14.833, 16.124, 18.627, 18.995, 22.932, 23.036, 23.182, 23.555, 24.36, 25.182, 25.816, 28.01, 38.657", \
          "15.141, 15.755, 15.779, 17.126, 19.72, 20.1, 24.139, 24.245, 24.394, 24.774, 25.595, 26.43, 27.075, 29.298, 40.01", \
          "15.39, 16.011, 16.036, 17.398, 20.019, 20.403, 24.473, 24.579, 24.729, 25.112, 25.937, 26.777, 27.424, 29.658, 40.393", \
          "16.412, 17.066, 17.092, 18.521, 21.258, 21.657, 25.867, 25.977, 26.131, 26.524, 27.372, 28.233, 28.896, 31.175, 42.032", \
          "16.557, 17.215, 17.241, 18.681, 21.435, 21.836, 26.068, 26.178, 26.332, 26.728, 27.578, 28.443, 29.108, 31.395, 42.272", \
          "18.183, 18.892, 18.92, 20.467, 23.417, 23.845, 28.333, 28.449, 28.612, 29.028, 29.923, 30.829, 31.525, 33.909, 45.076", \
          "20.001, 20.755, 20.785, 22.435, 25.583, 26.04, 30.815, 30.939, 31.111, 31.552, 32.499, 33.457, 34.192, 36.699, 48.289" \
          );
        }
        rise_transition (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "7.3272, 9.5497, 9.6385, 14.641, 24.69, 26.202, 42.752, 43.197, 43.82, 45.422, 48.893, 52.453, 55.212, 64.824, 112.36", \
          "7.4813, 9.6838, 9.7719, 14.744, 24.761, 26.27, 42.798, 43.242, 43.865, 45.465, 48.934, 52.491, 55.249, 64.856, 112.38", \
          "7.6753, 9.851, 9.9381, 14.871, 24.846, 26.351, 42.851, 43.295, 43.917, 45.515, 48.98, 52.535, 55.29, 64.892, 112.4", \
          "8.059, 10.18, 10.265, 15.115, 25.004, 26.501, 42.944, 43.388, 44.008, 45.604, 49.062, 52.611, 55.362, 64.953, 112.43", \
          "8.8229, 10.832, 10.913, 15.596, 25.307, 26.787, 43.111, 43.552, 44.17, 45.759, 49.204, 52.741, 55.484, 65.051, 112.47", \
          "9.0614, 11.035, 11.115, 15.745, 25.4, 26.874, 43.161, 43.601, 44.218, 45.804, 49.245, 52.778, 55.518, 65.078, 112.48", \
          "9.5096, 11.417, 11.495, 16.026, 25.575, 27.038, 43.252, 43.691, 44.306, 45.888, 49.321, 52.846, 55.581, 65.126, 112.5", \
          "9.6431, 11.531, 11.609, 16.11, 25.626, 27.087, 43.279, 43.718, 44.332, 45.913, 49.343, 52.866, 55.6, 65.14, 112.5", \
          "10.253, 12.051, 12.126, 16.491, 25.862, 27.308, 43.401, 43.837, 44.449, 46.025, 49.443, 52.956, 55.682, 65.202, 112.51", \
          "10.349, 12.133, 12.206, 16.551, 25.899, 27.343, 43.419, 43.856, 44.468, 46.042, 49.458, 52.969, 55.695, 65.211, 112.52", \
          "11.588, 13.189, 13.256, 17.325, 26.376, 27.79, 43.662, 44.095, 44.702, 46.263, 49.656, 53.145, 55.856, 65.329, 112.53", \
          "13.399, 14.733, 14.791, 18.455, 27.072, 28.443, 44.012, 44.44, 45.039, 46.583, 49.939, 53.397, 56.085, 65.494, 112.53" \
          );
        }
        fall_transition (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "4.3617, 5.3737, 5.4142, 7.6923, 12.27, 12.959, 20.5, 20.703, 20.987, 21.717, 23.298, 24.921, 26.178, 30.559, 52.222", \
          "4.6173, 5.617, 5.657, 7.9147, 12.468, 13.154, 20.676, 20.879, 21.162, 21.891, 23.47, 25.09, 26.346, 30.722, 52.373", \
          "4.9453, 5.9297, 5.9692, 8.2014, 12.723, 13.407, 20.904, 21.106, 21.389, 22.116, 23.692, 25.31, 26.563, 30.934, 52.569", \
          "5.5882, 6.5445, 6.5829, 8.7673, 13.23, 13.907, 21.357, 21.558, 21.84, 22.564, 24.134, 25.746, 26.996, 31.355, 52.96", \
          "6.821, 7.7313, 7.768, 9.8694, 14.225, 14.89, 22.253, 22.452, 22.731, 23.45, 25.009, 26.61, 27.853, 32.191, 53.737", \
          "7.1917, 8.0904, 8.1267, 10.206, 14.531, 15.192, 22.53, 22.728, 23.007, 23.724, 25.28, 26.878, 28.118, 32.45, 53.979", \
          "7.8701, 8.7506, 8.7861, 10.827, 15.099, 15.755, 23.046, 23.244, 23.521, 24.235, 25.785, 27.378, 28.614, 32.934, 54.432", \
          "8.0675, 8.9434, 8.9787, 11.01, 15.267, 15.921, 23.199, 23.397, 23.674, 24.387, 25.934, 27.526, 28.761, 33.078, 54.567", \
          "8.9421, 9.8026, 9.8373, 11.829, 16.023, 16.67, 23.892, 24.088, 24.364, 25.073, 26.614, 28.198, 29.428, 33.73, 55.18", \
          "9.0747, 9.9336, 9.9681, 11.954, 16.14, 16.786, 23.999, 24.196, 24.471, 25.18, 26.719, 28.302, 29.532, 33.832, 55.275", \
          "10.698, 11.555, 11.589, 13.532, 17.623, 18.257, 25.375, 25.569, 25.842, 26.544, 28.07, 29.641, 30.862, 35.136, 56.508", \
          "12.735, 13.653, 13.689, 15.648, 19.673, 20.296, 27.314, 27.507, 27.777, 28.471, 29.983, 31.54, 32.751, 36.995, 58.281" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "4.977, 5.9299, 5.9679, 8.1072, 12.394, 13.039, 20.088, 20.277, 20.542, 21.224, 22.701, 24.217, 25.391, 29.481, 49.703", \
          "5.7793, 6.7586, 6.7975, 8.9768, 13.308, 13.957, 21.036, 21.226, 21.492, 22.176, 23.657, 25.176, 26.352, 30.45, 50.69", \
          "6.7011, 7.728, 7.7686, 10.021, 14.434, 15.091, 22.229, 22.42, 22.688, 23.375, 24.863, 26.389, 27.57, 31.68, 51.955", \
          "8.2786, 9.4161, 9.4606, 11.893, 16.518, 17.197, 24.498, 24.692, 24.963, 25.661, 27.169, 28.713, 29.907, 34.055, 54.43", \
          "10.869, 12.221, 12.273, 15.081, 20.197, 20.931, 28.653, 28.855, 29.138, 29.863, 31.427, 33.022, 34.253, 38.509, 59.184", \
          "11.594, 13.006, 13.06, 15.979, 21.249, 22.001, 29.867, 30.072, 30.358, 31.094, 32.678, 34.292, 35.535, 39.832, 60.62", \
          "12.892, 14.409, 14.467, 17.581, 23.134, 23.92, 32.06, 32.271, 32.566, 33.32, 34.944, 36.595, 37.865, 42.241, 63.263", \
          "13.266, 14.812, 14.872, 18.041, 23.676, 24.471, 32.694, 32.906, 33.203, 33.964, 35.6, 37.261, 38.54, 42.94, 64.036", \
          "14.923, 16.593, 16.657, 20.063, 26.055, 26.894, 35.489, 35.71, 36.017, 36.806, 38.497, 40.211, 41.528, 46.045, 67.497", \
          "15.175, 16.864, 16.929, 20.369, 26.414, 27.26, 35.913, 36.134, 36.444, 37.236, 38.936, 40.659, 41.982, 46.517, 68.027", \
          "18.356, 20.257, 20.331, 24.18, 30.86, 31.787, 41.152, 41.389, 41.72, 42.567, 44.38, 46.21, 47.611, 52.392, 74.689", \
          "22.807, 24.971, 25.054, 29.398, 36.854, 37.882, 48.164, 48.422, 48.783, 49.704, 51.669, 53.648, 55.158, 60.285, 83.775" \
          );
        }
        cell_fall (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "4.0535, 4.8406, 4.872, 6.6385, 10.177, 10.709, 16.526, 16.682, 16.901, 17.464, 18.683, 19.933, 20.902, 24.277, 40.962", \
          "4.5111, 5.332, 5.3646, 7.1822, 10.776, 11.314, 17.17, 17.327, 17.547, 18.112, 19.336, 20.59, 21.562, 24.946, 41.654", \
          "4.9022, 5.7866, 5.8214, 7.7388, 11.446, 11.995, 17.935, 18.093, 18.315, 18.885, 20.119, 21.383, 22.361, 25.764, 42.522", \
          "5.2783, 6.3027, 6.3425, 8.4967, 12.498, 13.079, 19.254, 19.417, 19.645, 20.231, 21.495, 22.786, 23.784, 27.245, 44.157", \
          "5.2693, 6.5363, 6.5853, 9.1903, 13.829, 14.483, 21.253, 21.428, 21.673, 22.299, 23.646, 25.014, 26.067, 29.691, 47.073", \
          "5.1628, 6.4933, 6.5447, 9.2734, 14.101, 14.779, 21.744, 21.923, 22.173, 22.813, 24.189, 25.584, 26.656, 30.339, 47.898", \
          "4.8897, 6.3266, 6.3821, 9.3222, 14.484, 15.204, 22.532, 22.719, 22.98, 23.647, 25.078, 26.526, 27.636, 31.435, 49.352", \
          "4.7944, 6.2603, 6.3169, 9.3152, 14.571, 15.304, 22.737, 22.927, 23.191, 23.866, 25.313, 26.777, 27.898, 31.733, 49.761", \
          "4.3021, 5.8881, 5.9493, 9.1899, 14.846, 15.631, 23.533, 23.733, 24.011, 24.723, 26.245, 27.781, 28.955, 32.954, 51.511", \
          "4.2185, 5.8217, 5.8836, 9.159, 14.874, 15.666, 23.638, 23.84, 24.12, 24.838, 26.372, 27.918, 29.1, 33.125, 51.768", \
          "3.0286, 4.8279, 4.8974, 8.5689, 14.956, 15.838, 24.655, 24.876, 25.184, 25.97, 27.647, 29.332, 30.617, 34.968, 54.734", \
          "1.0972, 3.1277, 3.2059, 7.3341, 14.493, 15.48, 25.316, 25.562, 25.904, 26.777, 28.636, 30.501, 31.92, 36.706, 58.081" \
          );
        }
        rise_transition (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "7.1138, 9.3258, 9.4142, 14.39, 24.384, 25.888, 42.352, 42.794, 43.414, 45.008, 48.462, 52.004, 54.749, 64.316, 111.63", \
          "8.7127, 10.898, 10.986, 15.909, 25.818, 27.311, 43.678, 44.119, 44.735, 46.322, 49.76, 53.288, 56.023, 65.556, 112.77", \
          "10.789, 12.94, 13.026, 17.881, 27.679, 29.159, 45.4, 45.838, 46.451, 48.028, 51.446, 54.955, 57.677, 67.167, 114.24", \
          "14.942, 17.024, 17.108, 21.825, 31.403, 32.854, 48.845, 49.277, 49.883, 51.44, 54.819, 58.291, 60.984, 70.389, 117.18", \
          "23.247, 25.193, 25.271, 29.714, 38.849, 40.244, 55.735, 56.156, 56.746, 58.265, 61.565, 64.961, 67.599, 76.832, 123.08", \
          "25.843, 27.745, 27.822, 32.179, 41.177, 42.553, 57.888, 58.305, 58.891, 60.398, 63.673, 67.045, 69.666, 78.846, 124.92", \
          "30.722, 32.544, 32.617, 36.814, 45.551, 46.895, 61.935, 62.346, 62.923, 64.407, 67.636, 70.964, 73.553, 82.631, 128.38", \
          "32.176, 33.973, 34.046, 38.194, 46.855, 48.188, 63.141, 63.55, 64.124, 65.602, 68.817, 72.131, 74.71, 83.759, 129.41", \
          "38.82, 40.508, 40.576, 44.505, 52.812, 54.1, 68.652, 69.053, 69.614, 71.062, 74.213, 77.467, 80.002, 88.914, 134.12", \
          "39.859, 41.529, 41.596, 45.491, 53.743, 55.024, 69.514, 69.913, 70.472, 71.915, 75.057, 78.301, 80.829, 89.719, 134.86", \
          "53.355, 54.802, 54.861, 58.31, 65.844, 67.033, 80.709, 81.09, 81.625, 83.005, 86.019, 89.14, 91.579, 100.19, 144.43", \
          "73.081, 74.202, 74.248, 77.045, 83.529, 84.584, 97.072, 97.427, 97.925, 99.214, 102.04, 104.98, 107.29, 115.49, 158.42" \
          );
        }
        fall_transition (delay_template_12x15) {
          index_1 ("2.3, 10, 20, 40, 80, 92.5, 116, 123, 155, 160, 225, 320");
          index_2 ("0.19664, 0.447, 0.457, 1.02, 2.15, 2.32, 4.18, 4.23, 4.3, 4.48, 4.87, 5.27, 5.58, 6.66, 12");
          values ( \
          "5.801, 7.5933, 7.6649, 11.697, 19.795, 21.014, 34.354, 34.712, 35.215, 36.506, 39.304, 42.175, 44.4, 52.151, 90.495", \
          "7.2843, 9.054, 9.1247, 13.111, 21.134, 22.343, 35.595, 35.952, 36.452, 37.736, 40.521, 43.378, 45.592, 53.313, 91.555", \
          "9.2108, 10.951, 11.02, 14.947, 22.873, 24.069, 37.208, 37.562, 38.058, 39.334, 42.1, 44.94, 47.142, 54.823, 92.933", \
          "13.064, 14.745, 14.812, 18.62, 26.35, 27.521, 40.434, 40.783, 41.272, 42.53, 45.259, 48.064, 50.24, 57.841, 95.688", \
          "20.769, 22.333, 22.395, 25.965, 33.305, 34.426, 46.884, 47.223, 47.698, 48.921, 51.578, 54.312, 56.438, 63.878, 101.2", \
          "23.177, 24.704, 24.765, 28.261, 35.479, 36.583, 48.9, 49.236, 49.707, 50.918, 53.552, 56.265, 58.374, 65.764, 102.92", \
          "27.704, 29.161, 29.22, 32.576, 39.565, 40.64, 52.69, 53.02, 53.482, 54.673, 57.264, 59.936, 62.015, 69.311, 106.16", \
          "29.053, 30.489, 30.547, 33.861, 40.782, 41.848, 53.819, 54.147, 54.607, 55.792, 58.37, 61.029, 63.099, 70.367, 107.12", \
          "35.217, 36.56, 36.614, 39.738, 46.346, 47.372, 58.98, 59.3, 59.748, 60.905, 63.425, 66.028, 68.057, 75.197, 111.53", \
          "36.181, 37.508, 37.562, 40.656, 47.216, 48.235, 59.786, 60.105, 60.552, 61.704, 64.215, 66.809, 68.832, 75.951, 112.22", \
          "48.702, 49.838, 49.884, 52.592, 58.518, 59.455, 70.269, 70.571, 70.995, 72.09, 74.482, 76.963, 78.902, 85.761, 121.17", \
          "67.003, 67.859, 67.894, 70.037, 75.036, 75.853, 85.589, 85.868, 86.258, 87.269, 89.488, 91.803, 93.621, 100.1, 134.26" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "9.755, 10.687, 11.078, 12.821, 14.833, 17.664, 19.676, 20.272, 20.384, 21.614, 22.173, 23.254, 24.894, 28.659, 32.687, 53.766", \
          "10.464, 11.394, 11.784, 13.52, 15.521, 18.336, 20.335, 20.928, 21.039, 22.261, 22.816, 23.89, 25.52, 29.263, 33.267, 54.252", \
          "11.182, 12.121, 12.514, 14.258, 16.262, 19.073, 21.067, 21.657, 21.768, 22.985, 23.538, 24.608, 26.23, 29.954, 33.939, 54.83", \
          "12.19, 13.156, 13.559, 15.339, 17.371, 20.205, 22.206, 22.797, 22.908, 24.126, 24.679, 25.748, 27.368, 31.081, 35.048, 55.825", \
          "12.888, 13.879, 14.291, 16.108, 18.174, 21.042, 23.061, 23.656, 23.768, 24.994, 25.55, 26.623, 28.248, 31.968, 35.935, 56.666", \
          "13.345, 14.35, 14.768, 16.61, 18.7, 21.597, 23.631, 24.231, 24.343, 25.576, 26.136, 27.215, 28.847, 32.579, 36.554, 58.788", \
          "13.471, 14.48, 14.899, 16.747, 18.844, 21.748, 23.787, 24.388, 24.5, 25.736, 26.296, 27.377, 29.013, 32.749, 37.155, 59.481", \
          "14.073, 15.086, 15.508, 17.37, 19.485, 22.431, 25.119, 25.893, 26.037, 27.605, 28.306, 29.647, 31.644, 36.099, 40.717, 63.689", \
          "14.398, 15.401, 15.819, 17.666, 19.779, 24.124, 26.989, 27.811, 27.964, 29.624, 30.366, 31.78, 33.88, 38.54, 43.338, 66.889", \
          "14.745, 15.713, 16.117, 17.912, 21.668, 26.424, 29.541, 30.432, 30.597, 32.392, 33.192, 34.714, 36.967, 41.936, 47.013, 71.502", \
          "15.175, 16.026, 16.385, 20.703, 25.09, 30.578, 34.146, 35.163, 35.352, 37.394, 38.302, 40.025, 42.568, 48.137, 53.772, 80.288" \
          );
        }
        cell_fall (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "8.4246, 8.9255, 9.1355, 10.072, 11.152, 12.672, 13.752, 14.072, 14.132, 14.792, 15.092, 15.672, 17.054, 20.232, 23.63, 41.4", \
          "9.5317, 10.032, 10.242, 11.176, 12.253, 13.766, 14.841, 15.159, 15.219, 15.876, 16.356, 17.282, 18.685, 21.896, 25.319, 43.153", \
          "10.837, 11.343, 11.554, 12.495, 13.576, 15.092, 16.166, 16.483, 16.545, 17.643, 18.139, 19.096, 20.538, 23.822, 27.305, 45.303", \
          "13.112, 13.638, 13.858, 14.829, 15.938, 17.48, 18.573, 19.161, 19.271, 20.468, 21.007, 22.039, 23.587, 27.073, 30.725, 49.225", \
          "15.155, 15.707, 15.937, 16.95, 18.098, 19.684, 20.794, 21.344, 21.464, 22.767, 23.351, 24.468, 26.134, 29.854, 33.713, 52.876", \
          "16.817, 17.394, 17.634, 18.685, 19.871, 21.502, 22.638, 22.979, 23.107, 24.498, 25.121, 26.31, 28.08, 32.011, 36.063, 55.887", \
          "17.341, 17.926, 18.168, 19.232, 20.431, 22.076, 23.221, 23.557, 23.62, 25.021, 25.657, 26.868, 28.671, 32.671, 36.786, 56.836", \
          "20.386, 21.012, 21.271, 22.405, 23.677, 25.411, 26.611, 26.962, 27.028, 27.881, 28.584, 29.924, 31.913, 36.309, 40.802, 62.276", \
          "22.612, 23.262, 23.532, 24.71, 26.029, 27.824, 29.062, 29.423, 29.491, 30.229, 30.562, 31.987, 34.103, 38.773, 43.537, 66.108", \
          "25.782, 26.458, 26.738, 27.964, 29.336, 31.2, 32.483, 32.858, 32.928, 33.692, 34.036, 34.74, 37.016, 42.04, 47.16, 71.272", \
          "31.956, 32.651, 32.939, 34.202, 35.62, 37.55, 38.88, 39.268, 39.34, 40.132, 40.488, 41.172, 42.206, 47.786, 53.481, 80.273" \
          );
        }
        rise_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "8.2433, 10.462, 11.392, 15.542, 20.332, 27.076, 31.869, 33.29, 33.556, 36.485, 37.817, 40.392, 44.298, 53.266, 62.856, 113.03", \
          "8.3803, 10.583, 11.509, 15.639, 20.414, 27.143, 31.928, 33.347, 33.613, 36.539, 37.869, 40.441, 44.344, 53.305, 62.89, 113.05", \
          "8.5327, 10.713, 11.631, 15.735, 20.489, 27.2, 31.977, 33.393, 33.659, 36.581, 37.91, 40.479, 44.378, 53.333, 62.913, 113.06", \
          "8.8186, 10.95, 11.85, 15.893, 20.602, 27.272, 32.029, 33.441, 33.706, 36.62, 37.945, 40.509, 44.401, 53.344, 62.916, 113.05", \
          "9.1102, 11.186, 12.067, 16.043, 20.699, 27.321, 32.055, 33.461, 33.725, 36.629, 37.95, 40.507, 44.39, 53.319, 62.882, 113.01", \
          "9.3748, 11.4, 12.263, 16.174, 20.78, 27.355, 32.067, 33.467, 33.73, 36.624, 37.941, 40.491, 44.365, 53.279, 62.832, 121.29", \
          "9.4632, 11.471, 12.328, 16.218, 20.806, 27.365, 32.069, 33.467, 33.73, 36.62, 37.936, 40.483, 44.355, 53.263, 73.197, 122.2", \
          "10.023, 11.921, 12.738, 16.49, 20.967, 45.903, 50.289, 51.597, 51.842, 54.552, 55.787, 58.184, 61.837, 70.289, 79.408, 127.93", \
          "10.477, 12.285, 13.071, 16.708, 45.591, 51.513, 55.797, 57.077, 57.317, 59.972, 61.184, 63.536, 67.127, 75.452, 84.457, 132.6", \
          "11.178, 12.847, 13.583, 17.044, 54.519, 60.185, 64.31, 65.547, 65.779, 68.348, 69.524, 71.808, 75.301, 83.43, 92.259, 139.81", \
          "12.675, 14.046, 14.676, 70.15, 73.599, 78.717, 82.505, 83.648, 83.864, 86.251, 87.348, 89.486, 92.773, 100.48, 108.93, 155.21" \
          );
        }
        fall_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "4.4544, 5.4667, 5.8915, 7.7862, 9.9742, 13.056, 15.246, 15.895, 16.017, 17.356, 17.965, 19.142, 35.706, 43.014, 50.828, 91.711", \
          "4.7072, 5.7044, 6.1236, 7.9975, 10.168, 13.231, 15.412, 16.059, 16.18, 30.786, 31.869, 33.964, 37.142, 44.437, 52.239, 93.056", \
          "5.0324, 6.0105, 6.4226, 8.2703, 10.418, 13.458, 15.626, 16.27, 30.285, 32.663, 33.744, 35.834, 39.006, 46.285, 54.069, 94.803", \
          "5.6722, 6.6141, 7.0127, 8.8097, 10.913, 13.908, 32.685, 33.833, 34.048, 36.416, 37.492, 39.573, 42.73, 49.978, 57.729, 98.296", \
          "6.3256, 7.2326, 7.6181, 9.3648, 11.424, 14.373, 16.493, 37.761, 37.975, 40.333, 41.404, 43.476, 46.619, 53.835, 61.551, 101.94", \
          "6.9093, 7.7869, 8.1611, 9.8645, 11.885, 14.794, 16.892, 41.346, 41.56, 43.908, 44.975, 47.039, 50.17, 57.356, 65.042, 105.28", \
          "7.1019, 7.9703, 8.3409, 10.03, 12.038, 14.934, 17.025, 17.648, 17.765, 45.105, 46.171, 48.232, 51.359, 58.536, 66.211, 106.39", \
          "8.2906, 9.1064, 9.456, 11.063, 12.995, 15.811, 17.857, 18.469, 18.584, 52.689, 53.747, 55.791, 58.893, 66.01, 73.621, 113.47", \
          "9.2139, 9.9949, 10.33, 11.878, 13.754, 16.509, 18.522, 19.125, 19.238, 20.491, 21.064, 61.924, 65.006, 72.077, 79.637, 119.22", \
          "10.565, 11.307, 11.624, 13.095, 14.894, 17.562, 19.527, 20.118, 20.229, 21.458, 22.02, 71.381, 74.434, 81.437, 88.92, 128.1", \
          "13.145, 13.86, 14.158, 15.52, 17.193, 19.71, 21.587, 22.154, 22.261, 23.445, 23.989, 25.048, 94.508, 101.38, 108.71, 147.05" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "9.755, 10.687, 11.078, 12.821, 14.833, 17.664, 19.676, 20.272, 20.384, 21.614, 22.173, 23.254, 24.894, 28.659, 32.687, 53.766", \
          "10.464, 11.394, 11.784, 13.52, 15.521, 18.336, 20.335, 20.928, 21.039, 22.261, 22.816, 23.89, 25.52, 29.263, 33.267, 54.252", \
          "11.182, 12.121, 12.514, 14.258, 16.262, 19.073, 21.067, 21.657, 21.768, 22.985, 23.538, 24.608, 26.23, 29.954, 33.939, 54.83", \
          "12.19, 13.156, 13.559, 15.339, 17.371, 20.205, 22.206, 22.797, 22.908, 24.126, 24.679, 25.748, 27.368, 31.081, 35.048, 55.825", \
          "12.888, 13.879, 14.291, 16.108, 18.174, 21.042, 23.061, 23.656, 23.768, 24.994, 25.55, 26.623, 28.248, 31.968, 35.935, 56.666", \
          "13.345, 14.35, 14.768, 16.61, 18.7, 21.597, 23.631, 24.231, 24.343, 25.576, 26.136, 27.215, 28.847, 32.579, 36.554, 57.28", \
          "13.471, 14.48, 14.899, 16.747, 18.844, 21.748, 23.787, 24.388, 24.5, 25.736, 26.296, 27.377, 29.013, 32.749, 36.727, 57.457", \
          "14.073, 15.086, 15.508, 17.37, 19.485, 22.415, 24.472, 25.079, 25.192, 26.438, 27.003, 28.093, 29.74, 33.501, 37.501, 58.286", \
          "14.398, 15.401, 15.819, 17.666, 19.771, 22.696, 24.752, 25.359, 25.473, 26.72, 27.286, 28.377, 30.027, 33.798, 37.808, 58.646", \
          "14.745, 15.713, 16.117, 17.912, 19.97, 22.846, 24.878, 25.479, 25.591, 26.828, 27.39, 28.474, 30.116, 33.875, 37.884, 58.775", \
          "15.175, 16.026, 16.385, 17.993, 19.866, 22.53, 24.44, 25.009, 25.115, 26.291, 26.827, 27.864, 29.444, 33.091, 37.016, 57.815" \
          );
        }
        cell_fall (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "8.4246, 8.9255, 9.1355, 10.072, 11.152, 12.672, 13.752, 14.072, 14.132, 14.792, 15.092, 15.672, 16.553, 18.573, 20.734, 32.038", \
          "9.5317, 10.032, 10.242, 11.176, 12.253, 13.766, 14.841, 15.159, 15.219, 15.875, 16.173, 16.75, 17.625, 19.633, 21.779, 33.012", \
          "10.837, 11.343, 11.554, 12.495, 13.576, 15.092, 16.166, 16.483, 16.543, 17.198, 17.496, 18.071, 18.942, 20.941, 23.076, 34.234", \
          "13.112, 13.638, 13.858, 14.829, 15.938, 17.48, 18.566, 18.887, 18.947, 19.607, 19.906, 20.484, 21.358, 23.357, 25.485, 36.551", \
          "15.155, 15.707, 15.937, 16.95, 18.098, 19.684, 20.794, 21.121, 21.182, 21.854, 22.157, 22.743, 23.628, 25.643, 27.78, 38.808", \
          "16.817, 17.394, 17.634, 18.685, 19.871, 21.502, 22.638, 22.971, 23.034, 23.718, 24.027, 24.623, 25.52, 27.559, 29.711, 40.74", \
          "17.341, 17.926, 18.168, 19.232, 20.431, 22.076, 23.221, 23.557, 23.62, 24.309, 24.62, 25.219, 26.122, 28.169, 30.328, 41.363", \
          "20.386, 21.012, 21.271, 22.405, 23.677, 25.411, 26.611, 26.962, 27.028, 27.745, 28.068, 28.69, 29.624, 31.731, 33.938, 45.052", \
          "22.612, 23.262, 23.532, 24.71, 26.029, 27.824, 29.062, 29.423, 29.491, 30.229, 30.562, 31.2, 32.158, 34.312, 36.56, 47.765", \
          "25.782, 26.458, 26.738, 27.964, 29.336, 31.2, 32.483, 32.858, 32.928, 33.692, 34.036, 34.695, 35.683, 37.899, 40.202, 51.554", \
          "31.956, 32.651, 32.939, 34.202, 35.62, 37.55, 38.88, 39.268, 39.34, 40.132, 40.488, 41.172, 42.194, 44.485, 46.859, 58.43" \
          );
        }
        rise_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "8.2433, 10.462, 11.392, 15.542, 20.332, 27.076, 31.869, 33.29, 33.556, 36.485, 37.817, 40.392, 44.298, 53.266, 62.856, 113.03", \
          "8.3803, 10.583, 11.509, 15.639, 20.414, 27.143, 31.928, 33.347, 33.613, 36.539, 37.869, 40.441, 44.344, 53.305, 62.89, 113.05", \
          "8.5327, 10.713, 11.631, 15.735, 20.489, 27.2, 31.977, 33.393, 33.659, 36.581, 37.91, 40.479, 44.378, 53.333, 62.913, 113.06", \
          "8.8186, 10.95, 11.85, 15.893, 20.602, 27.272, 32.029, 33.441, 33.706, 36.62, 37.945, 40.509, 44.401, 53.344, 62.916, 113.05", \
          "9.1102, 11.186, 12.067, 16.043, 20.699, 27.321, 32.055, 33.461, 33.725, 36.629, 37.95, 40.507, 44.39, 53.319, 62.882, 113.01", \
          "9.3748, 11.4, 12.263, 16.174, 20.78, 27.355, 32.067, 33.467, 33.73, 36.624, 37.941, 40.491, 44.365, 53.279, 62.832, 112.94", \
          "9.4632, 11.471, 12.328, 16.218, 20.806, 27.365, 32.069, 33.467, 33.73, 36.62, 37.936, 40.483, 44.355, 53.263, 62.812, 112.91", \
          "10.023, 11.921, 12.738, 16.49, 20.967, 27.421, 32.073, 33.458, 33.718, 36.585, 37.892, 40.422, 44.272, 53.143, 62.665, 112.72", \
          "10.477, 12.285, 13.071, 16.708, 21.093, 27.46, 32.068, 33.442, 33.7, 36.547, 37.845, 40.361, 44.192, 53.031, 62.529, 112.54", \
          "11.178, 12.847, 13.583, 17.044, 21.285, 27.515, 32.053, 33.41, 33.665, 36.48, 37.766, 40.258, 44.058, 52.843, 62.301, 112.23", \
          "12.675, 14.046, 14.676, 17.757, 21.691, 27.623, 32.01, 33.329, 33.577, 36.322, 37.578, 40.02, 43.752, 52.415, 61.779, 111.49" \
          );
        }
        fall_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "4.4544, 5.4667, 5.8915, 7.7862, 9.9742, 13.056, 15.246, 15.895, 16.017, 17.356, 17.965, 19.142, 20.927, 25.027, 29.412, 52.355", \
          "4.7072, 5.7044, 6.1236, 7.9975, 10.168, 13.231, 15.412, 16.059, 16.18, 17.514, 18.121, 19.294, 21.075, 25.166, 29.544, 52.467", \
          "5.0324, 6.0105, 6.4226, 8.2703, 10.418, 13.458, 15.626, 16.27, 16.391, 17.719, 18.323, 19.492, 21.267, 25.347, 29.715, 52.613", \
          "5.6722, 6.6141, 7.0127, 8.8097, 10.913, 13.908, 16.052, 16.689, 16.809, 18.126, 18.725, 19.885, 21.648, 25.706, 30.056, 52.904", \
          "6.3256, 7.2326, 7.6181, 9.3648, 11.424, 14.373, 16.493, 17.124, 17.242, 18.547, 19.141, 20.293, 22.044, 26.079, 30.411, 53.207", \
          "6.9093, 7.7869, 8.1611, 9.8645, 11.885, 14.794, 16.892, 17.517, 17.634, 18.929, 19.518, 20.662, 22.402, 26.417, 30.732, 53.483", \
          "7.1019, 7.9703, 8.3409, 10.03, 12.038, 14.934, 17.025, 17.648, 17.765, 19.056, 19.644, 20.785, 22.521, 26.53, 30.84, 53.575", \
          "8.2906, 9.1064, 9.456, 11.063, 12.995, 15.811, 17.857, 18.469, 18.584, 19.854, 20.433, 21.557, 23.272, 27.239, 31.516, 54.156", \
          "9.2139, 9.9949, 10.33, 11.878, 13.754, 16.509, 18.522, 19.125, 19.238, 20.491, 21.064, 22.176, 23.873, 27.809, 32.059, 54.626", \
          "10.565, 11.307, 11.624, 13.095, 14.894, 17.562, 19.527, 20.118, 20.229, 21.458, 22.02, 23.114, 24.787, 28.675, 32.887, 55.344", \
          "13.145, 13.86, 14.158, 15.52, 17.193, 19.71, 21.587, 22.154, 22.261, 23.445, 23.989, 25.048, 26.674, 30.474, 34.611, 56.854" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "4.6128, 5.5736, 5.976, 7.7663, 9.8284, 12.727, 14.785, 15.395, 15.509, 16.766, 17.337, 18.442, 20.117, 23.963, 28.074, 49.576", \
          "5.313, 6.318, 6.7355, 8.5772, 10.678, 13.612, 15.688, 16.302, 16.417, 17.682, 18.257, 19.367, 21.05, 24.91, 29.032, 50.562", \
          "6.036, 7.1187, 7.5631, 9.4978, 11.671, 14.672, 16.781, 17.404, 17.52, 18.801, 19.382, 20.503, 22.201, 26.088, 30.231, 51.816", \
          "7.0991, 8.3533, 8.8594, 11.015, 13.369, 16.546, 18.745, 19.39, 19.511, 20.834, 21.432, 22.585, 24.325, 28.288, 32.492, 54.24", \
          "7.9023, 9.3274, 9.8968, 12.289, 14.847, 18.233, 20.544, 21.219, 21.345, 22.722, 23.343, 24.536, 26.331, 30.396, 34.683, 56.664", \
          "8.4828, 10.05, 10.672, 13.269, 16.011, 19.594, 22.014, 22.717, 22.848, 24.279, 24.923, 26.157, 28.008, 32.179, 36.554, 58.788", \
          "8.6552, 10.266, 10.906, 13.568, 16.371, 20.019, 22.476, 23.189, 23.321, 24.771, 25.422, 26.671, 28.541, 32.749, 37.155, 59.481", \
          "9.5838, 11.448, 12.185, 15.226, 18.385, 22.431, 25.119, 25.893, 26.037, 27.605, 28.306, 29.647, 31.644, 36.099, 40.717, 63.689", \
          "10.206, 12.249, 13.053, 16.363, 19.779, 24.124, 26.989, 27.811, 27.964, 29.624, 30.366, 31.78, 33.88, 38.54, 43.338, 66.889", \
          "11.044, 13.329, 14.226, 17.9, 21.668, 26.424, 29.541, 30.432, 30.597, 32.392, 33.192, 34.714, 36.967, 41.936, 47.013, 71.502", \
          "12.589, 15.318, 16.382, 20.703, 25.09, 30.578, 34.146, 35.163, 35.352, 37.394, 38.302, 40.025, 42.568, 48.137, 53.772, 80.288" \
          );
        }
        cell_fall (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "4.2136, 5.0142, 5.3488, 6.835, 8.5435, 10.942, 12.645, 13.149, 13.243, 14.283, 14.755, 15.668, 17.054, 20.232, 23.63, 41.4", \
          "5.3314, 6.2263, 6.5935, 8.1917, 9.9865, 12.465, 14.208, 14.722, 14.818, 15.876, 16.356, 17.282, 18.685, 21.896, 25.319, 43.153", \
          "6.2546, 7.2899, 7.7084, 9.4941, 11.447, 14.084, 15.91, 16.445, 16.545, 17.643, 18.139, 19.096, 20.538, 23.822, 27.305, 45.303", \
          "7.3872, 8.6547, 9.1617, 11.292, 13.563, 16.55, 18.573, 19.161, 19.271, 20.468, 21.007, 22.039, 23.587, 27.073, 30.725, 49.225", \
          "8.1737, 9.6207, 10.198, 12.61, 15.161, 18.479, 20.702, 21.344, 21.464, 22.767, 23.351, 24.468, 26.134, 29.854, 33.713, 52.876", \
          "8.7448, 10.322, 10.95, 13.569, 16.33, 19.905, 22.291, 22.979, 23.107, 24.498, 25.121, 26.31, 28.08, 32.011, 36.063, 55.887", \
          "8.9181, 10.534, 11.177, 13.857, 16.68, 20.334, 22.77, 23.471, 23.602, 25.021, 25.657, 26.868, 28.671, 32.671, 36.786, 56.836", \
          "9.8993, 11.726, 12.449, 15.452, 18.605, 22.676, 25.383, 26.162, 26.307, 27.881, 28.584, 29.924, 31.913, 36.309, 40.802, 62.276", \
          "10.612, 12.583, 13.359, 16.573, 19.935, 24.271, 27.154, 27.983, 28.138, 29.813, 30.561, 31.987, 34.103, 38.773, 43.537, 66.108", \
          "11.645, 13.812, 14.661, 18.149, 21.776, 26.441, 29.541, 30.433, 30.599, 32.401, 33.206, 34.74, 37.016, 42.04, 47.16, 71.272", \
          "13.727, 16.269, 17.251, 21.227, 25.295, 30.481, 33.918, 34.906, 35.09, 37.087, 37.979, 39.68, 42.206, 47.786, 53.481, 80.273" \
          );
        }
        rise_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "5.9463, 8.1565, 9.0835, 13.216, 17.986, 24.701, 29.474, 30.888, 31.153, 34.07, 35.396, 37.96, 41.85, 50.78, 60.331, 110.31", \
          "7.3843, 9.5754, 10.495, 14.596, 19.334, 26.01, 30.759, 32.167, 32.43, 35.335, 36.655, 39.208, 43.084, 51.985, 61.509, 111.4", \
          "9.2519, 11.418, 12.328, 16.388, 21.085, 27.711, 32.428, 33.827, 34.09, 36.977, 38.29, 40.83, 44.687, 53.549, 63.039, 112.81", \
          "12.987, 15.104, 15.994, 19.972, 24.586, 31.111, 35.767, 37.149, 37.408, 40.262, 41.561, 44.074, 47.892, 56.678, 66.099, 115.64", \
          "16.89, 18.955, 19.825, 23.718, 28.244, 34.664, 39.255, 40.62, 40.875, 43.695, 44.978, 47.464, 51.242, 59.948, 69.296, 118.59", \
          "20.457, 22.475, 23.325, 27.141, 31.587, 37.912, 42.444, 43.791, 44.044, 46.832, 48.102, 50.561, 54.304, 62.936, 72.218, 121.29", \
          "21.653, 23.655, 24.499, 28.287, 32.708, 39, 43.512, 44.854, 45.106, 47.883, 49.148, 51.599, 55.33, 63.937, 73.197, 122.2", \
          "29.235, 31.136, 31.94, 35.563, 39.815, 45.903, 50.289, 51.597, 51.842, 54.552, 55.787, 58.184, 61.837, 70.289, 79.408, 127.93", \
          "35.398, 37.218, 37.989, 41.477, 45.591, 51.513, 55.797, 57.077, 57.317, 59.972, 61.184, 63.536, 67.127, 75.452, 84.457, 132.6", \
          "44.923, 46.616, 47.337, 50.616, 54.519, 60.185, 64.31, 65.547, 65.779, 68.348, 69.524, 71.808, 75.301, 83.43, 92.259, 139.81", \
          "65.279, 66.703, 67.316, 70.15, 73.599, 78.717, 82.505, 83.648, 83.864, 86.251, 87.348, 89.486, 92.773, 100.48, 108.93, 155.21" \
          );
        }
        fall_transition (delay_template_11x16) {
          index_1 ("2.3, 10, 20, 40, 60.9, 80, 86.4, 127, 160, 211, 320");
          index_2 ("0.19664, 0.447, 0.552, 1.02, 1.56, 2.32, 2.86, 3.02, 3.05, 3.38, 3.53, 3.82, 4.26, 5.27, 6.35, 12");
          values ( \
          "6.3061, 8.1176, 8.8773, 12.263, 16.17, 21.669, 25.576, 26.734, 26.951, 29.339, 30.424, 32.522, 35.706, 43.014, 50.828, 91.711", \
          "7.7924, 9.601, 10.36, 13.74, 17.64, 23.129, 27.03, 28.185, 28.402, 30.786, 31.869, 33.964, 37.142, 44.437, 52.239, 93.056", \
          "9.7178, 11.524, 12.281, 15.655, 19.547, 25.024, 28.916, 30.069, 30.285, 32.663, 33.744, 35.834, 39.006, 46.285, 54.069, 94.803", \
          "13.553, 15.358, 16.114, 19.478, 23.355, 28.81, 32.685, 33.833, 34.048, 36.416, 37.492, 39.573, 42.73, 49.978, 57.729, 98.296", \
          "17.538, 19.347, 20.103, 23.461, 27.326, 32.759, 36.618, 37.761, 37.975, 40.333, 41.404, 43.476, 46.619, 53.835, 61.551, 101.94", \
          "21.159, 22.977, 23.734, 27.091, 30.948, 36.363, 40.207, 41.346, 41.56, 43.908, 44.975, 47.039, 50.17, 57.356, 65.042, 105.28", \
          "22.368, 24.19, 24.948, 28.305, 32.159, 37.569, 41.409, 42.546, 42.76, 45.105, 46.171, 48.232, 51.359, 58.536, 66.211, 106.39", \
          "29.988, 31.846, 32.612, 35.983, 39.828, 45.208, 49.021, 50.15, 50.362, 52.689, 53.747, 55.791, 58.893, 66.01, 73.621, 113.47", \
          "36.116, 38.02, 38.797, 42.192, 46.037, 51.399, 55.193, 56.316, 56.526, 58.84, 59.892, 61.924, 65.006, 72.077, 79.637, 119.22", \
          "45.474, 47.474, 48.277, 51.73, 55.591, 60.936, 64.705, 65.82, 66.028, 68.324, 69.366, 71.381, 74.434, 81.437, 88.92, 128.1", \
          "65.01, 67.326, 68.215, 71.887, 75.836, 81.189, 84.927, 86.028, 86.234, 88.498, 89.525, 91.507, 94.508, 101.38, 108.71, 147.05" \
          );
        }
      }
    }
  }

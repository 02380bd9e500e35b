  cell (XOR2xp5_ASAP7_75t_L) {
    area : 0.13122;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 456.44;
    leakage_power () {
      when : "!A & !B";
      value : 414.06;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 530.22;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 530.28;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 351.2;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.08231;
      rise_capacitance : 1.09096;
      fall_capacitance : 1.07367;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.97148;
      rise_capacitance : 1.00854;
      fall_capacitance : 0.93441;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "10.762, 11.833, 13.275, 14.294, 19.955, 22.549, 26.726, 27.078, 27.165, 27.869, 28.397, 28.441, 28.88, 32.927, 44.761, 62.721", \
          "11.952, 13.025, 14.466, 15.484, 21.118, 23.695, 27.844, 28.193, 28.281, 28.979, 29.503, 29.547, 29.984, 34.002, 45.761, 63.624", \
          "13.224, 14.316, 15.775, 16.802, 22.453, 25.026, 29.16, 29.508, 29.595, 30.29, 30.812, 30.855, 31.29, 35.287, 46.976, 64.738", \
          "15.165, 16.304, 17.817, 18.875, 24.632, 27.226, 31.373, 31.721, 31.808, 32.503, 33.024, 33.068, 33.502, 37.488, 49.11, 66.738", \
          "17.883, 19.089, 20.685, 21.796, 27.772, 30.433, 34.655, 35.007, 35.096, 35.8, 36.327, 36.371, 36.81, 40.828, 52.456, 69.984", \
          "18.058, 19.268, 20.868, 21.981, 27.97, 30.636, 34.863, 35.217, 35.305, 36.01, 36.538, 36.582, 37.021, 41.042, 52.674, 70.2", \
          "19.843, 21.071, 22.697, 23.829, 29.915, 32.618, 36.896, 37.253, 37.342, 38.055, 38.588, 38.632, 39.075, 43.129, 54.811, 72.337", \
          "21.697, 22.918, 24.537, 25.668, 31.765, 34.479, 38.778, 39.137, 39.226, 39.942, 40.478, 40.522, 40.968, 45.04, 56.763, 74.313", \
          "22.554, 23.762, 25.368, 26.49, 32.557, 35.265, 39.558, 39.916, 40.006, 40.721, 41.256, 41.301, 41.746, 45.818, 57.545, 75.103", \
          "26.305, 27.407, 28.884, 29.924, 35.636, 38.225, 42.369, 42.717, 42.804, 43.499, 44.02, 44.063, 44.497, 48.478, 60.051, 77.537", \
          "27.683, 28.731, 30.14, 31.135, 36.642, 39.158, 43.202, 43.543, 43.628, 44.308, 44.819, 44.861, 45.287, 49.199, 60.64, 78.037" \
          );
        }
        cell_fall (delay_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "10.023, 10.561, 11.284, 11.796, 14.638, 15.94, 18.036, 18.213, 18.257, 18.61, 18.875, 18.897, 19.118, 21.148, 27.084, 36.09", \
          "10.87, 11.407, 12.129, 12.64, 15.473, 16.77, 18.857, 19.033, 19.077, 19.428, 19.692, 19.714, 19.933, 21.954, 27.862, 36.826", \
          "11.879, 12.42, 13.146, 13.658, 16.494, 17.79, 19.873, 20.048, 20.092, 20.442, 20.705, 20.727, 20.946, 22.96, 28.842, 37.761", \
          "13.618, 14.173, 14.917, 15.441, 18.318, 19.623, 21.715, 21.891, 21.935, 22.286, 22.549, 22.571, 22.79, 24.803, 30.664, 39.524", \
          "16.349, 16.945, 17.739, 18.295, 21.312, 22.664, 24.812, 24.992, 25.036, 25.395, 25.663, 25.686, 25.909, 27.953, 33.849, 42.675", \
          "16.531, 17.131, 17.929, 18.487, 21.516, 22.872, 25.026, 25.206, 25.251, 25.61, 25.879, 25.901, 26.125, 28.172, 34.074, 42.901", \
          "18.386, 19.019, 19.86, 20.446, 23.606, 25.01, 27.228, 27.413, 27.459, 27.827, 28.103, 28.126, 28.355, 30.445, 36.424, 45.281", \
          "20.267, 20.933, 21.816, 22.431, 25.731, 27.189, 29.482, 29.672, 29.72, 30.099, 30.383, 30.407, 30.643, 32.788, 38.877, 47.806", \
          "21.109, 21.789, 22.689, 23.316, 26.676, 28.158, 30.485, 30.678, 30.726, 31.111, 31.398, 31.422, 31.661, 33.833, 39.978, 48.949", \
          "24.576, 25.295, 26.248, 26.912, 30.467, 32.031, 34.481, 34.684, 34.735, 35.139, 35.44, 35.465, 35.716, 37.988, 44.364, 53.54", \
          "25.772, 26.498, 27.46, 28.131, 31.728, 33.311, 35.791, 35.996, 36.048, 36.457, 36.762, 36.787, 37.041, 39.339, 45.781, 55.025" \
          );
        }
        rise_transition (delay_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "7.6912, 10.081, 13.302, 15.582, 28.248, 34.053, 43.4, 44.188, 44.384, 45.959, 47.14, 47.238, 48.222, 57.276, 83.749, 123.9", \
          "7.8349, 10.201, 13.4, 15.669, 28.301, 34.098, 43.436, 44.223, 44.42, 45.993, 47.173, 47.271, 48.255, 57.303, 83.769, 123.92", \
          "8.0205, 10.355, 13.526, 15.78, 28.369, 34.156, 43.483, 44.269, 44.465, 46.037, 47.216, 47.314, 48.297, 57.34, 83.794, 123.93", \
          "8.3796, 10.656, 13.772, 15.998, 28.503, 34.269, 43.574, 44.358, 44.554, 46.124, 47.301, 47.399, 48.38, 57.41, 83.843, 123.97", \
          "9.0493, 11.219, 14.236, 16.41, 28.756, 34.484, 43.747, 44.529, 44.724, 46.288, 47.462, 47.559, 48.537, 57.545, 83.937, 124.03", \
          "9.0985, 11.261, 14.27, 16.44, 28.775, 34.5, 43.76, 44.542, 44.737, 46.301, 47.474, 47.571, 48.549, 57.555, 83.944, 124.04", \
          "9.6257, 11.709, 14.642, 16.772, 28.981, 34.675, 43.902, 44.681, 44.876, 46.435, 47.605, 47.702, 48.678, 57.664, 84.021, 124.09", \
          "10.195, 12.199, 15.051, 17.138, 29.21, 34.871, 44.06, 44.837, 45.031, 46.585, 47.752, 47.849, 48.822, 57.788, 84.108, 124.15", \
          "10.453, 12.424, 15.241, 17.308, 29.318, 34.963, 44.135, 44.91, 45.104, 46.656, 47.821, 47.918, 48.89, 57.846, 84.149, 124.18", \
          "11.437, 13.307, 16.002, 17.998, 29.765, 35.347, 44.447, 45.217, 45.41, 46.953, 48.112, 48.208, 49.174, 58.09, 84.322, 124.3", \
          "11.712, 13.568, 16.236, 18.213, 29.909, 35.472, 44.549, 45.318, 45.511, 47.051, 48.207, 48.304, 49.268, 58.171, 84.379, 124.34" \
          );
        }
        fall_transition (delay_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "4.6388, 5.6994, 7.1276, 8.1379, 13.749, 16.319, 20.459, 20.808, 20.895, 21.593, 22.116, 22.159, 22.595, 26.605, 38.331, 56.119", \
          "4.7863, 5.8416, 7.2634, 8.2697, 13.863, 16.428, 20.56, 20.908, 20.995, 21.691, 22.213, 22.257, 22.692, 26.696, 38.411, 56.189", \
          "4.9782, 6.027, 7.4408, 8.442, 14.012, 16.569, 20.691, 21.038, 21.125, 21.82, 22.341, 22.385, 22.819, 26.816, 38.516, 56.28", \
          "5.355, 6.3922, 7.7911, 8.7825, 14.309, 16.851, 20.952, 21.298, 21.385, 22.077, 22.596, 22.639, 23.071, 27.055, 38.725, 56.463", \
          "6.0805, 7.0995, 8.4734, 9.4475, 14.893, 17.406, 21.469, 21.812, 21.897, 22.584, 23.098, 23.141, 23.571, 27.526, 39.14, 56.826", \
          "6.1351, 7.1531, 8.5252, 9.4981, 14.938, 17.449, 21.508, 21.851, 21.937, 22.623, 23.137, 23.18, 23.609, 27.563, 39.172, 56.854", \
          "6.7348, 7.7433, 9.099, 10.059, 15.437, 17.923, 21.951, 22.292, 22.377, 23.058, 23.569, 23.612, 24.038, 27.969, 39.529, 57.167", \
          "7.4186, 8.4227, 9.7648, 10.714, 16.024, 18.484, 22.476, 22.813, 22.898, 23.574, 24.081, 24.123, 24.546, 28.451, 39.955, 57.542", \
          "7.7449, 8.7498, 10.088, 11.032, 16.312, 18.76, 22.735, 23.071, 23.155, 23.828, 24.334, 24.376, 24.797, 28.689, 40.166, 57.728", \
          "9.1567, 10.192, 11.533, 12.466, 17.638, 20.035, 23.935, 24.265, 24.348, 25.01, 25.507, 25.549, 25.964, 29.8, 41.155, 58.602", \
          "9.6436, 10.703, 12.055, 12.99, 18.134, 20.514, 24.389, 24.717, 24.799, 25.458, 25.952, 25.993, 26.406, 30.222, 41.532, 58.937" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "!B";
        rise_power (power_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "0.23606, 0.23688, 0.23798, 0.23875, 0.24307, 0.24504, 0.24822, 0.24849, 0.24856, 0.2491, 0.2495, 0.24953, 0.24987, 0.25295, 0.26196, 0.27564", \
          "0.22143, 0.22222, 0.22328, 0.22404, 0.22828, 0.23024, 0.2334, 0.23366, 0.23373, 0.23426, 0.23466, 0.23469, 0.23503, 0.2381, 0.24708, 0.26074", \
          "0.22234, 0.22304, 0.22401, 0.22471, 0.22875, 0.23065, 0.23373, 0.23399, 0.23406, 0.23458, 0.23498, 0.23501, 0.23534, 0.23836, 0.24726, 0.26085", \
          "0.25064, 0.25106, 0.25173, 0.25225, 0.25558, 0.25726, 0.26009, 0.26033, 0.2604, 0.26088, 0.26125, 0.26128, 0.26159, 0.26445, 0.27304, 0.28637", \
          "0.3416, 0.34128, 0.34108, 0.34107, 0.34227, 0.34328, 0.34526, 0.34544, 0.34548, 0.34585, 0.34614, 0.34616, 0.3464, 0.3487, 0.35619, 0.3686", \
          "0.34948, 0.3491, 0.34883, 0.34877, 0.34979, 0.35073, 0.35263, 0.3528, 0.35285, 0.3532, 0.35348, 0.3535, 0.35373, 0.35599, 0.36337, 0.37568", \
          "0.44233, 0.44126, 0.44016, 0.43958, 0.43834, 0.43853, 0.43944, 0.43954, 0.43956, 0.43978, 0.43996, 0.43997, 0.44012, 0.4417, 0.44771, 0.45882", \
          "0.56034, 0.55849, 0.55642, 0.5552, 0.55114, 0.55033, 0.54991, 0.54992, 0.54992, 0.54994, 0.54998, 0.54998, 0.55002, 0.55065, 0.55469, 0.564", \
          "0.62088, 0.61866, 0.61613, 0.61461, 0.60915, 0.60783, 0.60672, 0.60667, 0.60666, 0.60658, 0.60654, 0.60654, 0.60651, 0.60665, 0.6096, 0.6179", \
          "0.91684, 0.91314, 0.9087, 0.90591, 0.89424, 0.89054, 0.88609, 0.88578, 0.88571, 0.88513, 0.88472, 0.88469, 0.88437, 0.88197, 0.87926, 0.88203", \
          "1.0344, 1.0302, 1.0251, 1.0219, 1.0081, 1.0035, 0.99781, 0.9974, 0.9973, 0.99654, 0.99599, 0.99594, 0.9955, 0.9921, 0.98709, 0.98748" \
          );
        }
        fall_power (power_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "0.88709, 0.88754, 0.88816, 0.88859, 0.891, 0.8921, 0.89388, 0.89403, 0.89407, 0.89437, 0.89459, 0.89461, 0.8948, 0.89652, 0.90155, 0.90919", \
          "0.87411, 0.87455, 0.87515, 0.87558, 0.87796, 0.87905, 0.88081, 0.88096, 0.881, 0.8813, 0.88152, 0.88154, 0.88172, 0.88344, 0.88845, 0.89607", \
          "0.87644, 0.87685, 0.87742, 0.87782, 0.8801, 0.88116, 0.88288, 0.88302, 0.88306, 0.88335, 0.88357, 0.88359, 0.88377, 0.88545, 0.8904, 0.89797", \
          "0.90641, 0.90672, 0.90715, 0.90747, 0.90939, 0.91033, 0.91188, 0.91202, 0.91205, 0.91232, 0.91252, 0.91254, 0.91271, 0.91428, 0.919, 0.92635", \
          "0.99894, 0.9989, 0.99892, 0.99897, 0.99971, 1.0002, 1.0012, 1.0013, 1.0013, 1.0015, 1.0017, 1.0017, 1.0018, 1.003, 1.0069, 1.0134", \
          "1.0069, 1.0068, 1.0068, 1.0068, 1.0075, 1.0079, 1.0089, 1.009, 1.009, 1.0092, 1.0093, 1.0093, 1.0094, 1.0106, 1.0144, 1.0209", \
          "1.1006, 1.1002, 1.0997, 1.0994, 1.0986, 1.0986, 1.0989, 1.0989, 1.0989, 1.099, 1.0991, 1.0991, 1.0991, 1.0998, 1.1025, 1.108", \
          "1.2198, 1.2189, 1.2178, 1.2171, 1.2145, 1.2137, 1.213, 1.213, 1.213, 1.2129, 1.2129, 1.2129, 1.2128, 1.2128, 1.2139, 1.2178", \
          "1.2811, 1.2799, 1.2785, 1.2776, 1.274, 1.2729, 1.2717, 1.2716, 1.2716, 1.2714, 1.2713, 1.2713, 1.2712, 1.2708, 1.271, 1.274", \
          "1.5823, 1.58, 1.5771, 1.5752, 1.5668, 1.5638, 1.5599, 1.5596, 1.5596, 1.559, 1.5586, 1.5586, 1.5583, 1.5557, 1.5512, 1.5493", \
          "1.7026, 1.6999, 1.6965, 1.6942, 1.6839, 1.6802, 1.6753, 1.6749, 1.6748, 1.6741, 1.6736, 1.6736, 1.6731, 1.6697, 1.6631, 1.6591" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "5.7502, 6.8175, 8.251, 9.2633, 14.871, 17.437, 21.565, 21.913, 22, 22.695, 23.216, 23.26, 23.694, 27.691, 39.373, 57.088", \
          "6.7618, 7.8835, 9.3711, 10.413, 16.117, 18.708, 22.865, 23.214, 23.302, 24.001, 24.525, 24.568, 25.005, 29.018, 40.729, 58.466", \
          "7.8155, 9.0269, 10.609, 11.704, 17.594, 20.235, 24.452, 24.805, 24.894, 25.6, 26.13, 26.174, 26.615, 30.663, 42.439, 60.226", \
          "9.4581, 10.842, 12.616, 13.825, 20.148, 22.92, 27.295, 27.66, 27.751, 28.48, 29.025, 29.07, 29.524, 33.672, 45.639, 63.582", \
          "12.026, 13.681, 15.768, 17.173, 24.316, 27.363, 32.097, 32.489, 32.586, 33.366, 33.948, 33.996, 34.48, 38.874, 51.351, 69.745", \
          "12.207, 13.879, 15.988, 17.405, 24.606, 27.673, 32.434, 32.828, 32.926, 33.709, 34.294, 34.343, 34.829, 39.243, 51.762, 70.197", \
          "14.151, 16.004, 18.322, 19.871, 27.657, 30.936, 35.991, 36.406, 36.51, 37.337, 37.954, 38.005, 38.517, 43.15, 56.154, 75.061", \
          "16.363, 18.4, 20.929, 22.61, 30.983, 34.481, 39.846, 40.286, 40.395, 41.27, 41.921, 41.975, 42.516, 47.393, 60.966, 80.467", \
          "17.441, 19.562, 22.185, 23.925, 32.555, 36.15, 41.654, 42.105, 42.217, 43.113, 43.78, 43.835, 44.389, 49.378, 63.222, 83.02", \
          "22.448, 24.93, 27.948, 29.925, 39.573, 43.546, 49.597, 50.092, 50.215, 51.196, 51.926, 51.987, 52.592, 58.038, 73.022, 94.15", \
          "24.37, 26.982, 30.139, 32.198, 42.183, 46.277, 52.503, 53.011, 53.137, 54.146, 54.897, 54.959, 55.581, 61.174, 76.54, 98.14" \
          );
        }
        cell_fall (delay_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "4.5902, 5.4542, 6.6149, 7.4345, 11.975, 14.053, 17.396, 17.678, 17.748, 18.311, 18.733, 18.768, 19.12, 22.357, 31.817, 46.162", \
          "5.3125, 6.2221, 7.4274, 8.2712, 12.89, 14.987, 18.353, 18.636, 18.707, 19.273, 19.697, 19.732, 20.086, 23.335, 32.818, 47.18", \
          "6.0073, 7.0003, 8.2909, 9.182, 13.961, 16.1, 19.515, 19.801, 19.873, 20.445, 20.874, 20.91, 21.267, 24.544, 34.079, 48.48", \
          "6.8899, 8.0636, 9.5498, 10.555, 15.747, 18.004, 21.56, 21.856, 21.93, 22.521, 22.963, 23, 23.368, 26.731, 36.425, 50.953", \
          "7.7203, 9.206, 11.052, 12.277, 18.36, 20.902, 24.816, 25.138, 25.218, 25.859, 26.337, 26.376, 26.773, 30.37, 40.529, 55.448", \
          "7.7573, 9.2639, 11.134, 12.375, 18.525, 21.089, 25.032, 25.356, 25.437, 26.082, 26.563, 26.603, 27.002, 30.619, 40.819, 55.774", \
          "8.0288, 9.7458, 11.867, 13.268, 20.119, 22.928, 27.198, 27.547, 27.634, 28.326, 28.841, 28.884, 29.311, 33.16, 43.847, 59.246", \
          "8.1365, 10.062, 12.432, 13.994, 21.575, 24.654, 29.297, 29.674, 29.768, 30.515, 31.071, 31.117, 31.578, 35.705, 47.007, 63.002", \
          "8.1388, 10.155, 12.635, 14.267, 22.173, 25.375, 30.192, 30.582, 30.68, 31.453, 32.029, 32.077, 32.553, 36.815, 48.425, 64.73", \
          "7.9097, 10.296, 13.208, 15.114, 24.293, 27.99, 33.523, 33.97, 34.081, 34.966, 35.623, 35.677, 36.22, 41.063, 54.064, 71.87", \
          "7.7594, 10.271, 13.326, 15.322, 24.909, 28.765, 34.534, 34.999, 35.115, 36.037, 36.722, 36.778, 37.344, 42.386, 55.882, 74.258" \
          );
        }
        rise_transition (delay_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "8.5662, 10.95, 14.159, 16.429, 29.032, 34.805, 44.101, 44.883, 45.079, 46.645, 47.819, 47.917, 48.895, 57.897, 84.218, 124.14", \
          "9.4618, 11.846, 15.056, 17.326, 29.929, 35.702, 44.998, 45.781, 45.976, 47.542, 48.716, 48.814, 49.792, 58.794, 85.115, 125.04", \
          "10.637, 13.022, 16.233, 18.504, 31.108, 36.882, 46.178, 46.96, 47.156, 48.722, 49.896, 49.994, 50.972, 59.974, 86.296, 126.22", \
          "12.975, 15.366, 18.581, 20.853, 33.463, 39.238, 48.535, 49.318, 49.513, 51.079, 52.254, 52.351, 53.33, 62.333, 88.655, 128.58", \
          "17.605, 20.017, 23.248, 25.529, 38.16, 43.939, 53.241, 54.024, 54.22, 55.786, 56.961, 57.059, 58.038, 67.043, 93.37, 133.3", \
          "17.961, 20.375, 23.609, 25.89, 38.523, 44.303, 53.605, 54.388, 54.584, 56.15, 57.325, 57.423, 58.402, 67.408, 93.735, 133.66", \
          "21.946, 24.39, 27.648, 29.941, 42.605, 48.391, 57.7, 58.484, 58.68, 60.247, 61.423, 61.521, 62.5, 71.509, 97.842, 137.77", \
          "26.677, 29.173, 32.472, 34.784, 47.499, 53.296, 62.617, 63.401, 63.598, 65.166, 66.343, 66.441, 67.421, 76.436, 102.78, 142.72", \
          "29.017, 31.544, 34.868, 37.192, 49.939, 55.742, 65.07, 65.855, 66.052, 67.621, 68.798, 68.896, 69.877, 78.896, 105.25, 145.19", \
          "39.924, 42.652, 46.139, 48.538, 61.488, 67.335, 76.709, 77.497, 77.694, 79.269, 80.45, 80.548, 81.532, 90.575, 116.97, 156.94", \
          "44.072, 46.902, 50.471, 52.909, 65.961, 71.831, 81.228, 82.017, 82.215, 83.793, 84.976, 85.074, 86.06, 95.115, 121.53, 161.51" \
          );
        }
        fall_transition (delay_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "6.4077, 8.3094, 10.87, 12.681, 22.736, 27.341, 34.758, 35.382, 35.538, 36.787, 37.724, 37.802, 38.583, 45.765, 66.765, 98.617", \
          "7.3263, 9.2261, 11.784, 13.593, 23.635, 28.234, 35.641, 36.265, 36.421, 37.668, 38.604, 38.682, 39.462, 46.635, 67.61, 99.427", \
          "8.5293, 10.428, 12.983, 14.789, 24.816, 29.408, 36.803, 37.426, 37.581, 38.827, 39.761, 39.839, 40.617, 47.779, 68.722, 100.49", \
          "10.915, 12.817, 15.369, 17.173, 27.173, 31.751, 39.123, 39.744, 39.899, 41.141, 42.072, 42.149, 42.925, 50.065, 70.943, 102.62", \
          "15.608, 17.533, 20.097, 21.901, 31.865, 36.42, 43.749, 44.366, 44.52, 45.755, 46.68, 46.757, 47.529, 54.625, 75.378, 106.88", \
          "15.967, 17.895, 20.461, 22.265, 32.228, 36.78, 44.107, 44.724, 44.878, 46.111, 47.037, 47.114, 47.885, 54.978, 75.722, 107.2", \
          "19.969, 21.94, 24.532, 26.344, 36.297, 40.832, 48.126, 48.74, 48.894, 50.122, 51.042, 51.119, 51.886, 58.944, 79.583, 110.91", \
          "24.677, 26.725, 29.369, 31.201, 41.164, 45.685, 52.945, 53.556, 53.708, 54.93, 55.845, 55.922, 56.685, 63.703, 84.22, 115.36", \
          "26.988, 29.085, 31.763, 33.607, 43.586, 48.101, 55.346, 55.956, 56.108, 57.326, 58.24, 58.316, 59.077, 66.077, 86.534, 117.59", \
          "37.592, 40.016, 42.929, 44.87, 55.01, 59.517, 66.711, 67.315, 67.466, 68.672, 69.577, 69.652, 70.406, 77.327, 97.519, 128.15", \
          "41.549, 44.143, 47.181, 49.175, 59.417, 63.928, 71.112, 71.714, 71.864, 73.067, 73.969, 74.044, 74.795, 81.69, 101.79, 132.26" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "B";
        rise_power (power_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "0.68826, 0.68868, 0.68926, 0.68968, 0.6921, 0.69322, 0.69505, 0.6952, 0.69524, 0.69555, 0.69578, 0.6958, 0.69599, 0.69777, 0.70298, 0.71089", \
          "0.68591, 0.68558, 0.68544, 0.68548, 0.68669, 0.68751, 0.68899, 0.68912, 0.68916, 0.68942, 0.68962, 0.68964, 0.68981, 0.69139, 0.69626, 0.70392", \
          "0.69479, 0.69287, 0.69111, 0.69025, 0.68838, 0.68839, 0.68893, 0.68899, 0.68901, 0.68915, 0.68927, 0.68928, 0.68937, 0.69041, 0.69428, 0.70119", \
          "0.73218, 0.7268, 0.72119, 0.71805, 0.7077, 0.70523, 0.70279, 0.70265, 0.70262, 0.70236, 0.70219, 0.70217, 0.70204, 0.70125, 0.70169, 0.70586", \
          "0.83822, 0.82731, 0.81495, 0.8075, 0.77877, 0.77018, 0.7599, 0.75918, 0.75901, 0.75765, 0.75668, 0.7566, 0.75582, 0.74979, 0.73972, 0.73492", \
          "0.84728, 0.83603, 0.82323, 0.81549, 0.7854, 0.77633, 0.76541, 0.76464, 0.76446, 0.76301, 0.76197, 0.76188, 0.76105, 0.75457, 0.74356, 0.73792", \
          "0.9535, 0.93904, 0.922, 0.91136, 0.86734, 0.85304, 0.83494, 0.83364, 0.83332, 0.83081, 0.82901, 0.82886, 0.8274, 0.8157, 0.79347, 0.77743", \
          "1.0876, 1.0704, 1.0496, 1.0363, 0.97841, 0.95849, 0.93235, 0.93042, 0.92995, 0.92622, 0.92352, 0.92329, 0.9211, 0.90314, 0.86675, 0.83669", \
          "1.1561, 1.1378, 1.1155, 1.1011, 1.0374, 1.015, 0.98511, 0.98289, 0.98234, 0.97804, 0.97491, 0.97465, 0.97211, 0.95114, 0.90768, 0.8703", \
          "1.4887, 1.467, 1.4398, 1.4218, 1.3368, 1.3048, 1.2603, 1.2568, 1.256, 1.2493, 1.2444, 1.244, 1.2401, 1.2064, 1.1313, 1.0586", \
          "1.62, 1.5975, 1.569, 1.55, 1.459, 1.4241, 1.3749, 1.3711, 1.3701, 1.3627, 1.3572, 1.3568, 1.3523, 1.3144, 1.2282, 1.1422" \
          );
        }
        fall_power (power_template_11x16) {
          index_1 ("2.4, 10, 20, 40, 80, 83.1, 118, 160, 181, 281, 320");
          index_2 ("0.1884, 0.432, 0.76, 0.992, 2.28, 2.87, 3.82, 3.9, 3.92, 4.08, 4.2, 4.21, 4.31, 5.23, 7.92, 12");
          values ( \
          "-0.17111, -0.17118, -0.17125, -0.1713, -0.17152, -0.17162, -0.17176, -0.17177, -0.17178, -0.1718, -0.17182, -0.17182, -0.17184, -0.17197, -0.17237, -0.17296", \
          "-0.17172, -0.17219, -0.17264, -0.17288, -0.17372, -0.17396, -0.17427, -0.17429, -0.1743, -0.17434, -0.17438, -0.17438, -0.17441, -0.17463, -0.17519, -0.1759", \
          "-0.16533, -0.16683, -0.16828, -0.16907, -0.17161, -0.17229, -0.17308, -0.17314, -0.17315, -0.17326, -0.17334, -0.17334, -0.17341, -0.17391, -0.17495, -0.17602", \
          "-0.13701, -0.14138, -0.14579, -0.14822, -0.15635, -0.15851, -0.16102, -0.16119, -0.16123, -0.16156, -0.1618, -0.16182, -0.16201, -0.16351, -0.16636, -0.16881", \
          "-0.047368, -0.05804, -0.069444, -0.076007, -0.099567, -0.10623, -0.11416, -0.11471, -0.11484, -0.1159, -0.11666, -0.11672, -0.11733, -0.12214, -0.13125, -0.13866", \
          "-0.039321, -0.050458, -0.062399, -0.069291, -0.094152, -0.10122, -0.10964, -0.11022, -0.11037, -0.11149, -0.1123, -0.11236, -0.11301, -0.11814, -0.12784, -0.13575", \
          "0.057846, 0.041903, 0.02422, 0.013728, -0.025962, -0.037784, -0.052196, -0.053216, -0.053467, -0.05542, -0.056823, -0.056938, -0.058067, -0.067097, -0.084464, -0.098758", \
          "0.1855, 0.16477, 0.14109, 0.12669, 0.069698, 0.051917, 0.02972, 0.028128, 0.027736, 0.024677, 0.022472, 0.022291, 0.020513, 0.0061652, -0.022045, -0.045785", \
          "0.25209, 0.22932, 0.20302, 0.18686, 0.12169, 0.10095, 0.074796, 0.072909, 0.072443, 0.068811, 0.066189, 0.065974, 0.063857, 0.046706, 0.012623, -0.016401", \
          "0.58319, 0.5531, 0.51698, 0.49402, 0.39506, 0.36124, 0.31682, 0.31354, 0.31273, 0.30637, 0.30176, 0.30138, 0.29764, 0.26681, 0.20275, 0.14518", \
          "0.71612, 0.68394, 0.64491, 0.61988, 0.5099, 0.47153, 0.4205, 0.4167, 0.41576, 0.40839, 0.40303, 0.40259, 0.39824, 0.36219, 0.28612, 0.21646" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "10.957, 11.999, 13.134, 14.396, 18.882, 19.909, 20.166, 20.637, 20.937, 22.307, 22.478, 24.704, 27.317, 32.542, 38.668, 61.558", \
          "11.939, 12.982, 14.115, 15.374, 19.841, 20.863, 21.118, 21.587, 21.885, 23.247, 23.417, 25.631, 28.228, 33.423, 39.517, 62.306", \
          "12.981, 14.039, 15.183, 16.452, 20.93, 21.952, 22.207, 22.675, 22.973, 24.333, 24.502, 26.71, 29.298, 34.472, 40.538, 63.228", \
          "14.527, 15.626, 16.808, 18.112, 22.67, 23.703, 23.961, 24.433, 24.733, 26.102, 26.273, 28.491, 31.084, 36.253, 42.299, 64.876", \
          "15.594, 16.728, 17.945, 19.283, 23.933, 24.981, 25.243, 25.721, 26.025, 27.411, 27.583, 29.822, 32.433, 37.624, 43.679, 66.223", \
          "16.524, 17.687, 18.935, 20.304, 25.044, 26.109, 26.375, 26.86, 27.169, 28.573, 28.748, 31.013, 33.65, 38.878, 44.958, 67.517", \
          "16.932, 18.107, 19.366, 20.747, 25.526, 26.599, 26.866, 27.355, 27.666, 29.079, 29.255, 31.533, 34.183, 39.431, 45.528, 68.109", \
          "17.745, 18.935, 20.212, 21.613, 26.458, 27.545, 27.816, 28.311, 28.625, 30.056, 30.234, 32.537, 35.214, 40.507, 46.644, 69.298", \
          "18.632, 19.826, 21.11, 22.52, 27.407, 28.505, 28.778, 29.278, 29.595, 31.04, 31.22, 33.545, 36.248, 41.588, 47.772, 70.541", \
          "18.896, 20.089, 21.371, 22.781, 27.672, 28.771, 29.044, 29.545, 29.863, 31.31, 31.49, 33.821, 36.528, 41.88, 48.077, 70.885", \
          "20.843, 21.974, 23.199, 24.554, 29.314, 30.394, 30.663, 31.157, 31.471, 32.901, 33.08, 35.393, 38.093, 43.456, 49.695, 72.749", \
          "21.905, 22.969, 24.126, 25.414, 29.982, 31.026, 31.288, 31.766, 32.071, 33.463, 33.637, 35.897, 38.546, 43.839, 50.035, 73.116" \
          );
        }
        cell_fall (delay_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "9.9085, 10.442, 11.022, 11.669, 13.964, 14.489, 14.621, 14.862, 15.015, 15.716, 15.803, 16.942, 18.278, 20.95, 24.082, 35.782", \
          "11.12, 11.653, 12.233, 12.878, 15.164, 15.687, 15.818, 16.058, 16.21, 16.907, 16.995, 18.127, 19.455, 22.109, 25.22, 36.84", \
          "12.535, 13.075, 13.661, 14.31, 16.607, 17.131, 17.261, 17.501, 17.654, 18.351, 18.438, 19.568, 20.893, 23.537, 26.631, 38.171", \
          "14.931, 15.494, 16.102, 16.773, 19.126, 19.659, 19.793, 20.036, 20.191, 20.897, 20.985, 22.127, 23.46, 26.11, 29.198, 40.648", \
          "16.836, 17.423, 18.055, 18.752, 21.176, 21.722, 21.858, 22.107, 22.265, 22.986, 23.075, 24.237, 25.589, 28.264, 31.366, 42.788", \
          "18.694, 19.306, 19.964, 20.688, 23.191, 23.753, 23.893, 24.148, 24.311, 25.049, 25.141, 26.328, 27.705, 30.418, 33.547, 44.98", \
          "19.574, 20.198, 20.868, 21.604, 24.146, 24.715, 24.857, 25.116, 25.28, 26.027, 26.12, 27.32, 28.711, 31.445, 34.591, 46.041", \
          "21.451, 22.097, 22.791, 23.551, 26.172, 26.757, 26.903, 27.169, 27.337, 28.104, 28.199, 29.428, 30.847, 33.63, 36.817, 48.32", \
          "23.692, 24.36, 25.075, 25.86, 28.561, 29.162, 29.312, 29.585, 29.759, 30.546, 30.643, 31.903, 33.356, 36.195, 39.433, 51.021", \
          "24.398, 25.07, 25.792, 26.583, 29.304, 29.91, 30.061, 30.336, 30.511, 31.303, 31.402, 32.67, 34.132, 36.987, 40.24, 51.856", \
          "30.085, 30.774, 31.514, 32.326, 35.128, 35.753, 35.908, 36.192, 36.372, 37.189, 37.291, 38.598, 40.104, 43.04, 46.374, 58.157", \
          "33.479, 34.159, 34.89, 35.695, 38.475, 39.097, 39.251, 39.534, 39.713, 40.527, 40.629, 41.932, 43.436, 46.37, 49.704, 61.487" \
          );
        }
        rise_transition (delay_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "8.6395, 11.024, 13.619, 16.508, 26.779, 29.131, 29.72, 30.798, 31.484, 34.621, 35.013, 40.111, 46.092, 58.054, 72.076, 124.44", \
          "8.7293, 11.1, 13.684, 16.565, 26.817, 29.167, 29.754, 30.832, 31.517, 34.652, 35.043, 40.138, 46.116, 58.073, 72.091, 124.45", \
          "8.8385, 11.19, 13.76, 16.629, 26.857, 29.203, 29.79, 30.866, 31.551, 34.682, 35.073, 40.164, 46.138, 58.091, 72.105, 124.46", \
          "9.0498, 11.362, 13.901, 16.744, 26.921, 29.261, 29.846, 30.919, 31.602, 34.727, 35.118, 40.2, 46.167, 58.11, 72.118, 124.46", \
          "9.2472, 11.522, 14.029, 16.848, 26.974, 29.306, 29.89, 30.961, 31.642, 34.76, 35.15, 40.224, 46.183, 58.117, 72.118, 124.45", \
          "9.4667, 11.698, 14.171, 16.961, 27.029, 29.353, 29.935, 31.002, 31.682, 34.792, 35.181, 40.244, 46.195, 58.117, 72.111, 124.44", \
          "9.5799, 11.789, 14.244, 17.019, 27.056, 29.376, 29.957, 31.022, 31.701, 34.807, 35.195, 40.254, 46.2, 58.115, 72.105, 124.42", \
          "9.8403, 11.998, 14.412, 17.152, 27.118, 29.428, 30.006, 31.068, 31.744, 34.839, 35.227, 40.273, 46.207, 58.107, 72.086, 124.39", \
          "10.182, 12.272, 14.632, 17.326, 27.197, 29.493, 30.069, 31.125, 31.798, 34.88, 35.266, 40.294, 46.213, 58.093, 72.056, 124.34", \
          "10.296, 12.363, 14.705, 17.384, 27.223, 29.515, 30.089, 31.143, 31.815, 34.893, 35.278, 40.301, 46.215, 58.087, 72.045, 124.32", \
          "11.301, 13.168, 15.349, 17.894, 27.45, 29.701, 30.266, 31.304, 31.966, 35.003, 35.384, 40.354, 46.22, 58.025, 71.935, 124.14", \
          "11.954, 13.691, 15.766, 18.224, 27.596, 29.82, 30.379, 31.406, 32.061, 35.072, 35.45, 40.385, 46.219, 57.98, 71.856, 124.01" \
          );
        }
        fall_transition (delay_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "4.7247, 5.7842, 6.9373, 8.2213, 12.786, 13.832, 14.093, 14.572, 14.877, 16.272, 16.446, 18.713, 21.372, 26.692, 32.928, 56.22", \
          "4.8937, 5.9431, 7.0865, 8.3614, 12.902, 13.943, 14.204, 14.681, 14.985, 16.375, 16.549, 18.809, 21.462, 26.772, 32.999, 56.274", \
          "5.1134, 6.1499, 7.2811, 8.5441, 13.053, 14.089, 14.348, 14.824, 15.126, 16.51, 16.683, 18.935, 21.58, 26.877, 33.093, 56.345", \
          "5.5434, 6.5559, 7.6639, 8.9042, 13.353, 14.378, 14.635, 15.106, 15.406, 16.778, 16.949, 19.185, 21.813, 27.085, 33.28, 56.487", \
          "5.9384, 6.9303, 8.0179, 9.238, 13.632, 14.647, 14.902, 15.369, 15.666, 17.027, 17.198, 19.418, 22.031, 27.279, 33.454, 56.62", \
          "6.3661, 7.3375, 8.4042, 9.6031, 13.938, 14.944, 15.195, 15.658, 15.952, 17.302, 17.471, 19.675, 22.272, 27.494, 33.647, 56.768", \
          "6.5817, 7.5435, 8.6, 9.7886, 14.095, 15.095, 15.345, 15.805, 16.098, 17.442, 17.611, 19.806, 22.395, 27.604, 33.746, 56.843", \
          "7.0639, 8.0062, 9.0415, 10.208, 14.45, 15.438, 15.686, 16.141, 16.431, 17.761, 17.928, 20.105, 22.675, 27.855, 33.972, 57.016", \
          "7.6681, 8.5904, 9.6017, 10.742, 14.905, 15.879, 16.123, 16.572, 16.858, 18.172, 18.337, 20.49, 23.037, 28.18, 34.264, 57.242", \
          "7.862, 8.7789, 9.7833, 10.915, 15.054, 16.023, 16.267, 16.714, 16.999, 18.307, 18.471, 20.617, 23.156, 28.287, 34.361, 57.316", \
          "9.4083, 10.309, 11.274, 12.354, 16.31, 17.242, 17.477, 17.908, 18.183, 19.449, 19.608, 21.693, 24.17, 29.201, 35.188, 57.959", \
          "10.256, 11.175, 12.136, 13.199, 17.068, 17.981, 18.21, 18.633, 18.903, 20.146, 20.302, 22.352, 24.794, 29.768, 35.703, 58.364" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A";
        rise_power (power_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "0.30947, 0.30916, 0.30881, 0.30843, 0.30707, 0.30676, 0.30668, 0.30654, 0.30645, 0.30604, 0.30598, 0.30531, 0.30452, 0.30294, 0.30109, 0.29416", \
          "0.28187, 0.28156, 0.28121, 0.28083, 0.27947, 0.27916, 0.27908, 0.27894, 0.27885, 0.27843, 0.27838, 0.27771, 0.27692, 0.27534, 0.27348, 0.26656", \
          "0.27246, 0.27214, 0.27179, 0.27141, 0.27005, 0.26974, 0.26966, 0.26952, 0.26943, 0.26901, 0.26896, 0.26828, 0.26749, 0.26591, 0.26405, 0.25712", \
          "0.28822, 0.28791, 0.28756, 0.28717, 0.28581, 0.28549, 0.28541, 0.28527, 0.28518, 0.28476, 0.28471, 0.28403, 0.28323, 0.28164, 0.27977, 0.2728", \
          "0.31963, 0.31931, 0.31896, 0.31857, 0.3172, 0.31688, 0.3168, 0.31666, 0.31656, 0.31614, 0.31609, 0.31541, 0.3146, 0.313, 0.31112, 0.3041", \
          "0.36263, 0.3623, 0.36195, 0.36156, 0.36016, 0.35985, 0.35977, 0.35962, 0.35953, 0.3591, 0.35905, 0.35836, 0.35755, 0.35593, 0.35403, 0.34695", \
          "0.3867, 0.38638, 0.38602, 0.38563, 0.38423, 0.38391, 0.38383, 0.38368, 0.38358, 0.38316, 0.3831, 0.38241, 0.38159, 0.37997, 0.37806, 0.37094", \
          "0.44512, 0.44479, 0.44443, 0.44403, 0.44261, 0.44229, 0.44221, 0.44206, 0.44196, 0.44153, 0.44148, 0.44077, 0.43995, 0.4383, 0.43636, 0.42915", \
          "0.52598, 0.52564, 0.52528, 0.52487, 0.52342, 0.52309, 0.52301, 0.52286, 0.52276, 0.52232, 0.52227, 0.52155, 0.52071, 0.51903, 0.51706, 0.50972", \
          "0.55362, 0.55328, 0.55291, 0.5525, 0.55105, 0.55072, 0.55063, 0.55048, 0.55038, 0.54994, 0.54988, 0.54916, 0.54832, 0.54663, 0.54465, 0.53726", \
          "0.80588, 0.80553, 0.80514, 0.80471, 0.80318, 0.80283, 0.80274, 0.80258, 0.80248, 0.80201, 0.80195, 0.8012, 0.80031, 0.79853, 0.79645, 0.78869", \
          "0.97459, 0.97423, 0.97383, 0.97338, 0.97181, 0.97145, 0.97136, 0.97119, 0.97109, 0.97061, 0.97055, 0.96977, 0.96885, 0.96702, 0.96488, 0.9569" \
          );
        }
        fall_power (power_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "0.81874, 0.81867, 0.8186, 0.81852, 0.81824, 0.81818, 0.81816, 0.81813, 0.81811, 0.81803, 0.81802, 0.81788, 0.81772, 0.8174, 0.81702, 0.81562", \
          "0.80995, 0.80984, 0.80973, 0.80962, 0.80929, 0.80922, 0.8092, 0.80917, 0.80915, 0.80905, 0.80904, 0.8089, 0.80873, 0.80839, 0.808, 0.80658", \
          "0.81532, 0.8151, 0.81491, 0.81473, 0.81423, 0.81414, 0.81411, 0.81407, 0.81405, 0.81393, 0.81392, 0.81374, 0.81354, 0.81316, 0.81275, 0.81127", \
          "0.84813, 0.8476, 0.84715, 0.84674, 0.84573, 0.84555, 0.84551, 0.84544, 0.84539, 0.8452, 0.84517, 0.84489, 0.84459, 0.84406, 0.84353, 0.84183", \
          "0.88978, 0.88894, 0.8882, 0.88752, 0.88589, 0.88561, 0.88555, 0.88543, 0.88536, 0.88506, 0.88502, 0.88459, 0.88416, 0.88343, 0.88272, 0.8807", \
          "0.94144, 0.94024, 0.93918, 0.9382, 0.93578, 0.93537, 0.93528, 0.93511, 0.935, 0.93456, 0.93451, 0.93388, 0.93326, 0.93224, 0.93131, 0.92882", \
          "0.96932, 0.96796, 0.96673, 0.96559, 0.96275, 0.96228, 0.96216, 0.96196, 0.96184, 0.96132, 0.96125, 0.96052, 0.95979, 0.95861, 0.95753, 0.95476", \
          "1.0354, 1.0337, 1.0321, 1.0306, 1.0268, 1.0262, 1.026, 1.0257, 1.0256, 1.0248, 1.0248, 1.0238, 1.0228, 1.0212, 1.0197, 1.0162", \
          "1.1248, 1.1226, 1.1206, 1.1187, 1.1137, 1.1128, 1.1126, 1.1122, 1.112, 1.111, 1.1109, 1.1095, 1.1081, 1.1059, 1.104, 1.0993", \
          "1.1549, 1.1527, 1.1505, 1.1485, 1.1431, 1.1421, 1.1419, 1.1415, 1.1412, 1.1402, 1.14, 1.1385, 1.137, 1.1346, 1.1325, 1.1274", \
          "1.4255, 1.4224, 1.4194, 1.4164, 1.4079, 1.4063, 1.406, 1.4053, 1.4049, 1.4031, 1.4029, 1.4003, 1.3976, 1.3933, 1.3894, 1.3802", \
          "1.6035, 1.6001, 1.5966, 1.5931, 1.583, 1.5811, 1.5807, 1.5798, 1.5793, 1.5771, 1.5768, 1.5736, 1.5702, 1.5647, 1.5596, 1.5475" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "5.2925, 6.3691, 7.5371, 8.8346, 13.432, 14.484, 14.746, 15.228, 15.535, 16.936, 17.111, 19.386, 22.055, 27.39, 33.642, 56.979", \
          "6.2006, 7.3418, 8.5628, 9.9055, 14.601, 15.667, 15.933, 16.42, 16.731, 18.146, 18.323, 20.618, 23.305, 28.666, 34.938, 58.314", \
          "7.1155, 8.3637, 9.6763, 11.099, 15.977, 17.071, 17.343, 17.842, 18.159, 19.604, 19.784, 22.117, 24.84, 30.254, 36.568, 60.023", \
          "8.4528, 9.9142, 11.419, 13.018, 18.326, 19.49, 19.779, 20.307, 20.642, 22.161, 22.35, 24.785, 27.606, 33.167, 39.603, 63.294", \
          "9.4189, 11.058, 12.727, 14.485, 20.205, 21.441, 21.747, 22.305, 22.658, 24.256, 24.454, 26.999, 29.928, 35.658, 42.237, 66.223", \
          "10.33, 12.141, 13.974, 15.891, 22.043, 23.357, 23.681, 24.273, 24.646, 26.333, 26.542, 29.213, 32.268, 38.201, 44.958, 69.328", \
          "10.759, 12.65, 14.56, 16.552, 22.914, 24.266, 24.6, 25.208, 25.592, 27.323, 27.537, 30.272, 33.393, 39.433, 46.287, 70.87", \
          "11.679, 13.74, 15.811, 17.961, 24.769, 26.206, 26.56, 27.204, 27.611, 29.44, 29.666, 32.544, 35.812, 42.098, 49.177, 74.281", \
          "12.798, 15.057, 17.315, 19.649, 26.98, 28.516, 28.894, 29.582, 30.015, 31.963, 32.203, 35.255, 38.707, 45.305, 52.681, 78.499", \
          "13.156, 15.477, 17.793, 20.184, 27.674, 29.241, 29.627, 30.328, 30.769, 32.754, 32.998, 36.105, 39.615, 46.314, 53.786, 79.845", \
          "16.144, 18.956, 21.723, 24.546, 33.242, 35.04, 35.482, 36.283, 36.788, 39.05, 39.328, 42.851, 46.809, 54.296, 62.555, 90.701", \
          "18, 21.101, 24.128, 27.194, 36.542, 38.463, 38.934, 39.789, 40.327, 42.736, 43.031, 46.776, 50.973, 58.89, 67.591, 96.995" \
          );
        }
        cell_fall (delay_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "4.6894, 5.5671, 6.5168, 7.5702, 11.296, 12.148, 12.36, 12.751, 12.999, 14.133, 14.275, 16.117, 18.277, 22.594, 27.653, 46.537", \
          "6.1153, 7.1076, 8.1519, 9.2861, 13.188, 14.066, 14.284, 14.685, 14.94, 16.1, 16.245, 18.122, 20.315, 24.68, 29.776, 48.729", \
          "7.3162, 8.4848, 9.686, 10.963, 15.208, 16.141, 16.372, 16.796, 17.064, 18.284, 18.435, 20.391, 22.66, 27.138, 32.326, 51.458", \
          "8.7781, 10.24, 11.72, 13.268, 18.24, 19.302, 19.565, 20.042, 20.344, 21.708, 21.876, 24.035, 26.504, 31.298, 36.758, 56.455", \
          "9.6911, 11.358, 13.042, 14.796, 20.374, 21.552, 21.842, 22.37, 22.703, 24.202, 24.387, 26.744, 29.416, 34.547, 40.313, 60.695", \
          "10.484, 12.33, 14.191, 16.13, 22.272, 23.564, 23.882, 24.459, 24.824, 26.46, 26.662, 29.223, 32.114, 37.618, 43.739, 64.974", \
          "10.842, 12.766, 14.705, 16.724, 23.119, 24.463, 24.794, 25.395, 25.774, 27.475, 27.684, 30.343, 33.339, 39.029, 45.331, 67.023", \
          "11.586, 13.668, 15.761, 17.939, 24.837, 26.286, 26.643, 27.291, 27.699, 29.532, 29.758, 32.62, 35.839, 41.929, 48.634, 71.384", \
          "12.464, 14.72, 16.98, 19.328, 26.761, 28.325, 28.709, 29.408, 29.849, 31.827, 32.07, 35.159, 38.631, 45.188, 52.378, 76.49", \
          "12.741, 15.05, 17.359, 19.756, 27.345, 28.941, 29.334, 30.048, 30.498, 32.518, 32.767, 35.922, 39.47, 46.168, 53.509, 78.059", \
          "15.009, 17.72, 20.393, 23.143, 31.792, 33.612, 34.06, 34.874, 35.388, 37.695, 37.979, 41.59, 45.658, 53.355, 61.798, 89.792", \
          "16.399, 19.339, 22.211, 25.145, 34.31, 36.234, 36.707, 37.568, 38.111, 40.552, 40.852, 44.675, 48.986, 57.16, 66.146, 95.982" \
          );
        }
        rise_transition (delay_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "7.2325, 9.618, 12.213, 15.102, 25.365, 27.715, 28.302, 29.379, 30.065, 33.199, 33.59, 38.682, 44.656, 56.603, 70.606, 122.9", \
          "8.1165, 10.503, 13.099, 15.988, 26.251, 28.601, 29.189, 30.266, 30.952, 34.085, 34.477, 39.569, 45.543, 57.49, 71.493, 123.79", \
          "9.273, 11.662, 14.26, 17.15, 27.416, 29.766, 30.354, 31.431, 32.117, 35.251, 35.643, 40.735, 46.709, 58.656, 72.66, 124.95", \
          "11.563, 13.964, 16.569, 19.465, 29.739, 32.091, 32.679, 33.756, 34.442, 37.577, 37.969, 43.063, 49.038, 60.987, 74.992, 127.29", \
          "13.7, 16.119, 18.735, 21.639, 31.927, 34.28, 34.868, 35.947, 36.633, 39.77, 40.162, 45.257, 51.234, 63.185, 77.192, 129.49", \
          "16.053, 18.5, 21.135, 24.051, 34.36, 36.716, 37.305, 38.385, 39.071, 42.21, 42.603, 47.701, 53.681, 65.636, 79.645, 131.95", \
          "17.255, 19.721, 22.367, 25.291, 35.614, 37.971, 38.561, 39.641, 40.328, 43.468, 43.861, 48.962, 54.943, 66.9, 80.911, 133.22", \
          "19.99, 22.506, 25.183, 28.13, 38.491, 40.853, 41.443, 42.525, 43.213, 46.358, 46.751, 51.858, 57.843, 69.807, 83.823, 136.14", \
          "23.513, 26.113, 28.844, 31.829, 42.253, 44.623, 45.215, 46.3, 46.99, 50.142, 50.536, 55.652, 61.646, 73.62, 87.644, 139.97", \
          "24.668, 27.302, 30.054, 33.053, 43.502, 45.875, 46.468, 47.554, 48.245, 51.4, 51.794, 56.913, 62.91, 74.889, 88.916, 141.25", \
          "34.464, 37.489, 40.489, 43.662, 54.405, 56.815, 57.416, 58.516, 59.215, 62.405, 62.803, 67.964, 73.999, 86.029, 100.09, 152.49", \
          "40.444, 43.821, 47.044, 50.374, 61.381, 63.824, 64.432, 65.545, 66.252, 69.471, 69.873, 75.072, 81.14, 93.216, 107.32, 159.77" \
          );
        }
        fall_transition (delay_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "6.8775, 8.7792, 10.848, 13.15, 21.33, 23.203, 23.671, 24.53, 25.076, 27.574, 27.886, 31.944, 36.705, 46.226, 57.387, 99.062", \
          "8.071, 9.9811, 12.055, 14.362, 22.55, 24.424, 24.892, 25.751, 26.298, 28.796, 29.108, 33.168, 37.93, 47.453, 58.614, 100.29", \
          "9.5774, 11.511, 13.602, 15.921, 24.132, 26.009, 26.478, 27.339, 27.886, 30.387, 30.7, 34.763, 39.528, 49.056, 60.221, 101.9", \
          "12.412, 14.421, 16.568, 18.931, 27.225, 29.114, 29.586, 30.45, 31, 33.513, 33.826, 37.904, 42.682, 52.227, 63.406, 105.11", \
          "14.919, 17.02, 19.238, 21.658, 30.068, 31.972, 32.448, 33.319, 33.873, 36.401, 36.717, 40.815, 45.611, 55.183, 66.382, 108.13", \
          "17.569, 19.783, 22.092, 24.589, 33.157, 35.085, 35.566, 36.446, 37.005, 39.557, 39.875, 44.003, 48.827, 58.438, 69.667, 111.47", \
          "18.888, 21.163, 23.522, 26.061, 34.722, 36.663, 37.147, 38.032, 38.595, 41.16, 41.48, 45.626, 50.466, 60.101, 71.349, 113.18", \
          "21.823, 24.237, 26.715, 29.358, 38.249, 40.225, 40.716, 41.616, 42.187, 44.788, 45.112, 49.305, 54.189, 63.887, 75.185, 117.11", \
          "25.513, 28.104, 30.738, 33.523, 42.742, 44.77, 45.274, 46.194, 46.778, 49.432, 49.763, 54.027, 58.978, 68.776, 80.153, 122.23", \
          "26.709, 29.356, 32.042, 34.874, 44.207, 46.253, 46.761, 47.69, 48.278, 50.952, 51.284, 55.574, 60.55, 70.384, 81.791, 123.92", \
          "36.767, 39.848, 42.951, 46.184, 56.546, 58.766, 59.315, 60.315, 60.948, 63.809, 64.163, 68.711, 73.936, 84.148, 95.869, 138.62", \
          "42.993, 46.301, 49.634, 53.099, 64.111, 66.448, 67.024, 68.074, 68.738, 71.729, 72.099, 76.83, 82.236, 92.733, 104.7, 147.94" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A";
        rise_power (power_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "0.52292, 0.5237, 0.52457, 0.52555, 0.52908, 0.5299, 0.5301, 0.53048, 0.53072, 0.53181, 0.53194, 0.53372, 0.53581, 0.53998, 0.54489, 0.56323", \
          "0.51603, 0.51613, 0.51645, 0.51697, 0.51953, 0.5202, 0.52038, 0.52069, 0.5209, 0.52185, 0.52197, 0.52356, 0.52547, 0.5294, 0.53412, 0.55211", \
          "0.52045, 0.51909, 0.51817, 0.5176, 0.51772, 0.51802, 0.51811, 0.51827, 0.51838, 0.51894, 0.51902, 0.5201, 0.52153, 0.52476, 0.52891, 0.54586", \
          "0.55046, 0.54592, 0.54209, 0.53881, 0.53224, 0.53143, 0.53126, 0.53097, 0.5308, 0.53018, 0.53012, 0.52959, 0.52948, 0.53038, 0.53262, 0.54581", \
          "0.59099, 0.5838, 0.57738, 0.57156, 0.5581, 0.55607, 0.55561, 0.55481, 0.55432, 0.55235, 0.55213, 0.54971, 0.54773, 0.5457, 0.54545, 0.55353", \
          "0.64297, 0.63336, 0.62446, 0.61609, 0.59523, 0.59182, 0.59103, 0.58963, 0.58878, 0.58522, 0.58481, 0.58011, 0.57582, 0.57008, 0.56655, 0.56761", \
          "0.67152, 0.66083, 0.65082, 0.64127, 0.61682, 0.61271, 0.61175, 0.61006, 0.60902, 0.60464, 0.60413, 0.59824, 0.59272, 0.58497, 0.57962, 0.57664", \
          "0.74, 0.72725, 0.71503, 0.70309, 0.67108, 0.66545, 0.66412, 0.66176, 0.6603, 0.6541, 0.65338, 0.64479, 0.63646, 0.62397, 0.61424, 0.60121", \
          "0.83375, 0.81892, 0.80439, 0.7899, 0.74936, 0.74194, 0.74017, 0.73701, 0.73506, 0.72665, 0.72565, 0.71373, 0.70183, 0.68317, 0.66753, 0.64021", \
          "0.86561, 0.85021, 0.83504, 0.81982, 0.77675, 0.76878, 0.76688, 0.76348, 0.76137, 0.75227, 0.7512, 0.73823, 0.72518, 0.70452, 0.68691, 0.65467", \
          "1.1536, 1.1347, 1.1155, 1.0956, 1.0354, 1.0236, 1.0207, 1.0156, 1.0124, 0.99828, 0.99659, 0.97578, 0.95399, 0.91733, 0.88336, 0.80713", \
          "1.3442, 1.3239, 1.3031, 1.2812, 1.2134, 1.1998, 1.1964, 1.1905, 1.1867, 1.1702, 1.1682, 1.1434, 1.1171, 1.0718, 1.0285, 0.92486" \
          );
        }
        fall_power (power_template_12x16) {
          index_1 ("2.4, 10, 20, 40, 58.9, 80, 90.9, 116, 149, 160, 257, 320");
          index_2 ("0.1884, 0.432, 0.697, 0.992, 2.04, 2.28, 2.34, 2.45, 2.52, 2.84, 2.88, 3.4, 4.01, 5.23, 6.66, 12");
          values ( \
          "-0.087877, -0.087487, -0.087045, -0.086539, -0.084686, -0.084255, -0.084147, -0.083949, -0.083823, -0.083245, -0.083172, -0.08223, -0.08112, -0.078895, -0.07628, -0.066488", \
          "-0.084065, -0.084392, -0.084528, -0.084505, -0.083672, -0.08339, -0.083316, -0.083178, -0.083088, -0.082659, -0.082604, -0.081856, -0.080927, -0.07896, -0.076546, -0.067123", \
          "-0.072742, -0.074592, -0.076026, -0.077142, -0.078872, -0.078983, -0.079, -0.079021, -0.079028, -0.079004, -0.078995, -0.078785, -0.078359, -0.07713, -0.075303, -0.066979", \
          "-0.037827, -0.043014, -0.047501, -0.051459, -0.060205, -0.061473, -0.06176, -0.062259, -0.062559, -0.063771, -0.063906, -0.06538, -0.066572, -0.067786, -0.067969, -0.063576", \
          "0.0032918, -0.0046734, -0.01187, -0.018498, -0.034465, -0.037011, -0.037601, -0.038638, -0.03927, -0.041902, -0.042204, -0.045664, -0.048819, -0.053099, -0.055896, -0.056865", \
          "0.054137, 0.043623, 0.033826, 0.024526, 0.00080322, -0.0031965, -0.0041341, -0.0057931, -0.0068101, -0.01111, -0.01161, -0.017458, -0.023032, -0.031202, -0.037431, -0.045762", \
          "0.081694, 0.070063, 0.059093, 0.048557, 0.021075, 0.016344, 0.01523, 0.013255, 0.012041, 0.0068835, 0.0062809, -0.00081592, -0.0076752, -0.017959, -0.026095, -0.038659", \
          "0.14733, 0.13353, 0.12025, 0.10721, 0.071795, 0.065468, 0.063968, 0.061296, 0.059647, 0.052579, 0.051746, 0.041825, 0.032009, 0.016762, 0.0040352, -0.019076", \
          "0.23661, 0.22064, 0.20494, 0.18922, 0.14487, 0.13666, 0.1347, 0.13119, 0.12902, 0.11964, 0.11852, 0.1051, 0.091542, 0.06982, 0.050897, 0.01281", \
          "0.26688, 0.2503, 0.23392, 0.21745, 0.17044, 0.16166, 0.15956, 0.1558, 0.15346, 0.14336, 0.14216, 0.12764, 0.11289, 0.08906, 0.068076, 0.02483", \
          "0.53964, 0.5194, 0.49878, 0.4774, 0.41247, 0.39964, 0.39653, 0.39094, 0.38744, 0.3721, 0.37025, 0.34752, 0.3236, 0.283, 0.24486, 0.15549", \
          "0.71982, 0.69812, 0.67578, 0.65234, 0.57941, 0.56467, 0.56109, 0.55461, 0.55056, 0.53267, 0.5305, 0.50364, 0.47497, 0.4253, 0.37737, 0.25925" \
          );
        }
      }
    }
  }

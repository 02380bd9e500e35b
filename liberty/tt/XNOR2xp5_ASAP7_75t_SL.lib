  cell (XNOR2xp5_ASAP7_75t_SL) {
    area : 0.13122;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 9161.6;
    leakage_power () {
      when : "!A & !B";
      value : 6680.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 10894;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 10804;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 8268.8;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.01234;
      rise_capacitance : 1.02159;
      fall_capacitance : 1.00308;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.90123;
      rise_capacitance : 0.88484;
      fall_capacitance : 0.91762;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!(A ^ B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.1729, 7.4402, 9.7074, 10.378, 12.411, 13.965, 15.144, 17.179, 23.443, 32.916, 47.416, 69.457", \
          "7.0204, 8.3223, 10.631, 11.311, 13.366, 14.933, 16.12, 18.167, 24.455, 33.947, 48.461, 70.513", \
          "8.0382, 9.405, 11.795, 12.493, 14.593, 16.187, 17.391, 19.463, 25.801, 35.335, 49.883, 71.959", \
          "9.3092, 10.781, 13.31, 14.04, 16.222, 17.866, 19.102, 21.221, 27.66, 37.28, 51.897, 74.027", \
          "9.735, 11.245, 13.827, 14.571, 16.785, 18.449, 19.699, 21.837, 28.318, 37.976, 52.625, 74.779", \
          "11.284, 12.941, 15.731, 16.525, 18.873, 20.622, 21.928, 24.151, 30.822, 40.655, 55.454, 77.726", \
          "12.311, 14.066, 16.998, 17.829, 20.272, 22.084, 23.432, 25.719, 32.54, 42.517, 57.444, 79.822", \
          "12.474, 14.244, 17.199, 18.035, 20.494, 22.316, 23.671, 25.969, 32.815, 42.816, 57.765, 80.162", \
          "14.439, 16.387, 19.605, 20.51, 23.155, 25.1, 26.54, 28.97, 36.136, 46.461, 61.716, 84.376", \
          "17.036, 19.194, 22.73, 23.718, 26.592, 28.694, 30.244, 32.848, 40.451, 51.249, 66.98, 90.074", \
          "20.487, 22.893, 26.795, 27.879, 31.021, 33.307, 34.989, 37.803, 45.957, 57.391, 73.809, 97.575", \
          "25.228, 27.932, 32.265, 33.46, 36.908, 39.407, 41.239, 44.298, 53.11, 65.35, 82.704, 107.46" \
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.0933, 6.0837, 7.8544, 8.3781, 9.9644, 11.177, 12.097, 13.684, 18.568, 25.951, 37.25, 54.423", \
          "5.6275, 6.6601, 8.484, 9.0197, 10.636, 11.866, 12.797, 14.401, 19.319, 26.73, 38.052, 55.242", \
          "6.148, 7.26, 9.1876, 9.7475, 11.424, 12.691, 13.645, 15.283, 20.274, 27.747, 39.119, 56.347", \
          "6.6178, 7.8563, 9.9579, 10.56, 12.344, 13.678, 14.676, 16.379, 21.512, 29.11, 40.586, 57.894", \
          "6.7332, 8.0178, 10.185, 10.803, 12.629, 13.99, 15.006, 16.736, 21.928, 29.581, 41.103, 58.448", \
          "6.9968, 8.453, 10.873, 11.555, 13.552, 15.023, 16.114, 17.956, 23.408, 31.308, 43.047, 60.568", \
          "7.0559, 8.624, 11.214, 11.94, 14.057, 15.608, 16.753, 18.68, 24.333, 32.432, 44.355, 62.03", \
          "7.0581, 8.6436, 11.26, 11.993, 14.129, 15.693, 16.847, 18.788, 24.474, 32.607, 44.561, 62.264", \
          "6.9596, 8.7445, 11.671, 12.486, 14.849, 16.567, 17.829, 19.939, 26.044, 34.617, 46.999, 65.08", \
          "6.5732, 8.592, 11.885, 12.798, 15.437, 17.346, 18.744, 21.071, 27.735, 36.933, 49.963, 68.654", \
          "5.8001, 8.0893, 11.801, 12.827, 15.782, 17.914, 19.471, 22.056, 29.406, 39.419, 53.359, 72.971", \
          "4.4938, 7.1077, 11.309, 12.465, 15.782, 18.167, 19.905, 22.786, 30.942, 41.962, 57.105, 78.033" \
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "9.7512, 12.63, 17.793, 19.322, 23.959, 27.508, 30.2, 34.85, 49.169, 70.835, 104.01, 154.46", \
          "11.001, 13.869, 19.014, 20.538, 25.16, 28.697, 31.381, 36.018, 50.301, 71.922, 105.05, 155.44", \
          "12.737, 15.59, 20.709, 22.226, 26.826, 30.349, 33.021, 37.64, 51.872, 73.431, 106.48, 156.8", \
          "15.271, 18.102, 23.184, 24.69, 29.26, 32.76, 35.417, 40.008, 54.167, 75.634, 108.58, 158.78", \
          "16.209, 19.032, 24.099, 25.602, 30.16, 33.652, 36.303, 40.884, 55.016, 76.449, 109.35, 159.51", \
          "19.958, 22.749, 27.761, 29.248, 33.761, 37.219, 39.846, 44.388, 58.41, 79.708, 112.46, 162.44", \
          "22.701, 25.467, 30.439, 31.915, 36.395, 39.829, 42.438, 46.951, 60.893, 82.092, 114.72, 164.59", \
          "23.152, 25.915, 30.88, 32.353, 36.828, 40.258, 42.865, 47.373, 61.302, 82.485, 115.1, 164.94", \
          "28.881, 31.593, 36.474, 37.924, 42.329, 45.709, 48.278, 52.726, 66.488, 87.464, 119.83, 169.42", \
          "37.039, 39.681, 44.442, 45.857, 50.163, 53.472, 55.989, 60.35, 73.875, 94.556, 126.58, 175.8", \
          "48.496, 51.038, 55.63, 56.998, 61.165, 64.372, 66.816, 71.056, 84.248, 104.52, 136.06, 184.75", \
          "64.814, 67.214, 71.565, 72.865, 76.834, 79.898, 82.237, 86.304, 99.021, 118.7, 149.55, 197.51" \
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.2623, 9.4407, 13.347, 14.504, 18.012, 20.697, 22.733, 26.251, 37.085, 53.476, 78.578, 116.75", \
          "8.448, 10.617, 14.507, 15.659, 19.154, 21.828, 23.858, 27.363, 38.161, 54.507, 79.552, 117.66", \
          "10.095, 12.251, 16.118, 17.264, 20.74, 23.4, 25.419, 28.907, 39.657, 55.939, 80.905, 118.92", \
          "12.499, 14.636, 18.47, 19.607, 23.055, 25.695, 27.699, 31.162, 41.84, 58.029, 82.879, 120.76", \
          "13.389, 15.518, 19.341, 20.474, 23.911, 26.544, 28.542, 31.996, 42.647, 58.802, 83.61, 121.44", \
          "16.946, 19.047, 22.821, 23.94, 27.336, 29.939, 31.915, 35.331, 45.878, 61.895, 86.532, 124.17", \
          "19.548, 21.629, 25.367, 26.475, 29.842, 32.422, 34.382, 37.771, 48.24, 64.157, 88.669, 126.16", \
          "19.976, 22.054, 25.786, 26.893, 30.254, 32.831, 34.788, 38.173, 48.629, 64.53, 89.021, 126.49", \
          "25.411, 27.445, 31.103, 32.189, 35.487, 38.018, 39.941, 43.269, 53.564, 69.254, 93.484, 130.65", \
          "33.151, 35.124, 38.676, 39.731, 42.94, 45.405, 47.279, 50.527, 60.592, 75.984, 99.842, 136.58", \
          "44.02, 45.907, 49.31, 50.323, 53.407, 55.779, 57.585, 60.718, 70.462, 85.434, 108.77, 144.91", \
          "59.501, 61.265, 64.456, 65.408, 68.313, 70.553, 72.263, 75.234, 84.519, 98.893, 121.48, 156.77" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "!B";
        rise_power (power_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.397, 0.39701, 0.39707, 0.3971, 0.3972, 0.39728, 0.39735, 0.39748, 0.3979, 0.39859, 0.39967, 0.40134", \
          "0.39797, 0.39713, 0.39615, 0.39594, 0.39547, 0.39522, 0.39508, 0.3949, 0.3947, 0.39487, 0.39555, 0.39692", \
          "0.41446, 0.41178, 0.40837, 0.4076, 0.4057, 0.40458, 0.40387, 0.40287, 0.40093, 0.3996, 0.39908, 0.39954", \
          "0.45273, 0.44709, 0.43948, 0.43767, 0.43308, 0.43026, 0.42842, 0.42574, 0.42006, 0.41537, 0.41199, 0.41023", \
          "0.46934, 0.46264, 0.45346, 0.45125, 0.44559, 0.44208, 0.43978, 0.4364, 0.42911, 0.4229, 0.41821, 0.41539", \
          "0.54335, 0.5329, 0.51784, 0.51408, 0.5042, 0.49787, 0.49363, 0.48726, 0.47287, 0.45969, 0.44867, 0.44058", \
          "0.60235, 0.58962, 0.5708, 0.56602, 0.55324, 0.54492, 0.53929, 0.53071, 0.51087, 0.49201, 0.47556, 0.46276", \
          "0.61232, 0.59925, 0.57986, 0.57492, 0.56169, 0.55305, 0.54719, 0.53825, 0.51751, 0.49769, 0.4803, 0.46668", \
          "0.7432, 0.7265, 0.7008, 0.69407, 0.67565, 0.66331, 0.65479, 0.64155, 0.60964, 0.57738, 0.54732, 0.52208", \
          "0.93781, 0.91752, 0.88526, 0.87658, 0.85238, 0.83575, 0.82408, 0.8056, 0.7593, 0.70971, 0.66059, 0.6166", \
          "1.2185, 1.195, 1.1565, 1.1459, 1.1159, 1.0948, 1.0797, 1.0555, 0.99243, 0.92097, 0.84563, 0.77367", \
          "1.6248, 1.5985, 1.5544, 1.542, 1.5065, 1.4809, 1.4625, 1.4324, 1.3512, 1.2541, 1.1452, 1.034" \
          );
        }
        fall_power (power_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.00056696, 0.00065149, 0.00086299, 0.00093472, 0.0011678, 0.0013574, 0.0015057, 0.0017686, 0.00261, 0.0039261, 0.0059783, 0.0091277", \
          "0.0086892, 0.0079071, 0.0070493, 0.0068819, 0.0065299, 0.0063751, 0.0063049, 0.0062551, 0.0064534, 0.0072409, 0.0088802, 0.011725", \
          "0.027736, 0.025066, 0.021717, 0.020967, 0.019148, 0.018101, 0.017454, 0.016563, 0.014973, 0.01423, 0.014633, 0.016542", \
          "0.065452, 0.059745, 0.052083, 0.050272, 0.045689, 0.042896, 0.041091, 0.038474, 0.033053, 0.02885, 0.026334, 0.025957", \
          "0.081355, 0.074568, 0.065295, 0.063073, 0.057398, 0.053897, 0.051616, 0.048275, 0.041201, 0.035447, 0.03158, 0.030118", \
          "0.15148, 0.14084, 0.12554, 0.12173, 0.11172, 0.10532, 0.10105, 0.094646, 0.080299, 0.067391, 0.057023, 0.050157", \
          "0.20711, 0.19413, 0.17498, 0.17011, 0.15714, 0.1487, 0.14299, 0.13432, 0.11438, 0.095644, 0.079708, 0.068012", \
          "0.21651, 0.20318, 0.18343, 0.17841, 0.16497, 0.1562, 0.15027, 0.14123, 0.12036, 0.10064, 0.08374, 0.071192", \
          "0.33975, 0.3227, 0.29648, 0.28962, 0.27085, 0.25829, 0.24963, 0.23618, 0.20384, 0.17136, 0.14147, 0.117", \
          "0.523, 0.50226, 0.46931, 0.46046, 0.43577, 0.4188, 0.4069, 0.38808, 0.34098, 0.29073, 0.24127, 0.19757", \
          "0.78744, 0.76337, 0.72403, 0.71322, 0.68253, 0.66097, 0.6456, 0.62087, 0.5566, 0.4839, 0.40755, 0.33515", \
          "1.1703, 1.1434, 1.0983, 1.0857, 1.0493, 1.0232, 1.0044, 0.97359, 0.89076, 0.79174, 0.68092, 0.56826" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "10.112, 10.82, 12.089, 12.465, 13.604, 14.476, 15.138, 16.281, 19.8, 25.124, 33.278, 45.679", \
          "10.579, 11.286, 12.553, 12.928, 14.065, 14.934, 15.593, 16.732, 20.237, 25.539, 33.66, 46.019", \
          "11.095, 11.808, 13.082, 13.458, 14.598, 15.469, 16.128, 17.267, 20.766, 26.052, 34.142, 46.454", \
          "11.634, 12.363, 13.66, 14.042, 15.196, 16.076, 16.741, 17.887, 21.398, 26.683, 34.752, 47.018", \
          "11.784, 12.519, 13.826, 14.211, 15.372, 16.256, 16.925, 18.075, 21.595, 26.885, 34.952, 47.206", \
          "12.178, 12.942, 14.294, 14.691, 15.885, 16.79, 17.473, 18.646, 22.216, 27.544, 35.625, 47.859", \
          "12.31, 13.095, 14.48, 14.886, 16.104, 17.026, 17.721, 18.912, 22.526, 27.895, 36.004, 48.242", \
          "12.322, 13.11, 14.5, 14.907, 16.13, 17.055, 17.752, 18.946, 22.567, 27.943, 36.058, 48.298", \
          "12.291, 13.114, 14.564, 14.987, 16.256, 17.215, 17.935, 19.167, 22.884, 28.36, 36.561, 48.852", \
          "11.844, 12.702, 14.213, 14.653, 15.974, 16.969, 17.716, 18.993, 22.831, 28.448, 36.794, 49.204", \
          "10.776, 11.658, 13.213, 13.667, 15.028, 16.055, 16.826, 18.142, 22.099, 27.873, 36.408, 49.015", \
          "8.8034, 9.686, 11.246, 11.703, 13.076, 14.114, 14.895, 16.231, 20.257, 26.154, 34.876, 47.73" \
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "12.097, 13.093, 14.877, 15.405, 17.007, 18.233, 19.163, 20.769, 25.714, 33.196, 44.653, 62.075", \
          "13.399, 14.396, 16.179, 16.707, 18.306, 19.529, 20.456, 22.057, 26.982, 34.428, 45.829, 63.17", \
          "15.022, 16.03, 17.828, 18.359, 19.965, 21.191, 22.12, 23.721, 28.638, 36.056, 47.398, 64.643", \
          "17.117, 18.15, 19.984, 20.524, 22.153, 23.392, 24.328, 25.941, 30.872, 38.278, 49.566, 66.7", \
          "17.832, 18.875, 20.724, 21.267, 22.905, 24.151, 25.092, 26.71, 31.652, 39.06, 50.335, 67.436", \
          "20.464, 21.544, 23.451, 24.01, 25.69, 26.963, 27.921, 29.567, 34.564, 42.002, 53.252, 70.249", \
          "22.224, 23.328, 25.274, 25.843, 27.551, 28.843, 29.815, 31.48, 36.523, 43.994, 55.246, 72.189", \
          "22.504, 23.611, 25.563, 26.133, 27.846, 29.141, 30.115, 31.783, 36.834, 44.311, 55.564, 72.5", \
          "25.88, 27.023, 29.034, 29.621, 31.38, 32.708, 33.705, 35.411, 40.549, 48.101, 59.382, 76.25", \
          "30.326, 31.495, 33.552, 34.153, 35.952, 37.309, 38.327, 40.066, 45.292, 52.931, 64.256, 81.069", \
          "36.199, 37.373, 39.442, 40.047, 41.859, 43.227, 44.254, 46.008, 51.277, 58.961, 70.305, 87.044", \
          "44.212, 45.354, 47.374, 47.965, 49.742, 51.085, 52.094, 53.822, 59.024, 66.63, 77.865, 94.421" \
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.7341, 7.2721, 10.032, 10.85, 13.331, 15.23, 16.671, 19.16, 26.825, 38.425, 56.188, 83.195", \
          "5.9331, 7.4583, 10.202, 11.016, 13.487, 15.38, 16.818, 19.301, 26.956, 38.546, 56.301, 83.302", \
          "6.2071, 7.715, 10.436, 11.245, 13.703, 15.589, 17.021, 19.497, 27.136, 38.714, 56.458, 83.452", \
          "6.6021, 8.0859, 10.775, 11.577, 14.017, 15.891, 17.316, 19.782, 27.399, 38.958, 56.688, 83.67", \
          "6.7466, 8.2219, 10.9, 11.699, 14.132, 16.002, 17.425, 19.887, 27.496, 39.048, 56.772, 83.75", \
          "7.3167, 8.7594, 11.394, 12.183, 14.59, 16.444, 17.857, 20.304, 27.882, 39.407, 57.11, 84.071", \
          "7.7254, 9.146, 11.75, 12.532, 14.921, 16.765, 18.17, 20.607, 28.162, 39.668, 57.356, 84.306", \
          "7.792, 9.2091, 11.809, 12.589, 14.975, 16.817, 18.221, 20.656, 28.208, 39.711, 57.396, 84.344", \
          "8.6205, 9.997, 12.539, 13.306, 15.657, 17.477, 18.866, 21.281, 28.788, 40.253, 57.907, 84.832", \
          "9.7478, 11.078, 13.549, 14.298, 16.604, 18.396, 19.767, 22.155, 29.604, 41.018, 58.63, 85.524", \
          "11.226, 12.513, 14.909, 15.638, 17.891, 19.648, 20.997, 23.351, 30.727, 42.076, 59.635, 86.488", \
          "13.12, 14.391, 16.725, 17.434, 19.632, 21.353, 22.677, 24.992, 32.281, 43.551, 61.044, 87.846" \
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.7677, 9.9359, 13.829, 14.983, 18.483, 21.163, 23.197, 26.71, 37.532, 53.909, 78.989, 117.12", \
          "7.9998, 10.141, 14, 15.146, 18.628, 21.296, 23.322, 26.825, 37.624, 53.982, 79.047, 117.17", \
          "8.3173, 10.423, 14.235, 15.371, 18.826, 21.478, 23.494, 26.982, 37.751, 54.083, 79.128, 117.23", \
          "8.7705, 10.825, 14.572, 15.693, 19.11, 21.74, 23.742, 27.209, 37.934, 54.229, 79.245, 117.33", \
          "8.9351, 10.972, 14.696, 15.811, 19.215, 21.836, 23.833, 27.292, 38.001, 54.283, 79.288, 117.36", \
          "9.5767, 11.545, 15.179, 16.273, 19.624, 22.214, 24.19, 27.62, 38.266, 54.495, 79.458, 117.5", \
          "10.029, 11.952, 15.523, 16.602, 19.916, 22.484, 24.445, 27.854, 38.456, 54.648, 79.58, 117.6", \
          "10.102, 12.017, 15.579, 16.656, 19.964, 22.528, 24.487, 27.892, 38.487, 54.673, 79.6, 117.62", \
          "10.996, 12.826, 16.269, 17.317, 20.554, 23.074, 25.004, 28.368, 38.874, 54.985, 79.852, 117.83", \
          "12.162, 13.895, 17.191, 18.204, 21.349, 23.812, 25.705, 29.014, 39.404, 55.414, 80.199, 118.11", \
          "13.587, 15.229, 18.369, 19.34, 22.376, 24.77, 26.618, 29.86, 40.104, 55.985, 80.667, 118.5", \
          "15.186, 16.796, 19.806, 20.738, 23.661, 25.98, 27.777, 30.942, 41.012, 56.739, 81.291, 119.02" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "B";
        rise_power (power_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.23448, 0.23473, 0.23517, 0.23531, 0.23571, 0.23602, 0.23626, 0.23667, 0.23792, 0.23983, 0.24276, 0.24721", \
          "0.22769, 0.22784, 0.22817, 0.22828, 0.22862, 0.2289, 0.22911, 0.22949, 0.23068, 0.23254, 0.23543, 0.23985", \
          "0.23748, 0.23738, 0.23741, 0.23744, 0.23762, 0.23779, 0.23794, 0.23823, 0.23923, 0.24093, 0.2437, 0.24803", \
          "0.26922, 0.26863, 0.26801, 0.26789, 0.26769, 0.26764, 0.26765, 0.26772, 0.26828, 0.2696, 0.27206, 0.27616", \
          "0.2837, 0.28291, 0.28202, 0.28184, 0.28148, 0.28132, 0.28126, 0.28124, 0.28159, 0.28273, 0.28504, 0.28903", \
          "0.34935, 0.34773, 0.34568, 0.34522, 0.34411, 0.3435, 0.34313, 0.34265, 0.342, 0.34224, 0.3438, 0.3472", \
          "0.40202, 0.39981, 0.39689, 0.39621, 0.39453, 0.39354, 0.39292, 0.39206, 0.39055, 0.38999, 0.39086, 0.39371", \
          "0.41093, 0.40863, 0.40556, 0.40485, 0.40307, 0.40201, 0.40135, 0.40043, 0.39877, 0.39807, 0.39881, 0.40156", \
          "0.52783, 0.52442, 0.51964, 0.51847, 0.51547, 0.5136, 0.51239, 0.51061, 0.50693, 0.50427, 0.50324, 0.50452", \
          "0.7015, 0.69679, 0.68989, 0.68814, 0.68351, 0.68053, 0.67852, 0.67551, 0.66879, 0.66296, 0.65892, 0.65761", \
          "0.95186, 0.94579, 0.9365, 0.93408, 0.9275, 0.92312, 0.92012, 0.91549, 0.90456, 0.89405, 0.88524, 0.87955", \
          "1.3142, 1.3067, 1.295, 1.2918, 1.2831, 1.2771, 1.2729, 1.2663, 1.2499, 1.2329, 1.2169, 1.2042" \
          );
        }
        fall_power (power_template_12x12) {
          index_1 ("2.8, 10, 20, 34.6, 40, 61.6, 77.4, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.836, 0.961, 1.34, 1.63, 1.85, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.66017, 0.66048, 0.66118, 0.66139, 0.66205, 0.66256, 0.66295, 0.66362, 0.66569, 0.66882, 0.67363, 0.68095", \
          "0.66013, 0.65972, 0.65994, 0.66008, 0.66058, 0.66102, 0.66136, 0.66198, 0.66395, 0.66702, 0.67179, 0.67907", \
          "0.67771, 0.67609, 0.67527, 0.67522, 0.67534, 0.67557, 0.6758, 0.67626, 0.67796, 0.68083, 0.68546, 0.69265", \
          "0.71873, 0.71558, 0.71309, 0.71272, 0.71207, 0.7119, 0.71188, 0.712, 0.71306, 0.71545, 0.71974, 0.72669", \
          "0.73621, 0.73259, 0.72951, 0.729, 0.72805, 0.7277, 0.72758, 0.72755, 0.72832, 0.7305, 0.73462, 0.74145", \
          "0.81221, 0.80714, 0.80192, 0.80091, 0.79872, 0.79764, 0.79705, 0.79636, 0.79578, 0.79688, 0.80017, 0.8064", \
          "0.87127, 0.86542, 0.8589, 0.85756, 0.8545, 0.85288, 0.85193, 0.85073, 0.84904, 0.84919, 0.85172, 0.85739", \
          "0.88116, 0.8752, 0.86848, 0.86709, 0.86389, 0.86218, 0.86118, 0.85989, 0.85801, 0.858, 0.8604, 0.86596", \
          "1.0092, 1.0021, 0.9933, 0.99133, 0.98653, 0.98376, 0.98204, 0.97966, 0.97532, 0.97305, 0.97355, 0.97763", \
          "1.1959, 1.1879, 1.177, 1.1743, 1.1677, 1.1636, 1.161, 1.1572, 1.1494, 1.1436, 1.1409, 1.1424", \
          "1.4616, 1.4528, 1.4399, 1.4367, 1.4282, 1.4227, 1.419, 1.4134, 1.4011, 1.3904, 1.3829, 1.38", \
          "1.8428, 1.8334, 1.8189, 1.815, 1.8046, 1.7977, 1.7929, 1.7854, 1.7677, 1.7504, 1.7357, 1.726" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.1836, 7.4651, 8.171, 10.43, 10.749, 12.856, 14.853, 17.28, 23.585, 33.119, 47.71, 69.888", \
          "7.6219, 8.9807, 9.7202, 12.059, 12.387, 14.542, 16.573, 19.032, 25.39, 34.967, 49.591, 71.794", \
          "9.1968, 10.688, 11.488, 13.98, 14.326, 16.582, 18.687, 21.217, 27.7, 37.383, 52.094, 74.363", \
          "9.434, 10.947, 11.758, 14.278, 14.627, 16.902, 19.021, 21.564, 28.073, 37.778, 52.508, 74.791", \
          "11.67, 13.4, 14.316, 17.121, 17.505, 19.986, 22.267, 24.973, 31.791, 41.787, 56.769, 79.257", \
          "12.564, 14.377, 15.334, 18.256, 18.655, 21.225, 23.578, 26.361, 33.329, 43.475, 58.597, 81.201", \
          "14.46, 16.435, 17.474, 20.632, 21.061, 23.817, 26.326, 29.275, 36.588, 47.097, 62.568, 85.48", \
          "15.655, 17.721, 18.807, 22.099, 22.546, 25.412, 28.016, 31.068, 38.604, 49.358, 65.079, 88.22", \
          "18.61, 20.873, 22.058, 25.642, 26.127, 29.234, 32.049, 35.337, 43.402, 54.774, 71.162, 94.951", \
          "22.629, 25.113, 26.408, 30.307, 30.835, 34.205, 37.254, 40.81, 49.502, 61.664, 78.977, 103.74", \
          "28.114, 30.85, 32.265, 36.504, 37.075, 40.721, 44.014, 47.854, 57.231, 70.31, 88.79, 114.89", \
          "35.795, 38.837, 40.394, 45.013, 45.632, 49.571, 53.119, 57.253, 67.344, 81.429, 101.28, 129.11" \
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.8626, 5.8597, 6.4094, 8.169, 8.4177, 10.06, 11.616, 13.507, 18.419, 25.844, 37.205, 54.472", \
          "5.3362, 6.382, 6.9534, 8.7668, 9.0215, 10.698, 12.279, 14.193, 19.146, 26.605, 37.994, 55.282", \
          "5.7489, 6.887, 7.5006, 9.42, 9.687, 11.432, 13.063, 15.026, 20.063, 27.593, 39.04, 56.371", \
          "5.7979, 6.953, 7.5745, 9.5141, 9.7834, 11.542, 13.183, 15.155, 20.209, 27.754, 39.212, 56.553", \
          "6.0622, 7.4035, 8.1135, 10.286, 10.583, 12.5, 14.262, 16.353, 21.621, 29.357, 40.974, 58.438", \
          "6.0677, 7.4904, 8.2402, 10.52, 10.83, 12.825, 14.646, 16.796, 22.177, 30.015, 41.721, 59.254", \
          "5.9136, 7.5094, 8.3452, 10.863, 11.203, 13.374, 15.335, 17.628, 23.281, 31.38, 43.316, 61.036", \
          "5.7201, 7.4211, 8.3101, 10.978, 11.337, 13.622, 15.676, 18.064, 23.908, 32.195, 44.302, 62.165", \
          "5.0108, 6.9517, 7.9633, 10.984, 11.388, 13.949, 16.232, 18.864, 25.204, 34.002, 46.597, 64.884", \
          "3.71, 5.9325, 7.0891, 10.532, 10.992, 13.895, 16.468, 19.416, 26.429, 35.965, 49.309, 68.287", \
          "1.6086, 4.1557, 5.4786, 9.4081, 9.9317, 13.232, 16.149, 19.477, 27.332, 37.85, 52.263, 72.295", \
          "-1.6306, 1.3038, 2.8224, 7.3168, 7.9141, 11.673, 14.986, 18.758, 27.619, 39.372, 55.226, 76.793" \
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "10.252, 13.142, 14.738, 19.857, 20.581, 25.369, 29.912, 35.436, 49.8, 71.53, 104.8, 155.38", \
          "11.513, 14.404, 16, 21.12, 21.845, 26.633, 31.176, 36.7, 51.064, 72.794, 106.06, 156.64", \
          "13.258, 16.152, 17.749, 22.871, 23.596, 28.386, 32.929, 38.454, 52.819, 74.55, 107.82, 158.4", \
          "13.554, 16.448, 18.046, 23.169, 23.893, 28.683, 33.227, 38.752, 53.117, 74.848, 108.12, 158.7", \
          "16.723, 19.628, 21.23, 26.361, 27.087, 31.881, 36.427, 41.955, 56.324, 78.058, 111.33, 161.91", \
          "18.151, 21.063, 22.667, 27.804, 28.53, 33.327, 37.876, 43.405, 57.777, 79.512, 112.79, 163.37", \
          "21.399, 24.332, 25.944, 31.097, 31.825, 36.631, 41.184, 46.719, 61.098, 82.839, 116.12, 166.7", \
          "23.554, 26.504, 28.123, 33.29, 34.019, 38.832, 43.39, 48.929, 63.314, 85.06, 118.34, 168.93", \
          "29.089, 32.099, 33.741, 38.956, 39.69, 44.528, 49.102, 54.654, 69.061, 90.823, 124.12, 174.71", \
          "36.817, 39.949, 41.636, 46.948, 47.691, 52.578, 57.185, 62.765, 77.215, 99.009, 132.33, 182.94", \
          "47.36, 50.733, 52.512, 58.014, 58.777, 63.763, 68.433, 74.069, 88.605, 110.46, 143.82, 194.47", \
          "61.754, 65.612, 67.574, 73.462, 74.263, 79.448, 84.247, 89.994, 104.7, 126.69, 160.14, 210.85" \
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.4607, 8.6125, 9.8009, 13.613, 14.153, 17.718, 21.101, 25.214, 35.911, 52.092, 76.867, 114.53", \
          "7.4886, 9.6403, 10.829, 14.641, 15.18, 18.746, 22.128, 26.242, 36.939, 53.12, 77.895, 115.56", \
          "8.9161, 11.068, 12.256, 16.069, 16.608, 20.173, 23.556, 27.67, 38.366, 54.548, 79.322, 116.99", \
          "9.1588, 11.311, 12.499, 16.311, 16.851, 20.416, 23.799, 27.913, 38.609, 54.79, 79.565, 117.23", \
          "11.771, 13.923, 15.112, 18.924, 19.463, 23.029, 26.411, 30.525, 41.221, 57.403, 82.178, 119.84", \
          "12.956, 15.108, 16.296, 20.109, 20.648, 24.213, 27.596, 31.71, 42.406, 58.588, 83.363, 121.03", \
          "15.669, 17.82, 19.009, 22.821, 23.36, 26.926, 30.308, 34.422, 45.119, 61.3, 86.075, 123.74", \
          "17.482, 19.633, 20.822, 24.634, 25.173, 28.739, 32.121, 36.235, 46.932, 63.113, 87.888, 125.55", \
          "22.193, 24.344, 25.533, 29.345, 29.884, 33.45, 36.832, 40.946, 51.643, 67.824, 92.599, 130.26", \
          "28.902, 31.054, 32.242, 36.055, 36.594, 40.16, 43.542, 47.656, 58.352, 74.534, 99.309, 136.97", \
          "38.324, 40.476, 41.665, 45.477, 46.016, 49.582, 52.964, 57.078, 67.774, 83.956, 108.73, 146.4", \
          "51.744, 53.895, 55.084, 58.896, 59.435, 63.001, 66.383, 70.497, 81.193, 97.375, 122.15, 159.82" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A";
        rise_power (power_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.36688, 0.36686, 0.36689, 0.36707, 0.3671, 0.36733, 0.36757, 0.36788, 0.36873, 0.37008, 0.37217, 0.37538", \
          "0.36847, 0.36693, 0.36635, 0.36519, 0.36509, 0.36459, 0.36434, 0.36422, 0.36439, 0.36521, 0.36692, 0.36986", \
          "0.38656, 0.38228, 0.3805, 0.37648, 0.37605, 0.37382, 0.37237, 0.37114, 0.36945, 0.36878, 0.36934, 0.37145", \
          "0.39056, 0.38582, 0.38383, 0.37928, 0.37879, 0.37623, 0.37453, 0.37307, 0.37099, 0.37, 0.3703, 0.37222", \
          "0.44199, 0.43291, 0.42881, 0.41866, 0.4175, 0.41108, 0.40647, 0.40217, 0.39499, 0.38954, 0.38619, 0.3853", \
          "0.46827, 0.45761, 0.4527, 0.44023, 0.43878, 0.43063, 0.42464, 0.41896, 0.40915, 0.40125, 0.3958, 0.39325", \
          "0.53181, 0.51825, 0.51178, 0.49469, 0.49264, 0.48081, 0.4718, 0.46294, 0.44685, 0.43281, 0.42182, 0.41472", \
          "0.57587, 0.5608, 0.55349, 0.5338, 0.5314, 0.51737, 0.50648, 0.49559, 0.4753, 0.4569, 0.44181, 0.4312", \
          "0.69349, 0.67554, 0.66657, 0.64152, 0.63837, 0.61955, 0.60439, 0.58873, 0.55804, 0.52817, 0.50156, 0.48058", \
          "0.86486, 0.84433, 0.83382, 0.80352, 0.7996, 0.77572, 0.75584, 0.73465, 0.69105, 0.64556, 0.60189, 0.56432", \
          "1.1087, 1.086, 1.0741, 1.0391, 1.0345, 1.0057, 0.98113, 0.95415, 0.89605, 0.83135, 0.7646, 0.70252", \
          "1.4585, 1.434, 1.4211, 1.382, 1.3767, 1.3436, 1.3145, 1.2818, 1.2086, 1.1219, 1.0261, 0.93002" \
          );
        }
        fall_power (power_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.0046468, 0.0049982, 0.0052027, 0.0058898, 0.0059897, 0.0066611, 0.0073106, 0.008111, 0.010222, 0.013452, 0.01843, 0.026024", \
          "0.0030848, 0.0026872, 0.0025612, 0.0024479, 0.0024581, 0.0026359, 0.0029339, 0.0034069, 0.0049618, 0.0077354, 0.012357, 0.019687", \
          "0.016392, 0.014362, 0.013485, 0.011467, 0.011256, 0.010188, 0.0095675, 0.009162, 0.0091714, 0.010622, 0.014175, 0.020697", \
          "0.019513, 0.01718, 0.016159, 0.013768, 0.013513, 0.012193, 0.011383, 0.010793, 0.010471, 0.01163, 0.014943, 0.021281", \
          "0.061724, 0.056137, 0.053528, 0.04685, 0.046071, 0.041695, 0.038517, 0.035561, 0.030831, 0.027952, 0.027814, 0.031422", \
          "0.084266, 0.077318, 0.074022, 0.065408, 0.064385, 0.058552, 0.054203, 0.050045, 0.042982, 0.037859, 0.035724, 0.0377", \
          "0.14039, 0.1307, 0.12599, 0.11324, 0.11169, 0.1026, 0.095569, 0.088581, 0.075828, 0.064983, 0.057546, 0.055043", \
          "0.18025, 0.16901, 0.16347, 0.14825, 0.14636, 0.13524, 0.12648, 0.11762, 0.10097, 0.08602, 0.074619, 0.068647", \
          "0.28899, 0.27453, 0.26723, 0.24658, 0.24396, 0.22816, 0.21531, 0.2019, 0.17534, 0.14936, 0.12673, 0.11046", \
          "0.45085, 0.43321, 0.42413, 0.39773, 0.3943, 0.37326, 0.35561, 0.33668, 0.29736, 0.25602, 0.21648, 0.18359", \
          "0.68456, 0.66403, 0.65328, 0.62134, 0.6171, 0.59072, 0.56801, 0.54302, 0.48887, 0.42813, 0.36535, 0.30766", \
          "1.023, 0.99998, 0.98776, 0.95075, 0.94577, 0.91429, 0.88658, 0.85539, 0.78519, 0.70171, 0.60913, 0.51665" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "10.057, 10.762, 11.151, 12.4, 12.576, 13.744, 14.852, 16.199, 19.702, 25.003, 33.122, 45.47", \
          "10.854, 11.559, 11.947, 13.193, 13.37, 14.533, 15.637, 16.978, 20.462, 25.732, 33.803, 46.087", \
          "11.775, 12.489, 12.881, 14.137, 14.314, 15.482, 16.588, 17.93, 21.407, 26.654, 34.68, 46.891", \
          "11.915, 12.63, 13.023, 14.281, 14.459, 15.629, 16.736, 18.078, 21.556, 26.801, 34.821, 47.022", \
          "13.166, 13.909, 14.316, 15.611, 15.793, 16.99, 18.116, 19.477, 22.982, 28.231, 36.216, 48.333", \
          "13.618, 14.374, 14.788, 16.102, 16.286, 17.498, 18.636, 20.008, 23.534, 28.796, 36.779, 48.871", \
          "14.461, 15.246, 15.675, 17.033, 17.223, 18.469, 19.635, 21.037, 24.618, 29.925, 37.923, 49.985", \
          "14.913, 15.715, 16.153, 17.538, 17.732, 18.999, 20.184, 21.606, 25.226, 30.569, 38.59, 50.646", \
          "15.806, 16.643, 17.1, 18.542, 18.743, 20.059, 21.285, 22.753, 26.471, 31.914, 40.011, 52.089", \
          "16.644, 17.509, 17.982, 19.472, 19.68, 21.04, 22.307, 23.821, 27.645, 33.21, 41.424, 53.575", \
          "17.364, 18.239, 18.717, 20.227, 20.439, 21.82, 23.108, 24.649, 28.545, 34.21, 42.543, 54.801", \
          "17.943, 18.792, 19.257, 20.733, 20.94, 22.296, 23.565, 25.088, 28.959, 34.623, 42.991, 55.318" \
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "11.596, 12.569, 13.106, 14.829, 15.072, 16.684, 18.212, 20.071, 24.905, 32.22, 43.422, 60.458", \
          "12.781, 13.754, 14.291, 16.011, 16.255, 17.861, 19.384, 21.236, 26.047, 33.325, 44.471, 61.435", \
          "14.234, 15.218, 15.76, 17.491, 17.736, 19.348, 20.874, 22.725, 27.526, 34.773, 45.864, 62.742", \
          "14.462, 15.449, 15.992, 17.727, 17.972, 19.586, 21.113, 22.965, 27.766, 35.01, 46.093, 62.959", \
          "16.677, 17.697, 18.257, 20.035, 20.285, 21.929, 23.478, 25.349, 30.174, 37.412, 48.442, 65.2", \
          "17.566, 18.602, 19.169, 20.97, 21.223, 22.884, 24.445, 26.328, 31.173, 38.42, 49.441, 66.163", \
          "19.415, 20.485, 21.069, 22.92, 23.179, 24.877, 26.469, 28.384, 33.284, 40.569, 51.59, 68.258", \
          "20.543, 21.632, 22.227, 24.108, 24.371, 26.093, 27.704, 29.64, 34.58, 41.897, 52.93, 69.578", \
          "23.208, 24.336, 24.951, 26.893, 27.165, 28.939, 30.594, 32.577, 37.615, 45.024, 56.112, 72.745", \
          "26.6, 27.756, 28.387, 30.38, 30.658, 32.477, 34.173, 36.202, 41.343, 48.863, 60.043, 76.705", \
          "30.948, 32.108, 32.742, 34.748, 35.028, 36.864, 38.577, 40.63, 45.832, 53.436, 64.705, 81.423", \
          "36.74, 37.863, 38.478, 40.431, 40.705, 42.501, 44.184, 46.207, 51.358, 58.929, 70.19, 86.919" \
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.7264, 7.2619, 8.1105, 10.834, 11.22, 13.77, 16.189, 19.133, 26.789, 38.375, 56.116, 83.091", \
          "5.9188, 7.4395, 8.2814, 10.989, 11.372, 13.911, 16.323, 19.259, 26.902, 38.477, 56.209, 83.178", \
          "6.186, 7.6863, 8.5189, 11.203, 11.584, 14.108, 16.509, 19.434, 27.059, 38.619, 56.339, 83.298", \
          "6.2314, 7.7282, 8.5593, 11.239, 11.62, 14.141, 16.54, 19.464, 27.086, 38.643, 56.361, 83.319", \
          "6.7205, 8.1797, 8.9938, 11.631, 12.007, 14.501, 16.88, 19.785, 27.374, 38.903, 56.598, 83.539", \
          "6.9422, 8.3845, 9.1908, 11.809, 12.182, 14.664, 17.034, 19.931, 27.504, 39.02, 56.706, 83.639", \
          "7.45, 8.8533, 9.642, 12.216, 12.584, 15.037, 17.387, 20.264, 27.803, 39.29, 56.953, 83.868", \
          "7.7893, 9.1667, 9.9435, 12.488, 12.853, 15.287, 17.623, 20.486, 28.003, 39.47, 57.117, 84.021", \
          "8.6711, 9.981, 10.727, 13.195, 13.551, 15.936, 18.235, 21.065, 28.522, 39.939, 57.545, 84.419", \
          "9.9271, 11.141, 11.843, 14.202, 14.545, 16.86, 19.108, 21.889, 29.261, 40.606, 58.155, 84.985", \
          "11.691, 12.769, 13.41, 15.615, 15.941, 18.157, 20.333, 23.046, 30.299, 41.543, 59.01, 85.78", \
          "14.203, 15.089, 15.642, 17.629, 17.93, 20.005, 22.079, 24.694, 31.777, 42.877, 60.229, 86.912" \
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "8.665, 10.839, 12.04, 15.896, 16.441, 20.049, 23.473, 27.638, 38.47, 54.861, 79.96, 118.12", \
          "8.8088, 10.967, 12.161, 15.998, 16.541, 20.137, 23.551, 27.708, 38.524, 54.901, 79.99, 118.14", \
          "9.0086, 11.144, 12.328, 16.139, 16.679, 20.258, 23.66, 27.804, 38.599, 54.958, 80.031, 118.17", \
          "9.0425, 11.175, 12.357, 16.163, 16.703, 20.278, 23.678, 27.821, 38.612, 54.968, 80.038, 118.18", \
          "9.4081, 11.499, 12.663, 16.421, 16.956, 20.5, 23.877, 27.997, 38.749, 55.071, 80.115, 118.23", \
          "9.5739, 11.647, 12.802, 16.539, 17.071, 20.601, 23.967, 28.077, 38.812, 55.118, 80.149, 118.26", \
          "9.9534, 11.984, 13.119, 16.807, 17.333, 20.831, 24.174, 28.261, 38.954, 55.226, 80.228, 118.32", \
          "10.207, 12.21, 13.332, 16.987, 17.509, 20.985, 24.312, 28.383, 39.05, 55.298, 80.281, 118.35", \
          "10.866, 12.796, 13.884, 17.453, 17.965, 21.385, 24.67, 28.702, 39.298, 55.485, 80.419, 118.45", \
          "11.805, 13.63, 14.67, 18.117, 18.615, 21.955, 25.18, 29.155, 39.651, 55.751, 80.615, 118.6", \
          "13.124, 14.802, 15.775, 19.05, 19.528, 22.755, 25.897, 29.792, 40.146, 56.125, 80.89, 118.8", \
          "15.001, 16.471, 17.347, 20.378, 20.828, 23.895, 26.918, 30.699, 40.852, 56.658, 81.281, 119.08" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A";
        rise_power (power_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.29697, 0.29689, 0.29687, 0.29683, 0.29683, 0.2968, 0.29679, 0.29677, 0.29673, 0.29668, 0.2966, 0.29649", \
          "0.28575, 0.28514, 0.28496, 0.28463, 0.2846, 0.28445, 0.28436, 0.28428, 0.28416, 0.28405, 0.28393, 0.28379", \
          "0.29879, 0.2972, 0.29667, 0.29566, 0.29557, 0.2951, 0.29481, 0.29456, 0.29418, 0.29388, 0.29364, 0.29341", \
          "0.30237, 0.30062, 0.30002, 0.29889, 0.29878, 0.29824, 0.29791, 0.29762, 0.29718, 0.29685, 0.29657, 0.29632", \
          "0.35124, 0.34792, 0.34666, 0.34401, 0.34374, 0.34237, 0.34147, 0.34069, 0.33946, 0.33852, 0.3378, 0.33724", \
          "0.37665, 0.37276, 0.37123, 0.3679, 0.36756, 0.36576, 0.36457, 0.36352, 0.36185, 0.36056, 0.35957, 0.35882", \
          "0.43805, 0.43309, 0.43102, 0.42625, 0.42573, 0.42298, 0.42108, 0.41937, 0.41655, 0.41431, 0.41258, 0.41127", \
          "0.48049, 0.47498, 0.4726, 0.46696, 0.46634, 0.46296, 0.4606, 0.45842, 0.45477, 0.4518, 0.44949, 0.44774", \
          "0.59331, 0.58672, 0.58372, 0.5762, 0.57533, 0.57048, 0.56692, 0.56354, 0.55762, 0.55256, 0.54847, 0.54533", \
          "0.75691, 0.74935, 0.74574, 0.73622, 0.73508, 0.72848, 0.72344, 0.71846, 0.7093, 0.701, 0.69396, 0.68837", \
          "0.98889, 0.9805, 0.97635, 0.96491, 0.96348, 0.95503, 0.9483, 0.94141, 0.92805, 0.91514, 0.90352, 0.89388", \
          "1.321, 1.3119, 1.3073, 1.2941, 1.2924, 1.2821, 1.2736, 1.2646, 1.2462, 1.2271, 1.2088, 1.1927" \
          );
        }
        fall_power (power_template_12x12) {
          index_1 ("2.8, 10, 20, 21.7, 40, 48.3, 67.3, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.544, 0.961, 1.02, 1.41, 1.78, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.59744, 0.59673, 0.59635, 0.5951, 0.59493, 0.59377, 0.59267, 0.59133, 0.58785, 0.58259, 0.57454, 0.5623", \
          "0.5912, 0.59045, 0.59005, 0.58876, 0.58858, 0.58739, 0.58627, 0.58491, 0.5814, 0.57612, 0.56805, 0.5558", \
          "0.60109, 0.60023, 0.59977, 0.59835, 0.59816, 0.59689, 0.59572, 0.59431, 0.59071, 0.58535, 0.57723, 0.56493", \
          "0.60396, 0.60307, 0.6026, 0.60116, 0.60096, 0.59968, 0.59849, 0.59707, 0.59345, 0.58808, 0.57994, 0.56764", \
          "0.646, 0.64481, 0.6442, 0.6424, 0.64216, 0.64065, 0.63929, 0.63771, 0.6338, 0.62818, 0.61984, 0.60739", \
          "0.66908, 0.66774, 0.66706, 0.66508, 0.66482, 0.66318, 0.66173, 0.66005, 0.65598, 0.65021, 0.64175, 0.6292", \
          "0.72661, 0.72492, 0.72408, 0.72165, 0.72134, 0.71938, 0.71769, 0.71577, 0.71125, 0.70508, 0.69628, 0.68346", \
          "0.7673, 0.7654, 0.76444, 0.76172, 0.76136, 0.75919, 0.75732, 0.75523, 0.75037, 0.74389, 0.73481, 0.72178", \
          "0.87755, 0.87513, 0.87391, 0.87043, 0.86998, 0.86723, 0.86489, 0.86232, 0.85652, 0.84911, 0.8392, 0.82547", \
          "1.0403, 1.0373, 1.0357, 1.0313, 1.0307, 1.0272, 1.0242, 1.021, 1.0137, 1.0048, 0.99351, 0.97857", \
          "1.2739, 1.2702, 1.2683, 1.2628, 1.2621, 1.2576, 1.2538, 1.2496, 1.2404, 1.2293, 1.2157, 1.1987", \
          "1.6107, 1.6064, 1.6041, 1.5975, 1.5966, 1.5911, 1.5863, 1.581, 1.5693, 1.5551, 1.5382, 1.5178" \
          );
        }
      }
    }
  }

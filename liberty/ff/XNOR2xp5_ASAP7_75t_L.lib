  cell (XNOR2xp5_ASAP7_75t_L) {
    area : 0.13122;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 465.58;
    leakage_power () {
      when : "!A & !B";
      value : 432.58;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 508.89;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 509.38;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 411.47;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.07205;
      rise_capacitance : 1.07470;
      fall_capacitance : 1.06941;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.96249;
      rise_capacitance : 0.93531;
      fall_capacitance : 0.98967;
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
        cell_rise (delay_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.5331, 5.9481, 6.6008, 8.5417, 9.048, 10.74, 12.266, 13.659, 14.661, 19.753, 27.495, 39.192, 56.931", \
          "6.5692, 7.006, 7.6883, 9.6934, 10.212, 11.939, 13.488, 14.899, 15.911, 21.041, 28.815, 40.537, 58.294", \
          "7.661, 8.1346, 8.8681, 10.99, 11.533, 13.327, 14.924, 16.37, 17.404, 22.615, 30.46, 42.239, 60.039", \
          "8.9501, 9.4769, 10.286, 12.591, 13.174, 15.081, 16.761, 18.272, 19.347, 24.713, 32.701, 44.601, 62.497", \
          "9.3709, 9.9159, 10.752, 13.122, 13.72, 15.67, 17.382, 18.918, 20.009, 25.439, 33.488, 45.441, 63.381", \
          "11.264, 11.89, 12.844, 15.516, 16.182, 18.338, 20.21, 21.875, 23.049, 28.822, 37.217, 49.492, 67.707", \
          "12.029, 12.685, 13.685, 16.475, 17.168, 19.407, 21.345, 23.065, 24.275, 30.201, 38.761, 51.196, 69.556", \
          "12.552, 13.229, 14.258, 17.125, 17.836, 20.131, 22.114, 23.871, 25.106, 31.138, 39.815, 52.367, 70.836", \
          "16.463, 17.273, 18.496, 21.867, 22.696, 25.356, 27.637, 29.645, 31.052, 37.842, 47.414, 60.937, 80.372", \
          "19.862, 20.77, 22.135, 25.859, 26.77, 29.681, 32.167, 34.351, 35.877, 43.219, 53.493, 67.853, 88.209", \
          "24.57, 25.601, 27.14, 31.285, 32.289, 35.484, 38.198, 40.575, 42.234, 50.187, 61.268, 76.653, 98.235" \
          );
        }
        cell_fall (delay_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.7733, 5.1096, 5.6385, 7.2109, 7.6211, 8.9919, 10.227, 11.356, 12.167, 16.289, 22.555, 32.021, 46.374", \
          "5.4664, 5.8223, 6.3782, 8.0112, 8.4336, 9.8383, 11.097, 12.243, 13.065, 17.227, 23.527, 33.019, 47.393", \
          "6.1253, 6.5159, 7.1204, 8.8656, 9.3114, 10.782, 12.087, 13.268, 14.112, 18.354, 24.725, 34.275, 48.692", \
          "6.7718, 7.2161, 7.8975, 9.828, 10.314, 11.899, 13.288, 14.534, 15.418, 19.816, 26.328, 35.997, 50.509", \
          "6.9484, 7.4119, 8.1212, 10.121, 10.622, 12.251, 13.674, 14.946, 15.847, 20.309, 26.883, 36.604, 51.158", \
          "7.5403, 8.0925, 8.9321, 11.264, 11.841, 13.695, 15.29, 16.7, 17.69, 22.51, 29.438, 39.48, 54.303", \
          "7.6971, 8.284, 9.1752, 11.642, 12.25, 14.199, 15.869, 17.34, 18.37, 23.357, 30.457, 40.662, 55.628", \
          "7.7819, 8.3918, 9.3174, 11.875, 12.504, 14.517, 16.239, 17.752, 18.81, 23.914, 31.139, 41.465, 56.538", \
          "8.0195, 8.7821, 9.9352, 13.096, 13.868, 16.324, 18.405, 20.219, 21.479, 27.463, 35.686, 47.048, 63.111", \
          "7.9064, 8.7802, 10.098, 13.69, 14.564, 17.337, 19.678, 21.714, 23.125, 29.79, 38.846, 51.151, 68.203", \
          "7.5393, 8.5492, 10.065, 14.166, 15.158, 18.295, 20.934, 23.222, 24.805, 32.26, 42.32, 55.84, 74.265" \
          );
        }
        rise_transition (delay_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "8.3303, 9.2628, 10.732, 15.108, 16.252, 20.077, 23.527, 26.681, 28.949, 40.482, 58.029, 84.548, 124.77", \
          "9.2657, 10.198, 11.666, 16.039, 17.182, 21.003, 24.45, 27.602, 29.867, 41.391, 58.923, 85.42, 125.61", \
          "10.49, 11.422, 12.89, 17.26, 18.402, 22.22, 25.663, 28.812, 31.074, 42.585, 60.099, 86.567, 126.72", \
          "12.265, 13.198, 14.667, 19.036, 20.176, 23.99, 27.43, 30.574, 32.833, 44.327, 61.813, 88.241, 128.34", \
          "12.918, 13.852, 15.321, 19.69, 20.831, 24.644, 28.082, 31.224, 33.483, 44.97, 62.446, 88.86, 128.93", \
          "16.222, 17.163, 18.641, 23.019, 24.16, 27.97, 31.403, 34.539, 36.793, 48.251, 65.679, 92.019, 131.99", \
          "17.688, 18.635, 20.119, 24.505, 25.646, 29.457, 32.889, 36.023, 38.275, 49.722, 67.129, 93.437, 133.36", \
          "18.722, 19.674, 21.162, 25.556, 26.698, 30.51, 33.941, 37.074, 39.325, 50.764, 68.157, 94.442, 134.33", \
          "26.887, 27.896, 29.451, 33.949, 35.106, 38.945, 42.385, 45.517, 47.764, 59.158, 76.447, 102.56, 142.18", \
          "34.133, 35.229, 36.886, 41.554, 42.737, 46.634, 50.1, 53.245, 55.496, 66.873, 84.088, 110.05, 149.44", \
          "43.919, 45.193, 47.063, 52.096, 53.337, 57.367, 60.905, 64.089, 66.358, 77.756, 94.894, 120.67, 159.74" \
          );
        }
        fall_transition (delay_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "6.8862, 7.6148, 8.7625, 12.182, 13.076, 16.065, 18.761, 21.225, 22.997, 32.009, 45.72, 66.439, 97.866", \
          "7.7522, 8.481, 9.6289, 13.049, 13.943, 16.931, 19.627, 22.092, 23.864, 32.876, 46.587, 67.307, 98.733", \
          "8.8895, 9.6186, 10.767, 14.188, 15.082, 18.071, 20.767, 23.232, 25.004, 34.016, 47.727, 68.447, 99.874", \
          "10.545, 11.275, 12.425, 15.848, 16.742, 19.733, 22.429, 24.895, 26.667, 35.68, 49.392, 70.112, 101.54", \
          "11.156, 11.887, 13.037, 16.462, 17.356, 20.347, 23.044, 25.51, 27.282, 36.295, 50.007, 70.728, 102.16", \
          "14.267, 15.001, 16.156, 19.59, 20.486, 23.48, 26.18, 28.647, 30.42, 39.437, 53.151, 73.874, 105.3", \
          "15.658, 16.395, 17.553, 20.991, 21.888, 24.885, 27.586, 30.054, 31.828, 40.847, 54.563, 75.287, 106.72", \
          "16.643, 17.382, 18.542, 21.985, 22.882, 25.881, 28.583, 31.052, 32.827, 41.847, 55.564, 76.289, 107.72", \
          "24.536, 25.298, 26.486, 29.981, 30.888, 33.909, 36.625, 39.104, 40.884, 49.924, 63.656, 84.391, 115.83", \
          "31.734, 32.529, 33.758, 37.328, 38.247, 41.301, 44.038, 46.531, 48.319, 57.386, 71.139, 91.889, 123.34", \
          "41.789, 42.651, 43.962, 47.682, 48.627, 51.747, 54.524, 57.046, 58.85, 67.973, 81.768, 102.55, 134.02" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "!B";
        rise_power (power_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.50855, 0.50868, 0.5089, 0.50957, 0.50975, 0.51037, 0.51093, 0.51145, 0.51183, 0.51376, 0.51672, 0.52122, 0.52805", \
          "0.50289, 0.50271, 0.5025, 0.50225, 0.50225, 0.50238, 0.50261, 0.50288, 0.50311, 0.50451, 0.50704, 0.51119, 0.51778", \
          "0.51171, 0.51086, 0.50973, 0.50738, 0.50695, 0.50587, 0.50526, 0.5049, 0.50474, 0.5047, 0.50598, 0.50914, 0.51497", \
          "0.53823, 0.53633, 0.53369, 0.52768, 0.52646, 0.5231, 0.52082, 0.51918, 0.51821, 0.51509, 0.51356, 0.51436, 0.51834", \
          "0.5503, 0.54804, 0.54485, 0.53748, 0.53595, 0.53169, 0.52872, 0.52655, 0.52524, 0.52078, 0.51799, 0.51771, 0.5208", \
          "0.62214, 0.61826, 0.61264, 0.59881, 0.59578, 0.58696, 0.58044, 0.57539, 0.57221, 0.56016, 0.54977, 0.54259, 0.53987", \
          "0.65779, 0.65332, 0.6468, 0.63046, 0.62682, 0.61611, 0.60805, 0.60173, 0.5977, 0.58208, 0.5679, 0.5571, 0.5512", \
          "0.68387, 0.67903, 0.67194, 0.65396, 0.64991, 0.63794, 0.62883, 0.62163, 0.61701, 0.59886, 0.58193, 0.56842, 0.5601", \
          "0.90786, 0.90095, 0.89057, 0.86283, 0.85628, 0.83615, 0.82005, 0.80678, 0.79799, 0.76101, 0.72183, 0.68467, 0.65349", \
          "1.1249, 1.1169, 1.1047, 1.0715, 1.0634, 1.0382, 1.0176, 1.0002, 0.98847, 0.93744, 0.87983, 0.82085, 0.76636", \
          "1.4397, 1.4307, 1.4171, 1.3788, 1.3693, 1.3393, 1.3142, 1.2926, 1.2779, 1.2116, 1.1323, 1.0453, 0.95813" \
          );
        }
        fall_power (power_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.007504, 0.0074967, 0.0074885, 0.007479, 0.007479, 0.0074832, 0.007491, 0.0075003, 0.007508, 0.0075545, 0.0076369, 0.0077716, 0.0079838", \
          "0.0097953, 0.0096146, 0.0093758, 0.0088822, 0.008789, 0.0085442, 0.0083853, 0.0082743, 0.0082094, 0.0079996, 0.007873, 0.0078478, 0.0079425", \
          "0.018068, 0.01745, 0.016618, 0.014839, 0.014491, 0.013556, 0.012927, 0.012471, 0.012197, 0.011235, 0.010482, 0.0099692, 0.009701", \
          "0.038122, 0.036648, 0.034631, 0.03017, 0.029275, 0.026822, 0.02513, 0.023884, 0.023123, 0.02038, 0.018097, 0.016365, 0.015172", \
          "0.047388, 0.045567, 0.043062, 0.037466, 0.036334, 0.033214, 0.031046, 0.029442, 0.028458, 0.024888, 0.021879, 0.019559, 0.017914", \
          "0.10567, 0.10205, 0.096952, 0.085084, 0.082596, 0.075579, 0.07056, 0.066764, 0.064401, 0.055574, 0.047785, 0.041468, 0.036679", \
          "0.13623, 0.13183, 0.1256, 0.11087, 0.10774, 0.098849, 0.092415, 0.087509, 0.084438, 0.072843, 0.06244, 0.053867, 0.047259", \
          "0.15911, 0.15419, 0.14718, 0.13046, 0.12688, 0.11663, 0.10917, 0.10346, 0.099861, 0.086198, 0.073804, 0.063485, 0.055449", \
          "0.36742, 0.35903, 0.34674, 0.31574, 0.30877, 0.28816, 0.27248, 0.26004, 0.25203, 0.22016, 0.18908, 0.1614, 0.13846", \
          "0.58043, 0.56979, 0.55399, 0.51287, 0.50337, 0.47469, 0.45225, 0.43408, 0.4222, 0.3734, 0.32338, 0.27661, 0.23611", \
          "0.8983, 0.88547, 0.86617, 0.81446, 0.80222, 0.7645, 0.7342, 0.70914, 0.69249, 0.62182, 0.54535, 0.46981, 0.40095" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "9.1995, 9.426, 9.7827, 10.846, 11.124, 12.053, 12.891, 13.657, 14.207, 17.009, 21.273, 27.717, 37.496", \
          "9.8106, 10.037, 10.393, 11.453, 11.73, 12.655, 13.489, 14.252, 14.8, 17.586, 21.825, 28.233, 37.962", \
          "10.467, 10.695, 11.054, 12.121, 12.399, 13.328, 14.163, 14.926, 15.474, 18.255, 22.477, 28.853, 38.531", \
          "11.198, 11.432, 11.8, 12.888, 13.171, 14.113, 14.959, 15.729, 16.28, 19.073, 23.295, 29.648, 39.276", \
          "11.415, 11.651, 12.023, 13.121, 13.406, 14.355, 15.206, 15.979, 16.534, 19.335, 23.561, 29.913, 39.529", \
          "12.204, 12.454, 12.846, 13.998, 14.295, 15.283, 16.163, 16.962, 17.532, 20.395, 24.672, 31.046, 40.637", \
          "12.43, 12.685, 13.085, 14.26, 14.563, 15.568, 16.463, 17.272, 17.85, 20.746, 25.054, 31.45, 41.046", \
          "12.554, 12.813, 13.219, 14.409, 14.716, 15.732, 16.636, 17.454, 18.037, 20.956, 25.288, 31.703, 41.307", \
          "12.86, 13.139, 13.575, 14.852, 15.18, 16.267, 17.231, 18.101, 18.72, 21.798, 26.315, 32.91, 42.648", \
          "12.536, 12.821, 13.266, 14.573, 14.91, 16.024, 17.013, 17.906, 18.542, 21.704, 26.336, 33.072, 42.956", \
          "11.625, 11.906, 12.345, 13.64, 13.975, 15.084, 16.072, 16.967, 17.604, 20.786, 25.473, 32.309, 42.341" \
          );
        }
        cell_fall (delay_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "10.803, 11.14, 11.672, 13.255, 13.668, 15.051, 16.299, 17.44, 18.26, 22.43, 28.776, 38.367, 52.919", \
          "12.248, 12.587, 13.119, 14.703, 15.116, 16.497, 17.741, 18.877, 19.694, 23.843, 30.149, 39.678, 54.139", \
          "13.908, 14.253, 14.794, 16.398, 16.815, 18.206, 19.456, 20.596, 21.413, 25.559, 31.841, 41.313, 55.677", \
          "15.995, 16.352, 16.911, 18.559, 18.986, 20.406, 21.676, 22.831, 23.657, 27.828, 34.11, 43.537, 57.796", \
          "16.695, 17.056, 17.622, 19.288, 19.719, 21.151, 22.43, 23.591, 24.422, 28.608, 34.897, 44.316, 58.546", \
          "19.878, 20.26, 20.858, 22.608, 23.059, 24.551, 25.877, 27.076, 27.931, 32.21, 38.565, 47.988, 62.118", \
          "21.161, 21.551, 22.159, 23.941, 24.399, 25.914, 27.26, 28.475, 29.34, 33.661, 40.053, 49.491, 63.597", \
          "22.034, 22.428, 23.043, 24.844, 25.307, 26.837, 28.195, 29.42, 30.292, 34.641, 41.059, 50.512, 64.606", \
          "28.409, 28.821, 29.464, 31.346, 31.83, 33.429, 34.845, 36.121, 37.028, 41.53, 48.109, 57.669, 71.729", \
          "33.775, 34.185, 34.825, 36.703, 37.186, 38.786, 40.205, 41.485, 42.396, 46.918, 53.526, 63.102, 77.115", \
          "41.057, 41.447, 42.058, 43.858, 44.323, 45.864, 47.236, 48.476, 49.36, 53.766, 60.241, 69.663, 83.475" \
          );
        }
        rise_transition (delay_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.7856, 5.2766, 6.0503, 8.3564, 8.9591, 10.975, 12.794, 14.458, 15.653, 21.737, 30.994, 44.987, 66.211", \
          "4.9313, 5.419, 6.1878, 8.4819, 9.082, 11.09, 12.904, 14.563, 15.755, 21.828, 31.075, 45.058, 66.275", \
          "5.1209, 5.6045, 6.3671, 8.6459, 9.2425, 11.241, 13.047, 14.7, 15.889, 21.947, 31.18, 45.151, 66.359", \
          "5.3933, 5.8712, 6.6254, 8.8828, 9.4746, 11.459, 13.254, 14.899, 16.083, 22.12, 31.333, 45.287, 66.481", \
          "5.4928, 5.9686, 6.7199, 8.9697, 9.5598, 11.539, 13.33, 14.972, 16.154, 22.183, 31.389, 45.337, 66.526", \
          "5.9899, 6.4567, 7.1941, 9.4073, 9.989, 11.943, 13.716, 15.343, 16.515, 22.506, 31.676, 45.592, 66.755", \
          "6.2072, 6.6705, 7.4023, 9.6004, 10.179, 12.122, 13.887, 15.507, 16.675, 22.65, 31.804, 45.706, 66.857", \
          "6.3592, 6.8201, 7.5483, 9.7362, 10.312, 12.249, 14.007, 15.623, 16.788, 22.752, 31.894, 45.787, 66.93", \
          "7.5188, 7.9678, 8.6746, 10.795, 11.354, 13.238, 14.956, 16.538, 17.682, 23.558, 32.615, 46.432, 67.513", \
          "8.4831, 8.9314, 9.6314, 11.714, 12.261, 14.108, 15.794, 17.35, 18.476, 24.281, 33.266, 47.018, 68.045", \
          "9.6727, 10.137, 10.849, 12.917, 13.456, 15.267, 16.919, 18.446, 19.552, 25.27, 34.165, 47.833, 68.79" \
          );
        }
        fall_transition (delay_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "6.5851, 7.318, 8.473, 11.917, 12.818, 15.831, 18.549, 21.035, 22.823, 31.917, 45.756, 66.674, 98.404", \
          "6.7656, 7.4898, 8.6326, 12.049, 12.944, 15.941, 18.649, 21.127, 22.909, 31.984, 45.807, 66.712, 98.433", \
          "6.998, 7.7112, 8.8387, 12.22, 13.108, 16.085, 18.778, 21.245, 23.021, 32.072, 45.874, 66.763, 98.47", \
          "7.3269, 8.0252, 9.1315, 12.464, 13.342, 16.29, 18.963, 21.415, 23.182, 32.198, 45.971, 66.835, 98.524", \
          "7.4455, 8.1385, 9.2374, 12.553, 13.426, 16.365, 19.031, 21.477, 23.24, 32.245, 46.006, 66.862, 98.544", \
          "8.0248, 8.6938, 9.7581, 12.99, 13.846, 16.735, 19.365, 21.786, 23.532, 32.474, 46.182, 66.994, 98.643", \
          "8.2707, 8.9303, 9.9808, 13.179, 14.028, 16.895, 19.511, 21.92, 23.659, 32.575, 46.259, 67.052, 98.687", \
          "8.4397, 9.0933, 10.135, 13.31, 14.154, 17.007, 19.612, 22.013, 23.747, 32.645, 46.313, 67.093, 98.717", \
          "9.6423, 10.264, 11.252, 14.279, 15.088, 17.842, 20.373, 22.717, 24.416, 33.178, 46.726, 67.406, 98.954", \
          "10.494, 11.112, 12.083, 15.032, 15.82, 18.507, 20.986, 23.288, 24.96, 33.619, 47.071, 67.671, 99.156", \
          "11.27, 11.928, 12.929, 15.865, 16.639, 19.274, 21.705, 23.966, 25.61, 34.157, 47.499, 68.006, 99.415" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "B";
        rise_power (power_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.28001, 0.28023, 0.28058, 0.28167, 0.28195, 0.28291, 0.28377, 0.28456, 0.28513, 0.28802, 0.29242, 0.29907, 0.30917", \
          "0.27072, 0.27077, 0.27096, 0.27182, 0.27208, 0.27297, 0.27379, 0.27456, 0.27511, 0.27796, 0.28234, 0.28897, 0.29905", \
          "0.27112, 0.27091, 0.27082, 0.27123, 0.27141, 0.27213, 0.27285, 0.27355, 0.27407, 0.2768, 0.28109, 0.28766, 0.2977", \
          "0.28613, 0.28563, 0.28514, 0.2848, 0.28485, 0.28524, 0.28576, 0.28632, 0.28675, 0.28921, 0.29328, 0.29971, 0.30964", \
          "0.29437, 0.29378, 0.29317, 0.29256, 0.29256, 0.29281, 0.29324, 0.29374, 0.29414, 0.29647, 0.30045, 0.3068, 0.31669", \
          "0.34905, 0.34814, 0.34704, 0.34521, 0.34496, 0.34451, 0.34446, 0.34461, 0.34479, 0.34636, 0.34972, 0.35559, 0.36512", \
          "0.37786, 0.37685, 0.37558, 0.3733, 0.37295, 0.3722, 0.37194, 0.37192, 0.372, 0.37318, 0.3762, 0.38181, 0.39113", \
          "0.39929, 0.39822, 0.39686, 0.39429, 0.39386, 0.39291, 0.3925, 0.39236, 0.39236, 0.39327, 0.39604, 0.40144, 0.4106", \
          "0.58887, 0.58753, 0.58565, 0.5814, 0.58055, 0.57825, 0.57675, 0.57574, 0.57517, 0.57375, 0.57425, 0.57764, 0.58517", \
          "0.7762, 0.77473, 0.7726, 0.76745, 0.76633, 0.76317, 0.76091, 0.75923, 0.75821, 0.75482, 0.75313, 0.75439, 0.76002", \
          "1.0499, 1.0483, 1.046, 1.04, 1.0387, 1.0346, 1.0316, 1.0292, 1.0277, 1.0219, 1.0173, 1.0154, 1.0181" \
          );
        }
        fall_power (power_template_11x13) {
          index_1 ("2.4, 10, 20, 34.6, 40, 67.6, 80, 88.8, 160, 226, 320");
          index_2 ("0.1884, 0.283, 0.432, 0.876, 0.992, 1.38, 1.73, 2.05, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.83993, 0.84023, 0.84071, 0.84217, 0.84256, 0.84385, 0.84502, 0.84609, 0.84686, 0.85078, 0.85674, 0.86576, 0.87943", \
          "0.82807, 0.82816, 0.82843, 0.82963, 0.82998, 0.83119, 0.83231, 0.83335, 0.8341, 0.83797, 0.8439, 0.85288, 0.86654", \
          "0.83313, 0.8329, 0.83281, 0.83343, 0.83369, 0.83469, 0.83569, 0.83665, 0.83735, 0.84106, 0.84688, 0.8558, 0.8694", \
          "0.85781, 0.85721, 0.85664, 0.85632, 0.85641, 0.85699, 0.85773, 0.85851, 0.85911, 0.86248, 0.86804, 0.87676, 0.89023", \
          "0.86954, 0.86883, 0.8681, 0.86744, 0.86747, 0.86788, 0.86851, 0.86921, 0.86977, 0.87298, 0.87842, 0.88705, 0.90046", \
          "0.93952, 0.9384, 0.93706, 0.93487, 0.93458, 0.93412, 0.93414, 0.93441, 0.93469, 0.93695, 0.9416, 0.94963, 0.9626", \
          "0.97394, 0.9727, 0.97115, 0.96839, 0.96797, 0.96713, 0.96689, 0.96694, 0.9671, 0.96887, 0.9731, 0.9808, 0.99351", \
          "0.99898, 0.99767, 0.99599, 0.99287, 0.99237, 0.99127, 0.99083, 0.99074, 0.99081, 0.99223, 0.99614, 1.0036, 1.0161", \
          "1.2108, 1.2091, 1.2068, 1.2016, 1.2005, 1.1977, 1.1959, 1.1948, 1.1941, 1.1926, 1.1937, 1.1986, 1.209", \
          "1.413, 1.4112, 1.4086, 1.4022, 1.4009, 1.397, 1.3942, 1.3922, 1.391, 1.387, 1.3853, 1.3876, 1.3956", \
          "1.7043, 1.7023, 1.6994, 1.6921, 1.6904, 1.6855, 1.6817, 1.6788, 1.6769, 1.67, 1.6646, 1.663, 1.6672" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.5041, 5.5824, 6.5848, 7.3186, 9.0553, 9.1345, 11.069, 13.439, 14.711, 19.837, 27.631, 39.403, 57.255", \
          "7.1987, 7.2857, 8.3856, 9.1765, 11.016, 11.099, 13.113, 15.552, 16.852, 22.059, 29.92, 41.745, 59.636", \
          "8.815, 8.9151, 10.166, 11.05, 13.072, 13.162, 15.328, 17.907, 19.269, 24.655, 32.678, 44.638, 62.634", \
          "8.8851, 8.9858, 10.243, 11.133, 13.163, 13.254, 15.428, 18.015, 19.38, 24.777, 32.809, 44.777, 62.78", \
          "11.199, 11.32, 12.819, 13.869, 16.231, 16.335, 18.813, 21.705, 23.209, 29.048, 37.519, 49.883, 68.219", \
          "12.606, 12.738, 14.373, 15.515, 18.076, 18.189, 20.861, 23.96, 25.563, 31.733, 40.561, 53.274, 71.923", \
          "14.872, 15.019, 16.842, 18.113, 20.958, 21.083, 24.041, 27.457, 29.216, 35.934, 45.399, 58.783, 78.077", \
          "15.065, 15.214, 17.051, 18.331, 21.198, 21.324, 24.304, 27.745, 29.517, 36.28, 45.801, 59.246, 78.599", \
          "17.711, 17.874, 19.888, 21.288, 24.417, 24.555, 27.806, 31.558, 33.488, 40.833, 51.088, 65.378, 85.617", \
          "21.184, 21.363, 23.567, 25.092, 28.493, 28.643, 32.172, 36.246, 38.343, 46.322, 57.432, 72.787, 94.236", \
          "26.127, 26.326, 28.757, 30.427, 34.13, 34.292, 38.12, 42.536, 44.81, 53.48, 65.572, 82.246, 105.33", \
          "33.044, 33.268, 35.976, 37.816, 41.855, 42.031, 46.174, 50.938, 53.391, 62.753, 75.863, 93.995, 119.04" \
          );
        }
        cell_fall (delay_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.456, 4.5191, 5.3282, 5.9214, 7.3264, 7.3905, 8.9564, 10.875, 11.905, 16.056, 22.365, 31.894, 46.342", \
          "5.0797, 5.1472, 6.0055, 6.628, 8.0871, 8.1533, 9.762, 11.719, 12.765, 16.962, 23.311, 32.871, 47.344", \
          "5.6354, 5.7106, 6.6571, 7.3333, 8.8934, 8.9634, 10.654, 12.684, 13.761, 18.048, 24.476, 34.1, 48.621", \
          "5.6573, 5.733, 6.6841, 7.3632, 8.9289, 8.9992, 10.694, 12.729, 13.808, 18.1, 24.532, 34.16, 48.683", \
          "6.2188, 6.3104, 7.4481, 8.2453, 10.042, 10.122, 12.013, 14.232, 15.391, 19.922, 26.571, 36.381, 51.047", \
          "6.3865, 6.489, 7.7559, 8.6374, 10.605, 10.692, 12.735, 15.101, 16.326, 21.061, 27.904, 37.882, 52.686", \
          "6.4053, 6.5249, 7.9987, 9.0181, 11.273, 11.371, 13.679, 16.312, 17.659, 22.782, 30.013, 40.344, 55.446", \
          "6.395, 6.516, 8.0068, 9.0375, 11.316, 11.416, 13.746, 16.402, 17.761, 22.919, 30.186, 40.551, 55.682", \
          "6.1116, 6.2506, 7.9614, 9.1411, 11.737, 11.85, 14.484, 17.457, 18.965, 24.618, 32.41, 43.283, 58.869", \
          "5.4642, 5.624, 7.5881, 8.94, 11.907, 12.036, 15.031, 18.392, 20.087, 26.377, 34.888, 46.499, 62.782", \
          "4.2557, 4.4411, 6.7155, 8.2768, 11.694, 11.842, 15.278, 19.119, 21.049, 28.166, 37.657, 50.346, 67.718", \
          "2.2968, 2.5136, 5.1643, 6.9759, 10.922, 11.093, 15.042, 19.439, 21.644, 29.74, 40.448, 54.56, 73.484" \
          );
        }
        rise_transition (delay_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "8.5801, 8.7534, 10.98, 12.615, 16.495, 16.672, 21.006, 26.324, 29.18, 40.702, 58.232, 84.723, 124.9", \
          "9.7882, 9.9625, 12.197, 13.837, 17.724, 17.901, 22.239, 27.561, 30.418, 41.944, 59.477, 85.97, 126.15", \
          "11.307, 11.484, 13.742, 15.394, 19.301, 19.479, 23.831, 29.163, 32.025, 43.562, 61.103, 87.602, 127.79", \
          "11.381, 11.558, 13.818, 15.47, 19.379, 19.557, 23.91, 29.243, 32.105, 43.642, 61.184, 87.684, 127.87", \
          "14.147, 14.33, 16.665, 18.358, 22.335, 22.516, 26.916, 32.287, 35.164, 46.743, 64.316, 90.84, 131.04", \
          "16.047, 16.238, 18.642, 20.374, 24.417, 24.6, 29.048, 34.46, 37.353, 48.975, 66.583, 93.133, 133.36", \
          "19.259, 19.462, 22.005, 23.817, 28.002, 28.19, 32.746, 38.248, 41.179, 52.904, 70.596, 97.211, 137.48", \
          "19.536, 19.74, 22.295, 24.115, 28.314, 28.503, 33.069, 38.581, 41.515, 53.25, 70.952, 97.573, 137.85", \
          "23.322, 23.542, 26.282, 28.213, 32.617, 32.814, 37.543, 43.198, 46.192, 58.097, 75.942, 102.68, 143.04", \
          "28.19, 28.431, 31.412, 33.496, 38.196, 38.404, 43.379, 49.259, 52.35, 64.536, 82.63, 109.57, 150.08", \
          "34.874, 35.141, 38.436, 40.726, 45.846, 46.072, 51.417, 57.654, 60.903, 73.565, 92.099, 119.41, 160.22", \
          "43.855, 44.15, 47.803, 50.342, 55.996, 56.244, 62.093, 68.84, 72.323, 85.725, 104.99, 132.94, 174.29" \
          );
        }
        fall_transition (delay_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.5204, 5.6571, 7.4125, 8.7018, 11.762, 11.902, 15.319, 19.514, 21.766, 30.854, 44.679, 65.573, 97.264", \
          "6.4052, 6.5418, 8.2964, 9.5849, 12.642, 12.782, 16.196, 20.386, 22.636, 31.714, 45.525, 66.397, 98.058", \
          "7.5597, 7.6966, 9.4524, 10.741, 13.796, 13.936, 17.347, 21.531, 23.779, 32.844, 46.636, 67.481, 99.102", \
          "7.6172, 7.7541, 9.51, 10.798, 13.854, 13.993, 17.404, 21.589, 23.836, 32.901, 46.692, 67.535, 99.154", \
          "9.8361, 9.9742, 11.74, 13.032, 16.089, 16.229, 19.636, 23.813, 26.055, 35.099, 48.856, 69.646, 101.19", \
          "11.437, 11.577, 13.357, 14.654, 17.716, 17.856, 21.263, 25.437, 27.677, 36.707, 50.44, 71.192, 102.68", \
          "14.258, 14.402, 16.22, 17.533, 20.615, 20.755, 24.169, 28.341, 30.577, 39.587, 53.279, 73.966, 105.35", \
          "14.507, 14.651, 16.474, 17.789, 20.873, 21.013, 24.427, 28.6, 30.836, 39.844, 53.533, 74.214, 105.59", \
          "17.983, 18.136, 20.034, 21.383, 24.51, 24.651, 28.085, 32.263, 34.499, 43.489, 57.133, 77.734, 108.99", \
          "22.577, 22.746, 24.794, 26.209, 29.428, 29.572, 33.052, 37.253, 39.493, 48.473, 62.064, 82.563, 113.65", \
          "28.913, 29.116, 31.481, 33.04, 36.458, 36.609, 40.197, 44.463, 46.72, 55.713, 69.249, 89.614, 120.48", \
          "37.117, 37.389, 40.401, 42.257, 46.097, 46.26, 50.087, 54.507, 56.813, 65.885, 79.386, 99.59, 130.15" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A";
        rise_power (power_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.46618, 0.46621, 0.46652, 0.46675, 0.46733, 0.46736, 0.46803, 0.46886, 0.46931, 0.47115, 0.47397, 0.47825, 0.48477", \
          "0.4629, 0.46287, 0.46253, 0.4624, 0.46231, 0.46232, 0.46248, 0.46288, 0.46315, 0.46449, 0.4669, 0.47086, 0.47714", \
          "0.47331, 0.47316, 0.47146, 0.47049, 0.46886, 0.4688, 0.46772, 0.467, 0.46681, 0.4668, 0.46804, 0.47107, 0.47663", \
          "0.47404, 0.47388, 0.47211, 0.47109, 0.46937, 0.46931, 0.46815, 0.46737, 0.46715, 0.46705, 0.46822, 0.47119, 0.4767", \
          "0.51093, 0.51052, 0.50581, 0.50292, 0.49745, 0.49724, 0.49285, 0.489, 0.48742, 0.48326, 0.48067, 0.48046, 0.48345", \
          "0.54436, 0.54379, 0.53714, 0.53295, 0.52475, 0.52443, 0.51753, 0.51116, 0.50843, 0.50068, 0.49457, 0.49123, 0.49163", \
          "0.61118, 0.61038, 0.60086, 0.59466, 0.58209, 0.58158, 0.57042, 0.55959, 0.55475, 0.5401, 0.52681, 0.51671, 0.51126", \
          "0.61744, 0.61663, 0.60688, 0.60052, 0.5876, 0.58707, 0.57556, 0.56433, 0.55932, 0.54404, 0.53008, 0.51933, 0.51328", \
          "0.70951, 0.70848, 0.69606, 0.68776, 0.6704, 0.66967, 0.65356, 0.63723, 0.62971, 0.60578, 0.58209, 0.56149, 0.54636", \
          "0.8419, 0.84068, 0.82566, 0.81542, 0.79344, 0.79251, 0.77137, 0.74918, 0.73868, 0.70395, 0.66717, 0.6323, 0.60308", \
          "1.0417, 1.0403, 1.0228, 1.0106, 0.98393, 0.98278, 0.95625, 0.92749, 0.91352, 0.86558, 0.81147, 0.7561, 0.70497", \
          "1.3313, 1.3297, 1.31, 1.2962, 1.2652, 1.2638, 1.2322, 1.1968, 1.1793, 1.117, 1.0425, 0.96083, 0.87896" \
          );
        }
        fall_power (power_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.002031, 0.0020678, 0.0025453, 0.0029003, 0.0037521, 0.0037912, 0.0047517, 0.0059372, 0.0065758, 0.0091597, 0.013102, 0.019069, 0.028127", \
          "-0.0071856, -0.007181, -0.007052, -0.006895, -0.0063892, -0.0063629, -0.0056592, -0.0046898, -0.0041391, -0.0017966, 0.0019486, 0.007765, 0.016712", \
          "-0.0036866, -0.0037626, -0.0045236, -0.0048859, -0.0053122, -0.0053208, -0.0053303, -0.0049755, -0.0046782, -0.0030441, 0.00011064, 0.0054675, 0.014073", \
          "-0.003274, -0.0033547, -0.0041692, -0.004563, -0.0050468, -0.0050576, -0.0051118, -0.004796, -0.004515, -0.0029266, 0.00018954, 0.0055161, 0.014099", \
          "0.022489, 0.022194, 0.018942, 0.017068, 0.013817, 0.0137, 0.011424, 0.0097515, 0.0091922, 0.0083679, 0.0093971, 0.01305, 0.020359", \
          "0.048998, 0.048532, 0.043302, 0.040186, 0.034523, 0.03431, 0.03001, 0.026463, 0.025093, 0.021878, 0.020764, 0.022648, 0.028577", \
          "0.10563, 0.10487, 0.096149, 0.090763, 0.080538, 0.08014, 0.071838, 0.064446, 0.061371, 0.052985, 0.047046, 0.044808, 0.047439", \
          "0.1111, 0.11032, 0.1013, 0.095713, 0.085079, 0.084664, 0.075994, 0.068241, 0.065003, 0.056115, 0.049695, 0.047037, 0.049326", \
          "0.19381, 0.1927, 0.17972, 0.17146, 0.15521, 0.15456, 0.14068, 0.12768, 0.12204, 0.10558, 0.091688, 0.082335, 0.079051", \
          "0.31763, 0.31616, 0.29867, 0.28726, 0.2641, 0.26316, 0.24254, 0.22243, 0.21343, 0.18594, 0.16051, 0.14027, 0.12751", \
          "0.5105, 0.50864, 0.48612, 0.47108, 0.43963, 0.43832, 0.40915, 0.37958, 0.36594, 0.3225, 0.27922, 0.24099, 0.21169", \
          "0.79672, 0.79448, 0.76698, 0.74822, 0.70793, 0.70622, 0.66742, 0.62665, 0.60732, 0.54328, 0.47507, 0.40973, 0.3537" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "9.1581, 9.1999, 9.7367, 10.131, 11.067, 11.11, 12.155, 13.438, 14.126, 16.906, 21.137, 27.532, 37.238", \
          "10.13, 10.172, 10.707, 11.099, 12.03, 12.072, 13.11, 14.383, 15.066, 17.822, 22.013, 28.351, 37.979", \
          "11.203, 11.245, 11.785, 12.181, 13.118, 13.16, 14.201, 15.474, 16.155, 18.898, 23.06, 29.344, 38.891", \
          "11.251, 11.293, 11.834, 12.231, 13.167, 13.21, 14.251, 15.524, 16.206, 18.949, 23.109, 29.392, 38.934", \
          "12.849, 12.893, 13.457, 13.869, 14.836, 14.88, 15.947, 17.243, 17.934, 20.696, 24.849, 31.081, 40.518", \
          "13.744, 13.79, 14.373, 14.798, 15.793, 15.838, 16.931, 18.252, 18.955, 21.748, 25.921, 32.146, 41.537", \
          "14.972, 15.021, 15.636, 16.083, 17.126, 17.173, 18.312, 19.681, 20.406, 23.269, 27.501, 33.751, 43.108", \
          "15.064, 15.113, 15.731, 16.179, 17.226, 17.273, 18.416, 19.79, 20.516, 23.386, 27.624, 33.878, 43.234", \
          "16.148, 16.199, 16.846, 17.315, 18.408, 18.457, 19.648, 21.073, 21.824, 24.779, 29.104, 35.423, 44.791", \
          "17.175, 17.227, 17.896, 18.381, 19.51, 19.561, 20.791, 22.262, 23.038, 26.076, 30.5, 36.912, 46.334", \
          "18.152, 18.204, 18.876, 19.363, 20.501, 20.552, 21.795, 23.284, 24.07, 27.155, 31.648, 38.144, 47.642", \
          "19.001, 19.051, 19.689, 20.153, 21.242, 21.291, 22.487, 23.929, 24.693, 27.711, 32.149, 38.617, 48.123" \
          );
        }
        cell_fall (delay_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "10.375, 10.436, 11.222, 11.799, 13.169, 13.231, 14.761, 16.638, 17.647, 21.714, 27.903, 37.257, 51.449", \
          "11.683, 11.744, 12.532, 13.111, 14.481, 14.543, 16.07, 17.942, 18.946, 22.994, 29.147, 38.444, 52.553", \
          "13.167, 13.23, 14.032, 14.619, 16.005, 16.068, 17.608, 19.488, 20.494, 24.541, 30.672, 39.919, 53.941", \
          "13.236, 13.299, 14.102, 14.689, 16.077, 16.14, 17.68, 19.561, 20.568, 24.615, 30.746, 39.99, 54.009", \
          "15.61, 15.676, 16.518, 17.131, 18.571, 18.636, 20.222, 22.145, 23.17, 27.261, 33.406, 42.612, 56.518", \
          "17.083, 17.152, 18.022, 18.654, 20.134, 20.201, 21.824, 23.785, 24.827, 28.968, 35.149, 44.357, 58.216", \
          "19.39, 19.461, 20.373, 21.034, 22.578, 22.648, 24.334, 26.36, 27.433, 31.671, 37.937, 47.186, 61.006", \
          "19.581, 19.653, 20.568, 21.231, 22.78, 22.85, 24.541, 26.573, 27.648, 31.894, 38.169, 47.422, 61.24", \
          "22.115, 22.189, 23.139, 23.828, 25.433, 25.506, 27.256, 29.353, 30.459, 34.814, 41.199, 50.531, 64.353", \
          "25.241, 25.317, 26.291, 26.998, 28.646, 28.72, 30.516, 32.668, 33.803, 38.259, 44.759, 54.192, 68.049", \
          "29.44, 29.516, 30.492, 31.201, 32.859, 32.934, 34.745, 36.918, 38.065, 42.575, 49.149, 58.658, 72.548", \
          "35.045, 35.119, 36.06, 36.745, 38.351, 38.424, 40.187, 42.311, 43.436, 47.875, 54.382, 63.829, 77.641" \
          );
        }
        rise_transition (delay_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.7826, 4.8738, 6.0456, 6.9066, 8.9509, 9.0444, 11.328, 14.132, 15.638, 21.715, 30.964, 44.942, 66.147", \
          "4.9239, 5.0143, 6.1772, 7.0324, 9.0653, 9.1582, 11.432, 14.227, 15.728, 21.793, 31.029, 44.998, 66.194", \
          "5.1093, 5.1988, 6.3498, 7.1975, 9.2154, 9.3078, 11.569, 14.351, 15.847, 21.895, 31.116, 45.071, 66.257", \
          "5.1185, 5.208, 6.3584, 7.2058, 9.2229, 9.3152, 11.576, 14.357, 15.853, 21.9, 31.12, 45.075, 66.26", \
          "5.4784, 5.5659, 6.6938, 7.5266, 9.5148, 9.606, 11.841, 14.598, 16.084, 22.099, 31.289, 45.217, 66.381", \
          "5.7409, 5.827, 6.9386, 7.7609, 9.7282, 9.8185, 12.035, 14.775, 16.253, 22.244, 31.412, 45.322, 66.471", \
          "6.2098, 6.2935, 7.3763, 8.18, 10.11, 10.199, 12.383, 15.092, 16.556, 22.505, 31.633, 45.509, 66.631", \
          "6.2516, 6.3351, 7.4153, 8.2174, 10.144, 10.233, 12.414, 15.12, 16.583, 22.528, 31.653, 45.526, 66.645", \
          "6.8423, 6.9228, 7.9677, 8.7466, 10.627, 10.714, 12.854, 15.521, 16.966, 22.858, 31.934, 45.764, 66.848", \
          "7.6453, 7.7219, 8.7199, 9.468, 11.286, 11.37, 13.456, 16.069, 17.491, 23.311, 32.318, 46.09, 67.127", \
          "8.8022, 8.8735, 9.8067, 10.512, 12.241, 12.322, 14.329, 16.866, 18.254, 23.97, 32.879, 46.565, 67.534", \
          "10.407, 10.472, 11.321, 11.969, 13.58, 13.655, 15.555, 17.987, 19.327, 24.899, 33.671, 47.239, 68.111" \
          );
        }
        fall_transition (delay_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "7.3758, 7.5122, 9.2639, 10.551, 13.606, 13.746, 17.158, 21.348, 23.598, 32.677, 46.492, 67.371, 99.042", \
          "7.473, 7.6086, 9.3515, 10.633, 13.678, 13.817, 17.221, 21.402, 23.648, 32.717, 46.522, 67.393, 99.057", \
          "7.6009, 7.7355, 9.4669, 10.741, 13.772, 13.91, 17.303, 21.473, 23.714, 32.769, 46.561, 67.422, 99.078", \
          "7.6073, 7.7419, 9.4727, 10.747, 13.776, 13.915, 17.307, 21.476, 23.718, 32.771, 46.563, 67.423, 99.079", \
          "7.8566, 7.9893, 9.6976, 10.957, 13.96, 14.098, 17.466, 21.615, 23.847, 32.873, 46.64, 67.479, 99.118", \
          "8.0395, 8.1707, 9.8626, 11.112, 14.095, 14.232, 17.583, 21.716, 23.942, 32.948, 46.696, 67.521, 99.148", \
          "8.3681, 8.4968, 10.159, 11.39, 14.337, 14.472, 17.794, 21.899, 24.112, 33.082, 46.798, 67.595, 99.2", \
          "8.3975, 8.526, 10.186, 11.415, 14.359, 14.494, 17.813, 21.915, 24.127, 33.094, 46.807, 67.601, 99.205", \
          "8.8157, 8.9409, 10.563, 11.769, 14.667, 14.8, 18.081, 22.147, 24.344, 33.264, 46.936, 67.696, 99.272", \
          "9.3911, 9.5118, 11.082, 12.255, 15.091, 15.221, 18.449, 22.466, 24.642, 33.499, 47.113, 67.825, 99.364", \
          "10.235, 10.349, 11.844, 12.969, 15.712, 15.839, 18.99, 22.935, 25.079, 33.844, 47.373, 68.015, 99.499", \
          "11.437, 11.542, 12.928, 13.986, 16.598, 16.72, 19.76, 23.602, 25.702, 34.334, 47.744, 68.286, 99.691" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A";
        rise_power (power_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.36061, 0.36062, 0.36079, 0.36092, 0.36122, 0.36123, 0.36157, 0.36198, 0.3622, 0.3631, 0.36446, 0.36653, 0.36967", \
          "0.34605, 0.34606, 0.34616, 0.34625, 0.34649, 0.3465, 0.34679, 0.34716, 0.34737, 0.34822, 0.34955, 0.35159, 0.35471", \
          "0.34673, 0.34672, 0.34666, 0.34666, 0.34673, 0.34673, 0.34689, 0.34715, 0.34731, 0.34804, 0.34926, 0.35122, 0.35427", \
          "0.34709, 0.34708, 0.34702, 0.34701, 0.34707, 0.34707, 0.34722, 0.34748, 0.34764, 0.34835, 0.34957, 0.35152, 0.35457", \
          "0.37412, 0.37407, 0.37356, 0.37329, 0.37284, 0.37283, 0.37258, 0.37247, 0.37248, 0.37276, 0.3736, 0.37525, 0.37807", \
          "0.4027, 0.40262, 0.40176, 0.40126, 0.40038, 0.40035, 0.39973, 0.39929, 0.39914, 0.39899, 0.39944, 0.40077, 0.40334", \
          "0.46212, 0.46199, 0.4605, 0.45958, 0.45788, 0.45781, 0.45647, 0.45533, 0.45489, 0.4538, 0.45338, 0.45396, 0.45593", \
          "0.46775, 0.46761, 0.46607, 0.46512, 0.46334, 0.46327, 0.46186, 0.46066, 0.46018, 0.459, 0.4585, 0.459, 0.46091", \
          "0.55098, 0.55078, 0.54852, 0.54709, 0.54429, 0.54418, 0.54183, 0.53968, 0.53877, 0.53622, 0.53436, 0.53366, 0.53456", \
          "0.67128, 0.67102, 0.66794, 0.66593, 0.66189, 0.66173, 0.65816, 0.65472, 0.6532, 0.64866, 0.64471, 0.64204, 0.64123", \
          "0.85321, 0.85288, 0.84889, 0.84623, 0.84068, 0.84045, 0.83534, 0.83019, 0.82783, 0.8204, 0.81323, 0.8073, 0.8035", \
          "1.1172, 1.1168, 1.1119, 1.1086, 1.1015, 1.1012, 1.0943, 1.0871, 1.0837, 1.0726, 1.0609, 1.0501, 1.0414" \
          );
        }
        fall_power (power_template_12x13) {
          index_1 ("2.4, 10, 20, 20.5, 40, 54.3, 80, 82.3, 115, 160, 226, 320");
          index_2 ("0.1884, 0.206, 0.432, 0.598, 0.992, 1.01, 1.45, 1.99, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.76722, 0.76714, 0.76613, 0.76537, 0.76357, 0.76348, 0.76144, 0.7589, 0.75752, 0.75193, 0.74331, 0.73016, 0.7101", \
          "0.74422, 0.74418, 0.74354, 0.74305, 0.74184, 0.74179, 0.74036, 0.73851, 0.73748, 0.7331, 0.72593, 0.71438, 0.69591", \
          "0.73777, 0.73774, 0.73734, 0.73702, 0.73623, 0.73619, 0.73523, 0.73394, 0.73321, 0.72999, 0.72445, 0.71498, 0.699", \
          "0.73787, 0.73784, 0.73745, 0.73714, 0.73636, 0.73633, 0.73538, 0.73411, 0.73339, 0.73022, 0.72474, 0.71536, 0.69949", \
          "0.75817, 0.75815, 0.75794, 0.75777, 0.75733, 0.75731, 0.75675, 0.75599, 0.75555, 0.75354, 0.74987, 0.74318, 0.73105", \
          "0.78405, 0.78404, 0.78389, 0.78377, 0.78345, 0.78343, 0.78302, 0.78245, 0.78211, 0.78056, 0.77766, 0.7722, 0.76199", \
          "0.84016, 0.84016, 0.84006, 0.83999, 0.83979, 0.83978, 0.83951, 0.83914, 0.83891, 0.83785, 0.83579, 0.83177, 0.82392", \
          "0.84554, 0.84553, 0.84544, 0.84537, 0.84518, 0.84517, 0.84491, 0.84455, 0.84433, 0.8433, 0.8413, 0.83737, 0.82968", \
          "0.92543, 0.92542, 0.92537, 0.92533, 0.92521, 0.92521, 0.92505, 0.92481, 0.92467, 0.92397, 0.92255, 0.91967, 0.91381", \
          "1.0413, 1.0413, 1.0412, 1.0412, 1.0412, 1.0412, 1.0411, 1.0409, 1.0408, 1.0404, 1.0394, 1.0374, 1.0331", \
          "1.2163, 1.2163, 1.2163, 1.2163, 1.2163, 1.2163, 1.2163, 1.2162, 1.2162, 1.2159, 1.2153, 1.214, 1.211", \
          "1.4698, 1.4699, 1.4699, 1.4699, 1.4699, 1.4699, 1.4699, 1.4699, 1.4699, 1.4698, 1.4695, 1.4687, 1.4668" \
          );
        }
      }
    }
  }

  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 3626.3;
    leakage_power () {
      when : "!A";
      value : 2077.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 5175.1;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52701;
      rise_capacitance : 0.52742;
      fall_capacitance : 0.52659;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "4.8706, 6.118, 7.2609, 9.0054, 11.686, 15.74, 21.935, 31.45, 46.112, 68.658", \
          "6.1132, 7.5102, 8.749, 10.595, 13.375, 17.516, 23.781, 33.351, 48.052, 70.627", \
          "7.6465, 9.3486, 10.799, 12.887, 15.918, 20.294, 26.763, 36.498, 51.325, 73.99", \
          "9.5606, 11.806, 13.67, 16.27, 19.892, 24.88, 31.931, 42.175, 57.415, 80.393", \
          "10.634, 13.234, 15.385, 18.365, 22.461, 27.984, 35.594, 46.367, 62.065, 85.408", \
          "11.798, 14.793, 17.272, 20.701, 25.389, 31.629, 40.042, 51.632, 68.085, 92.064", \
          "13.109, 16.534, 19.369, 23.297, 28.671, 35.798, 45.284, 58.059, 75.69, 100.73", \
          "14.677, 18.576, 21.794, 26.257, 32.386, 40.538, 51.358, 65.737, 85.107, 111.83", \
          "16.628, 21.06, 24.687, 29.707, 36.617, 45.862, 58.195, 74.549, 96.264, 125.47", \
          "19.202, 24.275, 28.364, 33.98, 41.694, 52.063, 66.016, 84.641, 109.31, 141.96", \
          "21.102, 26.62, 31.015, 37.007, 45.203, 56.227, 71.133, 91.155, 117.77, 152.85", \
          "23.382, 29.416, 34.155, 40.554, 49.248, 60.925, 76.772, 98.204, 126.86, 164.67", \
          "25.277, 31.731, 36.744, 43.456, 52.52, 64.661, 81.164, 103.59, 133.73, 173.6", \
          "27.464, 34.395, 39.714, 46.77, 56.224, 68.837, 85.991, 109.4, 141.05, 183.09" \
          );
        }
        cell_fall (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "4.2636, 5.2529, 6.1564, 7.5317, 9.64, 12.822, 17.678, 25.132, 36.613, 54.264", \
          "5.4425, 6.5777, 7.5768, 9.0557, 11.267, 14.54, 19.472, 26.985, 38.51, 56.192", \
          "6.8514, 8.2826, 9.4911, 11.212, 13.68, 17.198, 22.345, 30.035, 41.695, 59.475", \
          "8.4942, 10.451, 12.065, 14.294, 17.356, 21.498, 27.249, 35.475, 47.575, 65.693", \
          "9.3316, 11.634, 13.528, 16.13, 19.662, 24.343, 30.665, 39.44, 52.022, 70.531", \
          "10.157, 12.845, 15.059, 18.101, 22.216, 27.611, 34.743, 44.358, 57.728, 76.908", \
          "10.982, 14.093, 16.658, 20.189, 24.978, 31.247, 39.449, 50.262, 64.846, 85.134", \
          "11.852, 15.435, 18.38, 22.44, 27.969, 35.241, 44.758, 57.173, 73.524, 95.555", \
          "12.818, 16.939, 20.297, 24.914, 31.212, 39.552, 50.545, 64.904, 83.601, 108.16", \
          "13.985, 18.759, 22.592, 27.816, 34.919, 44.362, 56.927, 73.497, 95.103, 123.12", \
          "14.806, 20.037, 24.188, 29.802, 37.396, 47.488, 60.979, 78.899, 102.4, 132.83", \
          "15.765, 21.53, 26.043, 32.084, 40.192, 50.938, 65.347, 84.624, 110.1, 143.2", \
          "16.55, 22.749, 27.551, 33.925, 42.421, 53.638, 68.69, 88.922, 115.83, 150.93", \
          "17.446, 24.141, 29.268, 36.009, 44.918, 56.62, 72.316, 93.496, 121.84, 159.05" \
          );
        }
        rise_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "5.7288, 8.303, 10.699, 14.394, 20.119, 28.827, 42.176, 62.72, 94.406, 143.15", \
          "6.8572, 9.4721, 11.888, 15.601, 21.34, 30.058, 43.415, 63.965, 95.655, 144.41", \
          "8.6459, 11.382, 13.861, 17.631, 23.419, 32.174, 45.559, 66.129, 97.832, 146.59", \
          "11.707, 14.777, 17.447, 21.403, 27.357, 36.246, 49.732, 70.377, 102.13, 150.93", \
          "13.9, 17.275, 20.137, 24.291, 30.43, 39.477, 53.089, 73.827, 105.65, 154.49", \
          "16.655, 20.448, 23.593, 28.058, 34.507, 43.828, 57.666, 78.58, 110.53, 159.47", \
          "20.121, 24.441, 27.975, 32.897, 39.831, 49.609, 63.844, 85.076, 117.27, 166.38", \
          "24.574, 29.508, 33.538, 39.086, 46.738, 57.243, 72.148, 93.947, 126.59, 176.02", \
          "30.321, 35.903, 40.503, 46.829, 55.451, 67.02, 82.983, 105.73, 139.16, 189.19", \
          "38.011, 44.233, 49.444, 56.667, 66.507, 79.54, 97.086, 121.37, 156.14, 207.27", \
          "43.701, 50.273, 55.837, 63.61, 74.248, 88.312, 107.06, 132.59, 168.51, 220.61", \
          "50.526, 57.422, 63.326, 71.648, 83.122, 98.326, 118.47, 145.54, 182.96, 236.37", \
          "56.195, 63.303, 69.436, 78.139, 90.217, 106.28, 127.54, 155.88, 194.61, 249.21", \
          "62.731, 70.037, 76.388, 85.464, 98.149, 115.11, 137.58, 167.37, 207.63, 263.67" \
          );
        }
        fall_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "4.1541, 6.0124, 7.7415, 10.408, 14.539, 20.822, 30.453, 45.277, 68.139, 103.31", \
          "5.1846, 7.0763, 8.8213, 11.502, 15.644, 21.935, 31.573, 46.4, 69.265, 104.44", \
          "6.8404, 8.8315, 10.627, 13.353, 17.533, 23.853, 33.512, 48.355, 71.23, 106.41", \
          "9.7389, 12.006, 13.957, 16.832, 21.143, 27.567, 37.305, 52.205, 75.121, 110.33", \
          "11.866, 14.387, 16.494, 19.528, 23.986, 30.534, 40.369, 55.342, 78.31, 113.55", \
          "14.592, 17.463, 19.803, 23.089, 27.795, 34.559, 44.571, 59.68, 82.746, 118.06", \
          "18.098, 21.412, 24.075, 27.734, 32.831, 39.958, 50.282, 65.638, 88.89, 124.34", \
          "22.697, 26.53, 29.608, 33.784, 39.466, 47.176, 58.03, 73.828, 97.426, 133.13", \
          "28.742, 33.127, 36.686, 41.512, 47.991, 56.564, 68.261, 84.809, 109.02, 145.18", \
          "36.947, 41.88, 45.958, 51.54, 59.033, 68.806, 81.78, 99.549, 124.82, 161.83", \
          "43.067, 48.301, 52.681, 58.73, 66.894, 77.519, 91.47, 110.23, 136.41, 174.18", \
          "50.44, 55.953, 60.626, 67.144, 76.014, 87.591, 102.69, 122.7, 150.07, 188.87", \
          "56.583, 62.279, 67.149, 73.995, 83.378, 95.676, 111.7, 132.74, 161.15, 200.88", \
          "63.679, 69.546, 74.604, 81.771, 91.673, 104.73, 121.75, 143.98, 173.62, 214.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.19306, 0.19321, 0.1934, 0.19376, 0.19435, 0.19529, 0.19676, 0.19905, 0.2026, 0.20808", \
          "0.18877, 0.18844, 0.18838, 0.1885, 0.1889, 0.18968, 0.19104, 0.19325, 0.19674, 0.20218", \
          "0.18949, 0.18804, 0.18733, 0.18679, 0.18659, 0.18688, 0.18786, 0.18978, 0.19307, 0.19837", \
          "0.20154, 0.19789, 0.19567, 0.19345, 0.19155, 0.19031, 0.19001, 0.19094, 0.1935, 0.19827", \
          "0.21541, 0.21028, 0.20689, 0.20325, 0.19976, 0.19697, 0.19527, 0.19504, 0.1967, 0.20082", \
          "0.23733, 0.23057, 0.2258, 0.22031, 0.21462, 0.20947, 0.20551, 0.20329, 0.20334, 0.20625", \
          "0.27038, 0.26198, 0.25569, 0.24804, 0.23949, 0.23104, 0.22363, 0.21816, 0.21544, 0.21615", \
          "0.31933, 0.30939, 0.30155, 0.29153, 0.27958, 0.26683, 0.25447, 0.24397, 0.23662, 0.23347", \
          "0.38962, 0.37833, 0.36905, 0.35668, 0.34108, 0.32324, 0.30447, 0.28678, 0.27225, 0.2627", \
          "0.49098, 0.47855, 0.46801, 0.45343, 0.43416, 0.41074, 0.38423, 0.35695, 0.33191, 0.31215", \
          "0.56906, 0.55607, 0.54489, 0.52915, 0.50785, 0.48113, 0.44972, 0.41584, 0.38298, 0.35507", \
          "0.66474, 0.65128, 0.63953, 0.62274, 0.59955, 0.56963, 0.53317, 0.49214, 0.45026, 0.41237", \
          "0.74534, 0.73158, 0.71947, 0.70201, 0.67756, 0.64547, 0.60545, 0.55909, 0.51015, 0.46404", \
          "0.8391, 0.82507, 0.81263, 0.79456, 0.76894, 0.73475, 0.69119, 0.63935, 0.58281, 0.52747" \
          );
        }
        fall_power (power_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "-0.0361, -0.035859, -0.035606, -0.03519, -0.034517, -0.033463, -0.031822, -0.029274, -0.025329, -0.019247", \
          "-0.040219, -0.04026, -0.04018, -0.039941, -0.039432, -0.038518, -0.036987, -0.034522, -0.030637, -0.024597", \
          "-0.0392, -0.039989, -0.040395, -0.040678, -0.040682, -0.040219, -0.039059, -0.036882, -0.033208, -0.027316", \
          "-0.027928, -0.030462, -0.03211, -0.033828, -0.035351, -0.036323, -0.036419, -0.03526, -0.032362, -0.027033", \
          "-0.014924, -0.01882, -0.021519, -0.024539, -0.027542, -0.030017, -0.031509, -0.031543, -0.029591, -0.024968", \
          "0.0059957, 0.0004531, -0.0035987, -0.0083915, -0.013544, -0.018342, -0.022128, -0.024223, -0.023976, -0.020663", \
          "0.038175, 0.030808, 0.025161, 0.018149, 0.010115, 0.0019648, -0.0053687, -0.010862, -0.013575, -0.012635", \
          "0.086666, 0.077423, 0.070035, 0.060456, 0.048841, 0.036186, 0.023685, 0.012856, 0.0051804, 0.0019268", \
          "0.1572, 0.1462, 0.13709, 0.12482, 0.10919, 0.091055, 0.071703, 0.05317, 0.03775, 0.027509", \
          "0.25982, 0.24724, 0.23652, 0.22162, 0.2018, 0.17748, 0.14967, 0.12072, 0.093854, 0.072438", \
          "0.33923, 0.32585, 0.31429, 0.29795, 0.27574, 0.24769, 0.21444, 0.17824, 0.1428, 0.11242", \
          "0.43678, 0.42269, 0.41037, 0.39272, 0.36823, 0.3365, 0.29759, 0.25347, 0.20809, 0.1667", \
          "0.51907, 0.50454, 0.49172, 0.47321, 0.44721, 0.41294, 0.36999, 0.31994, 0.26673, 0.21624", \
          "0.6149, 0.59995, 0.58669, 0.56737, 0.53994, 0.50321, 0.45622, 0.40002, 0.33836, 0.27762" \
          );
        }
      }
    }
  }

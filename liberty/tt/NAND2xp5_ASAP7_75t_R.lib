  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 35.906;
    leakage_power () {
      when : "!A & !B";
      value : 21.768;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 32.813;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 36.401;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 52.64;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.43481;
      rise_capacitance : 0.42990;
      fall_capacitance : 0.43971;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.05732, -0.057275, -0.057268, -0.057267, -0.057269, -0.057282, -0.057291, -0.057291");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.059758, 0.05834, 0.057956, 0.057773, 0.057678, 0.057672, 0.057703, 0.057746");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44419;
      rise_capacitance : 0.43603;
      fall_capacitance : 0.45235;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.08874, -0.088548, -0.088369, -0.088089, -0.087623, -0.086949, -0.086073, -0.085481");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.098435, 0.098303, 0.098302, 0.09832, 0.098321, 0.098336, 0.098347, 0.098351");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "6.0591, 7.4904, 8.8063, 10.812, 13.903, 18.579, 25.798, 36.8, 53.758, 79.717", \
          "8.2192, 9.814, 11.239, 13.366, 16.579, 21.367, 28.68, 39.756, 56.771, 82.769", \
          "10.722, 12.609, 14.25, 16.635, 20.135, 25.207, 32.782, 44.077, 61.263, 87.389", \
          "14.32, 16.693, 18.729, 21.632, 25.769, 31.547, 39.845, 51.805, 69.557, 96.126", \
          "16.658, 19.344, 21.644, 24.912, 29.534, 35.9, 44.859, 57.483, 75.845, 102.93", \
          "19.448, 22.497, 25.104, 28.802, 34.015, 41.137, 51.01, 64.62, 83.956, 111.9", \
          "22.78, 26.265, 29.23, 33.426, 39.33, 47.369, 58.418, 73.398, 94.193, 123.53", \
          "26.764, 30.803, 34.208, 38.998, 45.711, 54.83, 67.316, 84.083, 106.94, 138.4", \
          "31.387, 36.141, 40.103, 45.623, 53.295, 63.661, 77.816, 96.747, 122.27, 156.72", \
          "36.718, 42.401, 47.092, 53.559, 62.438, 74.309, 90.419, 111.9, 140.73, 179.15", \
          "40.138, 46.465, 51.673, 58.817, 68.556, 81.473, 98.894, 122.05, 153.06, 194.25", \
          "43.779, 50.818, 56.613, 64.538, 75.275, 89.399, 108.3, 133.28, 166.68, 210.93" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "5.9066, 7.291, 8.5694, 10.523, 13.538, 18.106, 25.159, 35.91, 52.483, 77.853", \
          "7.0248, 8.4776, 9.8011, 11.804, 14.868, 19.48, 26.571, 37.351, 53.947, 79.332", \
          "8.493, 10.093, 11.515, 13.627, 16.804, 21.518, 28.696, 39.546, 56.194, 81.617", \
          "10.726, 12.68, 14.353, 16.752, 20.235, 25.24, 32.678, 43.738, 60.548, 86.089", \
          "12.115, 14.375, 16.272, 18.94, 22.722, 28.026, 35.74, 47.034, 64.029, 89.707", \
          "13.632, 16.302, 18.511, 21.567, 25.796, 31.567, 39.734, 51.424, 68.743, 94.669", \
          "15.231, 18.42, 21.038, 24.618, 29.481, 35.947, 44.823, 57.166, 75.043, 101.41", \
          "16.891, 20.713, 23.84, 28.092, 33.804, 41.252, 51.193, 64.575, 83.389, 110.53", \
          "18.59, 23.145, 26.869, 31.924, 38.686, 47.411, 58.828, 73.753, 94.051, 122.48", \
          "20.4, 25.81, 30.225, 36.211, 44.216, 54.516, 67.865, 84.96, 107.51, 138.04", \
          "21.54, 27.518, 32.381, 38.968, 47.773, 59.107, 73.777, 92.44, 116.72, 148.96", \
          "22.777, 29.384, 34.736, 41.967, 51.624, 64.062, 80.172, 100.61, 126.94, 161.32" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "7.5271, 10.475, 13.208, 17.399, 23.886, 33.733, 48.963, 72.199, 108.04, 162.91", \
          "8.844, 11.826, 14.577, 18.784, 25.285, 35.143, 50.381, 73.623, 109.47, 164.34", \
          "10.715, 13.795, 16.601, 20.859, 27.405, 37.299, 52.563, 75.826, 111.68, 166.57", \
          "13.938, 17.313, 20.291, 24.72, 31.423, 41.446, 56.813, 80.15, 116.06, 170.98", \
          "16.233, 19.896, 23.056, 27.674, 34.557, 44.736, 60.228, 83.66, 119.64, 174.61", \
          "19.066, 23.15, 26.591, 31.516, 38.707, 49.16, 64.884, 88.494, 124.6, 179.67", \
          "22.521, 27.172, 31.02, 36.416, 44.103, 55.024, 71.156, 95.094, 131.45, 186.7", \
          "26.765, 32.126, 36.523, 42.593, 51.043, 62.726, 79.564, 104.09, 140.91, 196.5", \
          "31.964, 38.126, 43.193, 50.143, 59.663, 72.499, 90.476, 116.01, 153.66, 209.87", \
          "38.569, 45.573, 51.398, 59.417, 70.34, 84.817, 104.54, 131.73, 170.82, 228.18", \
          "43.285, 50.77, 57.054, 65.753, 77.628, 93.293, 114.38, 142.93, 183.27, 241.67", \
          "48.818, 56.763, 63.499, 72.897, 85.794, 102.8, 125.51, 155.78, 197.76, 257.57" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "6.0253, 8.7928, 11.359, 15.293, 21.382, 30.622, 44.911, 66.711, 100.33, 151.81", \
          "6.6629, 9.4463, 12.023, 15.967, 22.066, 31.316, 45.613, 67.419, 101.04, 152.52", \
          "7.6401, 10.454, 13.049, 17.012, 23.13, 32.396, 46.707, 68.523, 102.16, 153.64", \
          "9.5306, 12.424, 15.065, 19.076, 25.238, 34.543, 48.885, 70.726, 104.38, 155.87", \
          "11.042, 14.017, 16.705, 20.763, 26.969, 36.311, 50.684, 72.548, 106.22, 157.72", \
          "13.096, 16.203, 18.968, 23.103, 29.381, 38.783, 53.205, 75.106, 108.8, 160.33", \
          "15.862, 19.18, 22.071, 26.332, 32.728, 42.23, 56.733, 78.694, 112.43, 163.99", \
          "19.589, 23.239, 26.333, 30.801, 37.393, 47.064, 61.703, 83.767, 117.58, 169.19", \
          "24.505, 28.646, 32.052, 36.851, 43.763, 53.712, 68.579, 90.818, 124.76, 176.46", \
          "31.056, 35.895, 39.771, 45.083, 52.511, 62.923, 78.18, 100.72, 134.89, 186.75", \
          "35.823, 41.177, 45.413, 51.135, 58.988, 69.794, 85.391, 108.2, 142.57, 194.57", \
          "41.444, 47.391, 52.059, 58.285, 66.677, 77.997, 94.048, 117.22, 151.87, 204.08" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "0.27427, 0.27458, 0.27487, 0.27532, 0.27602, 0.27709, 0.27876, 0.2813, 0.28523, 0.29126", \
          "0.27156, 0.27177, 0.272, 0.27239, 0.27303, 0.27406, 0.27569, 0.27821, 0.28212, 0.28812", \
          "0.26917, 0.26914, 0.26922, 0.26944, 0.26993, 0.27081, 0.27232, 0.27475, 0.27859, 0.28455", \
          "0.26823, 0.26764, 0.26732, 0.2671, 0.2671, 0.26753, 0.26865, 0.27075, 0.27435, 0.28013", \
          "0.26954, 0.26851, 0.26786, 0.26722, 0.26676, 0.26671, 0.26738, 0.26911, 0.27241, 0.27797", \
          "0.27304, 0.27149, 0.2704, 0.2692, 0.26806, 0.26728, 0.26722, 0.2683, 0.27106, 0.27621", \
          "0.27976, 0.27762, 0.27602, 0.27412, 0.27206, 0.27023, 0.26904, 0.26905, 0.27087, 0.27527", \
          "0.29112, 0.28837, 0.28622, 0.28349, 0.2803, 0.27704, 0.2742, 0.27253, 0.27278, 0.27586", \
          "0.30869, 0.30537, 0.30267, 0.29909, 0.29463, 0.28963, 0.2846, 0.28049, 0.2783, 0.27917", \
          "0.33515, 0.33133, 0.3281, 0.32369, 0.31789, 0.31093, 0.3032, 0.29579, 0.28997, 0.28732", \
          "0.35595, 0.35187, 0.34837, 0.3435, 0.33694, 0.32879, 0.31932, 0.30962, 0.30109, 0.29561", \
          "0.3817, 0.37738, 0.37364, 0.36835, 0.36107, 0.35175, 0.34047, 0.32826, 0.31657, 0.30762" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "-0.03164, -0.031385, -0.031147, -0.030783, -0.030219, -0.029362, -0.028036, -0.026011, -0.022887, -0.018103", \
          "-0.032299, -0.032049, -0.031817, -0.031459, -0.030904, -0.030058, -0.028744, -0.026733, -0.023622, -0.018848", \
          "-0.03312, -0.032889, -0.032672, -0.032337, -0.031811, -0.031, -0.029728, -0.02776, -0.024691, -0.019955", \
          "-0.034073, -0.033908, -0.033748, -0.033491, -0.03307, -0.032389, -0.031269, -0.029463, -0.026553, -0.02196", \
          "-0.034251, -0.034163, -0.034069, -0.033904, -0.033607, -0.033082, -0.032148, -0.030542, -0.027833, -0.023421", \
          "-0.033693, -0.033737, -0.033757, -0.033752, -0.033674, -0.033426, -0.032826, -0.031587, -0.029251, -0.025182", \
          "-0.031563, -0.031823, -0.03203, -0.03229, -0.032578, -0.032802, -0.032783, -0.032196, -0.030536, -0.027103", \
          "-0.026383, -0.026978, -0.027478, -0.028158, -0.029034, -0.030031, -0.030984, -0.031518, -0.031056, -0.028783", \
          "-0.015966, -0.017035, -0.017956, -0.019248, -0.020994, -0.02316, -0.025629, -0.027972, -0.029515, -0.029253", \
          "0.0032038, 0.001503, 1.5786e-05, -0.0021086, -0.0050653, -0.0088995, -0.013605, -0.018724, -0.023485, -0.026602", \
          "0.020228, 0.018095, 0.016217, 0.01351, 0.0096936, 0.0046478, -0.001729, -0.0089968, -0.016348, -0.0223", \
          "0.042932, 0.040332, 0.038027, 0.03468, 0.029907, 0.02349, 0.015178, 0.0053519, -0.0051874, -0.014753" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "5.8697, 7.3183, 8.6445, 10.66, 13.759, 18.441, 25.658, 36.652, 53.593, 79.52", \
          "7.7139, 9.3492, 10.795, 12.939, 16.163, 20.955, 28.265, 39.329, 56.322, 82.286", \
          "9.8302, 11.823, 13.516, 15.936, 19.449, 24.509, 32.053, 43.305, 60.44, 86.507", \
          "12.679, 15.354, 17.553, 20.588, 24.795, 30.561, 38.773, 50.597, 68.193, 94.606", \
          "14.38, 17.529, 20.1, 23.611, 28.396, 34.798, 43.66, 56.083, 74.191, 101.01", \
          "16.302, 20.005, 23.019, 27.118, 32.651, 39.926, 49.744, 63.106, 82.065, 109.58", \
          "18.545, 22.877, 26.398, 31.18, 37.615, 46.006, 57.134, 71.884, 92.189, 120.89", \
          "21.303, 26.358, 30.45, 36.001, 43.472, 53.203, 66.013, 82.69, 105.02, 135.63", \
          "24.799, 30.696, 35.428, 41.819, 50.417, 61.638, 76.422, 95.54, 120.66, 154.13", \
          "29.466, 36.4, 41.882, 49.22, 59.042, 71.87, 88.852, 110.87, 139.61, 177.13", \
          "32.928, 40.594, 46.586, 54.543, 65.13, 78.936, 97.256, 121.11, 152.28, 192.73", \
          "37.094, 45.613, 52.188, 60.831, 72.235, 87.047, 106.73, 132.47, 166.24, 210.01" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "5.7209, 7.1445, 8.4496, 10.435, 13.488, 18.102, 25.218, 36.056, 52.758, 78.319", \
          "7.3093, 8.9004, 10.314, 12.415, 15.583, 20.298, 27.498, 38.401, 55.151, 80.746", \
          "9.1029, 11.018, 12.654, 15.006, 18.436, 23.395, 30.808, 41.881, 58.76, 84.449", \
          "11.419, 13.96, 16.061, 18.976, 23.04, 28.642, 36.661, 48.253, 65.548, 91.55", \
          "12.721, 15.703, 18.149, 21.505, 26.102, 32.287, 40.899, 53.034, 70.793, 97.158", \
          "14.104, 17.606, 20.468, 24.373, 29.665, 36.655, 46.144, 59.135, 77.664, 104.66", \
          "15.605, 19.702, 23.044, 27.593, 33.731, 41.76, 52.458, 66.719, 86.473, 114.54", \
          "17.32, 22.103, 25.989, 31.271, 38.391, 47.679, 59.941, 75.978, 97.582, 127.38", \
          "19.36, 24.945, 29.444, 35.533, 43.73, 54.432, 68.547, 86.85, 111.02, 143.43", \
          "21.96, 28.531, 33.752, 40.756, 50.134, 62.376, 78.573, 99.592, 127.11, 163.24", \
          "23.84, 31.107, 36.82, 44.423, 54.545, 67.73, 85.206, 107.95, 137.74, 176.57", \
          "26.072, 34.151, 40.426, 48.696, 59.615, 73.778, 92.559, 117.1, 149.33, 191.23" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "6.1815, 9.1262, 11.856, 16.039, 22.516, 32.347, 47.552, 70.751, 106.53, 161.32", \
          "7.4626, 10.45, 13.2, 17.401, 23.893, 33.735, 48.947, 72.151, 107.94, 162.72", \
          "9.2653, 12.375, 15.187, 19.444, 25.981, 35.858, 51.096, 74.319, 110.12, 164.91", \
          "12.333, 15.8, 18.807, 23.249, 29.947, 39.952, 55.288, 78.581, 114.43, 169.26", \
          "14.499, 18.307, 21.519, 26.164, 33.048, 43.208, 58.665, 82.047, 117.96, 172.83", \
          "17.163, 21.459, 24.985, 29.96, 37.163, 47.597, 63.278, 86.828, 122.86, 177.82", \
          "20.411, 25.353, 29.329, 34.81, 42.529, 53.432, 69.511, 93.371, 129.63, 184.76", \
          "24.423, 30.154, 34.732, 40.937, 49.451, 61.125, 77.895, 102.32, 139.01, 194.45", \
          "29.384, 35.987, 41.294, 48.443, 58.079, 70.928, 88.824, 114.22, 151.69, 207.71", \
          "35.766, 43.268, 49.391, 57.685, 68.801, 83.337, 102.99, 129.99, 168.83, 225.92", \
          "40.367, 48.376, 54.99, 64.012, 76.135, 91.905, 112.93, 141.27, 181.31, 239.38", \
          "45.801, 54.289, 61.385, 71.154, 84.364, 101.54, 124.21, 154.26, 195.88, 255.28" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "6.0771, 8.8483, 11.418, 15.357, 21.456, 30.714, 45.032, 66.88, 100.58, 152.17", \
          "7.1519, 9.9521, 12.536, 16.488, 22.597, 31.863, 46.187, 68.038, 101.74, 153.33", \
          "8.6885, 11.573, 14.2, 18.191, 24.334, 33.625, 47.968, 69.833, 103.54, 155.14", \
          "11.368, 14.502, 17.269, 21.393, 27.652, 37.037, 51.452, 73.368, 107.11, 158.74", \
          "13.305, 16.685, 19.598, 23.87, 30.265, 39.763, 54.267, 76.249, 110.04, 161.7", \
          "15.735, 19.472, 22.615, 27.128, 33.756, 43.457, 58.125, 80.232, 114.11, 165.84", \
          "18.762, 22.979, 26.456, 31.342, 38.353, 48.4, 63.364, 85.701, 119.75, 171.6", \
          "22.575, 27.392, 31.322, 36.752, 44.355, 54.977, 70.456, 93.212, 127.59, 179.66", \
          "27.373, 32.867, 37.354, 43.501, 51.952, 63.457, 79.78, 103.26, 138.22, 190.73", \
          "33.627, 39.832, 44.956, 51.985, 61.566, 74.351, 91.996, 116.69, 152.67, 205.98", \
          "38.17, 44.782, 50.292, 57.889, 68.247, 81.976, 100.66, 126.37, 163.25, 217.3", \
          "43.557, 50.557, 56.451, 64.635, 75.837, 90.647, 110.59, 137.59, 175.67, 230.72" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "0.22633, 0.22698, 0.22757, 0.22849, 0.22991, 0.23206, 0.23541, 0.24051, 0.24839, 0.26046", \
          "0.22386, 0.22447, 0.22504, 0.22591, 0.22728, 0.22937, 0.23264, 0.23766, 0.24546, 0.25746", \
          "0.2211, 0.22162, 0.22211, 0.22287, 0.22409, 0.226, 0.22904, 0.23381, 0.24136, 0.25314", \
          "0.21841, 0.21869, 0.21897, 0.21944, 0.22025, 0.22161, 0.22398, 0.22799, 0.23473, 0.24573", \
          "0.21809, 0.21816, 0.21826, 0.21846, 0.21889, 0.21975, 0.22145, 0.22468, 0.23055, 0.24067", \
          "0.2195, 0.2193, 0.21916, 0.219, 0.21891, 0.21905, 0.21979, 0.22182, 0.2263, 0.23497", \
          "0.22382, 0.22329, 0.22285, 0.22225, 0.2215, 0.2207, 0.22015, 0.22049, 0.22291, 0.22929", \
          "0.23268, 0.23179, 0.23101, 0.2299, 0.22838, 0.22646, 0.22428, 0.2224, 0.22195, 0.22494", \
          "0.24795, 0.24669, 0.24557, 0.24394, 0.2416, 0.23846, 0.23445, 0.22994, 0.22587, 0.22428", \
          "0.27248, 0.27087, 0.26942, 0.26728, 0.26414, 0.25976, 0.25382, 0.24642, 0.23812, 0.23077", \
          "0.2924, 0.2906, 0.28898, 0.28656, 0.28298, 0.27792, 0.27088, 0.26176, 0.25084, 0.23971", \
          "0.31748, 0.31551, 0.31373, 0.31106, 0.30708, 0.30137, 0.29328, 0.28249, 0.26893, 0.25384" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "-0.034761, -0.034368, -0.034001, -0.033436, -0.032558, -0.031222, -0.029152, -0.02599, -0.021109, -0.013634", \
          "-0.037896, -0.037547, -0.03721, -0.03668, -0.035839, -0.034538, -0.032498, -0.029361, -0.024499, -0.017038", \
          "-0.041075, -0.040847, -0.040597, -0.040169, -0.039439, -0.038245, -0.036303, -0.033246, -0.028447, -0.021032", \
          "-0.043704, -0.043813, -0.043816, -0.043695, -0.043313, -0.042475, -0.040869, -0.038101, -0.033535, -0.026295", \
          "-0.043725, -0.044141, -0.044385, -0.044569, -0.044549, -0.044097, -0.042875, -0.04045, -0.03617, -0.02915", \
          "-0.041892, -0.04273, -0.043316, -0.043949, -0.044485, -0.044654, -0.044076, -0.042251, -0.038488, -0.03188", \
          "-0.037165, -0.038534, -0.039568, -0.040813, -0.042143, -0.043248, -0.043696, -0.042876, -0.04002, -0.034159", \
          "-0.028106, -0.030094, -0.031672, -0.03369, -0.036075, -0.038501, -0.040492, -0.041282, -0.039964, -0.03543", \
          "-0.013068, -0.015707, -0.017881, -0.02078, -0.024435, -0.028553, -0.032664, -0.035834, -0.036947, -0.034643", \
          "0.010541, 0.0072605, 0.0044798, 0.00064583, -0.0044263, -0.010556, -0.017383, -0.023857, -0.028622, -0.029914", \
          "0.029497, 0.025866, 0.022746, 0.018374, 0.012456, 0.0050642, -0.0035701, -0.012388, -0.019927, -0.024127", \
          "0.053222, 0.049268, 0.045828, 0.040942, 0.034193, 0.025519, 0.014971, 0.0035443, -0.0072459, -0.015039" \
          );
        }
      }
    }
  }

  cell (NAND3xp33_ASAP7_75t_L) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 256.41;
    leakage_power () {
      when : "!A & !B & !C";
      value : 75.237;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 115.78;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 114.67;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 294.35;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 113.05;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 285.63;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 280.71;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 771.89;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46416;
      rise_capacitance : 0.45129;
      fall_capacitance : 0.47704;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & !C";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.086752, -0.086554, -0.08634, -0.08604, -0.085569, -0.084889, -0.084007");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.10028, 0.10022, 0.10018, 0.10016, 0.10017, 0.10019, 0.10019");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & C";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.085842, -0.085649, -0.085443, -0.085154, -0.084689, -0.084019, -0.083165");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.10029, 0.10021, 0.10016, 0.10015, 0.10016, 0.10017, 0.10013");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "B & !C";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.018549, -0.018164, -0.017759, -0.017142, -0.01622, -0.014876, -0.013141");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.10035, 0.10028, 0.10024, 0.10025, 0.10027, 0.1003, 0.10027");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44028;
      rise_capacitance : 0.43954;
      fall_capacitance : 0.44103;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !C";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.061755, -0.061715, -0.061681, -0.061675, -0.061692, -0.061725, -0.061765");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.061837, 0.061779, 0.061726, 0.061681, 0.061669, 0.06167, 0.061663");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & C";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.061728, -0.061694, -0.061665, -0.061659, -0.061669, -0.061679, -0.061673");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.066223, 0.063747, 0.063059, 0.062711, 0.062578, 0.062585, 0.062675");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !C";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.061771, -0.061746, -0.061725, -0.061739, -0.061789, -0.061881, -0.062047");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.068442, 0.0687, 0.069067, 0.069732, 0.070829, 0.072375, 0.074313");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45666;
      rise_capacitance : 0.45937;
      fall_capacitance : 0.45395;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.060774, -0.060739, -0.060706, -0.060696, -0.060706, -0.060715, -0.060726");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.060881, 0.060823, 0.060769, 0.060729, 0.060717, 0.060727, 0.060733");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.060759, -0.060729, -0.060701, -0.060696, -0.060702, -0.060704, -0.060703");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.061828, 0.061137, 0.060991, 0.060933, 0.060949, 0.06103, 0.061174");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.060775, -0.060746, -0.060721, -0.060719, -0.06074, -0.060768, -0.060818");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.06094, 0.060827, 0.060769, 0.060732, 0.060726, 0.060746, 0.060783");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A * B * C)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "5.2086, 6.4194, 7.5232, 9.203, 11.777, 15.664, 21.58, 30.592, 44.429, 65.532", \
          "6.8049, 8.1858, 9.4035, 11.21, 13.913, 17.919, 23.937, 33.03, 46.929, 68.076", \
          "8.3821, 10.042, 11.461, 13.508, 16.475, 20.744, 27.003, 36.3, 50.361, 71.629", \
          "10.449, 12.58, 14.366, 16.882, 20.415, 25.306, 32.195, 42.077, 56.639, 78.305", \
          "11.708, 14.141, 16.172, 19.016, 22.973, 28.368, 35.816, 46.264, 61.351, 83.46", \
          "13.187, 15.961, 18.27, 21.493, 25.956, 31.988, 40.192, 51.463, 67.369, 90.215", \
          "15, 18.16, 20.776, 24.419, 29.453, 36.234, 45.385, 57.77, 74.876, 98.883", \
          "17.344, 20.953, 23.915, 28.019, 33.677, 41.295, 51.558, 65.349, 84.104, 109.84", \
          "20.438, 24.587, 27.946, 32.559, 38.881, 47.381, 58.849, 74.259, 95.076, 123.19", \
          "24.689, 29.526, 33.369, 38.574, 45.627, 55.056, 67.787, 84.96, 108.19, 139.33" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.0795, 7.6938, 9.1703, 11.423, 14.881, 20.112, 28.082, 40.231, 58.892, 87.356", \
          "7.4318, 9.2007, 10.778, 13.139, 16.705, 22.033, 30.084, 42.297, 61.005, 89.502", \
          "8.7489, 10.784, 12.547, 15.124, 18.92, 24.469, 32.717, 45.091, 63.925, 92.514", \
          "10.37, 12.876, 14.998, 18.023, 22.342, 28.444, 37.23, 50.086, 69.318, 98.216", \
          "11.265, 14.082, 16.453, 19.806, 24.537, 31.111, 40.399, 53.739, 73.404, 102.65", \
          "12.224, 15.395, 18.053, 21.794, 27.033, 34.228, 44.222, 58.296, 78.657, 108.51", \
          "13.291, 16.858, 19.835, 24.012, 29.841, 37.793, 48.71, 63.82, 85.242, 116.07", \
          "14.553, 18.574, 21.906, 26.564, 33.047, 41.869, 53.915, 70.393, 93.339, 125.69", \
          "16.11, 20.664, 24.394, 29.573, 36.751, 46.508, 59.818, 77.944, 102.89, 137.41", \
          "18.152, 23.372, 27.576, 33.344, 41.273, 52.015, 66.679, 86.666, 114.06, 151.5" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.1502, 8.7017, 11.051, 14.651, 20.199, 28.614, 41.458, 61.054, 91.168, 137.11", \
          "7.4392, 10.025, 12.391, 16.007, 21.569, 29.995, 42.846, 62.449, 92.566, 138.51", \
          "9.1349, 11.81, 14.226, 17.889, 23.492, 31.951, 44.827, 64.448, 94.578, 140.54", \
          "12.098, 15.022, 17.586, 21.398, 27.14, 35.714, 48.682, 68.371, 98.551, 144.54", \
          "14.27, 17.418, 20.129, 24.098, 29.992, 38.702, 51.781, 71.555, 101.8, 147.83", \
          "17.05, 20.506, 23.431, 27.643, 33.788, 42.73, 56.007, 75.939, 106.3, 152.42", \
          "20.62, 24.463, 27.679, 32.241, 38.773, 48.095, 61.714, 81.929, 112.51, 158.8", \
          "25.299, 29.59, 33.172, 38.208, 45.3, 55.213, 69.399, 90.109, 121.09, 167.68", \
          "31.444, 36.208, 40.205, 45.817, 53.648, 64.405, 79.464, 100.99, 132.67, 179.81", \
          "39.781, 45.008, 49.445, 55.708, 64.445, 76.33, 92.659, 115.47, 148.32, 196.43" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "9.5418, 12.98, 16.148, 21.004, 28.488, 39.841, 57.17, 83.61, 124.24, 186.23", \
          "10.62, 14.073, 17.249, 22.112, 29.603, 40.961, 58.293, 84.736, 125.37, 187.36", \
          "12.097, 15.59, 18.788, 23.674, 31.185, 42.56, 59.905, 86.358, 127, 189", \
          "14.805, 18.424, 21.698, 26.66, 34.243, 45.678, 63.071, 89.56, 130.23, 192.24", \
          "16.864, 20.612, 23.968, 29.017, 36.683, 48.192, 65.644, 92.179, 132.88, 194.92", \
          "19.555, 23.5, 26.987, 32.18, 39.991, 51.63, 69.192, 95.813, 136.58, 198.66", \
          "23.054, 27.276, 30.959, 36.377, 44.426, 56.291, 74.05, 100.83, 141.72, 203.89", \
          "27.645, 32.23, 36.187, 41.94, 50.363, 62.602, 80.704, 107.77, 148.89, 211.23", \
          "33.625, 38.641, 42.947, 49.151, 58.114, 70.929, 89.593, 117.16, 158.68, 221.34", \
          "41.627, 47.117, 51.834, 58.605, 68.297, 81.952, 101.5, 129.89, 172.14, 235.37" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.28516, 0.28565, 0.2861, 0.28679, 0.28788, 0.28952, 0.29205, 0.29591, 0.30185, 0.31092", \
          "0.28042, 0.28075, 0.2811, 0.28167, 0.28263, 0.28416, 0.28658, 0.29036, 0.29623, 0.30526", \
          "0.27884, 0.27876, 0.27882, 0.27906, 0.27965, 0.28082, 0.28293, 0.28644, 0.29211, 0.30098", \
          "0.28478, 0.28357, 0.28278, 0.28199, 0.28143, 0.28143, 0.28243, 0.285, 0.2899, 0.2982", \
          "0.29452, 0.29226, 0.29067, 0.28886, 0.28709, 0.28581, 0.28556, 0.287, 0.29097, 0.29854", \
          "0.3123, 0.30861, 0.30586, 0.30255, 0.29893, 0.29559, 0.29323, 0.2927, 0.29497, 0.30118", \
          "0.3421, 0.3366, 0.33234, 0.32697, 0.32071, 0.31425, 0.30852, 0.30468, 0.30397, 0.30772", \
          "0.38981, 0.3822, 0.3761, 0.36813, 0.35833, 0.34747, 0.33667, 0.32752, 0.32174, 0.32112", \
          "0.46223, 0.4524, 0.44429, 0.43333, 0.41927, 0.40275, 0.38495, 0.36795, 0.35415, 0.34618", \
          "0.57067, 0.55864, 0.54847, 0.53435, 0.51552, 0.49224, 0.46546, 0.43753, 0.41169, 0.39186" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "-0.034562, -0.034248, -0.033953, -0.033497, -0.032785, -0.031698, -0.030028, -0.027473, -0.023539, -0.01753", \
          "-0.038998, -0.038838, -0.038649, -0.038313, -0.037728, -0.03676, -0.035194, -0.032724, -0.028854, -0.022893", \
          "-0.03957, -0.039819, -0.039922, -0.039926, -0.039706, -0.039093, -0.037846, -0.03564, -0.031977, -0.026169", \
          "-0.032725, -0.034115, -0.035064, -0.036094, -0.037032, -0.037595, -0.037451, -0.036194, -0.033298, -0.028068", \
          "-0.023045, -0.025479, -0.027236, -0.029288, -0.03143, -0.033276, -0.034389, -0.03426, -0.032304, -0.027801", \
          "-0.0059691, -0.0098375, -0.012747, -0.016307, -0.020302, -0.024212, -0.027441, -0.029289, -0.029037, -0.025891", \
          "0.022225, 0.016546, 0.012122, 0.0065024, -0.00014744, -0.0071761, -0.013777, -0.01894, -0.021678, -0.020998", \
          "0.067098, 0.059306, 0.053042, 0.044812, 0.034621, 0.023178, 0.011492, 0.0010111, -0.0067988, -0.010503", \
          "0.13507, 0.12505, 0.11676, 0.10555, 0.091088, 0.073973, 0.055279, 0.036927, 0.021087, 0.010022", \
          "0.23679, 0.22457, 0.21422, 0.19983, 0.18059, 0.15671, 0.12901, 0.099716, 0.071804, 0.048858" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "5.9422, 7.1385, 9.9035, 12.467, 16.345, 22.25, 31.25, 45.072, 66.152", \
          "7.7131, 9.038, 11.992, 14.662, 18.639, 24.631, 33.702, 47.578, 68.698", \
          "9.5616, 11.112, 14.434, 17.33, 21.536, 27.744, 37, 51.025, 72.257", \
          "12.107, 14.055, 18.102, 21.5, 26.266, 33.05, 42.848, 57.344, 78.953", \
          "13.702, 15.907, 20.459, 24.24, 29.47, 36.774, 47.104, 62.098, 84.131", \
          "15.599, 18.087, 23.216, 27.458, 33.279, 41.294, 52.405, 68.183, 90.925", \
          "17.938, 20.732, 26.486, 31.245, 37.764, 46.677, 58.855, 75.789, 99.656", \
          "20.965, 24.093, 30.512, 35.827, 43.12, 53.09, 66.623, 85.158, 110.72", \
          "24.962, 28.462, 35.58, 41.462, 49.557, 60.666, 75.765, 96.313, 124.19", \
          "30.446, 34.389, 42.278, 48.749, 57.656, 69.939, 86.736, 109.65, 140.52" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.9837, 8.5686, 12.251, 15.675, 20.86, 28.763, 40.811, 59.316, 87.542", \
          "7.8406, 9.4973, 13.286, 16.77, 22.012, 29.966, 42.056, 60.593, 88.843", \
          "8.7873, 10.579, 14.577, 18.184, 23.544, 31.604, 43.783, 62.39, 90.691", \
          "10.067, 12.15, 16.631, 20.539, 26.209, 34.56, 46.991, 65.802, 94.258", \
          "10.781, 13.09, 17.973, 22.148, 28.107, 36.745, 49.438, 68.47, 97.099", \
          "11.501, 14.096, 19.503, 24.048, 30.423, 39.497, 52.605, 72.005, 100.93", \
          "12.204, 15.143, 21.206, 26.229, 33.171, 42.87, 56.612, 76.601, 106.03", \
          "12.886, 16.238, 23.092, 28.711, 36.385, 46.936, 61.596, 82.497, 112.75", \
          "13.546, 17.388, 25.169, 31.489, 40.044, 51.667, 67.556, 89.769, 121.29", \
          "14.222, 18.67, 27.559, 34.699, 44.288, 57.201, 74.648, 98.644, 132.03" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "7.6384, 10.197, 16.164, 21.73, 30.172, 43.056, 62.714, 92.924, 139.01", \
          "8.9585, 11.543, 17.538, 23.117, 31.569, 44.461, 64.125, 94.339, 140.43", \
          "10.716, 13.369, 19.446, 25.062, 33.546, 46.463, 66.147, 96.374, 142.48", \
          "13.827, 16.676, 23.009, 28.752, 37.348, 50.356, 70.11, 100.39, 146.53", \
          "16.127, 19.159, 25.754, 31.638, 40.363, 53.482, 73.322, 103.67, 149.85", \
          "19.084, 22.371, 29.365, 35.48, 44.426, 57.74, 77.741, 108.21, 154.49", \
          "22.885, 26.501, 34.059, 40.528, 49.834, 63.483, 83.769, 114.47, 160.91", \
          "27.856, 31.865, 40.165, 47.146, 57.007, 71.207, 91.989, 123.1, 169.86", \
          "34.358, 38.79, 47.975, 55.628, 66.277, 81.316, 102.9, 134.72, 182.06", \
          "43.137, 47.992, 58.158, 66.632, 78.325, 94.569, 117.41, 150.41, 198.75" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "9.4991, 12.93, 20.938, 28.409, 39.743, 57.041, 83.436, 124, 185.89", \
          "10.323, 13.754, 21.76, 29.227, 40.556, 57.846, 84.228, 124.77, 186.63", \
          "11.509, 14.942, 22.946, 30.41, 41.731, 59.01, 85.375, 125.89, 187.71", \
          "13.847, 17.292, 25.303, 32.764, 44.075, 61.334, 87.665, 128.13, 189.87", \
          "15.754, 19.219, 27.245, 34.707, 46.013, 63.257, 89.561, 129.98, 191.67", \
          "18.39, 21.898, 29.959, 37.429, 48.732, 65.959, 92.23, 132.59, 194.19", \
          "22.005, 25.6, 33.742, 41.235, 52.543, 69.754, 95.981, 136.27, 197.74", \
          "26.946, 30.723, 39.036, 46.587, 57.923, 75.125, 101.3, 141.48, 202.79", \
          "33.473, 37.617, 46.289, 53.97, 65.382, 82.601, 108.73, 148.78, 209.86", \
          "41.937, 46.831, 56.249, 64.213, 75.812, 93.115, 119.21, 159.11, 219.89" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.3446, 0.3449, 0.3456, 0.34627, 0.34729, 0.34886, 0.35127, 0.35497, 0.36062", \
          "0.3391, 0.33924, 0.33971, 0.34025, 0.34116, 0.34262, 0.34494, 0.34858, 0.35418", \
          "0.33849, 0.33822, 0.33805, 0.33823, 0.33877, 0.33991, 0.34196, 0.34539, 0.35084", \
          "0.34671, 0.34528, 0.34322, 0.34222, 0.34157, 0.3416, 0.34269, 0.34534, 0.35021", \
          "0.35799, 0.35551, 0.35159, 0.34937, 0.34742, 0.34618, 0.34613, 0.34782, 0.35195", \
          "0.37758, 0.37364, 0.36703, 0.36293, 0.3589, 0.35551, 0.35345, 0.35343, 0.35618", \
          "0.40953, 0.40375, 0.39353, 0.38674, 0.37955, 0.37274, 0.36733, 0.36428, 0.36454", \
          "0.45994, 0.45203, 0.4373, 0.42693, 0.41526, 0.40331, 0.39251, 0.38433, 0.38015", \
          "0.53586, 0.52569, 0.50589, 0.4912, 0.47379, 0.45474, 0.43598, 0.41966, 0.40802", \
          "0.64903, 0.63664, 0.61154, 0.592, 0.56774, 0.53958, 0.50973, 0.48119, 0.45753" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "-0.035515, -0.035244, -0.034608, -0.034011, -0.033101, -0.031707, -0.029575, -0.026293, -0.02128", \
          "-0.035593, -0.035388, -0.034867, -0.034346, -0.033518, -0.032206, -0.030148, -0.026929, -0.021965", \
          "-0.034506, -0.034493, -0.034314, -0.034023, -0.033447, -0.032388, -0.030565, -0.027546, -0.022741", \
          "-0.028807, -0.029408, -0.030352, -0.030841, -0.031138, -0.030983, -0.030015, -0.027746, -0.023547", \
          "-0.021229, -0.022475, -0.024634, -0.025993, -0.027289, -0.028196, -0.028264, -0.026924, -0.023491", \
          "-0.007198, -0.009446, -0.013545, -0.016333, -0.019314, -0.022067, -0.023982, -0.024347, -0.02235", \
          "0.017554, 0.013855, 0.0068565, 0.0018537, -0.0038239, -0.0096353, -0.014727, -0.018121, -0.018754", \
          "0.05973, 0.054071, 0.043015, 0.034784, 0.025024, 0.014379, 0.0040355, -0.0045903, -0.0099454", \
          "0.12767, 0.11962, 0.10342, 0.090905, 0.075496, 0.057823, 0.039423, 0.022329, 0.008947", \
          "0.23465, 0.22389, 0.20162, 0.18383, 0.16113, 0.13388, 0.10382, 0.073655, 0.047117" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.6584, 7.8492, 8.9412, 10.609, 13.172, 17.049, 22.957, 31.962, 45.791, 66.885", \
          "8.5324, 9.8294, 10.996, 12.752, 15.408, 19.377, 25.367, 34.44, 48.323, 69.456", \
          "10.55, 12.038, 13.349, 15.282, 18.144, 22.325, 28.519, 37.771, 51.801, 73.046", \
          "13.427, 15.258, 16.846, 19.144, 22.461, 27.161, 33.9, 43.676, 58.17, 79.792", \
          "15.278, 17.332, 19.108, 21.668, 25.332, 30.46, 37.689, 47.977, 62.958, 85.003", \
          "17.515, 19.814, 21.801, 24.661, 28.743, 34.415, 42.31, 53.343, 69.087, 91.834", \
          "20.31, 22.868, 25.079, 28.264, 32.812, 39.123, 47.853, 59.897, 76.758, 100.61", \
          "23.96, 26.793, 29.238, 32.762, 37.805, 44.82, 54.526, 67.842, 86.234, 111.73", \
          "28.805, 31.933, 34.621, 38.49, 44.031, 51.764, 62.512, 77.285, 97.58, 125.32", \
          "35.476, 38.94, 41.894, 46.124, 52.168, 60.62, 72.43, 88.764, 111.27, 141.85" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "7.4755, 9.0514, 10.502, 12.722, 16.142, 21.325, 29.23, 41.285, 59.806, 88.059", \
          "7.9747, 9.5832, 11.057, 13.305, 16.754, 21.966, 29.897, 41.976, 60.514, 88.781", \
          "8.5612, 10.235, 11.755, 14.058, 17.566, 22.837, 30.821, 42.945, 61.519, 89.811", \
          "9.3834, 11.218, 12.856, 15.301, 18.968, 24.397, 32.529, 44.777, 63.452, 91.82", \
          "9.8219, 11.8, 13.546, 16.124, 19.945, 25.534, 33.818, 46.201, 64.985, 93.436", \
          "10.195, 12.37, 14.27, 17.044, 21.097, 26.936, 35.466, 48.072, 67.043, 95.64", \
          "10.406, 12.84, 14.947, 17.991, 22.377, 28.588, 37.504, 50.472, 69.758, 98.608", \
          "10.333, 13.09, 15.462, 18.862, 23.703, 30.446, 39.94, 53.481, 73.29, 102.58", \
          "9.8284, 12.967, 15.658, 19.496, 24.913, 32.361, 42.662, 57.052, 77.682, 107.69", \
          "8.7053, 12.296, 15.364, 19.723, 25.842, 34.181, 45.554, 61.144, 83.013, 114.18" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "9.1903, 11.751, 14.11, 17.726, 23.3, 31.754, 44.658, 64.347, 94.603, 140.77", \
          "10.492, 13.066, 15.433, 19.057, 24.638, 33.098, 46.007, 65.7, 95.959, 142.12", \
          "12.28, 14.892, 17.283, 20.931, 26.535, 35.015, 47.94, 67.645, 97.912, 144.08", \
          "15.568, 18.305, 20.774, 24.507, 30.193, 38.746, 51.73, 71.481, 101.78, 147.98", \
          "18.063, 20.932, 23.49, 27.319, 33.103, 41.744, 54.803, 74.613, 104.96, 151.19", \
          "21.304, 24.383, 27.086, 31.079, 37.033, 45.833, 59.03, 78.951, 109.38, 155.67", \
          "25.464, 28.854, 31.78, 36.036, 42.275, 51.352, 64.797, 84.923, 115.51, 161.92", \
          "30.815, 34.634, 37.885, 42.541, 49.235, 58.777, 72.658, 93.158, 124.05, 170.68", \
          "37.606, 41.961, 45.642, 50.854, 58.219, 68.486, 83.085, 104.23, 135.66, 182.71", \
          "46.427, 51.403, 55.613, 61.548, 69.839, 81.18, 96.912, 119.14, 151.53, 199.35" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "9.0131, 12.45, 15.617, 20.473, 27.959, 39.315, 56.649, 83.102, 123.76, 185.79", \
          "9.6938, 13.125, 16.286, 21.134, 28.608, 39.949, 57.263, 83.692, 124.32, 186.33", \
          "10.68, 14.102, 17.256, 22.092, 29.549, 40.867, 58.153, 84.546, 125.13, 187.1", \
          "12.653, 16.057, 19.194, 24.007, 31.431, 42.705, 59.932, 86.255, 126.76, 188.64", \
          "14.291, 17.679, 20.803, 25.597, 32.993, 44.23, 61.409, 87.673, 128.11, 189.93", \
          "16.599, 19.966, 23.072, 27.838, 35.196, 46.379, 63.491, 89.672, 130.02, 191.73", \
          "19.854, 23.192, 26.271, 30.998, 38.301, 49.411, 66.426, 92.491, 132.71, 194.28", \
          "24.491, 27.785, 30.826, 35.499, 42.724, 53.729, 70.608, 96.506, 136.53, 197.92", \
          "31.002, 34.236, 37.224, 41.82, 48.936, 59.792, 76.479, 102.14, 141.91, 203.02", \
          "40.275, 43.423, 46.336, 50.822, 57.782, 68.428, 84.842, 110.18, 149.56, 210.28" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.4059, 0.40613, 0.40634, 0.40668, 0.40721, 0.40802, 0.40927, 0.41119, 0.41414, 0.41865", \
          "0.40045, 0.40051, 0.40061, 0.40082, 0.40121, 0.4019, 0.40303, 0.40486, 0.40774, 0.4122", \
          "0.40125, 0.40087, 0.40065, 0.40049, 0.40049, 0.40078, 0.40157, 0.40311, 0.40576, 0.41006", \
          "0.41167, 0.41005, 0.40891, 0.40763, 0.40636, 0.40538, 0.40497, 0.40547, 0.40729, 0.41096", \
          "0.42445, 0.42169, 0.41967, 0.41728, 0.4147, 0.41232, 0.41054, 0.40982, 0.41062, 0.41349", \
          "0.44602, 0.44169, 0.43842, 0.43439, 0.4298, 0.42517, 0.42109, 0.41821, 0.41715, 0.41855", \
          "0.48074, 0.47444, 0.46952, 0.46325, 0.45576, 0.44774, 0.43999, 0.4335, 0.42919, 0.4279", \
          "0.53517, 0.52658, 0.51965, 0.51054, 0.4992, 0.48637, 0.47308, 0.46081, 0.45098, 0.44491", \
          "0.61689, 0.60586, 0.59674, 0.58438, 0.56839, 0.54939, 0.52847, 0.50763, 0.48906, 0.47498", \
          "0.73853, 0.72511, 0.71374, 0.69792, 0.67673, 0.65036, 0.61964, 0.58689, 0.55518, 0.52817" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "-0.033568, -0.033275, -0.033001, -0.032575, -0.031913, -0.030899, -0.029344, -0.026963, -0.023297, -0.017699", \
          "-0.034827, -0.034677, -0.034502, -0.034189, -0.033643, -0.032741, -0.031283, -0.028981, -0.025375, -0.019821", \
          "-0.034888, -0.035121, -0.035216, -0.035219, -0.035015, -0.034443, -0.033281, -0.031225, -0.027813, -0.022401", \
          "-0.030279, -0.031573, -0.032457, -0.033416, -0.03429, -0.034814, -0.034679, -0.033508, -0.030809, -0.025936", \
          "-0.022954, -0.025221, -0.026858, -0.028769, -0.030764, -0.032483, -0.033519, -0.033398, -0.031575, -0.027379", \
          "-0.0088264, -0.012429, -0.015139, -0.018454, -0.022175, -0.025817, -0.028823, -0.030544, -0.030308, -0.027376", \
          "0.016427, 0.011137, 0.0070173, 0.0017834, -0.0044099, -0.010956, -0.017103, -0.021911, -0.02446, -0.023825", \
          "0.059537, 0.052279, 0.046445, 0.03878, 0.029289, 0.018631, 0.007747, -0.0020138, -0.0092866, -0.012735", \
          "0.12895, 0.11961, 0.1119, 0.10145, 0.087983, 0.072042, 0.054631, 0.037539, 0.022787, 0.012483", \
          "0.23836, 0.22697, 0.21734, 0.20393, 0.18601, 0.16377, 0.13797, 0.11069, 0.084692, 0.063322" \
          );
        }
      }
    }
  }

  cell (NAND3xp33_ASAP7_75t_SL) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 2559.7;
    leakage_power () {
      when : "!A & !B & !C";
      value : 665.95;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 1078.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 1076.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 2886.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 1071.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 2829.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 2801.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 8066.6;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49115;
      rise_capacitance : 0.47232;
      fall_capacitance : 0.50998;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.086259, -0.086041, -0.085831, -0.085539, -0.085093, -0.08445, -0.083661");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.10404, 0.10392, 0.10385, 0.1038, 0.10375, 0.1036, 0.10331");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & C";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.085446, -0.085253, -0.085067, -0.084818, -0.084437, -0.083916, -0.083342");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.104, 0.10385, 0.10377, 0.10369, 0.10357, 0.10329, 0.10272");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "B & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.0080802, -0.0076656, -0.0072825, -0.0067225, -0.0058915, -0.0047145, -0.0032943");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.10405, 0.10392, 0.10384, 0.10378, 0.10368, 0.10341, 0.10283");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46465;
      rise_capacitance : 0.46082;
      fall_capacitance : 0.46847;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.065637, -0.065594, -0.065579, -0.065618, -0.065715, -0.065905, -0.066286");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.065683, 0.065581, 0.065517, 0.065459, 0.065462, 0.065454, 0.065606");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & C";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.065524, -0.065481, -0.065456, -0.065457, -0.065458, -0.065438, -0.065395");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.071838, 0.068299, 0.067585, 0.06723, 0.067159, 0.067276, 0.06765");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.065941, -0.06596, -0.066025, -0.066217, -0.066601, -0.067336, -0.068633");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.080814, 0.081085, 0.081478, 0.0822, 0.083397, 0.085064, 0.087081");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.48474;
      rise_capacitance : 0.49304;
      fall_capacitance : 0.47644;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.064595, -0.064546, -0.064516, -0.064523, -0.064555, -0.064607, -0.064704");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.064863, 0.064651, 0.064577, 0.064531, 0.064551, 0.064591, 0.064762");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.06455, -0.064508, -0.064481, -0.064475, -0.06447, -0.064446, -0.064396");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.068893, 0.066171, 0.065717, 0.065586, 0.065711, 0.066031, 0.066662");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.064696, -0.064669, -0.064666, -0.064718, -0.064818, -0.064968, -0.065138");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.065805, 0.064998, 0.064862, 0.064843, 0.065012, 0.065423, 0.066261");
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
        cell_rise (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.4651, 5.5402, 8.0101, 10.248, 13.689, 18.907, 26.79, 38.851, 57.182", \
          "5.7502, 6.9627, 9.6255, 11.965, 15.502, 20.801, 28.749, 40.859, 59.226", \
          "6.9496, 8.3812, 11.389, 13.93, 17.672, 23.157, 31.263, 43.498, 61.958", \
          "8.5007, 10.306, 13.97, 16.946, 21.172, 27.147, 35.701, 48.323, 67.09", \
          "9.4284, 11.475, 15.594, 18.896, 23.518, 29.926, 38.916, 51.942, 71.05", \
          "10.503, 12.825, 17.466, 21.161, 26.283, 33.28, 42.905, 56.561, 76.236", \
          "11.802, 14.435, 19.66, 23.8, 29.513, 37.251, 47.736, 62.316, 82.884", \
          "13.463, 16.46, 22.336, 26.966, 33.343, 41.954, 53.529, 69.38, 91.282", \
          "15.637, 19.074, 25.685, 30.84, 37.922, 47.483, 60.317, 77.76, 101.49", \
          "18.609, 22.608, 30.096, 35.833, 43.663, 54.226, 68.437, 87.745, 113.81" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.2551, 6.6468, 9.8535, 12.764, 17.243, 24.037, 34.305, 50.018, 73.899", \
          "6.2975, 7.8203, 11.211, 14.217, 18.787, 25.658, 35.987, 51.745, 75.66", \
          "7.2284, 8.9597, 12.676, 15.872, 20.631, 27.673, 38.145, 54.017, 78.016", \
          "8.3426, 10.431, 14.774, 18.378, 23.588, 31.078, 41.957, 58.174, 82.445", \
          "8.9502, 11.273, 16.053, 19.969, 25.549, 33.44, 44.714, 61.293, 85.865", \
          "9.6013, 12.193, 17.484, 21.777, 27.833, 36.272, 48.126, 65.271, 90.345", \
          "10.329, 13.23, 19.099, 23.828, 30.452, 39.589, 52.238, 70.219, 96.088", \
          "11.198, 14.465, 20.993, 26.211, 33.486, 43.457, 57.124, 76.267, 103.33", \
          "12.28, 15.995, 23.281, 29.036, 37.015, 47.913, 62.773, 83.391, 112.11", \
          "13.711, 18.004, 26.211, 32.576, 41.324, 53.221, 69.41, 91.781, 122.65" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.6742, 7.9992, 13.396, 18.317, 25.907, 37.437, 54.877, 81.578, 122.17", \
          "6.9228, 9.266, 14.686, 19.618, 27.218, 38.757, 56.204, 82.91, 123.51", \
          "8.6381, 11.012, 16.47, 21.42, 29.036, 40.587, 58.045, 84.758, 125.36", \
          "12.005, 14.46, 20.011, 25.004, 32.657, 44.239, 61.719, 88.45, 129.06", \
          "14.738, 17.277, 22.924, 27.959, 35.65, 47.261, 64.763, 91.509, 132.13", \
          "18.501, 21.183, 26.989, 32.096, 39.847, 51.505, 69.044, 95.816, 136.46", \
          "23.641, 26.568, 32.646, 37.872, 45.724, 57.463, 75.06, 101.88, 142.55", \
          "30.655, 34.005, 40.553, 45.986, 54.014, 65.891, 83.59, 110.48, 151.2", \
          "39.97, 44.024, 51.375, 57.166, 65.499, 77.614, 95.491, 122.51, 163.32", \
          "52.327, 57.541, 66.264, 72.681, 81.553, 94.093, 112.29, 139.54, 180.51" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "8.8087, 11.943, 19.228, 25.873, 36.127, 51.708, 75.279, 111.37, 166.23", \
          "9.9788, 13.115, 20.401, 27.047, 37.302, 52.883, 76.454, 112.54, 167.41", \
          "11.593, 14.734, 22.026, 28.674, 38.931, 54.514, 78.086, 114.18, 169.04", \
          "14.78, 17.944, 25.258, 31.916, 42.18, 57.768, 81.344, 117.44, 172.31", \
          "17.386, 20.578, 27.923, 34.593, 44.867, 60.463, 84.044, 120.14, 175.01", \
          "20.996, 24.247, 31.651, 38.346, 48.64, 64.251, 87.844, 123.95, 178.82", \
          "25.964, 29.33, 36.854, 43.598, 53.932, 69.573, 93.188, 129.31, 184.19", \
          "32.791, 36.389, 44.153, 50.996, 61.411, 77.113, 100.77, 136.92, 191.83", \
          "41.881, 45.941, 54.183, 61.223, 71.797, 87.619, 111.36, 147.58, 202.53", \
          "53.829, 58.819, 68.023, 75.459, 86.356, 102.42, 126.34, 162.68, 217.71" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.29453, 0.29489, 0.29577, 0.29661, 0.29794, 0.29999, 0.30313, 0.30796, 0.31533", \
          "0.29466, 0.29439, 0.29433, 0.29464, 0.29545, 0.29705, 0.29981, 0.30434, 0.31149", \
          "0.3052, 0.30357, 0.30131, 0.30029, 0.29973, 0.30004, 0.3017, 0.30534, 0.31182", \
          "0.3417, 0.33712, 0.32956, 0.32501, 0.32051, 0.31689, 0.31495, 0.31554, 0.31959", \
          "0.37951, 0.37276, 0.36093, 0.35329, 0.3451, 0.33751, 0.33171, 0.3288, 0.32998", \
          "0.43854, 0.42927, 0.41217, 0.40045, 0.38707, 0.37355, 0.3616, 0.35283, 0.34894", \
          "0.52779, 0.51585, 0.49279, 0.4761, 0.45602, 0.43427, 0.41316, 0.39507, 0.38263", \
          "0.66087, 0.64629, 0.61697, 0.5947, 0.56661, 0.53427, 0.50041, 0.46829, 0.44204", \
          "0.85318, 0.8362, 0.8009, 0.77296, 0.73621, 0.69155, 0.64158, 0.59017, 0.54333", \
          "1.1318, 1.1128, 1.072, 1.0387, 0.99319, 0.93521, 0.86636, 0.79021, 0.71449" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.039527, -0.039525, -0.039488, -0.039434, -0.039334, -0.039166, -0.038895, -0.038468, -0.037807", \
          "-0.033908, -0.034276, -0.034777, -0.035017, -0.035199, -0.035276, -0.035203, -0.034928, -0.034379", \
          "-0.022441, -0.023774, -0.025746, -0.026819, -0.027825, -0.028637, -0.029171, -0.029371, -0.029172", \
          "0.0097303, 0.0057077, -0.00064058, -0.0043566, -0.0080973, -0.011456, -0.01417, -0.01613, -0.017264", \
          "0.042897, 0.036407, 0.025772, 0.0193, 0.012573, 0.0063066, 0.0010019, -0.0031189, -0.0059283", \
          "0.096181, 0.086296, 0.069416, 0.058698, 0.047157, 0.03599, 0.026142, 0.0181, 0.012166", \
          "0.17974, 0.16556, 0.14027, 0.12345, 0.10463, 0.085639, 0.068161, 0.05324, 0.041623", \
          "0.30883, 0.28963, 0.25384, 0.22887, 0.19972, 0.16891, 0.13917, 0.11257, 0.090851", \
          "0.50099, 0.47649, 0.42886, 0.39403, 0.35158, 0.30445, 0.25654, 0.21143, 0.17274", \
          "0.78566, 0.75591, 0.69587, 0.64998, 0.59161, 0.52346, 0.45024, 0.37728, 0.3112" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.125, 6.1904, 8.6477, 10.879, 14.313, 19.522, 27.395, 39.442, 57.753", \
          "6.5478, 7.7168, 10.326, 12.641, 16.155, 21.435, 29.366, 41.457, 59.8", \
          "7.975, 9.3159, 12.206, 14.691, 18.382, 23.828, 31.901, 44.109, 62.54", \
          "9.9904, 11.631, 15.065, 17.92, 22.035, 27.917, 36.401, 48.969, 67.69", \
          "12.878, 14.929, 19.171, 22.64, 27.536, 34.331, 43.79, 57.318, 76.898", \
          "14.879, 17.168, 21.882, 25.727, 31.135, 38.586, 48.823, 63.204, 83.623", \
          "17.518, 20.075, 25.3, 29.55, 35.527, 43.744, 54.96, 70.505, 92.169", \
          "21.048, 23.911, 29.691, 34.364, 40.932, 49.974, 62.31, 79.301, 102.65", \
          "25.931, 29.173, 35.585, 40.709, 47.888, 57.785, 71.329, 89.996, 115.49" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.8313, 7.206, 10.39, 13.288, 17.754, 24.532, 34.779, 50.462, 74.298", \
          "6.4147, 7.8438, 11.109, 14.053, 18.564, 25.383, 35.663, 51.372, 75.227", \
          "7.0083, 8.5373, 11.957, 14.99, 19.589, 26.488, 36.835, 52.596, 76.491", \
          "7.7482, 9.4942, 13.274, 16.526, 21.356, 28.471, 39.004, 54.917, 78.927", \
          "8.3946, 10.526, 15.005, 18.727, 24.087, 31.74, 42.773, 59.118, 83.473", \
          "8.5655, 10.959, 15.936, 20.018, 25.809, 33.932, 45.434, 62.211, 86.933", \
          "8.5649, 11.273, 16.857, 21.389, 27.742, 36.512, 48.698, 66.149, 91.473", \
          "8.335, 11.415, 17.714, 22.78, 29.817, 39.41, 52.523, 70.948, 97.203", \
          "7.8033, 11.34, 18.494, 24.189, 32.038, 42.634, 56.935, 76.699, 104.33" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.0148, 9.3473, 14.768, 19.712, 27.343, 38.936, 56.475, 83.329, 124.15", \
          "8.371, 10.706, 16.128, 21.074, 28.705, 40.299, 57.838, 84.692, 125.52", \
          "10.24, 12.581, 18.011, 22.96, 30.593, 42.189, 59.73, 86.585, 127.41", \
          "13.926, 16.294, 21.753, 26.714, 34.357, 45.961, 63.507, 90.366, 131.19", \
          "21.091, 23.569, 29.143, 34.152, 41.835, 53.469, 71.037, 97.912, 138.75", \
          "26.795, 29.418, 35.146, 40.219, 47.955, 59.629, 77.226, 104.12, 144.97", \
          "34.596, 37.511, 43.547, 48.75, 56.592, 68.347, 86.002, 112.94, 153.82", \
          "44.909, 48.403, 55.053, 60.514, 68.566, 80.48, 98.252, 125.27, 166.21", \
          "58.305, 62.966, 70.852, 76.83, 85.307, 97.544, 115.55, 142.73, 183.79" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "8.3937, 11.516, 18.771, 25.39, 35.604, 51.124, 74.604, 110.56, 165.22", \
          "9.5012, 12.617, 19.858, 26.464, 36.658, 52.15, 75.59, 111.49, 166.08", \
          "11.039, 14.146, 21.367, 27.955, 38.122, 53.575, 76.96, 112.78, 167.27", \
          "14.116, 17.205, 24.385, 30.937, 41.051, 56.426, 79.701, 115.37, 169.65", \
          "20.268, 23.322, 30.422, 36.902, 46.908, 62.127, 85.181, 120.54, 174.42", \
          "25.344, 28.369, 35.402, 41.823, 51.741, 66.831, 89.703, 124.81, 178.35", \
          "32.574, 35.557, 42.495, 48.832, 58.623, 73.53, 96.142, 130.89, 183.95", \
          "42.726, 45.65, 52.455, 58.674, 68.288, 82.937, 105.19, 139.42, 191.82", \
          "57.184, 60.026, 66.641, 72.691, 82.053, 96.336, 118.06, 151.58, 203.03" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.3609, 0.36105, 0.36146, 0.36187, 0.36254, 0.3636, 0.36523, 0.36776, 0.37163", \
          "0.3602, 0.35968, 0.35908, 0.35893, 0.35904, 0.3596, 0.36083, 0.36304, 0.36667", \
          "0.37238, 0.3704, 0.36743, 0.36584, 0.36447, 0.36365, 0.3637, 0.36495, 0.36786", \
          "0.41304, 0.40789, 0.39921, 0.39383, 0.38823, 0.38318, 0.37936, 0.37732, 0.37762", \
          "0.51896, 0.50876, 0.48983, 0.47673, 0.46158, 0.44589, 0.43129, 0.41919, 0.41094", \
          "0.61606, 0.60298, 0.57764, 0.55919, 0.53684, 0.5123, 0.48785, 0.46572, 0.44828", \
          "0.76058, 0.74466, 0.71259, 0.68814, 0.65717, 0.62124, 0.58307, 0.54585, 0.51356", \
          "0.96922, 0.95072, 0.91221, 0.88167, 0.84138, 0.79219, 0.73671, 0.67873, 0.6243", \
          "1.2714, 1.2506, 1.2063, 1.1699, 1.1202, 1.0567, 0.98092, 0.89634, 0.81084" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.041016, -0.04098, -0.040861, -0.040731, -0.040514, -0.040166, -0.039623, -0.038778, -0.037481", \
          "-0.034942, -0.035296, -0.035746, -0.035926, -0.036006, -0.035917, -0.035583, -0.034898, -0.033719", \
          "-0.022639, -0.024013, -0.026014, -0.027074, -0.028024, -0.02871, -0.029016, -0.028833, -0.028024", \
          "0.011715, 0.0075034, 0.00088261, -0.0029669, -0.0068031, -0.010177, -0.012784, -0.014459, -0.015056", \
          "0.10376, 0.093358, 0.075622, 0.064382, 0.052314, 0.040698, 0.03056, 0.022467, 0.016803", \
          "0.19261, 0.17767, 0.15106, 0.13339, 0.11363, 0.093758, 0.075568, 0.060214, 0.048552", \
          "0.32979, 0.30956, 0.27187, 0.24559, 0.21493, 0.18258, 0.15145, 0.12377, 0.10145", \
          "0.53393, 0.5081, 0.45792, 0.42123, 0.37653, 0.32695, 0.27665, 0.22943, 0.1892", \
          "0.83626, 0.8049, 0.7416, 0.69324, 0.63175, 0.55999, 0.48297, 0.40636, 0.33721" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.7204, 6.7827, 9.2378, 11.469, 14.906, 20.121, 28.003, 40.066, 58.401", \
          "7.2333, 8.3787, 10.961, 13.266, 16.775, 22.055, 29.992, 42.097, 60.463", \
          "8.8217, 10.106, 12.924, 15.376, 19.044, 24.477, 32.549, 44.767, 63.221", \
          "11.214, 12.738, 16.006, 18.775, 22.815, 28.644, 37.099, 49.662, 68.4", \
          "14.927, 16.772, 20.692, 23.971, 28.677, 35.307, 44.645, 58.105, 77.666", \
          "17.633, 19.659, 23.95, 27.534, 32.665, 39.854, 49.876, 64.11, 84.458", \
          "21.289, 23.513, 28.198, 32.104, 37.697, 45.526, 56.39, 71.657, 93.146", \
          "26.256, 28.702, 33.804, 38.04, 44.105, 52.608, 64.411, 80.929, 103.93", \
          "33.197, 35.909, 41.477, 46.057, 52.601, 61.787, 74.582, 92.515, 117.38" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.0576, 7.433, 10.627, 13.538, 18.027, 24.846, 35.158, 50.942, 74.936", \
          "6.2722, 7.6684, 10.895, 13.825, 18.335, 25.173, 35.503, 51.302, 75.308", \
          "6.4747, 7.9135, 11.206, 14.175, 18.725, 25.6, 35.962, 51.787, 75.813", \
          "6.6311, 8.1807, 11.65, 14.725, 19.384, 26.362, 36.812, 52.71, 76.791", \
          "6.3228, 8.1188, 12.012, 15.356, 20.306, 27.566, 38.267, 54.374, 78.618", \
          "5.7093, 7.6975, 11.945, 15.531, 20.755, 28.294, 39.254, 55.584, 80.006", \
          "4.5274, 6.758, 11.477, 15.403, 21.029, 28.998, 40.375, 57.08, 81.809", \
          "2.5251, 5.0408, 10.34, 14.707, 20.884, 29.473, 41.484, 58.788, 84.032", \
          "-0.68222, 2.1611, 8.1497, 13.063, 19.953, 29.392, 42.33, 60.563, 86.651" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "8.7803, 11.106, 16.512, 21.444, 29.053, 40.616, 58.108, 84.889, 125.61", \
          "10.175, 12.502, 17.909, 22.841, 30.451, 42.013, 59.506, 86.288, 127", \
          "12.107, 14.436, 19.846, 24.779, 32.39, 43.953, 61.446, 88.229, 128.95", \
          "15.949, 18.287, 23.708, 28.646, 36.262, 47.829, 65.325, 92.109, 132.83", \
          "23.546, 25.923, 31.389, 36.348, 43.981, 55.563, 73.069, 99.861, 140.58", \
          "29.729, 32.155, 37.681, 42.668, 50.325, 61.925, 79.446, 106.25, 146.98", \
          "38.4, 40.927, 46.573, 51.616, 59.321, 70.96, 88.509, 115.33, 156.08", \
          "50.31, 53.037, 58.923, 64.076, 71.877, 83.592, 101.2, 128.06, 168.84", \
          "66.738, 69.867, 76.237, 81.612, 89.606, 101.47, 119.19, 146.14, 186.97" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.8004, 10.938, 18.234, 24.891, 35.169, 50.791, 74.436, 110.65, 165.73", \
          "8.9331, 12.045, 19.288, 25.903, 36.126, 51.682, 75.252, 111.39, 166.39", \
          "10.506, 13.583, 20.751, 27.309, 37.455, 52.919, 76.385, 112.42, 167.31", \
          "13.653, 16.658, 23.678, 30.12, 40.113, 55.392, 78.652, 114.47, 169.16", \
          "19.946, 22.808, 29.533, 35.741, 45.43, 60.34, 83.185, 118.57, 172.85", \
          "25.138, 27.882, 34.363, 40.379, 49.816, 64.421, 86.925, 121.95, 175.9", \
          "32.532, 35.108, 41.242, 46.985, 56.063, 70.234, 92.252, 126.77, 180.24", \
          "42.915, 45.256, 50.901, 56.26, 64.836, 78.397, 99.732, 133.54, 186.33", \
          "57.704, 59.709, 64.659, 69.471, 77.33, 90.024, 110.39, 143.18, 195" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.4287, 0.4288, 0.42911, 0.42944, 0.42999, 0.43087, 0.43224, 0.43436, 0.43762", \
          "0.42902, 0.42835, 0.42751, 0.42719, 0.42711, 0.42742, 0.42832, 0.43008, 0.43306", \
          "0.44289, 0.44056, 0.43701, 0.43505, 0.43326, 0.43199, 0.43154, 0.43221, 0.43437", \
          "0.48832, 0.48236, 0.47227, 0.46597, 0.45935, 0.45324, 0.44836, 0.44526, 0.44444", \
          "0.60664, 0.5949, 0.57308, 0.55794, 0.5404, 0.52211, 0.5049, 0.49029, 0.47968", \
          "0.71522, 0.70018, 0.67103, 0.64978, 0.62399, 0.59557, 0.56709, 0.54101, 0.51988", \
          "0.87692, 0.85864, 0.82179, 0.79368, 0.75802, 0.71657, 0.67239, 0.62903, 0.59092", \
          "1.1105, 1.0892, 1.045, 1.0099, 0.96361, 0.907, 0.84301, 0.7759, 0.71245", \
          "1.4488, 1.425, 1.3741, 1.3323, 1.2753, 1.2023, 1.115, 1.0175, 0.91847" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.03301, -0.032968, -0.032834, -0.03269, -0.032451, -0.032069, -0.031475, -0.030549, -0.029132", \
          "-0.032926, -0.033285, -0.033736, -0.033911, -0.033977, -0.033861, -0.033481, -0.032721, -0.031424", \
          "-0.025542, -0.026949, -0.028994, -0.030073, -0.031034, -0.031715, -0.031993, -0.031748, -0.030832", \
          "0.005392, 0.0010685, -0.0057248, -0.0096708, -0.013598, -0.017041, -0.019684, -0.021349, -0.021877", \
          "0.10149, 0.090806, 0.072589, 0.061047, 0.048659, 0.036745, 0.026363, 0.018101, 0.012365", \
          "0.19807, 0.18273, 0.15539, 0.13724, 0.11695, 0.096548, 0.077889, 0.062165, 0.050265", \
          "0.34909, 0.32831, 0.28958, 0.26258, 0.23108, 0.19786, 0.1659, 0.13751, 0.11465", \
          "0.57522, 0.54868, 0.49712, 0.45942, 0.4135, 0.36257, 0.3109, 0.26243, 0.22117", \
          "0.91113, 0.8789, 0.81386, 0.76417, 0.70099, 0.62726, 0.54813, 0.46946, 0.39847" \
          );
        }
      }
    }
  }

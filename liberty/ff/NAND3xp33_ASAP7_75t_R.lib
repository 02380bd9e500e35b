  cell (NAND3xp33_ASAP7_75t_R) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 31.846;
    leakage_power () {
      when : "!A & !B & !C";
      value : 29.51;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 32.154;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 31.002;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 40.197;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 26.521;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 33.807;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 30.893;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 30.687;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47172;
      rise_capacitance : 0.45563;
      fall_capacitance : 0.48781;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.11699, -0.11676, -0.11654, -0.11624, -0.11575, -0.11505, -0.11414");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.12956, 0.12945, 0.12941, 0.1294, 0.12938, 0.12941, 0.12943");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & C";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.11597, -0.11574, -0.11554, -0.11525, -0.11476, -0.11406, -0.11314");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.12956, 0.12942, 0.12939, 0.12939, 0.12938, 0.12941, 0.12942");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "B & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.031265, -0.030824, -0.030394, -0.029767, -0.028807, -0.027417, -0.025596");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.12961, 0.12948, 0.12945, 0.12947, 0.12948, 0.12952, 0.12954");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44641;
      rise_capacitance : 0.43499;
      fall_capacitance : 0.45783;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.081614, -0.081551, -0.081519, -0.081508, -0.081503, -0.081524, -0.08154");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.081763, 0.081648, 0.081608, 0.081566, 0.081521, 0.081526, 0.081518");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & C";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.08159, -0.081534, -0.081508, -0.081504, -0.081502, -0.081527, -0.081539");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.086133, 0.082826, 0.082234, 0.081985, 0.081871, 0.081861, 0.081887");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.081593, -0.081538, -0.081515, -0.081511, -0.081513, -0.081544, -0.081568");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.083718, 0.083819, 0.084077, 0.084587, 0.085486, 0.086917, 0.08881");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46806;
      rise_capacitance : 0.46193;
      fall_capacitance : 0.47419;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.080437, -0.08038, -0.080349, -0.080335, -0.080333, -0.080345, -0.080351");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.080592, 0.080484, 0.08045, 0.080406, 0.080372, 0.080369, 0.080367");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.080417, -0.080364, -0.080343, -0.080337, -0.080334, -0.080348, -0.080357");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.080685, 0.080483, 0.080444, 0.080406, 0.080382, 0.08039, 0.080398");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.080419, -0.080366, -0.080341, -0.080335, -0.080334, -0.080346, -0.080354");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.080591, 0.080461, 0.080431, 0.080395, 0.080368, 0.080371, 0.080373");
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
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.54, 5.5332, 6.4382, 7.8023, 9.8668, 13.006, 17.763, 24.946, 35.892, 52.586", \
          "6.3848, 7.5627, 8.5929, 10.096, 12.304, 15.578, 20.451, 27.727, 38.744, 55.491", \
          "8.0637, 9.5295, 10.77, 12.523, 15.005, 18.559, 23.691, 31.188, 42.382, 59.263", \
          "10.264, 12.221, 13.844, 16.086, 19.154, 23.362, 29.162, 37.281, 49.016, 66.332", \
          "11.599, 13.875, 15.757, 18.34, 21.847, 26.583, 32.969, 41.685, 53.978, 71.774", \
          "13.163, 15.802, 17.978, 20.96, 24.991, 30.392, 37.568, 47.145, 60.302, 78.888", \
          "15.072, 18.126, 20.633, 24.059, 28.685, 34.869, 43.03, 53.763, 68.173, 87.992", \
          "17.532, 21.074, 23.957, 27.88, 33.162, 40.224, 49.54, 61.723, 77.837, 99.477", \
          "20.77, 24.905, 28.226, 32.704, 38.696, 46.694, 57.263, 71.109, 89.334, 113.43", \
          "25.211, 30.107, 33.969, 39.104, 45.892, 54.892, 66.787, 82.441, 103.12, 130.33" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.5568, 7.0048, 8.3284, 10.329, 13.364, 17.988, 25.004, 35.607, 51.773, 76.436", \
          "7.2316, 8.8557, 10.293, 12.416, 15.571, 20.305, 27.412, 38.086, 54.306, 79.007", \
          "8.7512, 10.666, 12.307, 14.663, 18.065, 23.039, 30.359, 41.209, 57.565, 82.367", \
          "10.656, 13.09, 15.126, 17.97, 21.937, 27.513, 35.42, 46.793, 63.584, 88.727", \
          "11.727, 14.507, 16.818, 20.02, 24.432, 30.526, 38.98, 50.881, 68.144, 93.674", \
          "12.892, 16.064, 18.691, 22.32, 27.284, 34.058, 43.285, 55.985, 74.008, 100.2", \
          "14.207, 17.816, 20.796, 24.903, 30.508, 38.113, 48.351, 62.182, 81.362, 108.63", \
          "15.783, 19.89, 23.261, 27.893, 34.208, 42.77, 54.246, 69.569, 90.41, 119.35", \
          "17.747, 22.435, 26.241, 31.44, 38.507, 48.093, 60.956, 78.077, 101.09, 132.42", \
          "20.341, 25.75, 30.069, 35.904, 43.779, 54.441, 68.786, 87.938, 113.62, 148.13" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.0397, 7.1299, 9.0525, 11.971, 16.413, 23.198, 33.507, 49.103, 72.892, 109.19", \
          "6.3746, 8.5085, 10.454, 13.392, 17.852, 24.651, 34.971, 50.574, 74.369, 110.67", \
          "7.961, 10.204, 12.209, 15.205, 19.715, 26.555, 36.907, 52.533, 76.344, 112.66", \
          "10.629, 13.162, 15.344, 18.519, 23.195, 30.178, 40.643, 56.355, 80.228, 116.59", \
          "12.515, 15.303, 17.654, 21.012, 25.869, 33.016, 43.618, 59.435, 83.387, 119.8", \
          "14.863, 17.991, 20.585, 24.221, 29.368, 36.793, 47.635, 63.646, 87.747, 124.27", \
          "17.798, 21.342, 24.257, 28.284, 33.87, 41.739, 52.99, 69.345, 93.717, 130.44", \
          "21.554, 25.568, 28.875, 33.416, 39.62, 48.167, 60.082, 77.028, 101.89, 139", \
          "26.396, 30.892, 34.632, 39.781, 46.778, 56.266, 69.181, 87.082, 112.78, 150.56", \
          "32.879, 37.836, 42.023, 47.841, 55.783, 66.493, 80.825, 100.19, 127.27, 166.23" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "8.3401, 11.371, 14.16, 18.395, 24.842, 34.692, 49.657, 72.297, 106.83, 159.53", \
          "9.4852, 12.538, 15.34, 19.586, 26.044, 35.902, 50.874, 73.518, 108.06, 160.76", \
          "10.899, 14.012, 16.848, 21.128, 27.616, 37.499, 52.491, 75.15, 109.7, 162.41", \
          "13.38, 16.67, 19.614, 24.005, 30.597, 40.571, 55.636, 78.35, 112.94, 165.68", \
          "15.188, 18.649, 21.705, 26.217, 32.927, 43.008, 58.162, 80.946, 115.59, 168.36", \
          "17.471, 21.18, 24.408, 29.112, 36.021, 46.289, 61.604, 84.517, 119.26, 172.1", \
          "20.337, 24.377, 27.849, 32.842, 40.065, 50.646, 66.242, 89.388, 124.31, 177.29", \
          "23.978, 28.427, 32.223, 37.622, 45.317, 56.395, 72.466, 96.025, 131.28, 184.52", \
          "28.599, 33.505, 37.687, 43.605, 51.944, 63.754, 80.572, 104.82, 140.67, 194.37", \
          "34.665, 40.047, 44.66, 51.191, 60.351, 73.169, 91.1, 116.45, 153.3, 207.83" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "0.35199, 0.35291, 0.35375, 0.35504, 0.35699, 0.35998, 0.36453, 0.37142, 0.38193, 0.39797", \
          "0.34791, 0.34876, 0.34954, 0.35075, 0.3526, 0.35546, 0.35985, 0.36658, 0.37693, 0.39284", \
          "0.34456, 0.34523, 0.34587, 0.34687, 0.34844, 0.35096, 0.35494, 0.36123, 0.37114, 0.38664", \
          "0.34306, 0.34327, 0.34351, 0.34395, 0.34476, 0.34627, 0.34904, 0.35394, 0.36239, 0.37649", \
          "0.34532, 0.34514, 0.34503, 0.34496, 0.34507, 0.34564, 0.3472, 0.35067, 0.35756, 0.37007", \
          "0.35195, 0.35123, 0.35066, 0.34991, 0.34905, 0.34828, 0.34808, 0.34938, 0.35377, 0.36365", \
          "0.36557, 0.36423, 0.36308, 0.36149, 0.35941, 0.35688, 0.35429, 0.35252, 0.35319, 0.35894", \
          "0.38997, 0.38791, 0.38612, 0.38357, 0.38004, 0.37541, 0.36982, 0.364, 0.35949, 0.35912", \
          "0.42945, 0.42668, 0.42423, 0.42067, 0.41562, 0.40869, 0.39972, 0.38908, 0.37802, 0.36937", \
          "0.49081, 0.48736, 0.48428, 0.47974, 0.47319, 0.46392, 0.45138, 0.43543, 0.41669, 0.39761" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "-0.046757, -0.046268, -0.045817, -0.045132, -0.044088, -0.042491, -0.040061, -0.036383, -0.030771, -0.022204", \
          "-0.05476, -0.054317, -0.053901, -0.053259, -0.052266, -0.050723, -0.048348, -0.04472, -0.039148, -0.030614", \
          "-0.058958, -0.058642, -0.058325, -0.057809, -0.056964, -0.055585, -0.053374, -0.049896, -0.044453, -0.036022", \
          "-0.060009, -0.060102, -0.060109, -0.060009, -0.059668, -0.058857, -0.05723, -0.054302, -0.049341, -0.0413", \
          "-0.057493, -0.058015, -0.058369, -0.058723, -0.058945, -0.058785, -0.057846, -0.055583, -0.051218, -0.043672", \
          "-0.050974, -0.052165, -0.053068, -0.054153, -0.055302, -0.05624, -0.056498, -0.055425, -0.052153, -0.045535", \
          "-0.037906, -0.040067, -0.041781, -0.043972, -0.046559, -0.049258, -0.051502, -0.052475, -0.051149, -0.046229", \
          "-0.014271, -0.017743, -0.020581, -0.024337, -0.029023, -0.034394, -0.039781, -0.044142, -0.046178, -0.044307", \
          "0.024993, 0.01992, 0.015676, 0.0099092, 0.002432, -0.0066427, -0.01661, -0.026176, -0.033658, -0.036974", \
          "0.087876, 0.080986, 0.07511, 0.066944, 0.056018, 0.042154, 0.025933, 0.0088147, -0.0070802, -0.018898" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.3115, 6.2924, 7.1897, 8.5458, 10.602, 13.734, 18.481, 25.654, 36.587, 53.263", \
          "7.3615, 8.479, 9.4718, 10.937, 13.109, 16.352, 21.199, 28.454, 39.451, 56.174", \
          "9.3416, 10.689, 11.853, 13.525, 15.931, 19.417, 24.494, 31.948, 43.108, 59.957", \
          "12.058, 13.82, 15.312, 17.409, 20.332, 24.406, 30.093, 38.124, 49.791, 67.054", \
          "13.741, 15.776, 17.495, 19.898, 23.218, 27.777, 34.011, 42.604, 54.802, 72.525", \
          "15.718, 18.061, 20.038, 22.798, 26.599, 31.779, 38.757, 48.17, 61.197, 79.683", \
          "18.125, 20.805, 23.066, 26.222, 30.569, 36.484, 44.401, 54.926, 69.166, 88.852", \
          "21.204, 24.262, 26.831, 30.415, 35.356, 42.094, 51.118, 63.051, 78.956, 100.43", \
          "25.233, 28.719, 31.627, 35.668, 41.23, 48.83, 59.055, 72.609, 90.592, 114.49", \
          "30.729, 34.734, 38.036, 42.583, 48.807, 57.303, 68.778, 84.094, 104.5, 131.49" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "6.4387, 7.8608, 9.166, 11.143, 14.148, 18.73, 25.684, 36.196, 52.225, 76.676", \
          "7.5852, 9.0859, 10.445, 12.483, 15.551, 20.193, 27.2, 37.755, 53.817, 78.293", \
          "8.8041, 10.449, 11.91, 14.065, 17.256, 22.02, 29.134, 39.778, 55.909, 80.436", \
          "10.544, 12.511, 14.21, 16.649, 20.157, 25.244, 32.66, 43.563, 59.901, 84.587", \
          "11.574, 13.799, 15.695, 18.381, 22.177, 27.575, 35.295, 46.471, 63.038, 87.904", \
          "12.667, 15.221, 17.378, 20.4, 24.601, 30.455, 38.646, 50.263, 67.217, 92.395", \
          "13.803, 16.76, 19.242, 22.691, 27.43, 33.918, 42.798, 55.1, 72.683, 98.395", \
          "14.993, 18.432, 21.305, 25.278, 30.694, 38.016, 47.854, 61.17, 79.745, 106.35", \
          "16.255, 20.258, 23.587, 28.17, 34.385, 42.724, 53.79, 68.492, 88.521, 116.51", \
          "17.681, 22.365, 26.234, 31.53, 38.674, 48.207, 60.768, 77.26, 99.307, 129.39" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "6.2036, 8.3017, 10.232, 13.162, 17.623, 24.436, 34.789, 50.449, 74.338, 110.79", \
          "7.5745, 9.7067, 11.656, 14.605, 19.082, 25.91, 36.273, 51.941, 75.836, 112.29", \
          "9.2232, 11.442, 13.444, 16.444, 20.969, 27.837, 38.233, 53.926, 77.837, 114.31", \
          "12.028, 14.487, 16.641, 19.804, 24.487, 31.496, 42.008, 57.79, 81.769, 118.28", \
          "14.023, 16.698, 19.001, 22.331, 27.185, 34.355, 45.005, 60.899, 84.961, 121.54", \
          "16.507, 19.477, 21.997, 25.58, 30.709, 38.151, 49.044, 65.139, 89.358, 126.05", \
          "19.601, 22.941, 25.749, 29.692, 35.233, 43.108, 54.412, 70.86, 95.367, 132.28", \
          "23.529, 27.297, 30.462, 34.878, 41.002, 49.53, 61.495, 78.549, 103.57, 140.89", \
          "28.542, 32.758, 36.323, 41.303, 48.17, 57.6, 70.549, 88.568, 114.46, 152.49", \
          "35.188, 39.843, 43.824, 49.425, 57.175, 67.767, 82.094, 101.58, 128.88, 168.15" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "8.4913, 11.51, 14.289, 18.509, 24.934, 34.75, 49.666, 72.23, 106.65, 159.17", \
          "9.2815, 12.303, 15.083, 19.304, 25.731, 35.548, 50.463, 73.028, 107.45, 159.97", \
          "10.333, 13.362, 16.147, 20.371, 26.801, 36.621, 51.539, 74.105, 108.53, 161.05", \
          "12.379, 15.438, 18.239, 22.48, 28.923, 38.753, 53.68, 76.252, 110.68, 163.2", \
          "14.021, 17.12, 19.942, 24.203, 30.664, 40.509, 55.447, 78.027, 112.46, 164.99", \
          "16.252, 19.428, 22.293, 26.593, 33.09, 42.964, 57.923, 80.519, 114.96, 167.5", \
          "19.24, 22.562, 25.508, 29.887, 36.452, 46.382, 61.385, 84.013, 118.48, 171.03", \
          "23.189, 26.791, 29.895, 34.426, 41.126, 51.168, 66.257, 88.949, 123.46, 176.04", \
          "28.171, 32.288, 35.688, 40.507, 47.467, 57.725, 72.983, 95.799, 130.4, 183.05", \
          "34.238, 39.294, 43.244, 48.608, 56.065, 66.744, 82.332, 105.39, 140.17, 192.94" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "0.43589, 0.43637, 0.43682, 0.4375, 0.43853, 0.4401, 0.4425, 0.44614, 0.45168, 0.46014", \
          "0.42882, 0.42926, 0.42967, 0.4303, 0.43128, 0.4328, 0.43515, 0.43873, 0.44423, 0.45266", \
          "0.42424, 0.42455, 0.42486, 0.42536, 0.42619, 0.42755, 0.42973, 0.43316, 0.43853, 0.44685", \
          "0.4228, 0.42269, 0.42267, 0.42275, 0.42307, 0.42385, 0.42544, 0.42831, 0.43319, 0.44111", \
          "0.42562, 0.42508, 0.42471, 0.42433, 0.42407, 0.42419, 0.42508, 0.42727, 0.43155, 0.43897", \
          "0.43313, 0.43191, 0.43098, 0.42986, 0.42866, 0.42767, 0.42734, 0.42832, 0.43149, 0.43797", \
          "0.44819, 0.44599, 0.44423, 0.44199, 0.43933, 0.43655, 0.4342, 0.43311, 0.4343, 0.43906", \
          "0.47525, 0.47171, 0.46882, 0.46498, 0.4602, 0.4547, 0.44916, 0.44463, 0.44241, 0.44407", \
          "0.51984, 0.51467, 0.51035, 0.50448, 0.49686, 0.4876, 0.47741, 0.46759, 0.45984, 0.45624", \
          "0.59077, 0.58376, 0.57778, 0.56947, 0.55835, 0.54423, 0.52769, 0.51021, 0.49391, 0.48167" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "-0.046679, -0.046299, -0.04595, -0.045419, -0.04461, -0.043373, -0.041493, -0.038648, -0.034306, -0.02768", \
          "-0.048032, -0.04767, -0.047335, -0.046823, -0.046039, -0.044834, -0.042989, -0.04018, -0.035873, -0.029277", \
          "-0.049277, -0.048966, -0.048675, -0.048222, -0.047515, -0.046404, -0.044667, -0.04197, -0.037772, -0.031272", \
          "-0.049955, -0.049828, -0.04969, -0.049449, -0.049019, -0.048252, -0.046911, -0.044633, -0.040845, -0.034714", \
          "-0.048903, -0.048989, -0.049032, -0.049038, -0.048938, -0.048585, -0.047727, -0.045969, -0.042696, -0.037035", \
          "-0.045291, -0.045743, -0.046097, -0.046536, -0.047014, -0.047397, -0.047411, -0.046603, -0.044291, -0.039519", \
          "-0.036657, -0.037706, -0.038573, -0.03973, -0.041179, -0.042819, -0.044348, -0.045229, -0.044661, -0.041537", \
          "-0.018701, -0.020677, -0.022347, -0.024641, -0.027654, -0.031353, -0.035427, -0.03922, -0.041744, -0.041625", \
          "0.014814, 0.011519, 0.0086914, 0.0047388, -0.00059229, -0.0074182, -0.015467, -0.023965, -0.031666, -0.036758", \
          "0.073989, 0.06894, 0.064554, 0.058336, 0.049775, 0.038476, 0.024547, 0.008811, -0.0072137, -0.021067" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.9453, 6.9224, 7.8182, 9.1739, 11.232, 14.369, 19.129, 26.321, 37.285, 54.011", \
          "8.1342, 9.2184, 10.191, 11.635, 13.79, 17.023, 21.869, 29.133, 40.155, 56.924", \
          "10.333, 11.608, 12.725, 14.347, 16.705, 20.153, 25.206, 32.654, 43.827, 60.713", \
          "13.45, 15.085, 16.491, 18.491, 21.315, 25.299, 30.914, 38.901, 50.553, 67.832", \
          "15.415, 17.293, 18.902, 21.181, 24.369, 28.804, 34.932, 43.449, 55.607, 73.329", \
          "17.735, 19.884, 21.727, 24.333, 27.968, 32.985, 39.818, 49.118, 62.072, 80.531", \
          "20.559, 23, 25.095, 28.061, 32.205, 37.918, 45.65, 56.021, 70.148, 89.771", \
          "24.161, 26.913, 29.274, 32.624, 37.316, 43.808, 52.604, 64.34, 80.089, 101.45", \
          "28.856, 31.939, 34.578, 38.319, 43.572, 50.872, 60.822, 74.138, 91.923, 115.68", \
          "35.239, 38.697, 41.637, 45.79, 51.614, 59.733, 70.873, 85.906, 106.08, 132.88" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "6.9331, 8.347, 9.6468, 11.618, 14.617, 19.195, 26.147, 36.66, 52.693, 77.154", \
          "7.6806, 9.1287, 10.452, 12.451, 15.479, 20.085, 27.062, 37.596, 53.644, 78.118", \
          "8.5483, 10.062, 11.432, 13.484, 16.568, 21.228, 28.254, 38.828, 54.908, 79.404", \
          "9.9109, 11.594, 13.085, 15.279, 18.517, 23.331, 30.496, 41.187, 57.359, 81.925", \
          "10.767, 12.606, 14.213, 16.546, 19.939, 24.913, 32.227, 43.045, 59.321, 83.966", \
          "11.679, 13.743, 15.52, 18.063, 21.698, 26.927, 34.489, 45.525, 61.982, 86.767", \
          "12.568, 14.935, 16.95, 19.794, 23.788, 29.412, 37.371, 48.772, 65.54, 90.573", \
          "13.333, 16.09, 18.419, 21.674, 26.174, 32.384, 40.96, 52.956, 70.254, 95.725", \
          "13.837, 17.066, 19.781, 23.553, 28.717, 35.729, 45.198, 58.105, 76.262, 102.47", \
          "13.953, 17.737, 20.912, 25.311, 31.301, 39.356, 50.054, 64.296, 83.792, 111.23" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "7.5059, 9.5988, 11.525, 14.448, 18.899, 25.698, 36.027, 51.654, 75.491, 111.86", \
          "8.9082, 11.028, 12.971, 15.911, 20.377, 27.19, 37.531, 53.165, 77.008, 113.38", \
          "10.61, 12.801, 14.788, 17.775, 22.286, 29.139, 39.513, 55.173, 79.035, 115.42", \
          "13.536, 15.924, 18.044, 21.178, 25.838, 32.829, 43.321, 59.075, 83.008, 119.45", \
          "15.63, 18.201, 20.451, 23.736, 28.557, 35.705, 46.337, 62.206, 86.228, 122.74", \
          "18.244, 21.069, 23.51, 27.024, 32.102, 39.514, 50.39, 66.467, 90.656, 127.29", \
          "21.498, 24.646, 27.343, 31.184, 36.647, 44.475, 55.759, 72.199, 96.69, 133.56", \
          "25.612, 29.142, 32.16, 36.431, 42.434, 50.886, 62.82, 79.875, 104.9, 142.2", \
          "30.831, 34.768, 38.148, 42.931, 49.62, 58.924, 71.815, 89.837, 115.76, 153.81", \
          "37.7, 42.043, 45.802, 51.152, 58.652, 69.042, 83.253, 102.72, 130.07, 169.42" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "8.35, 11.364, 14.138, 18.351, 24.765, 34.564, 49.454, 71.98, 106.34, 158.78", \
          "8.9022, 11.916, 14.69, 18.903, 25.317, 35.117, 50.007, 72.533, 106.89, 159.33", \
          "9.6484, 12.662, 15.437, 19.649, 26.063, 35.863, 50.753, 73.279, 107.64, 160.07", \
          "11.141, 14.155, 16.929, 21.141, 27.556, 37.355, 52.245, 74.771, 109.13, 161.57", \
          "12.379, 15.393, 18.168, 22.38, 28.794, 38.594, 53.484, 76.01, 110.37, 162.81", \
          "14.126, 17.139, 19.914, 24.126, 30.54, 40.34, 55.23, 77.756, 112.12, 164.55", \
          "16.588, 19.602, 22.376, 26.589, 33.003, 42.802, 57.693, 80.219, 114.58, 167.01", \
          "20.095, 23.109, 25.883, 30.096, 36.51, 46.31, 61.2, 83.726, 118.09, 170.52", \
          "25.02, 28.034, 30.808, 35.021, 41.435, 51.235, 66.125, 88.651, 123.01, 175.45", \
          "32.035, 35.048, 37.823, 42.035, 48.449, 58.249, 73.139, 95.665, 130.03, 182.46" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "0.51594, 0.51631, 0.51664, 0.51716, 0.51795, 0.51915, 0.52099, 0.52377, 0.52802, 0.5345", \
          "0.50955, 0.5098, 0.51007, 0.5105, 0.5112, 0.51233, 0.51409, 0.51682, 0.52102, 0.52748", \
          "0.5062, 0.50618, 0.50625, 0.50645, 0.50692, 0.50781, 0.50937, 0.51192, 0.51599, 0.52234", \
          "0.50763, 0.50684, 0.50634, 0.50587, 0.50557, 0.50569, 0.50652, 0.50846, 0.51203, 0.518", \
          "0.51284, 0.51134, 0.5103, 0.50915, 0.50806, 0.50733, 0.50734, 0.50854, 0.5115, 0.51699", \
          "0.52339, 0.52092, 0.5191, 0.51694, 0.51464, 0.51254, 0.51116, 0.51107, 0.51291, 0.51752", \
          "0.54187, 0.53817, 0.53533, 0.53179, 0.52774, 0.52358, 0.51997, 0.51771, 0.5176, 0.52058", \
          "0.57211, 0.56697, 0.56288, 0.55759, 0.5512, 0.5441, 0.53713, 0.53138, 0.52796, 0.52806", \
          "0.61851, 0.61186, 0.60639, 0.59909, 0.58986, 0.57898, 0.56737, 0.55645, 0.54778, 0.54304", \
          "0.6884, 0.68024, 0.67336, 0.66392, 0.65151, 0.6361, 0.6185, 0.60038, 0.5838, 0.57126" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "-0.047515, -0.047112, -0.046741, -0.046177, -0.045319, -0.044007, -0.042012, -0.038993, -0.034387, -0.027357", \
          "-0.048819, -0.048433, -0.048075, -0.04753, -0.046695, -0.045412, -0.043451, -0.040466, -0.035893, -0.028891", \
          "-0.050032, -0.049695, -0.049378, -0.048889, -0.048126, -0.046933, -0.045072, -0.042194, -0.037722, -0.030811", \
          "-0.050753, -0.050587, -0.050416, -0.050125, -0.049624, -0.048754, -0.047267, -0.044783, -0.040698, -0.034135", \
          "-0.049829, -0.049864, -0.049863, -0.049806, -0.049615, -0.049135, -0.048104, -0.046109, -0.042509, -0.036389", \
          "-0.046522, -0.046902, -0.047194, -0.047544, -0.047898, -0.048111, -0.047901, -0.046801, -0.044107, -0.038824", \
          "-0.038522, -0.039465, -0.04024, -0.041266, -0.042535, -0.043933, -0.04515, -0.045641, -0.044589, -0.040858", \
          "-0.021799, -0.023615, -0.025147, -0.027245, -0.029986, -0.033323, -0.036937, -0.040171, -0.042032, -0.041132", \
          "0.0095023, 0.0064436, 0.0038222, 0.00016224, -0.004763, -0.011045, -0.018404, -0.026069, -0.032807, -0.036816", \
          "0.064862, 0.06015, 0.056061, 0.050268, 0.042299, 0.031804, 0.018907, 0.0044225, -0.010156, -0.022417" \
          );
        }
      }
    }
  }

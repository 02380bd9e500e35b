  cell (NAND2xp33_ASAP7_75t_L) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 102.13;
    leakage_power () {
      when : "!A & !B";
      value : 52.321;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 119.62;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 125.29;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 111.29;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34627;
      rise_capacitance : 0.34376;
      fall_capacitance : 0.34878;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.04524, -0.045218, -0.045196, -0.045206, -0.045209, -0.045214, -0.045212");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.04833, 0.046437, 0.046034, 0.045846, 0.045759, 0.045757, 0.045805");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34522;
      rise_capacitance : 0.33464;
      fall_capacitance : 0.35580;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.069822, -0.069692, -0.069551, -0.06937, -0.069045, -0.068591, -0.067987");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.082814, 0.082712, 0.082659, 0.082673, 0.082665, 0.082673, 0.082659");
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
        cell_rise (delay_template_9x10) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.5224, 7.2439, 8.8135, 11.18, 14.74, 20.2, 28.383, 40.827, 59.628, 88.142", \
          "7.3682, 9.2374, 10.899, 13.36, 17.011, 22.552, 30.801, 43.295, 62.135, 90.675", \
          "9.1876, 11.298, 13.125, 15.773, 19.615, 25.34, 33.747, 46.371, 65.309, 93.922", \
          "11.948, 14.475, 16.62, 19.659, 23.948, 30.145, 39.002, 52.023, 71.284, 100.15", \
          "16.294, 19.37, 21.972, 25.629, 30.708, 37.862, 47.752, 61.808, 82.007, 111.66", \
          "19.495, 22.869, 25.727, 29.748, 35.328, 43.149, 53.843, 68.795, 89.892, 120.36", \
          "23.841, 27.531, 30.657, 35.061, 41.183, 49.766, 61.45, 77.601, 100.01, 131.77", \
          "29.768, 33.798, 37.201, 41.993, 48.668, 58.054, 70.847, 88.457, 112.6, 146.23", \
          "38.069, 42.491, 46.194, 51.39, 58.624, 68.826, 82.795, 102.06, 128.36, 164.54" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "3.8888, 5.18, 6.3573, 8.1316, 10.801, 14.892, 21.024, 30.347, 44.433, 65.793", \
          "4.5072, 5.8931, 7.1283, 8.962, 11.687, 15.829, 22, 31.354, 45.463, 66.839", \
          "4.9924, 6.5496, 7.8948, 9.8458, 12.685, 16.931, 23.189, 32.611, 46.77, 68.183", \
          "5.3454, 7.2659, 8.8632, 11.1, 14.237, 18.772, 25.282, 34.912, 49.231, 70.762", \
          "4.9772, 7.5111, 9.5716, 12.378, 16.165, 21.396, 28.573, 38.8, 53.611, 75.526", \
          "4.2345, 7.1651, 9.5385, 12.75, 17.033, 22.84, 30.619, 41.431, 56.76, 79.101", \
          "2.8949, 6.2848, 9.023, 12.716, 17.613, 24.174, 32.796, 44.485, 60.644, 83.708", \
          "0.75726, 4.6735, 7.8233, 12.061, 17.664, 25.132, 34.836, 47.739, 65.135, 89.353", \
          "-2.5103, 2.0349, 5.6598, 10.513, 16.912, 25.424, 36.437, 50.92, 70.062, 96.042" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "7.9841, 11.793, 15.28, 20.548, 28.489, 40.682, 58.971, 86.795, 128.84, 192.62", \
          "9.2552, 13.083, 16.579, 21.855, 29.803, 42.001, 60.294, 88.121, 130.17, 193.95", \
          "10.83, 14.712, 18.234, 23.534, 31.502, 43.715, 62.019, 89.854, 131.91, 195.69", \
          "13.714, 17.766, 21.378, 26.762, 34.801, 47.073, 65.421, 93.288, 135.37, 199.16", \
          "18.744, 23.25, 27.129, 32.776, 41.054, 53.529, 72.035, 100.02, 142.19, 206.04", \
          "22.417, 27.322, 31.457, 37.375, 45.913, 58.622, 77.318, 105.45, 147.72, 211.66", \
          "27.193, 32.637, 37.146, 43.482, 52.446, 65.557, 84.594, 113, 155.48, 219.56", \
          "33.352, 39.452, 44.456, 51.385, 60.995, 74.755, 94.372, 123.26, 166.12, 230.49", \
          "41.505, 48.349, 53.965, 61.68, 72.212, 86.969, 107.54, 137.27, 180.82, 245.71" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.2008, 8.0158, 10.593, 14.487, 20.357, 29.37, 42.89, 63.459, 94.543, 141.69", \
          "6.0341, 8.8505, 11.428, 15.323, 21.193, 30.207, 43.727, 64.296, 95.38, 142.53", \
          "7.1234, 9.9442, 12.524, 16.42, 22.292, 31.306, 44.827, 65.396, 96.481, 143.63", \
          "9.2777, 12.116, 14.703, 18.606, 24.483, 33.501, 47.024, 67.595, 98.681, 145.83", \
          "13.489, 16.398, 19.016, 22.944, 28.841, 37.874, 51.408, 71.986, 103.08, 150.23", \
          "16.866, 19.869, 22.528, 26.49, 32.412, 41.465, 55.013, 75.601, 106.7, 153.85", \
          "21.523, 24.714, 27.456, 31.486, 37.461, 46.553, 60.129, 80.737, 111.85, 159.01", \
          "27.76, 31.326, 34.232, 38.397, 44.477, 53.648, 67.279, 87.926, 119.06, 166.25", \
          "36.033, 40.355, 43.592, 48.029, 54.32, 63.649, 77.392, 98.117, 129.31, 176.53" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_9x10) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.25886, 0.25898, 0.25911, 0.25932, 0.25965, 0.26016, 0.26095, 0.26215, 0.26397, 0.26674", \
          "0.2555, 0.25511, 0.25495, 0.25486, 0.25492, 0.25521, 0.25581, 0.25688, 0.2586, 0.2613", \
          "0.25949, 0.25796, 0.25708, 0.25624, 0.25559, 0.25523, 0.25532, 0.25598, 0.25741, 0.25989", \
          "0.27818, 0.27392, 0.27117, 0.26824, 0.26543, 0.26302, 0.26134, 0.26056, 0.26089, 0.26258", \
          "0.33135, 0.32228, 0.31581, 0.30828, 0.30023, 0.29225, 0.28532, 0.27992, 0.2765, 0.27531", \
          "0.38146, 0.36942, 0.36043, 0.34952, 0.33722, 0.3243, 0.31226, 0.302, 0.29438, 0.2898", \
          "0.45689, 0.44177, 0.43, 0.4151, 0.39746, 0.37782, 0.35827, 0.34034, 0.32565, 0.31507", \
          "0.56661, 0.54856, 0.534, 0.51487, 0.49116, 0.46323, 0.43362, 0.40453, 0.37877, 0.35818", \
          "0.72624, 0.70557, 0.68837, 0.66505, 0.6349, 0.5975, 0.55536, 0.51105, 0.46884, 0.43223" \
          );
        }
        fall_power (power_template_9x10) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "-0.029309, -0.02906, -0.028818, -0.028441, -0.02786, -0.026956, -0.025589, -0.023502, -0.02034, -0.015539", \
          "-0.027215, -0.027451, -0.027493, -0.027397, -0.027072, -0.026386, -0.025191, -0.023233, -0.020164, -0.015429", \
          "-0.02165, -0.022986, -0.023715, -0.024335, -0.024694, -0.024621, -0.023922, -0.02235, -0.019565, -0.015033", \
          "-0.0047331, -0.0086756, -0.011193, -0.013817, -0.016232, -0.018124, -0.019115, -0.018916, -0.017178, -0.013413", \
          "0.040256, 0.031717, 0.025649, 0.01863, 0.011197, 0.0039865, -0.0020259, -0.0062446, -0.0080916, -0.0070787", \
          "0.082373, 0.070998, 0.062525, 0.052266, 0.040779, 0.028842, 0.017949, 0.0090864, 0.0032223, 0.00099404", \
          "0.14581, 0.13149, 0.12035, 0.10629, 0.089693, 0.071326, 0.053256, 0.037057, 0.024437, 0.016475", \
          "0.23818, 0.22106, 0.20725, 0.18915, 0.16675, 0.14046, 0.11278, 0.085908, 0.062702, 0.045176", \
          "0.3727, 0.35307, 0.33675, 0.31463, 0.28608, 0.25074, 0.21107, 0.16966, 0.13073, 0.097888" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.6907, 6.4363, 8.0213, 10.406, 13.99, 19.483, 27.714, 40.229, 59.138, 87.812", \
          "6.3686, 8.3328, 10.045, 12.556, 16.255, 21.847, 30.155, 42.728, 61.678, 90.383", \
          "7.9165, 10.207, 12.134, 14.878, 18.81, 24.618, 33.109, 45.828, 64.888, 93.673", \
          "10.161, 12.988, 15.307, 18.52, 22.974, 29.326, 38.324, 51.486, 70.904, 99.961", \
          "11.684, 14.849, 17.427, 20.974, 25.832, 32.648, 42.12, 55.733, 75.541, 104.91", \
          "13.619, 17.16, 20.03, 23.961, 29.312, 36.733, 46.876, 61.174, 81.615, 111.53", \
          "16.158, 20.117, 23.305, 27.66, 33.571, 41.724, 52.742, 68.013, 89.427, 120.23", \
          "19.609, 24.053, 27.59, 32.4, 38.92, 47.903, 59.989, 76.55, 99.369, 131.56", \
          "24.323, 29.346, 33.272, 38.565, 45.715, 55.573, 68.846, 86.963, 111.64, 145.82", \
          "30.931, 36.692, 41.079, 46.909, 54.72, 65.478, 80.005, 99.875, 126.83, 163.72" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "3.842, 5.1583, 6.3502, 8.1398, 10.824, 14.933, 21.085, 30.434, 44.555, 65.967", \
          "5.0087, 6.5636, 7.9013, 9.8403, 12.665, 16.898, 23.149, 32.574, 46.751, 68.204", \
          "5.7953, 7.7011, 9.2775, 11.483, 14.581, 19.075, 25.55, 35.159, 49.475, 71.03", \
          "6.4129, 8.892, 10.897, 13.626, 17.319, 22.446, 29.524, 39.669, 54.426, 76.322", \
          "6.5457, 9.3877, 11.677, 14.774, 18.918, 24.571, 32.199, 42.877, 58.104, 80.385", \
          "6.4983, 9.7489, 12.36, 15.882, 20.572, 26.9, 35.288, 46.76, 62.737, 85.67", \
          "6.221, 9.935, 12.902, 16.896, 22.206, 29.342, 38.706, 51.28, 68.384, 92.368", \
          "5.6449, 9.906, 13.275, 17.789, 23.78, 31.83, 42.364, 56.371, 75.067, 100.66", \
          "4.6897, 9.6173, 13.45, 18.536, 25.251, 34.272, 46.1, 61.8, 82.549, 110.41", \
          "3.2139, 9.0036, 13.405, 19.155, 26.663, 36.709, 49.906, 67.494, 90.716, 121.57" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "6.2123, 10.022, 13.508, 18.777, 26.718, 38.91, 57.199, 85.022, 127.07, 190.84", \
          "7.467, 11.305, 14.803, 20.081, 28.029, 40.227, 58.52, 86.346, 128.4, 192.17", \
          "9.0013, 12.915, 16.447, 21.753, 29.724, 41.939, 60.243, 88.077, 130.13, 193.91", \
          "11.768, 15.912, 19.557, 24.962, 33.012, 45.29, 63.639, 91.506, 133.58, 197.38", \
          "13.842, 18.217, 21.985, 27.502, 35.649, 48.003, 66.41, 94.319, 136.43, 200.24", \
          "16.526, 21.247, 25.212, 30.92, 39.236, 51.73, 70.245, 98.233, 140.4, 204.25", \
          "19.989, 25.188, 29.451, 35.465, 44.066, 56.809, 75.521, 103.66, 145.93, 209.86", \
          "24.513, 30.325, 35.011, 41.491, 50.554, 63.724, 82.789, 111.2, 153.68, 217.76", \
          "30.403, 36.928, 42.158, 49.283, 59.04, 72.894, 92.558, 121.47, 164.33, 228.69", \
          "38.3, 45.597, 51.476, 59.439, 70.174, 85.072, 105.72, 135.48, 179.03, 243.91" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.2151, 8.0494, 10.643, 14.563, 20.47, 29.541, 43.147, 63.845, 95.126, 142.57", \
          "6.4102, 9.2683, 11.873, 15.801, 21.716, 30.792, 44.401, 65.103, 96.385, 143.83", \
          "7.8768, 10.799, 13.433, 17.388, 23.324, 32.416, 46.037, 66.747, 98.035, 145.48", \
          "10.536, 13.652, 16.386, 20.43, 26.441, 35.593, 49.259, 70.001, 101.31, 148.78", \
          "12.542, 15.85, 18.692, 22.838, 28.938, 38.164, 51.885, 72.668, 104.01, 151.49", \
          "15.155, 18.749, 21.761, 26.077, 32.333, 41.692, 55.517, 76.378, 107.77, 155.3", \
          "18.549, 22.535, 25.802, 30.388, 36.903, 46.495, 60.508, 81.516, 113.02, 160.62", \
          "23.018, 27.503, 31.126, 36.115, 43.045, 53.029, 67.378, 88.654, 120.36, 168.11", \
          "28.879, 33.94, 38.013, 43.553, 51.091, 61.696, 76.604, 98.352, 130.43, 178.45", \
          "36.789, 42.467, 47.07, 53.308, 61.688, 73.22, 89.028, 111.58, 144.32, 192.86" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.21087, 0.21134, 0.21178, 0.21246, 0.2135, 0.2151, 0.21752, 0.22121, 0.22678, 0.23525", \
          "0.20298, 0.20296, 0.20312, 0.20352, 0.2043, 0.20568, 0.20793, 0.21149, 0.21697, 0.22537", \
          "0.20395, 0.20283, 0.2023, 0.20198, 0.20207, 0.20285, 0.20459, 0.20776, 0.21296, 0.22116", \
          "0.21891, 0.21518, 0.21285, 0.21053, 0.20856, 0.20736, 0.20741, 0.20921, 0.21336, 0.22078", \
          "0.23695, 0.23114, 0.22727, 0.22309, 0.21909, 0.21581, 0.21396, 0.21414, 0.217, 0.22347", \
          "0.26644, 0.25809, 0.25221, 0.24547, 0.23847, 0.23194, 0.22696, 0.22432, 0.22488, 0.22954", \
          "0.31223, 0.30104, 0.29274, 0.28276, 0.27169, 0.26042, 0.25054, 0.24325, 0.23978, 0.2412", \
          "0.38163, 0.36748, 0.35652, 0.34272, 0.32653, 0.30881, 0.29174, 0.27709, 0.26684, 0.26251", \
          "0.48293, 0.46598, 0.45233, 0.43448, 0.41247, 0.38681, 0.3601, 0.33475, 0.31388, 0.29996", \
          "0.63059, 0.61112, 0.59495, 0.57308, 0.5449, 0.51016, 0.47143, 0.43149, 0.39486, 0.36558" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "-0.031447, -0.031148, -0.030861, -0.030415, -0.029731, -0.028668, -0.027064, -0.024614, -0.020905, -0.015276", \
          "-0.029735, -0.029918, -0.029912, -0.029744, -0.029313, -0.028468, -0.027033, -0.024712, -0.021096, -0.015531", \
          "-0.024699, -0.02597, -0.026646, -0.027189, -0.027436, -0.027197, -0.026255, -0.024316, -0.020981, -0.015618", \
          "-0.008887, -0.012743, -0.015191, -0.01772, -0.020006, -0.021716, -0.022448, -0.02187, -0.019574, -0.01497", \
          "0.0076226, 0.0017167, -0.0022582, -0.0066172, -0.010918, -0.014686, -0.017295, -0.018318, -0.017289, -0.01364", \
          "0.033794, 0.025381, 0.019414, 0.012527, 0.0052676, -0.001714, -0.0074245, -0.011227, -0.012483, -0.010608", \
          "0.073964, 0.06274, 0.054388, 0.04429, 0.033011, 0.021344, 0.010795, 0.0023895, -0.0028496, -0.0041876", \
          "0.1346, 0.12045, 0.10946, 0.09559, 0.079248, 0.061206, 0.043543, 0.027864, 0.015928, 0.0089064", \
          "0.223, 0.20608, 0.19244, 0.17457, 0.15247, 0.12658, 0.099385, 0.073128, 0.050697, 0.034194", \
          "0.35185, 0.33244, 0.31631, 0.29446, 0.26626, 0.2314, 0.19232, 0.15164, 0.11363, 0.081943" \
          );
        }
      }
    }
  }

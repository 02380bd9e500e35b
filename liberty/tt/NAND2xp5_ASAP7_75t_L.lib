  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 301.44;
    leakage_power () {
      when : "!A & !B";
      value : 114.17;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 284.04;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 292.75;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 514.8;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47017;
      rise_capacitance : 0.47527;
      fall_capacitance : 0.46507;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.060873, -0.060843, -0.060815, -0.060808, -0.06082, -0.060831, -0.060832");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.06445, 0.062662, 0.06212, 0.061824, 0.061707, 0.061712, 0.061797");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47119;
      rise_capacitance : 0.46333;
      fall_capacitance : 0.47905;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.087578, -0.087386, -0.087177, -0.086891, -0.086436, -0.085787, -0.084944");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.10197, 0.10189, 0.10185, 0.10183, 0.10182, 0.10182, 0.10178");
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
        cell_rise (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "5.2723, 6.4726, 7.5692, 9.2406, 11.805, 15.682, 21.587, 30.587, 44.408, 65.488", \
          "6.9911, 8.3386, 9.5339, 11.315, 13.992, 17.973, 23.967, 33.038, 46.912, 68.031", \
          "8.763, 10.355, 11.73, 13.725, 16.64, 20.86, 27.074, 36.332, 50.356, 71.587", \
          "11.243, 13.241, 14.938, 17.353, 20.781, 25.57, 32.369, 42.174, 56.67, 78.277", \
          "12.853, 15.103, 17.009, 19.712, 23.52, 28.773, 36.092, 46.429, 61.423, 83.452", \
          "14.833, 17.355, 19.49, 22.517, 26.773, 32.606, 40.628, 51.741, 67.514, 90.247", \
          "17.358, 20.168, 22.546, 25.918, 30.667, 37.172, 46.069, 58.23, 75.145, 98.991", \
          "20.72, 23.844, 26.476, 30.208, 35.474, 42.711, 52.623, 66.101, 84.584, 110.09", \
          "25.247, 28.722, 31.625, 35.726, 41.511, 49.491, 60.479, 75.46, 95.897, 123.68", \
          "31.54, 35.438, 38.648, 43.144, 49.457, 58.176, 70.256, 86.845, 109.55, 140.24" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "4.5872, 5.7185, 6.7557, 8.3399, 10.774, 14.456, 20.067, 28.619, 41.753, 61.785", \
          "5.3165, 6.5273, 7.6178, 9.2611, 11.756, 15.494, 21.153, 29.744, 42.907, 62.96", \
          "6.0463, 7.4066, 8.6016, 10.365, 12.987, 16.846, 22.612, 31.289, 44.52, 64.622", \
          "6.8624, 8.5338, 9.9594, 12.003, 14.939, 19.117, 25.181, 34.114, 47.551, 67.808", \
          "7.1941, 9.0992, 10.707, 12.981, 16.192, 20.667, 27.025, 36.226, 49.888, 70.322", \
          "7.3896, 9.5812, 11.418, 13.992, 17.576, 22.474, 29.276, 38.903, 52.942, 73.683", \
          "7.3779, 9.9085, 12.02, 14.963, 19.021, 24.485, 31.918, 42.19, 56.835, 78.094", \
          "7.077, 10.006, 12.44, 15.82, 20.455, 26.635, 34.915, 46.113, 61.69, 83.798", \
          "6.3969, 9.7942, 12.601, 16.48, 21.776, 28.799, 38.124, 50.546, 67.45, 90.86", \
          "5.2054, 9.1772, 12.428, 16.889, 22.94, 30.928, 41.483, 55.427, 74.115, 99.424" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.8422, 9.4036, 11.762, 15.377, 20.949, 29.4, 42.298, 61.977, 92.219, 138.36", \
          "8.1142, 10.703, 13.077, 16.706, 22.29, 30.75, 43.655, 63.34, 93.586, 139.73", \
          "9.8002, 12.466, 14.883, 18.553, 24.174, 32.665, 45.593, 65.295, 95.553, 141.7", \
          "12.755, 15.645, 18.197, 22.005, 27.754, 36.353, 49.367, 69.134, 99.438, 145.62", \
          "14.907, 18.013, 20.704, 24.661, 30.556, 39.283, 52.402, 72.25, 102.61, 148.84", \
          "17.628, 21.045, 23.948, 28.143, 34.281, 43.233, 56.543, 76.543, 107.02, 153.33", \
          "21.052, 24.88, 28.084, 32.636, 39.162, 48.489, 62.134, 82.408, 113.1, 159.56", \
          "25.419, 29.751, 33.354, 38.407, 45.514, 55.441, 69.653, 90.416, 121.5, 168.26", \
          "30.986, 35.878, 39.955, 45.648, 53.551, 64.364, 79.471, 101.05, 132.83, 180.13", \
          "38.331, 43.802, 48.405, 54.853, 63.772, 75.813, 92.263, 115.17, 148.13, 196.39" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "5.275, 7.6435, 9.8258, 13.171, 18.328, 26.151, 38.092, 56.311, 84.31, 127.03", \
          "6.0472, 8.4177, 10.601, 13.947, 19.105, 26.929, 38.869, 57.089, 85.087, 127.81", \
          "7.1551, 9.5321, 11.718, 15.067, 20.227, 28.053, 39.995, 58.215, 86.214, 128.93", \
          "9.3315, 11.734, 13.933, 17.292, 22.461, 30.293, 42.24, 60.464, 88.465, 131.19", \
          "11.099, 13.535, 15.75, 19.124, 24.304, 32.145, 44.098, 62.327, 90.331, 133.05", \
          "13.53, 16.032, 18.279, 21.682, 26.885, 34.744, 46.71, 64.947, 92.958, 135.68", \
          "16.843, 19.474, 21.784, 25.242, 30.492, 38.385, 50.376, 68.632, 96.655, 139.39", \
          "21.336, 24.218, 26.652, 30.221, 35.561, 43.523, 55.566, 73.858, 101.91, 144.66", \
          "27.216, 30.575, 33.248, 37.03, 42.548, 50.647, 62.79, 81.153, 109.25, 152.04", \
          "34.775, 39.041, 42.174, 46.372, 52.239, 60.607, 72.95, 91.455, 119.65, 162.5" \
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
          "0.2912, 0.29138, 0.29155, 0.29182, 0.29225, 0.2929, 0.2939, 0.29545, 0.29783, 0.30147", \
          "0.28703, 0.28704, 0.28709, 0.28722, 0.2875, 0.28802, 0.2889, 0.29035, 0.29266, 0.29624", \
          "0.28878, 0.28832, 0.28803, 0.28778, 0.28764, 0.28775, 0.28828, 0.28943, 0.2915, 0.29491", \
          "0.30066, 0.29889, 0.29765, 0.29622, 0.29477, 0.29354, 0.29281, 0.29287, 0.29407, 0.29682", \
          "0.31463, 0.31168, 0.30951, 0.30692, 0.3041, 0.30141, 0.29924, 0.29802, 0.29815, 0.30007", \
          "0.33796, 0.33337, 0.32989, 0.32559, 0.32065, 0.3156, 0.31103, 0.30755, 0.30574, 0.30612", \
          "0.37529, 0.36864, 0.36344, 0.35678, 0.34882, 0.34022, 0.3318, 0.32455, 0.31933, 0.3169", \
          "0.43363, 0.42457, 0.41727, 0.40764, 0.39564, 0.38201, 0.3678, 0.35449, 0.34349, 0.33606", \
          "0.52104, 0.50944, 0.49984, 0.48681, 0.46994, 0.44985, 0.42765, 0.40537, 0.38521, 0.3694", \
          "0.651, 0.6369, 0.62494, 0.60829, 0.58598, 0.55817, 0.52571, 0.49096, 0.45705, 0.42769" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "-0.032448, -0.032198, -0.031951, -0.031558, -0.030937, -0.029977, -0.028499, -0.026232, -0.02274, -0.017406", \
          "-0.033944, -0.034037, -0.033995, -0.033809, -0.033379, -0.032582, -0.031232, -0.029061, -0.025639, -0.020353", \
          "-0.033071, -0.033975, -0.034449, -0.034813, -0.034918, -0.034592, -0.033629, -0.031758, -0.028556, -0.023426", \
          "-0.024468, -0.027274, -0.029077, -0.03096, -0.032662, -0.033841, -0.034191, -0.033381, -0.030992, -0.026451", \
          "-0.01311, -0.017412, -0.020347, -0.023617, -0.026883, -0.029643, -0.031457, -0.031892, -0.030495, -0.026694", \
          "0.0066705, 0.00055393, -0.0038464, -0.0090149, -0.014563, -0.019777, -0.024002, -0.026593, -0.026982, -0.024556", \
          "0.038973, 0.030836, 0.024697, 0.017138, 0.0085155, -0.00025422, -0.0082218, -0.014374, -0.01787, -0.017933", \
          "0.089787, 0.079563, 0.071519, 0.061178, 0.048714, 0.035142, 0.021703, 0.0099458, 0.0012347, -0.0032291", \
          "0.1659, 0.15371, 0.14377, 0.1305, 0.11371, 0.094265, 0.073543, 0.05367, 0.036807, 0.025007", \
          "0.27877, 0.26482, 0.2531, 0.23695, 0.2156, 0.1895, 0.15976, 0.12887, 0.099942, 0.076401" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "4.562, 5.7856, 6.8973, 8.5862, 11.171, 15.074, 21.013, 30.061, 43.954, 65.142", \
          "6.0856, 7.5097, 8.7515, 10.581, 13.307, 17.335, 23.379, 32.51, 46.464, 67.696", \
          "7.557, 9.2892, 10.751, 12.84, 15.847, 20.152, 26.447, 35.787, 49.906, 71.26", \
          "9.5178, 11.738, 13.578, 16.151, 19.74, 24.684, 31.625, 41.562, 56.192, 77.949", \
          "10.763, 13.286, 15.369, 18.267, 22.278, 27.728, 35.233, 45.742, 60.903, 83.11", \
          "12.287, 15.147, 17.499, 20.764, 25.268, 31.344, 39.6, 50.933, 66.918, 89.867", \
          "14.229, 17.471, 20.118, 23.781, 28.828, 35.626, 44.807, 57.24, 74.422, 98.535", \
          "16.82, 20.511, 23.489, 27.586, 33.217, 40.803, 51.05, 64.854, 83.661, 109.5", \
          "20.316, 24.556, 27.918, 32.49, 38.733, 47.136, 58.517, 73.874, 94.69, 122.86", \
          "25.185, 30.137, 33.972, 39.099, 46.009, 55.258, 67.806, 84.826, 107.96, 139.09" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "4.3449, 5.5099, 6.569, 8.1785, 10.642, 14.361, 20.021, 28.641, 41.877, 62.063", \
          "5.555, 6.9081, 8.09, 9.8325, 12.429, 16.267, 22.027, 30.726, 44.02, 64.248", \
          "6.5972, 8.2493, 9.6442, 11.636, 14.503, 18.604, 24.601, 33.497, 46.947, 67.289", \
          "7.6838, 9.8268, 11.6, 14.073, 17.512, 22.235, 28.853, 38.317, 52.248, 72.968", \
          "8.1822, 10.636, 12.659, 15.464, 19.329, 24.555, 31.724, 41.74, 56.176, 77.319", \
          "8.6325, 11.437, 13.741, 16.927, 21.298, 27.158, 35.073, 45.894, 61.122, 82.969", \
          "9.0393, 12.241, 14.856, 18.463, 23.403, 30.007, 38.858, 50.769, 67.163, 90.124", \
          "9.4208, 13.091, 16.057, 20.127, 25.688, 33.12, 43.07, 56.364, 74.364, 99", \
          "9.7963, 14.035, 17.409, 21.991, 28.212, 36.516, 47.656, 62.546, 82.565, 109.5", \
          "10.204, 15.178, 19.053, 24.233, 31.182, 40.404, 52.789, 69.419, 91.809, 121.71" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "5.27, 7.8336, 10.193, 13.81, 19.383, 27.836, 40.737, 60.421, 90.67, 136.82", \
          "6.5113, 9.115, 11.494, 15.127, 20.713, 29.177, 42.085, 61.775, 92.027, 138.18", \
          "8.1297, 10.84, 13.274, 16.956, 22.583, 31.078, 44.01, 63.717, 93.981, 140.14", \
          "10.916, 13.925, 16.525, 20.367, 26.136, 34.744, 47.763, 67.533, 97.842, 144.04", \
          "12.925, 16.207, 18.975, 22.987, 28.916, 37.659, 50.785, 70.635, 101, 147.24", \
          "15.458, 19.118, 22.136, 26.419, 32.614, 41.593, 54.913, 74.912, 105.39, 151.7", \
          "18.658, 22.798, 26.162, 30.845, 37.461, 46.835, 60.494, 80.766, 111.45, 157.91", \
          "22.783, 27.486, 31.294, 36.532, 43.775, 53.778, 68.015, 88.772, 119.84, 166.58", \
          "28.121, 33.422, 37.747, 43.677, 51.774, 62.706, 77.859, 99.432, 131.17, 178.43", \
          "35.276, 41.172, 46.053, 52.791, 61.969, 74.188, 90.719, 113.62, 146.52, 194.71" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "5.371, 7.7522, 9.9449, 13.305, 18.485, 26.34, 38.33, 56.624, 84.737, 127.63", \
          "6.4847, 8.8931, 11.099, 14.472, 19.661, 27.525, 39.52, 57.818, 85.934, 128.83", \
          "7.9662, 10.448, 12.693, 16.101, 21.321, 29.209, 41.222, 59.534, 87.658, 130.56", \
          "10.59, 13.279, 15.644, 19.169, 24.495, 32.469, 44.55, 62.91, 91.07, 134", \
          "12.533, 15.417, 17.902, 21.554, 26.999, 35.075, 47.238, 65.661, 93.867, 136.82", \
          "15.037, 18.192, 20.86, 24.711, 30.356, 38.612, 50.925, 69.464, 97.756, 140.77", \
          "18.267, 21.774, 24.696, 28.844, 34.805, 43.361, 55.935, 74.686, 103.14, 146.27", \
          "22.51, 26.436, 29.688, 34.25, 40.683, 49.718, 62.736, 81.863, 110.61, 153.97", \
          "28.086, 32.463, 36.103, 41.185, 48.262, 58.003, 71.724, 91.484, 120.76, 164.53", \
          "35.643, 40.477, 44.538, 50.229, 58.123, 68.843, 83.62, 104.4, 134.59, 179.08" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.23609, 0.23669, 0.23725, 0.23812, 0.23949, 0.24159, 0.2448, 0.24973, 0.25733, 0.26892", \
          "0.23178, 0.23206, 0.2324, 0.23302, 0.23411, 0.23594, 0.23892, 0.24365, 0.25109, 0.26258", \
          "0.23156, 0.23114, 0.23097, 0.23095, 0.23134, 0.23244, 0.23474, 0.23889, 0.24586, 0.25699", \
          "0.24128, 0.23935, 0.23797, 0.2364, 0.23491, 0.23396, 0.23419, 0.23644, 0.24178, 0.25164", \
          "0.25432, 0.25126, 0.24895, 0.24611, 0.24298, 0.24011, 0.23826, 0.23846, 0.24196, 0.25028", \
          "0.27638, 0.27204, 0.2686, 0.26417, 0.25888, 0.25331, 0.24835, 0.2453, 0.2457, 0.25135", \
          "0.3113, 0.30559, 0.30091, 0.29465, 0.28674, 0.27768, 0.26843, 0.26055, 0.25602, 0.25715", \
          "0.36472, 0.35766, 0.35172, 0.34351, 0.33266, 0.31946, 0.30468, 0.29008, 0.27815, 0.27199", \
          "0.44306, 0.43478, 0.42765, 0.41755, 0.40373, 0.38605, 0.36486, 0.3418, 0.31969, 0.30267", \
          "0.55747, 0.54814, 0.53995, 0.52814, 0.51148, 0.48929, 0.46118, 0.42822, 0.39309, 0.36082" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.614, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "-0.035274, -0.034961, -0.034668, -0.034212, -0.033502, -0.032415, -0.030745, -0.028189, -0.024252, -0.01824", \
          "-0.039758, -0.039617, -0.039442, -0.03912, -0.038551, -0.037596, -0.036043, -0.03358, -0.029716, -0.023756", \
          "-0.0392, -0.039515, -0.039664, -0.03972, -0.039557, -0.038998, -0.037799, -0.03563, -0.031996, -0.026206", \
          "-0.030246, -0.03183, -0.03292, -0.034119, -0.035244, -0.035993, -0.03602, -0.034909, -0.032128, -0.026981", \
          "-0.01888, -0.021626, -0.023616, -0.025951, -0.028416, -0.030593, -0.032019, -0.032163, -0.030427, -0.026089", \
          "0.00064212, -0.0036993, -0.0069711, -0.010984, -0.015511, -0.019985, -0.023765, -0.026107, -0.026268, -0.02344", \
          "0.032476, 0.02612, 0.021163, 0.014858, 0.0073781, -0.00056541, -0.0080975, -0.014129, -0.017616, -0.017532", \
          "0.082837, 0.07413, 0.067126, 0.057916, 0.046496, 0.033641, 0.02045, 0.0085024, -0.0006279, -0.0054218", \
          "0.15889, 0.14771, 0.13846, 0.12593, 0.10975, 0.090587, 0.0696, 0.048894, 0.030829, 0.017845", \
          "0.27255, 0.25892, 0.24737, 0.23131, 0.20982, 0.18312, 0.15211, 0.11923, 0.087735, 0.061532" \
          );
        }
      }
    }
  }

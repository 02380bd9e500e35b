  cell (NAND2xp5_ASAP7_75t_SL) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 19034;
    leakage_power () {
      when : "!A & !B";
      value : 5557.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 13348;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 13558;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 43672;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45718;
      rise_capacitance : 0.46538;
      fall_capacitance : 0.44898;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.047295, -0.047287, -0.047276, -0.047274, -0.047251, -0.047144, -0.04684, -0.046481");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.051834, 0.050428, 0.049901, 0.04969, 0.049798, 0.050312, 0.051463, 0.052641");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46077;
      rise_capacitance : 0.45577;
      fall_capacitance : 0.46577;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.064499, -0.064387, -0.064261, -0.064107, -0.063908, -0.063695, -0.063491, -0.063343");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.079063, 0.078894, 0.078684, 0.078323, 0.077606, 0.076194, 0.073449, 0.07112");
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
        cell_rise (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "6.3257, 7.8611, 11.426, 14.751, 19.754, 27.479, 39.256, 57.344, 85.134", \
          "7.6507, 9.287, 12.991, 16.388, 21.457, 29.237, 41.057, 59.177, 86.99", \
          "9.3107, 11.143, 15.145, 18.714, 23.947, 31.875, 43.816, 62.03, 89.912", \
          "11.787, 13.978, 18.597, 22.567, 28.221, 36.564, 48.873, 67.391, 95.509", \
          "15.529, 18.231, 23.825, 28.519, 35.028, 44.325, 57.589, 76.985, 105.84", \
          "18.195, 21.196, 27.378, 32.54, 39.652, 49.691, 63.782, 84.017, 113.64", \
          "21.751, 25.085, 31.908, 37.589, 45.396, 56.352, 71.55, 93.006, 123.84", \
          "26.54, 30.253, 37.76, 43.984, 52.535, 64.526, 81.072, 104.15, 136.75", \
          "33.193, 37.363, 45.632, 52.426, 61.75, 74.848, 92.93, 118.02, 153.01", \
          "38.229, 42.717, 51.484, 58.626, 68.407, 82.158, 101.18, 127.59, 164.25", \
          "44.348, 49.206, 58.526, 66.033, 76.276, 90.677, 110.65, 138.42, 176.94" \
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "5.1358, 6.4909, 9.6469, 12.594, 17.03, 23.882, 34.326, 50.369, 75.017", \
          "5.6424, 7.0612, 10.305, 13.298, 17.776, 24.663, 35.136, 51.2, 75.862", \
          "6.1814, 7.7357, 11.177, 14.279, 18.859, 25.834, 36.377, 52.494, 77.195", \
          "6.6532, 8.501, 12.412, 15.796, 20.652, 27.883, 38.639, 54.925, 79.751", \
          "6.499, 8.8519, 13.668, 17.661, 23.175, 31.071, 42.433, 59.229, 84.457", \
          "5.9066, 8.5887, 14.034, 18.49, 24.543, 33.032, 44.979, 62.306, 87.977", \
          "4.7559, 7.8187, 14.007, 19.033, 25.786, 35.094, 47.911, 66.081, 92.498", \
          "2.8557, 6.3516, 13.379, 19.059, 26.65, 37, 51.004, 70.419, 98.016", \
          "-0.10167, 3.9065, 11.889, 18.308, 26.858, 38.46, 53.993, 75.142, 104.52", \
          "-2.4611, 1.8956, 10.502, 17.387, 26.542, 38.949, 55.511, 77.903, 108.65", \
          "-5.4024, -0.64843, 8.6453, 16.027, 25.815, 39.068, 56.738, 80.527, 112.89" \
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "9.1389, 12.517, 20.439, 27.866, 39.075, 56.41, 82.862, 123.51, 185.98", \
          "10.416, 13.8, 21.727, 29.157, 40.367, 57.704, 84.156, 124.8, 187.27", \
          "12.44, 15.842, 23.788, 31.226, 42.443, 59.784, 86.24, 126.89, 189.36", \
          "16.376, 19.841, 27.856, 35.324, 46.564, 63.924, 90.394, 131.05, 193.53", \
          "23.882, 27.545, 35.792, 43.366, 54.694, 72.124, 98.645, 139.34, 201.84", \
          "29.797, 33.66, 42.162, 49.861, 61.295, 78.812, 105.4, 146.14, 208.68", \
          "37.907, 42.078, 51.002, 58.918, 70.546, 88.223, 114.93, 155.77, 218.37", \
          "48.855, 53.458, 63.029, 71.305, 83.265, 101.23, 128.17, 169.18, 231.91", \
          "63.868, 69.038, 79.547, 88.39, 100.91, 119.38, 146.74, 188.08, 251.04", \
          "75.068, 80.622, 91.822, 101.11, 114.09, 133.01, 160.75, 202.39, 265.59", \
          "88.522, 94.489, 106.48, 116.32, 129.89, 149.39, 177.65, 219.72, 283.24" \
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "6.4949, 9.3937, 16.192, 22.567, 32.187, 47.065, 69.768, 104.66, 158.27", \
          "7.4514, 10.35, 17.148, 23.523, 33.143, 48.022, 70.725, 105.61, 159.23", \
          "8.9942, 11.893, 18.691, 25.066, 34.686, 49.565, 72.268, 107.16, 160.77", \
          "12.08, 14.979, 21.777, 28.151, 37.771, 52.65, 75.353, 110.24, 163.86", \
          "18.251, 21.15, 27.948, 34.322, 43.942, 58.821, 81.524, 116.41, 170.03", \
          "23.342, 26.241, 33.039, 39.414, 49.033, 63.912, 86.615, 121.5, 175.12", \
          "30.593, 33.492, 40.29, 46.665, 56.284, 71.163, 93.866, 128.75, 182.37", \
          "40.775, 43.674, 50.472, 56.847, 66.467, 81.346, 104.05, 138.94, 192.55", \
          "55.277, 58.176, 64.974, 71.349, 80.969, 95.847, 118.55, 153.44, 207.05", \
          "66.385, 69.284, 76.082, 82.457, 92.077, 106.96, 129.66, 164.55, 218.16", \
          "79.961, 82.86, 89.658, 96.033, 105.65, 120.53, 143.23, 178.12, 231.74" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.2214, 0.22128, 0.22128, 0.22142, 0.2217, 0.22221, 0.22307, 0.22443, 0.22655", \
          "0.2268, 0.22577, 0.22456, 0.22408, 0.22384, 0.22391, 0.22443, 0.22554, 0.2275", \
          "0.24024, 0.23739, 0.23343, 0.2314, 0.2297, 0.22849, 0.22797, 0.22829, 0.22967", \
          "0.27512, 0.26911, 0.2595, 0.25375, 0.24815, 0.24315, 0.23932, 0.23694, 0.23625", \
          "0.35588, 0.34598, 0.32794, 0.31552, 0.30189, 0.28792, 0.27516, 0.2647, 0.2573", \
          "0.4262, 0.41443, 0.3918, 0.37522, 0.35598, 0.33492, 0.31429, 0.29592, 0.28137", \
          "0.5284, 0.51497, 0.48791, 0.46698, 0.44138, 0.41158, 0.38027, 0.3502, 0.32422", \
          "0.67364, 0.65883, 0.62784, 0.60275, 0.57062, 0.53107, 0.48667, 0.44082, 0.39796", \
          "0.88191, 0.86597, 0.83162, 0.80278, 0.76438, 0.71467, 0.65536, 0.58969, 0.52345", \
          "1.0419, 1.0255, 0.98945, 0.95867, 0.9169, 0.86144, 0.79308, 0.71442, 0.6316", \
          "1.2378, 1.2209, 1.1834, 1.1509, 1.1061, 1.0451, 0.96781, 0.87554, 0.77429" \
          );
        }
        fall_power (power_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "-0.023898, -0.023951, -0.023946, -0.023882, -0.023748, -0.023507, -0.023112, -0.022484, -0.021503", \
          "-0.021009, -0.02157, -0.022181, -0.022407, -0.022516, -0.02247, -0.022221, -0.021698, -0.02079", \
          "-0.01257, -0.014406, -0.01671, -0.017792, -0.018651, -0.019229, -0.019459, -0.019288, -0.01863", \
          "0.013114, 0.0082926, 0.0014807, -0.0021462, -0.0053961, -0.0080838, -0.010013, -0.011139, -0.011424", \
          "0.08188, 0.071889, 0.055807, 0.046072, 0.036434, 0.027531, 0.020164, 0.014608, 0.010942", \
          "0.14665, 0.13351, 0.11095, 0.096345, 0.081096, 0.066204, 0.053151, 0.042645, 0.034999", \
          "0.24459, 0.22821, 0.19831, 0.17765, 0.15484, 0.13121, 0.10922, 0.090407, 0.075728", \
          "0.38769, 0.36826, 0.33082, 0.30334, 0.27132, 0.23608, 0.20117, 0.16939, 0.14299", \
          "0.59662, 0.57446, 0.52976, 0.49514, 0.45269, 0.40312, 0.3507, 0.29973, 0.25458", \
          "0.75865, 0.7351, 0.6865, 0.6478, 0.59906, 0.54022, 0.47561, 0.41027, 0.35006", \
          "0.95793, 0.93315, 0.88097, 0.8384, 0.78343, 0.71497, 0.63702, 0.55498, 0.4763" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "5.6381, 7.1936, 10.792, 14.141, 19.177, 26.948, 38.791, 56.977, 84.917", \
          "6.8322, 8.5176, 12.29, 15.728, 20.841, 28.677, 40.57, 58.794, 86.759", \
          "8.2478, 10.178, 14.315, 17.956, 23.26, 31.264, 43.292, 61.618, 89.659", \
          "10.207, 12.58, 17.46, 21.573, 27.361, 35.831, 48.263, 66.919, 95.21", \
          "11.441, 14.11, 19.532, 24.024, 30.235, 39.146, 51.993, 71.007, 99.586", \
          "12.914, 15.922, 21.989, 26.958, 33.734, 43.279, 56.763, 76.363, 105.44", \
          "14.738, 18.129, 24.927, 30.459, 37.94, 48.331, 62.732, 83.243, 113.14", \
          "17.105, 20.94, 28.555, 34.724, 43.032, 54.48, 70.124, 91.97, 123.16", \
          "20.238, 24.593, 33.118, 39.974, 49.187, 61.849, 79.024, 102.67, 135.75", \
          "24.542, 29.55, 39.134, 46.741, 56.925, 70.914, 89.864, 115.76, 151.47", \
          "27.783, 33.257, 43.557, 51.64, 62.417, 77.208, 97.263, 124.65, 162.21", \
          "31.712, 37.735, 48.847, 57.446, 68.838, 84.444, 105.63, 134.59, 174.2" \
          );
        }
        cell_fall (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "5.0569, 6.4411, 9.6384, 12.611, 17.077, 23.966, 34.462, 50.578, 75.336", \
          "5.9991, 7.5181, 10.898, 13.965, 18.515, 25.475, 36.026, 52.183, 76.969", \
          "6.9646, 8.7396, 12.505, 15.789, 20.545, 27.687, 38.385, 54.655, 79.524", \
          "7.9437, 10.18, 14.735, 18.524, 23.802, 31.449, 42.588, 59.217, 84.36", \
          "8.3264, 10.871, 15.999, 20.195, 25.927, 34.053, 45.642, 62.663, 88.121", \
          "8.5732, 11.469, 17.276, 21.982, 28.324, 37.134, 49.415, 67.076, 93.075", \
          "8.6417, 11.93, 18.505, 23.812, 30.911, 40.635, 53.912, 72.562, 99.455", \
          "8.4858, 12.221, 19.651, 25.635, 33.621, 44.486, 59.107, 79.209, 107.51", \
          "8.0537, 12.31, 20.682, 27.394, 36.35, 48.52, 64.797, 86.845, 117.21", \
          "7.2644, 12.165, 21.625, 29.13, 39.123, 52.72, 70.912, 95.404, 128.61", \
          "6.5981, 11.956, 22.146, 30.152, 40.776, 55.236, 74.619, 100.72, 135.93", \
          "5.7475, 11.641, 22.657, 31.203, 42.483, 57.818, 78.417, 106.21, 143.66" \
          );
        }
        rise_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "6.9283, 10.309, 18.233, 25.662, 36.873, 54.213, 80.671, 121.33, 183.81", \
          "8.182, 11.574, 19.508, 26.941, 38.155, 55.496, 81.955, 122.61, 185.1", \
          "10.148, 13.576, 21.542, 28.987, 40.211, 57.559, 84.022, 124.68, 187.17", \
          "13.91, 17.453, 25.533, 33.024, 44.282, 61.656, 88.138, 128.81, 191.31", \
          "16.897, 20.564, 28.775, 36.32, 47.622, 65.029, 91.535, 132.23, 194.73", \
          "20.952, 24.814, 33.247, 40.892, 52.274, 69.744, 96.295, 137.02, 199.55", \
          "26.444, 30.593, 39.386, 47.203, 58.73, 76.316, 102.95, 143.74, 206.31", \
          "33.957, 38.5, 47.848, 55.953, 67.734, 85.533, 112.33, 153.24, 215.9", \
          "44.126, 49.161, 59.292, 67.846, 80.048, 98.217, 125.31, 166.44, 229.26", \
          "58.173, 63.778, 74.943, 84.159, 97.03, 115.82, 143.44, 184.99, 248.11", \
          "68.732, 74.687, 86.558, 96.27, 109.67, 128.99, 157.07, 199, 262.41", \
          "81.494, 87.801, 100.43, 110.72, 124.77, 144.76, 173.46, 215.91, 279.73" \
          );
        }
        fall_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "6.5212, 9.4547, 16.333, 22.782, 32.514, 47.566, 70.533, 105.83, 160.06", \
          "7.6708, 10.61, 17.493, 23.945, 33.678, 48.731, 71.699, 106.99, 161.23", \
          "9.4934, 12.452, 19.353, 25.811, 35.55, 50.606, 73.577, 108.87, 163.11", \
          "13.033, 16.061, 23.028, 29.511, 39.27, 54.341, 77.322, 112.62, 166.87", \
          "15.879, 18.987, 26.035, 32.551, 42.335, 57.425, 80.419, 115.73, 169.98", \
          "19.77, 23.018, 30.212, 36.79, 46.622, 61.749, 84.77, 120.1, 174.36", \
          "25.06, 28.538, 35.989, 42.68, 52.604, 67.802, 90.874, 126.24, 180.53", \
          "32.285, 36.125, 44.014, 50.909, 61.001, 76.333, 99.505, 134.94, 189.28", \
          "41.986, 46.35, 54.935, 62.177, 72.569, 88.148, 111.51, 147.08, 201.52", \
          "55.203, 60.279, 69.916, 77.729, 88.642, 104.67, 128.37, 164.21, 218.83", \
          "65.011, 70.581, 81.022, 89.307, 100.67, 117.09, 141.12, 177.21, 232.01", \
          "76.745, 82.859, 94.247, 103.12, 115.07, 132.04, 156.52, 192.95, 248.01" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.18783, 0.18792, 0.18838, 0.18894, 0.18986, 0.19135, 0.19369, 0.19733, 0.20296", \
          "0.18729, 0.18653, 0.18588, 0.18588, 0.18631, 0.1874, 0.18943, 0.19285, 0.19831", \
          "0.19567, 0.19324, 0.19005, 0.18862, 0.18771, 0.18761, 0.18868, 0.19137, 0.19631", \
          "0.22481, 0.21946, 0.21107, 0.2062, 0.2017, 0.19811, 0.19612, 0.19632, 0.19935", \
          "0.2538, 0.24668, 0.23462, 0.227, 0.21932, 0.21235, 0.20715, 0.20454, 0.20532", \
          "0.29767, 0.28873, 0.27257, 0.26156, 0.24965, 0.23778, 0.22757, 0.22031, 0.21716", \
          "0.36227, 0.35162, 0.33122, 0.31637, 0.29928, 0.28089, 0.26342, 0.24887, 0.23912", \
          "0.45667, 0.44449, 0.42, 0.40114, 0.37819, 0.35174, 0.32442, 0.29909, 0.2788", \
          "0.5912, 0.57774, 0.54963, 0.52693, 0.49797, 0.46252, 0.42313, 0.38325, 0.3474", \
          "0.78438, 0.76989, 0.73868, 0.71252, 0.67777, 0.63296, 0.57984, 0.52167, 0.46427", \
          "0.9329, 0.91791, 0.88518, 0.85724, 0.81939, 0.76927, 0.7078, 0.63766, 0.56497", \
          "1.1147, 1.0993, 1.0653, 1.0357, 0.99505, 0.9399, 0.87015, 0.78747, 0.69778" \
          );
        }
        fall_power (power_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "-0.025489, -0.025566, -0.025445, -0.025229, -0.024851, -0.024223, -0.023234, -0.021691, -0.019304", \
          "-0.023416, -0.024386, -0.025158, -0.025305, -0.025207, -0.02479, -0.023951, -0.022513, -0.020197", \
          "-0.014961, -0.017904, -0.020978, -0.022166, -0.02292, -0.023173, -0.022826, -0.021737, -0.019664", \
          "0.0118, 0.0049449, -0.0037298, -0.0078795, -0.011284, -0.013772, -0.015159, -0.015355, -0.014196", \
          "0.038945, 0.029422, 0.016189, 0.009264, 0.0031519, -0.0017936, -0.0051984, -0.0069556, -0.0069407", \
          "0.080868, 0.068418, 0.049486, 0.038671, 0.028458, 0.019527, 0.012657, 0.008098, 0.0059897", \
          "0.1437, 0.12829, 0.10281, 0.086973, 0.07099, 0.055982, 0.043444, 0.034038, 0.028095", \
          "0.23672, 0.21851, 0.18606, 0.16422, 0.14069, 0.11697, 0.09562, 0.078132, 0.065432", \
          "0.37045, 0.34979, 0.31057, 0.28225, 0.24978, 0.21474, 0.1808, 0.15078, 0.12686", \
          "0.56354, 0.54082, 0.49538, 0.46053, 0.41824, 0.36949, 0.31872, 0.27031, 0.22853", \
          "0.71239, 0.68867, 0.63999, 0.60152, 0.55343, 0.49595, 0.43361, 0.37151, 0.31545", \
          "0.8949, 0.8703, 0.81871, 0.77686, 0.72311, 0.65669, 0.58177, 0.50387, 0.43033" \
          );
        }
      }
    }
  }

  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 91.638;
    leakage_power () {
      when : "!A & !B";
      value : 124.33;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 109.56;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 103.96;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 28.705;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34661;
      rise_capacitance : 0.35194;
      fall_capacitance : 0.34128;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "B";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.06494, -0.068268, -0.069253, -0.070093, -0.07082, -0.071486, -0.072093");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.07014, 0.07035, 0.070605, 0.071033, 0.071546, 0.072125, 0.072737");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34596;
      rise_capacitance : 0.36309;
      fall_capacitance : 0.32884;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "A";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("3.168e-07, 2.5988e-06, 3.4717e-06, 5.1377e-06, 7.6886e-06, 1.2437e-05, 2.2013e-05");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("2.4726e-06, 7.4033e-07, 6.4158e-07, -4.9294e-07, -1.9528e-07, 8.6711e-07, 1.7311e-06");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A + B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.6466, 6.2438, 7.6996, 9.894, 13.195, 18.257, 25.842, 37.378, 54.806, 81.237", \
          "5.5475, 7.2553, 8.7776, 11.039, 14.403, 19.518, 27.148, 38.716, 56.168, 82.616", \
          "6.3844, 8.2804, 9.9234, 12.313, 15.802, 21.032, 28.755, 40.398, 57.905, 84.393", \
          "7.4669, 9.7352, 11.638, 14.324, 18.124, 23.661, 31.655, 43.523, 61.205, 87.823", \
          "8.0718, 10.609, 12.711, 15.638, 19.71, 25.533, 33.798, 45.906, 63.785, 90.554", \
          "8.7084, 11.569, 13.916, 17.152, 21.589, 27.821, 36.498, 48.992, 67.203, 94.239", \
          "9.3887, 12.627, 15.264, 18.873, 23.77, 30.548, 39.813, 52.898, 71.647, 99.139", \
          "10.151, 13.834, 16.808, 20.852, 26.3, 33.765, 43.821, 57.76, 77.347, 105.59", \
          "11.042, 15.252, 18.612, 23.146, 29.216, 37.48, 48.51, 63.584, 84.377, 113.79", \
          "12.16, 17.027, 20.847, 25.945, 32.712, 41.874, 54.041, 70.53, 92.955, 124.1" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.0623, 6.6186, 8.0359, 10.171, 13.382, 18.305, 25.683, 36.902, 53.853, 79.559", \
          "6.6411, 8.3575, 9.8731, 12.11, 15.417, 20.425, 27.871, 39.144, 56.133, 81.867", \
          "8.068, 10.045, 11.737, 14.171, 17.681, 22.883, 30.498, 41.907, 59.001, 84.812", \
          "9.9798, 12.409, 14.441, 17.29, 21.272, 26.975, 35.064, 46.894, 64.333, 90.409", \
          "11.155, 13.873, 16.137, 19.289, 23.644, 29.781, 38.321, 50.585, 68.402, 94.787", \
          "12.539, 15.573, 18.096, 21.602, 26.418, 33.129, 42.312, 55.239, 73.675, 100.59", \
          "14.233, 17.605, 20.406, 24.299, 29.642, 37.055, 47.085, 60.961, 80.351, 108.14", \
          "16.418, 20.155, 23.248, 27.548, 33.462, 41.673, 52.744, 67.886, 88.664, 117.83", \
          "19.295, 23.435, 26.834, 31.548, 38.04, 47.09, 59.322, 76, 98.617, 129.77", \
          "23.239, 27.854, 31.59, 36.737, 43.814, 53.71, 67.165, 85.58, 110.47, 144.33" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "6.6771, 10.243, 13.507, 18.44, 25.875, 37.292, 54.418, 80.472, 119.85, 179.57", \
          "7.5641, 11.132, 14.396, 19.33, 26.766, 38.183, 55.309, 81.363, 120.74, 180.46", \
          "8.7222, 12.295, 15.562, 20.498, 27.936, 39.354, 56.481, 82.536, 121.91, 181.63", \
          "11.008, 14.603, 17.88, 22.823, 30.267, 41.69, 58.82, 84.878, 124.25, 183.97", \
          "12.874, 16.498, 19.788, 24.742, 32.195, 43.624, 60.759, 86.819, 126.2, 185.92", \
          "15.456, 19.139, 22.455, 27.431, 34.9, 46.342, 63.485, 89.552, 128.93, 188.66", \
          "19.003, 22.802, 26.17, 31.188, 38.691, 50.158, 67.319, 93.398, 132.79, 192.52", \
          "23.863, 27.897, 31.368, 36.473, 44.042, 55.56, 72.757, 98.861, 138.27, 198.01", \
          "30.306, 34.806, 38.483, 43.759, 51.461, 63.08, 80.348, 106.5, 145.94, 205.71", \
          "38.714, 44.152, 48.245, 53.865, 61.836, 73.657, 91.068, 117.32, 156.83, 216.65" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "6.7921, 10.005, 12.947, 17.392, 24.092, 34.379, 49.809, 73.285, 108.76, 162.57", \
          "7.9826, 11.206, 14.152, 18.601, 25.304, 35.594, 51.026, 74.503, 109.98, 163.79", \
          "9.4965, 12.749, 15.709, 20.17, 26.884, 37.181, 52.62, 76.1, 111.58, 165.39", \
          "12.366, 15.722, 18.734, 23.241, 29.993, 40.321, 55.781, 79.278, 114.77, 168.59", \
          "14.609, 18.085, 21.159, 25.724, 32.524, 42.891, 58.381, 81.899, 117.41, 171.24", \
          "17.592, 21.274, 24.46, 29.13, 36.021, 46.462, 62.008, 85.567, 121.1, 174.95", \
          "21.51, 25.529, 28.907, 33.762, 40.818, 51.398, 67.05, 90.689, 126.28, 180.17", \
          "26.641, 31.183, 34.877, 40.052, 47.404, 58.239, 74.093, 97.886, 133.59, 187.56", \
          "33.21, 38.499, 42.677, 48.367, 56.217, 67.503, 83.724, 107.8, 143.72, 197.84", \
          "41.721, 48.007, 52.886, 59.365, 68.026, 80.082, 96.961, 121.57, 157.89, 212.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.288, 0.28823, 0.28846, 0.2888, 0.28934, 0.29018, 0.29144, 0.29338, 0.29631, 0.30076", \
          "0.28517, 0.28491, 0.28485, 0.28492, 0.2852, 0.28582, 0.28691, 0.28872, 0.29156, 0.29594", \
          "0.28783, 0.28648, 0.28573, 0.28508, 0.28468, 0.28468, 0.28528, 0.2867, 0.28926, 0.29344", \
          "0.30352, 0.29956, 0.29702, 0.29437, 0.29191, 0.28995, 0.28886, 0.28891, 0.29042, 0.29383", \
          "0.32176, 0.31573, 0.31166, 0.30716, 0.30267, 0.29864, 0.29565, 0.29409, 0.29432, 0.29677", \
          "0.35152, 0.34297, 0.33688, 0.32983, 0.32236, 0.31509, 0.30897, 0.3046, 0.30253, 0.30319", \
          "0.39778, 0.38639, 0.3779, 0.36762, 0.35609, 0.34409, 0.3331, 0.32409, 0.31799, 0.31542", \
          "0.46798, 0.45364, 0.44249, 0.4284, 0.41177, 0.39334, 0.37517, 0.35882, 0.34598, 0.33767", \
          "0.57054, 0.5534, 0.53958, 0.52145, 0.49901, 0.47267, 0.44489, 0.41787, 0.39444, 0.37657", \
          "0.72012, 0.70047, 0.68413, 0.662, 0.63341, 0.59801, 0.55825, 0.51669, 0.47755, 0.44436" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "-0.050183, -0.050049, -0.049911, -0.049692, -0.049347, -0.048806, -0.047983, -0.046721, -0.044808, -0.0419", \
          "-0.052103, -0.052477, -0.052637, -0.052711, -0.052634, -0.052322, -0.051678, -0.050552, -0.048736, -0.045898", \
          "-0.048866, -0.05039, -0.051269, -0.052093, -0.052733, -0.053061, -0.052937, -0.052215, -0.050696, -0.04807", \
          "-0.032737, -0.03699, -0.039741, -0.042663, -0.045455, -0.047841, -0.049485, -0.0502, -0.049778, -0.047955", \
          "-0.014349, -0.020767, -0.02513, -0.029984, -0.034904, -0.039463, -0.043089, -0.045495, -0.046411, -0.045595", \
          "0.015511, 0.0064458, -2.1495e-05, -0.0075447, -0.015589, -0.023542, -0.030443, -0.035783, -0.039113, -0.040171", \
          "0.061853, 0.049819, 0.040834, 0.029919, 0.017631, 0.0047302, -0.0072804, -0.017481, -0.025017, -0.029467", \
          "0.13214, 0.11702, 0.10525, 0.090356, 0.072721, 0.053089, 0.033566, 0.015685, 0.0010772, -0.0093746", \
          "0.23484, 0.21679, 0.20223, 0.1831, 0.15938, 0.13146, 0.10188, 0.072826, 0.047137, 0.026673", \
          "0.38465, 0.36397, 0.34676, 0.32344, 0.29329, 0.25589, 0.21376, 0.16948, 0.12733, 0.090834" \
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
          "4.3829, 6.0063, 7.4793, 9.6947, 13.023, 18.123, 25.764, 37.381, 54.933, 81.549", \
          "5.8589, 7.7103, 9.3165, 11.664, 15.113, 20.316, 28.038, 39.716, 57.312, 83.96", \
          "7.0938, 9.2887, 11.121, 13.714, 17.409, 22.841, 30.756, 42.589, 60.301, 87.033", \
          "8.6425, 11.403, 13.65, 16.741, 20.99, 27.001, 35.454, 47.758, 65.849, 92.871", \
          "9.5565, 12.672, 15.194, 18.64, 23.32, 29.824, 38.784, 51.568, 70.074, 97.431", \
          "10.613, 14.122, 16.953, 20.808, 26.014, 33.164, 42.84, 56.355, 75.537, 103.47", \
          "11.894, 15.837, 19.002, 23.306, 29.11, 37.044, 47.657, 62.213, 82.434, 111.31", \
          "13.536, 17.977, 21.505, 26.29, 32.741, 41.565, 53.323, 69.263, 90.989, 121.35", \
          "15.696, 20.724, 24.654, 29.943, 37.063, 46.822, 59.856, 77.466, 101.18, 133.69", \
          "18.655, 24.424, 28.825, 34.67, 42.485, 53.202, 67.581, 87.079, 113.25, 148.66" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.4729, 6.0472, 7.4761, 9.6249, 12.853, 17.797, 25.204, 36.465, 53.477, 79.274", \
          "5.8623, 7.6523, 9.2097, 11.488, 14.835, 19.883, 27.372, 38.695, 55.752, 81.582", \
          "7.0172, 9.1353, 10.91, 13.426, 17.011, 22.283, 29.962, 41.438, 58.61, 84.524", \
          "8.4233, 11.096, 13.275, 16.275, 20.399, 26.232, 34.435, 46.369, 63.911, 90.108", \
          "9.2178, 12.247, 14.701, 18.05, 22.595, 28.909, 37.602, 50.001, 67.946, 94.469", \
          "10.101, 13.535, 16.302, 20.061, 25.124, 32.068, 41.455, 54.562, 73.161, 100.24", \
          "11.131, 15.023, 18.137, 22.354, 28.014, 35.727, 46.025, 60.138, 79.74, 107.74", \
          "12.41, 16.838, 20.341, 25.061, 31.381, 39.976, 51.391, 66.842, 87.896, 117.32", \
          "14.052, 19.126, 23.071, 28.337, 35.355, 44.894, 57.563, 74.635, 97.607, 129.09", \
          "16.269, 22.17, 26.649, 32.536, 40.306, 50.835, 64.845, 83.756, 109.1, 143.37" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "6.6372, 10.204, 13.469, 18.401, 25.836, 37.252, 54.375, 80.425, 119.79, 179.5", \
          "7.8967, 11.491, 14.769, 19.712, 27.156, 38.578, 55.705, 81.759, 121.13, 180.84", \
          "9.4296, 13.098, 16.41, 21.385, 28.853, 40.295, 57.437, 83.501, 122.88, 182.6", \
          "12.183, 16.067, 19.494, 24.573, 32.131, 43.645, 60.84, 86.943, 126.35, 186.08", \
          "14.243, 18.338, 21.885, 27.081, 34.743, 46.344, 63.607, 89.76, 129.2, 188.96", \
          "16.916, 21.314, 25.049, 30.437, 38.278, 50.035, 67.422, 93.669, 133.18, 192.99", \
          "20.378, 25.183, 29.192, 34.877, 43.012, 55.038, 72.646, 99.068, 138.71, 198.61", \
          "24.934, 30.244, 34.624, 40.743, 49.335, 61.807, 79.803, 106.54, 146.42, 206.5", \
          "30.916, 36.792, 41.629, 48.322, 57.57, 70.73, 89.363, 116.65, 156.97, 217.38", \
          "39.01, 45.477, 50.835, 58.237, 68.364, 82.524, 102.16, 130.37, 171.46, 232.48" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.2271, 8.4349, 11.371, 15.807, 22.493, 32.76, 48.159, 71.587, 106.99, 160.69", \
          "6.4273, 9.6581, 12.604, 17.047, 23.74, 34.011, 49.413, 72.844, 108.25, 161.95", \
          "7.9099, 11.204, 14.177, 18.644, 25.355, 35.639, 51.052, 74.489, 109.9, 163.6", \
          "10.62, 14.111, 17.179, 21.727, 28.504, 38.839, 54.288, 77.751, 113.18, 166.9", \
          "12.677, 16.37, 19.542, 24.185, 31.041, 41.439, 56.935, 80.432, 115.89, 169.62", \
          "15.366, 19.365, 22.707, 27.513, 34.51, 45.025, 60.609, 84.171, 119.67, 173.43", \
          "18.868, 23.298, 26.903, 31.973, 39.212, 49.935, 65.682, 89.366, 124.95, 178.78", \
          "23.479, 28.476, 32.461, 37.94, 45.578, 56.662, 72.703, 96.617, 132.37, 186.32", \
          "29.516, 35.189, 39.674, 45.733, 53.98, 65.652, 82.2, 106.53, 142.59, 196.77", \
          "37.643, 44.061, 49.158, 55.988, 65.113, 77.7, 95.09, 120.14, 156.78, 211.38" \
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
          "0.23151, 0.23175, 0.23199, 0.23236, 0.23292, 0.23381, 0.23515, 0.2372, 0.2403, 0.24501", \
          "0.22654, 0.2263, 0.22625, 0.22634, 0.22666, 0.22733, 0.2285, 0.23041, 0.23342, 0.23807", \
          "0.23004, 0.22871, 0.22798, 0.22735, 0.22699, 0.22705, 0.22772, 0.22926, 0.23198, 0.23642", \
          "0.24686, 0.24294, 0.24043, 0.23781, 0.2354, 0.2335, 0.2325, 0.23266, 0.23435, 0.23803", \
          "0.26523, 0.25924, 0.2552, 0.25075, 0.24631, 0.24235, 0.23946, 0.23802, 0.23843, 0.24115", \
          "0.29448, 0.28598, 0.27993, 0.27294, 0.26554, 0.25835, 0.25235, 0.24812, 0.24623, 0.24717", \
          "0.33935, 0.32802, 0.31959, 0.30937, 0.29793, 0.28604, 0.27518, 0.26633, 0.26045, 0.25816", \
          "0.40695, 0.39269, 0.3816, 0.3676, 0.35108, 0.33279, 0.31479, 0.29864, 0.28603, 0.27804", \
          "0.50533, 0.48829, 0.47455, 0.45653, 0.43422, 0.40805, 0.38049, 0.35372, 0.33058, 0.31307", \
          "0.64856, 0.62901, 0.61276, 0.59075, 0.56233, 0.52715, 0.48765, 0.44641, 0.40762, 0.37487" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "-0.045388, -0.044942, -0.044529, -0.0439, -0.042945, -0.041473, -0.039257, -0.035878, -0.030766, -0.023008", \
          "-0.051008, -0.0508, -0.050548, -0.050099, -0.049329, -0.048032, -0.045967, -0.042712, -0.037694, -0.030005", \
          "-0.049738, -0.050139, -0.050312, -0.050348, -0.050089, -0.049295, -0.047674, -0.044789, -0.04006, -0.032585", \
          "-0.037941, -0.040042, -0.041456, -0.04297, -0.044337, -0.045214, -0.045135, -0.043583, -0.039922, -0.033261", \
          "-0.023273, -0.026938, -0.029547, -0.032538, -0.035605, -0.038314, -0.039999, -0.040032, -0.037683, -0.032046", \
          "0.0018505, -0.0039722, -0.0082912, -0.013476, -0.019172, -0.02484, -0.029502, -0.03232, -0.032353, -0.028625", \
          "0.04281, 0.034251, 0.027672, 0.019471, 0.0099869, -0.00017067, -0.0095987, -0.017098, -0.021315, -0.02106", \
          "0.10765, 0.095886, 0.086544, 0.074497, 0.059928, 0.043377, 0.02673, 0.011695, 0.00036975, -0.0055515", \
          "0.20567, 0.1905, 0.17811, 0.16163, 0.14089, 0.11608, 0.089431, 0.063201, 0.040596, 0.024298", \
          "0.35225, 0.33372, 0.31819, 0.29697, 0.26928, 0.23454, 0.19497, 0.15311, 0.11351, 0.080449" \
          );
        }
      }
    }
  }

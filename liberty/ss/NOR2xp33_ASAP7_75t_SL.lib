  cell (NOR2xp33_ASAP7_75t_SL) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 15135;
    leakage_power () {
      when : "!A & !B";
      value : 9051.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 21725;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 21267;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 8497.7;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.31476;
      rise_capacitance : 0.31271;
      fall_capacitance : 0.31682;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "B";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.036289, -0.038112, -0.038771, -0.039043, -0.038919, -0.03819, -0.036415, -0.034553");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.041252, 0.041269, 0.041299, 0.041371, 0.041547, 0.041872, 0.042528, 0.043229");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.31942;
      rise_capacitance : 0.32928;
      fall_capacitance : 0.30955;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "A";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.00078131, 0.00086679, 0.0010017, 0.001262, 0.0017492, 0.0025862, 0.0035136, 0.003728");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-8.9518e-06, 9.1768e-07, 1.4702e-05, 3.7634e-05, 6.8979e-05, 9.5008e-05, 5.9225e-05, 9.8405e-05");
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
        cell_rise (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.6646, 10.465, 13.046, 17.001, 23.115, 32.331, 46.575, 68.303, 101.69, 152.98", \
          "8.274, 11.145, 13.768, 17.765, 23.918, 33.166, 47.436, 69.183, 102.58, 153.89", \
          "9.0322, 12.058, 14.775, 18.868, 25.112, 34.438, 48.771, 70.564, 104, 155.33", \
          "10.02, 13.401, 16.35, 20.696, 27.19, 36.738, 51.258, 73.197, 106.74, 158.14", \
          "10.519, 14.191, 17.344, 21.922, 28.66, 38.437, 53.159, 75.26, 108.92, 160.42", \
          "10.942, 14.992, 18.42, 23.326, 30.428, 40.564, 55.618, 77.998, 111.88, 163.54", \
          "11.217, 15.729, 19.508, 24.852, 32.465, 43.136, 58.714, 81.557, 115.82, 167.77", \
          "11.264, 16.326, 20.533, 26.429, 34.72, 46.147, 62.517, 86.105, 121.02, 173.49", \
          "10.997, 16.692, 21.392, 27.937, 37.059, 49.468, 66.942, 91.65, 127.6, 180.96", \
          "10.312, 16.751, 22.018, 29.308, 39.404, 53.02, 71.95, 98.25, 135.8, 190.61", \
          "9.6701, 16.609, 22.245, 30.013, 40.731, 55.138, 75.065, 102.53, 141.32, 197.33", \
          "8.8116, 16.313, 22.355, 30.635, 42.012, 57.26, 78.276, 107.06, 147.34, 204.86" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.4407, 9.857, 12.077, 15.472, 20.715, 28.611, 40.812, 59.42, 88.006, 131.93", \
          "8.8552, 11.404, 13.702, 17.176, 22.492, 30.45, 42.699, 61.343, 89.955, 133.9", \
          "10.613, 13.434, 15.908, 19.571, 25.072, 33.193, 45.579, 64.327, 93.017, 137.02", \
          "13.129, 16.488, 19.344, 23.453, 29.433, 38.016, 50.818, 69.908, 98.863, 143.06", \
          "14.722, 18.46, 21.605, 26.074, 32.477, 41.499, 54.73, 74.196, 103.46, 147.89", \
          "16.606, 20.78, 24.272, 29.197, 36.166, 45.82, 59.71, 79.791, 109.58, 154.43", \
          "18.897, 23.555, 27.439, 32.899, 40.57, 51.067, 65.905, 86.939, 117.6, 163.18", \
          "21.815, 27.002, 31.315, 37.369, 45.858, 57.403, 73.519, 95.946, 127.99, 174.8", \
          "25.612, 31.377, 36.141, 42.82, 52.189, 64.924, 82.605, 106.89, 140.94, 189.7", \
          "30.767, 37.197, 42.451, 49.786, 60.071, 74.087, 93.562, 120.18, 156.97, 208.64", \
          "34.623, 41.5, 47.067, 54.8, 65.627, 80.402, 100.98, 129.11, 167.85, 221.71", \
          "39.282, 46.667, 52.572, 60.722, 72.097, 87.626, 109.32, 139.05, 179.92, 236.35" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "11.596, 17.934, 23.795, 32.798, 46.736, 67.771, 100.3, 149.94, 226.23, 343.46", \
          "12.616, 18.954, 24.816, 33.819, 47.757, 68.791, 101.32, 150.96, 227.25, 344.48", \
          "14.262, 20.601, 26.462, 35.465, 49.403, 70.438, 102.97, 152.61, 228.89, 346.12", \
          "17.555, 23.893, 29.755, 38.757, 52.696, 73.73, 106.26, 155.9, 232.19, 349.42", \
          "20.288, 26.626, 32.488, 41.49, 55.429, 76.463, 109, 158.64, 234.92, 352.15", \
          "24.14, 30.478, 36.34, 45.342, 59.281, 80.315, 112.85, 162.49, 238.77, 356", \
          "29.573, 35.911, 41.772, 50.775, 64.714, 85.748, 118.28, 167.92, 244.2, 361.43", \
          "37.31, 43.648, 49.51, 58.512, 72.451, 93.485, 126.02, 175.66, 251.94, 369.17", \
          "48.175, 54.514, 60.375, 69.378, 83.316, 104.35, 136.88, 186.52, 262.81, 380.04", \
          "63.65, 69.988, 75.85, 84.853, 98.791, 119.83, 152.36, 202, 278.28, 395.51", \
          "75.503, 81.841, 87.703, 96.706, 110.64, 131.68, 164.21, 213.85, 290.14, 407.37", \
          "89.99, 96.329, 102.19, 111.19, 125.13, 146.17, 178.7, 228.34, 304.62, 421.85" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "10.586, 15.528, 20.097, 27.116, 37.983, 54.381, 79.744, 118.44, 177.91, 269.31", \
          "11.836, 16.779, 21.35, 28.369, 39.237, 55.635, 80.998, 119.7, 179.17, 270.56", \
          "13.843, 18.792, 23.366, 30.387, 41.257, 57.657, 83.021, 121.72, 181.19, 272.59", \
          "17.821, 22.794, 27.379, 34.41, 45.287, 61.693, 87.061, 125.77, 185.24, 276.63", \
          "21.087, 26.092, 30.691, 37.736, 48.623, 65.037, 90.41, 129.12, 188.59, 279.99", \
          "25.634, 30.703, 35.332, 42.402, 53.31, 69.739, 95.125, 133.84, 193.32, 284.72", \
          "31.937, 37.133, 41.822, 48.943, 59.892, 76.352, 101.76, 140.49, 199.98, 291.39", \
          "40.69, 46.141, 50.95, 58.174, 69.207, 85.728, 111.18, 149.94, 209.46, 300.88", \
          "52.538, 58.496, 63.544, 70.973, 82.17, 98.813, 124.35, 163.18, 222.73, 314.19", \
          "68.519, 75.498, 81.026, 88.868, 100.4, 117.29, 143.01, 181.96, 241.6, 333.11", \
          "80.049, 88.049, 94.055, 102.31, 114.17, 131.31, 157.21, 196.28, 256.01, 347.57", \
          "93.304, 102.83, 109.55, 118.43, 130.78, 148.29, 174.46, 213.72, 273.57, 365.22" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.17153, 0.17146, 0.17142, 0.17138, 0.17134, 0.17131, 0.17128, 0.17125, 0.17123, 0.1712", \
          "0.17093, 0.17053, 0.17028, 0.17004, 0.16981, 0.16962, 0.16946, 0.16934, 0.16925, 0.16918", \
          "0.17389, 0.17264, 0.17187, 0.17105, 0.17026, 0.16957, 0.16901, 0.16857, 0.16825, 0.16801", \
          "0.18716, 0.18396, 0.1818, 0.1794, 0.17695, 0.17469, 0.17274, 0.17119, 0.17002, 0.16916", \
          "0.20194, 0.19721, 0.19388, 0.19005, 0.18595, 0.18206, 0.17857, 0.17571, 0.1735, 0.17186", \
          "0.22571, 0.21912, 0.21428, 0.20848, 0.20202, 0.19557, 0.18954, 0.18443, 0.18035, 0.17727", \
          "0.26235, 0.25369, 0.24707, 0.23881, 0.22915, 0.21902, 0.20907, 0.20022, 0.19289, 0.1872", \
          "0.31767, 0.30688, 0.29831, 0.28718, 0.27355, 0.25846, 0.24277, 0.22806, 0.21529, 0.20499", \
          "0.39824, 0.38546, 0.37494, 0.36081, 0.3427, 0.32157, 0.29827, 0.27508, 0.2538, 0.23581", \
          "0.51555, 0.50098, 0.48865, 0.47157, 0.44878, 0.42081, 0.3881, 0.35342, 0.31955, 0.28926", \
          "0.60637, 0.59089, 0.5776, 0.55891, 0.53345, 0.50135, 0.46256, 0.41989, 0.37658, 0.33642", \
          "0.71796, 0.70166, 0.68752, 0.66735, 0.63934, 0.60315, 0.55806, 0.50663, 0.45237, 0.40008" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "-0.029058, -0.029054, -0.029022, -0.028948, -0.028806, -0.028564, -0.028164, -0.027535, -0.026551, -0.025029", \
          "-0.026725, -0.027092, -0.027284, -0.027438, -0.027508, -0.027444, -0.027188, -0.026665, -0.025759, -0.02429", \
          "-0.020729, -0.022032, -0.022824, -0.023619, -0.024316, -0.024802, -0.025003, -0.024831, -0.024183, -0.022897", \
          "-0.0036791, -0.0071696, -0.0095002, -0.012061, -0.014624, -0.016862, -0.018609, -0.019683, -0.019986, -0.019391", \
          "0.013425, 0.0082204, 0.0045831, 0.00041568, -0.0039713, -0.0080458, -0.011516, -0.01405, -0.015512, -0.015785", \
          "0.040036, 0.032756, 0.027432, 0.02107, 0.01403, 0.0071096, 0.0008066, -0.0042534, -0.0078031, -0.0096872", \
          "0.080357, 0.07077, 0.063452, 0.054334, 0.043728, 0.032694, 0.022002, 0.012774, 0.005596, 0.00079513", \
          "0.14069, 0.12873, 0.11923, 0.10691, 0.091861, 0.075288, 0.058191, 0.042411, 0.029146, 0.01919", \
          "0.22817, 0.21397, 0.2023, 0.18663, 0.16658, 0.14325, 0.11765, 0.092397, 0.069625, 0.051076", \
          "0.35523, 0.33903, 0.32533, 0.30637, 0.28108, 0.25011, 0.214, 0.17591, 0.13908, 0.10679", \
          "0.45349, 0.43627, 0.42151, 0.40075, 0.37248, 0.3369, 0.29399, 0.24698, 0.1996, 0.15628", \
          "0.57417, 0.55605, 0.54033, 0.51791, 0.4868, 0.44665, 0.3967, 0.33989, 0.28028, 0.22342" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.2592, 10.103, 12.715, 16.712, 22.885, 32.185, 46.555, 68.471, 102.14, 153.88", \
          "8.3183, 11.299, 13.988, 18.06, 24.299, 33.652, 48.064, 70.011, 103.7, 155.46", \
          "9.5867, 12.85, 15.712, 19.96, 26.364, 35.857, 50.382, 72.413, 106.17, 157.96", \
          "11.256, 15.097, 18.347, 23.026, 29.87, 39.764, 54.633, 76.936, 110.89, 162.84", \
          "12.197, 16.461, 20.017, 25.061, 32.307, 42.596, 57.829, 80.435, 114.63, 166.75", \
          "13.191, 17.959, 21.897, 27.418, 35.225, 46.101, 61.911, 85.026, 119.64, 172.08", \
          "14.25, 19.595, 23.983, 30.089, 38.622, 50.317, 66.988, 90.917, 126.24, 179.25", \
          "15.428, 21.43, 26.327, 33.113, 42.534, 55.296, 73.183, 98.352, 134.83, 188.82", \
          "16.792, 23.536, 28.994, 36.526, 46.946, 60.982, 80.437, 107.34, 145.57, 201.16", \
          "18.487, 26.113, 32.201, 40.548, 52.059, 67.536, 88.885, 118.08, 158.83, 216.91", \
          "19.695, 27.925, 34.425, 43.283, 55.46, 71.824, 94.388, 125.14, 167.74, 227.78", \
          "21.117, 30.041, 36.996, 46.398, 59.265, 76.535, 100.36, 132.81, 177.52, 239.92" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "6.7607, 9.2118, 11.458, 14.89, 20.184, 28.157, 40.472, 59.252, 88.102, 132.43", \
          "8.0796, 10.695, 13.036, 16.56, 21.938, 29.979, 42.347, 61.166, 90.044, 134.39", \
          "9.6459, 12.595, 15.143, 18.884, 24.471, 32.69, 45.206, 64.136, 93.095, 137.5", \
          "11.733, 15.33, 18.327, 22.58, 28.705, 37.43, 50.392, 69.682, 98.916, 143.52", \
          "12.958, 17.011, 20.347, 25.016, 31.616, 40.825, 54.248, 73.935, 103.49, 148.34", \
          "14.319, 18.901, 22.647, 27.843, 35.083, 44.993, 59.13, 79.47, 109.57, 154.86", \
          "15.874, 21.05, 25.264, 31.084, 39.126, 49.977, 65.15, 86.508, 117.53, 163.57", \
          "17.749, 23.59, 28.323, 34.845, 43.83, 55.863, 72.446, 95.31, 127.79, 175.11", \
          "20.086, 26.677, 31.97, 39.242, 49.256, 62.648, 80.978, 105.88, 140.51, 189.87", \
          "23.17, 30.652, 36.571, 44.649, 55.754, 70.627, 90.988, 118.46, 156.07, 208.52", \
          "25.443, 33.54, 39.866, 48.445, 60.206, 75.968, 97.592, 126.76, 166.49, 221.3", \
          "28.169, 36.972, 43.751, 52.863, 65.295, 81.953, 104.86, 135.83, 177.92, 235.52" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "11.612, 17.999, 23.904, 32.974, 47.017, 68.208, 100.98, 150.99, 227.85, 345.95", \
          "12.763, 19.152, 25.059, 34.13, 48.174, 69.366, 102.14, 152.15, 229.01, 347.11", \
          "14.601, 21.002, 26.914, 35.99, 50.037, 71.231, 104.01, 154.02, 230.87, 348.98", \
          "18.216, 24.662, 30.595, 39.687, 53.747, 74.95, 107.73, 157.75, 234.61, 352.72", \
          "21.158, 27.662, 33.62, 42.734, 56.811, 78.027, 110.82, 160.84, 237.71, 355.82", \
          "25.22, 31.832, 37.84, 46.996, 61.107, 82.348, 115.16, 165.2, 242.07, 360.18", \
          "30.788, 37.603, 43.706, 52.944, 67.121, 88.41, 121.26, 171.32, 248.2, 366.33", \
          "38.427, 45.616, 51.898, 61.293, 75.597, 96.982, 129.9, 180.01, 256.93, 375.08", \
          "48.645, 56.489, 63.098, 72.784, 87.329, 108.9, 141.95, 192.15, 269.14, 387.33", \
          "62.337, 71.297, 78.49, 88.711, 103.71, 125.63, 158.95, 209.34, 286.46, 404.74", \
          "72.255, 82.165, 89.876, 100.59, 116.01, 138.27, 171.84, 222.41, 299.66, 418.03", \
          "83.826, 94.959, 103.37, 114.75, 130.77, 153.51, 187.45, 238.29, 315.73, 434.23" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.9796, 12.916, 17.481, 24.491, 35.345, 51.723, 77.055, 115.71, 175.11, 266.39", \
          "9.2292, 14.175, 18.743, 25.756, 36.612, 52.991, 78.324, 116.98, 176.38, 267.66", \
          "11.207, 16.18, 20.76, 27.783, 38.646, 55.031, 80.367, 119.02, 178.42, 269.71", \
          "15.035, 20.11, 24.734, 31.792, 42.683, 59.088, 84.439, 123.1, 182.51, 273.8", \
          "18.103, 23.296, 27.973, 35.077, 46.003, 62.434, 87.804, 126.48, 185.9, 277.19", \
          "22.284, 27.683, 32.457, 39.644, 50.638, 67.119, 92.525, 131.23, 190.66, 281.97", \
          "27.947, 33.686, 38.63, 45.969, 57.088, 73.664, 99.14, 137.89, 197.36, 288.69", \
          "35.65, 41.925, 47.158, 54.764, 66.113, 82.868, 108.48, 147.33, 206.86, 298.23", \
          "45.948, 53.003, 58.69, 66.743, 78.492, 95.571, 121.43, 160.47, 220.13, 311.59", \
          "59.922, 68.041, 74.41, 83.176, 95.603, 113.26, 139.58, 178.96, 238.88, 330.51", \
          "70.261, 79.125, 86.011, 95.349, 108.35, 126.51, 153.26, 192.97, 253.12, 344.93", \
          "82.61, 92.294, 99.785, 109.82, 123.56, 142.4, 169.74, 209.9, 270.4, 362.46" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.13718, 0.13713, 0.13711, 0.13711, 0.13712, 0.13717, 0.13727, 0.13743, 0.13769, 0.1381", \
          "0.13909, 0.13872, 0.13851, 0.13831, 0.13814, 0.13804, 0.13801, 0.13808, 0.13827, 0.13864", \
          "0.14408, 0.14292, 0.14219, 0.14144, 0.14073, 0.14015, 0.13973, 0.1395, 0.13947, 0.13968", \
          "0.15843, 0.15538, 0.15333, 0.15106, 0.14875, 0.14667, 0.14492, 0.14362, 0.14277, 0.14239", \
          "0.17288, 0.16835, 0.16518, 0.16153, 0.15765, 0.15399, 0.15076, 0.1482, 0.14636, 0.14523", \
          "0.19539, 0.18908, 0.18446, 0.17892, 0.17277, 0.16666, 0.16099, 0.15626, 0.15263, 0.15011", \
          "0.22954, 0.22125, 0.21491, 0.20701, 0.19778, 0.18814, 0.1787, 0.17039, 0.16363, 0.15861", \
          "0.28067, 0.27034, 0.26213, 0.25147, 0.23843, 0.22402, 0.20908, 0.19514, 0.18315, 0.1737", \
          "0.35484, 0.34259, 0.33251, 0.31897, 0.30163, 0.28142, 0.25917, 0.23708, 0.21693, 0.20009", \
          "0.4626, 0.44863, 0.43682, 0.42044, 0.3986, 0.37182, 0.34053, 0.30742, 0.27517, 0.24652", \
          "0.54595, 0.53111, 0.51837, 0.50046, 0.47606, 0.44531, 0.40818, 0.36739, 0.32608, 0.28795", \
          "0.64833, 0.6327, 0.61914, 0.5998, 0.57296, 0.53829, 0.4951, 0.4459, 0.39408, 0.3443" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "-0.028323, -0.028172, -0.028007, -0.027731, -0.027278, -0.02657, -0.025451, -0.023726, -0.02106, -0.016953", \
          "-0.026207, -0.026395, -0.026435, -0.026367, -0.026108, -0.025562, -0.024573, -0.022945, -0.02035, -0.016292", \
          "-0.020757, -0.021799, -0.022387, -0.022903, -0.023216, -0.023172, -0.022601, -0.021293, -0.018934, -0.015043", \
          "-0.0052405, -0.0082791, -0.01027, -0.012398, -0.014414, -0.015969, -0.01681, -0.016639, -0.015147, -0.011887", \
          "0.010332, 0.0057299, 0.0025463, -0.0010484, -0.004729, -0.0079599, -0.010373, -0.011535, -0.011101, -0.008632", \
          "0.034568, 0.02807, 0.023348, 0.01775, 0.011648, 0.0058201, 0.00082195, -0.0026453, -0.0041165, -0.0031185", \
          "0.071294, 0.062691, 0.056148, 0.048036, 0.038679, 0.029097, 0.020093, 0.012823, 0.0080396, 0.0063757", \
          "0.12625, 0.11548, 0.10695, 0.095917, 0.082504, 0.067866, 0.053018, 0.039767, 0.029429, 0.02306", \
          "0.20594, 0.19313, 0.18262, 0.16852, 0.15055, 0.12975, 0.10714, 0.085241, 0.066227, 0.052016", \
          "0.32169, 0.30706, 0.2947, 0.27759, 0.25484, 0.22707, 0.19486, 0.16126, 0.12941, 0.10265", \
          "0.41121, 0.39565, 0.38231, 0.36357, 0.3381, 0.30611, 0.26771, 0.22595, 0.18448, 0.14766", \
          "0.52116, 0.50477, 0.49055, 0.4703, 0.44224, 0.40608, 0.36125, 0.31056, 0.25793, 0.20874" \
          );
        }
      }
    }
  }

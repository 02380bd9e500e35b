  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 37.153;
    leakage_power () {
      when : "!A";
      value : 35.405;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 38.901;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.53826;
      rise_capacitance : 0.53793;
      fall_capacitance : 0.53859;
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
        cell_rise (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "4.4139, 5.4004, 6.298, 7.6565, 9.7372, 12.872, 17.696, 25.037, 36.342, 53.64", \
          "6.072, 7.248, 8.2707, 9.7651, 11.982, 15.239, 20.167, 27.588, 38.954, 56.294", \
          "7.8597, 9.3801, 10.647, 12.425, 14.946, 18.495, 23.686, 31.322, 42.855, 60.317", \
          "10.109, 12.24, 13.976, 16.339, 19.548, 23.825, 29.734, 38.008, 50.07, 67.941", \
          "11.388, 13.923, 15.984, 18.775, 22.522, 27.42, 33.995, 42.912, 55.546, 73.883", \
          "12.796, 15.792, 18.227, 21.524, 25.938, 31.648, 39.159, 49.046, 62.602, 81.732", \
          "14.407, 17.922, 20.775, 24.643, 29.828, 36.528, 45.26, 56.515, 71.474, 91.897", \
          "16.366, 20.479, 23.801, 28.299, 34.341, 42.179, 52.401, 65.46, 82.432, 104.86", \
          "18.835, 23.655, 27.507, 32.693, 39.649, 48.708, 60.6, 75.827, 95.435, 120.74", \
          "22.124, 27.832, 32.317, 38.287, 46.237, 56.588, 70.267, 87.944, 110.78, 139.94", \
          "24.563, 30.906, 35.829, 42.321, 50.9, 62.033, 76.778, 95.952, 120.87, 152.7", \
          "27.496, 34.588, 40.018, 47.096, 56.355, 68.299, 84.119, 104.8, 131.89, 166.64" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "4.0847, 4.9201, 5.6796, 6.8273, 8.5823, 11.222, 15.278, 21.445, 30.939, 45.46", \
          "5.6001, 6.6118, 7.4914, 8.7734, 10.667, 13.434, 17.602, 23.858, 33.418, 47.987", \
          "7.1971, 8.5205, 9.6274, 11.179, 13.371, 16.433, 20.873, 27.356, 37.097, 51.8", \
          "9.1549, 11.02, 12.551, 14.641, 17.48, 21.247, 26.4, 33.536, 43.831, 58.97", \
          "10.244, 12.467, 14.287, 16.763, 20.095, 24.441, 30.235, 38.008, 48.886, 64.512", \
          "11.428, 14.06, 16.214, 19.144, 23.075, 28.164, 34.834, 43.542, 55.337, 71.776", \
          "12.766, 15.868, 18.4, 21.84, 26.461, 32.438, 40.222, 50.211, 63.363, 81.093", \
          "14.379, 18.036, 20.999, 25.014, 30.404, 37.391, 46.504, 58.134, 73.174, 92.855", \
          "16.401, 20.729, 24.196, 28.856, 35.082, 43.158, 53.739, 67.29, 84.726, 107.11", \
          "19.084, 24.275, 28.363, 33.786, 40.953, 50.203, 62.354, 78.035, 98.318, 124.21", \
          "21.07, 26.886, 31.414, 37.36, 45.142, 55.123, 68.223, 85.195, 107.28, 135.54", \
          "23.457, 30.016, 35.058, 41.604, 50.07, 60.83, 74.9, 93.177, 117.11, 147.91" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "4.4066, 6.3772, 8.2018, 10.997, 15.324, 21.89, 32.044, 47.536, 71.43, 108.01", \
          "5.6375, 7.6601, 9.51, 12.328, 16.672, 23.252, 33.416, 48.915, 72.814, 109.4", \
          "7.3252, 9.49, 11.414, 14.299, 18.7, 25.324, 35.521, 51.044, 74.959, 111.56", \
          "10.105, 12.657, 14.803, 17.903, 22.498, 29.278, 39.596, 55.207, 79.185, 115.83", \
          "12.017, 14.918, 17.283, 20.611, 25.421, 32.385, 42.851, 58.573, 82.631, 119.33", \
          "14.336, 17.709, 20.396, 24.078, 29.243, 36.526, 47.259, 63.186, 87.396, 124.2", \
          "17.143, 21.104, 24.228, 28.424, 34.143, 41.952, 53.149, 69.448, 93.942, 130.95", \
          "20.613, 25.251, 28.925, 33.819, 40.348, 48.985, 60.961, 77.919, 102.93, 140.33", \
          "24.94, 30.284, 34.584, 40.335, 47.944, 57.782, 70.975, 89.031, 114.96, 153.06", \
          "30.576, 36.609, 41.571, 48.299, 57.248, 68.717, 83.713, 103.53, 131.02, 170.38", \
          "34.68, 41.088, 46.43, 53.75, 63.569, 76.175, 92.524, 113.75, 142.57, 183.06", \
          "39.561, 46.314, 52.019, 59.927, 70.651, 84.505, 102.42, 125.38, 155.91, 197.92" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "3.3661, 4.9077, 6.3304, 8.5067, 11.871, 16.975, 24.866, 36.903, 55.467, 83.89", \
          "4.4598, 6.0776, 7.5412, 9.7556, 13.153, 18.283, 26.193, 38.244, 56.818, 85.248", \
          "5.8993, 7.6663, 9.2218, 11.53, 15.016, 20.221, 28.191, 40.287, 58.893, 87.344", \
          "8.2771, 10.336, 12.093, 14.628, 18.352, 23.778, 31.941, 44.191, 62.914, 91.45", \
          "9.9856, 12.264, 14.178, 16.902, 20.838, 26.481, 34.848, 47.272, 66.134, 94.774", \
          "12.155, 14.722, 16.839, 19.813, 24.044, 30.005, 38.692, 51.405, 70.511, 99.34", \
          "14.9, 17.85, 20.233, 23.531, 28.153, 34.555, 43.715, 56.885, 76.399, 105.56", \
          "18.39, 21.857, 24.595, 28.319, 33.451, 40.444, 50.27, 64.13, 84.302, 114.04", \
          "22.75, 26.895, 30.103, 34.387, 40.179, 47.933, 58.643, 73.468, 94.627, 125.28", \
          "28.294, 33.294, 37.127, 42.161, 48.83, 57.58, 69.446, 85.575, 108.15, 140.21", \
          "32.208, 37.779, 42.051, 47.628, 54.938, 64.408, 77.099, 94.168, 117.8, 150.96", \
          "36.736, 42.918, 47.681, 53.884, 61.946, 72.264, 85.918, 104.08, 128.94, 163.45" \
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
          "0.24187, 0.24234, 0.2428, 0.24353, 0.24467, 0.24642, 0.24913, 0.25327, 0.25967, 0.26947", \
          "0.23595, 0.23617, 0.2365, 0.23711, 0.23815, 0.23981, 0.24247, 0.24657, 0.25293, 0.26271", \
          "0.2318, 0.23148, 0.23149, 0.23178, 0.23253, 0.23395, 0.23642, 0.24038, 0.24665, 0.25637", \
          "0.23122, 0.22982, 0.22909, 0.22856, 0.22849, 0.22918, 0.23102, 0.2345, 0.24042, 0.24988", \
          "0.23396, 0.23182, 0.23052, 0.2293, 0.22846, 0.2284, 0.22955, 0.23248, 0.23795, 0.2471", \
          "0.23989, 0.23695, 0.23497, 0.23286, 0.23094, 0.22973, 0.22978, 0.23174, 0.23644, 0.24499", \
          "0.25018, 0.24642, 0.2437, 0.24053, 0.23722, 0.23441, 0.23277, 0.23316, 0.2365, 0.244", \
          "0.26653, 0.26201, 0.25853, 0.2542, 0.24924, 0.24433, 0.24027, 0.23821, 0.23931, 0.24493", \
          "0.29091, 0.28572, 0.28152, 0.27604, 0.26929, 0.26191, 0.2547, 0.24915, 0.24676, 0.24928", \
          "0.32676, 0.321, 0.31618, 0.30962, 0.30108, 0.29097, 0.27996, 0.26974, 0.26224, 0.25981", \
          "0.35462, 0.34859, 0.34345, 0.33631, 0.32678, 0.31506, 0.30164, 0.28821, 0.2769, 0.27052", \
          "0.3889, 0.38263, 0.37721, 0.36956, 0.35909, 0.34582, 0.32992, 0.313, 0.2973, 0.28608" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "-0.050167, -0.049678, -0.049222, -0.048518, -0.047425, -0.045761, -0.043182, -0.039241, -0.033158, -0.023841", \
          "-0.055256, -0.054829, -0.054416, -0.053763, -0.052722, -0.051107, -0.048571, -0.044665, -0.038609, -0.029312", \
          "-0.059444, -0.059189, -0.0589, -0.058391, -0.057507, -0.056044, -0.053647, -0.049856, -0.043889, -0.034658", \
          "-0.061621, -0.061845, -0.061914, -0.061842, -0.061453, -0.060496, -0.058576, -0.055196, -0.04956, -0.040577", \
          "-0.06046, -0.06112, -0.061531, -0.061892, -0.062018, -0.061609, -0.060235, -0.057341, -0.052111, -0.043441", \
          "-0.05653, -0.057789, -0.058686, -0.059684, -0.060599, -0.061073, -0.060614, -0.058573, -0.054077, -0.045992", \
          "-0.048468, -0.050482, -0.052016, -0.053884, -0.055926, -0.057729, -0.058727, -0.058113, -0.054906, -0.047882", \
          "-0.034306, -0.037199, -0.039505, -0.042471, -0.046014, -0.049693, -0.052881, -0.054556, -0.053532, -0.048394", \
          "-0.011763, -0.015582, -0.018734, -0.022951, -0.028297, -0.034379, -0.04058, -0.045635, -0.048066, -0.046094", \
          "0.022867, 0.018137, 0.014122, 0.0085767, 0.0012181, -0.0077223, -0.017782, -0.027528, -0.035148, -0.038284", \
          "0.050402, 0.045175, 0.040678, 0.034368, 0.025808, 0.015074, 0.0024483, -0.010629, -0.022187, -0.029454", \
          "0.084704, 0.079018, 0.074067, 0.067027, 0.057286, 0.044732, 0.029388, 0.012605, -0.0035722, -0.015944" \
          );
        }
      }
    }
  }

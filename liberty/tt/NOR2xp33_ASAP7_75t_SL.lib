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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.33717;
      rise_capacitance : 0.33737;
      fall_capacitance : 0.33697;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34244;
      rise_capacitance : 0.35533;
      fall_capacitance : 0.32955;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!(A + B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.3325, 7.2296, 11.616, 15.607, 21.758, 31.096, 45.218, 66.834, 99.694", \
          "6.0196, 8.0051, 12.498, 16.539, 22.733, 32.106, 46.253, 67.888, 100.76", \
          "6.7032, 8.8504, 13.554, 17.697, 23.984, 33.432, 47.637, 69.315, 102.22", \
          "7.5543, 10.04, 15.235, 19.645, 26.185, 35.852, 50.234, 72.046, 105.05", \
          "8.3762, 11.434, 17.57, 22.559, 29.71, 39.958, 54.845, 77.072, 110.39", \
          "8.7006, 12.133, 18.927, 24.36, 32.018, 42.792, 58.176, 80.841, 114.51", \
          "8.9386, 12.812, 20.389, 26.374, 34.7, 46.213, 62.348, 85.717, 119.99", \
          "9.0703, 13.461, 21.936, 28.561, 37.695, 50.164, 67.345, 91.773, 127.02", \
          "9.083, 14.109, 23.626, 30.981, 41.053, 54.688, 73.242, 99.177, 135.91" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.5976, 7.4151, 11.608, 15.419, 21.291, 30.205, 43.685, 64.318, 95.684", \
          "6.9799, 8.9389, 13.305, 17.197, 23.14, 32.112, 45.634, 66.299, 97.687", \
          "8.3575, 10.558, 15.264, 19.336, 25.447, 34.561, 48.198, 68.949, 100.4", \
          "10.278, 12.91, 18.318, 22.817, 29.371, 38.899, 52.89, 73.927, 105.59", \
          "12.973, 16.198, 22.71, 27.991, 35.471, 45.984, 60.926, 82.813, 115.18", \
          "14.813, 18.376, 25.544, 31.334, 39.477, 50.777, 66.567, 89.289, 122.39", \
          "17.22, 21.154, 29.023, 35.374, 44.289, 56.579, 73.529, 97.494, 131.79", \
          "20.421, 24.77, 33.369, 40.3, 50.042, 63.465, 81.858, 107.51, 143.57", \
          "24.834, 29.678, 39.068, 46.59, 57.183, 71.825, 91.895, 119.7, 158.22" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.5716, 11.879, 21.89, 31.022, 45.116, 66.534, 98.938, 148.56, 224", \
          "8.6943, 12.993, 22.983, 32.098, 46.166, 67.551, 99.915, 149.49, 224.88", \
          "10.248, 14.536, 24.499, 33.589, 47.624, 68.964, 101.27, 150.78, 226.11", \
          "13.335, 17.61, 27.524, 36.569, 50.536, 71.787, 103.98, 153.36, 228.56", \
          "19.426, 23.707, 33.548, 42.508, 56.348, 77.424, 109.4, 158.53, 233.45", \
          "24.37, 28.687, 38.49, 47.388, 61.129, 82.066, 113.87, 162.78, 237.48", \
          "31.283, 35.698, 45.486, 54.31, 67.918, 88.663, 120.22, 168.84, 243.22", \
          "40.738, 45.387, 55.227, 63.97, 77.411, 97.9, 129.12, 177.33, 251.28", \
          "53.692, 58.867, 68.93, 77.609, 90.851, 111, 141.75, 189.4, 262.73" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.9798, 11.713, 20.388, 28.302, 40.514, 59.07, 87.142, 130.12, 195.46", \
          "9.2633, 12.998, 21.675, 29.59, 41.803, 60.359, 88.431, 131.41, 196.75", \
          "11.035, 14.776, 23.459, 31.376, 43.59, 62.147, 90.22, 133.2, 198.54", \
          "14.54, 18.307, 27.012, 34.937, 47.157, 65.719, 93.795, 136.78, 202.12", \
          "21.398, 25.267, 34.06, 42.018, 54.263, 72.843, 100.93, 143.92, 209.27", \
          "26.902, 30.906, 39.818, 47.819, 60.097, 78.701, 106.81, 149.81, 215.17", \
          "34.502, 38.778, 47.927, 56.016, 68.361, 87.014, 115.15, 158.18, 223.55", \
          "44.7, 49.516, 59.137, 67.399, 79.878, 98.626, 126.83, 169.91, 235.31", \
          "58.267, 64.17, 74.742, 83.354, 96.101, 115.04, 143.38, 186.55, 252.02" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x11) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.033, 5.7998, 6.9591, 8.7211, 11.389, 15.412, 21.609, 31.014, 45.236, 67.005, 100.1", \
          "6.2602, 7.111, 8.3676, 10.234, 13.005, 17.121, 23.395, 32.862, 47.128, 68.929, 102.04", \
          "7.4057, 8.3903, 9.8129, 11.872, 14.848, 19.163, 25.619, 35.235, 49.618, 71.506, 104.68", \
          "8.8724, 10.084, 11.805, 14.241, 17.658, 22.447, 29.381, 39.431, 54.176, 76.35, 109.74", \
          "10.719, 12.24, 14.385, 17.387, 21.53, 27.2, 35.145, 46.24, 61.969, 85.002, 119.08", \
          "11.889, 13.595, 15.99, 19.327, 23.918, 30.169, 38.849, 50.794, 67.412, 91.299, 126.12", \
          "13.363, 15.285, 17.961, 21.668, 26.747, 33.649, 43.199, 56.226, 74.078, 99.252, 135.28", \
          "15.274, 17.454, 20.454, 24.568, 30.167, 37.756, 48.252, 62.538, 81.949, 108.9, 146.74", \
          "17.867, 20.375, 23.774, 28.362, 34.532, 42.843, 54.333, 69.997, 91.251, 120.51, 160.91" \
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.2072, 5.935, 7.035, 8.7063, 11.235, 15.046, 20.912, 29.812, 43.267, 63.859, 95.159", \
          "6.4225, 7.2367, 8.4401, 10.226, 12.872, 16.791, 22.752, 31.727, 45.239, 65.872, 97.201", \
          "7.5257, 8.474, 9.8476, 11.837, 14.705, 18.846, 25.014, 34.166, 47.816, 68.554, 99.958", \
          "8.8905, 10.064, 11.739, 14.114, 17.443, 22.092, 28.784, 38.423, 52.488, 73.562, 105.22", \
          "10.535, 12.023, 14.128, 17.08, 21.152, 26.709, 34.46, 45.218, 60.362, 82.4, 114.85", \
          "11.545, 13.227, 15.594, 18.896, 23.428, 29.577, 38.077, 49.712, 65.797, 88.762, 122.04", \
          "12.797, 14.712, 17.386, 21.086, 26.132, 32.947, 42.323, 55.052, 72.407, 96.733, 131.32", \
          "14.402, 16.604, 19.646, 23.805, 29.421, 36.956, 47.288, 61.268, 80.188, 106.34, 142.84", \
          "16.565, 19.143, 22.651, 27.37, 33.647, 41.975, 53.332, 68.677, 89.406, 117.85, 156.99" \
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.8577, 9.5697, 12.173, 16.152, 22.202, 31.35, 45.467, 66.917, 99.367, 149.05, 224.58", \
          "9.0871, 10.802, 13.408, 17.389, 23.441, 32.591, 46.708, 68.159, 100.61, 150.29, 225.83", \
          "10.769, 12.492, 15.106, 19.094, 25.152, 34.307, 48.428, 69.881, 102.33, 152.02, 227.55", \
          "14.045, 15.8, 18.446, 22.462, 28.544, 37.717, 51.852, 73.315, 105.77, 155.46, 231", \
          "20.283, 22.152, 24.913, 29.035, 35.207, 44.451, 58.64, 80.142, 112.63, 162.34, 237.89", \
          "25.148, 27.152, 30.05, 34.303, 40.587, 49.922, 64.181, 85.733, 118.25, 167.99, 243.55", \
          "31.699, 33.94, 37.087, 41.581, 48.078, 57.587, 71.982, 93.634, 126.23, 176.01, 251.61", \
          "40.26, 42.897, 46.473, 51.393, 58.278, 68.111, 82.763, 104.61, 137.33, 187.21, 262.88", \
          "51.426, 54.693, 58.98, 64.637, 72.215, 82.645, 97.785, 120, 152.99, 203.06, 278.85" \
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.9372, 7.4232, 9.683, 13.136, 18.387, 26.327, 38.579, 57.195, 85.358, 128.48, 194.03", \
          "7.2342, 8.7236, 10.986, 14.44, 19.69, 27.627, 39.872, 58.478, 86.625, 129.72, 195.24", \
          "8.9993, 10.501, 12.773, 16.235, 21.488, 29.424, 41.664, 60.257, 88.382, 131.44, 196.91", \
          "12.412, 13.96, 16.274, 19.769, 25.046, 32.992, 45.228, 63.801, 91.888, 134.89, 200.26", \
          "18.827, 20.536, 23.005, 26.632, 32.009, 40.019, 52.281, 70.839, 98.865, 141.75, 206.93", \
          "23.774, 25.665, 28.314, 32.103, 37.611, 45.713, 58.027, 76.596, 104.59, 147.38, 212.42", \
          "30.387, 32.581, 35.542, 39.626, 45.382, 53.669, 66.102, 84.718, 112.68, 155.37, 220.22", \
          "38.994, 41.659, 45.13, 49.717, 55.917, 64.556, 77.234, 95.978, 123.95, 166.53, 231.12", \
          "50.246, 53.602, 57.864, 63.275, 70.248, 79.531, 92.693, 111.73, 139.81, 182.28, 246.55" \
          );
        }
      }
    }
  }

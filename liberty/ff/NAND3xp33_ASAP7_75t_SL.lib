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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.55359;
      rise_capacitance : 0.52371;
      fall_capacitance : 0.58346;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52537;
      rise_capacitance : 0.51398;
      fall_capacitance : 0.53677;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.55042;
      rise_capacitance : 0.55480;
      fall_capacitance : 0.54603;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!(A * B * C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "2.9963, 3.8207, 5.6746, 7.3451, 9.8574, 13.64, 19.339, 27.93, 40.887", \
          "4.2478, 5.2077, 7.2669, 9.0563, 11.687, 15.577, 21.369, 30.034, 43.047", \
          "5.3216, 6.4362, 8.7605, 10.727, 13.557, 17.655, 23.644, 32.484, 45.641", \
          "6.8139, 8.1858, 10.954, 13.23, 16.432, 20.956, 27.402, 36.696, 50.266", \
          "8.7069, 10.504, 14.015, 16.806, 20.628, 25.888, 33.186, 43.421, 57.965", \
          "9.758, 11.838, 15.878, 19.046, 23.322, 29.115, 37.034, 47.984, 63.323", \
          "10.853, 13.25, 17.925, 21.569, 26.432, 32.918, 41.636, 53.507, 69.895", \
          "11.992, 14.719, 20.107, 24.326, 29.928, 37.308, 47.065, 60.12, 77.859", \
          "13.206, 16.25, 22.385, 27.252, 33.737, 42.242, 53.34, 67.931, 87.409" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.6516, 4.7707, 7.2936, 9.5706, 12.997, 18.159, 25.939, 37.67, 55.362", \
          "4.7702, 6.0221, 8.7467, 11.141, 14.684, 19.952, 27.823, 39.627, 57.374", \
          "5.724, 7.1199, 10.093, 12.655, 16.389, 21.857, 29.92, 41.893, 59.781", \
          "7.0561, 8.6899, 12.068, 14.914, 18.992, 24.858, 33.354, 45.761, 64.048", \
          "8.7423, 10.781, 14.846, 18.158, 22.796, 29.33, 38.608, 51.893, 71.099", \
          "9.6597, 11.978, 16.546, 20.205, 25.253, 32.265, 42.102, 56.038, 75.982", \
          "10.583, 13.222, 18.41, 22.518, 28.105, 35.742, 46.294, 61.058, 81.957", \
          "11.488, 14.468, 20.373, 25.039, 31.322, 39.779, 51.264, 67.085, 89.199", \
          "12.372, 15.688, 22.363, 27.677, 34.819, 44.333, 57.044, 74.242, 97.906" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.0236, 5.8199, 9.907, 13.614, 19.207, 27.643, 40.37, 59.567, 88.528", \
          "5.4858, 7.2894, 11.382, 15.091, 20.685, 29.12, 41.844, 61.038, 89.992", \
          "7.3448, 9.1696, 13.281, 16.997, 22.595, 31.032, 43.756, 62.945, 91.891", \
          "10.951, 12.847, 17.027, 20.769, 26.386, 34.836, 47.564, 66.75, 95.684", \
          "17.841, 19.935, 24.334, 28.171, 33.864, 42.367, 55.126, 74.323, 103.24", \
          "23.327, 25.604, 30.232, 34.177, 39.96, 48.533, 61.339, 80.56, 109.48", \
          "30.866, 33.399, 38.379, 42.504, 48.448, 57.151, 70.05, 89.326, 118.27", \
          "41.249, 44.109, 49.595, 54.004, 60.217, 69.151, 82.227, 101.62, 130.61", \
          "55.609, 58.852, 65.006, 69.833, 76.472, 85.795, 99.19, 118.81, 147.94" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "7.5329, 10.109, 15.97, 21.287, 29.308, 41.408, 59.661, 87.196, 128.73", \
          "8.8228, 11.399, 17.26, 22.575, 30.594, 42.69, 60.937, 88.462, 129.98", \
          "10.49, 13.068, 18.93, 24.245, 32.262, 44.353, 62.592, 90.105, 131.61", \
          "13.796, 16.386, 22.258, 27.575, 35.589, 47.674, 65.899, 93.39, 134.86", \
          "20.32, 22.951, 28.864, 34.196, 42.216, 54.295, 72.499, 99.95, 141.35", \
          "25.649, 28.326, 34.292, 39.645, 47.678, 59.76, 77.953, 105.37, 146.72", \
          "33.095, 35.847, 41.907, 47.301, 55.364, 67.459, 85.644, 113.03, 154.31", \
          "43.485, 46.354, 52.569, 58.038, 66.162, 78.292, 96.48, 123.83, 165.02", \
          "57.979, 61.013, 67.47, 73.067, 81.302, 93.51, 111.73, 139.04, 180.12" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.7188, 4.5331, 6.3727, 8.0337, 10.533, 14.298, 19.97, 28.523, 41.421", \
          "5.1061, 6.0202, 8.0207, 9.7805, 12.383, 16.245, 22.005, 30.629, 43.583", \
          "6.3859, 7.417, 9.6277, 11.534, 14.306, 18.351, 24.293, 33.083, 46.177", \
          "8.3189, 9.5433, 12.105, 14.266, 17.351, 21.764, 28.112, 37.318, 50.804", \
          "11.154, 12.694, 15.836, 18.416, 22.021, 27.062, 34.15, 44.192, 58.568", \
          "13.016, 14.764, 18.313, 21.196, 25.177, 30.672, 38.296, 48.965, 64.049", \
          "15.276, 17.259, 21.29, 24.55, 29.011, 35.09, 43.403, 54.875, 70.884", \
          "18.08, 20.307, 24.873, 28.577, 33.63, 40.452, 49.653, 62.156, 79.353", \
          "21.662, 24.124, 29.243, 33.438, 39.178, 46.91, 57.239, 71.071, 89.794" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.4623, 5.5648, 8.0662, 10.331, 13.745, 18.891, 26.652, 38.358, 56.014", \
          "5.0596, 6.2087, 8.7714, 11.068, 14.51, 19.68, 27.46, 39.179, 56.845", \
          "5.6317, 6.8677, 9.5515, 11.912, 15.415, 20.637, 28.459, 40.211, 57.901", \
          "6.3474, 7.7823, 10.767, 13.301, 16.975, 22.354, 30.308, 42.165, 59.934", \
          "6.9249, 8.7275, 12.329, 15.258, 19.358, 25.159, 33.5, 45.685, 63.715", \
          "7.0063, 9.0603, 13.111, 16.354, 20.816, 27.006, 35.731, 48.264, 66.587", \
          "6.8429, 9.1902, 13.779, 17.414, 22.354, 29.091, 38.392, 51.482, 70.298", \
          "6.3401, 9.0236, 14.228, 18.323, 23.851, 31.301, 41.41, 55.338, 74.949", \
          "5.3817, 8.4545, 14.348, 18.959, 25.162, 33.477, 44.633, 59.738, 80.554" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.5001, 7.3012, 11.4, 15.117, 20.726, 29.186, 41.948, 61.2, 90.243", \
          "7.0263, 8.8281, 12.926, 16.642, 22.247, 30.703, 43.457, 62.698, 91.724", \
          "8.9955, 10.801, 14.902, 18.617, 24.22, 32.671, 45.416, 64.643, 93.646", \
          "12.892, 14.717, 18.834, 22.553, 28.156, 36.598, 49.328, 68.527, 97.488", \
          "20.533, 22.429, 26.62, 30.366, 35.982, 44.423, 57.13, 76.282, 105.16", \
          "26.725, 28.71, 32.996, 36.781, 42.423, 50.874, 63.572, 82.692, 111.51", \
          "35.297, 37.439, 41.907, 45.77, 51.469, 59.951, 72.65, 91.733, 120.47", \
          "47.105, 49.517, 54.312, 58.323, 64.141, 72.699, 85.423, 104.47, 133.12", \
          "63.299, 66.146, 71.504, 75.788, 81.835, 90.556, 103.36, 122.41, 150.93" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "7.1207, 9.6865, 15.526, 20.825, 28.819, 40.882, 59.083, 86.546, 127.98", \
          "8.4554, 11.004, 16.809, 22.079, 30.036, 42.051, 60.196, 87.598, 128.97", \
          "10.189, 12.716, 18.475, 23.708, 31.616, 43.569, 61.642, 88.964, 130.26", \
          "13.655, 16.138, 21.806, 26.966, 34.776, 46.607, 64.533, 91.696, 132.83", \
          "20.589, 22.984, 28.469, 33.482, 41.097, 52.681, 70.317, 97.159, 137.97", \
          "26.333, 28.655, 33.989, 38.88, 46.333, 57.713, 75.107, 101.69, 142.23", \
          "34.456, 36.675, 41.796, 46.513, 53.738, 64.83, 81.883, 108.09, 148.25", \
          "45.943, 48.017, 52.836, 57.309, 64.21, 74.894, 91.465, 117.14, 156.77", \
          "62.189, 64.058, 68.449, 72.577, 79.02, 89.127, 105.02, 129.94, 168.81" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x8) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.3031, 5.1141, 6.9498, 11.107, 14.869, 20.54, 29.089, 41.982", \
          "5.7794, 6.6692, 8.6382, 12.973, 16.827, 22.581, 31.201, 44.15", \
          "7.2207, 8.2003, 10.338, 14.941, 18.959, 24.88, 33.659, 46.745", \
          "9.557, 10.678, 13.085, 18.15, 22.481, 28.763, 37.922, 51.381", \
          "13.363, 14.709, 17.543, 23.337, 28.178, 35.08, 44.968, 59.229", \
          "19.66, 21.33, 24.817, 31.768, 37.415, 45.297, 56.362, 72.016", \
          "24.344, 26.196, 30.081, 37.807, 44.022, 52.595, 64.483, 81.111", \
          "30.621, 32.653, 36.953, 45.562, 52.466, 61.908, 74.838, 92.69" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.2818, 6.363, 8.8205, 14.404, 19.463, 27.09, 38.589, 55.931", \
          "5.2708, 6.3781, 8.8809, 14.529, 19.624, 27.285, 38.816, 56.183", \
          "5.1957, 6.3443, 8.9177, 14.664, 19.812, 27.524, 39.099, 56.503", \
          "4.9005, 6.1428, 8.879, 14.852, 20.123, 27.951, 39.629, 57.118", \
          "3.9735, 5.408, 8.4926, 14.978, 20.534, 28.638, 40.56, 58.252", \
          "1.5372, 3.3135, 7.0515, 14.578, 20.758, 29.491, 41.998, 60.191", \
          "-0.71907, 1.3029, 5.5219, 13.855, 20.545, 29.82, 42.854, 61.519", \
          "-4.0609, -1.7257, 3.1074, 12.487, 19.86, 29.882, 43.674, 63.048" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "7.0572, 8.8488, 12.926, 22.204, 30.62, 43.317, 62.471, 91.364", \
          "8.6825, 10.472, 14.543, 23.807, 32.212, 44.891, 64.019, 92.876", \
          "10.792, 12.578, 16.642, 25.89, 34.279, 46.935, 66.03, 94.839", \
          "15.009, 16.789, 20.839, 30.053, 38.412, 51.023, 70.051, 98.764", \
          "23.429, 25.201, 29.227, 38.376, 46.675, 59.196, 78.091, 106.61", \
          "40.222, 41.987, 45.975, 55.007, 63.19, 75.534, 94.167, 122.31", \
          "54.085, 55.854, 59.824, 68.77, 76.861, 89.062, 107.48, 135.31", \
          "73.618, 75.408, 79.369, 88.21, 96.177, 108.18, 126.3, 153.69" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.0854, 8.6538, 14.503, 27.827, 39.926, 58.189, 85.756, 127.36", \
          "7.555, 10.079, 15.842, 29.02, 41.025, 59.188, 86.656, 128.17", \
          "9.4635, 11.931, 17.581, 30.57, 42.453, 60.486, 87.824, 129.22", \
          "13.28, 15.634, 21.06, 33.669, 45.31, 63.081, 90.161, 131.32", \
          "20.914, 23.039, 28.017, 39.868, 51.022, 68.271, 94.836, 135.53", \
          "36.182, 37.85, 41.931, 52.266, 62.447, 78.652, 104.19, 143.94", \
          "48.831, 50.12, 53.458, 62.536, 71.911, 87.251, 111.93, 150.9", \
          "66.718, 67.473, 69.76, 77.061, 85.296, 99.413, 122.88, 160.76" \
          );
        }
      }
    }
  }

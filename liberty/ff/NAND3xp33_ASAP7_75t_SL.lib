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
      capacitance : 0.55498;
      rise_capacitance : 0.52527;
      fall_capacitance : 0.58468;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52640;
      rise_capacitance : 0.51495;
      fall_capacitance : 0.53786;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.54697;
      rise_capacitance : 0.55279;
      fall_capacitance : 0.54115;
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
        cell_rise (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "3.45, 4.2669, 6.1172, 10.28, 14.046, 19.688, 28.225, 41.12", \
          "4.616, 5.5636, 7.5982, 11.952, 15.798, 21.505, 30.091, 43.024", \
          "5.5771, 6.7197, 9.0621, 13.784, 17.802, 23.657, 32.363, 45.387", \
          "6.7516, 8.223, 11.142, 16.675, 21.132, 27.398, 36.465, 49.782", \
          "8.1487, 10.076, 13.846, 20.771, 26.117, 33.33, 43.33, 57.49", \
          "9.0008, 11.207, 15.488, 23.297, 29.272, 37.224, 48.034, 63", \
          "10.053, 12.591, 17.45, 26.245, 32.952, 41.823, 53.721, 69.86", \
          "11.399, 14.342, 19.867, 29.723, 37.223, 47.139, 60.367, 78.07", \
          "13.212, 16.68, 23.014, 34.042, 42.382, 53.429, 68.184, 87.834" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.1086, 5.2193, 7.7422, 13.433, 18.585, 26.307, 37.994, 55.65", \
          "5.1228, 6.3604, 9.0586, 14.926, 20.152, 27.932, 39.664, 57.353", \
          "5.9487, 7.374, 10.364, 16.572, 21.953, 29.866, 41.703, 59.472", \
          "6.9493, 8.6884, 12.226, 19.189, 24.97, 33.251, 45.406, 63.431", \
          "8.1346, 10.307, 14.655, 22.928, 29.53, 38.67, 51.659, 70.424", \
          "8.8581, 11.296, 16.133, 25.247, 32.437, 42.259, 55.98, 75.461", \
          "9.7535, 12.508, 17.901, 27.959, 35.842, 46.52, 61.236, 81.772", \
          "10.901, 14.043, 20.078, 31.162, 39.803, 51.466, 67.415, 89.374", \
          "12.447, 16.093, 22.913, 35.138, 44.591, 57.333, 74.717, 98.472" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "3.9414, 5.743, 9.8659, 19.219, 27.709, 40.444, 59.727, 88.866", \
          "5.3808, 7.1866, 11.313, 20.669, 29.16, 41.895, 61.178, 90.317", \
          "7.2272, 9.046, 13.184, 22.547, 31.04, 43.778, 63.061, 92.202", \
          "10.847, 12.715, 16.896, 26.289, 34.791, 47.535, 66.823, 95.967", \
          "17.833, 19.869, 24.21, 33.713, 42.252, 55.021, 74.328, 103.48", \
          "23.378, 25.606, 30.138, 39.781, 48.366, 61.17, 80.501, 109.67", \
          "30.997, 33.553, 38.431, 48.338, 57.014, 69.884, 89.262, 118.47", \
          "41.253, 44.333, 49.806, 60.193, 69.04, 82.038, 101.51, 130.78", \
          "55.189, 59.068, 65.525, 76.775, 85.944, 99.186, 118.84, 148.23" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "7.5571, 10.133, 16.029, 29.405, 41.546, 59.758, 87.332, 129", \
          "8.8318, 11.408, 17.305, 30.681, 42.822, 61.034, 88.609, 130.28", \
          "10.483, 13.062, 18.96, 32.337, 44.479, 62.691, 90.266, 131.94", \
          "13.775, 16.359, 22.264, 35.647, 47.79, 66.004, 93.58, 135.25", \
          "20.307, 22.918, 28.85, 42.254, 54.405, 72.624, 100.2, 141.88", \
          "25.647, 28.293, 34.261, 47.693, 59.853, 78.079, 105.66, 147.34", \
          "33.175, 35.89, 41.932, 55.419, 67.599, 85.839, 113.43, 155.12", \
          "43.593, 46.447, 52.634, 66.232, 78.45, 96.718, 124.33, 166.03", \
          "58.12, 61.253, 67.733, 81.555, 93.85, 112.17, 139.83, 181.56" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.0468, 4.8563, 6.6973, 10.851, 14.612, 20.248, 28.776, 41.661", \
          "5.3635, 6.2664, 8.2462, 12.553, 16.381, 22.073, 30.646, 43.563", \
          "6.5741, 7.623, 9.8424, 14.451, 18.427, 24.248, 32.929, 45.93", \
          "8.2751, 9.5771, 12.255, 17.536, 21.889, 28.073, 37.078, 50.348", \
          "10.706, 12.357, 15.713, 22.153, 27.269, 34.283, 44.122, 58.161", \
          "12.391, 14.248, 18.004, 25.176, 30.828, 38.486, 49.044, 63.811", \
          "14.614, 16.707, 20.905, 28.882, 35.155, 43.607, 55.122, 70.943", \
          "17.588, 19.958, 24.647, 33.476, 40.414, 49.761, 62.438, 79.648", \
          "21.705, 24.422, 29.688, 39.434, 47.067, 57.372, 71.369, 90.292" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.6512, 5.7461, 8.2452, 13.9, 19.026, 26.71, 38.34, 55.911", \
          "5.1842, 6.3281, 8.8999, 14.636, 19.798, 27.512, 39.166, 56.755", \
          "5.6805, 6.9105, 9.6138, 15.5, 20.73, 28.502, 40.202, 57.826", \
          "6.2814, 7.6993, 10.71, 16.979, 22.394, 30.327, 42.159, 59.886", \
          "6.7481, 8.5011, 12.112, 19.231, 25.105, 33.468, 45.675, 63.706", \
          "6.8113, 8.7918, 12.832, 20.623, 26.897, 35.661, 48.242, 66.594", \
          "6.6834, 8.9364, 13.499, 22.151, 28.973, 38.322, 51.482, 70.359", \
          "6.2987, 8.8735, 14.048, 23.736, 31.255, 41.392, 55.384, 75.068", \
          "5.5674, 8.5362, 14.442, 25.352, 33.72, 44.863, 59.992, 80.86" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.5445, 7.3478, 11.475, 20.838, 29.337, 42.085, 61.388, 90.558", \
          "7.0382, 8.8422, 12.97, 22.334, 30.833, 43.581, 62.884, 92.054", \
          "8.9728, 10.779, 14.909, 24.275, 32.775, 45.524, 64.827, 93.997", \
          "12.824, 14.64, 18.78, 28.153, 36.656, 49.406, 68.711, 97.882", \
          "20.456, 22.309, 26.488, 35.892, 44.404, 57.163, 76.473, 105.65", \
          "26.682, 28.584, 32.815, 42.258, 50.785, 63.554, 82.871, 112.05", \
          "35.437, 37.438, 41.774, 51.298, 59.852, 72.641, 91.973, 121.16", \
          "47.511, 49.709, 54.253, 63.936, 72.546, 85.376, 104.74, 133.95", \
          "64.264, 66.857, 71.821, 81.826, 90.548, 103.46, 122.88, 152.13" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "7.1207, 9.6815, 15.543, 28.847, 40.926, 59.049, 86.497, 127.98", \
          "8.4554, 10.999, 16.826, 30.063, 42.095, 60.162, 87.549, 128.97", \
          "10.189, 12.711, 18.492, 31.643, 43.613, 61.608, 88.915, 130.26", \
          "13.655, 16.134, 21.823, 34.803, 46.65, 64.5, 91.647, 132.83", \
          "20.589, 22.979, 28.486, 41.123, 52.724, 70.284, 97.111, 137.97", \
          "26.309, 28.627, 33.982, 46.337, 57.734, 75.055, 101.62, 142.21", \
          "34.456, 36.671, 41.811, 53.763, 64.871, 81.851, 108.04, 148.25", \
          "45.896, 47.966, 52.804, 64.191, 74.892, 91.394, 117.05, 156.73", \
          "62.189, 64.054, 68.462, 79.042, 89.165, 104.99, 129.9, 168.81" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.3159, 5.1283, 6.9839, 11.187, 14.999, 20.715, 29.369, 42.446", \
          "5.8053, 6.6684, 8.5995, 12.886, 16.735, 22.482, 31.16, 44.255", \
          "7.3339, 8.2924, 10.38, 14.863, 18.807, 24.637, 33.383, 46.531", \
          "9.7101, 10.851, 13.275, 18.25, 22.466, 28.553, 37.525, 50.857", \
          "13.401, 14.792, 17.742, 23.656, 28.486, 35.226, 44.838, 58.742", \
          "16.052, 17.571, 20.817, 27.348, 32.643, 39.933, 50.138, 64.621", \
          "19.592, 21.229, 24.766, 31.967, 37.819, 45.823, 56.866, 72.232", \
          "24.356, 26.096, 29.895, 37.757, 44.214, 53.055, 65.171, 81.773", \
          "30.969, 32.793, 36.819, 45.297, 52.364, 62.119, 75.512, 93.726" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.5905, 5.6901, 8.2062, 13.914, 19.094, 26.863, 38.628, 56.406", \
          "4.7815, 5.8921, 8.4226, 14.144, 19.329, 27.103, 38.871, 56.651", \
          "4.935, 6.0747, 8.6452, 14.406, 19.608, 27.395, 39.173, 56.961", \
          "4.9954, 6.2226, 8.9208, 14.819, 20.081, 27.917, 39.732, 57.548", \
          "4.4683, 5.909, 8.9506, 15.266, 20.724, 28.729, 40.681, 58.602", \
          "3.6388, 5.2519, 8.5969, 15.325, 20.995, 29.193, 41.309, 59.358", \
          "2.102, 3.9321, 7.688, 15.034, 21.05, 29.576, 41.982, 60.269", \
          "-0.46671, 1.6099, 5.8693, 14.061, 20.596, 29.647, 42.542, 61.248", \
          "-4.567, -2.2297, 2.6029, 11.874, 19.142, 28.991, 42.679, 62.101" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.8086, 8.6166, 12.755, 22.143, 30.665, 43.449, 62.806, 92.059", \
          "8.4556, 10.259, 14.387, 23.754, 32.257, 45.013, 64.332, 93.533", \
          "10.594, 12.392, 16.507, 25.846, 34.324, 47.045, 66.313, 95.447", \
          "14.867, 16.655, 20.746, 30.029, 38.458, 51.108, 70.277, 99.274", \
          "23.403, 25.173, 29.218, 38.391, 46.722, 59.232, 78.202, 106.93", \
          "30.434, 32.192, 36.201, 45.286, 53.538, 65.933, 84.739, 113.24", \
          "40.431, 42.174, 46.138, 55.102, 63.242, 75.474, 94.048, 122.23", \
          "54.435, 56.166, 60.075, 68.876, 76.862, 88.866, 107.12, 134.86", \
          "74.31, 76.04, 79.888, 88.474, 96.245, 107.93, 125.72, 152.83" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.3569, 8.8947, 14.71, 27.927, 39.938, 57.966, 85.274, 126.56", \
          "7.8046, 10.292, 16.018, 29.107, 41.048, 59.01, 86.26, 127.49", \
          "9.6846, 12.107, 17.717, 30.64, 42.49, 60.365, 87.539, 128.71", \
          "13.445, 15.737, 21.114, 33.705, 45.373, 63.076, 90.098, 131.14", \
          "20.965, 22.997, 27.909, 39.835, 51.14, 68.499, 95.217, 136.01", \
          "27.169, 28.987, 33.515, 44.893, 55.898, 72.972, 99.439, 140.03", \
          "36.006, 37.517, 41.499, 52.096, 62.674, 79.344, 105.45, 145.75", \
          "48.414, 49.496, 52.71, 62.21, 72.189, 88.291, 113.9, 153.78", \
          "66.087, 66.557, 68.678, 76.616, 85.741, 101.03, 125.93, 165.22" \
          );
        }
      }
    }
  }

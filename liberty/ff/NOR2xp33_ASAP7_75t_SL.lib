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
      capacitance : 0.37345;
      rise_capacitance : 0.37576;
      fall_capacitance : 0.37114;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.37916;
      rise_capacitance : 0.39752;
      fall_capacitance : 0.36080;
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
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.0197, 5.4465, 8.6974, 11.641, 16.051, 22.718, 32.715, 47.849, 70.717", \
          "4.6581, 6.1662, 9.5136, 12.502, 16.95, 23.648, 33.668, 48.819, 71.7", \
          "5.2263, 6.8791, 10.411, 13.49, 18.018, 24.782, 34.853, 50.042, 72.95", \
          "5.8782, 7.8374, 11.808, 15.123, 19.873, 26.831, 37.06, 52.371, 75.368", \
          "6.3429, 8.8211, 13.637, 17.474, 22.764, 30.24, 40.924, 56.611, 79.901", \
          "6.3846, 9.2005, 14.608, 18.845, 24.585, 32.532, 43.666, 59.75, 83.366", \
          "6.2253, 9.4348, 15.542, 20.277, 26.609, 35.219, 47.03, 63.755, 87.926", \
          "5.8029, 9.4669, 16.367, 21.677, 28.725, 38.192, 50.945, 68.63, 93.691", \
          "5.0286, 9.2404, 17.048, 23.006, 30.881, 41.389, 55.376, 74.422, 100.85" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.6758, 6.1339, 9.4522, 12.454, 16.952, 23.75, 33.942, 49.37, 72.682", \
          "5.912, 7.4922, 10.965, 14.043, 18.606, 25.459, 35.694, 51.154, 74.489", \
          "7.0586, 8.8316, 12.583, 15.812, 20.519, 27.497, 37.834, 53.373, 76.767", \
          "8.6964, 10.807, 15.115, 18.691, 23.759, 31.085, 41.728, 57.52, 81.111", \
          "11.096, 13.674, 18.843, 23.033, 28.82, 36.932, 48.356, 64.867, 89.066", \
          "12.787, 15.641, 21.326, 25.91, 32.197, 40.914, 53.006, 70.196, 95.021", \
          "15.039, 18.206, 24.458, 29.477, 36.341, 45.801, 58.779, 76.944, 102.74", \
          "18.07, 21.602, 28.471, 33.95, 41.432, 51.726, 65.775, 85.223, 112.42", \
          "22.28, 26.266, 33.841, 39.812, 47.943, 59.13, 74.391, 95.417, 124.48" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.8159, 9.1215, 16.688, 23.555, 33.856, 49.443, 72.827, 108.24, 161.76", \
          "7.0912, 10.383, 17.921, 24.764, 35.034, 50.58, 73.914, 109.27, 162.73", \
          "8.7475, 12.022, 19.522, 26.335, 36.564, 52.056, 75.326, 110.61, 163.99", \
          "12.06, 15.299, 22.725, 29.476, 39.623, 55.009, 78.15, 113.28, 166.51", \
          "18.685, 21.854, 29.13, 35.759, 45.742, 60.915, 83.798, 118.64, 171.56", \
          "24.151, 27.261, 34.415, 40.943, 50.789, 65.787, 88.457, 123.06, 175.72", \
          "31.935, 34.963, 41.941, 48.325, 57.978, 72.726, 95.093, 129.35, 181.65", \
          "42.866, 45.778, 52.51, 58.692, 68.074, 82.47, 104.41, 138.18, 189.98", \
          "58.435, 61.182, 67.563, 73.457, 82.452, 96.348, 117.68, 150.76, 201.83" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.3303, 9.4153, 16.476, 22.883, 32.495, 47.035, 68.846, 101.87, 151.78", \
          "7.7897, 10.872, 17.924, 24.323, 33.921, 48.442, 70.224, 103.21, 153.06", \
          "9.6764, 12.758, 19.801, 26.19, 35.772, 50.268, 72.014, 104.94, 154.72", \
          "13.42, 16.511, 23.544, 29.916, 39.468, 53.916, 75.59, 108.42, 158.04", \
          "20.791, 23.939, 30.988, 37.337, 46.839, 61.198, 82.733, 115.35, 164.68", \
          "26.753, 29.989, 37.086, 43.429, 52.898, 67.19, 88.616, 121.07, 170.16", \
          "35.061, 38.486, 45.703, 52.057, 61.494, 75.702, 96.978, 129.2, 177.95", \
          "46.362, 50.178, 57.669, 64.076, 73.497, 87.608, 108.69, 140.59, 188.87", \
          "61.721, 66.346, 74.441, 81.002, 90.457, 104.47, 125.31, 156.77, 204.4" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "3.84, 4.4175, 5.2901, 8.5765, 11.546, 15.991, 22.71, 32.783, 48.03, 71.069", \
          "5.0405, 5.7005, 6.6694, 10.161, 13.222, 17.746, 24.526, 34.645, 49.926, 72.989", \
          "6.0579, 6.8399, 7.9611, 11.819, 15.068, 19.761, 26.686, 36.918, 52.285, 75.41", \
          "7.3586, 8.3427, 9.7318, 14.323, 18.006, 23.135, 30.465, 41.044, 56.691, 80.028", \
          "9.0229, 10.282, 12.045, 17.766, 22.228, 28.244, 36.517, 48.006, 64.466, 88.476", \
          "10.099, 11.524, 13.508, 19.908, 24.872, 31.518, 40.532, 52.817, 70.063, 94.779", \
          "11.474, 13.093, 15.331, 22.478, 27.999, 35.374, 45.313, 58.676, 77.076, 102.91", \
          "13.273, 15.13, 17.664, 25.628, 31.738, 39.898, 50.888, 65.576, 85.527, 113", \
          "15.732, 17.896, 20.799, 29.7, 36.435, 45.417, 57.541, 73.757, 95.655, 125.38" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.1644, 4.7502, 5.6362, 8.975, 11.991, 16.507, 23.33, 33.558, 49.039, 72.429", \
          "5.2378, 5.8996, 6.8766, 10.418, 13.53, 18.128, 25.018, 35.296, 50.815, 74.232", \
          "6.1213, 6.8962, 8.0167, 11.913, 15.211, 19.98, 27.017, 37.413, 53.02, 76.503", \
          "7.178, 8.1451, 9.5226, 14.13, 17.854, 23.053, 30.493, 41.236, 57.126, 80.824", \
          "8.3637, 9.6021, 11.352, 17.082, 21.571, 27.64, 36.004, 47.64, 64.332, 88.697", \
          "9.0431, 10.45, 12.428, 18.854, 23.847, 30.535, 39.621, 52.032, 69.49, 94.546", \
          "9.8487, 11.459, 13.706, 20.924, 26.488, 33.902, 43.89, 57.344, 75.918, 102.06", \
          "10.846, 12.709, 15.279, 23.397, 29.585, 37.798, 48.821, 63.556, 83.621, 111.34", \
          "12.159, 14.351, 17.334, 26.528, 33.412, 42.491, 54.65, 70.866, 92.795, 122.66" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.1151, 7.4323, 9.434, 17.03, 23.922, 34.262, 49.903, 73.365, 108.89, 162.57", \
          "7.4635, 8.7824, 10.786, 18.384, 25.278, 35.618, 51.26, 74.723, 110.25, 163.93", \
          "9.197, 10.521, 12.53, 20.137, 27.034, 37.376, 53.02, 76.484, 112.01, 165.69", \
          "12.607, 13.952, 15.982, 23.623, 30.532, 40.883, 56.533, 80.001, 115.53, 169.22", \
          "19.21, 20.635, 22.742, 30.513, 37.469, 47.855, 63.531, 87.017, 122.56, 176.25", \
          "24.46, 25.98, 28.184, 36.12, 43.136, 53.568, 69.277, 92.786, 128.34, 182.05", \
          "31.657, 33.352, 35.736, 43.986, 51.121, 61.642, 77.417, 100.97, 136.56, 190.29", \
          "41.272, 43.274, 45.979, 54.81, 62.168, 72.862, 88.766, 112.41, 148.07, 201.84", \
          "54.129, 56.648, 59.915, 69.803, 77.584, 88.61, 104.76, 128.59, 164.38, 218.24" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.9307, 6.1493, 8.0011, 15.028, 21.405, 30.97, 45.441, 67.146, 100.01, 149.68", \
          "6.2766, 7.4971, 9.3507, 16.38, 22.758, 32.324, 46.795, 68.501, 101.37, 151.03", \
          "8.0074, 9.234, 11.093, 18.131, 24.511, 34.079, 48.552, 70.259, 103.12, 152.79", \
          "11.412, 12.663, 14.544, 21.615, 28.006, 37.582, 52.059, 73.77, 106.64, 156.31", \
          "18.002, 19.345, 21.311, 28.511, 34.945, 44.552, 59.052, 80.778, 113.66, 163.33", \
          "23.225, 24.686, 26.762, 34.13, 40.621, 50.268, 64.797, 86.543, 119.44, 169.12", \
          "30.346, 32.036, 34.325, 42.025, 48.628, 58.357, 72.944, 94.73, 127.65, 177.35", \
          "39.75, 41.868, 44.562, 52.9, 59.722, 69.611, 84.312, 106.18, 139.15, 188.89", \
          "52.031, 54.944, 58.404, 67.974, 75.226, 85.432, 100.36, 122.39, 155.47, 205.28" \
          );
        }
      }
    }
  }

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
      capacitance : 0.37280;
      rise_capacitance : 0.37532;
      fall_capacitance : 0.37029;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.37787;
      rise_capacitance : 0.39673;
      fall_capacitance : 0.35901;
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
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.9031, 5.3365, 8.583, 11.522, 15.952, 22.632, 32.707, 47.903, 70.825", \
          "4.5841, 6.0962, 9.4274, 12.403, 16.863, 23.567, 33.659, 48.867, 71.798", \
          "5.2015, 6.8594, 10.364, 13.42, 17.95, 24.709, 34.844, 50.084, 73.037", \
          "5.9228, 7.8993, 11.831, 15.111, 19.846, 26.782, 37.059, 52.406, 75.437", \
          "6.4424, 8.9691, 13.754, 17.547, 22.808, 30.239, 40.947, 56.645, 79.946", \
          "6.4824, 9.3671, 14.757, 18.954, 24.67, 32.569, 43.719, 59.801, 83.412", \
          "6.2848, 9.5768, 15.671, 20.372, 26.69, 35.259, 47.087, 63.798, 87.946", \
          "5.7691, 9.5209, 16.398, 21.682, 28.741, 38.196, 50.999, 68.682, 93.715", \
          "4.8335, 9.1154, 16.844, 22.763, 30.667, 41.207, 55.302, 74.391, 100.81" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.3574, 5.8237, 9.1425, 12.145, 16.67, 23.491, 33.777, 49.29, 72.691", \
          "5.6892, 7.2816, 10.77, 13.861, 18.466, 25.356, 35.697, 51.252, 74.683", \
          "6.9219, 8.6795, 12.431, 15.682, 20.452, 27.497, 37.973, 53.639, 77.154", \
          "8.7758, 10.8, 15.014, 18.578, 23.706, 31.13, 41.975, 57.97, 81.76", \
          "11.536, 13.97, 18.909, 22.988, 28.745, 36.902, 48.552, 65.363, 89.916", \
          "13.39, 16.093, 21.525, 25.96, 32.157, 40.848, 53.12, 70.62, 95.877", \
          "15.68, 18.69, 24.714, 29.588, 36.331, 45.688, 58.755, 77.172, 103.43", \
          "18.565, 21.901, 28.607, 34.009, 41.426, 51.608, 65.669, 85.261, 112.86", \
          "22.289, 25.952, 33.393, 39.408, 47.634, 58.834, 74.129, 95.191, 124.51" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.6264, 8.9435, 16.493, 23.341, 33.674, 49.264, 72.785, 108.27, 161.82", \
          "6.9198, 10.222, 17.74, 24.564, 34.862, 50.407, 73.874, 109.3, 162.78", \
          "8.5995, 11.883, 19.36, 26.151, 36.405, 51.892, 75.289, 110.64, 164.03", \
          "11.959, 15.204, 22.601, 29.325, 39.489, 54.862, 78.118, 113.31, 166.53", \
          "18.678, 21.846, 29.082, 35.674, 45.659, 60.801, 83.777, 118.65, 171.54", \
          "24.244, 27.349, 34.451, 40.933, 50.771, 65.721, 88.465, 123.07, 175.69", \
          "32.116, 35.131, 42.044, 48.371, 57.999, 72.679, 95.094, 129.33, 181.56", \
          "43.248, 46.136, 52.783, 58.89, 68.221, 82.52, 104.47, 138.18, 189.85", \
          "58.991, 61.7, 67.969, 73.765, 82.678, 96.436, 117.73, 150.69, 201.58" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.3484, 9.4369, 16.465, 22.84, 32.458, 46.967, 68.854, 101.87, 151.68", \
          "7.8118, 10.898, 17.917, 24.283, 33.888, 48.377, 70.237, 103.22, 152.98", \
          "9.7016, 12.787, 19.798, 26.154, 35.743, 50.208, 72.033, 104.97, 154.67", \
          "13.446, 16.543, 23.547, 29.887, 39.446, 53.864, 75.621, 108.46, 158.03", \
          "20.798, 23.963, 30.993, 37.314, 46.825, 61.158, 82.784, 115.44, 164.76", \
          "26.759, 30.021, 37.108, 43.429, 52.911, 67.182, 88.705, 121.21, 170.33", \
          "35.001, 38.455, 45.678, 52.018, 61.477, 75.673, 97.06, 129.36, 178.2", \
          "46.314, 50.134, 57.646, 64.053, 73.51, 87.623, 108.84, 140.85, 189.31", \
          "61.698, 66.188, 74.278, 80.855, 90.37, 104.41, 125.41, 157.06, 204.99" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 0.67504, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.5048, 4.964, 6.277, 8.2493, 11.216, 15.683, 22.416, 32.567, 47.876, 70.966", \
          "4.7948, 6.4452, 7.878, 9.9771, 13.067, 17.645, 24.47, 34.694, 50.057, 73.187", \
          "5.9059, 7.7793, 9.3716, 11.66, 14.961, 19.754, 26.782, 37.181, 52.686, 75.925", \
          "7.4819, 9.7095, 11.561, 14.174, 17.865, 23.105, 30.606, 41.469, 57.391, 80.976", \
          "9.6005, 12.396, 14.66, 17.787, 22.107, 28.103, 36.487, 48.324, 65.245, 89.771", \
          "10.866, 14.048, 16.603, 20.095, 24.857, 31.383, 40.397, 52.971, 70.713, 96.092", \
          "12.278, 15.904, 18.814, 22.763, 28.088, 35.285, 45.089, 58.595, 77.416, 103.98", \
          "13.869, 17.974, 21.291, 25.792, 31.821, 39.869, 50.674, 65.348, 85.537, 113.67", \
          "15.717, 20.301, 24.054, 29.18, 36.052, 45.165, 57.242, 73.394, 95.299, 125.43" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 0.67504, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.6648, 5.153, 6.4951, 8.5136, 11.552, 16.13, 23.031, 33.437, 49.131, 72.805", \
          "4.8882, 6.5434, 7.9871, 10.11, 13.248, 17.914, 24.886, 35.347, 51.083, 74.786", \
          "5.9218, 7.7986, 9.3956, 11.695, 15.022, 19.873, 27.013, 37.616, 53.463, 77.249", \
          "7.2986, 9.5403, 11.404, 14.033, 17.745, 23.018, 30.586, 41.588, 57.781, 81.846", \
          "8.9679, 11.776, 14.064, 17.228, 21.595, 27.644, 36.087, 48.01, 65.1, 89.972", \
          "9.8574, 13.036, 15.613, 19.147, 23.975, 30.581, 39.68, 52.346, 70.225, 95.873", \
          "10.745, 14.341, 17.259, 21.246, 26.647, 33.952, 43.884, 57.52, 76.482, 103.26", \
          "11.61, 15.648, 18.948, 23.465, 29.561, 37.735, 48.713, 63.583, 83.966, 112.32", \
          "12.452, 16.924, 20.626, 25.729, 32.635, 41.863, 54.141, 70.561, 92.756, 123.18" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 0.67504, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.09, 9.4187, 12.438, 16.993, 23.863, 34.228, 49.863, 73.449, 109.03, 162.7", \
          "7.4686, 10.802, 13.822, 18.377, 25.246, 35.608, 51.237, 74.814, 110.38, 164.03", \
          "9.231, 12.579, 15.606, 20.165, 27.035, 37.395, 53.019, 76.585, 112.13, 165.76", \
          "12.67, 16.077, 19.129, 23.707, 30.589, 40.952, 56.57, 80.118, 115.64, 169.21", \
          "19.258, 22.865, 26.01, 30.666, 37.605, 48.001, 63.626, 87.154, 122.62, 176.1", \
          "24.482, 28.308, 31.563, 36.315, 43.33, 53.777, 69.426, 92.951, 128.38, 181.8", \
          "31.592, 35.773, 39.216, 44.143, 51.301, 61.853, 77.563, 101.1, 136.5, 189.83", \
          "41.233, 45.95, 49.703, 54.927, 62.346, 73.1, 88.942, 112.54, 147.92, 201.14", \
          "54.292, 59.763, 63.986, 69.695, 77.563, 88.687, 104.8, 128.54, 163.94, 217.05" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 0.67504, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.8106, 7.8952, 10.693, 14.914, 21.281, 30.886, 45.375, 67.232, 100.2, 149.94", \
          "6.1859, 9.2743, 12.073, 16.293, 22.658, 32.258, 46.739, 68.585, 101.54, 151.25", \
          "7.9473, 11.05, 13.854, 18.076, 24.44, 34.035, 48.508, 70.339, 103.27, 152.96", \
          "11.391, 14.554, 17.379, 21.616, 27.985, 37.578, 52.038, 73.843, 106.73, 156.36", \
          "17.996, 21.38, 24.293, 28.595, 35.006, 44.614, 59.063, 80.827, 113.64, 163.15", \
          "23.221, 26.866, 29.891, 34.281, 40.753, 50.395, 64.849, 86.59, 119.35, 168.76", \
          "30.286, 34.391, 37.622, 42.181, 48.777, 58.496, 72.98, 94.706, 127.4, 176.69", \
          "39.75, 44.621, 48.219, 53.091, 59.929, 69.811, 84.381, 106.11, 138.73, 187.86", \
          "52.315, 58.393, 62.612, 68.042, 75.333, 85.543, 100.31, 122.11, 154.67, 203.61" \
          );
        }
      }
    }
  }

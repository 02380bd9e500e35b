  cell (INVx1_ASAP7_75t_SL) {
    area : 0.04374;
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
      capacitance : 0.67699;
      rise_capacitance : 0.68327;
      fall_capacitance : 0.67070;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!A";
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
          "1.8477, 2.4199, 3.6889, 4.8238, 6.5249, 9.0805, 12.927, 18.722, 27.458", \
          "2.8886, 3.5952, 5.0765, 6.3403, 8.1743, 10.856, 14.813, 20.699, 29.506", \
          "3.8329, 4.6682, 6.3709, 7.7897, 9.8072, 12.692, 16.856, 22.935, 31.909", \
          "5.2695, 6.318, 8.3728, 10.034, 12.349, 15.592, 20.166, 26.683, 36.086", \
          "7.4034, 8.7925, 11.435, 13.493, 16.28, 20.083, 25.326, 32.626, 42.903", \
          "8.8448, 10.446, 13.495, 15.843, 18.975, 23.177, 28.883, 36.73, 47.651", \
          "10.657, 12.481, 15.999, 18.707, 22.283, 27.005, 33.304, 41.835, 53.559", \
          "12.997, 15.04, 19.06, 22.189, 26.315, 31.706, 38.777, 48.181, 60.906", \
          "16.104, 18.346, 22.868, 26.453, 31.217, 37.437, 45.504, 56.042, 70.042" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "1.9175, 2.4341, 3.5837, 4.614, 6.1599, 8.4839, 11.983, 17.256, 25.207", \
          "2.6187, 3.2904, 4.6527, 5.7953, 7.4456, 9.8597, 13.432, 18.76, 26.752", \
          "2.9718, 3.8391, 5.5171, 6.8538, 8.7055, 11.312, 15.053, 20.52, 28.619", \
          "3.0916, 4.2401, 6.4261, 8.121, 10.391, 13.448, 17.635, 23.506, 31.943", \
          "2.7206, 4.2192, 7.0508, 9.2435, 12.163, 16.025, 21.132, 27.966, 37.32", \
          "2.246, 3.9551, 7.1472, 9.6163, 12.915, 17.288, 23.051, 30.656, 40.831", \
          "1.4939, 3.4553, 7.0434, 9.7993, 13.49, 18.41, 24.922, 33.487, 44.782", \
          "0.36662, 2.6462, 6.6904, 9.7484, 13.835, 19.312, 26.619, 36.283, 48.98", \
          "-1.2761, 1.4221, 6.0226, 9.4131, 13.905, 19.93, 28.034, 38.862, 53.175" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "2.9977, 4.1981, 6.925, 9.397, 13.125, 18.748, 27.23, 40.025, 59.326", \
          "4.3436, 5.5785, 8.3453, 10.835, 14.579, 20.214, 28.705, 41.507, 60.813", \
          "5.9659, 7.2527, 10.093, 12.623, 16.402, 22.069, 30.585, 43.406, 62.725", \
          "9.056, 10.421, 13.401, 16.019, 19.893, 25.648, 34.243, 47.127, 66.495", \
          "15.054, 16.504, 19.673, 22.44, 26.496, 32.454, 41.251, 54.32, 73.844", \
          "19.969, 21.456, 24.721, 27.577, 31.755, 37.867, 46.839, 60.085, 79.771", \
          "26.891, 28.41, 31.764, 34.709, 39.021, 45.317, 54.517, 68.016, 87.955", \
          "36.658, 38.203, 41.634, 44.662, 49.108, 55.605, 65.079, 78.914, 99.219", \
          "50.453, 52.018, 55.513, 58.614, 63.184, 69.883, 79.659, 93.901, 114.7" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "2.4721, 3.4985, 5.8312, 7.9462, 11.136, 15.948, 23.206, 34.155, 50.671", \
          "3.7814, 4.8364, 7.198, 9.3249, 12.524, 17.343, 24.607, 35.559, 52.078", \
          "5.3665, 6.4766, 8.9039, 11.061, 14.287, 19.126, 26.405, 37.369, 53.896", \
          "8.3451, 9.5648, 12.15, 14.392, 17.696, 22.604, 29.937, 40.942, 57.499", \
          "14.007, 15.383, 18.254, 20.682, 24.183, 29.28, 36.781, 47.924, 64.586", \
          "18.589, 20.048, 23.098, 25.664, 29.329, 34.601, 42.272, 53.563, 70.348", \
          "25.004, 26.541, 29.78, 32.506, 36.379, 41.895, 49.821, 61.355, 78.349", \
          "34.019, 35.625, 39.048, 41.946, 46.061, 51.887, 60.17, 72.073, 89.41", \
          "46.722, 48.386, 51.975, 55.042, 59.416, 65.606, 74.349, 86.771, 104.63" \
          );
        }
      }
    }
  }

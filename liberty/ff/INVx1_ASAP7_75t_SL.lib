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
      capacitance : 0.67892;
      rise_capacitance : 0.68651;
      fall_capacitance : 0.67132;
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
        cell_rise (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "2.1439, 2.7031, 3.9609, 6.7782, 9.3227, 13.132, 18.895, 27.6", \
          "3.1579, 3.8523, 5.2997, 8.3117, 10.938, 14.813, 20.626, 29.368", \
          "3.9987, 4.8674, 6.599, 9.9629, 12.758, 16.781, 22.714, 31.549", \
          "5.1649, 6.2923, 8.4948, 12.561, 15.756, 20.166, 26.449, 35.574", \
          "6.949, 8.4113, 11.242, 16.384, 20.307, 25.53, 32.651, 42.564", \
          "8.2692, 9.9378, 13.134, 18.915, 23.313, 29.122, 36.92, 47.543", \
          "10.075, 11.996, 15.613, 22.085, 27.009, 33.506, 42.165, 53.77", \
          "12.551, 14.794, 18.907, 26.121, 31.594, 38.835, 48.488, 61.332", \
          "16.034, 18.704, 23.443, 31.492, 37.536, 45.552, 56.288, 70.589" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "1.9989, 2.5118, 3.6623, 6.2316, 8.5486, 12.016, 17.258, 25.175", \
          "2.6684, 3.3309, 4.7018, 7.5107, 9.932, 13.485, 18.794, 26.761", \
          "2.9874, 3.831, 5.5131, 8.7347, 11.365, 15.106, 20.573, 28.664", \
          "3.0757, 4.1727, 6.3403, 10.337, 13.433, 17.644, 23.55, 32.017", \
          "2.7002, 4.1134, 6.8983, 12.009, 15.898, 21.029, 27.924, 37.358", \
          "2.2439, 3.8502, 6.9903, 12.74, 17.12, 22.879, 30.532, 40.797", \
          "1.5236, 3.367, 6.9158, 13.353, 18.264, 24.735, 33.311, 44.679", \
          "0.45755, 2.6023, 6.6389, 13.818, 19.277, 26.496, 36.1, 48.801", \
          "-1.1025, 1.4461, 6.1044, 14.131, 20.162, 28.15, 38.839, 53.048" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "2.2811, 3.4898, 6.2601, 12.551, 18.263, 26.833, 39.808, 59.417", \
          "3.6872, 4.909, 7.6881, 13.984, 19.697, 28.267, 41.243, 60.852", \
          "5.4006, 6.6626, 9.4841, 15.811, 21.536, 30.113, 43.095, 62.708", \
          "8.6383, 9.9837, 12.928, 19.373, 25.143, 33.756, 46.764, 66.396", \
          "14.82, 16.261, 19.439, 26.204, 32.124, 40.864, 53.972, 73.68", \
          "19.81, 21.274, 24.592, 31.627, 37.699, 46.578, 59.804, 79.604", \
          "26.853, 28.297, 31.742, 39.122, 45.419, 54.523, 67.953, 87.922", \
          "36.686, 38.047, 41.57, 49.337, 55.939, 65.377, 79.134, 99.391", \
          "50.642, 51.833, 55.345, 63.5, 70.478, 80.377, 94.631, 115.36" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "2.4846, 3.5088, 5.8499, 11.158, 15.975, 23.2, 34.14, 50.673", \
          "3.7941, 4.8468, 7.2171, 12.547, 17.371, 24.602, 35.546, 52.081", \
          "5.3788, 6.4866, 8.923, 14.309, 19.155, 26.401, 37.357, 53.9", \
          "8.3563, 9.5731, 12.168, 17.719, 22.633, 29.934, 40.931, 57.505", \
          "14.017, 15.389, 18.268, 24.203, 29.307, 36.777, 47.912, 64.593", \
          "18.578, 20.032, 23.09, 29.324, 34.604, 42.242, 53.528, 70.331", \
          "25.011, 26.541, 29.789, 36.39, 41.914, 49.808, 61.338, 78.354", \
          "33.988, 35.586, 39.015, 46.026, 51.858, 60.107, 72.005, 89.365", \
          "46.726, 48.381, 51.975, 59.413, 65.608, 74.315, 86.734, 104.62" \
          );
        }
      }
    }
  }

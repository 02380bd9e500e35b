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
    cell_leakage_power : 2089.8;
    leakage_power () {
      when : "!A";
      value : 2056.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 2122.7;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.66604;
      rise_capacitance : 0.67466;
      fall_capacitance : 0.65743;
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
        cell_rise (delay_template_12x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 190, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "2.1439, 2.7031, 3.9609, 6.7782, 9.3227, 13.132, 18.895, 22.807, 27.6", \
          "3.1579, 3.8523, 5.2997, 8.3117, 10.938, 14.813, 20.626, 24.558, 29.368", \
          "3.9987, 4.8674, 6.599, 9.9629, 12.758, 16.781, 22.714, 26.696, 31.549", \
          "5.1649, 6.2923, 8.4948, 12.561, 15.756, 20.166, 26.449, 30.584, 35.574", \
          "5.949, 7.2336, 9.7335, 14.298, 17.816, 22.571, 29.194, 33.488, 38.625", \
          "6.949, 8.4113, 11.242, 16.384, 20.307, 25.53, 32.651, 37.191, 42.564", \
          "8.2692, 9.9378, 13.134, 18.915, 23.313, 29.122, 36.92, 41.816, 47.543", \
          "10.075, 11.996, 15.613, 22.085, 27.009, 33.506, 42.165, 47.543, 53.77", \
          "11.206, 13.276, 17.128, 23.961, 29.156, 36.018, 45.157, 50.817, 57.348", \
          "12.551, 14.794, 18.907, 26.121, 31.594, 38.835, 48.488, 54.459, 61.332", \
          "14.148, 16.589, 20.996, 28.615, 34.371, 41.999, 52.188, 58.492, 65.74", \
          "16.034, 18.704, 23.443, 31.492, 37.536, 45.552, 56.288, 62.94, 70.589" \
          );
        }
        cell_fall (delay_template_12x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 190, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "1.9989, 2.5118, 3.6623, 6.2316, 8.5486, 12.016, 17.258, 20.816, 25.175", \
          "2.6684, 3.3309, 4.7018, 7.5107, 9.932, 13.485, 18.794, 22.38, 26.761", \
          "2.9874, 3.831, 5.5131, 8.7347, 11.365, 15.106, 20.573, 24.224, 28.664", \
          "3.0757, 4.1727, 6.3403, 10.337, 13.433, 17.644, 23.55, 27.399, 32.017", \
          "2.9625, 4.209, 6.6714, 11.192, 14.647, 19.257, 25.573, 29.619, 34.423", \
          "2.7002, 4.1134, 6.8983, 12.009, 15.898, 21.029, 27.924, 32.265, 37.358", \
          "2.2439, 3.8502, 6.9903, 12.74, 17.12, 22.879, 30.532, 35.285, 40.797", \
          "1.5236, 3.367, 6.9158, 13.353, 18.264, 24.735, 33.311, 38.598, 44.679", \
          "1.044, 3.0272, 6.806, 13.604, 18.785, 25.625, 34.702, 40.293, 46.708", \
          "0.45755, 2.6023, 6.6389, 13.818, 19.277, 26.496, 36.1, 42.018, 48.801", \
          "-0.25236, 2.0795, 6.4073, 13.995, 19.736, 27.34, 37.485, 43.748, 50.926", \
          "-1.1025, 1.4461, 6.1044, 14.131, 20.162, 28.15, 38.839, 45.456, 53.048" \
          );
        }
        rise_transition (delay_template_12x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 190, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "2.2811, 3.4898, 6.2601, 12.551, 18.263, 26.833, 39.808, 48.62, 59.417", \
          "3.6872, 4.909, 7.6881, 13.984, 19.697, 28.267, 41.243, 50.055, 60.852", \
          "5.4006, 6.6626, 9.4841, 15.811, 21.536, 30.113, 43.095, 51.909, 62.708", \
          "8.6383, 9.9837, 12.928, 19.373, 25.143, 33.756, 46.764, 55.588, 66.396", \
          "11.232, 12.629, 15.677, 22.249, 28.074, 36.733, 49.775, 58.614, 69.433", \
          "14.82, 16.261, 19.439, 26.204, 32.124, 40.864, 53.972, 62.837, 73.68", \
          "19.81, 21.274, 24.592, 31.627, 37.699, 46.578, 59.804, 68.719, 79.604", \
          "26.853, 28.297, 31.742, 39.122, 45.419, 54.523, 67.953, 76.957, 87.922", \
          "31.328, 32.74, 36.232, 43.802, 50.241, 59.496, 73.07, 82.14, 93.164", \
          "36.686, 38.047, 41.57, 49.337, 55.939, 65.377, 79.134, 88.288, 99.391", \
          "43.074, 44.363, 47.894, 55.86, 62.643, 72.296, 86.278, 95.541, 106.74", \
          "50.642, 51.833, 55.345, 63.5, 70.478, 80.377, 94.631, 104.03, 115.36" \
          );
        }
        fall_transition (delay_template_12x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 190, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "2.4846, 3.5088, 5.8499, 11.158, 15.975, 23.2, 34.14, 41.57, 50.673", \
          "3.7941, 4.8468, 7.2171, 12.547, 17.371, 24.602, 35.546, 42.977, 52.081", \
          "5.3788, 6.4866, 8.923, 14.309, 19.155, 26.401, 37.357, 44.792, 53.9", \
          "8.3563, 9.5731, 12.168, 17.719, 22.633, 29.934, 40.931, 48.383, 57.505", \
          "10.734, 12.025, 14.747, 20.455, 25.443, 32.807, 43.854, 51.326, 60.465", \
          "14.017, 15.389, 18.268, 24.203, 29.307, 36.777, 47.912, 55.422, 64.593", \
          "18.578, 20.032, 23.09, 29.324, 34.604, 42.242, 53.528, 61.102, 70.331", \
          "25.011, 26.541, 29.789, 36.39, 41.914, 49.808, 61.338, 69.024, 78.354", \
          "29.096, 30.662, 34.001, 40.803, 46.473, 54.53, 66.226, 73.99, 83.393", \
          "33.988, 35.586, 39.015, 46.026, 51.858, 60.107, 72.005, 79.868, 89.365", \
          "39.819, 41.447, 44.961, 52.187, 58.196, 66.662, 78.801, 86.786, 96.401", \
          "46.726, 48.381, 51.975, 59.413, 65.608, 74.315, 86.734, 94.865, 104.62" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_12x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 190, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "0.34137, 0.34085, 0.34112, 0.34332, 0.34572, 0.3495, 0.35535, 0.35936, 0.36429", \
          "0.37046, 0.36278, 0.35398, 0.34797, 0.34722, 0.34858, 0.35264, 0.35595, 0.36029", \
          "0.44134, 0.4267, 0.40582, 0.38481, 0.37706, 0.37249, 0.37179, 0.37317, 0.37585", \
          "0.60977, 0.58771, 0.55027, 0.50131, 0.47717, 0.45672, 0.44186, 0.43706, 0.43426", \
          "0.75752, 0.73222, 0.68621, 0.61904, 0.58204, 0.54753, 0.51877, 0.5075, 0.49873", \
          "0.96983, 0.94181, 0.8879, 0.80128, 0.74866, 0.6954, 0.64636, 0.62504, 0.60667", \
          "1.2725, 1.2423, 1.1815, 1.0757, 1.0057, 0.92942, 0.85299, 0.81715, 0.7843", \
          "1.7061, 1.6741, 1.6076, 1.484, 1.396, 1.2937, 1.183, 1.1276, 1.0743", \
          "1.9836, 1.9509, 1.882, 1.7505, 1.6539, 1.5382, 1.4086, 1.3418, 1.2762", \
          "2.3169, 2.2837, 2.2126, 2.0737, 1.9687, 1.8397, 1.6902, 1.6109, 1.5314", \
          "2.7154, 2.6816, 2.6087, 2.463, 2.3502, 2.2079, 2.038, 1.9455, 1.8508", \
          "3.1883, 3.1541, 3.0796, 2.9278, 2.8077, 2.6528, 2.4625, 2.3563, 2.2455" \
          );
        }
        fall_power (power_template_12x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 190, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "-0.086528, -0.086427, -0.085429, -0.08207, -0.078681, -0.073431, -0.065349, -0.059825, -0.053038", \
          "-0.055781, -0.061272, -0.068003, -0.072413, -0.072219, -0.069517, -0.06338, -0.058626, -0.052489", \
          "0.0083931, -0.0039613, -0.022425, -0.041825, -0.048909, -0.052543, -0.051592, -0.048979, -0.044691", \
          "0.16277, 0.14172, 0.10523, 0.056145, 0.031502, 0.010629, -0.0040242, -0.0082824, -0.010136", \
          "0.30039, 0.2751, 0.2285, 0.15914, 0.12035, 0.083992, 0.053891, 0.042385, 0.033815", \
          "0.50001, 0.47093, 0.41456, 0.32289, 0.26659, 0.20928, 0.15646, 0.13365, 0.11424", \
          "0.7865, 0.75422, 0.68903, 0.5747, 0.49853, 0.41519, 0.33141, 0.29217, 0.25635", \
          "1.1988, 1.1639, 1.0911, 0.95529, 0.85821, 0.74495, 0.62206, 0.56054, 0.50139", \
          "1.4632, 1.4273, 1.3513, 1.2057, 1.0984, 0.96969, 0.82512, 0.75056, 0.67728", \
          "1.7813, 1.7444, 1.6655, 1.5107, 1.3935, 1.2491, 1.0816, 0.99275, 0.90355", \
          "2.1618, 2.124, 2.0425, 1.8794, 1.7528, 1.5929, 1.4017, 1.2976, 1.1909", \
          "2.6136, 2.5752, 2.4914, 2.3206, 2.1853, 2.0106, 1.7956, 1.6756, 1.5504" \
          );
        }
      }
    }
  }

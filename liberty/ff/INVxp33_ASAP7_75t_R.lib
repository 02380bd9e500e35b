  cell (INVxp33_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 8.6937;
    leakage_power () {
      when : "!A";
      value : 12.39;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 4.9978;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.25221;
      rise_capacitance : 0.25258;
      fall_capacitance : 0.25183;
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
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.651, 6.6098, 8.3922, 11.083, 15.166, 21.39, 30.838, 45.121, 66.905, 100.14", \
          "6.5893, 8.8396, 10.779, 13.616, 17.824, 24.15, 33.674, 48.014, 69.836, 103.1", \
          "8.3845, 11.12, 13.353, 16.489, 20.977, 27.545, 37.263, 51.748, 73.677, 107.01", \
          "10.762, 14.364, 17.192, 21.001, 26.189, 33.425, 43.727, 58.684, 80.976, 114.58", \
          "12.207, 16.379, 19.633, 23.962, 29.746, 37.606, 48.5, 63.973, 86.682, 120.6", \
          "13.894, 18.707, 22.455, 27.421, 33.981, 42.721, 54.514, 70.82, 94.245, 128.74", \
          "15.945, 21.463, 25.756, 31.448, 38.949, 48.836, 61.903, 79.486, 104.08, 139.56", \
          "18.573, 24.879, 29.761, 36.246, 44.817, 56.1, 70.853, 90.278, 116.7, 153.83", \
          "22.019, 29.224, 34.736, 42.047, 51.749, 64.586, 81.369, 103.22, 132.27, 171.96", \
          "26.731, 35.028, 41.245, 49.43, 60.299, 74.782, 93.853, 118.68, 151.28, 194.76" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.3962, 6.1542, 7.7523, 10.163, 13.818, 19.387, 27.837, 40.612, 60.091, 89.81", \
          "6.1014, 8.1426, 9.8977, 12.458, 16.245, 21.922, 30.455, 43.289, 62.812, 92.56", \
          "7.6095, 10.112, 12.154, 15.011, 19.08, 25.005, 33.739, 46.727, 66.363, 96.192", \
          "9.4682, 12.79, 15.401, 18.908, 23.665, 30.258, 39.583, 53.056, 73.068, 103.18", \
          "10.511, 14.374, 17.388, 21.394, 26.724, 33.927, 43.842, 57.834, 78.273, 108.71", \
          "11.652, 16.13, 19.615, 24.224, 30.295, 38.344, 49.138, 63.96, 85.122, 116.14", \
          "12.955, 18.123, 22.133, 27.431, 34.39, 43.528, 55.547, 71.618, 93.946, 125.96", \
          "14.538, 20.499, 25.088, 31.146, 39.113, 49.561, 63.176, 81.017, 105.14, 138.8", \
          "16.535, 23.426, 28.655, 35.524, 44.565, 56.463, 71.97, 92.1, 118.75, 154.92", \
          "19.196, 27.251, 33.223, 40.981, 51.155, 64.593, 82.212, 105.11, 135.11, 174.93" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "6.0179, 10.173, 13.996, 19.799, 28.633, 42.129, 62.636, 93.659, 140.98, 213.19", \
          "7.4014, 11.614, 15.459, 21.28, 30.128, 43.634, 64.148, 95.175, 142.5, 214.71", \
          "9.0615, 13.423, 17.332, 23.206, 32.094, 45.63, 66.164, 97.206, 144.54, 216.76", \
          "11.872, 16.658, 20.773, 26.823, 35.855, 49.5, 70.114, 101.21, 148.59, 220.83", \
          "13.856, 19.043, 23.372, 29.619, 38.818, 52.597, 73.31, 104.48, 151.9, 224.18", \
          "16.309, 22.06, 26.721, 33.293, 42.782, 56.799, 77.698, 109, 156.52, 228.87", \
          "19.336, 25.82, 30.959, 38.033, 48, 62.433, 83.665, 115.22, 162.93, 235.4", \
          "23.137, 30.506, 36.289, 44.093, 54.81, 69.94, 91.761, 123.78, 171.83, 244.56", \
          "27.936, 36.269, 42.835, 51.61, 63.409, 79.625, 102.43, 135.25, 183.94, 257.13", \
          "34.237, 43.553, 51.005, 60.977, 74.239, 92.057, 116.42, 150.63, 200.44, 274.49" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.9791, 8.4507, 11.644, 16.492, 23.873, 35.149, 52.281, 78.199, 117.73, 178.06", \
          "6.2102, 9.731, 12.944, 17.808, 25.2, 36.484, 53.622, 79.543, 119.08, 179.41", \
          "7.6958, 11.344, 14.612, 19.52, 26.947, 38.256, 55.412, 81.346, 120.89, 181.23", \
          "10.238, 14.248, 17.69, 22.748, 30.296, 41.698, 58.921, 84.902, 124.48, 184.84", \
          "12.058, 16.406, 20.029, 25.254, 32.943, 44.457, 61.765, 87.806, 127.43, 187.81", \
          "14.341, 19.161, 23.062, 28.56, 36.494, 48.21, 65.673, 91.829, 131.53, 191.98", \
          "17.207, 22.635, 26.936, 32.854, 41.189, 53.256, 71, 97.369, 137.23, 197.78", \
          "20.876, 27.033, 31.868, 38.395, 47.357, 60.008, 78.248, 105.01, 145.16, 205.92", \
          "25.596, 32.542, 38.022, 45.353, 55.215, 68.773, 87.834, 115.27, 155.95, 217.11", \
          "31.895, 39.638, 45.843, 54.159, 65.232, 80.122, 100.49, 129.08, 170.71, 232.6" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "0.13876, 0.13903, 0.13928, 0.13965, 0.14023, 0.14112, 0.14246, 0.1445, 0.14761, 0.15235", \
          "0.13806, 0.13831, 0.13854, 0.13889, 0.13944, 0.1403, 0.14161, 0.14362, 0.1467, 0.15143", \
          "0.13759, 0.13776, 0.13793, 0.13822, 0.13868, 0.13944, 0.14066, 0.14259, 0.1456, 0.15026", \
          "0.13795, 0.13789, 0.13788, 0.13792, 0.1381, 0.13853, 0.13942, 0.14103, 0.14377, 0.14821", \
          "0.1393, 0.139, 0.13879, 0.13857, 0.13843, 0.13849, 0.13899, 0.14022, 0.14262, 0.14678", \
          "0.14246, 0.14177, 0.14125, 0.14062, 0.13995, 0.13938, 0.1392, 0.13975, 0.14152, 0.14515", \
          "0.14876, 0.14752, 0.14653, 0.14527, 0.14378, 0.14221, 0.14089, 0.14027, 0.14093, 0.1436", \
          "0.1603, 0.15832, 0.15669, 0.15453, 0.15184, 0.14875, 0.14564, 0.14309, 0.14183, 0.14276", \
          "0.17977, 0.17687, 0.17444, 0.17113, 0.16685, 0.16165, 0.15592, 0.1504, 0.14604, 0.144", \
          "0.2113, 0.20736, 0.204, 0.19933, 0.19308, 0.18514, 0.17584, 0.16601, 0.15685, 0.14997" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "-0.025188, -0.024935, -0.024702, -0.024347, -0.023806, -0.022979, -0.021722, -0.019818, -0.016912, -0.012477", \
          "-0.025848, -0.025617, -0.025401, -0.025068, -0.024553, -0.023754, -0.022523, -0.020644, -0.017759, -0.013341", \
          "-0.026334, -0.026168, -0.026002, -0.025732, -0.025291, -0.024574, -0.023426, -0.021622, -0.018802, -0.014435", \
          "-0.026156, -0.026195, -0.026191, -0.02613, -0.025943, -0.025511, -0.024656, -0.023128, -0.020549, -0.016379", \
          "-0.025078, -0.025332, -0.025503, -0.02567, -0.025765, -0.025659, -0.02515, -0.023956, -0.021677, -0.017755", \
          "-0.022462, -0.023053, -0.023499, -0.024033, -0.024593, -0.025039, -0.02513, -0.024534, -0.022803, -0.019347", \
          "-0.017149, -0.018226, -0.019079, -0.020168, -0.02145, -0.02278, -0.023868, -0.024299, -0.023546, -0.020941", \
          "-0.0073128, -0.0090477, -0.010465, -0.01234, -0.014676, -0.017347, -0.020013, -0.022144, -0.023078, -0.022005", \
          "0.0093575, 0.0068185, 0.0046955, 0.0018113, -0.0019258, -0.0064561, -0.011421, -0.016166, -0.019834, -0.021364", \
          "0.036451, 0.033, 0.030057, 0.025969, 0.020501, 0.013566, 0.0054612, -0.0030745, -0.010966, -0.016764" \
          );
        }
      }
    }
  }

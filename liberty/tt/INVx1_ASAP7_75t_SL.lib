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
    cell_leakage_power : 3458.3;
    leakage_power () {
      when : "!A";
      value : 2883.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 4032.7;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.60421;
      rise_capacitance : 0.61133;
      fall_capacitance : 0.59709;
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
        cell_rise (delay_template_10x8) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "2.8539, 3.588, 5.2573, 9.0669, 12.557, 17.824, 25.879, 38.118", \
          "3.9128, 4.8033, 6.6985, 10.746, 14.336, 19.685, 27.801, 40.085", \
          "4.8445, 5.9414, 8.1818, 12.67, 16.475, 22.009, 30.279, 42.679", \
          "6.1141, 7.5119, 10.311, 15.658, 19.96, 25.981, 34.69, 47.455", \
          "6.9615, 8.5422, 11.69, 17.636, 22.335, 28.783, 37.917, 51.064", \
          "8.0403, 9.8289, 13.365, 19.999, 25.19, 32.213, 41.965, 55.71", \
          "9.4633, 11.497, 15.465, 22.856, 28.618, 36.353, 46.94, 61.563", \
          "11.409, 13.747, 18.217, 26.429, 32.818, 41.383, 53.021, 68.854", \
          "14.079, 16.806, 21.879, 30.977, 38.019, 47.475, 60.318, 77.666", \
          "17.833, 21.084, 26.926, 37.032, 44.757, 55.135, 69.284, 88.404" \
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "2.5863, 3.2258, 4.6738, 7.9644, 10.973, 15.51, 22.445, 32.979", \
          "3.368, 4.176, 5.8753, 9.4412, 12.569, 17.203, 24.214, 34.803", \
          "3.8381, 4.8638, 6.9381, 11.002, 14.38, 19.237, 26.432, 37.165", \
          "4.1168, 5.4529, 8.1184, 13.125, 17.068, 22.489, 30.205, 41.378", \
          "4.1219, 5.644, 8.6727, 14.322, 18.703, 24.608, 32.818, 44.444", \
          "4.0035, 5.736, 9.1652, 15.542, 20.458, 27, 35.913, 48.237", \
          "3.7307, 5.7098, 9.5843, 16.754, 22.277, 29.595, 39.438, 52.767", \
          "3.2555, 5.5407, 9.9321, 17.958, 24.142, 32.345, 43.334, 58.016", \
          "2.5211, 5.1983, 10.211, 19.164, 26.031, 35.17, 47.446, 63.785", \
          "1.4236, 4.6287, 10.438, 20.452, 28.031, 38.132, 51.78, 70.015" \
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "3.4867, 5.0413, 8.6501, 17.018, 24.732, 36.402, 54.27, 81.433", \
          "4.737, 6.3191, 9.9537, 18.34, 26.06, 37.733, 55.604, 82.769", \
          "6.3523, 8.001, 11.705, 20.143, 27.88, 39.567, 57.446, 84.617", \
          "9.3145, 11.131, 15.037, 23.648, 31.448, 43.182, 61.094, 88.289", \
          "11.609, 13.566, 17.667, 26.467, 34.342, 46.133, 64.088, 91.314", \
          "14.697, 16.833, 21.214, 30.321, 38.327, 50.223, 68.258, 95.542", \
          "18.883, 21.23, 25.982, 35.558, 43.783, 55.863, 74.045, 101.44", \
          "24.664, 27.238, 32.448, 42.697, 51.273, 63.667, 82.111, 109.71", \
          "32.605, 35.403, 41.123, 52.252, 61.348, 74.243, 93.129, 121.08", \
          "43.75, 46.757, 53.007, 65.21, 75.028, 88.68, 108.29, 136.86" \
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "2.7478, 3.9997, 6.9061, 13.646, 19.859, 29.258, 43.648, 65.526", \
          "3.9676, 5.2409, 8.1659, 14.918, 21.135, 30.536, 44.929, 66.807", \
          "5.5658, 6.8954, 9.874, 16.663, 22.892, 32.302, 46.7, 68.583", \
          "8.5228, 10.013, 13.163, 20.082, 26.356, 35.798, 50.22, 72.118", \
          "10.812, 12.452, 15.783, 22.855, 29.183, 38.667, 53.118, 75.037", \
          "13.874, 15.725, 19.337, 26.672, 33.101, 42.661, 57.168, 79.127", \
          "17.982, 20.106, 24.128, 31.894, 38.501, 48.201, 62.814, 84.849", \
          "23.585, 26.035, 30.615, 39.055, 45.967, 55.92, 70.73, 92.911", \
          "31.187, 33.989, 39.259, 48.671, 56.072, 66.453, 81.614, 104.06", \
          "41.75, 44.908, 50.97, 61.694, 69.843, 80.927, 96.698, 119.63" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x8) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.25481, 0.25493, 0.25576, 0.25853, 0.26137, 0.2658, 0.27269, 0.28326", \
          "0.26329, 0.26065, 0.25752, 0.25618, 0.25731, 0.26037, 0.26623, 0.27604", \
          "0.29466, 0.28852, 0.27924, 0.26979, 0.26691, 0.2665, 0.2695, 0.27714", \
          "0.37443, 0.36393, 0.34537, 0.3201, 0.30768, 0.29785, 0.2923, 0.29286", \
          "0.44597, 0.43336, 0.40967, 0.37373, 0.35369, 0.33545, 0.32147, 0.31443", \
          "0.54963, 0.53516, 0.50654, 0.45896, 0.42956, 0.4, 0.37365, 0.35457", \
          "0.69814, 0.6821, 0.64907, 0.58976, 0.54982, 0.50627, 0.46311, 0.4262", \
          "0.91153, 0.89422, 0.85741, 0.78704, 0.73607, 0.67653, 0.61221, 0.55055", \
          "1.2126, 1.1943, 1.1545, 1.0744, 1.013, 0.93686, 0.84847, 0.7557", \
          "1.6426, 1.6235, 1.5813, 1.4931, 1.4221, 1.33, 1.2161, 1.0869" \
          );
        }
        fall_power (power_template_10x8) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.052383, -0.05236, -0.052013, -0.050786, -0.049525, -0.047554, -0.044488, -0.039791", \
          "-0.048044, -0.049923, -0.052007, -0.053007, -0.052599, -0.051279, -0.048693, -0.044336", \
          "-0.022843, -0.028149, -0.03531, -0.041764, -0.043672, -0.044216, -0.043059, -0.039741", \
          "0.04823, 0.03693, 0.019217, -0.0011601, -0.0099278, -0.01645, -0.020182, -0.020593", \
          "0.11532, 0.10033, 0.075134, 0.042928, 0.027477, 0.014644, 0.0054048, 0.00057333", \
          "0.21507, 0.19629, 0.16266, 0.11514, 0.089999, 0.067321, 0.048927, 0.036361", \
          "0.36054, 0.33817, 0.29577, 0.23005, 0.19192, 0.1549, 0.12212, 0.096608", \
          "0.57199, 0.54639, 0.49551, 0.40972, 0.35545, 0.29894, 0.24484, 0.1986", \
          "0.87246, 0.84417, 0.78571, 0.67981, 0.60744, 0.52693, 0.44401, 0.36716", \
          "1.3033, 1.2728, 1.2079, 1.083, 0.99168, 0.88373, 0.76451, 0.64522" \
          );
        }
      }
    }
  }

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
      capacitance : 0.60421;
      rise_capacitance : 0.61133;
      fall_capacitance : 0.59709;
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
    }
  }

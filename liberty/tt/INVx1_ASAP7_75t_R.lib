  cell (INVx1_ASAP7_75t_R) {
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
      capacitance : 0.53614;
      rise_capacitance : 0.53694;
      fall_capacitance : 0.53535;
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
        cell_rise (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "3.69, 4.7132, 5.6305, 7.0056, 9.077, 12.215, 16.994, 24.297, 35.483, 52.638", \
          "5.2938, 6.5624, 7.6581, 9.244, 11.544, 14.909, 19.892, 27.365, 38.684, 55.937", \
          "7.0465, 8.6025, 9.9249, 11.807, 14.471, 18.25, 23.663, 31.543, 43.212, 60.744", \
          "9.6099, 11.609, 13.27, 15.595, 18.834, 23.333, 29.597, 38.4, 50.98, 69.329", \
          "11.258, 13.586, 15.488, 18.118, 21.741, 26.725, 33.597, 43.124, 56.497, 75.633", \
          "13.153, 15.915, 18.138, 21.165, 25.27, 30.847, 38.457, 48.895, 63.335, 83.618", \
          "15.278, 18.595, 21.239, 24.793, 29.527, 35.85, 44.36, 55.908, 71.703, 93.547", \
          "17.616, 21.598, 24.778, 29.02, 34.591, 41.888, 51.528, 64.426, 81.877, 105.72", \
          "20.177, 24.903, 28.717, 33.819, 40.48, 49.07, 60.184, 74.771, 94.232, 120.53", \
          "23.029, 28.523, 33.037, 39.144, 47.155, 57.427, 70.498, 87.28, 109.24, 138.52", \
          "24.89, 30.821, 35.754, 42.491, 51.396, 62.841, 77.326, 95.712, 119.46, 150.78", \
          "26.948, 33.295, 38.641, 46.021, 55.875, 68.618, 84.732, 105.01, 130.85, 164.52" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "3.252, 4.1274, 4.9091, 6.0776, 7.833, 10.487, 14.524, 20.688, 30.127, 44.599", \
          "4.7096, 5.815, 6.7655, 8.1347, 10.11, 12.983, 17.219, 23.55, 33.119, 47.688", \
          "6.2875, 7.6554, 8.8151, 10.46, 12.777, 16.045, 20.694, 27.418, 37.328, 52.171", \
          "8.5866, 10.353, 11.819, 13.868, 16.714, 20.652, 26.103, 33.708, 44.495, 60.13", \
          "10.06, 12.123, 13.806, 16.13, 19.324, 23.706, 29.721, 38.005, 49.546, 65.939", \
          "11.744, 14.202, 16.175, 18.856, 22.485, 27.405, 34.096, 43.227, 55.773, 73.258", \
          "13.609, 16.579, 18.938, 22.096, 26.293, 31.886, 39.393, 49.543, 63.35, 82.308", \
          "15.615, 19.211, 22.064, 25.854, 30.812, 37.284, 45.811, 57.188, 72.518, 93.341", \
          "17.736, 22.041, 25.492, 30.083, 36.043, 43.691, 53.55, 66.452, 83.611, 106.7", \
          "19.983, 25.032, 29.153, 34.694, 41.914, 51.111, 62.75, 77.635, 97.055, 122.86", \
          "21.383, 26.86, 31.387, 37.532, 45.597, 55.885, 68.822, 85.162, 106.19, 133.85", \
          "22.875, 28.764, 33.695, 40.461, 49.43, 60.938, 75.383, 93.446, 116.37, 146.15" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "4.4066, 6.3741, 8.1992, 10.999, 15.294, 21.886, 32.006, 47.542, 71.394, 108.01", \
          "5.6375, 7.6569, 9.5073, 12.329, 16.642, 23.248, 33.378, 48.921, 72.778, 109.4", \
          "7.3252, 9.4867, 11.411, 14.3, 18.67, 25.32, 35.483, 51.049, 74.923, 111.56", \
          "10.105, 12.653, 14.8, 17.905, 22.466, 29.274, 39.558, 55.213, 79.149, 115.83", \
          "12.014, 14.91, 17.275, 20.607, 25.383, 32.375, 42.807, 58.573, 82.588, 119.32", \
          "14.336, 17.704, 20.392, 24.079, 29.209, 36.522, 47.219, 63.192, 87.36, 124.2", \
          "17.154, 21.111, 24.238, 28.443, 34.125, 41.969, 53.132, 69.48, 93.932, 130.98", \
          "20.613, 25.244, 28.92, 33.821, 40.306, 48.98, 60.918, 77.925, 102.9, 140.33", \
          "24.958, 30.296, 34.6, 40.362, 47.924, 57.811, 70.968, 89.082, 114.97, 153.12", \
          "30.576, 36.601, 41.564, 48.301, 57.191, 68.711, 83.661, 103.53, 130.98, 170.38", \
          "34.676, 41.074, 46.417, 53.747, 63.5, 76.161, 92.458, 113.74, 142.51, 183.05", \
          "39.561, 46.304, 52.011, 59.93, 70.582, 84.498, 102.36, 125.38, 155.87, 197.92" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "3.4369, 4.9756, 6.3971, 8.573, 11.907, 17.021, 24.868, 36.913, 55.403, 83.791", \
          "4.5106, 6.1336, 7.6016, 9.8218, 13.195, 18.34, 26.211, 38.273, 56.776, 85.171", \
          "5.912, 7.6901, 9.2553, 11.577, 15.048, 20.279, 28.219, 40.334, 58.876, 87.298", \
          "8.2509, 10.321, 12.085, 14.635, 18.346, 23.813, 31.964, 44.253, 62.928, 91.45", \
          "9.9403, 12.233, 14.151, 16.883, 20.801, 26.485, 34.847, 47.323, 66.153, 94.793", \
          "12.097, 14.69, 16.812, 19.788, 23.987, 29.981, 38.663, 51.442, 70.534, 99.386", \
          "14.833, 17.831, 20.229, 23.529, 28.104, 34.523, 43.663, 56.904, 76.424, 105.64", \
          "18.286, 21.823, 24.593, 28.331, 33.407, 40.393, 50.164, 64.072, 84.251, 114.06", \
          "22.646, 26.867, 30.133, 34.462, 40.214, 47.957, 58.57, 73.402, 94.543, 125.29", \
          "28.192, 33.23, 37.129, 42.243, 48.907, 57.668, 69.404, 85.475, 107.96, 140.08", \
          "32.15, 37.711, 42.041, 47.712, 55.044, 64.561, 77.125, 94.101, 117.57, 150.75", \
          "36.778, 42.88, 47.677, 53.974, 62.085, 72.499, 86.051, 104.1, 128.75, 163.19" \
          );
        }
      }
    }
  }

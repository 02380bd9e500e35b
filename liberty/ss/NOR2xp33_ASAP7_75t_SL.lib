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
      capacitance : 0.31435;
      rise_capacitance : 0.31225;
      fall_capacitance : 0.31644;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.31964;
      rise_capacitance : 0.32971;
      fall_capacitance : 0.30957;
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
        cell_rise (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "7.4906, 10.295, 12.889, 16.859, 22.938, 32.252, 46.528, 68.414, 101.97, 153.42", \
          "8.1351, 11.005, 13.634, 17.637, 23.745, 33.083, 47.377, 69.276, 102.84, 154.3", \
          "8.9551, 11.971, 14.685, 18.772, 24.955, 34.355, 48.698, 70.632, 104.22, 155.7", \
          "10.057, 13.426, 16.36, 20.676, 27.079, 36.672, 51.171, 73.226, 106.9, 158.44", \
          "11.129, 15.191, 18.6, 23.457, 30.426, 40.561, 55.538, 77.983, 111.96, 163.71", \
          "11.464, 16.016, 19.786, 25.081, 32.546, 43.2, 58.669, 81.541, 115.86, 167.88", \
          "11.535, 16.663, 20.871, 26.724, 34.861, 46.262, 62.493, 86.07, 120.99, 173.48", \
          "11.23, 17.015, 21.726, 28.24, 37.218, 49.624, 66.959, 91.635, 127.55, 180.86", \
          "10.421, 16.947, 22.216, 29.47, 39.427, 53.084, 71.903, 98.185, 135.66, 190.36", \
          "9.6521, 16.661, 22.28, 29.995, 40.572, 55.052, 74.911, 102.4, 141.13, 197", \
          "8.6158, 16.156, 22.146, 30.34, 41.559, 56.913, 77.921, 106.8, 147.07, 204.45" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "7.0534, 9.4705, 11.697, 15.096, 20.292, 28.243, 40.421, 59.082, 87.688, 131.54", \
          "8.5439, 11.116, 13.442, 16.946, 22.243, 30.283, 42.534, 61.252, 89.898, 133.78", \
          "10.336, 13.169, 15.682, 19.403, 24.933, 33.2, 45.652, 64.536, 93.311, 137.29", \
          "12.999, 16.257, 19.098, 23.238, 29.265, 38.077, 51.073, 70.452, 99.641, 143.94", \
          "16.941, 20.829, 24.167, 28.965, 35.834, 45.671, 59.831, 80.419, 110.75, 156.04", \
          "19.567, 23.88, 27.552, 32.789, 40.226, 50.783, 65.822, 87.414, 118.8, 165.08", \
          "22.758, 27.584, 31.665, 37.44, 45.568, 57.003, 73.136, 96.041, 128.9, 176.69", \
          "26.664, 32.087, 36.659, 43.091, 52.067, 64.569, 82.034, 106.58, 141.38, 191.31", \
          "31.523, 37.599, 42.737, 49.953, 59.963, 73.772, 92.859, 119.41, 156.65, 209.43", \
          "34.95, 41.419, 46.912, 54.638, 65.343, 80.048, 100.25, 128.16, 167.08, 221.88", \
          "38.934, 45.792, 51.649, 59.913, 71.374, 87.078, 108.53, 137.98, 178.77, 235.86" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "11.121, 17.492, 23.405, 32.472, 46.376, 67.696, 100.39, 150.52, 227.4, 345.3", \
          "12.195, 18.561, 24.469, 33.528, 47.419, 68.722, 101.39, 151.49, 228.33, 346.17", \
          "13.925, 20.283, 26.183, 35.229, 49.101, 70.375, 103, 153.05, 229.82, 347.59", \
          "17.371, 23.719, 29.605, 38.627, 52.462, 73.68, 106.23, 156.17, 232.81, 350.41", \
          "24.21, 30.557, 36.423, 45.405, 59.17, 80.281, 112.68, 162.41, 238.77, 356.07", \
          "29.822, 36.189, 42.047, 51.002, 64.715, 85.74, 118.01, 167.57, 243.72, 360.75", \
          "37.68, 44.102, 49.962, 58.89, 72.537, 93.448, 125.54, 174.86, 250.7, 367.37", \
          "48.639, 55.193, 61.081, 69.991, 83.561, 104.32, 136.18, 185.16, 260.57, 376.72", \
          "63.847, 70.685, 76.658, 85.582, 99.075, 119.65, 151.19, 199.71, 274.51, 389.94", \
          "75.296, 82.425, 88.497, 97.462, 110.92, 131.37, 162.68, 210.85, 285.2, 400.07", \
          "89.072, 96.634, 102.87, 111.91, 125.36, 145.67, 176.71, 224.48, 298.27, 412.47" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "10.438, 15.367, 19.941, 26.954, 37.709, 54.198, 79.483, 118.25, 177.7, 268.86", \
          "11.749, 16.681, 21.256, 28.27, 39.022, 55.509, 80.787, 119.55, 178.98, 270.12", \
          "13.836, 18.782, 23.363, 30.38, 41.134, 57.617, 82.887, 121.63, 181.04, 272.14", \
          "17.92, 22.922, 27.528, 34.565, 45.33, 61.814, 87.073, 125.79, 185.16, 276.19", \
          "25.783, 30.975, 35.677, 42.795, 53.62, 70.136, 95.396, 134.08, 193.37, 284.26", \
          "32.044, 37.449, 42.264, 49.485, 60.39, 76.96, 102.24, 140.91, 200.14, 290.93", \
          "40.595, 46.348, 51.359, 58.765, 69.826, 86.507, 111.85, 150.52, 209.69, 300.35", \
          "52.225, 58.512, 63.845, 71.572, 82.916, 99.816, 125.29, 164.01, 223.13, 313.61", \
          "68.016, 75.065, 80.894, 89.142, 100.98, 118.28, 144.05, 182.9, 241.99, 332.28", \
          "79.767, 87.374, 93.588, 102.26, 114.52, 132.2, 158.24, 197.25, 256.37, 346.54", \
          "93.853, 102.09, 108.77, 117.98, 130.79, 148.97, 175.4, 214.66, 273.86, 363.92" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.25607, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "6.8093, 7.9328, 9.6447, 12.255, 16.24, 22.332, 31.655, 45.937, 67.824, 101.38, 152.82", \
          "7.9823, 9.1824, 10.988, 13.704, 17.797, 23.992, 33.405, 47.758, 69.7, 103.29, 154.76", \
          "9.3177, 10.633, 12.591, 15.497, 19.81, 26.236, 35.872, 50.421, 72.522, 106.24, 157.8", \
          "11.197, 12.691, 14.892, 18.12, 22.84, 29.748, 39.909, 54.981, 77.554, 111.66, 163.53", \
          "12.384, 14, 16.367, 19.812, 24.816, 32.081, 42.666, 58.202, 81.237, 115.76, 167.97", \
          "13.738, 15.514, 18.09, 21.806, 27.157, 34.863, 45.993, 62.165, 85.88, 121.07, 173.86", \
          "15.229, 17.213, 20.064, 24.128, 29.912, 38.159, 49.963, 66.954, 91.609, 127.78, 181.51", \
          "16.782, 19.038, 22.249, 26.77, 33.113, 42.036, 54.667, 72.675, 98.548, 136.09, 191.22", \
          "18.28, 20.874, 24.544, 29.663, 36.743, 46.54, 60.204, 79.457, 106.85, 146.19, 203.31", \
          "19.573, 22.559, 26.786, 32.657, 40.694, 51.642, 66.641, 87.448, 116.7, 158.28, 218.04", \
          "20.169, 23.399, 27.986, 34.363, 43.071, 54.848, 70.817, 92.73, 123.27, 166.4, 228", \
          "20.605, 24.083, 29.045, 35.968, 45.423, 58.155, 75.26, 98.468, 130.48, 175.35, 239.05" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.25607, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "6.3053, 7.2761, 8.7525, 11, 14.425, 19.657, 27.658, 39.909, 58.681, 87.455, 131.57", \
          "7.7133, 8.771, 10.354, 12.723, 16.275, 21.626, 29.732, 42.069, 60.906, 89.727, 133.87", \
          "9.3396, 10.528, 12.284, 14.869, 18.673, 24.292, 32.658, 45.226, 64.252, 93.218, 137.47", \
          "11.668, 13.061, 15.096, 18.048, 22.317, 28.489, 37.462, 50.636, 70.216, 99.647, 144.26", \
          "13.16, 14.694, 16.919, 20.124, 24.718, 31.3, 40.759, 54.469, 74.586, 104.51, 149.53", \
          "14.895, 16.608, 19.073, 22.591, 27.588, 34.677, 44.762, 59.202, 80.105, 110.8, 156.51", \
          "16.873, 18.813, 21.583, 25.497, 30.995, 38.712, 49.575, 64.957, 86.94, 118.77, 165.57", \
          "19.081, 21.298, 24.45, 28.868, 35.002, 43.502, 55.325, 71.881, 95.267, 128.67, 177.11", \
          "21.507, 24.046, 27.656, 32.697, 39.637, 49.132, 62.154, 80.158, 105.3, 140.77, 191.5", \
          "24.171, 27.058, 31.185, 36.96, 44.889, 55.641, 70.185, 89.996, 117.3, 155.37, 209.12", \
          "25.867, 28.961, 33.403, 39.646, 48.232, 59.851, 75.468, 96.552, 125.35, 165.21, 221.1", \
          "27.7, 30.995, 35.753, 42.478, 51.767, 64.346, 81.183, 103.73, 134.25, 176.14, 234.45" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.25607, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "11.502, 14.016, 17.871, 23.781, 32.843, 46.737, 68.043, 100.71, 150.8, 227.62, 345.4", \
          "12.715, 15.232, 19.09, 25.002, 34.065, 47.959, 69.261, 101.92, 152.01, 228.8, 346.56", \
          "14.63, 17.16, 21.03, 26.953, 36.022, 49.919, 71.219, 103.87, 153.94, 230.71, 348.43", \
          "18.33, 20.905, 24.82, 30.783, 39.884, 53.802, 75.109, 107.76, 157.8, 234.52, 352.17", \
          "21.284, 23.91, 27.878, 33.891, 43.034, 56.982, 78.306, 110.95, 160.98, 237.67, 355.26", \
          "25.323, 28.034, 32.093, 38.196, 47.418, 61.426, 82.789, 115.45, 165.47, 242.12, 359.63", \
          "30.812, 33.656, 37.867, 44.125, 53.489, 67.613, 89.056, 121.76, 171.77, 248.37, 365.78", \
          "38.246, 41.286, 45.729, 52.238, 61.846, 76.181, 97.783, 130.58, 180.62, 257.18, 374.46", \
          "48.305, 51.61, 56.385, 63.276, 73.279, 87.978, 109.87, 142.87, 193.01, 269.54, 386.66", \
          "61.959, 65.591, 70.803, 78.229, 88.829, 104.12, 126.53, 159.92, 210.27, 286.84, 403.8", \
          "72.147, 75.992, 81.501, 89.315, 100.37, 116.14, 139, 172.74, 223.33, 299.98, 416.86", \
          "84.403, 88.47, 94.3, 102.55, 114.14, 130.51, 153.96, 188.19, 239.12, 315.92, 432.75" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.25607, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "7.934, 9.8821, 12.869, 17.448, 24.468, 35.234, 51.74, 77.05, 115.86, 175.37, 266.62", \
          "9.1947, 11.147, 14.138, 18.721, 25.743, 36.51, 53.016, 78.324, 117.13, 176.63, 267.87", \
          "11.186, 13.155, 16.16, 20.754, 27.786, 38.558, 55.066, 80.373, 119.17, 178.67, 269.89", \
          "15.032, 17.056, 20.114, 24.754, 31.822, 42.62, 59.143, 84.455, 123.25, 182.72, 273.91", \
          "18.1, 20.187, 23.307, 28.004, 35.119, 45.951, 62.497, 87.821, 126.62, 186.08, 277.25", \
          "22.288, 24.481, 27.712, 32.511, 39.713, 50.613, 67.206, 92.556, 131.36, 190.81, 281.95", \
          "27.968, 30.331, 33.745, 38.723, 46.084, 57.111, 73.797, 99.206, 138.04, 197.49, 288.59", \
          "35.633, 38.251, 41.953, 47.229, 54.866, 66.126, 82.99, 108.52, 147.42, 206.88, 297.95", \
          "45.956, 48.928, 53.055, 58.795, 66.891, 78.559, 95.751, 121.52, 160.56, 220.09, 311.13", \
          "59.887, 63.31, 68.015, 74.432, 83.244, 95.592, 113.36, 139.58, 178.92, 238.6, 329.66", \
          "70.234, 73.957, 79.068, 85.991, 95.369, 108.29, 126.57, 153.19, 192.83, 252.68, 343.79", \
          "82.64, 86.681, 92.24, 99.746, 109.81, 123.45, 142.42, 169.61, 209.67, 269.79, 361" \
          );
        }
      }
    }
  }

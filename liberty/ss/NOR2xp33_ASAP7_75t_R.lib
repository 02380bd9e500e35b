  cell (NOR2xp33_ASAP7_75t_R) {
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
      capacitance : 0.28684;
      rise_capacitance : 0.28623;
      fall_capacitance : 0.28746;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.28976;
      rise_capacitance : 0.29563;
      fall_capacitance : 0.28389;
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
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "12.016, 13.751, 16.424, 20.543, 26.892, 36.684, 51.791, 75.101, 111.07, 166.57, 252.21", \
          "13.427, 15.189, 17.887, 22.028, 28.396, 38.202, 53.32, 76.636, 112.61, 168.11, 253.76", \
          "15.419, 17.268, 20.054, 24.276, 30.713, 40.574, 55.732, 79.077, 115.07, 170.59, 256.24", \
          "18.334, 20.44, 23.501, 27.991, 34.666, 44.723, 60.031, 83.485, 119.55, 175.12, 260.81", \
          "20.161, 22.515, 25.857, 30.637, 37.583, 47.872, 63.364, 86.956, 123.12, 178.76, 264.49", \
          "22.166, 24.877, 28.647, 33.891, 41.296, 51.994, 67.823, 91.674, 128.03, 183.8, 269.62", \
          "24.237, 27.424, 31.797, 37.74, 45.877, 57.268, 73.695, 98.022, 134.73, 190.76, 276.76", \
          "26.229, 29.997, 35.153, 42.07, 51.303, 63.806, 81.247, 106.42, 143.79, 200.3, 286.64", \
          "27.988, 32.405, 38.493, 46.658, 57.414, 71.584, 90.661, 117.28, 155.83, 213.23, 300.22", \
          "29.374, 34.458, 41.563, 51.193, 63.892, 80.383, 101.93, 130.91, 171.49, 230.51, 318.71", \
          "29.966, 35.427, 43.134, 53.682, 67.679, 85.836, 109.29, 140.2, 182.55, 243.02, 332.34", \
          "30.373, 36.192, 44.486, 55.964, 71.343, 91.368, 117.08, 150.42, 195.07, 257.54, 348.44", \
          "30.54, 36.596, 45.291, 57.423, 73.812, 95.267, 122.8, 158.17, 204.86, 269.14, 361.52", \
          "30.598, 36.878, 45.955, 58.727, 76.134, 99.085, 128.59, 166.28, 215.36, 281.86, 376.09", \
          "30.481, 37.049, 46.629, 60.265, 79.096, 104.23, 136.76, 178.19, 231.32, 301.72, 399.34", \
          "30.11, 36.934, 46.971, 61.413, 81.621, 108.97, 144.75, 190.41, 248.43, 323.8, 425.94" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "10.972, 12.352, 14.466, 17.703, 22.667, 30.294, 42.03, 60.111, 87.989, 130.99, 197.33", \
          "13.026, 14.49, 16.706, 20.059, 25.144, 32.883, 44.717, 62.875, 90.811, 133.85, 200.23", \
          "16.289, 17.936, 20.39, 24.033, 29.443, 37.515, 49.657, 68.079, 96.222, 139.42, 205.9", \
          "21.236, 23.191, 26.073, 30.28, 36.388, 45.255, 58.222, 77.419, 106.23, 149.96, 216.84", \
          "24.587, 26.746, 29.917, 34.52, 41.15, 50.663, 64.363, 84.315, 113.83, 158.16, 225.51", \
          "28.724, 31.128, 34.643, 39.723, 46.993, 57.333, 72.034, 93.095, 123.72, 169.05, 237.23", \
          "33.842, 36.546, 40.479, 46.128, 54.165, 65.516, 81.499, 104.08, 136.34, 183.26, 252.85", \
          "40.165, 43.247, 47.699, 54.045, 63.003, 75.563, 93.111, 117.64, 152.16, 201.47, 273.32", \
          "47.948, 51.507, 56.617, 63.839, 73.931, 87.946, 107.37, 134.28, 171.73, 224.36, 299.63", \
          "57.524, 61.666, 67.595, 75.923, 87.446, 103.26, 124.93, 154.71, 195.76, 252.74, 332.84", \
          "64.141, 68.669, 75.152, 84.244, 96.772, 113.85, 137.08, 168.78, 212.26, 272.26, 355.92", \
          "71.669, 76.608, 83.694, 93.635, 107.3, 125.83, 150.83, 184.7, 230.88, 294.26, 382.01", \
          "77.661, 82.902, 90.437, 101.03, 115.58, 135.26, 161.68, 197.26, 245.53, 311.54, 402.53", \
          "84.283, 89.829, 97.827, 109.1, 124.61, 145.54, 173.53, 210.98, 261.53, 330.36, 424.86", \
          "94.878, 100.85, 109.52, 121.78, 138.73, 161.61, 192.06, 232.5, 286.6, 359.78, 459.72", \
          "107.26, 113.65, 122.98, 136.27, 154.74, 179.75, 212.99, 256.84, 315, 393.05, 499.01" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "15.763, 19.354, 24.896, 33.447, 46.642, 67.004, 98.424, 146.91, 221.73, 337.18, 515.34", \
          "16.476, 20.069, 25.613, 34.166, 47.362, 67.725, 99.146, 147.63, 222.45, 337.91, 516.07", \
          "17.884, 21.484, 27.035, 35.594, 48.796, 69.163, 100.59, 149.07, 223.89, 339.35, 517.51", \
          "20.626, 24.254, 29.833, 38.416, 51.638, 72.02, 103.46, 151.95, 226.78, 342.24, 520.4", \
          "22.828, 26.491, 32.104, 40.719, 53.967, 74.37, 105.82, 154.33, 229.16, 344.62, 522.79", \
          "25.843, 29.571, 35.249, 43.923, 57.223, 77.665, 109.15, 157.67, 232.52, 348, 526.17", \
          "29.926, 33.77, 39.569, 48.356, 61.753, 82.273, 113.81, 162.38, 237.26, 352.75, 530.94", \
          "35.381, 39.43, 45.444, 54.44, 68.019, 88.687, 120.34, 168.99, 243.92, 359.46, 537.67", \
          "42.558, 46.949, 53.336, 62.701, 76.615, 97.561, 129.43, 178.24, 253.28, 368.89, 547.16", \
          "51.849, 56.779, 63.779, 73.778, 88.286, 109.74, 142.02, 191.13, 266.39, 382.16, 560.52", \
          "58.44, 63.802, 71.31, 81.853, 96.891, 118.82, 151.47, 200.88, 276.35, 392.26, 570.73", \
          "66.004, 71.897, 80.047, 91.301, 107.05, 129.63, 162.83, 212.65, 288.44, 404.56, 583.18", \
          "71.967, 78.306, 87.012, 98.898, 115.3, 138.48, 172.2, 222.43, 298.52, 414.86, 593.63", \
          "78.471, 85.312, 94.658, 107.29, 124.49, 148.42, 182.8, 233.56, 310.05, 426.67, 605.64", \
          "88.691, 96.323, 106.71, 120.6, 139.18, 164.49, 200.08, 251.85, 329.11, 446.3, 625.66", \
          "100.35, 108.85, 120.43, 135.83, 156.13, 183.22, 220.48, 273.65, 352.01, 470.02, 649.96" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "13.487, 16.13, 20.208, 26.497, 36.201, 51.171, 74.272, 109.92, 164.92, 249.8, 380.78", \
          "14.554, 17.207, 21.295, 27.594, 37.305, 52.283, 75.388, 111.04, 166.04, 250.93, 381.9", \
          "16.583, 19.272, 23.397, 29.731, 39.473, 54.475, 77.6, 113.26, 168.28, 253.17, 384.15", \
          "20.285, 23.089, 27.34, 33.798, 43.651, 58.746, 81.942, 117.66, 172.71, 257.62, 388.62", \
          "23.064, 25.992, 30.381, 36.981, 46.967, 62.175, 85.461, 121.24, 176.35, 261.29, 392.31", \
          "26.651, 29.774, 34.39, 41.233, 51.453, 66.869, 90.323, 126.23, 181.43, 266.44, 397.51", \
          "31.209, 34.621, 39.588, 46.823, 57.441, 73.222, 96.984, 133.14, 188.51, 273.65, 404.8", \
          "36.938, 40.745, 46.218, 54.047, 65.304, 81.703, 106.01, 142.61, 198.32, 283.7, 415.02", \
          "44.124, 48.426, 54.568, 63.237, 75.455, 92.846, 118.08, 155.46, 211.79, 297.63, 429.29", \
          "53.212, 58.082, 65.037, 74.796, 88.354, 107.24, 133.96, 172.69, 230.12, 316.82, 449.09", \
          "59.676, 64.897, 72.374, 82.87, 97.393, 117.42, 145.35, 185.23, 243.66, 331.14, 464.01", \
          "67.224, 72.796, 80.812, 92.1, 107.71, 129.08, 158.52, 199.9, 259.67, 348.26, 481.96", \
          "73.371, 79.188, 87.589, 99.461, 115.9, 138.36, 169.05, 211.74, 272.72, 362.33, 496.84", \
          "80.299, 86.352, 95.134, 107.6, 124.91, 148.54, 180.66, 224.87, 287.32, 378.21, 513.73", \
          "91.638, 98.009, 107.31, 120.61, 139.19, 164.61, 199, 245.77, 310.8, 403.99, 541.41", \
          "105.21, 111.88, 121.68, 135.79, 155.66, 182.98, 219.93, 269.76, 338.02, 434.26, 574.28" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "11.755, 13.5, 16.184, 20.313, 26.675, 36.482, 51.609, 74.946, 110.95, 166.51, 252.25", \
          "13.133, 14.923, 17.651, 21.821, 28.217, 38.051, 53.198, 76.548, 112.57, 168.13, 253.87", \
          "15.493, 17.429, 20.309, 24.621, 31.141, 41.073, 56.294, 79.698, 115.75, 171.35, 257.1", \
          "19.083, 21.413, 24.731, 29.487, 36.414, 46.691, 62.182, 85.786, 121.98, 177.67, 263.5", \
          "21.291, 23.974, 27.709, 32.917, 40.288, 50.96, 66.775, 90.628, 127, 182.82, 268.73", \
          "23.663, 26.82, 31.153, 37.048, 45.134, 56.479, 72.871, 97.181, 133.9, 189.96, 276.04", \
          "26.07, 29.816, 34.936, 41.8, 50.968, 63.4, 80.778, 105.91, 143.26, 199.78, 286.19", \
          "28.383, 32.796, 38.866, 46.989, 57.677, 71.756, 90.737, 117.27, 155.76, 213.15, 300.18", \
          "30.498, 35.607, 42.727, 52.349, 65, 81.399, 102.82, 131.67, 172.13, 231.08, 319.27", \
          "32.362, 38.139, 46.328, 57.582, 72.56, 91.965, 116.86, 149.26, 192.99, 254.67, 344.97", \
          "33.332, 39.471, 48.26, 60.481, 76.924, 98.363, 125.79, 160.97, 207.43, 271.5, 363.74", \
          "34.221, 40.692, 50.048, 63.212, 81.148, 104.77, 135.07, 173.61, 223.52, 290.77, 385.67", \
          "34.808, 41.496, 51.227, 65.035, 84.026, 109.26, 141.77, 183.04, 235.9, 305.98, 403.32", \
          "35.365, 42.252, 52.336, 66.758, 86.783, 113.65, 148.51, 192.77, 249.01, 322.46, 422.81", \
          "36.109, 43.249, 53.786, 69.016, 90.443, 119.61, 157.92, 206.84, 268.6, 347.82, 453.53", \
          "36.823, 44.183, 55.121, 71.084, 93.824, 125.23, 167.09, 221.06, 289.2, 375.5, 488.14" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "9.8044, 11.22, 13.379, 16.674, 21.712, 29.44, 41.319, 59.611, 87.807, 131.29, 198.39", \
          "11.744, 13.269, 15.562, 19.006, 24.2, 32.071, 44.074, 62.464, 90.734, 134.27, 201.4", \
          "14.738, 16.475, 19.046, 22.833, 28.414, 36.686, 49.064, 67.776, 96.301, 140.03, 207.3", \
          "19.25, 21.313, 24.336, 28.726, 35.065, 44.22, 57.535, 77.147, 106.46, 150.83, 218.57", \
          "22.316, 24.593, 27.914, 32.708, 39.583, 49.412, 63.515, 83.963, 114.08, 159.15, 227.45", \
          "26.101, 28.642, 32.323, 37.603, 45.122, 55.787, 70.923, 92.551, 123.89, 170.09, 239.37", \
          "30.756, 33.633, 37.766, 43.639, 51.932, 63.603, 80.022, 103.21, 136.28, 184.24, 255.12", \
          "36.445, 39.754, 44.465, 51.088, 60.334, 73.213, 91.176, 116.3, 151.69, 202.18, 275.55", \
          "43.366, 47.212, 52.659, 60.245, 70.699, 85.07, 104.89, 132.36, 170.66, 224.55, 301.56", \
          "51.802, 56.284, 62.631, 71.428, 83.432, 99.698, 121.8, 152.08, 193.9, 252.12, 334.1", \
          "57.611, 62.499, 69.438, 79.06, 92.15, 109.76, 133.48, 165.69, 209.88, 271.05, 356.59", \
          "64.224, 69.53, 77.095, 87.618, 101.93, 121.09, 146.67, 181.08, 227.92, 292.38, 381.96", \
          "69.497, 75.103, 83.126, 94.323, 109.57, 129.96, 157.04, 193.21, 242.13, 309.14, 401.89", \
          "75.341, 81.244, 89.728, 101.62, 117.87, 139.59, 168.32, 206.43, 257.63, 327.4, 423.56", \
          "84.732, 91.041, 100.17, 113.07, 130.79, 154.55, 185.88, 227.11, 281.93, 355.98, 457.41", \
          "95.767, 102.46, 112.22, 126.11, 145.37, 171.33, 205.58, 250.39, 309.39, 388.3, 495.59" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "16.025, 19.608, 25.136, 33.665, 46.826, 67.132, 98.468, 146.82, 221.44, 336.58, 514.25", \
          "16.995, 20.584, 26.119, 34.653, 47.818, 68.128, 99.466, 147.82, 222.44, 337.58, 515.25", \
          "18.875, 22.487, 28.044, 36.599, 49.781, 70.104, 101.45, 149.81, 224.43, 339.58, 517.26", \
          "22.414, 26.107, 31.747, 40.377, 53.624, 73.997, 105.38, 153.77, 228.41, 343.57, 521.25", \
          "25.149, 28.938, 34.676, 43.4, 56.727, 77.165, 108.6, 157.02, 231.69, 346.86, 524.56", \
          "28.76, 32.714, 38.627, 47.521, 60.998, 81.559, 113.09, 161.58, 236.29, 351.5, 529.22", \
          "33.437, 37.662, 43.876, 53.07, 66.821, 87.611, 119.32, 167.94, 242.75, 358.02, 535.78", \
          "39.373, 44.022, 50.721, 60.423, 74.657, 95.866, 127.91, 176.78, 251.77, 367.17, 545.02", \
          "46.776, 52.038, 59.476, 69.992, 85.039, 106.98, 139.64, 188.99, 264.32, 379.97, 557.98", \
          "55.894, 61.975, 70.459, 82.199, 98.542, 121.73, 155.47, 205.69, 281.68, 397.79, 576.13", \
          "62.165, 68.815, 78.058, 90.734, 108.12, 132.37, 167.06, 218.08, 294.69, 411.25, 589.92", \
          "69.257, 76.529, 86.633, 100.41, 119.1, 144.7, 180.68, 232.8, 310.28, 427.5, 606.63", \
          "74.868, 82.604, 93.372, 108.04, 127.79, 154.57, 191.7, 244.84, 323.15, 440.99, 620.58", \
          "81.034, 89.249, 100.71, 116.34, 137.3, 165.44, 203.95, 258.35, 337.7, 456.35, 636.52", \
          "90.835, 99.73, 112.22, 129.31, 152.18, 182.59, 223.48, 280.13, 361.42, 481.6, 662.91", \
          "102.2, 111.77, 125.31, 143.96, 168.97, 202.04, 245.9, 305.48, 389.38, 511.69, 694.62" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "10.921, 13.565, 17.642, 23.929, 33.629, 48.594, 71.686, 107.32, 162.3, 247.14, 378.06", \
          "11.964, 14.623, 18.714, 25.014, 34.724, 49.696, 72.793, 108.43, 163.41, 248.26, 379.18", \
          "13.926, 16.635, 20.776, 27.121, 36.867, 51.868, 74.985, 110.63, 165.63, 250.48, 381.41", \
          "17.451, 20.315, 24.615, 31.11, 40.986, 56.09, 79.286, 114.99, 170.02, 254.9, 385.85", \
          "20.069, 23.087, 27.556, 34.218, 44.245, 59.475, 82.768, 118.54, 173.63, 258.54, 389.51", \
          "23.437, 26.686, 31.42, 38.357, 48.646, 64.101, 87.574, 123.49, 178.67, 263.65, 394.66", \
          "27.725, 31.299, 36.423, 43.79, 54.508, 70.354, 94.152, 130.32, 185.68, 270.79, 401.9", \
          "33.162, 37.159, 42.821, 50.817, 62.205, 78.696, 103.06, 139.68, 195.39, 280.75, 412.03", \
          "40.069, 44.59, 50.943, 59.798, 72.164, 89.663, 114.97, 152.39, 208.73, 294.56, 426.17", \
          "48.909, 54.048, 61.245, 71.196, 84.894, 103.87, 130.65, 169.42, 226.87, 313.56, 445.8", \
          "55.226, 60.772, 68.53, 79.231, 93.878, 113.97, 141.94, 181.83, 240.27, 327.75, 460.58", \
          "62.586, 68.578, 76.948, 88.476, 104.2, 125.6, 155.02, 196.37, 256.12, 344.69, 478.36", \
          "68.548, 74.881, 83.721, 95.883, 112.44, 134.88, 165.51, 208.12, 269.06, 358.63, 493.1", \
          "75.217, 81.916, 91.255, 104.09, 121.55, 145.13, 177.11, 221.18, 283.54, 374.36, 509.83", \
          "86, 93.259, 103.36, 117.22, 136.04, 161.4, 195.55, 242.05, 306.87, 399.93, 537.26", \
          "98.687, 106.56, 117.5, 132.49, 152.8, 180.11, 216.73, 266.12, 334, 429.98, 569.84" \
          );
        }
      }
    }
  }

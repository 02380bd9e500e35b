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
      capacitance : 0.28694;
      rise_capacitance : 0.28650;
      fall_capacitance : 0.28737;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.29046;
      rise_capacitance : 0.29641;
      fall_capacitance : 0.28452;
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
          "11.095, 12.846, 15.53, 19.648, 25.973, 35.698, 50.672, 73.748, 109.33, 164.23, 248.93", \
          "12.319, 14.135, 16.902, 21.117, 27.545, 37.372, 52.437, 75.588, 111.23, 166.17, 250.9", \
          "14.238, 16.175, 19.102, 23.519, 30.185, 40.27, 55.589, 78.97, 114.8, 169.89, 254.73", \
          "17.162, 19.305, 22.507, 27.277, 34.382, 44.988, 60.884, 84.852, 121.23, 176.78, 261.98", \
          "19.095, 21.402, 24.814, 29.846, 37.275, 48.273, 64.629, 89.106, 126, 182.03, 267.63", \
          "21.346, 23.885, 27.592, 32.984, 40.843, 52.349, 69.308, 94.477, 132.12, 188.89, 275.17", \
          "23.847, 26.712, 30.838, 36.739, 45.19, 57.376, 75.117, 101.19, 139.86, 197.72, 285.05", \
          "26.447, 29.755, 34.462, 41.084, 50.374, 63.498, 82.282, 109.54, 149.56, 208.91, 297.8", \
          "28.907, 32.779, 38.255, 45.864, 56.338, 70.793, 91.017, 119.84, 161.61, 222.95, 314.02", \
          "30.924, 35.46, 41.882, 50.768, 62.849, 79.175, 101.44, 132.42, 176.51, 240.43, 334.41", \
          "31.761, 36.715, 43.755, 53.511, 66.74, 84.462, 108.29, 140.93, 186.74, 252.53, 348.6", \
          "32.255, 37.636, 45.322, 56.02, 70.541, 89.897, 115.62, 150.28, 198.2, 266.21, 364.7", \
          "32.358, 38.041, 46.194, 57.591, 73.104, 93.761, 121.04, 157.42, 207.11, 276.95, 377.42", \
          "32.224, 38.202, 46.822, 58.935, 75.49, 97.559, 126.58, 164.91, 216.66, 288.61, 391.3", \
          "31.576, 37.956, 47.22, 60.349, 78.435, 102.66, 134.44, 176, 231.19, 306.66, 413", \
          "30.31, 37.067, 46.949, 61.077, 80.728, 107.25, 142.14, 187.48, 246.86, 326.66, 437.4" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "10.984, 12.365, 14.48, 17.72, 22.687, 30.317, 42.057, 60.144, 88.029, 131.04, 197.4", \
          "13.024, 14.489, 16.707, 20.064, 25.153, 32.899, 44.739, 62.906, 90.852, 133.91, 200.3", \
          "16.266, 17.911, 20.364, 24.008, 29.423, 37.505, 49.659, 68.095, 96.255, 139.47, 205.98", \
          "21.212, 23.156, 26.024, 30.218, 36.318, 45.186, 58.164, 77.384, 106.22, 149.98, 216.9", \
          "24.583, 26.726, 29.874, 34.452, 41.058, 50.556, 64.257, 84.23, 113.78, 158.15, 225.55", \
          "28.759, 31.142, 34.628, 39.669, 46.896, 57.196, 71.875, 92.939, 123.59, 168.98, 237.22", \
          "33.929, 36.615, 40.517, 46.119, 54.094, 65.374, 81.296, 103.84, 136.11, 183.09, 252.76", \
          "40.301, 43.376, 47.808, 54.112, 62.998, 75.458, 92.898, 117.34, 151.82, 201.15, 273.08", \
          "48.107, 51.68, 56.794, 63.997, 74.031, 87.936, 107.2, 133.96, 171.28, 223.87, 299.19", \
          "57.633, 61.824, 67.8, 76.156, 87.666, 103.4, 124.9, 154.45, 195.26, 252.08, 332.14", \
          "64.166, 68.766, 75.33, 84.493, 97.052, 114.08, 137.16, 168.61, 211.79, 271.53, 355.06", \
          "71.552, 76.59, 83.795, 93.857, 107.62, 126.16, 151.05, 184.66, 230.48, 293.51, 381.01", \
          "77.398, 82.759, 90.443, 101.2, 115.9, 135.64, 162, 197.34, 245.23, 310.8, 401.44", \
          "83.831, 89.519, 97.698, 109.18, 124.89, 145.95, 173.93, 211.19, 261.35, 329.67, 423.72", \
          "94.07, 100.22, 109.11, 121.65, 138.89, 162.02, 192.58, 232.91, 286.64, 359.25, 458.57", \
          "105.97, 112.57, 122.17, 135.81, 154.67, 180.07, 213.57, 257.45, 315.31, 392.76, 497.95" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "15.799, 19.391, 24.934, 33.486, 46.683, 67.047, 98.472, 146.96, 221.79, 337.26, 515.45", \
          "16.513, 20.106, 25.651, 34.205, 47.403, 67.768, 99.194, 147.69, 222.52, 337.99, 516.17", \
          "17.92, 21.521, 27.073, 35.633, 48.837, 69.206, 100.63, 149.13, 223.96, 339.43, 517.62", \
          "20.662, 24.291, 29.87, 38.455, 51.679, 72.064, 103.5, 152.01, 226.84, 342.32, 520.51", \
          "22.864, 26.527, 32.141, 40.757, 54.008, 74.413, 105.87, 154.38, 229.23, 344.71, 522.9", \
          "25.879, 29.606, 35.284, 43.961, 57.262, 77.708, 109.19, 157.73, 232.59, 348.08, 526.28", \
          "29.966, 33.807, 39.604, 48.392, 61.791, 82.315, 113.86, 162.44, 237.32, 352.83, 531.05", \
          "35.436, 39.475, 45.483, 54.475, 68.055, 88.727, 120.38, 169.04, 243.99, 359.54, 537.78", \
          "42.656, 47.021, 53.388, 62.741, 76.651, 97.599, 129.47, 178.29, 253.35, 368.98, 547.27", \
          "52.057, 56.928, 63.877, 73.84, 88.328, 109.78, 142.06, 191.18, 266.46, 382.24, 560.63", \
          "58.772, 64.042, 71.466, 81.946, 96.946, 118.86, 151.51, 200.92, 276.41, 392.34, 570.84", \
          "66.519, 72.274, 80.296, 91.447, 107.13, 129.67, 162.86, 212.69, 288.49, 404.64, 583.28", \
          "72.548, 78.726, 87.278, 99.039, 115.36, 138.5, 172.21, 222.45, 298.56, 414.93, 593.73", \
          "79.057, 85.714, 94.882, 107.37, 124.47, 148.37, 182.75, 233.53, 310.05, 426.71, 605.72", \
          "89.229, 96.631, 106.79, 120.51, 138.97, 164.25, 199.87, 251.69, 329.02, 446.27, 625.69", \
          "100.82, 109.03, 120.31, 135.46, 155.62, 182.67, 219.99, 273.27, 351.75, 469.87, 649.91" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "13.511, 16.162, 20.252, 26.561, 36.295, 51.313, 74.487, 110.24, 165.42, 250.57, 381.96", \
          "14.571, 17.232, 21.332, 27.65, 37.392, 52.417, 75.595, 111.36, 166.54, 251.68, 383.08", \
          "16.587, 19.284, 23.42, 29.773, 39.545, 54.594, 77.791, 113.57, 168.76, 253.91, 385.31", \
          "20.272, 23.082, 27.342, 33.816, 43.698, 58.837, 82.104, 117.93, 173.16, 258.34, 389.75", \
          "23.042, 25.973, 30.369, 36.983, 46.995, 62.245, 85.6, 121.49, 176.77, 261.98, 393.41", \
          "26.621, 29.745, 34.365, 41.217, 51.459, 66.912, 90.432, 126.45, 181.81, 267.09, 398.57", \
          "31.175, 34.584, 39.55, 46.788, 57.421, 73.233, 97.056, 133.31, 188.85, 274.25, 405.81", \
          "36.909, 40.707, 46.172, 53.997, 65.258, 81.679, 106.04, 142.73, 198.59, 284.23, 415.96", \
          "44.11, 48.399, 54.526, 63.18, 75.388, 92.786, 118.05, 155.51, 211.99, 298.08, 430.13", \
          "53.228, 58.081, 65.014, 74.746, 88.279, 107.15, 133.88, 172.66, 230.23, 317.15, 449.81", \
          "59.719, 64.921, 72.372, 82.835, 97.322, 117.32, 145.25, 185.16, 243.7, 331.4, 464.64", \
          "67.303, 72.853, 80.84, 92.089, 107.65, 128.98, 158.39, 199.78, 259.64, 348.42, 482.49", \
          "73.481, 79.275, 87.644, 99.474, 115.86, 138.26, 168.91, 211.59, 272.64, 362.43, 497.28", \
          "80.445, 86.475, 95.224, 107.64, 124.89, 148.45, 180.51, 224.7, 287.2, 378.23, 514.08", \
          "91.845, 98.193, 107.46, 120.71, 139.22, 164.55, 198.86, 245.57, 310.6, 403.91, 541.62", \
          "105.5, 112.14, 121.9, 135.96, 155.75, 182.98, 219.81, 269.55, 337.77, 434.07, 574.34" \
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
          "11.004, 12.774, 15.478, 19.61, 25.937, 35.648, 50.583, 73.587, 109.05, 163.75, 248.14", \
          "12.618, 14.499, 17.339, 21.626, 28.115, 37.979, 53.047, 76.158, 111.7, 166.46, 250.89", \
          "15.019, 17.102, 20.209, 24.829, 31.701, 41.97, 57.426, 80.875, 116.69, 171.66, 256.24", \
          "18.456, 20.857, 24.396, 29.584, 37.172, 48.285, 64.659, 89.014, 125.65, 181.28, 266.38", \
          "20.646, 23.272, 27.112, 32.693, 40.786, 52.529, 69.646, 94.811, 132.24, 188.59, 274.28", \
          "23.154, 26.078, 30.307, 36.386, 45.107, 57.638, 75.718, 102, 140.61, 198.1, 284.79", \
          "25.92, 29.238, 33.984, 40.713, 50.234, 63.745, 83.03, 110.76, 151.01, 210.21, 298.5", \
          "28.81, 32.64, 38.068, 45.661, 56.231, 70.992, 91.777, 121.32, 163.73, 225.33, 316.05", \
          "31.619, 36.08, 42.376, 51.101, 63.065, 79.468, 102.16, 133.97, 179.09, 243.86, 338.05", \
          "34.098, 39.283, 46.619, 56.762, 70.543, 89.126, 114.33, 149.01, 197.5, 266.29, 365.12", \
          "35.291, 40.923, 48.926, 60.019, 75.068, 95.226, 122.26, 159.01, 209.87, 281.45, 383.57", \
          "36.23, 42.314, 51.007, 63.117, 79.574, 101.54, 130.73, 169.92, 223.52, 298.27, 404.16", \
          "36.716, 43.116, 52.304, 65.162, 82.692, 106.09, 137.02, 178.2, 234.03, 311.3, 420.16", \
          "37.033, 43.742, 53.421, 67.039, 85.689, 110.62, 143.48, 186.9, 245.22, 325.29, 437.41", \
          "37.159, 44.283, 54.637, 69.328, 89.61, 116.86, 152.74, 199.78, 262.15, 346.72, 463.97", \
          "36.865, 44.375, 55.37, 71.11, 93.05, 122.75, 162, 213.2, 280.37, 370.21, 493.37" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "9.7734, 11.183, 13.331, 16.608, 21.619, 29.302, 41.111, 59.293, 87.319, 130.54, 197.22", \
          "11.716, 13.235, 15.517, 18.947, 24.116, 31.947, 43.884, 62.168, 90.27, 133.55, 200.27", \
          "14.727, 16.453, 19.01, 22.78, 28.337, 36.573, 48.893, 67.507, 95.874, 139.35, 206.21", \
          "19.3, 21.347, 24.347, 28.706, 35.009, 44.12, 57.377, 76.904, 106.08, 150.21, 217.57", \
          "22.422, 24.684, 27.979, 32.736, 39.562, 49.334, 63.369, 83.73, 113.71, 158.56, 226.5", \
          "26.274, 28.807, 32.468, 37.709, 45.169, 55.759, 70.807, 92.333, 123.54, 169.53, 238.46", \
          "30.994, 33.88, 38.01, 43.856, 52.092, 63.672, 79.975, 103.03, 135.95, 183.7, 254.25", \
          "36.717, 40.064, 44.806, 51.437, 60.649, 73.441, 91.264, 116.22, 151.41, 201.67, 274.72", \
          "43.598, 47.526, 53.059, 60.715, 71.194, 85.517, 105.2, 132.46, 170.5, 224.11, 300.77", \
          "51.861, 56.481, 62.989, 71.951, 84.085, 100.4, 122.43, 152.5, 193.99, 251.83, 333.39", \
          "57.477, 62.539, 69.692, 79.55, 92.854, 110.6, 134.32, 166.35, 210.2, 270.93, 355.97", \
          "63.808, 69.327, 77.163, 88, 102.63, 122.04, 147.72, 182.02, 228.54, 292.51, 381.5", \
          "68.817, 74.663, 82.998, 94.57, 110.22, 130.96, 158.23, 194.37, 243, 309.5, 401.59", \
          "74.333, 80.502, 89.341, 101.67, 118.41, 140.58, 169.63, 207.82, 258.79, 328.04, 423.49", \
          "83.134, 89.748, 99.292, 112.72, 131.06, 155.45, 187.31, 228.81, 283.54, 357.11, 457.76", \
          "93.404, 100.44, 110.67, 125.18, 145.2, 171.99, 207.01, 252.35, 311.48, 390.03, 496.51" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "15.975, 19.56, 25.093, 33.627, 46.797, 67.117, 98.474, 146.86, 221.52, 336.74, 514.53", \
          "16.966, 20.558, 26.098, 34.639, 47.813, 68.138, 99.497, 147.88, 222.55, 337.77, 515.56", \
          "18.878, 22.497, 28.063, 36.627, 49.821, 70.161, 101.53, 149.93, 224.6, 339.82, 517.62", \
          "22.453, 26.164, 31.823, 40.474, 53.742, 74.139, 105.55, 153.98, 228.67, 343.91, 521.71", \
          "25.198, 29.015, 34.784, 43.539, 56.898, 77.37, 108.84, 157.31, 232.03, 347.28, 525.1", \
          "28.801, 32.796, 38.757, 47.702, 61.23, 81.84, 113.42, 161.96, 236.74, 352.03, 529.87", \
          "33.44, 37.723, 44.007, 53.279, 67.111, 87.979, 119.76, 168.45, 243.34, 358.7, 536.6", \
          "39.304, 44.023, 50.816, 60.631, 74.988, 96.319, 128.47, 177.46, 252.55, 368.06, 546.05", \
          "46.609, 51.937, 59.481, 70.145, 85.368, 107.5, 140.33, 189.85, 265.33, 381.13, 559.31", \
          "55.641, 61.755, 70.327, 82.225, 98.794, 122.25, 156.26, 206.74, 282.96, 399.29, 577.85", \
          "61.898, 68.541, 77.837, 90.655, 108.29, 132.84, 167.88, 219.24, 296.15, 412.98, 591.91", \
          "69.03, 76.238, 86.337, 100.22, 119.13, 145.09, 181.48, 234.03, 311.91, 429.48, 608.93", \
          "74.715, 82.338, 93.045, 107.76, 127.73, 154.86, 192.46, 246.11, 324.89, 443.16, 623.13", \
          "81.009, 89.051, 100.39, 116, 137.12, 165.62, 204.64, 259.62, 339.54, 458.71, 639.34", \
          "91.099, 99.731, 111.98, 128.92, 151.85, 182.56, 224.01, 281.36, 363.37, 484.22, 666.12", \
          "102.92, 112.12, 125.28, 143.61, 168.52, 201.79, 246.19, 306.56, 391.35, 514.53, 698.23" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "11.016, 13.668, 17.76, 24.07, 33.805, 48.826, 72.002, 107.77, 162.95, 248.11, 379.52", \
          "12.039, 14.704, 18.807, 25.127, 34.87, 49.897, 73.078, 108.84, 164.03, 249.19, 380.6", \
          "13.979, 16.688, 20.832, 27.19, 36.963, 52.013, 75.211, 110.99, 166.19, 251.35, 382.77", \
          "17.504, 20.351, 24.637, 31.125, 41.009, 56.145, 79.408, 115.23, 170.46, 255.65, 387.08", \
          "20.141, 23.134, 27.575, 34.213, 44.229, 59.473, 82.818, 118.7, 173.97, 259.19, 390.63", \
          "23.538, 26.76, 31.455, 38.349, 48.601, 64.042, 87.541, 123.54, 178.89, 264.16, 395.65", \
          "27.851, 31.408, 36.494, 43.805, 54.457, 70.25, 94.033, 130.25, 185.75, 271.13, 402.69", \
          "33.282, 37.289, 42.936, 50.881, 62.183, 78.577, 102.87, 139.48, 195.28, 280.87, 412.57", \
          "40.121, 44.686, 51.072, 59.916, 72.207, 89.579, 114.74, 152.07, 208.42, 294.41, 426.39", \
          "48.828, 54.024, 61.304, 71.322, 85.011, 103.88, 130.47, 169.04, 226.37, 313.1, 445.62", \
          "55.061, 60.641, 68.494, 79.31, 94.015, 114.04, 141.81, 181.46, 239.69, 327.11, 460.14", \
          "62.372, 68.334, 76.777, 88.454, 104.31, 125.72, 154.98, 196.04, 255.5, 343.9, 477.65", \
          "68.35, 74.576, 83.44, 95.752, 112.5, 135.03, 165.54, 207.85, 268.43, 357.74, 492.19", \
          "75.105, 81.588, 90.867, 103.83, 121.51, 145.26, 177.2, 220.99, 282.94, 373.4, 508.74", \
          "86.198, 93.021, 102.87, 116.74, 135.8, 161.44, 195.7, 242, 306.36, 398.92, 535.93", \
          "99.522, 106.66, 117.04, 131.81, 152.27, 179.95, 216.86, 266.2, 333.64, 429, 568.33" \
          );
        }
      }
    }
  }

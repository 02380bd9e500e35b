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
      capacitance : 0.49730;
      rise_capacitance : 0.49810;
      fall_capacitance : 0.49651;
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
        cell_rise (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.284, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "5.6261, 6.2726, 7.2454, 8.7079, 10.912, 14.251, 19.339, 27.128, 39.098, 57.529, 85.94", \
          "7.0264, 7.7707, 8.8726, 10.495, 12.881, 16.41, 21.676, 29.62, 41.712, 60.236, 88.714", \
          "9.0381, 9.9382, 11.258, 13.171, 15.925, 19.882, 25.604, 33.986, 46.463, 65.297, 94.011", \
          "10.344, 11.345, 12.808, 14.919, 17.936, 22.226, 28.337, 37.131, 50.003, 69.18, 98.169", \
          "11.898, 13.023, 14.657, 17.003, 20.338, 25.044, 31.669, 41.05, 54.528, 74.268, 103.74", \
          "13.729, 15.011, 16.859, 19.49, 23.203, 28.407, 35.675, 45.837, 60.183, 80.798, 111.06", \
          "15.841, 17.329, 19.453, 22.445, 26.62, 32.42, 40.458, 51.597, 67.11, 88.992, 120.49", \
          "18.198, 19.957, 22.446, 25.909, 30.674, 37.205, 46.164, 58.479, 75.46, 99.063, 132.39", \
          "20.719, 22.823, 25.787, 29.871, 35.411, 42.879, 52.969, 66.686, 85.441, 111.23, 147.08", \
          "23.298, 25.814, 29.363, 34.242, 40.8, 49.501, 61.04, 76.476, 97.346, 125.79, 164.88", \
          "25.825, 28.798, 33.022, 38.859, 46.704, 57.02, 70.468, 88.1, 111.55, 143.16, 186.2", \
          "27.246, 30.494, 35.138, 41.594, 50.308, 61.761, 76.592, 95.816, 121.08, 154.84, 200.54", \
          "28.615, 32.135, 37.202, 44.304, 53.955, 66.682, 83.114, 104.21, 131.59, 167.78, 216.43", \
          "29.555, 33.262, 38.627, 46.192, 56.539, 70.244, 87.946, 110.56, 139.66, 177.8, 228.75", \
          "30.47, 34.357, 40.014, 48.042, 59.098, 73.832, 92.91, 117.22, 148.25, 188.55, 242", \
          "31.728, 35.855, 41.904, 50.57, 62.635, 78.882, 100.06, 127.04, 161.2, 204.99, 262.39", \
          "32.966, 37.312, 43.727, 53.002, 66.061, 83.859, 107.3, 137.27, 175.07, 222.97, 284.94" \
          );
        }
        cell_fall (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.284, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "4.9045, 5.4299, 6.2165, 7.3918, 9.152, 11.803, 15.823, 21.96, 31.374, 45.857, 68.171", \
          "6.2988, 6.9159, 7.8259, 9.1573, 11.1, 13.946, 18.156, 24.461, 34.011, 48.598, 70.988", \
          "8.3658, 9.1211, 10.226, 11.824, 14.112, 17.373, 22.039, 28.798, 38.759, 53.685, 76.337", \
          "9.7585, 10.602, 11.833, 13.605, 16.129, 19.698, 24.735, 31.903, 42.27, 57.56, 80.513", \
          "11.469, 12.422, 13.803, 15.78, 18.584, 22.524, 28.037, 35.767, 46.737, 62.611, 86.074", \
          "13.557, 14.651, 16.222, 18.451, 21.586, 25.965, 32.052, 40.504, 52.311, 69.061, 93.349", \
          "16.071, 17.353, 19.175, 21.728, 25.272, 30.173, 36.939, 46.269, 59.158, 77.137, 102.68", \
          "19.038, 20.571, 22.73, 25.714, 29.791, 35.342, 42.916, 53.281, 67.495, 87.081, 114.41", \
          "22.472, 24.327, 26.927, 30.487, 35.277, 41.677, 50.257, 61.853, 77.633, 99.2, 128.89", \
          "26.399, 28.638, 31.785, 36.086, 41.823, 49.36, 59.255, 72.379, 90.015, 113.93, 146.57", \
          "30.898, 33.563, 37.339, 42.536, 49.475, 58.516, 70.173, 85.288, 105.21, 131.91, 168.07", \
          "33.864, 36.784, 40.951, 46.726, 54.476, 64.581, 77.525, 94.105, 115.66, 144.26, 182.75", \
          "37.147, 40.32, 44.881, 51.257, 59.883, 71.179, 85.619, 103.94, 127.42, 158.18, 199.26", \
          "39.714, 43.06, 47.898, 54.705, 63.98, 76.191, 91.819, 111.55, 136.62, 169.13, 212.23", \
          "42.52, 46.033, 51.14, 58.377, 68.313, 81.485, 98.401, 119.71, 146.57, 181.04, 226.36", \
          "46.967, 50.702, 56.172, 64.001, 74.875, 89.457, 108.34, 132.15, 161.92, 199.59, 248.44", \
          "52.13, 56.068, 61.877, 70.269, 82.064, 98.091, 119.08, 145.7, 178.86, 220.33, 273.33" \
          );
        }
        rise_transition (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.284, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "6.8032, 8.0307, 9.9204, 12.83, 17.315, 24.229, 34.893, 51.346, 76.732, 115.9, 176.35", \
          "7.9103, 9.1607, 11.075, 14.008, 18.513, 25.444, 36.122, 52.584, 77.977, 117.15, 177.6", \
          "9.9083, 11.227, 13.216, 16.227, 20.805, 27.797, 38.523, 55.022, 80.44, 119.63, 180.1", \
          "11.388, 12.775, 14.845, 17.942, 22.603, 29.669, 40.456, 57.001, 82.454, 121.67, 182.15", \
          "13.285, 14.776, 16.972, 20.209, 25.012, 32.211, 43.109, 59.742, 85.26, 124.52, 185.03", \
          "15.685, 17.324, 19.707, 23.16, 28.195, 35.617, 46.714, 63.509, 89.151, 128.51, 189.08", \
          "18.695, 20.535, 23.177, 26.946, 32.334, 40.118, 51.553, 68.636, 94.505, 134.03, 194.72", \
          "22.447, 24.551, 27.539, 31.741, 37.638, 45.974, 57.955, 75.53, 101.81, 141.65, 202.57", \
          "27.111, 29.55, 32.985, 37.758, 44.351, 53.482, 66.297, 84.672, 111.65, 152.05, 213.41", \
          "32.896, 35.761, 39.763, 45.269, 52.773, 62.986, 77.005, 96.611, 124.74, 166.12, 228.25", \
          "40.081, 43.47, 48.183, 54.614, 63.283, 74.913, 90.576, 111.97, 141.87, 184.88, 248.35", \
          "45.08, 48.824, 54.024, 61.1, 70.587, 83.222, 100.08, 122.82, 154.13, 198.49, 263.16", \
          "50.792, 54.922, 60.664, 68.465, 78.883, 92.67, 110.91, 135.25, 168.3, 214.38, 280.62", \
          "55.35, 59.769, 65.925, 74.291, 85.444, 100.15, 119.5, 145.13, 179.62, 227.19, 294.83", \
          "60.393, 65.112, 71.703, 80.674, 92.625, 108.33, 128.9, 155.97, 192.09, 241.39, 310.71", \
          "68.466, 73.618, 80.852, 90.738, 103.92, 121.2, 143.7, 173.06, 211.83, 264, 336.2", \
          "77.896, 83.483, 91.381, 102.24, 116.78, 135.82, 160.51, 192.51, 234.35, 289.96, 365.76" \
          );
        }
        fall_transition (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.284, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "4.9745, 5.8673, 7.237, 9.3405, 12.576, 17.559, 25.239, 37.083, 55.355, 83.548, 127.05", \
          "5.9356, 6.8613, 8.2675, 10.408, 13.678, 18.689, 26.392, 38.253, 56.537, 84.738, 128.25", \
          "7.6048, 8.6081, 10.107, 12.349, 15.72, 20.824, 28.604, 40.526, 58.855, 87.088, 130.62", \
          "8.8334, 9.9001, 11.479, 13.814, 17.285, 22.487, 30.354, 42.347, 60.731, 89.003, 132.56", \
          "10.427, 11.577, 13.264, 15.73, 19.35, 24.706, 32.719, 44.837, 63.32, 91.667, 135.28", \
          "12.493, 13.752, 15.579, 18.222, 22.051, 27.637, 35.879, 48.207, 66.866, 95.35, 139.06", \
          "15.172, 16.572, 18.582, 21.454, 25.563, 31.47, 40.056, 52.719, 71.675, 100.4, 144.3", \
          "18.638, 20.226, 22.476, 25.646, 30.117, 36.454, 45.525, 58.693, 78.128, 107.27, 151.5", \
          "23.097, 24.944, 27.518, 31.081, 36.022, 42.919, 52.64, 66.524, 86.688, 116.5, 161.31", \
          "28.802, 31, 34.018, 38.115, 43.681, 51.303, 61.869, 76.72, 97.928, 128.78, 174.53", \
          "36.073, 38.732, 42.347, 47.176, 53.591, 62.175, 73.838, 89.949, 112.58, 144.94, 192.15", \
          "41.225, 44.204, 48.249, 53.616, 60.666, 69.966, 82.425, 99.438, 123.1, 156.6, 204.97", \
          "47.184, 50.517, 55.048, 61.045, 68.854, 79.013, 92.42, 110.49, 135.34, 170.19, 220", \
          "51.986, 55.585, 60.494, 66.993, 75.421, 86.294, 100.48, 119.41, 145.23, 181.17, 232.18", \
          "57.341, 61.217, 66.525, 73.569, 82.688, 94.369, 109.45, 129.35, 156.25, 193.41, 245.77", \
          "65.987, 70.262, 76.164, 84.044, 94.255, 107.25, 123.81, 145.3, 173.94, 213.05, 267.6", \
          "76.179, 80.856, 87.372, 96.15, 107.58, 122.11, 140.43, 163.84, 194.54, 235.92, 293.03" \
          );
        }
      }
    }
  }

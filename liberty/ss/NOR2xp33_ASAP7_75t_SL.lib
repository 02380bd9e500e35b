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
      capacitance : 0.31422;
      rise_capacitance : 0.31225;
      fall_capacitance : 0.31619;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.31882;
      rise_capacitance : 0.32856;
      fall_capacitance : 0.30908;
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
          "7.4874, 10.292, 12.886, 16.856, 22.935, 32.249, 46.525, 68.411, 101.97, 153.42", \
          "8.1267, 10.997, 13.626, 17.63, 23.738, 33.076, 47.37, 69.269, 102.83, 154.29", \
          "8.939, 11.956, 14.671, 18.757, 24.941, 34.342, 48.684, 70.619, 104.21, 155.68", \
          "10.027, 13.398, 16.332, 20.649, 27.052, 36.645, 51.145, 73.2, 106.88, 158.41", \
          "11.078, 15.14, 18.55, 23.406, 30.374, 40.51, 55.487, 77.931, 111.91, 163.66", \
          "11.399, 15.951, 19.72, 25.013, 32.478, 43.13, 58.598, 81.469, 115.79, 167.8", \
          "11.453, 16.581, 20.787, 26.637, 34.77, 46.169, 62.396, 85.971, 120.89, 173.37", \
          "11.127, 16.913, 21.622, 28.131, 37.102, 49.501, 66.829, 91.5, 127.41, 180.72", \
          "10.292, 16.822, 22.088, 29.336, 39.283, 52.926, 71.733, 98.004, 135.47, 190.17", \
          "9.5044, 16.52, 22.137, 29.845, 40.409, 54.872, 74.714, 102.18, 140.9, 196.76", \
          "8.4464, 15.996, 21.985, 30.173, 41.378, 56.711, 77.695, 106.55, 146.8, 204.17" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "7.0272, 9.4473, 11.678, 15.084, 20.291, 28.262, 40.47, 59.181, 87.863, 131.84", \
          "8.5314, 11.104, 13.429, 16.934, 22.236, 30.288, 42.563, 61.324, 90.043, 134.04", \
          "10.339, 13.18, 15.695, 19.416, 24.944, 33.211, 45.675, 64.588, 93.422, 137.51", \
          "12.989, 16.279, 19.14, 23.295, 29.33, 38.14, 51.131, 70.513, 99.731, 144.11", \
          "16.865, 20.798, 24.177, 29.025, 35.947, 45.825, 60.002, 80.582, 110.9, 156.21", \
          "19.453, 23.797, 27.508, 32.807, 40.324, 50.963, 66.061, 87.671, 119.04, 165.31", \
          "22.629, 27.452, 31.555, 37.385, 45.607, 57.163, 73.416, 96.401, 129.27, 177.04", \
          "26.573, 31.936, 36.496, 42.95, 52.004, 64.646, 82.294, 107.01, 141.91, 191.86", \
          "31.561, 37.506, 42.577, 49.752, 59.784, 73.708, 93.008, 119.83, 157.3, 210.22", \
          "35.126, 41.416, 46.803, 54.439, 65.111, 79.888, 100.29, 128.51, 167.76, 222.79", \
          "39.307, 45.937, 51.645, 59.761, 71.119, 86.828, 108.44, 138.22, 179.42, 236.86" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "11.033, 17.402, 23.313, 32.377, 46.276, 67.589, 100.27, 150.38, 227.23, 345.08", \
          "12.096, 18.46, 24.367, 33.424, 47.312, 68.61, 101.27, 151.36, 228.17, 345.98", \
          "13.809, 20.166, 26.065, 35.111, 48.983, 70.256, 102.88, 152.92, 229.68, 347.42", \
          "17.227, 23.572, 29.458, 38.483, 52.322, 73.548, 106.11, 156.06, 232.7, 350.31", \
          "24.034, 30.367, 36.231, 45.217, 58.994, 80.127, 112.55, 162.33, 238.75, 356.09", \
          "29.646, 35.978, 41.829, 50.786, 64.515, 85.572, 117.89, 167.52, 243.75, 360.87", \
          "37.538, 43.886, 49.725, 58.648, 72.312, 93.267, 125.44, 174.86, 250.82, 367.63", \
          "48.615, 55.017, 60.852, 69.737, 83.319, 104.13, 136.09, 185.23, 260.83, 377.2", \
          "64.114, 70.652, 76.508, 85.363, 98.846, 119.48, 151.15, 199.88, 274.96, 390.72", \
          "75.878, 82.566, 88.46, 97.308, 110.73, 131.23, 162.69, 211.12, 285.8, 401.09", \
          "90.139, 97.062, 103.02, 111.88, 125.24, 145.59, 176.8, 224.86, 299.07, 413.79" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "10.367, 15.31, 19.897, 26.931, 37.716, 54.253, 79.61, 118.49, 178.11, 269.54", \
          "11.649, 16.593, 21.181, 28.214, 38.997, 55.531, 80.882, 119.76, 179.36, 270.76", \
          "13.699, 18.652, 23.243, 30.277, 41.059, 57.588, 82.932, 121.79, 181.37, 272.74", \
          "17.739, 22.728, 27.334, 34.38, 45.167, 61.692, 87.022, 125.86, 185.4, 276.7", \
          "25.6, 30.727, 35.398, 42.495, 53.316, 69.855, 95.172, 133.96, 193.43, 284.6", \
          "31.916, 37.21, 41.963, 49.131, 60.003, 76.571, 101.89, 140.66, 200.06, 291.14", \
          "40.589, 46.179, 51.085, 58.388, 69.366, 86.002, 111.35, 150.1, 209.43, 300.37", \
          "52.414, 58.51, 63.689, 71.244, 82.428, 99.208, 124.63, 163.38, 222.63, 313.4", \
          "68.436, 75.345, 80.992, 88.995, 100.56, 117.64, 143.24, 182.04, 241.22, 331.77", \
          "80.292, 87.861, 93.907, 102.31, 114.24, 131.59, 157.37, 196.26, 255.41, 345.81", \
          "94.405, 102.79, 109.36, 118.29, 130.71, 148.47, 174.54, 213.57, 272.72, 362.97" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "6.7855, 9.6403, 12.27, 16.285, 22.425, 31.824, 46.223, 68.291, 102.12, 153.99", \
          "7.9613, 10.984, 13.716, 17.834, 24.07, 33.551, 48.014, 70.131, 104, 155.89", \
          "9.2919, 12.594, 15.518, 19.855, 26.317, 36.009, 50.655, 72.918, 106.89, 158.87", \
          "11.128, 14.873, 18.136, 22.897, 29.85, 40.066, 55.218, 77.927, 112.27, 164.52", \
          "12.271, 16.31, 19.802, 24.862, 32.189, 42.842, 58.46, 81.619, 116.35, 168.93", \
          "13.576, 17.976, 21.743, 27.164, 34.956, 46.18, 62.451, 86.289, 121.67, 174.79", \
          "15.027, 19.88, 23.986, 29.845, 38.199, 50.132, 67.261, 92.061, 128.41, 182.44", \
          "16.58, 22.007, 26.541, 32.94, 41.973, 54.765, 72.964, 99.037, 136.79, 192.21", \
          "18.164, 24.299, 29.373, 36.455, 46.33, 60.16, 79.654, 107.32, 146.95, 204.38", \
          "19.691, 26.654, 32.393, 40.337, 51.276, 66.391, 87.451, 117.06, 159.05, 219.21", \
          "20.522, 28.01, 34.192, 42.728, 54.415, 70.433, 92.571, 123.49, 167.1, 229.21", \
          "21.289, 29.316, 35.972, 45.163, 57.699, 74.755, 98.124, 130.52, 175.93, 240.25" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "7.063, 9.5144, 11.77, 15.217, 20.492, 28.574, 40.962, 59.952, 89.069, 133.71", \
          "8.2974, 10.916, 13.246, 16.755, 22.08, 30.198, 42.611, 61.619, 90.748, 135.4", \
          "9.7763, 12.771, 15.295, 18.979, 24.448, 32.678, 45.174, 64.241, 93.411, 138.09", \
          "11.776, 15.536, 18.531, 22.692, 28.598, 37.196, 49.98, 69.26, 98.582, 143.37", \
          "12.966, 17.259, 20.636, 25.226, 31.566, 40.559, 53.672, 73.208, 102.72, 147.64", \
          "14.309, 19.199, 23.053, 28.228, 35.209, 44.831, 58.503, 78.495, 108.35, 153.52", \
          "15.869, 21.373, 25.774, 31.679, 39.538, 50.1, 64.671, 85.443, 115.93, 161.57", \
          "17.759, 23.85, 28.825, 35.566, 44.529, 56.39, 72.319, 94.36, 125.92, 172.41", \
          "20.156, 26.771, 32.302, 39.922, 50.158, 63.672, 81.503, 105.48, 138.82, 186.78", \
          "23.318, 30.375, 36.409, 44.883, 56.465, 71.905, 92.187, 118.92, 155, 205.43", \
          "25.661, 32.937, 39.233, 48.171, 60.532, 77.17, 99.105, 127.85, 166.09, 218.57", \
          "28.481, 35.948, 42.478, 51.845, 64.955, 82.804, 106.51, 137.54, 178.39, 233.5" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "11.402, 17.787, 23.712, 32.798, 46.729, 68.091, 100.85, 151.07, 228.09, 346.18", \
          "12.583, 18.972, 24.898, 33.984, 47.914, 69.272, 102.02, 152.24, 229.24, 347.31", \
          "14.463, 20.867, 26.799, 35.888, 49.818, 71.173, 103.91, 154.12, 231.09, 349.13", \
          "18.138, 24.601, 30.557, 39.664, 53.604, 74.959, 107.69, 157.87, 234.8, 352.78", \
          "21.103, 27.64, 33.63, 42.762, 56.719, 78.08, 110.81, 160.97, 237.87, 355.79", \
          "25.187, 31.861, 37.914, 47.098, 61.091, 82.471, 115.2, 165.34, 242.2, 360.05", \
          "30.77, 37.688, 43.859, 53.142, 67.21, 88.636, 121.38, 171.5, 248.31, 366.07", \
          "38.342, 45.676, 52.058, 61.529, 75.743, 97.268, 130.06, 180.18, 256.93, 374.55", \
          "48.536, 56.539, 63.285, 73.091, 87.583, 109.31, 142.22, 192.37, 269.05, 386.52", \
          "62.187, 71.2, 78.537, 88.918, 103.91, 126.02, 159.18, 209.44, 286.09, 403.37", \
          "72.214, 82.001, 89.822, 100.7, 116.14, 138.62, 172.03, 222.43, 299.09, 416.24", \
          "84.102, 94.807, 103.23, 114.75, 130.8, 153.79, 187.57, 238.19, 314.9, 431.94" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.60208, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "7.9563, 12.899, 17.486, 24.519, 35.303, 51.839, 77.194, 116.07, 175.69, 267.1", \
          "9.1937, 14.142, 18.731, 25.766, 36.55, 53.085, 78.438, 117.31, 176.92, 268.33", \
          "11.161, 16.13, 20.727, 27.767, 38.555, 55.09, 80.442, 119.31, 178.91, 270.3", \
          "14.997, 20.044, 24.672, 31.737, 42.541, 59.085, 84.438, 123.3, 182.89, 274.25", \
          "18.085, 23.228, 27.897, 34.993, 45.821, 62.379, 87.738, 126.6, 186.17, 277.51", \
          "22.325, 27.645, 32.392, 39.551, 50.425, 67.014, 92.389, 131.25, 190.81, 282.13", \
          "28.1, 33.734, 38.625, 45.905, 56.87, 73.523, 98.935, 137.81, 197.36, 288.64", \
          "35.893, 42.065, 47.215, 54.717, 65.859, 82.638, 108.13, 147.05, 206.6, 297.84", \
          "46.317, 53.359, 58.957, 66.861, 78.331, 95.356, 121.01, 160.03, 219.61, 310.81", \
          "60.166, 68.532, 74.865, 83.463, 95.526, 113.02, 139, 178.22, 237.89, 329.07", \
          "70.269, 79.659, 86.602, 95.8, 108.4, 126.32, 152.63, 192.05, 251.83, 343.03", \
          "82.182, 92.793, 100.5, 110.49, 123.82, 142.35, 169.12, 208.86, 268.81, 360.06" \
          );
        }
      }
    }
  }

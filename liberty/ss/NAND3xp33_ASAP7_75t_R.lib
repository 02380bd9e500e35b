  cell (NAND3xp33_ASAP7_75t_R) {
    area : 0.0729;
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
      capacitance : 0.40594;
      rise_capacitance : 0.39846;
      fall_capacitance : 0.41343;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.37472;
      rise_capacitance : 0.37008;
      fall_capacitance : 0.37936;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.39284;
      rise_capacitance : 0.39170;
      fall_capacitance : 0.39398;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!(A * B * C)";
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
          "8.9279, 9.8441, 11.24, 13.363, 16.595, 21.529, 29.08, 40.673, 58.511, 85.994, 128.37", \
          "10.673, 11.679, 13.194, 15.467, 18.876, 23.997, 31.731, 43.486, 61.455, 89.039, 131.49", \
          "13.256, 14.412, 16.138, 18.696, 22.469, 28.021, 36.222, 48.436, 66.816, 94.738, 137.45", \
          "17.035, 18.409, 20.448, 23.441, 27.804, 34.121, 43.256, 56.515, 75.958, 104.86, 148.39", \
          "19.527, 21.053, 23.302, 26.584, 31.334, 38.169, 47.971, 62.049, 82.412, 112.25, 156.65", \
          "22.491, 24.215, 26.737, 30.381, 35.608, 43.063, 53.673, 68.777, 90.373, 121.57, 167.31", \
          "25.941, 27.928, 30.809, 34.93, 40.764, 48.986, 60.568, 76.913, 100.06, 133.09, 180.8", \
          "29.849, 32.176, 35.531, 40.281, 46.917, 56.126, 68.911, 86.751, 111.79, 147.14, 197.54", \
          "34.161, 36.906, 40.855, 46.42, 54.115, 64.629, 78.968, 98.657, 125.96, 164.14, 218", \
          "38.835, 42.058, 46.71, 53.272, 62.316, 74.544, 90.94, 113.01, 143.11, 184.7, 242.78", \
          "41.745, 45.262, 50.358, 57.574, 67.535, 80.975, 98.863, 122.67, 154.75, 198.67, 259.61", \
          "44.811, 48.623, 54.175, 62.078, 73.035, 87.836, 107.45, 133.31, 167.72, 214.3, 278.42", \
          "47.103, 51.122, 56.998, 65.399, 77.099, 92.946, 113.93, 141.46, 177.76, 226.47, 293.1", \
          "49.516, 53.736, 59.931, 68.832, 81.293, 98.243, 120.72, 150.08, 188.52, 239.63, 308.99", \
          "53.177, 57.667, 64.297, 73.893, 87.44, 106.01, 130.76, 163.04, 204.93, 259.91, 333.62", \
          "57.231, 61.972, 69.011, 79.276, 93.9, 114.14, 141.32, 176.87, 222.77, 282.32, 361.1" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "11.31, 12.545, 14.441, 17.35, 21.818, 28.687, 39.257, 55.543, 80.651, 119.38, 179.13", \
          "12.975, 14.269, 16.24, 19.239, 23.804, 30.769, 41.428, 57.787, 82.953, 121.72, 181.5", \
          "15.598, 17.019, 19.16, 22.374, 27.193, 34.431, 45.358, 61.957, 87.322, 126.25, 186.14", \
          "19.513, 21.153, 23.601, 27.225, 32.566, 40.422, 52.024, 69.294, 95.265, 134.69, 194.98", \
          "22.094, 23.888, 26.552, 30.471, 36.201, 44.547, 56.725, 74.617, 101.2, 141.18, 201.91", \
          "25.18, 27.167, 30.101, 34.39, 40.609, 49.584, 62.533, 81.309, 108.82, 149.69, 211.19", \
          "28.831, 31.062, 34.338, 39.09, 45.922, 55.686, 69.623, 89.585, 118.42, 160.65, 223.42", \
          "33.096, 35.633, 39.339, 44.679, 52.283, 63.036, 78.212, 99.693, 130.32, 174.5, 239.22", \
          "38.028, 40.934, 45.17, 51.243, 59.824, 71.824, 88.553, 111.94, 144.86, 191.69, 259.26", \
          "43.723, 47.049, 51.905, 58.863, 68.652, 82.225, 100.92, 126.69, 162.5, 212.76, 284.22", \
          "47.482, 51.069, 56.318, 63.852, 74.454, 89.115, 109.18, 136.64, 174.46, 227.13, 301.4", \
          "51.635, 55.485, 61.138, 69.279, 80.761, 96.633, 118.27, 147.65, 187.77, 243.18, 320.7", \
          "54.869, 58.904, 64.845, 73.428, 85.567, 102.36, 125.23, 156.14, 198.1, 255.69, 335.79", \
          "58.389, 62.605, 68.831, 77.859, 90.672, 108.45, 132.63, 165.23, 209.21, 269.19, 352.12", \
          "63.938, 68.398, 75.015, 84.664, 98.441, 117.65, 143.85, 179.07, 226.26, 290.02, 377.42", \
          "70.336, 75.024, 82.011, 92.26, 107, 127.69, 156.05, 194.17, 245.01, 313.13, 405.62" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "11.274, 13.111, 15.943, 20.311, 27.051, 37.447, 53.49, 78.243, 116.44, 175.38, 266.33", \
          "12.388, 14.233, 17.076, 21.454, 28.202, 38.606, 54.654, 79.411, 117.61, 176.55, 267.51", \
          "14.503, 16.381, 19.26, 23.674, 30.455, 40.887, 56.957, 81.73, 119.94, 178.89, 269.85", \
          "18.351, 20.338, 23.339, 27.88, 34.78, 45.314, 61.466, 86.301, 124.56, 183.54, 274.52", \
          "21.227, 23.33, 26.467, 31.152, 38.193, 48.853, 65.108, 90.021, 128.33, 187.36, 278.36", \
          "24.919, 27.207, 30.567, 35.499, 42.788, 53.676, 70.122, 95.185, 133.61, 192.71, 283.77", \
          "29.572, 32.135, 35.84, 41.17, 48.878, 60.164, 76.958, 102.3, 140.94, 200.19, 291.36", \
          "35.351, 38.295, 42.496, 48.428, 56.803, 68.759, 86.164, 112.02, 151.05, 210.59, 301.97", \
          "42.487, 45.912, 50.772, 57.549, 66.92, 79.94, 98.37, 125.12, 164.88, 224.97, 316.74", \
          "51.348, 55.331, 60.992, 68.861, 79.609, 94.207, 114.26, 142.53, 183.57, 244.67, 337.19", \
          "57.559, 61.887, 68.065, 76.67, 88.399, 104.19, 125.56, 155.11, 197.29, 259.32, 352.54", \
          "64.734, 69.41, 76.121, 85.516, 98.342, 115.53, 138.51, 169.72, 213.42, 276.73, 370.95", \
          "70.529, 75.449, 82.542, 92.516, 106.18, 124.48, 148.79, 181.42, 226.5, 291, 386.16", \
          "77.02, 82.176, 89.647, 100.21, 114.74, 134.24, 160.05, 194.34, 241.06, 307.03, 403.39", \
          "87.574, 93.048, 101.04, 112.42, 128.22, 149.53, 177.7, 214.75, 264.32, 332.92, 431.51", \
          "100.13, 105.9, 114.38, 126.57, 143.64, 166.87, 197.67, 237.96, 291.07, 363.11, 464.71" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "15.901, 18.296, 21.99, 27.689, 36.482, 50.049, 70.984, 103.29, 153.13, 230.06, 348.75", \
          "16.793, 19.193, 22.893, 28.599, 37.398, 50.971, 71.91, 104.22, 154.07, 230.99, 349.69", \
          "18.498, 20.918, 24.642, 30.371, 39.194, 52.787, 73.742, 106.06, 155.92, 232.85, 351.55", \
          "21.656, 24.139, 27.937, 33.748, 42.65, 56.315, 77.331, 109.7, 159.59, 236.54, 355.26", \
          "24.075, 26.623, 30.5, 36.399, 45.393, 59.144, 80.233, 112.66, 162.6, 239.58, 358.32", \
          "27.266, 29.914, 33.917, 39.962, 49.112, 63.013, 84.236, 116.77, 166.79, 243.84, 362.62", \
          "31.434, 34.231, 38.424, 44.697, 54.098, 68.255, 89.713, 122.45, 172.63, 249.79, 368.65", \
          "36.838, 39.843, 44.31, 50.922, 60.712, 75.279, 97.135, 130.22, 180.68, 258.07, 377.09", \
          "43.808, 47.097, 51.941, 59.031, 69.39, 84.588, 107.08, 140.76, 191.73, 269.52, 388.84", \
          "52.77, 56.434, 61.783, 69.524, 80.681, 96.795, 120.27, 154.91, 206.74, 285.24, 405.12", \
          "59.148, 63.083, 68.799, 77.016, 88.765, 105.58, 129.83, 165.25, 217.83, 296.97, 417.36", \
          "66.528, 70.776, 76.919, 85.696, 98.146, 115.8, 140.99, 177.42, 230.96, 310.96, 432.06", \
          "72.457, 76.956, 83.443, 92.672, 105.69, 124.03, 150.01, 187.29, 241.69, 322.47, 444.23", \
          "79.038, 83.811, 90.678, 100.41, 114.07, 133.18, 160.06, 198.33, 253.73, 335.46, 458.03", \
          "89.571, 94.771, 102.24, 112.77, 127.45, 147.82, 176.17, 216.07, 273.19, 356.59, 480.65", \
          "101.82, 107.49, 115.62, 127.07, 142.94, 164.77, 194.86, 236.73, 295.96, 381.48, 507.51" \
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
          "10.361, 11.25, 12.613, 14.698, 17.89, 22.782, 30.293, 41.843, 59.633, 87.055, 129.35", \
          "12.269, 13.224, 14.674, 16.868, 20.187, 25.214, 32.854, 44.52, 62.403, 89.897, 132.24", \
          "15.188, 16.274, 17.905, 20.341, 23.961, 29.335, 37.342, 49.359, 67.55, 95.293, 137.83", \
          "19.455, 20.751, 22.683, 25.537, 29.716, 35.796, 44.632, 57.538, 76.596, 105.11, 148.27", \
          "22.25, 23.688, 25.823, 28.963, 33.531, 40.126, 49.609, 63.274, 83.142, 112.44, 156.29", \
          "25.581, 27.197, 29.585, 33.075, 38.12, 45.349, 55.652, 70.324, 91.343, 121.84, 166.82", \
          "29.501, 31.344, 34.054, 37.985, 43.622, 51.628, 62.937, 78.882, 101.44, 133.64, 180.36", \
          "34.029, 36.163, 39.286, 43.784, 50.172, 59.149, 71.692, 89.201, 113.7, 148.21, 197.43", \
          "39.159, 41.653, 45.295, 50.515, 57.868, 68.084, 82.175, 101.6, 128.49, 165.92, 218.55", \
          "44.89, 47.806, 52.068, 58.174, 66.742, 78.545, 94.617, 116.45, 146.27, 187.31, 244.29", \
          "48.544, 51.726, 56.387, 63.078, 72.473, 85.385, 102.87, 126.41, 158.27, 201.78, 261.78", \
          "52.459, 55.913, 60.989, 68.302, 78.597, 92.751, 111.84, 137.37, 171.58, 217.88, 281.28", \
          "55.426, 59.073, 64.447, 72.215, 83.185, 98.294, 118.66, 145.77, 181.86, 230.39, 296.45", \
          "58.58, 62.417, 68.089, 76.317, 87.982, 104.1, 125.83, 154.69, 192.88, 243.85, 312.82", \
          "63.414, 67.51, 73.593, 82.466, 95.13, 112.73, 136.56, 168.15, 209.68, 264.56, 338.1", \
          "68.82, 73.161, 79.635, 89.138, 102.8, 121.93, 148, 182.63, 227.99, 287.4, 366.17" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "13.4, 14.609, 16.467, 19.322, 23.706, 30.432, 40.749, 56.571, 80.856, 118.17, 175.59", \
          "14.524, 15.759, 17.656, 20.567, 25.036, 31.9, 42.442, 58.621, 83.433, 121.46, 179.74", \
          "16.512, 17.803, 19.765, 22.748, 27.296, 34.252, 44.915, 61.285, 86.422, 125, 184.17", \
          "19.867, 21.318, 23.468, 26.656, 31.411, 38.562, 49.409, 65.969, 91.348, 130.31, 190.13", \
          "22.189, 23.794, 26.135, 29.54, 34.52, 41.885, 52.921, 69.645, 95.177, 134.31, 194.4", \
          "24.971, 26.804, 29.436, 33.184, 38.535, 46.265, 57.631, 74.634, 100.4, 139.76, 200.1", \
          "28.21, 30.353, 33.396, 37.654, 43.586, 51.915, 63.845, 81.336, 107.51, 147.2, 207.85", \
          "31.904, 34.432, 38.011, 42.971, 49.751, 59.014, 71.87, 90.197, 117.07, 157.32, 218.44", \
          "36.091, 39.058, 43.276, 49.124, 57.051, 67.666, 81.962, 101.67, 129.74, 170.98, 232.88", \
          "40.901, 44.327, 49.244, 56.118, 65.468, 77.896, 94.279, 116.14, 146.21, 189.15, 252.41", \
          "44.104, 47.793, 53.125, 60.635, 70.913, 84.601, 102.53, 126.1, 157.85, 202.28, 266.76", \
          "47.691, 51.632, 57.368, 65.518, 76.768, 91.837, 111.56, 137.2, 171.09, 217.5, 283.66", \
          "50.527, 54.637, 60.65, 69.246, 81.197, 97.3, 118.42, 145.76, 181.49, 229.67, 297.36", \
          "53.657, 57.926, 64.203, 73.235, 85.884, 103.05, 125.67, 154.9, 192.75, 243.03, 312.62", \
          "58.676, 63.152, 69.776, 79.392, 93.006, 111.7, 136.54, 168.73, 210.06, 263.97, 336.95", \
          "64.575, 69.235, 76.175, 86.333, 100.87, 121.07, 148.23, 183.67, 229.06, 287.45, 364.81" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "13.268, 15.108, 17.947, 22.326, 29.082, 39.505, 55.587, 80.402, 118.69, 177.78, 268.96", \
          "14.398, 16.246, 19.093, 23.48, 30.244, 40.674, 56.762, 81.581, 119.88, 178.97, 270.15", \
          "16.554, 18.428, 21.306, 25.725, 32.519, 42.976, 59.085, 83.921, 122.23, 181.33, 272.51", \
          "20.506, 22.468, 25.449, 29.98, 36.884, 47.439, 63.63, 88.529, 126.88, 186.01, 277.22", \
          "23.479, 25.538, 28.635, 33.295, 40.329, 51.005, 67.298, 92.277, 130.69, 189.86, 281.1", \
          "27.315, 29.53, 32.82, 37.7, 44.965, 55.859, 72.342, 97.474, 136, 195.26, 286.56", \
          "32.169, 34.62, 38.213, 43.452, 51.106, 62.383, 79.211, 104.63, 143.37, 202.79, 294.2", \
          "38.207, 40.994, 45.03, 50.816, 59.093, 71.013, 88.443, 114.38, 153.53, 213.26, 304.89", \
          "45.648, 48.869, 53.503, 60.067, 69.277, 82.218, 100.66, 127.5, 167.4, 227.7, 319.75", \
          "54.828, 58.565, 63.942, 71.522, 82.028, 96.483, 116.52, 144.88, 186.1, 247.45, 340.28", \
          "61.215, 65.278, 71.14, 79.411, 90.846, 106.45, 127.76, 157.41, 199.79, 262.1, 355.68", \
          "68.545, 72.942, 79.31, 88.327, 100.8, 117.75, 140.63, 171.92, 215.86, 279.5, 374.13", \
          "74.433, 79.065, 85.798, 95.366, 108.64, 126.64, 150.83, 183.54, 228.86, 293.73, 389.35", \
          "80.995, 85.859, 92.956, 103.09, 117.18, 136.34, 161.98, 196.33, 243.32, 309.69, 406.56", \
          "91.61, 96.788, 104.39, 115.31, 130.62, 151.51, 179.44, 216.5, 266.35, 335.43, 434.61", \
          "104.17, 109.64, 117.72, 129.42, 145.95, 168.68, 199.15, 239.39, 292.78, 365.36, 467.67" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "16.01, 18.404, 22.099, 27.799, 36.593, 50.16, 71.091, 103.39, 153.21, 230.1, 348.74", \
          "16.58, 18.979, 22.678, 28.385, 37.186, 50.762, 71.702, 104, 153.84, 230.73, 349.38", \
          "17.717, 20.123, 23.834, 29.553, 38.371, 51.964, 72.921, 105.24, 155.09, 231.99, 350.65", \
          "19.968, 22.393, 26.129, 31.879, 40.731, 54.361, 75.356, 107.71, 157.59, 234.51, 353.18", \
          "21.811, 24.255, 28.014, 33.792, 42.677, 56.341, 77.368, 109.75, 159.65, 236.6, 355.29", \
          "24.384, 26.859, 30.656, 36.48, 45.414, 59.129, 80.207, 112.63, 162.57, 239.55, 358.25", \
          "27.959, 30.486, 34.346, 40.243, 49.256, 63.052, 84.206, 116.7, 166.69, 243.71, 362.45", \
          "32.89, 35.504, 39.472, 45.49, 54.633, 68.558, 89.831, 122.43, 172.51, 249.59, 368.38", \
          "39.622, 42.39, 46.541, 52.765, 62.125, 76.261, 97.728, 130.49, 180.71, 257.89, 376.75", \
          "48.687, 51.722, 56.194, 62.774, 72.502, 86.993, 108.78, 141.81, 192.24, 269.59, 388.56", \
          "55.302, 58.579, 63.338, 70.239, 80.296, 95.103, 117.17, 150.44, 201.05, 278.53, 397.61", \
          "63.028, 66.637, 71.794, 79.137, 89.649, 104.89, 127.34, 160.93, 211.79, 289.46, 408.67", \
          "69.238, 73.154, 78.681, 86.436, 97.372, 113.02, 135.82, 169.7, 220.8, 298.64, 417.97", \
          "76.084, 80.382, 86.371, 94.643, 106.11, 122.26, 145.52, 179.77, 231.15, 309.2, 428.69", \
          "86.842, 91.837, 98.673, 107.9, 120.36, 137.46, 161.55, 196.49, 248.4, 326.85, 446.62", \
          "98.892, 104.82, 112.79, 123.32, 137.14, 155.54, 180.79, 216.68, 269.33, 348.33, 468.49" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_15x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "11.626, 12.507, 13.861, 15.939, 19.129, 24.027, 31.557, 43.149, 61.01, 88.549, 131.03", \
          "13.588, 14.519, 15.939, 18.1, 21.388, 26.39, 34.024, 45.707, 63.644, 91.241, 133.76", \
          "16.687, 17.727, 19.297, 21.658, 25.194, 30.484, 38.419, 50.392, 68.582, 96.385, 139.06", \
          "21.306, 22.533, 24.374, 27.11, 31.143, 37.057, 45.716, 58.458, 77.39, 105.85, 149.05", \
          "24.353, 25.71, 27.738, 30.738, 35.135, 41.525, 50.777, 64.201, 83.85, 112.99, 156.79", \
          "28.007, 29.525, 31.785, 35.112, 39.958, 46.949, 56.972, 71.331, 92.026, 122.23, 167.02", \
          "32.35, 34.072, 36.624, 40.36, 45.763, 53.496, 64.485, 80.055, 102.19, 133.96, 180.3", \
          "37.442, 39.425, 42.35, 46.605, 52.71, 61.366, 73.548, 90.632, 114.63, 148.56, 197.19", \
          "43.317, 45.625, 49.021, 53.937, 60.937, 70.764, 84.434, 103.39, 129.71, 166.46, 218.29", \
          "50.01, 52.707, 56.674, 62.408, 70.537, 81.855, 97.418, 118.71, 147.91, 188.18, 244.21", \
          "54.337, 57.285, 61.627, 67.908, 76.81, 89.172, 106.07, 129.02, 160.22, 202.93, 261.9", \
          "59.015, 62.224, 66.962, 73.831, 83.583, 97.117, 115.55, 140.41, 173.9, 219.37, 281.69", \
          "66.388, 69.972, 75.289, 83.039, 94.097, 109.49, 130.45, 158.5, 195.87, 245.94, 313.77", \
          "72.242, 76.086, 81.809, 90.189, 102.21, 119.03, 141.99, 172.66, 213.27, 267.17, 339.53", \
          "78.807, 82.899, 89.014, 98.017, 111.01, 129.32, 154.42, 188.02, 232.32, 290.65, 368.19" \
          );
        }
        cell_fall (delay_template_15x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "14.135, 15.3, 17.098, 19.87, 24.147, 30.745, 40.925, 56.632, 80.869, 118.27, 175.98", \
          "15.41, 16.626, 18.499, 21.38, 25.811, 32.623, 43.091, 59.167, 83.846, 121.74, 179.95", \
          "16.974, 18.219, 20.127, 23.053, 27.541, 34.434, 45.028, 61.312, 86.339, 124.78, 183.78", \
          "19.738, 21.061, 23.063, 26.094, 30.694, 37.699, 48.411, 64.839, 90.076, 128.87, 188.48", \
          "21.747, 23.153, 25.257, 28.405, 33.127, 40.25, 51.07, 67.598, 92.941, 131.87, 191.71", \
          "24.245, 25.785, 28.059, 31.404, 36.337, 43.667, 54.674, 71.365, 96.854, 135.94, 195.99", \
          "27.25, 28.993, 31.53, 35.193, 40.478, 48.165, 59.502, 76.477, 102.2, 141.5, 201.77", \
          "30.739, 32.767, 35.687, 39.831, 45.675, 53.952, 65.858, 83.333, 109.47, 149.11, 209.68", \
          "34.665, 37.062, 40.495, 45.315, 51.987, 61.19, 74.032, 92.37, 119.24, 159.46, 220.51", \
          "38.989, 41.822, 45.887, 51.582, 59.389, 69.946, 84.251, 104.02, 132.15, 173.41, 235.27", \
          "41.708, 44.816, 49.29, 55.576, 64.188, 75.758, 91.222, 112.18, 141.42, 183.61, 246.22", \
          "44.589, 47.977, 52.878, 59.797, 69.303, 82.05, 98.921, 121.39, 152.09, 195.56, 259.21", \
          "49.038, 52.816, 58.328, 66.185, 77.075, 91.739, 111.04, 136.29, 169.82, 215.9, 281.72", \
          "52.513, 56.553, 62.485, 71.004, 82.915, 99.066, 120.37, 148.04, 184.21, 232.83, 300.88", \
          "56.371, 60.656, 66.986, 76.151, 89.087, 106.79, 130.3, 160.78, 200.16, 252.05, 323.08" \
          );
        }
        rise_transition (delay_template_15x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "15.233, 17.073, 19.912, 24.292, 31.049, 41.474, 57.56, 82.381, 120.68, 179.78, 270.98", \
          "16.375, 18.221, 21.068, 25.455, 32.22, 42.652, 58.743, 83.568, 121.87, 180.98, 272.18", \
          "18.559, 20.428, 23.301, 27.717, 34.51, 44.968, 61.082, 85.924, 124.24, 183.35, 274.56", \
          "22.578, 24.522, 27.486, 32.003, 38.9, 49.455, 65.651, 90.558, 128.92, 188.07, 279.3", \
          "25.615, 27.641, 30.707, 35.342, 42.362, 53.034, 69.332, 94.323, 132.75, 191.94, 283.21", \
          "29.547, 31.707, 34.943, 39.778, 47.014, 57.899, 74.388, 99.536, 138.09, 197.37, 288.69", \
          "34.54, 36.906, 40.409, 45.57, 53.171, 64.426, 81.259, 106.7, 145.48, 204.93, 296.38", \
          "40.774, 43.432, 47.329, 52.987, 61.168, 73.042, 90.472, 116.44, 155.65, 215.43, 307.11", \
          "48.474, 51.515, 55.947, 62.31, 71.357, 84.205, 102.63, 129.51, 169.49, 229.88, 322.01", \
          "57.984, 61.486, 66.583, 73.867, 84.111, 98.39, 118.37, 146.77, 188.1, 249.59, 342.57", \
          "64.6, 68.395, 73.928, 81.838, 92.935, 108.29, 129.5, 159.18, 201.69, 264.19, 357.95", \
          "72.187, 76.283, 82.273, 90.858, 102.91, 119.52, 142.23, 173.52, 217.61, 281.48, 376.35", \
          "85.058, 89.578, 96.227, 105.82, 119.35, 138, 163.32, 197.59, 244.72, 311.39, 408.62", \
          "96.015, 100.82, 107.93, 118.23, 132.86, 153.11, 180.57, 217.45, 267.41, 336.83, 436.46", \
          "108.97, 114.04, 121.58, 132.59, 148.32, 170.25, 200.06, 239.96, 293.39, 366.33, 469.18" \
          );
        }
        fall_transition (delay_template_15x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "15.671, 18.067, 21.761, 27.457, 36.241, 49.79, 70.693, 102.94, 152.71, 229.49, 347.99", \
          "16.089, 18.493, 22.196, 27.901, 36.694, 50.25, 71.159, 103.41, 153.18, 229.97, 348.46", \
          "16.925, 19.345, 23.066, 28.789, 37.599, 51.17, 72.09, 104.35, 154.13, 230.92, 349.42", \
          "18.597, 21.048, 24.804, 30.564, 39.408, 53.009, 73.953, 106.23, 156.02, 232.82, 351.32", \
          "19.981, 22.458, 26.244, 32.034, 40.907, 54.532, 75.496, 107.79, 157.59, 234.4, 352.91", \
          "21.937, 24.452, 28.279, 34.113, 43.026, 56.686, 77.678, 109.99, 159.81, 236.63, 355.14", \
          "24.702, 27.269, 31.157, 37.051, 46.022, 59.732, 80.763, 113.11, 162.94, 239.78, 358.3", \
          "28.609, 31.251, 35.223, 41.205, 50.258, 64.038, 85.125, 117.51, 167.38, 244.23, 362.77", \
          "34.126, 36.876, 40.969, 47.075, 56.245, 70.125, 91.293, 123.74, 173.65, 250.54, 369.09", \
          "41.913, 44.817, 49.084, 55.368, 64.705, 78.73, 100.01, 132.55, 182.52, 259.45, 378.03", \
          "47.877, 50.901, 55.302, 61.725, 71.192, 85.328, 106.7, 139.3, 189.32, 266.28, 384.89", \
          "55.168, 58.34, 62.908, 69.503, 79.131, 93.406, 114.89, 147.57, 197.65, 274.65, 393.29", \
          "68.372, 71.819, 76.696, 83.609, 93.535, 108.07, 129.75, 162.59, 212.78, 289.86, 408.55", \
          "80.2, 83.899, 89.061, 96.265, 106.47, 121.23, 143.11, 176.09, 226.37, 303.53, 422.26", \
          "94.631, 98.647, 104.17, 111.74, 122.28, 137.34, 159.45, 192.61, 243.02, 320.26, 439.06" \
          );
        }
      }
    }
  }

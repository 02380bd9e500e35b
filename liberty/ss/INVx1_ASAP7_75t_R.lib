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
    cell_leakage_power : 537.45;
    leakage_power () {
      when : "!A";
      value : 268.32;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 806.59;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49564;
      rise_capacitance : 0.49730;
      fall_capacitance : 0.49397;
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
        cell_rise (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.3, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "6.4648, 7.0828, 8.0223, 9.4628, 11.663, 15.017, 20.221, 28.175, 40.395, 59.296, 88.393", \
          "7.8774, 8.5483, 9.5528, 11.068, 13.345, 16.774, 22.042, 30.048, 42.308, 61.236, 90.354", \
          "10.122, 10.93, 12.109, 13.83, 16.331, 19.98, 25.45, 33.621, 46.009, 65.033, 94.217", \
          "11.574, 12.506, 13.846, 15.767, 18.493, 22.375, 28.065, 36.426, 48.965, 68.102, 97.368", \
          "13.197, 14.301, 15.872, 18.085, 21.157, 25.409, 31.467, 40.154, 52.962, 72.307, 101.72", \
          "14.943, 16.272, 18.151, 20.772, 24.342, 29.159, 35.805, 45.042, 58.321, 78.044, 107.74", \
          "16.738, 18.339, 20.601, 23.744, 27.985, 33.602, 41.135, 51.249, 65.323, 85.709, 115.92", \
          "18.537, 20.452, 23.161, 26.93, 32.01, 38.682, 47.465, 58.902, 74.252, 95.764, 126.89", \
          "20.351, 22.616, 25.828, 30.312, 36.378, 44.356, 54.788, 68.108, 85.415, 108.77, 141.47", \
          "22.198, 24.846, 28.604, 33.862, 41.012, 50.475, 62.894, 78.659, 98.724, 124.9, 160.17", \
          "24.208, 27.291, 31.654, 37.754, 46.068, 57.148, 71.825, 90.567, 114.28, 144.51, 183.82", \
          "25.513, 28.883, 33.636, 40.263, 49.29, 61.35, 77.418, 98.073, 124.28, 157.51, 199.99", \
          "26.965, 30.655, 35.836, 43.028, 52.796, 65.855, 83.338, 105.99, 134.91, 171.55, 217.88", \
          "28.11, 32.054, 37.568, 45.19, 55.507, 69.288, 87.783, 111.87, 142.82, 182.12, 231.6", \
          "29.387, 33.613, 39.494, 47.58, 58.477, 73.001, 92.519, 118.07, 151.11, 193.27, 246.24", \
          "31.44, 36.119, 42.582, 51.391, 63.164, 78.77, 99.737, 127.34, 163.38, 209.79, 268.23", \
          "33.864, 39.076, 46.216, 55.851, 68.592, 85.342, 107.78, 137.41, 176.46, 227.29, 291.74" \
          );
        }
        cell_fall (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.3, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "4.8091, 5.3451, 6.1427, 7.3375, 9.1225, 11.797, 15.893, 22.104, 31.605, 46.267, 68.816", \
          "6.2072, 6.8343, 7.7557, 9.1095, 11.082, 13.956, 18.248, 24.63, 34.27, 49.039, 71.664", \
          "8.2983, 9.0528, 10.159, 11.775, 14.093, 17.389, 22.151, 29, 39.06, 54.177, 77.07", \
          "9.7064, 10.54, 11.761, 13.543, 16.095, 19.7, 24.846, 32.117, 42.596, 58.09, 81.292", \
          "11.429, 12.358, 13.715, 15.688, 18.509, 22.482, 28.115, 35.963, 47.064, 63.16, 86.888", \
          "13.537, 14.593, 16.12, 18.323, 21.456, 25.857, 32.072, 40.662, 52.627, 69.634, 94.216", \
          "16.066, 17.296, 19.05, 21.547, 25.057, 29.952, 36.839, 46.316, 59.392, 77.671, 103.55", \
          "19.047, 20.513, 22.578, 25.469, 29.465, 34.958, 42.622, 53.124, 67.543, 87.479, 115.2", \
          "22.528, 24.306, 26.789, 30.22, 34.872, 41.145, 49.758, 61.456, 77.443, 99.419, 129.6", \
          "26.492, 28.647, 31.656, 35.788, 41.319, 48.629, 58.455, 71.583, 89.372, 113.71, 146.91", \
          "31.087, 33.667, 37.296, 42.299, 48.972, 57.678, 69.136, 84.105, 104.06, 131.15, 167.93", \
          "34.122, 36.96, 40.976, 46.546, 54.001, 63.703, 76.358, 92.67, 114.14, 143.05, 182.16", \
          "37.488, 40.58, 44.989, 51.152, 59.456, 70.285, 84.338, 102.24, 125.48, 156.44, 198.08", \
          "40.12, 43.388, 48.073, 54.665, 63.6, 75.3, 90.469, 109.67, 134.35, 166.93, 210.53", \
          "43.024, 46.461, 51.418, 58.441, 68.03, 80.657, 97.053, 117.72, 144.04, 178.44, 224.15", \
          "47.629, 51.292, 56.616, 64.234, 74.754, 88.75, 107.03, 130.03, 159.01, 196.35, 245.39", \
          "52.98, 56.849, 62.515, 70.702, 82.142, 97.551, 117.87, 143.5, 175.61, 216.43, 269.29" \
          );
        }
        rise_transition (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.3, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "6.9365, 8.1677, 10.056, 12.979, 17.482, 24.399, 35.181, 51.71, 77.15, 116.53, 177.18", \
          "8.0087, 9.2558, 11.161, 14.099, 18.616, 25.543, 36.333, 52.869, 78.312, 117.7, 178.35", \
          "9.9882, 11.29, 13.252, 16.247, 20.814, 27.782, 38.603, 55.161, 80.621, 120.01, 180.67", \
          "11.49, 12.852, 14.882, 17.944, 22.572, 29.591, 40.453, 57.04, 82.521, 121.93, 182.6", \
          "13.428, 14.893, 17.037, 20.218, 24.956, 32.071, 43.009, 59.654, 85.175, 124.61, 185.3", \
          "15.892, 17.518, 19.85, 23.233, 28.169, 35.457, 46.539, 63.293, 88.893, 128.39, 189.11", \
          "18.941, 20.803, 23.423, 27.131, 32.397, 39.99, 51.333, 68.29, 94.042, 133.64, 194.44", \
          "22.656, 24.838, 27.868, 32.065, 37.858, 45.963, 57.765, 75.093, 101.13, 140.93, 201.88", \
          "27.194, 29.778, 33.352, 38.238, 44.825, 53.755, 66.336, 84.327, 110.88, 151.08, 212.3", \
          "32.695, 35.736, 39.961, 45.73, 53.411, 63.562, 77.384, 96.493, 123.98, 164.89, 226.64", \
          "39.592, 43.114, 48.065, 54.883, 63.968, 75.821, 91.518, 112.44, 141.52, 183.73, 246.46", \
          "44.464, 48.262, 53.645, 61.121, 71.141, 84.208, 101.33, 123.73, 154.18, 197.56, 261.2", \
          "50.139, 54.199, 60.006, 68.15, 79.163, 93.582, 112.39, 136.62, 168.86, 213.81, 278.71", \
          "54.754, 58.991, 65.087, 73.701, 85.437, 100.89, 121.04, 146.8, 180.59, 226.96, 293.05", \
          "59.996, 64.4, 70.776, 79.854, 92.324, 108.85, 130.47, 157.97, 193.6, 241.71, 309.28", \
          "68.579, 73.201, 79.945, 89.648, 103.14, 121.24, 145.08, 175.36, 214.07, 265.23, 335.48", \
          "78.863, 83.678, 90.757, 101.04, 115.52, 135.2, 161.41, 194.82, 237.21, 292.21, 366.01" \
          );
        }
        fall_transition (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.3, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "4.8948, 5.7896, 7.1566, 9.2655, 12.507, 17.479, 25.224, 37.093, 55.356, 83.625, 127.16", \
          "5.8676, 6.7933, 8.1944, 10.338, 13.611, 18.61, 26.376, 38.26, 56.534, 84.81, 128.35", \
          "7.566, 8.5657, 10.055, 12.295, 15.665, 20.751, 28.59, 40.531, 58.846, 87.152, 130.71", \
          "8.8165, 9.8779, 11.445, 13.777, 17.244, 22.424, 30.347, 42.356, 60.723, 89.066, 132.65", \
          "10.43, 11.572, 13.245, 15.707, 19.321, 24.652, 32.717, 44.845, 63.307, 91.721, 135.36", \
          "12.523, 13.772, 15.583, 18.221, 22.045, 27.603, 35.897, 48.23, 66.861, 95.407, 139.14", \
          "15.221, 16.607, 18.598, 21.465, 25.569, 31.449, 40.088, 52.751, 71.671, 100.45, 144.36", \
          "18.693, 20.264, 22.489, 25.65, 30.117, 36.43, 45.558, 58.724, 78.114, 107.3, 151.53", \
          "23.183, 25.009, 27.552, 31.104, 36.042, 42.92, 52.715, 66.607, 86.726, 116.58, 161.37", \
          "28.876, 31.049, 34.026, 38.101, 43.656, 51.257, 61.913, 76.784, 97.954, 128.84, 174.55", \
          "36.17, 38.806, 42.375, 47.173, 53.566, 62.122, 73.894, 90.053, 112.67, 145.09, 192.27", \
          "41.321, 44.28, 48.276, 53.608, 60.626, 69.886, 82.459, 99.535, 123.21, 156.78, 205.14", \
          "47.26, 50.577, 55.059, 61.016, 68.779, 78.88, 92.399, 110.54, 135.42, 170.38, 220.19", \
          "52.029, 55.617, 60.477, 66.932, 75.305, 86.101, 100.4, 119.39, 145.25, 181.33, 232.35", \
          "57.377, 61.249, 66.514, 73.517, 82.574, 94.164, 109.35, 129.31, 156.26, 193.59, 245.99", \
          "65.989, 70.271, 76.138, 83.982, 94.126, 107.01, 123.65, 145.19, 173.89, 213.21, 267.87", \
          "76.109, 80.804, 87.296, 96.049, 107.41, 121.8, 140.17, 163.6, 194.35, 235.97, 293.25" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_17x11) {
          index_1 ("5, 10, 20, 28.3, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "0.18041, 0.18056, 0.18079, 0.18115, 0.18171, 0.18258, 0.18394, 0.18604, 0.18927, 0.19428, 0.20201", \
          "0.18015, 0.18028, 0.18049, 0.18082, 0.18135, 0.18218, 0.18351, 0.18557, 0.18878, 0.19378, 0.20149", \
          "0.18009, 0.18016, 0.18029, 0.18053, 0.18094, 0.18165, 0.18285, 0.18481, 0.18792, 0.19284, 0.2005", \
          "0.18041, 0.18043, 0.18047, 0.1806, 0.18088, 0.18145, 0.1825, 0.18432, 0.18732, 0.19215, 0.19974", \
          "0.18131, 0.18123, 0.18115, 0.1811, 0.18117, 0.18149, 0.18228, 0.18385, 0.18664, 0.19129, 0.19875", \
          "0.18327, 0.18305, 0.18277, 0.18245, 0.18218, 0.18209, 0.18244, 0.18357, 0.18597, 0.1903, 0.1975", \
          "0.18697, 0.18656, 0.18601, 0.18532, 0.18454, 0.18383, 0.18347, 0.18387, 0.18558, 0.18932, 0.19606", \
          "0.19341, 0.19276, 0.19187, 0.19067, 0.18921, 0.18762, 0.18619, 0.18543, 0.18599, 0.1887, 0.19458", \
          "0.20402, 0.2031, 0.2018, 0.20001, 0.19769, 0.19493, 0.19199, 0.18949, 0.18822, 0.18917, 0.19354", \
          "0.22046, 0.21927, 0.21754, 0.21509, 0.2118, 0.20764, 0.20278, 0.19789, 0.19392, 0.1921, 0.19393", \
          "0.24545, 0.24398, 0.24183, 0.23872, 0.23439, 0.22867, 0.22154, 0.2136, 0.20588, 0.19991, 0.19765", \
          "0.26523, 0.26362, 0.26124, 0.25775, 0.25283, 0.24619, 0.23763, 0.22767, 0.21729, 0.20818, 0.20261", \
          "0.28984, 0.28809, 0.28549, 0.28165, 0.27617, 0.26862, 0.25862, 0.24652, 0.23319, 0.22039, 0.21073", \
          "0.31075, 0.30892, 0.30618, 0.30212, 0.29625, 0.28808, 0.27707, 0.26341, 0.24785, 0.23213, 0.21906", \
          "0.33524, 0.33332, 0.33045, 0.32617, 0.31994, 0.31118, 0.29917, 0.28393, 0.26604, 0.24713, 0.23022", \
          "0.37652, 0.3745, 0.37146, 0.3669, 0.3602, 0.35065, 0.33729, 0.31987, 0.29859, 0.27487, 0.25184", \
          "0.42725, 0.42514, 0.42195, 0.41715, 0.41004, 0.39976, 0.38516, 0.36563, 0.34095, 0.31213, 0.28226" \
          );
        }
        fall_power (power_template_17x11) {
          index_1 ("5, 10, 20, 28.3, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "-0.042305, -0.042139, -0.041884, -0.041485, -0.040866, -0.039908, -0.038407, -0.036096, -0.032531, -0.027007, -0.018492", \
          "-0.042621, -0.042474, -0.042242, -0.041874, -0.041289, -0.040368, -0.038902, -0.036622, -0.033083, -0.027577, -0.019076", \
          "-0.04278, -0.042692, -0.042539, -0.042271, -0.041806, -0.041012, -0.039674, -0.037509, -0.034065, -0.028634, -0.020187", \
          "-0.042525, -0.0425, -0.042433, -0.042275, -0.041944, -0.041299, -0.040114, -0.03809, -0.034765, -0.029428, -0.021052", \
          "-0.041706, -0.041778, -0.041847, -0.04187, -0.041761, -0.041371, -0.040455, -0.038686, -0.035583, -0.030426, -0.022186", \
          "-0.039845, -0.040062, -0.040334, -0.040633, -0.040877, -0.040905, -0.040448, -0.039128, -0.036429, -0.031608, -0.023627", \
          "-0.036248, -0.036661, -0.037212, -0.037904, -0.038666, -0.039333, -0.03961, -0.039044, -0.037052, -0.03284, -0.025343", \
          "-0.029927, -0.030582, -0.031489, -0.032692, -0.034159, -0.035735, -0.037115, -0.037747, -0.036938, -0.033792, -0.027173", \
          "-0.019434, -0.020367, -0.021691, -0.023513, -0.025866, -0.028648, -0.031579, -0.034008, -0.035091, -0.033751, -0.028693", \
          "-0.0030988, -0.0043197, -0.0060853, -0.0085825, -0.011942, -0.016168, -0.021079, -0.025971, -0.029843, -0.031358, -0.028918", \
          "0.021775, 0.020274, 0.018071, 0.014887, 0.010463, 0.0046325, -0.002625, -0.010663, -0.018397, -0.024193, -0.025977", \
          "0.041493, 0.039841, 0.037399, 0.033831, 0.028796, 0.02201, 0.013285, 0.0031599, -0.0073109, -0.016353, -0.021551", \
          "0.06603, 0.064239, 0.061575, 0.057648, 0.052029, 0.044306, 0.034094, 0.021762, 0.0082513, -0.0045939, -0.01401", \
          "0.0869, 0.085019, 0.08221, 0.078045, 0.072035, 0.063672, 0.052416, 0.038479, 0.022664, 0.0068016, -0.0061193", \
          "0.11134, 0.10937, 0.10643, 0.10204, 0.095656, 0.086675, 0.074389, 0.058828, 0.040601, 0.021456, 0.0045656", \
          "0.15253, 0.15046, 0.14734, 0.14267, 0.13581, 0.12601, 0.11234, 0.094518, 0.072805, 0.048694, 0.025496", \
          "0.20318, 0.20102, 0.19775, 0.19282, 0.18553, 0.17499, 0.16003, 0.14003, 0.11482, 0.085457, 0.055196" \
          );
        }
      }
    }
  }

  cell (NOR2xp33_ASAP7_75t_L) {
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
      capacitance : 0.30175;
      rise_capacitance : 0.29898;
      fall_capacitance : 0.30453;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30454;
      rise_capacitance : 0.31182;
      fall_capacitance : 0.29726;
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
        cell_rise (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "9.1307, 10.477, 12.542, 15.713, 20.581, 28.06, 39.555, 57.227, 84.401, 126.19, 190.45", \
          "9.99, 11.363, 13.459, 16.661, 21.559, 29.063, 40.578, 58.266, 85.451, 127.25, 191.52", \
          "11.261, 12.705, 14.882, 18.17, 23.151, 30.73, 42.306, 60.041, 87.261, 129.08, 193.37", \
          "13.155, 14.779, 17.175, 20.706, 25.937, 33.748, 45.525, 63.419, 90.759, 132.67, 197.01", \
          "14.282, 16.065, 18.66, 22.427, 27.911, 35.973, 47.975, 66.056, 93.541, 135.55, 199.98", \
          "15.436, 17.435, 20.312, 24.423, 30.298, 38.764, 51.148, 69.559, 97.309, 139.52, 204.09", \
          "16.512, 18.783, 22.028, 26.61, 33.048, 42.132, 55.134, 74.107, 102.33, 144.91, 209.74", \
          "17.385, 19.979, 23.67, 28.849, 36.04, 46.007, 59.952, 79.84, 108.87, 152.1, 217.44", \
          "17.931, 20.883, 25.082, 30.962, 39.087, 50.222, 65.512, 86.802, 117.15, 161.52, 227.75", \
          "18.023, 21.362, 26.11, 32.763, 41.959, 54.522, 71.585, 94.881, 127.27, 173.51, 241.32", \
          "17.816, 21.394, 26.476, 33.601, 43.465, 56.956, 75.239, 100.01, 134, 181.81, 251", \
          "17.381, 21.208, 26.635, 34.241, 44.79, 59.252, 78.866, 105.33, 141.26, 191.05, 262.07", \
          "16.915, 20.929, 26.607, 34.56, 45.599, 60.768, 81.377, 109.15, 146.66, 198.15, 270.8", \
          "16.303, 20.513, 26.451, 34.756, 46.287, 62.167, 83.801, 112.98, 152.24, 205.68, 280.26" \
          );
        }
        cell_fall (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "8.4207, 9.5269, 11.216, 13.797, 17.743, 23.787, 33.059, 47.297, 69.176, 102.81, 154.53", \
          "10.154, 11.341, 13.13, 15.825, 19.892, 26.052, 35.425, 49.745, 71.687, 105.37, 157.12", \
          "12.458, 13.789, 15.769, 18.701, 23.043, 29.493, 39.144, 53.709, 75.85, 109.68, 161.54", \
          "15.883, 17.442, 19.74, 23.099, 27.98, 35.068, 45.409, 60.651, 83.397, 117.73, 169.97", \
          "18.172, 19.882, 22.392, 26.04, 31.307, 38.883, 49.799, 65.663, 89.018, 123.89, 176.58", \
          "20.963, 22.857, 25.623, 29.62, 35.354, 43.536, 55.207, 71.942, 96.214, 131.96, 185.41", \
          "24.359, 26.481, 29.562, 33.983, 40.279, 49.195, 61.804, 79.684, 105.25, 142.33, 197.01", \
          "28.476, 30.881, 34.353, 39.301, 46.283, 56.084, 69.828, 89.135, 116.41, 155.38, 211.97", \
          "33.467, 36.211, 40.163, 45.762, 53.597, 64.483, 79.595, 100.63, 130.05, 171.55, 230.88", \
          "39.562, 42.693, 47.205, 53.591, 62.479, 74.713, 91.502, 114.62, 146.64, 191.34, 254.37", \
          "43.782, 47.151, 52.02, 58.922, 68.522, 81.687, 99.64, 124.18, 157.97, 204.85, 270.52", \
          "48.611, 52.221, 57.459, 64.908, 75.284, 89.491, 108.76, 134.92, 170.68, 219.99, 288.66", \
          "52.483, 56.263, 61.764, 69.613, 80.572, 95.582, 115.89, 143.33, 180.63, 231.84, 302.85", \
          "56.795, 60.74, 66.503, 74.756, 86.319, 102.18, 123.62, 152.45, 191.44, 244.7, 318.23" \
          );
        }
        rise_transition (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "13.11, 16.028, 20.518, 27.421, 38.038, 54.366, 79.477, 118.1, 177.49, 268.83, 409.31", \
          "13.935, 16.856, 21.346, 28.25, 38.867, 55.194, 80.301, 118.92, 178.3, 269.63, 410.09", \
          "15.365, 18.291, 22.787, 29.696, 40.315, 56.641, 81.745, 120.35, 179.72, 271.03, 411.46", \
          "18.153, 21.104, 25.623, 32.552, 43.184, 59.517, 84.619, 123.21, 182.56, 273.83, 414.2", \
          "20.396, 23.378, 27.928, 34.883, 45.537, 61.882, 86.988, 125.58, 184.91, 276.14, 416.47", \
          "23.476, 26.516, 31.123, 38.13, 48.826, 65.2, 90.319, 128.9, 188.21, 279.41, 419.67", \
          "27.666, 30.807, 35.521, 42.627, 53.405, 69.839, 94.993, 133.59, 192.88, 284.02, 424.19", \
          "33.305, 36.622, 41.523, 48.81, 59.745, 76.3, 101.53, 140.16, 199.43, 290.52, 430.57", \
          "40.813, 44.415, 49.632, 57.237, 68.46, 85.247, 110.64, 149.36, 208.64, 299.66, 439.56", \
          "50.712, 54.746, 60.466, 68.603, 80.331, 97.548, 123.26, 162.18, 221.54, 312.5, 452.22", \
          "57.873, 62.242, 68.366, 76.949, 89.12, 106.73, 132.75, 171.88, 231.34, 322.29, 461.89", \
          "66.252, 71.019, 77.641, 86.792, 99.548, 117.7, 144.16, 183.59, 243.22, 334.2, 473.67", \
          "73.052, 78.139, 85.172, 94.809, 108.08, 126.72, 153.6, 193.34, 253.14, 344.17, 483.56", \
          "80.663, 86.099, 93.593, 103.79, 117.67, 136.91, 164.31, 204.44, 264.49, 355.61, 494.93" \
          );
        }
        fall_transition (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640");
          index_2 ("0.16212, 0.24932, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "11.504, 13.691, 17.054, 22.226, 30.178, 42.406, 61.212, 90.134, 134.61, 203.02, 308.22", \
          "12.622, 14.816, 18.187, 23.365, 31.323, 43.557, 62.367, 91.291, 135.77, 204.18, 309.38", \
          "14.507, 16.725, 20.121, 25.323, 33.303, 45.554, 64.376, 93.31, 137.8, 206.21, 311.41", \
          "18.033, 20.329, 23.809, 29.095, 37.151, 49.466, 68.338, 97.309, 141.82, 210.25, 315.47", \
          "20.754, 23.133, 26.707, 32.09, 40.236, 52.63, 71.565, 100.58, 145.13, 213.58, 318.81", \
          "24.361, 26.873, 30.602, 36.15, 44.458, 56.994, 76.046, 105.15, 149.77, 218.27, 323.53", \
          "29.101, 31.809, 35.778, 41.595, 50.176, 62.965, 82.232, 111.51, 156.25, 224.84, 330.16", \
          "35.293, 38.274, 42.59, 48.816, 57.837, 71.054, 90.701, 120.29, 165.27, 234.03, 339.47", \
          "43.393, 46.718, 51.496, 58.302, 67.987, 81.892, 102.18, 132.32, 177.74, 246.82, 352.5", \
          "54.069, 57.792, 63.137, 70.699, 81.313, 96.253, 117.58, 148.66, 194.85, 264.55, 370.67", \
          "61.891, 65.86, 71.57, 79.646, 90.93, 106.66, 128.84, 160.72, 207.61, 277.86, 384.41", \
          "71.198, 75.416, 81.505, 90.134, 102.17, 118.84, 142.06, 175, 222.83, 293.86, 401", \
          "78.885, 83.277, 89.637, 98.675, 111.29, 128.72, 152.81, 186.66, 235.34, 307.09, 414.8", \
          "87.635, 92.196, 98.825, 108.28, 121.5, 139.74, 164.83, 199.74, 249.46, 322.11, 430.54" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "8.3828, 11.821, 14.994, 19.848, 27.287, 38.702, 56.236, 83.186, 124.62, 188.34", \
          "9.7732, 13.413, 16.709, 21.687, 29.241, 40.753, 58.365, 85.373, 126.85, 190.59", \
          "11.515, 15.519, 19.067, 24.328, 32.172, 43.956, 61.799, 88.991, 130.6, 194.45", \
          "13.907, 18.499, 22.494, 28.314, 36.802, 49.265, 67.759, 95.52, 137.59, 201.78", \
          "15.384, 20.369, 24.669, 30.887, 39.871, 52.908, 72.009, 100.35, 142.93, 207.52", \
          "17.052, 22.522, 27.192, 33.894, 43.499, 57.294, 77.252, 106.48, 149.88, 215.17", \
          "18.877, 24.961, 30.088, 37.38, 47.738, 62.482, 83.58, 114.07, 158.73, 225.19", \
          "20.776, 27.644, 33.352, 41.375, 52.651, 68.549, 91.079, 123.25, 169.76, 238.01", \
          "22.613, 30.46, 36.91, 45.864, 58.282, 75.584, 99.857, 134.17, 183.15, 254.04", \
          "24.205, 33.216, 40.592, 50.733, 64.605, 83.653, 110.05, 146.97, 199.12, 273.62", \
          "24.942, 34.699, 42.697, 53.664, 68.568, 88.849, 116.7, 155.4, 209.73, 286.83", \
          "25.481, 36.012, 44.683, 56.571, 72.653, 94.359, 123.89, 164.59, 221.36, 301.42", \
          "25.824, 37.462, 47.146, 60.48, 78.49, 102.59, 134.96, 178.97, 239.71, 324.61" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "7.4729, 10.263, 12.839, 16.783, 22.829, 32.11, 46.369, 68.288, 101.99, 153.81", \
          "9.2136, 12.269, 15.015, 19.139, 25.361, 34.797, 49.184, 71.2, 104.97, 156.85", \
          "11.315, 14.75, 17.777, 22.245, 28.855, 38.694, 53.461, 75.806, 109.84, 161.91", \
          "14.425, 18.431, 21.879, 26.883, 34.161, 44.792, 60.429, 83.644, 118.47, 171.2", \
          "16.487, 20.913, 24.656, 30.024, 37.753, 48.941, 65.244, 89.202, 124.78, 178.21", \
          "18.934, 23.921, 28.056, 33.894, 42.184, 54.053, 71.187, 96.127, 132.79, 187.29", \
          "21.792, 27.506, 32.166, 38.632, 47.65, 60.369, 78.521, 104.69, 142.79, 198.84", \
          "25.1, 31.708, 37.05, 44.354, 54.347, 68.17, 87.591, 115.27, 155.18, 213.32", \
          "28.948, 36.576, 42.755, 51.144, 62.44, 77.742, 98.808, 128.37, 170.51, 231.31", \
          "33.522, 42.227, 49.361, 59.067, 72.045, 89.326, 112.59, 144.58, 189.49, 253.58", \
          "36.657, 45.986, 53.708, 64.269, 78.4, 97.106, 122, 155.76, 202.63, 268.98", \
          "40.241, 50.172, 58.484, 69.938, 85.329, 105.66, 132.47, 168.35, 217.51, 286.44", \
          "46.339, 57.06, 66.184, 78.925, 96.232, 119.18, 149.25, 188.83, 242, 315.31" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "13.277, 20.675, 27.567, 38.165, 54.463, 79.527, 118.07, 177.35, 268.52, 408.73", \
          "14.368, 21.784, 28.684, 39.288, 55.591, 80.658, 119.21, 178.48, 269.65, 409.86", \
          "16.193, 23.67, 30.598, 41.226, 57.546, 82.625, 121.18, 180.46, 271.62, 411.82", \
          "19.563, 27.241, 34.268, 44.982, 61.37, 86.499, 125.09, 184.39, 275.55, 415.74", \
          "22.127, 30.025, 37.166, 47.983, 64.456, 89.65, 128.28, 187.61, 278.79, 418.97", \
          "25.484, 33.737, 41.073, 52.073, 68.703, 94.02, 132.74, 192.13, 283.33, 423.52", \
          "29.829, 38.618, 46.271, 57.584, 74.494, 100.04, 138.93, 198.43, 289.71, 429.93", \
          "35.415, 44.958, 53.095, 64.913, 82.301, 108.25, 147.47, 207.2, 298.62, 438.91", \
          "42.604, 53.123, 61.945, 74.53, 92.689, 119.34, 159.13, 219.3, 311.01, 451.47", \
          "51.942, 63.615, 73.331, 86.995, 106.33, 134.12, 174.91, 235.86, 328.15, 468.96", \
          "58.717, 71.118, 81.442, 95.886, 116.12, 144.85, 186.5, 248.17, 341, 482.17", \
          "66.73, 79.875, 90.852, 106.18, 127.49, 157.38, 200.17, 262.82, 356.41, 498.11", \
          "80.802, 94.985, 106.93, 123.65, 146.76, 178.76, 223.7, 288.34, 383.55, 526.44" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "9.0571, 14.607, 19.776, 27.723, 39.944, 58.737, 87.639, 132.09, 200.44, 305.57", \
          "10.159, 15.734, 20.914, 28.871, 41.099, 59.897, 88.802, 133.25, 201.61, 306.74", \
          "11.983, 17.64, 22.856, 30.844, 43.095, 61.911, 90.829, 135.29, 203.65, 308.78", \
          "15.322, 21.22, 26.556, 34.649, 46.986, 65.868, 94.833, 139.33, 207.71, 312.86", \
          "17.863, 24, 29.464, 37.675, 50.115, 69.076, 98.102, 142.64, 211.05, 316.22", \
          "21.219, 27.709, 33.378, 41.79, 54.407, 73.516, 102.65, 147.27, 215.75, 320.95", \
          "25.634, 32.621, 38.599, 47.33, 60.247, 79.614, 108.96, 153.73, 222.32, 327.6", \
          "31.443, 39.091, 45.507, 54.718, 68.116, 87.92, 117.63, 162.69, 231.48, 336.92", \
          "39.097, 47.602, 54.605, 64.496, 78.619, 99.127, 129.46, 175.03, 244.21, 349.93", \
          "49.183, 58.808, 66.573, 77.375, 92.526, 114.1, 145.45, 191.88, 261.76, 368", \
          "56.492, 66.95, 75.26, 86.717, 102.63, 125.04, 157.21, 204.4, 274.91, 381.64", \
          "65.035, 76.518, 85.47, 97.686, 114.49, 137.91, 171.12, 219.3, 290.67, 398.08", \
          "79.599, 93.013, 103.11, 116.62, 134.95, 160.11, 195.24, 245.31, 318.4, 427.24" \
          );
        }
      }
    }
  }

  cell (INVxp33_ASAP7_75t_L) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 112.78;
    leakage_power () {
      when : "!A";
      value : 97.123;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 128.43;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.25189;
      rise_capacitance : 0.25318;
      fall_capacitance : 0.25060;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 11.45;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.262, 0.398, 0.606, 0.922, 1.4, 2.14, 3.25, 4.94, 7.52, 11.45");
          values ( \
          "5.2987, 6.2384, 7.6433, 9.7753, 12.996, 17.851, 25.352, 36.592, 53.695, 79.799, 119.56", \
          "6.9829, 8.0491, 9.5924, 11.865, 15.216, 20.183, 27.774, 39.081, 56.234, 82.373, 122.16", \
          "8.6752, 9.9515, 11.744, 14.295, 17.928, 23.156, 30.976, 42.463, 59.753, 85.991, 125.84", \
          "10.935, 12.563, 14.807, 17.913, 22.177, 28.06, 36.514, 48.548, 66.283, 92.863, 132.97", \
          "12.33, 14.179, 16.72, 20.217, 24.965, 31.402, 40.447, 53.036, 71.257, 98.233, 138.64", \
          "13.984, 16.075, 18.946, 22.891, 28.224, 35.379, 45.253, 58.684, 77.693, 105.35, 146.29", \
          "16.026, 18.379, 21.604, 26.035, 32.028, 40.045, 50.996, 65.615, 85.828, 114.59, 156.46", \
          "18.676, 21.323, 24.929, 29.876, 36.577, 45.563, 57.816, 74.002, 95.949, 126.44, 169.87", \
          "22.186, 25.169, 29.193, 34.677, 42.101, 52.098, 65.787, 83.849, 108.07, 141.04, 186.89", \
          "27.015, 30.413, 34.923, 40.992, 49.162, 60.182, 75.373, 95.536, 122.54, 158.85, 208.26" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.262, 0.398, 0.606, 0.922, 1.4, 2.14, 3.25, 4.94, 7.52, 11.45");
          values ( \
          "4.7551, 5.5564, 6.7532, 8.5675, 11.306, 15.43, 21.8, 31.341, 45.857, 68.012, 101.75", \
          "6.2043, 7.1269, 8.4582, 10.411, 13.28, 17.517, 23.979, 33.589, 48.157, 70.347, 104.11", \
          "7.5668, 8.6926, 10.267, 12.492, 15.64, 20.138, 26.829, 36.622, 51.328, 73.62, 107.46", \
          "9.1596, 10.632, 12.651, 15.425, 19.196, 24.344, 31.668, 42.008, 57.163, 79.8, 113.89", \
          "9.9902, 11.684, 14.001, 17.164, 21.416, 27.113, 35.024, 45.918, 61.559, 84.594, 118.99", \
          "10.837, 12.776, 15.427, 19.041, 23.878, 30.289, 39.023, 50.754, 67.182, 90.894, 125.83", \
          "11.726, 13.937, 16.952, 21.062, 26.562, 33.834, 43.637, 56.548, 74.175, 98.993, 134.86", \
          "12.723, 15.241, 18.656, 23.299, 29.521, 37.766, 48.865, 63.33, 82.678, 109.22, 146.64", \
          "13.898, 16.774, 20.634, 25.845, 32.817, 42.086, 54.62, 70.945, 92.545, 121.55, 161.38", \
          "15.391, 18.712, 23.099, 28.944, 36.706, 47.03, 61.075, 79.487, 103.84, 136.14, 179.52" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.262, 0.398, 0.606, 0.922, 1.4, 2.14, 3.25, 4.94, 7.52, 11.45");
          values ( \
          "7.2552, 9.2497, 12.259, 16.861, 23.851, 34.423, 50.789, 75.337, 112.71, 169.77, 256.68", \
          "8.5404, 10.555, 13.583, 18.199, 25.201, 35.782, 52.154, 76.707, 114.08, 171.14, 258.06", \
          "10.257, 12.327, 15.407, 20.069, 27.107, 37.716, 54.108, 78.675, 116.06, 173.13, 260.05", \
          "13.289, 15.529, 18.775, 23.59, 30.756, 41.465, 57.934, 82.554, 119.98, 177.07, 264.01", \
          "15.508, 17.914, 21.335, 26.319, 33.634, 44.465, 61.029, 85.718, 123.19, 180.32, 267.28", \
          "18.314, 20.964, 24.655, 29.916, 37.489, 48.537, 65.277, 90.096, 127.66, 184.86, 271.86", \
          "21.833, 24.812, 28.895, 34.583, 42.575, 53.999, 71.055, 96.115, 133.86, 191.18, 278.27", \
          "26.285, 29.68, 34.289, 40.596, 49.242, 61.288, 78.895, 104.39, 142.48, 200.04, 287.31", \
          "31.895, 35.761, 41.012, 48.135, 57.715, 70.72, 89.234, 115.49, 154.18, 212.2, 299.79", \
          "39.202, 43.564, 49.541, 57.665, 68.493, 82.893, 102.83, 130.37, 170.13, 228.98, 317.2" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.262, 0.398, 0.606, 0.922, 1.4, 2.14, 3.25, 4.94, 7.52, 11.45");
          values ( \
          "5.7805, 7.3528, 9.7251, 13.352, 18.86, 27.192, 40.089, 59.434, 88.887, 133.85, 202.34", \
          "6.9811, 8.5735, 10.964, 14.606, 20.126, 28.466, 41.37, 60.72, 90.176, 135.14, 203.63", \
          "8.5792, 10.226, 12.667, 16.353, 21.91, 30.278, 43.202, 62.566, 92.032, 137, 205.5", \
          "11.408, 13.207, 15.803, 19.635, 25.316, 33.783, 46.783, 66.201, 95.705, 140.7, 209.22", \
          "13.498, 15.439, 18.189, 22.176, 27.997, 36.582, 49.675, 69.162, 98.715, 143.75, 212.29", \
          "16.183, 18.322, 21.301, 25.531, 31.587, 40.376, 53.64, 73.254, 102.9, 148, 216.58", \
          "19.631, 22.024, 25.317, 29.906, 36.331, 45.464, 59.025, 78.872, 108.69, 153.92, 222.59", \
          "24.135, 26.829, 30.522, 35.606, 42.581, 52.261, 66.327, 86.59, 116.74, 162.2, 231.05", \
          "30.018, 33.035, 37.189, 42.891, 50.61, 61.098, 75.966, 96.929, 127.65, 173.56, 242.73", \
          "37.953, 41.293, 45.939, 52.355, 61.018, 72.623, 88.698, 110.8, 142.51, 189.21, 258.99" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.262, 0.398, 0.606, 0.922, 1.4, 2.14, 3.25, 4.94, 7.52, 11.45");
          values ( \
          "0.10923, 0.1093, 0.10942, 0.10961, 0.1099, 0.11036, 0.11107, 0.11214, 0.11379, 0.1163, 0.12013", \
          "0.10955, 0.10954, 0.10956, 0.10964, 0.10982, 0.11017, 0.11079, 0.1118, 0.11338, 0.11586, 0.11966", \
          "0.11114, 0.11093, 0.11071, 0.11051, 0.11039, 0.11045, 0.11081, 0.1116, 0.11302, 0.11537, 0.11908", \
          "0.11671, 0.11606, 0.11525, 0.11432, 0.11339, 0.11259, 0.11212, 0.11218, 0.11302, 0.11491, 0.11829", \
          "0.12273, 0.12174, 0.12046, 0.11893, 0.11724, 0.1156, 0.11426, 0.11353, 0.11367, 0.11501, 0.11798", \
          "0.13241, 0.13101, 0.12916, 0.12683, 0.12412, 0.12127, 0.11858, 0.11653, 0.11549, 0.11584, 0.11803", \
          "0.1474, 0.14555, 0.14305, 0.13978, 0.13579, 0.13131, 0.12667, 0.1226, 0.1196, 0.11824, 0.11904", \
          "0.17012, 0.16783, 0.16465, 0.16035, 0.15487, 0.14836, 0.14111, 0.13408, 0.12803, 0.1238, 0.12216", \
          "0.20335, 0.20065, 0.19682, 0.1915, 0.18445, 0.17565, 0.16523, 0.15431, 0.14386, 0.13519, 0.12948", \
          "0.25187, 0.2488, 0.24439, 0.23811, 0.22952, 0.21834, 0.20433, 0.1886, 0.17225, 0.15704, 0.14489" \
          );
        }
        fall_power (power_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.262, 0.398, 0.606, 0.922, 1.4, 2.14, 3.25, 4.94, 7.52, 11.45");
          values ( \
          "-0.019438, -0.019364, -0.019247, -0.019063, -0.018776, -0.018333, -0.017641, -0.016594, -0.014994, -0.012548, -0.0088184", \
          "-0.019232, -0.019238, -0.019217, -0.019139, -0.018958, -0.018614, -0.018006, -0.017027, -0.015478, -0.013069, -0.0093652", \
          "-0.017881, -0.018073, -0.018282, -0.018469, -0.018571, -0.0185, -0.01814, -0.017363, -0.015972, -0.013679, -0.010059", \
          "-0.012911, -0.013528, -0.014287, -0.015158, -0.016038, -0.016778, -0.017207, -0.017112, -0.016279, -0.014416, -0.011111", \
          "-0.0074603, -0.0084005, -0.0096018, -0.011053, -0.012642, -0.014175, -0.015429, -0.016092, -0.01591, -0.01457, -0.011658", \
          "0.0013499, 2.5444e-05, -0.0017206, -0.0039225, -0.0064791, -0.0091633, -0.011693, -0.013599, -0.014542, -0.014139, -0.011958", \
          "0.015034, 0.013291, 0.01093, 0.0078389, 0.0040665, -0.00016313, -0.0045319, -0.0083589, -0.011149, -0.012371, -0.011507", \
          "0.035837, 0.033671, 0.030666, 0.026602, 0.021418, 0.015266, 0.0084259, 0.0018063, -0.0038751, -0.0078081, -0.0092615", \
          "0.066295, 0.063738, 0.060119, 0.055087, 0.048421, 0.04011, 0.030266, 0.019952, 0.010113, 0.001971, -0.0033223", \
          "0.1108, 0.10789, 0.10372, 0.097783, 0.089662, 0.079091, 0.065858, 0.050998, 0.03556, 0.021235, 0.0098436" \
          );
        }
      }
    }
  }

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
      capacitance : 0.33319;
      rise_capacitance : 0.33864;
      fall_capacitance : 0.32775;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.33895;
      rise_capacitance : 0.35103;
      fall_capacitance : 0.32686;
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
        cell_rise (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.0787, 5.8203, 6.9445, 8.6492, 11.236, 15.164, 21.133, 30.211, 44.018, 65.026, 96.991", \
          "6.4975, 7.3031, 8.5072, 10.305, 12.992, 17.02, 23.081, 32.236, 46.104, 67.158, 99.156", \
          "7.9003, 8.7895, 10.103, 12.038, 14.889, 19.098, 25.344, 34.673, 48.693, 69.869, 101.96", \
          "9.9953, 11.038, 12.55, 14.735, 17.889, 22.455, 29.102, 38.851, 53.279, 74.818, 107.21", \
          "11.334, 12.5, 14.171, 16.552, 19.941, 24.782, 31.746, 41.847, 56.644, 78.542, 111.26", \
          "12.84, 14.176, 16.069, 18.723, 22.435, 27.649, 35.037, 45.615, 60.933, 83.367, 116.59", \
          "14.449, 16.012, 18.204, 21.236, 25.4, 31.129, 39.09, 50.308, 66.333, 89.528, 123.52", \
          "16.065, 17.909, 20.488, 24.025, 28.808, 35.254, 44.01, 56.092, 73.065, 97.297, 132.39", \
          "17.571, 19.74, 22.783, 26.954, 32.554, 39.982, 49.843, 63.12, 81.374, 107, 143.59", \
          "18.852, 21.366, 24.924, 29.835, 36.444, 45.154, 56.526, 71.468, 91.489, 118.98, 157.61" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.5571, 6.2464, 7.2895, 8.8686, 11.261, 14.89, 20.4, 28.775, 41.51, 60.883, 90.359", \
          "7.6575, 8.4449, 9.6119, 11.337, 13.889, 17.677, 23.333, 31.831, 44.665, 64.112, 93.641", \
          "9.6257, 10.538, 11.873, 13.816, 16.633, 20.718, 26.681, 35.468, 48.551, 68.198, 97.88", \
          "12.502, 13.603, 15.201, 17.499, 20.779, 25.439, 32.066, 41.559, 55.327, 75.583, 105.76", \
          "14.394, 15.623, 17.398, 19.934, 23.529, 28.595, 35.727, 45.806, 60.2, 81.064, 111.79", \
          "16.65, 18.043, 20.04, 22.87, 26.849, 32.411, 40.17, 51.015, 66.282, 88.06, 119.65", \
          "19.307, 20.908, 23.188, 26.392, 30.849, 37.017, 45.541, 57.339, 73.752, 96.813, 129.72", \
          "22.391, 24.251, 26.889, 30.57, 35.637, 42.564, 52.025, 64.984, 82.828, 107.58, 142.35", \
          "25.946, 28.112, 31.184, 35.458, 41.3, 49.195, 59.831, 74.214, 93.801, 120.68, 157.94", \
          "30.062, 32.565, 36.132, 41.109, 47.905, 57.026, 69.161, 85.329, 107.05, 136.52, 176.92" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "7.2493, 8.8318, 11.24, 14.904, 20.479, 28.964, 41.875, 61.523, 91.422, 136.92, 206.16", \
          "8.1086, 9.6943, 12.105, 15.772, 21.349, 29.835, 42.745, 62.391, 92.287, 137.78, 207.01", \
          "9.2354, 10.831, 13.253, 16.928, 22.512, 31.002, 43.915, 63.56, 93.452, 138.94, 208.16", \
          "11.382, 13.015, 15.474, 19.184, 24.796, 33.307, 46.233, 65.884, 95.773, 141.25, 210.44", \
          "13.064, 14.742, 17.247, 20.999, 26.648, 35.187, 48.133, 67.794, 97.685, 143.15, 212.33", \
          "15.315, 17.072, 19.658, 23.49, 29.208, 37.803, 50.788, 70.474, 100.38, 145.84, 215", \
          "18.284, 20.171, 22.899, 26.872, 32.718, 41.418, 54.483, 74.222, 104.15, 149.62, 218.76", \
          "22.139, 24.231, 27.193, 31.407, 37.481, 46.376, 59.593, 79.439, 109.43, 154.92, 224.05", \
          "27.077, 29.472, 32.794, 37.399, 43.86, 53.104, 66.605, 86.661, 116.79, 162.35, 231.48", \
          "33.35, 36.158, 39.996, 45.196, 52.281, 62.116, 76.126, 96.579, 126.98, 172.7, 241.89" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "7.1603, 8.5405, 10.64, 13.834, 18.693, 26.088, 37.339, 54.46, 80.514, 120.16, 180.49", \
          "8.4283, 9.8256, 11.943, 15.154, 20.028, 27.434, 38.695, 55.823, 81.881, 121.53, 181.87", \
          "9.9765, 11.418, 13.583, 16.841, 21.757, 29.199, 40.488, 57.637, 83.71, 123.37, 183.71", \
          "12.659, 14.225, 16.531, 19.937, 24.995, 32.56, 43.95, 61.177, 87.307, 127.01, 187.38", \
          "14.59, 16.27, 18.714, 22.272, 27.484, 35.192, 46.703, 64.025, 90.227, 129.98, 190.39", \
          "17.023, 18.863, 21.508, 25.299, 30.76, 38.709, 50.434, 67.932, 94.27, 134.12, 194.6", \
          "20.076, 22.12, 25.035, 29.16, 34.998, 43.336, 55.424, 73.234, 99.821, 139.86, 200.47", \
          "23.93, 26.213, 29.461, 34.024, 40.394, 49.319, 61.994, 80.336, 107.37, 147.75, 208.62", \
          "28.875, 31.413, 35.037, 40.128, 47.188, 56.936, 70.497, 89.701, 117.49, 158.5, 219.85", \
          "35.357, 38.147, 42.161, 47.834, 55.714, 66.524, 81.33, 101.84, 130.88, 172.96, 235.16" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "4.8311, 5.587, 6.7271, 8.4484, 11.052, 14.998, 20.987, 30.089, 43.93, 64.984, 97.018", \
          "6.7318, 7.6181, 8.9186, 10.824, 13.622, 17.755, 23.912, 33.151, 47.098, 68.232, 100.32", \
          "8.4292, 9.467, 10.97, 13.132, 16.237, 20.711, 27.21, 36.767, 50.984, 72.331, 104.58", \
          "10.812, 12.082, 13.896, 16.468, 20.096, 25.209, 32.439, 42.763, 57.716, 79.71, 112.49", \
          "12.304, 13.736, 15.766, 18.618, 22.603, 28.166, 35.945, 46.901, 62.523, 85.162, 118.51", \
          "13.988, 15.631, 17.938, 21.143, 25.572, 31.687, 40.151, 51.93, 68.483, 92.087, 126.35", \
          "15.827, 17.737, 20.4, 24.061, 29.054, 35.856, 45.161, 57.968, 75.74, 100.7, 136.34", \
          "17.763, 19.996, 23.103, 27.346, 33.065, 40.743, 51.094, 65.164, 84.464, 111.22, 148.81", \
          "19.735, 22.334, 25.963, 30.92, 37.561, 46.368, 58.052, 73.69, 94.869, 123.88, 164.09", \
          "21.702, 24.685, 28.888, 34.668, 42.43, 52.665, 66.066, 83.701, 107.21, 138.99, 182.51" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "4.6555, 5.3568, 6.4142, 8.01, 10.423, 14.078, 19.624, 28.052, 40.866, 60.359, 90.016", \
          "6.5889, 7.4171, 8.6319, 10.41, 13.016, 16.861, 22.578, 31.147, 44.072, 63.646, 93.362", \
          "8.3425, 9.3148, 10.724, 12.751, 15.659, 19.841, 25.902, 34.793, 47.993, 67.788, 97.671", \
          "10.876, 12.064, 13.765, 16.18, 19.591, 24.393, 31.174, 40.83, 54.773, 75.227, 105.65", \
          "12.514, 13.854, 15.756, 18.433, 22.18, 27.412, 34.724, 45.001, 59.61, 80.715, 111.72", \
          "14.422, 15.961, 18.122, 21.13, 25.293, 31.047, 39.013, 50.088, 65.613, 87.682, 119.61", \
          "16.592, 18.386, 20.886, 24.323, 29.015, 35.415, 44.177, 56.236, 72.946, 96.353, 129.66", \
          "18.997, 21.107, 24.037, 28.032, 33.412, 40.636, 50.382, 63.638, 81.815, 106.97, 142.21", \
          "21.615, 24.092, 27.54, 32.232, 38.501, 46.799, 57.802, 72.536, 92.497, 119.82, 157.61", \
          "24.454, 27.327, 31.357, 36.874, 44.245, 53.925, 66.565, 83.183, 105.34, 135.3, 176.29" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "7.2593, 8.8409, 11.247, 14.907, 20.475, 28.949, 41.842, 61.463, 91.319, 136.75, 205.89", \
          "8.5562, 10.157, 12.582, 16.26, 21.844, 30.329, 43.231, 62.858, 92.719, 138.16, 207.3", \
          "10.137, 11.79, 14.268, 17.995, 23.622, 32.143, 45.072, 64.718, 94.593, 140.04, 209.19", \
          "12.864, 14.663, 17.302, 21.19, 26.964, 35.609, 48.637, 68.358, 98.286, 143.77, 212.94", \
          "14.812, 16.749, 19.547, 23.604, 29.543, 38.334, 51.481, 71.294, 101.29, 146.82, 216.03", \
          "17.243, 19.375, 22.41, 26.733, 32.942, 41.985, 55.348, 75.332, 105.46, 151.08, 220.36", \
          "20.254, 22.638, 25.999, 30.711, 37.342, 46.8, 60.536, 80.83, 111.2, 157, 226.4", \
          "23.993, 26.679, 30.452, 35.688, 42.93, 53.034, 67.387, 88.22, 119.02, 165.16, 234.8", \
          "28.705, 31.72, 35.969, 41.855, 49.916, 60.955, 76.271, 97.998, 129.56, 176.3, 246.39", \
          "34.78, 38.125, 42.879, 49.503, 58.57, 70.86, 87.574, 110.71, 143.54, 191.35, 262.26" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.27421, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "5.7203, 7.1013, 9.2016, 12.397, 17.257, 24.653, 35.908, 53.033, 79.094, 118.75, 179.1", \
          "6.9497, 8.3533, 10.475, 13.689, 18.566, 25.974, 37.237, 54.369, 80.433, 120.09, 180.44", \
          "8.4353, 9.8959, 12.075, 15.342, 20.264, 27.708, 38.998, 56.149, 82.228, 121.9, 182.25", \
          "10.983, 12.598, 14.945, 18.377, 23.449, 31.018, 42.406, 59.631, 85.761, 125.47, 185.85", \
          "12.806, 14.56, 17.067, 20.669, 25.904, 33.617, 45.124, 62.439, 88.636, 128.39, 188.8", \
          "15.103, 17.044, 19.781, 23.642, 29.142, 37.101, 48.817, 66.299, 92.622, 132.47, 192.94", \
          "17.996, 20.17, 23.211, 27.439, 33.341, 41.699, 53.775, 71.555, 98.109, 138.12, 198.72", \
          "21.677, 24.116, 27.526, 32.233, 38.702, 47.667, 60.328, 78.622, 105.59, 145.93, 206.76", \
          "26.45, 29.164, 32.984, 38.264, 45.471, 55.293, 68.849, 87.986, 115.68, 156.59, 217.85", \
          "32.775, 35.755, 39.993, 45.902, 53.987, 64.925, 79.754, 100.19, 129.08, 170.99, 233.04" \
          );
        }
      }
    }
  }

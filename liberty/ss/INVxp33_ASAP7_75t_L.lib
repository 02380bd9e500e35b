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
    cell_leakage_power : 1208.7;
    leakage_power () {
      when : "!A";
      value : 692.53;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1724.9;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.23683;
      rise_capacitance : 0.23777;
      fall_capacitance : 0.23590;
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
        cell_rise (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.249, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "7.7846, 9.2017, 11.373, 14.692, 19.795, 27.685, 39.671, 58.035, 86.288, 129.86, 196.88", \
          "9.2879, 10.786, 13.045, 16.451, 21.632, 29.589, 41.625, 60.026, 88.306, 131.89, 198.93", \
          "11.366, 13.054, 15.531, 19.163, 24.561, 32.706, 44.892, 63.407, 91.77, 135.41, 202.49", \
          "14.287, 16.378, 19.352, 23.548, 29.53, 38.227, 50.883, 69.772, 98.416, 142.26, 209.48", \
          "16.036, 18.425, 21.79, 26.465, 32.984, 42.229, 55.384, 74.694, 103.67, 147.76, 215.16", \
          "17.96, 20.701, 24.551, 29.85, 37.117, 47.18, 61.128, 81.146, 110.71, 155.25, 222.97", \
          "20.097, 23.231, 27.638, 33.694, 41.928, 53.129, 68.267, 89.421, 119.97, 165.31, 233.63", \
          "22.562, 26.12, 31.142, 38.062, 47.465, 60.145, 76.963, 99.851, 132.02, 178.75, 248.16", \
          "25.497, 29.501, 35.166, 43.006, 53.707, 68.142, 87.121, 112.44, 147.08, 196.06, 267.35", \
          "29.217, 33.705, 40.051, 48.855, 60.936, 77.333, 98.914, 127.43, 165.62, 218.12, 292.56", \
          "31.895, 36.692, 43.459, 52.841, 65.744, 83.332, 106.57, 137.27, 178.05, 233.33, 310.4", \
          "35.064, 40.199, 47.412, 57.389, 71.119, 89.907, 114.86, 147.91, 191.67, 250.3, 330.73", \
          "37.675, 43.073, 50.624, 61.038, 75.359, 94.997, 121.18, 155.98, 202.05, 263.42, 346.71", \
          "40.67, 46.356, 54.272, 65.146, 80.07, 100.56, 127.99, 164.59, 213.13, 277.54, 364.16" \
          );
        }
        cell_fall (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.249, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "6.6717, 7.7913, 9.5028, 12.114, 16.123, 22.316, 31.716, 46.114, 68.263, 102.41, 154.95", \
          "8.1082, 9.3108, 11.114, 13.817, 17.911, 24.175, 33.632, 48.071, 70.249, 104.42, 156.97", \
          "10.05, 11.444, 13.469, 16.408, 20.729, 27.195, 36.814, 51.379, 73.648, 107.88, 160.48", \
          "12.669, 14.463, 16.987, 20.498, 25.423, 32.469, 42.589, 57.558, 80.135, 114.6, 167.35", \
          "14.161, 16.248, 19.159, 23.148, 28.618, 36.23, 46.875, 62.294, 85.231, 119.96, 172.91", \
          "15.724, 18.157, 21.545, 26.151, 32.369, 40.813, 52.281, 68.448, 92.012, 127.23, 180.54", \
          "17.356, 20.178, 24.113, 29.462, 36.633, 46.216, 58.899, 76.25, 100.87, 136.95, 190.91", \
          "19.113, 22.361, 26.901, 33.093, 41.404, 52.445, 66.813, 85.941, 112.25, 149.81, 204.95", \
          "21.065, 24.77, 29.954, 37.047, 46.615, 59.361, 75.858, 97.432, 126.28, 166.21, 223.36", \
          "23.398, 27.616, 33.497, 41.545, 52.451, 67.084, 86.1, 110.83, 143.26, 186.83, 247.3", \
          "25.019, 29.572, 35.895, 44.526, 56.234, 72.007, 92.613, 119.46, 154.47, 200.87, 264.08", \
          "26.9, 31.827, 38.627, 47.869, 60.392, 77.315, 99.553, 128.66, 166.59, 216.36, 283.04", \
          "28.43, 33.651, 40.819, 50.517, 63.629, 81.37, 104.78, 135.55, 175.72, 228.21, 297.82", \
          "30.169, 35.719, 43.288, 53.471, 67.192, 85.758, 110.34, 142.83, 185.37, 240.87, 313.85" \
          );
        }
        rise_transition (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.249, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "11.044, 14.059, 18.707, 25.849, 36.873, 53.96, 79.954, 119.81, 181.15, 275.77, 421.33", \
          "12.263, 15.296, 19.96, 27.115, 38.149, 55.244, 81.243, 121.1, 182.45, 277.06, 422.63", \
          "14.27, 17.358, 22.074, 29.274, 40.343, 57.466, 83.484, 123.36, 184.71, 279.33, 424.9", \
          "17.877, 21.138, 26.024, 33.378, 44.576, 61.797, 87.888, 127.81, 189.2, 283.85, 429.43", \
          "20.558, 23.994, 29.065, 36.594, 47.943, 65.287, 91.469, 131.46, 192.9, 287.57, 433.17", \
          "23.988, 27.689, 33.053, 40.873, 52.488, 70.055, 96.408, 136.52, 198.05, 292.79, 438.43", \
          "28.331, 32.405, 38.204, 46.487, 58.548, 76.505, 103.17, 143.52, 205.22, 300.07, 445.8", \
          "33.867, 38.424, 44.831, 53.807, 66.58, 85.202, 112.42, 153.21, 215.23, 310.32, 456.2", \
          "40.865, 45.991, 53.168, 63.09, 76.917, 96.592, 124.75, 166.3, 228.92, 324.44, 470.63", \
          "49.977, 55.725, 63.803, 74.931, 90.22, 111.48, 141.16, 184.04, 247.73, 344.06, 490.84", \
          "56.574, 62.687, 71.325, 83.25, 99.577, 122.05, 152.96, 196.99, 261.64, 358.73, 506.06", \
          "64.37, 70.839, 80.041, 92.809, 110.29, 134.19, 166.63, 212.14, 278.09, 376.24, 524.36", \
          "70.777, 77.487, 87.084, 100.46, 118.82, 143.86, 177.58, 224.38, 291.51, 390.63, 539.51", \
          "78.105, 85.046, 95.031, 109.03, 128.31, 154.58, 189.75, 238.09, 306.65, 407, 556.85" \
          );
        }
        fall_transition (delay_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.249, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "7.9146, 10.092, 13.447, 18.604, 26.562, 38.898, 57.663, 86.437, 130.72, 199.03, 304.11", \
          "9.0103, 11.201, 14.568, 19.734, 27.7, 40.042, 58.811, 87.587, 131.87, 200.18, 305.26", \
          "10.833, 13.066, 16.473, 21.673, 29.665, 42.027, 60.81, 89.596, 133.89, 202.2, 307.29", \
          "14.169, 16.537, 20.076, 25.392, 33.48, 45.915, 64.752, 93.575, 137.89, 206.22, 311.32", \
          "16.697, 19.204, 22.886, 28.336, 36.539, 49.065, 67.969, 96.84, 141.19, 209.54, 314.66", \
          "19.988, 22.708, 26.621, 32.296, 40.701, 53.393, 72.424, 101.39, 145.81, 214.2, 319.34", \
          "24.239, 27.262, 31.522, 37.56, 46.306, 59.294, 78.556, 107.69, 152.24, 220.72, 325.92", \
          "29.773, 33.195, 37.948, 44.536, 53.837, 67.332, 87.011, 116.47, 161.25, 229.9, 335.22", \
          "36.916, 40.814, 46.201, 53.553, 63.686, 77.997, 98.386, 128.42, 173.64, 242.61, 348.15", \
          "46.383, 50.81, 56.953, 65.295, 76.605, 92.165, 113.72, 144.76, 190.79, 260.35, 366.33", \
          "53.316, 58.058, 64.675, 73.683, 85.84, 102.37, 124.89, 156.8, 203.54, 273.67, 380.05", \
          "61.567, 66.616, 73.717, 83.435, 96.545, 114.22, 137.95, 171, 218.73, 289.65, 396.61", \
          "68.378, 73.637, 81.079, 91.317, 105.16, 123.76, 148.5, 182.56, 231.19, 302.84, 410.36", \
          "76.195, 81.656, 89.435, 100.2, 114.81, 134.43, 160.34, 195.6, 245.32, 317.9, 426.14" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.249, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.084991, 0.085046, 0.085137, 0.085283, 0.08552, 0.085899, 0.086486, 0.087397, 0.088808, 0.090991, 0.094354", \
          "0.08506, 0.085064, 0.085093, 0.08517, 0.085336, 0.085649, 0.086181, 0.087048, 0.088425, 0.090584, 0.09393", \
          "0.085876, 0.085748, 0.085609, 0.085492, 0.085449, 0.085557, 0.085908, 0.086627, 0.087889, 0.089964, 0.09325", \
          "0.089146, 0.088719, 0.088181, 0.087567, 0.08695, 0.08645, 0.086227, 0.086443, 0.087298, 0.089062, 0.092123", \
          "0.092814, 0.092159, 0.091303, 0.090269, 0.089131, 0.088038, 0.087214, 0.086871, 0.087249, 0.088634, 0.091413", \
          "0.098789, 0.097865, 0.09662, 0.095044, 0.093196, 0.091244, 0.089489, 0.088229, 0.087782, 0.088485, 0.09074", \
          "0.10811, 0.1069, 0.10521, 0.103, 0.10026, 0.097158, 0.094062, 0.091382, 0.089575, 0.089094, 0.090399", \
          "0.12232, 0.12082, 0.11867, 0.11576, 0.112, 0.10746, 0.10256, 0.097816, 0.093874, 0.091407, 0.091034", \
          "0.14316, 0.14138, 0.13881, 0.13521, 0.13037, 0.12422, 0.11713, 0.10964, 0.10262, 0.097053, 0.093884", \
          "0.17363, 0.17162, 0.16865, 0.16441, 0.15851, 0.15069, 0.14112, 0.13025, 0.11906, 0.10891, 0.10127", \
          "0.19727, 0.19514, 0.19197, 0.18739, 0.18092, 0.17214, 0.16109, 0.14803, 0.13394, 0.12036, 0.10914", \
          "0.22635, 0.22411, 0.22077, 0.21588, 0.20889, 0.1992, 0.18667, 0.17135, 0.15409, 0.13653, 0.1209", \
          "0.2509, 0.2486, 0.24514, 0.24005, 0.23272, 0.22242, 0.20888, 0.19194, 0.17231, 0.15162, 0.13235", \
          "0.27951, 0.27714, 0.27358, 0.26831, 0.26066, 0.24979, 0.23526, 0.21671, 0.19461, 0.17054, 0.14716" \
          );
        }
        fall_power (power_template_14x11) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.249, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "-0.014156, -0.014093, -0.01399, -0.013824, -0.013559, -0.013135, -0.012478, -0.011462, -0.0098881, -0.0074548, -0.0037065", \
          "-0.014117, -0.014105, -0.014064, -0.013968, -0.013772, -0.013414, -0.012813, -0.011841, -0.010301, -0.0078913, -0.0041597", \
          "-0.013354, -0.013474, -0.0136, -0.013698, -0.013712, -0.013559, -0.013138, -0.012314, -0.010889, -0.0085639, -0.0048917", \
          "-0.010192, -0.010611, -0.011136, -0.01173, -0.012317, -0.012772, -0.012925, -0.012603, -0.011585, -0.0095706, -0.0061233", \
          "-0.0066145, -0.007261, -0.0081032, -0.0091179, -0.010226, -0.011272, -0.012027, -0.012263, -0.011722, -0.010086, -0.0069205", \
          "-0.00076696, -0.0016821, -0.002914, -0.0044697, -0.0062865, -0.0081922, -0.0098759, -0.011029, -0.011312, -0.010358, -0.0077167", \
          "0.0083763, 0.0071698, 0.0054996, 0.0033059, 0.00060174, -0.0024564, -0.0054802, -0.0080522, -0.009694, -0.0099231, -0.008231", \
          "0.022331, 0.020831, 0.018704, 0.015814, 0.012083, 0.0075935, 0.0027682, -0.0018703, -0.0056458, -0.0078593, -0.0078439", \
          "0.042807, 0.041037, 0.038476, 0.034897, 0.030091, 0.023995, 0.016979, 0.0096014, 0.0027456, -0.0025649, -0.0053437", \
          "0.072761, 0.070753, 0.067802, 0.06358, 0.057721, 0.049948, 0.040458, 0.029701, 0.018679, 0.0087912, 0.001544", \
          "0.096006, 0.093878, 0.090726, 0.086166, 0.079736, 0.071008, 0.060026, 0.047089, 0.033172, 0.019856, 0.0090228", \
          "0.1246, 0.12237, 0.11904, 0.11417, 0.10721, 0.09758, 0.085124, 0.069928, 0.052841, 0.035547, 0.020313", \
          "0.14874, 0.14644, 0.143, 0.13794, 0.13064, 0.1204, 0.10693, 0.090116, 0.070656, 0.050234, 0.031363", \
          "0.17687, 0.17451, 0.17097, 0.16573, 0.1581, 0.14729, 0.13284, 0.11441, 0.09249, 0.068689, 0.045719" \
          );
        }
      }
    }
  }

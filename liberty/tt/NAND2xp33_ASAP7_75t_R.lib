  cell (NAND2xp33_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 21.785;
    leakage_power () {
      when : "!A & !B";
      value : 14.404;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 21.816;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 24.214;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 26.706;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30105;
      rise_capacitance : 0.29844;
      fall_capacitance : 0.30365;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.030581, -0.030562, -0.030561, -0.030562, -0.030564, -0.030572, -0.030576, -0.030575");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.032224, 0.031269, 0.031015, 0.030893, 0.030837, 0.030832, 0.030856, 0.030884");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30722;
      rise_capacitance : 0.30084;
      fall_capacitance : 0.31360;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.054273, -0.054162, -0.054044, -0.053855, -0.053529, -0.053068, -0.052459, -0.052051");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.060903, 0.060829, 0.060834, 0.060849, 0.060852, 0.060863, 0.06087, 0.060872");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "9.1028, 10.207, 11.903, 14.488, 18.439, 24.543, 33.795, 48.09, 69.892, 103.51, 154.97", \
          "11.341, 12.514, 14.292, 16.967, 21.008, 27.196, 36.518, 50.869, 72.712, 106.36, 157.85", \
          "14.187, 15.508, 17.473, 20.359, 24.623, 31.025, 40.533, 55.038, 76.997, 110.73, 162.27", \
          "18.457, 20.104, 22.493, 25.897, 30.743, 37.749, 47.818, 62.808, 85.153, 119.18, 170.93", \
          "21.191, 23.084, 25.811, 29.648, 35.014, 42.597, 53.239, 68.757, 91.542, 125.91, 177.93", \
          "24.373, 26.563, 29.709, 34.106, 40.18, 48.596, 60.117, 76.492, 100.03, 135.02, 187.5", \
          "28.123, 30.65, 34.283, 39.353, 46.32, 55.856, 68.64, 86.335, 111.11, 147.16, 200.48", \
          "32.706, 35.603, 39.776, 45.613, 53.638, 64.579, 79.065, 98.679, 125.38, 163.2, 218.01", \
          "38.436, 41.726, 46.47, 53.126, 62.311, 74.865, 91.442, 113.61, 143.08, 183.67, 240.93", \
          "45.968, 49.687, 55.046, 62.569, 72.984, 87.299, 106.28, 131.62, 164.87, 209.53, 270.71", \
          "51.499, 55.494, 61.236, 69.288, 80.442, 95.815, 116.29, 143.7, 179.58, 227.29, 291.63", \
          "58.115, 62.411, 68.564, 77.167, 89.074, 105.52, 127.51, 157.09, 195.87, 247.14, 315.34" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "6.511, 7.324, 8.5743, 10.48, 13.393, 17.895, 24.718, 35.262, 51.342, 76.138, 114.1", \
          "7.6808, 8.5299, 9.8233, 11.776, 14.736, 19.281, 26.141, 36.713, 52.815, 77.626, 115.6", \
          "9.2442, 10.173, 11.562, 13.621, 16.689, 21.335, 28.281, 38.922, 55.075, 79.923, 117.92", \
          "11.676, 12.801, 14.436, 16.778, 20.146, 25.084, 32.285, 43.137, 59.452, 84.418, 122.5", \
          "13.217, 14.514, 16.372, 18.981, 22.644, 27.883, 35.359, 46.447, 62.947, 88.053, 126.23", \
          "14.913, 16.446, 18.616, 21.611, 25.719, 31.432, 39.36, 50.851, 67.677, 93.035, 131.4", \
          "16.701, 18.536, 21.118, 24.639, 29.38, 35.802, 44.443, 56.599, 73.989, 99.795, 138.49", \
          "18.534, 20.739, 23.834, 28.033, 33.627, 41.056, 50.771, 63.992, 82.332, 108.93, 148.24", \
          "20.348, 22.982, 26.678, 31.688, 38.339, 47.084, 58.294, 73.102, 92.954, 120.88, 161.26", \
          "22.176, 25.303, 29.69, 35.64, 43.541, 53.912, 67.089, 84.139, 106.29, 136.38, 178.6", \
          "23.264, 26.714, 31.547, 38.097, 46.801, 58.241, 72.764, 91.44, 115.36, 147.22, 191.03", \
          "24.391, 28.194, 33.508, 40.699, 50.254, 62.832, 78.825, 99.345, 125.38, 159.45, 205.34" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "11.586, 13.892, 17.449, 22.887, 31.226, 44.139, 63.741, 94.059, 140.32, 211.67, 320.91", \
          "12.96, 15.282, 18.854, 24.307, 32.659, 45.581, 65.191, 95.514, 141.78, 213.13, 322.38", \
          "14.957, 17.324, 20.945, 26.444, 34.835, 47.791, 67.425, 97.766, 144.04, 215.4, 324.66", \
          "18.504, 21.015, 24.794, 30.449, 38.983, 52.058, 71.786, 102.2, 148.52, 219.92, 329.19", \
          "21.099, 23.758, 27.706, 33.536, 42.237, 55.458, 75.302, 105.8, 152.19, 223.63, 332.94", \
          "24.359, 27.243, 31.459, 37.581, 46.568, 60.05, 80.107, 110.77, 157.29, 228.81, 338.18", \
          "28.382, 31.587, 36.202, 42.777, 52.237, 66.167, 86.608, 117.58, 164.33, 236.02, 345.5", \
          "33.342, 36.968, 42.138, 49.382, 59.58, 74.255, 95.364, 126.9, 174.08, 246.09, 355.8", \
          "39.371, 43.498, 49.365, 57.507, 68.768, 84.59, 106.8, 139.3, 187.26, 259.87, 370.01", \
          "46.901, 51.583, 58.264, 67.527, 80.219, 97.71, 121.63, 155.76, 205.09, 278.8, 389.75", \
          "52.188, 57.198, 64.383, 74.377, 88.059, 106.78, 132.06, 167.54, 218.08, 292.79, 404.5", \
          "58.312, 63.643, 71.335, 82.091, 96.854, 117, 143.91, 181.11, 233.25, 309.32, 422.11" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "6.9673, 8.5985, 11.115, 14.965, 20.867, 30.008, 43.885, 65.348, 98.098, 148.61, 225.95", \
          "7.6926, 9.3279, 11.849, 15.701, 21.607, 30.749, 44.628, 66.092, 98.843, 149.36, 226.7", \
          "8.7907, 10.438, 12.971, 16.835, 22.749, 31.899, 45.783, 67.251, 100, 150.52, 227.86", \
          "10.877, 12.566, 15.141, 19.043, 24.991, 34.167, 48.071, 69.553, 102.32, 152.84, 230.18", \
          "12.517, 14.251, 16.874, 20.822, 26.81, 36.02, 49.948, 71.449, 104.22, 154.75, 232.11", \
          "14.717, 16.524, 19.227, 23.255, 29.316, 38.587, 52.564, 74.1, 106.9, 157.45, 234.81", \
          "17.65, 19.568, 22.398, 26.559, 32.747, 42.128, 56.193, 77.796, 110.65, 161.23, 238.62", \
          "21.58, 23.655, 26.678, 31.05, 37.449, 47.025, 61.25, 82.98, 115.92, 166.57, 244", \
          "26.776, 29.055, 32.34, 37.02, 43.749, 53.646, 68.151, 90.109, 123.22, 174, 251.52", \
          "33.782, 36.305, 39.925, 45.028, 52.244, 62.649, 77.625, 99.987, 133.42, 184.43, 262.12", \
          "38.957, 41.633, 45.476, 50.876, 58.456, 69.266, 84.636, 107.36, 141.08, 192.32, 270.17", \
          "45.139, 47.973, 52.051, 57.779, 65.78, 77.082, 92.957, 116.15, 150.27, 201.83, 279.92" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "0.18066, 0.18073, 0.18084, 0.18101, 0.18127, 0.18167, 0.18228, 0.18323, 0.18468, 0.18691, 0.19033", \
          "0.18031, 0.18038, 0.18048, 0.18064, 0.18089, 0.18128, 0.18188, 0.18281, 0.18425, 0.18647, 0.18988", \
          "0.17998, 0.18003, 0.18012, 0.18025, 0.18047, 0.18082, 0.18137, 0.18226, 0.18365, 0.18584, 0.18922", \
          "0.17992, 0.17993, 0.17996, 0.18001, 0.18011, 0.18033, 0.18073, 0.18145, 0.1827, 0.18475, 0.18803", \
          "0.18038, 0.18034, 0.1803, 0.18026, 0.18024, 0.18031, 0.18053, 0.18107, 0.18213, 0.18402, 0.18716", \
          "0.1816, 0.18149, 0.18135, 0.18117, 0.18096, 0.18077, 0.18071, 0.18092, 0.18165, 0.18324, 0.18613", \
          "0.18419, 0.18399, 0.18369, 0.1833, 0.1828, 0.18223, 0.1817, 0.18137, 0.18154, 0.1826, 0.18502", \
          "0.18909, 0.18875, 0.18826, 0.18758, 0.18667, 0.18554, 0.18429, 0.18311, 0.18236, 0.18249, 0.18409", \
          "0.19748, 0.19698, 0.19625, 0.1952, 0.19377, 0.1919, 0.18967, 0.18726, 0.18509, 0.18373, 0.18391", \
          "0.21122, 0.21054, 0.20952, 0.20806, 0.20601, 0.20322, 0.19973, 0.19564, 0.19142, 0.18776, 0.18563", \
          "0.22257, 0.22178, 0.2206, 0.21888, 0.21644, 0.21306, 0.20873, 0.20346, 0.19774, 0.1923, 0.18826", \
          "0.23705, 0.23615, 0.2348, 0.23282, 0.22998, 0.22601, 0.22078, 0.21422, 0.20678, 0.1992, 0.19279" \
          );
        }
        fall_power (power_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "-0.014988, -0.014939, -0.014863, -0.014747, -0.01457, -0.014295, -0.013877, -0.01323, -0.012243, -0.01072, -0.0083868", \
          "-0.015321, -0.015273, -0.015199, -0.015085, -0.014911, -0.01464, -0.014227, -0.013586, -0.012605, -0.011088, -0.0087601", \
          "-0.015743, -0.015698, -0.015629, -0.015523, -0.015359, -0.015102, -0.014706, -0.014085, -0.013124, -0.011626, -0.0093159", \
          "-0.016264, -0.016232, -0.016182, -0.016102, -0.015975, -0.015767, -0.015431, -0.014881, -0.013997, -0.012574, -0.01033", \
          "-0.016409, -0.016392, -0.016363, -0.016314, -0.01623, -0.01608, -0.015818, -0.015355, -0.014565, -0.013236, -0.011077", \
          "-0.016235, -0.016242, -0.016251, -0.016255, -0.016246, -0.016199, -0.016066, -0.01576, -0.015142, -0.013987, -0.01199", \
          "-0.015359, -0.015407, -0.015476, -0.015568, -0.015684, -0.015808, -0.015897, -0.015863, -0.01555, -0.014712, -0.013013", \
          "-0.013105, -0.013216, -0.013379, -0.013609, -0.013921, -0.014321, -0.014772, -0.015194, -0.015407, -0.015131, -0.013976", \
          "-0.0084669, -0.0086669, -0.0089636, -0.0093909, -0.0099895, -0.010798, -0.011797, -0.01293, -0.01399, -0.014654, -0.014442", \
          "0.00017026, -0.00014734, -0.00062233, -0.0013151, -0.0023042, -0.0036797, -0.0054611, -0.0076422, -0.010004, -0.012177, -0.013549", \
          "0.0078835, 0.0074857, 0.0068884, 0.0060122, 0.0047502, 0.0029716, 0.00062218, -0.0023424, -0.0057116, -0.0090994, -0.0118", \
          "0.0182, 0.017716, 0.016986, 0.01591, 0.014348, 0.012121, 0.0091282, 0.0052565, 0.00068783, -0.0041945, -0.008589" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "8.1953, 9.307, 11.01, 13.597, 17.541, 23.626, 32.842, 47.074, 68.776, 102.24, 153.46", \
          "10.277, 11.489, 13.31, 16.023, 20.091, 26.286, 35.593, 49.896, 71.65, 105.15, 156.39", \
          "12.799, 14.211, 16.276, 19.263, 23.614, 30.079, 39.615, 54.105, 75.999, 109.6, 160.92", \
          "16.406, 18.216, 20.797, 24.403, 29.446, 36.624, 46.819, 61.879, 84.225, 118.17, 169.73", \
          "18.655, 20.752, 23.718, 27.816, 33.444, 41.272, 52.115, 67.776, 90.626, 124.97, 176.83", \
          "21.259, 23.695, 27.129, 31.84, 38.236, 46.969, 58.773, 75.383, 99.076, 134.11, 186.51", \
          "24.345, 27.17, 31.144, 36.578, 43.914, 53.819, 66.958, 84.983, 110.02, 146.23, 199.58", \
          "28.172, 31.445, 36.032, 42.289, 50.719, 62.051, 76.926, 96.939, 124.02, 162.15, 217.12", \
          "33.042, 36.829, 42.105, 49.269, 58.9, 71.84, 88.781, 111.35, 141.27, 182.31, 239.93", \
          "39.547, 43.958, 50.042, 58.229, 69.174, 83.869, 103.14, 128.78, 162.44, 207.62, 269.36", \
          "44.372, 49.217, 55.849, 64.704, 76.474, 92.242, 112.94, 140.55, 176.74, 224.96, 289.93", \
          "50.173, 55.523, 62.778, 72.373, 85.025, 101.9, 124.07, 153.71, 192.65, 244.32, 313.17" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "6.5023, 7.3356, 8.6113, 10.547, 13.497, 18.043, 24.924, 35.546, 51.74, 76.704, 114.92", \
          "8.1673, 9.0866, 10.464, 12.511, 15.571, 20.218, 27.183, 37.872, 54.114, 79.113, 117.35", \
          "10.127, 11.219, 12.809, 15.096, 18.407, 23.296, 30.468, 41.328, 57.698, 82.791, 121.1", \
          "12.753, 14.193, 16.237, 19.073, 23, 28.527, 36.292, 47.666, 64.447, 89.851, 128.38", \
          "14.245, 15.94, 18.329, 21.605, 26.058, 32.169, 40.516, 52.431, 69.666, 95.431, 134.23", \
          "15.813, 17.814, 20.627, 24.459, 29.606, 36.533, 45.748, 58.518, 76.513, 102.91, 142.18", \
          "17.465, 19.821, 23.127, 27.621, 33.627, 41.621, 52.045, 66.092, 85.298, 112.75, 152.88", \
          "19.267, 22.032, 25.905, 31.162, 38.178, 47.483, 59.488, 75.336, 96.385, 125.56, 167.16", \
          "21.302, 24.541, 29.054, 35.161, 43.301, 54.097, 68, 86.172, 109.8, 141.6, 185.58", \
          "23.774, 27.587, 32.856, 39.93, 49.316, 61.76, 77.823, 98.81, 125.83, 161.38, 209.07", \
          "25.511, 29.723, 35.506, 43.215, 53.391, 66.855, 84.259, 107.06, 136.39, 174.68, 225.28", \
          "27.538, 32.213, 38.581, 46.997, 58.023, 72.551, 91.336, 116.02, 147.86, 189.29, 243.4" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "9.7425, 12.046, 15.598, 21.029, 29.357, 42.251, 61.826, 92.102, 138.3, 209.55, 318.64", \
          "11.088, 13.41, 16.981, 22.428, 30.769, 43.673, 63.255, 93.536, 139.74, 210.99, 320.08", \
          "13.032, 15.411, 19.037, 24.534, 32.916, 45.853, 65.46, 95.757, 141.97, 213.23, 322.33", \
          "16.459, 19.01, 22.817, 28.484, 37.015, 50.072, 69.769, 100.13, 146.39, 217.68, 326.8", \
          "18.949, 21.675, 25.674, 31.532, 40.236, 53.439, 73.248, 103.7, 150.01, 221.35, 330.49", \
          "22.064, 25.053, 29.354, 35.528, 44.531, 57.996, 78.014, 108.62, 155.05, 226.46, 335.67", \
          "25.903, 29.256, 34.003, 40.668, 50.165, 64.083, 84.476, 115.38, 162.02, 233.59, 342.9", \
          "30.64, 34.465, 39.824, 47.211, 57.481, 72.156, 93.207, 124.65, 171.7, 243.57, 353.09", \
          "36.428, 40.804, 46.923, 55.276, 66.663, 82.51, 104.65, 137.03, 184.82, 257.24, 367.15", \
          "43.72, 48.692, 55.69, 65.244, 78.141, 95.707, 119.57, 153.53, 202.63, 276.08, 386.74", \
          "48.88, 54.201, 61.738, 72.074, 86.018, 104.86, 130.09, 165.38, 215.65, 290.03, 401.4", \
          "54.893, 60.551, 68.627, 79.777, 94.867, 115.19, 142.08, 179.08, 230.89, 306.57, 418.94" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "7.2964, 8.9296, 11.448, 15.299, 21.204, 30.347, 44.227, 65.693, 98.448, 148.97, 226.32", \
          "8.3889, 10.036, 12.569, 16.432, 22.346, 31.497, 45.382, 66.853, 99.61, 150.13, 227.48", \
          "9.9751, 11.663, 14.237, 18.138, 24.085, 33.261, 47.165, 68.65, 101.42, 151.94, 229.3", \
          "12.801, 14.613, 17.319, 21.348, 27.408, 36.677, 50.652, 72.188, 104.99, 155.54, 232.92", \
          "14.884, 16.82, 19.665, 23.835, 30.025, 39.407, 53.469, 75.072, 107.92, 158.51, 235.9", \
          "17.532, 19.652, 22.713, 27.112, 33.526, 43.107, 57.331, 79.058, 112, 162.65, 240.09", \
          "20.867, 23.238, 26.611, 31.364, 38.141, 48.063, 62.574, 84.531, 117.64, 168.41, 245.94", \
          "25.099, 27.789, 31.585, 36.847, 44.184, 54.666, 69.676, 92.049, 125.48, 176.49, 254.18", \
          "30.437, 33.494, 37.805, 43.735, 51.864, 63.2, 79.022, 102.11, 136.11, 187.56, 265.56", \
          "37.384, 40.831, 45.726, 52.471, 61.648, 74.21, 91.294, 115.57, 150.58, 202.82, 281.41", \
          "42.415, 46.089, 51.337, 58.603, 68.494, 81.953, 100.02, 125.29, 161.17, 214.14, 293.29", \
          "48.366, 52.257, 57.855, 65.656, 76.319, 90.798, 110.05, 136.56, 173.61, 227.57, 307.5" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "0.15293, 0.15308, 0.15331, 0.15367, 0.15422, 0.15508, 0.15638, 0.15838, 0.16145, 0.16618, 0.17342", \
          "0.15188, 0.15203, 0.15226, 0.15261, 0.15315, 0.15399, 0.15527, 0.15726, 0.1603, 0.16501, 0.17224", \
          "0.15055, 0.15069, 0.1509, 0.15123, 0.15174, 0.15253, 0.15376, 0.15569, 0.15867, 0.16331, 0.17048", \
          "0.14882, 0.14893, 0.14909, 0.14935, 0.14975, 0.15041, 0.15146, 0.15317, 0.15592, 0.16033, 0.16728", \
          "0.14814, 0.14821, 0.14832, 0.1485, 0.14879, 0.1493, 0.15016, 0.15163, 0.15411, 0.15824, 0.16494", \
          "0.14805, 0.14806, 0.14809, 0.14815, 0.14828, 0.14855, 0.14909, 0.15017, 0.15219, 0.15583, 0.16205", \
          "0.14921, 0.14914, 0.14905, 0.14894, 0.14882, 0.14873, 0.14879, 0.14925, 0.15054, 0.15336, 0.15876", \
          "0.15262, 0.15245, 0.15221, 0.15186, 0.1514, 0.15082, 0.1502, 0.14975, 0.1499, 0.15141, 0.15543", \
          "0.15961, 0.15932, 0.15889, 0.15827, 0.15739, 0.15618, 0.15468, 0.153, 0.15156, 0.15112, 0.15298", \
          "0.17213, 0.17171, 0.17107, 0.17013, 0.16876, 0.16683, 0.16427, 0.16106, 0.15752, 0.15438, 0.15303", \
          "0.18291, 0.1824, 0.18164, 0.1805, 0.17885, 0.17647, 0.17324, 0.16902, 0.16407, 0.159, 0.15525", \
          "0.19693, 0.19634, 0.19545, 0.19413, 0.19219, 0.18936, 0.18544, 0.18018, 0.1737, 0.16648, 0.15995" \
          );
        }
        fall_power (power_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "-0.020048, -0.019954, -0.019809, -0.019588, -0.019248, -0.01872, -0.017918, -0.016677, -0.014782, -0.011859, -0.0073809", \
          "-0.020473, -0.020384, -0.020244, -0.02003, -0.0197, -0.019184, -0.018394, -0.017166, -0.015282, -0.012368, -0.0078978", \
          "-0.020956, -0.020878, -0.020756, -0.020565, -0.020264, -0.019785, -0.019035, -0.017846, -0.016, -0.013118, -0.0086724", \
          "-0.021367, -0.021329, -0.021262, -0.021147, -0.020945, -0.020587, -0.019974, -0.018929, -0.017218, -0.014455, -0.010105", \
          "-0.021263, -0.021265, -0.021257, -0.021222, -0.021128, -0.020906, -0.020449, -0.019573, -0.018026, -0.015409, -0.011181", \
          "-0.020592, -0.020656, -0.020739, -0.020832, -0.02091, -0.020911, -0.020718, -0.020135, -0.01888, -0.016532, -0.012531", \
          "-0.018868, -0.019022, -0.019238, -0.019519, -0.019857, -0.020203, -0.020431, -0.020332, -0.019578, -0.01771, -0.014124", \
          "-0.015332, -0.015606, -0.016, -0.016542, -0.017246, -0.018094, -0.018959, -0.019623, -0.019698, -0.018657, -0.015816", \
          "-0.0090036, -0.0094236, -0.010038, -0.010903, -0.012077, -0.013589, -0.015332, -0.017105, -0.01845, -0.018746, -0.017173", \
          "0.0016022, 0.0010187, 0.00015497, -0.0010855, -0.002817, -0.0051461, -0.0080206, -0.011301, -0.014482, -0.016839, -0.017343", \
          "0.010472, 0.0097906, 0.0087756, 0.0073047, 0.005224, 0.0023689, -0.0012602, -0.005592, -0.010123, -0.014081, -0.016288", \
          "0.021851, 0.021072, 0.019908, 0.018206, 0.015771, 0.012372, 0.0079418, 0.0024555, -0.0036176, -0.0094881, -0.013824" \
          );
        }
      }
    }
  }

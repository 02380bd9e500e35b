  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 429.96;
    leakage_power () {
      when : "!A & !B";
      value : 112.18;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 262.04;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 269.21;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 1076.4;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40296;
      rise_capacitance : 0.39945;
      fall_capacitance : 0.40647;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.042166, -0.04214, -0.042134, -0.042136, -0.042139, -0.042153, -0.042155, -0.042159, -0.042158, -0.042157");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.044808, 0.043931, 0.043435, 0.043162, 0.043044, 0.043039, 0.043119, 0.043202, 0.043274, 0.043397");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.41041;
      rise_capacitance : 0.40426;
      fall_capacitance : 0.41655;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.066324, -0.066176, -0.065982, -0.065672, -0.06515, -0.06442, -0.063488, -0.062877, -0.062424, -0.061778");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.074602, 0.074519, 0.074519, 0.074535, 0.074532, 0.074531, 0.074493, 0.074445, 0.074388, 0.074281");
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
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "9.0982, 9.9979, 11.371, 13.485, 16.725, 21.681, 29.385, 41.175, 59.302, 87.35, 130.54", \
          "10.941, 11.897, 13.342, 15.54, 18.87, 23.914, 31.696, 43.55, 61.727, 89.81, 133.02", \
          "13.857, 14.951, 16.576, 18.998, 22.585, 27.897, 35.936, 48.012, 66.367, 94.585, 137.89", \
          "18.068, 19.416, 21.396, 24.292, 28.47, 34.458, 43.214, 55.965, 74.905, 103.59, 147.26", \
          "20.744, 22.266, 24.495, 27.74, 32.381, 38.942, 48.358, 61.785, 81.355, 110.58, 154.67", \
          "23.857, 25.583, 28.107, 31.772, 36.99, 44.301, 54.634, 69.07, 89.645, 119.79, 164.63", \
          "27.475, 29.441, 32.31, 36.469, 42.374, 50.609, 62.136, 77.975, 100.06, 131.66, 177.79", \
          "31.701, 33.956, 37.239, 41.983, 48.699, 58.037, 71.043, 88.726, 112.94, 146.78, 195.01", \
          "36.533, 39.135, 42.912, 48.35, 56.017, 66.639, 81.383, 101.32, 128.3, 165.29, 216.72", \
          "42.086, 45.107, 49.484, 55.765, 64.58, 76.73, 93.522, 116.14, 146.57, 187.75, 243.8", \
          "45.674, 48.969, 53.743, 60.591, 70.182, 83.362, 101.52, 125.91, 158.65, 202.74, 262.21", \
          "49.542, 53.127, 58.329, 65.795, 76.246, 90.57, 110.23, 136.57, 171.84, 219.18, 282.6", \
          "52.477, 56.274, 61.794, 69.727, 80.835, 96.047, 116.88, 144.72, 181.91, 231.77, 298.3", \
          "55.62, 59.635, 65.482, 73.905, 85.714, 101.88, 123.99, 153.45, 192.72, 245.27, 315.22", \
          "60.419, 64.739, 71.055, 80.19, 93.041, 110.67, 134.73, 166.68, 209.13, 265.78, 340.97", \
          "65.747, 70.366, 77.149, 87.007, 100.95, 120.13, 146.35, 181.08, 227.03, 288.16, 369.1" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "8.9748, 9.8099, 11.089, 13.063, 16.096, 20.744, 27.974, 39.044, 56.068, 82.41, 122.97", \
          "10.014, 10.872, 12.18, 14.188, 17.258, 21.942, 29.205, 40.302, 57.347, 83.704, 124.28", \
          "11.872, 12.792, 14.177, 16.278, 19.449, 24.233, 31.587, 42.761, 59.865, 86.265, 126.87", \
          "14.918, 15.993, 17.58, 19.927, 23.375, 28.44, 36.061, 47.46, 64.743, 91.279, 131.98", \
          "16.957, 18.174, 19.949, 22.532, 26.253, 31.608, 39.511, 51.158, 68.644, 95.335, 136.15", \
          "19.319, 20.735, 22.78, 25.711, 29.847, 35.658, 44.024, 56.091, 73.93, 100.9, 141.91", \
          "21.967, 23.648, 26.057, 29.471, 34.207, 40.704, 49.797, 62.555, 80.997, 108.46, 149.84", \
          "24.889, 26.904, 29.782, 33.835, 39.39, 46.867, 57.058, 70.916, 90.369, 118.68, 160.74", \
          "28.044, 30.456, 33.896, 38.729, 45.319, 54.092, 65.815, 81.308, 102.36, 132.1, 175.33", \
          "31.549, 34.423, 38.522, 44.277, 52.115, 62.509, 76.256, 94.058, 117.52, 149.57, 194.8", \
          "33.812, 36.989, 41.515, 47.868, 56.518, 67.99, 83.132, 102.61, 127.93, 161.86, 208.8", \
          "36.296, 39.803, 44.792, 51.786, 61.306, 73.937, 90.61, 111.99, 139.51, 175.78, 224.95", \
          "38.23, 41.99, 47.333, 54.811, 64.982, 78.479, 96.309, 119.16, 148.46, 186.69, 237.81", \
          "40.357, 44.394, 50.118, 58.113, 68.97, 83.375, 102.42, 126.85, 158.11, 198.59, 252.01", \
          "43.731, 48.199, 54.51, 63.29, 75.174, 90.917, 111.76, 138.55, 172.83, 216.91, 274.2", \
          "47.654, 52.615, 59.588, 69.238, 82.232, 99.389, 122.1, 151.38, 188.94, 237.12, 299.07" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "11.668, 13.515, 16.351, 20.744, 27.514, 37.917, 54.135, 79.001, 117.27, 176.51, 267.75", \
          "12.791, 14.648, 17.495, 21.899, 28.679, 39.09, 55.314, 80.184, 118.46, 177.7, 268.94", \
          "14.915, 16.807, 19.693, 24.136, 30.953, 41.395, 57.644, 82.532, 120.82, 180.07, 271.32", \
          "18.745, 20.752, 23.769, 28.349, 35.297, 45.852, 62.193, 87.151, 125.49, 184.78, 276.05", \
          "21.585, 23.714, 26.875, 31.611, 38.713, 49.406, 65.863, 90.91, 129.31, 188.65, 279.95", \
          "25.188, 27.509, 30.903, 35.902, 43.272, 54.213, 70.884, 96.098, 134.62, 194.05, 285.41", \
          "29.671, 32.274, 36.023, 41.44, 49.255, 60.627, 77.682, 103.21, 141.97, 201.56, 293.05", \
          "35.216, 38.204, 42.461, 48.506, 57.029, 69.121, 86.848, 112.94, 152.14, 212.07, 303.79", \
          "41.933, 45.401, 50.319, 57.227, 66.782, 79.993, 98.83, 125.9, 165.9, 226.44, 318.61", \
          "50.241, 54.26, 59.975, 67.987, 78.958, 93.816, 114.4, 143.11, 184.53, 246.2, 339.2", \
          "56.009, 60.366, 66.586, 75.332, 87.296, 103.38, 125.36, 155.45, 198.11, 260.8, 354.6", \
          "62.628, 67.321, 74.059, 83.582, 96.642, 114.15, 137.81, 169.65, 213.96, 278.07, 372.98", \
          "67.943, 72.87, 79.974, 90.063, 103.95, 122.57, 147.61, 180.95, 226.73, 292.13, 388.09", \
          "73.921, 79.075, 86.543, 97.204, 111.95, 131.77, 158.35, 193.44, 240.97, 307.98, 405.27", \
          "83.6, 89.058, 97.019, 108.48, 124.46, 146.07, 175.07, 213.01, 263.56, 333.43, 433.16", \
          "95.07, 100.81, 109.23, 121.46, 138.67, 162.16, 193.8, 235.06, 289.32, 362.88, 465.89" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "8.6005, 10.238, 12.754, 16.652, 22.661, 31.894, 46.288, 68.354, 102.31, 154.87, 235.81", \
          "9.1572, 10.798, 13.318, 17.222, 23.238, 32.48, 46.885, 68.964, 102.93, 155.5, 236.45", \
          "10.261, 11.909, 14.439, 18.356, 24.388, 33.65, 48.078, 70.181, 104.18, 156.77, 237.74", \
          "12.429, 14.1, 16.656, 20.604, 26.674, 35.978, 50.455, 72.612, 106.66, 159.3, 240.32", \
          "14.193, 15.887, 18.471, 22.451, 28.556, 37.9, 52.421, 74.624, 108.72, 161.41, 242.45", \
          "16.626, 18.36, 20.992, 25.025, 31.188, 40.594, 55.182, 77.453, 111.61, 164.36, 245.46", \
          "19.96, 21.765, 24.477, 28.599, 34.857, 44.362, 59.054, 81.428, 115.69, 168.53, 249.71", \
          "24.535, 26.459, 29.309, 33.583, 40.001, 49.669, 64.525, 87.061, 121.47, 174.45, 255.74", \
          "30.661, 32.781, 35.861, 40.389, 47.073, 57.007, 72.127, 94.912, 129.55, 182.73, 264.19", \
          "38.895, 41.327, 44.782, 49.734, 56.863, 67.242, 82.795, 105.98, 140.99, 194.48, 276.19", \
          "44.885, 47.57, 51.335, 56.645, 64.157, 74.921, 90.847, 114.38, 149.69, 203.44, 285.36", \
          "51.907, 54.906, 59.064, 64.838, 72.854, 84.129, 100.55, 124.54, 160.25, 214.34, 296.53", \
          "57.6, 60.862, 65.356, 71.533, 79.997, 91.732, 108.61, 133, 169.07, 223.46, 305.9", \
          "64.015, 67.576, 72.46, 79.116, 88.12, 100.42, 117.85, 142.75, 179.26, 234.03, 316.76", \
          "74.363, 78.406, 83.932, 91.395, 101.33, 114.62, 133.04, 158.86, 196.18, 251.61, 334.86", \
          "86.494, 91.086, 97.365, 105.8, 116.91, 131.47, 151.19, 178.22, 216.6, 272.92, 356.87" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "0.20458, 0.20469, 0.20486, 0.20513, 0.20554, 0.20617, 0.20716, 0.2087, 0.21106, 0.21472, 0.22037", \
          "0.20438, 0.20447, 0.20463, 0.20487, 0.20525, 0.20586, 0.20683, 0.20834, 0.21068, 0.21433, 0.21997", \
          "0.20431, 0.20437, 0.20446, 0.20463, 0.20493, 0.20544, 0.20631, 0.20774, 0.21001, 0.21361, 0.2192", \
          "0.20521, 0.20514, 0.20507, 0.20503, 0.20506, 0.20528, 0.20585, 0.20698, 0.20901, 0.2124, 0.21785", \
          "0.20666, 0.20648, 0.20627, 0.20602, 0.2058, 0.20571, 0.20594, 0.20674, 0.20847, 0.21162, 0.21688", \
          "0.20941, 0.2091, 0.20868, 0.20814, 0.20754, 0.20698, 0.20667, 0.20693, 0.20814, 0.21084, 0.21574", \
          "0.21422, 0.21372, 0.21304, 0.21213, 0.21101, 0.20979, 0.20868, 0.20805, 0.2084, 0.21032, 0.21457", \
          "0.22215, 0.22145, 0.22047, 0.2191, 0.21733, 0.21523, 0.21298, 0.21104, 0.20999, 0.21059, 0.2137", \
          "0.23446, 0.23355, 0.23224, 0.23039, 0.22788, 0.22472, 0.22101, 0.21727, 0.21418, 0.21269, 0.21388", \
          "0.25318, 0.25206, 0.25043, 0.24807, 0.24479, 0.24045, 0.23502, 0.22897, 0.22306, 0.21843, 0.21653", \
          "0.268, 0.26677, 0.26497, 0.26233, 0.25859, 0.25355, 0.24706, 0.23948, 0.23156, 0.22455, 0.22015", \
          "0.28643, 0.28511, 0.28314, 0.28023, 0.27607, 0.27035, 0.26276, 0.25357, 0.24342, 0.23362, 0.22613", \
          "0.30211, 0.30072, 0.29864, 0.29556, 0.29112, 0.28492, 0.27657, 0.2662, 0.25436, 0.24236, 0.2323", \
          "0.32046, 0.31901, 0.31683, 0.31359, 0.30887, 0.30222, 0.29312, 0.28156, 0.26795, 0.25354, 0.24058", \
          "0.35139, 0.34986, 0.34756, 0.34411, 0.33904, 0.33179, 0.32167, 0.30846, 0.2923, 0.27425, 0.25666", \
          "0.38942, 0.38782, 0.38541, 0.38177, 0.37638, 0.3686, 0.35753, 0.34272, 0.324, 0.3021, 0.27934" \
          );
        }
        fall_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "-0.023758, -0.02366, -0.023508, -0.023273, -0.022909, -0.022349, -0.021474, -0.020129, -0.018055, -0.014843, -0.0098922", \
          "-0.024122, -0.024028, -0.023882, -0.023656, -0.023303, -0.022756, -0.021894, -0.020564, -0.018503, -0.015302, -0.01036", \
          "-0.024631, -0.024553, -0.024429, -0.024233, -0.023919, -0.023419, -0.022611, -0.021334, -0.019323, -0.016164, -0.011255", \
          "-0.024921, -0.024892, -0.02484, -0.024741, -0.024557, -0.024216, -0.023591, -0.022504, -0.020675, -0.017674, -0.012893", \
          "-0.024573, -0.024596, -0.024619, -0.024625, -0.024581, -0.024417, -0.024002, -0.023138, -0.021527, -0.018723, -0.014103", \
          "-0.023393, -0.023496, -0.023634, -0.023807, -0.023988, -0.024114, -0.024051, -0.023574, -0.022353, -0.019907, -0.01559", \
          "-0.020706, -0.020924, -0.021231, -0.021647, -0.022167, -0.02274, -0.023239, -0.023402, -0.022849, -0.021042, -0.017278", \
          "-0.015457, -0.015829, -0.016364, -0.017115, -0.018112, -0.019334, -0.02068, -0.021851, -0.0224, -0.021694, -0.018924", \
          "-0.0062973, -0.0068545, -0.0076687, -0.0088375, -0.010444, -0.012524, -0.015036, -0.017666, -0.019902, -0.020974, -0.019893", \
          "0.0088391, 0.0080736, 0.0069425, 0.005291, 0.0029627, -0.00016888, -0.0041781, -0.008789, -0.013459, -0.01727, -0.018954", \
          "0.021412, 0.020521, 0.019198, 0.017251, 0.014471, 0.010664, 0.0056578, -0.000332, -0.0067884, -0.012724, -0.016676", \
          "0.037482, 0.036469, 0.034956, 0.032713, 0.029476, 0.024971, 0.018908, 0.011407, 0.0029114, -0.0055615, -0.012346", \
          "0.051402, 0.050305, 0.048661, 0.046213, 0.042655, 0.037652, 0.030819, 0.022185, 0.012109, 0.0015908, -0.0075732", \
          "0.067904, 0.066725, 0.064955, 0.062305, 0.058431, 0.052932, 0.045319, 0.03551, 0.023747, 0.010973, -0.00091025", \
          "0.096067, 0.094781, 0.092841, 0.089924, 0.085624, 0.079448, 0.070747, 0.059259, 0.045002, 0.028758, 0.012504", \
          "0.13107, 0.12968, 0.12759, 0.12443, 0.11973, 0.11291, 0.10317, 0.09001, 0.073186, 0.053202, 0.031988" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_15x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "8.649, 9.5593, 10.948, 13.085, 16.359, 21.366, 29.148, 41.055, 59.362, 87.687, 131.3", \
          "10.219, 11.181, 12.633, 14.84, 18.187, 23.262, 31.103, 43.057, 61.399, 89.749, 133.38", \
          "12.812, 13.912, 15.536, 17.944, 21.504, 26.785, 34.81, 46.913, 65.369, 93.802, 137.49", \
          "16.589, 18.003, 20.035, 22.947, 27.074, 32.938, 41.514, 54.089, 72.921, 101.64, 145.53", \
          "18.874, 20.537, 22.906, 26.252, 30.898, 37.329, 46.478, 59.568, 78.829, 107.88, 152.02", \
          "21.356, 23.33, 26.131, 30.055, 35.424, 42.689, 52.726, 66.662, 86.662, 116.31, 160.9", \
          "24.011, 26.35, 29.669, 34.309, 40.616, 49.026, 60.365, 75.622, 96.844, 127.53, 172.94", \
          "26.894, 29.645, 33.558, 39.038, 46.488, 56.371, 69.503, 86.715, 109.88, 142.32, 189.17", \
          "30.075, 33.276, 37.835, 44.237, 52.974, 64.595, 79.979, 99.846, 125.85, 161.06, 210.34", \
          "33.814, 37.516, 42.782, 50.184, 60.324, 73.89, 91.936, 115.18, 145.13, 184.5, 237.71", \
          "36.373, 40.397, 46.111, 54.133, 65.129, 79.887, 99.614, 125.11, 157.86, 200.4, 256.8", \
          "39.311, 43.689, 49.885, 58.56, 70.44, 86.416, 107.88, 135.76, 171.64, 217.92, 278.29", \
          "44.362, 49.321, 56.288, 65.974, 79.175, 96.927, 120.91, 152.35, 193.13, 245.65, 313.11", \
          "48.737, 54.178, 61.773, 72.258, 86.461, 105.5, 131.28, 165.29, 209.73, 267.22, 340.73", \
          "53.968, 59.97, 68.286, 79.666, 94.954, 115.34, 142.91, 179.48, 227.67, 290.47, 370.82" \
          );
        }
        cell_fall (delay_template_15x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "8.2607, 9.124, 10.441, 12.468, 15.574, 20.325, 27.708, 39.007, 56.38, 83.259, 124.65", \
          "9.6986, 10.608, 11.981, 14.071, 17.242, 22.052, 29.488, 40.828, 58.231, 85.132, 126.53", \
          "12.103, 13.136, 14.662, 16.929, 20.287, 25.277, 32.873, 44.343, 61.845, 88.819, 130.27", \
          "15.674, 16.99, 18.882, 21.597, 25.455, 30.957, 39.035, 50.914, 68.741, 95.959, 137.59", \
          "17.877, 19.421, 21.619, 24.725, 29.046, 35.05, 43.628, 55.957, 74.156, 101.66, 143.5", \
          "20.304, 22.138, 24.735, 28.367, 33.34, 40.087, 49.45, 62.52, 81.362, 109.39, 151.62", \
          "22.942, 25.122, 28.204, 32.5, 38.329, 46.107, 56.629, 70.862, 90.773, 119.7, 162.64", \
          "25.85, 28.428, 32.076, 37.16, 44.047, 53.168, 65.304, 81.276, 102.89, 133.35, 177.54", \
          "29.104, 32.125, 36.399, 42.363, 50.456, 61.182, 75.369, 93.726, 117.87, 150.77, 197.07", \
          "32.973, 36.494, 41.465, 48.396, 57.823, 70.368, 87.007, 108.43, 136.12, 172.71, 222.46", \
          "35.638, 39.486, 44.902, 52.44, 62.688, 76.359, 94.561, 118.05, 148.27, 187.69, 240.27", \
          "38.709, 42.918, 48.818, 56.998, 68.101, 82.929, 102.75, 128.45, 161.52, 204.3, 260.41", \
          "44.007, 48.811, 55.489, 64.673, 77.063, 93.589, 115.79, 144.8, 182.36, 230.79, 293.25", \
          "48.605, 53.906, 61.223, 71.204, 84.575, 102.34, 126.24, 157.65, 198.61, 251.58, 319.49", \
          "54.11, 59.992, 68.043, 78.92, 93.358, 112.42, 138.04, 171.86, 216.3, 274.15, 348.26" \
          );
        }
        rise_transition (delay_template_15x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "9.7438, 11.587, 14.417, 18.8, 25.555, 35.932, 52.111, 76.916, 115.09, 174.19, 265.21", \
          "10.841, 12.698, 15.541, 19.935, 26.7, 37.086, 53.271, 78.081, 116.26, 175.36, 266.38", \
          "12.904, 14.805, 17.695, 22.134, 28.938, 39.355, 55.565, 80.392, 118.58, 177.69, 268.72", \
          "16.593, 18.636, 21.679, 26.273, 33.216, 43.749, 60.05, 84.943, 123.18, 182.33, 273.37", \
          "19.308, 21.498, 24.709, 29.477, 36.584, 47.259, 63.673, 88.652, 126.95, 186.14, 277.22", \
          "22.734, 25.152, 28.631, 33.69, 41.083, 52.012, 68.637, 93.777, 132.2, 191.46, 282.6", \
          "26.983, 29.728, 33.61, 39.128, 46.995, 58.366, 75.372, 100.81, 139.45, 198.88, 290.13", \
          "32.236, 35.418, 39.868, 46.073, 54.69, 66.801, 84.478, 110.47, 149.53, 209.26, 300.72", \
          "38.631, 42.342, 47.516, 54.656, 64.368, 77.632, 96.42, 123.36, 163.18, 223.49, 315.36", \
          "46.612, 50.917, 56.951, 65.275, 76.483, 91.452, 112, 140.56, 181.73, 243.1, 335.75", \
          "52.207, 56.868, 63.44, 72.545, 84.802, 101.05, 123, 152.92, 195.29, 257.63, 351.02", \
          "58.677, 63.688, 70.806, 80.734, 94.147, 111.87, 135.54, 167.2, 211.17, 274.86, 369.28", \
          "69.819, 75.303, 83.181, 94.307, 109.49, 129.63, 156.29, 191.2, 238.32, 304.78, 401.44", \
          "79.445, 85.236, 93.623, 105.58, 122.07, 144.08, 173.23, 211.02, 261.12, 330.33, 429.3", \
          "90.915, 96.986, 105.85, 118.61, 136.39, 160.37, 192.26, 233.42, 287.2, 359.99, 462.08" \
          );
        }
        fall_transition (delay_template_15x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "8.9238, 10.558, 13.067, 16.952, 22.94, 32.141, 46.484, 68.476, 102.32, 154.72, 235.41", \
          "9.8413, 11.486, 14.005, 17.901, 23.898, 33.105, 47.454, 69.45, 103.3, 155.7, 236.39", \
          "11.567, 13.246, 15.803, 19.735, 25.765, 35, 49.37, 71.381, 105.24, 157.65, 238.35", \
          "14.676, 16.459, 19.132, 23.186, 29.33, 38.662, 53.11, 75.18, 109.08, 161.52, 242.24", \
          "16.998, 18.884, 21.678, 25.863, 32.136, 41.583, 56.128, 78.272, 112.23, 164.7, 245.45", \
          "19.991, 22.027, 25.006, 29.401, 35.89, 45.54, 60.259, 82.54, 116.6, 169.14, 249.94", \
          "23.819, 26.063, 29.306, 34.017, 40.85, 50.837, 65.862, 88.392, 122.64, 175.33, 256.23", \
          "28.756, 31.267, 34.868, 40.028, 47.378, 57.905, 73.446, 96.419, 131.02, 183.97, 265.06", \
          "35.055, 37.892, 41.937, 47.683, 55.75, 67.076, 83.435, 107.15, 142.38, 195.81, 277.26", \
          "43.257, 46.487, 51.074, 57.553, 66.56, 79.007, 96.597, 121.51, 157.8, 212.11, 294.22", \
          "49.135, 52.637, 57.59, 64.563, 74.221, 87.478, 106.01, 131.9, 169.1, 224.19, 306.92", \
          "55.969, 59.788, 65.157, 72.681, 83.064, 97.244, 116.89, 143.99, 182.37, 238.52, 322.09", \
          "67.622, 72.014, 78.1, 86.535, 98.092, 113.78, 135.33, 164.59, 205.21, 263.45, 348.82", \
          "77.404, 82.338, 89.07, 98.282, 110.79, 127.7, 150.8, 181.91, 224.57, 284.83, 371.99", \
          "88.579, 94.226, 101.78, 111.94, 125.56, 143.81, 168.65, 201.89, 246.99, 309.79, 399.31" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_15x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "0.17378, 0.17394, 0.17418, 0.17455, 0.17513, 0.17601, 0.1774, 0.17952, 0.1828, 0.18788, 0.19569", \
          "0.1733, 0.17346, 0.17369, 0.17405, 0.17461, 0.17548, 0.17685, 0.17896, 0.18222, 0.18728, 0.19509", \
          "0.17261, 0.17274, 0.17295, 0.17327, 0.17379, 0.1746, 0.17591, 0.17795, 0.18116, 0.18617, 0.19394", \
          "0.17208, 0.17216, 0.17228, 0.17249, 0.17285, 0.17348, 0.17456, 0.17638, 0.17937, 0.18419, 0.19181", \
          "0.17235, 0.17236, 0.1724, 0.17248, 0.17267, 0.17309, 0.17392, 0.17548, 0.1782, 0.18279, 0.19022", \
          "0.17355, 0.17347, 0.17336, 0.17325, 0.17317, 0.17324, 0.17366, 0.17475, 0.17701, 0.18117, 0.18823", \
          "0.17646, 0.17624, 0.17593, 0.17553, 0.17505, 0.17459, 0.17433, 0.17466, 0.17612, 0.17952, 0.18593", \
          "0.1823, 0.18189, 0.18132, 0.18051, 0.17947, 0.17823, 0.17696, 0.17609, 0.17624, 0.17833, 0.18355", \
          "0.19263, 0.192, 0.19109, 0.18979, 0.18802, 0.18576, 0.1831, 0.18049, 0.17863, 0.1786, 0.1818", \
          "0.20984, 0.20896, 0.20768, 0.2058, 0.20317, 0.19965, 0.19521, 0.19024, 0.18547, 0.18218, 0.18209", \
          "0.22419, 0.22316, 0.22165, 0.21942, 0.21624, 0.21192, 0.2063, 0.19968, 0.19278, 0.18695, 0.18416", \
          "0.24256, 0.24139, 0.23965, 0.23706, 0.23335, 0.2282, 0.22131, 0.21289, 0.20356, 0.19471, 0.18854", \
          "0.2774, 0.27604, 0.27399, 0.27092, 0.26644, 0.26011, 0.25137, 0.2402, 0.22698, 0.213, 0.20075", \
          "0.3097, 0.3082, 0.30595, 0.30256, 0.29758, 0.29043, 0.2804, 0.26723, 0.25104, 0.23292, 0.21546", \
          "0.34986, 0.34824, 0.34581, 0.34213, 0.33667, 0.32876, 0.31748, 0.30232, 0.28307, 0.26049, 0.23712" \
          );
        }
        fall_power (power_template_15x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "-0.02999, -0.029851, -0.029636, -0.029301, -0.028781, -0.027977, -0.026717, -0.024779, -0.02179, -0.017157, -0.010018", \
          "-0.030314, -0.030189, -0.029992, -0.02968, -0.029186, -0.02841, -0.027177, -0.025263, -0.022293, -0.017675, -0.010547", \
          "-0.030602, -0.030522, -0.030385, -0.03015, -0.029747, -0.029068, -0.027933, -0.026105, -0.023208, -0.018646, -0.011559", \
          "-0.030118, -0.03016, -0.030192, -0.030177, -0.030046, -0.029675, -0.028861, -0.027335, -0.024697, -0.020345, -0.013415", \
          "-0.028978, -0.02913, -0.029316, -0.029513, -0.02965, -0.029597, -0.029132, -0.027948, -0.025619, -0.021522, -0.01479", \
          "-0.026629, -0.02693, -0.02733, -0.027825, -0.028357, -0.02879, -0.028884, -0.028275, -0.026484, -0.022851, -0.016487", \
          "-0.022366, -0.022851, -0.023522, -0.024406, -0.025475, -0.026601, -0.027535, -0.027838, -0.026947, -0.024127, -0.018431", \
          "-0.015159, -0.015856, -0.016844, -0.0182, -0.019943, -0.021987, -0.024103, -0.025774, -0.026324, -0.02488, -0.020373", \
          "-0.00382, -0.0047365, -0.0060607, -0.007931, -0.010441, -0.013584, -0.017208, -0.020755, -0.023429, -0.024158, -0.021646", \
          "0.013554, 0.012425, 0.010767, 0.0083739, 0.0050532, 0.00068773, -0.0047228, -0.010666, -0.016281, -0.02027, -0.020974", \
          "0.02737, 0.026125, 0.024285, 0.0216, 0.017814, 0.01272, 0.0061923, -0.0013402, -0.0090396, -0.0155, -0.018804", \
          "0.044587, 0.043236, 0.041228, 0.038269, 0.034039, 0.028232, 0.020571, 0.011358, 0.0013435, -0.0080136, -0.014529", \
          "0.07642, 0.074936, 0.072715, 0.069404, 0.064593, 0.057828, 0.048588, 0.036916, 0.02331, 0.009155, -0.003053", \
          "0.10539, 0.10383, 0.10147, 0.097945, 0.092767, 0.085383, 0.075086, 0.061694, 0.045432, 0.027496, 0.010484", \
          "0.14103, 0.13939, 0.13692, 0.1332, 0.1277, 0.11975, 0.10847, 0.09342, 0.074491, 0.052556, 0.030166" \
          );
        }
      }
    }
  }

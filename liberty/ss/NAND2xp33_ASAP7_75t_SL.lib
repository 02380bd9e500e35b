  cell (NAND2xp33_ASAP7_75t_SL) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 10870;
    leakage_power () {
      when : "!A & !B";
      value : 3704.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 8898.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 9038.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 21838;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.31290;
      rise_capacitance : 0.31817;
      fall_capacitance : 0.30762;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.025228, -0.025228, -0.025226, -0.025226, -0.025211, -0.02514, -0.02494, -0.024701");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.028327, 0.027366, 0.027009, 0.026866, 0.026937, 0.027279, 0.028045, 0.028831");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.31991;
      rise_capacitance : 0.32048;
      fall_capacitance : 0.31935;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.038766, -0.0387, -0.038617, -0.038509, -0.038367, -0.038211, -0.038066, -0.037965");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.048769, 0.048664, 0.04853, 0.048287, 0.047815, 0.046867, 0.045032, 0.043431");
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
        cell_rise (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "8.7533, 11.793, 14.594, 18.886, 25.522, 35.526, 50.989, 74.576, 110.82, 166.51", \
          "10.267, 13.402, 16.259, 20.608, 27.295, 37.34, 52.837, 76.449, 112.71, 168.41", \
          "12.321, 15.666, 18.655, 23.142, 29.962, 40.122, 55.712, 79.395, 115.71, 171.44", \
          "15.629, 19.42, 22.717, 27.553, 34.736, 45.233, 61.117, 85.035, 121.52, 177.39", \
          "20.885, 25.397, 29.251, 34.784, 42.779, 54.12, 70.82, 95.45, 132.52, 188.83", \
          "24.675, 29.626, 33.841, 39.861, 48.476, 60.526, 77.982, 103.33, 141.03, 197.84", \
          "29.727, 35.156, 39.773, 46.354, 55.726, 68.705, 87.234, 113.68, 152.41, 210.1", \
          "36.51, 42.445, 47.487, 54.67, 64.888, 78.978, 98.895, 126.9, 167.2, 226.33", \
          "45.9, 52.392, 57.883, 65.7, 76.824, 92.163, 113.76, 143.81, 186.38, 247.76", \
          "52.994, 59.843, 65.611, 73.808, 85.473, 101.57, 124.24, 155.7, 199.94, 263.09", \
          "61.603, 68.847, 74.908, 83.494, 95.704, 112.57, 136.36, 169.33, 215.48, 280.78" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "5.7655, 7.7856, 9.6447, 12.491, 16.889, 23.514, 33.752, 49.364, 73.35, 110.21", \
          "6.2772, 8.3758, 10.282, 13.176, 17.617, 24.279, 34.545, 50.18, 74.182, 111.05", \
          "6.818, 9.0913, 11.105, 14.112, 18.66, 25.414, 35.755, 51.446, 75.489, 112.38", \
          "7.2384, 9.9141, 12.197, 15.498, 20.344, 27.366, 37.937, 53.807, 77.983, 114.97", \
          "6.7842, 10.202, 13.029, 16.98, 22.545, 30.276, 41.501, 57.921, 82.53, 119.84", \
          "5.8203, 9.7399, 12.957, 17.406, 23.567, 31.936, 43.801, 60.795, 85.884, 123.57", \
          "4.0358, 8.5382, 12.222, 17.288, 24.228, 33.488, 46.308, 64.221, 90.122, 128.47", \
          "1.1345, 6.2903, 10.5, 16.278, 24.154, 34.553, 48.688, 67.966, 95.159, 134.62", \
          "-3.3573, 2.5459, 7.3451, 13.921, 22.872, 34.646, 50.486, 71.679, 100.84, 142.12", \
          "-6.936, -0.54079, 4.6348, 11.712, 21.339, 33.999, 50.99, 73.562, 104.23, 147.01", \
          "-11.396, -4.4538, 1.1283, 8.7346, 19.066, 32.656, 50.891, 75.02, 107.49, 152.13" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "14.096, 20.834, 27.065, 36.635, 51.451, 73.81, 108.39, 161.16, 242.25, 366.86", \
          "15.344, 22.086, 28.318, 37.89, 52.708, 75.067, 109.65, 162.42, 243.5, 368.12", \
          "17.335, 24.09, 30.329, 39.906, 54.728, 77.091, 111.68, 164.44, 245.53, 370.15", \
          "21.244, 28.049, 34.312, 43.909, 58.749, 81.125, 115.72, 168.49, 249.59, 374.2", \
          "28.785, 35.772, 42.124, 51.802, 66.707, 89.133, 123.76, 176.57, 257.68, 382.31", \
          "34.759, 41.963, 48.426, 58.204, 73.193, 95.683, 130.36, 183.2, 264.33, 388.98", \
          "42.931, 50.524, 57.193, 67.16, 82.311, 104.93, 139.7, 192.6, 273.79, 398.46", \
          "53.833, 62.092, 69.125, 79.436, 94.887, 117.74, 152.7, 205.73, 287, 411.74", \
          "68.423, 77.776, 85.438, 96.365, 112.37, 135.67, 170.98, 224.27, 305.72, 430.59", \
          "79, 89.254, 97.457, 108.93, 125.44, 149.17, 184.81, 238.34, 319.98, 444.97", \
          "91.365, 102.75, 111.66, 123.87, 141.07, 165.39, 201.51, 255.41, 337.3, 462.47" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.8415, 12.195, 16.221, 22.404, 31.977, 46.424, 68.768, 102.86, 155.26, 235.77", \
          "8.7673, 13.121, 17.147, 23.33, 32.904, 47.351, 69.695, 103.79, 156.18, 236.7", \
          "10.259, 14.614, 18.64, 24.824, 34.398, 48.845, 71.19, 105.28, 157.68, 238.19", \
          "13.236, 17.595, 21.624, 27.81, 37.385, 51.833, 74.178, 108.27, 160.67, 241.18", \
          "19.164, 23.543, 27.58, 33.772, 43.352, 57.804, 80.152, 114.25, 166.64, 247.16", \
          "24.029, 28.433, 32.481, 38.682, 48.269, 62.726, 85.077, 119.18, 171.57, 252.09", \
          "30.918, 35.373, 39.443, 45.662, 55.263, 69.73, 92.089, 126.19, 178.59, 259.11", \
          "40.512, 45.069, 49.183, 55.437, 65.066, 79.553, 101.93, 136.04, 188.45, 268.97", \
          "54.016, 58.778, 62.98, 69.306, 78.991, 93.517, 115.92, 150.05, 202.47, 283.01", \
          "64.231, 69.198, 73.488, 79.887, 89.627, 104.19, 126.62, 160.78, 213.21, 293.75", \
          "76.567, 81.841, 86.262, 92.769, 102.59, 117.22, 139.69, 173.87, 226.32, 306.88" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.14992, 0.14979, 0.14968, 0.14955, 0.14937, 0.14912, 0.14875, 0.14822, 0.1474, 0.14617", \
          "0.15237, 0.15189, 0.15159, 0.15124, 0.15087, 0.15045, 0.14996, 0.14932, 0.14844, 0.14715", \
          "0.15835, 0.15702, 0.15616, 0.15524, 0.15429, 0.15337, 0.15246, 0.1515, 0.15039, 0.14893", \
          "0.17493, 0.1716, 0.16934, 0.1668, 0.16415, 0.16164, 0.15931, 0.15722, 0.15523, 0.15315", \
          "0.21688, 0.21009, 0.2051, 0.19908, 0.19234, 0.18555, 0.17907, 0.17333, 0.16838, 0.16403", \
          "0.25537, 0.24647, 0.23966, 0.23113, 0.22113, 0.21059, 0.20009, 0.19055, 0.18229, 0.17527", \
          "0.31285, 0.30178, 0.29297, 0.28152, 0.26747, 0.25186, 0.23552, 0.21999, 0.20617, 0.19445", \
          "0.39607, 0.38296, 0.37218, 0.35766, 0.33904, 0.31727, 0.29316, 0.26898, 0.24648, 0.22691", \
          "0.51686, 0.50193, 0.48929, 0.47177, 0.44837, 0.41961, 0.3859, 0.35001, 0.31466, 0.28254", \
          "0.61024, 0.59438, 0.58077, 0.56161, 0.53548, 0.50251, 0.4626, 0.41855, 0.37357, 0.33138", \
          "0.72491, 0.70822, 0.69373, 0.67305, 0.64433, 0.60719, 0.56084, 0.50786, 0.45171, 0.39715" \
          );
        }
        fall_power (power_template_11x10) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "-0.015017, -0.014947, -0.014858, -0.0147, -0.01443, -0.014, -0.013311, -0.012243, -0.010589, -0.0080363", \
          "-0.013133, -0.01339, -0.013498, -0.013539, -0.013456, -0.013182, -0.012619, -0.011645, -0.010058, -0.0075525", \
          "-0.0081381, -0.0092154, -0.0098499, -0.010453, -0.010921, -0.011129, -0.010967, -0.010301, -0.0089405, -0.0065955", \
          "0.006292, 0.003295, 0.0013108, -0.0008426, -0.0029468, -0.0046923, -0.0058876, -0.0063147, -0.0057886, -0.0040501", \
          "0.043589, 0.037266, 0.032656, 0.027167, 0.021134, 0.01528, 0.010087, 0.0061623, 0.0038395, 0.0034031", \
          "0.078093, 0.069747, 0.063386, 0.055479, 0.046317, 0.036854, 0.027809, 0.020228, 0.014721, 0.011725", \
          "0.12979, 0.11935, 0.11108, 0.10037, 0.087305, 0.07298, 0.058317, 0.044986, 0.034138, 0.026618", \
          "0.20479, 0.1924, 0.18222, 0.16856, 0.15111, 0.13086, 0.10874, 0.087094, 0.067905, 0.052845", \
          "0.31379, 0.29964, 0.28768, 0.27113, 0.24909, 0.22214, 0.19079, 0.15788, 0.12635, 0.099234", \
          "0.3981, 0.38306, 0.37017, 0.35204, 0.32738, 0.29638, 0.25907, 0.21833, 0.17755, 0.14075", \
          "0.50166, 0.48582, 0.47209, 0.45251, 0.42536, 0.39034, 0.34685, 0.29752, 0.24601, 0.19733" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "8.0922, 11.148, 13.956, 18.251, 24.882, 34.873, 50.31, 73.853, 110.02, 165.6", \
          "9.4799, 12.682, 15.573, 19.95, 26.656, 36.707, 52.191, 75.769, 111.96, 167.56", \
          "11.266, 14.759, 17.831, 22.396, 29.281, 39.485, 55.094, 78.766, 115.03, 170.67", \
          "13.988, 18.055, 21.518, 26.525, 33.869, 44.499, 60.481, 84.451, 120.94, 176.75", \
          "15.832, 20.308, 24.071, 29.44, 37.191, 48.23, 64.596, 88.892, 125.64, 181.65", \
          "18.129, 23.09, 27.221, 33.055, 41.36, 52.992, 69.953, 94.787, 131.99, 188.34", \
          "21.068, 26.585, 31.146, 37.538, 46.545, 58.982, 76.812, 102.49, 140.43, 197.4", \
          "24.969, 31.129, 36.179, 43.215, 53.061, 66.523, 85.546, 112.47, 151.61, 209.62", \
          "30.202, 37.109, 42.704, 50.449, 61.232, 75.89, 96.41, 125.04, 165.95, 225.62", \
          "37.449, 45.27, 51.497, 60.032, 71.839, 87.831, 110.12, 140.93, 184.31, 246.5", \
          "42.925, 51.389, 58.039, 67.081, 79.522, 96.332, 119.73, 152, 197.16, 261.29", \
          "49.575, 58.786, 65.914, 75.507, 88.614, 106.26, 130.82, 164.64, 211.79, 278.23" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "5.7654, 7.8197, 9.6994, 12.569, 16.992, 23.646, 33.922, 49.588, 73.652, 110.62", \
          "6.7515, 8.9729, 10.951, 13.918, 18.431, 25.16, 35.495, 51.204, 75.299, 112.29", \
          "7.7606, 10.319, 12.512, 15.706, 20.439, 27.361, 37.854, 53.685, 77.868, 114.92", \
          "8.6969, 11.91, 14.563, 18.289, 23.586, 31.042, 42.011, 58.228, 82.708, 119.98", \
          "8.9499, 12.622, 15.622, 19.777, 25.569, 33.533, 44.99, 61.629, 86.45, 123.98", \
          "8.9286, 13.134, 16.553, 21.251, 27.707, 36.401, 48.608, 65.936, 91.344, 129.34", \
          "8.5237, 13.327, 17.226, 22.566, 29.851, 39.522, 52.809, 71.207, 97.583, 136.38", \
          "7.5959, 13.071, 17.503, 23.568, 31.828, 42.721, 57.471, 77.438, 105.35, 145.5", \
          "5.9895, 12.223, 17.235, 24.081, 33.407, 45.704, 62.257, 84.332, 114.48, 156.78", \
          "3.4486, 10.588, 16.254, 23.948, 34.416, 48.247, 66.89, 91.615, 124.85, 170.36", \
          "1.4113, 9.1746, 15.271, 23.499, 34.661, 49.419, 69.363, 95.832, 131.24, 179.2", \
          "-1.1331, 7.3503, 13.926, 22.729, 34.609, 50.307, 71.58, 99.892, 137.72, 188.55" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "11.103, 17.825, 24.04, 33.585, 48.362, 70.662, 105.15, 157.78, 238.65, 362.93", \
          "12.382, 19.118, 25.338, 34.888, 49.669, 71.971, 106.46, 159.09, 239.96, 364.24", \
          "14.387, 21.164, 27.403, 36.968, 51.761, 74.072, 108.57, 161.2, 242.08, 366.36", \
          "18.216, 25.131, 31.436, 41.056, 55.894, 78.238, 112.76, 165.41, 246.3, 370.59", \
          "21.25, 28.315, 34.694, 44.381, 59.274, 81.66, 116.21, 168.88, 249.78, 374.09", \
          "25.358, 32.662, 39.168, 48.973, 63.967, 86.431, 121.04, 173.76, 254.69, 379.01", \
          "30.905, 38.566, 45.277, 55.282, 70.454, 93.062, 127.78, 180.58, 261.57, 385.93", \
          "38.462, 46.624, 53.65, 63.98, 79.459, 102.32, 137.25, 190.2, 271.3, 395.74", \
          "48.645, 57.447, 64.915, 75.735, 91.706, 115.01, 150.3, 203.53, 284.84, 409.43", \
          "62.653, 72.212, 80.26, 91.774, 108.5, 132.52, 168.45, 222.19, 303.89, 428.76", \
          "73.152, 83.185, 91.625, 103.64, 120.94, 145.55, 182.03, 236.24, 318.3, 443.43", \
          "85.818, 96.331, 105.19, 117.77, 135.77, 161.11, 198.31, 253.14, 335.71, 461.23" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.7398, 12.142, 16.212, 22.463, 32.141, 46.746, 69.334, 103.8, 156.77, 238.16", \
          "8.8815, 13.288, 17.36, 23.613, 33.292, 47.898, 70.487, 104.95, 157.92, 239.32", \
          "10.699, 15.123, 19.202, 25.46, 35.144, 49.753, 72.345, 106.81, 159.78, 241.18", \
          "14.253, 18.739, 22.845, 29.127, 38.828, 53.45, 76.05, 110.53, 163.5, 244.9", \
          "17.124, 21.689, 25.831, 32.141, 41.866, 56.504, 79.116, 113.6, 166.58, 247.98", \
          "21.063, 25.773, 29.982, 36.349, 46.117, 60.788, 83.424, 117.92, 170.91, 252.32", \
          "26.42, 31.395, 35.727, 42.201, 52.055, 66.789, 89.472, 124, 177.01, 258.44", \
          "33.705, 39.146, 43.706, 50.379, 60.398, 75.256, 98.029, 132.62, 185.68, 267.13", \
          "43.367, 49.582, 54.54, 61.576, 71.899, 86.99, 109.94, 144.66, 197.8, 279.31", \
          "56.232, 63.68, 69.317, 76.993, 87.874, 103.4, 126.69, 161.65, 214.96, 296.58", \
          "65.535, 73.972, 80.183, 88.423, 99.811, 115.75, 139.36, 174.55, 228.02, 309.77", \
          "76.405, 86.052, 93.003, 101.99, 114.08, 130.6, 154.66, 190.19, 243.9, 325.81" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.12904, 0.12906, 0.12911, 0.12919, 0.12936, 0.12962, 0.13006, 0.13073, 0.13179, 0.13342", \
          "0.12651, 0.12621, 0.12607, 0.12596, 0.12594, 0.12606, 0.12637, 0.12696, 0.12795, 0.12953", \
          "0.12939, 0.12829, 0.12764, 0.12699, 0.12643, 0.12608, 0.126, 0.12629, 0.12706, 0.12849", \
          "0.14312, 0.14016, 0.13819, 0.13604, 0.1339, 0.13205, 0.13065, 0.12988, 0.12984, 0.13069", \
          "0.15793, 0.15352, 0.15044, 0.14691, 0.14322, 0.13981, 0.13694, 0.13493, 0.1339, 0.13401", \
          "0.18135, 0.17517, 0.17065, 0.16526, 0.15931, 0.15347, 0.1482, 0.14403, 0.14122, 0.13996", \
          "0.21708, 0.20893, 0.20271, 0.19497, 0.18598, 0.17664, 0.16763, 0.15991, 0.15402, 0.15026", \
          "0.27066, 0.26049, 0.25242, 0.24195, 0.22917, 0.21512, 0.20065, 0.18735, 0.17627, 0.16813", \
          "0.34843, 0.33635, 0.32643, 0.31311, 0.29607, 0.27626, 0.25455, 0.23318, 0.21401, 0.19855", \
          "0.46141, 0.44764, 0.43599, 0.41986, 0.39836, 0.37205, 0.34138, 0.30909, 0.27793, 0.25076", \
          "0.5488, 0.53416, 0.5216, 0.50394, 0.4799, 0.44966, 0.41321, 0.3733, 0.33317, 0.2966", \
          "0.65613, 0.64071, 0.62733, 0.60826, 0.58181, 0.54767, 0.50522, 0.45698, 0.40643, 0.35833" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "-0.015367, -0.015279, -0.015174, -0.014991, -0.014685, -0.014198, -0.013423, -0.012223, -0.010367, -0.0075043", \
          "-0.013749, -0.013982, -0.014071, -0.014084, -0.013961, -0.013628, -0.012977, -0.011869, -0.010079, -0.007263", \
          "-0.0092137, -0.010254, -0.010861, -0.011427, -0.011845, -0.011987, -0.01173, -0.010926, -0.0093585, -0.0067", \
          "0.0042231, 0.0012943, -0.00063976, -0.0027308, -0.0047586, -0.0064123, -0.0074904, -0.0077614, -0.0070149, -0.0049529", \
          "0.017923, 0.013516, 0.010454, 0.0069759, 0.0033738, 0.00013514, -0.0024301, -0.0039615, -0.0042152, -0.0029016", \
          "0.039395, 0.033195, 0.028678, 0.023306, 0.017414, 0.011719, 0.006709, 0.0029977, 0.00094202, 0.00086479", \
          "0.072085, 0.063895, 0.057656, 0.049906, 0.040935, 0.031691, 0.022892, 0.015584, 0.010396, 0.0078018", \
          "0.12115, 0.11091, 0.10279, 0.092279, 0.079473, 0.065447, 0.051121, 0.038158, 0.027717, 0.020673", \
          "0.19243, 0.18026, 0.17027, 0.15686, 0.13974, 0.11989, 0.098219, 0.077079, 0.058433, 0.043973", \
          "0.29608, 0.28219, 0.27044, 0.25419, 0.23256, 0.2061, 0.17537, 0.14315, 0.11237, 0.086045", \
          "0.37629, 0.36151, 0.34885, 0.33105, 0.30684, 0.2764, 0.2398, 0.19988, 0.16, 0.12415", \
          "0.47482, 0.45926, 0.44577, 0.42654, 0.39988, 0.3655, 0.32282, 0.27445, 0.22401, 0.17648" \
          );
        }
      }
    }
  }

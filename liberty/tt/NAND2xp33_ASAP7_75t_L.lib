  cell (NAND2xp33_ASAP7_75t_L) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 179.57;
    leakage_power () {
      when : "!A & !B";
      value : 75.973;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 189.29;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 195.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 257.94;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32113;
      rise_capacitance : 0.32316;
      fall_capacitance : 0.31910;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.032358, -0.032347, -0.032334, -0.032335, -0.032343, -0.032347, -0.032346");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.034791, 0.033567, 0.033208, 0.033014, 0.032938, 0.032941, 0.033");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32446;
      rise_capacitance : 0.31936;
      fall_capacitance : 0.32955;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.052816, -0.052701, -0.052568, -0.052376, -0.052064, -0.051609, -0.051027");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.062673, 0.062622, 0.062597, 0.062598, 0.062599, 0.062598, 0.062569");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      max_capacitance : 11.33;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "7.3085, 8.223, 9.6138, 11.723, 14.912, 19.797, 27.082, 38.201, 55.175, 80.932, 120.12", \
          "9.2574, 10.245, 11.725, 13.934, 17.225, 22.206, 29.573, 40.76, 57.785, 83.579, 122.79", \
          "11.4, 12.519, 14.168, 16.578, 20.09, 25.295, 32.867, 44.229, 61.394, 87.294, 126.58", \
          "14.554, 15.907, 17.873, 20.694, 24.7, 30.459, 38.584, 50.464, 68.074, 94.327, 133.88", \
          "16.648, 18.151, 20.331, 23.444, 27.829, 34.051, 42.679, 55.071, 73.155, 99.808, 139.68", \
          "19.239, 20.904, 23.321, 26.771, 31.613, 38.427, 47.749, 60.899, 79.733, 107.06, 147.48", \
          "22.541, 24.377, 27.045, 30.857, 36.212, 43.731, 53.936, 68.13, 88.078, 116.47, 157.84", \
          "26.922, 28.937, 31.867, 36.06, 41.962, 50.264, 61.518, 77.049, 98.554, 128.57, 171.47", \
          "32.801, 35.007, 38.209, 42.788, 49.246, 58.358, 70.748, 87.839, 111.32, 143.59, 188.79", \
          "40.95, 43.373, 46.872, 51.86, 58.883, 68.813, 82.38, 101.18, 127, 162.18, 210.66" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "5.0982, 5.7526, 6.7483, 8.2584, 10.542, 14.039, 19.253, 27.21, 39.355, 57.783, 85.819", \
          "5.8696, 6.5658, 7.6118, 9.178, 11.519, 15.069, 20.33, 28.324, 40.498, 58.948, 86.998", \
          "6.668, 7.446, 8.5933, 10.275, 12.738, 16.408, 21.772, 29.853, 42.094, 60.593, 88.678", \
          "7.5823, 8.5388, 9.9163, 11.876, 14.648, 18.637, 24.295, 32.632, 45.081, 63.737, 91.937", \
          "7.9449, 9.0401, 10.603, 12.798, 15.845, 20.135, 26.088, 34.696, 47.374, 66.21, 94.545", \
          "8.1218, 9.3901, 11.19, 13.693, 17.118, 21.844, 28.246, 37.289, 50.352, 69.503, 98.081", \
          "7.9997, 9.4738, 11.56, 14.446, 18.359, 23.674, 30.722, 40.428, 54.114, 73.8, 102.8", \
          "7.4401, 9.1543, 11.576, 14.917, 19.426, 25.496, 33.419, 44.089, 58.741, 79.307, 109.05", \
          "6.2902, 8.2802, 11.084, 14.942, 20.136, 27.099, 36.114, 48.066, 64.106, 86.03, 116.99", \
          "4.3261, 6.6446, 9.8946, 14.346, 20.315, 28.299, 38.605, 52.169, 70.088, 94.005, 126.89" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "10.453, 12.426, 15.439, 20.024, 26.978, 37.651, 53.594, 77.952, 115.15, 171.61, 257.53", \
          "11.742, 13.728, 16.752, 21.349, 28.312, 38.994, 54.943, 79.305, 116.51, 172.97, 258.89", \
          "13.49, 15.509, 18.57, 23.201, 30.196, 40.903, 56.872, 81.248, 118.46, 174.93, 260.85", \
          "16.636, 18.763, 21.941, 26.691, 33.795, 44.597, 60.639, 85.071, 122.33, 178.83, 264.77", \
          "18.969, 21.208, 24.514, 29.398, 36.63, 47.546, 63.68, 88.183, 125.49, 182.03, 267.99", \
          "21.937, 24.348, 27.859, 32.966, 40.42, 51.539, 67.841, 92.479, 129.89, 186.5, 272.51", \
          "25.655, 28.312, 32.13, 37.587, 45.407, 56.877, 73.482, 98.367, 135.96, 192.71, 278.83", \
          "30.309, 33.296, 37.545, 43.522, 51.916, 63.969, 81.1, 106.43, 144.39, 201.4, 287.7", \
          "36.055, 39.442, 44.237, 50.918, 60.141, 73.092, 91.085, 117.19, 155.78, 213.28, 299.95", \
          "43.334, 47.168, 52.611, 60.176, 70.52, 84.78, 104.12, 131.51, 171.22, 229.62, 316.96" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "6.3232, 7.6996, 9.801, 12.999, 17.851, 25.298, 36.423, 53.418, 79.376, 118.77, 178.72", \
          "7.0971, 8.4744, 10.577, 13.776, 18.628, 26.076, 37.2, 54.196, 80.154, 119.55, 179.5", \
          "8.2103, 9.5904, 11.695, 14.897, 19.751, 27.2, 38.326, 55.323, 81.281, 120.68, 180.63", \
          "10.406, 11.798, 13.914, 17.125, 21.987, 29.442, 40.573, 57.573, 83.533, 122.93, 182.88", \
          "12.199, 13.605, 15.736, 18.96, 23.832, 31.296, 42.432, 59.436, 85.399, 124.8, 184.75", \
          "14.678, 16.115, 18.274, 21.524, 26.417, 33.897, 45.046, 62.058, 88.027, 127.43, 187.39", \
          "18.082, 19.578, 21.795, 25.096, 30.031, 37.544, 48.716, 65.745, 91.726, 131.14, 191.1", \
          "22.741, 24.358, 26.691, 30.095, 35.114, 42.692, 53.912, 70.975, 96.98, 136.41, 196.38", \
          "28.909, 30.765, 33.329, 36.937, 42.124, 49.832, 61.146, 78.278, 104.33, 143.79, 203.79", \
          "36.939, 39.277, 42.307, 46.326, 51.85, 59.821, 71.325, 88.593, 114.74, 154.27, 214.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "0.18981, 0.18988, 0.18999, 0.19015, 0.1904, 0.19079, 0.19138, 0.19228, 0.19366, 0.19577, 0.19898", \
          "0.19017, 0.19019, 0.19024, 0.19032, 0.19049, 0.19079, 0.19129, 0.19212, 0.19344, 0.1955, 0.19867", \
          "0.19181, 0.1917, 0.19158, 0.19146, 0.19139, 0.19143, 0.19168, 0.19227, 0.1934, 0.19531, 0.19837", \
          "0.19795, 0.19751, 0.19692, 0.1962, 0.1954, 0.19462, 0.19403, 0.19384, 0.19427, 0.19562, 0.19825", \
          "0.20506, 0.2043, 0.20329, 0.20199, 0.20047, 0.19884, 0.19735, 0.19626, 0.19587, 0.19653, 0.19863", \
          "0.2171, 0.21593, 0.21431, 0.21221, 0.20962, 0.20668, 0.20374, 0.20114, 0.19932, 0.19875, 0.19984", \
          "0.23668, 0.23499, 0.23262, 0.22944, 0.22541, 0.2206, 0.21548, 0.21048, 0.20628, 0.20354, 0.20283", \
          "0.26769, 0.2654, 0.26213, 0.25765, 0.2518, 0.24451, 0.23631, 0.22773, 0.21971, 0.21333, 0.20942", \
          "0.31459, 0.31167, 0.30746, 0.30156, 0.29362, 0.28334, 0.27122, 0.25772, 0.24411, 0.232, 0.22276", \
          "0.38478, 0.38125, 0.37609, 0.36873, 0.35858, 0.34498, 0.32819, 0.30843, 0.28711, 0.26646, 0.24868" \
          );
        }
        fall_power (power_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "-0.017821, -0.017753, -0.017649, -0.017489, -0.017243, -0.01686, -0.016284, -0.015398, -0.014039, -0.011973, -0.0088254", \
          "-0.01773, -0.017703, -0.017652, -0.017556, -0.017383, -0.017078, -0.016575, -0.015753, -0.014448, -0.012423, -0.0093053", \
          "-0.016639, -0.016719, -0.016811, -0.016893, -0.016926, -0.016844, -0.016557, -0.015933, -0.014794, -0.012899, -0.0098786", \
          "-0.011992, -0.012366, -0.012857, -0.013454, -0.01411, -0.014733, -0.01516, -0.015217, -0.014673, -0.013259, -0.010607", \
          "-0.0064132, -0.0070523, -0.0079118, -0.0090009, -0.010275, -0.011629, -0.012832, -0.013662, -0.013823, -0.012997, -0.010806", \
          "0.0031884, 0.0021901, 0.00081931, -0.00097008, -0.0031543, -0.0056304, -0.0080796, -0.010205, -0.011594, -0.011832, -0.010499", \
          "0.018964, 0.017518, 0.015496, 0.012788, 0.009362, 0.0052831, 0.00096098, -0.0032199, -0.0066591, -0.0087522, -0.0089726", \
          "0.044107, 0.042146, 0.039358, 0.035534, 0.030539, 0.024329, 0.017368, 0.010106, 0.0033979, -0.0018241, -0.0047906", \
          "0.082297, 0.0798, 0.076197, 0.071151, 0.064364, 0.055594, 0.04526, 0.033781, 0.022271, 0.012131, 0.0045858", \
          "0.13959, 0.13658, 0.13216, 0.12587, 0.11718, 0.10555, 0.091216, 0.074359, 0.056226, 0.038759, 0.023886" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "6.4655, 7.3943, 8.8025, 10.932, 14.146, 19.062, 26.388, 37.565, 54.624, 80.507, 119.88", \
          "8.2193, 9.2507, 10.78, 13.041, 16.385, 21.421, 28.846, 40.103, 57.222, 83.148, 122.56", \
          "10.062, 11.262, 13.002, 15.51, 19.119, 24.418, 32.077, 43.532, 60.806, 86.849, 126.34", \
          "12.691, 14.175, 16.295, 19.281, 23.454, 29.373, 37.644, 49.663, 67.418, 93.84, 133.62", \
          "14.419, 16.086, 18.457, 21.778, 26.372, 32.795, 41.607, 54.174, 72.431, 99.276, 139.38", \
          "16.558, 18.432, 21.089, 24.794, 29.892, 36.952, 46.499, 59.862, 78.905, 106.45, 147.14", \
          "19.298, 21.405, 24.38, 28.514, 34.181, 41.992, 52.462, 66.905, 87.099, 115.75, 157.41", \
          "22.957, 25.335, 28.671, 33.279, 39.572, 48.225, 59.782, 75.593, 97.372, 127.68, 170.91", \
          "27.891, 30.597, 34.351, 39.486, 46.451, 55.998, 68.739, 86.13, 109.9, 142.47, 188.03", \
          "34.757, 37.879, 42.15, 47.906, 55.618, 66.114, 80.104, 99.225, 125.32, 160.8, 209.65" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "4.9611, 5.6324, 6.6482, 8.1815, 10.491, 14.02, 19.273, 27.285, 39.508, 58.053, 86.263", \
          "6.2648, 7.035, 8.1683, 9.8302, 12.269, 15.917, 21.271, 29.363, 41.647, 60.236, 88.476", \
          "7.4335, 8.3697, 9.712, 11.619, 14.322, 18.234, 23.824, 32.117, 44.561, 63.268, 91.594", \
          "8.6428, 9.8659, 11.591, 13.982, 17.256, 21.798, 28.009, 36.879, 49.814, 68.911, 97.53", \
          "9.1486, 10.559, 12.541, 15.273, 18.978, 24.035, 30.803, 40.232, 53.684, 73.215, 102.18", \
          "9.5287, 11.15, 13.426, 16.554, 20.778, 26.491, 34.014, 44.264, 58.524, 78.777, 108.34", \
          "9.7504, 11.61, 14.212, 17.782, 22.594, 29.085, 37.563, 48.929, 64.378, 85.775, 116.34", \
          "9.7842, 11.919, 14.889, 18.948, 24.409, 31.774, 41.382, 54.168, 71.26, 94.37, 126.56", \
          "9.5963, 12.058, 15.453, 20.051, 26.206, 34.501, 45.343, 59.776, 78.936, 104.4, 139.01", \
          "9.1381, 12.014, 15.927, 21.154, 28.076, 37.357, 49.502, 65.743, 87.338, 115.83, 153.85" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "8.3795, 10.353, 13.366, 17.95, 24.902, 35.573, 51.512, 75.862, 113.05, 169.5, 255.39", \
          "9.65, 11.641, 14.669, 19.267, 26.231, 36.911, 52.856, 77.212, 114.4, 170.86, 256.75", \
          "11.351, 13.389, 16.464, 21.105, 28.104, 38.812, 54.779, 79.149, 116.35, 172.81, 258.71", \
          "14.368, 16.547, 19.771, 24.554, 31.678, 42.489, 58.533, 82.962, 120.21, 176.69, 262.61", \
          "16.584, 18.903, 22.281, 27.221, 34.489, 45.423, 61.564, 86.065, 123.36, 179.89, 265.83", \
          "19.394, 21.918, 25.535, 30.728, 38.241, 49.394, 65.711, 90.35, 127.75, 184.34, 270.33", \
          "22.926, 25.728, 29.689, 35.269, 43.178, 54.704, 71.334, 96.225, 133.81, 190.55, 276.64", \
          "27.405, 30.558, 34.978, 41.113, 49.629, 61.763, 78.934, 104.28, 142.22, 199.22, 285.5", \
          "33.059, 36.609, 41.585, 48.441, 57.81, 70.864, 88.91, 115.03, 153.61, 211.09, 297.72", \
          "40.427, 44.398, 49.999, 57.727, 68.215, 82.58, 101.97, 129.38, 169.06, 227.43, 314.72" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "6.4526, 7.8341, 9.9424, 13.15, 18.016, 25.484, 36.638, 53.679, 79.705, 119.21, 179.32", \
          "7.5883, 8.9824, 11.103, 14.323, 19.198, 26.673, 37.833, 54.878, 80.907, 120.41, 180.52", \
          "9.1221, 10.551, 12.708, 15.961, 20.865, 28.364, 39.542, 56.6, 82.639, 122.15, 182.26", \
          "11.889, 13.42, 15.688, 19.051, 24.055, 31.639, 42.882, 59.99, 86.063, 125.6, 185.73", \
          "13.964, 15.594, 17.975, 21.456, 26.573, 34.257, 45.58, 62.75, 88.869, 128.44, 188.59", \
          "16.655, 18.426, 20.978, 24.648, 29.953, 37.811, 49.279, 66.564, 92.77, 132.4, 192.6", \
          "20.136, 22.095, 24.885, 28.834, 34.437, 42.585, 54.306, 71.8, 98.167, 137.92, 198.2", \
          "24.699, 26.888, 29.989, 34.326, 40.372, 48.982, 61.13, 78.993, 105.66, 145.63, 206.07", \
          "30.663, 33.106, 36.572, 41.398, 48.045, 57.333, 70.153, 88.635, 115.82, 156.2, 216.95", \
          "38.69, 41.396, 45.26, 50.659, 58.067, 68.287, 82.109, 101.58, 129.66, 170.77, 232.08" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "0.15734, 0.15749, 0.15772, 0.15806, 0.15858, 0.15938, 0.16058, 0.16242, 0.16523, 0.1695, 0.17599", \
          "0.15686, 0.15698, 0.15718, 0.15749, 0.15796, 0.15871, 0.15985, 0.16163, 0.16439, 0.16861, 0.17507", \
          "0.15702, 0.15709, 0.15721, 0.15741, 0.15775, 0.15833, 0.15929, 0.16089, 0.16348, 0.16755, 0.1739", \
          "0.15989, 0.15978, 0.15964, 0.1595, 0.15939, 0.15942, 0.15977, 0.16072, 0.16269, 0.16622, 0.17211", \
          "0.16433, 0.16404, 0.16363, 0.16311, 0.16252, 0.16194, 0.16158, 0.16178, 0.16299, 0.16585, 0.17118", \
          "0.17303, 0.17244, 0.17161, 0.17051, 0.16913, 0.16754, 0.166, 0.16489, 0.16477, 0.16639, 0.17067", \
          "0.18887, 0.18787, 0.18643, 0.18446, 0.1819, 0.17875, 0.17533, 0.17205, 0.16965, 0.16909, 0.17145", \
          "0.21646, 0.21489, 0.21263, 0.20947, 0.20524, 0.19982, 0.19355, 0.18686, 0.1807, 0.17639, 0.17531", \
          "0.2615, 0.25925, 0.25597, 0.25132, 0.24496, 0.23654, 0.22635, 0.21472, 0.20284, 0.19249, 0.18561", \
          "0.33304, 0.33002, 0.32559, 0.31922, 0.31031, 0.2982, 0.28297, 0.26466, 0.24453, 0.22494, 0.20861" \
          );
        }
        fall_power (power_template_10x11) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.261, 0.397, 0.604, 0.918, 1.4, 2.12, 3.22, 4.9, 7.45, 11.33");
          values ( \
          "-0.020467, -0.020377, -0.020238, -0.020025, -0.019698, -0.019192, -0.01843, -0.01726, -0.015469, -0.012745, -0.0085972", \
          "-0.020526, -0.020479, -0.020396, -0.020251, -0.020001, -0.019576, -0.018891, -0.017789, -0.016054, -0.013373, -0.0092567", \
          "-0.019606, -0.019671, -0.019737, -0.019779, -0.019745, -0.019555, -0.019097, -0.018203, -0.016642, -0.014098, -0.010084", \
          "-0.015175, -0.015549, -0.016034, -0.016617, -0.017237, -0.017787, -0.01808, -0.017901, -0.016965, -0.014927, -0.011299", \
          "-0.0096879, -0.01034, -0.011213, -0.012313, -0.013582, -0.0149, -0.016009, -0.016642, -0.016446, -0.015025, -0.011883", \
          "-0.00012844, -0.0011579, -0.0025683, -0.0044032, -0.0066295, -0.0091261, -0.011543, -0.013537, -0.014632, -0.014328, -0.012086", \
          "0.0157, 0.014201, 0.012106, 0.0093062, 0.0057757, 0.0015954, -0.0027888, -0.0069422, -0.010191, -0.011836, -0.011226", \
          "0.041054, 0.039014, 0.036114, 0.032142, 0.026963, 0.020544, 0.013388, 0.005998, -0.00068409, -0.0056166, -0.0078913", \
          "0.079687, 0.077083, 0.073327, 0.068071, 0.06101, 0.051902, 0.041202, 0.029383, 0.017656, 0.0075572, 0.00047242", \
          "0.13776, 0.13461, 0.13, 0.12343, 0.11438, 0.10227, 0.087362, 0.069892, 0.051209, 0.033412, 0.018631" \
          );
        }
      }
    }
  }

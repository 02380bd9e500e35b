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
    cell_leakage_power : 241.8;
    leakage_power () {
      when : "!A & !B";
      value : 74.609;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 174.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 179.38;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 538.59;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.28221;
      rise_capacitance : 0.28184;
      fall_capacitance : 0.28259;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.022642, -0.022632, -0.022629, -0.022631, -0.022633, -0.02264, -0.022642, -0.022644, -0.022643, -0.022647");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.024432, 0.023843, 0.023499, 0.023323, 0.023246, 0.023243, 0.023298, 0.023354, 0.023402, 0.023485");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.28625;
      rise_capacitance : 0.28177;
      fall_capacitance : 0.29074;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.040985, -0.040895, -0.040762, -0.040545, -0.040181, -0.039677, -0.039031, -0.038608, -0.038296, -0.037846");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.046647, 0.046602, 0.046604, 0.046613, 0.046608, 0.046604, 0.046575, 0.046539, 0.046502, 0.046434");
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
          "13.003, 14.757, 17.439, 21.581, 27.947, 37.711, 52.916, 76.214, 112.06, 167.54, 252.98", \
          "15.052, 16.867, 19.623, 23.843, 30.286, 40.118, 55.379, 78.721, 114.6, 170.1, 255.56", \
          "18.435, 20.42, 23.383, 27.839, 34.527, 44.588, 60.05, 83.55, 119.55, 175.14, 260.65", \
          "23.528, 25.871, 29.303, 34.339, 41.681, 52.413, 68.506, 92.541, 128.96, 184.87, 270.61", \
          "26.831, 29.436, 33.23, 38.742, 46.665, 58.041, 74.789, 99.418, 136.33, 192.63, 278.65", \
          "30.722, 33.636, 37.87, 43.989, 52.694, 64.996, 82.752, 108.35, 146.12, 203.11, 289.67", \
          "35.33, 38.595, 43.338, 50.181, 59.865, 73.404, 92.607, 119.71, 158.89, 217.09, 304.6", \
          "40.881, 44.55, 49.873, 57.549, 68.399, 83.491, 104.64, 133.93, 175.33, 235.56, 324.76", \
          "47.504, 51.646, 57.635, 66.252, 78.419, 95.321, 118.89, 151.09, 195.7, 259.11, 351.14", \
          "55.475, 60.219, 67.026, 76.755, 90.435, 109.41, 135.83, 171.71, 220.7, 288.84, 385.41", \
          "60.774, 65.953, 73.342, 83.839, 98.526, 118.84, 147.1, 185.44, 237.53, 309.23, 409.46", \
          "66.541, 72.234, 80.309, 91.696, 107.52, 129.3, 159.54, 200.54, 256.08, 331.97, 436.71", \
          "70.902, 77.016, 85.65, 97.76, 114.49, 137.41, 169.15, 212.15, 270.36, 349.57, 458.07", \
          "75.513, 82.099, 91.367, 104.3, 122.04, 146.22, 179.57, 224.69, 285.74, 368.6, 481.36", \
          "82.34, 89.681, 99.971, 114.23, 133.63, 159.8, 195.63, 243.94, 309.25, 397.71, 517.29", \
          "89.509, 97.704, 109.17, 124.99, 146.34, 174.83, 213.48, 265.28, 335.15, 429.72, 557.02" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "9.7633, 11.008, 12.914, 15.858, 20.385, 27.327, 38.136, 54.697, 80.176, 119.61, 180.34", \
          "10.828, 12.099, 14.036, 17.014, 21.573, 28.545, 39.379, 55.96, 81.452, 120.9, 181.63", \
          "12.763, 14.106, 16.128, 19.199, 23.851, 30.906, 41.811, 58.445, 83.979, 123.45, 184.2", \
          "16.015, 17.548, 19.801, 23.131, 28.048, 35.35, 46.467, 63.27, 88.929, 128.49, 189.31", \
          "18.239, 19.954, 22.432, 26.024, 31.218, 38.785, 50.139, 67.133, 92.937, 132.61, 193.5", \
          "20.848, 22.829, 25.645, 29.642, 35.278, 43.286, 55.045, 72.375, 98.44, 138.3, 199.33", \
          "23.788, 26.136, 29.433, 34.024, 40.338, 49.05, 61.483, 79.393, 105.93, 146.14, 207.42", \
          "27.008, 29.835, 33.777, 39.199, 46.502, 56.294, 69.817, 88.713, 116.07, 156.93, 218.68", \
          "30.384, 33.795, 38.539, 45.027, 53.662, 64.993, 80.167, 100.64, 129.39, 171.38, 234", \
          "33.938, 38.032, 43.731, 51.522, 61.853, 75.258, 92.808, 115.72, 146.75, 190.7, 254.87", \
          "36.101, 40.637, 46.954, 55.599, 67.067, 81.922, 101.22, 126.04, 158.95, 204.6, 270.16", \
          "38.358, 43.368, 50.346, 59.901, 72.6, 89.059, 110.37, 137.47, 172.75, 220.63, 288.1", \
          "40.04, 45.407, 52.879, 63.114, 76.733, 94.411, 117.3, 146.26, 183.55, 233.39, 302.59", \
          "41.824, 47.573, 55.567, 66.515, 81.096, 100.06, 124.65, 155.68, 195.28, 247.47, 318.79", \
          "44.54, 50.869, 59.647, 71.649, 87.643, 108.51, 135.64, 169.9, 213.27, 269.44, 344.53", \
          "47.567, 54.54, 64.171, 77.296, 94.768, 117.61, 147.45, 185.25, 232.95, 293.96, 373.86" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "18.06, 21.733, 27.376, 36.117, 49.594, 70.302, 102.59, 152.1, 228.3, 346.25, 527.92", \
          "19.203, 22.884, 28.535, 37.284, 50.767, 71.48, 103.77, 153.28, 229.48, 347.44, 529.11", \
          "21.403, 25.114, 30.795, 39.572, 53.08, 73.812, 106.12, 155.64, 231.85, 349.81, 531.48", \
          "25.495, 29.311, 35.1, 43.983, 57.581, 78.387, 110.75, 160.31, 236.55, 354.53, 536.21", \
          "28.624, 32.559, 38.478, 47.486, 61.198, 82.098, 114.53, 164.15, 240.42, 358.43, 540.13", \
          "32.691, 36.829, 42.97, 52.206, 66.126, 87.201, 119.78, 169.49, 245.84, 363.89, 545.63", \
          "37.868, 42.331, 48.844, 58.471, 72.762, 94.159, 126.99, 176.91, 253.39, 371.55, 553.35", \
          "44.376, 49.335, 56.438, 66.713, 81.647, 103.62, 136.94, 187.23, 263.99, 382.33, 564.27", \
          "52.294, 57.942, 65.907, 77.181, 93.161, 116.13, 150.31, 201.28, 278.55, 397.27, 579.46", \
          "61.953, 68.496, 77.642, 90.369, 107.97, 132.56, 168.25, 220.45, 298.69, 418.11, 600.8", \
          "68.507, 75.651, 85.627, 99.429, 118.3, 144.23, 181.21, 234.53, 313.66, 433.76, 616.93", \
          "75.856, 83.641, 94.531, 109.57, 129.95, 157.57, 196.24, 251.08, 331.45, 452.51, 636.38", \
          "81.629, 89.884, 101.46, 117.46, 139.08, 168.11, 208.27, 264.48, 346.01, 467.98, 652.53", \
          "87.997, 96.731, 109.03, 126.05, 149.03, 179.69, 221.61, 279.5, 362.49, 485.63, 671.05", \
          "98.073, 107.48, 120.8, 139.36, 164.44, 197.73, 242.62, 303.46, 389.1, 514.43, 701.52", \
          "109.72, 119.77, 134.12, 154.26, 181.63, 217.91, 266.38, 330.95, 420.09, 548.41, 737.86" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "10.609, 13.064, 16.835, 22.674, 31.674, 45.498, 67.046, 100.08, 150.92, 229.61, 350.8", \
          "11.158, 13.621, 17.4, 23.25, 32.261, 46.096, 67.654, 100.7, 151.54, 230.23, 351.43", \
          "12.25, 14.728, 18.526, 24.399, 33.433, 47.29, 68.869, 101.93, 152.78, 231.49, 352.69", \
          "14.407, 16.921, 20.762, 26.683, 35.767, 49.673, 71.295, 104.39, 155.27, 234, 355.21", \
          "16.171, 18.72, 22.601, 28.566, 37.695, 51.644, 73.305, 106.43, 157.34, 236.08, 357.31", \
          "18.619, 21.223, 25.168, 31.201, 40.4, 54.413, 76.13, 109.3, 160.24, 239.01, 360.26", \
          "22.002, 24.695, 28.741, 34.882, 44.187, 58.299, 80.102, 113.34, 164.34, 243.14, 364.42", \
          "26.692, 29.53, 33.739, 40.053, 49.529, 63.796, 85.733, 119.08, 170.15, 249.02, 370.33", \
          "33.054, 36.123, 40.593, 47.184, 56.93, 71.443, 93.59, 127.1, 178.3, 257.26, 378.63", \
          "41.738, 45.172, 50.061, 57.099, 67.285, 82.196, 104.68, 138.46, 189.86, 268.96, 390.43", \
          "48.142, 51.872, 57.107, 64.521, 75.078, 90.327, 113.1, 147.1, 198.67, 277.89, 399.45", \
          "55.73, 59.831, 65.506, 73.407, 84.452, 100.15, 123.31, 157.61, 209.4, 288.79, 410.46", \
          "61.938, 66.354, 72.41, 80.736, 92.214, 108.31, 131.82, 166.39, 218.39, 297.92, 419.7", \
          "68.985, 73.766, 80.27, 89.105, 101.11, 117.7, 141.63, 176.55, 228.8, 308.52, 430.42", \
          "80.454, 85.835, 93.09, 102.8, 115.72, 133.18, 157.88, 193.41, 246.13, 326.19, 448.33", \
          "94.027, 100.11, 108.27, 119.06, 133.14, 151.73, 177.45, 213.81, 267.16, 347.68, 470.14" \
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
          "0.13773, 0.13778, 0.13787, 0.13801, 0.13822, 0.13854, 0.13905, 0.13984, 0.14106, 0.14295, 0.14585", \
          "0.13756, 0.13761, 0.13769, 0.13781, 0.13801, 0.13832, 0.13881, 0.13959, 0.1408, 0.14267, 0.14558", \
          "0.13743, 0.13745, 0.1375, 0.13758, 0.13772, 0.13798, 0.13843, 0.13915, 0.14032, 0.14217, 0.14505", \
          "0.13775, 0.1377, 0.13765, 0.13761, 0.13761, 0.1377, 0.13797, 0.13853, 0.13955, 0.14129, 0.14408", \
          "0.13841, 0.13831, 0.13817, 0.13802, 0.13787, 0.13778, 0.13786, 0.13823, 0.13909, 0.14068, 0.14337", \
          "0.13976, 0.13957, 0.13932, 0.139, 0.13864, 0.13828, 0.13805, 0.13811, 0.13867, 0.14001, 0.14249", \
          "0.14218, 0.14189, 0.14149, 0.14096, 0.1403, 0.13957, 0.13888, 0.13843, 0.1385, 0.13939, 0.14151", \
          "0.14625, 0.14585, 0.14527, 0.14448, 0.14345, 0.14221, 0.14087, 0.13968, 0.13896, 0.1391, 0.14056", \
          "0.15263, 0.15211, 0.15135, 0.15028, 0.14882, 0.14699, 0.14482, 0.1426, 0.14071, 0.13966, 0.14003", \
          "0.16239, 0.16175, 0.16081, 0.15945, 0.15756, 0.15505, 0.1519, 0.14837, 0.14487, 0.14202, 0.14063", \
          "0.17015, 0.16945, 0.16841, 0.16688, 0.16473, 0.16183, 0.15807, 0.15366, 0.14902, 0.14482, 0.142", \
          "0.17981, 0.17905, 0.17792, 0.17624, 0.17385, 0.17055, 0.16617, 0.16084, 0.15493, 0.14914, 0.14456", \
          "0.18803, 0.18723, 0.18604, 0.18427, 0.18171, 0.17815, 0.17333, 0.16733, 0.16046, 0.15341, 0.14737", \
          "0.19767, 0.19683, 0.19558, 0.19372, 0.191, 0.18718, 0.18193, 0.17526, 0.16737, 0.15896, 0.15126", \
          "0.21391, 0.21303, 0.21171, 0.20973, 0.20681, 0.20265, 0.19682, 0.18921, 0.17987, 0.16938, 0.15904", \
          "0.23389, 0.23298, 0.23159, 0.2295, 0.22641, 0.22193, 0.21557, 0.20704, 0.19624, 0.18356, 0.17027" \
          );
        }
        fall_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "-0.009732, -0.0096952, -0.0096387, -0.0095512, -0.009416, -0.0092082, -0.0088838, -0.0083858, -0.0076187, -0.0064304, -0.0045992", \
          "-0.0099848, -0.0099488, -0.0098934, -0.0098074, -0.0096746, -0.0094697, -0.009149, -0.0086553, -0.0078926, -0.0067086, -0.0048811", \
          "-0.010416, -0.010383, -0.010332, -0.010252, -0.010128, -0.0099338, -0.0096273, -0.0091498, -0.0084043, -0.0072369, -0.0054241", \
          "-0.011009, -0.010986, -0.01095, -0.010892, -0.010798, -0.010644, -0.010389, -0.0099714, -0.00929, -0.0081856, -0.0064291", \
          "-0.011262, -0.01125, -0.011232, -0.011199, -0.01114, -0.011035, -0.010841, -0.010496, -0.009894, -0.0088687, -0.0071841", \
          "-0.011301, -0.011311, -0.011322, -0.011332, -0.011336, -0.011314, -0.01123, -0.011016, -0.010558, -0.0096804, -0.0081316", \
          "-0.010832, -0.010874, -0.010934, -0.011017, -0.011122, -0.011241, -0.011343, -0.011356, -0.011156, -0.010545, -0.009248", \
          "-0.009326, -0.0094186, -0.009554, -0.0097488, -0.010017, -0.010361, -0.010767, -0.011161, -0.011402, -0.011264, -0.010426", \
          "-0.0059823, -0.0061466, -0.0063899, -0.0067459, -0.0072489, -0.0079268, -0.0087935, -0.0097784, -0.010732, -0.011385, -0.011341", \
          "0.00047123, 0.00021192, -0.00017474, -0.00074715, -0.0015706, -0.0027111, -0.0042335, -0.0060901, -0.0081357, -0.010057, -0.011349", \
          "0.006328, 0.0060039, 0.005519, 0.0047971, 0.0037499, 0.0022811, 0.00028323, -0.002224, -0.0051137, -0.0080557, -0.010468", \
          "0.014226, 0.013832, 0.013241, 0.012356, 0.011063, 0.0092296, 0.006694, 0.0034342, -0.00045968, -0.0046567, -0.008496", \
          "0.021331, 0.020886, 0.020216, 0.01921, 0.017732, 0.015622, 0.012673, 0.0088229, 0.0041218, -0.0011142, -0.0061737", \
          "0.029985, 0.029487, 0.028735, 0.027604, 0.025935, 0.023535, 0.020148, 0.015662, 0.010073, 0.0036651, -0.0028108", \
          "0.04517, 0.044597, 0.043731, 0.042421, 0.040478, 0.03766, 0.03363, 0.028194, 0.021244, 0.012981, 0.0041832", \
          "0.064539, 0.063893, 0.062914, 0.061429, 0.059214, 0.055975, 0.051289, 0.044863, 0.036451, 0.026124, 0.014629" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "12.367, 14.148, 16.87, 21.067, 27.514, 37.393, 52.769, 76.323, 112.56, 168.63, 254.98", \
          "14.06, 15.902, 18.692, 22.963, 29.479, 39.419, 54.845, 78.437, 114.7, 170.79, 257.16", \
          "16.98, 18.985, 21.967, 26.444, 33.163, 43.285, 58.862, 82.569, 118.91, 175.07, 261.48", \
          "21.525, 23.925, 27.391, 32.418, 39.705, 50.36, 66.402, 90.477, 127.1, 183.45, 270", \
          "24.456, 27.191, 31.083, 36.62, 44.464, 55.67, 72.216, 96.707, 133.65, 190.24, 276.96", \
          "27.798, 30.973, 35.445, 41.706, 50.378, 62.447, 79.822, 105.03, 142.55, 199.57, 286.6", \
          "31.555, 35.273, 40.484, 47.704, 57.533, 70.881, 89.559, 115.95, 154.46, 212.27, 299.87", \
          "35.83, 40.189, 46.29, 54.71, 66.061, 81.2, 101.83, 130.11, 170.31, 229.5, 318.15", \
          "40.738, 45.817, 52.926, 62.736, 75.928, 93.364, 116.68, 147.78, 190.66, 252.17, 342.69", \
          "46.683, 52.571, 60.808, 72.181, 87.494, 107.71, 134.52, 169.57, 216.51, 281.84, 375.58", \
          "50.819, 57.229, 66.181, 78.534, 95.179, 117.19, 146.35, 184.26, 234.34, 302.78, 399.3", \
          "55.608, 62.588, 72.305, 85.688, 103.72, 127.62, 159.33, 200.45, 254.25, 326.59, 426.76", \
          "59.493, 66.913, 77.212, 91.362, 110.42, 135.69, 169.3, 212.89, 269.69, 345.31, 448.67", \
          "63.902, 71.803, 82.729, 97.69, 117.8, 144.49, 180.07, 226.29, 286.39, 365.77, 472.93", \
          "71.12, 79.778, 91.672, 107.85, 129.51, 158.24, 196.67, 246.78, 311.96, 397.4, 510.99", \
          "79.77, 89.303, 102.29, 119.82, 143.12, 173.95, 215.26, 269.41, 340.07, 432.43, 553.79" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "9.4, 10.676, 12.628, 15.637, 20.259, 27.338, 38.354, 55.224, 81.172, 121.33, 183.16", \
          "10.859, 12.183, 14.189, 17.258, 21.939, 29.072, 40.133, 57.038, 83.012, 123.18, 185.03", \
          "13.371, 14.827, 16.99, 20.232, 25.086, 32.377, 43.572, 60.582, 86.634, 126.86, 188.75", \
          "17.249, 19.033, 21.602, 25.312, 30.655, 38.413, 50.019, 67.358, 93.659, 134.07, 196.08", \
          "19.705, 21.771, 24.704, 28.855, 34.684, 42.927, 54.98, 72.691, 99.28, 139.9, 202.06", \
          "22.434, 24.876, 28.311, 33.093, 39.652, 48.661, 61.453, 79.801, 106.9, 147.91, 210.35", \
          "25.378, 28.288, 32.367, 37.997, 45.587, 55.741, 69.7, 89.109, 117.1, 158.81, 221.76", \
          "28.534, 31.995, 36.856, 43.555, 52.517, 64.29, 80.012, 101.13, 130.63, 173.57, 237.46", \
          "31.892, 35.964, 41.707, 49.654, 60.291, 74.166, 92.343, 116.01, 147.93, 192.96, 258.51", \
          "35.631, 40.376, 47.095, 56.441, 69.021, 85.466, 106.86, 134.16, 169.77, 218.23, 286.66", \
          "38.075, 43.242, 50.568, 60.786, 74.59, 92.706, 116.3, 146.23, 184.71, 235.99, 306.92", \
          "40.791, 46.409, 54.375, 65.501, 80.58, 100.46, 126.45, 159.37, 201.28, 256.11, 330.32", \
          "42.929, 48.889, 57.334, 69.13, 85.14, 106.31, 134.09, 169.33, 214.01, 271.84, 348.94", \
          "45.305, 51.632, 60.586, 73.083, 90.057, 112.56, 142.21, 179.92, 227.67, 288.95, 369.5", \
          "49.113, 56.009, 65.735, 79.277, 97.656, 122.08, 154.43, 195.83, 248.33, 315.2, 401.61", \
          "53.591, 61.129, 71.716, 86.389, 106.25, 132.64, 167.76, 213.01, 270.68, 343.97, 437.5" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "15.388, 19.058, 24.695, 33.428, 46.89, 67.575, 99.827, 149.28, 225.39, 343.22, 524.68", \
          "16.534, 20.215, 25.863, 34.605, 48.075, 68.766, 101.02, 150.48, 226.59, 344.42, 525.88", \
          "18.721, 22.444, 28.132, 36.91, 50.409, 71.122, 103.4, 152.86, 228.98, 346.81, 528.28", \
          "22.733, 26.597, 32.425, 41.331, 54.939, 75.737, 108.07, 157.58, 233.74, 351.59, 533.07", \
          "25.76, 29.778, 35.767, 44.828, 58.568, 79.473, 111.89, 161.46, 237.65, 355.53, 537.03", \
          "29.653, 33.924, 40.186, 49.516, 63.498, 84.601, 117.17, 166.85, 243.13, 361.06, 542.6", \
          "34.564, 39.224, 45.925, 55.708, 70.113, 91.577, 124.44, 174.33, 250.76, 368.79, 550.4", \
          "40.708, 45.93, 53.3, 63.813, 78.936, 101.04, 134.43, 184.73, 261.45, 379.69, 561.44", \
          "48.205, 54.166, 62.467, 74.066, 90.326, 113.5, 147.82, 198.86, 276.13, 394.77, 576.79", \
          "57.48, 64.342, 73.855, 86.971, 104.94, 129.84, 165.75, 218.11, 296.4, 415.79, 598.34", \
          "63.894, 71.332, 81.661, 95.86, 115.13, 141.42, 178.69, 232.22, 311.45, 431.55, 614.61", \
          "71.216, 79.247, 90.448, 105.86, 126.65, 154.66, 193.68, 248.78, 329.32, 450.43, 634.23", \
          "77.065, 85.519, 97.36, 113.69, 135.69, 165.12, 205.66, 262.18, 343.93, 466, 650.51", \
          "83.613, 92.487, 104.98, 122.28, 145.59, 176.64, 218.96, 277.2, 360.45, 483.75, 669.17", \
          "94.157, 103.6, 117.01, 135.71, 161.02, 194.63, 239.91, 301.14, 387.12, 512.68, 699.85", \
          "106.58, 116.56, 130.86, 150.98, 178.4, 214.86, 263.64, 328.61, 418.14, 546.79, 736.41" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "10.649, 13.105, 16.878, 22.723, 31.734, 45.579, 67.166, 100.27, 151.21, 230.07, 351.53", \
          "11.559, 14.023, 17.804, 23.655, 32.671, 46.52, 68.11, 101.21, 152.16, 231.02, 352.48", \
          "13.308, 15.8, 19.608, 25.484, 34.52, 48.384, 69.986, 103.1, 154.05, 232.91, 354.37", \
          "16.56, 19.146, 23.048, 29.012, 38.122, 52.045, 73.691, 106.83, 157.8, 236.68, 358.16", \
          "19.052, 21.741, 25.752, 31.82, 41.021, 55.018, 76.72, 109.9, 160.9, 239.8, 361.28", \
          "22.311, 25.169, 29.363, 35.613, 44.98, 59.113, 80.922, 114.18, 165.24, 244.17, 365.68", \
          "26.517, 29.632, 34.119, 40.675, 50.33, 64.71, 86.718, 120.12, 171.29, 250.3, 371.86", \
          "31.936, 35.422, 40.352, 47.398, 57.539, 72.356, 94.729, 128.41, 179.78, 258.94, 380.59", \
          "38.791, 42.759, 48.305, 56.074, 66.979, 82.525, 105.54, 139.73, 191.48, 270.91, 392.75", \
          "47.62, 52.175, 58.515, 67.287, 79.333, 96.043, 120.14, 155.24, 207.69, 287.64, 409.86", \
          "53.926, 58.854, 65.726, 75.209, 88.117, 105.76, 130.78, 166.68, 219.78, 300.23, 422.8", \
          "61.292, 66.603, 74.041, 84.315, 98.229, 117.02, 143.22, 180.2, 234.2, 315.34, 438.43", \
          "67.284, 72.867, 80.719, 91.593, 106.3, 126.04, 153.26, 191.2, 246.03, 327.84, 451.41", \
          "74.084, 79.937, 88.209, 99.712, 115.28, 136.09, 164.5, 203.61, 259.47, 342.12, 466.33", \
          "85.194, 91.415, 100.27, 112.69, 129.56, 152.05, 182.44, 223.56, 281.28, 365.49, 490.91", \
          "98.468, 105.03, 114.46, 127.79, 146.03, 170.4, 203.11, 246.74, 306.87, 393.19, 520.3" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "0.11869, 0.11878, 0.11893, 0.11916, 0.11951, 0.12005, 0.1209, 0.1222, 0.1242, 0.1273, 0.13207", \
          "0.11835, 0.11844, 0.11858, 0.11881, 0.11915, 0.11968, 0.12052, 0.12181, 0.1238, 0.12689, 0.13167", \
          "0.11782, 0.11791, 0.11803, 0.11823, 0.11855, 0.11905, 0.11985, 0.12111, 0.12306, 0.12613, 0.13088", \
          "0.11727, 0.11732, 0.11739, 0.11753, 0.11776, 0.11815, 0.11883, 0.11995, 0.12178, 0.12474, 0.1294", \
          "0.11721, 0.11722, 0.11725, 0.11731, 0.11744, 0.11772, 0.11825, 0.11922, 0.1209, 0.12373, 0.12828", \
          "0.11759, 0.11755, 0.1175, 0.11745, 0.11743, 0.1175, 0.1178, 0.1185, 0.11992, 0.1225, 0.12684", \
          "0.11883, 0.11871, 0.11855, 0.11833, 0.11808, 0.11785, 0.11776, 0.11803, 0.11899, 0.12113, 0.1251", \
          "0.12157, 0.12135, 0.12102, 0.12058, 0.12, 0.11933, 0.11866, 0.11824, 0.11846, 0.11985, 0.12314", \
          "0.12663, 0.12628, 0.12577, 0.12504, 0.12405, 0.12279, 0.12133, 0.11991, 0.11898, 0.11916, 0.12129", \
          "0.13527, 0.13478, 0.13405, 0.13299, 0.13151, 0.12953, 0.12705, 0.12428, 0.12169, 0.12, 0.12025", \
          "0.14256, 0.14198, 0.14112, 0.13986, 0.13807, 0.13563, 0.13246, 0.12876, 0.12495, 0.12181, 0.12051", \
          "0.15194, 0.15128, 0.15029, 0.14883, 0.14672, 0.14381, 0.13992, 0.13519, 0.12998, 0.12511, 0.12189", \
          "0.16011, 0.15939, 0.15831, 0.15671, 0.15438, 0.15113, 0.14672, 0.14121, 0.13493, 0.12867, 0.12382", \
          "0.16982, 0.16904, 0.16788, 0.16614, 0.1636, 0.16001, 0.15507, 0.14876, 0.14133, 0.13352, 0.12682", \
          "0.18645, 0.1856, 0.18432, 0.18239, 0.17957, 0.17551, 0.16983, 0.16238, 0.15324, 0.14307, 0.13339", \
          "0.20716, 0.20625, 0.20486, 0.20277, 0.19967, 0.19518, 0.18878, 0.18019, 0.16931, 0.15659, 0.14352" \
          );
        }
        fall_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "-0.01383, -0.013756, -0.013643, -0.013466, -0.013194, -0.012775, -0.012119, -0.011113, -0.009562, -0.0071592, -0.0034568", \
          "-0.014117, -0.014046, -0.013936, -0.013765, -0.013499, -0.013088, -0.012441, -0.011443, -0.0099006, -0.0075046, -0.0038075", \
          "-0.014556, -0.014494, -0.014398, -0.014246, -0.014004, -0.013622, -0.013008, -0.012043, -0.010531, -0.0081608, -0.0044844", \
          "-0.014984, -0.014953, -0.014901, -0.014809, -0.014647, -0.014363, -0.013862, -0.013015, -0.011614, -0.0093414, -0.0057436", \
          "-0.014978, -0.014979, -0.014972, -0.014945, -0.01487, -0.014694, -0.014322, -0.013613, -0.012347, -0.010195, -0.0066968", \
          "-0.014543, -0.014593, -0.014658, -0.014733, -0.014796, -0.0148, -0.014645, -0.014174, -0.013148, -0.011218, -0.0079057", \
          "-0.0133, -0.013421, -0.01359, -0.013815, -0.014087, -0.014366, -0.014557, -0.01448, -0.013866, -0.01233, -0.0093588", \
          "-0.010652, -0.010868, -0.011178, -0.011609, -0.012176, -0.012855, -0.013568, -0.014112, -0.014177, -0.013319, -0.01096", \
          "-0.0058329, -0.0061632, -0.0066447, -0.0073336, -0.0082752, -0.0094825, -0.010915, -0.012358, -0.013463, -0.0137, -0.012382", \
          "0.0023196, 0.001861, 0.0011843, 0.00019785, -0.0011886, -0.0030442, -0.005399, -0.0080629, -0.010668, -0.012593, -0.012979", \
          "0.0091672, 0.0086317, 0.0078368, 0.0066679, 0.0050033, 0.0027314, -0.00023781, -0.0037514, -0.0074569, -0.010692, -0.012475", \
          "0.01797, 0.017359, 0.016447, 0.015096, 0.01315, 0.010448, 0.0068275, 0.0023822, -0.0025796, -0.0073779, -0.010907", \
          "0.025624, 0.02496, 0.023968, 0.02249, 0.020346, 0.017337, 0.013243, 0.0080994, 0.0021634, -0.0038955, -0.0088911", \
          "0.034718, 0.034004, 0.032933, 0.031332, 0.028993, 0.025679, 0.021103, 0.015236, 0.0082602, 0.00081104, -0.0058603", \
          "0.050273, 0.049493, 0.048318, 0.046552, 0.04395, 0.040218, 0.034973, 0.02807, 0.019558, 0.0099707, 0.00060577", \
          "0.069642, 0.068802, 0.067532, 0.065614, 0.062768, 0.058642, 0.05275, 0.044821, 0.034726, 0.022834, 0.010413" \
          );
        }
      }
    }
  }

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
    cell_leakage_power : 1152.1;
    leakage_power () {
      when : "!A & !B";
      value : 477.37;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 1341.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 1372.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 1417.2;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.36681;
      rise_capacitance : 0.36819;
      fall_capacitance : 0.36544;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.048005, -0.048009, -0.047986, -0.047977, -0.047987, -0.047981, -0.047957");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.051787, 0.049824, 0.049398, 0.049168, 0.049112, 0.04918, 0.049393");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.36562;
      rise_capacitance : 0.35539;
      fall_capacitance : 0.37585;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.069253, -0.069165, -0.069035, -0.068873, -0.068612, -0.068238, -0.067779");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.08549, 0.08544, 0.085372, 0.085344, 0.085295, 0.08517, 0.084908");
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
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.9382, 6.538, 10.186, 13.491, 18.444, 25.935, 37.168, 54.175, 79.874", \
          "6.5196, 8.2072, 11.959, 15.312, 20.307, 27.831, 39.089, 56.114, 81.826", \
          "8.2216, 10.062, 14.021, 17.479, 22.57, 30.175, 41.498, 58.572, 84.32", \
          "11.056, 13.19, 17.603, 21.328, 26.683, 34.532, 46.061, 63.3, 89.172", \
          "15.868, 18.432, 23.615, 27.865, 33.809, 42.269, 54.374, 72.117, 98.4", \
          "19.528, 22.343, 28.003, 32.615, 39.004, 47.977, 60.615, 78.869, 105.6", \
          "24.56, 27.646, 33.825, 38.847, 45.776, 55.418, 68.811, 87.845, 115.3", \
          "31.471, 34.853, 41.571, 47.026, 54.55, 64.985, 79.351, 99.48, 128.05", \
          "41.183, 44.906, 52.195, 58.095, 66.245, 77.561, 93.098, 114.67, 144.83" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "3.404, 4.5815, 7.2642, 9.6924, 13.33, 18.829, 27.073, 39.552, 58.407", \
          "3.7066, 4.9658, 7.7504, 10.228, 13.909, 19.444, 27.715, 40.215, 59.085", \
          "3.7984, 5.2049, 8.1875, 10.766, 14.539, 20.151, 28.484, 41.03, 59.934", \
          "3.4409, 5.1524, 8.5969, 11.437, 15.463, 21.302, 29.822, 42.515, 61.529", \
          "1.8209, 4.0278, 8.3331, 11.732, 16.354, 22.783, 31.835, 44.977, 64.345", \
          "0.12707, 2.6441, 7.5322, 11.347, 16.453, 23.405, 32.97, 46.577, 66.335", \
          "-2.5088, 0.35966, 5.9222, 10.242, 15.97, 23.642, 33.965, 48.308, 68.719", \
          "-6.4105, -3.147, 3.1638, 8.0565, 14.521, 23.099, 34.451, 49.874, 71.313", \
          "-12.139, -8.4109, -1.2589, 4.2691, 11.567, 21.224, 33.891, 50.807, 73.788" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "7.4856, 11.087, 19.33, 26.81, 38.03, 55.005, 80.467, 119.02, 177.28", \
          "8.9537, 12.552, 20.786, 28.258, 39.465, 56.42, 81.854, 120.37, 178.57", \
          "10.852, 14.45, 22.675, 30.136, 41.327, 58.257, 83.654, 122.11, 180.24", \
          "14.618, 18.224, 26.44, 33.884, 45.045, 61.927, 87.252, 125.61, 183.59", \
          "22.031, 25.695, 33.927, 41.349, 52.459, 69.252, 94.437, 132.58, 190.27", \
          "28.029, 31.779, 40.059, 47.475, 58.553, 75.279, 100.35, 138.33, 195.77", \
          "36.384, 40.322, 48.723, 56.151, 67.198, 83.84, 108.77, 146.51, 203.61", \
          "47.747, 52.074, 60.752, 68.235, 79.268, 95.814, 120.54, 157.97, 214.6", \
          "63.188, 68.319, 77.606, 85.248, 96.319, 112.77, 137.26, 174.25, 230.22" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.6485, 7.319, 13.431, 18.978, 27.3, 39.889, 58.777, 87.378, 130.61", \
          "5.8207, 8.4816, 14.572, 20.101, 28.397, 40.951, 59.793, 88.339, 131.5", \
          "7.3404, 9.9899, 16.053, 21.558, 29.821, 42.33, 61.114, 89.588, 132.67", \
          "10.371, 13.001, 19.013, 24.471, 32.668, 45.087, 63.754, 92.085, 135", \
          "16.398, 19.002, 24.92, 30.289, 38.356, 50.597, 69.032, 97.077, 139.67", \
          "21.335, 23.932, 29.783, 35.081, 43.044, 55.139, 73.384, 101.19, 143.52", \
          "28.313, 30.919, 36.69, 41.893, 49.711, 61.602, 79.578, 107.05, 148.99", \
          "38.003, 40.664, 46.354, 51.433, 59.057, 70.666, 88.268, 115.28, 156.68", \
          "51.587, 54.41, 60.046, 64.972, 72.333, 83.551, 100.63, 126.98, 167.63" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "0.2717, 0.27165, 0.27172, 0.27187, 0.27215, 0.27263, 0.27337, 0.27454, 0.27632", \
          "0.27583, 0.27385, 0.27156, 0.27058, 0.26987, 0.26954, 0.26968, 0.27038, 0.27184", \
          "0.29878, 0.29343, 0.28628, 0.28268, 0.27954, 0.27708, 0.27549, 0.27488, 0.27536", \
          "0.36343, 0.3521, 0.33471, 0.32468, 0.31488, 0.30607, 0.29896, 0.29382, 0.29082", \
          "0.51597, 0.49705, 0.46392, 0.44206, 0.4182, 0.39406, 0.37191, 0.35315, 0.3388", \
          "0.64934, 0.62672, 0.58483, 0.5554, 0.5215, 0.4851, 0.4495, 0.41735, 0.39089", \
          "0.84342, 0.81749, 0.76702, 0.72955, 0.68413, 0.63238, 0.57842, 0.52635, 0.4805", \
          "1.1194, 1.0907, 1.0325, 0.98729, 0.92989, 0.86078, 0.78411, 0.70504, 0.63051", \
          "1.5154, 1.4844, 1.4196, 1.3672, 1.2981, 1.2108, 1.108, 0.99479, 0.88046" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "-0.024786, -0.024949, -0.025229, -0.025444, -0.025743, -0.026173, -0.026802, -0.027742, -0.029151", \
          "-0.016502, -0.017748, -0.019271, -0.020046, -0.020815, -0.02162, -0.022529, -0.023673, -0.025227", \
          "0.00082269, -0.0028673, -0.0074764, -0.0097487, -0.011828, -0.013711, -0.015452, -0.017214, -0.019211", \
          "0.049217, 0.039698, 0.026711, 0.01992, 0.013616, 0.008055, 0.00335, -0.00069304, -0.0043655", \
          "0.17352, 0.15365, 0.12298, 0.10509, 0.087291, 0.070761, 0.056504, 0.044646, 0.03496", \
          "0.28905, 0.26277, 0.21946, 0.19254, 0.16448, 0.13725, 0.11294, 0.092312, 0.075543", \
          "0.46311, 0.43014, 0.37229, 0.33394, 0.29186, 0.24887, 0.20863, 0.17325, 0.14395", \
          "0.71714, 0.6778, 0.6048, 0.55339, 0.49397, 0.42978, 0.36633, 0.30781, 0.2576", \
          "1.0882, 1.0431, 0.95528, 0.88999, 0.81066, 0.71996, 0.6248, 0.53188, 0.44816" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.3797, 5.9915, 9.6534, 12.964, 17.923, 25.419, 36.656, 53.665, 79.367", \
          "5.7512, 7.5075, 11.339, 14.727, 19.752, 27.3, 38.576, 55.615, 81.337", \
          "7.1189, 9.1023, 13.234, 16.775, 21.937, 29.599, 40.966, 58.073, 83.844", \
          "9.2534, 11.648, 16.404, 20.303, 25.817, 33.802, 45.44, 62.763, 88.697", \
          "10.76, 13.434, 18.654, 22.849, 28.677, 36.974, 48.893, 66.453, 92.574", \
          "12.707, 15.708, 21.488, 26.063, 32.322, 41.074, 53.432, 71.384, 97.831", \
          "15.284, 18.666, 25.097, 30.13, 36.939, 46.313, 59.316, 77.886, 104.87", \
          "18.806, 22.641, 29.819, 35.382, 42.852, 53.024, 66.92, 86.415, 114.27", \
          "23.625, 28.012, 36.042, 42.191, 50.401, 61.513, 76.539, 97.305, 126.46", \
          "30.388, 35.486, 44.53, 51.333, 60.355, 72.52, 88.891, 111.29, 142.27" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "3.3676, 4.5687, 7.2829, 9.7303, 13.391, 18.919, 27.204, 39.741, 58.683", \
          "4.2202, 5.6292, 8.6029, 11.175, 14.945, 20.562, 28.916, 41.504, 60.483", \
          "4.6747, 6.3814, 9.7905, 12.602, 16.597, 22.413, 30.928, 43.642, 62.713", \
          "4.7832, 6.9653, 11.181, 14.504, 19.04, 25.383, 34.366, 47.471, 66.847", \
          "4.5617, 7.0393, 11.799, 15.507, 20.485, 27.302, 36.745, 50.263, 69.982", \
          "4.0603, 6.8669, 12.245, 16.412, 21.955, 29.421, 39.542, 53.712, 74.006", \
          "3.1848, 6.3612, 12.42, 17.106, 23.318, 31.608, 42.661, 57.801, 79.009", \
          "1.7942, 5.4041, 12.217, 17.471, 24.434, 33.704, 45.954, 62.448, 85.042", \
          "-0.27378, 3.8619, 11.521, 17.379, 25.137, 35.481, 49.131, 67.348, 91.869", \
          "-3.3096, 1.5044, 10.171, 16.691, 25.289, 36.768, 51.965, 72.233, 99.262" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.8536, 9.4407, 17.65, 25.101, 36.276, 53.182, 78.541, 116.94, 174.96", \
          "7.2134, 10.803, 19.015, 26.465, 37.641, 54.548, 79.907, 118.3, 176.33", \
          "8.9675, 12.565, 20.783, 28.235, 39.412, 56.32, 81.68, 120.08, 178.1", \
          "12.436, 16.065, 24.306, 31.766, 42.949, 59.86, 85.223, 123.62, 181.65", \
          "15.277, 18.946, 27.217, 34.688, 45.878, 62.795, 88.161, 126.56, 184.59", \
          "19.223, 22.971, 31.301, 38.792, 49.997, 66.924, 92.298, 130.71, 188.74", \
          "24.68, 28.577, 37.022, 44.553, 55.787, 72.735, 98.123, 136.54, 194.58", \
          "32.244, 36.426, 45.095, 52.704, 63.996, 80.985, 106.4, 144.84, 202.89", \
          "42.489, 47.191, 56.285, 64.045, 75.448, 92.519, 117.99, 156.47, 214.55", \
          "56.405, 62.046, 71.939, 79.99, 91.614, 108.84, 134.43, 172.99, 231.12" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.8599, 7.5507, 13.709, 19.297, 27.68, 40.361, 59.382, 88.183, 131.71", \
          "6.1694, 8.8652, 15.027, 20.617, 29, 41.682, 60.704, 89.505, 133.03", \
          "7.8459, 10.557, 16.731, 22.325, 30.711, 43.395, 62.419, 91.221, 134.75", \
          "11.122, 13.89, 20.11, 25.721, 34.119, 46.812, 65.842, 94.648, 138.18", \
          "13.77, 16.609, 22.888, 28.52, 36.934, 49.639, 68.676, 97.489, 141.02", \
          "17.401, 20.371, 26.763, 32.436, 40.881, 53.608, 72.662, 101.49, 145.02", \
          "22.342, 25.548, 32.149, 37.901, 46.407, 59.178, 78.264, 107.11, 150.66", \
          "29.068, 32.685, 39.672, 45.574, 54.196, 67.055, 86.202, 115.09, 158.68", \
          "38.006, 42.296, 49.963, 56.141, 64.982, 78.006, 97.274, 126.25, 169.89", \
          "49.949, 55.296, 64.123, 70.802, 80.051, 93.393, 112.89, 142.04, 185.8" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "0.21797, 0.21829, 0.21921, 0.22011, 0.22152, 0.22369, 0.22699, 0.232, 0.23959", \
          "0.21652, 0.21512, 0.21392, 0.21381, 0.21434, 0.21579, 0.21854, 0.22314, 0.23044", \
          "0.23495, 0.23054, 0.22499, 0.22255, 0.22089, 0.22044, 0.22165, 0.22507, 0.2315", \
          "0.2911, 0.28133, 0.26663, 0.25844, 0.25083, 0.24471, 0.24097, 0.24035, 0.24367", \
          "0.34512, 0.33201, 0.31073, 0.29784, 0.28489, 0.27319, 0.26421, 0.25902, 0.25865", \
          "0.42595, 0.4094, 0.38063, 0.36185, 0.34168, 0.32185, 0.30466, 0.29186, 0.28503", \
          "0.54431, 0.52446, 0.48785, 0.46231, 0.43316, 0.40236, 0.37315, 0.34838, 0.33072", \
          "0.71675, 0.69393, 0.64966, 0.61692, 0.57747, 0.53294, 0.48732, 0.44474, 0.40974", \
          "0.96211, 0.9368, 0.88564, 0.84595, 0.79577, 0.73574, 0.6698, 0.60307, 0.54244", \
          "1.3142, 1.2868, 1.2297, 1.1837, 1.1231, 1.0467, 0.95744, 0.86019, 0.76398" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "-0.029179, -0.029257, -0.029347, -0.029391, -0.029433, -0.029477, -0.029527, -0.02959, -0.029676", \
          "-0.02082, -0.021939, -0.023223, -0.023806, -0.0243, -0.024704, -0.025023, -0.025282, -0.025507", \
          "-0.0039959, -0.0074647, -0.011716, -0.013737, -0.015492, -0.016933, -0.018051, -0.018905, -0.019556", \
          "0.041914, 0.032842, 0.020537, 0.014171, 0.0083551, 0.0033791, -0.00058914, -0.0036358, -0.0058969", \
          "0.087285, 0.073748, 0.054215, 0.043536, 0.033415, 0.02447, 0.017147, 0.011422, 0.0071397", \
          "0.15749, 0.13847, 0.10916, 0.092127, 0.075263, 0.059742, 0.046591, 0.036031, 0.02799", \
          "0.26354, 0.23835, 0.1969, 0.17118, 0.14445, 0.11865, 0.095826, 0.076839, 0.061988", \
          "0.42199, 0.39037, 0.33494, 0.29824, 0.25803, 0.21706, 0.17893, 0.14576, 0.11887", \
          "0.65158, 0.61384, 0.54384, 0.49458, 0.43771, 0.37637, 0.31593, 0.26051, 0.21351", \
          "0.98498, 0.94173, 0.8575, 0.79489, 0.71888, 0.63205, 0.54112, 0.45264, 0.37343" \
          );
        }
      }
    }
  }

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
    cell_leakage_power : 361.77;
    leakage_power () {
      when : "!A & !B";
      value : 179.41;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 537.72;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 523.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 206.71;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.28743;
      rise_capacitance : 0.28765;
      fall_capacitance : 0.28721;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "B";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.028724, -0.029862, -0.030788, -0.031574, -0.032272, -0.032901, -0.033455, -0.033732, -0.033895, -0.034073");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.031826, 0.03197, 0.032253, 0.032658, 0.033155, 0.033727, 0.034314, 0.034663, 0.034903, 0.035237");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.28930;
      rise_capacitance : 0.29527;
      fall_capacitance : 0.28334;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "A";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("1.9366e-05, 2.1249e-05, 2.6008e-05, 3.3515e-05, 4.9098e-05, 7.9444e-05, 0.00013995, 0.00020015, 0.00025965, 0.00037727");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("1.3682e-06, 1.0825e-06, 1.54e-06, 3.089e-06, 5.3073e-06, 1.0717e-05, 1.9926e-05, 2.747e-05, 3.4075e-05, 4.4856e-05");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A + B)";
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
          "12.612, 14.338, 16.981, 21.067, 27.352, 36.995, 52.016, 75.034, 110.45, 165.27, 249.69", \
          "13.64, 15.396, 18.075, 22.198, 28.52, 38.196, 53.244, 76.283, 111.71, 166.54, 250.97", \
          "15.463, 17.302, 20.079, 24.309, 30.737, 40.507, 55.635, 78.735, 114.21, 169.07, 253.52", \
          "18.381, 20.44, 23.483, 28.012, 34.744, 44.798, 60.169, 83.461, 119.08, 174.04, 258.56", \
          "20.265, 22.529, 25.828, 30.654, 37.702, 48.061, 63.704, 87.216, 123, 178.09, 262.7", \
          "22.348, 24.905, 28.578, 33.857, 41.404, 52.263, 68.369, 92.268, 128.36, 183.67, 268.44", \
          "24.505, 27.456, 31.649, 37.578, 45.874, 57.52, 74.391, 98.955, 135.58, 191.31, 276.37", \
          "26.594, 30.045, 34.917, 41.729, 51.093, 63.926, 82.014, 107.69, 145.27, 201.74, 287.35", \
          "28.408, 32.451, 38.144, 46.059, 56.823, 71.307, 91.201, 118.65, 157.8, 215.57, 302.19", \
          "29.805, 34.529, 41.175, 50.404, 62.904, 79.552, 101.99, 132.1, 173.8, 233.8, 322.21", \
          "30.363, 35.521, 42.777, 52.851, 66.491, 84.621, 108.89, 141.04, 184.82, 246.73, 336.74", \
          "30.698, 36.322, 44.223, 55.19, 70.047, 89.791, 116.13, 150.71, 197.06, 261.46, 353.63", \
          "30.788, 36.763, 45.146, 56.775, 72.532, 93.488, 121.43, 157.95, 206.47, 273.03, 367.15", \
          "30.744, 37.094, 45.987, 58.307, 75, 97.224, 126.87, 165.53, 216.51, 285.64, 382.14", \
          "30.435, 37.358, 47.016, 60.357, 78.414, 102.49, 134.67, 176.62, 231.55, 304.98, 405.66", \
          "29.807, 37.369, 47.864, 62.292, 81.77, 107.75, 142.58, 188.08, 247.49, 326.08, 432.04" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "10.874, 12.256, 14.365, 17.613, 22.595, 30.222, 42.087, 60.257, 88.204, 131.45, 198.05", \
          "12.937, 14.394, 16.594, 19.943, 25.028, 32.75, 44.696, 62.929, 90.923, 134.2, 200.83", \
          "16.26, 17.894, 20.32, 23.94, 29.32, 37.335, 49.549, 68.003, 96.168, 139.58, 206.29", \
          "21.283, 23.233, 26.092, 30.277, 36.342, 45.111, 58.088, 77.232, 105.97, 149.83, 216.87", \
          "24.66, 26.819, 29.975, 34.573, 41.175, 50.591, 64.286, 84.135, 113.51, 157.89, 225.32", \
          "28.796, 31.197, 34.701, 39.791, 47.06, 57.327, 72.035, 92.955, 123.35, 168.63, 236.79", \
          "33.902, 36.587, 40.494, 46.154, 54.212, 65.53, 81.57, 104.01, 135.98, 182.73, 252.13", \
          "40.281, 43.319, 47.714, 54.047, 63.027, 75.593, 93.291, 117.76, 152, 201.05, 272.53", \
          "48.118, 51.607, 56.611, 63.762, 73.823, 87.827, 107.47, 134.44, 171.69, 224.04, 298.78", \
          "57.82, 61.9, 67.703, 75.903, 87.307, 103.03, 124.94, 154.89, 195.93, 252.79, 332.33", \
          "64.458, 68.956, 75.33, 84.283, 96.639, 113.54, 136.97, 168.87, 212.46, 272.5, 355.66", \
          "71.906, 76.876, 83.904, 93.73, 107.19, 125.45, 150.56, 184.6, 230.97, 294.57, 381.98", \
          "77.737, 83.073, 90.614, 101.14, 115.49, 134.84, 161.28, 196.96, 245.45, 311.8, 402.59", \
          "84.132, 89.858, 97.955, 109.24, 124.59, 145.16, 173.09, 210.56, 261.31, 330.62, 425.13", \
          "94.146, 100.45, 109.39, 121.86, 138.78, 161.31, 191.6, 231.87, 286.09, 359.87, 460.11", \
          "105.54, 112.44, 122.27, 136.04, 154.72, 179.5, 212.54, 256.02, 314.08, 392.75, 499.27" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "15.767, 19.363, 24.888, 33.45, 46.649, 66.933, 98.561, 147.06, 221.7, 337.24, 515.2", \
          "16.482, 20.08, 25.607, 34.169, 47.37, 67.656, 99.284, 147.78, 222.42, 337.97, 515.93", \
          "17.89, 21.496, 27.03, 35.6, 48.806, 69.095, 100.73, 149.23, 223.87, 339.42, 517.37", \
          "20.631, 24.265, 29.828, 38.423, 51.65, 71.956, 103.6, 152.11, 226.76, 342.31, 520.27", \
          "22.834, 26.504, 32.102, 40.73, 53.985, 74.312, 105.97, 154.49, 229.15, 344.7, 522.67", \
          "25.837, 29.573, 35.239, 43.928, 57.236, 77.605, 109.3, 157.84, 232.51, 348.07, 526.05", \
          "29.888, 33.744, 39.531, 48.337, 61.745, 82.193, 113.94, 162.53, 237.23, 352.82, 530.8", \
          "35.332, 39.396, 45.404, 54.424, 68.02, 88.622, 120.49, 169.16, 243.92, 359.55, 537.56", \
          "42.439, 46.846, 53.228, 62.623, 76.561, 97.447, 129.54, 178.37, 253.25, 368.96, 547.02", \
          "51.703, 56.648, 63.644, 73.681, 88.226, 109.64, 142.15, 191.3, 266.4, 382.27, 560.44", \
          "58.267, 63.637, 71.136, 81.721, 96.802, 118.69, 151.6, 201.05, 276.37, 392.39, 570.67", \
          "65.802, 71.688, 79.816, 91.107, 106.9, 129.45, 162.92, 212.8, 288.43, 404.68, 583.11", \
          "71.803, 78.11, 86.766, 98.67, 115.11, 138.25, 172.24, 222.53, 298.48, 414.95, 593.53", \
          "78.466, 85.242, 94.502, 107.12, 124.33, 148.22, 182.87, 233.69, 310.04, 426.8, 605.59", \
          "89.03, 96.538, 106.77, 120.59, 139.12, 164.34, 200.2, 252.03, 329.15, 446.47, 625.66", \
          "101.19, 109.5, 120.83, 136.06, 156.24, 183.16, 220.65, 273.86, 352.07, 470.2, 649.97" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "13.494, 16.141, 20.207, 26.506, 36.215, 51.133, 74.393, 110.06, 164.95, 249.92, 380.78", \
          "14.561, 17.218, 21.294, 27.602, 37.32, 52.244, 75.509, 111.18, 166.07, 251.04, 381.91", \
          "16.589, 19.283, 23.396, 29.739, 39.487, 54.436, 77.719, 113.4, 168.3, 253.28, 384.15", \
          "20.291, 23.1, 27.338, 33.806, 43.665, 58.706, 82.06, 117.79, 172.73, 257.73, 388.61", \
          "23.075, 26.008, 30.385, 36.994, 46.986, 62.14, 85.584, 121.38, 176.36, 261.39, 392.3", \
          "26.657, 29.785, 34.388, 41.24, 51.465, 66.825, 90.438, 126.36, 181.44, 266.53, 397.47", \
          "31.198, 34.613, 39.564, 46.807, 57.427, 73.149, 97.069, 133.23, 188.48, 273.69, 404.72", \
          "36.946, 40.757, 46.213, 54.052, 65.312, 81.651, 106.12, 142.72, 198.3, 283.76, 414.94", \
          "44.105, 48.409, 54.529, 63.204, 75.42, 92.742, 118.14, 155.52, 211.71, 297.61, 429.11", \
          "53.222, 58.098, 65.028, 74.797, 88.356, 107.17, 134.06, 172.78, 230.07, 316.82, 448.92", \
          "59.697, 64.922, 72.373, 82.879, 97.403, 117.35, 145.46, 185.33, 243.6, 331.14, 463.82", \
          "67.24, 72.816, 80.802, 92.099, 107.7, 128.99, 158.62, 199.97, 259.58, 348.2, 481.71", \
          "73.369, 79.188, 87.557, 99.435, 115.87, 138.23, 169.11, 211.76, 272.57, 362.2, 496.49", \
          "80.321, 86.378, 95.126, 107.6, 124.9, 148.43, 180.74, 224.92, 287.19, 378.09, 513.39", \
          "91.679, 98.053, 107.32, 120.62, 139.2, 164.5, 199.09, 245.83, 310.65, 403.85, 541.02", \
          "105.25, 111.92, 121.67, 135.79, 155.64, 182.84, 220, 269.77, 337.8, 434.02, 573.76" \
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
          "0.15618, 0.15623, 0.15631, 0.15643, 0.15663, 0.15692, 0.15739, 0.15811, 0.15921, 0.16092, 0.16355", \
          "0.15594, 0.15599, 0.15606, 0.15618, 0.15637, 0.15666, 0.15712, 0.15783, 0.15892, 0.16063, 0.16326", \
          "0.15559, 0.15563, 0.15569, 0.1558, 0.15596, 0.15622, 0.15665, 0.15733, 0.15839, 0.16007, 0.16268", \
          "0.15531, 0.15532, 0.15534, 0.15539, 0.15548, 0.15565, 0.15597, 0.15654, 0.1575, 0.15909, 0.16163", \
          "0.15541, 0.1554, 0.15538, 0.15536, 0.15537, 0.15544, 0.15564, 0.15608, 0.15692, 0.15839, 0.16084", \
          "0.15596, 0.1559, 0.15581, 0.1557, 0.15558, 0.15548, 0.15548, 0.1557, 0.15631, 0.15758, 0.15985", \
          "0.15732, 0.15719, 0.15701, 0.15676, 0.15644, 0.15609, 0.15576, 0.15561, 0.15584, 0.15674, 0.15869", \
          "0.16007, 0.15986, 0.15954, 0.1591, 0.15851, 0.15778, 0.15697, 0.15623, 0.15583, 0.1561, 0.15748", \
          "0.16497, 0.16465, 0.16417, 0.16349, 0.16255, 0.16133, 0.15984, 0.15827, 0.15689, 0.15614, 0.15654", \
          "0.17315, 0.17271, 0.17205, 0.17109, 0.16973, 0.16791, 0.16556, 0.16285, 0.16007, 0.15773, 0.15655", \
          "0.17998, 0.17947, 0.1787, 0.17757, 0.17595, 0.17373, 0.17081, 0.16731, 0.1635, 0.15994, 0.15745", \
          "0.18873, 0.18815, 0.18727, 0.18597, 0.18409, 0.18147, 0.17794, 0.17356, 0.16858, 0.16357, 0.15945", \
          "0.19633, 0.19569, 0.19474, 0.19332, 0.19126, 0.18835, 0.18438, 0.17935, 0.17346, 0.16726, 0.16177", \
          "0.20534, 0.20466, 0.20363, 0.2021, 0.19985, 0.19666, 0.19224, 0.18653, 0.17967, 0.17218, 0.16512", \
          "0.22074, 0.21999, 0.21887, 0.21718, 0.21469, 0.21111, 0.20606, 0.19939, 0.19109, 0.1816, 0.17203", \
          "0.23989, 0.23909, 0.23787, 0.23604, 0.23332, 0.22937, 0.22372, 0.21609, 0.20632, 0.19467, 0.18224" \
          );
        }
        fall_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "-0.02378, -0.023728, -0.023648, -0.023523, -0.02333, -0.023032, -0.022566, -0.021851, -0.020747, -0.019036, -0.0164", \
          "-0.024045, -0.023996, -0.023919, -0.0238, -0.023614, -0.023325, -0.022869, -0.022162, -0.021067, -0.019364, -0.016733", \
          "-0.02443, -0.024391, -0.02433, -0.02423, -0.02407, -0.023812, -0.023391, -0.02272, -0.021657, -0.019982, -0.017373", \
          "-0.02472, -0.024713, -0.024698, -0.024664, -0.024589, -0.024436, -0.024136, -0.023591, -0.022648, -0.021077, -0.018553", \
          "-0.024571, -0.024599, -0.024634, -0.024669, -0.024687, -0.02465, -0.024488, -0.024091, -0.023292, -0.021851, -0.019433", \
          "-0.023906, -0.023987, -0.024098, -0.024242, -0.024409, -0.024564, -0.024635, -0.024493, -0.023952, -0.022748, -0.02053", \
          "-0.022293, -0.02245, -0.022673, -0.022978, -0.023368, -0.023819, -0.02426, -0.024541, -0.024441, -0.023658, -0.021806", \
          "-0.019057, -0.019315, -0.019688, -0.020214, -0.02092, -0.021799, -0.0228, -0.023746, -0.024375, -0.024319, -0.023123", \
          "-0.013331, -0.013711, -0.014269, -0.015071, -0.016179, -0.017624, -0.019396, -0.021306, -0.023048, -0.024166, -0.024085", \
          "-0.0037943, -0.0043126, -0.0050792, -0.0062003, -0.0077848, -0.0099251, -0.012685, -0.015903, -0.019252, -0.02218, -0.023925", \
          "0.0041564, 0.0035556, 0.0026624, 0.0013458, -0.00053683, -0.0031233, -0.0065418, -0.01067, -0.015199, -0.01953, -0.022773", \
          "0.014339, 0.013657, 0.012638, 0.011126, 0.0089418, 0.0058946, 0.0017782, -0.0033483, -0.009224, -0.015231, -0.020344", \
          "0.02317, 0.022432, 0.021327, 0.01968, 0.017283, 0.013907, 0.0092824, 0.0034079, -0.0035118, -0.010869, -0.017554", \
          "0.033647, 0.032856, 0.031667, 0.029886, 0.027281, 0.023578, 0.018437, 0.011787, 0.0037533, -0.0050939, -0.013574", \
          "0.051541, 0.050679, 0.049379, 0.047422, 0.044535, 0.040384, 0.034526, 0.026766, 0.017086, 0.0059468, -0.0054203", \
          "0.073796, 0.072869, 0.071466, 0.069346, 0.066198, 0.061624, 0.055074, 0.046213, 0.034838, 0.021229, 0.0065861" \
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
          "11.95, 13.711, 16.405, 20.563, 26.952, 36.748, 52, 75.366, 111.31, 166.95, 252.63", \
          "13.296, 15.106, 17.855, 22.072, 28.517, 38.362, 53.653, 77.05, 113.02, 168.67, 254.37", \
          "15.612, 17.557, 20.464, 24.848, 31.456, 41.446, 56.857, 80.345, 116.38, 172.08, 257.81", \
          "19.159, 21.444, 24.76, 29.603, 36.678, 47.099, 62.881, 86.66, 122.91, 178.77, 264.6", \
          "21.359, 23.943, 27.634, 32.917, 40.463, 51.34, 67.531, 91.642, 128.15, 184.19, 270.15", \
          "23.723, 26.714, 30.932, 36.86, 45.126, 56.734, 73.611, 98.3, 135.26, 191.64, 277.85", \
          "26.126, 29.635, 34.547, 41.359, 50.664, 63.389, 81.369, 107.04, 144.8, 201.8, 288.45", \
          "28.453, 32.589, 38.363, 46.317, 57.038, 71.379, 91.064, 118.33, 157.48, 215.59, 303.08", \
          "30.559, 35.408, 42.179, 51.496, 63.987, 80.479, 102.6, 132.32, 173.73, 233.75, 322.72", \
          "32.405, 38.057, 45.953, 56.828, 71.418, 90.604, 116, 149.3, 194.24, 257.45, 349.05", \
          "33.347, 39.51, 48.116, 59.974, 75.902, 96.868, 124.54, 160.49, 208.24, 274.13, 368.04", \
          "34.189, 40.905, 50.263, 63.151, 80.482, 103.34, 133.53, 172.54, 223.69, 292.99, 389.97", \
          "34.732, 41.868, 51.792, 65.441, 83.801, 108.06, 140.15, 181.56, 235.5, 307.73, 407.44", \
          "35.236, 42.827, 53.354, 67.8, 87.225, 112.93, 147.01, 191.02, 248.08, 323.71, 426.73", \
          "35.882, 44.18, 55.625, 71.259, 92.233, 120.02, 157.01, 204.92, 266.89, 348.12, 456.81", \
          "36.467, 45.569, 58.035, 74.952, 97.548, 127.48, 167.45, 219.47, 286.86, 374.63, 490.33" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "10.506, 11.915, 14.067, 17.382, 22.467, 30.254, 42.367, 60.917, 89.449, 133.6, 201.59", \
          "12.247, 13.717, 15.939, 19.328, 24.485, 32.336, 44.502, 63.092, 91.653, 135.83, 203.83", \
          "15.238, 16.871, 19.285, 22.885, 28.253, 36.294, 48.621, 67.335, 95.987, 140.23, 208.28", \
          "19.911, 21.924, 24.811, 28.958, 34.903, 43.497, 56.314, 75.423, 104.38, 148.83, 217.03", \
          "22.969, 25.294, 28.586, 33.227, 39.723, 48.877, 62.219, 81.77, 111.07, 155.79, 224.18", \
          "26.535, 29.263, 33.092, 38.417, 45.715, 55.728, 69.917, 90.218, 120.13, 165.32, 234.05", \
          "30.691, 33.905, 38.402, 44.611, 53, 64.254, 79.745, 101.27, 132.23, 178.26, 247.62", \
          "35.653, 39.433, 44.721, 52.009, 61.794, 74.735, 92.125, 115.55, 148.26, 195.76, 266.26", \
          "41.675, 46.085, 52.258, 60.773, 72.204, 87.247, 107.18, 133.35, 168.77, 218.7, 291.2", \
          "49.366, 54.49, 61.651, 71.53, 84.82, 102.34, 125.46, 155.38, 194.81, 248.61, 324.49", \
          "54.911, 60.499, 68.289, 79.023, 93.472, 112.56, 137.79, 170.34, 212.77, 269.68, 348.43", \
          "61.47, 67.569, 76.039, 87.676, 103.33, 124.05, 151.52, 186.98, 232.91, 293.64, 376.09", \
          "66.87, 73.368, 82.358, 94.671, 111.21, 133.11, 162.23, 199.9, 248.6, 312.49, 398.14", \
          "73.06, 79.996, 89.552, 102.59, 120.04, 143.17, 173.98, 213.97, 265.68, 333.13, 422.54", \
          "83.291, 90.924, 101.36, 115.49, 134.31, 159.19, 192.44, 235.8, 292.06, 365.16, 460.83", \
          "95.659, 104.1, 115.55, 130.9, 151.18, 177.87, 213.58, 260.4, 321.48, 400.9, 503.96" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "15.975, 19.566, 25.083, 33.63, 46.808, 67.057, 98.63, 147.04, 221.55, 336.89, 514.53", \
          "16.966, 20.564, 26.088, 34.642, 47.824, 68.078, 99.653, 148.07, 222.58, 337.92, 515.56", \
          "18.878, 22.503, 28.053, 36.63, 49.832, 70.101, 101.69, 150.11, 224.62, 339.97, 517.62", \
          "22.453, 26.171, 31.813, 40.477, 53.753, 74.079, 105.71, 154.16, 228.7, 344.06, 521.71", \
          "25.203, 29.026, 34.779, 43.548, 56.915, 77.315, 109, 157.49, 232.06, 347.44, 525.11", \
          "28.801, 32.802, 38.747, 47.705, 61.241, 81.779, 113.57, 162.14, 236.76, 352.18, 529.87", \
          "33.422, 37.71, 43.975, 53.26, 67.099, 87.892, 119.89, 168.61, 243.34, 358.83, 536.57", \
          "39.304, 44.03, 50.804, 60.635, 75, 96.257, 128.63, 177.64, 252.57, 368.21, 546.05", \
          "46.58, 51.914, 59.435, 70.111, 85.339, 107.39, 140.45, 189.98, 265.31, 381.22, 559.26", \
          "55.641, 61.765, 70.312, 82.229, 98.807, 122.18, 156.43, 206.93, 282.99, 399.44, 577.85", \
          "61.905, 68.559, 77.83, 90.668, 108.31, 132.78, 168.07, 219.44, 296.19, 413.15, 591.92", \
          "69.03, 76.249, 86.32, 100.22, 119.15, 145.01, 181.66, 234.23, 311.94, 429.63, 608.93", \
          "74.696, 82.33, 93.005, 107.74, 127.71, 154.75, 192.61, 246.26, 324.87, 443.27, 623.08", \
          "81.009, 89.064, 100.37, 116, 137.14, 165.54, 204.83, 259.82, 339.57, 458.86, 639.34", \
          "91.11, 99.756, 111.97, 128.94, 151.88, 182.5, 224.23, 281.59, 363.42, 484.4, 666.15", \
          "102.92, 112.14, 125.26, 143.62, 168.54, 201.7, 246.4, 306.78, 391.38, 514.69, 698.23" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "10.979, 13.626, 17.692, 23.99, 33.697, 48.613, 71.869, 107.53, 162.41, 247.36, 378.21", \
          "12.001, 14.661, 18.738, 25.046, 34.762, 49.684, 72.946, 108.61, 163.49, 248.46, 379.31", \
          "13.942, 16.644, 20.763, 27.108, 36.854, 51.801, 75.083, 110.76, 165.66, 250.64, 381.51", \
          "17.474, 20.314, 24.572, 31.046, 40.903, 55.939, 79.289, 115.02, 169.97, 254.99, 385.9", \
          "20.125, 23.111, 27.522, 34.146, 44.135, 59.279, 82.715, 118.51, 173.51, 258.57, 389.53", \
          "23.531, 26.746, 31.411, 38.289, 48.512, 63.853, 87.448, 123.37, 178.46, 263.6, 394.62", \
          "27.847, 31.398, 36.452, 43.746, 54.367, 70.057, 93.941, 130.08, 185.35, 270.62, 401.77", \
          "33.315, 37.326, 42.946, 50.88, 62.155, 78.448, 102.85, 139.4, 194.99, 280.51, 411.87", \
          "40.139, 44.721, 51.089, 59.933, 72.201, 89.47, 114.75, 152.04, 208.2, 294.18, 425.89", \
          "48.863, 54.101, 61.389, 71.438, 85.131, 103.91, 130.65, 169.2, 226.39, 313.2, 445.57", \
          "55.078, 60.718, 68.599, 79.473, 94.207, 114.16, 142.11, 181.76, 239.88, 327.44, 460.41", \
          "62.34, 68.38, 76.875, 88.641, 104.56, 125.92, 155.39, 196.49, 255.87, 344.47, 478.28", \
          "68.253, 74.572, 83.505, 95.932, 112.77, 135.27, 166.03, 208.39, 268.93, 358.5, 493.1", \
          "74.97, 81.561, 90.933, 104.04, 121.85, 145.62, 177.86, 221.74, 283.69, 374.48, 510.08", \
          "85.964, 92.919, 102.89, 116.96, 136.21, 161.94, 196.58, 243.05, 307.49, 400.5, 537.95", \
          "99.125, 106.42, 116.96, 131.98, 152.71, 180.56, 217.96, 267.56, 335.19, 431.16, 571.13" \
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
          "0.13271, 0.13276, 0.13285, 0.13299, 0.1332, 0.13353, 0.13404, 0.13482, 0.13603, 0.13791, 0.14079", \
          "0.13243, 0.13248, 0.13256, 0.1327, 0.1329, 0.13322, 0.13372, 0.1345, 0.1357, 0.13756, 0.14044", \
          "0.132, 0.13205, 0.13212, 0.13223, 0.13241, 0.1327, 0.13317, 0.13391, 0.13507, 0.13691, 0.13977", \
          "0.13163, 0.13165, 0.13167, 0.13172, 0.13181, 0.132, 0.13235, 0.13297, 0.13402, 0.13575, 0.13853", \
          "0.1317, 0.13168, 0.13166, 0.13164, 0.13164, 0.13172, 0.13193, 0.1324, 0.13331, 0.13492, 0.1376", \
          "0.13225, 0.13218, 0.13208, 0.13195, 0.13181, 0.1317, 0.13168, 0.13191, 0.13256, 0.13394, 0.13642", \
          "0.13368, 0.13353, 0.13332, 0.13304, 0.13268, 0.13228, 0.1319, 0.13171, 0.13194, 0.13291, 0.13503", \
          "0.13663, 0.13638, 0.13603, 0.13553, 0.13486, 0.13404, 0.13312, 0.13228, 0.13179, 0.13205, 0.13353", \
          "0.14193, 0.14156, 0.14103, 0.14026, 0.1392, 0.13782, 0.13615, 0.13437, 0.13279, 0.1319, 0.1323", \
          "0.15082, 0.15032, 0.14958, 0.1485, 0.14698, 0.14492, 0.14228, 0.13922, 0.13608, 0.13342, 0.13203", \
          "0.15827, 0.15769, 0.15682, 0.15555, 0.15374, 0.15124, 0.14796, 0.14401, 0.13972, 0.13569, 0.13283", \
          "0.16782, 0.16716, 0.16617, 0.16471, 0.1626, 0.15966, 0.15569, 0.15077, 0.14516, 0.1395, 0.13481", \
          "0.17612, 0.1754, 0.17433, 0.17274, 0.17042, 0.16716, 0.16269, 0.15704, 0.15041, 0.14343, 0.13721", \
          "0.18597, 0.1852, 0.18405, 0.18232, 0.1798, 0.17622, 0.17125, 0.16484, 0.15712, 0.14868, 0.14071", \
          "0.2028, 0.20197, 0.2007, 0.19881, 0.19601, 0.19199, 0.18632, 0.17883, 0.1695, 0.15882, 0.14803", \
          "0.22375, 0.22285, 0.22149, 0.21944, 0.21639, 0.21195, 0.20561, 0.19704, 0.18606, 0.17296, 0.15897" \
          );
        }
        fall_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "-0.026688, -0.026572, -0.026395, -0.026119, -0.025694, -0.02504, -0.024017, -0.022448, -0.020031, -0.016287, -0.010518", \
          "-0.027046, -0.026934, -0.026761, -0.026491, -0.026074, -0.025429, -0.024417, -0.022858, -0.02045, -0.016713, -0.01095", \
          "-0.027607, -0.027506, -0.027349, -0.027101, -0.026711, -0.0261, -0.025126, -0.023605, -0.021232, -0.017526, -0.011787", \
          "-0.028209, -0.028143, -0.028036, -0.027859, -0.027561, -0.027063, -0.02622, -0.024835, -0.022592, -0.018999, -0.013351", \
          "-0.028288, -0.028259, -0.028206, -0.028103, -0.027906, -0.027534, -0.026841, -0.025616, -0.023528, -0.020075, -0.014543", \
          "-0.027906, -0.027935, -0.027964, -0.02798, -0.027944, -0.027779, -0.027337, -0.026388, -0.024579, -0.021383, -0.016066", \
          "-0.026638, -0.026749, -0.026899, -0.027088, -0.027294, -0.027449, -0.027408, -0.026916, -0.025585, -0.022844, -0.017923", \
          "-0.023816, -0.024036, -0.024349, -0.024778, -0.025324, -0.025943, -0.026507, -0.026735, -0.026191, -0.024236, -0.020025", \
          "-0.018575, -0.018928, -0.01944, -0.020167, -0.021149, -0.02238, -0.023777, -0.025048, -0.025708, -0.025024, -0.022018", \
          "-0.0096178, -0.010119, -0.010858, -0.01193, -0.013427, -0.01541, -0.017876, -0.020561, -0.02296, -0.024232, -0.023202", \
          "-0.002058, -0.0026488, -0.0035243, -0.0048079, -0.0066275, -0.0090923, -0.012271, -0.015941, -0.019615, -0.022405, -0.022994", \
          "0.0076847, 0.0070061, 0.0059951, 0.0045002, 0.0023539, -0.00060916, -0.0045426, -0.0092918, -0.014423, -0.019025, -0.021637", \
          "0.016168, 0.015429, 0.014324, 0.012683, 0.010307, 0.0069888, 0.0025056, -0.0030527, -0.0093127, -0.015375, -0.019688", \
          "0.026258, 0.025461, 0.024266, 0.022481, 0.019879, 0.016207, 0.011166, 0.0047684, -0.0026963, -0.01037, -0.016625", \
          "0.043533, 0.042659, 0.041344, 0.039367, 0.036462, 0.032305, 0.026488, 0.018891, 0.0096451, -0.00050745, -0.0098836", \
          "0.065062, 0.064118, 0.062692, 0.06054, 0.057351, 0.052737, 0.046171, 0.037384, 0.026304, 0.013481, 0.00056199" \
          );
        }
      }
    }
  }

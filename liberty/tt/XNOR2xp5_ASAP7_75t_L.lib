  cell (XNOR2xp5_ASAP7_75t_L) {
    area : 0.13122;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 897.38;
    leakage_power () {
      when : "!A & !B";
      value : 676;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 1055.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 1048.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 809.27;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.96003;
      rise_capacitance : 0.96918;
      fall_capacitance : 0.95089;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.86003;
      rise_capacitance : 0.84090;
      fall_capacitance : 0.87915;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!(A ^ B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "7.3812, 8.8582, 10.433, 12.292, 12.936, 14.977, 16.442, 17.652, 20.326, 27.704, 38.955, 56.239, 82.605", \
          "8.4888, 10.028, 11.653, 13.555, 14.212, 16.286, 17.771, 18.994, 21.692, 29.115, 40.403, 57.715, 84.102", \
          "9.7585, 11.414, 13.134, 15.126, 15.81, 17.954, 19.48, 20.734, 23.488, 31.015, 42.391, 59.775, 86.214", \
          "11.683, 13.565, 15.487, 17.676, 18.419, 20.731, 22.361, 23.69, 26.589, 34.402, 46.039, 63.644, 90.259", \
          "12.38, 14.351, 16.354, 18.625, 19.394, 21.779, 23.454, 24.819, 27.785, 35.737, 47.51, 65.236, 91.949", \
          "14.551, 16.787, 19.041, 21.572, 22.424, 25.051, 26.882, 28.366, 31.57, 40.037, 52.342, 70.571, 97.72", \
          "16.661, 19.131, 21.604, 24.369, 25.297, 28.148, 30.128, 31.728, 35.169, 44.179, 57.092, 75.948, 103.68", \
          "18.999, 21.697, 24.383, 27.374, 28.375, 31.445, 33.572, 35.288, 38.969, 48.554, 62.155, 81.774, 110.27", \
          "19.161, 21.874, 24.574, 27.579, 28.585, 31.669, 33.806, 35.529, 39.226, 48.848, 62.496, 82.169, 110.72", \
          "22.636, 25.645, 28.615, 31.899, 32.995, 36.347, 38.664, 40.53, 44.526, 54.886, 69.475, 90.277, 120.05", \
          "27.418, 30.791, 34.079, 37.683, 38.879, 42.528, 45.042, 47.064, 51.385, 62.557, 78.231, 100.43, 131.86" \
          );
        }
        cell_fall (delay_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.0876, 7.216, 8.4189, 9.8386, 10.331, 11.889, 13.007, 13.931, 15.971, 21.6, 30.182, 43.362, 63.466", \
          "6.918, 8.0989, 9.3444, 10.803, 11.306, 12.894, 14.03, 14.966, 17.029, 22.701, 31.318, 44.526, 64.65", \
          "7.8437, 9.1259, 10.456, 11.993, 12.52, 14.171, 15.344, 16.307, 18.42, 24.184, 32.88, 46.152, 66.324", \
          "9.1123, 10.613, 12.136, 13.86, 14.443, 16.25, 17.519, 18.552, 20.797, 26.818, 35.746, 49.211, 69.533", \
          "9.5163, 11.108, 12.714, 14.52, 15.129, 17.008, 18.322, 19.388, 21.698, 27.849, 36.898, 50.468, 70.874", \
          "10.57, 12.453, 14.33, 16.416, 17.112, 19.244, 20.719, 21.907, 24.455, 31.106, 40.65, 54.672, 75.454", \
          "11.343, 13.494, 15.627, 17.981, 18.764, 21.149, 22.788, 24.103, 26.907, 34.122, 44.263, 58.869, 80.169", \
          "12.002, 14.42, 16.809, 19.435, 20.306, 22.952, 24.764, 26.214, 29.293, 37.14, 47.996, 63.344, 85.347", \
          "12.042, 14.478, 16.883, 19.527, 20.404, 23.067, 24.891, 26.349, 29.446, 37.336, 48.242, 63.644, 85.699", \
          "12.782, 15.567, 18.3, 21.292, 22.282, 25.281, 27.328, 28.963, 32.424, 41.18, 53.123, 69.689, 92.924", \
          "13.576, 16.782, 19.904, 23.3, 24.419, 27.802, 30.105, 31.94, 35.818, 45.585, 58.804, 76.903, 101.82" \
          );
        }
        rise_transition (delay_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "11.169, 14.404, 17.864, 21.957, 23.377, 27.877, 31.112, 33.784, 39.691, 56.004, 80.897, 119.15, 177.51", \
          "11.991, 15.228, 18.688, 22.781, 24.202, 28.703, 31.937, 34.61, 40.517, 56.831, 81.723, 119.98, 178.34", \
          "13.173, 16.414, 19.877, 23.972, 25.393, 29.895, 33.13, 35.803, 41.711, 58.026, 82.92, 121.17, 179.54", \
          "15.505, 18.761, 22.234, 26.337, 27.76, 32.267, 35.505, 38.179, 44.09, 60.411, 85.309, 123.57, 181.93", \
          "16.505, 19.771, 23.251, 27.358, 28.783, 33.293, 36.533, 39.209, 45.122, 61.446, 86.346, 124.6, 182.97", \
          "20.036, 23.353, 26.866, 31, 32.431, 36.958, 40.208, 42.889, 48.813, 65.155, 90.069, 128.34, 186.71", \
          "23.857, 27.26, 30.83, 35.008, 36.451, 41.007, 44.272, 46.964, 52.906, 69.278, 94.214, 132.5, 190.88", \
          "28.264, 31.812, 35.478, 39.729, 41.191, 45.795, 49.086, 51.796, 57.769, 74.191, 99.165, 137.48, 195.88", \
          "28.571, 32.131, 35.805, 40.062, 41.526, 46.135, 49.427, 52.139, 58.114, 74.541, 99.518, 137.83, 196.24", \
          "35.082, 38.966, 42.853, 47.274, 48.781, 53.497, 56.847, 59.598, 65.641, 82.181, 107.24, 145.62, 204.06", \
          "43.529, 48.063, 52.379, 57.131, 58.725, 63.658, 67.125, 69.955, 76.135, 92.902, 118.13, 156.63, 215.16" \
          );
        }
        fall_transition (delay_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "8.3064, 10.684, 13.227, 16.235, 17.278, 20.586, 22.963, 24.927, 29.267, 41.256, 59.55, 87.662, 130.55", \
          "9.0876, 11.466, 14.009, 17.017, 18.061, 21.369, 23.746, 25.71, 30.051, 42.04, 60.334, 88.446, 131.34", \
          "10.214, 12.595, 15.14, 18.149, 19.193, 22.501, 24.879, 26.843, 31.184, 43.174, 61.469, 89.581, 132.47", \
          "12.448, 14.838, 17.388, 20.402, 21.447, 24.759, 27.138, 29.103, 33.446, 45.44, 63.736, 91.85, 134.74", \
          "13.411, 15.807, 18.361, 21.378, 22.424, 25.737, 28.118, 30.084, 34.428, 46.423, 64.721, 92.837, 135.73", \
          "16.837, 19.263, 21.837, 24.869, 25.919, 29.243, 31.629, 33.598, 37.949, 49.955, 68.261, 96.382, 139.28", \
          "20.592, 23.069, 25.677, 28.735, 29.792, 33.133, 35.528, 37.503, 41.865, 53.889, 72.208, 100.34, 143.24", \
          "24.992, 27.555, 30.219, 33.321, 34.39, 37.759, 40.169, 42.156, 46.536, 58.589, 76.931, 105.08, 147.99", \
          "25.301, 27.872, 30.541, 33.647, 34.716, 38.088, 40.499, 42.487, 46.868, 58.924, 77.268, 105.42, 148.33", \
          "31.97, 34.732, 37.528, 40.73, 41.826, 45.261, 47.707, 49.718, 54.14, 66.263, 84.656, 112.84, 155.78", \
          "40.977, 44.125, 47.175, 50.574, 51.721, 55.285, 57.8, 59.858, 64.361, 76.619, 95.114, 123.37, 166.36" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "!B";
        rise_power (power_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.37546, 0.37567, 0.3759, 0.37618, 0.37628, 0.37659, 0.37682, 0.37701, 0.37743, 0.37859, 0.38038, 0.38314, 0.38736", \
          "0.37041, 0.37043, 0.37051, 0.37066, 0.37073, 0.37094, 0.37111, 0.37126, 0.37161, 0.37265, 0.37433, 0.37701, 0.38117", \
          "0.37114, 0.37066, 0.37033, 0.37011, 0.37007, 0.37, 0.37001, 0.37004, 0.37017, 0.37081, 0.37217, 0.3746, 0.37857", \
          "0.38323, 0.38134, 0.37982, 0.37848, 0.3781, 0.37713, 0.3766, 0.37624, 0.37565, 0.37493, 0.37512, 0.3766, 0.37985", \
          "0.39079, 0.38822, 0.38611, 0.3842, 0.38365, 0.3822, 0.38137, 0.3808, 0.37981, 0.37832, 0.37782, 0.37872, 0.38154", \
          "0.42421, 0.41926, 0.41496, 0.41085, 0.40963, 0.40627, 0.40426, 0.4028, 0.40012, 0.39523, 0.39159, 0.3898, 0.39048", \
          "0.4684, 0.46109, 0.45451, 0.44801, 0.44602, 0.44046, 0.43703, 0.43451, 0.42971, 0.4204, 0.41239, 0.40667, 0.4041", \
          "0.52651, 0.51686, 0.50793, 0.49887, 0.49604, 0.48798, 0.48292, 0.47912, 0.47178, 0.45685, 0.44297, 0.43165, 0.42425", \
          "0.53081, 0.52101, 0.51193, 0.50269, 0.49981, 0.49158, 0.4864, 0.48252, 0.475, 0.45967, 0.44536, 0.43361, 0.42583", \
          "0.62834, 0.61579, 0.60382, 0.59129, 0.5873, 0.57572, 0.56826, 0.56257, 0.55132, 0.52733, 0.5033, 0.48164, 0.46477", \
          "0.77338, 0.75811, 0.74318, 0.72714, 0.72194, 0.70658, 0.69648, 0.68867, 0.6729, 0.6378, 0.60025, 0.56367, 0.53213" \
          );
        }
        fall_power (power_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.011244, 0.01136, 0.011492, 0.011653, 0.011709, 0.011892, 0.012024, 0.012135, 0.01238, 0.013067, 0.014123, 0.015756, 0.018254", \
          "0.0097021, 0.0096385, 0.0096285, 0.0096655, 0.0096871, 0.0097765, 0.0098558, 0.0099285, 0.010106, 0.01067, 0.011628, 0.013185, 0.015627", \
          "0.010852, 0.010308, 0.0099096, 0.009597, 0.0095175, 0.0093374, 0.0092598, 0.0092206, 0.0091939, 0.0093853, 0.010034, 0.011348, 0.013612", \
          "0.020816, 0.018938, 0.017407, 0.016034, 0.015641, 0.014606, 0.014019, 0.013611, 0.012899, 0.011801, 0.011337, 0.011754, 0.013341", \
          "0.027267, 0.02475, 0.022659, 0.020742, 0.020185, 0.018696, 0.017834, 0.017224, 0.016133, 0.0143, 0.013183, 0.01306, 0.014231", \
          "0.05688, 0.0521, 0.047935, 0.043941, 0.042741, 0.039441, 0.037453, 0.036006, 0.03331, 0.028263, 0.024166, 0.021488, 0.020635", \
          "0.097187, 0.09017, 0.083848, 0.077587, 0.075666, 0.070275, 0.066948, 0.064485, 0.05979, 0.050547, 0.042318, 0.035908, 0.031973", \
          "0.15097, 0.14174, 0.13319, 0.1245, 0.12178, 0.11403, 0.10915, 0.10548, 0.098367, 0.083802, 0.070012, 0.058302, 0.049788", \
          "0.15497, 0.1456, 0.1369, 0.12804, 0.12527, 0.11736, 0.11237, 0.10863, 0.10134, 0.086396, 0.072194, 0.06008, 0.05121", \
          "0.24608, 0.2341, 0.22267, 0.21069, 0.20687, 0.19578, 0.18862, 0.18317, 0.17235, 0.1492, 0.12579, 0.10427, 0.086788", \
          "0.38228, 0.36773, 0.35349, 0.33818, 0.33322, 0.31855, 0.3089, 0.30142, 0.28633, 0.25264, 0.21642, 0.18077, 0.14938" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "12.092, 12.885, 13.734, 14.738, 15.086, 16.19, 16.984, 17.639, 19.088, 23.09, 29.198, 38.586, 52.916", \
          "12.885, 13.678, 14.526, 15.528, 15.875, 16.976, 17.767, 18.42, 19.863, 23.847, 29.925, 39.267, 53.534", \
          "13.854, 14.655, 15.509, 16.517, 16.866, 17.97, 18.762, 19.416, 20.859, 24.836, 30.89, 40.185, 54.378", \
          "15.335, 16.164, 17.044, 18.077, 18.434, 19.561, 20.367, 21.03, 22.491, 26.494, 32.549, 41.803, 55.897", \
          "15.841, 16.684, 17.577, 18.624, 18.986, 20.125, 20.939, 21.609, 23.081, 27.106, 33.175, 42.426, 56.494", \
          "17.213, 18.103, 19.042, 20.139, 20.517, 21.703, 22.548, 23.242, 24.761, 28.883, 35.037, 44.327, 58.358", \
          "18.219, 19.148, 20.128, 21.27, 21.663, 22.895, 23.77, 24.488, 26.056, 30.29, 36.557, 45.937, 59.995", \
          "19.01, 19.97, 20.981, 22.16, 22.565, 23.835, 24.737, 25.475, 27.088, 31.43, 37.822, 47.321, 61.454", \
          "19.055, 20.016, 21.029, 22.209, 22.615, 23.887, 24.791, 25.53, 27.146, 31.494, 37.894, 47.401, 61.54", \
          "19.78, 20.757, 21.788, 22.992, 23.406, 24.704, 25.627, 26.383, 28.034, 32.476, 39.004, 48.659, 62.929", \
          "20.298, 21.258, 22.275, 23.465, 23.875, 25.164, 26.081, 26.834, 28.481, 32.93, 39.496, 49.231, 63.613" \
          );
        }
        cell_fall (delay_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "14.22, 15.356, 16.571, 18.008, 18.507, 20.087, 21.222, 22.16, 24.233, 29.958, 38.696, 52.126, 72.626", \
          "15.871, 17.012, 18.23, 19.669, 20.167, 21.745, 22.878, 23.814, 25.88, 31.578, 40.264, 53.611, 73.991", \
          "17.902, 19.067, 20.305, 21.762, 22.267, 23.859, 24.999, 25.94, 28.012, 33.71, 42.363, 55.628, 75.868", \
          "21.168, 22.393, 23.688, 25.203, 25.724, 27.367, 28.538, 29.501, 31.615, 37.38, 46.051, 59.248, 79.301", \
          "22.379, 23.628, 24.947, 26.486, 27.016, 28.682, 29.868, 30.842, 32.978, 38.784, 47.483, 60.675, 80.675", \
          "26.143, 27.458, 28.843, 30.456, 31.01, 32.747, 33.98, 34.99, 37.198, 43.155, 51.982, 65.219, 85.115", \
          "29.731, 31.086, 32.511, 34.171, 34.741, 36.527, 37.793, 38.83, 41.093, 47.177, 56.131, 69.449, 89.311", \
          "33.61, 34.976, 36.416, 38.094, 38.67, 40.478, 41.76, 42.81, 45.101, 51.259, 60.298, 73.68, 93.523", \
          "33.876, 35.242, 36.682, 38.36, 38.936, 40.744, 42.026, 43.076, 45.369, 51.528, 60.57, 73.955, 93.796", \
          "39.493, 40.829, 42.24, 43.89, 44.458, 46.24, 47.508, 48.546, 50.817, 56.938, 65.946, 79.288, 99.031", \
          "47.059, 48.301, 49.619, 51.164, 51.697, 53.376, 54.573, 55.556, 57.714, 63.566, 72.263, 85.26, 104.63" \
          );
        }
        rise_transition (delay_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.3549, 8.0503, 9.864, 12.01, 12.755, 15.117, 16.814, 18.216, 21.317, 29.883, 42.957, 63.052, 93.715", \
          "6.4963, 8.1815, 9.986, 12.123, 12.866, 15.219, 16.912, 18.311, 21.405, 29.958, 43.02, 63.105, 93.76", \
          "6.6994, 8.37, 10.161, 12.286, 13.024, 15.367, 17.053, 18.447, 21.532, 30.066, 43.111, 63.182, 93.826", \
          "7.0985, 8.7416, 10.508, 12.608, 13.339, 15.66, 17.333, 18.717, 21.783, 30.281, 43.292, 63.334, 93.956", \
          "7.2692, 8.901, 10.657, 12.746, 13.474, 15.786, 17.453, 18.833, 21.892, 30.373, 43.371, 63.4, 94.012", \
          "7.8688, 9.4628, 11.183, 13.237, 13.953, 16.234, 17.882, 19.247, 22.278, 30.704, 43.65, 63.636, 94.214", \
          "8.5123, 10.07, 11.755, 13.771, 14.476, 16.723, 18.35, 19.701, 22.701, 31.068, 43.959, 63.898, 94.437", \
          "9.2469, 10.769, 12.416, 14.392, 15.084, 17.295, 18.899, 20.232, 23.199, 31.497, 44.324, 64.207, 94.703", \
          "9.2978, 10.817, 12.462, 14.436, 15.127, 17.335, 18.937, 20.269, 23.234, 31.528, 44.35, 64.229, 94.722", \
          "10.365, 11.847, 13.445, 15.366, 16.04, 18.197, 19.767, 21.073, 23.989, 32.183, 44.911, 64.708, 95.134", \
          "11.709, 13.175, 14.734, 16.599, 17.253, 19.352, 20.882, 22.158, 25.014, 33.08, 45.683, 65.371, 95.71" \
          );
        }
        fall_transition (delay_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "8.2869, 10.66, 13.2, 16.207, 17.251, 20.56, 22.939, 24.905, 29.251, 41.26, 59.591, 87.766, 130.76", \
          "8.4766, 10.826, 13.347, 16.336, 17.374, 20.669, 23.04, 25, 29.336, 41.325, 59.638, 87.8, 130.78", \
          "8.7459, 11.063, 13.556, 16.52, 17.551, 20.826, 23.186, 25.137, 29.457, 41.417, 59.707, 87.848, 130.82", \
          "9.2645, 11.52, 13.962, 16.878, 17.895, 21.132, 23.469, 25.404, 29.694, 41.598, 59.84, 87.944, 130.88", \
          "9.4818, 11.713, 14.133, 17.03, 18.041, 21.262, 23.589, 25.517, 29.795, 41.676, 59.897, 87.985, 130.91", \
          "10.222, 12.374, 14.724, 17.554, 18.545, 21.712, 24.007, 25.912, 30.146, 41.945, 60.096, 88.128, 131.01", \
          "10.972, 13.053, 15.337, 18.101, 19.072, 22.184, 24.446, 26.327, 30.516, 42.23, 60.308, 88.281, 131.12", \
          "11.764, 13.784, 16.004, 18.702, 19.653, 22.708, 24.935, 26.79, 30.93, 42.551, 60.548, 88.454, 131.24", \
          "11.816, 13.833, 16.049, 18.743, 19.693, 22.743, 24.968, 26.821, 30.959, 42.573, 60.564, 88.466, 131.25", \
          "12.81, 14.787, 16.941, 19.56, 20.486, 23.466, 25.646, 27.466, 31.539, 43.028, 60.906, 88.715, 131.43", \
          "13.724, 15.758, 17.899, 20.47, 21.376, 24.294, 26.431, 28.218, 32.225, 43.576, 61.324, 89.023, 131.65" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "B";
        rise_power (power_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.2288, 0.22922, 0.22966, 0.23018, 0.23036, 0.23093, 0.23134, 0.23168, 0.23244, 0.23451, 0.23769, 0.24256, 0.24999", \
          "0.22185, 0.22226, 0.2227, 0.22322, 0.2234, 0.22397, 0.22438, 0.22472, 0.22547, 0.22754, 0.2307, 0.23556, 0.24299", \
          "0.2177, 0.21811, 0.21854, 0.21905, 0.21923, 0.21979, 0.2202, 0.22054, 0.22128, 0.22333, 0.22646, 0.23129, 0.23868", \
          "0.22102, 0.2214, 0.22182, 0.22231, 0.22248, 0.22302, 0.22341, 0.22373, 0.22445, 0.22643, 0.22947, 0.23417, 0.24141", \
          "0.22528, 0.22566, 0.22606, 0.22654, 0.22671, 0.22723, 0.22761, 0.22793, 0.22863, 0.23056, 0.23355, 0.23818, 0.24533", \
          "0.24816, 0.24849, 0.24884, 0.24926, 0.24941, 0.24988, 0.25022, 0.2505, 0.25112, 0.25287, 0.25559, 0.25989, 0.26664", \
          "0.28158, 0.28185, 0.28214, 0.28249, 0.28261, 0.283, 0.28328, 0.28351, 0.28404, 0.28553, 0.2879, 0.29173, 0.29789", \
          "0.32739, 0.32758, 0.32778, 0.32803, 0.32812, 0.3284, 0.32861, 0.32878, 0.32918, 0.33033, 0.33222, 0.33541, 0.34076", \
          "0.33082, 0.331, 0.3312, 0.33144, 0.33153, 0.33181, 0.33201, 0.33218, 0.33256, 0.33368, 0.33554, 0.33868, 0.34398", \
          "0.40996, 0.41002, 0.41008, 0.41017, 0.4102, 0.41031, 0.41039, 0.41047, 0.41064, 0.41121, 0.41228, 0.41434, 0.41823", \
          "0.53036, 0.53025, 0.53014, 0.53002, 0.52998, 0.52987, 0.5298, 0.52974, 0.52963, 0.52944, 0.52942, 0.52995, 0.53179" \
          );
        }
        fall_power (power_template_11x13) {
          index_1 ("3.1, 10, 20, 40, 48.7, 80, 115, 157, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.648, 0.939, 1.04, 1.36, 1.59, 1.78, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.62558, 0.62617, 0.62681, 0.62756, 0.62783, 0.62866, 0.62926, 0.62976, 0.63086, 0.6339, 0.63853, 0.64566, 0.65653", \
          "0.61551, 0.616, 0.61658, 0.6173, 0.61755, 0.61836, 0.61895, 0.61944, 0.62052, 0.62354, 0.62816, 0.63527, 0.64614", \
          "0.61277, 0.61305, 0.6135, 0.61411, 0.61434, 0.61508, 0.61564, 0.6161, 0.61714, 0.62009, 0.62466, 0.63174, 0.64258", \
          "0.62362, 0.62349, 0.62363, 0.62398, 0.62413, 0.62468, 0.62513, 0.62552, 0.62643, 0.62915, 0.63354, 0.64049, 0.65124", \
          "0.63133, 0.63106, 0.63106, 0.63129, 0.6314, 0.63187, 0.63226, 0.63261, 0.63345, 0.63605, 0.64033, 0.6472, 0.65789", \
          "0.66515, 0.66444, 0.66404, 0.66386, 0.66386, 0.66398, 0.66416, 0.66437, 0.66493, 0.66699, 0.67082, 0.67732, 0.68773", \
          "0.708, 0.70696, 0.70621, 0.70566, 0.70554, 0.70531, 0.70527, 0.70531, 0.70555, 0.70695, 0.71016, 0.71613, 0.72612", \
          "0.76215, 0.76085, 0.7598, 0.7589, 0.75865, 0.75807, 0.7578, 0.75765, 0.75752, 0.75813, 0.76053, 0.76576, 0.77513", \
          "0.76608, 0.76477, 0.7637, 0.76277, 0.76252, 0.76192, 0.76163, 0.76147, 0.76131, 0.76186, 0.76421, 0.76938, 0.77871", \
          "0.85377, 0.85219, 0.85081, 0.84949, 0.8491, 0.84806, 0.84747, 0.84708, 0.84642, 0.84581, 0.84686, 0.85074, 0.85892", \
          "0.9807, 0.9789, 0.97723, 0.97554, 0.97501, 0.97354, 0.97264, 0.97198, 0.97077, 0.96874, 0.96806, 0.97005, 0.9764" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "7.3051, 8.7998, 9.0524, 10.958, 12.265, 13.108, 15.227, 17.344, 20.356, 27.782, 39.104, 54.767, 77.904, 83.017", \
          "9.0193, 10.628, 10.897, 12.902, 14.263, 15.134, 17.314, 19.477, 22.54, 30.045, 41.432, 57.141, 80.314, 85.432", \
          "10.848, 12.656, 12.954, 15.152, 16.619, 17.551, 19.861, 22.128, 25.309, 33.011, 44.567, 60.404, 83.677, 88.81", \
          "11.735, 13.657, 13.972, 16.287, 17.822, 18.793, 21.189, 23.529, 26.793, 34.64, 46.329, 62.269, 85.625, 90.77", \
          "13.463, 15.619, 15.971, 18.538, 20.224, 21.285, 23.882, 26.394, 29.866, 38.091, 50.143, 66.382, 89.985, 95.169", \
          "15.166, 17.546, 17.933, 20.751, 22.594, 23.75, 26.567, 29.275, 32.99, 41.684, 54.22, 70.879, 94.851, 100.09", \
          "17.25, 19.876, 20.303, 23.404, 25.427, 26.694, 29.775, 32.726, 36.754, 46.084, 59.326, 76.643, 101.22, 106.57", \
          "17.848, 20.538, 20.975, 24.15, 26.221, 27.518, 30.671, 33.688, 37.803, 47.318, 60.775, 78.302, 103.08, 108.46", \
          "19.658, 22.526, 22.992, 26.372, 28.576, 29.956, 33.309, 36.516, 40.884, 50.945, 65.06, 83.251, 108.7, 114.18", \
          "21.77, 24.82, 25.315, 28.901, 31.239, 32.703, 36.26, 39.662, 44.294, 54.946, 69.811, 88.802, 115.09, 120.72", \
          "23.377, 26.551, 27.065, 30.79, 33.217, 34.737, 38.429, 41.961, 46.772, 57.833, 73.239, 92.832, 119.78, 125.53", \
          "27.349, 30.795, 31.351, 35.368, 37.98, 39.613, 43.583, 47.383, 52.564, 64.49, 81.091, 102.09, 130.66, 136.71", \
          "32.532, 36.287, 36.889, 41.219, 44.022, 45.772, 50.022, 54.089, 59.637, 72.439, 90.306, 112.89, 143.44, 149.88", \
          "34.514, 38.378, 38.996, 43.433, 46.3, 48.088, 52.429, 56.581, 62.245, 75.325, 93.603, 116.73, 147.97, 154.55" \
          );
        }
        cell_fall (delay_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "5.7825, 6.9192, 7.1114, 8.5631, 9.5598, 10.202, 11.819, 13.434, 15.731, 21.393, 30.023, 41.961, 59.593, 63.489", \
          "6.5444, 7.7399, 7.9406, 9.4462, 10.472, 11.131, 12.782, 14.423, 16.75, 22.461, 31.132, 43.1, 60.756, 64.655", \
          "7.3696, 8.6776, 8.8949, 10.507, 11.591, 12.283, 14.003, 15.7, 18.089, 23.902, 32.661, 44.693, 62.399, 66.306", \
          "7.7528, 9.1341, 9.3622, 11.046, 12.17, 12.884, 14.654, 16.39, 18.824, 24.713, 33.536, 45.618, 63.362, 67.274", \
          "8.4263, 9.9794, 10.234, 12.09, 13.314, 14.086, 15.98, 17.819, 20.372, 26.463, 35.468, 47.69, 65.546, 69.475", \
          "8.9595, 10.705, 10.989, 13.048, 14.391, 15.232, 17.281, 19.251, 21.957, 28.32, 37.58, 50.005, 68.026, 71.981", \
          "9.4217, 11.41, 11.732, 14.055, 15.557, 16.493, 18.755, 20.91, 23.839, 30.614, 40.276, 53.036, 71.341, 75.34", \
          "9.5189, 11.576, 11.909, 14.307, 15.855, 16.819, 19.145, 21.355, 24.352, 31.256, 41.048, 53.919, 72.32, 76.335", \
          "9.7329, 11.991, 12.356, 14.977, 16.663, 17.71, 20.227, 22.606, 25.814, 33.123, 43.336, 56.578, 75.308, 79.375", \
          "9.86, 12.338, 12.738, 15.604, 17.443, 18.582, 21.315, 23.887, 27.339, 35.131, 45.867, 59.588, 78.759, 82.897", \
          "9.891, 12.526, 12.95, 15.992, 17.94, 19.145, 22.033, 24.746, 28.378, 36.533, 47.674, 61.781, 81.317, 85.516", \
          "9.8046, 12.794, 13.275, 16.711, 18.904, 20.259, 23.497, 26.53, 30.572, 39.579, 51.71, 66.797, 87.306, 91.67", \
          "9.4825, 12.887, 13.433, 17.32, 19.792, 21.316, 24.95, 28.343, 32.853, 42.847, 56.177, 72.523, 94.355, 98.953", \
          "9.3219, 12.876, 13.444, 17.491, 20.06, 21.643, 25.413, 28.93, 33.601, 43.938, 57.693, 74.499, 96.836, 101.53" \
          );
        }
        rise_transition (delay_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "11.174, 14.409, 14.957, 19.104, 21.957, 23.799, 28.437, 33.075, 39.681, 55.984, 80.86, 115.29, 166.17, 177.41", \
          "12.345, 15.593, 16.143, 20.299, 23.157, 25, 29.643, 34.284, 40.893, 57.201, 82.081, 116.52, 167.39, 178.64", \
          "13.95, 17.235, 17.789, 21.973, 24.844, 26.695, 31.351, 36.002, 42.621, 58.944, 83.835, 118.28, 169.16, 180.41", \
          "14.866, 18.181, 18.74, 22.947, 25.83, 27.686, 32.354, 37.014, 43.642, 59.979, 84.88, 119.33, 170.22, 181.46", \
          "16.888, 20.291, 20.861, 25.139, 28.056, 29.931, 34.636, 39.323, 45.98, 62.359, 87.294, 121.77, 172.67, 183.92", \
          "19.109, 22.637, 23.225, 27.607, 30.577, 32.48, 37.242, 41.973, 48.676, 65.126, 90.116, 124.63, 175.56, 186.81", \
          "21.988, 25.711, 26.326, 30.879, 33.938, 35.891, 40.753, 45.561, 52.347, 68.926, 94.021, 128.61, 179.6, 190.85", \
          "22.825, 26.611, 27.235, 31.844, 34.933, 36.902, 41.799, 46.633, 53.448, 70.074, 95.206, 129.82, 180.83, 192.09", \
          "25.356, 29.339, 29.992, 34.784, 37.973, 39.998, 45.012, 49.938, 56.854, 73.642, 98.91, 133.62, 184.71, 195.98", \
          "28.262, 32.48, 33.168, 38.191, 41.509, 43.606, 48.775, 53.825, 60.88, 77.898, 103.36, 138.22, 189.41, 200.7", \
          "30.423, 34.818, 35.533, 40.736, 44.156, 46.311, 51.608, 56.762, 63.935, 81.151, 106.79, 141.77, 193.07, 204.38", \
          "35.577, 40.38, 41.159, 46.798, 50.475, 52.781, 58.408, 63.838, 71.333, 89.106, 115.25, 150.62, 202.23, 213.58", \
          "41.958, 47.218, 48.071, 54.231, 58.229, 60.726, 66.788, 72.592, 80.537, 99.125, 126.04, 162.04, 214.16, 225.59", \
          "44.318, 49.731, 50.609, 56.95, 61.062, 63.629, 69.852, 75.798, 83.917, 102.83, 130.07, 166.34, 218.68, 230.15" \
          );
        }
        fall_transition (delay_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "7.0965, 9.4776, 9.8812, 12.934, 15.035, 16.391, 19.806, 23.221, 28.084, 40.089, 58.406, 83.759, 121.22, 129.5", \
          "7.8676, 10.25, 10.654, 13.707, 15.808, 17.164, 20.579, 23.995, 28.859, 40.863, 59.18, 84.534, 122, 130.27", \
          "8.9775, 11.363, 11.767, 14.823, 16.925, 18.282, 21.698, 25.114, 29.979, 41.984, 60.302, 85.657, 123.12, 131.4", \
          "9.639, 12.028, 12.433, 15.491, 17.594, 18.951, 22.368, 25.785, 30.65, 42.656, 60.975, 86.33, 123.79, 132.07", \
          "11.17, 13.57, 13.976, 17.041, 19.147, 20.506, 23.926, 27.345, 32.213, 44.222, 62.543, 87.899, 125.36, 133.64", \
          "12.962, 15.381, 15.789, 18.867, 20.979, 22.34, 25.766, 29.189, 34.06, 46.075, 64.4, 89.759, 127.22, 135.5", \
          "15.446, 17.903, 18.315, 21.418, 23.541, 24.908, 28.345, 31.775, 36.654, 48.679, 67.012, 92.376, 129.84, 138.12", \
          "16.2, 18.671, 19.085, 22.198, 24.325, 25.694, 29.135, 32.568, 37.449, 49.479, 67.814, 93.18, 130.65, 138.93", \
          "18.557, 21.081, 21.502, 24.65, 26.793, 28.17, 31.625, 35.069, 39.961, 52.006, 70.352, 95.726, 133.2, 141.48", \
          "21.386, 23.994, 24.424, 27.626, 29.793, 31.183, 34.662, 38.121, 43.03, 55.098, 73.461, 98.846, 136.33, 144.61", \
          "23.56, 26.245, 26.685, 29.938, 32.128, 33.529, 37.03, 40.505, 45.429, 57.519, 75.899, 101.29, 138.78, 147.07", \
          "28.893, 31.828, 32.298, 35.716, 37.979, 39.417, 42.989, 46.514, 51.488, 63.648, 82.079, 107.51, 145.02, 153.31", \
          "35.588, 38.975, 39.499, 43.214, 45.61, 47.116, 50.815, 54.43, 59.493, 71.781, 90.304, 115.79, 153.35, 161.65", \
          "38.04, 41.637, 42.186, 46.04, 48.498, 50.035, 53.794, 57.45, 62.555, 74.902, 93.469, 118.99, 156.57, 164.86" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A";
        rise_power (power_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "0.35426, 0.35447, 0.3545, 0.35478, 0.35497, 0.3551, 0.35542, 0.35574, 0.3562, 0.35735, 0.3591, 0.36155, 0.36516, 0.36596", \
          "0.35014, 0.35017, 0.35018, 0.35029, 0.3504, 0.35048, 0.3507, 0.35095, 0.35133, 0.35236, 0.35401, 0.35638, 0.35994, 0.36073", \
          "0.35221, 0.35174, 0.35168, 0.35135, 0.35122, 0.35117, 0.35112, 0.35115, 0.3513, 0.35194, 0.35328, 0.35542, 0.35881, 0.35957", \
          "0.35522, 0.35438, 0.35426, 0.35359, 0.35327, 0.35311, 0.35283, 0.35268, 0.35263, 0.35294, 0.35401, 0.35595, 0.35918, 0.35992", \
          "0.36505, 0.36323, 0.36296, 0.36132, 0.36047, 0.36, 0.35907, 0.3584, 0.35775, 0.35708, 0.35729, 0.35858, 0.3613, 0.36197", \
          "0.38001, 0.37693, 0.37648, 0.37358, 0.37199, 0.37111, 0.36926, 0.36783, 0.3663, 0.36413, 0.36299, 0.36324, 0.36514, 0.36568", \
          "0.40488, 0.40009, 0.39938, 0.39464, 0.39197, 0.39045, 0.38718, 0.38455, 0.38161, 0.3769, 0.3734, 0.37177, 0.37213, 0.37244", \
          "0.41317, 0.40788, 0.40708, 0.4018, 0.3988, 0.39708, 0.39336, 0.39034, 0.38694, 0.38139, 0.37708, 0.37478, 0.37459, 0.37481", \
          "0.44083, 0.43406, 0.43303, 0.42608, 0.42204, 0.41971, 0.41458, 0.41032, 0.40541, 0.39705, 0.38998, 0.38537, 0.38323, 0.38314", \
          "0.47699, 0.46862, 0.46732, 0.4585, 0.45328, 0.45022, 0.44341, 0.43766, 0.43088, 0.41893, 0.40816, 0.40036, 0.39543, 0.39491", \
          "0.50659, 0.49711, 0.49563, 0.48548, 0.47941, 0.47582, 0.46776, 0.46087, 0.45264, 0.43783, 0.42402, 0.4135, 0.40615, 0.40524", \
          "0.58503, 0.57324, 0.57137, 0.55834, 0.55036, 0.54558, 0.53466, 0.5251, 0.5134, 0.49145, 0.46967, 0.45171, 0.43746, 0.43542", \
          "0.69425, 0.68018, 0.67793, 0.66194, 0.65194, 0.64588, 0.63179, 0.61919, 0.6034, 0.57262, 0.54027, 0.5118, 0.48725, 0.48348", \
          "0.73726, 0.72249, 0.72011, 0.7032, 0.69255, 0.68606, 0.67092, 0.6573, 0.64011, 0.60618, 0.56989, 0.53733, 0.50861, 0.50412" \
          );
        }
        fall_power (power_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "0.00084155, 0.0012775, 0.0013515, 0.0019129, 0.0023001, 0.0025504, 0.0031818, 0.0038143, 0.0047166, 0.0069478, 0.010359, 0.015086, 0.022076, 0.023621", \
          "-0.0045492, -0.0041886, -0.004126, -0.0036412, -0.003298, -0.0030732, -0.0024977, -0.0019115, -0.001063, 0.0010749, 0.004401, 0.0090616, 0.015998, 0.017535", \
          "-0.0049423, -0.0048015, -0.0047725, -0.0045139, -0.0043024, -0.0041542, -0.0037475, -0.0033025, -0.0026194, -0.00077189, 0.0022859, 0.0067338, 0.013497, 0.015008", \
          "-0.0035896, -0.0036294, -0.0036281, -0.0035575, -0.0034565, -0.0033728, -0.0031092, -0.0027847, -0.0022436, -0.00064843, 0.0021733, 0.0064321, 0.01304, 0.014527", \
          "0.0021725, 0.0016103, 0.0015306, 0.001049, 0.00082236, 0.00071348, 0.00054699, 0.00050598, 0.00061211, 0.0014247, 0.0035019, 0.0071556, 0.013262, 0.014671", \
          "0.012292, 0.010991, 0.010796, 0.0095172, 0.0088112, 0.0084183, 0.0076112, 0.0070189, 0.006461, 0.0060561, 0.0069479, 0.0096181, 0.014895, 0.016175", \
          "0.030825, 0.028376, 0.027999, 0.025455, 0.023975, 0.023119, 0.021256, 0.019742, 0.018057, 0.015538, 0.014313, 0.015181, 0.018907, 0.019943", \
          "0.037317, 0.034505, 0.03407, 0.031119, 0.029388, 0.028381, 0.02617, 0.024349, 0.022285, 0.019044, 0.017082, 0.017312, 0.020479, 0.021427", \
          "0.059822, 0.055859, 0.05524, 0.050985, 0.048441, 0.046941, 0.043589, 0.040753, 0.037424, 0.031739, 0.02723, 0.025218, 0.026396, 0.027025", \
          "0.090717, 0.085384, 0.084543, 0.078703, 0.075155, 0.073042, 0.068257, 0.064128, 0.059163, 0.050246, 0.042272, 0.037123, 0.035454, 0.035623", \
          "0.11694, 0.11059, 0.10958, 0.10253, 0.098216, 0.095629, 0.089723, 0.084571, 0.078297, 0.066739, 0.05586, 0.048014, 0.043845, 0.043605", \
          "0.18931, 0.1806, 0.1792, 0.16933, 0.16317, 0.15944, 0.1508, 0.14311, 0.13354, 0.11514, 0.096462, 0.081116, 0.069768, 0.068333", \
          "0.29465, 0.28332, 0.28149, 0.26839, 0.26008, 0.255, 0.24308, 0.23229, 0.21859, 0.19129, 0.1619, 0.13572, 0.11351, 0.11022", \
          "0.33713, 0.32493, 0.32295, 0.30875, 0.29972, 0.29417, 0.28111, 0.26922, 0.25403, 0.22345, 0.18998, 0.15951, 0.13286, 0.12879" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "12.006, 12.796, 12.93, 13.941, 14.638, 15.087, 16.219, 17.351, 18.963, 22.941, 29.013, 37.42, 49.848, 52.595", \
          "13.104, 13.894, 14.028, 15.039, 15.734, 16.183, 17.311, 18.439, 20.043, 24, 30.034, 38.387, 50.74, 53.472", \
          "14.44, 15.242, 15.378, 16.4, 17.101, 17.553, 18.688, 19.819, 21.426, 25.377, 31.384, 39.685, 51.954, 54.667", \
          "15.129, 15.941, 16.078, 17.112, 17.819, 18.275, 19.417, 20.555, 22.168, 26.126, 32.129, 40.41, 52.639, 55.344", \
          "16.494, 17.333, 17.475, 18.538, 19.264, 19.73, 20.897, 22.055, 23.691, 27.684, 33.701, 41.962, 54.126, 56.813", \
          "17.792, 18.664, 18.811, 19.911, 20.66, 21.14, 22.339, 23.525, 25.195, 29.247, 35.309, 43.578, 55.702, 58.376", \
          "19.238, 20.148, 20.301, 21.448, 22.226, 22.724, 23.965, 25.189, 26.908, 31.052, 37.198, 45.513, 57.626, 60.29", \
          "19.618, 20.539, 20.693, 21.852, 22.638, 23.14, 24.393, 25.628, 27.361, 31.532, 37.706, 46.04, 58.155, 60.819", \
          "20.681, 21.627, 21.786, 22.975, 23.782, 24.298, 25.582, 26.846, 28.617, 32.868, 39.125, 47.522, 59.664, 62.326", \
          "21.769, 22.735, 22.898, 24.113, 24.937, 25.464, 26.776, 28.066, 29.873, 34.201, 40.547, 49.021, 61.207, 63.872", \
          "22.509, 23.484, 23.648, 24.875, 25.708, 26.24, 27.565, 28.87, 30.695, 35.066, 41.468, 49.993, 62.217, 64.886", \
          "24.1, 25.077, 25.241, 26.473, 27.31, 27.846, 29.18, 30.496, 32.339, 36.759, 43.234, 51.842, 64.139, 66.817", \
          "25.847, 26.795, 26.954, 28.153, 28.969, 29.493, 30.799, 32.091, 33.905, 38.276, 44.715, 53.311, 65.614, 68.294", \
          "26.453, 27.382, 27.539, 28.716, 29.519, 30.034, 31.321, 32.595, 34.386, 38.711, 45.101, 53.657, 65.931, 68.606" \
          );
        }
        cell_fall (delay_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "13.841, 14.946, 15.133, 16.548, 17.523, 18.151, 19.735, 21.318, 23.573, 29.138, 37.631, 49.389, 66.768, 70.609", \
          "15.269, 16.377, 16.564, 17.982, 18.955, 19.583, 21.164, 22.744, 24.991, 30.533, 38.982, 50.677, 67.969, 71.792", \
          "17.058, 18.183, 18.374, 19.809, 20.792, 21.425, 23.016, 24.602, 26.855, 32.392, 40.81, 52.442, 69.631, 73.432", \
          "18.01, 19.15, 19.343, 20.793, 21.785, 22.423, 24.025, 25.62, 27.88, 33.427, 41.84, 53.447, 70.586, 74.376", \
          "19.975, 21.153, 21.351, 22.842, 23.859, 24.511, 26.145, 27.766, 30.056, 35.646, 44.074, 55.651, 72.703, 76.47", \
          "21.976, 23.196, 23.402, 24.941, 25.988, 26.658, 28.333, 29.989, 32.322, 37.983, 46.46, 58.038, 75.027, 78.776", \
          "24.41, 25.681, 25.894, 27.492, 28.576, 29.27, 30.998, 32.702, 35.094, 40.865, 49.436, 61.053, 78.003, 81.735", \
          "25.096, 26.379, 26.594, 28.208, 29.301, 30.001, 31.744, 33.461, 35.87, 41.674, 50.276, 61.91, 78.857, 82.585", \
          "27.129, 28.444, 28.665, 30.318, 31.438, 32.154, 33.935, 35.689, 38.145, 44.044, 52.74, 64.436, 81.386, 85.107", \
          "29.419, 30.76, 30.986, 32.671, 33.812, 34.542, 36.358, 38.145, 40.645, 46.636, 55.433, 67.204, 84.178, 87.895", \
          "31.11, 32.462, 32.69, 34.39, 35.542, 36.279, 38.112, 39.916, 42.44, 48.484, 57.343, 69.166, 86.163, 89.878", \
          "35.143, 36.498, 36.726, 38.434, 39.594, 40.335, 42.183, 44.003, 46.551, 52.658, 61.604, 73.507, 90.543, 94.257", \
          "40.192, 41.515, 41.738, 43.41, 44.548, 45.277, 47.095, 48.89, 51.41, 57.471, 66.38, 78.26, 95.259, 98.963", \
          "42.081, 43.384, 43.604, 45.252, 46.375, 47.095, 48.892, 50.668, 53.163, 59.174, 68.031, 79.863, 96.815, 100.51" \
          );
        }
        rise_transition (delay_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "6.4209, 8.1156, 8.403, 10.578, 12.075, 13.042, 15.477, 17.914, 21.385, 29.955, 43.036, 61.147, 87.91, 93.825", \
          "6.575, 8.2555, 8.5408, 10.702, 12.191, 13.153, 15.579, 18.007, 21.469, 30.023, 43.09, 61.19, 87.945, 93.858", \
          "6.7963, 8.4566, 8.7389, 10.88, 12.357, 13.313, 15.724, 18.141, 21.589, 30.121, 43.168, 61.253, 87.995, 93.907", \
          "6.9279, 8.5764, 8.8568, 10.986, 12.457, 13.408, 15.811, 18.221, 21.662, 30.18, 43.215, 61.29, 88.025, 93.936", \
          "7.2314, 8.8529, 9.1293, 11.231, 12.686, 13.629, 16.013, 18.407, 21.829, 30.316, 43.323, 61.377, 88.095, 94.003", \
          "7.5849, 9.1758, 9.4475, 11.518, 12.956, 13.888, 16.249, 18.624, 22.025, 30.476, 43.451, 61.48, 88.178, 94.083", \
          "8.0714, 9.6216, 9.8871, 11.915, 13.329, 14.247, 16.577, 18.927, 22.298, 30.699, 43.628, 61.623, 88.293, 94.194", \
          "8.2183, 9.7566, 10.02, 12.036, 13.442, 14.356, 16.677, 19.019, 22.382, 30.767, 43.683, 61.666, 88.329, 94.228", \
          "8.6749, 10.177, 10.435, 12.413, 13.796, 14.697, 16.989, 19.308, 22.643, 30.98, 43.853, 61.804, 88.44, 94.335", \
          "9.2179, 10.68, 10.931, 12.865, 14.222, 15.107, 17.366, 19.656, 22.958, 31.239, 44.06, 61.971, 88.575, 94.466", \
          "9.6306, 11.064, 11.311, 13.211, 14.549, 15.423, 17.656, 19.925, 23.202, 31.439, 44.221, 62.101, 88.681, 94.568", \
          "10.626, 11.998, 12.235, 14.061, 15.353, 16.2, 18.372, 20.589, 23.806, 31.936, 44.622, 62.426, 88.945, 94.823", \
          "11.836, 13.152, 13.378, 15.124, 16.364, 17.179, 19.28, 21.435, 24.578, 32.577, 45.14, 62.848, 89.29, 95.156", \
          "12.266, 13.568, 13.791, 15.512, 16.735, 17.54, 19.615, 21.749, 24.865, 32.816, 45.335, 63.008, 89.42, 95.282" \
          );
        }
        fall_transition (delay_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "9.1883, 11.565, 11.968, 15.017, 17.115, 18.469, 21.881, 25.294, 30.155, 42.155, 60.468, 85.82, 123.28, 131.56", \
          "9.2939, 11.661, 12.062, 15.101, 17.193, 18.544, 21.949, 25.356, 30.21, 42.198, 60.501, 85.845, 123.3, 131.58", \
          "9.4469, 11.799, 12.199, 15.223, 17.307, 18.653, 22.048, 25.446, 30.29, 42.261, 60.548, 85.88, 123.33, 131.6", \
          "9.5385, 11.882, 12.28, 15.296, 17.375, 18.719, 22.107, 25.5, 30.338, 42.299, 60.577, 85.901, 123.34, 131.62", \
          "9.752, 12.076, 12.471, 15.466, 17.534, 18.871, 22.245, 25.625, 30.45, 42.387, 60.643, 85.951, 123.38, 131.65", \
          "10.005, 12.305, 12.696, 15.668, 17.722, 19.051, 22.408, 25.774, 30.582, 42.491, 60.721, 86.009, 123.42, 131.69", \
          "10.36, 12.627, 13.014, 15.952, 17.987, 19.305, 22.637, 25.984, 30.769, 42.637, 60.832, 86.091, 123.48, 131.75", \
          "10.469, 12.726, 13.111, 16.039, 18.068, 19.382, 22.707, 26.048, 30.826, 42.682, 60.866, 86.117, 123.5, 131.76", \
          "10.813, 13.039, 13.419, 16.314, 18.325, 19.629, 22.93, 26.251, 31.007, 42.824, 60.973, 86.197, 123.56, 131.82", \
          "11.234, 13.421, 13.795, 16.652, 18.64, 19.93, 23.203, 26.501, 31.229, 42.999, 61.104, 86.295, 123.63, 131.89", \
          "11.564, 13.721, 14.09, 16.916, 18.886, 20.167, 23.417, 26.696, 31.403, 43.136, 61.208, 86.372, 123.68, 131.94", \
          "12.398, 14.479, 14.837, 17.586, 19.511, 20.766, 23.96, 27.192, 31.844, 43.483, 61.469, 86.567, 123.82, 132.07", \
          "13.504, 15.487, 15.829, 18.476, 20.342, 21.563, 24.682, 27.852, 32.431, 43.945, 61.818, 86.827, 124.01, 132.25", \
          "13.929, 15.873, 16.21, 18.818, 20.662, 21.869, 24.959, 28.105, 32.658, 44.123, 61.953, 86.928, 124.09, 132.32" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A";
        rise_power (power_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "0.27922, 0.2793, 0.27931, 0.27944, 0.27952, 0.27958, 0.27972, 0.27987, 0.28008, 0.2806, 0.28139, 0.28248, 0.2841, 0.28446", \
          "0.2722, 0.27214, 0.27214, 0.2722, 0.27226, 0.27231, 0.27243, 0.27256, 0.27276, 0.27325, 0.27403, 0.27512, 0.27673, 0.27709", \
          "0.26873, 0.26844, 0.26842, 0.26833, 0.26833, 0.26834, 0.26841, 0.2685, 0.26866, 0.2691, 0.26984, 0.2709, 0.2725, 0.27285", \
          "0.26911, 0.26869, 0.26865, 0.26847, 0.26843, 0.26842, 0.26844, 0.2685, 0.26863, 0.26903, 0.26973, 0.27077, 0.27235, 0.27271", \
          "0.27445, 0.2738, 0.27372, 0.27332, 0.27317, 0.2731, 0.27301, 0.27298, 0.27302, 0.27329, 0.27389, 0.27486, 0.27639, 0.27674", \
          "0.28579, 0.28492, 0.28481, 0.28418, 0.2839, 0.28376, 0.28352, 0.28339, 0.2833, 0.28337, 0.28382, 0.28469, 0.28614, 0.28647", \
          "0.30682, 0.30573, 0.30558, 0.30469, 0.30426, 0.30403, 0.30359, 0.30329, 0.30301, 0.30278, 0.30296, 0.30363, 0.30493, 0.30524", \
          "0.31404, 0.3129, 0.31274, 0.31178, 0.3113, 0.31105, 0.31055, 0.31019, 0.30986, 0.30953, 0.30962, 0.31022, 0.31147, 0.31177", \
          "0.33838, 0.33711, 0.33693, 0.33578, 0.33517, 0.33484, 0.33417, 0.33367, 0.33315, 0.3325, 0.33229, 0.33265, 0.33371, 0.33398", \
          "0.37036, 0.36897, 0.36877, 0.36744, 0.3667, 0.36629, 0.36543, 0.36476, 0.36403, 0.36298, 0.36238, 0.36243, 0.36321, 0.36345", \
          "0.39652, 0.39505, 0.39483, 0.39339, 0.39257, 0.39211, 0.39112, 0.39032, 0.38944, 0.38808, 0.38717, 0.38694, 0.3875, 0.3877", \
          "0.46547, 0.46388, 0.46363, 0.46197, 0.46099, 0.46042, 0.45915, 0.45809, 0.45686, 0.45478, 0.45307, 0.45211, 0.45202, 0.45211", \
          "0.5607, 0.559, 0.55874, 0.55688, 0.55575, 0.55507, 0.55354, 0.55221, 0.5506, 0.54767, 0.54494, 0.54299, 0.54194, 0.54187", \
          "0.59801, 0.59629, 0.59601, 0.5941, 0.59292, 0.59222, 0.5906, 0.58918, 0.58745, 0.58423, 0.58114, 0.5788, 0.57736, 0.57723" \
          );
        }
        fall_power (power_template_14x14) {
          index_1 ("3.1, 10, 20, 26, 40, 56.6, 80, 87.2, 110, 138, 160, 216, 291, 320");
          index_2 ("0.17192, 0.402, 0.441, 0.736, 0.939, 1.07, 1.4, 1.73, 2.2, 3.36, 5.13, 7.58, 11.2, 12");
          values ( \
          "0.58327, 0.58244, 0.5823, 0.58123, 0.5805, 0.58002, 0.57881, 0.5776, 0.57587, 0.57156, 0.56493, 0.55569, 0.54195, 0.53891", \
          "0.56688, 0.56624, 0.56613, 0.5653, 0.56472, 0.56434, 0.56337, 0.56238, 0.56095, 0.55731, 0.55151, 0.54316, 0.53037, 0.5275", \
          "0.55711, 0.55668, 0.5566, 0.55602, 0.55561, 0.55534, 0.55465, 0.55393, 0.55287, 0.55009, 0.54548, 0.53853, 0.52743, 0.52487", \
          "0.55562, 0.55527, 0.55521, 0.55473, 0.55439, 0.55417, 0.55359, 0.55299, 0.55209, 0.54971, 0.54568, 0.53946, 0.5293, 0.52693", \
          "0.5588, 0.55858, 0.55854, 0.55823, 0.558, 0.55785, 0.55746, 0.55705, 0.55642, 0.55471, 0.55169, 0.54684, 0.53854, 0.53655", \
          "0.56904, 0.5689, 0.56888, 0.56868, 0.56854, 0.56844, 0.56819, 0.56791, 0.56749, 0.56629, 0.56408, 0.56037, 0.55373, 0.55211", \
          "0.58906, 0.58899, 0.58898, 0.58888, 0.58881, 0.58876, 0.58862, 0.58846, 0.58821, 0.58746, 0.58599, 0.58336, 0.5784, 0.57715", \
          "0.59596, 0.59591, 0.5959, 0.59583, 0.59577, 0.59572, 0.59561, 0.59548, 0.59527, 0.59462, 0.59332, 0.59095, 0.58639, 0.58523", \
          "0.61919, 0.61918, 0.61917, 0.61915, 0.61913, 0.61911, 0.61906, 0.61899, 0.61887, 0.61848, 0.6176, 0.61587, 0.61234, 0.61142", \
          "0.64952, 0.64954, 0.64955, 0.64957, 0.64957, 0.64958, 0.64957, 0.64956, 0.64952, 0.64934, 0.64882, 0.64765, 0.64506, 0.64435", \
          "0.6742, 0.67424, 0.67424, 0.67428, 0.67431, 0.67432, 0.67435, 0.67437, 0.67438, 0.67431, 0.674, 0.67316, 0.67112, 0.67055", \
          "0.73884, 0.73891, 0.73892, 0.739, 0.73905, 0.73909, 0.73916, 0.73923, 0.73932, 0.73947, 0.73952, 0.73926, 0.73821, 0.73788", \
          "0.82752, 0.82761, 0.82762, 0.82774, 0.82782, 0.82786, 0.82798, 0.82809, 0.82824, 0.82855, 0.82888, 0.82909, 0.82885, 0.82872", \
          "0.86215, 0.86225, 0.86226, 0.86239, 0.86247, 0.86252, 0.86265, 0.86277, 0.86293, 0.86329, 0.8637, 0.86403, 0.86403, 0.86395" \
          );
        }
      }
    }
  }

  cell (NAND2xp5_ASAP7_75t_SL) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 1904.9;
    leakage_power () {
      when : "!A & !B";
      value : 716.28;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 2011.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 2059.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 2832;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.54984;
      rise_capacitance : 0.55545;
      fall_capacitance : 0.54423;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.091376, -0.091355, -0.091306, -0.091276, -0.091301, -0.091295, -0.091259");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.096922, 0.094062, 0.093415, 0.093058, 0.092975, 0.093073, 0.093388");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.54451;
      rise_capacitance : 0.52668;
      fall_capacitance : 0.56233;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.11862, -0.11844, -0.11823, -0.11797, -0.11761, -0.11707, -0.11641");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.14233, 0.14225, 0.14214, 0.14205, 0.14196, 0.14178, 0.14139");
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
        cell_rise (delay_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "3.5864, 4.3974, 6.2401, 7.9054, 10.398, 14.163, 19.807, 23.632, 28.348, 34.147, 41.253", \
          "4.9474, 5.8519, 7.8282, 9.5658, 12.126, 15.952, 21.644, 25.489, 30.223, 36.037, 43.155", \
          "6.2782, 7.3214, 9.521, 11.394, 14.093, 18.05, 23.857, 27.751, 32.53, 38.383, 45.534", \
          "8.3634, 9.6336, 12.241, 14.394, 17.409, 21.698, 27.823, 31.865, 36.779, 42.756, 50.018", \
          "9.8575, 11.27, 14.15, 16.504, 19.767, 24.34, 30.762, 34.95, 40.006, 46.115, 53.499", \
          "11.814, 13.385, 16.569, 19.16, 22.725, 27.67, 34.512, 38.918, 44.191, 50.512, 58.096", \
          "14.438, 16.184, 19.7, 22.551, 26.463, 31.859, 39.247, 43.955, 49.542, 56.179, 64.073", \
          "18.055, 20.005, 23.885, 27.014, 31.303, 37.212, 45.266, 50.363, 56.372, 63.453, 71.803", \
          "23.038, 25.231, 29.515, 32.936, 37.615, 44.064, 52.856, 58.41, 64.935, 72.585, 81.543", \
          "26.257, 28.594, 33.106, 36.683, 41.563, 48.289, 57.469, 63.271, 70.085, 78.064, 87.386", \
          "30.059, 32.56, 37.321, 41.062, 46.146, 53.149, 62.72, 68.776, 75.89, 84.218, 93.935" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "3.0266, 3.8159, 5.6142, 7.2413, 9.6778, 13.359, 18.877, 22.617, 27.228, 32.898, 39.845", \
          "3.3449, 4.1966, 6.0837, 7.7589, 10.241, 13.962, 19.513, 23.266, 27.889, 33.57, 40.525", \
          "3.4843, 4.4427, 6.4927, 8.2613, 10.835, 14.639, 20.26, 24.042, 28.691, 34.394, 41.368", \
          "3.3001, 4.4674, 6.8706, 8.8623, 11.67, 15.701, 21.523, 25.393, 30.121, 35.894, 42.929", \
          "2.9165, 4.2325, 6.9075, 9.0855, 12.102, 16.35, 22.376, 26.34, 31.154, 37.004, 44.108", \
          "2.2055, 3.697, 6.7076, 9.1288, 12.432, 16.996, 23.337, 27.451, 32.407, 38.388, 45.61", \
          "1.031, 2.7238, 6.1285, 8.8479, 12.52, 17.514, 24.314, 28.658, 33.837, 40.03, 47.448", \
          "-0.80479, 1.1195, 4.9775, 8.0467, 12.168, 17.715, 25.146, 29.822, 35.337, 41.859, 49.592", \
          "-3.5254, -1.3325, 3.037, 6.4983, 11.131, 17.333, 25.559, 30.677, 36.656, 43.651, 51.855", \
          "-5.3417, -2.993, 1.6637, 5.3401, 10.252, 16.819, 25.502, 30.886, 37.149, 44.445, 52.957", \
          "-7.5204, -4.9986, -0.030432, 3.874, 9.0791, 16.028, 25.2, 30.872, 37.453, 45.09, 53.959" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "5.0996, 6.9025, 11.029, 14.773, 20.39, 28.887, 41.632, 50.274, 60.931, 74.036, 90.094", \
          "6.5552, 8.3587, 12.485, 16.23, 21.847, 30.344, 43.09, 51.731, 62.388, 75.494, 91.552", \
          "8.4415, 10.247, 14.376, 18.121, 23.739, 32.236, 44.982, 53.624, 64.281, 77.387, 93.445", \
          "12.2, 14.013, 18.15, 21.899, 27.519, 36.018, 48.766, 57.407, 68.065, 81.172, 97.23", \
          "15.306, 17.129, 21.276, 25.029, 30.653, 39.155, 51.904, 60.547, 71.205, 84.312, 100.37", \
          "19.662, 21.506, 25.674, 29.435, 35.066, 43.573, 56.326, 64.97, 75.63, 88.737, 104.8", \
          "25.763, 27.648, 31.857, 35.635, 41.279, 49.797, 62.557, 71.204, 81.866, 94.976, 111.04", \
          "34.365, 36.333, 40.625, 44.437, 50.108, 58.646, 71.422, 80.074, 90.741, 103.86, 119.92", \
          "46.273, 48.404, 52.861, 56.741, 62.466, 71.045, 83.85, 92.515, 103.19, 116.31, 132.38", \
          "53.923, 56.191, 60.786, 64.722, 70.492, 79.105, 91.936, 100.61, 111.29, 124.42, 140.5", \
          "62.886, 65.347, 70.137, 74.152, 79.985, 88.647, 101.51, 110.2, 120.9, 134.03, 150.12" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "3.7723, 5.5478, 9.6122, 13.301, 18.836, 27.211, 39.777, 48.298, 58.809, 71.736, 87.576", \
          "5.027, 6.7902, 10.829, 14.496, 20.003, 28.342, 40.865, 49.362, 59.848, 72.749, 88.565", \
          "6.6566, 8.4037, 12.408, 16.049, 21.518, 29.81, 42.277, 50.743, 61.197, 74.066, 89.849", \
          "9.9157, 11.631, 15.567, 19.153, 24.549, 32.747, 45.101, 53.506, 63.895, 76.698, 92.417", \
          "12.621, 14.309, 18.19, 21.729, 27.064, 35.184, 47.445, 55.798, 66.134, 78.884, 94.548", \
          "16.434, 18.085, 21.886, 25.361, 30.61, 38.62, 50.749, 59.03, 69.291, 81.964, 97.553", \
          "21.812, 23.409, 27.099, 30.483, 35.611, 43.465, 55.409, 63.588, 73.743, 86.308, 101.79", \
          "29.47, 30.992, 34.523, 37.777, 42.733, 50.366, 62.046, 70.08, 80.083, 92.495, 107.82", \
          "40.226, 41.641, 44.949, 48.021, 52.734, 60.057, 71.366, 79.196, 88.987, 101.18, 116.3", \
          "47.233, 48.579, 51.741, 54.695, 59.25, 66.371, 77.438, 85.135, 94.788, 106.84, 121.82", \
          "55.543, 56.808, 59.798, 62.61, 66.978, 73.859, 84.64, 92.179, 101.67, 113.56, 128.37" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "0.40501, 0.40511, 0.40554, 0.40607, 0.40695, 0.4084, 0.41067, 0.41224, 0.41419, 0.41661, 0.41959", \
          "0.42556, 0.42312, 0.41959, 0.4178, 0.41638, 0.4157, 0.41617, 0.41697, 0.41824, 0.42006, 0.42253", \
          "0.47132, 0.46481, 0.45418, 0.44773, 0.44128, 0.43557, 0.43145, 0.4302, 0.42961, 0.42978, 0.4308", \
          "0.58935, 0.57633, 0.55278, 0.53672, 0.51877, 0.50029, 0.48331, 0.47591, 0.46951, 0.46431, 0.46047", \
          "0.69863, 0.68185, 0.65009, 0.62727, 0.60051, 0.57127, 0.54241, 0.52895, 0.51657, 0.50565, 0.49646", \
          "0.86004, 0.83957, 0.79922, 0.76885, 0.73157, 0.68853, 0.64321, 0.62086, 0.59941, 0.57948, 0.56159", \
          "1.0945, 1.0707, 1.022, 0.98385, 0.93506, 0.87581, 0.80952, 0.77512, 0.74085, 0.70766, 0.67648", \
          "1.4345, 1.4077, 1.3515, 1.3059, 1.2454, 1.1685, 1.0775, 1.028, 0.97683, 0.92545, 0.87521", \
          "1.9169, 1.8877, 1.8251, 1.7729, 1.7015, 1.6072, 1.4899, 1.4232, 1.352, 1.278, 1.203", \
          "2.2327, 2.2025, 2.1371, 2.0819, 2.0056, 1.9029, 1.7722, 1.6965, 1.6145, 1.5277, 1.4381", \
          "2.608, 2.5769, 2.5091, 2.4512, 2.3703, 2.2597, 2.1161, 2.0313, 1.9382, 1.838, 1.7329" \
          );
        }
        fall_power (power_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "-0.046323, -0.046345, -0.046097, -0.045744, -0.045135, -0.044142, -0.042595, -0.041531, -0.040209, -0.038576, -0.03657", \
          "-0.041641, -0.044548, -0.047865, -0.049214, -0.050081, -0.050296, -0.049674, -0.048979, -0.047973, -0.046607, -0.044823", \
          "-0.0066058, -0.014582, -0.025186, -0.030465, -0.035007, -0.038419, -0.040376, -0.040743, -0.040658, -0.040081, -0.038966", \
          "0.097206, 0.080233, 0.054248, 0.039314, 0.024777, 0.011825, 0.001561, -0.0023996, -0.0055189, -0.007749, -0.0090559", \
          "0.19685, 0.17427, 0.13723, 0.1144, 0.090882, 0.06857, 0.049501, 0.041537, 0.034747, 0.029221, 0.025008", \
          "0.34589, 0.31752, 0.2679, 0.23518, 0.19952, 0.16355, 0.13069, 0.11614, 0.10315, 0.091914, 0.082556", \
          "0.56402, 0.53011, 0.46731, 0.42323, 0.37249, 0.31809, 0.26504, 0.24031, 0.21738, 0.19671, 0.1786", \
          "0.88171, 0.84281, 0.76714, 0.71098, 0.64293, 0.56546, 0.48484, 0.44527, 0.40726, 0.37171, 0.33934", \
          "1.3336, 1.2906, 1.2033, 1.1355, 1.0494, 0.94589, 0.83113, 0.7719, 0.71298, 0.65589, 0.602", \
          "1.6298, 1.5849, 1.4925, 1.4191, 1.3241, 1.2068, 1.0729, 1.002, 0.93024, 0.85946, 0.79143", \
          "1.982, 1.9355, 1.8383, 1.7598, 1.6562, 1.5252, 1.3713, 1.2878, 1.2019, 1.1155, 1.0311" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "3.0439, 3.8665, 5.7272, 7.4045, 9.9122, 13.698, 19.369, 27.951, 33.777, 40.915", \
          "4.2013, 5.1601, 7.2065, 8.9801, 11.576, 15.437, 21.168, 29.796, 35.64, 42.793", \
          "5.2147, 6.3675, 8.7148, 10.664, 13.434, 17.455, 23.322, 32.057, 37.946, 45.137", \
          "6.6288, 8.0966, 10.992, 13.302, 16.468, 20.893, 27.134, 36.194, 42.222, 49.535", \
          "7.5607, 9.2297, 12.493, 15.068, 18.547, 23.319, 29.913, 39.304, 45.482, 52.931", \
          "8.7261, 10.625, 14.312, 17.2, 21.068, 26.301, 33.398, 43.294, 49.711, 57.385", \
          "10.237, 12.403, 16.566, 19.808, 24.13, 29.932, 37.693, 48.313, 55.094, 63.12", \
          "12.274, 14.764, 19.473, 23.108, 27.938, 34.4, 42.986, 54.576, 61.876, 70.425", \
          "15.044, 17.937, 23.285, 27.352, 32.727, 39.905, 49.426, 62.203, 70.178, 79.439", \
          "16.822, 19.963, 25.684, 29.99, 35.656, 43.211, 53.235, 66.677, 75.049, 84.741", \
          "18.916, 22.342, 28.481, 33.046, 39.015, 46.955, 57.491, 71.629, 80.427, 90.594" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "2.9503, 3.7603, 5.5886, 7.2345, 9.6934, 13.404, 18.96, 27.366, 33.073, 40.064", \
          "3.7747, 4.7469, 6.8046, 8.5733, 11.147, 14.957, 20.594, 29.062, 34.794, 41.805", \
          "4.2577, 5.4436, 7.8502, 9.8321, 12.624, 16.641, 22.458, 31.074, 36.866, 43.93", \
          "4.5682, 6.0761, 9.0708, 11.461, 14.718, 19.229, 25.522, 34.564, 40.543, 47.774", \
          "4.5872, 6.292, 9.6626, 12.334, 15.938, 20.851, 27.571, 37.031, 43.205, 50.616", \
          "4.4756, 6.4027, 10.193, 13.186, 17.203, 22.626, 29.929, 40.005, 46.481, 54.18", \
          "4.1985, 6.3831, 10.641, 13.987, 18.469, 24.495, 32.536, 43.455, 50.37, 58.506", \
          "3.704, 6.2027, 10.997, 14.731, 19.719, 26.42, 35.334, 47.333, 54.849, 63.606", \
          "2.931, 5.8256, 11.253, 15.416, 20.942, 28.354, 38.222, 51.48, 59.74, 69.303", \
          "2.4049, 5.544, 11.346, 15.748, 21.563, 29.346, 39.713, 53.655, 62.337, 72.371", \
          "1.769, 5.1904, 11.415, 16.078, 22.195, 30.356, 41.228, 55.871, 64.995, 75.535" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "3.6137, 5.421, 9.5567, 13.31, 18.939, 27.455, 40.228, 59.569, 72.704, 88.797", \
          "5.0105, 6.8262, 10.969, 14.724, 20.355, 28.873, 41.647, 60.989, 74.124, 90.218", \
          "6.7863, 8.6243, 12.787, 16.55, 22.187, 30.709, 43.486, 62.83, 75.966, 92.06", \
          "10.239, 12.145, 16.375, 20.166, 25.824, 34.362, 47.152, 66.504, 79.643, 95.74", \
          "13.032, 15.006, 19.311, 23.133, 28.818, 37.376, 50.181, 69.544, 82.687, 98.788", \
          "16.891, 18.966, 23.392, 27.271, 33.003, 41.6, 54.433, 73.817, 86.968, 103.08", \
          "22.227, 24.441, 29.054, 33.027, 38.842, 47.507, 60.394, 79.817, 92.984, 109.1", \
          "29.692, 32.084, 36.968, 41.09, 47.045, 55.832, 68.816, 88.315, 101.51, 117.66", \
          "40.022, 42.619, 47.86, 52.201, 58.377, 67.367, 80.523, 100.16, 113.41, 129.6", \
          "46.694, 49.401, 54.854, 59.335, 65.661, 74.797, 88.08, 107.82, 121.12, 137.35", \
          "54.571, 57.389, 63.069, 67.712, 74.216, 83.532, 96.979, 116.86, 130.21, 146.49" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "4.12, 5.9118, 10.012, 13.733, 19.314, 27.757, 40.422, 59.598, 72.62, 88.576", \
          "5.4398, 7.2395, 11.347, 15.071, 20.654, 29.099, 41.765, 60.942, 73.964, 89.921", \
          "7.1139, 8.9345, 13.063, 16.795, 22.385, 30.835, 43.504, 62.683, 75.707, 91.664", \
          "10.359, 12.243, 16.439, 20.201, 25.815, 34.284, 46.967, 66.156, 79.184, 95.144", \
          "12.976, 14.922, 19.194, 22.99, 28.633, 37.125, 49.826, 69.028, 82.061, 98.025", \
          "16.583, 18.622, 23.015, 26.87, 32.565, 41.1, 53.834, 73.061, 86.103, 102.08", \
          "21.56, 23.725, 28.3, 32.253, 38.038, 46.649, 59.445, 78.718, 91.779, 107.77", \
          "28.507, 30.833, 35.668, 39.772, 45.705, 54.451, 67.357, 86.718, 99.813, 115.83", \
          "38.103, 40.614, 45.783, 50.105, 56.266, 65.231, 78.328, 97.845, 111, 127.08", \
          "44.295, 46.904, 52.268, 56.727, 63.04, 72.159, 85.396, 105.03, 118.24, 134.36", \
          "51.6, 54.307, 59.881, 64.494, 70.986, 80.292, 93.707, 113.5, 126.77, 142.95" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_11x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "0.32251, 0.32302, 0.32472, 0.32651, 0.32936, 0.33381, 0.34061, 0.35099, 0.35807, 0.36676", \
          "0.33248, 0.32903, 0.32527, 0.3242, 0.32441, 0.3266, 0.3316, 0.34061, 0.34714, 0.35536", \
          "0.37304, 0.36474, 0.35267, 0.34639, 0.34121, 0.33826, 0.33877, 0.34411, 0.34913, 0.35604", \
          "0.48016, 0.46571, 0.44089, 0.42501, 0.40843, 0.39305, 0.38137, 0.37567, 0.37583, 0.3784", \
          "0.57762, 0.56017, 0.5282, 0.50615, 0.48139, 0.45601, 0.43337, 0.41674, 0.41177, 0.40959", \
          "0.71964, 0.6995, 0.66062, 0.63209, 0.59803, 0.56026, 0.5228, 0.4901, 0.47714, 0.46729", \
          "0.92377, 0.90137, 0.85625, 0.82141, 0.77764, 0.72581, 0.66993, 0.61533, 0.59074, 0.56928", \
          "1.2176, 1.1934, 1.1429, 1.1023, 1.0491, 0.98243, 0.90539, 0.82312, 0.78277, 0.74481", \
          "1.6327, 1.607, 1.5522, 1.5067, 1.445, 1.3642, 1.2651, 1.1512, 1.0915, 1.0323", \
          "1.9038, 1.8775, 1.8209, 1.7732, 1.7077, 1.6202, 1.5102, 1.3796, 1.3091, 1.2376", \
          "2.2257, 2.1989, 2.1407, 2.0911, 2.0221, 1.9284, 1.8079, 1.6605, 1.5788, 1.4941" \
          );
        }
        fall_power (power_template_11x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "-0.051244, -0.051212, -0.050862, -0.050423, -0.04969, -0.048515, -0.046698, -0.043904, -0.041996, -0.039652", \
          "-0.045014, -0.047693, -0.050691, -0.051851, -0.052505, -0.052463, -0.051515, -0.049365, -0.047707, -0.045573", \
          "-0.011028, -0.018469, -0.028311, -0.033163, -0.037269, -0.040231, -0.041704, -0.041418, -0.040502, -0.038994", \
          "0.084, 0.068108, 0.043818, 0.029898, 0.016403, 0.0044802, -0.0047965, -0.010895, -0.012615, -0.013384", \
          "0.17373, 0.15257, 0.1179, 0.09656, 0.074631, 0.053915, 0.036368, 0.023061, 0.018245, 0.014747", \
          "0.30725, 0.28065, 0.23416, 0.20353, 0.1702, 0.13665, 0.10615, 0.080835, 0.070654, 0.062322", \
          "0.50213, 0.47033, 0.41146, 0.37016, 0.32266, 0.27181, 0.22234, 0.17813, 0.15908, 0.14253", \
          "0.78558, 0.74909, 0.67813, 0.62548, 0.56172, 0.4892, 0.41383, 0.34152, 0.3085, 0.27855", \
          "1.1885, 1.1481, 1.0663, 1.0026, 0.92198, 0.82498, 0.71755, 0.60712, 0.55387, 0.50371", \
          "1.4525, 1.4104, 1.3237, 1.2548, 1.1658, 1.0559, 0.93043, 0.79699, 0.73088, 0.66744", \
          "1.7664, 1.7228, 1.6316, 1.5579, 1.4608, 1.3381, 1.1938, 1.0352, 0.9545, 0.87562" \
          );
        }
      }
    }
  }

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
    cell_leakage_power : 20.764;
    leakage_power () {
      when : "!A & !B";
      value : 23.928;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 25.866;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 24.512;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 8.7482;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30074;
      rise_capacitance : 0.30707;
      fall_capacitance : 0.29440;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "B";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.038849, -0.040736, -0.04175, -0.042592, -0.043332, -0.043998, -0.044617, -0.044969");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.041887, 0.042162, 0.042613, 0.043162, 0.043735, 0.044344, 0.044951, 0.045314");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30938;
      rise_capacitance : 0.31797;
      fall_capacitance : 0.30080;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "A";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-1.9513e-07, -2.1753e-07, 9.4445e-07, 1.206e-06, 2.1242e-06, 3.2412e-06, 5.6874e-06, 8.4169e-06");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("1.057e-06, 1.1459e-06, 1.4629e-07, -1.2389e-07, -2.307e-07, 3.0815e-07, 9.5333e-07, 1.224e-06");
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
        cell_rise (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "8.0238, 9.0979, 10.75, 13.268, 17.119, 23.07, 32.093, 46.038, 67.308, 100.11, 150.32", \
          "9.3504, 10.471, 12.177, 14.753, 18.661, 24.665, 33.731, 47.709, 69.003, 101.82, 152.05", \
          "11.079, 12.301, 14.128, 16.838, 20.88, 27.009, 36.18, 50.242, 71.598, 104.46, 154.72", \
          "13.693, 15.153, 17.28, 20.335, 24.745, 31.232, 40.719, 55.043, 76.599, 109.61, 159.97", \
          "15.319, 16.979, 19.366, 22.735, 27.497, 34.347, 44.17, 58.784, 80.572, 113.75, 164.24", \
          "17.109, 19.03, 21.767, 25.575, 30.849, 38.257, 48.621, 63.727, 85.919, 119.42, 170.13", \
          "19.03, 21.273, 24.452, 28.833, 34.811, 43.025, 54.222, 70.124, 93.005, 127.06, 178.2", \
          "21.093, 23.718, 27.428, 32.519, 39.405, 48.723, 61.132, 78.276, 102.3, 137.32, 189.23", \
          "23.312, 26.371, 30.686, 36.596, 44.566, 55.266, 69.301, 88.234, 114.02, 150.65, 203.87", \
          "25.83, 29.387, 34.39, 41.226, 50.434, 62.777, 78.862, 100.23, 128.61, 167.77, 223.23", \
          "27.504, 31.389, 36.835, 44.259, 54.248, 67.64, 85.085, 108.16, 138.48, 179.67, 237.01", \
          "29.389, 33.637, 39.565, 47.616, 58.424, 72.915, 91.811, 116.77, 149.36, 193.02, 252.79" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "8.0049, 8.9382, 10.372, 12.554, 15.888, 21.034, 28.832, 40.879, 59.248, 87.57, 130.93", \
          "10.08, 11.081, 12.597, 14.871, 18.297, 23.531, 31.402, 43.508, 61.921, 90.275, 133.65", \
          "12.677, 13.823, 15.52, 18.003, 21.653, 27.105, 35.169, 47.434, 65.969, 94.413, 137.86", \
          "16.508, 17.959, 20.06, 23.041, 27.258, 33.309, 41.938, 54.7, 73.634, 102.38, 146.05", \
          "18.933, 20.61, 23.024, 26.411, 31.123, 37.733, 46.927, 60.219, 79.604, 108.71, 152.64", \
          "21.742, 23.69, 26.486, 30.388, 35.76, 43.162, 53.207, 67.347, 87.49, 117.23, 161.65", \
          "25.048, 27.3, 30.536, 35.05, 41.241, 49.683, 60.926, 76.345, 97.708, 128.52, 173.8", \
          "29.095, 31.683, 35.406, 40.61, 47.756, 57.479, 70.301, 87.539, 110.77, 143.35, 190.13", \
          "34.172, 37.121, 41.365, 47.307, 55.492, 66.663, 81.383, 100.98, 126.86, 162.12, 211.35", \
          "40.871, 44.224, 49.038, 55.771, 65.062, 77.799, 94.669, 117.14, 146.51, 185.64, 238.71", \
          "45.803, 49.421, 54.599, 61.824, 71.784, 85.464, 103.65, 127.97, 159.73, 201.72, 257.8", \
          "51.709, 55.623, 61.198, 68.945, 79.597, 94.233, 113.76, 139.99, 174.35, 219.61, 279.35" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "9.9966, 12.228, 15.672, 20.939, 29.016, 41.524, 60.513, 89.884, 134.7, 203.82, 309.65", \
          "10.814, 13.049, 16.496, 21.765, 29.844, 42.354, 61.344, 90.715, 135.53, 204.65, 310.49", \
          "12.062, 14.307, 17.763, 23.041, 31.128, 43.643, 62.637, 92.011, 136.83, 205.95, 311.79", \
          "14.462, 16.742, 20.235, 25.545, 33.659, 46.196, 65.206, 94.592, 139.42, 208.55, 314.38", \
          "16.364, 18.688, 22.225, 27.576, 35.725, 48.29, 67.321, 96.722, 141.56, 210.69, 316.54", \
          "18.924, 21.325, 24.942, 30.37, 38.585, 51.204, 70.276, 99.706, 144.56, 213.71, 319.56", \
          "22.321, 24.856, 28.616, 34.183, 42.522, 55.242, 74.392, 103.88, 148.78, 217.95, 323.82", \
          "26.805, 29.561, 33.567, 39.379, 47.943, 60.856, 80.155, 109.75, 154.73, 223.96, 329.87", \
          "32.547, 35.644, 40.044, 46.268, 55.225, 68.484, 88.059, 117.87, 163, 232.34, 338.32", \
          "39.91, 43.502, 48.503, 55.389, 65.011, 78.88, 98.962, 129.17, 174.59, 244.14, 350.27", \
          "45.079, 49.037, 54.5, 61.92, 72.102, 86.509, 107.05, 137.64, 183.34, 253.09, 359.36", \
          "50.993, 55.37, 61.383, 69.46, 80.359, 95.48, 116.66, 147.76, 193.87, 263.92, 370.39" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "9.2297, 11.031, 13.809, 18.057, 24.57, 34.655, 49.964, 73.641, 109.77, 165.49, 250.81", \
          "10.452, 12.269, 15.062, 19.325, 25.85, 35.945, 51.262, 74.945, 111.08, 166.8, 252.12", \
          "12.217, 14.076, 16.917, 21.224, 27.789, 37.916, 53.258, 76.959, 113.1, 168.84, 254.16", \
          "15.33, 17.32, 20.306, 24.761, 31.463, 41.708, 57.142, 80.913, 117.11, 172.88, 258.22", \
          "17.602, 19.721, 22.858, 27.473, 34.331, 44.716, 60.263, 84.122, 120.38, 176.19, 261.57", \
          "20.467, 22.774, 26.141, 31.013, 38.133, 48.762, 64.515, 88.538, 124.92, 180.82, 266.26", \
          "24.043, 26.604, 30.299, 35.557, 43.093, 54.132, 70.245, 94.566, 131.17, 187.24, 272.8", \
          "28.541, 31.42, 35.548, 41.349, 49.51, 61.206, 77.932, 102.78, 139.81, 196.19, 281.98", \
          "34.169, 37.409, 42.054, 48.549, 57.569, 70.235, 87.93, 113.67, 151.44, 208.4, 294.61", \
          "41.448, 45.066, 50.285, 57.602, 67.721, 81.736, 100.89, 128.07, 167.11, 225.12, 312.12", \
          "46.7, 50.535, 56.096, 63.927, 74.776, 89.749, 110.01, 138.36, 178.49, 237.43, 325.16", \
          "52.9, 56.941, 62.836, 71.189, 82.81, 98.85, 120.41, 150.21, 191.75, 251.94, 340.7" \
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
          "0.20248, 0.20255, 0.20265, 0.20281, 0.20305, 0.20343, 0.204, 0.20488, 0.20623, 0.20831, 0.21149", \
          "0.20219, 0.20225, 0.20235, 0.2025, 0.20274, 0.2031, 0.20366, 0.20453, 0.20587, 0.20794, 0.21112", \
          "0.20189, 0.20195, 0.20203, 0.20216, 0.20237, 0.2027, 0.20322, 0.20406, 0.20537, 0.20741, 0.21057", \
          "0.20178, 0.2018, 0.20184, 0.2019, 0.20202, 0.20225, 0.20265, 0.20337, 0.20455, 0.20649, 0.20957", \
          "0.20208, 0.20206, 0.20205, 0.20204, 0.20207, 0.20218, 0.20245, 0.20301, 0.20405, 0.20587, 0.20884", \
          "0.20296, 0.20289, 0.20279, 0.20268, 0.20255, 0.20247, 0.2025, 0.20281, 0.2036, 0.20518, 0.20795", \
          "0.20488, 0.20473, 0.20452, 0.20424, 0.20388, 0.2035, 0.20317, 0.20305, 0.2034, 0.20456, 0.20697", \
          "0.20856, 0.2083, 0.20793, 0.20742, 0.20675, 0.20593, 0.20504, 0.20426, 0.20388, 0.20432, 0.20608", \
          "0.21491, 0.21453, 0.21397, 0.21318, 0.2121, 0.21069, 0.20904, 0.20728, 0.2058, 0.20507, 0.20572", \
          "0.22536, 0.22483, 0.22405, 0.22293, 0.22136, 0.21924, 0.2166, 0.21353, 0.21044, 0.20791, 0.20674", \
          "0.23401, 0.2334, 0.23249, 0.23117, 0.22929, 0.22671, 0.22341, 0.21942, 0.21515, 0.21122, 0.20856", \
          "0.24505, 0.24436, 0.24332, 0.24179, 0.23961, 0.23655, 0.23255, 0.22755, 0.22194, 0.21633, 0.21182" \
          );
        }
        fall_power (power_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "-0.034239, -0.034174, -0.034074, -0.03392, -0.033685, -0.03332, -0.032764, -0.031904, -0.030591, -0.028563, -0.025458", \
          "-0.034617, -0.034557, -0.034462, -0.034317, -0.034092, -0.033739, -0.033197, -0.03235, -0.031048, -0.029031, -0.025934", \
          "-0.035016, -0.034968, -0.034892, -0.034772, -0.034578, -0.034263, -0.033763, -0.032959, -0.031696, -0.029713, -0.026642", \
          "-0.035227, -0.035221, -0.035204, -0.035163, -0.035074, -0.034888, -0.034533, -0.033881, -0.032762, -0.030904, -0.027935", \
          "-0.034931, -0.034967, -0.035012, -0.035057, -0.035081, -0.03504, -0.03485, -0.034376, -0.033431, -0.031729, -0.028888", \
          "-0.033957, -0.034059, -0.0342, -0.034381, -0.034588, -0.034783, -0.034872, -0.034708, -0.034073, -0.032656, -0.030055", \
          "-0.031761, -0.031959, -0.03224, -0.03262, -0.033103, -0.033662, -0.034198, -0.034547, -0.034442, -0.033533, -0.031372", \
          "-0.027487, -0.027812, -0.028283, -0.028938, -0.029809, -0.030901, -0.032111, -0.033269, -0.034042, -0.034008, -0.032637", \
          "-0.020043, -0.020523, -0.021227, -0.022225, -0.023593, -0.025388, -0.027528, -0.029861, -0.031979, -0.033361, -0.033333", \
          "-0.0077545, -0.0084071, -0.0093752, -0.010771, -0.01273, -0.01539, -0.018729, -0.022657, -0.02672, -0.030286, -0.032457", \
          "0.0024489, 0.0016924, 0.00056404, -0.0010754, -0.0034042, -0.0066219, -0.01076, -0.015802, -0.021295, -0.026557, -0.030532", \
          "0.015489, 0.01463, 0.013343, 0.011459, 0.0087554, 0.0049615, -2.4967e-05, -0.0062906, -0.013417, -0.020704, -0.026934" \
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
          "7.9108, 8.9998, 10.669, 13.206, 17.077, 23.05, 32.097, 46.071, 67.38, 100.23, 150.53", \
          "9.6834, 10.863, 12.638, 15.288, 19.27, 25.343, 34.471, 48.509, 69.864, 102.75, 153.07", \
          "11.791, 13.153, 15.152, 18.051, 22.289, 28.604, 37.939, 52.144, 73.624, 106.6, 156.98", \
          "14.66, 16.396, 18.877, 22.352, 27.228, 34.195, 44.127, 58.844, 80.727, 114.01, 164.61", \
          "16.322, 18.332, 21.181, 25.123, 30.549, 38.12, 48.647, 63.909, 86.246, 119.88, 170.74", \
          "18.101, 20.441, 23.742, 28.274, 34.434, 42.858, 54.28, 70.412, 93.512, 127.77, 179.11", \
          "20.018, 22.737, 26.566, 31.803, 38.874, 48.423, 61.105, 78.553, 102.88, 138.21, 190.39", \
          "22.165, 25.319, 29.748, 35.795, 43.939, 54.878, 69.229, 88.555, 114.78, 151.86, 205.51", \
          "24.652, 28.303, 33.404, 40.345, 49.679, 62.206, 78.573, 100.35, 129.26, 169.03, 225.1", \
          "27.739, 31.986, 37.869, 45.814, 56.453, 70.727, 89.403, 114.19, 146.68, 190.35, 250.22", \
          "29.936, 34.593, 41.002, 49.598, 61.054, 76.402, 96.51, 123.24, 158.2, 204.76, 267.64", \
          "32.518, 37.65, 44.654, 53.966, 66.291, 82.747, 104.33, 133.09, 170.74, 220.63, 287.18" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "7.3295, 8.269, 9.7071, 11.889, 15.215, 20.34, 28.098, 40.075, 58.335, 86.484, 129.58", \
          "9.2619, 10.299, 11.852, 14.16, 17.611, 22.851, 30.704, 42.757, 61.072, 89.262, 132.38", \
          "11.559, 12.784, 14.571, 17.147, 20.879, 26.393, 34.484, 46.733, 65.197, 93.496, 136.69", \
          "14.777, 16.367, 18.634, 21.797, 26.197, 32.415, 41.171, 54.007, 72.946, 101.61, 145.07", \
          "16.758, 18.606, 21.224, 24.84, 29.791, 36.633, 46.028, 59.47, 78.928, 108.01, 151.78", \
          "19.037, 21.189, 24.229, 28.401, 34.06, 41.754, 52.075, 66.456, 86.768, 116.57, 160.91", \
          "21.732, 24.233, 27.756, 32.579, 39.09, 47.863, 59.441, 75.189, 96.835, 127.84, 173.16", \
          "25.075, 27.978, 32.053, 37.615, 45.107, 55.171, 68.344, 85.965, 109.59, 142.5, 189.49", \
          "29.334, 32.708, 37.411, 43.792, 52.361, 63.86, 78.892, 98.858, 125.17, 160.91, 210.55", \
          "35.034, 38.987, 44.44, 51.762, 61.52, 74.581, 91.68, 114.4, 144.15, 183.82, 237.49", \
          "39.266, 43.628, 49.597, 57.543, 68.06, 82.084, 100.45, 124.9, 156.93, 199.41, 256.17", \
          "44.359, 49.199, 55.76, 64.408, 75.746, 90.776, 110.43, 136.67, 171.13, 216.76, 277.18" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "10.092, 12.32, 15.758, 21.014, 29.074, 41.554, 60.5, 89.803, 134.52, 203.48, 309.07", \
          "11.294, 13.535, 16.986, 22.253, 30.323, 42.81, 61.762, 91.069, 135.78, 204.75, 310.34", \
          "13.052, 15.334, 18.824, 24.129, 32.229, 44.742, 63.712, 93.032, 137.76, 206.73, 312.32", \
          "16.211, 18.62, 22.244, 27.677, 35.89, 48.494, 67.533, 96.904, 141.66, 210.66, 316.27", \
          "18.547, 21.089, 24.861, 30.439, 38.786, 51.503, 70.63, 100.07, 144.87, 213.9, 319.53", \
          "21.506, 24.256, 28.266, 34.092, 42.672, 55.594, 74.884, 104.44, 149.34, 218.43, 324.11", \
          "25.192, 28.242, 32.614, 38.836, 47.81, 61.092, 80.678, 110.47, 155.54, 224.75, 330.51", \
          "29.771, 33.227, 38.115, 44.936, 54.544, 68.437, 88.551, 118.77, 164.16, 233.61, 339.53", \
          "35.37, 39.32, 44.878, 52.529, 63.078, 77.94, 98.94, 129.92, 175.9, 245.78, 352.02", \
          "42.382, 46.894, 53.257, 61.98, 73.842, 90.164, 112.6, 144.87, 191.91, 262.61, 369.45", \
          "47.308, 52.159, 59.032, 68.473, 81.27, 98.705, 122.3, 155.68, 203.66, 275.13, 382.52", \
          "53.012, 58.197, 65.591, 75.798, 89.639, 108.38, 133.41, 168.22, 217.48, 290, 398.2" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "7.5471, 9.349, 12.128, 16.375, 22.888, 32.972, 48.28, 71.956, 108.08, 163.8, 249.11", \
          "8.732, 10.553, 13.35, 17.613, 24.139, 34.233, 49.548, 73.229, 109.36, 165.08, 250.39", \
          "10.43, 12.306, 15.157, 19.469, 26.036, 36.162, 51.501, 75.199, 111.34, 167.07, 252.39", \
          "13.402, 15.437, 18.457, 22.931, 29.64, 39.882, 55.309, 79.072, 115.26, 171.02, 256.36", \
          "15.559, 17.747, 20.94, 25.589, 32.46, 42.841, 58.376, 82.22, 118.46, 174.26, 259.63", \
          "18.272, 20.681, 24.135, 29.064, 36.207, 46.832, 62.565, 86.562, 122.92, 178.8, 264.22", \
          "21.66, 24.36, 28.182, 33.53, 41.109, 52.147, 68.229, 92.506, 129.07, 185.1, 270.62", \
          "25.938, 28.996, 33.298, 39.236, 47.473, 59.176, 75.857, 100.64, 137.59, 193.9, 279.63", \
          "31.332, 34.786, 39.655, 46.345, 55.489, 68.186, 85.826, 111.46, 149.1, 205.94, 292.05", \
          "38.371, 42.232, 47.725, 55.304, 65.616, 79.71, 98.812, 125.84, 164.68, 222.48, 309.31", \
          "43.487, 47.579, 53.439, 61.573, 72.666, 87.761, 107.99, 136.17, 176.04, 234.71, 322.2", \
          "49.556, 53.865, 60.083, 68.779, 80.701, 96.918, 118.48, 148.09, 189.33, 249.17, 337.59" \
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
          "0.16958, 0.16968, 0.16982, 0.17004, 0.17038, 0.17091, 0.17171, 0.17295, 0.17484, 0.17776, 0.18223", \
          "0.16912, 0.16921, 0.16935, 0.16956, 0.16989, 0.1704, 0.17119, 0.17241, 0.17429, 0.1772, 0.18166", \
          "0.16862, 0.16869, 0.16881, 0.169, 0.16929, 0.16976, 0.1705, 0.17168, 0.17351, 0.17638, 0.18082", \
          "0.16826, 0.16829, 0.16834, 0.16844, 0.16861, 0.16894, 0.16952, 0.17053, 0.17221, 0.17494, 0.17926", \
          "0.16847, 0.16846, 0.16844, 0.16844, 0.1685, 0.16867, 0.16907, 0.16988, 0.17136, 0.17393, 0.1781", \
          "0.16939, 0.1693, 0.16918, 0.16903, 0.16889, 0.1688, 0.16889, 0.16936, 0.17051, 0.17275, 0.17667", \
          "0.17159, 0.1714, 0.17112, 0.17076, 0.1703, 0.16981, 0.16941, 0.16932, 0.16988, 0.17157, 0.175", \
          "0.17599, 0.17565, 0.17517, 0.1745, 0.17362, 0.17254, 0.1714, 0.17042, 0.17002, 0.17074, 0.1733", \
          "0.18374, 0.18324, 0.1825, 0.18145, 0.18003, 0.17818, 0.17601, 0.17374, 0.17185, 0.17102, 0.17211", \
          "0.19665, 0.19595, 0.19492, 0.19344, 0.19136, 0.18856, 0.18508, 0.18105, 0.17702, 0.17379, 0.17245", \
          "0.2074, 0.20659, 0.20538, 0.20363, 0.20115, 0.19773, 0.19337, 0.18812, 0.18252, 0.17742, 0.1741", \
          "0.22117, 0.22025, 0.21886, 0.21684, 0.21395, 0.2099, 0.2046, 0.198, 0.19061, 0.18328, 0.17748" \
          );
        }
        fall_power (power_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "-0.035879, -0.035726, -0.035491, -0.035131, -0.034578, -0.033722, -0.032422, -0.03041, -0.027338, -0.022599, -0.01534", \
          "-0.036865, -0.036716, -0.036485, -0.036132, -0.035589, -0.034746, -0.033461, -0.031468, -0.028415, -0.023694, -0.016452", \
          "-0.038119, -0.03798, -0.037764, -0.037432, -0.036919, -0.036115, -0.03488, -0.032944, -0.029952, -0.025292, -0.018103", \
          "-0.039763, -0.039656, -0.039488, -0.039224, -0.038806, -0.038131, -0.037059, -0.035319, -0.032543, -0.028098, -0.021108", \
          "-0.040436, -0.040362, -0.040242, -0.040049, -0.039732, -0.039198, -0.038305, -0.036786, -0.034257, -0.03007, -0.023321", \
          "-0.040577, -0.040554, -0.04051, -0.040427, -0.040268, -0.039954, -0.039352, -0.038199, -0.036092, -0.032356, -0.026044", \
          "-0.039592, -0.03964, -0.039704, -0.03978, -0.039852, -0.039867, -0.039707, -0.039126, -0.037702, -0.034723, -0.029171", \
          "-0.036552, -0.036694, -0.036902, -0.037192, -0.037579, -0.038051, -0.038521, -0.038785, -0.03841, -0.036647, -0.032371", \
          "-0.030244, -0.0305, -0.030881, -0.031431, -0.032205, -0.033253, -0.034539, -0.035938, -0.037038, -0.037076, -0.034797", \
          "-0.018898, -0.01928, -0.019853, -0.020697, -0.021915, -0.023635, -0.025902, -0.028721, -0.031757, -0.0343, -0.034982", \
          "-0.0091105, -0.0095665, -0.010255, -0.011275, -0.012763, -0.014899, -0.017787, -0.021531, -0.02588, -0.030205, -0.033109", \
          "0.0036378, 0.0031086, 0.0023065, 0.0011126, -0.00064413, -0.0031975, -0.0067192, -0.011428, -0.017189, -0.023499, -0.028984" \
          );
        }
      }
    }
  }

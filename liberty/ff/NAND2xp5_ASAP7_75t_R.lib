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
    cell_leakage_power : 30.486;
    leakage_power () {
      when : "!A & !B";
      value : 30.58;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 32.226;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 38.623;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 20.516;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47941;
      rise_capacitance : 0.47367;
      fall_capacitance : 0.48515;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.080555, -0.080504, -0.080481, -0.080476, -0.080472, -0.080496, -0.080509");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.083941, 0.081532, 0.081128, 0.08093, 0.08083, 0.080821, 0.080841");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47848;
      rise_capacitance : 0.46430;
      fall_capacitance : 0.49266;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.11808, -0.11784, -0.11764, -0.11734, -0.11686, -0.11619, -0.11528");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.1316, 0.13146, 0.13144, 0.13142, 0.13141, 0.13143, 0.13143");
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
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.79, 5.7741, 6.6729, 8.0299, 10.086, 13.217, 17.962, 25.131, 36.057, 52.725", \
          "6.7679, 7.9096, 8.9161, 10.394, 12.575, 15.824, 20.673, 27.925, 38.917, 55.631", \
          "8.6381, 10.034, 11.227, 12.929, 15.359, 18.864, 23.952, 31.409, 42.566, 59.407", \
          "11.199, 13.031, 14.57, 16.715, 19.684, 23.797, 29.512, 37.559, 49.231, 66.489", \
          "12.811, 14.924, 16.693, 19.15, 22.523, 27.13, 33.4, 42.017, 54.225, 71.947", \
          "14.743, 17.168, 19.196, 22.011, 25.866, 31.095, 38.115, 47.557, 60.599, 79.087", \
          "17.149, 19.916, 22.227, 25.433, 29.827, 35.785, 43.739, 54.291, 68.548, 88.236", \
          "20.292, 23.444, 26.063, 29.691, 34.666, 41.429, 50.472, 62.417, 78.328, 99.794", \
          "24.468, 28.066, 31.026, 35.104, 40.683, 48.283, 58.495, 72.029, 89.989, 113.86", \
          "30.225, 34.373, 37.735, 42.318, 48.542, 57.005, 68.423, 83.67, 104, 130.92" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.2227, 5.2248, 6.1432, 7.5329, 9.6428, 12.859, 17.738, 25.111, 36.353, 53.502", \
          "5.2066, 6.2898, 7.2623, 8.7116, 10.882, 14.154, 19.081, 26.493, 37.764, 54.935", \
          "6.2013, 7.4334, 8.5089, 10.075, 12.366, 15.755, 20.784, 28.278, 39.613, 56.83", \
          "7.514, 9.0705, 10.383, 12.23, 14.832, 18.534, 23.852, 31.592, 43.123, 60.489", \
          "8.2169, 10.027, 11.533, 13.621, 16.502, 20.503, 26.114, 34.115, 45.864, 63.4", \
          "8.8863, 11.014, 12.77, 15.179, 18.449, 22.889, 28.949, 37.373, 49.49, 67.324", \
          "9.4768, 11.985, 14.048, 16.861, 20.639, 25.679, 32.395, 41.472, 54.19, 72.534", \
          "9.9545, 12.912, 15.339, 18.638, 23.045, 28.866, 36.484, 46.522, 60.185, 79.379", \
          "10.286, 13.766, 16.61, 20.468, 25.606, 32.364, 41.125, 52.465, 67.506, 88.027", \
          "10.455, 14.566, 17.901, 22.402, 28.378, 36.219, 46.353, 59.357, 76.296, 98.797" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.5386, 7.6346, 9.5626, 12.489, 16.943, 23.747, 34.085, 49.723, 73.578, 109.98", \
          "6.8989, 9.0391, 10.991, 13.94, 18.413, 25.233, 35.583, 51.23, 75.091, 111.5", \
          "8.5007, 10.751, 12.766, 15.776, 20.306, 27.172, 37.558, 53.232, 77.112, 113.53", \
          "11.155, 13.697, 15.895, 19.096, 23.807, 30.833, 41.349, 57.122, 81.075, 117.54", \
          "12.999, 15.798, 18.17, 21.564, 26.471, 33.679, 44.349, 60.244, 84.289, 120.82", \
          "15.262, 18.4, 21.021, 24.705, 29.923, 37.435, 48.375, 64.491, 88.708, 125.37", \
          "18.042, 21.594, 24.54, 28.628, 34.31, 42.304, 53.697, 70.202, 94.732, 131.63", \
          "21.538, 25.557, 28.896, 33.509, 39.835, 48.552, 60.672, 77.84, 102.93, 140.27", \
          "25.975, 30.47, 34.241, 39.467, 46.606, 56.312, 69.509, 87.729, 113.76, 151.88", \
          "31.842, 36.792, 41.004, 46.896, 54.99, 65.956, 80.651, 100.46, 128.02, 167.48" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.5198, 6.6051, 8.5246, 11.439, 15.876, 22.656, 32.956, 48.54, 72.311, 108.58", \
          "5.2887, 7.3787, 9.3, 12.215, 16.652, 23.428, 33.724, 49.299, 73.057, 109.31", \
          "6.2949, 8.4015, 10.33, 13.25, 17.69, 24.466, 34.757, 50.321, 74.062, 110.29", \
          "8.2069, 10.374, 12.333, 15.277, 19.734, 26.518, 36.806, 52.355, 76.066, 112.24", \
          "9.7053, 11.946, 13.941, 16.918, 21.399, 28.198, 38.491, 54.033, 77.722, 113.86", \
          "11.703, 14.069, 16.132, 19.17, 23.701, 30.534, 40.843, 56.381, 80.045, 116.13", \
          "14.332, 16.908, 19.088, 22.237, 26.862, 33.765, 44.114, 59.661, 83.299, 119.32", \
          "17.784, 20.687, 23.063, 26.408, 31.206, 38.246, 48.685, 64.27, 87.89, 123.83", \
          "22.21, 25.587, 28.267, 31.929, 37.028, 44.319, 54.939, 70.622, 94.254, 130.11", \
          "27.951, 31.965, 35.088, 39.243, 44.838, 52.574, 63.54, 79.443, 103.15, 138.94" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "0.37027, 0.37065, 0.371, 0.37153, 0.37235, 0.37361, 0.37553, 0.37843, 0.38286, 0.38963", \
          "0.36228, 0.36254, 0.36281, 0.36325, 0.36398, 0.36515, 0.36698, 0.36982, 0.3742, 0.38093", \
          "0.35947, 0.35942, 0.35947, 0.35966, 0.36011, 0.36102, 0.36262, 0.36527, 0.3695, 0.37611", \
          "0.36269, 0.36177, 0.36118, 0.36061, 0.36022, 0.36025, 0.36104, 0.36299, 0.36666, 0.37285", \
          "0.36923, 0.36752, 0.36632, 0.36498, 0.3637, 0.36278, 0.36264, 0.36376, 0.36674, 0.3724", \
          "0.38146, 0.37865, 0.37658, 0.37411, 0.37146, 0.36901, 0.36731, 0.36698, 0.36871, 0.37336", \
          "0.40215, 0.39796, 0.39473, 0.39072, 0.3861, 0.38132, 0.37712, 0.37435, 0.37389, 0.37672", \
          "0.43543, 0.42963, 0.425, 0.41902, 0.41177, 0.40369, 0.39571, 0.38902, 0.38484, 0.38443", \
          "0.48612, 0.4786, 0.47243, 0.46419, 0.45375, 0.44142, 0.42822, 0.41572, 0.40563, 0.39979", \
          "0.56216, 0.55296, 0.5452, 0.53455, 0.52053, 0.50311, 0.48319, 0.46259, 0.44362, 0.42899" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "-0.049022, -0.048606, -0.048222, -0.047638, -0.046748, -0.045386, -0.043315, -0.040178, -0.035392, -0.028085", \
          "-0.049857, -0.049487, -0.049139, -0.0486, -0.047763, -0.046458, -0.044442, -0.041357, -0.036613, -0.02934", \
          "-0.050153, -0.049915, -0.04967, -0.04926, -0.048576, -0.04744, -0.045594, -0.042664, -0.038053, -0.030886", \
          "-0.048377, -0.048561, -0.04865, -0.04867, -0.048507, -0.047957, -0.046715, -0.044352, -0.040238, -0.033475", \
          "-0.044989, -0.045617, -0.046064, -0.046553, -0.046971, -0.047093, -0.046561, -0.044886, -0.041388, -0.035135", \
          "-0.037959, -0.039278, -0.040292, -0.041536, -0.042911, -0.044168, -0.044871, -0.044425, -0.042056, -0.036761", \
          "-0.024702, -0.027022, -0.028875, -0.031261, -0.03412, -0.037196, -0.03995, -0.041616, -0.041256, -0.037716", \
          "-0.0011564, -0.0048298, -0.0078416, -0.011844, -0.016872, -0.022706, -0.028706, -0.033871, -0.036983, -0.036591", \
          "0.037788, 0.032461, 0.027997, 0.021918, 0.014008, 0.0043495, -0.0063805, -0.01692, -0.025656, -0.03062", \
          "0.10015, 0.092944, 0.086794, 0.078238, 0.066767, 0.052162, 0.034974, 0.016635, -0.00078797, -0.014532" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.0045, 5.0081, 5.9197, 7.2918, 9.3666, 12.521, 17.299, 24.515, 35.512, 52.285", \
          "5.7636, 6.9834, 8.0368, 9.5623, 11.79, 15.084, 19.98, 27.289, 38.356, 55.18", \
          "7.3179, 8.8591, 10.143, 11.938, 14.459, 18.045, 23.207, 30.739, 41.983, 58.939", \
          "9.3481, 11.412, 13.1, 15.406, 18.536, 22.798, 28.643, 36.806, 48.592, 65.983", \
          "10.603, 12.997, 14.948, 17.605, 21.18, 25.98, 32.421, 41.188, 53.536, 71.406", \
          "12.105, 14.872, 17.121, 20.176, 24.277, 29.746, 36.984, 46.618, 59.834, 78.494", \
          "13.983, 17.175, 19.754, 23.249, 27.938, 34.184, 42.406, 53.199, 67.672, 87.566", \
          "16.452, 20.149, 23.104, 27.085, 32.414, 39.519, 48.882, 61.12, 77.297, 99.012", \
          "19.751, 24.068, 27.462, 31.985, 37.997, 46.004, 56.592, 70.473, 88.753, 112.93", \
          "24.319, 29.441, 33.381, 38.544, 45.316, 54.276, 66.141, 81.792, 102.5, 129.77" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.0528, 5.0828, 6.0195, 7.4303, 9.5643, 12.809, 17.725, 25.15, 36.465, 53.723", \
          "5.5495, 6.786, 7.8587, 9.4171, 11.699, 15.079, 20.11, 27.625, 39.008, 56.316", \
          "6.7778, 8.3263, 9.6227, 11.443, 14.007, 17.67, 22.957, 30.687, 42.24, 59.675", \
          "8.1647, 10.23, 11.925, 14.249, 17.411, 21.733, 27.682, 36.02, 48.094, 65.944", \
          "8.8802, 11.276, 13.237, 15.909, 19.515, 24.366, 30.898, 39.822, 52.437, 70.747", \
          "9.6151, 12.387, 14.648, 17.724, 21.857, 27.374, 34.691, 44.461, 57.917, 76.988", \
          "10.403, 13.605, 16.202, 19.726, 24.455, 30.754, 39.049, 49.961, 64.641, 84.904", \
          "11.309, 15.023, 18.005, 22.028, 27.413, 34.585, 44.027, 56.372, 72.726, 94.759", \
          "12.406, 16.747, 20.179, 24.763, 30.855, 38.954, 49.64, 63.632, 82.068, 106.51", \
          "13.828, 18.985, 22.978, 28.227, 35.111, 44.2, 56.197, 71.982, 92.843, 120.34" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.3865, 6.4827, 8.4101, 11.335, 15.787, 22.587, 32.919, 48.549, 72.391, 108.77", \
          "5.7003, 7.855, 9.8109, 12.761, 17.233, 24.049, 34.393, 50.031, 73.878, 110.26", \
          "7.2218, 9.5175, 11.548, 14.566, 19.097, 25.96, 36.339, 52.002, 75.867, 112.26", \
          "9.7073, 12.362, 14.604, 17.833, 22.555, 29.579, 40.084, 55.841, 79.774, 116.22", \
          "11.426, 14.383, 16.824, 20.264, 25.193, 32.401, 43.057, 58.93, 82.948, 119.45", \
          "13.54, 16.887, 19.606, 23.362, 28.619, 36.136, 47.057, 63.142, 87.321, 123.94", \
          "16.164, 19.97, 23.047, 27.242, 32.987, 40.996, 52.366, 68.825, 93.298, 130.14", \
          "19.513, 23.821, 27.326, 32.084, 38.508, 47.26, 59.356, 76.456, 101.46, 138.71", \
          "23.834, 28.642, 32.606, 38.019, 45.303, 55.077, 68.256, 86.388, 112.29, 150.26", \
          "29.636, 34.91, 39.338, 45.458, 53.749, 64.836, 79.54, 99.248, 126.63, 165.87" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.7079, 6.7936, 8.7123, 11.625, 16.058, 22.831, 33.121, 48.688, 72.434, 108.67", \
          "5.8576, 7.9789, 9.9155, 12.844, 17.291, 24.074, 34.372, 49.944, 73.694, 109.93", \
          "7.2383, 9.4505, 11.436, 14.409, 18.895, 25.709, 36.031, 51.62, 75.382, 111.63", \
          "9.5853, 12.048, 14.18, 17.299, 21.916, 28.841, 39.249, 54.902, 78.71, 114.99", \
          "11.254, 13.946, 16.223, 19.494, 24.258, 31.312, 41.824, 57.558, 81.425, 117.74", \
          "13.336, 16.34, 18.831, 22.34, 27.344, 34.62, 45.322, 61.203, 85.182, 121.58", \
          "15.935, 19.33, 22.114, 25.967, 31.344, 38.987, 50.013, 66.162, 90.347, 126.9", \
          "19.245, 23.096, 26.249, 30.57, 36.49, 44.705, 56.274, 72.891, 97.454, 134.29", \
          "23.485, 27.816, 31.389, 36.283, 42.925, 51.962, 64.371, 81.762, 106.98, 144.34", \
          "29.123, 33.927, 37.946, 43.493, 51.025, 61.17, 74.81, 93.424, 119.75, 158.04" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "0.30031, 0.30121, 0.30205, 0.30332, 0.30526, 0.30824, 0.31278, 0.31966, 0.33016, 0.34618", \
          "0.29016, 0.29082, 0.29149, 0.29257, 0.29432, 0.29711, 0.30147, 0.30821, 0.3186, 0.33454", \
          "0.28429, 0.28446, 0.28475, 0.28539, 0.28664, 0.28892, 0.29281, 0.29914, 0.30921, 0.3249", \
          "0.28419, 0.28325, 0.28269, 0.28222, 0.28216, 0.28299, 0.28543, 0.29044, 0.29937, 0.31417", \
          "0.28938, 0.28763, 0.28639, 0.28502, 0.2838, 0.28327, 0.28425, 0.28783, 0.29547, 0.30921", \
          "0.3004, 0.29771, 0.29566, 0.29315, 0.2904, 0.28796, 0.28675, 0.28805, 0.29354, 0.3054", \
          "0.3196, 0.31592, 0.31297, 0.30914, 0.30455, 0.29963, 0.29538, 0.2933, 0.29535, 0.30404", \
          "0.35043, 0.34576, 0.34188, 0.33666, 0.32998, 0.32209, 0.31393, 0.30714, 0.30401, 0.30759", \
          "0.39674, 0.39119, 0.38644, 0.37985, 0.37105, 0.35997, 0.34724, 0.33449, 0.32426, 0.32022", \
          "0.46527, 0.45894, 0.45343, 0.44559, 0.43477, 0.42044, 0.40279, 0.38305, 0.3637, 0.34896" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "-0.04923, -0.048698, -0.048205, -0.047455, -0.046309, -0.044553, -0.04188, -0.037833, -0.031656, -0.022227", \
          "-0.055909, -0.055494, -0.055081, -0.054421, -0.053367, -0.0517, -0.049104, -0.045119, -0.03899, -0.029596", \
          "-0.059807, -0.059694, -0.059495, -0.059079, -0.058287, -0.056874, -0.054507, -0.05071, -0.044728, -0.035444", \
          "-0.059569, -0.060297, -0.060718, -0.061047, -0.061082, -0.060517, -0.05894, -0.055821, -0.050384, -0.041515", \
          "-0.05531, -0.056811, -0.057828, -0.058899, -0.059798, -0.060159, -0.059484, -0.05717, -0.052404, -0.044057", \
          "-0.046012, -0.048576, -0.050443, -0.052612, -0.054843, -0.056698, -0.057545, -0.056643, -0.053092, -0.04572", \
          "-0.029143, -0.033053, -0.03604, -0.039716, -0.043861, -0.047976, -0.051254, -0.052724, -0.051308, -0.045706", \
          "-0.0010006, -0.0064835, -0.010837, -0.016427, -0.023133, -0.030459, -0.037412, -0.042693, -0.044899, -0.042447", \
          "0.0427, 0.035554, 0.029697, 0.02191, 0.012105, 0.00064132, -0.011388, -0.022322, -0.030271, -0.033109", \
          "0.10899, 0.1002, 0.092798, 0.082667, 0.069381, 0.052965, 0.034393, 0.015581, -0.0010104, -0.012388" \
          );
        }
      }
    }
  }

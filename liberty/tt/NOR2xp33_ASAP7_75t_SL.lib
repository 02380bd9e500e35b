  cell (NOR2xp33_ASAP7_75t_SL) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 2009.6;
    leakage_power () {
      when : "!A & !B";
      value : 1923.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 2687;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 2589;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 839.33;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.33717;
      rise_capacitance : 0.33737;
      fall_capacitance : 0.33697;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.049831, -0.052457, -0.053258, -0.053873, -0.054357, -0.05468, -0.054788");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.054917, 0.05504, 0.055182, 0.055408, 0.055768, 0.056174, 0.056647");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34244;
      rise_capacitance : 0.35533;
      fall_capacitance : 0.32955;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "A";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("7.8118e-05, 9.1305e-05, 0.00010783, 0.00013979, 0.00020367, 0.00032859, 0.00057026");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("2.1272e-06, 1.5621e-06, 3.5463e-06, 6.0715e-06, 1.1033e-05, 1.4888e-05, 1.1081e-05");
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
        cell_rise (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.3325, 7.2296, 11.616, 15.607, 21.758, 31.096, 45.218, 66.834, 99.694", \
          "6.0196, 8.0051, 12.498, 16.539, 22.733, 32.106, 46.253, 67.888, 100.76", \
          "6.7032, 8.8504, 13.554, 17.697, 23.984, 33.432, 47.637, 69.315, 102.22", \
          "7.5543, 10.04, 15.235, 19.645, 26.185, 35.852, 50.234, 72.046, 105.05", \
          "8.3762, 11.434, 17.57, 22.559, 29.71, 39.958, 54.845, 77.072, 110.39", \
          "8.7006, 12.133, 18.927, 24.36, 32.018, 42.792, 58.176, 80.841, 114.51", \
          "8.9386, 12.812, 20.389, 26.374, 34.7, 46.213, 62.348, 85.717, 119.99", \
          "9.0703, 13.461, 21.936, 28.561, 37.695, 50.164, 67.345, 91.773, 127.02", \
          "9.083, 14.109, 23.626, 30.981, 41.053, 54.688, 73.242, 99.177, 135.91" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.5976, 7.4151, 11.608, 15.419, 21.291, 30.205, 43.685, 64.318, 95.684", \
          "6.9799, 8.9389, 13.305, 17.197, 23.14, 32.112, 45.634, 66.299, 97.687", \
          "8.3575, 10.558, 15.264, 19.336, 25.447, 34.561, 48.198, 68.949, 100.4", \
          "10.278, 12.91, 18.318, 22.817, 29.371, 38.899, 52.89, 73.927, 105.59", \
          "12.973, 16.198, 22.71, 27.991, 35.471, 45.984, 60.926, 82.813, 115.18", \
          "14.813, 18.376, 25.544, 31.334, 39.477, 50.777, 66.567, 89.289, 122.39", \
          "17.22, 21.154, 29.023, 35.374, 44.289, 56.579, 73.529, 97.494, 131.79", \
          "20.421, 24.77, 33.369, 40.3, 50.042, 63.465, 81.858, 107.51, 143.57", \
          "24.834, 29.678, 39.068, 46.59, 57.183, 71.825, 91.895, 119.7, 158.22" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.5716, 11.879, 21.89, 31.022, 45.116, 66.534, 98.938, 148.56, 224", \
          "8.6943, 12.993, 22.983, 32.098, 46.166, 67.551, 99.915, 149.49, 224.88", \
          "10.248, 14.536, 24.499, 33.589, 47.624, 68.964, 101.27, 150.78, 226.11", \
          "13.335, 17.61, 27.524, 36.569, 50.536, 71.787, 103.98, 153.36, 228.56", \
          "19.426, 23.707, 33.548, 42.508, 56.348, 77.424, 109.4, 158.53, 233.45", \
          "24.37, 28.687, 38.49, 47.388, 61.129, 82.066, 113.87, 162.78, 237.48", \
          "31.283, 35.698, 45.486, 54.31, 67.918, 88.663, 120.22, 168.84, 243.22", \
          "40.738, 45.387, 55.227, 63.97, 77.411, 97.9, 129.12, 177.33, 251.28", \
          "53.692, 58.867, 68.93, 77.609, 90.851, 111, 141.75, 189.4, 262.73" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.9798, 11.713, 20.388, 28.302, 40.514, 59.07, 87.142, 130.12, 195.46", \
          "9.2633, 12.998, 21.675, 29.59, 41.803, 60.359, 88.431, 131.41, 196.75", \
          "11.035, 14.776, 23.459, 31.376, 43.59, 62.147, 90.22, 133.2, 198.54", \
          "14.54, 18.307, 27.012, 34.937, 47.157, 65.719, 93.795, 136.78, 202.12", \
          "21.398, 25.267, 34.06, 42.018, 54.263, 72.843, 100.93, 143.92, 209.27", \
          "26.902, 30.906, 39.818, 47.819, 60.097, 78.701, 106.81, 149.81, 215.17", \
          "34.502, 38.778, 47.927, 56.016, 68.361, 87.014, 115.15, 158.18, 223.55", \
          "44.7, 49.516, 59.137, 67.399, 79.878, 98.626, 126.83, 169.91, 235.31", \
          "58.267, 64.17, 74.742, 83.354, 96.101, 115.04, 143.38, 186.55, 252.02" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.22581, 0.22583, 0.22594, 0.22607, 0.22629, 0.22665, 0.2272, 0.22806, 0.22937", \
          "0.22712, 0.22658, 0.22603, 0.22586, 0.22582, 0.22598, 0.22638, 0.22712, 0.22836", \
          "0.23371, 0.23188, 0.22965, 0.22866, 0.22788, 0.22743, 0.22736, 0.22777, 0.22876", \
          "0.25658, 0.25171, 0.24498, 0.24152, 0.23837, 0.23586, 0.23415, 0.23328, 0.23335", \
          "0.32018, 0.30999, 0.29391, 0.28447, 0.27495, 0.26637, 0.25935, 0.25415, 0.25091", \
          "0.38036, 0.36692, 0.34424, 0.33001, 0.31486, 0.30038, 0.2878, 0.27775, 0.27062", \
          "0.47126, 0.45445, 0.42424, 0.40401, 0.38123, 0.35812, 0.33678, 0.31858, 0.30457", \
          "0.60378, 0.58377, 0.5458, 0.51877, 0.48664, 0.45202, 0.41796, 0.38701, 0.36152", \
          "0.79685, 0.77398, 0.72849, 0.6943, 0.65153, 0.6026, 0.55126, 0.50141, 0.45754" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.040849, -0.040866, -0.040824, -0.040752, -0.040617, -0.040393, -0.040038, -0.039483, -0.03863", \
          "-0.036712, -0.037343, -0.038029, -0.038288, -0.03844, -0.038441, -0.038254, -0.037821, -0.037053", \
          "-0.02738, -0.029431, -0.031966, -0.033134, -0.034101, -0.034769, -0.035095, -0.03504, -0.034541", \
          "-0.0011407, -0.0065401, -0.014036, -0.017923, -0.021501, -0.024432, -0.026578, -0.02792, -0.028437", \
          "0.065844, 0.054588, 0.036781, 0.026315, 0.015713, 0.0060786, -0.0019091, -0.0080275, -0.012188", \
          "0.12757, 0.11273, 0.087647, 0.071897, 0.055088, 0.038964, 0.02485, 0.013385, 0.0049346", \
          "0.21993, 0.20136, 0.168, 0.14563, 0.12041, 0.094779, 0.071005, 0.05056, 0.034523", \
          "0.35384, 0.33176, 0.28984, 0.25998, 0.22446, 0.18613, 0.14835, 0.11385, 0.085161", \
          "0.54837, 0.52314, 0.47292, 0.43517, 0.38793, 0.33384, 0.277, 0.22168, 0.17274" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x11) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.033, 5.7998, 6.9591, 8.7211, 11.389, 15.412, 21.609, 31.014, 45.236, 67.005, 100.1", \
          "6.2602, 7.111, 8.3676, 10.234, 13.005, 17.121, 23.395, 32.862, 47.128, 68.929, 102.04", \
          "7.4057, 8.3903, 9.8129, 11.872, 14.848, 19.163, 25.619, 35.235, 49.618, 71.506, 104.68", \
          "8.8724, 10.084, 11.805, 14.241, 17.658, 22.447, 29.381, 39.431, 54.176, 76.35, 109.74", \
          "10.719, 12.24, 14.385, 17.387, 21.53, 27.2, 35.145, 46.24, 61.969, 85.002, 119.08", \
          "11.889, 13.595, 15.99, 19.327, 23.918, 30.169, 38.849, 50.794, 67.412, 91.299, 126.12", \
          "13.363, 15.285, 17.961, 21.668, 26.747, 33.649, 43.199, 56.226, 74.078, 99.252, 135.28", \
          "15.274, 17.454, 20.454, 24.568, 30.167, 37.756, 48.252, 62.538, 81.949, 108.9, 146.74", \
          "17.867, 20.375, 23.774, 28.362, 34.532, 42.843, 54.333, 69.997, 91.251, 120.51, 160.91" \
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.2072, 5.935, 7.035, 8.7063, 11.235, 15.046, 20.912, 29.812, 43.267, 63.859, 95.159", \
          "6.4225, 7.2367, 8.4401, 10.226, 12.872, 16.791, 22.752, 31.727, 45.239, 65.872, 97.201", \
          "7.5257, 8.474, 9.8476, 11.837, 14.705, 18.846, 25.014, 34.166, 47.816, 68.554, 99.958", \
          "8.8905, 10.064, 11.739, 14.114, 17.443, 22.092, 28.784, 38.423, 52.488, 73.562, 105.22", \
          "10.535, 12.023, 14.128, 17.08, 21.152, 26.709, 34.46, 45.218, 60.362, 82.4, 114.85", \
          "11.545, 13.227, 15.594, 18.896, 23.428, 29.577, 38.077, 49.712, 65.797, 88.762, 122.04", \
          "12.797, 14.712, 17.386, 21.086, 26.132, 32.947, 42.323, 55.052, 72.407, 96.733, 131.32", \
          "14.402, 16.604, 19.646, 23.805, 29.421, 36.956, 47.288, 61.268, 80.188, 106.34, 142.84", \
          "16.565, 19.143, 22.651, 27.37, 33.647, 41.975, 53.332, 68.677, 89.406, 117.85, 156.99" \
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.8577, 9.5697, 12.173, 16.152, 22.202, 31.35, 45.467, 66.917, 99.367, 149.05, 224.58", \
          "9.0871, 10.802, 13.408, 17.389, 23.441, 32.591, 46.708, 68.159, 100.61, 150.29, 225.83", \
          "10.769, 12.492, 15.106, 19.094, 25.152, 34.307, 48.428, 69.881, 102.33, 152.02, 227.55", \
          "14.045, 15.8, 18.446, 22.462, 28.544, 37.717, 51.852, 73.315, 105.77, 155.46, 231", \
          "20.283, 22.152, 24.913, 29.035, 35.207, 44.451, 58.64, 80.142, 112.63, 162.34, 237.89", \
          "25.148, 27.152, 30.05, 34.303, 40.587, 49.922, 64.181, 85.733, 118.25, 167.99, 243.55", \
          "31.699, 33.94, 37.087, 41.581, 48.078, 57.587, 71.982, 93.634, 126.23, 176.01, 251.61", \
          "40.26, 42.897, 46.473, 51.393, 58.278, 68.111, 82.763, 104.61, 137.33, 187.21, 262.88", \
          "51.426, 54.693, 58.98, 64.637, 72.215, 82.645, 97.785, 120, 152.99, 203.06, 278.85" \
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.9372, 7.4232, 9.683, 13.136, 18.387, 26.327, 38.579, 57.195, 85.358, 128.48, 194.03", \
          "7.2342, 8.7236, 10.986, 14.44, 19.69, 27.627, 39.872, 58.478, 86.625, 129.72, 195.24", \
          "8.9993, 10.501, 12.773, 16.235, 21.488, 29.424, 41.664, 60.257, 88.382, 131.44, 196.91", \
          "12.412, 13.96, 16.274, 19.769, 25.046, 32.992, 45.228, 63.801, 91.888, 134.89, 200.26", \
          "18.827, 20.536, 23.005, 26.632, 32.009, 40.019, 52.281, 70.839, 98.865, 141.75, 206.93", \
          "23.774, 25.665, 28.314, 32.103, 37.611, 45.713, 58.027, 76.596, 104.59, 147.38, 212.42", \
          "30.387, 32.581, 35.542, 39.626, 45.382, 53.669, 66.102, 84.718, 112.68, 155.37, 220.22", \
          "38.994, 41.659, 45.13, 49.717, 55.917, 64.556, 77.234, 95.978, 123.95, 166.53, 231.12", \
          "50.246, 53.602, 57.864, 63.275, 70.248, 79.531, 92.693, 111.73, 139.81, 182.28, 246.55" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_9x11) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.1779, 0.17791, 0.17794, 0.17801, 0.17812, 0.17831, 0.17862, 0.17911, 0.17987, 0.18104, 0.18282", \
          "0.18193, 0.18169, 0.18143, 0.18117, 0.18096, 0.18086, 0.18092, 0.18121, 0.18182, 0.18288, 0.18459", \
          "0.19068, 0.18989, 0.18893, 0.18788, 0.18684, 0.18593, 0.18527, 0.18498, 0.18513, 0.18586, 0.18734", \
          "0.21486, 0.21279, 0.21016, 0.20706, 0.2037, 0.2004, 0.19744, 0.19515, 0.1937, 0.1932, 0.19378", \
          "0.27601, 0.27178, 0.26615, 0.25901, 0.2506, 0.2415, 0.23235, 0.22415, 0.21756, 0.21285, 0.21022", \
          "0.33216, 0.32665, 0.31913, 0.30928, 0.29717, 0.28342, 0.2688, 0.25488, 0.24289, 0.23347, 0.22705", \
          "0.41603, 0.40923, 0.39973, 0.38689, 0.37047, 0.35088, 0.32886, 0.30656, 0.28605, 0.26872, 0.25562", \
          "0.53754, 0.52954, 0.51814, 0.50231, 0.48134, 0.45515, 0.42404, 0.39056, 0.35771, 0.32799, 0.30374", \
          "0.71394, 0.70488, 0.69177, 0.67314, 0.64766, 0.61451, 0.57308, 0.52571, 0.47606, 0.42799, 0.3859" \
          );
        }
        fall_power (power_template_9x11) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.032338, -0.032267, -0.032148, -0.031952, -0.031635, -0.031135, -0.030344, -0.029123, -0.027262, -0.024401, -0.020044", \
          "-0.03394, -0.034125, -0.034309, -0.034443, -0.034457, -0.034259, -0.033726, -0.03271, -0.031002, -0.028252, -0.023972", \
          "-0.028498, -0.029262, -0.030157, -0.03111, -0.031985, -0.032613, -0.032822, -0.032411, -0.031168, -0.028763, -0.024727", \
          "-0.0067943, -0.0088784, -0.011495, -0.014564, -0.017831, -0.020928, -0.023509, -0.025156, -0.025566, -0.02443, -0.021317", \
          "0.053294, 0.048992, 0.043272, 0.036042, 0.027569, 0.018493, 0.0095304, 0.0017942, -0.0039243, -0.0071271, -0.0073251", \
          "0.1096, 0.10398, 0.096314, 0.086285, 0.074004, 0.060128, 0.045526, 0.031893, 0.020608, 0.012548, 0.0084523", \
          "0.19422, 0.18726, 0.17755, 0.16445, 0.14772, 0.12783, 0.10559, 0.083312, 0.063251, 0.047031, 0.036043", \
          "0.31718, 0.30898, 0.29732, 0.28113, 0.25971, 0.23301, 0.20141, 0.1676, 0.13481, 0.10582, 0.083342", \
          "0.49598, 0.48669, 0.47326, 0.45418, 0.42811, 0.39425, 0.352, 0.30387, 0.25377, 0.20586, 0.16497" \
          );
        }
      }
    }
  }

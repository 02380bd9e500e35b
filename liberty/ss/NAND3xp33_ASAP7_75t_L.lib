  cell (NAND3xp33_ASAP7_75t_L) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 2443.7;
    leakage_power () {
      when : "!A & !B & !C";
      value : 532.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 844.64;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 843.61;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 2079.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 839.29;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 2040.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 2019.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 10351;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42784;
      rise_capacitance : 0.41707;
      fall_capacitance : 0.43862;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & !C";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.064258, -0.064097, -0.063887, -0.063575, -0.063063, -0.062351, -0.061472, -0.06092, -0.060533");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.075628, 0.075578, 0.075531, 0.075531, 0.075493, 0.075399, 0.075179, 0.074939, 0.074695");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & C";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.063428, -0.06328, -0.063084, -0.062793, -0.062322, -0.061693, -0.060971, -0.060558, -0.06029");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.075616, 0.075553, 0.075495, 0.075468, 0.075378, 0.075178, 0.074757, 0.074323, 0.073886");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "B & !C";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.017111, -0.016797, -0.01638, -0.015737, -0.014744, -0.013361, -0.011677, -0.010626, -0.0098909");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.075707, 0.075649, 0.075604, 0.075594, 0.075522, 0.07533, 0.074911, 0.074473, 0.074026");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40582;
      rise_capacitance : 0.40771;
      fall_capacitance : 0.40393;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !C";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.045415, -0.045401, -0.045397, -0.045435, -0.045507, -0.04566, -0.045954, -0.04624, -0.046523");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.045406, 0.045368, 0.045318, 0.045303, 0.04529, 0.045284, 0.045345, 0.045497, 0.045739");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & C";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.045335, -0.045318, -0.045305, -0.045314, -0.045318, -0.04532, -0.045306, -0.045279, -0.045246");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.049748, 0.048132, 0.047381, 0.047015, 0.046876, 0.046927, 0.047168, 0.047408, 0.047637");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !C";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.045675, -0.045697, -0.045751, -0.0459, -0.04619, -0.046759, -0.047795, -0.048648, -0.049271");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.053565, 0.053834, 0.054273, 0.055086, 0.056356, 0.058135, 0.060342, 0.061606, 0.062263");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42054;
      rise_capacitance : 0.42403;
      fall_capacitance : 0.41704;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !B";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.044575, -0.044553, -0.04454, -0.044552, -0.04457, -0.044616, -0.044695, -0.044761, -0.044814");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.0447, 0.04462, 0.044561, 0.044553, 0.044554, 0.044589, 0.044705, 0.044846, 0.044997");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & B";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.044549, -0.044533, -0.044518, -0.044522, -0.044519, -0.044515, -0.044496, -0.044468, -0.044433");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.046813, 0.045944, 0.045585, 0.045494, 0.045566, 0.045814, 0.04628, 0.046678, 0.047034");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !B";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.044654, -0.044645, -0.044648, -0.04469, -0.04476, -0.044891, -0.04507, -0.045169, -0.045212");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.045165, 0.044879, 0.044768, 0.044767, 0.044854, 0.045125, 0.045733, 0.046274, 0.046727");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A * B * C)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "7.5543, 9.3744, 11.057, 13.64, 17.626, 23.669, 32.917, 47.135, 69.051, 102.76", \
          "9.0239, 10.961, 12.719, 15.383, 19.448, 25.561, 34.867, 49.13, 71.079, 104.81", \
          "11.018, 13.22, 15.161, 18.029, 22.305, 28.614, 38.087, 52.484, 74.535, 108.34", \
          "13.752, 16.506, 18.855, 22.215, 27.038, 33.894, 43.871, 58.696, 81.086, 115.14", \
          "15.357, 18.516, 21.182, 24.947, 30.254, 37.63, 48.122, 63.414, 86.194, 120.55", \
          "17.102, 20.741, 23.797, 28.082, 34.042, 42.165, 53.445, 69.496, 92.942, 127.84", \
          "19.021, 23.202, 26.709, 31.613, 38.391, 47.512, 59.923, 77.14, 101.68, 137.5", \
          "21.222, 26.003, 30.01, 35.615, 43.358, 53.724, 67.652, 86.562, 112.81, 150.19", \
          "23.832, 29.27, 33.814, 40.169, 48.962, 60.751, 76.533, 97.69, 126.4, 166.21", \
          "27.138, 33.326, 38.457, 45.612, 55.519, 68.852, 86.763, 110.71, 142.76, 186.15", \
          "29.517, 36.205, 41.712, 49.36, 59.936, 74.195, 93.418, 119.18, 153.56, 199.64", \
          "32.333, 39.584, 45.5, 53.669, 64.929, 80.119, 100.67, 128.34, 165.29, 214.5", \
          "34.653, 42.352, 48.585, 57.146, 68.904, 84.757, 106.26, 135.3, 174.18, 225.87", \
          "37.315, 45.514, 52.095, 61.077, 73.354, 89.878, 112.33, 142.76, 183.66, 238.02" \
          );
        }
        cell_fall (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "8.6442, 10.968, 13.122, 16.436, 21.558, 29.334, 41.243, 59.559, 87.8, 131.24", \
          "9.9144, 12.334, 14.549, 17.925, 23.108, 30.937, 42.888, 61.237, 89.501, 132.96", \
          "11.687, 14.332, 16.697, 20.238, 25.585, 33.561, 45.635, 64.081, 92.418, 135.93", \
          "14.186, 17.33, 20.052, 24.009, 29.802, 38.207, 50.663, 69.424, 98.003, 141.69", \
          "15.667, 19.196, 22.211, 26.53, 32.739, 41.571, 54.432, 73.545, 102.41, 146.31", \
          "17.265, 21.267, 24.656, 29.46, 36.255, 45.727, 59.231, 78.934, 108.3, 152.58", \
          "18.982, 23.532, 27.37, 32.776, 40.341, 50.71, 65.177, 85.822, 116.02, 161", \
          "20.879, 26.044, 30.394, 36.507, 45.018, 56.563, 72.389, 94.467, 126.04, 172.2", \
          "23.034, 28.869, 33.772, 40.66, 50.243, 63.194, 80.771, 104.85, 138.49, 186.57", \
          "25.649, 32.237, 37.742, 45.462, 56.209, 70.751, 90.441, 117.14, 153.73, 204.79", \
          "27.482, 34.561, 40.445, 48.675, 60.125, 75.643, 96.684, 125.17, 163.91, 217.3", \
          "29.617, 37.242, 43.531, 52.292, 64.461, 80.969, 103.41, 133.82, 175.01, 231.19", \
          "31.359, 39.411, 46.01, 55.164, 67.853, 85.069, 108.52, 140.36, 183.45, 241.9", \
          "33.342, 41.868, 48.802, 58.374, 71.597, 89.53, 114, 147.31, 192.42, 253.4" \
          );
        }
        rise_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "9.3229, 13.17, 16.755, 22.287, 30.863, 43.907, 63.907, 94.688, 142.16, 215.2", \
          "10.517, 14.385, 17.982, 23.525, 32.109, 45.159, 65.164, 95.949, 143.43, 216.47", \
          "12.488, 16.428, 20.062, 25.64, 34.254, 47.328, 67.35, 98.148, 145.63, 218.68", \
          "16.061, 20.221, 23.98, 29.679, 38.4, 51.56, 71.649, 102.49, 150.02, 223.09", \
          "18.743, 23.128, 27.023, 32.859, 41.707, 54.973, 75.144, 106.05, 153.62, 226.72", \
          "22.211, 26.936, 31.049, 37.115, 46.185, 59.642, 79.968, 110.99, 158.64, 231.8", \
          "26.665, 31.867, 36.308, 42.74, 52.179, 65.97, 86.576, 117.82, 165.63, 238.91", \
          "32.436, 38.263, 43.168, 50.147, 60.175, 74.53, 95.63, 127.28, 175.4, 248.9", \
          "39.867, 46.434, 51.931, 59.66, 70.555, 85.795, 107.72, 140.07, 188.75, 262.67", \
          "49.716, 57.094, 63.295, 71.981, 84.071, 100.63, 123.88, 157.44, 207.12, 281.81", \
          "56.933, 64.79, 71.433, 80.753, 93.687, 111.25, 135.56, 170.14, 220.71, 296.11", \
          "65.529, 73.853, 80.944, 90.934, 104.8, 123.53, 149.15, 185.04, 236.81, 313.19", \
          "72.631, 81.273, 88.679, 99.156, 113.73, 133.38, 160.08, 197.11, 249.95, 327.24", \
          "80.786, 89.734, 97.451, 108.42, 123.74, 144.38, 172.3, 210.67, 264.8, 343.23" \
          );
        }
        fall_transition (delay_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "13.066, 17.912, 22.43, 29.405, 40.218, 56.667, 81.888, 120.71, 180.58, 272.69", \
          "14.03, 18.884, 23.407, 30.385, 41.202, 57.653, 82.876, 121.7, 181.57, 273.68", \
          "15.672, 20.552, 25.089, 32.082, 42.91, 59.371, 84.601, 123.43, 183.3, 275.42", \
          "18.792, 23.761, 28.349, 35.392, 46.264, 62.762, 88.02, 126.86, 186.76, 278.88", \
          "21.241, 26.311, 30.959, 38.061, 48.989, 65.532, 90.826, 129.7, 189.61, 281.74", \
          "24.519, 29.756, 34.508, 41.717, 52.745, 69.373, 94.735, 133.66, 193.6, 285.77", \
          "28.87, 34.369, 39.291, 46.682, 57.888, 74.671, 100.16, 139.18, 199.2, 291.41", \
          "34.659, 40.547, 45.736, 53.426, 64.936, 81.997, 107.72, 146.93, 207.08, 299.39", \
          "42.241, 48.653, 54.227, 62.37, 74.368, 91.897, 118.03, 157.58, 217.99, 310.49", \
          "52.346, 59.418, 65.511, 74.303, 87.047, 105.33, 132.18, 172.32, 233.22, 326.07", \
          "59.741, 67.245, 73.697, 82.963, 96.28, 115.18, 142.63, 183.32, 244.65, 337.85", \
          "68.516, 76.473, 83.318, 93.121, 107.12, 126.79, 155.02, 196.43, 258.38, 352.05", \
          "75.739, 84.023, 91.161, 101.38, 115.92, 136.23, 165.14, 207.2, 269.71, 363.84", \
          "84.005, 92.617, 100.06, 110.72, 125.86, 146.89, 176.6, 219.45, 282.67, 377.38" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.21927, 0.21956, 0.21985, 0.22028, 0.22098, 0.22204, 0.22368, 0.22621, 0.23013, 0.23616", \
          "0.21712, 0.21733, 0.21755, 0.21791, 0.21853, 0.21952, 0.22109, 0.22358, 0.22745, 0.23346", \
          "0.21615, 0.21609, 0.21611, 0.21626, 0.21662, 0.21738, 0.21874, 0.22104, 0.22478, 0.23068", \
          "0.2197, 0.21891, 0.21838, 0.21784, 0.21744, 0.2174, 0.21802, 0.21968, 0.2229, 0.22842", \
          "0.22563, 0.22417, 0.22311, 0.22189, 0.22069, 0.21979, 0.21957, 0.22047, 0.22306, 0.22808", \
          "0.23654, 0.23416, 0.23235, 0.23014, 0.2277, 0.22543, 0.22379, 0.22336, 0.2248, 0.22891", \
          "0.25493, 0.25139, 0.2486, 0.24504, 0.24085, 0.2365, 0.23261, 0.22995, 0.22938, 0.23183", \
          "0.28451, 0.27962, 0.27564, 0.27038, 0.26385, 0.25658, 0.2493, 0.24306, 0.23909, 0.23859", \
          "0.32954, 0.32323, 0.31795, 0.31074, 0.30142, 0.29041, 0.27847, 0.26696, 0.2576, 0.25216", \
          "0.39708, 0.38938, 0.38277, 0.37351, 0.36106, 0.34561, 0.32771, 0.30889, 0.29145, 0.27802", \
          "0.45021, 0.44175, 0.4344, 0.42396, 0.40964, 0.3914, 0.36955, 0.34554, 0.32197, 0.30208", \
          "0.51605, 0.50689, 0.49884, 0.48727, 0.47113, 0.45006, 0.42401, 0.39424, 0.36348, 0.33562", \
          "0.57191, 0.56229, 0.55378, 0.54145, 0.52406, 0.501, 0.4719, 0.43776, 0.40129, 0.3668", \
          "0.63719, 0.62714, 0.6182, 0.60515, 0.58655, 0.56153, 0.52934, 0.49062, 0.44794, 0.40594" \
          );
        }
        fall_power (power_template_14x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "-0.029323, -0.029051, -0.028792, -0.028385, -0.027745, -0.026759, -0.025235, -0.022878, -0.019233, -0.013617", \
          "-0.029086, -0.028908, -0.028715, -0.028384, -0.027823, -0.026913, -0.025456, -0.023153, -0.019549, -0.013963", \
          "-0.027678, -0.027779, -0.027787, -0.027694, -0.027391, -0.026731, -0.0255, -0.023385, -0.019928, -0.01445", \
          "-0.022084, -0.022957, -0.023549, -0.024171, -0.024681, -0.024851, -0.024399, -0.022959, -0.020044, -0.014975", \
          "-0.015504, -0.017083, -0.018231, -0.019562, -0.020915, -0.021986, -0.022421, -0.021782, -0.019532, -0.014978", \
          "-0.0042815, -0.0068268, -0.0087637, -0.011138, -0.013783, -0.016302, -0.018227, -0.018988, -0.017944, -0.01435", \
          "0.014046, 0.010284, 0.0073139, 0.0035197, -0.00097083, -0.0056676, -0.0099619, -0.013067, -0.014136, -0.012286", \
          "0.043136, 0.037959, 0.033737, 0.028151, 0.021209, 0.01344, 0.005584, -0.0012749, -0.005923, -0.0071724", \
          "0.0872, 0.080533, 0.074943, 0.067317, 0.057431, 0.04573, 0.032983, 0.020582, 0.010274, 0.0038228", \
          "0.15319, 0.14506, 0.13807, 0.12828, 0.11512, 0.098742, 0.079734, 0.05965, 0.040847, 0.026005", \
          "0.20507, 0.19614, 0.18838, 0.17735, 0.16222, 0.14292, 0.11975, 0.094214, 0.068966, 0.047338", \
          "0.26936, 0.25969, 0.2512, 0.23898, 0.22193, 0.19966, 0.17209, 0.14049, 0.10768, 0.077674", \
          "0.3239, 0.31375, 0.30477, 0.29176, 0.2734, 0.24903, 0.21825, 0.18206, 0.14326, 0.10628", \
          "0.38765, 0.37705, 0.36762, 0.35384, 0.33421, 0.30778, 0.27376, 0.23275, 0.18742, 0.14255" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "8.5346, 10.336, 12.007, 14.575, 18.543, 24.564, 33.781, 47.955, 69.806, 103.41", \
          "10.102, 11.994, 13.725, 16.36, 20.395, 26.477, 35.746, 49.961, 71.842, 105.47", \
          "12.3, 14.406, 16.288, 19.096, 23.315, 29.572, 38.994, 53.334, 75.311, 109.01", \
          "15.462, 18.028, 20.258, 23.494, 28.199, 34.952, 44.842, 59.588, 81.891, 115.84", \
          "17.402, 20.314, 22.82, 26.413, 31.553, 38.783, 49.154, 64.343, 87.022, 121.26", \
          "19.583, 22.908, 25.757, 29.813, 35.543, 43.461, 54.57, 70.481, 93.804, 128.57", \
          "22.064, 25.854, 29.098, 33.708, 40.183, 49.022, 61.191, 78.213, 102.59, 138.27", \
          "24.997, 29.292, 32.972, 38.206, 45.557, 55.548, 69.142, 87.776, 113.8, 151", \
          "28.563, 33.39, 37.526, 43.419, 51.72, 63.024, 78.357, 99.126, 127.53, 167.08", \
          "33.157, 38.563, 43.179, 49.756, 59.048, 71.766, 89.087, 112.5, 144.11, 187.15", \
          "40.465, 46.641, 51.863, 59.268, 69.726, 84.116, 103.89, 130.81, 167.1, 215.77", \
          "47.517, 54.347, 60.056, 68.091, 79.391, 94.951, 116.45, 145.97, 186.01, 239.64" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "9.6834, 11.975, 14.105, 17.385, 22.46, 30.168, 41.973, 60.132, 88.128, 131.19", \
          "10.531, 12.876, 15.042, 18.363, 23.479, 31.224, 43.061, 61.244, 89.26, 132.34", \
          "11.789, 14.26, 16.513, 19.931, 25.147, 32.984, 44.901, 63.148, 91.211, 134.32", \
          "13.701, 16.474, 18.944, 22.614, 28.1, 36.197, 48.345, 66.782, 94.992, 138.21", \
          "14.889, 17.922, 20.585, 24.49, 30.238, 38.599, 50.991, 69.636, 98.012, 141.35", \
          "16.186, 19.568, 22.499, 26.74, 32.88, 41.651, 54.44, 73.437, 102.1, 145.67", \
          "17.553, 21.377, 24.659, 29.354, 36.046, 45.425, 58.832, 78.406, 107.56, 151.52", \
          "18.973, 23.336, 27.056, 32.334, 39.764, 49.999, 64.329, 84.816, 114.8, 159.44", \
          "20.428, 25.42, 29.656, 35.631, 43.972, 55.318, 70.922, 92.756, 124.04, 169.82", \
          "21.979, 27.712, 32.548, 39.338, 48.762, 61.476, 78.743, 102.46, 135.7, 183.32", \
          "24.021, 30.8, 36.462, 44.351, 55.226, 69.806, 89.446, 116.06, 152.57, 203.55", \
          "25.746, 33.441, 39.803, 48.596, 60.631, 76.685, 98.235, 127.3, 166.81, 221.11" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "11.346, 15.202, 18.797, 24.346, 32.946, 46.028, 66.086, 96.957, 144.57, 217.82", \
          "12.563, 16.436, 20.041, 25.599, 34.207, 47.295, 67.358, 98.233, 145.85, 219.1", \
          "14.588, 18.516, 22.153, 27.741, 36.378, 49.489, 69.569, 100.46, 148.08, 221.34", \
          "18.293, 22.397, 26.139, 31.835, 40.571, 53.767, 73.914, 104.85, 152.51, 225.8", \
          "21.099, 25.384, 29.243, 35.062, 43.916, 57.214, 77.444, 108.44, 156.15, 229.47", \
          "24.745, 29.312, 33.359, 39.384, 48.445, 61.927, 82.311, 113.43, 161.23, 234.61", \
          "29.442, 34.415, 38.748, 45.102, 54.507, 68.312, 88.974, 120.32, 168.28, 241.78", \
          "35.534, 41.049, 45.792, 52.641, 62.595, 76.94, 98.092, 129.84, 178.13, 251.86", \
          "43.36, 49.532, 54.806, 62.337, 73.097, 88.289, 110.25, 142.72, 191.58, 265.75", \
          "53.682, 60.595, 66.508, 74.914, 86.784, 103.23, 126.49, 160.16, 210.04, 285.02", \
          "70.155, 77.951, 84.682, 94.288, 107.81, 126.3, 151.85, 187.83, 239.83, 316.56", \
          "85.967, 94.357, 101.67, 112.18, 127.05, 147.34, 175.09, 213.49, 267.86, 346.69" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "12.971, 17.804, 22.312, 29.271, 40.059, 56.471, 81.637, 120.37, 180.11, 272.02", \
          "13.738, 18.572, 23.08, 30.037, 40.824, 57.233, 82.393, 121.12, 180.85, 272.74", \
          "15.079, 19.914, 24.422, 31.379, 42.162, 58.566, 83.718, 122.43, 182.14, 274", \
          "17.733, 22.579, 27.091, 34.05, 44.832, 61.228, 86.364, 125.05, 184.71, 276.51", \
          "19.91, 24.772, 29.292, 36.256, 47.039, 63.431, 88.556, 127.22, 186.85, 278.6", \
          "22.937, 27.834, 32.371, 39.348, 50.137, 66.528, 91.64, 130.28, 189.86, 281.54", \
          "27.129, 32.095, 36.666, 43.672, 54.481, 70.876, 95.976, 134.58, 194.1, 285.68", \
          "32.941, 38.049, 42.693, 49.762, 60.617, 77.034, 102.13, 140.69, 200.13, 291.57", \
          "40.799, 46.185, 50.976, 58.176, 69.131, 85.608, 110.72, 149.24, 208.58, 299.83", \
          "51.4, 57.334, 62.418, 69.886, 81.056, 97.676, 122.85, 161.34, 220.56, 311.56", \
          "67.929, 75.168, 80.965, 89.096, 100.82, 117.83, 143.23, 181.77, 240.82, 331.45", \
          "82.676, 91.632, 98.386, 107.43, 119.92, 137.51, 163.27, 201.96, 260.94, 351.23" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.26113, 0.26132, 0.26149, 0.26177, 0.26221, 0.26289, 0.26395, 0.26558, 0.26811, 0.27202", \
          "0.2579, 0.25799, 0.2581, 0.25831, 0.25867, 0.25928, 0.26027, 0.26185, 0.26435, 0.26822", \
          "0.25744, 0.25726, 0.25718, 0.25715, 0.25727, 0.25763, 0.2584, 0.25981, 0.26216, 0.26593", \
          "0.26256, 0.26164, 0.26099, 0.26027, 0.2596, 0.25916, 0.25918, 0.25992, 0.26175, 0.26512", \
          "0.26951, 0.2679, 0.26672, 0.26531, 0.26382, 0.26251, 0.26167, 0.26165, 0.26283, 0.2657", \
          "0.28158, 0.27903, 0.27708, 0.27467, 0.27192, 0.26921, 0.26693, 0.26555, 0.26556, 0.26751", \
          "0.30129, 0.29757, 0.29462, 0.29083, 0.2863, 0.28148, 0.2769, 0.27325, 0.27122, 0.27148", \
          "0.33247, 0.32738, 0.32322, 0.3177, 0.3108, 0.303, 0.29498, 0.28769, 0.28219, 0.27945", \
          "0.37953, 0.373, 0.36751, 0.36001, 0.35026, 0.33866, 0.3259, 0.31325, 0.30228, 0.2945", \
          "0.44979, 0.44184, 0.435, 0.42541, 0.41249, 0.39636, 0.37754, 0.35745, 0.33826, 0.32236", \
          "0.57323, 0.56379, 0.55549, 0.54355, 0.52686, 0.50503, 0.47792, 0.44668, 0.41393, 0.38335", \
          "0.69876, 0.68842, 0.67921, 0.66576, 0.64657, 0.62072, 0.58736, 0.54701, 0.50214, 0.45717" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "-0.028239, -0.02797, -0.027713, -0.02731, -0.026675, -0.025698, -0.024188, -0.021852, -0.018239, -0.012673", \
          "-0.02798, -0.027804, -0.027613, -0.027285, -0.02673, -0.025829, -0.024385, -0.022103, -0.018531, -0.012995", \
          "-0.026534, -0.026637, -0.026647, -0.026556, -0.026258, -0.025607, -0.024388, -0.022293, -0.018868, -0.013439", \
          "-0.020874, -0.021747, -0.022339, -0.022962, -0.023474, -0.02365, -0.023208, -0.021787, -0.018902, -0.013882", \
          "-0.014246, -0.015822, -0.016968, -0.018298, -0.019651, -0.020725, -0.021169, -0.020545, -0.018324, -0.013817", \
          "-0.0029592, -0.0054991, -0.0074323, -0.0098025, -0.012444, -0.014962, -0.016891, -0.017664, -0.016645, -0.013095", \
          "0.015452, 0.011698, 0.0087347, 0.0049486, 0.00046668, -0.0042229, -0.0085144, -0.011625, -0.012713, -0.010902", \
          "0.044652, 0.039487, 0.035275, 0.029703, 0.022776, 0.015022, 0.0071793, 0.0003254, -0.0043317, -0.0056115", \
          "0.08886, 0.08221, 0.076634, 0.069027, 0.059165, 0.047491, 0.03477, 0.02239, 0.012089, 0.0056218", \
          "0.15505, 0.14693, 0.13997, 0.13021, 0.11707, 0.10074, 0.081774, 0.061731, 0.042959, 0.028125", \
          "0.27155, 0.2619, 0.25343, 0.24124, 0.22424, 0.20202, 0.17452, 0.143, 0.11026, 0.080301", \
          "0.39016, 0.37958, 0.37017, 0.35644, 0.33685, 0.3105, 0.27656, 0.23565, 0.19043, 0.14565" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "9.4651, 11.26, 12.927, 15.492, 19.457, 25.477, 34.695, 48.87, 70.724, 104.34", \
          "11.116, 12.988, 14.707, 17.332, 21.359, 27.436, 36.704, 50.919, 72.803, 106.44", \
          "13.469, 15.525, 17.378, 20.16, 24.358, 30.603, 40.021, 54.361, 76.343, 110.05", \
          "16.941, 19.399, 21.562, 24.733, 29.384, 36.103, 45.979, 60.726, 83.041, 117", \
          "19.131, 21.891, 24.3, 27.795, 32.849, 40.021, 50.365, 65.554, 88.252, 122.52", \
          "21.652, 24.773, 27.486, 31.399, 36.997, 44.817, 55.874, 71.777, 95.125, 129.94", \
          "24.595, 28.117, 31.179, 35.588, 41.866, 50.546, 62.616, 79.607, 104.01, 139.75", \
          "28.162, 32.114, 35.555, 40.518, 47.588, 57.33, 70.743, 89.293, 115.33, 152.61", \
          "32.594, 36.987, 40.817, 46.355, 54.271, 65.208, 80.24, 100.82, 129.18, 168.82", \
          "38.398, 43.253, 47.481, 53.601, 62.385, 74.591, 91.446, 114.51, 145.95, 189.02", \
          "42.653, 47.791, 52.257, 58.718, 68.004, 80.951, 98.91, 123.56, 157.12, 202.72", \
          "47.736, 53.177, 57.887, 64.692, 74.472, 88.148, 107.21, 133.5, 169.36, 217.87", \
          "56.803, 62.722, 67.805, 75.111, 85.59, 100.27, 120.87, 149.51, 188.84, 242.06" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "10.554, 12.828, 14.946, 18.21, 23.265, 30.947, 42.717, 60.823, 88.743, 131.69", \
          "11.083, 13.386, 15.524, 18.812, 23.892, 31.598, 43.39, 61.515, 89.448, 132.4", \
          "11.895, 14.266, 16.451, 19.795, 24.933, 32.696, 44.537, 62.703, 90.668, 133.65", \
          "13.177, 15.719, 18.029, 21.518, 26.815, 34.731, 46.71, 64.991, 93.046, 136.09", \
          "13.987, 16.687, 19.115, 22.746, 28.202, 36.276, 48.402, 66.806, 94.959, 138.08", \
          "14.853, 17.782, 20.385, 24.232, 29.935, 38.264, 50.631, 69.246, 97.568, 140.82", \
          "15.7, 18.942, 21.789, 25.949, 32.022, 40.747, 53.503, 72.469, 101.08, 144.56", \
          "16.431, 20.079, 23.254, 27.844, 34.447, 43.764, 57.132, 76.675, 105.79, 149.66", \
          "16.912, 21.055, 24.639, 29.779, 37.087, 47.23, 61.496, 81.936, 111.87, 156.42", \
          "17.017, 21.752, 25.829, 31.646, 39.847, 51.084, 66.61, 88.388, 119.62, 165.32", \
          "16.846, 21.971, 26.375, 32.642, 41.446, 53.442, 69.881, 92.678, 124.95, 171.62", \
          "16.465, 22.02, 26.78, 33.537, 42.999, 55.837, 73.314, 97.317, 130.87, 178.79", \
          "15.494, 21.742, 27.068, 34.596, 45.09, 59.257, 78.414, 104.45, 140.3, 190.55" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "13.432, 17.282, 20.873, 26.414, 35.003, 48.068, 68.101, 98.933, 146.49, 219.65", \
          "14.669, 18.533, 22.132, 27.681, 36.277, 49.349, 69.387, 100.22, 147.78, 220.94", \
          "16.74, 20.647, 24.272, 29.849, 38.472, 51.565, 71.62, 102.47, 150.03, 223.2", \
          "20.561, 24.61, 28.325, 33.997, 42.712, 55.886, 76.007, 106.91, 154.51, 227.7", \
          "23.478, 27.676, 31.49, 37.271, 46.095, 59.367, 79.57, 110.53, 158.18, 231.41", \
          "27.291, 31.722, 35.699, 41.663, 50.677, 64.125, 84.479, 115.56, 163.31, 236.6", \
          "32.233, 37.004, 41.228, 47.485, 56.815, 70.569, 91.196, 122.5, 170.42, 243.84", \
          "38.667, 43.903, 48.484, 55.182, 65.015, 79.28, 100.38, 132.1, 180.34, 254", \
          "46.953, 52.761, 57.809, 65.116, 75.685, 90.745, 112.63, 145.06, 193.88, 267.99", \
          "57.885, 64.348, 69.963, 78.053, 89.632, 105.86, 128.99, 162.59, 212.45, 287.38", \
          "65.855, 72.717, 78.693, 87.305, 99.595, 116.7, 140.8, 175.4, 226.15, 301.84", \
          "75.308, 82.567, 88.914, 98.08, 111.16, 129.27, 154.56, 190.41, 242.37, 319.09", \
          "92.005, 99.806, 106.68, 116.66, 130.94, 150.7, 178.05, 216.22, 270.51, 349.34" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "12.477, 17.285, 21.77, 28.692, 39.425, 55.752, 80.786, 119.32, 178.75, 270.18", \
          "13.103, 17.912, 22.396, 29.319, 40.051, 56.378, 81.413, 119.94, 179.38, 270.81", \
          "14.202, 19.011, 23.495, 30.418, 41.15, 57.477, 82.512, 121.04, 180.47, 271.91", \
          "16.399, 21.208, 25.693, 32.616, 43.348, 59.675, 84.71, 123.24, 182.67, 274.1", \
          "18.223, 23.032, 27.517, 34.44, 45.172, 61.5, 86.535, 125.07, 184.5, 275.93", \
          "20.792, 25.602, 30.087, 37.011, 47.744, 64.071, 89.106, 127.64, 187.07, 278.5", \
          "24.415, 29.226, 33.712, 40.636, 51.369, 67.697, 92.733, 131.26, 190.7, 282.13", \
          "29.572, 34.385, 38.873, 45.798, 56.532, 72.861, 97.897, 136.43, 195.86, 287.29", \
          "36.808, 41.627, 46.117, 53.044, 63.781, 80.111, 105.15, 143.68, 203.11, 294.55", \
          "47.103, 51.932, 56.428, 63.36, 74.101, 90.435, 115.47, 154.01, 213.44, 304.88", \
          "54.98, 59.82, 64.321, 71.258, 82.004, 98.341, 123.38, 161.92, 221.35, 312.79", \
          "64.597, 69.453, 73.962, 80.907, 91.659, 108, 133.05, 171.59, 231.02, 322.46", \
          "82.054, 86.947, 91.475, 98.439, 109.21, 125.56, 150.61, 189.16, 248.6, 340.04" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.29967, 0.29986, 0.30005, 0.30035, 0.30081, 0.30154, 0.30266, 0.3044, 0.3071, 0.31126", \
          "0.30026, 0.30035, 0.30047, 0.30069, 0.30107, 0.30172, 0.30277, 0.30446, 0.30711, 0.31124", \
          "0.30232, 0.30212, 0.30203, 0.302, 0.30212, 0.3025, 0.30332, 0.30481, 0.30731, 0.31132", \
          "0.30935, 0.30835, 0.30764, 0.30687, 0.30613, 0.30565, 0.30566, 0.30644, 0.30837, 0.31196", \
          "0.3172, 0.31546, 0.31418, 0.31266, 0.31105, 0.30963, 0.30871, 0.30865, 0.30989, 0.31294", \
          "0.33031, 0.32756, 0.32545, 0.32285, 0.31988, 0.31695, 0.31447, 0.31296, 0.31294, 0.31499", \
          "0.3514, 0.34738, 0.3442, 0.34011, 0.33522, 0.33001, 0.32506, 0.3211, 0.31888, 0.3191", \
          "0.38456, 0.37906, 0.37457, 0.36861, 0.36117, 0.35275, 0.34408, 0.3362, 0.33024, 0.32723", \
          "0.43448, 0.42743, 0.42151, 0.41342, 0.4029, 0.39038, 0.3766, 0.36294, 0.35107, 0.34263", \
          "0.50895, 0.50037, 0.493, 0.48265, 0.4687, 0.4513, 0.43099, 0.4093, 0.38857, 0.37136", \
          "0.56739, 0.55798, 0.54979, 0.53814, 0.52215, 0.5017, 0.47704, 0.44966, 0.4222, 0.39791", \
          "0.63974, 0.62955, 0.6206, 0.60771, 0.58972, 0.56616, 0.5369, 0.5032, 0.46784, 0.43481", \
          "0.77273, 0.76157, 0.75164, 0.73713, 0.71643, 0.68854, 0.65255, 0.60902, 0.56059, 0.51204" \
          );
        }
        fall_power (power_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "-0.026413, -0.026163, -0.025929, -0.025565, -0.024997, -0.024129, -0.022791, -0.020725, -0.017532, -0.012612", \
          "-0.026446, -0.026233, -0.026027, -0.0257, -0.025177, -0.024357, -0.023067, -0.021045, -0.017888, -0.012998", \
          "-0.025788, -0.025695, -0.025584, -0.02538, -0.025006, -0.024349, -0.023224, -0.021356, -0.018331, -0.013544", \
          "-0.022197, -0.022486, -0.022685, -0.022888, -0.023017, -0.022926, -0.022389, -0.021082, -0.018547, -0.014157", \
          "-0.01738, -0.018071, -0.018601, -0.019247, -0.019936, -0.02049, -0.020645, -0.020015, -0.018088, -0.014198", \
          "-0.0084328, -0.0097478, -0.0108, -0.012155, -0.013763, -0.015407, -0.01676, -0.017338, -0.016524, -0.013574", \
          "0.0073803, 0.0051631, 0.0033418, 0.00091645, -0.0021125, -0.0054941, -0.0088298, -0.011482, -0.012646, -0.011416", \
          "0.034352, 0.030919, 0.028038, 0.024104, 0.019009, 0.013002, 0.0065403, 0.0004646, -0.0041116, -0.0059689", \
          "0.077825, 0.07291, 0.068707, 0.062845, 0.055018, 0.045388, 0.034392, 0.023073, 0.01298, 0.0058768", \
          "0.14629, 0.1397, 0.13396, 0.12581, 0.11463, 0.10034, 0.083182, 0.064287, 0.045692, 0.029994", \
          "0.20179, 0.19419, 0.18752, 0.17794, 0.16459, 0.1472, 0.12574, 0.10128, 0.076086, 0.053342", \
          "0.27184, 0.26324, 0.25563, 0.2446, 0.22902, 0.20832, 0.18215, 0.15134, 0.11826, 0.08671", \
          "0.40298, 0.39302, 0.38412, 0.37106, 0.35229, 0.32676, 0.29338, 0.25237, 0.20592, 0.15852" \
          );
        }
      }
    }
  }

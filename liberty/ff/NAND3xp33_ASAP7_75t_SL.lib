  cell (NAND3xp33_ASAP7_75t_SL) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 1613.3;
    leakage_power () {
      when : "!A & !B & !C";
      value : 441.41;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 719.14;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 717.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 2061.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 712.75;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 2014.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 1991.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 4248.5;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.53575;
      rise_capacitance : 0.50465;
      fall_capacitance : 0.56685;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.11746, -0.11725, -0.11702, -0.11671, -0.11628, -0.11563, -0.11477");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.14032, 0.14027, 0.14017, 0.14011, 0.14008, 0.14, 0.13981");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & C";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.1165, -0.11633, -0.11612, -0.11586, -0.11548, -0.11493, -0.11426");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.14028, 0.14021, 0.14009, 0.14002, 0.13995, 0.13977, 0.13938");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "B & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.0019122, -0.0014193, -0.0010196, -0.0004544, 0.00036241, 0.0015582, 0.0030839");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.14033, 0.14026, 0.14016, 0.14011, 0.14006, 0.13991, 0.13953");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51354;
      rise_capacitance : 0.50170;
      fall_capacitance : 0.52537;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.092514, -0.092482, -0.092433, -0.092438, -0.09252, -0.092657, -0.092908");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.092593, 0.092527, 0.092432, 0.092355, 0.092354, 0.092334, 0.092355");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & C";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.092409, -0.092392, -0.092343, -0.092324, -0.092345, -0.092338, -0.092302");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.10119, 0.095341, 0.094541, 0.09414, 0.094042, 0.094138, 0.094451");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.092708, -0.092731, -0.092743, -0.092856, -0.093147, -0.093685, -0.094692");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.1117, 0.11203, 0.11237, 0.11305, 0.11421, 0.11588, 0.11805");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.53719;
      rise_capacitance : 0.54320;
      fall_capacitance : 0.53118;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.091285, -0.09125, -0.091198, -0.091178, -0.091223, -0.091268, -0.091343");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.091545, 0.091388, 0.091283, 0.091217, 0.091222, 0.09124, 0.09131");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.091234, -0.091218, -0.091167, -0.091142, -0.09116, -0.091148, -0.091107");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.096662, 0.092601, 0.092168, 0.092042, 0.092156, 0.092445, 0.092996");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.091347, -0.091345, -0.091312, -0.091332, -0.091441, -0.09159, -0.091795");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.092454, 0.091599, 0.091445, 0.091391, 0.091487, 0.091757, 0.092411");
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
        cell_rise (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "3.45, 4.2669, 6.1172, 10.28, 14.046, 19.688, 28.225, 34.02, 41.12", \
          "4.616, 5.5636, 7.5982, 11.952, 15.798, 21.505, 30.091, 35.907, 43.024", \
          "5.5771, 6.7197, 9.0621, 13.784, 17.802, 23.657, 32.363, 38.227, 45.387", \
          "6.7516, 8.223, 11.142, 16.675, 21.132, 27.398, 36.465, 42.485, 49.782", \
          "8.1487, 10.076, 13.846, 20.771, 26.117, 33.33, 43.33, 49.787, 57.49", \
          "9.0008, 11.207, 15.488, 23.297, 29.272, 37.224, 48.034, 54.9, 63", \
          "10.053, 12.591, 17.45, 26.245, 32.952, 41.823, 53.721, 61.17, 69.86", \
          "11.399, 14.342, 19.867, 29.723, 37.223, 47.139, 60.367, 68.577, 78.07", \
          "12.238, 15.426, 21.334, 31.762, 39.678, 50.154, 64.128, 72.785, 82.765", \
          "13.212, 16.68, 23.014, 34.042, 42.382, 53.429, 68.184, 77.32, 87.834" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "4.1086, 5.2193, 7.7422, 13.433, 18.585, 26.307, 37.994, 45.929, 55.65", \
          "5.1228, 6.3604, 9.0586, 14.926, 20.152, 27.932, 39.664, 47.616, 57.353", \
          "5.9487, 7.374, 10.364, 16.572, 21.953, 29.866, 41.703, 49.699, 59.472", \
          "6.9493, 8.6884, 12.226, 19.189, 24.97, 33.251, 45.406, 53.538, 63.431", \
          "8.1346, 10.307, 14.655, 22.928, 29.53, 38.67, 51.659, 60.176, 70.424", \
          "8.8581, 11.296, 16.133, 25.247, 32.437, 42.259, 55.98, 64.862, 75.461", \
          "9.7535, 12.508, 17.901, 27.959, 35.842, 46.52, 61.236, 70.645, 81.772", \
          "10.901, 14.043, 20.078, 31.162, 39.803, 51.466, 67.415, 77.52, 89.374", \
          "11.616, 14.993, 21.4, 33.039, 42.082, 54.277, 70.926, 81.442, 93.742", \
          "12.447, 16.093, 22.913, 35.138, 44.591, 57.333, 74.717, 85.68, 98.472" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "3.9414, 5.743, 9.8659, 19.219, 27.709, 40.444, 59.727, 72.821, 88.866", \
          "5.3808, 7.1866, 11.313, 20.669, 29.16, 41.895, 61.178, 74.273, 90.317", \
          "7.2272, 9.046, 13.184, 22.547, 31.04, 43.778, 63.061, 76.157, 92.202", \
          "10.847, 12.715, 16.896, 26.289, 34.791, 47.535, 66.823, 79.92, 95.967", \
          "17.833, 19.869, 24.21, 33.713, 42.252, 55.021, 74.328, 87.432, 103.48", \
          "23.378, 25.606, 30.138, 39.781, 48.366, 61.17, 80.501, 93.614, 109.67", \
          "30.997, 33.553, 38.431, 48.338, 57.014, 69.884, 89.262, 102.39, 118.47", \
          "41.253, 44.333, 49.806, 60.193, 69.04, 82.038, 101.51, 114.67, 130.78", \
          "47.712, 51.154, 57.062, 67.821, 76.805, 89.905, 109.45, 122.65, 138.78", \
          "55.189, 59.068, 65.525, 76.775, 85.944, 99.186, 118.84, 132.07, 148.23" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "7.5571, 10.133, 16.029, 29.405, 41.546, 59.758, 87.332, 106.06, 129", \
          "8.8318, 11.408, 17.305, 30.681, 42.822, 61.034, 88.609, 107.33, 130.28", \
          "10.483, 13.062, 18.96, 32.337, 44.479, 62.691, 90.266, 108.99, 131.94", \
          "13.775, 16.359, 22.264, 35.647, 47.79, 66.004, 93.58, 112.31, 135.25", \
          "20.307, 22.918, 28.85, 42.254, 54.405, 72.624, 100.2, 118.93, 141.88", \
          "25.647, 28.293, 34.261, 47.693, 59.853, 78.079, 105.66, 124.39, 147.34", \
          "33.175, 35.89, 41.932, 55.419, 67.599, 85.839, 113.43, 132.17, 155.12", \
          "43.593, 46.447, 52.634, 66.232, 78.45, 96.718, 124.33, 143.07, 166.03", \
          "50.283, 53.253, 59.562, 73.253, 85.502, 103.79, 131.43, 150.17, 173.14", \
          "58.12, 61.253, 67.733, 81.555, 93.85, 112.17, 139.83, 158.59, 181.56" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "0.39049, 0.39079, 0.39171, 0.39409, 0.39634, 0.39976, 0.40497, 0.40852, 0.41287", \
          "0.3916, 0.3897, 0.3879, 0.38786, 0.38919, 0.39191, 0.3966, 0.39994, 0.40412", \
          "0.4192, 0.41344, 0.40609, 0.40026, 0.39915, 0.39991, 0.40308, 0.40583, 0.4095", \
          "0.50351, 0.4909, 0.47184, 0.45105, 0.44268, 0.43711, 0.43511, 0.43571, 0.43754", \
          "0.70646, 0.68518, 0.64811, 0.59769, 0.5718, 0.54901, 0.53144, 0.52519, 0.52088", \
          "0.88451, 0.85901, 0.81191, 0.74136, 0.70142, 0.66327, 0.63037, 0.61693, 0.60597", \
          "1.1438, 1.1145, 1.0576, 0.96465, 0.90716, 0.848, 0.79232, 0.76756, 0.74573", \
          "1.5126, 1.4801, 1.4144, 1.2988, 1.2215, 1.1363, 1.0498, 1.0086, 0.97038", \
          "1.7542, 1.7203, 1.6507, 1.5241, 1.4363, 1.3366, 1.2313, 1.1797, 1.1308", \
          "2.0416, 2.0065, 1.9332, 1.7961, 1.6979, 1.5829, 1.4573, 1.3939, 1.3324" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "-0.050971, -0.050817, -0.050217, -0.048519, -0.046878, -0.044368, -0.040531, -0.037915, -0.034705", \
          "-0.049981, -0.052243, -0.054628, -0.055591, -0.054961, -0.053226, -0.049962, -0.04757, -0.044546", \
          "-0.022191, -0.028698, -0.037183, -0.044514, -0.046562, -0.046985, -0.045383, -0.043651, -0.041186", \
          "0.05939, 0.04535, 0.023986, 0.0002022, -0.0098329, -0.017212, -0.021301, -0.02192, -0.021484", \
          "0.25347, 0.22989, 0.18873, 0.13237, 0.10306, 0.076758, 0.055542, 0.047382, 0.041076", \
          "0.42341, 0.39519, 0.343, 0.2645, 0.21975, 0.17655, 0.13849, 0.12242, 0.10879", \
          "0.67081, 0.63841, 0.57544, 0.47233, 0.40828, 0.34198, 0.27887, 0.25035, 0.22478", \
          "1.0227, 0.98678, 0.91413, 0.78615, 0.70028, 0.60541, 0.50832, 0.46177, 0.41818", \
          "1.2533, 1.2158, 1.1388, 0.99874, 0.90139, 0.79044, 0.67284, 0.61482, 0.55939", \
          "1.5275, 1.4887, 1.4077, 1.2561, 1.1473, 1.0196, 0.87957, 0.80855, 0.73936" \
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
          "4.0468, 4.8563, 6.6973, 8.3611, 10.851, 14.612, 20.248, 28.776, 34.567, 41.661", \
          "5.3635, 6.2664, 8.2462, 9.9878, 12.553, 16.381, 22.073, 30.646, 36.454, 43.563", \
          "6.5741, 7.623, 9.8424, 11.732, 14.451, 18.427, 24.248, 32.929, 38.782, 45.93", \
          "8.2751, 9.5771, 12.255, 14.46, 17.536, 21.889, 28.073, 37.078, 43.073, 50.348", \
          "9.3712, 10.837, 13.831, 16.271, 19.633, 24.314, 30.841, 40.176, 46.324, 53.739", \
          "10.706, 12.357, 15.713, 18.433, 22.153, 27.269, 34.283, 44.122, 50.514, 58.161", \
          "12.391, 14.248, 18.004, 21.039, 25.176, 30.828, 38.486, 49.044, 55.804, 63.811", \
          "14.614, 16.707, 20.905, 24.283, 28.882, 35.155, 43.607, 55.122, 62.404, 70.943", \
          "17.588, 19.958, 24.647, 28.391, 33.476, 40.414, 49.761, 62.438, 70.392, 79.648", \
          "19.482, 22.016, 26.981, 30.92, 36.26, 43.544, 53.366, 66.69, 75.036, 84.724", \
          "21.705, 24.422, 29.688, 33.834, 39.434, 47.067, 57.372, 71.369, 80.133, 90.292" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "4.6512, 5.7461, 8.2452, 10.509, 13.9, 19.026, 26.71, 38.34, 46.236, 55.911", \
          "5.1842, 6.3281, 8.8999, 11.204, 14.636, 19.798, 27.512, 39.166, 47.072, 56.755", \
          "5.6805, 6.9105, 9.6138, 11.994, 15.5, 20.73, 28.502, 40.202, 48.127, 57.826", \
          "6.2814, 7.6993, 10.71, 13.279, 16.979, 22.394, 30.327, 42.159, 50.139, 59.886", \
          "6.5539, 8.1197, 11.389, 14.127, 18.009, 23.606, 31.705, 43.678, 51.718, 61.517", \
          "6.7481, 8.5011, 12.112, 15.085, 19.231, 25.105, 33.468, 45.675, 53.817, 63.706", \
          "6.8113, 8.7918, 12.832, 16.113, 20.623, 26.897, 35.661, 48.242, 56.552, 66.594", \
          "6.6834, 8.9364, 13.499, 17.167, 22.151, 28.973, 38.322, 51.482, 60.064, 70.359", \
          "6.2987, 8.8735, 14.048, 18.176, 23.736, 31.255, 41.392, 55.384, 64.378, 75.068", \
          "5.9818, 8.7435, 14.268, 18.656, 24.545, 32.472, 43.086, 57.609, 66.876, 77.835", \
          "5.5674, 8.5362, 14.442, 19.11, 25.352, 33.72, 44.863, 59.992, 69.579, 80.86" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "5.5445, 7.3478, 11.475, 15.22, 20.838, 29.337, 42.085, 61.388, 74.496, 90.558", \
          "7.0382, 8.8422, 12.97, 16.716, 22.334, 30.833, 43.581, 62.884, 75.993, 92.054", \
          "8.9728, 10.779, 14.909, 18.656, 24.275, 32.775, 45.524, 64.827, 77.936, 93.997", \
          "12.824, 14.64, 18.78, 22.531, 28.153, 36.656, 49.406, 68.711, 81.82, 97.882", \
          "16.003, 17.831, 21.984, 25.741, 31.368, 39.873, 52.627, 71.933, 85.043, 101.11", \
          "20.456, 22.309, 26.488, 30.256, 35.892, 44.404, 57.163, 76.473, 89.584, 105.65", \
          "26.682, 28.584, 32.815, 36.604, 42.258, 50.785, 63.554, 82.871, 95.985, 112.05", \
          "35.437, 37.438, 41.774, 45.608, 51.298, 59.852, 72.641, 91.973, 105.09, 121.16", \
          "47.511, 49.709, 54.253, 58.175, 63.936, 72.546, 85.376, 104.74, 117.87, 133.95", \
          "55.239, 57.601, 62.319, 66.315, 72.136, 80.792, 93.656, 113.04, 126.18, 142.27", \
          "64.264, 66.857, 71.821, 75.921, 81.826, 90.548, 103.46, 122.88, 136.03, 152.13" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "7.1207, 9.6815, 15.543, 20.864, 28.847, 40.926, 59.049, 86.497, 105.14, 127.98", \
          "8.4554, 10.999, 16.826, 22.118, 30.063, 42.095, 60.162, 87.549, 106.16, 128.97", \
          "10.189, 12.711, 18.492, 23.747, 31.643, 43.613, 61.608, 88.915, 107.49, 130.26", \
          "13.655, 16.134, 21.823, 27.004, 34.803, 46.65, 64.5, 91.647, 110.14, 132.83", \
          "16.533, 18.975, 24.588, 29.708, 37.426, 49.171, 66.9, 93.914, 112.34, 134.96", \
          "20.589, 22.979, 28.486, 33.519, 41.123, 52.724, 70.284, 97.111, 115.44, 137.97", \
          "26.309, 28.627, 33.982, 38.894, 46.337, 57.734, 75.055, 101.62, 119.81, 142.21", \
          "34.456, 36.671, 41.811, 46.549, 53.763, 64.871, 81.851, 108.04, 126.04, 148.25", \
          "45.896, 47.966, 52.804, 57.298, 64.191, 74.892, 91.394, 117.05, 134.78, 156.73", \
          "53.349, 55.326, 59.967, 64.302, 70.985, 81.421, 97.611, 122.93, 140.48, 162.26", \
          "62.189, 64.054, 68.462, 72.608, 79.042, 89.165, 104.99, 129.9, 147.24, 168.81" \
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
          "0.47427, 0.4747, 0.47584, 0.47699, 0.4788, 0.48163, 0.48597, 0.4926, 0.49713, 0.50268", \
          "0.48825, 0.48649, 0.48424, 0.4834, 0.48323, 0.48424, 0.48702, 0.49241, 0.49643, 0.50155", \
          "0.52307, 0.51782, 0.50947, 0.50464, 0.50015, 0.49684, 0.49569, 0.49772, 0.50032, 0.50419", \
          "0.61631, 0.60546, 0.58602, 0.57294, 0.55859, 0.54432, 0.53213, 0.52391, 0.52189, 0.5216", \
          "0.70406, 0.69, 0.66351, 0.64463, 0.62272, 0.59921, 0.57683, 0.55827, 0.55134, 0.54646", \
          "0.83486, 0.81763, 0.78378, 0.75841, 0.72746, 0.69212, 0.65561, 0.62163, 0.60698, 0.59463", \
          "1.0263, 1.0062, 0.9652, 0.93315, 0.89233, 0.84307, 0.78857, 0.73324, 0.70721, 0.68346", \
          "1.3057, 1.283, 1.2356, 1.1971, 1.1463, 1.0819, 1.0062, 0.92337, 0.88173, 0.84162", \
          "1.7042, 1.6795, 1.6265, 1.5824, 1.5222, 1.4429, 1.3445, 1.2299, 1.1688, 1.1074", \
          "1.9658, 1.9403, 1.8849, 1.8382, 1.7738, 1.6872, 1.5775, 1.4457, 1.3737, 1.2998", \
          "2.2774, 2.251, 2.1936, 2.1446, 2.0762, 1.9829, 1.8621, 1.713, 1.6295, 1.5423" \
          );
        }
        fall_power (power_template_11x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 9.77, 12");
          values ( \
          "-0.04981, -0.049634, -0.048967, -0.048248, -0.047098, -0.045296, -0.042541, -0.038331, -0.035461, -0.031939", \
          "-0.047001, -0.049386, -0.051884, -0.052676, -0.052837, -0.052106, -0.050173, -0.046571, -0.043938, -0.040614", \
          "-0.021088, -0.027974, -0.036941, -0.041222, -0.044645, -0.046754, -0.047109, -0.045268, -0.043336, -0.040605", \
          "0.061913, 0.04704, 0.024418, 0.011566, -0.00073127, -0.011309, -0.01904, -0.023234, -0.023793, -0.023213", \
          "0.14426, 0.12441, 0.091974, 0.072111, 0.051842, 0.032954, 0.017406, 0.0063997, 0.002914, 0.00091451", \
          "0.26922, 0.24423, 0.20062, 0.17198, 0.14093, 0.10992, 0.082122, 0.059768, 0.051212, 0.044644", \
          "0.45377, 0.42386, 0.36855, 0.32982, 0.28539, 0.23801, 0.1923, 0.15208, 0.13514, 0.12081", \
          "0.72405, 0.68971, 0.62297, 0.57352, 0.51371, 0.44586, 0.37566, 0.30888, 0.27874, 0.25174", \
          "1.1098, 1.0717, 0.99469, 0.93486, 0.85907, 0.76809, 0.66759, 0.56479, 0.51552, 0.46942", \
          "1.3629, 1.3232, 1.2416, 1.1768, 1.0931, 0.98996, 0.87241, 0.74787, 0.68645, 0.62779", \
          "1.6641, 1.623, 1.5372, 1.4678, 1.3765, 1.2612, 1.1259, 0.97754, 0.90234, 0.8291" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "4.3159, 5.1283, 6.9839, 8.6658, 11.187, 14.999, 20.715, 24.59, 29.369, 35.246, 42.446", \
          "5.8053, 6.6684, 8.5995, 10.324, 12.886, 16.735, 22.482, 26.37, 31.16, 37.046, 44.255", \
          "7.3339, 8.2924, 10.38, 12.201, 14.863, 18.807, 24.637, 28.561, 33.383, 39.298, 46.531", \
          "9.7101, 10.851, 13.275, 15.328, 18.25, 22.466, 28.553, 32.594, 37.525, 43.537, 50.857", \
          "11.345, 12.606, 15.275, 17.514, 20.663, 25.133, 31.481, 35.649, 40.699, 46.823, 54.243", \
          "13.401, 14.792, 17.742, 20.21, 23.656, 28.486, 35.226, 39.593, 44.838, 51.148, 58.742", \
          "16.052, 17.571, 20.817, 23.544, 27.348, 32.643, 39.933, 44.594, 50.138, 56.743, 64.621", \
          "19.592, 21.229, 24.766, 27.764, 31.967, 37.819, 45.823, 50.891, 56.866, 63.913, 72.232", \
          "24.356, 26.096, 29.895, 33.152, 37.757, 44.214, 53.055, 58.632, 65.171, 72.824, 81.773", \
          "27.397, 29.181, 33.099, 36.478, 41.279, 48.043, 57.338, 63.204, 70.074, 78.094, 87.439", \
          "30.969, 32.793, 36.819, 40.31, 45.297, 52.364, 62.119, 68.288, 75.512, 83.936, 93.726" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "4.5905, 5.6901, 8.2062, 10.489, 13.914, 19.094, 26.863, 32.131, 38.628, 46.617, 56.406", \
          "4.7815, 5.8921, 8.4226, 10.713, 14.144, 19.329, 27.103, 32.373, 38.871, 46.861, 56.651", \
          "4.935, 6.0747, 8.6452, 10.956, 14.406, 19.608, 27.395, 32.67, 39.173, 47.167, 56.961", \
          "4.9954, 6.2226, 8.9208, 11.302, 14.819, 20.081, 27.917, 33.212, 39.732, 47.742, 57.548", \
          "4.8602, 6.1739, 9.0065, 11.466, 15.061, 20.393, 28.289, 33.61, 40.153, 48.182, 58.005", \
          "4.4683, 5.909, 8.9506, 11.539, 15.266, 20.724, 28.729, 34.096, 40.681, 48.748, 58.602", \
          "3.6388, 5.2519, 8.5969, 11.384, 15.325, 20.995, 29.193, 34.646, 41.309, 49.443, 59.358", \
          "2.102, 3.9321, 7.688, 10.764, 15.034, 21.05, 29.576, 35.18, 41.982, 50.243, 60.269", \
          "-0.46671, 1.6099, 5.8693, 9.3281, 14.061, 20.596, 29.647, 35.503, 42.542, 51.023, 61.248", \
          "-2.2958, -0.088906, 4.4519, 8.137, 13.158, 20.032, 29.445, 35.48, 42.693, 51.337, 61.712", \
          "-4.567, -2.2297, 2.6029, 6.5322, 11.874, 19.142, 28.991, 35.248, 42.679, 51.531, 62.101" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "6.8086, 8.6166, 12.755, 16.51, 22.143, 30.665, 43.449, 52.116, 62.806, 75.952, 92.059", \
          "8.4556, 10.259, 14.387, 18.134, 23.754, 32.257, 45.013, 53.663, 64.332, 77.453, 93.533", \
          "10.594, 12.392, 16.507, 20.243, 25.846, 34.324, 47.045, 55.672, 66.313, 79.403, 95.447", \
          "14.867, 16.655, 20.746, 24.459, 30.029, 38.458, 51.108, 59.689, 70.277, 83.303, 99.274", \
          "18.411, 20.191, 24.263, 27.957, 33.499, 41.888, 54.48, 63.023, 73.566, 86.54, 102.45", \
          "23.403, 25.173, 29.218, 32.887, 38.391, 46.722, 59.232, 67.722, 78.202, 91.103, 106.93", \
          "30.434, 32.192, 36.201, 39.835, 45.286, 53.538, 65.933, 74.348, 84.739, 97.536, 113.24", \
          "40.431, 42.174, 46.138, 49.725, 55.102, 63.242, 75.474, 83.782, 94.048, 106.7, 122.23", \
          "54.435, 56.166, 60.075, 63.599, 68.876, 76.862, 88.866, 97.027, 107.12, 119.56, 134.86", \
          "63.537, 65.265, 69.143, 72.63, 77.844, 85.731, 97.589, 105.65, 115.63, 127.94, 143.08", \
          "74.31, 76.04, 79.888, 83.332, 88.474, 96.245, 107.93, 115.88, 125.72, 137.87, 152.83" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "6.3569, 8.8947, 14.71, 19.994, 27.927, 39.938, 57.966, 70.192, 85.274, 103.82, 126.56", \
          "7.8046, 10.292, 16.018, 21.242, 29.107, 41.048, 59.01, 71.206, 86.26, 104.78, 127.49", \
          "9.6846, 12.107, 17.717, 22.862, 30.64, 42.49, 60.365, 72.522, 87.539, 106.03, 128.71", \
          "13.445, 15.737, 21.114, 26.102, 33.705, 45.373, 63.076, 75.154, 90.098, 108.52, 131.14", \
          "16.566, 18.75, 23.934, 28.792, 36.249, 47.767, 65.327, 77.339, 92.222, 110.59, 133.16", \
          "20.965, 22.997, 27.909, 32.583, 39.835, 51.14, 68.499, 80.418, 95.217, 113.51, 136.01", \
          "27.169, 28.987, 33.515, 37.929, 44.893, 55.898, 72.972, 84.761, 99.439, 117.62, 140.03", \
          "36.006, 37.517, 41.499, 45.544, 52.096, 62.674, 79.344, 90.947, 105.45, 123.48, 145.75", \
          "48.414, 49.496, 52.71, 56.236, 62.21, 72.189, 88.291, 99.633, 113.9, 131.71, 153.78", \
          "56.499, 57.301, 60.015, 63.203, 68.8, 78.388, 94.12, 105.29, 119.4, 137.07, 159.02", \
          "66.087, 66.557, 68.678, 71.465, 76.616, 85.741, 101.03, 112, 125.93, 143.42, 165.22" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "0.56924, 0.56965, 0.57081, 0.57198, 0.57385, 0.57678, 0.58129, 0.58437, 0.58819, 0.59291, 0.5987", \
          "0.58585, 0.58365, 0.58074, 0.57954, 0.57905, 0.57981, 0.58246, 0.58475, 0.58788, 0.59199, 0.59726", \
          "0.62695, 0.62058, 0.61039, 0.60442, 0.59877, 0.59437, 0.59232, 0.59252, 0.59374, 0.59615, 0.59993", \
          "0.73631, 0.72327, 0.69984, 0.68402, 0.66659, 0.64911, 0.63388, 0.62778, 0.62304, 0.61995, 0.61875", \
          "0.83868, 0.82178, 0.78994, 0.7672, 0.74073, 0.71222, 0.68482, 0.6725, 0.66165, 0.65269, 0.64601", \
          "0.99052, 0.96985, 0.92921, 0.89872, 0.86148, 0.81883, 0.77456, 0.75314, 0.73298, 0.71479, 0.6992", \
          "1.2117, 1.1875, 1.1384, 1.0999, 1.0509, 0.99163, 0.92587, 0.89209, 0.85879, 0.82702, 0.79782", \
          "1.5328, 1.5057, 1.4488, 1.4027, 1.3417, 1.2643, 1.1732, 1.124, 1.0734, 1.023, 0.97423", \
          "1.989, 1.9594, 1.8959, 1.843, 1.7709, 1.6757, 1.5576, 1.4907, 1.4196, 1.346, 1.2718", \
          "2.2876, 2.257, 2.1907, 2.1348, 2.0575, 1.9537, 1.822, 1.7459, 1.6636, 1.5769, 1.4879", \
          "2.6427, 2.6112, 2.5423, 2.4837, 2.4017, 2.2898, 2.1449, 2.0594, 1.9658, 1.8654, 1.7604" \
          );
        }
        fall_power (power_template_11x11) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 269, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 6.47, 7.95, 9.77, 12");
          values ( \
          "-0.047331, -0.047102, -0.046483, -0.045866, -0.044897, -0.043386, -0.041078, -0.0395, -0.037546, -0.035138, -0.032181", \
          "-0.052002, -0.053181, -0.054624, -0.05515, -0.055273, -0.054734, -0.053225, -0.051981, -0.050319, -0.048162, -0.04542", \
          "-0.02871, -0.032873, -0.03904, -0.042375, -0.045321, -0.047416, -0.048161, -0.047883, -0.047079, -0.045669, -0.04357", \
          "0.055808, 0.045087, 0.027447, 0.016596, 0.0055296, -0.0046859, -0.012835, -0.015862, -0.01806, -0.019325, -0.019567", \
          "0.14356, 0.12798, 0.10105, 0.083549, 0.064796, 0.046346, 0.0302, 0.023446, 0.01778, 0.013356, 0.010292", \
          "0.28034, 0.2591, 0.22061, 0.19425, 0.16463, 0.13381, 0.10491, 0.091961, 0.080382, 0.07045, 0.062367", \
          "0.48681, 0.45954, 0.40787, 0.37067, 0.3269, 0.27881, 0.23085, 0.20817, 0.18702, 0.16791, 0.15125", \
          "0.79425, 0.761, 0.69541, 0.64595, 0.58511, 0.51467, 0.44003, 0.40295, 0.36708, 0.33337, 0.30262", \
          "1.2381, 1.1994, 1.1204, 1.0584, 0.97902, 0.8824, 0.77392, 0.71738, 0.66082, 0.60572, 0.55352", \
          "1.5312, 1.49, 1.4047, 1.3365, 1.2476, 1.1368, 1.0089, 0.9407, 0.87128, 0.80247, 0.73608", \
          "1.8809, 1.8375, 1.7463, 1.6722, 1.5739, 1.4488, 1.3005, 1.2195, 1.1357, 1.0513, 0.96831" \
          );
        }
      }
    }
  }

  cell (NAND3xp33_ASAP7_75t_R) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 352.24;
    leakage_power () {
      when : "!A & !B & !C";
      value : 73.76;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 113.34;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 112.56;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 270.36;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 111.18;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 263.19;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 259.07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 1614.5;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40536;
      rise_capacitance : 0.39695;
      fall_capacitance : 0.41376;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & !C";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.065814, -0.065663, -0.065464, -0.065152, -0.064627, -0.063879, -0.062919, -0.06228, -0.061801, -0.061104");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.07322, 0.073148, 0.073148, 0.073174, 0.073186, 0.073208, 0.073205, 0.073188, 0.073165, 0.073111");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & C";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.064931, -0.064787, -0.064589, -0.064271, -0.063742, -0.062996, -0.062052, -0.061437, -0.060982, -0.060334");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.073244, 0.073165, 0.073167, 0.073187, 0.073188, 0.073191, 0.073157, 0.073112, 0.073062, 0.072956");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "B & !C";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.02688, -0.026584, -0.026157, -0.025485, -0.024407, -0.022887, -0.020964, -0.019679, -0.018719, -0.017341");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.073354, 0.073279, 0.073291, 0.073326, 0.073345, 0.073361, 0.073332, 0.073294, 0.073245, 0.073137");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.37460;
      rise_capacitance : 0.36792;
      fall_capacitance : 0.38129;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !C";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.042873, -0.042845, -0.042835, -0.04284, -0.04285, -0.04288, -0.04292, -0.042957, -0.04299, -0.043057");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.042921, 0.04286, 0.042843, 0.042835, 0.042816, 0.042812, 0.042807, 0.042806, 0.042802, 0.0428");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & C";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.042855, -0.042832, -0.042824, -0.042827, -0.042829, -0.042842, -0.042842, -0.042842, -0.042841, -0.042837");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.046105, 0.044927, 0.044249, 0.043906, 0.043758, 0.043747, 0.043829, 0.043914, 0.043988, 0.044114");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !C";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.0429, -0.042882, -0.042883, -0.042905, -0.042944, -0.043031, -0.04319, -0.043343, -0.043491, -0.043783");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.044276, 0.044342, 0.044588, 0.045074, 0.045969, 0.047415, 0.049398, 0.050754, 0.051783, 0.053309");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.39361;
      rise_capacitance : 0.39140;
      fall_capacitance : 0.39582;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !B";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.042082, -0.042053, -0.042044, -0.042045, -0.042048, -0.042057, -0.042069, -0.042083, -0.042092, -0.042111");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.042145, 0.042086, 0.042068, 0.042058, 0.042046, 0.04205, 0.042057, 0.042066, 0.042074, 0.042096");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & B";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.042074, -0.042051, -0.042044, -0.042045, -0.042046, -0.042049, -0.042052, -0.042056, -0.042052, -0.042046");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.042608, 0.0424, 0.042313, 0.042285, 0.042299, 0.042374, 0.042515, 0.042639, 0.042751, 0.042952");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !B";
        rise_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("-0.042088, -0.042065, -0.04206, -0.042066, -0.042077, -0.042101, -0.042145, -0.042188, -0.042226, -0.042298");
        }
        fall_power (passive_power_template_10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 480, 640, 960");
          values ("0.042176, 0.042098, 0.042079, 0.042068, 0.042058, 0.042072, 0.042107, 0.042155, 0.042209, 0.042343");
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
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "9.8188, 10.723, 12.104, 14.231, 17.493, 22.484, 30.241, 42.111, 60.361, 88.595, 132.07", \
          "11.421, 12.368, 13.803, 15.993, 19.321, 24.376, 32.191, 44.107, 62.392, 90.652, 134.14", \
          "14.125, 15.188, 16.771, 19.138, 22.658, 27.904, 35.893, 47.955, 66.353, 94.697, 138.25", \
          "18.181, 19.519, 21.463, 24.279, 28.315, 34.1, 42.612, 55.127, 73.892, 102.52, 146.27", \
          "20.692, 22.256, 24.506, 27.72, 32.235, 38.55, 47.602, 60.613, 79.796, 108.75, 152.75", \
          "23.448, 25.303, 27.957, 31.711, 36.904, 44.005, 53.903, 67.727, 87.629, 117.17, 161.62", \
          "26.406, 28.614, 31.766, 36.207, 42.295, 50.489, 61.634, 76.732, 97.823, 128.38, 173.64", \
          "29.594, 32.212, 35.95, 41.214, 48.416, 58.038, 70.915, 87.907, 110.89, 143.17, 189.85", \
          "33.05, 36.122, 40.512, 46.702, 55.183, 66.515, 81.593, 101.17, 126.93, 161.93, 211", \
          "37.01, 40.595, 45.711, 52.923, 62.824, 76.101, 93.813, 116.71, 146.34, 185.42, 238.37", \
          "39.665, 43.582, 49.16, 57.012, 67.793, 82.279, 101.67, 126.79, 159.17, 201.38, 257.47", \
          "42.671, 46.952, 53.03, 61.561, 73.257, 88.99, 110.13, 137.63, 173.09, 218.97, 278.98", \
          "45.072, 49.636, 56.098, 65.139, 77.51, 94.149, 116.55, 145.81, 183.63, 232.45, 295.73", \
          "47.767, 52.644, 59.521, 69.109, 82.187, 99.757, 123.46, 154.52, 194.83, 246.87, 313.88", \
          "52.134, 57.504, 65.032, 75.457, 89.59, 108.51, 134.05, 167.7, 211.67, 268.61, 341.59", \
          "57.32, 63.263, 71.537, 82.901, 98.181, 118.52, 145.93, 182.18, 229.89, 292.09, 371.82" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "11.966, 13.195, 15.079, 17.987, 22.457, 29.309, 39.972, 56.301, 81.415, 120.28, 180.12", \
          "13.386, 14.65, 16.576, 19.533, 24.056, 30.958, 41.666, 58.031, 83.174, 122.06, 181.92", \
          "15.864, 17.221, 19.265, 22.361, 27.033, 34.082, 44.923, 61.398, 86.625, 125.57, 185.47", \
          "19.788, 21.375, 23.717, 27.179, 32.261, 39.73, 50.968, 67.78, 93.275, 132.42, 192.47", \
          "22.353, 24.138, 26.744, 30.544, 36.022, 43.915, 55.572, 72.756, 98.556, 137.94, 198.16", \
          "25.3, 27.349, 30.317, 34.593, 40.653, 49.197, 61.528, 79.335, 105.67, 145.47, 206", \
          "28.625, 31.005, 34.437, 39.342, 46.203, 55.691, 69.052, 87.864, 115.09, 155.64, 216.74", \
          "32.404, 35.177, 39.172, 44.862, 52.763, 63.541, 78.399, 98.764, 127.46, 169.29, 231.41", \
          "36.712, 39.929, 44.565, 51.165, 60.312, 72.709, 89.564, 112.15, 143.11, 187.02, 250.9", \
          "41.876, 45.592, 50.946, 58.573, 69.147, 83.47, 102.84, 128.43, 162.67, 209.86, 276.67", \
          "45.437, 49.472, 55.283, 63.556, 75.03, 90.584, 111.61, 139.3, 175.99, 225.77, 295.05", \
          "49.535, 53.917, 60.217, 69.173, 81.59, 98.436, 121.24, 151.24, 190.76, 243.69, 316.11", \
          "52.844, 57.493, 64.164, 73.632, 86.745, 104.54, 128.66, 160.41, 202.15, 257.67, 332.78", \
          "56.588, 61.527, 68.597, 78.608, 92.45, 111.22, 136.7, 170.29, 214.43, 272.86, 351.11", \
          "62.695, 68.087, 75.775, 86.61, 101.53, 121.74, 149.17, 185.46, 233.21, 296.19, 379.61", \
          "69.992, 75.905, 84.29, 96.04, 112.13, 133.82, 163.27, 202.32, 253.9, 321.93, 411.39" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "11.396, 13.238, 16.067, 20.448, 27.202, 37.578, 53.756, 78.56, 116.74, 175.83, 266.85", \
          "12.504, 14.355, 17.193, 21.585, 28.347, 38.73, 54.914, 79.722, 117.9, 177, 268.01", \
          "14.608, 16.492, 19.366, 23.793, 30.588, 40.999, 57.204, 82.028, 120.22, 179.32, 270.35", \
          "18.438, 20.429, 23.423, 27.975, 34.889, 45.402, 61.689, 86.574, 124.81, 183.94, 274.99", \
          "21.308, 23.412, 26.54, 31.236, 38.29, 48.927, 65.317, 90.282, 128.57, 187.75, 278.82", \
          "24.981, 27.267, 30.613, 35.553, 42.852, 53.714, 70.297, 95.41, 133.81, 193.07, 284.19", \
          "29.602, 32.158, 35.84, 41.171, 48.882, 60.137, 77.066, 102.46, 141.07, 200.48, 291.71", \
          "35.388, 38.318, 42.488, 48.413, 56.785, 68.704, 86.245, 112.15, 151.15, 210.85, 302.29", \
          "42.491, 45.891, 50.703, 57.457, 66.807, 79.77, 98.33, 125.12, 164.84, 225.09, 316.92", \
          "51.385, 55.333, 60.931, 68.762, 79.471, 93.991, 114.18, 142.47, 183.47, 244.73, 337.31", \
          "57.614, 61.901, 68.003, 76.557, 88.232, 103.93, 125.42, 154.99, 197.12, 259.3, 352.58", \
          "64.801, 69.428, 76.05, 85.377, 98.128, 115.19, 138.28, 169.49, 213.13, 276.59, 370.87", \
          "70.596, 75.461, 82.453, 92.346, 105.91, 124.06, 148.47, 181.08, 226.08, 290.72, 385.94", \
          "77.131, 82.228, 89.589, 100.06, 114.48, 133.81, 159.7, 193.96, 240.59, 306.69, 403.11", \
          "87.742, 93.151, 101.02, 112.29, 127.96, 149.06, 177.29, 214.27, 263.71, 332.45, 431.08", \
          "100.35, 106.04, 114.38, 126.45, 143.36, 166.33, 197.16, 237.32, 290.26, 362.41, 464.03" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "15.91, 18.314, 22.006, 27.728, 36.548, 50.102, 71.235, 103.64, 153.51, 230.71, 349.62", \
          "16.765, 19.172, 22.869, 28.595, 37.419, 50.976, 72.112, 104.52, 154.39, 231.6, 350.5", \
          "18.422, 20.844, 24.556, 30.298, 39.137, 52.707, 73.854, 106.27, 156.15, 233.35, 352.26", \
          "21.55, 24.02, 27.788, 33.588, 42.484, 56.103, 77.289, 109.73, 159.63, 236.86, 355.77", \
          "23.983, 26.509, 30.341, 36.212, 45.176, 58.856, 80.093, 112.57, 162.5, 239.75, 358.68", \
          "27.204, 29.823, 33.768, 39.762, 48.85, 62.643, 83.976, 116.53, 166.52, 243.8, 362.76", \
          "31.407, 34.176, 38.305, 44.508, 53.814, 67.812, 89.323, 122.02, 172.11, 249.47, 368.48", \
          "36.87, 39.866, 44.282, 50.826, 60.499, 74.857, 96.692, 129.65, 179.95, 257.46, 376.57", \
          "43.802, 47.111, 51.939, 58.996, 69.25, 84.203, 106.6, 140.04, 190.71, 268.5, 387.82", \
          "52.698, 56.41, 61.793, 69.574, 80.697, 96.596, 119.94, 154.22, 205.57, 283.9, 403.6", \
          "59.004, 62.985, 68.751, 77.054, 88.835, 105.49, 129.62, 164.63, 216.62, 295.44, 415.51", \
          "66.312, 70.579, 76.762, 85.653, 98.203, 115.78, 140.92, 176.91, 229.75, 309.27, 429.87", \
          "72.213, 76.689, 83.183, 92.523, 105.68, 124.02, 150.02, 186.87, 240.5, 320.67, 441.78", \
          "78.867, 83.553, 90.369, 100.18, 114.01, 133.19, 160.19, 198.08, 252.68, 333.68, 455.44", \
          "89.654, 94.636, 101.91, 112.42, 127.24, 147.76, 176.4, 216.06, 272.38, 354.9, 477.89", \
          "102.44, 107.7, 115.43, 126.64, 142.52, 164.52, 195.06, 236.89, 295.42, 379.97, 504.65" \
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
          "0.20932, 0.20948, 0.20972, 0.21009, 0.21066, 0.21154, 0.21291, 0.21501, 0.21826, 0.22328, 0.23103", \
          "0.20886, 0.20901, 0.20924, 0.2096, 0.21016, 0.21102, 0.21238, 0.21447, 0.2177, 0.22272, 0.23045", \
          "0.20818, 0.20831, 0.20852, 0.20884, 0.20936, 0.21017, 0.21147, 0.2135, 0.21667, 0.22164, 0.22934", \
          "0.20762, 0.2077, 0.20783, 0.20804, 0.20841, 0.20905, 0.21014, 0.21196, 0.21494, 0.21973, 0.22729", \
          "0.20781, 0.20783, 0.20787, 0.20797, 0.20819, 0.20863, 0.20949, 0.21106, 0.2138, 0.21837, 0.22575", \
          "0.20884, 0.20877, 0.20869, 0.2086, 0.20857, 0.20869, 0.20916, 0.2103, 0.2126, 0.21678, 0.22382", \
          "0.21143, 0.21123, 0.21096, 0.21061, 0.2102, 0.20982, 0.20967, 0.2101, 0.21166, 0.21513, 0.22156", \
          "0.21669, 0.21632, 0.2158, 0.21507, 0.21413, 0.21304, 0.21195, 0.21126, 0.2116, 0.21385, 0.21917", \
          "0.22606, 0.22549, 0.22465, 0.22347, 0.22185, 0.2198, 0.21742, 0.21512, 0.21359, 0.21386, 0.21732", \
          "0.24172, 0.24092, 0.23974, 0.23801, 0.2356, 0.23238, 0.22834, 0.22384, 0.21961, 0.21685, 0.21724", \
          "0.25481, 0.25386, 0.25247, 0.25042, 0.2475, 0.24354, 0.23839, 0.23236, 0.22615, 0.22104, 0.21891", \
          "0.27158, 0.2705, 0.26889, 0.26651, 0.26309, 0.25836, 0.25203, 0.24433, 0.23586, 0.22793, 0.22267", \
          "0.28613, 0.28496, 0.28321, 0.2806, 0.27682, 0.27154, 0.26436, 0.2554, 0.24518, 0.23498, 0.22708", \
          "0.3034, 0.30214, 0.30025, 0.29742, 0.29329, 0.28745, 0.27941, 0.26916, 0.25706, 0.24436, 0.23345", \
          "0.33292, 0.33154, 0.32946, 0.32633, 0.32173, 0.31514, 0.3059, 0.29377, 0.27892, 0.26237, 0.24661", \
          "0.36963, 0.36814, 0.36589, 0.36249, 0.35745, 0.35015, 0.33975, 0.32578, 0.30807, 0.28738, 0.26612" \
          );
        }
        fall_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "-0.027183, -0.027064, -0.02688, -0.026594, -0.026153, -0.025473, -0.024411, -0.02278, -0.020265, -0.01637, -0.010368", \
          "-0.02761, -0.027495, -0.027318, -0.027041, -0.026612, -0.025946, -0.024899, -0.023283, -0.020783, -0.016899, -0.010906", \
          "-0.028231, -0.028133, -0.027979, -0.027735, -0.027347, -0.026732, -0.025742, -0.024183, -0.021736, -0.017897, -0.01194", \
          "-0.028693, -0.028648, -0.02857, -0.028431, -0.028181, -0.027736, -0.026942, -0.025587, -0.023334, -0.019665, -0.013844", \
          "-0.028446, -0.028457, -0.028459, -0.028432, -0.028333, -0.028077, -0.027507, -0.026391, -0.024372, -0.020913, -0.015265", \
          "-0.02736, -0.027456, -0.027582, -0.027733, -0.027875, -0.027929, -0.027736, -0.027035, -0.025432, -0.022358, -0.017033", \
          "-0.024734, -0.024953, -0.02526, -0.025671, -0.026176, -0.026709, -0.027117, -0.0271, -0.026213, -0.023822, -0.01909", \
          "-0.019472, -0.019855, -0.020406, -0.021176, -0.022191, -0.023419, -0.024734, -0.025796, -0.026088, -0.024875, -0.021207", \
          "-0.010168, -0.01075, -0.0116, -0.012817, -0.014484, -0.016629, -0.019193, -0.021816, -0.023914, -0.024604, -0.022743", \
          "0.0053204, 0.0045153, 0.0033267, 0.0015929, -0.00084664, -0.004118, -0.0082838, -0.013027, -0.01773, -0.021351, -0.02245", \
          "0.018231, 0.017293, 0.015899, 0.013848, 0.010926, 0.0069311, 0.0016983, -0.0045204, -0.011135, -0.017031, -0.020556", \
          "0.034765, 0.033695, 0.032098, 0.029731, 0.026318, 0.021577, 0.015214, 0.0073769, -0.0014197, -0.010031, -0.016588", \
          "0.049103, 0.047943, 0.046206, 0.043619, 0.039863, 0.034589, 0.027402, 0.018353, 0.0078643, -0.002936, -0.01204", \
          "0.066113, 0.064866, 0.062993, 0.060191, 0.056097, 0.050292, 0.042269, 0.031963, 0.019669, 0.0064544, -0.0055595", \
          "0.095165, 0.093803, 0.091749, 0.088661, 0.08411, 0.077581, 0.068394, 0.05629, 0.041328, 0.024399, 0.0077072", \
          "0.13129, 0.12983, 0.12761, 0.12426, 0.11928, 0.11207, 0.10176, 0.08787, 0.07016, 0.049229, 0.027229" \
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
          "10.232, 11.127, 12.497, 14.608, 17.848, 22.808, 30.521, 42.328, 60.483, 88.574, 131.83", \
          "12.143, 13.086, 14.516, 16.7, 20.019, 25.059, 32.845, 44.713, 62.915, 91.041, 134.32", \
          "15.215, 16.278, 17.867, 20.252, 23.805, 29.092, 37.119, 49.198, 67.572, 95.83, 139.2", \
          "19.692, 20.991, 22.909, 25.736, 29.843, 35.77, 44.481, 57.21, 76.153, 104.87, 148.59", \
          "22.533, 23.997, 26.153, 29.314, 33.865, 40.345, 49.694, 63.082, 82.642, 111.89, 156.04", \
          "25.828, 27.485, 29.923, 33.489, 38.6, 45.81, 56.058, 70.435, 90.986, 121.14, 166.03", \
          "29.649, 31.529, 34.294, 38.333, 44.113, 52.229, 63.654, 79.42, 101.46, 133.07, 179.24", \
          "34.114, 36.261, 39.41, 44.002, 50.563, 59.758, 72.645, 90.246, 114.41, 148.25, 196.52", \
          "39.218, 41.687, 45.296, 50.54, 58.005, 68.443, 83.04, 102.88, 129.82, 166.82, 218.3", \
          "45.041, 47.913, 52.096, 58.141, 66.699, 78.604, 95.197, 117.7, 148.09, 189.29, 245.42", \
          "48.739, 51.888, 56.467, 63.068, 72.376, 85.271, 103.18, 127.43, 160.12, 204.25, 263.83", \
          "52.633, 56.089, 61.111, 68.338, 78.496, 92.506, 111.88, 138.02, 173.22, 220.62, 284.18", \
          "55.505, 59.196, 64.561, 72.276, 83.102, 97.989, 118.5, 146.1, 183.2, 233.11, 299.82", \
          "58.488, 62.429, 68.16, 76.403, 87.959, 103.81, 125.58, 154.76, 193.9, 246.49, 316.64", \
          "62.844, 67.152, 73.428, 82.471, 95.15, 112.51, 136.23, 167.87, 210.12, 266.78, 342.18", \
          "67.392, 72.077, 78.924, 88.818, 102.72, 121.75, 147.69, 182.09, 227.79, 288.87, 370.02" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "13.537, 14.739, 16.584, 19.436, 23.823, 30.552, 41.028, 57.075, 81.758, 119.96, 178.78", \
          "14.632, 15.855, 17.726, 20.609, 25.031, 31.795, 42.303, 58.377, 83.082, 121.3, 180.13", \
          "16.627, 17.904, 19.845, 22.812, 27.327, 34.185, 44.782, 60.93, 85.693, 123.95, 182.81", \
          "20, 21.417, 23.54, 26.732, 31.502, 38.623, 49.471, 65.835, 90.771, 129.16, 188.12", \
          "22.335, 23.882, 26.177, 29.588, 34.612, 42.004, 53.119, 69.718, 94.847, 133.38, 192.45", \
          "25.121, 26.855, 29.403, 33.14, 38.556, 46.38, 57.932, 74.931, 100.4, 139.2, 198.46", \
          "28.35, 30.339, 33.238, 37.44, 43.431, 51.911, 64.159, 81.817, 107.86, 147.13, 206.74", \
          "32.049, 34.367, 37.728, 42.558, 49.353, 58.789, 72.101, 90.819, 117.83, 157.91, 218.17", \
          "36.199, 38.917, 42.845, 48.461, 56.293, 67.02, 81.843, 102.16, 130.71, 172.17, 233.54", \
          "40.982, 44.173, 48.776, 55.339, 64.451, 76.828, 93.688, 116.29, 147.22, 190.91, 254.2", \
          "44.151, 47.652, 52.698, 59.882, 69.839, 83.332, 101.62, 125.91, 158.67, 204.2, 269.14", \
          "47.687, 51.527, 57.052, 64.906, 75.776, 90.48, 110.35, 136.58, 171.56, 219.39, 286.5", \
          "50.472, 54.571, 60.462, 68.823, 80.379, 95.997, 117.08, 144.83, 181.6, 231.38, 300.39", \
          "53.562, 57.943, 64.227, 73.128, 85.411, 101.99, 124.36, 153.75, 192.51, 244.53, 315.81", \
          "58.501, 63.319, 70.208, 79.93, 93.3, 111.31, 135.58, 167.45, 209.31, 264.98, 340.09", \
          "64.288, 69.602, 77.168, 87.796, 102.34, 121.87, 148.14, 182.64, 227.92, 287.77, 367.53" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "13.225, 15.069, 17.9, 22.286, 29.047, 39.435, 55.631, 80.464, 118.68, 177.85, 268.97", \
          "14.352, 16.203, 19.042, 23.436, 30.205, 40.6, 56.801, 81.638, 119.86, 179.03, 270.15", \
          "16.506, 18.383, 21.251, 25.676, 32.474, 42.894, 59.116, 83.968, 122.2, 181.38, 272.5", \
          "20.467, 22.429, 25.398, 29.931, 36.834, 47.348, 63.649, 88.561, 126.84, 186.04, 277.19", \
          "23.461, 25.518, 28.6, 33.258, 40.289, 50.919, 67.318, 92.307, 130.64, 189.89, 281.06", \
          "27.317, 29.529, 32.801, 37.676, 44.93, 55.771, 72.354, 97.488, 135.93, 195.26, 286.49", \
          "32.188, 34.638, 38.21, 43.439, 51.074, 62.286, 79.203, 104.61, 143.26, 202.74, 294.08", \
          "38.288, 41.08, 45.101, 50.882, 59.137, 70.982, 88.491, 114.4, 153.44, 213.21, 304.76", \
          "45.731, 48.971, 53.602, 60.172, 69.363, 82.215, 100.72, 127.5, 167.26, 227.58, 319.53", \
          "54.926, 58.712, 64.118, 71.742, 82.26, 96.637, 116.74, 145.02, 186.06, 247.4, 340.1", \
          "61.273, 65.407, 71.323, 79.672, 91.152, 106.69, 128.1, 157.65, 199.83, 262.1, 355.52", \
          "68.505, 72.997, 79.451, 88.587, 101.15, 118.07, 141.07, 172.26, 215.96, 279.53, 373.96", \
          "74.274, 79.02, 85.863, 95.585, 108.98, 127, 151.33, 183.94, 229, 293.77, 389.15", \
          "80.722, 85.721, 92.957, 103.28, 117.56, 136.77, 162.61, 196.88, 243.6, 309.85, 406.46", \
          "91.089, 96.431, 104.21, 115.39, 130.96, 152, 180.22, 217.26, 266.85, 335.77, 434.63", \
          "103.28, 108.94, 117.25, 129.27, 146.15, 169.13, 200.03, 240.33, 293.48, 365.89, 467.8" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "15.96, 18.357, 22.038, 27.742, 36.534, 50.044, 71.105, 103.39, 153.08, 230, 348.45", \
          "16.535, 18.935, 22.621, 28.33, 37.13, 50.649, 71.719, 104.02, 153.71, 230.64, 349.1", \
          "17.679, 20.086, 23.782, 29.504, 38.32, 51.856, 72.946, 105.26, 154.98, 231.91, 350.38", \
          "19.942, 22.367, 26.087, 31.838, 40.689, 54.264, 75.394, 107.75, 157.5, 234.46, 352.96", \
          "21.797, 24.24, 27.982, 33.762, 42.645, 56.255, 77.421, 109.81, 159.59, 236.58, 355.09", \
          "24.377, 26.85, 30.629, 36.454, 45.387, 59.05, 80.27, 112.71, 162.53, 239.56, 358.1", \
          "27.946, 30.47, 34.311, 40.208, 49.222, 62.969, 84.272, 116.79, 166.68, 243.75, 362.33", \
          "32.897, 35.509, 39.457, 45.477, 54.622, 68.504, 89.939, 122.57, 172.56, 249.72, 368.36", \
          "39.601, 42.364, 46.494, 52.721, 62.087, 76.189, 97.834, 130.65, 180.8, 258.08, 376.81", \
          "48.684, 51.711, 56.158, 62.744, 72.488, 86.961, 108.95, 142.07, 192.47, 269.94, 388.82", \
          "55.302, 58.563, 63.292, 70.197, 80.277, 95.077, 117.37, 150.75, 201.36, 279, 398", \
          "63.026, 66.603, 71.716, 79.059, 89.596, 104.84, 127.55, 161.28, 212.17, 290.03, 409.19", \
          "69.234, 73.099, 78.563, 86.308, 97.269, 112.93, 136.02, 170.07, 221.22, 299.27, 418.58", \
          "76.146, 80.366, 86.266, 94.512, 106, 122.18, 145.75, 180.21, 231.68, 309.98, 429.47", \
          "87.059, 91.911, 98.594, 107.75, 120.22, 137.35, 161.8, 197, 249.06, 327.83, 447.64", \
          "99.407, 105.07, 112.78, 123.15, 136.92, 155.36, 181, 217.23, 270.11, 349.49, 469.76" \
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
          "0.24528, 0.24539, 0.24557, 0.24584, 0.24626, 0.24691, 0.24793, 0.24949, 0.25189, 0.25562, 0.26136", \
          "0.24493, 0.24504, 0.24521, 0.24547, 0.24588, 0.24652, 0.24752, 0.24907, 0.25146, 0.25517, 0.2609", \
          "0.24446, 0.24455, 0.2447, 0.24493, 0.2453, 0.24589, 0.24683, 0.24832, 0.25066, 0.25433, 0.26002", \
          "0.24427, 0.24431, 0.24439, 0.24452, 0.24475, 0.24517, 0.24593, 0.24722, 0.24937, 0.25287, 0.25843", \
          "0.24473, 0.24472, 0.24472, 0.24474, 0.24483, 0.24506, 0.2456, 0.24665, 0.24857, 0.25187, 0.25727", \
          "0.24611, 0.24601, 0.24588, 0.24573, 0.24558, 0.24552, 0.24569, 0.24634, 0.24785, 0.25078, 0.25585", \
          "0.24911, 0.24889, 0.24859, 0.24818, 0.24768, 0.24715, 0.24673, 0.24671, 0.24753, 0.24979, 0.25429", \
          "0.25487, 0.2545, 0.25396, 0.2532, 0.2522, 0.25099, 0.24968, 0.24861, 0.24828, 0.24939, 0.25285", \
          "0.26484, 0.26427, 0.26343, 0.26224, 0.2606, 0.2585, 0.25597, 0.25338, 0.25128, 0.25053, 0.25223", \
          "0.28121, 0.28042, 0.27926, 0.27756, 0.27517, 0.27196, 0.26788, 0.26321, 0.25857, 0.25496, 0.25377", \
          "0.29477, 0.29385, 0.29249, 0.29048, 0.28762, 0.28371, 0.27858, 0.27248, 0.26597, 0.26014, 0.25658", \
          "0.31208, 0.31104, 0.30947, 0.30716, 0.30382, 0.29918, 0.29295, 0.28526, 0.27663, 0.26815, 0.26163", \
          "0.32707, 0.32593, 0.32423, 0.3217, 0.31803, 0.31287, 0.30583, 0.29697, 0.28668, 0.27606, 0.26705", \
          "0.34482, 0.3436, 0.34177, 0.33903, 0.33502, 0.32934, 0.32149, 0.3114, 0.29935, 0.28637, 0.27453", \
          "0.3751, 0.37376, 0.37176, 0.36874, 0.36429, 0.3579, 0.34891, 0.33706, 0.32241, 0.30581, 0.2894", \
          "0.41271, 0.41128, 0.40911, 0.40583, 0.40096, 0.39391, 0.38383, 0.37024, 0.3529, 0.33239, 0.3108" \
          );
        }
        fall_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "-0.023972, -0.023871, -0.023716, -0.023476, -0.023105, -0.022534, -0.021641, -0.020269, -0.018155, -0.01488, -0.0098318", \
          "-0.024342, -0.024246, -0.024097, -0.023865, -0.023504, -0.022945, -0.022065, -0.020707, -0.018605, -0.01534, -0.0103", \
          "-0.024877, -0.024795, -0.024667, -0.024464, -0.02414, -0.023625, -0.022795, -0.021488, -0.019433, -0.016207, -0.011199", \
          "-0.025259, -0.025224, -0.025163, -0.025052, -0.02485, -0.024485, -0.023829, -0.022701, -0.020816, -0.01774, -0.012853", \
          "-0.025021, -0.025035, -0.025045, -0.025033, -0.024963, -0.024765, -0.024306, -0.023389, -0.021711, -0.01882, -0.014084", \
          "-0.024035, -0.024125, -0.024243, -0.024388, -0.024531, -0.024606, -0.024479, -0.023927, -0.022616, -0.020064, -0.015614", \
          "-0.02168, -0.021878, -0.022156, -0.02253, -0.022993, -0.02349, -0.023893, -0.023944, -0.023264, -0.021314, -0.017386", \
          "-0.016984, -0.017327, -0.01782, -0.01851, -0.019423, -0.020533, -0.021735, -0.022737, -0.023096, -0.022184, -0.019194", \
          "-0.0087025, -0.0092205, -0.0099767, -0.011061, -0.012548, -0.014467, -0.016769, -0.019148, -0.021098, -0.021864, -0.020466", \
          "0.0050644, 0.00435, 0.0032948, 0.0017551, -0.00041303, -0.0033239, -0.0070386, -0.011285, -0.015532, -0.018881, -0.020092", \
          "0.016532, 0.0157, 0.014464, 0.012645, 0.010051, 0.0065031, 0.0018481, -0.0036989, -0.0096306, -0.014984, -0.018334", \
          "0.031213, 0.030265, 0.02885, 0.026752, 0.023727, 0.01952, 0.013869, 0.0068955, -0.00095923, -0.0087061, -0.014728", \
          "0.043942, 0.042914, 0.041375, 0.039084, 0.035756, 0.03108, 0.024702, 0.016661, 0.0073147, -0.0023617, -0.010628", \
          "0.05904, 0.057935, 0.056277, 0.053796, 0.05017, 0.045026, 0.037912, 0.028762, 0.017825, 0.0060208, -0.0048103", \
          "0.084823, 0.083617, 0.081799, 0.079066, 0.075037, 0.069255, 0.061115, 0.050381, 0.037092, 0.022014, 0.0070601", \
          "0.11688, 0.11558, 0.11362, 0.11065, 0.10625, 0.099866, 0.090738, 0.078432, 0.062721, 0.044115, 0.024483" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "11.508, 12.391, 13.743, 15.827, 19.024, 23.917, 31.521, 43.156, 61.04, 88.707, 131.3", \
          "13.505, 14.435, 15.849, 18.01, 21.297, 26.284, 33.98, 45.695, 63.644, 91.36, 133.99", \
          "16.686, 17.724, 19.286, 21.643, 25.171, 30.429, 38.408, 50.386, 68.562, 96.459, 139.23", \
          "21.375, 22.608, 24.447, 27.193, 31.232, 37.12, 45.823, 58.544, 77.415, 105.91, 149.15", \
          "24.435, 25.799, 27.83, 30.85, 35.27, 41.657, 50.978, 64.39, 83.965, 113.11, 156.9", \
          "28.073, 29.593, 31.853, 35.203, 40.085, 47.099, 57.237, 71.619, 92.251, 122.44, 167.17", \
          "32.392, 34.102, 36.637, 40.381, 45.815, 53.585, 64.738, 80.396, 102.51, 134.29, 180.52", \
          "37.525, 39.478, 42.358, 46.589, 52.694, 61.372, 73.756, 91.011, 115.1, 149.13, 197.69", \
          "43.455, 45.716, 49.034, 53.878, 60.811, 70.585, 84.43, 103.59, 130.12, 167.13, 218.99", \
          "50.273, 52.926, 56.807, 62.438, 70.435, 81.594, 97.236, 118.69, 148.17, 188.92, 245.24", \
          "54.641, 57.561, 61.829, 68.011, 76.758, 88.896, 105.79, 128.81, 160.27, 203.55, 263.01", \
          "59.292, 62.503, 67.198, 73.996, 83.595, 96.857, 115.19, 139.98, 173.65, 219.74, 282.71", \
          "62.77, 66.198, 71.216, 78.488, 88.752, 102.9, 122.39, 148.59, 183.98, 232.24, 297.95", \
          "66.439, 70.093, 75.45, 83.225, 94.207, 109.33, 130.1, 157.87, 195.16, 245.77, 314.44", \
          "71.924, 75.903, 81.752, 90.268, 102.33, 118.96, 141.73, 171.99, 212.29, 266.55, 339.76", \
          "77.852, 82.154, 88.501, 97.782, 110.99, 129.25, 154.26, 187.37, 231.11, 289.51, 367.77" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "14.451, 15.645, 17.478, 20.314, 24.681, 31.384, 41.827, 57.829, 82.45, 120.55, 179.24", \
          "15.29, 16.495, 18.342, 21.196, 25.583, 32.306, 42.768, 58.787, 83.421, 121.54, 180.22", \
          "16.864, 18.099, 19.984, 22.884, 27.323, 34.101, 44.613, 60.675, 85.343, 123.48, 182.19", \
          "19.659, 20.973, 22.962, 25.99, 30.574, 37.501, 48.157, 64.343, 89.11, 127.33, 186.09", \
          "21.687, 23.079, 25.172, 28.33, 33.065, 40.151, 50.962, 67.284, 92.161, 130.46, 189.28", \
          "24.19, 25.704, 27.958, 31.323, 36.302, 43.651, 54.725, 71.28, 96.352, 134.8, 193.74", \
          "27.181, 28.872, 31.369, 35.048, 40.407, 48.18, 59.688, 76.644, 102.06, 140.78, 199.91", \
          "30.664, 32.604, 35.445, 39.584, 45.515, 53.946, 66.158, 83.788, 109.79, 149, 208.5", \
          "34.541, 36.805, 40.101, 44.861, 51.592, 60.982, 74.268, 92.974, 119.97, 160.02, 220.18", \
          "38.835, 41.5, 45.369, 50.929, 58.722, 69.44, 84.29, 104.66, 133.27, 174.75, 236.08", \
          "41.529, 44.462, 48.716, 54.819, 63.349, 75.018, 91.035, 112.7, 142.64, 185.35, 247.74", \
          "44.384, 47.607, 52.28, 58.978, 68.324, 81.067, 98.441, 121.68, 153.28, 197.61, 261.41", \
          "46.528, 49.971, 54.96, 62.109, 72.077, 85.651, 104.1, 128.61, 161.62, 207.37, 272.45", \
          "48.811, 52.488, 57.814, 65.44, 76.07, 90.533, 110.15, 136.1, 170.73, 218.16, 284.81", \
          "52.287, 56.318, 62.148, 70.488, 82.104, 97.901, 119.3, 147.49, 184.76, 235.03, 304.44", \
          "56.154, 60.569, 66.946, 76.05, 88.714, 105.93, 129.25, 159.92, 200.23, 253.95, 326.85" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "15.222, 17.066, 19.897, 24.282, 31.043, 41.432, 57.628, 82.46, 120.68, 179.84, 270.96", \
          "16.362, 18.211, 21.05, 25.443, 32.212, 42.606, 58.808, 83.645, 121.87, 181.03, 272.15", \
          "18.543, 20.414, 23.278, 27.7, 34.497, 44.918, 61.141, 85.995, 124.23, 183.4, 274.53", \
          "22.559, 24.505, 27.459, 31.981, 38.881, 49.396, 65.702, 90.62, 128.9, 188.11, 279.26", \
          "25.602, 27.63, 30.685, 35.324, 42.345, 52.977, 69.384, 94.384, 132.73, 191.98, 283.17", \
          "29.532, 31.693, 34.916, 39.754, 46.989, 57.83, 74.427, 99.582, 138.05, 197.39, 288.63", \
          "34.512, 36.877, 40.365, 45.526, 53.121, 64.327, 81.265, 106.71, 145.4, 204.91, 296.27", \
          "40.776, 43.435, 47.316, 52.974, 61.149, 72.969, 90.505, 116.47, 155.58, 215.41, 307.01", \
          "48.459, 51.502, 55.914, 62.276, 71.313, 84.095, 102.62, 129.48, 169.36, 229.79, 321.82", \
          "58.01, 61.519, 66.601, 73.891, 84.13, 98.342, 118.43, 146.81, 188.02, 249.54, 342.41", \
          "64.636, 68.441, 73.962, 81.884, 92.981, 108.27, 129.59, 159.24, 201.62, 264.14, 357.79", \
          "72.214, 76.324, 82.304, 90.908, 102.96, 119.5, 142.33, 173.59, 217.53, 281.41, 376.15", \
          "78.277, 82.603, 88.915, 98.022, 110.8, 128.33, 152.4, 185.03, 230.34, 295.47, 391.25", \
          "85.069, 89.61, 96.256, 105.88, 119.43, 138.02, 163.47, 197.7, 244.66, 311.33, 408.4", \
          "96.016, 100.85, 107.96, 118.31, 132.96, 153.16, 180.78, 217.62, 267.41, 336.81, 436.26", \
          "108.92, 114.03, 121.57, 132.64, 148.41, 170.29, 200.3, 240.17, 293.4, 366.31, 468.96" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "15.524, 17.918, 21.594, 27.289, 36.066, 49.548, 70.565, 102.78, 152.37, 229.12, 347.32", \
          "15.945, 18.344, 22.027, 27.731, 36.517, 50.01, 71.037, 103.26, 152.85, 229.61, 347.82", \
          "16.786, 19.196, 22.894, 28.614, 37.421, 50.934, 71.98, 104.22, 153.83, 230.59, 348.81", \
          "18.469, 20.901, 24.626, 30.382, 39.228, 52.782, 73.867, 106.14, 155.77, 232.56, 350.79", \
          "19.866, 22.315, 26.064, 31.849, 40.727, 54.315, 75.433, 107.74, 157.39, 234.19, 352.44", \
          "21.835, 24.309, 28.092, 33.917, 42.841, 56.477, 77.64, 109.98, 159.67, 236.5, 354.75", \
          "24.611, 27.122, 30.951, 36.833, 45.823, 59.526, 80.753, 113.15, 162.88, 239.74, 358.02", \
          "28.566, 31.127, 35.022, 40.987, 50.069, 63.868, 85.186, 117.67, 167.46, 244.37, 362.68", \
          "34.119, 36.752, 40.74, 46.819, 56.032, 69.965, 91.412, 124, 173.88, 250.86, 369.22", \
          "42.028, 44.763, 48.884, 55.126, 64.524, 78.649, 100.28, 133.03, 183.03, 260.1, 378.54", \
          "48.086, 50.899, 55.121, 61.489, 71.029, 85.301, 107.07, 139.94, 190.04, 267.19, 385.67", \
          "55.49, 58.398, 62.745, 69.266, 78.98, 93.431, 115.37, 148.39, 198.61, 275.84, 394.39", \
          "61.717, 64.704, 69.156, 75.806, 85.665, 100.27, 122.35, 155.49, 205.81, 283.12, 401.73", \
          "68.952, 72.033, 76.606, 83.406, 93.435, 108.21, 130.47, 163.75, 214.18, 291.58, 410.25", \
          "81.068, 84.305, 89.081, 96.132, 106.44, 121.52, 144.05, 177.57, 228.2, 305.75, 424.52", \
          "95.877, 99.304, 104.33, 111.69, 122.35, 137.77, 160.65, 194.47, 245.34, 323.06, 441.96" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "0.28152, 0.28164, 0.28183, 0.28212, 0.28258, 0.28328, 0.28439, 0.28609, 0.28871, 0.29277, 0.29903", \
          "0.28133, 0.28144, 0.28161, 0.28189, 0.28232, 0.283, 0.28408, 0.28575, 0.28836, 0.29241, 0.29866", \
          "0.28129, 0.28135, 0.28147, 0.28167, 0.28202, 0.28261, 0.2836, 0.2852, 0.28774, 0.29174, 0.29795", \
          "0.28216, 0.28212, 0.28208, 0.28208, 0.28218, 0.28249, 0.28319, 0.28451, 0.28681, 0.29062, 0.29669", \
          "0.28356, 0.28342, 0.28324, 0.28305, 0.2829, 0.28292, 0.2833, 0.28431, 0.28633, 0.2899, 0.29579", \
          "0.28621, 0.28593, 0.28556, 0.2851, 0.28459, 0.28417, 0.28403, 0.28452, 0.28605, 0.2892, 0.29475", \
          "0.29082, 0.29037, 0.28975, 0.28893, 0.28794, 0.28688, 0.28598, 0.28563, 0.28634, 0.28874, 0.29369", \
          "0.29842, 0.29778, 0.29687, 0.29562, 0.29401, 0.29211, 0.29013, 0.28854, 0.28792, 0.28908, 0.29293", \
          "0.31021, 0.30936, 0.30815, 0.30643, 0.30411, 0.30121, 0.29786, 0.29455, 0.292, 0.29116, 0.2932", \
          "0.32811, 0.32707, 0.32555, 0.32335, 0.3203, 0.31628, 0.3113, 0.3058, 0.30056, 0.29675, 0.29585", \
          "0.34228, 0.34114, 0.33945, 0.33699, 0.33351, 0.32883, 0.32282, 0.31587, 0.30873, 0.30267, 0.29939", \
          "0.35991, 0.35867, 0.35683, 0.35412, 0.35024, 0.3449, 0.33786, 0.32938, 0.32012, 0.31141, 0.3052", \
          "0.3749, 0.3736, 0.37166, 0.36878, 0.36462, 0.35885, 0.35108, 0.34148, 0.33062, 0.31981, 0.31116", \
          "0.39245, 0.39109, 0.38905, 0.38602, 0.3816, 0.3754, 0.36691, 0.35618, 0.34365, 0.33055, 0.31915", \
          "0.42203, 0.42059, 0.41843, 0.4152, 0.41045, 0.40368, 0.39423, 0.38193, 0.36697, 0.35042, 0.33463", \
          "0.45838, 0.45688, 0.45462, 0.45121, 0.44616, 0.43887, 0.42853, 0.41471, 0.39732, 0.37712, 0.35641" \
          );
        }
        fall_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "-0.02234, -0.022253, -0.02212, -0.021913, -0.021594, -0.021103, -0.020338, -0.019164, -0.017355, -0.014553, -0.010237", \
          "-0.022754, -0.022669, -0.022537, -0.022333, -0.022018, -0.021533, -0.020774, -0.019607, -0.017806, -0.015011, -0.010701", \
          "-0.023457, -0.023376, -0.023252, -0.023058, -0.022758, -0.022291, -0.021557, -0.020417, -0.018645, -0.01588, -0.011595", \
          "-0.024401, -0.024337, -0.024239, -0.024082, -0.023833, -0.023436, -0.022789, -0.021752, -0.020089, -0.017431, -0.013243", \
          "-0.024774, -0.024731, -0.024662, -0.024549, -0.024361, -0.024045, -0.023504, -0.022591, -0.021064, -0.018541, -0.014475", \
          "-0.024759, -0.024751, -0.024733, -0.024694, -0.024612, -0.02444, -0.024086, -0.023397, -0.022118, -0.019847, -0.016013", \
          "-0.023841, -0.023888, -0.023954, -0.024038, -0.024131, -0.0242, -0.024164, -0.023863, -0.023023, -0.021209, -0.017806", \
          "-0.021099, -0.021233, -0.021428, -0.021704, -0.022074, -0.022528, -0.023013, -0.023362, -0.023279, -0.022274, -0.019655", \
          "-0.015148, -0.015405, -0.015784, -0.016336, -0.017108, -0.018132, -0.019404, -0.020766, -0.0219, -0.022247, -0.020988", \
          "-0.0037794, -0.0041989, -0.0048234, -0.0057454, -0.0070657, -0.0088812, -0.011274, -0.014127, -0.017128, -0.019645, -0.020669", \
          "0.0064906, 0.0059604, 0.0051678, 0.0039903, 0.0022872, -8.9565e-05, -0.0032958, -0.0072608, -0.011706, -0.015968, -0.018908", \
          "0.020308, 0.019659, 0.018684, 0.017228, 0.015105, 0.012104, 0.0079781, 0.0027261, -0.0034362, -0.0098446, -0.015226", \
          "0.03272, 0.031982, 0.030873, 0.02921, 0.026771, 0.023297, 0.018464, 0.012203, 0.0046599, -0.0035253, -0.010993", \
          "0.047823, 0.046995, 0.045747, 0.043869, 0.041103, 0.037134, 0.031551, 0.024203, 0.015141, 0.0049515, -0.0049387", \
          "0.0743, 0.073344, 0.071899, 0.069717, 0.066482, 0.061797, 0.055116, 0.046142, 0.034752, 0.021392, 0.0075301", \
          "0.10805, 0.10696, 0.10533, 0.10284, 0.099144, 0.09374, 0.085937, 0.07527, 0.061381, 0.044489, 0.026015" \
          );
        }
      }
    }
  }

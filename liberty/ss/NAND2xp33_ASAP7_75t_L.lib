  cell (NAND2xp33_ASAP7_75t_L) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 1689.4;
    leakage_power () {
      when : "!A & !B";
      value : 561.83;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 1359.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 1385.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 3451.1;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.29929;
      rise_capacitance : 0.30283;
      fall_capacitance : 0.29576;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.023882, -0.023877, -0.023871, -0.023875, -0.023878, -0.02388, -0.02387, -0.023855, -0.023837");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.026376, 0.02559, 0.0252, 0.024994, 0.024916, 0.024955, 0.025117, 0.025277, 0.025428");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30193;
      rise_capacitance : 0.29914;
      fall_capacitance : 0.30472;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.039492, -0.0394, -0.039268, -0.03907, -0.038751, -0.038323, -0.03782, -0.037533, -0.037348");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.047813, 0.047776, 0.047743, 0.04772, 0.047653, 0.047514, 0.047228, 0.046935, 0.046641");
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
        cell_rise (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "10.517, 14.07, 17.37, 22.451, 30.314, 42.262, 60.571, 88.741, 132.18, 199.01", \
          "12.22, 15.882, 19.246, 24.39, 32.31, 44.305, 62.65, 90.847, 134.31, 201.15", \
          "14.709, 18.645, 22.177, 27.496, 35.581, 47.716, 66.173, 94.454, 137.97, 204.86", \
          "18.53, 23.089, 27.045, 32.834, 41.396, 53.965, 72.788, 101.36, 145.1, 212.13", \
          "24.008, 29.653, 34.438, 41.246, 50.959, 64.691, 84.591, 114.08, 158.54, 226.12", \
          "27.585, 33.915, 39.265, 46.826, 57.473, 72.241, 93.193, 123.65, 168.93, 237.15", \
          "32.044, 39.117, 45.109, 53.565, 65.399, 81.59, 104.1, 136.1, 182.77, 252.13", \
          "37.71, 45.548, 52.214, 61.649, 74.858, 92.823, 117.45, 151.72, 200.59, 271.87", \
          "45.247, 53.877, 61.234, 71.693, 86.402, 106.44, 133.74, 171.17, 223.36, 297.77", \
          "50.818, 59.927, 67.691, 78.749, 94.352, 115.68, 144.76, 184.42, 239.15, 316.1", \
          "57.503, 67.112, 75.288, 86.941, 103.43, 126.07, 157.02, 199.19, 256.9, 337.03", \
          "69.471, 79.851, 88.631, 101.13, 118.87, 143.36, 177.08, 223.13, 285.84, 371.65" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "7.1792, 9.5818, 11.811, 15.241, 20.546, 28.604, 40.947, 59.935, 89.213, 134.25", \
          "7.9641, 10.439, 12.711, 16.185, 21.529, 29.62, 41.989, 60.996, 90.288, 135.34", \
          "9.087, 11.737, 14.116, 17.699, 23.146, 31.322, 43.759, 62.818, 92.147, 137.22", \
          "10.654, 13.738, 16.397, 20.278, 26.017, 34.449, 47.097, 66.317, 95.765, 140.92", \
          "12.273, 16.247, 19.532, 24.133, 30.631, 39.781, 53.056, 72.787, 102.63, 148.07", \
          "12.827, 17.452, 21.227, 26.428, 33.605, 43.446, 57.367, 77.655, 107.94, 153.71", \
          "13.007, 18.425, 22.818, 28.809, 36.932, 47.797, 62.738, 83.955, 115.02, 161.4", \
          "12.635, 18.962, 24.082, 31.033, 40.368, 52.631, 69.067, 91.741, 124.1, 171.53", \
          "11.496, 18.867, 24.818, 32.887, 43.69, 57.756, 76.264, 101.12, 135.56, 184.8", \
          "10.38, 18.428, 24.909, 33.691, 45.447, 60.728, 80.715, 107.23, 143.35, 194.13", \
          "8.8578, 17.646, 24.693, 34.229, 46.992, 63.587, 85.234, 113.7, 151.9, 204.67", \
          "5.845, 15.831, 23.763, 34.445, 48.725, 67.32, 91.59, 123.32, 165.23, 221.78" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "15.509, 23.187, 30.344, 41.391, 58.515, 84.565, 124.51, 185.98, 280.8, 426.67", \
          "16.743, 24.443, 31.612, 42.668, 59.801, 85.856, 125.8, 187.28, 282.1, 427.97", \
          "18.787, 26.564, 33.771, 44.861, 62.021, 88.097, 128.06, 189.55, 284.37, 430.25", \
          "22.503, 30.527, 37.863, 49.073, 66.333, 92.488, 132.51, 194.04, 288.89, 434.79", \
          "28.884, 37.581, 45.307, 56.899, 74.501, 100.93, 141.17, 202.85, 297.82, 443.79", \
          "33.458, 42.757, 50.866, 62.856, 80.839, 107.59, 148.09, 209.97, 305.08, 451.15", \
          "39.305, 49.427, 58.102, 70.721, 89.335, 116.66, 157.62, 219.87, 315.25, 461.51", \
          "46.695, 57.838, 67.278, 80.806, 100.4, 128.65, 170.43, 233.34, 329.22, 475.85", \
          "56.287, 68.605, 79.007, 93.765, 114.79, 144.51, 187.66, 251.73, 348.54, 495.86", \
          "63.205, 76.242, 87.275, 102.89, 124.97, 155.85, 200.15, 265.25, 362.9, 510.87", \
          "71.357, 85.113, 96.806, 113.36, 136.66, 168.95, 214.71, 281.18, 379.99, 528.86", \
          "85.668, 100.41, 113.06, 131.04, 156.33, 191.05, 239.5, 308.64, 409.83, 560.65" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "8.5223, 13.518, 18.177, 25.369, 36.519, 53.481, 79.49, 119.52, 181.26, 276.25", \
          "9.2673, 14.264, 18.923, 26.115, 37.263, 54.223, 80.228, 120.25, 181.98, 276.96", \
          "10.565, 15.567, 20.228, 27.42, 38.567, 55.523, 81.52, 121.53, 183.25, 278.2", \
          "13.123, 18.151, 22.82, 30.017, 41.165, 58.116, 84.103, 124.1, 185.78, 280.67", \
          "18.101, 23.229, 27.94, 35.166, 46.329, 63.281, 89.252, 129.21, 190.83, 285.62", \
          "22.075, 27.333, 32.098, 39.367, 50.557, 67.52, 93.485, 133.42, 194.99, 289.7", \
          "27.541, 33.05, 37.924, 45.279, 56.529, 73.523, 99.49, 139.39, 200.9, 295.51", \
          "34.861, 40.836, 45.919, 53.444, 64.818, 81.885, 107.88, 147.76, 209.18, 303.64", \
          "44.639, 51.468, 56.949, 64.807, 76.431, 93.661, 119.73, 159.61, 220.94, 315.21", \
          "51.671, 59.275, 65.129, 73.307, 85.179, 102.58, 128.74, 168.64, 229.92, 324.04", \
          "59.788, 68.45, 74.829, 83.466, 95.702, 113.35, 139.67, 179.61, 240.85, 334.81", \
          "73.381, 84.195, 91.687, 101.33, 114.38, 132.62, 159.3, 199.42, 260.61, 354.33" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.14327, 0.1434, 0.14354, 0.14377, 0.14413, 0.14471, 0.14559, 0.14697, 0.14911, 0.1524", \
          "0.14359, 0.14358, 0.14363, 0.14377, 0.14406, 0.14456, 0.14539, 0.14673, 0.14883, 0.1521", \
          "0.14502, 0.14464, 0.14445, 0.14432, 0.14435, 0.14463, 0.14528, 0.14647, 0.14847, 0.15166", \
          "0.14992, 0.14866, 0.14785, 0.14702, 0.14628, 0.14584, 0.14587, 0.14655, 0.14816, 0.15108", \
          "0.16359, 0.16083, 0.15882, 0.15645, 0.15391, 0.15155, 0.14973, 0.14879, 0.14908, 0.15099", \
          "0.17657, 0.17291, 0.1701, 0.16662, 0.16264, 0.15861, 0.15502, 0.15238, 0.15119, 0.15191", \
          "0.19623, 0.19163, 0.18795, 0.18319, 0.17742, 0.17115, 0.16497, 0.15967, 0.15601, 0.15463", \
          "0.22494, 0.21946, 0.21492, 0.20881, 0.20104, 0.19203, 0.18244, 0.17329, 0.16575, 0.16089", \
          "0.26681, 0.26055, 0.25521, 0.24779, 0.23792, 0.22582, 0.212, 0.19766, 0.1844, 0.17396", \
          "0.29926, 0.2926, 0.28683, 0.2787, 0.26764, 0.25368, 0.23714, 0.21918, 0.20164, 0.18673", \
          "0.33915, 0.33213, 0.32599, 0.3172, 0.305, 0.2892, 0.26984, 0.24792, 0.22542, 0.20501", \
          "0.41203, 0.40459, 0.39797, 0.38835, 0.37468, 0.35639, 0.33299, 0.30504, 0.27441, 0.24434" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "-0.012801, -0.012644, -0.012494, -0.012259, -0.011887, -0.011314, -0.010429, -0.0090588, -0.0069393, -0.0036737", \
          "-0.012865, -0.012766, -0.012657, -0.012468, -0.012146, -0.011621, -0.010777, -0.0094404, -0.0073468, -0.0040999", \
          "-0.012357, -0.012432, -0.012448, -0.012408, -0.012246, -0.011877, -0.011174, -0.0099543, -0.007952, -0.0047723", \
          "-0.0096112, -0.010167, -0.010547, -0.010952, -0.011297, -0.011445, -0.011227, -0.010428, -0.0087634, -0.0058386", \
          "-7.5551e-07, -0.0015983, -0.0028161, -0.0043125, -0.0059875, -0.0075976, -0.0088604, -0.009432, -0.0089329, -0.0069265", \
          "0.010196, 0.0078403, 0.0059788, 0.003598, 0.00077378, -0.0021931, -0.0049314, -0.0069635, -0.0077802, -0.0068601", \
          "0.026578, 0.023341, 0.0207, 0.017204, 0.012853, 0.0079718, 0.0030151, -0.0013549, -0.004401, -0.0054115", \
          "0.051585, 0.04742, 0.043927, 0.03916, 0.032975, 0.025645, 0.017642, 0.0098207, 0.0032493, -0.0010012", \
          "0.089213, 0.084136, 0.079774, 0.07366, 0.065432, 0.055192, 0.043289, 0.030682, 0.018819, 0.0093424", \
          "0.11887, 0.11329, 0.10845, 0.10156, 0.092111, 0.080047, 0.065553, 0.04955, 0.033674, 0.01997", \
          "0.15566, 0.14963, 0.14432, 0.1367, 0.12605, 0.11214, 0.0949, 0.075122, 0.054538, 0.035614", \
          "0.22343, 0.21681, 0.21093, 0.20233, 0.19007, 0.17357, 0.15232, 0.12668, 0.098292, 0.070114" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "9.4926, 13.088, 16.418, 21.539, 29.456, 41.478, 59.895, 88.226, 131.91, 199.11", \
          "11.049, 14.792, 18.205, 23.407, 31.395, 43.476, 61.937, 90.3, 134.01, 201.23", \
          "13.268, 17.353, 20.973, 26.384, 34.565, 46.806, 65.394, 93.853, 137.63, 204.89", \
          "16.569, 21.398, 25.512, 31.461, 40.177, 52.897, 71.882, 100.65, 144.66, 212.08", \
          "18.684, 24.083, 28.607, 35.033, 44.261, 57.47, 76.887, 106.01, 150.28, 217.91", \
          "21.166, 27.261, 32.313, 39.39, 49.359, 63.322, 83.443, 113.17, 157.93, 225.91", \
          "24.129, 31.031, 36.721, 44.624, 55.594, 70.649, 91.862, 122.59, 168.18, 236.81", \
          "27.813, 35.624, 42.049, 50.94, 63.178, 79.72, 102.54, 134.84, 181.84, 251.62", \
          "32.493, 41.307, 48.536, 58.527, 72.241, 90.635, 115.62, 150.22, 199.44, 271.15", \
          "38.73, 48.686, 56.798, 67.987, 83.343, 103.91, 131.63, 169.41, 221.95, 296.77", \
          "48.892, 60.449, 69.722, 82.422, 99.817, 123.15, 154.61, 197.15, 255.19, 335.69", \
          "53.504, 65.73, 75.464, 88.737, 106.88, 131.23, 164.11, 208.55, 268.96, 352.09", \
          "58.828, 71.798, 82.032, 95.912, 114.83, 140.21, 174.53, 220.99, 283.98, 370.1" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "6.991, 9.4483, 11.717, 15.199, 20.576, 28.736, 41.231, 60.449, 90.08, 135.66", \
          "8.2538, 10.858, 13.209, 16.772, 22.221, 30.439, 42.979, 62.23, 91.884, 137.48", \
          "9.9249, 12.872, 15.432, 19.207, 24.854, 33.238, 45.908, 65.257, 94.982, 140.63", \
          "12.051, 15.748, 18.808, 23.132, 29.329, 38.21, 51.298, 70.975, 100.94, 146.76", \
          "13.144, 17.415, 20.889, 25.7, 32.423, 41.813, 55.355, 75.407, 105.67, 151.69", \
          "14.143, 19.115, 23.122, 28.593, 36.077, 46.249, 60.532, 81.227, 112, 158.42", \
          "14.969, 20.751, 25.399, 31.704, 40.208, 51.509, 66.937, 88.689, 120.36, 167.48", \
          "15.56, 22.251, 27.63, 34.925, 44.713, 57.542, 74.644, 98.062, 131.24, 179.6", \
          "15.852, 23.536, 29.708, 38.093, 49.363, 64.077, 83.418, 109.26, 144.79, 195.22", \
          "15.796, 24.602, 31.634, 41.19, 54.086, 70.985, 93.133, 122.28, 161.33, 215.1", \
          "15.202, 25.563, 33.706, 44.712, 59.593, 79.243, 105.18, 139.23, 184.04, 243.84", \
          "14.831, 25.836, 34.415, 45.964, 61.562, 82.206, 109.56, 145.56, 192.83, 255.41", \
          "14.359, 26.08, 35.13, 47.247, 63.577, 85.223, 114.02, 152.07, 202.02, 267.74" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "12.802, 20.47, 27.618, 38.65, 55.751, 81.766, 121.65, 183.05, 277.74, 423.41", \
          "14.01, 21.708, 28.868, 39.911, 57.02, 83.04, 122.93, 184.33, 279.02, 424.7", \
          "16.003, 23.794, 30.997, 42.075, 59.212, 85.253, 125.16, 186.56, 281.26, 426.94", \
          "19.597, 27.686, 35.033, 46.237, 63.476, 89.594, 129.56, 191, 285.72, 431.42", \
          "22.28, 30.678, 38.187, 49.538, 66.902, 93.115, 133.15, 194.64, 289.4, 435.12", \
          "25.728, 34.6, 42.377, 53.984, 71.57, 97.96, 138.13, 199.72, 294.55, 440.31", \
          "30.117, 39.673, 47.866, 59.894, 77.866, 104.58, 144.99, 206.77, 301.72, 447.58", \
          "35.746, 46.216, 55.022, 67.711, 86.327, 113.6, 154.47, 216.59, 311.8, 457.83", \
          "42.914, 54.492, 64.118, 77.76, 97.376, 125.57, 167.23, 229.98, 325.66, 472.03", \
          "52.307, 65.133, 75.78, 90.712, 111.8, 141.46, 184.46, 248.32, 344.87, 491.88", \
          "67.235, 81.554, 93.559, 110.37, 133.8, 166.06, 211.62, 277.79, 376.24, 524.69", \
          "73.901, 88.732, 101.23, 118.77, 143.2, 176.62, 223.42, 290.77, 390.23, 539.49", \
          "81.538, 96.864, 109.86, 128.16, 153.65, 188.38, 236.63, 305.39, 406.11, 556.39" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "8.8112, 13.813, 18.477, 25.675, 36.833, 53.807, 79.834, 119.89, 181.68, 276.73", \
          "9.8242, 14.841, 19.511, 26.714, 37.876, 54.854, 80.882, 120.94, 182.73, 277.78", \
          "11.534, 16.599, 21.291, 28.513, 39.689, 56.677, 82.713, 122.78, 184.57, 279.62", \
          "14.734, 19.963, 24.733, 32.022, 43.252, 60.28, 86.344, 126.43, 188.23, 283.3", \
          "17.21, 22.621, 27.481, 34.851, 46.149, 63.227, 89.329, 129.44, 191.26, 286.34", \
          "20.484, 26.19, 31.208, 38.723, 50.144, 67.318, 93.492, 133.65, 195.51, 290.61", \
          "24.773, 30.933, 36.21, 43.976, 55.618, 72.969, 99.277, 139.54, 201.46, 296.61", \
          "30.413, 37.229, 42.913, 51.094, 63.121, 80.794, 107.35, 147.8, 209.86, 305.1", \
          "37.727, 45.407, 51.678, 60.498, 73.156, 91.383, 118.4, 159.19, 221.5, 316.92", \
          "47.415, 56.153, 63.215, 72.966, 86.61, 105.76, 133.57, 175, 237.8, 333.56", \
          "62.871, 72.991, 81.202, 92.429, 107.79, 128.68, 158.11, 200.92, 264.79, 361.36", \
          "69.773, 80.393, 89.053, 100.89, 117.01, 138.74, 168.99, 212.52, 276.99, 374", \
          "77.672, 88.792, 97.918, 110.42, 127.39, 150.08, 181.3, 225.73, 290.94, 388.54" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.12068, 0.12094, 0.12118, 0.12157, 0.12218, 0.1231, 0.12454, 0.12675, 0.13017, 0.13543", \
          "0.12059, 0.12079, 0.12099, 0.12132, 0.12188, 0.12275, 0.12414, 0.12632, 0.12971, 0.13495", \
          "0.1211, 0.12111, 0.12118, 0.12136, 0.12173, 0.12244, 0.12368, 0.12573, 0.12902, 0.13419", \
          "0.124, 0.12349, 0.12316, 0.12286, 0.12269, 0.12284, 0.12355, 0.12515, 0.12807, 0.13297", \
          "0.12771, 0.12672, 0.12602, 0.12524, 0.1245, 0.12405, 0.12416, 0.12522, 0.1277, 0.13225", \
          "0.13424, 0.13261, 0.13138, 0.12989, 0.12829, 0.12686, 0.12597, 0.12608, 0.12775, 0.13165", \
          "0.14514, 0.14269, 0.14077, 0.13833, 0.13548, 0.13258, 0.1301, 0.12864, 0.12888, 0.13161", \
          "0.16268, 0.15927, 0.15651, 0.15286, 0.14836, 0.1434, 0.13852, 0.13453, 0.13237, 0.13301", \
          "0.18947, 0.18506, 0.18137, 0.17635, 0.16987, 0.16227, 0.1541, 0.14638, 0.14041, 0.13755", \
          "0.22979, 0.2244, 0.21977, 0.2133, 0.20461, 0.19386, 0.18148, 0.16859, 0.1569, 0.1484", \
          "0.30103, 0.2946, 0.28895, 0.28085, 0.26955, 0.25483, 0.23668, 0.21604, 0.19494, 0.17623", \
          "0.33452, 0.32776, 0.3218, 0.31315, 0.30097, 0.28484, 0.26454, 0.24081, 0.21566, 0.19227", \
          "0.37368, 0.36663, 0.36035, 0.3512, 0.33816, 0.32064, 0.29815, 0.27119, 0.24165, 0.21294" \
          );
        }
        fall_power (power_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "-0.016238, -0.016034, -0.015831, -0.015505, -0.014987, -0.014184, -0.01294, -0.011016, -0.0080413, -0.0034587", \
          "-0.016119, -0.01605, -0.015928, -0.015686, -0.015246, -0.014509, -0.013318, -0.011434, -0.0084874, -0.0039245", \
          "-0.015085, -0.015371, -0.015481, -0.015487, -0.01529, -0.014768, -0.013753, -0.012005, -0.0091591, -0.0046669", \
          "-0.011073, -0.012188, -0.012888, -0.013576, -0.0141, -0.01426, -0.013842, -0.012578, -0.0101, -0.0058754", \
          "-0.0066113, -0.0083733, -0.0095727, -0.010879, -0.012107, -0.012981, -0.013226, -0.012529, -0.010501, -0.006611", \
          "0.00063449, -0.0019097, -0.0037517, -0.0059006, -0.0081497, -0.010127, -0.011462, -0.011744, -0.010526, -0.0072589", \
          "0.011918, 0.0085073, 0.0059072, 0.0027041, -0.00091423, -0.0044839, -0.0075044, -0.0094008, -0.0095891, -0.0074495", \
          "0.029097, 0.024794, 0.021368, 0.016944, 0.011625, 0.0059151, 0.00043932, -0.003992, -0.0065381, -0.0063906", \
          "0.054267, 0.049127, 0.044881, 0.039181, 0.031954, 0.023641, 0.01491, 0.006819, 0.00059331, -0.0025791", \
          "0.091054, 0.085168, 0.080158, 0.073207, 0.063987, 0.052734, 0.039989, 0.026948, 0.015284, 0.006802", \
          "0.15469, 0.14808, 0.14231, 0.13405, 0.12262, 0.10784, 0.089823, 0.069576, 0.049112, 0.031141", \
          "0.18431, 0.1775, 0.17149, 0.16283, 0.15067, 0.13469, 0.11475, 0.091686, 0.067505, 0.045212", \
          "0.21883, 0.21182, 0.2056, 0.19655, 0.18372, 0.16657, 0.14471, 0.11872, 0.090528, 0.063365" \
          );
        }
      }
    }
  }

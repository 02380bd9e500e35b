  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 2377.9;
    leakage_power () {
      when : "!A & !B";
      value : 1385.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 3446.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 3356.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 1322.2;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30191;
      rise_capacitance : 0.30033;
      fall_capacitance : 0.30349;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "B";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.032688, -0.034184, -0.03504, -0.035702, -0.036202, -0.036534, -0.036608, -0.036479, -0.036272");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.036678, 0.036809, 0.036975, 0.037246, 0.037603, 0.037997, 0.038427, 0.038683, 0.038881");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30358;
      rise_capacitance : 0.31094;
      fall_capacitance : 0.29622;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "A";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.00012683, 0.00014096, 0.00016486, 0.00021192, 0.00030506, 0.00048738, 0.00083755, 0.001169, 0.001482");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("1.0938e-06, 3.2237e-06, 5.8374e-06, 1.2819e-05, 2.3634e-05, 4.0064e-05, 6.2442e-05, 7.6667e-05, 8.5417e-05");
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
        cell_rise (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "9.5362, 12.916, 16.054, 20.887, 28.365, 39.728, 57.139, 83.926, 125.23, 188.78", \
          "10.37, 13.831, 17.017, 21.898, 29.419, 40.817, 58.256, 85.063, 126.39, 189.94", \
          "11.55, 15.205, 18.51, 23.51, 31.144, 42.636, 60.149, 87.013, 128.38, 191.96", \
          "13.203, 17.316, 20.918, 26.24, 34.19, 45.961, 63.705, 90.747, 132.24, 195.92", \
          "14.135, 18.629, 22.497, 28.12, 36.383, 48.448, 66.444, 93.69, 135.34, 199.13", \
          "15.054, 20.047, 24.278, 30.333, 39.071, 51.601, 70.02, 97.62, 139.55, 203.54", \
          "15.89, 21.497, 26.195, 32.832, 42.245, 55.479, 74.575, 102.77, 145.18, 209.54", \
          "16.581, 22.915, 28.184, 35.56, 45.878, 60.122, 80.255, 109.42, 152.67, 217.7", \
          "17.058, 24.22, 30.144, 38.39, 49.825, 65.397, 86.999, 117.65, 162.26, 228.43", \
          "17.281, 25.398, 32.063, 41.299, 54.046, 71.265, 94.828, 127.63, 174.36, 242.43", \
          "17.274, 26.02, 33.159, 43.022, 56.602, 74.902, 99.822, 134.2, 182.61, 252.27", \
          "17.152, 26.597, 34.249, 44.773, 59.226, 78.674, 105.08, 141.29, 191.72, 263.41", \
          "16.759, 27.36, 35.825, 47.366, 63.128, 84.294, 113, 152.16, 206.11, 281.54" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "8.7905, 11.591, 14.188, 18.183, 24.361, 33.744, 48.117, 70.229, 104.32, 156.77", \
          "10.419, 13.334, 16, 20.064, 26.305, 35.741, 50.156, 72.298, 106.41, 158.88", \
          "12.756, 15.952, 18.795, 23.045, 29.465, 39.055, 53.595, 75.832, 110.02, 162.53", \
          "16.237, 20.06, 23.338, 28.08, 35.006, 45.064, 60.003, 82.559, 116.99, 169.67", \
          "18.454, 22.761, 26.402, 31.581, 38.993, 49.531, 64.907, 87.829, 122.54, 175.43", \
          "21.026, 25.921, 30.028, 35.803, 43.916, 55.193, 71.28, 94.83, 130.05, 183.33", \
          "24.05, 29.613, 34.277, 40.8, 49.855, 62.195, 79.38, 103.96, 140.06, 194.04", \
          "27.743, 34.031, 39.322, 46.727, 56.96, 70.734, 89.519, 115.71, 153.29, 208.5", \
          "32.358, 39.398, 45.349, 53.711, 65.293, 80.827, 101.74, 130.28, 170.16, 227.42", \
          "38.425, 46.258, 52.894, 62.258, 75.303, 92.863, 116.43, 148.14, 191.45, 251.99", \
          "42.881, 51.204, 58.25, 68.206, 82.124, 100.93, 126.24, 160.17, 206.05, 269.23", \
          "48.213, 57.055, 64.521, 75.075, 89.865, 109.95, 137.07, 173.45, 222.32, 288.76", \
          "57.73, 67.393, 75.494, 86.914, 102.94, 124.82, 154.6, 194.77, 248.57, 320.76" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "13.202, 20.579, 27.46, 38.08, 54.545, 79.593, 118, 177.11, 268.29, 408.55", \
          "14.012, 21.392, 28.274, 38.896, 55.361, 80.41, 118.82, 177.93, 269.1, 409.37", \
          "15.416, 22.808, 29.695, 40.321, 56.79, 81.841, 120.25, 179.36, 270.54, 410.81", \
          "18.165, 25.601, 32.507, 43.149, 59.631, 84.692, 123.11, 182.23, 273.4, 413.67", \
          "20.39, 27.88, 34.812, 45.476, 61.975, 87.048, 125.47, 184.6, 275.78, 416.05", \
          "23.445, 31.039, 38.019, 48.724, 65.256, 90.353, 128.8, 187.93, 279.12, 419.4", \
          "27.606, 35.389, 42.46, 53.244, 69.84, 94.985, 133.46, 192.62, 283.83, 424.12", \
          "33.269, 41.391, 48.63, 59.564, 76.282, 101.52, 140.06, 199.27, 290.51, 430.82", \
          "40.779, 49.474, 57.013, 68.219, 85.167, 110.58, 149.26, 208.56, 299.86, 440.22", \
          "50.756, 60.389, 68.445, 80.14, 97.512, 123.26, 162.19, 221.67, 313.1, 453.54", \
          "57.945, 68.345, 76.846, 88.978, 106.74, 132.8, 171.97, 231.63, 323.19, 463.71", \
          "66.309, 77.666, 86.749, 99.466, 117.76, 144.27, 183.79, 243.71, 335.45, 476.1", \
          "80.602, 93.679, 103.87, 117.75, 137.16, 164.62, 204.9, 265.39, 357.55, 498.49" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "11.504, 17.043, 22.208, 30.18, 42.537, 61.336, 90.16, 134.52, 202.95, 308.22", \
          "12.622, 18.176, 23.348, 31.325, 43.688, 62.49, 91.317, 135.68, 204.11, 309.38", \
          "14.507, 20.11, 25.306, 33.305, 45.685, 64.5, 93.336, 137.71, 206.14, 311.41", \
          "18.033, 23.798, 29.077, 37.153, 49.597, 68.462, 97.335, 141.73, 210.18, 315.47", \
          "20.759, 26.701, 32.077, 40.244, 52.768, 71.695, 100.61, 145.05, 213.52, 318.82", \
          "24.361, 30.59, 36.132, 44.46, 57.127, 76.171, 105.18, 149.68, 218.2, 323.53", \
          "29.082, 35.745, 41.554, 50.155, 63.076, 82.333, 111.51, 156.13, 224.74, 330.14", \
          "35.293, 42.576, 48.796, 57.839, 71.193, 90.829, 120.32, 165.18, 233.96, 339.47", \
          "43.361, 51.446, 58.242, 67.949, 81.994, 102.27, 132.3, 177.6, 246.7, 352.45", \
          "54.069, 63.12, 70.674, 81.315, 96.407, 117.72, 148.69, 194.76, 264.48, 370.67", \
          "61.899, 71.561, 79.63, 90.943, 106.84, 128.99, 160.76, 207.53, 277.81, 384.42", \
          "71.198, 81.485, 90.106, 102.18, 119.01, 142.21, 175.03, 222.74, 293.79, 401", \
          "87.635, 98.804, 108.25, 121.51, 139.93, 164.98, 199.77, 249.36, 322.03, 430.54" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.16191, 0.16207, 0.16222, 0.16247, 0.16285, 0.16344, 0.16436, 0.16578, 0.16797, 0.17135", \
          "0.16183, 0.16193, 0.16204, 0.16223, 0.16256, 0.1631, 0.16398, 0.16536, 0.16752, 0.17088", \
          "0.16237, 0.16228, 0.16226, 0.16229, 0.16244, 0.16281, 0.16353, 0.16479, 0.16685, 0.17014", \
          "0.16533, 0.16472, 0.1643, 0.16384, 0.16345, 0.16326, 0.16345, 0.16425, 0.16594, 0.16895", \
          "0.1691, 0.16801, 0.16721, 0.16628, 0.16531, 0.16451, 0.1641, 0.16436, 0.1656, 0.16827", \
          "0.17573, 0.17398, 0.17265, 0.17101, 0.16917, 0.16739, 0.16597, 0.16528, 0.16571, 0.16772", \
          "0.18677, 0.1842, 0.18217, 0.17957, 0.17648, 0.17322, 0.1702, 0.16792, 0.16692, 0.16775", \
          "0.20452, 0.20099, 0.19811, 0.1943, 0.18955, 0.18422, 0.17878, 0.17396, 0.17054, 0.16927", \
          "0.23162, 0.22709, 0.22328, 0.21809, 0.21134, 0.20334, 0.1946, 0.18602, 0.17877, 0.17398", \
          "0.27241, 0.26688, 0.26213, 0.25547, 0.24651, 0.23535, 0.22236, 0.20858, 0.19558, 0.18511", \
          "0.30456, 0.29849, 0.29321, 0.28571, 0.27542, 0.26227, 0.24647, 0.22901, 0.21164, 0.19657", \
          "0.34444, 0.33787, 0.3321, 0.3238, 0.3122, 0.29705, 0.27826, 0.25669, 0.23421, 0.21347", \
          "0.41791, 0.41071, 0.4043, 0.39494, 0.3816, 0.36363, 0.34048, 0.31253, 0.28157, 0.25077" \
          );
        }
        fall_power (power_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "-0.02812, -0.027972, -0.02782, -0.027571, -0.02717, -0.026545, -0.025572, -0.024063, -0.021727, -0.018126", \
          "-0.02783, -0.027833, -0.027773, -0.027618, -0.027305, -0.026754, -0.02584, -0.024375, -0.022071, -0.018493", \
          "-0.026394, -0.026796, -0.026996, -0.02712, -0.02708, -0.02677, -0.026054, -0.024743, -0.022551, -0.019053", \
          "-0.021338, -0.022671, -0.023534, -0.024424, -0.025194, -0.02565, -0.025604, -0.024836, -0.023059, -0.019861", \
          "-0.01587, -0.017931, -0.019354, -0.020939, -0.0225, -0.023757, -0.024457, -0.024325, -0.023053, -0.020231", \
          "-0.0070889, -0.010028, -0.012173, -0.014704, -0.017412, -0.01991, -0.021833, -0.022801, -0.022439, -0.020317", \
          "0.0064921, 0.0025791, -0.00041741, -0.0041326, -0.0083786, -0.012665, -0.016481, -0.019263, -0.020481, -0.019625", \
          "0.027079, 0.022165, 0.018239, 0.013154, 0.0069971, 0.00030682, -0.0062677, -0.011897, -0.015763, -0.017145", \
          "0.057163, 0.051309, 0.046464, 0.039944, 0.031644, 0.02203, 0.011799, 0.0020584, -0.0059405, -0.011051", \
          "0.10107, 0.094374, 0.08867, 0.080746, 0.070206, 0.05729, 0.042551, 0.02725, 0.013142, 0.0020672", \
          "0.1351, 0.12798, 0.12182, 0.11313, 0.10132, 0.086414, 0.068764, 0.049599, 0.030916, 0.015056", \
          "0.17694, 0.16944, 0.16288, 0.15348, 0.14046, 0.12359, 0.10292, 0.079525, 0.055533, 0.0338", \
          "0.25338, 0.24543, 0.23836, 0.22808, 0.21349, 0.19395, 0.16897, 0.13912, 0.10645, 0.074389" \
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
          "9.011, 12.449, 15.634, 20.533, 28.107, 39.611, 57.235, 84.346, 126.15, 190.46", \
          "10.245, 13.815, 17.076, 22.047, 29.687, 41.243, 58.907, 86.047, 127.87, 192.2", \
          "11.94, 15.824, 19.273, 24.434, 32.249, 43.951, 61.729, 88.955, 130.84, 195.21", \
          "14.254, 18.837, 22.745, 28.404, 36.711, 48.849, 66.988, 94.494, 136.59, 201.1", \
          "15.566, 20.695, 24.992, 31.101, 39.884, 52.474, 71.008, 98.835, 141.17, 205.86", \
          "16.914, 22.72, 27.527, 34.257, 43.739, 57.032, 76.217, 104.6, 147.38, 212.39", \
          "18.267, 24.866, 30.296, 37.826, 48.267, 62.593, 82.799, 112.1, 155.64, 221.25", \
          "19.635, 27.133, 33.289, 41.789, 53.462, 69.217, 90.943, 121.72, 166.55, 233.21", \
          "21.035, 29.523, 36.476, 46.067, 59.196, 76.754, 100.56, 133.52, 180.42, 248.85", \
          "22.567, 32.175, 40.004, 50.788, 65.551, 85.253, 111.73, 147.74, 197.78, 269.11", \
          "24.684, 35.842, 44.809, 57.094, 73.898, 96.371, 126.55, 167.21, 222.53, 299.23", \
          "26.553, 39.062, 48.962, 62.408, 80.729, 105.26, 138.31, 182.84, 243.01, 325.08" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "7.9891, 10.819, 13.436, 17.455, 23.664, 33.089, 47.523, 69.724, 103.96, 156.61", \
          "9.5372, 12.519, 15.223, 19.327, 25.612, 35.098, 49.58, 71.816, 106.07, 158.75", \
          "11.684, 15.019, 17.94, 22.266, 28.759, 38.422, 53.043, 75.384, 109.72, 162.44", \
          "14.739, 18.83, 22.263, 27.157, 34.225, 44.41, 59.471, 82.16, 116.75, 169.66", \
          "16.608, 21.267, 25.116, 30.507, 38.118, 48.832, 64.37, 87.454, 122.35, 175.49", \
          "18.719, 24.06, 28.438, 34.493, 42.878, 54.399, 70.707, 94.466, 129.91, 183.46", \
          "21.141, 27.258, 32.263, 39.146, 48.559, 61.23, 78.718, 103.58, 139.96, 194.25", \
          "24.042, 31.017, 36.73, 44.583, 55.273, 69.482, 88.675, 115.25, 153.19, 208.78", \
          "27.618, 35.522, 41.993, 50.905, 63.049, 79.133, 100.58, 129.62, 170, 227.74", \
          "32.279, 41.224, 48.513, 58.554, 72.281, 90.514, 114.75, 147.13, 191.09, 252.28", \
          "39.761, 50.143, 58.486, 69.92, 85.57, 106.48, 134.45, 171.7, 221.46, 288.8", \
          "47.02, 58.657, 67.861, 80.364, 97.417, 120.27, 151.02, 192.19, 247.07, 320.38" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "13.308, 20.687, 27.567, 38.186, 54.647, 79.689, 118.09, 177.18, 268.33, 408.57", \
          "14.391, 21.788, 28.675, 39.301, 55.768, 80.814, 119.21, 178.31, 269.47, 409.7", \
          "16.206, 23.662, 30.577, 41.226, 57.712, 82.771, 121.18, 180.29, 271.44, 411.68", \
          "19.563, 27.216, 34.228, 44.961, 61.516, 86.627, 125.07, 184.21, 275.38, 415.63", \
          "22.127, 29.995, 37.119, 47.955, 64.595, 89.772, 128.27, 187.44, 278.63, 418.9", \
          "25.478, 33.694, 41.009, 52.025, 68.821, 94.121, 132.71, 191.94, 283.19, 423.49", \
          "29.809, 38.551, 46.177, 57.501, 74.574, 100.1, 138.86, 198.23, 289.56, 429.92", \
          "35.42, 44.913, 53.019, 64.845, 82.395, 108.33, 147.42, 207.02, 298.53, 439.01", \
          "42.59, 53.054, 61.84, 74.426, 92.746, 119.37, 159.03, 219.09, 310.93, 451.65", \
          "51.96, 63.594, 73.279, 86.95, 106.45, 134.21, 174.88, 235.75, 328.21, 469.38", \
          "66.735, 79.867, 90.829, 106.18, 127.68, 157.55, 200.21, 262.82, 356.67, 498.87", \
          "80.775, 94.975, 106.93, 123.7, 147.04, 179.02, 223.85, 288.47, 384.03, 527.56" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "9.0639, 14.61, 19.78, 27.759, 40.128, 58.943, 87.794, 132.2, 200.68, 306.05", \
          "10.15, 15.715, 20.893, 28.879, 41.252, 60.072, 88.925, 133.33, 201.82, 307.18", \
          "11.969, 17.599, 22.805, 30.814, 43.205, 62.037, 90.899, 135.31, 203.8, 309.17", \
          "15.34, 21.181, 26.485, 34.577, 47.035, 65.916, 94.812, 139.25, 207.76, 313.14", \
          "17.922, 23.991, 29.409, 37.601, 50.141, 69.083, 98.025, 142.49, 211.02, 316.42", \
          "21.312, 27.745, 33.355, 41.725, 54.414, 73.473, 102.5, 147.03, 215.6, 321.02", \
          "25.725, 32.702, 38.624, 47.295, 60.251, 79.522, 108.71, 153.36, 222.01, 327.49", \
          "31.503, 39.243, 45.644, 54.806, 68.219, 87.873, 117.36, 162.23, 231.05, 336.64", \
          "38.985, 47.697, 54.77, 64.675, 78.825, 99.131, 129.16, 174.44, 243.56, 349.36", \
          "48.91, 58.772, 66.729, 77.688, 92.972, 114.35, 145.31, 191.34, 261.03, 367.24", \
          "64.806, 76.118, 85.318, 97.904, 115.11, 138.48, 171.31, 218.95, 289.9, 397.06", \
          "80.092, 92.422, 102.58, 116.54, 135.51, 160.89, 195.76, 245.27, 317.79, 426.15" \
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
          "0.13305, 0.13323, 0.13341, 0.1337, 0.13417, 0.13489, 0.13601, 0.13774, 0.14043, 0.14456", \
          "0.13322, 0.13326, 0.13336, 0.13356, 0.13395, 0.1346, 0.13567, 0.13736, 0.14001, 0.14413", \
          "0.13439, 0.13406, 0.13391, 0.13386, 0.13399, 0.13442, 0.1353, 0.13685, 0.1394, 0.14344", \
          "0.13874, 0.13755, 0.13679, 0.13602, 0.1354, 0.13512, 0.13538, 0.13643, 0.1386, 0.14236", \
          "0.14354, 0.14167, 0.14039, 0.13898, 0.13762, 0.1366, 0.13617, 0.13663, 0.13833, 0.14174", \
          "0.15129, 0.1486, 0.14665, 0.14437, 0.14195, 0.13978, 0.13821, 0.13765, 0.1385, 0.14127", \
          "0.16333, 0.15974, 0.157, 0.15362, 0.14978, 0.14594, 0.14262, 0.14038, 0.13977, 0.14136", \
          "0.18163, 0.17712, 0.17352, 0.16886, 0.16325, 0.15719, 0.15131, 0.14643, 0.14336, 0.14287", \
          "0.20843, 0.20304, 0.19859, 0.1926, 0.185, 0.17623, 0.16696, 0.15826, 0.15137, 0.14742", \
          "0.24757, 0.2414, 0.23615, 0.22887, 0.21919, 0.20735, 0.19391, 0.18005, 0.16749, 0.15802", \
          "0.31524, 0.30833, 0.30229, 0.29364, 0.28166, 0.26615, 0.24721, 0.22585, 0.20413, 0.18477", \
          "0.38346, 0.37612, 0.36961, 0.36014, 0.3467, 0.32872, 0.30578, 0.27845, 0.24867, 0.21974" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "-0.029384, -0.029087, -0.028794, -0.02833, -0.027596, -0.026463, -0.024712, -0.022006, -0.017825, -0.011386", \
          "-0.029197, -0.029046, -0.028844, -0.028471, -0.027822, -0.026761, -0.025068, -0.022406, -0.018256, -0.011839", \
          "-0.027965, -0.028203, -0.028254, -0.028153, -0.02777, -0.026944, -0.025444, -0.022931, -0.01889, -0.012551", \
          "-0.023372, -0.024518, -0.025214, -0.025859, -0.026266, -0.026187, -0.025339, -0.023356, -0.019719, -0.013672", \
          "-0.018322, -0.020176, -0.021418, -0.022741, -0.023918, -0.02462, -0.024498, -0.023135, -0.019991, -0.01431", \
          "-0.010156, -0.012866, -0.014812, -0.017056, -0.019351, -0.021261, -0.022332, -0.022041, -0.019783, -0.014784", \
          "0.0025265, -0.0011321, -0.0039081, -0.0073062, -0.011099, -0.014752, -0.017669, -0.019144, -0.018425, -0.01466", \
          "0.021801, 0.017167, 0.013486, 0.0087529, 0.003098, -0.0028975, -0.0085011, -0.012751, -0.014613, -0.013028", \
          "0.050014, 0.044464, 0.039886, 0.033755, 0.026012, 0.017168, 0.0080015, -0.00025462, -0.0061436, -0.0081926", \
          "0.091224, 0.084857, 0.079443, 0.071943, 0.062018, 0.049956, 0.036396, 0.022723, 0.010881, 0.0030211", \
          "0.16248, 0.15533, 0.14908, 0.14015, 0.1278, 0.11188, 0.09255, 0.070989, 0.049517, 0.031271", \
          "0.2343, 0.2267, 0.21996, 0.21017, 0.19629, 0.17777, 0.15424, 0.12639, 0.096456, 0.068149" \
          );
        }
      }
    }
  }

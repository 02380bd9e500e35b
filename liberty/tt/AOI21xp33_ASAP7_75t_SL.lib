  cell (AOI21xp33_ASAP7_75t_SL) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 3092.4;
    leakage_power () {
      when : "!A2 & !A1 & !B";
      value : 2640.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A2 & !A1 & B";
      value : 2689.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A2 & A1 & !B";
      value : 3808.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A2 & A1 & B";
      value : 2689.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A2 & !A1 & !B";
      value : 3846.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A2 & !A1 & B";
      value : 2689.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A2 & A1 & !B";
      value : 5091.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A2 & A1 & B";
      value : 1285.6;
      related_pg_pin : VDD;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.39241;
      rise_capacitance : 0.39406;
      fall_capacitance : 0.39076;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A1 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.050558, -0.050523, -0.050489, -0.050479, -0.050474, -0.050457, -0.050425");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.052653, 0.051754, 0.051484, 0.051332, 0.051324, 0.051401, 0.051634");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A1 & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.050544, -0.05051, -0.050473, -0.050459, -0.050457, -0.050455, -0.050462");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.050667, 0.050605, 0.050543, 0.050488, 0.050486, 0.050466, 0.050468");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A1 & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.046166, -0.047958, -0.048531, -0.048975, -0.049323, -0.049553, -0.049627");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.049375, 0.049532, 0.049689, 0.049897, 0.050197, 0.050498, 0.050831");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40574;
      rise_capacitance : 0.40061;
      fall_capacitance : 0.41087;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A2 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.069021, -0.068929, -0.068834, -0.068731, -0.068581, -0.06838, -0.068185");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.077427, 0.077344, 0.077265, 0.07718, 0.077092, 0.076879, 0.076491");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A2 & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.050553, -0.050514, -0.050476, -0.050462, -0.05046, -0.05046, -0.050466");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.05068, 0.05061, 0.050544, 0.050487, 0.050486, 0.050465, 0.050468");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A2 & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.046179, -0.04796, -0.048532, -0.048978, -0.049327, -0.049558, -0.049631");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.049387, 0.049535, 0.049687, 0.049896, 0.050196, 0.050497, 0.05083");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.43594;
      rise_capacitance : 0.45571;
      fall_capacitance : 0.41617;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "A2 & A1";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.00024098, 0.00027653, 0.0003247, 0.00041938, 0.0006066, 0.00096937, 0.0016538");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("7.5737e-07, 4.7144e-06, 1.1916e-05, 2.3589e-05, 4.2858e-05, 6.7111e-05, 8.6214e-05");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!((A1 * A2) + B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.4435, 8.332, 12.709, 16.696, 22.843, 32.178, 46.296, 67.908, 100.76", \
          "7.2878, 9.225, 13.666, 17.684, 23.859, 33.218, 47.354, 68.98, 101.84", \
          "8.2966, 10.324, 14.889, 18.972, 25.206, 34.615, 48.79, 70.445, 103.33", \
          "9.974, 12.201, 17.064, 21.312, 27.708, 37.258, 51.55, 73.295, 106.25", \
          "12.689, 15.274, 20.733, 25.352, 32.142, 42.069, 56.691, 78.71, 111.87", \
          "14.649, 17.478, 23.369, 28.279, 35.402, 45.675, 60.624, 82.931, 116.33", \
          "17.251, 20.371, 26.787, 32.068, 39.637, 50.401, 65.847, 88.619, 122.41", \
          "20.726, 24.188, 31.217, 36.937, 45.055, 56.463, 72.608, 96.084, 130.52", \
          "25.515, 29.393, 37.14, 43.37, 52.139, 64.345, 81.418, 105.9, 141.33" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.1193, 6.5934, 10.007, 13.114, 17.904, 25.176, 36.174, 53.009, 78.6", \
          "5.6866, 7.2176, 10.705, 13.849, 18.671, 25.971, 36.99, 53.84, 79.443", \
          "6.2488, 7.8897, 11.529, 14.751, 19.646, 27.007, 38.074, 54.961, 80.589", \
          "6.9028, 8.7883, 12.798, 16.229, 21.329, 28.872, 40.087, 57.09, 82.804", \
          "7.323, 9.6439, 14.395, 18.296, 23.903, 31.936, 43.587, 60.952, 86.946", \
          "7.2794, 9.8895, 15.171, 19.44, 25.475, 33.959, 46.043, 63.793, 90.102", \
          "6.9523, 9.8986, 15.813, 20.545, 27.149, 36.274, 49.016, 67.39, 94.239", \
          "6.2429, 9.5709, 16.203, 21.472, 28.771, 38.73, 52.396, 71.714, 99.432", \
          "5.0084, 8.7834, 16.226, 22.103, 30.209, 41.192, 56.077, 76.744, 105.81" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "9.6447, 13.96, 23.99, 33.14, 47.263, 68.725, 101.2, 150.93, 226.54", \
          "10.894, 15.194, 25.19, 34.314, 48.398, 69.812, 102.23, 151.89, 227.44", \
          "12.63, 16.908, 26.858, 35.943, 49.976, 71.322, 103.66, 153.23, 228.68", \
          "16.101, 20.336, 30.194, 39.203, 53.13, 74.341, 106.51, 155.9, 231.16", \
          "23.043, 27.192, 36.865, 45.721, 59.44, 80.381, 112.23, 161.24, 236.12", \
          "28.77, 32.848, 42.368, 51.099, 64.645, 85.364, 116.94, 165.65, 240.22", \
          "36.926, 40.903, 50.206, 58.759, 72.058, 92.46, 123.65, 171.93, 246.05", \
          "48.381, 52.215, 61.214, 69.514, 82.468, 102.43, 133.08, 180.75, 254.24", \
          "64.694, 68.327, 76.89, 84.833, 97.295, 116.62, 146.51, 193.32, 265.91" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.3892, 10.643, 18.205, 25.104, 35.751, 51.933, 76.417, 113.91, 170.93", \
          "8.5796, 11.819, 19.352, 26.226, 36.839, 52.975, 77.403, 114.83, 171.78", \
          "10.233, 13.454, 20.945, 27.785, 38.35, 54.422, 78.773, 116.11, 172.96", \
          "13.54, 16.722, 24.131, 30.902, 41.371, 57.317, 81.511, 118.67, 175.32", \
          "20.153, 23.26, 30.503, 37.137, 47.413, 63.107, 86.989, 123.78, 180.04", \
          "25.609, 28.653, 35.76, 42.28, 52.398, 67.884, 91.507, 128, 183.94", \
          "33.379, 36.334, 43.248, 49.606, 59.498, 74.687, 97.943, 134.01, 189.49", \
          "44.291, 47.121, 53.762, 59.893, 69.468, 84.24, 106.98, 142.44, 197.28", \
          "59.833, 62.484, 68.738, 74.544, 83.667, 97.846, 119.85, 154.45, 208.38" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.27582, 0.27595, 0.27644, 0.27699, 0.27789, 0.27931, 0.2815, 0.2849, 0.29008", \
          "0.28247, 0.28128, 0.28009, 0.27982, 0.27999, 0.28083, 0.28257, 0.28563, 0.29058", \
          "0.29832, 0.29476, 0.29005, 0.28785, 0.28617, 0.2854, 0.28585, 0.28792, 0.29215", \
          "0.34031, 0.33259, 0.32057, 0.31371, 0.30705, 0.30152, 0.29783, 0.29651, 0.29816", \
          "0.43855, 0.42565, 0.4026, 0.38729, 0.37027, 0.35339, 0.33851, 0.32703, 0.32026", \
          "0.52442, 0.50902, 0.4799, 0.45928, 0.43495, 0.40908, 0.38426, 0.36282, 0.34707", \
          "0.64941, 0.63178, 0.59678, 0.57056, 0.53792, 0.50087, 0.46254, 0.42632, 0.39621", \
          "0.82719, 0.80769, 0.76744, 0.73586, 0.69465, 0.64506, 0.5901, 0.53391, 0.48259", \
          "1.0822, 1.0612, 1.0165, 0.98003, 0.93054, 0.86784, 0.79387, 0.71253, 0.6318" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.035468, -0.035596, -0.035795, -0.035933, -0.03612, -0.036379, -0.036751, -0.037307, -0.038141", \
          "-0.030651, -0.03153, -0.032619, -0.033164, -0.0337, -0.034234, -0.034813, -0.035518, -0.036456", \
          "-0.01923, -0.021847, -0.025199, -0.026856, -0.02839, -0.029741, -0.030946, -0.032115, -0.033382", \
          "0.013847, 0.0071325, -0.0022907, -0.0072744, -0.012004, -0.016125, -0.019557, -0.022435, -0.024945", \
          "0.10049, 0.086611, 0.064571, 0.051534, 0.038209, 0.025886, 0.015304, 0.0065809, -0.00038842", \
          "0.1817, 0.16342, 0.13249, 0.11298, 0.092062, 0.071796, 0.053717, 0.038452, 0.026232", \
          "0.30456, 0.28174, 0.24066, 0.21305, 0.18184, 0.14994, 0.12004, 0.093783, 0.07228", \
          "0.48444, 0.45731, 0.40576, 0.36899, 0.32517, 0.27773, 0.23068, 0.18723, 0.15025", \
          "0.74778, 0.7168, 0.65509, 0.60867, 0.55051, 0.48378, 0.41341, 0.34447, 0.2827" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.0866, 7.988, 12.39, 16.395, 22.569, 31.943, 46.116, 67.811, 100.79", \
          "6.8214, 8.7914, 13.284, 17.335, 23.55, 32.957, 47.158, 68.872, 101.86", \
          "7.6451, 9.7386, 14.4, 18.539, 24.835, 34.31, 48.563, 70.318, 103.34", \
          "8.8917, 11.252, 16.311, 20.669, 27.178, 36.84, 51.245, 73.117, 106.22", \
          "9.6989, 12.269, 17.665, 22.223, 28.938, 38.789, 53.353, 75.353, 108.56", \
          "10.649, 13.487, 19.334, 24.176, 31.195, 41.341, 56.166, 78.383, 111.75", \
          "11.783, 14.95, 21.371, 26.595, 34.044, 44.628, 59.863, 82.438, 116.1", \
          "13.188, 16.755, 23.886, 29.598, 37.622, 48.829, 64.686, 87.836, 121.98", \
          "14.965, 19.015, 26.99, 33.289, 42.03, 54.058, 70.788, 94.803, 129.73", \
          "17.322, 21.977, 30.97, 37.967, 47.571, 60.625, 78.518, 103.77, 139.91" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.2346, 6.7312, 10.18, 13.312, 18.135, 25.453, 36.518, 53.453, 79.194", \
          "6.4324, 8.067, 11.697, 14.918, 19.823, 27.209, 38.325, 55.298, 81.067", \
          "7.5307, 9.3938, 13.364, 16.776, 21.864, 29.413, 40.662, 57.738, 83.583", \
          "8.8823, 11.142, 15.789, 19.63, 25.183, 33.181, 44.829, 62.237, 88.338", \
          "9.6364, 12.153, 17.275, 21.452, 27.4, 35.817, 47.869, 65.637, 92.032", \
          "10.456, 13.259, 18.93, 23.519, 29.982, 38.988, 51.65, 69.999, 96.897", \
          "11.385, 14.501, 20.776, 25.835, 32.923, 42.695, 56.217, 75.451, 103.17", \
          "12.505, 15.972, 22.9, 28.471, 36.269, 46.972, 61.626, 82.129, 111.12", \
          "13.908, 17.781, 25.407, 31.511, 40.056, 51.792, 67.803, 89.963, 120.77", \
          "15.77, 20.142, 28.554, 35.215, 44.531, 57.356, 74.887, 99.07, 132.3" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "8.304, 12.614, 22.631, 31.769, 45.871, 67.301, 99.722, 149.37, 224.85", \
          "9.4662, 13.767, 23.763, 32.883, 46.959, 68.354, 100.73, 150.32, 225.74", \
          "11.08, 15.367, 25.335, 34.43, 48.471, 69.817, 102.13, 151.64, 226.97", \
          "14.304, 18.567, 28.477, 37.523, 51.493, 72.742, 104.93, 154.29, 229.44", \
          "16.977, 21.221, 31.085, 40.09, 54.001, 75.169, 107.25, 156.48, 231.49", \
          "20.741, 24.959, 34.759, 43.707, 57.535, 78.591, 110.53, 159.58, 234.38", \
          "26.041, 30.226, 39.937, 48.806, 62.518, 83.415, 115.15, 163.94, 238.45", \
          "33.574, 37.716, 47.306, 56.063, 69.613, 90.284, 121.72, 170.15, 244.25", \
          "44.118, 48.213, 57.643, 66.247, 79.569, 99.926, 130.95, 178.87, 252.4", \
          "59.068, 63.12, 72.342, 80.734, 93.738, 113.65, 144.1, 191.29, 263.99" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.8577, 11.138, 18.76, 25.714, 36.444, 52.748, 77.414, 115.18, 172.59", \
          "9.18, 12.459, 20.076, 27.023, 37.744, 54.033, 78.676, 116.41, 173.78", \
          "11.004, 14.285, 21.898, 28.839, 39.547, 55.816, 80.429, 118.12, 175.42", \
          "14.609, 17.908, 25.525, 32.457, 43.144, 59.376, 83.931, 121.53, 178.7", \
          "17.558, 20.885, 28.518, 35.447, 46.12, 62.325, 86.833, 124.36, 181.43", \
          "21.647, 25.035, 32.71, 39.642, 50.302, 66.472, 90.917, 128.34, 185.27", \
          "27.279, 30.794, 38.568, 45.52, 56.173, 72.301, 96.664, 133.95, 190.67", \
          "35.03, 38.809, 46.801, 53.812, 64.478, 80.566, 104.82, 141.93, 198.36", \
          "45.378, 49.694, 58.147, 65.3, 76.032, 92.096, 116.23, 153.09, 209.13", \
          "59.031, 64.447, 73.87, 81.346, 92.265, 108.37, 132.37, 168.92, 224.43" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.2598, 0.26009, 0.26094, 0.2618, 0.26317, 0.2653, 0.26857, 0.2736, 0.28127", \
          "0.25896, 0.25811, 0.25752, 0.25767, 0.25842, 0.26004, 0.26292, 0.26767, 0.27513", \
          "0.26789, 0.265, 0.26138, 0.25987, 0.25903, 0.25927, 0.26104, 0.26493, 0.27177", \
          "0.30046, 0.294, 0.28408, 0.27855, 0.27342, 0.26957, 0.26777, 0.26875, 0.27337", \
          "0.33378, 0.32512, 0.31073, 0.30197, 0.29302, 0.28519, 0.27962, 0.27731, 0.2793", \
          "0.38488, 0.37396, 0.35454, 0.34175, 0.3277, 0.31408, 0.30265, 0.29488, 0.29225", \
          "0.4608, 0.44773, 0.42309, 0.40573, 0.38538, 0.36402, 0.34403, 0.32768, 0.31732", \
          "0.57234, 0.55735, 0.52765, 0.50547, 0.47797, 0.44698, 0.41536, 0.38629, 0.36358", \
          "0.73182, 0.71522, 0.68099, 0.65419, 0.61932, 0.57754, 0.5316, 0.48534, 0.44437", \
          "0.96123, 0.94333, 0.90524, 0.87425, 0.83224, 0.77918, 0.71688, 0.64896, 0.58267" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.036753, -0.036819, -0.036881, -0.036899, -0.0369, -0.036879, -0.03683, -0.036741, -0.036594", \
          "-0.033144, -0.03391, -0.034802, -0.035198, -0.035524, -0.03576, -0.035903, -0.035952, -0.035903", \
          "-0.023487, -0.025873, -0.028872, -0.030304, -0.031561, -0.032558, -0.033283, -0.033765, -0.034022", \
          "0.0057964, -0.00040636, -0.0090622, -0.013593, -0.017826, -0.021403, -0.024204, -0.026278, -0.027694", \
          "0.036062, 0.026849, 0.01317, 0.0055924, -0.0017736, -0.0082351, -0.013473, -0.017489, -0.020358", \
          "0.083905, 0.071026, 0.050616, 0.038583, 0.026343, 0.015125, 0.0056633, -0.0018555, -0.007425", \
          "0.15728, 0.14031, 0.11161, 0.093551, 0.074234, 0.055616, 0.039171, 0.025557, 0.015097", \
          "0.26806, 0.24685, 0.2087, 0.1831, 0.1542, 0.12474, 0.097283, 0.073431, 0.054323", \
          "0.42971, 0.40449, 0.35658, 0.32244, 0.2818, 0.23787, 0.19444, 0.15456, 0.12103", \
          "0.66549, 0.63668, 0.57933, 0.53619, 0.48218, 0.42028, 0.35513, 0.29151, 0.23489" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A2 & !A1";
        cell_rise (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "4.416, 5.881, 9.2447, 12.295, 16.992, 21.865, 27.526, 34.89, 51.376, 76.436", \
          "5.7686, 7.3975, 10.964, 14.11, 18.89, 23.814, 29.513, 36.906, 53.43, 78.517", \
          "7.1206, 9.0016, 12.93, 16.272, 21.238, 26.282, 32.072, 39.545, 56.168, 81.326", \
          "9.1191, 11.413, 16.026, 19.795, 25.218, 30.583, 36.636, 44.346, 61.285, 86.687", \
          "12.262, 15.11, 20.723, 25.208, 31.499, 37.556, 44.228, 52.544, 70.372, 96.523", \
          "13.97, 17.065, 23.118, 27.936, 34.663, 41.096, 48.13, 56.825, 75.251, 101.95", \
          "16.1, 19.468, 25.989, 31.159, 38.362, 45.224, 52.689, 61.854, 81.063, 108.52", \
          "16.506, 19.923, 26.525, 31.756, 39.041, 45.98, 53.522, 62.775, 82.134, 109.75", \
          "17.112, 20.601, 27.32, 32.637, 40.041, 47.09, 54.747, 64.128, 83.71, 111.55", \
          "17.782, 21.349, 28.192, 33.6, 41.129, 48.296, 56.075, 65.595, 85.423, 113.52", \
          "19.446, 23.198, 30.33, 35.946, 43.762, 51.199, 59.264, 69.115, 89.54, 118.27", \
          "23.001, 27.125, 34.805, 40.8, 49.131, 57.063, 65.663, 76.15, 97.775, 127.86", \
          "28.281, 32.923, 41.314, 47.763, 56.693, 65.2, 74.436, 85.706, 108.89, 140.88" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "3.2511, 4.1872, 6.3195, 8.2432, 11.196, 14.256, 17.807, 22.423, 32.755, 48.455", \
          "4.1561, 5.2818, 7.6706, 9.7251, 12.798, 15.933, 19.54, 24.204, 34.594, 50.336", \
          "4.7445, 6.1497, 8.9748, 11.282, 14.608, 17.911, 21.651, 26.431, 36.971, 52.823", \
          "5.0691, 6.915, 10.522, 13.348, 17.253, 20.983, 25.082, 30.194, 41.192, 57.407", \
          "4.7292, 7.1553, 11.861, 15.503, 20.433, 25.009, 29.892, 35.796, 47.998, 65.274", \
          "4.3259, 7.0119, 12.199, 16.209, 21.631, 26.644, 31.959, 38.331, 51.304, 69.321", \
          "3.7204, 6.6972, 12.4, 16.8, 22.75, 28.248, 34.062, 40.993, 54.939, 73.955", \
          "3.5964, 6.6257, 12.419, 16.885, 22.927, 28.51, 34.412, 41.445, 55.574, 74.784", \
          "3.4075, 6.5135, 12.438, 17, 23.173, 28.878, 34.909, 42.091, 56.49, 75.991", \
          "3.1939, 6.3831, 12.447, 17.111, 23.422, 29.256, 35.424, 42.766, 57.459, 77.283", \
          "2.6467, 6.0359, 12.428, 17.326, 23.952, 30.083, 36.569, 44.286, 59.683, 80.303", \
          "1.423, 5.2176, 12.246, 17.577, 24.774, 31.444, 38.513, 46.935, 63.709, 85.967", \
          "-0.4692, 3.8962, 11.773, 17.643, 25.519, 32.816, 40.57, 49.836, 68.337, 92.801" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "6.5879, 9.8606, 17.465, 24.401, 35.104, 46.224, 59.151, 75.97, 113.64, 170.91", \
          "7.8127, 11.097, 18.712, 25.652, 36.358, 47.48, 60.408, 77.228, 114.9, 172.17", \
          "9.4547, 12.774, 20.42, 27.373, 38.088, 49.215, 62.146, 78.969, 116.64, 173.91", \
          "12.569, 16.003, 23.76, 30.756, 41.506, 52.653, 65.598, 82.431, 120.12, 177.4", \
          "18.314, 22.063, 30.17, 37.316, 48.191, 59.409, 72.406, 89.281, 127.02, 184.33", \
          "21.547, 25.505, 33.869, 41.134, 52.112, 63.392, 76.433, 93.345, 131.12, 188.47", \
          "25.559, 29.787, 38.509, 45.951, 57.087, 68.462, 81.574, 98.545, 136.4, 193.79", \
          "26.318, 30.598, 39.391, 46.87, 58.038, 69.435, 82.562, 99.545, 137.41, 194.82", \
          "27.449, 31.804, 40.705, 48.24, 59.459, 70.888, 84.038, 101.04, 138.93, 196.36", \
          "28.693, 33.131, 42.153, 49.751, 61.029, 72.494, 85.673, 102.7, 140.62, 198.06", \
          "31.758, 36.397, 45.72, 53.482, 64.915, 76.478, 89.731, 106.82, 144.82, 202.32", \
          "38.201, 43.236, 53.202, 61.333, 73.129, 84.93, 98.365, 115.61, 153.81, 211.46", \
          "47.562, 53.099, 63.968, 72.666, 85.051, 97.254, 111.01, 128.54, 167.1, 225.02" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "3.7688, 5.641, 9.9904, 13.958, 20.079, 26.439, 33.833, 43.452, 64.996, 97.749", \
          "5.0121, 6.8966, 11.256, 15.227, 21.351, 27.713, 35.107, 44.727, 66.272, 99.026", \
          "6.6804, 8.6012, 12.992, 16.974, 23.107, 29.473, 36.871, 46.493, 68.041, 100.8", \
          "9.8415, 11.886, 16.39, 20.415, 26.581, 32.965, 40.375, 50.008, 71.567, 104.33", \
          "15.626, 18.043, 22.922, 27.098, 33.385, 39.838, 47.297, 56.968, 78.574, 111.37", \
          "18.843, 21.522, 26.691, 30.992, 37.382, 43.895, 51.396, 61.102, 82.748, 115.57", \
          "22.79, 25.823, 31.413, 35.904, 42.456, 49.064, 56.633, 66.395, 88.108, 120.98", \
          "23.532, 26.634, 32.31, 36.841, 43.427, 50.055, 57.64, 67.414, 89.142, 122.02", \
          "24.632, 27.838, 33.644, 38.237, 44.877, 51.537, 59.145, 68.938, 90.689, 123.59", \
          "25.84, 29.16, 35.114, 39.777, 46.479, 53.177, 60.811, 70.627, 92.405, 125.32", \
          "28.793, 32.396, 38.728, 43.576, 50.444, 57.241, 64.95, 74.827, 96.68, 129.65", \
          "34.921, 39.106, 46.272, 51.554, 58.821, 65.867, 73.761, 83.793, 105.84, 138.94", \
          "43.657, 48.624, 57.032, 63.014, 70.957, 78.44, 86.668, 96.987, 119.39, 152.76" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A2 & !A1";
        rise_power (power_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "0.20784, 0.20796, 0.20843, 0.20895, 0.20981, 0.21072, 0.21181, 0.21323, 0.21645, 0.22136", \
          "0.20795, 0.20685, 0.20577, 0.20553, 0.20571, 0.20622, 0.207, 0.20818, 0.21108, 0.21578", \
          "0.22195, 0.21866, 0.21432, 0.21229, 0.21076, 0.21016, 0.2101, 0.21054, 0.21253, 0.21656", \
          "0.26415, 0.25701, 0.2459, 0.23956, 0.23341, 0.22957, 0.22688, 0.22496, 0.22381, 0.22545", \
          "0.36505, 0.35311, 0.33178, 0.31763, 0.30189, 0.29045, 0.28101, 0.27257, 0.26201, 0.25585", \
          "0.42911, 0.4154, 0.3898, 0.37194, 0.35117, 0.33535, 0.32175, 0.309, 0.29181, 0.27972", \
          "0.51342, 0.49808, 0.4683, 0.44658, 0.42022, 0.39927, 0.38055, 0.36229, 0.33612, 0.31557", \
          "0.52987, 0.51427, 0.48382, 0.46144, 0.43411, 0.41224, 0.39257, 0.37328, 0.34535, 0.3231", \
          "0.5546, 0.53865, 0.50724, 0.48394, 0.45521, 0.43201, 0.41095, 0.39011, 0.35956, 0.33471", \
          "0.58215, 0.56584, 0.53345, 0.50919, 0.47899, 0.45436, 0.43181, 0.40928, 0.37583, 0.34806", \
          "0.65127, 0.63419, 0.59968, 0.57329, 0.53976, 0.51181, 0.48572, 0.45913, 0.41851, 0.38335", \
          "0.80141, 0.78312, 0.74515, 0.71516, 0.67576, 0.64174, 0.60894, 0.57437, 0.51898, 0.46772", \
          "1.0278, 1.0083, 0.9669, 0.93316, 0.88737, 0.84639, 0.80553, 0.76092, 0.68568, 0.61105" \
          );
        }
        fall_power (power_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "-0.031557, -0.031573, -0.031516, -0.031422, -0.031251, -0.031058, -0.030825, -0.030517, -0.029814, -0.028735", \
          "-0.025929, -0.026681, -0.027496, -0.0278, -0.027971, -0.027981, -0.027896, -0.027708, -0.027151, -0.026174", \
          "-0.01354, -0.015995, -0.019025, -0.020419, -0.021567, -0.022177, -0.022535, -0.022717, -0.022614, -0.021959", \
          "0.021093, 0.014625, 0.0056485, 0.00099755, -0.0032797, -0.0059101, -0.0078158, -0.0093244, -0.010896, -0.011458", \
          "0.10994, 0.096458, 0.075125, 0.062588, 0.049893, 0.041348, 0.034639, 0.028814, 0.021519, 0.016589", \
          "0.16944, 0.15271, 0.12488, 0.10769, 0.089571, 0.076936, 0.066733, 0.057632, 0.045794, 0.037242", \
          "0.24989, 0.22982, 0.19479, 0.17204, 0.14707, 0.129, 0.11398, 0.10021, 0.081657, 0.067553", \
          "0.2658, 0.24517, 0.20889, 0.18513, 0.15888, 0.13976, 0.12378, 0.10907, 0.089129, 0.073854", \
          "0.28982, 0.26839, 0.23031, 0.20508, 0.17694, 0.15625, 0.13884, 0.1227, 0.10064, 0.083554", \
          "0.31671, 0.29446, 0.25448, 0.22768, 0.19747, 0.17506, 0.15605, 0.1383, 0.11383, 0.09467", \
          "0.38471, 0.36065, 0.31636, 0.28588, 0.25073, 0.22409, 0.20109, 0.17927, 0.14858, 0.12394", \
          "0.53428, 0.50718, 0.4553, 0.41801, 0.37328, 0.33805, 0.30667, 0.27601, 0.23127, 0.19373", \
          "0.76279, 0.73255, 0.67238, 0.62714, 0.57054, 0.52404, 0.48109, 0.43764, 0.37137, 0.31277" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A2 & A1";
        cell_rise (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "6.6022, 8.5175, 12.948, 16.979, 23.19, 29.637, 37.13, 46.875, 68.697, 101.87", \
          "8.0316, 10.047, 14.61, 18.708, 24.981, 31.467, 38.988, 48.757, 70.609, 103.8", \
          "9.6339, 11.823, 16.642, 20.879, 27.284, 33.856, 41.443, 51.269, 73.192, 106.44", \
          "12.198, 14.718, 20.082, 24.651, 31.402, 38.211, 45.989, 55.985, 78.131, 111.54", \
          "16.372, 19.391, 25.674, 30.878, 38.365, 45.734, 53.994, 64.449, 87.243, 121.18", \
          "18.645, 21.892, 28.615, 34.145, 42.036, 49.735, 58.299, 69.058, 92.309, 126.65", \
          "21.47, 24.969, 32.172, 38.066, 46.425, 54.523, 63.466, 74.62, 98.493, 133.4", \
          "22.008, 25.551, 32.839, 38.796, 47.239, 55.41, 64.425, 75.654, 99.648, 134.67", \
          "22.81, 26.418, 33.828, 39.878, 48.443, 56.721, 65.84, 77.181, 101.36, 136.56", \
          "23.696, 27.373, 34.914, 41.063, 49.759, 58.151, 67.384, 78.848, 103.23, 138.62", \
          "25.892, 29.734, 37.579, 43.957, 52.957, 61.622, 71.128, 82.89, 107.78, 143.67", \
          "30.574, 34.739, 43.161, 49.968, 59.539, 68.723, 78.76, 91.122, 117.06, 154.06", \
          "37.511, 42.111, 51.277, 58.612, 68.879, 78.702, 89.41, 102.55, 129.94, 168.56" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "3.5513, 4.4826, 6.6117, 8.536, 11.492, 14.556, 18.113, 22.736, 33.086, 48.813", \
          "4.5263, 5.6247, 7.9832, 10.026, 13.092, 16.224, 19.833, 24.5, 34.904, 50.67", \
          "5.1966, 6.559, 9.3287, 11.609, 14.913, 18.205, 21.938, 26.716, 37.26, 53.132", \
          "5.5747, 7.3769, 10.923, 13.715, 17.587, 21.294, 25.375, 30.474, 41.459, 57.678", \
          "5.1133, 7.5049, 12.184, 15.818, 20.741, 25.307, 30.178, 36.068, 48.246, 65.502", \
          "4.5752, 7.2255, 12.402, 16.424, 21.864, 26.888, 32.207, 38.577, 51.535, 69.531", \
          "3.7651, 6.6979, 12.402, 16.834, 22.836, 28.374, 34.219, 41.172, 55.131, 74.137", \
          "3.5989, 6.5818, 12.377, 16.88, 22.979, 28.608, 34.546, 41.607, 55.756, 74.961", \
          "3.3455, 6.4015, 12.329, 16.932, 23.171, 28.931, 35.007, 42.225, 56.655, 76.157", \
          "3.0588, 6.1934, 12.261, 16.971, 23.357, 29.256, 35.478, 42.866, 57.603, 77.436", \
          "2.3237, 5.6452, 12.038, 16.992, 23.715, 29.933, 36.497, 44.285, 59.764, 80.419", \
          "0.6767, 4.3694, 11.38, 16.78, 24.11, 30.91, 38.106, 46.654, 63.6, 85.967", \
          "-1.8748, 2.3285, 10.139, 16.08, 24.123, 31.599, 39.541, 49.009, 67.824, 92.536" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "10.189, 14.518, 24.578, 33.755, 47.915, 62.626, 79.729, 101.98, 151.82, 227.58", \
          "11.366, 15.702, 25.767, 34.945, 49.103, 63.812, 80.91, 103.16, 152.98, 228.73", \
          "12.951, 17.311, 27.397, 36.581, 50.742, 65.449, 82.544, 104.78, 154.59, 230.31", \
          "15.978, 20.419, 30.587, 39.801, 53.981, 68.695, 85.789, 108.02, 157.8, 233.48", \
          "21.611, 26.284, 36.72, 46.048, 60.317, 75.072, 92.186, 114.42, 164.18, 239.78", \
          "24.799, 29.629, 40.266, 49.688, 64.034, 78.831, 95.97, 118.22, 167.97, 243.54", \
          "28.767, 33.803, 44.721, 54.283, 68.751, 83.616, 100.8, 123.08, 172.84, 248.37", \
          "29.519, 34.594, 45.568, 55.16, 69.653, 84.534, 101.73, 124.01, 173.78, 249.31", \
          "30.639, 35.772, 46.832, 56.467, 71.001, 85.905, 103.11, 125.41, 175.18, 250.7", \
          "31.872, 37.07, 48.224, 57.91, 72.49, 87.421, 104.65, 126.96, 176.74, 252.25", \
          "34.911, 40.265, 51.658, 61.475, 76.176, 91.182, 108.46, 130.81, 180.61, 256.11", \
          "41.306, 46.969, 58.871, 68.984, 83.973, 99.16, 116.57, 139.01, 188.91, 264.4", \
          "50.6, 56.66, 69.277, 79.843, 95.301, 110.8, 128.44, 151.08, 201.16, 276.7" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "4.7467, 6.6163, 10.961, 14.923, 21.038, 27.391, 34.776, 44.384, 65.904, 98.621", \
          "6.0074, 7.8839, 12.235, 16.2, 22.317, 28.671, 36.057, 45.666, 67.186, 99.903", \
          "7.7177, 9.6155, 13.987, 17.961, 24.084, 30.441, 37.83, 47.441, 68.964, 101.68", \
          "11.009, 12.984, 17.434, 21.439, 27.587, 33.959, 41.358, 50.977, 72.51, 105.24", \
          "17.151, 19.384, 24.11, 28.232, 34.477, 40.904, 48.341, 57.992, 79.563, 112.31", \
          "20.601, 23.036, 27.988, 32.21, 38.538, 45.013, 52.486, 62.165, 83.77, 116.54", \
          "24.843, 27.57, 32.868, 37.245, 43.706, 50.261, 57.79, 67.516, 89.177, 121.99", \
          "25.64, 28.426, 33.796, 38.207, 44.697, 51.269, 58.811, 68.547, 90.22, 123.04", \
          "26.82, 29.698, 35.179, 39.642, 46.177, 52.776, 60.338, 70.09, 91.782, 124.62", \
          "28.114, 31.094, 36.703, 41.226, 47.814, 54.444, 62.029, 71.8, 93.515, 126.37", \
          "31.269, 34.513, 40.457, 45.141, 51.87, 58.586, 66.233, 76.056, 97.835, 130.73", \
          "37.755, 41.582, 48.308, 53.381, 60.462, 67.394, 75.201, 85.158, 107.1, 140.11", \
          "46.826, 51.526, 59.508, 65.246, 72.948, 80.273, 88.376, 98.584, 120.84, 154.08" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A2 & A1";
        rise_power (power_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "0.25548, 0.25565, 0.25622, 0.25682, 0.25779, 0.25883, 0.26006, 0.26166, 0.26527, 0.27079", \
          "0.25421, 0.25328, 0.25244, 0.25236, 0.25272, 0.25339, 0.25434, 0.25572, 0.25906, 0.26438", \
          "0.26487, 0.26196, 0.25818, 0.25648, 0.2553, 0.25497, 0.25515, 0.25588, 0.25838, 0.2631", \
          "0.30097, 0.29458, 0.28469, 0.27909, 0.27374, 0.27049, 0.26829, 0.26688, 0.26655, 0.26911", \
          "0.39057, 0.37985, 0.36073, 0.34807, 0.33406, 0.32394, 0.31566, 0.30834, 0.29952, 0.29503", \
          "0.448, 0.43568, 0.4127, 0.3967, 0.37813, 0.36406, 0.35201, 0.34082, 0.326, 0.31616", \
          "0.52379, 0.51, 0.48324, 0.46375, 0.44014, 0.42143, 0.40476, 0.38859, 0.36566, 0.34817", \
          "0.53859, 0.52457, 0.4972, 0.47712, 0.45263, 0.43309, 0.41557, 0.39845, 0.37394, 0.35492", \
          "0.56086, 0.54651, 0.51828, 0.49736, 0.47162, 0.45087, 0.43209, 0.41358, 0.3867, 0.36533", \
          "0.58566, 0.57099, 0.54188, 0.5201, 0.49302, 0.47098, 0.45085, 0.43082, 0.40131, 0.37731", \
          "0.64794, 0.63257, 0.60154, 0.57784, 0.54775, 0.52271, 0.49939, 0.47569, 0.4397, 0.40902", \
          "0.7833, 0.76684, 0.73268, 0.70572, 0.67033, 0.63982, 0.61043, 0.57952, 0.5302, 0.48497", \
          "0.98748, 0.96998, 0.93273, 0.90238, 0.86121, 0.82441, 0.78775, 0.74776, 0.68051, 0.61418" \
          );
        }
        fall_power (power_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "-0.025298, -0.025275, -0.025137, -0.024974, -0.024698, -0.024398, -0.024043, -0.023575, -0.022516, -0.020897", \
          "-0.023676, -0.02431, -0.024951, -0.025143, -0.025173, -0.025054, -0.02483, -0.02447, -0.023542, -0.022014", \
          "-0.01463, -0.016784, -0.019402, -0.020567, -0.02147, -0.021887, -0.022059, -0.022029, -0.021506, -0.020266", \
          "0.015486, 0.009749, 0.0018218, -0.0022512, -0.0059474, -0.0081685, -0.0097219, -0.010876, -0.011848, -0.011694", \
          "0.095941, 0.083938, 0.064979, 0.053865, 0.042653, 0.035151, 0.02931, 0.024302, 0.01822, 0.014474", \
          "0.14985, 0.13495, 0.11019, 0.094919, 0.078867, 0.067714, 0.058753, 0.050821, 0.040682, 0.033703", \
          "0.22247, 0.20458, 0.1734, 0.15316, 0.131, 0.11499, 0.10173, 0.089626, 0.073493, 0.061557", \
          "0.23679, 0.21841, 0.1861, 0.16497, 0.14166, 0.12471, 0.1106, 0.097654, 0.080285, 0.067303", \
          "0.2584, 0.2393, 0.20539, 0.18295, 0.15794, 0.1396, 0.1242, 0.10998, 0.09072, 0.076123", \
          "0.28255, 0.26273, 0.22712, 0.20327, 0.17643, 0.15654, 0.13972, 0.12406, 0.10265, 0.086199", \
          "0.34352, 0.32208, 0.28263, 0.25549, 0.22424, 0.20058, 0.18019, 0.16091, 0.13394, 0.1126", \
          "0.47716, 0.453, 0.40677, 0.37355, 0.33374, 0.30242, 0.27455, 0.24737, 0.20786, 0.175", \
          "0.68042, 0.65347, 0.59983, 0.55952, 0.50911, 0.46772, 0.42952, 0.39092, 0.33219, 0.28053" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2 & !A1";
        cell_rise (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "5.5447, 7.4691, 11.909, 15.944, 22.16, 28.612, 36.11, 45.862, 67.7, 100.89", \
          "6.8977, 8.9527, 13.552, 17.662, 23.943, 30.435, 37.961, 47.737, 69.603, 102.82", \
          "8.3775, 10.648, 15.545, 19.808, 26.232, 32.812, 40.405, 50.238, 72.174, 105.44", \
          "10.728, 13.388, 18.898, 23.521, 30.309, 37.137, 44.925, 54.929, 77.089, 110.52", \
          "14.598, 17.831, 24.341, 29.635, 37.188, 44.589, 52.87, 63.339, 86.15, 120.11", \
          "16.732, 20.231, 27.213, 32.844, 40.812, 48.55, 57.139, 67.915, 91.186, 125.54", \
          "19.403, 23.199, 30.699, 36.704, 45.148, 53.29, 62.261, 73.435, 97.33, 132.26", \
          "19.913, 23.762, 31.353, 37.425, 45.953, 54.168, 63.211, 74.461, 98.479, 133.52", \
          "20.675, 24.602, 32.325, 38.492, 47.143, 55.466, 64.615, 75.977, 100.18, 135.39", \
          "21.517, 25.528, 33.393, 39.661, 48.444, 56.883, 66.145, 77.631, 102.04, 137.45", \
          "23.609, 27.822, 36.017, 42.52, 51.609, 60.32, 69.856, 81.641, 106.55, 142.47", \
          "28.081, 32.699, 41.531, 48.471, 58.132, 67.359, 77.425, 89.808, 115.77, 152.79", \
          "34.726, 39.906, 49.571, 57.053, 67.406, 77.265, 87.994, 101.15, 128.56, 167.19" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "3.3115, 4.2474, 6.3796, 8.3033, 11.256, 14.316, 17.867, 22.483, 32.813, 48.511", \
          "4.2068, 5.3328, 7.7218, 9.7759, 12.849, 15.983, 19.59, 24.253, 34.641, 50.381", \
          "4.7597, 6.1745, 9.0095, 11.319, 14.647, 17.95, 21.69, 26.468, 37.006, 52.856", \
          "4.9459, 6.8292, 10.485, 13.334, 17.257, 20.994, 25.097, 30.211, 41.208, 57.419", \
          "4.21, 6.7211, 11.559, 15.277, 20.281, 24.902, 29.816, 35.744, 47.967, 65.246", \
          "3.5391, 6.3318, 11.693, 15.809, 21.34, 26.426, 31.796, 38.212, 51.23, 69.266", \
          "2.5736, 5.6803, 11.602, 16.141, 22.245, 27.851, 33.751, 40.757, 54.79, 73.853", \
          "2.3788, 5.5418, 11.562, 16.174, 22.376, 28.074, 34.069, 41.183, 55.408, 74.672", \
          "2.083, 5.3287, 11.491, 16.208, 22.552, 28.382, 34.516, 41.788, 56.296, 75.862", \
          "1.75, 5.085, 11.399, 16.227, 22.721, 28.691, 34.972, 42.415, 57.233, 77.133", \
          "0.90193, 4.4514, 11.12, 16.203, 23.042, 29.334, 35.958, 43.802, 59.366, 80.095", \
          "-0.97962, 3.0027, 10.358, 15.913, 23.376, 30.256, 37.513, 46.118, 63.149, 85.6", \
          "-3.8695, 0.71925, 8.9837, 15.123, 23.329, 30.896, 38.903, 48.426, 67.319, 92.112" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "8.8221, 13.144, 23.187, 32.349, 46.486, 61.173, 78.247, 100.46, 150.22, 225.86", \
          "9.9687, 14.299, 24.349, 33.513, 47.652, 62.341, 79.416, 101.63, 151.39, 227.03", \
          "11.519, 15.874, 25.946, 35.119, 49.264, 63.957, 81.034, 103.25, 153.01, 228.65", \
          "14.497, 18.933, 29.085, 38.289, 52.459, 67.165, 84.252, 106.48, 156.24, 231.89", \
          "20.083, 24.755, 35.164, 44.478, 58.738, 73.497, 90.621, 112.88, 162.68, 238.35", \
          "23.263, 28.099, 38.702, 48.104, 62.441, 77.244, 94.4, 116.68, 166.52, 242.21", \
          "27.233, 32.286, 43.168, 52.703, 67.156, 82.029, 99.237, 121.56, 171.45, 247.18", \
          "27.987, 33.082, 44.019, 53.582, 68.06, 82.949, 100.17, 122.5, 172.4, 248.14", \
          "29.11, 34.267, 45.29, 54.895, 69.412, 84.324, 101.56, 123.91, 173.82, 249.58", \
          "30.348, 35.574, 46.692, 56.346, 70.907, 85.847, 103.1, 125.47, 175.4, 251.17", \
          "33.401, 38.796, 50.156, 59.937, 74.615, 89.628, 106.94, 129.35, 179.34, 255.15", \
          "39.836, 45.572, 57.459, 67.531, 82.488, 97.681, 115.13, 137.66, 187.8, 263.71", \
          "49.203, 55.389, 68.039, 78.569, 93.989, 109.49, 127.18, 149.92, 200.33, 276.45" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "3.6514, 5.5255, 9.8793, 13.851, 19.978, 26.345, 33.745, 43.374, 64.94, 97.726", \
          "4.9004, 6.787, 11.151, 15.126, 21.256, 27.624, 35.026, 44.655, 66.222, 99.009", \
          "6.5763, 8.5003, 12.895, 16.881, 23.02, 29.392, 36.797, 46.43, 67.999, 100.79", \
          "9.7516, 11.804, 16.313, 20.34, 26.512, 32.902, 40.319, 49.961, 71.542, 104.34", \
          "15.557, 17.998, 22.887, 27.065, 33.356, 39.813, 47.278, 56.957, 78.582, 111.41", \
          "18.781, 21.497, 26.683, 30.986, 37.379, 43.895, 51.401, 61.113, 82.778, 115.63", \
          "22.731, 25.822, 31.441, 35.935, 42.488, 49.098, 56.67, 66.438, 88.167, 121.07", \
          "23.473, 26.637, 32.344, 36.879, 43.466, 50.096, 57.683, 67.462, 89.207, 122.12", \
          "24.573, 27.847, 33.689, 38.286, 44.927, 51.588, 59.198, 68.996, 90.763, 123.69", \
          "25.778, 29.175, 35.17, 39.838, 46.541, 53.239, 60.875, 70.695, 92.489, 125.43", \
          "28.726, 32.425, 38.811, 43.667, 50.536, 57.333, 65.042, 74.922, 96.789, 129.78", \
          "34.829, 39.154, 46.413, 51.711, 58.981, 66.025, 73.917, 83.95, 106, 139.13", \
          "43.506, 48.678, 57.247, 63.266, 71.22, 78.702, 86.925, 97.24, 119.65, 153.03" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A2 & !A1";
        rise_power (power_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "0.20716, 0.20732, 0.20787, 0.20844, 0.20939, 0.21039, 0.21158, 0.21313, 0.21664, 0.222", \
          "0.206, 0.20503, 0.20412, 0.204, 0.20431, 0.20494, 0.20584, 0.20716, 0.21039, 0.21554", \
          "0.21812, 0.2151, 0.21117, 0.20938, 0.2081, 0.2077, 0.20781, 0.20846, 0.21083, 0.21536", \
          "0.25608, 0.24948, 0.23925, 0.23344, 0.22787, 0.22445, 0.22212, 0.22057, 0.22002, 0.22232", \
          "0.34771, 0.33665, 0.31691, 0.30383, 0.28934, 0.27885, 0.27025, 0.26262, 0.25332, 0.24837", \
          "0.40601, 0.3933, 0.36959, 0.35307, 0.33389, 0.31933, 0.30685, 0.29523, 0.27974, 0.26928", \
          "0.48281, 0.46858, 0.44098, 0.42086, 0.39648, 0.37715, 0.35991, 0.34315, 0.31932, 0.30099", \
          "0.49779, 0.48332, 0.45509, 0.43437, 0.40909, 0.3889, 0.37078, 0.35305, 0.32759, 0.30767", \
          "0.52032, 0.50552, 0.4764, 0.45483, 0.42824, 0.40681, 0.3874, 0.36824, 0.34033, 0.318", \
          "0.54542, 0.53029, 0.50026, 0.47779, 0.44984, 0.42708, 0.40627, 0.38554, 0.35494, 0.32989", \
          "0.60841, 0.59256, 0.56056, 0.53611, 0.50506, 0.47921, 0.45511, 0.4306, 0.39333, 0.3614", \
          "0.74525, 0.72828, 0.69306, 0.66525, 0.62874, 0.59725, 0.56691, 0.53498, 0.48396, 0.43706", \
          "0.95158, 0.93353, 0.89512, 0.86382, 0.82136, 0.7834, 0.74556, 0.70428, 0.6348, 0.56616" \
          );
        }
        fall_power (power_template_13x10) {
          index_1 ("2.8, 10, 20, 40, 80, 104, 135, 141, 150, 160, 185, 239, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.03, 3.96, 5.17, 7.88, 12");
          values ( \
          "-0.025428, -0.025404, -0.025261, -0.025093, -0.02481, -0.024502, -0.024137, -0.023656, -0.022569, -0.020907", \
          "-0.023652, -0.024292, -0.024937, -0.025129, -0.025155, -0.025031, -0.024799, -0.024427, -0.023472, -0.021902", \
          "-0.014456, -0.016635, -0.019282, -0.020458, -0.021367, -0.021785, -0.021954, -0.021916, -0.021372, -0.020093", \
          "0.015908, 0.010103, 0.0020826, -0.002037, -0.0057738, -0.0080173, -0.0095842, -0.010746, -0.011714, -0.011535", \
          "0.09687, 0.084722, 0.065536, 0.05429, 0.042946, 0.035358, 0.029451, 0.024389, 0.018248, 0.014481", \
          "0.1511, 0.13602, 0.11097, 0.095511, 0.079269, 0.067985, 0.058921, 0.050899, 0.040653, 0.033612", \
          "0.22416, 0.20605, 0.17449, 0.15402, 0.13158, 0.11539, 0.10197, 0.089727, 0.073413, 0.061356", \
          "0.23856, 0.21996, 0.18726, 0.16587, 0.14228, 0.12514, 0.11086, 0.097763, 0.080199, 0.067082", \
          "0.2603, 0.24097, 0.20665, 0.18394, 0.15863, 0.14007, 0.12449, 0.11011, 0.090627, 0.075876", \
          "0.2846, 0.26454, 0.2285, 0.20436, 0.17719, 0.15707, 0.14005, 0.12421, 0.10255, 0.085925", \
          "0.34593, 0.32423, 0.2843, 0.25684, 0.22521, 0.20127, 0.18064, 0.16112, 0.13385, 0.11227", \
          "0.48036, 0.45591, 0.40912, 0.37551, 0.33522, 0.30352, 0.27532, 0.24781, 0.20784, 0.1746", \
          "0.68485, 0.65757, 0.60328, 0.56249, 0.51147, 0.46958, 0.43092, 0.39186, 0.33242, 0.28016" \
          );
        }
      }
    }
  }

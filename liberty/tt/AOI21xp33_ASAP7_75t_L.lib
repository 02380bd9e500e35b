  cell (AOI21xp33_ASAP7_75t_L) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 303.66;
    leakage_power () {
      when : "!A2 & !A1 & !B";
      value : 270.65;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A2 & !A1 & B";
      value : 257.66;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A2 & A1 & !B";
      value : 383.75;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A2 & A1 & B";
      value : 258.41;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A2 & !A1 & !B";
      value : 389.56;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A2 & !A1 & B";
      value : 258.09;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A2 & A1 & !B";
      value : 486.35;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A2 & A1 & B";
      value : 124.84;
      related_pg_pin : VDD;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.37489;
      rise_capacitance : 0.37592;
      fall_capacitance : 0.37386;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A1 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.046767, -0.046747, -0.046717, -0.046701, -0.046707, -0.046711, -0.046713");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.048404, 0.047642, 0.047378, 0.047219, 0.047159, 0.047165, 0.047209");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A1 & B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.046773, -0.046753, -0.04672, -0.046699, -0.046703, -0.046708, -0.046711");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.046864, 0.046842, 0.046789, 0.046737, 0.046719, 0.04672, 0.046714");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A1 & B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.04053, -0.042229, -0.042969, -0.043582, -0.044125, -0.044596, -0.045018");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.042865, 0.043254, 0.043629, 0.044048, 0.044507, 0.044976, 0.045437");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.38553;
      rise_capacitance : 0.38195;
      fall_capacitance : 0.38911;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A2 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.067044, -0.066957, -0.06685, -0.066715, -0.066516, -0.066231, -0.065868");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.073692, 0.073656, 0.073606, 0.07357, 0.073555, 0.073549, 0.073509");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A2 & B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.046777, -0.046755, -0.046722, -0.046702, -0.046705, -0.046714, -0.046719");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.046872, 0.046843, 0.046786, 0.046735, 0.046714, 0.046717, 0.046712");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A2 & B";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("-0.040538, -0.04223, -0.04297, -0.043585, -0.044127, -0.044602, -0.045028");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("0.042873, 0.043256, 0.043627, 0.044045, 0.044501, 0.044971, 0.045436");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40859;
      rise_capacitance : 0.41824;
      fall_capacitance : 0.39895;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "A2 & A1";
        rise_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("2.1663e-05, 2.6297e-05, 3.1586e-05, 4.066e-05, 6.0392e-05, 9.845e-05, 0.00017463");
        }
        fall_power (passive_power_template_7) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          values ("8.7466e-07, 3.3242e-07, 1.7246e-06, 3.6853e-06, 6.961e-06, 1.4177e-05, 2.5899e-05");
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
          index_1 ("3.1, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "7.6634, 9.8652, 14.98, 19.739, 26.951, 37.95, 54.725, 80.499, 119.82", \
          "8.7883, 11.079, 16.31, 21.128, 28.39, 39.43, 56.237, 82.035, 121.37", \
          "10.065, 12.521, 17.986, 22.93, 30.309, 41.45, 58.338, 84.197, 123.58", \
          "11.986, 14.764, 20.744, 26, 33.692, 45.122, 62.257, 88.313, 127.84", \
          "14.842, 18.121, 24.991, 30.861, 39.24, 51.383, 69.193, 95.842, 135.85", \
          "16.833, 20.422, 27.868, 34.165, 43.065, 55.803, 74.234, 101.48, 142", \
          "19.45, 23.397, 31.497, 38.293, 47.829, 61.343, 80.65, 108.8, 150.16", \
          "22.933, 27.297, 36.122, 43.465, 53.719, 68.16, 88.596, 118.01, 160.64", \
          "27.734, 32.608, 42.263, 50.203, 61.24, 76.728, 98.528, 129.61, 174.07" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("3.1, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.0174, 7.6973, 11.6, 15.231, 20.732, 29.121, 41.916, 61.573, 91.561", \
          "6.8879, 8.6369, 12.629, 16.304, 21.844, 30.265, 43.085, 62.76, 92.761", \
          "7.8702, 9.7573, 13.939, 17.714, 23.343, 31.84, 44.719, 64.438, 94.471", \
          "9.2381, 11.433, 16.08, 20.12, 26.004, 34.727, 47.792, 67.656, 97.794", \
          "10.846, 13.589, 19.167, 23.808, 30.325, 39.662, 53.274, 73.592, 104.08", \
          "11.677, 14.784, 21.027, 26.138, 33.191, 43.095, 57.253, 78.057, 108.94", \
          "12.523, 16.052, 23.089, 28.789, 36.555, 47.264, 62.256, 83.849, 115.41", \
          "13.391, 17.4, 25.332, 31.717, 40.353, 52.112, 68.276, 91.064, 123.73", \
          "14.342, 18.912, 27.853, 35.008, 44.65, 57.697, 75.409, 99.913, 134.28" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("3.1, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "11.179, 16.006, 27.273, 37.785, 53.73, 78.068, 115.2, 172.27, 259.34", \
          "12.016, 16.845, 28.114, 38.626, 54.572, 78.91, 116.05, 173.12, 260.19", \
          "13.218, 18.054, 29.328, 39.842, 55.79, 80.13, 117.27, 174.34, 261.41", \
          "15.583, 20.443, 31.74, 42.264, 58.218, 82.563, 119.7, 176.78, 263.85", \
          "20.156, 25.112, 36.501, 47.06, 63.042, 87.407, 124.56, 181.64, 268.72", \
          "23.776, 28.856, 40.364, 50.971, 66.99, 91.381, 128.56, 185.65, 272.74", \
          "28.699, 34.025, 45.769, 56.47, 72.561, 97.007, 134.22, 191.34, 278.45", \
          "35.167, 40.963, 53.167, 64.052, 80.286, 104.84, 142.13, 199.3, 286.44", \
          "43.523, 50.223, 63.324, 74.573, 91.09, 115.85, 153.29, 210.57, 297.79" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("3.1, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "8.5199, 12.078, 20.381, 28.128, 39.88, 57.818, 85.187, 127.25, 191.42", \
          "9.3018, 12.86, 21.165, 28.912, 40.664, 58.602, 85.971, 128.03, 192.2", \
          "10.43, 13.991, 22.298, 30.047, 41.8, 59.737, 87.108, 129.17, 193.34", \
          "12.669, 16.241, 24.558, 32.31, 44.066, 62.007, 89.378, 131.44, 195.61", \
          "17.079, 20.693, 29.05, 36.818, 48.586, 66.535, 93.913, 135.98, 200.15", \
          "20.646, 24.316, 32.727, 40.516, 52.3, 70.261, 97.647, 139.72, 203.9", \
          "25.619, 29.402, 37.919, 45.75, 57.567, 75.552, 102.96, 145.04, 209.23", \
          "32.386, 36.392, 45.123, 53.038, 64.919, 82.951, 110.39, 152.5, 216.7", \
          "41.589, 46.046, 55.205, 63.289, 75.3, 93.428, 120.93, 163.09, 227.32" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("3.1, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.26589, 0.26606, 0.26649, 0.26689, 0.26751, 0.26847, 0.26994, 0.27221, 0.27568", \
          "0.26662, 0.26665, 0.26686, 0.26715, 0.26767, 0.26853, 0.26993, 0.27213, 0.27556", \
          "0.2691, 0.26875, 0.26839, 0.26834, 0.26853, 0.2691, 0.27025, 0.27227, 0.27555", \
          "0.27772, 0.27633, 0.27424, 0.27313, 0.27223, 0.27179, 0.27207, 0.27338, 0.27613", \
          "0.30371, 0.30004, 0.29382, 0.2899, 0.28592, 0.28238, 0.2798, 0.27868, 0.27951", \
          "0.32999, 0.32465, 0.31514, 0.30877, 0.30193, 0.29528, 0.28965, 0.28578, 0.28434", \
          "0.37138, 0.36409, 0.35049, 0.34087, 0.32996, 0.31863, 0.30811, 0.29957, 0.2941", \
          "0.43378, 0.42445, 0.40624, 0.39269, 0.37656, 0.35879, 0.34102, 0.3251, 0.31285", \
          "0.52697, 0.51562, 0.49259, 0.47464, 0.45228, 0.42623, 0.39839, 0.37136, 0.34819" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("3.1, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "-0.034596, -0.034487, -0.034217, -0.033956, -0.033553, -0.032929, -0.031971, -0.030491, -0.028229", \
          "-0.033981, -0.034007, -0.033936, -0.033786, -0.033488, -0.032956, -0.032071, -0.030649, -0.028428", \
          "-0.031731, -0.032117, -0.0326, -0.032771, -0.032784, -0.032532, -0.03188, -0.030639, -0.028552", \
          "-0.023737, -0.025125, -0.027252, -0.02844, -0.029486, -0.030201, -0.030383, -0.029815, -0.028235", \
          "0.00059344, -0.0029701, -0.00904, -0.012912, -0.016897, -0.020573, -0.023481, -0.025235, -0.025485", \
          "0.025274, 0.020121, 0.010913, 0.0047104, -0.0020126, -0.0086502, -0.014468, -0.018847, -0.021263", \
          "0.064217, 0.057208, 0.044093, 0.034781, 0.024182, 0.013079, 0.0025917, -0.0062402, -0.012505", \
          "0.12299, 0.11402, 0.096513, 0.083452, 0.067873, 0.050617, 0.033219, 0.017336, 0.004608", \
          "0.21081, 0.19991, 0.1778, 0.16055, 0.13902, 0.11386, 0.086856, 0.060374, 0.037214" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "7.2454, 9.4644, 14.612, 19.397, 26.644, 37.693, 54.542, 80.427, 119.91", \
          "8.2487, 10.577, 15.868, 20.725, 28.035, 39.136, 56.026, 81.94, 121.45", \
          "9.3476, 11.87, 17.435, 22.44, 29.886, 41.103, 58.085, 84.069, 123.63", \
          "10.928, 13.823, 19.978, 25.335, 33.13, 44.668, 61.921, 88.12, 127.84", \
          "11.942, 15.104, 21.715, 27.368, 35.479, 47.328, 64.862, 91.296, 131.2", \
          "13.157, 16.642, 23.82, 29.864, 38.415, 50.724, 68.698, 95.523, 135.74", \
          "14.66, 18.527, 26.385, 32.913, 42.037, 54.984, 73.615, 101.06, 141.81", \
          "16.603, 20.931, 29.59, 36.696, 46.528, 60.312, 79.864, 108.25, 149.86", \
          "19.16, 24.051, 33.645, 41.409, 52.059, 66.852, 87.595, 117.29, 160.21", \
          "22.661, 28.275, 39.001, 47.523, 59.099, 75.057, 97.25, 128.67, 173.45" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "6.1247, 7.8302, 11.771, 15.429, 20.965, 29.402, 42.266, 62.027, 92.17", \
          "7.6421, 9.5051, 13.651, 17.412, 23.037, 31.549, 44.47, 64.272, 94.446", \
          "9.1649, 11.309, 15.868, 19.858, 25.699, 34.399, 47.472, 67.392, 97.65", \
          "11.109, 13.762, 19.176, 23.708, 30.112, 39.349, 52.894, 73.198, 103.75", \
          "12.221, 15.21, 21.245, 26.215, 33.116, 42.869, 56.902, 77.633, 108.53", \
          "13.445, 16.81, 23.572, 29.093, 36.658, 47.156, 61.946, 83.379, 114.86", \
          "14.84, 18.614, 26.181, 32.344, 40.736, 52.229, 68.115, 90.643, 123.11", \
          "16.526, 20.75, 29.184, 36.054, 45.404, 58.141, 75.511, 99.654, 133.69", \
          "18.64, 23.367, 32.711, 40.315, 50.691, 64.839, 84.039, 110.36, 146.7", \
          "21.443, 26.769, 37.106, 45.467, 56.9, 72.563, 93.869, 122.92, 162.45" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "9.6992, 14.536, 25.823, 36.354, 52.329, 76.712, 113.92, 171.09, 258.32", \
          "10.522, 15.361, 26.65, 37.181, 53.157, 77.54, 114.74, 171.92, 259.15", \
          "11.705, 16.55, 27.844, 38.378, 54.355, 78.739, 115.94, 173.12, 260.35", \
          "14.034, 18.904, 30.22, 40.761, 56.744, 81.132, 118.34, 175.52, 262.75", \
          "15.93, 20.833, 32.178, 42.729, 58.72, 83.114, 120.33, 177.5, 264.74", \
          "18.545, 23.515, 34.917, 45.489, 61.496, 85.901, 123.12, 180.3, 267.54", \
          "22.119, 27.222, 38.738, 49.352, 65.389, 89.817, 127.05, 184.25, 271.49", \
          "26.979, 32.35, 44.095, 54.794, 70.894, 95.366, 132.63, 189.85, 277.11", \
          "33.348, 39.251, 51.452, 62.317, 78.541, 103.1, 140.43, 197.69, 284.98", \
          "41.499, 48.474, 61.591, 72.794, 89.268, 114.01, 151.47, 208.81, 296.16" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "8.5587, 12.129, 20.46, 28.231, 40.02, 58.013, 85.467, 127.66, 192.03", \
          "9.6966, 13.282, 21.627, 29.405, 41.198, 59.194, 86.651, 128.84, 193.21", \
          "11.264, 14.892, 23.282, 31.077, 42.885, 60.892, 88.356, 130.55, 194.93", \
          "14.166, 17.93, 26.469, 34.331, 46.192, 64.24, 91.735, 133.95, 198.34", \
          "16.392, 20.298, 29.007, 36.947, 48.874, 66.974, 94.508, 136.75, 201.16", \
          "19.325, 23.448, 32.439, 40.517, 52.564, 70.761, 98.368, 140.67, 205.11", \
          "23.167, 27.604, 37.036, 45.347, 57.604, 75.977, 103.72, 146.13, 210.65", \
          "28.246, 33.101, 43.187, 51.874, 64.489, 83.176, 111.18, 153.77, 218.44", \
          "34.904, 40.265, 51.238, 60.485, 73.668, 92.883, 121.33, 164.29, 229.21", \
          "43.855, 49.785, 61.875, 71.907, 85.95, 106.02, 135.23, 178.83, 244.25" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.24497, 0.24532, 0.24613, 0.24689, 0.24804, 0.24981, 0.25251, 0.25667, 0.26302", \
          "0.24481, 0.2451, 0.24581, 0.2465, 0.24758, 0.24928, 0.25192, 0.25602, 0.26232", \
          "0.24563, 0.24575, 0.24616, 0.24665, 0.24751, 0.24898, 0.25141, 0.25534, 0.2615", \
          "0.25034, 0.24993, 0.24935, 0.24916, 0.24926, 0.24994, 0.25162, 0.25489, 0.26052", \
          "0.25675, 0.25577, 0.25413, 0.25318, 0.2524, 0.25215, 0.25293, 0.25538, 0.26034", \
          "0.26873, 0.26686, 0.26353, 0.26132, 0.25907, 0.2572, 0.25636, 0.25732, 0.26102", \
          "0.28996, 0.28682, 0.28095, 0.2768, 0.27218, 0.26764, 0.26401, 0.26232, 0.26372", \
          "0.32626, 0.32141, 0.31198, 0.305, 0.29681, 0.28803, 0.2798, 0.27353, 0.27079", \
          "0.38488, 0.37793, 0.36399, 0.35326, 0.34012, 0.32519, 0.3099, 0.29621, 0.28644", \
          "0.4773, 0.46799, 0.44873, 0.43338, 0.41386, 0.39053, 0.36502, 0.33988, 0.31858" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "-0.03694, -0.036781, -0.036394, -0.036025, -0.035456, -0.034581, -0.033239, -0.031169, -0.028007", \
          "-0.036541, -0.036514, -0.036323, -0.036062, -0.035596, -0.03481, -0.033541, -0.031527, -0.028406", \
          "-0.034632, -0.034958, -0.035309, -0.035362, -0.035202, -0.03469, -0.033648, -0.031812, -0.028822", \
          "-0.027391, -0.028698, -0.03066, -0.031709, -0.03256, -0.032997, -0.032771, -0.031595, -0.029102", \
          "-0.01899, -0.021195, -0.024731, -0.026816, -0.02877, -0.030288, -0.031033, -0.030665, -0.028798", \
          "-0.0047363, -0.0081747, -0.013998, -0.017677, -0.021407, -0.024745, -0.027189, -0.028288, -0.027587", \
          "0.018468, 0.013472, 0.0045743, -0.0013873, -0.0078, -0.014038, -0.019334, -0.023003, -0.024424", \
          "0.05523, 0.048417, 0.035691, 0.026684, 0.016474, 0.0058623, -0.0040075, -0.012039, -0.017231", \
          "0.11086, 0.10213, 0.085096, 0.072416, 0.057328, 0.040689, 0.024049, 0.0091104, -0.0024126", \
          "0.19411, 0.18349, 0.16196, 0.14517, 0.12425, 0.099872, 0.07382, 0.048499, 0.026757" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A2 & !A1";
        cell_rise (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "5.253, 6.9513, 8.5557, 10.852, 14.462, 19.921, 22.217, 24.87, 31.749, 40.917, 60.391, 90.095", \
          "6.8426, 8.7614, 10.505, 12.937, 16.68, 22.254, 24.581, 27.264, 34.199, 43.412, 62.937, 92.678", \
          "8.4054, 10.673, 12.664, 15.358, 19.383, 25.221, 27.627, 30.384, 37.461, 46.795, 66.462, 96.306", \
          "10.52, 13.348, 15.778, 18.985, 23.626, 30.112, 32.723, 35.685, 43.167, 52.868, 72.993, 103.19", \
          "11.876, 15.05, 17.764, 21.328, 26.432, 33.456, 36.25, 39.398, 47.269, 57.343, 77.963, 108.56", \
          "13.54, 17.094, 20.124, 24.092, 29.75, 37.462, 40.502, 43.908, 52.337, 62.977, 84.39, 115.67", \
          "15.666, 19.64, 23.008, 27.413, 33.689, 42.216, 45.562, 49.296, 58.47, 69.907, 92.52, 124.91", \
          "18.504, 22.958, 26.694, 31.564, 38.5, 47.934, 51.634, 55.759, 65.856, 78.342, 102.66, 136.77", \
          "21.82, 26.769, 30.862, 36.161, 43.693, 53.954, 57.986, 62.483, 73.494, 87.079, 113.31, 149.52", \
          "26.206, 31.756, 36.256, 42.016, 50.157, 61.249, 65.617, 70.497, 82.47, 97.263, 125.75, 164.66", \
          "26.602, 32.204, 36.738, 42.536, 50.725, 61.882, 66.276, 71.185, 83.233, 98.124, 126.8, 165.94", \
          "27.675, 33.417, 38.043, 43.941, 52.257, 63.58, 68.042, 73.028, 85.272, 100.41, 129.58, 169.35" \
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "3.8449, 4.8861, 5.8646, 7.2591, 9.444, 12.739, 14.122, 15.72, 19.861, 25.377, 37.087, 54.944", \
          "5.0807, 6.329, 7.4458, 8.9804, 11.308, 14.73, 16.15, 17.783, 21.989, 27.558, 39.33, 57.231", \
          "6.1251, 7.6993, 9.0548, 10.851, 13.468, 17.171, 18.676, 20.391, 24.753, 30.459, 42.394, 60.416", \
          "7.1838, 9.2894, 11.067, 13.365, 16.596, 20.96, 22.679, 24.607, 29.402, 35.505, 47.946, 66.364", \
          "7.6509, 10.093, 12.149, 14.793, 18.478, 23.377, 25.281, 27.399, 32.594, 39.089, 52.062, 70.923", \
          "8.0544, 10.877, 13.246, 16.288, 20.514, 26.087, 28.234, 30.607, 36.365, 43.439, 57.245, 76.845", \
          "8.394, 11.65, 14.368, 17.85, 22.684, 29.048, 31.491, 34.185, 40.675, 48.546, 63.578, 84.348", \
          "8.6797, 12.451, 15.564, 19.533, 25.031, 32.278, 35.062, 38.131, 45.51, 54.403, 71.13, 93.66", \
          "8.8945, 13.214, 16.73, 21.171, 27.292, 35.359, 38.463, 41.889, 50.137, 60.077, 78.664, 103.29", \
          "9.0871, 14.088, 18.081, 23.06, 29.853, 38.77, 42.204, 45.999, 55.16, 66.237, 86.965, 114.22", \
          "9.1015, 14.162, 18.197, 23.22, 30.069, 39.053, 42.513, 46.337, 55.569, 66.737, 87.641, 115.12", \
          "9.1388, 14.361, 18.506, 23.65, 30.644, 39.805, 43.333, 47.232, 56.651, 68.056, 89.42, 117.49" \
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "7.2696, 10.914, 14.397, 19.415, 27.343, 39.368, 44.432, 50.286, 65.476, 85.728, 128.76, 194.43", \
          "8.4969, 12.179, 15.68, 20.712, 28.652, 40.687, 45.753, 51.609, 66.803, 87.058, 130.1, 195.76", \
          "10.106, 13.889, 17.442, 22.518, 30.496, 42.56, 47.633, 53.497, 68.703, 88.968, 132.02, 197.69", \
          "12.889, 16.961, 20.677, 25.9, 34.01, 46.18, 51.281, 57.171, 72.423, 92.726, 135.82, 201.52", \
          "14.893, 19.239, 23.125, 28.507, 36.769, 49.065, 54.202, 60.124, 75.435, 95.785, 138.93, 204.66", \
          "17.411, 22.145, 26.289, 31.929, 40.448, 52.968, 58.168, 64.149, 79.569, 100.01, 143.25, 209.06", \
          "20.564, 25.805, 30.317, 36.347, 45.28, 58.181, 63.491, 69.577, 85.194, 105.8, 149.24, 215.18", \
          "24.579, 30.433, 35.431, 42.016, 51.581, 65.102, 70.599, 76.866, 92.83, 113.74, 157.53, 223.74", \
          "29.028, 35.471, 40.979, 48.189, 58.518, 72.844, 78.597, 85.114, 101.57, 122.92, 167.26, 233.88", \
          "34.647, 41.69, 47.756, 55.698, 66.992, 82.414, 88.53, 95.413, 112.62, 134.65, 179.87, 247.18", \
          "35.144, 42.233, 48.343, 56.345, 67.722, 83.242, 89.391, 96.308, 113.58, 135.69, 180.99, 248.37", \
          "36.482, 43.69, 49.916, 58.077, 69.674, 85.458, 91.697, 98.706, 116.17, 138.46, 184.01, 251.58" \
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "3.9758, 5.9966, 7.9263, 10.705, 15.096, 21.755, 24.559, 27.801, 36.212, 47.427, 71.257, 107.62", \
          "5.1364, 7.1972, 9.146, 11.94, 16.344, 23.013, 25.819, 29.063, 37.478, 48.695, 72.529, 108.89", \
          "6.6507, 8.8153, 10.817, 13.657, 18.098, 24.797, 27.611, 30.862, 39.289, 50.516, 74.361, 110.73", \
          "9.2793, 11.722, 13.883, 16.865, 21.437, 28.24, 31.082, 34.359, 42.833, 54.097, 77.982, 114.38", \
          "11.202, 13.891, 16.208, 19.341, 24.058, 30.983, 33.859, 37.167, 45.699, 57.01, 80.948, 117.38", \
          "13.671, 16.688, 19.234, 22.6, 27.556, 34.693, 37.629, 40.994, 49.631, 61.03, 85.067, 121.57", \
          "16.861, 20.282, 23.135, 26.84, 32.166, 39.653, 42.693, 46.157, 54.981, 66.538, 90.762, 127.4", \
          "21.078, 24.957, 28.194, 32.357, 38.224, 46.262, 49.472, 53.102, 62.248, 74.089, 98.655, 135.55", \
          "25.919, 30.216, 33.835, 38.486, 44.979, 53.707, 57.14, 60.993, 70.586, 82.835, 107.91, 145.19", \
          "32.221, 36.921, 40.938, 46.136, 53.384, 63.012, 66.753, 70.919, 81.164, 94.032, 119.92, 157.86", \
          "32.785, 37.516, 41.564, 46.805, 54.117, 63.823, 67.592, 71.786, 82.091, 95.019, 120.99, 158.99", \
          "34.312, 39.12, 43.248, 48.604, 56.083, 65.999, 69.842, 74.114, 84.584, 97.673, 123.86, 162.04" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A2 & !A1";
        rise_power (power_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "0.20253, 0.20281, 0.20309, 0.2035, 0.20418, 0.20521, 0.20565, 0.20616, 0.20748, 0.20925, 0.21301, 0.21875", \
          "0.19789, 0.19785, 0.19794, 0.19817, 0.19867, 0.19956, 0.19995, 0.20042, 0.20168, 0.20339, 0.20708, 0.21278", \
          "0.19832, 0.19754, 0.19714, 0.19688, 0.19689, 0.19734, 0.19762, 0.19797, 0.19901, 0.20054, 0.20403, 0.20959", \
          "0.20809, 0.20557, 0.20391, 0.2023, 0.20084, 0.19992, 0.19978, 0.19975, 0.20004, 0.20094, 0.20369, 0.2087", \
          "0.22004, 0.21614, 0.21341, 0.21057, 0.20767, 0.2053, 0.20472, 0.20425, 0.20369, 0.20384, 0.20568, 0.21002", \
          "0.23963, 0.23407, 0.22995, 0.22541, 0.22043, 0.21581, 0.2145, 0.21331, 0.21132, 0.21016, 0.21036, 0.21344", \
          "0.2701, 0.26269, 0.25691, 0.25024, 0.24244, 0.23456, 0.23216, 0.22986, 0.22556, 0.22223, 0.21958, 0.22037", \
          "0.3163, 0.30697, 0.29939, 0.29023, 0.27892, 0.26663, 0.26267, 0.25874, 0.25096, 0.24414, 0.23672, 0.23348", \
          "0.37443, 0.36351, 0.35433, 0.34287, 0.32806, 0.31108, 0.30536, 0.29955, 0.28757, 0.27636, 0.26251, 0.25352", \
          "0.45469, 0.44233, 0.43164, 0.4179, 0.39946, 0.37722, 0.36944, 0.36137, 0.34412, 0.32709, 0.30419, 0.28653", \
          "0.46205, 0.44958, 0.43878, 0.42487, 0.40614, 0.38348, 0.37553, 0.36727, 0.34958, 0.33204, 0.30831, 0.28983", \
          "0.48205, 0.46931, 0.45823, 0.44388, 0.42442, 0.40065, 0.39225, 0.3835, 0.36461, 0.34569, 0.31974, 0.29902" \
          );
        }
        fall_power (power_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "-0.034616, -0.034306, -0.034005, -0.033566, -0.032866, -0.031795, -0.031342, -0.030818, -0.029456, -0.027635, -0.023762, -0.017847", \
          "-0.034096, -0.033936, -0.033741, -0.033416, -0.032838, -0.031882, -0.031464, -0.030973, -0.029673, -0.027906, -0.024096, -0.018227", \
          "-0.031841, -0.032078, -0.032175, -0.03217, -0.031947, -0.031336, -0.031022, -0.030631, -0.029524, -0.027926, -0.024316, -0.018595", \
          "-0.023469, -0.024813, -0.025759, -0.026722, -0.027622, -0.028153, -0.028194, -0.02815, -0.027726, -0.026734, -0.023868, -0.018708", \
          "-0.013823, -0.01618, -0.017938, -0.019865, -0.021934, -0.023709, -0.024149, -0.024502, -0.024872, -0.024604, -0.02265, -0.018196", \
          "0.0024951, -0.0012538, -0.0041693, -0.00752, -0.011386, -0.015165, -0.016267, -0.017287, -0.01902, -0.020031, -0.019731, -0.016593", \
          "0.029008, 0.023502, 0.019065, 0.013768, 0.0073254, 0.00052088, -0.0016169, -0.0036984, -0.0076612, -0.010833, -0.013435, -0.01269", \
          "0.070958, 0.063402, 0.057113, 0.049349, 0.039471, 0.028383, 0.024717, 0.021036, 0.013607, 0.0069337, -0.00058871, -0.004098", \
          "0.12553, 0.11606, 0.10799, 0.097744, 0.08424, 0.068356, 0.062905, 0.057317, 0.045609, 0.034415, 0.0202, 0.010582", \
          "0.20267, 0.19133, 0.18143, 0.16857, 0.15106, 0.12957, 0.12195, 0.11399, 0.096778, 0.079485, 0.055711, 0.036822", \
          "0.20981, 0.19832, 0.18828, 0.17522, 0.15739, 0.13545, 0.12764, 0.11948, 0.10179, 0.083954, 0.059304, 0.039535", \
          "0.22926, 0.21741, 0.20701, 0.19342, 0.17476, 0.1516, 0.14331, 0.13462, 0.11565, 0.096358, 0.069331, 0.04715" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A2 & A1";
        cell_rise (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "7.9107, 10.145, 12.27, 15.322, 20.133, 27.415, 30.479, 34.02, 43.204, 55.444, 81.446, 121.11", \
          "9.5577, 11.942, 14.167, 17.321, 22.236, 29.612, 32.702, 36.268, 45.499, 57.779, 83.826, 123.52", \
          "11.342, 13.989, 16.404, 19.762, 24.899, 32.486, 35.639, 39.266, 48.611, 60.989, 87.152, 126.93", \
          "13.938, 17.06, 19.848, 23.642, 29.294, 37.417, 40.739, 44.532, 54.208, 66.882, 93.413, 133.47", \
          "15.65, 19.09, 22.143, 26.263, 32.33, 40.921, 44.399, 48.35, 58.35, 71.331, 98.262, 138.64", \
          "17.762, 21.566, 24.927, 29.439, 36.03, 45.247, 48.944, 53.12, 63.601, 77.058, 104.64, 145.58", \
          "20.452, 24.663, 28.37, 33.33, 40.54, 50.539, 54.519, 58.996, 70.143, 84.292, 112.89, 154.73", \
          "24.021, 28.696, 32.791, 38.251, 46.159, 57.077, 61.403, 66.256, 78.266, 93.363, 123.44, 166.71", \
          "28.167, 33.314, 37.79, 43.728, 52.3, 64.102, 68.771, 74, 86.904, 103.03, 134.83, 179.92", \
          "33.629, 39.338, 44.248, 50.715, 59.995, 72.732, 77.766, 83.4, 97.289, 114.6, 148.51, 195.98", \
          "34.121, 39.878, 44.825, 51.335, 60.674, 73.485, 78.547, 84.214, 98.182, 115.59, 149.67, 197.36", \
          "35.454, 41.341, 46.386, 53.012, 62.501, 75.508, 80.646, 86.397, 100.57, 118.24, 152.79, 201.04" \
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "4.0343, 5.072, 6.0498, 7.4455, 9.635, 12.939, 14.327, 15.931, 20.087, 25.622, 37.377, 55.303", \
          "5.3404, 6.5641, 7.6665, 9.1888, 11.508, 14.928, 16.349, 17.984, 22.199, 27.784, 39.595, 57.561", \
          "6.4886, 8.0196, 9.3465, 11.114, 13.705, 17.387, 18.888, 20.599, 24.96, 30.672, 42.634, 60.712", \
          "7.6856, 9.7365, 11.477, 13.734, 16.92, 21.241, 22.947, 24.863, 29.636, 35.726, 48.167, 66.617", \
          "8.2162, 10.6, 12.617, 15.221, 18.86, 23.711, 25.599, 27.701, 32.865, 39.335, 52.286, 71.159", \
          "8.6655, 11.423, 13.753, 16.759, 20.945, 26.476, 28.607, 30.966, 36.689, 43.729, 57.493, 77.077", \
          "9.0238, 12.197, 14.872, 18.321, 23.128, 29.47, 31.904, 34.589, 41.053, 48.892, 63.871, 84.599", \
          "9.2918, 12.945, 16.002, 19.934, 25.418, 32.671, 35.458, 38.531, 45.911, 54.795, 71.485, 93.958", \
          "9.4527, 13.601, 17.035, 21.425, 27.534, 35.633, 38.754, 42.2, 50.488, 60.461, 79.059, 103.65", \
          "9.5474, 14.296, 18.163, 23.058, 29.827, 38.795, 42.259, 46.091, 55.34, 66.509, 87.341, 114.63", \
          "9.5521, 14.353, 18.257, 23.194, 30.016, 39.052, 42.543, 46.405, 55.73, 66.994, 88.011, 115.53", \
          "9.5624, 14.503, 18.506, 23.554, 30.516, 39.73, 43.291, 47.232, 56.754, 68.268, 89.771, 117.91" \
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "11.174, 16.007, 20.627, 27.283, 37.801, 53.757, 60.475, 68.243, 88.397, 115.27, 172.37, 259.5", \
          "12.339, 17.194, 21.826, 28.492, 39.02, 54.982, 61.702, 69.471, 89.629, 116.5, 173.61, 260.73", \
          "13.906, 18.826, 23.493, 30.19, 40.744, 56.728, 63.454, 71.228, 91.395, 118.28, 175.39, 262.52", \
          "16.702, 21.822, 26.605, 33.407, 44.059, 60.122, 66.869, 74.664, 94.866, 121.78, 178.92, 266.07", \
          "18.764, 24.088, 28.997, 35.92, 46.687, 62.846, 69.62, 77.439, 97.686, 124.63, 181.82, 269", \
          "21.383, 27.017, 32.129, 39.253, 50.221, 66.554, 73.377, 81.243, 101.57, 128.59, 185.86, 273.09", \
          "24.675, 30.745, 36.163, 43.607, 54.909, 71.547, 78.457, 86.406, 106.89, 134.04, 191.46, 278.8", \
          "28.838, 35.478, 41.33, 49.253, 61.087, 78.237, 85.301, 93.396, 114.16, 141.55, 199.26, 286.81", \
          "33.381, 40.614, 46.948, 55.442, 67.95, 85.79, 93.069, 101.37, 122.55, 150.3, 208.44, 296.32", \
          "39.012, 46.888, 53.785, 62.986, 76.387, 95.204, 102.8, 111.42, 133.23, 161.56, 220.43, 308.87", \
          "39.504, 47.431, 54.375, 63.635, 77.115, 96.021, 103.65, 112.3, 134.17, 162.55, 221.49, 309.99", \
          "40.828, 48.888, 55.953, 65.373, 79.062, 98.21, 105.92, 114.65, 136.69, 165.23, 224.37, 313.02" \
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "4.9731, 6.9886, 8.9144, 11.688, 16.071, 22.72, 25.519, 28.755, 37.152, 48.347, 72.138, 108.44", \
          "6.163, 8.2046, 10.144, 12.93, 17.324, 23.98, 26.781, 30.019, 38.42, 49.618, 73.411, 109.71", \
          "7.7531, 9.8649, 11.844, 14.665, 19.09, 25.771, 28.579, 31.824, 40.235, 51.443, 75.246, 111.55", \
          "10.589, 12.9, 15.001, 17.936, 22.469, 29.24, 32.073, 35.341, 43.794, 55.035, 78.876, 115.21", \
          "12.705, 15.202, 17.425, 20.482, 25.136, 32.014, 34.876, 38.172, 46.677, 57.961, 81.85, 118.22", \
          "15.448, 18.205, 20.611, 23.86, 28.717, 35.779, 38.695, 42.041, 50.641, 62.004, 85.986, 122.42", \
          "19.009, 22.101, 24.763, 28.296, 33.47, 40.838, 43.845, 47.28, 56.048, 67.557, 91.71, 128.27", \
          "23.718, 27.209, 30.2, 34.125, 39.768, 47.62, 50.779, 54.362, 63.422, 75.189, 99.658, 136.45", \
          "29.109, 32.978, 36.305, 40.659, 46.851, 55.314, 58.673, 62.456, 71.92, 84.059, 109, 146.16", \
          "36.095, 40.345, 44.033, 48.875, 55.738, 65.004, 68.639, 72.704, 82.758, 95.464, 121.15, 158.92", \
          "36.72, 40.998, 44.715, 49.597, 56.516, 65.852, 69.512, 73.603, 83.712, 96.471, 122.23, 160.06", \
          "38.408, 42.761, 46.551, 51.537, 58.606, 68.131, 71.858, 76.018, 86.276, 99.183, 125.15, 163.14" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A2 & A1";
        rise_power (power_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "0.24569, 0.24598, 0.24626, 0.24667, 0.24733, 0.24833, 0.24875, 0.24924, 0.25052, 0.25222, 0.25584, 0.26137", \
          "0.24, 0.24015, 0.24034, 0.24064, 0.24119, 0.24209, 0.24248, 0.24294, 0.24416, 0.24581, 0.24937, 0.25486", \
          "0.23967, 0.23946, 0.23938, 0.2394, 0.23962, 0.24021, 0.24051, 0.24088, 0.24192, 0.24342, 0.2468, 0.25216", \
          "0.2467, 0.24549, 0.24464, 0.24378, 0.24299, 0.24254, 0.24252, 0.24257, 0.243, 0.24395, 0.24666, 0.2515", \
          "0.25601, 0.25388, 0.2523, 0.25057, 0.24872, 0.24714, 0.24676, 0.24645, 0.24616, 0.24645, 0.24834, 0.25254", \
          "0.27206, 0.26868, 0.26605, 0.26303, 0.25955, 0.25616, 0.25517, 0.25427, 0.25274, 0.25188, 0.25226, 0.25528", \
          "0.29823, 0.29326, 0.28925, 0.28447, 0.27865, 0.27253, 0.2706, 0.26873, 0.26519, 0.26237, 0.26013, 0.26098", \
          "0.33956, 0.33273, 0.32705, 0.32003, 0.31111, 0.3011, 0.2978, 0.29448, 0.28779, 0.28181, 0.27511, 0.27211", \
          "0.39319, 0.38463, 0.37733, 0.36807, 0.35587, 0.34152, 0.3366, 0.33155, 0.32099, 0.31091, 0.29816, 0.28962", \
          "0.46886, 0.45859, 0.44964, 0.43801, 0.42218, 0.40276, 0.39588, 0.38869, 0.37314, 0.35754, 0.33613, 0.3192", \
          "0.47585, 0.46546, 0.45638, 0.44457, 0.42845, 0.40861, 0.40156, 0.39419, 0.37821, 0.36211, 0.33991, 0.32219", \
          "0.49491, 0.48419, 0.47478, 0.46249, 0.44562, 0.42468, 0.41719, 0.40934, 0.39221, 0.37479, 0.35044, 0.33053" \
          );
        }
        fall_power (power_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "-0.032104, -0.031786, -0.031478, -0.03103, -0.030315, -0.029223, -0.028761, -0.028227, -0.026839, -0.024985, -0.02104, -0.015015", \
          "-0.031646, -0.031464, -0.031253, -0.030908, -0.030304, -0.029317, -0.028887, -0.028382, -0.027051, -0.025245, -0.021357, -0.015375", \
          "-0.029619, -0.029799, -0.029852, -0.029798, -0.029516, -0.028842, -0.028506, -0.028093, -0.026937, -0.025284, -0.021579, -0.01573", \
          "-0.022058, -0.023243, -0.024067, -0.024892, -0.025631, -0.025994, -0.02598, -0.025883, -0.025346, -0.024244, -0.021214, -0.015875", \
          "-0.013333, -0.015437, -0.016999, -0.0187, -0.0205, -0.021993, -0.022342, -0.022605, -0.022789, -0.022345, -0.020143, -0.015446", \
          "0.0014383, -0.0019304, -0.0045438, -0.0075372, -0.01097, -0.014283, -0.015233, -0.016101, -0.017524, -0.018241, -0.017542, -0.01404", \
          "0.025448, 0.020483, 0.016488, 0.011727, 0.0059545, -0.00010611, -0.0019974, -0.0038297, -0.007278, -0.009958, -0.011893, -0.010565", \
          "0.063448, 0.056622, 0.050945, 0.043943, 0.03505, 0.025099, 0.02182, 0.018535, 0.011939, 0.0060788, -0.00032582, -0.0028609", \
          "0.11289, 0.10433, 0.097028, 0.087776, 0.07559, 0.061282, 0.056383, 0.051365, 0.040883, 0.030917, 0.018434, 0.010351", \
          "0.18279, 0.17252, 0.16356, 0.15194, 0.13611, 0.11672, 0.10985, 0.10268, 0.087192, 0.071687, 0.050523, 0.03402", \
          "0.18926, 0.17886, 0.16978, 0.15796, 0.14185, 0.12204, 0.115, 0.10765, 0.091729, 0.075732, 0.053771, 0.036468", \
          "0.20689, 0.19616, 0.18675, 0.17445, 0.15758, 0.13667, 0.12919, 0.12135, 0.10428, 0.086957, 0.062837, 0.043345" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2 & !A1";
        cell_rise (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "6.6869, 8.9333, 11.066, 14.126, 18.945, 26.238, 29.305, 32.851, 42.046, 54.3, 80.331, 120.04", \
          "8.2168, 10.65, 12.903, 16.082, 21.019, 28.415, 31.511, 35.084, 44.329, 56.625, 82.703, 122.45", \
          "9.8176, 12.56, 15.032, 18.442, 23.626, 31.252, 34.416, 38.053, 47.42, 59.818, 86.017, 125.85", \
          "12.114, 15.384, 18.268, 22.155, 27.898, 36.097, 39.441, 43.254, 52.966, 65.673, 92.251, 132.37", \
          "13.64, 17.252, 20.419, 24.654, 30.837, 39.529, 43.036, 47.014, 57.063, 70.087, 97.076, 137.52", \
          "15.548, 19.546, 23.039, 27.686, 34.417, 43.762, 47.495, 51.706, 62.253, 75.765, 103.42, 144.42", \
          "18.014, 22.448, 26.305, 31.419, 38.79, 48.94, 52.965, 57.485, 68.714, 82.935, 111.62, 153.54", \
          "21.328, 26.27, 30.538, 36.173, 44.264, 55.353, 59.731, 64.634, 76.74, 91.924, 122.11, 165.48", \
          "25.215, 30.685, 35.365, 41.504, 50.28, 62.27, 66.995, 72.279, 85.29, 101.52, 133.44, 178.63", \
          "30.365, 36.479, 41.639, 48.344, 57.859, 70.804, 75.898, 81.591, 95.595, 113.01, 147.05, 194.64", \
          "30.83, 37, 42.201, 48.954, 58.529, 71.55, 76.673, 82.399, 96.482, 114, 148.21, 196.01", \
          "32.09, 38.411, 43.722, 50.601, 60.334, 73.555, 78.756, 84.567, 98.859, 116.63, 151.32, 199.68" \
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "3.9001, 4.9384, 5.9143, 7.305, 9.4836, 12.768, 14.147, 15.74, 19.867, 25.363, 37.032, 54.826", \
          "5.1293, 6.3755, 7.491, 9.0236, 11.348, 14.762, 16.179, 17.807, 22, 27.552, 39.285, 57.124", \
          "6.1556, 7.7319, 9.0895, 10.888, 13.506, 17.206, 18.709, 20.42, 24.774, 30.464, 42.363, 60.324", \
          "7.1471, 9.2695, 11.061, 13.373, 16.618, 20.992, 22.713, 24.642, 29.434, 35.528, 47.94, 66.302", \
          "7.5405, 10.013, 12.092, 14.763, 18.476, 23.399, 25.307, 27.43, 32.63, 39.122, 52.073, 70.884", \
          "7.8261, 10.696, 13.103, 16.189, 20.463, 26.08, 28.238, 30.623, 36.397, 43.48, 57.277, 76.836", \
          "7.9853, 11.312, 14.086, 17.635, 22.544, 28.983, 31.447, 34.161, 40.687, 48.583, 63.628, 84.374", \
          "8.0011, 11.872, 15.067, 19.132, 24.742, 32.103, 34.922, 38.025, 45.467, 54.412, 71.187, 93.721", \
          "7.8789, 12.331, 15.956, 20.527, 26.801, 35.026, 38.18, 41.655, 49.999, 60.024, 78.703, 103.38", \
          "7.6093, 12.784, 16.922, 22.072, 29.069, 38.2, 41.702, 45.565, 54.862, 66.065, 86.947, 114.3", \
          "7.5815, 12.819, 17.002, 22.201, 29.257, 38.46, 41.99, 45.883, 55.256, 66.553, 87.616, 115.2", \
          "7.5039, 12.913, 17.215, 22.544, 29.758, 39.151, 42.752, 46.725, 56.294, 67.836, 89.375, 117.57" \
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "9.7676, 14.598, 19.216, 25.869, 36.382, 52.33, 59.045, 66.809, 86.953, 113.81, 170.88, 257.96", \
          "10.923, 15.78, 20.411, 27.074, 37.597, 53.551, 60.267, 68.033, 88.18, 115.04, 172.12, 259.2", \
          "12.469, 17.401, 22.07, 28.766, 39.317, 55.292, 62.014, 69.785, 89.941, 116.81, 173.89, 260.98", \
          "15.208, 20.371, 25.167, 31.975, 42.626, 58.681, 65.424, 73.214, 93.404, 120.3, 177.41, 264.52", \
          "17.217, 22.612, 27.547, 34.482, 45.251, 61.403, 68.173, 75.987, 96.222, 123.15, 180.31, 267.44", \
          "19.762, 25.505, 30.661, 37.81, 48.785, 65.113, 71.932, 79.791, 100.11, 127.11, 184.34, 271.52", \
          "22.955, 29.182, 34.67, 42.158, 53.479, 70.114, 77.021, 84.963, 105.43, 132.56, 189.93, 277.22", \
          "26.996, 33.848, 39.802, 47.799, 59.673, 76.828, 83.887, 91.976, 112.72, 140.08, 197.73, 285.22", \
          "31.418, 38.91, 45.383, 53.984, 66.561, 84.421, 91.696, 99.994, 121.15, 148.86, 206.94, 294.74", \
          "36.921, 45.1, 52.175, 61.525, 75.035, 93.897, 101.49, 110.11, 131.89, 160.18, 218.96, 307.3", \
          "37.403, 45.636, 52.761, 62.174, 75.767, 94.721, 102.35, 110.99, 132.84, 161.18, 220.03, 308.43", \
          "38.701, 47.075, 54.329, 63.911, 77.724, 96.927, 104.63, 113.36, 135.38, 163.87, 222.92, 311.47" \
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "3.9116, 5.9346, 7.8664, 10.649, 15.044, 21.712, 24.519, 27.764, 36.185, 47.413, 71.271, 107.67", \
          "5.0708, 7.1327, 9.0829, 11.88, 16.288, 22.964, 25.773, 29.021, 37.446, 48.676, 72.538, 108.94", \
          "6.5897, 8.7529, 10.755, 13.594, 18.039, 24.743, 27.56, 30.814, 39.25, 50.49, 74.361, 110.77", \
          "9.241, 11.677, 13.833, 16.811, 21.379, 28.183, 31.026, 34.305, 42.785, 54.06, 77.97, 114.41", \
          "11.19, 13.869, 16.177, 19.301, 24.009, 30.929, 33.805, 37.113, 45.648, 56.967, 80.927, 117.4", \
          "13.701, 16.706, 19.238, 22.589, 27.528, 34.651, 37.585, 40.948, 49.582, 60.984, 85.038, 121.57", \
          "16.956, 20.363, 23.2, 26.883, 32.181, 39.642, 42.674, 46.131, 54.944, 66.497, 90.727, 127.39", \
          "21.269, 25.137, 28.356, 32.49, 38.318, 46.312, 49.509, 53.125, 62.247, 74.07, 98.624, 135.53", \
          "26.23, 30.519, 34.12, 38.741, 45.185, 53.852, 57.265, 61.097, 70.649, 82.862, 107.9, 145.18", \
          "32.695, 37.393, 41.395, 46.562, 53.756, 63.307, 67.02, 71.157, 81.34, 94.15, 119.97, 157.86", \
          "33.274, 38.003, 42.036, 47.247, 54.504, 64.133, 67.873, 72.038, 82.279, 95.146, 121.04, 159", \
          "34.841, 39.649, 43.763, 49.09, 56.513, 66.349, 70.162, 74.402, 84.803, 97.826, 123.93, 162.06" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A2 & !A1";
        rise_power (power_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "0.2023, 0.20258, 0.20287, 0.2033, 0.204, 0.20506, 0.20551, 0.20603, 0.20739, 0.2092, 0.21306, 0.21896", \
          "0.19732, 0.19731, 0.19742, 0.19768, 0.19821, 0.19913, 0.19954, 0.20003, 0.20132, 0.20308, 0.20688, 0.21273", \
          "0.19725, 0.19655, 0.1962, 0.196, 0.19607, 0.19659, 0.19688, 0.19726, 0.19835, 0.19995, 0.20356, 0.20928", \
          "0.20589, 0.20355, 0.20203, 0.20056, 0.19925, 0.19848, 0.1984, 0.19841, 0.1988, 0.1998, 0.20271, 0.20793", \
          "0.21678, 0.21316, 0.21063, 0.208, 0.20535, 0.20322, 0.20272, 0.20232, 0.20192, 0.20221, 0.20427, 0.20885", \
          "0.23478, 0.2296, 0.22576, 0.22155, 0.21694, 0.2127, 0.21152, 0.21045, 0.2087, 0.20777, 0.20829, 0.21169", \
          "0.26288, 0.25596, 0.25057, 0.24436, 0.23711, 0.22982, 0.2276, 0.22549, 0.22158, 0.21861, 0.21647, 0.21772", \
          "0.30556, 0.29685, 0.28977, 0.28122, 0.27067, 0.25925, 0.25558, 0.25194, 0.24476, 0.23853, 0.23191, 0.22939", \
          "0.35933, 0.34912, 0.34054, 0.32983, 0.31601, 0.30019, 0.29486, 0.28946, 0.27835, 0.268, 0.25535, 0.24743", \
          "0.4336, 0.42203, 0.41204, 0.3992, 0.38197, 0.36122, 0.35396, 0.34645, 0.3304, 0.31459, 0.29346, 0.27741", \
          "0.44041, 0.42874, 0.41865, 0.40565, 0.38815, 0.367, 0.35959, 0.35189, 0.33542, 0.31914, 0.29723, 0.28042", \
          "0.45892, 0.447, 0.43664, 0.42323, 0.40505, 0.38286, 0.37503, 0.36687, 0.34928, 0.3317, 0.30771, 0.28879" \
          );
        }
        fall_power (power_template_12x12) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 217, 294, 301, 320");
          index_2 ("0.17192, 0.402, 0.622, 0.939, 1.44, 2.2, 2.52, 2.89, 3.85, 5.13, 7.85, 12");
          values ( \
          "-0.032065, -0.031747, -0.031438, -0.030989, -0.030272, -0.029178, -0.028715, -0.02818, -0.026789, -0.02493, -0.020977, -0.014939", \
          "-0.031617, -0.031436, -0.031225, -0.030879, -0.030275, -0.029286, -0.028855, -0.02835, -0.027016, -0.025206, -0.02131, -0.015315", \
          "-0.029594, -0.029777, -0.029833, -0.029781, -0.029501, -0.028827, -0.028492, -0.028078, -0.026921, -0.025265, -0.021553, -0.015693", \
          "-0.022015, -0.02321, -0.024043, -0.024877, -0.025625, -0.025996, -0.025985, -0.02589, -0.025357, -0.024257, -0.021225, -0.015878", \
          "-0.013255, -0.015378, -0.016953, -0.018669, -0.020487, -0.021998, -0.022352, -0.02262, -0.022813, -0.022376, -0.020178, -0.015478", \
          "0.0015832, -0.0018132, -0.0044483, -0.0074671, -0.01093, -0.014274, -0.015234, -0.016112, -0.017554, -0.018286, -0.017603, -0.014107", \
          "0.025712, 0.020708, 0.01668, 0.01188, 0.0060592, -5.3862e-05, -0.0019622, -0.0038115, -0.0072938, -0.010004, -0.011976, -0.01067", \
          "0.063911, 0.057031, 0.051309, 0.044251, 0.035286, 0.025252, 0.021945, 0.018632, 0.011978, 0.006063, -0.00041217, -0.0029995", \
          "0.11362, 0.10499, 0.097633, 0.088307, 0.076024, 0.061601, 0.056661, 0.051602, 0.041032, 0.03098, 0.018379, 0.010202", \
          "0.1839, 0.17355, 0.16453, 0.15281, 0.13686, 0.11731, 0.11039, 0.10316, 0.087545, 0.071911, 0.050563, 0.033901", \
          "0.19041, 0.17993, 0.17077, 0.15887, 0.14263, 0.12266, 0.11556, 0.10815, 0.092103, 0.075973, 0.053822, 0.036354", \
          "0.20814, 0.19732, 0.18784, 0.17545, 0.15844, 0.13736, 0.12983, 0.12192, 0.10471, 0.087247, 0.062921, 0.043246" \
          );
        }
      }
    }
  }

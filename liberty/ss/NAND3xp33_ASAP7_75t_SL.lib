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
    cell_leakage_power : 15717;
    leakage_power () {
      when : "!A & !B & !C";
      value : 3499;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 5556.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 5557.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 13540;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 5536.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 13331;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 13230;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 65485;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45239;
      rise_capacitance : 0.43805;
      fall_capacitance : 0.46672;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & !C";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.063527, -0.06337, -0.063186, -0.06293, -0.062568, -0.062143, -0.061785, -0.061641");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.077905, 0.077798, 0.077672, 0.077477, 0.077089, 0.076296, 0.07469, 0.073105");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & C";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.063094, -0.062985, -0.062856, -0.062699, -0.06249, -0.062264, -0.062055, -0.061906");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.077702, 0.077536, 0.077331, 0.076972, 0.076267, 0.07486, 0.072122, 0.069789");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "B & !C";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.0091418, -0.008854, -0.0085203, -0.0080327, -0.0073608, -0.0065463, -0.0057974, -0.0054486");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.07778, 0.07762, 0.077426, 0.077081, 0.076374, 0.074921, 0.071956, 0.069015");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42604;
      rise_capacitance : 0.42488;
      fall_capacitance : 0.42719;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !C";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.048521, -0.048564, -0.048658, -0.048893, -0.049378, -0.050338, -0.052243, -0.054137");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.048257, 0.048225, 0.048229, 0.048329, 0.048752, 0.050091, 0.053191, 0.056146");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & C";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.048021, -0.048026, -0.048025, -0.048033, -0.048017, -0.047916, -0.047613, -0.047252");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.05391, 0.051559, 0.050819, 0.05053, 0.05061, 0.051112, 0.052262, 0.053442");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !C";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.050013, -0.050228, -0.050573, -0.051209, -0.052105, -0.052777, -0.052758, -0.052601");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.063752, 0.064048, 0.064466, 0.065074, 0.065529, 0.065045, 0.062767, 0.060539");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44624;
      rise_capacitance : 0.45482;
      fall_capacitance : 0.43765;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !B";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.04734, -0.047331, -0.047337, -0.047388, -0.047479, -0.047581, -0.04761, -0.047546");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.048067, 0.047684, 0.047583, 0.047612, 0.047808, 0.048229, 0.048866, 0.049347");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & B";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.047215, -0.047203, -0.047188, -0.04718, -0.047149, -0.047037, -0.046746, -0.046404");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.052862, 0.050806, 0.050108, 0.049926, 0.050184, 0.050931, 0.052366, 0.053707");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !B";
        rise_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.047717, -0.047741, -0.047783, -0.047867, -0.047943, -0.047898, -0.04761, -0.047253");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.8, 10, 20, 40, 80, 160, 320, 480");
          values ("0.050418, 0.049391, 0.049166, 0.049296, 0.049784, 0.050631, 0.051996, 0.053239");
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
        cell_rise (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "6.3846, 7.9275, 11.505, 14.837, 19.848, 27.582, 39.367, 57.467, 85.272", \
          "7.6146, 9.274, 13.013, 16.43, 21.517, 29.316, 41.153, 59.29, 87.123", \
          "9.0662, 10.956, 15.043, 18.659, 23.935, 31.903, 43.878, 62.121, 90.031", \
          "10.982, 13.31, 18.141, 22.231, 27.998, 36.441, 48.832, 67.416, 95.587", \
          "12.095, 14.728, 20.118, 24.599, 30.802, 39.703, 52.524, 71.482, 99.955", \
          "13.322, 16.309, 22.374, 27.357, 34.154, 43.719, 57.208, 76.782, 105.77", \
          "14.711, 18.1, 24.941, 30.525, 38.073, 48.536, 62.999, 83.535, 113.39", \
          "16.372, 20.218, 27.931, 34.2, 42.641, 54.244, 70.037, 91.999, 123.24", \
          "18.431, 22.804, 31.475, 38.488, 47.915, 60.838, 78.292, 102.19, 135.46", \
          "21.135, 26.152, 35.919, 43.739, 54.226, 68.606, 88.005, 114.36, 150.47", \
          "23.123, 28.592, 39.088, 47.414, 58.544, 73.809, 94.426, 122.42, 160.54", \
          "25.505, 31.5, 42.814, 51.68, 63.476, 79.638, 101.5, 131.23, 171.61" \
          );
        }
        cell_fall (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.0439, 8.9671, 13.442, 17.62, 23.911, 33.626, 48.439, 71.192, 106.15", \
          "8.0854, 10.107, 14.714, 18.96, 25.31, 35.076, 49.927, 72.709, 107.69", \
          "9.3353, 11.56, 16.463, 20.87, 27.369, 37.265, 52.219, 75.079, 110.12", \
          "10.985, 13.619, 19.187, 24, 30.904, 41.176, 56.45, 79.563, 114.79", \
          "11.918, 14.848, 20.942, 26.107, 33.388, 44.038, 59.651, 83.049, 118.5", \
          "12.904, 16.183, 22.935, 28.57, 36.386, 47.606, 63.765, 87.643, 123.48", \
          "13.957, 17.634, 25.159, 31.381, 39.904, 51.932, 68.919, 93.574, 130.08", \
          "15.132, 19.259, 27.663, 34.575, 43.975, 57.076, 75.252, 101.11, 138.71", \
          "16.494, 21.129, 30.497, 38.172, 48.577, 62.981, 82.716, 110.29, 149.59", \
          "18.189, 23.428, 33.879, 42.386, 53.894, 69.795, 91.45, 121.31, 163.09", \
          "19.397, 25.051, 36.208, 45.23, 57.415, 74.246, 97.147, 128.6, 172.22", \
          "20.821, 26.951, 38.885, 48.453, 61.334, 79.119, 103.33, 136.52, 182.27" \
          );
        }
        rise_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.946, 11.31, 19.197, 26.591, 37.75, 55.008, 81.34, 121.81, 183.99", \
          "9.273, 12.647, 20.542, 27.941, 39.102, 56.362, 82.696, 123.16, 185.35", \
          "11.36, 14.765, 22.69, 30.1, 41.271, 58.538, 84.877, 125.35, 187.54", \
          "15.373, 18.877, 26.907, 34.362, 45.567, 62.86, 89.219, 129.7, 191.9", \
          "18.572, 22.183, 30.335, 37.843, 49.092, 66.419, 92.802, 133.3, 195.52", \
          "22.926, 26.71, 35.069, 42.674, 54.003, 71.394, 97.824, 138.36, 200.59", \
          "28.836, 32.877, 41.574, 49.346, 60.82, 78.329, 104.85, 145.45, 207.73", \
          "36.933, 41.333, 50.551, 58.604, 70.331, 88.057, 114.75, 155.47, 217.84", \
          "47.897, 52.753, 62.712, 71.201, 83.346, 101.45, 128.44, 169.4, 231.94", \
          "63.038, 68.432, 79.373, 88.505, 101.31, 120.04, 147.57, 188.96, 251.82", \
          "74.412, 80.14, 91.756, 101.37, 114.7, 133.95, 161.95, 203.74, 266.9", \
          "88.152, 94.22, 106.57, 116.73, 130.7, 150.62, 179.25, 221.57, 285.16" \
          );
        }
        fall_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "11.749, 15.992, 25.94, 35.27, 49.348, 71.122, 104.35, 155.4, 233.86", \
          "12.881, 17.124, 27.074, 36.404, 50.482, 72.257, 105.48, 156.54, 235", \
          "14.699, 18.946, 28.9, 38.231, 52.311, 74.086, 107.31, 158.37, 236.83", \
          "18.307, 22.569, 32.539, 41.876, 55.961, 77.74, 110.97, 162.03, 240.49", \
          "21.274, 25.557, 35.547, 44.893, 58.985, 80.769, 114, 165.06, 243.53", \
          "25.414, 29.737, 39.769, 49.132, 63.237, 85.032, 118.27, 169.34, 247.81", \
          "31.168, 35.571, 45.686, 55.083, 69.215, 91.03, 124.28, 175.36, 253.84", \
          "39.191, 43.757, 54.037, 63.504, 77.69, 99.546, 132.83, 183.93, 262.42", \
          "50.118, 55.005, 65.617, 75.221, 89.514, 111.45, 144.79, 195.93, 274.45", \
          "64.995, 70.531, 81.808, 91.689, 106.2, 128.3, 161.76, 212.98, 291.55", \
          "75.845, 82.029, 93.972, 104.13, 118.85, 141.12, 174.7, 226, 304.63", \
          "88.466, 95.619, 108.56, 119.13, 134.18, 156.69, 190.44, 241.87, 320.58" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.22723, 0.22709, 0.22689, 0.22675, 0.22656, 0.22631, 0.22594, 0.2254, 0.22458", \
          "0.22807, 0.22751, 0.22679, 0.2264, 0.22602, 0.2256, 0.22511, 0.22448, 0.22359", \
          "0.2338, 0.23217, 0.23003, 0.22893, 0.22791, 0.22697, 0.22608, 0.22515, 0.22406", \
          "0.25473, 0.2506, 0.24468, 0.24145, 0.23843, 0.23572, 0.2334, 0.23139, 0.22951", \
          "0.27741, 0.27132, 0.26208, 0.25675, 0.25164, 0.24696, 0.24297, 0.23963, 0.23676", \
          "0.31374, 0.30528, 0.29159, 0.28324, 0.27487, 0.26695, 0.26008, 0.25435, 0.24963", \
          "0.36971, 0.35862, 0.3395, 0.32707, 0.31399, 0.30106, 0.28942, 0.27955, 0.27149", \
          "0.45427, 0.44045, 0.41519, 0.39768, 0.37827, 0.35801, 0.33888, 0.32205, 0.3081", \
          "0.57751, 0.56114, 0.52955, 0.50633, 0.4792, 0.44922, 0.41926, 0.39155, 0.36778", \
          "0.75702, 0.73836, 0.70069, 0.67148, 0.63561, 0.59362, 0.54899, 0.5052, 0.46572", \
          "0.89602, 0.8762, 0.83526, 0.80263, 0.76149, 0.71172, 0.65688, 0.60105, 0.54895", \
          "1.0668, 1.046, 1.002, 0.96617, 0.9198, 0.86198, 0.79595, 0.72613, 0.65855" \
          );
        }
        fall_power (power_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "-0.023958, -0.023967, -0.023712, -0.023377, -0.022823, -0.021926, -0.02053, -0.018363, -0.015018", \
          "-0.024761, -0.025597, -0.026168, -0.026169, -0.025874, -0.025173, -0.023916, -0.021846, -0.018567", \
          "-0.018917, -0.02158, -0.024281, -0.025246, -0.025741, -0.02566, -0.024858, -0.023111, -0.020057", \
          "0.0045368, -0.0017478, -0.0096337, -0.01334, -0.016287, -0.018276, -0.019079, -0.018522, -0.016313", \
          "0.02921, 0.020456, 0.0083508, 0.0020753, -0.0033788, -0.0076416, -0.010312, -0.0112, -0.010051", \
          "0.067511, 0.056048, 0.038667, 0.028791, 0.019541, 0.011589, 0.0057101, 0.002229, 0.0014129", \
          "0.12489, 0.11069, 0.087251, 0.072726, 0.058134, 0.044557, 0.033431, 0.025463, 0.021098", \
          "0.20968, 0.19289, 0.16299, 0.14291, 0.12133, 0.099695, 0.080409, 0.06496, 0.05434", \
          "0.33133, 0.31227, 0.2761, 0.25003, 0.22018, 0.18805, 0.15712, 0.13007, 0.10906", \
          "0.50671, 0.48574, 0.44382, 0.4117, 0.37276, 0.32794, 0.28143, 0.23736, 0.19981", \
          "0.6418, 0.6199, 0.57498, 0.5395, 0.49519, 0.4423, 0.38508, 0.32834, 0.27757", \
          "0.80736, 0.78464, 0.73704, 0.69843, 0.64888, 0.58771, 0.51884, 0.44748, 0.38054" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.1756, 8.7049, 12.262, 15.581, 20.577, 28.29, 40.047, 58.105, 85.848", \
          "8.5108, 10.131, 13.82, 17.21, 22.272, 30.042, 41.845, 59.938, 87.705", \
          "10.166, 11.972, 15.951, 19.513, 24.741, 32.663, 44.593, 62.784, 90.625", \
          "12.521, 14.688, 19.295, 23.269, 28.932, 37.287, 49.602, 68.114, 96.204", \
          "15.727, 18.441, 24.097, 28.848, 35.426, 44.796, 58.128, 77.573, 106.45", \
          "17.811, 20.851, 27.161, 32.432, 39.673, 49.854, 64.079, 84.427, 114.13", \
          "20.441, 23.844, 30.875, 36.734, 44.757, 55.957, 71.398, 93.073, 124.08", \
          "23.839, 27.646, 35.452, 41.936, 50.812, 63.183, 80.128, 103.59, 136.51", \
          "28.43, 32.714, 41.375, 48.522, 58.3, 71.945, 90.632, 116.34, 151.91", \
          "31.856, 36.467, 45.681, 53.233, 63.548, 77.956, 97.724, 124.92, 162.34", \
          "35.99, 40.975, 50.798, 58.775, 69.635, 84.809, 105.67, 134.43, 173.93" \
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.7855, 9.6869, 14.13, 18.287, 24.55, 34.227, 48.983, 71.651, 106.48", \
          "8.3824, 10.33, 14.841, 19.035, 25.334, 35.042, 49.823, 72.511, 107.35", \
          "9.1607, 11.208, 15.868, 20.145, 26.522, 36.3, 51.139, 73.869, 108.74", \
          "10.258, 12.54, 17.57, 22.066, 28.657, 38.63, 53.63, 76.488, 111.46", \
          "11.469, 14.212, 20.036, 25.047, 32.173, 42.67, 58.131, 81.367, 116.63", \
          "11.982, 15.055, 21.488, 26.925, 34.525, 45.514, 61.438, 85.074, 120.65", \
          "12.347, 15.821, 23.023, 29.022, 37.278, 48.992, 65.635, 89.928, 126.06", \
          "12.494, 16.438, 24.551, 31.243, 40.343, 53.041, 70.726, 96.036, 133.07", \
          "12.355, 16.858, 26.046, 33.562, 43.698, 57.666, 76.789, 103.6, 142.07", \
          "12.111, 16.991, 26.889, 34.945, 45.764, 60.596, 80.743, 108.69, 148.31", \
          "11.726, 17.031, 27.712, 36.352, 47.909, 63.684, 84.982, 114.26, 155.29" \
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "10.3, 13.677, 21.593, 29.014, 40.211, 57.527, 83.949, 124.55, 186.94", \
          "11.577, 14.963, 22.888, 30.313, 41.514, 58.833, 85.256, 125.86, 188.25", \
          "13.628, 17.029, 24.972, 32.405, 43.612, 60.936, 87.363, 127.97, 190.37", \
          "17.691, 21.133, 29.122, 36.576, 47.799, 65.137, 91.574, 132.19, 194.59", \
          "25.668, 29.229, 37.353, 44.866, 56.137, 73.512, 99.977, 140.61, 203.02", \
          "32.1, 35.799, 44.074, 51.653, 62.979, 80.396, 106.89, 147.55, 209.98", \
          "41.037, 44.986, 53.539, 61.241, 72.667, 90.161, 116.71, 157.41, 219.86", \
          "53.153, 57.558, 66.621, 74.549, 86.157, 103.79, 130.45, 171.22, 233.73", \
          "69.567, 74.82, 84.84, 93.193, 105.15, 123.05, 149.91, 190.81, 253.42", \
          "81.5, 87.548, 98.472, 107.23, 119.51, 137.68, 164.72, 205.77, 268.47", \
          "95.365, 102.54, 114.76, 124.1, 136.87, 155.41, 182.73, 223.97, 286.81" \
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "11.186, 15.409, 25.314, 34.602, 48.62, 70.301, 103.39, 154.24, 232.38", \
          "12.256, 16.474, 26.367, 35.645, 49.648, 71.309, 104.37, 155.18, 233.29", \
          "13.983, 18.193, 28.067, 37.328, 51.306, 72.934, 105.95, 156.7, 234.75", \
          "17.436, 21.629, 31.465, 40.692, 54.623, 76.184, 109.11, 159.75, 237.66", \
          "24.343, 28.502, 38.262, 47.421, 61.257, 82.683, 115.43, 165.85, 243.49", \
          "30.041, 34.172, 43.869, 52.973, 66.73, 88.045, 120.64, 170.88, 248.3", \
          "38.157, 42.248, 51.855, 60.88, 74.525, 95.682, 128.07, 178.04, 255.15", \
          "49.553, 53.588, 63.07, 71.983, 85.47, 106.41, 138.5, 188.1, 264.77", \
          "65.784, 69.74, 79.042, 87.797, 101.06, 121.68, 153.36, 202.42, 278.48", \
          "78.216, 82.111, 91.277, 99.909, 113, 133.38, 164.74, 213.4, 288.97", \
          "93.411, 97.232, 106.23, 114.71, 127.59, 147.68, 178.64, 226.81, 301.8" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.26684, 0.26678, 0.26673, 0.26674, 0.26679, 0.2669, 0.26713, 0.26751, 0.26813", \
          "0.26967, 0.2692, 0.26852, 0.26815, 0.26784, 0.26764, 0.2676, 0.26778, 0.26824", \
          "0.27804, 0.2766, 0.2743, 0.27293, 0.2716, 0.27043, 0.26956, 0.26906, 0.26902", \
          "0.30303, 0.29947, 0.2933, 0.28927, 0.28505, 0.28092, 0.27734, 0.27454, 0.27268", \
          "0.36772, 0.36082, 0.34776, 0.33838, 0.32766, 0.31615, 0.30503, 0.29521, 0.28735", \
          "0.42727, 0.41847, 0.40113, 0.38807, 0.37248, 0.35486, 0.33688, 0.32007, 0.30578", \
          "0.51613, 0.50546, 0.48364, 0.46647, 0.44507, 0.41962, 0.39212, 0.36481, 0.34014", \
          "0.64463, 0.63227, 0.60618, 0.58484, 0.55721, 0.52268, 0.48321, 0.4415, 0.40135", \
          "0.83092, 0.81709, 0.78715, 0.76185, 0.72795, 0.68366, 0.63018, 0.57004, 0.50821", \
          "0.97483, 0.96028, 0.92836, 0.90094, 0.86357, 0.8136, 0.75145, 0.67908, 0.60172", \
          "1.1515, 1.1363, 1.1026, 1.0733, 1.0327, 0.9772, 0.90634, 0.82101, 0.72626" \
          );
        }
        fall_power (power_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "-0.022955, -0.02292, -0.022718, -0.022473, -0.022069, -0.021413, -0.020385, -0.018788, -0.016318", \
          "-0.022695, -0.023131, -0.023501, -0.023526, -0.023348, -0.022872, -0.021981, -0.02048, -0.018079", \
          "-0.017463, -0.019085, -0.021027, -0.021847, -0.022365, -0.02247, -0.022023, -0.02085, -0.018679", \
          "0.0034344, -0.00095957, -0.0070893, -0.010273, -0.013012, -0.015076, -0.016208, -0.01624, -0.014945", \
          "0.064121, 0.054924, 0.040184, 0.031327, 0.022654, 0.014817, 0.0086339, 0.0044877, 0.0026409", \
          "0.12222, 0.1101, 0.089341, 0.075964, 0.06208, 0.04868, 0.037215, 0.028471, 0.022928", \
          "0.2103, 0.19517, 0.16759, 0.14858, 0.12768, 0.10616, 0.086395, 0.069937, 0.057861", \
          "0.33895, 0.32098, 0.28641, 0.26106, 0.2316, 0.19931, 0.16753, 0.13903, 0.11606", \
          "0.52657, 0.50607, 0.46475, 0.43278, 0.39363, 0.34801, 0.29998, 0.25365, 0.21327", \
          "0.67194, 0.65015, 0.6052, 0.56945, 0.52445, 0.47023, 0.41088, 0.35119, 0.29683", \
          "0.85063, 0.8277, 0.77943, 0.74007, 0.68929, 0.62614, 0.55439, 0.4792, 0.40768" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.9377, 9.4619, 13.013, 16.33, 21.323, 29.035, 40.791, 58.847, 86.588", \
          "9.3511, 10.953, 14.621, 18.004, 23.06, 30.827, 42.628, 60.719, 88.486", \
          "11.148, 12.908, 16.832, 20.372, 25.586, 33.501, 45.429, 63.621, 91.464", \
          "13.83, 15.891, 20.358, 24.268, 29.885, 38.214, 50.522, 69.039, 97.14", \
          "17.784, 20.289, 25.634, 30.215, 36.646, 45.911, 59.189, 78.627, 107.53", \
          "20.527, 23.291, 29.169, 34.185, 41.187, 51.172, 65.276, 85.577, 115.29", \
          "24.124, 27.172, 33.627, 39.126, 46.784, 57.651, 72.844, 94.383, 125.37", \
          "28.906, 32.267, 39.332, 45.334, 53.692, 65.543, 82.044, 105.2, 137.98", \
          "35.492, 39.216, 46.948, 53.475, 62.557, 75.455, 93.427, 118.55, 153.74", \
          "40.456, 44.426, 52.585, 59.43, 68.939, 82.453, 101.32, 127.71, 164.55", \
          "46.473, 50.726, 59.353, 66.53, 76.47, 90.594, 110.35, 138.05, 176.71" \
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "8.2951, 10.186, 14.612, 18.758, 25.009, 34.671, 49.408, 72.047, 106.83", \
          "8.5775, 10.493, 14.957, 19.126, 25.401, 35.085, 49.841, 72.496, 107.29", \
          "8.9275, 10.897, 15.447, 19.666, 25.991, 35.722, 50.517, 73.204, 108.02", \
          "9.3382, 11.445, 16.217, 20.571, 27.029, 36.887, 51.79, 74.563, 109.45", \
          "9.4536, 11.859, 17.147, 21.837, 28.647, 38.847, 54.053, 77.075, 112.15", \
          "9.1503, 11.786, 17.5, 22.486, 29.622, 40.157, 55.672, 78.959, 114.25", \
          "8.3839, 11.309, 17.586, 22.984, 30.595, 41.643, 57.654, 81.381, 117.03", \
          "6.9419, 10.209, 17.179, 23.11, 31.363, 43.144, 59.904, 84.333, 120.58", \
          "4.5144, 8.1823, 15.979, 22.569, 31.653, 44.431, 62.276, 87.788, 125.02", \
          "2.4982, 6.4284, 14.768, 21.797, 31.447, 44.932, 63.586, 89.948, 128", \
          "-0.069732, 4.1477, 13.077, 20.583, 30.856, 45.136, 64.729, 92.121, 131.2" \
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "12.435, 15.805, 23.709, 31.12, 42.305, 59.603, 85.999, 126.56, 188.89", \
          "13.767, 17.139, 25.043, 32.455, 43.64, 60.939, 87.334, 127.9, 190.23", \
          "15.911, 19.285, 27.192, 34.606, 45.792, 63.091, 89.487, 130.05, 192.38", \
          "20.175, 23.559, 31.479, 38.898, 50.089, 67.392, 93.791, 134.36, 196.69", \
          "28.611, 32.036, 40.005, 47.447, 58.657, 75.975, 102.39, 142.96, 205.3", \
          "35.479, 38.959, 46.993, 54.465, 65.7, 83.038, 109.46, 150.05, 212.4", \
          "45.117, 48.707, 56.872, 64.405, 75.691, 93.07, 119.52, 160.13, 222.49", \
          "58.366, 62.175, 70.601, 78.254, 89.64, 107.1, 133.61, 174.26, 236.66", \
          "76.661, 80.911, 89.862, 97.759, 109.35, 126.97, 153.6, 194.34, 256.79", \
          "90.219, 94.909, 104.38, 112.52, 124.31, 142.1, 168.85, 209.67, 272.18", \
          "106.25, 111.6, 121.86, 130.36, 142.46, 160.48, 187.41, 228.36, 290.97" \
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "10.576, 14.782, 24.658, 33.928, 47.925, 69.583, 102.64, 153.45, 231.54", \
          "11.638, 15.817, 25.65, 34.894, 48.864, 70.498, 103.54, 154.33, 232.41", \
          "13.351, 17.487, 27.25, 36.451, 50.38, 71.974, 104.98, 155.75, 233.8", \
          "16.777, 20.826, 30.45, 39.567, 53.411, 74.927, 107.86, 158.58, 236.6", \
          "23.629, 27.505, 36.85, 45.797, 59.473, 80.831, 113.63, 164.24, 242.18", \
          "29.282, 33.015, 42.13, 50.937, 64.474, 85.702, 118.39, 168.91, 246.79", \
          "37.333, 40.863, 49.65, 58.258, 71.596, 92.639, 125.17, 175.57, 253.35", \
          "48.638, 51.883, 60.21, 68.539, 81.598, 102.38, 134.7, 184.91, 262.56", \
          "64.74, 67.579, 75.25, 83.181, 95.844, 116.26, 148.26, 198.22, 275.68", \
          "77.074, 79.601, 86.77, 94.396, 106.75, 126.88, 158.64, 208.42, 285.74", \
          "92.148, 94.295, 100.85, 108.1, 120.09, 139.87, 171.34, 220.88, 298.02" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.31581, 0.31573, 0.31562, 0.31557, 0.31555, 0.31556, 0.31563, 0.31578, 0.31604", \
          "0.31872, 0.31818, 0.31736, 0.3169, 0.31648, 0.31614, 0.31591, 0.31583, 0.31592", \
          "0.32766, 0.32603, 0.32341, 0.32183, 0.32027, 0.31885, 0.3177, 0.31687, 0.3164", \
          "0.35471, 0.35072, 0.34379, 0.33925, 0.33447, 0.32976, 0.32558, 0.32218, 0.31968", \
          "0.42523, 0.41751, 0.4029, 0.3924, 0.38038, 0.36743, 0.35486, 0.34364, 0.33446", \
          "0.49028, 0.48045, 0.46107, 0.44647, 0.42902, 0.40926, 0.38905, 0.37004, 0.35369", \
          "0.58744, 0.57553, 0.55116, 0.53197, 0.50806, 0.47958, 0.44876, 0.41805, 0.39013", \
          "0.72803, 0.71423, 0.68511, 0.66128, 0.63041, 0.59182, 0.54765, 0.5009, 0.45573", \
          "0.93191, 0.91648, 0.88306, 0.85482, 0.81696, 0.76749, 0.70772, 0.64043, 0.5711", \
          "1.0894, 1.0732, 1.0376, 1.007, 0.96525, 0.90945, 0.84002, 0.7591, 0.67246", \
          "1.2828, 1.2658, 1.2283, 1.1955, 1.1502, 1.0883, 1.0091, 0.91379, 0.80777" \
          );
        }
        fall_power (power_template_11x9) {
          index_1 ("3.8, 10, 20, 40, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "-0.023365, -0.0233, -0.023109, -0.022904, -0.022576, -0.022047, -0.021219, -0.01993, -0.017935", \
          "-0.023244, -0.023405, -0.023548, -0.023532, -0.023381, -0.023009, -0.022308, -0.021116, -0.019192", \
          "-0.018905, -0.019703, -0.020834, -0.021395, -0.021802, -0.021937, -0.021655, -0.02079, -0.019108", \
          "-0.00026608, -0.0028326, -0.006894, -0.0092791, -0.011533, -0.01342, -0.014644, -0.01499, -0.014224", \
          "0.058098, 0.051695, 0.04063, 0.03344, 0.025943, 0.018703, 0.012565, 0.0080424, 0.0055069", \
          "0.1169, 0.1077, 0.091072, 0.079722, 0.067353, 0.05477, 0.04339, 0.034148, 0.027707", \
          "0.20892, 0.19646, 0.17292, 0.15603, 0.13678, 0.11615, 0.09637, 0.079129, 0.065745", \
          "0.34677, 0.33088, 0.29958, 0.27602, 0.24794, 0.21625, 0.18406, 0.15416, 0.12912", \
          "0.55159, 0.53231, 0.4929, 0.4619, 0.42331, 0.37744, 0.328, 0.27909, 0.23525", \
          "0.71194, 0.69081, 0.64679, 0.61133, 0.56615, 0.51084, 0.44915, 0.38581, 0.32676", \
          "0.91016, 0.88733, 0.83892, 0.79909, 0.74721, 0.6819, 0.60658, 0.52631, 0.44847" \
          );
        }
      }
    }
  }

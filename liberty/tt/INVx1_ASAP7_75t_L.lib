  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 338.33;
    leakage_power () {
      when : "!A";
      value : 291.37;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 385.3;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.57072;
      rise_capacitance : 0.57301;
      fall_capacitance : 0.56843;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "3.3411, 4.1759, 6.0676, 7.8032, 10.416, 14.384, 20.423, 29.69, 43.82", \
          "4.657, 5.6943, 7.8724, 9.7621, 12.516, 16.606, 22.742, 32.083, 46.265", \
          "5.8355, 7.1559, 9.8002, 11.979, 15.03, 19.398, 25.774, 35.309, 49.638", \
          "7.3363, 9.0684, 12.476, 15.201, 18.879, 23.915, 30.938, 41.05, 55.85", \
          "8.2779, 10.255, 14.135, 17.228, 21.367, 26.947, 34.554, 45.238, 60.544", \
          "9.4321, 11.68, 16.075, 19.577, 24.259, 30.523, 38.929, 50.46, 66.572", \
          "10.912, 13.468, 18.418, 22.357, 27.635, 34.698, 44.111, 56.809, 74.129", \
          "12.897, 15.824, 21.39, 25.791, 31.698, 39.638, 50.235, 64.431, 83.449", \
          "15.588, 18.979, 25.251, 30.139, 36.685, 45.521, 57.393, 73.334, 94.524", \
          "19.348, 23.35, 30.492, 35.921, 43.132, 52.87, 66.049, 83.895, 107.68" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "3.0821, 3.7946, 5.4053, 6.8791, 9.093, 12.451, 17.555, 25.383, 37.315", \
          "4.1533, 5.0593, 6.9558, 8.5892, 10.954, 14.443, 19.655, 27.565, 39.557", \
          "4.9777, 6.1548, 8.5089, 10.434, 13.101, 16.882, 22.349, 30.47, 42.623", \
          "5.7654, 7.3442, 10.449, 12.914, 16.21, 20.668, 26.804, 35.53, 48.185", \
          "6.1119, 7.9362, 11.512, 14.341, 18.093, 23.093, 29.817, 39.131, 52.314", \
          "6.4249, 8.5279, 12.629, 15.866, 20.154, 25.827, 33.345, 43.514, 57.526", \
          "6.7158, 9.1451, 13.83, 17.514, 22.394, 28.85, 37.354, 48.679, 63.91", \
          "7.0056, 9.8376, 15.198, 19.37, 24.888, 32.205, 41.857, 54.642, 71.555", \
          "7.3147, 10.66, 16.826, 21.538, 27.729, 35.941, 46.828, 61.29, 80.312", \
          "7.6795, 11.713, 18.902, 24.249, 31.178, 40.324, 52.488, 68.767, 90.263" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "3.8713, 5.5817, 9.5629, 13.273, 18.9, 27.487, 40.588, 60.721, 91.437", \
          "5.0765, 6.8443, 10.88, 14.612, 20.256, 28.855, 41.965, 62.103, 92.823", \
          "6.5754, 8.4808, 12.664, 16.459, 22.152, 30.789, 43.927, 64.085, 94.818", \
          "9.0389, 11.275, 15.872, 19.866, 25.728, 34.5, 47.74, 67.971, 98.756", \
          "10.771, 13.272, 18.255, 22.455, 28.505, 37.435, 50.798, 71.123, 101.97", \
          "12.946, 15.775, 21.297, 25.814, 32.172, 41.375, 54.961, 75.457, 106.43", \
          "15.716, 18.917, 25.131, 30.105, 36.937, 46.589, 60.562, 81.369, 112.58", \
          "19.351, 22.942, 29.981, 35.566, 43.088, 53.443, 68.065, 89.421, 121.06", \
          "24.16, 28.125, 36.055, 42.378, 50.811, 62.182, 77.814, 100.08, 132.48", \
          "30.745, 35.049, 43.878, 51.029, 60.584, 73.324, 90.449, 114.18, 147.85" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "3.0274, 4.378, 7.521, 10.45, 14.892, 21.671, 32.013, 47.905, 72.152", \
          "4.1418, 5.5411, 8.7293, 11.676, 16.131, 22.92, 33.269, 49.166, 73.416", \
          "5.5521, 7.0687, 10.379, 13.377, 17.873, 24.692, 35.063, 50.976, 75.237", \
          "7.9293, 9.7297, 13.388, 16.549, 21.182, 28.11, 38.562, 54.534, 78.836", \
          "9.6417, 11.671, 15.655, 18.988, 23.775, 30.831, 41.383, 57.429, 81.783", \
          "11.833, 14.147, 18.59, 22.188, 27.229, 34.507, 45.239, 61.423, 85.877", \
          "14.673, 17.311, 22.348, 26.332, 31.768, 39.414, 50.462, 66.896, 91.537", \
          "18.457, 21.437, 27.189, 31.692, 37.707, 45.938, 57.515, 74.394, 99.38", \
          "23.522, 26.831, 33.36, 38.499, 45.288, 54.368, 66.78, 84.405, 110", \
          "30.511, 34.12, 41.44, 47.299, 55.051, 65.291, 78.948, 97.774, 124.41" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "0.24778, 0.2482, 0.24934, 0.25047, 0.25224, 0.25499, 0.25921, 0.26573, 0.27569", \
          "0.24321, 0.24282, 0.24292, 0.24353, 0.24485, 0.24722, 0.25116, 0.25746, 0.26728", \
          "0.24758, 0.2457, 0.24356, 0.24293, 0.24307, 0.24441, 0.24752, 0.25319, 0.26254", \
          "0.26924, 0.26477, 0.25803, 0.25438, 0.25136, 0.24967, 0.25011, 0.2536, 0.26129", \
          "0.29208, 0.28602, 0.27603, 0.26996, 0.26413, 0.25949, 0.25713, 0.25817, 0.2639", \
          "0.32725, 0.31956, 0.30591, 0.29685, 0.28728, 0.27837, 0.27164, 0.26861, 0.27091", \
          "0.37953, 0.3703, 0.35287, 0.34041, 0.32625, 0.31163, 0.29854, 0.28913, 0.28568", \
          "0.45631, 0.4457, 0.42462, 0.4086, 0.38922, 0.36754, 0.34582, 0.32696, 0.31431", \
          "0.56603, 0.55427, 0.52994, 0.51051, 0.48576, 0.45618, 0.42387, 0.39224, 0.36602", \
          "0.72381, 0.71113, 0.68402, 0.6615, 0.63158, 0.59376, 0.54936, 0.50167, 0.45664" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.44, 2.2, 3.36, 5.13, 7.85, 12");
          values ( \
          "-0.05103, -0.050713, -0.049896, -0.049098, -0.047865, -0.045964, -0.043046, -0.03855, -0.031682", \
          "-0.056103, -0.056271, -0.056035, -0.055508, -0.054504, -0.052783, -0.050002, -0.045604, -0.038804", \
          "-0.053645, -0.054958, -0.056227, -0.056456, -0.056117, -0.054943, -0.052584, -0.048498, -0.041918", \
          "-0.036109, -0.040109, -0.0454, -0.047883, -0.049669, -0.050348, -0.049488, -0.04655, -0.040802", \
          "-0.01599, -0.0221, -0.030948, -0.03564, -0.039658, -0.042405, -0.043303, -0.041765, -0.037062", \
          "0.016439, 0.0077657, -0.0058315, -0.013745, -0.021229, -0.027381, -0.031323, -0.032307, -0.029546", \
          "0.066406, 0.05488, 0.035453, 0.023198, 0.010693, -0.0007428, -0.0097124, -0.015084, -0.015837", \
          "0.14178, 0.12731, 0.10126, 0.083585, 0.064299, 0.045137, 0.028253, 0.015518, 0.0085514", \
          "0.2515, 0.23425, 0.20139, 0.17759, 0.15002, 0.12057, 0.09223, 0.067985, 0.050659", \
          "0.41117, 0.39144, 0.352, 0.32178, 0.2848, 0.24261, 0.19872, 0.15743, 0.12353" \
          );
        }
      }
    }
  }

library (arc_effort_R_tt) {
  comment : "logical-effort model tables from arc-effort ngspice runs";
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_12x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
    index_2 ("0.15382, 0.36767, 0.56842, 0.87879, 1.3586, 2.1005, 3.2474, 5.0205, 7.7619, 12");
  }
  lu_table_template (delay_template_12x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
    index_2 ("0.12709, 0.20027, 0.3156, 0.49732, 0.78369, 1.2349, 1.9461, 3.0666, 4.8325, 7.6151, 12");
  }
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 480");
    index_2 ("0, 0.01, 0.03, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.97, 0.99, 1");
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "arc_effort_chain";
    index_1 ("5, 10, 20, 40, 80, 160, 320, 480");
    index_2 ("0, 0.01, 0.03, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.97, 0.99, 1");
    values ( \
      "0, 0.064905, 0.19472, 0.60335, 1.0941, 1.5427, 1.9767, 2.4144, 2.8798, 3.4028, 4.0994, 5.6034, 9.1696, 11.404, 12.522", \
      "0, 0.12981, 0.38943, 1.2067, 2.1882, 3.0854, 3.9535, 4.8288, 5.7597, 6.8055, 8.1989, 11.207, 18.339, 22.809, 25.043", \
      "0, 0.25962, 0.77886, 2.4134, 4.3763, 6.1707, 7.9069, 9.6576, 11.519, 13.611, 16.398, 22.413, 36.678, 45.617, 50.087", \
      "0, 0.51924, 1.5577, 4.8268, 8.7527, 12.341, 15.814, 19.315, 23.039, 27.222, 32.796, 44.827, 73.357, 91.235, 100.17", \
      "0, 1.0385, 3.1154, 9.6536, 17.505, 24.683, 31.628, 38.63, 46.078, 54.444, 65.591, 89.654, 146.71, 182.47, 200.35", \
      "0, 2.077, 6.2309, 19.307, 35.011, 49.366, 63.255, 77.261, 92.155, 108.89, 131.18, 179.31, 293.43, 364.94, 400.69", \
      "0, 4.1539, 12.462, 38.614, 70.021, 98.732, 126.51, 154.52, 184.31, 217.78, 262.36, 358.61, 586.85, 729.88, 801.39", \
      "0, 6.2309, 18.693, 57.922, 105.03, 148.1, 189.77, 231.78, 276.47, 326.66, 393.55, 537.92, 880.28, 1094.8, 1202.1" \
    );
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.61530;
      rise_capacitance : 0.61558;
      fall_capacitance : 0.61501;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.15382, 0.36767, 0.56842, 0.87879, 1.3586, 2.1005, 3.2474, 5.0205, 7.7619, 12");
          values ( \
          "4.0424, 5.0818, 6.0097, 7.393, 9.4662, 12.598, 17.367, 24.676, 35.923, 53.272", \
          "5.2156, 6.439, 7.506, 9.0593, 11.323, 14.649, 19.597, 27.057, 38.424, 55.861", \
          "6.9483, 8.4495, 9.7389, 11.586, 14.216, 17.966, 23.361, 31.246, 42.98, 60.712", \
          "9.4841, 11.416, 13.036, 15.32, 18.52, 22.992, 29.251, 38.086, 50.767, 69.351", \
          "11.112, 13.365, 15.224, 17.809, 21.39, 26.345, 33.213, 42.783, 56.279, 75.679", \
          "12.982, 15.659, 17.835, 20.815, 24.875, 30.42, 38.026, 48.515, 63.099, 83.679", \
          "15.075, 18.293, 20.886, 24.39, 29.081, 35.371, 43.876, 55.479, 71.434, 93.611", \
          "17.375, 21.239, 24.358, 28.548, 34.077, 41.346, 50.984, 63.941, 81.564, 105.77", \
          "19.896, 24.476, 28.218, 33.259, 39.879, 48.449, 59.573, 74.227, 93.872, 120.57", \
          "22.71, 28.024, 32.447, 38.477, 46.441, 56.702, 69.8, 86.671, 108.84, 138.53", \
          "24.549, 30.281, 35.108, 41.756, 50.606, 62.041, 76.568, 95.06, 119.02, 150.79", \
          "26.588, 32.715, 37.94, 45.214, 55.001, 67.734, 83.903, 104.31, 130.39, 164.53" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.15382, 0.36767, 0.56842, 0.87879, 1.3586, 2.1005, 3.2474, 5.0205, 7.7619, 12");
          values ( \
          "3.8545, 4.6651, 5.3979, 6.5072, 8.1973, 10.786, 14.769, 20.91, 30.393, 45.045", \
          "5.0105, 6.0526, 6.9464, 8.2387, 10.119, 12.888, 17.027, 23.293, 32.871, 47.591", \
          "6.4973, 7.8455, 8.9755, 10.574, 12.832, 16.033, 20.622, 27.313, 37.257, 52.268", \
          "8.5866, 10.396, 11.857, 13.875, 16.667, 20.545, 25.957, 33.576, 44.468, 60.356", \
          "9.8947, 12.051, 13.756, 16.066, 19.208, 23.517, 29.472, 37.763, 49.431, 66.13", \
          "11.372, 13.977, 16.009, 18.709, 22.302, 27.138, 33.736, 42.833, 55.487, 73.307", \
          "13.011, 16.165, 18.619, 21.842, 26.042, 31.562, 38.946, 48.996, 62.84, 82.105", \
          "14.822, 18.598, 21.57, 25.468, 30.482, 36.921, 45.322, 56.535, 71.792, 92.815", \
          "16.857, 21.286, 24.845, 29.559, 35.622, 43.299, 53.07, 65.779, 82.75, 105.86", \
          "19.228, 24.292, 28.465, 34.096, 41.426, 50.703, 62.322, 77.043, 96.201, 121.84", \
          "20.844, 26.253, 30.779, 36.966, 45.114, 55.491, 68.447, 84.663, 105.42, 132.82", \
          "22.689, 28.418, 33.283, 40.023, 49.021, 60.598, 75.087, 93.076, 115.75, 145.21" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.15382, 0.36767, 0.56842, 0.87879, 1.3586, 2.1005, 3.2474, 5.0205, 7.7619, 12");
          values ( \
          "4.5593, 6.446, 8.2049, 10.915, 15.096, 21.553, 31.528, 46.946, 70.778, 107.62", \
          "5.5221, 7.4718, 9.265, 12.007, 16.216, 22.694, 32.686, 48.115, 71.956, 108.8", \
          "7.1716, 9.2886, 11.182, 14.025, 18.325, 24.88, 34.933, 50.406, 74.278, 111.15", \
          "9.8614, 12.339, 14.47, 17.573, 22.134, 28.929, 39.182, 54.813, 78.801, 115.75", \
          "11.746, 14.51, 16.84, 20.173, 24.981, 32.019, 42.491, 58.304, 82.434, 119.49", \
          "14.092, 17.239, 19.839, 23.492, 28.66, 36.072, 46.901, 63.027, 87.409, 124.66", \
          "16.995, 20.645, 23.604, 27.692, 33.36, 41.317, 52.698, 69.335, 94.154, 131.75", \
          "20.568, 24.868, 28.299, 32.962, 39.306, 48.024, 60.214, 77.649, 103.19, 141.38", \
          "24.97, 30.074, 34.114, 39.532, 46.772, 56.517, 69.84, 88.453, 115.13, 154.33", \
          "30.443, 36.49, 41.284, 47.668, 56.081, 67.188, 82.045, 102.32, 130.69, 171.49", \
          "34.288, 40.931, 46.228, 53.282, 62.53, 74.623, 90.603, 112.12, 141.8, 183.91", \
          "38.736, 45.991, 51.828, 59.626, 69.827, 83.068, 100.37, 123.36, 154.63, 198.36" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.15382, 0.36767, 0.56842, 0.87879, 1.3586, 2.1005, 3.2474, 5.0205, 7.7619, 12");
          values ( \
          "3.6116, 5.098, 6.4772, 8.5968, 11.861, 16.896, 24.671, 36.685, 55.253, 83.956", \
          "4.4267, 5.9839, 7.404, 9.5638, 12.864, 17.929, 25.726, 37.756, 56.336, 85.047", \
          "5.8157, 7.5261, 9.0453, 11.311, 14.715, 19.873, 27.747, 39.836, 58.459, 87.2", \
          "8.1373, 10.131, 11.846, 14.34, 17.992, 23.397, 31.497, 43.775, 62.545, 91.394", \
          "9.8155, 12.026, 13.892, 16.566, 20.425, 26.052, 34.372, 46.85, 65.786, 94.765", \
          "11.956, 14.462, 16.53, 19.445, 23.582, 29.522, 38.17, 50.964, 70.181, 99.388", \
          "14.668, 17.576, 19.918, 23.155, 27.665, 34.027, 43.138, 56.408, 76.073, 105.67", \
          "18.087, 21.527, 24.243, 27.919, 32.93, 39.856, 49.596, 63.542, 83.887, 114.11", \
          "22.402, 26.512, 29.725, 33.998, 39.689, 47.373, 57.953, 72.823, 94.147, 125.33", \
          "27.897, 32.797, 36.637, 41.7, 48.317, 57.03, 68.736, 84.843, 107.51, 140.1", \
          "31.826, 37.226, 41.488, 47.108, 54.401, 63.882, 76.425, 93.44, 117.1, 150.76", \
          "36.428, 42.339, 47.055, 53.297, 61.376, 71.771, 85.317, 103.41, 128.25, 163.18" \
          );
        }
      }
    }
  }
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.50837;
      rise_capacitance : 0.50866;
      fall_capacitance : 0.50808;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45917;
      rise_capacitance : 0.46384;
      fall_capacitance : 0.45450;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47278;
      rise_capacitance : 0.47859;
      fall_capacitance : 0.46697;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!(A * B * C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.12709, 0.20027, 0.3156, 0.49732, 0.78369, 1.2349, 1.9461, 3.0666, 4.8325, 7.6151, 12");
          values ( \
          "6.0239, 6.5227, 7.2954, 8.4887, 10.331, 13.181, 17.608, 24.52, 35.353, 52.374, 79.16", \
          "7.4976, 8.0632, 8.9298, 10.249, 12.247, 15.274, 19.884, 26.964, 37.939, 55.07, 81.936", \
          "9.6974, 10.37, 11.391, 12.929, 15.222, 18.619, 23.656, 31.182, 42.573, 60.057, 87.199", \
          "12.958, 13.792, 15.048, 16.916, 19.665, 23.673, 29.49, 37.941, 50.327, 68.774, 96.754", \
          "15.108, 16.059, 17.482, 19.581, 22.639, 27.057, 33.412, 42.546, 55.743, 75.061, 103.88", \
          "17.645, 18.753, 20.397, 22.797, 26.252, 31.182, 38.192, 48.166, 62.408, 82.936, 113.02", \
          "20.575, 21.886, 23.821, 26.621, 30.599, 36.188, 44.017, 55.015, 70.548, 92.651, 124.51", \
          "23.887, 25.449, 27.753, 31.07, 35.739, 42.2, 51.087, 63.361, 80.467, 104.53, 138.74", \
          "27.586, 29.439, 32.179, 36.131, 41.681, 49.289, 59.576, 73.499, 92.557, 119.01, 156.16", \
          "31.737, 33.9, 37.12, 41.8, 48.407, 57.46, 69.583, 85.687, 107.26, 136.65, 177.4", \
          "34.437, 36.78, 40.288, 45.416, 52.703, 62.73, 76.147, 93.834, 117.23, 148.7, 191.91", \
          "37.403, 39.921, 43.711, 49.292, 57.284, 68.358, 83.224, 102.75, 128.29, 162.2, 208.21" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.12709, 0.20027, 0.3156, 0.49732, 0.78369, 1.2349, 1.9461, 3.0666, 4.8325, 7.6151, 12");
          values ( \
          "7.8887, 8.5624, 9.6112, 11.241, 13.775, 17.715, 23.857, 33.458, 48.51, 72.159, 109.37", \
          "9.1321, 9.8678, 11.004, 12.756, 15.46, 19.636, 26.092, 36.083, 51.571, 75.66, 113.27", \
          "11.041, 11.882, 13.152, 15.068, 17.967, 22.379, 29.143, 39.561, 55.645, 80.507, 119.02", \
          "13.819, 14.886, 16.454, 18.734, 22.045, 26.894, 34.114, 45.041, 61.77, 87.533, 127.3", \
          "15.526, 16.767, 18.576, 21.168, 24.851, 30.105, 37.731, 49.053, 66.193, 92.453, 132.91", \
          "17.431, 18.881, 20.993, 24, 28.207, 34.063, 42.315, 54.242, 71.956, 98.815, 140.01", \
          "19.545, 21.226, 23.688, 27.203, 32.095, 38.796, 47.983, 60.845, 79.433, 107.12, 149.19", \
          "21.932, 23.848, 26.681, 30.763, 36.478, 44.275, 54.777, 69.045, 88.994, 117.92, 161.17", \
          "24.725, 26.863, 30.059, 34.726, 41.346, 50.451, 62.665, 78.926, 100.94, 131.8, 176.8", \
          "28.151, 30.484, 34.011, 39.236, 46.774, 57.31, 71.572, 90.455, 115.42, 149.25, 196.97", \
          "30.579, 33.012, 36.711, 42.235, 50.288, 61.673, 77.238, 97.919, 125.08, 161.25, 211.22", \
          "33.427, 35.949, 39.802, 45.601, 54.139, 66.355, 83.256, 105.89, 135.57, 174.61, 227.43" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.12709, 0.20027, 0.3156, 0.49732, 0.78369, 1.2349, 1.9461, 3.0666, 4.8325, 7.6151, 12");
          values ( \
          "6.976, 7.9379, 9.4516, 11.834, 15.584, 21.49, 30.794, 45.452, 68.549, 104.94, 162.29", \
          "7.9758, 8.9505, 10.479, 12.877, 16.641, 22.56, 31.873, 46.538, 69.64, 106.04, 163.39", \
          "9.8104, 10.828, 12.407, 14.858, 18.675, 24.639, 33.989, 48.682, 71.803, 108.21, 165.57", \
          "12.978, 14.118, 15.848, 18.469, 22.459, 28.582, 38.064, 52.86, 76.055, 112.52, 169.91", \
          "15.24, 16.495, 18.374, 21.171, 25.349, 31.653, 41.294, 56.216, 79.505, 116.04, 173.48", \
          "18.059, 19.478, 21.575, 24.642, 29.123, 35.735, 45.657, 60.81, 84.278, 120.94, 178.47", \
          "21.541, 23.173, 25.566, 29.018, 33.961, 41.067, 51.464, 67.03, 90.826, 127.73, 185.43", \
          "25.848, 27.732, 30.494, 34.455, 40.045, 47.897, 59.06, 75.331, 99.713, 137.06, 195.09", \
          "31.246, 33.406, 36.589, 41.164, 47.592, 56.486, 68.806, 86.22, 111.61, 149.77, 208.41", \
          "38.167, 40.605, 44.228, 49.483, 56.905, 67.138, 81.081, 100.23, 127.28, 166.85, 226.59", \
          "43.176, 45.768, 49.643, 55.305, 63.354, 74.488, 89.602, 110.1, 138.51, 179.32, 240.06", \
          "49.108, 51.845, 55.961, 62.021, 70.71, 82.807, 99.241, 121.35, 151.48, 193.91, 256.03" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.12709, 0.20027, 0.3156, 0.49732, 0.78369, 1.2349, 1.9461, 3.0666, 4.8325, 7.6151, 12");
          values ( \
          "10.365, 11.682, 13.755, 17.021, 22.166, 30.271, 43.042, 63.165, 94.873, 144.84, 223.58", \
          "11.183, 12.506, 14.587, 17.861, 23.014, 31.126, 43.902, 64.029, 95.741, 145.71, 224.45", \
          "12.723, 14.068, 16.177, 19.48, 24.662, 32.8, 45.597, 65.74, 97.464, 147.44, 226.18", \
          "15.491, 16.907, 19.102, 22.503, 27.785, 36.016, 48.892, 69.096, 100.86, 150.87, 229.64", \
          "17.541, 19.028, 21.314, 24.823, 30.22, 38.561, 51.532, 71.812, 103.64, 153.68, 232.48", \
          "20.159, 21.755, 24.185, 27.869, 33.458, 41.992, 55.137, 75.56, 107.49, 157.62, 236.46", \
          "23.457, 25.208, 27.848, 31.798, 37.696, 46.554, 60.003, 80.685, 112.82, 163.1, 242.05", \
          "27.582, 29.533, 32.457, 36.784, 43.146, 52.516, 66.476, 87.614, 120.12, 170.68, 249.83", \
          "32.753, 34.943, 38.218, 43.038, 50.042, 60.175, 74.944, 96.85, 130.02, 181.09, 260.62", \
          "39.323, 41.774, 45.449, 50.858, 58.681, 69.86, 85.83, 108.96, 143.24, 195.23, 275.47", \
          "44.027, 46.632, 50.55, 56.333, 64.704, 76.625, 93.504, 117.62, 152.86, 205.67, 286.55", \
          "49.549, 52.304, 56.464, 62.63, 71.583, 84.33, 102.27, 127.61, 164.08, 218.01, 299.79" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.11479, 0.18274, 0.29092, 0.46312, 0.73726, 1.1737, 1.8684, 2.9744, 4.7351, 7.538, 12");
          values ( \
          "7.0856, 7.5332, 8.2383, 9.3464, 11.086, 13.817, 18.116, 24.906, 35.663, 52.742, 79.897", \
          "8.6962, 9.1936, 9.9706, 11.177, 13.043, 15.924, 20.382, 27.323, 38.21, 55.393, 82.623", \
          "11.133, 11.716, 12.62, 14.011, 16.129, 19.334, 24.174, 31.522, 42.797, 60.313, 87.804", \
          "14.764, 15.477, 16.577, 18.252, 20.776, 24.535, 30.096, 38.31, 50.526, 68.957, 97.25", \
          "17.183, 17.989, 19.224, 21.095, 23.894, 28.031, 34.098, 42.961, 55.953, 75.224, 104.33", \
          "20.084, 21.009, 22.422, 24.545, 27.692, 32.298, 38.984, 48.654, 62.658, 83.102, 113.43", \
          "23.504, 24.586, 26.23, 28.684, 32.284, 37.488, 44.946, 55.606, 70.871, 92.858, 124.92", \
          "27.47, 28.749, 30.688, 33.569, 37.762, 43.748, 52.196, 64.089, 80.9, 104.82, 139.21", \
          "32.02, 33.532, 35.827, 39.238, 44.184, 51.188, 60.932, 74.408, 93.14, 119.44, 156.75", \
          "37.257, 39.026, 41.721, 45.744, 51.597, 59.876, 71.3, 86.847, 108.04, 137.28, 178.2", \
          "40.722, 42.644, 45.582, 49.987, 56.426, 65.562, 78.158, 95.196, 118.16, 149.48, 192.88", \
          "44.568, 46.641, 49.822, 54.615, 61.663, 71.719, 85.622, 104.37, 129.42, 163.15, 209.38" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.11479, 0.18274, 0.29092, 0.46312, 0.73726, 1.1737, 1.8684, 2.9744, 4.7351, 7.538, 12");
          values ( \
          "8.075, 8.6854, 9.653, 11.185, 13.61, 17.448, 23.529, 33.176, 48.5, 72.865, 111.63", \
          "9.1557, 9.7918, 10.797, 12.381, 14.873, 18.793, 24.965, 34.702, 50.107, 74.538, 113.35", \
          "10.924, 11.606, 12.678, 14.356, 16.977, 21.062, 27.432, 37.389, 53.014, 77.644, 116.62", \
          "13.726, 14.499, 15.7, 17.555, 20.409, 24.79, 31.526, 41.918, 58.03, 83.158, 122.6", \
          "15.601, 16.454, 17.768, 19.776, 22.824, 27.443, 34.462, 45.187, 61.685, 87.242, 127.12", \
          "17.786, 18.754, 20.234, 22.467, 25.803, 30.769, 38.185, 49.361, 66.375, 92.516, 133.02", \
          "20.215, 21.344, 23.056, 25.612, 29.371, 34.848, 42.846, 54.657, 72.366, 99.286, 140.66", \
          "22.771, 24.108, 26.128, 29.124, 33.476, 39.696, 48.554, 61.293, 79.977, 107.94, 150.48", \
          "25.306, 26.89, 29.287, 32.839, 37.973, 45.222, 55.32, 69.429, 89.535, 118.96, 163.04", \
          "27.668, 29.522, 32.342, 36.541, 42.63, 51.208, 63.006, 79.093, 101.3, 132.84, 179.06", \
          "28.919, 30.933, 34.009, 38.611, 45.318, 54.796, 67.812, 85.39, 109.24, 142.46, 190.34", \
          "30.05, 32.221, 35.551, 40.561, 47.909, 58.357, 72.74, 92.073, 117.94, 153.26, 203.21" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.11479, 0.18274, 0.29092, 0.46312, 0.73726, 1.1737, 1.8684, 2.9744, 4.7351, 7.538, 12");
          values ( \
          "8.1542, 9.0502, 10.475, 12.742, 16.347, 22.082, 31.21, 45.737, 68.861, 105.67, 164.27", \
          "9.1765, 10.082, 11.519, 13.799, 17.418, 23.165, 32.303, 46.838, 69.968, 106.78, 165.38", \
          "11.063, 12.002, 13.48, 15.807, 19.475, 25.268, 34.444, 49.008, 72.16, 108.99, 167.6", \
          "14.346, 15.382, 16.985, 19.461, 23.29, 29.24, 38.554, 53.228, 76.462, 113.35, 172", \
          "16.705, 17.833, 19.56, 22.191, 26.195, 32.324, 41.8, 56.609, 79.945, 116.91, 175.61", \
          "19.653, 20.914, 22.825, 25.694, 29.98, 36.408, 46.171, 61.226, 84.755, 121.86, 180.66", \
          "23.294, 24.73, 26.895, 30.105, 34.815, 41.721, 51.965, 67.454, 91.337, 128.71, 187.7", \
          "27.781, 29.432, 31.914, 35.574, 40.878, 48.499, 59.508, 75.729, 100.24, 138.1, 197.45", \
          "33.371, 35.259, 38.108, 42.312, 48.381, 56.987, 69.138, 86.531, 112.11, 150.85, 210.86", \
          "40.48, 42.611, 45.846, 50.654, 57.624, 67.482, 81.208, 100.36, 127.66, 167.91, 229.13", \
          "45.591, 47.86, 51.318, 56.487, 64.022, 74.714, 89.561, 110.05, 138.77, 180.33, 242.63", \
          "51.618, 54.016, 57.689, 63.213, 71.323, 82.898, 98.997, 121.07, 151.54, 194.81, 258.59" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.11479, 0.18274, 0.29092, 0.46312, 0.73726, 1.1737, 1.8684, 2.9744, 4.7351, 7.538, 12");
          values ( \
          "9.972, 11.192, 13.134, 16.225, 21.145, 28.978, 41.446, 61.295, 92.893, 143.19, 223.27", \
          "10.543, 11.764, 13.707, 16.8, 21.722, 29.556, 42.026, 61.875, 93.474, 143.78, 223.85", \
          "11.662, 12.888, 14.837, 17.937, 22.865, 30.705, 43.179, 63.032, 94.633, 144.94, 225.02", \
          "13.821, 15.065, 17.036, 20.159, 25.111, 32.972, 45.465, 65.331, 96.942, 147.25, 227.34", \
          "15.537, 16.802, 18.799, 21.951, 26.934, 34.823, 47.338, 67.222, 98.846, 149.16, 229.25", \
          "17.865, 19.167, 21.211, 24.418, 29.456, 37.397, 49.956, 69.875, 101.52, 151.86, 231.96", \
          "20.988, 22.353, 24.478, 27.78, 32.92, 40.957, 53.6, 73.585, 105.28, 155.65, 235.78", \
          "25.124, 26.591, 28.85, 32.314, 37.632, 45.844, 58.642, 78.752, 110.54, 160.98, 241.15", \
          "30.543, 32.164, 34.632, 38.356, 43.971, 52.488, 65.565, 85.907, 117.88, 168.44, 248.7", \
          "37.586, 39.424, 42.193, 46.311, 52.395, 61.418, 74.981, 95.744, 128.05, 178.85, 259.28", \
          "42.64, 44.634, 47.626, 52.047, 58.507, 67.952, 81.94, 103.08, 135.7, 186.74, 267.33", \
          "48.532, 50.702, 53.952, 58.73, 65.652, 75.635, 90.184, 111.85, 144.9, 196.27, 277.11" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.11819, 0.18761, 0.29779, 0.47269, 0.75029, 1.1909, 1.8904, 3.0006, 4.7628, 7.56, 12");
          values ( \
          "8.0829, 8.5318, 9.2391, 10.352, 12.099, 14.844, 19.163, 25.974, 36.74, 53.79, 80.822", \
          "9.8004, 10.291, 11.059, 12.256, 14.111, 16.986, 21.444, 28.39, 39.275, 56.419, 83.522", \
          "12.436, 13.004, 13.887, 15.248, 17.331, 20.498, 25.302, 32.619, 43.861, 61.315, 88.663", \
          "16.391, 17.078, 18.139, 19.764, 22.224, 25.91, 31.389, 39.517, 51.641, 69.957, 98.062", \
          "19.05, 19.818, 21.002, 22.806, 25.522, 29.565, 35.525, 44.272, 57.135, 76.249, 105.12", \
          "22.272, 23.147, 24.488, 26.519, 29.556, 34.037, 40.589, 50.111, 63.946, 84.184, 114.23", \
          "26.132, 27.145, 28.691, 31.018, 34.467, 39.503, 46.786, 57.26, 72.314, 94.043, 125.76", \
          "30.688, 31.877, 33.688, 36.4, 40.386, 46.143, 54.355, 66.009, 82.56, 106.17, 140.14", \
          "36.008, 37.412, 39.549, 42.744, 47.42, 54.115, 63.537, 76.694, 95.1, 121.02, 157.84", \
          "42.217, 43.865, 46.38, 50.15, 55.67, 63.55, 74.54, 89.655, 110.42, 139.2, 179.54", \
          "46.356, 48.154, 50.904, 55.039, 61.114, 69.798, 81.89, 98.411, 120.87, 151.66, 194.43", \
          "50.963, 52.911, 55.901, 60.414, 67.072, 76.63, 89.955, 108.1, 132.54, 165.65, 211.17" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.11819, 0.18761, 0.29779, 0.47269, 0.75029, 1.1909, 1.8904, 3.0006, 4.7628, 7.56, 12");
          values ( \
          "9.3404, 9.9464, 10.906, 12.424, 14.825, 18.623, 24.631, 34.142, 49.211, 73.104, 111.01", \
          "10.102, 10.728, 11.716, 13.279, 15.749, 19.653, 25.822, 35.566, 50.949, 75.228, 113.56", \
          "11.375, 12.026, 13.047, 14.65, 17.169, 21.13, 27.376, 37.236, 52.813, 77.416, 116.25", \
          "13.511, 14.233, 15.349, 17.067, 19.712, 23.804, 30.176, 40.164, 55.893, 80.721, 119.94", \
          "14.969, 15.764, 16.977, 18.817, 21.601, 25.836, 32.343, 42.451, 58.287, 83.231, 122.61", \
          "16.679, 17.583, 18.947, 20.981, 23.994, 28.474, 35.216, 45.531, 61.543, 86.642, 126.19", \
          "18.589, 19.647, 21.228, 23.552, 26.922, 31.801, 38.944, 49.623, 65.94, 91.288, 131.06", \
          "20.615, 21.871, 23.742, 26.468, 30.359, 35.853, 43.648, 54.947, 71.797, 97.576, 137.69", \
          "22.658, 24.148, 26.372, 29.61, 34.202, 40.579, 49.375, 61.685, 79.451, 105.99, 146.7", \
          "24.63, 26.373, 28.991, 32.827, 38.286, 45.83, 56.055, 69.92, 89.19, 117.03, 158.79", \
          "25.726, 27.619, 30.473, 34.682, 40.705, 49.054, 60.325, 75.407, 95.925, 124.9, 167.6", \
          "26.776, 28.813, 31.902, 36.487, 43.098, 52.322, 64.788, 81.332, 103.43, 133.92, 177.9" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.11819, 0.18761, 0.29779, 0.47269, 0.75029, 1.1909, 1.8904, 3.0006, 4.7628, 7.56, 12");
          values ( \
          "9.644, 10.558, 12.008, 14.307, 17.955, 23.743, 32.926, 47.499, 70.63, 107.34, 165.62", \
          "10.688, 11.61, 13.07, 15.382, 19.042, 24.841, 34.034, 48.616, 71.752, 108.47, 166.75", \
          "12.626, 13.575, 15.07, 17.423, 21.128, 26.971, 36.202, 50.814, 73.973, 110.71, 168.99", \
          "16.026, 17.056, 18.658, 21.143, 24.996, 30.988, 40.355, 55.08, 78.325, 115.12, 173.45", \
          "18.485, 19.594, 21.304, 23.926, 27.939, 34.1, 43.628, 58.49, 81.843, 118.72, 177.1", \
          "21.571, 22.795, 24.666, 27.501, 31.772, 38.217, 48.025, 63.137, 86.691, 123.72, 182.21", \
          "25.39, 26.77, 28.865, 32.007, 36.667, 43.564, 53.84, 69.387, 93.308, 130.62, 189.31", \
          "30.097, 31.669, 34.05, 37.599, 42.805, 50.371, 61.388, 77.666, 102.23, 140.06, 199.14", \
          "35.943, 37.732, 40.447, 44.492, 50.401, 58.887, 70.997, 88.43, 114.08, 152.83, 212.63", \
          "43.34, 45.355, 48.426, 53.025, 59.762, 69.412, 83.014, 102.16, 129.54, 169.85, 230.92", \
          "48.635, 50.778, 54.058, 58.99, 66.246, 76.667, 91.322, 111.76, 140.54, 182.19, 244.4", \
          "54.857, 57.123, 60.604, 65.865, 73.65, 84.885, 100.71, 122.65, 153.16, 196.54, 260.3" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.11819, 0.18761, 0.29779, 0.47269, 0.75029, 1.1909, 1.8904, 3.0006, 4.7628, 7.56, 12");
          values ( \
          "9.7861, 11.035, 13.016, 16.162, 21.155, 29.081, 41.661, 61.629, 93.324, 143.63, 223.49", \
          "10.183, 11.432, 13.414, 16.56, 21.553, 29.479, 42.059, 62.027, 93.723, 144.03, 223.89", \
          "10.975, 12.225, 14.207, 17.354, 22.348, 30.274, 42.855, 62.824, 94.519, 144.83, 224.69", \
          "12.549, 13.8, 15.786, 18.936, 23.933, 31.861, 44.444, 64.415, 96.111, 146.42, 226.28", \
          "13.842, 15.097, 17.086, 20.24, 25.241, 33.173, 45.758, 65.731, 97.429, 147.74, 227.6", \
          "15.655, 16.916, 18.913, 22.075, 27.083, 35.023, 47.613, 67.59, 99.291, 149.61, 229.46", \
          "18.188, 19.462, 21.473, 24.651, 29.675, 37.628, 50.229, 70.214, 101.92, 152.24, 232.1", \
          "21.711, 23.008, 25.048, 28.257, 33.311, 41.291, 53.915, 73.915, 105.63, 155.96, 235.83", \
          "26.575, 27.919, 30.014, 33.284, 38.398, 46.431, 59.097, 79.13, 110.87, 161.21, 241.09", \
          "33.229, 34.662, 36.864, 40.251, 45.482, 53.618, 66.369, 86.466, 118.25, 168.63, 248.52", \
          "38.165, 39.682, 41.988, 45.488, 50.832, 59.07, 71.904, 92.064, 123.9, 174.3, 254.22", \
          "44.02, 45.658, 48.111, 51.776, 57.285, 65.673, 78.63, 98.884, 130.78, 181.23, 261.18" \
          );
        }
      }
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32956;
      rise_capacitance : 0.32957;
      fall_capacitance : 0.32954;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.35642;
      rise_capacitance : 0.35669;
      fall_capacitance : 0.35615;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!(A + B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.08239, 0.13558, 0.22312, 0.36717, 0.60422, 0.99432, 1.6363, 2.6927, 4.4312, 7.2921, 12");
          values ( \
          "7.1437, 7.7977, 8.8647, 10.604, 13.442, 18.079, 25.674, 38.137, 58.614, 92.29, 147.69", \
          "8.1589, 8.8649, 10.009, 11.86, 14.859, 19.721, 27.609, 40.419, 61.26, 95.273, 150.95", \
          "9.7222, 10.506, 11.75, 13.723, 16.867, 21.913, 30.061, 43.258, 64.656, 99.382, 155.85", \
          "12.074, 13.046, 14.535, 16.799, 20.257, 25.621, 34.096, 47.684, 69.638, 105.21, 162.89", \
          "13.531, 14.663, 16.371, 18.911, 22.678, 28.352, 37.117, 50.98, 73.24, 109.24, 167.58", \
          "15.125, 16.466, 18.474, 21.411, 25.651, 31.823, 41.057, 55.338, 77.995, 114.45, 173.46", \
          "16.806, 18.397, 20.783, 24.251, 29.166, 36.1, 46.092, 61.052, 84.299, 121.33, 181.05", \
          "18.538, 20.404, 23.225, 27.343, 33.154, 41.183, 52.346, 68.408, 92.605, 130.46, 191.01", \
          "20.32, 22.465, 25.745, 30.595, 37.493, 46.977, 59.841, 77.63, 103.38, 142.54, 204.24", \
          "22.202, 24.607, 28.335, 33.941, 42.051, 53.309, 68.465, 88.809, 117.03, 158.32, 221.8", \
          "23.389, 25.933, 29.905, 35.941, 44.779, 57.183, 73.94, 96.22, 126.45, 169.56, 234.56", \
          "24.679, 27.348, 31.547, 37.99, 47.548, 61.139, 79.659, 104.21, 136.94, 182.43, 249.45" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.08239, 0.13558, 0.22312, 0.36717, 0.60422, 0.99432, 1.6363, 2.6927, 4.4312, 7.2921, 12");
          values ( \
          "7.097, 7.6812, 8.6312, 10.172, 12.672, 16.734, 23.358, 34.198, 51.986, 81.22, 129.3", \
          "8.6587, 9.3027, 10.339, 11.998, 14.643, 18.866, 25.649, 36.627, 54.524, 83.835, 131.97", \
          "11.043, 11.791, 12.983, 14.866, 17.814, 22.411, 29.606, 40.986, 59.228, 88.808, 137.13", \
          "14.642, 15.547, 16.978, 19.214, 22.664, 27.939, 35.98, 48.308, 67.488, 97.886, 146.85", \
          "17.068, 18.083, 19.68, 22.158, 25.949, 31.694, 40.357, 53.451, 73.477, 104.7, 154.37", \
          "20.006, 21.166, 22.979, 25.765, 29.984, 36.306, 45.737, 59.819, 81.018, 113.48, 164.3", \
          "23.518, 24.867, 26.962, 30.152, 34.922, 41.971, 52.346, 67.653, 90.383, 124.59, 177.18", \
          "27.668, 29.253, 31.707, 35.421, 40.912, 48.9, 60.464, 77.275, 101.92, 138.46, 193.61", \
          "32.55, 34.413, 37.302, 41.668, 48.084, 57.301, 70.401, 89.096, 116.09, 155.57, 214.2", \
          "38.344, 40.512, 43.89, 49.019, 56.569, 67.354, 82.46, 103.58, 133.5, 176.6, 239.7", \
          "42.279, 44.628, 48.305, 53.914, 62.208, 74.07, 90.606, 113.48, 145.46, 191.06, 257.26", \
          "46.732, 49.261, 53.235, 59.336, 68.415, 81.456, 99.62, 124.54, 158.93, 207.38, 277.07" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.08239, 0.13558, 0.22312, 0.36717, 0.60422, 0.99432, 1.6363, 2.6927, 4.4312, 7.2921, 12");
          values ( \
          "8.0836, 9.4306, 11.647, 15.294, 21.294, 31.167, 47.414, 74.15, 118.15, 190.55, 309.69", \
          "8.719, 10.069, 12.288, 15.938, 21.941, 31.816, 48.065, 74.802, 118.8, 191.2, 310.35", \
          "9.9551, 11.315, 13.547, 17.208, 23.222, 33.106, 49.361, 76.102, 120.1, 192.51, 311.65", \
          "12.302, 13.699, 15.973, 19.678, 25.732, 35.649, 51.929, 78.687, 122.7, 195.11, 314.26", \
          "14.137, 15.576, 17.9, 21.659, 27.763, 37.721, 54.033, 80.814, 124.84, 197.26, 316.42", \
          "16.587, 18.099, 20.511, 24.366, 30.562, 40.601, 56.973, 83.798, 127.85, 200.3, 319.47", \
          "19.814, 21.444, 24.005, 28.027, 34.39, 44.575, 61.064, 87.973, 132.09, 204.57, 323.76", \
          "24.006, 25.817, 28.614, 32.913, 39.564, 50.014, 66.719, 93.79, 138.02, 210.57, 329.81", \
          "29.392, 31.462, 34.611, 39.344, 46.471, 57.379, 74.477, 101.85, 146.29, 218.99, 338.33", \
          "36.282, 38.693, 42.327, 47.693, 55.559, 67.227, 85.009, 112.93, 157.78, 230.76, 350.28", \
          "41.181, 43.826, 47.804, 53.644, 62.093, 74.394, 92.778, 121.21, 166.44, 239.68, 359.38", \
          "46.871, 49.768, 54.13, 60.517, 69.674, 82.779, 101.96, 131.08, 176.85, 250.49, 370.45" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.08239, 0.13558, 0.22312, 0.36717, 0.60422, 0.99432, 1.6363, 2.6927, 4.4312, 7.2921, 12");
          values ( \
          "7.7895, 8.8798, 10.672, 13.618, 18.463, 26.432, 39.543, 61.114, 96.612, 155.03, 251.15", \
          "8.7169, 9.8184, 11.624, 14.585, 19.443, 27.423, 40.542, 62.12, 97.622, 156.04, 252.17", \
          "10.425, 11.564, 13.416, 16.427, 21.334, 29.357, 42.509, 64.111, 99.628, 158.06, 254.19", \
          "13.391, 14.639, 16.63, 19.801, 24.872, 33.044, 46.316, 68.007, 103.59, 162.05, 258.22", \
          "15.524, 16.875, 19.002, 22.34, 27.591, 35.934, 49.352, 71.154, 106.81, 165.33, 261.53", \
          "18.199, 19.694, 22.024, 25.62, 31.164, 39.8, 53.478, 75.487, 111.3, 169.92, 266.18", \
          "21.523, 23.209, 25.814, 29.78, 35.772, 44.887, 59.014, 81.396, 117.49, 176.31, 272.7", \
          "25.662, 27.575, 30.526, 34.983, 41.612, 51.46, 66.323, 89.354, 125.96, 185.15, 281.79", \
          "30.884, 33.046, 36.391, 41.446, 48.91, 59.801, 75.801, 99.911, 137.42, 197.29, 294.42", \
          "37.614, 40.027, 43.788, 49.508, 57.976, 70.235, 87.871, 113.67, 152.7, 213.79, 311.81", \
          "42.501, 45.054, 49.054, 55.175, 64.281, 77.474, 96.318, 123.47, 163.79, 225.97, 324.81", \
          "48.299, 50.983, 55.212, 61.728, 71.491, 85.694, 105.92, 134.71, 176.7, 240.36, 340.36" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.0891, 0.14549, 0.23755, 0.38787, 0.6333, 1.034, 1.6884, 2.7567, 4.5012, 7.3494, 12");
          values ( \
          "6.9745, 7.6869, 8.8308, 10.668, 13.627, 18.409, 26.167, 38.791, 59.37, 92.944, 147.75", \
          "8.2761, 9.0876, 10.373, 12.406, 15.624, 20.726, 28.842, 41.822, 62.717, 96.545, 151.53", \
          "10.122, 11.07, 12.534, 14.793, 18.3, 23.784, 32.415, 46.06, 67.726, 102.34, 158.04", \
          "12.742, 13.97, 15.799, 18.499, 22.499, 28.529, 37.803, 52.28, 75.067, 111.11, 168.41", \
          "14.312, 15.757, 17.887, 20.966, 25.402, 31.89, 41.633, 56.63, 80.078, 117.02, 175.49", \
          "16.009, 17.721, 20.238, 23.837, 28.902, 36.075, 46.505, 62.193, 86.415, 124.36, 184.2", \
          "17.807, 19.82, 22.796, 27.055, 32.98, 41.148, 52.611, 69.301, 94.528, 133.63, 195.01", \
          "19.715, 22.039, 25.517, 30.545, 37.555, 47.091, 60.071, 78.268, 104.93, 145.5, 208.63", \
          "21.792, 24.414, 28.396, 34.248, 42.52, 53.796, 68.885, 89.322, 118.13, 160.74, 226.02", \
          "24.166, 27.054, 31.505, 38.172, 47.789, 61.103, 78.918, 102.52, 134.57, 180.2, 248.37", \
          "25.768, 28.794, 33.494, 40.609, 51.011, 65.598, 85.26, 111.19, 145.76, 193.84, 264.28", \
          "27.595, 30.742, 35.667, 43.201, 54.36, 70.239, 91.887, 120.48, 158.13, 209.31, 282.62" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.0891, 0.14549, 0.23755, 0.38787, 0.6333, 1.034, 1.6884, 2.7567, 4.5012, 7.3494, 12");
          values ( \
          "6.0627, 6.7052, 7.7334, 9.3756, 12.001, 16.214, 23.014, 34.041, 51.984, 81.234, 128.96", \
          "7.488, 8.2096, 9.3505, 11.143, 13.95, 18.36, 25.349, 36.538, 54.607, 83.947, 131.74", \
          "9.6358, 10.482, 11.808, 13.862, 17.021, 21.862, 29.323, 40.97, 59.432, 89.078, 137.09", \
          "12.865, 13.901, 15.505, 17.957, 21.665, 27.242, 35.622, 48.305, 67.8, 98.357, 147.09", \
          "15.016, 16.193, 17.997, 20.724, 24.805, 30.879, 39.911, 53.403, 73.804, 105.26, 154.76", \
          "17.578, 18.942, 21.012, 24.101, 28.656, 35.341, 45.169, 59.682, 81.311, 114.08, 164.84", \
          "20.572, 22.177, 24.599, 28.17, 33.349, 40.815, 51.621, 67.381, 90.58, 125.18, 177.83", \
          "24.015, 25.918, 28.784, 32.984, 38.993, 47.49, 59.537, 76.825, 101.95, 138.93, 194.25", \
          "27.956, 30.202, 33.596, 38.574, 45.657, 55.521, 69.202, 88.417, 115.9, 155.83, 214.7", \
          "32.522, 35.131, 39.106, 44.984, 53.38, 65.009, 80.862, 102.6, 133.02, 176.54, 239.89", \
          "35.577, 38.396, 42.719, 49.157, 58.412, 71.259, 88.676, 112.25, 144.77, 190.78, 257.19", \
          "39.005, 42.028, 46.692, 53.698, 63.856, 78.039, 97.249, 123, 157.99, 206.82, 276.69" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.0891, 0.14549, 0.23755, 0.38787, 0.6333, 1.034, 1.6884, 2.7567, 4.5012, 7.3494, 12");
          values ( \
          "8.4068, 9.8347, 12.163, 15.961, 22.159, 32.274, 48.787, 75.745, 119.76, 191.63, 308.97", \
          "9.3326, 10.774, 13.117, 16.931, 23.142, 33.268, 49.788, 76.753, 120.77, 192.64, 309.98", \
          "11.039, 12.523, 14.917, 18.783, 25.043, 35.21, 51.762, 78.748, 122.78, 194.66, 312.01", \
          "14.02, 15.626, 18.169, 22.199, 28.621, 38.93, 55.593, 82.662, 126.75, 198.67, 316.04", \
          "16.182, 17.903, 20.592, 24.793, 31.39, 41.862, 58.66, 85.83, 129.99, 201.96, 319.36", \
          "18.915, 20.801, 23.708, 28.173, 35.057, 45.807, 62.846, 90.204, 134.5, 206.56, 324.03", \
          "22.323, 24.437, 27.655, 32.509, 39.838, 51.041, 68.494, 96.192, 140.75, 212.98, 330.57", \
          "26.539, 28.953, 32.589, 37.988, 45.969, 57.878, 76.012, 104.3, 149.31, 221.89, 339.7", \
          "31.733, 34.523, 38.699, 44.825, 53.717, 66.665, 85.868, 115.14, 160.97, 234.15, 352.4", \
          "38.145, 41.387, 46.228, 53.283, 63.386, 77.789, 98.581, 129.41, 176.61, 250.89, 369.93", \
          "42.598, 46.134, 51.419, 59.114, 70.077, 85.552, 107.57, 139.66, 188.04, 263.29, 383.08", \
          "47.69, 51.536, 57.3, 65.701, 77.639, 94.365, 117.86, 151.53, 201.43, 278, 398.83" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.0891, 0.14549, 0.23755, 0.38787, 0.6333, 1.034, 1.6884, 2.7567, 4.5012, 7.3494, 12");
          values ( \
          "6.2534, 7.4105, 9.296, 12.37, 17.385, 25.57, 38.929, 60.74, 96.351, 154.49, 249.43", \
          "7.1471, 8.3199, 10.222, 13.313, 18.342, 26.538, 39.905, 61.722, 97.336, 155.48, 250.42", \
          "8.7794, 10.004, 11.964, 15.113, 20.194, 28.43, 41.828, 63.666, 99.294, 157.45, 252.39", \
          "11.584, 12.953, 15.085, 18.417, 23.671, 32.054, 45.564, 67.481, 103.16, 161.35, 256.32", \
          "13.586, 15.088, 17.388, 20.91, 26.355, 34.908, 48.554, 70.572, 106.32, 164.56, 259.55", \
          "16.092, 17.776, 20.321, 24.136, 29.894, 38.741, 52.634, 74.839, 110.72, 169.05, 264.1", \
          "19.211, 21.129, 24.002, 28.239, 34.48, 43.812, 58.134, 80.68, 116.81, 175.31, 270.47", \
          "23.119, 25.309, 28.587, 33.384, 40.316, 50.401, 65.438, 88.586, 125.18, 184, 279.38", \
          "28.098, 30.579, 34.315, 39.791, 47.639, 58.811, 74.973, 99.138, 136.55, 195.97, 291.77", \
          "34.59, 37.357, 41.568, 47.801, 56.759, 69.385, 87.199, 112.99, 151.8, 212.31, 308.89", \
          "39.343, 42.267, 46.749, 53.436, 63.108, 76.741, 95.795, 122.9, 162.92, 224.42, 321.73", \
          "45.014, 48.083, 52.823, 59.959, 70.368, 85.102, 105.6, 134.33, 175.93, 238.77, 337.11" \
          );
        }
      }
    }
  }
}

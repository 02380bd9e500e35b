  cell (XOR2xp5_ASAP7_75t_L) {
    area : 0.13122;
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
      capacitance : 0.97080;
      rise_capacitance : 0.97502;
      fall_capacitance : 0.96657;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.86396;
      rise_capacitance : 0.88156;
      fall_capacitance : 0.84637;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "14.072, 15.557, 19.021, 23.479, 27.156, 31.737, 32.963, 35.545, 38.32, 40.257, 41.161, 41.354, 42.129, 46.068, 63.637, 90.463", \
          "15.447, 16.935, 20.396, 24.838, 28.497, 33.052, 34.271, 36.837, 39.596, 41.521, 42.419, 42.612, 43.382, 47.297, 64.773, 91.483", \
          "17.088, 18.6, 22.097, 26.554, 30.212, 34.756, 35.97, 38.525, 41.271, 43.186, 44.08, 44.271, 45.037, 48.931, 66.307, 92.88", \
          "19.606, 21.182, 24.79, 29.336, 33.036, 37.605, 38.822, 41.38, 44.123, 46.034, 46.925, 47.116, 47.879, 51.757, 69.025, 95.411", \
          "23.169, 24.834, 28.621, 33.345, 37.154, 41.82, 43.058, 45.652, 48.426, 50.353, 51.25, 51.443, 52.211, 56.106, 73.354, 99.583", \
          "24.452, 26.136, 29.966, 34.74, 38.584, 43.288, 44.534, 47.144, 49.932, 51.869, 52.77, 52.963, 53.734, 57.643, 74.917, 101.13", \
          "27.39, 29.078, 32.932, 37.75, 41.634, 46.386, 47.644, 50.279, 53.092, 55.044, 55.953, 56.147, 56.925, 60.86, 80.328, 108.69", \
          "28.242, 29.922, 33.762, 38.571, 42.452, 47.205, 48.464, 51.101, 53.916, 55.87, 56.779, 57.007, 57.927, 62.546, 82.3, 110.95", \
          "30.5, 32.138, 35.9, 40.64, 44.483, 49.203, 50.523, 53.899, 57.452, 59.888, 61.015, 61.256, 62.215, 67.027, 87.501, 116.94", \
          "33.225, 34.782, 38.383, 42.961, 46.707, 53.325, 55.039, 58.583, 62.307, 64.859, 66.039, 66.29, 67.294, 72.325, 93.645, 124.06", \
          "36.305, 37.743, 41.096, 45.413, 51.333, 58.276, 60.072, 63.782, 67.679, 70.347, 71.58, 71.843, 72.892, 78.146, 100.35, 131.84" \
          );
        }
        cell_fall (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "13.83, 14.523, 16.141, 18.222, 19.938, 22.076, 22.649, 23.853, 25.148, 26.052, 26.473, 26.564, 26.925, 29.878, 43.046, 63.132", \
          "14.756, 15.449, 17.066, 19.145, 20.858, 22.991, 23.562, 24.763, 26.054, 26.955, 27.376, 27.471, 28.054, 31.017, 44.208, 64.31", \
          "15.955, 16.654, 18.281, 20.367, 22.084, 24.219, 24.789, 25.99, 27.28, 28.185, 28.87, 29.017, 29.605, 32.587, 45.834, 65.979", \
          "17.975, 18.694, 20.361, 22.487, 24.229, 26.386, 26.961, 28.17, 29.472, 30.98, 31.682, 31.833, 32.433, 35.476, 48.901, 69.183", \
          "21.081, 21.847, 23.613, 25.846, 27.661, 29.893, 30.487, 31.733, 34.072, 35.685, 36.432, 36.592, 37.23, 40.445, 54.4, 75.115", \
          "22.222, 23.008, 24.815, 27.094, 28.942, 31.211, 31.813, 33.409, 35.83, 37.495, 38.265, 38.43, 39.087, 42.39, 56.628, 77.587", \
          "24.802, 25.626, 27.52, 29.902, 31.826, 34.181, 34.804, 37.178, 39.816, 41.62, 42.453, 42.631, 43.339, 46.886, 61.93, 83.625", \
          "25.533, 26.367, 28.283, 30.69, 32.635, 35.013, 35.642, 38.226, 40.931, 42.779, 43.631, 43.813, 44.538, 48.162, 63.473, 85.422", \
          "27.429, 28.283, 30.245, 32.71, 34.7, 37.131, 38.1, 40.867, 43.752, 45.718, 46.623, 46.816, 47.585, 51.422, 67.479, 90.167", \
          "29.637, 30.506, 32.502, 35.013, 37.04, 39.517, 40.805, 43.78, 46.876, 48.981, 49.95, 50.157, 50.979, 55.073, 72.067, 95.732", \
          "32.048, 32.921, 34.932, 37.464, 39.511, 42.015, 43.552, 46.743, 50.06, 52.313, 53.349, 53.57, 54.449, 58.822, 76.861, 101.68" \
          );
        }
        rise_transition (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "10.186, 13.415, 20.963, 30.686, 38.71, 48.707, 51.382, 57.015, 63.071, 67.296, 69.267, 69.69, 71.38, 79.971, 118.28, 176.74", \
          "10.331, 13.534, 21.046, 30.746, 38.759, 48.746, 51.42, 57.049, 63.102, 67.325, 69.296, 69.718, 71.408, 79.996, 118.3, 176.75", \
          "10.538, 13.703, 21.165, 30.832, 38.828, 48.803, 51.474, 57.098, 63.146, 67.367, 69.337, 69.759, 71.447, 80.032, 118.32, 176.76", \
          "10.939, 14.032, 21.396, 30.999, 38.965, 48.914, 51.579, 57.194, 63.234, 67.449, 69.417, 69.838, 71.525, 80.101, 118.37, 176.8", \
          "11.693, 14.653, 21.836, 31.318, 39.225, 49.125, 51.781, 57.377, 63.4, 67.606, 69.569, 69.99, 71.673, 80.235, 118.46, 176.86", \
          "12.009, 14.915, 22.022, 31.454, 39.336, 49.215, 51.866, 57.455, 63.471, 67.673, 69.634, 70.055, 71.737, 80.292, 118.5, 188.44", \
          "12.778, 15.557, 22.482, 31.79, 39.611, 49.44, 52.08, 57.649, 63.648, 67.84, 69.797, 70.216, 71.895, 80.434, 135.87, 194.1", \
          "13.004, 15.747, 22.62, 31.891, 39.694, 49.507, 52.144, 57.708, 63.702, 67.89, 69.846, 89.176, 90.865, 99.446, 137.66, 195.89", \
          "13.589, 16.242, 22.981, 32.158, 39.912, 49.686, 75.717, 81.382, 87.462, 91.698, 93.673, 94.097, 95.789, 104.39, 142.65, 200.92", \
          "14.235, 16.799, 23.394, 32.465, 68.979, 79.182, 81.897, 87.597, 93.706, 97.96, 99.944, 100.37, 102.07, 110.69, 149.03, 207.35", \
          "14.846, 17.343, 23.81, 67.569, 76.036, 86.374, 89.116, 94.866, 101.02, 105.3, 107.29, 107.72, 109.43, 118.1, 156.54, 214.94" \
          );
        }
        fall_transition (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "6.0896, 7.4205, 10.528, 14.528, 17.829, 21.942, 23.043, 25.36, 27.851, 29.59, 30.401, 30.575, 31.27, 59.601, 87.774, 130.76", \
          "6.2375, 7.5618, 10.656, 14.643, 17.936, 22.039, 23.138, 25.452, 27.939, 29.675, 30.485, 52.83, 54.073, 60.391, 88.564, 131.55", \
          "6.4491, 7.7643, 10.84, 14.809, 18.089, 22.18, 23.276, 25.584, 28.066, 52.214, 53.664, 53.975, 55.218, 61.536, 89.71, 132.69", \
          "6.8624, 8.1613, 11.203, 15.136, 18.392, 22.459, 23.549, 25.845, 51.392, 54.5, 55.95, 56.261, 57.504, 63.823, 91.999, 134.98", \
          "7.6496, 8.9229, 11.906, 15.773, 18.985, 23.005, 24.084, 51.494, 55.951, 59.061, 60.512, 60.823, 62.066, 68.388, 96.569, 139.56", \
          "7.9848, 9.2498, 12.211, 16.051, 19.244, 23.245, 24.319, 53.527, 57.986, 61.096, 62.548, 62.859, 64.103, 70.426, 98.612, 141.61", \
          "8.8167, 10.069, 12.983, 16.762, 19.91, 23.862, 24.925, 58.857, 63.323, 66.437, 67.89, 68.202, 69.447, 75.776, 103.98, 146.98", \
          "9.0663, 10.317, 13.221, 16.983, 20.117, 24.055, 25.114, 60.549, 65.018, 68.133, 69.587, 69.899, 71.144, 77.476, 105.68, 148.69", \
          "9.726, 10.98, 13.863, 17.582, 20.682, 24.582, 61.104, 65.273, 69.75, 72.871, 74.327, 74.639, 75.886, 82.225, 110.45, 153.48", \
          "10.489, 11.763, 14.639, 18.318, 21.381, 25.238, 67.13, 71.316, 75.806, 78.936, 80.395, 80.708, 81.958, 88.309, 116.57, 159.62", \
          "11.269, 12.589, 15.488, 19.139, 22.167, 25.98, 74.223, 78.432, 82.944, 86.085, 87.55, 87.864, 89.118, 95.489, 123.8, 166.88" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "14.072, 15.557, 19.021, 23.479, 27.156, 31.737, 32.963, 35.545, 38.32, 40.257, 41.161, 41.354, 42.129, 46.068, 63.637, 90.463", \
          "15.447, 16.935, 20.396, 24.838, 28.497, 33.052, 34.271, 36.837, 39.596, 41.521, 42.419, 42.612, 43.382, 47.297, 64.773, 91.483", \
          "17.088, 18.6, 22.097, 26.554, 30.212, 34.756, 35.97, 38.525, 41.271, 43.186, 44.08, 44.271, 45.037, 48.931, 66.307, 92.88", \
          "19.606, 21.182, 24.79, 29.336, 33.036, 37.605, 38.822, 41.38, 44.123, 46.034, 46.925, 47.116, 47.879, 51.757, 69.025, 95.411", \
          "23.169, 24.834, 28.621, 33.345, 37.154, 41.82, 43.058, 45.652, 48.426, 50.353, 51.25, 51.443, 52.211, 56.106, 73.354, 99.583", \
          "24.452, 26.136, 29.966, 34.74, 38.584, 43.288, 44.534, 47.144, 49.932, 51.869, 52.77, 52.963, 53.734, 57.643, 74.917, 101.13", \
          "27.39, 29.078, 32.932, 37.75, 41.634, 46.386, 47.644, 50.279, 53.092, 55.044, 55.953, 56.147, 56.925, 60.86, 78.211, 104.45", \
          "28.242, 29.922, 33.762, 38.571, 42.452, 47.205, 48.464, 51.101, 53.916, 55.87, 56.779, 56.974, 57.752, 61.692, 79.059, 105.31", \
          "30.5, 32.138, 35.9, 40.64, 44.483, 49.203, 50.456, 53.082, 55.889, 57.839, 58.747, 58.941, 59.718, 63.654, 81.03, 107.31", \
          "33.225, 34.782, 38.383, 42.961, 46.7, 51.319, 52.549, 55.133, 57.901, 59.827, 60.725, 60.917, 61.686, 65.586, 82.882, 109.16", \
          "36.305, 37.743, 41.096, 45.409, 48.967, 53.401, 54.588, 57.088, 59.776, 61.652, 62.528, 62.716, 63.467, 67.286, 84.357, 110.53" \
          );
        }
        cell_fall (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "13.83, 14.523, 16.141, 18.222, 19.938, 22.076, 22.649, 23.853, 25.148, 26.052, 26.473, 26.564, 26.925, 28.762, 36.954, 49.455", \
          "14.756, 15.449, 17.066, 19.145, 20.858, 22.991, 23.562, 24.763, 26.054, 26.955, 27.376, 27.466, 27.826, 29.657, 37.821, 50.279", \
          "15.955, 16.654, 18.281, 20.367, 22.084, 24.219, 24.789, 25.99, 27.28, 28.179, 28.599, 28.689, 29.048, 30.876, 39.015, 51.425", \
          "17.975, 18.694, 20.361, 22.487, 24.229, 26.386, 26.961, 28.17, 29.467, 30.37, 30.791, 30.882, 31.242, 33.074, 41.206, 53.561", \
          "21.081, 21.847, 23.613, 25.846, 27.661, 29.893, 30.487, 31.73, 33.059, 33.983, 34.412, 34.505, 34.872, 36.736, 44.948, 57.305", \
          "22.222, 23.008, 24.815, 27.094, 28.942, 31.211, 31.813, 33.073, 34.419, 35.354, 35.788, 35.882, 36.253, 38.136, 46.403, 58.789", \
          "24.802, 25.626, 27.52, 29.902, 31.826, 34.181, 34.804, 36.107, 37.496, 38.458, 38.905, 39.001, 39.383, 41.314, 49.741, 62.241", \
          "25.533, 26.367, 28.283, 30.69, 32.635, 35.013, 35.642, 36.957, 38.357, 39.327, 39.778, 39.874, 40.259, 42.205, 50.682, 63.223", \
          "27.429, 28.283, 30.245, 32.71, 34.7, 37.131, 37.774, 39.116, 40.545, 41.534, 41.994, 42.092, 42.485, 44.466, 53.069, 65.724", \
          "29.637, 30.506, 32.502, 35.013, 37.04, 39.517, 40.172, 41.539, 42.994, 44.001, 44.468, 44.568, 44.968, 46.982, 55.713, 68.496", \
          "32.048, 32.921, 34.932, 37.464, 39.511, 42.015, 42.676, 44.059, 45.531, 46.549, 47.022, 47.124, 47.527, 49.566, 58.392, 71.283" \
          );
        }
        rise_transition (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "10.186, 13.415, 20.963, 30.686, 38.71, 48.707, 51.382, 57.015, 63.071, 67.296, 69.267, 69.69, 71.38, 79.971, 118.28, 176.74", \
          "10.331, 13.534, 21.046, 30.746, 38.759, 48.746, 51.42, 57.049, 63.102, 67.325, 69.296, 69.718, 71.408, 79.996, 118.3, 176.75", \
          "10.538, 13.703, 21.165, 30.832, 38.828, 48.803, 51.474, 57.098, 63.146, 67.367, 69.337, 69.759, 71.447, 80.032, 118.32, 176.76", \
          "10.939, 14.032, 21.396, 30.999, 38.965, 48.914, 51.579, 57.194, 63.234, 67.449, 69.417, 69.838, 71.525, 80.101, 118.37, 176.8", \
          "11.693, 14.653, 21.836, 31.318, 39.225, 49.125, 51.781, 57.377, 63.4, 67.606, 69.569, 69.99, 71.673, 80.235, 118.46, 176.86", \
          "12.009, 14.915, 22.022, 31.454, 39.336, 49.215, 51.866, 57.455, 63.471, 67.673, 69.634, 70.055, 71.737, 80.292, 118.5, 176.89", \
          "12.778, 15.557, 22.482, 31.79, 39.611, 49.44, 52.08, 57.649, 63.648, 67.84, 69.797, 70.216, 71.895, 80.434, 118.6, 176.95", \
          "13.004, 15.747, 22.62, 31.891, 39.694, 49.507, 52.144, 57.708, 63.702, 67.89, 69.846, 70.265, 71.942, 80.476, 118.63, 176.97", \
          "13.589, 16.242, 22.981, 32.158, 39.912, 49.686, 52.315, 57.863, 63.843, 68.023, 69.976, 70.394, 72.069, 80.59, 118.71, 177.03", \
          "14.235, 16.799, 23.394, 32.465, 40.166, 49.894, 52.513, 58.044, 64.009, 68.179, 70.127, 70.545, 72.216, 80.723, 118.8, 177.09", \
          "14.846, 17.343, 23.81, 32.779, 40.427, 50.108, 52.718, 58.231, 64.18, 68.34, 70.285, 70.701, 72.369, 80.861, 118.9, 177.15" \
          );
        }
        fall_transition (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "6.0896, 7.4205, 10.528, 14.528, 17.829, 21.942, 23.043, 25.36, 27.851, 29.59, 30.401, 30.575, 31.27, 34.805, 50.569, 74.626", \
          "6.2375, 7.5618, 10.656, 14.643, 17.936, 22.039, 23.138, 25.452, 27.939, 29.675, 30.485, 30.659, 31.353, 34.884, 50.636, 74.681", \
          "6.4491, 7.7643, 10.84, 14.809, 18.089, 22.18, 23.276, 25.584, 28.066, 29.798, 30.607, 30.78, 31.473, 34.998, 50.731, 74.76", \
          "6.8624, 8.1613, 11.203, 15.136, 18.392, 22.459, 23.549, 25.845, 28.317, 30.043, 30.848, 31.021, 31.712, 35.225, 50.92, 74.917", \
          "7.6496, 8.9229, 11.906, 15.773, 18.985, 23.005, 24.084, 26.36, 28.811, 30.523, 31.323, 31.494, 32.18, 35.671, 51.295, 75.228", \
          "7.9848, 9.2498, 12.211, 16.051, 19.244, 23.245, 24.319, 26.586, 29.028, 30.735, 31.532, 31.703, 32.387, 35.868, 51.46, 75.366", \
          "8.8167, 10.069, 12.983, 16.762, 19.91, 23.862, 24.925, 27.169, 29.589, 31.281, 32.072, 32.242, 32.921, 36.377, 51.89, 75.725", \
          "9.0663, 10.317, 13.221, 16.983, 20.117, 24.055, 25.114, 27.351, 29.764, 31.452, 32.241, 32.411, 33.088, 36.537, 52.025, 75.838", \
          "9.726, 10.98, 13.863, 17.582, 20.682, 24.582, 25.633, 27.851, 30.246, 31.923, 32.707, 32.875, 33.548, 36.977, 52.398, 76.152", \
          "10.489, 11.763, 14.639, 18.318, 21.381, 25.238, 26.277, 28.474, 30.848, 32.511, 33.289, 33.455, 34.123, 37.528, 52.867, 76.548", \
          "11.269, 12.589, 15.488, 19.139, 22.167, 25.98, 27.008, 29.183, 31.534, 33.182, 33.953, 34.119, 34.781, 38.159, 53.409, 77.007" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "7.6804, 9.1572, 12.59, 16.992, 20.618, 25.13, 26.338, 28.878, 31.609, 33.514, 34.403, 34.594, 35.356, 39.228, 56.492, 82.826", \
          "8.7647, 10.308, 13.842, 18.32, 21.986, 26.533, 27.747, 30.302, 33.045, 34.957, 35.85, 36.041, 36.805, 40.69, 57.986, 84.345", \
          "9.9921, 11.653, 15.381, 20.016, 23.768, 28.393, 29.624, 32.21, 34.982, 36.912, 37.811, 38.004, 38.775, 42.687, 60.065, 86.484", \
          "11.837, 13.725, 17.857, 22.851, 26.818, 31.645, 32.922, 35.593, 38.445, 40.425, 41.346, 41.544, 42.332, 46.326, 63.948, 90.562", \
          "14.593, 16.831, 21.632, 27.285, 31.683, 36.948, 38.326, 41.196, 44.239, 46.34, 47.315, 47.523, 48.356, 52.557, 70.843, 98.036", \
          "15.662, 18.026, 23.069, 28.973, 33.543, 38.991, 40.413, 43.37, 46.498, 48.654, 49.654, 49.868, 50.721, 55.019, 73.634, 101.13", \
          "18.274, 20.917, 26.494, 32.952, 37.912, 43.784, 45.311, 48.476, 51.813, 54.106, 55.167, 55.394, 56.299, 60.844, 80.328, 108.69", \
          "19.07, 21.792, 27.516, 34.126, 39.194, 45.185, 46.742, 49.967, 53.364, 55.697, 56.777, 57.007, 57.927, 62.546, 82.3, 110.95", \
          "21.248, 24.174, 30.274, 37.263, 42.599, 48.891, 50.523, 53.899, 57.452, 59.888, 61.015, 61.256, 62.215, 67.027, 87.501, 116.94", \
          "23.98, 27.146, 33.672, 41.079, 46.707, 53.325, 55.039, 58.583, 62.307, 64.859, 66.039, 66.29, 67.294, 72.325, 93.645, 124.06", \
          "27.163, 30.595, 37.577, 45.413, 51.333, 58.276, 60.072, 63.782, 67.679, 70.347, 71.58, 71.843, 72.892, 78.146, 100.35, 131.84" \
          );
        }
        cell_fall (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "5.8163, 6.9426, 9.5604, 12.918, 15.684, 19.125, 20.046, 21.984, 24.067, 25.52, 26.198, 26.343, 26.924, 29.878, 43.046, 63.132", \
          "6.6756, 7.8529, 10.547, 13.961, 16.755, 20.222, 21.148, 23.095, 25.187, 26.645, 27.326, 27.471, 28.054, 31.017, 44.208, 64.31", \
          "7.6418, 8.9202, 11.773, 15.309, 18.169, 21.693, 22.631, 24.602, 26.714, 28.185, 28.87, 29.017, 29.605, 32.587, 45.834, 65.979", \
          "8.9802, 10.48, 13.71, 17.561, 20.599, 24.287, 25.26, 27.298, 29.472, 30.98, 31.682, 31.833, 32.433, 35.476, 48.901, 69.183", \
          "10.54, 12.429, 16.381, 20.905, 24.361, 28.453, 29.519, 31.733, 34.072, 35.685, 36.432, 36.592, 37.23, 40.445, 54.4, 75.115", \
          "11.006, 13.04, 17.273, 22.079, 25.721, 30, 31.11, 33.409, 35.83, 37.495, 38.265, 38.43, 39.087, 42.39, 56.628, 77.587", \
          "11.912, 14.267, 19.132, 24.594, 28.684, 33.436, 34.658, 37.178, 39.816, 41.62, 42.453, 42.631, 43.339, 46.886, 61.93, 83.625", \
          "12.14, 14.583, 19.622, 25.269, 29.49, 34.382, 35.638, 38.226, 40.931, 42.779, 43.631, 43.813, 44.538, 48.162, 63.473, 85.422", \
          "12.686, 15.352, 20.83, 26.943, 31.496, 36.753, 38.1, 40.867, 43.752, 45.718, 46.623, 46.816, 47.585, 51.422, 67.479, 90.167", \
          "13.261, 16.177, 22.137, 28.762, 33.685, 39.355, 40.805, 43.78, 46.876, 48.981, 49.95, 50.157, 50.979, 55.073, 72.067, 95.732", \
          "13.836, 17.016, 23.47, 30.609, 35.904, 41.996, 43.552, 46.743, 50.06, 52.313, 53.349, 53.57, 54.449, 58.822, 76.861, 101.68" \
          );
        }
        rise_transition (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "11.176, 14.402, 21.931, 31.618, 39.61, 49.564, 52.227, 57.835, 63.864, 68.07, 70.032, 70.453, 72.135, 80.687, 118.82, 177", \
          "12.005, 15.233, 22.763, 32.452, 40.444, 50.398, 53.062, 58.67, 64.698, 68.904, 70.867, 71.288, 72.97, 81.522, 119.66, 177.84", \
          "13.195, 16.427, 23.964, 33.656, 41.649, 51.604, 54.269, 59.877, 65.906, 70.112, 72.075, 72.496, 74.178, 82.731, 120.87, 179.05", \
          "15.533, 18.784, 26.343, 36.048, 44.048, 54.008, 56.673, 62.283, 68.314, 72.521, 74.484, 74.905, 76.588, 85.141, 123.28, 181.46", \
          "20.045, 23.371, 31.018, 40.775, 48.798, 58.778, 61.446, 67.064, 73.1, 77.311, 79.276, 79.697, 81.381, 89.94, 128.09, 186.29", \
          "21.997, 25.37, 33.074, 42.865, 50.904, 60.896, 63.567, 69.189, 75.23, 79.443, 81.409, 81.83, 83.515, 92.078, 130.24, 188.44", \
          "26.941, 30.477, 38.382, 48.293, 56.387, 66.423, 69.103, 74.741, 80.796, 85.018, 86.987, 87.409, 89.097, 97.673, 135.87, 194.1", \
          "28.459, 32.059, 40.041, 49.999, 58.115, 68.168, 70.852, 76.497, 82.557, 86.782, 88.753, 89.176, 90.865, 99.446, 137.66, 195.89", \
          "32.574, 36.377, 44.611, 54.722, 62.91, 73.021, 75.717, 81.382, 87.462, 91.698, 93.673, 94.097, 95.789, 104.39, 142.65, 200.92", \
          "37.58, 41.695, 50.323, 60.678, 68.979, 79.182, 81.897, 87.597, 93.706, 97.96, 99.944, 100.37, 102.07, 110.69, 149.03, 207.35", \
          "43.127, 47.678, 56.865, 67.569, 76.036, 86.374, 89.116, 94.866, 101.02, 105.3, 107.29, 107.72, 109.43, 118.1, 156.54, 214.94" \
          );
        }
        fall_transition (delay_template_11x16) {
          index_1 ("3.1, 10, 20, 40, 80, 97.9, 145, 160, 202, 256, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.63, 2.2, 2.91, 3.1, 3.5, 3.93, 4.23, 4.37, 4.4, 4.52, 5.13, 7.85, 12");
          values ( \
          "8.2462, 10.629, 16.192, 23.349, 29.253, 36.607, 38.575, 42.718, 47.171, 50.279, 51.729, 52.04, 53.283, 59.601, 87.774, 130.76", \
          "9.0341, 11.418, 16.981, 24.139, 30.043, 37.397, 39.365, 43.508, 47.962, 51.069, 52.519, 52.83, 54.073, 60.391, 88.564, 131.55", \
          "10.171, 12.557, 18.122, 25.281, 31.186, 38.541, 40.509, 44.652, 49.106, 52.214, 53.664, 53.975, 55.218, 61.536, 89.71, 132.69", \
          "12.425, 14.82, 20.396, 27.561, 33.468, 40.825, 42.794, 46.938, 51.392, 54.5, 55.95, 56.261, 57.504, 63.823, 91.999, 134.98", \
          "16.857, 19.287, 24.904, 32.093, 38.011, 45.376, 47.347, 51.494, 55.951, 59.061, 60.512, 60.823, 62.066, 68.388, 96.569, 139.56", \
          "18.807, 21.261, 26.905, 34.11, 40.035, 47.406, 49.377, 53.527, 57.986, 61.096, 62.548, 62.859, 64.103, 70.426, 98.612, 141.61", \
          "23.841, 26.379, 32.122, 39.383, 45.334, 52.725, 54.701, 58.857, 63.323, 66.437, 67.89, 68.202, 69.447, 75.776, 103.98, 146.98", \
          "25.414, 27.987, 33.769, 41.052, 47.013, 54.413, 56.39, 60.549, 65.018, 68.133, 69.587, 69.899, 71.144, 77.476, 105.68, 148.69", \
          "29.744, 32.428, 38.341, 45.7, 51.695, 59.121, 61.104, 65.273, 69.75, 72.871, 74.327, 74.639, 75.886, 82.225, 110.45, 153.48", \
          "35.145, 38.012, 44.138, 51.619, 57.669, 65.139, 67.13, 71.316, 75.806, 78.936, 80.395, 80.708, 81.958, 88.309, 116.57, 159.62", \
          "41.306, 44.446, 50.888, 58.551, 64.684, 72.219, 74.223, 78.432, 82.944, 86.085, 87.55, 87.864, 89.118, 95.489, 123.8, 166.88" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "14.34, 15.787, 19.165, 21.751, 23.639, 25.967, 26.408, 27.1, 27.352, 29.743, 33.08, 33.269, 36.354, 39.125, 45.549, 68.237, 88.857", \
          "15.457, 16.903, 20.272, 22.847, 24.726, 27.043, 27.482, 28.17, 28.421, 30.8, 34.12, 34.308, 37.377, 40.135, 46.529, 69.128, 89.688", \
          "16.824, 18.283, 21.668, 24.247, 26.125, 28.438, 28.875, 29.562, 29.812, 32.184, 35.492, 35.679, 38.736, 41.481, 47.846, 70.348, 90.835", \
          "18.958, 20.462, 23.923, 26.54, 28.438, 30.768, 31.208, 31.898, 32.149, 34.529, 37.839, 38.027, 41.081, 43.82, 50.164, 72.558, 92.947", \
          "21.133, 22.696, 26.27, 28.954, 30.892, 33.264, 33.71, 34.411, 34.666, 37.076, 40.418, 40.607, 43.682, 46.434, 52.795, 75.163, 95.492", \
          "21.947, 23.53, 27.147, 29.858, 31.814, 34.205, 34.655, 35.36, 35.617, 38.042, 41.403, 41.592, 44.68, 47.443, 53.819, 76.205, 97.708", \
          "22.538, 24.135, 27.78, 30.511, 32.479, 34.884, 35.336, 36.046, 36.303, 38.741, 42.115, 42.305, 45.404, 48.175, 54.566, 77.785, 99.415", \
          "23.679, 25.296, 28.987, 31.75, 33.74, 36.17, 36.627, 37.344, 37.604, 40.064, 43.467, 43.658, 46.78, 49.568, 55.993, 81.01, 102.92", \
          "25.919, 27.546, 31.273, 34.069, 36.086, 38.549, 39.012, 39.738, 40.002, 42.496, 45.953, 46.202, 50.22, 53.739, 61.646, 87.857, 110.47", \
          "28.014, 29.613, 33.294, 36.071, 38.08, 40.54, 41.003, 41.73, 42.112, 45.696, 50.504, 50.771, 55.05, 58.789, 67.158, 94.612, 118.02", \
          "29.697, 31.247, 34.836, 37.561, 39.539, 43.164, 43.886, 45.01, 45.415, 49.182, 54.227, 54.507, 58.988, 62.898, 71.63, 100.11, 124.19", \
          "31.597, 33.069, 36.505, 39.145, 42.69, 46.837, 47.598, 48.782, 49.209, 53.171, 58.466, 58.759, 63.454, 67.544, 76.664, 106.27, 131.14" \
          );
        }
        cell_fall (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "13.49, 14.175, 15.774, 16.997, 17.89, 18.991, 19.2, 19.527, 19.646, 20.777, 22.355, 22.444, 23.902, 25.212, 30.149, 47.587, 63.421", \
          "14.782, 15.468, 17.066, 18.288, 19.179, 20.277, 20.485, 20.811, 20.93, 22.057, 23.628, 23.717, 25.169, 27.317, 32.298, 49.806, 65.671", \
          "16.421, 17.116, 18.73, 19.961, 20.856, 21.958, 22.167, 22.494, 22.613, 23.741, 25.313, 25.402, 27.872, 30.077, 35.153, 52.847, 68.797", \
          "19.118, 19.843, 21.515, 22.782, 23.7, 24.826, 25.039, 25.372, 25.493, 26.651, 29.596, 29.761, 32.42, 34.771, 40.119, 58.39, 74.618", \
          "22.05, 22.816, 24.577, 25.902, 26.859, 28.028, 28.248, 28.593, 28.718, 30.949, 34.249, 34.433, 37.377, 39.956, 45.754, 65.052, 81.821", \
          "23.196, 23.979, 25.775, 27.125, 28.098, 29.286, 29.51, 29.86, 29.995, 32.571, 36.024, 36.215, 39.286, 41.969, 47.976, 67.782, 84.834", \
          "24.044, 24.839, 26.661, 28.028, 29.014, 30.216, 30.442, 30.796, 31.083, 33.749, 37.318, 37.516, 40.683, 43.446, 49.617, 69.832, 87.119", \
          "25.718, 26.533, 28.401, 29.802, 30.811, 32.04, 32.271, 32.866, 33.172, 36.015, 39.814, 40.023, 43.386, 46.311, 52.82, 73.909, 91.718", \
          "29.131, 29.976, 31.913, 33.365, 34.41, 35.682, 35.929, 36.88, 37.222, 40.406, 44.653, 44.888, 48.64, 51.897, 59.114, 82.153, 101.21", \
          "32.447, 33.303, 35.268, 36.742, 37.803, 39.096, 39.529, 40.565, 40.939, 44.411, 49.047, 49.303, 53.399, 56.954, 64.824, 89.794, 110.2", \
          "35.176, 36.028, 37.987, 39.459, 40.52, 41.813, 42.383, 43.481, 43.877, 47.555, 52.468, 52.74, 57.085, 60.858, 69.214, 95.695, 117.22", \
          "38.307, 39.143, 41.069, 42.519, 43.566, 44.844, 45.574, 46.733, 47.151, 51.035, 56.225, 56.512, 61.107, 65.099, 73.95, 102.03, 124.79" \
          );
        }
        rise_transition (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "11.298, 14.524, 22.061, 27.832, 32.045, 37.242, 38.226, 39.771, 40.333, 45.671, 53.118, 53.539, 60.424, 66.607, 80.94, 131.53, 177.48", \
          "11.395, 14.607, 22.121, 27.882, 32.09, 37.282, 38.264, 39.808, 40.369, 45.704, 53.147, 53.568, 60.45, 66.63, 80.959, 131.54, 177.49", \
          "11.525, 14.714, 22.197, 27.943, 32.143, 37.328, 38.309, 39.852, 40.412, 45.742, 53.179, 53.6, 60.479, 66.656, 80.981, 131.56, 177.5", \
          "11.775, 14.916, 22.331, 28.047, 32.232, 37.402, 38.381, 39.919, 40.479, 45.799, 53.226, 53.646, 60.517, 66.69, 81.006, 131.57, 177.51", \
          "12.111, 15.184, 22.503, 28.175, 32.336, 37.484, 38.459, 39.993, 40.551, 45.857, 53.268, 53.688, 60.549, 66.714, 81.019, 131.56, 183.16", \
          "12.263, 15.305, 22.578, 28.23, 32.38, 37.518, 38.492, 40.023, 40.58, 45.878, 53.283, 53.702, 60.558, 66.72, 81.019, 131.56, 184.67", \
          "12.383, 15.401, 22.638, 28.273, 32.414, 37.544, 38.516, 40.046, 40.602, 45.895, 53.293, 53.712, 60.564, 66.723, 81.018, 140.06, 185.87", \
          "12.639, 15.604, 22.764, 28.363, 32.486, 37.597, 38.567, 40.092, 40.647, 45.927, 53.312, 53.731, 60.574, 66.727, 81.01, 142.6, 188.42", \
          "13.233, 16.074, 23.054, 28.569, 32.647, 37.715, 38.677, 40.192, 40.743, 45.994, 70.082, 70.506, 77.416, 83.613, 97.957, 148.48, 194.32", \
          "13.886, 16.591, 23.371, 28.793, 32.82, 37.839, 38.794, 40.297, 63.349, 68.786, 76.331, 76.757, 83.704, 89.927, 104.32, 154.92, 200.79", \
          "14.466, 17.05, 23.652, 28.99, 32.972, 65.514, 66.535, 68.135, 68.716, 74.208, 81.81, 82.239, 89.227, 95.479, 109.92, 160.62, 206.53", \
          "15.167, 17.604, 23.991, 61.674, 66.275, 71.827, 72.866, 74.493, 75.083, 80.653, 88.34, 88.773, 95.819, 102.11, 116.63, 167.46, 213.43" \
          );
        }
        fall_transition (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "6.1791, 7.5094, 10.617, 12.996, 14.734, 16.877, 17.283, 17.92, 18.152, 20.355, 23.427, 23.601, 26.442, 28.993, 59.862, 97.231, 131.17", \
          "6.3477, 7.6674, 10.754, 13.122, 14.852, 16.988, 17.392, 18.027, 18.259, 20.454, 23.519, 23.692, 26.527, 50.456, 61.046, 98.417, 132.36", \
          "6.5886, 7.8935, 10.952, 13.303, 15.022, 17.147, 17.549, 18.181, 18.411, 20.598, 23.652, 23.825, 47.581, 52.153, 62.747, 100.13, 134.08", \
          "7.0585, 8.336, 11.341, 13.659, 15.358, 17.46, 17.859, 18.485, 18.713, 39.954, 45.486, 45.799, 50.906, 55.488, 66.103, 103.52, 137.48", \
          "7.6786, 8.9231, 11.861, 14.136, 15.808, 17.882, 18.275, 18.894, 19.119, 44.314, 49.894, 50.209, 55.351, 59.96, 70.619, 108.12, 142.12", \
          "7.9505, 9.1818, 12.091, 14.348, 16.009, 18.07, 18.461, 19.076, 42.198, 46.24, 51.848, 52.165, 57.327, 61.951, 72.637, 110.19, 144.21", \
          "8.1614, 9.383, 12.271, 14.514, 16.166, 18.217, 18.606, 19.219, 43.679, 47.743, 53.376, 53.694, 58.874, 63.51, 74.22, 111.82, 145.86", \
          "8.5979, 9.8012, 12.647, 14.862, 16.495, 18.526, 18.912, 46.333, 46.768, 50.884, 56.574, 56.895, 62.117, 66.785, 77.552, 115.26, 149.35", \
          "9.5431, 10.716, 13.481, 15.637, 17.232, 19.219, 51.935, 53.181, 53.632, 57.884, 63.731, 64.059, 69.398, 74.154, 85.082, 123.11, 157.34", \
          "10.474, 11.634, 14.335, 16.439, 17.997, 19.943, 59.008, 60.308, 60.778, 65.198, 71.24, 71.579, 77.066, 81.936, 93.077, 131.54, 165.98", \
          "11.203, 12.369, 15.038, 17.105, 18.636, 20.551, 64.997, 66.347, 66.835, 71.41, 77.636, 77.984, 83.614, 88.596, 99.948, 138.86, 173.51", \
          "11.962, 13.157, 15.817, 17.853, 19.358, 21.241, 71.935, 73.344, 73.853, 78.617, 85.071, 85.431, 91.241, 96.364, 107.99, 147.49, 182.45" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "14.34, 15.787, 19.165, 21.751, 23.639, 25.967, 26.408, 27.1, 27.352, 29.743, 33.08, 33.269, 36.354, 39.125, 45.549, 68.237, 88.857", \
          "15.457, 16.903, 20.272, 22.847, 24.726, 27.043, 27.482, 28.17, 28.421, 30.8, 34.12, 34.308, 37.377, 40.135, 46.529, 69.128, 89.688", \
          "16.824, 18.283, 21.668, 24.247, 26.125, 28.438, 28.875, 29.562, 29.812, 32.184, 35.492, 35.679, 38.736, 41.481, 47.846, 70.348, 90.835", \
          "18.958, 20.462, 23.923, 26.54, 28.438, 30.768, 31.208, 31.898, 32.149, 34.529, 37.839, 38.027, 41.081, 43.82, 50.164, 72.558, 92.947", \
          "21.133, 22.696, 26.27, 28.954, 30.892, 33.264, 33.71, 34.411, 34.666, 37.076, 40.418, 40.607, 43.682, 46.434, 52.795, 75.163, 95.492", \
          "21.947, 23.53, 27.147, 29.858, 31.814, 34.205, 34.655, 35.36, 35.617, 38.042, 41.403, 41.592, 44.68, 47.443, 53.819, 76.205, 96.527", \
          "22.538, 24.135, 27.78, 30.511, 32.479, 34.884, 35.336, 36.046, 36.303, 38.741, 42.115, 42.305, 45.404, 48.175, 54.566, 76.975, 97.298", \
          "23.679, 25.296, 28.987, 31.75, 33.74, 36.17, 36.627, 37.344, 37.604, 40.064, 43.467, 43.658, 46.78, 49.568, 55.993, 78.466, 98.809", \
          "25.919, 27.546, 31.273, 34.069, 36.086, 38.549, 39.012, 39.738, 40.002, 42.496, 45.944, 46.138, 49.299, 52.122, 58.618, 81.27, 101.71", \
          "28.014, 29.613, 33.294, 36.071, 38.08, 40.54, 41.003, 41.73, 41.994, 44.492, 47.952, 48.148, 51.325, 54.164, 60.706, 83.53, 104.11", \
          "29.697, 31.247, 34.836, 37.561, 39.539, 41.968, 42.427, 43.146, 43.407, 45.885, 49.327, 49.521, 52.689, 55.525, 62.071, 84.99, 105.68", \
          "31.597, 33.069, 36.505, 39.134, 41.052, 43.418, 43.866, 44.569, 44.825, 47.254, 50.641, 50.833, 53.963, 56.773, 63.284, 86.23, 107.03" \
          );
        }
        cell_fall (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "13.49, 14.175, 15.774, 16.997, 17.89, 18.991, 19.2, 19.527, 19.646, 20.777, 22.355, 22.444, 23.902, 25.212, 28.248, 38.965, 48.702", \
          "14.782, 15.468, 17.066, 18.288, 19.179, 20.277, 20.485, 20.811, 20.93, 22.057, 23.628, 23.717, 25.169, 26.472, 29.492, 40.151, 49.834", \
          "16.421, 17.116, 18.73, 19.961, 20.856, 21.958, 22.167, 22.494, 22.613, 23.741, 25.313, 25.402, 26.852, 28.153, 31.164, 41.77, 51.394", \
          "19.118, 19.843, 21.515, 22.782, 23.7, 24.826, 25.039, 25.372, 25.493, 26.64, 28.232, 28.322, 29.787, 31.097, 34.12, 44.7, 54.255", \
          "22.05, 22.816, 24.577, 25.902, 26.859, 28.028, 28.248, 28.593, 28.718, 29.903, 31.539, 31.632, 33.131, 34.468, 37.539, 48.182, 57.712", \
          "23.196, 23.979, 25.775, 27.125, 28.098, 29.286, 29.51, 29.86, 29.987, 31.188, 32.846, 32.94, 34.456, 35.807, 38.904, 49.594, 59.13", \
          "24.044, 24.839, 26.661, 28.028, 29.014, 30.216, 30.442, 30.796, 30.925, 32.139, 33.813, 33.907, 35.437, 36.798, 39.917, 50.648, 60.192", \
          "25.718, 26.533, 28.401, 29.802, 30.811, 32.04, 32.271, 32.632, 32.763, 34.002, 35.708, 35.804, 37.36, 38.743, 41.905, 52.727, 62.299", \
          "29.131, 29.976, 31.913, 33.365, 34.41, 35.682, 35.921, 36.295, 36.43, 37.71, 39.471, 39.57, 41.173, 42.595, 45.838, 56.854, 66.504", \
          "32.447, 33.303, 35.268, 36.742, 37.803, 39.096, 39.339, 39.719, 39.857, 41.158, 42.949, 43.049, 44.679, 46.124, 49.419, 60.571, 70.29", \
          "35.176, 36.028, 37.987, 39.459, 40.52, 41.813, 42.056, 42.437, 42.575, 43.879, 45.673, 45.774, 47.408, 48.859, 52.166, 63.362, 73.107", \
          "38.307, 39.143, 41.069, 42.519, 43.566, 44.844, 45.084, 45.46, 45.597, 46.887, 48.665, 48.765, 50.387, 51.827, 55.115, 66.274, 75.997" \
          );
        }
        rise_transition (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "11.298, 14.524, 22.061, 27.832, 32.045, 37.242, 38.226, 39.771, 40.333, 45.671, 53.118, 53.539, 60.424, 66.607, 80.94, 131.53, 177.48", \
          "11.395, 14.607, 22.121, 27.882, 32.09, 37.282, 38.264, 39.808, 40.369, 45.704, 53.147, 53.568, 60.45, 66.63, 80.959, 131.54, 177.49", \
          "11.525, 14.714, 22.197, 27.943, 32.143, 37.328, 38.309, 39.852, 40.412, 45.742, 53.179, 53.6, 60.479, 66.656, 80.981, 131.56, 177.5", \
          "11.775, 14.916, 22.331, 28.047, 32.232, 37.402, 38.381, 39.919, 40.479, 45.799, 53.226, 53.646, 60.517, 66.69, 81.006, 131.57, 177.51", \
          "12.111, 15.184, 22.503, 28.175, 32.336, 37.484, 38.459, 39.993, 40.551, 45.857, 53.268, 53.688, 60.549, 66.714, 81.019, 131.56, 177.5", \
          "12.263, 15.305, 22.578, 28.23, 32.38, 37.518, 38.492, 40.023, 40.58, 45.878, 53.283, 53.702, 60.558, 66.72, 81.019, 131.56, 177.49", \
          "12.383, 15.401, 22.638, 28.273, 32.414, 37.544, 38.516, 40.046, 40.602, 45.895, 53.293, 53.712, 60.564, 66.723, 81.018, 131.55, 177.48", \
          "12.639, 15.604, 22.764, 28.363, 32.486, 37.597, 38.567, 40.092, 40.647, 45.927, 53.312, 53.731, 60.574, 66.727, 81.01, 131.53, 177.46", \
          "13.233, 16.074, 23.054, 28.569, 32.647, 37.715, 38.677, 40.192, 40.743, 45.994, 53.347, 53.764, 60.585, 66.722, 80.98, 131.46, 177.38", \
          "13.886, 16.591, 23.371, 28.793, 32.82, 37.839, 38.794, 40.297, 40.844, 46.061, 53.377, 53.793, 60.588, 66.707, 80.934, 131.36, 177.27", \
          "14.466, 17.05, 23.652, 28.99, 32.972, 37.948, 38.895, 40.388, 40.931, 46.117, 53.401, 53.814, 60.586, 66.688, 80.886, 131.27, 177.17", \
          "15.167, 17.604, 23.991, 29.228, 33.154, 38.077, 39.016, 40.496, 41.035, 46.183, 53.426, 53.838, 60.581, 66.662, 80.824, 131.14, 177.02" \
          );
        }
        fall_transition (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "6.1791, 7.5094, 10.617, 12.996, 14.734, 16.877, 17.283, 17.92, 18.152, 20.355, 23.427, 23.601, 26.442, 28.993, 34.908, 55.792, 74.764", \
          "6.3477, 7.6674, 10.754, 13.122, 14.852, 16.988, 17.392, 18.027, 18.259, 20.454, 23.519, 23.692, 26.527, 29.074, 34.981, 55.845, 74.808", \
          "6.5886, 7.8935, 10.952, 13.303, 15.022, 17.147, 17.549, 18.181, 18.411, 20.598, 23.652, 23.825, 26.651, 29.191, 35.085, 55.922, 74.872", \
          "7.0585, 8.336, 11.341, 13.659, 15.358, 17.46, 17.859, 18.485, 18.713, 20.882, 23.914, 24.086, 26.895, 29.422, 35.291, 56.075, 74.999", \
          "7.6786, 8.9231, 11.861, 14.136, 15.808, 17.882, 18.275, 18.894, 19.119, 21.264, 24.267, 24.438, 27.225, 29.735, 35.57, 56.283, 75.171", \
          "7.9505, 9.1818, 12.091, 14.348, 16.009, 18.07, 18.461, 19.076, 19.3, 21.435, 24.425, 24.595, 27.373, 29.875, 35.695, 56.376, 75.248", \
          "8.1614, 9.383, 12.271, 14.514, 16.166, 18.217, 18.606, 19.219, 19.443, 21.569, 24.55, 24.719, 27.489, 29.984, 35.794, 56.449, 75.309", \
          "8.5979, 9.8012, 12.647, 14.862, 16.495, 18.526, 18.912, 19.52, 19.741, 21.85, 24.811, 24.979, 27.733, 30.216, 36.001, 56.604, 75.438", \
          "9.5431, 10.716, 13.481, 15.637, 17.232, 19.219, 19.598, 20.194, 20.411, 22.483, 25.399, 25.565, 28.284, 30.739, 36.47, 56.956, 75.731", \
          "10.474, 11.634, 14.335, 16.439, 17.997, 19.943, 20.314, 20.898, 21.111, 23.147, 26.019, 26.182, 28.865, 31.292, 36.968, 57.332, 76.046", \
          "11.203, 12.369, 15.038, 17.105, 18.636, 20.551, 20.916, 21.491, 21.701, 23.708, 26.544, 26.705, 29.359, 31.763, 37.394, 57.656, 76.317", \
          "11.962, 13.157, 15.817, 17.853, 19.358, 21.241, 21.6, 22.166, 22.373, 24.35, 27.146, 27.306, 29.928, 32.306, 37.887, 58.033, 76.635" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "7.1836, 8.6725, 12.13, 14.767, 16.689, 19.058, 19.505, 20.209, 20.465, 22.895, 26.282, 26.473, 29.603, 32.413, 38.925, 61.898, 82.759", \
          "8.1647, 9.7311, 13.307, 16.002, 17.956, 20.356, 20.809, 21.521, 21.779, 24.232, 27.644, 27.837, 30.986, 33.809, 40.345, 63.364, 84.246", \
          "9.2451, 10.947, 14.744, 17.554, 19.573, 22.038, 22.502, 23.229, 23.493, 25.994, 29.461, 29.657, 32.845, 35.699, 42.29, 65.414, 86.343", \
          "10.803, 12.766, 17.023, 20.09, 22.263, 24.886, 25.377, 26.145, 26.424, 29.049, 32.658, 32.861, 36.158, 39.094, 45.837, 69.273, 90.347", \
          "12.379, 14.641, 19.455, 22.857, 25.237, 28.085, 28.615, 29.442, 29.742, 32.551, 36.381, 36.595, 40.064, 43.135, 50.138, 74.137, 95.492", \
          "12.994, 15.372, 20.408, 23.947, 26.416, 29.36, 29.906, 30.76, 31.068, 33.959, 37.89, 38.109, 41.658, 44.793, 51.921, 76.204, 97.708", \
          "13.454, 15.918, 21.118, 24.76, 27.294, 30.311, 30.871, 31.744, 32.059, 35.013, 39.021, 39.245, 42.856, 46.042, 53.27, 77.785, 99.415", \
          "14.378, 17.012, 22.534, 26.378, 29.043, 32.206, 32.791, 33.703, 34.033, 37.114, 41.281, 41.513, 45.255, 48.546, 55.985, 81.01, 102.92", \
          "16.355, 19.333, 25.497, 29.741, 32.667, 36.122, 36.76, 37.753, 38.112, 41.454, 45.953, 46.202, 50.22, 53.739, 61.646, 87.857, 110.47", \
          "18.395, 21.707, 28.475, 33.088, 36.251, 39.974, 40.66, 41.727, 42.112, 45.696, 50.504, 50.771, 55.05, 58.789, 67.158, 94.612, 118.02", \
          "20.149, 23.737, 30.989, 35.889, 39.235, 43.164, 43.886, 45.01, 45.415, 49.182, 54.227, 54.507, 58.988, 62.898, 71.63, 100.11, 124.19", \
          "22.228, 26.133, 33.93, 39.145, 42.69, 46.837, 47.598, 48.782, 49.209, 53.171, 58.466, 58.759, 63.454, 67.544, 76.664, 106.27, 131.14" \
          );
        }
        cell_fall (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "6.0107, 7.1518, 9.7904, 11.798, 13.26, 15.06, 15.401, 15.935, 16.13, 17.976, 20.548, 20.694, 23.071, 25.205, 30.149, 47.587, 63.421", \
          "7.4895, 8.7497, 11.57, 13.666, 15.177, 17.025, 17.373, 17.92, 18.118, 19.999, 22.61, 22.758, 25.162, 27.317, 32.298, 49.806, 65.671", \
          "8.9564, 10.421, 13.583, 15.862, 17.478, 19.434, 19.8, 20.374, 20.582, 22.543, 25.246, 25.399, 27.872, 30.077, 35.153, 52.847, 68.797", \
          "10.817, 12.64, 16.466, 19.136, 20.992, 23.202, 23.612, 24.252, 24.484, 26.651, 29.596, 29.761, 32.42, 34.771, 40.119, 58.39, 74.618", \
          "12.465, 14.652, 19.198, 22.331, 24.488, 27.032, 27.501, 28.231, 28.495, 30.949, 34.249, 34.433, 37.377, 39.956, 45.754, 65.052, 81.821", \
          "13.061, 15.381, 20.193, 23.504, 25.779, 28.458, 28.951, 29.718, 29.995, 32.571, 36.024, 36.215, 39.286, 41.969, 47.976, 67.782, 84.834", \
          "13.495, 15.909, 20.912, 24.351, 26.712, 29.49, 30.001, 30.796, 31.083, 33.749, 37.318, 37.516, 40.683, 43.446, 49.617, 69.832, 87.119", \
          "14.341, 16.935, 22.296, 25.977, 28.502, 31.471, 32.017, 32.866, 33.172, 36.015, 39.814, 40.023, 43.386, 46.311, 52.82, 73.909, 91.718", \
          "16.071, 19.008, 25.036, 29.161, 31.991, 35.317, 35.929, 36.88, 37.222, 40.406, 44.653, 44.888, 48.64, 51.897, 59.114, 82.153, 101.21", \
          "17.794, 21.045, 27.653, 32.153, 35.237, 38.862, 39.529, 40.565, 40.939, 44.411, 49.047, 49.303, 53.399, 56.954, 64.824, 89.794, 110.2", \
          "19.248, 22.75, 29.798, 34.572, 37.839, 41.677, 42.383, 43.481, 43.877, 47.555, 52.468, 52.74, 57.085, 60.858, 69.214, 95.695, 117.22", \
          "20.953, 24.737, 32.263, 37.322, 40.775, 44.829, 45.574, 46.733, 47.151, 51.035, 56.225, 56.512, 61.107, 65.099, 73.95, 102.03, 124.79" \
          );
        }
        rise_transition (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "9.694, 12.916, 20.437, 26.193, 30.394, 35.576, 36.556, 38.097, 38.657, 43.979, 51.401, 51.821, 58.683, 64.845, 79.13, 129.55, 175.34", \
          "10.526, 13.75, 21.273, 27.03, 31.232, 36.414, 37.394, 38.935, 39.495, 44.817, 52.24, 52.66, 59.522, 65.684, 79.969, 130.39, 176.18", \
          "11.716, 14.947, 22.478, 28.238, 32.441, 37.624, 38.605, 40.145, 40.706, 46.029, 53.452, 53.872, 60.735, 66.898, 81.183, 131.6, 177.4", \
          "14.045, 17.302, 24.862, 30.633, 34.842, 40.03, 41.011, 42.553, 43.114, 48.44, 55.867, 56.287, 63.153, 69.317, 83.605, 134.03, 179.83", \
          "17.138, 20.458, 28.088, 33.885, 38.107, 43.307, 44.29, 45.835, 46.397, 51.731, 59.166, 59.587, 66.457, 72.626, 86.921, 137.36, 183.16", \
          "18.505, 21.862, 29.534, 35.348, 39.577, 44.785, 45.769, 47.316, 47.878, 53.217, 60.657, 61.078, 67.953, 74.123, 88.423, 138.87, 184.67", \
          "19.57, 22.961, 30.671, 36.499, 40.736, 45.95, 46.936, 48.484, 49.047, 54.39, 61.835, 62.256, 69.133, 75.307, 89.61, 140.06, 185.87", \
          "21.794, 25.265, 33.068, 38.933, 43.188, 48.419, 49.407, 50.959, 51.523, 56.877, 64.334, 64.755, 71.641, 77.82, 92.133, 142.6, 188.42", \
          "26.722, 30.427, 38.508, 44.483, 48.793, 54.075, 55.071, 56.635, 57.203, 62.591, 70.082, 70.506, 77.416, 83.613, 97.957, 148.48, 194.32", \
          "31.806, 35.833, 44.306, 50.44, 54.83, 60.186, 61.194, 62.775, 63.349, 68.786, 76.331, 76.757, 83.704, 89.927, 104.32, 154.92, 200.79", \
          "36.053, 40.409, 49.295, 55.6, 60.077, 65.514, 66.535, 68.135, 68.716, 74.208, 81.81, 82.239, 89.227, 95.479, 109.92, 160.62, 206.53", \
          "40.88, 45.677, 55.13, 61.674, 66.275, 71.827, 72.866, 74.493, 75.083, 80.653, 88.34, 88.773, 95.819, 102.11, 116.63, 167.46, 213.43" \
          );
        }
        fall_transition (delay_template_12x17) {
          index_1 ("3.1, 10, 20, 40, 67.5, 80, 89.9, 111, 160, 214, 262, 320");
          index_2 ("0.17192, 0.402, 0.939, 1.35, 1.65, 2.02, 2.09, 2.2, 2.24, 2.62, 3.15, 3.18, 3.67, 4.11, 5.13, 8.73, 12");
          values ( \
          "8.3924, 10.782, 16.358, 20.624, 23.739, 27.58, 28.306, 29.448, 29.863, 33.808, 39.31, 39.621, 44.707, 49.275, 59.862, 97.231, 131.17", \
          "9.5302, 11.931, 17.521, 21.794, 24.911, 28.754, 29.481, 30.624, 31.039, 34.986, 40.489, 40.801, 45.888, 50.456, 61.046, 98.417, 132.36", \
          "11.094, 13.529, 19.16, 23.45, 26.576, 30.428, 31.156, 32.3, 32.717, 36.668, 42.178, 42.49, 47.581, 52.153, 62.747, 100.13, 134.08", \
          "13.982, 16.52, 22.29, 26.64, 29.797, 33.679, 34.412, 35.563, 35.982, 39.954, 45.486, 45.799, 50.906, 55.488, 66.103, 103.52, 137.48", \
          "17.578, 20.294, 26.323, 30.795, 34.018, 37.962, 38.706, 39.873, 40.297, 44.314, 49.894, 50.209, 55.351, 59.96, 70.619, 108.12, 142.12", \
          "19.108, 21.909, 28.071, 32.607, 35.866, 39.846, 40.595, 41.771, 42.198, 46.24, 51.848, 52.165, 57.327, 61.951, 72.637, 110.19, 144.21", \
          "20.284, 23.153, 29.422, 34.013, 37.302, 41.312, 42.066, 43.249, 43.679, 47.743, 53.376, 53.694, 58.874, 63.51, 74.22, 111.82, 145.86", \
          "22.704, 25.713, 32.216, 36.929, 40.288, 44.367, 45.133, 46.333, 46.768, 50.884, 56.574, 56.895, 62.117, 66.785, 77.552, 115.26, 149.35", \
          "27.985, 31.296, 38.336, 43.347, 46.881, 51.139, 51.935, 53.181, 53.632, 57.884, 63.731, 64.059, 69.398, 74.154, 85.082, 123.11, 157.34", \
          "33.454, 37.046, 44.634, 49.973, 53.706, 58.176, 59.008, 60.308, 60.778, 65.198, 71.24, 71.579, 77.066, 81.936, 93.077, 131.54, 165.98", \
          "38.122, 41.926, 49.95, 55.565, 59.474, 64.132, 64.997, 66.347, 66.835, 71.41, 77.636, 77.984, 83.614, 88.596, 99.948, 138.86, 173.51", \
          "43.606, 47.623, 56.113, 62.039, 66.15, 71.031, 71.935, 73.344, 73.853, 78.617, 85.071, 85.431, 91.241, 96.364, 107.99, 147.49, 182.45" \
          );
        }
      }
    }
  }

  cell (NAND3xp33_ASAP7_75t_L) {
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
      capacitance : 0.46425;
      rise_capacitance : 0.45128;
      fall_capacitance : 0.47722;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.43944;
      rise_capacitance : 0.43999;
      fall_capacitance : 0.43889;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45664;
      rise_capacitance : 0.46007;
      fall_capacitance : 0.45322;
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
        cell_rise (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "4.7166, 5.9303, 7.0376, 8.7158, 11.264, 15.139, 21.046, 30.061, 43.831, 64.874", \
          "6.4049, 7.8098, 9.0535, 10.891, 13.609, 17.651, 23.708, 32.847, 46.714, 67.829", \
          "8.0688, 9.709, 11.139, 13.216, 16.223, 20.587, 26.97, 36.411, 50.533, 71.85", \
          "10.465, 12.45, 14.16, 16.615, 20.116, 25.091, 32.176, 42.355, 57.185, 79.12", \
          "12.021, 14.242, 16.137, 18.841, 22.671, 28.072, 35.686, 46.479, 61.956, 84.513", \
          "13.854, 16.372, 18.501, 21.511, 25.738, 31.652, 39.919, 51.509, 67.894, 91.389", \
          "15.979, 18.875, 21.3, 24.696, 29.414, 35.948, 45.001, 57.579, 75.152, 99.972", \
          "18.413, 21.769, 24.566, 28.453, 33.794, 41.097, 51.101, 64.868, 83.918, 110.49", \
          "21.193, 25.078, 28.322, 32.819, 38.948, 47.228, 58.412, 73.617, 94.448, 123.21", \
          "24.41, 28.862, 32.61, 37.824, 44.923, 54.437, 67.119, 84.105, 107.09, 138.51" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "5.6749, 7.2864, 8.764, 11.011, 14.433, 19.649, 27.61, 39.771, 58.353, 86.757", \
          "7.1427, 8.9226, 10.517, 12.896, 16.456, 21.804, 29.88, 42.134, 60.787, 89.243", \
          "8.5571, 10.564, 12.333, 14.931, 18.745, 24.365, 32.708, 45.199, 64.049, 92.656", \
          "10.475, 12.831, 14.879, 17.848, 22.132, 28.313, 37.274, 50.387, 69.809, 98.899", \
          "11.638, 14.233, 16.47, 19.69, 24.301, 30.896, 40.351, 54.011, 73.984, 103.58", \
          "12.916, 15.814, 18.287, 21.817, 26.83, 33.935, 44.022, 58.425, 79.203, 109.59", \
          "14.264, 17.542, 20.314, 24.235, 29.744, 37.475, 48.344, 63.701, 85.578, 117.13", \
          "15.606, 19.349, 22.495, 26.909, 33.045, 41.552, 53.38, 69.917, 93.215, 126.38", \
          "16.85, 21.129, 24.725, 29.751, 36.677, 46.165, 59.182, 77.166, 102.23, 137.49", \
          "17.901, 22.756, 26.863, 32.611, 40.509, 51.232, 65.75, 85.528, 112.75, 150.63" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "6.1503, 8.7004, 11.056, 14.656, 20.158, 28.57, 41.431, 61.092, 91.153, 137.11", \
          "7.4392, 10.023, 12.396, 16.012, 21.528, 29.951, 42.819, 62.487, 92.552, 138.51", \
          "9.1349, 11.809, 14.231, 17.894, 23.451, 31.907, 44.8, 64.486, 94.564, 140.54", \
          "12.098, 15.02, 17.591, 21.403, 27.098, 35.67, 48.655, 68.409, 98.536, 144.54", \
          "14.266, 17.412, 20.13, 24.098, 29.944, 38.651, 51.748, 71.588, 101.78, 147.83", \
          "17.05, 20.504, 23.437, 27.648, 33.744, 42.684, 55.98, 75.978, 106.29, 152.42", \
          "20.634, 24.477, 27.702, 32.266, 38.747, 48.069, 61.709, 81.993, 112.52, 158.82", \
          "25.299, 29.588, 33.179, 38.214, 45.25, 55.163, 69.37, 90.149, 121.08, 167.68", \
          "31.469, 36.232, 40.241, 45.854, 53.626, 64.387, 79.473, 101.07, 132.7, 179.86", \
          "39.781, 45.005, 49.453, 55.716, 64.384, 76.271, 92.627, 115.51, 148.31, 196.43" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "9.5428, 12.978, 16.153, 21.006, 28.426, 39.769, 57.112, 83.628, 124.17, 186.15", \
          "10.627, 14.078, 17.262, 22.124, 29.551, 40.901, 58.248, 84.767, 125.31, 187.29", \
          "12.102, 15.598, 18.807, 23.694, 31.144, 42.513, 59.875, 86.405, 126.95, 188.94", \
          "14.796, 18.421, 21.711, 26.681, 34.209, 45.645, 63.062, 89.634, 130.21, 192.22", \
          "16.841, 20.593, 23.965, 29.024, 36.641, 48.157, 65.641, 92.264, 132.88, 194.92", \
          "19.534, 23.472, 26.971, 32.174, 39.938, 51.594, 69.198, 95.919, 136.61, 198.7", \
          "23.064, 27.26, 30.945, 36.366, 44.366, 56.254, 74.069, 100.97, 141.79, 203.99", \
          "27.684, 32.225, 36.165, 41.897, 50.251, 62.509, 80.677, 107.88, 148.96, 211.34", \
          "33.726, 38.723, 43.001, 49.156, 58.012, 70.824, 89.551, 117.27, 158.79, 221.52", \
          "41.593, 47.22, 51.947, 58.661, 68.193, 81.786, 101.35, 129.9, 172.16, 235.5" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "5.6294, 6.8239, 7.919, 9.5837, 12.116, 15.973, 21.855, 30.835, 44.554, 65.52", \
          "7.4684, 8.814, 10.019, 11.814, 14.489, 18.489, 24.503, 33.594, 47.4, 68.431", \
          "9.3288, 10.879, 12.248, 14.255, 17.187, 21.475, 27.783, 37.147, 51.188, 72.406", \
          "12.039, 13.89, 15.511, 17.864, 21.254, 26.111, 33.074, 43.129, 57.83, 79.626", \
          "13.838, 15.884, 17.666, 20.244, 23.939, 29.199, 36.666, 47.306, 62.623, 85.008", \
          "16.019, 18.303, 20.279, 23.124, 27.18, 32.922, 41.014, 52.421, 68.611, 91.895", \
          "18.649, 21.23, 23.448, 26.618, 31.106, 37.417, 46.254, 58.614, 75.956, 100.52", \
          "21.805, 24.754, 27.274, 30.85, 35.869, 42.863, 52.581, 66.079, 84.856, 111.13", \
          "25.592, 28.98, 31.868, 35.949, 41.631, 49.469, 60.249, 75.091, 95.585, 124", \
          "30.181, 34.06, 37.377, 42.064, 48.564, 57.457, 69.549, 86.01, 108.53, 139.52" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "6.5914, 8.1896, 9.6636, 11.914, 15.351, 20.601, 28.624, 40.887, 59.633, 88.293", \
          "7.55, 9.1962, 10.701, 12.983, 16.451, 21.729, 29.775, 42.055, 60.815, 89.484", \
          "8.6794, 10.433, 12.008, 14.367, 17.912, 23.261, 31.366, 43.694, 62.488, 91.183", \
          "10.306, 12.328, 14.091, 16.666, 20.437, 26.004, 34.303, 46.79, 65.707, 94.492", \
          "11.239, 13.493, 15.426, 18.206, 22.204, 28.003, 36.517, 49.188, 68.252, 97.147", \
          "12.16, 14.724, 16.895, 19.971, 24.315, 30.481, 39.354, 52.345, 71.674, 100.77", \
          "12.975, 15.925, 18.403, 21.879, 26.71, 33.428, 42.871, 56.4, 76.193, 105.66", \
          "13.578, 16.977, 19.824, 23.798, 29.271, 36.761, 47.056, 61.44, 82.014, 112.14", \
          "13.861, 17.756, 21.019, 25.572, 31.826, 40.313, 51.792, 67.454, 89.279, 120.52", \
          "13.716, 18.146, 21.856, 27.04, 34.174, 43.853, 56.85, 74.29, 97.995, 131.03" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "7.6384, 10.196, 12.558, 16.169, 21.689, 30.128, 43.029, 62.753, 92.909, 139.01", \
          "8.9586, 11.541, 13.918, 17.543, 23.076, 31.525, 44.434, 64.164, 94.324, 140.43", \
          "10.716, 13.367, 15.785, 19.451, 25.021, 33.502, 46.436, 66.185, 96.359, 142.48", \
          "13.827, 16.674, 19.216, 23.014, 28.71, 37.303, 50.329, 70.148, 100.37, 146.53", \
          "16.123, 19.153, 21.819, 25.754, 31.59, 40.312, 53.448, 73.355, 103.65, 149.85", \
          "19.084, 22.369, 25.22, 29.37, 35.436, 44.38, 57.712, 77.78, 108.19, 154.49", \
          "22.9, 26.516, 29.621, 34.084, 40.502, 49.808, 63.478, 83.833, 114.48, 160.94", \
          "27.856, 31.863, 35.289, 40.171, 47.096, 56.957, 71.178, 92.029, 123.08, 169.86", \
          "34.385, 38.815, 42.613, 48.013, 55.607, 66.261, 81.326, 102.99, 134.75, 182.11", \
          "43.137, 47.99, 52.182, 58.165, 66.572, 78.266, 94.537, 117.45, 150.39, 198.75" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.61444, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "9.4899, 12.917, 16.085, 20.929, 28.334, 39.657, 56.969, 83.437, 123.91, 185.78", \
          "10.323, 13.75, 16.917, 21.758, 29.16, 40.477, 57.779, 84.236, 124.69, 186.54", \
          "11.518, 14.948, 18.115, 22.955, 30.353, 41.662, 58.952, 85.391, 125.82, 187.65", \
          "13.865, 17.311, 20.485, 25.328, 32.723, 44.021, 61.291, 87.696, 128.08, 189.84", \
          "15.768, 19.239, 22.424, 27.275, 34.673, 45.966, 63.221, 89.601, 129.95, 191.66", \
          "18.399, 21.918, 25.128, 29.999, 37.408, 48.7, 65.94, 92.288, 132.58, 194.23", \
          "22.005, 25.62, 28.88, 33.794, 41.232, 52.535, 69.762, 96.072, 136.3, 197.86", \
          "26.894, 30.689, 34.048, 39.052, 46.558, 57.898, 75.125, 101.39, 141.54, 202.98", \
          "33.431, 37.555, 41.1, 46.279, 53.929, 65.364, 82.624, 108.86, 148.91, 210.19", \
          "42.031, 46.723, 50.605, 56.115, 64.051, 75.693, 93.064, 119.3, 159.25, 220.33" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "6.4169, 7.6037, 10.355, 12.885, 16.74, 22.623, 31.605, 45.328, 66.302", \
          "8.3637, 9.6755, 12.631, 15.284, 19.265, 25.265, 34.349, 48.152, 69.187", \
          "10.381, 11.876, 15.168, 18.054, 22.298, 28.568, 37.905, 51.927, 73.137", \
          "13.352, 15.119, 18.966, 22.28, 27.059, 33.947, 43.936, 58.583, 80.34", \
          "15.35, 17.288, 21.488, 25.09, 30.252, 37.623, 48.172, 63.409, 85.731", \
          "17.815, 19.954, 24.565, 28.501, 34.12, 42.09, 53.381, 69.461, 92.649", \
          "20.868, 23.251, 28.348, 32.672, 38.819, 47.5, 59.712, 76.913, 101.35", \
          "24.65, 27.335, 33.025, 37.81, 44.573, 54.076, 67.378, 85.974, 112.08", \
          "29.343, 32.395, 38.817, 44.168, 51.67, 62.134, 76.697, 96.947, 125.14", \
          "35.209, 38.688, 45.996, 52.044, 60.455, 72.075, 88.114, 110.28, 140.96" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "7.3814, 8.9447, 12.591, 15.959, 21.107, 28.977, 41.009, 59.403, 87.527", \
          "8.0598, 9.6835, 13.414, 16.839, 22.06, 30.031, 42.206, 60.806, 89.222", \
          "8.622, 10.347, 14.188, 17.659, 22.92, 30.922, 43.125, 61.755, 90.214", \
          "9.3306, 11.308, 15.462, 19.082, 24.47, 32.576, 44.858, 63.549, 92.06", \
          "9.667, 11.851, 16.303, 20.079, 25.61, 33.835, 46.211, 64.973, 93.538", \
          "9.9224, 12.369, 17.243, 21.263, 27.031, 35.465, 48.011, 66.904, 95.566", \
          "10.03, 12.781, 18.209, 22.586, 28.724, 37.506, 50.35, 69.48, 98.321", \
          "9.9153, 12.989, 19.086, 23.944, 30.623, 39.951, 53.295, 72.843, 102.01", \
          "9.4922, 12.884, 19.72, 25.173, 32.583, 42.715, 56.85, 77.103, 106.85", \
          "8.657, 12.339, 19.928, 26.056, 34.371, 45.596, 60.906, 82.288, 113.02" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "9.2309, 11.782, 17.742, 23.25, 31.671, 44.544, 64.226, 94.318, 140.33", \
          "10.576, 13.146, 19.13, 24.649, 33.08, 45.961, 65.649, 95.745, 141.76", \
          "12.387, 15.009, 21.062, 26.614, 35.074, 47.98, 67.687, 97.797, 143.82", \
          "15.636, 18.412, 24.68, 30.346, 38.91, 51.904, 71.68, 101.84, 147.9", \
          "18.059, 20.983, 27.473, 33.264, 41.948, 55.047, 74.91, 105.14, 151.24", \
          "21.204, 24.339, 31.172, 37.168, 46.057, 59.344, 79.365, 109.72, 155.91", \
          "25.275, 28.689, 36.012, 42.325, 51.548, 65.156, 85.458, 116.04, 162.41", \
          "30.571, 34.323, 42.294, 49.06, 58.794, 72.922, 93.705, 124.69, 171.39", \
          "37.541, 41.668, 50.426, 57.792, 68.25, 83.17, 104.73, 136.42, 183.7", \
          "46.863, 51.373, 61.004, 69.099, 80.505, 96.545, 119.3, 152.14, 200.41" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "9.0583, 12.503, 20.556, 28, 39.381, 56.783, 83.39, 124.07, 186.28", \
          "9.7335, 13.173, 21.215, 28.648, 40.015, 57.395, 83.973, 124.62, 186.77", \
          "10.712, 14.145, 22.17, 29.589, 40.934, 58.283, 84.817, 125.4, 187.48", \
          "12.669, 16.087, 24.08, 31.469, 42.771, 60.058, 86.506, 126.98, 188.91", \
          "14.291, 17.697, 25.662, 33.027, 44.293, 61.529, 87.906, 128.28, 190.09", \
          "16.584, 19.973, 27.899, 35.23, 46.445, 63.609, 89.885, 130.12, 191.77", \
          "19.826, 23.192, 31.063, 38.345, 49.489, 66.55, 92.683, 132.73, 194.13", \
          "24.412, 27.744, 35.538, 42.751, 53.794, 70.71, 96.641, 136.42, 197.47", \
          "30.898, 34.181, 41.866, 48.982, 59.882, 76.593, 102.24, 141.63, 202.2", \
          "40.07, 43.285, 50.816, 57.794, 68.492, 84.913, 110.15, 149.01, 208.89" \
          );
        }
      }
    }
  }

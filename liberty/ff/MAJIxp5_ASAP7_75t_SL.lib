  cell (MAJIxp5_ASAP7_75t_SL) {
    area : 0.10206;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.25960;
      rise_capacitance : 1.27802;
      fall_capacitance : 1.24118;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.16663;
      rise_capacitance : 1.17153;
      fall_capacitance : 1.16172;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.64671;
      rise_capacitance : 0.65663;
      fall_capacitance : 0.63679;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!((A * B) + (A * C) + (B * C))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.4403, 7.417, 9.6451, 14.681, 19.242, 26.077, 36.418, 52.04", \
          "7.7694, 8.8077, 11.138, 16.306, 20.933, 27.826, 38.216, 53.876", \
          "9.1742, 10.306, 12.8, 18.195, 22.944, 29.95, 40.438, 56.178", \
          "11.5, 12.801, 15.612, 21.493, 26.526, 33.817, 44.571, 60.539", \
          "15.472, 17.038, 20.358, 27.084, 32.668, 40.565, 51.943, 68.503", \
          "18.517, 20.261, 23.918, 31.212, 37.186, 45.538, 57.425, 74.512", \
          "22.723, 24.691, 28.762, 36.737, 43.178, 52.093, 64.64, 82.459", \
          "28.52, 30.774, 35.36, 44.143, 51.124, 60.692, 74.033, 92.785", \
          "36.686, 39.322, 44.58, 54.363, 61.978, 72.295, 86.553, 106.43" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.5793, 6.3835, 8.2154, 12.349, 16.09, 21.694, 30.17, 42.971", \
          "6.6948, 7.5808, 9.5511, 13.867, 17.7, 23.387, 31.933, 44.791", \
          "7.6133, 8.6191, 10.807, 15.441, 19.452, 25.31, 34.009, 46.993", \
          "8.7281, 9.9359, 12.514, 17.789, 22.202, 28.481, 37.591, 50.944", \
          "10.031, 11.526, 14.674, 20.965, 26.091, 33.202, 43.225, 57.497", \
          "10.813, 12.488, 15.99, 22.912, 28.504, 36.197, 46.917, 61.964", \
          "11.767, 13.664, 17.584, 25.228, 31.348, 39.718, 51.294, 67.362", \
          "12.978, 15.153, 19.579, 28.046, 34.745, 43.858, 56.402, 73.7", \
          "14.598, 17.14, 22.216, 31.669, 39.019, 48.94, 62.541, 81.235" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "8.3608, 10.576, 15.646, 27.15, 37.591, 53.254, 76.968, 112.81", \
          "9.7977, 12.013, 17.083, 28.587, 39.028, 54.691, 78.405, 114.24", \
          "11.664, 13.879, 18.949, 30.453, 40.894, 56.557, 80.271, 116.11", \
          "15.396, 17.611, 22.682, 34.185, 44.627, 60.289, 84.004, 119.84", \
          "22.859, 25.075, 30.146, 41.649, 52.091, 67.753, 91.468, 127.31", \
          "29.016, 31.232, 36.303, 47.807, 58.249, 73.911, 97.626, 133.46", \
          "37.785, 40.001, 45.073, 56.577, 67.019, 82.682, 106.4, 142.23", \
          "50.097, 52.314, 57.387, 68.892, 79.335, 94.997, 118.71, 154.55", \
          "67.629, 69.849, 74.924, 86.431, 96.874, 112.54, 136.25, 172.09" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.6681, 8.4627, 12.57, 21.888, 30.346, 43.034, 62.244, 91.274", \
          "8.0726, 9.8675, 13.975, 23.294, 31.752, 44.439, 63.649, 92.679", \
          "9.8941, 11.69, 15.799, 25.118, 33.577, 46.265, 65.475, 94.505", \
          "13.528, 15.328, 19.441, 28.765, 37.225, 49.914, 69.125, 98.156", \
          "20.76, 22.576, 26.708, 36.048, 44.514, 57.207, 76.421, 105.45", \
          "26.691, 28.528, 32.685, 42.046, 50.519, 63.218, 82.437, 111.47", \
          "35.082, 36.962, 41.169, 50.572, 59.061, 71.772, 90.999, 120.04", \
          "46.755, 48.719, 53.025, 62.513, 71.033, 83.767, 103.01, 132.07", \
          "63.157, 65.29, 69.797, 79.454, 88.037, 100.82, 120.1, 149.18" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!C & A";
        cell_rise (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.4403, 7.417, 9.6451, 14.681, 19.242, 26.077, 36.418, 52.04", \
          "7.7694, 8.8077, 11.138, 16.306, 20.933, 27.826, 38.216, 53.876", \
          "9.1742, 10.306, 12.8, 18.195, 22.944, 29.95, 40.438, 56.178", \
          "11.5, 12.801, 15.612, 21.493, 26.526, 33.817, 44.571, 60.539", \
          "15.472, 17.038, 20.358, 27.084, 32.668, 40.565, 51.943, 68.503", \
          "18.517, 20.261, 23.918, 31.212, 37.186, 45.538, 57.425, 74.512", \
          "22.723, 24.691, 28.762, 36.737, 43.178, 52.093, 64.64, 82.459", \
          "28.52, 30.774, 35.36, 44.143, 51.124, 60.692, 74.033, 92.785", \
          "36.686, 39.322, 44.58, 54.363, 61.978, 72.295, 86.553, 106.43" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.4435, 5.2589, 7.1215, 11.337, 15.159, 20.886, 29.553, 42.646", \
          "4.7781, 5.6331, 7.5602, 11.858, 15.721, 21.485, 30.184, 43.303", \
          "4.9809, 5.9078, 7.9554, 12.411, 16.353, 22.19, 30.95, 44.117", \
          "4.9299, 6.0123, 8.3383, 13.188, 17.343, 23.38, 32.315, 45.624", \
          "3.9843, 5.3353, 8.183, 13.871, 18.532, 25.079, 34.49, 48.21", \
          "2.8405, 4.3671, 7.5735, 13.895, 18.975, 25.976, 35.843, 49.979", \
          "0.96821, 2.6982, 6.3284, 13.435, 19.067, 26.702, 37.244, 52.035", \
          "-1.8884, 0.073921, 4.1876, 12.21, 18.519, 26.97, 38.438, 54.19", \
          "-6.1588, -3.9211, 0.75585, 9.8373, 16.943, 26.395, 39.065, 56.157" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "8.3608, 10.576, 15.646, 27.15, 37.591, 53.254, 76.968, 112.81", \
          "9.7977, 12.013, 17.083, 28.587, 39.028, 54.691, 78.405, 114.24", \
          "11.664, 13.879, 18.949, 30.453, 40.894, 56.557, 80.271, 116.11", \
          "15.396, 17.611, 22.682, 34.185, 44.627, 60.289, 84.004, 119.84", \
          "22.859, 25.075, 30.146, 41.649, 52.091, 67.753, 91.468, 127.31", \
          "29.016, 31.232, 36.303, 47.807, 58.249, 73.911, 97.626, 133.46", \
          "37.785, 40.001, 45.073, 56.577, 67.019, 82.682, 106.4, 142.23", \
          "50.097, 52.314, 57.387, 68.892, 79.335, 94.997, 118.71, 154.55", \
          "67.629, 69.849, 74.924, 86.431, 96.874, 112.54, 136.25, 172.09" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.7206, 7.5514, 11.743, 21.261, 29.905, 42.878, 62.527, 92.231", \
          "7.0712, 8.8809, 13.031, 22.475, 31.072, 43.992, 63.589, 93.244", \
          "8.8253, 10.608, 14.702, 24.053, 32.587, 45.44, 64.968, 94.559", \
          "12.333, 14.061, 18.046, 27.207, 35.617, 48.335, 67.726, 97.19", \
          "19.35, 20.967, 24.733, 33.516, 41.678, 54.125, 73.242, 102.45", \
          "25.138, 26.665, 30.25, 38.721, 46.678, 58.901, 77.793, 106.79", \
          "33.382, 34.78, 38.108, 46.134, 53.799, 65.705, 84.274, 112.97", \
          "44.959, 46.176, 49.142, 56.544, 63.799, 75.258, 93.376, 121.66", \
          "61.447, 62.407, 64.857, 71.37, 78.041, 88.865, 106.34, 134.02" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "C & !A";
        cell_rise (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.2669, 6.26, 8.5281, 13.661, 18.312, 25.284, 35.834, 51.77", \
          "5.8838, 6.9194, 9.2576, 14.48, 19.177, 26.19, 36.775, 52.74", \
          "6.5077, 7.6137, 10.071, 15.449, 20.225, 27.31, 37.955, 53.968", \
          "7.419, 8.672, 11.391, 17.138, 22.113, 29.382, 40.188, 56.332", \
          "8.645, 10.154, 13.359, 19.868, 25.292, 33.011, 44.234, 60.733", \
          "9.4085, 11.093, 14.642, 21.727, 27.52, 35.63, 47.239, 64.088", \
          "10.334, 12.235, 16.21, 24.025, 30.304, 38.955, 51.129, 68.519", \
          "11.487, 13.653, 18.145, 26.847, 33.731, 43.083, 56.025, 74.197", \
          "12.999, 15.505, 20.646, 30.433, 38.057, 48.281, 62.223, 81.477" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.5793, 6.3835, 8.2154, 12.349, 16.09, 21.694, 30.17, 42.971", \
          "6.6948, 7.5808, 9.5511, 13.867, 17.7, 23.387, 31.933, 44.791", \
          "7.6133, 8.6191, 10.807, 15.441, 19.452, 25.31, 34.009, 46.993", \
          "8.7281, 9.9359, 12.514, 17.789, 22.202, 28.481, 37.591, 50.944", \
          "10.031, 11.526, 14.674, 20.965, 26.091, 33.202, 43.225, 57.497", \
          "10.813, 12.488, 15.99, 22.912, 28.504, 36.197, 46.917, 61.964", \
          "11.767, 13.664, 17.584, 25.228, 31.348, 39.718, 51.294, 67.362", \
          "12.978, 15.153, 19.579, 28.046, 34.745, 43.858, 56.402, 73.7", \
          "14.598, 17.14, 22.216, 31.669, 39.019, 48.94, 62.541, 81.235" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "7.4636, 9.7212, 14.89, 26.626, 37.284, 53.279, 77.505, 114.13", \
          "8.929, 11.162, 16.283, 27.934, 38.538, 54.472, 78.638, 115.2", \
          "10.832, 13.034, 18.091, 29.634, 40.166, 56.022, 80.109, 116.6", \
          "14.638, 16.777, 21.708, 33.033, 43.421, 59.122, 83.051, 119.4", \
          "22.251, 24.263, 28.941, 39.83, 49.933, 65.322, 88.935, 124.99", \
          "28.531, 30.439, 34.909, 45.438, 55.305, 70.437, 93.79, 129.6", \
          "37.476, 39.235, 43.408, 53.426, 62.955, 77.721, 100.7, 136.17", \
          "50.037, 51.588, 55.343, 64.642, 73.699, 87.951, 110.41, 145.39", \
          "67.926, 69.18, 72.342, 80.617, 89.001, 102.52, 124.24, 158.53" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.6681, 8.4627, 12.57, 21.888, 30.346, 43.034, 62.244, 91.274", \
          "8.0726, 9.8675, 13.975, 23.294, 31.752, 44.439, 63.649, 92.679", \
          "9.8941, 11.69, 15.799, 25.118, 33.577, 46.265, 65.475, 94.505", \
          "13.528, 15.328, 19.441, 28.765, 37.225, 49.914, 69.125, 98.156", \
          "20.76, 22.576, 26.708, 36.048, 44.514, 57.207, 76.421, 105.45", \
          "26.691, 28.528, 32.685, 42.046, 50.519, 63.218, 82.437, 111.47", \
          "35.082, 36.962, 41.169, 50.572, 59.061, 71.772, 90.999, 120.04", \
          "46.755, 48.719, 53.025, 62.513, 71.033, 83.767, 103.01, 132.07", \
          "63.157, 65.29, 69.797, 79.454, 88.037, 100.82, 120.1, 149.18" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "5.5468, 6.4999, 6.8917, 7.9517, 8.7094, 9.1731, 11.297, 13.728, 14.538, 18.934, 20.245, 25.101, 35.428, 51.03", \
          "6.3411, 7.3185, 7.7187, 8.7797, 9.5503, 10.021, 12.171, 14.623, 15.439, 19.858, 21.174, 26.044, 36.389, 52.006", \
          "6.9064, 7.9085, 8.3174, 9.3981, 10.166, 10.644, 12.82, 15.293, 16.115, 20.557, 21.878, 26.763, 37.127, 52.758", \
          "7.2621, 8.2825, 8.6978, 9.7931, 10.57, 11.043, 13.238, 15.728, 16.554, 21.014, 22.338, 27.235, 37.613, 53.256", \
          "8.8529, 9.9736, 10.425, 11.604, 12.432, 12.933, 15.193, 17.778, 18.63, 23.198, 24.547, 29.515, 39.985, 55.699", \
          "10.79, 12.056, 12.561, 13.866, 14.774, 15.32, 17.754, 20.441, 21.336, 26.093, 27.486, 32.584, 43.228, 59.086", \
          "11.485, 12.804, 13.329, 14.683, 15.622, 16.186, 18.689, 21.439, 22.335, 27.171, 28.583, 33.738, 44.46, 60.384", \
          "15.865, 17.506, 18.153, 19.808, 20.942, 21.619, 24.582, 27.764, 28.787, 34.104, 35.656, 41.244, 52.599, 69.092", \
          "23.599, 25.707, 26.532, 28.628, 30.052, 30.898, 34.564, 38.441, 39.675, 45.994, 47.781, 54.175, 66.828, 84.642" \
          );
        }
        cell_fall (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "4.7844, 5.5847, 5.9137, 6.7881, 7.4131, 7.7956, 9.5474, 11.552, 12.22, 15.845, 16.926, 20.929, 29.441, 42.301", \
          "5.1952, 6.0279, 6.3683, 7.269, 7.9098, 8.301, 10.086, 12.118, 12.793, 16.449, 17.536, 21.56, 30.099, 42.979", \
          "5.4231, 6.2892, 6.6415, 7.5697, 8.2273, 8.6278, 10.447, 12.509, 13.192, 16.881, 17.976, 22.022, 30.589, 43.492", \
          "5.5412, 6.4315, 6.7925, 7.741, 8.4111, 8.8185, 10.664, 12.748, 13.438, 17.153, 18.254, 22.317, 30.906, 43.827", \
          "5.8592, 6.8744, 7.2814, 8.3397, 9.0785, 9.5246, 11.521, 13.737, 14.464, 18.336, 19.474, 23.645, 32.379, 45.418", \
          "5.8695, 7.0471, 7.5159, 8.7254, 9.5622, 10.064, 12.287, 14.712, 15.498, 19.638, 20.839, 25.205, 34.212, 47.484", \
          "5.7951, 7.0294, 7.52, 8.784, 9.6565, 10.18, 12.487, 14.993, 15.804, 20.052, 21.281, 25.729, 34.856, 48.235", \
          "4.7195, 6.2729, 6.8878, 8.4643, 9.546, 10.192, 13.015, 16.031, 16.996, 21.97, 23.384, 28.428, 38.474, 52.733", \
          "1.6341, 3.6336, 4.4206, 6.4287, 7.7988, 8.6139, 12.156, 15.904, 17.095, 23.178, 24.89, 30.933, 42.681, 58.798" \
          );
        }
        rise_transition (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "7.7442, 9.9575, 9.8137, 12.293, 14.066, 15.153, 20.132, 25.837, 27.74, 38.069, 41.151, 52.574, 76.879, 113.62", \
          "9.3416, 11.53, 12.431, 13.831, 15.587, 16.662, 21.595, 27.256, 29.144, 39.41, 42.475, 53.846, 78.071, 114.74", \
          "10.586, 12.755, 13.649, 16.028, 17.731, 17.838, 22.736, 28.361, 30.239, 40.455, 43.508, 54.838, 79, 115.61", \
          "11.416, 13.572, 14.46, 16.826, 18.522, 19.561, 23.496, 29.098, 30.969, 41.151, 44.196, 55.499, 79.62, 116.19", \
          "15.565, 17.656, 18.519, 20.821, 22.473, 23.487, 27.297, 32.781, 34.617, 44.634, 47.636, 58.804, 82.717, 119.09", \
          "21.519, 23.517, 24.344, 26.553, 28.143, 29.121, 33.63, 38.068, 39.853, 49.632, 52.573, 63.547, 87.162, 123.25", \
          "23.863, 25.825, 26.637, 28.81, 30.376, 31.339, 35.788, 40.947, 42.68, 51.599, 54.516, 65.414, 88.912, 124.88", \
          "40.46, 42.162, 42.872, 44.789, 46.182, 47.043, 51.062, 55.793, 57.395, 66.275, 68.277, 78.634, 101.3, 136.48", \
          "73.653, 74.836, 75.344, 76.746, 77.793, 78.451, 81.611, 85.484, 86.826, 94.473, 96.854, 105.08, 126.08, 159.67" \
          );
        }
        fall_transition (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "5.1786, 7.0168, 7.7732, 9.7858, 11.226, 12.107, 16.15, 20.782, 22.326, 30.712, 33.214, 42.488, 62.222, 92.056", \
          "6.6735, 8.4867, 9.2333, 11.221, 12.644, 13.516, 17.517, 22.107, 23.639, 31.965, 34.452, 43.676, 63.332, 93.09", \
          "7.8383, 9.632, 10.371, 12.339, 13.75, 14.614, 18.582, 23.14, 24.662, 32.942, 35.416, 44.602, 64.197, 93.896", \
          "8.6148, 10.396, 11.129, 13.085, 14.487, 15.346, 19.292, 23.829, 25.344, 33.593, 36.059, 45.219, 64.774, 94.433", \
          "12.497, 14.213, 14.922, 16.813, 18.171, 19.005, 22.844, 27.272, 28.755, 36.848, 39.274, 48.305, 67.657, 97.119", \
          "18.069, 19.692, 20.364, 22.163, 23.459, 24.256, 27.94, 32.213, 33.649, 41.519, 43.888, 52.733, 71.795, 100.97", \
          "20.263, 21.849, 22.507, 24.269, 25.54, 26.323, 29.946, 34.159, 35.576, 43.358, 45.704, 54.476, 73.424, 102.49", \
          "35.794, 37.12, 37.676, 39.181, 40.279, 40.959, 44.151, 47.932, 49.218, 56.378, 58.564, 66.819, 84.957, 113.23", \
          "66.855, 67.663, 68.015, 69.005, 69.756, 70.232, 72.56, 75.478, 76.501, 82.418, 84.283, 91.504, 108.02, 134.72" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B & A";
        cell_rise (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "5.5468, 6.4999, 6.8917, 7.9334, 8.6781, 9.134, 11.222, 13.612, 14.409, 18.731, 20.02, 24.795, 34.95, 50.292", \
          "6.3411, 7.3185, 7.7187, 8.7797, 9.5358, 9.9979, 12.109, 14.518, 15.32, 19.663, 20.956, 25.745, 35.917, 51.273", \
          "6.9064, 7.9085, 8.3174, 9.3981, 10.166, 10.634, 12.769, 15.198, 16.005, 20.37, 21.668, 26.47, 36.659, 52.029", \
          "7.2621, 8.2825, 8.6978, 9.7931, 10.57, 11.043, 13.196, 15.64, 16.45, 20.832, 22.134, 26.947, 37.149, 52.529", \
          "8.8529, 9.9736, 10.425, 11.604, 12.432, 12.933, 15.193, 17.726, 18.562, 23.045, 24.37, 29.25, 39.54, 54.988", \
          "10.79, 12.056, 12.561, 13.866, 14.774, 15.32, 17.754, 20.44, 21.319, 25.985, 27.353, 32.359, 42.817, 58.403", \
          "11.485, 12.804, 13.329, 14.683, 15.622, 16.186, 18.689, 21.439, 22.335, 27.08, 28.466, 33.528, 44.062, 59.713", \
          "15.865, 17.506, 18.153, 19.808, 20.942, 21.619, 24.582, 27.764, 28.787, 34.104, 35.631, 41.129, 52.295, 68.509", \
          "23.599, 25.707, 26.532, 28.628, 30.052, 30.898, 34.564, 38.441, 39.675, 45.994, 47.781, 54.123, 66.64, 84.209" \
          );
        }
        cell_fall (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "4.7844, 5.5847, 5.9137, 6.7881, 7.4131, 7.7956, 9.5474, 11.552, 12.22, 15.845, 16.926, 20.929, 29.441, 42.301", \
          "5.1952, 6.0279, 6.3683, 7.269, 7.9098, 8.301, 10.086, 12.118, 12.793, 16.449, 17.536, 21.56, 30.099, 42.979", \
          "5.4231, 6.2892, 6.6415, 7.5697, 8.2273, 8.6278, 10.447, 12.509, 13.192, 16.881, 17.976, 22.022, 30.589, 43.492", \
          "5.5412, 6.4315, 6.7925, 7.741, 8.4111, 8.8185, 10.664, 12.748, 13.438, 17.153, 18.254, 22.317, 30.906, 43.827", \
          "5.8592, 6.8744, 7.2814, 8.3397, 9.0785, 9.5246, 11.521, 13.737, 14.464, 18.336, 19.474, 23.645, 32.379, 45.418", \
          "5.8695, 7.0471, 7.5159, 8.7254, 9.5622, 10.064, 12.287, 14.712, 15.498, 19.638, 20.839, 25.205, 34.212, 47.484", \
          "5.7951, 7.0294, 7.52, 8.784, 9.6565, 10.18, 12.487, 14.993, 15.804, 20.052, 21.281, 25.729, 34.856, 48.235", \
          "4.7195, 6.2729, 6.8878, 8.4643, 9.546, 10.192, 13.015, 16.031, 16.996, 21.97, 23.384, 28.428, 38.474, 52.733", \
          "1.6341, 3.6336, 4.4206, 6.4287, 7.7988, 8.6139, 12.156, 15.904, 17.095, 23.178, 24.89, 30.933, 42.681, 58.798" \
          );
        }
        rise_transition (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "7.7442, 9.9575, 10.868, 13.291, 15.025, 16.086, 20.952, 26.528, 28.387, 38.481, 41.493, 52.654, 76.403, 112.3", \
          "9.3416, 11.53, 12.431, 14.829, 16.546, 17.598, 22.423, 27.957, 29.804, 39.838, 42.834, 53.947, 77.619, 113.45", \
          "10.586, 12.755, 13.649, 16.028, 17.731, 18.776, 23.568, 29.071, 30.907, 40.896, 43.88, 54.954, 78.566, 114.34", \
          "11.416, 13.572, 14.46, 16.826, 18.522, 19.561, 24.332, 29.813, 31.643, 41.601, 44.577, 55.626, 79.198, 114.93", \
          "15.565, 17.656, 18.519, 20.821, 22.473, 23.487, 28.151, 33.524, 35.322, 45.126, 48.062, 58.983, 82.356, 117.89", \
          "21.519, 23.517, 24.344, 26.553, 28.143, 29.121, 33.63, 38.85, 40.601, 50.184, 53.063, 63.801, 86.888, 122.15", \
          "23.863, 25.825, 26.637, 28.81, 30.376, 31.339, 35.788, 40.947, 42.68, 52.175, 55.032, 65.698, 88.672, 123.82", \
          "40.46, 42.162, 42.872, 44.789, 46.182, 47.043, 51.062, 55.793, 57.395, 66.275, 68.973, 79.127, 101.3, 135.68", \
          "73.653, 74.836, 75.344, 76.746, 77.793, 78.451, 81.611, 85.484, 86.826, 94.473, 96.854, 105.99, 126.57, 159.39" \
          );
        }
        fall_transition (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "5.1786, 7.0168, 7.7732, 9.7858, 11.226, 12.107, 16.15, 20.782, 22.326, 30.712, 33.214, 42.488, 62.222, 92.056", \
          "6.6735, 8.4867, 9.2333, 11.221, 12.644, 13.516, 17.517, 22.107, 23.639, 31.965, 34.452, 43.676, 63.332, 93.09", \
          "7.8383, 9.632, 10.371, 12.339, 13.75, 14.614, 18.582, 23.14, 24.662, 32.942, 35.416, 44.602, 64.197, 93.896", \
          "8.6148, 10.396, 11.129, 13.085, 14.487, 15.346, 19.292, 23.829, 25.344, 33.593, 36.059, 45.219, 64.774, 94.433", \
          "12.497, 14.213, 14.922, 16.813, 18.171, 19.005, 22.844, 27.272, 28.755, 36.848, 39.274, 48.305, 67.657, 97.119", \
          "18.069, 19.692, 20.364, 22.163, 23.459, 24.256, 27.94, 32.213, 33.649, 41.519, 43.888, 52.733, 71.795, 100.97", \
          "20.263, 21.849, 22.507, 24.269, 25.54, 26.323, 29.946, 34.159, 35.576, 43.358, 45.704, 54.476, 73.424, 102.49", \
          "35.794, 37.12, 37.676, 39.181, 40.279, 40.959, 44.151, 47.932, 49.218, 56.378, 58.564, 66.819, 84.957, 113.23", \
          "66.855, 67.663, 68.015, 69.005, 69.756, 70.232, 72.56, 75.478, 76.501, 82.418, 84.283, 91.504, 108.02, 134.72" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B & !A";
        cell_rise (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "5.5229, 6.493, 6.8917, 7.9517, 8.7094, 9.1731, 11.297, 13.728, 14.538, 18.934, 20.245, 25.101, 35.428, 51.03", \
          "6.2914, 7.2894, 7.6978, 8.7797, 9.5503, 10.021, 12.171, 14.623, 15.439, 19.858, 21.174, 26.044, 36.389, 52.006", \
          "6.835, 7.8606, 8.2786, 9.3823, 10.166, 10.644, 12.82, 15.293, 16.115, 20.557, 21.878, 26.763, 37.127, 52.758", \
          "7.1761, 8.2217, 8.6467, 9.7665, 10.56, 11.043, 13.238, 15.728, 16.554, 21.014, 22.338, 27.235, 37.613, 53.256", \
          "8.6989, 9.8516, 10.315, 11.524, 12.371, 12.884, 15.193, 17.778, 18.63, 23.198, 24.547, 29.515, 39.985, 55.699", \
          "10.562, 11.864, 12.382, 13.722, 14.651, 15.21, 17.698, 20.441, 21.336, 26.093, 27.486, 32.584, 43.228, 59.086", \
          "11.234, 12.591, 13.13, 14.519, 15.479, 16.056, 18.615, 21.421, 22.335, 27.171, 28.583, 33.738, 44.46, 60.384", \
          "15.532, 17.219, 17.882, 19.573, 20.729, 21.418, 24.431, 27.664, 28.703, 34.104, 35.656, 41.244, 52.599, 69.092", \
          "23.286, 25.47, 26.318, 28.462, 29.91, 30.768, 34.475, 38.38, 39.622, 45.981, 47.781, 54.175, 66.828, 84.642" \
          );
        }
        cell_fall (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "4.6124, 5.4006, 5.7246, 6.5857, 7.2011, 7.5778, 9.3028, 11.277, 11.935, 15.504, 16.568, 20.51, 28.891, 41.554", \
          "5.0365, 5.8578, 6.1933, 7.0809, 7.7122, 8.0975, 9.8548, 11.856, 12.521, 16.119, 17.19, 21.151, 29.558, 42.24", \
          "5.2737, 6.1293, 6.477, 7.3926, 8.0407, 8.4354, 10.228, 12.257, 12.93, 16.562, 17.64, 21.622, 30.056, 42.759", \
          "5.3973, 6.2779, 6.6345, 7.5708, 8.2317, 8.6333, 10.452, 12.504, 13.183, 16.84, 17.923, 21.923, 30.378, 43.099", \
          "5.7354, 6.7459, 7.1502, 8.1994, 8.9305, 9.3716, 11.343, 13.527, 14.243, 18.056, 19.176, 23.282, 31.878, 44.713", \
          "5.7573, 6.9382, 7.4069, 8.6132, 9.4457, 9.9446, 12.147, 14.544, 15.321, 19.402, 20.586, 24.885, 33.751, 46.814", \
          "5.6836, 6.9241, 7.4157, 8.6788, 9.5485, 10.069, 12.36, 14.84, 15.641, 19.832, 21.043, 25.426, 34.41, 47.579", \
          "4.5799, 6.156, 6.7777, 8.3675, 9.455, 10.103, 12.928, 15.934, 16.893, 21.827, 23.228, 28.214, 38.125, 52.173", \
          "1.3735, 3.4137, 4.2141, 6.2507, 7.6364, 8.4593, 12.026, 15.787, 16.98, 23.058, 24.765, 30.779, 42.435, 58.375" \
          );
        }
        rise_transition (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "6.6176, 8.8819, 9.8137, 12.293, 14.066, 15.153, 20.132, 25.837, 27.74, 38.069, 41.151, 52.574, 76.879, 113.62", \
          "8.2234, 10.459, 11.38, 13.831, 15.587, 16.662, 21.595, 27.256, 29.144, 39.41, 42.475, 53.846, 78.071, 114.74", \
          "9.4746, 11.689, 12.601, 15.03, 16.771, 17.838, 22.736, 28.361, 30.239, 40.455, 43.508, 54.838, 79, 115.61", \
          "10.309, 12.508, 13.414, 15.83, 17.561, 18.622, 23.496, 29.098, 30.969, 41.151, 44.196, 55.499, 79.62, 116.19", \
          "14.48, 16.605, 17.483, 19.826, 21.509, 22.542, 27.297, 32.781, 34.617, 44.634, 47.636, 58.804, 82.717, 119.09", \
          "20.465, 22.485, 23.322, 25.561, 27.175, 28.167, 32.752, 38.068, 39.853, 49.632, 52.573, 63.547, 87.162, 123.25", \
          "22.821, 24.8, 25.62, 27.819, 29.405, 30.382, 34.899, 40.149, 41.914, 51.599, 54.516, 65.414, 88.912, 124.88", \
          "39.504, 41.189, 41.895, 43.805, 45.198, 46.061, 50.104, 54.885, 56.508, 65.53, 68.277, 78.634, 101.3, 136.48", \
          "72.87, 73.968, 74.445, 75.778, 76.784, 77.421, 80.514, 84.356, 85.696, 93.39, 95.799, 105.08, 126.08, 159.67" \
          );
        }
        fall_transition (delay_template_9x14) {
          index_1 ("2.3, 10, 16, 20, 40, 68.7, 80, 160, 320");
          index_2 ("0.19664, 0.447, 0.55, 0.824, 1.02, 1.14, 1.69, 2.32, 2.53, 3.67, 4.01, 5.27, 7.95, 12");
          values ( \
          "6.187, 7.9754, 8.7112, 10.669, 12.07, 12.928, 16.86, 21.365, 22.867, 31.024, 33.458, 42.478, 61.671, 90.687", \
          "7.6655, 9.4315, 10.159, 12.094, 13.48, 14.329, 18.224, 22.692, 24.182, 32.285, 34.704, 43.678, 62.799, 91.744", \
          "8.8175, 10.566, 11.286, 13.205, 14.579, 15.421, 19.286, 23.725, 25.207, 33.267, 35.675, 44.614, 63.679, 92.568", \
          "9.5856, 11.323, 12.038, 13.945, 15.311, 16.149, 19.995, 24.414, 25.89, 33.922, 36.322, 45.237, 64.265, 93.118", \
          "13.426, 15.105, 15.798, 17.647, 18.974, 19.789, 23.538, 27.859, 29.305, 37.195, 39.559, 48.355, 67.196, 95.864", \
          "18.936, 20.532, 21.193, 22.959, 24.231, 25.012, 28.621, 32.803, 34.206, 41.892, 44.204, 52.83, 71.401, 99.806", \
          "21.106, 22.669, 23.317, 25.051, 26.3, 27.069, 30.623, 34.749, 36.136, 43.742, 46.033, 54.592, 73.057, 101.36", \
          "36.467, 37.798, 38.355, 39.858, 40.952, 41.629, 44.794, 48.529, 49.796, 56.836, 58.98, 67.064, 84.781, 112.35", \
          "67.188, 68.057, 68.431, 69.473, 70.255, 70.748, 73.135, 76.089, 77.118, 83.024, 84.874, 92.008, 108.23, 134.32" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.1321, 6.1172, 8.3605, 13.426, 18.014, 24.89, 35.295, 51.013", \
          "6.4815, 7.5518, 9.924, 15.135, 19.789, 26.719, 37.167, 52.918", \
          "7.8012, 9.0072, 11.602, 17.091, 21.88, 28.93, 39.477, 55.305", \
          "9.7709, 11.226, 14.264, 20.387, 25.524, 32.904, 43.743, 59.812", \
          "12.746, 14.573, 18.314, 25.583, 31.445, 39.595, 51.194, 67.95", \
          "14.865, 16.925, 21.107, 29.137, 35.529, 44.293, 56.557, 73.974", \
          "17.69, 20.027, 24.719, 33.625, 40.649, 50.19, 63.36, 81.744", \
          "21.495, 24.168, 29.451, 39.327, 47.058, 57.503, 71.797, 91.481", \
          "26.78, 29.882, 35.888, 46.864, 55.367, 66.816, 82.424, 103.75" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.3874, 5.2054, 7.0649, 11.257, 15.051, 20.734, 29.333, 42.323", \
          "5.4498, 6.3698, 8.3867, 12.761, 16.638, 22.392, 31.047, 44.079", \
          "6.2609, 7.3397, 9.6238, 14.346, 18.399, 24.31, 33.097, 46.233", \
          "7.0562, 8.4125, 11.206, 16.693, 21.183, 27.522, 36.698, 50.16", \
          "7.5224, 9.2703, 12.827, 19.621, 24.978, 32.27, 42.42, 56.792", \
          "7.5334, 9.5182, 13.535, 21.158, 27.12, 35.141, 46.112, 61.329", \
          "7.3419, 9.6037, 14.141, 22.69, 29.351, 38.262, 50.314, 66.734", \
          "6.9002, 9.4941, 14.625, 24.178, 31.594, 41.507, 54.854, 72.839", \
          "6.1312, 9.1478, 14.997, 25.666, 33.889, 44.88, 59.69, 79.576" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "7.5116, 9.7799, 14.971, 26.75, 37.44, 53.477, 77.758, 114.45", \
          "8.9054, 11.175, 16.369, 28.148, 38.84, 54.876, 79.158, 115.85", \
          "10.703, 12.978, 18.177, 29.961, 40.654, 56.692, 80.974, 117.67", \
          "14.259, 16.553, 21.774, 33.576, 44.276, 60.319, 84.604, 121.3", \
          "21.219, 23.585, 28.89, 40.762, 51.487, 67.549, 91.849, 128.56", \
          "26.818, 29.274, 34.685, 46.647, 57.405, 73.492, 97.81, 134.53", \
          "34.591, 37.213, 42.824, 54.961, 65.785, 81.922, 106.28, 143.02", \
          "45.142, 48.062, 54.041, 66.509, 77.459, 93.693, 118.12, 154.92", \
          "59.537, 62.972, 69.619, 82.709, 93.902, 110.32, 134.89, 171.79" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.9657, 7.8109, 12.034, 21.614, 30.31, 43.355, 63.105, 92.952", \
          "7.3317, 9.1794, 13.405, 22.988, 31.685, 44.73, 64.48, 94.327", \
          "9.0872, 10.943, 15.177, 24.767, 33.466, 46.513, 66.265, 96.113", \
          "12.537, 14.423, 18.691, 28.307, 37.017, 50.07, 69.828, 99.679", \
          "19.213, 21.208, 25.602, 35.323, 44.07, 57.153, 76.931, 106.8", \
          "24.516, 26.642, 31.192, 41.047, 49.843, 62.963, 82.769, 112.65", \
          "31.784, 34.15, 38.991, 49.102, 57.995, 71.188, 91.048, 120.97", \
          "41.5, 44.278, 49.641, 60.228, 69.305, 82.639, 102.6, 132.6", \
          "54.517, 57.982, 64.258, 75.723, 85.149, 98.757, 118.93, 149.08" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B & C";
        cell_rise (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.5123, 5.5032, 7.7586, 12.852, 17.467, 24.383, 34.851, 50.667", \
          "5.8591, 6.9398, 9.3244, 14.555, 19.228, 26.192, 36.696, 52.539", \
          "7.1733, 8.3989, 11.012, 16.515, 21.315, 28.388, 38.981, 54.891", \
          "9.1394, 10.627, 13.699, 19.836, 24.973, 32.359, 43.224, 59.353", \
          "12.132, 14, 17.788, 25.087, 30.948, 39.09, 50.684, 67.46", \
          "14.279, 16.376, 20.603, 28.67, 35.069, 43.827, 56.078, 73.492", \
          "17.152, 19.516, 24.235, 33.173, 40.216, 49.766, 62.928, 81.297", \
          "21.033, 23.71, 28.98, 38.861, 46.618, 57.095, 71.409, 91.09", \
          "26.433, 29.503, 35.423, 46.329, 54.852, 66.359, 82.037, 103.41" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.3874, 5.2054, 7.0649, 11.257, 15.051, 20.734, 29.333, 42.323", \
          "5.4498, 6.3698, 8.3867, 12.761, 16.638, 22.392, 31.047, 44.079", \
          "6.2609, 7.3397, 9.6238, 14.346, 18.399, 24.31, 33.097, 46.233", \
          "7.0562, 8.4125, 11.206, 16.693, 21.183, 27.522, 36.698, 50.16", \
          "7.5224, 9.2703, 12.827, 19.621, 24.978, 32.27, 42.42, 56.792", \
          "7.5334, 9.5182, 13.535, 21.158, 27.12, 35.141, 46.112, 61.329", \
          "7.3419, 9.6037, 14.141, 22.69, 29.351, 38.262, 50.314, 66.734", \
          "6.9002, 9.4941, 14.625, 24.178, 31.594, 41.507, 54.854, 72.839", \
          "6.1312, 9.1478, 14.997, 25.666, 33.889, 44.88, 59.69, 79.576" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "8.1565, 10.43, 15.633, 27.437, 38.152, 54.224, 78.56, 115.34", \
          "9.6087, 11.88, 17.078, 28.868, 39.57, 55.624, 79.933, 116.67", \
          "11.485, 13.757, 18.949, 30.724, 41.41, 57.44, 81.716, 118.41", \
          "15.208, 17.485, 22.677, 34.427, 45.084, 61.069, 85.277, 121.88", \
          "22.527, 24.846, 30.069, 41.796, 52.406, 68.309, 92.389, 128.8", \
          "28.44, 30.822, 36.103, 47.84, 58.421, 74.263, 98.243, 134.51", \
          "36.666, 39.181, 44.598, 56.393, 66.948, 82.716, 106.56, 142.62", \
          "47.829, 50.62, 56.33, 68.291, 78.842, 94.53, 118.21, 153.99", \
          "62.944, 66.307, 72.641, 85.014, 95.621, 111.24, 134.71, 170.13" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.9657, 7.8109, 12.034, 21.614, 30.31, 43.355, 63.105, 92.952", \
          "7.3317, 9.1794, 13.405, 22.988, 31.685, 44.73, 64.48, 94.327", \
          "9.0872, 10.943, 15.177, 24.767, 33.466, 46.513, 66.265, 96.113", \
          "12.537, 14.423, 18.691, 28.307, 37.017, 50.07, 69.828, 99.679", \
          "19.213, 21.208, 25.602, 35.323, 44.07, 57.153, 76.931, 106.8", \
          "24.516, 26.642, 31.192, 41.047, 49.843, 62.963, 82.769, 112.65", \
          "31.784, 34.15, 38.991, 49.102, 57.995, 71.188, 91.048, 120.97", \
          "41.5, 44.278, 49.641, 60.228, 69.305, 82.639, 102.6, 132.6", \
          "54.517, 57.982, 64.258, 75.723, 85.149, 98.757, 118.93, 149.08" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B & !C";
        cell_rise (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.1321, 6.1172, 8.3605, 13.426, 18.014, 24.89, 35.295, 51.013", \
          "6.4815, 7.5518, 9.924, 15.135, 19.789, 26.719, 37.167, 52.918", \
          "7.8012, 9.0072, 11.602, 17.091, 21.88, 28.93, 39.477, 55.305", \
          "9.7709, 11.226, 14.264, 20.387, 25.524, 32.904, 43.743, 59.812", \
          "12.746, 14.573, 18.314, 25.583, 31.445, 39.595, 51.194, 67.95", \
          "14.865, 16.925, 21.107, 29.137, 35.529, 44.293, 56.557, 73.974", \
          "17.69, 20.027, 24.719, 33.625, 40.649, 50.19, 63.36, 81.744", \
          "21.495, 24.168, 29.451, 39.327, 47.058, 57.503, 71.797, 91.481", \
          "26.78, 29.882, 35.888, 46.864, 55.367, 66.816, 82.424, 103.75" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "3.9552, 4.7764, 6.6419, 10.847, 14.652, 20.355, 28.983, 42.017", \
          "4.9998, 5.9306, 7.9586, 12.342, 16.227, 21.994, 30.674, 43.746", \
          "5.7845, 6.8847, 9.1907, 13.924, 17.98, 23.898, 32.702, 45.871", \
          "6.5447, 7.9349, 10.767, 16.275, 20.764, 27.1, 36.279, 49.759", \
          "6.9918, 8.7793, 12.383, 19.211, 24.573, 31.858, 41.994, 56.357", \
          "7.0107, 9.0329, 13.092, 20.75, 26.72, 34.738, 45.694, 60.89", \
          "6.8463, 9.1384, 13.701, 22.271, 28.944, 37.862, 49.906, 66.302", \
          "6.4569, 9.0682, 14.192, 23.729, 31.153, 41.082, 54.441, 72.415", \
          "5.7745, 8.788, 14.577, 25.158, 33.367, 44.377, 59.224, 79.135" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "7.5116, 9.7799, 14.971, 26.75, 37.44, 53.477, 77.758, 114.45", \
          "8.9054, 11.175, 16.369, 28.148, 38.84, 54.876, 79.158, 115.85", \
          "10.703, 12.978, 18.177, 29.961, 40.654, 56.692, 80.974, 117.67", \
          "14.259, 16.553, 21.774, 33.576, 44.276, 60.319, 84.604, 121.3", \
          "21.219, 23.585, 28.89, 40.762, 51.487, 67.549, 91.849, 128.56", \
          "26.818, 29.274, 34.685, 46.647, 57.405, 73.492, 97.81, 134.53", \
          "34.591, 37.213, 42.824, 54.961, 65.785, 81.922, 106.28, 143.02", \
          "45.142, 48.062, 54.041, 66.509, 77.459, 93.693, 118.12, 154.92", \
          "59.537, 62.972, 69.619, 82.709, 93.902, 110.32, 134.89, 171.79" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.5439, 8.3922, 12.622, 22.22, 30.931, 43.999, 63.785, 93.686", \
          "7.9654, 9.8129, 14.039, 23.625, 32.326, 45.377, 65.139, 95.006", \
          "9.7966, 11.647, 15.872, 25.446, 34.133, 47.164, 66.895, 96.719", \
          "13.409, 15.275, 19.512, 29.074, 37.739, 50.731, 70.404, 100.14", \
          "20.438, 22.381, 26.692, 36.273, 44.909, 57.838, 77.401, 106.98", \
          "26.044, 28.094, 32.516, 42.156, 50.784, 63.672, 83.155, 112.6", \
          "33.735, 36, 40.658, 50.447, 59.089, 71.938, 91.319, 120.59", \
          "43.968, 46.658, 51.793, 61.92, 70.629, 83.459, 102.72, 131.77", \
          "57.452, 60.969, 67.062, 77.919, 86.817, 99.693, 118.85, 147.6" \
          );
        }
      }
    }
  }

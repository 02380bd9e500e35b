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
      capacitance : 1.25762;
      rise_capacitance : 1.26966;
      fall_capacitance : 1.24558;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.16441;
      rise_capacitance : 1.16675;
      fall_capacitance : 1.16208;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.64453;
      rise_capacitance : 0.65510;
      fall_capacitance : 0.63396;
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
        cell_rise (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "5.9092, 6.8894, 9.1127, 11.125, 14.156, 18.723, 25.607, 34.326, 46.766, 51.802", \
          "6.1561, 7.1441, 9.3799, 11.4, 14.438, 19.013, 25.904, 34.627, 47.071, 51.949", \
          "7.48, 8.5265, 10.866, 12.956, 16.072, 20.727, 27.693, 36.475, 48.967, 53.859", \
          "9.0595, 10.179, 12.662, 14.859, 18.109, 22.916, 30.044, 38.962, 51.58, 56.506", \
          "11.719, 12.947, 15.644, 18.011, 21.483, 26.572, 34.034, 43.268, 56.205, 61.229", \
          "16.249, 17.66, 20.697, 23.318, 27.121, 32.636, 40.64, 50.439, 64.019, 69.255", \
          "19.575, 21.131, 24.433, 27.244, 31.281, 37.085, 45.447, 55.631, 69.673, 75.068", \
          "23.869, 25.621, 29.288, 32.36, 36.715, 42.894, 51.704, 62.352, 76.953, 82.545", \
          "29.41, 31.413, 35.565, 38.996, 43.788, 50.48, 59.876, 71.105, 86.385, 92.213", \
          "36.6, 38.903, 43.662, 47.563, 52.95, 60.348, 70.544, 82.539, 98.672, 104.79" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "4.9508, 5.7665, 7.6144, 9.285, 11.8, 15.589, 21.298, 28.527, 38.841, 42.884", \
          "5.1664, 5.9913, 7.8538, 9.5333, 12.058, 15.855, 21.571, 28.806, 39.124, 43.168", \
          "6.2296, 7.126, 9.1137, 10.877, 13.493, 17.384, 23.189, 30.491, 40.865, 44.925", \
          "7.3134, 8.3049, 10.475, 12.372, 15.152, 19.228, 25.226, 32.688, 43.209, 47.31", \
          "8.8063, 9.9473, 12.408, 14.53, 17.598, 22.03, 28.441, 36.287, 47.19, 51.407", \
          "10.717, 12.1, 15.026, 17.5, 21.024, 26.031, 33.15, 41.717, 53.418, 57.894", \
          "11.77, 13.323, 16.582, 19.309, 23.155, 28.563, 36.176, 45.255, 57.555, 62.233", \
          "12.823, 14.579, 18.248, 21.296, 25.555, 31.475, 39.71, 49.429, 62.478, 67.415", \
          "13.817, 15.798, 19.947, 23.385, 28.163, 34.738, 43.767, 54.294, 68.279, 73.538", \
          "14.7, 16.914, 21.585, 25.471, 30.869, 38.26, 48.304, 59.863, 75.033, 80.695" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "8.3369, 10.551, 15.588, 20.158, 27.051, 37.45, 53.136, 73.012, 101.38, 114.13", \
          "8.5269, 10.741, 15.778, 20.348, 27.241, 37.64, 53.326, 73.202, 101.57, 114.27", \
          "9.7614, 11.975, 17.012, 21.582, 28.475, 38.874, 54.561, 74.436, 102.8, 113.92", \
          "11.611, 13.825, 18.862, 23.432, 30.325, 40.724, 56.411, 76.286, 104.65, 115.77", \
          "15.311, 17.525, 22.562, 27.132, 34.025, 44.424, 60.111, 79.986, 108.35, 119.47", \
          "22.711, 24.925, 29.962, 34.532, 41.425, 51.824, 67.511, 87.386, 115.75, 126.87", \
          "28.842, 31.055, 36.093, 40.662, 47.556, 57.954, 73.641, 93.516, 121.88, 133", \
          "37.511, 39.725, 44.762, 49.332, 56.225, 66.624, 82.311, 102.19, 130.55, 141.67", \
          "49.772, 51.986, 57.023, 61.592, 68.486, 78.885, 94.571, 114.45, 142.81, 153.93", \
          "67.111, 69.325, 74.362, 78.932, 85.825, 96.224, 111.91, 131.79, 160.15, 171.27" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "6.6867, 8.4837, 12.573, 16.283, 21.879, 30.321, 43.055, 59.19, 82.217, 91.245", \
          "6.8721, 8.6692, 12.758, 16.468, 22.064, 30.505, 43.239, 59.374, 82.399, 91.427", \
          "8.0768, 9.8735, 13.962, 17.67, 23.265, 31.704, 44.435, 60.565, 83.585, 92.611", \
          "9.8802, 11.677, 15.765, 19.472, 25.065, 33.501, 46.227, 62.351, 85.362, 94.384", \
          "13.481, 15.279, 19.367, 23.073, 28.662, 37.093, 49.81, 65.922, 88.916, 97.931", \
          "20.658, 22.464, 26.558, 30.264, 35.85, 44.271, 56.971, 73.06, 96.021, 105.02", \
          "26.579, 28.397, 32.503, 36.212, 41.797, 50.213, 62.9, 78.972, 101.9, 110.9", \
          "34.916, 36.759, 40.89, 44.608, 50.196, 58.607, 71.28, 87.327, 110.22, 119.2", \
          "46.632, 48.526, 52.713, 56.452, 62.052, 70.463, 83.119, 99.135, 121.98, 130.94", \
          "63.06, 65.055, 69.356, 73.142, 78.775, 87.197, 99.839, 115.82, 138.6, 147.53" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!C & A";
        cell_rise (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "5.9092, 6.8894, 9.1127, 11.125, 14.156, 18.723, 25.607, 34.326, 46.766, 51.643", \
          "6.1561, 7.1441, 9.3799, 11.4, 14.438, 19.013, 25.904, 34.627, 47.071, 51.949", \
          "7.48, 8.5265, 10.866, 12.956, 16.072, 20.727, 27.693, 36.475, 48.967, 53.859", \
          "9.0595, 10.179, 12.662, 14.859, 18.109, 22.916, 30.044, 38.962, 51.58, 56.506", \
          "11.719, 12.947, 15.644, 18.011, 21.483, 26.572, 34.034, 43.268, 56.205, 61.229", \
          "16.249, 17.66, 20.697, 23.318, 27.121, 32.636, 40.64, 50.439, 64.019, 69.255", \
          "19.575, 21.131, 24.433, 27.244, 31.281, 37.085, 45.447, 55.631, 69.673, 75.068", \
          "23.869, 25.621, 29.288, 32.36, 36.715, 42.894, 51.704, 62.352, 76.953, 82.545", \
          "29.41, 31.413, 35.565, 38.996, 43.788, 50.48, 59.876, 71.105, 86.385, 92.213", \
          "36.6, 38.903, 43.662, 47.563, 52.95, 60.348, 70.544, 82.539, 98.672, 104.79" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "4.7907, 5.6026, 7.4447, 9.1116, 11.621, 15.402, 21.097, 28.306, 38.59, 42.621", \
          "4.8316, 5.6489, 7.5001, 9.1728, 11.689, 15.476, 21.177, 28.391, 38.679, 42.711", \
          "5.0107, 5.8718, 7.7971, 9.5174, 12.085, 15.923, 21.671, 28.921, 39.238, 43.278", \
          "5.0797, 6.0197, 8.0817, 9.892, 12.558, 16.496, 22.336, 29.656, 40.031, 44.087", \
          "4.828, 5.9268, 8.279, 10.29, 13.187, 17.366, 23.441, 30.942, 41.474, 45.573", \
          "3.6722, 5.0419, 7.9145, 10.309, 13.669, 18.37, 24.987, 32.94, 43.88, 48.095", \
          "2.4556, 4.0127, 7.2513, 9.9233, 13.63, 18.742, 25.812, 34.167, 45.492, 49.82", \
          "0.57449, 2.3643, 6.0554, 9.0707, 13.212, 18.849, 26.522, 35.436, 47.324, 51.823", \
          "-2.2309, -0.14623, 4.109, 7.5469, 12.221, 18.507, 26.941, 36.59, 49.256, 54.001", \
          "-6.3218, -3.8534, 1.1218, 5.0872, 10.415, 17.487, 26.848, 37.414, 51.091, 56.166" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "8.3369, 10.551, 15.588, 20.158, 27.051, 37.45, 53.136, 73.012, 101.38, 112.5", \
          "8.5269, 10.741, 15.778, 20.348, 27.241, 37.64, 53.326, 73.202, 101.57, 112.69", \
          "9.7614, 11.975, 17.012, 21.582, 28.475, 38.874, 54.561, 74.436, 102.8, 113.92", \
          "11.611, 13.825, 18.862, 23.432, 30.325, 40.724, 56.411, 76.286, 104.65, 115.77", \
          "15.311, 17.525, 22.562, 27.132, 34.025, 44.424, 60.111, 79.986, 108.35, 119.47", \
          "22.711, 24.925, 29.962, 34.532, 41.425, 51.824, 67.511, 87.386, 115.75, 126.87", \
          "28.842, 31.055, 36.093, 40.662, 47.556, 57.954, 73.641, 93.516, 121.88, 133", \
          "37.511, 39.725, 44.762, 49.332, 56.225, 66.624, 82.311, 102.19, 130.55, 141.67", \
          "49.772, 51.986, 57.023, 61.592, 68.486, 78.885, 94.571, 114.45, 142.81, 153.93", \
          "67.111, 69.325, 74.362, 78.932, 85.825, 96.224, 111.91, 131.79, 160.15, 171.27" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "5.8651, 7.7064, 11.897, 15.698, 21.433, 30.085, 43.138, 59.678, 83.287, 92.544", \
          "6.0387, 7.8788, 12.066, 15.865, 21.596, 30.243, 43.288, 59.82, 83.418, 92.672", \
          "7.167, 8.9985, 13.167, 16.949, 22.656, 31.268, 44.266, 60.743, 84.272, 93.502", \
          "8.8577, 10.676, 14.817, 18.574, 24.245, 32.805, 45.73, 62.126, 85.553, 94.746", \
          "12.239, 14.032, 18.116, 21.823, 27.421, 35.878, 48.66, 64.891, 88.113, 97.234", \
          "19.002, 20.744, 24.714, 28.321, 33.775, 42.024, 54.518, 70.421, 93.234, 102.21", \
          "24.605, 26.305, 30.18, 33.705, 39.038, 47.116, 59.372, 75.003, 97.477, 106.33", \
          "32.529, 34.168, 37.91, 41.318, 46.481, 54.317, 66.235, 81.482, 103.48, 112.16", \
          "43.734, 45.289, 48.843, 52.085, 57.008, 64.501, 75.942, 90.645, 111.96, 120.41", \
          "59.581, 61.016, 64.303, 67.311, 71.894, 78.903, 89.669, 103.6, 123.96, 132.07" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "C & !A";
        cell_rise (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "4.6254, 5.6293, 7.9124, 9.9828, 13.105, 17.815, 24.92, 33.921, 46.766, 51.802", \
          "4.7425, 5.7485, 8.035, 10.108, 13.233, 17.946, 25.055, 34.061, 46.911, 51.949", \
          "5.4275, 6.4531, 8.7661, 10.853, 13.991, 18.716, 25.834, 34.848, 47.707, 52.748", \
          "6.2899, 7.3671, 9.7534, 11.88, 15.056, 19.813, 26.959, 35.991, 48.865, 53.91", \
          "7.6022, 8.8174, 11.417, 13.668, 16.967, 21.838, 29.08, 38.18, 51.107, 56.166", \
          "9.2904, 10.791, 13.886, 16.459, 20.107, 25.321, 32.876, 42.206, 55.321, 60.431", \
          "10.195, 11.897, 15.377, 18.226, 22.195, 27.753, 35.64, 45.229, 58.567, 63.737", \
          "11.09, 13.017, 16.964, 20.174, 24.591, 30.658, 39.072, 49.095, 62.819, 68.098", \
          "11.952, 14.112, 18.575, 22.218, 27.208, 33.976, 43.171, 53.879, 68.246, 73.711", \
          "12.778, 15.161, 20.152, 24.269, 29.93, 37.584, 47.85, 59.569, 74.946, 80.715" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "4.9508, 5.7665, 7.6144, 9.285, 11.8, 15.589, 21.298, 28.527, 38.841, 42.884", \
          "5.1664, 5.9913, 7.8538, 9.5333, 12.058, 15.855, 21.571, 28.806, 39.124, 43.168", \
          "6.2296, 7.126, 9.1137, 10.877, 13.493, 17.384, 23.189, 30.491, 40.865, 44.925", \
          "7.3134, 8.3049, 10.475, 12.372, 15.152, 19.228, 25.226, 32.688, 43.209, 47.31", \
          "8.8063, 9.9473, 12.408, 14.53, 17.598, 22.03, 28.441, 36.287, 47.19, 51.407", \
          "10.717, 12.1, 15.026, 17.5, 21.024, 26.031, 33.15, 41.717, 53.418, 57.894", \
          "11.77, 13.323, 16.582, 19.309, 23.155, 28.563, 36.176, 45.255, 57.555, 62.233", \
          "12.823, 14.579, 18.248, 21.296, 25.555, 31.475, 39.71, 49.429, 62.478, 67.415", \
          "13.817, 15.798, 19.947, 23.385, 28.163, 34.738, 43.767, 54.294, 68.279, 73.538", \
          "14.7, 16.914, 21.585, 25.471, 30.869, 38.26, 48.304, 59.863, 75.033, 80.695" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "7.4636, 9.7256, 14.875, 19.549, 26.601, 37.245, 53.308, 73.668, 102.73, 114.13", \
          "7.659, 9.9178, 15.061, 19.729, 26.776, 37.412, 53.468, 73.82, 102.88, 114.27", \
          "8.929, 11.167, 16.268, 20.904, 27.91, 38.499, 54.502, 74.809, 103.82, 115.2", \
          "10.832, 13.038, 18.076, 22.664, 29.61, 40.127, 56.052, 76.29, 105.24, 116.6", \
          "14.638, 16.781, 21.693, 26.185, 33.009, 43.383, 59.151, 79.253, 108.07, 119.4", \
          "22.251, 24.267, 28.927, 33.226, 39.807, 49.895, 65.351, 85.178, 113.74, 124.99", \
          "28.558, 30.469, 34.92, 39.059, 45.439, 55.29, 70.486, 90.087, 118.43, 129.62", \
          "37.476, 39.239, 43.396, 47.308, 53.404, 62.92, 77.749, 97.029, 125.07, 136.17", \
          "50.089, 51.642, 55.381, 58.974, 64.668, 73.71, 88.02, 106.85, 134.46, 145.43", \
          "67.927, 69.183, 72.332, 75.472, 80.598, 88.969, 102.55, 120.73, 147.74, 158.53" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.3, 3.327, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.5255, 10.74, 12");
          values ( \
          "6.6867, 8.4837, 12.573, 16.283, 21.879, 30.321, 43.055, 59.19, 82.217, 91.245", \
          "6.8721, 8.6692, 12.758, 16.468, 22.064, 30.505, 43.239, 59.374, 82.399, 91.427", \
          "8.0768, 9.8735, 13.962, 17.67, 23.265, 31.704, 44.435, 60.565, 83.585, 92.611", \
          "9.8802, 11.677, 15.765, 19.472, 25.065, 33.501, 46.227, 62.351, 85.362, 94.384", \
          "13.481, 15.279, 19.367, 23.073, 28.662, 37.093, 49.81, 65.922, 88.916, 97.931", \
          "20.658, 22.464, 26.558, 30.264, 35.85, 44.271, 56.971, 73.06, 96.021, 105.02", \
          "26.579, 28.397, 32.503, 36.212, 41.797, 50.213, 62.9, 78.972, 101.9, 110.9", \
          "34.916, 36.759, 40.89, 44.608, 50.196, 58.607, 71.28, 87.327, 110.22, 119.2", \
          "46.632, 48.526, 52.713, 56.452, 62.052, 70.463, 83.119, 99.135, 121.98, 130.94", \
          "63.06, 65.055, 69.356, 73.142, 78.775, 87.197, 99.839, 115.82, 138.6, 147.53" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "5.2148, 6.1765, 8.3621, 8.8826, 9.1315, 10.153, 12.015, 13.403, 14.986, 19.202, 24.024, 24.853, 35.218, 50.837", \
          "6.1156, 7.0927, 9.3051, 9.831, 10.078, 11.112, 12.997, 14.401, 16.003, 20.264, 25.135, 25.972, 36.429, 52.162", \
          "7.1587, 8.1652, 10.423, 10.957, 11.208, 12.234, 14.139, 15.556, 17.171, 21.463, 26.364, 27.206, 37.723, 53.539", \
          "8.9602, 10.048, 12.437, 12.995, 13.256, 14.321, 16.243, 17.693, 19.34, 23.697, 28.652, 29.502, 40.102, 56.017", \
          "10.306, 11.474, 13.997, 14.58, 14.853, 15.96, 17.945, 19.405, 21.088, 25.516, 30.528, 31.386, 42.061, 58.05", \
          "11.868, 13.139, 15.848, 16.467, 16.756, 17.924, 20.003, 21.521, 23.229, 27.769, 32.87, 33.74, 44.531, 60.624", \
          "16.389, 17.962, 21.265, 22.009, 22.354, 23.74, 26.17, 27.915, 29.853, 34.807, 40.308, 41.236, 52.569, 69.136", \
          "23.687, 25.614, 29.708, 30.632, 31.061, 32.783, 35.79, 37.936, 40.301, 46.249, 52.599, 53.664, 66.363, 84.233" \
          );
        }
        cell_fall (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "4.7878, 5.59, 7.4116, 7.8452, 8.049, 8.8852, 10.41, 11.547, 12.845, 16.303, 20.26, 20.941, 29.456, 42.298", \
          "5.1983, 6.0346, 7.9117, 8.3555, 8.5637, 9.4165, 10.966, 12.117, 13.43, 16.915, 20.893, 21.577, 30.117, 42.979", \
          "5.541, 6.4372, 8.4147, 8.8772, 9.0937, 9.9773, 11.573, 12.752, 14.091, 17.629, 21.648, 22.337, 30.928, 43.83", \
          "5.8503, 6.8753, 9.0815, 9.5885, 9.8248, 10.783, 12.494, 13.744, 15.153, 18.833, 22.966, 23.671, 32.406, 45.424", \
          "5.8908, 7.0198, 9.4205, 9.9668, 10.221, 11.247, 13.064, 14.383, 15.859, 19.683, 23.934, 24.656, 33.549, 46.7", \
          "5.7716, 7.0218, 9.6564, 10.251, 10.527, 11.639, 13.593, 15.001, 16.569, 20.59, 25.01, 25.757, 34.883, 48.24", \
          "4.6806, 6.2614, 9.5501, 10.285, 10.625, 11.987, 14.355, 16.042, 17.901, 22.584, 27.61, 28.447, 38.486, 52.718", \
          "1.587, 3.6387, 7.8408, 8.7692, 9.1977, 10.908, 13.861, 15.948, 18.234, 23.931, 29.949, 30.943, 42.655, 58.72" \
          );
        }
        rise_transition (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "7.6941, 9.9197, 14.984, 15.283, 15.861, 18.238, 22.576, 25.813, 29.511, 39.368, 50.661, 52.603, 76.922, 113.62", \
          "9.2782, 11.488, 16.518, 17.717, 17.364, 19.718, 24.019, 27.231, 30.903, 40.702, 51.941, 53.876, 78.115, 114.74", \
          "11.335, 13.525, 18.509, 19.698, 20.257, 21.64, 25.893, 29.073, 32.712, 42.434, 53.604, 55.528, 79.663, 116.19", \
          "15.45, 17.598, 22.492, 23.66, 24.209, 26.464, 30.582, 32.758, 36.329, 45.898, 56.93, 58.833, 82.76, 119.09", \
          "19.012, 21.124, 25.94, 27.09, 27.63, 29.851, 33.908, 35.947, 39.46, 48.898, 59.809, 61.694, 85.442, 121.6", \
          "23.679, 25.745, 30.458, 31.584, 32.113, 34.289, 38.266, 41.241, 43.563, 52.827, 63.581, 65.443, 88.954, 124.88", \
          "40.137, 42.038, 46.39, 47.432, 47.922, 49.939, 53.635, 56.406, 59.584, 66.685, 76.883, 78.662, 101.34, 136.48", \
          "73.052, 74.625, 78.253, 79.127, 79.539, 81.239, 84.372, 86.736, 89.462, 96.852, 105.52, 105.1, 126.12, 159.67" \
          );
        }
        fall_transition (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "5.1786, 7.0204, 11.213, 12.213, 12.683, 14.612, 18.134, 20.762, 23.764, 31.767, 40.935, 42.512, 62.258, 92.056", \
          "6.6735, 8.4902, 12.632, 13.621, 14.085, 15.995, 19.482, 22.088, 25.066, 33.013, 42.131, 43.7, 63.368, 93.09", \
          "8.6148, 10.399, 14.475, 15.449, 15.907, 17.79, 21.234, 23.809, 26.756, 34.632, 43.683, 45.243, 64.809, 94.433", \
          "12.498, 14.217, 18.16, 19.105, 19.55, 21.381, 24.737, 27.253, 30.138, 37.87, 46.789, 48.328, 67.692, 97.119", \
          "15.859, 17.522, 21.35, 22.27, 22.703, 24.489, 27.77, 30.234, 33.065, 40.673, 49.477, 50.999, 70.188, 99.445", \
          "20.263, 21.852, 25.529, 26.417, 26.835, 28.562, 31.743, 34.141, 36.9, 44.345, 53, 54.499, 73.458, 102.49", \
          "35.794, 37.123, 40.269, 41.041, 41.407, 42.924, 45.756, 47.915, 50.425, 57.297, 65.421, 66.84, 84.99, 113.24", \
          "66.855, 67.665, 69.749, 70.29, 70.549, 71.648, 73.78, 75.465, 77.475, 83.199, 90.265, 91.523, 108.05, 134.72" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B & A";
        cell_rise (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "5.2148, 6.1765, 8.3621, 8.8826, 9.1272, 10.131, 11.961, 13.326, 14.884, 19.034, 23.782, 24.598, 34.811, 50.207", \
          "6.1156, 7.0927, 9.3051, 9.831, 10.078, 11.091, 12.938, 14.314, 15.884, 20.063, 24.842, 25.664, 35.932, 51.396", \
          "7.1587, 8.1652, 10.423, 10.957, 11.208, 12.234, 14.1, 15.488, 17.07, 21.275, 26.078, 26.903, 37.214, 52.732", \
          "8.9602, 10.048, 12.437, 12.995, 13.256, 14.321, 16.243, 17.665, 19.28, 23.549, 28.404, 29.237, 39.622, 55.218", \
          "10.306, 11.474, 13.997, 14.58, 14.853, 15.96, 17.945, 19.405, 21.057, 25.401, 30.314, 31.155, 41.615, 57.28", \
          "11.868, 13.139, 15.848, 16.467, 16.756, 17.924, 20.003, 21.521, 23.229, 27.689, 32.695, 33.549, 44.13, 59.898", \
          "16.389, 17.962, 21.265, 22.009, 22.354, 23.74, 26.17, 27.915, 29.853, 34.807, 40.23, 41.144, 52.293, 68.557", \
          "23.687, 25.614, 29.708, 30.632, 31.061, 32.783, 35.79, 37.936, 40.301, 46.249, 52.599, 53.654, 66.217, 83.845" \
          );
        }
        cell_fall (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "4.7878, 5.59, 7.4116, 7.8452, 8.049, 8.8852, 10.41, 11.547, 12.845, 16.303, 20.26, 20.941, 29.456, 42.298", \
          "5.1983, 6.0346, 7.9117, 8.3555, 8.5637, 9.4165, 10.966, 12.117, 13.43, 16.915, 20.893, 21.577, 30.117, 42.979", \
          "5.541, 6.4372, 8.4147, 8.8772, 9.0937, 9.9773, 11.573, 12.752, 14.091, 17.629, 21.648, 22.337, 30.928, 43.83", \
          "5.8503, 6.8753, 9.0815, 9.5885, 9.8248, 10.783, 12.494, 13.744, 15.153, 18.833, 22.966, 23.671, 32.406, 45.424", \
          "5.8908, 7.0198, 9.4205, 9.9668, 10.221, 11.247, 13.064, 14.383, 15.859, 19.683, 23.934, 24.656, 33.549, 46.7", \
          "5.7716, 7.0218, 9.6564, 10.251, 10.527, 11.639, 13.593, 15.001, 16.569, 20.59, 25.01, 25.757, 34.883, 48.24", \
          "4.6806, 6.2614, 9.5501, 10.285, 10.625, 11.987, 14.355, 16.042, 17.901, 22.584, 27.61, 28.447, 38.486, 52.718", \
          "1.587, 3.6387, 7.8408, 8.7692, 9.1977, 10.908, 13.861, 15.948, 18.234, 23.931, 29.949, 30.943, 42.655, 58.72" \
          );
        }
        rise_transition (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "7.6941, 9.9197, 14.984, 16.192, 16.759, 19.089, 23.34, 26.512, 30.134, 39.789, 50.848, 52.75, 76.559, 112.48", \
          "9.2782, 11.488, 16.518, 17.717, 18.281, 20.595, 24.819, 27.971, 31.572, 41.172, 52.173, 54.066, 77.767, 113.56", \
          "11.335, 13.525, 18.509, 19.698, 20.257, 22.551, 26.74, 29.867, 33.44, 42.968, 53.894, 55.774, 79.335, 114.95", \
          "15.45, 17.598, 22.492, 23.66, 24.209, 26.464, 30.582, 33.658, 37.175, 46.561, 57.336, 59.191, 82.471, 117.74", \
          "19.012, 21.124, 25.94, 27.09, 27.63, 29.851, 33.908, 36.94, 40.408, 49.671, 60.315, 62.15, 85.187, 120.16", \
          "23.679, 25.745, 30.458, 31.584, 32.113, 34.289, 38.266, 41.241, 44.644, 53.745, 64.219, 66.026, 88.744, 123.33", \
          "40.137, 42.038, 46.39, 47.432, 47.922, 49.939, 53.635, 56.406, 59.584, 68.114, 77.986, 79.694, 101.29, 134.49", \
          "73.052, 74.625, 78.253, 79.127, 79.539, 81.239, 84.372, 86.736, 89.462, 96.852, 105.52, 107.03, 126.38, 156.81" \
          );
        }
        fall_transition (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "5.1786, 7.0204, 11.213, 12.213, 12.683, 14.612, 18.134, 20.762, 23.764, 31.767, 40.935, 42.512, 62.258, 92.056", \
          "6.6735, 8.4902, 12.632, 13.621, 14.085, 15.995, 19.482, 22.088, 25.066, 33.013, 42.131, 43.7, 63.368, 93.09", \
          "8.6148, 10.399, 14.475, 15.449, 15.907, 17.79, 21.234, 23.809, 26.756, 34.632, 43.683, 45.243, 64.809, 94.433", \
          "12.498, 14.217, 18.16, 19.105, 19.55, 21.381, 24.737, 27.253, 30.138, 37.87, 46.789, 48.328, 67.692, 97.119", \
          "15.859, 17.522, 21.35, 22.27, 22.703, 24.489, 27.77, 30.234, 33.065, 40.673, 49.477, 50.999, 70.188, 99.445", \
          "20.263, 21.852, 25.529, 26.417, 26.835, 28.562, 31.743, 34.141, 36.9, 44.345, 53, 54.499, 73.458, 102.49", \
          "35.794, 37.123, 40.269, 41.041, 41.407, 42.924, 45.756, 47.915, 50.425, 57.297, 65.421, 66.84, 84.99, 113.24", \
          "66.855, 67.665, 69.749, 70.29, 70.549, 71.648, 73.78, 75.465, 77.475, 83.199, 90.265, 91.523, 108.05, 134.72" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B & !A";
        cell_rise (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "5.1467, 6.1269, 8.3528, 8.8826, 9.1315, 10.153, 12.015, 13.403, 14.986, 19.202, 24.024, 24.853, 35.218, 50.837", \
          "6.0322, 7.03, 9.289, 9.8259, 10.078, 11.112, 12.997, 14.401, 16.003, 20.264, 25.135, 25.972, 36.429, 52.162", \
          "7.0538, 8.081, 10.385, 10.93, 11.186, 12.234, 14.139, 15.556, 17.171, 21.463, 26.364, 27.206, 37.723, 53.539", \
          "8.8234, 9.9312, 12.364, 12.932, 13.198, 14.283, 16.243, 17.693, 19.34, 23.697, 28.652, 29.502, 40.102, 56.017", \
          "10.149, 11.336, 13.902, 14.495, 14.771, 15.897, 17.918, 19.405, 21.088, 25.516, 30.528, 31.386, 42.061, 58.05", \
          "11.691, 12.982, 15.731, 16.359, 16.652, 17.837, 19.949, 21.492, 23.229, 27.769, 32.87, 33.74, 44.531, 60.624", \
          "16.164, 17.76, 21.105, 21.857, 22.205, 23.607, 26.064, 27.829, 29.79, 34.807, 40.308, 41.236, 52.569, 69.136", \
          "23.382, 25.343, 29.495, 30.43, 30.864, 32.606, 35.643, 37.808, 40.194, 46.192, 52.599, 53.664, 66.363, 84.233" \
          );
        }
        cell_fall (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "4.6369, 5.4261, 7.2184, 7.6451, 7.8456, 8.6685, 10.169, 11.288, 12.566, 15.968, 19.863, 20.532, 28.912, 41.548", \
          "5.0529, 5.8752, 7.7218, 8.1585, 8.3634, 9.2027, 10.727, 11.861, 13.153, 16.583, 20.499, 21.171, 29.577, 42.235", \
          "5.4047, 6.2861, 8.2321, 8.6873, 8.9004, 9.7703, 11.341, 12.502, 13.82, 17.303, 21.261, 21.939, 30.396, 43.093", \
          "5.7299, 6.7403, 8.9155, 9.4153, 9.6484, 10.593, 12.279, 13.512, 14.9, 18.526, 22.597, 23.291, 31.892, 44.707", \
          "5.7795, 6.8949, 9.2669, 9.8067, 10.058, 11.071, 12.865, 14.167, 15.624, 19.395, 23.585, 24.296, 33.055, 46.003", \
          "5.6664, 6.9044, 9.5145, 10.104, 10.377, 11.478, 13.412, 14.805, 16.355, 20.327, 24.688, 25.424, 34.419, 47.573", \
          "4.5648, 6.1357, 9.4139, 10.147, 10.486, 11.845, 14.208, 15.889, 17.74, 22.396, 27.38, 28.209, 38.135, 52.173", \
          "1.3937, 3.4292, 7.6305, 8.5625, 8.9929, 10.713, 13.684, 15.784, 18.084, 23.806, 29.832, 30.825, 42.494, 58.419" \
          );
        }
        rise_transition (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "6.6176, 8.8864, 14.051, 15.283, 15.861, 18.238, 22.576, 25.813, 29.511, 39.368, 50.661, 52.603, 76.922, 113.62", \
          "8.2234, 10.464, 15.571, 16.791, 17.364, 19.718, 24.019, 27.231, 30.903, 40.702, 51.941, 53.876, 78.115, 114.74", \
          "10.309, 12.512, 17.546, 18.749, 19.315, 21.64, 25.893, 29.073, 32.712, 42.434, 53.604, 55.528, 79.663, 116.19", \
          "14.48, 16.61, 21.494, 22.665, 23.217, 25.485, 29.642, 32.758, 36.329, 45.898, 56.93, 58.833, 82.76, 119.09", \
          "18.09, 20.157, 24.913, 26.056, 26.595, 28.813, 32.887, 35.947, 39.46, 48.898, 59.809, 61.694, 85.442, 121.6", \
          "22.821, 24.804, 29.392, 30.499, 31.021, 33.173, 37.139, 40.126, 43.563, 52.827, 63.581, 65.443, 88.954, 124.88", \
          "39.504, 41.193, 45.186, 46.165, 46.628, 48.551, 52.134, 54.864, 58.031, 66.685, 76.883, 78.662, 101.34, 136.48", \
          "72.87, 73.97, 76.775, 77.498, 77.844, 79.306, 82.124, 84.338, 86.968, 94.4, 103.49, 105.1, 126.12, 159.67" \
          );
        }
        fall_transition (delay_template_8x14) {
          index_1 ("2.3, 10, 20, 40, 57.315, 80, 160, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.1544, 1.2183, 1.4808, 1.9599, 2.3173, 2.7255, 3.8133, 5.059, 5.2733, 7.9548, 12");
          values ( \
          "6.138, 7.937, 12.031, 13.007, 13.466, 15.349, 18.785, 21.349, 24.278, 32.083, 41.023, 42.56, 61.808, 90.851", \
          "7.6033, 9.3882, 13.451, 14.42, 14.875, 16.745, 20.156, 22.703, 25.612, 33.367, 42.255, 43.784, 62.933, 91.855", \
          "9.5065, 11.273, 15.295, 16.254, 16.705, 18.557, 21.937, 24.461, 27.345, 35.036, 43.855, 45.373, 64.395, 93.159", \
          "13.313, 15.042, 18.983, 19.924, 20.366, 22.182, 25.499, 27.977, 30.81, 38.372, 47.055, 48.551, 67.318, 95.766", \
          "16.608, 18.306, 22.176, 23.101, 23.535, 25.32, 28.582, 31.021, 33.809, 41.26, 49.826, 51.302, 69.849, 98.024", \
          "20.925, 22.581, 26.36, 27.263, 27.687, 29.432, 32.622, 35.009, 37.74, 45.045, 53.456, 54.907, 73.164, 100.98", \
          "36.15, 37.659, 41.113, 41.94, 42.33, 43.932, 46.869, 49.072, 51.6, 58.39, 66.257, 67.619, 84.857, 111.41", \
          "66.6, 67.814, 70.618, 71.295, 71.614, 72.931, 75.362, 77.199, 79.32, 85.081, 91.859, 93.043, 108.24, 132.27" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.6519, 5.6434, 7.8871, 9.9149, 12.968, 17.567, 24.499, 34.95, 50.712", \
          "6.1379, 7.2218, 9.6184, 11.743, 14.898, 19.597, 26.619, 37.145, 52.967", \
          "7.5711, 8.7592, 11.347, 13.607, 16.923, 21.8, 29.003, 39.699, 55.666", \
          "9.847, 11.21, 14.114, 16.605, 20.207, 25.427, 33.018, 44.122, 60.484", \
          "13.362, 15.039, 18.497, 21.378, 25.456, 31.249, 39.52, 51.408, 68.626", \
          "15.733, 17.638, 21.519, 24.699, 29.137, 35.351, 44.112, 56.574, 74.453", \
          "18.631, 20.811, 25.228, 28.804, 33.726, 40.503, 49.908, 63.106, 81.835", \
          "22.213, 24.702, 29.757, 33.833, 39.387, 46.921, 57.188, 71.35, 91.168", \
          "26.74, 29.546, 35.305, 39.971, 46.314, 54.833, 66.254, 81.708, 102.95" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.1536, 4.9798, 6.8493, 8.5394, 11.084, 14.919, 20.699, 29.414, 42.559", \
          "5.2759, 6.1897, 8.1857, 9.9455, 12.557, 16.451, 22.279, 31.033, 44.206", \
          "6.199, 7.264, 9.4999, 11.404, 14.164, 18.197, 24.147, 32.999, 46.247", \
          "7.174, 8.5238, 11.26, 13.5, 16.633, 21.049, 27.36, 36.526, 50.03", \
          "7.8052, 9.5657, 13.094, 15.929, 19.798, 25.06, 32.268, 42.303, 56.58", \
          "7.8475, 9.8455, 13.848, 17.062, 21.436, 27.337, 35.291, 46.125, 61.179", \
          "7.6268, 9.8807, 14.387, 18.012, 22.954, 29.615, 38.528, 50.472, 66.693", \
          "7.0709, 9.6061, 14.641, 18.691, 24.232, 31.733, 41.779, 55.146, 72.998", \
          "6.083, 8.9418, 14.543, 19.026, 25.173, 33.543, 44.826, 59.872, 79.821" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "7.7067, 9.9708, 15.116, 19.779, 26.812, 37.42, 53.42, 77.555, 113.96", \
          "9.0051, 11.291, 16.46, 21.135, 28.177, 38.792, 54.798, 78.937, 115.35", \
          "10.689, 13.004, 18.206, 22.895, 29.95, 40.574, 56.587, 80.731, 117.14", \
          "14.051, 16.425, 21.693, 26.413, 33.493, 44.137, 60.165, 84.32, 120.74", \
          "20.749, 23.246, 28.656, 33.438, 40.571, 51.257, 67.316, 91.494, 127.93", \
          "26.271, 28.877, 34.41, 39.248, 46.427, 57.15, 73.237, 97.435, 133.89", \
          "34.04, 36.81, 42.528, 47.449, 54.698, 65.476, 81.605, 105.83, 142.31", \
          "44.946, 47.966, 53.967, 59.015, 66.372, 77.235, 93.427, 117.7, 154.21", \
          "60.211, 63.62, 70.064, 75.312, 82.836, 93.832, 110.12, 134.47, 171.03" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.2892, 8.1285, 12.307, 16.095, 21.806, 30.419, 43.41, 63.006, 92.564", \
          "7.5486, 9.4096, 13.616, 17.417, 23.14, 31.763, 44.761, 64.362, 93.925", \
          "9.1782, 11.069, 15.312, 19.131, 24.87, 33.506, 46.515, 66.124, 95.692", \
          "12.417, 14.372, 18.695, 22.553, 28.326, 36.989, 50.02, 69.644, 99.224", \
          "18.814, 20.916, 25.42, 29.364, 35.213, 43.939, 57.018, 76.678, 106.28", \
          "24.034, 26.276, 30.95, 34.976, 40.896, 49.68, 62.803, 82.496, 112.12", \
          "31.296, 33.762, 38.71, 42.866, 48.899, 57.775, 70.968, 90.713, 120.38", \
          "41.331, 44.167, 49.562, 53.93, 60.147, 69.172, 82.48, 102.31, 132.04", \
          "55.073, 58.527, 64.67, 69.392, 75.917, 85.191, 98.691, 118.66, 148.49" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B & C";
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.1583, 5.1538, 7.4031, 9.4344, 12.492, 17.097, 24.037, 34.5, 50.28", \
          "5.5918, 6.6888, 9.1037, 11.238, 14.403, 19.113, 26.146, 36.687, 52.527", \
          "6.979, 8.1863, 10.8, 13.075, 16.406, 21.297, 28.515, 39.228, 55.216", \
          "9.1959, 10.59, 13.532, 16.041, 19.661, 24.898, 32.506, 43.628, 60.013", \
          "12.645, 14.372, 17.893, 20.801, 24.901, 30.709, 38.993, 50.894, 68.13", \
          "14.997, 16.963, 20.92, 24.134, 28.598, 34.827, 43.597, 56.065, 73.952", \
          "17.913, 20.159, 24.663, 28.279, 33.231, 40.024, 49.432, 62.624, 81.348", \
          "21.585, 24.136, 29.279, 33.398, 38.985, 46.533, 56.796, 70.939, 90.732", \
          "26.317, 29.174, 35.01, 39.715, 46.087, 54.615, 66.021, 81.436, 102.63" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.1536, 4.9798, 6.8493, 8.5394, 11.084, 14.919, 20.699, 29.414, 42.559", \
          "5.2759, 6.1897, 8.1857, 9.9455, 12.557, 16.451, 22.279, 31.033, 44.206", \
          "6.199, 7.264, 9.4999, 11.404, 14.164, 18.197, 24.147, 32.999, 46.247", \
          "7.174, 8.5238, 11.26, 13.5, 16.633, 21.049, 27.36, 36.526, 50.03", \
          "7.8052, 9.5657, 13.094, 15.929, 19.798, 25.06, 32.268, 42.303, 56.58", \
          "7.8475, 9.8455, 13.848, 17.062, 21.436, 27.337, 35.291, 46.125, 61.179", \
          "7.6268, 9.8807, 14.387, 18.012, 22.954, 29.615, 38.528, 50.472, 66.693", \
          "7.0709, 9.6061, 14.641, 18.691, 24.232, 31.733, 41.779, 55.146, 72.998", \
          "6.083, 8.9418, 14.543, 19.026, 25.173, 33.543, 44.826, 59.872, 79.821" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "8.376, 10.634, 15.771, 20.431, 27.462, 38.067, 54.065, 78.199, 114.61", \
          "9.8085, 12.066, 17.201, 21.859, 28.885, 39.484, 55.473, 79.593, 115.98", \
          "11.66, 13.918, 19.053, 23.709, 30.731, 41.323, 57.3, 81.403, 117.77", \
          "15.332, 17.6, 22.742, 27.397, 34.414, 44.994, 60.95, 85.02, 121.33", \
          "22.56, 24.872, 30.058, 34.726, 41.744, 52.309, 68.231, 92.24, 128.46", \
          "28.434, 30.805, 36.056, 40.749, 47.781, 58.344, 74.244, 98.21, 134.36", \
          "36.572, 39.06, 44.446, 49.194, 56.263, 66.839, 82.721, 106.63, 142.69", \
          "47.762, 50.476, 56.129, 60.995, 68.152, 78.773, 94.652, 118.5, 154.44", \
          "62.999, 66.135, 72.306, 77.409, 84.755, 95.497, 111.42, 135.22, 171" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.2892, 8.1285, 12.307, 16.095, 21.806, 30.419, 43.41, 63.006, 92.564", \
          "7.5486, 9.4096, 13.616, 17.417, 23.14, 31.763, 44.761, 64.362, 93.925", \
          "9.1782, 11.069, 15.312, 19.131, 24.87, 33.506, 46.515, 66.124, 95.692", \
          "12.417, 14.372, 18.695, 22.553, 28.326, 36.989, 50.02, 69.644, 99.224", \
          "18.814, 20.916, 25.42, 29.364, 35.213, 43.939, 57.018, 76.678, 106.28", \
          "24.034, 26.276, 30.95, 34.976, 40.896, 49.68, 62.803, 82.496, 112.12", \
          "31.296, 33.762, 38.71, 42.866, 48.899, 57.775, 70.968, 90.713, 120.38", \
          "41.331, 44.167, 49.562, 53.93, 60.147, 69.172, 82.48, 102.31, 132.04", \
          "55.073, 58.527, 64.67, 69.392, 75.917, 85.191, 98.691, 118.66, 148.49" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B & !C";
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.6519, 5.6434, 7.8871, 9.9149, 12.968, 17.567, 24.499, 34.95, 50.712", \
          "6.1379, 7.2218, 9.6184, 11.743, 14.898, 19.597, 26.619, 37.145, 52.967", \
          "7.5711, 8.7592, 11.347, 13.607, 16.923, 21.8, 29.003, 39.699, 55.666", \
          "9.847, 11.21, 14.114, 16.605, 20.207, 25.427, 33.018, 44.122, 60.484", \
          "13.362, 15.039, 18.497, 21.378, 25.456, 31.249, 39.52, 51.408, 68.626", \
          "15.733, 17.638, 21.519, 24.699, 29.137, 35.351, 44.112, 56.574, 74.453", \
          "18.631, 20.811, 25.228, 28.804, 33.726, 40.503, 49.908, 63.106, 81.835", \
          "22.213, 24.702, 29.757, 33.833, 39.387, 46.921, 57.188, 71.35, 91.168", \
          "26.74, 29.546, 35.305, 39.971, 46.314, 54.833, 66.254, 81.708, 102.95" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.7743, 4.6018, 6.4731, 8.1644, 10.711, 14.548, 20.333, 29.056, 42.211", \
          "4.8685, 5.7921, 7.7981, 9.5617, 12.177, 16.073, 21.906, 30.665, 43.848", \
          "5.7443, 6.8305, 9.0905, 11.005, 13.771, 17.809, 23.763, 32.621, 45.878", \
          "6.6467, 8.0289, 10.807, 13.067, 16.216, 20.643, 26.96, 36.131, 49.642", \
          "7.2211, 9.0134, 12.588, 15.45, 19.344, 24.626, 31.846, 41.887, 56.166", \
          "7.2643, 9.2873, 13.327, 16.565, 20.965, 26.888, 34.859, 45.7, 60.754", \
          "7.0794, 9.3471, 13.872, 17.512, 22.474, 29.157, 38.088, 50.041, 66.261", \
          "6.6069, 9.1403, 14.165, 18.214, 23.762, 31.277, 41.34, 54.718, 72.567", \
          "5.7665, 8.6028, 14.154, 18.612, 24.743, 33.111, 44.402, 59.458, 79.406" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "7.7067, 9.9708, 15.116, 19.779, 26.812, 37.42, 53.42, 77.555, 113.96", \
          "9.0051, 11.291, 16.46, 21.135, 28.177, 38.792, 54.798, 78.937, 115.35", \
          "10.689, 13.004, 18.206, 22.895, 29.95, 40.574, 56.587, 80.731, 117.14", \
          "14.051, 16.425, 21.693, 26.413, 33.493, 44.137, 60.165, 84.32, 120.74", \
          "20.749, 23.246, 28.656, 33.438, 40.571, 51.257, 67.316, 91.494, 127.93", \
          "26.271, 28.877, 34.41, 39.248, 46.427, 57.15, 73.237, 97.435, 133.89", \
          "34.04, 36.81, 42.528, 47.449, 54.698, 65.476, 81.605, 105.83, 142.31", \
          "44.946, 47.966, 53.967, 59.015, 66.372, 77.235, 93.427, 117.7, 154.21", \
          "60.211, 63.62, 70.064, 75.312, 82.836, 93.832, 110.12, 134.47, 171.03" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.7845, 8.6185, 12.792, 16.578, 22.289, 30.904, 43.9, 63.505, 93.079", \
          "8.1909, 10.025, 14.197, 17.981, 23.689, 32.298, 45.285, 64.876, 94.432", \
          "10.002, 11.84, 16.015, 19.798, 25.502, 34.105, 47.081, 66.656, 96.189", \
          "13.575, 15.431, 19.624, 23.411, 29.114, 37.709, 50.667, 70.211, 99.697", \
          "20.53, 22.462, 26.738, 30.558, 36.279, 44.873, 57.807, 77.3, 106.7", \
          "26.111, 28.142, 32.532, 36.4, 42.156, 50.766, 63.693, 83.151, 112.49", \
          "33.747, 35.963, 40.577, 44.545, 50.379, 59.034, 71.969, 91.394, 120.65", \
          "44.076, 46.634, 51.672, 55.839, 61.835, 70.6, 83.583, 102.99, 132.15", \
          "57.86, 61.018, 66.836, 71.385, 77.705, 86.71, 99.829, 119.26, 148.32" \
          );
        }
      }
    }
  }

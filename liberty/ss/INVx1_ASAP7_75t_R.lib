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
      capacitance : 0.49681;
      rise_capacitance : 0.49851;
      fall_capacitance : 0.49511;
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
        cell_rise (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.284, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "5.6536, 6.3128, 7.3007, 8.7774, 10.988, 14.315, 19.355, 27.041, 38.823, 56.942, 84.855", \
          "6.995, 7.7577, 8.8877, 10.549, 12.983, 16.556, 21.842, 29.753, 41.722, 59.985, 88.004", \
          "8.9126, 9.8195, 11.156, 13.107, 15.927, 19.982, 25.82, 34.302, 46.806, 65.527, 93.906", \
          "10.178, 11.175, 12.64, 14.77, 17.839, 22.229, 28.489, 37.459, 50.469, 69.663, 98.444", \
          "11.707, 12.815, 14.433, 16.772, 20.127, 24.907, 31.685, 41.296, 55.029, 74.952, 104.4", \
          "13.533, 14.787, 16.6, 19.194, 22.885, 28.114, 35.495, 45.894, 60.585, 81.564, 112.05", \
          "15.658, 17.112, 19.187, 22.116, 26.224, 31.981, 40.054, 51.374, 67.254, 89.65, 121.66", \
          "18.047, 19.769, 22.202, 25.583, 30.242, 36.661, 45.552, 57.93, 75.205, 99.378, 133.46", \
          "20.619, 22.687, 25.591, 29.584, 34.992, 42.29, 52.205, 65.828, 84.707, 110.98, 147.7", \
          "23.268, 25.749, 29.242, 34.029, 40.444, 48.936, 60.211, 75.387, 96.143, 124.83, 164.7", \
          "25.888, 28.831, 33.004, 38.755, 46.457, 56.548, 69.672, 86.902, 109.98, 141.48, 184.98", \
          "27.38, 30.599, 35.194, 41.57, 50.146, 61.374, 75.862, 94.621, 119.37, 152.79, 198.67", \
          "28.835, 32.327, 37.349, 44.374, 53.894, 66.402, 82.483, 103.07, 129.82, 165.44, 213.93", \
          "29.847, 33.527, 38.848, 46.34, 56.561, 70.052, 87.404, 109.49, 137.89, 175.3, 225.83", \
          "30.846, 34.707, 40.321, 48.278, 59.213, 73.741, 92.473, 116.24, 146.51, 185.94, 238.72", \
          "32.246, 36.347, 42.354, 50.952, 62.903, 78.953, 99.8, 126.23, 159.58, 202.33, 258.71", \
          "33.658, 37.979, 44.352, 53.561, 66.511, 84.123, 107.24, 136.68, 173.63, 220.37, 281.01" \
          );
        }
        cell_fall (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.284, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "4.9377, 5.4749, 6.2764, 7.4675, 9.239, 11.887, 15.876, 21.936, 31.203, 45.433, 67.34", \
          "6.2755, 6.9071, 7.8402, 9.206, 11.194, 14.086, 18.328, 24.623, 34.09, 48.478, 70.503", \
          "8.2617, 9.0196, 10.135, 11.759, 14.099, 17.445, 22.221, 29.088, 39.106, 53.977, 76.392", \
          "9.6211, 10.458, 11.685, 13.466, 16.025, 19.672, 24.839, 32.174, 42.695, 58.052, 80.89", \
          "11.31, 12.245, 13.607, 15.571, 18.381, 22.371, 28.004, 35.934, 47.151, 63.237, 86.762", \
          "13.392, 14.459, 15.996, 18.187, 21.291, 25.674, 31.838, 40.479, 52.59, 69.699, 94.27", \
          "15.915, 17.164, 18.94, 21.433, 24.91, 29.758, 36.528, 45.982, 59.169, 77.608, 103.66", \
          "18.908, 20.404, 22.509, 25.416, 29.394, 34.835, 42.326, 52.707, 67.129, 87.184, 115.2", \
          "22.385, 24.2, 26.741, 30.214, 34.881, 41.124, 49.534, 61.012, 76.839, 98.761, 129.19", \
          "26.378, 28.575, 31.659, 35.867, 41.466, 48.812, 58.464, 71.335, 88.815, 112.86, 146.09", \
          "30.973, 33.594, 37.306, 42.405, 49.198, 58.026, 69.387, 84.134, 103.69, 130.21, 166.63", \
          "34.015, 36.89, 40.99, 46.665, 54.266, 64.15, 76.777, 92.935, 114.02, 142.23, 180.74", \
          "37.394, 40.52, 45.012, 51.284, 59.757, 70.827, 84.935, 102.79, 125.7, 155.9, 196.7", \
          "40.043, 43.341, 48.107, 54.809, 63.928, 75.908, 91.195, 110.44, 134.88, 166.7, 209.32", \
          "42.945, 46.408, 51.442, 58.571, 68.348, 81.285, 97.853, 118.66, 144.83, 178.5, 223.14", \
          "47.556, 51.239, 56.632, 64.348, 75.057, 89.399, 107.93, 131.21, 160.24, 196.97, 244.85", \
          "52.923, 56.806, 62.535, 70.808, 82.433, 98.21, 118.84, 144.92, 177.3, 217.72, 269.49" \
          );
        }
        rise_transition (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.284, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "6.7502, 7.9797, 9.8737, 12.792, 17.29, 24.228, 34.93, 51.442, 76.92, 116.23, 176.9", \
          "7.8359, 9.0836, 10.996, 13.932, 18.446, 25.396, 36.108, 52.626, 78.109, 117.43, 178.09", \
          "9.8272, 11.134, 13.11, 16.109, 20.679, 27.675, 38.423, 54.968, 80.469, 119.8, 180.48", \
          "11.322, 12.693, 14.741, 17.813, 22.452, 29.506, 40.299, 56.879, 82.404, 121.75, 182.44", \
          "13.247, 14.722, 16.891, 20.09, 24.851, 32.013, 42.893, 59.539, 85.112, 124.49, 185.2", \
          "15.684, 17.317, 19.675, 23.083, 28.053, 35.406, 46.448, 63.218, 88.885, 128.33, 189.09", \
          "18.722, 20.578, 23.216, 26.946, 32.258, 39.938, 51.266, 68.268, 94.11, 133.68, 194.53", \
          "22.468, 24.621, 27.645, 31.845, 37.68, 45.892, 57.71, 75.126, 101.29, 141.11, 202.12", \
          "27.07, 29.595, 33.12, 37.958, 44.547, 53.574, 66.19, 84.318, 111.07, 151.33, 212.67", \
          "32.744, 35.712, 39.853, 45.506, 53.112, 63.309, 77.151, 96.444, 124.2, 165.27, 227.22", \
          "39.804, 43.28, 48.143, 54.786, 63.682, 75.455, 91.066, 112.16, 141.59, 184.06, 247.11", \
          "44.758, 48.556, 53.885, 61.182, 70.957, 83.847, 100.78, 123.3, 154.11, 197.82, 261.87", \
          "50.472, 54.605, 60.428, 68.429, 79.17, 93.32, 111.79, 136.04, 168.62, 213.96, 279.39", \
          "55.076, 59.452, 65.638, 74.166, 85.642, 100.77, 120.47, 146.15, 180.25, 227.03, 293.73", \
          "60.214, 64.837, 71.394, 80.468, 92.716, 108.89, 129.93, 157.21, 193.05, 241.57, 309.81", \
          "68.53, 73.497, 80.586, 90.454, 103.85, 121.6, 144.72, 174.55, 213.28, 264.77, 335.78", \
          "78.361, 83.667, 91.287, 101.97, 116.57, 136.02, 161.41, 194.13, 236.27, 291.43, 366" \
          );
        }
        fall_transition (delay_template_17x11) {
          index_1 ("5, 10, 20, 28.284, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 554.26, 640, 783.84, 960");
          index_2 ("0.15674, 0.24186, 0.37323, 0.57593, 0.88874, 1.3714, 2.1163, 3.2657, 5.0394, 7.7764, 12");
          values ( \
          "4.9934, 5.8845, 7.2534, 9.358, 12.598, 17.589, 25.286, 37.157, 55.472, 83.733, 127.34", \
          "5.9514, 6.8701, 8.2689, 10.403, 13.669, 18.683, 26.396, 38.28, 56.604, 84.871, 128.48", \
          "7.6383, 8.6293, 10.112, 12.334, 15.684, 20.772, 28.546, 40.476, 58.834, 87.123, 130.75", \
          "8.8833, 9.9382, 11.498, 13.807, 17.247, 22.418, 30.262, 42.248, 60.648, 88.967, 132.61", \
          "10.492, 11.635, 13.305, 15.744, 19.324, 24.632, 32.6, 44.687, 63.164, 91.541, 135.23", \
          "12.563, 13.823, 15.644, 18.266, 22.054, 27.578, 35.75, 48.014, 66.633, 95.116, 138.88", \
          "15.229, 16.64, 18.658, 21.527, 25.607, 31.451, 39.946, 52.506, 71.373, 100.05, 143.96", \
          "18.658, 20.265, 22.538, 25.728, 30.198, 36.493, 45.469, 58.499, 77.786, 106.81, 150.98", \
          "23.061, 24.924, 27.529, 31.135, 36.113, 43.011, 52.664, 66.401, 86.361, 115.97, 160.61", \
          "28.703, 30.902, 33.941, 38.089, 43.726, 51.408, 61.972, 76.712, 97.693, 128.25, 173.7", \
          "35.933, 38.559, 42.163, 47.022, 53.518, 62.216, 73.967, 90.061, 112.51, 144.52, 191.3", \
          "41.084, 44.003, 48.005, 53.374, 60.492, 69.921, 82.522, 99.596, 123.14, 156.3, 204.18", \
          "47.072, 50.312, 54.76, 60.715, 68.559, 78.846, 92.437, 110.65, 135.48, 170.04, 219.32", \
          "51.917, 55.398, 60.189, 66.608, 75.036, 86.019, 100.41, 119.54, 145.43, 181.14, 231.62", \
          "57.339, 61.069, 66.223, 73.141, 82.213, 93.973, 109.26, 129.42, 156.47, 193.5, 245.36", \
          "66.128, 70.218, 75.908, 83.586, 93.665, 106.67, 123.41, 145.22, 174.14, 213.28, 267.44", \
          "76.531, 80.981, 87.225, 95.715, 106.91, 121.34, 139.78, 163.51, 194.61, 236.22, 293.12" \
          );
        }
      }
    }
  }

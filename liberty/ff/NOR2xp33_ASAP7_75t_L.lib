  cell (NOR2xp33_ASAP7_75t_L) {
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
      capacitance : 0.35473;
      rise_capacitance : 0.35778;
      fall_capacitance : 0.35168;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.35917;
      rise_capacitance : 0.37466;
      fall_capacitance : 0.34368;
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
        cell_rise (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.2009, 5.8029, 7.258, 9.4565, 12.781, 17.81, 25.425, 36.956, 54.422, 80.879", \
          "5.2351, 6.9547, 8.4876, 10.772, 14.184, 19.296, 26.981, 38.57, 56.081, 82.571", \
          "6.1975, 8.0616, 9.6974, 12.106, 15.659, 20.921, 28.755, 40.477, 58.099, 84.677", \
          "7.5903, 9.7229, 11.545, 14.178, 17.995, 23.559, 31.719, 43.772, 61.704, 88.551", \
          "8.4407, 10.792, 12.764, 15.573, 19.594, 25.389, 33.811, 46.147, 64.367, 91.485", \
          "9.3499, 12.001, 14.183, 17.239, 21.539, 27.647, 36.417, 49.141, 67.774, 95.305", \
          "10.252, 13.296, 15.765, 19.165, 23.857, 30.395, 39.635, 52.875, 72.074, 100.2", \
          "11.06, 14.583, 17.424, 21.289, 26.526, 33.666, 43.553, 57.489, 77.445, 106.39", \
          "11.674, 15.739, 19.029, 23.488, 29.455, 37.434, 48.226, 63.117, 84.09, 114.14", \
          "11.994, 16.623, 20.413, 25.575, 32.467, 41.566, 53.618, 69.845, 92.212, 123.74" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.8008, 6.3561, 7.7667, 9.8959, 13.113, 17.978, 25.341, 36.489, 53.374, 78.95", \
          "6.4348, 8.1748, 9.7073, 11.97, 15.322, 20.312, 27.781, 39.015, 55.964, 81.588", \
          "7.8803, 9.8486, 11.552, 14.025, 17.615, 22.855, 30.563, 42.007, 59.127, 84.883", \
          "9.9668, 12.276, 14.249, 17.076, 21.111, 26.872, 35.145, 47.148, 64.776, 90.955", \
          "11.331, 13.867, 16.017, 19.079, 23.421, 29.567, 38.297, 50.797, 68.919, 95.547", \
          "12.957, 15.773, 18.139, 21.485, 26.195, 32.813, 42.126, 55.306, 74.155, 101.49", \
          "14.878, 18.042, 20.677, 24.372, 29.527, 36.712, 46.74, 60.792, 80.641, 109.03", \
          "17.135, 20.723, 23.691, 27.819, 33.523, 41.393, 52.28, 67.403, 88.544, 118.39", \
          "19.797, 23.872, 27.241, 31.904, 38.291, 47.008, 58.933, 75.344, 98.076, 129.82", \
          "22.985, 27.587, 31.412, 36.71, 43.936, 53.706, 66.913, 84.88, 109.53, 143.62" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "6.564, 10.135, 13.394, 18.33, 25.81, 37.141, 54.309, 80.318, 119.72, 179.42", \
          "7.4941, 11.065, 14.322, 19.255, 26.729, 38.052, 55.208, 81.202, 120.59, 180.27", \
          "8.7015, 12.278, 15.535, 20.466, 27.935, 39.248, 56.39, 82.365, 121.73, 181.38", \
          "11.063, 14.668, 17.935, 22.869, 30.332, 41.631, 58.747, 84.685, 124, 183.6", \
          "12.967, 16.615, 19.897, 24.84, 32.304, 43.595, 60.692, 86.603, 125.88, 185.44", \
          "15.584, 19.316, 22.632, 27.599, 35.072, 46.357, 63.434, 89.308, 128.54, 188.03", \
          "19.144, 23.038, 26.424, 31.442, 38.945, 50.235, 67.291, 93.12, 132.28, 191.7", \
          "23.92, 28.117, 31.64, 36.767, 44.342, 55.661, 72.706, 98.484, 137.56, 196.87", \
          "30.221, 34.961, 38.743, 44.086, 51.816, 63.223, 80.284, 106.01, 144.99, 204.16", \
          "38.365, 44.035, 48.288, 54.042, 62.089, 73.699, 90.848, 116.56, 155.42, 214.41" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "6.7965, 10.006, 12.935, 17.372, 24.094, 34.277, 49.703, 73.075, 108.48, 162.12", \
          "8.0222, 11.247, 14.183, 18.626, 25.353, 35.54, 50.969, 74.343, 109.75, 163.39", \
          "9.5583, 12.825, 15.782, 20.244, 26.986, 37.185, 52.623, 76.003, 111.42, 165.06", \
          "12.419, 15.821, 18.849, 23.377, 30.176, 40.42, 55.892, 79.297, 114.73, 168.38", \
          "14.621, 18.167, 21.275, 25.88, 32.747, 43.047, 58.563, 81.999, 117.45, 171.13", \
          "17.541, 21.313, 24.555, 29.293, 36.282, 46.685, 62.283, 85.781, 121.28, 174.98", \
          "21.387, 25.491, 28.943, 33.902, 41.101, 51.69, 67.439, 91.054, 126.64, 180.4", \
          "26.442, 30.999, 34.76, 40.061, 47.607, 58.515, 74.536, 98.365, 134.11, 187.99", \
          "33.114, 38.238, 42.418, 48.215, 56.297, 67.73, 84.22, 108.44, 144.48, 198.59", \
          "42.011, 47.782, 52.485, 58.946, 67.798, 80.043, 97.307, 122.2, 158.79, 213.31" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.0008, 5.6266, 7.0946, 9.3061, 12.644, 17.688, 25.32, 36.875, 54.375, 80.882", \
          "5.5394, 7.4177, 9.0468, 11.43, 14.936, 20.132, 27.89, 39.544, 57.118, 83.679", \
          "6.8463, 9.0041, 10.841, 13.476, 17.266, 22.755, 30.791, 42.686, 60.454, 87.163", \
          "8.6998, 11.267, 13.416, 16.457, 20.754, 26.837, 35.514, 48.04, 66.377, 93.56", \
          "9.8819, 12.729, 15.085, 18.394, 23.033, 29.545, 38.729, 51.809, 70.696, 98.378", \
          "11.245, 14.451, 17.066, 20.701, 25.751, 32.783, 42.609, 56.437, 76.127, 104.59", \
          "12.781, 16.443, 19.39, 23.435, 28.989, 36.645, 47.25, 62.03, 82.813, 112.43", \
          "14.474, 18.696, 22.065, 26.637, 32.826, 41.245, 52.786, 68.725, 90.909, 122.11", \
          "16.317, 21.186, 25.073, 30.312, 37.315, 46.698, 59.382, 76.712, 100.61, 133.86", \
          "18.333, 23.9, 28.383, 34.43, 42.462, 53.081, 67.205, 86.231, 112.19, 147.96" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "4.0067, 5.5834, 7.0082, 9.1552, 12.396, 17.294, 24.706, 35.926, 52.919, 78.659", \
          "5.4992, 7.3097, 8.8848, 11.193, 14.593, 19.636, 27.169, 38.486, 55.551, 81.343", \
          "6.7667, 8.8422, 10.612, 13.158, 16.827, 22.148, 29.946, 41.494, 58.748, 84.684", \
          "8.5297, 11.011, 13.085, 16.021, 20.171, 26.056, 34.463, 46.614, 64.414, 90.809", \
          "9.6174, 12.385, 14.669, 17.869, 22.353, 28.649, 37.538, 50.216, 68.542, 95.416", \
          "10.826, 13.964, 16.515, 20.048, 24.942, 31.744, 41.249, 54.639, 73.73, 101.35", \
          "12.116, 15.724, 18.621, 22.58, 27.99, 35.416, 45.681, 59.984, 80.117, 108.84", \
          "13.436, 17.614, 20.948, 25.458, 31.53, 39.74, 50.941, 66.374, 87.85, 118.09", \
          "14.731, 19.557, 23.419, 28.62, 35.546, 44.765, 57.141, 73.963, 97.106, 129.31", \
          "15.963, 21.471, 25.93, 31.956, 39.95, 50.468, 64.354, 82.917, 108.11, 142.76" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "6.6372, 10.21, 13.47, 18.408, 25.889, 37.222, 54.39, 80.401, 119.81, 179.5", \
          "7.8967, 11.498, 14.77, 19.719, 27.208, 38.547, 55.721, 81.734, 121.14, 180.84", \
          "9.4296, 13.104, 16.412, 21.392, 28.906, 40.265, 57.453, 83.476, 122.89, 182.6", \
          "12.183, 16.073, 19.495, 24.58, 32.184, 43.614, 60.856, 86.919, 126.36, 186.08", \
          "14.239, 18.34, 21.882, 27.084, 34.792, 46.308, 63.617, 89.729, 129.21, 188.96", \
          "16.916, 21.321, 25.051, 30.445, 38.333, 50.004, 67.437, 93.644, 133.19, 192.99", \
          "20.392, 25.207, 29.21, 34.903, 43.088, 55.027, 72.683, 99.065, 138.74, 198.63", \
          "24.934, 30.252, 34.626, 40.751, 49.394, 61.774, 79.819, 106.52, 146.44, 206.5", \
          "30.941, 36.828, 41.66, 48.362, 57.666, 70.732, 89.418, 116.67, 157.03, 217.43", \
          "39.01, 45.487, 50.838, 58.247, 68.432, 82.489, 102.18, 130.34, 171.48, 232.48" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.65511, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "5.2272, 8.4404, 11.372, 15.813, 22.541, 32.732, 48.173, 71.565, 107, 160.69", \
          "6.4273, 9.6637, 12.605, 17.054, 23.787, 33.984, 49.427, 72.821, 108.26, 161.95", \
          "7.9099, 11.21, 14.179, 18.651, 25.403, 35.612, 51.065, 74.466, 109.91, 163.6", \
          "10.62, 14.117, 17.18, 21.734, 28.552, 38.812, 54.302, 77.729, 113.19, 166.9", \
          "12.674, 16.372, 19.539, 24.187, 31.084, 41.407, 56.944, 80.405, 115.89, 169.61", \
          "15.366, 19.371, 22.709, 27.519, 34.559, 44.997, 60.623, 84.149, 119.68, 173.43", \
          "18.882, 23.321, 26.921, 31.998, 39.281, 49.927, 65.717, 89.365, 124.99, 178.8", \
          "23.479, 28.484, 32.463, 37.947, 45.631, 56.633, 72.717, 96.595, 132.38, 186.32", \
          "29.541, 35.224, 39.704, 45.772, 54.07, 65.659, 82.253, 106.54, 142.65, 196.81", \
          "37.643, 44.071, 49.16, 55.997, 65.174, 77.668, 95.105, 120.11, 156.79, 211.38" \
          );
        }
      }
    }
  }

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
      capacitance : 0.53503;
      rise_capacitance : 0.53639;
      fall_capacitance : 0.53367;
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
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "3.7149, 4.7497, 5.6744, 7.0567, 9.1331, 12.272, 17.044, 24.331, 35.487, 52.591", \
          "5.2885, 6.5775, 7.6915, 9.3024, 11.633, 15.029, 20.038, 27.526, 38.841, 56.063", \
          "6.9997, 8.5684, 9.9072, 11.817, 14.525, 18.365, 23.849, 31.797, 43.517, 61.07", \
          "9.52, 11.512, 13.176, 15.515, 18.787, 23.352, 29.72, 38.66, 51.391, 69.875", \
          "11.152, 13.46, 15.355, 17.985, 21.625, 26.662, 33.635, 43.319, 56.896, 76.249", \
          "13.041, 15.768, 17.97, 20.98, 25.081, 30.685, 38.377, 48.972, 63.651, 84.233", \
          "15.175, 18.438, 21.047, 24.563, 29.268, 35.585, 44.139, 55.816, 71.855, 94.058", \
          "17.546, 21.455, 24.582, 28.763, 34.272, 41.522, 51.155, 64.129, 81.787, 106.01", \
          "20.178, 24.808, 28.55, 33.564, 40.126, 48.62, 59.665, 74.251, 93.842, 120.47", \
          "23.155, 28.529, 32.95, 38.937, 46.807, 56.926, 69.853, 86.54, 108.52, 138.02", \
          "25.122, 30.92, 35.746, 42.345, 51.081, 62.335, 76.627, 94.855, 118.54, 150", \
          "27.316, 33.517, 38.744, 45.966, 55.622, 68.134, 84.002, 104.05, 129.74, 163.44" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "3.2786, 4.1629, 4.9516, 6.1292, 7.8966, 10.567, 14.625, 20.819, 30.302, 44.841", \
          "4.7175, 5.8354, 6.7973, 8.1829, 10.18, 13.081, 17.351, 23.724, 33.348, 47.991", \
          "6.266, 7.6427, 8.8132, 10.476, 12.822, 16.129, 20.83, 27.619, 37.605, 52.542", \
          "8.5283, 10.29, 11.759, 13.819, 16.689, 20.671, 26.189, 33.887, 44.791, 60.567", \
          "9.9861, 12.033, 13.711, 16.037, 19.246, 23.667, 29.749, 38.137, 49.818, 66.385", \
          "11.663, 14.09, 16.046, 18.716, 22.346, 27.291, 34.041, 43.277, 55.981, 73.675", \
          "13.537, 16.455, 18.781, 21.91, 26.088, 31.683, 39.23, 49.474, 63.444, 82.64", \
          "15.576, 19.096, 21.899, 25.635, 30.544, 36.987, 45.521, 56.964, 72.443, 93.516", \
          "17.767, 21.971, 25.35, 29.856, 35.729, 43.303, 53.122, 66.042, 83.311, 106.63", \
          "20.136, 25.059, 29.084, 34.506, 41.592, 50.656, 62.187, 77.02, 96.482, 122.47", \
          "21.639, 26.976, 31.393, 37.398, 45.298, 55.413, 68.193, 84.426, 105.44, 133.23", \
          "23.263, 28.999, 33.806, 40.411, 49.184, 60.474, 74.704, 92.596, 115.44, 145.29" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "4.3775, 6.3419, 8.1634, 10.957, 15.242, 21.82, 31.916, 47.416, 71.212, 107.75", \
          "5.6278, 7.6509, 9.5017, 12.321, 16.628, 23.222, 33.33, 48.838, 72.64, 109.18", \
          "7.3149, 9.4921, 11.426, 14.323, 18.696, 25.342, 35.49, 51.027, 74.849, 111.4", \
          "10.07, 12.637, 14.805, 17.937, 22.526, 29.355, 39.647, 55.29, 79.189, 115.79", \
          "11.971, 14.87, 17.255, 20.621, 25.44, 32.475, 42.937, 58.712, 82.707, 119.38", \
          "14.303, 17.643, 20.337, 24.054, 29.238, 36.619, 47.38, 63.395, 87.571, 124.37", \
          "17.162, 21.054, 24.157, 28.367, 34.097, 42.027, 53.291, 69.73, 94.239, 131.29", \
          "20.684, 25.233, 28.849, 33.709, 40.203, 48.955, 61.025, 78.183, 103.28, 140.79", \
          "25.078, 30.374, 34.601, 40.269, 47.767, 57.675, 70.959, 89.274, 115.38, 153.7", \
          "30.661, 36.767, 41.689, 48.311, 57.056, 68.488, 83.487, 103.56, 131.31, 171.02", \
          "34.659, 41.256, 46.613, 53.853, 63.433, 75.929, 92.191, 113.64, 142.73, 183.66", \
          "39.351, 46.439, 52.247, 60.141, 70.626, 84.31, 102.03, 125.13, 155.93, 198.44" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.16487, 0.38865, 0.5967, 0.91614, 1.4066, 2.1596, 3.3157, 5.0907, 7.8159, 12");
          values ( \
          "3.4198, 4.958, 6.3813, 8.562, 11.905, 17.035, 24.908, 36.993, 55.546, 84.03", \
          "4.4964, 6.1051, 7.5651, 9.7793, 13.151, 18.303, 26.192, 38.289, 56.85, 85.34", \
          "5.921, 7.6801, 9.2278, 11.529, 14.979, 20.196, 28.136, 40.27, 58.858, 87.367", \
          "8.2784, 10.352, 12.105, 14.627, 18.296, 23.713, 31.821, 44.087, 62.772, 91.35", \
          "9.9598, 12.278, 14.198, 16.914, 20.79, 26.409, 34.699, 47.116, 65.918, 94.582", \
          "12.092, 14.729, 16.874, 19.857, 24.031, 29.961, 38.546, 51.22, 70.232, 99.055", \
          "14.79, 17.839, 20.278, 23.617, 28.203, 34.582, 43.621, 56.717, 76.09, 105.2", \
          "18.207, 21.777, 24.596, 28.399, 33.534, 40.533, 50.235, 63.986, 83.953, 113.56", \
          "22.553, 26.761, 30.061, 34.463, 40.314, 48.142, 58.764, 73.478, 94.377, 124.81", \
          "28.14, 33.089, 36.979, 42.138, 48.913, 57.824, 69.678, 85.739, 108.02, 139.77", \
          "32.163, 37.579, 41.861, 47.542, 54.968, 64.653, 77.4, 94.457, 117.8, 150.62", \
          "36.897, 42.792, 47.494, 53.75, 61.915, 72.495, 86.281, 104.51, 129.14, 163.28" \
          );
        }
      }
    }
  }

  cell (INVx1_ASAP7_75t_SL) {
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
      capacitance : 0.55559;
      rise_capacitance : 0.56141;
      fall_capacitance : 0.54977;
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
        cell_rise (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "3.5015, 4.5811, 7.037, 9.2748, 12.677, 17.867, 25.802, 37.952, 56.568", \
          "4.5504, 5.7917, 8.5008, 10.885, 14.431, 19.749, 27.79, 40.022, 58.698", \
          "5.7373, 7.173, 10.24, 12.873, 16.698, 22.301, 30.607, 43.063, 61.917", \
          "7.5027, 9.2139, 12.798, 15.822, 20.142, 26.326, 35.252, 48.31, 67.695", \
          "8.682, 10.584, 14.504, 17.78, 22.429, 29.031, 38.453, 52.047, 71.955", \
          "10.1, 12.249, 16.59, 20.167, 25.202, 32.305, 42.355, 56.679, 77.359", \
          "11.788, 14.25, 19.133, 23.083, 28.582, 36.274, 47.078, 62.335, 84.081", \
          "13.788, 16.632, 22.207, 26.636, 32.712, 41.108, 52.8, 69.185, 92.307", \
          "16.178, 19.455, 25.882, 30.928, 37.745, 47.016, 59.767, 77.481, 102.28", \
          "19.095, 22.829, 30.242, 36.055, 43.824, 54.218, 68.278, 87.572, 114.35", \
          "21.131, 25.13, 33.161, 39.487, 47.92, 59.116, 74.104, 94.48, 122.58", \
          "23.488, 27.741, 36.4, 43.277, 52.451, 64.569, 80.635, 102.25, 131.82" \
          );
        }
        cell_fall (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "2.9523, 3.8319, 5.8102, 7.6011, 10.315, 14.448, 20.759, 30.417, 45.21", \
          "3.8318, 4.8892, 7.1455, 9.0974, 11.969, 16.243, 22.671, 32.418, 47.278", \
          "4.6838, 5.9586, 8.6124, 10.838, 14.017, 18.605, 25.324, 35.319, 50.375", \
          "5.6944, 7.2809, 10.517, 13.18, 16.908, 22.137, 29.541, 40.2, 55.84", \
          "6.2116, 8.0109, 11.628, 14.576, 18.673, 24.367, 32.32, 43.57, 59.787", \
          "6.6705, 8.7362, 12.826, 16.115, 20.651, 26.906, 35.557, 47.615, 64.685", \
          "6.9875, 9.3779, 14.059, 17.769, 22.832, 29.754, 39.251, 52.345, 70.595", \
          "7.0516, 9.8173, 15.224, 19.462, 25.176, 32.899, 43.4, 57.759, 77.536", \
          "6.7268, 9.8981, 16.156, 21.047, 27.576, 36.288, 47.994, 63.855, 85.509", \
          "5.8501, 9.4285, 16.624, 22.29, 29.827, 39.776, 52.963, 70.621, 94.511", \
          "5.0026, 8.8089, 16.567, 22.731, 30.946, 41.755, 55.975, 74.861, 100.25", \
          "3.8487, 7.8693, 16.185, 22.866, 31.814, 43.585, 58.985, 79.268, 106.33" \
          );
        }
        rise_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "4.9973, 7.2337, 12.489, 17.365, 24.842, 36.307, 53.886, 80.841, 122.17", \
          "6.2867, 8.5551, 13.84, 18.728, 26.214, 37.685, 55.269, 82.227, 123.56", \
          "8.1747, 10.538, 15.924, 20.855, 28.375, 39.872, 57.474, 84.446, 125.79", \
          "11.556, 14.143, 19.818, 24.888, 32.53, 44.124, 61.8, 88.824, 130.2", \
          "14.149, 16.905, 22.84, 28.053, 35.828, 47.536, 65.303, 92.395, 133.82", \
          "17.652, 20.608, 26.893, 32.321, 40.311, 52.215, 70.144, 97.362, 138.88", \
          "22.434, 25.606, 32.322, 38.047, 46.361, 58.581, 76.79, 104.24, 145.93", \
          "29.029, 32.415, 39.617, 45.721, 54.485, 67.183, 85.847, 113.69, 155.69", \
          "38.203, 41.787, 49.493, 56.036, 65.373, 78.74, 98.097, 126.58, 169.14", \
          "51.048, 54.802, 62.992, 70.003, 80.009, 94.235, 114.57, 144.05, 187.51", \
          "60.856, 64.696, 73.147, 80.43, 90.852, 105.65, 126.7, 156.96, 201.17", \
          "72.839, 76.755, 85.445, 92.99, 103.83, 119.25, 141.11, 172.3, 217.46" \
          );
        }
        fall_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480");
          index_2 ("0.167, 0.39265, 0.92321, 1.4156, 2.1707, 3.3285, 5.1037, 7.8259, 12");
          values ( \
          "3.7012, 5.3461, 9.2045, 12.783, 18.268, 26.677, 39.571, 59.342, 89.658", \
          "4.9068, 6.5818, 10.468, 14.056, 19.549, 27.964, 40.862, 60.636, 90.953", \
          "6.7222, 8.4778, 12.444, 16.065, 21.583, 30.018, 42.929, 62.712, 93.036", \
          "10.042, 12.004, 16.21, 19.938, 25.545, 34.047, 47.01, 66.828, 97.177", \
          "12.601, 14.737, 19.177, 23.02, 28.729, 37.314, 50.339, 70.203, 100.58", \
          "16.047, 18.408, 23.19, 27.219, 33.101, 41.832, 54.972, 74.923, 105.36", \
          "20.717, 23.347, 28.591, 32.901, 39.06, 48.042, 61.389, 81.498, 112.06", \
          "27.105, 30.027, 35.847, 40.549, 47.128, 56.516, 70.217, 90.612, 121.39", \
          "35.924, 39.138, 45.617, 50.821, 57.992, 67.996, 82.278, 103.17, 134.34", \
          "48.197, 51.685, 58.853, 64.651, 72.584, 83.463, 98.638, 120.35, 152.2", \
          "57.538, 61.169, 68.736, 74.906, 83.353, 94.869, 110.74, 133.13, 165.58", \
          "68.928, 72.691, 80.639, 87.188, 96.186, 108.42, 125.14, 148.39, 181.64" \
          );
        }
      }
    }
  }

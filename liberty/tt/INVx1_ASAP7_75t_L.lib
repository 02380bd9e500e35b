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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.56901;
      rise_capacitance : 0.57309;
      fall_capacitance : 0.56494;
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
        cell_rise (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "2.9436, 3.7626, 5.6299, 7.3356, 9.9311, 13.888, 19.93, 29.161, 43.269", \
          "4.3194, 5.3732, 7.5954, 9.5034, 12.296, 16.43, 22.619, 31.963, 46.155", \
          "5.568, 6.8534, 9.492, 11.693, 14.827, 19.323, 25.862, 35.517, 49.963", \
          "7.3627, 8.991, 12.222, 14.854, 18.533, 23.69, 30.975, 41.398, 56.563", \
          "8.5228, 10.392, 14.03, 16.944, 20.977, 26.58, 34.412, 45.463, 61.286", \
          "9.8933, 12.056, 16.21, 19.477, 23.94, 30.075, 38.571, 50.427, 67.16", \
          "11.521, 14.024, 18.817, 22.534, 27.535, 34.316, 43.605, 56.444, 74.357", \
          "13.49, 16.359, 21.908, 26.189, 31.877, 39.468, 49.718, 63.733, 83.095", \
          "15.942, 19.177, 25.562, 30.522, 37.074, 45.698, 57.15, 72.586, 93.686", \
          "19.102, 22.679, 29.923, 35.647, 43.235, 53.161, 66.148, 83.356, 106.55" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "2.5646, 3.2996, 4.9387, 6.4133, 8.6392, 12.015, 17.152, 24.988, 36.953", \
          "3.6465, 4.5823, 6.5486, 8.2225, 10.652, 14.217, 19.516, 27.482, 39.545", \
          "4.6019, 5.7473, 8.0971, 10.045, 12.798, 16.713, 22.358, 30.634, 42.955", \
          "5.8014, 7.2716, 10.193, 12.559, 15.841, 20.399, 26.771, 35.799, 48.826", \
          "6.4444, 8.1479, 11.47, 14.117, 17.752, 22.752, 29.664, 39.31, 52.982", \
          "7.0531, 9.0478, 12.883, 15.885, 19.953, 25.49, 33.067, 43.512, 58.084", \
          "7.5577, 9.8971, 14.378, 17.835, 22.452, 28.647, 37.029, 48.464, 64.213", \
          "7.8777, 10.598, 15.853, 19.887, 25.209, 32.235, 41.603, 54.237, 71.45", \
          "7.9263, 11.036, 17.161, 21.897, 28.108, 36.202, 46.813, 60.912, 79.902", \
          "7.6098, 11.091, 18.125, 23.657, 30.947, 40.392, 52.598, 68.536, 89.689" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "3.859, 5.5651, 9.5403, 13.21, 18.82, 27.394, 40.502, 60.542, 91.181", \
          "5.0787, 6.85, 10.888, 14.584, 20.212, 28.801, 41.919, 61.966, 92.61", \
          "6.5733, 8.495, 12.698, 16.464, 22.151, 30.784, 43.934, 64.004, 94.663", \
          "9.0057, 11.27, 15.919, 19.903, 25.78, 34.567, 47.835, 67.991, 98.71", \
          "10.712, 13.237, 18.286, 22.49, 28.573, 37.537, 50.946, 71.207, 102", \
          "12.874, 15.712, 21.3, 25.835, 32.25, 41.515, 55.175, 75.632, 106.57", \
          "15.658, 18.839, 25.101, 30.096, 37.01, 46.762, 60.852, 81.66, 112.87", \
          "19.324, 22.85, 29.882, 35.468, 43.079, 53.568, 68.359, 89.771, 121.46", \
          "24.254, 28.104, 35.944, 42.225, 50.733, 62.26, 78.121, 100.52, 133.05", \
          "31.006, 35.14, 43.767, 50.795, 60.36, 73.231, 90.615, 114.55, 148.47" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "3.0274, 4.3773, 7.5236, 10.429, 14.869, 21.656, 32.033, 47.897, 72.152", \
          "4.1418, 5.5404, 8.7319, 11.654, 16.108, 22.905, 33.289, 49.158, 73.416", \
          "5.5521, 7.0679, 10.382, 13.355, 17.849, 24.677, 35.083, 50.968, 75.237", \
          "7.9293, 9.7288, 13.391, 16.526, 21.158, 28.095, 38.583, 54.526, 78.836", \
          "9.6386, 11.667, 15.654, 18.96, 23.746, 30.811, 41.398, 57.415, 81.777", \
          "11.833, 14.146, 18.593, 22.163, 27.203, 34.492, 45.26, 61.415, 85.877", \
          "14.685, 17.323, 22.367, 26.321, 31.759, 39.419, 50.504, 66.91, 91.56", \
          "18.457, 21.436, 27.193, 31.661, 37.678, 45.921, 57.537, 74.386, 99.38", \
          "23.543, 26.851, 33.39, 38.49, 45.285, 54.384, 66.841, 84.437, 110.04", \
          "30.511, 34.118, 41.445, 47.259, 55.013, 65.271, 78.974, 97.765, 124.41" \
          );
        }
      }
    }
  }

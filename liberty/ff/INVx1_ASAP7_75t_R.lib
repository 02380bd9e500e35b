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
      capacitance : 0.59503;
      rise_capacitance : 0.59597;
      fall_capacitance : 0.59409;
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
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "2.5154, 3.2308, 3.8653, 4.8086, 6.217, 8.3309, 11.52, 16.348, 23.676, 34.812", \
          "3.9925, 4.9373, 5.7447, 6.9017, 8.5562, 10.931, 14.374, 19.428, 26.943, 38.224", \
          "5.3346, 6.4894, 7.46, 8.8334, 10.767, 13.486, 17.323, 22.79, 30.698, 42.323", \
          "7.2896, 8.7915, 10.017, 11.713, 14.055, 17.292, 21.778, 28.019, 36.781, 49.264", \
          "8.5301, 10.292, 11.708, 13.638, 16.264, 19.846, 24.76, 31.536, 40.943, 54.147", \
          "9.9543, 12.043, 13.708, 15.95, 18.948, 22.967, 28.402, 35.819, 46.021, 60.172", \
          "11.578, 14.053, 16.03, 18.675, 22.166, 26.758, 32.853, 41.05, 52.206, 67.531", \
          "13.446, 16.345, 18.685, 21.826, 25.951, 31.303, 38.264, 47.444, 59.756, 76.494", \
          "15.654, 18.982, 21.715, 25.424, 30.321, 36.648, 44.756, 55.224, 68.986, 87.429", \
          "18.368, 22.101, 25.226, 29.537, 35.308, 42.819, 52.401, 64.574, 80.229, 100.8" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "2.3002, 2.9472, 3.5202, 4.3707, 5.6383, 7.5383, 10.401, 14.733, 21.305, 31.29", \
          "3.5828, 4.4441, 5.18, 6.2337, 7.7385, 9.8937, 13.008, 17.568, 24.33, 34.464", \
          "4.6939, 5.7528, 6.6412, 7.8967, 9.6628, 12.143, 15.634, 20.596, 27.748, 38.228", \
          "6.2029, 7.5978, 8.7309, 10.293, 12.444, 15.409, 19.509, 25.203, 33.177, 44.498", \
          "7.0765, 8.7254, 10.045, 11.836, 14.259, 17.55, 22.052, 28.247, 36.829, 48.841", \
          "7.9824, 9.9518, 11.516, 13.612, 16.399, 20.112, 25.108, 31.904, 41.231, 54.137", \
          "8.8747, 11.222, 13.092, 15.585, 18.856, 23.131, 28.765, 36.3, 46.521, 60.528", \
          "9.7114, 12.472, 14.697, 17.677, 21.574, 26.597, 33.079, 41.563, 52.879, 68.21", \
          "10.465, 13.642, 16.25, 19.786, 24.441, 30.427, 38.04, 47.786, 60.499, 77.442", \
          "11.127, 14.695, 17.684, 21.805, 27.316, 34.466, 43.535, 54.965, 69.531, 88.517" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "3.1009, 4.505, 5.7913, 7.7468, 10.721, 15.245, 22.128, 32.601, 48.539, 72.791", \
          "4.3523, 5.8272, 7.1488, 9.1356, 12.136, 16.68, 23.578, 34.062, 50.007, 74.264", \
          "5.7492, 7.3836, 8.7925, 10.862, 13.934, 18.536, 25.478, 35.995, 51.962, 76.236", \
          "7.9546, 9.9597, 11.599, 13.906, 17.201, 21.997, 29.095, 39.73, 55.783, 80.117", \
          "9.4495, 11.743, 13.582, 16.114, 19.638, 24.645, 31.924, 42.701, 58.861, 83.272", \
          "11.289, 13.932, 16.036, 18.887, 22.759, 28.11, 35.696, 46.729, 63.087, 87.644", \
          "13.588, 16.619, 19.045, 22.313, 26.676, 32.551, 40.641, 52.114, 68.829, 93.656", \
          "16.534, 19.962, 22.746, 26.512, 31.517, 38.133, 46.994, 59.19, 76.523, 101.84", \
          "20.415, 24.218, 27.367, 31.682, 37.45, 45.035, 54.995, 68.307, 86.664, 112.84", \
          "25.652, 29.788, 33.283, 38.151, 44.755, 53.497, 64.901, 79.821, 99.774, 127.39" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "2.5882, 3.7593, 4.8313, 6.4604, 8.9373, 12.705, 18.436, 27.157, 40.428, 60.622", \
          "3.7044, 4.9458, 6.0543, 7.7166, 10.222, 14.011, 19.76, 28.493, 41.772, 61.971", \
          "4.9504, 6.3297, 7.5182, 9.2597, 11.837, 15.687, 21.483, 30.252, 43.556, 63.774", \
          "6.9825, 8.65, 10.025, 11.969, 14.748, 18.783, 24.735, 33.627, 47.025, 67.309", \
          "8.4155, 10.303, 11.831, 13.952, 16.919, 21.14, 27.262, 36.295, 49.804, 70.171", \
          "10.224, 12.39, 14.12, 16.482, 19.722, 24.227, 30.621, 39.896, 53.602, 74.122", \
          "12.516, 15.023, 17.008, 19.687, 23.3, 28.215, 35.026, 44.693, 58.738, 79.53", \
          "15.447, 18.354, 20.652, 23.731, 27.831, 33.308, 40.724, 50.995, 65.595, 86.859", \
          "19.249, 22.603, 25.268, 28.835, 33.549, 39.761, 48.01, 59.163, 74.625, 96.667", \
          "24.267, 28.092, 31.168, 35.304, 40.765, 47.905, 57.249, 69.621, 86.354, 109.62" \
          );
        }
      }
    }
  }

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
      capacitance : 0.63588;
      rise_capacitance : 0.64079;
      fall_capacitance : 0.63098;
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
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "2.065, 2.6904, 4.0719, 5.3063, 7.1582, 9.9467, 14.157, 20.523, 30.16", \
          "3.2686, 4.0799, 5.7654, 7.1878, 9.2349, 12.209, 16.582, 23.082, 32.822", \
          "4.3347, 5.3071, 7.2879, 8.9271, 11.238, 14.508, 19.186, 25.97, 35.955", \
          "5.9419, 7.165, 9.5735, 11.524, 14.235, 18.006, 23.272, 30.696, 41.31", \
          "7.0105, 8.416, 11.127, 13.284, 16.253, 20.352, 26.031, 33.946, 45.102", \
          "8.2947, 9.9293, 13.031, 15.451, 18.738, 23.227, 29.397, 37.923, 49.798", \
          "9.842, 11.748, 15.344, 18.106, 21.797, 26.765, 33.518, 42.773, 55.549", \
          "11.734, 13.939, 18.131, 21.33, 25.545, 31.122, 38.588, 48.709, 62.564", \
          "14.107, 16.617, 21.481, 25.211, 30.094, 36.461, 44.833, 56.007, 71.141", \
          "17.175, 19.976, 25.539, 29.876, 35.571, 42.946, 52.491, 64.999, 81.682" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "1.8727, 2.4413, 3.6935, 4.8104, 6.4844, 9.0035, 12.805, 18.553, 27.253", \
          "2.7962, 3.5541, 5.1129, 6.4185, 8.2882, 10.994, 14.959, 20.841, 29.644", \
          "3.4583, 4.3897, 6.2584, 7.7866, 9.9241, 12.929, 17.201, 23.369, 32.419", \
          "4.1956, 5.4024, 7.7398, 9.6018, 12.159, 15.68, 20.551, 27.365, 37.05", \
          "4.5179, 5.92, 8.5904, 10.681, 13.52, 17.388, 22.687, 30.004, 40.236", \
          "4.7349, 6.3734, 9.4667, 11.85, 15.039, 19.332, 25.151, 33.101, 44.067", \
          "4.7707, 6.6777, 10.289, 13.044, 16.683, 21.506, 27.959, 36.679, 48.576", \
          "4.5352, 6.7253, 10.934, 14.151, 18.361, 23.862, 31.104, 40.763, 53.797", \
          "3.9217, 6.3893, 11.242, 14.996, 19.912, 26.275, 34.526, 45.35, 59.766", \
          "2.7976, 5.519, 11.014, 15.354, 21.091, 28.519, 38.055, 50.365, 66.492" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "2.8804, 4.1609, 7.0935, 9.7678, 13.818, 19.954, 29.248, 43.329, 64.66", \
          "4.0898, 5.4252, 8.4108, 11.106, 15.173, 21.321, 30.624, 44.711, 66.047", \
          "5.4525, 6.9057, 10.021, 12.773, 16.886, 23.07, 32.4, 46.506, 67.855", \
          "7.7471, 9.4621, 12.922, 15.844, 20.109, 26.417, 35.843, 50.02, 71.42", \
          "9.4144, 11.325, 15.087, 18.179, 22.605, 29.053, 38.594, 52.858, 74.321", \
          "11.586, 13.728, 17.892, 21.234, 25.915, 32.601, 42.342, 56.766, 78.349", \
          "14.458, 16.849, 21.506, 25.191, 30.251, 37.312, 47.393, 62.099, 83.903", \
          "18.322, 20.961, 26.173, 30.29, 35.868, 43.488, 54.113, 69.299, 91.496", \
          "23.608, 26.476, 32.261, 36.875, 43.105, 51.496, 62.936, 78.897, 101.77", \
          "30.926, 33.994, 40.328, 45.468, 52.451, 61.817, 74.388, 91.522, 115.48" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "2.3884, 3.4668, 5.937, 8.1897, 11.602, 16.77, 24.6, 36.462, 54.433", \
          "3.5361, 4.6584, 7.169, 9.4373, 12.861, 18.039, 25.875, 37.742, 55.716", \
          "4.8607, 6.0833, 8.6979, 11.01, 14.469, 19.673, 27.528, 39.409, 57.392", \
          "7.1298, 8.5943, 11.503, 13.953, 17.53, 22.828, 30.755, 42.687, 60.706", \
          "8.7873, 10.446, 13.63, 16.223, 19.931, 25.339, 33.353, 45.349, 63.415", \
          "10.941, 12.842, 16.412, 19.228, 23.151, 28.75, 36.92, 49.037, 67.192", \
          "13.774, 15.949, 20.02, 23.157, 27.415, 33.33, 41.772, 54.107, 72.427", \
          "17.558, 20.021, 24.687, 28.253, 32.994, 39.401, 48.296, 61.014, 79.636", \
          "22.698, 25.44, 30.755, 34.844, 40.232, 47.353, 56.959, 70.318, 89.472", \
          "29.777, 32.771, 38.739, 43.415, 49.594, 57.675, 68.324, 82.698, 102.75" \
          );
        }
      }
    }
  }

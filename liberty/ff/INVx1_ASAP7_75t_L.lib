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
      capacitance : 0.63460;
      rise_capacitance : 0.63986;
      fall_capacitance : 0.62934;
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
          "2.1062, 2.7344, 4.1212, 5.3594, 7.2159, 10.01, 14.227, 20.604, 30.254", \
          "3.3041, 4.1172, 5.8124, 7.2448, 9.3056, 12.297, 16.689, 23.21, 32.973", \
          "4.3646, 5.3333, 7.3177, 8.9659, 11.293, 14.589, 19.299, 26.122, 36.148", \
          "5.9704, 7.1804, 9.5783, 11.53, 14.25, 18.045, 23.353, 30.835, 41.522", \
          "7.0416, 8.4283, 11.118, 13.27, 16.242, 20.358, 26.075, 34.054, 45.298", \
          "8.3313, 9.941, 13.011, 15.418, 18.697, 23.192, 29.39, 37.977, 49.95", \
          "9.8867, 11.762, 15.315, 18.054, 21.727, 26.686, 33.452, 42.755, 55.625", \
          "11.789, 13.958, 18.096, 21.262, 25.445, 30.998, 38.456, 48.602, 62.534", \
          "14.172, 16.644, 21.442, 25.13, 29.968, 36.292, 44.632, 55.802, 70.981", \
          "17.251, 20.012, 25.502, 29.787, 35.423, 42.734, 52.221, 64.689, 81.374" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "1.9121, 2.4841, 3.7437, 4.8666, 6.5488, 9.0792, 12.897, 18.669, 27.404", \
          "2.8292, 3.5883, 5.1562, 6.4721, 8.3569, 11.083, 15.074, 20.989, 29.835", \
          "3.4864, 4.413, 6.2836, 7.82, 9.9736, 13.004, 17.312, 23.528, 32.635", \
          "4.2245, 5.4166, 7.7406, 9.6017, 12.167, 15.709, 20.621, 27.497, 37.263", \
          "4.5505, 5.9324, 8.5794, 10.662, 13.501, 17.383, 22.718, 30.097, 40.423", \
          "4.7737, 6.3867, 9.4455, 11.812, 14.992, 19.287, 25.13, 33.136, 44.2", \
          "4.8171, 6.6941, 10.26, 12.99, 16.607, 21.417, 27.877, 36.639, 48.626", \
          "4.5894, 6.7466, 10.901, 14.083, 18.258, 23.729, 30.957, 40.633, 53.736", \
          "3.9824, 6.4154, 11.205, 14.917, 19.785, 26.1, 34.312, 45.122, 59.573", \
          "2.8615, 5.5482, 10.976, 15.267, 20.943, 28.305, 37.775, 50.035, 66.151" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "2.8556, 4.1375, 7.0736, 9.7512, 13.807, 19.95, 29.256, 43.355, 64.714", \
          "4.0598, 5.394, 8.38, 11.077, 15.148, 21.303, 30.617, 44.722, 66.085", \
          "5.425, 6.8737, 9.9838, 12.734, 16.849, 23.037, 32.377, 46.499, 67.874", \
          "7.7321, 9.4414, 12.887, 15.801, 20.059, 26.364, 35.793, 49.981, 71.403", \
          "9.4089, 11.317, 15.062, 18.14, 22.553, 28.992, 38.529, 52.798, 74.279", \
          "11.589, 13.736, 17.885, 21.211, 25.872, 32.537, 42.264, 56.684, 78.277", \
          "14.466, 16.873, 21.527, 25.196, 30.228, 37.259, 47.311, 61.998, 83.798", \
          "18.327, 20.997, 26.227, 30.335, 35.885, 43.465, 54.043, 69.189, 91.36", \
          "23.596, 26.512, 32.347, 36.968, 43.182, 51.53, 62.907, 78.801, 101.61", \
          "30.88, 34.012, 40.434, 45.607, 52.598, 61.936, 74.44, 91.481, 115.35" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.1884, 0.43242, 0.99248, 1.5036, 2.2779, 3.451, 5.2283, 7.9208, 12");
          values ( \
          "2.3864, 3.4656, 5.938, 8.1929, 11.608, 16.782, 24.62, 36.493, 54.482", \
          "3.53, 4.6508, 7.1614, 9.4309, 12.858, 18.04, 25.883, 37.761, 55.752", \
          "4.8567, 6.0743, 8.6841, 10.995, 14.454, 19.661, 27.523, 39.414, 57.414", \
          "7.1376, 8.5935, 11.489, 13.931, 17.503, 22.799, 30.728, 42.667, 60.701", \
          "8.8046, 10.456, 13.621, 16.203, 19.9, 25.301, 33.312, 45.312, 63.39", \
          "10.968, 12.866, 16.416, 19.216, 23.122, 28.706, 36.866, 48.98, 67.141", \
          "13.807, 15.988, 20.045, 23.164, 27.397, 33.287, 41.708, 54.03, 72.347", \
          "17.588, 20.072, 24.739, 28.289, 33.003, 39.373, 48.232, 60.92, 79.525", \
          "22.712, 25.491, 30.834, 34.919, 40.282, 47.361, 56.915, 70.222, 89.335", \
          "29.754, 32.802, 38.835, 43.527, 49.698, 57.742, 68.327, 82.625, 102.6" \
          );
        }
      }
    }
  }

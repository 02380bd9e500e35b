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
      capacitance : 0.56793;
      rise_capacitance : 0.57220;
      fall_capacitance : 0.56366;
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
          "3.0055, 3.8493, 5.747, 7.4634, 10.061, 14.008, 20.021, 29.197, 43.213", \
          "4.3146, 5.3702, 7.6204, 9.5574, 12.386, 16.553, 22.758, 32.091, 46.228", \
          "5.5792, 6.8415, 9.4672, 11.679, 14.842, 19.387, 25.984, 35.683, 50.134", \
          "7.4163, 9.0055, 12.189, 14.8, 18.47, 23.648, 30.991, 41.506, 56.766", \
          "8.5991, 10.422, 14.004, 16.887, 20.892, 26.487, 34.351, 45.489, 61.438", \
          "9.9909, 12.097, 16.19, 19.423, 23.847, 29.947, 38.436, 50.345, 67.207", \
          "11.64, 14.069, 18.79, 22.474, 27.437, 34.169, 43.414, 56.252, 74.254", \
          "13.636, 16.405, 21.854, 26.101, 31.758, 39.305, 49.492, 63.452, 82.829", \
          "16.13, 19.232, 25.467, 30.375, 36.896, 45.491, 56.891, 72.244, 93.277", \
          "19.356, 22.763, 29.784, 35.415, 42.95, 52.855, 65.819, 82.958, 106.04" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "2.5945, 3.3367, 4.9866, 6.4664, 8.6957, 12.072, 17.205, 25.03, 36.976", \
          "3.653, 4.5956, 6.585, 8.2797, 10.735, 14.327, 19.65, 27.63, 39.695", \
          "4.5929, 5.7339, 8.0932, 10.061, 12.848, 16.813, 22.518, 30.851, 43.217", \
          "5.79, 7.242, 10.144, 12.509, 15.809, 20.414, 26.869, 36.01, 49.163", \
          "6.4381, 8.1179, 11.405, 14.037, 17.671, 22.7, 29.687, 39.46, 53.3", \
          "7.0555, 9.0227, 12.81, 15.783, 19.829, 25.367, 32.993, 43.557, 58.322", \
          "7.5713, 9.8815, 14.305, 17.722, 22.296, 28.459, 36.848, 48.366, 64.302", \
          "7.9035, 10.594, 15.788, 19.774, 25.035, 31.998, 41.325, 53.981, 71.333", \
          "7.964, 11.046, 17.11, 21.793, 27.932, 35.937, 46.458, 60.505, 79.548", \
          "7.6582, 11.115, 18.09, 23.569, 30.781, 40.12, 52.195, 68.008, 89.103" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "3.8641, 5.5736, 9.5582, 13.237, 18.861, 27.457, 40.598, 60.69, 91.408", \
          "5.0712, 6.8401, 10.882, 14.583, 20.224, 28.833, 41.984, 62.081, 92.804", \
          "6.5666, 8.4762, 12.67, 16.436, 22.129, 30.777, 43.957, 64.075, 94.811", \
          "9.0201, 11.262, 15.877, 19.845, 25.713, 34.502, 47.787, 67.982, 98.772", \
          "10.744, 13.248, 18.25, 22.426, 28.486, 37.437, 50.851, 71.142, 102", \
          "12.924, 15.747, 21.285, 25.779, 32.153, 41.385, 55.03, 75.498, 106.49", \
          "15.718, 18.901, 25.121, 30.069, 36.924, 46.615, 60.66, 81.45, 112.68", \
          "19.376, 22.93, 29.949, 35.492, 43.032, 53.432, 68.137, 89.487, 121.16", \
          "24.272, 28.179, 36.056, 42.314, 50.757, 62.176, 77.908, 100.19, 132.64", \
          "30.948, 35.172, 43.899, 50.946, 60.476, 73.246, 90.467, 114.22, 147.97" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("3.1, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17192, 0.40188, 0.93944, 1.4363, 2.196, 3.3576, 5.1335, 7.8487, 12");
          values ( \
          "3.0013, 4.3519, 7.4997, 10.406, 14.849, 21.64, 32.023, 47.896, 72.164", \
          "4.1139, 5.5122, 8.7041, 11.628, 16.083, 22.884, 33.273, 49.151, 73.423", \
          "5.5255, 7.0398, 10.352, 13.324, 17.819, 24.649, 35.06, 50.953, 75.234", \
          "7.91, 9.7078, 13.363, 16.494, 21.123, 28.059, 38.549, 54.498, 78.819", \
          "9.6253, 11.654, 15.634, 18.932, 23.711, 30.772, 41.358, 57.378, 81.75", \
          "11.826, 14.145, 18.585, 22.145, 27.175, 34.453, 45.215, 61.369, 85.837", \
          "14.684, 17.335, 22.379, 26.322, 31.745, 39.388, 50.459, 66.856, 91.506", \
          "18.459, 21.461, 27.232, 31.693, 37.692, 45.912, 57.503, 74.331, 99.314", \
          "23.541, 26.886, 33.458, 38.562, 45.344, 54.414, 66.835, 84.394, 109.97", \
          "30.496, 34.153, 41.541, 47.375, 55.131, 65.365, 79.023, 97.76, 124.35" \
          );
        }
      }
    }
  }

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
      capacitance : 0.60044;
      rise_capacitance : 0.60836;
      fall_capacitance : 0.59251;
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
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "2.4714, 3.224, 4.9156, 6.4434, 8.751, 12.247, 17.556, 25.629, 37.915", \
          "3.5652, 4.4742, 6.4226, 8.1085, 10.579, 14.229, 19.671, 27.852, 40.221", \
          "4.6237, 5.6821, 7.9061, 9.7925, 12.504, 16.419, 22.129, 30.555, 43.13", \
          "6.237, 7.5275, 10.155, 12.337, 15.426, 19.809, 26.059, 35.057, 48.183", \
          "7.321, 8.7814, 11.693, 14.072, 17.409, 22.105, 28.745, 38.198, 51.813", \
          "8.6326, 10.309, 13.59, 16.219, 19.859, 24.931, 32.041, 42.072, 56.352", \
          "10.221, 12.157, 15.91, 18.865, 22.892, 28.423, 36.095, 46.827, 61.958", \
          "12.167, 14.395, 18.726, 22.1, 26.629, 32.745, 41.104, 52.673, 68.842", \
          "14.606, 17.138, 22.129, 26.021, 31.197, 38.072, 47.304, 59.892, 77.301", \
          "17.753, 20.58, 26.271, 30.763, 36.733, 44.587, 54.951, 68.826, 87.738" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "2.1789, 2.8409, 4.3166, 5.6421, 7.6382, 10.657, 15.235, 22.192, 32.777", \
          "2.9733, 3.8053, 5.5641, 7.0672, 9.2495, 12.446, 17.182, 24.268, 34.952", \
          "3.568, 4.5634, 6.6212, 8.3425, 10.789, 14.283, 19.323, 26.693, 37.622", \
          "4.1914, 5.4436, 7.9477, 9.9922, 12.85, 16.853, 22.49, 30.503, 42.062", \
          "4.429, 5.8644, 8.6842, 10.948, 14.079, 18.423, 24.483, 32.996, 45.102", \
          "4.5315, 6.1907, 9.4127, 11.956, 15.425, 20.183, 26.754, 35.897, 48.736", \
          "4.408, 6.3242, 10.042, 12.943, 16.844, 22.114, 29.306, 39.211, 52.977", \
          "3.9463, 6.137, 10.434, 13.779, 18.231, 24.156, 32.114, 42.94, 57.835", \
          "3.0081, 5.4709, 10.396, 14.266, 19.402, 26.162, 35.096, 47.059, 63.315", \
          "1.4175, 4.1318, 9.6918, 14.138, 20.078, 27.875, 38.058, 51.462, 69.391" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "3.5151, 5.0713, 8.6771, 11.991, 17.037, 24.723, 36.429, 54.257, 81.41", \
          "4.7685, 6.3534, 9.9864, 13.311, 18.366, 26.057, 37.767, 55.598, 82.754", \
          "6.3829, 8.0365, 11.742, 15.097, 20.176, 27.886, 39.61, 57.45, 84.612", \
          "9.338, 11.161, 15.075, 18.527, 23.69, 31.466, 43.24, 61.117, 88.304", \
          "11.622, 13.584, 17.695, 21.249, 26.505, 34.36, 46.195, 64.117, 91.337", \
          "14.708, 16.846, 21.236, 24.952, 30.363, 38.354, 50.299, 68.306, 95.588", \
          "18.907, 21.249, 26.007, 29.957, 35.61, 43.829, 55.969, 74.13, 101.53", \
          "24.672, 27.23, 32.431, 36.698, 42.706, 51.282, 63.748, 82.182, 109.79", \
          "32.657, 35.427, 41.117, 45.776, 52.263, 61.365, 74.348, 93.243, 121.23", \
          "43.797, 46.76, 52.949, 58.052, 65.134, 74.95, 88.699, 108.33, 136.96" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "2.7889, 4.0416, 6.9447, 9.6127, 13.676, 19.864, 29.289, 43.644, 65.507", \
          "4.0119, 5.2868, 8.2096, 10.885, 14.954, 21.146, 30.574, 44.93, 66.795", \
          "5.6107, 6.9435, 9.922, 12.619, 16.706, 22.911, 32.347, 46.71, 68.579", \
          "8.5629, 10.058, 13.213, 15.986, 20.134, 26.386, 35.857, 50.245, 72.131", \
          "10.842, 12.486, 15.824, 18.683, 22.904, 29.214, 38.729, 53.148, 75.056", \
          "13.901, 15.753, 19.375, 22.377, 26.726, 33.141, 42.738, 57.217, 79.167", \
          "18.021, 20.137, 24.167, 27.397, 31.961, 38.563, 48.308, 62.9, 84.932", \
          "23.607, 26.033, 30.608, 34.175, 39.08, 45.996, 56.005, 70.804, 92.99", \
          "31.252, 34.012, 39.253, 43.283, 48.696, 56.112, 66.569, 81.736, 104.21", \
          "41.815, 44.905, 50.894, 55.509, 61.62, 69.784, 80.961, 96.758, 119.74" \
          );
        }
      }
    }
  }

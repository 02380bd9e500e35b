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
      capacitance : 0.52547;
      rise_capacitance : 0.52738;
      fall_capacitance : 0.52356;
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
        cell_rise (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "4.2912, 5.5739, 6.7331, 8.4811, 11.128, 15.156, 21.312, 30.745, 45.228, 67.482", \
          "5.4961, 6.9852, 8.2901, 10.205, 13.026, 17.22, 23.52, 33.069, 47.639, 69.957", \
          "6.9379, 8.711, 10.242, 12.445, 15.61, 20.174, 26.837, 36.71, 51.546, 74.067", \
          "8.9694, 11.127, 12.974, 15.613, 19.35, 24.622, 32.085, 42.777, 58.37, 81.531", \
          "10.283, 12.689, 14.734, 17.643, 21.746, 27.503, 35.572, 46.956, 63.262, 87.084", \
          "11.828, 14.548, 16.833, 20.058, 24.583, 30.905, 39.713, 52.003, 69.323, 94.164", \
          "13.614, 16.734, 19.322, 22.936, 27.96, 34.933, 44.602, 58.005, 76.667, 102.98", \
          "15.64, 19.26, 22.236, 26.345, 31.984, 39.726, 50.388, 65.094, 85.418, 113.7", \
          "17.909, 22.127, 25.585, 30.324, 36.745, 45.438, 57.271, 73.477, 95.76, 126.51", \
          "20.456, 25.337, 29.366, 34.88, 42.296, 52.199, 65.473, 83.444, 107.98, 141.66", \
          "22.108, 27.391, 31.782, 37.811, 45.914, 56.673, 70.965, 90.14, 116.17, 151.76", \
          "23.917, 29.599, 34.363, 40.941, 49.803, 61.537, 77.004, 97.555, 125.23, 162.91", \
          "26.842, 33.067, 38.361, 45.75, 55.789, 69.106, 86.545, 109.42, 139.81, 180.8" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "3.6277, 4.6604, 5.5863, 6.9744, 9.066, 12.237, 17.073, 24.473, 35.825, 53.264", \
          "4.7373, 5.9723, 7.0435, 8.6005, 10.872, 14.217, 19.205, 26.73, 38.178, 55.686", \
          "6.0357, 7.5417, 8.8295, 10.667, 13.277, 16.996, 22.359, 30.223, 41.955, 59.683", \
          "7.805, 9.6862, 11.278, 13.531, 16.69, 21.096, 27.25, 35.944, 48.459, 66.862", \
          "8.8967, 11.031, 12.82, 15.335, 18.844, 23.712, 30.451, 39.825, 53.059, 72.144", \
          "10.115, 12.574, 14.608, 17.44, 21.361, 26.77, 34.214, 44.464, 58.698, 78.815", \
          "11.42, 14.296, 16.645, 19.878, 24.299, 30.344, 38.612, 49.925, 65.459, 87.031", \
          "12.748, 16.14, 18.893, 22.641, 27.697, 34.516, 43.752, 56.31, 73.435, 96.922", \
          "14.022, 18.016, 21.265, 25.668, 31.542, 39.341, 49.753, 63.772, 82.767, 108.62", \
          "15.17, 19.816, 23.638, 28.835, 35.742, 44.805, 56.704, 72.487, 93.67, 122.32", \
          "15.759, 20.792, 24.97, 30.685, 38.296, 48.251, 61.212, 78.228, 100.88, 131.38", \
          "16.277, 21.688, 26.228, 32.485, 40.865, 51.828, 66.017, 84.461, 108.78, 141.3", \
          "16.881, 22.798, 27.842, 34.887, 44.435, 57.012, 73.25, 94.119, 121.22, 157.03" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "5.7831, 8.3545, 10.745, 14.419, 20.064, 28.744, 42.089, 62.612, 94.174, 142.71", \
          "6.9288, 9.5462, 11.96, 15.653, 21.315, 30.007, 43.362, 63.892, 95.457, 144", \
          "8.7264, 11.477, 13.961, 17.719, 23.436, 32.172, 45.559, 66.111, 97.693, 146.25", \
          "11.769, 14.872, 17.564, 21.526, 27.427, 36.315, 49.82, 70.459, 102.1, 150.7", \
          "13.933, 17.346, 20.237, 24.411, 30.514, 39.579, 53.227, 73.974, 105.69, 154.34", \
          "16.66, 20.485, 23.666, 28.164, 34.597, 43.965, 57.869, 78.816, 110.69, 159.44", \
          "20.113, 24.442, 28.008, 32.971, 39.91, 49.774, 64.119, 85.427, 117.57, 166.53", \
          "24.549, 29.443, 33.481, 39.056, 46.716, 57.343, 72.413, 94.348, 126.99, 176.32", \
          "30.367, 35.843, 40.409, 46.723, 55.33, 67.049, 83.243, 106.22, 139.74, 189.75", \
          "38.164, 44.195, 49.304, 56.437, 66.186, 79.345, 97.16, 121.76, 156.74, 207.96", \
          "43.977, 50.305, 55.722, 63.345, 73.823, 87.971, 106.98, 132.87, 169.09, 221.37", \
          "50.986, 57.587, 63.297, 71.401, 82.63, 97.851, 118.24, 145.69, 183.49, 237.2", \
          "63.549, 70.491, 76.578, 85.33, 97.619, 114.45, 137.06, 167.22, 207.94, 264.46" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320, 391.92, 480, 640");
          index_2 ("0.16212, 0.38344, 0.5897, 0.90692, 1.3948, 2.1451, 3.299, 5.0735, 7.8027, 12");
          values ( \
          "4.1541, 6.0161, 7.7474, 10.407, 14.495, 20.78, 30.444, 45.306, 68.162, 103.31", \
          "5.1846, 7.08, 8.8272, 11.501, 15.6, 21.893, 31.564, 46.43, 69.288, 104.44", \
          "6.8404, 8.8353, 10.633, 13.352, 17.489, 23.812, 33.503, 48.384, 71.253, 106.41", \
          "9.7389, 12.011, 13.964, 16.831, 21.097, 27.525, 37.296, 52.234, 75.143, 110.33", \
          "11.862, 14.387, 16.496, 19.522, 23.935, 30.486, 40.355, 55.366, 78.327, 113.55", \
          "14.592, 17.468, 19.811, 23.088, 27.747, 34.516, 44.562, 59.71, 82.769, 118.06", \
          "18.112, 21.434, 24.1, 27.752, 32.799, 39.935, 50.296, 65.692, 88.939, 124.36", \
          "22.697, 26.537, 29.618, 33.783, 39.409, 47.128, 58.02, 73.859, 97.449, 133.13", \
          "28.767, 33.162, 36.726, 41.541, 47.96, 56.548, 68.292, 84.886, 109.09, 145.23", \
          "36.947, 41.889, 45.971, 51.539, 58.959, 68.746, 81.769, 99.583, 124.84, 161.83", \
          "43.06, 48.303, 52.688, 58.721, 66.805, 77.445, 91.447, 110.26, 136.43, 174.17", \
          "50.44, 55.963, 60.641, 67.143, 75.927, 87.52, 102.68, 122.73, 150.09, 188.87", \
          "63.679, 69.557, 74.621, 81.769, 91.574, 104.65, 121.74, 144.02, 173.65, 214.5" \
          );
        }
      }
    }
  }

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
    cell_leakage_power : 23167;
    leakage_power () {
      when : "!A";
      value : 13577;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 32758;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.55779;
      rise_capacitance : 0.56299;
      fall_capacitance : 0.55258;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "4.0316, 5.0888, 7.5173, 9.7673, 13.143, 18.346, 26.267, 38.427, 57.104", \
          "5.0645, 6.2577, 8.8752, 11.225, 14.69, 19.969, 27.95, 40.155, 58.864", \
          "6.2005, 7.6291, 10.617, 13.186, 16.864, 22.336, 30.477, 42.807, 61.608", \
          "7.6795, 9.491, 13.166, 16.199, 20.378, 26.356, 34.957, 47.674, 66.78", \
          "8.5878, 10.639, 14.778, 18.155, 22.74, 29.168, 38.217, 51.341, 70.786", \
          "9.6693, 11.988, 16.652, 20.439, 25.537, 32.575, 42.277, 56.04, 76.053", \
          "11.015, 13.632, 18.874, 23.123, 28.823, 36.627, 47.218, 61.923, 82.836", \
          "12.776, 15.741, 21.624, 26.375, 32.747, 41.454, 53.174, 69.182, 91.451", \
          "15.123, 18.506, 25.106, 30.393, 37.474, 47.163, 60.192, 77.844, 101.99", \
          "18.366, 22.284, 29.739, 35.615, 43.446, 54.167, 68.629, 88.221, 114.78", \
          "20.816, 25.121, 33.166, 39.423, 47.714, 59.048, 74.37, 95.179, 123.37", \
          "23.79, 28.555, 37.281, 43.957, 52.731, 64.686, 80.869, 102.92, 132.85" \
          );
        }
        cell_fall (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "3.4311, 4.2867, 6.2382, 8.0386, 10.734, 14.882, 21.193, 30.877, 45.748", \
          "4.3315, 5.3382, 7.5029, 9.4172, 12.216, 16.453, 22.834, 32.571, 47.479", \
          "5.1629, 6.4275, 9.0068, 11.17, 14.215, 18.678, 25.249, 35.135, 50.154", \
          "5.9134, 7.588, 10.919, 13.602, 17.217, 22.267, 29.379, 39.726, 55.112", \
          "6.1745, 8.1004, 11.928, 14.989, 19.059, 24.622, 32.254, 43.083, 58.877", \
          "6.3197, 8.5206, 12.902, 16.406, 21.04, 27.29, 35.673, 47.25, 63.72", \
          "6.3246, 8.8273, 13.807, 17.8, 23.087, 30.186, 39.576, 52.243, 69.773", \
          "6.1596, 9.0075, 14.638, 19.155, 25.157, 33.239, 43.888, 58.041, 77.149", \
          "5.7894, 9.0462, 15.392, 20.456, 27.2, 36.332, 48.415, 64.412, 85.667", \
          "5.1527, 8.9274, 16.112, 21.768, 29.28, 39.497, 53.123, 71.259, 95.244", \
          "4.6271, 8.7749, 16.534, 22.566, 30.543, 41.394, 55.933, 75.393, 101.19", \
          "3.9627, 8.5524, 16.97, 23.414, 31.873, 43.361, 58.804, 79.605, 107.32" \
          );
        }
        rise_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "5.0367, 7.2928, 12.574, 17.523, 24.99, 36.537, 54.156, 81.231, 122.84", \
          "6.2555, 8.5428, 13.854, 18.815, 26.29, 37.845, 55.468, 82.546, 124.15", \
          "8.0865, 10.454, 15.85, 20.847, 28.351, 39.927, 57.566, 84.655, 126.27", \
          "11.443, 14.002, 19.637, 24.749, 32.349, 44.003, 61.7, 88.83, 130.48", \
          "14.05, 16.763, 22.621, 27.851, 35.559, 47.303, 65.071, 92.254, 133.94", \
          "17.575, 20.476, 26.646, 32.06, 39.943, 51.844, 69.739, 97.02, 138.77", \
          "22.377, 25.492, 32.061, 37.739, 45.895, 58.055, 76.171, 103.63, 145.51", \
          "29.04, 32.379, 39.426, 45.457, 54.008, 66.575, 85.062, 112.83, 154.96", \
          "38.23, 41.784, 49.345, 55.804, 64.879, 78.033, 97.102, 125.39, 167.95", \
          "51.17, 54.919, 62.999, 69.939, 79.659, 93.609, 113.54, 142.66, 185.95", \
          "61.025, 64.874, 73.242, 80.471, 90.607, 105.11, 125.68, 155.48, 199.4", \
          "73.034, 76.972, 85.611, 93.124, 103.69, 118.8, 140.12, 170.75, 215.47" \
          );
        }
        fall_transition (delay_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "3.722, 5.3757, 9.2476, 12.876, 18.352, 26.819, 39.739, 59.592, 90.102", \
          "4.8994, 6.5746, 10.466, 14.101, 19.582, 28.053, 40.976, 60.831, 91.342", \
          "6.7013, 8.4377, 12.387, 16.046, 21.544, 30.029, 42.96, 62.822, 93.337", \
          "10.048, 11.957, 16.092, 19.831, 25.393, 33.926, 46.893, 66.78, 97.312", \
          "12.649, 14.718, 19.049, 22.879, 28.517, 37.11, 50.121, 70.04, 100.59", \
          "16.143, 18.434, 23.068, 27.051, 32.821, 41.524, 54.619, 74.598, 105.2", \
          "20.85, 23.427, 28.499, 32.725, 38.72, 47.616, 60.863, 80.957, 111.64", \
          "27.295, 30.212, 35.875, 40.469, 46.825, 56.052, 69.574, 89.88, 120.72", \
          "36.074, 39.354, 45.743, 50.841, 57.736, 67.493, 81.48, 102.17, 133.29", \
          "48.306, 51.95, 59.167, 64.913, 72.563, 83.126, 97.874, 119.22, 150.87", \
          "57.565, 61.41, 69.13, 75.307, 83.497, 94.681, 110.05, 131.96, 164.08", \
          "68.808, 72.842, 81.061, 87.696, 96.492, 108.41, 124.56, 147.21, 179.98" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.19868, 0.19839, 0.1984, 0.19867, 0.19921, 0.20017, 0.20171, 0.20414, 0.20791", \
          "0.20059, 0.19862, 0.1967, 0.1961, 0.19595, 0.19635, 0.19749, 0.19963, 0.20321", \
          "0.21641, 0.21165, 0.20575, 0.20305, 0.20101, 0.19983, 0.19973, 0.20096, 0.20389", \
          "0.26269, 0.25395, 0.24076, 0.23332, 0.22644, 0.22068, 0.21669, 0.21482, 0.21542", \
          "0.306, 0.29515, 0.27728, 0.26625, 0.25525, 0.24513, 0.23709, 0.23175, 0.22961", \
          "0.36976, 0.35693, 0.33412, 0.31885, 0.3025, 0.28622, 0.27194, 0.26088, 0.25395", \
          "0.46194, 0.44737, 0.41975, 0.39987, 0.37717, 0.35284, 0.3296, 0.30963, 0.29473", \
          "0.59509, 0.57905, 0.54701, 0.52249, 0.4928, 0.45873, 0.42353, 0.39049, 0.36289", \
          "0.7835, 0.7663, 0.73049, 0.70168, 0.66502, 0.62028, 0.57063, 0.52011, 0.47387", \
          "1.053, 1.0348, 0.99592, 0.96334, 0.92014, 0.86452, 0.79863, 0.72636, 0.65444", \
          "1.2597, 1.2412, 1.2008, 1.1663, 1.1196, 1.0579, 0.98227, 0.89586, 0.80582", \
          "1.5127, 1.4938, 1.452, 1.4159, 1.3661, 1.2987, 1.2134, 1.1123, 1.0022" \
          );
        }
        fall_power (power_template_12x9) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "-0.044803, -0.044758, -0.044313, -0.043733, -0.042751, -0.041135, -0.038588, -0.03461, -0.028452", \
          "-0.037316, -0.038422, -0.039488, -0.039666, -0.039345, -0.038276, -0.036147, -0.032478, -0.026537", \
          "-0.019336, -0.022716, -0.027218, -0.029335, -0.030836, -0.031375, -0.030542, -0.027861, -0.022639", \
          "0.02662, 0.0193, 0.0077343, 0.00096243, -0.0054067, -0.010682, -0.013993, -0.014688, -0.012043", \
          "0.069222, 0.059492, 0.04296, 0.032459, 0.021788, 0.011921, 0.0042488, -0.00024351, -0.0006514", \
          "0.13228, 0.12009, 0.097995, 0.082895, 0.06649, 0.049993, 0.035537, 0.024741, 0.018994", \
          "0.22406, 0.20955, 0.18171, 0.16141, 0.13799, 0.11265, 0.088342, 0.067662, 0.052981", \
          "0.35736, 0.34076, 0.30739, 0.28165, 0.25028, 0.21401, 0.17636, 0.14106, 0.11209", \
          "0.54668, 0.52836, 0.49007, 0.45913, 0.41961, 0.37115, 0.31714, 0.26212, 0.21206", \
          "0.81808, 0.79836, 0.75588, 0.72024, 0.67288, 0.61173, 0.5391, 0.45929, 0.38002", \
          "1.0266, 1.0062, 0.96164, 0.92359, 0.87202, 0.80367, 0.71973, 0.6237, 0.5237", \
          "1.2818, 1.2608, 1.2145, 1.1743, 1.1188, 1.0437, 0.94851, 0.83547, 0.71243" \
          );
        }
      }
    }
  }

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
      capacitance : 0.60138;
      rise_capacitance : 0.60904;
      fall_capacitance : 0.59372;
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
          "2.4308, 3.1808, 4.8677, 6.3921, 8.6954, 12.186, 17.488, 25.551, 37.823", \
          "3.5271, 4.4328, 6.3712, 8.0484, 10.508, 14.144, 19.571, 27.735, 40.083", \
          "4.5918, 5.6497, 7.8652, 9.7413, 12.436, 16.33, 22.013, 30.409, 42.951", \
          "6.2116, 7.5084, 10.136, 12.311, 15.384, 19.741, 25.952, 34.899, 47.967", \
          "7.2974, 8.7689, 11.688, 14.064, 17.389, 22.06, 28.658, 38.052, 51.591", \
          "8.6093, 10.302, 13.6, 16.232, 19.867, 24.918, 31.988, 41.955, 56.145", \
          "10.196, 12.155, 15.936, 18.901, 22.931, 28.45, 36.09, 46.758, 61.791", \
          "12.139, 14.396, 18.766, 22.16, 26.703, 32.819, 41.158, 52.674, 68.743", \
          "14.576, 17.14, 22.183, 26.105, 31.307, 38.2, 47.428, 59.98, 77.302", \
          "17.72, 20.582, 26.336, 30.868, 36.881, 44.771, 55.154, 69.018, 87.867" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "2.1453, 2.8031, 4.2715, 5.5923, 7.5834, 10.596, 15.168, 22.118, 32.693", \
          "2.9503, 3.7785, 5.5235, 7.0136, 9.1787, 12.356, 17.07, 24.134, 34.796", \
          "3.5528, 4.5507, 6.602, 8.3111, 10.736, 14.198, 19.198, 26.524, 37.407", \
          "4.1786, 5.4419, 7.9556, 9.9982, 12.843, 16.816, 22.4, 30.34, 41.812", \
          "4.4146, 5.8652, 8.7039, 10.974, 14.101, 18.424, 24.435, 32.869, 44.865", \
          "4.5143, 6.1921, 9.4418, 11.999, 15.476, 20.226, 26.763, 35.83, 48.546", \
          "4.3879, 6.3251, 10.078, 13, 16.921, 22.201, 29.377, 39.225, 52.872", \
          "3.9245, 6.1375, 10.475, 13.848, 18.33, 24.282, 32.25, 43.048, 57.848", \
          "2.9881, 5.4732, 10.442, 14.344, 19.521, 26.324, 35.294, 47.265, 63.469", \
          "1.4043, 4.1403, 9.745, 14.226, 20.213, 28.067, 38.309, 51.762, 69.693" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "3.4749, 5.0254, 8.6161, 11.915, 16.939, 24.59, 36.241, 53.988, 81.017", \
          "4.7594, 6.3501, 9.9794, 13.294, 18.329, 25.988, 37.646, 55.395, 82.425", \
          "6.3795, 8.0577, 11.784, 15.14, 20.21, 27.895, 39.571, 57.333, 84.369", \
          "9.3059, 11.176, 15.157, 18.64, 23.822, 31.598, 43.343, 61.153, 88.221", \
          "11.562, 13.574, 17.777, 21.386, 26.686, 34.566, 46.393, 64.264, 91.374", \
          "14.621, 16.798, 21.296, 25.088, 30.577, 38.63, 50.604, 68.588, 95.779", \
          "18.807, 21.161, 26.016, 30.059, 35.826, 44.155, 56.376, 74.562, 101.91", \
          "24.589, 27.118, 32.371, 36.729, 42.875, 51.613, 64.23, 82.762, 110.38", \
          "32.642, 35.33, 40.992, 45.71, 52.33, 61.631, 74.842, 93.934, 122.03", \
          "43.922, 46.748, 52.798, 57.893, 65.059, 75.069, 89.103, 109.04, 137.91" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.17863, 0.41437, 0.96126, 1.4641, 2.2299, 3.3963, 5.1729, 7.8788, 12");
          values ( \
          "2.7865, 4.034, 6.9238, 9.5792, 13.623, 19.781, 29.161, 43.446, 65.203", \
          "4.0323, 5.3093, 8.2257, 10.891, 14.943, 21.106, 30.489, 44.777, 66.535", \
          "5.636, 6.985, 9.9739, 12.669, 16.743, 22.924, 32.319, 46.615, 68.378", \
          "8.561, 10.093, 13.297, 16.088, 20.243, 26.487, 35.928, 50.256, 72.04", \
          "10.81, 12.497, 15.909, 18.804, 23.052, 29.371, 38.869, 53.238, 75.05", \
          "13.834, 15.722, 19.436, 22.498, 26.901, 33.353, 42.958, 57.405, 79.272", \
          "17.928, 20.052, 24.175, 27.486, 32.138, 38.817, 48.61, 63.203, 85.176", \
          "23.522, 25.903, 30.531, 34.188, 39.214, 46.257, 56.371, 71.226, 93.397", \
          "31.239, 33.877, 39.079, 43.175, 48.722, 56.315, 66.952, 82.257, 104.79", \
          "41.975, 44.851, 50.651, 55.262, 61.474, 69.837, 81.27, 97.313, 120.46" \
          );
        }
      }
    }
  }

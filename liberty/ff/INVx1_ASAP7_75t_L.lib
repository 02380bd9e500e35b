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
    cell_leakage_power : 175.39;
    leakage_power () {
      when : "!A";
      value : 186.01;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 164.77;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.62513;
      rise_capacitance : 0.62997;
      fall_capacitance : 0.62030;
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
        cell_rise (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "2.5066, 3.1135, 4.4755, 5.6934, 7.5502, 10.322, 14.528, 20.875, 30.494", \
          "3.6983, 4.4887, 6.1211, 7.489, 9.4917, 12.392, 16.704, 23.132, 32.812", \
          "4.6277, 5.6364, 7.6434, 9.2519, 11.516, 14.671, 19.215, 25.837, 35.669", \
          "5.8655, 7.1796, 9.7611, 11.786, 14.556, 18.269, 23.384, 30.539, 40.831", \
          "6.6874, 8.1851, 11.115, 13.406, 16.525, 20.658, 26.253, 33.902, 44.658", \
          "7.7346, 9.4421, 12.758, 15.342, 18.855, 23.493, 29.704, 38.043, 49.502", \
          "9.1185, 11.076, 14.823, 17.724, 21.664, 26.867, 33.815, 43.046, 55.496", \
          "11.014, 13.287, 17.542, 20.792, 25.188, 30.997, 38.77, 49.077, 62.83", \
          "13.619, 16.3, 21.175, 24.818, 29.699, 36.132, 44.765, 56.258, 71.568", \
          "17.284, 20.52, 26.199, 30.317, 35.742, 42.829, 52.34, 65.073, 82.127" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "2.3215, 2.871, 4.103, 5.2035, 6.8801, 9.3818, 13.176, 18.9, 27.574", \
          "3.241, 3.9729, 5.4762, 6.7283, 8.5534, 11.186, 15.089, 20.897, 29.634", \
          "3.7753, 4.7301, 6.6171, 8.1162, 10.21, 13.105, 17.246, 23.254, 32.147", \
          "4.1602, 5.4318, 7.9175, 9.8503, 12.471, 15.944, 20.678, 27.237, 36.605", \
          "4.2476, 5.7097, 8.562, 10.775, 13.762, 17.677, 22.911, 29.983, 39.833", \
          "4.2429, 5.9216, 9.179, 11.703, 15.108, 19.556, 25.438, 33.231, 43.812", \
          "4.1287, 6.063, 9.7733, 12.635, 16.495, 21.543, 28.203, 36.934, 48.551", \
          "3.8783, 6.1318, 10.372, 13.604, 17.952, 23.648, 31.187, 41.056, 54.043", \
          "3.4586, 6.1232, 11.005, 14.655, 19.522, 25.888, 34.349, 45.479, 60.112", \
          "2.8089, 6.029, 11.74, 15.89, 21.34, 28.41, 37.815, 50.274, 66.761" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "2.8804, 4.1587, 7.091, 9.7489, 13.829, 19.948, 29.257, 43.324, 64.66", \
          "4.0898, 5.4229, 8.4082, 11.087, 15.184, 21.315, 30.633, 44.707, 66.047", \
          "5.4524, 6.9033, 10.019, 12.754, 16.897, 23.065, 32.409, 46.502, 67.855", \
          "7.7471, 9.4593, 12.919, 15.824, 20.12, 26.411, 35.852, 50.015, 71.42", \
          "9.4175, 11.326, 15.088, 18.162, 22.621, 29.053, 38.608, 52.858, 74.326", \
          "11.586, 13.724, 17.888, 21.211, 25.927, 32.595, 42.351, 56.761, 78.349", \
          "14.446, 16.832, 21.488, 25.151, 30.246, 37.287, 47.382, 62.073, 83.88", \
          "18.322, 20.957, 26.169, 30.262, 35.882, 43.482, 54.123, 69.295, 91.496", \
          "23.586, 26.449, 32.232, 36.818, 43.092, 51.458, 62.911, 78.854, 101.72", \
          "30.926, 33.988, 40.323, 45.434, 52.468, 61.81, 74.4, 91.517, 115.48" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "2.3884, 3.465, 5.9349, 8.1738, 11.611, 16.766, 24.608, 36.459, 54.433", \
          "3.5361, 4.6564, 7.1668, 9.4214, 12.871, 18.034, 25.883, 37.738, 55.716", \
          "4.8607, 6.0812, 8.6957, 10.993, 14.478, 19.668, 27.536, 39.405, 57.392", \
          "7.1298, 8.5919, 11.501, 13.936, 17.539, 22.823, 30.762, 42.683, 60.706", \
          "8.7903, 10.447, 13.632, 16.21, 19.945, 25.339, 33.365, 45.351, 63.42", \
          "10.941, 12.839, 16.409, 19.209, 23.161, 28.745, 36.928, 49.033, 67.192", \
          "13.762, 15.934, 20.003, 23.121, 27.409, 33.306, 41.76, 54.083, 72.406", \
          "17.558, 20.017, 24.684, 28.229, 33.006, 39.395, 48.304, 61.01, 79.636", \
          "22.677, 25.413, 30.727, 34.791, 40.217, 47.316, 56.934, 70.277, 89.432", \
          "29.777, 32.766, 38.735, 43.384, 49.609, 57.669, 68.333, 82.694, 102.75" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.33034, 0.33071, 0.33174, 0.33275, 0.33436, 0.33682, 0.3406, 0.34634, 0.35507", \
          "0.32435, 0.32307, 0.32204, 0.32207, 0.3228, 0.32456, 0.3278, 0.33314, 0.34158", \
          "0.34205, 0.33788, 0.33265, 0.33039, 0.32894, 0.32882, 0.33053, 0.33471, 0.34231", \
          "0.39959, 0.39031, 0.37626, 0.36844, 0.36109, 0.3554, 0.3522, 0.35241, 0.35695", \
          "0.45534, 0.4429, 0.42255, 0.4102, 0.39757, 0.38643, 0.37805, 0.37377, 0.37469", \
          "0.53882, 0.52313, 0.49564, 0.47765, 0.45792, 0.43884, 0.42236, 0.4106, 0.40518", \
          "0.66102, 0.64223, 0.60729, 0.58285, 0.55433, 0.52459, 0.49626, 0.47276, 0.45673", \
          "0.83899, 0.8174, 0.77522, 0.74396, 0.70539, 0.66235, 0.61788, 0.57693, 0.5439", \
          "1.0921, 1.0682, 1.0195, 0.98169, 0.93272, 0.8747, 0.8103, 0.74572, 0.68758", \
          "1.4553, 1.4294, 1.3752, 1.3313, 1.2723, 1.1986, 1.1113, 1.0169, 0.92392" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "-0.080957, -0.080522, -0.079064, -0.077589, -0.075244, -0.071662, -0.066166, -0.057826, -0.045153", \
          "-0.076883, -0.079354, -0.081036, -0.080903, -0.079669, -0.076935, -0.072066, -0.064171, -0.051807", \
          "-0.058969, -0.065681, -0.073188, -0.076016, -0.077481, -0.076968, -0.07384, -0.067236, -0.055798", \
          "-0.0060469, -0.018987, -0.037448, -0.047077, -0.055581, -0.061535, -0.063948, -0.061738, -0.053613", \
          "0.045275, 0.02896, 0.0033248, -0.01155, -0.02614, -0.038293, -0.046504, -0.049222, -0.045013", \
          "0.12261, 0.1031, 0.069797, 0.048639, 0.026079, 0.0050606, -0.012121, -0.022995, -0.025622", \
          "0.23649, 0.21414, 0.17325, 0.14519, 0.11305, 0.080335, 0.050209, 0.026594, 0.012562", \
          "0.4031, 0.37834, 0.33041, 0.29531, 0.25252, 0.20551, 0.15796, 0.11558, 0.083367", \
          "0.64084, 0.61415, 0.56016, 0.51849, 0.46495, 0.40216, 0.33341, 0.26583, 0.20689", \
          "0.98256, 0.95437, 0.89535, 0.84784, 0.78412, 0.70507, 0.61234, 0.51326, 0.41746" \
          );
        }
      }
    }
  }

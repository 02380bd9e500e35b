  cell (INVxp33_ASAP7_75t_L) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 58.463;
    leakage_power () {
      when : "!A";
      value : 62.003;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 54.923;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.26640;
      rise_capacitance : 0.26832;
      fall_capacitance : 0.26447;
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
        cell_rise (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "3.8786, 5.6191, 7.1963, 9.5685, 13.134, 18.598, 26.788, 39.241, 58.057, 86.593", \
          "5.4554, 7.4531, 9.1684, 11.67, 15.346, 20.902, 29.16, 41.664, 60.516, 89.077", \
          "6.8336, 9.2235, 11.182, 13.935, 17.85, 23.618, 32.048, 44.685, 63.634, 92.264", \
          "8.6926, 11.728, 14.142, 17.425, 21.908, 28.24, 37.172, 50.23, 69.508, 98.382", \
          "9.8763, 13.312, 16.034, 19.704, 24.643, 31.479, 40.904, 54.408, 74.056, 103.22", \
          "11.322, 15.195, 18.259, 22.382, 27.893, 35.409, 45.555, 59.762, 80.032, 109.71", \
          "13.16, 17.506, 20.935, 25.555, 31.728, 40.094, 51.22, 66.467, 87.724, 118.26", \
          "15.605, 20.477, 24.293, 29.436, 36.331, 45.687, 58.055, 74.74, 97.487, 129.42", \
          "18.898, 24.374, 28.599, 34.276, 41.907, 52.319, 66.116, 84.611, 109.41, 143.45", \
          "23.478, 29.697, 34.379, 40.613, 48.986, 60.475, 75.814, 96.433, 123.89, 160.9" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "3.633, 5.2062, 6.63, 8.7694, 11.983, 16.905, 24.281, 35.496, 52.439, 78.133", \
          "4.9246, 6.7625, 8.3314, 10.608, 13.942, 18.964, 26.415, 37.686, 54.668, 80.391", \
          "5.8982, 8.1391, 9.9606, 12.502, 16.088, 21.337, 28.973, 40.388, 57.476, 83.274", \
          "6.9013, 9.8106, 12.106, 15.2, 19.381, 25.226, 33.396, 45.261, 62.703, 88.765", \
          "7.3536, 10.683, 13.299, 16.797, 21.454, 27.826, 36.515, 48.853, 66.691, 93.065", \
          "7.7542, 11.548, 14.524, 18.495, 23.747, 30.827, 40.272, 53.352, 71.85, 98.768", \
          "8.1049, 12.409, 15.774, 20.267, 26.208, 34.172, 44.638, 58.806, 78.346, 106.18", \
          "8.4193, 13.301, 17.086, 22.137, 28.833, 37.823, 49.576, 65.241, 86.342, 115.65", \
          "8.7107, 14.268, 18.508, 24.138, 31.614, 41.702, 54.928, 72.465, 95.705, 127.22", \
          "9.0071, 15.409, 20.171, 26.423, 34.7, 45.917, 60.733, 80.453, 106.43, 141.04" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.433, 9.2373, 12.719, 17.979, 25.908, 38.083, 56.344, 84.126, 126.11, 189.79", \
          "6.7097, 10.547, 14.042, 19.312, 27.249, 39.429, 57.694, 85.478, 127.46, 191.15", \
          "8.2631, 12.19, 15.722, 21.023, 28.982, 41.179, 59.456, 87.248, 129.24, 192.92", \
          "11.043, 15.246, 18.903, 24.308, 32.35, 44.61, 62.931, 90.755, 132.77, 196.47", \
          "13.111, 17.59, 21.384, 26.912, 35.054, 47.391, 65.769, 93.634, 135.68, 199.39", \
          "15.77, 20.662, 24.68, 30.415, 38.735, 51.216, 69.701, 97.644, 139.74, 203.5", \
          "19.174, 24.639, 28.999, 35.072, 43.696, 56.433, 75.117, 103.21, 145.41, 209.24", \
          "23.589, 29.793, 34.644, 41.238, 50.361, 63.545, 82.587, 110.95, 153.36, 217.33", \
          "29.296, 36.364, 41.854, 49.185, 59.072, 72.982, 92.643, 121.51, 164.29, 228.53", \
          "36.906, 44.913, 51.178, 59.481, 70.467, 85.51, 106.2, 135.94, 179.4, 244.16" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.6091, 7.8152, 10.749, 15.183, 21.866, 32.127, 47.518, 70.934, 106.32, 159.99", \
          "5.8023, 9.0327, 11.976, 16.417, 23.106, 33.37, 48.764, 72.182, 107.57, 161.24", \
          "7.2775, 10.576, 13.547, 18.01, 24.714, 34.991, 50.394, 73.817, 109.21, 162.88", \
          "9.9702, 13.487, 16.553, 21.095, 27.861, 38.183, 53.618, 77.064, 112.47, 166.16", \
          "12.004, 15.752, 18.928, 23.563, 30.404, 40.784, 56.261, 79.736, 115.16, 168.86", \
          "14.644, 18.754, 22.114, 26.915, 33.892, 44.38, 59.936, 83.468, 118.93, 172.66", \
          "18.042, 22.682, 26.337, 31.415, 38.634, 49.319, 65.023, 88.664, 124.21, 177.99", \
          "22.448, 27.813, 31.913, 37.441, 45.071, 56.108, 72.086, 95.934, 131.63, 185.51", \
          "28.111, 34.376, 39.093, 45.29, 53.576, 65.209, 81.674, 105.9, 141.87, 195.95", \
          "35.589, 42.895, 48.407, 55.542, 64.824, 77.426, 94.73, 119.64, 156.13, 210.6" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.14618, 0.14637, 0.14657, 0.14689, 0.14739, 0.14818, 0.14937, 0.1512, 0.15396, 0.15815", \
          "0.14333, 0.1428, 0.14263, 0.14263, 0.14286, 0.14344, 0.14447, 0.14618, 0.14886, 0.15299", \
          "0.1468, 0.14483, 0.14384, 0.14305, 0.14257, 0.14256, 0.14314, 0.1445, 0.14694, 0.15091", \
          "0.16216, 0.15727, 0.15436, 0.15149, 0.14898, 0.1471, 0.14616, 0.14633, 0.14788, 0.15121", \
          "0.17837, 0.17145, 0.16702, 0.16235, 0.15791, 0.15412, 0.15148, 0.15026, 0.15073, 0.15326", \
          "0.20351, 0.19434, 0.18806, 0.18103, 0.17384, 0.16713, 0.16174, 0.1581, 0.15663, 0.15768", \
          "0.24116, 0.22968, 0.22134, 0.21146, 0.20069, 0.18982, 0.18019, 0.17259, 0.16776, 0.16613", \
          "0.29679, 0.28311, 0.27263, 0.25959, 0.24447, 0.2281, 0.21235, 0.19856, 0.18809, 0.18175", \
          "0.37662, 0.36098, 0.34849, 0.33225, 0.31239, 0.28943, 0.26564, 0.24295, 0.22372, 0.20954", \
          "0.49173, 0.47444, 0.46013, 0.44087, 0.41617, 0.38588, 0.35226, 0.31759, 0.28546, 0.25878" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.655, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "-0.02776, -0.027518, -0.027285, -0.026923, -0.026367, -0.025501, -0.024194, -0.022199, -0.019177, -0.01459", \
          "-0.026529, -0.026703, -0.026712, -0.026591, -0.026253, -0.025575, -0.024415, -0.02253, -0.019588, -0.015057", \
          "-0.022502, -0.023617, -0.024216, -0.024708, -0.024956, -0.024802, -0.024067, -0.022513, -0.019814, -0.015457", \
          "-0.0094926, -0.01284, -0.01497, -0.017178, -0.019187, -0.020716, -0.021428, -0.02105, -0.019248, -0.015547", \
          "0.0042303, -0.00088815, -0.004337, -0.0081255, -0.011876, -0.015183, -0.017516, -0.01852, -0.017813, -0.014937", \
          "0.026079, 0.018795, 0.013625, 0.0076528, 0.001347, -0.0047369, -0.0097492, -0.013154, -0.014422, -0.013078", \
          "0.059708, 0.049996, 0.042766, 0.03402, 0.024242, 0.01411, 0.004918, -0.0024636, -0.0071715, -0.0086035", \
          "0.11056, 0.098322, 0.088814, 0.076809, 0.062657, 0.04702, 0.031682, 0.018017, 0.0075229, 0.0011814", \
          "0.18478, 0.17015, 0.15836, 0.14289, 0.12377, 0.10135, 0.077777, 0.054974, 0.035415, 0.020883", \
          "0.29304, 0.27626, 0.26231, 0.24341, 0.21902, 0.18884, 0.15501, 0.11975, 0.086728, 0.059078" \
          );
        }
      }
    }
  }

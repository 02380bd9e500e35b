  cell (INVxp33_ASAP7_75t_SL) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 696.61;
    leakage_power () {
      when : "!A";
      value : 685.62;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 707.61;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.27967;
      rise_capacitance : 0.28270;
      fall_capacitance : 0.27664;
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
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "3.4436, 4.0865, 5.0571, 8.7136, 12.02, 16.972, 24.46, 35.688, 52.685, 78.369", \
          "4.7361, 5.4697, 6.5396, 10.387, 13.771, 18.786, 26.321, 37.584, 54.605, 80.307", \
          "5.9052, 6.7754, 8.0082, 12.217, 15.77, 20.93, 28.582, 39.934, 57.021, 82.769", \
          "7.5501, 8.6465, 10.171, 15.133, 19.103, 24.659, 32.662, 44.3, 61.61, 87.522", \
          "8.6242, 9.8631, 11.579, 17.092, 21.41, 27.331, 35.686, 47.632, 65.196, 91.306", \
          "9.9511, 11.348, 13.277, 19.44, 24.206, 30.633, 39.515, 51.957, 69.953, 96.411", \
          "11.65, 13.221, 15.382, 22.267, 27.568, 34.647, 44.264, 57.454, 76.149, 103.2", \
          "13.918, 15.689, 18.105, 25.766, 31.667, 39.527, 50.103, 64.357, 84.128, 112.17", \
          "16.979, 18.985, 21.688, 30.162, 36.689, 45.407, 57.118, 72.748, 94.039, 123.59", \
          "21.239, 23.542, 26.588, 35.941, 43.11, 52.724, 65.695, 82.984, 106.29, 138.03" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "3.2797, 3.8666, 4.7519, 8.0801, 11.085, 15.583, 22.38, 32.569, 47.993, 71.299", \
          "4.2272, 4.9179, 5.9214, 9.4913, 12.601, 17.184, 24.048, 34.287, 49.747, 73.077", \
          "4.8691, 5.7067, 6.8923, 10.891, 14.213, 18.985, 26.006, 36.366, 51.917, 75.313", \
          "5.4103, 6.4803, 7.9745, 12.814, 16.626, 21.883, 29.348, 40.083, 55.931, 79.551", \
          "5.565, 6.7786, 8.4698, 13.898, 18.1, 23.781, 31.671, 42.793, 58.971, 82.851", \
          "5.6013, 6.9749, 8.8852, 14.994, 19.68, 25.926, 34.429, 46.151, 62.872, 87.205", \
          "5.4896, 7.0433, 9.1955, 16.055, 21.302, 28.249, 37.572, 50.165, 67.734, 92.819", \
          "5.1904, 6.9561, 9.3834, 17.063, 22.929, 30.688, 41.037, 54.815, 73.638, 99.924", \
          "4.6571, 6.6814, 9.4305, 18.001, 24.517, 33.149, 44.667, 59.912, 80.432, 108.49", \
          "3.8084, 6.1679, 9.319, 18.908, 26.11, 35.653, 48.434, 65.377, 88.044, 118.55" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.1051, 6.5287, 8.692, 16.901, 24.35, 35.524, 52.428, 77.785, 116.18, 174.2", \
          "6.4457, 7.8723, 10.038, 18.251, 25.701, 36.876, 53.781, 79.138, 117.53, 175.55", \
          "8.1625, 9.5985, 11.773, 19.997, 27.451, 38.629, 55.536, 80.894, 119.29, 177.31", \
          "11.52, 12.99, 15.196, 23.466, 30.935, 42.123, 59.037, 84.4, 122.8, 180.82", \
          "14.235, 15.748, 17.992, 26.321, 33.809, 45.011, 61.935, 87.305, 125.71, 183.73", \
          "17.964, 19.555, 21.871, 30.311, 37.836, 49.066, 66.009, 91.392, 129.8, 187.83", \
          "23.051, 24.777, 27.223, 35.87, 43.467, 54.749, 71.73, 97.14, 135.57, 193.61", \
          "29.998, 31.955, 34.63, 43.658, 51.393, 62.777, 79.833, 105.29, 143.76, 201.83", \
          "39.283, 41.604, 44.658, 54.358, 62.346, 73.923, 91.12, 116.68, 155.22, 213.33", \
          "51.79, 54.66, 58.317, 69.165, 77.614, 89.552, 107.02, 132.78, 171.45, 229.67" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.3666, 5.5845, 7.4351, 14.457, 20.83, 30.389, 44.85, 66.541, 99.384, 149.02", \
          "5.6734, 6.8947, 8.7483, 15.775, 22.149, 31.708, 46.17, 67.861, 100.7, 150.34", \
          "7.3436, 8.5754, 10.438, 17.478, 23.856, 33.419, 47.882, 69.575, 102.42, 152.05", \
          "10.599, 11.87, 13.767, 20.858, 27.252, 36.826, 51.298, 72.996, 105.84, 155.48", \
          "13.221, 14.54, 16.482, 23.637, 30.052, 39.642, 54.124, 75.83, 108.68, 158.32", \
          "16.806, 18.214, 20.236, 27.516, 33.973, 43.592, 58.096, 79.816, 112.68, 162.33", \
          "21.664, 23.228, 25.399, 32.911, 39.448, 49.126, 63.671, 85.42, 118.3, 167.96", \
          "28.242, 30.074, 32.509, 40.453, 47.142, 56.933, 71.56, 93.367, 126.29, 175.98", \
          "36.926, 39.191, 42.067, 50.777, 57.75, 67.756, 82.54, 104.46, 137.46, 187.2", \
          "48.444, 51.369, 54.958, 64.994, 72.488, 82.898, 97.985, 120.12, 153.27, 203.11" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "0.14254, 0.14254, 0.1426, 0.14311, 0.14368, 0.14461, 0.14605, 0.14825, 0.15161, 0.15671", \
          "0.15307, 0.1519, 0.15064, 0.14849, 0.14793, 0.14794, 0.14867, 0.15035, 0.15333, 0.15817", \
          "0.17441, 0.17164, 0.16834, 0.16125, 0.1582, 0.15597, 0.15485, 0.15508, 0.15699, 0.16104", \
          "0.22617, 0.22116, 0.2147, 0.19822, 0.18939, 0.18132, 0.17476, 0.17039, 0.16861, 0.16988", \
          "0.27257, 0.26639, 0.25814, 0.23547, 0.22214, 0.20899, 0.19721, 0.188, 0.18208, 0.18006", \
          "0.34001, 0.33276, 0.32278, 0.29346, 0.27471, 0.25487, 0.23559, 0.2189, 0.20612, 0.19835", \
          "0.43693, 0.42874, 0.4172, 0.38127, 0.35654, 0.32862, 0.29941, 0.27188, 0.24839, 0.23102", \
          "0.57649, 0.56752, 0.55463, 0.51254, 0.48167, 0.44472, 0.40334, 0.3612, 0.3219, 0.28922", \
          "0.77368, 0.76409, 0.75011, 0.70269, 0.66607, 0.61998, 0.56511, 0.50513, 0.44458, 0.3894", \
          "1.0555, 1.0454, 1.0306, 0.9787, 0.93696, 0.88217, 0.81336, 0.73316, 0.646, 0.55977" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "-0.022992, -0.023038, -0.023074, -0.02308, -0.023029, -0.022924, -0.022742, -0.022454, -0.022005, -0.021319", \
          "-0.018773, -0.019596, -0.020458, -0.02198, -0.022522, -0.022878, -0.023043, -0.023002, -0.022728, -0.022163", \
          "-0.0046775, -0.0069842, -0.009556, -0.01462, -0.016706, -0.018331, -0.019485, -0.020177, -0.020431, -0.020235", \
          "0.037045, 0.031857, 0.025627, 0.011696, 0.0051301, -0.00049158, -0.0049809, -0.0082666, -0.010462, -0.011663", \
          "0.078121, 0.071005, 0.062123, 0.040794, 0.029947, 0.020184, 0.011997, 0.0056775, 0.0011184, -0.0018329", \
          "0.14064, 0.13144, 0.11953, 0.088762, 0.071815, 0.0557, 0.041463, 0.029908, 0.021096, 0.014896", \
          "0.23341, 0.22213, 0.20702, 0.1652, 0.14023, 0.11505, 0.091491, 0.07132, 0.05513, 0.043057", \
          "0.36983, 0.35661, 0.33838, 0.28456, 0.24982, 0.21258, 0.17551, 0.14184, 0.1133, 0.090867", \
          "0.56513, 0.55023, 0.5292, 0.46351, 0.41803, 0.36629, 0.31141, 0.25829, 0.21052, 0.17086", \
          "0.84641, 0.83011, 0.80666, 0.72991, 0.67342, 0.60548, 0.52875, 0.44941, 0.37326, 0.30614" \
          );
        }
      }
    }
  }

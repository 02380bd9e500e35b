  cell (INVx1_ASAP7_75t_R) {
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
      capacitance : 0.59616;
      rise_capacitance : 0.59679;
      fall_capacitance : 0.59553;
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
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "2.4823, 3.1911, 3.8211, 4.7597, 6.1639, 8.2756, 11.465, 16.299, 23.639, 34.795", \
          "3.9849, 4.9253, 5.7254, 6.8691, 8.5031, 10.851, 14.265, 19.293, 26.789, 38.066", \
          "5.3404, 6.5032, 7.4752, 8.8437, 10.761, 13.448, 17.236, 22.642, 30.487, 42.059", \
          "7.2946, 8.8195, 10.059, 11.768, 14.116, 17.343, 21.789, 27.954, 36.604, 48.954", \
          "8.5281, 10.319, 11.755, 13.709, 16.355, 19.946, 24.841, 31.554, 40.843, 53.879", \
          "9.9409, 12.064, 13.755, 16.028, 19.061, 23.11, 28.556, 35.941, 46.042, 60.01", \
          "11.55, 14.062, 16.068, 18.752, 22.29, 26.934, 33.072, 41.28, 52.378, 67.541", \
          "13.401, 16.338, 18.71, 21.895, 26.076, 31.497, 38.533, 47.772, 60.089, 76.725", \
          "15.59, 18.957, 21.722, 25.477, 30.437, 36.846, 45.055, 55.63, 69.471, 87.903", \
          "18.284, 22.054, 25.211, 29.569, 35.407, 43.008, 52.711, 65.03, 80.836, 101.5" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "2.2658, 2.9064, 3.4746, 4.3198, 5.5822, 7.478, 10.339, 14.671, 21.248, 31.243", \
          "3.5715, 4.4283, 5.1571, 6.198, 7.6828, 9.8112, 12.895, 17.425, 24.162, 34.282", \
          "4.6955, 5.7611, 6.65, 7.9002, 9.6505, 12.099, 15.543, 20.443, 27.528, 37.947", \
          "6.2047, 7.6208, 8.7663, 10.34, 12.494, 15.447, 19.508, 25.128, 32.992, 44.177", \
          "7.0711, 8.7483, 10.087, 11.898, 14.338, 17.635, 22.116, 28.249, 36.716, 48.562", \
          "7.9642, 9.9685, 11.558, 13.683, 16.5, 20.238, 25.24, 32.002, 41.229, 53.959", \
          "8.8375, 11.225, 13.126, 15.657, 18.972, 23.291, 28.959, 36.498, 46.658, 60.508", \
          "9.6488, 12.453, 14.714, 17.74, 21.692, 26.779, 33.326, 41.857, 53.167, 68.394", \
          "10.37, 13.594, 16.24, 19.827, 24.549, 30.616, 38.322, 48.159, 60.933, 77.852", \
          "10.989, 14.606, 17.635, 21.813, 27.399, 34.645, 43.833, 55.396, 70.089, 89.149" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "3.1583, 4.5613, 5.8467, 7.8008, 10.773, 15.293, 22.171, 32.637, 48.563, 72.797", \
          "4.4138, 5.8869, 7.2076, 9.1933, 12.191, 16.732, 23.626, 34.102, 50.035, 74.275", \
          "5.8142, 7.4454, 8.8533, 10.922, 13.993, 18.593, 25.531, 36.041, 51.997, 76.253", \
          "8.0225, 10.02, 11.658, 13.965, 17.261, 22.057, 29.153, 39.784, 55.828, 80.146", \
          "9.5173, 11.8, 13.637, 16.168, 19.694, 24.704, 31.983, 42.759, 58.912, 83.308", \
          "11.354, 13.982, 16.082, 18.931, 22.806, 28.162, 35.753, 46.789, 63.144, 87.69", \
          "13.647, 16.659, 19.077, 22.34, 26.706, 32.588, 40.688, 52.17, 68.888, 93.711", \
          "16.583, 19.986, 22.757, 26.515, 31.519, 38.143, 47.019, 59.231, 76.578, 101.9", \
          "20.446, 24.219, 27.351, 31.65, 37.411, 45, 54.978, 68.316, 86.699, 112.9", \
          "25.656, 29.757, 33.229, 38.074, 44.66, 53.398, 64.818, 79.769, 99.764, 127.41" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.569, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.18019, 0.41728, 0.635, 0.96631, 1.4705, 2.2377, 3.4053, 5.1819, 7.8857, 12");
          values ( \
          "2.5987, 3.7699, 4.8408, 6.4673, 8.9394, 12.699, 18.417, 27.118, 40.357, 60.503", \
          "3.7076, 4.9603, 6.0761, 7.7453, 10.255, 14.045, 19.787, 28.505, 41.757, 61.912", \
          "4.9338, 6.3225, 7.5228, 9.2808, 11.876, 15.743, 21.548, 30.315, 43.603, 63.783", \
          "6.9629, 8.6141, 9.9895, 11.946, 14.752, 18.824, 24.817, 33.742, 47.153, 67.427", \
          "8.4128, 10.267, 11.781, 13.899, 16.885, 21.147, 27.325, 36.417, 49.969, 70.352", \
          "10.25, 12.375, 14.074, 16.411, 19.646, 24.18, 30.637, 39.995, 53.783, 74.361", \
          "12.57, 15.047, 16.994, 19.625, 23.198, 28.107, 34.965, 44.728, 58.895, 79.801", \
          "15.51, 18.425, 20.695, 23.717, 27.743, 33.16, 40.574, 50.921, 65.667, 87.106", \
          "19.27, 22.699, 25.37, 28.9, 33.527, 39.628, 47.796, 58.955, 74.543, 96.805", \
          "24.159, 28.147, 31.291, 35.448, 40.854, 47.863, 57.044, 69.309, 86.074, 109.54" \
          );
        }
      }
    }
  }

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
    cell_leakage_power : 25.819;
    leakage_power () {
      when : "!A";
      value : 37.169;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 14.468;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.58449;
      rise_capacitance : 0.58435;
      fall_capacitance : 0.58463;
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
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "3.0466, 3.7315, 5.2753, 6.6691, 8.7812, 11.974, 16.789, 24.122, 35.302", \
          "4.5864, 5.4917, 7.3534, 8.9204, 11.197, 14.532, 19.462, 26.884, 38.13", \
          "5.8297, 7.0309, 9.383, 11.255, 13.852, 17.492, 22.69, 30.331, 41.745", \
          "7.3612, 9.0053, 12.169, 14.615, 17.881, 22.24, 28.141, 36.418, 48.364", \
          "8.2872, 10.202, 13.878, 16.711, 20.467, 25.404, 31.929, 40.826, 53.333", \
          "9.3933, 11.615, 15.859, 19.127, 23.459, 29.118, 36.487, 46.291, 59.679", \
          "10.782, 13.36, 18.232, 21.974, 26.942, 33.441, 41.864, 52.897, 67.586", \
          "12.616, 15.632, 21.223, 25.478, 31.127, 38.551, 48.202, 60.791, 77.278", \
          "15.08, 18.65, 25.089, 29.903, 36.265, 44.644, 55.615, 69.994, 88.741", \
          "18.502, 22.813, 30.319, 35.781, 42.91, 52.275, 64.606, 80.926, 102.33" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "2.874, 3.4883, 4.8732, 6.1227, 8.0147, 10.873, 15.181, 21.741, 31.74", \
          "4.2101, 5.0272, 6.7126, 8.1297, 10.183, 13.184, 17.608, 24.258, 34.325", \
          "5.2128, 6.3035, 8.4495, 10.158, 12.52, 15.819, 20.508, 27.377, 37.613", \
          "6.2925, 7.7973, 10.709, 12.961, 15.962, 19.953, 25.325, 32.819, 43.581", \
          "6.8516, 8.6129, 12.011, 14.63, 18.097, 22.638, 28.611, 36.706, 48.019", \
          "7.4442, 9.499, 13.443, 16.479, 20.492, 25.719, 32.496, 41.461, 53.63", \
          "8.1111, 10.511, 15.068, 18.561, 23.182, 29.205, 36.978, 47.115, 60.533", \
          "8.9198, 11.747, 17.017, 21.015, 26.295, 33.196, 42.128, 53.733, 68.862", \
          "9.9444, 13.318, 19.442, 24.003, 29.984, 37.804, 47.98, 61.264, 78.523", \
          "11.318, 15.423, 22.638, 27.866, 34.625, 43.409, 54.879, 69.978, 89.714" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "3.1583, 4.5596, 7.799, 10.77, 15.307, 22.199, 32.625, 48.529, 72.797", \
          "4.4138, 5.8852, 9.1914, 12.188, 16.746, 23.654, 34.091, 50.002, 74.275", \
          "5.8142, 7.4436, 10.92, 13.99, 18.606, 25.559, 36.029, 51.964, 76.253", \
          "8.0225, 10.018, 13.962, 17.257, 22.071, 29.182, 39.772, 55.795, 80.146", \
          "9.5199, 11.801, 16.17, 19.695, 24.723, 32.018, 42.752, 58.884, 83.314", \
          "11.354, 13.98, 18.929, 22.802, 28.177, 35.784, 46.777, 63.11, 87.69", \
          "13.638, 16.645, 22.324, 26.687, 32.587, 40.7, 52.136, 68.831, 93.686", \
          "16.583, 19.982, 26.512, 31.514, 38.161, 47.053, 59.218, 76.543, 101.9", \
          "20.431, 24.198, 31.627, 37.383, 44.995, 54.985, 68.266, 86.622, 112.85", \
          "25.656, 29.752, 38.069, 44.654, 53.423, 64.861, 79.753, 99.724, 127.41" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "2.5987, 3.77, 6.4776, 8.9607, 12.753, 18.514, 27.23, 40.523, 60.808", \
          "3.7158, 4.9458, 7.7083, 10.213, 14.021, 19.795, 28.519, 41.818, 62.107", \
          "4.9819, 6.3448, 9.2479, 11.811, 15.668, 21.478, 30.228, 43.546, 63.848", \
          "7.0236, 8.6975, 11.99, 14.739, 18.755, 24.693, 33.539, 46.928, 67.279", \
          "8.4386, 10.356, 14.006, 16.945, 21.137, 27.223, 36.187, 49.663, 70.077", \
          "10.201, 12.415, 16.556, 19.785, 24.263, 30.604, 39.776, 53.415, 73.949", \
          "12.433, 14.977, 19.74, 23.381, 28.295, 35.052, 44.584, 58.514, 79.27", \
          "15.35, 18.235, 23.731, 27.913, 33.454, 40.855, 50.985, 65.426, 86.588", \
          "19.203, 22.41, 28.684, 33.513, 39.87, 48.19, 59.242, 74.526, 96.392", \
          "24.473, 27.969, 35.019, 40.564, 47.91, 57.454, 69.849, 86.464, 109.52" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "0.31882, 0.31943, 0.32086, 0.32219, 0.32422, 0.32731, 0.33199, 0.33914, 0.35005", \
          "0.30557, 0.30601, 0.3072, 0.30839, 0.31029, 0.31327, 0.31787, 0.32495, 0.33581", \
          "0.30261, 0.30262, 0.30315, 0.30396, 0.3055, 0.30815, 0.31247, 0.31934, 0.33004", \
          "0.30859, 0.30739, 0.30595, 0.30557, 0.30588, 0.30739, 0.31074, 0.31682, 0.32692", \
          "0.31836, 0.31604, 0.31268, 0.31105, 0.31003, 0.31024, 0.31242, 0.31754, 0.32689", \
          "0.33594, 0.33209, 0.32591, 0.32237, 0.31919, 0.31721, 0.31735, 0.32071, 0.32866", \
          "0.36517, 0.35938, 0.34941, 0.34311, 0.33667, 0.33118, 0.32791, 0.32819, 0.33358", \
          "0.41182, 0.40376, 0.38907, 0.37907, 0.368, 0.35722, 0.34845, 0.34351, 0.34436", \
          "0.4826, 0.47214, 0.45211, 0.43765, 0.42061, 0.40251, 0.38559, 0.37237, 0.36559", \
          "0.58861, 0.57578, 0.55015, 0.53067, 0.50649, 0.47895, 0.45067, 0.42499, 0.4059" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "-0.071219, -0.070583, -0.069096, -0.067723, -0.065619, -0.062416, -0.057565, -0.050159, -0.038855", \
          "-0.081483, -0.081014, -0.079768, -0.078527, -0.076548, -0.073455, -0.068691, -0.061354, -0.050099", \
          "-0.085363, -0.085322, -0.084726, -0.083855, -0.082239, -0.079468, -0.074972, -0.067844, -0.056744", \
          "-0.081782, -0.082935, -0.084275, -0.084579, -0.084165, -0.082516, -0.078981, -0.072627, -0.062117", \
          "-0.073745, -0.075994, -0.079232, -0.080761, -0.081661, -0.081293, -0.0789, -0.073497, -0.063728", \
          "-0.058393, -0.06215, -0.068154, -0.071574, -0.074593, -0.076384, -0.075995, -0.072317, -0.06393", \
          "-0.032104, -0.03777, -0.047501, -0.053636, -0.059864, -0.065104, -0.06808, -0.06743, -0.061556", \
          "0.010527, 0.0026283, -0.011757, -0.021527, -0.032309, -0.042763, -0.051148, -0.055638, -0.054234", \
          "0.075761, 0.065502, 0.045866, 0.031699, 0.015046, -0.0026118, -0.019017, -0.031656, -0.037757", \
          "0.17395, 0.16135, 0.13621, 0.1171, 0.093419, 0.066478, 0.038894, 0.013992, -0.0042255" \
          );
        }
      }
    }
  }

  cell (NOR2xp33_ASAP7_75t_SL) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 1121.4;
    leakage_power () {
      when : "!A & !B";
      value : 1371.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 1414.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 1344.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 354.7;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.36595;
      rise_capacitance : 0.36921;
      fall_capacitance : 0.36270;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "B";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("-0.072648, -0.076325, -0.0772, -0.077888, -0.078503, -0.078978, -0.079305");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("0.078912, 0.079106, 0.079241, 0.079465, 0.07989, 0.080366, 0.080905");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.36526;
      rise_capacitance : 0.38574;
      fall_capacitance : 0.34477;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "A";
        rise_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("3.4479e-05, 4.2589e-05, 5.0643e-05, 6.4607e-05, 9.5918e-05, 0.00015524, 0.00027215");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.3, 10, 20, 40, 80, 160, 320");
          values ("3.4102e-06, 6.7891e-08, 3.7678e-07, 2.907e-06, 3.8497e-06, 4.8737e-06, -2.6996e-07");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A + B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.0197, 5.4465, 8.6974, 11.641, 16.051, 22.718, 32.715, 47.849, 70.717", \
          "4.6581, 6.1662, 9.5136, 12.502, 16.95, 23.648, 33.668, 48.819, 71.7", \
          "5.2263, 6.8791, 10.411, 13.49, 18.018, 24.782, 34.853, 50.042, 72.95", \
          "5.8782, 7.8374, 11.808, 15.123, 19.873, 26.831, 37.06, 52.371, 75.368", \
          "6.3429, 8.8211, 13.637, 17.474, 22.764, 30.24, 40.924, 56.611, 79.901", \
          "6.3846, 9.2005, 14.608, 18.845, 24.585, 32.532, 43.666, 59.75, 83.366", \
          "6.2253, 9.4348, 15.542, 20.277, 26.609, 35.219, 47.03, 63.755, 87.926", \
          "5.8029, 9.4669, 16.367, 21.677, 28.725, 38.192, 50.945, 68.63, 93.691", \
          "5.0286, 9.2404, 17.048, 23.006, 30.881, 41.389, 55.376, 74.422, 100.85" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.6758, 6.1339, 9.4522, 12.454, 16.952, 23.75, 33.942, 49.37, 72.682", \
          "5.912, 7.4922, 10.965, 14.043, 18.606, 25.459, 35.694, 51.154, 74.489", \
          "7.0586, 8.8316, 12.583, 15.812, 20.519, 27.497, 37.834, 53.373, 76.767", \
          "8.6964, 10.807, 15.115, 18.691, 23.759, 31.085, 41.728, 57.52, 81.111", \
          "11.096, 13.674, 18.843, 23.033, 28.82, 36.932, 48.356, 64.867, 89.066", \
          "12.787, 15.641, 21.326, 25.91, 32.197, 40.914, 53.006, 70.196, 95.021", \
          "15.039, 18.206, 24.458, 29.477, 36.341, 45.801, 58.779, 76.944, 102.74", \
          "18.07, 21.602, 28.471, 33.95, 41.432, 51.726, 65.775, 85.223, 112.42", \
          "22.28, 26.266, 33.841, 39.812, 47.943, 59.13, 74.391, 95.417, 124.48" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "5.8159, 9.1215, 16.688, 23.555, 33.856, 49.443, 72.827, 108.24, 161.76", \
          "7.0912, 10.383, 17.921, 24.764, 35.034, 50.58, 73.914, 109.27, 162.73", \
          "8.7475, 12.022, 19.522, 26.335, 36.564, 52.056, 75.326, 110.61, 163.99", \
          "12.06, 15.299, 22.725, 29.476, 39.623, 55.009, 78.15, 113.28, 166.51", \
          "18.685, 21.854, 29.13, 35.759, 45.742, 60.915, 83.798, 118.64, 171.56", \
          "24.151, 27.261, 34.415, 40.943, 50.789, 65.787, 88.457, 123.06, 175.72", \
          "31.935, 34.963, 41.941, 48.325, 57.978, 72.726, 95.093, 129.35, 181.65", \
          "42.866, 45.778, 52.51, 58.692, 68.074, 82.47, 104.41, 138.18, 189.98", \
          "58.435, 61.182, 67.563, 73.457, 82.452, 96.348, 117.68, 150.76, 201.83" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.3303, 9.4153, 16.476, 22.883, 32.495, 47.035, 68.846, 101.87, 151.78", \
          "7.7897, 10.872, 17.924, 24.323, 33.921, 48.442, 70.224, 103.21, 153.06", \
          "9.6764, 12.758, 19.801, 26.19, 35.772, 50.268, 72.014, 104.94, 154.72", \
          "13.42, 16.511, 23.544, 29.916, 39.468, 53.916, 75.59, 108.42, 158.04", \
          "20.791, 23.939, 30.988, 37.337, 46.839, 61.198, 82.733, 115.35, 164.68", \
          "26.753, 29.989, 37.086, 43.429, 52.898, 67.19, 88.616, 121.07, 170.16", \
          "35.061, 38.486, 45.703, 52.057, 61.494, 75.702, 96.978, 129.2, 177.95", \
          "46.362, 50.178, 57.669, 64.076, 73.497, 87.608, 108.69, 140.59, 188.87", \
          "61.721, 66.346, 74.441, 81.002, 90.457, 104.47, 125.31, 156.77, 204.4" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "0.30347, 0.30358, 0.30404, 0.30452, 0.30531, 0.30654, 0.30841, 0.31128, 0.31564", \
          "0.30434, 0.30267, 0.30092, 0.30036, 0.30023, 0.30071, 0.30202, 0.30447, 0.30852", \
          "0.32435, 0.31955, 0.3133, 0.31031, 0.30791, 0.30641, 0.30613, 0.30735, 0.3105", \
          "0.38317, 0.37282, 0.35706, 0.34811, 0.33953, 0.33214, 0.32673, 0.32375, 0.32367", \
          "0.52337, 0.50597, 0.47561, 0.45567, 0.43405, 0.41244, 0.39306, 0.37744, 0.36683", \
          "0.64622, 0.6254, 0.5869, 0.55994, 0.529, 0.49601, 0.46416, 0.43611, 0.41426", \
          "0.82513, 0.80123, 0.75478, 0.72035, 0.67872, 0.63148, 0.58259, 0.53606, 0.49621", \
          "1.0796, 1.0532, 0.99956, 0.95791, 0.90515, 0.84181, 0.77184, 0.70025, 0.63379", \
          "1.4448, 1.4162, 1.3565, 1.3082, 1.2446, 1.1643, 1.0701, 0.96686, 0.86347" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "-0.06229, -0.062169, -0.061685, -0.061157, -0.060308, -0.058976, -0.056937, -0.053819, -0.049084", \
          "-0.05262, -0.054508, -0.056507, -0.057164, -0.057344, -0.056852, -0.055457, -0.052816, -0.048422", \
          "-0.030129, -0.035548, -0.042621, -0.046015, -0.048754, -0.050489, -0.050889, -0.04963, -0.04625", \
          "0.029819, 0.018135, 0.00034986, -0.0097675, -0.019467, -0.027846, -0.034032, -0.037506, -0.037769", \
          "0.17073, 0.15111, 0.11686, 0.094353, 0.069946, 0.045537, 0.023613, 0.0058936, -0.0062487", \
          "0.29415, 0.27067, 0.22724, 0.19683, 0.16192, 0.12467, 0.088693, 0.056958, 0.032149", \
          "0.47396, 0.44701, 0.39462, 0.35579, 0.30883, 0.25552, 0.20033, 0.14777, 0.10267", \
          "0.72988, 0.70001, 0.63956, 0.59259, 0.53309, 0.46164, 0.38268, 0.30186, 0.22677", \
          "1.0971, 1.0649, 0.99752, 0.9431, 0.87139, 0.78085, 0.67458, 0.55806, 0.44133" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "3.84, 4.4175, 5.2901, 8.5765, 11.546, 15.991, 22.71, 32.783, 48.03, 71.069", \
          "5.0405, 5.7005, 6.6694, 10.161, 13.222, 17.746, 24.526, 34.645, 49.926, 72.989", \
          "6.0579, 6.8399, 7.9611, 11.819, 15.068, 19.761, 26.686, 36.918, 52.285, 75.41", \
          "7.3586, 8.3427, 9.7318, 14.323, 18.006, 23.135, 30.465, 41.044, 56.691, 80.028", \
          "9.0229, 10.282, 12.045, 17.766, 22.228, 28.244, 36.517, 48.006, 64.466, 88.476", \
          "10.099, 11.524, 13.508, 19.908, 24.872, 31.518, 40.532, 52.817, 70.063, 94.779", \
          "11.474, 13.093, 15.331, 22.478, 27.999, 35.374, 45.313, 58.676, 77.076, 102.91", \
          "13.273, 15.13, 17.664, 25.628, 31.738, 39.898, 50.888, 65.576, 85.527, 113", \
          "15.732, 17.896, 20.799, 29.7, 36.435, 45.417, 57.541, 73.757, 95.655, 125.38" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.1644, 4.7502, 5.6362, 8.975, 11.991, 16.507, 23.33, 33.558, 49.039, 72.429", \
          "5.2378, 5.8996, 6.8766, 10.418, 13.53, 18.128, 25.018, 35.296, 50.815, 74.232", \
          "6.1213, 6.8962, 8.0167, 11.913, 15.211, 19.98, 27.017, 37.413, 53.02, 76.503", \
          "7.178, 8.1451, 9.5226, 14.13, 17.854, 23.053, 30.493, 41.236, 57.126, 80.824", \
          "8.3637, 9.6021, 11.352, 17.082, 21.571, 27.64, 36.004, 47.64, 64.332, 88.697", \
          "9.0431, 10.45, 12.428, 18.854, 23.847, 30.535, 39.621, 52.032, 69.49, 94.546", \
          "9.8487, 11.459, 13.706, 20.924, 26.488, 33.902, 43.89, 57.344, 75.918, 102.06", \
          "10.846, 12.709, 15.279, 23.397, 29.585, 37.798, 48.821, 63.556, 83.621, 111.34", \
          "12.159, 14.351, 17.334, 26.528, 33.412, 42.491, 54.65, 70.866, 92.795, 122.66" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "6.1151, 7.4323, 9.434, 17.03, 23.922, 34.262, 49.903, 73.365, 108.89, 162.57", \
          "7.4635, 8.7824, 10.786, 18.384, 25.278, 35.618, 51.26, 74.723, 110.25, 163.93", \
          "9.197, 10.521, 12.53, 20.137, 27.034, 37.376, 53.02, 76.484, 112.01, 165.69", \
          "12.607, 13.952, 15.982, 23.623, 30.532, 40.883, 56.533, 80.001, 115.53, 169.22", \
          "19.21, 20.635, 22.742, 30.513, 37.469, 47.855, 63.531, 87.017, 122.56, 176.25", \
          "24.46, 25.98, 28.184, 36.12, 43.136, 53.568, 69.277, 92.786, 128.34, 182.05", \
          "31.657, 33.352, 35.736, 43.986, 51.121, 61.642, 77.417, 100.97, 136.56, 190.29", \
          "41.272, 43.274, 45.979, 54.81, 62.168, 72.862, 88.766, 112.41, 148.07, 201.84", \
          "54.129, 56.648, 59.915, 69.803, 77.584, 88.61, 104.76, 128.59, 164.38, 218.24" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "4.9307, 6.1493, 8.0011, 15.028, 21.405, 30.97, 45.441, 67.146, 100.01, 149.68", \
          "6.2766, 7.4971, 9.3507, 16.38, 22.758, 32.324, 46.795, 68.501, 101.37, 151.03", \
          "8.0074, 9.234, 11.093, 18.131, 24.511, 34.079, 48.552, 70.259, 103.12, 152.79", \
          "11.412, 12.663, 14.544, 21.615, 28.006, 37.582, 52.059, 73.77, 106.64, 156.31", \
          "18.002, 19.345, 21.311, 28.511, 34.945, 44.552, 59.052, 80.778, 113.66, 163.33", \
          "23.225, 24.686, 26.762, 34.13, 40.621, 50.268, 64.797, 86.543, 119.44, 169.12", \
          "30.346, 32.036, 34.325, 42.025, 48.628, 58.357, 72.944, 94.73, 127.65, 177.35", \
          "39.75, 41.868, 44.562, 52.9, 59.722, 69.611, 84.312, 106.18, 139.15, 188.89", \
          "52.031, 54.944, 58.404, 67.974, 75.226, 85.432, 100.36, 122.39, 155.47, 205.28" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "0.23607, 0.23607, 0.23613, 0.23667, 0.23728, 0.23826, 0.23981, 0.24216, 0.24575, 0.2512", \
          "0.24218, 0.24089, 0.2395, 0.23711, 0.23648, 0.23645, 0.23721, 0.23899, 0.24217, 0.24733", \
          "0.26263, 0.25957, 0.25594, 0.24811, 0.24474, 0.24226, 0.24098, 0.24116, 0.24315, 0.24745", \
          "0.31863, 0.31311, 0.306, 0.28785, 0.27811, 0.2692, 0.26194, 0.25706, 0.25499, 0.25623", \
          "0.44815, 0.44017, 0.42918, 0.3969, 0.37625, 0.35439, 0.33314, 0.3147, 0.30054, 0.29182", \
          "0.56016, 0.55115, 0.53844, 0.49888, 0.47166, 0.44091, 0.40873, 0.37837, 0.35242, 0.33315", \
          "0.72233, 0.71246, 0.69827, 0.65194, 0.61796, 0.57728, 0.53171, 0.48527, 0.44193, 0.40582", \
          "0.95217, 0.94163, 0.92624, 0.87404, 0.83374, 0.783, 0.72259, 0.65653, 0.5898, 0.52894", \
          "1.2812, 1.2701, 1.2538, 1.1967, 1.1508, 1.0904, 1.0147, 0.92639, 0.8304, 0.73536" \
          );
        }
        fall_power (power_template_9x10) {
          index_1 ("2.3, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.19664, 0.296, 0.447, 1.02, 1.54, 2.32, 3.5, 5.27, 7.95, 12");
          values ( \
          "-0.057166, -0.056992, -0.056699, -0.055441, -0.054219, -0.052334, -0.049439, -0.045058, -0.038398, -0.028312", \
          "-0.048787, -0.049442, -0.050149, -0.051152, -0.051008, -0.05006, -0.04793, -0.044136, -0.03791, -0.028134", \
          "-0.028863, -0.030919, -0.033439, -0.039061, -0.041409, -0.042791, -0.042688, -0.040528, -0.03556, -0.026708", \
          "0.024611, 0.020167, 0.014331, -0.0010434, -0.0095127, -0.017231, -0.023176, -0.026284, -0.025625, -0.020089", \
          "0.15069, 0.14335, 0.13318, 0.10282, 0.083073, 0.061965, 0.041426, 0.023991, 0.011681, 0.0064017", \
          "0.26123, 0.25253, 0.24021, 0.2015, 0.17454, 0.14388, 0.11165, 0.08142, 0.05635, 0.03954", \
          "0.42234, 0.41244, 0.39816, 0.35128, 0.31668, 0.27503, 0.22818, 0.18047, 0.13643, 0.10115", \
          "0.65169, 0.64078, 0.62485, 0.57064, 0.52862, 0.47556, 0.41219, 0.34284, 0.27308, 0.21049", \
          "0.98087, 0.96916, 0.95186, 0.89134, 0.84254, 0.77837, 0.69762, 0.6034, 0.50114, 0.40065" \
          );
        }
      }
    }
  }

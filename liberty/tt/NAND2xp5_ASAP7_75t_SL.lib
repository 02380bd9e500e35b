  cell (NAND2xp5_ASAP7_75t_SL) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 3042;
    leakage_power () {
      when : "!A & !B";
      value : 1076.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 2828.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 2885;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 5378.3;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49618;
      rise_capacitance : 0.50397;
      fall_capacitance : 0.48839;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.064666, -0.06462, -0.064593, -0.064589, -0.064589, -0.06457, -0.064527");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.069302, 0.067195, 0.066628, 0.066323, 0.066266, 0.066386, 0.066761");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49935;
      rise_capacitance : 0.49149;
      fall_capacitance : 0.50720;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.08719, -0.086995, -0.086806, -0.086562, -0.086194, -0.085684, -0.085119");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.10569, 0.10554, 0.10545, 0.10536, 0.10524, 0.10494, 0.10437");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.5436, 5.611, 8.0696, 10.301, 13.735, 18.946, 26.82, 38.871, 57.188", \
          "5.9587, 7.1359, 9.7501, 12.064, 15.577, 20.854, 28.783, 40.874, 59.221", \
          "7.4202, 8.7697, 11.66, 14.14, 17.823, 23.257, 31.32, 43.52, 61.947", \
          "9.6383, 11.271, 14.673, 17.5, 21.579, 27.421, 35.866, 48.4, 67.096", \
          "13.188, 15.192, 19.318, 22.697, 27.483, 34.155, 43.492, 56.906, 76.391", \
          "15.839, 18.057, 22.596, 26.303, 31.539, 38.795, 48.83, 63.017, 83.265", \
          "19.468, 21.928, 26.913, 30.968, 36.695, 44.622, 55.523, 70.752, 92.123", \
          "24.443, 27.188, 32.656, 37.072, 43.303, 51.939, 63.818, 80.324, 103.2", \
          "31.433, 34.535, 40.562, 45.361, 52.106, 61.466, 74.385, 92.354, 117.12" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "3.8123, 4.8047, 7.0979, 9.1822, 12.392, 17.262, 24.622, 35.886, 53.005", \
          "4.2373, 5.2971, 7.6864, 9.8221, 13.081, 17.993, 25.387, 36.677, 53.815", \
          "4.5435, 5.7259, 8.3007, 10.541, 13.902, 18.905, 26.374, 37.722, 54.902", \
          "4.6321, 6.0626, 9.0514, 11.546, 15.175, 20.429, 28.116, 39.64, 56.956", \
          "3.9474, 5.7786, 9.5083, 12.514, 16.731, 22.597, 30.863, 42.898, 60.628", \
          "3.047, 5.133, 9.3575, 12.729, 17.399, 23.776, 32.571, 45.111, 63.279", \
          "1.5568, 3.9393, 8.7409, 12.55, 17.784, 24.837, 34.379, 47.684, 66.563", \
          "-0.72082, 2.0071, 7.4656, 11.773, 17.661, 25.536, 36.047, 50.425, 70.376", \
          "-4.1226, -0.97175, 5.2569, 10.13, 16.761, 25.59, 37.291, 53.083, 74.568" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.4639, 8.7936, 14.207, 19.145, 26.766, 38.344, 55.86, 82.679, 123.45", \
          "7.7761, 10.11, 15.528, 20.468, 28.09, 39.669, 57.186, 84.006, 124.78", \
          "9.5707, 11.918, 17.35, 22.296, 29.922, 41.505, 59.025, 85.846, 126.62", \
          "13.07, 15.467, 20.952, 25.92, 33.564, 45.161, 62.691, 89.519, 130.3", \
          "19.758, 22.323, 27.997, 33.047, 40.761, 52.411, 69.98, 96.836, 137.63", \
          "25.013, 27.767, 33.662, 38.813, 46.613, 58.331, 75.951, 102.84, 143.67", \
          "32.168, 35.237, 41.524, 46.861, 54.824, 66.673, 84.39, 111.36, 152.23", \
          "41.7, 45.261, 52.203, 57.866, 66.123, 78.214, 96.118, 123.22, 164.19", \
          "54.514, 58.802, 66.79, 73.01, 81.791, 94.326, 112.58, 139.95, 181.12" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.4095, 6.5848, 11.64, 16.252, 23.369, 34.183, 50.543, 75.592, 113.68", \
          "5.4563, 7.6286, 12.677, 17.282, 24.387, 35.185, 51.522, 76.537, 114.57", \
          "6.9079, 9.0769, 14.115, 18.71, 25.801, 36.577, 52.881, 77.85, 115.82", \
          "9.8034, 11.968, 16.989, 21.566, 28.628, 39.36, 55.6, 80.475, 118.32", \
          "15.563, 17.731, 22.725, 27.269, 34.276, 44.922, 61.034, 85.724, 123.3", \
          "20.282, 22.464, 27.446, 31.966, 38.93, 49.507, 65.515, 90.052, 127.42", \
          "26.955, 29.173, 34.153, 38.643, 45.549, 56.031, 71.893, 96.214, 133.28", \
          "36.227, 38.531, 43.536, 47.995, 54.828, 65.181, 80.842, 104.86, 141.5", \
          "49.235, 51.732, 56.829, 61.265, 68.008, 78.189, 93.571, 117.17, 153.2" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.30582, 0.30577, 0.30589, 0.30611, 0.30651, 0.30718, 0.30825, 0.30993, 0.31251", \
          "0.3083, 0.30674, 0.30494, 0.30422, 0.30379, 0.30379, 0.30434, 0.30564, 0.30795", \
          "0.32665, 0.32238, 0.31655, 0.31363, 0.31108, 0.30925, 0.30832, 0.30849, 0.30997", \
          "0.38167, 0.37265, 0.35846, 0.35021, 0.34197, 0.33469, 0.32903, 0.32532, 0.32385", \
          "0.51386, 0.49891, 0.47211, 0.4542, 0.43411, 0.41386, 0.3954, 0.38007, 0.36897", \
          "0.62985, 0.61206, 0.57831, 0.55433, 0.52588, 0.49534, 0.46552, 0.4388, 0.41744", \
          "0.79879, 0.77844, 0.73797, 0.70759, 0.66964, 0.62632, 0.58105, 0.53743, 0.49965", \
          "1.0391, 1.0166, 0.97016, 0.93363, 0.88589, 0.82822, 0.76394, 0.69748, 0.63545", \
          "1.3839, 1.3596, 1.308, 1.2659, 1.2087, 1.1361, 1.0501, 0.95484, 0.85918" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.038052, -0.038151, -0.038345, -0.038499, -0.038717, -0.03903, -0.039484, -0.040164, -0.041185", \
          "-0.030246, -0.030775, -0.031593, -0.032087, -0.032632, -0.033228, -0.033912, -0.034768, -0.035918", \
          "-0.01516, -0.016808, -0.01933, -0.02079, -0.02229, -0.023738, -0.025124, -0.026531, -0.028088", \
          "0.025717, 0.020953, 0.013358, 0.0088351, 0.004166, -0.0002334, -0.0041465, -0.0075937, -0.010694", \
          "0.13309, 0.12153, 0.10173, 0.089096, 0.075387, 0.061938, 0.049757, 0.039262, 0.030598", \
          "0.23586, 0.21932, 0.18978, 0.17007, 0.14792, 0.12541, 0.10438, 0.085914, 0.070664", \
          "0.3939, 0.37155, 0.32984, 0.30068, 0.26656, 0.23035, 0.19512, 0.16312, 0.13616", \
          "0.62846, 0.59996, 0.54453, 0.50395, 0.45442, 0.39928, 0.343, 0.28955, 0.24292", \
          "0.97525, 0.94068, 0.87086, 0.81746, 0.74949, 0.66999, 0.58437, 0.49864, 0.42027" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "3.9976, 5.0773, 7.5512, 9.7897, 13.23, 18.445, 26.322, 38.374, 56.69", \
          "5.2269, 6.4616, 9.1507, 11.501, 15.046, 20.35, 28.297, 40.401, 58.755", \
          "6.3853, 7.847, 10.896, 13.457, 17.217, 22.715, 30.827, 43.063, 61.514", \
          "8.0025, 9.8257, 13.515, 16.505, 20.746, 26.735, 35.301, 47.929, 66.695", \
          "9.0753, 11.127, 15.243, 18.541, 23.158, 29.566, 38.558, 51.587, 70.695", \
          "10.425, 12.738, 17.34, 21, 26.081, 33.04, 42.637, 56.277, 75.944", \
          "12.184, 14.801, 19.949, 24.015, 29.633, 37.268, 47.662, 62.175, 82.702", \
          "14.568, 17.555, 23.33, 27.846, 34.06, 42.474, 53.851, 69.532, 91.313", \
          "17.817, 21.269, 27.78, 32.79, 39.641, 48.896, 61.383, 78.488, 101.94", \
          "22.368, 26.436, 33.864, 39.446, 46.992, 57.136, 70.82, 89.554, 115.08" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "3.7215, 4.7378, 7.0622, 9.1631, 12.39, 17.28, 24.664, 35.961, 53.127", \
          "4.6232, 5.8076, 8.3682, 10.593, 13.937, 18.926, 26.389, 37.744, 54.953", \
          "5.2599, 6.6889, 9.6419, 12.101, 15.683, 20.891, 28.54, 40.044, 57.365", \
          "5.7582, 7.5709, 11.216, 14.143, 18.257, 24.011, 32.171, 44.12, 61.798", \
          "5.8758, 7.9279, 12.028, 15.288, 19.814, 26.032, 34.668, 47.068, 65.135", \
          "5.8643, 8.1871, 12.8, 16.449, 21.48, 28.303, 37.61, 50.695, 69.393", \
          "5.6917, 8.3263, 13.511, 17.593, 23.201, 30.761, 40.946, 55.003, 74.667", \
          "5.3131, 8.3244, 14.16, 18.717, 24.962, 33.365, 44.624, 59.971, 81.034", \
          "4.6757, 8.1568, 14.75, 19.826, 26.747, 36.051, 48.513, 65.42, 88.331", \
          "3.6851, 7.7857, 15.319, 20.989, 28.642, 38.893, 52.643, 71.321, 96.515" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.7636, 7.0957, 12.514, 17.456, 25.083, 36.67, 54.2, 81.04, 121.84", \
          "6.0498, 8.3931, 13.821, 18.767, 26.396, 37.985, 55.517, 82.357, 123.16", \
          "7.7817, 10.158, 15.615, 20.571, 28.208, 39.804, 57.34, 84.183, 124.99", \
          "11.087, 13.571, 19.132, 24.129, 31.797, 43.416, 60.968, 87.823, 128.64", \
          "13.699, 16.304, 21.986, 27.032, 34.741, 46.39, 63.963, 90.833, 131.66", \
          "17.227, 20.024, 25.918, 31.055, 38.838, 50.544, 68.159, 95.058, 135.9", \
          "21.97, 25.06, 31.304, 36.6, 44.519, 56.332, 74.026, 100.98, 141.87", \
          "28.393, 31.901, 38.7, 44.269, 52.432, 64.441, 82.285, 109.35, 150.31", \
          "36.989, 41.04, 48.649, 54.654, 63.227, 75.584, 93.702, 120.98, 162.09", \
          "48.728, 53.432, 62.152, 68.82, 78.06, 91.015, 109.63, 137.29, 178.68" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.8616, 7.0446, 12.117, 16.744, 23.884, 34.733, 51.145, 76.273, 114.47", \
          "6.067, 8.2569, 13.336, 17.965, 25.106, 35.956, 52.369, 77.498, 115.7", \
          "7.7041, 9.915, 15.013, 19.65, 26.797, 37.651, 54.067, 79.197, 117.4", \
          "10.864, 13.149, 18.318, 22.983, 30.152, 41.022, 57.45, 82.588, 120.8", \
          "13.385, 15.757, 21.014, 25.714, 32.911, 43.803, 60.245, 85.394, 123.61", \
          "16.807, 19.331, 24.746, 29.512, 36.763, 47.696, 64.167, 89.337, 127.57", \
          "21.419, 24.191, 29.885, 34.772, 42.124, 53.134, 69.663, 94.874, 133.13", \
          "27.648, 30.812, 36.979, 42.084, 49.623, 60.781, 77.42, 102.71, 141.02", \
          "35.91, 39.64, 46.558, 52.034, 59.905, 71.333, 88.178, 113.62, 152.04", \
          "47.025, 51.52, 59.572, 65.656, 74.101, 86.015, 103.25, 128.98, 167.61" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.24786, 0.24815, 0.24903, 0.24994, 0.2514, 0.25367, 0.25715, 0.26252, 0.27071", \
          "0.24683, 0.24574, 0.24486, 0.24491, 0.24561, 0.24726, 0.25027, 0.2553, 0.26324", \
          "0.26143, 0.25785, 0.25329, 0.25132, 0.25008, 0.25006, 0.25172, 0.2557, 0.26289", \
          "0.30954, 0.30161, 0.2894, 0.28254, 0.27609, 0.27108, 0.26841, 0.26885, 0.27333", \
          "0.35678, 0.34617, 0.32853, 0.31773, 0.30664, 0.29679, 0.28953, 0.28597, 0.28725", \
          "0.42792, 0.41457, 0.3908, 0.37511, 0.3578, 0.34092, 0.32652, 0.31632, 0.31199", \
          "0.5324, 0.51644, 0.48632, 0.46506, 0.44011, 0.4138, 0.389, 0.36837, 0.35464", \
          "0.68484, 0.66654, 0.63026, 0.60315, 0.56949, 0.53148, 0.49253, 0.45644, 0.42767", \
          "0.90189, 0.88163, 0.83986, 0.80713, 0.7645, 0.71336, 0.657, 0.59999, 0.54902", \
          "1.2134, 1.1916, 1.1451, 1.1073, 1.056, 0.9911, 0.91484, 0.83149, 0.74973" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.046344, -0.046089, -0.045265, -0.04441, -0.043023, -0.040854, -0.037523, -0.032385, -0.024546", \
          "-0.038801, -0.040039, -0.041124, -0.041194, -0.040631, -0.039131, -0.036311, -0.03155, -0.023977", \
          "-0.020832, -0.024761, -0.029833, -0.032087, -0.033622, -0.033941, -0.032584, -0.028945, -0.022188", \
          "0.02676, 0.018125, 0.0047695, -0.0027723, -0.0099507, -0.015656, -0.018993, -0.019192, -0.015363", \
          "0.071497, 0.059962, 0.040731, 0.028919, 0.016723, 0.0057709, -0.0025209, -0.0070441, -0.0066859", \
          "0.13811, 0.1236, 0.097744, 0.080637, 0.061717, 0.043155, 0.027133, 0.015421, 0.0097072", \
          "0.23543, 0.2181, 0.18536, 0.16224, 0.13504, 0.10628, 0.078997, 0.055995, 0.040115", \
          "0.37709, 0.35723, 0.31783, 0.28837, 0.25175, 0.21032, 0.16773, 0.12799, 0.095841", \
          "0.57859, 0.55661, 0.51127, 0.47572, 0.42939, 0.37376, 0.31233, 0.24995, 0.19377", \
          "0.86766, 0.84397, 0.79354, 0.75247, 0.69676, 0.62627, 0.5433, 0.45242, 0.36292" \
          );
        }
      }
    }
  }

  cell (NAND2xp33_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 19.58;
    leakage_power () {
      when : "!A & !B";
      value : 20.303;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 21.439;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 25.708;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 10.871;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32458;
      rise_capacitance : 0.31748;
      fall_capacitance : 0.33167;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.042598, -0.042578, -0.04257, -0.042572, -0.04257, -0.042584, -0.042591");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.044897, 0.043254, 0.042986, 0.042861, 0.042803, 0.042798, 0.042815");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32480;
      rise_capacitance : 0.31250;
      fall_capacitance : 0.33710;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("-0.070887, -0.070755, -0.070628, -0.070435, -0.070106, -0.069633, -0.069014");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          values ("0.080153, 0.080061, 0.08005, 0.080054, 0.08006, 0.080072, 0.080077");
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
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "6.4664, 8.4007, 10.173, 12.855, 16.93, 23.146, 32.583, 46.852, 68.613, 101.81", \
          "8.7039, 10.814, 12.694, 15.487, 19.666, 25.973, 35.484, 49.808, 71.61, 104.84", \
          "10.969, 13.398, 15.49, 18.516, 22.93, 29.454, 39.148, 53.618, 75.53, 108.84", \
          "14.231, 17.271, 19.812, 23.374, 28.378, 35.5, 45.744, 60.679, 82.96, 116.55", \
          "16.326, 19.782, 22.654, 26.637, 32.146, 39.822, 50.617, 66.052, 88.755, 122.67", \
          "18.837, 22.763, 26.023, 30.527, 36.695, 45.146, 56.77, 73.005, 96.421, 130.93", \
          "21.941, 26.374, 30.063, 35.162, 42.128, 51.585, 64.367, 81.81, 106.38, 141.88", \
          "25.953, 30.925, 35.071, 40.819, 48.69, 59.362, 73.657, 92.813, 119.14, 156.29", \
          "31.233, 36.778, 41.396, 47.811, 56.635, 68.65, 84.741, 106.11, 134.93, 174.59", \
          "38.458, 44.645, 49.765, 56.87, 66.67, 80.096, 98.187, 122.22, 154.32, 197.61" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.6675, 6.1616, 7.5309, 9.6042, 12.754, 17.559, 24.854, 35.884, 52.704, 78.367", \
          "5.704, 7.2927, 8.7189, 10.85, 14.053, 18.905, 26.237, 37.294, 54.135, 79.812", \
          "6.785, 8.5551, 10.095, 12.343, 15.66, 20.61, 28.022, 39.142, 56.028, 81.737", \
          "8.2569, 10.446, 12.266, 14.821, 18.446, 23.683, 31.338, 42.65, 59.682, 85.497", \
          "9.059, 11.592, 13.655, 16.49, 20.415, 25.944, 33.861, 45.388, 62.588, 88.528", \
          "9.8201, 12.797, 15.188, 18.419, 22.785, 28.77, 37.113, 49.008, 66.505, 92.671", \
          "10.469, 13.989, 16.795, 20.547, 25.528, 32.183, 41.193, 53.693, 71.701, 98.271", \
          "10.938, 15.099, 18.409, 22.813, 28.598, 36.187, 46.189, 59.649, 78.516, 105.8", \
          "11.155, 16.049, 19.935, 25.097, 31.857, 40.64, 52.002, 66.878, 87.1, 115.57", \
          "11.058, 16.808, 21.351, 27.377, 35.264, 45.492, 58.61, 75.461, 97.727, 128.11" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "8.4877, 12.646, 16.473, 22.283, 31.127, 44.639, 65.17, 96.228, 143.61, 215.9", \
          "9.9097, 14.11, 17.957, 23.784, 32.643, 46.166, 66.704, 97.768, 145.15, 217.45", \
          "11.633, 15.944, 19.848, 25.725, 34.627, 48.183, 68.746, 99.828, 147.22, 219.53", \
          "14.579, 19.213, 23.296, 29.343, 38.393, 52.07, 72.726, 103.87, 151.32, 223.65", \
          "16.667, 21.612, 25.881, 32.114, 41.336, 55.158, 75.928, 107.16, 154.67, 227.05", \
          "19.245, 24.635, 29.19, 35.726, 45.238, 59.319, 80.299, 111.69, 159.31, 231.78", \
          "22.402, 28.38, 33.346, 40.343, 50.326, 64.845, 86.198, 117.89, 165.73, 238.36", \
          "26.316, 33.015, 38.529, 46.185, 56.89, 72.126, 94.123, 126.34, 174.6, 247.53", \
          "31.175, 38.671, 44.848, 53.36, 65.079, 81.4, 104.44, 137.57, 186.57, 260.07", \
          "37.441, 45.761, 52.681, 62.228, 75.276, 93.145, 117.79, 152.43, 202.72, 277.25" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.5472, 8.6654, 11.536, 15.894, 22.53, 32.669, 48.074, 71.379, 106.93, 161.18", \
          "6.2945, 9.4162, 12.288, 16.648, 23.285, 33.424, 48.829, 72.135, 107.68, 161.93", \
          "7.2869, 10.42, 13.297, 17.66, 24.3, 34.441, 49.849, 73.155, 108.71, 162.95", \
          "9.214, 12.39, 15.285, 19.664, 26.317, 36.467, 51.88, 75.191, 110.75, 164.99", \
          "10.757, 13.988, 16.908, 21.307, 27.976, 38.138, 53.56, 76.877, 112.43, 166.69", \
          "12.852, 16.186, 19.154, 23.593, 30.292, 40.478, 55.917, 79.246, 114.81, 169.07", \
          "15.653, 19.182, 22.24, 26.756, 33.517, 43.749, 59.221, 82.572, 118.15, 172.42", \
          "19.363, 23.252, 26.481, 31.144, 38.024, 48.347, 63.884, 87.282, 122.9, 177.19", \
          "24.082, 28.606, 32.147, 37.085, 44.19, 54.687, 70.353, 93.841, 129.52, 183.85", \
          "29.967, 35.579, 39.681, 45.128, 52.659, 63.492, 79.407, 103.07, 138.87, 193.29" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "0.24037, 0.24063, 0.24088, 0.24126, 0.24183, 0.24271, 0.24404, 0.24606, 0.24914, 0.25384", \
          "0.23978, 0.24002, 0.24024, 0.24058, 0.24112, 0.24196, 0.24325, 0.24523, 0.24828, 0.25296", \
          "0.23956, 0.23971, 0.23986, 0.24011, 0.24054, 0.24127, 0.24244, 0.24432, 0.24728, 0.25188", \
          "0.24075, 0.24061, 0.24053, 0.24049, 0.24056, 0.24088, 0.24164, 0.24313, 0.24574, 0.25007", \
          "0.24306, 0.24261, 0.24229, 0.24192, 0.24159, 0.24145, 0.24172, 0.24273, 0.24493, 0.2489", \
          "0.24787, 0.24694, 0.24622, 0.24534, 0.24435, 0.24343, 0.24285, 0.24302, 0.24443, 0.24775", \
          "0.25694, 0.25533, 0.25403, 0.25236, 0.25036, 0.24818, 0.24619, 0.2449, 0.24493, 0.24704", \
          "0.27308, 0.27053, 0.26844, 0.26566, 0.26216, 0.25808, 0.25386, 0.25016, 0.2478, 0.24774", \
          "0.29979, 0.2961, 0.29301, 0.2888, 0.28332, 0.27661, 0.26913, 0.26173, 0.2555, 0.25176", \
          "0.34257, 0.3376, 0.33334, 0.32743, 0.31949, 0.30938, 0.29745, 0.28469, 0.27248, 0.26269" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "-0.023092, -0.022884, -0.022691, -0.022399, -0.021954, -0.021272, -0.020236, -0.018667, -0.016271, -0.012615", \
          "-0.023603, -0.023417, -0.023243, -0.022973, -0.022553, -0.0219, -0.020891, -0.019347, -0.016972, -0.013333", \
          "-0.023884, -0.023764, -0.02364, -0.023433, -0.023089, -0.022519, -0.021593, -0.020125, -0.017816, -0.014229", \
          "-0.023282, -0.023369, -0.023409, -0.023414, -0.023326, -0.023044, -0.022415, -0.021227, -0.019162, -0.015773", \
          "-0.02184, -0.022145, -0.022362, -0.022598, -0.022796, -0.022844, -0.022565, -0.021714, -0.019953, -0.016815", \
          "-0.018699, -0.019344, -0.01984, -0.020447, -0.021115, -0.021722, -0.022051, -0.021805, -0.020599, -0.017932", \
          "-0.012625, -0.013763, -0.014671, -0.01584, -0.017238, -0.01874, -0.020077, -0.02087, -0.020653, -0.018849", \
          "-0.0016792, -0.0034827, -0.004961, -0.006925, -0.0093907, -0.012249, -0.015183, -0.017697, -0.019188, -0.018933", \
          "0.016584, 0.013967, 0.011774, 0.0087889, 0.0049054, 0.00016549, -0.0050954, -0.010254, -0.014511, -0.016891", \
          "0.045986, 0.042446, 0.039424, 0.03522, 0.029585, 0.022412, 0.013974, 0.004979, -0.0035515, -0.010251" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.5021, 7.4639, 9.2531, 11.956, 16.057, 22.308, 31.795, 46.139, 68.011, 101.38", \
          "7.5579, 9.7781, 11.717, 14.567, 18.801, 25.164, 34.739, 49.148, 71.067, 104.47", \
          "9.5055, 12.148, 14.359, 17.5, 22.02, 28.642, 38.432, 53.008, 75.053, 108.55", \
          "12.187, 15.573, 18.317, 22.085, 27.289, 34.595, 45.009, 60.11, 82.57, 116.38", \
          "13.887, 17.759, 20.876, 25.114, 30.876, 38.795, 49.82, 65.474, 88.401, 122.57", \
          "15.937, 20.354, 23.899, 28.7, 35.17, 43.924, 55.845, 72.37, 96.077, 130.89", \
          "18.503, 23.524, 27.54, 32.974, 40.278, 50.085, 63.228, 81.041, 105.99, 141.89", \
          "21.869, 27.572, 32.102, 38.223, 46.457, 57.504, 72.204, 91.8, 118.61, 156.27", \
          "26.356, 32.848, 37.938, 44.781, 53.99, 66.383, 82.886, 104.73, 134.11, 174.41", \
          "32.554, 40.019, 45.75, 53.376, 63.601, 77.398, 95.87, 120.37, 153.07, 197.1" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "4.6177, 6.1445, 7.5344, 9.6312, 12.809, 17.648, 24.988, 36.081, 52.994, 78.796", \
          "6.2259, 7.9965, 9.5326, 11.777, 15.091, 20.048, 27.481, 38.644, 55.608, 81.446", \
          "7.6037, 9.7706, 11.568, 14.096, 17.693, 22.911, 30.564, 41.9, 58.995, 84.927", \
          "9.1826, 12.054, 14.362, 17.495, 21.759, 27.652, 35.928, 47.794, 65.312, 91.565", \
          "9.9781, 13.318, 15.985, 19.572, 24.377, 30.866, 39.743, 52.16, 70.147, 96.771", \
          "10.757, 14.632, 17.718, 21.851, 27.339, 34.636, 44.386, 57.659, 76.422, 103.69", \
          "11.534, 16.015, 19.57, 24.324, 30.622, 38.932, 49.862, 64.387, 84.367, 112.72", \
          "12.354, 17.536, 21.616, 27.06, 34.269, 43.776, 56.196, 72.438, 94.23, 124.31", \
          "13.265, 19.279, 23.951, 30.144, 38.329, 49.143, 63.286, 81.674, 105.94, 138.58", \
          "14.369, 21.432, 26.808, 33.844, 43.081, 55.284, 71.315, 92.215, 119.63, 155.86" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "6.9442, 11.1, 14.924, 20.729, 29.566, 43.067, 63.58, 94.613, 141.95, 214.18", \
          "8.3317, 12.54, 16.386, 22.21, 31.061, 44.573, 65.094, 96.132, 143.47, 215.71", \
          "9.996, 14.34, 18.249, 24.127, 33.022, 46.565, 67.11, 98.164, 145.52, 217.76", \
          "12.81, 17.539, 21.648, 27.705, 36.751, 50.413, 71.046, 102.16, 149.56, 221.83", \
          "14.793, 19.884, 24.198, 30.452, 39.673, 53.478, 74.221, 105.42, 152.87, 225.18", \
          "17.239, 22.836, 27.465, 34.04, 43.558, 57.618, 78.562, 109.91, 157.47, 229.86", \
          "20.245, 26.499, 31.575, 38.638, 48.639, 63.135, 84.44, 116.07, 163.84, 236.37", \
          "24.005, 31.047, 36.715, 44.475, 55.219, 70.433, 92.365, 124.5, 172.65, 245.47", \
          "28.732, 36.627, 43.006, 51.672, 63.465, 79.773, 102.73, 135.73, 184.58, 257.93", \
          "34.915, 43.675, 50.842, 60.602, 73.78, 91.663, 116.21, 150.67, 200.75, 275.06" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "5.6429, 8.7692, 11.646, 16.012, 22.66, 32.816, 48.248, 71.592, 107.2, 161.54", \
          "6.8257, 9.9881, 12.881, 17.261, 23.92, 34.084, 49.521, 72.87, 108.48, 162.82", \
          "8.2684, 11.526, 14.465, 18.885, 25.576, 35.765, 51.22, 74.581, 110.2, 164.55", \
          "10.768, 14.301, 17.384, 21.938, 28.742, 39.021, 54.543, 77.953, 113.61, 167.98", \
          "12.573, 16.367, 19.601, 24.301, 31.236, 41.624, 57.23, 80.701, 116.4, 170.8", \
          "14.845, 19.01, 22.476, 27.414, 34.573, 45.154, 60.914, 84.501, 120.29, 174.74", \
          "17.701, 22.35, 26.149, 31.451, 38.973, 49.885, 65.921, 89.722, 125.67, 180.24", \
          "21.349, 26.588, 30.828, 36.654, 44.736, 56.192, 72.706, 96.896, 133.14, 187.93", \
          "26.023, 31.906, 36.681, 43.188, 52.063, 64.349, 81.645, 106.5, 143.28, 198.48", \
          "32.226, 38.769, 44.141, 51.474, 61.396, 74.879, 93.392, 119.37, 157.09, 213.03" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "0.19735, 0.19795, 0.1985, 0.19933, 0.2006, 0.20253, 0.20548, 0.20993, 0.21673, 0.22711", \
          "0.19521, 0.19578, 0.19631, 0.19711, 0.19835, 0.20024, 0.20313, 0.20753, 0.21428, 0.22461", \
          "0.19313, 0.19363, 0.19409, 0.19482, 0.19595, 0.19771, 0.20045, 0.2047, 0.21129, 0.22148", \
          "0.19122, 0.1915, 0.19179, 0.19225, 0.19304, 0.19436, 0.1966, 0.20029, 0.20632, 0.216", \
          "0.19146, 0.19152, 0.19161, 0.1918, 0.19221, 0.19306, 0.19472, 0.19777, 0.20314, 0.2122", \
          "0.19393, 0.19364, 0.19342, 0.19319, 0.19301, 0.19309, 0.19379, 0.19574, 0.19995, 0.20788", \
          "0.20053, 0.19974, 0.19909, 0.19823, 0.19718, 0.19608, 0.19528, 0.19545, 0.19771, 0.20367", \
          "0.21426, 0.21281, 0.21157, 0.20985, 0.20758, 0.20479, 0.20177, 0.19921, 0.19833, 0.20098", \
          "0.23892, 0.23667, 0.23472, 0.23194, 0.22814, 0.22315, 0.21714, 0.21073, 0.20518, 0.20265", \
          "0.28029, 0.27716, 0.27439, 0.27041, 0.2648, 0.25717, 0.2474, 0.23592, 0.22388, 0.21367" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.18019, 0.417, 0.635, 0.966, 1.47, 2.24, 3.41, 5.18, 7.88, 12");
          values ( \
          "-0.028089, -0.027765, -0.027467, -0.027013, -0.026322, -0.025264, -0.023656, -0.021221, -0.017505, -0.011834", \
          "-0.028867, -0.028571, -0.028294, -0.027868, -0.027208, -0.026184, -0.024609, -0.022205, -0.018515, -0.012864", \
          "-0.029419, -0.029202, -0.028987, -0.028638, -0.02807, -0.027148, -0.025675, -0.023364, -0.019753, -0.014166", \
          "-0.029101, -0.029138, -0.029123, -0.029032, -0.028777, -0.028207, -0.027096, -0.025125, -0.021813, -0.016468", \
          "-0.027689, -0.027992, -0.028192, -0.028383, -0.028476, -0.028309, -0.027625, -0.026067, -0.023124, -0.018086", \
          "-0.024345, -0.025063, -0.025603, -0.026247, -0.026914, -0.027429, -0.027486, -0.026665, -0.024401, -0.019937", \
          "-0.017623, -0.018942, -0.019985, -0.021314, -0.022873, -0.024479, -0.025766, -0.026214, -0.025155, -0.021744", \
          "-0.0052488, -0.0073797, -0.0091194, -0.011418, -0.014279, -0.01754, -0.020776, -0.023324, -0.024349, -0.022828", \
          "0.015657, 0.012533, 0.009922, 0.0063767, 0.0017865, -0.0037705, -0.0098456, -0.015619, -0.02002, -0.021714", \
          "0.049568, 0.045319, 0.041695, 0.036664, 0.029936, 0.02141, 0.011459, 0.0010042, -0.0086106, -0.015574" \
          );
        }
      }
    }
  }

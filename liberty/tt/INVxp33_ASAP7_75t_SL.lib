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
    cell_leakage_power : 1152.8;
    leakage_power () {
      when : "!A";
      value : 961.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1344.3;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.26366;
      rise_capacitance : 0.26656;
      fall_capacitance : 0.26076;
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
        cell_rise (delay_template_10x11) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.5233, 5.3692, 6.6461, 8.586, 11.524, 15.955, 22.782, 33.148, 48.824, 72.821, 109.3", \
          "5.8953, 6.8409, 8.2269, 10.277, 13.316, 17.833, 24.729, 35.147, 50.86, 74.883, 111.38", \
          "7.2364, 8.341, 9.9163, 12.175, 15.426, 20.138, 27.203, 37.755, 53.569, 77.666, 114.21", \
          "9.1031, 10.473, 12.39, 15.066, 18.787, 23.986, 31.519, 42.478, 58.619, 82.966, 119.7", \
          "10.307, 11.844, 13.985, 16.955, 21.038, 26.648, 34.617, 45.988, 62.485, 87.122, 124.07", \
          "11.781, 13.502, 15.894, 19.2, 23.721, 29.864, 38.444, 50.44, 67.516, 92.649, 129.99", \
          "13.652, 15.576, 18.239, 21.913, 26.927, 33.711, 43.086, 55.965, 73.926, 99.872, 137.89", \
          "16.134, 18.288, 21.247, 25.314, 30.862, 38.368, 48.704, 62.748, 81.984, 109.2, 148.36", \
          "19.47, 21.892, 25.181, 29.662, 35.758, 44.02, 55.419, 70.861, 91.772, 120.81, 161.74", \
          "24.101, 26.858, 30.536, 35.477, 42.146, 51.179, 63.692, 80.703, 103.67, 135.17, 178.71" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.0444, 4.7768, 5.8807, 7.5551, 10.088, 13.905, 19.784, 28.707, 42.199, 62.852, 94.247", \
          "5.1687, 6.0106, 7.2359, 9.0346, 11.684, 15.6, 21.56, 30.545, 44.081, 64.765, 96.182", \
          "6.0872, 7.1019, 8.5354, 10.568, 13.457, 17.598, 23.754, 32.897, 46.553, 67.324, 98.802", \
          "7.0078, 8.3068, 10.111, 12.602, 16.016, 20.708, 27.402, 37.016, 51.057, 72.125, 103.82", \
          "7.3878, 8.8643, 10.91, 13.719, 17.531, 22.681, 29.868, 39.957, 54.412, 75.821, 107.78", \
          "7.6766, 9.3483, 11.661, 14.833, 19.12, 24.859, 32.73, 43.529, 58.652, 80.64, 113.06", \
          "7.8569, 9.7419, 12.343, 15.908, 20.729, 27.166, 35.914, 47.705, 63.836, 86.765, 119.98", \
          "7.9143, 10.041, 12.956, 16.94, 22.332, 29.548, 39.346, 52.428, 69.995, 94.376, 128.91", \
          "7.8313, 10.239, 13.503, 17.931, 23.909, 31.936, 42.881, 57.49, 76.917, 103.36, 139.92", \
          "7.5825, 10.342, 14.02, 18.94, 25.532, 34.382, 46.521, 62.824, 84.499, 113.68, 153.2" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.6188, 8.4574, 11.253, 15.525, 22.022, 31.845, 47.003, 70.035, 104.88, 158.22, 239.33", \
          "7.9001, 9.7455, 12.547, 16.824, 23.325, 33.151, 48.31, 71.344, 106.19, 159.54, 240.64", \
          "9.6276, 11.493, 14.314, 18.606, 25.118, 34.953, 50.119, 73.156, 108, 161.35, 242.46", \
          "12.923, 14.86, 17.745, 22.094, 28.65, 38.519, 53.709, 76.764, 111.62, 164.98, 246.09", \
          "15.52, 17.537, 20.5, 24.917, 31.53, 41.441, 56.664, 79.741, 114.62, 167.98, 249.1", \
          "19.006, 21.159, 24.257, 28.797, 35.514, 45.506, 60.79, 83.911, 118.82, 172.2, 253.34", \
          "23.641, 26.01, 29.333, 34.089, 40.992, 51.135, 66.535, 89.74, 124.7, 178.13, 259.29", \
          "29.813, 32.509, 36.191, 41.307, 48.539, 58.956, 74.575, 97.942, 133.02, 186.53, 267.75", \
          "37.882, 41.03, 45.239, 50.918, 58.693, 69.588, 85.601, 109.27, 144.56, 198.23, 279.55", \
          "48.599, 52.326, 57.262, 63.775, 72.411, 84.109, 100.82, 125.04, 160.75, 214.71, 296.24" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.3295, 6.8097, 9.0605, 12.5, 17.73, 25.638, 37.841, 56.384, 84.435, 127.38, 192.68", \
          "6.569, 8.0542, 10.309, 13.752, 18.985, 26.895, 39.1, 57.643, 85.695, 128.64, 193.94", \
          "8.2522, 9.7527, 12.021, 15.475, 20.717, 28.633, 40.842, 59.389, 87.443, 130.39, 195.69", \
          "11.495, 13.052, 15.371, 18.867, 24.141, 32.082, 44.309, 62.867, 90.93, 133.89, 199.18", \
          "14.074, 15.699, 18.08, 21.629, 26.946, 34.918, 47.168, 65.742, 93.815, 136.78, 202.08", \
          "17.558, 19.302, 21.797, 25.446, 30.842, 38.875, 51.17, 69.776, 97.871, 140.85, 206.16", \
          "22.208, 24.159, 26.855, 30.684, 36.23, 44.379, 56.76, 75.427, 103.56, 146.57, 211.9", \
          "28.398, 30.687, 33.728, 37.879, 43.7, 52.068, 64.616, 83.403, 111.62, 154.69, 220.06", \
          "36.424, 39.229, 42.824, 47.517, 53.822, 62.587, 75.447, 94.462, 122.84, 166.02, 231.47", \
          "46.89, 50.437, 54.876, 60.449, 67.58, 77.055, 90.491, 109.94, 138.63, 182.03, 247.63" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x11) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.11377, 0.11377, 0.11379, 0.11382, 0.11389, 0.11402, 0.11423, 0.11456, 0.11508, 0.11588, 0.11711", \
          "0.11691, 0.1167, 0.11647, 0.11623, 0.11602, 0.11589, 0.11588, 0.11605, 0.11644, 0.11714, 0.1183", \
          "0.12402, 0.12332, 0.12249, 0.12156, 0.12063, 0.11981, 0.11918, 0.11884, 0.11884, 0.11926, 0.12021", \
          "0.144, 0.1422, 0.13992, 0.13722, 0.13428, 0.13139, 0.12877, 0.1267, 0.12531, 0.12467, 0.12485", \
          "0.16398, 0.16133, 0.15788, 0.15366, 0.14889, 0.14396, 0.13925, 0.13525, 0.13223, 0.13029, 0.1295", \
          "0.19502, 0.19136, 0.18648, 0.18029, 0.17299, 0.16508, 0.15711, 0.14993, 0.14409, 0.1398, 0.13721", \
          "0.24205, 0.23728, 0.23076, 0.22222, 0.21173, 0.1998, 0.18709, 0.17497, 0.16446, 0.1561, 0.15023", \
          "0.3124, 0.30651, 0.29828, 0.28716, 0.27293, 0.25595, 0.23685, 0.21747, 0.1996, 0.1844, 0.17275", \
          "0.41441, 0.40748, 0.39761, 0.38391, 0.36574, 0.34305, 0.3161, 0.28705, 0.2585, 0.23259, 0.2113", \
          "0.56259, 0.55475, 0.5434, 0.52727, 0.50521, 0.47651, 0.44061, 0.39956, 0.35649, 0.3147, 0.27798" \
          );
        }
        fall_power (power_template_10x11) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.631, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.018658, -0.018631, -0.018582, -0.018492, -0.018341, -0.018094, -0.017696, -0.017075, -0.016124, -0.014658, -0.012423", \
          "-0.016311, -0.016504, -0.016713, -0.016908, -0.01704, -0.017052, -0.016877, -0.016432, -0.015612, -0.014241, -0.012072", \
          "-0.010253, -0.010942, -0.011763, -0.012661, -0.013532, -0.014253, -0.014714, -0.014789, -0.014369, -0.013294, -0.011334", \
          "0.007772, 0.0059486, 0.0036499, 0.00093631, -0.0019892, -0.0048307, -0.0073281, -0.0091692, -0.010169, -0.010183, -0.009016", \
          "0.026201, 0.023509, 0.02002, 0.015752, 0.010944, 0.0060172, 0.0013762, -0.0024385, -0.0051053, -0.0064487, -0.0062761", \
          "0.055137, 0.051409, 0.046446, 0.04016, 0.032765, 0.024791, 0.016814, 0.0097449, 0.0041885, 0.00044849, -0.001227", \
          "0.099256, 0.094398, 0.087765, 0.079076, 0.068411, 0.056316, 0.043498, 0.031366, 0.021031, 0.01312, 0.0080984", \
          "0.16556, 0.15955, 0.15117, 0.13983, 0.12535, 0.10809, 0.088714, 0.069163, 0.051293, 0.036377, 0.025438", \
          "0.26195, 0.25489, 0.24482, 0.23084, 0.21233, 0.18922, 0.16181, 0.13236, 0.10356, 0.077684, 0.056876", \
          "0.40221, 0.39421, 0.38262, 0.36616, 0.34366, 0.3144, 0.27785, 0.2361, 0.19244, 0.15031, 0.11371" \
          );
        }
      }
    }
  }

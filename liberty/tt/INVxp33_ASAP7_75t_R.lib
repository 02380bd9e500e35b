  cell (INVxp33_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 12.384;
    leakage_power () {
      when : "!A";
      value : 11.802;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 12.967;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.24011;
      rise_capacitance : 0.24049;
      fall_capacitance : 0.23973;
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
        cell_rise (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "6.8501, 7.9701, 9.683, 12.283, 16.247, 22.363, 31.628, 45.94, 67.765, 101.42, 152.94", \
          "8.8346, 10.066, 11.904, 14.629, 18.709, 24.924, 34.266, 48.637, 70.504, 104.19, 155.73", \
          "11.226, 12.686, 14.79, 17.798, 22.155, 28.618, 38.162, 52.69, 74.671, 108.43, 160.03", \
          "14.577, 16.503, 19.191, 22.871, 27.938, 35.092, 45.241, 60.267, 82.628, 116.67, 168.46", \
          "16.601, 18.867, 22.003, 26.234, 31.929, 39.745, 50.515, 66.085, 88.881, 123.25, 175.28", \
          "18.867, 21.536, 25.22, 30.156, 36.703, 45.475, 57.204, 73.665, 97.212, 132.18, 184.65", \
          "21.446, 24.574, 28.894, 34.674, 42.295, 52.356, 65.476, 83.326, 108.11, 144.11, 197.38", \
          "24.515, 28.16, 33.194, 39.939, 48.838, 60.528, 75.544, 95.441, 122.2, 159.95, 214.62", \
          "28.283, 32.506, 38.322, 46.117, 56.43, 70.009, 87.384, 110.05, 139.71, 180.22, 237.27", \
          "33.182, 38.084, 44.787, 53.733, 65.573, 81.241, 101.37, 127.55, 161.22, 205.9, 266.83", \
          "36.762, 42.126, 49.413, 59.086, 71.864, 88.804, 110.67, 139.16, 175.69, 223.56, 287.64", \
          "41.033, 46.925, 54.863, 65.32, 79.074, 97.312, 120.95, 151.92, 191.63, 243.25, 311.27" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "6.1021, 7.0499, 8.4972, 10.691, 14.032, 19.183, 26.981, 39.025, 57.388, 85.701, 129.05", \
          "7.9432, 9.0007, 10.572, 12.891, 16.35, 21.603, 29.482, 41.587, 59.994, 88.338, 131.7", \
          "10.119, 11.395, 13.225, 15.823, 19.559, 25.064, 33.151, 45.419, 63.947, 92.376, 135.8", \
          "13.103, 14.814, 17.193, 20.433, 24.86, 31.051, 39.749, 52.529, 71.451, 100.17, 143.8", \
          "14.877, 16.898, 19.69, 23.444, 28.467, 35.298, 44.611, 57.942, 77.312, 106.38, 150.26", \
          "16.846, 19.233, 22.524, 26.925, 32.739, 40.478, 50.723, 64.94, 85.073, 114.75, 159.1", \
          "19.074, 21.88, 25.745, 30.909, 37.704, 46.639, 58.207, 73.779, 95.153, 125.89, 171.06", \
          "21.721, 25, 29.514, 35.545, 43.488, 53.904, 67.232, 84.756, 108.06, 140.55, 187.17", \
          "24.969, 28.789, 34.022, 40.999, 50.201, 62.304, 77.771, 97.869, 123.95, 159.16, 208.18", \
          "29.197, 33.667, 39.73, 47.759, 58.326, 72.272, 90.191, 113.47, 143.29, 182.51, 235.36", \
          "32.289, 37.21, 43.83, 52.535, 63.946, 79.014, 98.449, 123.79, 156.22, 198.45, 254.36", \
          "35.981, 41.422, 48.672, 58.116, 70.416, 86.631, 107.62, 135.13, 170.42, 216.13, 275.81" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "8.3922, 10.696, 14.248, 19.679, 28.006, 40.9, 60.474, 90.748, 136.94, 208.19, 317.27", \
          "9.7296, 12.055, 15.628, 21.075, 29.415, 42.318, 61.898, 92.177, 138.37, 209.62, 318.71", \
          "11.658, 14.048, 17.682, 23.181, 31.562, 44.496, 64.099, 94.393, 140.6, 211.86, 320.95", \
          "15.05, 17.639, 21.469, 27.145, 35.674, 48.723, 68.41, 98.764, 145.01, 216.3, 325.41", \
          "17.512, 20.301, 24.342, 30.217, 38.919, 52.109, 71.901, 102.33, 148.63, 219.95, 329.09", \
          "20.595, 23.682, 28.053, 34.259, 43.262, 56.707, 76.696, 107.27, 153.68, 225.07, 334.25", \
          "24.402, 27.9, 32.758, 39.483, 48.988, 62.877, 83.221, 114.07, 160.67, 232.2, 341.48", \
          "29.122, 33.147, 38.675, 46.168, 56.467, 71.105, 92.081, 123.43, 170.41, 242.21, 351.67", \
          "34.927, 39.563, 45.926, 54.454, 65.914, 81.728, 103.76, 136, 183.66, 255.96, 365.78", \
          "42.299, 47.593, 54.922, 64.749, 77.799, 95.366, 119.1, 152.85, 201.73, 274.97, 385.46", \
          "47.551, 53.227, 61.149, 71.826, 85.992, 104.88, 129.98, 165.03, 215, 289.1, 400.24", \
          "53.698, 59.743, 68.257, 79.826, 95.223, 115.66, 142.44, 179.16, 230.6, 305.9, 417.95" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "6.5368, 8.3375, 11.114, 15.358, 21.865, 31.939, 47.234, 70.888, 106.98, 162.65, 247.88", \
          "7.716, 9.539, 12.335, 16.596, 23.116, 33.2, 48.501, 72.16, 108.26, 163.93, 249.16", \
          "9.4017, 11.288, 14.144, 18.456, 25.016, 35.132, 50.455, 74.13, 110.24, 165.91, 251.16", \
          "12.344, 14.413, 17.455, 21.936, 28.639, 38.868, 54.274, 78.009, 114.16, 169.86, 255.12", \
          "14.476, 16.72, 19.951, 24.617, 31.484, 41.849, 57.358, 81.169, 117.37, 173.11, 258.4", \
          "17.16, 19.653, 23.171, 28.133, 35.278, 45.883, 61.582, 85.535, 121.84, 177.65, 262.98", \
          "20.52, 23.34, 27.26, 32.668, 40.262, 51.276, 67.311, 91.528, 128.02, 183.97, 269.4", \
          "24.782, 27.999, 32.445, 38.484, 46.759, 58.442, 75.061, 99.755, 136.61, 192.82, 278.44", \
          "30.186, 33.839, 38.907, 45.754, 54.982, 67.676, 85.241, 110.76, 148.26, 204.96, 290.92", \
          "37.284, 41.382, 47.132, 54.942, 65.41, 79.547, 98.578, 125.45, 164.09, 221.69, 308.3", \
          "42.467, 46.815, 52.966, 61.381, 72.686, 87.87, 108.04, 136.05, 175.69, 234.09, 321.32", \
          "48.633, 53.215, 59.758, 68.787, 80.987, 97.357, 118.9, 148.34, 189.29, 248.8, 336.9" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "0.10788, 0.10795, 0.10805, 0.10822, 0.10847, 0.10886, 0.10945, 0.11036, 0.11176, 0.11392, 0.11722", \
          "0.10752, 0.10758, 0.10769, 0.10784, 0.10809, 0.10846, 0.10904, 0.10995, 0.11134, 0.11349, 0.11678", \
          "0.10712, 0.10717, 0.10726, 0.10739, 0.10761, 0.10796, 0.1085, 0.10937, 0.11073, 0.11285, 0.11612", \
          "0.10679, 0.10681, 0.10685, 0.10692, 0.10705, 0.10729, 0.10772, 0.10846, 0.1097, 0.11172, 0.11491", \
          "0.10692, 0.1069, 0.10689, 0.10689, 0.10692, 0.10705, 0.10733, 0.10793, 0.10903, 0.11091, 0.114", \
          "0.10755, 0.10748, 0.10738, 0.10727, 0.10716, 0.10708, 0.10714, 0.10748, 0.10832, 0.10998, 0.11286", \
          "0.10911, 0.10897, 0.10876, 0.10848, 0.10814, 0.10777, 0.10746, 0.10737, 0.10777, 0.10901, 0.11153", \
          "0.1123, 0.11204, 0.11168, 0.11117, 0.11051, 0.1097, 0.10883, 0.10808, 0.10776, 0.10827, 0.11014", \
          "0.11795, 0.11757, 0.11702, 0.11623, 0.11515, 0.11376, 0.11213, 0.11041, 0.10897, 0.10831, 0.10908", \
          "0.1274, 0.12688, 0.1261, 0.12499, 0.12343, 0.12132, 0.1187, 0.11566, 0.11262, 0.11016, 0.1091", \
          "0.13529, 0.13468, 0.13378, 0.13246, 0.13059, 0.12803, 0.12474, 0.12078, 0.11656, 0.1127, 0.11016", \
          "0.14541, 0.14471, 0.14368, 0.14216, 0.13998, 0.13694, 0.13295, 0.12799, 0.12242, 0.11688, 0.11248" \
          );
        }
        fall_power (power_template_12x11) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.253, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "-0.017793, -0.017721, -0.017609, -0.017438, -0.017176, -0.01677, -0.016152, -0.015196, -0.013737, -0.011484, -0.008035", \
          "-0.018137, -0.018068, -0.017961, -0.017796, -0.017542, -0.017144, -0.016537, -0.01559, -0.01414, -0.011895, -0.0084512", \
          "-0.018532, -0.018473, -0.018379, -0.018233, -0.018001, -0.017632, -0.017056, -0.016141, -0.014719, -0.0125, -0.0090758", \
          "-0.018888, -0.018859, -0.018809, -0.018721, -0.018568, -0.018295, -0.017825, -0.017024, -0.015708, -0.013582, -0.010233", \
          "-0.018832, -0.018835, -0.018831, -0.018807, -0.018738, -0.018572, -0.018225, -0.017556, -0.016369, -0.014358, -0.011105", \
          "-0.018342, -0.018394, -0.018461, -0.018538, -0.018605, -0.018613, -0.018474, -0.018034, -0.017077, -0.015278, -0.012203", \
          "-0.017041, -0.017164, -0.017335, -0.017559, -0.01783, -0.01811, -0.018301, -0.018242, -0.017679, -0.016256, -0.013507", \
          "-0.014338, -0.014555, -0.014867, -0.015295, -0.015854, -0.016528, -0.01722, -0.01776, -0.017849, -0.017075, -0.014912", \
          "-0.0094719, -0.0098033, -0.010288, -0.010971, -0.011899, -0.013094, -0.014476, -0.015888, -0.016974, -0.01725, -0.016083", \
          "-0.0012903, -0.0017501, -0.0024309, -0.0034088, -0.0047743, -0.0066121, -0.0088825, -0.011478, -0.014006, -0.015902, -0.016366", \
          "0.0055628, 0.0050259, 0.0042263, 0.0030674, 0.0014276, -0.00082337, -0.0036867, -0.0071086, -0.010697, -0.013851, -0.015653", \
          "0.014361, 0.013748, 0.012831, 0.011491, 0.0095729, 0.0068945, 0.0034018, -0.00092723, -0.0057271, -0.010384, -0.013858" \
          );
        }
      }
    }
  }

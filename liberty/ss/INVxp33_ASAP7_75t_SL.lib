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
    cell_leakage_power : 7722.4;
    leakage_power () {
      when : "!A";
      value : 4525.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 10919;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.24864;
      rise_capacitance : 0.25110;
      fall_capacitance : 0.24617;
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
        cell_rise (delay_template_11x11) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480");
          index_2 ("0.167, 0.256, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "6.5157, 7.7254, 9.5725, 12.372, 16.652, 23.26, 33.215, 48.598, 72.062, 108.11, 163.51", \
          "7.8123, 9.1126, 11.059, 13.956, 18.326, 25.009, 35.023, 50.451, 73.946, 110.02, 165.43", \
          "9.3689, 10.845, 12.997, 16.114, 20.699, 27.578, 37.75, 53.303, 76.89, 113.03, 168.48", \
          "11.518, 13.319, 15.881, 19.478, 24.584, 31.984, 42.621, 58.566, 82.457, 118.82, 174.44", \
          "12.848, 14.867, 17.72, 21.683, 27.222, 35.093, 46.189, 62.551, 86.787, 123.42, 179.23", \
          "14.403, 16.671, 19.863, 24.268, 30.361, 38.883, 50.66, 67.684, 92.499, 129.6, 185.77", \
          "16.283, 18.829, 22.398, 27.307, 34.061, 43.413, 56.13, 74.145, 99.889, 137.79, 194.61", \
          "18.672, 21.53, 25.515, 30.978, 38.479, 48.823, 62.753, 82.159, 109.32, 148.54, 206.46", \
          "21.781, 24.996, 29.437, 35.49, 43.783, 55.219, 70.575, 91.762, 120.91, 162.13, 221.87", \
          "26.005, 29.654, 34.624, 41.321, 50.449, 63.038, 79.973, 103.29, 135.05, 179.14, 241.72", \
          "32.989, 37.297, 43.026, 50.587, 60.753, 74.713, 93.556, 119.62, 155.05, 203.67, 271.19" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480");
          index_2 ("0.167, 0.256, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "5.5465, 6.5153, 7.9908, 10.222, 13.627, 18.878, 26.783, 38.993, 57.614, 86.22, 130.18", \
          "6.7267, 7.7951, 9.3815, 11.724, 15.233, 20.573, 28.548, 40.811, 59.469, 88.102, 132.08", \
          "8.0106, 9.2712, 11.086, 13.677, 17.433, 23.001, 31.164, 43.577, 62.346, 91.058, 135.09", \
          "9.4774, 11.087, 13.35, 16.474, 20.82, 26.987, 35.695, 48.574, 67.709, 96.695, 140.92", \
          "10.182, 12.025, 14.601, 18.125, 22.952, 29.655, 38.893, 52.262, 71.807, 101.12, 145.58", \
          "10.819, 12.925, 15.863, 19.865, 25.301, 32.732, 42.746, 56.885, 77.114, 106.99, 151.89", \
          "11.37, 13.766, 17.104, 21.647, 27.801, 36.148, 47.218, 62.492, 83.807, 114.63, 160.3", \
          "11.836, 14.558, 18.334, 23.466, 30.423, 39.849, 52.262, 69.106, 92.054, 124.42, 171.41", \
          "12.22, 15.313, 19.569, 25.326, 33.128, 43.728, 57.696, 76.518, 101.72, 136.4, 185.52", \
          "12.544, 16.087, 20.898, 27.338, 36.028, 47.858, 63.526, 84.677, 112.78, 150.74, 203.16", \
          "12.871, 17.097, 22.708, 30.065, 39.859, 53.148, 70.847, 94.948, 127.08, 170.08, 228.15" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480");
          index_2 ("0.167, 0.256, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "9.7245, 12.377, 16.459, 22.686, 32.249, 47.055, 69.398, 103.96, 156.68, 237.71, 362.24", \
          "10.966, 13.625, 17.712, 23.944, 33.511, 48.319, 70.664, 105.22, 157.95, 238.98, 363.5", \
          "12.92, 15.599, 19.705, 25.951, 35.53, 50.348, 72.699, 107.26, 159.99, 241.03, 365.55", \
          "16.668, 19.416, 23.588, 29.891, 39.515, 54.367, 76.742, 111.32, 164.07, 245.11, 369.64", \
          "19.639, 22.468, 26.718, 33.089, 42.77, 57.665, 80.072, 114.67, 167.43, 248.48, 373.02", \
          "23.65, 26.615, 31.001, 37.497, 47.283, 62.261, 84.729, 119.37, 172.16, 253.24, 377.79", \
          "29.02, 32.203, 36.819, 43.532, 53.507, 68.639, 91.222, 125.95, 178.8, 259.91, 384.49", \
          "36.228, 39.743, 44.725, 51.804, 62.114, 77.529, 100.33, 135.22, 188.18, 269.38, 394.01", \
          "45.731, 49.707, 55.232, 62.887, 73.753, 89.661, 112.85, 148.05, 201.23, 282.58, 407.31", \
          "58.453, 63.027, 69.307, 77.82, 89.574, 106.32, 130.21, 165.96, 219.56, 301.2, 426.14", \
          "78.846, 84.251, 91.663, 101.58, 114.91, 133.26, 158.6, 195.57, 250.11, 332.45, 457.89" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480");
          index_2 ("0.167, 0.256, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "7.0493, 8.9954, 11.991, 16.559, 23.576, 34.439, 50.832, 76.187, 114.87, 174.33, 265.69", \
          "8.2421, 10.193, 13.192, 17.764, 24.784, 35.649, 52.043, 77.399, 116.09, 175.54, 266.9", \
          "10.129, 12.096, 15.109, 19.693, 26.72, 37.592, 53.991, 79.35, 118.04, 177.49, 268.86", \
          "13.778, 15.802, 18.867, 23.493, 30.555, 41.452, 57.868, 83.239, 121.94, 181.4, 272.76", \
          "16.694, 18.786, 21.914, 26.595, 33.699, 44.629, 61.068, 86.455, 125.16, 184.63, 276", \
          "20.653, 22.865, 26.109, 30.889, 38.075, 49.067, 65.551, 90.97, 129.7, 189.18, 280.57", \
          "25.979, 28.395, 31.84, 36.802, 44.139, 55.249, 71.82, 97.3, 136.07, 195.58, 286.99", \
          "33.147, 35.891, 39.677, 44.959, 52.574, 63.907, 80.643, 106.24, 145.1, 204.67, 296.11", \
          "42.581, 45.817, 50.143, 55.957, 64.054, 75.79, 92.834, 118.66, 157.68, 217.36, 308.88", \
          "55.12, 59.048, 64.184, 70.849, 79.759, 92.211, 109.82, 136.09, 175.42, 235.31, 326.98", \
          "74.942, 79.925, 86.392, 94.573, 105.05, 118.97, 137.81, 165.06, 205.12, 265.54, 357.57" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_11x11) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480");
          index_2 ("0.167, 0.256, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.086243, 0.08622, 0.086212, 0.086234, 0.086304, 0.086447, 0.086692, 0.087095, 0.087726, 0.088709, 0.090228", \
          "0.088193, 0.087934, 0.087668, 0.087433, 0.087266, 0.087209, 0.087299, 0.087585, 0.088134, 0.089059, 0.090538", \
          "0.093215, 0.092458, 0.091599, 0.090725, 0.089926, 0.089293, 0.088912, 0.088828, 0.089104, 0.089836, 0.091182", \
          "0.10678, 0.10509, 0.103, 0.10066, 0.098234, 0.095964, 0.094119, 0.092799, 0.092117, 0.092139, 0.09298", \
          "0.11976, 0.11745, 0.11451, 0.11103, 0.10722, 0.10342, 0.10007, 0.097396, 0.095599, 0.094758, 0.094966", \
          "0.1393, 0.13635, 0.13243, 0.12759, 0.12199, 0.11604, 0.11043, 0.10555, 0.10184, 0.099449, 0.098484", \
          "0.1681, 0.16451, 0.1596, 0.15326, 0.14554, 0.13681, 0.12801, 0.11978, 0.11293, 0.10786, 0.10478", \
          "0.21029, 0.20612, 0.20024, 0.19237, 0.18233, 0.17028, 0.15731, 0.14426, 0.13254, 0.12301, 0.11619", \
          "0.27055, 0.26587, 0.25914, 0.24985, 0.23749, 0.22186, 0.20395, 0.18464, 0.16596, 0.1495, 0.13648", \
          "0.35721, 0.35212, 0.34467, 0.33411, 0.31957, 0.30034, 0.277, 0.25011, 0.22214, 0.19551, 0.17262", \
          "0.50559, 0.50012, 0.492, 0.48024, 0.46351, 0.4404, 0.41074, 0.37408, 0.33276, 0.28983, 0.24939" \
          );
        }
        fall_power (power_template_11x11) {
          index_1 ("3.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480");
          index_2 ("0.167, 0.256, 0.393, 0.602, 0.923, 1.42, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "-0.015213, -0.015204, -0.01516, -0.015058, -0.014865, -0.014529, -0.013991, -0.013136, -0.011814, -0.0097682, -0.0066161", \
          "-0.013453, -0.013687, -0.01391, -0.014074, -0.014124, -0.013995, -0.013618, -0.012883, -0.011646, -0.0096608, -0.0065493", \
          "-0.0086749, -0.0094237, -0.010258, -0.011082, -0.011786, -0.012252, -0.012361, -0.012009, -0.011053, -0.0092671, -0.0062939", \
          "0.0045192, 0.0028022, 0.0007023, -0.001641, -0.004023, -0.0061792, -0.0078014, -0.0087254, -0.0087592, -0.0077069, -0.0052553", \
          "0.017246, 0.014898, 0.011906, 0.0083894, 0.0045789, 0.00083818, -0.00233, -0.0046566, -0.0058425, -0.0056811, -0.0038829", \
          "0.036473, 0.033455, 0.029463, 0.02454, 0.018882, 0.012921, 0.0074114, 0.0028097, -0.00035485, -0.0017928, -0.0012067", \
          "0.064872, 0.061197, 0.056173, 0.049704, 0.041854, 0.033026, 0.024223, 0.016151, 0.0097514, 0.0055466, 0.0039437", \
          "0.10653, 0.10224, 0.096228, 0.088181, 0.077928, 0.065674, 0.05256, 0.039519, 0.028086, 0.019268, 0.013807", \
          "0.16606, 0.16126, 0.15437, 0.14485, 0.1322, 0.11625, 0.098034, 0.078525, 0.059906, 0.043932, 0.032066", \
          "0.25173, 0.24651, 0.23886, 0.22804, 0.21314, 0.19346, 0.16964, 0.1423, 0.11408, 0.08761, 0.065544", \
          "0.39844, 0.39283, 0.38449, 0.37242, 0.35527, 0.33159, 0.30123, 0.26381, 0.22179, 0.17849, 0.1383" \
          );
        }
      }
    }
  }

  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 166.83;
    leakage_power () {
      when : "!A & !B";
      value : 78.647;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 179.52;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 188.01;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 221.13;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51546;
      rise_capacitance : 0.51691;
      fall_capacitance : 0.51401;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.085849, -0.085781, -0.085735, -0.08574, -0.085748, -0.085756, -0.085754");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.090399, 0.087612, 0.086999, 0.086713, 0.08657, 0.086565, 0.086635");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51066;
      rise_capacitance : 0.49584;
      fall_capacitance : 0.52549;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.11796, -0.11771, -0.11748, -0.1172, -0.11674, -0.11608, -0.1152");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.13695, 0.13676, 0.13667, 0.13667, 0.13665, 0.13665, 0.13663");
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
        cell_rise (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.0315, 4.907, 6.8996, 8.6963, 11.447, 15.564, 21.821, 31.271, 45.598", \
          "5.6491, 6.6606, 8.8518, 10.758, 13.615, 17.825, 24.159, 33.668, 48.039", \
          "7.1235, 8.3288, 10.843, 12.951, 16.022, 20.437, 26.953, 36.612, 51.101", \
          "9.2581, 10.763, 13.837, 16.34, 19.88, 24.795, 31.807, 41.913, 56.776", \
          "10.712, 12.398, 15.827, 18.604, 22.496, 27.824, 35.285, 45.835, 61.099", \
          "12.567, 14.449, 18.266, 21.353, 25.663, 31.516, 39.595, 50.803, 66.704", \
          "15.012, 17.108, 21.337, 24.754, 29.528, 35.997, 44.859, 56.972, 73.825", \
          "18.346, 20.686, 25.358, 29.12, 34.383, 41.532, 51.317, 64.592, 82.778", \
          "22.909, 25.539, 30.696, 34.812, 40.569, 48.412, 59.192, 73.819, 93.701", \
          "29.316, 32.314, 38.039, 42.536, 48.794, 57.33, 69.13, 85.229, 107.12" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "3.4818, 4.3483, 6.3288, 8.1185, 10.861, 14.967, 21.209, 30.637, 44.932", \
          "4.0672, 5.0103, 7.0997, 8.948, 11.746, 15.901, 22.182, 31.64, 45.958", \
          "4.5175, 5.5916, 7.8801, 9.8417, 12.752, 17.007, 23.372, 32.895, 47.261", \
          "4.8613, 6.1956, 8.9191, 11.152, 14.349, 18.877, 25.484, 35.205, 49.725", \
          "4.8642, 6.3871, 9.4495, 11.91, 15.366, 20.155, 27.009, 36.943, 51.635", \
          "4.6568, 6.4062, 9.8917, 12.653, 16.465, 21.637, 28.874, 39.156, 54.142", \
          "4.1488, 6.1625, 10.152, 13.285, 17.56, 23.258, 31.055, 41.881, 57.351", \
          "3.2185, 5.5425, 10.12, 13.694, 18.538, 24.918, 33.491, 45.124, 61.365", \
          "1.7301, 4.4206, 9.673, 13.747, 19.245, 26.44, 36, 48.738, 66.118", \
          "-0.54412, 2.6023, 8.6559, 13.303, 19.54, 27.672, 38.417, 52.579, 71.55" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.3279, 7.244, 11.647, 15.64, 21.771, 30.968, 44.958, 66.102, 98.17", \
          "6.5958, 8.5315, 12.955, 16.957, 23.096, 32.298, 46.292, 67.438, 99.509", \
          "8.1474, 10.135, 14.618, 18.645, 24.805, 34.024, 48.031, 69.186, 101.26", \
          "10.953, 13.095, 17.766, 21.883, 28.12, 37.4, 51.455, 72.644, 104.75", \
          "13.065, 15.357, 20.228, 24.446, 30.775, 40.131, 54.245, 75.478, 107.61", \
          "15.814, 18.323, 23.508, 27.895, 34.384, 43.877, 58.101, 79.418, 111.61", \
          "19.385, 22.185, 27.831, 32.486, 39.243, 48.974, 63.399, 84.871, 117.18", \
          "24.091, 27.25, 33.53, 38.587, 45.772, 55.907, 70.685, 92.444, 124.97", \
          "30.274, 33.835, 40.902, 46.511, 54.326, 65.095, 80.464, 102.72, 135.65", \
          "38.635, 42.615, 50.591, 56.906, 65.59, 77.307, 93.623, 116.74, 150.37" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.0648, 5.9548, 10.299, 14.24, 20.291, 29.368, 43.177, 64.046, 95.699", \
          "4.9516, 6.8421, 11.183, 15.12, 21.163, 30.228, 44.02, 64.863, 96.481", \
          "6.1002, 7.9973, 12.339, 16.272, 22.307, 31.358, 45.127, 65.938, 97.508", \
          "8.3387, 10.267, 14.628, 18.559, 24.583, 33.609, 47.336, 68.083, 99.561", \
          "10.141, 12.113, 16.505, 20.441, 26.46, 35.469, 49.164, 69.86, 101.26", \
          "12.601, 14.656, 19.115, 23.068, 29.088, 38.079, 51.733, 72.358, 103.66", \
          "15.927, 18.136, 22.73, 26.724, 32.758, 41.734, 55.337, 75.87, 107.02", \
          "20.404, 22.894, 27.751, 31.833, 37.916, 46.89, 60.437, 80.849, 111.81", \
          "26.256, 29.224, 34.565, 38.827, 45.025, 54.036, 67.532, 87.795, 118.49", \
          "33.888, 37.638, 43.838, 48.448, 54.894, 64.027, 77.506, 97.598, 127.95" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.39012, 0.39042, 0.39125, 0.39207, 0.39338, 0.39538, 0.39845, 0.40312, 0.41021", \
          "0.38589, 0.38482, 0.38396, 0.38397, 0.38455, 0.38597, 0.38859, 0.39292, 0.39978", \
          "0.39688, 0.39342, 0.38908, 0.3872, 0.38599, 0.38586, 0.38722, 0.39059, 0.39675", \
          "0.43736, 0.42969, 0.41807, 0.41159, 0.4055, 0.40076, 0.39808, 0.39817, 0.4018", \
          "0.47809, 0.46781, 0.45099, 0.44077, 0.43032, 0.42109, 0.41412, 0.4105, 0.41114", \
          "0.53995, 0.52699, 0.50426, 0.48939, 0.47307, 0.45728, 0.44361, 0.43383, 0.42924", \
          "0.63124, 0.61571, 0.58684, 0.56664, 0.54307, 0.51847, 0.49502, 0.47553, 0.46217", \
          "0.76482, 0.74698, 0.71212, 0.68629, 0.65441, 0.61883, 0.58205, 0.54815, 0.52075", \
          "0.9553, 0.93553, 0.89532, 0.86405, 0.82358, 0.77562, 0.72238, 0.66897, 0.62083", \
          "1.2289, 1.2076, 1.1628, 1.1266, 1.0778, 1.0168, 0.94472, 0.86668, 0.78975" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "-0.04403, -0.043777, -0.043122, -0.042497, -0.041517, -0.04003, -0.037754, -0.034302, -0.02906", \
          "-0.049288, -0.049823, -0.050083, -0.049873, -0.049248, -0.048038, -0.045972, -0.042672, -0.037536", \
          "-0.044462, -0.046779, -0.049317, -0.050216, -0.050583, -0.050179, -0.048738, -0.045899, -0.041092", \
          "-0.016273, -0.022819, -0.031505, -0.03574, -0.039294, -0.04163, -0.042416, -0.041275, -0.037712", \
          "0.016291, 0.0063919, -0.0077866, -0.015317, -0.022239, -0.027644, -0.03105, -0.031982, -0.02998", \
          "0.069173, 0.055173, 0.033599, 0.021229, 0.0090491, -0.0014307, -0.0093818, -0.014054, -0.014954", \
          "0.15109, 0.13249, 0.10176, 0.082818, 0.062973, 0.044578, 0.029096, 0.017909, 0.011753", \
          "0.27508, 0.2517, 0.21049, 0.18326, 0.15299, 0.12295, 0.095572, 0.073428, 0.057975", \
          "0.45592, 0.42801, 0.37591, 0.33926, 0.29615, 0.25052, 0.20584, 0.16653, 0.13556", \
          "0.7194, 0.6874, 0.62472, 0.5781, 0.5203, 0.45524, 0.38696, 0.32216, 0.26635" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 4.25, 5.23, 6.44, 7.92, 12");
          values ( \
          "3.3394, 4.2318, 6.2499, 8.0643, 10.839, 14.99, 17.825, 21.297, 25.581, 30.821, 45.26", \
          "4.7643, 5.8428, 8.1138, 10.059, 12.955, 17.208, 20.087, 23.596, 27.914, 33.182, 47.666", \
          "5.9698, 7.3017, 9.9725, 12.155, 15.293, 19.769, 22.749, 26.349, 30.749, 36.088, 50.688", \
          "7.6029, 9.3221, 12.68, 15.327, 18.999, 24.024, 27.273, 31.13, 35.77, 41.328, 56.304", \
          "8.6694, 10.626, 14.424, 17.396, 21.473, 26.957, 30.449, 34.547, 39.425, 45.209, 60.591", \
          "10.003, 12.225, 16.512, 19.855, 24.419, 30.494, 34.317, 38.759, 43.986, 50.116, 66.152", \
          "11.735, 14.262, 19.084, 22.831, 27.941, 34.723, 38.963, 43.856, 49.564, 56.186, 73.215", \
          "14.077, 16.972, 22.393, 26.572, 32.272, 39.844, 44.575, 50.021, 56.341, 63.623, 82.067", \
          "17.268, 20.621, 26.729, 31.369, 37.676, 46.074, 51.335, 57.396, 64.428, 72.509, 92.792", \
          "21.735, 25.692, 32.644, 37.8, 44.746, 53.986, 59.794, 66.505, 74.313, 83.299, 105.81" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 4.25, 5.23, 6.44, 7.92, 12");
          values ( \
          "3.3649, 4.2535, 6.2628, 8.0681, 10.827, 14.953, 17.769, 21.218, 25.474, 30.677, 45.017", \
          "4.454, 5.5379, 7.8231, 9.7754, 12.673, 16.918, 19.786, 23.28, 27.575, 32.813, 47.206", \
          "5.1715, 6.5175, 9.229, 11.44, 14.608, 19.104, 22.087, 25.685, 30.074, 35.395, 49.924", \
          "5.7886, 7.5329, 10.968, 13.678, 17.424, 22.523, 25.805, 29.689, 34.348, 39.917, 54.874", \
          "6.0003, 7.9894, 11.888, 14.942, 19.121, 24.715, 28.261, 32.41, 37.331, 43.15, 58.562", \
          "6.1234, 8.3892, 12.806, 16.255, 20.95, 27.174, 31.076, 35.595, 40.896, 47.092, 63.227", \
          "6.1448, 8.7314, 13.724, 17.606, 22.882, 29.853, 34.197, 39.196, 45.01, 51.738, 68.952", \
          "6.0479, 9.0258, 14.678, 19.033, 24.942, 32.748, 37.608, 43.187, 49.648, 57.075, 75.804", \
          "5.8113, 9.2821, 15.711, 20.586, 27.162, 35.847, 41.263, 47.485, 54.688, 62.95, 83.617", \
          "5.3961, 9.5224, 16.925, 22.403, 29.707, 39.311, 45.306, 52.207, 60.215, 69.413, 92.395" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 4.25, 5.23, 6.44, 7.92, 12");
          values ( \
          "3.9513, 5.8665, 10.265, 14.254, 20.378, 29.564, 35.844, 43.538, 53.037, 64.656, 96.686", \
          "5.2065, 7.1607, 11.595, 15.597, 21.731, 30.924, 37.208, 44.904, 54.405, 66.025, 98.058", \
          "6.6877, 8.7359, 13.264, 17.304, 23.468, 32.684, 38.977, 46.68, 56.188, 67.813, 99.854", \
          "9.2743, 11.566, 16.374, 20.54, 26.81, 36.108, 42.434, 50.165, 59.697, 71.343, 103.41", \
          "11.185, 13.686, 18.77, 23.071, 29.464, 38.86, 45.226, 52.993, 62.555, 74.227, 106.34", \
          "13.662, 16.437, 21.926, 26.445, 33.043, 42.613, 49.054, 56.887, 66.505, 78.225, 110.41", \
          "16.902, 20.004, 26.043, 30.89, 37.819, 47.685, 54.257, 62.206, 71.928, 83.738, 116.07", \
          "21.238, 24.702, 31.435, 36.745, 44.177, 54.526, 61.321, 69.475, 79.382, 91.355, 123.95", \
          "27.05, 30.877, 38.402, 44.306, 52.438, 63.515, 70.666, 79.156, 89.376, 101.63, 134.71", \
          "35.067, 39.239, 47.606, 54.214, 63.259, 75.37, 83.06, 92.078, 102.81, 115.54, 149.46" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 4.25, 5.23, 6.44, 7.92, 12");
          values ( \
          "4.35, 6.2421, 10.589, 14.532, 20.586, 29.666, 35.874, 43.479, 52.869, 64.355, 96.017", \
          "5.5195, 7.4364, 11.807, 15.759, 21.82, 30.905, 37.116, 44.723, 54.114, 65.601, 97.265", \
          "6.9349, 8.9153, 13.351, 17.33, 23.413, 32.514, 38.731, 46.344, 55.74, 67.23, 98.9", \
          "9.4646, 11.625, 16.268, 20.339, 26.499, 35.661, 41.902, 49.535, 58.949, 70.454, 102.15", \
          "11.355, 13.685, 18.543, 22.717, 28.969, 38.205, 44.477, 52.136, 61.573, 73.097, 104.82", \
          "13.811, 16.377, 21.567, 25.914, 32.326, 41.695, 48.023, 55.732, 65.211, 76.771, 108.55", \
          "17.005, 19.877, 25.545, 30.164, 36.842, 46.443, 52.873, 60.672, 70.229, 81.858, 113.75", \
          "21.236, 24.472, 30.783, 35.806, 42.906, 52.899, 59.507, 67.466, 77.168, 88.922, 121.01", \
          "26.835, 30.464, 37.557, 43.127, 50.845, 61.454, 68.354, 76.586, 86.538, 98.516, 130.98", \
          "34.466, 38.491, 46.47, 52.73, 61.296, 72.821, 80.183, 88.858, 99.231, 111.6, 144.73" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x11) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 4.25, 5.23, 6.44, 7.92, 12");
          values ( \
          "0.31346, 0.31419, 0.31594, 0.31754, 0.32004, 0.3238, 0.32638, 0.32955, 0.33346, 0.33825, 0.35146", \
          "0.30399, 0.30407, 0.30485, 0.30591, 0.30788, 0.31118, 0.31355, 0.31654, 0.32029, 0.32494, 0.33794", \
          "0.31028, 0.30897, 0.30752, 0.30726, 0.30785, 0.30989, 0.31169, 0.31416, 0.31745, 0.32169, 0.33402", \
          "0.34133, 0.33698, 0.33015, 0.32634, 0.32302, 0.32117, 0.32113, 0.32187, 0.32356, 0.32638, 0.3363", \
          "0.37517, 0.36856, 0.35739, 0.35046, 0.34344, 0.33768, 0.33567, 0.33452, 0.33442, 0.33558, 0.34264", \
          "0.42879, 0.41958, 0.40302, 0.39195, 0.37972, 0.36807, 0.36297, 0.35877, 0.35569, 0.35403, 0.35606", \
          "0.51057, 0.49858, 0.4759, 0.45978, 0.44079, 0.42095, 0.41133, 0.40249, 0.39474, 0.38852, 0.38206", \
          "0.63313, 0.61838, 0.58926, 0.56745, 0.54034, 0.50993, 0.49412, 0.47867, 0.464, 0.4508, 0.43062", \
          "0.81078, 0.79352, 0.75821, 0.73059, 0.69467, 0.65192, 0.62844, 0.60447, 0.58048, 0.55743, 0.51679", \
          "1.0686, 1.0492, 1.0083, 0.97507, 0.93023, 0.87409, 0.8418, 0.80759, 0.7719, 0.73595, 0.66659" \
          );
        }
        fall_power (power_template_10x11) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 4.25, 5.23, 6.44, 7.92, 12");
          values ( \
          "-0.048509, -0.048201, -0.047418, -0.046678, -0.045521, -0.04377, -0.042567, -0.041091, -0.039266, -0.037032, -0.030868", \
          "-0.056526, -0.05699, -0.057106, -0.056772, -0.055963, -0.054484, -0.053392, -0.052011, -0.050267, -0.048101, -0.042041", \
          "-0.049769, -0.051981, -0.05433, -0.055084, -0.055249, -0.054559, -0.053797, -0.0527, -0.051201, -0.049241, -0.043505", \
          "-0.01985, -0.026209, -0.034588, -0.038614, -0.041905, -0.043903, -0.044302, -0.044228, -0.043625, -0.042435, -0.037918", \
          "0.01219, 0.0025421, -0.011224, -0.018482, -0.025076, -0.030084, -0.031836, -0.032979, -0.033462, -0.033218, -0.030233", \
          "0.06281, 0.04914, 0.028122, 0.016116, 0.0043652, -0.0056201, -0.009694, -0.012973, -0.015399, -0.016881, -0.016742", \
          "0.14004, 0.12186, 0.091862, 0.073408, 0.054139, 0.03639, 0.02852, 0.021651, 0.015874, 0.011354, 0.0063374", \
          "0.25598, 0.23311, 0.19283, 0.16625, 0.13676, 0.10759, 0.093824, 0.081183, 0.069847, 0.060139, 0.046004", \
          "0.42436, 0.39705, 0.34609, 0.31027, 0.26818, 0.22373, 0.20155, 0.18034, 0.16044, 0.14246, 0.11311", \
          "0.66915, 0.63783, 0.5765, 0.53089, 0.4744, 0.41088, 0.3775, 0.34436, 0.312, 0.28148, 0.22777" \
          );
        }
      }
    }
  }

  cell (NAND3xp33_ASAP7_75t_L) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 146.89;
    leakage_power () {
      when : "!A & !B & !C";
      value : 57.501;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 80.813;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 79.256;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 190.18;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 76.999;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 181.68;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 176.81;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 331.88;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.50183;
      rise_capacitance : 0.48112;
      fall_capacitance : 0.52253;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.11688, -0.11662, -0.11638, -0.11608, -0.11561, -0.11492, -0.11401");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.13491, 0.13475, 0.13465, 0.13465, 0.13464, 0.13465, 0.13466");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & C";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.11584, -0.11561, -0.11538, -0.1151, -0.11462, -0.11394, -0.11306");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.1349, 0.13472, 0.13462, 0.13464, 0.13462, 0.13464, 0.13462");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "B & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.014816, -0.014308, -0.013876, -0.013254, -0.012327, -0.010969, -0.0091905");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.13494, 0.13478, 0.13468, 0.13471, 0.13472, 0.13475, 0.13474");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.48192;
      rise_capacitance : 0.47464;
      fall_capacitance : 0.48920;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.08692, -0.086839, -0.086784, -0.086783, -0.086791, -0.08682, -0.086843");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.087104, 0.086952, 0.086846, 0.086816, 0.086782, 0.086778, 0.08677");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & C";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.086877, -0.086808, -0.086762, -0.086769, -0.086776, -0.086783, -0.086777");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.092876, 0.088882, 0.088107, 0.087772, 0.087616, 0.087612, 0.087686");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !C";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.086907, -0.086845, -0.086803, -0.08682, -0.08685, -0.086913, -0.087014");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.096624, 0.096836, 0.097152, 0.09784, 0.098927, 0.10049, 0.10246");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.50225;
      rise_capacitance : 0.50191;
      fall_capacitance : 0.50259;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.085736, -0.085656, -0.085606, -0.085601, -0.085602, -0.08561, -0.085614");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.085945, 0.085794, 0.08569, 0.085661, 0.085633, 0.085637, 0.085641");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.085704, -0.085641, -0.085596, -0.085602, -0.085598, -0.085604, -0.085604");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.087028, 0.085973, 0.085807, 0.085776, 0.085767, 0.085819, 0.085914");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("-0.085716, -0.085652, -0.085608, -0.085616, -0.085623, -0.085644, -0.085674");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.4, 10, 20, 40, 80, 160, 320");
          values ("0.085992, 0.08578, 0.085674, 0.085656, 0.085631, 0.085642, 0.085656");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A * B * C)";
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
          "3.8477, 4.7304, 6.7338, 8.5371, 11.295, 15.422, 21.69, 31.156, 45.506", \
          "5.3334, 6.3787, 8.6138, 10.542, 13.419, 17.648, 24, 33.53, 47.927", \
          "6.5926, 7.8747, 10.491, 12.649, 15.765, 20.217, 26.763, 36.45, 50.967", \
          "8.211, 9.8775, 13.182, 15.809, 19.462, 24.469, 31.549, 41.705, 56.608", \
          "9.1933, 11.103, 14.865, 17.828, 21.899, 27.377, 34.954, 45.584, 60.905", \
          "10.353, 12.537, 16.817, 20.173, 24.755, 30.849, 39.124, 50.471, 66.465", \
          "11.787, 14.283, 19.136, 22.928, 28.097, 34.937, 44.121, 56.479, 73.5", \
          "13.654, 16.521, 22.019, 26.287, 32.098, 39.789, 50.078, 63.77, 82.263", \
          "16.135, 19.457, 25.693, 30.474, 36.961, 45.555, 57.075, 72.366, 92.785", \
          "19.556, 23.47, 30.606, 35.965, 43.174, 52.709, 65.534, 82.624, 105.4" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.5573, 5.7917, 8.6032, 11.14, 15.027, 20.848, 29.695, 43.06, 63.327", \
          "5.8494, 7.2441, 10.272, 12.919, 16.908, 22.814, 31.729, 45.145, 65.448", \
          "6.8995, 8.5367, 11.937, 14.799, 19.002, 25.101, 34.18, 47.725, 68.125", \
          "8.1244, 10.165, 14.265, 17.586, 22.3, 28.907, 38.457, 52.402, 73.121", \
          "8.7793, 11.075, 15.651, 19.315, 24.443, 31.502, 41.509, 55.874, 76.95", \
          "9.4725, 12.053, 17.169, 21.242, 26.892, 34.562, 45.235, 60.256, 81.925", \
          "10.24, 13.138, 18.847, 23.377, 29.639, 38.075, 49.65, 65.632, 88.234", \
          "11.149, 14.415, 20.772, 25.797, 32.739, 42.071, 54.784, 72.087, 96.083", \
          "12.276, 15.979, 23.054, 28.598, 36.249, 46.548, 60.57, 79.524, 105.42", \
          "13.761, 18.02, 25.936, 32.041, 40.429, 51.733, 67.173, 88.053, 116.38" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.4728, 6.3821, 10.769, 14.747, 20.856, 30.018, 43.956, 65.02, 96.969", \
          "5.7616, 7.6968, 12.108, 16.097, 22.213, 31.38, 45.323, 66.39, 98.34", \
          "7.3265, 9.3284, 13.809, 17.825, 23.965, 33.15, 47.105, 68.181, 100.14", \
          "10.137, 12.329, 17.027, 21.141, 27.363, 36.612, 50.616, 71.727, 103.71", \
          "12.249, 14.618, 19.543, 23.767, 30.086, 39.414, 53.478, 74.633, 106.65", \
          "15.002, 17.62, 22.896, 27.303, 33.792, 43.261, 57.438, 78.677, 110.75", \
          "18.599, 21.538, 27.32, 32.014, 38.785, 48.502, 62.882, 84.278, 116.47", \
          "23.382, 26.705, 33.165, 38.287, 45.506, 55.638, 70.379, 92.062, 124.47", \
          "29.733, 33.471, 40.757, 46.457, 54.331, 65.116, 80.457, 102.65, 135.45", \
          "38.412, 42.568, 50.788, 57.219, 65.99, 77.747, 94.05, 117.1, 150.61" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "7.7247, 10.462, 16.752, 22.458, 31.219, 44.36, 64.352, 94.565, 140.39", \
          "8.8558, 11.606, 17.911, 23.623, 32.389, 45.534, 65.529, 95.743, 141.57", \
          "10.262, 13.048, 19.393, 25.123, 33.904, 47.061, 67.065, 97.286, 143.12", \
          "12.858, 15.753, 22.232, 28.025, 36.861, 50.061, 70.099, 100.34, 146.19", \
          "14.851, 17.855, 24.478, 30.343, 39.245, 52.5, 72.58, 102.86, 148.73", \
          "17.482, 20.648, 27.502, 33.491, 42.509, 55.863, 76.022, 106.36, 152.27", \
          "20.948, 24.337, 31.539, 37.727, 46.942, 60.47, 80.775, 111.22, 157.22", \
          "25.569, 29.244, 36.936, 43.429, 52.964, 66.79, 87.354, 118.01, 164.17", \
          "31.694, 35.698, 44.017, 50.938, 60.954, 75.257, 96.26, 127.29, 173.73", \
          "40.023, 44.382, 53.445, 60.928, 71.623, 86.653, 108.37, 140.03, 187" \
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
          "0.36946, 0.37024, 0.37208, 0.37377, 0.37639, 0.38034, 0.38636, 0.39549, 0.40934", \
          "0.36466, 0.36486, 0.36584, 0.36706, 0.36921, 0.37275, 0.37843, 0.38729, 0.40095", \
          "0.36841, 0.36738, 0.36639, 0.36642, 0.36737, 0.36979, 0.37451, 0.38259, 0.39566", \
          "0.39212, 0.3884, 0.38265, 0.37955, 0.37702, 0.37601, 0.37756, 0.38298, 0.39392", \
          "0.41985, 0.41413, 0.40454, 0.39869, 0.39289, 0.3884, 0.38655, 0.38891, 0.39732", \
          "0.46501, 0.45698, 0.44263, 0.4331, 0.4227, 0.41301, 0.40572, 0.40295, 0.40691", \
          "0.53498, 0.5245, 0.50473, 0.49073, 0.47434, 0.45741, 0.44202, 0.43109, 0.42753", \
          "0.64081, 0.62788, 0.60241, 0.58338, 0.55981, 0.53352, 0.50681, 0.48356, 0.46787", \
          "0.79496, 0.77982, 0.74888, 0.72471, 0.69334, 0.65614, 0.61509, 0.5749, 0.5411", \
          "1.0193, 1.0023, 0.96635, 0.93726, 0.898, 0.84895, 0.79106, 0.72909, 0.66988" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "-0.048101, -0.047759, -0.046909, -0.046111, -0.044867, -0.042987, -0.040114, -0.035763, -0.029156", \
          "-0.055779, -0.056124, -0.056072, -0.055634, -0.0547, -0.053062, -0.050372, -0.046153, -0.039639", \
          "-0.052025, -0.053924, -0.055857, -0.056387, -0.056318, -0.055382, -0.053237, -0.049419, -0.043193", \
          "-0.027978, -0.033562, -0.040856, -0.044294, -0.047003, -0.048455, -0.048253, -0.045915, -0.040773", \
          "-0.00064795, -0.009156, -0.021237, -0.027549, -0.033194, -0.037322, -0.039403, -0.038873, -0.035091", \
          "0.043317, 0.031233, 0.012705, 0.0021741, -0.008055, -0.016607, -0.022651, -0.025381, -0.02413", \
          "0.11102, 0.09493, 0.068422, 0.052158, 0.035247, 0.019794, 0.0071852, -0.0012249, -0.004556", \
          "0.21317, 0.19291, 0.15726, 0.13377, 0.10777, 0.08217, 0.059188, 0.041226, 0.029789", \
          "0.36189, 0.33767, 0.29253, 0.26084, 0.22364, 0.18445, 0.14638, 0.11345, 0.088491", \
          "0.57837, 0.5506, 0.49624, 0.45584, 0.40585, 0.34971, 0.29107, 0.23592, 0.18931" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "4.5246, 5.3982, 7.3901, 9.1877, 11.94, 16.06, 22.322, 31.778, 46.115", \
          "6.1797, 7.1743, 9.348, 11.248, 14.102, 18.312, 24.649, 34.163, 48.545", \
          "7.6871, 8.8681, 11.353, 13.449, 16.511, 20.921, 27.436, 37.099, 51.595", \
          "9.7672, 11.26, 14.321, 16.821, 20.357, 25.27, 32.28, 42.387, 57.255", \
          "11.097, 12.786, 16.233, 19.024, 22.931, 28.272, 35.742, 46.298, 61.568", \
          "12.715, 14.62, 18.499, 21.631, 25.992, 31.89, 40.005, 51.237, 67.154", \
          "14.757, 16.9, 21.247, 24.753, 29.63, 36.201, 45.154, 57.335, 74.233", \
          "17.457, 19.867, 24.72, 28.625, 34.062, 41.395, 51.36, 64.785, 83.081", \
          "21.074, 23.797, 29.202, 33.522, 39.534, 47.666, 58.747, 73.653, 93.766", \
          "26.087, 29.199, 35.246, 40.013, 46.62, 55.565, 67.817, 84.373, 106.69" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.3203, 6.5329, 9.31, 11.822, 15.674, 21.444, 30.216, 43.467, 63.558", \
          "6.0878, 7.3711, 10.253, 12.824, 16.733, 22.554, 31.368, 44.652, 64.768", \
          "6.8044, 8.2094, 11.28, 13.961, 17.98, 23.901, 32.801, 46.151, 66.319", \
          "7.6937, 9.3501, 12.843, 15.788, 20.089, 26.279, 35.417, 48.965, 69.285", \
          "8.1399, 9.9857, 13.817, 16.989, 21.546, 27.994, 37.376, 51.133, 71.621", \
          "8.5395, 10.619, 14.884, 18.361, 23.277, 30.107, 39.867, 53.965, 74.741", \
          "8.8608, 11.22, 16.015, 19.879, 25.27, 32.632, 42.951, 57.585, 78.834", \
          "9.0791, 11.772, 17.202, 21.536, 27.524, 35.589, 46.693, 62.13, 84.136", \
          "9.1689, 12.261, 18.434, 23.316, 30.009, 38.934, 51.053, 67.602, 90.734", \
          "9.1094, 12.701, 19.769, 25.293, 32.805, 42.742, 56.108, 74.115, 98.839" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.8061, 7.7219, 12.124, 16.118, 22.248, 31.444, 45.435, 66.577, 98.644", \
          "7.1217, 9.0537, 13.474, 17.475, 23.613, 32.814, 46.808, 67.953, 100.02", \
          "8.7488, 10.724, 15.196, 19.22, 25.377, 34.593, 48.599, 69.753, 101.83", \
          "11.734, 13.84, 18.476, 22.579, 28.807, 38.081, 52.131, 73.316, 105.41", \
          "14.014, 16.247, 21.058, 25.252, 31.564, 40.907, 55.012, 76.24, 108.37", \
          "17.014, 19.435, 24.522, 28.868, 35.325, 44.794, 59.002, 80.308, 112.49", \
          "20.957, 23.631, 29.126, 33.712, 40.413, 50.102, 64.496, 85.949, 118.24", \
          "26.209, 29.2, 35.257, 40.205, 47.294, 57.354, 72.076, 93.797, 126.3", \
          "33.17, 36.52, 43.279, 48.723, 56.383, 67.025, 82.295, 104.48, 137.36", \
          "42.646, 46.373, 53.948, 60.026, 68.474, 79.982, 96.126, 119.11, 152.66" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "8.0987, 10.806, 17.03, 22.676, 31.346, 44.35, 64.133, 94.031, 139.38", \
          "8.9716, 11.68, 17.905, 23.551, 32.221, 45.225, 65.009, 94.907, 140.25", \
          "10.114, 12.825, 19.053, 24.7, 33.371, 46.376, 66.16, 96.058, 141.41", \
          "12.38, 15.101, 21.34, 26.992, 35.666, 48.674, 68.46, 98.36, 143.71", \
          "14.241, 16.975, 23.228, 28.887, 37.566, 50.578, 70.367, 100.27, 145.62", \
          "16.834, 19.595, 25.877, 31.547, 40.237, 53.256, 73.051, 102.96, 148.31", \
          "20.429, 23.244, 29.583, 35.278, 43.988, 57.023, 76.829, 106.74, 152.1", \
          "25.427, 28.35, 34.804, 40.549, 49.299, 62.365, 82.195, 112.13, 157.49", \
          "32.202, 35.339, 42.023, 47.865, 56.697, 69.825, 89.7, 119.66, 165.05", \
          "41.361, 44.928, 52.074, 58.114, 67.109, 80.361, 100.33, 130.36, 175.79" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.45789, 0.45837, 0.4595, 0.46056, 0.46221, 0.4647, 0.46851, 0.47429, 0.48306", \
          "0.45398, 0.45386, 0.45411, 0.45467, 0.45583, 0.4579, 0.46135, 0.46686, 0.47543", \
          "0.45902, 0.45762, 0.45583, 0.45518, 0.45509, 0.456, 0.45845, 0.46315, 0.47112", \
          "0.48563, 0.48144, 0.47471, 0.47081, 0.46712, 0.46448, 0.46366, 0.46558, 0.47135", \
          "0.51594, 0.50968, 0.49897, 0.49221, 0.48514, 0.47889, 0.47453, 0.4733, 0.47644", \
          "0.56487, 0.55622, 0.54058, 0.53002, 0.51817, 0.50653, 0.49654, 0.49, 0.48852", \
          "0.64033, 0.62913, 0.60788, 0.59269, 0.57464, 0.55549, 0.53711, 0.5221, 0.51284", \
          "0.75413, 0.74041, 0.71325, 0.69284, 0.66734, 0.63851, 0.60839, 0.58063, 0.55879", \
          "0.91966, 0.90363, 0.8708, 0.84507, 0.8115, 0.77135, 0.72638, 0.68106, 0.64045", \
          "1.1603, 1.1423, 1.1044, 1.0735, 1.0318, 0.97934, 0.91692, 0.84903, 0.7821" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.4, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "-0.043673, -0.043367, -0.042641, -0.041969, -0.040928, -0.039356, -0.036954, -0.033316, -0.027791", \
          "-0.05182, -0.051853, -0.051612, -0.051202, -0.05041, -0.049053, -0.046827, -0.043323, -0.037897", \
          "-0.049873, -0.050771, -0.051823, -0.052139, -0.052061, -0.051335, -0.049635, -0.04654, -0.041419", \
          "-0.029954, -0.033267, -0.038182, -0.040808, -0.043106, -0.04457, -0.044763, -0.043186, -0.03922", \
          "-0.0053293, -0.010865, -0.019576, -0.024618, -0.029517, -0.033487, -0.035933, -0.03622, -0.033709", \
          "0.036374, 0.027773, 0.013515, 0.004738, -0.0043647, -0.012566, -0.018967, -0.022639, -0.022841", \
          "0.10361, 0.091124, 0.069371, 0.055212, 0.03973, 0.024758, 0.011705, 0.0020895, -0.0030456", \
          "0.20909, 0.19204, 0.1609, 0.13952, 0.11495, 0.089724, 0.065965, 0.04625, 0.03234", \
          "0.36745, 0.34558, 0.30381, 0.27366, 0.23736, 0.19792, 0.15826, 0.12251, 0.093862", \
          "0.60321, 0.57655, 0.5236, 0.48357, 0.43316, 0.37537, 0.3135, 0.2536, 0.20114" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.0509, 5.9221, 7.9136, 9.7134, 12.471, 16.602, 22.88, 32.362, 46.74", \
          "6.8267, 7.7947, 9.9372, 11.825, 14.672, 18.884, 25.232, 34.77, 49.19", \
          "8.5153, 9.6368, 12.044, 14.103, 17.138, 21.534, 28.05, 37.73, 52.263", \
          "10.964, 12.343, 15.241, 17.655, 21.115, 25.973, 32.956, 43.063, 57.959", \
          "14.626, 16.337, 19.919, 22.88, 27.07, 32.822, 40.832, 52.008, 67.922", \
          "17.244, 19.136, 23.095, 26.372, 31.011, 37.365, 46.14, 58.206, 75.059", \
          "20.752, 22.837, 27.189, 30.793, 35.909, 42.932, 52.621, 65.837, 84.014", \
          "25.494, 27.791, 32.55, 36.482, 42.075, 49.786, 60.466, 75.032, 94.904", \
          "32.101, 34.648, 39.853, 44.121, 50.188, 58.581, 70.28, 86.327, 108.22" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "5.6852, 6.8912, 9.6601, 12.169, 16.02, 21.792, 30.57, 43.832, 63.944", \
          "6.0383, 7.2711, 10.082, 12.616, 16.492, 22.289, 31.088, 44.368, 64.493", \
          "6.386, 7.6696, 10.56, 13.14, 17.064, 22.904, 31.742, 45.052, 65.202", \
          "6.7944, 8.2049, 11.3, 14.005, 18.058, 24.019, 32.962, 46.358, 66.574", \
          "6.9255, 8.6062, 12.17, 15.179, 19.565, 25.851, 35.092, 48.737, 69.149", \
          "6.6549, 8.5404, 12.484, 15.756, 20.444, 27.043, 36.584, 50.492, 71.118", \
          "5.9577, 8.0986, 12.536, 16.167, 21.288, 28.356, 38.369, 52.709, 73.702", \
          "4.6426, 7.0839, 12.122, 16.208, 21.901, 29.624, 40.334, 55.349, 76.943", \
          "2.4306, 5.2227, 10.971, 15.611, 22.028, 30.619, 42.311, 58.34, 80.894" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "7.2651, 9.1797, 13.58, 17.572, 23.702, 32.895, 46.882, 68.019, 100.08", \
          "8.5688, 10.49, 14.899, 18.894, 25.027, 34.223, 48.212, 69.35, 101.41", \
          "10.231, 12.171, 16.604, 20.611, 26.754, 35.958, 49.953, 71.096, 103.16", \
          "13.396, 15.402, 19.921, 23.97, 30.151, 39.387, 53.406, 74.568, 106.64", \
          "19.218, 21.428, 26.227, 30.422, 36.739, 46.09, 60.201, 81.432, 113.56", \
          "23.637, 26.051, 31.149, 35.509, 41.986, 51.475, 65.7, 87.018, 119.21", \
          "29.503, 32.224, 37.801, 42.44, 49.197, 58.938, 73.376, 94.861, 127.18", \
          "37.144, 40.286, 46.573, 51.653, 58.872, 69.048, 83.867, 105.66, 138.21", \
          "47.25, 50.934, 58.207, 63.946, 71.898, 82.799, 98.285, 120.64, 153.63" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "7.3013, 10.017, 16.26, 21.925, 30.622, 43.67, 63.523, 93.53, 139.05", \
          "8.1039, 10.811, 17.035, 22.683, 31.359, 44.377, 64.194, 94.158, 139.63", \
          "9.16, 11.855, 18.054, 23.681, 32.327, 45.308, 65.077, 94.985, 140.4", \
          "11.272, 13.944, 20.092, 25.677, 34.265, 47.169, 66.842, 96.639, 141.93", \
          "15.497, 18.121, 24.168, 29.669, 38.14, 50.891, 70.373, 99.947, 145", \
          "18.982, 21.567, 27.531, 32.963, 41.337, 53.962, 73.286, 102.68, 147.53", \
          "23.945, 26.476, 32.321, 37.654, 45.89, 58.336, 77.434, 106.56, 151.13", \
          "30.916, 33.368, 39.047, 44.24, 52.283, 64.477, 83.26, 112.02, 156.2", \
          "40.843, 43.185, 48.626, 53.622, 61.389, 73.224, 91.557, 119.8, 163.4" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "0.5492, 0.54957, 0.55047, 0.55132, 0.55264, 0.55465, 0.55772, 0.56239, 0.56949", \
          "0.54411, 0.54381, 0.54371, 0.54401, 0.54479, 0.54632, 0.549, 0.55336, 0.56023", \
          "0.55096, 0.54923, 0.54685, 0.54578, 0.54515, 0.54539, 0.54695, 0.55042, 0.5566", \
          "0.58261, 0.57775, 0.56985, 0.56514, 0.56049, 0.55674, 0.55464, 0.555, 0.55872", \
          "0.6724, 0.66255, 0.64466, 0.6325, 0.61871, 0.60489, 0.59252, 0.58339, 0.57901", \
          "0.75664, 0.74394, 0.71977, 0.70242, 0.68169, 0.65947, 0.63769, 0.61909, 0.60599", \
          "0.88304, 0.86751, 0.83672, 0.81353, 0.78446, 0.75139, 0.71648, 0.68359, 0.65641", \
          "1.0663, 1.0482, 1.0111, 0.98196, 0.94384, 0.8981, 0.84657, 0.79402, 0.74583", \
          "1.3325, 1.3122, 1.2693, 1.2344, 1.1871, 1.1276, 1.0566, 0.97874, 0.90107" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("2.4, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.1884, 0.432, 0.992, 1.5, 2.28, 3.45, 5.23, 7.92, 12");
          values ( \
          "-0.04574, -0.045378, -0.044523, -0.043734, -0.042511, -0.040667, -0.03785, -0.033585, -0.02711", \
          "-0.051098, -0.051087, -0.050734, -0.050215, -0.049252, -0.04763, -0.044995, -0.040869, -0.034495", \
          "-0.050527, -0.051412, -0.052397, -0.052631, -0.052406, -0.051438, -0.049348, -0.045646, -0.039588", \
          "-0.03339, -0.036775, -0.041761, -0.044386, -0.046621, -0.047921, -0.047792, -0.045662, -0.0408", \
          "0.033701, 0.02484, 0.01018, 0.0011854, -0.0080962, -0.016372, -0.022672, -0.025976, -0.02543", \
          "0.10522, 0.092334, 0.069912, 0.055344, 0.039457, 0.02417, 0.010983, 0.0015238, -0.0030389", \
          "0.21944, 0.20183, 0.16968, 0.14764, 0.12234, 0.096436, 0.072162, 0.052245, 0.038596", \
          "0.3926, 0.37, 0.32685, 0.29572, 0.25827, 0.21765, 0.17691, 0.1404, 0.11148", \
          "0.65172, 0.62417, 0.56944, 0.52808, 0.47603, 0.4164, 0.35266, 0.29114, 0.23756" \
          );
        }
      }
    }
  }

  cell (NAND3xp33_ASAP7_75t_R) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 33.353;
    leakage_power () {
      when : "!A & !B & !C";
      value : 19.085;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 22.926;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 22.113;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 37.559;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 20.337;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 33.966;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 31.877;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 78.96;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.43892;
      rise_capacitance : 0.42830;
      fall_capacitance : 0.44953;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & !C";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.087919, -0.087728, -0.087545, -0.087257, -0.086783, -0.0861, -0.085213, -0.084617");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.096733, 0.096626, 0.096624, 0.096639, 0.096641, 0.096667, 0.096689, 0.096699");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!B & C";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.087008, -0.086821, -0.086645, -0.086362, -0.085881, -0.085193, -0.084304, -0.083709");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.096744, 0.096616, 0.09662, 0.096645, 0.096646, 0.096671, 0.096685, 0.096695");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "B & !C";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.030935, -0.030561, -0.030175, -0.029587, -0.028629, -0.027261, -0.025486, -0.024296");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.096814, 0.096694, 0.0967, 0.096742, 0.096756, 0.096794, 0.096816, 0.096831");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40587;
      rise_capacitance : 0.39771;
      fall_capacitance : 0.41403;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !C";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.058184, -0.058136, -0.058124, -0.058119, -0.058122, -0.058134, -0.058148, -0.058153");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.058286, 0.058183, 0.058167, 0.058151, 0.058121, 0.058125, 0.058124, 0.058127");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & C";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.058168, -0.058124, -0.058118, -0.058118, -0.058119, -0.058131, -0.058136, -0.058132");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.061415, 0.059447, 0.058893, 0.058657, 0.058544, 0.058534, 0.058572, 0.058617");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !C";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.058175, -0.058131, -0.058127, -0.058129, -0.058134, -0.058156, -0.058181, -0.058201");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.058806, 0.058768, 0.058883, 0.059136, 0.059646, 0.060653, 0.062229, 0.063382");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.42576;
      rise_capacitance : 0.42263;
      fall_capacitance : 0.42890;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & !B";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.057216, -0.057167, -0.057157, -0.057151, -0.057153, -0.057157, -0.057158, -0.057158");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.057324, 0.057223, 0.057211, 0.057194, 0.057171, 0.057173, 0.057177, 0.057184");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "!A & B";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.057204, -0.05716, -0.057155, -0.057154, -0.057156, -0.057158, -0.057161, -0.057162");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.057422, 0.057253, 0.05723, 0.057215, 0.057199, 0.05721, 0.057235, 0.057259");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A & !B";
        rise_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("-0.057206, -0.057162, -0.057158, -0.057156, -0.057159, -0.057165, -0.057171, -0.057177");
        }
        fall_power (passive_power_template_8) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 320, 480");
          values ("0.057322, 0.057209, 0.0572, 0.057189, 0.057167, 0.057169, 0.05717, 0.057174");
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
        cell_rise (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "6.615, 8.05, 9.3679, 11.374, 14.462, 19.127, 26.322, 37.28, 54.166, 80.008", \
          "8.5333, 10.126, 11.548, 13.67, 16.874, 21.646, 28.931, 39.96, 56.899, 82.778", \
          "10.799, 12.702, 14.343, 16.717, 20.189, 25.216, 32.728, 43.942, 61.024, 87.008", \
          "13.922, 16.442, 18.548, 21.492, 25.617, 31.318, 39.477, 51.253, 68.792, 95.123", \
          "15.798, 18.761, 21.219, 24.615, 29.292, 35.605, 44.397, 56.761, 74.806, 101.54", \
          "17.906, 21.396, 24.28, 28.242, 33.644, 40.806, 50.53, 63.817, 82.703, 110.14", \
          "20.333, 24.427, 27.804, 32.436, 38.724, 46.981, 57.992, 72.645, 92.863, 121.47", \
          "23.264, 28.052, 31.99, 37.385, 44.705, 54.292, 66.967, 83.525, 105.75, 136.25", \
          "26.918, 32.507, 37.073, 43.31, 51.763, 62.847, 77.493, 96.475, 121.47, 154.82", \
          "31.73, 38.292, 43.593, 50.779, 60.475, 73.193, 90.053, 111.93, 140.53, 177.9", \
          "35.273, 42.515, 48.312, 56.117, 66.596, 80.315, 98.536, 122.26, 153.28, 193.57", \
          "39.518, 47.548, 53.909, 62.4, 73.716, 88.473, 108.08, 133.72, 167.35, 210.94" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "8.0355, 10.035, 11.878, 14.692, 19.033, 25.606, 35.754, 51.225, 75.073, 111.58", \
          "9.7262, 11.861, 13.792, 16.7, 21.133, 27.788, 38.004, 53.527, 77.414, 113.95", \
          "11.765, 14.179, 16.3, 19.419, 24.07, 30.926, 41.317, 56.978, 80.97, 117.58", \
          "14.607, 17.604, 20.15, 23.776, 28.989, 36.401, 47.307, 63.4, 87.734, 124.6", \
          "16.298, 19.731, 22.614, 26.662, 32.373, 40.315, 51.744, 68.305, 93.027, 130.19", \
          "18.156, 22.117, 25.421, 30.017, 36.405, 45.112, 57.345, 74.664, 100.05, 137.74", \
          "20.22, 24.793, 28.592, 33.854, 41.104, 50.841, 64.231, 82.72, 109.19, 147.8", \
          "22.608, 27.88, 32.247, 38.28, 46.563, 57.601, 72.558, 92.754, 120.93, 161.08", \
          "25.461, 31.525, 36.52, 43.404, 52.841, 65.391, 82.287, 104.76, 135.41, 177.96", \
          "29.092, 36.093, 41.804, 49.63, 60.33, 74.561, 93.715, 119.05, 153.07, 199.18", \
          "31.711, 39.353, 45.535, 53.962, 65.444, 80.706, 101.28, 128.5, 164.89, 213.68", \
          "34.816, 43.19, 49.897, 58.974, 71.277, 87.6, 109.63, 138.84, 177.85, 229.78" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "7.1866, 10.126, 12.851, 17.029, 23.497, 33.316, 48.502, 71.671, 107.41, 162.12", \
          "8.4845, 11.456, 14.198, 18.392, 24.873, 34.702, 49.894, 73.069, 108.81, 163.53", \
          "10.339, 13.406, 16.199, 20.44, 26.962, 36.823, 52.041, 75.233, 110.98, 165.71", \
          "13.565, 16.916, 19.873, 24.275, 30.941, 40.921, 56.23, 79.489, 115.29, 170.05", \
          "15.887, 19.518, 22.649, 27.228, 34.062, 44.183, 59.607, 82.952, 118.81, 173.62", \
          "18.784, 22.825, 26.225, 31.095, 38.216, 48.591, 64.224, 87.73, 123.71, 178.59", \
          "22.36, 26.957, 30.75, 36.067, 43.655, 54.464, 70.472, 94.275, 130.48, 185.52", \
          "26.816, 32.111, 36.438, 42.404, 50.714, 62.234, 78.893, 103.23, 139.85, 195.2", \
          "32.353, 38.44, 43.423, 50.243, 59.576, 72.183, 89.9, 115.16, 152.53, 208.45", \
          "39.481, 46.405, 52.136, 60.001, 70.692, 84.861, 104.22, 131.02, 169.7, 226.66", \
          "44.614, 52.018, 58.205, 66.74, 78.359, 93.671, 114.32, 142.38, 182.22, 240.12", \
          "50.669, 58.532, 65.17, 74.397, 87.019, 103.63, 125.82, 155.5, 196.85, 256.04" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "11.117, 15.137, 18.864, 24.576, 33.418, 46.837, 67.587, 99.244, 148.07, 222.82", \
          "12.099, 16.149, 19.894, 25.625, 34.485, 47.919, 68.682, 100.35, 149.18, 223.94", \
          "13.547, 17.664, 21.45, 27.222, 36.12, 49.587, 70.376, 102.06, 150.91, 225.68", \
          "16.186, 20.488, 24.386, 30.274, 39.282, 52.843, 73.709, 105.45, 154.34, 229.14", \
          "18.172, 22.656, 26.671, 32.681, 41.807, 55.47, 76.42, 108.23, 157.16, 231.99", \
          "20.734, 25.499, 29.697, 35.905, 45.228, 59.066, 80.161, 112.08, 161.1, 235.99", \
          "24.003, 29.173, 33.649, 40.168, 49.81, 63.942, 85.29, 117.41, 166.58, 241.57", \
          "28.188, 33.914, 38.792, 45.779, 55.924, 70.54, 92.32, 124.79, 174.23, 249.42", \
          "33.485, 39.915, 45.328, 52.97, 63.859, 79.227, 101.71, 134.78, 184.7, 260.25", \
          "40.362, 47.645, 53.735, 62.246, 74.177, 90.669, 114.28, 148.35, 199.1, 275.29", \
          "45.324, 53.163, 59.707, 68.819, 81.504, 98.851, 123.36, 158.27, 209.76, 286.54", \
          "51.17, 59.603, 66.638, 76.414, 89.956, 108.31, 133.92, 169.93, 222.39, 299.97" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "0.27171, 0.27234, 0.27293, 0.27382, 0.27522, 0.27733, 0.2806, 0.28561, 0.29333, 0.30516", \
          "0.26946, 0.27006, 0.27062, 0.27148, 0.27283, 0.27488, 0.27809, 0.28302, 0.29066, 0.30243", \
          "0.26692, 0.26744, 0.26793, 0.26869, 0.26991, 0.2718, 0.2748, 0.27951, 0.28694, 0.2985", \
          "0.26436, 0.26467, 0.26497, 0.26547, 0.26632, 0.26773, 0.27014, 0.27416, 0.28087, 0.29174", \
          "0.26394, 0.26406, 0.2642, 0.26447, 0.26498, 0.26593, 0.26775, 0.27108, 0.27701, 0.2871", \
          "0.265, 0.26488, 0.26481, 0.26475, 0.2648, 0.26512, 0.26608, 0.26834, 0.27304, 0.28184", \
          "0.26858, 0.26817, 0.26783, 0.26738, 0.26683, 0.26632, 0.26613, 0.26689, 0.26975, 0.27651", \
          "0.27607, 0.27534, 0.2747, 0.2738, 0.27257, 0.27106, 0.26942, 0.2682, 0.26851, 0.27226", \
          "0.28912, 0.28806, 0.28711, 0.28574, 0.28379, 0.28119, 0.27792, 0.27437, 0.27146, 0.27113", \
          "0.31018, 0.3088, 0.30757, 0.30574, 0.30308, 0.29938, 0.29439, 0.28826, 0.28158, 0.27612", \
          "0.32731, 0.32577, 0.32438, 0.32231, 0.31926, 0.31495, 0.30898, 0.30132, 0.29231, 0.28349", \
          "0.34891, 0.34722, 0.34568, 0.34339, 0.33997, 0.33509, 0.32819, 0.31905, 0.30769, 0.29534" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "-0.037223, -0.036862, -0.036526, -0.036012, -0.035216, -0.034006, -0.032134, -0.029277, -0.024869, -0.018117", \
          "-0.038109, -0.037755, -0.037426, -0.03692, -0.036134, -0.034938, -0.033081, -0.030239, -0.025846, -0.019108", \
          "-0.039245, -0.038913, -0.038603, -0.038123, -0.037372, -0.036219, -0.034412, -0.031622, -0.027279, -0.020585", \
          "-0.04069, -0.040438, -0.040196, -0.03981, -0.039185, -0.038186, -0.036562, -0.033967, -0.029815, -0.023292", \
          "-0.041154, -0.040995, -0.040831, -0.040556, -0.04008, -0.039269, -0.037867, -0.035512, -0.0316, -0.025295", \
          "-0.040839, -0.040838, -0.040811, -0.040728, -0.040514, -0.040035, -0.039034, -0.037119, -0.033655, -0.027761", \
          "-0.038784, -0.039042, -0.039239, -0.039474, -0.039699, -0.039786, -0.039481, -0.038348, -0.035694, -0.030563", \
          "-0.033285, -0.033943, -0.034492, -0.03523, -0.036161, -0.037173, -0.038035, -0.038246, -0.037029, -0.033289", \
          "-0.021791, -0.023019, -0.024073, -0.025544, -0.027519, -0.029934, -0.032613, -0.034992, -0.036179, -0.03485", \
          "-0.000227, -0.0022121, -0.0039448, -0.0064147, -0.0098402, -0.014256, -0.019616, -0.025325, -0.030371, -0.033094", \
          "0.019097, 0.016594, 0.014392, 0.011224, 0.006768, 0.00089976, -0.0064649, -0.01475, -0.022902, -0.029025", \
          "0.04499, 0.041927, 0.039213, 0.035278, 0.029675, 0.022162, 0.012477, 0.0011244, -0.01085, -0.021305" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "7.4984, 8.9184, 10.227, 12.224, 15.303, 19.961, 27.149, 38.102, 54.983, 80.82", \
          "9.5685, 11.107, 12.497, 14.585, 17.758, 22.504, 29.768, 40.782, 57.71, 83.58", \
          "12.118, 13.904, 15.472, 17.768, 21.166, 26.132, 33.596, 44.775, 61.831, 87.796", \
          "15.795, 18.103, 20.068, 22.858, 26.829, 32.394, 40.441, 52.132, 69.61, 95.898", \
          "18.071, 20.767, 23.043, 26.237, 30.708, 36.83, 45.459, 57.696, 75.647, 102.31", \
          "20.662, 23.824, 26.484, 30.194, 35.331, 42.242, 51.742, 64.847, 83.592, 110.92", \
          "23.657, 27.351, 30.457, 34.784, 40.749, 48.693, 59.416, 73.822, 93.84, 122.29", \
          "27.265, 31.555, 35.161, 40.189, 47.124, 56.339, 68.664, 84.91, 106.87, 137.15", \
          "31.734, 36.68, 40.829, 46.613, 54.606, 65.256, 79.5, 98.119, 122.79, 155.85", \
          "37.577, 43.278, 48.03, 54.634, 63.76, 75.964, 92.372, 113.86, 142.08, 179.12", \
          "41.859, 48.064, 53.206, 60.323, 70.14, 83.281, 101.01, 124.33, 154.98, 194.92", \
          "46.974, 53.749, 59.318, 66.986, 77.52, 91.613, 110.69, 135.9, 169.17, 212.42" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "8.9636, 10.937, 12.762, 15.554, 19.869, 26.409, 36.513, 51.919, 75.67, 112.03", \
          "10.205, 12.241, 14.11, 16.95, 21.315, 27.901, 38.044, 53.481, 77.256, 113.63", \
          "11.878, 14.051, 16.013, 18.96, 23.434, 30.123, 40.356, 55.865, 79.695, 116.11", \
          "14.526, 17.036, 19.239, 22.465, 27.24, 34.219, 44.713, 60.436, 84.433, 120.97", \
          "16.245, 19.052, 21.475, 24.966, 30.038, 37.315, 48.088, 64.047, 88.231, 124.91", \
          "18.192, 21.408, 24.143, 28.022, 33.544, 41.29, 52.52, 68.88, 93.394, 130.32", \
          "20.337, 24.082, 27.234, 31.647, 37.815, 46.269, 58.22, 75.244, 100.32, 137.7", \
          "22.681, 27.083, 30.765, 35.877, 42.925, 52.393, 65.439, 83.526, 109.56, 147.73", \
          "25.219, 30.393, 34.706, 40.668, 48.825, 59.634, 74.216, 93.897, 121.46, 160.94", \
          "28.085, 34.162, 39.213, 46.177, 55.669, 68.159, 84.784, 106.74, 136.62, 178.26", \
          "29.972, 36.647, 42.179, 49.792, 60.154, 73.762, 91.801, 115.41, 147.1, 190.52", \
          "32.077, 39.413, 45.47, 53.782, 65.074, 79.887, 99.481, 124.99, 158.84, 204.47" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "8.5329, 11.483, 14.219, 18.413, 24.907, 34.765, 50.01, 73.272, 109.15, 164.08", \
          "9.8591, 12.836, 15.586, 19.795, 26.301, 36.169, 51.422, 74.689, 110.57, 165.51", \
          "11.767, 14.822, 17.618, 21.871, 28.417, 38.318, 53.597, 76.882, 112.78, 167.72", \
          "15.115, 18.41, 21.352, 25.754, 32.441, 42.46, 57.833, 81.19, 117.14, 172.12", \
          "17.541, 21.077, 24.174, 28.742, 35.59, 45.751, 61.243, 84.69, 120.7, 175.73", \
          "20.578, 24.471, 27.812, 32.65, 39.775, 50.189, 65.896, 89.511, 125.65, 180.77", \
          "24.332, 28.717, 32.415, 37.671, 45.244, 56.087, 72.177, 96.102, 132.48, 187.77", \
          "28.999, 34.013, 38.199, 44.06, 52.324, 63.869, 80.617, 105.1, 141.92, 197.54", \
          "34.764, 40.505, 45.296, 51.953, 61.193, 73.8, 91.61, 117.04, 154.65, 210.88", \
          "42.126, 48.647, 54.133, 61.766, 72.293, 86.413, 105.86, 132.85, 171.83, 229.16", \
          "47.393, 54.367, 60.278, 68.538, 79.939, 95.159, 115.87, 144.15, 184.32, 242.64", \
          "53.576, 60.987, 67.32, 76.227, 88.573, 105.04, 127.25, 157.15, 198.88, 258.55" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "10.626, 14.646, 18.377, 24.099, 32.96, 46.412, 67.217, 98.963, 147.93, 222.9", \
          "11.389, 15.415, 19.149, 24.874, 33.736, 47.19, 67.997, 99.744, 148.71, 223.68", \
          "12.549, 16.592, 20.335, 26.068, 34.939, 48.399, 69.21, 100.96, 149.93, 224.9", \
          "14.762, 18.863, 22.639, 28.405, 37.304, 50.786, 71.616, 103.38, 152.36, 227.33", \
          "16.505, 20.674, 24.489, 30.294, 39.228, 52.74, 73.592, 105.37, 154.36, 229.35", \
          "18.844, 23.127, 27.011, 32.886, 41.885, 55.453, 76.349, 108.16, 157.17, 232.18", \
          "21.954, 26.419, 30.419, 36.415, 45.532, 59.201, 80.18, 112.06, 161.11, 236.15", \
          "26.095, 30.837, 35.023, 41.221, 50.542, 64.394, 85.528, 117.52, 166.67, 241.77", \
          "31.507, 36.635, 41.095, 47.609, 57.263, 71.429, 92.838, 125.05, 174.37, 249.59", \
          "38.693, 44.321, 49.162, 56.141, 66.316, 81.001, 102.89, 135.5, 185.13, 260.58", \
          "43.929, 49.893, 55.005, 62.33, 72.915, 88.029, 110.33, 143.31, 193.23, 268.9", \
          "50.121, 56.443, 61.856, 69.582, 80.66, 96.316, 119.16, 152.63, 202.95, 278.94" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "0.32189, 0.32225, 0.32259, 0.32311, 0.32391, 0.32513, 0.32702, 0.32989, 0.33433, 0.34114", \
          "0.3211, 0.32146, 0.32179, 0.3223, 0.32309, 0.32429, 0.32616, 0.32902, 0.33345, 0.34024", \
          "0.32012, 0.32045, 0.32077, 0.32125, 0.322, 0.32316, 0.32498, 0.32779, 0.33216, 0.33891", \
          "0.31902, 0.31927, 0.31951, 0.3199, 0.32052, 0.32152, 0.32315, 0.32576, 0.32994, 0.3365", \
          "0.31886, 0.31902, 0.31918, 0.31945, 0.31992, 0.32073, 0.32213, 0.32449, 0.32841, 0.33475", \
          "0.31964, 0.31963, 0.31965, 0.31973, 0.31993, 0.32039, 0.32138, 0.32328, 0.32675, 0.33266", \
          "0.32241, 0.32213, 0.32192, 0.32166, 0.32141, 0.32129, 0.32156, 0.32266, 0.32528, 0.33041", \
          "0.329, 0.32831, 0.32773, 0.32696, 0.32598, 0.3249, 0.32397, 0.32367, 0.32482, 0.32851", \
          "0.34215, 0.34087, 0.33977, 0.33824, 0.33618, 0.33366, 0.33085, 0.32832, 0.32698, 0.32818", \
          "0.36624, 0.36418, 0.36239, 0.35982, 0.35627, 0.35168, 0.34609, 0.34013, 0.33481, 0.33182", \
          "0.38759, 0.385, 0.38272, 0.37943, 0.37481, 0.36872, 0.36107, 0.35245, 0.34392, 0.33743", \
          "0.41604, 0.41287, 0.41006, 0.40598, 0.40018, 0.39239, 0.38234, 0.37055, 0.35807, 0.34711" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "-0.031708, -0.031449, -0.031208, -0.03084, -0.030268, -0.029401, -0.028058, -0.026009, -0.022847, -0.018004", \
          "-0.03237, -0.032116, -0.031881, -0.031518, -0.030955, -0.030097, -0.028766, -0.026729, -0.023578, -0.018745", \
          "-0.033215, -0.032979, -0.032757, -0.032415, -0.031878, -0.031053, -0.02976, -0.027762, -0.024649, -0.019851", \
          "-0.034278, -0.034102, -0.033932, -0.033661, -0.03322, -0.032513, -0.031358, -0.029508, -0.026541, -0.021872", \
          "-0.034601, -0.034495, -0.034385, -0.034198, -0.033871, -0.033306, -0.03232, -0.030653, -0.027868, -0.023365", \
          "-0.03432, -0.034335, -0.034329, -0.034287, -0.034159, -0.033846, -0.033165, -0.031832, -0.029388, -0.025197", \
          "-0.032699, -0.032911, -0.033075, -0.033276, -0.033481, -0.033599, -0.033447, -0.032707, -0.030879, -0.027268", \
          "-0.028436, -0.028952, -0.029383, -0.029966, -0.030708, -0.031529, -0.032263, -0.032546, -0.03181, -0.029256", \
          "-0.019583, -0.020532, -0.021347, -0.022487, -0.024022, -0.025909, -0.028025, -0.029956, -0.031046, -0.030325", \
          "-0.0030274, -0.0045515, -0.0058827, -0.0077818, -0.010419, -0.013827, -0.017981, -0.022441, -0.026464, -0.028822", \
          "0.011787, 0.0098694, 0.0081816, 0.005752, 0.0023312, -0.0021803, -0.0078573, -0.014276, -0.02066, -0.025601", \
          "0.031622, 0.029279, 0.027202, 0.024189, 0.019897, 0.014136, 0.0066954, -0.0020548, -0.011344, -0.019578" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "7.7286, 9.1365, 10.435, 12.416, 15.472, 20.096, 27.232, 38.105, 54.864, 80.514", \
          "10.087, 11.627, 13.022, 15.117, 18.297, 23.042, 30.29, 41.256, 58.088, 83.791", \
          "12.86, 14.63, 16.204, 18.529, 21.982, 27.021, 34.559, 45.785, 62.834, 88.705", \
          "16.94, 19.086, 20.978, 23.735, 27.753, 33.461, 41.742, 53.705, 71.426, 97.857", \
          "19.646, 22.037, 24.138, 27.192, 31.618, 37.85, 46.763, 59.415, 77.82, 104.86", \
          "22.921, 25.601, 27.949, 31.351, 36.265, 43.145, 52.889, 66.51, 85.951, 113.99", \
          "26.877, 29.917, 32.562, 36.377, 41.864, 49.515, 60.284, 75.175, 96.08, 125.63", \
          "31.65, 35.165, 38.192, 42.521, 48.7, 57.264, 69.259, 85.734, 108.59, 140.31", \
          "37.22, 41.366, 44.897, 49.891, 56.936, 66.598, 80.028, 98.37, 123.62, 158.23", \
          "43.658, 48.642, 52.849, 58.737, 66.928, 77.995, 93.181, 113.74, 141.87, 180.1", \
          "47.784, 53.355, 58.047, 64.586, 73.616, 85.701, 102.12, 124.18, 154.22, 194.9", \
          "52.167, 58.391, 63.633, 70.924, 80.939, 94.226, 112.09, 135.85, 168, 211.36" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "9.6073, 11.568, 13.385, 16.168, 20.474, 27.005, 37.1, 52.498, 76.242, 112.59", \
          "10.511, 12.502, 14.34, 17.147, 21.477, 28.031, 38.146, 53.56, 77.316, 113.68", \
          "11.797, 13.854, 15.737, 18.595, 22.979, 29.584, 39.743, 55.193, 78.976, 115.36", \
          "13.991, 16.226, 18.234, 21.236, 25.773, 32.523, 42.812, 58.367, 82.232, 118.67", \
          "15.513, 17.921, 20.054, 23.204, 27.901, 34.808, 45.24, 60.914, 84.872, 121.38", \
          "17.311, 19.981, 22.308, 25.69, 30.649, 37.818, 48.495, 64.377, 88.5, 125.13", \
          "19.341, 22.386, 24.999, 28.734, 34.101, 41.695, 52.783, 69.025, 93.443, 130.3", \
          "21.541, 25.095, 28.108, 32.355, 38.335, 46.596, 58.359, 75.214, 100.15, 137.42", \
          "23.776, 27.972, 31.504, 36.434, 43.271, 52.508, 65.31, 83.162, 108.98, 146.97", \
          "25.979, 30.95, 35.124, 40.922, 48.889, 59.482, 73.818, 93.232, 120.52, 159.75", \
          "27.214, 32.694, 37.292, 43.673, 52.42, 63.987, 79.476, 100.13, 128.64, 168.96", \
          "28.403, 34.43, 39.485, 46.499, 56.105, 68.77, 85.608, 107.77, 137.83, 179.59" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "9.9736, 12.921, 15.655, 19.847, 26.338, 36.19, 51.428, 74.677, 110.54, 165.44", \
          "11.323, 14.293, 17.041, 21.246, 27.749, 37.611, 52.857, 76.112, 111.97, 166.88", \
          "13.275, 16.311, 19.099, 23.346, 29.887, 39.783, 55.055, 78.33, 114.21, 169.12", \
          "16.722, 19.963, 22.882, 27.268, 33.945, 43.959, 59.33, 82.68, 118.61, 173.57", \
          "19.235, 22.684, 25.742, 30.282, 37.115, 47.271, 62.763, 86.208, 122.21, 177.22", \
          "22.392, 26.151, 29.429, 34.22, 41.319, 51.726, 67.438, 91.06, 127.2, 182.3", \
          "26.302, 30.496, 34.096, 39.274, 46.802, 57.632, 73.732, 97.677, 134.07, 189.36", \
          "31.163, 35.918, 39.962, 45.699, 53.883, 65.4, 82.164, 106.69, 143.55, 199.19", \
          "37.155, 42.566, 47.16, 53.633, 62.736, 75.282, 93.104, 118.6, 156.29, 212.58", \
          "44.773, 50.897, 56.125, 63.496, 73.803, 87.799, 107.23, 134.3, 173.42, 230.88", \
          "50.201, 56.743, 62.359, 70.306, 81.427, 96.465, 117.13, 145.49, 185.82, 244.33", \
          "56.556, 63.501, 69.506, 78.045, 90.039, 106.25, 128.36, 158.33, 200.25, 260.17" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "10.733, 14.75, 18.475, 24.185, 33.025, 46.441, 67.189, 98.844, 147.67, 222.42", \
          "11.197, 15.23, 18.964, 24.684, 33.532, 46.956, 67.709, 99.369, 148.2, 222.95", \
          "11.922, 15.979, 19.728, 25.462, 34.324, 47.76, 68.523, 100.19, 149.02, 223.78", \
          "13.371, 17.477, 21.255, 27.019, 35.909, 49.368, 70.15, 101.83, 150.67, 225.44", \
          "14.574, 18.72, 22.523, 28.312, 37.224, 50.703, 71.5, 103.19, 152.04, 226.81", \
          "16.27, 20.473, 24.31, 30.134, 39.079, 52.584, 73.403, 105.11, 153.97, 228.75", \
          "18.661, 22.945, 26.83, 32.703, 41.694, 55.238, 76.087, 107.82, 156.7, 231.49", \
          "22.067, 26.466, 30.42, 36.362, 45.418, 59.017, 79.91, 111.67, 160.58, 235.38", \
          "26.85, 31.409, 35.461, 41.501, 50.648, 64.324, 85.279, 117.09, 166.02, 240.85", \
          "33.662, 38.45, 42.64, 48.82, 58.097, 71.882, 92.925, 124.8, 173.78, 248.64", \
          "38.88, 43.844, 48.139, 54.425, 63.802, 77.671, 98.781, 130.71, 179.72, 254.61", \
          "45.257, 50.435, 54.859, 61.277, 70.775, 84.747, 105.94, 137.92, 186.99, 261.9" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "0.3789, 0.37919, 0.37947, 0.3799, 0.38057, 0.38158, 0.38316, 0.38556, 0.38927, 0.39495", \
          "0.37652, 0.37678, 0.37703, 0.37742, 0.37806, 0.37904, 0.38058, 0.38297, 0.38666, 0.39233", \
          "0.37426, 0.37441, 0.37458, 0.37488, 0.37542, 0.3763, 0.37776, 0.38006, 0.3837, 0.38933", \
          "0.37294, 0.37278, 0.37272, 0.37274, 0.37295, 0.37351, 0.37466, 0.3767, 0.38012, 0.38559", \
          "0.3737, 0.37326, 0.37298, 0.37272, 0.3726, 0.3728, 0.3736, 0.37533, 0.37849, 0.38375", \
          "0.37639, 0.37556, 0.37496, 0.37429, 0.37366, 0.3733, 0.3735, 0.37468, 0.37737, 0.38226", \
          "0.38205, 0.38073, 0.37972, 0.37849, 0.37713, 0.37591, 0.37518, 0.37543, 0.37729, 0.38149", \
          "0.39214, 0.39026, 0.38875, 0.38681, 0.38449, 0.38205, 0.3799, 0.37868, 0.37913, 0.38211", \
          "0.40836, 0.40588, 0.40383, 0.40108, 0.39759, 0.3936, 0.38951, 0.3861, 0.38432, 0.38526", \
          "0.43339, 0.43032, 0.42771, 0.42411, 0.41932, 0.41349, 0.4069, 0.40047, 0.39534, 0.39298", \
          "0.45334, 0.44995, 0.44703, 0.44293, 0.43736, 0.43038, 0.42213, 0.41355, 0.40587, 0.40085", \
          "0.47821, 0.47452, 0.47131, 0.46674, 0.46041, 0.45225, 0.44225, 0.43128, 0.42062, 0.4123" \
          );
        }
        fall_power (power_template_12x10) {
          index_1 ("3.6, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.16487, 0.389, 0.597, 0.916, 1.41, 2.16, 3.32, 5.09, 7.82, 12");
          values ( \
          "-0.032085, -0.031821, -0.031575, -0.031199, -0.030616, -0.029731, -0.028362, -0.026271, -0.023046, -0.018107", \
          "-0.032686, -0.032426, -0.032185, -0.031814, -0.031238, -0.030362, -0.029002, -0.026923, -0.023707, -0.018777", \
          "-0.03346, -0.033215, -0.032986, -0.032633, -0.03208, -0.031232, -0.029906, -0.02786, -0.024678, -0.019777", \
          "-0.034462, -0.03427, -0.034086, -0.033794, -0.033325, -0.03258, -0.031374, -0.029457, -0.026401, -0.021614", \
          "-0.034807, -0.034676, -0.034545, -0.034326, -0.033956, -0.033334, -0.032275, -0.030517, -0.027621, -0.022977", \
          "-0.034654, -0.034628, -0.034586, -0.034495, -0.034297, -0.033895, -0.033101, -0.031634, -0.029033, -0.024661", \
          "-0.033372, -0.033517, -0.033624, -0.033743, -0.033836, -0.033808, -0.033474, -0.032523, -0.030458, -0.026591", \
          "-0.029846, -0.030255, -0.030595, -0.031046, -0.031605, -0.03219, -0.032627, -0.032565, -0.031451, -0.028503", \
          "-0.022401, -0.023187, -0.02386, -0.024797, -0.026046, -0.027557, -0.029196, -0.030568, -0.031042, -0.029688", \
          "-0.0083631, -0.00965, -0.010772, -0.012369, -0.014577, -0.017411, -0.020823, -0.024396, -0.027421, -0.028746", \
          "0.004245, 0.0026156, 0.0011835, -0.00087469, -0.0037646, -0.007559, -0.012296, -0.017572, -0.022651, -0.026224", \
          "0.021158, 0.019159, 0.017388, 0.014823, 0.011175, 0.006293, 2.2124e-05, -0.0072823, -0.014889, -0.021325" \
          );
        }
      }
    }
  }

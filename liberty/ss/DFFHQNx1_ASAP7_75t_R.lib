  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 2387.1;
    leakage_power () {
      when : "CLK & D & !QN";
      value : 2487.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 1799.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 2986.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 1605.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 2844.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 2669;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 2803.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 1901;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44575;
      rise_capacitance : 0.44758;
      fall_capacitance : 0.44392;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_power_template_5) {
          index_1 ("5, 20, 80, 320, 960");
          values ("0.39412, 0.38247, 0.37544, 0.39949, 0.51821");
        }
        fall_power (passive_power_template_5) {
          index_1 ("5, 20, 80, 320, 960");
          values ("0.56482, 0.55332, 0.54565, 0.57271, 0.69276");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template_5) {
          index_1 ("5, 20, 80, 320, 960");
          values ("60.04, 61.93, 77.03, 200.42, 541.73");
        }
        fall_constraint (mpw_template_5) {
          index_1 ("5, 20, 80, 320, 960");
          values ("42.6, 43.66, 66.21, 172.8, 624.63");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49784;
      rise_capacitance : 0.52329;
      fall_capacitance : 0.47240;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!CLK";
        rise_power (passive_power_template_5) {
          index_1 ("5, 20, 80, 320, 960");
          values ("0.28639, 0.35731, 0.39798, 0.44599, 0.61709");
        }
        fall_power (passive_power_template_5) {
          index_1 ("5, 20, 80, 320, 960");
          values ("0.44791, 0.57677, 0.56634, 0.61438, 0.78602");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_5x5) {
          index_1 ("5, 20, 80, 320, 960");
          index_2 ("5, 20, 80, 320, 960");
          values ( \
          "17.62, 21.47, 31.16, 55.14, 94.29", \
          "12.39, 16.2, 25.79, 49.69, 88.56", \
          "4.03, 7.67, 16.47, 37.81, 75.46", \
          "-11.76, -8.28, 0.01, 17.85, 51.32", \
          "-37.03, -33.62, -25.44, -8.53, 20.81" \
          );
        }
        fall_constraint (constraint_template_7x9) {
          index_1 ("5, 20, 80, 200, 320, 640, 960");
          index_2 ("5, 12.5, 20, 50, 80, 200, 320, 640, 960");
          values ( \
          "5.91, 7.79, 9.51, 14.83, 19.13, 31.87, 41.01, 57.88, 69.35", \
          "-0.27, 1.5, 3.24, 8.47, 12.69, 25.25, 34.32, 51.15, 62.62", \
          "-16, -13.98, -12.16, -6.84, -2.72, 9.66, 18.38, 34.68, 45.88", \
          "-36.49, -34.46, -32.75, -27.86, -24.07, -12.19, -3.38, 12.54, 23.34", \
          "-51.38, -49.45, -47.84, -43.4, -39.94, -29.05, -20.6, -4.88, 5.68", \
          "-80.6, -78.81, -77.3, -73.33, -70.57, -62.39, -55.52, -41.57, -31.63", \
          "-102.4, -100.74, -99.34, -95.67, -93.11, -86.78, -81.47, -69.73, -61.2" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_5x5) {
          index_1 ("5, 20, 80, 320, 960");
          index_2 ("5, 20, 80, 320, 960");
          values ( \
          "-5.73, -9.05, -17.13, -35.02, -63.84", \
          "-2.98, -6.42, -14.17, -31.63, -60.48", \
          "3.58, 0.15, -7.55, -24.03, -52.92", \
          "18.24, 14.87, 7.12, -8.48, -36.83", \
          "41.92, 38.68, 30.82, 14.81, -12.57" \
          );
        }
        fall_constraint (constraint_template_6x6) {
          index_1 ("5, 20, 80, 200, 320, 960");
          index_2 ("5, 20, 80, 320, 640, 960");
          values ( \
          "18.52, 15.46, 10.67, 6.93, 5.49, 6.26", \
          "24.08, 21.01, 16.19, 12.26, 10.28, 10.3", \
          "37.46, 34.48, 29.98, 27.48, 25.63, 25.07", \
          "55.07, 52.29, 47.99, 47.46, 47.99, 48.93", \
          "68.16, 65.51, 61.31, 61.56, 63.45, 65.64", \
          "114.02, 111.65, 107.69, 109.37, 114.45, 119.33" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 226, 320, 480, 640, 960");
          index_2 ("0.15674, 0.373, 0.889, 2.12, 3.27, 5.04, 12");
          values ( \
          "66.676, 70.101, 76.964, 89.596, 99.346, 112.82, 160.71", \
          "68.238, 71.656, 78.506, 91.113, 100.84, 114.3, 162.09", \
          "71.192, 74.606, 81.442, 94.017, 103.72, 117.13, 164.78", \
          "76.53, 79.953, 86.798, 99.367, 109.05, 122.42, 169.88", \
          "85.501, 88.982, 95.922, 108.6, 118.33, 131.73, 179.07", \
          "99.319, 102.94, 110.12, 123.16, 133.11, 146.72, 194.38", \
          "108.41, 112.11, 119.45, 132.74, 142.85, 156.65, 204.73", \
          "119.43, 123.19, 130.65, 144.14, 154.4, 168.4, 216.99", \
          "135.46, 139.2, 146.62, 160.11, 170.39, 184.45, 233.38", \
          "149.76, 153.37, 160.57, 173.73, 183.81, 197.66, 246.23", \
          "176.04, 179.24, 185.68, 197.61, 206.87, 219.75, 266.04" \
          );
        }
        cell_fall (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 226, 320, 480, 640, 960");
          index_2 ("0.15674, 0.373, 0.889, 2.12, 3.27, 5.04, 12");
          values ( \
          "67.043, 70.875, 78.622, 92.455, 102.38, 115.07, 155.17", \
          "68.637, 72.463, 80.195, 94.002, 103.91, 116.58, 156.6", \
          "71.645, 75.466, 83.185, 96.959, 106.84, 119.47, 159.39", \
          "77.054, 80.888, 88.621, 102.39, 112.26, 124.86, 164.63", \
          "86.089, 89.991, 97.837, 111.74, 121.66, 134.3, 174.04", \
          "99.95, 104.01, 112.13, 126.42, 136.56, 149.42, 189.54", \
          "109.09, 113.23, 121.51, 136.07, 146.37, 159.41, 199.95", \
          "120.23, 124.43, 132.82, 147.58, 158.02, 171.23, 212.25", \
          "136.59, 140.73, 149.06, 163.76, 174.21, 187.47, 228.79", \
          "151.32, 155.3, 163.34, 177.65, 187.88, 200.93, 241.92", \
          "178.62, 182.12, 189.25, 202.17, 211.56, 223.68, 262.69" \
          );
        }
        rise_transition (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 226, 320, 480, 640, 960");
          index_2 ("0.15674, 0.373, 0.889, 2.12, 3.27, 5.04, 12");
          values ( \
          "19.714, 23.962, 32.539, 50.723, 67.025, 91.788, 188.35", \
          "19.716, 23.964, 32.541, 50.724, 67.026, 91.789, 188.35", \
          "19.719, 23.967, 32.543, 50.727, 67.028, 91.79, 188.35", \
          "19.725, 23.972, 32.549, 50.731, 67.032, 91.793, 188.35", \
          "19.737, 23.983, 32.558, 50.738, 67.038, 91.799, 188.35", \
          "19.76, 24.005, 32.577, 50.753, 67.05, 91.808, 188.36", \
          "19.779, 24.022, 32.592, 50.765, 67.059, 91.815, 188.36", \
          "19.806, 24.048, 32.614, 50.781, 67.073, 91.824, 188.36", \
          "19.853, 24.09, 32.651, 50.809, 67.095, 91.84, 188.37", \
          "19.899, 24.133, 32.688, 50.836, 67.116, 91.856, 188.37", \
          "19.991, 24.218, 32.761, 50.892, 67.16, 91.887, 188.38" \
          );
        }
        fall_transition (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 226, 320, 480, 640, 960");
          index_2 ("0.15674, 0.373, 0.889, 2.12, 3.27, 5.04, 12");
          values ( \
          "23.601, 27.528, 35.385, 50.445, 62.784, 80.644, 147.44", \
          "23.604, 27.53, 35.388, 50.447, 62.786, 80.646, 147.44", \
          "23.609, 27.536, 35.393, 50.452, 62.791, 80.65, 147.44", \
          "23.62, 27.546, 35.403, 50.461, 62.8, 80.659, 147.45", \
          "23.642, 27.568, 35.424, 50.48, 62.817, 80.675, 147.46", \
          "23.686, 27.611, 35.465, 50.518, 62.853, 80.708, 147.49", \
          "23.722, 27.646, 35.499, 50.549, 62.882, 80.735, 147.51", \
          "23.774, 27.696, 35.547, 50.593, 62.924, 80.773, 147.54", \
          "23.862, 27.782, 35.629, 50.669, 62.995, 80.838, 147.59", \
          "23.949, 27.868, 35.711, 50.745, 63.066, 80.904, 147.64", \
          "24.125, 28.039, 35.874, 50.896, 63.208, 81.035, 147.74" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_11x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 226, 320, 480, 640, 960");
          index_2 ("0.15674, 0.373, 0.889, 2.12, 3.27, 5.04, 12");
          values ( \
          "0.79738, 0.79765, 0.79829, 0.79981, 0.80124, 0.80343, 0.81204", \
          "0.79347, 0.79374, 0.79438, 0.7959, 0.79732, 0.79951, 0.80812", \
          "0.78799, 0.78825, 0.78889, 0.79041, 0.79183, 0.79402, 0.80262", \
          "0.78232, 0.78258, 0.78322, 0.78473, 0.78614, 0.78831, 0.79688", \
          "0.78004, 0.7803, 0.78092, 0.7824, 0.78379, 0.78593, 0.79438", \
          "0.78705, 0.7873, 0.78789, 0.7893, 0.79063, 0.79267, 0.8008", \
          "0.79679, 0.79702, 0.79758, 0.79893, 0.8002, 0.80216, 0.81", \
          "0.81307, 0.81329, 0.81382, 0.81509, 0.81628, 0.81813, 0.82556", \
          "0.84378, 0.84398, 0.84446, 0.84561, 0.84669, 0.84838, 0.85521", \
          "0.87624, 0.87643, 0.87687, 0.87793, 0.87894, 0.8805, 0.88684", \
          "0.94348, 0.94364, 0.94403, 0.94497, 0.94585, 0.94723, 0.95285" \
          );
        }
        fall_power (power_template_11x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 226, 320, 480, 640, 960");
          index_2 ("0.15674, 0.373, 0.889, 2.12, 3.27, 5.04, 12");
          values ( \
          "0.7649, 0.76517, 0.7658, 0.7673, 0.7687, 0.77086, 0.77937", \
          "0.76197, 0.76224, 0.76286, 0.76434, 0.76573, 0.76787, 0.77629", \
          "0.75729, 0.75754, 0.75814, 0.75956, 0.7609, 0.76295, 0.77111", \
          "0.75126, 0.75148, 0.75201, 0.75328, 0.75447, 0.75632, 0.76374", \
          "0.7467, 0.74686, 0.74726, 0.74821, 0.74912, 0.75054, 0.75641", \
          "0.7501, 0.75018, 0.75039, 0.7509, 0.75139, 0.75219, 0.75567", \
          "0.75784, 0.75788, 0.75799, 0.75827, 0.75854, 0.759, 0.76115", \
          "0.77194, 0.77195, 0.77197, 0.77202, 0.77209, 0.77223, 0.77308", \
          "0.79954, 0.7995, 0.79943, 0.79926, 0.79912, 0.79892, 0.79843", \
          "0.82904, 0.82899, 0.82886, 0.82856, 0.82829, 0.8279, 0.8266", \
          "0.89027, 0.89019, 0.89, 0.88956, 0.88915, 0.88854, 0.88631" \
          );
        }
      }
    }
  }

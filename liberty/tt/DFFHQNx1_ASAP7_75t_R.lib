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
    cell_leakage_power : 169.37;
    leakage_power () {
      when : "CLK & D & !QN";
      value : 151.45;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 157.74;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 168.29;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 145.31;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 179.14;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 189.26;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 198.32;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 165.4;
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
      capacitance : 0.47232;
      rise_capacitance : 0.46977;
      fall_capacitance : 0.47486;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_power_template_5) {
          index_1 ("3.6, 20, 80, 320, 480");
          values ("0.4968, 0.48313, 0.4704, 0.50064, 0.53966");
        }
        fall_power (passive_power_template_5) {
          index_1 ("3.6, 20, 80, 320, 480");
          values ("0.72646, 0.70736, 0.6987, 0.74085, 0.7815");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template_5) {
          index_1 ("3.6, 20, 80, 320, 480");
          values ("38.79, 40.52, 59.24, 185.39, 268.62");
        }
        fall_constraint (mpw_template_5) {
          index_1 ("3.6, 20, 80, 320, 480");
          values ("26.06, 29.31, 55.82, 166.59, 240.39");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.53994;
      rise_capacitance : 0.54303;
      fall_capacitance : 0.53685;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!CLK";
        rise_power (passive_power_template_5) {
          index_1 ("3.6, 20, 80, 320, 480");
          values ("0.32903, 0.35949, 0.36383, 0.42311, 0.47561");
        }
        fall_power (passive_power_template_5) {
          index_1 ("3.6, 20, 80, 320, 480");
          values ("0.57098, 0.59497, 0.60577, 0.67481, 0.71841");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_5x5) {
          index_1 ("3.6, 20, 80, 320, 480");
          index_2 ("3.6, 20, 80, 320, 480");
          values ( \
          "10.16, 13.4, 20.87, 37.35, 44.57", \
          "6.09, 9.25, 16.4, 32.28, 39.39", \
          "0.37, 3.49, 9.73, 23.4, 29.9", \
          "-10.23, -7.26, -1.27, 10.06, 15.37", \
          "-14.66, -11.75, -5.81, 5.09, 10.01" \
          );
        }
        fall_constraint (constraint_template_6x7) {
          index_1 ("3.6, 20, 80, 200, 320, 480");
          index_2 ("3.6, 11.8, 20, 50, 80, 320, 480");
          values ( \
          "2.67, 4.56, 6.35, 11.22, 15.19, 36.21, 45.64", \
          "-2.68, -0.73, 0.92, 5.79, 9.75, 30.45, 39.8", \
          "-15.12, -12.92, -11.08, -6.23, -2.25, 17.99, 27.11", \
          "-30.05, -27.94, -26.46, -22.07, -18.53, 1.6, 10.6", \
          "-40.25, -38.33, -36.87, -32.92, -29.73, -10.85, -1.92", \
          "-50.67, -48.9, -47.41, -43.79, -41.05, -24.08, -15.57" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_5x5) {
          index_1 ("3.6, 20, 80, 320, 480");
          index_2 ("3.6, 20, 80, 320, 480");
          values ( \
          "-3.78, -6.65, -12.65, -24.38, -29.43", \
          "-1.32, -4.26, -9.9, -21.36, -26.44", \
          "3.51, 0.66, -4.89, -15.46, -20.42", \
          "13.14, 10.3, 4.72, -5.11, -9.67", \
          "17.13, 14.39, 8.77, -1.1, -5.45" \
          );
        }
        fall_constraint (constraint_template_6x7) {
          index_1 ("3.6, 20, 80, 200, 320, 480");
          index_2 ("3.6, 20, 80, 200, 320, 400, 480");
          values ( \
          "12.14, 8.89, 4.09, -0.77, -4.94, -7.12, -9.04", \
          "17.04, 13.92, 9.15, 4.07, -0.61, -3.04, -5.01", \
          "27.46, 24.59, 20.21, 16.14, 11.99, 9.62, 7.44", \
          "40.48, 37.74, 33.63, 30.52, 27.73, 25.81, 24.15", \
          "49.53, 46.93, 42.98, 40.3, 38.1, 36.58, 35.32", \
          "58.91, 56.4, 52.46, 50.16, 48.4, 47.39, 46.25" \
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
        cell_rise (delay_template_9x7) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 226, 320, 480");
          index_2 ("0.16487, 0.389, 0.916, 2.16, 3.32, 5.09, 12");
          values ( \
          "44.532, 46.706, 51, 58.85, 64.916, 73.243, 102.65", \
          "46.411, 48.579, 52.861, 60.686, 66.732, 75.031, 104.34", \
          "49.052, 51.222, 55.503, 63.318, 69.35, 77.626, 106.83", \
          "53.52, 55.713, 60.03, 67.885, 73.932, 82.211, 111.35", \
          "60.413, 62.667, 67.093, 75.104, 81.242, 89.613, 118.88", \
          "70.287, 72.613, 77.172, 85.407, 91.699, 100.26, 129.98", \
          "76.692, 79.017, 83.582, 91.843, 98.165, 106.77, 136.7", \
          "84.62, 86.884, 91.342, 99.453, 105.69, 114.21, 144.06", \
          "96.641, 98.71, 102.81, 110.36, 116.22, 124.32, 153.22" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 226, 320, 480");
          index_2 ("0.16487, 0.389, 0.916, 2.16, 3.32, 5.09, 12");
          values ( \
          "43.199, 45.598, 50.366, 58.862, 65.061, 73.088, 99.137", \
          "45.147, 47.54, 52.295, 60.763, 66.942, 74.942, 100.91", \
          "47.869, 50.266, 55.022, 63.481, 69.647, 77.626, 103.51", \
          "52.446, 54.871, 59.672, 68.181, 74.365, 82.352, 108.19", \
          "59.466, 61.963, 66.891, 75.578, 81.862, 89.947, 115.95", \
          "69.557, 72.127, 77.197, 86.121, 92.561, 100.83, 127.3", \
          "76.174, 78.734, 83.794, 92.728, 99.192, 107.51, 134.17", \
          "84.453, 86.93, 91.846, 100.58, 106.95, 115.17, 141.75", \
          "97.156, 99.389, 103.86, 111.93, 117.89, 125.67, 151.34" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 226, 320, 480");
          index_2 ("0.16487, 0.389, 0.916, 2.16, 3.32, 5.09, 12");
          values ( \
          "12.859, 15.511, 20.876, 32.111, 42.107, 57.114, 115.07", \
          "12.863, 15.515, 20.879, 32.114, 42.11, 57.117, 115.07", \
          "12.869, 15.52, 20.885, 32.119, 42.114, 57.121, 115.07", \
          "12.88, 15.531, 20.895, 32.129, 42.123, 57.129, 115.08", \
          "12.903, 15.553, 20.916, 32.148, 42.141, 57.145, 115.09", \
          "12.948, 15.597, 20.958, 32.186, 42.177, 57.177, 115.11", \
          "12.985, 15.634, 20.993, 32.218, 42.207, 57.204, 115.13", \
          "13.038, 15.686, 21.043, 32.263, 42.249, 57.242, 115.16", \
          "13.128, 15.774, 21.127, 32.34, 42.32, 57.307, 115.21" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 226, 320, 480");
          index_2 ("0.16487, 0.389, 0.916, 2.16, 3.32, 5.09, 12");
          values ( \
          "14.569, 17.097, 22.05, 31.624, 39.656, 51.374, 95.58", \
          "14.574, 17.102, 22.054, 31.627, 39.658, 51.376, 95.581", \
          "14.582, 17.109, 22.06, 31.631, 39.662, 51.379, 95.582", \
          "14.598, 17.123, 22.071, 31.639, 39.668, 51.384, 95.585", \
          "14.63, 17.151, 22.094, 31.655, 39.681, 51.393, 95.59", \
          "14.693, 17.206, 22.138, 31.686, 39.705, 51.411, 95.597", \
          "14.745, 17.252, 22.174, 31.711, 39.725, 51.425, 95.603", \
          "14.82, 17.317, 22.226, 31.747, 39.753, 51.446, 95.611", \
          "14.946, 17.427, 22.314, 31.808, 39.8, 51.48, 95.624" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_9x7) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 226, 320, 480");
          index_2 ("0.16487, 0.389, 0.916, 2.16, 3.32, 5.09, 12");
          values ( \
          "1.0003, 1.001, 1.0026, 1.0064, 1.0099, 1.0153, 1.0362", \
          "0.99541, 0.99607, 0.99762, 1.0013, 1.0047, 1.01, 1.0306", \
          "0.99047, 0.99109, 0.99254, 0.99598, 0.99921, 1.0042, 1.0239", \
          "0.9861, 0.98663, 0.98789, 0.99088, 0.99371, 0.9981, 1.0159", \
          "0.98659, 0.987, 0.98797, 0.99031, 0.99254, 0.99604, 1.0106", \
          "0.99865, 0.99894, 0.99963, 1.0013, 1.0029, 1.0054, 1.0161", \
          "1.012, 1.0122, 1.0128, 1.0141, 1.0155, 1.0175, 1.0264", \
          "1.0327, 1.0329, 1.0334, 1.0345, 1.0356, 1.0373, 1.0446", \
          "1.0698, 1.0699, 1.0703, 1.0712, 1.0721, 1.0734, 1.0793" \
          );
        }
        fall_power (power_template_9x7) {
          index_1 ("3.6, 10, 20, 40, 80, 160, 226, 320, 480");
          index_2 ("0.16487, 0.389, 0.916, 2.16, 3.32, 5.09, 12");
          values ( \
          "0.96691, 0.96734, 0.96837, 0.9708, 0.97306, 0.97651, 0.98999", \
          "0.95584, 0.95628, 0.95731, 0.95973, 0.96199, 0.96543, 0.97889", \
          "0.94729, 0.94773, 0.94875, 0.95116, 0.95341, 0.95684, 0.97025", \
          "0.93973, 0.94016, 0.94117, 0.94355, 0.94576, 0.94915, 0.96239", \
          "0.93558, 0.93599, 0.93696, 0.93925, 0.94139, 0.94465, 0.95745", \
          "0.94059, 0.94097, 0.94186, 0.94398, 0.94595, 0.94898, 0.96087", \
          "0.95005, 0.95041, 0.95126, 0.95326, 0.95513, 0.95799, 0.96926", \
          "0.96732, 0.96765, 0.96844, 0.97031, 0.97207, 0.97475, 0.98531", \
          "1.0016, 1.0019, 1.0026, 1.0044, 1.006, 1.0084, 1.0182" \
          );
        }
      }
    }
  }

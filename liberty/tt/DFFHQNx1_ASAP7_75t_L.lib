  cell (DFFHQNx1_ASAP7_75t_L) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 1493.3;
    leakage_power () {
      when : "CLK & D & !QN";
      value : 1339.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 1389.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 1606.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 1181.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 1568.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 1696.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 1742.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 1421.3;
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
      capacitance : 0.48836;
      rise_capacitance : 0.48665;
      fall_capacitance : 0.49008;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_power_template_4) {
          index_1 ("3.1, 20, 80, 320");
          values ("0.49327, 0.48375, 0.50876, 0.75025");
        }
        fall_power (passive_power_template_4) {
          index_1 ("3.1, 20, 80, 320");
          values ("0.74041, 0.72665, 0.75976, 1.0233");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template_4) {
          index_1 ("3.1, 20, 80, 320");
          values ("28.82, 30.37, 49.55, 169.25");
        }
        fall_constraint (mpw_template_4) {
          index_1 ("3.1, 20, 80, 320");
          values ("20.49, 23.51, 48.71, 160.74");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.57051;
      rise_capacitance : 0.56874;
      fall_capacitance : 0.57229;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!CLK";
        rise_power (passive_power_template_4) {
          index_1 ("3.1, 20, 80, 320");
          values ("0.30383, 0.31653, 0.3653, 0.7012");
        }
        fall_power (passive_power_template_4) {
          index_1 ("3.1, 20, 80, 320");
          values ("0.58432, 0.58685, 0.64254, 1.0031");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("3.1, 20, 80, 320");
          index_2 ("3.1, 20, 80, 320");
          values ( \
          "7.33, 9.41, 13.25, 21.49", \
          "4.5, 6.33, 9.79, 17.58", \
          "1.73, 3.5, 5.88, 12.14", \
          "-0.92, 0.78, 2.78, 7.34" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("3.1, 20, 80, 320");
          index_2 ("3.1, 20, 80, 320");
          values ( \
          "3.26, 5.45, 11.58, 27.55", \
          "-0.69, 1.87, 7.81, 23.55", \
          "-8.84, -6.36, -0.09, 15.49", \
          "-21.83, -19.79, -14.98, -1.2" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("3.1, 20, 80, 320");
          index_2 ("3.1, 20, 80, 320");
          values ( \
          "-2.69, -4.37, -6.8, -11", \
          "-1.19, -2.75, -4.85, -8.79", \
          "0.86, -0.69, -2.49, -6.32", \
          "2.83, 1.2, -0.7, -4.33" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("3.1, 20, 80, 320");
          index_2 ("3.1, 20, 80, 320");
          values ( \
          "9.25, 7.49, 6.98, 5.53", \
          "12.72, 11.12, 10.66, 9.5", \
          "18.93, 17.55, 17.29, 18.08", \
          "29.34, 28.15, 28.15, 31.58" \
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
        cell_rise (delay_template_7x6) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          index_2 ("0.17192, 0.402, 0.939, 2.2, 5.13, 12");
          values ( \
          "34.718, 36.35, 39.671, 46.001, 57.834, 82.033", \
          "36.196, 37.824, 41.137, 47.449, 59.241, 83.359", \
          "38.029, 39.662, 42.98, 49.292, 61.068, 85.12", \
          "40.938, 42.592, 45.947, 52.309, 64.127, 88.166", \
          "45.062, 46.757, 50.187, 56.67, 68.649, 92.848", \
          "50.502, 52.212, 55.677, 62.234, 74.36, 98.831", \
          "58.028, 59.615, 62.85, 69.043, 80.692, 104.71" \
          );
        }
        cell_fall (delay_template_7x6) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          index_2 ("0.17192, 0.402, 0.939, 2.2, 5.13, 12");
          values ( \
          "32.719, 34.499, 38.132, 44.904, 56.628, 78.306", \
          "34.274, 36.051, 39.676, 46.43, 58.115, 79.721", \
          "36.178, 37.963, 41.599, 48.359, 60.034, 81.589", \
          "39.158, 40.972, 44.657, 51.484, 63.219, 84.787", \
          "43.346, 45.208, 48.985, 55.956, 67.874, 89.637", \
          "48.935, 50.807, 54.611, 61.65, 73.715, 95.756", \
          "56.954, 58.665, 62.171, 68.755, 80.271, 101.83" \
          );
        }
        rise_transition (delay_template_7x6) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          index_2 ("0.17192, 0.402, 0.939, 2.2, 5.13, 12");
          values ( \
          "11.327, 13.434, 17.861, 27.377, 48.508, 97.319", \
          "11.328, 13.436, 17.865, 27.382, 48.516, 97.33", \
          "11.326, 13.435, 17.866, 27.386, 48.524, 97.342", \
          "11.318, 13.428, 17.862, 27.388, 48.534, 97.362", \
          "11.297, 13.409, 17.847, 27.38, 48.539, 97.386", \
          "11.254, 13.369, 17.813, 27.357, 48.534, 97.409", \
          "11.164, 13.285, 17.74, 27.302, 48.506, 97.421" \
          );
        }
        fall_transition (delay_template_7x6) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          index_2 ("0.17192, 0.402, 0.939, 2.2, 5.13, 12");
          values ( \
          "12.313, 14.16, 18.154, 26.529, 43.859, 81.644", \
          "12.321, 14.167, 18.16, 26.533, 43.862, 81.645", \
          "12.332, 14.177, 18.168, 26.539, 43.866, 81.647", \
          "12.355, 14.197, 18.185, 26.552, 43.874, 81.652", \
          "12.4, 14.238, 18.219, 26.576, 43.889, 81.661", \
          "12.491, 14.319, 18.286, 26.625, 43.921, 81.678", \
          "12.672, 14.482, 18.42, 26.722, 43.983, 81.713" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_7x6) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          index_2 ("0.17192, 0.402, 0.939, 2.2, 5.13, 12");
          values ( \
          "1.0577, 1.0577, 1.0578, 1.0581, 1.0586, 1.06", \
          "1.054, 1.054, 1.0541, 1.0543, 1.0548, 1.0559", \
          "1.0518, 1.0518, 1.0518, 1.0519, 1.052, 1.0526", \
          "1.055, 1.055, 1.0548, 1.0545, 1.0538, 1.0527", \
          "1.0787, 1.0785, 1.078, 1.077, 1.0747, 1.07", \
          "1.1548, 1.1544, 1.1535, 1.1514, 1.1467, 1.1366", \
          "1.3416, 1.341, 1.3396, 1.3365, 1.3293, 1.3133" \
          );
        }
        fall_power (power_template_7x6) {
          index_1 ("3.1, 10, 20, 40, 80, 160, 320");
          index_2 ("0.17192, 0.402, 0.939, 2.2, 5.13, 12");
          values ( \
          "1.0354, 1.0349, 1.0337, 1.031, 1.0246, 1.0096", \
          "1.0322, 1.0317, 1.0305, 1.0277, 1.0212, 1.0061", \
          "1.0306, 1.03, 1.0288, 1.0258, 1.0191, 1.0033", \
          "1.0342, 1.0336, 1.0322, 1.0289, 1.0214, 1.0041", \
          "1.0572, 1.0565, 1.0548, 1.0509, 1.0419, 1.0214", \
          "1.1298, 1.1289, 1.1268, 1.1219, 1.1106, 1.0852", \
          "1.3065, 1.3054, 1.3029, 1.297, 1.2835, 1.2526" \
          );
        }
      }
    }
  }

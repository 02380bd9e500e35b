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
    cell_leakage_power : 115.83;
    leakage_power () {
      when : "CLK & D & !QN";
      value : 90.522;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 126.04;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 92.945;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 129.03;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 105.61;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 128.66;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 127.22;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 126.59;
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
      capacitance : 0.51746;
      rise_capacitance : 0.51735;
      fall_capacitance : 0.51757;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_power_template_4) {
          index_1 ("2.6, 20, 80, 320");
          values ("0.61268, 0.59197, 0.58704, 0.71655");
        }
        fall_power (passive_power_template_4) {
          index_1 ("2.6, 20, 80, 320");
          values ("0.93561, 0.91197, 0.90496, 1.0593");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template_4) {
          index_1 ("2.6, 20, 80, 320");
          values ("26.86, 28.82, 50.29, 170.97");
        }
        fall_constraint (mpw_template_4) {
          index_1 ("2.6, 20, 80, 320");
          values ("17.54, 21.7, 48.04, 158.14");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.60766;
      rise_capacitance : 0.60587;
      fall_capacitance : 0.60944;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!CLK";
        rise_power (passive_power_template_4) {
          index_1 ("2.6, 20, 80, 320");
          values ("0.35971, 0.35313, 0.37638, 0.54798");
        }
        fall_power (passive_power_template_4) {
          index_1 ("2.6, 20, 80, 320");
          values ("0.70717, 0.70767, 0.71638, 0.92195");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("2.6, 20, 80, 320");
          index_2 ("2.6, 20, 80, 320");
          values ( \
          "6.55, 8.99, 14.11, 23.74", \
          "3.56, 5.89, 10.43, 19.65", \
          "-0.04, 2.18, 5.85, 13.4", \
          "-5.38, -3.26, 0.1, 5.94" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("2.6, 20, 80, 320");
          index_2 ("2.6, 20, 80, 320");
          values ( \
          "2.16, 4.99, 12.13, 28.79", \
          "-2.75, 0.45, 7.3, 23.74", \
          "-11.75, -8.57, -1.57, 14.85", \
          "-27.68, -25.18, -19.84, -4.81" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("2.6, 20, 80, 320");
          index_2 ("2.6, 20, 80, 320");
          values ( \
          "-2.74, -4.93, -8.64, -15.02", \
          "-0.91, -3.06, -6.41, -12.55", \
          "2.04, -0.06, -3.16, -8.83", \
          "6.64, 4.61, 1.43, -3.57" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("2.6, 20, 80, 320");
          index_2 ("2.6, 20, 80, 320");
          values ( \
          "8.34, 5.79, 2.54, -6.01", \
          "12.41, 10, 7.14, -1.58", \
          "19.8, 17.55, 14.93, 8.14", \
          "33.6, 31.67, 29.54, 26.08" \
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
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18019, 0.417, 0.966, 2.24, 5.18, 12");
          values ( \
          "31.54, 33.065, 36.044, 41.424, 51.114, 70.525", \
          "33.322, 34.843, 37.812, 43.171, 52.82, 72.147", \
          "35.381, 36.907, 39.882, 45.244, 54.88, 74.149", \
          "38.678, 40.228, 43.243, 48.657, 58.34, 77.614", \
          "43.445, 45.04, 48.135, 53.672, 63.521, 82.976", \
          "49.978, 51.588, 54.717, 60.325, 70.314, 90.04", \
          "59.493, 60.963, 63.843, 69.073, 78.57, 97.797" \
          );
        }
        cell_fall (delay_template_7x6) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18019, 0.417, 0.966, 2.24, 5.18, 12");
          values ( \
          "30.132, 31.769, 35.01, 40.813, 50.648, 68.793", \
          "31.999, 33.632, 36.863, 42.644, 52.436, 70.498", \
          "34.146, 35.786, 39.027, 44.813, 54.592, 72.601", \
          "37.567, 39.238, 42.528, 48.378, 58.213, 76.231", \
          "42.513, 44.236, 47.622, 53.616, 63.631, 81.836", \
          "49.361, 51.1, 54.522, 60.594, 70.757, 89.228", \
          "59.544, 61.118, 64.244, 69.876, 79.503, 97.455" \
          );
        }
        rise_transition (delay_template_7x6) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18019, 0.417, 0.966, 2.24, 5.18, 12");
          values ( \
          "9.7284, 11.493, 15.18, 22.923, 39.783, 78.06", \
          "9.732, 11.497, 15.184, 22.928, 39.789, 78.066", \
          "9.7348, 11.501, 15.188, 22.934, 39.796, 78.074", \
          "9.7353, 11.503, 15.193, 22.943, 39.809, 78.09", \
          "9.7229, 11.495, 15.192, 22.951, 39.827, 78.118", \
          "9.6715, 11.451, 15.161, 22.941, 39.843, 78.16", \
          "9.5301, 11.32, 15.05, 22.865, 39.822, 78.202" \
          );
        }
        fall_transition (delay_template_7x6) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18019, 0.417, 0.966, 2.24, 5.18, 12");
          values ( \
          "10.119, 11.91, 15.483, 22.48, 36.828, 68.485", \
          "10.126, 11.918, 15.489, 22.487, 36.834, 68.49", \
          "10.136, 11.927, 15.499, 22.495, 36.842, 68.496", \
          "10.155, 11.946, 15.517, 22.513, 36.858, 68.509", \
          "10.195, 11.985, 15.555, 22.548, 36.889, 68.534", \
          "10.273, 12.062, 15.629, 22.618, 36.952, 68.585", \
          "10.429, 12.216, 15.778, 22.759, 37.077, 68.686" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_7x6) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18019, 0.417, 0.966, 2.24, 5.18, 12");
          values ( \
          "1.2816, 1.2823, 1.2839, 1.2877, 1.2964, 1.3166", \
          "1.273, 1.2737, 1.2753, 1.279, 1.2876, 1.3076", \
          "1.2648, 1.2655, 1.267, 1.2706, 1.2788, 1.2982", \
          "1.2566, 1.2572, 1.2585, 1.2617, 1.2691, 1.2867", \
          "1.2583, 1.2588, 1.2598, 1.2622, 1.2678, 1.2817", \
          "1.2924, 1.2927, 1.2932, 1.2944, 1.2976, 1.3057", \
          "1.3973, 1.3973, 1.3973, 1.3974, 1.3979, 1.3998" \
          );
        }
        fall_power (power_template_7x6) {
          index_1 ("2.6, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18019, 0.417, 0.966, 2.24, 5.18, 12");
          values ( \
          "1.2259, 1.2263, 1.2273, 1.2296, 1.235, 1.2475", \
          "1.2101, 1.2105, 1.2115, 1.2139, 1.2192, 1.2317", \
          "1.2029, 1.2033, 1.2043, 1.2066, 1.2119, 1.2243", \
          "1.1983, 1.1987, 1.1997, 1.2019, 1.2071, 1.2191", \
          "1.2014, 1.2017, 1.2026, 1.2046, 1.2093, 1.2203", \
          "1.2299, 1.2301, 1.2308, 1.2322, 1.2355, 1.2438", \
          "1.3316, 1.3317, 1.3318, 1.332, 1.3328, 1.3353" \
          );
        }
      }
    }
  }

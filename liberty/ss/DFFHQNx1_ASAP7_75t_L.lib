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
    cell_leakage_power : 16169;
    leakage_power () {
      when : "CLK & D & !QN";
      value : 16374;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 12755;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 19567;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 11520;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 18815;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 18096;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 18891;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 13331;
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
      capacitance : 0.46049;
      rise_capacitance : 0.46059;
      fall_capacitance : 0.46040;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_power_template_5) {
          index_1 ("4.3, 20, 80, 320, 640");
          values ("0.39426, 0.3858, 0.40231, 0.55658, 0.7997");
        }
        fall_power (passive_power_template_5) {
          index_1 ("4.3, 20, 80, 320, 640");
          values ("0.57511, 0.56533, 0.58517, 0.74536, 0.98834");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template_5) {
          index_1 ("4.3, 20, 80, 320, 640");
          values ("42.46, 43.95, 59.2, 177.33, 337.77");
        }
        fall_constraint (mpw_template_5) {
          index_1 ("4.3, 20, 80, 320, 640");
          values ("31.61, 32.83, 54.62, 162.05, 307.78");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52959;
      rise_capacitance : 0.53875;
      fall_capacitance : 0.52044;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!CLK";
        rise_power (passive_power_template_5) {
          index_1 ("4.3, 20, 80, 320, 640");
          values ("0.28263, 0.32914, 0.37492, 0.59772, 0.93064");
        }
        fall_power (passive_power_template_5) {
          index_1 ("4.3, 20, 80, 320, 640");
          values ("0.47044, 0.53475, 0.57259, 0.79855, 1.1205");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_5x5) {
          index_1 ("4.3, 20, 80, 320, 640");
          index_2 ("4.3, 20, 80, 320, 640");
          values ( \
          "12.29, 14.91, 20.31, 33.88, 45.98", \
          "8.46, 10.9, 16.26, 29.65, 41.83", \
          "3.69, 5.9, 10.16, 21.89, 33.93", \
          "-2.82, -0.62, 3.04, 11.93, 22.78", \
          "-6.87, -4.7, -0.87, 7.27, 17.54" \
          );
        }
        fall_constraint (constraint_template_6x7) {
          index_1 ("4.3, 20, 80, 200, 320, 640");
          index_2 ("4.3, 12.2, 20, 50, 80, 320, 640");
          values ( \
          "5.92, 7.12, 8.29, 11.67, 14.52, 30.86, 44.97", \
          "1.1, 2.51, 3.73, 7.03, 9.9, 25.93, 39.81", \
          "-9.67, -8.26, -7.05, -3.56, -0.56, 15.31, 28.73", \
          "-22.02, -20.71, -19.68, -16.64, -13.93, 1.21, 14.21", \
          "-30.07, -28.82, -27.89, -25.38, -23, -9.14, 3.12", \
          "-43.88, -42.8, -42.04, -40.11, -38.45, -27.49, -18.24" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_5x5) {
          index_1 ("4.3, 20, 80, 320, 640");
          index_2 ("4.3, 20, 80, 320, 640");
          values ( \
          "-3.83, -5.98, -9.82, -18.1, -24.42", \
          "-1.96, -4.08, -7.61, -15.59, -22.08", \
          "1.38, -0.73, -4.01, -11.54, -18.15", \
          "6.77, 4.63, 1.23, -6.06, -13.59", \
          "10.17, 8.04, 4.34, -3.22, -11.39" \
          );
        }
        fall_constraint (constraint_template_6x7) {
          index_1 ("4.3, 20, 80, 200, 320, 640");
          index_2 ("4.3, 20, 80, 200, 320, 480, 640");
          values ( \
          "13.51, 11.58, 11.69, 14.29, 16.96, 20.38, 23.37", \
          "17.46, 15.64, 15.79, 18.69, 21.21, 24.47, 27.66", \
          "25.85, 24.21, 24.59, 28.28, 31.72, 35.71, 39.41", \
          "35.56, 34.14, 34.69, 39.19, 43.19, 48.23, 53.09", \
          "42.03, 40.74, 41.27, 45.92, 50.28, 55.55, 60.8", \
          "53.8, 52.64, 52.98, 57.59, 62.27, 68.1, 73.5" \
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
        cell_rise (delay_template_10x8) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.907, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "49.284, 51.706, 56.695, 66.266, 73.815, 84.406, 99.692, 122.26", \
          "50.644, 53.061, 58.04, 67.589, 75.121, 85.687, 100.94, 123.46", \
          "52.82, 55.237, 60.213, 69.748, 77.263, 87.802, 103.01, 125.46", \
          "56.547, 58.981, 63.983, 73.544, 81.064, 91.593, 106.77, 129.15", \
          "62.325, 64.815, 69.917, 79.621, 87.218, 97.819, 113.04, 135.42", \
          "70.408, 72.984, 78.251, 88.23, 96.008, 106.82, 122.26, 144.86", \
          "75.409, 78.01, 83.332, 93.417, 101.28, 112.2, 127.79, 150.56", \
          "81.313, 83.898, 89.194, 99.261, 107.13, 118.08, 133.73, 156.63", \
          "89.798, 92.265, 97.344, 107.07, 114.72, 125.44, 140.88, 163.62", \
          "97.37, 99.659, 104.39, 113.54, 120.81, 131.07, 145.99, 168.2" \
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.907, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "48.209, 50.852, 56.333, 66.569, 74.155, 84.095, 97.438, 115.97", \
          "49.595, 52.233, 57.703, 67.918, 75.486, 85.404, 98.717, 117.21", \
          "51.805, 54.444, 59.912, 70.113, 77.666, 87.56, 100.84, 119.28", \
          "55.566, 58.226, 63.727, 73.961, 81.523, 91.412, 104.67, 123.07", \
          "61.362, 64.087, 69.703, 80.098, 87.744, 97.711, 111.03, 129.46", \
          "69.473, 72.29, 78.085, 88.773, 96.603, 106.78, 120.32, 138.97", \
          "74.534, 77.374, 83.22, 94.013, 101.92, 112.2, 125.87, 144.7", \
          "80.578, 83.39, 89.194, 99.948, 107.86, 118.16, 131.89, 150.83", \
          "89.392, 92.06, 97.597, 107.95, 115.64, 125.71, 139.24, 158.04", \
          "97.356, 99.816, 104.95, 114.67, 121.95, 131.58, 144.64, 162.99" \
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.907, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "16.198, 19.434, 26.279, 41.074, 54.264, 74.302, 105, 152.06", \
          "16.199, 19.435, 26.281, 41.076, 54.265, 74.303, 105, 152.06", \
          "16.201, 19.437, 26.283, 41.078, 54.268, 74.306, 105, 152.06", \
          "16.205, 19.441, 26.287, 41.083, 54.273, 74.311, 105.01, 152.07", \
          "16.213, 19.449, 26.296, 41.092, 54.283, 74.321, 105.02, 152.08", \
          "16.227, 19.464, 26.312, 41.111, 54.302, 74.342, 105.04, 152.1", \
          "16.236, 19.475, 26.325, 41.125, 54.318, 74.358, 105.05, 152.12", \
          "16.248, 19.489, 26.341, 41.145, 54.34, 74.381, 105.08, 152.15", \
          "16.262, 19.507, 26.366, 41.176, 54.374, 74.419, 105.12, 152.19", \
          "16.267, 19.518, 26.385, 41.204, 54.406, 74.455, 105.16, 152.23" \
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.907, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "19.065, 21.978, 28.013, 40.029, 49.993, 64.522, 86.17, 118.83", \
          "19.07, 21.984, 28.018, 40.035, 49.999, 64.527, 86.174, 118.83", \
          "19.08, 21.994, 28.028, 40.044, 50.007, 64.536, 86.182, 118.84", \
          "19.099, 22.013, 28.047, 40.062, 50.025, 64.553, 86.198, 118.85", \
          "19.139, 22.052, 28.085, 40.099, 50.061, 64.587, 86.231, 118.88", \
          "19.217, 22.129, 28.161, 40.173, 50.133, 64.656, 86.296, 118.94", \
          "19.281, 22.193, 28.224, 40.233, 50.192, 64.712, 86.349, 118.99", \
          "19.373, 22.285, 28.314, 40.32, 50.276, 64.793, 86.426, 119.06", \
          "19.53, 22.44, 28.466, 40.467, 50.419, 64.931, 86.555, 119.18", \
          "19.687, 22.595, 28.618, 40.614, 50.562, 65.068, 86.685, 119.3" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_10x8) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.907, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.84261, 0.84239, 0.84184, 0.84056, 0.83937, 0.83755, 0.83473, 0.83039", \
          "0.83916, 0.83893, 0.83839, 0.8371, 0.83592, 0.83409, 0.83126, 0.82693", \
          "0.83651, 0.83628, 0.83574, 0.83445, 0.83325, 0.83142, 0.82859, 0.82424", \
          "0.83853, 0.83829, 0.83774, 0.83644, 0.83523, 0.83337, 0.83052, 0.82613", \
          "0.85516, 0.85491, 0.85434, 0.85298, 0.85173, 0.84981, 0.84686, 0.84234", \
          "0.90486, 0.9046, 0.90396, 0.90247, 0.90109, 0.899, 0.89579, 0.89093", \
          "0.95167, 0.95138, 0.9507, 0.94909, 0.94761, 0.94536, 0.94193, 0.93675", \
          "1.0221, 1.0217, 1.021, 1.0192, 1.0176, 1.0151, 1.0114, 1.0058", \
          "1.1466, 1.1462, 1.1454, 1.1434, 1.1416, 1.1388, 1.1346, 1.1284", \
          "1.274, 1.2736, 1.2727, 1.2706, 1.2686, 1.2656, 1.261, 1.2542" \
          );
        }
        fall_power (power_template_10x8) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 226, 320, 480, 640");
          index_2 ("0.16212, 0.383, 0.907, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.84481, 0.84408, 0.84235, 0.83824, 0.83444, 0.82858, 0.81956, 0.80568", \
          "0.8427, 0.84196, 0.84022, 0.83607, 0.83224, 0.82635, 0.81727, 0.80331", \
          "0.84085, 0.84009, 0.83831, 0.83407, 0.83016, 0.82415, 0.8149, 0.80071", \
          "0.84212, 0.84133, 0.83944, 0.83497, 0.83084, 0.82452, 0.81482, 0.79999", \
          "0.8559, 0.85501, 0.85292, 0.84798, 0.84343, 0.83647, 0.82582, 0.80962", \
          "0.90218, 0.90118, 0.89881, 0.89319, 0.88803, 0.88012, 0.86805, 0.84972", \
          "0.94776, 0.94669, 0.94417, 0.9382, 0.93271, 0.9243, 0.91144, 0.89191", \
          "1.0173, 1.0162, 1.0135, 1.0072, 1.0014, 0.9925, 0.97889, 0.95819", \
          "1.141, 1.1398, 1.137, 1.1304, 1.1242, 1.1149, 1.1005, 1.0785", \
          "1.2676, 1.2663, 1.2634, 1.2566, 1.2503, 1.2406, 1.2258, 1.2031" \
          );
        }
      }
    }
  }

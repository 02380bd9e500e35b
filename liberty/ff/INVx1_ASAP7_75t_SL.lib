  cell (INVx1_ASAP7_75t_SL) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.67719;
      rise_capacitance : 0.68459;
      fall_capacitance : 0.66979;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "1.8062, 2.3768, 3.6409, 4.7713, 6.4654, 9.0105, 12.841, 18.612, 27.313", \
          "2.8477, 3.5541, 5.0313, 6.2904, 8.1167, 10.787, 14.727, 20.588, 29.358", \
          "3.7951, 4.6334, 6.3345, 7.7488, 9.7581, 12.63, 16.775, 22.827, 31.762", \
          "5.2328, 6.2923, 8.3542, 10.014, 12.323, 15.553, 20.106, 26.591, 35.95", \
          "7.3592, 8.7717, 11.44, 13.508, 16.297, 20.092, 25.316, 32.582, 42.809", \
          "8.7924, 10.423, 13.511, 15.877, 19.02, 23.223, 28.915, 36.731, 47.599", \
          "10.593, 12.453, 16.023, 18.759, 22.359, 27.094, 33.39, 41.897, 53.57", \
          "12.919, 15.001, 19.087, 22.256, 26.42, 31.843, 38.929, 48.323, 61.007", \
          "16.009, 18.293, 22.891, 26.527, 31.348, 37.621, 45.728, 56.281, 70.26" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "1.9049, 2.4226, 3.5753, 4.6087, 6.1594, 8.4908, 12.001, 17.291, 25.268", \
          "2.602, 3.2729, 4.6363, 5.7809, 7.4349, 9.8555, 13.438, 18.783, 26.8", \
          "2.9548, 3.819, 5.4954, 6.8325, 8.6863, 11.297, 15.047, 20.529, 28.651", \
          "3.0805, 4.2211, 6.4005, 8.0935, 10.363, 13.421, 17.612, 23.494, 31.951", \
          "2.7285, 4.2097, 7.0262, 9.2134, 12.129, 15.987, 21.093, 27.929, 37.294", \
          "2.2717, 3.9557, 7.1259, 9.5871, 12.879, 17.247, 23.005, 30.607, 40.787", \
          "1.5458, 3.4714, 7.0282, 9.7731, 13.455, 18.368, 24.872, 33.43, 44.721", \
          "0.45659, 2.6851, 6.685, 9.7276, 13.803, 19.27, 26.568, 36.221, 48.907", \
          "-1.1318, 1.4941, 6.0318, 9.4008, 13.878, 19.891, 27.983, 38.798, 53.095" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "2.6896, 3.8914, 6.6227, 9.0993, 12.835, 18.469, 26.969, 39.79, 59.13", \
          "4.0424, 5.2728, 8.033, 10.521, 14.266, 19.908, 28.413, 41.237, 60.581", \
          "5.693, 6.9756, 9.7986, 12.316, 16.086, 21.748, 30.267, 43.103, 62.455", \
          "8.8319, 10.211, 13.177, 15.773, 19.618, 25.343, 33.915, 46.791, 66.171", \
          "14.879, 16.385, 19.595, 22.354, 26.376, 32.276, 41.003, 54.008, 73.489", \
          "19.808, 21.379, 24.734, 27.61, 31.773, 37.828, 46.709, 59.852, 79.448", \
          "26.734, 28.364, 31.868, 34.874, 39.212, 45.477, 54.585, 67.947, 87.737", \
          "36.491, 38.171, 41.815, 44.957, 49.492, 56.018, 65.435, 79.124, 99.224", \
          "50.257, 51.978, 55.746, 59.02, 63.76, 70.582, 80.385, 94.524, 115.09" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "2.2451, 3.2713, 5.6032, 7.7174, 10.906, 15.716, 22.972, 33.917, 50.427", \
          "3.5703, 4.6275, 6.9879, 9.113, 12.31, 17.125, 24.383, 35.328, 51.835", \
          "5.1733, 6.2925, 8.7208, 10.875, 14.095, 18.928, 26.197, 37.147, 53.655", \
          "8.1779, 9.4243, 12.023, 14.263, 17.559, 22.452, 29.766, 40.745, 57.265", \
          "13.868, 15.303, 18.227, 20.665, 24.161, 29.236, 36.7, 47.789, 64.379", \
          "18.46, 19.998, 23.135, 25.728, 29.398, 34.65, 42.272, 53.491, 70.173", \
          "24.882, 26.518, 29.884, 32.663, 36.563, 42.068, 49.941, 61.378, 78.229", \
          "33.9, 35.622, 39.215, 42.199, 46.376, 52.218, 60.453, 72.237, 89.379", \
          "46.6, 48.392, 52.193, 55.383, 59.865, 66.114, 74.835, 87.129, 104.74" \
          );
        }
      }
    }
  }

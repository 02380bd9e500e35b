  cell (MAJIxp5_ASAP7_75t_SL) {
    area : 0.10206;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.26157;
      rise_capacitance : 1.27666;
      fall_capacitance : 1.24648;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.16225;
      rise_capacitance : 1.16407;
      fall_capacitance : 1.16043;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.64341;
      rise_capacitance : 0.65287;
      fall_capacitance : 0.63396;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!((A * B) + (A * C) + (B * C))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.9942, 6.9849, 9.2313, 11.263, 14.324, 18.934, 25.883, 36.36, 52.158", \
          "7.4917, 8.5441, 10.903, 13.014, 16.166, 20.873, 27.917, 38.479, 54.35", \
          "9.0356, 10.147, 12.625, 14.828, 18.099, 22.951, 30.157, 40.886, 56.915", \
          "11.706, 12.911, 15.566, 17.907, 21.359, 26.446, 33.945, 45.017, 61.416", \
          "16.285, 17.676, 20.661, 23.233, 26.969, 32.406, 40.345, 51.968, 69.032", \
          "19.61, 21.165, 24.435, 27.202, 31.166, 36.865, 45.107, 57.095, 74.612", \
          "23.841, 25.622, 29.306, 32.36, 36.658, 42.73, 51.381, 63.83, 81.895", \
          "29.193, 31.271, 35.521, 38.985, 43.773, 50.393, 59.631, 72.704, 91.459", \
          "35.983, 38.42, 43.392, 47.41, 52.885, 60.302, 70.405, 84.375, 104.06" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.6854, 6.497, 8.3272, 9.9808, 12.471, 16.225, 21.884, 30.42, 43.294", \
          "6.7483, 7.69, 9.6796, 11.409, 13.965, 17.772, 23.473, 32.039, 44.934", \
          "7.54, 8.669, 10.941, 12.828, 15.536, 19.477, 25.288, 33.939, 46.897", \
          "8.5074, 9.9094, 12.687, 14.915, 17.995, 22.304, 28.447, 37.377, 50.554", \
          "9.7468, 11.434, 14.865, 17.628, 21.388, 26.483, 33.448, 43.153, 57.004", \
          "10.571, 12.381, 16.134, 19.2, 23.395, 29.06, 36.697, 47.116, 61.646", \
          "11.633, 13.547, 17.591, 20.954, 25.606, 31.926, 40.412, 51.817, 67.372", \
          "13.054, 15.051, 19.343, 22.976, 28.073, 35.083, 44.55, 57.21, 74.199", \
          "15, 17.061, 21.555, 25.419, 30.921, 38.602, 49.109, 63.233, 82.066" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "8.2827, 10.508, 15.572, 20.165, 27.094, 37.547, 53.316, 77.103, 112.99", \
          "9.7315, 11.956, 17.019, 21.611, 28.538, 38.988, 54.752, 78.532, 114.41", \
          "11.612, 13.836, 18.897, 23.488, 30.413, 40.859, 56.617, 80.389, 116.25", \
          "15.367, 17.592, 22.652, 27.24, 34.161, 44.6, 60.346, 84.1, 119.93", \
          "22.86, 25.09, 30.151, 34.737, 41.651, 52.077, 67.802, 91.522, 127.3", \
          "29.05, 31.287, 36.354, 40.94, 47.85, 58.267, 73.976, 97.669, 133.41", \
          "37.776, 40.029, 45.112, 49.701, 56.609, 67.016, 82.703, 106.36, 142.04", \
          "50.065, 52.351, 57.469, 62.069, 68.979, 79.376, 95.035, 118.64, 154.24", \
          "67.345, 69.697, 74.888, 79.516, 86.44, 96.831, 112.46, 136, 171.49" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.604, 8.4061, 12.507, 16.227, 21.839, 30.305, 43.075, 62.339, 91.4", \
          "8.0231, 9.8252, 13.925, 17.644, 23.254, 31.717, 44.483, 63.74, 92.79", \
          "9.8613, 11.664, 15.764, 19.483, 25.091, 33.55, 46.31, 65.558, 94.595", \
          "13.522, 15.33, 19.435, 23.153, 28.759, 37.212, 49.962, 69.194, 98.204", \
          "20.781, 22.613, 26.742, 30.469, 36.077, 44.524, 57.257, 76.458, 105.42", \
          "26.734, 28.599, 32.764, 36.504, 42.12, 50.568, 63.291, 82.469, 111.39", \
          "35.067, 36.994, 41.231, 45.002, 50.639, 59.094, 71.809, 90.959, 119.83", \
          "46.688, 48.734, 53.112, 56.945, 62.63, 71.112, 83.827, 102.95, 131.74", \
          "62.827, 65.09, 69.737, 73.695, 79.479, 88.027, 100.77, 119.86, 148.57" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!C & A";
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.9942, 6.9849, 9.2313, 11.263, 14.324, 18.934, 25.883, 36.36, 52.158", \
          "7.4917, 8.5441, 10.903, 13.014, 16.166, 20.873, 27.917, 38.479, 54.35", \
          "9.0356, 10.147, 12.625, 14.828, 18.099, 22.951, 30.157, 40.886, 56.915", \
          "11.706, 12.911, 15.566, 17.907, 21.359, 26.446, 33.945, 45.017, 61.416", \
          "16.285, 17.676, 20.661, 23.233, 26.969, 32.406, 40.345, 51.968, 69.032", \
          "19.61, 21.165, 24.435, 27.202, 31.166, 36.865, 45.107, 57.095, 74.612", \
          "23.841, 25.622, 29.306, 32.36, 36.658, 42.73, 51.381, 63.83, 81.895", \
          "29.193, 31.271, 35.521, 38.985, 43.773, 50.393, 59.631, 72.704, 91.459", \
          "35.983, 38.42, 43.392, 47.41, 52.885, 60.302, 70.405, 84.375, 104.06" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.761, 5.5718, 7.4112, 9.0754, 11.581, 15.355, 21.041, 29.61, 42.53", \
          "4.9969, 5.8588, 7.7843, 9.5039, 12.069, 15.903, 21.643, 30.259, 43.216", \
          "5.0742, 6.0177, 8.0851, 9.898, 12.566, 16.503, 22.339, 31.038, 44.062", \
          "4.8226, 5.9295, 8.2959, 10.317, 13.223, 17.41, 23.49, 32.406, 45.61", \
          "3.6506, 5.0332, 7.9307, 10.344, 13.726, 18.452, 25.093, 34.548, 48.229", \
          "2.4179, 3.99, 7.2586, 9.9536, 13.69, 18.836, 25.944, 35.878, 50.014", \
          "0.51374, 2.3209, 6.0468, 9.0894, 13.266, 18.948, 26.672, 37.274, 52.079", \
          "-2.3234, -0.21866, 4.0765, 7.5459, 12.262, 18.601, 27.101, 38.577, 54.315", \
          "-6.458, -3.9658, 1.0558, 5.0572, 10.432, 17.566, 27.005, 39.57, 56.527" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "8.2827, 10.508, 15.572, 20.165, 27.094, 37.547, 53.316, 77.103, 112.99", \
          "9.7315, 11.956, 17.019, 21.611, 28.538, 38.988, 54.752, 78.532, 114.41", \
          "11.612, 13.836, 18.897, 23.488, 30.413, 40.859, 56.617, 80.389, 116.25", \
          "15.367, 17.592, 22.652, 27.24, 34.161, 44.6, 60.346, 84.1, 119.93", \
          "22.86, 25.09, 30.151, 34.737, 41.651, 52.077, 67.802, 91.522, 127.3", \
          "29.05, 31.287, 36.354, 40.94, 47.85, 58.267, 73.976, 97.669, 133.41", \
          "37.776, 40.029, 45.112, 49.701, 56.609, 67.016, 82.703, 106.36, 142.04", \
          "50.065, 52.351, 57.469, 62.069, 68.979, 79.376, 95.035, 118.64, 154.24", \
          "67.345, 69.697, 74.888, 79.516, 86.44, 96.831, 112.46, 136, 171.49" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.6117, 7.4561, 11.653, 15.461, 21.205, 29.871, 42.946, 62.671, 92.432", \
          "6.8997, 8.7343, 12.91, 16.698, 22.415, 31.042, 44.061, 63.712, 93.379", \
          "8.5723, 10.394, 14.542, 18.305, 23.986, 32.561, 45.509, 65.065, 94.609", \
          "11.918, 13.714, 17.805, 21.519, 27.128, 35.601, 48.406, 67.77, 97.069", \
          "18.608, 20.354, 24.332, 27.947, 33.412, 41.68, 54.2, 73.181, 101.99", \
          "24.151, 25.854, 29.739, 33.272, 38.618, 46.716, 58.999, 77.663, 106.06", \
          "31.989, 33.633, 37.386, 40.803, 45.981, 53.838, 65.787, 84.002, 111.83", \
          "43.074, 44.634, 48.2, 51.453, 56.393, 63.91, 75.386, 92.966, 119.98", \
          "58.751, 60.192, 63.494, 66.515, 71.117, 78.154, 88.961, 105.64, 131.51" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "C & !A";
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.2701, 6.2697, 8.5286, 10.571, 13.647, 18.278, 25.249, 35.743, 51.545", \
          "5.893, 6.9874, 9.3303, 11.41, 14.524, 19.203, 26.246, 36.859, 52.854", \
          "6.4472, 7.7025, 10.215, 12.366, 15.537, 20.261, 27.339, 37.98, 54.003", \
          "7.2044, 8.7414, 11.642, 13.987, 17.333, 22.2, 29.391, 40.116, 56.204", \
          "8.2621, 10.153, 13.712, 16.477, 20.255, 25.525, 33.061, 44.062, 60.36", \
          "8.991, 11.054, 15.011, 18.083, 22.217, 27.86, 35.747, 47.051, 63.592", \
          "9.9427, 12.16, 16.524, 19.947, 24.534, 30.697, 39.117, 50.914, 67.873", \
          "11.223, 13.57, 18.32, 22.116, 27.229, 34.058, 43.229, 55.783, 73.431", \
          "12.982, 15.434, 20.526, 24.687, 30.361, 37.972, 48.118, 61.75, 80.466" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "5.6854, 6.497, 8.3272, 9.9808, 12.471, 16.225, 21.884, 30.42, 43.294", \
          "6.7483, 7.69, 9.6796, 11.409, 13.965, 17.772, 23.473, 32.039, 44.934", \
          "7.54, 8.669, 10.941, 12.828, 15.536, 19.477, 25.288, 33.939, 46.897", \
          "8.5074, 9.9094, 12.687, 14.915, 17.995, 22.304, 28.447, 37.377, 50.554", \
          "9.7468, 11.434, 14.865, 17.628, 21.388, 26.483, 33.448, 43.153, 57.004", \
          "10.571, 12.381, 16.134, 19.2, 23.395, 29.06, 36.697, 47.116, 61.646", \
          "11.633, 13.547, 17.591, 20.954, 25.606, 31.926, 40.412, 51.817, 67.372", \
          "13.054, 15.051, 19.343, 22.976, 28.073, 35.083, 44.55, 57.21, 74.199", \
          "15, 17.061, 21.555, 25.419, 30.921, 38.602, 49.109, 63.233, 82.066" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "7.4545, 9.7109, 14.847, 19.509, 26.544, 37.161, 53.184, 77.364, 113.85", \
          "8.9294, 11.161, 16.249, 20.874, 27.862, 38.424, 54.386, 78.505, 114.93", \
          "10.845, 13.045, 18.07, 22.646, 29.573, 40.063, 55.947, 79.986, 116.34", \
          "14.676, 16.812, 21.711, 26.19, 32.995, 43.342, 59.068, 82.949, 119.16", \
          "22.338, 24.347, 28.993, 33.278, 39.84, 49.899, 65.311, 88.874, 124.79", \
          "28.685, 30.589, 35.026, 39.15, 45.51, 55.331, 70.482, 93.783, 129.45", \
          "37.661, 39.417, 43.557, 47.455, 53.529, 63.013, 77.796, 100.73, 136.05", \
          "50.356, 51.901, 55.623, 59.199, 64.87, 73.878, 88.139, 110.54, 145.38", \
          "68.309, 69.556, 72.686, 75.808, 80.908, 89.242, 102.77, 124.43, 158.57" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.604, 8.4061, 12.507, 16.227, 21.839, 30.305, 43.075, 62.339, 91.4", \
          "8.0231, 9.8252, 13.925, 17.644, 23.254, 31.717, 44.483, 63.74, 92.79", \
          "9.8613, 11.664, 15.764, 19.483, 25.091, 33.55, 46.31, 65.558, 94.595", \
          "13.522, 15.33, 19.435, 23.153, 28.759, 37.212, 49.962, 69.194, 98.204", \
          "20.781, 22.613, 26.742, 30.469, 36.077, 44.524, 57.257, 76.458, 105.42", \
          "26.734, 28.599, 32.764, 36.504, 42.12, 50.568, 63.291, 82.469, 111.39", \
          "35.067, 36.994, 41.231, 45.002, 50.639, 59.094, 71.809, 90.959, 119.83", \
          "46.688, 48.734, 53.112, 56.945, 62.63, 71.112, 83.827, 102.95, 131.74", \
          "62.827, 65.09, 69.737, 73.695, 79.479, 88.027, 100.77, 119.86, 148.57" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "5.2225, 6.1888, 8.3849, 11.784, 12.159, 12.442, 13.395, 13.759, 15.711, 17.709, 17.78, 24.926, 29.611, 35.363, 51.089", \
          "6.117, 7.099, 9.3226, 12.755, 13.142, 13.428, 14.393, 14.761, 16.735, 18.756, 18.828, 26.048, 30.778, 36.58, 52.424", \
          "7.1527, 8.1638, 10.432, 13.907, 14.289, 14.571, 15.545, 15.916, 17.906, 19.942, 20.014, 27.281, 32.039, 37.874, 53.804", \
          "8.4474, 9.5135, 11.869, 15.425, 15.813, 16.101, 17.067, 17.444, 19.458, 21.515, 21.588, 28.911, 33.698, 39.564, 55.57", \
          "8.9432, 10.035, 12.433, 16.029, 16.42, 16.71, 17.684, 18.055, 20.081, 22.148, 22.222, 29.571, 34.37, 40.248, 56.279", \
          "11.839, 13.111, 15.826, 19.749, 20.169, 20.479, 21.516, 21.909, 23.998, 26.153, 26.229, 33.798, 38.695, 44.666, 60.875", \
          "16.354, 17.925, 21.227, 25.852, 26.338, 26.694, 27.881, 28.329, 30.684, 33.03, 33.114, 41.284, 46.457, 52.69, 69.369", \
          "19.536, 21.282, 24.964, 30.1, 30.636, 31.03, 32.336, 32.827, 35.404, 37.953, 38.042, 46.766, 52.212, 58.711, 75.885", \
          "23.662, 25.585, 29.668, 35.394, 35.991, 36.429, 37.883, 38.43, 41.288, 44.105, 44.203, 53.721, 59.573, 66.482, 84.452" \
          );
        }
        cell_fall (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "4.7611, 5.5637, 7.3841, 10.2, 10.511, 10.741, 11.516, 11.812, 13.399, 15.026, 15.083, 20.904, 24.724, 29.415, 42.251", \
          "5.2004, 6.0551, 7.9387, 10.804, 11.118, 11.352, 12.135, 12.435, 14.038, 15.678, 15.736, 21.6, 25.445, 30.165, 43.076", \
          "5.5217, 6.473, 8.485, 11.447, 11.769, 12.007, 12.806, 13.11, 14.736, 16.395, 16.454, 22.358, 26.219, 30.953, 43.887", \
          "5.7219, 6.8103, 9.0324, 12.176, 12.512, 12.76, 13.589, 13.904, 15.58, 17.278, 17.338, 23.332, 27.229, 31.995, 44.979", \
          "5.7532, 6.8938, 9.2035, 12.43, 12.773, 13.025, 13.87, 14.19, 15.89, 17.608, 17.668, 23.709, 27.625, 32.407, 45.419", \
          "5.5792, 6.9867, 9.8086, 13.6, 13.992, 14.28, 15.236, 15.595, 17.485, 19.364, 19.43, 25.869, 29.957, 34.896, 48.171", \
          "4.5197, 6.1977, 9.6509, 14.32, 14.799, 15.15, 16.31, 16.745, 19.009, 21.228, 21.305, 28.681, 33.217, 38.588, 52.647", \
          "3.4371, 5.2295, 8.9852, 14.15, 14.682, 15.073, 16.363, 16.847, 19.364, 21.827, 21.912, 30.023, 34.945, 40.709, 55.537", \
          "1.804, 3.6913, 7.7156, 13.363, 13.951, 14.382, 15.81, 16.346, 19.141, 21.88, 21.975, 30.981, 36.409, 42.713, 58.669" \
          );
        }
        rise_transition (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "7.6377, 9.8532, 14.895, 22.713, 23.576, 23.553, 25.755, 26.597, 31.111, 35.739, 35.903, 52.479, 63.365, 76.738, 113.35", \
          "9.216, 11.416, 16.423, 23.469, 24.345, 24.994, 27.18, 28.016, 32.5, 37.099, 37.262, 53.758, 64.603, 77.936, 114.47", \
          "11.266, 13.445, 18.408, 26.109, 26.96, 27.59, 29.031, 29.858, 34.302, 38.865, 39.027, 55.418, 66.212, 79.492, 115.92", \
          "14.157, 16.308, 21.207, 28.815, 29.657, 30.28, 31.642, 32.458, 36.845, 41.356, 41.517, 57.761, 68.48, 81.688, 117.98", \
          "15.365, 17.504, 22.376, 29.946, 30.783, 31.403, 33.493, 34.291, 37.908, 42.397, 42.557, 58.739, 69.428, 82.605, 118.84", \
          "23.564, 25.621, 30.314, 37.621, 38.43, 39.03, 41.05, 41.823, 45.119, 49.461, 49.616, 65.381, 75.861, 88.83, 124.67", \
          "39.962, 41.856, 46.19, 52.97, 53.723, 54.282, 56.165, 56.886, 60.764, 64.758, 63.734, 78.664, 88.727, 101.28, 136.32", \
          "53.547, 55.306, 59.342, 65.686, 66.393, 66.917, 68.687, 69.365, 73.018, 76.79, 76.924, 89.669, 99.385, 111.59, 145.98", \
          "72.758, 74.326, 77.942, 83.669, 84.31, 84.786, 86.395, 87.012, 90.347, 93.805, 93.928, 105.23, 114.46, 126.18, 159.63" \
          );
        }
        fall_transition (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "5.1591, 6.987, 11.149, 17.605, 18.318, 18.846, 20.626, 21.306, 24.953, 28.692, 28.824, 42.217, 51.013, 61.819, 91.402", \
          "6.6809, 8.4816, 12.587, 18.972, 19.678, 20.201, 21.964, 22.637, 26.253, 29.963, 30.095, 43.404, 52.157, 62.921, 92.421", \
          "8.6572, 10.423, 14.456, 20.747, 21.443, 21.96, 23.701, 24.366, 27.942, 31.614, 31.745, 44.946, 53.644, 64.352, 93.744", \
          "11.445, 13.161, 17.093, 23.251, 23.935, 24.442, 26.152, 26.806, 30.324, 33.944, 34.073, 47.121, 55.741, 66.37, 95.61", \
          "12.61, 14.305, 18.194, 24.297, 24.975, 25.478, 27.176, 27.825, 31.32, 34.917, 35.045, 48.029, 56.617, 67.214, 96.39", \
          "20.515, 22.068, 25.669, 31.397, 32.038, 32.515, 34.125, 34.742, 38.075, 41.522, 41.645, 54.196, 62.564, 72.938, 101.68", \
          "36.326, 37.596, 40.619, 45.597, 46.165, 46.588, 48.024, 48.577, 51.585, 54.732, 54.845, 66.53, 74.456, 84.386, 112.27", \
          "49.424, 50.46, 53.004, 57.361, 57.868, 58.246, 59.537, 60.037, 62.777, 65.676, 65.78, 76.747, 84.309, 93.87, 121.04", \
          "67.947, 68.652, 70.519, 73.998, 74.419, 74.734, 75.821, 76.245, 78.605, 81.152, 81.245, 91.197, 98.242, 107.28, 133.44" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B & A";
        cell_rise (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "5.2225, 6.1888, 8.3849, 11.784, 12.159, 12.437, 13.372, 13.729, 15.644, 17.606, 17.676, 24.694, 29.299, 34.952, 50.414", \
          "6.117, 7.099, 9.3226, 12.755, 13.133, 13.413, 14.356, 14.717, 16.647, 18.624, 18.694, 25.761, 30.394, 36.079, 51.614", \
          "7.1527, 8.1638, 10.432, 13.907, 14.289, 14.571, 15.523, 15.886, 17.83, 19.82, 19.89, 26.994, 31.648, 37.356, 52.95", \
          "8.4474, 9.5135, 11.869, 15.425, 15.813, 16.101, 17.067, 17.435, 19.405, 21.415, 21.486, 28.644, 33.323, 39.057, 54.709", \
          "8.9432, 10.035, 12.433, 16.029, 16.42, 16.71, 17.684, 18.055, 20.036, 22.057, 22.129, 29.312, 34.003, 39.748, 55.422", \
          "11.839, 13.111, 15.826, 19.749, 20.169, 20.479, 21.516, 21.909, 23.998, 26.11, 26.184, 33.594, 38.385, 44.225, 60.07", \
          "16.354, 17.925, 21.227, 25.852, 26.338, 26.694, 27.881, 28.329, 30.684, 33.03, 33.113, 41.144, 46.222, 52.334, 68.669", \
          "19.536, 21.282, 24.964, 30.1, 30.636, 31.03, 32.336, 32.827, 35.404, 37.953, 38.042, 46.646, 52.005, 58.394, 75.247", \
          "23.662, 25.585, 29.668, 35.394, 35.991, 36.429, 37.883, 38.43, 41.288, 44.105, 44.203, 53.602, 59.376, 66.187, 83.866" \
          );
        }
        cell_fall (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "4.7611, 5.5637, 7.3841, 10.2, 10.511, 10.741, 11.516, 11.812, 13.399, 15.026, 15.083, 20.904, 24.724, 29.415, 42.251", \
          "5.2004, 6.0551, 7.9387, 10.804, 11.118, 11.352, 12.135, 12.435, 14.038, 15.678, 15.736, 21.6, 25.445, 30.165, 43.076", \
          "5.5217, 6.473, 8.485, 11.447, 11.769, 12.007, 12.806, 13.11, 14.736, 16.395, 16.454, 22.358, 26.219, 30.953, 43.887", \
          "5.7219, 6.8103, 9.0324, 12.176, 12.512, 12.76, 13.589, 13.904, 15.58, 17.278, 17.338, 23.332, 27.229, 31.995, 44.979", \
          "5.7532, 6.8938, 9.2035, 12.43, 12.773, 13.025, 13.87, 14.19, 15.89, 17.608, 17.668, 23.709, 27.625, 32.407, 45.419", \
          "5.5792, 6.9867, 9.8086, 13.6, 13.992, 14.28, 15.236, 15.595, 17.485, 19.364, 19.43, 25.869, 29.957, 34.896, 48.171", \
          "4.5197, 6.1977, 9.6509, 14.32, 14.799, 15.15, 16.31, 16.745, 19.009, 21.228, 21.305, 28.681, 33.217, 38.588, 52.647", \
          "3.4371, 5.2295, 8.9852, 14.15, 14.682, 15.073, 16.363, 16.847, 19.364, 21.827, 21.912, 30.023, 34.945, 40.709, 55.537", \
          "1.804, 3.6913, 7.7156, 13.363, 13.951, 14.382, 15.81, 16.346, 19.141, 21.88, 21.975, 30.981, 36.409, 42.713, 58.669" \
          );
        }
        rise_transition (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "7.6377, 9.8532, 14.895, 22.713, 23.576, 24.216, 26.37, 27.192, 31.606, 36.13, 36.29, 52.489, 63.125, 76.19, 111.95", \
          "9.216, 11.416, 16.423, 24.19, 25.048, 25.684, 27.825, 28.642, 33.03, 37.528, 37.687, 53.801, 64.386, 77.394, 113.02", \
          "11.266, 13.445, 18.408, 26.109, 26.96, 27.59, 29.714, 30.525, 34.879, 39.343, 39.501, 55.504, 66.024, 78.958, 114.42", \
          "14.157, 16.308, 21.207, 28.815, 29.657, 30.28, 32.379, 33.181, 37.487, 41.904, 42.061, 57.908, 68.335, 81.165, 116.38", \
          "15.365, 17.504, 22.376, 29.946, 30.783, 31.403, 33.493, 34.291, 38.577, 42.974, 43.13, 58.912, 69.3, 82.086, 117.2", \
          "23.564, 25.621, 30.314, 37.621, 38.43, 39.03, 41.05, 41.823, 45.972, 50.235, 50.387, 65.726, 75.852, 88.343, 122.77", \
          "39.962, 41.856, 46.19, 52.97, 53.723, 54.282, 56.165, 56.886, 60.764, 64.758, 64.901, 79.355, 88.957, 100.86, 133.91", \
          "53.547, 55.306, 59.342, 65.686, 66.393, 66.917, 68.687, 69.365, 73.018, 76.79, 76.924, 90.645, 99.813, 111.22, 143.13", \
          "72.758, 74.326, 77.942, 83.669, 84.31, 84.786, 86.395, 87.012, 90.347, 93.805, 93.928, 106.61, 115.17, 125.88, 156.18" \
          );
        }
        fall_transition (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "5.1591, 6.987, 11.149, 17.605, 18.318, 18.846, 20.626, 21.306, 24.953, 28.692, 28.824, 42.217, 51.013, 61.819, 91.402", \
          "6.6809, 8.4816, 12.587, 18.972, 19.678, 20.201, 21.964, 22.637, 26.253, 29.963, 30.095, 43.404, 52.157, 62.921, 92.421", \
          "8.6572, 10.423, 14.456, 20.747, 21.443, 21.96, 23.701, 24.366, 27.942, 31.614, 31.745, 44.946, 53.644, 64.352, 93.744", \
          "11.445, 13.161, 17.093, 23.251, 23.935, 24.442, 26.152, 26.806, 30.324, 33.944, 34.073, 47.121, 55.741, 66.37, 95.61", \
          "12.61, 14.305, 18.194, 24.297, 24.975, 25.478, 27.176, 27.825, 31.32, 34.917, 35.045, 48.029, 56.617, 67.214, 96.39", \
          "20.515, 22.068, 25.669, 31.397, 32.038, 32.515, 34.125, 34.742, 38.075, 41.522, 41.645, 54.196, 62.564, 72.938, 101.68", \
          "36.326, 37.596, 40.619, 45.597, 46.165, 46.588, 48.024, 48.577, 51.585, 54.732, 54.845, 66.53, 74.456, 84.386, 112.27", \
          "49.424, 50.46, 53.004, 57.361, 57.868, 58.246, 59.537, 60.037, 62.777, 65.676, 65.78, 76.747, 84.309, 93.87, 121.04", \
          "67.947, 68.652, 70.519, 73.998, 74.419, 74.734, 75.821, 76.245, 78.605, 81.152, 81.245, 91.197, 98.242, 107.28, 133.44" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B & !A";
        cell_rise (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "5.0801, 6.0675, 8.3095, 11.776, 12.159, 12.442, 13.395, 13.759, 15.711, 17.709, 17.78, 24.926, 29.611, 35.363, 51.089", \
          "5.9618, 6.9673, 9.2432, 12.755, 13.142, 13.428, 14.393, 14.761, 16.735, 18.756, 18.828, 26.048, 30.778, 36.58, 52.424", \
          "6.9784, 8.0137, 10.336, 13.891, 14.282, 14.571, 15.545, 15.916, 17.906, 19.942, 20.014, 27.281, 32.039, 37.874, 53.804", \
          "8.2511, 9.3422, 11.751, 15.387, 15.785, 16.079, 17.067, 17.444, 19.458, 21.515, 21.588, 28.911, 33.698, 39.564, 55.57", \
          "8.7391, 9.8561, 12.307, 15.983, 16.384, 16.68, 17.675, 18.055, 20.081, 22.148, 22.222, 29.571, 34.37, 40.248, 56.279", \
          "11.596, 12.897, 15.666, 19.665, 20.093, 20.409, 21.466, 21.867, 23.998, 26.153, 26.229, 33.798, 38.695, 44.666, 60.875", \
          "16.064, 17.671, 21.037, 25.738, 26.231, 26.594, 27.799, 28.254, 30.646, 33.03, 33.114, 41.284, 46.457, 52.69, 69.369", \
          "19.218, 21.007, 24.762, 29.981, 30.525, 30.924, 32.249, 32.748, 35.36, 37.945, 38.036, 46.766, 52.212, 58.711, 75.885", \
          "23.312, 25.283, 29.454, 35.275, 35.881, 36.326, 37.801, 38.355, 41.251, 44.103, 44.203, 53.721, 59.573, 66.482, 84.452" \
          );
        }
        cell_fall (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "4.5827, 5.3744, 7.1715, 9.9539, 10.261, 10.489, 11.255, 11.547, 13.117, 14.726, 14.783, 20.542, 24.322, 28.965, 41.672", \
          "5.0377, 5.8777, 7.7312, 10.552, 10.861, 11.091, 11.863, 12.157, 13.735, 15.35, 15.408, 21.181, 24.966, 29.614, 42.328", \
          "5.3792, 6.3138, 8.2936, 11.21, 11.527, 11.761, 12.548, 12.847, 14.449, 16.082, 16.14, 21.953, 25.754, 30.415, 43.15", \
          "5.6011, 6.6727, 8.8617, 11.959, 12.29, 12.534, 13.351, 13.662, 15.312, 16.985, 17.044, 22.947, 26.784, 31.476, 44.261", \
          "5.6392, 6.7634, 9.0405, 12.221, 12.559, 12.808, 13.64, 13.955, 15.63, 17.322, 17.382, 23.332, 27.188, 31.897, 44.708", \
          "5.4864, 6.8844, 9.6829, 13.434, 13.822, 14.107, 15.051, 15.407, 17.272, 19.127, 19.192, 25.543, 29.572, 34.439, 47.514", \
          "4.4098, 6.0919, 9.5452, 14.199, 14.675, 15.024, 16.178, 16.61, 18.857, 21.058, 21.135, 28.436, 32.919, 38.223, 52.09", \
          "3.2919, 5.0957, 8.8668, 14.035, 14.567, 14.957, 16.245, 16.727, 19.236, 21.687, 21.772, 29.825, 34.701, 40.405, 55.052", \
          "1.5969, 3.5025, 7.5576, 13.231, 13.82, 14.253, 15.683, 16.22, 19.016, 21.753, 21.848, 30.823, 36.218, 42.474, 58.27" \
          );
        }
        rise_transition (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "6.608, 8.871, 14.023, 22.015, 22.898, 23.553, 25.755, 26.597, 31.111, 35.739, 35.903, 52.479, 63.365, 76.738, 113.35", \
          "8.2207, 10.455, 15.55, 23.469, 24.345, 24.994, 27.18, 28.016, 32.5, 37.099, 37.262, 53.758, 64.603, 77.936, 114.47", \
          "10.315, 12.513, 17.533, 25.358, 26.224, 26.867, 29.031, 29.858, 34.302, 38.865, 39.027, 55.418, 66.212, 79.492, 115.92", \
          "13.27, 15.416, 20.331, 28.022, 28.875, 29.508, 31.642, 32.458, 36.845, 41.356, 41.517, 57.761, 68.48, 81.688, 117.98", \
          "14.504, 16.628, 21.5, 29.135, 29.983, 30.612, 32.733, 33.544, 37.908, 42.397, 42.557, 58.739, 69.428, 82.605, 118.84", \
          "22.882, 24.858, 29.432, 36.688, 37.499, 38.102, 40.136, 40.915, 45.119, 49.461, 49.616, 65.381, 75.861, 88.83, 124.67", \
          "39.637, 41.319, 45.298, 51.795, 52.533, 53.081, 54.942, 55.657, 59.541, 63.59, 63.734, 78.664, 88.727, 101.28, 136.32", \
          "53.518, 54.955, 58.441, 64.31, 64.987, 65.491, 67.207, 67.87, 71.489, 75.294, 75.431, 89.669, 99.385, 111.59, 145.98", \
          "73.148, 74.24, 77.029, 82.009, 82.599, 83.041, 84.554, 85.142, 88.385, 91.846, 91.971, 105.23, 114.46, 126.18, 159.63" \
          );
        }
        fall_transition (delay_template_9x15) {
          index_1 ("2.3, 10, 20, 34.107, 40, 80, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.9033, 2.0011, 2.0735, 2.3173, 2.4104, 2.91, 3.422, 3.4401, 5.2733, 6.4767, 7.9548, 12");
          values ( \
          "5.907, 7.7019, 11.787, 18.12, 18.82, 19.338, 21.083, 21.75, 25.326, 28.991, 29.121, 42.245, 50.862, 61.448, 90.424", \
          "7.3716, 9.1523, 13.206, 19.494, 20.188, 20.703, 22.436, 23.098, 26.65, 30.292, 30.421, 43.468, 52.039, 62.573, 91.428", \
          "9.2736, 11.036, 15.049, 21.277, 21.966, 22.476, 24.193, 24.849, 28.371, 31.982, 32.11, 45.056, 53.568, 64.034, 92.731", \
          "11.957, 13.693, 17.649, 23.793, 24.473, 24.976, 26.672, 27.32, 30.798, 34.366, 34.493, 47.297, 55.724, 66.095, 94.57", \
          "13.078, 14.803, 18.735, 24.845, 25.52, 26.021, 27.707, 28.352, 31.812, 35.362, 35.488, 48.233, 56.625, 66.956, 95.338", \
          "20.686, 22.338, 26.108, 31.979, 32.629, 33.111, 34.736, 35.357, 38.693, 42.122, 42.244, 54.586, 62.74, 72.801, 100.55", \
          "35.902, 37.407, 40.852, 46.248, 46.847, 47.292, 48.792, 49.366, 52.457, 55.642, 55.755, 67.293, 74.968, 84.489, 110.98", \
          "48.507, 49.89, 53.067, 58.068, 58.626, 59.04, 60.437, 60.972, 63.859, 66.842, 66.948, 77.82, 85.099, 94.172, 119.62", \
          "66.334, 67.545, 70.342, 74.785, 75.284, 75.654, 76.905, 77.386, 79.984, 82.681, 82.778, 92.707, 99.426, 107.87, 131.84" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.6842, 5.6827, 7.9428, 9.9857, 13.062, 17.696, 24.681, 35.213, 51.096", \
          "6.1561, 7.2434, 9.6504, 11.786, 14.96, 19.691, 26.762, 37.366, 53.307", \
          "7.5858, 8.7746, 11.367, 13.633, 16.963, 21.865, 29.11, 39.877, 55.958", \
          "9.8616, 11.224, 14.128, 16.62, 20.228, 25.461, 33.08, 44.24, 60.701", \
          "13.368, 15.047, 18.509, 21.389, 25.467, 31.262, 39.544, 51.462, 68.748", \
          "15.72, 17.633, 21.523, 24.706, 29.146, 35.359, 44.125, 56.604, 74.53", \
          "18.579, 20.775, 25.212, 28.799, 33.727, 40.508, 49.914, 63.118, 81.874", \
          "22.091, 24.603, 29.696, 33.793, 39.367, 46.914, 57.187, 71.351, 91.18", \
          "26.499, 29.339, 35.157, 39.86, 46.241, 54.793, 66.237, 81.7, 102.95" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.1536, 4.9798, 6.8493, 8.5394, 11.084, 14.919, 20.699, 29.414, 42.559", \
          "5.2759, 6.1897, 8.1857, 9.9455, 12.557, 16.451, 22.279, 31.033, 44.206", \
          "6.199, 7.264, 9.4999, 11.404, 14.164, 18.197, 24.147, 32.999, 46.247", \
          "7.174, 8.5238, 11.26, 13.5, 16.633, 21.049, 27.36, 36.526, 50.03", \
          "7.8052, 9.5657, 13.094, 15.929, 19.798, 25.06, 32.268, 42.303, 56.58", \
          "7.8475, 9.8455, 13.848, 17.062, 21.436, 27.337, 35.291, 46.125, 61.179", \
          "7.6268, 9.8807, 14.387, 18.012, 22.954, 29.615, 38.528, 50.472, 66.693", \
          "7.0709, 9.6061, 14.641, 18.691, 24.232, 31.733, 41.779, 55.146, 72.998", \
          "6.083, 8.9418, 14.543, 19.026, 25.173, 33.543, 44.826, 59.872, 79.821" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "7.6642, 9.9418, 15.116, 19.805, 26.877, 37.543, 53.63, 77.896, 114.5", \
          "8.9452, 11.248, 16.451, 21.153, 28.236, 38.91, 55.004, 79.275, 115.88", \
          "10.609, 12.945, 18.185, 22.904, 30.001, 40.686, 56.788, 81.065, 117.68", \
          "13.936, 16.338, 21.653, 26.406, 33.53, 44.237, 60.356, 84.645, 121.27", \
          "20.59, 23.125, 28.589, 33.409, 40.589, 51.341, 67.492, 91.805, 128.44", \
          "26.103, 28.748, 34.336, 39.21, 46.437, 57.225, 73.404, 97.737, 134.39", \
          "33.899, 36.699, 42.462, 47.415, 54.707, 65.547, 81.765, 106.13, 142.8", \
          "44.924, 47.944, 53.954, 59.018, 66.403, 77.316, 93.589, 117.99, 154.69", \
          "60.515, 63.847, 70.207, 75.427, 82.943, 93.96, 110.31, 134.77, 171.51" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.2908, 8.1409, 12.343, 16.151, 21.893, 30.552, 43.611, 63.309, 93.022", \
          "7.5255, 9.4016, 13.637, 17.461, 23.216, 31.887, 44.955, 64.659, 94.377", \
          "9.1253, 11.036, 15.314, 19.16, 24.934, 33.62, 46.7, 66.413, 96.137", \
          "12.312, 14.295, 18.664, 22.553, 28.366, 37.083, 50.188, 69.919, 99.657", \
          "18.637, 20.776, 25.338, 29.32, 35.215, 44, 57.157, 76.927, 106.69", \
          "23.827, 26.106, 30.842, 34.907, 40.876, 49.72, 62.924, 82.728, 112.52", \
          "31.091, 33.586, 38.587, 42.78, 48.86, 57.795, 71.068, 90.924, 120.75", \
          "41.214, 44.05, 49.465, 53.855, 60.107, 69.183, 82.564, 102.5, 132.38", \
          "55.241, 58.621, 64.699, 69.404, 75.929, 85.227, 98.78, 118.84, 148.81" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B & C";
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.2444, 5.2446, 7.5066, 9.5504, 12.627, 17.263, 24.249, 34.783, 50.67", \
          "5.6567, 6.7496, 9.1626, 11.3, 14.476, 19.206, 26.277, 36.882, 52.824", \
          "7.0413, 8.2382, 10.837, 13.105, 16.433, 21.331, 28.572, 39.334, 55.411", \
          "9.264, 10.642, 13.556, 16.047, 19.648, 24.868, 32.471, 43.611, 60.053", \
          "12.719, 14.427, 17.913, 20.794, 24.86, 30.628, 38.87, 50.74, 67.972", \
          "15.064, 17.012, 20.935, 24.121, 28.547, 34.727, 43.439, 55.848, 73.693", \
          "17.956, 20.188, 24.663, 28.253, 33.166, 39.906, 49.244, 62.354, 80.995", \
          "21.573, 24.117, 29.241, 33.341, 38.895, 46.393, 56.58, 70.622, 90.296", \
          "26.203, 29.062, 34.896, 39.593, 45.944, 54.431, 65.767, 81.075, 102.12" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.1536, 4.9798, 6.8493, 8.5394, 11.084, 14.919, 20.699, 29.414, 42.559", \
          "5.2759, 6.1897, 8.1857, 9.9455, 12.557, 16.451, 22.279, 31.033, 44.206", \
          "6.199, 7.264, 9.4999, 11.404, 14.164, 18.197, 24.147, 32.999, 46.247", \
          "7.174, 8.5238, 11.26, 13.5, 16.633, 21.049, 27.36, 36.526, 50.03", \
          "7.8052, 9.5657, 13.094, 15.929, 19.798, 25.06, 32.268, 42.303, 56.58", \
          "7.8475, 9.8455, 13.848, 17.062, 21.436, 27.337, 35.291, 46.125, 61.179", \
          "7.6268, 9.8807, 14.387, 18.012, 22.954, 29.615, 38.528, 50.472, 66.693", \
          "7.0709, 9.6061, 14.641, 18.691, 24.232, 31.733, 41.779, 55.146, 72.998", \
          "6.083, 8.9418, 14.543, 19.026, 25.173, 33.543, 44.826, 59.872, 79.821" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "8.1757, 10.452, 15.632, 20.33, 27.419, 38.111, 54.242, 78.575, 115.28", \
          "9.6252, 11.9, 17.075, 21.769, 28.85, 39.531, 55.645, 79.953, 116.63", \
          "11.497, 13.773, 18.944, 23.633, 30.705, 41.373, 57.465, 81.743, 118.37", \
          "15.209, 17.492, 22.666, 27.349, 34.407, 45.049, 61.101, 85.318, 121.86", \
          "22.504, 24.83, 30.04, 34.727, 41.771, 52.373, 68.352, 92.454, 128.83", \
          "28.427, 30.812, 36.083, 40.787, 47.832, 58.413, 74.34, 98.352, 134.59", \
          "36.631, 39.132, 44.53, 49.281, 56.346, 66.911, 82.777, 106.67, 142.72", \
          "47.92, 50.638, 56.289, 61.143, 68.272, 78.846, 94.65, 118.4, 154.2", \
          "63.335, 66.441, 72.57, 77.637, 84.92, 95.561, 111.32, 134.89, 170.37" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.2908, 8.1409, 12.343, 16.151, 21.893, 30.552, 43.611, 63.309, 93.022", \
          "7.5255, 9.4016, 13.637, 17.461, 23.216, 31.887, 44.955, 64.659, 94.377", \
          "9.1253, 11.036, 15.314, 19.16, 24.934, 33.62, 46.7, 66.413, 96.137", \
          "12.312, 14.295, 18.664, 22.553, 28.366, 37.083, 50.188, 69.919, 99.657", \
          "18.637, 20.776, 25.338, 29.32, 35.215, 44, 57.157, 76.927, 106.69", \
          "23.827, 26.106, 30.842, 34.907, 40.876, 49.72, 62.924, 82.728, 112.52", \
          "31.091, 33.586, 38.587, 42.78, 48.86, 57.795, 71.068, 90.924, 120.75", \
          "41.214, 44.05, 49.465, 53.855, 60.107, 69.183, 82.564, 102.5, 132.38", \
          "55.241, 58.621, 64.699, 69.404, 75.929, 85.227, 98.78, 118.84, 148.81" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B & !C";
        cell_rise (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "4.6842, 5.6827, 7.9428, 9.9857, 13.062, 17.696, 24.681, 35.213, 51.096", \
          "6.1561, 7.2434, 9.6504, 11.786, 14.96, 19.691, 26.762, 37.366, 53.307", \
          "7.5858, 8.7746, 11.367, 13.633, 16.963, 21.865, 29.11, 39.877, 55.958", \
          "9.8616, 11.224, 14.128, 16.62, 20.228, 25.461, 33.08, 44.24, 60.701", \
          "13.368, 15.047, 18.509, 21.389, 25.467, 31.262, 39.544, 51.462, 68.748", \
          "15.72, 17.633, 21.523, 24.706, 29.146, 35.359, 44.125, 56.604, 74.53", \
          "18.579, 20.775, 25.212, 28.799, 33.727, 40.508, 49.914, 63.118, 81.874", \
          "22.091, 24.603, 29.696, 33.793, 39.367, 46.914, 57.187, 71.351, 91.18", \
          "26.499, 29.339, 35.157, 39.86, 46.241, 54.793, 66.237, 81.7, 102.95" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "3.7826, 4.6083, 6.4754, 8.1629, 10.704, 14.532, 20.303, 29.005, 42.13", \
          "4.8947, 5.8186, 7.8241, 9.5861, 12.197, 16.087, 21.908, 30.648, 43.801", \
          "5.7777, 6.8666, 9.1313, 11.048, 13.816, 17.851, 23.798, 32.641, 45.872", \
          "6.6814, 8.0671, 10.855, 13.124, 16.282, 20.718, 27.04, 36.208, 49.702", \
          "7.2558, 9.0472, 12.629, 15.501, 19.412, 24.718, 31.964, 42.027, 56.317", \
          "7.3026, 9.3202, 13.361, 16.607, 21.024, 26.975, 34.983, 45.863, 60.95", \
          "7.1267, 9.3829, 13.899, 17.542, 22.517, 29.228, 38.203, 50.213, 66.492", \
          "6.6712, 9.1854, 14.19, 18.234, 23.787, 31.324, 41.43, 54.877, 72.812", \
          "5.8586, 8.6665, 14.183, 18.626, 24.751, 33.129, 44.456, 59.581, 79.634" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "7.6642, 9.9418, 15.116, 19.805, 26.877, 37.543, 53.63, 77.896, 114.5", \
          "8.9452, 11.248, 16.451, 21.153, 28.236, 38.91, 55.004, 79.275, 115.88", \
          "10.609, 12.945, 18.185, 22.904, 30.001, 40.686, 56.788, 81.065, 117.68", \
          "13.936, 16.338, 21.653, 26.406, 33.53, 44.237, 60.356, 84.645, 121.27", \
          "20.59, 23.125, 28.589, 33.409, 40.589, 51.341, 67.492, 91.805, 128.44", \
          "26.103, 28.748, 34.336, 39.21, 46.437, 57.225, 73.404, 97.737, 134.39", \
          "33.899, 36.699, 42.462, 47.415, 54.707, 65.547, 81.765, 106.13, 142.8", \
          "44.924, 47.944, 53.954, 59.018, 66.403, 77.316, 93.589, 117.99, 154.69", \
          "60.515, 63.847, 70.207, 75.427, 82.943, 93.96, 110.31, 134.77, 171.51" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.3, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("0.19664, 0.44749, 1.0183, 1.5361, 2.3173, 3.4957, 5.2733, 7.9548, 12");
          values ( \
          "6.5552, 8.4057, 12.617, 16.436, 22.199, 30.891, 44.004, 63.786, 93.627", \
          "7.9784, 9.8287, 14.037, 17.852, 23.608, 32.291, 45.389, 65.148, 94.958", \
          "9.8092, 11.663, 15.872, 19.685, 25.434, 34.105, 47.184, 66.915, 96.685", \
          "13.414, 15.287, 19.512, 23.326, 29.069, 37.721, 50.766, 70.444, 100.13", \
          "20.413, 22.369, 26.678, 30.521, 36.271, 44.904, 57.896, 77.477, 107.02", \
          "26.021, 28.079, 32.506, 36.395, 42.173, 50.808, 63.769, 83.28, 112.71", \
          "33.692, 35.938, 40.589, 44.576, 50.423, 59.086, 72.024, 91.451, 120.72", \
          "44.094, 46.666, 51.73, 55.909, 61.905, 70.654, 83.597, 102.94, 132.01", \
          "58.076, 61.181, 66.966, 71.502, 77.798, 86.751, 99.772, 119.04, 147.88" \
          );
        }
      }
    }
  }

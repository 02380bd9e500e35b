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
    cell_leakage_power : 2965.3;
    leakage_power () {
      when : "!A & !B";
      value : 843.11;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 2039;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 2078.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 6900.9;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.43502;
      rise_capacitance : 0.44139;
      fall_capacitance : 0.42866;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.04464, -0.044623, -0.044609, -0.044615, -0.044618, -0.04462, -0.044607, -0.044583, -0.044556");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.048303, 0.047149, 0.046569, 0.046266, 0.046149, 0.046206, 0.046448, 0.046687, 0.046911");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.43505;
      rise_capacitance : 0.42851;
      fall_capacitance : 0.44160;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("-0.064826, -0.064676, -0.064484, -0.064196, -0.063738, -0.063125, -0.062408, -0.061995, -0.061731");
        }
        fall_power (passive_power_template_9) {
          index_1 ("4.3, 10, 20, 40, 80, 160, 320, 480, 640");
          values ("0.076977, 0.076911, 0.076853, 0.076821, 0.076722, 0.076519, 0.076091, 0.075654, 0.075213");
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
        cell_rise (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "7.5967, 9.4025, 11.074, 13.642, 17.607, 23.623, 32.831, 46.991, 68.82, 102.39", \
          "9.123, 11.034, 12.775, 15.416, 19.454, 25.534, 34.795, 48.996, 70.855, 104.45", \
          "11.23, 13.383, 15.291, 18.122, 22.356, 28.619, 38.04, 52.368, 74.324, 107.99", \
          "14.245, 16.891, 19.169, 22.451, 27.194, 33.973, 43.873, 58.615, 80.9, 114.81", \
          "16.124, 19.124, 21.683, 25.332, 30.52, 37.785, 48.174, 63.364, 86.028, 120.24", \
          "18.296, 21.706, 24.606, 28.715, 34.495, 42.451, 53.583, 69.498, 92.808, 127.54", \
          "20.867, 24.726, 28.01, 32.658, 39.167, 48.032, 60.216, 77.237, 101.6, 137.24", \
          "24.048, 28.39, 32.088, 37.33, 44.679, 54.66, 68.236, 86.845, 112.84, 149.98", \
          "28.089, 32.939, 37.063, 42.922, 51.164, 62.393, 77.643, 98.327, 126.64, 166.12", \
          "33.478, 38.886, 43.46, 49.952, 59.112, 71.662, 88.795, 112.01, 143.44, 186.32", \
          "42.273, 48.439, 53.587, 60.844, 71.072, 85.16, 104.58, 131.11, 167.02, 215.34", \
          "46.268, 52.747, 58.119, 65.662, 76.27, 90.892, 111.11, 138.85, 176.5, 227.11", \
          "50.881, 57.706, 63.321, 71.165, 82.16, 97.312, 118.32, 147.28, 186.73, 239.8" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "6.4378, 8.0504, 9.5464, 11.847, 15.402, 20.797, 29.056, 41.756, 61.335, 91.447", \
          "7.1941, 8.8685, 10.405, 12.75, 16.349, 21.783, 30.075, 42.801, 62.398, 92.524", \
          "8.2562, 10.075, 11.709, 14.163, 17.872, 23.407, 31.784, 44.577, 64.225, 94.388", \
          "9.7133, 11.87, 13.744, 16.477, 20.483, 26.303, 34.932, 47.932, 67.739, 98.017", \
          "10.507, 12.942, 15.026, 18.012, 22.304, 28.411, 37.306, 50.533, 70.522, 100.94", \
          "11.25, 14.05, 16.416, 19.758, 24.467, 31.015, 40.339, 53.951, 74.255, 104.91", \
          "11.858, 15.107, 17.833, 21.643, 26.927, 34.116, 44.102, 58.336, 79.179, 110.27", \
          "12.245, 16.029, 19.19, 23.585, 29.618, 37.689, 48.643, 63.851, 85.586, 117.42", \
          "12.314, 16.713, 20.376, 25.453, 32.387, 41.575, 53.837, 70.456, 93.578, 126.65", \
          "11.972, 17.088, 21.328, 27.186, 35.166, 45.696, 59.622, 78.175, 103.35, 138.39", \
          "10.898, 17.031, 22.06, 28.959, 38.312, 50.624, 66.863, 88.306, 116.84, 155.41", \
          "10.303, 16.86, 22.209, 29.52, 39.4, 52.389, 69.519, 92.126, 122.09, 162.27", \
          "9.5681, 16.599, 22.299, 30.052, 40.489, 54.183, 72.24, 96.076, 127.61, 169.61" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "10.073, 13.924, 17.513, 23.051, 31.635, 44.693, 64.712, 95.524, 143.05, 216.16", \
          "11.28, 15.157, 18.759, 24.31, 32.905, 45.971, 65.997, 96.813, 144.34, 217.45", \
          "13.254, 17.209, 20.856, 26.449, 35.08, 48.175, 68.223, 99.056, 146.59, 219.71", \
          "16.771, 20.964, 24.752, 30.486, 39.247, 52.449, 72.581, 103.48, 151.06, 224.21", \
          "19.371, 23.801, 27.738, 33.629, 42.54, 55.87, 76.106, 107.08, 154.72, 227.91", \
          "22.694, 27.471, 31.642, 37.79, 46.957, 60.516, 80.942, 112.06, 159.81, 233.08", \
          "26.913, 32.166, 36.678, 43.22, 52.804, 66.754, 87.519, 118.91, 166.87, 240.28", \
          "32.332, 38.185, 43.162, 50.277, 60.504, 75.096, 96.446, 128.33, 176.67, 250.37", \
          "39.265, 45.806, 51.356, 59.224, 70.362, 85.93, 108.23, 140.96, 189.99, 264.22", \
          "48.423, 55.694, 61.9, 70.691, 83.034, 100, 123.78, 157.91, 208.14, 283.33", \
          "63.108, 71.205, 78.206, 88.201, 102.26, 121.41, 147.71, 184.45, 237.13, 314.37", \
          "69.704, 78.072, 85.348, 95.779, 110.49, 130.54, 157.96, 195.94, 249.83, 328.16", \
          "77.278, 85.905, 93.448, 104.31, 119.7, 140.71, 169.35, 208.76, 264.11, 343.77" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "7.1899, 10.507, 13.6, 18.375, 25.777, 37.037, 54.304, 80.879, 121.87, 184.93", \
          "7.9214, 11.24, 14.334, 19.11, 26.513, 37.774, 55.041, 81.616, 122.6, 185.66", \
          "9.1929, 12.519, 15.617, 20.396, 27.801, 39.064, 56.332, 82.909, 123.9, 186.96", \
          "11.692, 15.047, 18.159, 22.95, 30.366, 41.636, 58.91, 85.49, 126.48, 189.54", \
          "13.724, 17.117, 20.246, 25.053, 32.482, 43.762, 61.043, 87.628, 128.62, 191.69", \
          "16.528, 19.99, 23.155, 27.993, 35.447, 46.747, 64.041, 90.636, 131.64, 194.71", \
          "20.367, 23.96, 27.191, 32.089, 39.592, 50.93, 68.252, 94.867, 135.88, 198.96", \
          "25.628, 29.459, 32.815, 37.826, 45.426, 56.838, 74.215, 100.87, 141.91, 205.01", \
          "32.655, 36.901, 40.482, 45.703, 53.483, 65.037, 82.521, 109.25, 150.35, 213.48", \
          "42.052, 47.003, 50.981, 56.585, 64.703, 76.527, 94.218, 121.1, 162.3, 225.51", \
          "56.767, 63.076, 67.869, 74.292, 83.16, 95.606, 113.78, 141.02, 182.48, 245.86", \
          "63.146, 70.112, 75.318, 82.17, 91.445, 104.24, 122.69, 150.14, 191.75, 255.23", \
          "70.288, 78.02, 83.724, 91.105, 100.89, 114.12, 132.93, 160.65, 202.46, 266.08" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.21615, 0.21628, 0.2164, 0.2166, 0.21693, 0.21743, 0.21821, 0.21943, 0.22132, 0.22423", \
          "0.21692, 0.21695, 0.21701, 0.21713, 0.21737, 0.21779, 0.2185, 0.21966, 0.22151, 0.22439", \
          "0.21932, 0.21906, 0.2189, 0.21877, 0.21874, 0.2189, 0.21938, 0.22034, 0.22203, 0.2248", \
          "0.22703, 0.22596, 0.22519, 0.22431, 0.22343, 0.22272, 0.22237, 0.22263, 0.22375, 0.22608", \
          "0.23547, 0.23366, 0.2323, 0.23068, 0.22891, 0.22725, 0.22598, 0.22539, 0.22581, 0.22761", \
          "0.24941, 0.24658, 0.2444, 0.24168, 0.23855, 0.23537, 0.23253, 0.23047, 0.22963, 0.23042", \
          "0.27169, 0.26758, 0.26432, 0.26011, 0.25504, 0.24957, 0.24425, 0.23973, 0.23666, 0.23562", \
          "0.30656, 0.30097, 0.29639, 0.2903, 0.28265, 0.27396, 0.26489, 0.25643, 0.24961, 0.24531", \
          "0.3589, 0.35175, 0.34573, 0.33749, 0.32676, 0.31394, 0.29974, 0.28545, 0.27269, 0.26293", \
          "0.43685, 0.42815, 0.42067, 0.41016, 0.39599, 0.37826, 0.35748, 0.33513, 0.31344, 0.29486", \
          "0.57357, 0.56325, 0.55419, 0.54113, 0.52287, 0.49895, 0.46917, 0.43473, 0.39834, 0.36384", \
          "0.63765, 0.62683, 0.61725, 0.60336, 0.58372, 0.5576, 0.52446, 0.48519, 0.4425, 0.40068", \
          "0.7125, 0.70121, 0.69116, 0.67647, 0.6555, 0.62721, 0.59066, 0.54634, 0.49679, 0.44669" \
          );
        }
        fall_power (power_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 480, 554, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "-0.027381, -0.027142, -0.026913, -0.026551, -0.025981, -0.025101, -0.023738, -0.021628, -0.018363, -0.013333", \
          "-0.026947, -0.026808, -0.026648, -0.026367, -0.025882, -0.025082, -0.02379, -0.021738, -0.018517, -0.013518", \
          "-0.02513, -0.025287, -0.025342, -0.025313, -0.025102, -0.024569, -0.023516, -0.021664, -0.018599, -0.013715", \
          "-0.018544, -0.019522, -0.020197, -0.020929, -0.021582, -0.02193, -0.021706, -0.020571, -0.018083, -0.013634", \
          "-0.011019, -0.012747, -0.014013, -0.015499, -0.017047, -0.018353, -0.019073, -0.018789, -0.017008, -0.013106", \
          "0.0016588, -0.001096, -0.0032009, -0.0057958, -0.0087179, -0.011562, -0.013866, -0.01507, -0.014571, -0.011689", \
          "0.022196, 0.018148, 0.014945, 0.010841, 0.0059572, 0.00079722, -0.0040244, -0.0077209, -0.009467, -0.0084392", \
          "0.054622, 0.049069, 0.044535, 0.038527, 0.031038, 0.022612, 0.014004, 0.0063178, 0.00076689, -0.0014999", \
          "0.10357, 0.096434, 0.090447, 0.082269, 0.071651, 0.059046, 0.04524, 0.031663, 0.020096, 0.012299", \
          "0.17672, 0.16803, 0.16056, 0.15008, 0.13598, 0.1184, 0.097942, 0.076198, 0.055601, 0.038886", \
          "0.30533, 0.295, 0.28592, 0.27287, 0.25464, 0.23079, 0.20123, 0.16725, 0.13177, 0.098928", \
          "0.36567, 0.35483, 0.34524, 0.33134, 0.31171, 0.28564, 0.25267, 0.2138, 0.17195, 0.1317", \
          "0.43618, 0.42487, 0.41479, 0.40008, 0.3791, 0.35084, 0.31442, 0.27043, 0.22164, 0.17301" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "6.64, 8.4755, 10.168, 12.762, 16.762, 22.825, 32.101, 46.363, 68.347, 102.16", \
          "8.0517, 10.028, 11.807, 14.492, 18.578, 24.715, 34.051, 48.358, 70.375, 104.21", \
          "9.922, 12.205, 14.19, 17.1, 21.414, 27.758, 37.268, 51.712, 73.831, 107.74", \
          "12.458, 15.34, 17.765, 21.199, 26.091, 33.004, 43.034, 57.916, 80.379, 114.54", \
          "13.969, 17.271, 20.024, 23.877, 29.266, 36.714, 47.27, 62.626, 85.483, 119.95", \
          "15.665, 19.452, 22.597, 26.973, 33.021, 41.223, 52.576, 68.697, 92.225, 127.23", \
          "17.619, 21.945, 25.533, 30.518, 37.375, 46.568, 59.048, 76.336, 100.96, 136.89", \
          "19.991, 24.912, 28.986, 34.647, 42.435, 52.843, 66.814, 85.777, 112.09, 149.58", \
          "22.962, 28.541, 33.134, 39.509, 48.296, 60.066, 75.833, 96.992, 125.74, 165.62", \
          "26.892, 33.24, 38.406, 45.541, 55.375, 68.601, 86.397, 110.24, 142.25, 185.65", \
          "29.793, 36.664, 42.2, 49.806, 60.266, 74.356, 93.389, 118.97, 153.22, 199.25", \
          "33.275, 40.742, 46.687, 54.793, 65.891, 80.846, 101.13, 128.51, 165.23, 214.29", \
          "39.508, 47.996, 54.614, 63.507, 75.559, 91.746, 113.78, 143.77, 184.25, 238.27" \
          );
        }
        cell_fall (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "6.2589, 7.9064, 9.4259, 11.754, 15.343, 20.78, 29.096, 41.876, 61.574, 91.868", \
          "7.4463, 9.2216, 10.823, 13.239, 16.912, 22.423, 30.799, 43.627, 63.359, 93.677", \
          "8.9684, 11.025, 12.817, 15.446, 19.338, 25.049, 33.596, 46.559, 66.393, 96.783", \
          "10.866, 13.483, 15.69, 18.816, 23.258, 29.515, 38.563, 51.949, 72.118, 102.76", \
          "11.86, 14.879, 17.4, 20.927, 25.846, 32.615, 42.167, 56.009, 76.556, 107.49", \
          "12.825, 16.318, 19.222, 23.257, 28.812, 36.306, 46.621, 61.196, 82.385, 113.84", \
          "13.742, 17.772, 21.118, 25.754, 32.098, 40.55, 51.948, 67.638, 89.872, 122.21", \
          "14.624, 19.259, 23.1, 28.418, 35.687, 45.326, 58.161, 75.456, 99.31, 133.13", \
          "15.488, 20.805, 25.189, 31.247, 39.531, 50.519, 65.1, 84.504, 110.67, 146.78", \
          "16.4, 22.53, 27.529, 34.401, 43.777, 56.238, 72.815, 94.815, 124.1, 163.55", \
          "16.984, 23.671, 29.077, 36.466, 46.515, 59.869, 77.679, 101.36, 132.81, 174.76", \
          "17.628, 24.955, 30.817, 38.766, 49.518, 63.785, 82.853, 108.3, 142.11, 186.96", \
          "18.695, 27.125, 33.747, 42.6, 54.432, 70.037, 90.915, 118.94, 156.38, 205.95" \
          );
        }
        rise_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "8.0559, 11.906, 15.492, 21.027, 29.604, 42.65, 62.652, 93.438, 140.92, 213.97", \
          "9.2302, 13.113, 16.715, 22.263, 30.851, 43.906, 63.914, 94.704, 142.19, 215.24", \
          "11.133, 15.117, 18.771, 24.365, 32.991, 46.074, 66.104, 96.908, 144.4, 217.46", \
          "14.489, 18.771, 22.588, 28.337, 37.097, 50.286, 70.396, 101.26, 148.79, 221.88", \
          "16.951, 21.522, 25.511, 31.431, 40.347, 53.665, 73.874, 104.81, 152.4, 225.52", \
          "20.088, 25.076, 29.332, 35.532, 44.716, 58.263, 78.656, 109.73, 157.42, 230.61", \
          "24.071, 29.615, 34.257, 40.889, 50.511, 64.452, 85.174, 116.51, 164.38, 237.71", \
          "29.203, 35.434, 40.599, 47.857, 58.157, 72.751, 94.049, 125.85, 174.09, 247.67", \
          "35.814, 42.814, 48.616, 56.698, 67.967, 83.563, 105.81, 138.42, 187.3, 261.37", \
          "44.616, 52.415, 58.941, 68.032, 80.593, 97.646, 121.37, 155.34, 205.37, 280.32", \
          "51.099, 59.352, 66.315, 76.054, 89.502, 107.63, 132.52, 167.64, 218.67, 294.43", \
          "58.85, 67.534, 74.929, 85.338, 99.748, 119.11, 145.41, 181.98, 234.35, 311.24", \
          "72.666, 81.909, 89.893, 101.25, 117.12, 138.46, 167.21, 206.46, 261.45, 340.63" \
          );
        }
        fall_transition (delay_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "7.3353, 10.672, 13.782, 18.582, 26.022, 37.34, 54.694, 81.402, 122.6, 185.97", \
          "8.3361, 11.689, 14.807, 19.613, 27.059, 38.381, 55.737, 82.448, 123.64, 187.02", \
          "10.01, 13.414, 16.558, 21.388, 28.853, 40.189, 57.556, 84.274, 125.47, 188.85", \
          "13.099, 16.669, 19.902, 24.814, 32.35, 43.741, 61.149, 87.897, 129.12, 192.51", \
          "15.46, 19.206, 22.538, 27.547, 35.168, 46.628, 64.088, 90.874, 132.12, 195.53", \
          "18.556, 22.576, 26.073, 31.248, 39.021, 50.607, 68.166, 95.025, 136.32, 199.77", \
          "22.584, 27.005, 30.76, 36.207, 44.242, 56.054, 73.795, 100.79, 142.19, 205.71", \
          "27.863, 32.831, 36.966, 42.84, 51.309, 63.514, 81.585, 108.84, 150.43, 214.09", \
          "34.717, 40.359, 45.006, 51.493, 60.628, 73.477, 92.117, 119.84, 161.79, 225.7", \
          "43.843, 50.258, 55.543, 62.854, 72.959, 86.812, 106.4, 134.94, 177.54, 241.94", \
          "50.541, 57.428, 63.13, 71.01, 81.83, 96.473, 116.85, 146.11, 189.3, 254.16", \
          "58.521, 65.879, 72.015, 80.518, 92.156, 107.75, 129.13, 159.33, 203.34, 268.84", \
          "72.685, 80.686, 87.449, 96.894, 109.85, 127.09, 150.31, 182.35, 228.01, 294.88" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "0.183, 0.18331, 0.18362, 0.18412, 0.18491, 0.18614, 0.18805, 0.191, 0.19555, 0.20258", \
          "0.18004, 0.18014, 0.18032, 0.18068, 0.18135, 0.18247, 0.1843, 0.18718, 0.19169, 0.19869", \
          "0.179, 0.17853, 0.17834, 0.17831, 0.17859, 0.17937, 0.18092, 0.18358, 0.18794, 0.19482", \
          "0.1844, 0.18261, 0.18148, 0.18037, 0.17951, 0.1792, 0.1798, 0.1817, 0.18546, 0.19192", \
          "0.19242, 0.18961, 0.18769, 0.18559, 0.18361, 0.18217, 0.18171, 0.18271, 0.18576, 0.19168", \
          "0.20633, 0.20227, 0.19933, 0.19589, 0.19229, 0.1891, 0.1869, 0.18634, 0.18811, 0.19304", \
          "0.22861, 0.22317, 0.21902, 0.21391, 0.20812, 0.2024, 0.19753, 0.1944, 0.19393, 0.19707", \
          "0.26292, 0.25607, 0.2506, 0.24355, 0.23506, 0.22594, 0.21716, 0.21, 0.20578, 0.20575", \
          "0.31344, 0.30525, 0.29849, 0.28941, 0.27788, 0.26462, 0.25066, 0.23768, 0.22761, 0.2223", \
          "0.38741, 0.37804, 0.37006, 0.35899, 0.34429, 0.32635, 0.30601, 0.28517, 0.26645, 0.2527", \
          "0.44482, 0.43484, 0.42623, 0.41407, 0.39758, 0.37682, 0.35236, 0.32604, 0.30085, 0.28032", \
          "0.51545, 0.50493, 0.49574, 0.48259, 0.46438, 0.44084, 0.41211, 0.3798, 0.34709, 0.31825", \
          "0.64454, 0.63338, 0.62348, 0.60907, 0.58863, 0.56132, 0.52648, 0.48505, 0.44004, 0.39658" \
          );
        }
        fall_power (power_template_13x10) {
          index_1 ("4.3, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 640");
          index_2 ("0.16212, 0.383, 0.589, 0.907, 1.4, 2.15, 3.3, 5.07, 7.8, 12");
          values ( \
          "-0.032314, -0.032028, -0.03174, -0.031275, -0.03053, -0.029375, -0.027582, -0.024806, -0.020512, -0.013896", \
          "-0.031548, -0.031487, -0.031336, -0.03101, -0.030397, -0.029351, -0.027647, -0.024937, -0.02069, -0.014107", \
          "-0.028825, -0.029358, -0.029593, -0.029682, -0.029475, -0.028788, -0.027378, -0.024897, -0.020817, -0.014352", \
          "-0.020128, -0.022047, -0.023268, -0.024497, -0.025496, -0.025949, -0.025535, -0.023862, -0.0204, -0.014382", \
          "-0.011019, -0.014019, -0.016075, -0.018337, -0.020512, -0.022158, -0.022854, -0.022128, -0.019417, -0.013959", \
          "0.0034197, -0.0008874, -0.0040171, -0.0076875, -0.011569, -0.01506, -0.017576, -0.018487, -0.017129, -0.012712", \
          "0.025563, 0.019807, 0.015411, 0.0099783, 0.0038085, -0.0023438, -0.0076776, -0.011287, -0.012279, -0.0097464", \
          "0.058952, 0.051707, 0.045928, 0.038457, 0.029444, 0.019714, 0.010277, 0.0024312, -0.002502, -0.0032986", \
          "0.10759, 0.098944, 0.091796, 0.082191, 0.069989, 0.055909, 0.041032, 0.027069, 0.015986, 0.0096409", \
          "0.17843, 0.16854, 0.16011, 0.14842, 0.13288, 0.11389, 0.092303, 0.070068, 0.049895, 0.034676", \
          "0.23329, 0.22276, 0.21366, 0.20083, 0.1834, 0.16145, 0.13553, 0.10755, 0.080566, 0.058227", \
          "0.3007, 0.28961, 0.27991, 0.26603, 0.2468, 0.22192, 0.19152, 0.15724, 0.12236, 0.09128", \
          "0.42384, 0.41207, 0.40162, 0.38642, 0.36485, 0.336, 0.29918, 0.2553, 0.2075, 0.16106" \
          );
        }
      }
    }
  }

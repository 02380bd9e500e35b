  cell (XNOR2xp5_ASAP7_75t_SL) {
    area : 0.13122;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 61619;
    leakage_power () {
      when : "!A & !B";
      value : 32018;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 78779;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 78308;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 57371;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.92753;
      rise_capacitance : 0.93575;
      fall_capacitance : 0.91932;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.82030;
      rise_capacitance : 0.81803;
      fall_capacitance : 0.82257;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!(A ^ B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "8.6603, 10.526, 11.754, 14.892, 15.772, 18.158, 19.391, 20.131, 25.145, 34.674, 49.209, 71.541, 105.86", \
          "9.4074, 11.3, 12.542, 15.705, 16.591, 18.989, 20.228, 20.971, 26, 35.546, 50.096, 72.438, 106.76", \
          "10.487, 12.439, 13.711, 16.933, 17.831, 20.258, 21.51, 22.259, 27.325, 36.914, 51.497, 73.866, 108.21", \
          "12.319, 14.416, 15.766, 19.14, 20.073, 22.579, 23.865, 24.633, 29.802, 39.514, 54.2, 76.65, 111.05", \
          "12.942, 15.098, 16.48, 19.919, 20.867, 23.407, 24.709, 25.486, 30.703, 40.473, 55.208, 77.698, 112.13", \
          "15.243, 17.637, 19.153, 22.872, 23.886, 26.585, 27.957, 28.774, 34.215, 44.269, 59.258, 81.958, 116.55", \
          "16.212, 18.71, 20.286, 24.135, 25.181, 27.956, 29.363, 30.2, 35.754, 45.958, 61.086, 83.906, 118.6", \
          "17.841, 20.512, 22.19, 26.263, 27.363, 30.273, 31.743, 32.616, 38.378, 48.864, 64.265, 87.327, 122.22", \
          "19.848, 22.725, 24.524, 28.869, 30.038, 33.117, 34.668, 35.586, 41.621, 52.493, 68.282, 91.704, 126.9", \
          "23.156, 26.339, 28.322, 33.086, 34.361, 37.709, 39.388, 40.381, 46.869, 58.411, 74.919, 99.046, 134.87", \
          "27.557, 31.098, 33.293, 38.542, 39.942, 43.607, 45.441, 46.523, 53.568, 65.98, 83.484, 108.66, 145.5", \
          "30.803, 34.579, 36.912, 42.473, 43.953, 47.824, 49.757, 50.897, 58.307, 71.31, 89.528, 115.51, 153.16", \
          "34.689, 38.725, 41.209, 47.106, 48.671, 52.759, 54.799, 56.001, 63.801, 77.445, 96.465, 123.39, 162.05" \
          );
        }
        cell_fall (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "6.6792, 8.0311, 8.9203, 11.189, 11.825, 13.548, 14.439, 14.973, 18.592, 25.466, 35.947, 52.047, 76.784", \
          "7.2905, 8.6832, 9.5935, 11.902, 12.548, 14.291, 15.19, 15.729, 19.373, 26.276, 36.781, 52.9, 77.65", \
          "8.0508, 9.5338, 10.492, 12.893, 13.559, 15.35, 16.27, 16.82, 20.526, 27.502, 38.067, 54.233, 79.018", \
          "9.0358, 10.726, 11.798, 14.433, 15.152, 17.069, 18.045, 18.626, 22.504, 29.692, 40.441, 56.754, 81.652", \
          "9.2909, 11.061, 12.177, 14.907, 15.648, 17.619, 18.619, 19.214, 23.169, 30.455, 41.291, 57.677, 82.631", \
          "9.9287, 12.003, 13.296, 16.411, 17.247, 19.446, 20.552, 21.207, 25.507, 33.253, 44.522, 61.286, 86.544", \
          "10.074, 12.274, 13.643, 16.926, 17.804, 20.108, 21.263, 21.946, 26.412, 34.39, 45.889, 62.862, 88.295", \
          "10.184, 12.588, 14.08, 17.643, 18.592, 21.074, 22.314, 23.045, 27.804, 36.204, 48.138, 65.522, 91.312", \
          "10.137, 12.775, 14.409, 18.298, 19.331, 22.026, 23.369, 24.16, 29.284, 38.232, 50.761, 68.736, 95.061", \
          "9.7526, 12.734, 14.575, 18.947, 20.105, 23.122, 24.621, 25.503, 31.197, 41.041, 54.604, 73.678, 101.06", \
          "8.8839, 12.262, 14.339, 19.255, 20.554, 23.933, 25.611, 26.598, 32.951, 43.88, 58.778, 79.384, 108.36", \
          "8.094, 11.735, 13.967, 19.231, 20.619, 24.227, 26.016, 27.068, 33.839, 45.467, 61.267, 82.971, 113.17", \
          "7.0508, 10.986, 13.387, 19.027, 20.51, 24.359, 26.267, 27.387, 34.595, 46.959, 63.731, 86.67, 118.31" \
          );
        }
        rise_transition (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "14.192, 18.447, 21.252, 28.425, 30.44, 35.9, 38.725, 40.419, 51.905, 73.749, 107.08, 158.32, 237.06", \
          "15.393, 19.641, 22.441, 29.603, 31.614, 37.066, 39.886, 41.578, 53.048, 74.864, 108.16, 159.35, 238.04", \
          "17.33, 21.566, 24.359, 31.502, 33.508, 38.946, 41.759, 43.447, 54.891, 76.662, 109.9, 161.01, 239.62", \
          "21.204, 25.416, 28.194, 35.299, 37.295, 42.707, 45.506, 47.186, 58.577, 80.257, 113.38, 164.34, 242.78", \
          "22.696, 26.899, 29.671, 36.762, 38.754, 44.154, 46.949, 48.626, 59.996, 81.641, 114.71, 165.62, 243.99", \
          "28.952, 33.117, 35.865, 42.895, 44.871, 50.228, 53, 54.664, 65.949, 87.447, 120.33, 171, 249.09", \
          "31.916, 36.063, 38.799, 45.8, 47.768, 53.104, 55.866, 57.524, 68.769, 90.198, 122.99, 173.54, 251.51", \
          "37.282, 41.396, 44.111, 51.06, 53.014, 58.312, 61.055, 62.702, 73.874, 95.177, 127.8, 178.15, 255.88", \
          "44.449, 48.519, 51.206, 58.086, 60.021, 65.269, 67.987, 69.618, 80.693, 101.83, 134.23, 184.31, 261.72", \
          "57.233, 61.226, 63.863, 70.619, 72.52, 77.679, 80.351, 81.956, 92.857, 113.69, 145.7, 195.29, 272.14", \
          "75.441, 79.323, 81.889, 88.468, 90.321, 95.353, 97.961, 99.528, 110.18, 130.59, 162.04, 210.94, 286.98", \
          "89.388, 93.185, 95.696, 102.14, 103.96, 108.89, 111.45, 112.99, 123.45, 143.53, 174.56, 222.92, 298.34", \
          "106.43, 110.13, 112.57, 118.85, 120.62, 125.44, 127.94, 129.44, 139.67, 159.35, 189.85, 237.56, 312.23" \
          );
        }
        fall_transition (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "9.8632, 12.797, 14.731, 19.677, 21.066, 24.83, 26.777, 27.946, 35.865, 50.926, 73.91, 109.24, 163.53", \
          "10.991, 13.918, 15.848, 20.784, 22.17, 25.927, 27.871, 29.037, 36.942, 51.977, 74.927, 110.21, 164.45", \
          "12.809, 15.726, 17.65, 22.569, 23.951, 27.696, 29.634, 30.796, 38.678, 53.672, 76.566, 111.78, 165.93", \
          "16.446, 19.343, 21.253, 26.14, 27.513, 31.234, 33.16, 34.315, 42.15, 57.062, 79.846, 114.91, 168.9", \
          "17.847, 20.736, 22.641, 27.515, 28.884, 32.597, 34.517, 35.67, 43.486, 58.367, 81.108, 116.12, 170.04", \
          "23.72, 26.577, 28.461, 33.282, 34.637, 38.311, 40.212, 41.353, 49.094, 63.841, 86.404, 121.19, 174.84", \
          "26.503, 29.343, 31.218, 36.014, 37.362, 41.017, 42.91, 44.045, 51.75, 66.435, 88.913, 123.59, 177.1", \
          "31.54, 34.353, 36.209, 40.96, 42.295, 45.918, 47.793, 48.919, 56.559, 71.129, 93.454, 127.93, 181.21", \
          "38.269, 41.044, 42.875, 47.566, 48.885, 52.464, 54.317, 55.429, 62.982, 77.401, 99.521, 133.74, 186.7", \
          "50.271, 52.979, 54.767, 59.35, 60.64, 64.14, 65.953, 67.042, 74.44, 88.587, 110.34, 144.09, 196.49", \
          "67.365, 69.978, 71.705, 76.134, 77.381, 80.769, 82.526, 83.581, 90.759, 104.52, 125.75, 158.84, 210.44", \
          "80.458, 82.998, 84.678, 88.989, 90.204, 93.507, 95.22, 96.249, 103.26, 116.72, 137.56, 170.13, 221.12", \
          "96.461, 98.912, 100.53, 104.7, 105.88, 109.07, 110.73, 111.73, 118.54, 131.64, 151.99, 183.93, 234.17" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "!B";
        rise_power (power_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.29474, 0.2945, 0.2944, 0.29425, 0.29423, 0.29417, 0.29416, 0.29415, 0.29412, 0.29414, 0.29424, 0.29446, 0.29482", \
          "0.29663, 0.29538, 0.2948, 0.2938, 0.2936, 0.29317, 0.29299, 0.29289, 0.29242, 0.29196, 0.29169, 0.29163, 0.29181", \
          "0.30714, 0.30389, 0.30227, 0.29928, 0.29864, 0.29722, 0.29662, 0.29629, 0.29458, 0.2927, 0.29129, 0.29036, 0.28991", \
          "0.34153, 0.3348, 0.33118, 0.32397, 0.32233, 0.31853, 0.31686, 0.31593, 0.31087, 0.30482, 0.29976, 0.29585, 0.29312", \
          "0.35724, 0.34945, 0.34518, 0.33648, 0.33448, 0.32977, 0.32767, 0.32651, 0.32006, 0.31216, 0.30538, 0.3, 0.2961", \
          "0.43001, 0.41899, 0.41262, 0.39887, 0.39554, 0.38747, 0.38375, 0.38166, 0.36959, 0.35364, 0.33876, 0.32595, 0.31582", \
          "0.46668, 0.4546, 0.4475, 0.4319, 0.42807, 0.41867, 0.41429, 0.41181, 0.39734, 0.37768, 0.35876, 0.34199, 0.32836", \
          "0.5349, 0.52136, 0.51325, 0.49496, 0.49036, 0.47893, 0.47353, 0.47045, 0.45208, 0.42614, 0.39998, 0.37573, 0.35515", \
          "0.6282, 0.6133, 0.60421, 0.58324, 0.57787, 0.56431, 0.55782, 0.55408, 0.53138, 0.49801, 0.46268, 0.42827, 0.39767", \
          "0.79767, 0.78124, 0.77102, 0.74685, 0.74052, 0.72428, 0.71637, 0.71177, 0.68323, 0.6391, 0.58935, 0.53755, 0.48837", \
          "1.042, 1.0243, 1.0132, 0.98625, 0.97908, 0.96042, 0.95119, 0.94579, 0.91158, 0.85627, 0.7901, 0.71646, 0.64151", \
          "1.2302, 1.212, 1.2004, 1.1721, 1.1645, 1.1445, 1.1346, 1.1288, 1.0915, 1.0299, 0.95376, 0.86581, 0.7726", \
          "1.4609, 1.4422, 1.4301, 1.4007, 1.3927, 1.3717, 1.3611, 1.3549, 1.3149, 1.2472, 1.1612, 1.0582, 0.9447" \
          );
        }
        fall_power (power_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.010664, 0.010474, 0.010375, 0.010171, 0.010122, 0.009996, 0.0099351, 0.0098995, 0.0096715, 0.0092712, 0.0086915, 0.0078245, 0.0065097", \
          "0.012555, 0.011789, 0.011431, 0.010789, 0.010652, 0.010338, 0.0102, 0.010124, 0.0096859, 0.0090646, 0.0083198, 0.0073339, 0.005936", \
          "0.021461, 0.01925, 0.018202, 0.016334, 0.015944, 0.015072, 0.014702, 0.0145, 0.013412, 0.012084, 0.010798, 0.0094127, 0.0077323", \
          "0.051978, 0.046387, 0.043586, 0.038366, 0.037244, 0.034709, 0.033623, 0.03303, 0.029855, 0.026138, 0.022927, 0.020073, 0.017325", \
          "0.066459, 0.059606, 0.056111, 0.049489, 0.048048, 0.044771, 0.043358, 0.042584, 0.038424, 0.033533, 0.029338, 0.025712, 0.02239", \
          "0.13601, 0.12457, 0.1184, 0.10605, 0.10324, 0.096697, 0.093805, 0.092204, 0.083387, 0.072632, 0.063263, 0.055393, 0.048815", \
          "0.17201, 0.15879, 0.15153, 0.1367, 0.13328, 0.12521, 0.12161, 0.11961, 0.10847, 0.094623, 0.082373, 0.072035, 0.0635", \
          "0.24, 0.22409, 0.21512, 0.19627, 0.19181, 0.18115, 0.17632, 0.17361, 0.15829, 0.13865, 0.12075, 0.10539, 0.092745", \
          "0.33429, 0.31561, 0.3048, 0.28144, 0.27578, 0.26202, 0.25569, 0.25212, 0.23149, 0.20406, 0.17813, 0.15525, 0.1362", \
          "0.50767, 0.48553, 0.47235, 0.44283, 0.43546, 0.4172, 0.40862, 0.40372, 0.37473, 0.33416, 0.29359, 0.25602, 0.2237", \
          "0.75996, 0.73474, 0.71934, 0.68381, 0.67471, 0.65172, 0.6407, 0.63435, 0.59581, 0.53901, 0.47861, 0.41932, 0.36577", \
          "0.95522, 0.92842, 0.91187, 0.87308, 0.86301, 0.83733, 0.82489, 0.81768, 0.77334, 0.70604, 0.63185, 0.55628, 0.48568", \
          "1.1951, 1.1669, 1.1493, 1.1075, 1.0966, 1.0683, 1.0545, 1.0465, 0.99635, 0.91816, 0.82886, 0.73438, 0.64286" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "13.837, 14.858, 15.531, 17.252, 17.735, 19.045, 19.722, 20.128, 22.883, 28.123, 36.119, 48.409, 67.304", \
          "14.335, 15.355, 16.027, 17.746, 18.228, 19.535, 20.211, 20.616, 23.364, 28.589, 36.562, 48.819, 67.669", \
          "15.027, 16.052, 16.727, 18.449, 18.932, 20.24, 20.916, 21.322, 24.067, 29.28, 37.229, 49.443, 68.231", \
          "16.084, 17.132, 17.821, 19.571, 20.061, 21.384, 22.066, 22.475, 25.238, 30.463, 38.398, 50.564, 69.261", \
          "16.398, 17.458, 18.153, 19.919, 20.412, 21.745, 22.431, 22.842, 25.618, 30.856, 38.796, 50.953, 69.625", \
          "17.31, 18.425, 19.153, 20.993, 21.504, 22.882, 23.59, 24.013, 26.858, 32.184, 40.188, 52.358, 70.974", \
          "17.569, 18.709, 19.452, 21.329, 21.85, 23.251, 23.97, 24.399, 27.283, 32.661, 40.71, 52.908, 71.52", \
          "17.835, 19.018, 19.788, 21.727, 22.264, 23.707, 24.446, 24.887, 27.841, 33.321, 41.468, 53.736, 72.369", \
          "17.895, 19.126, 19.927, 21.939, 22.496, 23.99, 24.753, 25.209, 28.252, 33.868, 42.159, 54.55, 73.253", \
          "17.465, 18.758, 19.599, 21.71, 22.294, 23.858, 24.657, 25.134, 28.31, 34.142, 42.682, 55.322, 74.218", \
          "16.179, 17.518, 18.389, 20.579, 21.185, 22.809, 23.639, 24.134, 27.434, 33.486, 42.313, 55.287, 74.509", \
          "14.894, 16.243, 17.122, 19.336, 19.949, 21.594, 22.436, 22.938, 26.287, 32.439, 41.418, 54.597, 74.057", \
          "13.116, 14.459, 15.335, 17.547, 18.161, 19.809, 20.654, 21.158, 24.526, 30.733, 39.821, 53.179, 72.886" \
          );
        }
        cell_fall (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "16.817, 18.182, 19.082, 21.383, 22.029, 23.78, 24.685, 25.229, 28.912, 35.915, 46.601, 63.025, 88.274", \
          "18.069, 19.435, 20.335, 22.634, 23.28, 25.028, 25.932, 26.474, 30.148, 37.13, 47.779, 64.146, 89.31", \
          "19.9, 21.278, 22.184, 24.495, 25.143, 26.896, 27.801, 28.344, 32.018, 38.986, 49.597, 65.889, 90.936", \
          "23.062, 24.481, 25.41, 27.771, 28.43, 30.21, 31.128, 31.677, 35.384, 42.375, 52.965, 69.166, 94.028", \
          "24.152, 25.588, 26.528, 28.912, 29.576, 31.37, 32.293, 32.846, 36.572, 43.583, 54.179, 70.36, 95.167", \
          "28.231, 29.735, 30.716, 33.193, 33.882, 35.735, 36.686, 37.254, 41.07, 48.194, 58.86, 75.018, 99.66", \
          "29.97, 31.5, 32.498, 35.015, 35.713, 37.591, 38.555, 39.13, 42.989, 50.171, 60.883, 77.053, 101.64", \
          "32.915, 34.483, 35.506, 38.081, 38.796, 40.714, 41.697, 42.284, 46.211, 53.492, 64.292, 80.5, 105.03", \
          "36.572, 38.176, 39.221, 41.852, 42.581, 44.539, 45.541, 46.14, 50.139, 57.529, 68.437, 84.708, 109.2", \
          "42.642, 44.272, 45.334, 48.011, 48.754, 50.747, 51.767, 52.376, 56.446, 63.954, 74.989, 91.348, 115.8", \
          "50.769, 52.384, 53.439, 56.103, 56.842, 58.83, 59.849, 60.457, 64.528, 72.048, 83.106, 99.463, 123.81", \
          "56.781, 58.362, 59.395, 62.008, 62.735, 64.69, 65.693, 66.292, 70.307, 77.743, 88.707, 104.95, 129.14", \
          "63.991, 65.512, 66.508, 69.031, 69.733, 71.626, 72.598, 73.179, 77.08, 84.335, 95.08, 111.07, 134.96" \
          );
        }
        rise_transition (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "8.2652, 10.496, 11.968, 15.734, 16.792, 19.659, 21.143, 22.033, 28.068, 39.548, 57.069, 83.996, 125.38", \
          "8.4613, 10.682, 12.148, 15.902, 16.958, 19.819, 21.3, 22.189, 28.217, 39.687, 57.2, 84.122, 125.5", \
          "8.7764, 10.98, 12.437, 16.173, 17.225, 20.077, 21.554, 22.441, 28.456, 39.911, 57.412, 84.324, 125.7", \
          "9.4023, 11.573, 13.013, 16.714, 17.757, 20.591, 22.06, 22.942, 28.933, 40.359, 57.835, 84.727, 126.09", \
          "9.6418, 11.8, 13.233, 16.921, 17.961, 20.788, 22.254, 23.135, 29.116, 40.531, 57.997, 84.882, 126.23", \
          "10.638, 12.746, 14.152, 17.786, 18.814, 21.612, 23.065, 23.939, 29.881, 41.251, 58.678, 85.532, 126.86", \
          "11.104, 13.19, 14.584, 18.193, 19.215, 22, 23.447, 24.318, 30.243, 41.591, 59, 85.839, 127.16", \
          "11.94, 13.988, 15.36, 18.925, 19.937, 22.699, 24.136, 25.001, 30.894, 42.204, 59.581, 86.395, 127.69", \
          "13.041, 15.04, 16.385, 19.895, 20.894, 23.626, 25.05, 25.907, 31.76, 43.02, 60.355, 87.136, 128.41", \
          "14.956, 16.879, 18.181, 21.599, 22.578, 25.259, 26.661, 27.505, 33.29, 44.466, 61.73, 88.452, 129.68", \
          "17.579, 19.417, 20.666, 23.973, 24.924, 27.542, 28.915, 29.743, 35.438, 46.504, 63.672, 90.317, 131.49", \
          "19.505, 21.295, 22.513, 25.747, 26.681, 29.256, 30.609, 31.426, 37.059, 48.048, 65.147, 91.738, 132.87", \
          "21.76, 23.513, 24.702, 27.864, 28.78, 31.309, 32.641, 33.447, 39.012, 49.914, 66.937, 93.464, 134.55" \
          );
        }
        fall_transition (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "10.821, 13.73, 15.649, 20.561, 21.942, 25.684, 27.621, 28.783, 36.661, 51.651, 74.533, 109.7, 163.76", \
          "11.059, 13.945, 15.851, 20.738, 22.113, 25.842, 27.772, 28.931, 36.791, 51.759, 74.622, 109.78, 163.83", \
          "11.44, 14.289, 16.175, 21.022, 22.387, 26.095, 28.016, 29.169, 37, 51.933, 74.766, 109.9, 163.93", \
          "12.189, 14.967, 16.815, 21.582, 22.93, 26.595, 28.497, 29.64, 37.414, 52.277, 75.05, 110.14, 164.13", \
          "12.473, 15.224, 17.058, 21.796, 23.136, 26.786, 28.681, 29.82, 37.572, 52.409, 75.159, 110.23, 164.2", \
          "13.636, 16.283, 18.058, 22.677, 23.989, 27.574, 29.44, 30.563, 38.227, 52.955, 75.613, 110.6, 164.53", \
          "14.171, 16.771, 18.521, 23.085, 24.386, 27.941, 29.794, 30.91, 38.533, 53.211, 75.825, 110.78, 164.68", \
          "15.114, 17.636, 19.341, 23.813, 25.091, 28.594, 30.424, 31.527, 39.078, 53.668, 76.206, 111.1, 164.95", \
          "16.321, 18.751, 20.402, 24.757, 26.008, 29.446, 31.246, 32.333, 39.792, 54.268, 76.707, 111.52, 165.31", \
          "18.33, 20.625, 22.192, 26.365, 27.572, 30.903, 32.655, 33.715, 41.023, 55.309, 77.58, 112.26, 165.94", \
          "20.865, 23.039, 24.52, 28.485, 29.64, 32.844, 34.537, 35.563, 42.681, 56.724, 78.778, 113.28, 166.82", \
          "22.55, 24.686, 26.126, 29.975, 31.099, 34.223, 35.878, 36.883, 43.876, 57.754, 79.658, 114.03, 167.48", \
          "24.306, 26.461, 27.88, 31.638, 32.733, 35.781, 37.4, 38.383, 45.249, 58.95, 80.69, 114.92, 168.26" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "B";
        rise_power (power_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.18903, 0.1891, 0.18915, 0.18929, 0.18934, 0.18945, 0.18951, 0.18955, 0.1898, 0.19028, 0.19102, 0.19217, 0.19394", \
          "0.18326, 0.1832, 0.18319, 0.18323, 0.18325, 0.18332, 0.18337, 0.18339, 0.18359, 0.18403, 0.18473, 0.18585, 0.1876", \
          "0.18724, 0.18684, 0.18667, 0.18643, 0.18639, 0.18633, 0.18632, 0.18632, 0.18637, 0.18664, 0.18722, 0.18825, 0.18993", \
          "0.21533, 0.21415, 0.21358, 0.21256, 0.21236, 0.21191, 0.21174, 0.21164, 0.21121, 0.21093, 0.21107, 0.21176, 0.21319", \
          "0.22944, 0.22797, 0.22723, 0.22589, 0.22561, 0.225, 0.22475, 0.22461, 0.22396, 0.2234, 0.22331, 0.22382, 0.22512", \
          "0.29696, 0.29442, 0.29307, 0.29041, 0.28981, 0.28844, 0.28785, 0.28753, 0.28579, 0.28388, 0.28259, 0.28212, 0.28268", \
          "0.33147, 0.32852, 0.32692, 0.32368, 0.32294, 0.32122, 0.32047, 0.32005, 0.31778, 0.31515, 0.3132, 0.31216, 0.31226", \
          "0.39598, 0.39242, 0.39042, 0.38625, 0.38527, 0.38296, 0.38191, 0.38133, 0.3781, 0.37413, 0.37087, 0.36867, 0.36782", \
          "0.48449, 0.48028, 0.47786, 0.47265, 0.4714, 0.46836, 0.46697, 0.46619, 0.46173, 0.45597, 0.45085, 0.44692, 0.44459", \
          "0.64557, 0.64057, 0.6376, 0.63097, 0.62932, 0.62524, 0.62333, 0.62225, 0.61585, 0.60705, 0.59856, 0.59122, 0.58583", \
          "0.87808, 0.87236, 0.86888, 0.86086, 0.85881, 0.85364, 0.85117, 0.84975, 0.84114, 0.82859, 0.81552, 0.80317, 0.79287", \
          "1.0573, 1.0512, 1.0474, 1.0387, 1.0364, 1.0306, 1.0278, 1.0262, 1.0162, 1.0013, 0.985, 0.96888, 0.95464", \
          "1.2769, 1.2705, 1.2665, 1.2571, 1.2546, 1.2482, 1.2451, 1.2433, 1.232, 1.2145, 1.1947, 1.1743, 1.1552" \
          );
        }
        fall_power (power_template_13x13) {
          index_1 ("3.8, 10, 20, 40, 47.7, 80, 95.3, 123, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.393, 0.542, 0.923, 1.03, 1.32, 1.47, 1.56, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.50347, 0.50361, 0.50371, 0.50397, 0.50404, 0.50425, 0.50435, 0.50442, 0.50486, 0.50571, 0.50701, 0.50902, 0.51211", \
          "0.49767, 0.49766, 0.49768, 0.49783, 0.49788, 0.49804, 0.49812, 0.49818, 0.49856, 0.49935, 0.50061, 0.50259, 0.50566", \
          "0.50597, 0.50557, 0.50541, 0.50523, 0.50522, 0.50523, 0.50525, 0.50527, 0.50549, 0.50609, 0.5072, 0.50908, 0.51207", \
          "0.54174, 0.54044, 0.53982, 0.53876, 0.53855, 0.53812, 0.53795, 0.53787, 0.53753, 0.5375, 0.53811, 0.53959, 0.5423", \
          "0.55808, 0.55645, 0.55565, 0.55421, 0.55391, 0.55329, 0.55304, 0.5529, 0.55231, 0.55197, 0.55231, 0.55359, 0.55615", \
          "0.63242, 0.62957, 0.62806, 0.62511, 0.62445, 0.62296, 0.62232, 0.62197, 0.62014, 0.61825, 0.61722, 0.61738, 0.61908", \
          "0.66931, 0.666, 0.6642, 0.66059, 0.65977, 0.65788, 0.65705, 0.65659, 0.65414, 0.65143, 0.64965, 0.64915, 0.65033", \
          "0.73743, 0.73341, 0.73116, 0.72648, 0.72539, 0.72281, 0.72165, 0.72101, 0.71746, 0.71321, 0.70993, 0.7081, 0.7082", \
          "0.82992, 0.82516, 0.82242, 0.81655, 0.81514, 0.81174, 0.81019, 0.80932, 0.80436, 0.79806, 0.79265, 0.78883, 0.78723", \
          "0.99695, 0.99128, 0.98792, 0.98042, 0.97856, 0.97396, 0.97181, 0.97059, 0.96342, 0.95364, 0.94436, 0.93665, 0.93154", \
          "1.2368, 1.2303, 1.2264, 1.2173, 1.215, 1.2091, 1.2063, 1.2047, 1.195, 1.181, 1.1664, 1.153, 1.1423", \
          "1.4213, 1.4144, 1.4101, 1.4002, 1.3976, 1.391, 1.3879, 1.386, 1.3748, 1.3579, 1.3398, 1.322, 1.3068", \
          "1.6472, 1.6399, 1.6353, 1.6246, 1.6218, 1.6145, 1.611, 1.609, 1.5962, 1.5765, 1.5543, 1.5315, 1.5107" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "8.7516, 10.515, 10.631, 13.68, 15.019, 16.398, 18.379, 19.781, 25.303, 34.854, 49.418, 71.793, 106.17", \
          "9.9845, 11.807, 11.926, 15.042, 16.403, 17.801, 19.804, 21.219, 26.779, 36.369, 50.964, 73.362, 107.76", \
          "11.64, 13.586, 13.712, 16.978, 18.389, 19.831, 21.888, 23.336, 28.993, 38.683, 53.362, 75.825, 110.27", \
          "12.918, 14.981, 15.114, 18.532, 19.996, 21.486, 23.602, 25.087, 30.855, 40.668, 55.451, 77.998, 112.5", \
          "14.267, 16.465, 16.607, 20.207, 21.736, 23.287, 25.479, 27.011, 32.93, 42.912, 57.848, 80.521, 115.13", \
          "18.182, 20.772, 20.937, 25.098, 26.84, 28.592, 31.046, 32.746, 39.22, 49.884, 65.482, 88.747, 123.84", \
          "18.358, 20.964, 21.131, 25.316, 27.068, 28.829, 31.295, 33.003, 39.504, 50.204, 65.837, 89.135, 124.26", \
          "21.269, 24.13, 24.312, 28.877, 30.777, 32.683, 35.343, 37.18, 44.125, 55.421, 71.691, 95.612, 131.29", \
          "25.122, 28.271, 28.471, 33.465, 35.536, 37.609, 40.497, 42.486, 49.976, 62.048, 79.21, 104.07, 140.65", \
          "30.267, 33.743, 33.962, 39.427, 41.684, 43.939, 47.075, 49.233, 57.34, 70.334, 88.64, 114.81, 152.74", \
          "37.368, 41.229, 41.472, 47.466, 49.927, 52.381, 55.786, 58.126, 66.901, 80.934, 100.61, 128.48, 168.33", \
          "42.723, 46.847, 47.105, 53.447, 56.037, 58.614, 62.185, 64.636, 73.817, 88.487, 109.04, 138.06, 179.3", \
          "49.217, 53.643, 53.918, 60.645, 63.374, 66.083, 69.828, 72.394, 81.99, 97.307, 118.76, 149.03, 191.84" \
          );
        }
        cell_fall (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "6.4965, 7.7734, 7.8575, 10.065, 11.035, 12.033, 13.467, 14.482, 18.476, 25.384, 35.914, 52.087, 76.934", \
          "7.0499, 8.3721, 8.4589, 10.721, 11.708, 12.723, 14.175, 15.201, 19.23, 26.173, 36.732, 52.928, 77.791", \
          "7.7, 9.1207, 9.2131, 11.596, 12.624, 13.675, 15.172, 16.225, 20.334, 27.361, 37.99, 54.24, 79.144", \
          "8.1043, 9.6262, 9.7244, 12.237, 13.31, 14.401, 15.948, 17.031, 21.232, 28.358, 39.071, 55.388, 80.343", \
          "8.4234, 10.069, 10.175, 12.852, 13.984, 15.128, 16.741, 17.865, 22.193, 29.46, 40.295, 56.711, 81.741", \
          "8.7148, 10.761, 10.891, 14.131, 15.471, 16.809, 18.671, 19.954, 24.789, 32.65, 44.034, 60.92, 86.324", \
          "8.7079, 10.772, 10.903, 14.169, 15.519, 16.867, 18.742, 20.032, 24.893, 32.786, 44.201, 61.115, 86.541", \
          "8.399, 10.749, 10.898, 14.589, 16.102, 17.608, 19.688, 21.112, 26.422, 34.88, 46.858, 64.288, 90.148", \
          "7.5713, 10.259, 10.429, 14.631, 16.347, 18.048, 20.391, 21.987, 27.893, 37.144, 49.964, 68.214, 94.805", \
          "6.0307, 9.1063, 9.3004, 14.09, 16.04, 17.969, 20.621, 22.424, 29.061, 39.336, 53.318, 72.785, 100.53", \
          "3.4882, 7.0189, 7.2412, 12.708, 14.926, 17.118, 20.124, 22.167, 29.661, 41.189, 56.687, 77.862, 107.36", \
          "1.4056, 5.2425, 5.4835, 11.394, 13.786, 16.146, 19.38, 21.575, 29.619, 41.965, 58.494, 80.902, 111.75", \
          "-1.2242, 2.9582, 3.2201, 9.6211, 12.201, 14.742, 18.22, 20.577, 29.203, 42.418, 60.07, 83.872, 116.32" \
          );
        }
        rise_transition (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "14.852, 18.853, 19.117, 26.062, 29.12, 32.271, 36.801, 40.009, 52.653, 74.545, 107.95, 159.28, 238.17", \
          "16.044, 20.046, 20.31, 27.255, 30.313, 33.465, 37.994, 41.203, 53.847, 75.739, 109.14, 160.48, 239.36", \
          "17.961, 21.965, 22.229, 29.177, 32.235, 35.387, 39.917, 43.126, 55.771, 77.664, 111.07, 162.4, 241.29", \
          "19.701, 23.707, 23.972, 30.922, 33.981, 37.134, 41.665, 44.874, 57.521, 79.414, 112.82, 164.15, 243.04", \
          "21.777, 25.789, 26.054, 33.009, 36.07, 39.224, 43.756, 46.966, 59.614, 81.51, 114.92, 166.25, 245.14", \
          "28.978, 33.021, 33.287, 40.272, 43.341, 46.502, 51.041, 54.256, 66.917, 88.824, 122.24, 173.58, 252.47", \
          "29.335, 33.38, 33.646, 40.633, 43.702, 46.863, 51.404, 54.618, 67.28, 89.188, 122.6, 173.94, 252.84", \
          "35.496, 39.584, 39.852, 46.881, 49.962, 53.133, 57.684, 60.905, 73.584, 95.508, 128.93, 180.28, 259.18", \
          "44.154, 48.329, 48.602, 55.714, 58.819, 62.01, 66.584, 69.817, 82.531, 104.49, 137.94, 189.3, 268.21", \
          "56.081, 60.43, 60.712, 67.99, 71.142, 74.372, 78.991, 82.249, 95.032, 117.05, 150.55, 201.95, 280.88", \
          "72.602, 77.303, 77.602, 85.214, 88.462, 91.771, 96.479, 99.788, 112.71, 134.86, 168.45, 219.92, 298.9", \
          "84.887, 89.938, 90.255, 98.201, 101.54, 104.93, 109.73, 113.09, 126.15, 148.43, 182.11, 233.65, 312.67", \
          "99.466, 105.04, 105.39, 113.83, 117.32, 120.82, 125.75, 129.19, 142.46, 164.92, 198.75, 250.39, 329.49" \
          );
        }
        fall_transition (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "8.6878, 11.411, 11.591, 16.317, 18.398, 20.543, 23.626, 25.809, 34.415, 49.315, 72.049, 106.99, 160.68", \
          "9.688, 12.411, 12.591, 17.318, 19.398, 21.543, 24.626, 26.81, 35.415, 50.315, 73.049, 107.99, 161.68", \
          "11.301, 14.024, 14.204, 18.931, 21.011, 23.156, 26.239, 28.423, 37.028, 51.928, 74.663, 109.6, 163.29", \
          "12.769, 15.492, 15.672, 20.398, 22.479, 24.624, 27.707, 29.891, 38.496, 53.396, 76.131, 111.07, 164.76", \
          "14.526, 17.25, 17.429, 22.157, 24.237, 26.382, 29.465, 31.649, 40.255, 55.154, 77.889, 112.83, 166.52", \
          "20.669, 23.393, 23.573, 28.301, 30.382, 32.527, 35.61, 37.794, 46.4, 61.3, 84.035, 118.97, 172.66", \
          "20.975, 23.7, 23.879, 28.607, 30.688, 32.834, 35.917, 38.1, 46.706, 61.606, 84.341, 119.28, 172.97", \
          "26.294, 29.019, 29.199, 33.928, 36.01, 38.155, 41.238, 43.422, 52.029, 66.929, 89.664, 124.6, 178.29", \
          "33.865, 36.594, 36.774, 41.505, 43.587, 45.733, 48.817, 51.001, 59.608, 74.509, 97.245, 132.18, 185.87", \
          "44.492, 47.225, 47.406, 52.141, 54.225, 56.372, 59.457, 61.641, 70.251, 85.153, 107.89, 142.83, 196.52", \
          "59.615, 62.358, 62.539, 67.284, 69.37, 71.519, 74.606, 76.792, 85.405, 100.31, 123.05, 157.99, 211.68", \
          "71.188, 73.943, 74.124, 78.878, 80.966, 83.117, 86.207, 88.394, 97.01, 111.92, 134.66, 169.6, 223.29", \
          "85.323, 88.092, 88.275, 93.042, 95.134, 97.288, 100.38, 102.57, 111.19, 126.1, 148.85, 183.79, 237.49" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A";
        rise_power (power_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.27455, 0.27428, 0.27427, 0.27385, 0.27369, 0.27352, 0.27329, 0.27312, 0.27251, 0.2715, 0.27, 0.26774, 0.26429", \
          "0.27851, 0.27781, 0.27777, 0.27683, 0.27649, 0.27616, 0.27574, 0.27546, 0.27451, 0.27314, 0.27135, 0.26886, 0.26524", \
          "0.28911, 0.28739, 0.28729, 0.28503, 0.28422, 0.28348, 0.28253, 0.28194, 0.28, 0.27756, 0.27485, 0.27161, 0.26744", \
          "0.30178, 0.29904, 0.29888, 0.29521, 0.29389, 0.29267, 0.29113, 0.29016, 0.28704, 0.28324, 0.27932, 0.27508, 0.27013", \
          "0.31944, 0.31551, 0.31527, 0.30989, 0.30792, 0.30609, 0.30377, 0.3023, 0.29756, 0.29184, 0.28613, 0.28034, 0.27415", \
          "0.39248, 0.3852, 0.38475, 0.37414, 0.37009, 0.36624, 0.36122, 0.35797, 0.3472, 0.3337, 0.32008, 0.30694, 0.29449", \
          "0.3964, 0.38899, 0.38853, 0.37769, 0.37355, 0.36961, 0.36446, 0.36114, 0.35007, 0.33617, 0.32212, 0.30856, 0.29573", \
          "0.46672, 0.45734, 0.45675, 0.44259, 0.43703, 0.43168, 0.42458, 0.41993, 0.40408, 0.38343, 0.36178, 0.34048, 0.32053", \
          "0.57136, 0.56004, 0.55932, 0.54171, 0.53464, 0.52774, 0.51845, 0.51227, 0.49072, 0.46139, 0.4292, 0.39628, 0.36484", \
          "0.72241, 0.70934, 0.70851, 0.68765, 0.6791, 0.67066, 0.65914, 0.65138, 0.62366, 0.58429, 0.53884, 0.48997, 0.4414", \
          "0.94118, 0.92659, 0.92565, 0.90189, 0.89198, 0.8821, 0.86844, 0.85914, 0.82521, 0.77503, 0.71407, 0.64482, 0.57223", \
          "1.1101, 1.0948, 1.0938, 1.0685, 1.0579, 1.0473, 1.0325, 1.0223, 0.98495, 0.92848, 0.85794, 0.77513, 0.68536", \
          "1.3174, 1.3014, 1.3003, 1.2738, 1.2625, 1.2512, 1.2354, 1.2245, 1.1839, 1.1213, 1.0411, 0.94399, 0.83496" \
          );
        }
        fall_power (power_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.006285, 0.0062863, 0.006288, 0.00637, 0.0064208, 0.0064787, 0.0065684, 0.0066355, 0.0069164, 0.0074334, 0.0082493, 0.0095238, 0.011497", \
          "0.0076037, 0.0071312, 0.0071084, 0.0067225, 0.0066372, 0.0065813, 0.0065414, 0.0065342, 0.00661, 0.0069356, 0.0076085, 0.0087799, 0.010682", \
          "0.015087, 0.013427, 0.013341, 0.011683, 0.011209, 0.010822, 0.010396, 0.010165, 0.0096062, 0.00932, 0.0095232, 0.010349, 0.012006", \
          "0.025731, 0.022819, 0.022662, 0.019556, 0.018617, 0.017825, 0.01692, 0.016404, 0.015021, 0.013912, 0.013465, 0.013801, 0.015106", \
          "0.041634, 0.037203, 0.036959, 0.031973, 0.030405, 0.029055, 0.027474, 0.02655, 0.023961, 0.021605, 0.02014, 0.019694, 0.020426", \
          "0.11175, 0.10274, 0.10221, 0.090848, 0.086967, 0.08349, 0.079233, 0.076645, 0.068867, 0.060738, 0.054235, 0.049693, 0.047304", \
          "0.11561, 0.10639, 0.10586, 0.094205, 0.090213, 0.08663, 0.082239, 0.079565, 0.07151, 0.063057, 0.056258, 0.051466, 0.048881", \
          "0.18548, 0.17337, 0.17265, 0.15644, 0.15065, 0.14534, 0.13869, 0.13455, 0.12167, 0.10734, 0.094962, 0.085313, 0.078824", \
          "0.29087, 0.27577, 0.27485, 0.25356, 0.24565, 0.23825, 0.22875, 0.22273, 0.20331, 0.18041, 0.15926, 0.14147, 0.12808", \
          "0.44429, 0.4264, 0.42529, 0.39886, 0.38869, 0.37899, 0.36628, 0.35805, 0.33062, 0.29634, 0.26252, 0.232, 0.20711", \
          "0.66763, 0.64724, 0.64595, 0.61466, 0.60223, 0.59018, 0.57408, 0.56347, 0.52693, 0.47858, 0.42758, 0.37824, 0.33496", \
          "0.84052, 0.81885, 0.81747, 0.78358, 0.76992, 0.75656, 0.73852, 0.72651, 0.68445, 0.62701, 0.56406, 0.50061, 0.44257", \
          "1.0529, 1.0301, 1.0287, 0.99243, 0.97762, 0.96302, 0.94313, 0.92977, 0.88224, 0.81537, 0.73932, 0.6595, 0.58333" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "13.807, 14.76, 14.823, 16.476, 17.204, 17.954, 19.033, 19.797, 22.807, 28.019, 35.974, 48.202, 67.002", \
          "14.583, 15.535, 15.598, 17.249, 17.976, 18.724, 19.8, 20.561, 23.562, 28.755, 36.678, 48.859, 67.594", \
          "15.684, 16.643, 16.706, 18.365, 19.093, 19.843, 20.92, 21.682, 24.679, 29.857, 37.746, 49.867, 68.513", \
          "16.553, 17.523, 17.586, 19.26, 19.994, 20.749, 21.831, 22.596, 25.601, 30.779, 38.652, 50.733, 69.311", \
          "17.458, 18.445, 18.51, 20.208, 20.951, 21.714, 22.806, 23.577, 26.6, 31.792, 39.66, 51.709, 70.22", \
          "19.813, 20.869, 20.939, 22.741, 23.523, 24.324, 25.467, 26.27, 29.395, 34.697, 42.633, 54.665, 73.039", \
          "19.906, 20.966, 21.035, 22.842, 23.627, 24.43, 25.575, 26.38, 29.511, 34.82, 42.762, 54.795, 73.166", \
          "21.274, 22.387, 22.46, 24.351, 25.17, 26.006, 27.195, 28.03, 31.261, 36.697, 44.752, 56.848, 75.191", \
          "22.649, 23.819, 23.896, 25.88, 26.738, 27.613, 28.855, 29.725, 33.084, 38.694, 46.928, 59.161, 77.546", \
          "23.93, 25.148, 25.227, 27.292, 28.185, 29.095, 30.387, 31.291, 34.778, 40.579, 49.034, 61.478, 79.993", \
          "25.069, 26.306, 26.387, 28.491, 29.402, 30.332, 31.653, 32.578, 36.15, 42.098, 50.753, 63.428, 82.148", \
          "25.645, 26.872, 26.953, 29.046, 29.953, 30.881, 32.2, 33.125, 36.702, 42.676, 51.389, 64.16, 82.993", \
          "26.15, 27.347, 27.425, 29.472, 30.362, 31.272, 32.569, 33.48, 37.012, 42.937, 51.624, 64.411, 83.307" \
          );
        }
        cell_fall (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "16.315, 17.563, 17.646, 19.812, 20.765, 21.748, 23.161, 24.161, 28.105, 34.933, 45.353, 61.37, 85.994", \
          "17.398, 18.645, 18.727, 20.89, 21.841, 22.822, 24.231, 25.229, 29.16, 35.965, 46.348, 62.311, 86.862", \
          "18.994, 20.248, 20.33, 22.5, 23.454, 24.435, 25.845, 26.842, 30.767, 37.551, 47.891, 63.781, 88.227", \
          "20.315, 21.581, 21.664, 23.85, 24.808, 25.794, 27.208, 28.208, 32.138, 38.917, 49.232, 65.071, 89.434", \
          "21.765, 23.049, 23.133, 25.344, 26.311, 27.306, 28.73, 29.735, 33.681, 40.467, 50.768, 66.56, 90.838", \
          "26.042, 27.399, 27.488, 29.806, 30.814, 31.847, 33.32, 34.357, 38.398, 45.277, 55.614, 71.338, 95.412", \
          "26.232, 27.592, 27.682, 30.005, 31.015, 32.05, 33.526, 34.564, 38.611, 45.496, 55.837, 71.561, 95.628", \
          "29.283, 30.699, 30.792, 33.202, 34.247, 35.315, 36.835, 37.903, 42.047, 49.047, 59.476, 75.22, 99.202", \
          "33.075, 34.55, 34.646, 37.151, 38.235, 39.342, 40.915, 42.017, 46.285, 53.446, 64.022, 79.851, 103.79", \
          "37.774, 39.295, 39.395, 41.979, 43.097, 44.238, 45.859, 46.995, 51.383, 58.719, 69.481, 85.455, 109.43", \
          "43.809, 45.345, 45.446, 48.061, 49.194, 50.352, 51.998, 53.152, 57.613, 65.071, 75.989, 92.116, 116.16", \
          "48.149, 49.67, 49.77, 52.365, 53.492, 54.644, 56.283, 57.433, 61.887, 69.35, 80.294, 96.463, 120.54", \
          "53.264, 54.746, 54.844, 57.38, 58.484, 59.613, 61.223, 62.354, 66.744, 74.13, 85.009, 101.13, 125.18" \
          );
        }
        rise_transition (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "8.294, 10.386, 10.524, 14.158, 15.758, 17.408, 19.781, 21.461, 28.087, 39.563, 57.079, 84.002, 125.38", \
          "8.5027, 10.583, 10.72, 14.338, 15.933, 17.579, 19.944, 21.621, 28.235, 39.697, 57.202, 84.115, 125.49", \
          "8.8391, 10.9, 11.037, 14.63, 16.216, 17.853, 20.209, 21.879, 28.473, 39.914, 57.399, 84.297, 125.66", \
          "9.1449, 11.189, 11.324, 14.895, 16.473, 18.103, 20.449, 22.114, 28.69, 40.111, 57.579, 84.462, 125.81", \
          "9.5108, 11.534, 11.669, 15.212, 16.78, 18.401, 20.737, 22.395, 28.95, 40.347, 57.793, 84.659, 125.99", \
          "10.787, 12.74, 12.87, 16.319, 17.854, 19.444, 21.741, 23.375, 29.856, 41.17, 58.544, 85.351, 126.64", \
          "10.85, 12.8, 12.929, 16.374, 17.907, 19.496, 21.791, 23.424, 29.901, 41.211, 58.582, 85.385, 126.67", \
          "11.951, 13.84, 13.966, 17.33, 18.835, 20.397, 22.659, 24.272, 30.685, 41.924, 59.231, 85.983, 127.23", \
          "13.512, 15.317, 15.438, 18.689, 20.152, 21.678, 23.893, 25.477, 31.8, 42.937, 60.156, 86.834, 128.03", \
          "15.692, 17.381, 17.495, 20.588, 21.996, 23.47, 25.621, 27.164, 33.361, 44.358, 61.452, 88.028, 129.14", \
          "18.77, 20.299, 20.403, 23.279, 24.608, 26.01, 28.07, 29.556, 35.577, 46.376, 63.295, 89.727, 130.73", \
          "21.107, 22.518, 22.615, 25.328, 26.598, 27.945, 29.937, 31.381, 37.268, 47.917, 64.703, 91.025, 131.94", \
          "23.94, 25.21, 25.299, 27.818, 29.018, 30.3, 32.21, 33.602, 39.329, 49.795, 66.421, 92.61, 133.42" \
          );
        }
        fall_transition (delay_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "11.995, 14.734, 14.914, 19.671, 21.765, 23.925, 27.029, 29.228, 37.897, 52.911, 75.827, 111.05, 165.18", \
          "12.158, 14.884, 15.064, 19.804, 21.892, 24.046, 27.143, 29.338, 37.992, 52.99, 75.891, 111.1, 165.22", \
          "12.42, 15.127, 15.306, 20.018, 22.097, 24.242, 27.327, 29.515, 38.147, 53.118, 75.995, 111.18, 165.29", \
          "12.658, 15.347, 15.525, 20.213, 22.283, 24.42, 27.495, 29.676, 38.287, 53.234, 76.089, 111.26, 165.35", \
          "12.944, 15.611, 15.788, 20.447, 22.506, 24.633, 27.696, 29.868, 38.455, 53.373, 76.202, 111.35, 165.43", \
          "13.939, 16.533, 16.706, 21.263, 23.285, 25.377, 28.396, 30.542, 39.041, 53.859, 76.597, 111.67, 165.68", \
          "13.989, 16.579, 16.751, 21.304, 23.324, 25.415, 28.431, 30.576, 39.07, 53.883, 76.617, 111.68, 165.7", \
          "14.85, 17.376, 17.544, 22.009, 23.997, 26.058, 29.038, 31.158, 39.578, 54.304, 76.958, 111.96, 165.92", \
          "16.072, 18.509, 18.672, 23.012, 24.955, 26.974, 29.9, 31.986, 40.299, 54.902, 77.444, 112.35, 166.23", \
          "17.784, 20.095, 20.25, 24.417, 26.296, 28.257, 31.108, 33.147, 41.311, 55.741, 78.126, 112.9, 166.68", \
          "20.209, 22.344, 22.488, 26.41, 28.2, 30.077, 32.823, 34.796, 42.747, 56.933, 79.095, 113.68, 167.31", \
          "22.057, 24.059, 24.195, 27.932, 29.654, 31.467, 34.132, 36.055, 43.845, 57.844, 79.835, 114.28, 167.79", \
          "24.305, 26.145, 26.272, 29.784, 31.424, 33.161, 35.728, 37.589, 45.183, 58.954, 80.739, 115, 168.38" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A";
        rise_power (power_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.23662, 0.23646, 0.23645, 0.23623, 0.23614, 0.23604, 0.23591, 0.23582, 0.23547, 0.23488, 0.23398, 0.2326, 0.23048", \
          "0.23392, 0.23353, 0.2335, 0.23309, 0.23294, 0.23281, 0.23264, 0.23252, 0.23211, 0.23145, 0.23051, 0.2291, 0.22697", \
          "0.24059, 0.23969, 0.23964, 0.23873, 0.23845, 0.2382, 0.2379, 0.23771, 0.2371, 0.23626, 0.23518, 0.23368, 0.23148", \
          "0.25251, 0.25113, 0.25105, 0.24962, 0.24918, 0.2488, 0.24834, 0.24806, 0.24719, 0.24611, 0.24485, 0.24321, 0.24092", \
          "0.27053, 0.26861, 0.26851, 0.26644, 0.26579, 0.26523, 0.26455, 0.26414, 0.26291, 0.26146, 0.25991, 0.25806, 0.25561", \
          "0.3468, 0.3435, 0.34331, 0.33928, 0.33792, 0.3367, 0.33522, 0.33431, 0.33153, 0.32842, 0.32546, 0.32248, 0.3192", \
          "0.35088, 0.34752, 0.34733, 0.34321, 0.34182, 0.34057, 0.33905, 0.33811, 0.33526, 0.33205, 0.32901, 0.32597, 0.32263", \
          "0.42352, 0.41941, 0.41917, 0.41377, 0.41187, 0.41013, 0.40795, 0.4066, 0.40236, 0.3975, 0.39291, 0.38855, 0.38416", \
          "0.53036, 0.52553, 0.52524, 0.51852, 0.51604, 0.51373, 0.51077, 0.50889, 0.50284, 0.4956, 0.48861, 0.48204, 0.47581", \
          "0.68314, 0.67769, 0.67735, 0.66937, 0.6663, 0.66339, 0.65958, 0.65711, 0.6489, 0.63857, 0.62814, 0.61816, 0.60887", \
          "0.90293, 0.89696, 0.89659, 0.88746, 0.88384, 0.88034, 0.87566, 0.87258, 0.86198, 0.84791, 0.83289, 0.81789, 0.80373", \
          "1.0721, 1.0658, 1.0654, 1.0557, 1.0518, 1.048, 1.0428, 1.0394, 1.0274, 1.0109, 0.99275, 0.97401, 0.95595", \
          "1.2792, 1.2728, 1.2724, 1.2621, 1.2579, 1.2538, 1.2482, 1.2444, 1.231, 1.2121, 1.1905, 1.1675, 1.1447" \
          );
        }
        fall_power (power_template_13x13) {
          index_1 ("3.8, 10, 20, 29.1, 40, 78.1, 80, 113, 160, 226, 320, 392, 480");
          index_2 ("0.167, 0.379, 0.393, 0.761, 0.923, 1.09, 1.33, 1.5, 2.17, 3.33, 5.1, 7.82, 12");
          values ( \
          "0.45593, 0.45544, 0.45541, 0.45457, 0.45421, 0.45383, 0.4533, 0.45292, 0.45143, 0.44885, 0.44492, 0.43888, 0.42961", \
          "0.44475, 0.44416, 0.44413, 0.4432, 0.44281, 0.44241, 0.44185, 0.44145, 0.43992, 0.4373, 0.43335, 0.42729, 0.41801", \
          "0.44824, 0.44742, 0.44738, 0.4462, 0.44573, 0.44527, 0.44463, 0.44419, 0.44253, 0.43979, 0.43574, 0.42962, 0.42029", \
          "0.4598, 0.45873, 0.45867, 0.4572, 0.45664, 0.4561, 0.45537, 0.45487, 0.45305, 0.45015, 0.44597, 0.43975, 0.43035", \
          "0.47799, 0.47662, 0.47654, 0.47471, 0.47402, 0.47337, 0.4725, 0.47193, 0.46987, 0.46672, 0.46234, 0.45597, 0.44645", \
          "0.55497, 0.55269, 0.55256, 0.54946, 0.54832, 0.54725, 0.54585, 0.54495, 0.54186, 0.53757, 0.5322, 0.52502, 0.51488", \
          "0.55906, 0.55675, 0.55661, 0.55345, 0.55229, 0.5512, 0.54977, 0.54885, 0.54571, 0.54136, 0.53593, 0.52869, 0.51852", \
          "0.63172, 0.62884, 0.62866, 0.62461, 0.62309, 0.62166, 0.61979, 0.61858, 0.61448, 0.60897, 0.60243, 0.59424, 0.5833", \
          "0.73812, 0.73465, 0.73444, 0.72938, 0.72744, 0.72559, 0.72316, 0.72158, 0.71619, 0.70898, 0.70072, 0.69091, 0.67861", \
          "0.88989, 0.88586, 0.88561, 0.87954, 0.87715, 0.87485, 0.87178, 0.86976, 0.86279, 0.85334, 0.84256, 0.83024, 0.81566", \
          "1.1079, 1.1034, 1.1031, 1.0961, 1.0932, 1.0905, 1.0867, 1.0842, 1.0755, 1.0632, 1.0491, 1.033, 1.0148", \
          "1.2756, 1.2708, 1.2705, 1.2629, 1.2599, 1.2568, 1.2527, 1.2499, 1.2401, 1.226, 1.2095, 1.1907, 1.1696", \
          "1.4808, 1.4758, 1.4755, 1.4675, 1.4642, 1.4609, 1.4565, 1.4534, 1.4425, 1.4266, 1.4075, 1.3854, 1.3607" \
          );
        }
      }
    }
  }

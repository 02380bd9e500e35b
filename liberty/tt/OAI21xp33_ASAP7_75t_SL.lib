  cell (OAI21xp33_ASAP7_75t_SL) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 3076.5;
    leakage_power () {
      when : "!A1 & !A2 & !B";
      value : 885.88;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & B";
      value : 3844.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & !B";
      value : 1899.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & B";
      value : 5375.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & !B";
      value : 1899.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & B";
      value : 5277.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & !B";
      value : 1899.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & B";
      value : 3529.1;
      related_pg_pin : VDD;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40028;
      rise_capacitance : 0.39474;
      fall_capacitance : 0.40583;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A2 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.058073, -0.057969, -0.05785, -0.057702, -0.057474, -0.057165, -0.056817");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.075072, 0.075009, 0.074939, 0.074867, 0.074766, 0.07453, 0.074075");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A2 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.074296, -0.074455, -0.074635, -0.074961, -0.075466, -0.076284, -0.077692");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.074015, 0.074125, 0.074237, 0.07444, 0.074885, 0.075769, 0.077474");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A2 & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.04659, -0.048228, -0.048697, -0.049047, -0.049296, -0.049419, -0.049348");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.04986, 0.049948, 0.050018, 0.050139, 0.05035, 0.050585, 0.050883");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40632;
      rise_capacitance : 0.41250;
      fall_capacitance : 0.40014;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A1 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.072682, -0.07256, -0.072456, -0.072327, -0.072097, -0.071804, -0.07145");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.089566, 0.089507, 0.08948, 0.089449, 0.089362, 0.089144, 0.088692");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A1 & !B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.088839, -0.088992, -0.0892, -0.089569, -0.09008, -0.090896, -0.092298");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.088356, 0.088526, 0.088706, 0.088994, 0.089456, 0.090371, 0.092085");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "A1 & B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("6.7282e-05, 8.63e-05, 0.00010396, 0.00013598, 0.00019823, 0.00031932, 0.0005482");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("9.7742e-06, 3.6165e-06, 4.7861e-06, 4.1466e-06, 8.9471e-06, 8.3036e-06, -2.3948e-06");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.40853;
      rise_capacitance : 0.41237;
      fall_capacitance : 0.40470;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A1 & !A2";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.067956, -0.067923, -0.067894, -0.067888, -0.067872, -0.067823, -0.067721");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.07134, 0.069769, 0.069403, 0.069255, 0.069333, 0.06959, 0.070151");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!((A1 + A2) * B)";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.1518, 8.0514, 12.449, 16.452, 22.622, 31.991, 46.156, 67.84, 100.8", \
          "6.9022, 8.8679, 13.352, 17.398, 23.607, 33.007, 47.198, 68.9, 101.87", \
          "7.7495, 9.8351, 14.483, 18.613, 24.898, 34.363, 48.604, 70.344, 103.35", \
          "9.0399, 11.388, 16.424, 20.766, 27.258, 36.903, 51.29, 73.142, 106.23", \
          "9.8777, 12.434, 17.802, 22.341, 29.033, 38.861, 53.402, 75.378, 108.55", \
          "10.863, 13.686, 19.501, 24.32, 31.311, 41.427, 56.223, 78.409, 111.75", \
          "12.036, 15.187, 21.572, 26.769, 34.185, 44.733, 59.932, 82.469, 116.09", \
          "13.484, 17.032, 24.122, 29.804, 37.792, 48.958, 64.772, 87.876, 121.98", \
          "15.305, 19.33, 27.255, 33.52, 42.223, 54.208, 70.891, 94.854, 129.73", \
          "17.711, 22.327, 31.251, 38.207, 47.769, 60.782, 78.63, 103.84, 139.91" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.266, 6.7613, 10.208, 13.339, 18.161, 25.479, 36.542, 53.475, 79.214", \
          "6.476, 8.1056, 11.729, 14.947, 19.848, 27.231, 38.345, 55.316, 81.081", \
          "7.5937, 9.4482, 13.406, 16.811, 21.893, 29.436, 40.679, 57.75, 83.59", \
          "8.9765, 11.225, 15.853, 19.683, 25.224, 33.21, 44.847, 62.244, 88.336", \
          "9.7495, 12.252, 17.355, 21.52, 27.453, 35.855, 47.892, 65.645, 92.027", \
          "10.589, 13.376, 19.027, 23.602, 30.051, 39.04, 51.682, 70.011, 96.89", \
          "11.539, 14.634, 20.886, 25.933, 33.008, 42.764, 56.265, 75.474, 103.16", \
          "12.68, 16.12, 23.018, 28.579, 36.366, 47.057, 61.694, 82.17, 111.13", \
          "14.107, 17.939, 25.524, 31.615, 40.155, 51.886, 67.887, 90.027, 120.8", \
          "15.997, 20.306, 28.655, 35.298, 44.609, 57.438, 74.974, 99.152, 132.36" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "8.7263, 13.038, 23.06, 32.203, 46.312, 67.752, 100.19, 149.86, 225.38", \
          "9.8883, 14.191, 24.193, 33.318, 47.401, 68.807, 101.2, 150.81, 226.27", \
          "11.501, 15.792, 25.765, 34.865, 48.914, 70.271, 102.6, 152.14, 227.5", \
          "14.725, 18.991, 28.908, 37.96, 51.938, 73.198, 105.4, 154.78, 229.97", \
          "17.397, 21.645, 31.516, 40.527, 54.447, 75.628, 107.73, 156.98, 232.02", \
          "21.16, 25.382, 35.19, 44.145, 57.984, 79.052, 111.01, 160.08, 234.91", \
          "26.458, 30.647, 40.369, 49.246, 62.969, 83.88, 115.63, 164.44, 238.98", \
          "33.986, 38.135, 47.738, 56.505, 70.067, 90.754, 122.21, 170.66, 244.78", \
          "44.522, 48.626, 58.074, 66.691, 80.028, 100.4, 131.45, 179.39, 252.92", \
          "59.458, 63.521, 72.768, 81.178, 94.202, 114.14, 144.6, 191.81, 264.51" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "8.0297, 11.313, 18.943, 25.903, 36.643, 52.963, 77.652, 115.45, 172.92", \
          "9.3511, 12.633, 20.257, 27.211, 37.942, 54.246, 78.913, 116.68, 174.1", \
          "11.175, 14.458, 22.078, 29.025, 39.743, 56.028, 80.664, 118.39, 175.75", \
          "14.782, 18.081, 25.703, 32.64, 43.337, 59.584, 84.162, 121.8, 179.03", \
          "17.735, 21.059, 28.695, 35.629, 46.311, 62.53, 87.061, 124.62, 181.75", \
          "21.835, 25.214, 32.887, 39.823, 50.491, 66.674, 91.142, 128.6, 185.58", \
          "27.492, 30.986, 38.748, 45.701, 56.36, 72.5, 96.884, 134.21, 190.98", \
          "35.297, 39.032, 46.993, 53.998, 64.665, 80.762, 105.04, 142.18, 198.66", \
          "45.756, 49.982, 58.367, 65.502, 76.225, 92.292, 116.44, 153.33, 209.42", \
          "59.644, 64.874, 74.155, 81.586, 92.479, 108.57, 132.58, 169.15, 224.71" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.25698, 0.25725, 0.25794, 0.25861, 0.25966, 0.26129, 0.26378, 0.26763, 0.2735", \
          "0.26089, 0.26059, 0.26041, 0.26059, 0.26116, 0.26237, 0.26451, 0.26809, 0.27375", \
          "0.27147, 0.26992, 0.2677, 0.26665, 0.26595, 0.26597, 0.26711, 0.26986, 0.2749", \
          "0.3029, 0.29862, 0.29151, 0.2872, 0.28288, 0.27927, 0.27708, 0.27701, 0.27982", \
          "0.33472, 0.32843, 0.31739, 0.31023, 0.3025, 0.29523, 0.28947, 0.28618, 0.28633", \
          "0.38424, 0.37563, 0.35973, 0.3488, 0.33628, 0.32354, 0.31211, 0.3034, 0.29888", \
          "0.45912, 0.44805, 0.42665, 0.41113, 0.39243, 0.3721, 0.35222, 0.33491, 0.32249", \
          "0.57088, 0.55737, 0.5302, 0.50953, 0.48344, 0.45333, 0.42168, 0.39142, 0.36627", \
          "0.73254, 0.71682, 0.68411, 0.65822, 0.62413, 0.58266, 0.53615, 0.48808, 0.44393", \
          "0.96692, 0.94929, 0.91158, 0.88069, 0.83854, 0.78477, 0.72083, 0.64994, 0.57914" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.036483, -0.036562, -0.036655, -0.036701, -0.036745, -0.03679, -0.036839, -0.036902, -0.036986", \
          "-0.032723, -0.033501, -0.034422, -0.034845, -0.035214, -0.035515, -0.035756, -0.035957, -0.036139", \
          "-0.022901, -0.025296, -0.028321, -0.029778, -0.031076, -0.032136, -0.032959, -0.033592, -0.034079", \
          "0.0066058, 0.00040081, -0.0082704, -0.012821, -0.01709, -0.020726, -0.023621, -0.025843, -0.027486", \
          "0.036988, 0.027778, 0.014092, 0.0064996, -0.00089653, -0.007412, -0.01274, -0.016901, -0.019994", \
          "0.084927, 0.072058, 0.051653, 0.039614, 0.027352, 0.016088, 0.0065442, -0.0011129, -0.006903", \
          "0.15836, 0.1414, 0.11272, 0.09467, 0.075344, 0.056694, 0.040178, 0.026437, 0.015764", \
          "0.26913, 0.24794, 0.20983, 0.18425, 0.15535, 0.12588, 0.098371, 0.074409, 0.055104", \
          "0.43066, 0.40547, 0.35762, 0.32351, 0.2829, 0.23898, 0.19552, 0.15557, 0.12187", \
          "0.6662, 0.63742, 0.58014, 0.53705, 0.48309, 0.42124, 0.3561, 0.29244, 0.23569" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.0022, 7.9267, 12.366, 16.399, 22.611, 32.04, 46.295, 68.113, 101.28", \
          "7.3169, 9.3821, 14, 18.12, 24.41, 33.901, 48.203, 70.056, 103.25", \
          "8.6737, 10.972, 15.923, 20.219, 26.676, 36.309, 50.726, 72.665, 105.92", \
          "10.667, 13.386, 19.016, 23.723, 30.603, 40.631, 55.385, 77.598, 111.06", \
          "12.002, 15.004, 21.134, 26.172, 33.424, 43.828, 58.928, 81.438, 115.13", \
          "13.668, 17, 23.728, 29.187, 36.939, 47.885, 63.52, 86.517, 120.62", \
          "15.814, 19.526, 26.943, 32.904, 41.285, 52.959, 69.368, 93.124, 127.9", \
          "18.687, 22.848, 31.051, 37.586, 46.714, 59.308, 76.771, 101.65, 137.49", \
          "22.568, 27.272, 36.367, 43.533, 53.489, 67.15, 85.926, 112.32, 149.73", \
          "27.971, 33.368, 43.526, 51.396, 62.256, 77.099, 97.412, 125.72, 165.32" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.0622, 6.564, 10.016, 13.147, 17.964, 25.271, 36.315, 53.214, 78.9", \
          "6.1364, 7.8032, 11.472, 14.711, 19.626, 27.013, 38.118, 55.064, 80.782", \
          "7.0347, 8.9697, 13.035, 16.491, 21.617, 29.189, 40.443, 57.504, 83.307", \
          "7.9499, 10.355, 15.206, 19.153, 24.801, 32.872, 44.566, 61.989, 88.071", \
          "8.328, 11.045, 16.458, 20.79, 26.882, 35.417, 47.552, 65.365, 91.763", \
          "8.6096, 11.685, 17.759, 22.569, 29.245, 38.434, 51.235, 69.676, 96.612", \
          "8.7718, 12.258, 19.083, 24.449, 31.841, 41.886, 55.629, 75.024, 102.84", \
          "8.7939, 12.764, 20.438, 26.431, 34.653, 45.747, 60.737, 81.505, 110.68", \
          "8.6516, 13.206, 21.842, 28.516, 37.64, 49.921, 66.417, 88.988, 120.1", \
          "8.3093, 13.614, 23.396, 30.826, 40.922, 54.49, 72.701, 97.487, 131.22" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "8.9248, 13.254, 23.315, 32.492, 46.654, 68.172, 100.73, 150.57, 226.34", \
          "10.201, 14.532, 24.591, 33.765, 47.92, 69.428, 101.96, 151.78, 227.52", \
          "11.947, 16.29, 26.354, 35.526, 49.674, 71.169, 103.68, 153.47, 229.16", \
          "15.356, 19.748, 29.848, 39.024, 53.166, 74.639, 107.11, 156.83, 232.42", \
          "18.108, 22.564, 32.714, 41.904, 56.047, 77.507, 109.95, 159.62, 235.13", \
          "21.879, 26.453, 36.707, 45.928, 60.083, 81.533, 113.94, 163.54, 238.94", \
          "27.007, 31.794, 42.246, 51.534, 65.725, 87.176, 119.55, 169.05, 244.31", \
          "33.984, 39.14, 49.962, 59.386, 73.665, 95.145, 127.48, 176.88, 251.93", \
          "43.255, 49.01, 60.483, 70.167, 84.633, 106.2, 138.53, 187.8, 262.58", \
          "55.659, 62.336, 74.909, 85.073, 99.91, 121.7, 154.08, 203.22, 277.68" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.7422, 10.026, 17.656, 24.616, 35.356, 51.675, 76.364, 114.16, 171.63", \
          "8.0298, 11.317, 18.946, 25.902, 36.635, 52.943, 77.613, 115.39, 172.81", \
          "9.7864, 13.088, 20.725, 27.68, 38.406, 54.699, 79.345, 117.08, 174.45", \
          "13.197, 16.561, 24.243, 31.206, 41.926, 58.197, 82.8, 120.46, 177.73", \
          "15.933, 19.376, 27.123, 34.103, 44.827, 61.086, 85.658, 123.27, 180.45", \
          "19.661, 23.249, 31.124, 38.144, 48.886, 65.137, 89.671, 127.21, 184.27", \
          "24.694, 28.538, 36.656, 43.759, 54.55, 70.808, 95.302, 132.74, 189.64", \
          "31.487, 35.765, 44.326, 51.597, 62.5, 78.801, 103.26, 140.59, 197.27", \
          "40.441, 45.401, 54.726, 62.312, 73.444, 89.867, 114.33, 151.53, 207.93", \
          "52.33, 58.307, 68.89, 77.04, 88.621, 105.32, 129.88, 166.96, 223.01" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.22126, 0.22155, 0.22228, 0.22297, 0.22407, 0.22577, 0.22837, 0.23237, 0.23847", \
          "0.2245, 0.22426, 0.22418, 0.22442, 0.22507, 0.22638, 0.22865, 0.2324, 0.23831", \
          "0.2338, 0.23239, 0.23041, 0.22951, 0.22898, 0.22918, 0.23051, 0.23349, 0.23883", \
          "0.26196, 0.25801, 0.25148, 0.24754, 0.24363, 0.24045, 0.23869, 0.23904, 0.2423", \
          "0.29068, 0.28486, 0.27466, 0.26807, 0.26099, 0.2544, 0.24931, 0.24666, 0.24744", \
          "0.3355, 0.32752, 0.3128, 0.30269, 0.29115, 0.27946, 0.26909, 0.2614, 0.25783", \
          "0.40342, 0.39314, 0.37329, 0.35891, 0.34161, 0.32286, 0.30461, 0.28891, 0.27799", \
          "0.5049, 0.49235, 0.46712, 0.44795, 0.42377, 0.39591, 0.3667, 0.33894, 0.31615", \
          "0.6518, 0.63719, 0.60682, 0.58278, 0.55115, 0.5127, 0.46965, 0.42531, 0.38482", \
          "0.86488, 0.84849, 0.81346, 0.78476, 0.74562, 0.69573, 0.63645, 0.57084, 0.50553" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.025775, -0.025659, -0.02531, -0.024956, -0.024387, -0.023503, -0.022149, -0.020064, -0.016884", \
          "-0.027334, -0.027842, -0.028232, -0.028216, -0.027937, -0.027282, -0.026098, -0.024137, -0.021044", \
          "-0.020502, -0.022454, -0.024722, -0.02563, -0.02618, -0.026202, -0.025539, -0.023962, -0.021142", \
          "0.0056363, 0.0002826, -0.0070267, -0.010695, -0.013898, -0.01622, -0.017406, -0.017249, -0.015461", \
          "0.033303, 0.025267, 0.013481, 0.0070967, 0.001102, -0.0037906, -0.0071488, -0.0087223, -0.0082294", \
          "0.076901, 0.065597, 0.047813, 0.037458, 0.027119, 0.017988, 0.010866, 0.0061707, 0.0042564", \
          "0.1433, 0.12835, 0.10318, 0.087458, 0.070812, 0.055086, 0.04174, 0.031613, 0.02534", \
          "0.24287, 0.22414, 0.19055, 0.1681, 0.14291, 0.11752, 0.094362, 0.075111, 0.061131", \
          "0.38733, 0.36503, 0.32274, 0.29268, 0.25703, 0.21875, 0.18135, 0.14782, 0.12099", \
          "0.59721, 0.57171, 0.521, 0.48292, 0.43536, 0.38106, 0.32431, 0.26962, 0.22221" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.5348, 5.6007, 8.0547, 10.281, 13.707, 18.904, 26.759, 38.779, 57.047", \
          "5.8963, 7.0816, 9.704, 12.02, 15.53, 20.799, 28.711, 40.774, 59.074", \
          "7.2244, 8.6024, 11.532, 14.029, 17.725, 23.164, 31.221, 43.399, 61.786", \
          "9.064, 10.766, 14.278, 17.167, 21.306, 27.196, 35.67, 48.211, 66.887", \
          "10.244, 12.151, 16.059, 19.24, 23.738, 30.029, 38.911, 51.831, 70.83", \
          "11.682, 13.814, 18.169, 21.697, 26.648, 33.481, 42.954, 56.468, 76.005", \
          "13.501, 15.879, 20.717, 24.632, 30.111, 37.62, 47.893, 62.277, 82.661", \
          "15.908, 18.561, 23.918, 28.245, 34.305, 42.604, 53.884, 69.459, 91.106", \
          "19.136, 22.107, 28.02, 32.771, 39.431, 48.574, 61.007, 78.067, 101.44", \
          "23.612, 26.974, 33.519, 38.717, 45.988, 55.999, 69.673, 88.461, 114.03" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.7341, 7.2126, 10.639, 13.758, 18.565, 25.864, 36.901, 53.795, 79.474", \
          "6.2937, 7.8204, 11.314, 14.47, 19.312, 26.64, 37.701, 54.613, 80.305", \
          "6.8915, 8.5088, 12.135, 15.362, 20.273, 27.662, 38.771, 55.72, 81.44", \
          "7.6951, 9.5177, 13.465, 16.878, 21.975, 29.533, 40.782, 57.842, 83.644", \
          "8.1248, 10.114, 14.34, 17.926, 23.205, 30.935, 42.334, 59.516, 85.411", \
          "8.5221, 10.727, 15.332, 19.166, 24.719, 32.719, 44.363, 61.752, 87.81", \
          "8.8435, 11.314, 16.406, 20.576, 26.517, 34.923, 46.955, 64.688, 91.028", \
          "9.0462, 11.835, 17.528, 22.13, 28.594, 37.581, 50.203, 68.492, 95.308", \
          "9.0835, 12.246, 18.644, 23.765, 30.884, 40.637, 54.091, 73.217, 100.8", \
          "8.9102, 12.523, 19.751, 25.481, 33.385, 44.099, 58.662, 78.991, 107.76" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.3599, 8.6858, 14.091, 19.021, 26.628, 38.188, 55.675, 82.449, 123.15", \
          "7.6739, 10.006, 15.417, 20.349, 27.959, 39.52, 57.008, 83.783, 124.49", \
          "9.4605, 11.811, 17.241, 22.182, 29.798, 41.364, 58.856, 85.633, 126.34", \
          "12.912, 15.33, 20.833, 25.804, 33.445, 45.03, 62.536, 89.323, 130.04", \
          "15.666, 18.166, 23.758, 28.768, 36.441, 48.051, 65.575, 92.375, 133.1", \
          "19.401, 22.044, 27.8, 32.884, 40.619, 52.277, 69.836, 96.662, 137.4", \
          "24.417, 27.303, 33.353, 38.571, 46.423, 58.173, 75.801, 102.68, 143.45", \
          "31.152, 34.435, 40.991, 46.453, 54.522, 66.447, 84.209, 111.18, 152.03", \
          "39.993, 43.873, 51.25, 57.134, 65.589, 77.836, 95.848, 123.01, 163.99", \
          "51.71, 56.435, 65.084, 71.668, 80.796, 93.626, 112.11, 139.62, 180.86" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.6349, 10.901, 18.49, 25.415, 36.1, 52.337, 76.902, 114.52, 171.71", \
          "8.6947, 11.953, 19.527, 26.438, 37.104, 53.314, 77.845, 115.42, 172.56", \
          "10.167, 13.415, 20.968, 27.86, 38.498, 54.672, 79.154, 116.67, 173.74", \
          "13.111, 16.34, 23.848, 30.702, 41.287, 57.387, 81.773, 119.16, 176.1", \
          "15.554, 18.767, 26.239, 33.062, 43.602, 59.64, 83.946, 121.24, 178.06", \
          "18.999, 22.188, 29.609, 36.388, 46.865, 62.816, 87.01, 124.16, 180.82", \
          "23.856, 27.013, 34.362, 41.079, 51.467, 67.296, 91.33, 128.28, 184.71", \
          "30.775, 33.885, 41.131, 47.76, 58.021, 73.676, 97.483, 134.15, 190.25", \
          "40.49, 43.536, 50.637, 57.142, 67.224, 82.636, 106.12, 142.4, 198.04", \
          "54.327, 57.28, 64.175, 70.504, 80.332, 95.396, 118.43, 154.14, 209.13" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.31412, 0.31416, 0.31446, 0.31482, 0.31545, 0.31646, 0.31803, 0.32046, 0.32419", \
          "0.31604, 0.31475, 0.31334, 0.31288, 0.31277, 0.31318, 0.31429, 0.31639, 0.31988", \
          "0.33119, 0.32749, 0.32252, 0.32011, 0.31812, 0.3169, 0.31671, 0.3178, 0.32056", \
          "0.3754, 0.36749, 0.35511, 0.34797, 0.34094, 0.3349, 0.33051, 0.32817, 0.32831", \
          "0.41764, 0.40713, 0.3895, 0.37854, 0.36702, 0.35629, 0.34746, 0.34126, 0.3383", \
          "0.48074, 0.46758, 0.44402, 0.42832, 0.41079, 0.39325, 0.37751, 0.36488, 0.35649", \
          "0.57305, 0.55736, 0.52765, 0.50657, 0.48163, 0.45498, 0.42917, 0.40644, 0.38895", \
          "0.70748, 0.68953, 0.65386, 0.62711, 0.59375, 0.55576, 0.51626, 0.47856, 0.44652", \
          "0.89871, 0.87886, 0.83787, 0.80568, 0.76364, 0.71295, 0.6566, 0.59865, 0.54513", \
          "1.1731, 1.1517, 1.1061, 1.069, 1.0207, 0.95892, 0.88506, 0.80233, 0.7181" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.034716, -0.034753, -0.034739, -0.03468, -0.034562, -0.034348, -0.033861, -0.033101, -0.031933", \
          "-0.030318, -0.031141, -0.032057, -0.032424, -0.032671, -0.032754, -0.032638, -0.03211, -0.031051", \
          "-0.018648, -0.021289, -0.02424, -0.025318, -0.026332, -0.027155, -0.027705, -0.02793, -0.027769", \
          "0.016723, 0.0097981, 0.0013208, -0.0024018, -0.0061515, -0.0095221, -0.012254, -0.01424, -0.015411", \
          "0.053331, 0.043029, 0.028114, 0.021635, 0.014898, 0.0086168, 0.0032932, -0.00085446, -0.0037028", \
          "0.11129, 0.096872, 0.074052, 0.061571, 0.050018, 0.038834, 0.028964, 0.020894, 0.014919", \
          "0.20032, 0.18131, 0.14918, 0.129, 0.10825, 0.089239, 0.071735, 0.056782, 0.045122", \
          "0.33493, 0.31117, 0.26844, 0.23979, 0.20747, 0.17459, 0.14405, 0.11771, 0.096902", \
          "0.53159, 0.50332, 0.44965, 0.41141, 0.36592, 0.3168, 0.26833, 0.22401, 0.18701", \
          "0.81869, 0.7864, 0.72211, 0.67378, 0.61329, 0.544, 0.47116, 0.40019, 0.33728" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 & A2";
        cell_rise (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.1257, 5.1953, 7.6516, 9.8779, 13.303, 18.497, 26.346, 38.357, 56.613", \
          "5.4235, 6.6324, 9.2804, 11.606, 15.122, 20.394, 28.304, 40.362, 58.65", \
          "6.6413, 8.065, 11.051, 13.575, 17.293, 22.748, 30.812, 42.992, 61.372", \
          "8.287, 10.056, 13.661, 16.602, 20.79, 26.722, 35.23, 47.791, 66.476", \
          "9.3351, 11.316, 15.331, 18.575, 23.138, 29.491, 38.424, 51.384, 70.408", \
          "10.615, 12.827, 17.297, 20.896, 25.925, 32.838, 42.386, 55.966, 75.551", \
          "12.24, 14.705, 19.664, 23.652, 29.217, 36.821, 47.193, 61.672, 82.137", \
          "14.401, 17.152, 22.633, 27.034, 33.181, 41.582, 52.98, 68.682, 90.451", \
          "17.31, 20.397, 26.443, 31.265, 38.007, 47.253, 59.812, 77.024, 100.56", \
          "21.354, 24.863, 31.557, 36.823, 44.169, 54.274, 68.073, 87.025, 112.79" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.9219, 6.4029, 9.8313, 12.951, 17.759, 25.058, 36.095, 52.987, 78.665", \
          "5.4499, 6.9904, 10.499, 13.659, 18.505, 25.835, 36.897, 53.808, 79.499", \
          "5.9862, 7.6367, 11.299, 14.54, 19.461, 26.856, 37.968, 54.918, 80.637", \
          "6.6548, 8.545, 12.572, 16.02, 21.144, 28.718, 39.978, 57.042, 82.846", \
          "6.9793, 9.0577, 13.395, 17.032, 22.352, 30.109, 41.525, 58.716, 84.615", \
          "7.2453, 9.5618, 14.313, 18.217, 23.828, 31.872, 43.544, 60.95, 87.016", \
          "7.4101, 10.015, 15.29, 19.551, 25.572, 34.04, 46.116, 63.877, 90.233", \
          "7.429, 10.379, 16.291, 21.005, 27.573, 36.644, 49.329, 67.662, 94.506", \
          "7.2537, 10.61, 17.268, 22.521, 29.764, 39.624, 53.163, 72.353, 99.979", \
          "6.8248, 10.679, 18.217, 24.101, 32.148, 42.986, 57.655, 78.071, 106.9" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.9492, 8.2728, 13.672, 18.598, 26.199, 37.747, 55.219, 81.969, 122.64", \
          "7.2932, 9.62, 15.023, 19.95, 27.551, 39.101, 56.573, 83.323, 123.99", \
          "9.1395, 11.477, 16.89, 21.821, 29.426, 40.978, 58.451, 85.203, 125.87", \
          "12.764, 15.142, 20.595, 25.542, 33.159, 44.721, 62.201, 88.957, 129.63", \
          "15.705, 18.135, 23.641, 28.609, 36.243, 47.817, 65.306, 92.068, 132.74", \
          "19.754, 22.284, 27.89, 32.899, 40.566, 52.165, 69.672, 96.447, 137.13", \
          "25.282, 27.999, 33.798, 38.886, 46.618, 58.265, 75.807, 102.61, 143.31", \
          "32.819, 35.881, 42.047, 47.289, 55.146, 66.889, 84.5, 111.35, 152.08", \
          "42.81, 46.481, 53.318, 58.85, 66.948, 78.876, 96.622, 123.57, 164.37", \
          "56.017, 60.736, 68.786, 74.86, 83.419, 95.705, 113.72, 140.85, 181.79" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.604, 9.8665, 17.449, 24.367, 35.042, 51.266, 75.813, 113.4, 170.56", \
          "7.6998, 10.952, 18.512, 25.41, 36.058, 52.244, 76.745, 114.28, 171.37", \
          "9.2191, 12.458, 19.986, 26.858, 37.467, 53.603, 78.038, 115.49, 172.51", \
          "12.249, 15.464, 22.933, 29.751, 40.285, 56.318, 80.625, 117.93, 174.77", \
          "14.754, 17.953, 25.375, 32.15, 42.622, 58.571, 82.771, 119.95, 176.65", \
          "18.271, 21.452, 28.812, 35.529, 45.914, 61.746, 85.796, 122.79, 179.29", \
          "23.203, 26.369, 33.65, 40.286, 50.551, 66.218, 90.058, 126.8, 183.03", \
          "30.169, 33.333, 40.518, 47.046, 57.146, 72.582, 96.125, 132.51, 188.34", \
          "39.839, 43.039, 50.123, 56.51, 66.385, 81.504, 104.63, 140.52, 195.8", \
          "53.382, 56.712, 63.718, 69.93, 79.504, 94.183, 116.73, 151.91, 206.41" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A1 & A2";
        rise_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.25843, 0.25849, 0.25884, 0.25925, 0.25996, 0.26108, 0.26282, 0.26553, 0.26967", \
          "0.26611, 0.26481, 0.26342, 0.263, 0.26295, 0.26346, 0.26474, 0.2671, 0.271", \
          "0.2836, 0.27985, 0.27484, 0.27242, 0.27046, 0.26932, 0.26927, 0.27061, 0.27376", \
          "0.3292, 0.32117, 0.30861, 0.30138, 0.29428, 0.28823, 0.28391, 0.28175, 0.28224", \
          "0.37181, 0.36114, 0.34323, 0.33211, 0.32045, 0.30962, 0.30078, 0.29469, 0.29202", \
          "0.43512, 0.42173, 0.39779, 0.38185, 0.36406, 0.34631, 0.33043, 0.3178, 0.30959", \
          "0.52747, 0.51151, 0.48131, 0.45989, 0.43456, 0.40752, 0.38139, 0.35848, 0.34102", \
          "0.66178, 0.64352, 0.60725, 0.58006, 0.54615, 0.50758, 0.46751, 0.42935, 0.39708", \
          "0.85272, 0.83253, 0.79085, 0.75812, 0.71538, 0.66386, 0.60664, 0.54787, 0.49372", \
          "1.1266, 1.1048, 1.0585, 1.0207, 0.96946, 0.90443, 0.82759, 0.74287, 0.65837" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.034991, -0.035008, -0.034945, -0.034843, -0.034656, -0.034348, -0.033861, -0.033101, -0.031933", \
          "-0.030836, -0.031638, -0.032506, -0.032828, -0.033007, -0.032987, -0.032715, -0.03211, -0.031051", \
          "-0.019479, -0.022098, -0.02533, -0.026815, -0.028037, -0.02887, -0.029253, -0.029133, -0.028417", \
          "0.01533, 0.0084277, -0.0011505, -0.0061123, -0.010674, -0.014402, -0.017114, -0.01878, -0.019364", \
          "0.051513, 0.041233, 0.026019, 0.017639, 0.0095618, 0.0025974, -0.0028483, -0.0066938, -0.008908", \
          "0.10891, 0.094517, 0.071751, 0.058373, 0.044827, 0.032525, 0.022342, 0.014566, 0.0093215", \
          "0.1972, 0.17821, 0.14614, 0.12601, 0.10452, 0.083921, 0.065901, 0.051287, 0.040555", \
          "0.33082, 0.30707, 0.26441, 0.2358, 0.20357, 0.1708, 0.14042, 0.11432, 0.093888", \
          "0.52612, 0.49789, 0.44428, 0.40609, 0.36068, 0.31168, 0.26338, 0.2193, 0.18268", \
          "0.81137, 0.77911, 0.71489, 0.66661, 0.6062, 0.53704, 0.46437, 0.39365, 0.33113" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 & !A2";
        cell_rise (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.3959, 5.4623, 7.9184, 10.147, 13.579, 18.784, 26.653, 38.695, 56.998", \
          "5.7644, 6.9496, 9.5712, 11.887, 15.399, 20.674, 28.597, 40.68, 59.013", \
          "7.0911, 8.4699, 11.398, 13.895, 17.591, 23.033, 31.097, 43.293, 61.71", \
          "8.913, 10.614, 14.127, 17.017, 21.157, 27.049, 35.529, 48.082, 66.783", \
          "10.072, 11.974, 15.88, 19.065, 23.567, 29.864, 38.752, 51.684, 70.706", \
          "11.478, 13.594, 17.94, 21.473, 26.433, 33.278, 42.764, 56.293, 75.852", \
          "13.248, 15.591, 20.403, 24.319, 29.812, 37.346, 47.645, 62.053, 82.464", \
          "15.582, 18.169, 23.464, 27.783, 33.86, 42.196, 53.523, 69.146, 90.837", \
          "18.706, 21.562, 27.355, 32.076, 38.744, 47.936, 60.444, 77.591, 101.04", \
          "23.031, 26.207, 32.538, 37.665, 44.92, 54.979, 68.759, 87.686, 113.39" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.7341, 7.2126, 10.639, 13.758, 18.565, 25.864, 36.901, 53.795, 79.474", \
          "6.2937, 7.8204, 11.314, 14.47, 19.312, 26.64, 37.701, 54.613, 80.305", \
          "6.8915, 8.5088, 12.135, 15.362, 20.273, 27.662, 38.771, 55.72, 81.44", \
          "7.6951, 9.5177, 13.465, 16.878, 21.975, 29.533, 40.782, 57.842, 83.644", \
          "8.1248, 10.114, 14.34, 17.926, 23.205, 30.935, 42.334, 59.516, 85.411", \
          "8.5221, 10.727, 15.332, 19.166, 24.719, 32.719, 44.363, 61.752, 87.81", \
          "8.8435, 11.314, 16.406, 20.576, 26.517, 34.923, 46.955, 64.688, 91.028", \
          "9.0462, 11.835, 17.528, 22.13, 28.594, 37.581, 50.203, 68.492, 95.308", \
          "9.0835, 12.246, 18.644, 23.765, 30.884, 40.637, 54.091, 73.217, 100.8", \
          "8.9102, 12.523, 19.751, 25.481, 33.385, 44.099, 58.662, 78.991, 107.76" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.1703, 9.4918, 14.887, 19.808, 27.403, 38.942, 56.398, 83.126, 123.76", \
          "8.5257, 10.849, 16.246, 21.168, 28.763, 40.303, 57.76, 84.488, 125.12", \
          "10.395, 12.724, 18.128, 23.053, 30.65, 42.191, 59.65, 86.378, 127.01", \
          "14.089, 16.441, 21.87, 26.806, 34.412, 45.96, 63.423, 90.155, 130.79", \
          "17.108, 19.493, 24.955, 29.905, 37.523, 49.08, 66.55, 93.287, 133.93", \
          "21.294, 23.741, 29.271, 34.249, 41.891, 53.466, 70.949, 97.695, 138.34", \
          "27.056, 29.628, 35.292, 40.327, 48.016, 59.627, 77.136, 103.9, 144.56", \
          "34.978, 37.801, 43.736, 48.886, 56.669, 68.352, 85.913, 112.72, 153.4", \
          "45.537, 48.86, 55.332, 60.71, 68.681, 80.507, 98.173, 125.05, 165.79", \
          "59.438, 63.767, 71.321, 77.158, 85.507, 97.622, 115.5, 142.52, 183.36" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.6349, 10.901, 18.49, 25.415, 36.1, 52.337, 76.902, 114.52, 171.71", \
          "8.6947, 11.953, 19.527, 26.438, 37.104, 53.314, 77.845, 115.42, 172.56", \
          "10.167, 13.415, 20.968, 27.86, 38.498, 54.672, 79.154, 116.67, 173.74", \
          "13.111, 16.34, 23.848, 30.702, 41.287, 57.387, 81.773, 119.16, 176.1", \
          "15.554, 18.767, 26.239, 33.062, 43.602, 59.64, 83.946, 121.24, 178.06", \
          "18.999, 22.188, 29.609, 36.388, 46.865, 62.816, 87.01, 124.16, 180.82", \
          "23.856, 27.013, 34.362, 41.079, 51.467, 67.296, 91.33, 128.28, 184.71", \
          "30.775, 33.885, 41.131, 47.76, 58.021, 73.676, 97.483, 134.15, 190.25", \
          "40.49, 43.536, 50.637, 57.142, 67.224, 82.636, 106.12, 142.4, 198.04", \
          "54.327, 57.28, 64.175, 70.504, 80.332, 95.396, 118.43, 154.14, 209.13" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A1 & !A2";
        rise_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.31412, 0.31416, 0.31446, 0.31482, 0.31545, 0.31646, 0.31803, 0.32046, 0.32419", \
          "0.31604, 0.31475, 0.31334, 0.31288, 0.31277, 0.31318, 0.31429, 0.31639, 0.31988", \
          "0.33119, 0.32749, 0.32252, 0.32011, 0.31812, 0.3169, 0.31671, 0.3178, 0.32056", \
          "0.3754, 0.36749, 0.35511, 0.34797, 0.34094, 0.3349, 0.33051, 0.32817, 0.32831", \
          "0.41764, 0.40713, 0.3895, 0.37854, 0.36702, 0.35629, 0.34746, 0.34126, 0.3383", \
          "0.48074, 0.46758, 0.44402, 0.42832, 0.41079, 0.39325, 0.37751, 0.36488, 0.35649", \
          "0.57305, 0.55736, 0.52765, 0.50657, 0.48163, 0.45498, 0.42917, 0.40644, 0.38895", \
          "0.70748, 0.68953, 0.65386, 0.62711, 0.59375, 0.55576, 0.51626, 0.47856, 0.44652", \
          "0.89871, 0.87886, 0.83787, 0.80568, 0.76364, 0.71295, 0.6566, 0.59865, 0.54513", \
          "1.1731, 1.1517, 1.1061, 1.069, 1.0186, 0.9546, 0.87898, 0.79555, 0.71221" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.038402, -0.038403, -0.03837, -0.038321, -0.038228, -0.03807, -0.037816, -0.037413, -0.036789", \
          "-0.032621, -0.032991, -0.033498, -0.033742, -0.033931, -0.034019, -0.033962, -0.033712, -0.0332", \
          "-0.020926, -0.022263, -0.02424, -0.025318, -0.026332, -0.027155, -0.027705, -0.02793, -0.027769", \
          "0.011704, 0.0076774, 0.0013208, -0.0024018, -0.0061515, -0.0095221, -0.012254, -0.01424, -0.015411", \
          "0.045256, 0.03876, 0.028114, 0.021635, 0.014898, 0.0086168, 0.0032932, -0.00085446, -0.0037028", \
          "0.099085, 0.089193, 0.0723, 0.061571, 0.050018, 0.038834, 0.028964, 0.020894, 0.014919", \
          "0.18342, 0.16923, 0.14392, 0.12709, 0.10825, 0.089239, 0.071735, 0.056782, 0.045122", \
          "0.31361, 0.2944, 0.25859, 0.2336, 0.20443, 0.17359, 0.14382, 0.11718, 0.095416", \
          "0.50734, 0.48282, 0.43517, 0.40032, 0.35783, 0.31066, 0.26271, 0.21756, 0.17881", \
          "0.79423, 0.76447, 0.70439, 0.65847, 0.60007, 0.53187, 0.4586, 0.38558, 0.31942" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 & A2";
        cell_rise (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.5348, 5.6007, 8.0547, 10.281, 13.707, 18.904, 26.759, 38.779, 57.047", \
          "5.8963, 7.0816, 9.704, 12.02, 15.53, 20.799, 28.711, 40.774, 59.074", \
          "7.2244, 8.6024, 11.532, 14.029, 17.725, 23.164, 31.221, 43.399, 61.786", \
          "9.064, 10.766, 14.278, 17.167, 21.306, 27.196, 35.67, 48.211, 66.887", \
          "10.244, 12.151, 16.059, 19.24, 23.738, 30.029, 38.911, 51.831, 70.83", \
          "11.682, 13.814, 18.169, 21.697, 26.648, 33.481, 42.954, 56.468, 76.005", \
          "13.501, 15.879, 20.717, 24.632, 30.111, 37.62, 47.893, 62.277, 82.661", \
          "15.908, 18.561, 23.918, 28.245, 34.305, 42.604, 53.884, 69.459, 91.106", \
          "19.136, 22.107, 28.02, 32.771, 39.431, 48.574, 61.007, 78.067, 101.44", \
          "23.612, 26.974, 33.519, 38.717, 45.988, 55.999, 69.673, 88.461, 114.03" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.2652, 5.4191, 8.0793, 10.494, 14.212, 19.853, 28.378, 41.425, 61.254", \
          "5.0868, 6.3438, 9.1449, 11.633, 15.417, 21.114, 29.683, 42.763, 62.616", \
          "5.8095, 7.2418, 10.307, 12.943, 16.873, 22.698, 31.372, 44.533, 64.447", \
          "6.5848, 8.339, 11.949, 14.928, 19.223, 25.399, 34.382, 47.799, 67.908", \
          "6.9203, 8.8931, 12.904, 16.158, 20.771, 27.277, 36.573, 50.266, 70.599", \
          "7.1802, 9.406, 13.896, 17.498, 22.535, 29.513, 39.287, 53.426, 74.14", \
          "7.3414, 9.8551, 14.894, 18.908, 24.475, 32.08, 42.537, 57.363, 78.701", \
          "7.3833, 10.231, 15.89, 20.375, 26.565, 34.952, 46.327, 62.151, 84.467", \
          "7.2833, 10.526, 16.882, 21.88, 28.757, 38.042, 50.543, 67.695, 91.426", \
          "7.0106, 10.748, 17.924, 23.492, 31.114, 41.387, 55.189, 73.997, 99.654" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.3599, 8.6858, 14.091, 19.021, 26.628, 38.188, 55.675, 82.449, 123.15", \
          "7.6739, 10.006, 15.417, 20.349, 27.959, 39.52, 57.008, 83.783, 124.49", \
          "9.4605, 11.811, 17.241, 22.182, 29.798, 41.364, 58.856, 85.633, 126.34", \
          "12.912, 15.33, 20.833, 25.804, 33.445, 45.03, 62.536, 89.323, 130.04", \
          "15.666, 18.166, 23.758, 28.768, 36.441, 48.051, 65.575, 92.375, 133.1", \
          "19.401, 22.044, 27.8, 32.884, 40.619, 52.277, 69.836, 96.662, 137.4", \
          "24.417, 27.303, 33.353, 38.571, 46.423, 58.173, 75.801, 102.68, 143.45", \
          "31.152, 34.435, 40.991, 46.453, 54.522, 66.447, 84.209, 111.18, 152.03", \
          "39.993, 43.873, 51.25, 57.134, 65.589, 77.836, 95.848, 123.01, 163.99", \
          "51.71, 56.435, 65.084, 71.668, 80.796, 93.626, 112.11, 139.62, 180.86" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.8514, 8.3485, 14.152, 19.446, 27.616, 40.031, 58.816, 87.581, 131.32", \
          "7.0409, 9.5345, 15.326, 20.608, 28.761, 41.154, 59.91, 88.642, 132.34", \
          "8.6723, 11.167, 16.948, 22.217, 30.348, 42.71, 61.428, 90.113, 133.76", \
          "11.867, 14.385, 20.163, 25.413, 33.507, 45.813, 64.456, 93.051, 136.6", \
          "14.453, 17.009, 22.804, 28.045, 36.114, 48.378, 66.962, 95.485, 138.96", \
          "18.007, 20.64, 26.485, 31.724, 39.767, 51.978, 70.485, 98.908, 142.27", \
          "22.852, 25.635, 31.596, 36.852, 44.875, 57.025, 75.432, 103.72, 146.93", \
          "29.456, 32.516, 38.722, 44.04, 52.066, 64.153, 82.435, 110.55, 153.56", \
          "38.236, 41.77, 48.447, 53.916, 62.002, 74.047, 92.19, 120.08, 162.82", \
          "49.945, 54.257, 61.787, 67.574, 75.846, 87.914, 105.92, 133.55, 175.93" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A1 & A2";
        rise_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.29218, 0.29222, 0.29237, 0.29256, 0.29287, 0.29338, 0.29419, 0.29546, 0.2974", \
          "0.29833, 0.29772, 0.29691, 0.29654, 0.29632, 0.29635, 0.29676, 0.29772, 0.29944", \
          "0.31265, 0.31064, 0.30753, 0.30579, 0.30413, 0.30284, 0.30211, 0.30215, 0.30317", \
          "0.35284, 0.34776, 0.33916, 0.33375, 0.32802, 0.32264, 0.31819, 0.31505, 0.31356", \
          "0.39264, 0.38531, 0.37228, 0.36367, 0.35411, 0.34462, 0.33616, 0.3294, 0.32492", \
          "0.45399, 0.44405, 0.42556, 0.41271, 0.39778, 0.38213, 0.36729, 0.35445, 0.34471", \
          "0.54618, 0.53347, 0.5088, 0.49079, 0.46891, 0.44474, 0.4204, 0.39788, 0.37928", \
          "0.68323, 0.66778, 0.63661, 0.61283, 0.58263, 0.54747, 0.5099, 0.47284, 0.43992", \
          "0.88097, 0.86304, 0.82567, 0.796, 0.75682, 0.70888, 0.65461, 0.59754, 0.54326", \
          "1.1673, 1.1472, 1.1042, 1.0689, 1.0207, 0.95892, 0.88506, 0.80233, 0.7181" \
          );
        }
        fall_power (power_template_10x9) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.034716, -0.034753, -0.034739, -0.03468, -0.034562, -0.034357, -0.034026, -0.033504, -0.0327", \
          "-0.030318, -0.031141, -0.032057, -0.032424, -0.032671, -0.032754, -0.032638, -0.032272, -0.031576", \
          "-0.018648, -0.021289, -0.02457, -0.0261, -0.02739, -0.028327, -0.028866, -0.028985, -0.028633", \
          "0.016723, 0.0097981, 0.00016902, -0.0048381, -0.0094692, -0.013302, -0.01617, -0.018076, -0.019023", \
          "0.053331, 0.043029, 0.027762, 0.019335, 0.011189, 0.0041191, -0.0014842, -0.00557, -0.0081484", \
          "0.11129, 0.096872, 0.074052, 0.060626, 0.047008, 0.034601, 0.024258, 0.016241, 0.010631", \
          "0.20032, 0.18131, 0.14918, 0.129, 0.10744, 0.086728, 0.068546, 0.05369, 0.042591", \
          "0.33493, 0.31117, 0.26844, 0.23979, 0.20747, 0.17459, 0.14405, 0.11771, 0.096902", \
          "0.53159, 0.50332, 0.44965, 0.41141, 0.36592, 0.3168, 0.26833, 0.22401, 0.18701", \
          "0.81869, 0.7864, 0.72211, 0.67378, 0.61329, 0.544, 0.47116, 0.40019, 0.33728" \
          );
        }
      }
    }
  }

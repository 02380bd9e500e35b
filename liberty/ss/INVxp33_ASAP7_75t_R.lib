  cell (INVxp33_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 179.1;
    leakage_power () {
      when : "!A";
      value : 89.44;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 268.77;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.22669;
      rise_capacitance : 0.22681;
      fall_capacitance : 0.22656;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "10.06, 11.841, 14.562, 18.759, 25.206, 35.091, 50.484, 74.068, 110.35, 166.52, 253.01", \
          "11.719, 13.564, 16.353, 20.617, 27.125, 37.06, 52.492, 76.105, 112.41, 168.59, 255.09", \
          "14.558, 16.586, 19.578, 24.046, 30.743, 40.837, 56.395, 80.101, 116.47, 172.7, 259.23", \
          "18.895, 21.385, 24.914, 29.96, 37.217, 47.807, 63.775, 87.792, 124.39, 180.77, 267.41", \
          "21.615, 24.501, 28.518, 34.121, 41.952, 53.078, 69.509, 93.891, 130.76, 187.34, 274.11", \
          "24.614, 28.024, 32.715, 39.128, 47.843, 59.839, 77.058, 102.08, 139.45, 196.39, 283.42", \
          "27.824, 31.878, 37.434, 44.947, 54.938, 68.273, 86.78, 112.91, 151.16, 208.77, 296.28", \
          "31.24, 36.037, 42.635, 51.546, 63.269, 78.557, 99.076, 127.05, 166.85, 225.68, 314.08", \
          "34.852, 40.45, 48.207, 58.744, 72.613, 90.507, 113.93, 144.77, 187.14, 248.08, 338.11", \
          "38.855, 45.303, 54.303, 66.639, 83.009, 104.16, 131.54, 166.61, 213.08, 277.62, 370.54", \
          "41.464, 48.428, 58.177, 71.606, 89.542, 112.84, 142.98, 181.23, 230.98, 298.58, 394.07", \
          "44.36, 51.858, 62.372, 76.914, 96.457, 122.02, 155.22, 197.17, 250.94, 322.48, 421.44", \
          "46.638, 54.531, 65.602, 80.942, 101.64, 128.86, 164.36, 209.23, 266.34, 341.3, 443.36", \
          "49.169, 57.478, 69.125, 85.279, 107.14, 136.05, 173.98, 222.02, 282.89, 361.85, 467.69", \
          "53.223, 62.16, 74.656, 91.979, 115.5, 146.81, 188.24, 241.06, 307.9, 393.51, 505.92", \
          "57.99, 67.62, 81.027, 99.562, 124.75, 158.45, 203.45, 261.33, 334.82, 428.3, 548.93" \
          );
        }
        cell_fall (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "7.9187, 9.3385, 11.493, 14.8, 19.866, 27.62, 39.686, 58.167, 86.597, 130.6, 198.36", \
          "9.7762, 11.303, 13.573, 16.993, 22.161, 29.999, 42.13, 60.659, 89.123, 133.15, 200.92", \
          "12.699, 14.483, 17.053, 20.796, 26.278, 34.393, 46.753, 65.454, 94.044, 138.16, 205.99", \
          "16.936, 19.188, 22.364, 26.838, 33.117, 42.017, 55.087, 74.368, 103.4, 147.84, 215.9", \
          "19.671, 22.232, 25.836, 30.872, 37.826, 47.459, 61.254, 81.174, 110.73, 155.56, 223.91", \
          "22.927, 25.838, 29.937, 35.657, 43.489, 54.151, 69.045, 90.002, 120.45, 166, 234.88", \
          "26.842, 30.148, 34.806, 41.312, 50.21, 62.213, 78.661, 101.21, 133.12, 179.91, 249.76", \
          "31.618, 35.393, 40.692, 48.093, 58.227, 71.876, 90.385, 115.22, 149.43, 198.29, 269.85", \
          "37.339, 41.701, 47.765, 56.186, 67.705, 83.24, 104.26, 132.12, 169.63, 221.74, 296.15", \
          "44.184, 49.33, 56.383, 66.05, 79.176, 96.854, 120.8, 152.45, 194.44, 251.35, 330.34", \
          "48.69, 54.413, 62.19, 72.743, 86.956, 106.02, 131.86, 166, 211.16, 271.69, 354.36", \
          "53.55, 59.954, 68.588, 80.186, 95.644, 116.24, 144.09, 180.94, 229.61, 294.37, 381.59", \
          "57.2, 64.152, 73.486, 85.939, 102.4, 124.2, 153.58, 192.46, 243.81, 311.94, 402.94", \
          "61.04, 68.598, 78.721, 92.146, 109.75, 132.88, 163.9, 204.92, 259.14, 330.96, 426.25", \
          "66.708, 75.21, 86.586, 101.59, 121.05, 146.3, 179.88, 224.12, 282.63, 360.08, 462.23", \
          "72.668, 82.202, 94.991, 111.82, 133.48, 161.24, 197.73, 245.48, 308.57, 392.16, 502.06" \
          );
        }
        rise_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "13.205, 16.878, 22.517, 31.254, 44.721, 65.416, 97.682, 147.16, 223.3, 341.18, 522.72", \
          "14.344, 18.029, 23.68, 32.426, 45.901, 66.6, 98.87, 148.35, 224.49, 342.37, 523.91", \
          "16.518, 20.25, 25.944, 34.725, 48.228, 68.948, 101.23, 150.72, 226.87, 344.75, 526.3", \
          "20.508, 24.399, 30.242, 39.153, 52.759, 73.557, 105.9, 155.42, 231.6, 349.5, 531.06", \
          "23.52, 27.587, 33.602, 42.669, 56.403, 77.3, 109.71, 159.29, 235.51, 353.43, 535", \
          "27.396, 31.751, 38.061, 47.403, 61.373, 82.455, 115.01, 164.68, 240.97, 358.93, 540.54", \
          "32.29, 37.089, 43.876, 53.688, 68.074, 89.496, 122.31, 172.18, 248.59, 366.65, 548.32", \
          "38.419, 43.863, 51.386, 61.963, 77.066, 99.099, 132.4, 182.63, 259.3, 377.54, 559.32", \
          "45.908, 52.202, 60.763, 72.498, 88.757, 111.83, 146, 196.89, 274.05, 392.63, 574.65", \
          "55.186, 62.523, 72.452, 85.836, 103.87, 128.66, 164.34, 216.44, 294.51, 413.74, 596.22", \
          "61.609, 69.617, 80.477, 95.056, 114.46, 140.66, 177.65, 230.84, 309.76, 429.62, 612.54", \
          "68.947, 77.647, 89.51, 105.44, 126.49, 154.44, 193.16, 247.83, 327.94, 448.7, 632.26", \
          "74.814, 84.008, 96.612, 113.58, 135.95, 165.39, 205.61, 261.64, 342.85, 464.46, 648.64", \
          "81.385, 91.07, 104.43, 122.51, 146.33, 177.47, 219.48, 277.16, 359.78, 482.49, 667.47", \
          "91.971, 102.33, 116.76, 136.46, 162.51, 196.39, 241.43, 302.03, 387.2, 511.97, 698.5", \
          "104.45, 115.44, 130.92, 152.27, 180.72, 217.73, 266.42, 330.73, 419.29, 546.89, 735.6" \
          );
        }
        fall_transition (delay_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "9.4372, 12.09, 16.162, 22.468, 32.189, 47.126, 70.415, 106.12, 161.08, 246.16, 377.19", \
          "10.462, 13.129, 17.213, 23.53, 33.259, 48.202, 71.495, 107.21, 162.17, 247.24, 378.28", \
          "12.404, 15.121, 19.251, 25.607, 35.366, 50.33, 73.638, 109.36, 164.33, 249.41, 380.44", \
          "15.925, 18.805, 23.09, 29.58, 39.449, 54.496, 77.864, 113.63, 168.62, 253.73, 384.77", \
          "18.561, 21.611, 26.067, 32.716, 42.716, 57.866, 81.311, 117.13, 172.16, 257.29, 388.35", \
          "21.942, 25.259, 29.996, 36.916, 47.152, 62.492, 86.082, 122, 177.11, 262.28, 393.38", \
          "26.224, 29.929, 35.099, 42.461, 53.103, 68.783, 92.641, 128.76, 184, 269.27, 400.43", \
          "31.655, 35.885, 41.684, 49.733, 61.047, 77.321, 101.67, 138.15, 193.66, 279.12, 410.41", \
          "38.455, 43.329, 49.959, 58.988, 71.334, 88.583, 113.78, 150.93, 206.93, 292.75, 424.28", \
          "47.189, 52.796, 60.446, 70.782, 84.627, 103.4, 130.02, 168.35, 225.27, 311.76, 443.77", \
          "53.439, 59.492, 67.797, 79.032, 93.981, 113.96, 141.77, 181.13, 238.89, 326.02, 458.48", \
          "60.766, 67.26, 76.243, 88.452, 104.67, 126.11, 155.43, 196.17, 255.08, 343.1, 476.22", \
          "66.747, 73.546, 83.013, 95.947, 113.15, 135.78, 166.39, 208.37, 268.33, 357.2, 490.95", \
          "73.557, 80.652, 90.601, 104.28, 122.54, 146.5, 178.61, 222.06, 283.34, 373.28, 507.84", \
          "84.726, 92.216, 102.82, 117.57, 137.38, 163.41, 197.98, 243.97, 307.6, 399.52, 535.62", \
          "98.126, 105.98, 117.21, 132.99, 154.43, 182.72, 220.14, 269.25, 335.92, 430.5, 568.74" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "0.083979, 0.084027, 0.084101, 0.084216, 0.084396, 0.084675, 0.085112, 0.085784, 0.086822, 0.088431, 0.09091", \
          "0.083805, 0.083846, 0.083913, 0.084019, 0.084187, 0.084454, 0.08488, 0.085542, 0.086572, 0.088174, 0.090649", \
          "0.083609, 0.083632, 0.083673, 0.083746, 0.083876, 0.084102, 0.084486, 0.085111, 0.08611, 0.087688, 0.090146", \
          "0.083668, 0.083639, 0.083608, 0.083588, 0.083603, 0.083698, 0.083945, 0.084443, 0.085331, 0.086821, 0.089211", \
          "0.08403, 0.083955, 0.083858, 0.083748, 0.083649, 0.083609, 0.083708, 0.084061, 0.084818, 0.0862, 0.088506", \
          "0.084856, 0.084717, 0.08453, 0.084294, 0.084027, 0.08378, 0.083642, 0.08375, 0.08428, 0.085464, 0.087614", \
          "0.086424, 0.086207, 0.085905, 0.085503, 0.085009, 0.084468, 0.083973, 0.083694, 0.083841, 0.084681, 0.086547", \
          "0.089139, 0.088832, 0.088395, 0.087793, 0.087012, 0.086082, 0.085086, 0.084226, 0.083761, 0.084017, 0.085379", \
          "0.093469, 0.093069, 0.092489, 0.091669, 0.090562, 0.089165, 0.087529, 0.085873, 0.084507, 0.083839, 0.084355", \
          "0.10016, 0.099665, 0.098944, 0.097902, 0.096451, 0.094535, 0.09214, 0.089467, 0.086852, 0.084801, 0.083951", \
          "0.10549, 0.10495, 0.10416, 0.10299, 0.10134, 0.099116, 0.096246, 0.092899, 0.089399, 0.086298, 0.084345", \
          "0.11216, 0.11157, 0.1107, 0.10942, 0.10758, 0.10506, 0.10171, 0.097644, 0.093162, 0.088832, 0.085514", \
          "0.11784, 0.11722, 0.11631, 0.11495, 0.11298, 0.11025, 0.10656, 0.10198, 0.096755, 0.091449, 0.086999", \
          "0.1245, 0.12386, 0.1229, 0.12146, 0.11938, 0.11645, 0.11243, 0.10732, 0.10131, 0.094948, 0.089214", \
          "0.13574, 0.13507, 0.13405, 0.13253, 0.13029, 0.12709, 0.12262, 0.11678, 0.10965, 0.10168, 0.093906", \
          "0.14958, 0.14887, 0.14781, 0.1462, 0.14383, 0.14039, 0.1355, 0.12896, 0.1207, 0.11103, 0.10097" \
          );
        }
        fall_power (power_template_16x11) {
          index_1 ("5, 10, 20, 40, 56.6, 80, 113, 160, 226, 320, 392, 480, 554, 640, 784, 960");
          index_2 ("0.15674, 0.242, 0.373, 0.576, 0.889, 1.37, 2.12, 3.27, 5.04, 7.78, 12");
          values ( \
          "-0.012198, -0.012142, -0.012054, -0.011919, -0.01171, -0.011388, -0.010885, -0.010113, -0.0089226, -0.0070785, -0.0042368", \
          "-0.012433, -0.012379, -0.012295, -0.012164, -0.01196, -0.011644, -0.011148, -0.010383, -0.0091988, -0.0073599, -0.0045225", \
          "-0.012798, -0.012751, -0.012678, -0.012561, -0.012376, -0.012084, -0.011613, -0.010874, -0.009714, -0.0078957, -0.0050745", \
          "-0.013173, -0.013151, -0.013111, -0.013043, -0.012921, -0.012705, -0.012324, -0.011677, -0.010605, -0.0088634, -0.0061041", \
          "-0.013199, -0.013202, -0.013199, -0.013181, -0.013127, -0.012998, -0.012718, -0.012179, -0.011213, -0.0095672, -0.0068862", \
          "-0.012901, -0.012942, -0.012996, -0.013058, -0.013114, -0.013125, -0.013016, -0.012665, -0.011889, -0.010417, -0.0078827", \
          "-0.011984, -0.012081, -0.012216, -0.012397, -0.012617, -0.012845, -0.013009, -0.012969, -0.012517, -0.011355, -0.0090894", \
          "-0.0099873, -0.010159, -0.010405, -0.010748, -0.0112, -0.011743, -0.012319, -0.012768, -0.01285, -0.012223, -0.01044", \
          "-0.0063153, -0.0065769, -0.0069585, -0.0075048, -0.008252, -0.0092116, -0.010353, -0.011511, -0.012412, -0.012648, -0.011684", \
          "-7.0586e-05, -0.00043332, -0.00096875, -0.0017494, -0.002847, -0.0043172, -0.0061855, -0.0083042, -0.010387, -0.011952, -0.012331", \
          "0.0051877, 0.0047643, 0.0041358, 0.0032115, 0.0018947, 9.657e-05, -0.0022556, -0.0050437, -0.0079939, -0.010591, -0.01207", \
          "0.011956, 0.011473, 0.010753, 0.0096847, 0.0081459, 0.0060091, 0.0031439, -0.00037801, -0.0043179, -0.0081461, -0.011001", \
          "0.017845, 0.017321, 0.016537, 0.01537, 0.013675, 0.011297, 0.0080577, 0.003986, -0.00072124, -0.0055424, -0.0095524", \
          "0.024847, 0.024283, 0.023437, 0.022172, 0.020324, 0.017705, 0.014087, 0.0094452, 0.0039191, -0.0019972, -0.007327", \
          "0.036828, 0.036212, 0.035285, 0.03389, 0.031835, 0.028887, 0.024741, 0.019284, 0.012547, 0.0049466, -0.0025051", \
          "0.051754, 0.051091, 0.050088, 0.048573, 0.046326, 0.043067, 0.038413, 0.032146, 0.024164, 0.014747, 0.0048881" \
          );
        }
      }
    }
  }

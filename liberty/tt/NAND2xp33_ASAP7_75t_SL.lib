  cell (NAND2xp33_ASAP7_75t_SL) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 1804;
    leakage_power () {
      when : "!A & !B";
      value : 717.27;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 1885.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 1923.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 2689.9;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.33710;
      rise_capacitance : 0.34152;
      fall_capacitance : 0.33267;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.034255, -0.03424, -0.034229, -0.034229, -0.034228, -0.034215, -0.034186");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.037414, 0.035976, 0.035598, 0.035398, 0.035359, 0.035442, 0.035694");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34265;
      rise_capacitance : 0.34005;
      fall_capacitance : 0.34524;
      driver_waveform_rise : "arc_effort_chain";
      driver_waveform_fall : "arc_effort_chain";
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("-0.051838, -0.051728, -0.051612, -0.051448, -0.051188, -0.050836, -0.050438");
        }
        fall_power (passive_power_template_7) {
          index_1 ("2.8, 10, 20, 40, 80, 160, 320");
          values ("0.064506, 0.064419, 0.06437, 0.06432, 0.064243, 0.064048, 0.063665");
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
        cell_rise (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "6.3619, 8.464, 13.326, 17.752, 24.573, 34.932, 50.597, 74.578, 111.03", \
          "7.9831, 10.197, 15.197, 19.687, 26.565, 36.97, 52.669, 76.675, 113.15", \
          "9.7951, 12.207, 17.485, 22.119, 29.132, 39.65, 55.438, 79.511, 116.03", \
          "12.71, 15.488, 21.36, 26.35, 33.725, 44.575, 60.645, 84.941, 121.63", \
          "17.521, 20.816, 27.66, 33.33, 41.493, 53.162, 70.004, 94.977, 132.21", \
          "21.137, 24.725, 32.161, 38.289, 47.037, 59.382, 76.932, 102.58, 140.41", \
          "26.085, 29.99, 38.065, 44.708, 54.155, 67.374, 85.917, 112.6, 151.39", \
          "32.862, 37.112, 45.853, 53.038, 63.252, 77.497, 97.309, 125.43, 165.67", \
          "42.373, 47.022, 56.476, 64.222, 75.242, 90.62, 111.95, 141.95, 184.28" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.279, 5.759, 9.1794, 12.29, 17.082, 24.358, 35.358, 52.195, 77.789", \
          "4.713, 6.2791, 9.8062, 12.968, 17.805, 25.117, 36.145, 53.002, 78.61", \
          "5.0117, 6.7423, 10.487, 13.757, 18.693, 26.086, 37.177, 54.081, 79.722", \
          "5.0105, 7.0947, 11.363, 14.92, 20.132, 27.765, 39.049, 56.102, 81.851", \
          "3.9489, 6.6359, 11.926, 16.123, 22.013, 30.291, 42.139, 59.653, 85.756", \
          "2.6338, 5.7103, 11.718, 16.41, 22.871, 31.743, 44.151, 62.157, 88.657", \
          "0.47559, 3.9998, 10.855, 16.165, 23.384, 33.098, 46.36, 65.166, 92.346", \
          "-2.8166, 1.2142, 9.0238, 15.051, 23.191, 34.004, 48.467, 68.483, 96.765", \
          "-7.734, -3.1074, 5.781, 12.615, 21.825, 33.986, 50.041, 71.796, 101.79" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "9.8234, 14.462, 25.242, 35.075, 50.249, 73.306, 108.19, 161.59, 242.78", \
          "11.101, 15.744, 26.526, 36.361, 51.536, 74.593, 109.47, 162.88, 244.07", \
          "12.856, 17.51, 28.303, 38.142, 53.32, 76.379, 111.26, 164.67, 245.86", \
          "16.297, 20.996, 31.83, 41.684, 56.873, 79.941, 114.83, 168.24, 249.43", \
          "22.921, 27.789, 38.779, 48.692, 63.928, 87.029, 121.94, 175.37, 256.57", \
          "28.144, 33.223, 44.41, 54.399, 69.695, 92.84, 127.78, 181.23, 262.45", \
          "35.241, 40.71, 52.276, 62.414, 77.828, 101.06, 136.07, 189.56, 270.81", \
          "44.598, 50.764, 63.031, 73.452, 89.092, 112.49, 147.62, 201.2, 282.51", \
          "56.866, 64.246, 77.796, 88.752, 104.83, 128.56, 163.93, 217.68, 299.1" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.9829, 9.208, 16.703, 23.54, 34.091, 50.123, 74.376, 111.51, 167.96", \
          "6.9513, 10.177, 17.672, 24.509, 35.06, 51.092, 75.344, 112.48, 168.93", \
          "8.2954, 11.521, 19.017, 25.855, 36.406, 52.437, 76.69, 113.82, 170.28", \
          "10.98, 14.209, 21.706, 28.545, 39.096, 55.128, 79.381, 116.51, 172.97", \
          "16.336, 19.575, 27.08, 33.921, 44.475, 60.508, 84.762, 121.9, 178.35", \
          "20.741, 23.993, 31.509, 38.354, 48.91, 64.945, 89.201, 126.34, 182.79", \
          "26.994, 30.272, 37.809, 44.661, 55.223, 71.262, 95.521, 132.66, 189.11", \
          "35.732, 39.063, 46.642, 53.509, 64.081, 80.129, 104.39, 141.53, 197.99", \
          "48.092, 51.529, 59.193, 66.089, 76.684, 92.746, 117.02, 154.17, 210.63" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.19641, 0.19653, 0.19696, 0.19742, 0.19818, 0.19937, 0.20121, 0.20405, 0.2084", \
          "0.20096, 0.20006, 0.19918, 0.19901, 0.19921, 0.19995, 0.20144, 0.20402, 0.20818", \
          "0.21238, 0.20965, 0.20605, 0.20439, 0.20316, 0.20265, 0.20315, 0.20497, 0.20857", \
          "0.24319, 0.23724, 0.228, 0.22273, 0.21764, 0.21346, 0.21075, 0.20995, 0.21156", \
          "0.31584, 0.30588, 0.2881, 0.27631, 0.26321, 0.25026, 0.23889, 0.23024, 0.22533", \
          "0.37949, 0.36761, 0.34514, 0.32923, 0.31049, 0.29058, 0.27153, 0.25517, 0.24333", \
          "0.47224, 0.45863, 0.43161, 0.41138, 0.38621, 0.35765, 0.32816, 0.30038, 0.27743", \
          "0.60423, 0.58917, 0.5581, 0.53372, 0.50192, 0.46367, 0.42132, 0.3781, 0.33875", \
          "0.79364, 0.77741, 0.74287, 0.71472, 0.67652, 0.62813, 0.57109, 0.50841, 0.44633" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("2.8, 10, 20, 40, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.020906, -0.020836, -0.020601, -0.020355, -0.019954, -0.019327, -0.018364, -0.016878, -0.01461", \
          "-0.01728, -0.017774, -0.018207, -0.018266, -0.018127, -0.017707, -0.016898, -0.015524, -0.013335", \
          "-0.008951, -0.01075, -0.01288, -0.013773, -0.014384, -0.014576, -0.014237, -0.013211, -0.011269", \
          "0.014663, 0.0097897, 0.0031031, -0.00028594, -0.0032939, -0.0055646, -0.0068973, -0.0071538, -0.0061441", \
          "0.075211, 0.06496, 0.048806, 0.039374, 0.029917, 0.021491, 0.014794, 0.010152, 0.0078157", \
          "0.1311, 0.11755, 0.094721, 0.080438, 0.065281, 0.050896, 0.038573, 0.029022, 0.022746", \
          "0.21478, 0.19782, 0.16737, 0.14701, 0.12414, 0.10102, 0.079826, 0.062028, 0.048786", \
          "0.33616, 0.31597, 0.27767, 0.25043, 0.21809, 0.18332, 0.14926, 0.11856, 0.0937", \
          "0.51252, 0.48944, 0.44353, 0.40904, 0.36595, 0.3167, 0.26514, 0.21531, 0.17186" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.5658, 6.4122, 7.6932, 12.595, 17.048, 23.909, 34.325, 50.075, 74.184, 110.83", \
          "7.0351, 7.9576, 9.327, 14.417, 18.954, 25.887, 36.358, 52.149, 76.287, 112.96", \
          "8.5906, 9.6355, 11.156, 16.606, 21.322, 28.415, 39.019, 54.912, 79.126, 115.85", \
          "10.97, 12.226, 14.025, 20.224, 25.368, 32.887, 43.873, 60.083, 84.546, 121.45", \
          "12.623, 14.02, 16.007, 22.759, 28.258, 36.162, 47.524, 64.068, 88.81, 125.93", \
          "14.741, 16.297, 18.502, 25.918, 31.872, 40.306, 52.223, 69.296, 94.505, 132.01", \
          "17.528, 19.266, 21.717, 29.889, 36.39, 45.501, 58.184, 76.047, 102, 140.15", \
          "21.317, 23.271, 26.005, 35.025, 42.149, 52.073, 65.745, 84.715, 111.81, 151", \
          "26.488, 28.705, 31.77, 41.726, 49.523, 60.348, 75.188, 95.573, 124.25, 165.03", \
          "33.733, 36.286, 39.763, 50.8, 59.322, 71.114, 87.255, 109.34, 140.09, 183.15" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "4.2572, 4.8581, 5.7647, 9.2172, 12.344, 17.155, 24.45, 35.477, 52.35, 77.997", \
          "5.2028, 5.8983, 6.9184, 10.627, 13.874, 18.789, 26.168, 37.257, 54.177, 79.856", \
          "5.8595, 6.7002, 7.9056, 12.081, 15.575, 20.722, 28.299, 39.545, 56.583, 82.347", \
          "6.2535, 7.332, 8.8585, 13.95, 18.003, 23.731, 31.853, 43.567, 60.984, 87.036", \
          "6.2001, 7.4298, 9.1655, 14.902, 19.393, 25.62, 34.253, 46.444, 64.275, 90.658", \
          "5.8831, 7.2835, 9.2559, 15.743, 20.774, 27.66, 37.019, 49.938, 68.442, 95.391", \
          "5.2149, 6.8098, 9.0476, 16.373, 22.031, 29.723, 40.04, 54, 73.54, 101.42", \
          "4.0701, 5.8957, 8.44, 16.698, 23.053, 31.677, 43.176, 58.527, 79.576, 108.93", \
          "2.3047, 4.4127, 7.3204, 16.617, 23.715, 33.343, 46.178, 63.226, 86.283, 117.76", \
          "-0.33532, 2.1393, 5.5055, 16.02, 23.927, 34.618, 48.895, 67.883, 93.439, 127.83" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "7.5927, 9.4333, 12.232, 23.014, 32.849, 48.025, 71.085, 105.97, 159.38, 240.59", \
          "8.8579, 10.703, 13.505, 24.293, 34.13, 49.308, 72.369, 107.26, 160.67, 241.87", \
          "10.58, 12.437, 15.251, 26.057, 35.9, 51.083, 74.147, 109.04, 162.45, 243.65", \
          "13.911, 15.813, 18.67, 29.546, 39.413, 54.614, 77.691, 112.59, 166.01, 247.22", \
          "16.574, 18.529, 21.439, 32.402, 42.301, 57.525, 80.619, 115.53, 168.96, 250.17", \
          "20.193, 22.241, 25.246, 36.372, 46.33, 61.599, 84.726, 119.66, 173.1, 254.33", \
          "25.069, 27.273, 30.441, 41.862, 51.932, 67.289, 90.479, 125.45, 178.93, 260.18", \
          "31.642, 34.097, 37.539, 49.482, 59.76, 75.282, 98.595, 133.66, 187.19, 268.48", \
          "40.316, 43.143, 47.011, 59.826, 70.474, 86.3, 109.84, 145.07, 198.73, 280.1", \
          "51.886, 55.231, 59.725, 73.942, 85.233, 101.61, 125.58, 161.13, 215.02, 296.55" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "5.8554, 7.1536, 9.1278, 16.732, 23.669, 34.372, 50.637, 75.241, 112.91, 170.18", \
          "7.0634, 8.3647, 10.342, 17.951, 24.889, 35.594, 51.859, 76.464, 114.14, 171.41", \
          "8.7122, 10.023, 12.01, 19.634, 26.577, 37.286, 53.553, 78.161, 115.83, 173.11", \
          "11.914, 13.262, 15.283, 22.965, 29.929, 40.653, 56.931, 81.546, 119.22, 176.5", \
          "14.482, 15.874, 17.941, 25.697, 32.687, 43.431, 59.723, 84.348, 122.03, 179.31", \
          "17.976, 19.45, 21.599, 29.497, 36.538, 47.321, 63.642, 88.286, 125.98, 183.27", \
          "22.677, 24.298, 26.598, 34.76, 41.9, 52.759, 69.134, 93.816, 131.54, 188.85", \
          "28.978, 30.854, 33.421, 42.072, 49.4, 60.406, 76.889, 101.65, 139.43, 196.77", \
          "37.183, 39.47, 42.487, 52.002, 59.676, 70.959, 87.648, 112.55, 150.43, 207.85", \
          "47.86, 50.783, 54.525, 65.526, 73.831, 85.633, 102.72, 127.91, 165.99, 223.55" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_10x10) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "0.16269, 0.16275, 0.16284, 0.16322, 0.16358, 0.16414, 0.16501, 0.16634, 0.16838, 0.17148", \
          "0.16605, 0.166, 0.16595, 0.16594, 0.1661, 0.16646, 0.16716, 0.16835, 0.17028, 0.17331", \
          "0.17329, 0.17295, 0.17251, 0.17147, 0.17104, 0.17083, 0.17101, 0.17177, 0.17337, 0.17615", \
          "0.19426, 0.19311, 0.19159, 0.18748, 0.18519, 0.18306, 0.18145, 0.18068, 0.18104, 0.18288", \
          "0.2162, 0.21433, 0.2118, 0.20468, 0.20045, 0.19622, 0.19257, 0.18998, 0.18883, 0.1895", \
          "0.25172, 0.24886, 0.24493, 0.23343, 0.22622, 0.21861, 0.21152, 0.20573, 0.20182, 0.2003", \
          "0.30772, 0.30362, 0.29792, 0.28051, 0.26901, 0.25629, 0.2437, 0.23256, 0.22382, 0.2183", \
          "0.39457, 0.38904, 0.38123, 0.35645, 0.33923, 0.31925, 0.29836, 0.27861, 0.26167, 0.24905", \
          "0.52416, 0.51715, 0.5071, 0.474, 0.44986, 0.42054, 0.38818, 0.35567, 0.32573, 0.3012", \
          "0.71644, 0.70799, 0.6957, 0.65388, 0.62197, 0.58148, 0.53436, 0.48407, 0.43457, 0.3908" \
          );
        }
        fall_power (power_template_10x10) {
          index_1 ("2.8, 10, 20, 40, 56.6, 80, 113, 160, 226, 320");
          index_2 ("0.17863, 0.272, 0.414, 0.961, 1.46, 2.23, 3.4, 5.17, 7.88, 12");
          values ( \
          "-0.021475, -0.02144, -0.021377, -0.021077, -0.020773, -0.020284, -0.019523, -0.018358, -0.016563, -0.013826", \
          "-0.018396, -0.018612, -0.018845, -0.019193, -0.019185, -0.01895, -0.018389, -0.017373, -0.015687, -0.013026", \
          "-0.010927, -0.01171, -0.012641, -0.014635, -0.015436, -0.015927, -0.01596, -0.0154, -0.014051, -0.011629", \
          "0.010754, 0.0086771, 0.00606, -0.00035141, -0.003572, -0.0063877, -0.0084362, -0.009497, -0.0093913, -0.0078737", \
          "0.032709, 0.02964, 0.025664, 0.01533, 0.0097297, 0.0044675, 0.00016638, -0.0027975, -0.0042086, -0.0038259", \
          "0.067031, 0.062781, 0.057123, 0.041533, 0.032454, 0.023385, 0.015369, 0.0091076, 0.0049612, 0.0032346", \
          "0.11922, 0.11368, 0.10611, 0.084048, 0.070266, 0.055671, 0.041877, 0.03016, 0.021254, 0.015708", \
          "0.19749, 0.19065, 0.18108, 0.15164, 0.13196, 0.10988, 0.087623, 0.067306, 0.050405, 0.038105", \
          "0.31117, 0.30311, 0.29163, 0.25457, 0.22822, 0.19697, 0.16341, 0.13062, 0.10121, 0.077647", \
          "0.47647, 0.46734, 0.45412, 0.40968, 0.37631, 0.33462, 0.28703, 0.23727, 0.18932, 0.14772" \
          );
        }
      }
    }
  }

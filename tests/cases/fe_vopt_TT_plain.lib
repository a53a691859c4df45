library (icmil_fe_vopt_TT_plain) {
  comment : "Icmil ferroelectric V_opt library: TT model card, plain netlists, a Landau-Khalatnikov layer of 2 nm (zeta 0.001 Ohm*m) in front of every transistor gate, the n-devices' fins scaled per cell (NAND2xp5 s=1, OR2x2 s=1, INVx1 s=1, BUFx2 s=1), supply 0.669581 V; every table from the project's own ngspice runs";
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  nom_process : 1;
  nom_voltage : 0.669581;
  nom_temperature : 25;
  voltage_map (VDD, 0.669581);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  operating_conditions (PVT_TT) {
    process : 1;
    temperature : 25;
    voltage : 0.669581;
  }
  default_operating_conditions : PVT_TT;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    /* Icmil: TT corner, plain netlist, ngspice-45 : Circuit level simulation program, deck key ferroelectric layer t=2 nm, zeta=0.001 Ohm*m, n fins x 1; pin capacitance at input slew 40 (sqrt(smallest * largest index_1), geometric middle), load 0.36 (smallest index_2) on every output */
    area : 0.05832;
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
      capacitance : 0.318687;
      rise_capacitance : 0.318687;
      rise_capacitance_range (0.249227, 0.318687);
      fall_capacitance : 0.292028;
      fall_capacitance_range (0.240662, 0.292028);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.316665;
      rise_capacitance : 0.312286;
      rise_capacitance_range (0.154664, 0.312286);
      fall_capacitance : 0.316665;
      fall_capacitance_range (0.154808, 0.316665);
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.02929, 8.10325, 12.1521, 20.1587, 36.1054, 67.9576, 131.639", \
            "7.61406, 9.70116, 13.7723, 21.801, 37.7639, 69.6255, 133.31", \
            "10.6144, 12.9525, 17.0458, 25.1029, 41.0914, 72.9709, 136.667", \
            "15.0572, 18.416, 23.5226, 31.7237, 47.7534, 79.6658, 143.383", \
            "21.4129, 26.3087, 33.7195, 44.5143, 61.0631, 93.0501, 156.811", \
            "30.4686, 37.5656, 48.4125, 64.1471, 86.4226, 119.731, 183.64", \
            "43.6454, 53.6526, 69.265, 92.2963, 124.865, 170.186, 237.058" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.43063, 7.50023, 11.5553, 19.5978, 35.6385, 67.695, 131.795", \
            "6.5342, 8.63215, 12.7093, 20.7716, 36.8259, 68.89, 132.993", \
            "8.22648, 10.6897, 14.9333, 23.0209, 39.096, 71.1739, 135.285", \
            "10.7888, 13.9324, 18.977, 27.5035, 43.6084, 75.7076, 139.832", \
            "14.1514, 18.6338, 25.2912, 35.5585, 52.6403, 84.7807, 148.924", \
            "18.1191, 24.7616, 34.3144, 48.0214, 68.7374, 102.921, 167.123", \
            "22.6467, 32.2135, 46.1165, 65.7551, 93.5429, 135.143, 203.51" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.82805, 11.1302, 19.7893, 37.1352, 71.8381, 141.24, 280.031", \
            "7.37639, 11.4149, 19.8349, 37.1356, 71.8378, 141.239, 280.027", \
            "9.28913, 12.9252, 20.78, 37.3923, 71.8376, 141.239, 280.027", \
            "13.3724, 17.2083, 24.2324, 39.6511, 72.5701, 141.24, 280.027", \
            "19.569, 24.9225, 33.0377, 46.9856, 77.4625, 142.955, 280.031", \
            "28.436, 36.1891, 47.6482, 64.4356, 92.4404, 153.031, 283.67", \
            "41.2737, 52.4887, 69.2075, 93.0873, 127.347, 183.381, 304.231" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.89642, 10.0248, 18.3418, 34.9915, 68.2932, 134.897, 268.107", \
            "6.30778, 10.2934, 18.4343, 34.9922, 68.2932, 134.897, 268.106", \
            "7.65069, 11.3, 19.1357, 35.3146, 68.2982, 134.897, 268.106", \
            "10.134, 14.125, 21.504, 36.9043, 69.0718, 134.948, 268.107", \
            "14.9381, 19.4976, 27.4497, 42.0972, 72.5173, 136.586, 268.238", \
            "23.3008, 28.8369, 38.0625, 53.9642, 83.1796, 143.754, 271.605", \
            "36.9914, 44.5591, 56.3175, 75.2316, 107.16, 165.425, 286.239" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.0985, 7.24394, 11.3545, 19.3996, 35.3667, 67.229, 130.916", \
            "6.6351, 8.77461, 12.9175, 21.008, 37.0105, 68.8941, 132.591", \
            "9.19888, 11.9067, 16.1133, 24.2467, 40.299, 72.2196, 135.939", \
            "12.8879, 16.8003, 22.3807, 30.7826, 46.8947, 78.8733, 142.632", \
            "18.1007, 23.836, 31.9665, 43.3184, 60.1157, 92.188, 156.018", \
            "25.5405, 33.8019, 45.7134, 62.2999, 85.1902, 118.776, 182.776", \
            "36.3315, 47.9748, 65.1171, 89.4259, 122.95, 168.93, 236.101" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.96742, 7.06667, 11.144, 19.2, 35.2483, 67.3087, 131.41", \
            "6.40549, 8.52014, 12.6253, 20.7085, 36.7754, 68.8467, 132.954", \
            "8.60707, 11.382, 15.629, 23.7435, 39.8382, 71.928, 136.046", \
            "11.6548, 15.6015, 21.3126, 29.8466, 45.9787, 78.0973, 142.234", \
            "15.7248, 21.3986, 29.5515, 41.1718, 58.2778, 90.4484, 154.615", \
            "21.0953, 29.1137, 40.8378, 57.4752, 80.8954, 115.141, 179.393", \
            "27.8556, 39.1597, 55.7937, 79.6781, 113.297, 160.334, 228.867" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.58687, 9.89426, 18.5654, 35.9104, 70.6015, 139.985, 278.753", \
            "6.28833, 10.2203, 18.6028, 35.9108, 70.6013, 139.983, 278.747", \
            "8.5094, 11.9046, 19.6062, 36.1559, 70.6018, 139.983, 278.747", \
            "12.4387, 16.4658, 23.2632, 38.4749, 71.3209, 139.983, 278.747", \
            "18.2683, 23.9573, 32.2273, 46.0261, 76.2701, 141.676, 278.75", \
            "26.5426, 34.8083, 46.6387, 63.6464, 91.4498, 151.83, 282.38", \
            "38.4534, 50.5715, 67.85, 92.1465, 126.574, 182.394, 303.005" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.9195, 10.0174, 18.3414, 34.9914, 68.293, 134.897, 268.106", \
            "6.66598, 10.4295, 18.421, 34.9919, 68.2932, 134.897, 268.105", \
            "8.83982, 12.1571, 19.5315, 35.3239, 68.2942, 134.897, 268.105", \
            "11.8856, 16.3033, 23.1888, 37.7973, 69.1632, 134.899, 268.106", \
            "17.0184, 22.5054, 31.1523, 45.3103, 74.3556, 136.85, 268.108", \
            "24.7238, 32.2472, 43.415, 60.8378, 89.4127, 147.438, 272.205", \
            "36.8476, 47.3573, 62.7514, 85.493, 120.334, 177.707, 293.644" \
          );
        }
      }
    }
  }
  cell (OR2x2_ASAP7_75t_R) {
    /* Icmil: TT corner, plain netlist, ngspice-45 : Circuit level simulation program, deck key ferroelectric layer t=2 nm, zeta=0.001 Ohm*m, n fins x 1; pin capacitance at input slew 40 (sqrt(smallest * largest index_1), geometric middle), load 1.44 (smallest index_2) on every output */
    area : 0.08748;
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
      capacitance : 0.300952;
      rise_capacitance : 0.29161;
      rise_capacitance_range (0.244107, 0.29161);
      fall_capacitance : 0.300952;
      fall_capacitance_range (0.252064, 0.300952);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.312335;
      rise_capacitance : 0.312335;
      rise_capacitance_range (0.14863, 0.312335);
      fall_capacitance : 0.264808;
      fall_capacitance_range (0.148133, 0.264808);
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "(A) + (B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.8598, 15.7997, 21.2864, 32.001, 53.2845, 95.7681, 180.687", \
            "14.4305, 17.3671, 22.8568, 33.5762, 54.8628, 97.348, 182.267", \
            "17.5612, 20.4924, 25.9871, 36.7181, 58.015, 100.506, 185.429", \
            "22.8792, 25.8448, 31.3542, 42.0934, 63.402, 105.903, 190.831", \
            "30.6946, 33.7004, 39.2327, 50.0096, 71.3339, 113.837, 198.767", \
            "41.9575, 45.109, 50.6705, 61.4066, 82.7432, 125.281, 210.204", \
            "58.1504, 61.6052, 67.282, 77.9999, 99.2928, 141.814, 226.786" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.3536, 18.2155, 23.1608, 32.3656, 50.3804, 86.248, 157.909", \
            "16.5602, 19.4207, 24.3679, 33.575, 51.5913, 87.4596, 159.121", \
            "18.8496, 21.7121, 26.6661, 35.8804, 53.9012, 89.7718, 161.434", \
            "22.7892, 25.7486, 30.7723, 40.0093, 58.0379, 93.9119, 165.576", \
            "28.4298, 31.5601, 36.7497, 46.1335, 64.2258, 100.088, 171.749", \
            "36.1206, 39.491, 44.9202, 54.4303, 72.5883, 108.563, 180.197", \
            "46.2905, 50.0933, 55.9194, 65.6971, 83.9187, 119.855, 191.599" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.00319, 13.6111, 24.9818, 47.9565, 94.1395, 186.631, 371.644", \
            "8.01154, 13.6172, 24.9841, 47.9571, 94.1396, 186.631, 371.643", \
            "8.06106, 13.6419, 24.9957, 47.9589, 94.1405, 186.631, 371.643", \
            "8.49356, 13.9409, 25.1554, 48.0328, 94.1585, 186.635, 371.646", \
            "9.29808, 14.5801, 25.5797, 48.2463, 94.2977, 186.705, 371.658", \
            "10.7618, 15.6472, 26.239, 48.6399, 94.5047, 186.848, 371.774", \
            "12.9681, 17.456, 27.5679, 49.4063, 94.8745, 187.072, 371.938" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.62851, 12.1208, 20.98, 38.8247, 74.9259, 147.644, 293.404", \
            "7.6369, 12.1281, 20.9835, 38.8255, 74.9261, 147.643, 293.404", \
            "7.68968, 12.1619, 20.9994, 38.8313, 74.9276, 147.643, 293.403", \
            "8.23121, 12.5738, 21.3035, 38.9944, 74.983, 147.652, 293.404", \
            "9.2455, 13.5347, 22.0944, 39.5562, 75.3275, 147.813, 293.415", \
            "10.6022, 14.9429, 23.2213, 40.4297, 75.8919, 148.109, 293.626", \
            "12.9682, 17.1933, 25.1953, 41.8612, 76.7659, 148.595, 293.883" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.9594, 14.8848, 20.3496, 31.0402, 52.3023, 94.7682, 179.672", \
            "13.4681, 16.3901, 21.8619, 32.5606, 53.8271, 96.2947, 181.199", \
            "16.4567, 19.3742, 24.8548, 35.5701, 56.8493, 99.3239, 184.232", \
            "21.2531, 24.2245, 29.7357, 40.455, 61.7447, 104.228, 189.14", \
            "28.2244, 31.261, 36.7959, 47.5727, 68.8725, 111.354, 196.266", \
            "38.2819, 41.4718, 47.0318, 57.7566, 79.0833, 121.603, 206.499", \
            "52.5472, 56.0813, 61.813, 72.5191, 93.7883, 136.285, 221.241" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.6434, 17.5065, 22.4528, 31.6582, 49.6734, 85.5412, 157.202", \
            "16.0235, 18.8835, 23.8326, 33.0417, 51.0591, 86.928, 158.589", \
            "18.8914, 21.7511, 26.7082, 35.9275, 53.9524, 89.8256, 161.489", \
            "23.7951, 26.7644, 31.7879, 41.0306, 59.0644, 94.944, 166.61", \
            "30.6155, 33.658, 38.7997, 48.234, 66.3757, 102.247, 173.907", \
            "39.9078, 43.1235, 48.3723, 57.7776, 75.9744, 112.085, 183.729", \
            "52.2137, 55.7708, 61.2704, 70.755, 88.8606, 124.843, 196.778" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.89423, 13.5213, 24.9107, 47.9004, 94.0931, 186.59, 371.605", \
            "7.90651, 13.5297, 24.9134, 47.9005, 94.0931, 186.59, 371.605", \
            "7.98506, 13.5746, 24.9304, 47.9056, 94.0934, 186.59, 371.606", \
            "8.49857, 13.9337, 25.1475, 48.0091, 94.1127, 186.591, 371.606", \
            "9.33568, 14.6571, 25.6375, 48.2699, 94.2808, 186.672, 371.608", \
            "10.9074, 15.8272, 26.3752, 48.7087, 94.5062, 186.827, 371.742", \
            "13.3142, 17.9171, 27.907, 49.5843, 94.9389, 187.073, 371.912" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.62847, 12.1214, 20.98, 38.8247, 74.9258, 147.644, 293.404", \
            "7.6406, 12.1309, 20.9833, 38.8261, 74.9261, 147.643, 293.403", \
            "7.69704, 12.1694, 21.0036, 38.832, 74.9276, 147.643, 293.402", \
            "8.3214, 12.6597, 21.3449, 39.0192, 74.9809, 147.652, 293.404", \
            "9.1923, 13.5371, 22.0967, 39.6608, 75.4531, 147.91, 293.421", \
            "10.8568, 14.8458, 23.0452, 40.3135, 75.9749, 148.323, 293.825", \
            "13.2127, 17.1338, 24.863, 41.4433, 76.5467, 148.731, 294.185" \
          );
        }
      }
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    /* Icmil: TT corner, plain netlist, ngspice-45 : Circuit level simulation program, deck key ferroelectric layer t=2 nm, zeta=0.001 Ohm*m, n fins x 1; pin capacitance at input slew 40 (sqrt(smallest * largest index_1), geometric middle), load 0.72 (smallest index_2) on every output */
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
      capacitance : 0.382777;
      rise_capacitance : 0.382777;
      rise_capacitance_range (0.382777, 0.382777);
      fall_capacitance : 0.369623;
      fall_capacitance_range (0.369623, 0.369623);
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.36153, 8.09803, 13.4653, 24.1147, 45.3595, 87.819, 172.722", \
            "6.95377, 9.69842, 15.0899, 25.7633, 47.0242, 89.4921, 174.398", \
            "9.73794, 12.9499, 18.3646, 29.0684, 50.3562, 92.8416, 177.757", \
            "13.7305, 18.3944, 24.9266, 35.6922, 57.023, 99.5408, 184.476", \
            "19.288, 26.1879, 35.6961, 48.8585, 70.3462, 112.93, 197.908", \
            "26.9135, 37.0501, 51.1263, 70.3081, 96.7223, 139.65, 224.752", \
            "37.3776, 51.8839, 72.528, 100.969, 139.526, 192.45, 278.258" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.84999, 7.15411, 11.6748, 20.6542, 38.5765, 74.4011, 146.04", \
            "6.41879, 8.74568, 13.2908, 22.2889, 40.2229, 76.054, 147.696", \
            "8.93363, 11.9059, 16.534, 25.5621, 43.5166, 79.3601, 151.009", \
            "12.5508, 16.8404, 22.8644, 32.1079, 50.1037, 85.9715, 157.635", \
            "17.5985, 23.8984, 32.6472, 44.7817, 63.2563, 99.1848, 170.881", \
            "24.6161, 33.8136, 46.6487, 64.2739, 88.6207, 125.551, 197.357", \
            "34.1644, 47.4561, 66.2012, 92.1061, 127.52, 176.296, 250.14" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.6413, 12.3645, 23.9272, 47.0546, 93.3098, 185.822, 370.846", \
            "7.33217, 12.6674, 23.9392, 47.0547, 93.3092, 185.819, 370.838", \
            "9.4591, 14.2212, 24.7584, 47.1526, 93.3093, 185.818, 370.838", \
            "13.758, 18.5737, 28.0364, 48.9701, 93.5893, 185.818, 370.838", \
            "20.2373, 26.9277, 36.7779, 55.6667, 97.4001, 186.455, 370.839", \
            "29.3886, 39.2832, 53.0703, 73.0614, 110.888, 194.227, 372.182", \
            "42.8294, 57.3936, 77.5807, 105.472, 145.655, 221.364, 387.896" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.27296, 9.7341, 18.8443, 37.0689, 73.5187, 146.419, 292.218", \
            "5.99186, 10.122, 18.902, 37.0693, 73.5188, 146.418, 292.219", \
            "8.06818, 11.7317, 19.8638, 37.282, 73.5196, 146.418, 292.218", \
            "11.5703, 15.8957, 23.2373, 39.3872, 74.0453, 146.42, 292.219", \
            "17.2033, 22.8914, 31.4919, 46.3076, 78.43, 147.6, 292.223", \
            "25.6625, 33.6097, 45.2209, 62.6284, 92.3617, 156.498, 294.654", \
            "38.6032, 50.3227, 66.6802, 90.0456, 124.961, 184.511, 312.645" \
          );
        }
      }
    }
  }
  cell (BUFx2_ASAP7_75t_R) {
    /* Icmil: TT corner, plain netlist, ngspice-45 : Circuit level simulation program, deck key ferroelectric layer t=2 nm, zeta=0.001 Ohm*m, n fins x 1; pin capacitance at input slew 40 (sqrt(smallest * largest index_1), geometric middle), load 1.44 (smallest index_2) on every output */
    area : 0.0729;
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
      capacitance : 0.246533;
      rise_capacitance : 0.246533;
      rise_capacitance_range (0.246533, 0.246533);
      fall_capacitance : 0.236535;
      fall_capacitance_range (0.236535, 0.236535);
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.3851, 14.29, 19.7444, 30.4335, 51.6968, 94.1641, 179.069", \
            "12.9387, 15.8424, 21.3039, 32.001, 53.2694, 95.7391, 180.645", \
            "15.9311, 18.833, 24.3038, 35.016, 56.2956, 98.7721, 183.682", \
            "20.6033, 23.553, 29.0598, 39.7732, 61.061, 103.544, 188.457", \
            "27.3274, 30.3571, 35.8553, 46.6105, 67.9091, 110.385, 195.297", \
            "36.795, 39.9509, 45.489, 56.1964, 77.4972, 120.013, 204.904", \
            "49.7999, 53.2924, 58.964, 69.6447, 90.89, 133.367, 218.308" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.0352, 14.6396, 19.3462, 28.4104, 46.3714, 82.2154, 153.864", \
            "13.6088, 16.2147, 20.9274, 29.9968, 47.9609, 83.8064, 155.456", \
            "16.7508, 19.3634, 24.0882, 33.1693, 51.1417, 86.9918, 158.643", \
            "21.9634, 24.6638, 29.4414, 38.5307, 56.5065, 92.36, 164.014", \
            "29.381, 32.237, 37.1348, 46.2945, 64.2882, 100.12, 171.763", \
            "39.6657, 42.7607, 47.8306, 57.0419, 75.0503, 110.929, 182.526", \
            "53.7179, 57.1918, 62.5724, 71.9161, 89.8923, 125.719, 197.382" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.8467, 13.4841, 24.8868, 47.8898, 94.0911, 186.589, 371.605", \
            "7.8605, 13.4927, 24.8891, 47.8902, 94.0912, 186.589, 371.605", \
            "7.9585, 13.5478, 24.9082, 47.8958, 94.0914, 186.59, 371.606", \
            "8.4653, 13.9255, 25.1232, 47.9998, 94.1135, 186.59, 371.606", \
            "9.28526, 14.6158, 25.5519, 48.243, 94.2621, 186.67, 371.608", \
            "10.896, 15.7736, 26.3482, 48.6919, 94.4867, 186.809, 371.734", \
            "13.3634, 17.9014, 27.7961, 49.5736, 94.8965, 187.053, 371.89" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.81179, 11.2472, 20.152, 38.1545, 74.4584, 147.313, 293.106", \
            "6.82782, 11.2567, 20.1556, 38.1555, 74.4586, 147.312, 293.105", \
            "6.90927, 11.3013, 20.1764, 38.1627, 74.4601, 147.312, 293.104", \
            "7.56028, 11.8071, 20.4795, 38.3135, 74.4958, 147.316, 293.105", \
            "8.65821, 12.819, 21.2824, 38.795, 74.7605, 147.425, 293.108", \
            "10.4418, 14.3897, 22.4817, 39.6492, 75.252, 147.683, 293.293", \
            "13.0574, 16.8219, 24.4933, 41.0378, 76.0621, 148.12, 293.551" \
          );
        }
      }
    }
  }
}

/* Icmil test case: a made-up library of three ASAP7 cell names for developing the gates.
   Every number here is invented (delay = d0 + a*slew + r*load + q*slew*load/100);
   nothing is taken from a shipped library or from a simulation. Not a characterisation result. */
library (icmil_made_up_three_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_max_transition : 320;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (icmil_demo_tt) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : icmil_demo_tt;
  lu_table_template (icmil_demo_6x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 12, 30, 60, 120, 250");
    index_2 ("0.5, 1.5, 3, 6, 12, 25");
  }
  cell (INVx8_ASAP7_75t_R) {
    area : 0.15;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 2.4100;
      rise_capacitance : 2.4100;
      fall_capacitance : 2.2800;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 40;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "3.721, 4.683, 6.126, 9.012, 14.784, 27.290", \
            "5.013, 5.999, 7.478, 10.436, 16.352, 29.170", \
            "7.920, 8.960, 10.520, 13.640, 19.880, 33.400", \
            "12.765, 13.895, 15.590, 18.980, 25.760, 40.450", \
            "22.455, 23.765, 25.730, 29.660, 37.520, 54.550", \
            "43.450, 45.150, 47.700, 52.800, 63.000, 85.100" \
          );
        }
        rise_transition (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "5.180, 7.100, 9.980, 15.740, 27.260, 52.220", \
            "7.440, 9.400, 12.340, 18.220, 29.980, 55.460", \
            "12.525, 14.575, 17.650, 23.800, 36.100, 62.750", \
            "21.000, 23.200, 26.500, 33.100, 46.300, 74.900", \
            "37.950, 40.450, 44.200, 51.700, 66.700, 99.200", \
            "74.675, 77.825, 82.550, 92.000, 110.900, 151.850" \
          );
        }
        cell_fall (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "3.191, 4.053, 5.346, 7.932, 13.104, 24.310", \
            "4.323, 5.209, 6.538, 9.196, 14.512, 26.030", \
            "6.870, 7.810, 9.220, 12.040, 17.680, 29.900", \
            "11.115, 12.145, 13.690, 16.780, 22.960, 36.350", \
            "19.605, 20.815, 22.630, 26.260, 33.520, 49.250", \
            "38.000, 39.600, 42.000, 46.800, 56.400, 77.200" \
          );
        }
        fall_transition (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "4.510, 6.130, 8.560, 13.420, 23.140, 44.200", \
            "6.530, 8.190, 10.680, 15.660, 25.620, 47.200", \
            "11.075, 12.825, 15.450, 20.700, 31.200, 53.950", \
            "18.650, 20.550, 23.400, 29.100, 40.500, 65.200", \
            "33.800, 36.000, 39.300, 45.900, 59.100, 87.700", \
            "66.625, 69.475, 73.750, 82.300, 99.400, 136.450" \
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.07;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.5200;
      rise_capacitance : 0.5200;
      fall_capacitance : 0.4900;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.5500;
      rise_capacitance : 0.5500;
      fall_capacitance : 0.5300;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 40;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "10.714, 19.462, 32.584, 58.828, 111.316, 225.040", \
            "12.442, 21.286, 34.552, 61.084, 114.148, 229.120", \
            "16.330, 25.390, 38.980, 66.160, 120.520, 238.300", \
            "22.810, 32.230, 46.360, 74.620, 131.140, 253.600", \
            "35.770, 45.910, 61.120, 91.540, 152.380, 284.200", \
            "63.850, 75.550, 93.100, 128.200, 198.400, 350.500" \
          );
        }
        rise_transition (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "17.180, 34.740, 61.080, 113.760, 219.120, 447.400", \
            "20.040, 37.720, 64.240, 117.280, 223.360, 453.200", \
            "26.475, 44.425, 71.350, 125.200, 232.900, 466.250", \
            "37.200, 55.600, 83.200, 138.400, 248.800, 488.000", \
            "58.650, 77.950, 106.900, 164.800, 280.600, 531.500", \
            "105.125, 126.375, 158.250, 222.000, 349.500, 625.750" \
          );
        }
        cell_fall (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "12.282, 22.726, 38.392, 69.724, 132.388, 268.160", \
            "13.846, 24.378, 40.176, 71.772, 134.964, 271.880", \
            "17.365, 28.095, 44.190, 76.380, 140.760, 280.250", \
            "23.230, 34.290, 50.880, 84.060, 150.420, 294.200", \
            "34.960, 46.680, 64.260, 99.420, 169.740, 322.100", \
            "60.375, 73.525, 93.250, 132.700, 211.600, 382.550" \
          );
        }
        fall_transition (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "15.768, 32.024, 56.408, 105.176, 202.712, 414.040", \
            "18.304, 34.672, 59.224, 108.328, 206.536, 419.320", \
            "24.010, 40.630, 65.560, 115.420, 215.140, 431.200", \
            "33.520, 50.560, 76.120, 127.240, 229.480, 451.000", \
            "52.540, 70.420, 97.240, 150.880, 258.160, 490.600", \
            "93.750, 113.450, 143.000, 202.100, 320.300, 576.400" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "11.454, 20.402, 33.824, 60.668, 114.356, 230.680", \
            "13.262, 22.306, 35.872, 63.004, 117.268, 234.840", \
            "17.330, 26.590, 40.480, 68.260, 123.820, 244.200", \
            "24.110, 33.730, 48.160, 77.020, 134.740, 259.800", \
            "37.670, 48.010, 63.520, 94.540, 156.580, 291.000", \
            "67.050, 78.950, 96.800, 132.500, 203.900, 358.600" \
          );
        }
        rise_transition (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "17.630, 35.490, 62.280, 115.860, 223.020, 455.200", \
            "20.490, 38.470, 65.440, 119.380, 227.260, 461.000", \
            "26.925, 45.175, 72.550, 127.300, 236.800, 474.050", \
            "37.650, 56.350, 84.400, 140.500, 252.700, 495.800", \
            "59.100, 78.700, 108.100, 166.900, 284.500, 539.300", \
            "105.575, 127.125, 159.450, 224.100, 353.400, 633.550" \
          );
        }
        cell_fall (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "13.862, 25.106, 41.972, 75.704, 143.168, 289.340", \
            "15.586, 26.918, 43.916, 77.912, 145.904, 293.220", \
            "19.465, 30.995, 48.290, 82.880, 152.060, 301.950", \
            "25.930, 37.790, 55.580, 91.160, 162.320, 316.500", \
            "38.860, 51.380, 70.160, 107.720, 182.840, 345.600", \
            "66.875, 80.825, 101.750, 143.600, 227.300, 408.650" \
          );
        }
        fall_transition (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "16.898, 34.054, 59.788, 111.256, 214.192, 437.220", \
            "19.594, 36.862, 62.764, 114.568, 218.176, 442.660", \
            "25.660, 43.180, 69.460, 122.020, 227.140, 454.900", \
            "35.770, 53.710, 80.620, 134.440, 242.080, 475.300", \
            "55.990, 74.770, 102.940, 159.280, 271.960, 516.100", \
            "99.800, 120.400, 151.300, 213.100, 336.700, 604.500" \
          );
        }
      }
    }
  }
  cell (OR2x2_ASAP7_75t_R) {
    area : 0.1;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.4700;
      rise_capacitance : 0.4700;
      fall_capacitance : 0.4500;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.4900;
      rise_capacitance : 0.4900;
      fall_capacitance : 0.4600;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "(A + B)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 40;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "16.228, 19.644, 24.768, 35.016, 55.512, 99.920", \
            "17.684, 21.132, 26.304, 36.648, 57.336, 102.160", \
            "20.960, 24.480, 29.760, 40.320, 61.440, 107.200", \
            "26.420, 30.060, 35.520, 46.440, 68.280, 115.600", \
            "37.340, 41.220, 47.040, 58.680, 81.960, 132.400", \
            "61.000, 65.400, 72.000, 85.200, 111.600, 168.800" \
          );
        }
        rise_transition (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "9.746, 16.358, 26.276, 46.112, 85.784, 171.740", \
            "10.238, 16.874, 26.828, 46.736, 86.552, 172.820", \
            "11.345, 18.035, 28.070, 48.140, 88.280, 175.250", \
            "13.190, 19.970, 30.140, 50.480, 91.160, 179.300", \
            "16.880, 23.840, 34.280, 55.160, 96.920, 187.400", \
            "24.875, 32.225, 43.250, 65.300, 109.400, 204.950" \
          );
        }
        cell_fall (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "17.898, 20.614, 24.688, 32.836, 49.132, 84.440", \
            "19.194, 21.942, 26.064, 34.308, 50.796, 86.520", \
            "22.110, 24.930, 29.160, 37.620, 54.540, 91.200", \
            "26.970, 29.910, 34.320, 43.140, 60.780, 99.000", \
            "36.690, 39.870, 44.640, 54.180, 73.260, 114.600", \
            "57.750, 61.450, 67.000, 78.100, 100.300, 148.400" \
          );
        }
        fall_transition (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "8.156, 13.268, 20.936, 36.272, 66.944, 133.400", \
            "8.568, 13.704, 21.408, 36.816, 67.632, 134.400", \
            "9.495, 14.685, 22.470, 38.040, 69.180, 136.650", \
            "11.040, 16.320, 24.240, 40.080, 71.760, 140.400", \
            "14.130, 19.590, 27.780, 44.160, 76.920, 147.900", \
            "20.825, 26.675, 35.450, 53.000, 88.100, 164.150" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "15.288, 18.704, 23.828, 34.076, 54.572, 98.980", \
            "16.664, 20.112, 25.284, 35.628, 56.316, 101.140", \
            "19.760, 23.280, 28.560, 39.120, 60.240, 106.000", \
            "24.920, 28.560, 34.020, 44.940, 66.780, 114.100", \
            "35.240, 39.120, 44.940, 56.580, 79.860, 130.300", \
            "57.600, 62.000, 68.600, 81.800, 108.200, 165.400" \
          );
        }
        rise_transition (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "9.546, 16.158, 26.076, 45.912, 85.584, 171.540", \
            "10.038, 16.674, 26.628, 46.536, 86.352, 172.620", \
            "11.145, 17.835, 27.870, 47.940, 88.080, 175.050", \
            "12.990, 19.770, 29.940, 50.280, 90.960, 179.100", \
            "16.680, 23.640, 34.080, 54.960, 96.720, 187.200", \
            "24.675, 32.025, 43.050, 65.100, 109.200, 204.750" \
          );
        }
        cell_fall (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "17.058, 19.774, 23.848, 31.996, 48.292, 83.600", \
            "18.274, 21.022, 25.144, 33.388, 49.876, 85.600", \
            "21.010, 23.830, 28.060, 36.520, 53.440, 90.100", \
            "25.570, 28.510, 32.920, 41.740, 59.380, 97.600", \
            "34.690, 37.870, 42.640, 52.180, 71.260, 112.600", \
            "54.450, 58.150, 63.700, 74.800, 97.000, 145.100" \
          );
        }
        fall_transition (icmil_demo_6x6) {
          index_1 ("4, 12, 30, 60, 120, 250");
          index_2 ("0.5, 1.5, 3, 6, 12, 25");
          values ( \
            "8.056, 13.168, 20.836, 36.172, 66.844, 133.300", \
            "8.468, 13.604, 21.308, 36.716, 67.532, 134.300", \
            "9.395, 14.585, 22.370, 37.940, 69.080, 136.550", \
            "10.940, 16.220, 24.140, 39.980, 71.660, 140.300", \
            "14.030, 19.490, 27.680, 44.060, 76.820, 147.800", \
            "20.725, 26.575, 35.350, 52.900, 88.000, 164.050" \
          );
        }
      }
    }
  }
}

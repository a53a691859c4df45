/* Made-up library for the Icmil delay-calculator tests (tests/cases/calc_synthetic_gen.py). */
library (calc_synthetic) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_SYN) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_SYN;
  lu_table_template (syn_slew_load_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  lu_table_template (syn_load_slew_4x5) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4, 5");
  }
  cell (INVx8_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 2.78;
      rise_capacitance : 2.78;
      rise_capacitance_range (2.31, 2.78);
      fall_capacitance : 2.49;
      fall_capacitance_range (2.05, 2.49);
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 20;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (syn_slew_load_5x5) {
          index_1 ("40, 75, 130, 220, 360");
          index_2 ("0.8, 2.1, 4.4, 8.7, 15.5");
          values ( \
            "14.01683, 18.04546, 24.13027, 34.5017, 50.05786", \
            "19.35079, 23.49127, 29.70684, 40.25006, 56.00532", \
            "27.0082, 31.07561, 37.20576, 47.63674, 63.26193", \
            "38.94401, 42.81374, 48.71278, 58.84014, 74.11343", \
            "56.93836, 60.55739, 66.16336, 75.90568, 90.73271" \
          );
        }
        rise_transition (syn_slew_load_5x5) {
          index_1 ("40, 75, 130, 220, 360");
          index_2 ("0.8, 2.1, 4.4, 8.7, 15.5");
          values ( \
            "13.25973, 19.10313, 28.58837, 45.63813, 72.22263", \
            "16.63532, 22.59057, 32.20657, 49.42813, 76.21174", \
            "21.33814, 27.22032, 36.7509, 53.86022, 80.51375", \
            "28.61722, 34.30171, 43.60118, 60.40688, 86.70851", \
            "39.62011, 45.0539, 54.0603, 70.48096, 96.33634" \
          );
        }
        cell_fall (syn_slew_load_5x5) {
          index_1 ("40, 75, 130, 220, 360");
          index_2 ("0.8, 2.1, 4.4, 8.7, 15.5");
          values ( \
            "12.19784, 15.85572, 21.24582, 30.25285, 43.5559", \
            "16.19186, 19.96159, 25.48245, 34.66128, 48.16344", \
            "21.82771, 25.52437, 30.9598, 40.0264, 53.39848", \
            "30.57734, 34.07631, 39.28063, 48.04361, 61.06379", \
            "43.78806, 47.03633, 51.94758, 60.32552, 72.89945" \
          );
        }
        fall_transition (syn_slew_load_5x5) {
          index_1 ("40, 75, 130, 220, 360");
          index_2 ("0.8, 2.1, 4.4, 8.7, 15.5");
          values ( \
            "11.52036, 16.68078, 24.88629, 39.4227, 61.85675", \
            "14.32905, 19.60132, 27.9376, 42.6458, 65.27895", \
            "18.1766, 23.3758, 31.62664, 46.22261, 68.72569", \
            "24.10767, 29.10918, 37.12892, 51.42127, 73.57245", \
            "33.08672, 37.83753, 45.5642, 59.47151, 81.17643" \
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.533;
      rise_capacitance : 0.533;
      rise_capacitance_range (0.412, 0.533);
      fall_capacitance : 0.478;
      fall_capacitance_range (0.391, 0.478);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.602;
      rise_capacitance : 0.571;
      rise_capacitance_range (0.447, 0.571);
      fall_capacitance : 0.602;
      fall_capacitance_range (0.463, 0.602);
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
      max_capacitance : 20;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (syn_slew_load_5x5) {
          index_1 ("6, 14, 33, 71, 150");
          index_2 ("0.35, 0.62, 1.07, 1.66, 2.4");
          values ( \
            "14.01372, 17.72604, 23.67668, 31.32387, 40.83772", \
            "17.06949, 21.18407, 27.6422, 35.81124, 45.86088", \
            "22.34928, 26.84865, 33.7922, 42.46042, 53.02257", \
            "30.62731, 35.28959, 42.43869, 51.31826, 62.09741", \
            "45.66728, 50.22594, 57.24432, 65.98947, 76.6306" \
          );
        }
        rise_transition (syn_slew_load_5x5) {
          index_1 ("6, 14, 33, 71, 150");
          index_2 ("0.35, 0.62, 1.07, 1.66, 2.4");
          values ( \
            "15.70435, 21.91751, 32.2017, 45.72622, 62.82046", \
            "18.06081, 24.67623, 35.4679, 49.51429, 67.14431", \
            "21.77609, 28.77629, 40.0534, 54.59896, 72.74149", \
            "27.09553, 34.25865, 45.7413, 60.49822, 78.85775", \
            "36.30134, 43.36084, 54.71277, 69.33526, 87.55678" \
          );
        }
        cell_fall (syn_slew_load_5x5) {
          index_1 ("6, 14, 33, 71, 150");
          index_2 ("0.35, 0.62, 1.07, 1.66, 2.4");
          values ( \
            "12.55513, 15.75652, 20.82181, 27.26825, 35.23342", \
            "15.13242, 18.73608, 24.30885, 31.27714, 39.77811", \
            "19.34175, 23.3302, 29.3884, 36.85587, 45.86934", \
            "25.59549, 29.74685, 36.01059, 43.68942, 52.91988", \
            "36.64366, 40.6914, 46.82443, 54.36883, 63.46128" \
          );
        }
        fall_transition (syn_slew_load_5x5) {
          index_1 ("6, 14, 33, 71, 150");
          index_2 ("0.35, 0.62, 1.07, 1.66, 2.4");
          values ( \
            "13.52407, 18.79605, 27.44934, 38.76196, 53.00336", \
            "15.6781, 21.35234, 30.51311, 42.34759, 57.12478", \
            "18.94049, 24.99952, 34.64572, 46.97938, 62.26908", \
            "23.40351, 29.62545, 39.47719, 52.0222, 67.5289", \
            "30.92047, 37.0388, 46.75982, 59.17041, 74.5391" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (syn_slew_load_5x5) {
          index_1 ("6, 14, 33, 71, 150");
          index_2 ("0.35, 0.62, 1.07, 1.66, 2.4");
          values ( \
            "17.3253, 21.5619, 28.3162, 36.96132, 47.68635", \
            "20.89913, 25.62544, 32.99755, 42.27797, 53.65528", \
            "26.99955, 32.1943, 40.15737, 50.04548, 62.0467", \
            "36.4585, 41.85158, 50.06486, 60.21028, 72.47568", \
            "53.54806, 58.815, 66.86915, 76.85092, 88.94831" \
          );
        }
        rise_transition (syn_slew_load_5x5) {
          index_1 ("6, 14, 33, 71, 150");
          index_2 ("0.35, 0.62, 1.07, 1.66, 2.4");
          values ( \
            "18.50316, 25.5213, 37.09557, 52.27773, 71.43401", \
            "21.28123, 28.78908, 40.98116, 56.79863, 76.60717", \
            "25.60134, 33.57763, 46.36067, 62.78583, 83.21829", \
            "31.69362, 39.86824, 52.9015, 69.58397, 90.2806", \
            "42.14431, 50.19279, 63.06691, 79.58573, 100.1144" \
          );
        }
        cell_fall (syn_slew_load_5x5) {
          index_1 ("6, 14, 33, 71, 150");
          index_2 ("0.35, 0.62, 1.07, 1.66, 2.4");
          values ( \
            "15.45469, 19.12301, 24.89259, 32.20218, 41.20471", \
            "18.48405, 22.64209, 29.02947, 36.97437, 46.62916", \
            "23.36637, 27.99284, 34.97118, 43.52378, 53.80249", \
            "30.5218, 35.34661, 42.57518, 51.38507, 61.92795", \
            "43.06898, 47.76765, 54.83707, 63.48332, 73.85819" \
          );
        }
        fall_transition (syn_slew_load_5x5) {
          index_1 ("6, 14, 33, 71, 150");
          index_2 ("0.35, 0.62, 1.07, 1.66, 2.4");
          values ( \
            "16.03839, 22.00971, 31.77002, 44.492, 60.47523", \
            "18.5861, 25.04714, 35.42525, 48.78254, 65.41804", \
            "22.39087, 29.32033, 40.28941, 54.25439, 71.51381", \
            "27.50859, 34.63639, 45.85568, 60.07797, 77.60156", \
            "36.0375, 43.03916, 54.09931, 68.15795, 85.51353" \
          );
        }
      }
    }
  }
  cell (OR2x2_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.655;
      rise_capacitance : 0.604;
      rise_capacitance_range (0.512, 0.604);
      fall_capacitance : 0.655;
      fall_capacitance_range (0.538, 0.655);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.588;
      rise_capacitance : 0.561;
      rise_capacitance_range (0.489, 0.561);
      fall_capacitance : 0.588;
      fall_capacitance_range (0.466, 0.588);
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "(A + B)";
      max_capacitance : 20;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (syn_load_slew_4x5) {
          index_1 ("0.5, 1.9, 5.3, 12.7");
          index_2 ("7, 19, 44, 96, 205");
          values ( \
            "20.45391, 23.10351, 26.93128, 33.18609, 44.89145", \
            "28.17261, 31.82823, 36.33653, 42.72189, 54.00255", \
            "45.59717, 50.63717, 56.08195, 62.64694, 73.34319", \
            "83.06021, 89.99075, 96.71443, 103.5247, 113.4229" \
          );
        }
        rise_transition (syn_load_slew_4x5) {
          index_1 ("0.5, 1.9, 5.3, 12.7");
          index_2 ("7, 19, 44, 96, 205");
          values ( \
            "16.86901, 18.91444, 21.56005, 25.49029, 32.57762", \
            "29.64652, 32.69797, 36.02412, 40.08489, 46.74753", \
            "60.35919, 64.79501, 69.05764, 73.29805, 79.37628", \
            "128.6796, 135.006, 140.5475, 145.0332, 150.3134" \
          );
        }
        cell_fall (syn_load_slew_4x5) {
          index_1 ("0.5, 1.9, 5.3, 12.7");
          index_2 ("7, 19, 44, 96, 205");
          values ( \
            "17.8571, 20.09333, 23.11225, 27.77657, 36.32222", \
            "24.54229, 27.78453, 31.48399, 36.27884, 44.39981", \
            "39.25208, 43.87869, 48.51463, 53.48912, 61.02567", \
            "70.41091, 76.92808, 82.84291, 88.06271, 94.80116" \
          );
        }
        fall_transition (syn_load_slew_4x5) {
          index_1 ("0.5, 1.9, 5.3, 12.7");
          index_2 ("7, 19, 44, 96, 205");
          values ( \
            "14.53061, 16.40116, 18.70457, 21.9619, 27.71243", \
            "25.40427, 28.28083, 31.26478, 34.65265, 39.97849", \
            "51.11604, 55.37698, 59.2974, 62.86491, 67.60634", \
            "107.8235, 113.975, 119.1743, 122.9871, 126.9304" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (syn_load_slew_4x5) {
          index_1 ("0.5, 1.9, 5.3, 12.7");
          index_2 ("7, 19, 44, 96, 205");
          values ( \
            "19.76999, 22.83372, 27.18108, 34.18505, 47.22427", \
            "27.37267, 31.658, 36.83173, 43.9942, 56.51773", \
            "43.88171, 49.84806, 56.15894, 63.53955, 75.35343", \
            "78.57587, 86.83789, 94.70171, 102.3802, 113.225" \
          );
        }
        rise_transition (syn_load_slew_4x5) {
          index_1 ("0.5, 1.9, 5.3, 12.7");
          index_2 ("7, 19, 44, 96, 205");
          values ( \
            "16.63647, 19.02495, 22.05109, 26.45699, 34.33489", \
            "28.73588, 32.34595, 36.19845, 40.76287, 48.12507", \
            "57.05657, 62.34766, 67.33732, 72.11986, 78.77242", \
            "119.1795, 126.7663, 133.3089, 138.3893, 144.0728" \
          );
        }
        cell_fall (syn_load_slew_4x5) {
          index_1 ("0.5, 1.9, 5.3, 12.7");
          index_2 ("7, 19, 44, 96, 205");
          values ( \
            "17.43262, 20.03434, 23.4777, 28.70405, 38.21184", \
            "24.11662, 27.93993, 32.20966, 37.59452, 46.58662", \
            "38.21253, 43.71686, 49.12375, 54.72673, 63.00918", \
            "67.30295, 75.10295, 82.06278, 87.96365, 95.27698" \
          );
        }
        fall_transition (syn_load_slew_4x5) {
          index_1 ("0.5, 1.9, 5.3, 12.7");
          index_2 ("7, 19, 44, 96, 205");
          values ( \
            "14.47132, 16.66434, 19.30801, 22.96185, 29.34568", \
            "24.87842, 28.29302, 31.76306, 35.57541, 41.44355", \
            "48.75386, 53.84949, 58.45668, 62.48716, 67.64565", \
            "100.5542, 107.9454, 114.1056, 118.4339, 122.6233" \
          );
        }
      }
    }
  }
}

/* Made-up library for the Icmil delay-calculator tests (tests/cases/calc_synthetic_gen.py). */
library (calc_synthetic_ns_pf) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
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
      capacitance : 0.00278;
      rise_capacitance : 0.00278;
      rise_capacitance_range (0.00231, 0.00278);
      fall_capacitance : 0.00249;
      fall_capacitance_range (0.00205, 0.00249);
      max_transition : 0.32;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (syn_slew_load_5x5) {
          index_1 ("0.04, 0.075, 0.13, 0.22, 0.36");
          index_2 ("0.0008, 0.0021, 0.0044, 0.0087, 0.0155");
          values ( \
            "0.01401683, 0.01804546, 0.02413027, 0.0345017, 0.05005786", \
            "0.01935079, 0.02349127, 0.02970684, 0.04025006, 0.05600532", \
            "0.0270082, 0.03107561, 0.03720576, 0.04763674, 0.06326193", \
            "0.03894401, 0.04281374, 0.04871278, 0.05884014, 0.07411343", \
            "0.05693836, 0.06055739, 0.06616336, 0.07590568, 0.09073271" \
          );
        }
        rise_transition (syn_slew_load_5x5) {
          index_1 ("0.04, 0.075, 0.13, 0.22, 0.36");
          index_2 ("0.0008, 0.0021, 0.0044, 0.0087, 0.0155");
          values ( \
            "0.01325973, 0.01910313, 0.02858837, 0.04563813, 0.07222263", \
            "0.01663532, 0.02259057, 0.03220657, 0.04942813, 0.07621174", \
            "0.02133814, 0.02722032, 0.0367509, 0.05386022, 0.08051375", \
            "0.02861722, 0.03430171, 0.04360118, 0.06040688, 0.08670851", \
            "0.03962011, 0.0450539, 0.0540603, 0.07048096, 0.09633634" \
          );
        }
        cell_fall (syn_slew_load_5x5) {
          index_1 ("0.04, 0.075, 0.13, 0.22, 0.36");
          index_2 ("0.0008, 0.0021, 0.0044, 0.0087, 0.0155");
          values ( \
            "0.01219784, 0.01585572, 0.02124582, 0.03025285, 0.0435559", \
            "0.01619186, 0.01996159, 0.02548245, 0.03466128, 0.04816344", \
            "0.02182771, 0.02552437, 0.0309598, 0.0400264, 0.05339848", \
            "0.03057734, 0.03407631, 0.03928063, 0.04804361, 0.06106379", \
            "0.04378806, 0.04703633, 0.05194758, 0.06032552, 0.07289945" \
          );
        }
        fall_transition (syn_slew_load_5x5) {
          index_1 ("0.04, 0.075, 0.13, 0.22, 0.36");
          index_2 ("0.0008, 0.0021, 0.0044, 0.0087, 0.0155");
          values ( \
            "0.01152036, 0.01668078, 0.02488629, 0.0394227, 0.06185675", \
            "0.01432905, 0.01960132, 0.0279376, 0.0426458, 0.06527895", \
            "0.0181766, 0.0233758, 0.03162664, 0.04622261, 0.06872569", \
            "0.02410767, 0.02910918, 0.03712892, 0.05142127, 0.07357245", \
            "0.03308672, 0.03783753, 0.0455642, 0.05947151, 0.08117643" \
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.000533;
      rise_capacitance : 0.000533;
      rise_capacitance_range (0.000412, 0.000533);
      fall_capacitance : 0.000478;
      fall_capacitance_range (0.000391, 0.000478);
      max_transition : 0.32;
    }
    pin (B) {
      direction : input;
      capacitance : 0.000602;
      rise_capacitance : 0.000571;
      rise_capacitance_range (0.000447, 0.000571);
      fall_capacitance : 0.000602;
      fall_capacitance_range (0.000463, 0.000602);
      max_transition : 0.32;
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (syn_slew_load_5x5) {
          index_1 ("0.006, 0.014, 0.033, 0.071, 0.15");
          index_2 ("0.00035, 0.00062, 0.00107, 0.00166, 0.0024");
          values ( \
            "0.01401372, 0.01772604, 0.02367668, 0.03132387, 0.04083772", \
            "0.01706949, 0.02118407, 0.0276422, 0.03581124, 0.04586088", \
            "0.02234928, 0.02684865, 0.0337922, 0.04246042, 0.05302257", \
            "0.03062731, 0.03528959, 0.04243869, 0.05131826, 0.06209741", \
            "0.04566728, 0.05022594, 0.05724432, 0.06598947, 0.0766306" \
          );
        }
        rise_transition (syn_slew_load_5x5) {
          index_1 ("0.006, 0.014, 0.033, 0.071, 0.15");
          index_2 ("0.00035, 0.00062, 0.00107, 0.00166, 0.0024");
          values ( \
            "0.01570435, 0.02191751, 0.0322017, 0.04572622, 0.06282046", \
            "0.01806081, 0.02467623, 0.0354679, 0.04951429, 0.06714431", \
            "0.02177609, 0.02877629, 0.0400534, 0.05459896, 0.07274149", \
            "0.02709553, 0.03425865, 0.0457413, 0.06049822, 0.07885775", \
            "0.03630134, 0.04336084, 0.05471277, 0.06933526, 0.08755678" \
          );
        }
        cell_fall (syn_slew_load_5x5) {
          index_1 ("0.006, 0.014, 0.033, 0.071, 0.15");
          index_2 ("0.00035, 0.00062, 0.00107, 0.00166, 0.0024");
          values ( \
            "0.01255513, 0.01575652, 0.02082181, 0.02726825, 0.03523342", \
            "0.01513242, 0.01873608, 0.02430885, 0.03127714, 0.03977811", \
            "0.01934175, 0.0233302, 0.0293884, 0.03685587, 0.04586934", \
            "0.02559549, 0.02974685, 0.03601059, 0.04368942, 0.05291988", \
            "0.03664366, 0.0406914, 0.04682443, 0.05436883, 0.06346128" \
          );
        }
        fall_transition (syn_slew_load_5x5) {
          index_1 ("0.006, 0.014, 0.033, 0.071, 0.15");
          index_2 ("0.00035, 0.00062, 0.00107, 0.00166, 0.0024");
          values ( \
            "0.01352407, 0.01879605, 0.02744934, 0.03876196, 0.05300336", \
            "0.0156781, 0.02135234, 0.03051311, 0.04234759, 0.05712478", \
            "0.01894049, 0.02499952, 0.03464572, 0.04697938, 0.06226908", \
            "0.02340351, 0.02962545, 0.03947719, 0.0520222, 0.0675289", \
            "0.03092047, 0.0370388, 0.04675982, 0.05917041, 0.0745391" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (syn_slew_load_5x5) {
          index_1 ("0.006, 0.014, 0.033, 0.071, 0.15");
          index_2 ("0.00035, 0.00062, 0.00107, 0.00166, 0.0024");
          values ( \
            "0.0173253, 0.0215619, 0.0283162, 0.03696132, 0.04768635", \
            "0.02089913, 0.02562544, 0.03299755, 0.04227797, 0.05365528", \
            "0.02699955, 0.0321943, 0.04015737, 0.05004548, 0.0620467", \
            "0.0364585, 0.04185158, 0.05006486, 0.06021028, 0.07247568", \
            "0.05354806, 0.058815, 0.06686915, 0.07685092, 0.08894831" \
          );
        }
        rise_transition (syn_slew_load_5x5) {
          index_1 ("0.006, 0.014, 0.033, 0.071, 0.15");
          index_2 ("0.00035, 0.00062, 0.00107, 0.00166, 0.0024");
          values ( \
            "0.01850316, 0.0255213, 0.03709557, 0.05227773, 0.07143401", \
            "0.02128123, 0.02878908, 0.04098116, 0.05679863, 0.07660717", \
            "0.02560134, 0.03357763, 0.04636067, 0.06278583, 0.08321829", \
            "0.03169362, 0.03986824, 0.0529015, 0.06958397, 0.0902806", \
            "0.04214431, 0.05019279, 0.06306691, 0.07958573, 0.1001144" \
          );
        }
        cell_fall (syn_slew_load_5x5) {
          index_1 ("0.006, 0.014, 0.033, 0.071, 0.15");
          index_2 ("0.00035, 0.00062, 0.00107, 0.00166, 0.0024");
          values ( \
            "0.01545469, 0.01912301, 0.02489259, 0.03220218, 0.04120471", \
            "0.01848405, 0.02264209, 0.02902947, 0.03697437, 0.04662916", \
            "0.02336637, 0.02799284, 0.03497118, 0.04352378, 0.05380249", \
            "0.0305218, 0.03534661, 0.04257518, 0.05138507, 0.06192795", \
            "0.04306898, 0.04776765, 0.05483707, 0.06348332, 0.07385819" \
          );
        }
        fall_transition (syn_slew_load_5x5) {
          index_1 ("0.006, 0.014, 0.033, 0.071, 0.15");
          index_2 ("0.00035, 0.00062, 0.00107, 0.00166, 0.0024");
          values ( \
            "0.01603839, 0.02200971, 0.03177002, 0.044492, 0.06047523", \
            "0.0185861, 0.02504714, 0.03542525, 0.04878254, 0.06541804", \
            "0.02239087, 0.02932033, 0.04028941, 0.05425439, 0.07151381", \
            "0.02750859, 0.03463639, 0.04585568, 0.06007797, 0.07760156", \
            "0.0360375, 0.04303916, 0.05409931, 0.06815795, 0.08551353" \
          );
        }
      }
    }
  }
  cell (OR2x2_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.000655;
      rise_capacitance : 0.000604;
      rise_capacitance_range (0.000512, 0.000604);
      fall_capacitance : 0.000655;
      fall_capacitance_range (0.000538, 0.000655);
      max_transition : 0.32;
    }
    pin (B) {
      direction : input;
      capacitance : 0.000588;
      rise_capacitance : 0.000561;
      rise_capacitance_range (0.000489, 0.000561);
      fall_capacitance : 0.000588;
      fall_capacitance_range (0.000466, 0.000588);
      max_transition : 0.32;
    }
    pin (Y) {
      direction : output;
      function : "(A + B)";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (syn_load_slew_4x5) {
          index_1 ("0.0005, 0.0019, 0.0053, 0.0127");
          index_2 ("0.007, 0.019, 0.044, 0.096, 0.205");
          values ( \
            "0.02045391, 0.02310351, 0.02693128, 0.03318609, 0.04489145", \
            "0.02817261, 0.03182823, 0.03633653, 0.04272189, 0.05400255", \
            "0.04559717, 0.05063717, 0.05608195, 0.06264694, 0.07334319", \
            "0.08306021, 0.08999075, 0.09671443, 0.1035247, 0.1134229" \
          );
        }
        rise_transition (syn_load_slew_4x5) {
          index_1 ("0.0005, 0.0019, 0.0053, 0.0127");
          index_2 ("0.007, 0.019, 0.044, 0.096, 0.205");
          values ( \
            "0.01686901, 0.01891444, 0.02156005, 0.02549029, 0.03257762", \
            "0.02964652, 0.03269797, 0.03602412, 0.04008489, 0.04674753", \
            "0.06035919, 0.06479501, 0.06905764, 0.07329805, 0.07937628", \
            "0.1286796, 0.135006, 0.1405475, 0.1450332, 0.1503134" \
          );
        }
        cell_fall (syn_load_slew_4x5) {
          index_1 ("0.0005, 0.0019, 0.0053, 0.0127");
          index_2 ("0.007, 0.019, 0.044, 0.096, 0.205");
          values ( \
            "0.0178571, 0.02009333, 0.02311225, 0.02777657, 0.03632222", \
            "0.02454229, 0.02778453, 0.03148399, 0.03627884, 0.04439981", \
            "0.03925208, 0.04387869, 0.04851463, 0.05348912, 0.06102567", \
            "0.07041091, 0.07692808, 0.08284291, 0.08806271, 0.09480116" \
          );
        }
        fall_transition (syn_load_slew_4x5) {
          index_1 ("0.0005, 0.0019, 0.0053, 0.0127");
          index_2 ("0.007, 0.019, 0.044, 0.096, 0.205");
          values ( \
            "0.01453061, 0.01640116, 0.01870457, 0.0219619, 0.02771243", \
            "0.02540427, 0.02828083, 0.03126478, 0.03465265, 0.03997849", \
            "0.05111604, 0.05537698, 0.0592974, 0.06286491, 0.06760634", \
            "0.1078235, 0.113975, 0.1191743, 0.1229871, 0.1269304" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (syn_load_slew_4x5) {
          index_1 ("0.0005, 0.0019, 0.0053, 0.0127");
          index_2 ("0.007, 0.019, 0.044, 0.096, 0.205");
          values ( \
            "0.01976999, 0.02283372, 0.02718108, 0.03418505, 0.04722427", \
            "0.02737267, 0.031658, 0.03683173, 0.0439942, 0.05651773", \
            "0.04388171, 0.04984806, 0.05615894, 0.06353955, 0.07535343", \
            "0.07857587, 0.08683789, 0.09470171, 0.1023802, 0.113225" \
          );
        }
        rise_transition (syn_load_slew_4x5) {
          index_1 ("0.0005, 0.0019, 0.0053, 0.0127");
          index_2 ("0.007, 0.019, 0.044, 0.096, 0.205");
          values ( \
            "0.01663647, 0.01902495, 0.02205109, 0.02645699, 0.03433489", \
            "0.02873588, 0.03234595, 0.03619845, 0.04076287, 0.04812507", \
            "0.05705657, 0.06234766, 0.06733732, 0.07211986, 0.07877242", \
            "0.1191795, 0.1267663, 0.1333089, 0.1383893, 0.1440728" \
          );
        }
        cell_fall (syn_load_slew_4x5) {
          index_1 ("0.0005, 0.0019, 0.0053, 0.0127");
          index_2 ("0.007, 0.019, 0.044, 0.096, 0.205");
          values ( \
            "0.01743262, 0.02003434, 0.0234777, 0.02870405, 0.03821184", \
            "0.02411662, 0.02793993, 0.03220966, 0.03759452, 0.04658662", \
            "0.03821253, 0.04371686, 0.04912375, 0.05472673, 0.06300918", \
            "0.06730295, 0.07510295, 0.08206278, 0.08796365, 0.09527698" \
          );
        }
        fall_transition (syn_load_slew_4x5) {
          index_1 ("0.0005, 0.0019, 0.0053, 0.0127");
          index_2 ("0.007, 0.019, 0.044, 0.096, 0.205");
          values ( \
            "0.01447132, 0.01666434, 0.01930801, 0.02296185, 0.02934568", \
            "0.02487842, 0.02829302, 0.03176306, 0.03557541, 0.04144355", \
            "0.04875386, 0.05384949, 0.05845668, 0.06248716, 0.06764565", \
            "0.1005542, 0.1079454, 0.1141056, 0.1184339, 0.1226233" \
          );
        }
      }
    }
  }
}

library (ref_small_TT_plain) {
  /* every number below from icmil.reference ngspice runs (tests/cases/ref_make_liberty.py) */
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  nom_voltage : 0.7;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  lu_table_template (ref_tmpl_NAND2xp5_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
    index_2 ("0.500000, 1.000000, 2.000000, 4.000000");
  }
  lu_table_template (ref_tmpl_INVx8_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
    index_2 ("2.000000, 4.000000, 8.000000, 16.000000");
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.265215;
      rise_capacitance : 0.265215;
      rise_capacitance_range (0.216034, 0.265215);
      fall_capacitance : 0.235874;
      fall_capacitance_range (0.206808, 0.235874);
    }
    pin (B) {
      direction : input;
      capacitance : 0.249779;
      rise_capacitance : 0.236476;
      rise_capacitance_range (0.137758, 0.236476);
      fall_capacitance : 0.249779;
      fall_capacitance_range (0.138437, 0.249779);
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ref_tmpl_NAND2xp5_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("0.500000, 1.000000, 2.000000, 4.000000");
          values ( \
            "8.431302, 11.543377, 17.672726, 29.838565", \
            "11.533962, 14.731169, 20.873300, 33.058355", \
            "16.266771, 20.678074, 27.320097, 39.524163", \
            "22.907949, 29.333873, 38.794448, 52.481509");
        }
        rise_transition (ref_tmpl_NAND2xp5_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("0.500000, 1.000000, 2.000000, 4.000000");
          values ( \
            "9.419133, 15.709425, 28.753278, 55.179835", \
            "11.278067, 17.041673, 29.373411, 55.210413", \
            "15.899859, 21.184495, 32.422334, 56.771331", \
            "23.249291, 30.274573, 41.082608, 63.256557");
        }
        cell_fall (ref_tmpl_NAND2xp5_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("0.500000, 1.000000, 2.000000, 4.000000");
          values ( \
            "7.404140, 10.469186, 16.521140, 28.556885", \
            "9.332713, 12.712234, 18.791627, 30.849529", \
            "12.217220, 16.405819, 23.247821, 35.407449", \
            "16.063292, 21.867571, 30.533894, 44.326476");
        }
        fall_transition (ref_tmpl_NAND2xp5_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("0.500000, 1.000000, 2.000000, 4.000000");
          values ( \
            "8.135442, 14.136187, 26.362187, 51.140632", \
            "9.367174, 15.030177, 26.893184, 51.247794", \
            "12.299272, 17.917135, 28.963921, 52.442870", \
            "17.636581, 23.902858, 35.102190, 56.941579");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ref_tmpl_NAND2xp5_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("0.500000, 1.000000, 2.000000, 4.000000");
          values ( \
            "7.550916, 10.721142, 16.911878, 29.122226", \
            "10.417992, 13.843808, 20.049051, 32.297837", \
            "14.553635, 19.448257, 26.422055, 38.696228", \
            "20.300568, 27.442709, 37.488043, 51.573841");
        }
        rise_transition (ref_tmpl_NAND2xp5_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("0.500000, 1.000000, 2.000000, 4.000000");
          values ( \
            "8.374531, 14.583664, 27.615276, 54.027230", \
            "10.446827, 16.017972, 28.240020, 54.049122", \
            "15.152253, 20.385573, 31.399750, 55.621246", \
            "22.224098, 29.496690, 40.291044, 62.222981");
        }
        cell_fall (ref_tmpl_NAND2xp5_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("0.500000, 1.000000, 2.000000, 4.000000");
          values ( \
            "7.250435, 10.338955, 16.412550, 28.462935", \
            "9.709181, 13.213296, 19.300882, 31.371457", \
            "13.049410, 17.984376, 25.140352, 37.225892", \
            "17.395925, 24.420434, 34.522669, 48.972036");
        }
        fall_transition (ref_tmpl_NAND2xp5_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("0.500000, 1.000000, 2.000000, 4.000000");
          values ( \
            "8.441502, 14.223531, 26.353954, 51.140883", \
            "10.507910, 15.746188, 27.138627, 51.210952", \
            "14.461824, 20.012276, 30.414710, 53.005828", \
            "20.519405, 27.662128, 38.992446, 59.786604");
        }
      }
    }
  }
  cell (INVx8_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 2.734317;
      rise_capacitance : 2.734317;
      fall_capacitance : 2.716081;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ref_tmpl_INVx8_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("2.000000, 4.000000, 8.000000, 16.000000");
          values ( \
            "4.722594, 6.079950, 8.183961, 12.300537", \
            "6.461291, 8.432064, 11.252808, 15.485427", \
            "8.792624, 11.692615, 15.824289, 21.593051", \
            "11.866397, 16.044637, 22.115393, 30.593034");
        }
        rise_transition (ref_tmpl_INVx8_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("2.000000, 4.000000, 8.000000, 16.000000");
          values ( \
            "4.484573, 6.204393, 10.105814, 18.494508", \
            "6.682293, 8.693912, 12.052392, 19.741667", \
            "9.846088, 12.715664, 16.923683, 23.783891", \
            "14.558787, 18.771965, 24.796404, 33.390363");
        }
        cell_fall (ref_tmpl_INVx8_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("2.000000, 4.000000, 8.000000, 16.000000");
          values ( \
            "4.275312, 5.534106, 7.392055, 10.857388", \
            "5.792817, 7.603909, 10.212817, 13.974777", \
            "7.834344, 10.458922, 14.238978, 19.563502", \
            "10.495310, 14.270768, 19.757811, 27.496294");
        }
        fall_transition (ref_tmpl_INVx8_ASAP7_75t_R) {
          index_1 ("10.000000, 20.000000, 40.000000, 80.000000");
          index_2 ("2.000000, 4.000000, 8.000000, 16.000000");
          values ( \
            "3.835661, 5.121142, 8.084273, 14.518300", \
            "5.546224, 7.300003, 10.049351, 15.883252", \
            "8.339404, 10.716094, 14.320620, 19.952533", \
            "12.783494, 16.153174, 21.093158, 28.415456");
        }
      }
    }
  }
}

library (pincap_stub_fa_TT) {
  /* Input of tests/test_gate_pincap.py (the two-output stub): the pin values are those the
     test's stub reference (FA_CAPS there) gives at this library's conditions; the timing values
     are placeholders that the pin-capacitance gate does not judge (it reads only their axes).
     One arc without when per input pin and output (the gate reads only the axes and the arcs'
     presence). */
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
  lu_table_template (tmpl_fa) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40, 80");
    index_2 ("0.72, 1.44, 2.88, 5.76");
  }
  cell (STUBFA) {
    pin (A) {
      direction : input;
      capacitance : 0.990000;
      rise_capacitance : 0.990000;
      rise_capacitance_range (0.900000, 0.990000);
      fall_capacitance : 0.900000;
      fall_capacitance_range (0.810000, 0.900000);
    }
    pin (B) {
      direction : input;
      capacitance : 1.090000;
      rise_capacitance : 1.090000;
      rise_capacitance_range (1.000000, 1.090000);
      fall_capacitance : 1.000000;
      fall_capacitance_range (0.910000, 1.000000);
    }
    pin (CI) {
      direction : input;
      capacitance : 0.790000;
      rise_capacitance : 0.790000;
      rise_capacitance_range (0.700000, 0.790000);
      fall_capacitance : 0.700000;
      fall_capacitance_range (0.610000, 0.700000);
    }
    pin (CON) {
      direction : output;
      function : "(!A & !B) | (!A & !CI) | (!B & !CI)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        rise_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        cell_fall (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        fall_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        rise_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        cell_fall (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        fall_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        rise_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        cell_fall (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        fall_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
      }
    }
    pin (SN) {
      direction : output;
      function : "!(A ^ B ^ CI)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        rise_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        cell_fall (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        fall_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        rise_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        cell_fall (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        fall_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        rise_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        cell_fall (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        fall_transition (tmpl_fa) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.72, 1.44, 2.88, 5.76");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
      }
    }
  }
}

library (pincap_stub_TT) {
  /* Input of tests/test_gate_pincap.py: the pin values are those the test's stub reference
     (FAKE_CAPS there) gives at this library's conditions; the timing values are placeholders
     that the pin-capacitance gate does not judge (it reads only their axes). STUBXOR2's
     template names the load first. */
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
  lu_table_template (tmpl_slew_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40, 80");
    index_2 ("0.5, 1, 2, 4");
  }
  lu_table_template (tmpl_load_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 4, 8");
    index_2 ("5, 20, 80, 320");
  }
  lu_table_template (tmpl_slew_load_inv) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40, 80");
    index_2 ("2, 4, 8, 16");
  }
  cell (STUBNAND2) {
    pin (A) {
      direction : input;
      capacitance : 0.500000;
      rise_capacitance : 0.500000;
      rise_capacitance_range (0.400000, 0.500000);
      fall_capacitance : 0.450000;
      fall_capacitance_range (0.380000, 0.450000);
    }
    pin (B) {
      direction : input;
      capacitance : 0.550000;
      rise_capacitance : 0.520000;
      rise_capacitance_range (0.300000, 0.520000);
      fall_capacitance : 0.550000;
      fall_capacitance_range (0.290000, 0.550000);
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_slew_load) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.5, 1, 2, 4");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        rise_transition (tmpl_slew_load) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.5, 1, 2, 4");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        cell_fall (tmpl_slew_load) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.5, 1, 2, 4");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        fall_transition (tmpl_slew_load) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.5, 1, 2, 4");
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
        cell_rise (tmpl_slew_load) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.5, 1, 2, 4");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        rise_transition (tmpl_slew_load) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.5, 1, 2, 4");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        cell_fall (tmpl_slew_load) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.5, 1, 2, 4");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        fall_transition (tmpl_slew_load) {
          index_1 ("10, 20, 40, 80");
          index_2 ("0.5, 1, 2, 4");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
      }
    }
  }
  cell (STUBXOR2) {
    pin (A) {
      direction : input;
      capacitance : 0.700000;
      rise_capacitance : 0.700000;
      rise_capacitance_range (0.600000, 0.700000);
      fall_capacitance : 0.660000;
      fall_capacitance_range (0.580000, 0.660000);
    }
    pin (B) {
      direction : input;
      capacitance : 0.640000;
      rise_capacitance : 0.620000;
      rise_capacitance_range (0.570000, 0.620000);
      fall_capacitance : 0.640000;
      fall_capacitance_range (0.590000, 0.640000);
    }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tmpl_load_slew) {
          index_1 ("1, 2, 4, 8");
          index_2 ("5, 20, 80, 320");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        rise_transition (tmpl_load_slew) {
          index_1 ("1, 2, 4, 8");
          index_2 ("5, 20, 80, 320");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        cell_fall (tmpl_load_slew) {
          index_1 ("1, 2, 4, 8");
          index_2 ("5, 20, 80, 320");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        fall_transition (tmpl_load_slew) {
          index_1 ("1, 2, 4, 8");
          index_2 ("5, 20, 80, 320");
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
        cell_rise (tmpl_load_slew) {
          index_1 ("1, 2, 4, 8");
          index_2 ("5, 20, 80, 320");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        rise_transition (tmpl_load_slew) {
          index_1 ("1, 2, 4, 8");
          index_2 ("5, 20, 80, 320");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        cell_fall (tmpl_load_slew) {
          index_1 ("1, 2, 4, 8");
          index_2 ("5, 20, 80, 320");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        fall_transition (tmpl_load_slew) {
          index_1 ("1, 2, 4, 8");
          index_2 ("5, 20, 80, 320");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
      }
    }
  }
  cell (STUBINV) {
    pin (A) {
      direction : input;
      capacitance : 2.400000;
      rise_capacitance : 2.400000;
      fall_capacitance : 2.300000;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_slew_load_inv) {
          index_1 ("10, 20, 40, 80");
          index_2 ("2, 4, 8, 16");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        rise_transition (tmpl_slew_load_inv) {
          index_1 ("10, 20, 40, 80");
          index_2 ("2, 4, 8, 16");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        cell_fall (tmpl_slew_load_inv) {
          index_1 ("10, 20, 40, 80");
          index_2 ("2, 4, 8, 16");
          values ( \
            "2.0, 3.0, 4.0, 5.0", \
            "4.0, 6.0, 8.0, 10.0", \
            "6.0, 9.0, 12.0, 15.0", \
            "8.0, 12.0, 16.0, 20.0");
        }
        fall_transition (tmpl_slew_load_inv) {
          index_1 ("10, 20, 40, 80");
          index_2 ("2, 4, 8, 16");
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

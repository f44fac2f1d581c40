/* A cut of the tt library: one ANT cell with one constraint group of each edge. */
library (usher_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.01, 0.1, 0.3");
  }
  cell (ANT_BUF_X1) {
    area : 19.3536;
    pin (CLK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.49019;
      min_pulse_width_low : 0.38664;
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 0.3");
          values ("-0.01606, 0.00252, -0.01677", \
                  "-0.02193, -0.0127, -0.03776", \
                  "0.10937, 0.1714, 0.13467");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 0.3");
          values ("-0.02606, -0.04526, -0.07748", \
                  "-0.05506, -0.06676, -0.09346", \
                  "-0.07329, -0.05657, -0.09119");
        }
      }
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00914;
    }
  }
}

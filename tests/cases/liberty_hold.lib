/* flip-flop constraints in the layout of the kit's fast library */
library (hold_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (CONSTRAINT_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 1.2");
    index_2 ("0.02, 0.5, 2.5");
  }
  cell (sg13g2_dfrbp_1) {
    area : 48.98;
    pin (CLK) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (CONSTRAINT_2x3) {
          values ("0.9, 0.9, 0.9", "0.9, 0.9, 0.9");
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x3) {
          values ("0.41, 0.33, 0.28", "0.52, 0.47, 0.44");
        }
        fall_constraint (CONSTRAINT_2x3) {
          values ("0.61, 0.53, 0.48", "0.72, 0.67, 0.64");
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 1.2");
          index_2 ("0.02, 0.5, 2.5");
          values ( \
            "-0.039, -0.0002, 0.053", \
            "-0.186, -0.158, -0.106" \
          );
        }
        fall_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 1.2");
          index_2 ("0.02, 0.5, 2.5");
          values ( \
            "-0.022, 0.057, 0.156", \
            "-0.207, -0.153, -0.055" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x3) {
          values ("0.81, 0.81, 0.81", "0.81, 0.81, 0.81");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x3) {
          values ("0.77, 0.77, 0.77", "0.77, 0.77, 0.77");
        }
      }
    }
  }
  cell (sg13g2_dfrbp_2) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x3) {
          values ("0.99, 0.99, 0.99", "0.99, 0.99, 0.99");
        }
      }
    }
  }
}

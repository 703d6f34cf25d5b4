/* ----------------------------------------------------------------------------
   dff_1_grid.lib    Flip-flop axes for the grid-range tests
   ---------------------------------------------------------------------------- */
/* Each axis has ends of its own, so a pin judged against the wrong axis shows. */
library (uxel5v_case_tt_025C_5v00) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.5, 5");
    index_2 ("0, 0.02, 0.2");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.2, 0.5, 3");
    index_2 ("0.1, 0.5, 4");
  }
  lu_table_template (pulse_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.5, 9");
  }
  cell (uxel5v__dff_1) {
    area : 78.144;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.6, 0.7, 1.2");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.4, 0.5, 1.5", "0.4, 0.5, 1.5", "0.4, 0.5, 1.5");
        }
        fall_constraint (constraint_3x3) {
          values ("0.4, 0.5, 1.5", "0.4, 0.5, 1.5", "0.4, 0.5, 1.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.1, 0.1, 0.2", "0.1, 0.1, 0.2", "0.1, 0.1, 0.2");
        }
        fall_constraint (constraint_3x3) {
          values ("0.1, 0.1, 0.2", "0.1, 0.1, 0.2", "0.1, 0.1, 0.2");
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.4, 0.5, 1.5", "0.4, 0.5, 1.5", "0.4, 0.5, 1.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          values ("0.1, 0.1, 0.2", "0.1, 0.1, 0.2", "0.1, 0.1, 0.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.8, 0.9, 2.0", "0.8, 0.9, 2.0", "0.8, 0.9, 2.0");
        }
        rise_transition (delay_3x3) {
          values ("0.2, 0.3, 1.8", "0.2, 0.3, 1.8", "0.2, 0.3, 1.8");
        }
        cell_fall (delay_3x3) {
          values ("0.8, 0.9, 2.0", "0.8, 0.9, 2.0", "0.8, 0.9, 2.0");
        }
        fall_transition (delay_3x3) {
          values ("0.2, 0.3, 1.8", "0.2, 0.3, 1.8", "0.2, 0.3, 1.8");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.8, 0.9, 2.0", "0.8, 0.9, 2.0", "0.8, 0.9, 2.0");
        }
        cell_fall (delay_3x3) {
          values ("0.8, 0.9, 2.0", "0.8, 0.9, 2.0", "0.8, 0.9, 2.0");
        }
      }
    }
  }
}

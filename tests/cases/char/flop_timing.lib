library (flop_timing) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("25, 75");
    index_2 ("0.5, 4");
  }
  lu_table_template (constraint_0) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("25, 750");
    index_2 ("25, 750");
  }
  cell (alrow__dfxtp_1) {
    pin (CK) {
      direction : input;
    }
    pin (D) {
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_0) {
          values ("18450, 19224", "19055, 19829");
        }
        fall_constraint (constraint_0) {
          values ("23189, 23576", "23289, 23676");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_0) {
          values ("100, 617", "-403, 201");
        }
        fall_constraint (constraint_0) {
          values ("-17240, -14143", "-17442, -14474");
        }
      }
    }
    pin (Q) {
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_0) {
          values ("5707, 6176", "5323, 8569");
        }
        cell_fall (delay_0) {
          values ("11919, 12310", "11990, 12380");
        }
      }
    }
  }
}

/* Test case for tests/test_datasheet.py: two gates and a flop with small tables, in ps, pF and nW. */
library (case_tt_025C_0v50) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 0.5;
  operating_conditions (tt_025C_0v50) {
    process : 1;
    voltage : 0.5;
    temperature : 25;
  }
  default_operating_conditions : tt_025C_0v50;
  lu_table_template (delay_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 30, 100, 1000");
    index_2 ("0.001, 0.004, 0.016");
  }
  power_lut_template (energy_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 30, 100, 1000");
    index_2 ("0.001, 0.004, 0.016");
  }
  lu_table_template (delay_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100, 1000");
    index_2 ("0.001, 0.003, 0.016");
  }
  power_lut_template (energy_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100, 1000");
    index_2 ("0.001, 0.003, 0.016");
  }
  lu_table_template (delay_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 60, 200, 2000");
    index_2 ("0.001, 0.004, 0.016");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 60, 200, 2000");
    index_2 ("0.001, 0.004, 0.016");
  }
  lu_table_template (constraint_0) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 100, 1000");
    index_2 ("20, 60, 200, 2000");
  }
  lu_table_template (pulse_0) {
    variable_1 : related_pin_transition;
    index_1 ("20");
  }
  power_lut_template (pin_energy_0) {
    variable_1 : input_transition_time;
    index_1 ("20, 60, 200, 2000");
  }
  power_lut_template (pin_energy_1) {
    variable_1 : input_transition_time;
    index_1 ("10, 100, 1000");
  }
  cell (alrow__inv_1) {
    area : 5.6304;
    cell_leakage_power : 0.0421;
    leakage_power () {
      when : "!A";
      value : 0.0031;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0421;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0022;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0023;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_0) {
          index_1 ("10, 30, 100, 1000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "1100, 1200, 1300", \
            "2100, 2200, 2300", \
            "3100, 3200, 3300", \
            "4100, 4200, 4300" \
          );
        }
        rise_transition (delay_0) {
          index_1 ("10, 30, 100, 1000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "1500, 1600, 1700", \
            "2500, 2600, 2700", \
            "3500, 3600, 3700", \
            "4500, 4600, 4700" \
          );
        }
        cell_fall (delay_0) {
          index_1 ("10, 30, 100, 1000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "510, 520, 530", \
            "610, 620, 630", \
            "710, 720, 730", \
            "810, 820, 830" \
          );
        }
        fall_transition (delay_0) {
          index_1 ("10, 30, 100, 1000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "410, 420, 430", \
            "440, 450, 460", \
            "470, 480, 490", \
            "500, 510, 520" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (energy_0) {
          index_1 ("10, 30, 100, 1000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.00111, 0.00112, 0.00113", \
            "0.00121, 0.00122, 0.00123", \
            "0.00211, 0.00213, 0.00215", \
            "0.00311, 0.00312, 0.00313" \
          );
        }
        fall_power (energy_0) {
          index_1 ("10, 30, 100, 1000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.00031, 0.00032, 0.00033", \
            "0.00041, 0.00042, 0.00043", \
            "0.00051, 0.00052, 0.00053", \
            "0.00061, 0.00062, 0.00063" \
          );
        }
      }
    }
  }
  cell (alrow__nand2_1) {
    area : 9.384;
    cell_leakage_power : 0.008;
    leakage_power () {
      when : "!A&!B";
      value : 0.001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.002;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.003;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 0.008;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00245;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0025;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00265;
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0027;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_1) {
          index_1 ("10, 100, 1000");
          index_2 ("0.001, 0.003, 0.016");
          values ( \
            "2000, 2100, 2200", \
            "3000, 3100, 3200", \
            "4000, 4100, 4200" \
          );
        }
        rise_transition (delay_1) {
          index_1 ("10, 100, 1000");
          index_2 ("0.001, 0.003, 0.016");
          values ( \
            "2500, 2600, 2700", \
            "3500, 3600, 3700", \
            "4500, 4600, 4700" \
          );
        }
        cell_fall (delay_1) {
          index_1 ("10, 100, 1000");
          index_2 ("0.001, 0.003, 0.016");
          values ( \
            "900, 910, 920", \
            "1000, 1010, 1020", \
            "1100, 1110, 1120" \
          );
        }
        fall_transition (delay_1) {
          index_1 ("10, 100, 1000");
          index_2 ("0.001, 0.003, 0.016");
          values ( \
            "600, 610, 620", \
            "700, 710, 720", \
            "800, 810, 820" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (energy_1) {
          index_1 ("10, 100, 1000");
          index_2 ("0.001, 0.003, 0.016");
          values ( \
            "0.0041, 0.0042, 0.0043", \
            "0.0051, 0.0052, 0.0053", \
            "0.0061, 0.0062, 0.0063" \
          );
        }
        fall_power (energy_1) {
          index_1 ("10, 100, 1000");
          index_2 ("0.001, 0.003, 0.016");
          values ( \
            "0.0007, 0.0008, 0.0009", \
            "0.0017, 0.0018, 0.0019", \
            "0.0027, 0.0028, 0.0029" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_1) {
          values ( \
            "2050, 2150, 2250", \
            "3050, 3150, 3250", \
            "4050, 4150, 4250" \
          );
        }
        rise_transition (delay_1) {
          values ( \
            "2550, 2650, 2750", \
            "3550, 3650, 3750", \
            "4550, 4650, 4750" \
          );
        }
        cell_fall (delay_1) {
          values ( \
            "950, 960, 970", \
            "1050, 1060, 1070", \
            "1150, 1160, 1170" \
          );
        }
        fall_transition (delay_1) {
          values ( \
            "650, 660, 670", \
            "750, 760, 770", \
            "850, 860, 870" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (energy_1) {
          values ( \
            "0.0042, 0.0043, 0.0044", \
            "0.0052, 0.0053, 0.0054", \
            "0.0062, 0.0063, 0.0064" \
          );
        }
        fall_power (energy_1) {
          values ( \
            "0.0008, 0.0009, 0.001", \
            "0.0018, 0.0019, 0.002", \
            "0.0028, 0.0029, 0.003" \
          );
        }
      }
    }
  }
  cell (alrow__dfxtp_1) {
    area : 15.0144;
    cell_leakage_power : 0.047;
    leakage_power () {
      when : "!CK&!D&!IQ";
      value : 0.040;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "CK&!D&!IQ";
      value : 0.041;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!CK&D&!IQ";
      value : 0.042;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "CK&D&!IQ";
      value : 0.043;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!CK&!D&IQ";
      value : 0.044;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "CK&!D&IQ";
      value : 0.045;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!CK&D&IQ";
      value : 0.046;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "CK&D&IQ";
      value : 0.047;
      related_pg_pin : VPWR;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CK";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0007;
      rise_capacitance : 0.0008;
      fall_capacitance : 0.0006;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_0) {
          index_1 ("20");
          values ("1250");
        }
        fall_constraint (pulse_0) {
          index_1 ("20");
          values ("1350");
        }
      }
      internal_power () {
        related_pg_pin : VPWR;
        rise_power (pin_energy_0) {
          index_1 ("20, 60, 200, 2000");
          values ("0.0007, 0.00075, 0.0008, 0.0009");
        }
        fall_power (pin_energy_0) {
          index_1 ("20, 60, 200, 2000");
          values ("0.0011, 0.00115, 0.0012, 0.0013");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0004;
      rise_capacitance : 0.0003;
      fall_capacitance : 0.0005;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!CK";
        related_pg_pin : VPWR;
        rise_power (pin_energy_1) {
          index_1 ("10, 100, 1000");
          values ("0.0003, 0.0004, 0.00045");
        }
        fall_power (pin_energy_1) {
          index_1 ("10, 100, 1000");
          values ("0.0005, 0.0006, 0.00065");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_0) {
          index_1 ("10, 100, 1000");
          index_2 ("20, 60, 200, 2000");
          values ( \
            "700, 701, 702, 703", \
            "710, 711, 712, 713", \
            "720, 721, 722, 723" \
          );
        }
        fall_constraint (constraint_0) {
          index_1 ("10, 100, 1000");
          index_2 ("20, 60, 200, 2000");
          values ( \
            "800, 801, 802, 803", \
            "810, 811, 812, 813", \
            "820, 821, 822, 823" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_0) {
          index_1 ("10, 100, 1000");
          index_2 ("20, 60, 200, 2000");
          values ( \
            "-300, -301, -302, -303", \
            "-310, -311, -312, -313", \
            "-320, -321, -322, -323" \
          );
        }
        fall_constraint (constraint_0) {
          index_1 ("10, 100, 1000");
          index_2 ("20, 60, 200, 2000");
          values ( \
            "400, 401, 402, 403", \
            "410, 411, 412, 413", \
            "420, 421, 422, 423" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.016;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2) {
          index_1 ("20, 60, 200, 2000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "1110, 1120, 1130", \
            "1210, 1220, 1230", \
            "1310, 1320, 1330", \
            "1410, 1420, 1430" \
          );
        }
        rise_transition (delay_2) {
          index_1 ("20, 60, 200, 2000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "3110, 3120, 3130", \
            "3210, 3220, 3230", \
            "3310, 3320, 3330", \
            "3410, 3420, 3430" \
          );
        }
        cell_fall (delay_2) {
          index_1 ("20, 60, 200, 2000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "2110, 2120, 2130", \
            "2210, 2220, 2230", \
            "2310, 2320, 2330", \
            "2410, 2420, 2430" \
          );
        }
        fall_transition (delay_2) {
          index_1 ("20, 60, 200, 2000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "4110, 4120, 4130", \
            "4210, 4220, 4230", \
            "4310, 4320, 4330", \
            "4410, 4420, 4430" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VPWR;
        rise_power (energy_2) {
          index_1 ("20, 60, 200, 2000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.00511, 0.00512, 0.00513", \
            "0.00521, 0.00522, 0.00523", \
            "0.00531, 0.00532, 0.00533", \
            "0.00541, 0.00542, 0.00543" \
          );
        }
        fall_power (energy_2) {
          index_1 ("20, 60, 200, 2000");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.00611, 0.00612, 0.00613", \
            "0.00621, 0.00622, 0.00623", \
            "0.00631, 0.00632, 0.00633", \
            "0.00641, 0.00642, 0.00643" \
          );
        }
      }
    }
  }
}

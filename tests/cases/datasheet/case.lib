/* Test case for tests/test_datasheet.py: two cells with small tables, in ps, pF and nW. */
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
}

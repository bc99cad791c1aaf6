/* two cells in the form of the kit's libraries, with round numbers */
library (tiny_1p00V) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.0;
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("1, 30");
  }
  power_lut_template (passive_POWER_2x1) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.5");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 0.5;
    leakage_power () {
      value : 0.4;
      when : "!A&!B";
    }
    pin (Y) {
      direction : "output";
      function : "(!(A&B))";
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          values ( \
            "4, 5", \
            "6, 7" \
          );
        }
        fall_power (POWER_2x2) {
          values ("4, 5", "6, 7");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 2;
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.003;
      internal_power () {
        when : "(!D * RESET_B * Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_POWER_2x1) {
          values ("50, 60");
        }
      }
      internal_power () {
        rise_power (passive_POWER_2x1) {
          values ("10, 11");
        }
        fall_power (passive_POWER_2x1) {
          index_1 ("0.5, 0.01");
          values ("21, 20");
        }
      }
    }
    pin (D) {
      direction : "input";
    }
  }
}

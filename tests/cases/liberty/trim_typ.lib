library (cases_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1");
    index_2 ("0.0025, 0.004");
  }
  cell (trim) {
    area : 40.5;
    pin (A) {
      direction : input;
      capacitance : 0.0038;
    }
    pin (S0) {
      direction : input;
      capacitance : 0.0128;
    }
    pin (S1) {
      direction : input;
      capacitance : 0.0134;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.004;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S0 & !S1";
        cell_rise (delay_2x2) {
          values ( \
            "0.159, 0.232", \
            "0.190, 0.243" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.169, 0.242", \
            "0.200, 0.253" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S0 & !S1";
        cell_rise (delay_2x2) {
          values ( \
            "0.229, 0.302", \
            "0.260, 0.313" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.239, 0.312", \
            "0.270, 0.323" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S0 & S1";
        cell_rise (delay_2x2) {
          values ( \
            "0.299, 0.372", \
            "0.330, 0.383" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.309, 0.382", \
            "0.340, 0.393" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S0 & S1";
        cell_rise (delay_2x2) {
          values ( \
            "0.369, 0.442", \
            "0.400, 0.453" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.399, 0.472", \
            "0.430, 0.483" \
          );
        }
      }
    }
  }
}

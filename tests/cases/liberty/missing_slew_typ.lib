library (missing_slew_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2");
    index_2 ("0.001, 0.0015, 0.0025, 0.004");
  }
  cell (buffer) {
    pin (A) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.05, 0.12, 0.2");
          index_2 ("0.001, 0.0015, 0.0025, 0.004");
          values ( \
            "0.111, 0.122, 0.133, 0.144", \
            "0.155, 0.166, 0.177, 0.188", \
            "0.199, 0.21, 0.221, 0.232" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.05, 0.12, 0.2");
          index_2 ("0.001, 0.0015, 0.0025, 0.004");
          values ( \
            "0.111, 0.122, 0.133, 0.144", \
            "0.155, 0.166, 0.177, 0.188", \
            "0.199, 0.21, 0.221, 0.232" \
          );
        }
      }
    }
  }
}

library (test_cell_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (scan_flop) {
    area : 48.99;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(SE*SI)+(!SE*D)";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.214");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (D) {
      direction : "input";
    }
    pin (SE) {
      direction : "input";
    }
    pin (SI) {
      direction : "input";
    }
    test_cell () {
      pin (Q) {
        direction : output;
        function : "IQ";
        signal_type : test_scan_out;
      pin (CLK) {
        direction : input;
      }
      pin (D) {
        direction : input;
      }
      pin (SE) {
        direction : input;
        signal_type : test_scan_enable;
      }
      pin (SI) {
        direction : input;
        signal_type : test_scan_in;
      }
      ff (IQ, IQN) {
        clocked_on : "CLK";
        next_state : "D";
      }
    }
  }
}

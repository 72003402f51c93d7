library (statetable_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (gated_clock) {
    area : 27.2;
    statetable ("CLK EN", "held_enable") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (held_enable) {
      direction : "internal";
      internal_node : "held_enable";
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0015;
    }
    pin (GCLK) {
      direction : "output";
      state_function : "CLK * held_enable";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ("0.081");
        }
      }
    }
  }
}

library (cases_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2");
    index_2 ("0.001, 0.0015, 0.0025, 0.004");
  }
  lu_table_template (delay_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.07, 0.1");
    index_2 ("0.0015, 0.0025, 0.004");
  }
  cell (buffer) {
    area : 10.5;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 120;
    leakage_power () {
      when : "!A";
      value : 130;
    }
    leakage_power () {
      when : "A";
      value : 110;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0014;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.004;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.0015, 0.0025, 0.004");
          values ( \
            "0.11113, 0.12217, 0.13321, 0.14429", \
            "0.15531, 0.16637, 0.17741, 0.18843", \
            "0.19947, 0.21053, 0.22159, 0.23261" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.0015, 0.0025, 0.004");
          values ( \
            "0.10219, 0.11323, 0.12431, 0.13537", \
            "0.14639, 0.15743, 0.16858, 0.17962", \
            "0.19061, 0.20167, 0.21271, 0.22373" \
          );
        }
      }
    }
  }
  cell (inverter) {
    area : 8.5;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (X) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_4x3) {
          index_1 ("0.02, 0.05, 0.07, 0.1");
          index_2 ("0.0015, 0.0025, 0.004");
          values ( \
            "0.05113, 0.06219, 0.07327", \
            "0.08431, 0.09537, 0.10641", \
            "0.11747, 0.12853, 0.13959", \
            "0.15061, 0.16167, 0.17273" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.05, 0.07, 0.1");
          index_2 ("0.0015, 0.0025, 0.004");
          values ( \
            "0.04311, 0.05417, 0.06523", \
            "0.07629, 0.08733, 0.09839", \
            "0.10947, 0.12051, 0.13157", \
            "0.14263, 0.15369, 0.16471" \
          );
        }
      }
    }
  }
}

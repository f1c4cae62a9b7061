library (tehvrow_slow_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (tehvrow_inv_x2) {
    area : 12.096;
    cell_footprint : "inv";
    leakage_power () {
      when : "!A";
      value : 0.04;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.23;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0108;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}

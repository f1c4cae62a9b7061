library (linear) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (linear_x1) {
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "$function";
      timing () {
        related_pin : "A";
        timing_sense : $sense;
        timing_type : combinational;
$tables
      }
    }
  }
}

/* a small library for the reader */
library (small) {
  time_unit : "1ns";
  nom_voltage : 3.3;
  capacitive_load_unit (1, pf);
  cell (one_x1) {
    area : 2.5;
    cell_footprint : "one";
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (grid) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.02, 0.05");
          values ( \
            "1, 2, 3", \
            "4, 5, 6" \
          );
        }
      }
    }
  }
}

/* rise and fall delays that differ, on a grid of 3 slews by 4 loads */
library (skewed) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (tehvrow_inv_x1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.11, 0.12, 0.13, 0.14", \
            "0.21, 0.22, 0.35, 0.24", \
            "0.31, 0.32, 0.33, 0.34" \
          );
        }
        cell_fall (grid) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.51, 0.52, 0.53, 0.54", \
            "0.61, 0.62, 0.85, 0.64", \
            "0.71, 0.72, 0.73, 0.74" \
          );
        }
      }
    }
  }
}

/* tie cells as the writer gives them, beside an inverter that keeps its arc */
library (ties) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (tehvrow_tiehi) {
    area : 7.2576;
    cell_footprint : "tiehi";
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      function : "1";
      max_capacitance : 0.2;
      min_capacitance : 0.001;
    }
  }
  cell (tehvrow_tielo) {
    area : 7.2576;
    cell_footprint : "tielo";
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      function : "0";
      max_capacitance : 0.2;
      min_capacitance : 0.001;
    }
  }
  cell (one_x1) {
    area : 2.5;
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
          index_2 ("0.01, 0.02");
          values ("1, 2", "3, 4");
        }
        cell_fall (grid) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.02");
          values ("5, 6", "7, 8");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.02");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}

library (tehvrow_typ_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (tehvrow_inv_x2) {
    area : 9.6768;
    cell_footprint : "inv";
  }
}

library (case_FF_nldm) {
  delay_model : table_lookup;
  nom_process : 1;
  nom_temperature : 0;
  nom_voltage : 0.77;
  cell (INVx1_case) {
    area : 0.04374;
  }
}

library (case_late_nldm) {
  nom_voltage : 0.63;
  cell (INVx1_case) {
    area : 0.04374;
  }
  nom_temperature : 100;
}

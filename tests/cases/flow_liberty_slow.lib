/* slow corner header */
library (case_SS_nldm) {
  delay_model : table_lookup;
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  cell (INVx1_case) {
    area : 0.04374;
  }
}

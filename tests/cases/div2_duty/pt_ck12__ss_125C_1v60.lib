/* Stand-in for the bench tests: only pin Q's max_capacitance of pt_ck12__clkdiv2_1, taken
   from pt_ck12__clkinv_1 at this corner, whose output stage is the same size. */
library (pt_ck12__ss_125C_1v60) {
  capacitive_load_unit (1, pf);
  nom_temperature : 125;
  nom_voltage : 1.6;
  cell (pt_ck12__clkdiv2_1) {
    pin (Q) {
      direction : output;
      max_capacitance : 0.123;
    }
  }
}

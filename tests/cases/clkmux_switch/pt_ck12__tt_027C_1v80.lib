/* Stand-in for the bench tests: only pin GCLK's max_capacitance of pt_ck12__clkmux2_1, at the
   value of lib/pt_ck12__tt_027C_1v80.lib at commit 38f97b3. */
library (pt_ck12__tt_027C_1v80) {
  capacitive_load_unit (1, pf);
  nom_temperature : 27;
  nom_voltage : 1.8;
  cell (pt_ck12__clkmux2_1) {
    pin (GCLK) {
      direction : output;
      max_capacitance : 0.085375;
    }
  }
}

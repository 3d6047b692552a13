/* ebcml libcheck CLI test: time_unit has a bad suffix ("1pss"); OpenSTA must warn and libcheck fail. */
library (bad_unit) {
  delay_model : table_lookup;
  time_unit : "1pss";
  capacitive_load_unit (1,ff);
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  cell (inv1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (Z) {
      direction : output;
      function : "!A";
    }
  }
}

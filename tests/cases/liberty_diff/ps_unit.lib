/* Test input for scripts/liberty_diff.py, written for its tests */
library (diff_case) {
  time_unit : "1ps";
  cell (luprox_inv_1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ( \
            "0.010, 0.100", \
            "0.200, 1.000");
        }
        cell_fall (delay_template) {
          values ("0.010, 0.100", "0.200, 1.000");
        }
      }
    }
  }
}

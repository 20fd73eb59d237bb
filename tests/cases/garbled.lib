library (adi_case) {
  time_unit : "1ns";
  cell (adi_case_x1) {
    area : 1.0;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.001, 0.002");
          values ("0.1, 0.2", \
                  "0.3, 0.4q");
        }
      }
    }
  }
}

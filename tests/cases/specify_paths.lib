library (specify_paths) {
  cell (pair) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "C1";
        cell_rise (t) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("0, 0, 0", "0, 0.5, 0", "0, 0, 0");
        }
        cell_fall (t) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("0, 0, 0", "0, 0.2, 0", "0, 0, 0");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "C2";
        cell_rise (t) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("0, 0, 0", "0, 0.3, 0", "0, 0, 0");
        }
        cell_fall (t) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("0, 0, 0", "0, 0.4, 0", "0, 0, 0");
        }
      }
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "C1";
        cell_rise (t) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("0, 0, 0", "0, 0.3, 0", "0, 0, 0");
        }
        cell_fall (t) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("0, 0, 0", "0, 0.4, 0", "0, 0, 0");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "C2";
        cell_rise (t) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("0, 0, 0", "0, 0.5, 0", "0, 0, 0");
        }
        cell_fall (t) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("0, 0, 0", "0, 0.2, 0", "0, 0, 0");
        }
      }
    }
  }
}

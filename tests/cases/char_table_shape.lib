library ("broken") {
  cell ("INV_T") {
    area : 3.75;
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.02, 0.4", \
                  "0.5");
        }
      }
    }
  }
}

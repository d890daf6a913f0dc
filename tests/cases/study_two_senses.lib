/* study case: a two-sense arc and a one-sense arc on 2 by 2 tables */
library ("study_case") {
  cell ("BENC") {
    pin ("X") {
      direction : output;
      internal_power () {
        related_pin : "B0";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.011, 0.012", \
                  "0.013, 0.014");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.021, 0.022", \
                  "0.023, 0.024");
        }
      }
      timing () {
        related_pin : "B0";
        timing_sense : positive_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.101, 0.102", \
                  "0.103, 0.104");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.201, 0.202", \
                  "0.203, 0.204");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.301, 0.302", \
                  "0.303, 0.304");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.401, 0.402", \
                  "0.403, 0.404");
        }
      }
      timing () {
        related_pin : "B0";
        timing_sense : negative_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.501, 0.502", \
                  "0.503, 0.504");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.601, 0.602", \
                  "0.603, 0.604");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.701, 0.702", \
                  "0.703, 0.704");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.801, 0.802", \
                  "0.803, 0.804");
        }
      }
    }
    pin ("NEG") {
      direction : output;
      internal_power () {
        related_pin : "B2";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.031, 0.032", \
                  "0.033, 0.034");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.041, 0.042", \
                  "0.043, 0.044");
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : positive_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.111, 0.112", \
                  "0.113, 0.114");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.211, 0.212", \
                  "0.213, 0.214");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.311, 0.312", \
                  "0.313, 0.314");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1565651");
          values ("0.411, 0.412", \
                  "0.413, 0.414");
        }
      }
    }
  }
}

library ("missing_arc") {
    time_unit : "1ns";
    cell ("pair_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                cell_rise ("t3x3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.1, 0.2, 0.3", \
                        "0.4, 0.5, 0.6", \
                        "0.7, 0.8, 0.9");
                }
                cell_fall ("t3x3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.01, 0.02, 0.03", \
                        "0.04, 0.05, 0.06", \
                        "0.07, 0.08, 0.09");
                }
            }
        }
    }
}

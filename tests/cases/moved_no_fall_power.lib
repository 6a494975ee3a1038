library ("kilmaj__tt") {
    cell ("inv_case") {
        area : 1;
        leakage_power () {
            when : "!A";
            value : 1.0;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("kilmaj_delay_1x2") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.0015");
                    values ("0.1, 0.04");
                }
                cell_fall ("kilmaj_delay_1x2") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.0015");
                    values ("0.2, 0.3");
                }
                rise_transition ("kilmaj_delay_1x2") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.0015");
                    values ("0.05, 0.06");
                }
                fall_transition ("kilmaj_delay_1x2") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.0015");
                    values ("0.05, 0.06");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("kilmaj_delay_1x2") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.0015");
                    values ("0.01, 0.01");
                }
            }
        }
    }
}

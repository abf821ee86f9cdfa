/* Made-up library whose table has a short row, for reader tests. */
library ("hisens_fake") {
    cell ("fake_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.05", \
                        "0.04");
                }
            }
        }
    }
}

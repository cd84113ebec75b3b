library ("demo_scale_factors") {
    cell ("demo_inv") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.0010000000, 0.0040000000");
                    values("1.1, 1.2", \
                        "1.3, x1.5");
                }
            }
        }
    }
}

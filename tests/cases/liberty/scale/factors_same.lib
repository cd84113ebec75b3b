library ("demo_scale_factors") {
    cell ("demo_inv") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_3_3") {
                    index_1("0.1000000000, 0.2000000000, 0.4000000000");
                    index_2("0.0010000000, 0.0020000000, 0.0040000000");
                    values("1.01, 1.02, 1.03", \
                        "1.04, 1.05, 1.06", \
                        "1.07, 1.08, 1.09");
                }
            }
        }
    }
}

library ("demo_zero_crossing") {
    cell ("demo_inv") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_fall ("del_1_3") {
                    index_1("1.5000000000");
                    index_2("0.0010000000, 0.0015000000, 0.0020000000");
                    values("-0.0100000000, 0.0100000000, 0.0300000000");
                }
            }
        }
    }
}

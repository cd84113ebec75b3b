library ("demo_non_numeric") {
    cell ("demo_cell") {
        cell_rise ("del_2_2") {
            index_1("0.0100000000, 0.1000000000");
            index_2("0.0010000000, 0.0100000000");
            values("0.0100000000, 0.0200000000", \
                "0.0300000000, n/a");
        }
    }
}

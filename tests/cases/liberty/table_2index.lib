library ("demo_table") {
    cell ("demo_cell") {
        pin ("Y") {
            timing () {
                cell_fall ("del_3_4") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0250000000, 0.1250000000");
                    values("0.0110000000, 0.0220000000, 0.0630000000, 0.2540000000", \
                        "0.0350000000, 0.0460000000, 0.0870000000, 0.2780000000", \
                        "0.1190000000, 0.1300000000, 0.1710000000, 0.3620000000");
                }
            }
        }
    }
}

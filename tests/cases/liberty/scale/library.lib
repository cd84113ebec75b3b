library ("demo_scale") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.1000000000, 0.2000000000, 0.4000000000");
        index_2("0.0010000000, 0.0020000000, 0.0040000000");
    }
    cell ("demo_inv") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.0023000000;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall ("del_3_3") {
                    index_1("0.1000000000, 0.2000000000, 0.4000000000");
                    index_2("0.0010000000, 0.0020000000, 0.0040000000");
                    values("0.0100000000, 0.0200000000, 0.0400000000", \
                        "0.0150000000, 0.0260000000, 0.0480000000", \
                        "0.0220000000, 0.0350000000, 0.0610000000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.1000000000, 0.2000000000, 0.4000000000");
                    index_2("0.0010000000, 0.0020000000, 0.0040000000");
                    values("0.0300000000, 0.0500000000, 0.0900000000", \
                        "0.0340000000, 0.0560000000, 0.0980000000", \
                        "0.0410000000, 0.0650000000, 0.1100000000");
                }
            }
        }
    }
}

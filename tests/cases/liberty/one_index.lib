library ("demo_one_index") {
    lu_table_template ("tran_1_3") {
        variable_1 : input_net_transition;
        index_1("0.0100000000, 0.1000000000, 1.0000000000");
    }
    cell ("demo_cell") {
        pin ("A") {
            direction : input;
            capacitance : 0.0017500000;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : min_pulse_width;
                rise_constraint ("tran_1_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0410000000, 0.0520000000, 0.1630000000");
                }
            }
        }
    }
}

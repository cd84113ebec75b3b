library ("demo_continuation") {
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : \
            "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("demo_cell") {
        cell_rise ("del_2_3") {
            index_1("0.0100000000, \
0.5000000000");
            index_2 \
                ("0.0010000000, 0.0100000000, 0.1000000000");
            values("0.0210000000, 0.0320000000, 0.1430000000", \
                "0.0550000000, 0.0760000000, 0.1870000000");
        }
    }
}

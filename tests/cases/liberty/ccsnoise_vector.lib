library ("demo_ccsnoise") {
    cell ("demo_cell") {
        pin ("Y") {
            ccsn_first_stage () {
                output_voltage_fall () {
                    vector ("ccsn_ovrf") {
                        index_1("0.0100000000");
                        index_2("0.0010000000");
                        index_3("0.0120000000, 0.0230000000, 0.0340000000, 0.0450000000, 0.0660000000");
                        values("1.6000000000, 1.2000000000, 0.9000000000, 0.5000000000, 0.2000000000");
                    }
                }
                propagated_noise_high () {
                    vector ("ccsn_pnlh") {
                        index_1("0.9000000000");
                        index_2("0.9500000000");
                        index_3("0.0010000000");
                        index_4("0.4500000000, 0.4900000000, 0.5500000000, 0.6300000000, 0.7100000000");
                        values("1.7000000000, 1.5000000000, 1.4000000000, 1.5000000000, 1.7000000000");
                    }
                }
            }
        }
    }
}

library ("demo_scalar") {
    cell ("demo_cell") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("scalar") {
                    values("0.0250000000");
                }
            }
        }
    }
}

library ("demo_group") {
    cell ("demo_inv") {
        area : 3.5000000000;
        leakage_power () {
            value : 0.0100000000;
            when : "A";
        }
        pin ("A") {
            direction : "input";
        }
        pin (Y) {
            direction : "output";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell ("demo_buf") {
        area : 4.2500000000;
    }
}

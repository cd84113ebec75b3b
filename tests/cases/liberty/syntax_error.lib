library ("demo_syntax") {
    cell ("demo_cell") {
        area : 1.0000000000
        cell_footprint : "demo";
    }
}

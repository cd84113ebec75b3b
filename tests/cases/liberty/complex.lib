library ("demo_complex") {
    technology("cmos");
    technology_word (cmos);
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    library_features("report_delay_calculation");
    wire_load("Small") {
        fanout_length( 1, 20.5000);
        fanout_length( 2, 31.2500);
    }
    empty_attribute();
}

library ("demo_simple") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    revision : 1.0000000000;
    nom_voltage : 1.8000000000;
    slew_derate_from_library : 1.000000000;
    small_value : -2.5e-03;
    signed_value : +4;
    bare_fraction : .5;
    open_fraction : 7.;
    default_wire_load_mode : top;
    in_place_swap_mode : match_footprint;
    time_word : 1ns;
    quoted_number : "1.5";
    spaced_attribute    :    "spaced"   ;
    tight_attribute:12;
    function : A & !B;
}

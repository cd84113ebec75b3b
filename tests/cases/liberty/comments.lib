/* library header comment */
library ("demo_comments") {
    /* single line */
    delay_model : "table_lookup"; /* trailing */
    /*
       spread over
       three lines
    */
    time_unit : /* inside a statement */ "1ns";
    revision : 2.0000000000;;
    cell ("demo_cell") {
        area : 1.0000000000;
    };
}

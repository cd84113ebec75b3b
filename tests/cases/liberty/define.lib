library ("demo_define") {
    define(def_sim_opt,library,string);
    define (sim_opt, timing, string);
    def_sim_opt : "-fast";
    cell ("demo_cell") {
        area : 1.0000000000;
    }
}

library ("madeup") {
    delay_model : "table_lookup";
    cell ("madeup_buf_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.04", "0.03, 0.05");
                }
            }
        }
    }
    cell ("madeup_iq_1") {
        area : 3.75;
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.04", "0.03, 0.05");
                }
            }
        }
    }
    cell ("madeup_garbled_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A&";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.04", "0.03, 0.05");
                }
            }
        }
    }
    cell ("madeup_nospice_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.04", "0.03, 0.05");
                }
            }
        }
    }
    cell ("madeup_tie_1") {
        area : 3.75;
        pin ("HI") {
            direction : "output";
            function : "1";
            timing () {
                related_pin : "HI";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.04", "0.03, 0.05");
                }
            }
        }
    }
    cell ("madeup_kapwr_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.04", "0.03, 0.05");
                }
            }
        }
    }
    cell ("madeup_flop_1") {
        area : 3.75;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        latch ("IL", "IL_N") {
            enable : "CLK";
            data_in : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.04", "0.03, 0.05");
                }
            }
        }
    }
}

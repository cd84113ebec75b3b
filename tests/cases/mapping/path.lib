library (made_up) {
  lu_table_template (qd_del_3_3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1, 1.0") ;
    index_2 ("0.001, 0.01, 0.1") ;
  }
  cell (made_up_inv) {
    pin (A) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (qd_del_3_3) {
          index_1 ("0.01, 0.1, 1.0") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.010, 0.030, 0.200", "0.020, 0.045, 0.230", "0.110, 0.150, 0.370") ;
        }
        cell_fall (qd_del_3_3) {
          index_1 ("0.01, 0.1, 1.0") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.015, 0.035, 0.210", "0.025, 0.052, 0.240", "0.120, 0.160, 0.390") ;
        }
      }
    }
  }
  cell (made_up_and) {
    pin (A) { direction : input ; }
    pin (B) { direction : input ; }
    pin (X) {
      direction : output ;
      function : "(A&B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (qd_del_3_3) {
          index_1 ("0.01, 0.1, 1.0") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.050, 0.070, 0.250", "0.060, 0.085, 0.280", "0.150, 0.190, 0.420") ;
        }
        cell_fall (qd_del_3_3) {
          index_1 ("0.01, 0.1, 1.0") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.040, 0.060, 0.220", "0.052, 0.075, 0.250", "0.140, 0.175, 0.400") ;
        }
      }
    }
  }
  cell (made_up_xnor) {
    pin (A) { direction : input ; }
    pin (B) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "!(A^B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        when : "B" ;
        cell_rise (qd_del_3_3) {
          index_1 ("0.01, 0.1, 1.0") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.010, 0.030, 0.200", "0.020, 0.045, 0.230", "0.110, 0.150, 0.370") ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        when : "!B" ;
        cell_rise (qd_del_3_3) {
          index_1 ("0.01, 0.1, 1.0") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.020, 0.040, 0.210", "0.030, 0.055, 0.240", "0.120, 0.160, 0.380") ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (qd_del_3_3) {
          index_1 ("0.01, 0.1, 1.0") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.900, 0.900, 0.900", "0.900, 0.900, 0.900", "0.900, 0.900, 0.900") ;
        }
      }
    }
  }
  cell (made_up_xnor_swapped) {
    pin (A) { direction : input ; }
    pin (B) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "!(A^B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        when : "!B" ;
        cell_rise (qd_del_3_3) {
          index_1 ("0.01, 0.1, 1.0") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.020, 0.040, 0.210", "0.030, 0.055, 0.240", "0.120, 0.160, 0.380") ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        when : "B" ;
        cell_rise (qd_del_3_3) {
          index_1 ("0.01, 0.1, 1.0") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.010, 0.030, 0.200", "0.020, 0.045, 0.230", "0.110, 0.150, 0.370") ;
        }
      }
    }
  }
  cell (made_up_buf) {
    pin (A) { direction : input ; }
    pin (X) { direction : output ; function : "(A)" ; }
  }
}

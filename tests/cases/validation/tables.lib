library (made_up) {
  lu_table_template (qd_del_3_3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1, 1.0") ;
    index_2 ("0.001, 0.01, 0.1") ;
  }
  lu_table_template (swapped_3_3) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("0.001, 0.01, 0.1") ;
    index_2 ("0.01, 0.1, 1.0") ;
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
        rise_transition (qd_del_3_3) {
          index_1 ("0.01, 0.1, 1.0") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.012, 0.040, 0.300", "0.025, 0.055, 0.320", "0.150, 0.190, 0.450") ;
        }
        cell_fall (swapped_3_3) {
          index_1 ("0.001, 0.01, 0.1") ;
          index_2 ("0.01, 0.1, 1.0") ;
          values ("0.010, 0.030, 0.200", "0.020, 0.045, 0.230", "0.110, 0.150, 0.370") ;
        }
        fall_transition (qd_del_3_3) {
          index_1 ("0.01, 0.1, 1.0") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.011, 0.033, 0.210", "0.021, 0.047, 0.240", "0.120, 0.160, 0.380") ;
        }
      }
    }
  }
}

library ("sky130_fd_sc_hd__tt_025C_1v80_bti_51p5mV") {
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("qd_del_9_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("qd_del_10_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("qd_del_11_9") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("qd_del_12_11") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("qd_del_13_12") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("qd_del_13_14") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2("0, 0.5, 1");
        driver_waveform_name : "ramp";
        values("0, 0.008333333, 0.01666667", \
            "0, 0.01920883, 0.03841767", \
            "0, 0.04427742, 0.08855483", \
            "0, 0.1020621, 0.2041242", \
            "0, 0.235259, 0.470518", \
            "0, 0.4166667, 0.8333333", \
            "0, 0.5422857, 1.084571", \
            "0, 1.25, 2.5");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    comment : "each arc edge's delay and transition tables from its worst vector at 51.5 mV, every other attribute from the fresh library, written by quill-derate from its own runs of ngspice-45";
    cell ("sky130_fd_sc_hd__and2_2") {
        area : 7.5072;
        cell_footprint : "sky130_fd_sc_hd__and2";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.001090169;
            rise_capacitance : 0.001090128;
            fall_capacitance : 0.001090211;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.001058519;
            rise_capacitance : 0.001065511;
            fall_capacitance : 0.001051528;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A&B)";
            power_down_function : "(!VPWR + VGND)";
            max_capacitance : 0.303049;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "B";
                comment : "worst vectors at 51.5 mV by %aging over the selection grid: cell_rise v11 +5.807340 %, cell_fall v00 +5.584491 %";
                cell_rise ("qd_del_9_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00145455, 0.0042314, 0.0123095, 0.0358096, 0.104173, 0.303049");
                    values("0.07493949, 0.08177683, 0.09738853, 0.1337474, 0.228707, 0.4998126, 1.2873", \
                        "0.07936264, 0.08619828, 0.1018087, 0.1381577, 0.2331831, 0.5040202, 1.2918", \
                        "0.08979334, 0.0966273, 0.112224, 0.1484999, 0.2435291, 0.5147314, 1.30173", \
                        "0.1138992, 0.1207228, 0.1362368, 0.1723548, 0.267366, 0.5387079, 1.323792", \
                        "0.151525, 0.1591225, 0.1755421, 0.212412, 0.3080039, 0.5794294, 1.36801", \
                        "0.1730849, 0.1816077, 0.1991113, 0.2365781, 0.3323715, 0.6039445, 1.392474", \
                        "0.1944507, 0.2042292, 0.22374, 0.262521, 0.3582337, 0.6299356, 1.418636", \
                        "0.2128454, 0.2240921, 0.2464971, 0.2880292, 0.3838047, 0.6542001, 1.444253", \
                        "0.2236961, 0.2365886, 0.2626759, 0.3091154, 0.4051469, 0.6729499, 1.46492");
                }
                cell_fall ("qd_del_9_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00145455, 0.0042314, 0.0123095, 0.0358096, 0.104173, 0.303049");
                    values("0.1190411, 0.1253673, 0.138457, 0.1628487, 0.2110401, 0.3251511, 0.6455609", \
                        "0.1243679, 0.1306798, 0.1437599, 0.168162, 0.2164593, 0.3298625, 0.6485605", \
                        "0.137585, 0.1438832, 0.1569281, 0.1813027, 0.229644, 0.3434113, 0.6595509", \
                        "0.170434, 0.1767123, 0.1896963, 0.2140019, 0.2623666, 0.3763864, 0.6953299", \
                        "0.2488761, 0.2552162, 0.268152, 0.2924227, 0.340866, 0.4553385, 0.774984", \
                        "0.3143617, 0.3214474, 0.3357491, 0.3615299, 0.4106804, 0.5252628, 0.8451986", \
                        "0.3998119, 0.4078318, 0.4240801, 0.4528513, 0.5047228, 0.6207735, 0.9406167", \
                        "0.5103228, 0.5194782, 0.5382077, 0.5713159, 0.6279277, 0.7464933, 1.066677", \
                        "0.654071, 0.6644432, 0.6859729, 0.7243143, 0.7878071, 0.9103493, 1.23113");
                }
                rise_transition ("qd_del_9_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00145455, 0.0042314, 0.0123095, 0.0358096, 0.104173, 0.303049");
                    values("0.0185711, 0.0241907, 0.0391167, 0.08175802, 0.2111951, 0.594282, 1.709381", \
                        "0.01849812, 0.02418491, 0.03911299, 0.08177404, 0.2112089, 0.5943165, 1.709369", \
                        "0.01851979, 0.02415801, 0.03912009, 0.081811, 0.211212, 0.5943089, 1.709321", \
                        "0.01889008, 0.02448721, 0.03936862, 0.08198128, 0.2112178, 0.5943405, 1.709357", \
                        "0.02319381, 0.02843134, 0.04260901, 0.08421881, 0.2119941, 0.5944825, 1.70939", \
                        "0.02747912, 0.03261906, 0.04580858, 0.08563485, 0.2130389, 0.5949644, 1.709421", \
                        "0.03295757, 0.03850686, 0.05104972, 0.08828586, 0.21377, 0.5959134, 1.709419", \
                        "0.03983871, 0.04603881, 0.05885907, 0.09287726, 0.2150465, 0.5966728, 1.710136", \
                        "0.04859981, 0.05551262, 0.0692625, 0.1012977, 0.217748, 0.5966063, 1.71091");
                }
                fall_transition ("qd_del_9_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00145455, 0.0042314, 0.0123095, 0.0358096, 0.104173, 0.303049");
                    values("0.0219437, 0.02555597, 0.0332964, 0.05050091, 0.09601634, 0.2327457, 0.6497242", \
                        "0.0219585, 0.02555893, 0.03329901, 0.05050179, 0.09600451, 0.2328665, 0.6497424", \
                        "0.0219692, 0.02557588, 0.03329731, 0.05049375, 0.0960182, 0.232894, 0.6497279", \
                        "0.02176308, 0.02541277, 0.03323332, 0.05046697, 0.09597569, 0.2329182, 0.6496537", \
                        "0.02248829, 0.026025, 0.0337251, 0.05071474, 0.09616729, 0.2331368, 0.6496781", \
                        "0.02713392, 0.03076944, 0.03824085, 0.05416999, 0.09754304, 0.2328078, 0.6495433", \
                        "0.0334598, 0.03742383, 0.04552922, 0.06143793, 0.1030537, 0.2349294, 0.6497908", \
                        "0.04184986, 0.04621693, 0.05534898, 0.07216157, 0.1117322, 0.2394717, 0.6504313", \
                        "0.05268539, 0.05742806, 0.0677527, 0.08639419, 0.1248081, 0.2464322, 0.6524437");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A";
                comment : "worst vectors at 51.5 mV by %aging over the selection grid: cell_rise v11 +5.817190 %, cell_fall v00 +5.550418 %";
                cell_rise ("qd_del_9_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00145455, 0.0042314, 0.0123095, 0.0358096, 0.104173, 0.303049");
                    values("0.07810963, 0.08494535, 0.100558, 0.1369178, 0.2317959, 0.5028286, 1.29051", \
                        "0.08238455, 0.08922079, 0.1048323, 0.1411886, 0.2362775, 0.5068511, 1.294649", \
                        "0.09129353, 0.09812897, 0.11373, 0.1500387, 0.245116, 0.5164498, 1.30277", \
                        "0.1108229, 0.1176927, 0.1332746, 0.1694817, 0.2645245, 0.5358351, 1.32153", \
                        "0.144295, 0.1517892, 0.1682849, 0.2052838, 0.3006091, 0.5719724, 1.35973", \
                        "0.1652915, 0.1734066, 0.1907568, 0.2285074, 0.3240637, 0.5954087, 1.383548", \
                        "0.1870787, 0.1962103, 0.2150239, 0.254006, 0.3498334, 0.6210619, 1.409569", \
                        "0.2067408, 0.2172367, 0.2384281, 0.2795645, 0.3759018, 0.6464148, 1.435567", \
                        "0.219722, 0.2318131, 0.25626, 0.3012053, 0.3984939, 0.6675894, 1.45785");
                }
                cell_fall ("qd_del_9_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00145455, 0.0042314, 0.0123095, 0.0358096, 0.104173, 0.303049");
                    values("0.131367, 0.1379074, 0.1513009, 0.176027, 0.224513, 0.33896, 0.6595722", \
                        "0.1372045, 0.1437398, 0.1571436, 0.1818827, 0.2305545, 0.344229, 0.662919", \
                        "0.151267, 0.1577992, 0.171186, 0.195924, 0.244672, 0.3587714, 0.6748117", \
                        "0.1848046, 0.1913348, 0.2047017, 0.2294114, 0.2782007, 0.392556, 0.7117337", \
                        "0.263964, 0.2704806, 0.2838021, 0.308439, 0.3572532, 0.4722269, 0.7924167", \
                        "0.3330385, 0.3401523, 0.3543399, 0.3798006, 0.4287635, 0.5436371, 0.8637829", \
                        "0.4235139, 0.4315856, 0.4476476, 0.4758318, 0.5271611, 0.6430073, 0.963206", \
                        "0.540792, 0.5501191, 0.5688343, 0.6012609, 0.6568843, 0.7750762, 1.095503", \
                        "0.693035, 0.7037154, 0.7254789, 0.7632152, 0.8252557, 0.9470265, 1.26794");
                }
                rise_transition ("qd_del_9_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00145455, 0.0042314, 0.0123095, 0.0358096, 0.104173, 0.303049");
                    values("0.01852169, 0.0241771, 0.03910809, 0.08177335, 0.21121, 0.594332, 1.70937", \
                        "0.01855961, 0.02416272, 0.0391176, 0.08177329, 0.2112121, 0.5943388, 1.709348", \
                        "0.0185637, 0.02415433, 0.03912088, 0.08178016, 0.2111961, 0.5943283, 1.709309", \
                        "0.01898869, 0.02449148, 0.03933364, 0.08187009, 0.2112121, 0.5943484, 1.709361", \
                        "0.0217704, 0.02734144, 0.04191689, 0.08352615, 0.2117141, 0.5944642, 1.70943", \
                        "0.02471258, 0.03021373, 0.0443199, 0.08496448, 0.2124406, 0.5946996, 1.709553", \
                        "0.02911846, 0.03470612, 0.0482216, 0.08726531, 0.2132918, 0.5951293, 1.709557", \
                        "0.03496255, 0.04103896, 0.05433505, 0.09097647, 0.2147021, 0.595642, 1.709768", \
                        "0.04235351, 0.04918966, 0.0631162, 0.09743207, 0.217236, 0.5960632, 1.71012");
                }
                fall_transition ("qd_del_9_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00145455, 0.0042314, 0.0123095, 0.0358096, 0.104173, 0.303049");
                    values("0.02314959, 0.02673629, 0.03437718, 0.05144055, 0.09673997, 0.2331956, 0.649734", \
                        "0.02316819, 0.02674746, 0.03437625, 0.05143147, 0.09671726, 0.2332981, 0.6497048", \
                        "0.02315079, 0.02673132, 0.0343793, 0.05141494, 0.09671876, 0.2332835, 0.649712", \
                        "0.02307498, 0.02667145, 0.03436184, 0.05143006, 0.09670619, 0.2332788, 0.6495093", \
                        "0.02324859, 0.02682374, 0.03454389, 0.0515749, 0.09683828, 0.2334856, 0.6497679", \
                        "0.0268822, 0.03035862, 0.03753123, 0.05343422, 0.09740713, 0.2333769, 0.6499525", \
                        "0.03289363, 0.03675694, 0.04442866, 0.05999215, 0.102036, 0.2348774, 0.6497418", \
                        "0.04107096, 0.04543346, 0.05408495, 0.07008769, 0.1097541, 0.2387198, 0.6505975", \
                        "0.05161282, 0.05651891, 0.06648312, 0.08391867, 0.1219309, 0.2451083, 0.652388");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__buf";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.001640692;
            rise_capacitance : 0.00164065;
            fall_capacitance : 0.001640733;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!VPWR + VGND)";
            max_capacitance : 0.130015;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                comment : "worst vectors at 51.5 mV by %aging over the selection grid: cell_rise v1 +6.911382 %, cell_fall v0 +5.696991 %";
                cell_rise ("qd_del_10_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.305102, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.03609879, 0.04500905, 0.0656433, 0.1149963, 0.2375399, 0.5474099, 1.32908", \
                        "0.04069733, 0.04946321, 0.07000173, 0.1195255, 0.2423961, 0.5516196, 1.333545", \
                        "0.05025439, 0.05887501, 0.07927743, 0.1289332, 0.252114, 0.5628901, 1.33906", \
                        "0.06342505, 0.07215092, 0.0925845, 0.142377, 0.2658802, 0.5759659, 1.3552", \
                        "0.07860677, 0.08778704, 0.108135, 0.1577642, 0.281764, 0.5921764, 1.375829", \
                        "0.08484463, 0.09470442, 0.1152427, 0.1646214, 0.2886284, 0.599231, 1.380783", \
                        "0.08765182, 0.09873598, 0.1199241, 0.1690545, 0.2930024, 0.6038934, 1.386047", \
                        "0.08376755, 0.09657992, 0.1193241, 0.1683651, 0.2923048, 0.6029658, 1.385363", \
                        "0.07506006, 0.08926372, 0.113711, 0.1629527, 0.2870046, 0.5974478, 1.380932", \
                        "0.06813238, 0.08309785, 0.108586, 0.1580554, 0.282252, 0.5925581, 1.37642");
                }
                cell_fall ("qd_del_10_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.305102, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.04683838, 0.05228353, 0.06283933, 0.08461143, 0.135677, 0.265409, 0.5921278", \
                        "0.05236778, 0.05777266, 0.06831147, 0.09010954, 0.1414626, 0.2703536, 0.5947736", \
                        "0.06648723, 0.07183474, 0.08236848, 0.1042416, 0.155843, 0.2849245, 0.6067982", \
                        "0.09771399, 0.103401, 0.1144072, 0.1365881, 0.1882736, 0.3173112, 0.6405588", \
                        "0.152333, 0.1592461, 0.171478, 0.1950072, 0.2477361, 0.3769627, 0.7031872", \
                        "0.1912827, 0.1992807, 0.2129239, 0.2374479, 0.2904714, 0.4204799, 0.7462456", \
                        "0.2418755, 0.2511964, 0.2668862, 0.2931563, 0.346897, 0.4768958, 0.8035608", \
                        "0.3082828, 0.3190977, 0.3373001, 0.3663837, 0.4214834, 0.5512772, 0.8784714", \
                        "0.364308, 0.3762125, 0.3963105, 0.4279411, 0.4845426, 0.6143245, 0.9412617", \
                        "0.396587, 0.4090751, 0.4302001, 0.4633069, 0.5209538, 0.650808, 0.9774807");
                }
                rise_transition ("qd_del_10_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.305102, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0143836, 0.02491362, 0.05202011, 0.1207567, 0.294386, 0.732982, 1.841221", \
                        "0.0143971, 0.02492144, 0.05201563, 0.1207557, 0.294386, 0.7330159, 1.841261", \
                        "0.0147429, 0.02506966, 0.05203922, 0.1207761, 0.29437, 0.7330569, 1.841189", \
                        "0.01573121, 0.02584888, 0.0526675, 0.1210878, 0.2943668, 0.7330688, 1.841216", \
                        "0.0182661, 0.02751957, 0.05329649, 0.1216935, 0.2948929, 0.7331254, 1.84115", \
                        "0.02105224, 0.02968295, 0.0541723, 0.121761, 0.2952251, 0.7335519, 1.8412", \
                        "0.02488221, 0.033222, 0.0559462, 0.1220006, 0.2954042, 0.7341015, 1.841317", \
                        "0.02997143, 0.03853019, 0.05931542, 0.1225799, 0.295682, 0.7349876, 1.841694", \
                        "0.03418896, 0.04311814, 0.0628181, 0.1233143, 0.2961021, 0.7356662, 1.841852", \
                        "0.0365791, 0.04571873, 0.06501982, 0.1238068, 0.2964601, 0.7361853, 1.842021");
                }
                fall_transition ("qd_del_10_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.305102, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.009704221, 0.0139656, 0.02403859, 0.04940444, 0.115746, 0.2861301, 0.7168887", \
                        "0.009704299, 0.01391799, 0.02405449, 0.04946156, 0.1157504, 0.2860436, 0.7169179", \
                        "0.009701528, 0.01395338, 0.02410931, 0.04948328, 0.115734, 0.2860568, 0.7168918", \
                        "0.01124429, 0.01537551, 0.02519048, 0.04989788, 0.115726, 0.2860521, 0.7171091", \
                        "0.0155863, 0.01952415, 0.02864881, 0.05264085, 0.117258, 0.2861625, 0.716931", \
                        "0.01895321, 0.02325773, 0.03204009, 0.05481511, 0.11844, 0.287004, 0.716919", \
                        "0.02332401, 0.02818391, 0.03715242, 0.058541, 0.1199493, 0.2881344, 0.7173355", \
                        "0.02862591, 0.03422199, 0.04396336, 0.06424737, 0.1226202, 0.2889422, 0.7186932", \
                        "0.03273004, 0.03889118, 0.04941383, 0.0694276, 0.1254009, 0.2896534, 0.7193954", \
                        "0.03501472, 0.04149721, 0.05248699, 0.07253998, 0.12723, 0.2901472, 0.7196189");
                }
            }
        }
    }
}

library ("sky130_fd_sc_hd__tt_025C_1v80") {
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
    lu_table_template ("qd_del_11_11") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("qd_del_11_13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("qd_del_12_11") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
    comment : "fresh tt characterisation, written by quill-derate from its own runs of ngspice-45";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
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
            capacitance : 0.002056342;
            rise_capacitance : 0.002056317;
            fall_capacitance : 0.002056367;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!VPWR + VGND)";
            max_capacitance : 0.181284;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("qd_del_11_13") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.0008170587, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.04154441, 0.0678883, 0.1109372, 0.181284");
                    values("0.0171998, 0.0199394, 0.0242498, 0.0310342, 0.0417607, 0.0588591, 0.0863899, 0.130976, 0.203528, 0.321874, 0.516122, 0.832823, 1.35055", \
                        "0.0229731, 0.025523, 0.0296536, 0.0363096, 0.0470201, 0.0642118, 0.0919121, 0.136721, 0.209525, 0.328097, 0.5216, 0.837323, 1.35503", \
                        "0.0349564, 0.0384682, 0.0433662, 0.0499085, 0.060391, 0.0774521, 0.105159, 0.150107, 0.223139, 0.342021, 0.535829, 0.851877, 1.36723", \
                        "0.0433683, 0.0477995, 0.0539298, 0.0622097, 0.0731378, 0.0900505, 0.117654, 0.16258, 0.235671, 0.354678, 0.548685, 0.86516, 1.38154", \
                        "0.0540945, 0.0597213, 0.0674897, 0.0779144, 0.0916351, 0.109526, 0.136958, 0.181776, 0.254848, 0.373928, 0.568088, 0.884843, 1.4017", \
                        "0.0677764, 0.0749299, 0.0848127, 0.0980493, 0.115357, 0.137704, 0.166644, 0.211268, 0.284223, 0.40329, 0.597522, 0.914491, 1.43183", \
                        "0.0854186, 0.0944356, 0.106957, 0.123775, 0.145752, 0.173961, 0.209896, 0.256464, 0.329186, 0.448115, 0.642346, 0.959399, 1.47704", \
                        "0.108682, 0.119859, 0.135522, 0.156741, 0.184622, 0.220418, 0.265774, 0.323062, 0.397922, 0.516563, 0.710624, 1.02768, 1.54547", \
                        "0.140139, 0.153745, 0.173011, 0.199423, 0.234514, 0.279874, 0.33739, 0.409642, 0.500464, 0.621036, 0.81474, 1.13159, 1.64936", \
                        "0.183616, 0.199961, 0.223296, 0.255649, 0.29921, 0.356229, 0.429073, 0.520651, 0.635076, 0.778564, 0.973461, 1.28983, 1.80732", \
                        "0.244806, 0.26425, 0.292194, 0.331277, 0.384536, 0.455262, 0.546815, 0.662783, 0.807737, 0.988294, 1.21453, 1.53086, 2.04774");
                }
                cell_fall ("qd_del_11_13") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.0008170587, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.04154441, 0.0678883, 0.1109372, 0.181284");
                    values("0.010274, 0.0114587, 0.0133176, 0.0162445, 0.0208455, 0.0282246, 0.0401635, 0.0595303, 0.0911493, 0.142739, 0.227441, 0.365505, 0.591446", \
                        "0.0138683, 0.0155343, 0.0178659, 0.0209504, 0.0256053, 0.0330439, 0.0450386, 0.064492, 0.0961528, 0.147736, 0.231999, 0.370188, 0.596151", \
                        "0.0180135, 0.0206661, 0.024336, 0.029303, 0.0358474, 0.0443574, 0.0563715, 0.0758728, 0.107613, 0.159351, 0.243761, 0.381553, 0.606746", \
                        "0.0200159, 0.0233326, 0.0279636, 0.0342122, 0.0424522, 0.0531321, 0.0668703, 0.0863549, 0.118104, 0.16988, 0.254349, 0.392231, 0.616631", \
                        "0.0214847, 0.0256746, 0.0315081, 0.0393863, 0.049765, 0.0632046, 0.0804152, 0.102406, 0.134094, 0.185863, 0.270388, 0.408354, 0.633529", \
                        "0.0217725, 0.0270657, 0.0344362, 0.0443789, 0.0574665, 0.0743923, 0.0960258, 0.123525, 0.158541, 0.21021, 0.2947, 0.432746, 0.658132", \
                        "0.0197824, 0.0264721, 0.0357867, 0.0483439, 0.0648708, 0.0862171, 0.113451, 0.147973, 0.191667, 0.247389, 0.331712, 0.469707, 0.695197", \
                        "0.0137888, 0.0222281, 0.0339748, 0.0498329, 0.0707035, 0.0976556, 0.131995, 0.175425, 0.230203, 0.299372, 0.388226, 0.525974, 0.751424", \
                        "0.00111748, 0.0117108, 0.0264758, 0.0464407, 0.0727652, 0.106788, 0.150135, 0.204879, 0.273743, 0.36034, 0.469548, 0.611763, 0.83682", \
                        "-0.0223317, -0.00913677, 0.00931307, 0.034339, 0.0674301, 0.110301, 0.165007, 0.234089, 0.320842, 0.429611, 0.566172, 0.738303, 0.967038", \
                        "-0.0628579, -0.0465728, -0.0236932, 0.00749106, 0.048898, 0.102739, 0.171644, 0.258812, 0.368263, 0.50523, 0.67663, 0.89173, 1.16277");
                }
                rise_transition ("qd_del_11_13") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.0008170587, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.04154441, 0.0678883, 0.1109372, 0.181284");
                    values("0.0113486, 0.0146786, 0.0200977, 0.028969, 0.0434886, 0.0671944, 0.105947, 0.169269, 0.272756, 0.441839, 0.718177, 1.16968, 1.90762", \
                        "0.0116966, 0.0146537, 0.0201065, 0.0289811, 0.0434831, 0.0671921, 0.105948, 0.169277, 0.272749, 0.44186, 0.718149, 1.16971, 1.90752", \
                        "0.01798, 0.0199405, 0.0236685, 0.0308479, 0.0438979, 0.067195, 0.105942, 0.169273, 0.272752, 0.441848, 0.718181, 1.16973, 1.90762", \
                        "0.0224548, 0.0254955, 0.0297024, 0.0355293, 0.046947, 0.0681046, 0.105943, 0.169271, 0.272741, 0.441832, 0.718182, 1.16965, 1.90757", \
                        "0.0287746, 0.0324042, 0.0374948, 0.0446109, 0.0543065, 0.0728285, 0.107414, 0.169277, 0.27275, 0.441859, 0.718184, 1.16973, 1.90756", \
                        "0.03717, 0.0417008, 0.0479807, 0.0564655, 0.0679891, 0.084021, 0.114435, 0.171282, 0.27274, 0.441849, 0.718149, 1.16974, 1.90759", \
                        "0.0479347, 0.0537976, 0.0617708, 0.0723304, 0.0862507, 0.104756, 0.131114, 0.181415, 0.275218, 0.441838, 0.71818, 1.16965, 1.90762", \
                        "0.0615572, 0.0690975, 0.079409, 0.0929767, 0.110453, 0.132954, 0.162548, 0.205937, 0.289439, 0.444517, 0.718157, 1.16971, 1.90751", \
                        "0.0790405, 0.0885084, 0.101689, 0.119236, 0.141754, 0.170137, 0.206178, 0.253322, 0.325096, 0.464054, 0.720654, 1.16974, 1.90749", \
                        "0.102219, 0.113726, 0.130091, 0.152395, 0.181477, 0.218099, 0.263602, 0.320957, 0.395866, 0.515368, 0.74686, 1.1716, 1.9075", \
                        "0.134036, 0.147592, 0.167277, 0.194797, 0.231657, 0.27894, 0.337653, 0.409967, 0.500834, 0.619788, 0.820016, 1.20546, 1.90855");
                }
                fall_transition ("qd_del_11_13") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.0008170587, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.04154441, 0.0678883, 0.1109372, 0.181284");
                    values("0.00467932, 0.00595416, 0.00809455, 0.0116555, 0.017475, 0.0269999, 0.0425991, 0.0680905, 0.109812, 0.177972, 0.289243, 0.471221, 0.768519", \
                        "0.0070776, 0.00805618, 0.00959561, 0.012507, 0.0177226, 0.0270031, 0.0425968, 0.0681144, 0.109817, 0.177913, 0.28919, 0.471171, 0.76845", \
                        "0.0116574, 0.0132198, 0.015581, 0.0187642, 0.0230654, 0.0302071, 0.0437383, 0.068123, 0.10981, 0.177974, 0.289253, 0.471299, 0.768504", \
                        "0.0152481, 0.0172697, 0.0201207, 0.0239833, 0.0292026, 0.0362396, 0.0478334, 0.0699306, 0.109789, 0.177902, 0.28932, 0.471116, 0.768671", \
                        "0.0201351, 0.0226956, 0.0262018, 0.0309687, 0.0373178, 0.0457929, 0.0570692, 0.0761082, 0.112355, 0.177889, 0.28921, 0.47128, 0.768348", \
                        "0.0267078, 0.0299452, 0.0343868, 0.0402995, 0.0481236, 0.0583899, 0.0719306, 0.0899554, 0.12146, 0.18123, 0.289266, 0.47118, 0.768647", \
                        "0.0355565, 0.0396696, 0.0452705, 0.0527168, 0.0624426, 0.0750855, 0.0915354, 0.113103, 0.142005, 0.194324, 0.293308, 0.471302, 0.768606", \
                        "0.0476017, 0.052776, 0.0598393, 0.0692213, 0.0814278, 0.0971545, 0.117392, 0.143564, 0.17774, 0.224471, 0.311626, 0.475887, 0.76866", \
                        "0.0640815, 0.0705663, 0.0794555, 0.0912692, 0.10664, 0.126345, 0.151496, 0.183688, 0.225192, 0.279304, 0.355464, 0.501157, 0.773188", \
                        "0.0868273, 0.094899, 0.106038, 0.12091, 0.140276, 0.165075, 0.196566, 0.236533, 0.287525, 0.353172, 0.438729, 0.56428, 0.807287", \
                        "0.118578, 0.128513, 0.142374, 0.161031, 0.185424, 0.216687, 0.256302, 0.306296, 0.369549, 0.450102, 0.553844, 0.689294, 0.89764");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor2_8") {
        area : 20.0192;
        cell_footprint : "sky130_fd_sc_hd__nor2";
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
            capacitance : 0.016246;
            rise_capacitance : 0.01619639;
            fall_capacitance : 0.01629561;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.01645325;
            rise_capacitance : 0.0164555;
            fall_capacitance : 0.016451;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B)";
            power_down_function : "(!VPWR + VGND)";
            max_capacitance : 0.433054;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!B";
                cell_rise ("qd_del_11_11") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00154371, 0.00476607, 0.0083745, 0.0147149, 0.02585558, 0.0454309, 0.07982681, 0.140264, 0.2464587, 0.433054");
                    values("0.0385037, 0.040803, 0.0477098, 0.0552188, 0.0680687, 0.0900329, 0.127778, 0.193362, 0.307924, 0.508926, 0.861835", \
                        "0.0439108, 0.0461196, 0.0528147, 0.0601559, 0.0728714, 0.0948525, 0.132865, 0.19873, 0.313357, 0.513717, 0.866971", \
                        "0.0567271, 0.0589003, 0.0654478, 0.0726423, 0.0851251, 0.106858, 0.144745, 0.2108, 0.326142, 0.52664, 0.877158", \
                        "0.0671775, 0.0696108, 0.0764196, 0.0836236, 0.0960322, 0.117639, 0.155369, 0.221329, 0.336654, 0.538582, 0.889983", \
                        "0.0798045, 0.0826228, 0.090719, 0.0990719, 0.112223, 0.133793, 0.171392, 0.237197, 0.352426, 0.554227, 0.908098", \
                        "0.09636, 0.0997219, 0.109184, 0.118721, 0.133915, 0.157896, 0.195647, 0.261348, 0.376461, 0.57821, 0.931915", \
                        "0.117128, 0.121359, 0.133095, 0.14463, 0.162482, 0.189828, 0.231881, 0.298049, 0.413121, 0.614817, 0.96854", \
                        "0.142723, 0.148156, 0.163145, 0.177703, 0.199754, 0.232367, 0.280602, 0.353303, 0.468873, 0.67062, 1.02439", \
                        "0.174998, 0.181917, 0.201015, 0.219533, 0.247402, 0.287859, 0.345553, 0.428922, 0.553315, 0.755456, 1.10939", \
                        "0.218709, 0.227276, 0.250988, 0.274081, 0.308971, 0.359603, 0.430777, 0.530003, 0.671962, 0.884069, 1.23854", \
                        "0.283059, 0.293277, 0.321687, 0.349546, 0.391993, 0.454231, 0.542241, 0.663553, 0.831028, 1.07079, 1.43444");
                }
                cell_fall ("qd_del_11_11") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00154371, 0.00476607, 0.0083745, 0.0147149, 0.02585558, 0.0454309, 0.07982681, 0.140264, 0.2464587, 0.433054");
                    values("0.0123058, 0.0128696, 0.0145456, 0.0163191, 0.0192768, 0.0241785, 0.0323653, 0.0463259, 0.0709483, 0.113644, 0.188821", \
                        "0.0173505, 0.0179747, 0.0196218, 0.0212788, 0.0241449, 0.0290214, 0.0372705, 0.0513171, 0.0756078, 0.118051, 0.193345", \
                        "0.0248723, 0.0257417, 0.0282737, 0.0307894, 0.0346385, 0.0403675, 0.0487531, 0.0628435, 0.0872227, 0.129558, 0.203929", \
                        "0.0291974, 0.0303099, 0.0334375, 0.0365386, 0.0413432, 0.0484951, 0.0587522, 0.0734436, 0.0978476, 0.140355, 0.213881", \
                        "0.0336717, 0.0350597, 0.0389356, 0.0428033, 0.0488038, 0.0577366, 0.0705949, 0.0885988, 0.113997, 0.156532, 0.230848", \
                        "0.0378003, 0.0394848, 0.0443086, 0.0491338, 0.0566516, 0.0678841, 0.0840316, 0.10664, 0.137523, 0.181127, 0.255516", \
                        "0.0406424, 0.0427494, 0.0487539, 0.0548003, 0.0642254, 0.0783431, 0.0986946, 0.127038, 0.165663, 0.217597, 0.292913", \
                        "0.0406728, 0.0433056, 0.0508105, 0.0583919, 0.0702274, 0.087997, 0.113633, 0.14939, 0.197945, 0.262942, 0.34942", \
                        "0.0352998, 0.0385967, 0.0479944, 0.0575106, 0.0723993, 0.094784, 0.127144, 0.172247, 0.23346, 0.315133, 0.4231", \
                        "0.020398, 0.0245109, 0.0363019, 0.0482511, 0.0669742, 0.0951859, 0.136014, 0.192991, 0.270308, 0.373163, 0.508421", \
                        "-0.0104667, -0.00532932, 0.00941406, 0.0243868, 0.0478957, 0.0833897, 0.134857, 0.206824, 0.304443, 0.434179, 0.604501");
                }
                rise_transition ("qd_del_11_11") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00154371, 0.00476607, 0.0083745, 0.0147149, 0.02585558, 0.0454309, 0.07982681, 0.140264, 0.2464587, 0.433054");
                    values("0.0234458, 0.0261426, 0.0345435, 0.043944, 0.0604653, 0.0894678, 0.140348, 0.229715, 0.386677, 0.66233, 1.14671", \
                        "0.0234908, 0.026185, 0.0345533, 0.0439544, 0.060467, 0.0894654, 0.140369, 0.229725, 0.386651, 0.662399, 1.1467", \
                        "0.0239014, 0.0265023, 0.0347339, 0.0440378, 0.0605002, 0.0894724, 0.140371, 0.229725, 0.386622, 0.662325, 1.14659", \
                        "0.0265622, 0.0289025, 0.0364246, 0.0450821, 0.060824, 0.0895152, 0.140372, 0.229698, 0.386611, 0.662394, 1.1466", \
                        "0.0319051, 0.0343136, 0.0411329, 0.0491452, 0.0639294, 0.0909503, 0.14043, 0.229724, 0.386674, 0.662398, 1.14686", \
                        "0.038415, 0.0409689, 0.0487634, 0.0572794, 0.0709885, 0.0961933, 0.14324, 0.229831, 0.386655, 0.662374, 1.14675", \
                        "0.0488525, 0.0515541, 0.0596792, 0.0684639, 0.0833032, 0.107935, 0.151421, 0.233973, 0.386687, 0.662389, 1.14681", \
                        "0.0644876, 0.0674567, 0.0762688, 0.0856514, 0.101226, 0.126978, 0.169767, 0.246035, 0.391884, 0.662406, 1.14666", \
                        "0.0866593, 0.0900015, 0.0999334, 0.110389, 0.127451, 0.154942, 0.199511, 0.273299, 0.408705, 0.667725, 1.14686", \
                        "0.116828, 0.120538, 0.131801, 0.143815, 0.163385, 0.194263, 0.242518, 0.319585, 0.447844, 0.690197, 1.15129", \
                        "0.155272, 0.159353, 0.172174, 0.186241, 0.20945, 0.24593, 0.301309, 0.385514, 0.518934, 0.744568, 1.179");
                }
                fall_transition ("qd_del_11_11") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00154371, 0.00476607, 0.0083745, 0.0147149, 0.02585558, 0.0454309, 0.07982681, 0.140264, 0.2464587, 0.433054");
                    values("0.00685903, 0.0074751, 0.00925368, 0.0113149, 0.0147359, 0.0206853, 0.0310003, 0.0492584, 0.0812537, 0.137424, 0.237255", \
                        "0.00790955, 0.00842244, 0.00989569, 0.011707, 0.0148595, 0.0205365, 0.031062, 0.049357, 0.0813462, 0.137468, 0.237166", \
                        "0.0126019, 0.0132272, 0.015134, 0.0170122, 0.0198718, 0.0243441, 0.0331045, 0.049963, 0.0812964, 0.138067, 0.237263", \
                        "0.0160565, 0.0168919, 0.019228, 0.0215122, 0.0249992, 0.0302269, 0.0380379, 0.0528865, 0.0822432, 0.137626, 0.237293", \
                        "0.0207403, 0.021782, 0.0247424, 0.0275718, 0.0318591, 0.0381576, 0.0473508, 0.0607691, 0.0869729, 0.138459, 0.236767", \
                        "0.0271265, 0.0284709, 0.0321211, 0.0356916, 0.0410241, 0.0487813, 0.0598734, 0.0754726, 0.0986607, 0.144947, 0.238154", \
                        "0.0356853, 0.0373731, 0.0420316, 0.0465288, 0.0532446, 0.0629092, 0.0765145, 0.0952795, 0.121504, 0.161784, 0.245649", \
                        "0.0471482, 0.0493246, 0.0552918, 0.0610091, 0.0695212, 0.0816778, 0.0985636, 0.121616, 0.153223, 0.196473, 0.269344", \
                        "0.062553, 0.0653584, 0.073023, 0.0803546, 0.0912156, 0.106633, 0.127822, 0.156385, 0.194898, 0.246824, 0.318393", \
                        "0.0832591, 0.0868818, 0.0967848, 0.106231, 0.120186, 0.13987, 0.166681, 0.202462, 0.249969, 0.313355, 0.399794", \
                        "0.111105, 0.115812, 0.128661, 0.140901, 0.15892, 0.184209, 0.218388, 0.263555, 0.322842, 0.401086, 0.505425");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A";
                cell_rise ("qd_del_12_11") {
                    index_1("0.01, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00154371, 0.00476607, 0.0083745, 0.0147149, 0.02585558, 0.0454309, 0.07982681, 0.140264, 0.2464587, 0.433054");
                    values("0.0261662, 0.0285676, 0.0357452, 0.0434815, 0.0566, 0.0788289, 0.116819, 0.182491, 0.297024, 0.498153, 0.851119", \
                        "0.0304711, 0.0327121, 0.0395273, 0.0470221, 0.0599461, 0.0821885, 0.120453, 0.186501, 0.301168, 0.502282, 0.855851", \
                        "0.0352991, 0.037435, 0.044035, 0.0513833, 0.0641323, 0.0862276, 0.124464, 0.190705, 0.305812, 0.507058, 0.859895", \
                        "0.0429674, 0.0451937, 0.0514803, 0.0586409, 0.071195, 0.0930819, 0.131171, 0.197435, 0.312768, 0.513833, 0.867299", \
                        "0.0520403, 0.0549273, 0.0628544, 0.0702969, 0.0825673, 0.104209, 0.142066, 0.208193, 0.323629, 0.525194, 0.877557", \
                        "0.0635758, 0.0671509, 0.0769023, 0.0862808, 0.10041, 0.121779, 0.159335, 0.225199, 0.340523, 0.542297, 0.895362", \
                        "0.0781802, 0.082616, 0.0947114, 0.106308, 0.123654, 0.148802, 0.186276, 0.251778, 0.366818, 0.568565, 0.921992", \
                        "0.0968874, 0.102359, 0.117322, 0.131692, 0.153157, 0.184101, 0.22763, 0.292923, 0.407514, 0.608948, 0.962472", \
                        "0.121573, 0.128191, 0.146437, 0.164103, 0.190624, 0.22889, 0.282448, 0.356252, 0.470192, 0.671084, 1.02431", \
                        "0.155198, 0.163056, 0.184895, 0.206268, 0.238685, 0.285839, 0.352004, 0.442711, 0.566423, 0.766419, 1.11895", \
                        "0.202149, 0.21137, 0.23713, 0.262556, 0.301541, 0.359, 0.440458, 0.552437, 0.703861, 0.912501, 1.26385", \
                        "0.268864, 0.279616, 0.309757, 0.339657, 0.385847, 0.454786, 0.554002, 0.691878, 0.878695, 1.12937, 1.48548");
                }
                cell_fall ("qd_del_12_11") {
                    index_1("0.01, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00154371, 0.00476607, 0.0083745, 0.0147149, 0.02585558, 0.0454309, 0.07982681, 0.140264, 0.2464587, 0.433054");
                    values("0.00984324, 0.0103843, 0.0119387, 0.0135682, 0.0163222, 0.0209562, 0.0288662, 0.0425515, 0.0670031, 0.109501, 0.184507", \
                        "0.013289, 0.014092, 0.0162153, 0.0182214, 0.0211198, 0.0258344, 0.033852, 0.0477107, 0.0718578, 0.114286, 0.189417", \
                        "0.0151398, 0.0161451, 0.0188293, 0.0213698, 0.0250828, 0.0303052, 0.038379, 0.0522946, 0.0763867, 0.118558, 0.193347", \
                        "0.0169476, 0.0182009, 0.0216045, 0.0248279, 0.0295306, 0.0361636, 0.0452495, 0.0592174, 0.0834588, 0.125622, 0.200071", \
                        "0.0184412, 0.0200393, 0.0243382, 0.0284068, 0.0343798, 0.0427799, 0.0542401, 0.0697297, 0.094052, 0.13646, 0.209801", \
                        "0.0192469, 0.0212563, 0.026687, 0.0318233, 0.0393849, 0.0500346, 0.0645416, 0.083949, 0.110094, 0.152597, 0.226851", \
                        "0.0186494, 0.0211862, 0.0280487, 0.0345318, 0.0440848, 0.0575538, 0.0759162, 0.100427, 0.132797, 0.177103, 0.251444", \
                        "0.0154764, 0.0186903, 0.0273657, 0.0355645, 0.0476238, 0.0646512, 0.0878784, 0.118825, 0.159637, 0.213147, 0.288792", \
                        "0.00782694, 0.0119056, 0.0228876, 0.0332578, 0.0485011, 0.0700157, 0.0993849, 0.138514, 0.189889, 0.256996, 0.345003", \
                        "-0.00729679, -0.00213487, 0.0117717, 0.0248957, 0.0441725, 0.0713705, 0.108494, 0.157955, 0.222831, 0.307363, 0.417599", \
                        "-0.0344742, -0.027975, -0.0104456, 0.00611694, 0.0304716, 0.06485, 0.111784, 0.174326, 0.256335, 0.362876, 0.501175", \
                        "-0.0806783, -0.0725782, -0.0506545, -0.0298626, 0.000796451, 0.0441673, 0.103467, 0.182531, 0.28623, 0.420868, 0.594962");
                }
                rise_transition ("qd_del_12_11") {
                    index_1("0.01, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00154371, 0.00476607, 0.0083745, 0.0147149, 0.02585558, 0.0454309, 0.07982681, 0.140264, 0.2464587, 0.433054");
                    values("0.0232235, 0.0259854, 0.0344604, 0.0439104, 0.0604591, 0.0894664, 0.140367, 0.229724, 0.386657, 0.662334, 1.14675", \
                        "0.0229979, 0.0257962, 0.0343608, 0.043861, 0.0604426, 0.0894664, 0.140367, 0.22972, 0.386622, 0.662361, 1.14685", \
                        "0.0232028, 0.0257236, 0.0341756, 0.0437584, 0.0604082, 0.0894493, 0.140362, 0.229697, 0.386602, 0.662313, 1.14685", \
                        "0.0260313, 0.0281939, 0.0354152, 0.0440283, 0.0602638, 0.0894402, 0.140361, 0.229713, 0.386632, 0.66238, 1.14678", \
                        "0.0320891, 0.0337966, 0.0398321, 0.0474004, 0.0618528, 0.0893293, 0.140359, 0.229707, 0.386613, 0.66235, 1.14678", \
                        "0.0369336, 0.040132, 0.0489764, 0.0552097, 0.0677534, 0.0925114, 0.140446, 0.229718, 0.386674, 0.662268, 1.14677", \
                        "0.0440744, 0.0475496, 0.0571998, 0.066776, 0.0803386, 0.101821, 0.145138, 0.229778, 0.386675, 0.662333, 1.14686", \
                        "0.0543346, 0.0584499, 0.0696072, 0.0804344, 0.0969488, 0.12109, 0.158935, 0.23595, 0.386641, 0.662313, 1.14686", \
                        "0.067576, 0.0725873, 0.0861645, 0.099118, 0.118495, 0.146869, 0.187576, 0.255401, 0.393531, 0.662407, 1.14666", \
                        "0.0844161, 0.0904629, 0.107058, 0.122999, 0.146684, 0.180658, 0.228768, 0.297076, 0.41978, 0.668624, 1.14676", \
                        "0.106666, 0.113747, 0.133541, 0.152923, 0.182122, 0.224012, 0.282185, 0.362815, 0.4792, 0.702285, 1.15091", \
                        "0.137338, 0.145417, 0.168336, 0.19124, 0.226511, 0.278168, 0.35019, 0.44792, 0.58212, 0.784816, 1.19123");
                }
                fall_transition ("qd_del_12_11") {
                    index_1("0.01, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00154371, 0.00476607, 0.0083745, 0.0147149, 0.02585558, 0.0454309, 0.07982681, 0.140264, 0.2464587, 0.433054");
                    values("0.00396223, 0.00443218, 0.00601252, 0.00796821, 0.0112894, 0.0171568, 0.0274931, 0.0458837, 0.0780244, 0.134316, 0.233825", \
                        "0.00610824, 0.00660381, 0.00780143, 0.00921904, 0.0119816, 0.0172962, 0.0275872, 0.0458425, 0.0779066, 0.13425, 0.2338", \
                        "0.00781645, 0.00832147, 0.00998761, 0.0117002, 0.0140737, 0.0187216, 0.0280857, 0.0457111, 0.0778704, 0.134521, 0.233579", \
                        "0.0101786, 0.0108891, 0.0129165, 0.0148972, 0.017925, 0.0223304, 0.0304028, 0.0467079, 0.0779552, 0.134422, 0.233849", \
                        "0.0134611, 0.0143989, 0.0169089, 0.0193146, 0.0229534, 0.0282892, 0.0360451, 0.0502996, 0.0789819, 0.134457, 0.233478", \
                        "0.0179701, 0.0191556, 0.0223522, 0.0253702, 0.0297961, 0.036248, 0.045514, 0.0588131, 0.0843657, 0.13537, 0.233561", \
                        "0.0241067, 0.0256559, 0.0297233, 0.0335068, 0.0390528, 0.0469529, 0.0581062, 0.0738398, 0.0965209, 0.142218, 0.234219", \
                        "0.0325, 0.0344591, 0.0396476, 0.0444502, 0.0514212, 0.0612351, 0.0748593, 0.0936636, 0.119714, 0.159874, 0.242336", \
                        "0.0440561, 0.0465429, 0.0531002, 0.0591666, 0.0679607, 0.0802645, 0.0971285, 0.120091, 0.151429, 0.194976, 0.266644", \
                        "0.0600613, 0.063182, 0.0714626, 0.0791209, 0.0902118, 0.105685, 0.126757, 0.155133, 0.193246, 0.245521, 0.316746", \
                        "0.0823718, 0.0862821, 0.0966824, 0.106353, 0.120347, 0.139832, 0.166263, 0.201607, 0.248672, 0.311968, 0.398272", \
                        "0.113721, 0.118549, 0.131537, 0.143704, 0.161385, 0.185997, 0.219268, 0.263531, 0.322062, 0.399765, 0.50374");
                }
            }
        }
    }
}

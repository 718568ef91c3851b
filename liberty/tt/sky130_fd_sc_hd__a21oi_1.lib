/*
 * Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__a21oi_1
 * Corner tt, factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.
 * Tables: nominal sweep, 25 ngspice decks, run digest e3ad23f3b9cde8a2b31699634645df11f4e2bf882ce46a696caf9ffa84ec89ca.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and starting index points from the kit tt Liberty, with index points added where
 * the nominal sweep showed interpolation error over its share; every table value from the runs above.
 * Process surrogate (build/model): design on-cube, unseen-point gate worst 0.374 of the bound (5% or 2 ps), gate run digest 9808c6ea316b42832d8c81be1ac8d10dbf5362c07caa500aff8334f1da063dcb.
 */
library ("approxeffort_tt_x0_0_0_0") {
    define ("driver_model", "library", "string");
    capacitive_load_unit (1, "pf");
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_max_transition : 1.5;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    default_operating_conditions : "tt_025C_1v80";
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";

    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }

    lu_table_template ("delay_template_17x13") {
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }

    lu_table_template ("delay_template_14x12") {
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }

    lu_table_template ("delay_template_18x18") {
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }

    lu_table_template ("driver_waveform_template") {
        index_1 ("1, 2");
        index_2 ("1, 2");
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
    }

    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.0083333333, 0.016666667", \
            "0, 0.019208818, 0.038417635", \
            "0, 0.04427744, 0.088554881", \
            "0, 0.10206207, 0.20412415", \
            "0, 0.23525901, 0.47051801", \
            "0, 0.41666667, 0.83333333", \
            "0, 0.54228568, 1.0845714", \
            "0, 1.25, 2.5");
        driver_waveform_name : "ramp";
    }

    cell ("sky130_fd_sc_hd__a21oi_1") {
        area : 5.0048;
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
        pin ("A1") {
            direction : "input";
            capacitance : 0.00202065833333;
            rise_capacitance : 0.00202047777778;
            fall_capacitance : 0.00202083888889;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.00197183888889;
            rise_capacitance : 0.00198585;
            fall_capacitance : 0.00195782777778;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.00205648888889;
            rise_capacitance : 0.00205658888889;
            fall_capacitance : 0.00205638888889;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1&A2) | B1)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_17x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0475825, 0.0589132, 0.0713141, 0.0833774, 0.110452, 0.137079, 0.167477, 0.197741, 0.258035, 0.396459, 0.534484, 0.851789, 1.16898", \
                        "0.0520564, 0.063168, 0.0755686, 0.0877533, 0.115121, 0.142073, 0.172716, 0.203097, 0.263645, 0.402343, 0.540534, 0.857932, 1.17522", \
                        "0.0580243, 0.0689301, 0.0811914, 0.0933056, 0.12072, 0.147759, 0.178532, 0.209108, 0.269788, 0.408698, 0.546999, 0.864622, 1.18204", \
                        "0.0640692, 0.0748148, 0.0869508, 0.0989785, 0.126294, 0.153366, 0.184133, 0.214751, 0.275652, 0.41484, 0.553232, 0.871, 1.18838", \
                        "0.0708883, 0.0815914, 0.0936344, 0.105579, 0.132755, 0.159807, 0.190559, 0.221199, 0.282198, 0.421475, 0.560026, 0.877943, 1.19547", \
                        "0.0774612, 0.0883234, 0.100324, 0.112217, 0.139286, 0.166242, 0.197047, 0.227637, 0.288688, 0.428072, 0.566638, 0.884739, 1.20231", \
                        "0.0886838, 0.10109, 0.113597, 0.125448, 0.152435, 0.179171, 0.209912, 0.240582, 0.301559, 0.441045, 0.579702, 0.898009, 1.21573", \
                        "0.100326, 0.113814, 0.12776, 0.140536, 0.167561, 0.194316, 0.224917, 0.255456, 0.31646, 0.455802, 0.594772, 0.913171, 1.23099", \
                        "0.111006, 0.125659, 0.140552, 0.15425, 0.182724, 0.209441, 0.240053, 0.27051, 0.3314, 0.470942, 0.609784, 0.9283, 1.24617", \
                        "0.130051, 0.14715, 0.164095, 0.179343, 0.210952, 0.239622, 0.270287, 0.300766, 0.361616, 0.501032, 0.639788, 0.958521, 1.27651", \
                        "0.149243, 0.169099, 0.188467, 0.205614, 0.240408, 0.271537, 0.304694, 0.33569, 0.396501, 0.535841, 0.674708, 0.993426, 1.31152", \
                        "0.166436, 0.18887, 0.210579, 0.229651, 0.267713, 0.301211, 0.336515, 0.369638, 0.431412, 0.570722, 0.709712, 1.0284, 1.34662", \
                        "0.197162, 0.22411, 0.250111, 0.272764, 0.317327, 0.355567, 0.395201, 0.431763, 0.499287, 0.640706, 0.779631, 1.09844, 1.41671", \
                        "0.229177, 0.260412, 0.290634, 0.316961, 0.368374, 0.412086, 0.456563, 0.49716, 0.571034, 0.721212, 0.860484, 1.17944, 1.49777", \
                        "0.259309, 0.294091, 0.327863, 0.35737, 0.414992, 0.463725, 0.512987, 0.557517, 0.63766, 0.797894, 0.941247, 1.26055, 1.57895", \
                        "0.288381, 0.326178, 0.36302, 0.395264, 0.458416, 0.511788, 0.565643, 0.613971, 0.700224, 0.870375, 1.02069, 1.34164, 1.66021", \
                        "0.316752, 0.357197, 0.396727, 0.431407, 0.499513, 0.557144, 0.615213, 0.667216, 0.759512, 0.93941, 1.09657, 1.42269, 1.74145");
                }
                rise_transition ("delay_template_17x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0329298, 0.0465518, 0.0621339, 0.0777661, 0.113668, 0.149463, 0.190638, 0.231806, 0.314155, 0.503345, 0.692989, 1.128, 1.56312", \
                        "0.0330026, 0.0465688, 0.0621936, 0.077752, 0.113623, 0.149452, 0.190603, 0.231827, 0.314236, 0.503661, 0.69286, 1.12822, 1.56339", \
                        "0.0330527, 0.0466052, 0.0621753, 0.0777567, 0.11361, 0.149468, 0.190549, 0.231778, 0.314153, 0.503534, 0.692648, 1.12824, 1.5632", \
                        "0.0333164, 0.0467114, 0.0622398, 0.0778047, 0.113618, 0.149464, 0.190706, 0.231851, 0.31411, 0.503419, 0.692899, 1.12787, 1.56334", \
                        "0.0342856, 0.0470578, 0.0623489, 0.0778403, 0.113661, 0.149481, 0.190722, 0.231875, 0.314154, 0.503333, 0.692833, 1.1281, 1.56323", \
                        "0.0361201, 0.0483331, 0.0628954, 0.0780711, 0.113694, 0.149429, 0.190665, 0.231879, 0.314087, 0.503591, 0.692864, 1.12782, 1.56329", \
                        "0.0406525, 0.0518982, 0.065687, 0.0800808, 0.114097, 0.149553, 0.190623, 0.231822, 0.314088, 0.503604, 0.693053, 1.12816, 1.56328", \
                        "0.0459155, 0.057102, 0.069984, 0.083688, 0.116563, 0.150464, 0.190833, 0.231838, 0.314063, 0.503277, 0.692983, 1.12816, 1.5632", \
                        "0.0506425, 0.062439, 0.075321, 0.088136, 0.119842, 0.152916, 0.1922, 0.232214, 0.314078, 0.503326, 0.692915, 1.12806, 1.56333", \
                        "0.060345, 0.072457, 0.085837, 0.099205, 0.128464, 0.159828, 0.197307, 0.235867, 0.315171, 0.503561, 0.692565, 1.12812, 1.56336", \
                        "0.071324, 0.083884, 0.09771, 0.111222, 0.141209, 0.170239, 0.205951, 0.243032, 0.319593, 0.503872, 0.692757, 1.12811, 1.56334", \
                        "0.081854, 0.094863, 0.109312, 0.123121, 0.153728, 0.182912, 0.21674, 0.252209, 0.3263, 0.506083, 0.692956, 1.12819, 1.56327", \
                        "0.101607, 0.115734, 0.131351, 0.146197, 0.177796, 0.208223, 0.242158, 0.275091, 0.344366, 0.516338, 0.696728, 1.12781, 1.56306", \
                        "0.12204, 0.138047, 0.155019, 0.170917, 0.204499, 0.235932, 0.271046, 0.304842, 0.371497, 0.534154, 0.708378, 1.12915, 1.56303", \
                        "0.140934, 0.158066, 0.176607, 0.193381, 0.229697, 0.262554, 0.298774, 0.33371, 0.401424, 0.557272, 0.725133, 1.13579, 1.56342", \
                        "0.158244, 0.17669, 0.196407, 0.214741, 0.252906, 0.28789, 0.325523, 0.361585, 0.430571, 0.584081, 0.745897, 1.14663, 1.56729", \
                        "0.173997, 0.193733, 0.21481, 0.234611, 0.27532, 0.311981, 0.351084, 0.388301, 0.459034, 0.613901, 0.770013, 1.16105, 1.57478");
                }
                cell_fall ("delay_template_17x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0225574, 0.0267539, 0.0313141, 0.0357164, 0.0455333, 0.0551249, 0.0660191, 0.0768293, 0.0983137, 0.147442, 0.196402, 0.308829, 0.421136", \
                        "0.0267433, 0.0309439, 0.0355262, 0.0399498, 0.0498005, 0.0594131, 0.0703238, 0.0811449, 0.102643, 0.151786, 0.200753, 0.313189, 0.425499", \
                        "0.0321207, 0.0361329, 0.0406523, 0.045062, 0.0549257, 0.0645559, 0.0754821, 0.0863146, 0.107828, 0.15699, 0.205966, 0.318408, 0.430723", \
                        "0.0368618, 0.0414339, 0.0460013, 0.0503317, 0.0601473, 0.0697786, 0.0807123, 0.0915521, 0.113077, 0.162249, 0.211229, 0.323681, 0.435999", \
                        "0.0412738, 0.0464956, 0.0517537, 0.0564799, 0.0662677, 0.0758649, 0.0867945, 0.0976354, 0.119164, 0.168344, 0.217328, 0.329788, 0.442107", \
                        "0.0449402, 0.0507504, 0.0566047, 0.0618575, 0.0724772, 0.0820191, 0.0929211, 0.103755, 0.125281, 0.174463, 0.223451, 0.335909, 0.448227", \
                        "0.0507862, 0.0576278, 0.0645339, 0.0707317, 0.0832358, 0.0941121, 0.105312, 0.116093, 0.137588, 0.18675, 0.235729, 0.34818, 0.460502", \
                        "0.0558858, 0.063755, 0.0717177, 0.0788706, 0.0932895, 0.105809, 0.118661, 0.130336, 0.151873, 0.200979, 0.249933, 0.362359, 0.474671", \
                        "0.0598113, 0.0685955, 0.0774952, 0.0855013, 0.101639, 0.115638, 0.129989, 0.142998, 0.166228, 0.215273, 0.264193, 0.376574, 0.488867", \
                        "0.0653144, 0.0757046, 0.0862527, 0.0957555, 0.114926, 0.131551, 0.148563, 0.163952, 0.191347, 0.244016, 0.292831, 0.405093, 0.517329", \
                        "0.0690818, 0.081073, 0.0932689, 0.10427, 0.126479, 0.145743, 0.165446, 0.183249, 0.21488, 0.275318, 0.326021, 0.438102, 0.550231", \
                        "0.0710143, 0.0844271, 0.0980852, 0.110418, 0.135332, 0.156952, 0.179063, 0.199034, 0.234485, 0.302015, 0.358213, 0.471224, 0.583248", \
                        "0.0712482, 0.0871402, 0.103361, 0.118031, 0.147687, 0.173448, 0.199786, 0.223588, 0.265772, 0.345914, 0.412302, 0.537757, 0.649485", \
                        "0.0676163, 0.0859559, 0.104721, 0.121686, 0.156064, 0.185951, 0.216532, 0.244159, 0.293122, 0.385994, 0.462733, 0.607067, 0.726285", \
                        "0.0612383, 0.0817322, 0.102728, 0.121734, 0.160286, 0.193816, 0.228163, 0.259197, 0.314193, 0.418485, 0.504521, 0.665876, 0.798607", \
                        "0.052939, 0.075365, 0.098373, 0.119221, 0.161534, 0.198381, 0.236133, 0.270258, 0.330765, 0.445469, 0.540023, 0.717032, 0.862285", \
                        "0.043197, 0.067411, 0.092247, 0.114771, 0.160532, 0.200417, 0.241312, 0.278301, 0.343883, 0.468234, 0.570699, 0.762313, 0.919193");
                }
                fall_transition ("delay_template_17x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0171511, 0.0218843, 0.0272809, 0.0326261, 0.0449429, 0.0572263, 0.0714004, 0.0855164, 0.113902, 0.179191, 0.244446, 0.394351, 0.544707", \
                        "0.016818, 0.0216784, 0.0271732, 0.0325839, 0.0449072, 0.0572007, 0.0713675, 0.0855451, 0.113825, 0.179094, 0.244475, 0.394456, 0.544831", \
                        "0.018002, 0.0223146, 0.0273833, 0.0325785, 0.0448143, 0.0571709, 0.0713585, 0.0855606, 0.113907, 0.179197, 0.244496, 0.394332, 0.544737", \
                        "0.0205427, 0.0243697, 0.0290191, 0.0338046, 0.0453265, 0.0572431, 0.0713214, 0.0854999, 0.113878, 0.179174, 0.244328, 0.39435, 0.544731", \
                        "0.0231759, 0.0277278, 0.0319187, 0.0363293, 0.0470153, 0.0583146, 0.0717495, 0.0855826, 0.113904, 0.179178, 0.244344, 0.394398, 0.54474", \
                        "0.0255933, 0.0304778, 0.0354073, 0.0396012, 0.0496127, 0.0602549, 0.0731469, 0.0863727, 0.113932, 0.179197, 0.244362, 0.394424, 0.544876", \
                        "0.0303254, 0.0358197, 0.0413063, 0.046367, 0.056431, 0.0660284, 0.0777435, 0.0900915, 0.115964, 0.17918, 0.244386, 0.394354, 0.544714", \
                        "0.0354561, 0.0416216, 0.0477674, 0.0533231, 0.0646068, 0.0744939, 0.0852179, 0.0966028, 0.120642, 0.180656, 0.244488, 0.394365, 0.544698", \
                        "0.0402929, 0.0470951, 0.0538534, 0.0598881, 0.0720725, 0.0829125, 0.0941017, 0.104651, 0.127152, 0.184223, 0.245664, 0.394521, 0.54476", \
                        "0.0491559, 0.0571964, 0.0650947, 0.0720561, 0.0860301, 0.0982024, 0.110796, 0.122298, 0.143692, 0.195208, 0.252786, 0.395043, 0.544853", \
                        "0.0584013, 0.06776, 0.0768186, 0.0848768, 0.100699, 0.114333, 0.128287, 0.141157, 0.164565, 0.213261, 0.266089, 0.400348, 0.545287", \
                        "0.0668608, 0.0774627, 0.0877029, 0.0966089, 0.114183, 0.129266, 0.144637, 0.158567, 0.183766, 0.233769, 0.283167, 0.410354, 0.549326", \
                        "0.0822972, 0.0950471, 0.107318, 0.118011, 0.138986, 0.15661, 0.174469, 0.190635, 0.219075, 0.275464, 0.324222, 0.439183, 0.567757", \
                        "0.0984606, 0.113383, 0.127732, 0.140257, 0.164425, 0.184921, 0.205537, 0.223806, 0.256332, 0.318779, 0.372513, 0.482874, 0.60078", \
                        "0.113144, 0.1301, 0.14644, 0.160543, 0.187872, 0.21095, 0.233904, 0.254432, 0.29024, 0.358989, 0.417303, 0.532244, 0.642791", \
                        "0.127079, 0.145834, 0.163947, 0.179609, 0.209876, 0.235178, 0.260373, 0.282946, 0.322308, 0.396671, 0.459131, 0.581627, 0.690172", \
                        "0.14016, 0.160674, 0.180245, 0.197571, 0.23043, 0.257955, 0.285545, 0.309827, 0.352271, 0.432262, 0.49894, 0.628276, 0.740368");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0648217, 0.0752993, 0.087118, 0.0988024, 0.125401, 0.151798, 0.212201, 0.272401, 0.410611, 0.548653, 0.865999, 1.18319", \
                        "0.0699268, 0.0804802, 0.0923926, 0.104155, 0.130903, 0.157408, 0.217958, 0.278247, 0.416563, 0.554632, 0.872067, 1.18927", \
                        "0.0822322, 0.0927429, 0.104641, 0.116417, 0.143244, 0.169845, 0.230589, 0.291016, 0.429523, 0.567765, 0.88526, 1.20258", \
                        "0.0960065, 0.106463, 0.118317, 0.130058, 0.156844, 0.18344, 0.244241, 0.304732, 0.443378, 0.581684, 0.899345, 1.21668", \
                        "0.109447, 0.119968, 0.131802, 0.143519, 0.170261, 0.196828, 0.25762, 0.318127, 0.456822, 0.595152, 0.912945, 1.23033", \
                        "0.135926, 0.148307, 0.161593, 0.174133, 0.200981, 0.227525, 0.288265, 0.348774, 0.487534, 0.625963, 0.943828, 1.26134", \
                        "0.159166, 0.173027, 0.187717, 0.201497, 0.230959, 0.258085, 0.318859, 0.379377, 0.518136, 0.65662, 0.974563, 1.29212", \
                        "0.183132, 0.198777, 0.215126, 0.230305, 0.262343, 0.291818, 0.354029, 0.41459, 0.553431, 0.691919, 1.0099, 1.32756", \
                        "0.204851, 0.222253, 0.240291, 0.25687, 0.29152, 0.323008, 0.388892, 0.449754, 0.588675, 0.727213, 1.04529, 1.36294", \
                        "0.243627, 0.2643, 0.285586, 0.304958, 0.344778, 0.38033, 0.453157, 0.518867, 0.658996, 0.797634, 1.11585, 1.43361", \
                        "0.283364, 0.307367, 0.332031, 0.354382, 0.399986, 0.440115, 0.520859, 0.592441, 0.739838, 0.878789, 1.19725, 1.51512", \
                        "0.319985, 0.346813, 0.374426, 0.399516, 0.450427, 0.494975, 0.583457, 0.66081, 0.817798, 0.959762, 1.27861, 1.59663", \
                        "0.354654, 0.383941, 0.414153, 0.441588, 0.49736, 0.546061, 0.642097, 0.725086, 0.891459, 1.03988, 1.35989, 1.67812", \
                        "0.387984, 0.419433, 0.451952, 0.481516, 0.54176, 0.594285, 0.697517, 0.786035, 0.9616, 1.11665, 1.4411, 1.75956");
                }
                rise_transition ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0463861, 0.0600962, 0.0758872, 0.0915355, 0.127611, 0.16341, 0.245959, 0.328451, 0.518069, 0.70763, 1.1428, 1.57818", \
                        "0.0463961, 0.0601075, 0.0758866, 0.0915957, 0.127572, 0.163408, 0.246092, 0.328531, 0.517848, 0.707201, 1.14277, 1.57828", \
                        "0.0464485, 0.0601672, 0.0759082, 0.091509, 0.127596, 0.16342, 0.246087, 0.328553, 0.51808, 0.707443, 1.1429, 1.57815", \
                        "0.047304, 0.0604863, 0.0760423, 0.0915919, 0.127606, 0.163436, 0.246111, 0.328486, 0.517866, 0.707219, 1.14286, 1.57822", \
                        "0.0502205, 0.0628287, 0.0775227, 0.0924917, 0.127669, 0.163552, 0.246005, 0.328554, 0.51809, 0.707218, 1.14277, 1.57839", \
                        "0.0594279, 0.071202, 0.08477, 0.098663, 0.131739, 0.165762, 0.246205, 0.328572, 0.517985, 0.707239, 1.14272, 1.57824", \
                        "0.068334, 0.080782, 0.094674, 0.107818, 0.138884, 0.17143, 0.249135, 0.329139, 0.517957, 0.707203, 1.14292, 1.57825", \
                        "0.078818, 0.091728, 0.105783, 0.119525, 0.149807, 0.180436, 0.25494, 0.332851, 0.518202, 0.707683, 1.14286, 1.57823", \
                        "0.089041, 0.102287, 0.117, 0.130946, 0.162112, 0.191777, 0.263496, 0.338867, 0.520184, 0.707697, 1.14274, 1.57842", \
                        "0.108668, 0.123083, 0.138629, 0.15367, 0.185621, 0.216545, 0.284518, 0.355735, 0.529275, 0.710914, 1.1427, 1.57809", \
                        "0.12936, 0.145527, 0.162439, 0.178042, 0.212161, 0.243936, 0.31346, 0.380763, 0.546229, 0.721664, 1.14384, 1.57813", \
                        "0.148297, 0.165785, 0.183854, 0.201164, 0.236912, 0.270144, 0.341825, 0.410207, 0.5682, 0.737498, 1.14991, 1.5783", \
                        "0.165362, 0.184129, 0.20415, 0.222653, 0.260546, 0.295493, 0.369279, 0.438787, 0.594029, 0.757592, 1.16027, 1.58185", \
                        "0.181382, 0.201784, 0.223015, 0.24234, 0.283089, 0.31955, 0.396068, 0.467043, 0.622725, 0.780953, 1.17422, 1.58903");
                }
                cell_fall ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0257451, 0.0299199, 0.0344666, 0.0388615, 0.0486663, 0.0582517, 0.0799496, 0.101431, 0.150555, 0.199513, 0.31194, 0.424247", \
                        "0.0298328, 0.0340164, 0.0385788, 0.0429838, 0.0528108, 0.0624084, 0.0841221, 0.10561, 0.154743, 0.203705, 0.316136, 0.428441", \
                        "0.0384935, 0.0429226, 0.0475775, 0.0519744, 0.0618215, 0.0714539, 0.093219, 0.114737, 0.163903, 0.212883, 0.32533, 0.437646", \
                        "0.0462994, 0.0513616, 0.0566297, 0.061542, 0.0720153, 0.0817596, 0.103599, 0.125168, 0.174393, 0.223399, 0.335879, 0.448208", \
                        "0.0524719, 0.0582418, 0.0641694, 0.0696152, 0.081047, 0.0915552, 0.1139, 0.135533, 0.184839, 0.233885, 0.346406, 0.458758", \
                        "0.0626375, 0.0699846, 0.0774751, 0.0842637, 0.0981421, 0.110489, 0.135852, 0.158954, 0.208757, 0.257937, 0.370599, 0.483016", \
                        "0.0693138, 0.0780656, 0.0869835, 0.0950384, 0.111387, 0.125713, 0.154355, 0.179721, 0.232374, 0.281816, 0.394684, 0.507193", \
                        "0.0743546, 0.0845596, 0.094956, 0.104343, 0.123333, 0.139875, 0.172442, 0.200591, 0.257499, 0.309053, 0.422302, 0.534968", \
                        "0.0774547, 0.0889807, 0.100732, 0.111336, 0.13276, 0.151373, 0.187773, 0.218815, 0.280154, 0.334665, 0.449788, 0.562618", \
                        "0.0797289, 0.0936421, 0.107826, 0.120625, 0.146444, 0.16882, 0.212334, 0.249023, 0.31965, 0.380272, 0.503676, 0.617612", \
                        "0.0780911, 0.0944251, 0.111086, 0.126124, 0.156447, 0.182692, 0.233585, 0.276273, 0.357493, 0.425585, 0.559899, 0.679959", \
                        "0.073452, 0.0919491, 0.110842, 0.127892, 0.162279, 0.192014, 0.249617, 0.297823, 0.389034, 0.464658, 0.610398, 0.737733", \
                        "0.066724, 0.087191, 0.108106, 0.126997, 0.165101, 0.198063, 0.261858, 0.315174, 0.415759, 0.498676, 0.656146, 0.790975", \
                        "0.058447, 0.080725, 0.103512, 0.124103, 0.165662, 0.2016, 0.271166, 0.329267, 0.438679, 0.528569, 0.697767, 0.840337");
                }
                fall_transition ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0170963, 0.0218436, 0.0272442, 0.0326205, 0.0449283, 0.0572023, 0.0855316, 0.113916, 0.179171, 0.244364, 0.39444, 0.544627", \
                        "0.0169655, 0.0217572, 0.0271948, 0.0325715, 0.044898, 0.0572275, 0.0855284, 0.11382, 0.179028, 0.244275, 0.394405, 0.544879", \
                        "0.0188513, 0.0231315, 0.0281853, 0.0332942, 0.0451853, 0.0572604, 0.0855541, 0.113917, 0.179179, 0.244444, 0.394376, 0.544713", \
                        "0.0226473, 0.0269911, 0.0318325, 0.0364613, 0.047503, 0.0590013, 0.0861446, 0.114016, 0.179183, 0.24449, 0.394478, 0.54472", \
                        "0.0265097, 0.0310494, 0.0360341, 0.0408282, 0.0515376, 0.0622314, 0.0882409, 0.115183, 0.179191, 0.244406, 0.394627, 0.544857", \
                        "0.0351648, 0.0403478, 0.0458934, 0.0510845, 0.0622293, 0.0730182, 0.0969352, 0.121765, 0.182366, 0.245463, 0.394711, 0.544731", \
                        "0.0431375, 0.0490372, 0.05521, 0.0608501, 0.0729056, 0.0841628, 0.108404, 0.132042, 0.189024, 0.249721, 0.395247, 0.544843", \
                        "0.0516696, 0.0584266, 0.0652769, 0.0715865, 0.0847683, 0.0967561, 0.121872, 0.145956, 0.200097, 0.257439, 0.39859, 0.545607", \
                        "0.0597237, 0.0671407, 0.0747724, 0.0816653, 0.0958838, 0.108691, 0.135243, 0.159458, 0.213708, 0.268245, 0.40445, 0.548319", \
                        "0.0747358, 0.0833277, 0.092263, 0.100413, 0.116641, 0.131043, 0.160124, 0.186326, 0.241963, 0.295012, 0.422188, 0.559373", \
                        "0.0905895, 0.100624, 0.111029, 0.120266, 0.138835, 0.155094, 0.187366, 0.215766, 0.27391, 0.328134, 0.450185, 0.57975", \
                        "0.105478, 0.116845, 0.12827, 0.138743, 0.159322, 0.177214, 0.212752, 0.243096, 0.304753, 0.360614, 0.483166, 0.605905", \
                        "0.119327, 0.131931, 0.144656, 0.156133, 0.179063, 0.198527, 0.236573, 0.269319, 0.334112, 0.39225, 0.516303, 0.637187", \
                        "0.132811, 0.146455, 0.160413, 0.172729, 0.197376, 0.218525, 0.25918, 0.29408, 0.362622, 0.422967, 0.549567, 0.670818");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.0531104, 0.058552, 0.0639086, 0.0699969, 0.076023, 0.0879223, 0.101449, 0.114856, 0.141452, 0.171834, 0.202088, 0.262382, 0.331562, 0.400643, 0.538693, 0.697344, 0.855953, 1.17311", \
                        "0.0566446, 0.0620462, 0.0673829, 0.0734652, 0.0794979, 0.0914433, 0.105043, 0.11854, 0.145305, 0.175853, 0.20624, 0.26675, 0.336097, 0.405316, 0.543525, 0.702307, 0.860954, 1.17822", \
                        "0.062042, 0.0673793, 0.072665, 0.0787002, 0.0846941, 0.0965911, 0.110176, 0.123662, 0.15046, 0.181075, 0.21154, 0.27217, 0.341649, 0.410947, 0.549268, 0.708123, 0.866939, 1.18423", \
                        "0.0679559, 0.073244, 0.0784881, 0.0844833, 0.0904384, 0.102279, 0.115807, 0.129265, 0.156036, 0.186651, 0.217131, 0.277825, 0.347374, 0.41673, 0.555186, 0.714145, 0.872918, 1.1903", \
                        "0.0750739, 0.0803149, 0.0855164, 0.0914672, 0.097389, 0.109171, 0.122642, 0.136058, 0.162773, 0.193354, 0.223826, 0.284534, 0.354128, 0.423537, 0.562062, 0.72112, 0.879972, 1.1974", \
                        "0.0823745, 0.0875674, 0.092734, 0.0986459, 0.104535, 0.116261, 0.129689, 0.143064, 0.169709, 0.20025, 0.2307, 0.291396, 0.360994, 0.430427, 0.568988, 0.728112, 0.886951, 1.20454", \
                        "0.0971825, 0.102577, 0.107514, 0.113328, 0.119153, 0.130788, 0.144126, 0.157429, 0.183966, 0.214408, 0.244791, 0.305418, 0.374987, 0.444424, 0.583039, 0.742225, 0.901184, 1.21881", \
                        "0.112085, 0.118273, 0.124118, 0.130467, 0.136446, 0.147852, 0.161095, 0.174328, 0.200747, 0.231087, 0.261386, 0.321921, 0.391418, 0.46082, 0.599438, 0.758632, 0.917593, 1.23531", \
                        "0.125484, 0.132365, 0.138868, 0.145927, 0.152609, 0.165106, 0.178287, 0.191435, 0.217746, 0.247991, 0.27822, 0.33863, 0.408055, 0.477421, 0.615979, 0.775179, 0.934192, 1.25194", \
                        "0.149197, 0.157335, 0.165006, 0.173323, 0.181198, 0.195876, 0.211371, 0.225729, 0.252143, 0.282209, 0.312297, 0.372497, 0.441752, 0.511005, 0.649418, 0.808489, 0.967506, 1.28529", \
                        "0.173192, 0.182576, 0.1914, 0.200991, 0.210072, 0.226981, 0.244798, 0.261262, 0.291203, 0.322067, 0.351991, 0.411954, 0.481021, 0.550125, 0.688367, 0.847289, 1.00624, 1.32398", \
                        "0.194816, 0.205297, 0.215159, 0.225873, 0.236007, 0.254929, 0.274826, 0.293194, 0.326536, 0.360839, 0.391992, 0.451709, 0.520572, 0.589536, 0.727567, 0.886384, 1.04522, 1.36282", \
                        "0.214794, 0.226251, 0.237045, 0.248774, 0.259868, 0.280582, 0.302369, 0.322481, 0.35897, 0.396424, 0.430425, 0.491652, 0.56034, 0.629146, 0.766942, 0.925607, 1.08434, 1.40183", \
                        "0.233557, 0.245885, 0.257521, 0.27016, 0.282146, 0.304478, 0.328015, 0.349763, 0.389162, 0.429568, 0.466199, 0.531534, 0.600251, 0.668926, 0.806517, 0.965017, 1.12362, 1.44098", \
                        "0.273573, 0.287623, 0.300914, 0.315407, 0.329147, 0.354849, 0.381934, 0.40698, 0.452436, 0.499018, 0.541177, 0.616197, 0.691975, 0.76107, 0.898179, 1.0563, 1.21464, 1.53162", \
                        "0.310548, 0.326036, 0.340693, 0.356718, 0.371975, 0.400513, 0.430664, 0.458644, 0.509364, 0.561428, 0.608518, 0.692281, 0.776646, 0.852259, 0.990326, 1.14805, 1.30608, 1.62266", \
                        "0.345523, 0.362187, 0.378067, 0.395406, 0.411926, 0.442948, 0.475806, 0.506315, 0.5618, 0.618822, 0.670358, 0.762012, 0.85433, 0.936946, 1.0828, 1.24014, 1.39787, 1.71402", \
                        "0.378989, 0.396773, 0.413642, 0.432161, 0.449851, 0.48301, 0.518288, 0.551105, 0.610856, 0.672304, 0.728074, 0.827043, 0.926668, 1.0158, 1.17274, 1.33253, 1.48994, 1.80565");
                }
                rise_transition ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.0463418, 0.0532556, 0.0600877, 0.0680076, 0.0758565, 0.0915892, 0.109516, 0.127564, 0.163539, 0.20484, 0.246122, 0.328432, 0.423288, 0.517937, 0.70749, 0.925153, 1.14286, 1.57829", \
                        "0.0463051, 0.0532252, 0.0600758, 0.0679896, 0.0758428, 0.0915249, 0.109517, 0.127592, 0.163446, 0.204835, 0.246081, 0.328566, 0.423398, 0.517802, 0.707521, 0.925409, 1.14291, 1.57817", \
                        "0.0462033, 0.0531632, 0.0600236, 0.0679587, 0.0758609, 0.0915094, 0.109608, 0.127605, 0.163433, 0.204842, 0.246114, 0.328524, 0.423106, 0.517828, 0.707462, 0.925064, 1.14278, 1.57829", \
                        "0.0459771, 0.0529941, 0.0599155, 0.0678923, 0.0758067, 0.0915541, 0.109599, 0.127488, 0.163411, 0.204833, 0.246085, 0.328524, 0.423295, 0.518055, 0.707261, 0.925379, 1.14277, 1.57818", \
                        "0.0466425, 0.0532019, 0.0598428, 0.0676497, 0.075657, 0.0914268, 0.109571, 0.127541, 0.163536, 0.20481, 0.246109, 0.328562, 0.423114, 0.517752, 0.707254, 0.925151, 1.14271, 1.57834", \
                        "0.0483105, 0.0545761, 0.0609234, 0.068334, 0.075871, 0.0912317, 0.109482, 0.127539, 0.163454, 0.204827, 0.24612, 0.328574, 0.423101, 0.517748, 0.707658, 0.925356, 1.14286, 1.57815", \
                        "0.0533538, 0.0588959, 0.0648528, 0.0717064, 0.0787525, 0.0929992, 0.110086, 0.127612, 0.163344, 0.204701, 0.246099, 0.328553, 0.423284, 0.518152, 0.707395, 0.925147, 1.14284, 1.57814", \
                        "0.060826, 0.0659895, 0.0711994, 0.0775928, 0.084086, 0.097352, 0.113294, 0.129929, 0.163966, 0.204727, 0.246092, 0.328555, 0.423148, 0.517826, 0.70713, 0.925377, 1.14285, 1.57833", \
                        "0.0666661, 0.073436, 0.079012, 0.084924, 0.090846, 0.103297, 0.118455, 0.134028, 0.166666, 0.205711, 0.245944, 0.328587, 0.423402, 0.518054, 0.707622, 0.925368, 1.14283, 1.57827", \
                        "0.077004, 0.084376, 0.091423, 0.098865, 0.106018, 0.118217, 0.131665, 0.145898, 0.175714, 0.21207, 0.24984, 0.329021, 0.423373, 0.517891, 0.707648, 0.925124, 1.14289, 1.57842", \
                        "0.088494, 0.096667, 0.104253, 0.112558, 0.120308, 0.134745, 0.150072, 0.163256, 0.190474, 0.224131, 0.259496, 0.334221, 0.424252, 0.517933, 0.707328, 0.924947, 1.14285, 1.57813", \
                        "0.099154, 0.108197, 0.11659, 0.125551, 0.133802, 0.149472, 0.16574, 0.181209, 0.208133, 0.23944, 0.272445, 0.34341, 0.429756, 0.51969, 0.707703, 0.92517, 1.14275, 1.57825", \
                        "0.10889, 0.118794, 0.12783, 0.137399, 0.146788, 0.163269, 0.180755, 0.197005, 0.226331, 0.256552, 0.287865, 0.355155, 0.438052, 0.525249, 0.707659, 0.925, 1.14272, 1.57813", \
                        "0.117861, 0.128543, 0.138528, 0.148873, 0.158695, 0.176589, 0.194874, 0.212167, 0.243191, 0.275247, 0.305241, 0.369483, 0.449004, 0.533392, 0.710881, 0.924991, 1.14262, 1.57812", \
                        "0.136942, 0.149125, 0.160495, 0.172593, 0.1838, 0.204231, 0.225255, 0.244495, 0.279261, 0.314818, 0.347792, 0.407982, 0.481139, 0.559265, 0.726374, 0.930558, 1.14309, 1.57811", \
                        "0.15379, 0.167303, 0.179854, 0.193566, 0.20594, 0.228979, 0.252433, 0.273833, 0.312263, 0.351228, 0.386864, 0.450944, 0.519797, 0.592901, 0.750765, 0.945559, 1.15017, 1.57813", \
                        "0.16916, 0.184071, 0.197956, 0.212597, 0.226452, 0.251522, 0.277278, 0.300832, 0.342431, 0.384913, 0.423242, 0.491962, 0.562326, 0.631802, 0.781333, 0.967885, 1.16504, 1.58066", \
                        "0.183581, 0.199475, 0.214431, 0.230378, 0.245178, 0.272353, 0.300132, 0.32566, 0.370894, 0.416511, 0.457566, 0.53059, 0.605319, 0.673782, 0.816619, 0.995357, 1.1858, 1.58975");
                }
                cell_fall ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.0116931, 0.0129059, 0.0140768, 0.0153873, 0.0166706, 0.0191873, 0.0220384, 0.0248636, 0.0304721, 0.036889, 0.0432874, 0.0560574, 0.0707287, 0.085389, 0.1147, 0.148403, 0.182104, 0.249504", \
                        "0.0159509, 0.017461, 0.0188116, 0.0201696, 0.021472, 0.0240255, 0.0269111, 0.029763, 0.0354069, 0.0418547, 0.0482734, 0.0610711, 0.0757589, 0.0904312, 0.119755, 0.153468, 0.187178, 0.254575", \
                        "0.0190715, 0.02107, 0.0228606, 0.0247245, 0.0264279, 0.0294829, 0.0325576, 0.0354165, 0.0410776, 0.0475378, 0.0539654, 0.066782, 0.0814828, 0.096164, 0.125497, 0.159217, 0.192929, 0.260335", \
                        "0.0212503, 0.0236596, 0.0258174, 0.0280681, 0.030124, 0.0338079, 0.0375379, 0.0408843, 0.046783, 0.0532449, 0.059675, 0.0724933, 0.0872009, 0.101886, 0.131226, 0.164949, 0.198663, 0.266074", \
                        "0.0230831, 0.0259044, 0.0284339, 0.0310735, 0.0334877, 0.0378103, 0.0421811, 0.0460954, 0.052988, 0.0598593, 0.0662837, 0.0790982, 0.0938004, 0.108483, 0.137825, 0.171554, 0.205268, 0.27268", \
                        "0.0244402, 0.0276291, 0.0304913, 0.033478, 0.036211, 0.0411069, 0.0460563, 0.0504844, 0.058266, 0.066025, 0.0729224, 0.0857265, 0.100424, 0.115102, 0.144437, 0.178154, 0.211874, 0.279282", \
                        "0.0262256, 0.0300597, 0.033504, 0.0371038, 0.0403998, 0.0463067, 0.0522794, 0.057621, 0.0669913, 0.076303, 0.0845579, 0.0989653, 0.113717, 0.128375, 0.157688, 0.191395, 0.225103, 0.292504", \
                        "0.0272766, 0.0317575, 0.0357839, 0.0399973, 0.0438567, 0.0507793, 0.0577824, 0.064045, 0.0750241, 0.0859162, 0.0955522, 0.112325, 0.128915, 0.143756, 0.173023, 0.206702, 0.240395, 0.307767", \
                        "0.0276119, 0.0326693, 0.037221, 0.0419804, 0.0463425, 0.0541691, 0.0620912, 0.0691799, 0.0816028, 0.0939197, 0.104801, 0.123711, 0.142369, 0.158845, 0.18841, 0.222056, 0.255713, 0.32305", \
                        "0.0268593, 0.0329438, 0.0384171, 0.0441406, 0.0493861, 0.0588097, 0.0683523, 0.0768905, 0.091865, 0.106705, 0.119801, 0.142514, 0.164859, 0.18454, 0.21868, 0.252881, 0.286466, 0.353715", \
                        "0.0244286, 0.0315428, 0.0379403, 0.0446401, 0.0507816, 0.0618099, 0.0729782, 0.0829792, 0.10052, 0.117901, 0.133235, 0.159797, 0.185892, 0.208821, 0.248509, 0.287551, 0.32208, 0.389189", \
                        "0.0208694, 0.0289197, 0.0361544, 0.0437233, 0.0506633, 0.0631263, 0.0757506, 0.0870604, 0.106892, 0.126549, 0.143892, 0.173922, 0.203386, 0.229248, 0.273934, 0.317805, 0.356417, 0.424791", \
                        "0.0165288, 0.025417, 0.0334013, 0.04177, 0.0494439, 0.0632189, 0.0771812, 0.0896858, 0.111622, 0.133363, 0.152544, 0.18575, 0.218311, 0.246872, 0.296163, 0.344484, 0.386943, 0.460476", \
                        "0.0115778, 0.0212384, 0.0299201, 0.0390299, 0.0473803, 0.0623844, 0.0775853, 0.0911945, 0.115086, 0.138764, 0.159655, 0.195817, 0.231265, 0.262341, 0.31593, 0.368396, 0.414453, 0.49412", \
                        "-0.0015317, 0.0097295, 0.0198772, 0.030513, 0.0402676, 0.0578112, 0.0756008, 0.0915428, 0.119503, 0.147236, 0.171702, 0.214053, 0.25555, 0.291904, 0.354511, 0.415702, 0.46932, 0.561866", \
                        "-0.016304, -0.0036517, 0.0077808, 0.0197662, 0.0307792, 0.0505751, 0.0706808, 0.0886881, 0.12031, 0.151665, 0.179338, 0.227234, 0.274156, 0.315249, 0.385985, 0.45503, 0.515463, 0.619605", \
                        "-0.032172, -0.018305, -0.005744, 0.007448, 0.019588, 0.041436, 0.063628, 0.083541, 0.118495, 0.153167, 0.183774, 0.236761, 0.288659, 0.334108, 0.412293, 0.488569, 0.55527, 0.670091", \
                        "-0.048905, -0.033951, -0.020397, -0.006064, 0.007085, 0.03085, 0.054978, 0.076615, 0.114668, 0.152427, 0.185762, 0.243464, 0.299996, 0.349499, 0.43463, 0.517646, 0.590198, 0.714973");
                }
                fall_transition ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.00828588, 0.00990996, 0.0114964, 0.0132687, 0.0149931, 0.0183451, 0.0221123, 0.025826, 0.0331812, 0.041585, 0.0499706, 0.0667568, 0.0860526, 0.105373, 0.143784, 0.188252, 0.232633, 0.321333", \
                        "0.0102823, 0.0114275, 0.0126682, 0.0141487, 0.0156418, 0.0186744, 0.0222159, 0.0258254, 0.0331747, 0.0415821, 0.0499615, 0.0667206, 0.0859874, 0.105348, 0.143914, 0.188219, 0.23262, 0.321384", \
                        "0.0145887, 0.0155128, 0.0163699, 0.0173301, 0.0184712, 0.0209561, 0.0239827, 0.0271588, 0.0337718, 0.0417458, 0.0499659, 0.0667383, 0.0860569, 0.10525, 0.143944, 0.188174, 0.232361, 0.321118", \
                        "0.018148, 0.0191341, 0.0201412, 0.0212777, 0.0223878, 0.0244127, 0.0269811, 0.0297477, 0.0356946, 0.0430245, 0.0507202, 0.0668429, 0.0860253, 0.105334, 0.143871, 0.188101, 0.232569, 0.321324", \
                        "0.0218887, 0.0229554, 0.0240446, 0.0252679, 0.0264742, 0.0287907, 0.0313086, 0.0336704, 0.0389191, 0.0455812, 0.0526954, 0.0678343, 0.0862374, 0.10532, 0.143944, 0.188112, 0.232507, 0.321329", \
                        "0.025354, 0.0265141, 0.027669, 0.0289879, 0.0302789, 0.0327884, 0.0354951, 0.03808, 0.0428813, 0.0489218, 0.0555409, 0.0697621, 0.0873232, 0.105742, 0.143907, 0.188298, 0.232556, 0.321413", \
                        "0.0316913, 0.0330299, 0.0343532, 0.0358386, 0.0372989, 0.0400944, 0.0431999, 0.0460831, 0.0515343, 0.0572088, 0.0627978, 0.0754489, 0.0915404, 0.10846, 0.144596, 0.188125, 0.232603, 0.321359", \
                        "0.0383436, 0.0398531, 0.0413376, 0.0430169, 0.044673, 0.0478073, 0.051247, 0.0545279, 0.060606, 0.0669114, 0.0728956, 0.084054, 0.0984739, 0.114119, 0.147927, 0.189403, 0.232784, 0.32128", \
                        "0.0445123, 0.0461524, 0.0478238, 0.0496709, 0.0514953, 0.0549844, 0.0587584, 0.0623446, 0.068943, 0.07588, 0.0823002, 0.0940664, 0.107018, 0.121392, 0.153288, 0.192837, 0.234274, 0.321146", \
                        "0.055824, 0.0577567, 0.059666, 0.061839, 0.0639516, 0.0680626, 0.072458, 0.0766101, 0.0842806, 0.0923411, 0.099803, 0.113224, 0.127125, 0.139733, 0.167513, 0.203515, 0.24166, 0.323691", \
                        "0.0677087, 0.0698823, 0.0721267, 0.0745954, 0.0770528, 0.0816981, 0.0868122, 0.091559, 0.100358, 0.109429, 0.117831, 0.133126, 0.148772, 0.162764, 0.188641, 0.220755, 0.255741, 0.332408", \
                        "0.0787653, 0.0812093, 0.0836692, 0.0864151, 0.0891353, 0.0943731, 0.0999988, 0.105323, 0.11512, 0.125282, 0.134548, 0.151406, 0.16853, 0.184302, 0.211872, 0.241417, 0.273928, 0.345201", \
                        "0.0892185, 0.0918698, 0.0945514, 0.0975877, 0.10055, 0.106282, 0.112453, 0.118298, 0.128945, 0.140055, 0.150313, 0.168466, 0.187093, 0.204079, 0.234313, 0.264446, 0.294514, 0.361312", \
                        "0.0992051, 0.102018, 0.104935, 0.108152, 0.111423, 0.117566, 0.124291, 0.130575, 0.14217, 0.15413, 0.165001, 0.184881, 0.204802, 0.222973, 0.254952, 0.287749, 0.317106, 0.379642", \
                        "0.120835, 0.124077, 0.127415, 0.131199, 0.134798, 0.142012, 0.149745, 0.157021, 0.170328, 0.184207, 0.196887, 0.219424, 0.24264, 0.263026, 0.29975, 0.336535, 0.369946, 0.429337", \
                        "0.141135, 0.144708, 0.148366, 0.152617, 0.156672, 0.164753, 0.173343, 0.181535, 0.196582, 0.212075, 0.22631, 0.251561, 0.277292, 0.300133, 0.340667, 0.38155, 0.418284, 0.483294", \
                        "0.16031, 0.164268, 0.16826, 0.172797, 0.177447, 0.18623, 0.195719, 0.204738, 0.22108, 0.238245, 0.253755, 0.281661, 0.309565, 0.334811, 0.379136, 0.423593, 0.46324, 0.533533", \
                        "0.178721, 0.182968, 0.187317, 0.192191, 0.197086, 0.206747, 0.217109, 0.226719, 0.244718, 0.263262, 0.280023, 0.310169, 0.340515, 0.367538, 0.415323, 0.463116, 0.505879, 0.581287");
                }
            }
        }
    }
}

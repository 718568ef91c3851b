/*
 * Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__a21oi_1
 * Corner tt, factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.
 * Tables: nominal sweep, 30 ngspice decks, run digest 481a64cd47ac15767b79328b36852c8cfe78c836c2c4ec6b239db21df375b429.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and starting index points from the kit tt Liberty, with index points added where
 * the nominal sweep showed interpolation error over its share; every table value from the runs above.
 * Process surrogate (build/model): design on-cube, unseen-point gate worst 0.384 of the bound (5% or 2 ps), gate run digest 7d891521d3a7b7d3e626645ec09432827c8b4a71efc9d70218ed66e7615ae15c.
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

    lu_table_template ("delay_template_16x13") {
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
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
                cell_rise ("delay_template_16x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0500604, 0.0613395, 0.0736714, 0.0856691, 0.112662, 0.139216, 0.169496, 0.199743, 0.259904, 0.398097, 0.536035, 0.853169, 1.17025", \
                        "0.0544997, 0.0655699, 0.0779124, 0.0900493, 0.117301, 0.144176, 0.174732, 0.205087, 0.265545, 0.40401, 0.542073, 0.859358, 1.17652", \
                        "0.060683, 0.0714854, 0.0837119, 0.0957486, 0.12308, 0.150003, 0.180691, 0.211203, 0.271761, 0.410416, 0.548657, 0.866184, 1.18342", \
                        "0.066952, 0.0775736, 0.0896584, 0.101595, 0.128856, 0.155771, 0.186483, 0.21704, 0.277753, 0.416608, 0.554967, 0.872595, 1.18992", \
                        "0.0807758, 0.0913874, 0.103287, 0.115081, 0.142055, 0.168832, 0.199581, 0.230095, 0.291018, 0.430125, 0.568667, 0.886511, 1.20396", \
                        "0.0927036, 0.104587, 0.116697, 0.128446, 0.155225, 0.181906, 0.21259, 0.243073, 0.30396, 0.443117, 0.581852, 0.899887, 1.21746", \
                        "0.104826, 0.117754, 0.131291, 0.143671, 0.170476, 0.197073, 0.227593, 0.258096, 0.318917, 0.458227, 0.596893, 0.915093, 1.23273", \
                        "0.115953, 0.129919, 0.144348, 0.157731, 0.185666, 0.212221, 0.242693, 0.273126, 0.333935, 0.473158, 0.61184, 0.930152, 1.24799", \
                        "0.135736, 0.151973, 0.168307, 0.183176, 0.214191, 0.242441, 0.27295, 0.303322, 0.363937, 0.503043, 0.641816, 0.960331, 1.27825", \
                        "0.155523, 0.174418, 0.193079, 0.209768, 0.243899, 0.274593, 0.307414, 0.338209, 0.398833, 0.537885, 0.676636, 0.995205, 1.31323", \
                        "0.173056, 0.1945, 0.215469, 0.234026, 0.271367, 0.304414, 0.339369, 0.372197, 0.433735, 0.572819, 0.711566, 1.03016, 1.34824", \
                        "0.203789, 0.229861, 0.255189, 0.27735, 0.321137, 0.358939, 0.398195, 0.434525, 0.501698, 0.642785, 0.781606, 1.10025, 1.4184", \
                        "0.235047, 0.265683, 0.295415, 0.321368, 0.372197, 0.41544, 0.459625, 0.499977, 0.57352, 0.723263, 0.862402, 1.18123, 1.49945", \
                        "0.264018, 0.298487, 0.332011, 0.361286, 0.418531, 0.466962, 0.51597, 0.56029, 0.640125, 0.799958, 0.943104, 1.26228, 1.5806", \
                        "0.291848, 0.329588, 0.366366, 0.39855, 0.461557, 0.514751, 0.568398, 0.616603, 0.702631, 0.872414, 1.02252, 1.34332, 1.66181", \
                        "0.319124, 0.359669, 0.399284, 0.434022, 0.502168, 0.559765, 0.617745, 0.669698, 0.761791, 0.941379, 1.09837, 1.4243, 1.74302");
                }
                rise_transition ("delay_template_16x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0329338, 0.0465253, 0.0621822, 0.0777996, 0.113628, 0.149474, 0.190688, 0.231797, 0.314268, 0.503638, 0.692849, 1.12808, 1.56338", \
                        "0.0329655, 0.0465652, 0.0621884, 0.0777917, 0.11366, 0.149482, 0.190647, 0.231799, 0.314104, 0.503315, 0.692959, 1.12801, 1.56332", \
                        "0.0330051, 0.0465799, 0.0621625, 0.0778105, 0.113599, 0.149369, 0.190559, 0.231796, 0.314232, 0.503275, 0.69258, 1.12799, 1.56333", \
                        "0.0331224, 0.0466261, 0.0621943, 0.077807, 0.113616, 0.149473, 0.190615, 0.231738, 0.3142, 0.503271, 0.693086, 1.12811, 1.5633", \
                        "0.035097, 0.0476039, 0.0625822, 0.0779526, 0.113659, 0.149489, 0.190651, 0.231909, 0.314036, 0.5036, 0.692974, 1.12803, 1.56322", \
                        "0.0388362, 0.0506675, 0.0648997, 0.0794811, 0.113914, 0.149519, 0.190665, 0.231837, 0.314013, 0.503258, 0.692818, 1.12796, 1.56328", \
                        "0.0437716, 0.0552481, 0.0686847, 0.0826863, 0.115964, 0.150283, 0.190763, 0.231716, 0.31412, 0.503532, 0.692822, 1.1279, 1.56339", \
                        "0.0479673, 0.0603432, 0.0734801, 0.0867802, 0.119008, 0.152456, 0.191877, 0.232053, 0.31412, 0.503345, 0.692657, 1.12824, 1.5633", \
                        "0.0566226, 0.0694501, 0.0835231, 0.0970541, 0.126965, 0.158691, 0.196575, 0.235289, 0.314842, 0.503139, 0.692382, 1.12769, 1.56301", \
                        "0.0667511, 0.0800173, 0.0945758, 0.108378, 0.139026, 0.168723, 0.204691, 0.241965, 0.318941, 0.503289, 0.692371, 1.1277, 1.563", \
                        "0.0767535, 0.0906035, 0.105556, 0.119792, 0.151116, 0.180978, 0.214973, 0.250755, 0.325268, 0.505614, 0.692384, 1.12768, 1.56301", \
                        "0.0958879, 0.111055, 0.12701, 0.142236, 0.174631, 0.205468, 0.239889, 0.273348, 0.343096, 0.515437, 0.696398, 1.1277, 1.563", \
                        "0.116578, 0.13306, 0.150575, 0.166766, 0.201103, 0.233112, 0.268317, 0.302752, 0.369765, 0.533144, 0.707709, 1.12899, 1.56301", \
                        "0.135916, 0.153658, 0.172481, 0.189775, 0.226278, 0.259713, 0.296126, 0.331234, 0.39946, 0.555925, 0.724265, 1.13545, 1.56328", \
                        "0.154145, 0.172873, 0.192853, 0.211451, 0.250026, 0.285109, 0.322889, 0.358979, 0.428464, 0.582645, 0.744905, 1.14618, 1.56707", \
                        "0.171184, 0.190844, 0.21196, 0.231611, 0.272565, 0.309341, 0.348656, 0.385897, 0.456864, 0.612369, 0.768861, 1.16045, 1.57449");
                }
                cell_fall ("delay_template_16x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0225564, 0.0267544, 0.031314, 0.0357163, 0.0455337, 0.0551249, 0.0660192, 0.0768296, 0.0983143, 0.147443, 0.196402, 0.308829, 0.421136", \
                        "0.0267419, 0.030944, 0.035527, 0.0399498, 0.0498006, 0.0594132, 0.0703235, 0.0811449, 0.102643, 0.151787, 0.200753, 0.313189, 0.425499", \
                        "0.0321203, 0.0361328, 0.0406508, 0.0450621, 0.0549261, 0.0645561, 0.0754824, 0.086315, 0.107828, 0.156989, 0.205966, 0.318408, 0.430723", \
                        "0.0368619, 0.0414331, 0.0460011, 0.0503319, 0.0601476, 0.0697784, 0.0807121, 0.0915521, 0.113076, 0.16225, 0.211229, 0.323681, 0.435999", \
                        "0.044943, 0.0507513, 0.0566016, 0.0618586, 0.0724755, 0.0820189, 0.0929199, 0.103755, 0.125281, 0.174462, 0.223451, 0.335909, 0.448227", \
                        "0.0507874, 0.0576282, 0.0645325, 0.070733, 0.0832343, 0.0941141, 0.105312, 0.116094, 0.137588, 0.18675, 0.235729, 0.34818, 0.460502", \
                        "0.0558856, 0.0637547, 0.071717, 0.078872, 0.0932895, 0.105809, 0.118659, 0.130335, 0.151874, 0.20098, 0.249933, 0.362359, 0.474671", \
                        "0.0598146, 0.0685943, 0.0774957, 0.0855045, 0.101641, 0.115638, 0.129988, 0.142999, 0.16623, 0.215273, 0.264193, 0.376574, 0.488867", \
                        "0.0653133, 0.0757033, 0.0862525, 0.0957575, 0.114925, 0.131549, 0.14856, 0.16395, 0.191344, 0.244013, 0.292815, 0.405082, 0.517319", \
                        "0.0690808, 0.0810724, 0.09327, 0.10427, 0.126477, 0.14574, 0.16544, 0.183248, 0.214883, 0.275314, 0.326017, 0.438083, 0.550223", \
                        "0.0710116, 0.0844266, 0.0980861, 0.110419, 0.135335, 0.156957, 0.179064, 0.199037, 0.234487, 0.302011, 0.358216, 0.47121, 0.583223", \
                        "0.0712495, 0.0871399, 0.103363, 0.118034, 0.147687, 0.173445, 0.199794, 0.223588, 0.265778, 0.345925, 0.412319, 0.537765, 0.649505", \
                        "0.0676166, 0.0859523, 0.104715, 0.121687, 0.156071, 0.185959, 0.216542, 0.244171, 0.293128, 0.386012, 0.462744, 0.607073, 0.726305", \
                        "0.0612441, 0.0817406, 0.102726, 0.12174, 0.160285, 0.193833, 0.228179, 0.259207, 0.314221, 0.418492, 0.504528, 0.665894, 0.798648", \
                        "0.052944, 0.075389, 0.098395, 0.119247, 0.16155, 0.198389, 0.236147, 0.270276, 0.330786, 0.445475, 0.540038, 0.717074, 0.862317", \
                        "0.043208, 0.067413, 0.092262, 0.114788, 0.160562, 0.200436, 0.241334, 0.278315, 0.343908, 0.468249, 0.570731, 0.762331, 0.91925");
                }
                fall_transition ("delay_template_16x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0171496, 0.0218816, 0.0272806, 0.0326295, 0.0449267, 0.0572229, 0.0713694, 0.0855125, 0.11385, 0.179187, 0.244446, 0.394351, 0.544707", \
                        "0.0168187, 0.0216869, 0.0271679, 0.0325841, 0.0449219, 0.0572144, 0.0713821, 0.0855356, 0.113911, 0.179044, 0.244475, 0.394456, 0.544831", \
                        "0.0180017, 0.022315, 0.0273861, 0.0325893, 0.0448326, 0.0571709, 0.0713589, 0.085554, 0.113907, 0.179184, 0.244496, 0.394332, 0.544737", \
                        "0.0205449, 0.0243787, 0.0289959, 0.0338226, 0.0452621, 0.0571973, 0.0713304, 0.0855004, 0.113909, 0.179187, 0.244328, 0.39435, 0.544731", \
                        "0.0255963, 0.0304682, 0.0354135, 0.0396498, 0.0495943, 0.0602805, 0.0730986, 0.0863539, 0.113874, 0.179196, 0.244362, 0.394424, 0.544876", \
                        "0.0303254, 0.0358193, 0.0413278, 0.0463123, 0.0564546, 0.0660209, 0.077792, 0.090055, 0.115808, 0.179184, 0.244386, 0.394354, 0.544714", \
                        "0.0354715, 0.0416422, 0.0477723, 0.0533022, 0.0645276, 0.0745719, 0.085224, 0.0965437, 0.120597, 0.180713, 0.244488, 0.394365, 0.544698", \
                        "0.040289, 0.0470925, 0.0538556, 0.0598911, 0.0720378, 0.0828917, 0.0940002, 0.104695, 0.127219, 0.184247, 0.245664, 0.394521, 0.54476", \
                        "0.0491306, 0.0572209, 0.0650924, 0.0720517, 0.0859445, 0.0981631, 0.110721, 0.122317, 0.143552, 0.195326, 0.252394, 0.394716, 0.544325", \
                        "0.0584006, 0.0677565, 0.0768299, 0.0848535, 0.100645, 0.114219, 0.12823, 0.141047, 0.164347, 0.213013, 0.265648, 0.399958, 0.544657", \
                        "0.0668702, 0.0774198, 0.0876948, 0.0965767, 0.11423, 0.129251, 0.144549, 0.158411, 0.183642, 0.233717, 0.282796, 0.409799, 0.548715", \
                        "0.0823641, 0.0950903, 0.107337, 0.118052, 0.138888, 0.156461, 0.174304, 0.190427, 0.219009, 0.275135, 0.323934, 0.438821, 0.56731", \
                        "0.0984154, 0.11333, 0.127712, 0.140207, 0.164485, 0.184856, 0.205333, 0.223693, 0.256108, 0.31865, 0.372222, 0.482507, 0.600587", \
                        "0.113165, 0.130085, 0.146322, 0.160511, 0.187908, 0.210831, 0.233758, 0.254223, 0.290201, 0.358813, 0.41701, 0.531993, 0.642404", \
                        "0.126927, 0.145724, 0.163776, 0.179378, 0.209716, 0.235027, 0.260236, 0.282695, 0.322041, 0.396494, 0.458988, 0.58126, 0.689818", \
                        "0.139937, 0.160507, 0.180186, 0.197291, 0.230317, 0.257795, 0.285195, 0.309521, 0.352077, 0.432087, 0.498731, 0.62801, 0.740134");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0674343, 0.0778261, 0.0895627, 0.101169, 0.127636, 0.153933, 0.214167, 0.274251, 0.412278, 0.550218, 0.86739, 1.18447", \
                        "0.0724852, 0.0829604, 0.0947954, 0.106493, 0.13312, 0.159525, 0.219916, 0.280093, 0.418227, 0.556196, 0.873434, 1.19055", \
                        "0.0851438, 0.0955607, 0.107379, 0.119088, 0.145784, 0.172279, 0.232849, 0.29315, 0.431469, 0.569559, 0.886893, 1.20407", \
                        "0.0991509, 0.109513, 0.121277, 0.132949, 0.159598, 0.186086, 0.2467, 0.30707, 0.445489, 0.583624, 0.90112, 1.21834", \
                        "0.112746, 0.123125, 0.134862, 0.146503, 0.173108, 0.199568, 0.260174, 0.320543, 0.459036, 0.597266, 0.914803, 1.23207", \
                        "0.139983, 0.152024, 0.165021, 0.177258, 0.203896, 0.230324, 0.290882, 0.35125, 0.489803, 0.628086, 0.945747, 1.26312", \
                        "0.163697, 0.177137, 0.191484, 0.205, 0.234034, 0.260863, 0.321443, 0.38181, 0.520353, 0.658644, 0.976382, 1.29383", \
                        "0.188094, 0.203242, 0.219185, 0.23406, 0.265615, 0.294755, 0.356564, 0.416989, 0.555582, 0.693911, 1.01172, 1.32922", \
                        "0.2101, 0.226965, 0.24456, 0.26082, 0.294925, 0.326079, 0.391428, 0.452091, 0.59079, 0.729162, 1.04704, 1.36459", \
                        "0.249015, 0.269222, 0.290054, 0.309114, 0.348363, 0.383535, 0.455828, 0.521238, 0.661101, 0.799625, 1.11766, 1.43531", \
                        "0.288395, 0.312018, 0.336341, 0.358451, 0.403559, 0.443369, 0.52359, 0.594877, 0.741884, 0.880722, 1.19903, 1.5168", \
                        "0.324258, 0.350922, 0.378308, 0.403199, 0.453804, 0.498073, 0.586166, 0.663233, 0.819863, 0.961633, 1.28035, 1.59828", \
                        "0.358038, 0.387272, 0.417416, 0.444822, 0.50042, 0.548938, 0.644661, 0.727448, 0.893487, 1.04172, 1.36159, 1.67972", \
                        "0.390481, 0.422015, 0.454573, 0.484148, 0.544358, 0.596844, 0.699906, 0.788289, 0.963588, 1.11845, 1.44272, 1.76112");
                }
                rise_transition ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0463856, 0.0601045, 0.0758952, 0.0915953, 0.127582, 0.163516, 0.246066, 0.328587, 0.517863, 0.707297, 1.14297, 1.57815", \
                        "0.0463935, 0.0600937, 0.0758935, 0.0915964, 0.127597, 0.163421, 0.246086, 0.328591, 0.517864, 0.707566, 1.14304, 1.57822", \
                        "0.0464208, 0.0601124, 0.0758779, 0.091595, 0.127572, 0.163434, 0.246098, 0.328519, 0.517776, 0.707288, 1.14282, 1.57815", \
                        "0.046833, 0.0602882, 0.0759696, 0.091559, 0.127514, 0.163405, 0.246105, 0.328527, 0.518055, 0.707308, 1.14296, 1.57841", \
                        "0.0492782, 0.062079, 0.0770249, 0.0920114, 0.127673, 0.163525, 0.245962, 0.328547, 0.518051, 0.707645, 1.1428, 1.57818", \
                        "0.0576783, 0.069657, 0.0834719, 0.0976509, 0.131154, 0.165252, 0.246166, 0.328579, 0.517869, 0.707638, 1.14295, 1.57818", \
                        "0.0659366, 0.0786173, 0.0928136, 0.106208, 0.137777, 0.170495, 0.24848, 0.328731, 0.517755, 0.707075, 1.1426, 1.57806", \
                        "0.0756777, 0.0888625, 0.103434, 0.11746, 0.148094, 0.179256, 0.254249, 0.332244, 0.517755, 0.707076, 1.1426, 1.57805", \
                        "0.0854076, 0.0991981, 0.114058, 0.128474, 0.159858, 0.190046, 0.262153, 0.337929, 0.519591, 0.707078, 1.14261, 1.57806", \
                        "0.10441, 0.119374, 0.135235, 0.150375, 0.183001, 0.214111, 0.282923, 0.354269, 0.528541, 0.710466, 1.14261, 1.57805", \
                        "0.125013, 0.141334, 0.158627, 0.174704, 0.209069, 0.241149, 0.311448, 0.3793, 0.545165, 0.721017, 1.14361, 1.57805", \
                        "0.144294, 0.16198, 0.180538, 0.197708, 0.234068, 0.267521, 0.339582, 0.408259, 0.566975, 0.736768, 1.14962, 1.57821", \
                        "0.162058, 0.181211, 0.201137, 0.219493, 0.257945, 0.292933, 0.367138, 0.436975, 0.592666, 0.756676, 1.15988, 1.58169", \
                        "0.178626, 0.199092, 0.220425, 0.239926, 0.280511, 0.317217, 0.393873, 0.465164, 0.621355, 0.779873, 1.17368, 1.58876");
                }
                cell_fall ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0257448, 0.029921, 0.0344667, 0.0388598, 0.0486666, 0.058252, 0.0799497, 0.10143, 0.150556, 0.199513, 0.31194, 0.424247", \
                        "0.0298334, 0.0340177, 0.0385786, 0.0429843, 0.052811, 0.0624083, 0.0841218, 0.105609, 0.154741, 0.203705, 0.316136, 0.428441", \
                        "0.0384934, 0.0429247, 0.0475784, 0.0519745, 0.0618218, 0.0714532, 0.0932202, 0.114739, 0.163905, 0.212883, 0.32533, 0.437646", \
                        "0.0462994, 0.051358, 0.0566318, 0.0615416, 0.0720161, 0.0817589, 0.1036, 0.125168, 0.174392, 0.223399, 0.335879, 0.448208", \
                        "0.052474, 0.0582418, 0.0641679, 0.0696158, 0.0810453, 0.0915564, 0.113899, 0.135533, 0.18484, 0.233885, 0.346406, 0.458758", \
                        "0.0626342, 0.0699854, 0.0774757, 0.0842633, 0.0981422, 0.110489, 0.135851, 0.158952, 0.208758, 0.257937, 0.370599, 0.483016", \
                        "0.069315, 0.0780656, 0.0869841, 0.0950382, 0.111385, 0.125712, 0.154351, 0.179713, 0.232365, 0.281798, 0.394666, 0.507181", \
                        "0.0743551, 0.0845624, 0.0949606, 0.104344, 0.123334, 0.139874, 0.172441, 0.200586, 0.257474, 0.309025, 0.422271, 0.534927", \
                        "0.0774563, 0.0889883, 0.100737, 0.111342, 0.132766, 0.151378, 0.187774, 0.218811, 0.280136, 0.334621, 0.44973, 0.562574", \
                        "0.0797451, 0.0936589, 0.107841, 0.12064, 0.146457, 0.168831, 0.212345, 0.249034, 0.319652, 0.380254, 0.50362, 0.61755", \
                        "0.0781136, 0.0944414, 0.11111, 0.126146, 0.156469, 0.182715, 0.233607, 0.276297, 0.357509, 0.425594, 0.55988, 0.67992", \
                        "0.0734729, 0.0919721, 0.110867, 0.127914, 0.162309, 0.192051, 0.249652, 0.297862, 0.389075, 0.464691, 0.610408, 0.73772", \
                        "0.066747, 0.087217, 0.10814, 0.127032, 0.165143, 0.198105, 0.261899, 0.315215, 0.415808, 0.498695, 0.656171, 0.790978", \
                        "0.058478, 0.080758, 0.103552, 0.12414, 0.165701, 0.201649, 0.271215, 0.329313, 0.438732, 0.528595, 0.697792, 0.840361");
                }
                fall_transition ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0170958, 0.021844, 0.0272518, 0.032609, 0.044914, 0.0572284, 0.0855358, 0.113859, 0.179142, 0.244364, 0.39444, 0.544627", \
                        "0.016955, 0.0217627, 0.027194, 0.03258, 0.0449049, 0.0571999, 0.0855392, 0.113914, 0.179146, 0.244275, 0.394405, 0.544879", \
                        "0.0188625, 0.0231329, 0.0281815, 0.0332853, 0.0451961, 0.0572645, 0.08552, 0.11391, 0.17913, 0.244444, 0.394376, 0.544713", \
                        "0.022647, 0.026988, 0.031814, 0.0364399, 0.047517, 0.0589799, 0.0861947, 0.114016, 0.179196, 0.24449, 0.394478, 0.54472", \
                        "0.0265359, 0.0310561, 0.0359988, 0.0408116, 0.0515405, 0.0622284, 0.0882492, 0.115271, 0.179188, 0.244406, 0.394627, 0.544857", \
                        "0.0351494, 0.0403589, 0.0458304, 0.0510288, 0.0622602, 0.0730247, 0.0969514, 0.121739, 0.182371, 0.245463, 0.394711, 0.544731", \
                        "0.0431681, 0.0490346, 0.0551769, 0.0608938, 0.0729649, 0.0842213, 0.108438, 0.132001, 0.189021, 0.249535, 0.394982, 0.544332", \
                        "0.0517271, 0.0583536, 0.0652653, 0.0715981, 0.0846576, 0.0966989, 0.121936, 0.145847, 0.199925, 0.25735, 0.398357, 0.545013", \
                        "0.0596866, 0.0671333, 0.0747739, 0.081695, 0.0959067, 0.108651, 0.134884, 0.159462, 0.213445, 0.267977, 0.404238, 0.547878", \
                        "0.0747165, 0.0833587, 0.0923561, 0.100342, 0.116641, 0.131064, 0.160093, 0.186165, 0.241547, 0.294853, 0.42186, 0.559055", \
                        "0.0905117, 0.100652, 0.11083, 0.120123, 0.138658, 0.154939, 0.187115, 0.215331, 0.273386, 0.32777, 0.449675, 0.579341", \
                        "0.105328, 0.116666, 0.12823, 0.138536, 0.159192, 0.177195, 0.212436, 0.242862, 0.304221, 0.360162, 0.482642, 0.605699", \
                        "0.119235, 0.131882, 0.144538, 0.155929, 0.178637, 0.198161, 0.23631, 0.268878, 0.333738, 0.391721, 0.516026, 0.636908", \
                        "0.132632, 0.146273, 0.160021, 0.172414, 0.197038, 0.218111, 0.259115, 0.293898, 0.362204, 0.422426, 0.549175, 0.670549");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.0531103, 0.058549, 0.063909, 0.0699971, 0.0760205, 0.0879218, 0.10145, 0.114856, 0.141451, 0.171834, 0.202088, 0.262376, 0.331563, 0.400654, 0.538712, 0.697337, 0.855953, 1.17312", \
                        "0.0566442, 0.0620471, 0.0673829, 0.0734652, 0.0794972, 0.0914418, 0.105043, 0.118539, 0.145301, 0.175849, 0.20624, 0.266746, 0.336103, 0.40531, 0.543511, 0.70232, 0.860962, 1.17819", \
                        "0.0620412, 0.067379, 0.0726668, 0.0786992, 0.0846941, 0.0965939, 0.11017, 0.12366, 0.150461, 0.181075, 0.211535, 0.27217, 0.341644, 0.410952, 0.549292, 0.708201, 0.866914, 1.18422", \
                        "0.0679561, 0.0732455, 0.0784887, 0.084483, 0.0904399, 0.102279, 0.115807, 0.129266, 0.156036, 0.186651, 0.217133, 0.277825, 0.347379, 0.41673, 0.555156, 0.714141, 0.872924, 1.1903", \
                        "0.0750805, 0.0803139, 0.0855207, 0.0914669, 0.097389, 0.10917, 0.122645, 0.13606, 0.162767, 0.193358, 0.223829, 0.284547, 0.354128, 0.423544, 0.56206, 0.721089, 0.879965, 1.19743", \
                        "0.0823789, 0.0875709, 0.0927347, 0.0986494, 0.104535, 0.116261, 0.129689, 0.143067, 0.169711, 0.20025, 0.230701, 0.29139, 0.360996, 0.430428, 0.568992, 0.728064, 0.886986, 1.20454", \
                        "0.0971913, 0.102577, 0.10751, 0.113328, 0.119155, 0.130788, 0.144129, 0.157432, 0.183967, 0.214407, 0.244791, 0.305421, 0.374983, 0.444425, 0.583039, 0.742203, 0.901186, 1.21881", \
                        "0.112083, 0.118274, 0.124115, 0.130467, 0.136445, 0.14785, 0.161096, 0.17433, 0.200747, 0.23109, 0.261389, 0.321916, 0.391419, 0.460825, 0.599433, 0.758568, 0.917571, 1.23529", \
                        "0.125489, 0.132364, 0.13886, 0.145916, 0.15261, 0.165104, 0.178287, 0.191436, 0.217745, 0.247995, 0.278224, 0.338637, 0.408059, 0.477421, 0.615982, 0.775129, 0.934193, 1.2519", \
                        "0.149216, 0.157331, 0.164994, 0.173313, 0.181189, 0.195877, 0.211364, 0.225726, 0.252122, 0.282195, 0.312284, 0.372477, 0.441719, 0.510949, 0.649346, 0.808448, 0.967451, 1.28523", \
                        "0.173186, 0.182574, 0.191392, 0.200982, 0.210064, 0.226971, 0.244776, 0.261255, 0.291173, 0.322033, 0.351963, 0.41193, 0.480986, 0.550075, 0.688282, 0.847258, 1.00619, 1.32392", \
                        "0.194806, 0.205283, 0.215147, 0.22587, 0.235993, 0.254889, 0.274784, 0.293167, 0.326497, 0.360784, 0.391951, 0.451674, 0.520542, 0.589492, 0.7275, 0.88633, 1.04517, 1.3628", \
                        "0.214782, 0.226234, 0.237019, 0.24875, 0.259871, 0.280521, 0.302325, 0.322465, 0.358914, 0.3964, 0.430368, 0.491616, 0.560306, 0.629115, 0.766919, 0.925592, 1.08433, 1.40183", \
                        "0.233531, 0.245866, 0.257486, 0.270143, 0.282121, 0.304444, 0.327964, 0.349727, 0.389108, 0.429525, 0.466154, 0.531532, 0.600231, 0.668893, 0.806491, 0.965006, 1.12362, 1.44099", \
                        "0.273541, 0.287584, 0.300869, 0.315361, 0.329129, 0.354788, 0.381918, 0.40698, 0.452415, 0.499004, 0.541163, 0.616192, 0.69198, 0.76105, 0.898166, 1.05629, 1.21463, 1.53162", \
                        "0.310512, 0.325965, 0.34065, 0.356659, 0.37192, 0.400443, 0.430662, 0.458605, 0.509357, 0.561433, 0.608537, 0.692262, 0.776649, 0.852312, 0.990315, 1.14804, 1.30608, 1.62266", \
                        "0.345452, 0.362154, 0.377969, 0.395362, 0.411879, 0.442902, 0.475808, 0.506295, 0.561817, 0.61882, 0.670417, 0.762086, 0.854375, 0.936982, 1.0828, 1.24014, 1.39788, 1.71403", \
                        "0.378909, 0.396666, 0.413591, 0.432084, 0.449806, 0.483016, 0.518303, 0.551083, 0.610865, 0.672358, 0.728074, 0.827101, 0.926746, 1.01583, 1.17279, 1.33252, 1.48995, 1.80565");
                }
                rise_transition ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.0463447, 0.0532549, 0.0600834, 0.0680005, 0.0758771, 0.0915844, 0.109611, 0.127588, 0.163439, 0.204789, 0.246109, 0.328533, 0.423359, 0.517949, 0.707246, 0.924922, 1.14286, 1.57826", \
                        "0.0463036, 0.0532246, 0.060076, 0.0679954, 0.0758734, 0.0915116, 0.109581, 0.127595, 0.163455, 0.204825, 0.246087, 0.328524, 0.423262, 0.517905, 0.707662, 0.924914, 1.14297, 1.57839", \
                        "0.0462057, 0.0531604, 0.0600199, 0.0679584, 0.075861, 0.0915126, 0.109594, 0.127591, 0.163527, 0.204841, 0.246088, 0.328522, 0.423396, 0.517885, 0.707625, 0.925246, 1.14302, 1.57837", \
                        "0.045975, 0.0529921, 0.0599115, 0.0678973, 0.0757552, 0.0915531, 0.109598, 0.127562, 0.163404, 0.204836, 0.246095, 0.32856, 0.423342, 0.51806, 0.707464, 0.925364, 1.14275, 1.57815", \
                        "0.0466079, 0.053204, 0.059849, 0.067656, 0.0756602, 0.0914268, 0.109572, 0.127572, 0.163407, 0.204751, 0.246114, 0.328564, 0.423114, 0.517909, 0.707306, 0.924953, 1.14271, 1.57828", \
                        "0.0482769, 0.0545675, 0.0609374, 0.0683235, 0.0758779, 0.0911916, 0.109497, 0.127546, 0.163413, 0.204845, 0.246093, 0.328573, 0.42312, 0.517766, 0.707408, 0.925254, 1.14273, 1.57817", \
                        "0.0533563, 0.0589982, 0.0648465, 0.0717111, 0.0787204, 0.0930352, 0.110162, 0.127589, 0.163349, 0.204821, 0.246083, 0.328566, 0.423409, 0.51814, 0.707393, 0.925182, 1.14277, 1.57814", \
                        "0.0608039, 0.0660147, 0.071247, 0.0775691, 0.084017, 0.097408, 0.113475, 0.129957, 0.163964, 0.20462, 0.245999, 0.32857, 0.423152, 0.517776, 0.707644, 0.925044, 1.14272, 1.57836", \
                        "0.0666918, 0.0734867, 0.0790275, 0.0848819, 0.0908482, 0.10333, 0.118434, 0.134019, 0.166516, 0.205766, 0.246082, 0.328538, 0.423314, 0.518055, 0.707316, 0.925135, 1.14283, 1.57821", \
                        "0.0770162, 0.0844436, 0.091286, 0.0988727, 0.105912, 0.118153, 0.131573, 0.145751, 0.175611, 0.211933, 0.249726, 0.328765, 0.423034, 0.517746, 0.707095, 0.924856, 1.1426, 1.57805", \
                        "0.088431, 0.0965858, 0.104233, 0.112454, 0.120224, 0.134597, 0.14988, 0.162913, 0.190277, 0.223761, 0.259159, 0.33383, 0.424135, 0.51772, 0.707096, 0.924853, 1.14261, 1.57805", \
                        "0.0989811, 0.108067, 0.1164, 0.125414, 0.133735, 0.149311, 0.165631, 0.180851, 0.207599, 0.238894, 0.272139, 0.342854, 0.4294, 0.519628, 0.707086, 0.924863, 1.1426, 1.57806", \
                        "0.108773, 0.118595, 0.127679, 0.137392, 0.146504, 0.163104, 0.180598, 0.196758, 0.22624, 0.256281, 0.28759, 0.354826, 0.437842, 0.524968, 0.707503, 0.924853, 1.14261, 1.57806", \
                        "0.117823, 0.128447, 0.138258, 0.148692, 0.158431, 0.176295, 0.194777, 0.211879, 0.242965, 0.274951, 0.304852, 0.369076, 0.448767, 0.532957, 0.710582, 0.924855, 1.1426, 1.57806", \
                        "0.136709, 0.148951, 0.16027, 0.172348, 0.183533, 0.203873, 0.225027, 0.244351, 0.279027, 0.314742, 0.34751, 0.407628, 0.48084, 0.559033, 0.726164, 0.930343, 1.14291, 1.57805", \
                        "0.153458, 0.167235, 0.179882, 0.193348, 0.205816, 0.228681, 0.252197, 0.273698, 0.312012, 0.351079, 0.386508, 0.450838, 0.51954, 0.592621, 0.750454, 0.945471, 1.1501, 1.57806", \
                        "0.168862, 0.183852, 0.197656, 0.212399, 0.226167, 0.25124, 0.277129, 0.300583, 0.34242, 0.384757, 0.42304, 0.491665, 0.562146, 0.631446, 0.78104, 0.967647, 1.16494, 1.58057", \
                        "0.183226, 0.19932, 0.214222, 0.230125, 0.244923, 0.272099, 0.300118, 0.325487, 0.370683, 0.416321, 0.457299, 0.530257, 0.605038, 0.673578, 0.816363, 0.995243, 1.18568, 1.58965");
                }
                cell_fall ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.0116942, 0.0129071, 0.0140779, 0.015387, 0.01667, 0.0191865, 0.0220375, 0.0248642, 0.0304726, 0.0368888, 0.0432867, 0.0560582, 0.0707287, 0.0853891, 0.1147, 0.148405, 0.182104, 0.249504", \
                        "0.0159511, 0.017461, 0.0188107, 0.0201696, 0.0214716, 0.0240257, 0.0269114, 0.0297625, 0.0354071, 0.0418535, 0.0482716, 0.0610719, 0.0757594, 0.0904317, 0.119755, 0.153467, 0.187178, 0.254575", \
                        "0.0190712, 0.0210705, 0.0228599, 0.0247245, 0.0264285, 0.0294829, 0.0325573, 0.0354155, 0.041079, 0.0475372, 0.0539686, 0.0667825, 0.0814823, 0.0961616, 0.125494, 0.159218, 0.192929, 0.260335", \
                        "0.0212502, 0.023659, 0.0258171, 0.0280669, 0.0301246, 0.0338083, 0.037538, 0.0408845, 0.0467832, 0.0532436, 0.0596764, 0.072493, 0.0872008, 0.101886, 0.131223, 0.16495, 0.198663, 0.266074", \
                        "0.023084, 0.0259033, 0.0284345, 0.0310736, 0.0334878, 0.0378097, 0.0421805, 0.0460954, 0.0529874, 0.0598597, 0.0662855, 0.0790954, 0.0938011, 0.108487, 0.137827, 0.171554, 0.205268, 0.27268", \
                        "0.0244396, 0.0276291, 0.0304913, 0.033478, 0.0362113, 0.0411082, 0.0460566, 0.0504843, 0.0582674, 0.0660246, 0.0729225, 0.0857264, 0.100423, 0.1151, 0.144437, 0.178162, 0.211874, 0.279282", \
                        "0.0262239, 0.030059, 0.0335037, 0.0371036, 0.0403993, 0.0463064, 0.0522793, 0.0576211, 0.0669922, 0.0763035, 0.084558, 0.0989657, 0.113719, 0.128376, 0.157691, 0.191398, 0.225103, 0.292504", \
                        "0.0272771, 0.0317568, 0.0357853, 0.039998, 0.0438558, 0.0507793, 0.057782, 0.0640443, 0.0750244, 0.0859155, 0.0955511, 0.112326, 0.128915, 0.143756, 0.173017, 0.206702, 0.240395, 0.307767", \
                        "0.0276142, 0.0326726, 0.0372223, 0.0419798, 0.0463411, 0.0541701, 0.0620925, 0.069179, 0.0816034, 0.0939193, 0.104802, 0.123712, 0.142369, 0.158846, 0.188408, 0.222056, 0.255713, 0.32305", \
                        "0.0268581, 0.0329438, 0.0384171, 0.0441413, 0.049389, 0.05881, 0.0683527, 0.0768916, 0.0918663, 0.106705, 0.119802, 0.142515, 0.164862, 0.184539, 0.218677, 0.252877, 0.286466, 0.35373", \
                        "0.0244297, 0.0315427, 0.0379423, 0.0446439, 0.0507855, 0.0618083, 0.0729801, 0.082979, 0.100518, 0.1179, 0.133235, 0.159801, 0.185894, 0.208826, 0.248514, 0.287559, 0.32209, 0.389201", \
                        "0.0208696, 0.0289186, 0.036154, 0.0437227, 0.0506623, 0.063126, 0.075751, 0.08706, 0.106893, 0.126551, 0.143894, 0.173923, 0.203389, 0.229254, 0.273945, 0.317822, 0.356427, 0.424812", \
                        "0.0165286, 0.0254192, 0.0334028, 0.0417693, 0.0494376, 0.0632214, 0.0771846, 0.0896871, 0.111623, 0.133367, 0.152547, 0.185757, 0.21832, 0.246883, 0.296177, 0.344501, 0.386965, 0.460505", \
                        "0.0115811, 0.0212395, 0.0299332, 0.0390367, 0.0473863, 0.0623777, 0.0775803, 0.0912025, 0.115087, 0.138767, 0.15966, 0.195826, 0.231276, 0.262356, 0.315946, 0.36842, 0.41448, 0.49415", \
                        "-0.001528, 0.0097147, 0.019879, 0.0304936, 0.040273, 0.0578165, 0.0755976, 0.0915359, 0.119513, 0.147247, 0.171711, 0.214066, 0.255564, 0.291921, 0.354534, 0.41573, 0.46935, 0.561894", \
                        "-0.0162997, -0.0036542, 0.0077711, 0.0197666, 0.0307806, 0.0505714, 0.0706763, 0.0886971, 0.120321, 0.15168, 0.179353, 0.227255, 0.274182, 0.31528, 0.38601, 0.455064, 0.515497, 0.619639", \
                        "-0.032169, -0.018316, -0.005773, 0.007445, 0.019593, 0.041452, 0.063643, 0.083539, 0.118507, 0.153191, 0.183797, 0.236778, 0.288688, 0.334139, 0.412328, 0.488607, 0.555308, 0.670123", \
                        "-0.048908, -0.033973, -0.02036, -0.006047, 0.007122, 0.03086, 0.054993, 0.076633, 0.114693, 0.15245, 0.185786, 0.243495, 0.300032, 0.349532, 0.434669, 0.517685, 0.590233, 0.715008");
                }
                fall_transition ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.00828654, 0.00990894, 0.011498, 0.0132696, 0.0149932, 0.0183444, 0.0221117, 0.0258264, 0.0331787, 0.0415824, 0.0499689, 0.0667258, 0.0860292, 0.105372, 0.143874, 0.188087, 0.232633, 0.321333", \
                        "0.010283, 0.0114228, 0.0126804, 0.0141567, 0.0156425, 0.0186709, 0.0222105, 0.0258286, 0.0331782, 0.0415821, 0.0499636, 0.0667088, 0.0860036, 0.105372, 0.143914, 0.188237, 0.23262, 0.321384", \
                        "0.0145889, 0.0155122, 0.0163614, 0.0173266, 0.0184611, 0.0209496, 0.0239927, 0.0271622, 0.0337704, 0.0417346, 0.0499745, 0.066748, 0.0859821, 0.105372, 0.14388, 0.188214, 0.232361, 0.321118", \
                        "0.0181419, 0.0191411, 0.0201387, 0.0212687, 0.0223815, 0.0244066, 0.0269795, 0.0297464, 0.035702, 0.0430391, 0.0507102, 0.0668113, 0.0860452, 0.105296, 0.143898, 0.188124, 0.232569, 0.321324", \
                        "0.0218918, 0.0229614, 0.0240333, 0.0252663, 0.0264789, 0.0287968, 0.0313384, 0.0336835, 0.0389465, 0.045591, 0.0526925, 0.0678488, 0.0861967, 0.105258, 0.143832, 0.188291, 0.232507, 0.321329", \
                        "0.0253549, 0.0265245, 0.0276754, 0.0289953, 0.0302889, 0.0327719, 0.0354954, 0.0380759, 0.042896, 0.0489635, 0.0555334, 0.0697672, 0.0873789, 0.105725, 0.143942, 0.18816, 0.232556, 0.321413", \
                        "0.0317008, 0.0330205, 0.0343453, 0.0358359, 0.037287, 0.0401228, 0.0431881, 0.0461035, 0.0514695, 0.0572203, 0.0628597, 0.0755289, 0.091509, 0.108609, 0.144631, 0.188138, 0.232603, 0.321359", \
                        "0.0383478, 0.0398508, 0.0413324, 0.0430278, 0.0446705, 0.047843, 0.0512782, 0.054521, 0.0605506, 0.066945, 0.0728835, 0.0840377, 0.0984038, 0.114119, 0.148017, 0.189403, 0.232784, 0.32128", \
                        "0.0445112, 0.0461689, 0.0478009, 0.0496878, 0.0514817, 0.0549433, 0.0587831, 0.0622969, 0.0689255, 0.075964, 0.0823411, 0.0940249, 0.107046, 0.121588, 0.153237, 0.192837, 0.234274, 0.321146", \
                        "0.0558115, 0.0577542, 0.0596574, 0.0618316, 0.0639813, 0.0680568, 0.0724499, 0.0766296, 0.0842774, 0.0923827, 0.0997225, 0.113144, 0.127026, 0.139612, 0.167451, 0.203144, 0.241387, 0.32321", \
                        "0.0677079, 0.0698945, 0.0721236, 0.074612, 0.0770291, 0.081742, 0.0867526, 0.0915661, 0.100267, 0.109426, 0.117908, 0.133074, 0.148608, 0.162728, 0.188422, 0.220382, 0.255408, 0.331708", \
                        "0.0787651, 0.0811938, 0.0836705, 0.0864225, 0.0891367, 0.0943621, 0.100023, 0.105347, 0.115073, 0.125278, 0.134589, 0.151377, 0.168535, 0.1841, 0.211814, 0.241226, 0.273298, 0.344606", \
                        "0.0892231, 0.0918787, 0.0945505, 0.0975934, 0.10057, 0.106228, 0.11245, 0.118291, 0.12892, 0.140022, 0.150256, 0.168507, 0.187131, 0.203864, 0.233964, 0.264418, 0.294073, 0.360733", \
                        "0.0991867, 0.102059, 0.104904, 0.108211, 0.111415, 0.11753, 0.124285, 0.130512, 0.142131, 0.154142, 0.165076, 0.184655, 0.204654, 0.222704, 0.254826, 0.287397, 0.316797, 0.379293", \
                        "0.120863, 0.12408, 0.127382, 0.131118, 0.134866, 0.141944, 0.149655, 0.157014, 0.170364, 0.184161, 0.196823, 0.2194, 0.2423, 0.262903, 0.299423, 0.336349, 0.369533, 0.429051", \
                        "0.141105, 0.144696, 0.14836, 0.152559, 0.156685, 0.164676, 0.173281, 0.181485, 0.196484, 0.211997, 0.226096, 0.251368, 0.27692, 0.299849, 0.340451, 0.381213, 0.41785, 0.48277", \
                        "0.160254, 0.164206, 0.168258, 0.172853, 0.177302, 0.186141, 0.195605, 0.204601, 0.221073, 0.238094, 0.253684, 0.281349, 0.309396, 0.33448, 0.37874, 0.423186, 0.462949, 0.533209", \
                        "0.17873, 0.182915, 0.187243, 0.192151, 0.197106, 0.206612, 0.216924, 0.226627, 0.244444, 0.262991, 0.279803, 0.309855, 0.340137, 0.367221, 0.414992, 0.462812, 0.5055, 0.580875");
                }
            }
        }
    }
}
